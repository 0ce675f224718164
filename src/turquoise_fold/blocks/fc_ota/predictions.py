"""fc_ota's figures predicted from the tables at its operating point."""

import cmath
import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from ...operating import Bias, SizingError, greatest
from .devices import CLAMPS, GAIN_CORNER, HEADROOM_DEVICES, MARGIN_CORNER, NOMINAL, PMOS, UGF_CORNER, model
from .network import headrooms, supply_current

# The noise bench's groups, each by the device of one side whose drain noise the pair's side carries
NOISE_GROUPS = {"pair": "Q1", "fold": "Q3", "mirror": "Q9"}

# The drain's share of a saturated channel's charge, which the tables don't hold: the long-channel split of two
# fifths to the drain. ngspice's operating points of the sized designs give cdg of 0.37 to 0.40 times cgs.
DRAIN_SHARE = 0.4
# The band of frequencies, in Hz, in which the loop gain must cross unity
CROSSING_BAND = (1e3, 1e11)
# The layout's dummy fingers on the loop's nodes, by the device each copies (Layout): the cascodes' row and the
# clamps' row each end on a folding node, the cascodes' islands end on S7, and the pair's rows on TAIL.
NODE_DUMMIES = {"F1": ("Q5", "Q12"), "F2": ("Q6", "Q13"), "S7": ("Q7", "Q7"), "TAIL": ("Q1", "Q1", "Q2", "Q2")}
# The drain whose junction stands for a source's, a clamp's or a dummy's on the same node, by node and type
JUNCTIONS = {("F1", "n"): "Q1", ("F1", "p"): "Q3", ("F2", "n"): "Q2", ("F2", "p"): "Q4", ("S7", "n"): "Q9",
             ("S8", "n"): "Q10", ("TAIL", "n"): "QT"}


@dataclass
class Loop:
    """The buffer's loop broken at INN, from the tables at one operating point, in S and F.

    nodes holds each node's conductance and capacitance, and passes each device's conductance and feedforward
    capacitance, so that the current it passes on is (g - s c) times its input voltage. pair and gate hold the
    input devices' terms and Q2's gate; rout is the output resistance at OUT.
    """
    rout: float
    nodes: dict
    passes: dict
    pair: dict
    gate: dict

    def gain(self, frequency: float) -> complex:
        """A(f) from INN round to OUT, positive at DC."""
        s = 2j * math.pi * frequency
        node = {name: g + s * c for name, (g, c) in self.nodes.items()}
        passed = {name: g - s * c for name, (g, c) in self.passes.items()}
        pair, gate = self.pair, self.gate

        # The tail follows INN, and both input devices' drain currents with it
        tail = (pair["gm"] + s * pair["tail_gate"]) / node["TAIL"]
        source = pair["source"] - s * pair["drain_source"]
        q2 = pair["gm"] - s * pair["drain_gate"] - source * tail
        q1 = -source * tail

        # F2 through Q6 to OUT; Q2's gate-drain overlap feeds F2 from INN
        f2 = -(q2 - s * gate["drain"]) / node["F2"]
        direct = passed["Q6"] * f2

        # F1 through Q5 into the mirror's diode, Q9 under the cascode Q7, and out of Q10 through Q8
        f1 = -q1 / node["F1"]
        diode = passed["Q7"] / node["S7"] * passed["Q9"]
        mg = passed["Q5"] * f1 / (node["MG"] + diode)
        mirrored = passed["Q8"] / node["S8"] * passed["Q10"] * mg

        # OUT, loaded by INN's gate, which the closed loop ties to it
        inn = s * (gate["total"] - gate["source"] * tail - gate["drain"] * f2)
        return (mirrored - direct) / (1 / self.rout + node["OUT"] + inn)


def crossing(gain, band: tuple = CROSSING_BAND) -> tuple:
    """The frequency in Hz where |A(f)| falls to one, and the phase margin 180 + arg A there in degrees."""
    low, high = (math.log10(f) for f in band)

    def level(exponent):
        return math.log(abs(gain(10 ** exponent)))

    ends = [level(low), level(high)]
    if not all(math.isfinite(end) for end in ends) or not ends[0] > 0 > ends[1]:
        raise SizingError(f"the loop gain does not fall through unity between {band[0]:g} and {band[1]:g} Hz")
    unity = brentq(level, low, high, xtol=1e-10)
    # The phase unwrapped from the band's low end, so that a lag past 180 deg reads as such
    phases = np.unwrap([cmath.phase(gain(10 ** exponent)) for exponent in np.linspace(low, unity, 400)])
    return 10 ** unity, 180 + math.degrees(phases[-1])


def gain(bias: Bias) -> float:
    s = bias.states
    up = ((s["Q6"]["gm"] * (1 + s["Q6"]["gmb_gm"])) / s["Q6"]["gds"] / (s["Q4"]["gds"] + s["Q2"]["gds"])
          + 1 / s["Q6"]["gds"])
    down = (s["Q8"]["gm"] * (1 + s["Q8"]["gmb_gm"])) / s["Q8"]["gds"] / s["Q10"]["gds"] + 1 / s["Q8"]["gds"]
    rout = up * down / (up + down)
    return s["Q1"]["gm"] * rout


def loop(bias: Bias, devices: dict, cl: float) -> Loop:
    """The buffer's loop at an operating point, every node's capacitance from the tables.

    The tables hold the gate's capacitances only, so the drain's and the source's share of the channel charge
    are taken as the long-channel split (DRAIN_SHARE), each moved by the bulk in the ratio of gmb to gm. The
    source junctions, the clamps and the layout's dummies take the junction of a drain on their node.
    """
    s, d = bias.states, devices

    def table(name, key):
        value = s[name].get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise SizingError(f"the tables give no {key} of {name} at {bias.corner} and {bias.temp:g} C, "
                              "so the loop's poles can't be placed")
        return value

    def width(name, quantity):
        return table(name, quantity) * d[name].w_um

    def polarity(name):
        return "p" if model(name) == PMOS else "n"

    def overlap(name):
        # The clamps are off and outside the tables; their overlap per um is taken as the pair's
        return table("Q1" if name in CLAMPS else name, "cgdol_w")

    def junction(node, name):
        return table(JUNCTIONS[(node, polarity(name))], "cjd_w")

    def drain(name):
        return width(name, "cgdol_w") + width(name, "cjd_w")

    def off(name, node):
        return (overlap(name) + junction(node, name)) * d[name].w_um

    def source(name, node):
        return (1 - DRAIN_SHARE) * width(name, "cgs_w") * (1 + table(name, "gmb_gm")) + off(name, node)

    def dummies(node):
        # One unit each, with both its strips on the node
        copies = NODE_DUMMIES.get(node, ())
        return sum(2 * (overlap(name) + junction(node, name)) * d[name].unit_um for name in copies)

    def cascode(name):
        return table(name, "gm") * (1 + table(name, "gmb_gm")) + table(name, "gds")

    def drain_source(name):
        return DRAIN_SHARE * width(name, "cgs_w") * (1 + table(name, "gmb_gm"))

    def drain_gate(name):
        return DRAIN_SHARE * width(name, "cgs_w")

    gm = table("Q2", "gm")
    pair = {"gm": gm, "source": gm * (1 + table("Q2", "gmb_gm")), "drain_gate": drain_gate("Q2"),
            "drain_source": drain_source("Q2"),
            "tail_gate": (1 - DRAIN_SHARE) * width("Q2", "cgs_w") + width("Q2", "cgdol_w")}
    capacitance = {
        "OUT": cl + drain("Q6") + drain("Q8"),
        "F1": drain("Q1") + drain("Q3") + source("Q5", "F1") + off("Q12", "F1"),
        "F2": drain("Q2") + drain("Q4") + source("Q6", "F2") + off("Q13", "F2"),
        "MG": width("Q9", "cgg_w") + width("Q10", "cgg_w") + drain("Q7") + drain("Q5"),
        "S7": drain("Q9") + source("Q7", "S7"),
        "S8": drain("Q10") + source("Q8", "S8"),
        "TAIL": source("Q1", "TAIL") + source("Q2", "TAIL") + drain("QT"),
    }
    capacitance = {node: value + dummies(node) for node, value in capacitance.items()}
    conductance = {
        "OUT": 0.0,
        "F1": cascode("Q5") + table("Q1", "gds") + table("Q3", "gds"),
        "F2": cascode("Q6") + table("Q2", "gds") + table("Q4", "gds"),
        # The mirror's diode conducts through Q7 and Q9, which the loop gain adds
        "MG": 0.0,
        "S7": cascode("Q7") + table("Q9", "gds"),
        "S8": cascode("Q8") + table("Q10", "gds"),
        "TAIL": 2 * pair["source"] + table("QT", "gds"),
    }
    passes = {name: (cascode(name), drain_source(name)) for name in ("Q5", "Q6", "Q7", "Q8")}
    passes.update({name: (table(name, "gm"), drain_gate(name) + width(name, "cgdol_w")) for name in ("Q9", "Q10")})
    gate = {"total": width("Q2", "cgg_w"), "source": width("Q2", "cgs_w") + width("Q2", "cgdol_w"),
            "drain": width("Q2", "cgd_w") + width("Q2", "cgdol_w")}
    for node, value in capacitance.items():
        if not value > 0 or not math.isfinite(value):
            raise SizingError(f"the tables give no capacitance on {node} at {bias.corner} and {bias.temp:g} C")
    return Loop(gain(bias) / gm, {node: (conductance[node], capacitance[node]) for node in capacitance},
                passes, pair, gate)


def phase_margin(bias: Bias, devices: dict, cl: float) -> dict:
    """The UGF and the phase margin at the unity crossing of the loop gain, and its folding and mirror poles."""
    found = loop(bias, devices, cl)
    unity, margin = crossing(found.gain)
    (folding, folding_c), mirror_c = found.nodes["F1"], found.nodes["MG"][1]
    mirror = found.passes["Q9"][0]
    return {"pm_deg": margin, "ugf_mhz": unity / 1e6,
            "folding_pole_mhz": folding / (2 * math.pi * folding_c) / 1e6,
            "mirror_pole_mhz": mirror / (2 * math.pi * mirror_c) / 1e6,
            "folding_ff": folding_c * 1e15, "mirror_ff": mirror_c * 1e15}


def noise(bias: Bias, devices: dict) -> dict:
    """The input-referred noise density at 10 kHz from the tables, and each group's share of its power.

    The drain noise of Q1/Q2, Q3/Q4 and Q9/Q10 reaches the output as a signal current of the pair does, so
    each side's density is referred to the input through gm1. The cascodes are degenerated by the devices
    below them, the tail and the bias lines act on both sides alike, and the clamps are off, so the other
    devices' share is taken as nothing.
    """
    s, d = bias.states, devices
    gm1 = s["Q1"]["gm"]
    groups = {group: 2 * (s[name]["sid_w"] + s[name]["sfl_w"]) * d[name].w_um / gm1 ** 2
              for group, name in NOISE_GROUPS.items()}
    total = sum(groups.values())
    shares = {f"share_{group}_pct": 100 * power / total for group, power in groups.items()}
    shares["share_other_pct"] = 0.0
    return {"vn_10k_nv": math.sqrt(total) * 1e9, **shares}


def offset(bias: Bias, devices: dict, avt: dict) -> float:
    """Input offset sigma from the pair, Q9/Q10 and Q3/Q4, referred by gm."""
    s, d = bias.states, devices

    def pair(name):
        return math.sqrt(2) * avt[model(name)] / math.sqrt(d[name].w_um * d[name].l_um)

    gm1 = s["Q1"]["gm"]
    total = pair("Q1") ** 2 + (s["Q9"]["gm"] / gm1 * pair("Q9")) ** 2 + (s["Q3"]["gm"] / gm1 * pair("Q3")) ** 2
    return math.sqrt(total)


def figures(network) -> dict:
    """Every prediction of the sizing, at the points of its budgets and at all points of the tables."""
    spec, devices = network.spec, network.devices
    biases = {c: network.bias(c) for c in network.conditions}
    found = {}
    for label, condition in (("typ_27", NOMINAL), ("ss_125", UGF_CORNER), ("ff_125", GAIN_CORNER)):
        bias = biases[condition]
        cl_total = spec.cl + network.output_capacitance(bias)
        gm1 = bias.states["Q1"]["gm"]
        found[label] = {
            "dc_gain_db": 20 * math.log10(gain(bias)),
            "ugf_mhz": phase_margin(bias, devices, spec.cl)["ugf_mhz"],
            "slew_vus": bias.states["Q3"]["id"] / cl_total / 1e6,
            "gm1_us": gm1 * 1e6,
            "cout_pf": (cl_total - spec.cl) * 1e12,
        }
    # I3 + I4 hold the tail; IREF, Q11 and the VCP and VCN branches add to them
    supplies = {c: supply_current(b, spec.iref) for c, b in biases.items()}
    supply = supplies[NOMINAL]
    worst, worst_supply = greatest(supplies)
    found["supply_worst_ua"] = worst_supply * 1e6
    found["supply_worst_at"] = f"{worst[0]} and {worst[1]:g} C"
    found["phase_margin"] = phase_margin(biases[MARGIN_CORNER], devices, spec.cl)
    found["noise"] = {f"{c[0]}_{c[1]:g}": noise(b, devices) for c, b in biases.items()}
    found["supply_ua"] = supply * 1e6
    found["power_mw"] = supply * spec.vdd * 1e3
    found["headroom"] = headrooms(biases)
    found["offset_sigma_mv"] = offset(biases[NOMINAL], devices, spec.avt)
    found["operating_point"] = biases[NOMINAL]
    return found


def budgets(spec, figures: dict) -> list:
    """(name, value, target, met) of each budget at its corner."""
    rows = [
        ("UGF at ss and 125 C (MHz)", figures["ss_125"]["ugf_mhz"], spec.ugf / 1e6, True),
        ("slew rate at ss and 125 C (V/us)", figures["ss_125"]["slew_vus"], spec.slew / 1e6, True),
        ("DC gain at ff and 125 C (dB)", figures["ff_125"]["dc_gain_db"], spec.gain_db, True),
        ("offset sigma at tt and 27 C (mV)", figures["offset_sigma_mv"], spec.offset_mv, False),
    ]
    if spec.noise_nv is not None:
        rows.append(("noise at 10 kHz at ss and 125 C (nV/rtHz), a stretch goal",
                     figures["noise"]["ss_125"]["vn_10k_nv"], spec.noise_nv, False))
    for name, worst in figures["headroom"].items():
        target = spec.headroom + spec.margin if name in HEADROOM_DEVICES else spec.headroom_other
        rows.append((f"VDS - VDSAT of {name} at {worst['corner']} and {worst['temp']:g} C (V)", worst["v"],
                     target, True))
    # Designed headrooms sit on their target, so they are met within 0.1 mV
    return [(name, value, target, value >= target - 1e-4 if at_least else value <= target + 1e-9)
            for name, value, target, at_least in rows]
