"""Placement of the OTA's cells: which finger goes where."""

from dataclasses import dataclass

from ..design import GRID_NM, Design, DesignError
from ..families import FamilyError, centred_pairs, four_rows, two_rows
from .rules import BAR_HIGH, GATE_ENDCAP, INNER_STRIP
from .geometry import Cell, Finger, Island, LayoutError, RowSpec, draw_ring, draw_row, draw_trunks, row_dummies

ROW_GAP = 400
RING_GAP = 1000   # drawn space from the pair's active to its ring
WELL_RING_GAP = 700   # drawn space from PMOS active to the N+ ring of its well
CASCODE_BREAK = 1000  # between the islands of Q5 and Q6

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


def family_rows(design: Design, members: tuple, gate: str, source: str, drains: dict, *fields: dict) -> list:
    """A family in two or four rows, bottom to top, each upper row its lower row turned about the array's centre.

    fields holds the other RowSpec fields of each row from the bottom, such as its straps, and their number
    chooses two_rows or four_rows. Every row has a dummy at each end, and rows shorter than the longest are
    centred on it. A member whose drain is a diode in any row is kept in pairs.
    """
    devices = [design.device(name) for name in members]
    if len({(device.model, device.l_nm, device.unit_w_nm) for device in devices}) != 1:
        raise LayoutError(f"the array {':'.join(members)} mixes devices of different model, L or unit width; "
                          "one array draws one of each")
    if len(fields) not in (2, 4):
        raise LayoutError(f"a family is drawn in two or four rows, not {len(fields)}")
    counts = {device.name: device.units for device in devices}
    diodes = set().union(*(row.get("diodes", set()) for row in fields))
    try:
        if len(fields) == 2:
            lowers = [two_rows(counts)]
        else:
            lowers = list(four_rows(counts, {name for name in members if drains[name] in diodes}))
    except FamilyError as error:
        raise LayoutError(f"the array {':'.join(members)} can't be drawn: {error}") from None

    # The lower rows from the bottom, then their turned upper rows from the inside out
    rows = [_family_strips(order, gate, source, drains) for order in lowers]
    rows += [(nets[::-1], fingers[::-1]) for nets, fingers in rows[::-1]]
    rows = [_with_dummies(nets, fingers, nets[0], nets[-1]) for nets, fingers in rows]

    # A shorter row starts to the right by half the pitch of the fingers that it lacks
    first = devices[0]
    pitch = INNER_STRIP + first.l_nm
    longest = max(len(fingers) for _, fingers in rows)
    specs = []
    for (nets, fingers), row in zip(rows, fields):
        shift = (longest - len(fingers)) * pitch // 2
        if (longest - len(fingers)) * pitch % (2 * GRID_NM):
            raise LayoutError(f"a row of {':'.join(members)} can't be centred on the {GRID_NM} nm grid")
        specs.append(RowSpec("p" if first.polarity == "p" else "n", first.unit_w_nm, first.l_nm,
                             [Island(nets, fingers)], shift=shift, **row))
    return specs


def _family_strips(order: list, gate: str, source: str, drains: dict) -> tuple:
    """The diffusion nets and fingers of one family row, from (member, fingers) left to right.

    A single finger at a row end has its drain outside, beside the end dummy.
    """
    nets, fingers = [], []
    for index, (name, count) in enumerate(order):
        if count == 1 and index == 0:
            nets += [drains[name], source]
        elif count == 1:
            nets += [drains[name]]
        else:
            nets += [drains[name], source]
        fingers += [Finger(name, gate)] * count
    if order[0][1] == 2:
        nets = [source] + nets
    return nets, fingers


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


@dataclass
class Plan:
    """A cell before it is drawn: its rows bottom to top, its trunks' order and its tie ring."""
    name: str
    specs: list
    trunk_order: list
    polarity: str
    gap: int
    tie: str


def _draw(plan: Plan) -> Cell:
    """A cell of rows, trunks in the given order and a tie ring, moved to the origin."""
    cell = Cell(plan.name)
    _stack(cell, plan.specs)
    draw_trunks(cell, plan.trunk_order, PORTS[plan.name])
    draw_ring(cell, plan.polarity, plan.gap, plan.tie, PORTS[plan.name])
    _to_origin(cell)
    return cell


def fc_pair_plan(design: Design) -> Plan:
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
    return Plan("fc_pair", specs, ["INP", "F1", "INN", "TAIL", "F2"], "n", RING_GAP, "VSS")


def fc_mirror_plan(design: Design) -> Plan:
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

    return Plan("fc_mirror", [bottom, top], ["MG", "OUT", "VCN", "S7", "S8"], "n", RING_GAP, "VSS")


def fc_fold_plan(design: Design) -> Plan:
    """One n-well: the VBP family in two rows, the cascodes Q5 and Q6 a row each, and QB4, in an N+ ring.

    F1 and F2 never lie side by side: VDD runs between them in the family's buses, MG and OUT among the
    trunks and in the cascodes' row, and the upper family row turns the buses round with its fingers.
    """
    _matched(design, "Q5", "Q6")
    buses = ("F1", "VCN", "VDD", "VBP", "F2")
    lower, upper = family_rows(design, ("Q11", "Q3", "Q4", "QB5"), "VBP", "VDD",
                               {"Q11": "VBP", "Q3": "F1", "Q4": "F2", "QB5": "VCN"},
                               dict(gate_side={"VBP": "top"}, strap_down={"VDD"}, bus_order=buses),
                               dict(gate_side={"VBP": "top"}, bus_order=buses[::-1]))
    q5 = family_row(design, ("Q5",), "VCP", "F1", {"Q5": "MG"}, gate_side={"VCP": "top"})
    q6 = family_row(design, ("Q6",), "VCP", "F2", {"Q6": "OUT"}, gate_side={"VCP": "top"})
    # The cascodes share a row with dummies at its ends only, their inner strips on F1 and F2 more than a
    # track apart across a wide break
    left, right = q5.islands[0], q6.islands[0]
    left.nets, left.fingers = left.nets[:-1], left.fingers[:-1]
    right.nets, right.fingers = right.nets[1:], right.fingers[1:]
    cascodes = RowSpec(q5.polarity, q5.w_nm, q5.l_nm, [left, right], gate_side={"VCP": "top"},
                       island_gap=CASCODE_BREAK, bus_order=("F1", "MG", "OUT", "F2"))
    qb4 = single_row(design, "QB4", "VCP", "VDD", "VCP", gate_side={"VCP": "top"})
    return Plan("fc_fold", [lower, upper, cascodes, qb4],
                     ["VBP", "VCN", "VDD", "VCP", "F1", "MG", "OUT", "F2"], "p", WELL_RING_GAP, "VDD")


def fc_bias_plan(design: Design) -> Plan:
    """The VBN family in four rows, the bottom one strapped down to a P+ ring, and the VCN diode QB6 strapped up.

    The other family rows reach VSS through their buses and trunk. QB1's drains are tied to the gate bar beside
    them, which leaves four buses in a row. QB6's row, with its two dummies of its own L, is the widest of the
    cell, and lies on top, where it sets the cell's width but adds only one row to its height.
    """
    buses = ("TAIL", "VCP", "VBP", "VSS")
    lower = dict(gate_side={"VBN": "top"}, diodes={"VBN"}, bus_order=buses)
    upper = dict(gate_side={"VBN": "top"}, diodes={"VBN"}, bus_order=buses[::-1])
    rows = family_rows(design, ("QB1", "QB2", "QB3", "QT"), "VBN", "VSS",
                       {"QB1": "VBN", "QB2": "VBP", "QB3": "VCP", "QT": "TAIL"},
                       dict(lower, strap_down={"VSS"}), lower, upper, upper)
    qb6 = single_row(design, "QB6", "VCN", "VSS", "VCN", gate_side={"VCN": "bottom"}, strap_up={"VSS"})
    return Plan("fc_bias", rows + [qb6], ["VCN", "VBN", "VBP", "VCP", "TAIL", "VSS"], "n", RING_GAP, "VSS")


def fc_clamp_plan(design: Design) -> Plan:
    """Q12/Q13 as one island in the order F1, Q12, VBP, Q13, F2, so that VBP lies between the folding nodes."""
    q12, _ = _matched(design, "Q12", "Q13")
    if q12.units != 1:
        raise LayoutError(f"the clamps are drawn as one finger each, not {q12.units}")
    nets, fingers = _with_dummies(["F1", "VBP", "F2"], [Finger("Q12", "VBP"), Finger("Q13", "VBP")], "F1", "F2")
    row = RowSpec(q12.polarity, q12.unit_w_nm, q12.l_nm, [Island(nets, fingers)], gate_side={"VBP": "top"},
                  bus_order=("F1", "VBP", "F2"))
    return Plan("fc_clamp", [row], ["F1", "VBP", None, "F2"], "n", RING_GAP, "VSS")


# The top cell's cells in tiers from VSS up to VDD, each tier from left to right: fc_bias alone, fc_pair beside
# fc_mirror, and fc_fold beside fc_clamp. fc_bias in four rows is about three quarters as wide as the others.
TIERS = [["fc_bias"], ["fc_pair", "fc_mirror"], ["fc_fold", "fc_clamp"]]
STACK = [name for tier in TIERS for name in tier]
CELL_GAP = 1000   # at least, between the cells' outer edges, above NW.f1 and the ring's own spaces

# A cell that starts a tier is shifted sideways until one of its trunks lies in line with the same trunk of a
# cell below, so that a straight Metal3 column joins them across the gap. The trunk orders put F2 three tracks
# from F1 in fc_pair and fc_fold, and three trunks left of F1 in both, so one shift lines up both folding nodes
# and the two cells' left edges. A cell further right in a tier stands CELL_GAP from its neighbour.
ALIGN = [("fc_pair", None, None), ("fc_bias", "TAIL", "fc_pair"), ("fc_fold", "F1", "fc_pair")]

# Trunks that leave their cell at one end, the side they leave by, and where their stub in the gap runs: to
# the net's column in the channel, to the column of a net that ALIGN lines up, or to a pin at the block's
# edge. The stubs of a gap are stacked in this order from its bottom, so the clamps' VBP runs between F1 and F2.
EXITS = [
    ("fc_bias", "VBP", "down", "channel"), ("fc_bias", "VCP", "down", "channel"),
    ("fc_bias", "VCN", "down", "channel"), ("fc_bias", "VBN", "down", "pin"),
    ("fc_pair", "INP", "down", "pin"), ("fc_pair", "INN", "down", "pin"),
    ("fc_mirror", "VCN", "down", "channel"),
    ("fc_clamp", "F1", "down", "column"), ("fc_clamp", "VBP", "down", "channel"),
    ("fc_clamp", "F2", "down", "column"), ("fc_fold", "VBP", "down", "channel"),
    ("fc_mirror", "MG", "up", "column"), ("fc_mirror", "OUT", "up", "column"),
    ("fc_fold", "VCP", "up", "channel"), ("fc_fold", "VCN", "up", "channel"), ("fc_fold", "OUT", "up", "pin"),
]
STUB_PITCH = 510     # via pads of two stubs keep Mn.b between them
STUB_MARGIN = 300    # from a cell's edge to the nearest stub


def tier_of(name: str) -> int:
    for index, tier in enumerate(TIERS):
        if name in tier:
            return index
    raise LayoutError(f"{name} is in no tier of the floorplan")


def gap_of(name: str, side: str) -> int:
    """The gap that an exit leaves into; gap k lies below tier k."""
    return tier_of(name) + (1 if side == "up" else 0)


def stub_counts() -> dict:
    counts = {}
    for name, _, side, _ in EXITS:
        counts[gap_of(name, side)] = counts.get(gap_of(name, side), 0) + 1
    return counts


def gap_heights() -> dict:
    """Each inner gap's height: CELL_GAP, or more where its stubs need it."""
    counts = stub_counts()
    heights = {}
    for gap in range(1, len(TIERS)):
        need = 2 * STUB_MARGIN + (counts.get(gap, 1) - 1) * STUB_PITCH
        heights[gap] = max(CELL_GAP, -(-need // 10) * 10)
    return heights


def trunks(cell: Cell) -> dict:
    """Each port's Metal3 trunk in the cell: net -> (x, low y, high y) in nm."""
    return {label.text: ((label.rect.x1 + label.rect.x2) // 2, label.rect.y1, label.rect.y2)
            for label in cell.labels if label.rect.layer == "metal3"}


def floorplan(cells: dict) -> dict:
    """Each cell's origin in the top cell: tiers bottom to top, the first of a tier lined up by ALIGN."""
    heights = gap_heights()
    ys, y = {}, 0
    for index, tier in enumerate(TIERS):
        if index:
            y += heights[index]
        top = y
        for name in tier:
            x1, y1, x2, y2 = cells[name].bbox()
            ys[name] = y - y1
            top = max(top, y + y2 - y1)
        y = top
    xs = {}
    for name, net, under in ALIGN:
        if net is None:
            xs[name] = -cells[name].bbox()[0]
        else:
            xs[name] = xs[under] + trunks(cells[under])[net][0] - trunks(cells[name])[net][0]
    for tier in TIERS:
        for left, name in zip(tier, tier[1:]):
            if name in xs:
                raise LayoutError(f"{name} is lined up by ALIGN but not first in its tier")
            xs[name] = xs[left] + cells[left].bbox()[2] + CELL_GAP - cells[name].bbox()[0]
    missing = set(STACK) - set(xs)
    if missing:
        raise LayoutError(f"the floorplan places no {', '.join(sorted(missing))} sideways")
    return {name: (xs[name], ys[name]) for name in STACK}


def _to_origin(cell: Cell) -> None:
    x1, y1, _, _ = cell.bbox()
    cell.move(-x1, -y1)


PLANS = {"fc_pair": fc_pair_plan, "fc_mirror": fc_mirror_plan, "fc_fold": fc_fold_plan, "fc_bias": fc_bias_plan,
         "fc_clamp": fc_clamp_plan}


def fc_pair(design: Design) -> Cell:
    return _draw(fc_pair_plan(design))


def fc_mirror(design: Design) -> Cell:
    return _draw(fc_mirror_plan(design))


def fc_fold(design: Design) -> Cell:
    return _draw(fc_fold_plan(design))


def fc_bias(design: Design) -> Cell:
    return _draw(fc_bias_plan(design))


def fc_clamp(design: Design) -> Cell:
    return _draw(fc_clamp_plan(design))


def dummies(design: Design, cell: str) -> list:
    """The dummy fingers of a cell's rows, from its plan; nothing is drawn, so a row that won't fit still counts."""
    return [dummy for spec in PLANS[cell](design).specs for dummy in row_dummies(spec)]


CELLS = {"fc_pair": fc_pair, "fc_mirror": fc_mirror, "fc_fold": fc_fold, "fc_bias": fc_bias, "fc_clamp": fc_clamp}
