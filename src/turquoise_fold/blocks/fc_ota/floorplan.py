"""The floorplan of fc_ota: its cells in tiers, lined up by their trunks, and the stubs between them."""

from ...layout.arrays import trunks
from ...layout.geometry import LayoutError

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
