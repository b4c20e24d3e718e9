#!/usr/bin/env python3
"""The controller's bench: the Verilator bench around the model and the Icarus reset test."""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "build" / "ctrl" / "storc_ctrl"
RESET = ROOT / "build" / "ctrl" / "storc_reset.vvp"
TIMEOUT = 600
# Four samples a clock over 8 clocks of reset and 371 after it, and two before the first edge
RESET_SAMPLES = 2 + 4 * (8 + 371)
LINE = re.compile(r"^(\w+) = (.*)$")


class BenchError(Exception):
    pass


def figures(text, names):
    """The lines 'name = N' of the given names, each exactly once, N a whole number."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value.strip()):
            raise BenchError(f"{name} is not a count: '{value}'")
        found[name] = int(value)
    missing = [n for n in names if n not in found]
    if missing:
        raise BenchError("no closing line " + ", ".join(missing))
    return found


def bench_figures(text):
    found = figures(text, ("checks", "failures"))
    if re.search(r"%Fatal|%Error|\$fatal|time-out", text):
        raise BenchError("the bench ended on an error")
    if found["failures"] > found["checks"]:
        raise BenchError(f"{found['failures']} failures of {found['checks']} checks")
    if found["failures"] > 0 and not re.search(r"^FAIL ", text, re.M):
        raise BenchError("failures counted but none printed")
    return found


def reset_figures(text):
    found = figures(text, ("samples", "unknown"))
    if found["samples"] != RESET_SAMPLES:
        raise BenchError(f"{found['samples']} samples, expected {RESET_SAMPLES}")
    if found["unknown"] > 29:
        raise BenchError(f"unknown = {found['unknown']} of 29 output bits")
    return found


def run(command, log):
    """Run one simulator into its log; returns its output."""
    if shutil.which(command[0]) is None:
        raise BenchError(f"{command[0]} is not on PATH or not built")
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"time-out after {TIMEOUT} s: {' '.join(command)}") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited {done.returncode} (log {log})")
    return done.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--bench", default=str(BENCH), help="the Verilator bench")
    parser.add_argument("--reset", default=str(RESET), help="the Icarus reset test (.vvp)")
    parser.add_argument("--out", help="folder for the logs (default: $SIGNOFF_DIR or build/ctrl)")
    args = parser.parse_args(argv)
    out = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "ctrl")
    out.mkdir(parents=True, exist_ok=True)

    errors = []
    try:
        text = run([str(Path(args.bench).resolve())], out / "ctrl_bench.log")
        found = bench_figures(text)
        for line in text.splitlines():
            if line.startswith("FAIL "):
                print(line)
        print(f"checks = {found['checks']}")
        print(f"failures = {found['failures']}")
    except BenchError as error:
        errors.append(f"ctrl bench: {error}")
    try:
        text = run(["vvp", "-n", str(Path(args.reset).resolve())], out / "reset_test.log")
        found = reset_figures(text)
        for line in text.splitlines():
            if line.startswith("FAIL "):
                print(line)
        print(f"unknown = {found['unknown']}")
    except BenchError as error:
        errors.append(f"reset test: {error}")
    for error in errors:
        print(f"ERROR {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
