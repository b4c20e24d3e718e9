#!/usr/bin/env python3
"""Codes of the converter bench (benches/adc.sp) and their distance from the endpoint line."""
import argparse
import os
import sys
from pathlib import Path

FULL_SCALE = 0.6  # V differential: the in-range inputs
DAC_COLUMNS = ["CLK", "D", "FORCE_EN", "FORCE_BIT", "A_AMP", "B_AMP",
               "XADC.A_REFP", "XADC.A_REFN", "XADC.B_REFP", "XADC.B_REFN"]
T_LOAD = 60e-9    # into the clock: late PH1, the DAC latch open (PH1 falls at 62.5 ns)
T_AMP = 95e-9     # into the clock: mid-PH2, the amplify


class Bad(Exception):
    pass


def read_rows(text, vdd):
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "CONV":
            continue
        if len(words) != 14:
            raise Bad(f"garbled CONV row ({len(words)} fields, 14 wanted): {line.strip()}")
        try:
            k = int(float(words[1]))
            t, vin = float(words[2]), float(words[3])
            volts = [float(w) for w in words[4:]]
        except ValueError:
            raise Bad(f"garbled CONV row (not a number): {line.strip()}") from None
        code = 0
        for v in volts:  # b9 first
            if 0.2 * vdd < v < 0.8 * vdd:
                raise Bad(f"conversion {k}: a DOUT pin at {v:.3f} V is neither 0 nor 1")
            code = 2 * code + (v > vdd / 2)
        rows.append((k, t, vin, code))
    return rows


def weight_ratios(text):
    """W(k)/W(k+1) for k = 1..8 from the lines 'cal_wK = value'."""
    weights = {}
    for line in text.splitlines():
        words = line.replace("=", " = ").split()
        if len(words) == 3 and words[0].startswith("cal_w") and words[0][5:].isdigit() and words[1] == "=":
            try:
                weights[int(words[0][5:])] = float(words[2])
            except ValueError:
                raise Bad(f"garbled weight line: {line.strip()}") from None
    missing = [k for k in range(1, 10) if k not in weights]
    if missing:
        raise Bad(f"no calibrated weight for decision(s) {missing}: calibration did not end")
    if any(weights[k] <= 0 for k in range(1, 10)):
        raise Bad("a calibrated weight is not positive: " + ", ".join(f"W{k} = {weights[k]}" for k in range(1, 10)))
    return [weights[k] / weights[k + 1] for k in range(1, 9)]


def read_waves(text):
    """wrdata text -> (time array, {NAME: array}); names upper case, v(...) stripped."""
    lines = [l for l in text.splitlines() if l.strip()]
    if len(lines) < 3:
        raise Bad("adc_dac.txt: fewer than two samples")
    names = [n.upper() for n in lines[0].split()]
    names = [n[2:-1] if n.startswith("V(") and n.endswith(")") else n for n in names]
    if names[0] != "TIME":
        raise Bad(f"adc_dac.txt: first column is {names[0]}, not time")
    try:
        data = [[float(w) for w in l.split()] for l in lines[1:]]
    except ValueError:
        raise Bad("adc_dac.txt: garbled sample (not a number)") from None
    if any(len(row) != len(names) for row in data):
        raise Bad(f"adc_dac.txt: rows do not all have the {len(names)} columns of the header")
    cols = list(zip(*data))
    t = cols[0]
    if any(b < a for a, b in zip(t, t[1:])):
        raise Bad("adc_dac.txt: time falls")   # equal neighbours: two timepoints closer than the digits written
    return list(t), {n: list(c) for n, c in zip(names[1:], cols[1:])}


def at(t, v, x):
    """v at time x, linear between samples (t rises)."""
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= x:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return v[lo]
    return v[lo] + (v[hi] - v[lo]) * (x - t[lo]) / (t[hi] - t[lo])


def dac_check(t, w, vdd):
    """Each amplify's reference switch against the decision or the forced bit.
    Returns (errors, checks, [message])."""
    missing = [n for n in DAC_COLUMNS if n not in w]
    if missing:
        raise Bad("adc_dac.txt: missing column(s): " + " ".join(missing))
    h = vdd / 2
    clk = w["CLK"]
    starts = [t[i] + (h - clk[i]) * (t[i + 1] - t[i]) / (clk[i + 1] - clk[i])
              for i in range(len(t) - 1) if clk[i] <= h < clk[i + 1]]
    errors, checks, notes = 0, 0, []
    for t0 in starts:
        if t0 + T_AMP > t[-1]:
            break
        amp = [x for x in "AB" if at(t, w[f"{x}_AMP"], t0 + T_LOAD) > h]
        if not amp:
            continue
        if len(amp) == 2:
            errors += 1
            notes.append(f"DAC error: both sets amplify in the clock from {t0 * 1e6:.4f} us")
            continue
        x = amp[0]
        forced = at(t, w["FORCE_EN"], t0 + T_LOAD) > h
        want = int(at(t, w["FORCE_BIT" if forced else "D"], t0 + T_LOAD) > h)
        refp = at(t, w[f"XADC.{x}_REFP"], t0 + T_AMP) > h
        refn = at(t, w[f"XADC.{x}_REFN"], t0 + T_AMP) > h
        checks += 1
        if refp == refn or int(refp) != want:
            errors += 1
            notes.append(f"DAC error: set {x} in the clock from {t0 * 1e6:.4f} us: REFP {'on' if refp else 'off'}, "
                         f"REFN {'on' if refn else 'off'}, {'forced bit' if forced else 'decision'} {want}")
    if checks == 0:
        raise Bad("adc_dac.txt: no amplify found: the reference switches were not checked")
    return errors, checks, notes


def endpoint_error(points):
    """points: [(v_in, code)] in range. Returns (largest |code - line|, slope) for the line through
    the codes of the lowest and the highest input."""
    lo = min(points, key=lambda p: p[0])
    hi = max(points, key=lambda p: p[0])
    if hi[0] - lo[0] <= 0:
        raise Bad("the in-range inputs span no voltage")
    slope = (hi[1] - lo[1]) / (hi[0] - lo[0])
    worst = max(abs(code - (lo[1] + slope * (v - lo[0]))) for v, code in points)
    return worst, slope


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("log", nargs="?", help="ngspice log (default: $SIGNOFF_DIR/run.log)")
    ap.add_argument("--dac", help="wrdata file of the reference switches (default: adc_dac.txt beside the log)")
    ap.add_argument("--vdd", type=float, default=None, help="supply (default: $SIGNOFF_VDD)")
    ap.add_argument("--rows", type=int, default=8, help="conversions the deck makes")
    args = ap.parse_args(argv)
    try:
        vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
        path = Path(args.log) if args.log else Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        text = path.read_text()
        rows = read_rows(text, vdd)
        ratios = weight_ratios(text)
        if len(rows) < args.rows:
            raise Bad(f"{len(rows)} CONV rows in {path}, {args.rows} wanted")
        inside = [(vin, code) for _, _, vin, code in rows if abs(vin) <= FULL_SCALE]
        over = [code for _, _, vin, code in rows if abs(vin) > FULL_SCALE]
        if len(inside) < 3:
            raise Bad(f"only {len(inside)} in-range inputs")
        err, slope = endpoint_error(inside)
        dac_path = Path(args.dac) if args.dac else path.parent / "adc_dac.txt"
        td, waves = read_waves(dac_path.read_text())
        dac_errors, dac_checks, notes = dac_check(td, waves, vdd)
    except (Bad, KeyError, OSError, ValueError) as error:
        print(f"adc_codes: {error}", file=sys.stderr)
        return 1
    for k, _, vin, code in rows:
        print(f"vin_mv_{k} = {vin * 1e3:.2f}")
        print(f"code_{k} = {code}")
    if over:
        print(f"over_code = {max(over)}")
    print(f"conversions = {len(rows)}")
    print(f"gain_code_per_v = {slope:.2f}")
    print(f"w_ratio_min = {min(ratios):.4f}")
    print(f"w_ratio_max = {max(ratios):.4f}")
    for note in notes[:20]:
        print(note)
    print(f"dac_checks = {dac_checks}")
    print(f"dac_errors = {dac_errors}")
    print(f"err_lsb = {err:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
