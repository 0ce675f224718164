"""The turquoise-fold command."""

import argparse
import sys
from pathlib import Path

from . import netlist
from .design import DesignError, load_design
from .kit import KitError
from .layout.cells import CELLS
from .layout.geometry import LayoutError
from .layout.magic import cell_tcl


def _netlist(args) -> None:
    design = load_design(args.design, args.kit)
    command = "turquoise-fold netlist ota"
    texts = netlist.render(design, command, str(args.design))
    for path in netlist.write(texts, args.out):
        print(f"wrote {path}")


def _layout(args) -> None:
    design = load_design(args.design, args.kit)
    command = "turquoise-fold layout ota"
    scripts = {f"{name}.tcl": cell_tcl(build(design), command) for name, build in CELLS.items()}
    for path in netlist.write(scripts, args.out):
        print(f"wrote {path}")


def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(prog="turquoise-fold")
    steps = top.add_subparsers(dest="step", required=True)
    for step, run, out, about in [
        ("netlist", _netlist, "build/cells", "schematic netlists of the cells"),
        ("layout", _layout, "build/layout", "Magic Tcl of the cells"),
    ]:
        command = steps.add_parser(step, help=about)
        command.add_argument("block", choices=["ota"])
        command.add_argument("--design", type=Path, default=Path("design/fc_ota.toml"))
        command.add_argument("--kit", default="ihp-sg13g2")
        command.add_argument("--out", type=Path, default=Path(out))
        command.set_defaults(run=run)
    return top


def main(argv=None) -> int:
    args = parser().parse_args(argv)
    try:
        args.run(args)
    except (DesignError, KitError, LayoutError) as error:
        print(f"turquoise-fold: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
