"""Figures of the plain rxfe testbenches, from the files each deck writes."""

import math
import os
import re
import sys

import numpy as np

import meas
from meas import emit, run_folder

TANK_TARGET = 2.44e9
UNTRIMMED_CODE = 4
CODES = range(8)
BAND = (2.40e9, 2.48e9)
LO_FREQ = 2.442e9


def whole_lo_window(start, periods=250):
    return start, start + periods / LO_FREQ


# TRIM

def tank_resonances(folder):
    """Resonance of every code, None for a code with none inside the sweep."""
    resonances = {}
    for code in CODES:
        data = meas.read_wrdata(os.path.join(folder, f"tank_code{code}"), 3)
        try:
            resonances[code] = meas.resonance(data[:, 0], data[:, 1], data[:, 2])
        except meas.NoResonance:
            print(f"note: tank code {code} has no resonance inside the sweep", file=sys.stderr)
            resonances[code] = None
    return resonances


def trim(folder):
    resonances = tank_resonances(folder)
    code, error = meas.pick_code(resonances, TANK_TARGET)
    if resonances[UNTRIMMED_CODE] is None:
        raise meas.MeasureError(f"the untrimmed code {UNTRIMMED_CODE} has no resonance")
    untrimmed = (resonances[UNTRIMMED_CODE] - TANK_TARGET) / TANK_TARGET * 100

    # T2 has no trim, so its error from the target is reported as it stands.
    data = meas.read_wrdata(os.path.join(folder, "load_tank"), 3)
    load = meas.resonance(data[:, 0], data[:, 1], data[:, 2])
    for each in CODES:
        if resonances[each] is not None:
            emit(f"res_code{each}_ghz", resonances[each] / 1e9)
    emit("codes_outside_sweep", sum(value is None for value in resonances.values()))
    emit("trim_code", code)
    emit("res_error_pct", abs(error))
    emit("untrimmed_error_pct", abs(untrimmed))
    emit("load_res_ghz", load / 1e9)
    emit("load_error_pct", (load - TANK_TARGET) / TANK_TARGET * 100)


# INPUT MATCH

def s11(folder):
    worst_by_code = {}
    for code in CODES:
        data = meas.read_wrdata(os.path.join(folder, f"s11_code{code}"), 3)
        freq = data[:, 0]
        if freq[0] > BAND[0] * 1.0001 or freq[-1] < BAND[1] * 0.9999:
            raise meas.MeasureError("the sweep does not cover the band")
        inside = (freq >= BAND[0] * 0.9999) & (freq <= BAND[1] * 1.0001)
        reflection = 20 * np.log10(np.hypot(data[inside, 1], data[inside, 2]))
        worst_by_code[code] = float(reflection.max())
    for code in CODES:
        emit(f"s11_code{code}_db", worst_by_code[code])
    code, value = meas.worst(worst_by_code, largest=True)
    emit("s11_worst_code", code)
    emit("s11_max_db", value)


# SUPPLY

# The running supply has settled to 0.03 % by 20 ns, so idd reads 100 LO
# periods from 50 ns. The power-down current still drifts at 200 ns, so pd
# keeps its 250 periods from 100 ns.
IDD_WINDOW = whole_lo_window(50e-9, 100)
PD_WINDOW = whole_lo_window(100e-9)


def mean_supply(folder, window):
    data = meas.read_wrdata(os.path.join(folder, "supply"), 2)
    return meas.mean_over(data[:, 0], data[:, 1], *window)


def idd(folder):
    supply = mean_supply(folder, IDD_WINDOW)

    # IF offset and common mode over the same whole LO periods
    levels = meas.read_wrdata(os.path.join(folder, "if_levels"), 4)
    time = levels[:, 0]
    if not np.array_equal(time, levels[:, 2]):
        raise meas.MeasureError("if_levels: the two time columns differ")
    begin, end = IDD_WINDOW
    offset = meas.mean_over(time, levels[:, 1] - levels[:, 3], begin, end)
    common = meas.mean_over(time, (levels[:, 1] + levels[:, 3]) / 2, begin, end)

    emit("idd_ma", supply * 1e3)
    emit("if_offset_mv", offset * 1e3)
    emit("if_cm_v", common)


def pd(folder):
    emit("ipd_ua", mean_supply(folder, PD_WINDOW) * 1e6)


# ENABLE

ENABLE_EDGE = 100e-9
GATE_CHECK = 1.2e-6
FINAL_WINDOW = 0.5e-6


def enable(folder):
    data = meas.read_wrdata(os.path.join(folder, "supply"), 4)
    time, current, gate = data[:, 0], data[:, 1], data[:, 3]
    settle = meas.settle_time(time, current, ENABLE_EDGE, band=0.02,
                              final_window=FINAL_WINDOW)
    gate_final = meas.mean_over(time, gate, time[-1] - FINAL_WINDOW, time[-1])
    gate_error = np.interp(ENABLE_EDGE + GATE_CHECK, time, gate) - gate_final

    # A stack that never started settles fastest of all, so its final current is
    # reported for a row of its own.
    final = meas.mean_over(time, current, time[-1] - FINAL_WINDOW, time[-1])
    emit("settle_us", settle * 1e6)
    emit("m1_gate_error_mv", gate_error * 1e3)
    emit("final_ma", final * 1e3)


# NOISE

def rf_noise_figure(folder):
    """NF of the LNA and transconductor from rf_noise and rf_gain, in dB."""
    rf_noise = meas.read_wrdata(os.path.join(folder, "rf_noise"), 2)[0, 1]
    rf_gain = meas.read_wrdata(os.path.join(folder, "rf_gain"), 3)[0]
    gain_sq = rf_gain[1] ** 2 + rf_gain[2] ** 2
    return meas.noise_figure_db(rf_noise ** 2, gain_sq)


def noise(folder):
    nf_db = rf_noise_figure(folder)
    if_noise = meas.read_wrdata(os.path.join(folder, "if_noise"), 2)[0, 1]
    wave = meas.read_wrdata(os.path.join(folder, "if_wave"), 2)

    # The IF stage at 2 MHz (quad at the LO crossover, loads, sinks, CMFB) is
    # referred to the input through the conversion gain from the source EMF,
    # measured at 20 MHz IF and -40 dBm, where the IF response is flat.
    emf = 2 * meas.dbm_to_amplitude(-40)
    if_amplitude = meas.tone_amplitude(wave[:, 0], wave[:, 1], 20e6, 50e-9, 150e-9)
    conversion_sq = (if_amplitude / emf) ** 2
    source_psd = 4 * meas.BOLTZMANN * 290.0 * 50.0
    factor = 10 ** (nf_db / 10) + if_noise ** 2 / (source_psd * conversion_sq)
    emit("nf_db", nf_db)
    emit("nf_total_est_db", 10 * math.log10(factor))


# QUAD WITH THE LO ALONE

def quad_lo(folder):
    data = meas.read_wrdata(os.path.join(folder, "quad"), 10)
    time, drive = data[:, 0], data[:, 1]
    currents = np.abs(data[:, 3::2])
    settled = time >= 20e-9
    crossing = np.where(settled[:-1] & (np.sign(drive[:-1]) != np.sign(drive[1:])))[0]
    if crossing.size < 10:
        raise meas.MeasureError(f"only {crossing.size} LO crossings in the record")
    share = drive[crossing] / (drive[crossing] - drive[crossing + 1])
    at_crossing = currents[crossing] + (currents[crossing + 1] - currents[crossing]) * share[:, None]
    emit("quad_crossover_min_ua", float(at_crossing.min()) * 1e6)
    emit("quad_mean_ua", float(currents[settled].mean()) * 1e6)
    emit("quad_peak_ua", float(currents[settled].max()) * 1e6)


# VB_R LOOP

OPEN_COPY = "rxfe_bias_open"
GATE_PORT = "vb_r_gate"
LOOP_CHECK = 1e3  # Hz
SETTLE_BAND = 0.02
RAMPS = (("fast", "ramp", 10e-6), ("slow", "ramp_slow", 1e-3))  # name, record, ramp end
RAMP_FINAL_WINDOW = 5e-6
PD_EDGE = 1e-6
PD_FINAL_WINDOW = 1e-6
IREP_FLOOR = 10e-6  # A, the bench's iref
TREF_LIVE = 20e-3  # V across xtres; 64 to 97 mV running, near zero in the zero-current state


def subckt_lines(path, name):
    """Lines of one subcircuit as lower-case words, less comments, continuations joined."""
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise meas.MeasureError(f"{path}: cannot read ({error})") from None
    lines = []
    for line in text.splitlines():
        line = re.sub(r"\s+(\$\s|;).*", "", line).strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += line[1:].split()
        else:
            lines.append(line.split())

    starts = [index for index, words in enumerate(lines)
              if words[0] == ".subckt" and len(words) > 1 and words[1] == name]
    if len(starts) != 1:
        raise meas.MeasureError(f"{path}: {len(starts)} definitions of {name}, expected 1")
    for stop in range(starts[0] + 1, len(lines)):
        if lines[stop][0] == ".ends":
            return lines[starts[0]:stop + 1]
    raise meas.MeasureError(f"{path}: {name} has no .ends")


def opened(cell):
    """The cell as the open copy must read: every gate on vb_r moved to its own port."""
    header, *body = cell
    lines = [[".subckt", OPEN_COPY, *header[2:], "vb_r", GATE_PORT]]
    moved = 0
    for words in body:
        nodes = [word for word in words[1:] if "=" not in word]
        if words[0] == ".ends":
            words = [".ends", OPEN_COPY] if len(words) > 1 else words
        elif words[0].startswith("x") and len(nodes) == 5 and "fet" in nodes[4] and nodes[1] == "vb_r":
            words = [words[0], words[1], GATE_PORT, *words[3:]]
            moved += 1
        lines.append(words)
    if moved == 0:
        raise meas.MeasureError("rxfe_bias has no gate on vb_r, so there is no loop to open")
    return lines


def check_open_copy(folder):
    cell = subckt_lines(os.path.join(folder, "cells.spice"), "rxfe_bias")
    copy = subckt_lines(os.path.join(folder, "run.sp"), OPEN_COPY)
    expected = opened(cell)
    for index in range(max(len(expected), len(copy))):
        want = " ".join(expected[index]) if index < len(expected) else "nothing"
        have = " ".join(copy[index]) if index < len(copy) else "nothing"
        if want != have:
            raise meas.MeasureError(
                f"{OPEN_COPY} is no longer rxfe_bias opened at vb_r: line {index + 1} reads"
                f" '{have}', the cell gives '{want}'")


def irep_record(folder, name):
    """Time, irep and the drop across the temperature reference's resistor."""
    data = meas.read_wrdata(os.path.join(folder, name), 6)
    if not (np.array_equal(data[:, 0], data[:, 2]) and np.array_equal(data[:, 0], data[:, 4])):
        raise meas.MeasureError(f"{name}: the time columns differ")
    return data[:, 0], data[:, 1], data[:, 5]


def bias_loop(folder):
    check_open_copy(folder)

    # loop gain
    frequency, loop = meas.read_loop(os.path.join(folder, "loop_gain"))
    magnitude_db, phase_deg = meas.bode(frequency, loop)
    gain_1k = meas.value_at(frequency, magnitude_db, LOOP_CHECK)
    phase_1k = meas.value_at(frequency, phase_deg, LOOP_CHECK)
    if math.cos(math.radians(phase_1k)) <= 0:
        raise meas.MeasureError(f"positive feedback at 1 kHz, phase {phase_1k:.0f} degrees")
    phase_margin, unity = meas.phase_margin(frequency, loop)
    gain_margin, _ = meas.gain_margin(frequency, loop)

    # enable from pd
    time, irep, tref = irep_record(folder, "enable")
    enable_settle = meas.settle_time(time, irep, PD_EDGE, band=SETTLE_BAND,
                                     final_window=PD_FINAL_WINDOW)
    enable_final = meas.mean_over(time, irep, time[-1] - PD_FINAL_WINDOW, time[-1])
    enable_tref = meas.mean_over(time, tref, time[-1] - PD_FINAL_WINDOW, time[-1])

    # The fixed share of irep runs on with the temperature reference stuck at
    # zero, so a run has started only when the reference has too. A dead
    # enable run leaves no value to start towards.
    enable_started = enable_final >= IREP_FLOOR and enable_tref >= TREF_LIVE
    if not enable_started:
        print(f"note: the enable run ends at {enable_final * 1e6:.3g} uA of irep and"
              f" {enable_tref * 1e3:.3g} mV on the reference, so neither ramp can start",
              file=sys.stderr)

    # start-up after each supply ramp
    # A ramp that never reaches the enable run's state reports its whole
    # record after the ramp end, 20 us, which fails the 10 us row.
    startup = {}
    for name, record, ramp_end in RAMPS:
        time, irep, tref = irep_record(folder, record)
        ramp_final = meas.mean_over(time, irep, time[-1] - RAMP_FINAL_WINDOW, time[-1])
        ramp_tref = meas.mean_over(time, tref, time[-1] - RAMP_FINAL_WINDOW, time[-1])
        started = (enable_started and ramp_tref >= TREF_LIVE
                   and abs(ramp_final - enable_final) <= SETTLE_BAND * enable_final)
        if started:
            startup[name] = meas.settle_time(time, irep, ramp_end, band=SETTLE_BAND,
                                             final_window=RAMP_FINAL_WINDOW, final=enable_final)
        else:
            print(f"note: the {name} supply ramp ends at {ramp_final * 1e6:.3g} uA of irep and"
                  f" {ramp_tref * 1e3:.3g} mV on the reference, so it never started",
                  file=sys.stderr)
            startup[name] = time[-1] - ramp_end

    emit("pm_deg", phase_margin)
    emit("gm_db", gain_margin)
    emit("unity_mhz", unity / 1e6)
    emit("gain_1k_db", gain_1k)
    emit("startup_fast_us", startup["fast"] * 1e6)
    emit("startup_slow_us", startup["slow"] * 1e6)
    emit("startup_us", max(startup.values()) * 1e6)
    emit("enable_settle_us", enable_settle * 1e6)
    emit("irep_ua", enable_final * 1e6)


BENCHES = {"trim": trim, "s11": s11, "idd": idd, "pd": pd, "enable": enable,
           "noise": noise, "quad_lo": quad_lo, "bias_loop": bias_loop}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: post.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](run_folder())
    except meas.MeasureError as error:
        print(f"post.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
