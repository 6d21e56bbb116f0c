import math
import sys
from dataclasses import dataclass

import meas

# Nominal extract style of the kit's Magic tech file (sky130A.tech, extract
# section: resist allpolynonres/active 48200 and contact pc 152000, both in
# milliohms), the values that the rc extraction itself uses.
POLY_SHEET_OHMS = 48.2
POLY_CONTACT_OHMS = 152.0
COLUMNS = ("device", "gate", "finger_w_um", "l_um", "fingers", "ends")


@dataclass
class Gate:
    device: str
    gate: str
    finger_w_um: float
    l_um: float
    fingers: int
    ends: int

    def finger_ohm(self):
        """In-finger resistance of one finger, distributed along its width."""
        squares = self.finger_w_um / self.l_um
        return POLY_SHEET_OHMS * squares / (3.0 if self.ends == 1 else 12.0)

    def in_finger_ohm(self):
        return self.finger_ohm() / self.fingers

    def contact_ohm(self):
        """One poly contact a head, every head in parallel."""
        return POLY_CONTACT_OHMS / (self.fingers * self.ends)

    def lumped_finger_ohm(self):
        """The poly over the channel as Magic's rc extraction holds it for one finger.

        Magic places the gate terminal at the middle of the channel, so each
        contacted end reaches it through half the finger's poly."""
        return POLY_SHEET_OHMS * self.finger_w_um / (2.0 * self.l_um * self.ends)


def positive(text, name, where):
    try:
        value = float(text)
    except ValueError:
        raise meas.MeasureError(f"{where}: {name} {text} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise meas.MeasureError(f"{where}: {name} {text} is not a positive number")
    return value


def parse_table(text, source="gates table"):
    header, gates = None, []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        where = f"{source}:{number}"
        if header is None:
            if tuple(words) != COLUMNS:
                raise meas.MeasureError(f"{where}: the header must read '{' '.join(COLUMNS)}'")
            header = words
            continue
        if len(words) != len(COLUMNS):
            raise meas.MeasureError(f"{where}: {len(words)} fields, expected {len(COLUMNS)}")
        device, gate, width, length, fingers, ends = words
        count = positive(fingers, "fingers", where)
        if count != int(count):
            raise meas.MeasureError(f"{where}: fingers {fingers} is not a whole number")
        if ends not in ("1", "2"):
            raise meas.MeasureError(f"{where}: ends must be 1 or 2, not {ends}")
        if any(each.device == device for each in gates):
            raise meas.MeasureError(f"{where}: {device} is listed twice")
        gates.append(Gate(device, gate, positive(width, "finger_w_um", where),
                          positive(length, "l_um", where), int(count), int(ends)))
    if header is None:
        raise meas.MeasureError(f"{source}: no header line")
    if not gates:
        raise meas.MeasureError(f"{source}: no device")
    return gates


def read_table(path):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise meas.MeasureError(f"{path}: cannot read ({error})") from None
    return parse_table(text, path)


def table(gates):
    rows = [f"{'device':<8}{'gate':<7}{'fingers':>8}{'ends':>5}{'finger_ohm':>12}"
            f"{'in_finger_ohm':>15}{'contacts_ohm':>14}{'total_ohm':>11}"]
    for gate in gates:
        in_finger, contacts = gate.in_finger_ohm(), gate.contact_ohm()
        rows.append(f"{gate.device:<8}{gate.gate:<7}{gate.fingers:>8}{gate.ends:>5}"
                    f"{gate.finger_ohm():>12.4g}{in_finger:>15.4g}{contacts:>14.4g}"
                    f"{in_finger + contacts:>11.4g}")
    return rows


def main(argv):
    if len(argv) != 2:
        print("usage: gates.py TABLE", file=sys.stderr)
        return 2
    try:
        gates = read_table(argv[1])
    except meas.MeasureError as error:
        print(f"gates.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(table(gates)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
