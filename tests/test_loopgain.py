import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import loopgain
import meas

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "loopgain.py"

FREQUENCY = np.logspace(0, 10, 401)  # the deck's sweep, 40 points a decade


# ANALYTIC LOOPS

def two_pole(dc_gain, dominant, second, sign=1.0):
    """Loop gain with poles at dominant and second (Hz)."""
    s = 1j * FREQUENCY
    return sign * dc_gain / ((1 + s / dominant) * (1 + s / second))


def two_pole_for_margin(margin, dominant=10e3, crossover=10e6):
    """Second pole and DC gain that give the margin at the crossover (Hz)."""
    lag = 180.0 - margin - math.degrees(math.atan(crossover / dominant))
    second = crossover / math.tan(math.radians(lag))
    gain = math.hypot(1, crossover / dominant) * math.hypot(1, crossover / second)
    return gain, dominant, second, crossover


def exact_margin(dc_gain, dominant, second):
    """Root of |T| = 1 by bisection, independent of the sweep grid."""
    low, high = dominant, 1e12
    for _ in range(300):
        middle = math.sqrt(low * high)
        magnitude = dc_gain / (math.hypot(1, middle / dominant) * math.hypot(1, middle / second))
        if magnitude > 1:
            low = middle
        else:
            high = middle
    phase = math.degrees(math.atan(low / dominant) + math.atan(low / second))
    return 180.0 - phase, low


# CASE FILES

def write_loop(path, loop):
    with open(path, "w") as out:
        for frequency, value in zip(FREQUENCY, loop):
            out.write(" %.10e %.10e %.10e \n" % (frequency, value.real, value.imag))


def write_sense(path, error):
    with open(path, "w") as out:
        out.write(" %.10e %.10e \n" % (0.9 + error, error))


def make_case(root, name, loop_diff, loop_cm, sense_error=1e-3):
    folder = root / name
    folder.mkdir(parents=True)
    write_loop(folder / "loop_diff.txt", loop_diff)
    write_loop(folder / "loop_cm.txt", loop_cm)
    write_sense(folder / "sense_dc.txt", sense_error)
    return folder


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env=environment, cwd=ROOT)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return result, figures


def good_loop(margin):
    gain, dominant, second, _ = two_pole_for_margin(margin)
    return two_pole(gain, dominant, second)


# KNOWN MARGINS

@pytest.mark.parametrize("margin", [45.0, 60.0, 72.0])
def test_two_pole_margin(margin):
    gain, dominant, second, crossover = two_pole_for_margin(margin)
    expected, expected_crossover = exact_margin(gain, dominant, second)
    assert expected == pytest.approx(margin, abs=1e-6)
    assert expected_crossover == pytest.approx(crossover, rel=1e-6)
    measured, measured_crossover = loopgain.phase_margin(FREQUENCY, two_pole(gain, dominant, second))
    assert measured == pytest.approx(expected, abs=0.3)
    assert measured_crossover == pytest.approx(expected_crossover, rel=0.01)


def test_script_prints_margin_once(tmp_path):
    folder = make_case(tmp_path, "margin_60", good_loop(60.0), good_loop(60.0))
    result, figures = run_script(folder)
    assert result.returncode == 0, result.stderr
    assert [line for line in result.stdout.splitlines() if line.startswith("pm_deg ")] == \
        ["pm_deg = %.6g" % figures["pm_deg"]]
    assert figures["pm_deg"] == pytest.approx(60.0, abs=0.3)
    assert figures["gain_1k_db"] > 20
    assert figures["feedback_sign_1k"] == 1
    assert figures["sense_error_mv"] == pytest.approx(1.0, abs=1e-6)


def test_gain_at_one_kilohertz():
    loop = two_pole(1000.0, 10e3, 100e6)
    expected = 20 * math.log10(1000.0 / math.hypot(1, 0.1))
    case = loopgain.evaluate_case(FREQUENCY, loop)
    assert case["gain_db"] == pytest.approx(expected, abs=0.01)
    assert case["negative"]


# LOWER OF TWO MARGINS

@pytest.mark.parametrize("order", ["diff_lower", "cm_lower"])
def test_lower_margin_picked(order, tmp_path):
    low, high = good_loop(50.0), good_loop(70.0)
    if order == "diff_lower":
        folder = make_case(tmp_path, order, low, high)
    else:
        folder = make_case(tmp_path, order, high, low)
    result, figures = run_script(folder)
    assert result.returncode == 0, result.stderr
    assert figures["pm_deg"] == pytest.approx(50.0, abs=0.3)
    lower = "pm_diff_deg" if order == "diff_lower" else "pm_cm_deg"
    higher = "pm_cm_deg" if order == "diff_lower" else "pm_diff_deg"
    assert figures[lower] == pytest.approx(50.0, abs=0.3)
    assert figures[higher] == pytest.approx(70.0, abs=0.3)


def test_lowest_of_several_crossings():
    # an integrator with a resonant peak above 1 crosses unity three times
    s = 1j * FREQUENCY
    resonance = 1 / (1 + s / (10 * 1e8) + (s / 1e8) ** 2)
    loop = 3e7 / s * resonance
    magnitude_db = 20 * np.log10(np.abs(loop))
    downward = np.nonzero((magnitude_db[:-1] > 0) & (magnitude_db[1:] <= 0))[0]
    assert len(downward) == 2
    margin, crossover = loopgain.phase_margin(FREQUENCY, loop)
    assert margin < -60
    assert crossover > 1e8


# GAIN MARGIN

def three_pole(dc_gain, pole, sweep=FREQUENCY):
    """Three equal poles: the phase is -180 degrees at sqrt(3) times the pole, where |T| is dc_gain/8."""
    return dc_gain / (1 + 1j * sweep / pole) ** 3


@pytest.mark.parametrize("dc_gain", [2.5, 5.0])
def test_three_pole_gain_margin(dc_gain):
    margin, crossing = loopgain.gain_margin(FREQUENCY, three_pole(dc_gain, 1e6))
    assert margin == pytest.approx(20 * math.log10(8 / dc_gain), abs=0.05)
    assert crossing == pytest.approx(math.sqrt(3) * 1e6, rel=0.01)


def test_gain_margin_of_a_gain_above_unity_is_negative():
    margin, _ = loopgain.gain_margin(FREQUENCY, three_pole(16.0, 1e6))
    assert margin == pytest.approx(-6.02, abs=0.05)


@pytest.mark.parametrize("first_db, second_db", [(-10.0, -20.0), (-20.0, -10.0)])
def test_lower_gain_margin_picked(first_db, second_db):
    # phase falling 120 degrees a decade from 0, through -180 at 31.6 kHz and
    # -540 at 31.6 MHz, with the gain linear in log f between the two
    sweep = np.logspace(3, 9, 241)
    decades = np.log10(sweep) - 3
    phase = np.radians(-120.0 * decades)
    magnitude_db = first_db + (second_db - first_db) * (decades - 1.5) / 3
    loop = 10 ** (magnitude_db / 20) * np.exp(1j * phase)
    margin, crossing = loopgain.gain_margin(sweep, loop)
    assert margin == pytest.approx(10.0, abs=1e-6)
    expected = 10 ** 4.5 if first_db > second_db else 10 ** 7.5
    assert crossing == pytest.approx(expected, rel=1e-6)


def test_phase_short_of_minus_180_fails():
    with pytest.raises(meas.MeasureError):
        loopgain.gain_margin(FREQUENCY, two_pole(1e3, 10e3, 100e6))


# GATES THAT FORCE ZERO

def test_inverted_sign_gives_zero(tmp_path):
    gain, dominant, second, _ = two_pole_for_margin(60.0)
    inverted = two_pole(gain, dominant, second, sign=-1.0)
    folder = make_case(tmp_path, "inverted_cm", good_loop(60.0), inverted)
    result, figures = run_script(folder)
    assert result.returncode == 0, result.stderr
    assert figures["pm_deg"] == 0
    assert figures["feedback_sign_1k"] == -1

    # Each load case's own margin is zeroed too, so no row reads a margin
    # from a loop with the wrong sign.
    assert figures["pm_cm_deg"] == 0
    assert figures["pm_diff_deg"] == 0

    folder = make_case(tmp_path, "inverted_both", inverted, inverted)
    result, figures = run_script(folder)
    assert result.returncode == 0, result.stderr
    assert figures["pm_deg"] == 0


@pytest.mark.parametrize("gain_db, passes", [(15.0, False), (25.0, True)])
def test_gain_at_one_kilohertz_gate(gain_db, passes, tmp_path):
    # a flat loop up to 10 kHz, then one pole to the unity crossing
    loop = two_pole(10 ** (gain_db / 20), 10e3, 1e9)
    folder = make_case(tmp_path, "gain_%d_db" % gain_db, loop, loop)
    result, figures = run_script(folder)
    assert result.returncode == 0, result.stderr
    assert figures["gain_1k_db"] == pytest.approx(gain_db, abs=0.1)
    if passes:
        assert figures["pm_deg"] > 60
    else:
        assert figures["pm_deg"] == 0


@pytest.mark.parametrize("error_mv, passes", [(25.0, False), (-25.0, False), (15.0, True), (-15.0, True)])
def test_sense_error_gate(error_mv, passes, tmp_path):
    folder = make_case(tmp_path, "sense_%+d_mv" % error_mv, good_loop(65.0), good_loop(65.0),
                       error_mv * 1e-3)
    result, figures = run_script(folder)
    assert result.returncode == 0, result.stderr
    assert figures["sense_error_mv"] == pytest.approx(error_mv, abs=1e-6)
    if passes:
        assert figures["pm_deg"] == pytest.approx(65.0, abs=0.3)
    else:
        assert figures["pm_deg"] == 0


# INPUTS THAT MUST FAIL

def failing(folder):
    result, figures = run_script(folder)
    assert result.returncode != 0
    assert "pm_deg" not in figures
    return result


@pytest.mark.parametrize("missing", ["loop_diff.txt", "loop_cm.txt", "sense_dc.txt"])
def test_missing_file_fails(missing, tmp_path):
    folder = make_case(tmp_path, "missing_" + missing.split(".")[0], good_loop(60.0),
                       good_loop(60.0))
    (folder / missing).unlink()
    result = failing(folder)
    assert missing in result.stderr


@pytest.mark.parametrize("content", [
    "",
    "not a number at all\n",
    " 1.0 2.0 \n 2.0 3.0 4.0 \n",
    " 1.0 nan 0.0 \n" * 20,
])
def test_garbled_loop_fails(content, tmp_path):
    folder = make_case(tmp_path, "garbled_loop_%d" % len(content), good_loop(60.0), good_loop(60.0))
    (folder / "loop_cm.txt").write_text(content)
    failing(folder)


def test_truncated_loop_fails(tmp_path):
    folder = make_case(tmp_path, "truncated_loop", good_loop(60.0), good_loop(60.0))
    lines = (folder / "loop_diff.txt").read_text().splitlines()
    (folder / "loop_diff.txt").write_text("\n".join(lines[:5]) + "\n")
    failing(folder)


def test_falling_frequency_fails(tmp_path):
    folder = make_case(tmp_path, "falling_frequency", good_loop(60.0), good_loop(60.0))
    lines = (folder / "loop_diff.txt").read_text().splitlines()
    (folder / "loop_diff.txt").write_text("\n".join(reversed(lines)) + "\n")
    failing(folder)


@pytest.mark.parametrize("content", ["", "garbage\n", " 0.9 0.001 \n 0.9 0.002 \n", " 0.001 \n"])
def test_garbled_sense_fails(content, tmp_path):
    folder = make_case(tmp_path, "garbled_sense_%d" % len(content), good_loop(60.0),
                       good_loop(60.0))
    (folder / "sense_dc.txt").write_text(content)
    failing(folder)


def test_no_unity_crossing_fails(tmp_path):
    always_above = np.full(len(FREQUENCY), 1e3, dtype=complex)
    folder = make_case(tmp_path, "no_crossing_flat", always_above, good_loop(60.0))
    failing(folder)
    # an integrator that reaches unity only above the 10 GHz end of the sweep
    beyond_sweep = 50e9 / (1j * FREQUENCY)
    folder = make_case(tmp_path, "no_crossing_in_sweep", good_loop(60.0), beyond_sweep)
    failing(folder)


@pytest.mark.parametrize("sense_error", [0.7, 1e-3])
def test_latched_loop_gives_zero(sense_error, tmp_path):
    # Positive feedback can settle at a rail, where the loop gain is far
    # below unity: the gates, not the missing crossing, decide the figure.
    latched = two_pole(1e-7, 10e3, 100e6)
    folder = make_case(tmp_path, "latched_%d_mv" % (sense_error * 1e3), latched, latched,
                       sense_error)
    result, figures = run_script(folder)
    assert result.returncode == 0, result.stderr
    assert figures["pm_deg"] == 0
    assert figures["pm_cm_deg"] == 0
    assert "crossover_cm_mhz" not in figures
    assert figures["gain_1k_db"] < -100


def test_sweep_missing_one_kilohertz_fails(tmp_path):
    gain, dominant, second, _ = two_pole_for_margin(60.0)
    loop = two_pole(gain, dominant, second)
    keep = FREQUENCY >= 2e3
    folder = make_case(tmp_path, "sweep_from_2k", good_loop(60.0), good_loop(60.0))
    with open(folder / "loop_cm.txt", "w") as out:
        for frequency, value in zip(FREQUENCY[keep], loop[keep]):
            out.write(" %.10e %.10e %.10e \n" % (frequency, value.real, value.imag))
    failing(folder)


def test_unset_run_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env=environment, cwd=ROOT)
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout


# LIBRARY BELOW THE SCRIPTS

@pytest.mark.parametrize("script, other", [("loopgain", "post"), ("post", "loopgain")])
def test_scripts_import_only_the_library(script, other):
    code = "import sys, %s; sys.exit(%r in sys.modules)" % (script, other)
    result = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True,
                            cwd=ROOT / "benches")
    assert result.returncode == 0, result.stderr or "%s imports %s" % (script, other)
