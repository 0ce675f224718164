import math
import tomllib

import pytest

from turquoise_fold import predict
from turquoise_fold.cli import _capacitance, main
from turquoise_fold.design import load_design
from turquoise_fold.kit import get_kit
from turquoise_fold.predict import Row, compare, parse_figures
from turquoise_fold.size import DEVICES, SizingError, load_spec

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
    assert {"ugf_mhz", "rise_vus", "fall_vus", "gm_Q1", "vgs_QB6"} <= missed
    assert "gm_Q12" not in {row.name for row in rows}
    assert "vgs_Q12" in missed


def test_parse_figures_of_a_failed_measure():
    log = "dc_gain_db          =  7.9e+01\nugf_mhz = nan\npm_deg = failed\nError: measure ugf_hz failed\n"
    figures = parse_figures(log, ["dc_gain_db", "ugf_mhz", "pm_deg", "rise_vus"])
    assert figures["dc_gain_db"] == 79.0
    assert math.isnan(figures["ugf_mhz"])
    assert figures["pm_deg"] == "failed"
    assert "rise_vus" not in figures


def test_slew_prediction_by_hand(committed):
    # I3 of the operating point over the 1 pF load and the output parasitics
    i3_ua = committed["operating_point"]["Q3"]["id_ua"]
    cout_pf = committed["prediction"]["cout_pf_typ_27"]
    assert i3_ua == pytest.approx(40.0)
    assert committed["prediction"]["slew_vus_typ_27"] == pytest.approx(i3_ua / (1.0 + cout_pf), rel=1e-3)


def test_supply_prediction_counts_the_tail_once(committed):
    # I3 + I4 with the tail inside them, IREF, Q11 and the VCP and VCN branches
    assert committed["prediction"]["supply_ua"] == pytest.approx(40 + 40 + 10 + 10 + 5 + 5)


def test_committed_design_is_complete():
    design = load_design(ROOT / "design" / "fc_ota.toml")
    assert set(design.devices) == set(DEVICES)
    assert design.device("Q3").units == 4 * design.device("Q11").units
    assert design.device("QT").units == 5 * design.device("QB1").units
    assert design.device("Q3").unit_w_nm == design.device("Q11").unit_w_nm


def test_hot_ugf_prediction_against_ngspice(tmp_path, committed):
    """The loop bench at ss and 125 C on the committed cells against the sizing's hot UGF."""
    kit = get_kit("ihp-sg13g2")
    from turquoise_fold import ngspice
    run = ngspice.prepare(tmp_path / "loop", kit)
    cells = [str(ROOT / "cells" / f"{cell}.spice") for cell in ("fc_pair", "fc_mirror", "fc_core", "fc_bias", "fc_ota")]
    deck = run / "loop.sp"
    deck.write_text(predict.bench_deck((ROOT / "benches" / "loop.sp").read_text(), cells, "ss", 125.0))
    figures = parse_figures(ngspice.run(deck, kit, strict=False), ["ugf_mhz", "dc_gain_db"])
    predicted = committed["prediction"]["ugf_mhz_ss_125"]
    assert figures["ugf_mhz"] == pytest.approx(predicted, rel=0.20)


@pytest.mark.parametrize("text, message", [
    ("kit = 'ihp-sg13g2'\n", "lack or garble"),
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
    from turquoise_fold.size import settle
    assert settle(lambda x: 0.5 * x + 1.0, 0.0, "a test loop", ("typ", 27.0)) == pytest.approx(2.0, abs=1e-5)
    with pytest.raises(SizingError, match="a test loop did not settle at typ and 27 C"):
        settle(lambda x: 2.0 * x + 1.0, 0.0, "a test loop", ("typ", 27.0), damping=1.0)
