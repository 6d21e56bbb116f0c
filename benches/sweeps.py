"""Long characterisation sweeps of the whole front-end, as signoff command benches.

Usage: sweeps.py step                (gain at a 10 ps and a 5 ps maximum step)
       sweeps.py two_tone [quad]     (two-tone level sweep; quad adds the quad currents, schematic only)
       sweeps.py compression         (single-tone level sweep past the input 1 dB compression point)
       sweeps.py gain_if             (gain at one IF, if_mhz given with --at)
       sweeps.py band                (gain at one RF, rf_ghz given with --at, LO 2 MHz below)
       sweeps.py nf_band             (NF of the LNA and transconductor from 2.40 to 2.48 GHz)
       sweeps.py collect OUT CSV...  (the run tables CSV as one table OUT, by the first column)
"""

import csv
import math
import os
import re
import resource
import sys

import numpy as np

import conversion
import meas
import post

TABLE = "sweep.csv"
SHORTEST_WINDOW = conversion.WINDOW[1] - conversion.WINDOW[0]
STOP = conversion.WINDOW[1]
STEP = 5e-12                               # the step the sweeps were recorded at, half the benches'
CG_RF = 2.462e9
CG_IF = 20e6

STEPS_PS = (10.0, 5.0)                     # the benches' step and half of it
TWO_TONE_LEVELS = (-55.0, -50.0, -45.0, -40.0, -35.0, -30.0)
SLOPE_LEVELS_MAX = -40.0                   # IM3 slope fitted up to here
SMALL_SIGNAL_DBM = -50.0
COMPRESSION_LEVELS = (-40.0, -35.0, -30.0, -27.0, -24.0, -21.0, -18.0, -15.0, -12.0)
BAND_IF = 2e6
QUAD = ("m7", "m8", "m9", "m10")
QUAD_SIDES = {"qs_p": ("m7", "m8"), "qs_n": ("m9", "m10")}   # devices on each source node


# NETLIST AND DECKS

def netlist_kind(path):
    """"extracted" when the cells hold the drawn core from Magic, else "schematic"."""
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise meas.MeasureError(f"{path}: cannot read ({error})") from None
    if not re.search(r"^\.subckt\s+rxfe_core\s", text, re.IGNORECASE | re.MULTILINE):
        raise meas.MeasureError(f"{path}: no rxfe_core in the netlist")
    if re.search(r"^\*\s*rxfe_core, extracted by", text, re.MULTILINE):
        return "extracted"
    return "schematic"


def with_quad_probes(text):
    """The deck that also writes the four quad device currents to quad.

    The kit's PMOS gives [id] positive while the device conducts, so the
    currents are written as they are, as the stages bench reads them.
    """
    lines = text.splitlines()
    saves = [index for index, line in enumerate(lines) if line.split()[:1] == ["save"]]
    ends = [index for index, line in enumerate(lines) if line.strip() == ".endc"]
    if len(saves) != 1 or len(ends) != 1:
        raise meas.MeasureError(f"{len(saves)} save and {len(ends)} .endc lines, expected one each")
    probes = [f"@m.xdut.xfrontend.xcore.x{name}.msky130_fd_pr__pfet_01v8_lvt[id]" for name in QUAD]
    added = [f"let {name} = {probe}" for name, probe in zip(QUAD, probes)]
    added.append("wrdata quad " + " ".join(QUAD))
    lines = lines[:ends[0]] + added + lines[ends[0]:]
    lines[saves[0]] += " " + " ".join(probes)
    return "\n".join(lines) + "\n"


# FIGURES

def amplitude_to_dbm(amplitude, r=50.0):
    """Power in dBm of a sine of this peak amplitude into r."""
    try:
        amplitude, r = float(amplitude), float(r)
    except (TypeError, ValueError):
        raise meas.MeasureError(f"amplitude {amplitude!r} or r {r!r} is not a number") from None
    if not (math.isfinite(amplitude) and amplitude > 0 and math.isfinite(r) and r > 0):
        raise meas.MeasureError(f"no power for amplitude {amplitude:g} into {r:g} ohm")
    return 10 * math.log10(amplitude ** 2 / (2 * r) / 1e-3)


def conversion_gain(t, y, if_freq, level_dbm, start, stop):
    """Gain in dB from the incident amplitude of level_dbm to the IF tone."""
    return 20 * math.log10(meas.tone_amplitude(t, y, if_freq, start, stop)
                           / meas.dbm_to_amplitude(level_dbm))


def _pairs(x, y, least):
    try:
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
    except (TypeError, ValueError) as error:
        raise meas.MeasureError(f"not numeric ({error})") from None
    if x.ndim != 1 or x.shape != y.shape:
        raise meas.MeasureError("x and y must be 1-D and of equal length")
    if x.size < least:
        raise meas.MeasureError(f"{x.size} points, at least {least} are needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise meas.MeasureError("NaN or inf value")
    return x, y


def slope(x, y):
    """Least-squares slope of y against x."""
    x, y = _pairs(x, y, 2)
    if np.ptp(x) == 0:
        raise meas.MeasureError("every point is at the same x")
    return float(np.polyfit(x, y, 1)[0])


def compression_point(levels, gains, reference):
    """Input level where the gain first falls 1 dB below reference, between the levels around it."""
    levels, gains = _pairs(levels, gains, 2)
    reference = float(reference)
    if not math.isfinite(reference):
        raise meas.MeasureError("reference gain is not finite")
    if np.any(np.diff(levels) <= 0):
        raise meas.MeasureError("levels are not strictly increasing")
    target = reference - 1
    below = np.flatnonzero(gains <= target)
    if below.size == 0:
        raise meas.MeasureError(
            f"the gain stays above {target:.2f} dB up to {levels[-1]:g} dBm")
    index = below[0]
    if index == 0:
        raise meas.MeasureError(f"already compressed at the lowest level, {levels[0]:g} dBm")
    fraction = (gains[index - 1] - target) / (gains[index - 1] - gains[index])
    return float(levels[index - 1] + fraction * (levels[index] - levels[index - 1]))


def lowest_current(t, currents, start, stop):
    """Name and least value over [start, stop] of the currents, given as name: samples."""
    if not currents:
        raise meas.MeasureError("no currents")
    return meas.worst({name: meas.least_over(t, samples, start, stop)
                       for name, samples in currents.items()}, largest=False)


def quad_sides(currents):
    """Current of each quad source node, the sum of its two devices."""
    try:
        return {side: currents[first] + currents[second]
                for side, (first, second) in QUAD_SIDES.items()}
    except KeyError as error:
        raise meas.MeasureError(f"no current of device {error}") from None


def read_quad(path):
    data = meas.read_wrdata(path, 2 * len(QUAD))
    time = data[:, 0]
    if any(not np.array_equal(time, data[:, column]) for column in range(2, data.shape[1], 2)):
        raise meas.MeasureError(f"{path}: the time columns differ")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(QUAD)}


def noise_figures(noise, gain):
    """Frequencies and NF in dB from .noise rows (Hz, V/sqrt(Hz)) and .ac rows (Hz, re, im)."""
    noise = np.asarray(noise, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if noise.ndim != 2 or noise.shape[1] != 2 or gain.ndim != 2 or gain.shape[1] != 3:
        raise meas.MeasureError("expected rows of (freq, noise) and of (freq, re, im)")
    if noise.shape[0] != gain.shape[0] or not np.allclose(noise[:, 0], gain[:, 0],
                                                          rtol=1e-9, atol=0):
        raise meas.MeasureError("the .noise and .ac frequencies differ")
    nf = meas.noise_figure_db(noise[:, 1] ** 2, gain[:, 1] ** 2 + gain[:, 2] ** 2)
    return noise[:, 0], np.atleast_1d(nf)


# TABLES

def write_table(path, header, rows):
    for row in rows:
        if len(row) != len(header):
            raise meas.MeasureError(f"row {row} does not match the header {header}")
        for value in row:
            if isinstance(value, float) and not math.isfinite(value):
                raise meas.MeasureError(f"row {row} holds a value that is not finite")
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(header)
        writer.writerows([f"{value:.6g}" if isinstance(value, float) else value
                          for value in row] for row in rows)


def read_table(path):
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise meas.MeasureError(f"{path}: cannot read ({error})") from None
    if not lines or not lines[0]:
        raise meas.MeasureError(f"{path}: no header")
    header, rows = lines[0], lines[1:]
    if not rows:
        raise meas.MeasureError(f"{path}: no rows")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise meas.MeasureError(f"{path}:{number}: {len(row)} columns, expected {len(header)}")
        try:
            key = float(row[0])
        except ValueError:
            raise meas.MeasureError(f"{path}:{number}: {row[0]!r} is not a number") from None
        if not math.isfinite(key):
            raise meas.MeasureError(f"{path}:{number}: {row[0]} is not finite")
    return header, rows


def collect(out, paths):
    """One table of run tables with the same header, sorted by the first column."""
    if not paths:
        raise meas.MeasureError("no tables to collect")
    header, rows = read_table(paths[0])
    for path in paths[1:]:
        other, more = read_table(path)
        if other != header:
            raise meas.MeasureError(f"{path}: header {other} differs from {header}")
        rows += more
    keys = [float(row[0]) for row in rows]
    if len(set(keys)) != len(keys):
        raise meas.MeasureError(f"{header[0]} repeats across the tables")
    rows.sort(key=lambda row: float(row[0]))
    with open(out, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(header)
        writer.writerows(rows)
    return 0


# RUNS

def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def from_at(name):
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    if text is None:
        raise meas.MeasureError(f"no {name}, which is given with --at {name}=...")
    try:
        value = float(text)
    except ValueError:
        raise meas.MeasureError(f"{name} = {text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise meas.MeasureError(f"{name} = {text} must be positive")
    return value


def mixing(folder, name, code, rf_freq, level_dbm, lo_freq=post.LO_FREQ, step=STEP, stop=STOP,
           second=None, quad=False):
    """IF record of the mixing deck with these values, and the CPU seconds that ngspice took."""
    amplitude = meas.dbm_to_amplitude(level_dbm)
    params = {"code": code, "rf_freq": f"{rf_freq:.6g}", "rf_amp": f"{2 * amplitude:.6g}",
              "lo_freq": f"{lo_freq:.6g}"}
    text = conversion.transient(conversion.deck_text("mixing.sp", params), step, stop)
    if second is not None:
        text = conversion.second_tone(text, second, 2 * amplitude,
                                      title="rxfe two-tone intermodulation")
    if quad:
        text = with_quad_probes(text)
    outputs = ["if_wave"] + (["quad"] if quad else [])
    start = child_seconds()
    conversion.simulate(folder, name, text, outputs)
    wave = meas.read_wrdata(os.path.join(folder, "if_wave"), 2)
    return wave[:, 0], wave[:, 1], child_seconds() - start


def label(value):
    """A figure name part for a number (-45 gives m45, 2.5 gives 2p5)."""
    return f"{value:g}".replace("-", "m").replace(".", "p")


# SWEEPS

def step(folder, kind):
    code, _ = conversion.trim_search(folder)
    level = conversion.DEFAULT_LEVEL_DBM
    rows = []
    for step_ps in STEPS_PS:
        t, y, seconds = mixing(folder, f"mixing_{label(step_ps)}ps", code, CG_RF, level,
                               step=step_ps * 1e-12)
        rows.append([step_ps, conversion_gain(t, y, CG_IF, level, *conversion.WINDOW), kind,
                     seconds])
    write_table(os.path.join(folder, TABLE), ["max_step_ps", "cg_db", "netlist", "cpu_s"], rows)

    post.emit("trim_code", code)
    for step_ps, gain, _, seconds in rows:
        post.emit(f"cg_{label(step_ps)}ps_db", gain)
        post.emit(f"cpu_{label(step_ps)}ps_s", seconds)
    post.emit("cg_difference_db", rows[1][1] - rows[0][1])
    return 0


def two_tone(folder, kind, quad=False):
    if quad and kind != "schematic":
        raise meas.MeasureError("the quad currents need the schematic (--schematic), "
                                "because the extracted core renumbers its devices")
    code, _ = conversion.trim_search(folder)
    rf, second = conversion.TWO_TONE_RF
    rows = []
    for level in TWO_TONE_LEVELS:
        t, y, seconds = mixing(folder, f"two_tone_{label(level)}", code, rf, level,
                               second=second, quad=quad)
        intercept, fundamental, product = meas.third_order_intercept(
            t, y, level, *conversion.TWO_TONE_IF, *conversion.WINDOW)
        row = [level, amplitude_to_dbm(fundamental), amplitude_to_dbm(product), intercept]
        if quad:
            time, currents = read_quad(os.path.join(folder, "quad"))
            side, lowest = lowest_current(time, quad_sides(currents), *conversion.WINDOW)
            row += [lowest * 1e6, side]
        rows.append(row + [kind, seconds])
    header = ["level_dbm", "fundamental_dbm", "im3_dbm", "iip3_dbm"]
    header += ["quad_min_ua", "quad_min_side"] if quad else []
    write_table(os.path.join(folder, TABLE), header + ["netlist", "cpu_s"], rows)

    # Product and fundamental slopes over the low levels, where the cubic term rules
    low = [row for row in rows if row[0] <= SLOPE_LEVELS_MAX]
    post.emit("trim_code", code)
    post.emit("im3_slope", slope([row[0] for row in low], [row[2] for row in low]))
    post.emit("fundamental_slope", slope([row[0] for row in low], [row[1] for row in low]))
    for row in rows:
        post.emit(f"iip3_{label(row[0])}_dbm", row[3])
        if quad:
            post.emit(f"quad_min_{label(row[0])}_ua", row[4])
    post.emit("cpu_s", sum(row[-1] for row in rows))
    return 0


def compression(folder, kind):
    code, _ = conversion.trim_search(folder)
    rows = []

    def point(level):
        t, y, seconds = mixing(folder, f"mixing_{label(level)}", code, CG_RF, level)
        gain = conversion_gain(t, y, CG_IF, level, *conversion.WINDOW)
        rows.append([level, gain, kind, seconds])
        rows.sort(key=lambda row: row[0])
        return gain

    def table():
        write_table(os.path.join(folder, TABLE), ["level_dbm", "cg_db", "netlist", "cpu_s"],
                    rows)

    point(SMALL_SIGNAL_DBM)
    reference = rows[0][1]
    for level in COMPRESSION_LEVELS:
        if point(level) <= reference - 1:
            break
    else:
        table()
        raise meas.MeasureError(f"no 1 dB compression up to {COMPRESSION_LEVELS[-1]:g} dBm")

    # One more point halves the step around the crossing.
    point((rows[-2][0] + rows[-1][0]) / 2)
    table()
    levels = [row[0] for row in rows]
    gains = [row[1] for row in rows]
    post.emit("trim_code", code)
    post.emit("small_signal_cg_db", reference)
    post.emit("p1db_dbm", compression_point(levels, gains, reference))
    post.emit("cpu_s", sum(row[-1] for row in rows))
    return 0


def gain_if(folder, kind):
    if_freq = from_at("if_mhz") * 1e6
    start, stop = conversion.gain_window(if_freq, SHORTEST_WINDOW)
    code, _ = conversion.trim_search(folder)
    level = conversion.DEFAULT_LEVEL_DBM
    t, y, seconds = mixing(folder, "mixing", code, post.LO_FREQ + if_freq, level, stop=stop)
    gain = conversion_gain(t, y, if_freq, level, start, stop)
    write_table(os.path.join(folder, TABLE), ["if_mhz", "cg_db", "netlist", "record_ns", "cpu_s"],
                [[if_freq / 1e6, gain, kind, stop * 1e9, seconds]])
    post.emit("trim_code", code)
    post.emit("cg_db", gain)
    post.emit("cpu_s", seconds)
    return 0


def band(folder, kind):
    rf_freq = from_at("rf_ghz") * 1e9
    start, stop = conversion.gain_window(BAND_IF, SHORTEST_WINDOW)
    code, _ = conversion.trim_search(folder)
    level = conversion.DEFAULT_LEVEL_DBM
    t, y, seconds = mixing(folder, "mixing", code, rf_freq, level, lo_freq=rf_freq - BAND_IF,
                           stop=stop)
    gain = conversion_gain(t, y, BAND_IF, level, start, stop)
    write_table(os.path.join(folder, TABLE), ["rf_ghz", "cg_db", "lo_ghz", "netlist", "cpu_s"],
                [[rf_freq / 1e9, gain, (rf_freq - BAND_IF) / 1e9, kind, seconds]])
    post.emit("trim_code", code)
    post.emit("cg_db", gain)
    post.emit("cpu_s", seconds)
    return 0


def nf_band(folder, kind):
    code, _ = conversion.trim_search(folder)
    start = child_seconds()
    conversion.simulate(folder, "nf_band", conversion.deck_text("nf_band.sp", {"code": code}),
                        ["rf_noise", "rf_gain"])
    seconds = child_seconds() - start
    freq, nf = noise_figures(meas.read_wrdata(os.path.join(folder, "rf_noise"), 2),
                             meas.read_wrdata(os.path.join(folder, "rf_gain"), 3))
    write_table(os.path.join(folder, TABLE), ["freq_ghz", "nf_db", "netlist"],
                [[float(f) / 1e9, float(value), kind] for f, value in zip(freq, nf)])
    worst_ghz, worst = meas.worst({float(f) / 1e9: value for f, value in zip(freq, nf)})
    post.emit("trim_code", code)
    post.emit("nf_max_db", worst)
    post.emit("nf_max_ghz", worst_ghz)
    post.emit("nf_min_db", float(nf.min()))
    post.emit("cpu_s", seconds)
    return 0


MODES = {"step": step, "compression": compression, "gain_if": gain_if, "band": band,
         "nf_band": nf_band}


def main(argv):
    try:
        if len(argv) >= 4 and argv[1] == "collect":
            return collect(argv[2], argv[3:])
        if len(argv) == 2 and argv[1] in MODES:
            folder = post.run_folder()
            return MODES[argv[1]](folder, netlist_kind(os.environ["SIGNOFF_NETLIST"]))
        if argv[1:] in (["two_tone"], ["two_tone", "quad"]):
            folder = post.run_folder()
            return two_tone(folder, netlist_kind(os.environ["SIGNOFF_NETLIST"]),
                            quad=len(argv) == 3)
    except (meas.MeasureError, OSError, KeyError) as error:
        print(f"sweeps.py: {error}", file=sys.stderr)
        return 1
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
