#!/usr/bin/env python3
import os
import sys

import numpy as np

import meas
from meas import bode, gain_margin, phase_margin, read_loop, value_at

LOAD_CASES = (("diff", "loop_diff.txt"), ("cm", "loop_cm.txt"))
SENSE_FILE = "sense_dc.txt"

CHECK_FREQUENCY = 1e3  # Hz
GAIN_MIN_DB = 20.0
SENSE_ERROR_MAX = 20e-3  # V


# INPUT FILES

def read_sense_error(path):
    # wrdata puts the scale of the operating-point plot ahead of the value
    table = meas.read_wrdata(path, 2)
    if table.shape[0] != 1:
        raise meas.MeasureError("%s has %d rows, expected 1" % (path, table.shape[0]))
    return float(table[0, 1])


# LOOP FIGURES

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
        margin, cases, sense_error, failures = evaluate(meas.run_folder())
        for failure in failures:
            print("loopgain: pm_deg set to 0, %s" % failure, file=sys.stderr)

        meas.emit("pm_deg", margin)
        for name, case in cases.items():
            if case["margin"] is not None:
                meas.emit("pm_%s_deg" % name, case["margin"])
            if case["crossover"] is not None:
                meas.emit("crossover_%s_mhz" % name, case["crossover"] / 1e6)
        meas.emit("gain_1k_db", min(case["gain_db"] for case in cases.values()))
        meas.emit("feedback_sign_1k", 1 if all(case["negative"] for case in cases.values()) else -1)
        meas.emit("sense_error_mv", sense_error * 1e3)
    except meas.MeasureError as error:
        print("loopgain: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
