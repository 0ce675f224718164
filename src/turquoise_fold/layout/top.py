"""The top cell fc_ota: the five cells where the floorplan puts them, their routes and the block's pins."""

from ..design import Design
from . import rules as r
from .cells import CELLS, STACK, floorplan, trunks
from .geometry import Cell, Label, LayoutError, route, via

PINS = ["VDD", "VSS", "INP", "INN", "OUT", "IREF"]
PROBES = ["F1", "F2", "MG", "TAIL", "VBP", "VCP", "VCN"]

# Nets joined by straight Metal3 columns, their trunks in line across the cells (cells.ALIGN)
COLUMNS = ["F1", "F2", "MG", "OUT", "TAIL"]

# The bias lines run in a channel left of the cells, nearest first, with the VSS column beyond them
CHANNEL = ["VCN", "VCP", "VBP"]
CHANNEL_GAP = 1000   # from the leftmost cell to the first column
SUPPLY = 1000        # width of the VSS column and of the supply straps
EDGE_GAP = 1000      # from the VSS column to the block's edge, where the pins end
PIN_LENGTH = 600

# Trunks that leave their cell at one end, the side they leave by, and the net they join in the top cell
EXITS = [
    ("fc_bias", "VBP", "down"), ("fc_bias", "VCP", "down"), ("fc_bias", "VCN", "down"), ("fc_bias", "VBN", "down"),
    ("fc_pair", "INP", "down"), ("fc_pair", "INN", "down"),
    ("fc_clamp", "VBP", "down"),
    ("fc_fold", "VBP", "down"),
    ("fc_fold", "VCP", "up"), ("fc_fold", "VCN", "up"), ("fc_mirror", "VCN", "down"),
    ("fc_mirror", "OUT", "up"),
]
TOP_NET = {"VBN": "IREF"}
STUB_PITCH = 510     # via pads of two stubs keep Mn.b between them
STUB_MARGIN = 400    # from a cell's edge to the nearest stub


def _stub_heights(boxes: dict) -> dict:
    """The y of each exit's stub, in the gap it leaves into; a gap that can't hold its stubs is an error."""
    heights, used = {}, {}
    for cell, net, side in EXITS:
        index = STACK.index(cell)
        gap = index if side == "down" else index + 1   # gap k lies below the k-th cell of the stack
        count = used.get(gap, 0)
        used[gap] = count + 1
        if gap == 0:
            y = boxes[STACK[0]][1] - STUB_MARGIN - count * STUB_PITCH
        elif gap == len(STACK):
            y = boxes[STACK[-1]][3] + STUB_MARGIN + count * STUB_PITCH
        else:
            y = boxes[STACK[gap - 1]][3] + STUB_MARGIN + count * STUB_PITCH
            if y > boxes[STACK[gap]][1] - STUB_MARGIN:
                raise LayoutError(f"the gap below {STACK[gap]} can't hold the stub of {cell} {net}")
        heights[(cell, net)] = y - y % 10
    return heights


def _ring_left(cell: Cell) -> int:
    """The centre of the tie ring's left side, the leftmost Metal1 of a cell."""
    x1, _, _, _ = cell.bbox({"metal1"})
    return x1 + r.RING_METAL // 2


def fc_ota(design: Design) -> Cell:
    """The block: cells stacked from VSS up to VDD, folding-node columns in line, bias lines in a channel."""
    cells = {name: CELLS[name](design) for name in STACK}
    places = floorplan(cells)
    top = Cell("fc_ota")
    for name in STACK:
        top.place(cells[name], *places[name])

    def shifted(name):
        dx, dy = places[name]
        return {net: (x + dx, low + dy, high + dy) for net, (x, low, high) in trunks(cells[name]).items()}

    ends = {name: shifted(name) for name in STACK}
    boxes = {}
    for name in STACK:
        x1, y1, x2, y2 = cells[name].bbox()
        dx, dy = places[name]
        boxes[name] = (x1 + dx, y1 + dy, x2 + dx, y2 + dy)

    # Folding-node columns
    probes = {}
    for net in COLUMNS:
        spans = [ends[name][net] for name in STACK if net in ends[name]]
        xs = {x for x, _, _ in spans}
        if len(spans) < 2 or len(xs) != 1:
            raise LayoutError(f"the trunks of {net} don't lie in one line: {sorted(xs)}")
        low, high = min(s[2] for s in spans), max(s[1] for s in spans)
        x = xs.pop()
        probes[net] = top.paint("metal3", x - r.LINE // 2, low, x + r.LINE // 2, high)

    # Channel columns
    left = min(box[0] for box in boxes.values())
    left -= left % 10
    channel = {net: left - CHANNEL_GAP - index * r.TRUNK_PITCH for index, net in enumerate(CHANNEL)}
    vss_x = channel[CHANNEL[-1]] - r.LINE // 2 - r.TRUNK_PITCH - SUPPLY // 2
    edge = vss_x - SUPPLY // 2 - EDGE_GAP
    reach = {net: [] for net in CHANNEL}

    # Trunk exits and their stubs
    heights = _stub_heights(boxes)
    for cell, net, side in EXITS:
        x, low, high = ends[cell][net]
        y = heights[(cell, net)]
        route(top, [(x, high if side == "up" else low), (x, y)], "metal3")
        via(top, x, y, "metal2", "metal3")
        joined = TOP_NET.get(net, net)
        if joined in channel:
            route(top, [(x, y), (channel[joined], y)], "metal2")
            via(top, channel[joined], y, "metal2", "metal3")
            reach[joined].append(y)
        else:
            route(top, [(x, y), (edge + r.LINE // 2, y)], "metal2")
            pin = top.paint("metal2", edge, y - r.LINE // 2, edge + PIN_LENGTH, y + r.LINE // 2)
            top.labels.append(Label(joined, pin, PINS.index(joined) + 1))
    for net, ys in reach.items():
        if len(ys) < 2:
            raise LayoutError(f"the channel column of {net} joins fewer than two cells")
        probes[net] = top.paint("metal3", channel[net] - r.LINE // 2, min(ys) - r.LINE // 2,
                                channel[net] + r.LINE // 2, max(ys) + r.LINE // 2)

    # Supply straps from the tie rings
    vss = []
    for name in STACK:
        x1, y1, x2, y2 = boxes[name]
        x = _ring_left(cells[name]) + places[name][0]
        y = (y1 + y2) // 2
        y -= y % 10
        via(top, x, y, "metal1", "metal2")
        if name == "fc_fold":
            top.paint("metal2", edge, y - SUPPLY // 2, x + r.VIA // 2, y + SUPPLY // 2)
            pin = top.paint("metal2", edge, y - SUPPLY // 2, edge + PIN_LENGTH, y + SUPPLY // 2)
            top.labels.append(Label("VDD", pin, PINS.index("VDD") + 1))
            continue
        top.paint("metal2", vss_x - SUPPLY // 2, y - SUPPLY // 2, x + r.VIA // 2, y + SUPPLY // 2)
        via(top, vss_x, y, "metal2", "metal3")
        vss.append(y)
        if name == STACK[0]:
            top.paint("metal2", edge, y - SUPPLY // 2, vss_x, y + SUPPLY // 2)
            pin = top.paint("metal2", edge, y - SUPPLY // 2, edge + PIN_LENGTH, y + SUPPLY // 2)
            top.labels.append(Label("VSS", pin, PINS.index("VSS") + 1))
    top.paint("metal3", vss_x - SUPPLY // 2, min(vss) - SUPPLY // 2, vss_x + SUPPLY // 2, max(vss) + SUPPLY // 2)

    # Probe labels for the benches, not ports
    for net in PROBES:
        top.labels.append(Label(net, probes[net], 0))
    found = {label.text for label in top.labels if label.port}
    if found != set(PINS):
        raise LayoutError(f"the block's pins are {sorted(found)}, not {sorted(PINS)}")
    return top
