import importlib.util
import shutil
from contextlib import chdir
from pathlib import Path

import pytest

from turquoise_fold.cli import main

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="session")
def design_file():
    return ROOT / "design" / "fc_ota.toml"


@pytest.fixture(scope="session")
def built_cells(design_file):
    """The schematics that the sign-off configuration names, rendered from the committed design as `make cells` does."""
    # From the root with relative paths, so that the headers equal the committed cells/ for signoff's rebuilt check
    with chdir(ROOT):
        assert main(["netlist", "ota", "--design", str(design_file.relative_to(ROOT)), "--out", "build/cells"]) == 0
    return ROOT / "build" / "cells"


@pytest.fixture(scope="session")
def made_tables():
    """build/lut as `make lut` leaves it, which `make test` runs first; the tests sweep no tables of their own."""
    folder = ROOT / "build" / "lut"
    missing = [corner for corner in ("typ", "ff", "ss", "sf", "fs") if not (folder / f"{corner}.npz").is_file()]
    if missing:
        pytest.fail(f"build/lut has no table of {', '.join(missing)}; run make lut")
    return folder


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    """The planted layouts of tests/cases/draw_cases.py, drawn once for every test file."""
    spec = importlib.util.spec_from_file_location("draw_cases", CASES / "draw_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.draw_all(tmp_path_factory.mktemp("cases"))


def project_copy(folder: Path) -> Path:
    """The configuration, design, benches and netlists of the project, with the built schematics, in a scratch folder."""
    for name in ("signoff", "design", "benches", "cells"):
        shutil.copytree(ROOT / name, folder / name)
    shutil.copytree(ROOT / "build" / "cells", folder / "build" / "cells")
    return folder
