"""The turquoise-fold command."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

from . import __version__, netlist, sim, tomlfile, views
from .blocks import BLOCKS, BlockError
from .checks.gds import CheckError
from .design import DesignError, load_design
from .kit import KitError, get_kit
from .layout.geometry import LayoutError
from .lut import LutError
from .ngspice import NgspiceError
from .operating import SizingError
from .predict import PredictionMiss
from .sim import SEED, SimError
from .views import ViewError

# The block of the steps that take none on the command line
DEFAULT_BLOCK = "ota"


def _block(args):
    return BLOCKS[getattr(args, "block", DEFAULT_BLOCK)]


def _netlist(args) -> None:
    cells = _block(args).part("netlist")
    for path in cells.render_cells(args.design, args.kit, args.out, echo=lambda line: None):
        print(f"wrote {path}")


def _layout(args) -> None:
    block = _block(args)
    block.part("netlist").render_cells(args.design, args.kit)
    design = load_design(args.design, args.kit)
    scripts = block.part("top").scripts(design, f"turquoise-fold layout {block.name}")
    for path in netlist.write(scripts, args.out):
        print(f"wrote {path}")


def _views(args) -> None:
    block = _block(args)
    cells, top = block.part("netlist"), block.part("top")
    symbol = block.part("symbol")
    command = f"turquoise-fold views {block.name}"
    cells.render_cells(args.design, args.kit)
    gds = Path("build/gds") / f"{block.cell}.gds"
    if not gds.is_file() or gds.stat().st_mtime < args.design.stat().st_mtime:
        print(f"{gds} is missing or older than {args.design}, so the layout step runs first: "
              f"make gds DESIGN={args.design}", flush=True)
        if subprocess.run(["make", "gds", f"DESIGN={args.design}"]).returncode != 0:
            raise ViewError("make gds failed, so there is no layout to take the views from")
    print(f"views of the design {args.design} and the layout {gds}")

    # The symbol and the netlist that it includes
    texts = {name: (netlist.CELLS_FOLDER / f"{name}.spice").read_text() for name in cells.CELLS}
    ports = views.subckt_ports(texts[block.cell], block.cell, top.PINS)
    written = {f"{block.cell}.sym": views.symbol(ports, str(netlist.CELLS_FOLDER / f"{block.cell}.spice"),
                                                 symbol.PLACES, symbol.LEADS, block.cell, command),
               f"{block.cell}.spice": views.netlist_view(texts, str(args.design), block.cell, command)}

    # The LEF, checked before it is written
    raw = views.magic_lef(gds, args.out / f"{block.cell}.lef", get_kit(args.kit).magicrc, cell=block.cell,
                          command=command)
    lef = views.finish_lef(raw, str(gds), {port: symbol.PLACES[port][2] for port in ports}, block.cell, command)
    problems = views.lef_problems(lef, ports, block.cell) + views.outline_problems(lef, views.gds_outline(gds))
    if problems:
        raise ViewError(f"the LEF can't serve the level above: {'; '.join(problems)}")
    written[f"{block.cell}.lef"] = lef

    # The Verilog-A model from the extracted block, and its OSDI
    model = block.part("vamodel")
    written[f"{block.cell}.va"] = model.fitted(args.config, args.design, args.kit, gds, args.out, args.jobs, command)
    for path in netlist.write(written, args.out):
        print(f"wrote {path}")
    osdi = model.compile_model(args.out / f"{block.cell}.va", args.out / f"{block.cell}.osdi")
    print(f"wrote {osdi}")


def _datasheet(args) -> None:
    _block(args).part("datasheet").build(args.signoff_run, args.config, args.design, get_kit(args.kit))


def _layouts(config: Path) -> list:
    """The GDS of every cell that the sign-off configuration lists."""
    data = tomlfile.read(config, "the sign-off configuration", CheckError)
    library = data.get("library", {})
    cells = list(library.get("cells", []))
    own = {entry.get("name"): entry for entry in data.get("cell", [])}
    cells += [name for name in own if name not in cells]
    if not cells:
        raise CheckError(f"{config} lists no cells")
    paths = []
    for cell in cells:
        pattern = own.get(cell, {}).get("layout", library.get("layout"))
        if pattern == "":
            # signoff's mark of a cell that is not drawn yet; signoff/pending lists it as cell:NAME
            print(f"{cell} is not laid out yet, so not checked")
            continue
        if not isinstance(pattern, str):
            raise CheckError(f"{config} gives no layout for {cell}")
        paths.append(Path(pattern.replace("{cell}", cell)))
    if not paths:
        raise CheckError(f"{config} lists no cell with a layout")
    return paths


def _finish(results) -> None:
    for result in results:
        print(result.report())
    failed = [f"{result.check} {result.cell}" for result in results if result.status == "FAIL"]
    if failed:
        raise CheckError(f"{len(failed)} of {len(results)} checks failed: {', '.join(failed)}")
    passed = sum(result.status == "PASS" for result in results)
    print(f"CHECK PASS: {passed} passed, {len(results) - passed} not exercised")


def _points(args, setup) -> tuple:
    corners = setup.corners if args.corners == "all" else sim.parse_list(args.corners, "--corners", setup.corners)
    temps = setup.temps if args.temps == "all" else [float(t) for t in sim.parse_list(args.temps, "--temps")]
    return corners, temps


def _runs(setup, cells: list, bench: str, names: list, out: Path, corners: list, temps: list, jobs: int) -> dict:
    """A bench that feeds no row, on the schematic at every corner and temperature, read back run by run."""
    try:
        sim.require_netlists(netlist.CELLS_FOLDER, cells)
    except SimError as error:
        raise CheckError(str(error)) from None
    if sim.run_signoff(setup, bench, out, corners, temps, jobs=jobs) != 0:
        raise CheckError(f"the runs of the {bench} bench failed; see {out}")
    try:
        runs = sim.read_runs(out / "spec" / bench, names)
    except SimError as error:
        raise CheckError(str(error)) from None
    wanted = {(corner, float(temp)) for corner in corners for temp in temps}
    if set(runs) != wanted:
        raise CheckError(f"the {bench} bench ran at {len(runs)} points, not the {len(wanted)} asked for")
    return runs


def _headroom(args) -> None:
    block = _block(args)
    headroom, cells = block.part("headroom"), list(block.part("netlist").CELLS)
    setup = sim.load_setup(args.config)
    corners, temps = _points(args, setup)
    runs = _runs(setup, cells, "operating_point", headroom.NAMES, args.out or Path("build/headroom"), corners, temps,
                 args.jobs)
    _finish([headroom.check_headroom(runs)])


def _cross(args) -> None:
    block = _block(args)
    cells = list(block.part("netlist").CELLS)
    setup = sim.load_setup(args.config)
    corners, temps = _points(args, setup)

    def runs(bench, names, out, at_corners, at_temps):
        return _runs(setup, cells, bench, names, out, at_corners, at_temps, args.jobs)

    design = load_design(args.design, args.kit)
    _finish(block.part("cross").check(setup, runs, design, args.spec, args.out or Path("build/cross"), corners, temps,
                                      args.jobs))


def _check(args) -> None:
    block = _block(args)
    if args.what == "margin":
        block.part("margin").check(args.config, args.design, args.kit, args.out or Path("build/margin"))
    elif args.what == "headroom":
        _headroom(args)
    elif args.what == "cross":
        _cross(args)
    elif args.what == "model":
        block.part("vamodel").check(args.model, args.config, args.design, args.kit, args.out or Path("build/model"),
                                    args.jobs)
    elif args.what == "ring":
        from .checks.ring import check_ring, load_input
        ring_input = load_input(args.input)
        design = load_design(args.design, args.kit)
        gds = args.gds or [Path(f"build/gds/{ring_input.cell}.gds")]
        _finish([check_ring(path, design, ring_input) for path in gds])
    else:
        from .checks.lu_b import check_lu_b
        from .checks.wide_metal import check_wide_metal
        results = []
        for path in args.gds or _layouts(args.config):
            results.append(check_lu_b(path))
            results.extend(check_wide_metal(path))
        _finish(results)


def _lut(args) -> None:
    from . import lut
    kit = get_kit(args.kit)
    devices = lut.parse_list(args.dev, "--dev")
    lengths = lut.parse_list(args.L, "--L", float)
    widths = lut.parse_list(args.W, "--W", float)
    corners = lut.parse_list(args.corners, "--corners")
    temps = lut.parse_list(args.temps, "--temps", float)
    for path in lut.build(kit, devices, lengths, corners, temps, args.out, args.jobs, widths):
        print(f"wrote {path}")


def _capacitance(text: str) -> float:
    import re
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([pf]?)", text.strip().lower())
    if not match:
        raise argparse.ArgumentTypeError(f"'{text}' is not a capacitance such as 1p")
    scale = {"p": 1.0, "f": 1e-3, "": 1e12}[match.group(2)]
    value = float(match.group(1)) * scale
    if not 0 < value < 1e3:
        raise argparse.ArgumentTypeError(f"'{text}' is not a load between 0 and 1 nF")
    return value


def _size(args) -> None:
    block = _block(args)
    block.part("size").main(args, block)


def _sim(args) -> int:
    block = _block(args)
    setup, corners, temps = sim.prepare(args, block.part("netlist"))
    if args.study:
        return block.part("study").main(args, setup, corners or setup.corners, temps or setup.temps)
    return sim.main(args, setup, corners, temps)


class Help(argparse.ArgumentDefaultsHelpFormatter):
    """Every option's default at the end of its help, unless the help names it already."""

    def _get_help_string(self, action):
        if "default" in (action.help or ""):
            return action.help
        return super()._get_help_string(action)


def _each(path) -> str:
    """A file named after the block, as each block names it."""
    return ", ".join(f"{path(block)} for {name}" for name, block in BLOCKS.items())


def parser() -> argparse.ArgumentParser:
    cores = len(os.sched_getaffinity(0))
    known = "; ".join(f"{name}, {block.cell}: {block.about}" for name, block in BLOCKS.items())
    top = argparse.ArgumentParser(prog="turquoise-fold", formatter_class=Help, epilog=f"The blocks: {known}.")
    top.add_argument("--version", action="version", version=f"%(prog)s {__version__}")
    steps = top.add_subparsers(dest="step", required=True)

    def step(name: str, about: str, block: str | None = "argument"):
        """A step of the command, which takes the block as its argument, as an option or not at all."""
        command = steps.add_parser(name, help=about, description=about, formatter_class=Help)
        if block == "argument":
            command.add_argument("block", choices=list(BLOCKS), help=f"the block: {known}")
        elif block == "option":
            command.add_argument("--block", choices=list(BLOCKS), default=DEFAULT_BLOCK,
                                 help=f"the block: {known} (default: %(default)s)")
        return command

    def design(command, what: str):
        command.add_argument("--design", type=Path, default=None,
                             help=f"{what} (default: the file that size writes, {_each(lambda b: b.sized)}, or the "
                                  f"committed one where there is none, {_each(lambda b: b.committed)})")
        command.add_argument("--kit", default="ihp-sg13g2", help="process kit under PDK_ROOT")

    def config(command, what: str):
        command.add_argument("--config", type=Path, default=None,
                             help=f"{what} (default: the block's, {_each(lambda b: b.config)})")

    def jobs(command):
        command.add_argument("-j", "--jobs", type=int, default=cores,
                             help="cores to share, one ngspice thread each (default: every core that this "
                                  "process may use, %(default)s here)")

    for name, run, out, about in [
        ("netlist", _netlist, "build/cells", "schematic netlists of the cells"),
        ("layout", _layout, "build/layout", "Magic Tcl of the cells, after the netlists into build/cells"),
        ("views", _views, "build/views", "the xschem symbol, the LEF, the schematic netlist and the Verilog-A "
                                         "model of the block, from the design and its layout in build/gds; the "
                                         "model is fitted to signoff sim runs of the extracted block at tt and "
                                         "27 C (the loop bench into 1 and 2 pF, and the slew, supply, swing, "
                                         "amplifier and load benches) and compiled with openvaf"),
    ]:
        command = step(name, about)
        design(command, "design file to render")
        command.add_argument("--out", type=Path, default=Path(out), help="folder of the written files")
        if name == "views":
            config(command, "sign-off configuration with the benches of the model's figures")
            jobs(command)
        command.set_defaults(run=run)

    sheet = step("datasheet", "doc/datasheet.md and its plots from a full signoff run", block="option")
    sheet.add_argument("--run", dest="signoff_run", type=Path, default=None,
                       help=f"folder of the signoff run (default: the block's, "
                            f"{_each(lambda b: Path('build/signoff') / b.cell)})")
    config(sheet, "sign-off configuration")
    design(sheet, "design file of the schematic's slew plot")
    sheet.set_defaults(run=_datasheet)

    table = step("lut", "device tables from ngspice, one process per corner", block=None)
    table.add_argument("--kit", default="ihp-sg13g2", help="process kit under PDK_ROOT")
    table.add_argument("--dev", default="sg13_hv_nmos,sg13_hv_pmos", help="device models, with commas")
    table.add_argument("--L", default="0.5,1,2,4,10", help="lengths in um, with commas")
    table.add_argument("--W", default="2,2.5,5", help="widths in um, from the unit floor to the unit ceiling")
    table.add_argument("--corners", default="typ,ff,ss,sf,fs", help="corners, with commas")
    table.add_argument("--temps", default="-40,27,125", help="temperatures in C, with commas")
    table.add_argument("--out", type=Path, default=Path("build/lut"), help="folder of the tables and their runs")
    table.add_argument("--jobs", type=int, default=cores,
                       help="corners swept at once (default: every core that this process may use, %(default)s "
                            "here, at most one a corner)")
    table.set_defaults(run=_lut)

    sizing = step("size", "gm/ID sizing into build/design and its prediction check")
    sizing.add_argument("--spec", type=Path, default=None,
                        help=f"sizing targets and pins (default: the block's, {_each(lambda b: b.spec)})")
    sizing.add_argument("--cl", type=_capacitance, default=None,
                        help="load capacitance, such as 1p (default: cl_pf of the sizing targets)")
    sizing.add_argument("--kit", default="ihp-sg13g2", help="process kit under PDK_ROOT")
    sizing.add_argument("--lut", type=Path, default=Path("build/lut"), help="folder of the device tables")
    sizing.add_argument("--out", type=Path, default=Path("build/design"), help="folder of the written design file")
    sizing.add_argument("--benches", type=Path, default=Path("benches"), help="benches of the prediction check")
    sizing.add_argument("--work", type=Path, default=Path("build/predict"), help="run folder of the check")
    sizing.set_defaults(run=_size)

    simulation = step("sim", "the benches at the corners through signoff sim, after the netlists into build/cells")
    simulation.add_argument("--corners", default="all", help="all, or corners of the limits file with commas")
    simulation.add_argument("--temps", default="all", help="all, or temperatures in C with commas")
    simulation.add_argument("--bench", default="all", help="all benches that feed a row, or names with commas")
    simulation.add_argument("--mc", type=int, default=None,
                            help="mismatch samples a point for the rows that have any, or 0 to leave those rows "
                                 "out (default: each row's own, the specification's 40)")
    simulation.add_argument("--seed", type=int, default=SEED, help="draw of the samples, as signoff sim's --seed")
    simulation.add_argument("--post-layout", action="store_true",
                            help="the extracted netlist of fc_ota, extracted first where it is missing or older "
                                 "than build/gds/fc_ota.gds")
    jobs(simulation)
    simulation.add_argument("--study", choices=["clamps", "crossings"],
                            help="a study outside sign-off (default: none, the benches of the rows)")
    design(simulation, "design file, rendered into build/cells before the runs")
    config(simulation, "sign-off configuration with the benches and the limits")
    simulation.add_argument("--out", type=Path, default=None,
                            help="run folder (default: build/sim, or build/sim_post with --post-layout)")
    simulation.set_defaults(run=_sim)

    check = step("check", "own checks: layout checks on the built GDS, and the headroom, cross-check and margin "
                 "reports on the schematic", block="option")
    check.add_argument("what", choices=["ring", "rules", "headroom", "cross", "margin", "model"],
                       help="the check to run")
    check.add_argument("--model", type=Path, default=None,
                       help=f"model: the Verilog-A model to compile and hold against the extracted block (default: "
                            f"the block's, {_each(lambda b: Path('views') / f'{b.cell}.va')})")
    check.add_argument("--gds", type=Path, nargs="+",
                       help="ring and rules: layouts to check (default: those of the configuration)")
    design(check, "design file of the ring check, the cross-check and the margin estimate")
    check.add_argument("--input", type=Path, default=Path("checks/guard_ring.toml"), help="the ring check's input")
    config(check, "sign-off configuration")
    check.add_argument("--spec", type=Path, default=None,
                       help=f"the load of the cross-check (default: the block's, {_each(lambda b: b.spec)})")
    check.add_argument("--corners", default="all", help="headroom and cross: all, or corners with commas")
    check.add_argument("--temps", default="all", help="headroom and cross: all, or temperatures with commas")
    jobs(check)
    check.add_argument("--out", type=Path, default=None,
                       help="run folder (default: build/headroom, build/cross, build/margin or build/model)")
    check.set_defaults(run=_check)
    return top


def _default_design(args) -> Path:
    """The design that size wrote last, or the committed one where it has written none."""
    block = _block(args)
    if block.sized.is_file():
        chosen, why = block.sized, "the one that size wrote last"
    else:
        chosen, why = block.committed, f"the committed one, as there is no {block.sized} from size"
    # The checks that read only built files have no use for a design
    if not (args.step == "check" and args.what in ("rules", "headroom")):
        print(f"design {chosen}, {why}; --design names another")
    return chosen


def _block_files(args) -> None:
    """The block's own files where the command line names none."""
    block = _block(args)
    for name, path in (("config", block.config), ("spec", block.spec),
                       ("model", Path("views") / f"{block.cell}.va"),
                       ("signoff_run", Path("build/signoff") / block.cell)):
        if hasattr(args, name) and getattr(args, name) is None:
            setattr(args, name, path)


def main(argv=None) -> int:
    # Progress reaches a pipe or a log line by line, as it reaches a terminal
    if hasattr(sys.stdout, "reconfigure"):
        sys.stdout.reconfigure(line_buffering=True)
    args = parser().parse_args(argv)
    if getattr(args, "design", "") is None:
        args.design = _default_design(args)
    _block_files(args)
    try:
        return args.run(args) or 0
    except (DesignError, KitError, LayoutError, CheckError, LutError, NgspiceError, SizingError,
            PredictionMiss, SimError, ViewError, BlockError) as error:
        print(f"turquoise-fold: error: {error}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        print(f"turquoise-fold: {args.step} stopped by Ctrl-C", file=sys.stderr)
        return 130


if __name__ == "__main__":
    sys.exit(main())
