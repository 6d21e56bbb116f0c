import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("pins", ROOT / "layout" / "pins.py")
pins = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(pins)

# one label near each edge of a 100 um by 50 um core, and one in a corner
LABELS = [
    ("if_p", (71, 5), 50.0, 49.75),
    ("vb_lo", (70, 5), 99.75, 20.0),
    ("t1_a", (72, 5), 30.0, 0.5),
    ("vdd", (69, 5), 0.25, 10.0),
    ("lna_in", (70, 5), 5.5, 2.0),
]


def write_gds(path, labels=LABELS, cell_name="rxfe_core", size=(100.0, 50.0)):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    cell.shapes(layout.layer(68, 20)).insert(db.DBox(0, 0, *size))
    for name, (layer, datatype), x, y in labels:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DText(name, x, y))
    layout.write(str(path))
    return path


def test_read_pins(tmp_path):
    box, found = pins.read_pins(str(write_gds(tmp_path / "core.gds")))
    assert box == pytest.approx((0.0, 0.0, 100.0, 50.0))
    assert sorted(found) == sorted([
        ("if_p", "met4", 50.0, 49.75),
        ("vb_lo", "met3", 99.75, 20.0),
        ("t1_a", "met5", 30.0, 0.5),
        ("vdd", "met2", 0.25, 10.0),
        ("lna_in", "met3", 5.5, 2.0),
    ])


@pytest.mark.parametrize("x, y, side", [
    (50.0, 49.5, "N"), (99.5, 25.0, "E"), (50.0, 0.5, "S"), (0.5, 25.0, "W"),
    (4.0, 1.0, "S"), (1.0, 4.0, "W"), (96.0, 49.0, "N"), (99.0, 46.0, "E"),
])
def test_edge(x, y, side):
    assert pins.edge((0.0, 0.0, 100.0, 50.0), x, y) == side


def test_edge_of_an_offset_box():
    box = (-0.2, 10.0, 217.0, 236.0)
    assert pins.edge(box, 0.25, 100.0) == "W"
    assert pins.edge(box, 100.0, 10.5) == "S"
    assert pins.edge(box, 100.0, 235.5) == "N"


@pytest.mark.parametrize("x, y, message", [(50.0, 25.0, "from the nearest edge"),
                                            (101.0, 25.0, "outside")])
def test_edge_refused(x, y, message):
    with pytest.raises(pins.PinError, match=message):
        pins.edge((0.0, 0.0, 100.0, 50.0), x, y)


def test_table(tmp_path):
    gds = write_gds(tmp_path / "core.gds")
    text = pins.table(*pins.read_pins(str(gds)), "core.gds")
    lines = text.splitlines()
    assert lines[0].startswith("Generated from core.gds by `make pins`")
    assert "The core measures 100.00 um by 50.00 um." in text
    rows = [line for line in lines if line.startswith("| ") and not line.startswith("| Pin")]
    assert rows == [
        "| if_p | met4 | N | 50.00 | 49.75 |",
        "| vb_lo | met3 | E | 99.75 | 20.00 |",
        "| t1_a | met5 | S | 30.00 | 0.50 |",
        "| lna_in | met3 | S | 5.50 | 2.00 |",
        "| vdd | met2 | W | 0.25 | 10.00 |",
    ]


def test_table_refuses_an_inner_label(tmp_path):
    gds = write_gds(tmp_path / "core.gds", LABELS + [("g1", (70, 5), 50.0, 25.0)])
    with pytest.raises(pins.PinError, match="pin g1"):
        pins.table(*pins.read_pins(str(gds)), "core.gds")


@pytest.mark.parametrize("labels, message", [
    (LABELS + [("x", (68, 20), 1.0, 1.0)], "no metal label layer"),
    (LABELS + [("vdd", (69, 5), 0.25, 30.0)], "more than one label for vdd"),
    ([], "no labels"),
])
def test_read_pins_refused(tmp_path, labels, message):
    gds = write_gds(tmp_path / "core.gds", labels)
    with pytest.raises(pins.PinError, match=message):
        pins.read_pins(str(gds))


def test_read_pins_other_cell(tmp_path):
    gds = write_gds(tmp_path / "core.gds", cell_name="rxfe_top")
    with pytest.raises(pins.PinError, match="no cell rxfe_core"):
        pins.read_pins(str(gds))


def test_read_pins_missing(tmp_path):
    with pytest.raises(pins.PinError, match="missing, run make layout"):
        pins.read_pins(str(tmp_path / "core.gds"))


def test_read_pins_garbled(tmp_path):
    gds = tmp_path / "core.gds"
    gds.write_bytes(b"not a stream file\n" * 10)
    with pytest.raises(pins.PinError, match="cannot read"):
        pins.read_pins(str(gds))


def run_script(gds, out):
    env = dict(os.environ, GDS=str(gds), PINS=str(out))
    return subprocess.run([sys.executable, "layout/pins.py"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_script_writes_the_table(tmp_path):
    out = tmp_path / "doc" / "pins.md"
    done = run_script(write_gds(tmp_path / "core.gds"), out)
    assert done.returncode == 0, done.stderr
    assert "| vdd | met2 | W | 0.25 | 10.00 |" in out.read_text()


def test_script_fails_without_gds(tmp_path):
    out = tmp_path / "pins.md"
    done = run_script(tmp_path / "core.gds", out)
    assert done.returncode == 1
    assert "core.gds is missing" in done.stderr
    assert not out.exists()
