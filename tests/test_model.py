"""The stage and comparator models around the logic, in Verilator and Icarus."""
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VERILATOR_BIN = ROOT / "build" / "model" / "storc_model"
ICARUS_VVP = ROOT / "build" / "model" / "storc_model.vvp"
IDEAL = CASES / "model_ideal.params"
H_IDEAL = 56.0 / 57.0

# DC inputs of tests/logic/storc_logic_tb.sv and the codes it prints for its stage at G = 1.93,
# r = 0.93 * 0.6 V, +15 mV comparator offset (the run "G=1.93 off=+15mV")
BENCH_INPUTS = [-0.55, -0.45, -0.3, -0.2, -0.1, -0.013, 0.0, 0.013, 0.1, 0.25, 0.4, 0.55]
BENCH_CODES = [51, 135, 260, 344, 428, 501, 512, 523, 596, 722, 847, 973]
BENCH_WEIGHTS = [22294, 11552, 5986, 3100, 1606, 832, 432, 224, 115]


@pytest.fixture(scope="module")
def built():
    for tool in ("make", "verilator", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    run = subprocess.run(["make", "-s", "model"], cwd=ROOT, capture_output=True, text=True,
                         timeout=900)
    assert run.returncode == 0, run.stdout + run.stderr
    assert VERILATOR_BIN.exists() and ICARUS_VVP.exists()


def simulate(sim, tmp_path, params, mode, *args, check=True):
    """Run one simulator; returns (returncode, log, rows of the +out file)."""
    out = tmp_path / f"{sim}_{mode}.txt"
    plus = [f"+params={params}", f"+mode={mode}", f"+out={out}"] + list(args)
    cmd = [str(VERILATOR_BIN)] + plus if sim == "verilator" else ["vvp", "-n", str(ICARUS_VVP)] + plus
    try:
        run = subprocess.run(cmd, capture_output=True, text=True, timeout=600, cwd=tmp_path)
    except subprocess.TimeoutExpired as exc:
        pytest.fail(f"time-out: {exc}")
    log = run.stdout + run.stderr
    rows = []
    if out.exists():
        rows = [tuple(float(x) for x in line.split()) for line in out.read_text().splitlines()]
    if check:
        assert run.returncode == 0, log
        assert re.search(r"^conversions = (\d+)$", run.stdout, re.M), log
        assert re.search(r"\$fatal|FATAL|%Fatal", log) is None, log
        count = int(re.findall(r"^conversions = (\d+)$", run.stdout, re.M)[-1])
        assert count == len(rows), log
    return run.returncode, log, rows


def dc(sim, tmp_path, params, inputs, *args):
    path = tmp_path / "inputs.txt"
    path.write_text("".join(f"{v!r}\n" for v in inputs))
    _, log, rows = simulate(sim, tmp_path, params, "dc", f"+inputs={path}", *args)
    assert [r[0] for r in rows] == pytest.approx(inputs, abs=1e-9), log
    return [int(r[1]) for r in rows], log


def weights(log):
    found = dict((int(k), float(v)) for k, v in re.findall(r"^w(\d+) = (\S+)$", log, re.M))
    assert sorted(found) == list(range(1, 13)), log
    return [found[i] for i in range(1, 13)]


@pytest.mark.parametrize("sim", ["verilator", "icarus"])
def test_ideal_dc_on_line(built, tmp_path, sim):
    inputs = [-0.55, -0.3, -0.1, -0.013, 0.0, 0.013, 0.1, 0.3, 0.55]
    codes, log = dc(sim, tmp_path, IDEAL, inputs, "+avg=0", "+noise=0")
    line = [512 + 1024 * H_IDEAL * v / 1.2 for v in inputs]
    for v, c, ideal in zip(inputs, codes, line):
        assert abs(c - ideal) <= 1.0, f"{v} V -> {c}, line {ideal:.2f}\n{log}"
    assert codes[inputs.index(0.0)] in (511, 512)
    w = weights(log)
    for k in range(8):
        assert w[k] / w[k + 1] == pytest.approx(56 / 29, rel=0.02), w


def test_logic_bench_stage(built, tmp_path):
    codes, log = dc("verilator", tmp_path, CASES / "model_logic_bench.params", BENCH_INPUTS, "+avg=0")
    assert codes == BENCH_CODES, log
    assert weights(log)[:9] == BENCH_WEIGHTS, log


def test_ideal_ramp_monotonic(built, tmp_path):
    _, log, rows = simulate("verilator", tmp_path, IDEAL, "ramp", "+ramp_lo=-0.62", "+ramp_hi=0.62",
                            "+ramp_n=4096", "+avg=0")
    vin = np.array([r[0] for r in rows])
    codes = np.array([r[1] for r in rows])
    assert len(rows) == 4096 and np.all(np.diff(vin) > 0), log
    assert np.all(np.diff(codes) >= 0), log
    assert codes[0] <= 3 and codes[-1] >= 1020, (codes[0], codes[-1])
    assert len(np.unique(codes)) >= 1000


def test_simulators_agree_with_noise(built, tmp_path):
    params = CASES / "model_tt_example.params"
    args = ["+sine_amp=0.55", "+sine_cycles=5", "+sine_n=64", "+avg=1", "+noise=1", "+seed=3"]
    _, log_v, rows_v = simulate("verilator", tmp_path, params, "sine", *args)
    _, log_i, rows_i = simulate("icarus", tmp_path, params, "sine", *args)
    assert rows_v == rows_i
    assert weights(log_v) == weights(log_i)
    # the noise is live: another seed, or none, moves weights or codes
    _, log_2, rows_2 = simulate("verilator", tmp_path, params, "sine", *args[:-1], "+seed=4")
    _, log_0, rows_0 = simulate("verilator", tmp_path, params, "sine", *args[:-2], "+noise=0")
    assert rows_2 != rows_v and rows_0 != rows_v
    assert weights(log_2) != weights(log_v)


@pytest.mark.parametrize("sim", ["verilator", "icarus"])
def test_latency_pairing(built, tmp_path, sim):
    inputs = [float(x) for x in (CASES / "model_step.inputs").read_text().split()]
    codes, log = dc(sim, tmp_path, IDEAL, inputs)
    for v, c in zip(inputs, codes):
        assert abs(c - (512 + 1024 * H_IDEAL * v / 1.2)) <= 1.0, f"{v} V -> {c}: {codes}\n{log}"


def test_wrong_sign_residue_constant(built, tmp_path):
    inputs = [-0.5, -0.3, -0.1, 0.1, 0.3, 0.5]
    codes, log = dc("verilator", tmp_path, CASES / "model_bad_c1_sign.params", inputs)
    error = [abs(c - (512 + 1024 * H_IDEAL * v / 1.2)) for v, c in zip(inputs, codes)]
    assert max(error) > 20, f"{codes}\n{log}"


def box(tmp_path, params, cmp_off):
    _, log, rows = simulate("verilator", tmp_path, params, "box", "+box_lo=-0.6", "+box_hi=0.6",
                            "+box_n=241", f"+cmp_off={cmp_off}")
    found = re.findall(r"^residue_v = (\S+)$", log, re.M)
    assert found, log
    residue = float(found[-1])
    assert residue == pytest.approx(max(r[1] for r in rows), rel=1e-6)
    return residue


@pytest.mark.parametrize("cmp_off", [0.02, -0.02])
def test_box_ideal_stays_inside(built, tmp_path, cmp_off):
    assert 0.55 < box(tmp_path, IDEAL, cmp_off) < 0.6


@pytest.mark.parametrize("cmp_off", [0.02, -0.02])
def test_box_full_reference_leaves(built, tmp_path, cmp_off):
    assert box(tmp_path, CASES / "model_full_reference.params", cmp_off) > 0.6


def memory_residue(params, vin, cmp_off):
    """The largest |residue| of one conversion of an ideal-gain stage, from the model's equations."""
    k = {}
    for line in params.read_text().splitlines():
        words = line.split("#")[0].split()
        if len(words) == 2:
            k[words[0]] = float(words[1])
    v = k["h"] * vin + k["hold_c"]
    worst, prev = abs(v), None
    for n in range(1, 12):
        x = "b" if n % 2 else "a"
        d = v + cmp_off > 0
        memory = 0.0 if prev is None else (k[f"{x}_p"] if prev else -k[f"{x}_p"])
        v = k[f"{x}_g"] * v + (k[f"{x}_c1"] if d else k[f"{x}_c0"]) + memory
        worst, prev = max(worst, abs(v)), d
    return worst


@pytest.mark.parametrize("sim", ["verilator", "icarus"])
def test_decision_memory(built, tmp_path, sim):
    # +20.3 mV held to 19.94 mV, D1 wrong at -20 mV: the memory of D1 = 0 lifts the next residue
    params = CASES / "model_memory.params"
    _, log, rows = simulate(sim, tmp_path, params, "box", "+box_lo=0.0203", "+box_hi=0.0203", "+box_n=1",
                            "+cmp_off=-0.02")
    expected = memory_residue(params, 0.0203, -0.02)
    assert expected == pytest.approx(0.597465, abs=2e-6)
    assert rows[0][1] == pytest.approx(expected, abs=1e-7), log
    assert memory_residue(IDEAL, 0.0203, -0.02) < expected - 3e-4


@pytest.mark.parametrize("sim", ["verilator", "icarus"])
@pytest.mark.parametrize("params, message", [
    (CASES / "model_missing_key.params", "hold_c missing"),
    (CASES / "model_unknown_key.params", "unknown key beta_hold"),
    (CASES / "model_garbled_value.params", "expected 'key value', read 'beta 0.5V"),
    (CASES / "no_such.params", "cannot be read"),
])
def test_bad_params_fail(built, tmp_path, sim, params, message):
    rc, log, _ = simulate(sim, tmp_path, params, "ramp", "+ramp_lo=0", "+ramp_hi=0.1", "+ramp_n=2",
                          check=False)
    assert rc != 0, log
    assert message in log, log
    assert "conversions =" not in log


@pytest.mark.parametrize("sim", ["verilator", "icarus"])
@pytest.mark.parametrize("mode", ["", "+mode=step"])
def test_bad_mode_fails(built, tmp_path, sim, mode):
    cmd = [f"+params={IDEAL}", f"+out={tmp_path / 'x.txt'}"] + ([mode] if mode else [])
    cmd = ([str(VERILATOR_BIN)] if sim == "verilator" else ["vvp", "-n", str(ICARUS_VVP)]) + cmd
    run = subprocess.run(cmd, capture_output=True, text=True, timeout=120, cwd=tmp_path)
    assert run.returncode != 0, run.stdout + run.stderr
    assert "mode" in run.stdout + run.stderr
