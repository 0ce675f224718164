"""The top cell fc_ota: the five cells where the floorplan puts them, their routes and the block's pins."""

from ...design import Design
from ...layout import rules as r
from ...layout.arrays import trunks
from ...layout.geometry import Cell, Label, LayoutError, route, via
from ...layout.magic import cell_tcl
from .cells import CELLS
from .floorplan import EXITS, STACK, STUB_MARGIN, STUB_PITCH, TIERS, floorplan, gap_of

PINS = ["VDD", "VSS", "INP", "INN", "OUT", "IREF"]
PROBES = ["F1", "F2", "MG", "TAIL", "VBP", "VCP", "VCN"]

# Nets joined by Metal3 columns: each stands on the trunk of the cell named, and the same net's trunks in
# other cells meet it in line (floorplan.ALIGN) or by a stub in a gap (floorplan.EXITS)
COLUMNS = {"F1": "fc_pair", "F2": "fc_pair", "MG": "fc_fold", "OUT": "fc_fold", "TAIL": "fc_pair"}

# The bias lines run in a channel left of the cells, nearest first
CHANNEL = ["VCN", "VCP", "VBP"]
CHANNEL_GAP = 400    # from the leftmost cell to the first column
SUPPLY = 1000        # width of the supply straps
EDGE_GAP = 300       # from the last column to the block's edge, where the pins end
PIN_LENGTH = 600
TOP_NET = {"VBN": "IREF"}

# The P+ rings joined to a neighbour's by Metal1 bars across the gap between them, so that fc_bias's strap
# to the VSS pin reaches them all. Two bars a link halve the ring-to-ring resistance.
RING_LINKS = [("fc_pair", "fc_bias"), ("fc_mirror", "fc_pair"), ("fc_clamp", "fc_mirror")]
SUPPLY_STRAPS = {"fc_bias": "VSS", "fc_fold": "VDD"}


def _stub_heights(boxes: dict) -> dict:
    """The y of each exit's stub, in the gap it leaves into; a gap that can't hold its stubs is an error."""
    bottoms = [min(boxes[name][1] for name in tier) for tier in TIERS]
    tops = [max(boxes[name][3] for name in tier) for tier in TIERS]
    heights, used = {}, {}
    for cell, net, side, _ in EXITS:
        gap = gap_of(cell, side)
        count = used.get(gap, 0)
        used[gap] = count + 1
        if gap == 0:
            y = bottoms[0] - STUB_MARGIN - count * STUB_PITCH
        elif gap == len(TIERS):
            y = tops[-1] + STUB_MARGIN + count * STUB_PITCH
        else:
            y = tops[gap - 1] + STUB_MARGIN + count * STUB_PITCH
            if y > bottoms[gap] - STUB_MARGIN:
                raise LayoutError(f"the gap below {', '.join(TIERS[gap])} can't hold the stub of {cell} {net}")
        heights[(cell, net)] = y - y % 10
    return heights


def _ring_left(cell: Cell) -> int:
    """The centre of the tie ring's left side, the leftmost Metal1 of a cell."""
    x1, _, _, _ = cell.bbox({"metal1"})
    return x1 + r.RING_METAL // 2


def _strap_height(cell: Cell, middle: int) -> int:
    """A y near the middle of a cell for the via onto its ring's left side, clear of the dummies' ties there.

    The via's Metal1 pad is wider than the ring, so it keeps M1.b from every tie that meets the same side.
    """
    x1, _, _, _ = cell.bbox({"metal1"})
    ties = [(rect.y1, rect.y2) for rect in cell.rects
            if rect.layer == "metal1" and rect.x1 == x1 and rect.y2 - rect.y1 < r.RING_METAL * 3]
    clear = r.VIA // 2 + r.VIA_ENDCAP + r.METAL_SPACE
    for step in range(1000):
        for y in (middle + step * 10, middle - step * 10):
            if all(y + clear <= low or y - clear >= high for low, high in ties):
                return y
    raise LayoutError(f"no room on the ring of {cell.name} for its supply strap")


def _link_rings(top: Cell, rings: dict, first: str, second: str) -> None:
    """Two Metal1 bars from one ring's outer edge to a neighbour's, across the gap between them."""
    a, b = rings[first], rings[second]
    half = r.RING_METAL // 2

    # Side by side where their heights overlap, else one above the other where their widths do
    for axis in ("y", "x"):
        along = 1 if axis == "y" else 0
        low, high = max(a[along], b[along]), min(a[along + 2], b[along + 2])
        if high - low < 8 * r.RING_METAL:
            continue
        near, far = (a, b) if a[1 - along] < b[1 - along] else (b, a)
        for share in (1, 3):
            middle = low + (high - low) * share // 4
            middle -= middle % 10
            if axis == "y":
                top.paint("metal1", near[2] - half, middle - half, far[0] + half, middle + half)
            else:
                top.paint("metal1", middle - half, near[3] - half, middle + half, far[1] + half)
        return
    raise LayoutError(f"the rings of {first} and {second} face each other nowhere")


def fc_ota(design: Design) -> Cell:
    """The block: cells in tiers from VSS up to VDD, folding-node columns in line, bias lines in a channel."""
    cells = {name: CELLS[name](design) for name in STACK}
    places = floorplan(cells)
    top = Cell("fc_ota")
    for name in STACK:
        top.place(cells[name], *places[name])

    def shifted(name):
        dx, dy = places[name]
        return {net: (x + dx, low + dy, high + dy) for net, (x, low, high) in trunks(cells[name]).items()}

    ends = {name: shifted(name) for name in STACK}
    boxes, rings = {}, {}
    for name in STACK:
        x1, y1, x2, y2 = cells[name].bbox()
        dx, dy = places[name]
        boxes[name] = (x1 + dx, y1 + dy, x2 + dx, y2 + dy)
        x1, y1, x2, y2 = cells[name].bbox({"metal1"})
        rings[name] = (x1 + dx, y1 + dy, x2 + dx, y2 + dy)
    heights = _stub_heights(boxes)

    # Columns on the trunks in line, reaching down or up to the stubs that join them
    probes, column_x = {}, {}
    for net, owner in COLUMNS.items():
        x = ends[owner][net][0]
        column_x[net] = x
        aligned = [ends[name][net] for name in STACK if net in ends[name] and ends[name][net][0] == x]
        joined = {cell for cell, name, _, to in EXITS if name == net and to == "column"}
        stubs = [heights[(cell, net)] for cell in joined]
        for name in STACK:
            if net in ends[name] and ends[name][net][0] != x and name not in joined:
                raise LayoutError(f"the trunk of {net} in {name} is neither in line with the column nor joined to it")
        if len(aligned) + len(stubs) < 2:
            raise LayoutError(f"the column of {net} joins fewer than two cells")
        if len(aligned) > 1:
            low, high = min(s[2] for s in aligned), max(s[1] for s in aligned)
        else:
            low, high = aligned[0][1], aligned[0][2]
        low, high = min([low] + stubs) - r.LINE // 2, max([high] + stubs) + r.LINE // 2
        probes[net] = top.paint("metal3", x - r.LINE // 2, low, x + r.LINE // 2, high)

    # Channel columns
    left = min(box[0] for box in boxes.values())
    left -= left % 10
    channel = {net: left - CHANNEL_GAP - index * r.TRUNK_PITCH for index, net in enumerate(CHANNEL)}
    edge = channel[CHANNEL[-1]] - r.LINE // 2 - EDGE_GAP
    reach = {net: [] for net in CHANNEL}

    # Trunk exits and their stubs
    for cell, net, side, to in EXITS:
        x, low, high = ends[cell][net]
        y = heights[(cell, net)]
        route(top, [(x, high if side == "up" else low), (x, y)], "metal3")
        via(top, x, y, "metal2", "metal3")
        joined = TOP_NET.get(net, net)
        if to == "channel":
            route(top, [(x, y), (channel[joined], y)], "metal2")
            via(top, channel[joined], y, "metal2", "metal3")
            reach[joined].append(y)
        elif to == "column":
            route(top, [(x, y), (column_x[joined], y)], "metal2")
            via(top, column_x[joined], y, "metal2", "metal3")
        elif to == "pin":
            route(top, [(x, y), (edge + r.LINE // 2, y)], "metal2")
            pin = top.paint("metal2", edge, y - r.LINE // 2, edge + PIN_LENGTH, y + r.LINE // 2)
            top.labels.append(Label(joined, pin, PINS.index(joined) + 1))
        else:
            raise LayoutError(f"an exit runs to a channel, a column or a pin, not to {to}")
    for net, ys in reach.items():
        if len(ys) < 2:
            raise LayoutError(f"the channel column of {net} joins fewer than two cells")
        probes[net] = top.paint("metal3", channel[net] - r.LINE // 2, min(ys) - r.LINE // 2,
                                channel[net] + r.LINE // 2, max(ys) + r.LINE // 2)

    # Supply straps from two tie rings to the pins, the other rings joined to their neighbours
    for first, second in RING_LINKS:
        _link_rings(top, rings, first, second)
    for name, net in SUPPLY_STRAPS.items():
        x = _ring_left(cells[name]) + places[name][0]
        middle = (boxes[name][1] + boxes[name][3]) // 2 - places[name][1]
        y = _strap_height(cells[name], middle - middle % 10) + places[name][1]
        via(top, x, y, "metal1", "metal2")
        top.paint("metal2", edge, y - SUPPLY // 2, x + r.VIA // 2, y + SUPPLY // 2)
        pin = top.paint("metal2", edge, y - SUPPLY // 2, edge + PIN_LENGTH, y + SUPPLY // 2)
        top.labels.append(Label(net, pin, PINS.index(net) + 1))

    # Probe labels for the benches, not ports
    for net in PROBES:
        top.labels.append(Label(net, probes[net], 0))
    found = {label.text for label in top.labels if label.port}
    if found != set(PINS):
        raise LayoutError(f"the block's pins are {sorted(found)}, not {sorted(PINS)}")
    return top


def scripts(design: Design, command: str) -> dict:
    """Magic Tcl of every cell by file name, fc_ota's last, since it places the others."""
    texts = {f"{name}.tcl": cell_tcl(build(design), command) for name, build in CELLS.items()}
    texts["fc_ota.tcl"] = cell_tcl(fc_ota(design), command)
    return texts
