import math
import os
import re
import shutil
import subprocess
import threading
import time

import pytest

import numpy as np

from turquoise_fold import lut, ngspice
from turquoise_fold.cli import main
from turquoise_fold.kit import get_kit
from turquoise_fold.lookup import ID_FLOOR, QUANTITIES, Table
from turquoise_fold.lut import LutError
from turquoise_fold.predict import parse_figures

from conftest import CASES

KIT = get_kit("ihp-sg13g2")
NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"


TABLE_PATH = []


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    out = tmp_path_factory.mktemp("lut")
    paths = lut.build(KIT, [NMOS, PMOS], [1.0], ["typ"], [27.0], out, 1)
    assert [p.name for p in paths] == ["typ.npz"]
    TABLE_PATH.append(paths[0])
    return Table.load(paths[0])


@pytest.fixture(scope="module")
def operating_point(tmp_path_factory):
    """The same two devices at one bias each, from a deck of its own."""
    folder = tmp_path_factory.mktemp("op")
    shutil.copy(CASES / "op_point.sp", folder)
    shutil.copy(KIT.root / "libs.tech" / "ngspice" / ".spiceinit", folder)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "op_point.sp"], cwd=folder, env=env, capture_output=True,
                          text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    values = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    assert len(values) == 14, done.stdout
    return {name: float(value) for name, value in values.items()}


# (device, prefix in the deck, VGS, VDS, VSB) of the deck's two points, as magnitudes
POINTS = [(NMOS, "n", 1.0, 1.5, 0.5), (PMOS, "p", 1.2, 1.0, 0.25)]


@pytest.mark.parametrize("device, prefix, vgs, vds, vsb", POINTS)
def test_table_point_against_operating_point(table, operating_point, device, prefix, vgs, vds, vsb):
    ids = operating_point[f"{prefix}_ids"]
    gm = operating_point[f"{prefix}_gm"]
    gds = operating_point[f"{prefix}_gds"]
    assert abs(operating_point[f"{prefix}_drain_current"]) == pytest.approx(ids, rel=1e-4)
    at = dict(l_um=1.0, w_um=5.0, vgs=vgs, vds=vds, vsb=vsb, temp=27.0)
    assert table.at_vgs(device, "id_w", **at) * 5.0 == pytest.approx(ids, rel=0.01)
    assert table.at_vgs(device, "gm_id", **at) == pytest.approx(gm / ids, rel=0.01)
    assert table.at_vgs(device, "gm_gds", **at) == pytest.approx(gm / gds, rel=0.01)


@pytest.mark.parametrize("device, prefix, vgs, vds, vsb", POINTS)
def test_ft_by_hand(table, operating_point, device, prefix, vgs, vds, vsb):
    # the gate's own capacitance with both overlaps
    gate = sum(abs(operating_point[f"{prefix}_{part}"]) for part in ("cgg", "cgsol", "cgdol"))
    by_hand = abs(operating_point[f"{prefix}_gm"]) / (2 * math.pi * gate)
    assert table.at_vgs(device, "ft", 1.0, 5.0, vgs, vds, vsb, 27.0) == pytest.approx(by_hand, rel=0.01)


@pytest.mark.parametrize("device, prefix, vgs, vds, vsb", POINTS)
def test_ft_against_the_current_gain(table, tmp_path, device, prefix, vgs, vds, vsb):
    """A second simulation: an AC current into the gate, and the frequency where the drain current equals it."""
    run = ngspice.prepare(tmp_path, KIT)
    deck = run / "current_gain.sp"
    sign = 1 if prefix == "n" else -1
    deck.write_text((CASES / "current_gain.sp").read_text().format(
        model=device, vg=sign * vgs, vd=sign * vds, vb=-sign * vsb))
    figures = parse_figures(ngspice.run(deck, KIT), ["ft_hz"])
    assert table.at_vgs(device, "ft", 1.0, 5.0, vgs, vds, vsb, 27.0) == pytest.approx(figures["ft_hz"], rel=0.10)


@pytest.mark.parametrize("device, prefix, vgs, vds, vsb", POINTS)
def test_gm_id_against_the_slope_of_id(table, device, prefix, vgs, vds, vsb):
    step = lut.VGS["step"]
    above = table.at_vgs(device, "id_w", 1.0, 5.0, vgs + step, vds, vsb, 27.0)
    below = table.at_vgs(device, "id_w", 1.0, 5.0, vgs - step, vds, vsb, 27.0)
    slope = (math.log(above) - math.log(below)) / (2 * step)
    assert table.at_vgs(device, "gm_id", 1.0, 5.0, vgs, vds, vsb, 27.0) == pytest.approx(slope, rel=0.03)


def test_devices_are_not_swapped(table, operating_point):
    # the NMOS carries about 1.2 times the PMOS current here, at a lower gate drive
    nmos = table.at_vgs(NMOS, "id_w", 1.0, 5.0, 1.0, 1.5, 0.5, 27.0)
    pmos = table.at_vgs(PMOS, "id_w", 1.0, 5.0, 1.2, 1.0, 0.25, 27.0)
    assert nmos * 5.0 == pytest.approx(operating_point["n_ids"], rel=0.01)
    assert pmos * 5.0 == pytest.approx(operating_point["p_ids"], rel=0.01)
    assert nmos / pmos == pytest.approx(operating_point["n_ids"] / operating_point["p_ids"], rel=0.02)


def test_narrow_devices_carry_more_per_um(table):
    # sg13_hv_nmos at L = 1 um carries about 15 % more per um at the 2 um floor than at 5 um
    at = dict(l_um=1.0, vgs=0.85, vds=1.0, vsb=0.0, temp=27.0)
    narrow, wide = table.at_vgs(NMOS, "id_w", w_um=2.0, **at), table.at_vgs(NMOS, "id_w", w_um=5.0, **at)
    assert 1.05 < narrow / wide < 1.3


def test_gm_id_round_trip(table):
    target = table.at_vgs(NMOS, "gm_id", 1.0, 3.2, 1.0, 1.0, 0.5, 27.0)
    assert table.vgs_for(NMOS, target, 1.0, 3.2, 1.0, 0.5, 27.0) == pytest.approx(1.0, abs=0.002)


def test_current_round_trip(table):
    target = table.at_vgs(PMOS, "id_w", 1.0, 3.2, 0.9, 0.4, 0.3, 27.0)
    assert table.vgs_at_current(PMOS, target, 1.0, 3.2, 0.4, 0.3, 27.0) == pytest.approx(0.9, abs=0.002)


@pytest.mark.parametrize("point", [
    dict(l_um=0.5, w_um=5.0, vgs=1.0, vds=1.0, vsb=0.0, temp=27.0),
    dict(l_um=1.0, w_um=1.99, vgs=1.0, vds=1.0, vsb=0.0, temp=27.0),
    dict(l_um=1.0, w_um=5.01, vgs=1.0, vds=1.0, vsb=0.0, temp=27.0),
    dict(l_um=1.0, w_um=5.0, vgs=3.31, vds=1.0, vsb=0.0, temp=27.0),
    dict(l_um=1.0, w_um=5.0, vgs=1.0, vds=0.09, vsb=0.0, temp=27.0),
    dict(l_um=1.0, w_um=5.0, vgs=1.0, vds=1.0, vsb=2.01, temp=27.0),
    dict(l_um=1.0, w_um=5.0, vgs=1.0, vds=1.0, vsb=0.0, temp=125.0),
    dict(l_um=1.0, w_um=5.0, vgs=float("nan"), vds=1.0, vsb=0.0, temp=27.0),
])
def test_point_outside_the_table_is_refused(table, point):
    with pytest.raises(LutError, match="outside"):
        table.at_vgs(NMOS, "gm_id", **point)


@pytest.mark.parametrize("point", [
    dict(l_um=1.0, w_um=2.0, vgs=0.0, vds=0.1, vsb=0.0, temp=27.0),
    dict(l_um=1.0, w_um=5.0, vgs=3.3, vds=3.3, vsb=2.0, temp=27.0),
])
def test_points_at_the_table_edges_pass(table, point):
    assert table.at_vgs(NMOS, "id_w", **point) > 0


def edges(table, device, quantity):
    """The lowest and highest of a quantity that the lookup inverts, at L = 1 um, W = 3.2 um, VDS 1 V, VSB 0."""
    vgs, rows = table._curve(device, 1.0, 3.2, 1.0, 0.0, 27.0)
    current = np.exp(rows[:, QUANTITIES.index("id_w")])
    if quantity == "id_w":
        return current[current >= ID_FLOOR].min(), current.max()
    gm_id = np.exp(rows[:, QUANTITIES.index("gm_id")])[current >= ID_FLOOR]
    return gm_id.min(), gm_id.max()


@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_current_edges(table, device):
    low, high = edges(table, device, "id_w")
    at = dict(l_um=1.0, w_um=3.2, vds=1.0, vsb=0.0, temp=27.0)
    for inside in (low * 1.001, high * 0.999):
        assert table.at_current(device, "gm_id", inside, **at) > 0
        table.vgs_at_current(device, inside, **at)
    for outside in (low * 0.999, high * 1.001, 0.0, float("nan")):
        with pytest.raises(LutError, match="outside"):
            table.at_current(device, "gm_id", outside, **at)
        with pytest.raises(LutError, match="outside"):
            table.vgs_at_current(device, outside, **at)


@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_gm_id_edges(table, device):
    low, high = edges(table, device, "gm_id")
    at = dict(l_um=1.0, w_um=3.2, vds=1.0, vsb=0.0, temp=27.0)
    for inside in (low * 1.001, high * 0.999):
        assert table.at_gm_id(device, "id_w", inside, **at) > 0
    for outside in (low * 0.999, high * 1.001, -1.0, float("nan")):
        with pytest.raises(LutError, match="outside"):
            table.at_gm_id(device, "id_w", outside, **at)


def test_unknown_device_or_quantity_is_refused(table):
    with pytest.raises(LutError, match="has no sg13_hv_nfet"):
        table.at_vgs("sg13_hv_nfet", "gm_id", 1.0, 5.0, 1.0, 1.0, 0.0, 27.0)
    with pytest.raises(LutError, match="not a quantity"):
        table.at_vgs(NMOS, "gm", 1.0, 5.0, 1.0, 1.0, 0.0, 27.0)


@pytest.mark.parametrize("args, message", [
    (["--kit", "nokit"], "kit 'nokit' is not supported"),
    (["--dev", "sg13_hv_nmos,sg13_hv_nfet"], "not a device of ihp-sg13g2"),
    (["--dev", "sg13_hv_nmos", "--L", "0.449"], "below the minimum of 0.45 um"),
    (["--dev", "sg13_hv_pmos", "--L", "0.399"], "below the minimum of 0.4 um"),
    (["--W", "0.1"], "W = 0.1 um is below the minimum"),
    (["--W", "2.001"], "off the 5 nm grid"),
    (["--L", "0.5,,1"], "comma-separated list"),
    (["--L", "0.5,one"], "list of numbers"),
    (["--temps", "27,nan"], "not finite"),
    (["--corners", "typ,tt"], "corner 'tt' is not one of"),
])
def test_bad_options_leave_no_table(tmp_path, capsys, args, message):
    out = tmp_path / "lut"
    assert main(["lut", "--out", str(out)] + args) == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_failed_ngspice_run_leaves_no_table(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("REAL_NGSPICE", shutil.which("ngspice"))
    monkeypatch.setenv("PATH", f"{CASES / 'failing_ngspice'}{os.pathsep}{os.environ['PATH']}")
    out = tmp_path / "lut"
    code = main(["lut", "--dev", "sg13_hv_nmos", "--L", "1", "--corners", "typ,ff", "--temps", "27",
                 "--out", str(out)])
    assert code == 1
    assert "ff: ngspice exited with 1" in capsys.readouterr().err
    assert not list(out.glob("*.npz*")) and not list(out.glob(".*partial"))


def test_each_temperature_is_told_as_its_sweeps_begin(tmp_path, capsys, monkeypatch):
    """The first temperature's sweeps and one of the second's are written; the third has not begun."""
    monkeypatch.setattr(lut, "POLL_SECONDS", 0.01)
    for number in range(len(lut.VSB) * len(lut.VDS) + 1):
        (tmp_path / f"sweep_{number}.txt").write_text("")
    stop = threading.Event()
    watch = threading.Thread(target=lut._tell_temperatures, args=(tmp_path, "typ", [-40.0, 27.0, 125.0], stop))
    watch.start()
    told = ""
    # Looked at by count: at most 500 looks for the second temperature's line
    for _ in range(500):
        told += capsys.readouterr().out
        if "27 C" in told:
            break
        time.sleep(0.01)
    stop.set()
    watch.join()
    told += capsys.readouterr().out
    assert told.splitlines() == ["lut: typ sweeping at -40 C", "lut: typ sweeping at 27 C"]


def test_deck_loads_the_models_once():
    instances = lut.plan(KIT, [NMOS, PMOS], [0.5, 1.0, 2.0], ["ss"], [-40.0, 27.0, 125.0])
    deck = lut.render_deck("ss", instances, [-40.0, 27.0, 125.0])
    assert deck.count(".lib cornerMOShv.lib mos_ss") == 1
    assert deck.count(".lib cornerRES.lib res_wcs") == 1
    assert deck.count("\ndc Vg") == 3 * len(lut.VSB) * len(lut.VDS)
    assert len(instances) == 2 * 3 * len(lut.WIDTHS)


def test_garbled_table_is_refused(tmp_path, table):
    path = tmp_path / "typ.npz"
    path.write_bytes(b"not an archive")
    with pytest.raises(LutError, match="cannot read"):
        Table.load(path)
    with pytest.raises(LutError, match="no table"):
        Table.load(tmp_path / "none.npz")


# Noise densities: white and flicker at 10 kHz, per um of width

NOISE_POINTS = [(NMOS, 1.0, 3.7, 0.93, 1.37, 0.31), (NMOS, 1.0, 2.2, 1.17, 0.73, 0.06),
                (PMOS, 1.0, 3.7, 0.97, 1.43, 0.27), (PMOS, 1.0, 2.2, 1.21, 0.77, 0.09)]


@pytest.mark.parametrize("device, l_um, w_um, vgs, vds, vsb", NOISE_POINTS)
def test_noise_against_a_noise_run_of_the_device(table, tmp_path, device, l_um, w_um, vgs, vds, vsb):
    """Off the grid in W, VGS, VDS and VSB; the PMOS flicker exponent of 1.152 makes 1/f wrong by about 3 times."""
    import jinja2
    text = jinja2.Template((CASES / "noise_point.sp.j2").read_text()).render(
        sign=1 if device == NMOS else -1, model=device, w_um=w_um, l_um=l_um, vgs=vgs, vds=vds, vsb=vsb)
    run = ngspice.prepare(tmp_path, KIT)
    (run / "noise_point.sp").write_text(text)
    simulated = parse_figures(ngspice.run(run / "noise_point.sp", KIT), ["drain_noise"])["drain_noise"]
    found = table.point(device, l_um, w_um, vgs, vds, vsb, 27.0)
    assert (found["sid_w"] + found["sfl_w"]) * w_um == pytest.approx(simulated, rel=0.10)


@pytest.mark.parametrize("quantity", ["sid_w", "sfl_w"])
def test_noise_at_and_just_past_the_gate_edge(table, quantity):
    assert table.at_vgs(NMOS, quantity, 1.0, 5.0, 3.3, 1.0, 0.0, 27.0) > 0
    with pytest.raises(LutError, match="outside"):
        table.at_vgs(NMOS, quantity, 1.0, 5.0, 3.301, 1.0, 0.0, 27.0)


def test_a_sweep_without_a_noise_column_fails(tmp_path):
    instances = lut.plan(KIT, [NMOS], [1.0], ["typ"], [27.0], [5.0])
    names = ["v(g)", "v(d)"] + [f"@n.x{instances[0].name.lower()}.n{NMOS}[{q}]" for q in lut.QUANTITIES
                                if q != "sfl"]
    rows = [[0.05 * g, 0.1] + [1.0] * (len(names) - 2) for g in range(lut._points(lut.VGS))]
    path = tmp_path / "sweep.txt"
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(str(v) for v in row) for row in rows) + "\n")
    with pytest.raises(LutError, match=r"lacks .*\[sfl\]"):
        lut._read_sweep(path, instances, {"start": 0.1, "stop": 0.1, "step": 0.05})


def test_a_table_without_a_noise_density_fails(tmp_path, table):
    arrays = lut.read(TABLE_PATH[0])
    del arrays[f"{PMOS}.sfl_w"]
    path = tmp_path / "typ.npz"
    np.savez(path, **arrays)
    with pytest.raises(LutError, match="lacks sfl_w of sg13_hv_pmos"):
        Table.load(path)
