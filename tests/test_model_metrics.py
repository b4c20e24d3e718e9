"""scripts/model_metrics.py on codes with known answers."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_metrics as mm  # noqa: E402

LSB = 1.2 / 1024


def quantize(v, edges=None):
    """10-bit quantizer of +-0.6 V; optional transition levels (1023 of them)."""
    if edges is None:
        return np.clip(np.floor(v / LSB + 512), 0, 1023).astype(int)
    return np.searchsorted(edges, v, side="right")


def ideal_edges():
    return (np.arange(1, 1024) - 512) * LSB


def ramp(n_per_code=64):
    return np.linspace(-0.61, 0.61, int(1.22 / LSB * n_per_code))


def write(tmp_path, vin, codes, name="codes.txt"):
    path = tmp_path / name
    path.write_text("".join(f"{v:.9f} {c}\n" for v, c in zip(vin, codes)))
    return path


# RAMP HISTOGRAM
def test_ideal_ramp_is_linear():
    numbers, dnl, inl, hits = mm.histogram_linearity(quantize(ramp()))
    assert numbers[0] == 1 and numbers[-1] == 1022
    assert hits == pytest.approx(64, rel=0.02)
    assert np.abs(dnl).max() < 0.05
    assert np.abs(inl).max() < 0.05


@pytest.mark.parametrize("wide_first", [True, False])
def test_wide_and_narrow_code(wide_first):
    # code 300 1.5 LSB wide and 301 0.5 LSB, or the other way round
    edges = ideal_edges()
    edges[300] += (0.5 if wide_first else -0.5) * LSB
    _, dnl, inl, _ = mm.histogram_linearity(quantize(ramp(), edges))
    wide, narrow = (300, 301) if wide_first else (301, 300)
    assert dnl[wide - 1] == pytest.approx(0.5, abs=0.05)
    assert dnl[narrow - 1] == pytest.approx(-0.5, abs=0.05)
    assert np.abs(dnl).max() == pytest.approx(0.5, abs=0.05)
    assert np.abs(inl).max() == pytest.approx(0.5, abs=0.06)


def test_missing_code():
    edges = ideal_edges()
    edges[400] = edges[399]
    _, dnl, _, _ = mm.histogram_linearity(quantize(ramp(), edges))
    assert dnl[399] == pytest.approx(-1.0)
    assert dnl[400] == pytest.approx(1.0, abs=0.05)


def test_bowed_transfer_inl():
    # transitions displaced by 2 LSB * (1 - x^2) at mid-scale: INL peaks near 2 LSB, DNL stays small
    edges = ideal_edges()
    x = edges / 0.6
    edges = edges + 2 * LSB * (1 - x ** 2)
    _, dnl, inl, _ = mm.histogram_linearity(quantize(ramp(), edges))
    assert np.abs(inl).max() == pytest.approx(2.0, abs=0.1)
    assert np.abs(dnl).max() < 0.1


def test_ramp_must_overdrive():
    with pytest.raises(mm.Bad):
        mm.histogram_linearity(quantize(np.linspace(-0.5, 0.61, 80000)))
    with pytest.raises(mm.Bad):
        mm.histogram_linearity(quantize(np.linspace(-0.61, 0.5, 80000)))


def test_end_code_out_of_reach():
    # the negative end saturates at code 1: code 1 is the open end bin, codes 2..1022 are judged
    codes = np.maximum(quantize(ramp()), 1)
    numbers, dnl, _, _ = mm.histogram_linearity(codes)
    assert numbers[0] == 2 and numbers[-1] == 1022
    assert np.abs(dnl).max() < 0.05


def test_too_few_hits():
    with pytest.raises(mm.Bad):
        mm.histogram_linearity(quantize(ramp(4)))


# COHERENT FFT
def sine(amp_dbfs=-1.0, harmonic_dbc=None, n=4096, cycles=819):
    i = np.arange(n)
    amp = 0.6 * 10 ** (amp_dbfs / 20)
    v = amp * np.sin(2 * np.pi * cycles * i / n + 0.3)
    if harmonic_dbc is not None:
        v += amp * 10 ** (harmonic_dbc / 20) * np.sin(2 * np.pi * 3 * cycles * i / n)
    return quantize(v)


def test_ideal_quantizer_sndr():
    sndr, sfdr = mm.spectrum(sine(), 819)
    # 6.02 N + 1.76 dB at full scale, less 1 dB
    assert sndr == pytest.approx(61.0, abs=0.5)
    assert sfdr > 70


def test_half_amplitude_costs_6_db():
    sndr, _ = mm.spectrum(sine(-7.02), 819)
    assert sndr == pytest.approx(55.0, abs=0.6)


def test_third_harmonic_sets_sfdr():
    sndr, sfdr = mm.spectrum(sine(harmonic_dbc=-60.0), 819)
    assert sfdr == pytest.approx(60.0, abs=1.0)
    assert sndr < 60.0


def test_non_coherent_record_fails():
    with pytest.raises(mm.Bad):
        mm.spectrum(sine(), 818)
    with pytest.raises(mm.Bad):
        mm.spectrum(sine()[:4000], 819)


def test_signal_not_at_its_bin_fails():
    with pytest.raises(mm.Bad):
        mm.spectrum(sine(cycles=821), 819)


# COMMAND
def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "model_metrics.py"), *map(str, args)],
                          capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    v = ramp()
    out = run("ramp", write(tmp_path, v, quantize(v)))
    assert out.returncode == 0, out.stderr
    assert "dnl_lsb = " in out.stdout and "inl_lsb = " in out.stdout
    codes = sine()
    out = run("sine", write(tmp_path, np.zeros(codes.size), codes, "sine.txt"), "--cycles", 819)
    assert out.returncode == 0, out.stderr
    sndr = float(out.stdout.split("sndr_db = ")[1].split()[0])
    assert sndr == pytest.approx(61.0, abs=0.5)


def test_command_fails_on_bad_input(tmp_path):
    assert run("ramp", tmp_path / "absent.txt").returncode == 1
    bad = tmp_path / "bad.txt"
    bad.write_text("0.1 512\n0.2 five\n")
    assert run("ramp", bad).returncode == 1
    bad.write_text("0.1 512 7\n")
    assert run("ramp", bad).returncode == 1
    bad.write_text("0.1 1024\n")
    assert run("ramp", bad).returncode == 1
    bad.write_text("")
    assert run("sine", bad, "--cycles", 819).returncode == 1
