#!/usr/bin/env python3
"""Codes of the converter bench (benches/adc.sp) and their distance from the endpoint line.

The deck prints one row a conversion:

    CONV k t_drdy v_in b9 b8 ... b0

k the conversion's number after calibration, t_drdy when DRDY rose (s), v_in the differential
input that the conversion sampled (V), b9..b0 the DOUT pins' voltages just after DRDY (V).
A bit is 1 above half the supply (SIGNOFF_VDD, or --vdd) and must sit within 20 % of a rail.

Printed, as "name = value" lines:
    err_lsb          largest |code - endpoint line| over the in-range inputs (|v_in| <= 0.6 V);
                     the line runs through the codes of the lowest and highest in-range inputs
    gain_code_per_v  slope of that line (positive: codes rise with the input)
    over_code        code of the over-range input(s) (|v_in| > 0.6 V), the highest
    conversions      rows read
    code_<k>         each conversion's code, and vin_mv_<k> its input in mV
    w_ratio_min/max  the least and largest W(k)/W(k+1), k = 1..8, of the calibrated weights that the
                     logic prints when calibration ends ("cal_wK = value"); near G = 1.93 when the
                     converter measured itself right

Exit status 1, with a message, when the log is missing, a row is garbled, a bit is undecided,
fewer rows than --rows are found, fewer than three in-range inputs remain, or the calibrated
weights W1..W9 are not all printed (calibration never ended) or not all positive.
"""
import argparse
import os
import sys
from pathlib import Path

FULL_SCALE = 0.6  # V differential: the in-range inputs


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
    print(f"err_lsb = {err:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
