"""The lookup between grid points against off-grid points simulated by decks of their own."""

import csv
import math
import re
import statistics

import pytest

from turquoise_fold import ngspice
from turquoise_fold.kit import get_kit
from turquoise_fold.lookup import Table
from turquoise_fold.predict import parse_figures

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


# Single points of a second draw, each simulated again by a deck of its own. ID/W is ids over the drawn W, and fT is
# gm over 2 pi times the gate's whole capacitance, read from its AC current, which holds the gate-bulk overlap too.
KIT = get_kit("ihp-sg13g2")
# Goal in percent for each single point
POINT_GOAL = 2.0
POINT_COLUMNS = ["row", "device", "quantity", "l_um", "temp", "w_um", "vgs", "vds", "vsb"]
POINT_ROW = re.compile(r"^(miss:lookup_\w+)[ \t]+(.*)$", re.M)
FIGURE = re.compile(r"(\d+\.\d\d) %")
LOGGED = ["ids", "gm", "cgg", "cgsol", "cgdol", "gate"]


def load_named_points(path) -> list:
    with path.open() as handle:
        if not handle.readline().startswith("# Points of a second draw"):
            raise ValueError(f"{path} does not start with its own line")
        reader = csv.DictReader(handle)
        if reader.fieldnames != POINT_COLUMNS:
            raise ValueError(f"{path} has the columns {reader.fieldnames}, not {POINT_COLUMNS}")
        rows = list(reader)
    if not rows:
        raise ValueError(f"{path} holds no points")
    points = []
    for row in rows:
        if None in row or None in row.values():
            raise ValueError(f"{path}: {row} does not have the header's columns")
        if (not row["row"].startswith("miss:lookup_") or row["device"] not in ("sg13_hv_nmos", "sg13_hv_pmos")
                or row["quantity"] not in ("id_w", "ft")):
            raise ValueError(f"{path}: {row} is garbled")
        try:
            numbers = {key: float(row[key]) for key in POINT_COLUMNS[3:]}
        except ValueError:
            raise ValueError(f"{path}: {row} is garbled") from None
        if not all(math.isfinite(value) for value in numbers.values()):
            raise ValueError(f"{path}: {row} is garbled")
        points.append({**row, **numbers})
    return points


def read_point_log(log: str, w_um: float) -> dict:
    """ID/W, fT against the whole gate capacitance, and fT against the table's cgg with its two overlaps."""
    found = parse_figures(log, LOGGED)
    missing = [name for name in LOGGED if not isinstance(found.get(name), float) or not math.isfinite(found[name])
               or found[name] == 0]
    if missing:
        raise ValueError(f"the point's run gave no number for {', '.join(missing)}")
    value = {name: abs(found[name]) for name in LOGGED}
    table_gate = value["cgg"] + value["cgsol"] + value["cgdol"]
    return {"id_w": value["ids"] / w_um, "ft": value["gm"] / (2 * math.pi * value["gate"]),
            "ft_table": value["gm"] / (2 * math.pi * table_gate), "gate_f": value["gate"],
            "gate_bulk_f": value["gate"] - table_gate}


def simulate_point(point: dict, folder) -> dict:
    sign = 1 if point["device"] == "sg13_hv_nmos" else -1
    run = ngspice.prepare(folder, KIT)
    deck = run / "lookup_point.sp"
    deck.write_text((CASES / "lookup_point.sp").read_text().format(
        model=point["device"], vg=sign * point["vgs"], vd=sign * point["vds"], vb=-sign * point["vsb"],
        w_um=point["w_um"], l_um=point["l_um"], temp=point["temp"]))
    return read_point_log(ngspice.run(deck, KIT), point["w_um"])


def listed_point_rows(pending_text) -> dict:
    """Each listed lookup point and the first figure in percent of its row, or None where it gives none."""
    rows = {}
    for name, text in POINT_ROW.findall(pending_text):
        figure = FIGURE.search(text)
        rows[name] = float(figure.group(1)) if figure else None
    return rows


def judge_point(name: str, error: float, rows: dict) -> str:
    """What is wrong with a point's error and its listing, or nothing."""
    if abs(error) >= POINT_GOAL:
        if name not in rows:
            return f"{name} is {error:+.2f} % off and not listed in signoff/pending"
        if rows[name] is None or f"{rows[name]:.2f}" != f"{abs(error):.2f}":
            return f"{name} is {error:+.2f} % off, and its row in signoff/pending gives {rows[name]} %"
        return ""
    if name in rows:
        return f"{name} is {error:+.2f} % off, under {POINT_GOAL} %, and its row should leave signoff/pending"
    return ""


NAMED_POINTS = load_named_points(CASES / "lookup_points.csv")


@pytest.mark.parametrize("point", NAMED_POINTS, ids=[point["row"] for point in NAMED_POINTS])
def test_point_of_the_second_draw(table, point, tmp_path, capsys):
    simulated = simulate_point(point, tmp_path)
    found = table.point(point["device"], point["l_um"], point["w_um"], point["vgs"], point["vds"], point["vsb"],
                        point["temp"])
    quantity = point["quantity"]
    error = 100 * (found[quantity] / simulated[quantity] - 1)
    with capsys.disabled():
        print(f"\n{point['row']}: {quantity} {found[quantity]:.5g} from the table, {simulated[quantity]:.5g} from "
              f"ngspice, {error:+.2f} %\n  fT of the table against cgg with its two overlaps "
              f"{100 * (found['ft'] / simulated['ft_table'] - 1):+.2f} %, the gate-bulk overlap "
              f"{simulated['gate_bulk_f'] * 1e15:.3f} fF, {100 * simulated['gate_bulk_f'] / simulated['gate_f']:.2f} % "
              "of the whole gate capacitance")
    problem = judge_point(point["row"], error, listed_point_rows((ROOT / "signoff" / "pending").read_text()))
    assert not problem, problem


@pytest.mark.parametrize("error, rows, passes", [
    (2.0, {}, False),
    (-2.0, {}, False),
    (1.99, {}, True),
    (-1.99, {"miss:lookup_x": 1.99}, False),
    (-2.0, {"miss:lookup_x": 2.0}, True),
    (3.24, {"miss:lookup_x": 3.25}, False),
    (3.24, {"miss:lookup_x": None}, False),
])
def test_judge_point_at_the_goal(error, rows, passes):
    assert (judge_point("miss:lookup_x", error, rows) == "") == passes


def test_listed_point_rows_are_read_from_pending():
    text = ("miss:lookup_pmos_id_w   ID/W reads 3.24 % low, 0.38 % with a cubic\n"
            "miss:lookup_nmos_ft     fT reads high\nmiss:off_grid:sg13_hv_nmos:7:gm_gds  5.30 % over\n")
    assert listed_point_rows(text) == {"miss:lookup_pmos_id_w": 3.24, "miss:lookup_nmos_ft": None}


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("# Points of", "# Some"), "its own line"),
    (lambda text: "\n".join(text.splitlines()[:2]) + "\n", "no points"),
    (lambda text: text.replace(",0.929,", ",0.9x9,"), "garbled"),
    (lambda text: text.replace(",id_w,", ",gm,"), "garbled"),
    (lambda text: text.replace(",0.687\n", ",nan\n"), "garbled"),
    (lambda text: text.replace(",0.687\n", "\n"), "columns"),
    (lambda text: text.replace("vds,vsb", "vsb,vds"), "columns"),
])
def test_garbled_named_points_fail(tmp_path, change, message):
    path = tmp_path / "points.csv"
    path.write_text(change((CASES / "lookup_points.csv").read_text()))
    with pytest.raises(ValueError, match=message):
        load_named_points(path)


@pytest.mark.parametrize("log", [
    "ids = 1e-6\ngm = 1e-5\ncgg = 1e-14\ncgsol = 1e-15\ncgdol = 1e-15\n",
    "ids = 1e-6\ngm = 1e-5\ncgg = 1e-14\ncgsol = 1e-15\ncgdol = 1e-15\ngate = nan\n",
    "ids = 1e-6\ngm = 1e-5\ncgg = 1e-14\ncgsol = 1e-15\ncgdol = 1e-15\ngate = 0\n",
    "ids = 1e-6\ngm = x\ncgg = 1e-14\ncgsol = 1e-15\ncgdol = 1e-15\ngate = 1e-14\n",
])
def test_a_point_run_without_a_figure_fails(log):
    with pytest.raises(ValueError, match="no number for"):
        read_point_log(log, 2.0)


def test_a_point_that_ngspice_cannot_run_fails(tmp_path):
    point = dict(NAMED_POINTS[0], device="sg13_hv_nfet")
    with pytest.raises(ngspice.NgspiceError):
        simulate_point(point, tmp_path)
