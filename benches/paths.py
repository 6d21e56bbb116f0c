import re
import sys
from dataclasses import dataclass, field

import numpy as np

import meas

NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
MIM = "sky130_fd_pr__cap_mim_m3_1"
INLINE_COMMENT = re.compile(r"\s(\$\s|;).*")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15}


# NETLIST

def net_of(node):
    """The net of an extracted node: with "rc", a net's pieces are NET__*."""
    return node.split("__", 1)[0]


def number(text):
    word = text.lower()
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if word.endswith(suffix) and word != suffix:
            try:
                return float(word[:-len(suffix)]) * SUFFIXES[suffix]
            except ValueError:
                break
    try:
        return float(word)
    except ValueError:
        raise meas.MeasureError(f"{text} is not a number") from None


def roles(model, count):
    if "fet" in model:
        if count != 4:
            raise meas.MeasureError(f"{model} with {count} terminals, expected 4")
        return ("d", "g", "s", "b")
    if "cap_mim" in model:
        if count != 2:
            raise meas.MeasureError(f"{model} with {count} terminals, expected 2")
        return ("top", "bottom")
    if "res_" in model and count == 3:
        return ("t1", "t2", "b")
    return tuple(f"t{index + 1}" for index in range(count))


@dataclass
class Device:
    name: str
    model: str
    nodes: dict
    params: dict
    words: list = field(default_factory=list)
    lines: list = field(default_factory=list)

    def net(self, role):
        return net_of(self.nodes[role])

    def one_net(self):
        return len({net_of(node) for node in self.nodes.values()}) == 1


@dataclass
class Resistor:
    name: str
    a: str
    b: str
    ohms: float
    words: list = field(default_factory=list)
    lines: list = field(default_factory=list)


@dataclass
class Cell:
    name: str
    ports: list
    devices: list
    resistors: list


def logical_lines(text):
    """Lines with their continuations joined, each with the indexes of its physical lines."""
    joined = []
    for index, line in enumerate(text.splitlines()):
        stripped = INLINE_COMMENT.sub("", line).strip()
        if stripped.startswith("+"):
            if not joined:
                raise meas.MeasureError(f"line {index + 1}: a continuation with nothing before it")
            joined[-1][0].extend(stripped[1:].split())
            joined[-1][1].append(index)
        elif stripped and not stripped.startswith("*"):
            joined.append((stripped.split(), [index]))
    return joined


def parse_element(words, lines):
    where = f"line {lines[0] + 1}"
    kind = words[0][0].upper()
    if kind == "R":
        if len(words) != 4:
            raise meas.MeasureError(f"{where}: a resistor needs two nodes and a value")
        ohms = number(words[3])
        if ohms < 0:
            raise meas.MeasureError(f"{where}: negative resistance")
        return Resistor(words[0], words[1], words[2], ohms, words, lines)
    if kind == "C":
        if len(words) != 4:
            raise meas.MeasureError(f"{where}: a capacitor needs two nodes and a value")
        number(words[3])
        return None
    if kind == "X":
        nodes = [word for word in words[1:] if "=" not in word]
        params = {}
        for word in words[1:]:
            if "=" in word:
                key, _, value = word.partition("=")
                params[key.lower()] = number(value)
        if len(nodes) < 2 or any("=" in word for word in words[1:len(nodes) + 1]):
            raise meas.MeasureError(f"{where}: no nodes and model before the parameters")
        model = nodes[-1].lower()
        return Device(words[0], model, dict(zip(roles(model, len(nodes) - 1), nodes[:-1])),
                      params, words, lines)
    raise meas.MeasureError(f"{where}: element {words[0]} is not a resistor, capacitor or subcircuit")


def parse_cell(text, cell="rxfe_core"):
    devices, resistors, ports, inside, found = [], [], None, False, False
    for words, lines in logical_lines(text):
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise meas.MeasureError(f"line {lines[0] + 1}: .subckt without a name")
            inside = words[1] == cell
            if inside:
                if found:
                    raise meas.MeasureError(f"{cell} is defined twice")
                found, ports = True, words[2:]
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword.startswith("."):
            continue
        element = parse_element(words, lines)
        if isinstance(element, Device):
            devices.append(element)
        elif isinstance(element, Resistor):
            resistors.append(element)
    if not found:
        raise meas.MeasureError(f"no subcircuit {cell}")
    if inside:
        raise meas.MeasureError(f"{cell} has no .ends")
    return Cell(cell, ports, devices, resistors)


def read_cell(path, cell="rxfe_core"):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise meas.MeasureError(f"{path}: cannot read ({error})") from None
    try:
        return parse_cell(text, cell)
    except meas.MeasureError as error:
        raise meas.MeasureError(f"{path}: {error}") from None


# SOLVER

def resistance(cell, pin, terminals):
    """Worst and mean terminal voltage over the total current, with equal currents
    into the terminal nodes (one for each terminal) and the pin node at ground."""
    if not terminals:
        raise meas.MeasureError(f"no terminal selected on {pin}")
    net = net_of(pin)
    wires = [wire for wire in cell.resistors if net_of(wire.a) == net and net_of(wire.b) == net]
    if not wires:
        raise meas.MeasureError(f"{net} has no wiring resistors, so the netlist is not an rc extraction")

    # zero-ohm wires join their nodes
    parent = {}

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for wire in wires:
        parent.setdefault(wire.a, wire.a)
        parent.setdefault(wire.b, wire.b)
    for wire in wires:
        if wire.ohms == 0:
            parent[root(wire.a)] = root(wire.b)
    if pin not in parent:
        raise meas.MeasureError(f"no node {pin} in the wiring of {net}")
    for node in terminals:
        if node not in parent:
            raise meas.MeasureError(f"terminal node {node} is not on the wiring of {net}")

    # the part of the net that the pin reaches
    links = {}
    for wire in wires:
        if wire.ohms > 0:
            a, b = root(wire.a), root(wire.b)
            links.setdefault(a, set()).add(b)
            links.setdefault(b, set()).add(a)
    reached, todo = {root(pin)}, [root(pin)]
    while todo:
        for other in links.get(todo.pop(), ()):
            if other not in reached:
                reached.add(other)
                todo.append(other)
    for node in terminals:
        if root(node) not in reached:
            raise meas.MeasureError(f"terminal node {node} has no path to {pin}")

    ground = root(pin)
    order = sorted(reached - {ground})
    index = {node: position for position, node in enumerate(order)}
    conductance = np.zeros((len(order), len(order)))
    for wire in wires:
        a, b = root(wire.a), root(wire.b)
        if wire.ohms == 0 or a == b or a not in reached:
            continue
        g = 1.0 / wire.ohms
        for one, other in ((a, b), (b, a)):
            if one in index:
                conductance[index[one], index[one]] += g
                if other in index:
                    conductance[index[one], index[other]] -= g

    current = np.zeros(len(order))
    for node in terminals:
        if root(node) != ground:
            current[index[root(node)]] += 1.0 / len(terminals)
    voltage = np.linalg.solve(conductance, current) if order else current
    at = np.array([0.0 if root(node) == ground else voltage[index[root(node)]]
                   for node in terminals])
    if not np.all(np.isfinite(at)):
        raise meas.MeasureError(f"the solution on {net} is not finite")
    worst = int(np.argmax(at))
    return float(at[worst]), float(at.mean()), worst


# PATHS

@dataclass
class Path:
    pin: str
    label: str
    budget: float
    model: str
    roles: tuple = ("d", "s")
    gate: tuple = ()        # any of these gate nets
    channel: tuple = ()     # a drain or source on one of these nets
    top: str = ""           # capacitor top plate net
    length: float = 0.0
    each: bool = False      # one line for each device

    def selects(self, device):
        if device.model != self.model or device.one_net():
            return False
        if self.length and abs(device.params.get("l", -1) - self.length) > 1e-6:
            return False
        if self.gate and device.net("g") not in self.gate:
            return False
        if self.channel and not {device.net("d"), device.net("s")} & set(self.channel):
            return False
        return not self.top or device.net("top") == self.top


@dataclass
class Supply:
    pin: str
    budget: float
    label: str = "every other terminal"


PATHS = [
    Path("t2_a", "M3 drains", 1.0, NFET_LVT, gate=("g3",)),
    Path("t2_b", "M4 drains", 1.0, NFET_LVT, gate=("g4",)),
    Path("t1_c", "M3, M4 sources", 1.0, NFET_LVT, gate=("g3", "g4")),
    Path("t1_a", "M1 drains", 1.0, NFET_LVT, gate=("g1",)),
    Path("m1_s", "M1 sources", 1.0, NFET_LVT, gate=("g1",)),
    Path("vss", "M1r sources", 1.0, NFET_LVT, gate=("rep_m",)),
    Path("vss", "Cbyp bottom plate", 1.0, MIM, roles=("bottom",), top="t1_c", each=True),
    Path("vdd", "M5, M6 sources", 2.0, PFET_LVT, channel=("qs_p", "qs_n"), length=1.0),
    Supply("vdd", 5.0),
    Supply("vss", 5.0),
]


def terminals_of(devices, path):
    return [(device, role) for device in devices for role in path.roles
            if role in device.nodes and device.net(role) == path.pin]


def groups(cell, paths=PATHS):
    """(path, label, [(device, role)]) for every line of the table, in order."""
    devices = [device for device in cell.devices if not device.one_net()]
    taken = set()
    for path in paths:
        if isinstance(path, Path):
            picked = [device for device in devices if path.selects(device)]
            taken.update((device.name, role) for device, role in terminals_of(picked, path))
    lines = []
    for path in paths:
        if isinstance(path, Supply):
            # Bodies carry no current, so only sources, drains and plates count.
            rest = [(device, role) for device in devices for role in device.nodes
                    if role != "b" and device.net(role) == path.pin
                    and (device.name, role) not in taken]
            lines.append((path, f"{path.pin} -> {path.label}", rest))
            continue
        picked = [device for device in devices if path.selects(device)]
        label = f"{path.pin} -> {path.label}"
        if path.each and picked:
            lines += [(path, f"{label} {device.name}", terminals_of([device], path))
                      for device in picked]
        else:
            lines.append((path, label, terminals_of(picked, path)))
    return lines


@dataclass
class Result:
    label: str
    terminals: int
    budget: float
    worst: float = float("nan")
    mean: float = float("nan")
    at: str = ""
    error: str = ""

    def verdict(self):
        if self.error:
            return "ERROR"
        return "pass" if self.worst <= self.budget else "FAIL"


def results(cell, paths=PATHS):
    solved = []
    for path, label, terminals in groups(cell, paths):
        result = Result(label, len(terminals), path.budget)
        try:
            result.worst, result.mean, at = resistance(
                cell, path.pin, [device.nodes[role] for device, role in terminals])
            result.at = terminals[at][0].name
        except meas.MeasureError as error:
            result.error = str(error)
        solved.append(result)
    return solved


def table(solved):
    """Table lines, and whether every path is within its budget."""
    rows = [f"{'path':<36}{'terminals':>10}{'worst_ohm':>11}{'mean_ohm':>10}"
            f"{'budget_ohm':>12}  result  worst terminal"]
    for result in solved:
        figures = (f"{'-':>11}{'-':>10}" if result.error
                   else f"{result.worst:>11.3g}{result.mean:>10.3g}")
        rows.append(f"{result.label:<36}{result.terminals:>10}{figures}{result.budget:>12.3g}"
                    f"  {result.verdict():<6}  {result.error or result.at}")
    return rows, all(result.verdict() == "pass" for result in solved)


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: paths.py NETLIST [CELL]", file=sys.stderr)
        return 2
    try:
        cell = read_cell(argv[1], *argv[2:])
        rows, good = table(results(cell))
    except meas.MeasureError as error:
        print(f"paths.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(rows))
    if not good:
        print("paths.py: a path is over its budget or could not be solved", file=sys.stderr)
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
