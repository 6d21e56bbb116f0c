import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

import conversion
import meas
import sweeps
from meas import MeasureError
from test_conversion import ROOT, install_ngspice, write_tanks, write_wrdata
from test_two_tone import cubic_a3

TYPICAL_TANKS = [2.62, 2.56, 2.50, 2.46, 2.40, 2.35, 2.30, 2.26]
EXTRACTED = "* rxfe_core, extracted by Magic\n.subckt rxfe_core a b\n.ends\n"
SCHEMATIC = ".subckt rxfe_trim_pull a b\n.ends\n.subckt rxfe_core a b\nxm7 a b\n.ends\n"


# NETLIST AND DECKS

@pytest.mark.parametrize("text, kind", [(EXTRACTED, "extracted"), (SCHEMATIC, "schematic"),
                                        (SCHEMATIC.upper(), "schematic")])
def test_netlist_kind(tmp_path, text, kind):
    (tmp_path / "cells.spice").write_text(text)
    assert sweeps.netlist_kind(tmp_path / "cells.spice") == kind


@pytest.mark.parametrize("text", ["", "* rxfe_core, extracted by Magic\n.subckt rxfe_bias a\n"])
def test_netlist_kind_needs_the_core(tmp_path, text):
    (tmp_path / "cells.spice").write_text(text)
    with pytest.raises(MeasureError, match="rxfe_core"):
        sweeps.netlist_kind(tmp_path / "cells.spice")


def test_netlist_kind_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        sweeps.netlist_kind(tmp_path / "absent.spice")


DECK = ("title\n.param code=4\n.control\nset num_threads=1\nsave v(if_p) v(if_n)\n"
        "tran 5p 600n 0 5p\nlet vif = v(if_p) - v(if_n)\nwrdata if_wave vif\n.endc\n.end\n")


def test_quad_probes():
    lines = sweeps.with_quad_probes(DECK).splitlines()
    probe = "@m.xdut.xfrontend.xcore.xm9.msky130_fd_pr__pfet_01v8_lvt[id]"
    assert lines[4].startswith("save v(if_p) v(if_n) ") and probe in lines[4]
    assert f"let m9 = {probe}" in lines
    assert lines[-3:] == ["wrdata quad m7 m8 m9 m10", ".endc", ".end"]
    assert lines.index("tran 5p 600n 0 5p") < lines.index("wrdata quad m7 m8 m9 m10")


@pytest.mark.parametrize("deck", [DECK.replace("save v(if_p) v(if_n)\n", ""),
                                  DECK.replace(".endc\n", "")])
def test_quad_probes_need_save_and_endc(deck):
    with pytest.raises(MeasureError):
        sweeps.with_quad_probes(deck)


@pytest.mark.parametrize("freq, window", [(20e6, 500e-9), (2e6, 500e-9), (0.5e6, 2e-6),
                                          (5e6, 600e-9), (15e6, 8 / 15e6), (1e6, 1e-6)])
def test_sweep_window(freq, window):
    start, stop = conversion.gain_window(freq, sweeps.SHORTEST_WINDOW)
    assert start == conversion.WINDOW[0]
    assert stop - start == pytest.approx(window, rel=1e-12)
    assert (stop - start) * freq == pytest.approx(round(window * freq), abs=1e-9)


@pytest.mark.parametrize("freq", [0.0, -2e6, math.nan, math.inf])
def test_sweep_window_fails(freq):
    with pytest.raises(MeasureError):
        conversion.gain_window(freq, sweeps.SHORTEST_WINDOW)


# FIGURES

def test_amplitude_to_dbm():
    assert sweeps.amplitude_to_dbm(math.sqrt(0.1)) == pytest.approx(0.0, abs=1e-9)
    assert sweeps.amplitude_to_dbm(meas.dbm_to_amplitude(-45.0)) == pytest.approx(-45.0)
    assert sweeps.amplitude_to_dbm(2.0) - sweeps.amplitude_to_dbm(1.0) == pytest.approx(
        6.0206, abs=1e-4)
    assert sweeps.amplitude_to_dbm(1.0, r=100.0) == pytest.approx(
        sweeps.amplitude_to_dbm(1.0) - 3.0103, abs=1e-4)


@pytest.mark.parametrize("amplitude", [0.0, -1e-3, math.nan, None, "a"])
def test_amplitude_to_dbm_fails(amplitude):
    with pytest.raises(MeasureError):
        sweeps.amplitude_to_dbm(amplitude)


def test_conversion_gain():
    time = np.arange(0, 600e-9 + 1e-15, 20e-12)
    incident = meas.dbm_to_amplitude(-40.0)
    wave = 10 * incident * np.cos(2 * np.pi * 20e6 * time + 0.3) + 0.05
    assert sweeps.conversion_gain(time, wave, 20e6, -40.0, 100e-9, 600e-9) == pytest.approx(
        20.0, abs=1e-3)


@pytest.mark.parametrize("gradient", [3.0, 1.0, -3.0])
def test_slope(gradient):
    x = np.array([-55.0, -50.0, -45.0, -40.0])
    assert sweeps.slope(x, gradient * x + 7.0) == pytest.approx(gradient, abs=1e-9)
    assert sweeps.slope(x[::-1], (gradient * x + 7.0)[::-1]) == pytest.approx(gradient, abs=1e-9)


@pytest.mark.parametrize("x, y", [([-50.0], [1.0]), ([-50.0, -50.0], [1.0, 2.0]),
                                  ([-50.0, -45.0], [1.0, math.nan]), ([-50.0, -45.0], [1.0]),
                                  ([-50.0, "a"], [1.0, 2.0])])
def test_slope_fails(x, y):
    with pytest.raises(MeasureError):
        sweeps.slope(x, y)


LEVELS = [-50.0, -40.0, -30.0, -27.0, -24.0, -21.0]


@pytest.mark.parametrize("gains, point", [
    ([20.0, 20.0, 19.8, 19.5, 18.5, 17.0], -25.5),
    ([20.0, 20.4, 20.6, 18.6, 17.0, 16.0], -27.6),     # expansion first
    ([20.0, 19.0, 19.5, 18.0, 17.0, 16.0], -40.0),     # the first crossing counts
    ([21.0, 20.5, 20.0, 19.0, 18.0, 17.0], -30.0),
])
def test_compression_point(gains, point):
    assert sweeps.compression_point(LEVELS, gains, gains[0]) == pytest.approx(point, abs=1e-9)


@pytest.mark.parametrize("levels, gains", [
    (LEVELS, [20.0, 20.0, 19.8, 19.5, 19.2, 19.1]),
    (LEVELS, [18.0, 20.0, 19.8, 19.5, 19.2, 19.1]),
    (LEVELS[::-1], [20.0, 20.0, 19.8, 19.5, 18.5, 17.0]),
    (LEVELS, [20.0, 20.0, math.nan, 19.5, 18.5, 17.0]),
    (LEVELS[:1], [20.0]),
])
def test_compression_point_fails(levels, gains):
    with pytest.raises(MeasureError):
        sweeps.compression_point(levels, gains, 20.0)


QUAD_TIME = np.linspace(0, 600e-9, 3001)


def dipping(depth, at):
    """100 uA with a dip to depth at time at."""
    return 100e-6 - (100e-6 - depth) * np.exp(-((QUAD_TIME - at) / 1e-9) ** 2)


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_current_either_order(order):
    currents = dict(list({"m7": dipping(3e-6, 300e-9), "m8": dipping(1e-6, 400e-9)}.items())[::order])
    assert sweeps.lowest_current(QUAD_TIME, currents, 100e-9, 600e-9) == ("m8", pytest.approx(
        1e-6, rel=1e-3))
    currents = {"m7": dipping(1e-6, 300e-9), "m8": dipping(3e-6, 400e-9)}
    assert sweeps.lowest_current(QUAD_TIME, currents, 100e-9, 600e-9)[0] == "m7"


def test_lowest_current_keeps_to_the_window():
    currents = {"m7": dipping(-5e-6, 50e-9), "m8": dipping(2e-6, 400e-9)}
    name, value = sweeps.lowest_current(QUAD_TIME, currents, 100e-9, 600e-9)
    assert name == "m8" and value == pytest.approx(2e-6, rel=1e-3)


@pytest.mark.parametrize("currents", [{}, {"m7": QUAD_TIME[:-1]},
                                      {"m7": np.full(QUAD_TIME.size, np.nan)}])
def test_lowest_current_fails(currents):
    with pytest.raises(MeasureError):
        sweeps.lowest_current(QUAD_TIME, currents, 100e-9, 600e-9)


def test_quad_sides():
    currents = {"m7": np.array([1.0, 2.0]), "m8": np.array([3.0, 0.5]),
                "m9": np.array([0.0, 4.0]), "m10": np.array([0.25, 0.0])}
    sides = sweeps.quad_sides(currents)
    assert sides["qs_p"] == pytest.approx([4.0, 2.5])
    assert sides["qs_n"] == pytest.approx([0.25, 4.0])
    del currents["m10"]
    with pytest.raises(MeasureError, match="m10"):
        sweeps.quad_sides(currents)


def test_read_quad(tmp_path):
    columns = []
    for index in range(4):
        columns += [QUAD_TIME, np.full(QUAD_TIME.size, (index + 1) * 1e-6)]
    write_wrdata(tmp_path / "quad", columns)
    time, currents = sweeps.read_quad(tmp_path / "quad")
    assert time == pytest.approx(QUAD_TIME, rel=1e-8, abs=1e-20)
    assert [currents[name][0] for name in sweeps.QUAD] == pytest.approx([1e-6, 2e-6, 3e-6, 4e-6])

    columns[4] = QUAD_TIME + 1e-12
    write_wrdata(tmp_path / "quad", columns)
    with pytest.raises(MeasureError, match="time"):
        sweeps.read_quad(tmp_path / "quad")
    write_wrdata(tmp_path / "quad", columns[:6])
    with pytest.raises(MeasureError, match="columns"):
        sweeps.read_quad(tmp_path / "quad")


def test_noise_figures():
    freq = np.linspace(2.40e9, 2.48e9, 5)
    gain = np.array([2.0, 3.0, 4.0, 3.0, 2.0])
    source = 4 * meas.BOLTZMANN * 290.0 * 50.0 * gain ** 2
    density = np.sqrt(source * np.array([1.0, 0.5, 3.0, 1.0, 1.0]))
    phase = np.array([0.1, 1.0, 2.0, -1.0, 3.0])
    found, nf = sweeps.noise_figures(np.column_stack([freq, density]),
                                     np.column_stack([freq, gain * np.cos(phase),
                                                      gain * np.sin(phase)]))
    assert found == pytest.approx(freq)
    assert nf == pytest.approx([3.0103, 1.7609, 6.0206, 3.0103, 3.0103], abs=1e-4)


@pytest.mark.parametrize("noise, gain", [
    ([[2.4e9, 1e-9]], [[2.41e9, 1.0, 0.0]]),
    ([[2.4e9, 1e-9], [2.48e9, 1e-9]], [[2.4e9, 1.0, 0.0]]),
    ([[2.4e9, 1e-9, 0.0]], [[2.4e9, 1.0, 0.0]]),
    ([[2.4e9, 1e-9]], [[2.4e9, 0.0, 0.0]]),
])
def test_noise_figures_fail(noise, gain):
    with pytest.raises(MeasureError):
        sweeps.noise_figures(noise, gain)


# TABLES

def test_tables_collect_in_order(tmp_path):
    sweeps.write_table(tmp_path / "a.csv", ["if_mhz", "cg_db", "netlist"],
                       [[20.0, 21.123456789, "extracted"]])
    sweeps.write_table(tmp_path / "b.csv", ["if_mhz", "cg_db", "netlist"],
                       [[0.5, 22.0, "extracted"], [2.0, 21.5, "extracted"]])
    assert (tmp_path / "a.csv").read_text() == "if_mhz,cg_db,netlist\n20,21.1235,extracted\n"
    sweeps.collect(tmp_path / "all.csv", [tmp_path / "a.csv", tmp_path / "b.csv"])
    assert (tmp_path / "all.csv").read_text() == ("if_mhz,cg_db,netlist\n0.5,22,extracted\n"
                                                  "2,21.5,extracted\n20,21.1235,extracted\n")


@pytest.mark.parametrize("second", ["if_mhz,cg\n1,2\n", "if_mhz,cg_db\n20,3\n", "if_mhz,cg_db\n",
                                    "if_mhz,cg_db\n1\n", "if_mhz,cg_db\nlow,1\n",
                                    "if_mhz,cg_db\nnan,1\n", ""])
def test_collect_fails(tmp_path, second):
    (tmp_path / "a.csv").write_text("if_mhz,cg_db\n20,21\n")
    (tmp_path / "b.csv").write_text(second)
    with pytest.raises(MeasureError):
        sweeps.collect(tmp_path / "all.csv", [tmp_path / "a.csv", tmp_path / "b.csv"])


def test_collect_missing_table(tmp_path):
    (tmp_path / "a.csv").write_text("if_mhz,cg_db\n20,21\n")
    with pytest.raises(MeasureError):
        sweeps.collect(tmp_path / "all.csv", [tmp_path / "a.csv", tmp_path / "absent.csv"])
    with pytest.raises(MeasureError):
        sweeps.collect(tmp_path / "all.csv", [])


@pytest.mark.parametrize("row", [[1.0], [1.0, math.nan], [math.inf, 2.0]])
def test_write_table_fails(tmp_path, row):
    with pytest.raises(MeasureError):
        sweeps.write_table(tmp_path / "a.csv", ["level_dbm", "cg_db"], [row])


def test_from_at(monkeypatch):
    monkeypatch.setenv("SIGNOFF_IF_MHZ", "0.5")
    assert sweeps.from_at("if_mhz") == 0.5
    for text in ("low", "-2", "nan"):
        monkeypatch.setenv("SIGNOFF_IF_MHZ", text)
        with pytest.raises(MeasureError):
            sweeps.from_at("if_mhz")
    monkeypatch.delenv("SIGNOFF_IF_MHZ")
    with pytest.raises(MeasureError, match="--at"):
        sweeps.from_at("if_mhz")


@pytest.mark.parametrize("value, text", [(-45.0, "m45"), (2.5, "2p5"), (5.0, "5"),
                                         (-27.5, "m27p5")])
def test_label(value, text):
    assert sweeps.label(value) == text


# MODES

# The IF is a cubic of the tones that reach the input, each at its offset from
# the LO that the deck sets. Each quad pair steers a constant current between
# its two devices, qs_p 100 uA and qs_n 2 uA, growing with the input.
FAKE_MIXING = """
import numpy as np

TANKS = {tanks!r}
A1 = 10.0
A3 = {a3!r}

if name == "trim":
    for each in os.listdir(TANKS):
        shutil.copy(os.path.join(TANKS, each), each)
else:
    words = re.search(r"^tran (\\S+) (\\S+) 0 (\\S+)$", deck, re.M).groups()
    stop = float(words[1])
    lo = float(params["lo_freq"])
    time = np.linspace(0, stop, round(stop / 20e-12) + 1)
    x = float(params["rf_amp"]) / 2 * np.cos(2 * np.pi * (float(params["rf_freq"]) - lo) * time)
    match = re.search(r"^irf2 0 rf_in dc 0 sin\\(0 (\\S+) (\\S+)\\)$", deck, re.M)
    if match:
        x += float(match.group(1)) * 50 / 2 * np.cos(2 * np.pi * (float(match.group(2)) - lo) * time)
    if int(params["code"]) != 3:
        x = x / 4
    np.savetxt("if_wave", np.column_stack([time, A1 * x + A3 * x ** 3]), fmt="% .10e")
    if "wrdata quad" in deck:
        steer = np.cos(np.pi * 2.442e9 * time) ** 2
        low = 2e-6 * (1 + 1e3 * abs(x).max())
        columns = [time, 100e-6 * steer, time, 100e-6 * (1 - steer),
                   time, low * (1 - steer), time, low * steer]
        np.savetxt("quad", np.column_stack(columns), fmt="% .10e")
"""


def run_sweep(tmp_path, arguments, a3, netlist=EXTRACTED, extra="", env=None):
    (tmp_path / "tanks").mkdir()
    write_tanks(tmp_path / "tanks", TYPICAL_TANKS)
    body = FAKE_MIXING.format(tanks=str(tmp_path / "tanks"), a3=a3) + extra
    bin_folder = install_ngspice(tmp_path / "bin", body)
    run = tmp_path / "run"
    run.mkdir()
    (tmp_path / "corner.sp").write_text("* corner\n")
    (tmp_path / "cells.sp").write_text(netlist)
    environment = dict(os.environ, PATH=str(bin_folder), SIGNOFF_DIR=str(run),
                       SIGNOFF_HEADER=str(tmp_path / "corner.sp"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.sp"), OPENBLAS_NUM_THREADS="1",
                       **(env or {}))
    result = subprocess.run([sys.executable, "benches/sweeps.py", *arguments], cwd=ROOT,
                            capture_output=True, text=True, env=environment, timeout=300)
    return result, run


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"unexpected line {line!r}"
        values[name] = float(value)
    return values


@pytest.mark.parametrize("iip3", [-15.0, -22.0])
def test_compression_mode(tmp_path, iip3):
    result, run = run_sweep(tmp_path, ["compression"], cubic_a3(10.0, iip3, -1))
    values = figures(result)
    assert values["trim_code"] == 3
    assert values["small_signal_cg_db"] == pytest.approx(20.0, abs=0.05)

    # A cubic compresses by 1 dB 9.64 dB below its intercept.
    assert values["p1db_dbm"] == pytest.approx(iip3 - 9.64, abs=0.2)
    lines = (run / "sweep.csv").read_text().splitlines()
    assert lines[0] == "level_dbm,cg_db,netlist,cpu_s"
    levels = [float(line.split(",")[0]) for line in lines[1:]]
    assert levels == sorted(levels) and levels[0] == -50.0
    assert all(line.split(",")[2] == "extracted" for line in lines[1:])


def test_compression_mode_without_compression(tmp_path):
    result, run = run_sweep(tmp_path, ["compression"], 0.0)
    assert result.returncode == 1
    assert "no 1 dB compression" in result.stderr
    assert len((run / "sweep.csv").read_text().splitlines()) == 11


def test_two_tone_mode_with_quad(tmp_path):
    iip3 = -15.0
    result, run = run_sweep(tmp_path, ["two_tone", "quad"], cubic_a3(10.0, iip3, -1),
                            netlist=SCHEMATIC)
    values = figures(result)
    assert values["im3_slope"] == pytest.approx(3.0, abs=0.01)
    assert values["fundamental_slope"] == pytest.approx(1.0, abs=0.01)
    assert values["iip3_m55_dbm"] == pytest.approx(iip3, abs=0.02)
    assert values["iip3_m30_dbm"] == pytest.approx(iip3, abs=0.5)
    lines = (run / "sweep.csv").read_text().splitlines()
    assert lines[0] == ("level_dbm,fundamental_dbm,im3_dbm,iip3_dbm,quad_min_ua,"
                        "quad_min_side,netlist,cpu_s")
    first = lines[1].split(",")
    assert float(first[1]) == pytest.approx(-55.0 + 20.0, abs=0.01)
    assert first[5:7] == ["qs_n", "schematic"]
    amplitude = 2 * meas.dbm_to_amplitude(-55.0) / 2
    assert float(first[4]) == pytest.approx(2.0 * (1 + 1e3 * 2 * amplitude), rel=1e-2)


def test_two_tone_quad_needs_the_schematic(tmp_path):
    result, _ = run_sweep(tmp_path, ["two_tone", "quad"], cubic_a3(10.0, -15.0, -1))
    assert result.returncode == 1
    assert "--schematic" in result.stderr


@pytest.mark.parametrize("if_mhz, record_ns", [("0.5", 2100.0), ("15", 100 + 8e3 / 15)])
def test_gain_if_mode(tmp_path, if_mhz, record_ns):
    result, run = run_sweep(tmp_path, ["gain_if"], 0.0, env={"SIGNOFF_IF_MHZ": if_mhz})
    assert figures(result)["cg_db"] == pytest.approx(20.0, abs=0.01)
    header, rows = sweeps.read_table(run / "sweep.csv")
    assert header == ["if_mhz", "cg_db", "netlist", "record_ns", "cpu_s"]
    assert float(rows[0][3]) == pytest.approx(record_ns, rel=1e-5)
    rf_freq = f"{2.442e9 + float(if_mhz) * 1e6:.6g}"
    assert re.search(rf"rf_freq={re.escape(rf_freq)} ", (run / "mixing.sp").read_text())


def test_band_mode_sets_the_lo(tmp_path):
    result, run = run_sweep(tmp_path, ["band"], 0.0, env={"SIGNOFF_RF_GHZ": "2.48"})
    assert figures(result)["cg_db"] == pytest.approx(20.0, abs=0.01)
    deck = (run / "mixing.sp").read_text()
    assert "rf_freq=2.48e+09 " in deck and "lo_freq=2.478e+09" in deck


@pytest.mark.parametrize("arguments, env, extra", [
    (["gain_if"], {}, ""),
    (["band"], {"SIGNOFF_RF_GHZ": "high"}, ""),
    (["step"], {}, 'if name.startswith("mixing"):\n    os.remove("if_wave")\n'),
    (["two_tone"], {}, 'if name == "two_tone_m40":\n    sys.exit(1)\n'),
    (["compression"], {}, 'if name == "mixing_m30":\n    open("if_wave", "w").write("x\\n")\n'),
])
def test_modes_fail(tmp_path, arguments, env, extra):
    result, _ = run_sweep(tmp_path, arguments, 0.0, extra=extra, env=env)
    assert result.returncode == 1
    assert result.stderr.startswith("sweeps.py: ")
