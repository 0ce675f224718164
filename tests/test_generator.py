"""The layout generator for the whole block: wells, arrays of any count, hierarchy, routes and the folding nodes."""

import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter, defaultdict
from dataclasses import replace

import klayout.db as db
import pytest

from turquoise_fold import views
from turquoise_fold.blocks.fc_ota import top
from turquoise_fold.blocks.fc_ota.cells import CELLS, PORTS
from turquoise_fold.blocks.fc_ota.floorplan import ALIGN, CELL_GAP, STACK, TIERS, floorplan, gap_heights
from turquoise_fold.checks.nets import Nets, facing_runs
from turquoise_fold.design import load_design
from turquoise_fold.families import FamilyError, four_rows
from turquoise_fold.kit import get_kit
from turquoise_fold.layout import rules
from turquoise_fold.layout.arrays import array_order, family_rows, single_row, trunks
from turquoise_fold.layout.arrays import stack as _stack
from turquoise_fold.layout.geometry import Cell, LayoutError, draw_ring, draw_trunks, route, via
from turquoise_fold.layout.magic import cell_tcl

from conftest import ROOT


KIT = get_kit("ihp-sg13g2")
# Any F1 and F2 on one metal must leave room for a line of another net between them: two spaces and a line
TRACK_NM = 2 * rules.METAL_SPACE + rules.LINE


def build(cells, folder):
    """Magic Tcl of each cell run in order in one folder, as `make gds` does; returns each GDS."""
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for cell in cells:
        (folder / f"{cell.name}.tcl").write_text(cell_tcl(cell, "a test"))
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(KIT.magicrc), f"{cell.name}.tcl"],
                       cwd=folder, check=True, capture_output=True, timeout=300)
        paths[cell.name] = folder / f"{cell.name}.gds"
        assert paths[cell.name].stat().st_size > 0
    return paths


def kit_drc(gds, topcell, run_dir) -> Counter:
    """Markers of the kit's KLayout deck, density rules aside, by rule."""
    script = KIT.root / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    done = subprocess.run([sys.executable, str(script), f"--path={gds}", f"--run_dir={run_dir}",
                           f"--topcell={topcell}", "--no_density"], capture_output=True, text=True, timeout=900)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    reports = list(run_dir.glob("*_full.lyrdb"))
    assert reports, done.stdout[-2000:]
    root = ElementTree.parse(reports[0]).getroot()
    return Counter(item.findtext("category").strip("'") for item in root.iter("item"))


@pytest.fixture(scope="module")
def design(design_file):
    return load_design(design_file)


@pytest.fixture(scope="module")
def drawn_cells(design, tmp_path_factory):
    """The committed design's cells, built with Magic."""
    return build([build_cell(design) for build_cell in CELLS.values()], tmp_path_factory.mktemp("gds"))


# Wells and their ties

def test_a_tie_ring_around_a_well_passes_the_kits_drc(tmp_path, design):
    """Design review L3: an n-well with its N+ ring, then a P+ ring that keeps NW.f1 from the well."""
    cell = Cell("well_ring")
    _stack(cell, [single_row(design, "QB4", "VCP", "VDD", "VCP", gate_side={"VCP": "top"}, strap_down={"VDD"})])
    draw_trunks(cell, ["VCP"], ["VCP"])
    draw_ring(cell, "p", 700, "VDD", ["VCP", "VDD"])
    draw_ring(cell, "n", 700, "VSS", ["VCP", "VDD", "VSS"])
    gds = build([cell], tmp_path / "gds")["well_ring"]
    assert kit_drc(gds, "well_ring", tmp_path / "drc") == Counter()


def test_single_finger_keeps_the_metal1_area(design):
    cell = Cell("single")
    _stack(cell, [single_row(design, "QB4", "VCP", "VDD", "VCP", gate_side={"VCP": "top"})])
    metal = [rect for rect in cell.rects if rect.layer == "metal1"]
    assert min((r.x2 - r.x1) * (r.y2 - r.y1) for r in metal) >= rules.M1_AREA


# Arrays of any count

def test_arrays_refuse_a_count_they_cannot_centre(design):
    odd = dict(design.devices, QB3=replace(design.device("QB3"), units=1, w_nm=design.device("QB3").unit_w_nm))
    with pytest.raises(LayoutError, match="can't be drawn: QB3 has 1 units"):
        array_order(replace(design, devices=odd), ("QB1", "QB2", "QB3", "QT"))


@pytest.mark.parametrize("change", [dict(l_nm=2000), dict(model="sg13_hv_nmos"), dict(w_nm=16 * 3000, units=16)])
def test_arrays_refuse_members_that_differ(design, change):
    mixed = dict(design.devices, Q3=replace(design.device("Q3"), **change))
    with pytest.raises(LayoutError, match="mixes devices of different model, L or unit width"):
        array_order(replace(design, devices=mixed), ("Q11", "Q3", "Q4", "QB5"))


def centroids(fingers, gate):
    """Each member's centroid and finger count, the member named by its terminal other than the shared source."""
    mine = [finger for finger in fingers if finger.gate == gate]
    terminals = Counter(net for finger in mine for net in {finger.source, finger.drain})
    common, count = terminals.most_common(1)[0]
    assert count == len(mine), "the array's fingers share no source"
    places = defaultdict(list)
    for finger in mine:
        member = finger.drain if finger.source == common else finger.source
        places[member].append((finger.x, finger.y))
    return {member: (sum(x for x, _ in spots) / len(spots), sum(y for _, y in spots) / len(spots), len(spots))
            for member, spots in places.items()}


def one_centroid(found) -> bool:
    xs, ys = {round(c[0]) for c in found.values()}, {round(c[1]) for c in found.values()}
    return max(xs) - min(xs) <= 1 and max(ys) - min(ys) <= 1


def test_vbp_family_shares_one_centroid_in_the_gds(drawn_cells, design):
    found = centroids(Nets(drawn_cells["fc_fold"]).fingers(), "VBP")
    counts = {net: found[net][2] for net in found}
    assert counts == {"VBP": design.device("Q11").units, "F1": design.device("Q3").units,
                      "F2": design.device("Q4").units, "VCN": design.device("QB5").units}
    assert one_centroid(found)


VBP_FAMILY = (("Q11", "Q3", "Q4", "QB5"), "VBP", "VDD", {"Q11": "VBP", "Q3": "F1", "Q4": "F2", "QB5": "VCN"})
VBN_FAMILY = (("QB1", "QB2", "QB3", "QT"), "VBN", "VSS", {"QB1": "VBN", "QB2": "VBP", "QB3": "VCP", "QT": "TAIL"})


def resized(design, **units):
    """The design with members at other unit counts, each unit as wide as before."""
    devices = dict(design.devices)
    for name, count in units.items():
        device = design.device(name)
        devices[name] = replace(device, units=count, w_nm=count * device.unit_w_nm)
    return replace(design, devices=devices)


def family_cell(design, family, polarity, rail, name, rows=2):
    """One family in two or four rows with its trunks and ring, as fc_fold and fc_bias draw it."""
    members, gate, source, drains = family
    diodes = {gate} if polarity == "n" else set()   # fc_bias ties QB1's drains to its gate bar
    upper = dict(gate_side={gate: "top"}, diodes=diodes, bus_order=(source,))
    rows = family_rows(design, members, gate, source, drains, dict(upper, strap_down={source}),
                       *[upper] * (rows - 1))
    cell = Cell(name)
    _stack(cell, rows)
    nets = [gate] + sorted(set(drains.values()) - {gate}) + [source]
    draw_trunks(cell, nets, nets)
    draw_ring(cell, polarity, 700, rail, nets)
    return cell


@pytest.mark.parametrize("family, polarity, counts, rows", [
    (VBP_FAMILY, "p", {}, 2),
    (VBP_FAMILY, "p", {"Q11": 2}, 2),       # the fault q11_half_width: Q11 and QB5 each one finger a row
    (VBN_FAMILY, "n", {}, 2),
    (VBN_FAMILY, "n", {}, 4),               # fc_bias: rows of 8 and 7 units, QB2 and QB3 single fingers
    (VBN_FAMILY, "n", {"QB3": 4}, 4),       # four rows of 8 units, QB2 and QB3 single fingers in both pairs
    (VBN_FAMILY, "n", {"QB2": 8, "QT": 18}, 4),   # QB3 and QT single fingers in the outer rows only
])
def test_family_shares_one_centroid_in_x_and_y(tmp_path, design, family, polarity, counts, rows):
    """Design review V4: at the sized counts and at others, every member's centroid is the array's."""
    chosen = resized(design, **counts)
    members, gate, source, drains = family
    cell = family_cell(chosen, family, polarity, source, "family", rows)
    found = centroids(Nets(build([cell], tmp_path)["family"]).fingers(), gate)
    assert {net: found[net][2] for net in found} == {drains[name]: chosen.device(name).units for name in members}
    assert one_centroid(found)
    assert len({gate.rect.y1 for gate in cell.gates}) == rows


def test_two_rows_refuse_a_third_single_finger(design):
    """Q3 at 14 units has 7 fingers a row, a third single beside Q11's and QB5's, and no end is left for it."""
    with pytest.raises(LayoutError, match="can't be centred: Q11, Q3, QB5"):
        family_cell(resized(design, Q11=2, Q3=14), VBP_FAMILY, "p", "VDD", "family")


def test_two_rows_refuse_an_odd_count(design):
    with pytest.raises(LayoutError, match="QB5 has 3 units"):
        family_cell(resized(design, QB5=3), VBP_FAMILY, "p", "VDD", "family")


def test_four_rows_refuse_an_odd_count(design):
    with pytest.raises(LayoutError, match="QB3 has 3 units"):
        family_cell(resized(design, QB3=3), VBN_FAMILY, "n", "VSS", "family", rows=4)


def test_four_rows_refuse_a_diode_that_would_take_a_single_finger(design):
    """QB1 at 2 units has one finger in a row of one pair, which must end the row, where its diode can't lie."""
    with pytest.raises(LayoutError, match="QB1:QB2:QB3:QT at 2:4:2:20 units can't be centred in four rows: "
                                          ".* with QB1 in pairs"):
        family_cell(resized(design, QB1=2), VBN_FAMILY, "n", "VSS", "family", rows=4)


@pytest.mark.parametrize("length, refused", [(2005, True), (2010, False)])
def test_four_rows_refuse_a_shift_off_the_grid(design, length, refused):
    """Rows of 8 and 7 units are centred by half a finger pitch, 380 nm and L, which must lie on the 5 nm grid."""
    devices = dict(design.devices)
    for name in VBN_FAMILY[0]:
        devices[name] = replace(design.device(name), l_nm=length)
    longer = replace(design, devices=devices)
    if refused:
        with pytest.raises(LayoutError, match="can't be centred on the 5 nm grid"):
            family_cell(longer, VBN_FAMILY, "n", "VSS", "family", rows=4)
    else:
        cell = family_cell(longer, VBN_FAMILY, "n", "VSS", "family", rows=4)
        lefts = sorted({min(gate.rect.x1 for gate in cell.gates if gate.row == row) for row in range(4)})
        assert lefts[1] - lefts[0] == (380 + length) // 2


def test_family_rows_refuse_three_rows(design):
    members, gate, source, drains = VBN_FAMILY
    row = dict(gate_side={gate: "top"})
    with pytest.raises(LayoutError, match="two or four rows, not 3"):
        family_rows(design, members, gate, source, drains, row, row, row)


def test_four_rows_refuse_five_single_fingers():
    """Five members of one finger a row need five row ends, and the two pairs of rows offer four."""
    with pytest.raises(FamilyError, match="can't be centred in four rows"):
        four_rows({name: 2 for name in "ABCDE"})
    assert [len(row) for row in four_rows({name: 2 for name in "ABCD"})] == [2, 2]


def test_four_rows_refuse_empty_inner_rows():
    with pytest.raises(FamilyError, match="inner rows would be empty"):
        four_rows({"A": 2})
    assert four_rows({"A": 2, "B": 2}) == ([("B", 1)], [("A", 1)])


def test_four_rows_share_each_member_whatever_the_order():
    """The least departure from the rows' lengths picks one share per member, listed either way round."""
    counts = {"QB1": 4, "QB2": 4, "QB3": 2, "QT": 20}
    shares = []
    for order in (list(counts), list(counts)[::-1]):
        outer, inner = four_rows({name: counts[name] for name in order}, {"QB1"})
        shares.append([{name: sum(n for member, n in row if member == name) for name in counts}
                       for row in (outer, inner)])
    assert shares[0] == shares[1] == [{"QB1": 0, "QB2": 1, "QB3": 1, "QT": 6}, {"QB1": 2, "QB2": 1, "QB3": 0, "QT": 4}]


def test_bias_cell_holds_the_vbn_family_and_the_vcn_diode(drawn_cells, design):
    fingers = Nets(drawn_cells["fc_bias"]).fingers()
    found = centroids([finger for finger in fingers if finger.source != finger.drain], "VBN")
    assert {net: found[net][2] for net in found} == {"VBN": 4, "VBP": 4, "VCP": 2, "TAIL": 20}
    assert one_centroid(found)
    assert len({finger.y for finger in fingers if finger.gate == "VBN"}) == 4
    diode = [finger for finger in fingers if finger.gate == "VCN" and finger.source != finger.drain]
    assert len(diode) == design.device("QB6").units
    assert {finger.source, finger.drain} == {"VSS", "VCN"} if (finger := diode[0]) else False


# Dummies

@pytest.mark.parametrize("cell, rail", [("fc_pair", "VSS"), ("fc_mirror", "VSS"), ("fc_fold", "VDD"),
                                        ("fc_bias", "VSS"), ("fc_clamp", "VSS")])
def test_every_dummy_has_its_gate_on_the_rail(drawn_cells, design, cell, rail):
    """A dummy's source and drain are one strip's net; its gate is VSS under NMOS and VDD under PMOS."""
    nets = Nets(drawn_cells[cell])
    dummies = [finger for finger in nets.fingers() if finger.source == finger.drain]
    drawn = CELLS[cell](design)
    assert len(dummies) == len(drawn.dummies) == sum(1 for gate in drawn.gates if gate.device is None)
    # The ring's bottom side, at the middle of the cell
    x1, y1, x2, _ = drawn.bbox({"metal1"})
    ring = nets.net_at("metal1", (x1 + x2) // 2, y1 + rules.RING_METAL // 2)
    assert {finger.gate for finger in dummies} == {ring}
    assert ring == rail or ring.startswith("#")
    # Inner nets such as S7 carry no label in the GDS
    found = sorted(finger.source if finger.source == ring or not finger.source.startswith("#") else "inner"
                   for finger in dummies)
    expected = sorted(ring if dummy.source == rail else dummy.source if dummy.source in PORTS[cell] else "inner"
                      for dummy in drawn.dummies)
    assert found == expected


def test_a_diode_that_ends_a_row_is_refused(design):
    """The end dummy's tie runs over the outer strip, which a diode's Metal1 would short to the rail."""
    rows = family_rows(resized(design, QB1=2, QB3=4), *VBN_FAMILY,
                       dict(gate_side={"VBN": "top"}, strap_down={"VSS"}, diodes={"VBN"}),
                       dict(gate_side={"VBN": "top"}, diodes={"VBN"}))
    with pytest.raises(LayoutError, match="the diode VBN can't end a row"):
        _stack(Cell("diode"), rows)


def test_clamps_lie_between_the_folding_nodes(drawn_cells):
    """Design review P1: F1, Q12, VBP, Q13, F2 from left to right, VBP between the folding nodes."""
    clamps = sorted((finger for finger in Nets(drawn_cells["fc_clamp"]).fingers() if finger.gate == "VBP"),
                    key=lambda finger: finger.x)
    assert [{finger.source, finger.drain} for finger in clamps] == [{"F1", "VBP"}, {"VBP", "F2"}]


def test_floorplan_lines_up_the_trunks_and_keeps_the_gaps(design):
    cells = {name: build_cell(design) for name, build_cell in CELLS.items()}
    places = floorplan(cells)
    for name, net, under in ALIGN[1:]:
        assert trunks(cells[name])[net][0] + places[name][0] == trunks(cells[under])[net][0] + places[under][0]
    assert trunks(cells["fc_fold"])["F2"][0] + places["fc_fold"][0] == trunks(cells["fc_pair"])["F2"][0]
    boxes = {name: [a + b for a, b in zip(cells[name].bbox(), places[name] * 2)] for name in STACK}
    heights = gap_heights()
    for index, (below, above) in enumerate(zip(TIERS, TIERS[1:]), start=1):
        assert min(boxes[name][1] for name in above) - max(boxes[name][3] for name in below) == heights[index]
        assert heights[index] >= CELL_GAP
        assert len({boxes[name][1] for name in above}) == 1
    for tier in TIERS:
        for left, right in zip(tier, tier[1:]):
            assert boxes[right][0] - boxes[left][2] == CELL_GAP


@pytest.mark.xfail(strict=True, reason="miss:block_fill in signoff/pending: fc_bias in four rows is 6.19 um taller, "
                                      "and the cells fill 65.6 % of the block's box")
def test_the_cells_fill_two_thirds_of_the_block(design):
    """Issue 22's floor for the block's fill, from the cells' boxes."""
    block = top.fc_ota(design)
    x1, y1, x2, y2 = block.bbox()
    cells = sum((c[2] - c[0]) * (c[3] - c[1]) for c in (p.cell.bbox() for p in block.instances))
    assert cells * 3 >= 2 * (x2 - x1) * (y2 - y1)


# Hierarchy and routes

def test_moving_a_cell_moves_all_it_holds(design):
    inner = Cell("inner")
    inner.paint("metal1", 0, 0, 1000, 1000)
    holder = Cell("holder")
    holder.place(inner, 5000, 7000)
    holder.paint("metal2", 0, 0, 500, 500)
    holder.straps.append((100, 200, "down"))
    assert holder.bbox() == (0, 0, 6000, 8000)
    holder.move(-1000, 2000)
    assert holder.bbox() == (-1000, 2000, 5000, 10000)
    assert (holder.instances[0].x, holder.instances[0].y) == (4000, 9000)
    assert holder.straps == [(-900, 2200, "down")]


def test_instances_land_where_they_are_placed(tmp_path):
    inner = Cell("inner_cell")
    inner.paint("metal1", 0, 0, 1000, 1000)
    holder = Cell("holder_cell")
    holder.place(inner, 5000, 7000)
    holder.place(inner, 20000, 3000)
    gds = build([inner, holder], tmp_path)["holder_cell"]
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("holder_cell")
    assert sorted((i.cell.name, i.trans.disp.x, i.trans.disp.y) for i in top.each_inst()) == [
        ("inner_cell", 5000, 7000), ("inner_cell", 20000, 3000)]


def test_routes_and_vias():
    cell = Cell("routes")
    route(cell, [(0, 0), (2000, 0), (2000, 3000)], "metal2")
    via(cell, 2000, 3000, "metal1", "metal3")
    layers = Counter(rect.layer for rect in cell.rects)
    assert layers == Counter({"metal2": 3, "via1": 1, "via2": 1, "metal1": 1, "metal3": 1})
    assert cell.bbox({"metal2"}) == (-130, -130, 2150, 3150)
    with pytest.raises(LayoutError, match="neither x nor y"):
        route(cell, [(0, 0), (100, 100)], "metal1")
    with pytest.raises(LayoutError, match="not topmetal1"):
        route(cell, [(0, 0), (100, 0)], "topmetal1")
    with pytest.raises(LayoutError, match="lower metal to a higher"):
        via(cell, 0, 0, "metal3", "metal1")


# The folding nodes never run side by side

@pytest.mark.parametrize("case, runs", [("folding_close", 1), ("folding_track", 0), ("folding_shielded", 0)])
def test_facing_runs_at_a_track(cases, case, runs):
    found = facing_runs(Nets(cases[case]), "F1", "F2", "metal2", TRACK_NM)
    assert len(found) == runs
    if runs:
        assert found[0][0] == 675 and found[0][1] == 3000


@pytest.mark.parametrize("cell", ["fc_pair", "fc_fold", "fc_clamp"])
@pytest.mark.parametrize("layer", ["metal1", "metal2", "metal3"])
def test_f1_and_f2_never_run_side_by_side(drawn_cells, cell, layer):
    """Design review L4 and P2: every F1-F2 run of a cell leaves room for a line between them."""
    assert facing_runs(Nets(drawn_cells[cell]), "F1", "F2", layer, TRACK_NM) == []


# The top cell

def test_top_cell_pins_at_its_edge_and_probes(design):
    block = top.fc_ota(design)
    x1, _, _, _ = block.bbox()
    pins = {label.text: label for label in block.labels if label.port}
    assert sorted(pins) == sorted(top.PINS)
    assert [pins[name].port for name in top.PINS] == list(range(1, 7))
    assert all(label.rect.layer == "metal2" and label.rect.x1 == x1 for label in pins.values())
    probes = {label.text: label.rect.layer for label in block.labels if not label.port}
    assert probes == {name: "metal3" for name in top.PROBES}
    assert {placement.cell.name for placement in block.instances} == set(STACK)


def test_a_gap_that_cannot_hold_its_stubs_is_refused(design, monkeypatch):
    """The floorplan sizes the gaps from cells.EXITS, so a stub added after it was made has no room."""
    heights = gap_heights()
    monkeypatch.setattr(top, "EXITS", top.EXITS + [("fc_mirror", "S7", "up", "pin")])
    monkeypatch.setattr("turquoise_fold.blocks.fc_ota.floorplan.gap_heights", lambda: heights)
    with pytest.raises(LayoutError, match="gap below fc_fold, fc_clamp can't hold"):
        top.fc_ota(design)


@pytest.fixture(scope="module")
def drawn_block(design, tmp_path_factory):
    """The committed design's block, its cells and top cell built with Magic."""
    cells = [CELLS[name](design) for name in STACK]
    return build(cells + [top.fc_ota(design)], tmp_path_factory.mktemp("block"))["fc_ota"]


def test_f1_and_f2_never_run_side_by_side_in_the_block(drawn_block):
    """The clamps' stubs run beside each other in the gap under fc_fold with VBP between them."""
    for layer in ("metal1", "metal2", "metal3"):
        assert facing_runs(Nets(drawn_block), "F1", "F2", layer, TRACK_NM) == []


def test_the_committed_lef_covers_the_blocks_layout(drawn_block):
    """The LEF's SIZE holds every drawn layer, the thick-oxide marker that Magic doesn't hold included."""
    outline = views.gds_outline(drawn_block)
    assert views.outline_problems((ROOT / "views" / "fc_ota.lef").read_text(), outline) == []
    layout = db.Layout()
    layout.read(str(drawn_block))
    assert layout.top_cells()[0].dbbox().right == pytest.approx(outline[2])
