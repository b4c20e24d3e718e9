"""Tests of scripts/merge_extraction.py: fingers, MIM units, dummies and bad input."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "merge_extraction.py"
CASES = ROOT / "tests" / "cases"


def run(source, target):
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)],
                          capture_output=True, text=True)


def merged(source, tmp_path):
    target = tmp_path / "merged.spice"
    result = run(source, target)
    assert result.returncode == 0, result.stderr
    return target.read_text().splitlines()


def params(line):
    return dict(token.split("=") for token in line.split() if "=" in token)


def devices(lines, model):
    return [line for line in lines if line.startswith("X") and model in line.split()]


def net_totals(line):
    """Drain/source area and perimeter on each net, summed over the instance's m."""
    _, d, _, s, _ = line.split()[:5]
    p = params(line)
    m = float(p["m"])
    area, perim = {}, {}
    for net, a, pe in ((d, "ad", "pd"), (s, "as", "ps")):
        area[net] = area.get(net, 0.0) + m * float(p[a])
        perim[net] = perim.get(net, 0.0) + m * float(p[pe])
    return area, perim


@pytest.fixture(params=["drawn", "reversed"])
def fingers(request, tmp_path):
    """The case as drawn, and with its device lines in the reverse order (the swapped finger first)."""
    text = (CASES / "merge_fingers.spice").read_text().splitlines()
    if request.param == "reversed":
        body = [line for line in text if line.startswith("X")]
        rest = [line for line in text if not line.startswith("X")]
        text = rest[:2] + body[::-1] + rest[2:]
    source = tmp_path / "fingers.spice"
    source.write_text("\n".join(text) + "\n")
    return merged(source, tmp_path)


def test_swapped_fingers_sum_on_their_nets(fingers):
    narrow = [line for line in devices(fingers, "sky130_fd_pr__nfet_01v8") if params(line)["w"] == "2"]
    assert len(narrow) == 1
    p = params(narrow[0])
    assert p["m"] == "2" and p["mult"] == "2"
    area, perim = net_totals(narrow[0])
    # D: X1's drain and X2's source; S: X1's source and X2's drain
    assert area["D"] == pytest.approx(1.1)
    assert area["S"] == pytest.approx(0.5)
    assert perim["D"] == pytest.approx(8.7)
    assert perim["S"] == pytest.approx(4.4)
    assert narrow[0].split()[2] == "G" and narrow[0].split()[4] == "B"


def test_unequal_width_not_merged(fingers):
    wide = [line for line in devices(fingers, "sky130_fd_pr__nfet_01v8") if params(line)["w"] == "3"]
    assert len(wide) == 1
    assert params(wide[0])["m"] == "1"
    area, _ = net_totals(wide[0])
    assert area == pytest.approx({"D": 0.87, "S": 0.87})


def test_mim_pair_merges_top_plate_first(fingers):
    mims = devices(fingers, "sky130_fd_pr__cap_mim_m3_1")
    by_plates = {tuple(line.split()[1:3]): params(line) for line in mims}
    assert set(by_plates) == {("TOP", "BOT"), ("BOT", "TOP")}
    pair = by_plates[("TOP", "BOT")]
    assert (pair["m"], pair["mf"], pair["mult"]) == ("2", "2", "2")
    assert (pair["w"], pair["l"]) == ("4", "4")
    assert by_plates[("BOT", "TOP")]["m"] == "1"


def test_shorted_dummies_dropped(fingers):
    assert not [line for line in fingers if line.startswith("X") and set(line.split()[1:3]) == {"VSS"}]
    assert len([line for line in fingers if line.startswith("X")]) == 4


def test_capacitance_kept(fingers):
    caps = {frozenset(line.split()[1:3]): float(line.split()[3]) for line in fingers if line.startswith("C")}
    assert caps == {frozenset(("D", "S")): pytest.approx(4e-15), frozenset(("D", "G")): pytest.approx(0.7e-15)}
    assert sum(caps.values()) == pytest.approx(4.7e-15)


def test_header_names_the_script_and_keeps_subckt(fingers):
    assert fingers[0].startswith("* written by scripts/merge_extraction.py")
    assert fingers[1] == ".subckt pair D G S B TOP BOT VSS"
    assert fingers[-1] == ".ends pair"


@pytest.mark.parametrize("case, says", [
    ("merge_garbled.spice", "after the parameters"),
    ("merge_unknown_device.spice", "unknown device type"),
    ("merge_resistor_line.spice", "unparsed line"),
    ("missing.spice", "cannot read"),
])
def test_bad_input_fails(case, says, tmp_path):
    target = tmp_path / "merged.spice"
    result = run(CASES / case, target)
    assert result.returncode != 0
    assert says in result.stderr
    assert not target.exists()
