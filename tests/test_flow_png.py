"""scripts/flow_png.py: a missing GDS or a wrong argument count fails (exit non-zero)."""
import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "flow_png.py"


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True)


def test_missing_gds_fails(tmp_path):
    r = run(str(tmp_path / "none.gds"), str(tmp_path / "out.png"))
    assert r.returncode == 1
    assert "missing" in r.stderr
    assert not (tmp_path / "out.png").exists()


def test_wrong_arguments_fail(tmp_path):
    r = run(str(tmp_path / "none.gds"))
    assert r.returncode == 2
