import pytest

import datasheet
from meas import MeasureError

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")


def write_run(folder, bench, where, figures, netlist="extracted"):
    run = folder / "spec" / bench / where
    run.mkdir(parents=True)
    (run / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    note = "extracted by Magic" if netlist == "extracted" else "schematic"
    (run / "cells.spice").write_text(f"* rxfe_core, {note}\n.subckt rxfe_core a b\n.ends\n")


def full_run(folder, skip=(), netlist="extracted", offset=0.0):
    """One figure set per bench and corner, tt in the middle of each spread."""
    spread = {"tt": 0.0, "ss_hot": -1.0, "ss_cold": 2.0, "ff_hot": -3.0, "ff_cold": 1.0}
    names = {}
    for _, _, bench, name, _, _ in datasheet.CHARACTERISTICS:
        names.setdefault(bench, []).append(name)
    for bench, figures in names.items():
        for corner in CORNERS:
            if (bench, corner) in skip:
                continue
            values = {name: 10.0 + spread[corner] + offset for name in figures}
            if bench == "trim":
                values.update({f"res_code{code}_ghz": 2.5 - 0.02 * code + 0.01 * spread[corner]
                               for code in range(8)})
                values["trim_code"] = 3
            write_run(folder, bench, corner, values, netlist)
    for sample in range(1, 5):
        write_run(folder, "idd", f"tt_sample_{sample}",
                  {"idd_ma": 2.0 + 0.1 * sample, "if_offset_mv": (-1) ** sample * sample,
                   "if_cm_v": 0.9}, netlist)


def test_characteristics_min_typ_max(tmp_path):
    full_run(tmp_path)
    found = datasheet.collect([("CI abc", str(tmp_path))])
    lines = datasheet.characteristics(found)
    gain = next(line for line in lines if "20 MHz IF" in line)
    cells = [cell.strip() for cell in gain.split("|")]
    assert cells[3:6] == ["7", "10.0", "12.0"]
    assert "extracted core" in gain and "CI abc" in gain
    offset = next(line for line in lines if line.startswith("| IF offset"))
    cells = [cell.strip() for cell in offset.split("|")]
    assert cells[3:6] == ["-3", "0.5", "4"]


def test_model_rows_say_model(tmp_path):
    full_run(tmp_path)
    lines = datasheet.characteristics(datasheet.collect([("run", str(tmp_path))]))
    iip3 = next(line for line in lines if line.startswith("| IIP3 |"))
    assert "model, from the extracted core" in iip3


def test_missing_corner_fails(tmp_path):
    full_run(tmp_path, skip=[("pd", "ff_hot")])
    found = datasheet.collect([("run", str(tmp_path))])
    with pytest.raises(MeasureError, match="pd at ff_hot"):
        datasheet.characteristics(found)


def test_schematic_core_is_refused(tmp_path):
    full_run(tmp_path, netlist="schematic")
    with pytest.raises(MeasureError, match="not extracted"):
        datasheet.characteristics(datasheet.collect([("run", str(tmp_path))]))


def test_one_run_twice_is_refused(tmp_path):
    full_run(tmp_path / "a")
    full_run(tmp_path / "b")
    with pytest.raises(MeasureError, match="in both"):
        datasheet.collect([("a", str(tmp_path / "a")), ("b", str(tmp_path / "b"))])


def test_runs_merge_by_bench(tmp_path):
    full_run(tmp_path / "a", skip=[("model", corner) for corner in CORNERS])
    for corner in CORNERS:
        write_run(tmp_path / "b", "model", corner, {"gain_error_db": 0.1})
    found = datasheet.collect([("a", str(tmp_path / "a")), ("b", str(tmp_path / "b"))])
    line = next(line for line in datasheet.characteristics(found) if "Model against" in line)
    assert line.rstrip().endswith("| b |")


def test_benches_the_tables_do_not_read_are_left_out(tmp_path):
    full_run(tmp_path)
    for corner in CORNERS:
        run = tmp_path / "spec" / "bias_loop" / corner
        run.mkdir(parents=True)
        (run / "run.log").write_text("pm_deg = 65\n")
        (run / "cells.spice").write_text("* rxfe_bias alone\n.subckt rxfe_bias a b\n.ends\n")
    found = datasheet.collect([("run", str(tmp_path))])
    assert not any(bench == "bias_loop" for bench, _ in found)
    assert any("Conversion gain" in line for line in datasheet.characteristics(found))


def test_a_used_bench_without_the_core_fails(tmp_path):
    full_run(tmp_path)
    (tmp_path / "spec" / "cg" / "tt" / "cells.spice").write_text(
        "* rxfe_bias alone\n.subckt rxfe_bias a b\n.ends\n")
    with pytest.raises(MeasureError, match="no rxfe_core"):
        datasheet.collect([("run", str(tmp_path))])


def test_garbled_log_fails(tmp_path):
    full_run(tmp_path)
    (tmp_path / "spec" / "cg" / "tt" / "run.log").write_text("cg_db = 2x\n")
    with pytest.raises(MeasureError, match="not a number"):
        datasheet.collect([("run", str(tmp_path))])


def test_trim_table_marks_the_picked_code(tmp_path):
    full_run(tmp_path)
    lines = datasheet.trim_table(datasheet.collect([("run", str(tmp_path))]))
    assert lines[0].startswith("| Code | tt |")
    row = next(line for line in lines if line.startswith("| 3 |"))
    assert row.count("**") == 2 * len(CORNERS)
    assert "**2.4400**" in row


def test_replace_tables(tmp_path):
    begin = datasheet.BEGIN.format(name="trim")
    text = f"intro\n{begin}\nold\n{datasheet.END}\nafter\n"
    result = datasheet.replace_tables(text, {"trim": ["| new |"]})
    assert result == f"intro\n{begin}\n| new |\n{datasheet.END}\nafter\n"


def test_replace_tables_needs_its_markers():
    with pytest.raises(MeasureError, match="exactly one"):
        datasheet.replace_tables("no markers\n", {"trim": ["| new |"]})


def test_main_rejects_a_bad_argument(tmp_path, capsys):
    sheet = tmp_path / "sheet.md"
    sheet.write_text("x\n")
    assert datasheet.main(["datasheet.py", str(sheet), "no-label"]) == 1
    assert "LABEL=RUN" in capsys.readouterr().err


def test_transistor_figure_of_a_model_bench_is_not_labelled_model():
    assert datasheet.source("model_iip3", "iip3_dbm", {"extracted"}).startswith("model")
    assert datasheet.source("model_iip3", "two_tone_iip3_dbm", {"extracted"}) == "extracted core"
    assert datasheet.source("model_band", "gain_error_db", {"extracted"}).startswith("model")
    with pytest.raises(MeasureError):
        datasheet.source("model", "gain_error_db", {"schematic"})
