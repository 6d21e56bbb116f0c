#!/usr/bin/env python3
import os
import sys

import numpy as np

import meas
import post

LOAD_CASES = (("diff", "loop_diff.txt"), ("cm", "loop_cm.txt"))
SENSE_FILE = "sense_dc.txt"

CHECK_FREQUENCY = 1e3  # Hz
GAIN_MIN_DB = 20.0
SENSE_ERROR_MAX = 20e-3  # V
MIN_POINTS = 10


# INPUT FILES

def read_loop(path):
    table = meas.read_wrdata(path, 3)
    frequency = table[:, 0]
    loop = table[:, 1] + 1j * table[:, 2]
    if len(frequency) < MIN_POINTS:
        raise meas.MeasureError("%s has only %d points" % (path, len(frequency)))
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise meas.MeasureError("%s: frequencies are not positive and rising" % path)
    if np.any(loop == 0):
        raise meas.MeasureError("%s holds a zero loop gain" % path)
    return frequency, loop


def read_sense_error(path):
    # wrdata puts the scale of the operating-point plot ahead of the value
    table = meas.read_wrdata(path, 2)
    if table.shape[0] != 1:
        raise meas.MeasureError("%s has %d rows, expected 1" % (path, table.shape[0]))
    return float(table[0, 1])


# LOOP FIGURES

def bode(frequency, loop):
    """Magnitude in dB and phase in degrees, unwrapped from the lowest frequency."""
    magnitude_db = 20 * np.log10(np.abs(loop))
    phase_deg = np.degrees(np.unwrap(np.angle(loop)))
    return magnitude_db, phase_deg


def value_at(frequency, values, target):
    if not frequency[0] <= target <= frequency[-1]:
        raise meas.MeasureError("%g Hz lies outside the sweep" % target)
    return float(np.interp(np.log10(target), np.log10(frequency), values))


def phase_margin(frequency, loop):
    """Lowest margin over every downward unity crossing, and its frequency."""
    magnitude_db, phase_deg = bode(frequency, loop)
    crossings = np.nonzero((magnitude_db[:-1] > 0) & (magnitude_db[1:] <= 0))[0]
    if len(crossings) == 0:
        raise meas.MeasureError("no unity-gain crossing in the sweep")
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
        raise meas.MeasureError("the phase does not reach -180 degrees in the sweep")
    margins = []
    for k in crossings:
        level = 360.0 * max(turns[k], turns[k + 1]) - 180.0
        share = (phase_deg[k] - level) / (phase_deg[k] - phase_deg[k + 1])
        gain = magnitude_db[k] + share * (magnitude_db[k + 1] - magnitude_db[k])
        log_frequency = np.log10(frequency[k]) + share * np.log10(frequency[k + 1] / frequency[k])
        margins.append((-gain, 10 ** log_frequency))
    return min(margins)


def evaluate_case(frequency, loop):
    magnitude_db, phase_deg = bode(frequency, loop)
    case = {
        "gain_db": value_at(frequency, magnitude_db, CHECK_FREQUENCY),
        "phase": value_at(frequency, phase_deg, CHECK_FREQUENCY),
    }
    # The loop is -v(sense)/v(cm_in), so negative feedback gives a phase
    # within 90 degrees of zero; swapped inputs move it by 180 degrees.
    case["negative"] = bool(np.cos(np.radians(case["phase"])) > 0)
    try:
        case["margin"], case["crossover"] = phase_margin(frequency, loop)
    except meas.MeasureError as error:
        case["margin"], case["crossover"], case["error"] = None, None, str(error)
    return case


def gate_failures(cases, sense_error):
    failures = []
    if abs(sense_error) > SENSE_ERROR_MAX:
        failures.append("sense node %.1f mV from the reference" % (sense_error * 1e3))
    for name, case in cases.items():
        if not case["negative"]:
            failures.append("%s load: positive feedback at 1 kHz" % name)
        if case["gain_db"] <= GAIN_MIN_DB:
            failures.append("%s load: %.1f dB at 1 kHz" % (name, case["gain_db"]))
    return failures


def evaluate(run_folder):
    cases = {}
    for name, file_name in LOAD_CASES:
        frequency, loop = read_loop(os.path.join(run_folder, file_name))
        cases[name] = evaluate_case(frequency, loop)
    sense_error = read_sense_error(os.path.join(run_folder, SENSE_FILE))

    # A loop that fails a gate scores 0 whatever its crossings. One that
    # passes every gate must have a margin to report.
    failures = gate_failures(cases, sense_error)
    if failures:
        for case in cases.values():
            case["margin"], case["crossover"] = 0.0, None
        return 0.0, cases, sense_error, failures
    for name, case in cases.items():
        if case["margin"] is None:
            raise meas.MeasureError("%s load: %s" % (name, case["error"]))
    return min(case["margin"] for case in cases.values()), cases, sense_error, failures


# REPORT

def main():
    try:
        margin, cases, sense_error, failures = evaluate(post.run_folder())
        for failure in failures:
            print("loopgain: pm_deg set to 0, %s" % failure, file=sys.stderr)

        post.emit("pm_deg", margin)
        for name, case in cases.items():
            if case["margin"] is not None:
                post.emit("pm_%s_deg" % name, case["margin"])
            if case["crossover"] is not None:
                post.emit("crossover_%s_mhz" % name, case["crossover"] / 1e6)
        post.emit("gain_1k_db", min(case["gain_db"] for case in cases.values()))
        post.emit("feedback_sign_1k", 1 if all(case["negative"] for case in cases.values()) else -1)
        post.emit("sense_error_mv", sense_error * 1e3)
    except meas.MeasureError as error:
        print("loopgain: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
