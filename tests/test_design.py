import pytest

from turquoise_fold.cli import main
from turquoise_fold.design import DesignError, load_design
from turquoise_fold.kit import KitError, get_kit

from conftest import CASES

BAD = {
    "design_zero_w.toml": "must be positive",
    "design_negative_w.toml": "must be positive",
    "design_w_not_divisible.toml": "does not divide into 3 units",
    "design_w_off_grid.toml": "off the 5 nm grid",
    "design_short_l.toml": "below the minimum of 0.45 um",
    "design_nokit.toml": "kit 'nokit' is not supported",
    "design_no_units.toml": "has no units",
    "design_unknown_model.toml": "not a device of ihp-sg13g2",
    "design_garbled.toml": "not valid TOML",
}


@pytest.mark.parametrize("case, message", sorted(BAD.items()))
def test_bad_design_is_refused(case, message):
    with pytest.raises(DesignError, match=message):
        load_design(CASES / case)


@pytest.mark.parametrize("step", ["netlist", "layout"])
@pytest.mark.parametrize("case", sorted(BAD) + ["design_missing_q10.toml", "no_such_design.toml"])
def test_bad_design_writes_nothing(tmp_path, capsys, step, case):
    out = tmp_path / "out"
    assert main([step, "ota", "--design", str(CASES / case), "--out", str(out)]) == 1
    assert "turquoise-fold: error:" in capsys.readouterr().err
    assert not out.exists()


def test_minimum_length_is_accepted():
    design = load_design(CASES / "design_minimum_l.toml")
    assert design.device("Q1").l_nm == 450


def test_design_reads():
    design = load_design(CASES / "design_hand.toml")
    q1 = design.device("Q1")
    assert (q1.w_nm, q1.l_nm, q1.units, q1.unit_w_nm) == (40000, 1000, 8, 5000)


@pytest.mark.parametrize("step", ["netlist", "layout"])
def test_kit_nokit_is_refused(tmp_path, capsys, design_file, step):
    out = tmp_path / "out"
    assert main([step, "ota", "--design", str(design_file), "--kit", "nokit", "--out", str(out)]) == 1
    assert "not nokit" in capsys.readouterr().err
    assert not out.exists()
    with pytest.raises(KitError):
        get_kit("nokit")
