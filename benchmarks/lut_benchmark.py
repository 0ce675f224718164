"""Time of the full device sweep against one ngspice process per bias point."""

import os
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from turquoise_fold import lut
from turquoise_fold.kit import get_kit

KIT = get_kit("ihp-sg13g2")
DEVICES = ["sg13_hv_nmos", "sg13_hv_pmos"]
LENGTHS = [0.5, 1.0, 2.0, 4.0, 10.0]
CORNERS = ["typ", "ff", "ss"]
SUBSET = [0.6 + 0.1 * step for step in range(10)]

POINT_DECK = """* one bias point
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
Vg g 0 {vgs}
Vd d 0 1.5
Vb b 0 0
XN d g 0 b sg13_hv_nmos w=5u l=1u ng=1
.control
set num_threads=1
op
echo "gm = $&@n.xn.nsg13_hv_nmos[gm]"
.endc
.end
"""


def full_sweep(folder: Path) -> tuple:
    start = time.perf_counter()
    paths = lut.build(KIT, DEVICES, LENGTHS, CORNERS, list(lut.TEMPS), folder, len(CORNERS))
    seconds = time.perf_counter() - start
    points = 0
    for path in paths:
        arrays = lut.read(path)
        points += sum(arrays[f"{device}.id_w"].size for device in arrays["devices"])
    return seconds, points


def one_process_per_point(folder: Path) -> float:
    shutil.copy(KIT.root / "libs.tech" / "ngspice" / ".spiceinit", folder)
    env = dict(os.environ, PDK=KIT.name, OMP_NUM_THREADS="1")
    start = time.perf_counter()
    for index, vgs in enumerate(SUBSET):
        deck = folder / f"point_{index}.sp"
        deck.write_text(POINT_DECK.format(vgs=f"{vgs:.2f}"))
        subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, check=True, capture_output=True)
    return time.perf_counter() - start


def main() -> int:
    with tempfile.TemporaryDirectory() as work:
        work = Path(work)
        (work / "points").mkdir()
        sweep_seconds, points = full_sweep(work / "lut")
        point_seconds = one_process_per_point(work / "points")
    per_sweep_point = sweep_seconds / points
    per_single_point = point_seconds / len(SUBSET)
    print(f"full sweep: {sweep_seconds:.1f} s for {points} device bias points, {len(CORNERS)} corners "
          f"on {len(CORNERS)} processes, {per_sweep_point * 1e6:.1f} us a point")
    print(f"one process per point: {point_seconds:.1f} s for {len(SUBSET)} points, {per_single_point * 1e3:.0f} ms a point")
    print(f"ratio: {per_single_point / per_sweep_point:.0f} times faster per point in the sweep")
    return 0


if __name__ == "__main__":
    sys.exit(main())
