import math

import pytest

from conftest import CASES, ROOT

from turquoise_fold import vamodel
from turquoise_fold.kit import get_kit

KIT = get_kit("ihp-sg13g2")
BLOCK = {"dc_gain_db": 80.0, "ugf_mhz": 40.0, "pm_deg": 70.0, "rise_vus": 40.0, "fall_vus": 36.0,
         "idd_ua": 110.0, "out_high_v": 2.6, "out_low_v": 0.6}


def test_the_fit_by_hand():
    """A loop of 10 MHz and 60 deg into 1 pF and 5 MHz and 60 deg into 2 pF: wu / sin(PM) halves, so the two
    loads hold the same charge and cout is 0; gm = 2 pi 10 MHz x 1 pF / sin 60 deg = 72.55 uS."""
    nominal = {"dc_gain_db": 80.0, "ugf_mhz": 10.0, "pm_deg": 60.0, "rise_vus": 20.0, "fall_vus": 10.0,
               "idd_ua": 110.0, "out_high_v": 3.0, "out_low_v": 0.3}
    second = dict(nominal, ugf_mhz=5.0)
    found = vamodel.fit(nominal, second, 1e-12, 2e-12, 10e-6, 0.8)
    assert found["cout"] == pytest.approx(0.0, abs=1e-20)
    assert found["gm"] == pytest.approx(72.552e-6, rel=1e-4)
    assert found["rout"] == pytest.approx(1e4 / 72.552e-6, rel=1e-4)
    # tan(30 deg) / (2 pi 10 MHz) = 9.189 ns
    assert found["tau2"] == pytest.approx(9.189e-9, rel=1e-3)
    assert (found["irise"], found["ifall"]) == pytest.approx((20e-6, 10e-6))
    assert found["kdd"] == pytest.approx(10.0) and found["riref"] == pytest.approx(80e3)


def test_a_second_load_that_does_not_slow_the_loop_is_refused():
    nominal = dict(BLOCK)
    with pytest.raises(vamodel.ModelError, match="no slower"):
        vamodel.fit(nominal, dict(nominal), 1e-12, 2e-12, 10e-6, 0.8)
    with pytest.raises(vamodel.ModelError, match="negative output capacitance"):
        vamodel.fit(nominal, dict(nominal, ugf_mhz=15.0), 1e-12, 2e-12, 10e-6, 0.8)


@pytest.mark.parametrize("name", sorted(vamodel.TOLERANCES))
@pytest.mark.parametrize("sense", [1, -1])
def test_each_tolerance_is_met_inside_and_missed_just_past(name, sense):
    kind, tolerance, _ = vamodel.TOLERANCES[name]
    step = tolerance * BLOCK[name] if kind == "relative" else tolerance
    for factor, met in ((0.999, True), (1.001, False)):
        model = dict(BLOCK, **{name: BLOCK[name] + sense * factor * step})
        rows = {row.name: row for row in vamodel.compare(BLOCK, model)}
        assert rows[name].met is met
        assert all(row.met for other, row in rows.items() if other != name)


@pytest.mark.parametrize("value", [None, "79.9x", math.nan, True])
def test_a_missing_or_garbled_figure_is_refused(value):
    model = dict(BLOCK, dc_gain_db=value)
    if value is None:
        del model["dc_gain_db"]
    with pytest.raises(vamodel.ModelError, match="dc_gain_db is missing or not a number"):
        vamodel.compare(BLOCK, model)


@pytest.mark.parametrize("case, says", [("fc_ota_gain_garbled.va", "unexpected token"),
                                        ("fc_ota_gain_missing.va", "'gm' was not found")])
def test_a_model_with_its_gain_garbled_or_missing_does_not_compile(tmp_path, case, says):
    with pytest.raises(vamodel.ModelError, match=f"openvaf could not compile .*{says}"):
        vamodel.compile_model(CASES / "views" / case, tmp_path / "model.osdi")


def test_the_committed_model_runs_in_the_benches(tmp_path):
    """The committed model compiles and gives every figure that the check compares, near the block's."""
    osdi = vamodel.compile_model(ROOT / "views" / "fc_ota.va", tmp_path / "fc_ota.osdi")
    figures = vamodel.model_figures(osdi, ROOT / "benches", tmp_path / "runs", KIT, 27.0)
    assert sorted(figures) == sorted(name for names in vamodel.BENCHES.values() for name in names)
    assert 75 < figures["dc_gain_db"] < 85 and 60 < figures["pm_deg"] < 80


def test_the_reference_voltage_must_be_a_voltage(tmp_path):
    assert vamodel.reference_voltage(ROOT / "design" / "fc_ota.toml") == pytest.approx(0.8134)
    broken = tmp_path / "design.toml"
    broken.write_text("[operating_point.nodes]\nVBP = 2.4\n")
    with pytest.raises(vamodel.ModelError, match="VBN of .* is None, not a voltage"):
        vamodel.reference_voltage(broken)


@pytest.mark.parametrize("name, point", [("tt_temp_27.0", ("tt", "27.0")), ("tt_cl_2p_temp_27.0", ("tt", "27.0")),
                                         ("ff_cl_1p_iref_10u_temp_-40.0_vcm_1.65", ("ff", "-40.0")),
                                         ("tt_vdd_3.0", None), ("temp_27.0", None), ("tt_temp_27.0_sample_3", None)])
def test_run_folders_are_read_by_corner_and_temperature(name, point):
    match = vamodel.RUN.match(name)
    assert (match and (match["corner"], match["temp"])) == point if point else match is None
