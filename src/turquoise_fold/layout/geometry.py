"""Rows of fingers on shared diffusion, Metal3 trunks and the tie ring, as Magic layer types in nm."""

from dataclasses import dataclass, field

from ..design import GRID_NM
from . import rules as r

TYPES = {
    "n": {"diff": "hvndiff", "contact": "hvndc", "tie": "hvpsd", "tie_contact": "hvpsc"},
    "p": {"diff": "hvpdiff", "contact": "hvpdc", "tie": "hvnsd", "tie_contact": "hvnsc"},
}

# Paint order: diffusion first so that poly composes the transistors, contacts before metal.
PAINT_ORDER = ["nwell", "hvndiff", "hvpdiff", "hvpsd", "hvnsd", "poly", "hvndc", "hvpdc", "hvpsc", "hvnsc",
               "pc", "metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4", "metal5"]


class LayoutError(ValueError):
    pass


@dataclass(frozen=True)
class Rect:
    layer: str
    x1: int
    y1: int
    x2: int
    y2: int

    def moved(self, dx: int, dy: int) -> "Rect":
        return Rect(self.layer, self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)


@dataclass(frozen=True)
class Label:
    text: str
    rect: Rect
    port: int


@dataclass(frozen=True)
class Gate:
    """One finger: the gate over active, and its device (None for a dummy)."""
    device: str | None
    row: int
    rect: Rect


@dataclass(frozen=True)
class Dummy:
    """A dummy finger: the device that it copies, beside it in the row, and its two strips' nets."""
    copies: str
    drain: str
    source: str


@dataclass(frozen=True)
class Finger:
    device: str | None
    gate: str


@dataclass
class Island:
    nets: list
    fingers: list


@dataclass
class RowSpec:
    polarity: str
    w_nm: int
    l_nm: int
    islands: list
    gate_side: dict                 # gate net -> "top" or "bottom"
    strap_down: set = field(default_factory=set)   # nets tied by Metal1 to the ring below
    strap_up: set = field(default_factory=set)     # nets tied by Metal1 to the ring above
    diodes: set = field(default_factory=set)       # drain nets tied by Metal1 to their own gate bar
    island_gap: int = 420
    # Metal2 buses from the bottom of the row up; a net of no strip here is drawn as a shield line
    bus_order: tuple = ()
    shift: int = 0                  # of the row's left end from the cell's rows' left


@dataclass
class Line:
    """A Metal2 run that ends on its net's trunk."""
    net: str
    y_center: int
    x_right: int


@dataclass
class Placement:
    """An instance of another cell, with its origin at (x, y) of the holder."""
    cell: "Cell"
    x: int
    y: int


@dataclass
class Cell:
    name: str
    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    lines: list = field(default_factory=list)
    straps: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    dummies: list = field(default_factory=list)

    def place(self, other: "Cell", x: int, y: int) -> Placement:
        if x % GRID_NM or y % GRID_NM:
            raise LayoutError(f"{other.name} placed at {x}, {y} nm is off the {GRID_NM} nm grid")
        placement = Placement(other, x, y)
        self.instances.append(placement)
        return placement

    def paint(self, layer: str, x1: int, y1: int, x2: int, y2: int) -> Rect:
        if layer not in PAINT_ORDER:
            raise LayoutError(f"unknown layer {layer}")
        for value in (x1, y1, x2, y2):
            if value % GRID_NM:
                raise LayoutError(f"{layer} edge at {value} nm is off the {GRID_NM} nm grid")
        if x2 <= x1 or y2 <= y1:
            raise LayoutError(f"empty {layer} rectangle {x1},{y1} {x2},{y2}")
        rect = Rect(layer, x1, y1, x2, y2)
        self.rects.append(rect)
        return rect

    def flat_rects(self, dx: int = 0, dy: int = 0) -> list:
        """Every rectangle of the cell and of the cells it holds, in this cell's coordinates."""
        found = [rect.moved(dx, dy) for rect in self.rects]
        for placement in self.instances:
            found += placement.cell.flat_rects(dx + placement.x, dy + placement.y)
        return found

    def bbox(self, layers=None):
        chosen = [rect for rect in self.flat_rects() if layers is None or rect.layer in layers]
        if not chosen:
            raise LayoutError(f"{self.name} has nothing on {layers}")
        return (min(rect.x1 for rect in chosen), min(rect.y1 for rect in chosen),
                max(rect.x2 for rect in chosen), max(rect.y2 for rect in chosen))

    def move(self, dx: int, dy: int) -> None:
        """Move everything that the cell holds: shapes, labels, gates, pending lines and straps, and instances."""
        self.rects = [rect.moved(dx, dy) for rect in self.rects]
        self.labels = [Label(label.text, label.rect.moved(dx, dy), label.port) for label in self.labels]
        self.gates = [Gate(gate.device, gate.row, gate.rect.moved(dx, dy)) for gate in self.gates]
        self.lines = [Line(line.net, line.y_center + dy, line.x_right + dx) for line in self.lines]
        self.straps = [(x + dx, y + dy, side) for x, y, side in self.straps]
        self.instances = [Placement(p.cell, p.x + dx, p.y + dy) for p in self.instances]


def _half(value: int) -> int:
    """Half a length, rounded down to the grid."""
    return (value // (2 * GRID_NM)) * GRID_NM


def _up(value: int) -> int:
    """A length rounded up to the grid."""
    return -(-value // GRID_NM) * GRID_NM


def row_dummies(spec: RowSpec) -> list:
    """The dummy fingers of a row, which may only end the row, each beside a device that it copies."""
    found = []
    for number, island in enumerate(spec.islands):
        for index, finger in enumerate(island.fingers):
            if finger.device is not None:
                continue
            if len(island.fingers) < 2:
                raise LayoutError("an island of a dummy alone copies no device")
            if 0 < index < len(island.fingers) - 1:
                raise LayoutError("a dummy finger must end its island")
            if (index == 0 and number) or (index and number < len(spec.islands) - 1):
                raise LayoutError("a dummy inside a row has no way out to the ring")
            copies = island.fingers[1 if index == 0 else index - 1].device
            if copies is None:
                raise LayoutError("two dummy fingers side by side copy no device")
            found.append(Dummy(copies, island.nets[index + 1], island.nets[index]))
    return found


def draw_row(cell: Cell, spec: RowSpec, row: int, y0: int) -> tuple:
    """Draw one row with its active from y0 to y0 + W and return its lowest and highest drawn y."""
    kinds = TYPES[spec.polarity]
    w, length = spec.w_nm, spec.l_nm
    if w < 2 * r.CONT_ACTIVE_ENCLOSURE + r.CONT:
        raise LayoutError(f"a unit width of {w} nm leaves no room for a contact")
    for side in spec.gate_side.values():
        if side not in ("top", "bottom"):
            raise LayoutError(f"gate side must be top or bottom, not {side}")
    if "bottom" in spec.gate_side.values() and spec.strap_down:
        raise LayoutError("a row with gates contacted below can't strap nets down to the ring")
    if "top" in spec.gate_side.values() and spec.strap_up:
        raise LayoutError("a row with gates contacted above can't strap nets up to the ring")

    cell.dummies += row_dummies(spec)
    strips = []          # (net, x of contact centre)
    row_gates = []       # (gate over active, side of its contact, None for a dummy)
    gate_centres = {}    # (net, side) -> [x]
    dummies = []         # (x of gate centre, x of outer strip centre)
    x = spec.shift
    for number, island in enumerate(spec.islands):
        if len(island.nets) != len(island.fingers) + 1:
            raise LayoutError("an island needs one more diffusion net than fingers")
        if number:
            x += spec.island_gap
        start = x
        centres = []
        for index in range(len(island.nets)):
            if index == 0:
                centres.append(x + r.CONT_ACTIVE_ENCLOSURE + r.CONT // 2)
                x += r.END_STRIP
            else:
                centres.append(x + r.CONT_TO_GATE + r.CONT // 2)
                x += r.END_STRIP if index == len(island.nets) - 1 else r.INNER_STRIP
            if index < len(island.fingers):
                finger = island.fingers[index]
                gate = Rect("poly", x, y0, x + length, y0 + w)
                cell.gates.append(Gate(finger.device, row, gate))
                centre = x + _half(length)
                side = None
                if finger.device is None:
                    outer = centres[0] if index == 0 else None   # the last strip is placed later
                    dummies.append([centre, outer, x])
                else:
                    side = spec.gate_side.get(finger.gate)
                    if side is None:
                        raise LayoutError(f"gate net {finger.gate} has no side")
                    gate_centres.setdefault((finger.gate, side), []).append(centre)
                row_gates.append((gate, side))
                x += length
        for dummy in dummies:
            if dummy[1] is None:
                dummy[1] = centres[-1]
        strips.extend(zip(island.nets, centres))
        cell.paint(kinds["diff"], start, y0, x, y0 + w)

    # Gates, with a contact pad on the side of their net
    for gate, side in row_gates:
        centre = gate.x1 + _half(length)
        top = r.GATE_PAD if side in ("top", None) else r.GATE_ENDCAP
        bottom = r.GATE_PAD if side == "bottom" else r.GATE_ENDCAP
        cell.paint("poly", gate.x1, y0 - bottom, gate.x2, y0 + w + top)
        if side == "bottom":
            cell.paint("pc", centre - r.CONT // 2, y0 - r.POLY_CONT_TO_ACTIVE - r.CONT,
                       centre + r.CONT // 2, y0 - r.POLY_CONT_TO_ACTIVE)
        else:
            cell.paint("pc", centre - r.CONT // 2, y0 + w + r.POLY_CONT_TO_ACTIVE,
                       centre + r.CONT // 2, y0 + w + r.POLY_CONT_TO_ACTIVE + r.CONT)

    # Source and drain contact columns
    for net, centre in strips:
        cell.paint(kinds["contact"], centre - r.CONT // 2, y0 + r.CONT_ACTIVE_ENCLOSURE,
                   centre + r.CONT // 2, y0 + w - r.CONT_ACTIVE_ENCLOSURE)
        cell.paint("metal1", centre - r.STRIP // 2, y0 + r.CONT_ACTIVE_ENCLOSURE - r.METAL1_ENDCAP,
                   centre + r.STRIP // 2, y0 + w - r.CONT_ACTIVE_ENCLOSURE + r.METAL1_ENDCAP)
        if net in spec.strap_down:
            cell.straps.append((centre, y0 + r.CONT_ACTIVE_ENCLOSURE - r.METAL1_ENDCAP, "down"))
        if net in spec.strap_up:
            cell.straps.append((centre, y0 + w - r.CONT_ACTIVE_ENCLOSURE + r.METAL1_ENDCAP, "up"))
        if net in spec.diodes and any(centre == outer for _, outer, _ in dummies):
            raise LayoutError(f"the diode {net} can't end a row, where its strip lies under a dummy's tie")
        if net in spec.diodes:
            if spec.gate_side.get(net) == "top":
                cell.paint("metal1", centre - r.STRIP // 2, y0 + w - r.CONT_ACTIVE_ENCLOSURE,
                           centre + r.STRIP // 2, y0 + w + r.BAR_HIGH)
            elif spec.gate_side.get(net) == "bottom":
                cell.paint("metal1", centre - r.STRIP // 2, y0 - r.BAR_HIGH,
                           centre + r.STRIP // 2, y0 + r.CONT_ACTIVE_ENCLOSURE)
            else:
                raise LayoutError(f"the diode {net} has no gate in the row")

    # Dummy gates run out above the row to the ring's side, which draw_ring closes on the rail
    bar_low, bar_high = y0 + w + r.BAR_LOW, y0 + w + r.BAR_HIGH
    for centre, outer, _ in dummies:
        side = "left" if outer < centre else "right"
        inner = centre + r.STRIP // 2 if side == "left" else centre - r.STRIP // 2
        cell.straps.append((inner, (bar_low + bar_high) // 2, side))

    # Gate bars, each leaving on Metal2 through a via at its left end
    for (net, side), xs in sorted(gate_centres.items()):
        if side == "top":
            low, high = bar_low, bar_high
        else:
            low, high = y0 - r.BAR_HIGH, y0 - r.BAR_LOW
        left, right = min(xs), max(xs)
        start = left - r.VIA // 2 - r.VIA_ENDCAP
        # A single finger's bar would miss M1.d, so it runs on to the right
        end = max(right + r.VIA // 2 + r.VIA_ENDCAP, start + _up(-(-r.M1_AREA // (high - low))))
        cell.paint("metal1", start, low, end, high)
        middle = (low + high) // 2
        cell.paint("via1", left - r.VIA // 2, middle - r.VIA // 2, left + r.VIA // 2, middle + r.VIA // 2)
        cell.lines.append(Line(net, middle, left + r.VIA // 2 + r.VIA_ENDCAP))

    # Metal2 buses across the row, one per source or drain net, in the row's order
    bus_nets = []
    for net, _ in strips:
        if net not in spec.strap_down | spec.strap_up | spec.diodes and net not in bus_nets:
            bus_nets.append(net)
    bus_nets = list(spec.bus_order) + [net for net in bus_nets if net not in spec.bus_order]
    pitch = r.LINE + r.METAL_SPACE
    lowest = y0 + r.CONT_ACTIVE_ENCLOSURE - r.METAL1_ENDCAP + 20
    highest = y0 + w - (r.CONT_ACTIVE_ENCLOSURE - r.METAL1_ENDCAP + 20)
    if len(bus_nets) > 1:
        # Buses spread over the row's height couple less to each other along the row
        pitch = max(pitch, (highest - lowest - r.LINE) // (len(bus_nets) - 1) // GRID_NM * GRID_NM)
    span = (len(bus_nets) - 1) * pitch + r.LINE
    if span > highest - lowest:
        raise LayoutError(f"{len(bus_nets)} buses do not fit in a unit width of {w} nm")
    first = lowest + _half(highest - lowest - span) + r.LINE // 2
    first -= first % GRID_NM
    row_right = max(centre for _, centre in strips) + r.VIA // 2 + r.VIA_ENDCAP
    for index, net in enumerate(bus_nets):
        middle = first + index * pitch
        xs = [centre for strip_net, centre in strips if strip_net == net]
        for centre in xs:
            cell.paint("via1", centre - r.VIA // 2, middle - r.VIA // 2, centre + r.VIA // 2, middle + r.VIA // 2)
        cell.lines.append(Line(net, middle, max(xs) + r.VIA // 2 + r.VIA_ENDCAP if xs else row_right))

    low = y0 - (r.BAR_HIGH if "bottom" in spec.gate_side.values() else r.GATE_ENDCAP)
    return low, y0 + w + r.BAR_HIGH


def draw_trunks(cell: Cell, order: list, ports: list) -> None:
    """Metal3 trunks left of the rows, one per net, each Metal2 line ending on its own; None leaves a track free."""
    nets = {line.net for line in cell.lines}
    missing = nets - set(order)
    if missing:
        raise LayoutError(f"no trunk for {', '.join(sorted(missing))}")
    for index, net in enumerate(order):
        if net is None:
            continue
        centre = -700 - index * r.TRUNK_PITCH
        ys = [line.y_center for line in cell.lines if line.net == net]
        if not ys:
            raise LayoutError(f"trunk {net} has no line")
        for line in cell.lines:
            if line.net == net:
                cell.paint("metal2", centre - r.VIA // 2 - r.VIA_ENDCAP, line.y_center - r.LINE // 2,
                           line.x_right, line.y_center + r.LINE // 2)
                cell.paint("via2", centre - r.VIA // 2, line.y_center - r.VIA // 2,
                           centre + r.VIA // 2, line.y_center + r.VIA // 2)
        low, high = min(ys) - r.VIA // 2 - r.VIA_ENDCAP, max(ys) + r.VIA // 2 + r.VIA_ENDCAP
        if high - low < 1000:   # Mn.d asks for 0.144 um2
            low, high = (low + high) // 2 - 500, (low + high) // 2 + 500
            low -= low % GRID_NM
            high = low + 1000
        trunk = cell.paint("metal3", centre - r.LINE // 2, low, centre + r.LINE // 2, high)
        if net in ports:
            cell.labels.append(Label(net, trunk, ports.index(net) + 1))


def draw_ring(cell: Cell, polarity: str, gap: int, net: str, ports: list) -> tuple:
    """Closed tie ring around everything drawn so far, at least gap from any active.

    Around PMOS rows the ring is of N+ well ties, and one n-well covers it with NW.e1 to spare.
    """
    kinds = TYPES[polarity]
    active = cell.bbox({"hvndiff", "hvpdiff"})
    drawn = cell.bbox()
    margin = 600
    x1 = min(active[0] - gap, drawn[0] - margin)
    y1 = min(active[1] - gap, drawn[1] - margin)
    x2 = max(active[2] + gap, drawn[2] + margin)
    y2 = max(active[3] + gap, drawn[3] + margin)
    if polarity == "n" and any(rect.layer == "nwell" for rect in cell.flat_rects()):
        # A P+ tie keeps NW.f1 from every n-well inside it
        well = cell.bbox({"nwell"})
        x1, y1 = min(x1, well[0] - r.NWELL_TO_TIE), min(y1, well[1] - r.NWELL_TO_TIE)
        x2, y2 = max(x2, well[2] + r.NWELL_TO_TIE), max(y2, well[3] + r.NWELL_TO_TIE)
    x1, y1 = x1 - x1 % GRID_NM, y1 - y1 % GRID_NM
    x2, y2 = x2 + (-x2) % GRID_NM, y2 + (-y2) % GRID_NM
    width = r.RING_ACTIVE
    ox1, oy1, ox2, oy2 = x1 - width, y1 - width, x2 + width, y2 + width
    metal = []
    metal.append(_ring_side(cell, kinds, (ox1, oy1, ox2, y1), horizontal=True))
    metal.append(_ring_side(cell, kinds, (ox1, y2, ox2, oy2), horizontal=True))
    metal.append(_ring_side(cell, kinds, (ox1, y1, x1, y2), horizontal=False))
    metal.append(_ring_side(cell, kinds, (x2, y1, ox2, y2), horizontal=False))
    edge = (r.RING_ACTIVE - r.RING_METAL) // 2
    half = (r.BAR_HIGH - r.BAR_LOW) // 2
    for x, y, side in cell.straps:
        if side == "down":
            cell.paint("metal1", x - r.STRIP // 2, oy1 + edge, x + r.STRIP // 2, y)
        elif side == "up":
            cell.paint("metal1", x - r.STRIP // 2, y, x + r.STRIP // 2, oy2 - edge)
        elif side == "left":
            cell.paint("metal1", ox1 + edge, y - half, x, y + half)
        else:
            cell.paint("metal1", x, y - half, ox2 - edge, y + half)
    cell.straps = []
    if net in ports and not any(label.text == net for label in cell.labels):
        cell.labels.append(Label(net, metal[0], ports.index(net) + 1))
    if polarity == "p":
        well = r.NWELL_ENCLOSURE
        cell.paint("nwell", ox1 - well, oy1 - well, ox2 + well, oy2 + well)
    return ox1, oy1, ox2, oy2


def _ring_side(cell: Cell, kinds: dict, side: tuple, horizontal: bool) -> Rect:
    """One side of the ring: tie active, a contact column and its Metal1.

    The horizontal sides run the full width and the vertical ones fit between them, so the
    contact columns stop short of the corners by the contact space.
    """
    x1, y1, x2, y2 = side
    cell.paint(kinds["tie"], x1, y1, x2, y2)
    across = r.CONT_ACTIVE_ENCLOSURE
    edge = (r.RING_ACTIVE - r.RING_METAL) // 2
    if horizontal:
        along = r.RING_ACTIVE + r.CONT_ACTIVE_ENCLOSURE
        cell.paint(kinds["tie_contact"], x1 + along, y1 + across, x2 - along, y2 - across)
        return cell.paint("metal1", x1 + edge, y1 + edge, x2 - edge, y2 - edge)
    cell.paint(kinds["tie_contact"], x1 + across, y1 + across, x2 - across, y2 - across)
    return cell.paint("metal1", x1 + edge, y1 - r.RING_ACTIVE + edge, x2 - edge, y2 + r.RING_ACTIVE - edge)


# Metal layers that routes use, and the via between each and the next
ROUTE_LAYERS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
VIAS = {("metal1", "metal2"): "via1", ("metal2", "metal3"): "via2", ("metal3", "metal4"): "via3",
        ("metal4", "metal5"): "via4"}


def route(cell: Cell, points: list, layer: str, width: int = r.LINE) -> None:
    """A path of one metal through the points, each segment along x or y, ends squared off by half its width."""
    if layer not in ROUTE_LAYERS:
        raise LayoutError(f"routes run on {', '.join(ROUTE_LAYERS)}, not {layer}")
    if len(points) < 2:
        raise LayoutError("a route needs two points")
    half = _half(width)
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if x1 != x2 and y1 != y2:
            raise LayoutError(f"a route's segment from {x1},{y1} to {x2},{y2} runs along neither x nor y")
        cell.paint(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def via(cell: Cell, x: int, y: int, low: str, high: str) -> None:
    """A stack of vias at (x, y) from one metal up to another, with a landing pad on each metal between."""
    start, stop = ROUTE_LAYERS.index(low), ROUTE_LAYERS.index(high)
    if stop <= start:
        raise LayoutError(f"a via runs from a lower metal to a higher one, not from {low} to {high}")
    pad = r.VIA // 2 + r.VIA_ENDCAP
    for lower, upper in zip(ROUTE_LAYERS[start:stop], ROUTE_LAYERS[start + 1:stop + 1]):
        cell.paint(VIAS[(lower, upper)], x - r.VIA // 2, y - r.VIA // 2, x + r.VIA // 2, y + r.VIA // 2)
    for metal in ROUTE_LAYERS[start:stop + 1]:
        cell.paint(metal, x - pad, y - pad, x + pad, y + pad)
