"""The package arranged by block: the blocks that the command knows, no import circle, and the same output."""

import ast
import os
import subprocess
import sys
from pathlib import Path

import pytest

from turquoise_fold.blocks import BLOCKS
from turquoise_fold.cli import main, parser

from conftest import ROOT

PACKAGE = ROOT / "src" / "turquoise_fold"


# The block on the command line

@pytest.mark.parametrize("words, name", [(["size", "cgm"], "cgm"), (["netlist", "ota_cgm"], "ota_cgm"),
                                         (["sim", "fc_ota"], "fc_ota"), (["check", "ring", "--block", "cgm"], "cgm")])
def test_an_unknown_block_fails_with_the_names_it_knows(words, name, capsys):
    with pytest.raises(SystemExit) as stop:
        main(words)
    assert stop.value.code == 2
    error = capsys.readouterr().err
    assert f"invalid choice: '{name}' (choose from 'ota')" in error


def test_the_help_lists_the_blocks():
    known = [f"{name}, {block.cell}: {block.about}" for name, block in BLOCKS.items()]
    assert all(line in " ".join(parser().format_help().split()) for line in known)
    steps = parser()._subparsers._group_actions[0].choices
    for step in ("netlist", "layout", "views", "size", "sim", "check", "datasheet"):
        text = " ".join(steps[step].format_help().split())
        assert all(line in text for line in known), step


# Imports

def module_name(path: Path, root: Path) -> str:
    parts = list(path.relative_to(root.parent).with_suffix("").parts)
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imports(root: Path) -> dict:
    """Each module of a package and the package's modules that it imports anywhere in its text."""
    modules = {module_name(path, root): path for path in sorted(root.rglob("*.py"))}
    graph = {}
    for name, path in modules.items():
        try:
            tree = ast.parse(path.read_text(), str(path))
        except SyntaxError as error:
            raise AssertionError(f"{path} can't be read: {error}") from None
        package = name if path.name == "__init__.py" else name.rpartition(".")[0]
        found = set()
        for node in ast.walk(tree):
            if isinstance(node, ast.Import):
                found |= {alias.name for alias in node.names}
            elif isinstance(node, ast.ImportFrom):
                base = node.module or ""
                if node.level:
                    parent = package.split(".")[:len(package.split(".")) - node.level + 1]
                    base = ".".join(parent + ([base] if base else []))
                found.add(base)
                found |= {f"{base}.{alias.name}" for alias in node.names}
        graph[name] = sorted(found & set(modules) - {name})
    return graph


def circle(graph: dict) -> list:
    """The modules of one import circle, the first again at its end, or an empty list where there is none."""
    state = {}

    def visit(name, path):
        state[name] = "open"
        for other in graph[name]:
            if state.get(other) == "open":
                return path[path.index(other):] + [other]
            if other not in state:
                found = visit(other, path + [other])
                if found:
                    return found
        state[name] = "closed"
        return []

    for name in graph:
        if name not in state:
            found = visit(name, [name])
            if found:
                return found
    return []


def test_the_package_has_no_import_circle():
    graph = imports(PACKAGE)
    assert "turquoise_fold.blocks.fc_ota.size" in graph and "turquoise_fold.sim" in graph
    assert circle(graph) == []


def test_the_engines_import_no_block():
    engines = {name: found for name, found in imports(PACKAGE).items() if not name.startswith("turquoise_fold.blocks")}
    assert "turquoise_fold.operating" in engines
    assert {name: [other for other in found if other.startswith("turquoise_fold.blocks.")]
            for name, found in engines.items()} == {name: [] for name in engines}


def planted(folder: Path, files: dict) -> Path:
    root = folder / "planted"
    for name, text in files.items():
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return root


def test_a_circle_through_a_late_import_is_found(tmp_path):
    root = planted(tmp_path, {"__init__.py": "", "sim.py": "def study():\n    from . import study\n",
                              "study.py": "from .sim import study\n", "lut.py": "import os\n"})
    assert circle(imports(root)) == ["planted.sim", "planted.study", "planted.sim"]


def test_a_circle_across_packages_is_found(tmp_path):
    root = planted(tmp_path, {"__init__.py": "", "engine.py": "from .blocks.one import rules\n",
                              "blocks/__init__.py": "", "blocks/one/__init__.py": "",
                              "blocks/one/rules.py": "from ... import engine\n"})
    assert circle(imports(root)) == ["planted.blocks.one.rules", "planted.engine", "planted.blocks.one.rules"]


def test_a_chain_without_a_circle_passes(tmp_path):
    root = planted(tmp_path, {"__init__.py": "", "a.py": "from . import b\n", "b.py": "from .c import x\n",
                              "c.py": "x = 1\n"})
    assert imports(root)["planted.a"] == ["planted", "planted.b"]
    assert circle(imports(root)) == []


def test_a_module_that_cant_be_read_fails(tmp_path):
    root = planted(tmp_path, {"__init__.py": "", "a.py": "from . import (\n"})
    with pytest.raises(AssertionError, match="a.py can't be read"):
        imports(root)


# The same design file and cells as before the move

def command(*words: str, folder: Path = ROOT) -> subprocess.CompletedProcess:
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"), PDK="ihp-sg13g2")
    return subprocess.run([sys.executable, "-m", "turquoise_fold", *words], cwd=folder, env=env, capture_output=True,
                          text=True, timeout=1800)


def test_size_and_netlist_give_the_committed_design_and_cells(made_tables, tmp_path):
    """size from specs/fc_ota.toml on the tables of make lut, and netlist from the committed design, each into a
    scratch folder, byte for byte as committed; the first line of each file names the command that wrote it."""
    sized = command("size", "ota", "--spec", "specs/fc_ota.toml", "--cl", "1p", "--lut", str(made_tables),
                    "--out", str(tmp_path / "design"), "--work", str(tmp_path / "predict"))
    assert sized.returncode == 0, sized.stdout[-3000:] + sized.stderr
    written = (tmp_path / "design" / "fc_ota.toml").read_text()
    assert written.splitlines()[0] == "# Written by turquoise-fold size ota from specs/fc_ota.toml; re-size rather than edit."
    assert written == (ROOT / "design" / "fc_ota.toml").read_text()

    rendered = command("netlist", "ota", "--design", "design/fc_ota.toml", "--out", str(tmp_path / "cells"))
    assert rendered.returncode == 0, rendered.stdout + rendered.stderr
    committed = sorted(path.name for path in (ROOT / "cells").glob("*.spice"))
    assert sorted(path.name for path in (tmp_path / "cells").glob("*.spice")) == committed
    for name in committed:
        text = (tmp_path / "cells" / name).read_text()
        assert text.splitlines()[0] == f"* {name[:-6]}, written by turquoise-fold netlist ota from design/fc_ota.toml"
        assert text == (ROOT / "cells" / name).read_text(), name
