import argparse
import csv
import os
import shutil
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib import ticker
import numpy as np
from PIL import Image

import meas
import post
import runs

CONFIG = "signoff/rxfe.toml"
BENCHES = ("s11", "trim", "enable")
CORNERS = runs.CORNERS
ENABLE_CORNERS = ("tt", "ss_cold", "ff_hot")
DEFAULT_RUN = "build/plots/run"
DEFAULT_SWEEPS = "build/sweeps"
DEFAULT_OUT = "doc/plots"
JOBS = 2

# figure size in inches at DPI, so 640 by 420 pixels
SIZE = (6.4, 4.2)
DPI = 100

GAIN_FILE = "gain_if.csv"
SWEEP_RECORD = "run and commit in the note Characterisation sweeps"
GAIN_TARGET = "make gain-if"
TWO_TONE_CORNERS = ("tt", "ss_cold")
TWO_TONE_TARGET = "make two-tone-sweep"
SLOPE_TOP_DBM = -40.0                      # the cubic rules below this level
GAIN_COLUMNS = ("if_mhz", "cg_db")
TWO_TONE_COLUMNS = ("level_dbm", "fundamental_dbm", "im3_dbm", "iip3_dbm")


# RUN FOLDERS

def bench_run(folder, bench, corner):
    run = os.path.join(folder, "spec", bench, corner)
    if not os.path.isdir(run):
        raise meas.MeasureError(f"{folder}: no run of {bench} at {corner} ({run} is missing)")
    return run


def core_netlist(run):
    """'extracted' or 'schematic', as the run's cells.spice gives rxfe_core."""
    path = os.path.join(run, "cells.spice")
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            for line in handle:
                words = line[1:].replace(",", " ").split() if line.startswith("*") else []
                if words and words[0] == "rxfe_core":
                    return "extracted" if "extracted" in words[1:] else "schematic"
    except OSError as error:
        raise meas.MeasureError(f"{path}: cannot read ({error})") from None
    raise meas.MeasureError(f"{path}: no rxfe_core among the cells")


def netlist_words(netlists):
    """Caption words for the netlists of the runs behind one plot."""
    kinds = sorted(set(netlists))
    if not kinds:
        raise meas.MeasureError("no runs behind the plot")
    words = {"extracted": "rxfe_core extracted from its layout",
             "schematic": "rxfe_core as its schematic"}
    return " and ".join(words.get(kind, f"netlist {kind}") for kind in kinds)


def trimmed_codes(folder, corners):
    """trim_code of the trim bench at each corner."""
    trim_runs = runs.run_figures(folder).get("trim", {})
    codes = {}
    for corner in corners:
        if corner not in trim_runs:
            raise meas.MeasureError(f"{folder}: no run of trim at {corner}")
        code = runs.figure(trim_runs[corner], "trim_code")
        if code != int(code) or not 0 <= code <= max(post.CODES):
            raise meas.MeasureError(f"{folder}: trim at {corner} gives code {code:g}")
        codes[corner] = int(code)
    return codes


# TRACES

def s11_trace(run, code):
    """Frequency and S11 in dB over the band, from the s11 bench's file of one code."""
    data = meas.read_wrdata(os.path.join(run, f"s11_code{code}"), 3)
    freq = data[:, 0]
    low, high = post.BAND
    if freq[0] > low * 1.0001 or freq[-1] < high * 0.9999:
        raise meas.MeasureError(f"{run}: s11_code{code} does not cover the band")
    inside = (freq >= low * 0.9999) & (freq <= high * 1.0001)
    magnitude = np.hypot(data[inside, 1], data[inside, 2])
    if np.any(magnitude <= 0):
        raise meas.MeasureError(f"{run}: s11_code{code} has a zero reflection")
    return freq[inside], 20 * np.log10(magnitude)


def enable_trace(run):
    """Time from the pd edge and supply current, from the enable bench's supply file."""
    data = meas.read_wrdata(os.path.join(run, "supply"), 4)
    time, current = data[:, 0], data[:, 1]
    if not time[0] <= post.ENABLE_EDGE < time[-1]:
        raise meas.MeasureError(f"{run}: supply does not hold the pd edge")
    return time - post.ENABLE_EDGE, current


# SWEEP FILES

def read_sweep(path, numeric, target):
    """Columns of a sweep CSV by name, the numeric ones as arrays sorted on the first."""
    if not os.path.isfile(path):
        raise meas.MeasureError(f"{path} is missing, run {target} first")
    try:
        with open(path, encoding="utf-8", newline="") as handle:
            rows = list(csv.reader(handle))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise meas.MeasureError(f"{path}: cannot read ({error})") from None

    rows = [row for row in rows if any(cell.strip() for cell in row)]
    if not rows:
        raise meas.MeasureError(f"{path}: empty")
    header = [cell.strip() for cell in rows[0]]
    absent = [name for name in numeric if name not in header]
    if absent:
        raise meas.MeasureError(f"{path}: no column {', '.join(absent)} in the header")
    body = rows[1:]
    if len(body) < 2:
        raise meas.MeasureError(f"{path}: {len(body)} rows, at least 2 are needed")

    columns = {name: [] for name in header}
    for number, row in enumerate(body, start=1):
        if len(row) != len(header):
            raise meas.MeasureError(
                f"{path}: row {number} has {len(row)} cells, expected {len(header)}")
        for name, cell in zip(header, row):
            columns[name].append(cell.strip())
    for name in numeric:
        try:
            values = np.array([float(cell) for cell in columns[name]])
        except ValueError:
            raise meas.MeasureError(f"{path}: {name} holds a value that is not a number") from None
        if not np.all(np.isfinite(values)):
            raise meas.MeasureError(f"{path}: {name} holds NaN or inf")
        columns[name] = values

    order = np.argsort(columns[numeric[0]], kind="stable")
    if np.any(np.diff(columns[numeric[0]][order]) == 0):
        raise meas.MeasureError(f"{path}: {numeric[0]} repeats a value")
    return {name: (np.asarray(values)[order] if name in numeric else [values[i] for i in order])
            for name, values in columns.items()}


def gain_if(folder):
    path = os.path.join(folder, GAIN_FILE)
    data = read_sweep(path, GAIN_COLUMNS, GAIN_TARGET)
    if "netlist" not in data:
        raise meas.MeasureError(f"{path}: no column netlist in the header")
    if np.any(data["if_mhz"] <= 0):
        raise meas.MeasureError(f"{path}: if_mhz must be positive")
    return data


def two_tone(folder):
    return {corner: read_sweep(os.path.join(folder, f"two_tone_{corner}.csv"),
                               TWO_TONE_COLUMNS, TWO_TONE_TARGET)
            for corner in TWO_TONE_CORNERS}


def im3_slope(level_dbm, im3_dbm):
    """Least-squares slope of IM3 against input level, 3 dB/dB for a clean third order."""
    if len(level_dbm) < 2:
        raise meas.MeasureError("a slope needs at least 2 levels")
    return float(np.polyfit(level_dbm, im3_dbm, 1)[0])


# DRAWING

def new_figure():
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.grid(True, linewidth=0.4, alpha=0.6)
    return figure, axes


def save(figure, axes, title, caption, path):
    axes.set_title(title, fontsize=10)
    figure.text(0.01, 0.01, caption, fontsize=7, color="#404040", wrap=True)
    figure.tight_layout(rect=(0, 0.05, 1, 1))

    # A palette PNG keeps a line plot to a few tens of kB.
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)
    with Image.open(path) as image:
        image.convert("RGB").quantize(colors=64).save(path, optimize=True)
    print(f"wrote {path} ({os.path.getsize(path) // 1024} kB)")


def corner_list(corners):
    return ", ".join(corners)


def plot_s11(folder, path):
    codes = trimmed_codes(folder, CORNERS)
    figure, axes = new_figure()
    netlists = []
    for corner in CORNERS:
        run = bench_run(folder, "s11", corner)
        netlists.append(core_netlist(run))
        freq, s11_db = s11_trace(run, codes[corner])
        axes.plot(freq / 1e9, s11_db, label=f"{corner}, code {codes[corner]}")
    axes.set_xlim(post.BAND[0] / 1e9, post.BAND[1] / 1e9)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("S11 (dB)")
    axes.legend(fontsize=8)
    save(figure, axes, "Input match at the trimmed code",
         f"Bench s11 at {corner_list(CORNERS)}, each at the code that bench trim picks there,"
         f" {netlist_words(netlists)}. Runs in {folder}, {run_commit(folder)}.", path)


def plot_trim(folder, path):
    figure, axes = new_figure()
    netlists = []
    for corner in CORNERS:
        run = bench_run(folder, "trim", corner)
        netlists.append(core_netlist(run))
        resonances = post.tank_resonances(run)
        codes = [code for code in post.CODES if resonances[code] is not None]
        axes.plot(codes, [resonances[code] / 1e9 for code in codes], marker="o",
                  markersize=3, label=corner)
    axes.axhline(post.TANK_TARGET / 1e9, color="black", linestyle="--", linewidth=0.8,
                 label=f"target {post.TANK_TARGET / 1e9:.2f} GHz")
    axes.set_xticks(list(post.CODES))
    axes.set_xlabel("trim code")
    axes.set_ylabel("T1 tank resonance (GHz)")
    axes.legend(fontsize=8)
    save(figure, axes, "Load-tank resonance against trim code",
         f"Bench trim at {corner_list(CORNERS)}, {netlist_words(netlists)}."
         f" Runs in {folder}, {run_commit(folder)}.", path)


def plot_enable(folder, path):
    enable_runs = runs.run_figures(folder).get("enable", {})
    figure, axes = new_figure()
    netlists = []
    for corner in ENABLE_CORNERS:
        run = bench_run(folder, "enable", corner)
        netlists.append(core_netlist(run))
        settle = runs.figure(enable_runs[corner], "settle_us")
        time, current = enable_trace(run)
        axes.plot(time * 1e6, current * 1e3, label=f"{corner}, settled in {settle:.2f} us")
    axes.set_xlabel("time after pd falls (us)")
    axes.set_ylabel("supply current (mA)")
    axes.legend(fontsize=8)
    save(figure, axes, "Supply current at enable",
         f"Bench enable at {corner_list(ENABLE_CORNERS)}, vdd and iref currents, LO at its"
         f" common mode, {netlist_words(netlists)}. Runs in {folder}, {run_commit(folder)}.", path)


def plot_gain_if(folder, path):
    data = gain_if(folder)
    figure, axes = new_figure()
    axes.plot(data["if_mhz"], data["cg_db"], marker="o", markersize=3)
    axes.set_xscale("log")
    axes.xaxis.set_major_formatter(ticker.ScalarFormatter())
    axes.set_xlabel("IF (MHz)")
    axes.set_ylabel("conversion gain (dB)")

    # A 2 dB span, so that a ripple of a tenth of a dB is not drawn as a slope
    middle = round(float(np.mean(data["cg_db"])), 1)
    axes.set_ylim(middle - 1, middle + 1)
    netlists = ", ".join(sorted(set(data["netlist"])))
    save(figure, axes, "Conversion gain against IF",
         f"Sweep of {GAIN_TARGET}, netlist {netlists}. From {os.path.join(folder, GAIN_FILE)},"
         f" {SWEEP_RECORD}.",
         path)


def plot_two_tone(folder, path):
    sweeps = two_tone(folder)
    figure, axes = new_figure()
    notes = []
    for corner, data in sweeps.items():
        line, = axes.plot(data["level_dbm"], data["fundamental_dbm"], marker="o", markersize=3,
                          label=f"fundamental, {corner}")
        axes.plot(data["level_dbm"], data["im3_dbm"], marker="s", markersize=3,
                  linestyle="--", color=line.get_color(), label=f"IM3, {corner}")
        low = data["level_dbm"] <= SLOPE_TOP_DBM
        slope = im3_slope(data["level_dbm"][low], data["im3_dbm"][low])
        notes.append(f"{corner} IM3 slope {slope:.2f} dB/dB up to {SLOPE_TOP_DBM:g} dBm")
    axes.set_xlabel("input level per tone (dBm)")
    axes.set_ylabel("IF output (dBm)")
    axes.legend(fontsize=8)
    netlists = sorted({kind for data in sweeps.values() for kind in data.get("netlist", [])})
    netlist = f"netlist {', '.join(netlists)}" if netlists else "netlist not recorded in the files"
    save(figure, axes, "Two-tone fundamental and IM3 against input level",
         f"Sweep of {TWO_TONE_TARGET} at {corner_list(sweeps)}, {netlist}. {'. '.join(notes)}."
         f" From {os.path.join(folder, 'two_tone_*.csv')}, {SWEEP_RECORD}.", path)


BENCH_PLOTS = {"s11": plot_s11, "trim": plot_trim, "enable": plot_enable}
SWEEP_PLOTS = {"gain_if": plot_gain_if, "two_tone": plot_two_tone}


# RUNNING THE BENCHES

COMMIT_FILE = "commit"
SOURCES = ("circuits", "benches", "layout", "signoff", "model")


def source_commit():
    """Short hash of HEAD, marked when the sources differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--",
                                  *SOURCES], capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise meas.MeasureError(f"cannot read the commit ({error})") from None
    return f"{head} with local changes" if changed else head


def run_commit(folder):
    path = os.path.join(folder, COMMIT_FILE)
    try:
        with open(path) as handle:
            commit = handle.read().strip()
    except OSError:
        raise meas.MeasureError(f"{path} is missing, so the runs name no commit") from None
    if not commit:
        raise meas.MeasureError(f"{path} is empty")
    return f"commit {commit}"


def run_benches(folder):
    if shutil.which("signoff") is None:
        raise meas.MeasureError("signoff is not installed")

    # An old run folder is removed, so that no stale corner is plotted.
    commit = source_commit()
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    log = f"{folder}.log"
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", ",".join(CORNERS),
               "-j", str(JOBS), "--out", folder]
    print(" ".join(command), flush=True)
    with open(log, "w") as handle:
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise meas.MeasureError(f"signoff sim exited with {done.returncode}, see {log}")
    with open(os.path.join(folder, COMMIT_FILE), "w") as handle:
        handle.write(commit + "\n")


def main(argv):
    parser = argparse.ArgumentParser(prog="plots.py")
    parser.add_argument("plots", nargs="*", metavar="PLOT",
                        help=f"any of {', '.join([*BENCH_PLOTS, *SWEEP_PLOTS])} (default: all)")
    parser.add_argument("--run", help="signoff sim folder with the s11, trim and enable runs"
                        f" (default: run the benches into {DEFAULT_RUN})")
    parser.add_argument("--sweeps", default=DEFAULT_SWEEPS)
    parser.add_argument("--out", default=DEFAULT_OUT)
    options = parser.parse_args(argv[1:])
    wanted = options.plots or [*BENCH_PLOTS, *SWEEP_PLOTS]
    unknown = [name for name in wanted if name not in BENCH_PLOTS and name not in SWEEP_PLOTS]
    if unknown:
        parser.error(f"no plot {', '.join(unknown)}")

    failures = []
    try:
        folder = options.run
        if any(name in BENCH_PLOTS for name in wanted):
            if folder is None:
                folder = DEFAULT_RUN
                run_benches(folder)
            elif not os.path.isdir(folder):
                raise meas.MeasureError(f"{folder}: no such run folder")
        os.makedirs(options.out, exist_ok=True)
    except (meas.MeasureError, OSError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1

    for name in wanted:
        path = os.path.join(options.out, f"{name}.png")
        try:
            if name in BENCH_PLOTS:
                BENCH_PLOTS[name](folder, path)
            else:
                SWEEP_PLOTS[name](options.sweeps, path)
        except (meas.MeasureError, OSError) as error:
            failures.append(f"{name}: {error}")

    for failure in failures:
        print(f"plots.py: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
