import shutil
import subprocess
from pathlib import Path

import pytest

from turquoise_fold.checks.gds import CheckError
from turquoise_fold.checks.lu_b import check_lu_b
from turquoise_fold.checks.ring import check_ring, load_input
from turquoise_fold.checks.wide_metal import check_wide_metal
from turquoise_fold.cli import main
from turquoise_fold.design import load_design
from turquoise_fold.kit import get_kit

from conftest import CASES, ROOT


@pytest.fixture(scope="module")
def ring_input():
    return load_input(ROOT / "checks" / "guard_ring.toml")


@pytest.fixture(scope="module")
def small_pair():
    return load_design(CASES / "ring_design.toml")


def _lines(result):
    return "\n".join(result.lines)


def _rule(results, name, layer):
    return next(result for result in results if result.check == f"{name} {layer}")


# LU.b

@pytest.mark.parametrize("case, status, distance", [
    ("lu_b_inside", "PASS", "19.900 um"),
    ("lu_b_outside", "FAIL", "20.100 um"),
])
def test_lu_b_limit(cases, case, status, distance):
    result = check_lu_b(cases[case])
    assert result.status == status
    assert f"farthest point {distance} from a tie" in _lines(result)


@pytest.mark.parametrize("case, where", [
    ("lu_b_two_right_worse", "(24.000, "),
    ("lu_b_two_left_worse", "(-23.000, "),
])
def test_lu_b_reports_the_worse_of_two(cases, case, where):
    result = check_lu_b(cases[case])
    assert result.status == "FAIL"
    assert "farthest point 23.000 um" in _lines(result)
    assert where in _lines(result)


def test_lu_b_not_exercised_without_n_active(cases):
    assert check_lu_b(cases["tm2_inside"]).status == "NOT EXERCISED"


# Wide-metal spacing

@pytest.mark.parametrize("case, name, layer, status, space", [
    ("m1_e_inside", "M1.e", "metal1", "PASS", "0.221 um"),
    ("m1_e_outside", "M1.e", "metal1", "FAIL", "0.219 um"),
    ("m1_f_inside", "M1.f", "metal1", "PASS", "0.610 um"),
    ("m1_f_outside", "M1.f", "metal1", "FAIL", "0.590 um"),
    ("m2_e_inside", "Mn.e", "metal2", "PASS", "0.241 um"),
    ("m2_e_outside", "Mn.e", "metal2", "FAIL", "0.239 um"),
    ("tm2_inside", "TM2.bR", "topmetal2", "PASS", "5.010 um"),
    ("tm2_outside", "TM2.bR", "topmetal2", "FAIL", "4.990 um"),
])
def test_wide_metal_limits(cases, case, name, layer, status, space):
    result = _rule(check_wide_metal(cases[case]), name, layer)
    assert result.status == status
    assert f"smallest space {space}" in _lines(result)


def test_wide_metal_sizes_are_not_wide_at_the_threshold(cases):
    assert _rule(check_wide_metal(cases["m1_e_not_wide"]), "M1.e", "metal1").status == "NOT EXERCISED"
    assert _rule(check_wide_metal(cases["m2_e_not_wide"]), "Mn.e", "metal2").status == "NOT EXERCISED"


def test_wide_metal_run_of_exactly_one_um_is_not_measured(cases):
    result = _rule(check_wide_metal(cases["m1_e_short_run"]), "M1.e", "metal1")
    assert result.status == "PASS"
    assert "no neighbour within" in _lines(result)


@pytest.mark.parametrize("case, where", [
    ("m1_e_two_right_worse", "(0.410, "),
    ("m1_e_two_left_worse", "(-0.100, "),
])
def test_wide_metal_reports_the_worse_of_two(cases, case, where):
    result = _rule(check_wide_metal(cases[case]), "M1.e", "metal1")
    assert result.status == "FAIL"
    assert "smallest space 0.200 um over a run of 1.100 um at " + where in _lines(result)


@pytest.mark.parametrize("case, name, layer, status, space", [
    ("m1_e_pair_inside", "M1.e", "metal1", "PASS", "0.221 um"),
    ("m1_e_pair_outside", "M1.e", "metal1", "FAIL", "0.219 um"),
    ("m2_e_pair_inside", "Mn.e", "metal2", "PASS", "0.241 um"),
    ("m2_e_pair_outside", "Mn.e", "metal2", "FAIL", "0.239 um"),
    ("m5_e_pair_inside", "Mn.e", "metal5", "PASS", "0.241 um"),
    ("m5_e_pair_outside", "Mn.e", "metal5", "FAIL", "0.239 um"),
    ("m1_e_notch_inside", "M1.e", "metal1", "PASS", "0.221 um"),
    ("m1_e_notch_outside", "M1.e", "metal1", "FAIL", "0.219 um"),
    ("m2_e_notch_inside", "Mn.e", "metal2", "PASS", "0.241 um"),
    ("m2_e_notch_outside", "Mn.e", "metal2", "FAIL", "0.239 um"),
    ("m5_e_notch_inside", "Mn.e", "metal5", "PASS", "0.241 um"),
    ("m5_e_notch_outside", "Mn.e", "metal5", "FAIL", "0.239 um"),
    ("m5_f_pair_inside", "Mn.f", "metal5", "PASS", "0.610 um"),
    ("m5_f_pair_outside", "Mn.f", "metal5", "FAIL", "0.590 um"),
    ("tm2_pair_inside", "TM2.bR", "topmetal2", "PASS", "5.010 um"),
    ("tm2_pair_outside", "TM2.bR", "topmetal2", "FAIL", "4.990 um"),
    ("m1_e_hook_inside", "M1.e", "metal1", "PASS", "0.221 um"),
    ("m1_e_hook_outside", "M1.e", "metal1", "FAIL", "0.219 um"),
    ("m1_e_jog_inside", "M1.e", "metal1", "PASS", "0.221 um"),
    ("m1_e_jog_outside", "M1.e", "metal1", "FAIL", "0.219 um"),
    ("m2_e_pieces_outside", "Mn.e", "metal2", "FAIL", "0.239 um"),
    ("m1_e_thin_pieces_outside", "M1.e", "metal1", "FAIL", "0.219 um"),
    ("m1_e_steps_outside", "M1.e", "metal1", "FAIL", "0.219 um over a run of 2.400 um"),
    ("m1_e_steps_inside", "M1.e", "metal1", "PASS", "0.226 um over a run of 2.400 um"),
    ("probe_m1_pair", "M1.e", "metal1", "FAIL", "0.200 um"),
    ("probe_m5_f_pair", "Mn.f", "metal5", "FAIL", "0.500 um"),
    ("probe_m1_notch", "M1.e", "metal1", "FAIL", "0.200 um"),
])
def test_wide_metal_beside_wide_metal_and_itself(cases, case, name, layer, status, space):
    result = _rule(check_wide_metal(cases[case]), name, layer)
    assert result.status == status, result.report()
    assert f"smallest space {space}" in _lines(result)


def test_wide_pair_on_metal5_meets_mn_e_and_misses_mn_f(cases):
    results = check_wide_metal(cases["m5_f_pair_outside"])
    assert _rule(results, "Mn.e", "metal5").status == "PASS"
    assert _rule(results, "Mn.f", "metal5").status == "FAIL"


def test_m1_f_case_meets_m1_e(cases):
    assert _rule(check_wide_metal(cases["m1_f_outside"]), "M1.e", "metal1").status == "PASS"


# Guard ring

def test_ring_good_by_hand(cases, small_pair, ring_input):
    result = check_ring(cases["ring_good"], small_pair, ring_input)
    assert result.status == "PASS", result.report()
    assert "smallest space from the pair's active to the ring 1.200 um" in _lines(result)
    assert "ring width 0.340 um" in _lines(result)
    assert "Q1 2 fingers, Q2 2 fingers, 2 dummies" in _lines(result)


@pytest.mark.parametrize("case, status, space", [
    ("ring_just_inside", "PASS", "1.001 um"),
    ("ring_just_outside", "FAIL", "0.999 um"),
    ("ring_right_closer", "FAIL", "0.800 um"),
    ("ring_left_closer", "FAIL", "0.800 um"),
])
def test_ring_space(cases, small_pair, ring_input, case, status, space):
    result = check_ring(cases[case], small_pair, ring_input)
    assert result.status == status
    assert f"to the ring {space}" in _lines(result)


@pytest.mark.parametrize("case, message", [
    ("ring_gap", "no closed P+ ring"),
    ("ring_none", "no closed P+ ring"),
    ("ring_no_pair", "Q1 has 0 fingers"),
    ("ring_extra_finger", "Q2 has 3 fingers"),
    ("ring_no_vss", "no VSS label"),
    ("ring_uncontacted", "the ring has no contacts"),
])
def test_ring_faults_fail(cases, small_pair, ring_input, case, message):
    result = check_ring(cases[case], small_pair, ring_input)
    assert result.status == "FAIL"
    assert message in _lines(result)


def test_ring_of_the_wrong_cell_fails(cases, small_pair, ring_input):
    assert check_ring(cases["tm2_inside"], small_pair, ring_input).status == "FAIL"


@pytest.mark.parametrize("text", ["cell = 'fc_pair'\n[gates]\nQ1 = 'INP'\n",
                                  "cell = 'fc_pair'\nmin_space_um = 0\n[gates]\nQ1 = 'INP'\n",
                                  "cell = 'fc_pair'\nmin_space_um = 1.0\n",
                                  "cell = 'fc_pair\n"])
def test_bad_ring_input_fails(tmp_path, text):
    path = tmp_path / "ring.toml"
    path.write_text(text)
    with pytest.raises(CheckError):
        load_input(path)


# Unreadable layouts

@pytest.mark.parametrize("case", ["empty", "garbled", "missing"])
def test_unreadable_layout_fails(cases, small_pair, ring_input, case, tmp_path):
    path = cases.get(case, tmp_path / "missing.gds")
    for run in (lambda: check_lu_b(path), lambda: check_wide_metal(path),
                lambda: check_ring(path, small_pair, ring_input)):
        with pytest.raises(CheckError):
            run()


@pytest.mark.parametrize("what", ["ring", "rules"])
def test_command_fails_on_a_garbled_layout(cases, capsys, what):
    assert main(["check", what, "--gds", str(cases["garbled"])]) == 1
    assert "turquoise-fold: error:" in capsys.readouterr().err


def test_command_fails_on_a_failing_case(cases, capsys):
    assert main(["check", "rules", "--gds", str(cases["lu_b_outside"])]) == 1
    assert "1 of 12 checks failed: LU.b lu_b_outside" in capsys.readouterr().err


# The drawn fc_pair, built with Magic

@pytest.fixture(scope="module")
def built_pair(tmp_path_factory, design_file):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    folder = tmp_path_factory.mktemp("layout")
    assert main(["layout", "ota", "--design", str(design_file), "--out", str(folder)]) == 0
    magicrc = get_kit("ihp-sg13g2").magicrc
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), "fc_pair.tcl"],
                   cwd=folder, check=True, capture_output=True, timeout=300)
    return folder / "fc_pair.gds"


def test_drawn_pair_passes(built_pair, design_file, ring_input):
    result = check_ring(built_pair, load_design(design_file), ring_input)
    assert result.status == "PASS", result.report()
    assert "Q1 8 fingers, Q2 8 fingers, 4 dummies" in _lines(result)


# The cells that the rule checks take from the sign-off configuration

@pytest.mark.parametrize("text, message", [
    ("[library]\ncells = ['a']\n", "gives no layout for a"),
    ("[library]\ncells = ['a']\nlayout = ''\n", "lists no cell with a layout"),
    ("[library]\ncells = []\n", "lists no cells"),
])
def test_configuration_without_layouts_fails(tmp_path, text, message):
    from turquoise_fold.cli import _layouts
    path = tmp_path / "config.toml"
    path.write_text(text)
    with pytest.raises(CheckError, match=message):
        _layouts(path)


def test_cells_not_drawn_yet_are_named_and_left_out(tmp_path, capsys):
    from turquoise_fold.cli import _layouts
    path = tmp_path / "config.toml"
    path.write_text("[library]\ncells = ['a']\nlayout = 'build/gds/{cell}.gds'\n[[cell]]\nname = 'b'\nlayout = ''\n")
    assert _layouts(path) == [Path("build/gds/a.gds")]
    assert "b is not laid out yet, so not checked" in capsys.readouterr().out
