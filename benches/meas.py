import math
import os
import resource

import numpy as np

BOLTZMANN = 1.380649e-23


class MeasureError(ValueError):
    """The input cannot give a figure."""


class NoResonance(MeasureError):
    """A well-formed sweep that holds no resonance."""


# RUN FOLDER AND FIGURES

def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        raise MeasureError("SIGNOFF_DIR is not set to a run folder")
    return folder


def emit(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def cpu_seconds():
    """CPU seconds, user and system, of this process and of every simulation it has waited for."""
    return sum(usage.ru_utime + usage.ru_stime
               for usage in (resource.getrusage(resource.RUSAGE_SELF),
                             resource.getrusage(resource.RUSAGE_CHILDREN)))


# INPUT CHECKS

def _array(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: not numeric ({error})") from None
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: NaN or inf value")
    return array


def _scalar(value, name):
    array = _array(value, name)
    if array.ndim != 0:
        raise MeasureError(f"{name}: expected a single number")
    return float(array)


def _trace(x, y, x_name="t"):
    x = _array(x, x_name)
    y = _array(y, "y")
    if x.ndim != 1 or y.shape != x.shape:
        raise MeasureError(f"{x_name} and y must be 1-D and of equal length")
    if x.size < 2:
        raise MeasureError(f"too few points ({x.size})")
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{x_name} is not strictly increasing")
    return x, y


def _window(t, start, stop):
    start = _scalar(start, "start")
    stop = _scalar(stop, "stop")
    if not start < stop:
        raise MeasureError(f"empty window [{start:g}, {stop:g}]")

    # Let a bound that misses the record end by rounding alone count as the end.
    slack = 1e-9 * (t[-1] - t[0])
    if start < t[0] - slack or stop > t[-1] + slack:
        raise MeasureError(
            f"window [{start:g}, {stop:g}] outside the record [{t[0]:g}, {t[-1]:g}]")
    return max(start, t[0]), min(stop, t[-1])


def _clip(t, y, start, stop):
    inside = (t > start) & (t < stop)
    edges = np.interp([start, stop], t, y)
    return (np.concatenate(([start], t[inside], [stop])),
            np.concatenate(([edges[0]], y[inside], [edges[1]])))


def _result(array):
    return float(array) if np.ndim(array) == 0 else array


# WRDATA FILES

def read_wrdata(path, columns):
    """Numeric columns of an ngspice wrdata file, checked against the expected count."""
    if isinstance(columns, bool) or not isinstance(columns, int) or columns < 1:
        raise MeasureError(f"bad column count {columns!r}")
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    rows = []
    first = True
    for number, line in enumerate(lines, start=1):
        tokens = line.split()
        if not tokens:
            continue
        if len(tokens) != columns:
            raise MeasureError(
                f"{path}:{number}: {len(tokens)} columns, expected {columns}")

        # wr_vecnames puts one line of vector names first
        header = first and not any(_is_number(token) for token in tokens)
        first = False
        if header:
            continue

        try:
            rows.append([float(token) for token in tokens])
        except ValueError:
            raise MeasureError(
                f"{path}:{number}: non-numeric token in {line.strip()!r}") from None

    if not rows:
        raise MeasureError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or inf value")
    return data


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


# TRANSIENT RECORDS

def mean_over(t, y, start, stop):
    """Time-weighted mean of y over [start, stop]."""
    t, y = _trace(t, y)
    start, stop = _window(t, start, stop)
    tw, yw = _clip(t, y, start, stop)
    area = np.sum(0.5 * (yw[1:] + yw[:-1]) * np.diff(tw))
    return float(area / (stop - start))


def tone_amplitude(t, y, freq, start, stop, points=65536):
    """Peak amplitude of the freq component of y over a window of whole periods."""
    return abs(tone_phasor(t, y, freq, start, stop, points))


def tone_phasor(t, y, freq, start, stop, points=65536):
    """Complex amplitude of the freq component of y, cosine phase at t = 0."""
    t, y = _trace(t, y)
    freq = _scalar(freq, "freq")
    if freq <= 0:
        raise MeasureError(f"tone frequency must be positive, got {freq:g}")
    start, stop = _window(t, start, stop)
    if isinstance(points, bool) or not isinstance(points, int):
        raise MeasureError(f"bad point count {points!r}")

    periods = (stop - start) * freq
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > 1e-6 * whole:
        raise MeasureError(
            f"window of {stop - start:g} s holds {periods:.6g} periods of {freq:g} Hz")
    if points <= 2 * whole:
        raise MeasureError(f"{points} points cannot resolve {whole} periods")

    # The grid leaves out stop, which is the same phase as start.
    grid = start + (stop - start) * np.arange(points) / points
    samples = np.interp(grid, t, y)
    phase = 2 * np.pi * whole * np.arange(points) / points
    bin_value = np.sum(samples * np.exp(-1j * phase))
    return complex(2 * bin_value / points * np.exp(-2j * np.pi * freq * start))


def settle_time(t, y, t_edge, band=0.02, final_window=None, final=None):
    """Time from t_edge to the last exit of y from final*(1 +- band).

    final_window defaults to the last tenth of the record after t_edge, and
    final to the mean of y over that window. A final given from elsewhere
    (another run) must still hold y inside its band over the whole window.
    """
    t, y = _trace(t, y)
    t_edge = _scalar(t_edge, "t_edge")
    band = _scalar(band, "band")
    if not t[0] <= t_edge < t[-1]:
        raise MeasureError(f"edge at {t_edge:g} outside the record [{t[0]:g}, {t[-1]:g}]")
    if not 0 < band < 1:
        raise MeasureError(f"band must lie in (0, 1), got {band:g}")
    if final_window is None:
        final_window = 0.1 * (t[-1] - t_edge)
    final_window = _scalar(final_window, "final_window")
    if not 0 < final_window <= t[-1] - t_edge:
        raise MeasureError(f"final window {final_window:g} s does not fit after the edge")

    final_start = t[-1] - final_window
    if final is None:
        final = mean_over(t, y, final_start, t[-1])
    final = _scalar(final, "final")
    if final == 0:
        raise MeasureError("final value is zero, so a relative band is undefined")
    half_width = abs(final) * band
    low, high = final - half_width, final + half_width

    _, tail = _clip(t, y, final_start, t[-1])
    if np.any((tail < low) | (tail > high)):
        raise MeasureError(
            f"not settled: the last {final_window:g} s leave the band around {final:g}")

    tw, yw = _clip(t, y, t_edge, t[-1])
    outside = np.flatnonzero((yw < low) | (yw > high))
    if outside.size == 0:
        return 0.0

    # Interpolate the re-entry between the last sample outside and the next one.
    index = outside[-1]
    limit = low if yw[index] < low else high
    fraction = (limit - yw[index]) / (yw[index + 1] - yw[index])
    return float(tw[index] + fraction * (tw[index + 1] - tw[index]) - t_edge)


def least_over(t, y, start, stop):
    """Least value of y over [start, stop], the window's ends interpolated."""
    t, y = _trace(t, y)
    start, stop = _window(t, start, stop)
    _, yw = _clip(t, y, start, stop)
    return float(yw.min())


# SWEEPS

def resonance(freq, re, im):
    """Frequency where the phase of Z falls through zero, nearest the |Z| peak."""
    freq, re = _trace(freq, re, "freq")
    _, im = _trace(freq, im, "freq")
    phase = np.arctan2(im, re)

    # Only the passive half-plane counts. A jump from +180 to -180 degrees
    # would also change the sign of the phase.
    falls = np.flatnonzero((phase[:-1] > 0) & (phase[1:] <= 0) & (re[:-1] > 0) & (re[1:] > 0))
    if falls.size == 0:
        raise NoResonance("the phase of Z never goes from inductive to capacitive")

    crossings = []
    for index in falls:
        fraction = phase[index] / (phase[index] - phase[index + 1])
        crossings.append(freq[index] + fraction * (freq[index + 1] - freq[index]))
    crossings = np.array(crossings)

    peak = freq[np.argmax(np.hypot(re, im))]
    return float(crossings[np.argmin(np.abs(crossings - peak))])


def pick_code(res_by_code, target):
    """Code whose resonance is closest to target, and its error in percent.

    A code whose resonance lies outside the sweep is given as None and left
    out of the pick.
    """
    target = _scalar(target, "target")
    if target <= 0:
        raise MeasureError(f"target must be positive, got {target:g}")
    candidates = [(abs(_scalar(f, f"code {code}") - target), code, float(f))
                  for code, f in res_by_code.items() if f is not None]
    if not candidates:
        raise MeasureError("no code has a resonance to pick from")
    _, code, f = min(candidates, key=lambda entry: (entry[0], entry[1]))
    return code, (f - target) / target * 100


def s11_db(re, im, z0=50.0):
    """S11 in dB of an input impedance re + j im against z0."""
    re = _array(re, "re")
    im = _array(im, "im")
    if re.shape != im.shape:
        raise MeasureError(f"re {re.shape} and im {im.shape} differ in shape")
    z = re + 1j * im
    z0 = _scalar(z0, "z0")
    if z0 <= 0:
        raise MeasureError(f"z0 must be positive, got {z0:g}")
    if np.any(z + z0 == 0):
        raise MeasureError(f"Z = -{z0:g} ohm has no reflection coefficient")

    # An exact match gives -inf dB, which is a valid figure.
    with np.errstate(divide="ignore"):
        return _result(20 * np.log10(np.abs((z - z0) / (z + z0))))


def worst(values, largest=True):
    """Key and value of the largest entry (smallest with largest=False)."""
    if not values:
        raise MeasureError("no values")
    entries = []
    for key, value in values.items():
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise MeasureError(f"{key}: not numeric ({value!r})") from None
        if math.isnan(number):
            raise MeasureError(f"{key}: NaN")
        entries.append((key, number))
    pick = max if largest else min
    return pick(entries, key=lambda entry: entry[1])


# NOISE AND LEVELS

def noise_figure_db(out_noise_psd, gain_sq, rs=50.0, t0=290.0):
    """Noise figure from the circuit's own output noise and the gain from the source EMF.

    out_noise_psd is in V^2/Hz. Note that ngspice's onoise_spectrum is in
    V/sqrt(Hz) and must be squared first.
    """
    psd = _array(out_noise_psd, "out_noise_psd")
    gain_sq = _array(gain_sq, "gain_sq")
    rs = _scalar(rs, "rs")
    t0 = _scalar(t0, "t0")
    if np.any(psd < 0):
        raise MeasureError("negative noise density")
    if np.any(gain_sq <= 0) or rs <= 0 or t0 <= 0:
        raise MeasureError("gain_sq, rs and t0 must be positive")
    try:
        source = 4 * BOLTZMANN * t0 * rs * gain_sq
        return _result(10 * np.log10(1 + psd / source))
    except ValueError as error:
        raise MeasureError(f"shapes do not match ({error})") from None


def dbm_to_amplitude(p_dbm, r=50.0):
    """Peak amplitude of a sine of p_dbm into r."""
    p_dbm = _array(p_dbm, "p_dbm")
    r = _scalar(r, "r")
    if r <= 0:
        raise MeasureError(f"r must be positive, got {r:g}")
    watts = 1e-3 * 10 ** (p_dbm / 10)
    return _result(np.sqrt(2 * watts * r))


# NOISE SOURCES

SUMMARY_VECTORS = ("frequency", "inoise_spectrum", "onoise_spectrum")
DEVICE_PREFIXES = ("onoise_", "onoise.")

# ngspice ends a resistor's parts in _thermal and _1overf, but BSIM4's in .id,
# .1overf and the like, so both separators mark a part.
PART_SEPARATORS = "_."


def read_noise_sources(path):
    """Vectors of an ngspice noise1 plot written by print all, one point, by name."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    values = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 3 or words[1] != "=":
            raise MeasureError(f"{path}:{number}: not a 'name = value' line: {line.strip()!r}")
        name, _, text = words
        known = name in SUMMARY_VECTORS or (name.startswith(DEVICE_PREFIXES)
                                            and len(name) > len(DEVICE_PREFIXES[0]))
        if not known:
            raise MeasureError(f"{path}:{number}: {name} is not a noise vector")
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}:{number}: {name} = {text} is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"{path}:{number}: {name} = {text}")
        if name in values:
            raise MeasureError(f"{path}:{number}: {name} given twice")
        values[name] = value

    for name in ("frequency", "onoise_spectrum"):
        if name not in values:
            raise MeasureError(f"{path}: no {name}")
    return values


def noise_totals(values):
    """Each device's own output density, by device name, without its parts.

    A name is a part when another name followed by a separator begins it
    (onoise_r1_thermal of onoise_r1, onoise.m1.id of onoise.m1).
    """
    names = [name for name in values if name not in SUMMARY_VECTORS]
    known = set(names)
    totals = {}
    for name in names:
        owners = [name[:index] for index in range(len(DEVICE_PREFIXES[0]), len(name))
                  if name[index] in PART_SEPARATORS and name[:index] in known]
        if owners:
            owner = max(owners, key=len)
            if values[name] > values[owner] * (1 + 1e-5):
                raise MeasureError(f"{name} is larger than {owner}, so it cannot be its part")
            continue
        device = name[len(DEVICE_PREFIXES[0]):]
        if device in totals:
            raise MeasureError(f"device {device} is printed with both prefixes")
        totals[device] = values[name]
    if not totals:
        raise MeasureError("no device noise")
    return totals


def noise_shares(values, tolerance=0.01):
    """Device totals, largest first, as (name, V/sqrt(Hz), percent of the output noise power).

    The totals must add up in power to onoise_spectrum within tolerance, or a
    device is missing or a part was taken for one. Equal totals rank by name.
    """
    spectrum = values["onoise_spectrum"]
    if spectrum <= 0:
        raise MeasureError("onoise_spectrum is zero")
    totals = noise_totals(values)
    power = spectrum ** 2
    summed = sum(density ** 2 for density in totals.values())
    if abs(summed / power - 1) > tolerance:
        raise MeasureError(f"the device totals give {summed / power:.2%} of the power "
                           f"of onoise_spectrum, not 100 %")
    ranked = sorted(totals.items(), key=lambda item: (-item[1], item[0]))
    return [(name, density, 100 * density ** 2 / power) for name, density in ranked]


def share_of(ranked, text):
    """Summed percent of the devices whose name holds text."""
    shares = [percent for name, _, percent in ranked if text in name]
    if not shares:
        raise MeasureError(f"no device name holds {text}")
    return sum(shares)


# INTERMODULATION

def third_order_intercept(t, y, level_dbm, fundamental, product, start, stop, min_beats=4):
    """Input intercept in dBm, with the fundamental and product amplitudes, from a two-tone record.

    level_dbm is the power of each tone at the input; the intercept is
    level_dbm + (P_fundamental - P_product) / 2.
    """
    level_dbm = _scalar(level_dbm, "level_dbm")
    fundamental = _scalar(fundamental, "fundamental")
    product = _scalar(product, "product")
    min_beats = _scalar(min_beats, "min_beats")
    if fundamental <= 0 or product <= 0 or fundamental == product:
        raise MeasureError(
            f"tones at {fundamental:g} and {product:g} Hz must be positive and distinct")
    t, y = _trace(t, y)
    start, stop = _window(t, start, stop)

    # The tones, the product and the other intermodulation terms are one
    # spacing apart, so a window of a few spacings is needed to tell them apart.
    beats = (stop - start) * abs(fundamental - product)
    if beats < min_beats * (1 - 1e-6):
        raise MeasureError(
            f"window holds {beats:.3g} periods of the {abs(fundamental - product):g} Hz"
            f" spacing, fewer than {min_beats:g}")

    fundamental_amplitude = tone_amplitude(t, y, fundamental, start, stop)
    product_amplitude = tone_amplitude(t, y, product, start, stop)
    if not fundamental_amplitude > 0:
        raise MeasureError("no fundamental in the record")
    if not product_amplitude > 1e-12 * fundamental_amplitude:
        raise MeasureError("no third-order product in the record")
    intercept = level_dbm + 10 * math.log10(fundamental_amplitude / product_amplitude)
    return intercept, fundamental_amplitude, product_amplitude


def product_angle(fundamental, upper, product):
    """Phase in degrees of a two-tone product against 2 f1 - f2 of its tones.

    A delay, a gain of either sign and a mixer leave it alone, so it is 0 for
    an expansive and 180 for a compressive memoryless cubic.
    """
    values = [complex(value) for value in (fundamental, upper, product)]
    if not all(np.isfinite(value) and value != 0 for value in values):
        raise MeasureError("every tone of the record must be finite and present")
    fundamental, upper, product = values
    relative = product * upper / fundamental ** 2
    return math.degrees(math.atan2(relative.imag, relative.real))


def cubic_ratio(fundamental, upper, product, amplitude, sign=None, decided=0.5):
    """a3/a1 of the input cubic a1 x + a3 x^3 that gives a two-tone record's tones.

    fundamental, upper and product are the complex amplitudes at f1, f2 and
    2 f1 - f2, and amplitude is the peak of each input tone. The sign of a3/a1
    is read from the product's angle, and a product within 'decided' (as a
    cosine) of quadrature fails unless the sign is given.
    """
    angle = product_angle(fundamental, upper, product)
    amplitude = _scalar(amplitude, "amplitude")
    decided = _scalar(decided, "decided")
    if amplitude <= 0:
        raise MeasureError(f"amplitude must be positive, got {amplitude:g}")
    if sign is None:
        alignment = math.cos(math.radians(angle))
        if abs(alignment) < decided:
            raise MeasureError(f"the product is {angle:.0f} degrees from either sign of a cubic")
        sign = math.copysign(1.0, alignment)
    elif sign not in (1, -1):
        raise MeasureError(f"sign must be 1 or -1, got {sign!r}")

    # Both tones compress the fundamental by (9/4) a3 A^2, so r = P/F1 is
    # (3/4) u / (1 + (9/4) u) for u = (a3/a1) A^2.
    ratio = sign * abs(complex(product)) / abs(complex(fundamental))
    if ratio * 2.25 >= 0.75:
        raise MeasureError(f"product at {ratio:.3g} of the fundamental is past any cubic")
    return ratio / (0.75 - 2.25 * ratio) / amplitude ** 2


# LOOP GAIN

LOOP_MIN_POINTS = 10


def read_loop(path):
    """Frequency and complex loop gain of a three-column wrdata file of an .ac sweep."""
    table = read_wrdata(path, 3)
    frequency = table[:, 0]
    loop = table[:, 1] + 1j * table[:, 2]
    if len(frequency) < LOOP_MIN_POINTS:
        raise MeasureError(f"{path} has only {len(frequency)} points")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequencies are not positive and rising")
    if np.any(loop == 0):
        raise MeasureError(f"{path} holds a zero loop gain")
    return frequency, loop


def bode(frequency, loop):
    """Magnitude in dB and phase in degrees, unwrapped from the lowest frequency."""
    magnitude_db = 20 * np.log10(np.abs(loop))
    phase_deg = np.degrees(np.unwrap(np.angle(loop)))
    return magnitude_db, phase_deg


def value_at(frequency, values, target):
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasureError(f"{target:g} Hz lies outside the sweep")
    return float(np.interp(np.log10(target), np.log10(frequency), values))


def phase_margin(frequency, loop):
    """Lowest margin over every downward unity crossing, and its frequency."""
    magnitude_db, phase_deg = bode(frequency, loop)
    crossings = np.nonzero((magnitude_db[:-1] > 0) & (magnitude_db[1:] <= 0))[0]
    if len(crossings) == 0:
        raise MeasureError("no unity-gain crossing in the sweep")
    margins = []
    for k in crossings:
        share = magnitude_db[k] / (magnitude_db[k] - magnitude_db[k + 1])
        phase = phase_deg[k] + share * (phase_deg[k + 1] - phase_deg[k])
        log_frequency = np.log10(frequency[k]) + share * np.log10(frequency[k + 1] / frequency[k])
        margins.append((180.0 + phase, 10 ** log_frequency))
    return min(margins)


def gain_margin(frequency, loop):
    """Lowest margin in dB over every crossing of -180 degrees (modulo 360), and its frequency."""
    magnitude_db, phase_deg = bode(frequency, loop)
    turns = np.floor((phase_deg + 180.0) / 360.0)
    crossings = np.nonzero(turns[:-1] != turns[1:])[0]
    if len(crossings) == 0:
        raise MeasureError("the phase does not reach -180 degrees in the sweep")
    margins = []
    for k in crossings:
        level = 360.0 * max(turns[k], turns[k + 1]) - 180.0
        share = (phase_deg[k] - level) / (phase_deg[k] - phase_deg[k + 1])
        gain = magnitude_db[k] + share * (magnitude_db[k + 1] - magnitude_db[k])
        log_frequency = np.log10(frequency[k]) + share * np.log10(frequency[k + 1] / frequency[k])
        margins.append((-gain, 10 ** log_frequency))
    return min(margins)


# IF LOAD

def one_pole_fit(freq, magnitude, tolerance=0.02):
    """Low-frequency value and pole of R / (1 + j f/fp) fitted to |Z|, in ohm and Hz."""
    freq, magnitude = _trace(freq, magnitude, "freq")
    tolerance = _scalar(tolerance, "tolerance")
    if freq[0] <= 0 or np.any(magnitude <= 0):
        raise MeasureError("frequencies and magnitudes must be positive")

    # 1/|Z|^2 is a straight line in f^2.
    slope, offset = np.polyfit(freq ** 2, 1 / magnitude ** 2, 1)
    if offset <= 0 or slope <= 0:
        raise MeasureError("no falling one-pole response in the range")
    ohms = 1 / math.sqrt(offset)
    pole = math.sqrt(offset / slope)
    fitted = ohms / np.sqrt(1 + (freq / pole) ** 2)
    worst = float(np.max(np.abs(fitted / magnitude - 1)))
    if worst > tolerance:
        raise MeasureError(f"one pole misses the response by {worst:.1%}")
    return ohms, pole

