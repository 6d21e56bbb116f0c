"""Fundamental and third-order product at every stage of the front-end, from one two-tone record.

Usage: stages.py [LEVEL_DBM] (signoff command bench, schematic only; -45 dBm a tone by default)
       stages.py table RUN   (table of a signoff sim folder RUN, by corner and stage)
"""

import math
import os
import sys

import conversion
import meas
import post
import runs

LEVEL_DBM = -45.0
RF_PRODUCT = 2 * conversion.TWO_TONE_RF[0] - conversion.TWO_TONE_RF[1]

# name, file, label, voltage or current, tones (fundamental, 2 f1 - f2)
STAGES = [
    ("g1", "stage_g1", "M1 gate", "V", (conversion.TWO_TONE_RF[0], RF_PRODUCT)),
    ("g34", "stage_g34", "M3, M4 gates, differential", "V",
     (conversion.TWO_TONE_RF[0], RF_PRODUCT)),
    ("id34", "stage_id34", "M3, M4 drain current, differential", "A",
     (conversion.TWO_TONE_RF[0], RF_PRODUCT)),
    ("quad", "stage_quad_p", "quad current, side p (M7 + M8)", "A",
     (conversion.TWO_TONE_RF[0], RF_PRODUCT)),
    ("if", "stage_if", "IF, differential", "V", conversion.TWO_TONE_IF),
]


# FIGURES

def stage_figures(t, y, kind, tones, level_dbm=LEVEL_DBM):
    """Gain from the incident amplitude (dB for a voltage, mS for a current),
    product relative to the fundamental in dB, and the intercept in dBm."""
    if kind not in ("V", "A"):
        raise meas.MeasureError(f"unknown stage kind {kind!r}")
    intercept, fundamental, product = meas.third_order_intercept(
        t, y, level_dbm, *tones, *conversion.WINDOW)
    incident = meas.dbm_to_amplitude(level_dbm)
    if kind == "V":
        gain = 20 * math.log10(fundamental / incident)
    else:
        gain = fundamental / incident * 1e3
    return gain, 20 * math.log10(product / fundamental), intercept


def gain_name(name, kind):
    return f"{name}_gain_db" if kind == "V" else f"{name}_gm_ms"


def measure(folder, level_dbm=LEVEL_DBM):
    code, _ = conversion.trim_search(folder)
    amplitude = meas.dbm_to_amplitude(level_dbm)
    params = {"code": code, "rf_freq": f"{conversion.TWO_TONE_RF[0]:.6g}",
              "rf_amp": f"{2 * amplitude:.6g}"}
    text = conversion.second_tone(conversion.deck_text("stages.sp", params),
                                  conversion.TWO_TONE_RF[1], 2 * amplitude)
    conversion.simulate(folder, "stages", text, [file for _, file, _, _, _ in STAGES])

    results = []
    for name, file, _, kind, tones in STAGES:
        wave = meas.read_wrdata(os.path.join(folder, file), 2)
        results.append((name, kind, stage_figures(wave[:, 0], wave[:, 1], kind, tones,
                                                  level_dbm)))
    post.emit("trim_code", code)
    post.emit("level_dbm", level_dbm)
    for name, kind, (gain, product, intercept) in results:
        post.emit(gain_name(name, kind), gain)
        post.emit(f"{name}_im3_dbc", product)
        post.emit(f"{name}_iip3_dbm", intercept)
    return 0


# TABLE

def gain_db(values, name, kind):
    gain = runs.figure(values, gain_name(name, kind))
    if kind == "V":
        return gain
    if not gain > 0:
        raise meas.MeasureError(f"{name}: transconductance {gain:g} mS is not positive")
    return 20 * math.log10(gain)


def table(folder):
    figures = runs.run_figures(folder)
    if "stages" not in figures:
        raise meas.MeasureError(f"{folder}: no stages runs")
    by_corner = figures["stages"]
    typical = by_corner.get("tt")

    # The gain change from tt is in dB for the currents too, so the stage whose
    # change steps most is the one that moves the gain.
    lines = []
    for where in runs.corner_order(by_corner):
        values = by_corner[where]
        lines.append(f"{where} (trim code {runs.figure(values, 'trim_code'):g}, "
                     f"{runs.figure(values, 'level_dbm'):g} dBm a tone)")
        lines.append(f"  {'stage':<38} {'gain':>12} {'from tt':>9} {'IM3':>10} {'IIP3':>10}")
        for name, _, label, kind, _ in STAGES:
            gain = runs.figure(values, gain_name(name, kind))
            unit = "dB" if kind == "V" else "mS"
            change = (f"{gain_db(values, name, kind) - gain_db(typical, name, kind):+6.2f} dB"
                      if typical is not None else f"{'-':>9}")
            lines.append(f"  {label:<38} {gain:9.2f} {unit:<2} {change} "
                         f"{runs.figure(values, f'{name}_im3_dbc'):6.1f} dBc "
                         f"{runs.figure(values, f'{name}_iip3_dbm'):6.1f} dBm")
        lines.append("")
    print("\n".join(lines).rstrip())
    return 0


def main(argv):
    try:
        if len(argv) == 1:
            return measure(post.run_folder())
        if len(argv) == 2 and argv[1] != "table":
            return measure(post.run_folder(), float(argv[1]))
        if len(argv) == 3 and argv[1] == "table":
            return table(argv[2])
    except (meas.MeasureError, OSError, KeyError, ValueError) as error:
        print(f"stages.py: {error}", file=sys.stderr)
        return 1
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
