"""The operating point of fc_ota: its gate lines and the buffer at rest at each corner and temperature."""

import math

from ...families import FamilyError, centrable_counts, describe
from ...operating import Bias, Device, SizingError, Solver, least, settle
from .devices import (BIAS_NETWORK, DEVICES, FAMILIES, GAIN_CORNER, MARGIN_CORNER, NOMINAL, OFF_AT_REST, ORDER, PAIR,
                      ROLES, UGF_CORNER, family_of, table_model)
from .spec import Spec


class Network(Solver):
    """fc_ota's devices at their roles' lengths and the pins of the sizing targets, and their operating points."""

    def __init__(self, spec: Spec, tables: dict):
        super().__init__(tables, table_model, spec.min_unit_um, spec.max_unit_um)
        self.spec = spec
        for name, role in DEVICES.items():
            reference = family_of(name)[0] if family_of(name) else name
            pin = spec.pins.get(reference, {})
            self.devices[name] = Device(name, float(pin.get("l_um", ROLES[role][2])))
        for name, device in self.devices.items():
            if not any(abs(device.l_um - length) < 1e-9 for length in self.lengths):
                raise SizingError(f"{name} is pinned to L = {device.l_um} um, which is not a length of the tables "
                                  f"({', '.join(f'{length:g}' for length in self.lengths)})")
        self._lines = {}
        # The VCN and VCP branches, by the mirror output that feeds each; raised where a diode can't reach its VGS
        self.branches = {"QB5": spec.branch, "QB3": spec.branch}
        # I3 and the tail current; those that the targets leave free are chosen from the load
        self.fold, self.tail = spec.fold, spec.tail
        for needed in (NOMINAL, UGF_CORNER, GAIN_CORNER, MARGIN_CORNER):
            if needed not in self.conditions:
                raise SizingError(f"the tables lack {needed[0]} at {needed[1]:g} C")

    def gm_id(self, name: str) -> float:
        pin = self.spec.pins.get(name, {})
        return float(pin.get("gm_id", ROLES[DEVICES[name]][1]))

    def _ratios(self, members: tuple) -> dict:
        spec = self.spec
        currents = {"Q11": spec.iref, "Q3": self.fold, "Q4": self.fold, "QB5": self.branches["QB5"],
                    "QB1": spec.iref, "QB2": spec.iref, "QB3": self.branches["QB3"], "QT": self.tail}
        return {name: currents.get(name, 1.0) / currents.get(members[0], 1.0) for name in members}

    def plan_units(self, name: str, width: float) -> dict:
        """Unit counts of the device and its matched group for a reference width, smallest that fit the ceiling."""
        members = family_of(name) or (name,)
        ceiling = self.spec.max_unit_um
        if members in FAMILIES.values():
            try:
                for counts in centrable_counts(self._ratios(members)):
                    if width / counts[members[0]] <= ceiling + 1e-9:
                        return counts
            except FamilyError as error:
                raise SizingError(str(error)) from None
            raise SizingError(f"no centrable unit counts of {describe(members)} fit {width:.2f} um of {name}")
        # The pair's two rows hold each device in groups of four; clamps and diodes are single fingers.
        step = 4 if members == PAIR else 1
        count = step * max(1, math.ceil(width / (step * ceiling) - 1e-9))
        return {member: count for member in members}

    def lines(self, condition) -> dict:
        """The gate lines VBN, VBP, VCP and VCN, with the currents of the branches that set them.

        Every branch but QB1's carries a mirrored current, which moves with its output's VDS. The lines depend on
        the bias network alone, so they are kept for each condition until one of its devices changes.
        """
        key = (condition,) + tuple((d.w_um, d.l_um, d.units) for name, d in self.devices.items() if name in BIAS_NETWORK)
        if key not in self._lines:
            self._lines[key] = self._solve_lines(condition)
        return self._lines[key]

    def _solve_lines(self, condition) -> dict:
        vdd = self.spec.vdd
        vbn = self.diode(condition, "QB1", self.spec.iref)["vgs"]
        vsg11, i11 = self.mirrored_diode(condition, "Q11", "QB2", vbn, lambda v: vdd - v)
        vsg4, i4 = self.mirrored_diode(condition, "QB4", "QB3", vbn, lambda v: vdd - v)
        vcn, i6 = self.mirrored_diode(condition, "QB6", "QB5", vsg11, lambda v: vdd - v)
        return {"VBN": vbn, "VBP": vdd - vsg11, "VCP": vdd - vsg4, "VCN": vcn, "Q11": i11, "QB4": i4, "QB6": i6}

    # Node voltages of the buffer at rest

    def bias(self, condition) -> Bias:
        spec = self.spec
        result = Bias(*condition)
        n, s = result.nodes, result.states
        lines = self.lines(condition)
        n.update({line: lines[line] for line in ("VBN", "VBP", "VCP", "VCN")})
        vsg = spec.vdd - n["VBP"]

        # The core's currents come from the tail and the folding sources at their own VDS
        i3, tail_current = self.fold, self.tail
        for _ in range(40):
            folded = i3 - tail_current / 2
            s7, mg, q9, q7 = self.mirror(condition, n["VCN"], folded)
            f1 = settle(lambda f: n["VCP"] + self.state(condition, "Q5", folded, f - mg, spec.vdd - f)["vgs"],
                        spec.vdd - 0.4, "the folding node", condition)
            tail = settle(lambda t: spec.vcm - self.state(condition, "Q1", tail_current / 2, f1 - t, t)["vgs"], 0.6,
                          "the tail node", condition)
            new_i3 = self.current(condition, "Q3", vsg, spec.vdd - f1, 0.0)
            new_tail = self.current(condition, "QT", n["VBN"], tail, 0.0)
            if abs(new_i3 - i3) < 1e-11 and abs(new_tail - tail_current) < 1e-11:
                break
            i3, tail_current = new_i3, new_tail
        else:
            raise SizingError(f"the core's currents did not settle at {condition[0]} and {condition[1]:g} C")

        n.update({"S7": s7, "S8": s7, "MG": mg, "OUT": spec.vcm, "F1": f1, "F2": f1, "TAIL": tail})
        s["QB1"] = self.diode(condition, "QB1", spec.iref)
        s["Q11"] = self.state(condition, "Q11", lines["Q11"], vsg, 0.0)
        s["QB2"] = self.state(condition, "QB2", lines["Q11"], n["VBP"], 0.0)
        s["QB4"] = self.state(condition, "QB4", lines["QB4"], spec.vdd - n["VCP"], 0.0)
        s["QB3"] = self.state(condition, "QB3", lines["QB4"], n["VCP"], 0.0)
        s["QB6"] = self.state(condition, "QB6", lines["QB6"], n["VCN"], 0.0)
        s["QB5"] = self.state(condition, "QB5", lines["QB6"], spec.vdd - n["VCN"], 0.0)
        s["Q9"], s["Q7"] = q9, q7
        s["Q10"] = self.state(condition, "Q10", folded, s7, 0.0)
        s["Q8"] = self.state(condition, "Q8", folded, n["OUT"] - s7, s7)
        s["Q5"] = self.state(condition, "Q5", folded, f1 - mg, spec.vdd - f1)
        s["Q6"] = self.state(condition, "Q6", folded, f1 - n["OUT"], spec.vdd - f1)
        s["Q3"] = self.state(condition, "Q3", i3, spec.vdd - f1, 0.0)
        s["Q4"] = dict(s["Q3"])
        s["Q1"] = self.state(condition, "Q1", tail_current / 2, f1 - tail, tail)
        s["Q2"] = dict(s["Q1"])
        s["QT"] = self.state(condition, "QT", tail_current, tail, 0.0)
        for clamp, node in (("Q12", "F1"), ("Q13", "F2")):
            s[clamp] = {"vgs": n["VBP"] - n[node], "id": 0.0, "gm": 0.0, "vds": n["VBP"] - n[node],
                        "vsb": n[node], "vdsat": 0.0}
        return result

    def mirror(self, condition, vcn: float, folded: float) -> tuple:
        """S7 and MG of the wide-swing mirror at a folded current, with Q9 and Q7 at those."""
        def cascode_source(s7):
            q9 = self.state(condition, "Q9", folded, s7, 0.0)
            return vcn - self.state(condition, "Q7", folded, q9["vgs"] - s7, s7)["vgs"]

        s7 = settle(cascode_source, 0.3, "the mirror", condition, floor=0.1)
        q9 = self.state(condition, "Q9", folded, s7, 0.0)
        q7 = self.state(condition, "Q7", folded, q9["vgs"] - s7, s7)
        return s7, q9["vgs"], q9, q7

    # The gate lines that leave each device its designed headroom

    def vcp_window(self, condition, i3: float, folded: float, mg: float) -> tuple:
        """Least VSG of QB4 that leaves Q3 its designed headroom; no upper bound binds it."""
        spec = self.spec
        target = spec.headroom + spec.margin
        vsd3 = settle(lambda v: self.state(condition, "Q3", i3, v, 0.0)["vdsat"] + target, 0.4,
                      "the headroom of Q3", condition, damping=1.0)
        f1 = spec.vdd - vsd3
        q5 = self.state(condition, "Q5", folded, f1 - mg, vsd3)
        return spec.vdd - (f1 - q5["vgs"]), math.inf

    def vcn_window(self, condition, folded: float) -> tuple:
        """VGS of QB6 from the one that leaves Q9 its designed headroom to the one that leaves Q7 its own."""
        spec = self.spec

        def cascode_gate(s7):
            q9 = self.state(condition, "Q9", folded, s7, 0.0)
            return s7 + self.state(condition, "Q7", folded, q9["vgs"] - s7, s7)["vgs"]

        def q7_room(s7):
            q9 = self.state(condition, "Q9", folded, s7, 0.0)
            q7 = self.state(condition, "Q7", folded, q9["vgs"] - s7, s7)
            return q9["vgs"] - s7 - q7["vdsat"] - spec.headroom_other

        low = settle(lambda v: self.state(condition, "Q9", folded, v, 0.0)["vdsat"] + spec.headroom + spec.margin,
                     0.3, "the headroom of Q9", condition, damping=1.0)

        # Q7's room falls as S7 rises; both VDS stay at 0.1 V or more, the tables' floor
        bottom, top = 0.1, self.state(condition, "Q9", folded, low, 0.0)["vgs"] - 0.12
        if q7_room(bottom) < 0:
            top = bottom
        for _ in range(40):
            middle = 0.5 * (bottom + top)
            if q7_room(middle) >= 0:
                bottom = middle
            else:
                top = middle
        return cascode_gate(low), cascode_gate(bottom)

    def output_capacitance(self, bias: Bias) -> float:
        s = bias.states
        d = self.devices
        return ((s["Q6"]["cgdol_w"] + s["Q6"]["cjd_w"]) * d["Q6"].w_um
                + (s["Q8"]["cgdol_w"] + s["Q8"]["cjd_w"]) * d["Q8"].w_um
                + s["Q2"]["cgdol_w"] * d["Q2"].w_um)


def supply_current(bias: Bias, iref: float) -> float:
    s = bias.states
    return 2 * s["Q3"]["id"] + iref + s["Q11"]["id"] + s["QB4"]["id"] + s["QB6"]["id"]


def headrooms(biases: dict) -> dict:
    """The least VDS - VDSAT of every device that is on at rest, and where it falls."""
    worst = {}
    for name in ORDER:
        if name in OFF_AT_REST:
            continue
        condition, value = least({c: b.states[name]["vds"] - b.states[name]["vdsat"] for c, b in biases.items()})
        worst[name] = {"v": value, "corner": condition[0], "temp": condition[1]}
    return worst
