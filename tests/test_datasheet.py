"""scripts/datasheet.py on runs with known answers (tests/cases/datasheet_runs)."""
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet as ds  # noqa: E402

CASES = ROOT / "tests" / "cases"
RUNS = CASES / "datasheet_runs"
SPEC = CASES / "datasheet_spec.toml"
STAGE_LOG = RUNS / "storc_stage" / "spec" / "stage" / "tt" / "run.log"


def sheet(tmp_path):
    path = tmp_path / "sheet.md"
    path.write_text(f"# sheet\n{ds.BEGIN}\nold table\n{ds.END}\nafter\n")
    return path


# SPECTRUM
@pytest.mark.parametrize("amplitude, expected", [(512.0, 0.0), (256.0, -6.02)])
def test_sine_level_in_dbfs(amplitude, expected):
    n, cycles = 4096, 819
    codes = 512 + amplitude * np.sin(2 * np.pi * cycles * np.arange(n) / n)
    freq, dbfs = ds.spectrum_dbfs(codes)
    assert int(np.argmax(dbfs)) == cycles
    assert dbfs[cycles] == pytest.approx(expected, abs=0.01)
    assert freq[cycles] == pytest.approx(99.976e3, rel=1e-4)


# SETTLING
def stage_run(tmp_path):
    """run.log of two steps with PH2 at 100 ns: a_step to +600 mV (tau 5 ns), b_step to -560 mV
    (tau 8 ns), and their waves as ngspice's wrdata writes them."""
    folder = tmp_path / "tt"
    folder.mkdir()
    shutil.copy(STAGE_LOG, folder / "run.log")
    t = np.arange(0, 300e-9, 1e-9)
    for step, fin, tau in (("a_step", 600.0, 5e-9), ("b_step", -560.0, 8e-9)):
        v = np.where(t < 100e-9, 0.0, fin * (1 - np.exp(-(t - 100e-9) / tau))) * 1e-3
        (folder / f"settle_{step}.txt").write_text("".join(f" {a:.10e}  {b:.10e} \n" for a, b in zip(t, v)))
    return folder


def test_worst_step_and_its_time_origin(tmp_path):
    step, t_ns, err = ds.settling_error(stage_run(tmp_path))
    assert step == "b_step"
    assert t_ns[0] == pytest.approx(0.0)
    # tau 8 ns from 560 mV: 0.579 mV at 55 ns after PH2
    at55 = err[np.argmin(np.abs(t_ns - 55.0))]
    assert at55 == pytest.approx(560 * np.exp(-55 / 8), rel=0.02)


def test_worst_step_in_the_other_order(tmp_path):
    copy = stage_run(tmp_path)
    log = (copy / "run.log").read_text()
    log = log.replace("a_step_err_mv = 0.010021", "a_step_err_mv = 9").replace(
        "b_step_err_mv = 0.578647", "b_step_err_mv = 0.01")
    (copy / "run.log").write_text(log)
    step, _, err = ds.settling_error(copy)
    assert step == "a_step"
    assert err[0] == pytest.approx(600.0)


def test_settling_without_a_wave_fails(tmp_path):
    copy = stage_run(tmp_path)
    (copy / "settle_b_step.txt").unlink()
    with pytest.raises(ds.Bad):
        ds.settling_error(copy)


def test_garbled_wave_fails(tmp_path):
    copy = stage_run(tmp_path)
    (copy / "settle_b_step.txt").write_text(" 0.0 1.0\n 1e-9 nan-ish\n")
    with pytest.raises(ds.Bad):
        ds.settling_error(copy)


# TABLE
def test_table_rows(tmp_path):
    path = sheet(tmp_path)
    ds.write_table(path, ds.sheet_lines(ds.collect(RUNS, [SPEC])))
    text = path.read_text()
    assert "old table" not in text and text.endswith(f"{ds.END}\nafter\n")
    lines = {line.split(" | ")[0][2:]: line for line in text.splitlines() if line.startswith("| ")}
    # min 72.5 (ss_cold), tt 75, max 75 of the corners; 69.5 to 71 at the crossings
    assert "| at least 66 | 72.5 | 75 | 75 | 69.5 to 71 | dB | schematic | met |" in lines["ota_gain"]
    assert "| at most 5 | 2.5 | 2.5 | 2.5 |  | mV | schematic | met |" in lines["cmp_offset"]
    assert lines["ctrl_bench"].endswith("| not measured |")
    # storc_box's crossing row folded into its row of storc
    assert "| at most 0.6 | 0.5968 | 0.5971 | 0.5975 | 0.5974 to 0.5979 | V | transistors, stage extracted | met |" \
        in lines["box_forced"]


def test_readme_rows(tmp_path):
    path = sheet(tmp_path)
    ds.write_table(path, ds.readme_lines(ds.collect(RUNS, [SPEC])))
    lines = {line.split(" | ")[0][2:]: line for line in path.read_text().splitlines()
             if line.startswith("| ")}
    assert "| at least 66 | 72.5 (ss_cold) | 69.5 (x_a) | dB | schematic | ota | met |" in lines["ota_gain"]
    assert "| at most 5 | 2.5 (tt, sigma of 30 samples) |  | mV |" in lines["cmp_offset"]
    assert "| at most 0.6 | 0.5975 (ff_hot) | 0.5979 (x_q) | V | transistors, stage extracted | box | met |" \
        in lines["box_forced"]


def test_row_without_a_parameter_fails():
    with pytest.raises(ds.Bad, match="nokit_row"):
        ds.collect(RUNS, [CASES / "datasheet_unknown_row.toml"])


def test_missing_values_fail(tmp_path):
    copy = tmp_path / "runs"
    shutil.copytree(RUNS, copy)
    (copy / "storc_crossings" / "spec" / "values.csv").unlink()
    with pytest.raises(ds.Bad, match="missing"):
        ds.collect(copy, [SPEC])


def test_garbled_values_fail(tmp_path):
    copy = tmp_path / "runs"
    shutil.copytree(RUNS, copy)
    (copy / "storc" / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ngain,tt,high,dB,x\n")
    with pytest.raises(ds.Bad, match="not a number"):
        ds.collect(copy, [SPEC])


def test_sheet_without_markers_fails(tmp_path):
    path = tmp_path / "sheet.md"
    path.write_text("# sheet\nno markers\n")
    with pytest.raises(ds.Bad, match="marker"):
        ds.write_table(path, ["| a |"])


def test_plots_without_runs_fail(tmp_path):
    assert ds.main(["--runs", str(tmp_path / "none"), "plots", str(tmp_path / "out")]) == 1
