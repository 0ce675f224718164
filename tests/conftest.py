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
