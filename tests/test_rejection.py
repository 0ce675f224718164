"""The CMRR with mismatch against a second method: the open-loop amplifier's gains in the same sample."""

import math
from contextlib import chdir
from pathlib import Path

import pytest

from turquoise_fold import predict, sim
from turquoise_fold.sim import load_setup

from conftest import ROOT

CONFIG = ROOT / "signoff" / "fc_ota.toml"
SAMPLES = 5
SEED = 1


def sample_figures(folder: Path, name: str) -> dict:
    """One figure of each mismatch sample that a signoff sim left in folder, keyed by the sample's seed.

    The bench's nominal run is passed over; any other run without a number for the figure is an error.
    """
    if not folder.is_dir():
        raise ValueError(f"signoff sim left no runs in {folder}")
    figures = {}
    for run in sorted(folder.iterdir()):
        match = sim.RUN_FOLDER.match(run.name)
        if match is None:
            raise ValueError(f"{run} is not a run folder")
        if match["sample"] is None:
            continue
        log = run / "run.log"
        if not log.is_file():
            raise ValueError(f"{run} holds no run.log")
        value = predict.parse_figures(log.read_text(errors="replace"), [name]).get(name)
        if not isinstance(value, float) or not math.isfinite(value):
            raise ValueError(f"{log} gives no number for {name}")
        figures[int(match["sample"])] = value
    if not figures:
        raise ValueError(f"signoff sim left no mismatch samples in {folder}")
    return figures


@pytest.fixture(scope="module")
def rejection(tmp_path_factory, built_cells):
    """cmrr_db of the buffer and cmrr_open_db of the open-loop amplifier in the same samples at tt and 27 C."""
    out = tmp_path_factory.mktemp("rejection")
    setup = load_setup(CONFIG)
    figures = {}
    with chdir(ROOT):
        for bench, name in (("cmrr", "cmrr_db"), ("cmrr_open", "cmrr_open_db")):
            code = sim.run_signoff(setup, bench, out / bench, ["tt"], [27.0], samples=SAMPLES, seed=SEED,
                                   echo=lambda line: None)
            assert code == 0, bench
            figures[bench] = sample_figures(out / bench / "spec" / bench, name)
    return figures


def test_cmrr_with_mismatch_against_the_open_loop_gains(rejection):
    buffer, open_loop = rejection["cmrr"], rejection["cmrr_open"]
    assert len(buffer) == SAMPLES
    assert buffer.keys() == open_loop.keys()
    # Without mismatch every sample would give the nominal figure, and the comparison would hold trivially
    assert max(buffer.values()) - min(buffer.values()) > 1.0
    for sample, figure in buffer.items():
        assert abs(figure - open_loop[sample]) <= 1.0, f"sample {sample}"


@pytest.mark.parametrize("log", [
    "No. of Data Rows : 1\n",
    "cmrr_db = failed\n",
    "cmrr_db = nan\n",
    "cmrr_db = 8.1e+01,-3.2e+00\n",
])
def test_missing_or_garbled_sample_figure_fails(tmp_path, log):
    for sample, text in ((1, "cmrr_db = 8.1e+01\n"), (2, log)):
        run = tmp_path / f"tt_temp_27.0_sample_{sample}"
        run.mkdir()
        (run / "run.log").write_text(text)
    with pytest.raises(ValueError, match="tt_temp_27.0_sample_2/run.log gives no number for cmrr_db"):
        sample_figures(tmp_path, "cmrr_db")


def test_sample_without_its_log_fails(tmp_path):
    (tmp_path / "tt_temp_27.0").mkdir()
    (tmp_path / "tt_temp_27.0" / "run.log").write_text("cmrr_db = 1.148e+02\n")
    (tmp_path / "tt_temp_27.0_sample_1").mkdir()
    with pytest.raises(ValueError, match="holds no run.log"):
        sample_figures(tmp_path, "cmrr_db")


def test_runs_without_samples_fail(tmp_path):
    (tmp_path / "tt_temp_27.0").mkdir()
    (tmp_path / "tt_temp_27.0" / "run.log").write_text("cmrr_db = 1.148e+02\n")
    with pytest.raises(ValueError, match="no mismatch samples"):
        sample_figures(tmp_path, "cmrr_db")
