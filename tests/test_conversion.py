import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import conversion
from meas import MeasureError

ROOT = Path(__file__).resolve().parent.parent
TARGET = 2.44e9

# Stands in for ngspice. It logs its call, then runs the body that a test gives it
# with the deck name and the deck's .param values at hand.
FAKE_PROLOGUE = """\
import math
import os
import re
import shutil
import sys

deck_path = sys.argv[-1]
name = os.path.basename(deck_path)[:-len(".sp")]
with open(deck_path) as handle:
    deck = handle.read()
params = {}
for line in deck.splitlines():
    if line.startswith(".param "):
        params.update(item.split("=", 1) for item in line.split()[1:])
with open("ngspice_calls", "a") as handle:
    handle.write(" ".join(sys.argv[1:]) + "\\n")
"""


def install_ngspice(folder, body):
    folder.mkdir(exist_ok=True)
    script = folder / "fake_ngspice.py"
    script.write_text(FAKE_PROLOGUE + body)
    launcher = folder / "ngspice"
    launcher.write_text(f'#!/bin/sh\nexec "{sys.executable}" "{script}" "$@"\n')
    launcher.chmod(0o755)
    return folder


def write_wrdata(path, columns):
    rows = np.column_stack(columns)
    with open(path, "w") as handle:
        for row in rows:
            handle.write("".join(f"{value: .8e} " for value in row) + "\n")


def write_tanks(folder, resonances_ghz):
    freq = np.linspace(2.1e9, 2.8e9, 351)
    omega = 2 * np.pi * freq
    inductance = 6.8e-9
    for code, resonance in enumerate(resonances_ghz):
        capacitance = 1 / ((2 * np.pi * resonance * 1e9) ** 2 * inductance)
        impedance = 1 / (1e-3 + 1 / (1j * omega * inductance) + 1j * omega * capacitance)
        write_wrdata(folder / f"tank_code{code}", [freq, impedance.real, impedance.imag])


@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    header = tmp_path / "corner.sp"
    netlist = tmp_path / "cells.sp"
    header.write_text("* corner\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return header, netlist


# DECK_TEXT

def test_deck_text_rewrites_named_params(signoff_env):
    header, netlist = signoff_env
    text = conversion.deck_text("mixing.sp",
                                {"code": 6, "rf_freq": "2.444e+09", "rf_amp": "0.00632456"})
    template = (ROOT / "benches" / "mixing.sp").read_text().splitlines()
    lines = text.splitlines()

    assert text.endswith("\n")
    assert lines[:3] == [template[0], f".include {header}", f".include {netlist}"]
    assert lines[3] == (".param code=6 rf_amp=0.00632456 rf_freq=2.444e+09 rf_ac=0 "
                        "rs_noisy=1 lo_amp=0.6 lo_freq=2.442g")
    assert lines[4:] == [line.replace("$ROOT", str(ROOT)) for line in template[2:]]
    assert f".include {ROOT}/circuits/rxfe.sp" in lines
    assert "$ROOT" not in text


def test_deck_text_without_params(signoff_env):
    header, netlist = signoff_env
    template = (ROOT / "benches" / "trim.sp").read_text().replace("$ROOT", str(ROOT))
    lines = template.splitlines()
    expected = [lines[0], f".include {header}", f".include {netlist}"] + lines[1:]
    assert conversion.deck_text("trim.sp", {}) == "\n".join(expected) + "\n"


def test_deck_text_drops_includes_of_listed_cells(signoff_env):
    header, netlist = signoff_env
    netlist.write_text(".subckt rxfe_bias a b\n.ends\n.SUBCKT coil_q10 a b\n.ends\n"
                       ".subckt rxfe_ifload a b\n.ends\n")
    lines = conversion.deck_text("trim.sp", {}).splitlines()
    assert f".include {ROOT}/circuits/rxfe.sp" in lines
    assert f".include {ROOT}/benches/harness.sp" in lines
    for dropped in ("coils.sp", "rxfe_bias.sp", "rxfe_ifload.sp"):
        assert f".include {ROOT}/circuits/{dropped}" not in lines

    # A netlist without rxfe_bias keeps that include and drops the rest.
    netlist.write_text(".subckt coil_q10 a b\n.ends\n.subckt rxfe_ifload a b\n.ends\n")
    lines = conversion.deck_text("trim.sp", {}).splitlines()
    assert f".include {ROOT}/circuits/rxfe_bias.sp" in lines
    assert f".include {ROOT}/circuits/coils.sp" not in lines


def test_deck_text_missing_include_fails(signoff_env, tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "lost.sp").write_text("title\n.include $ROOT/nothing.sp\n.end\n")
    monkeypatch.setattr(conversion, "ROOT", str(tmp_path))
    with pytest.raises(MeasureError):
        conversion.deck_text("lost.sp", {})


@pytest.mark.parametrize("name", ["freq", "amp", "ac", "noisy", "vdd"])
def test_deck_text_absent_param(signoff_env, name):
    with pytest.raises(MeasureError):
        conversion.deck_text("mixing.sp", {name: 1})


@pytest.mark.parametrize("params_lines", [
    ".param code=0 rf_amp=0\n.param pd_start=0 code=4\n",
    ".param code=0 rf_amp=0 code=4\n",
])
def test_deck_text_param_twice(signoff_env, tmp_path, monkeypatch, params_lines):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "twice.sp").write_text(f"title\n{params_lines}.end\n")
    monkeypatch.setattr(conversion, "ROOT", str(tmp_path))
    assert "rf_amp=7" in conversion.deck_text("twice.sp", {"rf_amp": 7})
    with pytest.raises(MeasureError):
        conversion.deck_text("twice.sp", {"code": 3})


def test_deck_text_needs_signoff_files(signoff_env, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(KeyError):
        conversion.deck_text("trim.sp", {})


# WINDOWS

@pytest.mark.parametrize("if_freq, stop", [(20e6, 200e-9), (2e6, 600e-9), (10e6, 200e-9),
                                           (15e6, 100e-9 + 2 / 15e6), (1e6, 1.1e-6)])
def test_gain_window(if_freq, stop):
    start, end = conversion.gain_window(if_freq)
    assert start == 100e-9
    assert end == pytest.approx(stop, rel=1e-12)
    assert (end - start) * if_freq == pytest.approx(round((end - start) * if_freq), abs=1e-9)


def test_gain_window_longer_than_asked():
    assert conversion.gain_window(20e6, 500e-9) == pytest.approx((100e-9, 600e-9), rel=1e-12)


@pytest.mark.parametrize("if_freq", [0, -20e6, float("nan"), float("inf"), "20 MHz", None])
def test_gain_window_fails(if_freq):
    with pytest.raises(MeasureError):
        conversion.gain_window(if_freq)


DECK = ("title\n.param code=4\n.control\nset num_threads=1\nsave v(if_p) v(if_n)\n"
        "tran 5p 600n 0 5p\nlet vif = v(if_p) - v(if_n)\nwrdata if_wave vif\n.endc\n.end\n")


def test_transient_rewrites_the_tran_line():
    lines = conversion.transient(DECK, 2.5e-12, 2.1e-6).splitlines()
    assert lines[5] == "tran 2.5e-12 2.1e-06 0 2.5e-12"
    assert lines[:5] + lines[6:] == DECK.splitlines()[:5] + DECK.splitlines()[6:]


@pytest.mark.parametrize("deck, step, stop", [
    (DECK, 5e-12, 5e-12), (DECK, 0, 600e-9), (DECK, 600e-9, 5e-12),
    (DECK.replace("tran 5p", "* tran 5p"), 5e-12, 600e-9),
    (DECK.replace(".endc", "tran 1p 1n\n.endc"), 5e-12, 600e-9),
])
def test_transient_fails(deck, step, stop):
    with pytest.raises(MeasureError):
        conversion.transient(deck, step, stop)


# SIMULATE

WRITE_OUTPUTS = """
for output in ("out_a", "out_b"):
    with open(output, "w") as handle:
        handle.write(" 0.0 1.0\\n")
"""


def test_simulate_writes_deck_and_log(tmp_path, monkeypatch):
    bin_folder = install_ngspice(tmp_path / "bin", WRITE_OUTPUTS + 'print("Note: all done")\n')
    monkeypatch.setenv("PATH", str(bin_folder))
    run = tmp_path / "run"
    run.mkdir()

    conversion.simulate(str(run), "bench", "title\n.end\n", ["out_a", "out_b"])
    assert (run / "bench.sp").read_text() == "title\n.end\n"
    assert "all done" in (run / "bench.log").read_text()
    assert (run / "ngspice_calls").read_text() == f"-b {run / 'bench.sp'}\n"


@pytest.mark.parametrize("body, message", [
    (WRITE_OUTPUTS + "sys.exit(3)\n", "(3)"),
    (WRITE_OUTPUTS + 'print("Error: no such vector vif")\n', "no such vector"),
    (WRITE_OUTPUTS + 'print("ERROR: (internal) timestep too small", file=sys.stderr)\n',
     "timestep"),
    ('open("out_a", "w").write(" 0.0 1.0\\n")\n', "out_b"),
])
def test_simulate_fails(tmp_path, monkeypatch, body, message):
    monkeypatch.setenv("PATH", str(install_ngspice(tmp_path / "bin", body)))
    run = tmp_path / "run"
    run.mkdir()
    with pytest.raises(MeasureError, match=re.escape(message)):
        conversion.simulate(str(run), "bench", "title\n.end\n", ["out_a", "out_b"])


def test_simulate_removes_old_outputs(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(install_ngspice(tmp_path / "bin", "")))
    run = tmp_path / "run"
    run.mkdir()
    (run / "out_a").write_text(" 0.0 1.0\n")
    with pytest.raises(MeasureError, match="out_a"):
        conversion.simulate(str(run), "bench", "title\n.end\n", ["out_a"])
    assert not (run / "out_a").exists()


# MAIN

TYPICAL_TANKS = [2.60, 2.55, 2.50, 2.46, 2.41, 2.37, 2.33, 2.29]
LOW_TANKS = [2.70, 2.65, 2.60, 2.55, 2.50, 2.435, 2.39, 2.34]

# The IF tone is gain times the available input amplitude, which is half the
# EMF in rf_amp. A wrong code gets a quarter of it.
FAKE_BENCH = """
TANKS = {tanks!r}
BEST_CODE = {best_code}
GAIN = {gain}
SHARE = {share}
LO_FREQ = 2.442e9

if name == "trim":
    for each in os.listdir(TANKS):
        shutil.copy(os.path.join(TANKS, each), each)
elif name == "mixing":
    STOP = SHARE * float([line.split()[2] for line in deck.splitlines()
                          if line.startswith("tran ")][0])
    rf_freq = float(params["rf_freq"])
    if_freq = rf_freq - LO_FREQ
    amplitude = GAIN * float(params["rf_amp"]) / 2
    if int(params["code"]) != BEST_CODE:
        amplitude /= 4
    with open("if_wave", "w") as handle:
        for step in range(round(STOP / 5e-12) + 1):
            time = step * 5e-12
            value = (amplitude * math.sin(2 * math.pi * if_freq * time + 0.3)
                     + 0.01 * math.sin(2 * math.pi * LO_FREQ * time)
                     + 0.002 * math.cos(2 * math.pi * rf_freq * time) + 0.004)
            handle.write(f"{{time: .8e}}  {{value: .8e}} \\n")
"""


def run_conversion(tmp_path, arguments, body=None, tanks=TYPICAL_TANKS, best_code=3,
                   gain=7.5, share=1.0, unset=(), simulator=True):
    canned = tmp_path / "tanks"
    canned.mkdir(exist_ok=True)
    write_tanks(canned, tanks)
    if body is None:
        body = FAKE_BENCH.format(tanks=str(canned), best_code=best_code, gain=gain,
                                 share=share)
    bin_folder = tmp_path / "bin"
    if simulator:
        install_ngspice(bin_folder, body)
    else:
        bin_folder.mkdir()

    run = tmp_path / "run"
    run.mkdir(exist_ok=True)
    header = tmp_path / "corner.sp"
    netlist = tmp_path / "cells.sp"
    header.write_text("* corner\n")
    netlist.write_text("* cells\n")
    env = dict(os.environ, PATH=str(bin_folder), SIGNOFF_DIR=str(run),
               SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
               OPENBLAS_NUM_THREADS="1")
    for name in unset:
        env.pop(name)
    result = subprocess.run([sys.executable, "benches/conversion.py", *arguments], cwd=ROOT,
                            env=env, capture_output=True, text=True)
    return result, run


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"unexpected line {line!r}"
        values[name] = float(value)
    return values


@pytest.mark.parametrize("rf_freq, if_freq, stop", [("2.462e9", "20e6", "2e-07"),
                                                   ("2.444e9", "2e6", "6e-07")])
def test_main_figures(tmp_path, rf_freq, if_freq, stop):
    result, run = run_conversion(tmp_path, [rf_freq, if_freq])
    values = figures(result)
    assert list(values) == ["trim_code", "trim_error_pct", "cg_db", "cpu_s"]
    assert values["cpu_s"] >= 0
    assert values["trim_code"] == 3
    assert values["trim_error_pct"] == pytest.approx((2.46e9 - TARGET) / TARGET * 100,
                                                     abs=2e-4)
    assert values["cg_db"] == pytest.approx(20 * math.log10(7.5), abs=0.05)

    # the mixing deck carries the picked code, the tone and the -40 dBm EMF
    mixing = (run / "mixing.sp").read_text().splitlines()
    assert mixing[1:3] == [f".include {tmp_path / 'corner.sp'}",
                           f".include {tmp_path / 'cells.sp'}"]
    assert mixing[3].startswith(f".param code=3 rf_amp=0.00632456 rf_freq={float(rf_freq):.6g} ")
    assert (run / "trim.sp").read_text().splitlines()[1:3] == mixing[1:3]

    # The run ends with the window, whole IF periods after 100 ns, at a 10 ps step.
    assert f"tran 1e-11 {stop} 0 1e-11" in mixing
    assert "tran 10p 600n 0 10p" not in mixing
    assert (run / "ngspice_calls").read_text() == (f"-b {run / 'trim.sp'}\n"
                                                   f"-b {run / 'mixing.sp'}\n")


def test_main_low_tank(tmp_path):
    result, _ = run_conversion(tmp_path, ["2.462e9", "20e6"], tanks=LOW_TANKS, best_code=5,
                               gain=12.0)
    values = figures(result)
    assert values["trim_code"] == 5
    assert values["trim_error_pct"] == pytest.approx((2.435e9 - TARGET) / TARGET * 100,
                                                     abs=2e-4)
    assert values["cg_db"] == pytest.approx(20 * math.log10(12.0), abs=0.05)


@pytest.mark.parametrize("level, rf_amp", [("-30", "0.02"), ("-40", "0.00632456")])
def test_main_level(tmp_path, level, rf_amp):
    result, run = run_conversion(tmp_path, ["2.462e9", "20e6", level], gain=9.0)
    assert figures(result)["cg_db"] == pytest.approx(20 * math.log10(9.0), abs=0.05)
    assert f" rf_amp={rf_amp} " in (run / "mixing.sp").read_text()


def test_main_other_if_is_silent(tmp_path):
    result, _ = run_conversion(tmp_path, ["2.462e9", "2e6"])
    assert figures(result)["cg_db"] < 0


@pytest.mark.parametrize("failure", [
    'if name == "mixing":\n    sys.exit(1)\n',
    'if name == "trim":\n    print("Error: unknown subckt rxfe")\n',
    'if name == "mixing":\n    print("error: no such vector vif")\n',
])
def test_main_run_fails(tmp_path, failure):
    canned = tmp_path / "tanks"
    passing = FAKE_BENCH.format(tanks=str(canned), best_code=3, gain=7.5, share=1.0)
    result, _ = run_conversion(tmp_path, ["2.462e9", "20e6"], body=passing + failure)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("conversion.py: ")


def test_main_missing_tank_file(tmp_path):
    canned = tmp_path / "tanks"
    passing = FAKE_BENCH.format(tanks=str(canned), best_code=3, gain=7.5, share=1.0)
    result, _ = run_conversion(tmp_path, ["2.462e9", "20e6"],
                               body=passing + 'if name == "trim":\n    os.remove("tank_code7")\n')
    assert result.returncode != 0
    assert result.stdout == ""
    assert "tank_code7" in result.stderr


@pytest.mark.parametrize("if_freq", ["20e6", "2e6"])
def test_main_short_if_record(tmp_path, if_freq):
    result, _ = run_conversion(tmp_path, ["2.462e9", if_freq], share=0.95)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "outside the record" in result.stderr


@pytest.mark.parametrize("unset", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_main_without_signoff_env(tmp_path, unset):
    result, _ = run_conversion(tmp_path, ["2.462e9", "20e6"], unset=[unset])
    assert result.returncode != 0
    assert result.stdout == ""
    assert unset in result.stderr


def test_main_without_simulator(tmp_path):
    result, _ = run_conversion(tmp_path, ["2.462e9", "20e6"], simulator=False)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("arguments", [[], ["2.462e9"], ["2.462e9", "20e6", "-40", "5"]])
def test_main_wrong_arguments(tmp_path, arguments):
    result, _ = run_conversion(tmp_path, arguments)
    assert result.returncode == 2
    assert result.stdout == ""


# NOISE AT THE TRIMMED CODE

# The noise files are canned for NF = 3 dB and an IF share of 0.5 at the best
# code, and for a 3 dB worse figure at any other code.
FAKE_NOISE = """
TANKS = {tanks!r}
BEST_CODE = {best_code}
SOURCE_PSD = 4 * 1.380649e-23 * 290.0 * 50.0
EMF = 2 * math.sqrt(2 * 50.0 * 1e-7)

if name == "trim":
    for each in os.listdir(TANKS):
        shutil.copy(os.path.join(TANKS, each), each)
elif name == "noise":
    factor = 10 ** 0.3 if int(params["code"]) == BEST_CODE else 10 ** 0.6
    gain = 12.0
    with open("rf_noise", "w") as handle:
        handle.write(f"2.442e9 {{math.sqrt((factor - 1) * SOURCE_PSD * gain ** 2): .8e}}\\n")
    with open("rf_gain", "w") as handle:
        handle.write(f"2.442e9 {{gain: .8e}} 0.0\\n")
    amplitude = 0.04
    with open("if_noise", "w") as handle:
        handle.write(f"2e6 {{math.sqrt(0.5 * SOURCE_PSD * (amplitude / EMF) ** 2): .8e}}\\n")
    with open("if_wave", "w") as handle:
        for step in range(30001):
            time = step * 5e-12
            value = amplitude * math.sin(2 * math.pi * 20e6 * time)
            handle.write(f"{{time: .8e}}  {{value: .8e}} \\n")
"""


@pytest.mark.parametrize("tanks, best_code", [(TYPICAL_TANKS, 3), (LOW_TANKS, 5)])
def test_noise_at_trimmed_code(tmp_path, tanks, best_code):
    body = FAKE_NOISE.format(tanks=str(tmp_path / "tanks"), best_code=best_code)
    result, run = run_conversion(tmp_path, ["noise"], body=body, tanks=tanks)
    values = figures(result)
    assert values["trim_code"] == best_code
    assert values["nf_db"] == pytest.approx(3.0, abs=2e-3)
    assert values["nf_total_est_db"] == pytest.approx(10 * math.log10(10 ** 0.3 + 0.5), abs=2e-3)


def test_noise_run_fails(tmp_path):
    body = FAKE_NOISE.format(tanks=str(tmp_path / "tanks"), best_code=3)
    body += '\nif name == "noise":\n    os.remove("if_noise")\n'
    result, run = run_conversion(tmp_path, ["noise"], body=body)
    assert result.returncode == 1
    assert result.stdout == ""


# NOISE SOURCES AT THE TRIMMED CODE

# Copies a canned noise1 print-out, and writes the spectrum and a gain of 12 for
# the noise figure. Any other code than the best one doubles the noise power.
FAKE_SOURCES = """
TANKS = {tanks!r}
BEST_CODE = {best_code}
SOURCES = {sources!r}
SPECTRUM = {spectrum!r}

if name == "trim":
    for each in os.listdir(TANKS):
        shutil.copy(os.path.join(TANKS, each), each)
elif name == "noise_sources":
    shutil.copy(SOURCES, "noise_sources")
    scale = 1.0 if int(params["code"]) == BEST_CODE else math.sqrt(2)
    with open("rf_noise", "w") as handle:
        handle.write(f"2.442e9 {{SPECTRUM * scale: .8e}}\\n")
    with open("rf_gain", "w") as handle:
        handle.write("2.442e9 12.0 0.0\\n")
"""

CASE_SOURCES = ROOT / "tests" / "cases" / "noise_sources.txt"


def sources_body(tmp_path, sources=CASE_SOURCES, spectrum=1e-8, best_code=3):
    return FAKE_SOURCES.format(tanks=str(tmp_path / "tanks"), best_code=best_code,
                               sources=str(sources), spectrum=spectrum)


def many_sources(path, count=12):
    """count resistors at 1 to count nV/sqrt(Hz), each with its parts."""
    lines = ["frequency = 2.4420000000e+09"]
    for index in range(1, count + 1):
        value = index * 1e-9
        lines += [f"onoise_r.xdut.xfrontend.xr{index} = {value:.10e}",
                  f"onoise_r.xdut.xfrontend.xr{index}_thermal = {value:.10e}"]
    total = math.sqrt(sum((index * 1e-9) ** 2 for index in range(1, count + 1)))
    lines.append(f"onoise_spectrum = {total:.10e}")
    path.write_text("\n".join(lines) + "\n")
    return total


@pytest.mark.parametrize("tanks, best_code", [(TYPICAL_TANKS, 3), (LOW_TANKS, 5)])
def test_noise_sources_at_trimmed_code(tmp_path, tanks, best_code):
    body = sources_body(tmp_path, best_code=best_code)
    result, run = run_conversion(tmp_path, ["noise_sources"], body=body, tanks=tanks)
    values = figures(result)
    assert list(values) == ["trim_code", "nf_db", "xtres_share_pct", "cpu_s"]
    assert values["trim_code"] == best_code
    source = 4 * 1.380649e-23 * 290.0 * 50.0 * 144.0
    assert values["nf_db"] == pytest.approx(10 * math.log10(1 + 1e-16 / source), abs=2e-5)
    assert values["xtres_share_pct"] == pytest.approx(10.0, rel=1e-5)

    deck = (run / "noise_sources.sp").read_text().splitlines()
    assert deck[3].startswith(f".param code={best_code} ")
    assert ("noise v(xdut.xfrontend.xcore.qs_p, xdut.xfrontend.xcore.qs_n) vrf "
            "lin 1 2.442g 2.442g 1") in deck
    assert deck.index("setplot noise1") < deck.index("print all > noise_sources")
    assert (run / "ngspice_calls").read_text() == (f"-b {run / 'trim.sp'}\n"
                                                   f"-b {run / 'noise_sources.sp'}\n")


def test_noise_sources_without_xtres(tmp_path):
    total = many_sources(tmp_path / "sources")
    body = sources_body(tmp_path, sources=tmp_path / "sources", spectrum=total)
    result, run = run_conversion(tmp_path, ["noise_sources"], body=body)
    assert result.returncode == 1
    assert result.stdout == ""
    assert ".xtres." in result.stderr
    assert not (run / "noise_sources.txt").exists()


def test_noise_sources_top_ten(tmp_path):
    many_sources(tmp_path / "many")
    text = (tmp_path / "many").read_text().replace("xfrontend.xr12", "xfrontend.xbias.xtres.rbody")
    (tmp_path / "sources").write_text(text)
    total = math.sqrt(sum((index * 1e-9) ** 2 for index in range(1, 13)))
    body = sources_body(tmp_path, sources=tmp_path / "sources", spectrum=total)
    result, run = run_conversion(tmp_path, ["noise_sources"], body=body)
    power = total ** 2
    assert figures(result)["xtres_share_pct"] == pytest.approx(100 * 144e-18 / power, rel=1e-5)

    lines = (run / "noise_sources.txt").read_text().splitlines()
    rows = [line.split() for line in lines if line[:4].strip().isdigit()]
    names = ["r.xdut.xfrontend.xbias.xtres.rbody"] + [f"r.xdut.xfrontend.xr{index}"
                                                 for index in range(11, 2, -1)]
    assert [row[0] for row in rows] == [str(rank) for rank in range(1, 11)]
    assert [row[1] for row in rows] == names
    for row, index in zip(rows, range(12, 2, -1)):
        assert float(row[2]) == pytest.approx(index * 1e-9, rel=1e-4)
        assert float(row[3]) == pytest.approx(100 * (index * 1e-9) ** 2 / power, abs=1e-3)
    assert "of 12" in lines[0]
    assert any(line.startswith("sum of 12 device totals") and "100.000 %" in line
               for line in lines)


@pytest.mark.parametrize("failure, message", [
    ('if name == "noise_sources":\n    os.remove("noise_sources")\n', "noise_sources"),
    ('if name == "noise_sources":\n    open("noise_sources", "a").write("onoise_r9 = x\\n")\n',
     "onoise_r9"),
    ('if name == "noise_sources":\n    open("noise_sources", "a").write("onoise_r9 = 2e-9\\n")\n',
     "onoise_spectrum"),
    ('if name == "noise_sources":\n    open("rf_noise", "w").write("2.442e9 1.1e-8\\n")\n',
     "rf_noise"),
    ('if name == "noise_sources":\n    os.remove("rf_gain")\n', "rf_gain"),
])
def test_noise_sources_fails(tmp_path, failure, message):
    result, run = run_conversion(tmp_path, ["noise_sources"],
                                 body=sources_body(tmp_path) + failure)
    assert result.returncode == 1
    assert result.stdout == ""
    assert message in result.stderr
    assert not (run / "noise_sources.txt").exists()
