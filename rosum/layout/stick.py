# ----------------------------------------------------------------------------
# stick.py   cell descriptions read and checked
# ----------------------------------------------------------------------------

import importlib.util
import re
from dataclasses import dataclass, field
from pathlib import Path

SUPPLIES = {"VDD", "VSS"}
ROWS = ("n", "p")
ROW_SUPPLY = {"n": "VSS", "p": "VDD"}
STEP_COLUMN = 0.05
STEP_Y = 0.005
PLACES = ("channel", "rail")
PACKS = ("center", "low", "high")
CAPS = ("end", "side")
FINGERED = re.compile(r"^(\w+)\*(\d+)$")     # a gate drawn as fingers, NET*COUNT

# named heights, resolved against the rule table when the cell is drawn
LEVELS = {"vss", "vdd", "bottom", "top", "poly_low", "poly_high"} | {f"t{k}" for k in range(1, 9)}


class DescriptionError(Exception):
    pass


@dataclass
class Column:
    index: int
    kind: str                       # "diff" or "gate"
    nets: dict                      # row -> net name
    break_before: bool = False
    extra_space: float = 0.0
    fingers: tuple = None           # (first column, count) of a gate drawn as fingers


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
    places: dict = field(default_factory=dict)      # (row, column) -> "channel" or "rail"
    fills: dict = field(default_factory=dict)       # (row, column) -> (pack, caps, count)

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

    known = {"name", "pins", "nmos", "pmos", "widths", "place", "fill", "space", "shift",
             "metal1", "poly", "contacts", "labels"}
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
    places = _places(data.get("place", {}), columns, fail)
    fills = _fills(data.get("fill", {}), columns, pins, fail)
    for index, extra in data.get("space", {}).items():
        if not isinstance(index, int) or not 0 < index < len(columns):
            fail(f"space {index}", "not a column after the first")
        if not isinstance(extra, (int, float)) or extra < 0:
            fail(f"space {index}", f"extra space must be a positive length, not {extra!r}")
        columns[index].extra_space = float(extra)

    shift = data.get("shift")
    if shift is not None and (not isinstance(shift, (int, float)) or not 0 <= shift <= 1):
        fail("shift", f"must be a length from 0 to 1 um, not {shift!r}")
    cell = Cell(name, dict(pins), columns, widths, [], [], [], {}, path, nets,
                shift, places, fills)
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


def _expand(tokens, row, fail):
    """Each gate written NET*k drawn as k fingers that share their diffusion.

    L NET*2 R becomes L NET R NET L, and L NET*3 R becomes L NET R NET L NET R.
    With an even count the device ends on L, so it must end its strip or
    stand before a break. Returns the tokens and, for each drawn gate, the
    finger count of its device and which finger it is.
    """
    out, groups, position, last = [], [], "diff", None
    for index, token in enumerate(tokens):
        if token == "|":
            out.append(token)
            position = "diff"
            continue
        if position == "diff":
            if last is not None:
                left, count = last
                nxt = tokens[index + 1] if index + 1 < len(tokens) else "|"
                if nxt != "|":
                    fail(f"{row}mos strip", f"{count} fingers end on {left}, so the device must end "
                                            f"its strip or stand before a break")
                token, last = left, None
            out.append(token)
            position = "gate"
            continue
        match = FINGERED.match(token)
        count = int(match.group(2)) if match else 1
        if match and count < 2:
            fail(f"{row}mos strip", f"{token}: a device is drawn as 2 or more fingers")
        net = match.group(1) if match else token
        if count > 1:
            left = out[-1]
            right = tokens[index + 1] if index + 1 < len(tokens) else None
            if right is None or right == "|":
                fail(f"{row}mos strip", f"{token} has no diffusion after it")
            for finger in range(count):
                if finger:
                    out.append(right if finger % 2 else left)
                out.append(net)
                groups.append((count, finger))
            if count % 2 == 0:
                last = (left, count)
        else:
            out.append(net)
            groups.append((1, 0))
        position = "diff"
    return out, groups


def _columns(data, fail):
    strips, groups = {}, {}
    for row, key in (("n", "nmos"), ("p", "pmos")):
        strips[row], groups[row] = _expand(_tokens(data.get(key), key, fail), row, fail)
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
    for ordinal, (n_group, p_group) in enumerate(zip(groups["n"], groups["p"])):
        if n_group[0] != p_group[0]:
            fail("strips", f"gate {ordinal} has {n_group[0]} nmos and {p_group[0]} pmos fingers")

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
    gates = [column for column in columns if column.kind == "gate"]
    for column, (count, finger) in zip(gates, groups["n"]):
        if count > 1:
            column.fingers = (column.index - 2 * finger, count)
    return columns


def _first_finger(label, columns, key, fail):
    """Entries for a device of several fingers are keyed at its first finger."""
    if isinstance(key, tuple) and columns[key[1]].fingers:
        first = columns[key[1]].fingers[0]
        if key[1] != first:
            fail(label, f"is a later finger of the device at column {first}, keyed there")


def _keyed(table, columns, kind, item, fail):
    """Entries keyed n, p, n:COLUMN or p:COLUMN, the column of the given kind."""
    out = {}
    if not isinstance(table, dict):
        fail(item, "must be a table")
    for key, value in table.items():
        row, _, number = str(key).partition(":")
        if row not in ROWS or (number and not number.isdigit()):
            fail(f"{item} {key}", "key must be n, p, n:COLUMN or p:COLUMN")
        if number:
            index = int(number)
            if index >= len(columns) or columns[index].kind != kind:
                fail(f"{item} {key}", f"is not a {'gate' if kind == 'gate' else 'diffusion'} column")
            out[(row, index)] = (f"{item} {key}", value)
        else:
            out[row] = (f"{item} {key}", value)
    return out


def _widths(table, columns, fail):
    entries = _keyed(table, columns, "gate", "widths", fail)
    for key, (label, value) in entries.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
            fail(label, f"bad width {value!r}")
        _first_finger(label, columns, key, fail)
    for row in ROWS:
        if row not in entries:
            fail("widths", f"default {row} width missing")
    # a device of several fingers is given its whole width, shared by its fingers
    widths = {}
    for column in columns:
        if column.kind == "gate":
            first, count = column.fingers or (column.index, 1)
            for row in ROWS:
                widths[(row, column.index)] = float(entries.get((row, first), entries[row])[1]) / count
    return widths


def _places(table, columns, fail):
    entries = _keyed(table, columns, "gate", "place", fail)
    for key, (label, value) in entries.items():
        if value not in PLACES:
            fail(label, f"must be one of {', '.join(PLACES)}, not {value!r}")
        _first_finger(label, columns, key, fail)
    places = {}
    for column in columns:
        if column.kind == "gate":
            first = column.fingers[0] if column.fingers else column.index
            for row in ROWS:
                default = entries.get(row, (None, "channel"))
                places[(row, column.index)] = entries.get((row, first), default)[1]
    return places


def _fills(table, columns, pins, fail):
    """Contact column options of diffusions: packing, Metal1 end caps, count.

    A count below a full column is allowed on internal nodes only. A node
    that joins an output or a supply keeps the full column.
    """
    entries = _keyed(table, columns, "diff", "fill", fail)
    fills = {}
    for key, (label, value) in entries.items():
        words = value.split() if isinstance(value, str) else [None]
        counts = [w for w in words if isinstance(w, str) and w.isdigit()]
        if any(w not in PACKS + CAPS + tuple(counts) for w in words) or len(counts) > 1:
            fail(label, f"words must be from {', '.join(PACKS + CAPS)} and at most one "
                        f"contact count, not {value!r}")
        count = int(counts[0]) if counts else None
        if count == 0:
            fail(label, "a contacted diffusion needs at least one contact")
        if count is not None:
            rows = [key[0]] if isinstance(key, tuple) else list(ROWS)
            for row in rows:
                for column in columns:
                    if isinstance(key, tuple) and column.index != key[1]:
                        continue
                    net = column.nets[row]
                    if column.kind == "diff" and (net in SUPPLIES or net in pins):
                        fail(label, f"{net} joins {'a supply' if net in SUPPLIES else 'a pin'} "
                                    f"and keeps a full contact column")
        pack = next((w for w in words if w in PACKS), "center")
        caps = next((w for w in words if w in CAPS), "end")
        fills[key] = (pack, caps, count)
    return fills


def _point(cell, item, point):
    """(x, y): x a column or (column, offset in um); y in um or a named height."""
    if not (isinstance(point, (tuple, list)) and len(point) == 2):
        cell.fail(item, f"point must be (column, y), not {point!r}")
    x, y = point
    offset = 0.0
    if isinstance(x, (tuple, list)) and len(x) == 2 and all(isinstance(v, (int, float)) for v in x):
        x, offset = x
        if abs(offset / STEP_Y - round(offset / STEP_Y)) > 1e-6:
            cell.fail(item, f"point {point} is off the grid (offsets in {STEP_Y} um)")
    if not isinstance(x, (int, float)) or isinstance(x, bool):
        cell.fail(item, f"point {point} has no column")
    if abs(x / STEP_COLUMN - round(x / STEP_COLUMN)) > 1e-6:
        cell.fail(item, f"point {point} is off the grid (columns in {STEP_COLUMN})")
    if isinstance(y, str):
        if y not in LEVELS:
            cell.fail(item, f"point {point} names no known height")
    elif not isinstance(y, (int, float)) or isinstance(y, bool):
        cell.fail(item, f"point {point} has no height")
    elif abs(y / STEP_Y - round(y / STEP_Y)) > 1e-6:
        cell.fail(item, f"point {point} is off the grid (heights in {STEP_Y} um)")
    if not -0.5 <= x <= len(cell.columns) - 0.5:
        cell.fail(item, f"point {point} lies outside the cell")
    return (float(x), float(offset), y if isinstance(y, str) else float(y))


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
