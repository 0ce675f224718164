"""The lookup between grid points against off-grid points simulated by decks of their own."""

import csv
import re
import statistics

import pytest

from turquoise_fold.lookup import Table

from conftest import CASES, ROOT

# Goals in percent: median over each device's points, and the largest single error
MEDIAN_GOAL = 2.0
LARGEST_GOAL = {"id_w": 5.0, "gm_id": 5.0, "gm_gds": 5.0, "ft": 10.0}
MISS = re.compile(r"^miss:off_grid:(\w+):(\d+):(\w+)\s", re.M)


def load_points(path):
    with path.open() as handle:
        first = handle.readline()
        if not first.startswith("# Written by tests/cases/off_grid.py"):
            raise ValueError(f"{path} does not start with its generator's line")
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path} holds no points")
    points = []
    for number, row in enumerate(rows):
        try:
            point = {key: (value if key == "device" else float(value)) for key, value in row.items()}
        except (TypeError, ValueError):
            raise ValueError(f"{path}: point {number} is garbled: {row}") from None
        if None in row or set(row) != set(rows[0]):
            raise ValueError(f"{path}: point {number} does not have the header's columns")
        points.append(point)
    return points


def errors(table, points) -> list:
    """(number, device, quantity, error in percent) of every point and quantity."""
    found = []
    for number, p in enumerate(points):
        at = table.point(p["device"], p["l_um"], p["w_um"], p["vgs"], p["vds"], p["vsb"], p["temp"])
        for quantity in LARGEST_GOAL:
            found.append((number, p["device"], quantity, 100 * (at[quantity] / p[quantity] - 1)))
    return found


def judge(found) -> tuple:
    """Medians that miss their goal, and the (device, number, quantity) over the largest-error goal."""
    missed_medians = []
    for device in sorted({row[1] for row in found}):
        for quantity in LARGEST_GOAL:
            median = statistics.median(abs(e) for _, d, q, e in found if d == device and q == quantity)
            if median >= MEDIAN_GOAL:
                missed_medians.append(f"{device} {quantity} median {median:.2f} %")
    over = {(d, n, q) for n, d, q, e in found if abs(e) >= LARGEST_GOAL[q]}
    return missed_medians, over


def listed_misses(pending_text) -> set:
    return {(device, int(number), quantity) for device, number, quantity in MISS.findall(pending_text)}


@pytest.fixture(scope="module")
def points():
    return load_points(CASES / "off_grid_points.csv")


@pytest.fixture(scope="module")
def table(made_tables):
    """The typical table of `make lut`, whose lengths hold every point's."""
    return Table.load(made_tables / "typ.npz")


def test_fixture_spreads_over_the_table(points):
    for device in ("sg13_hv_nmos", "sg13_hv_pmos"):
        mine = [p for p in points if p["device"] == device]
        assert len(mine) >= 20
        assert {p["l_um"] for p in mine} == {0.5, 1.0, 2.0}
        assert {p["temp"] for p in mine} == {-40.0, 27.0, 125.0}
        assert min(p["gm_id"] for p in mine) < 5 and max(p["gm_id"] for p in mine) > 20
        for axis, step in (("vsb", 0.025), ("vds", 0.05), ("vgs", 0.025), ("w_um", 0.5)):
            assert all(abs(p[axis] / step - round(p[axis] / step)) * step > 0.005 for p in mine), axis


def test_lookup_against_off_grid_points(table, points, capsys):
    found = errors(table, points)
    with capsys.disabled():
        print("\nlookup against off-grid points, error in percent")
        print("point device          L     T      W     VGS    VDS    VSB     ID/W   gm/ID  gm/gds      fT")
        for number, p in enumerate(points):
            mine = {q: e for n, _, q, e in found if n == number}
            print(f"{number:5d} {p['device']:<13} {p['l_um']:4.1f} {p['temp']:5.0f} {p['w_um']:6.3f} {p['vgs']:6.3f} "
                  f"{p['vds']:6.3f} {p['vsb']:6.3f} " + " ".join(f"{mine[q]:7.2f}" for q in LARGEST_GOAL))
    missed_medians, over = judge(found)
    assert not missed_medians
    # A point over its largest-error goal stays listed in signoff/pending until it passes.
    assert over == listed_misses((ROOT / "signoff" / "pending").read_text())


def test_judge_at_the_goals():
    inside = [(0, "d", q, MEDIAN_GOAL - 0.01) for q in LARGEST_GOAL]
    assert judge(inside) == ([], set())
    at_median = [(0, "d", q, -MEDIAN_GOAL) for q in LARGEST_GOAL]
    assert len(judge(at_median)[0]) == len(LARGEST_GOAL)
    rows = [(n, "d", q, 1.0) for n in range(4) for q in LARGEST_GOAL if (n, q) not in ((2, "id_w"), (3, "ft"))]
    largest = rows + [(2, "d", "id_w", -5.0), (3, "d", "ft", 9.99)]
    assert judge(largest) == ([], {("d", 2, "id_w")})


def test_listed_misses_are_read_from_pending():
    text = "miss:off_grid:sg13_hv_nmos:7:gm_gds       5.3 % over the 5 % goal\nmiss:other  x\n"
    assert listed_misses(text) == {("sg13_hv_nmos", 7, "gm_gds")}


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("# Written by", "# Made by"), "generator's line"),
    (lambda text: text.splitlines()[0] + "\n", "no points"),
    (lambda text: text.replace("sg13_hv_nmos,0.5", "sg13_hv_nmos,half", 1), "garbled"),
    (lambda text: "\n".join(text.splitlines()[:5] + [text.splitlines()[5].rsplit(",", 2)[0]]) + "\n", "garbled|columns"),
])
def test_garbled_fixture_fails(tmp_path, change, message):
    path = tmp_path / "points.csv"
    path.write_text(change((CASES / "off_grid_points.csv").read_text()))
    with pytest.raises(ValueError, match=message):
        load_points(path)
