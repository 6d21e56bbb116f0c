from pathlib import Path

import pytest

import gates
import paths
import rc
from meas import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "gates"


def gated(text=None, table=None):
    text = text if text is not None else (CASES / "fingers.spice").read_text()
    table = table if table is not None else gates.read_table(CASES / "fingers.gates")
    return rc.with_gates(text, table, rc.schematic_devices(CASES / "schematic.sp"))


# GATE RESISTANCE

def test_lumped_poly_is_replaced_by_the_distributed_figure():
    text, record = gated()
    cell = paths.parse_cell(text, "rxfe_core")
    fingers = {device.name: device for device in cell.devices}
    moved = [fingers["X0"].nodes["g"], fingers["X1"].nodes["g"]]
    assert moved == ["g1__t1__gate", "g1__t2__gate"]

    # 0.5 ohm of strap, then per finger 200 ohm kept and 482 ohm added
    worst, mean, _ = paths.resistance(cell, "g1", moved)
    assert worst == pytest.approx(0.5 + (200 + 482) / 2, rel=1e-4)
    assert mean == pytest.approx(worst, rel=1e-9)
    assert len(record) == 2 and "added 482" in record[0]


def test_other_devices_and_cells_are_left_alone():
    source = (CASES / "fingers.spice").read_text()
    text, _ = gated()
    changed = set(text.splitlines()) ^ set(source.splitlines())
    assert all(line.split()[0] in ("Rw1", "Rw2", "Rw3", "X0", "X1", "Rgate_X0", "Rgate_X1")
               for line in changed if line)
    assert "R1 vdd vss 1k" in text.splitlines()


def test_a_finger_missing_from_the_drawing_raises():
    text = (CASES / "fingers.spice").read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith("X1 "))
    with pytest.raises(MeasureError, match="1 extracted fingers, the table gives 2"):
        gated(text=text)


@pytest.mark.parametrize("change, message", [
    (("xm1 g1 4.5 0.15 2 1", "xm1 g1 4.5 0.15 3 1"), "3 fingers of 4.5 um against w=9"),
    (("xm1 g1 4.5 0.15 2 1", "xm1 g1 3 0.15 3 1"), "0 extracted fingers"),
    (("xm1 g1 4.5 0.15 2 1", "xm1 g3 4.5 0.15 2 1"), "the schematic g1"),
    (("xm1 g1 4.5 0.15 2 1", "xm9 g1 4.5 0.15 2 1"), "no MOSFET"),
])
def test_table_that_does_not_fit_the_drawing_raises(change, message):
    text = (CASES / "fingers.gates").read_text().replace(*change)
    with pytest.raises(MeasureError, match=message):
        gated(table=gates.parse_table(text))


def test_extraction_without_the_lumped_poly_raises():
    text = (CASES / "fingers.spice").read_text().replace(" 923", " 300")
    with pytest.raises(MeasureError, match="no longer fits"):
        gated(text=text)


# SHIFTS

def write_runs(folder, figures):
    for bench, name, values in figures:
        for corner, value in values.items():
            run = folder / "spec" / bench / corner
            run.mkdir(parents=True, exist_ok=True)
            (run / "command.log").write_text(f"trim_code = 3\n{name} = {value}\n")
    return folder


def write_pair(tmp_path, rc_values):
    base = {"nf_db": {"tt": 5.0, "ff_hot": 5.2}, "cg_db": {"tt": 20.0, "ff_hot": 18.0},
            "idd_ma": {"tt": 2.0, "ff_hot": 2.4}}
    benches = {"nf_db": "noise", "cg_db": "cg", "idd_ma": "idd"}
    c = write_runs(tmp_path / "c", [(benches[name], name, values) for name, values in base.items()])
    rc_folder = write_runs(tmp_path / "rc", [(benches[name], name, rc_values.get(name, values))
                                             for name, values in base.items()])
    return c, rc_folder


def shift_runs(tmp_path, rc_values):
    lines = rc.compare(*write_pair(tmp_path, rc_values))
    return lines, all(line[-1] == "pass" for line in lines)


def test_shifts_within_budget_pass(tmp_path):
    lines, good = shift_runs(tmp_path, {"nf_db": {"tt": 5.15, "ff_hot": 5.05},
                                        "idd_ma": {"tt": 2.039, "ff_hot": 2.36}})
    assert good
    shift = {(name, corner): value for name, corner, _, _, value, *_ in lines}
    assert shift["noise.nf_db", "tt"] == pytest.approx(0.15)
    assert shift["noise.nf_db", "ff_hot"] == pytest.approx(-0.15)
    assert shift["idd.idd_ma", "tt"] == pytest.approx(1.95)
    assert shift["idd.idd_ma", "ff_hot"] == pytest.approx(-5 / 3)
    assert shift["cg.cg_db", "tt"] == pytest.approx(0.0)


@pytest.mark.parametrize("name, values", [("nf_db", {"tt": 5.25, "ff_hot": 5.2}),
                                          ("cg_db", {"tt": 20.0, "ff_hot": 17.6}),
                                          ("idd_ma", {"tt": 1.95, "ff_hot": 2.4}),
                                          ("idd_ma", {"tt": 2.05, "ff_hot": 2.4})])
def test_a_shift_over_budget_fails_either_way(tmp_path, name, values):
    lines, good = shift_runs(tmp_path, {name: values})
    assert not good
    assert [line[-1] for line in lines].count("FAIL") == 1


def test_shift_table_is_printed_with_its_verdicts(tmp_path):
    rows, good = rc.shifts(*write_pair(tmp_path, {"nf_db": {"tt": 5.5, "ff_hot": 5.2}}))
    assert not good
    assert len(rows) == 7 and rows[1].split()[:2] == ["noise.nf_db", "tt"]
    assert rows[1].endswith("FAIL") and rows[2].endswith("pass")


def test_a_missing_figure_raises(tmp_path):
    c = write_runs(tmp_path / "c", [("noise", "nf_db", {"tt": 5.0}), ("cg", "cg_db", {"tt": 20}),
                                    ("idd", "idd_ma", {"tt": 2.0})])
    other = write_runs(tmp_path / "rc", [("noise", "nf_total_est_db", {"tt": 9.0}),
                                         ("cg", "cg_db", {"tt": 20}), ("idd", "idd_ma", {"tt": 2.0})])
    with pytest.raises(MeasureError, match="no figure nf_db"):
        rc.shifts(c, other)


def test_runs_at_other_corners_raise(tmp_path):
    c = write_runs(tmp_path / "c", [("noise", "nf_db", {"tt": 5.0}), ("cg", "cg_db", {"tt": 20}),
                                    ("idd", "idd_ma", {"tt": 2.0})])
    other = write_runs(tmp_path / "rc", [("noise", "nf_db", {"ff_hot": 5.0}),
                                         ("cg", "cg_db", {"tt": 20}), ("idd", "idd_ma", {"tt": 2.0})])
    with pytest.raises(MeasureError, match="different corners"):
        rc.shifts(c, other)
