import os
import sys
from collections import Counter, defaultdict

import conversion
import gates
import meas
import paths
import post
import runs

CELL = "rxfe_core"
SCHEMATIC = os.path.join(conversion.ROOT, "circuits", f"{CELL}.sp")
SIZE_TOLERANCE = 1e-6
USAGE = """usage: rc.py conversion GATES [conversion.py arguments]
       rc.py deck GATES BENCH          (benches/BENCH.sp, then post.py BENCH)
       rc.py shifts C_RUN RC_RUN"""

# Shift budgets against the capacitance-only run: (bench, figure, budget, relative)
SHIFTS = [("noise", "nf_db", 0.2, False),
          ("cg", "cg_db", 0.3, False),
          ("idd", "idd_ma", 2.0, True)]


# GATE RESISTANCE

def drawn_fingers(cell, drawn, gate):
    """The extracted fingers of one schematic device, by model, size and nets."""
    channel = {drawn.net("d"), drawn.net("s")}
    return [device for device in cell.devices
            if device.model == drawn.model and not device.one_net()
            and device.net("g") == gate.gate and device.net("b") == drawn.net("b")
            and {device.net("d"), device.net("s")} == channel
            and abs(device.params.get("l", -1) - gate.l_um) <= SIZE_TOLERANCE
            and abs(device.params.get("w", -1) - gate.finger_w_um) <= SIZE_TOLERANCE]


def with_gates(text, table, schematic):
    """The netlist with each listed device's in-finger gate resistance in series
    with the gate of every one of its extracted fingers, and a line a finger
    for the record.

    Magic's rc extraction already reaches each finger's gate terminal at the
    middle of its channel, through the poly contacts and half the finger's
    poly. That lumped poly is taken out of the wires at the terminal, which
    are scaled down together, and the distributed figure goes in series."""
    cell = paths.parse_cell(text, CELL)
    users = Counter(node for device in cell.devices for node in device.nodes.values())
    incident = defaultdict(list)
    for wire in cell.resistors:
        incident[wire.a].append(wire)
        incident[wire.b].append(wire)

    scale, moved, added, record = {}, {}, [], []
    for gate in table:
        drawn = schematic.get(gate.device)
        if drawn is None or "fet" not in drawn.model:
            raise meas.MeasureError(f"{gate.device} is no MOSFET of the {CELL} schematic")
        if drawn.net("g") != gate.gate:
            raise meas.MeasureError(f"{gate.device}: the table gives gate {gate.gate}, "
                                    f"the schematic {drawn.net('g')}")
        drawn_width = drawn.params.get("w", 0)
        if abs(gate.fingers * gate.finger_w_um - drawn_width) > 0.01 * drawn_width:
            raise meas.MeasureError(f"{gate.device}: {gate.fingers} fingers of "
                                    f"{gate.finger_w_um:g} um against w={drawn_width:g}")
        fingers = drawn_fingers(cell, drawn, gate)
        if len(fingers) != gate.fingers:
            raise meas.MeasureError(f"{gate.device}: {len(fingers)} extracted fingers, "
                                    f"the table gives {gate.fingers}")

        for finger in fingers:
            node = finger.nodes["g"]
            if finger.name in moved:
                raise meas.MeasureError(f"{finger.name} is selected by two devices of the table")
            wires = incident.get(node, [])
            if users[node] != 1 or node in cell.ports:
                raise meas.MeasureError(f"{finger.name}: gate node {node} is not its own")
            if not wires or any(wire.ohms == 0 or wire.a == wire.b for wire in wires):
                raise meas.MeasureError(f"{finger.name}: gate node {node} has no wiring to scale")
            extracted = 1.0 / sum(1.0 / wire.ohms for wire in wires)
            # Heads joined into one poly bar share their contacts, so what is
            # left for the contacts can be less than one contact an end.
            kept = extracted - gate.lumped_finger_ohm()
            if kept <= 0:
                raise meas.MeasureError(
                    f"{finger.name}: {extracted:.4g} ohm from the gate wiring to the terminal, "
                    f"too little for {gate.lumped_finger_ohm():.4g} ohm of lumped poly, "
                    "so the extraction no longer fits this model")
            scale[node] = kept / extracted
            moved[finger.name] = f"{node}__gate"
            added.append(f"Rgate_{finger.name} {node} {node}__gate {gate.finger_ohm():.6g}")
            record.append(f"{gate.device} {finger.name} extracted {extracted:.6g} "
                          f"lumped {gate.lumped_finger_ohm():.6g} kept {kept:.6g} "
                          f"added {gate.finger_ohm():.6g}")

    # rewrite the wires at the terminals, then move every finger's gate
    lines = text.splitlines()

    def rewrite(element, words):
        lines[element.lines[0]] = " ".join(words)
        for index in element.lines[1:]:
            lines[index] = ""

    for wire in cell.resistors:
        factor = scale.get(wire.a, 1.0) * scale.get(wire.b, 1.0)
        if factor != 1.0:
            rewrite(wire, wire.words[:3] + [f"{wire.ohms * factor:.6g}"])
    for device in cell.devices:
        if device.name in moved:
            words = list(device.words)
            words[2] = moved[device.name]
            rewrite(device, words)

    start = cell_start(lines)
    end = next((index for index in range(start + 1, len(lines))
                if lines[index].split()[:1] in ([".ends"], [".ENDS"])), None)
    if end is None:
        raise meas.MeasureError(f"{CELL} has no .ends")
    lines[end:end] = added
    return "\n".join(lines) + "\n", record


def cell_start(lines):
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == CELL:
            return index
    raise meas.MeasureError(f"no subcircuit {CELL}")


def schematic_devices(path=SCHEMATIC):
    return {device.name.lower(): device for device in paths.read_cell(path, CELL).devices}


def gated_netlist(folder, table_path):
    """Writes the netlist with gate resistance into the run folder and points
    SIGNOFF_NETLIST at it, so conversion.py's decks include it."""
    source = os.environ.get("SIGNOFF_NETLIST")
    if not source:
        raise meas.MeasureError("SIGNOFF_NETLIST is not set")
    with open(source, encoding="utf-8") as handle:
        text = handle.read()
    text, record = with_gates(text, gates.read_table(table_path), schematic_devices())
    target = os.path.join(folder, "cells_gates.spice")
    with open(target, "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, "gates_added.txt"), "w") as handle:
        handle.write("\n".join(record) + "\n")
    os.environ["SIGNOFF_NETLIST"] = target


def deck(folder, bench):
    if bench not in post.BENCHES:
        raise meas.MeasureError(f"post.py has no bench {bench}")
    conversion.simulate(folder, bench, conversion.deck_text(f"{bench}.sp", {}), [])
    post.BENCHES[bench](folder)
    return 0


# SHIFTS

def compare(c_folder, rc_folder):
    """(figure, corner, c-only value, rc value, shift, budget, unit, verdict) for
    every figure and corner of the two signoff sim folders."""
    c_runs, rc_runs = runs.run_figures(c_folder), runs.run_figures(rc_folder)
    lines = []
    for bench, name, budget, relative in SHIFTS:
        if bench not in c_runs or bench not in rc_runs:
            raise meas.MeasureError(f"{bench} is missing from a run folder")
        corners = runs.corner_order(list(c_runs[bench]))
        if sorted(corners) != sorted(rc_runs[bench]):
            raise meas.MeasureError(f"{bench}: the two runs cover different corners")
        for corner in corners:
            base = runs.figure(c_runs[bench][corner], name)
            value = runs.figure(rc_runs[bench][corner], name)
            shift = (value - base) / base * 100 if relative else value - base
            lines.append((f"{bench}.{name}", corner, base, value, shift, budget,
                          "%" if relative else "dB", "pass" if abs(shift) <= budget else "FAIL"))
    return lines


def shifts(c_folder, rc_folder):
    """Table lines, and whether every shift is within its budget."""
    lines = compare(c_folder, rc_folder)
    rows = [f"{'figure':<14}{'corner':<8}{'c_only':>10}{'rc':>10}{'shift':>10}{'budget':>9}"
            f"  {'unit':<5}result"]
    for name, corner, base, value, shift, budget, unit, verdict in lines:
        rows.append(f"{name:<14}{corner:<8}{base:>10.4g}{value:>10.4g}{shift:>+10.3g}"
                    f"{budget:>9.3g}  {unit:<5}{verdict}")
    return rows, all(line[-1] == "pass" for line in lines)


def main(argv):
    command = argv[1] if len(argv) > 2 else None
    try:
        if command == "shifts" and len(argv) == 4:
            rows, good = shifts(argv[2], argv[3])
            print("\n".join(rows))
            if not good:
                print("rc.py: a shift is over its budget", file=sys.stderr)
            return 0 if good else 1
        if command == "conversion":
            gated_netlist(meas.run_folder(), argv[2])
            return conversion.main(["conversion.py", *argv[3:]])
        if command == "deck" and len(argv) == 4:
            folder = meas.run_folder()
            gated_netlist(folder, argv[2])
            return deck(folder, argv[3])
    except (meas.MeasureError, OSError, KeyError) as error:
        print(f"rc.py: {error}", file=sys.stderr)
        return 1
    print(USAGE, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
