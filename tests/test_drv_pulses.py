"""Tests of scripts/drv_pulses.py: known strays, overlaps, gaps and DAC hold, and bad files."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import drv_pulses  # noqa: E402

VDD = 1.8
NAMES = [f"{x}_{s}" for x in "AB" for s in drv_pulses.SWITCHES] + ["HOLD"]
T = np.arange(0, 800e-9 + 1e-12, 0.05e-9)   # base pulses end by 385 ns; tests add theirs after 400 ns


def wave(pulses):
    """EN with 0.2 ns linear edges crossing vdd/2 exactly at each (on, off) time, in ns."""
    v = np.zeros_like(T)
    for on, off in pulses:
        up = np.clip((T - (on * 1e-9 - 0.1e-9)) / 0.2e-9, 0, 1)
        down = np.clip(((off * 1e-9 + 0.1e-9) - T) / 0.2e-9, 0, 1)
        v = np.maximum(v, VDD * np.minimum(up, down))
    return v


def text(pulses, names=NAMES):
    """wrdata text of the drives' pulses (on, off) in ns."""
    cols = [T] + [wave(pulses[n]) for n in names]
    lines = ["time " + " ".join(f"v({n.lower()})" for n in names)]
    lines += [" ".join(f"{x:.9e}" for x in row) for row in zip(*cols)]
    return "\n".join(lines) + "\n"


def dac_text(gates=None, dsel=None, names=("xdrv.a_dgate", "xdrv.b_dgate", "xdrv.dsel")):
    """wrdata text of the DAC latches: each GATE's pulses and DSEL's high pulses, (on, off) in ns.
    Default: A open 100-160 ns, B open 225-285 ns; DSEL high 150-290 ns: it rises while A is open
    and falls 5 ns after B shut, so the least hold is 5 ns."""
    gates = gates or {"A": [(100, 160)], "B": [(225, 285)]}
    dsel = [(150, 290)] if dsel is None else dsel
    waves = {"xdrv.a_dgate": wave(gates["A"]), "xdrv.b_dgate": wave(gates["B"]), "xdrv.dsel": wave(dsel)}
    cols = [T] + [waves[n] for n in names]
    lines = ["time " + " ".join(names)] + [" ".join(f"{x:.9e}" for x in row) for row in zip(*cols)]
    return "\n".join(lines) + "\n"


def run(tmp_path, body, *extra, dac=None):
    path = tmp_path / "drv_en.txt"
    path.write_text(body)
    (tmp_path / "drv_dac.txt").write_text(dac_text() if dac is None else dac)
    done = subprocess.run([sys.executable, str(ROOT / "scripts/drv_pulses.py"), str(path), "--vdd", str(VDD),
                           "--start", "20e-9", *extra], capture_output=True, text=True)
    values = {}
    for line in done.stdout.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            values[name] = float(value)
    return done.returncode, values, done.stdout, done.stderr


def base():
    """No pair on together: each drive on once, for 15 ns, in its own slot; slots 2 ns apart. B_VIN,
    tied off in storc_drv, stays off."""
    return {n: ([] if n in drv_pulses.TIED else [(30 + 17 * i, 45 + 17 * i)]) for i, n in enumerate(NAMES)}


def test_clean_run_has_no_stray_overlap_or_idle(tmp_path):
    code, v, out, _ = run(tmp_path, text(base()))
    assert code == 0
    assert v["stray_pulses"] == 0 and v["stray_width_ns"] == 0
    assert v["overlap_ns"] == 0
    assert v["min_pulse_ns"] == pytest.approx(15, abs=0.02)
    assert v["min_gap_ns"] == pytest.approx(2, abs=0.02)     # slot after slot, 2 ns apart
    assert v["idle_en"] == 0
    assert v["dac_hold_ns"] == pytest.approx(5, abs=0.02)


def test_tied_drive_on_is_stray(tmp_path):
    p = base()
    p["B_VIN"] = [(500, 530)]           # 30 ns: long enough to be meant anywhere else
    code, v, out, _ = run(tmp_path, text(p))
    assert code == 0 and v["stray_pulses"] == 1 and v["stray_width_ns"] == pytest.approx(30, abs=0.02)
    assert "stray pulse: B_VIN at 500.000 ns" in out and v["idle_en"] == 0


def test_dac_hold_least_in_either_set(tmp_path):
    """DSEL moves 1.5 ns after one latch shuts and 4 ns after the other: 1.5 ns wherever it is."""
    for a_hold, b_hold in ((1.5, 4.0), (4.0, 1.5)):
        dsel = [(130, 160 + a_hold), (200, 285 + b_hold)]
        code, v, out, _ = run(tmp_path, text(base()), dac=dac_text(dsel=dsel))
        assert code == 0
        assert v["dac_hold_ns"] == pytest.approx(1.5, abs=0.02)   # a factor of 2 or a swapped edge fails
        assert f"set {'A' if a_hold < b_hold else 'B'} latch shut at" in out


def test_dac_input_moving_while_open_is_not_hold(tmp_path):
    """DSEL moves only while the latches are open, and once 40 ns after A shut: 40 ns."""
    dsel = [(120, 200), (240, 600)]
    code, v, _, _ = run(tmp_path, text(base()), dac=dac_text(dsel=dsel))
    assert code == 0 and v["dac_hold_ns"] == pytest.approx(40, abs=0.02)


def test_dac_hold_before_start_not_judged(tmp_path):
    gates = {"A": [(5, 10), (100, 160)], "B": [(225, 285)]}
    dsel = [(10.5, 150), (170, 290)]    # 0.5 ns after A's first shut (before --start), then 10 ns
    code, v, _, _ = run(tmp_path, text(base()), dac=dac_text(gates=gates, dsel=dsel))
    assert code == 0 and v["dac_hold_ns"] == pytest.approx(5, abs=0.02)


def test_dac_hold_unmeasured_fails(tmp_path):
    code, v, _, err = run(tmp_path, text(base()), dac=dac_text(dsel=[]))
    assert code == 1 and "dac_hold_ns" not in v and "not measured" in err


def test_dac_missing_column_or_file_fails(tmp_path):
    code, _, _, err = run(tmp_path, text(base()), dac=dac_text(names=("xdrv.a_dgate", "xdrv.dsel")))
    assert code == 1 and "XDRV.B_DGATE" in err
    code, _, _, err = run(tmp_path, text(base()), dac="")
    assert code == 1
    path = tmp_path / "drv_en.txt"
    path.write_text(text(base()))
    (tmp_path / "drv_dac.txt").unlink()
    done = subprocess.run([sys.executable, str(ROOT / "scripts/drv_pulses.py"), str(path), "--vdd", str(VDD),
                           "--start", "20e-9"], capture_output=True, text=True)
    assert done.returncode == 1 and "dac_hold_ns" not in done.stdout


def test_dac_garbled_fails(tmp_path):
    body = dac_text().splitlines()
    body[50] = body[50].replace("e", "x", 1)
    code, _, _, err = run(tmp_path, text(base()), dac="\n".join(body))
    assert code == 1 and "garbled" in err


def test_stray_widest_in_either_order(tmp_path):
    for first, second in ((1.0, 4.0), (4.0, 1.0)):
        p = base()
        p["A_FB"] = p["A_FB"] + [(500, 500 + first)]
        p["B_REFN"] = p["B_REFN"] + [(550, 550 + second)]
        code, v, out, _ = run(tmp_path, text(p))
        assert code == 0
        assert v["stray_pulses"] == 2
        assert v["stray_width_ns"] == pytest.approx(4.0, abs=0.02)
        assert "stray pulse: A_FB at 500.000 ns, %.3f ns wide" % first in out


def test_stray_before_start_not_judged(tmp_path):
    p = base()
    p["A_VIN"] = p["A_VIN"] + [(5, 7)]
    code, v, _, _ = run(tmp_path, text(p))
    assert code == 0 and v["stray_pulses"] == 0


def test_overlap_largest_in_either_order(tmp_path):
    for d1, d2 in ((0.5, 3.0), (3.0, 0.5)):
        p = base()
        p["A_VIN"] = [(400, 460)]
        p["A_OUT1"] = [(460 - d1, 520)]           # A_OUT1 on d1 before A_VIN is off
        p["B_REFP"] = [(530, 580)]
        p["B_REFN"] = [(580 - d2, 640)]
        code, v, out, _ = run(tmp_path, text(p))
        assert code == 0
        assert v["overlap_ns"] == pytest.approx(max(d1, d2), abs=0.02)
        pair = "A_VIN A_OUT1" if d1 > d2 else "B_REFP B_REFN"
        assert f"overlap pair: {pair}" in out


def test_gap_is_off_to_on(tmp_path):
    # A_TOPVCM off at 460, A_FB on at 461.5: 1.5 ns; on-to-off or off-to-off would give 60 ns or more
    p = base()
    p["A_TOPVCM"] = [(400, 460)]
    p["A_FB"] = [(461.5, 520)]
    code, v, out, _ = run(tmp_path, text(p))
    assert code == 0
    assert v["overlap_ns"] == 0
    assert v["min_gap_ns"] == pytest.approx(1.5, abs=0.02)
    assert "smallest gap: A_TOPVCM off, then A_FB on at 461.500 ns" in out


def test_cross_set_and_hold(tmp_path):
    p = base()
    p["HOLD"] = [(400, 461)]
    p["B_FB"] = [(460, 520)]
    code, v, out, _ = run(tmp_path, text(p))
    assert code == 0
    assert v["overlap_ns"] == pytest.approx(1.0, abs=0.02)
    assert "overlap pair: HOLD B_FB" in out


def test_idle_drive_counted(tmp_path):
    p = base()
    p["B_CMVCM"] = []
    code, v, out, _ = run(tmp_path, text(p))
    assert code == 0 and v["idle_en"] == 1 and "idle drive: B_CMVCM" in out


def test_missing_drive_fails(tmp_path):
    code, _, _, err = run(tmp_path, text(base(), names=[n for n in NAMES if n != "A_REFN"]))
    assert code == 1 and "A_REFN" in err


def test_garbled_fails(tmp_path):
    body = text(base()).splitlines()
    body[10] = body[10].replace("e", "x", 1)
    code, _, _, err = run(tmp_path, "\n".join(body))
    assert code == 1 and "garbled" in err
    body = text(base()).splitlines()
    body[10] = " ".join(body[10].split()[:-1])
    code, _, _, err = run(tmp_path, "\n".join(body))
    assert code == 1


def test_missing_or_empty_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts/drv_pulses.py"), str(tmp_path / "none.txt"),
                           "--vdd", "1.8"], capture_output=True, text=True)
    assert done.returncode == 1
    code, _, _, _ = run(tmp_path, "")
    assert code == 1


def test_run_shorter_than_window_fails(tmp_path):
    code, _, _, err = run(tmp_path, text(base()), "--start", "1e-6")
    assert code == 1 and "before the judged window" in err
