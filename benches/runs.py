"""Figures of signoff sim folders, as tables.

Usage: runs.py samples RUN BENCH FIGURE...   (every mismatch sample, mean, sigma and largest)
       runs.py table RUN...                  (every figure of every run folder RUN, each bench
                                              at every point)
       runs.py compare WHERE BENCH.FIGURE LABEL=RUN LABEL=RUN
                                             (one figure of two runs at one point, and the
                                              first less the second)
       runs.py times RUN                     (seconds of every bench at every corner: the
                                              CPU time a command bench prints, else the wall
                                              time from the times its files were written)
"""

import os
import re
import sys

import numpy as np

import meas

FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
LOGS = ("command.log", "run.log", "post.log")
SAMPLE = re.compile(r"^(.*)_sample_(\d+)$")
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")


# READING

def log_figures(path):
    """The "name = value" lines of one log."""
    values = {}
    with open(path, encoding="utf-8", errors="replace") as handle:
        for line in handle:
            match = FIGURE_LINE.match(line.strip())
            if not match:
                continue
            name, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                raise meas.MeasureError(f"{path}: {name} = {text} is not a number") from None
            if name in values and values[name] != value:
                raise meas.MeasureError(f"{path}: {name} printed twice with different values")
            values[name] = value
    return values


def _natural(text):
    """Sort key that puts numbers in order, signed ones too (sample_2 before sample_10)."""
    parts = re.split(r"(-?\d+(?:\.\d+)?)", text)
    return [(0, float(part), "") if index % 2 else (1, 0.0, part)
            for index, part in enumerate(parts)]


def run_folders(folder):
    """(bench, run name, run folder) of every run in a signoff folder, in order."""
    spec = os.path.join(folder, "spec")
    if not os.path.isdir(spec):
        raise meas.MeasureError(f"{folder}: no spec folder, so no signoff sim run")
    for bench in sorted(os.listdir(spec)):
        bench_folder = os.path.join(spec, bench)
        if not os.path.isdir(bench_folder):
            continue
        for where in sorted(os.listdir(bench_folder), key=_natural):
            run = os.path.join(bench_folder, where)
            if os.path.isdir(run):
                yield bench, where, run


def run_figures(folder):
    """Figures by bench, then by run (corner, sample or --at point), of a signoff sim folder."""
    benches = {}
    for bench, where, run in run_folders(folder):
        logs = [os.path.join(run, log) for log in LOGS
                if os.path.exists(os.path.join(run, log))]
        if not logs:
            raise meas.MeasureError(f"{run}: no log")
        values = {}
        for log in logs:
            values.update(log_figures(log))
        if not values:
            raise meas.MeasureError(f"{run}: the run printed no figures")
        benches.setdefault(bench, {})[where] = values
    if not benches:
        raise meas.MeasureError(f"{folder}: no bench runs")
    return benches


def corner_order(wheres):
    """The configuration's corners in their own order, then any other runs."""
    known = [corner for corner in CORNERS if corner in wheres]
    return known + [where for where in wheres if where not in known]


def figure(values, name):
    if name not in values:
        raise meas.MeasureError(f"no figure {name}")
    return values[name]


# SAMPLES

def spread(values):
    """Mean, sample sigma, and the key and value of the largest entry."""
    if len(values) < 2:
        raise meas.MeasureError(f"{len(values)} samples, at least 2 are needed for a sigma")
    key, largest = meas.worst(values, largest=True)
    numbers = np.array([float(value) for value in values.values()])
    if not np.all(np.isfinite(numbers)):
        raise meas.MeasureError("a sample is not finite")
    return float(numbers.mean()), float(numbers.std(ddof=1)), key, largest


def samples(folder, bench, names):
    """Every sample of each figure, then its mean, sigma and largest."""
    runs = run_figures(folder).get(bench)
    if not runs:
        raise meas.MeasureError(f"{folder}: no runs of {bench}")
    by_sample = {}
    for where, figures in runs.items():
        match = SAMPLE.match(where)
        if not match:
            raise meas.MeasureError(f"{where} is not a mismatch sample")
        by_sample[int(match.group(2))] = [figure(figures, name) for name in names]
    order = sorted(by_sample)
    spreads = [spread({sample: by_sample[sample][index] for sample in order})
               for index in range(len(names))]

    lines = [f"{'sample':>6}" + "".join(f"{name:>16}" for name in names)]
    lines += [f"{sample:>6}" + "".join(f"{value:16.6g}" for value in by_sample[sample])
              for sample in order]
    lines.append("")
    for name, (mean, sigma, key, largest) in zip(names, spreads):
        lines.append(f"{name}: {len(order)} samples, mean {mean:.6g}, sigma {sigma:.4g}, "
                     f"largest {largest:.6g} (sample {key})")
    print("\n".join(lines))
    return 0


# TABLE

RES_CODE = re.compile(r"^res_code(\d+)_ghz$")
TRIM_CODES = 8


def absence_reason(bench, name, values):
    """Why a run printed no figure name, where the run itself says so; None otherwise."""
    code = RES_CODE.match(name)
    if bench == "trim" and code:
        outside = values.get("codes_outside_sweep", 0)
        printed = sum(1 for each in values if RES_CODE.match(each))
        if outside >= 1 and printed + outside == TRIM_CODES:
            return f"code {code.group(1)} has no resonance inside the sweep"
    if bench == "cmfb_loop" and name.startswith("crossover_") and values.get("pm_deg") == 0:
        return "the loop failed a gate, so pm_deg is 0 and no crossover is given"
    return None


def table(folders):
    """One column a run, one row a bench figure, over every folder given.

    Every bench must have run at every column. A figure that a run left out
    is an error unless the run gives the reason itself, and is then printed
    as "not run" with that reason below the table.
    """
    runs_by_key = {}
    for folder in folders:
        for bench, runs in run_figures(folder).items():
            for where, values in runs.items():
                if (bench, where) in runs_by_key:
                    raise meas.MeasureError(f"{folder}: {bench} at {where} is in two folders")
                runs_by_key[bench, where] = values
    wheres = []
    for _, where in runs_by_key:
        if where not in wheres:
            wheres.append(where)
    benches = sorted({bench for bench, _ in runs_by_key})
    for bench in benches:
        missing = [where for where in wheres if (bench, where) not in runs_by_key]
        if missing:
            raise meas.MeasureError(f"{bench} has no run at {', '.join(missing)}")

    rows, not_run = [], []
    for bench in benches:
        names = sorted({name for where in wheres for name in runs_by_key[bench, where]})
        for name in names:
            cells = []
            for where in wheres:
                values = runs_by_key[bench, where]
                if name in values:
                    cells.append(f"{values[name]:.5g}")
                    continue
                reason = absence_reason(bench, name, values)
                if reason is None:
                    raise meas.MeasureError(f"{bench} at {where} printed no {name}")
                cells.append("not run")
                not_run.append(f"{bench}.{name} at {where}: {reason}")
            rows.append((f"{bench}.{name}", cells))

    # Columns as wide as their widest cell, so that no two values run together.
    width = max(len(text) for text in [*wheres, *(cell for _, cells in rows for cell in cells)]) + 2
    label = max(len(name) for name, _ in rows) + 2
    lines = ["figure".ljust(label) + "".join(where.rjust(width) for where in wheres)]
    lines += [name.ljust(label) + "".join(cell.rjust(width) for cell in cells)
              for name, cells in rows]
    if not_run:
        lines += ["", "Not run:"] + [f"  {line}" for line in not_run]
    print("\n".join(lines))
    return 0


# COMPARISON

def compare(where, name, labelled):
    bench, dot, figure_name = name.partition(".")
    if not dot or not bench or not figure_name:
        raise meas.MeasureError(f"{name} is not BENCH.FIGURE")
    values = []
    for entry in labelled:
        label, equals, folder = entry.partition("=")
        if not equals or not label or not folder:
            raise meas.MeasureError(f"{entry} is not LABEL=RUN")
        runs = run_figures(folder).get(bench, {})
        if where not in runs:
            raise meas.MeasureError(f"{folder}: no run of {bench} at {where}")
        values.append((label, figure(runs[where], figure_name)))

    (first, first_value), (second, second_value) = values
    rows = values + [(f"{first} - {second}", first_value - second_value)]
    width = max(len(label) for label, _ in rows) + 2
    print(f"{name} at {where}")
    print("\n".join(f"  {label.ljust(width)}{value:.5g}" for label, value in rows))
    return 0


# TIMES

def wall_seconds(run):
    """Seconds from the first file written in a run folder to the last.

    signoff writes the deck or the command line first and the post log last.
    """
    stamps = []
    for where, _, files in os.walk(run):
        stamps += [os.stat(os.path.join(where, name)).st_mtime for name in files]
    if len(stamps) < 2:
        raise meas.MeasureError(f"{run}: {len(stamps)} files, so no time")
    return max(stamps) - min(stamps)


def run_seconds(run):
    """CPU seconds that a command bench printed as cpu_s, else the run's wall time.

    A deck bench prints no CPU time, so its wall time stands, marked as such.
    """
    values = {}
    for log in LOGS:
        if os.path.exists(os.path.join(run, log)):
            values.update(log_figures(os.path.join(run, log)))
    if "cpu_s" in values:
        return values["cpu_s"], "cpu"
    return wall_seconds(run), "wall"


def bench_seconds(folder):
    """(runs, seconds, kind) by bench, then by corner with its samples added, of a run folder."""
    found = {}
    for bench, where, run in run_folders(folder):
        match = SAMPLE.match(where)
        corner = match.group(1) if match else where
        seconds, kind = run_seconds(run)
        corners = found.setdefault(bench, {})
        count, total, kinds = corners.get(corner, (0, 0.0, set()))
        corners[corner] = (count + 1, total + seconds, kinds | {kind})
    if not found:
        raise meas.MeasureError(f"{folder}: no bench runs")
    return {bench: {corner: (count, total, "+".join(sorted(kinds)))
                    for corner, (count, total, kinds) in corners.items()}
            for bench, corners in found.items()}


def times(folder):
    benches = bench_seconds(folder)
    corners = corner_order(sorted({corner for runs in benches.values() for corner in runs},
                                  key=_natural))
    rows = []
    for bench, runs in sorted(benches.items(), key=lambda item: -sum(r[1] for r in item[1].values())):
        cells = []
        for corner in corners:
            count, seconds, _ = runs.get(corner, (0, None, ""))
            cells.append("-" if seconds is None else
                         f"{seconds:.0f}" + (f" ({count} runs)" if count > 1 else ""))
        kinds = sorted({kind for _, _, kind in runs.values()})
        rows.append([bench] + cells + [f"{sum(r[1] for r in runs.values()):.0f}", ",".join(kinds)])
    total = sum(r[1] for runs in benches.values() for r in runs.values())
    rows.append(["all"] + [""] * len(corners) + [f"{total:.0f}", ""])
    header = ["bench"] + corners + ["total", "seconds"]
    widths = [max(len(row[index]) for row in rows + [header]) + 2 for index in range(len(header))]
    for row in [header] + rows:
        print("".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
    print("\ncpu: CPU seconds that the bench printed (cpu_s); wall: from the times its files "
          "were written")
    return 0


def main(argv):
    try:
        if len(argv) >= 5 and argv[1] == "samples":
            return samples(argv[2], argv[3], argv[4:])
        if len(argv) >= 3 and argv[1] == "table":
            return table(argv[2:])
        if len(argv) == 6 and argv[1] == "compare":
            return compare(argv[2], argv[3], argv[4:])
        if len(argv) == 3 and argv[1] == "times":
            return times(argv[2])
    except (meas.MeasureError, OSError) as error:
        print(f"runs.py: {error}", file=sys.stderr)
        return 1
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
