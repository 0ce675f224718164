"""The noise bench's shares of the output noise at 10 kHz by device group, at tt and 27 C."""

import os
import re
import subprocess

import pytest

from turquoise_fold import ngspice, predict
from turquoise_fold.design import load_design
from turquoise_fold.kit import get_kit

from conftest import ROOT, project_copy

KIT = get_kit("ihp-sg13g2")
SHARES = ["share_pair_pct", "share_fold_pct", "share_mirror_pct", "share_other_pct"]
FREQUENCY = 10e3
# The first unit of Q1 in the schematic, and the PSP operating-point variables of its drain noise
Q1 = "@n.xdut.xpair.xq1_1.nsg13_hv_nmos"
Q1_VARIABLES = ["sid", "sfl", "lp_ef", "gm"]


def signoff_noise(folder, out) -> tuple:
    """signoff sim of the noise bench on the schematic at tt and 27 C, run from folder: the run and its log."""
    command = ["signoff", "sim", "signoff/fc_ota.toml", "noise", "--schematic", "--corner", "tt", "--at", "temp=27",
               "-j", "1", "--out", str(out)]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=os.environ | {"PDK": "ihp-sg13g2"})
    log, = (out / "spec" / "noise").glob("*/run.log")
    return done, log.read_text()


def alone(folder, text: str, cells: list, names: list) -> dict:
    """A version of the bench run by ngspice alone at tt and 27 C, failing on any error line."""
    run = ngspice.prepare(folder, KIT)
    deck = run / "noise.sp"
    deck.write_text(predict.bench_deck(text, [str(cell) for cell in cells], "typ", 27.0))
    return predict.parse_figures(ngspice.run(deck, KIT, timeout=600), names)


def bench_text() -> str:
    return (ROOT / "benches" / "noise.sp").read_text()


@pytest.fixture(scope="module")
def typical(tmp_path_factory, built_cells):
    done, log = signoff_noise(ROOT, tmp_path_factory.mktemp("noise"))
    assert done.returncode == 0, done.stdout + done.stderr
    return predict.parse_figures(log, ["vn_10k_nv", *SHARES, "sum_error_pct"])


def test_shares_sum_to_the_whole(typical):
    shares = [typical[name] for name in SHARES]
    for share in shares:
        assert 0 < share < 100
    assert sum(shares) == pytest.approx(100, abs=0.5)
    # sum_error_pct is the same check, from the devices' powers before they are grouped
    assert typical["sum_error_pct"] == pytest.approx(abs(sum(shares) - 100), abs=1e-6)


# One device of each group, left out of the bench's list of devices, so that its vector is never made
@pytest.mark.parametrize("device", ["xpair.xq2", "xfold.xq4", "xmirror.xq10", "xclamp.xq13"])
def test_a_missing_device_vector_prints_no_share(tmp_path, built_cells, device):
    project_copy(tmp_path)
    deck = tmp_path / "benches" / "noise.sp"
    text = deck.read_text()
    # The list runs from "foreach device" to the loop's first line, over continuation lines
    start = text.index("foreach device ")
    end = text.index("\n  ", start)
    listed = text[start:end]
    assert re.search(rf"\s{re.escape(device)}\b", listed)
    deck.write_text(text[:start] + re.sub(rf"\s{re.escape(device)}\b", "", listed) + text[end:])
    done, log = signoff_noise(tmp_path, tmp_path / "runs")
    assert done.returncode == 1, done.stdout + done.stderr
    assert f"vector {device} is not available" in log
    assert "vn_10k_nv" in log
    assert not re.search(r"^\s*(share_\w+|sum_error_pct)\s*=", log, re.M)


def test_instances_named_otherwise_give_no_share_and_no_error(tmp_path, built_cells):
    """An extracted block names its devices otherwise: the noise figures stand, and the shares are left out."""
    cells = []
    for path in sorted(built_cells.glob("*.spice")):
        renamed = tmp_path / "cells" / path.name
        renamed.parent.mkdir(exist_ok=True)
        renamed.write_text(re.sub(r"^XQ", "XM", path.read_text(), flags=re.M))
        cells.append(renamed)
    found = alone(tmp_path / "run", bench_text(), cells, ["vn_10k_nv", "vn_1m_nv", *SHARES, "sum_error_pct"])
    assert set(found) == {"vn_10k_nv", "vn_1m_nv"}


def test_pair_against_its_drain_noise(tmp_path, built_cells):
    """The pair's part of the output noise power at 10 kHz against 2 x Q1's drain noise over gm1 squared.

    In the buffer at 10 kHz a drain current source at F1 or F2 reaches the output as i / gm1 to first order, with gm1
    that of all of Q1's units; each unit's drain current noise is sid + sfl / f^lp_ef."""
    text = bench_text()
    assert text.count(".endc") == 1
    probes = "op\n" + "".join(f'echo "q1_{name} = $&{Q1}[{name}]"\n' for name in Q1_VARIABLES)
    names = ["vn_10k_nv", "share_pair_pct", *(f"q1_{name}" for name in Q1_VARIABLES)]
    found = alone(tmp_path, text.replace(".endc", probes + ".endc"), sorted(built_cells.glob("*.spice")), names)
    units = load_design(ROOT / "design" / "fc_ota.toml").device("Q1").units
    drain = units * (found["q1_sid"] + found["q1_sfl"] / FREQUENCY ** found["q1_lp_ef"])
    gm1 = units * found["q1_gm"]
    # The buffer passes its input at 10 kHz, so its output noise power is the input-referred density squared
    output = (found["vn_10k_nv"] * 1e-9) ** 2
    assert found["share_pair_pct"] / 100 * output == pytest.approx(2 * drain / gm1 ** 2, rel=0.15)
