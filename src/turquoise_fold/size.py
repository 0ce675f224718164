"""gm/ID sizing of the folded-cascode OTA and its bias network from the device tables."""

import math
from fractions import Fraction
from dataclasses import dataclass, field
from pathlib import Path

from . import tomlfile
from .design import GRID_NM
from .kit import get_kit
from .lookup import Table
from .lut import LutError

NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"

# Role: model, gm/ID at the typical corner and 27 C, L in um. None is solved by the sizing.
ROLES = {
    "pair": (NMOS, None, 1.0),
    "fold_source": (PMOS, 8.0, 1.0),
    "p_cascode": (PMOS, 12.0, 0.5),
    "n_cascode": (NMOS, 12.0, 1.0),
    "n_mirror": (NMOS, 8.0, 2.0),
    "n_sink": (NMOS, 8.0, 2.0),
    "p_bias_diode": (PMOS, None, 2.0),
    "n_bias_diode": (NMOS, None, 2.0),
    "clamp": (NMOS, None, 1.0),
}
DEVICES = {
    "Q1": "pair", "Q2": "pair",
    "Q3": "fold_source", "Q4": "fold_source", "Q11": "fold_source", "QB5": "fold_source",
    "Q5": "p_cascode", "Q6": "p_cascode",
    "Q7": "n_cascode", "Q8": "n_cascode",
    "Q9": "n_mirror", "Q10": "n_mirror",
    "QT": "n_sink", "QB1": "n_sink", "QB2": "n_sink", "QB3": "n_sink",
    "QB4": "p_bias_diode", "QB6": "n_bias_diode",
    "Q12": "clamp", "Q13": "clamp",
}
ORDER = ["Q1", "Q2", "Q3", "Q4", "Q5", "Q6", "Q7", "Q8", "Q9", "Q10", "Q11", "Q12", "Q13", "QT",
         "QB1", "QB2", "QB3", "QB4", "QB5", "QB6"]
NOMINAL = ("typ", 27.0)
UGF_CORNER = ("ss", 125.0)
GAIN_CORNER = ("ff", 125.0)

# The reference paper's figures, from a 0.18 um node at 1.8 V, printed for comparison only
PAPER = {"dc_gain_db": 47.0, "power_mw": 0.770}


class SizingError(ValueError):
    pass


def settle(step, start: float, what: str, condition, damping: float = 0.5, floor: float | None = None) -> float:
    """The fixed point of x = step(x); a value that does not settle is an error, never a result."""
    value = start
    for _ in range(80):
        new = step(value)
        if abs(new - value) < 1e-6:
            return new
        value += damping * (new - value)
        if floor is not None:
            value = max(floor, value)
    raise SizingError(f"{what} did not settle at {condition[0]} and {condition[1]:g} C")


def model(name: str) -> str:
    return ROLES[DEVICES[name]][0]


def table_model(name: str) -> str:
    """The device table that a device is sized from."""
    return model(name)


@dataclass
class Spec:
    vdd: float
    vcm: float
    cl: float
    iref: float
    tail: float
    fold: float
    branch: float
    ugf: float
    gain_db: float
    slew: float
    headroom: float
    margin: float
    offset_mv: float
    avt: dict
    max_unit_um: float
    min_unit_um: float
    pins: dict


def load_spec(path, cl_pf: float | None = None) -> Spec:
    data = tomlfile.read(path, "the sizing targets", SizingError)
    if not isinstance(data.get("kit"), str):
        raise SizingError(f"the sizing targets {path} name no kit")
    get_kit(data["kit"])
    try:
        currents, targets = data["currents"], data["targets"]
        mismatch, layout = data["mismatch"], data["layout"]
        spec = Spec(
            vdd=float(data["vdd"]), vcm=float(data["vcm"]),
            cl=(cl_pf if cl_pf is not None else float(data["cl_pf"])) * 1e-12,
            iref=currents["iref_ua"] * 1e-6, tail=currents["tail_ua"] * 1e-6,
            fold=currents["fold_ua"] * 1e-6, branch=currents["bias_branch_ua"] * 1e-6,
            ugf=targets["ugf_mhz"] * 1e6, gain_db=float(targets["gain_db"]), slew=targets["slew_vus"] * 1e6,
            headroom=float(targets["headroom_v"]), margin=float(targets["headroom_margin_v"]),
            offset_mv=float(targets["offset_sigma_mv"]),
            avt={NMOS: float(mismatch["avt_nmos_mv_um"]), PMOS: float(mismatch["avt_pmos_mv_um"])},
            max_unit_um=float(layout["max_unit_w_um"]), min_unit_um=float(layout["min_unit_w_um"]),
            pins=data.get("device", {}),
        )
    except (KeyError, TypeError, ValueError) as error:
        raise SizingError(f"the sizing targets {path} lack or garble {error}") from None
    for name, pin in spec.pins.items():
        if name not in DEVICES:
            raise SizingError(f"{path} pins {name}, which is not a device of the OTA")
        unknown = set(pin) - {"l_um", "gm_id", "w_um"}
        if unknown:
            raise SizingError(f"{path} pins {', '.join(sorted(unknown))} of {name}; only l_um, gm_id and w_um can be pinned")
    if not spec.fold < spec.tail:
        raise SizingError("the folding current must lie below the tail current, or the clamps never conduct")
    return spec


@dataclass
class Device:
    name: str
    l_um: float
    w_um: float = 0.0
    units: int = 1


@dataclass
class Bias:
    """Node voltages and every device's state at one corner and temperature."""
    corner: str
    temp: float
    nodes: dict = field(default_factory=dict)
    states: dict = field(default_factory=dict)


class Sizer:
    def __init__(self, spec: Spec, tables: dict):
        self.spec = spec
        self.tables = tables
        self.devices = {}
        for name, role in DEVICES.items():
            pin = spec.pins.get(name, {})
            self.devices[name] = Device(name, float(pin.get("l_um", ROLES[role][2])))
        self.conditions = [(corner, temp) for corner in tables for temp in self._temps()]
        for needed in (NOMINAL, UGF_CORNER, GAIN_CORNER):
            if needed not in self.conditions:
                raise SizingError(f"the tables lack {needed[0]} at {needed[1]:g} C")

    def _temps(self):
        axes, _ = next(iter(self.tables.values())).grids[NMOS]
        return [float(temp) for temp in axes[0]]

    def gm_id(self, name: str) -> float:
        pin = self.spec.pins.get(name, {})
        return float(pin.get("gm_id", ROLES[DEVICES[name]][1]))

    # One device at a current, VDS and VSB

    def state(self, condition, name: str, current: float, vds: float, vsb: float) -> dict:
        corner, temp = condition
        device = self.devices[name]
        if vds < 0.1 or vsb < 0:
            raise SizingError(f"{name} would sit at VDS = {vds:.3f} V, VSB = {vsb:.3f} V at {corner} and {temp:g} C, "
                              "outside the tables")
        table = self.tables[corner]
        try:
            vgs = table.vgs_at_current(table_model(name), current / device.w_um, device.l_um, vds, vsb, temp)
            found = table.point(table_model(name), device.l_um, vgs, vds, vsb, temp)
        except LutError as error:
            raise SizingError(f"{name} at {corner} and {temp:g} C: {error}") from None
        found.update(vgs=vgs, vds=vds, vsb=vsb, id=current, gm=found["gm_id"] * current,
                     gds=found["gm_id"] * current / found["gm_gds"])
        return found

    def diode(self, condition, name: str, current: float) -> dict:
        vgs = settle(lambda v: self.state(condition, name, current, v, 0.0)["vgs"], 1.0,
                     f"the diode {name}", condition, damping=1.0)
        return self.state(condition, name, current, vgs, 0.0)

    def width_at(self, condition, name: str, current: float, gm_id: float, vds: float, vsb: float) -> float:
        corner, temp = condition
        device = self.devices[name]
        table = self.tables[corner]
        try:
            id_w = table.at_gm_id(table_model(name), "id_w", gm_id, device.l_um, vds, vsb, temp)
        except LutError as error:
            raise SizingError(f"{name}: {error}") from None
        return current / id_w

    # Node voltages of the buffer at rest

    def bias(self, condition) -> Bias:
        s, spec = {}, self.spec
        half_tail = spec.tail / 2
        folded = spec.fold - half_tail
        result = Bias(*condition)
        n = result.nodes
        s["QB1"] = self.diode(condition, "QB1", spec.iref)
        s["Q11"] = self.diode(condition, "Q11", spec.iref)
        s["QB4"] = self.diode(condition, "QB4", spec.branch)
        s["QB6"] = self.diode(condition, "QB6", spec.branch)
        n["VBN"] = s["QB1"]["vgs"]
        n["VBP"] = spec.vdd - s["Q11"]["vgs"]
        n["VCP"] = spec.vdd - s["QB4"]["vgs"]
        n["VCN"] = s["QB6"]["vgs"]

        s7, mg, s["Q9"], s["Q7"] = self.mirror(condition, n["VCN"])
        n["S7"] = n["S8"] = s7
        n["MG"] = mg
        n["OUT"] = spec.vcm

        # Folding nodes: F1 = VCP + VSG of Q5, with Q5's body effect
        f1 = settle(lambda f: n["VCP"] + self.state(condition, "Q5", folded, f - mg, spec.vdd - f)["vgs"],
                    spec.vdd - 0.4, "the folding node", condition)
        s["Q5"] = self.state(condition, "Q5", folded, f1 - mg, spec.vdd - f1)
        n["F1"] = n["F2"] = f1
        s["Q6"] = self.state(condition, "Q6", folded, f1 - n["OUT"], spec.vdd - f1)
        s["Q3"] = self.state(condition, "Q3", spec.fold, spec.vdd - f1, 0.0)
        s["Q4"] = dict(s["Q3"])
        s["Q10"] = self.state(condition, "Q10", folded, s7, 0.0)
        s["Q8"] = self.state(condition, "Q8", folded, n["OUT"] - s7, s7)

        # Tail node follows the common mode
        tail = settle(lambda t: spec.vcm - self.state(condition, "Q1", half_tail, f1 - t, t)["vgs"], 0.6,
                      "the tail node", condition)
        s["Q1"] = self.state(condition, "Q1", half_tail, f1 - tail, tail)
        n["TAIL"] = tail
        s["Q2"] = dict(s["Q1"])
        s["QT"] = self.state(condition, "QT", spec.tail, tail, 0.0)
        s["QB2"] = self.state(condition, "QB2", spec.iref, n["VBP"], 0.0)
        s["QB3"] = self.state(condition, "QB3", spec.branch, n["VCP"], 0.0)
        s["QB5"] = self.state(condition, "QB5", spec.branch, spec.vdd - n["VCN"], 0.0)
        for clamp, node in (("Q12", "F1"), ("Q13", "F2")):
            s[clamp] = {"vgs": n["VBP"] - n[node], "id": 0.0, "gm": 0.0, "vds": n["VBP"] - n[node],
                        "vsb": n[node], "vdsat": 0.0}
        result.states = s
        return result

    def mirror(self, condition, vcn: float) -> tuple:
        """S7 and MG of the wide-swing mirror, with Q9 and Q7 at those."""
        folded = self.spec.fold - self.spec.tail / 2

        def cascode_source(s7):
            q9 = self.state(condition, "Q9", folded, s7, 0.0)
            return vcn - self.state(condition, "Q7", folded, q9["vgs"] - s7, s7)["vgs"]

        s7 = settle(cascode_source, 0.3, "the mirror", condition, floor=0.1)
        q9 = self.state(condition, "Q9", folded, s7, 0.0)
        q7 = self.state(condition, "Q7", folded, q9["vgs"] - s7, s7)
        return s7, q9["vgs"], q9, q7

    # Sizing steps

    def narrowest_pair(self, fits, low: float, high: float, what: str) -> None:
        """Set Q1/Q2 to the narrowest width from low to high at which fits() holds."""
        d = self.devices

        def at(width):
            d["Q1"].w_um = d["Q2"].w_um = width
            return fits()

        if at(low):
            return
        if not at(high):
            raise SizingError(f"no width of Q1/Q2 up to {high:.0f} um meets {what}")
        for _ in range(32):
            middle = math.sqrt(low * high)
            if at(middle):
                high = middle
            else:
                low = middle
        at(high)

    def size_pair(self, cl_total: float) -> None:
        """W of Q1/Q2 for the UGF target at ss and 125 C."""
        required = 2 * math.pi * self.spec.ugf * cl_total
        self.narrowest_pair(lambda: self.bias(UGF_CORNER).states["Q1"]["gm"] >= required, 1.0, 2000.0,
                            "the UGF target at ss and 125 C")

    def widen_pair_for_offset(self) -> None:
        """Grow Q1/Q2 until the predicted offset sigma at tt and 27 C meets the budget."""
        width = self.devices["Q1"].w_um
        self.narrowest_pair(lambda: self.offset(self.bias(NOMINAL)) <= self.spec.offset_mv, width, 50 * width,
                            "the offset budget; the mirror and folding sources take it all")

    def required_vcp_diode(self, condition, target: float) -> float:
        """VSG of QB4 that leaves Q3 the target VDS - VDSAT."""
        spec = self.spec
        vsd3 = settle(lambda v: self.state(condition, "Q3", spec.fold, v, 0.0)["vdsat"] + target, 0.4,
                      "the headroom of Q3", condition, damping=1.0)
        f1 = spec.vdd - vsd3
        _, mg, _, _ = self.mirror(condition, self.diode(condition, "QB6", spec.branch)["vgs"])
        q5 = self.state(condition, "Q5", spec.fold - spec.tail / 2, f1 - mg, vsd3)
        return spec.vdd - (f1 - q5["vgs"])

    def required_vcn_diode(self, condition, target: float) -> float:
        """VGS of QB6 that leaves Q9 the target VDS - VDSAT."""
        folded = self.spec.fold - self.spec.tail / 2
        s7 = settle(lambda v: self.state(condition, "Q9", folded, v, 0.0)["vdsat"] + target, 0.3,
                    "the headroom of Q9", condition, damping=1.0)
        q9 = self.state(condition, "Q9", folded, s7, 0.0)
        q7 = self.state(condition, "Q7", folded, q9["vgs"] - s7, s7)
        return s7 + q7["vgs"]

    def diode_width(self, name: str, current: float, vgs_by_condition: dict) -> float:
        """The widest diode that still reaches each condition's VGS, so its VGS is at least that."""
        widths = []
        for (corner, temp), vgs in vgs_by_condition.items():
            table = self.tables[corner]
            try:
                point = table.point(table_model(name), self.devices[name].l_um, vgs, vgs, 0.0, temp)
            except LutError as error:
                raise SizingError(f"{name} at {corner} and {temp:g} C: {error}") from None
            widths.append(current / point["id_w"])
        return min(widths)

    def output_capacitance(self, bias: Bias) -> float:
        s = bias.states
        d = self.devices
        return ((s["Q6"]["cgdol_w"] + s["Q6"]["cjd_w"]) * d["Q6"].w_um
                + (s["Q8"]["cgdol_w"] + s["Q8"]["cjd_w"]) * d["Q8"].w_um
                + s["Q2"]["cgdol_w"] * d["Q2"].w_um)

    def run(self) -> dict:
        spec = self.spec
        d = self.devices
        folded = spec.fold - spec.tail / 2

        # Mirror references and current sources at their role's gm/ID, typical corner
        d["Q11"].w_um = self.width_at(NOMINAL, "Q11", spec.iref, self.gm_id("Q11"), 1.0, 0.0)
        d["QB1"].w_um = self.width_at(NOMINAL, "QB1", spec.iref, self.gm_id("QB1"), 0.9, 0.0)
        d["Q5"].w_um = d["Q6"].w_um = self.width_at(NOMINAL, "Q5", folded, self.gm_id("Q5"), 1.5, 0.4)
        d["Q7"].w_um = d["Q8"].w_um = self.width_at(NOMINAL, "Q7", folded, self.gm_id("Q7"), 0.6, 0.3)
        d["Q9"].w_um = d["Q10"].w_um = self.width_at(NOMINAL, "Q9", folded, self.gm_id("Q9"), 0.3, 0.0)
        ratio = spec.fold / spec.iref
        d["Q3"].w_um = d["Q4"].w_um = ratio * d["Q11"].w_um
        d["QB5"].w_um = d["Q11"].w_um * spec.branch / spec.iref
        d["QT"].w_um = d["QB1"].w_um * spec.tail / spec.iref
        d["QB2"].w_um = d["QB1"].w_um
        d["QB3"].w_um = d["QB1"].w_um * spec.branch / spec.iref
        for name in ("Q12", "Q13"):
            d[name].w_um = float(spec.pins.get(name, {}).get("w_um", 2.0))
        d["QB4"].w_um = d["QB6"].w_um = 5.0
        d["Q1"].w_um = d["Q2"].w_um = 20.0

        # Cascode bias diodes for the headroom of Q3/Q4 and Q9/Q10 at every corner
        target = spec.headroom + spec.margin
        for _ in range(3):
            d["QB6"].w_um = self.diode_width("QB6", spec.branch, {
                c: self.required_vcn_diode(c, target) for c in self.conditions})
            d["QB4"].w_um = self.diode_width("QB4", spec.branch, {
                c: self.required_vcp_diode(c, target) for c in self.conditions})

        # Input pair for the UGF at ss and 125 C, with the output parasitics of its own size,
        # and wide enough for the offset budget
        for _ in range(4):
            bias = self.bias(UGF_CORNER)
            self.size_pair(spec.cl + self.output_capacitance(bias))
        self.widen_pair_for_offset()

        self.round_to_units()
        return self.predict()

    def round_to_units(self) -> None:
        """Units on the 5 nm grid; mirrored devices share one unit width."""
        spec = self.spec
        d = self.devices

        def unit(width: float, step: int) -> tuple:
            count = step
            while width / count > spec.max_unit_um:
                count += step
            size = round(width / count * 1000 / GRID_NM) * GRID_NM / 1000
            return count, size

        # Matched pairs in multiples of four units, for their common-centroid rows
        groups = [(["Q1", "Q2"], 4), (["Q7", "Q8"], 4), (["Q9", "Q10"], 4), (["Q5", "Q6"], 2),
                  (["QB4"], 1), (["QB6"], 1), (["Q12"], 1), (["Q13"], 1)]
        for names, step in groups:
            count, size = unit(d[names[0]].w_um, step)
            for name in names:
                d[name].units, d[name].w_um = count, round(count * size, 3)

        # Mirrors share the unit of their reference, in whole units at the spec's current ratios
        mirrors = [("Q11", {"Q11": spec.iref, "Q3": spec.fold, "Q4": spec.fold, "QB5": spec.branch}),
                   ("QB1", {"QB1": spec.iref, "QB2": spec.iref, "QB3": spec.branch, "QT": spec.tail})]
        for reference, currents in mirrors:
            ratios = {name: Fraction(current / currents[reference]).limit_denominator(20)
                      for name, current in currents.items()}
            for name, ratio in ratios.items():
                if abs(float(ratio) * currents[reference] - currents[name]) > 1e-12:
                    raise SizingError(f"the current of {name} is no simple ratio of {reference}'s")
            step = math.lcm(*(ratio.denominator for ratio in ratios.values()))
            count, size = unit(d[reference].w_um, step)
            for name, ratio in ratios.items():
                units = int(count * ratio)
                d[name].units, d[name].w_um = units, round(units * size, 3)

        for name in ("Q7", "Q9", "Q1"):
            if d[name].w_um / d[name].units < spec.min_unit_um - 1e-9:
                raise SizingError(f"{name} has units of {d[name].w_um / d[name].units:.3f} um, below the "
                                  f"{spec.min_unit_um} um that its layout row needs")

    # Predictions

    def gain(self, bias: Bias) -> float:
        s = bias.states
        up = ((s["Q6"]["gm"] * (1 + s["Q6"]["gmb_gm"])) / s["Q6"]["gds"] / (s["Q4"]["gds"] + s["Q2"]["gds"])
              + 1 / s["Q6"]["gds"])
        down = (s["Q8"]["gm"] * (1 + s["Q8"]["gmb_gm"])) / s["Q8"]["gds"] / s["Q10"]["gds"] + 1 / s["Q8"]["gds"]
        rout = up * down / (up + down)
        return s["Q1"]["gm"] * rout

    def predict(self) -> dict:
        spec = self.spec
        biases = {c: self.bias(c) for c in self.conditions}
        figures = {}
        for label, condition in (("typ_27", NOMINAL), ("ss_125", UGF_CORNER), ("ff_125", GAIN_CORNER)):
            bias = biases[condition]
            cl_total = spec.cl + self.output_capacitance(bias)
            gm1 = bias.states["Q1"]["gm"]
            figures[label] = {
                "dc_gain_db": 20 * math.log10(self.gain(bias)),
                "ugf_mhz": gm1 / (2 * math.pi * cl_total) / 1e6,
                "slew_vus": spec.fold / cl_total / 1e6,
                "gm1_us": gm1 * 1e6,
                "cout_pf": (cl_total - spec.cl) * 1e12,
            }
        supply = 2 * spec.fold + spec.iref * 2 + spec.branch * 2
        figures["supply_ua"] = supply * 1e6
        figures["power_mw"] = supply * spec.vdd * 1e3

        headrooms = {}
        for name in ("Q3", "Q9", "Q5", "Q7", "QT"):
            worst = min(((b.states[name]["vds"] - b.states[name]["vdsat"]), c) for c, b in biases.items())
            headrooms[name] = {"v": worst[0], "corner": worst[1][0], "temp": worst[1][1]}
        figures["headroom"] = headrooms
        figures["offset_sigma_mv"] = self.offset(biases[NOMINAL])
        figures["operating_point"] = biases[NOMINAL]
        return figures

    def offset(self, bias: Bias) -> float:
        """Input offset sigma from the pair, Q9/Q10 and Q3/Q4, referred by gm."""
        s, d = bias.states, self.devices

        def pair(name):
            return math.sqrt(2) * self.spec.avt[model(name)] / math.sqrt(d[name].w_um * d[name].l_um)

        gm1 = s["Q1"]["gm"]
        total = pair("Q1") ** 2 + (s["Q9"]["gm"] / gm1 * pair("Q9")) ** 2 + (s["Q3"]["gm"] / gm1 * pair("Q3")) ** 2
        return math.sqrt(total)

    def budgets(self, figures: dict) -> list:
        """(name, value, target, met) of each budget at its corner."""
        spec = self.spec
        rows = [
            ("UGF at ss and 125 C (MHz)", figures["ss_125"]["ugf_mhz"], spec.ugf / 1e6, True),
            ("slew rate at ss and 125 C (V/us)", figures["ss_125"]["slew_vus"], spec.slew / 1e6, True),
            ("DC gain at ff and 125 C (dB)", figures["ff_125"]["dc_gain_db"], spec.gain_db, True),
            ("offset sigma at tt and 27 C (mV)", figures["offset_sigma_mv"], spec.offset_mv, False),
        ]
        for name in ("Q3", "Q9"):
            rows.append((f"VDS - VDSAT of {name} at worst corner (V)", figures["headroom"][name]["v"], spec.headroom, True))
        return [(name, value, target, value >= target - 1e-9 if at_least else value <= target + 1e-9)
                for name, value, target, at_least in rows]


def load_tables(folder: Path) -> dict:
    tables = {}
    for corner in ("typ", "ff", "ss", "sf", "fs"):
        path = Path(folder) / f"{corner}.csv.gz"
        if path.is_file():
            tables[corner] = Table.load(path)
    if not tables:
        raise SizingError(f"no device tables in {folder}; run turquoise-fold lut first")
    return tables


def design_text(sizer: Sizer, figures: dict, spec_path: str, command: str) -> str:
    d = sizer.devices
    lines = [f"# Written by {command} from {spec_path}; re-size rather than edit.",
             'kit = "ihp-sg13g2"', ""]
    for name in ORDER:
        device = d[name]
        lines += [f"[device.{name}]", f'model = "{model(name)}"', f"w_um = {device.w_um:.3f}",
                  f"l_um = {device.l_um:.3f}", f"units = {device.units}", ""]
    lines += ["# One dummy finger at each end of both rows of the pair", "[cell.fc_pair]", "dummies = 4", ""]
    lines += ["# Predictions of the sizing step from the device tables", "[prediction]"]
    for label in ("typ_27", "ss_125", "ff_125"):
        for key, value in figures[label].items():
            lines.append(f"{key}_{label} = {value:.4g}")
    lines += [f"supply_ua = {figures['supply_ua']:.4g}", f"power_mw = {figures['power_mw']:.4g}",
              f"offset_sigma_mv = {figures['offset_sigma_mv']:.4g}"]
    for name, worst in figures["headroom"].items():
        lines.append(f"headroom_{name.lower()}_v = {worst['v']:.4g}  # at {worst['corner']} and {worst['temp']:g} C")
    lines += ["", "# Typical operating point at 27 C; PMOS voltages are magnitudes"]
    bias = figures["operating_point"]
    for name in ORDER:
        state = bias.states[name]
        lines += [f"[operating_point.{name}]", f"id_ua = {state['id'] * 1e6:.4g}", f"gm_us = {state['gm'] * 1e6:.4g}",
                  f"vgs_v = {state['vgs']:.4f}", f"vds_v = {state['vds']:.4f}", f"vsb_v = {state['vsb']:.4f}", ""]
    lines += ["[operating_point.nodes]"] + [f"{node} = {value:.4f}" for node, value in bias.nodes.items()]
    return "\n".join(lines) + "\n"


def report(sizer: Sizer, figures: dict) -> str:
    rows = ["device   model          W (um)   L (um)  units   ID (uA)  gm/ID   VGS (V)  VDS (V)"]
    bias = figures["operating_point"]
    for name in ORDER:
        device, state = sizer.devices[name], bias.states[name]
        gm_id = state["gm"] / state["id"] if state["id"] else 0.0
        rows.append(f"{name:<8} {model(name):<13} {device.w_um:8.3f} {device.l_um:8.3f} {device.units:6d} "
                    f"{state['id'] * 1e6:9.2f} {gm_id:6.2f} {state['vgs']:9.3f} {state['vds']:8.3f}")
    rows.append("")
    rows.append("prediction          tt 27 C   ss 125 C   ff 125 C")
    for key, unit in (("dc_gain_db", "dB"), ("ugf_mhz", "MHz"), ("slew_vus", "V/us"), ("gm1_us", "uS"), ("cout_pf", "pF")):
        rows.append(f"{key:<18}" + "".join(f"{figures[c][key]:10.2f}" for c in ("typ_27", "ss_125", "ff_125")) + f"  {unit}")
    rows.append(f"supply current {figures['supply_ua']:.1f} uA, power {figures['power_mw']:.3f} mW at 3.3 V; "
                f"offset sigma {figures['offset_sigma_mv']:.2f} mV")
    rows.append(f"reference paper, for comparison only (0.18 um node at 1.8 V): DC gain {PAPER['dc_gain_db']:g} dB, "
                f"power {PAPER['power_mw']:.3f} mW")
    rows.append("")
    for name, value, target, met in sizer.budgets(figures):
        rows.append(f"{'met   ' if met else 'MISSED'} {name}: {value:.3f} against {target:.3f}")
    return "\n".join(rows)
