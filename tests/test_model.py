import math
import os

import numpy as np
import pytest

import meas
import model
from meas import MeasureError

PARAMETERS = {"a1": 0.04, "a3": 0.0, "commutation": 0.2, "if_ohms": 900.0,
              "if_pole_hz": 1.2e8, "noise_v2_hz": 0.0, "seed": 1}
F1, F2 = 20e6, 30e6
PRODUCT = 2 * F1 - F2
TIME = np.arange(0, 600e-9 + 1e-15, 20e-12)
WINDOW = (100e-9, 600e-9)


@pytest.fixture(scope="module")
def binary():
    if not os.path.isfile(model.BINARY):
        pytest.fail(f"{model.BINARY} is missing: make model builds it before the tests")
    return model.BINARY


def parameters(**changes):
    values = dict(PARAMETERS)
    values.update(changes)
    return values


def model_gain(a1, commutation, ohms, pole, freq):
    return a1 * commutation * ohms / math.hypot(1, freq / pole)


# MEASUREMENT: CUBIC FROM A TWO-TONE RECORD

def two_tone(a1, a3, amplitude, delay=0.0, time=TIME):
    x = amplitude * (np.cos(2 * np.pi * F1 * (time - delay) + 0.3)
                     + np.cos(2 * np.pi * F2 * (time - delay) - 1.2))
    return a1 * x + a3 * x ** 3


def phasors(y, time=TIME):
    return [meas.tone_phasor(time, y, freq, *WINDOW) for freq in (F1, F2, PRODUCT)]


@pytest.mark.parametrize("ratio", [-107.5, -40.0, 25.0, 250.0])
def test_cubic_ratio_of_a_known_cubic(ratio):
    amplitude = 2 * meas.dbm_to_amplitude(-45.0)
    fundamental, upper, product = phasors(two_tone(0.04, ratio * 0.04, amplitude))
    fitted = meas.cubic_ratio(fundamental, upper, product, amplitude)
    assert fitted == pytest.approx(ratio, rel=1e-3)


def test_cubic_ratio_sign_and_scale_are_told_apart():
    amplitude = 2 * meas.dbm_to_amplitude(-45.0)
    compressive = meas.cubic_ratio(*phasors(two_tone(0.04, -4.0, amplitude)), amplitude)
    expansive = meas.cubic_ratio(*phasors(two_tone(0.04, 4.0, amplitude)), amplitude)
    doubled = meas.cubic_ratio(*phasors(two_tone(0.04, -8.0, amplitude)), amplitude)
    assert compressive < 0 < expansive
    assert doubled / compressive == pytest.approx(2.0, rel=1e-3)


def test_cubic_ratio_survives_a_delay_and_an_inverting_gain():
    # A pure delay shifts the product by 2 phi1 - phi2, and a sign on the whole
    # chain flips every tone together, so neither may move the fitted ratio.
    amplitude = 2 * meas.dbm_to_amplitude(-45.0)
    plain = meas.cubic_ratio(*phasors(two_tone(0.04, -4.0, amplitude)), amplitude)
    delayed = meas.cubic_ratio(*phasors(two_tone(0.04, -4.0, amplitude, delay=3.1e-9)), amplitude)
    inverted = meas.cubic_ratio(*phasors(-two_tone(0.04, -4.0, amplitude)), amplitude)
    assert delayed == pytest.approx(plain, rel=1e-3)
    assert inverted == pytest.approx(plain, rel=1e-3)


def test_cubic_ratio_refuses_a_product_in_quadrature():
    with pytest.raises(MeasureError, match="degrees"):
        meas.cubic_ratio(1.0, 1.0, 0.01j, 0.01)


def test_cubic_ratio_with_a_given_sign():
    # P/F = 0.01 gives u = r / (3/4 - 9/4 r) for either sign
    compressive = meas.cubic_ratio(1.0, 1.0, 0.01j, 0.1, sign=-1)
    expansive = meas.cubic_ratio(1.0, 1.0, 0.01j, 0.1, sign=1)
    assert compressive == pytest.approx(-0.01 / (0.75 + 0.0225) / 0.01)
    assert expansive == pytest.approx(0.01 / (0.75 - 0.0225) / 0.01)
    with pytest.raises(MeasureError, match="sign"):
        meas.cubic_ratio(1.0, 1.0, 0.01j, 0.1, sign=0)


@pytest.mark.parametrize("angle", [0.0, 45.0, 112.0, -170.0])
def test_product_angle(angle):
    product = 0.01 * np.exp(1j * np.radians(angle))
    fundamental, upper = 2.0 * np.exp(0.7j), 2.0 * np.exp(-0.3j)
    # the tones' own phases enter as 2 phi1 - phi2
    shifted = product * np.exp(1j * (2 * 0.7 + 0.3))
    assert meas.product_angle(fundamental, upper, shifted) == pytest.approx(angle, abs=1e-9)


def test_fit_cubic_reads_the_sign_where_it_can():
    amplitude = 2 * meas.dbm_to_amplitude(-45.0)
    for sign in (-1, 1):
        tones = phasors(two_tone(0.04, sign * 4.0, amplitude))
        ratio, angle = model.fit_cubic(*tones, amplitude)
        assert ratio == pytest.approx(sign * 100.0, rel=1e-3)
        assert abs(angle) == pytest.approx(90 - sign * 90, abs=0.1)


@pytest.mark.parametrize("angle", [112.0, -70.0, 90.0, 61.0, -119.0])
def test_fit_cubic_refuses_a_product_near_quadrature(angle):
    with pytest.raises(model.UndecidedSign) as raised:
        model.fit_cubic(1.0, 1.0, 0.01 * np.exp(1j * np.radians(angle)), 0.1)
    assert raised.value.angle == pytest.approx(angle)
    assert isinstance(raised.value, MeasureError)


@pytest.mark.parametrize("angle, sign", [(59.0, 1), (-59.0, 1), (121.0, -1), (-180.0, -1)])
def test_fit_cubic_reads_a_sign_inside_the_decided_range(angle, sign):
    ratio, fitted = model.fit_cubic(1.0, 1.0, 0.01 * np.exp(1j * np.radians(angle)), 0.1)
    assert fitted == pytest.approx(angle)
    assert ratio == pytest.approx(sign * 0.01 / (0.75 - sign * 0.0225) / 0.01)


@pytest.mark.parametrize("angle, alignment", [(0.0, 1.0), (180.0, 1.0), (-171.8, 0.98978),
                                              (120.0, 0.5), (-60.0, 0.5), (112.0, 0.37461),
                                              (90.0, 0.0)])
def test_angle_alignment(angle, alignment):
    assert model.angle_alignment(angle) == pytest.approx(alignment, abs=1e-5)


@pytest.mark.parametrize("angle", [float("nan"), float("inf"), "wide", None])
def test_angle_alignment_needs_a_number(angle):
    with pytest.raises(MeasureError):
        model.angle_alignment(angle)


@pytest.mark.parametrize("values", [(0.0, 1.0, 0.01), (1.0, float("nan"), 0.01),
                                    (1.0, 1.0, 0.0)])
def test_cubic_ratio_needs_every_tone(values):
    with pytest.raises(MeasureError):
        meas.cubic_ratio(*values, 0.01)


def test_cubic_ratio_needs_a_positive_amplitude():
    with pytest.raises(MeasureError, match="amplitude"):
        meas.cubic_ratio(1.0, 1.0, -0.01, 0.0)


def test_tone_phasor_phase_at_time_zero():
    y = 0.5 * np.cos(2 * np.pi * F1 * TIME + 1.0)
    value = meas.tone_phasor(TIME, y, F1, *WINDOW)
    assert abs(value) == pytest.approx(0.5, rel=1e-4)
    assert np.angle(value) == pytest.approx(1.0, abs=1e-3)


def test_tone_phasor_too_few_points_of_a_record():
    with pytest.raises(MeasureError, match="periods"):
        meas.tone_phasor(TIME, np.cos(2 * np.pi * F1 * TIME), F1, 100e-9, 125e-9)


# MEASUREMENT: IF LOAD

def test_one_pole_fit_of_a_known_load():
    freq = np.logspace(np.log10(5e5), np.log10(6e7), 40)
    magnitude = 900.0 / np.sqrt(1 + (freq / 1.2e8) ** 2)
    ohms, pole = meas.one_pole_fit(freq, magnitude)
    assert ohms == pytest.approx(900.0, rel=1e-6)
    assert pole == pytest.approx(1.2e8, rel=1e-6)


def test_one_pole_fit_refuses_a_rising_response():
    freq = np.linspace(1e6, 6e7, 20)
    with pytest.raises(MeasureError, match="falling"):
        meas.one_pole_fit(freq, 900.0 * (1 + freq / 1e8))


def test_one_pole_fit_refuses_a_resonance():
    freq = np.linspace(1e6, 6e7, 40)
    magnitude = 900.0 / np.abs(1 - (freq / 5e7) ** 2 + 1j * freq / 5e7 / 3)
    with pytest.raises(MeasureError):
        meas.one_pole_fit(freq, magnitude)


# PARAMETER FILE

def test_parameters_round_trip(tmp_path):
    path = tmp_path / "model.par"
    model.write_parameters(path, PARAMETERS)
    assert model.read_parameters(path) == pytest.approx(PARAMETERS)


def test_parameters_refuse_a_missing_or_unknown_name(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        model.write_parameters(tmp_path / "a.par", {"a1": 1.0})
    path = tmp_path / "b.par"
    path.write_text("a1 0.04\na3 0\n")
    with pytest.raises(MeasureError, match="missing"):
        model.read_parameters(path)
    path.write_text("a1 0.04\ngain 3\n")
    with pytest.raises(MeasureError, match="parameter line"):
        model.read_parameters(path)
    path.write_text("a1 zero\n")
    with pytest.raises(MeasureError, match="not a number"):
        model.read_parameters(path)
    with pytest.raises(MeasureError, match="cannot read"):
        model.read_parameters(tmp_path / "none.par")


def test_noise_density_of_a_known_figure():
    # 3.01 dB is F = 2, so the own noise equals the 50 ohm source's
    source = 4 * meas.BOLTZMANN * 290 * 50
    assert model.noise_density(10 * math.log10(2)) == pytest.approx(source, rel=1e-9)
    assert model.noise_density(0.0) == 0.0


# THE MODEL ITSELF

def test_model_gain_at_the_if(binary, tmp_path):
    time, vif = model.run_model(tmp_path, parameters(), (2.462e9,), -40.0, WINDOW)
    amplitude = meas.tone_amplitude(time, vif, F1, *WINDOW)
    expected = 2 * meas.dbm_to_amplitude(-40.0) * model_gain(0.04, 0.2, 900.0, 1.2e8, F1)
    assert amplitude == pytest.approx(expected, rel=5e-3)


def test_model_if_pole(binary, tmp_path):
    high = dict(parameters(), if_pole_hz=2e7)
    time, vif = model.run_model(tmp_path, high, (2.462e9,), -40.0, WINDOW)
    amplitude = meas.tone_amplitude(time, vif, F1, *WINDOW)
    expected = 2 * meas.dbm_to_amplitude(-40.0) * model_gain(0.04, 0.2, 900.0, 2e7, F1)
    assert amplitude == pytest.approx(expected, rel=5e-3)


@pytest.mark.parametrize("iip3_dbm, sign", [(-15.0, -1), (-25.0, -1), (-15.0, 1)])
def test_model_intercept_of_its_cubic(binary, tmp_path, iip3_dbm, sign):
    emf_ip3 = 2 * meas.dbm_to_amplitude(iip3_dbm)
    ratio = sign * 4 / (3 * emf_ip3 ** 2)
    values = parameters(a3=ratio * PARAMETERS["a1"])
    record = model.IIP3_RECORD
    time, vif = model.run_model(tmp_path, values, model.IIP3_TONES, -45.0, record)
    intercept, _, _ = meas.third_order_intercept(time, vif, -45.0, *model.IIP3_IF, *record)

    # only the fundamental's own compression moves the intercept
    assert intercept == pytest.approx(iip3_dbm, abs=0.15)


def test_model_noise_density(binary, tmp_path):
    # White EMF noise S folds from both sides of the LO, so the IF carries
    # 2 S (a1 c R)^2 below the pole.
    density = 1e-16
    values = parameters(noise_v2_hz=density, if_pole_hz=1e9, seed=7)
    time, vif = model.run_model(tmp_path, values, (2.462e9,), -200.0, (0.0, 4e-6))
    step = time[1] - time[0]
    spectrum = np.abs(np.fft.rfft(vif)) ** 2 * 2 * step / len(vif)
    freq = np.fft.rfftfreq(len(vif), step)
    band = (freq > 5e6) & (freq < 50e6)
    expected = 2 * density * (0.04 * 0.2 * 900.0) ** 2
    assert np.mean(spectrum[band]) == pytest.approx(expected, rel=0.15)


def test_model_noise_is_seeded(binary, tmp_path):
    values = parameters(noise_v2_hz=1e-16)
    first = model.run_model(tmp_path, values, (2.462e9,), -40.0, (0.0, 50e-9), name="a")
    second = model.run_model(tmp_path, values, (2.462e9,), -40.0, (0.0, 50e-9), name="b")
    other = model.run_model(tmp_path, dict(values, seed=2), (2.462e9,), -40.0, (0.0, 50e-9),
                            name="c")
    assert np.array_equal(first[1], second[1])
    assert not np.array_equal(first[1], other[1])


def test_model_refuses_a_garbled_parameter_file(binary, tmp_path, monkeypatch):
    original = model.write_parameters

    def garbled(path, values):
        original(path, values)
        with open(path) as handle:
            text = handle.read()
        with open(path, "w") as handle:
            handle.write(text.replace("if_ohms", "load_ohms"))

    monkeypatch.setattr(model, "write_parameters", garbled)
    with pytest.raises(MeasureError, match="failed"):
        model.run_model(tmp_path, parameters(), (2.462e9,), -40.0, WINDOW)


def test_model_refuses_a_missing_parameter(binary, tmp_path, monkeypatch):
    def partial(path, values):
        with open(path, "w") as handle:
            for name in model.PARAMETERS[:-1]:
                handle.write(f"{name} {values[name]:.9e}\n")

    monkeypatch.setattr(model, "write_parameters", partial)
    with pytest.raises(MeasureError, match="failed"):
        model.run_model(tmp_path, parameters(), (2.462e9,), -40.0, WINDOW)


def test_model_missing_binary(tmp_path):
    with pytest.raises(MeasureError, match="make model"):
        model.run_model(tmp_path, parameters(), (2.462e9,), -40.0, WINDOW,
                        binary=str(tmp_path / "rxfe_model"))


def test_model_output_cut_short_fails(binary, tmp_path):
    # A model that stops early leaves a record shorter than the window.
    time, vif = model.run_model(tmp_path, parameters(), (2.462e9,), -40.0, (100e-9, 300e-9))
    with pytest.raises(MeasureError, match="outside the record"):
        meas.tone_amplitude(time, vif, F1, *WINDOW)


def test_intercept_needs_four_periods_of_the_spacing(binary, tmp_path):
    record = (20e-9, 20e-9 + 2e-6)
    values = parameters(a3=-100 * PARAMETERS["a1"])
    time, vif = model.run_model(tmp_path, values, model.IIP3_TONES, -40.0, record)
    with pytest.raises(MeasureError, match="spacing"):
        meas.third_order_intercept(time, vif, -40.0, *model.IIP3_IF, *record)
