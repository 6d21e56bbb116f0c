import os
import subprocess
import sys
from pathlib import Path

import pytest

import paths
from meas import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "paths"
M1_SOURCES = paths.Path("m1_s", "M1 sources", 1.0, paths.NFET_LVT, gate=("g1",))


def solved(case, path=M1_SOURCES, cell="rxfe_core"):
    """(worst, mean, worst device, terminals) of each line; a path that cannot be solved raises."""
    rows = {}
    netlist = paths.read_cell(CASES / case, cell)
    for each, label, terminals in paths.groups(netlist, [path]):
        worst, mean, at = paths.resistance(netlist, each.pin,
                                           [device.nodes[role] for device, role in terminals])
        rows[label] = (worst, mean, terminals[at][0].name, len(terminals))
    return rows


def run_paths(*arguments):
    env = dict(os.environ, OPENBLAS_NUM_THREADS="1")
    return subprocess.run([sys.executable, "benches/paths.py", *map(str, arguments)], cwd=ROOT,
                          env=env, capture_output=True, text=True)


# KNOWN ANSWERS

def test_ladder_gives_the_far_finger_and_the_mean():
    worst, mean, device, count = solved("ladder.spice")["m1_s -> M1 sources"]
    assert count == 3                                   # the dummy is left out
    assert worst == pytest.approx(2.0, rel=1e-9)        # 1 + 2/3 + 1/3
    assert mean == pytest.approx(14 / 9, rel=1e-9)
    assert device == "X2"


@pytest.mark.parametrize("case", ["near_first.spice", "far_first.spice"])
def test_unequal_fingers_in_both_orders(case):
    worst, mean, device, _ = solved(case)["m1_s -> M1 sources"]
    assert worst == pytest.approx(1.5, rel=1e-9)
    assert mean == pytest.approx(1.0, rel=1e-9)
    assert device == "Xfar"


def test_supply_paths_split_named_and_other_terminals():
    netlist = paths.read_cell(CASES / "supply.spice")
    chosen = [paths.Path("vdd", "M5, M6 sources", 2.0, paths.PFET_LVT,
                         channel=("qs_p", "qs_n"), length=1.0),
              paths.Path("vss", "Cbyp bottom plate", 1.0, paths.MIM, roles=("bottom",),
                         top="t1_c", each=True),
              paths.Supply("vdd", 5.0)]
    solved = {result.label: result for result in paths.results(netlist, chosen)}
    m5 = solved["vdd -> M5, M6 sources"]
    assert (m5.terminals, m5.worst, m5.verdict()) == (1, pytest.approx(1.0), "pass")
    assert solved["vss -> Cbyp bottom plate X2"].worst == pytest.approx(2.0)
    assert solved["vss -> Cbyp bottom plate X3"].worst == pytest.approx(5.0)
    other = solved["vdd -> every other terminal"]
    assert other.terminals == 1                         # the pull source, bodies left out
    assert other.worst == pytest.approx(4.0, rel=1e-9)
    assert other.mean == pytest.approx(4.0, rel=1e-9)
    assert other.at == "X1"
    assert not paths.table(list(solved.values()))[1]    # both plates are over 1 ohm


def test_budget_decides_pass_and_fail():
    netlist = paths.read_cell(CASES / "near_first.spice")
    loose = paths.Path("m1_s", "M1 sources", 1.6, paths.NFET_LVT, gate=("g1",))
    tight = paths.Path("m1_s", "M1 sources", 1.4, paths.NFET_LVT, gate=("g1",))
    assert paths.table(paths.results(netlist, [loose]))[1]
    assert not paths.table(paths.results(netlist, [tight]))[1]


# INPUTS THAT MUST FAIL

def test_empty_selection_is_an_error():
    netlist = paths.read_cell(CASES / "ladder.spice")
    nothing = paths.Path("m1_s", "M9 sources", 1.0, paths.NFET_LVT, gate=("g9",))
    rows, good = paths.table(paths.results(netlist, [nothing]))
    assert not good
    assert "ERROR" in rows[1] and "no terminal" in rows[1]


@pytest.mark.parametrize("cell, message", [("no_pin", "no node m1_s"),
                                           ("no_wiring", "not an rc extraction"),
                                           ("open_finger", "no path")])
def test_missing_net_raises(cell, message):
    with pytest.raises(MeasureError, match=message):
        solved("missing_net.spice", cell=cell)


@pytest.mark.parametrize("cell", ["bad_value", "short_fet", "cut_short"])
def test_garbled_line_raises(cell):
    with pytest.raises(MeasureError):
        paths.read_cell(CASES / "garbled.spice", cell)


def test_missing_cell_raises():
    with pytest.raises(MeasureError, match="no subcircuit"):
        paths.read_cell(CASES / "ladder.spice", "rxfe_stack")


# COMMAND LINE

def test_command_line_fails_on_a_netlist_without_the_core_paths():
    run = run_paths(CASES / "ladder.spice")
    assert run.returncode == 1
    assert "ERROR" in run.stdout


def test_command_line_fails_on_a_missing_file(tmp_path):
    run = run_paths(tmp_path / "none.spice")
    assert run.returncode == 1
    assert run.stdout == ""
    assert "cannot read" in run.stderr
