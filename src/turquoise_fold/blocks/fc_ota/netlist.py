"""Schematic netlists of fc_ota's cells, rendered from the design file."""

from pathlib import Path

from ...design import Design, load_design
from ...netlist import CELLS_FOLDER, environment, write
from .cells import PLANS, dummies

# The subcircuits follow the layout's cells, each mirror family in one of them.
CELLS = {
    "fc_pair": ["Q1", "Q2"],
    "fc_mirror": ["Q7", "Q8", "Q9", "Q10"],
    "fc_fold": ["Q11", "Q3", "Q4", "QB5", "Q5", "Q6", "QB4"],
    "fc_bias": ["QB1", "QB2", "QB3", "QT", "QB6"],
    "fc_clamp": ["Q12", "Q13"],
    "fc_ota": [],
}


def render(design: Design, command: str, source: str, clamps: bool = True, loads: dict | None = None) -> dict:
    """Every cell's netlist text, keyed by file name; nothing is written here.

    loads adds capacitors to fc_ota, name -> (net, net, fF), for estimates of the layout's share.
    """
    templates = environment(__package__)
    texts = {}
    for cell, names in CELLS.items():
        devices = {name.lower(): design.device(name) for name in names}
        template = templates.get_template(f"{cell}.spice.j2")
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


def render_cells(design_path: Path, kit: str, out: Path = CELLS_FOLDER, echo=print) -> list:
    """The netlist step: the cells from a design file, as `make cells` writes them."""
    paths = write(render(load_design(design_path, kit), "turquoise-fold netlist ota", str(design_path)), out)
    echo(f"rendered {len(paths)} netlists into {out} from the design {design_path}")
    return paths
