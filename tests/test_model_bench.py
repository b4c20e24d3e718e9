"""scripts/model_bench.py: its block decks and the model's parameters from their figures."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench as mb  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_deck_drops_own_copy_of_a_listed_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt storc_stage a b\n.ends\n")
    text = mb.deck_text("benches/offset.sp", "/h/header.spice", netlist, {"zero_only": 1})
    lines = text.splitlines()
    assert lines[1] == ".include /h/header.spice"
    assert lines[2] == f".include {netlist}"
    assert not any("spice/storc_stage.spice" in line for line in lines)
    assert "$ROOT" not in text
    assert lines[-2] == ".param zero_only=1" and lines[-1] == ".end"


def test_deck_keeps_a_level_that_is_not_a_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt storc_ota a b\n.ends\n")
    text = mb.deck_text("benches/converter.inc", "h.spice", netlist)
    assert f"{ROOT}/spice/storc_stage.spice" in text
    assert f"{ROOT}/spice/storc_adc.spice" in text


def test_figures_of_reads_name_value_lines_only():
    found = mb.figures_of("a_g = 1.9271\nnoise: x\nerr_mv=5e-2\nbad = five\n  h = -0.98  \n")
    assert found == {"a_g": 1.9271, "err_mv": 0.05, "h": -0.98}


def stage_figures():
    return {"a_g": 1.93, "b_g": 1.92, "a_c1_mv": -558.0, "a_c0_mv": 559.0, "b_c1_mv": -557.0,
            "b_c0_mv": 558.5, "h": 0.981, "hold_c_mv": 0.2, "beta": 0.47,
            "a_hv_e55_uv": 90.0, "a_hv_fin_mv": -520.0,
            "a_z1_e55_uv": -30.0, "a_z1_fin_mv": -558.0, "b_p_e55_uv": 12.0, "b_p_fin_mv": 300.0,
            "a_z0_e55_uv": 25.0, "a_z0_fin_mv": 559.0}


def test_parameters_units_and_signs():
    ota = {f"gain_vod_{i}_db": 70.0 + i for i in range(13)}
    params = mb.parameters(stage_figures(), ota, {"offset_mv": 4.0},
                           {"vn_track_uv": 80.0, "vn_hold_out_uv": 140.0, "vn_amp_out_uv": 250.0},
                           {"cmp_vn_uv": 300.0})
    assert params["a_c1"] == pytest.approx(-0.558) and params["b_c0"] == pytest.approx(0.5585)
    assert params["hold_c"] == pytest.approx(2e-4) and params["beta"] == 0.47
    # D turns to 1 at +4 mV: the comparator sees v - 4 mV
    assert params["cmp_off"] == pytest.approx(-0.004)
    assert params["vn_amp_out"] == pytest.approx(250e-6) and params["cmp_vn"] == pytest.approx(300e-6)
    assert params["ota_vout_0"] == -0.6 and params["ota_vout_12"] == 0.6
    assert params["ota_gain_db_12"] == 82.0
    # settling table of the amplifies (the hold's step left out), ascending, in V
    assert params["settle_n"] == 3
    assert [params[f"settle_vout_{i}"] for i in range(3)] == pytest.approx([-0.558, 0.3, 0.559])
    assert params["settle_err_0"] == pytest.approx(-30e-6) and params["settle_err_2"] == pytest.approx(25e-6)


def test_parameters_without_noise_are_silent():
    ota = {f"gain_vod_{i}_db": 70.0 for i in range(13)}
    params = mb.parameters(stage_figures(), ota, {"offset_mv": -1.0})
    assert all(params[k] == 0.0 for k in ("vn_track", "vn_hold_out", "vn_amp_out", "cmp_vn"))


def test_settle_step_without_its_final_value_fails():
    fig = stage_figures()
    del fig["b_p_fin_mv"]
    with pytest.raises(mb.Bad):
        mb.settle_table(fig)


def test_missing_ota_point_fails():
    ota = {f"gain_vod_{i}_db": 70.0 for i in range(12)}
    with pytest.raises(KeyError):
        mb.parameters(stage_figures(), ota, {"offset_mv": 0.0})


def test_sample_header_sets_mismatch_and_seed(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 \n.temp 27\n")
    text = mb.sample_header(header, 7, tmp_path).read_text()
    assert ".param MC_MM_SWITCH=1\n" in text and ".param MC_PR_SWITCH=0\n" in text
    assert ".option seed=7\n" in text and "seed=1" not in text
    header.write_text("* tt\n.temp 27\n")
    with pytest.raises(mb.Bad):
        mb.sample_header(header, 7, tmp_path)


def test_environment_must_come_from_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert mb.main(["model"]) == 1


def test_deck_header_from_run_sp(tmp_path):
    (tmp_path / "run.sp").write_text("* run at tt\n.param MC_MM_SWITCH=0\n.temp 27\n.include cells.spice\nv1 a 0 1\n")
    path = mb.deck_header(tmp_path / "header.spice", tmp_path)
    assert path.read_text() == "* run at tt\n.param MC_MM_SWITCH=0\n.temp 27\n"
    (tmp_path / "header.spice").write_text("* given\n")
    assert mb.deck_header(tmp_path / "header.spice", tmp_path) == tmp_path / "header.spice"
    (tmp_path / "run.sp").write_text("* run at tt\nv1 a 0 1\n")
    with pytest.raises(mb.Bad):
        mb.deck_header(tmp_path / "absent.spice", tmp_path)


def test_agree_needs_the_supply(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    (tmp_path / "run.sp").write_text("* run\n.temp 27\n.include cells.spice\n")
    assert mb.main(["agree"]) == 1
