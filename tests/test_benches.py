"""Each bench of the specification's stretch rows against a second method, at tt and 27 C."""

import math
import os
import re
import subprocess
import tomllib

import pytest

from turquoise_fold import ngspice, predict, sim
from turquoise_fold.cli import main
from turquoise_fold.design import load_design
from turquoise_fold.kit import get_kit
from turquoise_fold.sim import load_setup

from conftest import CASES, ROOT, project_copy

KIT = get_kit("ihp-sg13g2")
CONFIG = ROOT / "signoff" / "fc_ota.toml"
BOLTZMANN = 1.380649e-23
# sg13_hv_nmos peaks near a gm/ID of 30 in weak inversion at 27 C, so its slope factor is about 1.3
SLOPE_FACTOR = 1.3
# The run folder of tt and 27 C without a changed parameter
DEFAULT_RUN = re.compile(r"^tt_temp_27(\.0)?$")


@pytest.fixture
def at_root(monkeypatch, built_cells):
    monkeypatch.chdir(ROOT)


@pytest.fixture(scope="module")
def typical(tmp_path_factory, built_cells):
    """Every bench and the operating point at tt and 27 C, through signoff sim."""
    out = tmp_path_factory.mktemp("typical")
    setup = load_setup(CONFIG)
    figures = {}
    here = os.getcwd()
    os.chdir(ROOT)
    try:
        for bench in ("loop", "noise", "psrr", "cmrr", "settle", "swing", "startup", "operating_point"):
            # No mismatch samples: the rejection rows' samples have tests of their own
            assert sim.run_signoff(setup, bench, out / bench, ["tt"], [27.0], samples=0,
                                   echo=lambda line: None) == 0, bench
            # The start-up rows run their cases too, each in a folder of its own
            for log in (out / bench / "spec" / bench).glob("*/run.log"):
                found = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)$", log.read_text(), re.M)
                         if _number(value)}
                figures[bench if DEFAULT_RUN.match(log.parent.name) else f"{bench} {log.parent.name}"] = found
    finally:
        os.chdir(here)
    return figures


def _number(text):
    try:
        return math.isfinite(float(text))
    except ValueError:
        return False


def second(deck_name: str, tmp_path, names: list) -> dict:
    """A deck of tests/cases on the committed cells at tt and 27 C, run by ngspice alone."""
    cells = [str(path) for path in sorted((ROOT / "build" / "cells").glob("*.spice"))]
    run = ngspice.prepare(tmp_path / deck_name, KIT)
    deck = run / f"{deck_name}.sp"
    text = (CASES / f"{deck_name}.sp").read_text()
    deck.write_text(predict.bench_deck(text, cells, "typ", 27.0))
    return predict.parse_figures(ngspice.run(deck, KIT, timeout=1200), names)


def test_noise_floor_against_the_devices_gm(typical):
    """The white floor at 1 MHz: the pair, the folding sources and the mirror, each referred by gm1."""
    op = typical["operating_point"]
    design = load_design(ROOT / "design" / "fc_ota.toml")
    gm = {name: abs(op[f"gm_{name.lower()}"]) * design.device(name).units for name in ("Q1", "Q3", "Q9")}
    gamma = SLOPE_FACTOR * 2 / 3
    density = 2 * 4 * BOLTZMANN * 300.15 * gamma / gm["Q1"] * (1 + gm["Q3"] / gm["Q1"] + gm["Q9"] / gm["Q1"])
    assert typical["noise"]["vn_1m_nv"] == pytest.approx(math.sqrt(density) * 1e9, rel=0.25)
    # the 10 kHz figure lies above the floor, on the flicker noise
    assert typical["noise"]["vn_10k_nv"] > typical["noise"]["vn_1m_nv"]


def test_psrr_against_a_ripple_on_vdd(typical, tmp_path, built_cells):
    found = second("psrr_ripple", tmp_path, ["psrr_ripple_db"])
    assert abs(found["psrr_ripple_db"] - typical["psrr"]["psrr_1k_db"]) <= 1.0


def test_cmrr_against_a_common_mode_sweep(typical, tmp_path, built_cells):
    found = second("cmrr_sweep", tmp_path, ["cmrr_sweep_db"])
    assert abs(found["cmrr_sweep_db"] - typical["cmrr"]["cmrr_db"]) <= 2.0


def test_swing_gain_at_mid_rail_against_the_loop_gain(typical):
    """Design review R8: the swing bench's open-loop gain at 1.65 V is the loop's DC gain."""
    assert abs(typical["swing"]["gain_mid_db"] - typical["loop"]["dc_gain_db"]) <= 3.0
    assert typical["swing"]["out_low_v"] < 1.65 < typical["swing"]["out_high_v"]


def test_settling_against_a_ten_times_finer_step(typical, at_root, tmp_path):
    folder = tmp_path / "fine"
    command = ["signoff", "sim", str(CONFIG), "settle", "--schematic", "--corner", "tt", "--at", "temp=27",
               "--at", "tstep=20p", "-j", "1", "--out", str(folder)]
    assert subprocess.run(command, capture_output=True, text=True).returncode == 0
    log, = (folder / "spec" / "settle").glob("tt_temp_27*_tstep_20p/run.log")
    fine = predict.parse_figures(log.read_text(), ["t_settle_ns"])["t_settle_ns"]
    assert fine == pytest.approx(typical["settle"]["t_settle_ns"], rel=0.02)


def listed_misses() -> set:
    return set(re.findall(r"^miss:(\S+)\s", (ROOT / "signoff" / "pending").read_text(), re.M))


LINES = ("vbp", "vcp", "vbn", "vcn")
# The runs of the start-up cases at tt and 27 C, by their folders, and the end of their rows' names
STARTUP_CASES = {"startup": "", "startup tt_iref_delay_5u_step_10n_temp_27.0": "_iref_late",
                 "startup tt_ramp_1u_temp_27.0": "_ramp_1us", "startup tt_ramp_100u_temp_27.0": "_ramp_100us",
                 "startup tt_temp_27.0_vdd_3.0": "_vdd_3v0"}
STARTUP_FIGURES = {"lag": "lag_us", "stuck": "stuck_pct"}


def own_startup_rows() -> dict:
    return {row["name"]: row for row in tomllib.loads(CONFIG.read_text())["spec"] if row["name"].startswith("startup_")}


def startup_bound(figure: str) -> float:
    """The upper bound of a start-up figure, which every own row of that figure shares."""
    bounds = {row["max"] for row in own_startup_rows().values() if row["figure"] == f"startup.{figure}"}
    assert len(bounds) == 1, bounds
    return bounds.pop()


def test_startup_against_the_bias_lines(typical):
    """Each case at tt and 27 C: the lines settle in the same order of time as the supply current, lag follows
    from the printed times, and a row past its bound, or a line later than the current, is listed in
    signoff/pending."""
    assert {name for name in typical if name.startswith("startup")} == set(STARTUP_CASES)
    rows = own_startup_rows()
    missed = set()
    for run, case in STARTUP_CASES.items():
        figures = typical[run]
        start = figures["t_start_us"]
        times = [figures[f"t_{line}_us"] for line in LINES]
        for time in times:
            assert start / 3 < time < 3 * start, run
        assert figures["lag_us"] == pytest.approx(max(times) - start, abs=1e-4), run
        for kind, figure in STARTUP_FIGURES.items():
            assert f"startup_{kind}{case}" in rows
            if figures[figure] > startup_bound(figure):
                missed.add(f"startup_{kind}{case}")
    assert missed <= listed_misses()
    default = typical["startup"]
    late = {f"startup_{line}_after_current" for line in LINES if default[f"t_{line}_us"] > default["t_start_us"]}
    assert late == {miss for miss in listed_misses() if miss.endswith("_after_current")}


def test_startup_time_follows_the_reference(typical):
    """The supply current follows IREF, so its settling time scales with the ramp and moves with IREF's delay."""
    start = typical["startup"]["t_start_us"]
    assert typical["startup tt_ramp_1u_temp_27.0"]["t_start_us"] == pytest.approx(start / 10, rel=0.02)
    assert typical["startup tt_ramp_100u_temp_27.0"]["t_start_us"] == pytest.approx(start * 10, rel=0.02)
    assert typical["startup tt_iref_delay_5u_step_10n_temp_27.0"]["t_start_us"] == pytest.approx(start + 5, abs=0.2)


# The start-up bench's measures on a stand-in for fc_ota whose current and lines are ramps of known ends
STAND_IN = CASES / "startup_stand_in.spice"
# Final values near the schematic's at tt and 27 C; load is the stand-in's supply current besides IREF
STAND_IN_FINALS = {"load": 100e-6, "vbp": 0.86, "vcp": 1.24, "vbn": 0.81, "vcn": 1.24}
IREF = 10e-6
# The load ramps with IREF over the default 10 us, so the supply current leaves its 5 % band at 9.5 us
LOAD_TIME = 10e-6
LINE_TIME = 8e-6
PRINTED = ["t_start_us", "t_vbp_us", "t_vcp_us", "t_vbn_us", "t_vcn_us", "lag_us", "stuck_pct"]


def stand_in(folder, times=None, offsets=None, patch=None) -> dict:
    """The start-up bench's default case on the stand-in, run by ngspice alone.

    times: when the load or a line reaches its final value. offsets: how far its final value lies from its
    operating point, relative to the operating point; that of load applies to the whole supply current.
    patch: (old, new) text of the bench."""
    times, offsets = times or {}, offsets or {}
    values = {}
    for name, final in STAND_IN_FINALS.items():
        shift = 1 + offsets.get(name, 0.0)
        values[f"{name}_time"] = times.get(name, LOAD_TIME if name == "load" else LINE_TIME)
        values[f"{name}_final"] = final
        values[f"{name}_op"] = (final + IREF) / shift - IREF if name == "load" else final / shift
    text = (ROOT / "benches" / "startup.sp").read_text()
    if patch:
        assert patch[0] in text
        text = text.replace(*patch)
    lines = text.splitlines()
    kept = [line for line in lines[1:] if not re.match(r"\s*\.(lib|include)\b", line, re.I)]
    head = [lines[0], f".include {STAND_IN}", ".param " + " ".join(f"{name}={value!r}" for name, value in values.items())]
    run = ngspice.prepare(folder, KIT)
    deck = run / "startup.sp"
    deck.write_text("\n".join(head + kept) + "\n")
    return predict.parse_figures(ngspice.run(deck, KIT, timeout=600, strict=False), PRINTED)


def test_stand_in_on_time(tmp_path):
    found = stand_in(tmp_path)
    assert found["t_start_us"] == pytest.approx(9.5, abs=1e-3)
    assert [found[f"t_{line}_us"] for line in LINES] == pytest.approx([7.6] * 4, abs=1e-3)
    assert found["lag_us"] == pytest.approx(-1.9, abs=1e-3)
    assert found["stuck_pct"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("line", LINES)
@pytest.mark.parametrize("late", [0.05e-6, -0.05e-6])
def test_lag_just_past_its_bound(tmp_path, line, late):
    """One line reaches its end 50 ns after or before the current, so it leaves its band 47.5 ns after or before."""
    found = stand_in(tmp_path, times={line: LOAD_TIME + late})
    assert found["lag_us"] == pytest.approx(0.95 * late * 1e6, abs=1e-3)
    assert (found["lag_us"] > startup_bound("lag_us")) == (late > 0)


@pytest.mark.parametrize("first, last", [(0.3e-6, 0.1e-6), (0.1e-6, 0.3e-6)])
def test_lag_is_the_latest_line_in_both_orders(tmp_path, first, last):
    found = stand_in(tmp_path, times={"vbp": LOAD_TIME + first, "vcn": LOAD_TIME + last})
    assert found["lag_us"] == pytest.approx(0.95 * 0.3, abs=1e-3)


@pytest.mark.parametrize("name", STAND_IN_FINALS)
@pytest.mark.parametrize("offset", [0.051, 0.049])
def test_stuck_just_past_its_bound(tmp_path, name, offset):
    """The end of the ramp lies 5.1 % or 4.9 % from the operating point in the supply current or one line."""
    found = stand_in(tmp_path, offsets={name: offset})
    assert found["stuck_pct"] == pytest.approx(100 * offset, abs=1e-4)
    assert (found["stuck_pct"] > startup_bound("stuck_pct")) == (offset > 0.05)


@pytest.mark.parametrize("first, last", [(0.03, 0.049), (0.049, 0.03)])
def test_stuck_is_the_largest_in_both_orders(tmp_path, first, last):
    found = stand_in(tmp_path, offsets={"load": first, "vcn": last})
    assert found["stuck_pct"] == pytest.approx(4.9, abs=1e-4)


@pytest.mark.parametrize("measure, lost", [("t_exit when idd_error", "t_start_us")] +
                         [(f"{line}_exit when {line}_error", f"t_{line}_us") for line in LINES])
def test_a_settling_time_that_is_never_found_prints_no_lag(tmp_path, measure, lost):
    """A band of 200 % that the current or a line never leaves: no time and no lag, never a partial pick."""
    found = stand_in(tmp_path, patch=(f"{measure}=0.05", f"{measure}=2"))
    assert lost not in found and "lag_us" not in found
    assert found["stuck_pct"] == pytest.approx(0, abs=1e-6)


def test_a_final_value_that_is_never_found_prints_no_stuck(tmp_path):
    found = stand_in(tmp_path, patch=("vcn_final find vcn_line at=$&end", "vcn_final find vcn_line at=250u"))
    assert not {"t_vcn_us", "lag_us", "stuck_pct"} & set(found)


# The start-up bench's default case in signoff sim

def startup_in_a_copy(folder, patches) -> str:
    """signoff sim of the start-up bench at tt and 27 C in a project copy with the bench patched, and its output,
    which must fail.

    The cases' parameters are set to their defaults, the step to the 10 us ramp's 20 ns, so that every start-up
    row takes the one run."""
    project_copy(folder)
    deck = folder / "benches" / "startup.sp"
    text = deck.read_text()
    for old, new in patches:
        assert old in text
        text = text.replace(old, new)
    deck.write_text(text)
    command = ["signoff", "sim", "signoff/fc_ota.toml", "startup", "--schematic", "--corner", "tt", "--at", "temp=27",
               "--at", "ramp=10u", "--at", "iref_delay=0", "--at", "step=20n", "--at", "vdd=3.3", "-j", "1", "--out", str(folder / "runs")]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=os.environ | {"PDK": "ihp-sg13g2"})
    assert done.returncode == 1, done.stdout + done.stderr
    return done.stdout


def test_startup_rows_refuse_a_missing_or_garbled_figure(tmp_path, built_cells):
    output = startup_in_a_copy(tmp_path, [("print lag_us", "echo lag_us = garbled"), ("print stuck_pct\n", "")])
    assert "row startup, measured on the schematic: 9.53" in output
    rows = own_startup_rows()
    for name in rows:
        assert f"row {name}, not measured" in output
    figures = [row["figure"] for row in rows.values()]
    assert output.count("lag_us has no value") == figures.count("startup.lag_us")
    assert output.count("no line 'stuck_pct = number' was printed") == figures.count("startup.stuck_pct")


def test_a_final_value_outside_the_run_voids_every_startup_row(tmp_path, built_cells):
    """The final values are read 1 us before the run's end; read 1 us after it there are none, and nothing may be
    printed from them."""
    output = startup_in_a_copy(tmp_path, [("let end = time[length(time) - 1] - 1u",
                                           "let end = time[length(time) - 1] + 1u")])
    for name in ["startup", *own_startup_rows()]:
        assert f"row {name}, not measured: 1 of 1 runs gave no value" in output
    assert (tmp_path / "runs" / "spec" / "values.csv").read_text().splitlines() == ["row,where,value,unit,netlist"]


def test_a_measure_that_finds_nothing_voids_the_run(tmp_path, monkeypatch, capsys, built_cells):
    """A settling band that the output never leaves has no exit; the run must fail, never print a zero."""
    project_copy(tmp_path)
    deck = tmp_path / "benches" / "settle.sp"
    deck.write_text(deck.read_text().replace("when error=0.5m cross=last", "when error=10 cross=last"))
    monkeypatch.chdir(tmp_path)
    assert main(["sim", "ota", "--bench", "settle", "--corners", "tt", "--temps", "27", "-j", "1"]) == 1
    assert "simulations failed in settle" in capsys.readouterr().err


def test_clamps_conduct_at_tt(at_root, tmp_path):
    """Design review R3: on the rising step Q12 holds F1 up against the run without the clamps."""
    from turquoise_fold.blocks.fc_ota import study
    found = study.clamps(load_setup(CONFIG), ROOT / "design" / "fc_ota.toml", ["tt"], [27.0], tmp_path / "clamps", 1,
                         echo=lambda line: None)
    point = ("tt", 27.0)
    lift = found["with"][point]["f1_low_rise_v"] - found["without"][point]["f1_low_rise_v"]
    assert lift > 0.05
    assert found["with"][point]["rise_vus"] > found["without"][point]["rise_vus"]
