"""The behavioural model's signoff command benches.

Usage: model.py iip3       (model IIP3 from tones at 2.444 and 2.445 GHz)
       model.py gain       (model against the whole circuit at 20 MHz IF)
       model.py product    (the whole circuit's gain at the 2 MHz product IF, and the model's)
       model.py band       (the same at 20 MHz IF, RF at 2.402 and 2.480 GHz, LO 20 MHz below)
"""

import collections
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
PRODUCT_RF = 2.444e9                       # 2 MHz product IF on LO_FREQ
BAND_RF = (2.402e9, 2.480e9)
BAND_IF = 20e6                             # LO this far below each band edge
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

def run_model(folder, parameters, tones, level_dbm, record, name="model", binary=BINARY,
              lo_freq=LO_FREQ):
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
                 f"+lo_hz={lo_freq:.12e}", f"+tone1_hz={tones[0]:.12e}",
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
    """Complex value of an .ac sweep at one frequency, interpolated between its points."""
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=complex)
    if freq.ndim != 1 or values.shape != freq.shape or freq.size < 2:
        raise meas.MeasureError("the sweep needs two or more points, one value each")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise meas.MeasureError("the sweep holds a NaN or inf value")
    if np.any(np.diff(freq) <= 0):
        raise meas.MeasureError("the sweep's frequencies do not rise")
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
    text = conversion.deck_text("commutation.sp", params)

    # Two IF periods after 100 ns read the same as the 600 ns record within
    # 0.002 dB, at a third of the run time.
    window = conversion.gain_window(GAIN_IF)
    text = conversion.transient(text, conversion.STEP, window[1])
    conversion.simulate(folder, "commutation", text, ["if_wave"])
    wave = kept_wave(folder, "commutation")
    return meas.tone_amplitude(wave[:, 0], wave[:, 1], GAIN_IF, *window) / drain_amp


def kept_wave(folder, name):
    """The IF record that a deck just wrote, renamed after the deck so the next run keeps it."""
    kept = os.path.join(folder, f"{name}_wave")
    os.replace(os.path.join(folder, "if_wave"), kept)
    return meas.read_wrdata(kept, 2)


def circuit_gain(folder, name, code, rf_freq, lo_freq, level_dbm=GAIN_LEVEL_DBM):
    """Gain in dB of the whole circuit, as the cg bench takes it, at this RF and LO."""
    amplitude = meas.dbm_to_amplitude(level_dbm)
    params = {"code": code, "rf_freq": f"{rf_freq:.6g}", "rf_amp": f"{2 * amplitude:.6g}",
              "lo_freq": f"{lo_freq:.6g}"}
    window = conversion.gain_window(rf_freq - lo_freq)
    text = conversion.transient(conversion.deck_text("mixing.sp", params), conversion.STEP,
                                window[1])
    conversion.simulate(folder, name, text, ["if_wave"])
    wave = kept_wave(folder, name)
    if_amplitude = meas.tone_amplitude(wave[:, 0], wave[:, 1], rf_freq - lo_freq, *window)
    return 20 * math.log10(if_amplitude / amplitude)


class UndecidedSign(meas.MeasureError):
    """A two-tone product too near quadrature to give the sign of a3."""

    def __init__(self, angle):
        super().__init__(f"the product is {angle:.0f} degrees from the tones' 2 f1 - f2,"
                         " which gives no sign for a3")
        self.angle = angle


def angle_alignment(angle):
    """|cos| of the product's angle, 1 where a memoryless cubic of either sign puts it."""
    try:
        angle = float(angle)
    except (TypeError, ValueError):
        raise meas.MeasureError(f"product angle {angle!r} is not a number") from None
    if not math.isfinite(angle):
        raise meas.MeasureError(f"product angle {angle} is not finite")
    return abs(math.cos(math.radians(angle)))


def fit_cubic(fundamental, upper, product, amplitude):
    """a3/a1 and the product's angle, the sign of a3 read from the angle.

    A product within DECIDED (as a cosine) of quadrature fits no memoryless
    cubic of either sign, and raises UndecidedSign with the angle.
    """
    angle = meas.product_angle(fundamental, upper, product)
    if angle_alignment(angle) < DECIDED:
        raise UndecidedSign(angle)
    sign = math.copysign(1, math.cos(math.radians(angle)))
    return meas.cubic_ratio(fundamental, upper, product, amplitude, sign=sign), angle


def gain_error(model_db, circuit_db):
    """|model - circuit| of two gains in dB."""
    try:
        model_db, circuit_db = float(model_db), float(circuit_db)
    except (TypeError, ValueError):
        raise meas.MeasureError(f"gains {model_db!r} and {circuit_db!r} are not numbers") from None
    if not (math.isfinite(model_db) and math.isfinite(circuit_db)):
        raise meas.MeasureError(f"gains {model_db} and {circuit_db} dB are not finite")
    return abs(model_db - circuit_db)


def worst_error(errors):
    """Point and value of the largest gain error, from point: error in dB."""
    if len(errors) < 2:
        raise meas.MeasureError(f"{len(errors)} points, the band needs both edges")
    point, value = meas.worst(errors, largest=True)
    least = meas.worst(errors, largest=False)
    if not math.isfinite(value) or least[1] < 0:
        raise meas.MeasureError(f"gain errors {errors} are not all magnitudes")
    return point, value


def noise_density(nf_db, rs=SOURCE_OHMS, t0=T0):
    """Own noise of the circuit as a one-sided EMF density, V^2/Hz."""
    return 4 * meas.BOLTZMANN * t0 * rs * (10 ** (nf_db / 10) - 1)


# CALIBRATION
# Every figure of the model comes from the block simulations at GAIN_RF on
# LO_FREQ, so a tone elsewhere shows how far the model reaches from there.
Calibration = collections.namedtuple(
    "Calibration", "code trim_error_pct freq drain nf_db if_ohms if_pole_hz commutation")


def calibrate(folder):
    """Trim code and block figures at the calibration point, the stack's .ac over the band."""
    code, trim_error = conversion.trim_search(folder)
    freq, drain, nf_db = stack(folder, code)
    ohms, pole = if_load(folder, code)

    # The quad is driven with the drain current that the tone gives the stack.
    emf = 2 * meas.dbm_to_amplitude(GAIN_LEVEL_DBM)
    a1 = abs(at_frequency(freq, drain, GAIN_RF))
    transimpedance = commutation_transimpedance(folder, code, a1 * emf)
    commutation = transimpedance / one_pole(ohms, pole, GAIN_IF)
    return Calibration(code, trim_error, freq, drain, nf_db, ohms, pole, commutation)


def parameters_at(calibration, rf_freq):
    """Small-signal parameters for one tone at rf_freq, with a1 read off the stack's .ac there."""
    return {"a1": abs(at_frequency(calibration.freq, calibration.drain, rf_freq)), "a3": 0.0,
            "commutation": calibration.commutation, "if_ohms": calibration.if_ohms,
            "if_pole_hz": calibration.if_pole_hz, "noise_v2_hz": noise_density(calibration.nf_db),
            "seed": SEED}


def model_gain(folder, name, parameters, rf_freq, lo_freq, level_dbm=GAIN_LEVEL_DBM):
    """Gain in dB of the model for one tone, over the window that the circuit's gain uses."""
    window = conversion.gain_window(rf_freq - lo_freq)
    time, vif = run_model(folder, parameters, (rf_freq,), level_dbm, window, name=name,
                          lo_freq=lo_freq)
    amplitude = meas.tone_amplitude(time, vif, rf_freq - lo_freq, *window)
    return 20 * math.log10(amplitude / meas.dbm_to_amplitude(level_dbm))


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
    post.emit("trim_code", code)
    post.emit("a1_ms", a1 * 1e3)
    intercept, _, _ = meas.third_order_intercept(time, vif, conversion.TWO_TONE_LEVEL_DBM,
                                                 *conversion.TWO_TONE_IF, *conversion.WINDOW)
    post.emit("two_tone_iip3_dbm", intercept)

    # An undecided sign leaves a3 and the intercept out. The im3_angle_cos
    # row then fails this corner on the figure printed here.
    try:
        ratio, angle = fit_cubic(fundamental, upper, product, emf)
    except UndecidedSign as undecided:
        post.emit("product_angle_deg", undecided.angle)
        post.emit("im3_angle_cos", angle_alignment(undecided.angle))
        print(f"note: {undecided}, so the model is not run", file=sys.stderr)
        return 0
    post.emit("product_angle_deg", angle)
    post.emit("im3_angle_cos", angle_alignment(angle))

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
    post.emit("a3_over_a1", ratio)
    post.emit("iip3_dbm", intercept)
    return 0


def gain(folder):
    calibration = calibrate(folder)
    circuit_db = circuit_gain(folder, "mixing", calibration.code, GAIN_RF, LO_FREQ)
    parameters = parameters_at(calibration, GAIN_RF)
    model_db = model_gain(folder, "model", parameters, GAIN_RF, LO_FREQ)

    post.emit("trim_code", calibration.code)
    post.emit("a1_ms", parameters["a1"] * 1e3)
    post.emit("commutation", calibration.commutation)
    post.emit("if_ohms", calibration.if_ohms)
    post.emit("if_pole_mhz", calibration.if_pole_hz / 1e6)
    post.emit("nf_db", calibration.nf_db)
    post.emit("cg_db", circuit_db)
    post.emit("model_cg_db", model_db)
    post.emit("gain_error_db", gain_error(model_db, circuit_db))
    return 0


def product(folder):
    """The product IF bench: the whole circuit at 2 MHz IF, and the model calibrated at 20 MHz.

    The 600 ns transient of a 2 MHz IF is the longest of the gain runs, so the
    model's comparison there is made here, on the same record, and not by a
    second run of the same deck in the gain bench.
    """
    calibration = calibrate(folder)
    circuit_db = circuit_gain(folder, "mixing", calibration.code, PRODUCT_RF, LO_FREQ)
    parameters = parameters_at(calibration, PRODUCT_RF)
    model_db = model_gain(folder, "model", parameters, PRODUCT_RF, LO_FREQ)

    post.emit("trim_code", calibration.code)
    post.emit("trim_error_pct", calibration.trim_error_pct)
    post.emit("cg_db", circuit_db)
    post.emit("a1_ms", parameters["a1"] * 1e3)
    post.emit("commutation", calibration.commutation)
    post.emit("model_cg_db", model_db)
    post.emit("gain_error_db", gain_error(model_db, circuit_db))
    return 0


def band(folder):
    calibration = calibrate(folder)
    post.emit("trim_code", calibration.code)
    post.emit("commutation", calibration.commutation)

    errors = {}
    for rf_freq in BAND_RF:
        label = f"{rf_freq / 1e6:.0f}"
        lo_freq = rf_freq - BAND_IF
        circuit_db = circuit_gain(folder, f"mixing_{label}", calibration.code, rf_freq, lo_freq)
        parameters = parameters_at(calibration, rf_freq)
        model_db = model_gain(folder, f"model_{label}", parameters, rf_freq, lo_freq)
        errors[label] = gain_error(model_db, circuit_db)
        post.emit(f"a1_{label}_ms", parameters["a1"] * 1e3)
        post.emit(f"cg_{label}_db", circuit_db)
        post.emit(f"model_cg_{label}_db", model_db)
        post.emit(f"gain_error_{label}_db", errors[label])

    edge, worst = worst_error(errors)
    post.emit("worst_edge_mhz", float(edge))
    post.emit("gain_error_db", worst)
    return 0


MODES = {"iip3": iip3, "gain": gain, "product": product, "band": band}


def main(argv):
    if len(argv) != 2 or argv[1] not in MODES:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        status = MODES[argv[1]](post.run_folder())
    except (meas.MeasureError, OSError, KeyError) as error:
        print(f"model.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    post.emit("cpu_s", meas.cpu_seconds())
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
