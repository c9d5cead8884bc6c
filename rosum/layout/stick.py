# ----------------------------------------------------------------------------
# stick.py   cell descriptions read and checked
# ----------------------------------------------------------------------------

import importlib.util
from dataclasses import dataclass, field
from pathlib import Path

SUPPLIES = {"VDD", "VSS"}
ROWS = ("n", "p")
ROW_SUPPLY = {"n": "VSS", "p": "VDD"}
STEP_COLUMN = 0.05
STEP_TRACK = 0.25


class DescriptionError(Exception):
    pass


@dataclass
class Column:
    index: int
    kind: str                       # "diff" or "gate"
    nets: dict                      # row -> net name
    break_before: bool = False
    extra_space: float = 0.0


@dataclass
class Cell:
    name: str
    pins: dict
    columns: list
    widths: dict                    # (row, column) -> um
    metal1: list
    poly: list
    contacts: list
    labels: dict
    source: Path = None
    nets: set = field(default_factory=set)
    shift: float = None

    def fail(self, item, message):
        raise DescriptionError(f"{self.name}: {item}: {message}")


# ---- loading ----------------------------------------------------------------

def load_cell(path):
    path = Path(path)
    if not path.is_file():
        raise DescriptionError(f"{path.stem}: description {path} not found")
    spec = importlib.util.spec_from_file_location(f"rosum_cell_{path.stem}", path)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except Exception as error:
        raise DescriptionError(f"{path.stem}: description cannot be read: {error}") from None
    data = getattr(module, "CELL", None)
    if not isinstance(data, dict):
        raise DescriptionError(f"{path.stem}: description has no CELL dictionary")
    return parse(data, path)


def parse(data, path=None):
    name = data.get("name")
    if not isinstance(name, str) or not name:
        raise DescriptionError(f"{path.stem if path else '?'}: description has no name")
    if path is not None and path.stem != name:
        raise DescriptionError(f"{name}: description file is named {path.name}")

    def fail(item, message):
        raise DescriptionError(f"{name}: {item}: {message}")

    known = {"name", "pins", "nmos", "pmos", "widths", "space", "shift", "metal1", "poly",
             "contacts", "labels"}
    for key in data:
        if key not in known:
            fail(key, "unknown key")
    pins = data.get("pins")
    if not isinstance(pins, dict) or not pins:
        fail("pins", "no pins given")
    for pin, direction in pins.items():
        if direction not in ("input", "output"):
            fail(f"pin {pin}", f"direction must be input or output, not {direction!r}")
        if pin in SUPPLIES:
            fail(f"pin {pin}", "supplies are not listed as pins")

    columns = _columns(data, fail)
    nets = {net for column in columns for net in column.nets.values() if net}
    nets |= SUPPLIES | set(pins)
    widths = _widths(data.get("widths", {}), columns, fail)
    for index, extra in data.get("space", {}).items():
        if not isinstance(index, int) or not 0 < index < len(columns):
            fail(f"space {index}", "not a column after the first")
        if not isinstance(extra, (int, float)) or extra < 0:
            fail(f"space {index}", f"extra space must be a positive length, not {extra!r}")
        columns[index].extra_space = float(extra)

    shift = data.get("shift")
    if shift is not None and (not isinstance(shift, (int, float)) or not 0 <= shift <= 1):
        fail("shift", f"must be a length from 0 to 1 um, not {shift!r}")
    cell = Cell(name, dict(pins), columns, widths, [], [], [], {}, path, nets)
    cell.shift = shift
    cell.metal1 = [_route(cell, "metal1", item) for item in data.get("metal1", [])]
    cell.poly = [_route(cell, "poly", item) for item in data.get("poly", [])]
    cell.contacts = [_contact(cell, item) for item in data.get("contacts", [])]
    for pin in pins:
        if pin not in {net for column in columns for net in column.nets.values()}:
            fail(f"pin {pin}", "reaches no device")
    labels = data.get("labels", {})
    for pin, point in labels.items():
        if pin not in pins:
            fail(f"label {pin}", "is not a pin")
        cell.labels[pin] = _point(cell, f"label {pin}", point)
    return cell


def _tokens(text, row, fail):
    if not isinstance(text, str) or not text.split():
        fail(f"{row} strip", "missing")
    return text.split()


def _columns(data, fail):
    strips = {row: _tokens(data.get(key), key, fail)
              for row, key in (("n", "nmos"), ("p", "pmos"))}
    shape = {}
    for row, tokens in strips.items():
        marks, count, position = [], 0, "diff"
        for token in tokens:
            if token == "|":
                if position != "gate":
                    fail(f"{row}mos strip", "a break must follow a diffusion")
                marks.append(count)
                position = "diff"
                continue
            count += 1
            position = "gate" if position == "diff" else "diff"
        if position != "gate":
            fail(f"{row}mos strip", "must end on a diffusion")
        shape[row] = (count, marks)
    if shape["n"] != shape["p"]:
        fail("strips", f"nmos and pmos differ in length or breaks (devices overlap): "
                       f"{shape['n']} against {shape['p']}")

    columns, kind, broken = [], "diff", False
    plain = {row: [t for t in tokens if t != "|"] for row, tokens in strips.items()}
    breaks = set(shape["n"][1])
    for index in range(shape["n"][0]):
        if index in breaks:
            kind, broken = "diff", True
        nets = {row: plain[row][index] for row in ROWS}
        for row, net in nets.items():
            if not net.replace("_", "").isalnum():
                fail(f"column {index}", f"bad net name {net!r}")
            if kind == "gate" and net in SUPPLIES:
                fail(f"column {index}", f"{row} gate tied to {net}")
        columns.append(Column(index, kind, nets, broken))
        kind = "gate" if kind == "diff" else "diff"
        broken = False
    return columns


def _widths(table, columns, fail):
    widths = {}
    default = {row: table.get(row) for row in ROWS}
    for row in ROWS:
        if not isinstance(default[row], (int, float)) or default[row] <= 0:
            fail("widths", f"default {row} width missing")
    for key, value in table.items():
        if key in ROWS:
            continue
        row, _, number = key.partition(":")
        if row not in ROWS or not number.isdigit():
            fail(f"widths {key}", "key must be n:COLUMN or p:COLUMN")
        index = int(number)
        if index >= len(columns) or columns[index].kind != "gate":
            fail(f"widths {key}", "is not a gate column")
        if not isinstance(value, (int, float)) or value <= 0:
            fail(f"widths {key}", f"bad width {value!r}")
    for column in columns:
        if column.kind == "gate":
            for row in ROWS:
                widths[(row, column.index)] = float(table.get(f"{row}:{column.index}", default[row]))
    return widths


def _point(cell, item, point):
    if not (isinstance(point, (tuple, list)) and len(point) == 2
            and all(isinstance(v, (int, float)) for v in point)):
        cell.fail(item, f"point must be (column, track), not {point!r}")
    column, track = float(point[0]), float(point[1])
    on_grid = (abs(column / STEP_COLUMN - round(column / STEP_COLUMN)) < 1e-6
               and abs(track / STEP_TRACK - round(track / STEP_TRACK)) < 1e-6)
    if not on_grid:
        cell.fail(item, f"point {point} is off the grid (columns in {STEP_COLUMN}, "
                        f"tracks in {STEP_TRACK})")
    if not (-0.5 <= column <= len(cell.columns) - 0.5) or not (0 <= track <= 9):
        cell.fail(item, f"point {point} lies outside the cell")
    return (column, track)


def _route(cell, layer, item):
    if not (isinstance(item, (tuple, list)) and len(item) in (2, 3)):
        cell.fail(layer, f"route must be (net, [points]) or (net, [points], width), not {item!r}")
    net, points = item[0], item[1]
    width = item[2] if len(item) == 3 else None
    label = f"{layer} route {net}"
    if net not in cell.nets:
        cell.fail(label, f"unknown net {net}")
    if not isinstance(points, (list, tuple)) or len(points) < 2:
        cell.fail(label, "needs at least two points")
    points = [_point(cell, label, p) for p in points]
    for a, b in zip(points, points[1:]):
        if a[0] != b[0] and a[1] != b[1]:
            cell.fail(label, f"segment {a} to {b} is not horizontal or vertical")
    if width is not None and (not isinstance(width, (int, float)) or not 0.1 <= width <= 1.0):
        cell.fail(label, f"width {width!r} is not a length between 0.1 and 1 um")
    return (net, points, width)


def _contact(cell, item):
    if not (isinstance(item, (tuple, list)) and len(item) == 2):
        cell.fail("contacts", f"contact must be (net, point), not {item!r}")
    net, point = item
    if net not in cell.nets:
        cell.fail(f"contact {net}", f"unknown net {net}")
    return (net, _point(cell, f"contact {net}", point))


def uses(cell, net):
    """How often a net is named anywhere in the cell."""
    count = sum(1 for column in cell.columns for n in column.nets.values() if n == net)
    count += sum(1 for route in cell.metal1 + cell.poly if route[0] == net)
    count += sum(1 for n, _ in cell.contacts if n == net)
    return count + (net in cell.pins) + (net in SUPPLIES)
