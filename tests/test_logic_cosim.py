"""The logic library in ngspice through d_cosim: settling, DOUT and the calibration schedule."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "logic_cosim.sp"
LIB = ROOT / "build" / "logic" / "storc_logic.so"
KEYS = ("cb_1u", "cb_3u", "cb_8u", "cb_12u", "oh_3u", "arst_3u", "brst_3u", "d9_3u", "d8_3u",
        "t_hold", "t_arst_fall", "btrk_0", "bamp_0", "bamp_1", "atrk_1", "azero_1", "arst_1",
        "force_1", "force_2", "fbit_2", "aamp_2", "azero_2", "t_hold2", "t_hold3", "t_hold5")
RESULT = re.compile(r"^RESULT (\S+) (\S+)\s*$", re.M)


def parse_results(text):
    """RESULT lines to floats; a missing or non-numeric value raises (a failed meas)."""
    found = dict(RESULT.findall(text))
    missing = [k for k in KEYS if k not in found]
    if missing:
        raise ValueError(f"no RESULT for {missing}")
    return {k: float(found[k]) for k in KEYS}


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    for tool in ("ngspice", "make", "verilator"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    build = subprocess.run(["make", "-s", "logic"], cwd=ROOT, capture_output=True, text=True,
                           timeout=600)
    assert build.returncode == 0 and LIB.is_file(), build.stdout + build.stderr
    init = tmp_path_factory.mktemp("spiceinit")
    (init / ".spiceinit").write_text("set num_threads=1\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(init))
    run = subprocess.run(["ngspice", "-b", str(DECK)], cwd=ROOT, env=env, capture_output=True,
                         text=True, timeout=300)
    return parse_results(run.stdout + run.stderr)


def is_high(v):
    return v > 1.7


def is_low(v):
    return v < 0.1


def test_settling_count_holds_cal_busy_and_resets(results):
    for k in ("cb_1u", "cb_3u", "cb_8u", "cb_12u", "oh_3u", "arst_3u", "brst_3u"):
        assert is_high(results[k]), (k, results[k])


def test_dout_512_before_calibration(results):
    assert is_high(results["d9_3u"]) and is_low(results["d8_3u"])


def test_first_calibration_clock0_roles(results):
    # 625 ns + 2 settling conversions of 2 us; rising edge, bridges and d_cosim 0.1 ns each
    assert 4625e-9 < results["t_hold"] < 4627e-9, results["t_hold"]
    # A stops resetting on the falling edge before (clock 0's ph1: A keeps its sample)
    assert 4562.5e-9 < results["t_arst_fall"] < 4564.5e-9, results["t_arst_fall"]
    assert is_high(results["btrk_0"]) and is_low(results["bamp_0"])


def test_jump_to_clock_k_minus_1(results):
    # clock 7 after clock 0: B amplifies the discarded residue; A, reset in ph1, tracks zero
    assert is_high(results["bamp_1"]) and is_high(results["azero_1"]), results
    assert is_high(results["arst_1"]) and is_low(results["atrk_1"]), results
    assert is_low(results["force_1"]), results
    # clock 8: D(8) forced to 0 in ph1, A amplifies its zero sample
    assert is_high(results["force_2"]) and is_low(results["fbit_2"]), results
    assert is_high(results["aamp_2"]) and is_low(results["azero_2"]), results


def test_calibration_conversion_lengths(results):
    # k = 8 runs clocks 0, 7..15 (10 clocks of 125 ns), twice (D forced 0, then 1); then k = 7
    # runs 0, 6..15 (11 clocks), twice. Each hold is the same rising-edge delay after the first.
    t0 = results["t_hold"]
    for key, clocks in (("t_hold2", 10), ("t_hold3", 20), ("t_hold5", 42)):
        assert abs(results[key] - t0 - clocks * 125e-9) < 0.5e-9, (key, results[key] - t0)


def test_missing_result_fails():
    with pytest.raises(ValueError):
        parse_results("RESULT cb_1u 1.8\n")
