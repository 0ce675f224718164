import re

from turquoise_fold.cli import main
from turquoise_fold.design import load_design
from turquoise_fold.blocks.fc_ota.netlist import render


def test_one_instance_per_unit(design_file):
    design = load_design(design_file)
    texts = render(design, "test", "design/fc_ota.toml")
    cells = {"fc_pair.spice": ["Q1", "Q2"], "fc_mirror.spice": ["Q7", "Q8", "Q9", "Q10"],
             "fc_fold.spice": ["Q11", "Q3", "Q4", "QB5", "Q5", "Q6", "QB4"],
             "fc_bias.spice": ["QB1", "QB2", "QB3", "QT", "QB6"], "fc_clamp.spice": ["Q12", "Q13"]}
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
        "fc_bias.spice", "fc_clamp.spice", "fc_fold.spice", "fc_mirror.spice", "fc_ota.spice", "fc_pair.spice"]
    tcl = (tmp_path / "layout" / "fc_pair.tcl").read_text()
    assert tcl.splitlines()[0].startswith("# fc_pair, written by turquoise-fold layout ota")
    assert "gds write fc_pair.gds" in tcl


def test_clamps_can_be_left_out(design_file):
    design = load_design(design_file)
    with_clamps = render(design, "test", "design/fc_ota.toml")
    without = render(design, "test", "design/fc_ota.toml", clamps=False)
    assert "XQ12_1 VBP VBP F1 VSS" in with_clamps["fc_clamp.spice"]
    assert "XQ13_1 VBP VBP F2 VSS" in with_clamps["fc_clamp.spice"]
    assert "Xclamp F1 VBP F2 VSS fc_clamp" in with_clamps["fc_ota.spice"]
    assert "fc_clamp" not in without["fc_ota.spice"]


def test_every_family_sits_in_one_cell(design_file):
    from turquoise_fold.blocks.fc_ota.devices import FAMILIES
    from turquoise_fold.blocks.fc_ota.netlist import CELLS
    for members in FAMILIES.values():
        homes = {cell for cell, names in CELLS.items() for name in members if name in names}
        assert len(homes) == 1, members


def test_half_width_q11_fault_keeps_the_family_unit(tmp_path, design_file):
    """Design review P3: the patched design draws two units of the VBP family's width, not two of twice it."""
    import subprocess
    patched = tmp_path / "design" / "fc_ota.toml"
    patched.parent.mkdir()
    patched.write_text(design_file.read_text())
    fault = design_file.parent.parent / "tests" / "faults" / "q11_half_width.patch"
    subprocess.run(["patch", "-p1", "-i", str(fault)], cwd=tmp_path, check=True, capture_output=True)
    design = load_design(patched)
    fold = render(design, "test", "design/fc_ota.toml")["fc_fold.spice"]
    units = re.findall(r"^XQ11_\d+ .* w=(\S+) ", fold, re.M)
    assert units == [f"{design.device('Q3').unit_w_um:g}u"] * 2
    assert load_design(design_file).device("Q11").units == 4


def test_the_schematics_carry_the_layouts_dummies(design_file):
    """fc_pair by hand: one dummy at each end of its two rows, copies of Q1 or Q2 on TAIL, gate and body on VSS."""
    design = load_design(design_file)
    texts = render(design, "test", "design/fc_ota.toml")
    pair = [line for line in texts["fc_pair.spice"].splitlines() if line.startswith("XDUMMY_")]
    assert pair == [f"XDUMMY_{n} TAIL VSS TAIL VSS sg13_hv_nmos w=4.445u l=1u ng=1" for n in range(1, 5)]
    rails = {"fc_fold.spice": "VDD", "fc_mirror.spice": "VSS", "fc_bias.spice": "VSS", "fc_clamp.spice": "VSS"}
    for cell, rail in rails.items():
        dummies = [line.split() for line in texts[cell].splitlines() if line.startswith("XDUMMY_")]
        assert dummies and all(fields[2] == fields[4] == rail for fields in dummies)
    # fc_fold: the family's four on VDD and VCN, the cascodes' two on F1 and F2, QB4's two on VDD and VCP
    fold = sorted(line.split()[1] for line in texts["fc_fold.spice"].splitlines() if line.startswith("XDUMMY_"))
    assert fold == ["F1", "F2", "VCN", "VCN", "VCP", "VDD", "VDD", "VDD"]
