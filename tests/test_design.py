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


def test_conditions_default_to_the_specifications():
    design = load_design(CASES / "design_hand.toml")
    assert design.conditions == {"cl_pf": 1.0, "iref_ua": 10.0, "vcm_v": 1.65}
    assert design.bench_parameters() == {"cl": "1p", "iref": "10u", "vcm": "1.65"}


@pytest.mark.parametrize("table, message", [
    ("[conditions]\ncl_pf = 2\n", None),
    ("[conditions]\ncl_pf = 'two'\n", "conditions.cl_pf = 'two'"),
    ("[conditions]\ncl_pf = 0\n", "not a positive number"),
    ("[conditions]\nload_pf = 2\n", "unknown keys: load_pf"),
    ("conditions = 2\n", "must be a table"),
])
def test_conditions_are_read_or_refused(tmp_path, table, message):
    path = tmp_path / "design.toml"
    text = (CASES / "design_hand.toml").read_text()
    # The table goes before the first device table, at the top level of the file
    head, rest = text.split("[device.", 1)
    path.write_text(head + table + "\n[device." + rest)
    if message is None:
        assert load_design(path).bench_parameters()["cl"] == "2p"
    else:
        with pytest.raises(DesignError, match=message):
            load_design(path)
