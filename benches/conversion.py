"""Conversion gain after the trim search, as one signoff command bench.

Usage: conversion.py RF_FREQ_HZ IF_FREQ_HZ [LEVEL_DBM]
       conversion.py noise      (noise figure at the trimmed code)
       conversion.py noise_sources
                                (the same NF, with every device's share of the
                                 output noise in noise_sources.txt)
       conversion.py two_tone   (IIP3 from two tones at -45 dBm, 20 and 30 MHz IF)
"""

import math
import os
import re
import subprocess
import sys

import meas
import post

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STEP = 10e-12                              # maximum step of the mixing transients
WINDOW = (100e-9, 600e-9)
SHORTEST_WINDOW = 100e-9
DEFAULT_LEVEL_DBM = -40.0
SOURCE_OHMS = 50.0
TWO_TONE_RF = (2.462e9, 2.472e9)
TWO_TONE_IF = (20e6, 10e6)                 # lower tone and 2 f1 - f2
TWO_TONE_LEVEL_DBM = -45.0
SOURCE_ROWS = 10
REFERENCE_RESISTOR = ".xtres."             # xtres of rxfe_bias, with its rhead and rbody


def subcircuits(path):
    with open(path) as handle:
        return {line.split()[1].lower() for line in handle
                if line.lower().startswith(".subckt") and len(line.split()) > 1}


def includes_listed(line, listed):
    """True for an .include of a file that defines a cell the netlist already holds."""
    words = line.split()
    if len(words) != 2 or words[0].lower() != ".include":
        return False
    if not os.path.isfile(words[1]):
        raise meas.MeasureError(f"included file {words[1]} is missing")
    return bool(subcircuits(words[1]) & listed)


def deck_text(template, params):
    with open(os.path.join(ROOT, "benches", template)) as handle:
        lines = handle.read().replace("$ROOT", ROOT).splitlines()

    # Title, then the corner and the cells, then the deck with its own values.
    header = [lines[0],
              f".include {os.environ['SIGNOFF_HEADER']}",
              f".include {os.environ['SIGNOFF_NETLIST']}"]
    listed = subcircuits(os.environ["SIGNOFF_NETLIST"])
    body = [line for line in lines[1:] if not includes_listed(line, listed)]
    for name, value in params.items():
        pattern = re.compile(rf"(^\.param .*\b{name}=)\S+")
        hits = [index for index, line in enumerate(body) if pattern.search(line)
                for _ in re.findall(rf"\b{name}=", line)]
        if len(hits) != 1:
            raise meas.MeasureError(f"{template}: parameter {name} not found once")
        body[hits[0]] = pattern.sub(rf"\g<1>{value}", body[hits[0]])
    return "\n".join(header + body) + "\n"


def transient(text, step, stop):
    """The deck with its one tran line set to this maximum step and stop time."""
    if not 0 < step < stop:
        raise meas.MeasureError(f"step {step:g} s and stop {stop:g} s do not make a transient")
    lines = text.splitlines()
    hits = [index for index, line in enumerate(lines) if line.split()[:1] == ["tran"]]
    if len(hits) != 1:
        raise meas.MeasureError(f"{len(hits)} tran lines, expected one")
    lines[hits[0]] = f"tran {step:.12g} {stop:.12g} 0 {step:.12g}"
    return "\n".join(lines) + "\n"


def gain_window(if_freq, shortest=SHORTEST_WINDOW):
    """Window of whole IF periods from the end of the settling, at least shortest long."""
    try:
        if_freq, shortest = float(if_freq), float(shortest)
    except (TypeError, ValueError):
        raise meas.MeasureError(f"IF {if_freq!r} or window {shortest!r} is not a number") from None
    if not (math.isfinite(if_freq) and math.isfinite(shortest)) or if_freq <= 0 or shortest <= 0:
        raise meas.MeasureError(f"no window of {shortest:g} s for an IF of {if_freq:g} Hz")
    periods = math.ceil(shortest * if_freq * (1 - 1e-9))
    return WINDOW[0], WINDOW[0] + periods / if_freq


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


def sources_table(ranked, spectrum, frequency, rows=SOURCE_ROWS):
    """The largest device totals and the sum of all of them, as text."""
    shown = ranked[:rows]
    width = max(len("device"), *(len(name) for name, _, _ in shown))
    lines = [f"Output noise at {frequency / 1e9:.4g} GHz by device, quad sources, "
             f"{len(shown)} largest of {len(ranked)}",
             "",
             f"{'rank':>4}  {'device':<{width}}  {'V/sqrt(Hz)':>11}  {'% of power':>10}"]
    for rank, (name, density, percent) in enumerate(shown, start=1):
        lines.append(f"{rank:>4}  {name:<{width}}  {density:>11.4e}  {percent:>10.3f}")

    summed = math.sqrt(sum(density ** 2 for _, density, _ in ranked))
    lines += ["",
              f"sum of {len(ranked)} device totals  {summed:.4e} V/sqrt(Hz)  "
              f"{sum(percent for _, _, percent in ranked):.3f} % of power",
              f"onoise_spectrum  {spectrum:.4e} V/sqrt(Hz)"]
    return "\n".join(lines) + "\n"


def noise_sources(folder):
    table = os.path.join(folder, "noise_sources.txt")
    if os.path.exists(table):
        os.remove(table)
    code, _ = trim_search(folder)
    simulate(folder, "noise_sources", deck_text("noise_sources.sp", {"code": code}),
             ["noise_sources", "rf_noise", "rf_gain"])

    values = meas.read_noise_sources(os.path.join(folder, "noise_sources"))
    ranked = meas.noise_shares(values)
    share = meas.share_of(ranked, REFERENCE_RESISTOR)
    nf_db = post.rf_noise_figure(folder)

    # rf_noise is written from the same plot, so a mismatch means stale files.
    rf_noise = meas.read_wrdata(os.path.join(folder, "rf_noise"), 2)[0, 1]
    if abs(rf_noise / values["onoise_spectrum"] - 1) > 1e-4:
        raise meas.MeasureError("rf_noise and the onoise_spectrum of noise_sources differ")

    with open(table, "w") as handle:
        handle.write(sources_table(ranked, values["onoise_spectrum"], values["frequency"]))
    post.emit("trim_code", code)
    post.emit("nf_db", nf_db)
    post.emit("xtres_share_pct", share)
    return 0


def conversion_gain(folder, code, rf_freq, if_freq, level=DEFAULT_LEVEL_DBM):
    """Gain in dB from the available power of one tone to the IF amplitude."""
    amplitude = meas.dbm_to_amplitude(level)
    params = {"code": code, "rf_freq": f"{rf_freq:.6g}", "rf_amp": f"{2 * amplitude:.6g}"}

    # The run stops at the end of the window, two periods at 20 MHz and one at 2 MHz.
    window = gain_window(if_freq)
    simulate(folder, "mixing", transient(deck_text("mixing.sp", params), STEP, window[1]),
             ["if_wave"])
    wave = meas.read_wrdata(os.path.join(folder, "if_wave"), 2)
    if_amplitude = meas.tone_amplitude(wave[:, 0], wave[:, 1], if_freq, *window)
    return 20 * math.log10(if_amplitude / amplitude)


def second_tone(text, freq, emf, title=None):
    """The deck with a second RF tone of EMF emf in series with the harness source."""
    lines = text.splitlines()
    controls = [index for index, line in enumerate(lines) if line.strip() == ".control"]
    if len(controls) != 1:
        raise meas.MeasureError(f"{len(controls)} .control lines, expected one")

    # The Norton form of the second EMF, a current of emf/50 into rf_in, adds
    # it behind the same 50 ohm without a change to the harness.
    source = f"irf2 0 rf_in dc 0 sin(0 {emf / SOURCE_OHMS:.6g} {freq:.6g})"
    lines = [title or lines[0]] + lines[1:controls[0]] + [source] + lines[controls[0]:]
    return "\n".join(lines) + "\n"


def two_tone_record(folder, code):
    """IF record of the whole circuit with two tones at TWO_TONE_LEVEL_DBM each."""
    amplitude = meas.dbm_to_amplitude(TWO_TONE_LEVEL_DBM)
    params = {"code": code, "rf_freq": f"{TWO_TONE_RF[0]:.6g}",
              "rf_amp": f"{2 * amplitude:.6g}"}
    text = second_tone(deck_text("mixing.sp", params), TWO_TONE_RF[1], 2 * amplitude,
                       title="rxfe two-tone intermodulation")
    simulate(folder, "two_tone", transient(text, STEP, WINDOW[1]), ["if_wave"])
    return meas.read_wrdata(os.path.join(folder, "if_wave"), 2)


def two_tone(folder):
    code, _ = trim_search(folder)
    wave = two_tone_record(folder, code)
    intercept, fundamental, product = meas.third_order_intercept(
        wave[:, 0], wave[:, 1], TWO_TONE_LEVEL_DBM, *TWO_TONE_IF, *WINDOW)
    post.emit("trim_code", code)
    post.emit("iip3_dbm", intercept)
    post.emit("if_fundamental_mv", fundamental * 1e3)
    post.emit("if_im3_uv", product * 1e6)
    return 0


MODES = {"noise": noise, "noise_sources": noise_sources, "two_tone": two_tone}


def main(argv):
    if len(argv) == 2 and argv[1] in MODES:
        try:
            status = MODES[argv[1]](post.run_folder())
        except (meas.MeasureError, OSError, KeyError) as error:
            print(f"conversion.py: {error}", file=sys.stderr)
            return 1
        post.emit("cpu_s", meas.cpu_seconds())
        return status
    if len(argv) not in (3, 4):
        print(__doc__, file=sys.stderr)
        return 2
    rf_freq, if_freq = float(argv[1]), float(argv[2])
    level = float(argv[3]) if len(argv) == 4 else DEFAULT_LEVEL_DBM
    try:
        folder = post.run_folder()
        code, error = trim_search(folder)
        gain = conversion_gain(folder, code, rf_freq, if_freq, level)
    except (meas.MeasureError, OSError, KeyError) as error:
        print(f"conversion.py: {error}", file=sys.stderr)
        return 1

    post.emit("trim_code", code)
    post.emit("trim_error_pct", error)
    post.emit("cg_db", gain)
    post.emit("cpu_s", meas.cpu_seconds())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
