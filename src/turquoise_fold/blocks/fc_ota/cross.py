"""Cross-checks of two benches against a second method: the slew rate against I3 and the tail current over CL,
and the UGF against the time constant of the buffer's small-step response."""

import math
from pathlib import Path

from ...checks.gds import CheckError, Result
from ...design import Design
from ...sim import Setup, read_values, run_signoff, worst
from .spec import load_spec

# In this buffer both edges are limited by I3, which is 0.8 of the tail current
SLEW_RATIO = (0.6, 1.0)
UGF_TOLERANCE = 0.25


def slew_rows(points: dict, slew: dict, currents: dict, load_f: float) -> Result:
    """SR x CL over the tail current and over I3 at each point; the first must lie within SLEW_RATIO.

    slew holds rise_vus and fall_vus at each point, currents the total I3 and tail current in A.
    """
    result = Result("slew against I3 and the tail current", "fc_ota")
    if not points:
        raise CheckError("no point to cross-check the slew rate at")
    for point in points:
        try:
            i3, tail = currents[point]["i3"], currents[point]["tail"]
            edges = {edge: slew[point][edge] for edge in ("rise_vus", "fall_vus")}
        except KeyError as error:
            raise CheckError(f"no {error} at {point[0]} {point[1]:g} C") from None
        for value in (i3, tail, *edges.values()):
            if not isinstance(value, float) or not math.isfinite(value) or value <= 0:
                raise CheckError(f"a figure at {point[0]} {point[1]:g} C is not a positive number: {value!r}")
        for edge, rate in edges.items():
            charge = rate * 1e6 * load_f
            of_tail, of_i3 = charge / tail, charge / i3
            line = (f"{point[0]} {point[1]:g} C {edge[:4]}: SR x CL / ITAIL {of_tail:.3f}, SR x CL / I3 {of_i3:.3f} "
                    f"(I3 / ITAIL {i3 / tail:.3f})")
            if not SLEW_RATIO[0] <= of_tail <= SLEW_RATIO[1]:
                result.fail(f"{line}: outside {SLEW_RATIO[0]} to {SLEW_RATIO[1]}")
            else:
                result.lines.append(line)
    return result


def ugf_rows(points: dict, ugf: dict, tau: dict) -> Result:
    """The loop bench's UGF against 1 / (2 pi tau) of the small-step response, within UGF_TOLERANCE."""
    result = Result("UGF against the small-step time constant", "fc_ota")
    if not points:
        raise CheckError("no point to cross-check the UGF at")
    for point in points:
        try:
            measured, constant = ugf[point], tau[point]
        except KeyError as error:
            raise CheckError(f"no figure at {error}") from None
        for value in (measured, constant):
            if not isinstance(value, float) or not math.isfinite(value) or value <= 0:
                raise CheckError(f"a figure at {point[0]} {point[1]:g} C is not a positive number: {value!r}")
        estimate = 1 / (2 * math.pi * constant * 1e-9) / 1e6
        error = estimate / measured - 1
        line = (f"{point[0]} {point[1]:g} C: loop UGF {measured:.2f} MHz, 1 / (2 pi tau) {estimate:.2f} MHz "
                f"with tau {constant:.3f} ns, {error:+.1%}")
        if abs(error) > UGF_TOLERANCE:
            result.fail(f"{line}: beyond {UGF_TOLERANCE:.0%}")
        else:
            result.lines.append(line)
    return result


def check(setup: Setup, runs, design: Design, spec: Path, out: Path, corners: list, temps: list, jobs: int) -> list:
    """Both cross-checks at tt and 27 C and at the worst points of the ugf and slew rows, in the load of the sizing
    targets; runs(bench, names, out, corners, temps) reads a bench that feeds no row, run by run."""
    load_f = load_spec(spec).cl

    # The rows' worst points come from the loop and slew benches at every point
    values = []
    for bench in ("loop", "slew"):
        if run_signoff(setup, bench, out / bench, corners, temps, jobs=jobs) != 0:
            raise CheckError(f"the runs of the {bench} bench failed; see {out / bench}")
        values += read_values(out / bench / "spec" / "values.csv")
    rows = {row.name: row for row in setup.rows}
    points = {("tt", 27.0)}
    for name in ("ugf", "slew_rise", "slew_fall"):
        found = worst(rows[name], values)
        if found is None:
            raise CheckError(f"the {name} row has no values")
        points.add((found.corner, found.temp))

    def at(row, point):
        found = [v.value for v in values if v.row == row and (v.corner, v.temp) == point]
        if len(found) != 1:
            raise CheckError(f"the {row} row has {len(found)} values at {point[0]} {point[1]:g} C")
        return found[0]

    needed_corners = sorted({corner for corner, _ in points})
    needed_temps = sorted({temp for _, temp in points})
    operating = runs("operating_point", ["ids_q3", "ids_qt"], out / "operating_point", needed_corners, needed_temps)
    step = runs("step", ["tau_ns"], out / "step", needed_corners, needed_temps)
    points = sorted(points)
    currents = {p: {"i3": abs(operating[p]["ids_q3"]) * design.device("Q3").units,
                    "tail": abs(operating[p]["ids_qt"]) * design.device("QT").units} for p in points}
    slew = {p: {"rise_vus": at("slew_rise", p), "fall_vus": at("slew_fall", p)} for p in points}
    return [slew_rows(points, slew, currents, load_f),
            ugf_rows(points, {p: at("ugf", p) for p in points}, {p: step[p]["tau_ns"] for p in points})]
