import math
import os
import re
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
              "res_code7_ghz = 2.31\ncodes_outside_sweep = 0\ntrim_code = 7\nres_error_pct = 0.9\n")
    write_log(first, "cg", "ff_hot_vdd_1.62", "command.log",
              "trim_code = 7\ntrim_error_pct = 0.9\ncg_db = 19.2\n")
    write_log(second, "trim", "tt_temp_-40.0", "post.log",
              "res_code7_ghz = 2.27\ncodes_outside_sweep = 0\ntrim_code = 4\nres_error_pct = 1.1\n")
    write_log(second, "trim", "tt_temp_85.0", "post.log",
              "res_code7_ghz = 2.25\ncodes_outside_sweep = 0\ntrim_code = 4\nres_error_pct = 1.3\n")
    write_log(second, "cg", "tt_temp_-40.0", "command.log",
              "trim_code = 4\ntrim_error_pct = 1.1\ncg_db = 24.6\n")
    write_log(second, "cg", "tt_temp_85.0", "command.log",
              "trim_code = 4\ntrim_error_pct = 1.3\ncg_db = 20.8\n")
    return [first, second]


def trim_log(outside, trim_code=3):
    """A trim log with every code inside the sweep but those given."""
    lines = [f"res_code{code}_ghz = {2.6 - 0.05 * code:.2f}"
             for code in range(8) if code not in outside]
    lines += [f"codes_outside_sweep = {len(outside)}", f"trim_code = {trim_code}",
              "res_error_pct = 1.2"]
    return "\n".join(lines) + "\n"


def loop_log(margin):
    text = f"pm_deg = {margin}\npm_diff_deg = {margin}\npm_cm_deg = {margin}\ngain_1k_db = 40\n"
    if margin:
        text += "crossover_diff_mhz = 5.1\ncrossover_cm_mhz = 2.2\n"
    return text


def table_rows(result):
    """Header and cells of a table, split where two spaces or more part the columns."""
    assert result.returncode == 0, result.stderr
    lines = result.stdout.split("\n\n")[0].splitlines()
    cells = [re.split(r"\s{2,}", line.strip()) for line in lines]
    return cells[0], {row[0]: row[1:] for row in cells[1:]}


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
    header, rows = table_rows(run_script("table", *crossing_folders(tmp_path)))
    assert header == ["figure", "ff_hot_vdd_1.62", "tt_temp_-40.0", "tt_temp_85.0"]
    assert rows["cg.cg_db"] == ["19.2", "24.6", "20.8"]
    assert rows["trim.res_code7_ghz"] == ["2.31", "2.27", "2.25"]
    assert rows["cg.trim_error_pct"] == ["0.9", "1.1", "1.3"]
    assert list(rows) == sorted(rows)


def test_table_fails_on_a_missing_figure(tmp_path):
    folders = crossing_folders(tmp_path)
    write_log(folders[1], "cg", "tt_temp_85.0", "command.log", "trim_code = 4\ncg_db = 20.8\n")
    result = run_script("table", *folders)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "cg at tt_temp_85.0 printed no trim_error_pct" in result.stderr


def test_table_fails_on_a_bench_missing_at_a_point(tmp_path):
    folders = crossing_folders(tmp_path)
    write_log(folders[1], "pd", "tt_temp_-40.0", "post.log", "ipd_ua = 0.01\n")
    write_log(folders[1], "pd", "tt_temp_85.0", "post.log", "ipd_ua = 0.03\n")
    result = run_script("table", *folders)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "pd has no run at ff_hot_vdd_1.62" in result.stderr


def test_table_fails_on_a_run_in_two_folders(tmp_path):
    folders = crossing_folders(tmp_path)
    write_log(tmp_path / "again", "cg", "tt_temp_85.0", "command.log",
              "trim_code = 4\ntrim_error_pct = 1.3\ncg_db = 20.9\n")
    result = run_script("table", *folders, tmp_path / "again")
    assert result.returncode == 1
    assert "cg at tt_temp_85.0 is in two folders" in result.stderr


@pytest.mark.parametrize("first, second", [((), (0,)), ((0,), ())])
def test_code_outside_the_sweep_is_not_run(tmp_path, first, second):
    write_log(tmp_path, "trim", "ff_hot", "post.log", trim_log(first, 6))
    write_log(tmp_path, "trim", "ff_cold", "post.log", trim_log(second, 6))
    result = run_script("table", tmp_path)
    header, rows = table_rows(result)
    assert header == ["figure", "ff_cold", "ff_hot"]
    outside = "ff_cold" if second else "ff_hot"
    expected = ["not run", "2.6"] if second else ["2.6", "not run"]
    assert rows["trim.res_code0_ghz"] == expected
    assert rows["trim.res_code1_ghz"] == ["2.55", "2.55"]
    assert rows["trim.codes_outside_sweep"] == (["1", "0"] if second else ["0", "1"])
    assert result.stdout.splitlines()[-2:] == [
        "Not run:", f"  trim.res_code0_ghz at {outside}: code 0 has no resonance inside the sweep"]
    assert " - " not in result.stdout


def test_code_left_out_without_a_reason_fails(tmp_path):
    write_log(tmp_path, "trim", "ff_hot", "post.log", trim_log(()))
    write_log(tmp_path, "trim", "ff_cold", "post.log",
              trim_log(()).replace("res_code0_ghz = 2.60\n", ""))
    result = run_script("table", tmp_path)
    assert result.returncode == 1
    assert "trim at ff_cold printed no res_code0_ghz" in result.stderr


@pytest.mark.parametrize("failed", ["tt", "ss_cold"])
def test_crossover_of_a_failed_loop_is_not_run(tmp_path, failed):
    for where in ("tt", "ss_cold"):
        write_log(tmp_path, "cmfb_loop", where, "run.log", loop_log(0 if where == failed else 66.1))
    result = run_script("table", tmp_path)
    header, rows = table_rows(result)
    column = header.index(failed) - 1
    assert rows["cmfb_loop.pm_deg"][column] == "0"
    assert rows["cmfb_loop.pm_deg"][1 - column] == "66.1"
    assert rows["cmfb_loop.crossover_cm_mhz"][column] == "not run"
    assert rows["cmfb_loop.crossover_cm_mhz"][1 - column] == "2.2"
    assert f"cmfb_loop.crossover_diff_mhz at {failed}: the loop failed a gate" in result.stdout


def test_crossover_missing_from_a_passing_loop_fails(tmp_path):
    write_log(tmp_path, "cmfb_loop", "tt", "run.log", loop_log(66.1))
    write_log(tmp_path, "cmfb_loop", "ss_cold", "run.log",
              loop_log(70.2).replace("crossover_cm_mhz = 2.2\n", ""))
    result = run_script("table", tmp_path)
    assert result.returncode == 1
    assert "cmfb_loop at ss_cold printed no crossover_cm_mhz" in result.stderr


BIAS_LOOP = "pm_deg = {}\ngm_db = 21.7\nunity_mhz = 19\nirep_ua = 200.8\n"


def test_bias_loop_table(tmp_path):
    corners, crossing = tmp_path / "corners", tmp_path / "ff_hot_1v62"
    write_log(corners, "bias_loop", "tt", "run.log", BIAS_LOOP.format(70.9))
    write_log(corners, "bias_loop", "ff_hot", "run.log", BIAS_LOOP.format(70.7))
    write_log(crossing, "bias_loop", "ff_hot_vdd_1.62", "run.log", BIAS_LOOP.format(70.5))
    header, rows = table_rows(run_script("table", corners, crossing))
    assert header == ["figure", "ff_hot", "tt", "ff_hot_vdd_1.62"]
    assert rows["bias_loop.pm_deg"] == ["70.7", "70.9", "70.5"]


def test_bias_loop_table_fails_on_a_missing_figure(tmp_path):
    corners, crossing = tmp_path / "corners", tmp_path / "ff_hot_1v62"
    write_log(corners, "bias_loop", "tt", "run.log", BIAS_LOOP.format(70.9))
    write_log(crossing, "bias_loop", "ff_hot_vdd_1.62", "run.log",
              BIAS_LOOP.format(70.5).replace("gm_db = 21.7\n", ""))
    result = run_script("table", corners, crossing)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "bias_loop at ff_hot_vdd_1.62 printed no gm_db" in result.stderr


def two_tone_folders(folder, quad_at_ss_cold=True):
    sweep, quad = folder / "two_tone", folder / "two_tone_quad"
    for where, iip3 in (("tt", -15.10), ("ss_cold", -17.10)):
        write_log(sweep, "two_tone_sweep", where, "command.log",
                  f"trim_code = 3\nim3_slope = 2.94\niip3_m45_dbm = {iip3}\n")
        text = f"trim_code = 6\nim3_slope = 2.97\niip3_m45_dbm = {iip3 - 1}\n"
        if where == "tt" or quad_at_ss_cold:
            text += "quad_min_m45_ua = 0.85\n"
        write_log(quad, "two_tone_quad", where, "command.log", text)
    return [sweep, quad]


def test_two_tone_table(tmp_path):
    header, rows = table_rows(run_script("table", *two_tone_folders(tmp_path)))
    assert header == ["figure", "ss_cold", "tt"]
    assert rows["two_tone_sweep.iip3_m45_dbm"] == ["-17.1", "-15.1"]
    assert rows["two_tone_quad.iip3_m45_dbm"] == ["-18.1", "-16.1"]
    assert rows["two_tone_quad.quad_min_m45_ua"] == ["0.85", "0.85"]


def test_two_tone_table_fails_on_a_missing_quad_figure(tmp_path):
    result = run_script("table", *two_tone_folders(tmp_path, quad_at_ss_cold=False))
    assert result.returncode == 1
    assert result.stdout == ""
    assert "two_tone_quad at ss_cold printed no quad_min_m45_ua" in result.stderr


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


def noise_folders(folder, design=4.1812, noiseless=4.1803):
    runs = []
    for label, value in (("design", design), ("noiseless", noiseless)):
        run = folder / label
        write_log(run, "noise", "tt", "command.log",
                  f"trim_code = 3\nnf_db = {value}\nnf_total_est_db = 7.2\n")
        runs.append(f"{label}={run}")
    return runs


def test_compare(tmp_path):
    result = run_script("compare", "tt", "noise.nf_db", *noise_folders(tmp_path))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "noise.nf_db at tt"
    assert [line.split()[0] for line in lines[1:]] == ["design", "noiseless", "design"]
    assert [float(line.split()[-1]) for line in lines[1:]] == pytest.approx([4.1812, 4.1803,
                                                                             0.0009])


def test_compare_negative_difference(tmp_path):
    runs = noise_folders(tmp_path, design=4.0, noiseless=4.25)
    result = run_script("compare", "tt", "noise.nf_db", *runs)
    assert float(result.stdout.splitlines()[-1].split()[-1]) == pytest.approx(-0.25)


@pytest.mark.parametrize("where, name, message", [
    ("ff_hot", "noise.nf_db", "no run of noise at ff_hot"),
    ("tt", "cg.cg_db", "no run of cg"),
    ("tt", "noise.nf_rf_db", "no figure nf_rf_db"),
    ("tt", "nf_db", "not BENCH.FIGURE"),
])
def test_compare_fails(tmp_path, where, name, message):
    result = run_script("compare", where, name, *noise_folders(tmp_path))
    assert result.returncode == 1
    assert result.stdout == ""
    assert message in result.stderr


def test_compare_needs_labels(tmp_path):
    runs = noise_folders(tmp_path)
    result = run_script("compare", "tt", "noise.nf_db", runs[0], runs[1].partition("=")[2])
    assert result.returncode == 1
    assert "LABEL=RUN" in result.stderr


def test_compare_fails_on_a_garbled_figure(tmp_path):
    runs = noise_folders(tmp_path)
    write_log(tmp_path / "noiseless", "noise", "tt", "command.log", "nf_db = 4.1x\n")
    result = run_script("compare", "tt", "noise.nf_db", *runs)
    assert result.returncode == 1
    assert result.stdout == ""


@pytest.mark.parametrize("arguments", [(), ("table",), ("samples", "run", "idd"), ("sum", "x"),
                                       ("compare", "tt", "noise.nf_db", "a=run")])
def test_usage(arguments):
    result = run_script(*arguments)
    assert result.returncode == 2
    assert "Usage" in result.stderr


# TIMES

def timed_run(folder, bench, where, start, seconds, log="post.log", text="x = 1\n"):
    """A run folder whose deck was written at start and its last log seconds later."""
    run = folder / "spec" / bench / where
    run.mkdir(parents=True, exist_ok=True)
    for name, stamp, body in (("deck.sp", start, "x\n"), ("run.log", start + seconds / 2, "x\n"),
                              (log, start + seconds, text)):
        (run / name).write_text(body)
        os.utime(run / name, (stamp, stamp))


def test_times_table(tmp_path):
    timed_run(tmp_path, "cg", "tt", 1000.0, 300.0, "command.log", "cg_db = 20\ncpu_s = 250.4\n")
    timed_run(tmp_path, "cg", "ff_hot", 5000.0, 120.0, "command.log", "cpu_s = 99.6\n")
    timed_run(tmp_path, "idd", "tt_sample_1", 2000.0, 90.0)
    timed_run(tmp_path, "idd", "tt_sample_2", 2100.0, 110.0)
    timed_run(tmp_path, "idd", "ss_hot", 100.0, 70.0)
    result = run_script("times", str(tmp_path))
    header, rows = table_rows(result)
    assert header == ["bench", "tt", "ss_hot", "ff_hot", "total", "seconds"]

    # A command bench's printed CPU time stands over its wall time, samples of
    # a corner add up, the longest bench comes first, and a bench that did not
    # run at a corner shows a dash.
    assert list(rows) == ["cg", "idd", "all"]
    assert rows["cg"] == ["250", "-", "100", "350", "cpu"]
    assert rows["idd"] == ["200 (2 runs)", "70", "-", "270", "wall"]
    assert rows["all"] == ["620"]
    assert "cpu_s" in result.stdout.split("\n\n")[1]


def test_times_orders_by_total(tmp_path):
    timed_run(tmp_path, "cg", "tt", 1000.0, 10.0)
    timed_run(tmp_path, "pd", "tt", 1000.0, 30.0)
    _, rows = table_rows(run_script("times", str(tmp_path)))
    assert list(rows) == ["pd", "cg", "all"]


def test_times_reads_nested_files(tmp_path):
    timed_run(tmp_path, "model", "tt", 1000.0, 60.0)
    late = tmp_path / "spec" / "model" / "tt" / "sub" / "wave"
    late.parent.mkdir()
    late.write_text("x\n")
    os.utime(late, (1500.0, 1500.0))
    assert runs.bench_seconds(tmp_path) == {"model": {"tt": (1, 500.0, "wall")}}


@pytest.mark.parametrize("make", ["nothing", "empty_spec", "one_file", "garbled_cpu"])
def test_times_fail(tmp_path, make):
    if make != "nothing":
        (tmp_path / "spec").mkdir()
    if make == "one_file":
        run = tmp_path / "spec" / "cg" / "tt"
        run.mkdir(parents=True)
        (run / "command.log.cmd").write_text("x\n")
    if make == "garbled_cpu":
        timed_run(tmp_path, "cg", "tt", 1000.0, 10.0, "command.log", "cpu_s = fast\n")
    result = run_script("times", str(tmp_path))
    assert result.returncode == 1
    assert result.stdout == ""
    assert "runs.py:" in result.stderr
