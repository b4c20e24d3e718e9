"""scripts/model_bench.py: its block decks and the model's parameters from their figures."""
import sys
from pathlib import Path

import numpy as np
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


def test_deck_writes_in_the_benches_includes(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt storc_stage a b\n.ends\n")
    text = mb.deck_text("benches/offset.sp", "h.spice", netlist)
    assert not any("benches/" in line for line in text.splitlines() if line.startswith(".include"))
    # driven.inc's converter and roles.inc's waveforms, written in; storc_adc's level kept
    assert "xadc vinp vinn vrefp vrefn vcm clk d" in text and "alter @vr_{$role}[pwl] = pw" in text
    assert f"{ROOT}/spice/storc_adc.spice" in text
    assert text.count("\n.end\n") == 1 and text.endswith("\n.end\n")


def test_deck_keeps_a_level_that_is_not_a_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt storc_ota a b\n.ends\n")
    text = mb.deck_text("benches/converter.inc", "h.spice", netlist)
    assert f"{ROOT}/spice/storc_stage.spice" in text
    assert f"{ROOT}/spice/storc_adc.spice" in text


def test_deck_refuses_an_include_loop(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "a.sp").write_text("* a\n.include \"$ROOT/benches/b.inc\"\n")
    (tmp_path / "benches" / "b.inc").write_text(".include \"$ROOT/benches/b.inc\"\n")
    monkeypatch.setattr(mb, "ROOT", tmp_path)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    with pytest.raises(mb.Bad):
        mb.deck_text("benches/a.sp", "h.spice", netlist)


def test_figures_of_reads_name_value_lines_only():
    found = mb.figures_of("a_g = 1.9271\nnoise: x\nerr_mv=5e-2\nbad = five\n  h = -0.98  \n")
    assert found == {"a_g": 1.9271, "err_mv": 0.05, "h": -0.98}


# A STAGE WITH KNOWN CONSTANTS: the offset deck's figures of two conversions of it
KNOWN = {"a_g": 1.9312, "b_g": 1.9268, "a_c1": -0.5592, "a_c0": 0.5581, "b_c1": -0.5577,
         "b_c0": 0.5590, "a_p": -0.0007, "b_p": 0.0004, "h": 0.9841, "hold_c": 0.0003}


def deck_figures(known=KNOWN, inputs=(0.12, -0.34), cmp_offset=0.0):
    fig = {"ocm_mv": 1.0}
    for c, vin in enumerate(inputs):
        fig[f"vin_{c}_mv"] = vin * 1e3
        v = known["h"] * vin + known["hold_c"]
        fig.update({f"res_{c}_0_mv": v * 1e3, f"dec_{c}_0": 0.0, f"e55_{c}_0_uv": 5.0})
        prev = None
        for n in range(1, mb.CLOCKS):
            x = "b" if n % 2 else "a"
            d = int(v + cmp_offset > 0)
            memory = 0.0 if prev is None else (known[f"{x}_p"] if prev else -known[f"{x}_p"])
            v = known[f"{x}_g"] * v + (known[f"{x}_c1"] if d else known[f"{x}_c0"]) + memory
            fig.update({f"res_{c}_{n}_mv": v * 1e3, f"dec_{c}_{n}": float(d), f"e55_{c}_{n}_uv": -50.0 * v})
            prev = d
    return fig


def test_fit_finds_the_known_stage():
    found = mb.fit_stage(deck_figures())
    for key, value in KNOWN.items():
        assert found[key] == pytest.approx(value, abs=1e-9), key
    assert found["fit_err"] < 1e-9


def test_fit_tells_the_sets_and_the_memory_sign_apart():
    swapped = dict(KNOWN, a_p=-KNOWN["a_p"], a_g=KNOWN["b_g"], b_g=KNOWN["a_g"])
    found = mb.fit_stage(deck_figures(swapped))
    assert found["a_p"] == pytest.approx(0.0007, abs=1e-9) and found["a_g"] == pytest.approx(1.9268)
    assert found["b_g"] == pytest.approx(1.9312)


def test_fit_undoes_the_droop_it_is_given():
    fig = deck_figures()
    found = mb.fit_stage(fig, straighten=lambda y: 2.0 * y)
    assert found["a_g"] == pytest.approx(2 * KNOWN["a_g"], rel=1e-6)
    assert found["b_c0"] == pytest.approx(2 * KNOWN["b_c0"], rel=1e-6)
    assert found["h"] == pytest.approx(KNOWN["h"])


def test_fit_missing_a_decision_pair_fails():
    # a comparator that always decides 1
    fig = deck_figures(cmp_offset=2.0)
    with pytest.raises(mb.Bad, match="never amplifies"):
        mb.fit_stage(fig)


def test_fit_leaves_out_residues_past_the_box():
    fig = deck_figures()
    fig["res_1_7_mv"] = 640.0
    found = mb.fit_stage(fig)
    assert found["a_g"] == pytest.approx(KNOWN["a_g"]) and found["b_g"] == pytest.approx(KNOWN["b_g"])


def test_fit_refuses_a_stage_it_cannot_follow():
    fig = deck_figures()
    fig["res_1_7_mv"] += 2.0
    with pytest.raises(mb.Bad, match="misses a residue"):
        mb.fit_stage(fig)


@pytest.mark.parametrize("key, value", [("dec_0_3", 0.5), ("dec_1_6", 2.0)])
def test_garbled_decision_fails(key, value):
    fig = deck_figures()
    fig[key] = value
    with pytest.raises(mb.Bad, match="decision"):
        mb.fit_stage(fig)


def test_missing_read_fails():
    fig = deck_figures()
    del fig["res_1_7_mv"]
    with pytest.raises(mb.Bad, match="res_1_7_mv"):
        mb.fit_stage(fig)


def test_settle_table_ascends_without_the_holds():
    table = mb.settle_table(deck_figures())
    assert len(table) == 14
    outs = [out for out, _ in table]
    assert outs == sorted(outs) and all(b > a for a, b in zip(outs, outs[1:]))
    assert all(e == pytest.approx(-50.0 * out * 1e-6) for out, e in table)


def test_settle_table_keeps_to_the_box():
    fig = deck_figures()
    fig["res_1_7_mv"], fig["e55_1_7_uv"] = 1218.0, 3000.0
    fig["res_0_4_mv"] = -610.0
    table = mb.settle_table(fig)
    # clock 7 of conversion 1 out, and clocks 4 and 5 of conversion 0 (out of and into -610 mV)
    assert len(table) == 11 and max(abs(out) for out, _ in table) <= 0.6


def stage_constants():
    stage = dict(KNOWN)
    stage["settle"] = [(-0.558, -30e-6), (0.3, 12e-6), (0.559, 25e-6)]
    return stage


def test_parameters_units_and_signs():
    ota = {f"gain_vod_{i}_db": 70.0 + i for i in range(13)}
    params = mb.parameters(stage_constants(), ota, {"offset_mv": 4.0},
                           {"vn_track_uv": 80.0, "vn_hold_out_uv": 140.0, "vn_amp_out_uv": 250.0},
                           {"cmp_vn_uv": 300.0}, beta=0.31)
    assert params["a_c1"] == KNOWN["a_c1"] and params["b_p"] == KNOWN["b_p"]
    assert params["hold_c"] == KNOWN["hold_c"] and params["beta"] == 0.31
    # D turns to 1 at +4 mV: the comparator sees v - 4 mV
    assert params["cmp_off"] == pytest.approx(-0.004)
    assert params["vn_amp_out"] == pytest.approx(250e-6) and params["cmp_vn"] == pytest.approx(300e-6)
    assert params["ota_vout_0"] == -0.6 and params["ota_vout_12"] == 0.6
    assert params["ota_gain_db_12"] == 82.0
    assert params["settle_n"] == 3 and params["settle_vout_1"] == 0.3
    assert params["settle_err_0"] == pytest.approx(-30e-6) and params["settle_err_2"] == pytest.approx(25e-6)


def test_parameters_without_noise_are_silent():
    ota = {f"gain_vod_{i}_db": 70.0 for i in range(13)}
    params = mb.parameters(stage_constants(), ota, {"offset_mv": -1.0}, beta=0.3)
    assert all(params[k] == 0.0 for k in ("vn_track", "vn_hold_out", "vn_amp_out", "cmp_vn"))


def test_gain_table_needs_the_feedback_factor():
    ota = {f"gain_vod_{i}_db": 70.0 for i in range(13)}
    with pytest.raises(mb.Bad):
        mb.parameters(stage_constants(), ota, {"offset_mv": 0.0})


def test_droop_undoer_inverts_the_models_droop():
    # 60 dB at the ends, 80 dB at zero: e(0.6) = 1/(0.5 * 1000)
    ota = {f"gain_vod_{i}_db": 80.0 - 20.0 * abs(v) / 0.6 for i, v in enumerate(mb.OTA_VOD)}
    undo = mb.droop_undoer(ota, 0.5)
    e = lambda y: 1.0 / (0.5 * 10 ** ((80.0 - 20.0 * abs(y) / 0.6) / 20))
    for y_lin in (-0.6, -0.2, 0.0, 0.45):
        y = y_lin - y_lin * (e(y_lin) - e(0.0))
        assert undo(y) == pytest.approx(y_lin, abs=2e-7)
    assert undo(0.6) > 0.6 + 0.6 * 1.7e-3


def test_missing_ota_point_fails():
    ota = {f"gain_vod_{i}_db": 70.0 for i in range(12)}
    with pytest.raises(KeyError):
        mb.parameters(stage_constants(), ota, {"offset_mv": 0.0}, beta=0.3)


def offset_samples(n=30):
    return {seed: {"force_lost": 0.0, "a_out_offset_mv": 0.1 * seed, "b_out_offset_mv": -0.2 * seed}
            for seed in range(1, n + 1)}


def test_sample_offsets_mean_and_sigma():
    sigma, lost = mb.sample_offsets(offset_samples())
    assert lost == []
    assert sigma["a"][0] == pytest.approx(1.55e-3) and sigma["b"][0] == pytest.approx(-3.1e-3)
    assert sigma["a"][1] == pytest.approx(0.1e-3 * np.std(np.arange(1, 31), ddof=1))
    assert sigma["b"][1] == pytest.approx(2 * sigma["a"][1])


def test_sample_that_lost_a_forced_bit_is_listed():
    figs = offset_samples()
    figs[8] = {"force_lost": 1.0}
    sigma, lost = mb.sample_offsets(figs)
    assert lost == [8]
    rest = [0.1 * s for s in range(1, 31) if s != 8]
    assert sigma["a"][1] == pytest.approx(1e-3 * np.std(rest, ddof=1))


def test_sample_without_offsets_fails():
    figs = offset_samples()
    del figs[3]["b_out_offset_mv"]
    with pytest.raises(mb.Bad, match="offset_sample3"):
        mb.sample_offsets(figs)


def test_too_many_lost_samples_fail():
    figs = offset_samples()
    for seed in (2, 5, 9, 11):
        figs[seed] = {"force_lost": 2.0}
    with pytest.raises(mb.Bad, match="26 of 30"):
        mb.sample_offsets(figs)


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


def test_stage_figures_runs_each_deck_once(monkeypatch, tmp_path):
    ran = []

    def fake_run(name, deck, work, header, netlist, params=None, need=()):
        ran.append(name)
        return {"offset": {"ocm_mv": 905.0}, "cmp": {"offset_mv": -1.5}}[name]

    monkeypatch.setattr(mb, "run_spice", fake_run)
    monkeypatch.setattr(mb, "fit_stage", lambda deck, undo: {"a_g": 1.93})
    monkeypatch.setattr(mb, "settle_table", lambda deck: [])
    stage, ota, noise, cmp = mb.stage_figures(tmp_path, tmp_path / "h", tmp_path / "n", with_ota=False)
    assert sorted(ran) == ["cmp", "offset"]
    assert (stage["ocm_mv"], cmp["offset_mv"], ota, noise) == (905.0, -1.5, None, None)
