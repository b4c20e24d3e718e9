"""Tests of scripts/adc_codes.py: known codes, the worst in either order, bad logs, the reference switches."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import adc_codes  # noqa: E402

VDD = 1.8
INPUTS = [-0.55, -0.30, -0.29, -0.002, 0.002, 0.29, 0.30, 0.55, 0.65, 0.10]


def ideal(v):
    """An ideal 10-bit converter over +-0.6 V: 1023/1.2 codes a volt, 512 at 0 V."""
    return max(0, min(1023, round(512 + v * 1023 / 1.2)))


G = 1.93
WEIGHTS = [16 * G ** (12 - k) for k in range(1, 13)]   # W1 .. W12


def log(codes, inputs=INPUTS, vdd=VDD, hi=None, weights=WEIGHTS):
    hi = vdd if hi is None else hi
    lines = ["ngspice header", "power_mw = 1.9"] + [f"cal_w{k} = {w:.4f}" for k, w in enumerate(weights, 1)]
    for k, (v, c) in enumerate(zip(inputs, codes), 1):
        bits = " ".join(f"{hi if (c >> b) & 1 else 0.0:.4f}" for b in range(9, -1, -1))
        lines.append(f"CONV {k} {44e-6 + 2e-6 * k:.6e} {v:.6e} {bits}")
    return "\n".join(lines) + "\n"


TCLK = 125e-9


def dac_text(n_clocks=12, d=None, force=None, refs=None, names=None):
    """wrdata text of adc_dac.txt: CLK rising at 100 ns + n TCLK with 0.2 ns edges, 50 %; set A
    amplifies in even clocks from 2 on, B in odd clocks from 3 on (clocks 0 and 1 idle); D is
    d[n] through clock n (default: the clock's number's bit 1); force = {n: bit} forces clock n;
    refs = {n: (refp, refn)} overrides what the amplifying set's switches do (default: the
    right bit). Sampled every 0.5 ns."""
    vdd = VDD
    n_pts = int((100e-9 + n_clocks * TCLK) / 0.5e-9)
    t = [i * 0.5e-9 for i in range(n_pts)]
    d = d or {n: (n >> 1) & 1 for n in range(n_clocks)}
    force = force or {}
    refs = refs or {}
    cols = {k: [] for k in ["clk", "d", "force_en", "force_bit", "a_amp", "b_amp",
                            "xadc.a_refp", "xadc.a_refn", "xadc.b_refp", "xadc.b_refn"]}
    for x in t:
        n = int((x - 100e-9) // TCLK) if x >= 100e-9 else -1
        ph = x - 100e-9 - n * TCLK                      # time into clock n
        hi = 0.0 <= ph < TCLK / 2 and n >= 0
        cols["clk"].append(vdd if hi else 0.0)
        cols["d"].append(vdd * d.get(n, 0))
        # force is a ph1 role: from the falling edge of clock n-1 to the falling edge of clock n
        nf = n if ph < TCLK / 2 else n + 1
        cols["force_en"].append(vdd if nf in force else 0.0)
        cols["force_bit"].append(vdd * force.get(nf, 0))
        a = n >= 2 and n % 2 == 0
        b = n >= 3 and n % 2 == 1
        cols["a_amp"].append(vdd if a else 0.0)
        cols["b_amp"].append(vdd if b else 0.0)
        bit = force.get(n, d.get(n, 0))
        refp, refn = refs.get(n, (bit, 1 - bit))
        in_ph2 = ph >= TCLK / 2 + 2e-9
        for x_set, on in (("a", a), ("b", b)):
            cols[f"xadc.{x_set}_refp"].append(vdd * refp if (on and in_ph2) else 0.0)
            cols[f"xadc.{x_set}_refn"].append(vdd * refn if (on and in_ph2) else 0.0)
    names = names or list(cols)
    lines = ["time " + " ".join(names)]
    for i, x in enumerate(t):
        lines.append(f"{x:.6e} " + " ".join(f"{cols[k][i]:.4f}" for k in names))
    return "\n".join(lines) + "\n"


def run(tmp_path, text, *extra, dac=None):
    path = tmp_path / "run.log"
    path.write_text(text)
    (tmp_path / "adc_dac.txt").write_text(dac_text() if dac is None else dac)
    done = subprocess.run([sys.executable, str(ROOT / "scripts/adc_codes.py"), str(path), "--vdd", str(VDD), *extra],
                          capture_output=True, text=True)
    values = {}
    for line in done.stdout.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            values[name] = float(value)
    return done.returncode, values, done.stderr


def test_ideal_codes(tmp_path):
    code, v, _ = run(tmp_path, log([ideal(x) for x in INPUTS]))
    assert code == 0
    assert v["err_lsb"] <= 0.6          # rounding alone
    assert v["gain_code_per_v"] == pytest.approx(1023 / 1.2, rel=0.01)   # a factor of 2 or a sign fails
    assert v["over_code"] == 1023
    assert v["code_1"] == ideal(-0.55) and v["code_10"] == ideal(0.10)
    assert v["vin_mv_4"] == pytest.approx(-2.0)


def test_one_code_off_by_three(tmp_path):
    codes = [ideal(x) for x in INPUTS]
    codes[5] += 3                        # +0.29 V
    _, v, _ = run(tmp_path, log(codes))
    assert 2.4 <= v["err_lsb"] <= 3.6


@pytest.mark.parametrize("where,delta", [(1, +4), (6, -4), (1, -4), (6, +4)])
def test_worst_in_either_order(tmp_path, where, delta):
    """Two unequal errors: the larger wins wherever it stands and whatever its sign."""
    codes = [ideal(x) for x in INPUTS]
    other = 6 if where == 1 else 1
    codes[where] += delta
    codes[other] += 1 if delta > 0 else -1
    _, v, _ = run(tmp_path, log(codes))
    assert 3.4 <= v["err_lsb"] <= 4.6


def test_falling_codes_give_negative_gain(tmp_path):
    """Swapped sides (codes falling with the input): the slope says so; the line still fits."""
    _, v, _ = run(tmp_path, log([1023 - ideal(x) for x in INPUTS]))
    assert v["gain_code_per_v"] == pytest.approx(-1023 / 1.2, rel=0.01)


def test_over_range_is_left_out(tmp_path):
    codes = [ideal(x) for x in INPUTS]
    codes[8] = 700                       # the +0.65 V row, far off the line: not judged
    _, v, _ = run(tmp_path, log(codes))
    assert v["err_lsb"] <= 0.6 and v["over_code"] == 700


def test_endpoint_error_of_known_points():
    err, slope = adc_codes.endpoint_error([(-0.5, 0), (0.0, 55), (0.5, 100)])
    assert slope == pytest.approx(100.0) and err == pytest.approx(5.0)


def test_missing_log_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts/adc_codes.py"), str(tmp_path / "none.log"), "--vdd", "1.8"],
                          capture_output=True, text=True)
    assert done.returncode == 1 and "err_lsb" not in done.stdout


def test_too_few_rows_fail(tmp_path):
    code, v, err = run(tmp_path, log([ideal(x) for x in INPUTS[:7]], INPUTS[:7]))
    assert code == 1 and "err_lsb" not in v and "7 CONV rows" in err


def test_garbled_row_fails(tmp_path):
    text = log([ideal(x) for x in INPUTS]).replace("CONV 3 ", "CONV 3 x", 1)
    code, v, _ = run(tmp_path, text)
    assert code == 1 and "err_lsb" not in v


def test_undecided_bit_fails(tmp_path):
    code, _, err = run(tmp_path, log([ideal(x) for x in INPUTS], hi=0.9))
    assert code == 1 and "neither 0 nor 1" in err


def test_no_vdd_fails(tmp_path, monkeypatch):
    path = tmp_path / "run.log"
    path.write_text(log([ideal(x) for x in INPUTS]))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert adc_codes.main([str(path)]) == 1


def test_weight_ratios_known(tmp_path):
    _, v, _ = run(tmp_path, log([ideal(x) for x in INPUTS]))
    assert v["w_ratio_min"] == pytest.approx(G, abs=1e-3) and v["w_ratio_max"] == pytest.approx(G, abs=1e-3)


@pytest.mark.parametrize("k", [1, 8])
def test_weight_ratio_extremes_in_either_place(tmp_path, k):
    """A weight of twice its value (W(k) = 2 G W(k+1)) is the largest ratio wherever it stands."""
    weights = list(WEIGHTS)
    weights[k - 1] *= 2
    _, v, _ = run(tmp_path, log([ideal(x) for x in INPUTS], weights=weights))
    assert v["w_ratio_max"] == pytest.approx(2 * G, rel=1e-3)
    assert v["w_ratio_min"] == pytest.approx(G if k == 1 else G / 2, rel=1e-3)


def test_missing_weights_fail(tmp_path):
    code, v, err = run(tmp_path, log([ideal(x) for x in INPUTS], weights=WEIGHTS[:5]))
    assert code == 1 and "calibration did not end" in err and "err_lsb" not in v


def test_zero_weight_fails(tmp_path):
    weights = list(WEIGHTS)
    weights[0] = 0.0
    code, _, err = run(tmp_path, log([ideal(x) for x in INPUTS], weights=weights))
    assert code == 1 and "not positive" in err


def test_dac_clean(tmp_path):
    code, v, _ = run(tmp_path, log([ideal(x) for x in INPUTS]))
    assert code == 0
    assert v["dac_errors"] == 0 and v["dac_checks"] == 10      # clocks 2..11 amplify


@pytest.mark.parametrize("clock", [4, 7])
def test_dac_planted_disagreement_counts(tmp_path, clock):
    """One amplify takes the other reference, in set A (clock 4) or set B (clock 7)."""
    bit = (clock >> 1) & 1
    code, v, _ = run(tmp_path, log([ideal(x) for x in INPUTS]), dac=dac_text(refs={clock: (1 - bit, bit)}))
    assert code == 0 and v["dac_errors"] == 1 and v["dac_checks"] == 10


def test_dac_both_or_neither_switch_counts(tmp_path):
    code, v, _ = run(tmp_path, log([ideal(x) for x in INPUTS]), dac=dac_text(refs={5: (1, 1), 8: (0, 0)}))
    assert code == 0 and v["dac_errors"] == 2


def test_dac_forced_bit_wins_over_the_decision(tmp_path):
    """Clock 6 (set A) forced to 0 while D is 1, clock 9 (set B) forced to 1 while D is 0: the
    switches follow the force (right) or the decision (wrong)."""
    d = {n: 1 - (n & 1) for n in range(12)}   # 1 in even clocks, 0 in odd
    right = dac_text(d=d, force={6: 0, 9: 1})
    code, v, _ = run(tmp_path, log([ideal(x) for x in INPUTS]), dac=right)
    assert code == 0 and v["dac_errors"] == 0
    wrong = dac_text(d=d, force={6: 0, 9: 1}, refs={6: (1, 0), 9: (0, 1)})   # the decision taken
    code, v, _ = run(tmp_path, log([ideal(x) for x in INPUTS]), dac=wrong)
    assert code == 0 and v["dac_errors"] == 2


def test_dac_missing_column_fails(tmp_path):
    names = ["clk", "d", "force_en", "force_bit", "a_amp", "b_amp", "xadc.a_refp", "xadc.a_refn", "xadc.b_refp"]
    code, v, err = run(tmp_path, log([ideal(x) for x in INPUTS]), dac=dac_text(names=names))
    assert code == 1 and "XADC.B_REFN" in err and "err_lsb" not in v


def test_dac_garbled_or_missing_file_fails(tmp_path):
    body = dac_text().splitlines()
    body[300] = body[300].replace("e", "x", 1)
    code, v, err = run(tmp_path, log([ideal(x) for x in INPUTS]), dac="\n".join(body))
    assert code == 1 and "garbled" in err and "dac_errors" not in v
    path = tmp_path / "run.log"
    (tmp_path / "adc_dac.txt").unlink()
    done = subprocess.run([sys.executable, str(ROOT / "scripts/adc_codes.py"), str(path), "--vdd", str(VDD)],
                          capture_output=True, text=True)
    assert done.returncode == 1 and "dac_errors" not in done.stdout


def test_dac_no_amplify_fails(tmp_path):
    code, _, err = run(tmp_path, log([ideal(x) for x in INPUTS]), dac=dac_text(n_clocks=2))
    assert code == 1 and "no amplify" in err


def test_dac_time_equal_neighbours_pass_falling_fails(tmp_path):
    """Two timepoints written with equal times (closer than the digits) are read; a falling time fails."""
    body = dac_text().splitlines()
    body.insert(200, body[200])
    code, v, _ = run(tmp_path, log([ideal(x) for x in INPUTS]), dac="\n".join(body))
    assert code == 0 and v["dac_errors"] == 0
    body = dac_text().splitlines()
    body[200], body[201] = body[201], body[200]
    code, v, err = run(tmp_path, log([ideal(x) for x in INPUTS]), dac="\n".join(body))
    assert code == 1 and "time falls" in err and "dac_errors" not in v
