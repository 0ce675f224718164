"""The cells of fc_ota: which finger goes where in each."""

from ...design import Design, DesignError
from ...layout.arrays import (Plan, array_order, draw, family_row, family_rows, finger_pairs, matched, single_row,
                              with_dummies)
from ...layout.geometry import Cell, Finger, Island, LayoutError, RowSpec, row_dummies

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


def fc_pair_plan(design: Design) -> Plan:
    """Q1/Q2 in two common-centroid rows: AABB... over BBAA..., dummies at both ends, inside a P+ ring."""
    q1, q2 = matched(design, "Q1", "Q2")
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
        nets, fingers = finger_pairs(order * pairs, drains, "TAIL")
        fingers = [Finger(f.device, gates[f.device]) for f in fingers]
        nets, fingers = with_dummies(nets, fingers, "TAIL", "TAIL")
        specs.append(RowSpec("n", q1.unit_w_nm, q1.l_nm, [Island(nets, fingers)],
                             gate_side={"INP": "top", "INN": "bottom"}, bus_order=("F1", "TAIL", "F2")))
    return Plan("fc_pair", specs, ["INP", "F1", "INN", "TAIL", "F2"], "n", RING_GAP, "VSS")


def fc_mirror_plan(design: Design) -> Plan:
    """Q9/Q10 in one common-centroid row on VSS, Q7/Q8 above in islands of the same order, inside a P+ ring."""
    matched(design, "Q9", "Q10")
    q7, _ = matched(design, "Q7", "Q8")
    bottom = family_row(design, ("Q9", "Q10"), "MG", "VSS", {"Q9": "S7", "Q10": "S8"},
                        gate_side={"MG": "top"}, strap_down={"VSS"})

    # Cascodes have separate sources, so each pair of fingers is an island of its own
    sources, drains = {"Q7": "S7", "Q8": "S8"}, {"Q7": "MG", "Q8": "OUT"}
    islands = []
    for device in array_order(design, ("Q7", "Q8")):
        nets, fingers = finger_pairs([device], drains, sources[device])
        islands.append(Island(nets, [Finger(f.device, "VCN") for f in fingers]))
    first, last = islands[0], islands[-1]
    first.nets, first.fingers = with_dummies(first.nets, first.fingers, first.nets[0], first.nets[-1])
    first.nets, first.fingers = first.nets[:-1], first.fingers[:-1]
    last.nets, last.fingers = with_dummies(last.nets, last.fingers, last.nets[0], last.nets[-1])
    last.nets, last.fingers = last.nets[1:], last.fingers[1:]
    top = RowSpec("n", q7.unit_w_nm, q7.l_nm, islands, gate_side={"VCN": "top"})

    return Plan("fc_mirror", [bottom, top], ["MG", "OUT", "VCN", "S7", "S8"], "n", RING_GAP, "VSS")


def fc_fold_plan(design: Design) -> Plan:
    """One n-well: the VBP family in two rows, the cascodes Q5 and Q6 a row each, and QB4, in an N+ ring.

    F1 and F2 never lie side by side: VDD runs between them in the family's buses, MG and OUT among the
    trunks and in the cascodes' row, and the upper family row turns the buses round with its fingers.
    """
    matched(design, "Q5", "Q6")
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
    q12, _ = matched(design, "Q12", "Q13")
    if q12.units != 1:
        raise LayoutError(f"the clamps are drawn as one finger each, not {q12.units}")
    nets, fingers = with_dummies(["F1", "VBP", "F2"], [Finger("Q12", "VBP"), Finger("Q13", "VBP")], "F1", "F2")
    row = RowSpec(q12.polarity, q12.unit_w_nm, q12.l_nm, [Island(nets, fingers)], gate_side={"VBP": "top"},
                  bus_order=("F1", "VBP", "F2"))
    return Plan("fc_clamp", [row], ["F1", "VBP", None, "F2"], "n", RING_GAP, "VSS")


PLANS = {"fc_pair": fc_pair_plan, "fc_mirror": fc_mirror_plan, "fc_fold": fc_fold_plan, "fc_bias": fc_bias_plan,
         "fc_clamp": fc_clamp_plan}


def fc_pair(design: Design) -> Cell:
    return draw(fc_pair_plan(design), PORTS["fc_pair"])


def fc_mirror(design: Design) -> Cell:
    return draw(fc_mirror_plan(design), PORTS["fc_mirror"])


def fc_fold(design: Design) -> Cell:
    return draw(fc_fold_plan(design), PORTS["fc_fold"])


def fc_bias(design: Design) -> Cell:
    return draw(fc_bias_plan(design), PORTS["fc_bias"])


def fc_clamp(design: Design) -> Cell:
    return draw(fc_clamp_plan(design), PORTS["fc_clamp"])


def dummies(design: Design, cell: str) -> list:
    """The dummy fingers of a cell's rows, from its plan; nothing is drawn, so a row that won't fit still counts."""
    return [dummy for spec in PLANS[cell](design).specs for dummy in row_dummies(spec)]


CELLS = {"fc_pair": fc_pair, "fc_mirror": fc_mirror, "fc_fold": fc_fold, "fc_bias": fc_bias, "fc_clamp": fc_clamp}
