import os
import sys

import klayout.db as db

COMMAND = "make pins"
CELL = "rxfe_core"

# sky130 label layers as Magic writes them
LABEL_LAYERS = {
    (67, 5): "li1",
    (68, 5): "met1",
    (69, 5): "met2",
    (70, 5): "met3",
    (71, 5): "met4",
    (72, 5): "met5",
}
EDGES = ("N", "E", "S", "W")
EDGE_REACH = 5.0  # um from the bounding box to a label that counts as at the edge


class PinError(ValueError):
    """The layout cannot give the pin table."""


# READING

def read_pins(path, cell_name=CELL):
    """Bounding box of the cell and its labels as (name, layer, x, y), all in um."""
    if not os.path.isfile(path):
        raise PinError(f"{path} is missing, run make layout first")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise PinError(f"{path}: cannot read ({error})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise PinError(f"{path}: no cell {cell_name}")
    if cell.bbox().empty():
        raise PinError(f"{path}: {cell_name} is empty")
    box = cell.dbbox()

    pins = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        texts = list(cell.shapes(index).each(db.Shapes.STexts))
        if not texts:
            continue
        layer = LABEL_LAYERS.get((info.layer, info.datatype))
        if layer is None:
            raise PinError(f"{path}: label {texts[0].text_string} on layer {info},"
                           " which is no metal label layer")
        for shape in texts:
            position = shape.dtext.trans.disp
            pins.append((shape.text_string, layer, position.x, position.y))
    if not pins:
        raise PinError(f"{path}: {cell_name} has no labels")
    names = [pin[0] for pin in pins]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise PinError(f"{path}: more than one label for {', '.join(repeated)}")
    return (box.left, box.bottom, box.right, box.top), pins


# PLACEMENT

def edge(box, x, y):
    """Edge of the box nearest to (x, y), N, E, S or W."""
    left, bottom, right, top = box
    distances = {"N": top - y, "E": right - x, "S": y - bottom, "W": x - left}
    if min(distances.values()) < -1e-6:
        raise PinError(f"({x:g}, {y:g}) lies outside the cell")
    nearest = min(EDGES, key=lambda side: distances[side])
    if distances[nearest] > EDGE_REACH:
        raise PinError(f"({x:g}, {y:g}) is {distances[nearest]:.2f} um from the nearest edge")
    return nearest


def placed(box, pins):
    """Rows of name, layer, edge, x, y, going round the core from the north-west corner."""
    rows = []
    for name, layer, x, y in pins:
        try:
            side = edge(box, x, y)
        except PinError as error:
            raise PinError(f"pin {name}: {error}") from None
        along = {"N": x, "E": -y, "S": -x, "W": y}[side]
        rows.append((EDGES.index(side), along, name, layer, side, x, y))
    return [row[2:] for row in sorted(rows)]


def table(box, pins, source):
    left, bottom, right, top = box
    lines = [
        f"Generated from {source} by `{COMMAND}` (layout/pins.py). Do not edit.",
        "",
        f"# {CELL} pin placement",
        "",
        f"The core measures {right - left:.2f} um by {top - bottom:.2f} um. Its bounding box"
        f" runs from ({left:.2f}, {bottom:.2f}) to ({right:.2f}, {top:.2f}) um in the cell's"
        " own coordinates, which the pin positions use. Each position is that of the pin's"
        " label, at the centre of its pin shape. These are the ports of the drawn core, not"
        " the pins of the whole receiver.",
        "",
        "| Pin | Layer | Edge | x (um) | y (um) |",
        "|---|---|---|---:|---:|",
    ]
    for name, layer, side, x, y in placed(box, pins):
        lines.append(f"| {name} | {layer} | {side} | {x:.2f} | {y:.2f} |")
    return "\n".join(lines) + "\n"


def main():
    gds = os.environ.get("GDS", "build/layout/rxfe_core.gds")
    out = os.environ.get("PINS", "doc/rxfe_core_pins.md")
    try:
        box, pins = read_pins(gds)
        text = table(box, pins, gds)
    except PinError as error:
        print(f"pins.py: {error}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    with open(out, "w") as handle:
        handle.write(text)
    print(f"wrote {out} ({len(pins)} pins)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
