#!/usr/bin/env python3
"""The model bench: block simulations of the drawn stage and comparator, then the real-number model."""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import adc_codes  # noqa: E402
import model_metrics  # noqa: E402

MODEL = ROOT / "build" / "model" / "storc_model"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
SPICE_TIMEOUT = 3600
MODEL_TIMEOUT = 1800

# ramp, sine and box records
RAMP_LO, RAMP_HI = -0.61, 0.61
RAMP_N = 1 << 18                      # about 245 hits a code over the 1.22 V span
SINE_N, SINE_CYCLES = 4096, 819       # 99.976 kHz at 500 kS/s
SINE_AMP = 0.6 * 10 ** (-1 / 20)      # -1 dBFS
BOX_N = 4801                          # 0.25 mV steps over +-0.6 V
CAL_AVG = 5
CMP_BOX = 0.020
OFFSET_SAMPLES = 30
NOMINAL_G = 56 / 29

# design values the block simulations do not give
OUT_CLIP = 1.2                        # V differential: 0.6 V a side, where the cascodes run out
MIM_UNIT_SIGMA = 0.028 / 4            # 2.8 % / sqrt(4 um x 4 um)
FLAT_GAIN_DB = 76.0
OTA_VOD = [round(-0.6 + 0.1 * i, 1) for i in range(13)]


class Bad(Exception):
    pass


# BLOCK SIMULATIONS
def deck_text(deck, header, netlist, overrides=None):
    """The deck as signoff runs it: its title, the corner's header and the cells, then its body
    without its own copy of a listed cell; .param overrides last."""
    lines = Path(ROOT / deck).read_text().splitlines()
    cells = set(re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.M | re.I))
    body = []
    for line in lines[1:]:
        own = re.match(r"^\.include\s+\"?\$ROOT/spice/(\w+)\.spice\"?", line, re.I)
        if own and own.group(1) in cells:
            continue
        if line.strip().lower() == ".end":
            continue
        body.append(line.replace("$ROOT", str(ROOT)))
    text = [lines[0], f".include {header}", f".include {netlist}", *body]
    for name, value in (overrides or {}).items():
        text.append(f".param {name}={value}")
    text.append(".end")
    return "\n".join(text) + "\n"


def figures_of(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def run_spice(name, deck, work, header, netlist, overrides=None, need=()):
    """Runs one block simulation in its own folder and returns its figures."""
    if shutil.which("ngspice") is None:
        raise Bad("ngspice is not on PATH")
    folder = work / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "run.sp").write_text(deck_text(deck, header, netlist, overrides))
    try:
        run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                             timeout=SPICE_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise Bad(f"{name}: ngspice ran past {SPICE_TIMEOUT} s") from None
    log = run.stdout + run.stderr
    (folder / "run.log").write_text(log)
    if run.returncode != 0:
        raise Bad(f"{name}: ngspice exit {run.returncode} (see {folder / 'run.log'})")
    found = figures_of(log)
    if found.get("meas_failed", 0) != 0:
        raise Bad(f"{name}: meas_failed = {found['meas_failed']:g} (see {folder / 'run.log'})")
    missing = [n for n in need if n not in found or not math.isfinite(found[n])]
    if missing:
        raise Bad(f"{name}: no figure {', '.join(missing)} (see {folder / 'run.log'})")
    return found


def sample_header(header, seed, work):
    """The corner's header with the kit's mismatch switched on and a fixed seed."""
    text = Path(header).read_text()
    if not re.search(r"^\.param MC_MM_SWITCH=0\s*$", text, re.M) or not re.search(r"^\.option seed=", text, re.M):
        raise Bad(f"{header}: no MC_MM_SWITCH or seed line to set for a mismatch sample")
    text = re.sub(r"^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", text, flags=re.M)
    text = re.sub(r"^\.option seed=.*$", f".option seed={seed}", text, flags=re.M)
    path = work / f"header_sample{seed}.spice"
    path.write_text(text)
    return path


# MODEL PARAMETERS FROM THE BLOCK FIGURES
STAGE_NEED = ["a_g", "b_g", "a_c1_mv", "a_c0_mv", "b_c1_mv", "b_c0_mv", "h", "hold_c_mv", "beta", "ocm_mv"]


def settle_table(fig):
    """(final output, signed error at 55 ns) of each amplify step of the offset deck, in V; its
    hold steps (a_h...) settle with the larger feedback factor and are left out."""
    rows = []
    for key, value in fig.items():
        match = re.match(r"^([ab]_\w+)_e55_uv$", key)
        if match and not match.group(1).startswith("a_h"):
            final = fig.get(f"{match.group(1)}_fin_mv")
            if final is None:
                raise Bad(f"offset deck: {key} without {match.group(1)}_fin_mv")
            rows.append((final * 1e-3, value * 1e-6))
    if len(rows) < 2:
        raise Bad("offset deck: fewer than two settling steps")
    rows.sort()
    return rows


def parameters(stage, ota, cmp, noise=None, cmp_noise=None):
    params = {
        "a_g": stage["a_g"], "b_g": stage["b_g"],
        "a_c1": stage["a_c1_mv"] * 1e-3, "a_c0": stage["a_c0_mv"] * 1e-3,
        "b_c1": stage["b_c1_mv"] * 1e-3, "b_c0": stage["b_c0_mv"] * 1e-3,
        "h": stage["h"], "hold_c": stage["hold_c_mv"] * 1e-3,
        "beta": stage["beta"], "out_clip": OUT_CLIP, "mim_unit_sigma": MIM_UNIT_SIGMA,
        # the comparator bench gives the input where D turns to 1: D = (v + cmp_off) > 0
        "cmp_off": -cmp["offset_mv"] * 1e-3,
        "vn_track": 0.0, "vn_hold_out": 0.0, "vn_amp_out": 0.0, "cmp_vn": 0.0,
    }
    # no OTA table: a flat gain, so no droop beyond what G and the constants carry at their levels
    gains = [ota[f"gain_vod_{i}_db"] for i in range(len(OTA_VOD))] if ota else [FLAT_GAIN_DB] * len(OTA_VOD)
    params["ota_n"] = len(OTA_VOD)
    for i, (vod, gain) in enumerate(zip(OTA_VOD, gains)):
        params[f"ota_vout_{i}"] = vod
        params[f"ota_gain_db_{i}"] = gain
    table = settle_table(stage)
    params["settle_n"] = len(table)
    for i, (final, error) in enumerate(table):
        params[f"settle_vout_{i}"] = final
        params[f"settle_err_{i}"] = error
    if noise is not None:
        params["vn_track"] = noise["vn_track_uv"] * 1e-6
        params["vn_hold_out"] = noise["vn_hold_out_uv"] * 1e-6
        params["vn_amp_out"] = noise["vn_amp_out_uv"] * 1e-6
    if cmp_noise is not None:
        params["cmp_vn"] = cmp_noise["cmp_vn_uv"] * 1e-6
    return params


def write_params(path, params):
    path.write_text("".join(f"{k} {v:.9g}\n" for k, v in params.items()))


# THE MODEL
def run_model(params_file, mode, work, tag, **plus):
    if not MODEL.is_file():
        raise Bad(f"{MODEL} is missing: run make model")
    out = work / f"{tag}.txt"
    args = [str(MODEL), f"+params={params_file}", f"+mode={mode}", f"+out={out}"]
    args += [f"+{k}={v}" for k, v in plus.items()]
    try:
        run = subprocess.run(args, cwd=work, capture_output=True, text=True, timeout=MODEL_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise Bad(f"model {tag}: ran past {MODEL_TIMEOUT} s") from None
    (work / f"{tag}.log").write_text(" ".join(args) + "\n" + run.stdout + run.stderr)
    if run.returncode != 0:
        raise Bad(f"model {tag}: exit {run.returncode} (see {work / (tag + '.log')})")
    found = figures_of(run.stdout)
    if not out.is_file():
        raise Bad(f"model {tag}: wrote no {out}")
    return found, out


def weights_ok(found, tag):
    missing = [k for k in range(1, 10) if f"w{k}" not in found]
    if missing:
        raise Bad(f"model {tag}: no calibrated weight W{missing[0]}")


# COMMANDS
def environment():
    try:
        return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                Path(os.environ["SIGNOFF_DIR"]))
    except KeyError as missing:
        raise Bad(f"{missing.args[0]} is not set: run through signoff") from None


def stage_figures(work, header, netlist, with_ota=True):
    stage = run_spice("offset", "benches/offset.sp", work, header, netlist, need=STAGE_NEED)
    ota = None
    if with_ota:
        # the OTA's table about the stage's own output common mode
        target = stage["ocm_mv"] * 1e-3
        ota = run_spice("ota", "benches/ota.sp", work, header, netlist,
                        {"ocm_set": 1, "ocm_target": f"{target:.6g}"},
                        need=[f"gain_vod_{i}_db" for i in range(len(OTA_VOD))] + ["ocm_mv"])
        if abs(ota["ocm_mv"] - stage["ocm_mv"]) > 1.0:
            raise Bad(f"ota: output common mode {ota['ocm_mv']:.2f} mV, not the stage's {stage['ocm_mv']:.2f} mV")
    cmp = run_spice("cmp", "benches/cmp.sp", work, header, netlist, need=["offset_mv"])
    return stage, ota, cmp


def offset_sigma(work, header, netlist):
    """Sigma of each set's output offset over fixed-seed mismatch samples of the zero-input deck."""
    offsets = {"a": [], "b": []}
    for seed in range(1, OFFSET_SAMPLES + 1):
        fig = run_spice(f"offset_sample{seed}", "benches/offset.sp", work,
                        sample_header(header, seed, work), netlist, {"zero_only": 1},
                        need=["a_out_offset_mv", "b_out_offset_mv"])
        offsets["a"].append(fig["a_out_offset_mv"] * 1e-3)
        offsets["b"].append(fig["b_out_offset_mv"] * 1e-3)
    return {x: (float(np.mean(v)), float(np.std(v, ddof=1))) for x, v in offsets.items()}


def bench_model(args):
    header, netlist, work = environment()
    stage, ota, cmp = stage_figures(work, header, netlist)
    noise = run_spice("noise", "benches/noise.sp", work, header, netlist,
                      need=["vn_track_uv", "vn_hold_out_uv", "vn_amp_out_uv", "vn_conv_uv"])
    cmp_noise = run_spice("cmp_noise", "benches/cmp_noise.sp", work, header, netlist, need=["cmp_vn_uv"])
    params = parameters(stage, ota, cmp, noise, cmp_noise)
    params_file = work / "model.params"
    write_params(params_file, params)
    for key in ("a_g", "b_g", "a_c1", "a_c0", "b_c1", "b_c0", "h", "cmp_off", "vn_track", "vn_hold_out",
                "vn_amp_out", "cmp_vn"):
        print(f"param_{key} = {params[key]:.6g}")
    print(f"stage_vn_conv_uv = {noise['vn_conv_uv']:.2f}")
    print(f"stage_ocm_mv = {stage['ocm_mv']:.2f}")

    found, codes = run_model(params_file, "ramp", work, "ramp", avg=CAL_AVG, noise=1, seed=1,
                             ramp_lo=RAMP_LO, ramp_hi=RAMP_HI, ramp_n=RAMP_N)
    weights_ok(found, "ramp")
    numbers, dnl, inl, hits = model_metrics.histogram_linearity(model_metrics.read_codes(codes)[1])
    print(f"code_low = {numbers[0] - 1}")
    print(f"code_high = {numbers[-1] + 1}")
    print(f"hits_per_code = {hits:.1f}")
    print(f"dnl_lsb = {np.abs(dnl).max():.4f}")
    print(f"inl_lsb = {np.abs(inl).max():.4f}")

    found, codes = run_model(params_file, "sine", work, "sine", avg=CAL_AVG, noise=1, seed=2,
                             sine_amp=f"{SINE_AMP:.9f}", sine_cycles=SINE_CYCLES, sine_n=SINE_N)
    weights_ok(found, "sine")
    sndr, sfdr = model_metrics.spectrum(model_metrics.read_codes(codes)[1], SINE_CYCLES)
    print(f"sndr_db = {sndr:.2f}")
    print(f"sfdr_db = {sfdr:.2f}")

    worst = max(box(params_file, work, "box_pos", cmp_off=CMP_BOX),
                box(params_file, work, "box_neg", cmp_off=-CMP_BOX))
    print(f"residue_v = {worst:.5f}")
    return 0


def box(params_file, work, tag, **plus):
    """The largest |residue| over the input sweep, noise off."""
    found, _ = run_model(params_file, "box", work, tag, avg=0, noise=0, seed=3,
                         box_lo=-0.6, box_hi=0.6, box_n=BOX_N, **plus)
    if "residue_v" not in found:
        raise Bad(f"model {tag}: no residue_v")
    return found["residue_v"]


def bench_offset(args):
    """The stage's random offset from fixed-seed samples, and the residue box with it at +-3 sigma."""
    header, netlist, work = environment()
    stage, ota, cmp = stage_figures(work, header, netlist)
    params_file = work / "model.params"
    write_params(params_file, parameters(stage, ota, cmp))
    sigma = offset_sigma(work, header, netlist)
    for x in "ab":
        print(f"{x}_out_offset_mean_mv = {sigma[x][0] * 1e3:.4f}")
        print(f"{x}_out_offset_sigma_mv = {sigma[x][1] * 1e3:.4f}")
    worst = max(sigma["a"][1], sigma["b"][1])
    print(f"offset_sigma_mv = {worst / NOMINAL_G * 1e3:.4f}")
    three = 3 * worst
    residues = []
    for side, offset in (("pos", three), ("neg", -three)):
        residue = max(box(params_file, work, f"box_3sigma_{side}_cmp{sign:+d}", cmp_off=sign * CMP_BOX,
                          stage_off=f"{offset:.6g}") for sign in (1, -1))
        print(f"residue_3sigma_{side}_v = {residue:.5f}")
        residues.append(residue)
    print(f"residue_3sigma_v = {max(residues):.5f}")
    return 0


def deck_header(header, work):
    """A deck's post finds no header file beside its run (signoff writes the corner's header into
    run.sp): take the lines of run.sp before its cells."""
    if header.is_file():
        return header
    lines = (work / "run.sp").read_text().splitlines()
    cut = [i for i, line in enumerate(lines) if line.strip() == ".include cells.spice"]
    if not cut or cut[0] < 2:
        raise Bad(f"{work / 'run.sp'}: no corner header before '.include cells.spice'")
    path = work / "model_header.spice"
    path.write_text("\n".join(lines[:cut[0]]) + "\n")
    return path


def bench_agree(args):
    """After the converter bench: the model at the same corner converts the inputs that the
    transistors converted, noise off and AVG = 0 as in the transistor run. The converter's netlist
    holds no OTA of its own (the drawn stage is flat), so the OTA's gain table is left out: G and the
    residue constants carry the finite gain at the levels where the offset deck reads them, and the
    droop between those levels is under 0.1 mV (model bench's table)."""
    header, netlist, work = environment()
    header = deck_header(header, work)
    log = Path(args.log) if args.log else work / "run.log"
    if "SIGNOFF_VDD" not in os.environ:
        raise Bad("SIGNOFF_VDD is not set: run through signoff")
    vdd = float(os.environ["SIGNOFF_VDD"])
    rows = adc_codes.read_rows(log.read_text(), vdd)
    if not rows:
        raise Bad(f"{log}: no CONV rows")
    model_work = work / "model"
    model_work.mkdir(exist_ok=True)
    stage, ota, cmp = stage_figures(model_work, header, netlist, with_ota=False)
    params_file = model_work / "model.params"
    write_params(params_file, parameters(stage, ota, cmp))
    inputs = model_work / "inputs.txt"
    inputs.write_text("".join(f"{vin:.9f}\n" for _, _, vin, _ in rows))
    found, codes = run_model(params_file, "dc", model_work, "dc", avg=0, noise=0, seed=1, inputs=inputs)
    weights_ok(found, "dc")
    _, model_codes = model_metrics.read_codes(codes)
    if model_codes.size != len(rows):
        raise Bad(f"model dc: {model_codes.size} codes for {len(rows)} inputs")
    diff = 0
    for (k, _, _, code), model_code in zip(rows, model_codes):
        print(f"model_code_{k} = {model_code}")
        diff = max(diff, abs(int(model_code) - code))
    print(f"model_diff_lsb = {diff}")
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="what", required=True)
    sub.add_parser("model", help="block simulations, then DNL, INL, SNDR, SFDR and the residue box")
    sub.add_parser("offset", help="the stage's random offset and the residue box with it at +-3 sigma")
    agree = sub.add_parser("agree", help="the model's codes of the converter bench's inputs")
    agree.add_argument("log", nargs="?", help="the converter bench's log (default: $SIGNOFF_DIR/run.log)")
    args = ap.parse_args(argv)
    try:
        return {"model": bench_model, "offset": bench_offset, "agree": bench_agree}[args.what](args)
    except (Bad, adc_codes.Bad, model_metrics.Bad, OSError, ValueError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
