"""The generated schematics are current, and gen_schematics.py refuses bad tables."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import gen_schematics  # noqa: E402


def test_committed_schematics_are_current():
    done = subprocess.run([sys.executable, str(ROOT / "scripts/gen_schematics.py"), "--check"], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_inner_net_spelt_like_a_port_is_refused():
    sheet = gen_schematics.Sheet("t", "t")
    sheet.port("ipin", "A_FB")
    sheet.cell(0, 0, "inv_1", "x1", {"A": "a_fb", "Y": "y"})
    with pytest.raises(SystemExit, match="inner net a_fb is port A_FB"):
        sheet.text()


def test_a_pin_left_without_a_net_is_refused():
    sheet = gen_schematics.Sheet("t", "t")
    with pytest.raises(SystemExit, match="pins"):
        sheet.cell(0, 0, "nand2_1", "x1", {"A": "a", "Y": "y"})
