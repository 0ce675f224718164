import math
import re

import pytest

from turquoise_fold.blocks.fc_ota import q11
from turquoise_fold.blocks.fc_ota.spec import load_spec
from turquoise_fold.operating import load_tables
from turquoise_fold.design import load_design

from conftest import CASES, ROOT

HOT = ("ss", 125.0)


@pytest.fixture(scope="module")
def tables(made_tables):
    return load_tables(made_tables)


@pytest.fixture(scope="module")
def spec():
    return load_spec(ROOT / "specs" / "fc_ota.toml")


# The committed design before the study, which the hand calculations were taken on
REFERENCE = CASES / "design_q11_reference.toml"


@pytest.fixture(scope="module")
def committed():
    return load_design(REFERENCE)


def patched(committed, spec, tables, qb4_um=None):
    found = q11.halve_q11(q11.solver(committed, spec, tables))
    if qb4_um is not None:
        found.devices["QB4"].w_um = qb4_um
    return found


# The gain's formula against a hand calculation

def states(**changes) -> dict:
    every = {name: {"gm": 300e-6, "gds": 2e-6, "gmb_gm": 0.2} for name in ("Q1", "Q2", "Q5", "Q6")}
    every.update({"Q3": {"gm": 400e-6, "gds": 20e-6, "gmb_gm": 0.5}, "Q4": {"gm": 400e-6, "gds": 20e-6, "gmb_gm": 0.5},
                  "Q8": {"gm": 300e-6, "gds": 4e-6, "gmb_gm": 0.2}, "Q10": {"gm": 200e-6, "gds": 5e-6, "gmb_gm": 0.3}})
    for name, values in changes.items():
        every[name] = {**every[name], **values}
    return every


def test_gain_of_round_figures_by_hand():
    """ro3 || ro1 = 1 / 22 uS = 45.45 kOhm on each folding node, and gm6 (1 + eta) = 360 uS with ro6 = 500 kOhm.
    Rup = 500 k + 181 x 45.45 k = 8.727 MOhm, Rdown = 250 k + 91 x 200 k = 18.45 MOhm, Rout = 5.925 MOhm.
    The cascode's source takes 45.45 / (45.45 + 500 / 181) = 0.9427 of each node's current, so Gm = 282.8 uS,
    and the gain is 1675.6, or 64.48 dB."""
    terms = q11.gain_terms(states())
    assert terms["r_up_mohm"] == pytest.approx(8.727, rel=1e-3)
    assert terms["r_down_mohm"] == pytest.approx(18.45, rel=1e-3)
    assert terms["r_out_mohm"] == pytest.approx(5.925, rel=1e-3)
    assert terms["share_f1"] == pytest.approx(0.9427, rel=1e-4)
    assert terms["gain_db"] == pytest.approx(64.48, abs=0.01)


def test_a_lower_ro3_lowers_the_gain_on_both_sides():
    soft = q11.gain_terms(states(Q3={"gds": 40e-6}, Q4={"gds": 40e-6}))
    assert soft["gain_db"] < q11.gain_terms(states())["gain_db"]
    one_side = q11.gain_terms(states(Q3={"gds": 40e-6}))
    assert one_side["share_f1"] < one_side["share_f2"]
    assert one_side["r_up_mohm"] == pytest.approx(8.727, rel=1e-3)


@pytest.mark.parametrize("name, key, value", [("Q4", "gds", math.nan), ("Q6", "gm", None), ("Q10", "gds", 0.0),
                                              ("Q1", "gm", "280u"), ("Q8", "gmb_gm", math.inf)])
def test_a_missing_or_garbled_state_has_no_gain(name, key, value):
    broken = states()
    if value is None:
        del broken[name][key]
    else:
        broken[name][key] = value
    with pytest.raises(q11.Q11Error, match=name):
        q11.gain_terms(broken)


def test_a_device_without_a_state_has_no_gain():
    broken = states()
    del broken["Q2"]
    with pytest.raises(q11.Q11Error, match="Q2"):
        q11.gain_terms(broken)


# The committed design with the patch, from the tables

def test_committed_design_at_ss_125_by_hand(committed, spec, tables):
    """The tables give, at ss and 125 C with Q11 halved: gm1 279.57 uS and gds1 2.3211 uS; Q3 at 80.60 uA with
    gds 32.332 uS; gm5 334.74 uS (eta 0.4375, gds 1.8820 uS); gm6 333.83 uS (eta 0.4396, gds 2.1021 uS); gm8
    323.84 uS (eta 0.2491, gds 3.8474 uS); gds10 4.8532 uS. By hand ro4 || ro2 = 28.857 kOhm, Rup = 475.71 k +
    229.62 x 28.857 k = 7.102 MOhm, Rdown = 259.92 k + 106.14 x 206.05 k = 22.130 MOhm, Rout = 5.3765 MOhm,
    Gm = 0.93305 gm1 = 260.85 uS, and the gain 1402.5, or 62.94 dB."""
    figures = q11.point(patched(committed, spec, tables), HOT)
    assert figures["i3_ua"] == pytest.approx(80.60, abs=0.01)
    assert figures["r_up_mohm"] == pytest.approx(7.102, rel=1e-3)
    assert figures["r_down_mohm"] == pytest.approx(22.130, rel=1e-3)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(260.85e-6 * 5.3765e6), abs=0.01)
    # The folding node rises by Q5's VSG, VCP staying, and Q3 keeps what that and its VDSAT leave
    assert figures["f1_v"] == pytest.approx(figures["vcp_v"] + figures["vsg5_v"], abs=1e-6)
    assert figures["room3_mv"] == pytest.approx((figures["vsd3_v"] - figures["vdsat3_v"]) * 1e3)


@pytest.fixture(scope="module")
def edge(committed, spec, tables):
    """Q3 just inside and just outside saturation at ss and 125 C, moved by QB4's width and so by VCP."""
    return {"inside": q11.point(patched(committed, spec, tables, 2.235), HOT),
            "outside": q11.point(patched(committed, spec, tables, 2.255), HOT)}


def test_q3_just_inside_and_just_outside_saturation_by_hand(edge):
    """Just inside, with QB4 at 2.235 um: Q3 at 80.15 uA and 0.76 mV above VDSAT with gds 38.737 uS, gds1 2.3211 uS,
    gm5 333.13 uS (eta 0.4397, gds 1.8529 uS), gm6 332.25 uS (eta 0.4418, gds 2.0649 uS), gm8 322.34 uS (eta
    0.2490, gds 3.8268 uS), gds10 4.7538 uS and gm1 279.59 uS. By hand ro3 || ro1 = 24.356 kOhm, Rup = 484.28 k +
    232.99 x 24.356 k = 6.159 MOhm, Rdown = 261.31 k + 106.21 x 210.36 k = 22.603 MOhm, Rout = 4.8401 MOhm,
    Gm = 0.92140 gm1 = 257.61 uS and the gain 1246.9, or 61.92 dB.

    Just outside, with QB4 at 2.255 um: Q3 at 80.07 uA and 1.19 mV below VDSAT with gds 39.825 uS, gm5 332.86 uS
    (eta 0.4400, gds 1.8483 uS), gm6 331.98 uS (eta 0.4421, gds 2.0591 uS), gm8 322.08 uS (eta 0.2490, gds
    3.8232 uS), gds10 4.7370 uS and gm1 279.60 uS. By hand ro3 || ro1 = 23.727 kOhm, Rup = 485.65 k + 233.50 x
    23.727 k = 6.026 MOhm, Rdown = 261.56 k + 106.22 x 211.10 k = 22.685 MOhm, Rout = 4.7612 MOhm, Gm = 0.91941
    gm1 = 257.07 uS and the gain 1224.0, or 61.76 dB."""
    inside, outside = edge["inside"], edge["outside"]
    assert 0 < inside["room3_mv"] < 2
    assert -2 < outside["room3_mv"] < 0
    assert inside["r_up_mohm"] == pytest.approx(6.159, rel=1e-3)
    assert outside["r_up_mohm"] == pytest.approx(6.026, rel=1e-3)
    assert inside["gain_db"] == pytest.approx(20 * math.log10(1246.9), abs=0.01)
    assert outside["gain_db"] == pytest.approx(20 * math.log10(1224.0), abs=0.01)
    # Through the edge Q3's gds rises and I3 starts to fall back
    assert outside["gm_gds3"] < inside["gm_gds3"]
    assert outside["i3_ua"] < inside["i3_ua"]


@pytest.mark.parametrize("order", [("inside", "outside"), ("outside", "inside")])
def test_least_gain_takes_the_point_outside_in_both_orders(edge, order):
    points = {("ss", 125.0 + index): edge[label] for index, label in enumerate(order)}
    condition, value = q11.least_gain(points)
    assert value == edge["outside"]["gain_db"]
    assert condition == ("ss", 125.0 + order.index("outside"))


def test_least_gain_refuses_an_unsolved_point(edge):
    points = {("ss", 125.0): edge["inside"], ("tt", 125.0): "Q7 would sit below VDS = 0.1 V"}
    with pytest.raises(q11.Q11Error, match="tt 125 C"):
        q11.least_gain(points)
    with pytest.raises(q11.Q11Error):
        q11.least_gain({})


# Inputs that the analysis must refuse

def test_a_design_without_q10_is_refused(spec, tables, tmp_path):
    text = REFERENCE.read_text()
    start = text.index("[device.Q10]")
    path = tmp_path / "fc_ota.toml"
    path.write_text(text[:start] + text[text.index("[device.Q11]", start):])
    with pytest.raises(q11.Q11Error, match="no device Q10"):
        q11.solver(load_design(path), spec, tables)


def test_q11_in_odd_units_can_not_be_halved(committed, spec, tables):
    found = q11.solver(committed, spec, tables)
    found.devices["Q11"].units, found.devices["Q11"].w_um = 3, 9.555
    with pytest.raises(q11.Q11Error, match="3 units"):
        q11.halve_q11(found)


def test_targets_without_pinned_currents_are_refused(committed, tables):
    with pytest.raises(q11.Q11Error, match="pin I3"):
        q11.solver(committed, load_spec(ROOT / "specs" / "fc_ota_unpinned.toml"), tables)


def test_a_garbled_design_file_fails_the_command(made_tables, capsys):
    assert q11.main(["--design", str(CASES / "design_garbled.toml"), "--lut", str(made_tables)]) == 1
    assert "q11: error" in capsys.readouterr().err


def test_the_command_on_the_reference_design(made_tables, capsys):
    assert q11.main(["--design", str(REFERENCE), "--spec", str(ROOT / "specs" / "fc_ota.toml"),
                     "--lut", str(made_tables)]) == 0
    printed = capsys.readouterr().out
    assert "least gain with Q11 at half width: 62.94 dB at ss and 125 C" in printed
    assert "not solved" not in printed


# Targets with added pins or another tail current

def test_pins_are_added_and_the_targets_kept(spec):
    changed = q11.with_pins(spec, ["Q5.gm_id=8", "Q11.l_um=2"])
    assert changed.pins["Q5"] == {"gm_id": 8.0}
    assert changed.pins["Q11"] == {"l_um": 2.0}
    assert changed.pins["Q1"] == spec.pins["Q1"]
    # The targets read are left as they were: the committed ones pin Q5 at 9 and leave Q11 free
    assert spec.pins["Q5"] == {"gm_id": 9.0} and "Q11" not in spec.pins


@pytest.mark.parametrize("pin", ["Q5.gm_id", "Q5gm_id=8", "Q5.gm_id=eight", "Q5.gm_id=8=9", "Q99.l_um=1",
                                 "Q5.area=3", "Q3.l_um=2", "Q5.gm_id=-1", "Q5.gm_id=nan", "Q5.gm_id=inf"])
def test_a_garbled_pin_is_refused(spec, pin):
    with pytest.raises(q11.Q11Error):
        q11.with_pins(spec, [pin])


@pytest.mark.parametrize("tail_ua, accepted", [(40.0, False), (40.01, True), (79.99, True), (80.0, False)])
def test_the_tail_just_inside_and_just_past_its_limits(spec, tail_ua, accepted):
    """I3 is pinned at 40 uA: the tail must exceed it for the clamps to conduct and stay under twice it for
    current to fold."""
    if accepted:
        assert q11.with_pins(spec, [], tail_ua).tail == pytest.approx(tail_ua * 1e-6)
    else:
        with pytest.raises(q11.Q11Error, match="between I3 and twice I3"):
            q11.with_pins(spec, [], tail_ua)


def test_a_pin_without_sizing_fails_the_command(made_tables, capsys):
    assert q11.main(["--pin", "Q5.gm_id=8", "--lut", str(made_tables)]) == 1
    assert "need --size" in capsys.readouterr().err
    assert q11.main(["--write", "fc_ota.toml", "--lut", str(made_tables)]) == 1


def test_the_cascodes_at_gm_id_8_sized_and_patched(made_tables, capsys, tmp_path):
    """The targets of attempt 1, given as a pin: the cascodes' VSG grows more under the patch, so Q3 leaves
    saturation and the gain falls under 60 dB at ss and 125 C (56.02 dB from the tables at commit a8d564e). The
    cascodes kept are those of attempt 1's design."""
    kept = tmp_path / "fc_ota.toml"
    assert q11.main(["--size", "--pin", "Q5.gm_id=8", "--spec", str(ROOT / "specs" / "fc_ota.toml"),
                     "--lut", str(made_tables), "--write", str(kept)]) == 0
    found = re.search(r"least gain with Q11 at half width: ([0-9.]+) dB at ss and 125 C", capsys.readouterr().out)
    assert found and float(found.group(1)) < 60
    q5 = load_design(kept).device("Q5")
    assert (q5.w_um, q5.l_um, q5.units) == (8.74, 0.5, 4)
