import math
import re

import numpy as np
import pytest

import conversion
import meas
from meas import MeasureError
from test_conversion import figures, run_conversion, signoff_env  # noqa: F401

F1, F2 = 20e6, 30e6
PRODUCT = 2 * F1 - F2
TIME = np.arange(0, 600e-9 + 1e-15, 20e-12)


def cubic_record(level_dbm, a1, a3, time=TIME):
    amplitude = meas.dbm_to_amplitude(level_dbm)
    x = amplitude * (np.cos(2 * np.pi * F1 * time + 0.4) + np.cos(2 * np.pi * F2 * time - 1.1))
    return a1 * x + a3 * x ** 3


def cubic_a3(a1, iip3_dbm, sign):
    """a3 that puts the input intercept of a1 x + a3 x^3 at iip3_dbm."""
    return sign * 4 * a1 / (3 * meas.dbm_to_amplitude(iip3_dbm) ** 2)


# INTERCEPT

@pytest.mark.parametrize("a1, iip3, sign", [(13.0, -15.0, -1), (13.0, -15.0, 1),
                                            (2.0, 5.0, -1), (40.0, -25.0, -1)])
def test_intercept_of_a_cubic(a1, iip3, sign):
    level = -45.0
    a3 = cubic_a3(a1, iip3, sign)
    y = cubic_record(level, a1, a3)
    intercept, fundamental, product = meas.third_order_intercept(
        TIME, y, level, F1, PRODUCT, 100e-9, 600e-9)

    amplitude = meas.dbm_to_amplitude(level)
    expected_product = 0.75 * abs(a3) * amplitude ** 3
    expected_fundamental = a1 * amplitude + 2.25 * a3 * amplitude ** 3
    assert product == pytest.approx(expected_product, rel=1e-4)
    assert fundamental == pytest.approx(expected_fundamental, rel=1e-4)
    assert intercept == pytest.approx(
        level + 10 * math.log10(expected_fundamental / expected_product), abs=1e-3)

    # compression of the fundamental is the only departure from the cubic's intercept
    assert intercept == pytest.approx(iip3, abs=0.15)


def test_intercept_is_level_independent_for_a_cubic():
    a1, a3 = 13.0, cubic_a3(13.0, -15.0, -1)
    results = [meas.third_order_intercept(TIME, cubic_record(level, a1, a3), level, F1, PRODUCT,
                                          100e-9, 600e-9)
               for level in (-50.0, -45.0)]
    assert results[0][0] == pytest.approx(results[1][0], abs=0.02)

    # the product rises 15 dB for 5 dB more input
    assert 20 * math.log10(results[1][2] / results[0][2]) == pytest.approx(15.0, abs=0.01)


def test_intercept_at_rf():
    time = np.arange(0, 600e-9 + 1e-15, 2e-12)
    amplitude = meas.dbm_to_amplitude(-45.0)
    x = amplitude * (np.cos(2 * np.pi * 2.462e9 * time) + np.cos(2 * np.pi * 2.472e9 * time))
    a3 = cubic_a3(3.0, 2.0, -1)
    intercept, _, _ = meas.third_order_intercept(time, 3.0 * x + a3 * x ** 3, -45.0, 2.462e9,
                                                 2.452e9, 100e-9, 600e-9)
    assert intercept == pytest.approx(2.0, abs=0.05)


def test_too_few_periods_of_the_spacing():
    inside = TIME <= 350e-9
    y = cubic_record(-45.0, 13.0, cubic_a3(13.0, -15.0, -1))
    with pytest.raises(MeasureError, match="spacing"):
        meas.third_order_intercept(TIME[inside], y[inside], -45.0, F1, PRODUCT, 100e-9, 300e-9)


@pytest.mark.parametrize("start, stop", [(100e-9, 555e-9), (50e-9, 650e-9)])
def test_window_not_whole_or_outside(start, stop):
    y = cubic_record(-45.0, 13.0, cubic_a3(13.0, -15.0, -1))
    with pytest.raises(MeasureError):
        meas.third_order_intercept(TIME, y, -45.0, F1, PRODUCT, start, stop)


def test_linear_record_has_no_intercept():
    y = cubic_record(-45.0, 13.0, 0.0)
    with pytest.raises(MeasureError, match="product"):
        meas.third_order_intercept(TIME, y, -45.0, F1, PRODUCT, 100e-9, 600e-9)


def test_silent_record_fails():
    with pytest.raises(MeasureError, match="fundamental"):
        meas.third_order_intercept(TIME, np.zeros(TIME.size), -45.0, F1, PRODUCT, 100e-9, 600e-9)


@pytest.mark.parametrize("t, y, level, fundamental, product", [
    (None, None, -45.0, F1, PRODUCT),
    (TIME, None, -45.0, F1, PRODUCT),
    (TIME, np.full(TIME.size, np.nan), -45.0, F1, PRODUCT),
    (TIME, ["a"] * TIME.size, -45.0, F1, PRODUCT),
    (TIME[:-1], np.zeros(TIME.size), -45.0, F1, PRODUCT),
    (TIME, np.zeros(TIME.size), "high", F1, PRODUCT),
    (TIME, np.zeros(TIME.size), -45.0, F1, F1),
    (TIME, np.zeros(TIME.size), -45.0, -F1, PRODUCT),
])
def test_missing_or_garbled_input(t, y, level, fundamental, product):
    with pytest.raises(MeasureError):
        meas.third_order_intercept(t, y, level, fundamental, product, 100e-9, 600e-9)


# SECOND TONE

DECK = "title\n.param rf_amp=1\nxdut a b rxfe\n.control\ntran 5p 600n\n.endc\n.end\n"


def test_second_tone_goes_before_the_control_block():
    lines = conversion.second_tone(DECK, 2.472e9, 0.00355656).splitlines()
    assert lines[0] == "title"
    assert lines[3] == "irf2 0 rf_in dc 0 sin(0 7.11312e-05 2.472e+09)"
    assert lines[4] == ".control"
    assert lines[1:3] + lines[4:] == DECK.splitlines()[1:]


def test_second_tone_title():
    assert conversion.second_tone(DECK, 2.472e9, 1e-3, title="other").splitlines()[0] == "other"


@pytest.mark.parametrize("deck", ["title\n.end\n", DECK.replace(".endc", ".control\n.endc")])
def test_second_tone_needs_one_control_block(deck):
    with pytest.raises(MeasureError, match="control"):
        conversion.second_tone(deck, 2.472e9, 1e-3)


def test_two_tone_deck_is_the_mixing_deck(signoff_env):
    amplitude = meas.dbm_to_amplitude(-45.0)
    mixing = conversion.deck_text("mixing.sp", {"code": 3})
    text = conversion.second_tone(mixing, 2.472e9, 2 * amplitude)
    added = [line for line in text.splitlines()[1:] if line not in mixing.splitlines()]
    assert added == [f"irf2 0 rf_in dc 0 sin(0 {2 * amplitude / 50:.6g} 2.472e+09)"]


# TWO_TONE MODE

# The IF is a cubic of the two tones that reach the input: the harness source
# (rf_amp, an EMF) and the Norton current of irf2. Either tone at a wrong level
# moves the product and the fundamental apart from the expected intercept.
FAKE_TWO_TONE = """
import numpy as np

TANKS = {tanks!r}
A1 = 13.0
A3 = {a3!r}
LO_FREQ = 2.442e9

if name == "trim":
    for each in os.listdir(TANKS):
        shutil.copy(os.path.join(TANKS, each), each)
elif name == "two_tone":
    first = float(params["rf_amp"]) / 2
    match = re.search(r"^irf2 0 rf_in dc 0 sin\\(0 (\\S+) (\\S+)\\)$", deck, re.M)
    second = float(match.group(1)) * 50 / 2
    second_freq = float(match.group(2))
    time = np.arange(0, 600e-9 + 1e-15, 20e-12)
    x = (first * np.cos(2 * np.pi * (float(params["rf_freq"]) - LO_FREQ) * time)
         + second * np.cos(2 * np.pi * (second_freq - LO_FREQ) * time))
    if int(params["code"]) != 3:
        x = x / 4
    wave = A1 * x + A3 * x ** 3 + 0.01 * np.sin(2 * np.pi * LO_FREQ * time)
    np.savetxt("if_wave", np.column_stack([time, wave]), fmt="% .10e")
"""


def run_two_tone(tmp_path, iip3=-15.0, extra=""):
    body = FAKE_TWO_TONE.format(tanks=str(tmp_path / "tanks"), a3=cubic_a3(13.0, iip3, -1))
    return run_conversion(tmp_path, ["two_tone"], body=body + extra)


@pytest.mark.parametrize("iip3", [-15.0, -22.0])
def test_two_tone_mode(tmp_path, iip3):
    result, run = run_two_tone(tmp_path, iip3)
    values = figures(result)
    assert list(values) == ["trim_code", "iip3_dbm", "if_fundamental_mv", "if_im3_uv", "cpu_s"]
    assert values["trim_code"] == 3
    assert values["iip3_dbm"] == pytest.approx(iip3, abs=0.1)
    amplitude = meas.dbm_to_amplitude(-45.0)
    a3 = cubic_a3(13.0, iip3, -1)
    assert values["if_fundamental_mv"] == pytest.approx(
        (13.0 * amplitude + 2.25 * a3 * amplitude ** 3) * 1e3, rel=1e-3)
    assert values["if_im3_uv"] == pytest.approx(0.75 * abs(a3) * amplitude ** 3 * 1e6, rel=1e-3)

    deck = (run / "two_tone.sp").read_text()
    assert deck.splitlines()[0] == "rxfe two-tone intermodulation"
    assert re.search(r"^\.param code=3 rf_amp=0\.00355656 rf_freq=2\.462e\+09 ", deck, re.M)
    assert (run / "ngspice_calls").read_text() == (f"-b {run / 'trim.sp'}\n"
                                                   f"-b {run / 'two_tone.sp'}\n")


@pytest.mark.parametrize("failure", [
    'if name == "two_tone":\n    sys.exit(1)\n',
    'if name == "two_tone":\n    os.remove("if_wave")\n',
    'if name == "two_tone":\n    open("if_wave", "w").write("garbled\\n")\n',
    'if name == "trim":\n    print("Error: unknown subckt rxfe")\n',
])
def test_two_tone_mode_fails(tmp_path, failure):
    result, _ = run_two_tone(tmp_path, extra=failure)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("conversion.py: ")
