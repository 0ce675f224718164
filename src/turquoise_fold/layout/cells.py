"""Placement of the OTA's cells: which finger goes where."""

from ..design import Design, DesignError
from .rules import BAR_HIGH, GATE_ENDCAP
from .geometry import Cell, Finger, Island, RowSpec, draw_ring, draw_row, draw_trunks

ROW_GAP = 400
RING_GAP = 1000   # drawn space from the pair's active to its ring

PORTS = {
    "fc_pair": ["INP", "INN", "F1", "F2", "TAIL", "VSS"],
    "fc_mirror": ["MG", "OUT", "VCN", "VSS"],
}


def _matched(design: Design, first: str, second: str):
    a, b = design.device(first), design.device(second)
    if (a.model, a.w_nm, a.l_nm, a.units) != (b.model, b.w_nm, b.l_nm, b.units):
        raise DesignError(f"{first} and {second} must have the same model, W, L and units to be matched")
    return a, b


def _pairs(sequence, drains, source):
    """Fingers in pairs that share a drain, with the source between pairs: S A D A S B D B S ..."""
    nets, fingers = [source], []
    for device in sequence:
        nets += [drains[device], source]
        fingers += [Finger(device, device), Finger(device, device)]
    return nets, fingers


def _with_dummies(nets, fingers, left_net, right_net):
    return ([left_net] + nets + [right_net],
            [Finger(None, left_net)] + fingers + [Finger(None, right_net)])


def _stack(cell: Cell, specs) -> None:
    """Rows bottom to top, ROW_GAP apart between their drawn edges."""
    y0 = 0
    for row, spec in enumerate(specs):
        _, high = draw_row(cell, spec, row, y0)
        if row + 1 < len(specs):
            below = BAR_HIGH if "bottom" in specs[row + 1].gate_side.values() else GATE_ENDCAP
            y0 = high + ROW_GAP + below


def fc_pair(design: Design) -> Cell:
    """Q1/Q2 in two common-centroid rows: AABB... over BBAA..., dummies at both ends, inside a P+ ring."""
    q1, q2 = _matched(design, "Q1", "Q2")
    if q1.units % 4:
        raise DesignError(f"the pair needs a multiple of 4 units per device, not {q1.units}")
    if design.cell("fc_pair").dummies != 4:
        raise DesignError("fc_pair is drawn with one dummy at each end of its two rows, so dummies must be 4")
    pairs = q1.units // 4
    drains = {"Q1": "F1", "Q2": "F2"}
    gates = {"Q1": "INP", "Q2": "INN"}
    specs = []
    for row in range(2):
        order = ["Q1", "Q2"] if row == 0 else ["Q2", "Q1"]
        nets, fingers = _pairs(order * pairs, drains, "TAIL")
        fingers = [Finger(f.device, gates[f.device]) for f in fingers]
        nets, fingers = _with_dummies(nets, fingers, "TAIL", "TAIL")
        specs.append(RowSpec("n", q1.unit_w_nm, q1.l_nm, [Island(nets, fingers)],
                             gate_side={"INP": "top", "INN": "bottom"}))
    cell = Cell("fc_pair")
    _stack(cell, specs)
    draw_trunks(cell, ["INP", "INN", "F1", "F2", "TAIL"], PORTS["fc_pair"])
    draw_ring(cell, "n", RING_GAP, "VSS", PORTS["fc_pair"])
    _to_origin(cell)
    return cell


def fc_mirror(design: Design) -> Cell:
    """Q9/Q10 in one ABBA row on VSS, Q7/Q8 above in ABBA islands, dummies at the row ends, inside a P+ ring."""
    q9, q10 = _matched(design, "Q9", "Q10")
    q7, q8 = _matched(design, "Q7", "Q8")
    for device in (q9, q7):
        if device.units % 4:
            raise DesignError(f"the mirror needs a multiple of 4 units per device, not {device.units} for {device.name}")

    # Bottom devices share VSS across the whole row
    nets, fingers = _pairs(["Q9", "Q10", "Q10", "Q9"] * (q9.units // 4), {"Q9": "S7", "Q10": "S8"}, "VSS")
    fingers = [Finger(f.device, "MG") for f in fingers]
    nets, fingers = _with_dummies(nets, fingers, "VSS", "VSS")
    bottom = RowSpec("n", q9.unit_w_nm, q9.l_nm, [Island(nets, fingers)],
                     gate_side={"MG": "top"}, strap_down={"VSS"})

    # Cascodes have separate sources, so each pair of fingers is an island of its own
    sources, drains = {"Q7": "S7", "Q8": "S8"}, {"Q7": "MG", "Q8": "OUT"}
    islands = []
    for device in ["Q7", "Q8", "Q8", "Q7"] * (q7.units // 4):
        nets, fingers = _pairs([device], drains, sources[device])
        islands.append(Island(nets, [Finger(f.device, "VCN") for f in fingers]))
    first, last = islands[0], islands[-1]
    first.nets, first.fingers = _with_dummies(first.nets, first.fingers, first.nets[0], first.nets[-1])
    first.nets, first.fingers = first.nets[:-1], first.fingers[:-1]
    last.nets, last.fingers = _with_dummies(last.nets, last.fingers, last.nets[0], last.nets[-1])
    last.nets, last.fingers = last.nets[1:], last.fingers[1:]
    top = RowSpec("n", q7.unit_w_nm, q7.l_nm, islands, gate_side={"VCN": "top"})

    cell = Cell("fc_mirror")
    _stack(cell, [bottom, top])
    draw_trunks(cell, ["MG", "OUT", "VCN", "S7", "S8"], PORTS["fc_mirror"])
    draw_ring(cell, "n", RING_GAP, "VSS", PORTS["fc_mirror"])
    _to_origin(cell)
    return cell


def _to_origin(cell: Cell) -> None:
    x1, y1, _, _ = cell.bbox()
    cell.move(-x1, -y1)


CELLS = {"fc_pair": fc_pair, "fc_mirror": fc_mirror}
