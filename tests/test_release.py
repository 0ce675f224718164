"""The first release's commands as a new user runs them, on a fresh copy of the project."""

import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from turquoise_fold import cli, tomlfile
from turquoise_fold.blocks.fc_ota import check as predict
from turquoise_fold.blocks.fc_ota import size
from turquoise_fold.cli import main, parser
from turquoise_fold.sim import read_values

from conftest import ROOT

# What a fresh clone holds; build/ is left behind on purpose
TRACKED = ("Makefile", "pyproject.toml", "benches", "cells", "checks", "design", "signoff", "specs", "src")


def fresh_copy(folder: Path) -> Path:
    for name in TRACKED:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, folder / name, ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
        else:
            shutil.copy(source, folder / name)
    return folder


def command(folder: Path, *words: str, timeout: int = 1800) -> subprocess.CompletedProcess:
    """turquoise-fold from the copy's own sources, as the Makefile runs it."""
    env = dict(os.environ, PYTHONPATH=str(folder / "src"), PDK="ihp-sg13g2")
    return subprocess.run([sys.executable, "-m", "turquoise_fold", *words], cwd=folder, env=env,
                          capture_output=True, text=True, timeout=timeout)


def test_first_release_lut_then_size(tmp_path, monkeypatch):
    """lut with the first release's flags, then size on those tables, which must pass its prediction check."""
    copy = fresh_copy(tmp_path)
    swept = command(copy, "lut", "--kit", "ihp-sg13g2", "--dev", "sg13_hv_nmos,sg13_hv_pmos", "--L", "0.5,1,2",
                    "--corners", "typ,ff,ss")
    assert swept.returncode == 0, swept.stdout + swept.stderr
    for corner in ("typ", "ff", "ss"):
        assert f"lut: {corner} started" in swept.stdout
    assert "(3 of 3 corners done)" in swept.stdout
    assert not list((copy / "build" / "lut").rglob("sweep_*.txt"))

    sized = command(copy, "size", "ota", "--spec", "specs/fc_ota.toml", "--cl", "1p")
    assert sized.returncode == 0, sized.stdout[-3000:] + sized.stderr
    assert "prediction check passed" in sized.stdout
    assert "sized over the corners typ, ff, ss" in sized.stdout and "no table of sf, fs" in sized.stdout
    # At L of 2 um at most, QB6 reaches VCN only at a higher current, and the cost is printed
    assert "QB6 can't reach its VGS at 5 uA" in sized.stdout and "to the supply current" in sized.stdout
    assert "make update" in sized.stdout
    written = (copy / "build" / "design" / "fc_ota.toml").read_text()
    assert "# QB6 can't reach its VGS at 5 uA" in written and "carries 20 uA" in written

    assert not list((copy / "build" / "design").glob("fc_ota.*.toml"))

    # A design that misses its check is left aside, so that `make update` can't take it
    monkeypatch.chdir(copy)
    monkeypatch.setattr(predict, "simulate", lambda *args: {})
    assert main(["size", "ota", "--spec", "specs/fc_ota.toml", "--cl", "1p"]) == 1
    assert not (copy / "build" / "design" / "fc_ota.toml").exists()
    assert (copy / "build" / "design" / "fc_ota.rejected.toml").read_text() == written

    # One step fewer than the raise needs is refused, naming the last current tried
    monkeypatch.setattr(size, "BRANCH_STEPS", 5)
    sizer = size.Sizer(size.load_spec(copy / "specs" / "fc_ota.toml"), size.load_tables(copy / "build" / "lut"))
    with pytest.raises(size.UnreachableDiode, match="QB6 .* even with its branch raised to 17.5 uA"):
        sizer.run()


def test_sim_then_post_layout_sim_on_a_fresh_copy(tmp_path):
    """sim ota renders its own netlists; after make gds, sim --post-layout extracts the block itself."""
    copy = fresh_copy(tmp_path)
    simulated = command(copy, "sim", "ota", "--corners", "tt", "--temps", "27", "--bench", "loop,supply", "-j", "2")
    assert simulated.returncode == 0, simulated.stdout[-3000:] + simulated.stderr
    assert "from the design design/fc_ota.toml" in simulated.stdout
    assert "[2/2 runs] supply tt" in simulated.stdout
    assert (copy / "build" / "sim" / "loop" / "spec" / "values.csv").is_file()

    env = dict(os.environ, PDK="ihp-sg13g2")
    built = subprocess.run(["make", "gds"], cwd=copy, env=env, capture_output=True, text=True, timeout=1800)
    assert built.returncode == 0, built.stdout[-3000:] + built.stderr
    for cell in ("fc_pair", "fc_ota"):
        assert f"gds: {cell}" in built.stdout

    post = command(copy, "sim", "ota", "--post-layout", "--corners", "tt", "--temps", "27", "--bench", "loop",
                   "-j", "2")
    assert post.returncode == 0, post.stdout[-3000:] + post.stderr
    assert "extracting build/gds/fc_ota.gds" in post.stdout
    assert "Figures on the extracted netlist" in post.stdout
    # The extracted run has a folder of its own beside the schematic's
    assert (copy / "build" / "sim_post" / "loop" / "spec" / "values.csv").is_file()
    assert (copy / "build" / "sim" / "loop" / "spec" / "values.csv").is_file()


def predicted_supply(path: Path) -> float:
    return tomlfile.read(path, "the design file", AssertionError)["prediction"]["supply_ua"]


def test_the_commands_act_on_the_design_that_size_wrote_last(tmp_path):
    """Without --design, sim and layout take build/design/fc_ota.toml, which size writes; --design names another,
    and the Makefile's flow keeps to the committed design unless DESIGN names one."""
    copy = fresh_copy(tmp_path)
    sized = copy / "build" / "design" / "fc_ota.toml"
    sized.parent.mkdir(parents=True)
    shutil.copy(ROOT / "tests" / "cases" / "design_first_release.toml", sized)
    committed = copy / "design" / "fc_ota.toml"
    supply = copy / "build" / "sim" / "supply" / "spec" / "values.csv"
    header = copy / "build" / "cells" / "fc_bias.spice"
    bench = ["--bench", "supply", "--corners", "tt", "--temps", "27", "-j", "2"]

    chained = command(copy, "sim", "ota", *bench)
    assert chained.returncode == 0, chained.stdout[-3000:] + chained.stderr
    assert "design build/design/fc_ota.toml, the one that size wrote last" in chained.stdout
    assert "from the design build/design/fc_ota.toml" in chained.stdout
    assert read_values(supply)[0].value == pytest.approx(predicted_supply(sized), rel=0.01)
    laid = command(copy, "layout", "ota")
    assert laid.returncode == 0, laid.stdout[-3000:] + laid.stderr
    assert "from the design build/design/fc_ota.toml" in laid.stdout
    assert "from build/design/fc_ota.toml" in header.read_text().splitlines()[0]

    named = command(copy, "sim", "ota", "--design", "design/fc_ota.toml", *bench)
    assert named.returncode == 0, named.stdout[-3000:] + named.stderr
    assert "from the design design/fc_ota.toml" in named.stdout and "size wrote last" not in named.stdout
    assert read_values(supply)[0].value == pytest.approx(predicted_supply(committed), rel=0.01)
    assert abs(predicted_supply(sized) - predicted_supply(committed)) > 10
    laid = command(copy, "layout", "ota", "--design", "design/fc_ota.toml")
    assert laid.returncode == 0, laid.stdout[-3000:] + laid.stderr
    assert "from design/fc_ota.toml" in header.read_text().splitlines()[0]

    env = dict(os.environ, PDK="ihp-sg13g2")
    for words, source in ((["cells"], "design/fc_ota.toml"),
                          (["cells", "DESIGN=build/design/fc_ota.toml"], "build/design/fc_ota.toml")):
        made = subprocess.run(["make", *words], cwd=copy, env=env, capture_output=True, text=True, timeout=600)
        assert made.returncode == 0, made.stdout[-3000:] + made.stderr
        assert header.read_text().splitlines()[0].endswith(f"from {source}")


@pytest.mark.parametrize("sized", [True, False])
@pytest.mark.parametrize("words", [["netlist", "ota"], ["layout", "ota"], ["views", "ota"], ["sim", "ota"],
                                   ["check", "ring"], ["datasheet"]])
def test_each_step_names_the_design_that_it_takes(tmp_path, monkeypatch, capsys, sized, words):
    if sized:
        (tmp_path / "build" / "design").mkdir(parents=True)
        (tmp_path / "build" / "design" / "fc_ota.toml").write_text("")
    monkeypatch.chdir(tmp_path)
    taken = []
    for name in ("_netlist", "_layout", "_views", "_sim", "_check", "_datasheet"):
        monkeypatch.setattr(cli, name, lambda args: taken.append(args.design))
    assert main(words) == 0
    expected = Path("build/design/fc_ota.toml" if sized else "design/fc_ota.toml")
    assert taken == [expected]
    assert f"design {expected}, " in capsys.readouterr().out
    assert main(words + ["--design", "other.toml"]) == 0
    assert taken[-1] == Path("other.toml")
    assert "design" not in capsys.readouterr().out


def test_jobs_count_the_cores_that_the_process_may_use(monkeypatch):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1, 2, 3})
    monkeypatch.setattr(os, "cpu_count", lambda: 8)
    for words in (["sim", "ota"], ["views", "ota"], ["check", "headroom"], ["lut"]):
        assert parser().parse_args(words).jobs == 4


def test_version_and_help_of_views(capsys):
    with pytest.raises(SystemExit) as stop:
        main(["--version"])
    assert stop.value.code == 0
    assert re.fullmatch(r"turquoise-fold \d+\.\d+\.\d+", capsys.readouterr().out.strip())
    views = " ".join(parser()._subparsers._group_actions[0].choices["views"].format_help().split())
    assert "Verilog-A model" in views and "signoff sim runs of the extracted block" in views


def test_post_layout_without_a_layout_names_the_command(tmp_path):
    copy = fresh_copy(tmp_path)
    done = command(copy, "sim", "ota", "--post-layout", "--corners", "tt", "--temps", "27")
    assert done.returncode == 1
    assert done.stderr.count("build/gds/fc_ota.gds") == 1
    assert "turquoise-fold layout ota && make gds" in done.stderr
    assert "Traceback" not in done.stderr


def test_missing_netlists_are_reported_once(tmp_path):
    """The headroom report reads build/cells, which only the netlist step writes."""
    copy = fresh_copy(tmp_path)
    done = command(copy, "check", "headroom", "--corners", "tt", "--temps", "27")
    assert done.returncode == 1
    assert done.stderr.count("build/cells/fc_pair.spice") == 1
    assert "make cells" in done.stderr
    assert not (copy / "build" / "headroom").exists()


def test_garbled_number_in_the_spec_names_its_key_and_file(tmp_path, capsys):
    path = tmp_path / "spec.toml"
    path.write_text((ROOT / "specs" / "fc_ota.toml").read_text().replace("tail_ua = 50.0", 'tail_ua = "fifty"'))
    assert main(["size", "ota", "--spec", str(path), "--lut", str(tmp_path / "none"),
                 "--out", str(tmp_path / "design")]) == 1
    error = capsys.readouterr().err
    assert "currents.tail_ua = 'fifty'" in error and str(path) in error


def test_ctrl_c_stops_lut_cleanly(tmp_path):
    """Ctrl-C reaches the whole process group, as from a terminal; no traceback, no table and no sweep text."""
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"), PDK="ihp-sg13g2")
    out = tmp_path / "lut"

    # A shell ignores SIGINT in the jobs that it starts in the background, and the children inherit that;
    # the command gets back the default that it has at a terminal.
    def terminal():
        signal.signal(signal.SIGINT, signal.SIG_DFL)

    process = subprocess.Popen([sys.executable, "-m", "turquoise_fold", "lut", "--L", "0.5,1", "--corners", "typ,ff",
                                "--out", str(out)], env=env, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                               text=True, start_new_session=True, preexec_fn=terminal)
    # Polled by count: at most 600 looks of 0.1 s for the first sweep text
    for _ in range(600):
        if list(out.glob("runs/*/sweep_*.txt")):
            break
        time.sleep(0.1)
    else:
        process.kill()
        pytest.fail("lut wrote no sweep text")
    os.killpg(process.pid, signal.SIGINT)
    stdout, stderr = process.communicate(timeout=120)
    assert process.returncode == 130, stdout + stderr
    assert "lut stopped by Ctrl-C" in stderr and "Traceback" not in stderr
    assert not list(out.rglob("sweep_*.txt"))
    assert not list(out.glob("*.npz")) and not list(out.glob(".*partial"))


def test_every_option_has_help_with_its_default():
    top = parser()
    steps = next(action for action in top._actions if action.dest == "step")
    for name, command in steps.choices.items():
        text = command.format_help()
        for action in command._actions:
            if action.dest == "help":
                continue
            assert action.help, f"{name} {action.dest} has no help"
            if action.option_strings:
                assert "default" in command.formatter_class(name)._get_help_string(action), (name, action.dest)
        if any("--jobs" in action.option_strings for action in command._actions):
            assert "every core" in text, name


def test_lut_defaults_match_the_makefile():
    defaults = parser().parse_args(["lut"])
    makefile = (ROOT / "Makefile").read_text()
    for option, value in (("--L", defaults.L), ("--W", defaults.W), ("--corners", defaults.corners)):
        assert f"{option} {value}" in makefile
