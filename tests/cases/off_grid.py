"""Off-grid bias points of both devices, each simulated by a deck of its own, for the lookup's accuracy test.

Run from the repository's root with PDK_ROOT set: python3 tests/cases/off_grid.py
It rewrites tests/cases/off_grid_points.csv.
"""

import csv
import math
import os
import random
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
OUT = HERE / "off_grid_points.csv"
SEED = 9
POINTS_PER_DEVICE = 30
LENGTHS = (0.5, 1.0, 2.0)
TEMPS = (-40.0, 27.0, 125.0)

# Ranges inside the table, as magnitudes; a drawn value keeps this far from every grid line.
# VGS is drawn as an overdrive above the point's own threshold, from weak to strong inversion.
OVERDRIVE_RANGE = (-0.15, 0.8)
VDS_RANGE = (0.15, 3.2)
VSB_RANGE = (0.02, 1.95)
W_RANGE = (2.0, 5.0)
CLEAR = 0.008

DEVICES = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
QUANTITIES = ["ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vdss", "vth"]

DECK = """* One bias point of {model} at its own polarity
.lib cornerMOShv.lib mos_tt
Vg g 0 {vg:.6f}
Vd d 0 {vd:.6f}
Vb b 0 {vb:.6f}
XM d g 0 b {model} w={w:.3f}u l={l:g}u ng=1
.control
set num_threads=1
option temp={temp:g}
op
{echoes}
.endc
.end
"""


def off_grid(rng: random.Random, low: float, high: float, step: float) -> float:
    """A value in the range at least CLEAR from every multiple of step."""
    while True:
        value = rng.uniform(low, high)
        if abs(value / step - round(value / step)) * step >= CLEAR:
            return value


def draw(rng: random.Random) -> list:
    points = []
    for model in DEVICES:
        for index in range(POINTS_PER_DEVICE):
            points.append({
                "device": model,
                "l_um": LENGTHS[index % len(LENGTHS)],
                "temp": TEMPS[(index // len(LENGTHS)) % len(TEMPS)],
                "w_um": round(off_grid(rng, *W_RANGE, 0.5), 3),
                "overdrive": rng.uniform(*OVERDRIVE_RANGE),
                # Clear of every multiple of 0.05 V in VDS and of 25 mV in VSB, which holds the 0.125 V grid
                "vds": round(off_grid(rng, *VDS_RANGE, 0.05), 6),
                "vsb": round(off_grid(rng, *VSB_RANGE, 0.025), 6),
            })
    return points


def clear_of_grid(value: float, step: float) -> float:
    """The value moved half a step off a multiple of step that it lies within CLEAR of."""
    if abs(value / step - round(value / step)) * step < CLEAR:
        value = round(value / step) * step + step / 2
    return value


def run_deck(point: dict, vgs: float, folder: Path, spiceinit: Path) -> dict:
    """Every quantity of the device at one bias, as magnitudes."""
    sign = 1 if DEVICES[point["device"]] == "n" else -1
    echoes = "\n".join(f'echo "{q} = $&@n.xm.n{point["device"]}[{q}]"' for q in QUANTITIES)
    folder.mkdir(parents=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "point.sp").write_text(DECK.format(
        model=point["device"], vg=sign * vgs, vd=sign * point["vds"], vb=-sign * point["vsb"],
        w=point["w_um"], l=point["l_um"], temp=point["temp"], echoes=echoes))
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "point.sp"], cwd=folder, env=env, capture_output=True, text=True,
                          timeout=120)
    values = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    if done.returncode or set(values) != set(QUANTITIES):
        sys.exit(f"ngspice failed on {point}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return {name: abs(float(value)) for name, value in values.items()}


def simulate(point: dict, folder: Path, spiceinit: Path) -> dict:
    """The threshold at the point's VDS and VSB first, then the point at its overdrive above it."""
    threshold = run_deck(point, 1.0, folder / "threshold", spiceinit)["vth"]
    point["vgs"] = round(clear_of_grid(threshold + point.pop("overdrive"), 0.025), 6)
    found = run_deck(point, point["vgs"], folder / "point", spiceinit)
    gate = found["cgg"] + found["cgsol"] + found["cgdol"]
    return {
        "id_w": found["ids"] / point["w_um"],
        "gm_id": found["gm"] / found["ids"],
        "gm_gds": found["gm"] / found["gds"],
        "ft": found["gm"] / (2 * math.pi * gate),
        "vdsat": found["vdss"],
    }


def main() -> None:
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("PDK_ROOT must name the folder that holds ihp-sg13g2")
    spiceinit = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    points = draw(random.Random(SEED))
    with tempfile.TemporaryDirectory() as work:
        for number, point in enumerate(points):
            point.update(simulate(point, Path(work) / f"point{number}", spiceinit))
    columns = ["device", "l_um", "temp", "w_um", "vgs", "vds", "vsb", "id_w", "gm_id", "gm_gds", "ft", "vdsat"]
    with OUT.open("w", newline="") as handle:
        handle.write(f"# Written by tests/cases/off_grid.py (seed {SEED}), ngspice at mos_tt, one deck per point\n")
        writer = csv.DictWriter(handle, columns)
        writer.writeheader()
        for point in points:
            writer.writerow({key: (f"{value:.6e}" if isinstance(value, float) and key not in
                                   ("l_um", "temp", "w_um", "vgs", "vds", "vsb") else value)
                             for key, value in point.items()})
    print(f"wrote {OUT} with {len(points)} points")


if __name__ == "__main__":
    main()
