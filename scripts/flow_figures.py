#!/usr/bin/env python3
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def route_drc(report_path, log_path):
    """Violations in the detailed router's last report, checked against its log's last count."""
    count = 0
    for line in read(report_path).splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not re.match(r"\s*(srcs:|bbox\s*=|comment:)", line):
            raise ReportError(f"unparsed line in {report_path}: {line!r}")
    logged = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", read(log_path))
    if not logged:
        raise ReportError(f"no violation count of the detailed router in {log_path}")
    if int(logged[-1]) != count:
        raise ReportError(f"{report_path} lists {count} violations, {log_path} ends with {logged[-1]}")
    return count


def antenna(report_path, log_path):
    """Net violations of the last check_antennas (the one that wrote the report)."""
    report = read(report_path)
    logged = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", read(log_path))
    if not logged:
        raise ReportError(f"no antenna check in {log_path}")
    count = int(logged[-1])
    if (count == 0) != (report.strip() == ""):
        raise ReportError(f"{report_path} and the count {count} in {log_path} disagree")
    return count


def klayout_drc(lyrdb_path):
    try:
        root = ElementTree.fromstring(read(lyrdb_path))
    except ElementTree.ParseError as error:
        raise ReportError(f"{lyrdb_path}: {error}")
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError(f"{lyrdb_path} is no KLayout report database")
    return len(items.findall("item"))


def judged(log_path, names):
    """'judge NAME = VALUE' lines of flow/judge.tcl; every name must be there once."""
    values = {}
    for match in re.finditer(r"^judge (\w+) = (\S+)$", read(log_path), re.MULTILINE):
        name, text = match.groups()
        if name in values:
            raise ReportError(f"{name} twice in {log_path}")
        try:
            values[name] = float(text)
        except ValueError:
            raise ReportError(f"{name} = {text!r} in {log_path} is no number")
        if not math.isfinite(values[name]):
            raise ReportError(f"{name} = {text} in {log_path}")
    missing = [name for name in names if name not in values]
    if missing:
        raise ReportError(f"{log_path} lacks {', '.join(missing)}")
    return values


def total_power_w(log_path):
    """Total of the last report_power table."""
    matches = re.findall(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)\s+100\.0%", read(log_path), re.MULTILINE)
    if not matches:
        raise ReportError(f"no power total in {log_path}")
    try:
        return float(matches[-1])
    except ValueError:
        raise ReportError(f"power total {matches[-1]!r} in {log_path} is no number")


def figures(reports, logs, judge):
    reports, logs, judge = Path(reports), Path(logs), Path(judge)
    route_log = logs / "5_2_route.log"
    out = {}
    out["drc_route"] = route_drc(reports / "5_route_drc.rpt", route_log)
    out["antenna"] = antenna(reports / "drt_antennas.log", route_log)
    out["drc_klayout"] = klayout_drc(reports / "6_drc.lyrdb")

    timing = ["setup_slack_ns", "hold_slack_ns", "max_slew_violations", "max_capacitance_violations"]
    electrical = 0
    for corner in ("slow", "fast"):
        values = judged(judge / f"judge_{corner}.log", timing)
        # OpenSTA's worst slack with no constrained path is 1e30
        if max(abs(values["setup_slack_ns"]), abs(values["hold_slack_ns"])) > 1e4:
            raise ReportError(f"no constrained path at the {corner} corner")
        out[f"setup_{corner}_ns"] = values["setup_slack_ns"]
        out[f"hold_{corner}_ns"] = values["hold_slack_ns"]
        out[f"slack_{corner}_ns"] = min(values["setup_slack_ns"], values["hold_slack_ns"])
        electrical += int(values["max_slew_violations"]) + int(values["max_capacitance_violations"])
    out["electrical"] = electrical
    out["violations"] = out["drc_route"] + out["antenna"] + out["drc_klayout"] + electrical

    typical_log = judge / "judge_typical.log"
    power = ["power_uw", "power_vectorless_uw", "power_calibration_uw", "power_annotated_pct"]
    values = judged(typical_log, ["cells", "cell_area_um2", "core_area_um2", "die_area_um2"] + power)
    out["cells"] = int(values["cells"])
    out["area_um2"] = values["cell_area_um2"]
    out["core_area_um2"] = values["core_area_um2"]
    out["die_area_um2"] = values["die_area_um2"]
    for name in power:
        if values[name] <= 0 or (name == "power_annotated_pct" and values[name] > 100):
            raise ReportError(f"{name} = {values[name]} in {typical_log}")
        out[name] = values[name]
    # the last table is the one from activity; it prints three digits
    table_uw = total_power_w(typical_log) * 1e6
    if abs(table_uw - out["power_uw"]) > 0.006 * out["power_uw"]:
        raise ReportError(f"power_uw = {out['power_uw']}, the last power table {table_uw:.1f} uW")
    return out


def main(argv):
    if len(argv) != 4:
        print("usage: flow_figures.py REPORTS_DIR LOGS_DIR JUDGE_DIR", file=sys.stderr)
        return 2
    try:
        out = figures(*argv[1:])
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value in out.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
