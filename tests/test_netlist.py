import re

from turquoise_fold.cli import main
from turquoise_fold.design import load_design
from turquoise_fold.netlist import render


def test_one_instance_per_unit(design_file):
    design = load_design(design_file)
    texts = render(design, "test", "design/fc_ota.toml")
    for cell, devices in {"fc_pair.spice": ["Q1", "Q2"], "fc_mirror.spice": ["Q7", "Q8", "Q9", "Q10"]}.items():
        for name in devices:
            device = design.device(name)
            lines = [line for line in texts[cell].splitlines() if line.startswith(f"X{name}_")]
            assert len(lines) == device.units
            assert all(f" w={device.unit_w_um:g}u l={device.l_um:g}u " in line + " " for line in lines)
        assert not re.search(r"\sm=", texts[cell])


def test_commands_write_their_files(tmp_path, design_file):
    assert main(["netlist", "ota", "--design", str(design_file), "--out", str(tmp_path / "cells")]) == 0
    assert main(["layout", "ota", "--design", str(design_file), "--out", str(tmp_path / "layout")]) == 0
    assert sorted(p.name for p in (tmp_path / "cells").iterdir()) == ["fc_mirror.spice", "fc_pair.spice"]
    tcl = (tmp_path / "layout" / "fc_pair.tcl").read_text()
    assert tcl.splitlines()[0].startswith("# fc_pair, written by turquoise-fold layout ota")
    assert "gds write fc_pair.gds" in tcl
