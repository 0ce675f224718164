"""Rows and arrays of fingers as a cell's plan, and a plan drawn with its trunks and tie ring."""

from dataclasses import dataclass

from ..design import GRID_NM, Design, DesignError
from ..families import FamilyError, centred_pairs, four_rows, two_rows
from .rules import BAR_HIGH, GATE_ENDCAP, INNER_STRIP
from .geometry import Cell, Finger, Island, LayoutError, RowSpec, draw_ring, draw_row, draw_trunks

ROW_GAP = 400


def matched(design: Design, first: str, second: str):
    a, b = design.device(first), design.device(second)
    if (a.model, a.w_nm, a.l_nm, a.units) != (b.model, b.w_nm, b.l_nm, b.units):
        raise DesignError(f"{first} and {second} must have the same model, W, L and units to be matched")
    return a, b


def finger_pairs(sequence, drains, source):
    """Fingers in pairs that share a drain, with the source between pairs: S A D A S B D B S ..."""
    nets, fingers = [source], []
    for device in sequence:
        nets += [drains[device], source]
        fingers += [Finger(device, device), Finger(device, device)]
    return nets, fingers


def with_dummies(nets, fingers, left_net, right_net):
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
    nets, fingers = finger_pairs(array_order(design, members), drains, source)
    nets, fingers = with_dummies(nets, [Finger(f.device, gate) for f in fingers], source, source)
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
    rows = [family_strips(order, gate, source, drains) for order in lowers]
    rows += [(nets[::-1], fingers[::-1]) for nets, fingers in rows[::-1]]
    rows = [with_dummies(nets, fingers, nets[0], nets[-1]) for nets, fingers in rows]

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


def family_strips(order: list, gate: str, source: str, drains: dict) -> tuple:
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
    nets, fingers = with_dummies([source, drain], [Finger(name, gate)], source, drain)
    return RowSpec(device.polarity, device.unit_w_nm, device.l_nm, [Island(nets, fingers)], **row)


def stack(cell: Cell, specs) -> None:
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


def draw(plan: Plan, ports: list) -> Cell:
    """A cell of rows, trunks in the given order and a tie ring, moved to the origin; ports are its trunks' nets."""
    cell = Cell(plan.name)
    stack(cell, plan.specs)
    draw_trunks(cell, plan.trunk_order, ports)
    draw_ring(cell, plan.polarity, plan.gap, plan.tie, ports)
    to_origin(cell)
    return cell


def trunks(cell: Cell) -> dict:
    """Each port's Metal3 trunk in the cell: net -> (x, low y, high y) in nm."""
    return {label.text: ((label.rect.x1 + label.rect.x2) // 2, label.rect.y1, label.rect.y2)
            for label in cell.labels if label.rect.layer == "metal3"}


def to_origin(cell: Cell) -> None:
    x1, y1, _, _ = cell.bbox()
    cell.move(-x1, -y1)
