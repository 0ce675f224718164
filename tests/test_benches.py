"""Each bench of the specification's stretch rows against a second method, at tt and 27 C."""

import math
import os
import re
import subprocess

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
            assert sim.run_signoff(setup, bench, out / bench, ["tt"], [27.0], echo=lambda line: None) == 0, bench
            log = next((out / bench / "spec" / bench).glob("*/run.log")).read_text()
            figures[bench] = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)$", log, re.M)
                              if _number(value)}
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
               "--at", "tstep=5p", "-j", "1", "--out", str(folder)]
    assert subprocess.run(command, capture_output=True, text=True).returncode == 0
    log, = (folder / "spec" / "settle").glob("tt_temp_27*_tstep_5p/run.log")
    fine = predict.parse_figures(log.read_text(), ["t_settle_ns"])["t_settle_ns"]
    assert fine == pytest.approx(typical["settle"]["t_settle_ns"], rel=0.02)


def listed_misses() -> set:
    return set(re.findall(r"^miss:(\S+)\s", (ROOT / "signoff" / "pending").read_text(), re.M))


def test_startup_against_the_bias_lines(typical):
    """The bias lines reach 95 % of their final values in the same order of time as the supply current, and
    no later; where a line is later, the case stays listed in signoff/pending."""
    start = typical["startup"]["t_start_us"]
    lines = {line: typical["startup"][f"t_{line}_us"] for line in ("vbp", "vcp", "vcn")}
    for time in lines.values():
        assert start / 3 < time < 3 * start
    late = {f"startup_{line}_after_current" for line, time in lines.items() if time > start}
    assert late == {miss for miss in listed_misses() if miss.startswith("startup_")}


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
    from turquoise_fold import study
    found = study.clamps(load_setup(CONFIG), ROOT / "design" / "fc_ota.toml", ["tt"], [27.0], tmp_path / "clamps", 1,
                         echo=lambda line: None)
    point = ("tt", 27.0)
    lift = found["with"][point]["f1_low_rise_v"] - found["without"][point]["f1_low_rise_v"]
    assert lift > 0.05
    assert found["with"][point]["rise_vus"] > found["without"][point]["rise_vus"]
