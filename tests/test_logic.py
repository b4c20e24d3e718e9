"""The logic bench under Icarus passes, and the faults planted in it fail."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / f for f in
       ("storc_logic_top.v", "storc_seq.sv", "storc_cal.sv", "storc_recon.sv", "storc_logic.sv")]
BENCH = ROOT / "tests" / "logic" / "storc_logic_tb.sv"
EXPECTED_CHECKS = 444          # 8 runs (24 schedule checks each); counted in the bench as written
JUMP_TO_K = ROOT / "tests" / "logic" / "seq_jump_to_k.patch"
CLOSING = re.compile(r"^(\d+) passed, (\d+) failed$", re.M)


def run_bench(files, tmp_path, plusargs=()):
    """Compile and run; returns (ok, passed, failed, log). ok only for a clean compile, a clean
    exit, a closing line, no failure and at least EXPECTED_CHECKS checks."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    vvp = tmp_path / "tb.vvp"
    comp = subprocess.run(["iverilog", "-g2012", "-o", str(vvp)] + [str(f) for f in files],
                          capture_output=True, text=True, timeout=120)
    if comp.returncode != 0:
        return False, 0, 0, comp.stdout + comp.stderr
    try:
        run = subprocess.run(["vvp", "-n", str(vvp)] + list(plusargs), capture_output=True,
                             text=True, timeout=600, cwd=tmp_path)
    except subprocess.TimeoutExpired as exc:
        return False, 0, 0, f"time-out: {exc}"
    log = run.stdout + run.stderr
    found = CLOSING.findall(run.stdout)
    if run.returncode != 0 or not found:
        return False, 0, 0, log
    passed, failed = (int(x) for x in found[-1])
    return failed == 0 and passed >= EXPECTED_CHECKS, passed, failed, log


def test_bench_passes(tmp_path):
    ok, passed, failed, log = run_bench(RTL + [BENCH], tmp_path)
    assert failed == 0, log
    assert passed >= EXPECTED_CHECKS, log
    assert ok, log


def test_wrong_file_list_fails(tmp_path):
    # storc_recon left out: the bench must not pass
    files = [f for f in RTL if f.name != "storc_recon.sv"] + [BENCH]
    ok, _, _, _ = run_bench(files, tmp_path)
    assert not ok


def test_inverted_comparator_fails(tmp_path):
    ok, passed, failed, log = run_bench(RTL + [BENCH], tmp_path, plusargs=["+d_invert"])
    assert not ok
    assert failed > 0, log


def test_planted_jump_to_k_fails(tmp_path):
    # deliberate test bug, applied to a copy: the calibration conversion's jump lands on clock k
    text = JUMP_TO_K.read_text()
    assert text.startswith("Deliberate test bug:"), text[:80]
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    applied = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(JUMP_TO_K)], cwd=copy,
                             capture_output=True, text=True, timeout=60)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert (copy / "rtl" / "storc_seq.sv").read_text() != (ROOT / "rtl" / "storc_seq.sv").read_text()
    files = [copy / "rtl" / f.name for f in RTL] + [BENCH]
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    ok, passed, failed, log = run_bench(files, run_dir)
    assert not ok
    assert failed > 0, log
    # the schedule checks themselves read it, at k = 3 .. 8
    for k in range(3, 9):
        assert f"k={k}: 1+1 conversions (expect 1 each), 2 not running clocks 0, {k - 1}..15" in log, log
        assert f"k={k}: 2 conversions without the zero sample in clock k-1 only" in log, log


def test_closing_line_is_required():
    assert CLOSING.findall("FAIL: time-out\n") == []
    assert CLOSING.findall("x\n251 passed, 0 failed\n") == [("251", "0")]
