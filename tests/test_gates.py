import subprocess
import sys
from pathlib import Path

import pytest

import gates
from meas import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "gates"


def by_device(case):
    return {gate.device: gate for gate in gates.read_table(CASES / case)}


def run_gates(*arguments):
    return subprocess.run([sys.executable, "benches/gates.py", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)


# KNOWN ANSWERS

def test_one_end_gives_a_third_of_the_finger():
    one = by_device("ends.gates")["xone"]
    assert one.finger_ohm() == pytest.approx(48.2 * 30 / 3, rel=1e-9)       # 482 ohm
    assert one.in_finger_ohm() == pytest.approx(482 / 70, rel=1e-9)
    assert one.contact_ohm() == pytest.approx(152 / 70, rel=1e-9)
    assert one.lumped_finger_ohm() == pytest.approx(48.2 * 30 / 2, rel=1e-9)


def test_both_ends_give_a_quarter_and_twice_the_heads():
    table = by_device("ends.gates")
    one, both = table["xone"], table["xboth"]
    assert both.finger_ohm() == pytest.approx(one.finger_ohm() / 4, rel=1e-9)
    assert both.in_finger_ohm() == pytest.approx(120.5 / 70, rel=1e-9)
    assert both.contact_ohm() == pytest.approx(one.contact_ohm() / 2, rel=1e-9)
    assert both.lumped_finger_ohm() == pytest.approx(one.lumped_finger_ohm() / 2, rel=1e-9)


def test_first_drawing_table():
    table = {gate.device: gate for gate in
             gates.read_table(ROOT / "benches" / "rc_first_drawing.gates")}
    assert sorted(table) == ["xm1", "xm10", "xm3", "xm4", "xm7", "xm8", "xm9"]
    assert table["xm1"].in_finger_ohm() + table["xm1"].contact_ohm() == pytest.approx(43.68, abs=0.01)
    assert table["xm3"].in_finger_ohm() + table["xm3"].contact_ohm() == pytest.approx(56.76, abs=0.01)


def test_command_line_prints_each_device():
    run = run_gates(CASES / "ends.gates")
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert lines[0].split() == ["device", "gate", "fingers", "ends", "finger_ohm",
                                "in_finger_ohm", "contacts_ohm", "total_ohm"]
    figures = {line.split()[0]: [float(word) for word in line.split()[2:]] for line in lines[1:]}
    assert figures["xone"] == pytest.approx([70, 1, 482, 6.886, 2.171, 9.057], rel=1e-3)
    assert figures["xboth"] == pytest.approx([70, 2, 120.5, 1.721, 1.086, 2.807], rel=1e-3)


# INPUTS THAT MUST FAIL

@pytest.mark.parametrize("case, message", [("missing_field.gates", "5 fields"),
                                           ("unknown_column.gates", "header"),
                                           ("not_a_number.gates", "not a number")])
def test_bad_table_raises(case, message):
    with pytest.raises(MeasureError, match=message):
        gates.read_table(CASES / case)


@pytest.mark.parametrize("text, message", [
    ("device gate finger_w_um l_um fingers ends\n", "no device"),
    ("xm1 g1 4.5 0.15 70 2\n", "header"),
    ("device gate finger_w_um l_um fingers ends\nxm1 g1 4.5 0.15 70 3\n", "ends"),
    ("device gate finger_w_um l_um fingers ends\nxm1 g1 4.5 0.15 7.5 2\n", "whole"),
    ("device gate finger_w_um l_um fingers ends\nxm1 g1 -4.5 0.15 70 2\n", "positive"),
    ("device gate finger_w_um l_um fingers ends\nxm1 g1 4.5 0.15 70 2\nxm1 g1 4.5 0.15 70 2\n",
     "twice"),
])
def test_bad_rows_raise(text, message):
    with pytest.raises(MeasureError, match=message):
        gates.parse_table(text)


def test_command_line_fails_on_a_missing_field():
    run = run_gates(CASES / "missing_field.gates")
    assert run.returncode == 1
    assert run.stdout == ""
    assert "5 fields" in run.stderr


def test_command_line_fails_on_a_missing_file(tmp_path):
    run = run_gates(tmp_path / "none.gates")
    assert run.returncode == 1
    assert "cannot read" in run.stderr
