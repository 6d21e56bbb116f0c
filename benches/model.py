"""The behavioural model's two signoff command benches.

Usage: model.py iip3   (model IIP3 from tones at 2.444 and 2.445 GHz)
       model.py gain   (model against the whole circuit at 20 MHz IF)
"""

import math
import os
import subprocess
import sys

import numpy as np

import conversion
import meas
import post

ROOT = conversion.ROOT
BINARY = os.path.join(ROOT, "build", "model", "rxfe_model")
PARAMETERS = ("a1", "a3", "commutation", "if_ohms", "if_pole_hz", "noise_v2_hz", "seed")
SEED = 1
SOURCE_OHMS = 50.0
T0 = 290.0

LO_FREQ = post.LO_FREQ
GAIN_RF = 2.462e9
GAIN_IF = GAIN_RF - LO_FREQ
GAIN_LEVEL_DBM = -40.0
IIP3_TONES = (2.444e9, 2.445e9)
IIP3_IF = (IIP3_TONES[0] - LO_FREQ, 2 * IIP3_TONES[0] - IIP3_TONES[1] - LO_FREQ)
IIP3_LEVEL_DBM = -40.0                     # IM3 some 25 dB over the model's noise in 250 kHz
IIP3_RECORD = (20e-9, 20e-9 + 4e-6)        # four periods of the 1 MHz spacing
TWO_TONE_IF = conversion.TWO_TONE_IF + (conversion.TWO_TONE_RF[1] - LO_FREQ,)
TIMEOUT = 600
DECIDED = 0.5                              # |cos| of the product angle that reads a sign


# PARAMETER FILE

def write_parameters(path, values):
    missing = [name for name in PARAMETERS if name not in values]
    extra = [name for name in values if name not in PARAMETERS]
    if missing or extra:
        raise meas.MeasureError(f"parameters missing {missing}, unknown {extra}")
    for name in PARAMETERS:
        if not math.isfinite(values[name]):
            raise meas.MeasureError(f"parameter {name} is not finite")
    with open(path, "w") as handle:
        for name in PARAMETERS:
            handle.write(f"{name} {values[name]:.9e}\n")


def read_parameters(path):
    values = {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise meas.MeasureError(f"{path}: cannot read ({error})") from None
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if len(words) != 2 or words[0] not in PARAMETERS or words[0] in values:
            raise meas.MeasureError(f"{path}:{number}: not a parameter line: {line!r}")
        try:
            values[words[0]] = float(words[1])
        except ValueError:
            raise meas.MeasureError(f"{path}:{number}: {words[1]!r} is not a number") from None
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise meas.MeasureError(f"{path}: missing {', '.join(missing)}")
    return values


# VERILATOR RUN

def run_model(folder, parameters, tones, level_dbm, record, name="model", binary=BINARY):
    """IF record (time, volts) of the model with one or two tones of level_dbm each."""
    if not os.path.isfile(binary):
        raise meas.MeasureError(f"{binary} is missing (make model builds it)")
    if len(tones) not in (1, 2):
        raise meas.MeasureError(f"one or two tones, not {len(tones)}")
    params_path = os.path.join(folder, f"{name}.par")
    write_parameters(params_path, parameters)
    out_path = os.path.join(folder, f"{name}_if")
    if os.path.exists(out_path):
        os.remove(out_path)

    emf = 2 * meas.dbm_to_amplitude(level_dbm)
    arguments = [binary, f"+params={params_path}", f"+out={out_path}",
                 f"+lo_hz={LO_FREQ:.12e}", f"+tone1_hz={tones[0]:.12e}",
                 f"+tone2_hz={tones[1] if len(tones) == 2 else 0.0:.12e}",
                 f"+emf_v={emf:.12e}", f"+record_s={record[0]:.12e}",
                 f"+stop_s={record[1]:.12e}"]
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        try:
            result = subprocess.run(arguments, cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL, timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            raise meas.MeasureError(f"{name}: the model ran past {TIMEOUT} s") from None
    if result.returncode != 0:
        with open(os.path.join(folder, f"{name}.log")) as log:
            tail = " ".join(log.read().split()[-20:])
        raise meas.MeasureError(f"{name}: the model failed ({result.returncode}): {tail}")
    data = meas.read_wrdata(out_path, 2)
    return data[:, 0], data[:, 1]


# BLOCK SIMULATIONS

def stack(folder, code):
    """Drain current of M3 and M4 per volt of EMF across the band, and the stack's NF."""
    conversion.simulate(folder, "stack", conversion.deck_text("stack.sp", {"code": code}),
                        ["stack_drain", "rf_noise", "rf_gain"])
    data = meas.read_wrdata(os.path.join(folder, "stack_drain"), 3)
    rf_noise = meas.read_wrdata(os.path.join(folder, "rf_noise"), 2)[0, 1]
    rf_gain = meas.read_wrdata(os.path.join(folder, "rf_gain"), 3)[0]
    nf_db = meas.noise_figure_db(rf_noise ** 2, rf_gain[1] ** 2 + rf_gain[2] ** 2)
    return data[:, 0], data[:, 1] + 1j * data[:, 2], nf_db


def at_frequency(freq, values, wanted):
    if not freq[0] <= wanted <= freq[-1]:
        raise meas.MeasureError(f"{wanted:g} Hz lies outside the sweep")
    return complex(np.interp(wanted, freq, values.real) + 1j * np.interp(wanted, freq, values.imag))


def if_load(folder, code):
    """Differential IF load as R and one pole."""
    conversion.simulate(folder, "if_load", conversion.deck_text("if_load.sp", {"code": code}),
                        ["if_load"])
    data = meas.read_wrdata(os.path.join(folder, "if_load"), 3)
    return meas.one_pole_fit(data[:, 0], np.hypot(data[:, 1], data[:, 2]))


def one_pole(ohms, pole, freq):
    return ohms / math.hypot(1, freq / pole)


def commutation_transimpedance(folder, code, drain_amp):
    """IF volts per amp of differential drain current at GAIN_RF."""
    params = {"code": code, "drain_amp": f"{drain_amp:.6g}", "drain_freq": f"{GAIN_RF:.6g}"}
    conversion.simulate(folder, "commutation", conversion.deck_text("commutation.sp", params),
                        ["if_wave"])
    wave = meas.read_wrdata(os.path.join(folder, "if_wave"), 2)
    return meas.tone_amplitude(wave[:, 0], wave[:, 1], GAIN_IF, *conversion.WINDOW) / drain_amp


def fit_cubic(fundamental, upper, product, amplitude):
    """a3/a1 and the product's angle, compressive where the angle leaves the sign open.

    A product near quadrature fits no real cubic. Its size still sets the
    intercept, so a3 then takes the compressive sign that an RF model gives
    a third-order term by default, and the angle is printed beside it.
    """
    angle = meas.product_angle(fundamental, upper, product)
    alignment = math.cos(math.radians(angle))
    sign = math.copysign(1, alignment) if abs(alignment) >= DECIDED else -1
    if abs(alignment) < DECIDED:
        print(f"note: the product is {angle:.0f} degrees from the tones' 2 f1 - f2, so a3 is"
              " taken compressive", file=sys.stderr)
    return meas.cubic_ratio(fundamental, upper, product, amplitude, sign=sign), angle


def noise_density(nf_db, rs=SOURCE_OHMS, t0=T0):
    """Own noise of the circuit as a one-sided EMF density, V^2/Hz."""
    return 4 * meas.BOLTZMANN * t0 * rs * (10 ** (nf_db / 10) - 1)


# BENCHES

def iip3(folder):
    code, _ = conversion.trim_search(folder)
    freq, drain, nf_db = stack(folder, code)
    a1 = abs(at_frequency(freq, drain, IIP3_TONES[0]))
    ohms, pole = if_load(folder, code)

    # a3 from the whole circuit's two-tone, as a ratio to a1
    wave = conversion.two_tone_record(folder, code)
    time, vif = wave[:, 0], wave[:, 1]
    fundamental, product, upper = (meas.tone_phasor(time, vif, freq_if, *conversion.WINDOW)
                                   for freq_if in TWO_TONE_IF)
    emf = 2 * meas.dbm_to_amplitude(conversion.TWO_TONE_LEVEL_DBM)
    ratio, angle = fit_cubic(fundamental, upper, product, emf)

    # The two-tone's own fundamental sets the commutation gain here. The
    # intercept does not depend on it, and the gain bench measures it apart.
    a1_two_tone = abs(at_frequency(freq, drain, conversion.TWO_TONE_RF[0]))
    small_signal = abs(fundamental) / (1 + 2.25 * ratio * emf ** 2)
    commutation = small_signal / (emf * a1_two_tone * one_pole(ohms, pole, TWO_TONE_IF[0]))

    parameters = {"a1": a1, "a3": ratio * a1, "commutation": commutation, "if_ohms": ohms,
                  "if_pole_hz": pole, "noise_v2_hz": noise_density(nf_db), "seed": SEED}
    time, vif = run_model(folder, parameters, IIP3_TONES, IIP3_LEVEL_DBM, IIP3_RECORD)
    intercept, _, _ = meas.third_order_intercept(time, vif, IIP3_LEVEL_DBM, *IIP3_IF,
                                                 *IIP3_RECORD)

    post.emit("trim_code", code)
    post.emit("a1_ms", a1 * 1e3)
    post.emit("a3_over_a1", ratio)
    post.emit("product_angle_deg", angle)
    post.emit("two_tone_iip3_dbm", conversion.TWO_TONE_LEVEL_DBM
              + 10 * math.log10(abs(fundamental) / abs(product)))
    post.emit("iip3_dbm", intercept)
    return 0


def gain(folder):
    code, _ = conversion.trim_search(folder)
    freq, drain, nf_db = stack(folder, code)
    a1 = abs(at_frequency(freq, drain, GAIN_RF))
    ohms, pole = if_load(folder, code)

    # The quad is driven with the drain current that the tone gives the stack.
    emf = 2 * meas.dbm_to_amplitude(GAIN_LEVEL_DBM)
    transimpedance = commutation_transimpedance(folder, code, a1 * emf)
    commutation = transimpedance / one_pole(ohms, pole, GAIN_IF)

    circuit_db = conversion.conversion_gain(folder, code, GAIN_RF, GAIN_IF, GAIN_LEVEL_DBM)
    parameters = {"a1": a1, "a3": 0.0, "commutation": commutation, "if_ohms": ohms,
                  "if_pole_hz": pole, "noise_v2_hz": noise_density(nf_db), "seed": SEED}
    time, vif = run_model(folder, parameters, (GAIN_RF,), GAIN_LEVEL_DBM, conversion.WINDOW)
    amplitude = meas.tone_amplitude(time, vif, GAIN_IF, *conversion.WINDOW)
    model_db = 20 * math.log10(amplitude / meas.dbm_to_amplitude(GAIN_LEVEL_DBM))

    post.emit("trim_code", code)
    post.emit("a1_ms", a1 * 1e3)
    post.emit("commutation", commutation)
    post.emit("if_ohms", ohms)
    post.emit("if_pole_mhz", pole / 1e6)
    post.emit("nf_db", nf_db)
    post.emit("cg_db", circuit_db)
    post.emit("model_cg_db", model_db)
    post.emit("gain_error_db", abs(model_db - circuit_db))
    return 0


MODES = {"iip3": iip3, "gain": gain}


def main(argv):
    if len(argv) != 2 or argv[1] not in MODES:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        return MODES[argv[1]](post.run_folder())
    except (meas.MeasureError, OSError, KeyError) as error:
        print(f"model.py {argv[1]}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
