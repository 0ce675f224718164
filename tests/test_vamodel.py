import math
import re

import pytest

from conftest import CASES, ROOT

from turquoise_fold import ngspice
from turquoise_fold.blocks.fc_ota import vamodel
from turquoise_fold.design import load_design
from turquoise_fold.kit import get_kit
from turquoise_fold.predict import bench_deck, parse_figures

KIT = get_kit("ihp-sg13g2")
BLOCK = {"dc_gain_db": 80.0, "ugf_mhz": 40.0, "pm_deg": 70.0, "rise_vus": 40.0, "fall_vus": 36.0,
         "idd_ua": 110.0, "out_high_v": 2.6, "out_low_v": 0.6, "bw_mhz": 42.0, "peaking_db": 1.9,
         "cin_ff": 49.0, "cdiff_ff": 39.0, "driven_high_v": 3.26, "driven_low_v": 0.06,
         "idd_source_ua": 110.0, "idd_sink_ua": 110.0}

# A loop of 10 MHz and 60 deg into 1 pF, and 10 x 1.1 / 2.1 MHz at the same margin into 2 pF: wu / sin(PM)
# falls as 1 / (CL + C), so C = 0.1 pF, of which the inputs hold 70 fF and the output 30 fF
HAND = {"dc_gain_db": 120.0, "ugf_mhz": 10.0, "pm_deg": 60.0, "rise_vus": 20.0, "fall_vus": 10.0,
        "idd_ua": 110.0, "out_high_v": 3.0, "out_low_v": 0.3, "cin_ff": 40.0, "cdiff_ff": 30.0,
        "vdd_v": 3.3, "driven_high_v": 3.2, "driven_low_v": 0.2,
        # 22 uA x tanh(1) at 0.1 V from VDD, and 11 uA x tanh(2) at 0.2 V from VSS
        "driven_high_ua": 22 * math.tanh(1.0), "driven_low_ua": -11 * math.tanh(2.0)}
HAND_SECOND = dict(HAND, ugf_mhz=10.0 * 1.1 / 2.1)


def test_the_fit_by_hand():
    """gm = 2 pi 10 MHz x 1.1 pF / sin 60 deg = 79.81 uS. The slew currents are 20 and 10 V/us on 1.1 pF. At
    120 dB of gain the output resistance and the knee draw under 1 nA at the driven limits, so the drive there
    is the slew current faded by tanh(1) at 0.1 V from VDD and tanh(2) at 0.2 V from VSS: vsat is 0.1 V."""
    found = vamodel.fit(HAND, HAND_SECOND, 1e-12, 2e-12, 10e-6, 0.8)
    assert (found["cin"], found["cdiff"]) == pytest.approx((40e-15, 30e-15))
    assert found["cout"] == pytest.approx(30e-15, rel=1e-6)
    assert found["gm"] == pytest.approx(79.81e-6, rel=1e-4)
    assert found["rout"] == pytest.approx(1e6 / 79.81e-6, rel=1e-4)
    # tan(30 deg) / (2 pi 10 MHz) = 9.189 ns
    assert found["tau2"] == pytest.approx(9.189e-9, rel=1e-3)
    assert (found["irise"], found["ifall"]) == pytest.approx((22e-6, 11e-6))
    assert (found["vsat_high"], found["vsat_low"]) == pytest.approx((0.1, 0.1), rel=1e-3)
    assert (found["vhigh"], found["vlow"], found["knee"]) == (3.0, 0.3, vamodel.KNEE)
    assert found["kdd"] == pytest.approx(10.0) and found["riref"] == pytest.approx(80e3)


def test_a_second_load_that_does_not_slow_the_loop_is_refused():
    with pytest.raises(vamodel.ModelError, match="no slower"):
        vamodel.fit(HAND, dict(HAND), 1e-12, 2e-12, 10e-6, 0.8)
    with pytest.raises(vamodel.ModelError, match="output capacitance of -70.00 fF"):
        vamodel.fit(HAND, dict(HAND, ugf_mhz=5.0), 1e-12, 2e-12, 10e-6, 0.8)


@pytest.mark.parametrize("change, says", [
    # Just more than the 100 fF that OUT carries beside the load
    ({"cin_ff": 70.01}, "output capacitance of -0.01 fF"),
    ({"cdiff_ff": -0.01}, "input capacitance is negative"),
    ({"cin_ff": -0.01}, "input capacitance is negative"),
    ({"driven_high_v": 3.3}, "driven high limit leaves no headroom"),
    ({"driven_low_v": 0.0}, "driven low limit leaves no headroom"),
    ({"driven_high_ua": 22.01}, "22.01 uA at its driven high limit, outside 0 to its slew current of 22.00 uA"),
    ({"driven_low_ua": -11.01}, "11.01 uA at its driven low limit, outside 0 to its slew current of 11.00 uA"),
])
def test_a_block_that_the_model_cannot_follow_is_refused(change, says):
    with pytest.raises(vamodel.ModelError, match=re.escape(says)):
        vamodel.fit(dict(HAND, **change), dict(HAND_SECOND, **change), 1e-12, 2e-12, 10e-6, 0.8)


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


@pytest.mark.parametrize("name", sorted(vamodel.TOLERANCES))
@pytest.mark.parametrize("side", ["block", "model"])
@pytest.mark.parametrize("value", [None, "79.9x", math.nan, True])
def test_a_missing_or_garbled_figure_is_refused(name, side, value):
    figures = dict(BLOCK, **{name: value})
    if value is None:
        del figures[name]
    pair = (figures, BLOCK) if side == "block" else (BLOCK, figures)
    with pytest.raises(vamodel.ModelError, match=f"{name} is missing or not a number"):
        vamodel.compare(*pair)


@pytest.mark.parametrize("case, says", [("fc_ota_gain_garbled.va", "unexpected token"),
                                        ("fc_ota_gain_missing.va", "'gm' was not found")])
def test_a_model_with_its_gain_garbled_or_missing_does_not_compile(tmp_path, case, says):
    with pytest.raises(vamodel.ModelError, match=f"openvaf could not compile .*{says}"):
        vamodel.compile_model(CASES / "views" / case, tmp_path / "model.osdi")


def committed_parameter(name: str) -> float:
    match = re.search(rf"^\s*parameter real {name} = (\S+)", (ROOT / "views" / "fc_ota.va").read_text(), re.M)
    assert match, f"views/fc_ota.va has no parameter {name}"
    return float(match[1])


@pytest.fixture(scope="module")
def committed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("committed")
    return vamodel.compile_model(ROOT / "views" / "fc_ota.va", folder / "fc_ota.osdi")


def test_the_committed_model_runs_in_the_benches(tmp_path, committed):
    """The committed model gives every figure that the check compares, near the block's, and the amplifier
    bench reads its input capacitances back to its own parameters."""
    figures = vamodel.model_figures(committed, ROOT / "benches", tmp_path / "runs", KIT, 27.0)
    assert sorted(figures) == sorted(name for names in vamodel.BENCHES.values() for name in names)
    assert 75 < figures["dc_gain_db"] < 85 and 60 < figures["pm_deg"] < 80
    assert figures["cin_ff"] == pytest.approx(committed_parameter("cin") * 1e15, rel=1e-4)
    assert figures["cdiff_ff"] == pytest.approx(committed_parameter("cdiff") * 1e15, rel=1e-4)


def test_the_committed_model_stays_within_its_rails_open_loop(tmp_path, committed):
    """INP swept and stepped from VSS to VDD with INN at mid-rail and no feedback."""
    names = ["dc_high_v", "dc_low_v", "step_high_v", "step_low_v"]
    log = vamodel.run_model(committed, (CASES / "open_loop.sp").read_text(), tmp_path / "open_loop", KIT, 27.0)
    figures = parse_figures(log, names)
    assert sorted(figures) == sorted(names), log[-2000:]
    assert 3.2 < figures["dc_high_v"] < 3.3 and 3.2 < figures["step_high_v"] < 3.3
    assert 0.0 < figures["dc_low_v"] < 0.1 and 0.0 < figures["step_low_v"] < 0.1


def test_the_fitted_capacitance_between_the_inputs_against_the_input_pair(tmp_path, built_cells):
    """The pair's gate-source capacitances lie in series through the tail, which follows the mean of the
    inputs, so INN sees half of Q2's from INP: units x (cgs + cgsol) / 2 at the schematic's operating point,
    held against the committed model's cdiff, which was fitted to the extracted block at tt and 27 C."""
    run = ngspice.prepare(tmp_path / "input_pair", KIT)
    deck = run / "input_pair.sp"
    cells = [str(path) for path in sorted(built_cells.glob("*.spice"))]
    deck.write_text(bench_deck((CASES / "input_pair.sp").read_text(), cells, "typ", 27.0))
    figures = parse_figures(ngspice.run(deck, KIT), ["cgs_q2", "cgsol_q2"])
    units = load_design(ROOT / "design" / "fc_ota.toml").device("Q2").units
    hand = units * (figures["cgs_q2"] + figures["cgsol_q2"]) / 2
    assert committed_parameter("cdiff") == pytest.approx(hand, rel=0.10)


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


# The amplifier and load benches on a stand-in of known response
STAND_IN = {"gm": 1e-3, "rx": 1e6, "cx": 4e-12, "cin": 100e-15, "cdiff": 50e-15, "low": 0.1, "high": 3.2,
            "quiescent": 100e-6}
FEEDBACK = 100e3
AMPLIFIER = ["bw_mhz", "peaking_db", "cin_ff", "cdiff_ff", "driven_high_v", "driven_low_v", "driven_high_ua",
             "driven_low_ua", "vdd_v"]


def on_stand_in(bench: str, folder, names: list, **change) -> dict:
    """A bench of benches/ on tests/cases/model_stand_in.spice, run by ngspice alone."""
    values = dict(STAND_IN, **change)
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    lines = text.splitlines()
    kept = [line for line in lines[1:] if not re.match(r"\s*\.(lib|include)\b", line, re.I)]
    head = [lines[0], f".include {CASES / 'model_stand_in.spice'}",
            ".param " + " ".join(f"{name}={value!r}" for name, value in values.items())]
    run = ngspice.prepare(folder, KIT)
    deck = run / f"{bench}.sp"
    deck.write_text("\n".join(head + kept) + "\n")
    return parse_figures(ngspice.run(deck, KIT, timeout=600, strict=False), names)


def stand_in_gain(frequency: float, values: dict = STAND_IN) -> complex:
    """The stand-in's gain of 2 from INP, by hand: A (1 - s cdiff / Y) / (1 + A / (RF Y)), where
    A = gm rx / (1 + s rx cx) and Y = 2 / RF + s (cin + cdiff) is INN's admittance with OUT and INP held."""
    s = 2j * math.pi * frequency
    gain = values["gm"] * values["rx"] / (1 + s * values["rx"] * values["cx"])
    node = 2 / FEEDBACK + s * (values["cin"] + values["cdiff"])
    return gain * (1 - s * values["cdiff"] / node) / (1 + gain / (FEEDBACK * node))


def test_the_amplifier_bench_on_the_stand_in(tmp_path):
    found = on_stand_in("amplifier", tmp_path, AMPLIFIER)
    assert sorted(found) == sorted(AMPLIFIER)

    # Peaking on the bench's own grid of 20 points a decade, and the -3 dB frequency by bisection
    grid = [10 ** (index / 20) for index in range(181)]
    low = 20 * math.log10(abs(stand_in_gain(1.0)))
    assert found["peaking_db"] == pytest.approx(max(20 * math.log10(abs(stand_in_gain(f)))
                                                    for f in grid) - low, abs=1e-3)
    below, above = 1e6, 1e9
    for _ in range(60):
        middle = math.sqrt(below * above)
        below, above = (middle, above) if 20 * math.log10(abs(stand_in_gain(middle))) > low - 3 else (below, middle)
    assert found["bw_mhz"] == pytest.approx(below / 1e6, rel=0.005)
    assert found["peaking_db"] > 1

    # The two-port reads the capacitances back; the output clips at the stand-in's levels
    assert (found["cin_ff"], found["cdiff_ff"]) == pytest.approx((100.0, 50.0), rel=1e-6)
    assert (found["driven_high_v"], found["driven_low_v"]) == pytest.approx((3.2, 0.1), abs=1e-6)
    assert (found["driven_high_ua"], found["driven_low_ua"]) == pytest.approx((7.75, -7.75), abs=1e-5)
    assert found["vdd_v"] == 3.3


def test_a_bandwidth_beyond_the_sweep_prints_none(tmp_path):
    """Without input capacitance and with a pole at 40 MHz, the loop closes far above 1 GHz."""
    found = on_stand_in("amplifier", tmp_path, AMPLIFIER, cx=4e-15, cin=0.0, cdiff=0.0)
    assert "bw_mhz" not in found and "peaking_db" not in found
    assert found["cin_ff"] == pytest.approx(0.0, abs=1e-6)


def test_the_load_bench_on_the_stand_in(tmp_path):
    """VDD carries the stand-in's fixed current and IREF, and the load's 16.5 uA returns through VRAIL."""
    found = on_stand_in("load", tmp_path, ["idd_source_ua", "load_source_ua", "idd_sink_ua", "load_sink_ua"])
    assert (found["idd_source_ua"], found["idd_sink_ua"]) == pytest.approx((110.0, 110.0), rel=1e-6)
    assert (found["load_source_ua"], found["load_sink_ua"]) == pytest.approx((16.5, -16.5), rel=1e-3)


# The committed model against a fresh fit, which stands in for signoff's byte-for-byte rebuilt check

def test_the_committed_models_parameters_are_read():
    found = vamodel.read_parameters((ROOT / "views" / "fc_ota.va").read_text())
    assert {"gm", "rout", "cout", "tau2", "irise", "ifall", "cin", "cdiff", "kdd", "riref"} <= set(found)
    assert found["vos"] == 0.0 and found["gm"] > 0


@pytest.mark.parametrize("sense", [1, -1])
def test_a_parameter_just_past_the_tolerance_is_caught(sense):
    committed = {"gm": 3.4e-4, "vos": 0.0, "cout": 1.26e-14}
    for factor, within in ((0.999, True), (1.001, False)):
        built = dict(committed, cout=committed["cout"] * (1 + sense * factor * vamodel.REBUILT_TOLERANCE))
        rows = {name: row for name, *row in vamodel.parameter_drift(committed, built)}
        assert rows["cout"][3] is within
        assert rows["gm"][3] and rows["vos"][3]


def test_a_parameter_away_from_zero_is_caught():
    rows = vamodel.parameter_drift({"vos": 0.0}, {"vos": 1e-6})
    assert rows == [("vos", 0.0, 1e-6, math.inf, False)]


@pytest.mark.parametrize("side", ["committed", "built"])
def test_a_parameter_on_one_side_only_is_refused(side):
    full, short = {"gm": 3.4e-4, "cout": 1.26e-14}, {"gm": 3.4e-4}
    pair = (short, full) if side == "committed" else (full, short)
    with pytest.raises(vamodel.ModelError, match="differ from the fresh fit's: cout"):
        vamodel.parameter_drift(*pair)


@pytest.mark.parametrize("line", ["    parameter real gm = 3.4e-4x from (0:inf);", "    parameter real gm = ;",
                                  "    parameter real gm = nan;"])
def test_a_garbled_parameter_line_is_refused(line):
    with pytest.raises(vamodel.ModelError, match="can't be read"):
        vamodel.read_parameters(f"module m;\n{line}\nendmodule\n")
    with pytest.raises(vamodel.ModelError, match="no parameters"):
        vamodel.read_parameters("module m;\nendmodule\n")


# The block's figures through signoff sim, whose exit also counts a figure that misses its row

@pytest.mark.parametrize("printed, exit_code, fits", [(True, 1, True), (True, 0, True), (False, 1, False),
                                                      (False, 0, False)])
def test_the_fit_reads_the_printed_figures_whatever_signoffs_exit(tmp_path, monkeypatch, printed, exit_code, fits):
    def run_signoff(setup, bench, folder, *args, **options):
        run = folder / "spec" / bench / "tt_cl_2p_temp_27.0"
        run.mkdir(parents=True)
        (run / "run.log").write_text("ugf_mhz = 24.98\ndc_gain_db = 79.9\npm_deg = 74.1\n" if printed else "")
        return exit_code

    monkeypatch.setattr(vamodel, "run_signoff", run_signoff)
    setup = type("Setup", (), {"benches": {"loop": ROOT / "benches" / "loop.sp"}, "config": "signoff/fc_ota.toml"})
    benches = {"loop": ["dc_gain_db", "ugf_mhz", "pm_deg"]}
    if fits:
        found = vamodel.block_figures(setup, tmp_path, ["tt"], [27.0], 1, benches=benches)
        assert found[("tt", 27.0)]["ugf_mhz"] == 24.98
    else:
        with pytest.raises(vamodel.ModelError, match=f"exited {exit_code}, left no figures"):
            vamodel.block_figures(setup, tmp_path, ["tt"], [27.0], 1, benches=benches)
