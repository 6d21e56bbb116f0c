import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import meas
import stages
from meas import MeasureError
from test_conversion import TYPICAL_TANKS, figures, install_ngspice, write_tanks
from test_two_tone import cubic_a3

ROOT = Path(__file__).resolve().parent.parent
RF = (2.462e9, 2.452e9)

# Each stage is a cubic of the incident tones with its own gain and intercept:
# (name, a1, intercept in dBm)
CUBICS = {"stage_g1": (2.4, 3.0), "stage_g34": (6.6, -5.5), "stage_id34": (0.057, -12.5),
          "stage_quad_p": (0.019, -16.0), "stage_if": (13.0, -15.0)}


# STAGE FIGURES

def compressed_gain(a1, iip3, level_dbm):
    """Fundamental over input amplitude of a1 x + a3 x^3 with two equal tones."""
    return a1 + 2.25 * cubic_a3(a1, iip3, -1) * meas.dbm_to_amplitude(level_dbm) ** 2


def two_tone(level_dbm, a1, iip3, freqs, step):
    time = np.arange(0, 600e-9 + 1e-15, step)
    amplitude = meas.dbm_to_amplitude(level_dbm)
    second = 2 * freqs[0] - freqs[1]
    x = amplitude * (np.cos(2 * np.pi * freqs[0] * time) + np.cos(2 * np.pi * second * time + 0.7))
    return time, a1 * x + cubic_a3(a1, iip3, -1) * x ** 3


def test_voltage_stage():
    time, y = two_tone(-45.0, 2.4, 3.0, (20e6, 10e6), 20e-12)
    gain, product, intercept = stages.stage_figures(time, y, "V", (20e6, 10e6))
    assert gain == pytest.approx(20 * math.log10(2.4), abs=0.01)
    assert intercept == pytest.approx(3.0, abs=0.05)

    # the product relative to the fundamental is twice the distance to the intercept
    assert product == pytest.approx(2 * (-45.0 - intercept), abs=1e-6)


def test_current_stage_is_in_millisiemens():
    time, y = two_tone(-40.0, 0.019, -16.0, (20e6, 10e6), 20e-12)
    gain, _, intercept = stages.stage_figures(time, y, "A", (20e6, 10e6), level_dbm=-40.0)
    assert gain == pytest.approx(compressed_gain(0.019, -16.0, -40.0) * 1e3, rel=1e-3)
    assert intercept == pytest.approx(-16.0, abs=0.1)


def test_rf_stage():
    time, y = two_tone(-45.0, 6.6, -5.5, RF, 5e-12)
    gain, _, intercept = stages.stage_figures(time, y, "V", RF)
    assert gain == pytest.approx(20 * math.log10(6.6), abs=0.02)
    assert intercept == pytest.approx(-5.5, abs=0.05)


def test_unknown_kind():
    time, y = two_tone(-45.0, 2.4, 3.0, (20e6, 10e6), 20e-12)
    with pytest.raises(MeasureError, match="kind"):
        stages.stage_figures(time, y, "W", (20e6, 10e6))


def test_garbled_record():
    time, y = two_tone(-45.0, 2.4, 3.0, (20e6, 10e6), 20e-12)
    y[100] = np.nan
    with pytest.raises(MeasureError):
        stages.stage_figures(time, y, "V", (20e6, 10e6))


# BENCH

# The record of each stage is its cubic of the two tones at the input: the
# harness source (rf_amp, an EMF) and the Norton current of irf2.
FAKE_STAGES = """
import numpy as np

TANKS = {tanks!r}
CUBICS = {cubics!r}
LO_FREQ = 2.442e9

if name == "trim":
    for each in os.listdir(TANKS):
        shutil.copy(os.path.join(TANKS, each), each)
elif name == "stages":
    first = float(params["rf_amp"]) / 2
    match = re.search(r"^irf2 0 rf_in dc 0 sin\\(0 (\\S+) (\\S+)\\)$", deck, re.M)
    second = float(match.group(1)) * 50 / 2
    freqs = float(params["rf_freq"]), float(match.group(2))
    time = np.arange(0, 600e-9 + 1e-15, 5e-12)
    for output, (a1, a3) in CUBICS.items():
        shift = LO_FREQ if output == "stage_if" else 0.0
        x = (first * np.cos(2 * np.pi * (freqs[0] - shift) * time)
             + second * np.cos(2 * np.pi * (freqs[1] - shift) * time))
        if int(params["code"]) != 3:
            x = x / 4
        np.savetxt(output, np.column_stack([time, a1 * x + a3 * x ** 3]), fmt="% .10e")
"""


def run_stages_script(tmp_path, arguments=(), extra=""):
    cubics = {output: (a1, cubic_a3(a1, iip3, -1)) for output, (a1, iip3) in CUBICS.items()}
    canned = tmp_path / "tanks"
    canned.mkdir(exist_ok=True)
    write_tanks(canned, TYPICAL_TANKS)
    bin_folder = install_ngspice(tmp_path / "bin", FAKE_STAGES.format(
        tanks=str(canned), cubics=cubics) + extra)
    run = tmp_path / "run"
    run.mkdir(exist_ok=True)
    header, netlist = tmp_path / "corner.sp", tmp_path / "cells.sp"
    header.write_text("* corner\n")
    netlist.write_text("* cells\n")
    env = dict(os.environ, PATH=str(bin_folder), SIGNOFF_DIR=str(run),
               SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
               OPENBLAS_NUM_THREADS="1")
    result = subprocess.run([sys.executable, "benches/stages.py", *arguments], cwd=ROOT,
                            env=env, capture_output=True, text=True)
    return result, run


@pytest.mark.parametrize("level", [None, -40.0])
def test_bench_figures(tmp_path, level):
    arguments = () if level is None else (f"{level:g}",)
    result, run = run_stages_script(tmp_path, arguments)
    values = figures(result)
    level = -45.0 if level is None else level
    assert values["trim_code"] == 3
    assert values["level_dbm"] == level
    for name, output, _, kind, _ in stages.STAGES:
        a1, iip3 = CUBICS[output]
        assert values[f"{name}_iip3_dbm"] == pytest.approx(iip3, abs=0.1), name
        gain = compressed_gain(a1, iip3, level)
        if kind == "V":
            assert values[f"{name}_gain_db"] == pytest.approx(20 * math.log10(gain), abs=0.01)
        else:
            assert values[f"{name}_gm_ms"] == pytest.approx(gain * 1e3, rel=2e-3)

    deck = (run / "stages.sp").read_text()
    emf = 2 * meas.dbm_to_amplitude(level)
    assert f" rf_amp={emf:.6g} rf_freq=2.462e+09 " in deck
    assert f"irf2 0 rf_in dc 0 sin(0 {emf / 50:.6g} 2.472e+09)" in deck


@pytest.mark.parametrize("extra", [
    'if name == "stages":\n    sys.exit(2)\n',
    'if name == "stages":\n    os.remove("stage_quad_p")\n',
    'if name == "stages":\n    open("stage_g34", "w").write(" 0.0 1.0 2.0\\n")\n',
])
def test_bench_fails(tmp_path, extra):
    result, _ = run_stages_script(tmp_path, extra=extra)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("stages.py: ")


def test_bad_level(tmp_path):
    result, _ = run_stages_script(tmp_path, ("loud",))
    assert result.returncode == 1
    assert result.stdout == ""


# TABLE

def write_run(folder, corner, values):
    run = folder / "spec" / "stages" / corner
    run.mkdir(parents=True)
    (run / "command.log").write_text("".join(f"{name} = {value:g}\n"
                                             for name, value in values.items()))


def stage_values(offset):
    values = {"trim_code": 4, "level_dbm": -45}
    for index, (name, _, _, kind, _) in enumerate(stages.STAGES):
        values[stages.gain_name(name, kind)] = 10 + index + offset
        values[f"{name}_im3_dbc"] = -90 + 8 * index
        values[f"{name}_iip3_dbm"] = 0.5 - 4 * index - offset
    return values


def test_table(tmp_path, capsys):
    write_run(tmp_path, "ss_cold", stage_values(3))
    write_run(tmp_path, "tt", stage_values(0))
    assert stages.table(str(tmp_path)) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "tt (trim code 4, -45 dBm a tone)"
    cold = lines.index("ss_cold (trim code 4, -45 dBm a tone)")
    rows = {line[:40].strip(): line[40:].split() for line in lines[cold + 2:]}
    assert rows["IF, differential"] == ["17.00", "dB", "+3.00", "dB", "-58.0", "dBc",
                                        "-18.5", "dBm"]

    # a current's change from tt is the ratio of its transconductances in dB
    assert rows["M3, M4 drain current, differential"][:4] == ["15.00", "mS", "+1.94", "dB"]


def test_table_without_tt(tmp_path, capsys):
    write_run(tmp_path, "ff_hot", stage_values(-2))
    stages.table(str(tmp_path))
    lines = capsys.readouterr().out.splitlines()
    assert lines[2][40:].split()[:3] == ["8.00", "dB", "-"]


def test_table_current_not_positive(tmp_path):
    values = stage_values(0)
    values["id34_gm_ms"] = 0
    write_run(tmp_path, "tt", values)
    write_run(tmp_path, "ff_hot", stage_values(-2))
    with pytest.raises(MeasureError, match="id34"):
        stages.table(str(tmp_path))


def test_table_missing_figure(tmp_path):
    values = stage_values(0)
    del values["g34_im3_dbc"]
    write_run(tmp_path, "tt", values)
    with pytest.raises(MeasureError, match="g34_im3_dbc"):
        stages.table(str(tmp_path))


def test_table_no_stages_runs(tmp_path):
    run = tmp_path / "spec" / "idd" / "tt"
    run.mkdir(parents=True)
    (run / "post.log").write_text("idd_ma = 2\n")
    with pytest.raises(MeasureError, match="stages"):
        stages.table(str(tmp_path))
