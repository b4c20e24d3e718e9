#!/usr/bin/env python3
"""Linearity and spectrum of the model's codes: DNL and INL from a ramp, SNDR and SFDR from an FFT."""
import argparse
import sys
from pathlib import Path

import numpy as np

BITS = 10
CODES = 1 << BITS


class Bad(Exception):
    pass


def read_codes(path):
    """Lines '<vin> <code>' -> (vin array, code array)."""
    vin, code = [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2:
            raise Bad(f"{path}:{number}: garbled line: {line.strip()}")
        try:
            v, c = float(words[0]), int(words[1])
        except ValueError:
            raise Bad(f"{path}:{number}: not a number: {line.strip()}") from None
        if not 0 <= c < CODES:
            raise Bad(f"{path}:{number}: code {c} outside 0..{CODES - 1}")
        vin.append(v)
        code.append(c)
    if not code:
        raise Bad(f"{path}: no codes")
    return np.array(vin), np.array(code)


def histogram_linearity(codes, min_hits=16):
    """DNL and INL (LSB) from a uniform ramp that overdrives both ends. The lowest and highest
    codes reached are the open end bins and are left out; they must be within one code of the
    ends (0 may be out of reach of a converter whose negative end saturates at code 1). INL is the
    running sum of DNL through the end points. Returns (code numbers, dnl, inl, hits per code)."""
    hist = np.bincount(codes, minlength=CODES).astype(float)
    low, high = int(codes.min()), int(codes.max())
    if low > 1 or high < CODES - 2:
        raise Bad(f"the ramp reaches codes {low}..{high} only: it must overdrive the converter")
    inner = hist[low + 1:high]
    mean = inner.mean()
    if mean < min_hits:
        raise Bad(f"{mean:.1f} hits a code, fewer than {min_hits}")
    dnl = inner / mean - 1.0
    inl = np.concatenate(([0.0], np.cumsum(dnl)))[:-1]
    inl = inl - np.linspace(inl[0], inl[-1], inl.size)
    return np.arange(low + 1, high), dnl, inl, mean


def spectrum(codes, cycles):
    """SNDR and SFDR (dB) of a coherent record with the signal in bin `cycles`, no window."""
    n = codes.size
    if n & (n - 1) or n < 64:
        raise Bad(f"{n} samples: a coherent FFT needs a power of two")
    if np.gcd(cycles, n) != 1 or not 0 < cycles < n // 2:
        raise Bad(f"{cycles} cycles in {n} samples is not coherent (co-prime, below n/2)")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[0] = 0.0
    peak = int(np.argmax(power))
    if peak != cycles:
        raise Bad(f"the largest bin is {peak}, not the signal's {cycles}")
    signal = power[cycles]
    rest = power.sum() - signal
    spur = np.delete(power, [0, cycles]).max()
    return 10 * np.log10(signal / rest), 10 * np.log10(signal / spur)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="what", required=True)
    ramp = sub.add_parser("ramp", help="DNL and INL of a ramp's codes")
    ramp.add_argument("codes")
    ramp.add_argument("--min-hits", type=int, default=16)
    sine = sub.add_parser("sine", help="SNDR and SFDR of a coherent sine's codes")
    sine.add_argument("codes")
    sine.add_argument("--cycles", type=int, required=True)
    args = ap.parse_args(argv)
    try:
        _, codes = read_codes(args.codes)
        if args.what == "ramp":
            numbers, dnl, inl, hits = histogram_linearity(codes, args.min_hits)
            print(f"codes_judged = {numbers[0]}..{numbers[-1]}")
            print(f"hits_per_code = {hits:.1f}")
            print(f"missing_codes = {int(np.sum(dnl <= -1.0))}")
            print(f"dnl_lsb = {np.abs(dnl).max():.4f}")
            print(f"inl_lsb = {np.abs(inl).max():.4f}")
        else:
            sndr, sfdr = spectrum(codes, args.cycles)
            print(f"sndr_db = {sndr:.2f}")
            print(f"sfdr_db = {sfdr:.2f}")
            print(f"enob = {(sndr - 1.76) / 6.02:.2f}")
    except (Bad, OSError) as error:
        print(f"model_metrics: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
