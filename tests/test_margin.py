"""The phase margin estimated from the drawn cells: its reading of extracted netlists, its routes and its verdict."""

import shutil
import subprocess

import pytest

from turquoise_fold.blocks.fc_ota import margin
from turquoise_fold.kit import get_kit
from turquoise_fold.layout.geometry import Cell, Label, route
from turquoise_fold.layout.magic import cell_tcl

from conftest import CASES

MARGIN = CASES / "margin"


def small_wiring():
    return margin.wiring({"fold_small": MARGIN / "fold_small.spice"}, {"fold_small": ["F1", "F2", "MG"]})


# Extracted netlists

def test_capacitance_by_node_and_coupling_apart():
    found = small_wiring()
    assert found.coupling == {"fold_small": pytest.approx(0.5)}
    assert found.nodes["F1"]["fold_small"] == pytest.approx(2.25 + 1.0)
    assert found.nodes["F2"]["fold_small"] == pytest.approx(3.0)
    assert found.nodes["MG"]["fold_small"] == pytest.approx(1.0 + 4.0)
    assert found.nodes["OUT"] == {}


def test_the_pieces_of_an_rc_extraction_add_up_to_their_net():
    pieces = margin.wiring({"fold_small": MARGIN / "fold_small_rc.spice"}, {"fold_small": ["F1", "F2", "MG"]})
    assert pieces.coupling == {"fold_small": pytest.approx(0.5)}
    for node, cells in small_wiring().nodes.items():
        assert pieces.nodes[node] == pytest.approx(cells)


@pytest.mark.parametrize("case, message", [("missing", "no extracted netlist"), ("garbled", "can't be read"),
                                           ("no_subcircuit", "no subcircuit"), ("negative", "can't be read")])
def test_unreadable_netlists_fail(case, message):
    with pytest.raises(margin.MarginError, match=message):
        margin.wiring({case: MARGIN / f"{case}.spice"}, {})


def test_a_node_without_capacitance_fails():
    with pytest.raises(margin.MarginError, match="no capacitance on OUT"):
        margin.wiring({"fold_small": MARGIN / "fold_small.spice"}, {"fold_small": ["F1", "OUT"]})


# Routes of the floorplan

TRUNKS = {("low", "F1"): (1000, 0, 4000), ("middle", "F1"): (1000, 1000, 2000), ("high", "F1"): (3000, 500, 1500),
          ("low", "MG"): (5000, 0, 1000)}
PLACES = {"low": (0, 0), "middle": (0, 10000), "high": (0, 20000)}


@pytest.mark.parametrize("order", [1, -1])
def test_a_route_runs_between_facing_ends_with_stubs(order):
    found = margin.routes(PLACES, dict(list(TRUNKS.items())[::order]))
    f1 = found["F1"]
    assert (f1.x, f1.low, f1.high) == (1.0, 4.0, 20.5)
    assert f1.length == pytest.approx(16.5 + 2.0)
    assert "MG" not in found


def test_a_cell_off_the_floorplan_fails():
    with pytest.raises(margin.MarginError, match="no place for nowhere"):
        margin.routes(PLACES, {("nowhere", "F1"): (0, 0, 1000), ("low", "F1"): (0, 0, 1000)})


def test_coupling_of_parallel_columns_by_hand():
    first, second = margin.Route(0.0, 0.0, 10.0, 10.0), margin.Route(2.0, 5.0, 30.0, 25.0)
    assert margin.coupling(first, second) == pytest.approx(0.037679 * 5.0 / (2.0 - 0.26 - 0.045))
    assert margin.coupling(second, first) == margin.coupling(first, second)
    assert margin.coupling(first, margin.Route(2.0, 11.0, 20.0, 9.0)) == 0.0
    with pytest.raises(margin.MarginError, match="overlap"):
        margin.coupling(first, margin.Route(0.1, 0.0, 10.0, 10.0))


def magic_capacitors(tmp_path, cell):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    script = cell_tcl(cell, "a test").replace(
        "quit -noprompt", f"extract all\next2spice cthresh 0\next2spice -o {cell.name}.spice\nquit -noprompt")
    (tmp_path / f"{cell.name}.tcl").write_text(script)
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(get_kit("ihp-sg13g2").magicrc),
                    f"{cell.name}.tcl"], cwd=tmp_path, check=True, capture_output=True, timeout=300)
    netlist = tmp_path / f"{cell.name}.spice"
    netlist.write_text(f".subckt {cell.name}\n" + netlist.read_text() + ".ends\n")
    return {frozenset((a, b)): value for a, b, value in margin.read_capacitors(netlist)}


def test_route_capacitance_against_magic(tmp_path):
    """A 100 um Metal3 line alone, and two at 2 um pitch, extracted by Magic with the kit's rules."""
    alone = Cell("route_alone")
    route(alone, [(0, 0), (100000, 0)], "metal3")
    alone.labels.append(Label("A", alone.rects[-1], 1))
    found = magic_capacitors(tmp_path, alone)
    assert found[frozenset(("A", "sub"))] == pytest.approx(100 * margin.ROUTE_FF_PER_UM, rel=0.03)

    pair = Cell("route_pair")
    route(pair, [(0, 0), (100000, 0)], "metal3")
    pair.labels.append(Label("A", pair.rects[-1], 1))
    route(pair, [(0, 2000), (100000, 2000)], "metal3")
    pair.labels.append(Label("B", pair.rects[-1], 2))
    found = magic_capacitors(tmp_path, pair)
    columns = margin.Route(0.0, 0.0, 100.0, 100.0), margin.Route(2.0, 0.0, 100.0, 100.0)
    assert found[frozenset(("A", "B"))] == pytest.approx(margin.coupling(*columns), rel=0.03)


# The estimate and its verdict

def loads(f1):
    return margin.Capacitance({"F1": {"cell": f1}, "F2": {}, "MG": {}, "OUT": {}}, {})


def test_estimate_by_hand():
    routing = {"F1": margin.Route(0.0, 0.0, 10.0, 10.0), "F2": margin.Route(2.0, 0.0, 10.0, 10.0)}
    estimated, added = margin.estimate(70.0, loads(10.0), routing)
    coupling = margin.coupling(routing["F1"], routing["F2"])
    assert added["F1"] == pytest.approx(10.0 + 10 * margin.ROUTE_FF_PER_UM)
    assert added["F1-F2"] == pytest.approx(coupling)
    assert estimated == pytest.approx(70.0 - 0.061 * (added["F1"] + added["F2"]) - 0.12 * coupling)


@pytest.mark.parametrize("f1, meets", [(81.8, True), (82.2, False)])
def test_goal_just_either_side(f1, meets):
    # 70 - 0.061 * 81.97 = 65.0
    estimated, _ = margin.estimate(70.0, loads(f1), {})
    assert abs(estimated - margin.GOAL_DEG) < 0.02
    assert margin.verdict(estimated) is meets


def test_an_estimate_that_is_not_a_number_fails():
    with pytest.raises(margin.MarginError, match="not a number"):
        margin.verdict(float("nan"))


def test_estimate_with_the_designs_own_sensitivities():
    capacitance = margin.Capacitance({"F1": {"a": 10.0}, "F2": {"a": 10.0}, "MG": {"a": 10.0}, "OUT": {}}, {"a": 1.0})
    measured = {"F1": 0.027, "F2": 0.031, "MG": 0.041, "F1-F2": 0.115}
    estimated, _ = margin.estimate(70.0, capacitance, {}, measured)
    assert estimated == pytest.approx(70.0 - (0.27 + 0.31 + 0.41 + 0.115))
    with pytest.raises(margin.MarginError, match="no sensitivity of MG"):
        margin.estimate(70.0, capacitance, {}, {"F1": 0.027, "F2": 0.031, "F1-F2": 0.115})


@pytest.mark.parametrize("estimated, simulated, agrees", [
    (66.0, 66.99, True), (66.99, 66.0, True), (66.0, 67.01, False), (67.01, 66.0, False),
])
def test_agreement_with_the_bench_just_either_side_in_both_orders(estimated, simulated, agrees):
    assert margin.agrees(estimated, simulated) is agrees


def test_agreement_with_a_bench_that_is_not_a_number_fails():
    with pytest.raises(margin.MarginError, match="not a number"):
        margin.agrees(66.0, float("nan"))
