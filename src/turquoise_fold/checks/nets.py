"""Nets and MOS devices of a drawn cell, extracted from its GDS by KLayout, for the own layout tests."""

from dataclasses import dataclass

import klayout.db as db

from .gds import LAYERS, CheckError, Gds

METALS = ["metal1", "metal2", "metal3"]
PORT_TEXT = (30, 25)   # Magic writes the ports' labels on Metal3's text layer


@dataclass(frozen=True)
class Finger:
    """One extracted transistor finger: its kind, the nets of its terminals and its gate's centre in nm."""
    kind: str
    source: str
    gate: str
    drain: str
    x: float
    y: float
    area: float


class Nets:
    def __init__(self, path):
        gds = Gds(path)
        self.name = gds.name
        layout = gds.layout
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, gds.top, []))
        l2n = self.l2n

        def polygons(name):
            index = layout.find_layer(*LAYERS[name])
            if index is None:
                index = layout.layer(*LAYERS[name])
            return l2n.make_polygon_layer(index, name)

        activ, poly, psd, nwell = polygons("activ"), polygons("gatpoly"), polygons("psd"), polygons("nwell")
        cont, via1, via2 = polygons("cont"), polygons("via1"), polygons("via2")
        self.metal = {name: polygons(name) for name in METALS}
        text_index = layout.find_layer(*PORT_TEXT)
        if text_index is None:
            raise CheckError(f"{path} holds no port labels on Metal3")
        labels = l2n.make_text_layer(text_index, "labels")

        gate = activ & poly
        diffusion = activ - poly
        pgate, ngate = gate & nwell, gate - nwell
        pdiff, ndiff = (diffusion & psd) & nwell, diffusion - psd
        # The substrate under the NMOS devices, drawn on a scratch layer of the loaded layout
        scratch = layout.layer()
        gds.top.shapes(scratch).insert(gds.top.bbox().enlarged(1000, 1000))
        bulk = l2n.make_polygon_layer(scratch, "substrate") - nwell
        l2n.extract_devices(db.DeviceExtractorMOS4Transistor("PMOS"),
                            {"SD": pdiff, "G": pgate, "P": poly, "W": nwell})
        l2n.extract_devices(db.DeviceExtractorMOS4Transistor("NMOS"),
                            {"SD": ndiff, "G": ngate, "P": poly, "W": bulk})
        for layer in (pdiff, ndiff, poly, cont, via1, via2, nwell, bulk, *self.metal.values()):
            l2n.connect(layer)
        for low, high in ((pdiff, cont), (ndiff, cont), (poly, cont), (cont, self.metal["metal1"]),
                          (self.metal["metal1"], via1), (via1, self.metal["metal2"]), (self.metal["metal2"], via2),
                          (via2, self.metal["metal3"]), (self.metal["metal3"], labels)):
            l2n.connect(low, high)
        l2n.extract_netlist()
        circuits = list(l2n.netlist().each_circuit_top_down())
        if not circuits:
            raise CheckError(f"no circuit was extracted from {path}")
        self.circuit = circuits[0]

    def net(self, name: str):
        net = self.circuit.net_by_name(name)
        if net is None:
            raise CheckError(f"{self.name} has no net labelled {name}")
        return net

    def net_at(self, layer: str, x: int, y: int) -> str:
        """The name of the net under a point of a metal, in nm; an unnamed net reads as its cluster's id."""
        net = self.l2n.probe_net(self.metal[layer], db.Point(x, y))
        if net is None:
            raise CheckError(f"{self.name} has no {layer} at {x}, {y} nm")
        return net.name or f"#{net.cluster_id}"

    def region(self, net_name: str, layer: str) -> db.Region:
        """The shapes of a labelled net on one metal layer, merged."""
        return self.l2n.shapes_of_net(self.net(net_name), self.metal[layer], True).merged()

    def others(self, net_names: list, layer: str) -> db.Region:
        """The shapes on a layer of every net but those named."""
        keep = {self.net(name).cluster_id for name in net_names}
        found = db.Region()
        for net in self.circuit.each_net():
            if net.cluster_id not in keep:
                found += self.l2n.shapes_of_net(net, self.metal[layer], True)
        return found.merged()

    def fingers(self) -> list:
        """Every transistor finger with the names of its nets; an unnamed net reads as its cluster's id.

        The position is the device's reference point, the same for every finger of one gate shape.
        """
        found = []
        for device in self.circuit.each_device():
            nets = {}
            for terminal in ("S", "G", "D"):
                net = device.net_for_terminal(terminal)
                nets[terminal] = (net.name or f"#{net.cluster_id}") if net else "#none"
            centre = device.trans.disp
            found.append(Finger(device.device_class().name, nets["S"], nets["G"], nets["D"], centre.x, centre.y,
                                device.parameter("W") * device.parameter("L")))
        return found


def facing_runs(nets: Nets, first: str, second: str, layer: str, within: int) -> list:
    """Every stretch where a shape of one net faces one of the other on a layer closer than within, as
    (distance, run, centre) in nm."""
    a, b = nets.region(first, layer), nets.region(second, layer)
    found = []
    for pair in a.separation_check(b, within, False, db.Region.Projection, None, None, None).each():
        first_edge, second_edge = pair.first, pair.second
        run = min(first_edge.length(), second_edge.length())
        found.append((pair.distance(), run, pair.bbox().center()))
    return found
