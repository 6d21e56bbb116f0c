"""VDS above VDSAT of every biased MOSFET of the core, the bias block and the IF load.

Usage: headroom.py            (signoff command bench, schematic only)
       headroom.py table RUN  (table of a signoff sim folder RUN, by device and corner)
"""

import os
import re
import sys

import numpy as np

import conversion
import meas
import post
import runs

BLOCKS = {"rxfe_core": ("core", "xdut.xfrontend.xcore"),
          "rxfe_bias": ("bias", "xdut.xfrontend.xbias"),
          "rxfe_ifload": ("ifload", "xdut.xfrontend.xifload")}
MOSFET = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
QUANTITIES = ("vds", "vdsat", "id")
RUNNING = post.whole_lo_window(100e-9)
STATIC = (10e-9, 20e-9)
HEADROOM_V = 0.1
MIN_BIAS_A = 0.5e-6                         # below this a device holds a level or leakage

QUAD = ("xm7", "xm8", "xm9", "xm10")
# The temperature reference's start-up detector is a logic level, not a bias.
SWITCHES = ("xsw", "xrsw", "xm_pd_header", "xtsp1", "xtsp2", "xtsd", "xtsq", "xtsi")
# The lower units of a series stack share its gate and run in triode as parts of
# one long device, so the top unit (xns1) carries the stack's figure.
SERIES = ("xns2", "xns3", "xns4", "xns5")
IREP = re.compile(r"^(xrep\d+|xrref)$")
DELTA_UNIT = re.compile(r"^xtb\d+$")
ROLES = {
    "xm1": "M1", "xm3": "M3", "xm4": "M4", "xm1r": "M1r", "xm3r": "M3r",
    "xm5": "M5", "xm6": "M6", "xm7": "quad M7", "xm8": "quad M8", "xm9": "quad M9",
    "xm10": "quad M10",
    "xm_sink_p": "IF sink", "xm_sink_n": "IF sink", "xm_in_cm": "CMFB input",
    "xm_in_ref": "CMFB input", "xm_load_cm": "CMFB load", "xm_load_ref": "CMFB load",
    "xm_tail_1": "CMFB tail", "xm_tail_2": "CMFB tail", "xm_pd_header": "CMFB header switch",
    "xsw": "iref switch", "xnd": "NMOS reference", "xpref": "PMOS reference",
    "xnp1": "vb_p mirror", "xnp2": "vb_p mirror",
    "xrref": "irep reference", "xrcas": "irep reference cascode", "xnr1": "vb_r loop sink",
    "xnr2": "temperature share sink", "xrsh": "irep level shift", "xplo": "vb_lo replica",
    "xnlo": "vb_lo mirror", "xrsw": "vref divider switch", "xns1": "level-shift sink, top",
    "xns2": "level-shift sink", "xns3": "level-shift sink", "xns4": "level-shift sink",
    "xns5": "level-shift sink", "xnr3": "vb_r loop sink", "xrcg": "vb_r loop common gate",
    "xrload": "vb_r loop load", "xrgsrc": "rgate source", "xrgdio": "rgate diode",
    "xta": "delta-VGS unit", "xtpa": "delta-VGS mirror", "xtpb": "delta-VGS mirror",
    "xtpo": "temperature share out", "xtn": "temperature share ref",
    "xtsp1": "start-up pull-up", "xtsp2": "start-up pull-up", "xtsd": "start-up sense",
    "xtsq": "start-up clamp", "xtsi": "start-up injector",
}


# NETLIST

def devices(netlist):
    """(block, instance, model) of every MOSFET placed directly in the three blocks."""
    found = []
    block = None
    with open(netlist) as handle:
        for line in handle:
            tokens = line.split()
            if not tokens:
                continue
            keyword = tokens[0].lower()
            if keyword == ".subckt":
                block = tokens[1] if len(tokens) > 1 and tokens[1] in BLOCKS else None
            elif keyword == ".ends":
                block = None
            elif block and keyword.startswith("x"):
                names = [token for token in tokens[1:] if "=" not in token]
                if names and MOSFET.match(names[-1]):
                    found.append((block, tokens[0].lower(), names[-1]))
    missing = [block for block in BLOCKS if not any(entry[0] == block for entry in found)]
    if missing:
        raise meas.MeasureError(f"{netlist}: no MOSFETs in {', '.join(missing)}")
    return found


def label(block, instance):
    return f"{BLOCKS[block][0]}_{instance}"


def vector(block, instance, model, quantity):
    return f"@m.{BLOCKS[block][1]}.{instance}.m{model}[{quantity}]"


def deck(found):
    text = conversion.deck_text("headroom.sp", {})
    saves = [f"save {' '.join(vector(*entry, quantity) for quantity in QUANTITIES)}"
             for entry in found]

    def records(run):
        return [f"wrdata {run}_{label(block, instance)} "
                + " ".join(vector(block, instance, model, quantity) for quantity in QUANTITIES)
                for block, instance, model in found]

    lines = []
    for line in text.splitlines():
        marker = line.strip()
        if marker == "* SAVES":
            lines.extend(saves)
        elif marker.startswith("* RECORDS "):
            lines.extend(records(marker.split()[-1]))
        else:
            lines.append(line)
    if len(lines) == len(text.splitlines()):
        raise meas.MeasureError("headroom.sp has no SAVES or RECORDS markers")
    return "\n".join(lines) + "\n"


# FIGURES

def margins(t, vds, vdsat, start, stop):
    """Mean and least VDS - VDSAT over [start, stop].

    ngspice gives BSIM4's vds and vdsat normalized to the device type, positive
    for a PMOS with its source above its drain, so one difference serves both.
    """
    if not meas.least_over(t, vdsat, start, stop) > 0:
        raise meas.MeasureError("VDSAT is not positive, so the sign convention is not BSIM4's")
    try:
        margin = np.asarray(vds, dtype=float) - np.asarray(vdsat, dtype=float)
    except (TypeError, ValueError) as error:
        raise meas.MeasureError(f"VDS and VDSAT do not match ({error})") from None
    return (meas.mean_over(t, margin, start, stop), meas.least_over(t, margin, start, stop))


def measure(folder):
    found = devices(os.environ["SIGNOFF_NETLIST"])
    outputs = [f"{run}_{label(block, instance)}" for run in ("running", "static")
               for block, instance, _ in found]
    conversion.simulate(folder, "headroom", deck(found), outputs)

    figures = []
    for block, instance, _ in found:
        name = label(block, instance)
        running = meas.read_wrdata(os.path.join(folder, f"running_{name}"), 6)
        static = meas.read_wrdata(os.path.join(folder, f"static_{name}"), 6)
        time = running[:, 0]
        current = meas.mean_over(time, running[:, 5], *RUNNING)
        mean, worst = margins(time, running[:, 1], running[:, 3], *RUNNING)
        static_mean, _ = margins(static[:, 0], static[:, 1], static[:, 3], *STATIC)
        figures.append((name, current, mean, worst, static_mean))

    currents = {name: current for name, current, _, _, _ in figures}
    for name in ("core_xm1", "core_xm1r"):
        if name not in currents:
            raise meas.MeasureError(f"no device {name} in the netlist")

    for name, current, mean, worst, static_mean in figures:
        post.emit(f"{name}_id_ua", current * 1e6)
        post.emit(f"{name}_margin_v", mean)
        post.emit(f"{name}_worst_v", worst)
        post.emit(f"{name}_static_v", static_mean)
    post.emit("stack_ma", currents["core_xm1"] * 1e3)
    post.emit("replica_ua", currents["core_xm1r"] * 1e6)
    return 0


# TABLE

def kind(name):
    instance = name.split("_", 1)[1]
    if instance in QUAD:
        return "quad"
    if instance in SWITCHES:
        return "switch"
    if instance in SERIES:
        return "series"
    if IREP.match(instance):
        return "irep"
    return "device"


def rows(by_corner):
    """Table rows (name, role, figure label, key) of every device biased at some corner."""
    names = []
    for values in by_corner.values():
        for key in values:
            if key.endswith("_id_ua"):
                name = key[:-len("_id_ua")]
                if name not in names:
                    names.append(name)
    biased = [name for name in names
              if any(abs(runs.figure(values, f"{name}_id_ua")) * 1e-6 >= MIN_BIAS_A
                     for values in by_corner.values())]
    result = []
    for name in biased:
        instance = name.split("_", 1)[1]
        role = ROLES.get(instance, "irep unit" if IREP.match(instance)
                         else "delta-VGS unit" if DELTA_UNIT.match(instance) else "")
        if kind(name) == "quad":
            result.append((name, role, "LO static", f"{name}_static_v"))
            result.append((name, role, "worst in LO cycle", f"{name}_worst_v"))
        else:
            result.append((name, role, "LO running", f"{name}_margin_v"))
    return result, [name for name in names if name not in biased]


def low(name, value):
    """Whether a figure is a headroom shortfall to flag; irep, switches and lower series units
    are only listed."""
    return value < HEADROOM_V and kind(name) not in ("irep", "switch", "series")


def table(folder):
    figures = runs.run_figures(folder)
    if "headroom" not in figures:
        raise meas.MeasureError(f"{folder}: no headroom runs")
    by_corner = figures["headroom"]
    corners = runs.corner_order(by_corner)
    table_rows, unbiased = rows(by_corner)

    lines = [f"VDS - VDSAT in V, {HEADROOM_V:g} V needed. ! flags a shortfall; ~ marks an irep "
             "device, a switch or a lower series unit under it, which is listed only.",
             f"{'device':<22} {'role':<24} {'figure':<18}"
             + "".join(f"{corner:>10}" for corner in corners)]
    flagged = []
    for name, role, what, key in table_rows:
        cells = []
        for corner in corners:
            value = runs.figure(by_corner[corner], key)
            mark = "!" if low(name, value) else "~" if value < HEADROOM_V else " "
            if mark == "!":
                flagged.append(f"{name} {what} at {corner}: {value:.3f} V")
            cells.append(f"{value:9.3f}{mark}")
        lines.append(f"{name:<22} {role:<24} {what:<18}" + "".join(cells))

    lines.append("")
    for figure, unit in (("stack_ma", "mA"), ("replica_ua", "uA")):
        lines.append(f"{figure:<66}" + "".join(
            f"{runs.figure(by_corner[corner], figure):9.3f} " for corner in corners) + unit)
    lines.append("")
    lines.append(f"no bias current (under {MIN_BIAS_A * 1e6:g} uA): {', '.join(unbiased) or 'none'}")
    lines.append(f"under {HEADROOM_V:g} V: " + (f"{len(flagged)}" if flagged else "none"))
    lines.extend(f"  {entry}" for entry in flagged)
    print("\n".join(lines))
    return 0


def main(argv):
    try:
        if len(argv) == 1:
            return measure(post.run_folder())
        if len(argv) == 3 and argv[1] == "table":
            return table(argv[2])
    except (meas.MeasureError, OSError, KeyError) as error:
        print(f"headroom.py: {error}", file=sys.stderr)
        return 1
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
