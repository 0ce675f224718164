"""Placement of the OTA's cells: which finger goes where."""

from ..design import Design, DesignError
from ..families import FamilyError, centred_pairs
from .rules import BAR_HIGH, GATE_ENDCAP
from .geometry import Cell, Finger, Island, LayoutError, RowSpec, draw_ring, draw_row, draw_trunks

ROW_GAP = 400
RING_GAP = 1000   # drawn space from the pair's active to its ring
WELL_RING_GAP = 700   # drawn space from PMOS active to the N+ ring of its well

PORTS = {
    "fc_pair": ["INP", "INN", "F1", "F2", "TAIL", "VSS"],
    "fc_mirror": ["MG", "OUT", "VCN", "VSS"],
    "fc_fold": ["VDD", "VBP", "VCP", "VCN", "F1", "F2", "MG", "OUT"],
    "fc_bias": ["VSS", "VBN", "VBP", "VCP", "VCN", "TAIL"],
    "fc_clamp": ["F1", "VBP", "F2", "VSS"],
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


def array_order(design: Design, members: tuple) -> list:
    """The common-centroid order of finger pairs of an array; its members must share model, L and unit width."""
    devices = [design.device(name) for name in members]
    shapes = {(device.model, device.l_nm, device.unit_w_nm) for device in devices}
    if len(shapes) != 1:
        raise LayoutError(f"the array {':'.join(members)} mixes devices of different model, L or unit width; "
                          "one array draws one of each")
    try:
        return centred_pairs({device.name: device.units for device in devices})
    except FamilyError as error:
        raise LayoutError(f"the array {':'.join(members)} can't be drawn: {error}") from None


def family_row(design: Design, members: tuple, gate: str, source: str, drains: dict, **row) -> RowSpec:
    """A family as one island: pairs that share a drain, on a common source and gate, dummies at both ends."""
    nets, fingers = _pairs(array_order(design, members), drains, source)
    nets, fingers = _with_dummies(nets, [Finger(f.device, gate) for f in fingers], source, source)
    first = design.device(members[0])
    polarity = "p" if first.polarity == "p" else "n"
    return RowSpec(polarity, first.unit_w_nm, first.l_nm, [Island(nets, fingers)], **row)


def single_row(design: Design, name: str, gate: str, source: str, drain: str, **row) -> RowSpec:
    """One device of one finger, its dummies tied to the strip beside them."""
    device = design.device(name)
    if device.units != 1:
        raise LayoutError(f"{name} has {device.units} units; a single row draws one")
    nets, fingers = _with_dummies([source, drain], [Finger(name, gate)], source, drain)
    return RowSpec(device.polarity, device.unit_w_nm, device.l_nm, [Island(nets, fingers)], **row)


def _stack(cell: Cell, specs) -> None:
    """Rows bottom to top, ROW_GAP apart between their drawn edges."""
    y0 = 0
    for row, spec in enumerate(specs):
        _, high = draw_row(cell, spec, row, y0)
        if row + 1 < len(specs):
            below = BAR_HIGH if "bottom" in specs[row + 1].gate_side.values() else GATE_ENDCAP
            y0 = high + ROW_GAP + below


def _assemble(name: str, specs: list, trunk_order: list, polarity: str, gap: int, tie: str) -> Cell:
    """A cell of rows, trunks in the given order and a tie ring, moved to the origin."""
    cell = Cell(name)
    _stack(cell, specs)
    draw_trunks(cell, trunk_order, PORTS[name])
    draw_ring(cell, polarity, gap, tie, PORTS[name])
    _to_origin(cell)
    return cell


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
                             gate_side={"INP": "top", "INN": "bottom"}, bus_order=("F1", "TAIL", "F2")))
    return _assemble("fc_pair", specs, ["INP", "F1", "INN", "TAIL", "F2"], "n", RING_GAP, "VSS")


def fc_mirror(design: Design) -> Cell:
    """Q9/Q10 in one common-centroid row on VSS, Q7/Q8 above in islands of the same order, inside a P+ ring."""
    _matched(design, "Q9", "Q10")
    q7, _ = _matched(design, "Q7", "Q8")
    bottom = family_row(design, ("Q9", "Q10"), "MG", "VSS", {"Q9": "S7", "Q10": "S8"},
                        gate_side={"MG": "top"}, strap_down={"VSS"})

    # Cascodes have separate sources, so each pair of fingers is an island of its own
    sources, drains = {"Q7": "S7", "Q8": "S8"}, {"Q7": "MG", "Q8": "OUT"}
    islands = []
    for device in array_order(design, ("Q7", "Q8")):
        nets, fingers = _pairs([device], drains, sources[device])
        islands.append(Island(nets, [Finger(f.device, "VCN") for f in fingers]))
    first, last = islands[0], islands[-1]
    first.nets, first.fingers = _with_dummies(first.nets, first.fingers, first.nets[0], first.nets[-1])
    first.nets, first.fingers = first.nets[:-1], first.fingers[:-1]
    last.nets, last.fingers = _with_dummies(last.nets, last.fingers, last.nets[0], last.nets[-1])
    last.nets, last.fingers = last.nets[1:], last.fingers[1:]
    top = RowSpec("n", q7.unit_w_nm, q7.l_nm, islands, gate_side={"VCN": "top"})

    return _assemble("fc_mirror", [bottom, top], ["MG", "OUT", "VCN", "S7", "S8"], "n", RING_GAP, "VSS")


def fc_fold(design: Design) -> Cell:
    """One n-well: the VBP family as one array, the cascodes Q5 and Q6 a row each, and QB4, in an N+ ring.

    F1 and F2 never lie side by side: VDD runs between them in the family's buses and among the trunks, and
    the cascodes' rows keep other buses between theirs.
    """
    _matched(design, "Q5", "Q6")
    family = family_row(design, ("Q11", "Q3", "Q4", "QB5"), "VBP", "VDD",
                        {"Q11": "VBP", "Q3": "F1", "Q4": "F2", "QB5": "VCN"},
                        gate_side={"VBP": "top"}, strap_down={"VDD"}, bus_order=("F1", "VCN", "VDD", "VBP", "F2"))
    q5 = family_row(design, ("Q5",), "VCP", "F1", {"Q5": "MG"}, gate_side={"VCP": "top"}, bus_order=("F1", "MG"))
    q6 = family_row(design, ("Q6",), "VCP", "F2", {"Q6": "OUT"}, gate_side={"VCP": "top"}, bus_order=("OUT", "F2"))
    qb4 = single_row(design, "QB4", "VCP", "VDD", "VCP", gate_side={"VCP": "top"})
    return _assemble("fc_fold", [family, q5, qb4, q6], ["VBP", "F1", "VCN", "VDD", "F2", "MG", "OUT", "VCP"],
                     "p", WELL_RING_GAP, "VDD")


def fc_bias(design: Design) -> Cell:
    """The VCN diode QB6 in a row below the VBN family's array, each strapped to its side of a P+ ring."""
    qb6 = single_row(design, "QB6", "VCN", "VSS", "VCN", gate_side={"VCN": "top"}, strap_down={"VSS"})
    family = family_row(design, ("QB1", "QB2", "QB3", "QT"), "VBN", "VSS",
                        {"QB1": "VBN", "QB2": "VBP", "QB3": "VCP", "QT": "TAIL"},
                        gate_side={"VBN": "bottom"}, strap_up={"VSS"}, bus_order=("TAIL", "VCP", "VBP", "VBN"))
    return _assemble("fc_bias", [qb6, family], ["VCN", "VBN", "VBP", "VCP", "TAIL"], "n", RING_GAP, "VSS")


def fc_clamp(design: Design) -> Cell:
    """Q12/Q13 as one island in the order F1, Q12, VBP, Q13, F2, so that VBP lies between the folding nodes."""
    q12, _ = _matched(design, "Q12", "Q13")
    if q12.units != 1:
        raise LayoutError(f"the clamps are drawn as one finger each, not {q12.units}")
    nets, fingers = _with_dummies(["F1", "VBP", "F2"], [Finger("Q12", "VBP"), Finger("Q13", "VBP")], "F1", "F2")
    row = RowSpec(q12.polarity, q12.unit_w_nm, q12.l_nm, [Island(nets, fingers)], gate_side={"VBP": "top"},
                  bus_order=("F1", "VBP", "F2"))
    return _assemble("fc_clamp", [row], ["F1", "VBP", None, "F2"], "n", RING_GAP, "VSS")


# The top cell stacks its cells from VSS up to VDD, so that their ports, which all sit at the left, face each
# other across the gaps; F1 and F2 pass from fc_pair through fc_clamp into fc_fold.
STACK = ["fc_bias", "fc_pair", "fc_clamp", "fc_fold", "fc_mirror"]
CELL_GAP = 2000   # between the cells' outer edges, above NW.f1 and the ring's own spaces

# Each cell is shifted sideways until one of its trunks lies in line with the same trunk of a cell already
# placed, so that a straight Metal3 column joins them across the gap. The trunk orders put F2 three tracks
# from F1 in fc_pair, fc_clamp and fc_fold, so one shift lines up both folding nodes.
ALIGN = [("fc_pair", None, None), ("fc_clamp", "F1", "fc_pair"), ("fc_fold", "F1", "fc_clamp"),
         ("fc_mirror", "MG", "fc_fold"), ("fc_bias", "TAIL", "fc_pair")]


def trunks(cell: Cell) -> dict:
    """Each port's Metal3 trunk in the cell: net -> (x, low y, high y) in nm."""
    return {label.text: ((label.rect.x1 + label.rect.x2) // 2, label.rect.y1, label.rect.y2)
            for label in cell.labels if label.rect.layer == "metal3"}


def floorplan(cells: dict) -> dict:
    """Each cell's origin in the top cell: stacked bottom to top, shifted to line up the trunks of ALIGN."""
    ys, y = {}, 0
    for name in STACK:
        x1, y1, x2, y2 = cells[name].bbox()
        ys[name] = y - y1
        y += (y2 - y1) + CELL_GAP
    xs = {}
    for name, net, under in ALIGN:
        if net is None:
            xs[name] = -cells[name].bbox()[0]
            continue
        xs[name] = xs[under] + trunks(cells[under])[net][0] - trunks(cells[name])[net][0]
    return {name: (xs[name], ys[name]) for name in STACK}


def _to_origin(cell: Cell) -> None:
    x1, y1, _, _ = cell.bbox()
    cell.move(-x1, -y1)


CELLS = {"fc_pair": fc_pair, "fc_mirror": fc_mirror, "fc_fold": fc_fold, "fc_bias": fc_bias, "fc_clamp": fc_clamp}
