#!/usr/bin/env python3
"""Stray pulses and overlaps of STORC's switch drives, from the drv bench (benches/drv.sp)."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

SWITCHES = ["TOPVCM", "FB", "VIN", "OUT1", "OUT2", "BVCM", "CMVCM", "B3VCM", "REFP", "REFN"]
TIED = ["B_VIN"]          # tied off in storc_drv: never on
DAC = {"A": "XDRV.A_DGATE", "B": "XDRV.B_DGATE"}
DSEL = "XDRV.DSEL"

# pairs of one set never on together: they short two sources or move a top plate's charge
SET_PAIRS = [
    ("VIN", "OUT1"), ("VIN", "BVCM"), ("VIN", "REFP"), ("VIN", "REFN"),      # C1 bottom
    ("OUT1", "BVCM"), ("OUT1", "REFP"), ("OUT1", "REFN"),
    ("BVCM", "REFP"), ("BVCM", "REFN"), ("REFP", "REFN"),
    ("VIN", "CMVCM"), ("OUT1", "CMVCM"),                                     # C1 CM unit
    ("VIN", "OUT2"), ("OUT2", "BVCM"),                                       # C2 bottom
    ("FB", "B3VCM"),                                                         # C3 bottom
    ("TOPVCM", "FB"), ("TOPVCM", "REFP"), ("TOPVCM", "REFN"), ("VIN", "FB"),  # top plates
]
# across the sets: both sets' tops on the summing nodes, or the OTA hold with a set in feedback
CROSS_PAIRS = [("A_FB", "B_FB"), ("HOLD", "A_FB"), ("HOLD", "B_FB")]


class Bad(Exception):
    pass


def pairs():
    out = []
    for x in "AB":
        out += [(f"{x}_{p}", f"{x}_{q}") for p, q in SET_PAIRS]
    return out + CROSS_PAIRS


def read_waves(text):
    """wrdata text -> (time array, {NAME: array}); names upper case, v(...) stripped."""
    lines = [l for l in text.splitlines() if l.strip()]
    if len(lines) < 3:
        raise Bad("fewer than two samples")
    names = [n.upper() for n in lines[0].split()]
    names = [n[2:-1] if n.startswith("V(") and n.endswith(")") else n for n in names]
    if not names or names[0] != "TIME":
        raise Bad(f"first column is {names[0] if names else 'nothing'}, not time")
    try:
        data = np.array([[float(w) for w in l.split()] for l in lines[1:]])
    except ValueError:
        raise Bad("garbled sample (not a number)") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise Bad(f"rows do not all have the {len(names)} columns of the header")
    t = data[:, 0]
    if np.any(np.diff(t) <= 0):
        raise Bad("time does not rise")
    return t, {n: data[:, i] for i, n in enumerate(names[1:], 1)}


def crossings(t, v, h):
    """Interpolated times where v crosses h: (rises, falls)."""
    above = v > h
    i = np.nonzero(above[1:] != above[:-1])[0]
    tc = t[i] + (h - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    up = above[i + 1]
    return tc[up], tc[~up]


def on_intervals(t, v, h):
    """[(on, off)] while v > h; a pulse still on at the end runs to t[-1], one on at the start from t[0]."""
    rises, falls = crossings(t, v, h)
    edges = sorted([(x, 1) for x in rises] + [(x, 0) for x in falls])
    out, start = [], (t[0] if v[0] > h else None)
    for x, up in edges:
        if up:
            start = x
        elif start is not None:
            out.append((start, x))
            start = None
    if start is not None:
        out.append((start, t[-1]))
    return out


def both_on(t, a, b, h):
    """Intervals where both a and b are above h: min(a, b) crosses h where the later one does."""
    return on_intervals(t, np.minimum(a, b), h)


def judge(t, waves, vdd, start, min_width):
    h = vdd / 2
    if t[-1] <= start:
        raise Bad(f"the run ends at {t[-1]:.4g} s, before the judged window starts ({start:.4g} s)")
    need = [f"{x}_{s}" for x in "AB" for s in SWITCHES] + ["HOLD"]
    missing = [n for n in need if n not in waves]
    if missing:
        raise Bad("missing drive(s): " + " ".join(missing))
    strays, meant, idle, ons = [], [], [], {}
    for name in need:
        iv = on_intervals(t, waves[name], h)
        ons[name] = iv
        judged = [(a, b) for a, b in iv if a > start and b < t[-1]]   # rose and fell inside the window
        if name in TIED:
            strays += [(b - a, name, max(a, start)) for a, b in iv if b > start]
            continue
        if not [1 for a, b in iv if b > start]:
            idle.append(name)
        for a, b in judged:
            (strays if b - a < min_width else meant).append((b - a, name, a))
    overlap = (0.0, None, None)
    gap = (None, None, None)
    for p, q in pairs():
        for a, b in both_on(t, waves[p], waves[q], h):
            a = max(a, start)
            if b > a and b - a > overlap[0]:
                overlap = (b - a, (p, q), a)
        # non-overlap margin: from one turning off to the other turning on, either way round
        for x, y in ((p, q), (q, p)):
            offs = [b for a, b in ons[x] if start < b < t[-1]]
            for a, _ in ons[y]:
                if a <= start:
                    continue
                before = [b for b in offs if b <= a]
                if before:
                    g = a - max(before)
                    if gap[0] is None or g < gap[0]:
                        gap = (g, (x, y), a)
    return strays, meant, idle, overlap, gap


def dac_hold(t, waves, vdd, start):
    """Least time from a DAC latch's GATE falling (after start) to its input DSEL crossing half the
    supply before that GATE rises again: (hold, set, time the GATE fell)."""
    h = vdd / 2
    missing = [n for n in list(DAC.values()) + [DSEL] if n not in waves]
    if missing:
        raise Bad("missing DAC latch column(s): " + " ".join(missing))
    rises, falls = crossings(t, waves[DSEL], h)
    moves = np.sort(np.concatenate([rises, falls]))
    best = None
    for x, name in DAC.items():
        up, down = crossings(t, waves[name], h)
        for tf in down[down > start]:
            later = up[up > tf]
            until = later[0] if len(later) else t[-1]
            m = moves[(moves > tf) & (moves < until)]
            if len(m) and (best is None or m[0] - tf < best[0]):
                best = (m[0] - tf, x, tf)
    if best is None:
        raise Bad("no DAC latch shut with its input changing after it: the hold was not measured")
    return best


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("waves", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/drv_en.txt)")
    ap.add_argument("--dac", help="wrdata file of the DAC latches (default: drv_dac.txt beside the waves)")
    ap.add_argument("--vdd", type=float, default=None, help="supply (default: $SIGNOFF_VDD)")
    ap.add_argument("--start", type=float, default=187.5e-9, help="judge from this time (s)")
    ap.add_argument("--min-width", type=float, default=10e-9, help="shorter high pulses are stray (s)")
    args = ap.parse_args(argv)
    try:
        vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
        path = Path(args.waves) if args.waves else Path(os.environ["SIGNOFF_DIR"]) / "drv_en.txt"
        t, waves = read_waves(path.read_text())
        strays, meant, idle, overlap, gap = judge(t, waves, vdd, args.start, args.min_width)
        dac_path = Path(args.dac) if args.dac else path.parent / "drv_dac.txt"
        td, dwaves = read_waves(dac_path.read_text())
        hold = dac_hold(td, dwaves, vdd, args.start)
    except (Bad, KeyError, OSError, ValueError) as error:
        print(f"drv_pulses: {error}", file=sys.stderr)
        return 1
    for w, name, a in sorted(strays, key=lambda s: s[2]):
        print(f"stray pulse: {name} at {a * 1e9:.3f} ns, {w * 1e9:.3f} ns wide")
    if overlap[1]:
        print(f"overlap pair: {overlap[1][0]} {overlap[1][1]} from {overlap[2] * 1e9:.3f} ns")
    if gap[1]:
        print(f"smallest gap: {gap[1][0]} off, then {gap[1][1]} on at {gap[2] * 1e9:.3f} ns")
    for name in idle:
        print(f"idle drive: {name}")
    print(f"stray_pulses = {len(strays)}")
    print(f"stray_width_ns = {max((s[0] for s in strays), default=0.0) * 1e9:.4f}")
    if meant:
        print(f"min_pulse_ns = {min(m[0] for m in meant) * 1e9:.3f}")
    print(f"overlap_ns = {overlap[0] * 1e9:.4f}")
    if gap[0] is not None:
        print(f"min_gap_ns = {gap[0] * 1e9:.4f}")
    print(f"idle_en = {len(idle)}")
    print(f"least DAC hold: set {hold[1]} latch shut at {hold[2] * 1e9:.3f} ns")
    print(f"dac_hold_ns = {hold[0] * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
