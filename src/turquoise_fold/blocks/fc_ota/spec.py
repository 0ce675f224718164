"""The sizing targets of fc_ota, with their design margins and pins."""

import math
from dataclasses import dataclass

from ... import tomlfile
from ...families import describe
from ...kit import get_kit
from ...operating import SizingError
from .devices import DEVICES, NMOS, PMOS, family_of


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
