import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from turquoise_fold import ngspice, sim
from turquoise_fold.blocks.fc_ota.cross import slew_rows, ugf_rows
from turquoise_fold.blocks.fc_ota.headroom import LIMITS, NAMES, check_headroom
from turquoise_fold.checks.gds import CheckError
from turquoise_fold.cli import main
from turquoise_fold.design import load_design
from turquoise_fold.kit import get_kit
from turquoise_fold.sim import Row, SimError, Value, load_setup, read_runs, read_values, worst

from conftest import CASES, ROOT, project_copy

CONFIG = ROOT / "signoff" / "fc_ota.toml"


@pytest.fixture
def at_root(monkeypatch, built_cells):
    monkeypatch.chdir(ROOT)


# The sign-off configuration as the sim step reads it

def test_setup_of_the_committed_configuration(at_root):
    setup = load_setup(CONFIG)
    assert {"loop", "supply", "slew", "offset", "operating_point", "step"} <= set(setup.benches)
    assert setup.corners == ["tt", "ss", "ff", "sf", "fs"]
    assert setup.temps == [-40.0, 27.0, 125.0]
    rows = {row.name: row for row in setup.rows}
    assert rows["dc_gain"].minimum == 60 and rows["dc_gain"].bench == "loop"
    assert rows["supply_current"].maximum == 250 and not rows["supply_current"].stretch
    assert rows["noise_10k"].stretch


@pytest.mark.parametrize("text, message", [
    ("[[bench]]\nname = 'loop'\ndeck = 'benches/loop.sp'\n", "includes no limits file"),
    ("include = 'signoff/none.toml'\n", "cannot read the limits file"),
    ("include = 'signoff/fc_ota.toml'\n[[bench]]\nname = 'loop'\n", "without a name and a deck"),
    ("include = [\n", "not valid TOML"),
])
def test_garbled_configuration_fails(tmp_path, at_root, text, message):
    path = tmp_path / "config.toml"
    path.write_text(text)
    with pytest.raises(SimError, match=message):
        load_setup(path)


# Rows, their worst points and their verdicts

GAIN = Row("dc_gain", "loop", "loop.dc_gain_db", "dB", 60.0, None, False, (27.0,))
SUPPLY = Row("supply_current", "supply", "supply.idd_ua", "uA", None, 250.0, False, (27.0,))
NOISE = Row("noise_10k", "noise", "noise.vn_10k_nv", "nV/rtHz", None, 40.0, True, (27.0,))
SWING = Row("swing_high", "swing", "swing.out_high_v", "V", None, None, True, (27.0,))


@pytest.mark.parametrize("row, value, verdict", [
    (GAIN, 60.0, "met"), (GAIN, 59.99, "MISSED"), (SUPPLY, 250.0, "met"), (SUPPLY, 250.01, "MISSED"),
    (NOISE, 40.01, "missed (stretch)"), (NOISE, 39.99, "met"), (SWING, 2.5, "printed"),
])
def test_verdict_at_the_limits(row, value, verdict):
    assert row.verdict(value) == verdict


def values_of(name, numbers):
    return [Value(name, corner, 27.0, number, "", "schematic") for corner, number in zip(("tt", "ss"), numbers)]


@pytest.mark.parametrize("numbers, corner", [((70.0, 65.0), "ss"), ((65.0, 70.0), "tt")])
def test_worst_of_a_lower_limit_is_the_least_in_both_orders(numbers, corner):
    assert worst(GAIN, values_of("dc_gain", numbers)).corner == corner


@pytest.mark.parametrize("numbers, corner", [((110.0, 120.0), "ss"), ((120.0, 110.0), "tt")])
def test_worst_of_an_upper_limit_is_the_greatest_in_both_orders(numbers, corner):
    assert worst(SUPPLY, values_of("supply_current", numbers)).corner == corner


def test_worst_of_a_row_without_values_is_none():
    assert worst(GAIN, values_of("ugf", (1.0, 2.0))) is None


# The exit rule: a run without values, or a binding row missed on all the samples that it names

OFFSET = Row("offset_sigma", "offset", "offset.vos_mv", "mV", None, 3.0, False, (27.0,), 40)


def sigma(value, count):
    return Value("offset_sigma", "tt", 27.0, value, "mV", "schematic", count=count)


def gain(value):
    return Value("dc_gain", "tt", 27.0, value, "dB", "schematic")


def test_sample_counts_of_statistics_are_read(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES + "offset_sigma,\"tt temp=27.0, sigma of 4 samples\",3.33,mV,schematic\n")
    assert read_values(path)[0].count == 4


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
@pytest.mark.parametrize("values, words, code", [
    # A short run that misses is not judged
    ([sigma(3.33, 4), gain(70.0)], {"offset_sigma": "not judged, 4 of 40 samples", "dc_gain": "met"}, 0),
    ([sigma(3.33, 39), gain(70.0)], {"offset_sigma": "not judged, 39 of 40 samples", "dc_gain": "met"}, 0),
    # A full run that misses
    ([sigma(3.33, 40), gain(70.0)], {"offset_sigma": "MISSED", "dc_gain": "met"}, 1),
    ([sigma(3.01, 41), gain(70.0)], {"offset_sigma": "MISSED", "dc_gain": "met"}, 1),
    ([sigma(3.0, 40), gain(70.0)], {"offset_sigma": "met", "dc_gain": "met"}, 0),
    # A run without values, beside a short run that misses and beside a full one that holds
    ([sigma(3.33, 4)], {"offset_sigma": "not judged, 4 of 40 samples", "dc_gain": "no values"}, 1),
    ([sigma(2.0, 40)], {"offset_sigma": "met", "dc_gain": "no values"}, 1),
])
def test_exit_rule_in_both_orders_of_the_rows(order, values, words, code):
    rows = [(OFFSET, GAIN)[index] for index in order]
    verdicts = sim.judge(rows, values)
    assert {verdict.row.name: verdict.word for verdict in verdicts} == words
    assert [verdict.row.name for verdict in verdicts] == [row.name for row in rows]
    assert sim.exit_code(verdicts, []) == code


def test_a_failed_bench_without_rows_fails_the_exit():
    assert sim.exit_code(sim.judge([GAIN], [gain(70.0)]), ["operating_point"]) == 1


def test_rows_left_without_samples_are_not_judged():
    verdicts = sim.judge([OFFSET, GAIN], [gain(70.0)], left_out=("offset_sigma",))
    assert [verdict.word for verdict in verdicts] == ["not judged, no samples", "met"]
    assert sim.exit_code(verdicts, []) == 0
    table = sim.worst_table(verdicts, [gain(70.0)])
    assert "offset_sigma" in table and "not judged, no samples" in table


def every_sample(samples, value=75.0, corner="tt"):
    return [Value("cmrr_mismatch", corner, 27.0, value, "dB", "schematic", sample=sample) for sample in samples]


@pytest.mark.parametrize("values, word", [
    (every_sample(range(1, 40)), "not judged, 39 of 40 samples"),
    (every_sample(range(1, 41)), "met"),
    (every_sample(range(1, 41), 69.9), "MISSED"),
    # The fewest samples of any point count
    (every_sample(range(1, 41)) + every_sample(range(1, 40), corner="ss"), "not judged, 39 of 40 samples"),
    (every_sample(range(1, 40), corner="ss") + every_sample(range(1, 41)), "not judged, 39 of 40 samples"),
])
def test_samples_of_a_row_judged_at_every_sample(values, word):
    row = Row("cmrr_mismatch", "cmrr", "cmrr.cmrr_db", "dB", 70.0, None, False, (27.0,), 40, ("tt",))
    assert sim.judge([row], values)[0].word == word


def test_sampled_values_without_their_count_fail():
    with pytest.raises(SimError, match="how many samples"):
        sim.judge([OFFSET], [Value("offset_sigma", "tt", 27.0, 2.0, "mV", "schematic")])


# What signoff sim leaves behind

VALUES = "row,where,value,unit,netlist\n"


@pytest.mark.parametrize("lines, message", [
    ("dc_gain,tt temp=27,79.9,dB,schematic\n", None),
    ("offset_sigma,\"tt temp=27, sigma of 40 samples\",1.7,mV,schematic\n", None),
    ("offset_sigma,\"tt temp=27, sigma of forty samples\",1.7,mV,schematic\n", "can't be read"),
    ("offset_sigma,\"tt temp=27, sigma\",1.7,mV,schematic\n", "can't be read"),
    ("dc_gain,tt at 27,79.9,dB,schematic\n", "can't be read"),
    ("dc_gain,tt temp=27,nan,dB,schematic\n", "can't be read"),
    ("dc_gain,tt temp=27,failed,dB,schematic\n", "can't be read"),
])
def test_values_are_read_or_refused(tmp_path, lines, message):
    path = tmp_path / "values.csv"
    path.write_text(VALUES + lines)
    if message is None:
        assert read_values(path)[0].temp == 27.0
    else:
        with pytest.raises(SimError, match=message):
            read_values(path)


def test_values_at_a_bench_parameter(tmp_path, at_root):
    path = tmp_path / "values.csv"
    path.write_text(VALUES + "startup_lag_ramp_1us,ff ramp=1u temp=125,-0.089,us,schematic\n"
                    "startup_lag_vdd_3v0,ff temp=125 vdd=3.0,-0.965,us,schematic\n")
    first, second = read_values(path)
    assert (first.corner, first.temp, first.settings, first.vdd) == ("ff", 125.0, (("ramp", "1u"),), None)
    assert (second.temp, second.settings, second.vdd) == (125.0, (), 3.0)
    # One run a case: the default ramp, IREF late, two ramps and the lower supply, at the 15 points each
    assert sim.bench_runs(load_setup(CONFIG), "startup", None, None, None) == (5 * 15, 0)


@pytest.mark.parametrize("where, message", [
    ("tt ramp=1u", "can't be read"),
    ("tt ramp= temp=27", "can't be read"),
    ("tt temp=27 vdd=high", "can't be read"),
    ("tt temp=27 sample x", "can't be read"),
    ("tt temp=27 sample", "can't be read"),
    ("tt temp=27 sample 3 4", "can't be read"),
])
def test_garbled_sample_is_refused(tmp_path, where, message):
    path = tmp_path / "values.csv"
    path.write_text(VALUES + f"cmrr_mismatch,{where},75.4,dB,schematic\n")
    with pytest.raises(SimError, match=message):
        read_values(path)


# The rejection rows with mismatch: every sample must hold the specification's goal

PSRR_MISMATCH = Row("psrr_1k_mismatch", "psrr", "psrr.psrr_1k_db", "dB", 60.0, None, False, (27.0, 125.0), 40,
                    ("tt", "ss"))
CMRR_MISMATCH = Row("cmrr_mismatch", "cmrr", "cmrr.cmrr_db", "dB", 70.0, None, False, (-40.0, 27.0), 40,
                    ("tt", "ss"))


@pytest.mark.parametrize("row, value, verdict", [
    (PSRR_MISMATCH, 60.0, "met"), (PSRR_MISMATCH, 59.99, "MISSED"),
    (CMRR_MISMATCH, 70.0, "met"), (CMRR_MISMATCH, 69.99, "MISSED"),
])
def test_rejection_rows_just_past_their_goals(row, value, verdict):
    assert row.verdict(value) == verdict


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_sample_is_the_least_in_both_orders(tmp_path, order):
    path = tmp_path / "values.csv"
    lines = {1: "cmrr_mismatch,tt temp=27 sample 1,91.5,dB,schematic\n",
             2: "cmrr_mismatch,ss temp=-40 sample 30,75.4,dB,schematic\n"}
    path.write_text(VALUES + "".join(lines[number] for number in order))
    found = worst(CMRR_MISMATCH, read_values(path))
    assert (found.corner, found.temp, found.sample, found.value) == ("ss", -40.0, 30, 75.4)


def test_own_rows_of_the_configuration(at_root):
    rows = {row.name: row for row in load_setup(CONFIG).rows}
    assert rows["cmrr_mismatch"].samples == 40 and rows["cmrr_mismatch"].corners == ("tt",)
    assert rows["cmrr_mismatch_ss"].corners == ("ss",) and rows["cmrr_mismatch_ss"].temps == (-40.0,)
    assert rows["psrr_1k_mismatch"].minimum == 60 and rows["psrr_1k_mismatch"].temps == (27.0,)
    assert rows["psrr_1k_mismatch_ss"].corners == ("ss",) and rows["psrr_1k_mismatch_ss"].temps == (125.0,)
    # signoff runs the nominal row at the 15 points and each sampled row at its own point
    assert sim.bench_runs(load_setup(CONFIG), "psrr", None, None, None) == (15 + 2 * 40, 40)
    assert sim.bench_runs(load_setup(CONFIG), "psrr", ["tt"], [27.0], 5) == (1 + 5, 5)
    # --mc 0 leaves the rows with samples out, and the offset bench with them
    assert sim.bench_runs(load_setup(CONFIG), "psrr", None, None, 0) == (15, 0)
    assert sim.bench_runs(load_setup(CONFIG), "offset", None, None, 0) == (0, 0)


def test_own_row_at_an_unknown_corner_is_refused(tmp_path, at_root):
    path = tmp_path / "config.toml"
    path.write_text(CONFIG.read_text().replace('corners = ["tt"]', 'corners = ["tt", "nokit"]', 1))
    with pytest.raises(SimError, match="corners .* of psrr_1k_mismatch are not all corners"):
        load_setup(path)


def test_values_and_runs_at_another_supply(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES + "ugf,ff temp=125.0 vdd=3.0,39.2,MHz,schematic\n")
    assert read_values(path)[0].vdd == 3.0
    run_folder(tmp_path / "runs", "ff_temp_125.0_vdd_3.0", "tau_ns = 4\n")
    assert read_runs(tmp_path / "runs", ["tau_ns"]) == {("ff", 125.0, 3.0): {"tau_ns": 4.0}}


def test_crossing_table_marks_a_miss():
    from turquoise_fold.blocks.fc_ota import study
    values = [Value("dc_gain", corner, temp, 59.0 if corner == "ff" else 70.0, "dB", "schematic",
                    vdd if vdd != 3.3 else None) for corner, temp, vdd in study.CROSSINGS]
    table = study.crossing_table([GAIN], values)
    assert "ff   125 C  3.0 V        59.00 !! " in table
    assert table.count(" !! ") == 1


def test_missing_or_headless_values_fail(tmp_path):
    with pytest.raises(SimError, match="left no"):
        read_values(tmp_path / "values.csv")
    (tmp_path / "values.csv").write_text("row,value\ndc_gain,79\n")
    with pytest.raises(SimError, match="columns"):
        read_values(tmp_path / "values.csv")


def run_folder(root, name, log):
    folder = root / name
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(log)


def test_runs_are_read_by_corner_and_temperature(tmp_path):
    run_folder(tmp_path, "tt_temp_27.0", "tau_ns = 3.5\n")
    run_folder(tmp_path, "ss_temp_-40", "tau_ns = 4.5\n")
    assert read_runs(tmp_path, ["tau_ns"]) == {("tt", 27.0): {"tau_ns": 3.5}, ("ss", -40.0): {"tau_ns": 4.5}}


@pytest.mark.parametrize("name, log, message", [
    ("tt_temp_27", "tau_ns = nan\n", "no number for tau_ns"),
    ("tt_temp_27", "other = 1\n", "no number for tau_ns"),
    ("tt_temp_27_sample_3", "tau_ns = 3\n", "not a run folder"),
    ("corner27", "tau_ns = 3\n", "not a run folder"),
])
def test_garbled_runs_fail(tmp_path, name, log, message):
    run_folder(tmp_path, name, log)
    with pytest.raises(SimError, match=message):
        read_runs(tmp_path, ["tau_ns"])


# Runs counted as they end

def test_a_run_ends_once_idle_at_two_looks(tmp_path, monkeypatch):
    """A log with ngspice still at work in its folder, or one older than the command, is no finished run."""
    folder = tmp_path / "spec" / "offset"
    since = 2000.0
    logs = {}
    for name, stamp in (("tt_temp_27_sample_1", since - 10), ("tt_temp_27_sample_2", since + 10),
                        ("tt_temp_27_sample_3", since + 10)):
        run_folder(folder, name, "")
        logs[name] = folder / name
        os.utime(folder / name / "run.log", (stamp, stamp))
    busy = {logs["tt_temp_27_sample_3"].resolve()}
    monkeypatch.setattr(sim, "working_folders", lambda: set(busy))
    watch = sim.RunWatch(folder, since)
    assert watch.poll() == []
    assert [path.name for path in watch.poll()] == ["tt_temp_27_sample_2"]
    assert watch.poll() == []
    busy.clear()
    assert [path.name for path in watch.poll(once=True)] == ["tt_temp_27_sample_3"]
    assert watch.poll(once=True) == []


def test_working_folders_hold_this_process():
    assert Path.cwd().resolve() in sim.working_folders()


def test_run_names_read_as_signoff_prints_its_points():
    assert sim.run_name(Path("ff_ramp_1u_temp_125.0_sample_110003"), ["temp", "vdd", "ramp"]) == \
        "ff ramp=1u temp=125.0 sample 110003"
    assert sim.run_name(Path("tt_temp_27"), ["temp", "vdd"]) == "tt temp=27"


def test_no_runs_fail(tmp_path):
    with pytest.raises(SimError, match="no runs"):
        read_runs(tmp_path / "none", ["tau_ns"])
    with pytest.raises(SimError, match="no runs"):
        read_runs(tmp_path, ["tau_ns"])


# The sim command

def test_post_layout_needs_the_layout(at_root, capsys, monkeypatch, tmp_path):
    monkeypatch.setattr(sim, "LAYOUT", tmp_path / "fc_ota.gds")
    monkeypatch.setattr(sim, "EXTRACTED", tmp_path / "fc_ota.spice")
    assert main(["sim", "ota", "--design", "design/fc_ota.toml", "--post-layout", "--bench", "supply", "--out",
                 "build/test_sim"]) == 1
    assert "needs the layout" in capsys.readouterr().err


def test_post_layout_extracts_only_a_stale_netlist(at_root, capsys, monkeypatch, tmp_path):
    layout, extracted = tmp_path / "fc_ota.gds", tmp_path / "fc_ota.spice"
    monkeypatch.setattr(sim, "LAYOUT", layout)
    monkeypatch.setattr(sim, "EXTRACTED", extracted)
    calls = []

    def extract(command, **options):
        calls.append(command)
        extracted.write_text("")
        return subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(sim.subprocess, "run", extract)
    layout.write_text("")
    extracted.write_text("")
    os.utime(layout, (1000, 1000))
    os.utime(extracted, (2000, 2000))
    sim.extract(CONFIG, Path("design/fc_ota.toml"))
    assert not calls and "is newer than" in capsys.readouterr().out

    os.utime(extracted, (500, 500))
    sim.extract(CONFIG, Path("design/fc_ota.toml"))
    assert calls == [["signoff", "extract", str(CONFIG), "fc_ota"]]

    extracted.unlink()
    sim.extract(CONFIG, Path("design/fc_ota.toml"))
    assert len(calls) == 2


def test_missing_netlists_name_the_command(tmp_path):
    (tmp_path / "fc_pair.spice").write_text("")
    sim.require_netlists(tmp_path, ["fc_pair"])
    with pytest.raises(SimError, match=r"no .*fc_mirror.spice nor 1 more netlists; `make cells`"):
        sim.require_netlists(tmp_path, ["fc_pair", "fc_mirror", "fc_fold"])


def test_samples_only_for_rows_that_have_them(at_root, monkeypatch, tmp_path):
    asked = {}

    def record(setup, bench, out, corners, temps, samples=None, *rest, **options):
        asked[bench] = samples
        return 0

    monkeypatch.setattr(sim, "run_signoff", record)
    setup = sim.load_setup(Path("signoff/fc_ota.toml"))
    sim.simulate(setup, ["loop", "offset", "slew"], ["tt"], [27.0], tmp_path, 40, 11, False, 1,
                 echo=lambda line: None)
    assert asked == {"loop": None, "offset": 40, "slew": None}


def test_without_samples_the_rows_that_take_them_are_not_judged(at_root, capsys, tmp_path):
    assert main(["sim", "ota", "--design", "design/fc_ota.toml", "--bench", "offset", "--corners", "tt", "--temps",
                 "27", "--mc", "0", "--out", str(tmp_path / "sim")]) == 0
    out = capsys.readouterr().out
    assert "--mc 0 draws none" in out
    assert re.search(r"offset_sigma +mV +<= 3 +not judged, no samples", out)


@pytest.mark.parametrize("samples", ["1", "-2"])
def test_one_sample_or_fewer_is_refused(at_root, capsys, samples):
    assert main(["sim", "ota", "--design", "design/fc_ota.toml", "--bench", "offset", "--mc", samples,
                 "--out", "build/test_sim"]) == 1
    assert "--mc takes 0" in capsys.readouterr().err


def test_a_missed_row_of_40_samples_fails_the_command(tmp_path, monkeypatch, capsys, built_cells):
    """The offset scaled tenfold: signoff sim and sim both fail on the full 40 samples that the row names."""
    project_copy(tmp_path)
    deck = tmp_path / "benches" / "offset.sp"
    deck.write_text(deck.read_text().replace("let vos_mv = (v(out) - v(inp)) * 1e3", "let vos_mv = (v(out) - v(inp)) * 1e4"))
    monkeypatch.chdir(tmp_path)
    assert main(["sim", "ota", "--bench", "offset", "--corners", "tt", "--temps", "27", "--mc", "40", "-j", "2"]) == 1
    captured = capsys.readouterr()
    assert re.search(r"offset_sigma +\d+\.?\d* +mV +tt 27 C +<= 3 +MISSED", captured.out)
    assert "[40/40 runs]" in captured.out
    assert "rows missed: offset_sigma" in captured.err and "simulations failed" not in captured.err
    assert read_values(tmp_path / "build" / "sim" / "offset" / "spec" / "values.csv")[0].count == 40


def test_unknown_corner_or_bench_is_refused(at_root, capsys):
    assert main(["sim", "ota", "--design", "design/fc_ota.toml", "--corners", "tt,nokit", "--out",
                 "build/test_sim"]) == 1
    assert "names nokit" in capsys.readouterr().err
    assert main(["sim", "ota", "--design", "design/fc_ota.toml", "--bench", "loop,hum", "--out",
                 "build/test_sim"]) == 1
    assert "names hum" in capsys.readouterr().err


def figures(capsys):
    return capsys.readouterr().out


def test_supply_bench_against_the_branch_currents(at_root, tmp_path, capsys):
    """Design review R10: the supply bench holds the tail once, inside I3 + I4."""
    out = tmp_path / "sim"
    assert main(["sim", "ota", "--design", "design/fc_ota.toml", "--bench", "supply", "--corners", "tt",
                 "--temps", "27", "-j", "1", "--out", str(out)]) == 0
    idd = read_values(out / "supply" / "spec" / "values.csv")[0].value
    setup = load_setup(CONFIG)
    assert sim.run_signoff(setup, "operating_point", out / "op", ["tt"], [27.0], echo=lambda line: None) == 0
    op = read_runs(out / "op" / "spec" / "operating_point", NAMES + ["ids_q3", "ids_q11", "ids_qb4", "ids_qb6"])
    point = op[("tt", 27.0)]
    design = load_design(ROOT / "design" / "fc_ota.toml")
    branches = (2 * abs(point["ids_q3"]) * design.device("Q3").units + 10.0e-6
                + sum(abs(point[f"ids_{name.lower()}"]) * design.device(name).units for name in ("Q11", "QB4", "QB6")))
    assert idd == pytest.approx(branches * 1e6, rel=0.005)


def offset_sigma(out):
    return read_values(out / "offset" / "spec" / "values.csv")[0].value


def test_monte_carlo_repeats_with_its_seed(at_root, tmp_path):
    runs = {}
    for label, seed in (("first", 11), ("again", 11), ("other", 12)):
        out = tmp_path / label
        assert main(["sim", "ota", "--bench", "offset", "--corners", "tt", "--temps", "27", "--mc", "4",
                     "--seed", str(seed), "-j", "2", "--out", str(out)]) == 0
        runs[label] = offset_sigma(out)
    assert runs["first"] == runs["again"]
    assert runs["first"] != runs["other"]


@pytest.mark.parametrize("scale, says, not_said", [
    # A vector of no node voids every run
    ("v(nowhere)", "simulations failed in supply", "rows missed"),
    # The supply current scaled past the specification's 250 uA: signoff sim exits 1, but every run ran
    ("1e7", "rows missed: supply_current", "simulations failed"),
])
def test_a_failed_simulation_or_a_missed_row_fails_the_command(tmp_path, monkeypatch, capsys, built_cells, scale,
                                                               says, not_said):
    project_copy(tmp_path)
    deck = tmp_path / "benches" / "supply.sp"
    deck.write_text(deck.read_text().replace("let idd_ua = -i(vdd) * 1e6", f"let idd_ua = -i(vdd) * {scale}"))
    monkeypatch.chdir(tmp_path)
    assert main(["sim", "ota", "--bench", "supply", "--corners", "tt", "--temps", "27", "-j", "1"]) == 1
    err = capsys.readouterr().err
    assert says in err and not_said not in err


# The headroom report

def runs_with(headrooms):
    """Operating points at which every device keeps 1 V but those given."""
    runs = {}
    for point, changed in headrooms.items():
        figures = {}
        for name in LIMITS:
            figures[f"vds_{name.lower()}"], figures[f"vdss_{name.lower()}"] = 1.2, 0.2
        for name, room in changed.items():
            figures[f"vds_{name.lower()}"] = -(0.2 + room) if name.startswith(("Q3", "Q4", "Q5", "Q6", "Q11",
                                                                                "QB4", "QB5")) else 0.2 + room
        runs[point] = figures
    return runs


@pytest.mark.parametrize("name, room, status", [
    ("Q3", 0.0999, "FAIL"), ("Q3", 0.1001, "PASS"), ("Q10", 0.0999, "FAIL"), ("Q10", 0.1001, "PASS"),
    ("QT", 0.0499, "FAIL"), ("QT", 0.0501, "PASS"), ("Q7", 0.0499, "FAIL"), ("Q7", 0.0501, "PASS"),
])
def test_headroom_limits(name, room, status):
    assert check_headroom(runs_with({("tt", 27.0): {name: room}})).status == status


@pytest.mark.parametrize("first, second, where", [(0.12, 0.15, "tt 27 C"), (0.15, 0.12, "ff -40 C")])
def test_headroom_reports_the_least_in_both_orders(first, second, where):
    result = check_headroom(runs_with({("tt", 27.0): {"Q9": first}, ("ff", -40.0): {"Q9": second}}))
    assert f"Q9    least VDS - VDSAT   120.0 mV at {where}" in "\n".join(result.lines)


def test_headroom_without_a_device_or_a_point_fails():
    runs = runs_with({("tt", 27.0): {}})
    del runs[("tt", 27.0)]["vdss_q9"]
    with pytest.raises(CheckError, match="Q9"):
        check_headroom(runs)
    with pytest.raises(CheckError, match="no operating point"):
        check_headroom({})


def test_headroom_of_the_committed_design(at_root, tmp_path, capsys):
    assert main(["check", "headroom", "-j", "2", "--out", str(tmp_path / "headroom")]) == 0
    assert "CHECK PASS" in capsys.readouterr().out


def knee(run, model, vg, vb, w_um, l_um):
    """VDS at which ID reaches 95 % of the saturation line extrapolated back from 1.5 V."""
    sign = 1 if model.endswith("nmos") else -1
    deck = run / "knee.sp"
    deck.write_text((CASES / "knee.sp").read_text().format(model=model, vg=sign * vg, vb=-sign * vb, w=w_um, l=l_um,
                                                          vd_stop=sign * 1.5, vd_step=sign * 0.002))
    ngspice.run(deck, get_kit("ihp-sg13g2"))
    data = np.loadtxt(run / "knee.txt")
    vds, current = np.abs(data[:, 0]), data[:, 1]
    slope = np.gradient(current, vds)
    line = current[-1] - slope[-1] * (vds[-1] - vds)
    return float(vds[np.argmax(current >= 0.95 * line)])


@pytest.mark.parametrize("name", ["Q9", "Q3"])
def test_report_vdsat_against_the_knee_of_a_sweep(at_root, tmp_path, name):
    setup = load_setup(CONFIG)
    assert sim.run_signoff(setup, "operating_point", tmp_path / "op", ["tt"], [27.0], echo=lambda line: None) == 0
    lower = name.lower()
    point = read_runs(tmp_path / "op" / "spec" / "operating_point", [f"vgs_{lower}", f"vsb_{lower}",
                                                                    f"vdss_{lower}"])[("tt", 27.0)]
    device = load_design(ROOT / "design" / "fc_ota.toml").device(name)
    run = ngspice.prepare(tmp_path / "knee", get_kit("ihp-sg13g2"))
    found = knee(run, device.model, abs(point[f"vgs_{lower}"]), abs(point[f"vsb_{lower}"]), device.unit_w_um,
                 device.l_um)
    assert found == pytest.approx(abs(point[f"vdss_{lower}"]), rel=0.15)


# The cross-checks

def slew_case(rise, fall, i3=40e-6, tail=50e-6):
    point = ("tt", 27.0)
    return [point], {point: {"rise_vus": rise, "fall_vus": fall}}, {point: {"i3": i3, "tail": tail}}


@pytest.mark.parametrize("rate, status", [(29.9, "FAIL"), (30.1, "PASS"), (49.9, "PASS"), (50.1, "FAIL")])
def test_slew_ratio_limits(rate, status):
    # 1 pF and 50 uA: 30 V/us is a ratio of 0.6, 50 V/us one of 1.0
    assert slew_rows(*slew_case(rate, 40.0), 1e-12).status == status
    assert slew_rows(*slew_case(40.0, rate), 1e-12).status == status


def test_slew_ratio_states_both_currents():
    result = slew_rows(*slew_case(40.0, 40.0), 1e-12)
    assert "SR x CL / ITAIL 0.800, SR x CL / I3 1.000 (I3 / ITAIL 0.800)" in "\n".join(result.lines)


@pytest.mark.parametrize("case", [slew_case(float("nan"), 40.0), slew_case(40.0, 40.0, i3=-1.0),
                                  ([("ss", 27.0)], *slew_case(40.0, 40.0)[1:])])
def test_garbled_slew_figures_fail(case):
    with pytest.raises(CheckError):
        slew_rows(*case, 1e-12)


@pytest.mark.parametrize("tau_ns, status", [(3.18, "FAIL"), (3.19, "PASS"), (5.29, "PASS"), (5.31, "FAIL")])
def test_ugf_against_the_time_constant(tau_ns, status):
    # 40 MHz: 1 / (2 pi tau) is 25 % above it at tau = 3.183 ns and 25 % below at tau = 5.305 ns
    point = ("tt", 27.0)
    assert ugf_rows([point], {point: 40.0}, {point: tau_ns}).status == status


def test_garbled_ugf_figures_fail():
    point = ("tt", 27.0)
    with pytest.raises(CheckError):
        ugf_rows([point], {point: 40.0}, {point: float("inf")})
    with pytest.raises(CheckError):
        ugf_rows([point], {point: 40.0}, {})


def test_cross_checks_of_the_committed_design(at_root, tmp_path, capsys):
    """At tt and 27 C and at the worst points of the ugf, slew_rise and slew_fall rows."""
    assert main(["check", "cross", "--design", "design/fc_ota.toml", "-j", "2", "--out",
                 str(tmp_path / "cross")]) == 0
    out = capsys.readouterr().out
    assert "tt 27 C rise: SR x CL / ITAIL" in out and "tt 27 C: loop UGF" in out
    assert "CHECK PASS: 2 passed" in out
