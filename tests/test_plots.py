import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

import plots
from meas import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SWEEPS = ROOT / "tests" / "cases" / "plots"
EXTRACTED_CELLS = "* The cells of bench s11\n* rxfe_core, extracted by Magic\n.subckt rxfe_core a b\n"
SCHEMATIC_CELLS = "* The cells of bench s11\n* rxfe_core\n.subckt rxfe_core a b\n"
CODES = {"tt": 3, "ss_hot": 1, "ss_cold": 2, "ff_hot": 6, "ff_cold": 6}
TANK_L = 6.8e-9
TANK_R = 1.0e3


def write_wrdata(path, columns):
    rows = np.column_stack(columns)
    path.write_text("".join("".join(f"{value: .8e} " for value in row) + "\n" for row in rows))


def write_run(folder, bench, corner, log, cells=EXTRACTED_CELLS):
    run = folder / "spec" / bench / corner
    run.mkdir(parents=True, exist_ok=True)
    (run / "cells.spice").write_text(cells)
    (run / "post.log").write_text(log)
    return run


def tank(freq, resonance):
    omega = 2 * np.pi * freq
    capacitance = 1 / ((2 * np.pi * resonance) ** 2 * TANK_L)
    return 1 / (1 / TANK_R + 1 / (1j * omega * TANK_L) + 1j * omega * capacitance)


def bench_folder(folder):
    """s11, trim and enable runs at the five corners, in the layout that signoff sim leaves."""
    band = np.linspace(2.40e9, 2.48e9, 41)
    sweep = np.linspace(2.0e9, 3.0e9, 501)
    time = np.linspace(0, 3.1e-6, 3101)
    for offset, corner in enumerate(plots.CORNERS):
        code = CODES[corner]
        run = write_run(folder, "s11", corner, "s11_max_db = -11\n")
        for each in range(8):
            reflection = 10 ** ((-10 - each) / 20) * np.exp(2j * np.pi * (band - band[0]) / 80e6)
            write_wrdata(run / f"s11_code{each}", [band, reflection.real, reflection.imag])

        run = write_run(folder, "trim", corner, f"trim_code = {code}\n")
        for each in range(8):
            impedance = tank(sweep, 2.44e9 + (each - code) * 0.05e9 - offset * 1e6)
            write_wrdata(run / f"tank_code{each}", [sweep, impedance.real, impedance.imag])

        run = write_run(folder, "enable", corner, "settle_us = 1.1\n")
        current = np.where(time > 100e-9, 2e-3 * (1 - np.exp(-(time - 100e-9) / 0.3e-6)), 0.2e-6)
        write_wrdata(run / "supply", [time, current, time, np.full_like(time, 0.5)])
    (folder / plots.COMMIT_FILE).write_text("abc1234\n")
    return folder


def run_plots(*arguments):
    return subprocess.run([sys.executable, "benches/plots.py", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)


# RUN FOLDERS

@pytest.mark.parametrize("cells, netlist", [(EXTRACTED_CELLS, "extracted"),
                                            (SCHEMATIC_CELLS, "schematic")])
def test_core_netlist(tmp_path, cells, netlist):
    run = write_run(tmp_path, "s11", "tt", "", cells)
    assert plots.core_netlist(run) == netlist


def test_core_netlist_without_core(tmp_path):
    run = write_run(tmp_path, "s11", "tt", "", "* The cells of bench s11\n* rxfe_bias\n")
    with pytest.raises(MeasureError, match="no rxfe_core"):
        plots.core_netlist(run)


def test_core_netlist_without_cells(tmp_path):
    with pytest.raises(MeasureError, match="cells.spice"):
        plots.core_netlist(tmp_path)


def test_netlist_words():
    assert plots.netlist_words(["extracted"] * 5) == "rxfe_core extracted from its layout"
    assert plots.netlist_words(["schematic", "extracted"]) == (
        "rxfe_core extracted from its layout and rxfe_core as its schematic")
    with pytest.raises(MeasureError):
        plots.netlist_words([])


def test_trimmed_codes(tmp_path):
    for corner, code in CODES.items():
        write_run(tmp_path, "trim", corner, f"res_error_pct = 1.1\ntrim_code = {code}\n")
    assert plots.trimmed_codes(tmp_path, plots.CORNERS) == CODES


def test_trimmed_codes_missing_corner(tmp_path):
    write_run(tmp_path, "trim", "tt", "trim_code = 3\n")
    with pytest.raises(MeasureError, match="trim at ss_cold"):
        plots.trimmed_codes(tmp_path, ("tt", "ss_cold"))


@pytest.mark.parametrize("code", ["2.5", "8", "-1"])
def test_trimmed_codes_bad_code(tmp_path, code):
    write_run(tmp_path, "trim", "tt", f"trim_code = {code}\n")
    with pytest.raises(MeasureError, match="code"):
        plots.trimmed_codes(tmp_path, ("tt",))


def test_bench_run_missing(tmp_path):
    with pytest.raises(MeasureError, match="no run of enable at ff_hot"):
        plots.bench_run(tmp_path, "enable", "ff_hot")


# TRACES

def test_s11_trace_known_level(tmp_path):
    # |S11| = 0.25 is -12.04 dB, and the points outside the band are left out.
    freq = np.linspace(2.30e9, 2.60e9, 31)
    reflection = 0.25 * np.exp(1j * np.linspace(0, 3, freq.size))
    write_wrdata(tmp_path / "s11_code5", [freq, reflection.real, reflection.imag])
    band, s11_db = plots.s11_trace(tmp_path, 5)
    assert band[0] == pytest.approx(2.40e9) and band[-1] == pytest.approx(2.48e9)
    assert band.size == 9
    assert s11_db == pytest.approx(np.full(9, 20 * math.log10(0.25)), abs=1e-6)
    assert s11_db[0] == pytest.approx(-12.041, abs=1e-3)


def test_s11_trace_short_sweep(tmp_path):
    freq = np.linspace(2.40e9, 2.46e9, 31)
    write_wrdata(tmp_path / "s11_code0", [freq, 0.1 + 0 * freq, 0 * freq])
    with pytest.raises(MeasureError, match="band"):
        plots.s11_trace(tmp_path, 0)


def test_s11_trace_garbled(tmp_path):
    freq = np.linspace(2.40e9, 2.48e9, 41)
    write_wrdata(tmp_path / "s11_code0", [freq, 0.1 + 0 * freq])
    with pytest.raises(MeasureError, match="columns"):
        plots.s11_trace(tmp_path, 0)


def test_s11_trace_missing(tmp_path):
    with pytest.raises(MeasureError, match="s11_code4"):
        plots.s11_trace(tmp_path, 4)


def test_enable_trace_from_the_edge(tmp_path):
    time = np.linspace(0, 1e-6, 101)
    current = np.where(time >= 300e-9, 2e-3, 1e-6)
    write_wrdata(tmp_path / "supply", [time, current, time, 0 * time])
    after, supply = plots.enable_trace(tmp_path)
    assert after[0] == pytest.approx(-100e-9)
    assert after[-1] == pytest.approx(0.9e-6)
    assert np.interp(150e-9, after, supply) == pytest.approx(1e-6)
    assert np.interp(250e-9, after, supply) == pytest.approx(2e-3)


def test_enable_trace_without_the_edge(tmp_path):
    time = np.linspace(0, 50e-9, 51)
    write_wrdata(tmp_path / "supply", [time, time, time, time])
    with pytest.raises(MeasureError, match="edge"):
        plots.enable_trace(tmp_path)


def test_enable_trace_garbled(tmp_path):
    (tmp_path / "supply").write_text("0 1e-3 0\n1e-9 1e-3 1e-9\n")
    with pytest.raises(MeasureError, match="columns"):
        plots.enable_trace(tmp_path)


# SWEEP FILES

def test_gain_if_sorted_on_frequency():
    data = plots.gain_if(SWEEPS)
    assert list(data["if_mhz"]) == [0.5, 2, 10, 20]
    assert list(data["cg_db"]) == [17.2, 18.1, 18.0, 17.6]
    assert data["netlist"] == ["extracted"] * 4


@pytest.mark.parametrize("corner, gain, iip3", [("tt", 18, -15), ("ss_cold", 16, -17)])
def test_two_tone_files(corner, gain, iip3):
    data = plots.two_tone(SWEEPS)[corner]
    assert list(data["level_dbm"]) == [-60, -55, -50, -45, -40]
    assert data["fundamental_dbm"] - data["level_dbm"] == pytest.approx(np.full(5, gain))
    assert list(data["iip3_dbm"]) == [iip3] * 5
    assert plots.im3_slope(data["level_dbm"], data["im3_dbm"]) == pytest.approx(3.0)
    assert plots.im3_slope(data["level_dbm"], data["fundamental_dbm"]) == pytest.approx(1.0)


def test_im3_slope_sign():
    assert plots.im3_slope([-50, -40], [-80, -110]) == pytest.approx(-3.0)
    with pytest.raises(MeasureError):
        plots.im3_slope([-50], [-80])


def test_sweep_missing_names_file_and_target(tmp_path):
    with pytest.raises(MeasureError, match=r"gain_if.csv is missing, run make gain-if"):
        plots.gain_if(tmp_path)
    shutil.copy(SWEEPS / "two_tone_tt.csv", tmp_path)
    with pytest.raises(MeasureError,
                       match=r"two_tone_ss_cold.csv is missing, run make two-tone-sweep"):
        plots.two_tone(tmp_path)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("if_mhz,cg_db,netlist\n2,18.1,extracted\n", "1 rows"),
    ("if_mhz,gain,netlist\n2,18.1,extracted\n10,18.0,extracted\n", "no column cg_db"),
    ("if_mhz,cg_db\n2,18.1\n10,18.0\n", "no column netlist"),
    ("if_mhz,cg_db,netlist\n2,18.1,extracted\n10,high,extracted\n", "not a number"),
    ("if_mhz,cg_db,netlist\n2,18.1,extracted\n10,nan,extracted\n", "NaN"),
    ("if_mhz,cg_db,netlist\n2,18.1,extracted\n10,18.0\n", "2 cells"),
    ("if_mhz,cg_db,netlist\n2,18.1,extracted\n2,18.0,extracted\n", "repeats"),
    ("if_mhz,cg_db,netlist\n0,18.1,extracted\n2,18.0,extracted\n", "positive"),
])
def test_gain_if_garbled(tmp_path, text, message):
    (tmp_path / "gain_if.csv").write_text(text)
    with pytest.raises(MeasureError, match=message):
        plots.gain_if(tmp_path)


def test_two_tone_garbled(tmp_path):
    shutil.copy(SWEEPS / "two_tone_tt.csv", tmp_path)
    (tmp_path / "two_tone_ss_cold.csv").write_text(
        "level_dbm,fundamental_dbm,im3_dbm\n-60,-44,-130\n-55,-39,-115\n")
    with pytest.raises(MeasureError, match="no column iip3_dbm"):
        plots.two_tone(tmp_path)


# WHOLE SCRIPT

def check_png(path):
    assert path.stat().st_size < 60_000
    with Image.open(path) as image:
        assert image.size == (640, 420)


def test_every_plot(tmp_path):
    run = bench_folder(tmp_path / "run")
    out = tmp_path / "plots"
    done = run_plots("--run", run, "--sweeps", SWEEPS, "--out", out)
    assert done.returncode == 0, done.stderr
    names = sorted(path.name for path in out.iterdir())
    assert names == ["enable.png", "gain_if.png", "s11.png", "trim.png", "two_tone.png"]
    for name in names:
        check_png(out / name)


def test_missing_sweeps_fail_after_the_bench_plots(tmp_path):
    run = bench_folder(tmp_path / "run")
    out = tmp_path / "plots"
    done = run_plots("--run", run, "--sweeps", tmp_path / "sweeps", "--out", out)
    assert done.returncode == 1
    assert "gain_if.csv is missing, run make gain-if first" in done.stderr
    assert "two_tone_tt.csv is missing, run make two-tone-sweep first" in done.stderr
    assert sorted(path.name for path in out.iterdir()) == ["enable.png", "s11.png", "trim.png"]


def test_missing_run_folder(tmp_path):
    done = run_plots("s11", "--run", tmp_path / "none", "--out", tmp_path / "plots")
    assert done.returncode == 1
    assert "no such run folder" in done.stderr
    assert not (tmp_path / "plots").exists()


def test_missing_corner_fails(tmp_path):
    run = bench_folder(tmp_path / "run")
    shutil.rmtree(run / "spec" / "trim" / "ff_cold")
    done = run_plots("trim", "--run", run, "--out", tmp_path / "plots")
    assert done.returncode == 1
    assert "no run of trim at ff_cold" in done.stderr
    assert not (tmp_path / "plots" / "trim.png").exists()


def test_bench_plots_name_their_commit(tmp_path):
    run = bench_folder(tmp_path / "run")
    assert plots.run_commit(str(run)) == "commit abc1234"
    (run / plots.COMMIT_FILE).unlink()
    done = run_plots("trim", "--run", run, "--out", tmp_path / "plots")
    assert done.returncode == 1
    assert "name no commit" in done.stderr


def test_unknown_plot(tmp_path):
    done = run_plots("noise", "--run", tmp_path, "--out", tmp_path / "plots")
    assert done.returncode == 2
    assert "no plot noise" in done.stderr


def test_benches_need_signoff(tmp_path, monkeypatch):
    monkeypatch.setattr(plots.shutil, "which", lambda name: None)
    with pytest.raises(MeasureError, match="signoff is not installed"):
        plots.run_benches(str(tmp_path / "run"))
