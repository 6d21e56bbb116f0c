import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import meas

from meas import (MeasureError, NoResonance, dbm_to_amplitude, mean_over, noise_figure_db,
                  noise_shares, noise_totals, pick_code, read_noise_sources, read_wrdata,
                  resonance, s11_db, settle_time, share_of, tone_amplitude, worst)

CASES = Path(__file__).resolve().parent / "cases"
BOLTZMANN = 1.380649e-23


def uneven_time(stop, mean_step, seed=1):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.8, int(1.2 * stop / mean_step)) * mean_step
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < stop]
    return np.append(t, stop)


def parallel_rlc(freq, r, l, c):
    omega = 2 * np.pi * freq
    return 1 / (1 / r + 1 / (1j * omega * l) + 1j * omega * c)


def first_order_step(t, t_edge, before, after, tau):
    elapsed = np.clip(t - t_edge, 0, None)
    return after + (before - after) * np.exp(-elapsed / tau)


# READ_WRDATA

def test_read_ac_plain():
    data = read_wrdata(CASES / "wrdata_ac_rc.txt", 6)
    assert data.shape == (3, 6)

    # 1 kOhm and 1 nF low-pass, v(out) then v(in), each with its own scale
    expected = 1 / (1 + 2j * np.pi * data[:, 0] * 1e3 * 1e-9)
    assert data[:, 1] == pytest.approx(expected.real, rel=1e-6, abs=1e-9)
    assert data[:, 2] == pytest.approx(expected.imag, rel=1e-6, abs=1e-9)
    assert data[:, 3] == pytest.approx(data[:, 0])
    assert data[:, 4] == pytest.approx(1.0)
    assert data[:, 5] == pytest.approx(0.0)


def test_read_tran_with_names():
    data = read_wrdata(CASES / "wrdata_tran_rc.txt", 3)
    assert data.shape[0] > 10
    assert data[0, 0] == 0.0
    assert np.all(np.diff(data[:, 0]) > 0)
    assert data[:, 1] == pytest.approx(np.sin(2 * np.pi * 1e6 * data[:, 0]), abs=1e-6)
    assert data[-1, 2] < data[-1, 1]


def test_read_written_file(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" 1.0e+00  2.5e-01 \n\n 2.0e+00 -3.0e+00\n")
    data = read_wrdata(path, 2)
    assert data.tolist() == [[1.0, 0.25], [2.0, -3.0]]


@pytest.mark.parametrize("text", [
    "",
    "   \n\n",
    " time  v(out)\n",
    " 1.0 2.0\n 2.0 abc\n",
    " 1.0 2.0\n 2.0 3.0 4.0\n",
    " 1.0 2.0 3.0\n 2.0 3.0 4.0\n",
    " 1.0 nan\n 2.0 3.0\n",
    " 1.0 inf\n 2.0 3.0\n",
    " time v(out) v(in)\n 1.0 2.0\n",
    " 1.0 2.0\n time v(out)\n 2.0 3.0\n",
    " 1.0 2,5\n",
])
def test_read_garbled(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_wrdata(path, 2)


def test_read_missing(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt", 2)


def test_read_binary(tmp_path):
    path = tmp_path / "binary.raw"
    path.write_bytes(b"\x00\xff\xfe 1.0 2.0\n")
    with pytest.raises(MeasureError):
        read_wrdata(path, 2)


def test_read_bad_column_count(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" 1.0 2.0\n")
    for columns in (0, 2.0, True):
        with pytest.raises(MeasureError):
            read_wrdata(path, columns)


# MEAN_OVER

def test_mean_of_ramp_between_samples():
    t = uneven_time(10.0, 0.1)
    assert mean_over(t, 3 * t, 2.05, 7.33) == pytest.approx(3 * (2.05 + 7.33) / 2, rel=1e-9)


def test_mean_of_offset_sine():
    t = uneven_time(1e-6, 1e-9)
    y = 0.4 + np.sin(2 * np.pi * 2e6 * t)
    assert mean_over(t, y, 0.1e-6, 0.6e-6) == pytest.approx(0.4, abs=1e-4)
    assert mean_over(t, -y, 0.1e-6, 0.6e-6) == pytest.approx(-0.4, abs=1e-4)


def test_mean_weights_by_time():
    # three samples at 1 and one long stretch at 0: the plain average would be 0.75
    t = np.array([0.0, 0.01, 0.02, 0.03, 1.0])
    y = np.array([1.0, 1.0, 1.0, 0.0, 0.0])
    assert mean_over(t, y, 0.0, 1.0) == pytest.approx(0.025, rel=1e-9)


def test_mean_up_to_record_end():
    t = np.linspace(0, 600e-9, 601)
    assert mean_over(t, np.ones_like(t), 100e-9, 100e-9 + 500e-9) == pytest.approx(1.0)


@pytest.mark.parametrize("start, stop", [(-1.0, 5.0), (5.0, 11.0), (6.0, 4.0), (5.0, 5.0)])
def test_mean_window_outside(start, stop):
    t = np.linspace(0, 10, 11)
    with pytest.raises(MeasureError):
        mean_over(t, t, start, stop)


@pytest.mark.parametrize("t, y", [
    ([0.0], [1.0]),
    ([0.0, 1.0, 2.0], [1.0, np.nan, 1.0]),
    ([0.0, 1.0, 2.0], [1.0, np.inf, 1.0]),
    ([0.0, 2.0, 1.0], [1.0, 1.0, 1.0]),
    ([0.0, 1.0, 2.0], [1.0, 1.0]),
    ([0.0, 1.0, 2.0], ["1", "x", "1"]),
])
def test_mean_bad_trace(t, y):
    with pytest.raises(MeasureError):
        mean_over(t, y, 0.0, 1.0)


# TONE_AMPLITUDE

@pytest.fixture(scope="module")
def two_tones():
    t = uneven_time(700e-9, 5e-12)
    y = (0.5 + 0.3 * np.sin(2 * np.pi * 2e6 * t + 0.7)
         + 1.0 * np.cos(2 * np.pi * 6e6 * t) + 0.2 * np.sin(2 * np.pi * 2.442e9 * t))
    return t, y


def test_tone_amplitude(two_tones):
    t, y = two_tones
    assert tone_amplitude(t, y, 2e6, 100e-9, 600e-9) == pytest.approx(0.3, rel=2e-3)
    assert tone_amplitude(t, y, 6e6, 100e-9, 600e-9) == pytest.approx(1.0, rel=2e-3)


def test_tone_absent(two_tones):
    t, y = two_tones
    assert tone_amplitude(t, y, 4e6, 100e-9, 600e-9) < 1e-3


def test_tone_window_not_whole_periods(two_tones):
    t, y = two_tones
    with pytest.raises(MeasureError):
        tone_amplitude(t, y, 2e6, 100e-9, 550e-9)
    with pytest.raises(MeasureError):
        tone_amplitude(t, y, 2e6, 100e-9, 100e-9 + 500e-9 * 1.001)


def test_tone_window_outside(two_tones):
    t, y = two_tones
    with pytest.raises(MeasureError):
        tone_amplitude(t, y, 2e6, 300e-9, 800e-9)


@pytest.mark.parametrize("freq, points", [(0.0, 65536), (-2e6, 65536), (2e6, 2), (2e6, 1.5e4)])
def test_tone_bad_arguments(two_tones, freq, points):
    t, y = two_tones
    with pytest.raises(MeasureError):
        tone_amplitude(t, y, freq, 100e-9, 600e-9, points=points)


# RESONANCE

SWEEP = np.linspace(2.40e9, 2.48e9, 81)


def test_resonance_parallel_rlc():
    l = 2e-9
    f0 = 2.4437e9
    c = 1 / ((2 * np.pi * f0) ** 2 * l)
    z = parallel_rlc(SWEEP, 800.0, l, c)
    assert resonance(SWEEP, z.real, z.imag) == pytest.approx(f0, rel=1e-4)


def test_resonance_needs_inductive_to_capacitive():
    l = 2e-9
    c = 1 / ((2 * np.pi * 2.44e9) ** 2 * l)
    z = parallel_rlc(SWEEP, 800.0, l, c)
    with pytest.raises(MeasureError):
        resonance(SWEEP, z.real, -z.imag)


def test_resonance_outside_sweep():
    l = 2e-9
    c = 1 / ((2 * np.pi * 2.55e9) ** 2 * l)
    z = parallel_rlc(SWEEP, 800.0, l, c)
    with pytest.raises(NoResonance):
        resonance(SWEEP, z.real, z.imag)


@pytest.mark.parametrize("r_low, r_high, expected", [(200.0, 1000.0, 2.6e9),
                                                     (1000.0, 200.0, 2.0e9)])
def test_resonance_nearest_peak(r_low, r_high, expected):
    freq = np.linspace(1.8e9, 2.8e9, 1001)
    l = 2e-9
    c_low = 1 / ((2 * np.pi * 2.0e9) ** 2 * l)
    c_high = 1 / ((2 * np.pi * 2.6e9) ** 2 * l)
    z = parallel_rlc(freq, r_low, l, c_low) + parallel_rlc(freq, r_high, l, c_high)
    assert resonance(freq, z.real, z.imag) == pytest.approx(expected, rel=0.03)


def test_resonance_bad_input():
    z = parallel_rlc(SWEEP, 800.0, 2e-9, 1 / ((2 * np.pi * 2.44e9) ** 2 * 2e-9))
    with pytest.raises(MeasureError):
        resonance(SWEEP[::-1], z.real, z.imag)
    with pytest.raises(MeasureError):
        resonance(SWEEP, z.real[:-1], z.imag)
    broken = z.imag.copy()
    broken[40] = np.nan
    with pytest.raises(MeasureError):
        resonance(SWEEP, z.real, broken)


# PICK_CODE

def test_pick_code():
    code, error = pick_code({0: 2.50e9, 1: 2.46e9, 2: 2.43e9, 3: 2.40e9}, 2.44e9)
    assert code == 2
    assert error == pytest.approx(-0.4098, abs=1e-3)


def test_pick_code_other_order():
    code, error = pick_code({3: 2.40e9, 2: 2.46e9, 1: 2.43e9, 0: 2.50e9}, 2.44e9)
    assert code == 1
    assert error == pytest.approx(-0.4098, abs=1e-3)

    code, error = pick_code({0: 2.47e9, 1: 2.449e9, 2: 2.42e9}, 2.44e9)
    assert code == 1
    assert error == pytest.approx(0.3689, abs=1e-3)


@pytest.mark.parametrize("table", [{3: 2.45e9, 5: 2.43e9}, {5: 2.43e9, 3: 2.45e9},
                                   {5: 2.45e9, 3: 2.43e9}])
def test_pick_code_tie_goes_low(table):
    code, _ = pick_code(table, 2.44e9)
    assert code == 3


@pytest.mark.parametrize("table", [{0: None, 1: 2.46e9, 2: 2.43e9}, {2: 2.43e9, 1: 2.46e9, 0: None}])
def test_pick_code_skips_code_without_resonance(table):
    code, error = pick_code(table, 2.44e9)
    assert code == 2
    assert error == pytest.approx(-0.4098, abs=1e-3)


@pytest.mark.parametrize("table, target", [({}, 2.44e9), ({0: None, 1: None}, 2.44e9),
                                           ({0: float("nan")}, 2.44e9),
                                           ({0: "x"}, 2.44e9), ({0: 2.4e9}, 0.0)])
def test_pick_code_bad_input(table, target):
    with pytest.raises(MeasureError):
        pick_code(table, target)


# S11_DB

def test_s11_match_and_open():
    assert s11_db(50.0, 0.0) == -math.inf
    assert s11_db(50.01, 0.0) == pytest.approx(20 * math.log10(0.01 / 100.01), rel=1e-9)
    assert s11_db(50.01, 0.0) < -80
    assert s11_db(1e15, 0.0) == pytest.approx(0.0, abs=1e-9)
    assert s11_db(0.0, 0.0) == pytest.approx(0.0, abs=1e-12)


def test_s11_known_values():
    s11 = s11_db(np.array([100.0, 25.0, 50.0]), np.array([0.0, 0.0, 50.0]))
    assert s11 == pytest.approx([-9.5424, -9.5424, -6.9897], abs=1e-3)
    assert s11_db(75.0, 0.0, z0=75.0) == -math.inf
    assert s11_db(150.0, 0.0, z0=75.0) == pytest.approx(-9.5424, abs=1e-3)


@pytest.mark.parametrize("re, im, z0", [(np.nan, 0.0, 50.0), (50.0, np.inf, 50.0),
                                        ([50.0, 60.0], [0.0], 50.0), (-50.0, 0.0, 50.0),
                                        (50.0, 0.0, 0.0), ("x", 0.0, 50.0)])
def test_s11_bad_input(re, im, z0):
    with pytest.raises(MeasureError):
        s11_db(re, im, z0)


# WORST

def test_worst_both_orders():
    assert worst({"tt": 1.0, "ss_hot": 3.0, "ff_hot": 2.0}) == ("ss_hot", 3.0)
    assert worst({"ff_hot": 2.0, "ss_hot": 3.0, "tt": 1.0}) == ("ss_hot", 3.0)
    assert worst({"tt": 1.0, "ss_hot": 3.0, "ff_hot": 2.0}, largest=False) == ("tt", 1.0)
    assert worst({"ff_hot": 2.0, "ss_hot": 3.0, "tt": 1.0}, largest=False) == ("tt", 1.0)


def test_worst_negative_values():
    s11 = {0: -12.0, 1: -9.0, 2: -15.0}
    assert worst(s11) == (1, -9.0)
    assert worst(dict(reversed(list(s11.items())))) == (1, -9.0)
    assert worst(s11, largest=False) == (2, -15.0)


@pytest.mark.parametrize("values", [{}, {"tt": 1.0, "ss": float("nan")}, {"tt": "high"},
                                    {"tt": None}])
def test_worst_bad_input(values):
    with pytest.raises(MeasureError):
        worst(values)


# SETTLE_TIME

TAU = 0.1e-6
EDGE = 1e-6


@pytest.fixture(scope="module")
def step_time():
    return uneven_time(5e-6, 2e-9, seed=3)


def test_settle_rising(step_time):
    y = first_order_step(step_time, EDGE, 0.0, 1.0, TAU)
    assert settle_time(step_time, y, EDGE) == pytest.approx(TAU * math.log(50), rel=0.01)


def test_settle_falling(step_time):
    # 2 / (3 - 1) of the step must decay, so ln(100) time constants
    y = first_order_step(step_time, EDGE, 3.0, 1.0, TAU)
    assert settle_time(step_time, y, EDGE) == pytest.approx(TAU * math.log(100), rel=0.01)


def test_settle_negative_final(step_time):
    y = first_order_step(step_time, EDGE, 0.0, -1.0, TAU)
    assert settle_time(step_time, y, EDGE) == pytest.approx(TAU * math.log(50), rel=0.01)


def test_settle_band(step_time):
    y = first_order_step(step_time, EDGE, 0.0, 1.0, TAU)
    assert settle_time(step_time, y, EDGE, band=0.01) == pytest.approx(TAU * math.log(100),
                                                                       rel=0.01)


def test_settle_never_leaves(step_time):
    y = first_order_step(step_time, EDGE, 1.005, 1.0, TAU)
    assert settle_time(step_time, y, EDGE) == 0.0


def test_settle_ignores_before_edge(step_time):
    y = first_order_step(step_time, EDGE, 0.0, 1.0, TAU)
    y[step_time < 0.5e-6] = 5.0
    assert settle_time(step_time, y, EDGE) == pytest.approx(TAU * math.log(50), rel=0.01)


def test_settle_not_settled(step_time):
    ramp = np.clip(step_time - EDGE, 0, None) * 1e6
    with pytest.raises(MeasureError):
        settle_time(step_time, ramp, EDGE)

    slow = first_order_step(step_time, EDGE, 0.0, 1.0, 2e-6)
    with pytest.raises(MeasureError):
        settle_time(step_time, slow, EDGE, final_window=2e-6)


def test_settle_ringing_tail(step_time):
    y = 1.0 + 0.05 * np.sin(2 * np.pi * 20e6 * step_time)
    with pytest.raises(MeasureError):
        settle_time(step_time, y, EDGE, final_window=0.5e-6)


@pytest.mark.parametrize("t_edge, band, final_window", [(-1e-6, 0.02, None),
                                                        (6e-6, 0.02, None),
                                                        (EDGE, 0.0, None),
                                                        (EDGE, 0.02, 0.0),
                                                        (EDGE, 0.02, 4.5e-6)])
def test_settle_bad_arguments(step_time, t_edge, band, final_window):
    y = first_order_step(step_time, EDGE, 0.0, 1.0, TAU)
    with pytest.raises(MeasureError):
        settle_time(step_time, y, t_edge, band=band, final_window=final_window)


def test_settle_zero_final(step_time):
    y = first_order_step(step_time, EDGE, 1.0, 0.0, TAU)
    with pytest.raises(MeasureError):
        settle_time(step_time, y, EDGE)


def test_settle_given_final(step_time):
    # band around 1.01 rather than the record's own 1.0, so 1 - 0.98 * 1.01 is left
    y = first_order_step(step_time, EDGE, 0.0, 1.0, TAU)
    assert settle_time(step_time, y, EDGE, final=1.01) == pytest.approx(
        -TAU * math.log(1 - 0.98 * 1.01), rel=0.01)


@pytest.mark.parametrize("final", [0.5, 1.03, -1.0, float("nan")])
def test_settle_given_final_missed(step_time, final):
    y = first_order_step(step_time, EDGE, 0.0, 1.0, TAU)
    with pytest.raises(MeasureError):
        settle_time(step_time, y, EDGE, final=final)


# NOISE_FIGURE_DB

def test_noise_figure_3db():
    source = 4 * BOLTZMANN * 290.0 * 50.0
    assert noise_figure_db(source, 1.0) == pytest.approx(10 * math.log10(2), abs=1e-6)


def test_noise_figure_with_gain():
    gain_sq = 4.0
    psd = 9 * 4 * BOLTZMANN * 290.0 * 50.0 * gain_sq
    assert noise_figure_db(psd, gain_sq) == pytest.approx(10.0, abs=1e-6)
    assert noise_figure_db(psd, gain_sq, rs=200.0) == pytest.approx(
        10 * math.log10(1 + 9 / 4), abs=1e-6)


def test_noise_figure_arrays():
    source = 4 * BOLTZMANN * 290.0 * 50.0
    nf = noise_figure_db(np.array([0.0, 1.0, 3.0]) * source * 2.0, np.array([2.0, 2.0, 2.0]))
    assert nf == pytest.approx([0.0, 3.0103, 6.0206], abs=1e-4)


@pytest.mark.parametrize("psd, gain_sq, rs", [(-1e-18, 1.0, 50.0), (1e-18, 0.0, 50.0),
                                              (np.nan, 1.0, 50.0), (1e-18, np.inf, 50.0),
                                              (1e-18, 1.0, 0.0),
                                              ([1e-18, 2e-18], [1.0, 1.0, 1.0], 50.0)])
def test_noise_figure_bad_input(psd, gain_sq, rs):
    with pytest.raises(MeasureError):
        noise_figure_db(psd, gain_sq, rs=rs)


# DBM_TO_AMPLITUDE

def test_dbm_to_amplitude():
    assert dbm_to_amplitude(-40.0) == pytest.approx(3.1623e-3, rel=1e-4)
    assert dbm_to_amplitude(-20.0) == pytest.approx(31.623e-3, rel=1e-4)
    assert dbm_to_amplitude(0.0) == pytest.approx(0.31623, rel=1e-4)
    assert dbm_to_amplitude(0.0, r=200.0) == pytest.approx(0.63246, rel=1e-4)
    assert dbm_to_amplitude(np.array([-40.0, -20.0])) == pytest.approx([3.1623e-3, 31.623e-3],
                                                                     rel=1e-4)


@pytest.mark.parametrize("p_dbm, r", [(np.nan, 50.0), (-40.0, 0.0), (-40.0, -50.0),
                                      ("x", 50.0)])
def test_dbm_bad_input(p_dbm, r):
    with pytest.raises(MeasureError):
        dbm_to_amplitude(p_dbm, r)


# NOISE SOURCES

KNOWN_SHARES = [
    ("m.xdut.xfrontend.xcore.x12.msky130_fd_pr__nfet_01v8_lvt", 8e-9, 64.0),
    ("r.xdut.xfrontend.xlg.r1", 5e-9, 25.0),
    ("r.xdut.xfrontend.xbias.xtres.rbody", 3e-9, 9.0),
    ("m.xdut.xfrontend.xbias.xtpb.msky130_fd_pr__pfet_01v8_lvt", 1e-9, 1.0),
    ("r.xdut.xfrontend.xbias.xtres.rhead", 1e-9, 1.0),
]


def summary(path, devices, spectrum=None, extra=""):
    """A noise1 print-out of resistors with their parts, the spectrum from the totals by default."""
    if spectrum is None:
        spectrum = math.sqrt(sum(value ** 2 for _, value in devices))
    lines = ["frequency = 2.4420000000e+09"]
    for name, value in devices:
        lines += [f"onoise_{name} = {value:.10e}", f"onoise_{name}_1overf = 0.0000000000e+00",
                  f"onoise_{name}_thermal = {value:.10e}"]
    lines.append(f"onoise_spectrum = {spectrum:.10e}")
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def test_noise_sources_known_shares():
    values = read_noise_sources(CASES / "noise_sources.txt")
    assert values["frequency"] == 2.442e9
    assert values["onoise_spectrum"] == 1e-8
    ranked = noise_shares(values)
    assert [name for name, _, _ in ranked] == [name for name, _, _ in KNOWN_SHARES]
    for (_, density, percent), (_, expected_density, expected_percent) in zip(ranked,
                                                                              KNOWN_SHARES):
        assert density == pytest.approx(expected_density, rel=1e-9)
        assert percent == pytest.approx(expected_percent, rel=1e-6)

    # 40 without the square, 20 with a factor of 2
    assert share_of(ranked, ".xtres.") == pytest.approx(10.0, rel=1e-6)
    assert share_of(ranked, ".xbias.") == pytest.approx(11.0, rel=1e-6)


def test_noise_parts_are_not_totals():
    values = read_noise_sources(CASES / "noise_sources.txt")
    totals = noise_totals(values)
    assert sorted(totals) == sorted(name for name, _, _ in KNOWN_SHARES)
    for part in ("_thermal", "_1overf", ".id", ".1overf", ".igb", ".rd", ".rs"):
        assert not any(name.endswith(part) for name in totals)


@pytest.mark.parametrize("devices", [
    [("rb", 2e-9), ("ra", 2e-9), ("rc", 1e-9)],
    [("rc", 1e-9), ("ra", 2e-9), ("rb", 2e-9)],
])
def test_noise_tie_ranks_by_name(tmp_path, devices):
    ranked = noise_shares(read_noise_sources(summary(tmp_path / "sources", devices)))
    assert [name for name, _, _ in ranked] == ["ra", "rb", "rc"]
    assert [percent for _, _, percent in ranked] == pytest.approx([44.444444, 44.444444,
                                                                   11.111111])


@pytest.mark.parametrize("devices", [
    [("rsmall", 1e-9), ("rmid", 2e-9), ("rlarge", 3e-9)],
    [("rlarge", 3e-9), ("rmid", 2e-9), ("rsmall", 1e-9)],
])
def test_noise_ranks_largest_first(tmp_path, devices):
    ranked = noise_shares(read_noise_sources(summary(tmp_path / "sources", devices)))
    assert [name for name, _, _ in ranked] == ["rlarge", "rmid", "rsmall"]
    assert [percent for _, _, percent in ranked] == pytest.approx([900 / 14, 400 / 14,
                                                                   100 / 14])


@pytest.mark.parametrize("scale", [0.991, 1.009])
def test_noise_totals_within_tolerance(tmp_path, scale):
    devices = [("r1", 3e-9), ("r2", 4e-9)]
    path = summary(tmp_path / "sources", devices, spectrum=5e-9 * math.sqrt(scale))
    ranked = noise_shares(read_noise_sources(path))
    assert sum(percent for _, _, percent in ranked) == pytest.approx(100 / scale)


@pytest.mark.parametrize("scale", [0.989, 1.011, 0.5, 2.0])
def test_noise_totals_do_not_add_up(tmp_path, scale):
    devices = [("r1", 3e-9), ("r2", 4e-9)]
    path = summary(tmp_path / "sources", devices, spectrum=5e-9 * math.sqrt(scale))
    values = read_noise_sources(path)
    with pytest.raises(MeasureError, match="onoise_spectrum"):
        noise_shares(values)


def test_noise_part_larger_than_its_total(tmp_path):
    path = summary(tmp_path / "sources", [("r1", 3e-9), ("r2", 4e-9)],
                   extra="onoise_r1_flicker = 3.1e-09\n")
    with pytest.raises(MeasureError, match="onoise_r1_flicker"):
        noise_totals(read_noise_sources(path))


def test_noise_share_needs_a_device(tmp_path):
    ranked = noise_shares(read_noise_sources(summary(tmp_path / "sources", [("r1", 3e-9)])))
    with pytest.raises(MeasureError, match=".xtres."):
        share_of(ranked, ".xtres.")


def test_noise_sources_missing(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_noise_sources(tmp_path / "sources")


@pytest.mark.parametrize("extra", [
    "onoise_r3 = abc\n",
    "onoise_r3 1e-9\n",
    "onoise_r3 = 1e-9 V\n",
    "onoise_r3 == 1e-9\n",
    "onoise_r3 = nan\n",
    "onoise_r3 = -1e-9\n",
    "onoise_r1 = 3e-9\n",
    "v(out) = 1e-9\n",
    "onoise_ = 1e-9\n",
    "Index   frequency   onoise_spectrum\n",
    "onoise_r3 = 1,5e-9\n",
])
def test_noise_sources_garbled(tmp_path, extra):
    path = summary(tmp_path / "sources", [("r1", 3e-9), ("r2", 4e-9)], extra=extra)
    with pytest.raises(MeasureError):
        read_noise_sources(path)


@pytest.mark.parametrize("text", [
    "",
    "frequency = 2.442e9\nonoise_r1 = 1e-9\n",
    "onoise_spectrum = 1e-9\nonoise_r1 = 1e-9\n",
])
def test_noise_sources_incomplete(tmp_path, text):
    path = tmp_path / "sources"
    path.write_text(text)
    with pytest.raises(MeasureError, match="no "):
        read_noise_sources(path)


@pytest.mark.parametrize("text", [
    "frequency = 2.442e9\nonoise_spectrum = 1e-9\n",
    "frequency = 2.442e9\nonoise_spectrum = 0\nonoise_r1 = 0\n",
])
def test_noise_shares_without_noise(tmp_path, text):
    path = tmp_path / "sources"
    path.write_text(text)
    with pytest.raises(MeasureError):
        noise_shares(read_noise_sources(path))


# CPU TIME

def test_cpu_seconds_counts_a_finished_simulation():
    # A child that spends 0.6 s of CPU; its own start-up and this process add
    # a little, and a factor of two is far outside.
    burn = ("import time\nstart = time.process_time()\n"
            "while time.process_time() - start < 0.6:\n    pass\nprint(time.process_time())\n")
    before = meas.cpu_seconds()
    spent = float(subprocess.run([sys.executable, "-c", burn], capture_output=True, text=True,
                                 check=True).stdout)
    counted = meas.cpu_seconds() - before
    assert spent <= counted < spent + 0.3
