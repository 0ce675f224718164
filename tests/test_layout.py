from collections import defaultdict

import pytest

from conftest import CASES

from turquoise_fold.design import load_design
from turquoise_fold.blocks.fc_ota.cells import CELLS
from turquoise_fold.layout.geometry import Cell, Finger, Island, LayoutError, RowSpec, draw_row

MATCHED = {"fc_pair": [("Q1", "Q2")], "fc_mirror": [("Q7", "Q8"), ("Q9", "Q10")]}


@pytest.fixture(scope="module")
def drawn(design_file):
    design = load_design(design_file)
    return design, {name: build(design) for name, build in CELLS.items()}


@pytest.mark.parametrize("cell, pair", [(c, p) for c, pairs in MATCHED.items() for p in pairs])
def test_common_centroid(drawn, cell, pair):
    _, cells = drawn
    sums = {}
    for device in pair:
        gates = [g.rect for g in cells[cell].gates if g.device == device]
        # doubled centres keep the sums in whole nm
        sums[device] = (len(gates), sum(g.x1 + g.x2 for g in gates), sum(g.y1 + g.y2 for g in gates))
    first, second = pair
    assert sums[first][0] == sums[second][0] > 0
    assert sums[first][1:] == sums[second][1:]


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_every_row_ends_in_a_dummy(drawn, cell):
    _, cells = drawn
    rows = defaultdict(list)
    for gate in cells[cell].gates:
        rows[gate.row].append(gate)
    assert rows
    for gates in rows.values():
        gates.sort(key=lambda gate: gate.rect.x1)
        assert gates[0].device is None and gates[-1].device is None
        assert all(gate.device is not None for gate in gates[1:-1])


def test_pair_gate_area_by_hand():
    cell = CELLS["fc_pair"](load_design(CASES / "design_hand.toml"))
    # Q1: 8 fingers of 5 um by 1 um
    area = sum((g.rect.x2 - g.rect.x1) * (g.rect.y2 - g.rect.y1) for g in cell.gates if g.device == "Q1")
    assert area / 1e6 == pytest.approx(40.0, abs=1e-9)


@pytest.mark.parametrize("cell, device", [("fc_pair", "Q1"), ("fc_pair", "Q2"), ("fc_mirror", "Q7"),
                                          ("fc_mirror", "Q8"), ("fc_mirror", "Q9"), ("fc_mirror", "Q10"),
                                          ("fc_fold", "Q11"), ("fc_fold", "Q3"), ("fc_fold", "Q4"), ("fc_fold", "QB5"),
                                          ("fc_fold", "Q5"), ("fc_fold", "Q6"), ("fc_fold", "QB4")])
def test_gate_area_is_w_times_l(drawn, cell, device):
    design, cells = drawn
    gates = [g.rect for g in cells[cell].gates if g.device == device]
    entry = design.device(device)
    assert len(gates) == entry.units
    assert sum((g.x2 - g.x1) * (g.y2 - g.y1) for g in gates) == entry.w_nm * entry.l_nm
    assert {g.x2 - g.x1 for g in gates} == {entry.l_nm}


def test_ports_are_labelled(drawn):
    _, cells = drawn
    assert {label.text for label in cells["fc_pair"].labels} == {"INP", "INN", "F1", "F2", "TAIL", "VSS"}
    assert {label.text for label in cells["fc_mirror"].labels} == {"MG", "OUT", "VCN", "VSS"}
    assert {label.text for label in cells["fc_fold"].labels} == {"VDD", "VBP", "VCP", "VCN", "F1", "F2", "MG", "OUT"}


def test_buses_that_do_not_fit_are_refused():
    nets = ["A", "B", "A", "C", "A", "D", "A", "E", "A"]
    fingers = [Finger("M", "G")] * 8
    spec = RowSpec("n", 1000, 450, [Island(nets, fingers)], gate_side={"G": "top"})
    with pytest.raises(LayoutError, match="do not fit"):
        draw_row(Cell("narrow"), spec, 0, 0)


def test_off_grid_paint_is_refused():
    with pytest.raises(LayoutError, match="off the 5 nm grid"):
        Cell("grid").paint("metal1", 0, 0, 162, 1000)

