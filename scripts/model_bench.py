#!/usr/bin/env python3
"""The model bench: block simulations of the drawn stage and comparator, then the real-number model."""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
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
    with the bench's own includes written in and without its copy of a listed cell; .param
    overrides last."""
    lines = Path(ROOT / deck).read_text().splitlines()
    cells = set(re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.M | re.I))
    text = [lines[0], f".include {header}", f".include {netlist}", *body_lines(lines[1:], cells, [deck])]
    for name, value in (overrides or {}).items():
        text.append(f".param {name}={value}")
    text.append(".end")
    return "\n".join(text) + "\n"


def body_lines(lines, cells, chain):
    body = []
    for line in lines:
        own = re.match(r"^\.include\s+\"?\$ROOT/spice/(\w+)\.spice\"?", line, re.I)
        if own and own.group(1) in cells:
            continue
        bench = re.match(r"^\.include\s+\"?\$ROOT/(benches/[\w.]+\.inc)\"?\s*$", line, re.I)
        if bench:
            if bench.group(1) in chain:
                raise Bad(f"{chain[-1]}: {bench.group(1)} includes itself")
            inner = Path(ROOT / bench.group(1)).read_text().splitlines()
            body += body_lines(inner, cells, chain + [bench.group(1)])
            continue
        if line.strip().lower() == ".end":
            continue
        body.append(line.replace("$ROOT", str(ROOT)))
    return body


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
CONVERSIONS = 2          # of the offset deck
CLOCKS = 8               # read in each: the hold (0) and the amplifies 1-7
FIT_LIMIT = 1e-3         # V: a residue the fitted stage misses by more is a failed read or fit
BOX = 0.6                # V: the residues fitted


def deck_reads(fig):
    """The offset deck's conversions: input, then (residue, decision, error 55 ns into PH2) of each
    clock 0-11, in V."""
    conversions = []
    for c in range(CONVERSIONS):
        try:
            vin = fig[f"vin_{c}_mv"] * 1e-3
            rows = []
            for n in range(CLOCKS):
                d = fig[f"dec_{c}_{n}"]
                if d not in (0.0, 1.0):
                    raise Bad(f"offset deck: decision dec_{c}_{n} = {d:g}")
                rows.append((fig[f"res_{c}_{n}_mv"] * 1e-3, int(d), fig[f"e55_{c}_{n}_uv"] * 1e-6))
        except KeyError as missing:
            raise Bad(f"offset deck: no figure {missing.args[0]}") from None
        conversions.append((vin, rows))
    return conversions


def fit_stage(fig, straighten=None):
    """Hold gain and offset from the two holds; for each set, out = G in + (c1 if D else c0) +
    (p if the other set's amplify before took D = 1, else -p), a least-squares fit to its amplifies
    after an amplify, input and output within the box (a comparator far off can run a residue
    out). straighten(y) undoes the model's droop on an output, where it has one."""
    conversions = deck_reads(fig)
    (v0, rows0), (v1, rows1) = conversions
    if abs(v1 - v0) < 0.1:
        raise Bad("offset deck: the two inputs are too close for the hold's gain")
    h = (rows1[0][0] - rows0[0][0]) / (v1 - v0)
    hold_c = rows0[0][0] - h * v0
    lin = straighten or (lambda y: y)
    steps = {"a": [], "b": []}
    for _, rows in conversions:
        for n in range(1, CLOCKS):
            x = "b" if n % 2 else "a"
            prev = rows[n - 1][1] if n > 1 else None
            steps[x].append((rows[n - 1][0], rows[n][1], prev, lin(rows[n][0]), rows[n][0]))
    found = {"h": h, "hold_c": hold_c}
    for x, rows in steps.items():
        steps[x] = [r for r in rows if abs(r[0]) <= BOX and abs(r[4]) <= BOX]
        fit = [r for r in steps[x] if r[2] is not None]
        for d in (0, 1):
            for prev in (0, 1):
                if not any(r[1] == d and r[2] == prev for r in fit):
                    raise Bad(f"offset deck: set {x.upper()} never amplifies with D = {d} after D = {prev}")
        a = np.array([[v, d, 1 - d, 2 * prev - 1] for v, d, prev, _, _ in fit])
        y = np.array([r[3] for r in fit])
        (g, c1, c0, p), *_ = np.linalg.lstsq(a, y, rcond=None)
        found.update({f"{x}_g": g, f"{x}_c1": c1, f"{x}_c0": c0, f"{x}_p": p})
    # the fit's largest miss over every amplify, the first after the hold too (no decision before it)
    worst = 0.0
    for x, rows in steps.items():
        g, c1, c0, p = (found[f"{x}_{k}"] for k in ("g", "c1", "c0", "p"))
        for v, d, prev, y, _ in rows:
            memory = 0.0 if prev is None else (p if prev else -p)
            worst = max(worst, abs(g * v + (c1 if d else c0) + memory - y))
    if worst > FIT_LIMIT:
        raise Bad(f"offset deck: the fitted stage misses a residue by {worst * 1e3:.3f} mV")
    found["fit_err"] = worst
    return found


def settle_table(fig):
    """(final output, signed error 55 ns into PH2) of each amplify of the offset deck inside the
    box, in V, ascending; the holds settle with the larger feedback factor and are left out."""
    rows = sorted((reads[n][0], reads[n][2]) for _, reads in deck_reads(fig) for n in range(1, CLOCKS)
                  if abs(reads[n][0]) <= BOX and abs(reads[n - 1][0]) <= BOX)
    table = []
    for out, e55 in rows:
        if not table or out - table[-1][0] > 1e-6:
            table.append((out, e55))
    if len(table) < 2:
        raise Bad("offset deck: fewer than two settling steps")
    return table


def parameters(stage, ota, cmp, noise=None, cmp_noise=None, beta=None):
    """stage: fit_stage's constants; beta: the amplify's feedback factor (noise deck), needed only
    with the OTA's gain table."""
    params = {k: stage[k] for k in ("a_g", "b_g", "a_c1", "a_c0", "b_c1", "b_c0", "a_p", "b_p", "h", "hold_c")}
    # no OTA table: a flat gain, where the feedback factor drops out
    if ota and beta is None:
        raise Bad("the OTA's gain table needs the feedback factor")
    params.update({
        "beta": beta if ota else 1.0, "out_clip": OUT_CLIP, "mim_unit_sigma": MIM_UNIT_SIGMA,
        # the comparator bench gives the input where D turns to 1: D = (v + cmp_off) > 0
        "cmp_off": -cmp["offset_mv"] * 1e-3,
        "vn_track": 0.0, "vn_hold_out": 0.0, "vn_amp_out": 0.0, "cmp_vn": 0.0,
    })
    gains = [ota[f"gain_vod_{i}_db"] for i in range(len(OTA_VOD))] if ota else [FLAT_GAIN_DB] * len(OTA_VOD)
    params["ota_n"] = len(OTA_VOD)
    for i, (vod, gain) in enumerate(zip(OTA_VOD, gains)):
        params[f"ota_vout_{i}"] = vod
        params[f"ota_gain_db_{i}"] = gain
    table = stage["settle"]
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


def droop_undoer(ota, beta):
    """The inverse of the model's droop, y - y (e(y) - e(0)) with e = 1/(beta A(y)), on the OTA's
    gain table."""
    gains = [ota[f"gain_vod_{i}_db"] for i in range(len(OTA_VOD))]

    def error(y):
        return 1.0 / (beta * 10.0 ** (float(np.interp(y, OTA_VOD, gains)) / 20.0))

    def undo(y):
        x = y
        for _ in range(4):
            x = y / (1.0 - (error(x) - error(0.0)))
        return x

    return undo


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


NOISE_NEED = ["beta", "vn_track_uv", "vn_hold_out_uv", "vn_amp_out_uv", "vn_conv_uv"]


def stage_figures(work, header, netlist, with_ota=True):
    """The stage's constants fitted to the offset deck's conversions, the OTA's table about the
    converter's output common mode with the amplify's feedback factor, and the comparator."""
    decks = {"offset": ("benches/offset.sp", ["ocm_mv"]), "cmp": ("benches/cmp.sp", ["offset_mv"])}
    if with_ota:
        decks["noise"] = ("benches/noise.sp", NOISE_NEED)
    # the decks side by side: the offset deck takes most of the time
    with ThreadPoolExecutor(len(decks)) as pool:
        runs = {name: pool.submit(run_spice, name, deck, work, header, netlist, need=need)
                for name, (deck, need) in decks.items()}
        found = {name: run.result() for name, run in runs.items()}
    deck, cmp, noise = found["offset"], found["cmp"], found.get("noise")
    ota = None
    if with_ota:
        target = deck["ocm_mv"] * 1e-3
        ota = run_spice("ota", "benches/ota.sp", work, header, netlist,
                        {"ocm_set": 1, "ocm_target": f"{target:.6g}"},
                        need=[f"gain_vod_{i}_db" for i in range(len(OTA_VOD))] + ["ocm_mv"])
        if abs(ota["ocm_mv"] - deck["ocm_mv"]) > 1.0:
            raise Bad(f"ota: output common mode {ota['ocm_mv']:.2f} mV, not the converter's {deck['ocm_mv']:.2f} mV")
    stage = fit_stage(deck, droop_undoer(ota, noise["beta"]) if ota else None)
    stage["settle"] = settle_table(deck)
    stage["ocm_mv"] = deck["ocm_mv"]
    return stage, ota, noise, cmp


def offset_sigma(work, header, netlist):
    """Sigma of each set's output offset over fixed-seed mismatch samples of the zero-input deck,
    and the samples where the DAC did not take a forced bit."""
    figures = {}
    for seed in range(1, OFFSET_SAMPLES + 1):
        figures[seed] = run_spice(f"offset_sample{seed}", "benches/offset.sp", work,
                                  sample_header(header, seed, work), netlist, {"zero_only": 1},
                                  need=["force_lost"])
    return sample_offsets(figures)


def sample_offsets(figures):
    """{seed: the zero-input deck's figures} -> ({set: (mean, sigma)}, [seeds whose DAC lost a
    forced bit]). Such a sample has no offset to give and is listed; every other must give both."""
    offsets = {"a": [], "b": []}
    lost = []
    for seed, fig in sorted(figures.items()):
        if fig.get("force_lost", 0) != 0:
            lost.append(seed)
            continue
        if "a_out_offset_mv" not in fig or "b_out_offset_mv" not in fig:
            raise Bad(f"offset_sample{seed}: no offset figures")
        offsets["a"].append(fig["a_out_offset_mv"] * 1e-3)
        offsets["b"].append(fig["b_out_offset_mv"] * 1e-3)
    if len(offsets["a"]) < OFFSET_SAMPLES - 3:
        raise Bad(f"only {len(offsets['a'])} of {len(figures)} offset samples took their forced bits")
    return {x: (float(np.mean(v)), float(np.std(v, ddof=1))) for x, v in offsets.items()}, lost


def bench_model(args):
    header, netlist, work = environment()
    stage, ota, noise, cmp = stage_figures(work, header, netlist)
    cmp_noise = run_spice("cmp_noise", "benches/cmp_noise.sp", work, header, netlist, need=["cmp_vn_uv"])
    params = parameters(stage, ota, cmp, noise, cmp_noise, beta=noise["beta"])
    params_file = work / "model.params"
    write_params(params_file, params)
    for key in ("a_g", "b_g", "a_c1", "a_c0", "b_c1", "b_c0", "a_p", "b_p", "h", "hold_c", "beta", "cmp_off",
                "vn_track", "vn_hold_out", "vn_amp_out", "cmp_vn"):
        print(f"param_{key} = {params[key]:.6g}")
    for x in "ab":
        print(f"stage_{x}_out_offset_mv = {(stage[f'{x}_c1'] + stage[f'{x}_c0']) / 2 * 1e3:.4f}")
    print(f"stage_fit_err_mv = {stage['fit_err'] * 1e3:.4f}")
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
    stage, ota, noise, cmp = stage_figures(work, header, netlist)
    params_file = work / "model.params"
    write_params(params_file, parameters(stage, ota, cmp, beta=noise["beta"]))
    sigma, lost = offset_sigma(work, header, netlist)
    print(f"offset_samples = {OFFSET_SAMPLES - len(lost)}")
    print(f"force_lost_samples = {len(lost)}")
    for seed in lost:
        print(f"force_lost_seed_{seed} = 1")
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
    holds no OTA of its own (the drawn stage is flat), so the OTA's gain table is left out: the
    constants fitted to the offset deck's residues carry the finite gain over the swing."""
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
    stage, ota, _, cmp = stage_figures(model_work, header, netlist, with_ota=False)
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
