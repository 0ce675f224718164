"""gm/ID sizing of the folded-cascode OTA and its bias network from the device tables."""

import cmath
import dataclasses
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import tomlfile
from .design import CONDITIONS, GRID_NM
from .families import CLAMPS, FAMILIES, PAIR, FamilyError, centrable_counts, describe, family_of
from .kit import get_kit
from .lookup import Table
from .lut import CORNERS, LutError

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
MARGIN_CORNER = ("ff", -40.0)

# Devices whose headroom the cascode bias diodes set; every other device keeps headroom_other_v.
HEADROOM_DEVICES = ("Q3", "Q4", "Q9", "Q10")
# Devices that set the gate lines, apart from the core
BIAS_NETWORK = ("QB1", "QB2", "QB3", "QB4", "QB5", "QB6", "Q11")
# The clamps are off at rest, so they have no headroom to keep.
OFF_AT_REST = ("Q12", "Q13")

# The pair grows for the noise target to at most this many times the width that the offset asks
NOISE_WIDENING = 8
# The narrowest and widest pair, in um, that the UGF target is sought between
PAIR_WIDTHS = (8.0, 2000.0)

# The noise bench's groups, each by the device of one side whose drain noise the pair's side carries
NOISE_GROUPS = {"pair": "Q1", "fold": "Q3", "mirror": "Q9"}

# A branch may be raised to BRANCH_STEPS / 2 + 1 times its specified current, no further.
BRANCH_STEPS = 6
# Rounds of choosing the currents and sizing for them, until the slew target holds with the sized parasitics
CURRENT_ROUNDS = 6
# The search for the smallest load that holds the phase margin: this many steps, each this factor larger
LOAD_SEARCH = (8, 1.1)
# The search for the largest load that fits settles to this, in F
LOAD_RESOLUTION = 1e-15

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

# The reference paper's figures, from a 0.18 um node at 1.8 V, printed for comparison only
PAPER = {"dc_gain_db": 47.0, "power_mw": 0.770}


class SizingError(ValueError):
    pass


class SupplyTooHigh(SizingError):
    """A load whose currents take the supply over its target."""


class LoadTooSmall(SizingError):
    """A load under which the predicted phase margin falls short of its target."""


class UnreachableDiode(SizingError):
    """A bias diode that no length of the tables lets reach its VGS above the unit floor."""


def settle(step, start: float, what: str, condition, damping: float = 0.5, floor: float | None = None,
           tolerance: float = 1e-6) -> float:
    """The fixed point of x = step(x); a value that does not settle is an error, never a result."""
    value = start
    for _ in range(80):
        new = step(value)
        if abs(new - value) < tolerance:
            return new
        value += damping * (new - value)
        if floor is not None:
            value = max(floor, value)
    raise SizingError(f"{what} did not settle at {condition[0]} and {condition[1]:g} C")


def least(values: dict) -> tuple:
    """The key and value of the smallest entry; ties go to the first."""
    if not values:
        raise SizingError("nothing to pick the least of")
    key = min(values, key=lambda k: values[k])
    return key, values[key]


def greatest(values: dict) -> tuple:
    """The key and value of the largest entry; ties go to the first."""
    if not values:
        raise SizingError("nothing to pick the greatest of")
    key = max(values, key=lambda k: values[k])
    return key, values[key]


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
    tail: float | None
    fold: float | None
    branch: float
    clamp_ratio: float
    ugf: float
    gain_db: float
    slew: float
    headroom: float
    margin: float
    headroom_other: float
    offset_mv: float
    noise_nv: float | None
    supply: float
    phase_margin: float
    avt: dict
    max_unit_um: float
    min_unit_um: float
    pins: dict


def load_spec(path, cl_pf: float | None = None) -> Spec:
    data = tomlfile.read(path, "the sizing targets", SizingError)
    if not isinstance(data.get("kit"), str):
        raise SizingError(f"the sizing targets {path} name no kit")
    get_kit(data["kit"])

    def number(key: str, table: str | None = None, default=math.nan) -> float | None:
        where = data.get(table, {}) if table else data
        name = f"{table}.{key}" if table else key
        if not isinstance(where, dict) or key not in where:
            if default is math.nan:
                raise SizingError(f"the sizing targets {path} lack {name}")
            return default
        value = where[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"{name} = {value!r} in the sizing targets {path} is not a number")
        return float(value)

    pins = data.get("device", {})
    if not isinstance(pins, dict) or not all(isinstance(pin, dict) for pin in pins.values()):
        raise SizingError(f"the sizing targets {path} hold a [device] entry that is not a table")
    for name, pin in pins.items():
        for key, value in pin.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SizingError(f"device.{name}.{key} = {value!r} in the sizing targets {path} is not a number")
    # A current left out of the targets is chosen by the sizing from the load
    iref = number("iref_ua", "currents") * 1e-6

    def microamps(key: str) -> float | None:
        value = number(key, "currents", None)
        return None if value is None else value * 1e-6

    spec = Spec(
        vdd=number("vdd"), vcm=number("vcm"),
        cl=(cl_pf if cl_pf is not None else number("cl_pf")) * 1e-12,
        iref=iref, tail=microamps("tail_ua"), fold=microamps("fold_ua"),
        branch=number("bias_branch_ua", "currents", iref * 1e6 / 2) * 1e-6,
        clamp_ratio=number("clamp_ratio", "currents"),
        ugf=number("ugf_mhz", "targets") * 1e6, gain_db=number("gain_db", "targets"),
        slew=number("slew_vus", "targets") * 1e6, headroom=number("headroom_v", "targets"),
        margin=number("headroom_margin_v", "targets"), headroom_other=number("headroom_other_v", "targets"),
        offset_mv=number("offset_sigma_mv", "targets"), noise_nv=number("noise_nv", "targets", None),
        supply=number("supply_ua", "targets") * 1e-6,
        phase_margin=number("phase_margin_deg", "targets"),
        avt={NMOS: number("avt_nmos_mv_um", "mismatch"), PMOS: number("avt_pmos_mv_um", "mismatch")},
        max_unit_um=number("max_unit_w_um", "layout"), min_unit_um=number("min_unit_w_um", "layout"),
        pins=pins,
    )
    for name, pin in spec.pins.items():
        if name not in DEVICES:
            raise SizingError(f"{path} pins {name}, which is not a device of the OTA")
        unknown = set(pin) - {"l_um", "gm_id", "w_um"}
        if unknown:
            raise SizingError(f"{path} pins {', '.join(sorted(unknown))} of {name}; only l_um, gm_id and w_um can be pinned")
        members = family_of(name)
        if members and name != members[0]:
            raise SizingError(f"{path} pins {', '.join(sorted(pin))} of {name}, which takes the model, L and unit "
                              f"width of {members[0]} in {describe(members)}; pin {members[0]} instead")
        if "w_um" in pin and float(pin["w_um"]) < spec.min_unit_um - 1e-9:
            raise SizingError(f"{path} pins W = {pin['w_um']} um on {name}, below the unit floor of "
                              f"{spec.min_unit_um} um that its layout row needs")
    if not 0.5 < spec.clamp_ratio < 1:
        raise SizingError(f"currents.clamp_ratio = {spec.clamp_ratio} must lie between 0.5, where the folded "
                          "current vanishes, and 1, where the clamps never conduct")
    if spec.fold is not None and spec.tail is not None:
        if not spec.fold < spec.tail:
            raise SizingError("the folding current must lie below the tail current, or the clamps never conduct")
        if not spec.fold > spec.tail / 2:
            raise SizingError("the folding current must exceed half the tail current, or no current folds")
    if not 0 < spec.min_unit_um <= spec.max_unit_um:
        raise SizingError(f"the unit floor {spec.min_unit_um} um must lie below the ceiling {spec.max_unit_um} um")
    return spec


@dataclass
class Device:
    name: str
    l_um: float
    w_um: float = 0.0
    units: int = 1

    @property
    def unit_um(self) -> float:
        return self.w_um / self.units


@dataclass
class Bias:
    """Node voltages and every device's state at one corner and temperature."""
    corner: str
    temp: float
    nodes: dict = field(default_factory=dict)
    states: dict = field(default_factory=dict)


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


def check_drawable(devices: dict, spec: Spec, lengths: list) -> None:
    """Every device on the grid, with units between the floor and the ceiling and an L of the tables."""
    for name in ORDER:
        device = devices[name]
        unit_nm = device.w_um * 1000 / device.units
        where = f"{name} has units of {unit_nm / 1000:.3f} um"
        if unit_nm < spec.min_unit_um * 1000 - 1e-6:
            raise SizingError(f"{where}, below the unit floor of {spec.min_unit_um} um that its layout row needs")
        if unit_nm > spec.max_unit_um * 1000 + 1e-6:
            raise SizingError(f"{where}, above the unit ceiling of {spec.max_unit_um} um")
        if abs(unit_nm - round(unit_nm / GRID_NM) * GRID_NM) > 1e-6:
            raise SizingError(f"{where}, off the {GRID_NM} nm grid")
        if not any(abs(device.l_um - length) < 1e-9 for length in lengths):
            raise SizingError(f"{name} has L = {device.l_um} um, which is not a length of the tables "
                              f"({', '.join(f'{length:g}' for length in lengths)})")
    for members in list(FAMILIES.values()) + [PAIR, CLAMPS]:
        first = devices[members[0]]
        for name in members[1:]:
            other = devices[name]
            if (other.l_um, round(other.unit_um, 6)) != (first.l_um, round(first.unit_um, 6)):
                raise SizingError(f"{name} differs from {members[0]} in L or unit width, but {describe(members)} "
                                  "must share them")


class Sizer:
    # Told each step as it starts, where set; the searches for a load that fits leave it unset
    progress = None

    def __init__(self, spec: Spec, tables: dict):
        self.spec = spec
        self.tables = tables
        first = next(iter(tables.values()))
        self.lengths = [float(length) for length in first.axes[1]]
        self.temps = [float(temp) for temp in first.axes[0]]
        self.devices = {}
        for name, role in DEVICES.items():
            reference = family_of(name)[0] if family_of(name) else name
            pin = spec.pins.get(reference, {})
            self.devices[name] = Device(name, float(pin.get("l_um", ROLES[role][2])))
        for name, device in self.devices.items():
            if not any(abs(device.l_um - length) < 1e-9 for length in self.lengths):
                raise SizingError(f"{name} is pinned to L = {device.l_um} um, which is not a length of the tables "
                                  f"({', '.join(f'{length:g}' for length in self.lengths)})")
        self.conditions = [(corner, temp) for corner in tables for temp in self.temps]
        self._lines = {}
        # The VCN and VCP branches, by the mirror output that feeds each; raised where a diode can't reach its VGS
        self.branches = {"QB5": spec.branch, "QB3": spec.branch}
        # I3 and the tail current; those that the targets leave free are chosen from the load
        self.fold, self.tail = spec.fold, spec.tail
        self.reference_widths = {}
        self.notes = []
        for needed in (NOMINAL, UGF_CORNER, GAIN_CORNER, MARGIN_CORNER):
            if needed not in self.conditions:
                raise SizingError(f"the tables lack {needed[0]} at {needed[1]:g} C")

    def step(self, text: str) -> None:
        if self.progress:
            self.progress(f"size: {text}")

    def gm_id(self, name: str) -> float:
        pin = self.spec.pins.get(name, {})
        return float(pin.get("gm_id", ROLES[DEVICES[name]][1]))

    # Units: every width that the sizing sets is one that the layout can draw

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

    def unit_width(self, name: str, width: float) -> float:
        """The unit width that a reference width is drawn at, not below the floor."""
        counts = self.plan_units(name, width)
        return max(self.spec.min_unit_um, width / counts[name])

    def set_width(self, name: str, width: float, round_up: bool = False) -> None:
        """Set a reference to a drawable width, and its group's members to the same unit."""
        counts = self.plan_units(name, width)
        unit_nm = max(self.spec.min_unit_um * 1000, width * 1000 / counts[name]) / GRID_NM
        unit_nm = (math.ceil(unit_nm - 1e-9) if round_up else round(unit_nm)) * GRID_NM
        for member, count in counts.items():
            device = self.devices[member]
            device.units, device.w_um = count, count * unit_nm / 1000

    # One device at a current, VDS and VSB

    def state(self, condition, name: str, current: float, vds: float, vsb: float) -> dict:
        corner, temp = condition
        device = self.devices[name]
        if vds < 0.1 or vsb < 0:
            raise SizingError(f"{name} would sit at VDS = {vds:.3f} V, VSB = {vsb:.3f} V at {corner} and {temp:g} C, "
                              "outside the tables")
        table = self.tables[corner]
        try:
            vgs = table.vgs_at_current(table_model(name), current / device.w_um, device.l_um, device.unit_um,
                                       vds, vsb, temp)
            found = table.point(table_model(name), device.l_um, device.unit_um, vgs, vds, vsb, temp)
        except LutError as error:
            raise SizingError(f"{name} at {corner} and {temp:g} C: {error}") from None
        found.update(vgs=vgs, vds=vds, vsb=vsb, id=current, gm=found["gm_id"] * current,
                     gds=found["gm_id"] * current / found["gm_gds"])
        return found

    def diode(self, condition, name: str, current: float) -> dict:
        vgs = settle(lambda v: self.state(condition, name, current, v, 0.0)["vgs"], 1.0,
                     f"the diode {name}", condition, damping=1.0)
        return self.state(condition, name, current, vgs, 0.0)

    def current(self, condition, name: str, vgs: float, vds: float, vsb: float) -> float:
        """Drain current of a device at a bias, as the mirrors copy it."""
        corner, temp = condition
        device = self.devices[name]
        try:
            id_w = self.tables[corner].at_vgs(table_model(name), "id_w", device.l_um, device.unit_um, vgs, vds, vsb,
                                              temp)
        except LutError as error:
            raise SizingError(f"{name} at {corner} and {temp:g} C: {error}") from None
        return id_w * device.w_um

    def mirrored_diode(self, condition, diode: str, source: str, source_vgs: float, source_vds) -> tuple:
        """VGS of a diode that carries the current of a mirror output, whose VDS follows the diode's VGS."""
        def step(vgs):
            current = self.current(condition, source, source_vgs, source_vds(vgs), 0.0)
            return self.state(condition, diode, current, vgs, 0.0)["vgs"]

        vgs = settle(step, 1.0, f"the diode {diode} on {source}", condition, damping=1.0)
        return vgs, self.current(condition, source, source_vgs, source_vds(vgs), 0.0)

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

    def width_at(self, condition, name: str, current: float, gm_id: float, vds: float, vsb: float) -> float:
        """The width at which the device, drawn in its units, has the given gm/ID at its current."""
        corner, temp = condition
        device = self.devices[name]
        table = self.tables[corner]

        def width(guess: float) -> float:
            try:
                id_w = table.at_gm_id(table_model(name), "id_w", gm_id, device.l_um, self.unit_width(name, guess),
                                      vds, vsb, temp)
            except LutError as error:
                raise SizingError(f"{name}: {error}") from None
            return current / id_w

        return settle(width, width(self.spec.max_unit_um), f"the width of {name}", condition, damping=1.0,
                      tolerance=1e-4)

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

    # Sizing steps

    def narrowest_pair(self, fits, low: float, high: float, what: str) -> None:
        """Set Q1/Q2 to the narrowest drawable width from low to high at which fits() holds."""
        def at(width):
            self.set_width("Q1", width, round_up=True)
            return fits()

        if at(low):
            return
        if not at(high):
            raise SizingError(f"no width of Q1/Q2 up to {high:.0f} um meets {what}")
        # Down to a 0.05 % step, finer than the 5 nm grid of the pair's units
        while high / low > 1.0005:
            middle = math.sqrt(low * high)
            if at(middle):
                high = middle
            else:
                low = middle
        at(high)

    def size_pair(self) -> None:
        """W of Q1/Q2 for the UGF target at ss and 125 C, at the unity crossing of the loop gain.

        A wider pair loads INN and the folding nodes more as its gm grows less, so the UGF passes a peak. The
        narrowest width that meets the target is sought below the first of a doubling series of widths that does.
        """
        def fast():
            return self.phase_margin(self.bias(UGF_CORNER))["ugf_mhz"] * 1e6 >= self.spec.ugf

        low, high = PAIR_WIDTHS[0], PAIR_WIDTHS[0]
        while True:
            self.set_width("Q1", high, round_up=True)
            if fast():
                break
            if high >= PAIR_WIDTHS[1]:
                raise SizingError(f"no width of Q1/Q2 up to {PAIR_WIDTHS[1]:.0f} um meets the UGF target at ss "
                                  "and 125 C")
            low, high = high, min(2 * high, PAIR_WIDTHS[1])
        self.narrowest_pair(fast, low, high, "the UGF target at ss and 125 C")

    def widen_pair_for_noise(self) -> None:
        """Grow Q1/Q2 until the predicted noise at ss and 125 C meets its target, but not past the width at which
        the predicted phase margin at ff and -40 C falls to its own; the noise budget then shows the miss."""
        spec = self.spec
        width = self.devices["Q1"].w_um

        def quiet():
            return self.noise(self.bias(UGF_CORNER))["vn_10k_nv"] <= spec.noise_nv

        def stable():
            return self.phase_margin(self.bias(MARGIN_CORNER))["pm_deg"] >= spec.phase_margin

        if quiet():
            return
        try:
            self.narrowest_pair(quiet, width, NOISE_WIDENING * width, "the noise target")
        except SizingError:
            self.set_width("Q1", NOISE_WIDENING * width, round_up=True)
        if stable():
            return
        # The widest pair that still holds the phase margin, by halving the span in log W
        low, high = width, self.devices["Q1"].w_um
        while high / low > 1.0005:
            middle = math.sqrt(low * high)
            self.set_width("Q1", middle, round_up=True)
            if stable():
                low = middle
            else:
                high = middle
        self.set_width("Q1", low, round_up=True)

    def widen_pair_for_offset(self) -> None:
        """Grow Q1/Q2 until the predicted offset sigma at tt and 27 C meets the budget."""
        width = self.devices["Q1"].w_um
        self.narrowest_pair(lambda: self.offset(self.bias(NOMINAL)) <= self.spec.offset_mv, width, 50 * width,
                            "the offset budget; the mirror and folding sources take it all")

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

    def size_diode(self, name: str, line, windows: dict) -> None:
        """The bias diode at the shortest L of the tables at which a drawable width reaches every lower bound.

        line(condition) gives the diode's VGS in the network. It sits on the lower bound at the worst condition,
        which leaves the output the most swing, unless that crosses an upper bound somewhere; then the diode takes
        the width with the most room to both sides.
        """
        device = self.devices[name]
        floor, ceiling = self.spec.min_unit_um, 8 * self.spec.max_unit_um

        lower_bounds = {c: (low, math.inf) for c, (low, _) in windows.items()}

        def room(width: float, bounds: dict = windows) -> float:
            self.set_width(name, width)
            return least_room({c: line(c) for c in bounds}, bounds)[1]

        def lowest_room(width: float) -> float:
            return room(width, lower_bounds)

        for length in [length for length in self.lengths if length >= ROLES[DEVICES[name]][2] - 1e-9]:
            device.l_um = length
            if lowest_room(floor) < 0:
                continue

            # The widest width that still reaches every lower bound
            narrow, wide = floor, ceiling
            if lowest_room(wide) >= 0:
                narrow = wide
            for _ in range(30):
                middle = math.sqrt(narrow * wide)
                if lowest_room(middle) >= 0:
                    narrow = middle
                else:
                    wide = middle
            chosen = narrow
            if room(chosen) < 0:
                # Golden-section search, in log W, for the most room to both sides
                low, high = floor, narrow
                for _ in range(30):
                    first = low * (high / low) ** 0.382
                    second = low * (high / low) ** 0.618
                    if room(first) < room(second):
                        low = first
                    else:
                        high = second
                chosen = math.sqrt(low * high)
            self.set_width(name, chosen)
            return
        raise UnreachableDiode(f"{name} can't reach its VGS at any length of the tables up to {self.lengths[-1]:g} um "
                               f"without going below the unit floor of {floor} um")

    def size_branch(self, name: str, source: str, line, windows) -> None:
        """Size a bias diode, raising the current of its branch in steps of half its start where it must.

        A higher current lifts the diode's VGS at the unit floor, which the tables' longest L can't always give.
        """
        start = self.branches[source]
        for step in range(BRANCH_STEPS + 1):
            current = start * (1 + step / 2)
            if current != self.branches[source]:
                self.branches[source] = current
                reference = family_of(source)[0]
                self.set_width(reference, self.reference_widths[reference])
            try:
                self.size_diode(name, line, windows())
            except UnreachableDiode as error:
                failure = error
                continue
            if step:
                self.notes.append(f"{name} can't reach its VGS at {start * 1e6:g} uA at any length of the tables up "
                                  f"to {self.lengths[-1]:g} um above the unit floor of {self.spec.min_unit_um} um, "
                                  f"so its branch carries {current * 1e6:g} uA, which adds {(current - start) * 1e6:g} "
                                  "uA to the supply current")
            return
        raise UnreachableDiode(f"{failure}, even with its branch raised to {self.branches[source] * 1e6:g} uA")

    def size_diodes(self, currents: dict) -> None:
        """QB6 for VCN, then QB4 for VCP, which follows VCN through MG; currents hold I3 and the folded current."""
        vdd = self.spec.vdd
        def vcn(c):
            return self.mirrored_diode(c, "QB6", "QB5", vdd - self.lines(c)["VBP"], lambda v: vdd - v)[0]

        def vsg4(c):
            return self.mirrored_diode(c, "QB4", "QB3", self.lines(c)["VBN"], lambda v: vdd - v)[0]

        self.size_branch("QB6", "QB5", vcn,
                         lambda: {c: self.vcn_window(c, folded) for c, (_, folded) in currents.items()})

        def vcp_windows():
            windows = {}
            for c, (i3, folded) in currents.items():
                mg = self.mirror(c, vcn(c), folded)[1]
                windows[c] = self.vcp_window(c, i3, folded, mg)
            return windows

        self.size_branch("QB4", "QB3", vsg4, vcp_windows)

    def output_capacitance(self, bias: Bias) -> float:
        s = bias.states
        d = self.devices
        return ((s["Q6"]["cgdol_w"] + s["Q6"]["cjd_w"]) * d["Q6"].w_um
                + (s["Q8"]["cgdol_w"] + s["Q8"]["cjd_w"]) * d["Q8"].w_um
                + s["Q2"]["cgdol_w"] * d["Q2"].w_um)

    # Currents from the load

    def choose_currents(self, cl_total: float, shortfall: float, least_fold: float = 0.0) -> None:
        """I3 and the tail current for the load, where the targets leave them free.

        I3 limits both slew edges, so it carries the slew target into the load at ss and 125 C, scaled by the
        ratio of the nominal I3 to the mirrored one there, and is at least least_fold. The tail is I3 over the clamp
        ratio, or more where the pair would need a gm/ID above its ceiling for gm1. I3 moves in steps of IREF and
        the tail in half steps, which keeps the families' unit counts small.
        """
        spec = self.spec
        fold_step, tail_step = spec.iref, spec.iref / 2
        need_fold = max(spec.slew * cl_total * shortfall, least_fold)
        gm1 = 2 * math.pi * spec.ugf * cl_total
        corner, temp = UGF_CORNER
        try:
            ceiling = self.tables[corner].gm_id_ceiling(NMOS, self.devices["Q1"].l_um, spec.max_unit_um, 1.5, 0.7,
                                                        temp)
        except LutError as error:
            raise SizingError(f"the pair's gm/ID ceiling at ss and 125 C: {error}") from None
        need_tail = 2 * gm1 / ceiling
        self.pair_ceiling = ceiling

        def up(value, step):
            return step * math.ceil(value / step - 1e-9)

        def down(value, step):
            return step * math.floor(value / step + 1e-9)

        if spec.tail is None and spec.fold is None:
            tail = up(max(need_tail, need_fold / spec.clamp_ratio), tail_step)
            while down(spec.clamp_ratio * tail, fold_step) < need_fold:
                tail += tail_step
            self.tail, self.fold = tail, down(spec.clamp_ratio * tail, fold_step)
        elif spec.tail is None:
            self.tail = up(max(need_tail, spec.fold / spec.clamp_ratio), tail_step)
        else:
            self.fold = down(spec.clamp_ratio * spec.tail, fold_step)
            if self.fold <= spec.tail / 2:
                raise SizingError(f"the pinned tail of {spec.tail * 1e6:g} uA leaves no I3 in steps of "
                                  f"{fold_step * 1e6:g} uA between half the tail and {spec.clamp_ratio:g} of it")

    def supply_before(self) -> float:
        """The supply current of the chosen currents: I3 + I4, which hold the tail, IREF, Q11 and the two branches."""
        return 2 * self.fold + 2 * self.spec.iref + sum(self.branches.values())

    def refuse_supply(self, needed: float, where: str, search: bool) -> None:
        spec = self.spec
        message = (f"a load of {spec.cl * 1e12:g} pF needs {needed * 1e6:.1f} uA {where}, above the supply target of "
                   f"{spec.supply * 1e6:g} uA (I3 {self.fold * 1e6:g} uA, tail {self.tail * 1e6:g} uA)")
        if search:
            largest = largest_load(spec, self.tables)
            message += (f"; the largest load that fits is {named_load(largest, up=False)} pF" if largest
                        else "; no load fits")
        raise SupplyTooHigh(message)

    def worst_supply(self) -> tuple:
        """The supply current at the worst point and where, for the present widths."""
        return greatest({c: supply_current(self.bias(c), self.spec.iref) for c in self.conditions})

    def run(self, search: bool = True) -> dict:
        """Size every device; a refused load names the largest or smallest load that passes where search is on."""
        spec = self.spec
        free = self.fold is None or self.tail is None
        cout, shortfall = 0.0, 1.0
        # The mirrored I3 at ss and 125 C and the output's parasitics come from the sizing, so the currents are
        # chosen again from them. I3 steps down while a smaller one would do and up while the sized one misses
        # the slew target, and the least that holds it is kept.
        if free:
            self.choose_currents(spec.cl, 1.0)
        held = {}
        for _ in range(CURRENT_ROUNDS):
            currents = (self.fold, self.tail)
            if self.supply_before() > spec.supply:
                self.refuse_supply(self.supply_before(), "at rest", search)
            self.size_devices()
            if not free:
                break
            bias = self.bias(UGF_CORNER)
            cout, shortfall = self.output_capacitance(bias), self.fold / bias.states["Q3"]["id"]
            held[currents] = bias.states["Q3"]["id"] >= spec.slew * (spec.cl + cout)
            if held[currents]:
                self.choose_currents(spec.cl + cout, shortfall)
                if self.fold >= currents[0] or (self.fold, self.tail) in held:
                    self.fold, self.tail = currents
                    break
            else:
                self.choose_currents(spec.cl + cout, shortfall, least_fold=currents[0] + spec.iref)
                # A pinned I3 can't rise; its slew budget is then reported as missed
                if (self.fold, self.tail) == currents:
                    break
                if held.get((self.fold, self.tail)):
                    self.size_devices()
                    break
        else:
            raise SizingError(f"the currents for a load of {spec.cl * 1e12:g} pF did not settle in "
                              f"{CURRENT_ROUNDS} rounds")
        self.step(f"predictions at the {len(self.conditions)} points")
        figures = self.predict()

        # The supply at the worst of the points, and the phase margin at ff and -40 C
        worst = figures["supply_worst_ua"] * 1e-6
        if worst > spec.supply:
            self.refuse_supply(worst, f"at {figures['supply_worst_at']}", search)
        if figures["phase_margin"]["pm_deg"] < spec.phase_margin:
            message = (f"the predicted phase margin at ff and -40 C is {figures['phase_margin']['pm_deg']:.1f} deg, "
                       f"under the target of {spec.phase_margin:g} deg, at a load of {spec.cl * 1e12:g} pF")
            if free and search:
                smallest = smallest_load(spec, self.tables)
                message += (f"; the smallest load that holds it is {named_load(smallest, up=True)} pF" if smallest else
                            f"; no load up to {LOAD_SEARCH[1] ** LOAD_SEARCH[0]:.1f} times this one holds it")
            raise LoadTooSmall(message)
        return figures

    def size_devices(self) -> None:
        """Every width for the present currents."""
        spec = self.spec
        folded = self.fold - self.tail / 2
        self.step(f"widths for I3 of {self.fold * 1e6:g} uA and a tail of {self.tail * 1e6:g} uA")

        # Mirror references and current sources at their role's gm/ID, typical corner
        for name, current, vds, vsb in (("Q11", spec.iref, 1.0, 0.0), ("QB1", spec.iref, 0.9, 0.0),
                                        ("Q5", folded, 1.5, 0.4), ("Q7", folded, 0.6, 0.3), ("Q9", folded, 0.3, 0.0)):
            width = spec.pins.get(name, {}).get("w_um")
            if width is None:
                width = self.width_at(NOMINAL, name, current, self.gm_id(name), vds, vsb)
            self.reference_widths[name] = float(width)
            self.set_width(name, float(width))
        self.set_width("Q12", float(spec.pins.get("Q12", {}).get("w_um", 2.0)))
        for name in ("QB4", "QB6"):
            self.set_width(name, spec.max_unit_um)
        self.set_width("Q1", 20.0)

        # Cascode bias diodes for the headroom of Q3/Q4 and Q9/Q10 at every condition: first at the currents of
        # the specification, then once more at those that the network's mirrors give.
        self.step(f"bias diodes QB4 and QB6 for the headroom of Q3/Q4 and Q9/Q10 at the {len(self.conditions)} "
                  "points")
        self.size_diodes({c: (self.fold, folded) for c in self.conditions})
        self.step("bias diodes QB4 and QB6 again, at the currents that the mirrors give")
        biases = {c: self.bias(c) for c in self.conditions}
        self.size_diodes({c: (b.states["Q3"]["id"], b.states["Q9"]["id"]) for c, b in biases.items()})

        # Input pair for the UGF at ss and 125 C, and wide enough for the offset budget
        self.step("input pair Q1/Q2 for the UGF at ss and 125 C and for the offset budget")
        self.size_pair()
        self.widen_pair_for_offset()
        if spec.noise_nv is not None:
            self.step("input pair Q1/Q2 against the noise target")
            self.widen_pair_for_noise()
        check_drawable(self.devices, spec, self.lengths)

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
                "ugf_mhz": self.phase_margin(bias)["ugf_mhz"],
                "slew_vus": bias.states["Q3"]["id"] / cl_total / 1e6,
                "gm1_us": gm1 * 1e6,
                "cout_pf": (cl_total - spec.cl) * 1e12,
            }
        # I3 + I4 hold the tail; IREF, Q11 and the VCP and VCN branches add to them
        supplies = {c: supply_current(b, spec.iref) for c, b in biases.items()}
        supply = supplies[NOMINAL]
        worst, worst_supply = greatest(supplies)
        figures["supply_worst_ua"] = worst_supply * 1e6
        figures["supply_worst_at"] = f"{worst[0]} and {worst[1]:g} C"
        figures["phase_margin"] = self.phase_margin(biases[MARGIN_CORNER])
        figures["noise"] = {f"{c[0]}_{c[1]:g}": self.noise(b) for c, b in biases.items()}
        figures["supply_ua"] = supply * 1e6
        figures["power_mw"] = supply * spec.vdd * 1e3
        figures["headroom"] = headrooms(biases)
        figures["offset_sigma_mv"] = self.offset(biases[NOMINAL])
        figures["operating_point"] = biases[NOMINAL]
        return figures

    def loop(self, bias: Bias) -> Loop:
        """The buffer's loop at an operating point, every node's capacitance from the tables.

        The tables hold the gate's capacitances only, so the drain's and the source's share of the channel charge
        are taken as the long-channel split (DRAIN_SHARE), each moved by the bulk in the ratio of gmb to gm. The
        source junctions, the clamps and the layout's dummies take the junction of a drain on their node.
        """
        s, d = bias.states, self.devices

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
            "OUT": self.spec.cl + drain("Q6") + drain("Q8"),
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
        return Loop(self.gain(bias) / gm, {node: (conductance[node], capacitance[node]) for node in capacitance},
                    passes, pair, gate)

    def phase_margin(self, bias: Bias) -> dict:
        """The UGF and the phase margin at the unity crossing of the loop gain, and its folding and mirror poles."""
        loop = self.loop(bias)
        unity, margin = crossing(loop.gain)
        (folding, folding_c), mirror_c = loop.nodes["F1"], loop.nodes["MG"][1]
        mirror = loop.passes["Q9"][0]
        return {"pm_deg": margin, "ugf_mhz": unity / 1e6,
                "folding_pole_mhz": folding / (2 * math.pi * folding_c) / 1e6,
                "mirror_pole_mhz": mirror / (2 * math.pi * mirror_c) / 1e6,
                "folding_ff": folding_c * 1e15, "mirror_ff": mirror_c * 1e15}

    def noise(self, bias: Bias) -> dict:
        """The input-referred noise density at 10 kHz from the tables, and each group's share of its power.

        The drain noise of Q1/Q2, Q3/Q4 and Q9/Q10 reaches the output as a signal current of the pair does, so
        each side's density is referred to the input through gm1. The cascodes are degenerated by the devices
        below them, the tail and the bias lines act on both sides alike, and the clamps are off, so the other
        devices' share is taken as nothing.
        """
        s, d = bias.states, self.devices
        gm1 = s["Q1"]["gm"]
        groups = {group: 2 * (s[name]["sid_w"] + s[name]["sfl_w"]) * d[name].w_um / gm1 ** 2
                  for group, name in NOISE_GROUPS.items()}
        total = sum(groups.values())
        shares = {f"share_{group}_pct": 100 * power / total for group, power in groups.items()}
        shares["share_other_pct"] = 0.0
        return {"vn_10k_nv": math.sqrt(total) * 1e9, **shares}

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


def largest_load(spec: Spec, tables: dict) -> float | None:
    """The largest load whose currents keep the supply within its target at the worst point, in F.

    I3 steps down from the most that the target allows at rest until a sizing at it fits at every point; the
    load is then what that I3, as mirrored at ss and 125 C, drives at the slew target with the sized parasitics.
    The pair is sized for that load, whose UGF target sets the pair's share of the output's parasitics, so the
    load is sought again until it settles. A step that can't be sized is passed over.
    """
    rest = 2 * spec.iref + 2 * spec.branch
    fold = spec.iref * math.floor((spec.supply - rest) / 2 / spec.iref + 1e-9)
    while fold > 0:
        tail = spec.iref / 2 * math.ceil(fold / spec.clamp_ratio / (spec.iref / 2) - 1e-9)
        load = fold / spec.slew
        for _ in range(CURRENT_ROUNDS):
            sizer = Sizer(dataclasses.replace(spec, fold=fold, tail=tail, cl=load), tables)
            try:
                sizer.size_devices()
                fits = sizer.worst_supply()[1] <= spec.supply
            except SizingError:
                fits = False
            if not fits:
                break
            bias = sizer.bias(UGF_CORNER)
            driven = bias.states["Q3"]["id"] / spec.slew - sizer.output_capacitance(bias)
            if abs(driven - load) < LOAD_RESOLUTION:
                return driven
            load = driven
        else:
            raise SizingError(f"the load that I3 of {fold * 1e6:g} uA drives did not settle in {CURRENT_ROUNDS} rounds")
        fold -= spec.iref
    return None


def named_load(load: float, up: bool) -> str:
    """A load in pF to the fF, rounded towards the loads that hold: up for the smallest, down for the largest."""
    femtofarads = load * 1e15
    femtofarads = math.ceil(femtofarads - 1e-6) if up else math.floor(femtofarads + 1e-6)
    return f"{femtofarads / 1000:.3f}"


def smallest_load(spec: Spec, tables: dict) -> float | None:
    """The smallest of a rising series of loads whose sizing holds the phase-margin target, in F."""
    steps, factor = LOAD_SEARCH
    for step in range(1, steps + 1):
        load = spec.cl * factor ** step
        try:
            Sizer(dataclasses.replace(spec, cl=load), tables).run(search=False)
        except LoadTooSmall:
            continue
        except SizingError:
            return None
        return load
    return None


def supply_current(bias: Bias, iref: float) -> float:
    s = bias.states
    return 2 * s["Q3"]["id"] + iref + s["Q11"]["id"] + s["QB4"]["id"] + s["QB6"]["id"]


def least_room(vgs: dict, windows: dict) -> tuple:
    """The condition whose VGS lies closest to, or furthest beyond, an end of its window, and that room."""
    return least({c: min(vgs[c] - low, high - vgs[c]) for c, (low, high) in windows.items()})


def headrooms(biases: dict) -> dict:
    """The least VDS - VDSAT of every device that is on at rest, and where it falls."""
    worst = {}
    for name in ORDER:
        if name in OFF_AT_REST:
            continue
        condition, value = least({c: b.states[name]["vds"] - b.states[name]["vdsat"] for c, b in biases.items()})
        worst[name] = {"v": value, "corner": condition[0], "temp": condition[1]}
    return worst


def load_tables(folder: Path) -> dict:
    tables = {}
    for corner in CORNERS:
        path = Path(folder) / f"{corner}.npz"
        if path.is_file():
            tables[corner] = Table.load(path)
    if not tables:
        raise SizingError(f"no device tables in {folder}; run turquoise-fold lut first")
    return tables


def design_text(sizer: Sizer, figures: dict, spec_path: str, command: str) -> str:
    d = sizer.devices
    lines = [f"# Written by {command} from {spec_path}; re-size rather than edit.",
             'kit = "ihp-sg13g2"', ""]
    lines += [f"# {note}" for note in sizer.notes] + ([""] if sizer.notes else [])
    conditions = {"cl_pf": sizer.spec.cl * 1e12, "iref_ua": sizer.spec.iref * 1e6, "vcm_v": sizer.spec.vcm}
    if any(abs(value - CONDITIONS[key]) > 1e-9 for key, value in conditions.items()):
        lines += ["# The load, reference current and common mode that the benches take for this design",
                  "[conditions]"] + [f"{key} = {value:g}" for key, value in conditions.items()] + [""]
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
    lines += ["", "# Least VDS - VDSAT of each device over the 15 points of the specification"]
    for name, worst in figures["headroom"].items():
        lines.append(f"headroom_{name.lower()}_v = {worst['v']:.4g}  # at {worst['corner']} and {worst['temp']:g} C")
    lines += ["", "# Typical operating point at 27 C; PMOS voltages are magnitudes"]
    bias = figures["operating_point"]
    for name in ORDER:
        state = bias.states[name]
        lines += [f"[operating_point.{name}]", f"id_ua = {state['id'] * 1e6:.4g}", f"gm_us = {state['gm'] * 1e6:.4g}",
                  f"vgs_v = {state['vgs']:.4f}", f"vds_v = {state['vds']:.4f}", f"vsb_v = {state['vsb']:.4f}",
                  f"vdsat_v = {state['vdsat']:.4f}", ""]
    lines += ["[operating_point.nodes]"] + [f"{node} = {value:.4f}" for node, value in bias.nodes.items()]
    return "\n".join(lines) + "\n"


def coverage(sizer: Sizer) -> str:
    """Which corners and temperatures the sizing covered, and which of the table set it lacked."""
    held = list(sizer.tables)
    lacking = [corner for corner in CORNERS if corner not in held]
    line = (f"sized over the corners {', '.join(held)} at {', '.join(f'{t:g}' for t in sizer.temps)} C, "
            "as the tables hold them")
    if lacking:
        line += f"; no table of {', '.join(lacking)}, so those corners are not covered"
    return line


def report(sizer: Sizer, figures: dict) -> str:
    rows = ["device   model          W (um)   L (um)  units   ID (uA)  gm/ID   VGS (V)  VDS (V)  VDS-VDSAT worst"]
    bias = figures["operating_point"]
    for name in ORDER:
        device, state = sizer.devices[name], bias.states[name]
        gm_id = state["gm"] / state["id"] if state["id"] else 0.0
        worst = figures["headroom"].get(name)
        room = f"{worst['v']:7.3f} at {worst['corner']} {worst['temp']:g} C" if worst else "    off at rest"
        rows.append(f"{name:<8} {model(name):<13} {device.w_um:8.3f} {device.l_um:8.3f} {device.units:6d} "
                    f"{state['id'] * 1e6:9.2f} {gm_id:6.2f} {state['vgs']:9.3f} {state['vds']:8.3f}  {room}")
    rows.append("")
    rows.append("prediction          tt 27 C   ss 125 C   ff 125 C")
    for key, unit in (("dc_gain_db", "dB"), ("ugf_mhz", "MHz"), ("slew_vus", "V/us"), ("gm1_us", "uS"), ("cout_pf", "pF")):
        rows.append(f"{key:<18}" + "".join(f"{figures[c][key]:10.2f}" for c in ("typ_27", "ss_125", "ff_125")) + f"  {unit}")
    rows.append(f"supply current {figures['supply_ua']:.1f} uA, power {figures['power_mw']:.3f} mW at 3.3 V; "
                f"offset sigma {figures['offset_sigma_mv']:.2f} mV")
    pinned = sizer.spec.fold is not None and sizer.spec.tail is not None
    rows.append(f"load {sizer.spec.cl * 1e12:g} pF: I3 {sizer.fold * 1e6:g} uA and tail {sizer.tail * 1e6:g} uA, "
                + ("pinned by the targets" if pinned else "chosen from the load"))
    rows.append(f"supply current at the worst point {figures['supply_worst_ua']:.1f} uA at "
                f"{figures['supply_worst_at']}, against the sizing target of {sizer.spec.supply * 1e6:g} uA")
    typical, hot = figures["noise"]["typ_27"], figures["noise"]["ss_125"]
    rows.append(f"input-referred noise at 10 kHz {typical['vn_10k_nv']:.1f} nV/rtHz at tt and 27 C and "
                f"{hot['vn_10k_nv']:.1f} at ss and 125 C; of its power at tt and 27 C the pair takes "
                f"{typical['share_pair_pct']:.1f} %, Q3/Q4 {typical['share_fold_pct']:.1f} % and Q9/Q10 "
                f"{typical['share_mirror_pct']:.1f} %")
    margin = figures["phase_margin"]
    rows.append(f"phase margin at ff and -40 C {margin['pm_deg']:.1f} deg predicted, with the UGF at "
                f"{margin['ugf_mhz']:.1f} MHz, the folding pole at {margin['folding_pole_mhz']:.0f} MHz "
                f"({margin['folding_ff']:.0f} fF) and the mirror's at {margin['mirror_pole_mhz']:.0f} MHz "
                f"({margin['mirror_ff']:.0f} fF), against the target of {sizer.spec.phase_margin:g} deg")
    rows.append(f"reference paper, for comparison only (0.18 um node at 1.8 V): DC gain {PAPER['dc_gain_db']:g} dB, "
                f"power {PAPER['power_mw']:.3f} mW")
    rows.append("")
    rows.append(coverage(sizer))
    rows += sizer.notes
    rows.append("")
    for name, value, target, met in sizer.budgets(figures):
        rows.append(f"{'met   ' if met else 'MISSED'} {name}: {value:.3f} against {target:.3f}")
    return "\n".join(rows)
