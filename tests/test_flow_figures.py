"""scripts/flow_figures.py: the known reports give their figures, a clean run gives 0, and a missing,
garbled or inconsistent report fails."""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "flow_figures.py"
KNOWN = ROOT / "tests" / "cases" / "flow_known"


@pytest.fixture
def case(tmp_path):
    shutil.copytree(KNOWN, tmp_path / "case")
    return tmp_path / "case"


def run(case):
    result = subprocess.run([sys.executable, str(SCRIPT), str(case / "reports"), str(case / "logs"),
                             str(case / "judge")], capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result.returncode, {name: float(value) for name, value in figures.items()}, result.stderr


def test_known_reports(case):
    rc, figures, _ = run(case)
    assert rc == 0
    assert figures["drc_route"] == 2
    assert figures["antenna"] == 1           # the last check, not the first
    assert figures["drc_klayout"] == 1
    assert figures["electrical"] == 1
    assert figures["violations"] == 5
    assert figures["slack_slow_ns"] == 0.5   # hold is the worse at slow
    assert figures["slack_fast_ns"] == 1.1   # setup is the worse at fast
    assert figures["area_um2"] == 51927.3
    assert figures["power_uw"] == pytest.approx(212.38)           # activity, the last table
    assert figures["power_vectorless_uw"] == pytest.approx(893.02)
    assert figures["power_calibration_uw"] == pytest.approx(301.5)
    assert figures["power_annotated_pct"] == pytest.approx(99.7)


def test_clean_route_is_zero(case):
    (case / "reports" / "5_route_drc.rpt").write_text("")
    (case / "reports" / "drt_antennas.log").write_text("")
    log = case / "logs" / "5_2_route.log"
    log.write_text(log.read_text().replace("= 2.", "= 0.").replace("Found 1 net", "Found 0 net"))
    text = (case / "reports" / "6_drc.lyrdb").read_text()
    start, end = text.index("<items>"), text.index("</items>")
    (case / "reports" / "6_drc.lyrdb").write_text(text[:start] + "<items>\n " + text[end:])
    slow = case / "judge" / "judge_slow.log"
    slow.write_text(slow.read_text().replace("max_slew_violations = 1", "max_slew_violations = 0"))
    rc, figures, _ = run(case)
    assert rc == 0
    assert figures["violations"] == 0


@pytest.mark.parametrize("missing", ["reports/5_route_drc.rpt", "reports/drt_antennas.log",
                                     "reports/6_drc.lyrdb", "logs/5_2_route.log",
                                     "judge/judge_slow.log", "judge/judge_fast.log",
                                     "judge/judge_typical.log"])
def test_missing_report_fails(case, missing):
    (case / missing).unlink()
    rc, figures, stderr = run(case)
    assert rc == 1
    assert "violations" not in figures
    assert "missing" in stderr


@pytest.mark.parametrize("path, old, new", [
    ("reports/5_route_drc.rpt", "srcs:", "sources:"),                 # unparsed line
    ("logs/5_2_route.log", "= 2.", "= 3."),                           # report and log disagree
    ("logs/5_2_route.log", "[INFO DRT-0199]", "[INFO DRT-0000]"),     # no router count
    ("logs/5_2_route.log", "Found 1 net", "Found 0 net"),             # antenna report not empty
    ("reports/6_drc.lyrdb", "</items>", ""),                          # broken XML
    ("judge/judge_fast.log", "hold_slack_ns = 2.0000", "hold_slack_ns = nan?"),
    ("judge/judge_fast.log", "judge hold_slack_ns", "judge hold_slack"),
    ("judge/judge_slow.log", "setup_slack_ns = 3.2000", "setup_slack_ns = nan"),
    ("judge/judge_slow.log", "setup_slack_ns = 3.2000", "setup_slack_ns = 1e+30"),  # unconstrained
    ("judge/judge_typical.log", "100.0%", "100%"),                    # no power total
    ("judge/judge_typical.log", "judge power_uw", "judge power"),     # no activity figure
    ("judge/judge_typical.log", "power_vectorless_uw = 893.02", "power_vectorless_uw = -"),
    ("judge/judge_typical.log", "judge power_calibration_uw", "judge calibration_uw"),
    ("judge/judge_typical.log", "power_annotated_pct = 99.70", "power_annotated_pct = 997.0"),
    ("judge/judge_typical.log", "power_annotated_pct = 99.70", "power_annotated_pct = 0"),
    ("judge/judge_typical.log", "2.68e-08   2.12e-04", "2.68e-08   2.50e-04"),  # table and figure disagree
])
def test_garbled_report_fails(case, path, old, new):
    text = (case / path).read_text()
    assert old in text
    (case / path).write_text(text.replace(old, new))
    rc, figures, _ = run(case)
    assert rc == 1
    assert "violations" not in figures
