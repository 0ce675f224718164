"""Studies of sim, outside sign-off: the clamps Q12/Q13, and the corners' crossings."""

from pathlib import Path

from ...design import load_design
from ...sim import SimError, Setup, read_runs, read_values, run_signoff
from . import netlist

CLAMP_FIGURES = ["rise_vus", "fall_vus", "f1_low_rise_v", "f2_low_rise_v", "f1_low_fall_v", "f2_low_fall_v",
                 "f1_recovery_rise_ns", "f2_recovery_rise_ns", "f1_recovery_fall_ns", "f2_recovery_fall_ns"]

# The crossings that the specification allows beyond its 15 points: (corner, temperature, VDD)
CROSSINGS = [("ss", -40.0, 3.3), ("ff", 125.0, 3.0), ("sf", -40.0, 3.3), ("sf", 125.0, 3.3),
             ("fs", -40.0, 3.3), ("fs", 125.0, 3.3)]


def clamps(setup: Setup, design_path: Path, corners: list, temps: list, out: Path, jobs: int, echo=print) -> dict:
    """The clamp bench with and without Q12/Q13, keyed by 'with' and 'without' and then by point."""
    # signoff sim empties its own folder, so the netlists without the clamps lie beside it
    without = out / "cells_without_clamps"
    texts = netlist.render(load_design(design_path), "turquoise-fold sim ota --study clamps", str(design_path),
                           clamps=False)
    netlist.write(texts, without)
    found = {}
    for label, schematics in (("with", None), ("without", without)):
        echo(f"clamps, {label} Q12/Q13, at {', '.join(corners)} and {', '.join(f'{t:g}' for t in temps)} C")
        folder = out / label
        if run_signoff(setup, "clamps", folder, corners, temps, jobs=jobs, echo=echo, schematics=schematics) != 0:
            raise SimError(f"the clamp study's runs {label} Q12/Q13 failed; see {folder}")
        found[label] = read_runs(folder / "spec" / "clamps", CLAMP_FIGURES)
    if set(found["with"]) != set(found["without"]):
        raise SimError("the clamp study's runs with and without Q12/Q13 cover different points")
    return found


def clamp_table(found: dict) -> str:
    lines = ["point        rise with/without (V/us)  fall with/without (V/us)  F1 low on rise (V)  F2 low on fall (V)"
             "  F1 recovery on rise (ns)  F2 recovery on fall (ns)"]
    for point in sorted(found["with"]):
        a, b = found["with"][point], found["without"][point]
        lines.append(f"{point[0]:>3} {point[1]:5g} C  {a['rise_vus']:8.2f} {b['rise_vus']:8.2f} ({a['rise_vus'] / b['rise_vus'] - 1:+6.1%})"
                     f"  {a['fall_vus']:8.2f} {b['fall_vus']:8.2f} ({a['fall_vus'] / b['fall_vus'] - 1:+6.1%})"
                     f"  {a['f1_low_rise_v']:7.3f} {b['f1_low_rise_v']:7.3f}   {a['f2_low_fall_v']:7.3f} {b['f2_low_fall_v']:7.3f}"
                     f"   {a['f1_recovery_rise_ns']:8.1f} {b['f1_recovery_rise_ns']:8.1f}"
                     f"          {a['f2_recovery_fall_ns']:8.1f} {b['f2_recovery_fall_ns']:8.1f}")
    return "\n".join(lines)


def crossings(setup: Setup, out: Path, jobs: int, echo=print) -> list:
    """The loop and slew rows at each crossing, as the rows' values."""
    values = []
    for corner, temp, vdd in CROSSINGS:
        for bench in ("loop", "slew"):
            folder = out / f"{corner}_{temp:g}_{vdd:g}" / bench
            echo(f"{bench} at {corner}, {temp:g} C and {vdd:g} V")
            if run_signoff(setup, bench, folder, [corner], [temp], jobs=jobs, echo=echo, vdd=vdd) != 0:
                raise SimError(f"the crossing {corner}, {temp:g} C, {vdd:g} V failed in {bench}; see {folder}")
            values += read_values(folder / "spec" / "values.csv")
    return values


def crossing_table(rows: list, values: list) -> str:
    names = [row.name for row in rows if row.bench in ("loop", "slew")]
    lines = ["crossing              " + "".join(f"{name:>14}" for name in names)]
    for corner, temp, vdd in CROSSINGS:
        cells = []
        for name in names:
            found = [v for v in values if v.row == name and v.corner == corner and v.temp == temp
                     and (v.vdd if v.vdd is not None else 3.3) == vdd]
            row = next(row for row in rows if row.name == name)
            cells.append(f"{found[0].value:10.2f}{'    ' if row.verdict(found[0].value) == 'met' else ' !! '}"
                         if found else f"{'-':>14}")
        lines.append(f"{corner:>3} {temp:5g} C {vdd:4.1f} V   " + "".join(cells))
    lines.append("!! marks a value that misses the row's limit")
    return "\n".join(lines)


def main(args, setup: Setup, corners: list, temps: list) -> int:
    """The study that --study names, on the schematic only."""
    if args.post_layout:
        raise SimError("the studies run on the schematic only")
    out = args.out / "study" / args.study
    if args.study == "clamps":
        found = clamps(setup, args.design, corners, temps, out, args.jobs)
        print()
        print("The slew step with and without the clamps Q12/Q13, on the schematic")
        print(clamp_table(found))
    else:
        values = crossings(setup, out, args.jobs)
        print()
        print("The loop and slew rows at the crossings, on the schematic")
        print(crossing_table(setup.rows, values))
    return 0
