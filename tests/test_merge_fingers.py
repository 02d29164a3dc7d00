import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path("tests/cases/merge_fingers")


def merge(case, output):
    return subprocess.run(
        [sys.executable, "scripts/merge_fingers.py", str(CASES / case), "-o", str(output)],
        cwd=ROOT, capture_output=True, text=True)


def merge_known_answer(tmp_path, case, message):
    """Merge a case, compare it with its committed answer, and return the merged text."""
    output = tmp_path / case
    result = merge(case, output)
    assert result.returncode == 0, result.stderr
    answer = (ROOT / CASES / case.replace(".spice", "_merged.spice")).read_text()
    assert output.read_text() == answer
    assert message in result.stdout
    return answer


def test_known_answer(tmp_path):
    merge_known_answer(tmp_path, "fingers.spice", "11 MOS instances merged into 7")


def test_swapped_finger_sums_by_net(tmp_path):
    output = tmp_path / "fingers.spice"
    merge("fingers.spice", output)
    lines = [line for line in output.read_text().splitlines() if line.startswith("X0 ")]

    # Drain 1p + 6p + 11p and source 3p + 5p + 16p over three copies
    assert lines == ["X0 nd g ns vdd sg13_lv_pmos ad=6p pd=4u as=8p ps=5u w=2u l=1u "
                     "pre_layout=0 ng=1 m=3"]


def size(line):
    words = dict(word.split("=") for word in line.split()[4:])
    return float(words["l"].rstrip("u")), float(words["w"].rstrip("u"))


def test_mim_units_keep_area_and_perimeter(tmp_path):
    text = merge_known_answer(tmp_path, "mim.spice", "9 MIM units into 5")
    merged = {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}

    # Three 10.91 um squares from top to bot; the unit with its plates the other way stays apart,
    # and so does the unit of another size.
    length, width = size(merged["X0"])
    assert length * width == pytest.approx(3 * 10.91 ** 2, rel=1e-9)
    assert 2 * (length + width) == pytest.approx(3 * 4 * 10.91, rel=1e-9)
    assert merged["X1"].split()[1:3] == ["bot", "top"]
    assert size(merged["X1"]) == (10.91, 10.91)
    assert size(merged["X3"]) == (5.0, 5.0)

    # Two 8 by 4 um units: 64 um2 and 48 um of edge
    length, width = size(merged["X7"])
    assert length * width == pytest.approx(64, rel=1e-9)
    assert length + width == pytest.approx(24, rel=1e-9)


@pytest.mark.parametrize("case, message", [
    ("garbled.spice", "garbled.spice:3: expected name=value, found 'as='"),
    ("missing_parameter.spice", "missing_parameter.spice:4: X1 has no ps"),
    ("unknown_element.spice", "unknown_element.spice:4: unknown element 'M1'"),
    ("three_nets.spice", "three_nets.spice:3: X0 is a MOS with 3 nets, not 4"),
    ("mim_no_width.spice", "mim_no_width.spice:4: X1 has no w"),
    ("mim_three_nets.spice", "mim_three_nets.spice:3: X0 is a MIM capacitor with 3 nets, not 2"),
])
def test_bad_netlist_fails(tmp_path, case, message):
    output = tmp_path / "merged.spice"
    result = merge(case, output)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()
