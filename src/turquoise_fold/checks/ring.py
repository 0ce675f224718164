"""The P+ guard ring around the input pair."""

import math
from dataclasses import dataclass

import klayout.db as db

from .. import tomlfile
from ..design import Design
from .gds import LAYERS, CheckError, Gds, Result, place, um


@dataclass(frozen=True)
class RingInput:
    cell: str
    min_space_nm: int
    gates: dict          # device -> gate net


def load_input(path) -> RingInput:
    data = tomlfile.read(path, "the ring check's input", CheckError)
    cell, space, gates = data.get("cell"), data.get("min_space_um"), data.get("gates")
    if not isinstance(cell, str):
        raise CheckError(f"{path} names no cell")
    if isinstance(space, bool) or not isinstance(space, (int, float)) or not math.isfinite(space) or space <= 0:
        raise CheckError(f"{path} needs a positive min_space_um, not {space!r}")
    if not isinstance(gates, dict) or not gates or not all(isinstance(net, str) for net in gates.values()):
        raise CheckError(f"{path} needs a [gates] table of device = gate net")
    return RingInput(cell, round(space * 1000), dict(gates))


def _gate_nets(gds: Gds, gates: db.Region) -> list:
    """The name of the poly net of each gate, from the labels on Metal1 to Metal3."""
    layout = gds.layout
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, gds.top, []))

    def layer(name):
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            index = layout.layer(*LAYERS[name])
        return l2n.make_layer(index, name)

    def texts(name):
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            index = layout.layer(*LAYERS[name])
        return l2n.make_text_layer(index, name)

    poly, active, cont = layer("gatpoly"), layer("activ"), layer("cont")
    diffusion = active - poly
    l2n.register(diffusion, "diffusion")
    metals = [layer("metal1"), layer("metal2"), layer("metal3")]
    vias = [layer("via1"), layer("via2")]
    labels = [texts("metal1_text"), texts("metal2_text"), texts("metal3_text")]
    l2n.connect(poly)
    l2n.connect(diffusion)
    l2n.connect(poly, cont)
    l2n.connect(diffusion, cont)
    l2n.connect(cont, metals[0])
    for index, via in enumerate(vias):
        l2n.connect(metals[index], via)
        l2n.connect(via, metals[index + 1])
    for metal, label in zip(metals, labels):
        l2n.connect(metal)
        l2n.connect(metal, label)
    l2n.extract_netlist()

    names = []
    for gate in gates.each():
        centre = gate.bbox().center()
        net = l2n.probe_net(poly, centre)
        names.append((net.expanded_name() if net is not None else None, centre))
    return names


def check_ring(gds_path, design: Design, ring_input: RingInput) -> Result:
    result = Result("ring", ring_input.cell)
    gds = Gds(gds_path)
    result.cell = gds.name
    if gds.name != ring_input.cell:
        result.fail(f"the GDS holds {gds.name}, not {ring_input.cell}")
        return result

    active, psd, nwell = gds.region("activ"), gds.region("psd"), gds.region("nwell")
    pplus = (active & psd) - nwell
    nplus = active - psd - nwell

    # One closed loop of P+ active
    loops = [polygon for polygon in pplus.each() if polygon.holes() > 0]
    if not loops:
        result.fail("no closed P+ ring: no P+ active encloses anything")
        return result
    if len(loops) > 1 or loops[0].holes() > 1:
        result.fail(f"the P+ ring is not one loop: {len(loops)} enclosing shapes, {sum(p.holes() for p in loops)} holes")
        return result
    loop = loops[0]
    ring = db.Region(loop)
    inside = db.Region(db.Polygon(list(loop.each_point_hole(0))))
    widths = ring.width_check(10000)
    width = min((pair.distance() for pair in widths.each()), default=None)
    if width is None:
        raise CheckError("the ring's width could not be measured")
    result.lines.append(f"ring width {um(width)}")

    # Contacted Metal1 tied to VSS
    contacts = gds.region("cont") & ring
    metal1 = gds.region("metal1")
    if contacts.is_empty():
        result.fail("the ring has no contacts")
    elif not (contacts - metal1).is_empty():
        result.fail("some of the ring's contacts have no Metal1 over them")
    ring_metal = metal1.interacting(contacts)
    tied = [point for text, point in gds.texts("metal1_text")
            if text == "VSS" and not ring_metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty()]
    result.lines.append(f"{contacts.count()} contacts on the ring, {len(tied)} VSS labels on its Metal1")
    if not tied:
        result.fail("the ring's Metal1 carries no VSS label")

    # Fingers and dummies inside the ring
    gates = gds.region("gatpoly") & nplus
    outside = gates.outside(inside)
    if not outside.is_empty():
        result.fail(f"{outside.count()} NMOS gates lie outside the ring")
    found = {device: 0 for device in ring_input.gates}
    dummies = 0
    by_net = {net: device for device, net in ring_input.gates.items()}
    for net, centre in _gate_nets(gds, gates.inside(inside)):
        if net is None:
            result.fail(f"the gate at {place(centre)} is on no net")
        elif net in by_net:
            found[by_net[net]] += 1
        else:
            dummies += 1
    counts = ", ".join(f"{device} {count} fingers" for device, count in found.items())
    result.lines.append(f"inside the ring: {counts}, {dummies} dummies")
    for device, count in found.items():
        expected = design.device(device).units
        if count != expected:
            result.fail(f"{device} has {count} fingers inside the ring, the design file gives {expected}")
    expected_dummies = design.cell(ring_input.cell).dummies
    if dummies != expected_dummies:
        result.fail(f"{dummies} dummies inside the ring, the design file gives {expected_dummies}")

    # Space from the pair's active to the ring
    pair = nplus.inside(inside)
    if pair.is_empty():
        result.fail("no N+ active inside the ring")
        return result
    search = max(4 * ring_input.min_space_nm, 20000)
    pairs = list(pair.separation_check(ring, search, False, db.Region.Euclidian).each())
    if not pairs:
        raise CheckError(f"no ring edge within {um(search)} of the pair's active")
    nearest = min(pairs, key=lambda edges: edges.distance())
    space = nearest.distance()
    result.lines.append(f"smallest space from the pair's active to the ring {um(space)} at "
                        f"{place(nearest.bbox().center())}, minimum {um(ring_input.min_space_nm)}")
    if space < ring_input.min_space_nm:
        result.fail(f"the ring is {um(space)} from the pair's active, below the minimum of {um(ring_input.min_space_nm)}")
    return result
