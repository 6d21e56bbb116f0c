import math
import subprocess
import sys
from pathlib import Path

import pytest

import runs
from meas import MeasureError

ROOT = Path(__file__).resolve().parent.parent
NGSPICE_LOG = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n\n"
               "No. of Data Rows : 42014\nNote: Simulation executed from .control section\n")


def write_log(folder, bench, where, log, text):
    run = folder / "spec" / bench / where
    run.mkdir(parents=True, exist_ok=True)
    (run / log).write_text(text)


def mismatch_folder(folder, values=(2.1, 2.4, 2.2), samples=(1, 2, 10)):
    for sample, value in zip(samples, values):
        write_log(folder, "idd", f"tt_sample_{sample}", "run.log", NGSPICE_LOG)
        write_log(folder, "idd", f"tt_sample_{sample}", "post.log",
                  f"idd_ma = {value}\nif_offset_mv = {value - 2.2:.3f}\n")
    return folder


def crossing_folders(folder):
    first, second = folder / "ff_hot_1v62", folder / "tt_temp"
    write_log(first, "trim", "ff_hot_vdd_1.62", "post.log",
              "res_code7_ghz = 2.31\ntrim_code = 7\nres_error_pct = 0.9\n")
    write_log(first, "cg", "ff_hot_vdd_1.62", "command.log",
              "trim_code = 7\ntrim_error_pct = 0.9\ncg_db = 19.2\n")
    write_log(second, "trim", "tt_temp_-40.0", "post.log",
              "res_code7_ghz = 2.27\ntrim_code = 4\nres_error_pct = 1.1\n")
    write_log(second, "trim", "tt_temp_85.0", "post.log", "trim_code = 4\nres_error_pct = 1.3\n")
    write_log(second, "cg", "tt_temp_-40.0", "command.log", "trim_code = 4\ncg_db = 24.6\n")
    write_log(second, "cg", "tt_temp_85.0", "command.log", "trim_code = 4\ncg_db = 20.8\n")
    return [first, second]


# READING

def test_log_figures(tmp_path):
    log = tmp_path / "post.log"
    log.write_text(NGSPICE_LOG + "idd_ma = 2.0835\n  if_cm_v = 0.90048  \n")
    assert runs.log_figures(log) == {"idd_ma": 2.0835, "if_cm_v": 0.90048}


@pytest.mark.parametrize("text, message", [
    ("idd_ma = high\n", "not a number"),
    ("idd_ma = 2.1\nidd_ma = 2.2\n", "twice"),
])
def test_log_figures_garbled(tmp_path, text, message):
    log = tmp_path / "post.log"
    log.write_text(text)
    with pytest.raises(MeasureError, match=message):
        runs.log_figures(log)


def test_run_figures_reads_every_log(tmp_path):
    mismatch_folder(tmp_path)
    write_log(tmp_path, "cg", "tt", "command.log", "cg_db = 22.4\n")
    figures = runs.run_figures(tmp_path)
    assert list(figures) == ["cg", "idd"]
    assert list(figures["idd"]) == ["tt_sample_1", "tt_sample_2", "tt_sample_10"]
    assert figures["idd"]["tt_sample_2"] == {"idd_ma": 2.4, "if_offset_mv": 0.2}
    assert figures["cg"]["tt"] == {"cg_db": 22.4}


def test_run_without_figures(tmp_path):
    write_log(tmp_path, "idd", "tt", "run.log", NGSPICE_LOG)
    with pytest.raises(MeasureError, match="no figures"):
        runs.run_figures(tmp_path)


def test_run_without_logs(tmp_path):
    (tmp_path / "spec" / "idd" / "tt").mkdir(parents=True)
    with pytest.raises(MeasureError, match="no log"):
        runs.run_figures(tmp_path)


@pytest.mark.parametrize("make", [lambda path: None, lambda path: (path / "spec").mkdir()])
def test_not_a_run_folder(tmp_path, make):
    make(tmp_path)
    with pytest.raises(MeasureError):
        runs.run_figures(tmp_path)


def test_figure_missing():
    with pytest.raises(MeasureError, match="cg_db"):
        runs.figure({"trim_code": 4}, "cg_db")


# SAMPLES

@pytest.mark.parametrize("values", [{1: 2.1, 2: 2.4, 3: 2.2}, {1: 2.4, 2: 2.2, 3: 2.1},
                                    {1: 2.2, 2: 2.1, 3: 2.4}])
def test_spread(values):
    mean, sigma, key, largest = runs.spread(values)
    assert mean == pytest.approx(6.7 / 3)
    assert sigma == pytest.approx(math.sqrt(0.07 / 3), rel=1e-9)
    assert largest == 2.4
    assert values[key] == 2.4


@pytest.mark.parametrize("values", [{}, {1: 2.1}, {1: 2.1, 2: float("nan")}, {1: 2.1, 2: "x"}])
def test_spread_bad(values):
    with pytest.raises(MeasureError):
        runs.spread(values)


def run_script(*arguments):
    return subprocess.run([sys.executable, "benches/runs.py", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)


def test_samples_table(tmp_path):
    result = run_script("samples", mismatch_folder(tmp_path), "idd", "idd_ma", "if_offset_mv")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].split() == ["sample", "idd_ma", "if_offset_mv"]
    assert [line.split()[0] for line in lines[1:4]] == ["1", "2", "10"]
    assert lines[2].split() == ["2", "2.4", "0.2"]
    assert lines[-2] == ("idd_ma: 3 samples, mean 2.23333, sigma 0.1528, largest 2.4 (sample 2)")
    assert lines[-1].startswith("if_offset_mv: 3 samples, mean 0.0333333, ")


@pytest.mark.parametrize("arguments, message", [
    (("idd", "idd_ma"), "samples"),
    (("idd", "cg_db"), "cg_db"),
    (("pd", "ipd_ua"), "pd"),
])
def test_samples_fail(tmp_path, arguments, message):
    folder = mismatch_folder(tmp_path / "mismatch", samples=(1,), values=(2.1,))
    if arguments[1] == "cg_db":
        folder = mismatch_folder(tmp_path / "more")
    result = run_script("samples", folder, *arguments)
    assert result.returncode == 1
    assert result.stdout == ""
    assert message in result.stderr


def test_samples_need_sample_runs(tmp_path):
    write_log(tmp_path, "idd", "tt", "post.log", "idd_ma = 2.1\n")
    write_log(tmp_path, "idd", "tt_sample_1", "post.log", "idd_ma = 2.2\n")
    result = run_script("samples", tmp_path, "idd", "idd_ma")
    assert result.returncode == 1
    assert "not a mismatch sample" in result.stderr


# TABLE

def test_crossing_table(tmp_path):
    result = run_script("table", *crossing_folders(tmp_path))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].split() == ["figure", "ff_hot_vdd_1.62", "tt_temp_-40.0", "tt_temp_85.0"]
    rows = {line.split()[0]: line.split()[1:] for line in lines[1:]}
    assert rows["cg.cg_db"] == ["19.2", "24.6", "20.8"]
    assert rows["trim.res_code7_ghz"] == ["2.31", "2.27", "-"]
    assert rows["cg.trim_error_pct"] == ["0.9", "-", "-"]
    assert list(rows) == sorted(rows)


def test_table_keeps_wide_values_apart(tmp_path):
    write_log(tmp_path, "quad", "tt", "post.log", "low_ua = 2.2297e-05\nhigh_ua = 1\n")
    write_log(tmp_path, "quad", "ss", "post.log", "low_ua = 3.2719e-05\nhigh_ua = 2\n")
    result = run_script("table", tmp_path)
    assert result.returncode == 0, result.stderr
    rows = {line.split()[0]: line.split()[1:] for line in result.stdout.splitlines()[1:]}
    assert rows["quad.low_ua"] == ["3.2719e-05", "2.2297e-05"]


def test_crossing_table_fails_on_a_bad_folder(tmp_path):
    folders = crossing_folders(tmp_path)
    write_log(folders[1], "pd", "tt_temp_85.0", "post.log", "ipd_ua = low\n")
    result = run_script("table", *folders)
    assert result.returncode == 1
    assert result.stdout == ""


@pytest.mark.parametrize("arguments", [(), ("table",), ("samples", "run", "idd"), ("sum", "x")])
def test_usage(arguments):
    result = run_script(*arguments)
    assert result.returncode == 2
    assert "Usage" in result.stderr
