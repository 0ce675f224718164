"""The committed views as their users' tools take them: xschem for the symbol, OpenROAD for the LEF."""

import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import CASES, ROOT

from turquoise_fold import ngspice, views
from turquoise_fold.kit import get_kit
from turquoise_fold.predict import bench_deck, parse_figures

VIEWS = ROOT / "views"
KIT = get_kit("ihp-sg13g2")
TECH_LEF = KIT.root / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"


@pytest.fixture(scope="module")
def ports():
    return views.subckt_ports((ROOT / "cells" / "fc_ota.spice").read_text())


def xschem_netlist(symbol: Path, folder: Path) -> str:
    """tests/cases/views/buffer.sch netlisted by xschem in batch mode, with the symbol's folder on its path."""
    program = shutil.which("xschem")
    if program is None:
        pytest.fail("xschem is not on PATH")
    devices = Path(program).resolve().parent.parent / "share" / "xschem" / "xschem_library" / "devices"
    if not (devices / "lab_pin.sym").is_file():
        pytest.fail(f"xschem's devices library is not at {devices}")
    library = folder / "library"
    library.mkdir(parents=True)
    shutil.copy(symbol, library / "fc_ota.sym")
    shutil.copy(VIEWS / "fc_ota.spice", library / "fc_ota.spice")
    rc = folder / "xschemrc"
    rc.write_text(f"set XSCHEM_LIBRARY_PATH {{}}\nappend XSCHEM_LIBRARY_PATH :{library}\n"
                  f"append XSCHEM_LIBRARY_PATH :{devices}\n")
    done = subprocess.run(["xschem", "-n", "-s", "-q", "--no_x", "--rcfile", str(rc), "-o", str(folder),
                           str(CASES / "views" / "buffer.sch")], cwd=folder, capture_output=True, text=True,
                          timeout=120)
    # xschem 3.4.7 exits with 10 after a batch netlist that it wrote, so the netlist itself is the proof
    netlist = folder / "buffer.spice"
    log = done.stdout + done.stderr
    assert netlist.is_file() and "error" not in log.lower(), log
    return netlist.read_text()


# The symbol

def test_the_symbols_format_follows_the_subckts_port_order(ports):
    text = (VIEWS / "fc_ota.sym").read_text()
    assert text.splitlines()[1] == "* fc_ota, written by turquoise-fold views ota from build/cells/fc_ota.spice"
    assert 'format="@name @@VDD @@VSS @@INP @@INN @@OUT @@IREF @model"' in text
    assert ports == ["VDD", "VSS", "INP", "INN", "OUT", "IREF"]
    assert "type=subcircuit" in text and "model=fc_ota" in text


def test_xschem_netlists_the_buffer_in_the_subckts_order(tmp_path, ports):
    netlist = xschem_netlist(VIEWS / "fc_ota.sym", tmp_path)
    # Each pin of the buffer carries a label named after it
    assert views.instance_nets(netlist) == [port.lower() for port in ports]
    assert f".include {tmp_path / 'library' / 'fc_ota.spice'}" in netlist


def test_a_symbol_with_its_inputs_swapped_is_caught(tmp_path, ports):
    netlist = xschem_netlist(CASES / "views" / "fc_ota_inputs_swapped.sym", tmp_path)
    nets = views.instance_nets(netlist)
    assert nets != [port.lower() for port in ports]
    assert nets[2:4] == ["inn", "inp"]


def test_an_instance_line_must_be_found_once():
    with pytest.raises(views.ViewError, match="0 instance lines of fc_ota"):
        views.instance_nets("x1 a b c other\n")
    with pytest.raises(views.ViewError, match="2 instance lines of fc_ota"):
        views.instance_nets("x1 a b fc_ota\nx2 c d fc_ota\n")


def test_the_loop_bench_runs_on_xschems_netlist(tmp_path):
    """The loop bench at tt and 27 C, once with xschem's instance line and the symbol's netlist in place of its
    own, and once as it is, on the committed cells; the two must give the same figures."""
    instance = next(line for line in xschem_netlist(VIEWS / "fc_ota.sym", tmp_path / "xschem").splitlines()
                    if line.startswith("x1 "))
    bench = (ROOT / "benches" / "loop.sp").read_text()
    own = next(line for line in bench.splitlines() if line.startswith("XDUT "))
    names = ["dc_gain_db", "ugf_mhz", "pm_deg"]
    figures = {}
    for name, text, cells in [
        ("xschem", bench.replace(own, instance), [str(tmp_path / "xschem" / "library" / "fc_ota.spice")]),
        ("bench", bench, [str(path) for path in sorted((ROOT / "cells").glob("*.spice"))]),
    ]:
        folder = ngspice.prepare(tmp_path / name, KIT)
        deck = folder / "loop.sp"
        deck.write_text(bench_deck(text, cells, "typ", 27.0))
        figures[name] = parse_figures(ngspice.run(deck, KIT, timeout=600, strict=False), names)
        assert sorted(figures[name]) == sorted(names), figures[name]
    print(f"loop at tt and 27 C on xschem's netlist: {figures['xschem']}")
    for name in names:
        assert figures["xschem"][name] == pytest.approx(figures["bench"][name], rel=1e-6)
    assert figures["xschem"]["dc_gain_db"] > 60 and figures["xschem"]["pm_deg"] > 60


# The LEF

def test_openroad_reads_the_lef_without_a_warning(tmp_path):
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not on PATH")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_lef {TECH_LEF}\nread_lef {VIEWS / 'fc_ota.lef'}\nexit\n")
    done = subprocess.run(["openroad", "-no_init", "-exit", str(script)], cwd=tmp_path, capture_output=True,
                          text=True, timeout=300)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert "created 1 library cells" in log
    assert not [line for line in log.splitlines() if "WARNING" in line.upper() or "ERROR" in line.upper()], log


def test_the_lef_blocks_metal1_to_metal3_and_leaves_metal4_up_open(ports):
    text = (VIEWS / "fc_ota.lef").read_text()
    assert views.lef_problems(text, ports) == []
    lef = views.read_lef(text)
    assert set(lef["obs"]) & set(views.OPEN) == set()
    assert {"Metal1", "Metal2", "Metal3"} <= set(lef["obs"])
    assert all(set(layers) == {"Metal2"} for layers in lef["pins"].values())


def test_a_lef_with_an_obstruction_on_metal4_is_refused(ports):
    text = (CASES / "views" / "fc_ota_metal4_obstruction.lef").read_text()
    assert views.lef_problems(text, ports) == ["1 obstructions on Metal4, which the level above routes over"]


def test_a_lef_whose_metal1_obstruction_leaves_a_strip_open_is_refused(ports):
    text = (VIEWS / "fc_ota.lef").read_text()
    lef = views.read_lef(text)
    x1, y1 = -lef["origin"][0], -lef["origin"][1]
    whole = f"RECT {x1:.3f} {y1:.3f} {x1 + lef['size'][0]:.3f} {y1 + lef['size'][1]:.3f} ;"
    assert text.count(whole) == 2      # Metal1 and Metal3
    narrowed = text.replace(whole, f"RECT {x1 + 0.005:.3f} {y1:.3f} {x1 + lef['size'][0]:.3f} "
                                   f"{y1 + lef['size'][1]:.3f} ;", 1)
    assert views.lef_problems(narrowed, ports) == ["the obstruction on Metal1 does not cover the whole macro"]


@pytest.mark.parametrize("side, index, step", [("left", 0, -1), ("bottom", 1, -1), ("right", 2, 1), ("top", 3, 1)])
def test_a_layout_past_the_lefs_size_on_any_side_is_refused(side, index, step):
    text = (VIEWS / "fc_ota.lef").read_text()
    lef = views.read_lef(text)
    x1, y1 = -lef["origin"][0], -lef["origin"][1]
    outline = [x1, y1, x1 + lef["size"][0], y1 + lef["size"][1]]
    assert views.outline_problems(text, tuple(outline)) == []
    outline[index] += step * 0.01
    assert views.outline_problems(text, tuple(outline)) == [
        f"the layout's {side} edge lies 0.010 um outside the LEF's SIZE"]


def test_a_missing_or_garbled_layout_has_no_outline(tmp_path):
    with pytest.raises(views.ViewError, match="no layout at"):
        views.gds_outline(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file")
    with pytest.raises(views.ViewError, match="can't be read"):
        views.gds_outline(garbled)


def test_a_garbled_or_missing_lef_is_refused(ports):
    text = (VIEWS / "fc_ota.lef").read_text()
    with pytest.raises(views.ViewError, match="can't be read"):
        views.lef_problems(text.replace("RECT -2.850", "RECT x2.850", 1), ports)
    with pytest.raises(views.ViewError, match="no complete MACRO"):
        views.lef_problems(text.replace("END fc_ota", ""), ports)
    with pytest.raises(views.ViewError, match="no complete MACRO"):
        views.lef_problems("", ports)
