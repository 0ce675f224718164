import math
import tomllib

import pytest

from turquoise_fold import operating, predict
from turquoise_fold.cli import _capacitance, main
from turquoise_fold.design import load_design
from turquoise_fold.kit import get_kit
from turquoise_fold.predict import Row, parse_figures
from turquoise_fold.blocks.fc_ota.check import compare
from turquoise_fold.blocks.fc_ota.devices import DEVICES, FAMILIES
from turquoise_fold.blocks.fc_ota.network import headrooms
from turquoise_fold.blocks.fc_ota.size import check_drawable
from turquoise_fold.blocks.fc_ota.spec import load_spec
from turquoise_fold.families import FamilyError, centrable_counts, centred_pairs
from turquoise_fold.operating import Bias, Device, SizingError, greatest, least, least_room

from conftest import CASES, ROOT


@pytest.fixture(scope="module")
def committed():
    return tomllib.loads((ROOT / "design" / "fc_ota.toml").read_text())


# Tolerances of the prediction check, just inside and just past on both sides

@pytest.mark.parametrize("kind, tolerance, simulated, inside, outside", [
    ("db", 3.0, 70.0, [72.99, 67.01], [73.01, 66.99]),
    ("relative", 0.20, 50.0, [59.99, 40.01], [60.01, 39.99]),
    ("relative", 0.15, 1e-4, [1.1499e-4, 0.8501e-4], [1.1501e-4, 0.8499e-4]),
    ("volts", 0.050, 0.9, [0.9499, 0.8501], [0.9501, 0.8499]),
    ("degrees", 1.0, 65.0, [65.99, 64.01], [66.01, 63.99]),
])
def test_tolerance_edges(kind, tolerance, simulated, inside, outside):
    for predicted in inside:
        assert not Row("x", predicted, simulated, kind, tolerance).judge().miss
    for predicted in outside:
        assert Row("x", predicted, simulated, kind, tolerance).judge().miss


@pytest.mark.parametrize("predicted, simulated", [
    (70.0, float("nan")), (float("nan"), 70.0), (70.0, None), (None, 70.0), (70.0, "failed"), (70.0, float("inf")),
])
def test_nan_absent_or_garbled_figure_is_a_miss(predicted, simulated):
    assert Row("dc_gain_db", predicted, simulated, "db", 3.0).judge().miss


def test_absent_figures_are_misses_in_the_check():
    predicted = {"dc_gain_db": 80.0, "ugf_mhz": 50.0, "slew_vus": 40.0}
    for name in DEVICES:
        predicted[f"gm_{name}"] = 1e-4
        predicted[f"vgs_{name}"] = 0.8
    rows = compare(predicted, {"dc_gain_db": 80.0})
    missed = {row.name for row in rows if row.miss}
    assert "dc_gain_db" not in missed
    assert {"ugf_mhz", "pm_deg_ff_m40", "rise_vus", "fall_vus", "gm_Q1", "vgs_QB6", "headroom_Q3",
            "node_VCP"} <= missed
    assert "gm_Q12" not in {row.name for row in rows} and "headroom_Q12" not in {row.name for row in rows}
    assert "vgs_Q12" in missed


def test_the_phase_margin_is_held_against_the_loop_at_ff_and_minus_40():
    """The typical loop's margin is printed beside the check, never compared with the prediction."""
    for margin, typical, missed in ((63.9, 65.0, True), (65.0, 63.9, False), (66.1, 65.0, True)):
        rows = {row.name: row for row in compare({"pm_deg": 65.0}, {"pm_deg": typical, "pm_deg_margin": margin})}
        assert bool(rows["pm_deg_ff_m40"].miss) == missed, (margin, typical)


def test_parse_figures_of_a_failed_measure():
    log = "dc_gain_db          =  7.9e+01\nugf_mhz = nan\npm_deg = failed\nError: measure ugf_hz failed\n"
    figures = parse_figures(log, ["dc_gain_db", "ugf_mhz", "pm_deg", "rise_vus"])
    assert figures["dc_gain_db"] == 79.0
    assert math.isnan(figures["ugf_mhz"])
    assert figures["pm_deg"] == "failed"
    assert "rise_vus" not in figures


@pytest.fixture(scope="module")
def spec():
    return load_spec(ROOT / "specs" / "fc_ota.toml")


def test_slew_prediction_by_hand(committed, spec):
    # I3 from the specification over the 1 pF load; the mirrors' own currents and the output's parasitics
    # move the prediction by a few percent
    by_hand = spec.fold / spec.cl / 1e6
    assert by_hand == pytest.approx(40.0)
    assert committed["prediction"]["slew_vus_typ_27"] == pytest.approx(by_hand, rel=0.10)


def test_supply_prediction_counts_the_tail_once(committed, spec):
    # I3 + I4 with the tail inside them, IREF, Q11 and the VCP and VCN branches
    by_hand = (2 * spec.fold + 2 * spec.iref + 2 * spec.branch) * 1e6
    assert by_hand == pytest.approx(110.0)
    assert committed["prediction"]["supply_ua"] == pytest.approx(by_hand, rel=0.10)


def test_committed_design_is_complete(spec):
    design = load_design(ROOT / "design" / "fc_ota.toml")
    assert set(design.devices) == set(DEVICES)
    # Unit counts in the specification's current ratios, with one unit width in each family
    assert design.device("Q3").units == round(spec.fold / spec.iref) * design.device("Q11").units
    assert design.device("QT").units == round(spec.tail / spec.iref) * design.device("QB1").units
    assert design.device("QB3").units * spec.iref == design.device("QB1").units * spec.branch
    for members in FAMILIES.values():
        units = {design.device(name).unit_w_nm for name in members}
        lengths = {design.device(name).l_nm for name in members}
        assert len(units) == 1 and len(lengths) == 1, members
        centred_pairs({name: design.device(name).units for name in members})


def test_hot_ugf_prediction_against_ngspice(tmp_path, committed):
    """The loop bench at ss and 125 C on the committed cells against the sizing's hot UGF."""
    kit = get_kit("ihp-sg13g2")
    from turquoise_fold import ngspice
    run = ngspice.prepare(tmp_path / "loop", kit)
    cells = [str(path) for path in sorted((ROOT / "cells").glob("*.spice"))]
    deck = run / "loop.sp"
    deck.write_text(predict.bench_deck((ROOT / "benches" / "loop.sp").read_text(), cells, "ss", 125.0))
    figures = parse_figures(ngspice.run(deck, kit, strict=False), ["ugf_mhz", "dc_gain_db"])
    predicted = committed["prediction"]["ugf_mhz_ss_125"]
    assert figures["ugf_mhz"] == pytest.approx(predicted, rel=0.20)


@pytest.mark.parametrize("text, message", [
    ("kit = 'ihp-sg13g2'\n", "lack currents.iref_ua"),
    ("kit = 'nokit'\n", "nokit"),
    ("vdd = [\n", "not valid TOML"),
])
def test_bad_spec_is_refused(tmp_path, text, message):
    path = tmp_path / "spec.toml"
    path.write_text(text)
    with pytest.raises(Exception, match=message):
        load_spec(path)


def test_spec_with_fold_above_tail_is_refused(tmp_path):
    text = (ROOT / "specs" / "fc_ota.toml").read_text().replace("fold_ua = 40.0", "fold_ua = 50.0")
    path = tmp_path / "spec.toml"
    path.write_text(text)
    with pytest.raises(SizingError, match="clamps never conduct"):
        load_spec(path)


def test_pin_of_an_unknown_device_is_refused(tmp_path):
    path = tmp_path / "spec.toml"
    path.write_text((ROOT / "specs" / "fc_ota.toml").read_text() + "\n[device.Q99]\nl_um = 1.0\n")
    with pytest.raises(SizingError, match="Q99"):
        load_spec(path)


def test_size_without_tables_fails(tmp_path, capsys):
    assert main(["size", "ota", "--lut", str(tmp_path / "none"), "--out", str(tmp_path / "design")]) == 1
    assert "no device tables" in capsys.readouterr().err
    assert not (tmp_path / "design").exists()


def test_load_capacitance():
    assert _capacitance("1p") == 1.0
    assert _capacitance("500f") == 0.5
    for bad in ("one", "-1p", "0p"):
        with pytest.raises(Exception):
            _capacitance(bad)


def test_a_loop_that_does_not_settle_is_an_error():
    from turquoise_fold.operating import settle
    assert settle(lambda x: 0.5 * x + 1.0, 0.0, "a test loop", ("typ", 27.0)) == pytest.approx(2.0, abs=1e-5)
    with pytest.raises(SizingError, match="a test loop did not settle at typ and 27 C"):
        settle(lambda x: 2.0 * x + 1.0, 0.0, "a test loop", ("typ", 27.0), damping=1.0)


# Families, pins and drawable devices

def spec_with(tmp_path, extra):
    path = tmp_path / "spec.toml"
    path.write_text((ROOT / "specs" / "fc_ota.toml").read_text() + extra)
    return path


@pytest.mark.parametrize("extra, message", [
    ("\n[device.QT]\nl_um = 1.0\n", "QT, which takes the model, L and unit width of QB1 in QB1:QB2:QB3:QT"),
    ("\n[device.Q3]\nw_um = 30.0\n", "Q3, which takes the model, L and unit width of Q11 in Q11:Q3:Q4:QB5"),
    ("\n[device.Q13]\nw_um = 2.0\n", "Q13, which takes the model, L and unit width of Q12"),
    ("\n[device.Q10]\ngm_id = 10.0\n", "pin Q9 instead"),
])
def test_pin_on_a_family_member_is_refused(tmp_path, extra, message):
    with pytest.raises(SizingError, match=message):
        load_spec(spec_with(tmp_path, extra))


def test_pin_on_a_reference_is_taken(tmp_path):
    spec = load_spec(spec_with(tmp_path, "\n[device.QB1]\nl_um = 1.0\n"))
    assert spec.pins["QB1"] == {"l_um": 1.0}


def test_width_pin_below_the_floor_is_refused_and_at_it_taken(tmp_path):
    below = (ROOT / "specs" / "fc_ota.toml").read_text().replace("[device.Q12]\nw_um = 2.0", "[device.Q12]\nw_um = 1.995")
    path = tmp_path / "below.toml"
    path.write_text(below)
    with pytest.raises(SizingError, match="W = 1.995 um on Q12, below the unit floor of 2.0 um"):
        load_spec(path)
    assert load_spec(ROOT / "specs" / "fc_ota.toml").pins["Q12"]["w_um"] == 2.0


def test_size_refuses_a_narrow_pin_and_writes_nothing(tmp_path, capsys):
    path = tmp_path / "spec.toml"
    path.write_text((ROOT / "specs" / "fc_ota.toml").read_text().replace("[device.Q12]\nw_um = 2.0", "[device.Q12]\nw_um = 1.995"))
    out = tmp_path / "design"
    assert main(["size", "ota", "--spec", str(path), "--out", str(out), "--lut", str(tmp_path / "none")]) == 1
    assert "below the unit floor" in capsys.readouterr().err
    assert not out.exists()


def drawn(units_um, count=1, l_um=1.0):
    """Every device of the OTA at one unit width and L, with one device changed by the test."""
    return {name: Device(name, l_um, round(units_um * count, 6), count) for name in DEVICES}


@pytest.mark.parametrize("unit_um, message", [(1.995, "below the unit floor"), (5.005, "above the unit ceiling"),
                                               (2.0025, "off the 5 nm grid")])
def test_undrawable_units_are_refused(unit_um, message):
    spec = load_spec(ROOT / "specs" / "fc_ota.toml")
    devices = drawn(3.0)
    devices["QB6"] = Device("QB6", 1.0, unit_um, 1)
    with pytest.raises(SizingError, match=f"QB6 has units of .* um, {message}"):
        check_drawable(devices, spec, [0.5, 1.0, 2.0])


@pytest.mark.parametrize("unit_um", [2.0, 5.0])
def test_units_at_the_floor_and_ceiling_are_drawable(unit_um):
    check_drawable(drawn(unit_um, 4), load_spec(ROOT / "specs" / "fc_ota.toml"), [1.0])


def test_a_length_off_the_tables_is_refused():
    devices = drawn(3.0)
    devices["Q5"] = Device("Q5", 1.5, 3.0, 1)
    with pytest.raises(SizingError, match="Q5 has L = 1.5 um, which is not a length of the tables"):
        check_drawable(devices, load_spec(ROOT / "specs" / "fc_ota.toml"), [0.5, 1.0, 2.0])


def test_a_family_member_off_its_reference_is_refused():
    devices = drawn(3.0, 2)
    devices["QT"] = Device("QT", 1.0, 8.0, 2)
    with pytest.raises(SizingError, match="QT differs from QB1 in L or unit width"):
        check_drawable(devices, load_spec(ROOT / "specs" / "fc_ota.toml"), [1.0])


@pytest.mark.parametrize("counts", [{"Q11": 4, "Q3": 16, "Q4": 16, "QB5": 2}, {"QB1": 4, "QB2": 4, "QB3": 2, "QT": 20},
                                    {"Q7": 4, "Q8": 4}])
def test_family_counts_are_centred(counts):
    order = centred_pairs(counts)
    assert order == order[::-1]
    for name, count in counts.items():
        places = [index for index, member in enumerate(order) if member == name]
        assert 2 * len(places) == count
        assert sum(places) * 2 == len(places) * (len(order) - 1)


@pytest.mark.parametrize("counts, message", [
    ({"QB1": 2, "QB2": 2, "QB3": 1, "QT": 10}, "QB3 has 1 units"),
    ({"Q7": 2, "Q8": 2}, "can't be centred: Q7, Q8 each have an odd number of finger pairs"),
    ({"QB1": 2, "QB2": 2, "QB3": 2, "QT": 10}, "can't be centred"),
])
def test_counts_that_cannot_be_centred_are_refused(counts, message):
    with pytest.raises(FamilyError, match=message):
        centred_pairs(counts)


def test_vbn_family_in_the_specification_ratios():
    # 10:10:5:50 uA; the single QB3 unit of 2:2:1:10 can't be centred, so the counts double
    counts = next(centrable_counts({"QB1": 1.0, "QB2": 1.0, "QB3": 0.5, "QT": 5.0}))
    assert counts == {"QB1": 4, "QB2": 4, "QB3": 2, "QT": 20}


@pytest.mark.parametrize("values, key", [({"a": 1.0, "b": 2.0}, "a"), ({"a": 2.0, "b": 1.0}, "b")])
def test_least_and_greatest_in_both_orders(values, key):
    assert least(values) == (key, values[key])
    other = next(k for k in values if k != key)
    assert greatest(values) == (other, values[other])


def test_prediction_check_holds_headroom_and_bias_lines_to_25_mv():
    for name in ("headroom_Q9", "node_VCN"):
        predicted = {name: 0.150}
        inside = compare(predicted, {name: 0.150 + 0.0249})
        outside = compare(predicted, {name: 0.150 - 0.0251})
        assert not next(row for row in inside if row.name == name).miss
        assert next(row for row in outside if row.name == name).miss


def bias_with(condition, headroom_q3):
    """A bias at one condition in which every device keeps 1 V but Q3, which keeps the given headroom."""
    bias = Bias(*condition)
    for name in DEVICES:
        bias.states[name] = {"vds": 1.2, "vdsat": 0.2}
    bias.states["Q3"] = {"vds": 0.2 + headroom_q3, "vdsat": 0.2}
    return bias


@pytest.mark.parametrize("first, second, worst", [(0.15, 0.20, ("ss", -40.0)), (0.20, 0.15, ("ff", 125.0))])
def test_headroom_picks_the_least_condition_in_both_orders(first, second, worst):
    biases = {("ss", -40.0): bias_with(("ss", -40.0), first), ("ff", 125.0): bias_with(("ff", 125.0), second)}
    found = headrooms(biases)["Q3"]
    assert (found["corner"], found["temp"]) == worst
    assert found["v"] == pytest.approx(min(first, second))
    assert "Q12" not in headrooms(biases)


@pytest.mark.parametrize("vgs, tightest, room", [
    ({"a": 1.20, "b": 1.25}, "a", 0.05),     # a sits nearer its lower bound
    ({"a": 1.25, "b": 1.20}, "b", 0.05),
    ({"a": 1.38, "b": 1.30}, "a", 0.02),     # a sits nearer its upper bound
    ({"a": 1.30, "b": 1.38}, "b", 0.02),
])
def test_diode_room_picks_the_tightest_condition_in_both_orders(vgs, tightest, room):
    windows = {"a": (1.15, 1.40), "b": (1.15, 1.40)}
    condition, found = least_room(vgs, windows)
    assert condition == tightest
    assert found == pytest.approx(room)


def test_diode_room_is_negative_outside_the_window():
    assert least_room({"a": 1.10, "b": 1.30}, {"a": (1.15, 1.40), "b": (1.15, 1.40)}) == ("a", pytest.approx(-0.05))


# A width that swings between two unit counts

def test_the_wider_of_two_widths_that_swing_is_taken():
    """Below 20 um four units ask for 20.17 um, above it five units ask for 19.59 um, as Q5 at a gm/ID of 9 did
    at 2 pF; the swing starts from either side."""
    def step(width):
        return 20.17 if width <= 20.0 else 19.59

    for start in (19.0, 21.0):
        assert operating.two_counts(step, start, "the width of Q5", ("typ", 27.0)) == 20.17


@pytest.mark.parametrize("step", [lambda width: 2 * width, lambda width: {1.0: 2.0, 2.0: 3.0}.get(width, 1.0)])
def test_a_width_that_runs_away_or_cycles_over_three_is_refused(step):
    with pytest.raises(operating.SizingError, match="the width of Q5 did not settle at typ and 27 C"):
        operating.two_counts(step, 1.0, "the width of Q5", ("typ", 27.0))
