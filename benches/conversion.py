"""Conversion gain after the trim search, as one signoff command bench.

Usage: conversion.py RF_FREQ_HZ IF_FREQ_HZ [LEVEL_DBM]
       conversion.py noise      (noise figure at the trimmed code)
"""

import math
import os
import re
import subprocess
import sys

import meas
import post

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WINDOW = (100e-9, 600e-9)
DEFAULT_LEVEL_DBM = -40.0


def deck_text(template, params):
    with open(os.path.join(ROOT, "benches", template)) as handle:
        lines = handle.read().replace("$ROOT", ROOT).splitlines()

    # Title, then the corner and the cells, then the deck with its own values.
    header = [lines[0],
              f".include {os.environ['SIGNOFF_HEADER']}",
              f".include {os.environ['SIGNOFF_NETLIST']}"]
    body = lines[1:]
    for name, value in params.items():
        pattern = re.compile(rf"(^\.param .*\b{name}=)\S+")
        hits = [index for index, line in enumerate(body) if pattern.search(line)
                for _ in re.findall(rf"\b{name}=", line)]
        if len(hits) != 1:
            raise meas.MeasureError(f"{template}: parameter {name} not found once")
        body[hits[0]] = pattern.sub(rf"\g<1>{value}", body[hits[0]])
    return "\n".join(header + body) + "\n"


def simulate(folder, name, text, outputs):
    for output in outputs:
        path = os.path.join(folder, output)
        if os.path.exists(path):
            os.remove(path)
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    with open(os.path.join(folder, f"{name}.log")) as log:
        errors = [line.strip() for line in log if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise meas.MeasureError(f"{name}: ngspice failed ({result.returncode}) "
                                + "; ".join(errors[:3]))
    missing = [output for output in outputs
               if not os.path.exists(os.path.join(folder, output))]
    if missing:
        raise meas.MeasureError(f"{name}: no output {', '.join(missing)}")


def trim_search(folder):
    simulate(folder, "trim", deck_text("trim.sp", {}),
             [f"tank_code{code}" for code in post.CODES])
    resonances = post.tank_resonances(folder)
    return meas.pick_code(resonances, post.TANK_TARGET)


def noise(folder):
    code, error = trim_search(folder)
    simulate(folder, "noise", deck_text("noise.sp", {"code": code}),
             ["rf_noise", "rf_gain", "if_noise", "if_wave"])
    post.emit("trim_code", code)
    post.noise(folder)
    return 0


def main(argv):
    if argv[1:] == ["noise"]:
        try:
            return noise(post.run_folder())
        except (meas.MeasureError, OSError, KeyError) as error:
            print(f"conversion.py: {error}", file=sys.stderr)
            return 1
    if len(argv) not in (3, 4):
        print(__doc__, file=sys.stderr)
        return 2
    rf_freq, if_freq = float(argv[1]), float(argv[2])
    level = float(argv[3]) if len(argv) == 4 else DEFAULT_LEVEL_DBM
    try:
        folder = post.run_folder()
        code, error = trim_search(folder)

        # MIXING
        amplitude = meas.dbm_to_amplitude(level)
        params = {"code": code, "rf_freq": f"{rf_freq:.6g}",
                  "rf_amp": f"{2 * amplitude:.6g}"}
        simulate(folder, "mixing", deck_text("mixing.sp", params), ["if_wave"])
        wave = meas.read_wrdata(os.path.join(folder, "if_wave"), 2)
        if_amplitude = meas.tone_amplitude(wave[:, 0], wave[:, 1], if_freq, *WINDOW)
    except (meas.MeasureError, OSError, KeyError) as error:
        print(f"conversion.py: {error}", file=sys.stderr)
        return 1

    post.emit("trim_code", code)
    post.emit("trim_error_pct", error)
    post.emit("cg_db", 20 * math.log10(if_amplitude / amplitude))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
