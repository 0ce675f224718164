"""fc_ota with Q11 at half width, as the fault q11_half_width plants it: operating point and DC gain from the tables.

The patch halves Q11's width and units. QB2 still sinks IREF from it, so VBP falls until the half-width diode
carries that current, and Q3/Q4 and QB5 carry twice their design current. VCP stays, since QB3 and QB4 hang on
VBN, so the folding node rises by the growth of Q5's VSG at the larger folded current while Q3's VDSAT grows with
I3. The sizing's operating point finds where Q3's current at that VDS is the one that sets it, which is also where
I3 stops growing once Q3 leaves saturation.

The gain at DC is Gm Rout. Rout is the upper cascode, ro6 + (1 + gm6 ro6) (ro4 || ro2), beside the lower one,
ro8 + (1 + gm8 ro8) ro10, each gm with its body effect. Gm is gm1 less the share of each folding node's signal
current that ro3 || ro1 takes from the source of its cascode, which counts once Q3 nears triode. The mirror's
gain is taken as one.
"""

import argparse
import copy
import dataclasses
import math
import sys
import tempfile
from pathlib import Path

from ...design import DesignError, load_design
from ...lut import LutError
from ...operating import SizingError, least, load_tables
from .devices import DEVICES, ORDER, family_of, model
from .network import supply_current
from .report import design_text
from .report import report as size_report
from .size import Sizer
from .spec import load_spec

# The tables' lowest VDS, which Q7 and Q9 must keep
VDS_FLOOR = 0.1


class Q11Error(SizingError):
    pass


class TableSolver(Sizer):
    """The sizing's operating point, with the wide-swing mirror solved by bisection on S7.

    The sizing's fixed-point step can pass through a Q7 VDS below the tables' floor when VCN sits high, as it does
    under the patch, though the point that it would settle at lies inside them. VCN - VGS7 - S7 falls as S7 rises,
    and so does Q7's VDS, so S7 is bracketed between the floors of Q9 and Q7.
    """

    def mirror(self, condition, vcn: float, folded: float) -> tuple:
        where = f"{condition[0]} and {condition[1]:g} C"

        def q9(s7):
            return self.state(condition, "Q9", folded, s7, 0.0)

        def q7(s7):
            return self.state(condition, "Q7", folded, q9(s7)["vgs"] - s7, s7)

        def error(s7):
            return vcn - q7(s7)["vgs"] - s7

        def q7_room(s7):
            try:
                return q9(s7)["vgs"] - s7 - VDS_FLOOR
            except SizingError:
                return -1.0

        if q7_room(VDS_FLOOR) < 0:
            raise Q11Error(f"Q7 has no VDS above {VDS_FLOOR} V at {where}")
        top = falling_root(q7_room, VDS_FLOOR, 3.0)
        if error(VDS_FLOOR) < 0:
            raise Q11Error(f"Q9 would sit below VDS = {VDS_FLOOR} V at {where}, outside the tables")
        if error(top) > 0:
            raise Q11Error(f"Q7 would sit below VDS = {VDS_FLOOR} V at {where}, outside the tables")
        s7 = falling_root(error, VDS_FLOOR, top)
        return s7, q9(s7)["vgs"], q9(s7), q7(s7)


def falling_root(function, low: float, high: float) -> float:
    """The last point from low to high where a falling function is not negative, to 1 uV."""
    while high - low > 1e-6:
        middle = 0.5 * (low + high)
        if function(middle) >= 0:
            low = middle
        else:
            high = middle
    return low


def solver(design, spec, tables: dict) -> TableSolver:
    """The design's devices in a solver over the tables, with the targets' currents and supply."""
    found = TableSolver(spec, tables)
    if found.fold is None or found.tail is None:
        raise Q11Error("the sizing targets must pin I3 and the tail current, as the design was sized for them")
    for name in ORDER:
        try:
            device = design.device(name)
        except DesignError as error:
            raise Q11Error(str(error)) from None
        if device.model != model(name):
            raise Q11Error(f"{name} is {device.model} in the design, but the sizing takes it as {model(name)}")
        if not any(abs(device.l_um - length) < 1e-9 for length in found.lengths):
            raise Q11Error(f"{name} has L = {device.l_um} um, which is not a length of the tables")
        target = found.devices[name]
        target.w_um, target.l_um, target.units = device.w_um, device.l_um, device.units
    return found


def with_pins(spec, pins: list, tail_ua: float | None = None):
    """The sizing targets with pins of the form DEVICE.KEY=VALUE added, and another tail current where given."""
    pinned = copy.deepcopy(spec.pins)
    for text in pins:
        try:
            where, value = text.split("=")
            name, key = where.split(".")
            number = float(value)
        except ValueError:
            raise Q11Error(f"the pin '{text}' is not of the form DEVICE.KEY=VALUE") from None
        if name not in DEVICES:
            raise Q11Error(f"the pin '{text}' names {name}, which is not a device of the OTA")
        if key not in ("l_um", "gm_id", "w_um"):
            raise Q11Error(f"the pin '{text}' sets {key}; only l_um, gm_id and w_um can be pinned")
        members = family_of(name)
        if members and name != members[0]:
            raise Q11Error(f"the pin '{text}' names {name}, which takes the model, L and unit width of {members[0]}")
        if not math.isfinite(number) or number <= 0:
            raise Q11Error(f"the pin '{text}' is not a positive number")
        pinned.setdefault(name, {})[key] = number
    changed = dataclasses.replace(spec, pins=pinned)
    if tail_ua is not None:
        tail = tail_ua * 1e-6
        if spec.fold is None or not spec.fold < tail < 2 * spec.fold:
            raise Q11Error(f"a tail of {tail_ua:g} uA must lie between I3 and twice I3, so that current folds and "
                           "the clamps conduct")
        changed = dataclasses.replace(changed, tail=tail)
    return changed


def sized(spec, tables: dict, keep: Path | None = None) -> tuple:
    """The design that the sizing makes of the targets, without its prediction check, and the sizing's report.

    The design is kept in a file where asked.
    """
    sizer = Sizer(spec, tables)
    figures = sizer.run(search=False)
    text = design_text(sizer, figures, "the sizing targets with the pins given",
                       "python3 -m turquoise_fold.blocks.fc_ota.q11 --size")
    if keep is not None:
        keep.parent.mkdir(parents=True, exist_ok=True)
        keep.write_text(text)
        return load_design(keep), size_report(sizer, figures)
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "fc_ota.toml"
        path.write_text(text)
        return load_design(path), size_report(sizer, figures)


def halve_q11(found: TableSolver) -> TableSolver:
    """The same solver with Q11 at half width in half its units, so that its unit stays the family's."""
    q11 = found.devices["Q11"]
    if q11.units < 2 or q11.units % 2:
        raise Q11Error(f"Q11 has {q11.units} units, which can't be halved in whole units")
    q11.w_um, q11.units = q11.w_um / 2, q11.units // 2
    # The operating point's search starts from the mirror's new ratio, twice the design's I3
    found.fold = 2 * found.fold
    return found


def gain_terms(states: dict) -> dict:
    """Gm, Rout and the DC gain from the states of Q1 to Q10, each with gm, gds and gmb_gm."""
    s = states
    for name in ("Q1", "Q2", "Q3", "Q4", "Q5", "Q6", "Q8", "Q10"):
        for key in ("gm", "gds", "gmb_gm"):
            value = s.get(name, {}).get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise Q11Error(f"no {key} of {name} to form the gain from")
        if not s[name]["gds"] > 0 or not s[name]["gm"] >= 0:
            raise Q11Error(f"{name} has gm = {s[name]['gm']:g} and gds = {s[name]['gds']:g}, which give no gain")

    def ro(name):
        return 1 / s[name]["gds"]

    def gm(name):
        return s[name]["gm"] * (1 + s[name]["gmb_gm"])

    f1 = 1 / (s["Q3"]["gds"] + s["Q1"]["gds"])
    f2 = 1 / (s["Q4"]["gds"] + s["Q2"]["gds"])
    up = ro("Q6") + (1 + gm("Q6") * ro("Q6")) * f2
    down = ro("Q8") + (1 + gm("Q8") * ro("Q8")) * ro("Q10")
    rout = up * down / (up + down)
    # The share of each folding node's signal current that reaches its cascode's source
    into5 = f1 / (f1 + ro("Q5") / (1 + gm("Q5") * ro("Q5")))
    into6 = f2 / (f2 + ro("Q6") / (1 + gm("Q6") * ro("Q6")))
    transconductance = s["Q1"]["gm"] * (into5 + into6) / 2
    gain = transconductance * rout
    return {"gain_db": 20 * math.log10(gain), "gm1_us": s["Q1"]["gm"] * 1e6, "share_f1": into5,
            "share_f2": into6, "r_up_mohm": up / 1e6, "r_down_mohm": down / 1e6, "r_out_mohm": rout / 1e6,
            "ro_f2_kohm": f2 / 1e3, "gm6_ro6": gm("Q6") * ro("Q6")}


def point(found: TableSolver, condition) -> dict:
    """The figures of the analysis at one corner and temperature."""
    bias = found.bias(condition)
    s = bias.states
    figures = gain_terms(s)
    figures.update({
        "i3_ua": s["Q3"]["id"] * 1e6,
        "folded_ua": s["Q5"]["id"] * 1e6,
        "vsd3_v": s["Q3"]["vds"],
        "vdsat3_v": s["Q3"]["vdsat"],
        "room3_mv": (s["Q3"]["vds"] - s["Q3"]["vdsat"]) * 1e3,
        "gm_gds3": s["Q3"]["gm_gds"],
        "vsg5_v": s["Q5"]["vgs"],
        "room9_mv": (s["Q9"]["vds"] - s["Q9"]["vdsat"]) * 1e3,
        "vcp_v": bias.nodes["VCP"],
        "vcn_v": bias.nodes["VCN"],
        "vbp_v": bias.nodes["VBP"],
        "f1_v": bias.nodes["F1"],
        "supply_ua": supply_current(bias, found.spec.iref) * 1e6,
    })
    return figures


def study(design, spec, tables: dict) -> dict:
    """The design at rest and with Q11 halved at every point of the tables, keyed by 'rest' and 'patched'.

    A point that the tables can't solve holds the reason as a string in place of its figures.
    """
    found = {"rest": solver(design, spec, tables)}
    found["patched"] = halve_q11(solver(design, spec, tables))
    result = {}
    for label, each in found.items():
        result[label] = {}
        for condition in each.conditions:
            try:
                result[label][condition] = point(each, condition)
            except SizingError as error:
                result[label][condition] = str(error)
    return result


def least_gain(points: dict) -> tuple:
    """The point with the least gain and that gain; a point without figures is an error, never skipped."""
    if not points:
        raise Q11Error("no point to pick the least gain of")
    unsolved = [f"{c[0]} {c[1]:g} C: {figures}" for c, figures in points.items() if not isinstance(figures, dict)]
    if unsolved:
        raise Q11Error(f"{len(unsolved)} points have no gain: {'; '.join(unsolved)}")
    return least({c: figures["gain_db"] for c, figures in points.items()})


COLUMNS = [("gain_db", "gain dB", "{:7.2f}"), ("i3_ua", "I3 uA", "{:6.1f}"), ("folded_ua", "Q5 uA", "{:6.1f}"),
           ("vsg5_v", "VSG5 V", "{:6.3f}"), ("vsd3_v", "VSD3 V", "{:6.3f}"), ("vdsat3_v", "VDSAT3", "{:6.3f}"),
           ("room3_mv", "room3 mV", "{:8.1f}"), ("gm_gds3", "gm/gds3", "{:7.1f}"),
           ("ro_f2_kohm", "ro4||ro2 k", "{:10.1f}"), ("gm6_ro6", "gm6ro6", "{:6.0f}"),
           ("r_up_mohm", "Rup M", "{:6.2f}"), ("r_down_mohm", "Rdown M", "{:7.2f}"), ("share_f1", "Gm/gm1", "{:6.3f}"),
           ("vcn_v", "VCN V", "{:6.3f}"), ("room9_mv", "room9 mV", "{:8.1f}"), ("supply_ua", "IDD uA", "{:6.1f}")]


def table(points: dict) -> str:
    lines = ["point      " + " ".join(f"{title:>{len(fmt.format(0))}}" for _, title, fmt in COLUMNS)]
    for condition, figures in points.items():
        head = f"{condition[0]:>3} {condition[1]:4g} C "
        if not isinstance(figures, dict):
            lines.append(f"{head} not solved: {figures}")
            continue
        cells = []
        for key, _, fmt in COLUMNS:
            value = (figures["share_f1"] + figures["share_f2"]) / 2 if key == "share_f1" else figures[key]
            cells.append(fmt.format(value))
        lines.append(f"{head} " + " ".join(cells))
    return "\n".join(lines)


def report(result: dict) -> str:
    lines = []
    for label, title in (("rest", "at rest"), ("patched", "with Q11 at half width")):
        lines += [f"fc_ota {title}, from the tables", table(result[label]), ""]
    try:
        condition, value = least_gain(result["patched"])
        lines.append(f"least gain with Q11 at half width: {value:.2f} dB at {condition[0]} and {condition[1]:g} C")
    except Q11Error as error:
        lines.append(f"least gain with Q11 at half width: not found, {error}")
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m turquoise_fold.blocks.fc_ota.q11",
                                     description="fc_ota at rest and with Q11 at half width, from the device tables")
    parser.add_argument("--design", type=Path, default=Path("design/fc_ota.toml"), help="design file")
    parser.add_argument("--spec", type=Path, default=Path("specs/fc_ota.toml"),
                        help="sizing targets that pin the currents and give the supply")
    parser.add_argument("--lut", type=Path, default=Path("build/lut"), help="folder of the device tables")
    parser.add_argument("--size", action="store_true",
                        help="size the targets first, with their pins and those of --pin, without the prediction "
                             "check, and take that design in place of --design")
    parser.add_argument("--pin", action="append", default=[], metavar="DEVICE.KEY=VALUE",
                        help="with --size, a pin added to the targets, such as Q5.gm_id=8")
    parser.add_argument("--tail-ua", type=float, default=None, help="with --size, the tail current in uA")
    parser.add_argument("--write", type=Path, default=None,
                        help="with --size, the design file to keep the sizing in, such as for the layout step")
    args = parser.parse_args(argv)
    try:
        if (args.pin or args.tail_ua is not None or args.write) and not args.size:
            raise Q11Error("--pin, --tail-ua and --write act on a sizing, so they need --size")
        spec = with_pins(load_spec(args.spec), args.pin, args.tail_ua)
        tables = load_tables(args.lut)
        if args.size:
            design, sizing = sized(spec, tables, args.write)
            print(sizing)
            print()
            source = f"the sizing of {args.spec}" + "".join(f", {pin}" for pin in args.pin) + (
                f", a tail of {args.tail_ua:g} uA" if args.tail_ua is not None else "")
        else:
            design, source = load_design(args.design), f"design {args.design}, sizing targets {args.spec}"
        result = study(design, spec, tables)
        print(f"{source}, tables in {args.lut}")
        print(report(result))
        least_gain(result["patched"])
    except (DesignError, LutError, SizingError) as error:
        print(f"q11: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
