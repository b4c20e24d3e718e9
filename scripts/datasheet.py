#!/usr/bin/env python3
"""The datasheet's plots and specification table from the folders of a whole signoff run."""
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_metrics  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
FS = 500e3
FULL_SCALE = 512.0
BOX_V = 0.6
SETTLE_NS = 55.0
SETTLE_MV = 0.59
BEGIN = "<!-- table written by scripts/datasheet.py from the last make signoff; do not edit by hand -->"
END = "<!-- end of the table -->"

# row: parameter, view
ROWS = {
    "main_typ": ("DC error after self-calibration, typical", "transistors, stage extracted"),
    "main_all": ("DC error after self-calibration", "transistors, stage extracted"),
    "power": ("supply power at 500 kS/s", "transistors, stage extracted"),
    "dac_errors": ("DAC latch errors in the converter bench", "transistors, stage extracted"),
    "output_cm": ("output common mode at PH2E, CMFB converged", "transistors, stage extracted"),
    "agree": ("model against transistors, DC codes", "model and transistors"),
    "dnl": ("DNL", "model"),
    "inl": ("INL", "model"),
    "sndr": ("SNDR, 100 kHz, -1 dBFS", "model"),
    "sfdr": ("SFDR, 100 kHz, -1 dBFS", "model"),
    "box": ("largest residue, comparator offset +-20 mV", "model"),
    "box_forced": ("largest residue, D1 wrong at +-19.9 mV", "transistors, stage extracted"),
    "box_3sigma": ("largest residue, stage offset +-3 sigma", "model"),
    "stage_offset": ("stage input offset, sigma", "extracted"),
    "settle": ("settling error at 55 ns, converter's stage", "extracted"),
    "stage_settle": ("settling error at 55 ns, stage alone", "extracted"),
    "noise": ("stage input noise, rms", "extracted"),
    "ota_gain": ("OTA open-loop gain over +-0.3 V", "schematic"),
    "loop_dm": ("phase margin, differential loop", "schematic"),
    "loop_cm": ("phase margin, common-mode loop", "schematic"),
    "loop_cm_held": ("phase margin, common-mode loop held", "schematic"),
    "cmp_offset": ("comparator offset, sigma", "schematic"),
    "startup": ("bias start-up from a 0 V supply ramp", "schematic"),
    "ctrl_bench": ("controller bench: failed checks", "logic and model"),
    "ctrl_checks": ("controller bench: checks made", "logic and model"),
    "ctrl_reset": ("output bits unknown after reset", "logic (Icarus)"),
    "flow_route": ("logic: route, DRC and antenna violations", "routed logic"),
    "flow_slow": ("logic: worst slack, slow, 5 % derate", "routed logic"),
    "flow_fast": ("logic: worst slack, fast, 5 % derate", "routed logic"),
}
CROSSING_OF = {"x_ota_gain": "ota_gain", "x_noise": "noise", "x_loop_dm": "loop_dm",
               "x_loop_cm": "loop_cm", "x_cmp_offset": "cmp_offset", "x_startup": "startup",
               "x_settle": "stage_settle", "x_output_cm": "output_cm", "x_box_forced": "box_forced"}
CONFIGS = ("storc", "storc_stage", "storc_crossings", "storc_box")


class Bad(Exception):
    pass


def need(path):
    path = Path(path)
    if not path.is_file():
        raise Bad(f"{path} is missing")
    return path


# SPECIFICATION TABLE

def read_values(path):
    """values.csv -> {row: {where: (value, unit)}}."""
    rows = {}
    with open(need(path), newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != ["row", "where", "value", "unit", "netlist"]:
            raise Bad(f"{path}: not a values.csv of signoff")
        for number, fields in enumerate(reader, 2):
            if len(fields) != 5:
                raise Bad(f"{path}:{number}: garbled line")
            row, where, value, unit, _ = fields
            try:
                rows.setdefault(row, {})[where.split(",")[0]] = (float(value), unit)
            except ValueError:
                raise Bad(f"{path}:{number}: not a number: {value}") from None
    return rows


def read_status(path):
    """table.md -> {about text: {limit, worst, where, status}}."""
    status = {}
    for line in need(path).read_text().splitlines()[2:]:
        cells = [c.strip().replace("\\|", "|") for c in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) != 8:
            raise Bad(f"{path}: garbled line: {line}")
        # signoff's "on the schematic" is said of every row of a models configuration (pending)
        status[cells[0]] = {"limit": cells[1], "worst": cells[2], "where": cells[4],
                            "status": re.sub(r" on the \w+", "", cells[7])}
    return status


def read_specs(paths):
    """[[spec]] of the configurations -> {row: about}, {row: bench}."""
    about, bench = {}, {}
    for path in paths:
        data = tomllib.loads(need(path).read_text())
        for spec in data.get("spec", []):
            about[spec["name"]] = spec.get("about", spec["name"])
            bench[spec["name"]] = spec["figure"].split(".")[0]
    return about, bench


def fmt(value):
    return f"{value:.4g}"


def collect(runs, specs):
    """One record a row of the specification, its crossing row folded in."""
    about, bench = read_specs(specs)
    values, status = {}, {}
    for config in CONFIGS:
        values.update(read_values(Path(runs) / config / "spec" / "values.csv"))
        status.update(read_status(Path(runs) / config / "spec" / "table.md"))
    records = []
    for row, text in about.items():
        if row in CROSSING_OF:
            continue
        if row not in ROWS:
            raise Bad(f"row {row} has no parameter and view in scripts/datasheet.py")
        if text not in status:
            raise Bad(f"row {row} is not in signoff's table.md")
        found = values.get(row, {})
        at = [found[c][0] for c in CORNERS if c in found] or [v for v, _ in found.values()]
        record = dict(status[text], row=row, name=ROWS[row][0], view=ROWS[row][1],
                      unit=next(iter(found.values()))[1] if found else "",
                      low=fmt(min(at)) if at else "", high=fmt(max(at)) if at else "",
                      tt=fmt(found["tt"][0]) if "tt" in found else "", cross="", x_worst="",
                      bench=bench[row])
        for x_row, base in CROSSING_OF.items():
            if base != row or not values.get(x_row):
                continue
            xs = [v for v, _ in values[x_row].values()]
            record["cross"] = fmt(xs[0]) if len(xs) == 1 else f"{fmt(min(xs))} to {fmt(max(xs))}"
            x_text = about.get(x_row)
            if x_text not in status:
                raise Bad(f"crossing row {x_row} is not in signoff's table.md")
            record["x_worst"] = f"{status[x_text]['worst']} ({status[x_text]['where']})"
        records.append(record)
    return records


def sheet_lines(records):
    lines = ["| row | parameter | limit | min | tt | max | crossings | unit | view | status |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for r in records:
        lines.append(f"| {r['row']} | {r['name']} | {r['limit']} | {r['low']} | {r['tt']} | {r['high']} "
                     f"| {r['cross']} | {r['unit']} | {r['view']} | {r['status']} |")
    return lines


def readme_lines(records):
    lines = ["| row | limit | worst at the corners | worst at the crossings | unit | view | bench | status |",
             "|---|---|---|---|---|---|---|---|"]
    for r in records:
        worst = f"{r['worst']} ({r['where']})" if r["worst"] else ""
        lines.append(f"| {r['row']} | {r['limit']} | {worst} | {r['x_worst']} | {r['unit']} "
                     f"| {r['view']} | {r['bench']} | {r['status']} |")
    return lines


def write_table(path, lines):
    text = need(path).read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise Bad(f"{path}: the table's two marker lines are missing or out of order")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    Path(path).write_text(head + BEGIN + "\n" + "\n".join(lines) + "\n" + END + tail)


# PLOTS

def read_columns(path, columns):
    data = []
    for number, line in enumerate(need(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != columns:
            raise Bad(f"{path}:{number}: garbled line: {line.strip()}")
        try:
            data.append([float(w) for w in words])
        except ValueError:
            raise Bad(f"{path}:{number}: not a number: {line.strip()}") from None
    if not data:
        raise Bad(f"{path}: no data")
    return np.array(data)


def spectrum_dbfs(codes):
    """Power of each bin against a full-scale sine (amplitude 512 codes), no window."""
    n = codes.size
    amplitude = np.abs(np.fft.rfft(codes - codes.mean())) * 2.0 / n
    amplitude[0] = 1e-12
    return np.arange(amplitude.size) * FS / n, 20 * np.log10(np.maximum(amplitude, 1e-12) / FULL_SCALE)


def read_log_figures(path):
    figures = {}
    for line in need(path).read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


def settling_error(stage_dir):
    """The worst step of a stage run: (step, time after PH2 rises in ns, |vd - final| in mV)."""
    figures = read_log_figures(Path(stage_dir) / "run.log")
    steps = sorted({k[:-len("_err_mv")] for k in figures if k.endswith("_err_mv") and k != "err_mv"})
    if not steps:
        raise Bad(f"{stage_dir}/run.log: no step's error")
    worst = max(steps, key=lambda s: figures[f"{s}_err_mv"])
    for key in (f"{worst}_t2_ns", f"{worst}_fin_mv"):
        if key not in figures:
            raise Bad(f"{stage_dir}/run.log: no {key}")
    wave = read_columns(Path(stage_dir) / f"settle_{worst}.txt", 2)
    t_ns = wave[:, 0] * 1e9 - figures[f"{worst}_t2_ns"]
    keep = t_ns >= 0
    return worst, t_ns[keep], np.abs(wave[keep, 1] * 1e3 - figures[f"{worst}_fin_mv"])


def plots(runs, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    model = Path(runs) / "storc" / "spec" / "model" / "tt"
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    size = (6.4, 3.4)

    _, codes = model_metrics.read_codes(need(model / "ramp.txt"))
    numbers, dnl, inl, _ = model_metrics.histogram_linearity(codes)
    fig, axes = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    axes[0].plot(numbers, dnl, lw=0.6)
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].plot(numbers, inl, lw=0.8)
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code")
    axes[0].set_title(f"model at tt: DNL {np.abs(dnl).max():.3f}, INL {np.abs(inl).max():.3f} LSB")
    for ax in axes:
        ax.axhline(0.5, color="r", lw=0.6, ls="--")
        ax.axhline(-0.5, color="r", lw=0.6, ls="--")
        ax.grid(lw=0.3)
    fig.tight_layout()
    fig.savefig(out / "dnl_inl.png", dpi=90)
    plt.close(fig)

    _, codes = model_metrics.read_codes(need(model / "sine.txt"))
    cycles = 819
    sndr, sfdr = model_metrics.spectrum(codes.astype(float), cycles)
    freq, dbfs = spectrum_dbfs(codes.astype(float))
    fig, ax = plt.subplots(figsize=size)
    ax.plot(freq[1:] / 1e3, dbfs[1:], lw=0.5)
    ax.set_xlabel("frequency (kHz)")
    ax.set_ylabel("dBFS")
    ax.set_ylim(-130, 5)
    ax.set_title(f"model at tt, {cycles * FS / codes.size / 1e3:.2f} kHz: "
                 f"SNDR {sndr:.1f} dB, SFDR {sfdr:.1f} dB", fontsize=10)
    ax.grid(lw=0.3)
    fig.tight_layout()
    fig.savefig(out / "fft.png", dpi=90)
    plt.close(fig)

    fig, ax = plt.subplots(figsize=size)
    for tag, label in (("box_pos", "comparator +20 mV"), ("box_neg", "comparator -20 mV")):
        box = read_columns(model / f"{tag}.txt", 2)
        ax.plot(box[:, 0], box[:, 1], lw=0.6, label=label)
    ax.axhline(BOX_V, color="r", lw=0.6, ls="--", label="box")
    ax.set_xlabel("differential input (V)")
    ax.set_ylabel("largest |residue| (V)")
    ax.set_title("model at tt: the largest residue of a conversion's amplifies")
    ax.legend(fontsize=7, loc="lower center")
    ax.grid(lw=0.3)
    fig.tight_layout()
    fig.savefig(out / "residue.png", dpi=90)
    plt.close(fig)

    fig, ax = plt.subplots(figsize=size)
    for corner in CORNERS:
        step, t_ns, err = settling_error(Path(runs) / "storc_stage" / "spec" / "stage" / corner)
        ax.semilogy(t_ns, np.maximum(err, 1e-4), lw=0.7, label=f"{corner} ({step})")
    ax.axhline(SETTLE_MV, color="r", lw=0.6, ls="--")
    ax.axvline(SETTLE_NS, color="r", lw=0.6, ls="--")
    ax.set_xlim(0, 140)
    ax.set_ylim(1e-3, 2e3)
    ax.set_xlabel("time from PH2 (ns)")
    ax.set_ylabel("|residue - final| (mV)")
    ax.set_title("extracted stage alone, the worst of six steps at each corner")
    ax.legend(fontsize=7)
    ax.grid(lw=0.3, which="both")
    fig.tight_layout()
    fig.savefig(out / "settling.png", dpi=90)
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--runs", default="build/signoff", help="the folder of signoff's run folders")
    ap.add_argument("--spec", nargs="+", default=["signoff/storc.limits.toml", "signoff/storc.toml",
                                                  "signoff/storc_stage.limits.toml",
                                                  "signoff/storc_crossings.toml", "signoff/storc_box.toml"])
    sub = ap.add_subparsers(dest="what", required=True)
    sub.add_parser("plots", help="DNL and INL, FFT, residue box, settling as PNG").add_argument("out")
    sub.add_parser("table", help="the datasheet's table between its markers").add_argument("file")
    sub.add_parser("readme", help="the README's short table between its markers").add_argument("file")
    args = ap.parse_args(argv)
    try:
        if args.what == "plots":
            plots(args.runs, args.out)
        else:
            render = sheet_lines if args.what == "table" else readme_lines
            write_table(args.file, render(collect(args.runs, args.spec)))
    except (Bad, model_metrics.Bad, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
