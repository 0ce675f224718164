import subprocess
import sys

from conftest import ROOT


def test_a_missing_gds_draws_no_picture(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "gds_picture.py"), str(tmp_path / "none.gds"),
                           str(tmp_path / "none.png")], capture_output=True, text=True, timeout=120)
    assert done.returncode == 1
    assert "no GDS at" in done.stderr
    assert not (tmp_path / "none.png").exists()
