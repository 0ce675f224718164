import re

from turquoise_fold.cli import main
from turquoise_fold.design import load_design
from turquoise_fold.netlist import render


def test_one_instance_per_unit(design_file):
    design = load_design(design_file)
    texts = render(design, "test", "design/fc_ota.toml")
    cells = {"fc_pair.spice": ["Q1", "Q2"], "fc_mirror.spice": ["Q7", "Q8", "Q9", "Q10"],
             "fc_core.spice": ["Q3", "Q4", "Q5", "Q6", "Q11", "Q12", "Q13", "QT"],
             "fc_bias.spice": ["QB1", "QB2", "QB3", "QB4", "QB5", "QB6"]}
    for cell, devices in cells.items():
        for name in devices:
            device = design.device(name)
            lines = [line for line in texts[cell].splitlines() if line.startswith(f"X{name}_")]
            assert len(lines) == device.units
            assert all(f" w={device.unit_w_um:g}u l={device.l_um:g}u " in line + " " for line in lines)
        assert not re.search(r"\sm=", texts[cell])


def test_commands_write_their_files(tmp_path, design_file):
    assert main(["netlist", "ota", "--design", str(design_file), "--out", str(tmp_path / "cells")]) == 0
    assert main(["layout", "ota", "--design", str(design_file), "--out", str(tmp_path / "layout")]) == 0
    assert sorted(p.name for p in (tmp_path / "cells").iterdir()) == [
        "fc_bias.spice", "fc_core.spice", "fc_mirror.spice", "fc_ota.spice", "fc_pair.spice"]
    tcl = (tmp_path / "layout" / "fc_pair.tcl").read_text()
    assert tcl.splitlines()[0].startswith("# fc_pair, written by turquoise-fold layout ota")
    assert "gds write fc_pair.gds" in tcl


def test_clamps_can_be_left_out(design_file):
    design = load_design(design_file)
    with_clamps = render(design, "test", "design/fc_ota.toml")["fc_core.spice"]
    without = render(design, "test", "design/fc_ota.toml", clamps=False)["fc_core.spice"]
    assert "XQ12_1 VBP VBP F1 VSS" in with_clamps and "XQ13_1 VBP VBP F2 VSS" in with_clamps
    assert "XQ12" not in without and "XQ13" not in without
