"""The controller's bench passes; its planted fault, an unreset register and bad runs fail."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import ctrl_bench  # noqa: E402

FAULT = ROOT / "tests" / "faults" / "cal_avg_unlatched.patch"
FIGURE = re.compile(r"^(checks|failures|unknown) = (\d+)$", re.M)


def printed(text):
    return {name: int(value) for name, value in FIGURE.findall(text)}


def make_ctrl(where):
    for tool in ("make", "verilator", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    try:
        return subprocess.run(["make", "-s", "ctrl"], cwd=where, capture_output=True, text=True,
                              timeout=900)
    except subprocess.TimeoutExpired as exc:
        pytest.fail(f"time-out: {exc}")


@pytest.fixture(scope="module")
def built():
    run = subprocess.run(["make", "-s", "ctrl-build"], cwd=ROOT, capture_output=True, text=True,
                         timeout=900)
    assert run.returncode == 0, run.stdout + run.stderr
    return ROOT / "build" / "ctrl"


def test_figures_known_answer():
    assert ctrl_bench.bench_figures((CASES / "ctrl_bench_pass.log").read_text()) == \
        {"checks": 11006, "failures": 0}
    assert ctrl_bench.bench_figures((CASES / "ctrl_bench_failing.log").read_text()) == \
        {"checks": 2428, "failures": 35}
    assert ctrl_bench.reset_figures((CASES / "ctrl_reset_pass.log").read_text()) == \
        {"samples": 1518, "unknown": 0}
    assert ctrl_bench.reset_figures((CASES / "ctrl_reset_unknown.log").read_text())["unknown"] == 2


@pytest.mark.parametrize("case, message", [
    ("ctrl_bench_garbled.log", "failures is not a count"),
    ("ctrl_bench_cut.log", "no closing line failures"),
    ("ctrl_bench_twice.log", "checks printed twice"),
    ("ctrl_bench_unprinted.log", "none printed"),
    ("ctrl_reset_pass.log", "no closing line checks"),
])
def test_bad_bench_logs_fail(case, message):
    with pytest.raises(ctrl_bench.BenchError, match=message):
        ctrl_bench.bench_figures((CASES / case).read_text())


@pytest.mark.parametrize("case, message", [
    ("ctrl_reset_short.log", "400 samples"),
    ("ctrl_bench_pass.log", "no closing line samples, unknown"),
])
def test_bad_reset_logs_fail(case, message):
    with pytest.raises(ctrl_bench.BenchError, match=message):
        ctrl_bench.reset_figures((CASES / case).read_text())


def test_product_passes(built):
    run = make_ctrl(ROOT)
    assert run.returncode == 0, run.stdout + run.stderr
    found = printed(run.stdout)
    assert found == {"checks": found["checks"], "failures": 0, "unknown": 0}, run.stdout
    assert found["checks"] >= 10000, run.stdout
    assert "FAIL" not in run.stdout


def test_planted_fault_fails(tmp_path):
    text = FAULT.read_text()
    assert text.startswith("Deliberate test bug:"), text[:80]
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    copy = tmp_path / "copy"
    for part in ("rtl", "model", "scripts", "tests/logic"):
        shutil.copytree(ROOT / part, copy / part)
    shutil.copy(ROOT / "Makefile", copy / "Makefile")
    applied = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(FAULT)], cwd=copy,
                             capture_output=True, text=True, timeout=60)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    run = make_ctrl(copy)
    assert run.returncode == 0, run.stdout + run.stderr      # the bench ran: a catch, not a crash
    found = printed(run.stdout)
    assert found["failures"] > 0 and found["unknown"] == 0, run.stdout
    assert "FAIL roles: conversion 7 (CAL k=6 f=1): PH1 of clock 6" in run.stdout, run.stdout
    assert "FAIL stuck: AVG=0: CAL_BUSY still high" in run.stdout, run.stdout


def test_register_without_reset_is_unknown(built, tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    recon = rtl / "storc_recon.sv"
    source = recon.read_text()
    reset = "      dout <= 10'd512;\n      drdy <= 1'b0;\n    end else begin"
    assert source.count(reset) == 1
    recon.write_text(source.replace(reset, "      dout <= 10'd512;\n    end else begin"))
    vvp = tmp_path / "reset.vvp"
    files = [ROOT / "tests" / "logic" / "storc_reset_tb.sv", rtl / "storc_logic_top.v"] + \
        [rtl / f"storc_{name}.sv" for name in ("seq", "cal", "recon", "logic")]
    comp = subprocess.run(["iverilog", "-g2012", "-s", "storc_reset_tb", "-o", str(vvp)] +
                          [str(f) for f in files], capture_output=True, text=True, timeout=120)
    assert comp.returncode == 0, comp.stderr
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "ctrl_bench.py"), "--bench",
                          str(built / "storc_ctrl"), "--reset", str(vvp), "--out", str(tmp_path)],
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    assert printed(run.stdout)["unknown"] == 1, run.stdout
    assert "FAIL unknown: drdy," in run.stdout


def fake(tmp_path, body):
    path = tmp_path / "fake_bench"
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(0o755)
    return path


@pytest.mark.parametrize("body, message", [
    ("echo 'checks = 10'\necho 'failures = 0'\nexit 3\n", "exited 3"),
    ("echo 'checks = 10'\n", "no closing line failures"),
    ("echo 'checks = ten'\necho 'failures = 0'\n", "checks is not a count"),
])
def test_bad_bench_run_fails(built, tmp_path, capsys, body, message):
    bench = fake(tmp_path, body)
    rc = ctrl_bench.main(["--bench", str(bench), "--reset", str(built / "storc_reset.vvp"),
                          "--out", str(tmp_path)])
    out = capsys.readouterr()
    assert rc != 0
    assert message in out.err
    assert "failures =" not in out.out and "unknown = 0" in out.out


def test_time_out_fails(built, tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(ctrl_bench, "TIMEOUT", 1)
    bench = fake(tmp_path, "exec sleep 5\necho 'checks = 10'\necho 'failures = 0'\n")
    rc = ctrl_bench.main(["--bench", str(bench), "--reset", str(built / "storc_reset.vvp"),
                          "--out", str(tmp_path)])
    assert rc != 0
    assert "time-out" in capsys.readouterr().err


def test_missing_simulator_fails(built, tmp_path):
    # vvp off the PATH, and a bench that was never built
    empty = tmp_path / "empty"
    empty.mkdir()
    env = dict(os.environ, PATH=str(empty))
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "ctrl_bench.py"), "--bench",
                          str(tmp_path / "no_such_bench"), "--out", str(tmp_path)],
                         capture_output=True, text=True, timeout=60, env=env)
    assert run.returncode != 0
    assert "no_such_bench is not on PATH or not built" in run.stderr
    assert "vvp is not on PATH" in run.stderr
    assert FIGURE.search(run.stdout) is None
