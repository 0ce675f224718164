"""Schematic netlists of the OTA's cells, rendered from the design file."""

import os
from pathlib import Path

import jinja2

from .design import Design, load_design
from .layout.cells import PLANS, dummies

# Where the sign-off configuration's schematics lie
CELLS_FOLDER = Path("build/cells")

# The subcircuits follow the layout's cells, each mirror family in one of them.
CELLS = {
    "fc_pair": ["Q1", "Q2"],
    "fc_mirror": ["Q7", "Q8", "Q9", "Q10"],
    "fc_fold": ["Q11", "Q3", "Q4", "QB5", "Q5", "Q6", "QB4"],
    "fc_bias": ["QB1", "QB2", "QB3", "QT", "QB6"],
    "fc_clamp": ["Q12", "Q13"],
    "fc_ota": [],
}


def _environment() -> jinja2.Environment:
    environment = jinja2.Environment(
        loader=jinja2.PackageLoader("turquoise_fold", "templates"),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    environment.filters["um"] = lambda value: f"{value:g}u"
    return environment


def render(design: Design, command: str, source: str, clamps: bool = True, loads: dict | None = None) -> dict:
    """Every cell's netlist text, keyed by file name; nothing is written here.

    loads adds capacitors to fc_ota, name -> (net, net, fF), for estimates of the layout's share.
    """
    environment = _environment()
    texts = {}
    for cell, names in CELLS.items():
        devices = {name.lower(): design.device(name) for name in names}
        template = environment.get_template(f"{cell}.spice.j2")
        texts[f"{cell}.spice"] = template.render(command=command, source=source, clamps=clamps, loads=loads or {},
                                                 dummy_rows=dummy_rows(design, cell), **devices)
    return texts


def dummy_rows(design: Design, cell: str) -> list:
    """The dummy fingers that the layout draws in a cell, each a copy of its neighbour with gate and body on the rail."""
    if cell not in PLANS:
        return []
    rows = []
    for dummy in dummies(design, cell):
        device = design.device(dummy.copies)
        rows.append({"drain": dummy.drain, "source": dummy.source, "rail": "VDD" if device.polarity == "p" else "VSS",
                     "device": device})
    return rows


def write(texts: dict, out: Path) -> list:
    out.mkdir(parents=True, exist_ok=True)
    paths = []
    for name, text in texts.items():
        path = out / name
        # A name of this process's own, since test workers render the same cells at once
        temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
        temporary.write_text(text)
        temporary.replace(path)
        paths.append(path)
    return paths


def render_cells(design_path: Path, kit: str, out: Path = CELLS_FOLDER, echo=print) -> list:
    """The netlist step: the cells from a design file, as `make cells` writes them."""
    paths = write(render(load_design(design_path, kit), "turquoise-fold netlist ota", str(design_path)), out)
    echo(f"rendered {len(paths)} netlists into {out} from the design {design_path}")
    return paths
