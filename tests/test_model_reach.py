import math
import os

import numpy as np
import pytest

import conversion
import meas
import model
from meas import MeasureError
from test_conversion import install_ngspice, signoff_env  # noqa: F401 (fixture)

BAND = np.linspace(2.40e9, 2.48e9, 81)
DRAIN = (0.0397 + 0.0545 * (BAND - 2.40e9) / 0.08e9) * np.exp(-1j * 1e-9 * BAND)
CALIBRATION = model.Calibration(code=3, trim_error_pct=-0.4, freq=BAND, drain=DRAIN, nf_db=4.0,
                                if_ohms=900.0, if_pole_hz=1.2e8, commutation=0.17)


@pytest.fixture(scope="module")
def binary():
    if not os.path.isfile(model.BINARY):
        pytest.fail(f"{model.BINARY} is missing: make model builds it before the tests")
    return model.BINARY


def figures(text):
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


# A1 OFF THE STACK'S .AC

def test_at_frequency_between_points():
    freq = np.array([2.40e9, 2.44e9, 2.48e9])
    values = np.array([1 + 2j, 3 - 2j, 5 + 0j])
    assert model.at_frequency(freq, values, 2.43e9) == pytest.approx(2.5 - 1j)
    assert model.at_frequency(freq, values, 2.48e9) == pytest.approx(5 + 0j)


@pytest.mark.parametrize("freq, values, wanted", [
    ([2.40e9, 2.48e9], [1, 2], 2.39e9),
    ([2.40e9, 2.48e9], [1, 2], 2.481e9),
    ([2.40e9, 2.40e9, 2.48e9], [1, 2, 3], 2.44e9),
    ([2.48e9, 2.40e9], [1, 2], 2.44e9),
    ([2.40e9, float("nan")], [1, 2], 2.44e9),
    ([2.40e9, 2.48e9], [1, float("nan")], 2.44e9),
    ([2.40e9, 2.48e9], [1, 2, 3], 2.44e9),
    ([2.44e9], [1], 2.44e9),
])
def test_at_frequency_fails(freq, values, wanted):
    with pytest.raises(MeasureError):
        model.at_frequency(np.array(freq), np.array(values, dtype=complex), wanted)


def test_parameters_at_read_a1_at_the_tone():
    low = model.parameters_at(CALIBRATION, 2.402e9)
    high = model.parameters_at(CALIBRATION, 2.480e9)
    assert low["a1"] == pytest.approx(0.0397 + 0.0545 * 0.025, rel=1e-9)
    assert high["a1"] == pytest.approx(0.0942, rel=1e-9)

    # Everything else stays as calibrated, and the gain runs carry no a3.
    for values in (low, high):
        assert values["a3"] == 0.0
        assert values["commutation"] == 0.17
        assert (values["if_ohms"], values["if_pole_hz"]) == (900.0, 1.2e8)
        assert values["noise_v2_hz"] == pytest.approx(model.noise_density(4.0))
        assert values["seed"] == model.SEED


def test_parameters_at_outside_the_stack_sweep():
    with pytest.raises(MeasureError, match="outside"):
        model.parameters_at(CALIBRATION, 2.50e9)


# GAIN ERROR AND THE WORSE EDGE

@pytest.mark.parametrize("model_db, circuit_db, error", [(22.535, 22.591, 0.056),
                                                          (22.591, 22.535, 0.056),
                                                          (18.0, 20.0, 2.0), (21.0, 21.0, 0.0)])
def test_gain_error(model_db, circuit_db, error):
    assert model.gain_error(model_db, circuit_db) == pytest.approx(error, abs=1e-12)


@pytest.mark.parametrize("model_db, circuit_db", [(float("nan"), 20.0), (20.0, float("-inf")),
                                                  (None, 20.0), ("22 dB", 20.0)])
def test_gain_error_needs_two_gains(model_db, circuit_db):
    with pytest.raises(MeasureError):
        model.gain_error(model_db, circuit_db)


@pytest.mark.parametrize("errors, edge, worst", [({"2402": 0.31, "2480": 0.72}, "2480", 0.72),
                                                 ({"2402": 0.72, "2480": 0.31}, "2402", 0.72),
                                                 ({"2480": 0.31, "2402": 0.72}, "2402", 0.72)])
def test_worst_error_takes_the_larger_edge(errors, edge, worst):
    assert model.worst_error(errors) == (edge, worst)


@pytest.mark.parametrize("errors", [{}, {"2402": 0.3}, {"2402": 0.3, "2480": float("nan")},
                                    {"2402": 0.3, "2480": "wide"}, {"2402": 0.3, "2480": -0.1}])
def test_worst_error_fails(errors):
    with pytest.raises(MeasureError):
        model.worst_error(errors)


# THE MODEL ON ANOTHER LO

@pytest.mark.parametrize("rf_freq, lo_freq", [(2.402e9, 2.382e9), (2.480e9, 2.460e9),
                                              (2.444e9, 2.442e9), (2.462e9, 2.442e9)])
def test_model_gain_on_its_lo(binary, tmp_path, rf_freq, lo_freq):
    values = model.parameters_at(CALIBRATION, rf_freq)
    values["noise_v2_hz"] = 0.0
    gain = model.model_gain(tmp_path, "model", values, rf_freq, lo_freq)

    # The EMF is twice the incident amplitude, and one pole sits on the IF.
    expected = 2 * values["a1"] * 0.17 * model.one_pole(900.0, 1.2e8, rf_freq - lo_freq)
    assert gain == pytest.approx(20 * math.log10(expected), abs=0.02)


def test_model_follows_the_lo_it_is_given(binary, tmp_path):
    # On the 2.442 GHz LO a 2.402 GHz tone lands at 40 MHz, so the 20 MHz bin is empty.
    values = dict(model.parameters_at(CALIBRATION, 2.402e9), noise_v2_hz=0.0)
    time, vif = model.run_model(tmp_path, values, (2.402e9,), -40.0, conversion.WINDOW,
                                lo_freq=model.LO_FREQ)
    wanted = meas.tone_amplitude(time, vif, 40e6, *conversion.WINDOW)
    stray = meas.tone_amplitude(time, vif, 20e6, *conversion.WINDOW)
    assert stray < 1e-3 * wanted


# TRANSISTOR RUNS, WITH A STAND-IN FOR NGSPICE

# Writes if_wave up to the deck's tran stop: an IF tone of GAIN times the
# incident amplitude (or of OHMS times the test current) on the deck's LO, with
# LO feedthrough and an offset that the window must reject. The feedthrough is
# kept to 1 mV, since two IF periods hold no whole number of LO periods. The
# extracted core leaves a few uV at the LO between the IF pins, and some 40 uV
# at twice the LO.
FAKE_MIXER = """
value = lambda text: float(text.replace("g", "e9").replace("n", "e-9"))
stop = value([line.split()[2] for line in deck.splitlines() if line.startswith("tran ")][0])
if "drain_amp" in params:
    if_freq = value(params["drain_freq"]) - value(params["lo_freq"])
    amplitude = {ohms} * value(params["drain_amp"])
else:
    if_freq = value(params["rf_freq"]) - value(params["lo_freq"])
    amplitude = {gain} * value(params["rf_amp"]) / 2
with open("if_wave", "w") as handle:
    for step in range(int(round(stop / 20e-12)) + 1):
        time = step * 20e-12
        wave = (amplitude * math.cos(2 * math.pi * if_freq * time + 0.3) + 0.004
                + 1e-3 * math.sin(2 * math.pi * value(params["lo_freq"]) * time))
        handle.write(f"{{time: .8e}}  {{wave: .8e}}\\n")
"""


def fake_mixer(tmp_path, monkeypatch, gain=7.5, ohms=150.0, body=None):
    bin_folder = install_ngspice(tmp_path / "bin",
                                 FAKE_MIXER.format(gain=gain, ohms=ohms) if body is None else body)
    monkeypatch.setenv("PATH", str(bin_folder))
    run = tmp_path / "run"
    run.mkdir()
    return run


@pytest.mark.parametrize("rf_freq, lo_freq, stop", [(2.402e9, 2.382e9, 200e-9),
                                                    (2.480e9, 2.460e9, 200e-9),
                                                    (2.444e9, 2.442e9, 600e-9)])
def test_circuit_gain_on_its_lo(signoff_env, tmp_path, monkeypatch, rf_freq, lo_freq, stop):
    run = fake_mixer(tmp_path, monkeypatch)
    gain = model.circuit_gain(str(run), "mixing_edge", 3, rf_freq, lo_freq)
    assert gain == pytest.approx(20 * math.log10(7.5), abs=1e-3)

    # The mixing deck carries the code, the tone, the LO and the -40 dBm EMF,
    # and the record of two periods of a 20 MHz IF, or one of a 2 MHz IF, is
    # kept under the run's name.
    deck = (run / "mixing_edge.sp").read_text()
    assert f"lo_freq={lo_freq:.6g}" in deck and f"rf_freq={rf_freq:.6g}" in deck
    assert ".param code=3 rf_amp=0.00632456 " in deck
    assert f"tran 1e-11 {stop:.12g} 0 1e-11" in deck.splitlines()
    assert not (run / "if_wave").exists()
    assert meas.read_wrdata(run / "mixing_edge_wave", 2)[-1, 0] == pytest.approx(stop)


def test_circuit_gain_record_cut_short_fails(signoff_env, tmp_path, monkeypatch):
    short = FAKE_MIXER.format(gain=7.5, ohms=150.0).replace("stop = value(", "stop = 0.9 * value(")
    run = fake_mixer(tmp_path, monkeypatch, body=short)
    with pytest.raises(MeasureError, match="outside the record"):
        model.circuit_gain(str(run), "mixing", 3, 2.462e9, 2.442e9)


def test_circuit_gain_tells_a_factor_of_two(signoff_env, tmp_path, monkeypatch):
    run = fake_mixer(tmp_path, monkeypatch, gain=15.0)
    gain = model.circuit_gain(str(run), "mixing", 3, 2.402e9, 2.382e9)
    assert gain == pytest.approx(20 * math.log10(7.5) + 6.0206, abs=1e-3)


@pytest.mark.parametrize("body, message", [("", "no output"),
                                           ('open("if_wave", "w").write("0 1 2\\n")\n',
                                            "columns"),
                                           ("sys.exit(1)\n", "ngspice failed")])
def test_circuit_gain_fails(signoff_env, tmp_path, monkeypatch, body, message):
    run = fake_mixer(tmp_path, monkeypatch, body=body)
    with pytest.raises(MeasureError, match=message):
        model.circuit_gain(str(run), "mixing", 3, 2.402e9, 2.382e9)


def test_commutation_runs_two_if_periods(signoff_env, tmp_path, monkeypatch):
    run = fake_mixer(tmp_path, monkeypatch, ohms=150.0)
    assert model.commutation_transimpedance(str(run), 3, 0.5e-3) == pytest.approx(150.0, rel=1e-3)
    deck = (run / "commutation.sp").read_text()
    assert "tran 1e-11 2e-07 0 1e-11" in deck.splitlines()
    assert "drain_amp=0.0005 drain_freq=2.462e+09" in deck


def test_commutation_record_cut_short_fails(signoff_env, tmp_path, monkeypatch):
    short = FAKE_MIXER.format(gain=7.5, ohms=150.0).replace("stop = value(", "stop = 0.7 * value(")
    run = fake_mixer(tmp_path, monkeypatch, body=short)
    with pytest.raises(MeasureError, match="outside the record"):
        model.commutation_transimpedance(str(run), 3, 0.5e-3)


# BENCHES, WITH THE SIMULATIONS REPLACED

def fake_calibration(monkeypatch):
    monkeypatch.setattr(model, "calibrate", lambda folder: CALIBRATION)


@pytest.mark.parametrize("circuit, edge, worst", [({2.402e9: 19.5, 2.480e9: 21.3}, 2480, 1.3),
                                                  ({2.402e9: 19.3, 2.480e9: 20.2}, 2402, 0.7)])
def test_band_bench_prints_the_worse_edge(monkeypatch, capsys, tmp_path, circuit, edge, worst):
    fake_calibration(monkeypatch)
    runs = []

    def circuit_gain(folder, name, code, rf_freq, lo_freq):
        runs.append((name, code, rf_freq, lo_freq))
        return circuit[rf_freq]

    monkeypatch.setattr(model, "circuit_gain", circuit_gain)
    monkeypatch.setattr(model, "model_gain", lambda folder, name, values, rf, lo: 20.0)
    assert model.band(str(tmp_path)) == 0
    printed = figures(capsys.readouterr().out)

    assert runs == [("mixing_2402", 3, 2.402e9, 2.382e9), ("mixing_2480", 3, 2.480e9, 2.460e9)]
    assert printed["gain_error_db"] == pytest.approx(worst)
    assert printed["worst_edge_mhz"] == edge
    assert printed["gain_error_2402_db"] == pytest.approx(abs(20.0 - circuit[2.402e9]))
    assert printed["gain_error_2480_db"] == pytest.approx(abs(20.0 - circuit[2.480e9]))


def test_band_bench_fails_with_a_failed_edge(monkeypatch, capsys, tmp_path):
    fake_calibration(monkeypatch)

    def circuit_gain(folder, name, code, rf_freq, lo_freq):
        if rf_freq > 2.45e9:
            raise MeasureError("mixing_2480: ngspice failed (1)")
        return 20.0

    monkeypatch.setattr(model, "circuit_gain", circuit_gain)
    monkeypatch.setattr(model, "model_gain", lambda folder, name, values, rf, lo: 20.0)
    with pytest.raises(MeasureError, match="2480"):
        model.band(str(tmp_path))
    assert "gain_error_db" not in capsys.readouterr().out


def fake_gains(monkeypatch, circuit, modelled):
    """circuit_gain and model_gain from tables by RF, with every call kept."""
    runs, models = [], []

    def circuit_gain(folder, name, code, rf_freq, lo_freq):
        runs.append((name, code, rf_freq, lo_freq))
        return circuit[rf_freq]

    def model_gain(folder, name, values, rf_freq, lo_freq):
        models.append((name, values["a1"], rf_freq, lo_freq))
        return modelled[rf_freq]

    monkeypatch.setattr(model, "circuit_gain", circuit_gain)
    monkeypatch.setattr(model, "model_gain", model_gain)
    return runs, models


def test_gain_bench_at_20mhz(monkeypatch, capsys, tmp_path):
    fake_calibration(monkeypatch)
    runs, models = fake_gains(monkeypatch, {2.462e9: 22.6}, {2.462e9: 22.5})
    assert model.gain(str(tmp_path)) == 0
    printed = figures(capsys.readouterr().out)

    # One circuit run and one model run, at the calibration tone
    assert runs == [("mixing", 3, 2.462e9, 2.442e9)]
    assert models == [("model", pytest.approx(0.0397 + 0.0545 * 0.775), 2.462e9, 2.442e9)]
    assert printed["gain_error_db"] == pytest.approx(0.1)
    assert printed["cg_db"] == pytest.approx(22.6)
    assert printed["commutation"] == pytest.approx(0.17)
    assert not any("2mhz" in name for name in printed)


@pytest.mark.parametrize("circuit_db, model_db, error", [(22.9, 23.5, 0.6), (23.5, 22.9, 0.6),
                                                         (21.0, 22.0, 1.0)])
def test_product_bench_on_the_calibration_lo(monkeypatch, capsys, tmp_path, circuit_db, model_db,
                                             error):
    fake_calibration(monkeypatch)
    runs, models = fake_gains(monkeypatch, {2.444e9: circuit_db}, {2.444e9: model_db})
    assert model.product(str(tmp_path)) == 0
    printed = figures(capsys.readouterr().out)

    # The 2 MHz IF on the calibration LO, with a1 read at 2.444 GHz
    assert runs == [("mixing", 3, 2.444e9, 2.442e9)]
    assert models == [("model", pytest.approx(0.0397 + 0.0545 * 0.55), 2.444e9, 2.442e9)]
    assert printed["cg_db"] == pytest.approx(circuit_db)
    assert printed["model_cg_db"] == pytest.approx(model_db)
    assert printed["gain_error_db"] == pytest.approx(error)
    assert printed["trim_code"] == 3
    assert printed["trim_error_pct"] == pytest.approx(-0.4)


@pytest.mark.parametrize("bench", ["gain", "product"])
def test_gain_benches_fail_with_a_failed_run(monkeypatch, capsys, tmp_path, bench):
    fake_calibration(monkeypatch)

    def circuit_gain(folder, name, code, rf_freq, lo_freq):
        raise MeasureError("mixing: no output if_wave")

    monkeypatch.setattr(model, "circuit_gain", circuit_gain)
    monkeypatch.setattr(model, "model_gain", lambda folder, name, values, rf, lo: 22.5)
    with pytest.raises(MeasureError, match="mixing"):
        model.MODES[bench](str(tmp_path))
    assert capsys.readouterr().out == ""


# THE PRODUCT'S ANGLE IN THE IIP3 BENCH

def two_tone_wave(angle_deg):
    """An IF record whose product lies angle_deg from 2 f1 - f2 of its tones."""
    time = np.arange(0, 600e-9 + 1e-15, 20e-12)
    phase = 2 * np.pi * time
    wave = (0.024 * np.cos(phase * 20e6 + 0.4) + 0.024 * np.cos(phase * 30e6 - 0.9)
            + 2.4e-5 * np.cos(phase * 10e6 + 2 * 0.4 + 0.9 + np.radians(angle_deg)))
    return np.column_stack([time, wave])


def fake_iip3_blocks(monkeypatch, angle_deg):
    monkeypatch.setattr(conversion, "trim_search", lambda folder: (3, 0.5))
    monkeypatch.setattr(model, "stack", lambda folder, code: (BAND, DRAIN, 4.0))
    monkeypatch.setattr(model, "if_load", lambda folder, code: (900.0, 1.2e8))
    monkeypatch.setattr(conversion, "two_tone_record",
                        lambda folder, code: two_tone_wave(angle_deg))


def test_iip3_bench_prints_the_angle_and_the_intercept(binary, monkeypatch, capsys, tmp_path):
    fake_iip3_blocks(monkeypatch, 188.0)
    assert model.iip3(str(tmp_path)) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["product_angle_deg"] == pytest.approx(-172.0, abs=0.01)
    assert printed["im3_angle_cos"] == pytest.approx(math.cos(math.radians(8.0)), abs=1e-4)
    assert printed["a3_over_a1"] < 0
    assert printed["two_tone_iip3_dbm"] == pytest.approx(-15.0, abs=0.01)
    assert printed["iip3_dbm"] == pytest.approx(-15.0, abs=0.3)


@pytest.mark.parametrize("angle", [112.0, -80.0])
def test_iip3_bench_leaves_an_undecided_sign_to_the_row(monkeypatch, capsys, tmp_path, angle):
    fake_iip3_blocks(monkeypatch, angle)
    monkeypatch.setattr(model, "run_model", lambda *args, **kwargs: pytest.fail("model run"))
    assert model.iip3(str(tmp_path)) == 0
    captured = capsys.readouterr()
    printed = figures(captured.out)
    assert printed["im3_angle_cos"] == pytest.approx(abs(math.cos(math.radians(angle))),
                                                     abs=1e-4)
    assert printed["im3_angle_cos"] < model.DECIDED
    assert "iip3_dbm" not in printed and "a3_over_a1" not in printed
    assert "no sign for a3" in captured.err
