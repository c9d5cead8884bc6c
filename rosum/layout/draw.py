# ----------------------------------------------------------------------------
# draw.py   cell geometry from a stick description
# ----------------------------------------------------------------------------

import math

import klayout.db as db

from ..rules import RuleError
from .stick import ROWS, ROW_SUPPLY, uses

DBU = 0.001


class Geometry:
    """Every shape of one cell, kept per layer and per net."""

    def __init__(self, cell, rules):
        self.cell = cell
        self.rules = rules
        self.grid = rules["grid"]
        self.boxes = {}             # layer -> list of (box in um, net or None)
        self.gates = []             # (row, column, net, width, length)
        self.bands = {}             # (row, column) -> (bottom, top) of the device
        self.width = 0.0
        self.levels = {}
        self.x = []

    def snap(self, value):
        return round(round(value / self.grid) * self.grid, 6)

    def add(self, layer, x1, y1, x2, y2, net=None):
        box = (self.snap(min(x1, x2)), self.snap(min(y1, y2)),
               self.snap(max(x1, x2)), self.snap(max(y1, y2)))
        self.boxes.setdefault(layer, []).append((box, net))

    def region(self, layer, net=...):
        region = db.Region()
        for (x1, y1, x2, y2), owner in self.boxes.get(layer, []):
            if net is ... or owner == net:
                region.insert(db.Box(_dbu(x1), _dbu(y1), _dbu(x2), _dbu(y2)))
        return region.merged()


def _dbu(value):
    return int(round(value / DBU))


# ---- vertical template ------------------------------------------------------

def device_limits(rules):
    """Lowest and highest edge a finger may take in each row, in um."""
    well = rules.tpl("nwell_bottom")
    return {"n": (rules.tpl("tie_psd_half") + rules["pSD.j"], well - rules["NW.d"]),
            "p": (well + rules["NW.c"], rules.tpl("psd_top") - rules["pSD.i"])}


def levels(rules):
    """Named heights of the cell, in um."""
    height = rules.tpl("height")
    lane = rules.tpl("rail_width") / 2 + rules["M1.e"] + rules["M1.a"] / 2
    limits = device_limits(rules)
    poly = rules["Gat.d"] + rules["Gat.a"] / 2
    table = {"vss": 0.0, "vdd": height, "bottom": lane, "top": height - lane,
             "poly_low": limits["n"][1] + poly, "poly_high": limits["p"][0] - poly}
    for track in range(1, 9):
        table[f"t{track}"] = track * rules.tpl("track_y")
    return table


def band(rules, row, width, place):
    """Bottom and top of a finger: against the channel or against the rail."""
    low, high = device_limits(rules)[row]
    toward_channel = (row == "n") == (place == "channel")
    return (high - width, high) if toward_channel else (low, low + width)


def y_of(geometry, point):
    y = point[2]
    return geometry.levels[y] if isinstance(y, str) else y


def x_of(geometry, point):
    column, offset = point[0], point[1]
    last = len(geometry.x) - 1
    low = max(0, min(last, math.floor(column)))
    high = max(0, min(last, math.ceil(column)))
    if column < 0:
        x = geometry.x[0] + column * (geometry.x[1] - geometry.x[0])
    elif column > last:
        x = geometry.x[last] + (column - last) * (geometry.x[last] - geometry.x[last - 1])
    elif low == high:
        x = geometry.x[low]
    else:
        x = geometry.x[low] + (column - low) * (geometry.x[high] - geometry.x[low])
    return x + offset


# ---- horizontal placement ---------------------------------------------------

def _contacted(cell, column):
    return any(uses(cell, net) > 1 for net in column.nets.values())


def place_columns(cell, rules):
    half_contact = rules["Cnt.a"] / 2
    half_gate = rules["Gat.a"] / 2
    contacted = half_contact + rules["Cnt.f"] + half_gate
    open_pitch = rules["Gat.b"] / 2 + half_gate
    diffusion_break = 2 * (half_contact + rules["Cnt.c"]) + rules["Act.b"]

    x, positions = 0.0, []
    for index, column in enumerate(cell.columns):
        if index:
            before = cell.columns[index - 1]
            if column.break_before:
                step = diffusion_break
            else:
                diff = column if column.kind == "diff" else before
                step = contacted if _contacted(cell, diff) else open_pitch
            x += step + column.extra_space
        positions.append(x)
    return positions


def _neighbours(cell, index):
    """Gate columns that share the diffusion at index."""
    columns = cell.columns
    found = []
    if index > 0 and not columns[index].break_before:
        found.append(index - 1)
    if index + 1 < len(columns) and not columns[index + 1].break_before:
        found.append(index + 1)
    return found


def _ends(cell):
    columns = cell.columns
    return {index for index, column in enumerate(columns)
            if column.kind == "diff" and len(_neighbours(cell, index)) < 2}


# ---- cell -------------------------------------------------------------------

def build_cell(cell, rules):
    try:
        return _build(cell, rules)
    except RuleError as error:
        raise RuleError(f"{cell.name}: {error}") from None


def _build(cell, rules):
    geometry = Geometry(cell, rules)
    geometry.levels = levels(rules)
    height = rules.tpl("height")
    site = rules.tpl("site")
    enclosure = rules["Cnt.a"] / 2 + rules["Cnt.c"]

    # columns and cell width
    positions = place_columns(cell, rules)
    span = positions[-1] - positions[0] + 2 * enclosure
    # half the Activ space to a neighbour, and room for pSD round P+ past the edge
    margin = max(rules["Act.b"] / 2, rules["pSD.c"] - rules.tpl("psd_overhang"))
    width = math.ceil((span + 2 * margin - 1e-9) / site) * site
    offset = geometry.snap((width - span) / 2 + enclosure)
    if cell.shift is not None:
        offset = cell.shift
        if offset < margin + enclosure - 1e-9:
            cell.fail("shift", f"{offset} um puts the devices past the left edge")
        width = math.ceil((offset - enclosure + span + margin - 1e-9) / site) * site
    geometry.x = [offset + p for p in positions]
    geometry.width = round(width, 6)

    # fingers against the template
    limits = device_limits(rules)
    smallest = rules["Cnt.a"] + 2 * rules["Cnt.c"]
    for (row, index), value in sorted(cell.widths.items()):
        device = f"{row}mos of column {index}"
        if cell.columns[index].fingers:
            first, count = cell.columns[index].fingers
            device = f"{row}mos of column {first}, a finger of {count}"
        room = limits[row][1] - limits[row][0]
        if value > room + 1e-9:
            cell.fail(device, f"{value:g} um does not fit, the template leaves {room:.2f} um")
        if value < smallest - 1e-9:
            cell.fail(device, f"{value:g} um holds no contact ({smallest:.2f} um at least)")
        geometry.bands[(row, index)] = band(rules, row, value, cell.places[(row, index)])

    _template(geometry, rules, width, height)
    _devices(geometry, rules)
    _routes(geometry, rules)
    _check_poly(geometry)
    _check_shorts(geometry)
    return geometry


def _template(geometry, rules, width, height):
    tie = rules.tpl("tie_half")
    rail = rules.tpl("rail_width") / 2
    overhang = rules.tpl("psd_overhang")
    well = rules.tpl("nwell_overhang")

    geometry.add("prBoundary", 0, 0, width, height)
    geometry.add("NWell", -well, rules.tpl("nwell_bottom"), width + well, rules.tpl("nwell_top"))
    geometry.add("pSD", -overhang, rules.tpl("psd_bottom"), width + overhang, rules.tpl("psd_top"))
    geometry.add("pSD", -overhang, -rules.tpl("tie_psd_half"), width + overhang,
                 rules.tpl("tie_psd_half"))
    half = rules["Cnt.a"] / 2
    pitch = rules.tpl("tie_pitch")
    for y, net in ((0.0, "VSS"), (height, "VDD")):
        geometry.add("Activ", 0, y - tie, width, y + tie, net)
        geometry.add("Metal1", 0, y - rail, width, y + rail, net)
        x = pitch / 2
        while x < width:
            geometry.add("Cont", x - half, y - half, x + half, y + half, net)
            x += pitch


def _devices(geometry, rules):
    cell = geometry.cell
    columns = cell.columns
    half_gate = rules["Gat.a"] / 2
    enclosure = rules["Cnt.a"] / 2 + rules["Cnt.c"]
    reach_min = rules["Act.c"] + half_gate
    endcap = rules["Gat.c"]
    ends = _ends(cell)

    # gates and their diffusion
    for column in columns:
        if column.kind != "gate":
            continue
        index = column.index
        x = geometry.x[index]
        left, right = geometry.x[index - 1], geometry.x[index + 1]
        reach_left = max(x - left + (enclosure if index - 1 in ends else 0), reach_min)
        reach_right = max(right - x + (enclosure if index + 1 in ends else 0), reach_min)
        bands = {row: geometry.bands[(row, index)] for row in ROWS}
        for row in ROWS:
            bottom, top = bands[row]
            geometry.add("Activ", x - reach_left, bottom, x + reach_right, top, None)
            geometry.gates.append((row, index, column.nets[row], top - bottom, rules["Gat.a"]))
        if column.nets["n"] == column.nets["p"]:
            geometry.add("GatPoly", x - half_gate, bands["n"][0] - endcap,
                         x + half_gate, bands["p"][1] + endcap, column.nets["n"])
        else:
            for row in ROWS:
                bottom, top = bands[row]
                geometry.add("GatPoly", x - half_gate, bottom - endcap,
                             x + half_gate, top + endcap, column.nets[row])

    # the fingers of a device joined in poly across the channel, clear of every
    # diffusion: the NMOS gates along the lower lane and the PMOS gates along the
    # upper one, or one join where both rows take the same net
    # (a finger placed against the rail reaches its lane by a stub)
    for column in columns:
        if column.kind != "gate" or not column.fingers or column.fingers[0] != column.index:
            continue
        first, count = column.fingers
        last = first + 2 * (count - 1)
        joins = (("n", "poly_low"),) if column.nets["n"] == column.nets["p"] else \
            (("n", "poly_low"), ("p", "poly_high"))
        for row, level in joins:
            y = geometry.levels[level]
            net = column.nets[row]
            geometry.add("GatPolyRoute", geometry.x[first] - half_gate, y - half_gate,
                         geometry.x[last] + half_gate, y + half_gate, net)
            for finger in range(first, last + 1, 2):
                bottom, top = geometry.bands[(row, finger)]
                edge = top if row == "n" else bottom
                x = geometry.x[finger]
                geometry.add("GatPolyRoute", x - half_gate, y, x + half_gate, edge, net)

    # diffusion contacts, left out where a node joins two devices and nothing else
    for column in columns:
        if column.kind == "diff":
            for row in ROWS:
                if uses(cell, column.nets[row]) > 1:
                    _contact_column(geometry, rules, column, row)


def _contact_column(geometry, rules, column, row):
    """A column of contacts that fills the diffusion, with its Metal1."""
    cell = geometry.cell
    index, net = column.index, column.nets[row]
    size, space, inset = rules["Cnt.a"], rules["Cnt.b"], rules["Cnt.c"]
    cap = rules["M1.c1"]
    spans = [geometry.bands[(row, gate)] for gate in _neighbours(cell, index)]
    bottom = max(s[0] for s in spans) + inset
    top = min(s[1] for s in spans) - inset
    if top - bottom < size - 1e-9:
        cell.fail(f"{row} diffusion of column {index}", "leaves no room for a contact")
    count = int((top - bottom - size) / (size + space) + 1e-9) + 1
    pack, caps, asked = cell.fills.get((row, index), ("center", "end", None))
    if asked is not None:
        if asked > count:
            cell.fail(f"{row} diffusion of column {index}",
                      f"holds {count} contacts, not the {asked} asked for")
        count = asked
    length = count * size + (count - 1) * space
    start = {"low": bottom, "high": top - length,
             "center": geometry.snap((bottom + top - length) / 2)}[pack]

    x = geometry.x[index]
    half = size / 2
    for k in range(count):
        y = start + k * (size + space)
        geometry.add("Cont", x - half, y, x + half, y + size, net)
    side = half + (cap if caps == "side" else 0)
    end = 0 if caps == "side" else cap
    low, high = start - end, start + length + end
    if net == ROW_SUPPLY[row]:
        rail = rules.tpl("rail_width") / 2
        if row == "n":
            low = rail
        else:
            high = rules.tpl("height") - rail
    geometry.add("Metal1", x - side, low, x + side, high, net)


def _routes(geometry, rules):
    cell = geometry.cell
    wire = rules["M1.a"] / 2
    line = rules["Gat.a"] / 2
    half_contact = rules["Cnt.a"] / 2
    poly_pad = half_contact + rules["Cnt.d"]
    metal_cap = half_contact + rules["M1.c1"]

    for layer, routes, default_half in (("Metal1", cell.metal1, wire), ("GatPoly", cell.poly, line)):
        for net, points, width in routes:
            half = width / 2 if width else default_half
            bar = layer == "Metal1" and width and net in cell.pins
            for point in points:
                _inside(geometry, f"{layer.lower()} route {net}", point)
            for a, b in zip(points, points[1:]):
                x1, y1 = x_of(geometry, a), y_of(geometry, a)
                x2, y2 = x_of(geometry, b), y_of(geometry, b)
                if abs(x1 - x2) > 1e-9 and abs(y1 - y2) > 1e-9:
                    cell.fail(f"{layer.lower()} route {net}", f"segment at ({x1:.3f}, {y1:.3f}) "
                                                              f"is not horizontal or vertical")
                if bar and abs(x1 - x2) < 1e-9:
                    x1 = x2 = _on_track(geometry, x1, net)
                target = "Metal1" if layer == "Metal1" else "GatPolyRoute"
                geometry.add(target, min(x1, x2) - half, min(y1, y2) - half,
                             max(x1, x2) + half, max(y1, y2) + half, net)

    bars = {(net, x_of(geometry, points[0])) for net, points, width in cell.metal1
            if width and net in cell.pins and points[0][:2] == points[-1][:2]}
    for net, point in cell.contacts:
        _inside(geometry, f"contact {net}", point)
        x, y = x_of(geometry, point), y_of(geometry, point)
        if (net, x) in bars:
            x = _on_track(geometry, x, net)
        geometry.add("Cont", x - half_contact, y - half_contact, x + half_contact, y + half_contact, net)
        geometry.add("GatPolyRoute", x - poly_pad, y - poly_pad, x + poly_pad, y + poly_pad, net)
        if not _capped(geometry, net, x, y):
            geometry.add("Metal1", x - metal_cap, y - half_contact, x + metal_cap, y + half_contact, net)

    # routed poly joins the gates on the drawn layer
    geometry.boxes.setdefault("GatPoly", []).extend(geometry.boxes.get("GatPolyRoute", []))


def _capped(geometry, net, x, y):
    """Whether Metal1 of the net already caps a contact at (x, y) above and below."""
    half = geometry.rules["Cnt.a"] / 2
    cap = geometry.rules["M1.c1"]
    need = db.Region(db.Box(_dbu(x - half), _dbu(y - half - cap), _dbu(x + half), _dbu(y + half + cap)))
    return (need - geometry.region("Metal1", net)).is_empty()


def _inside(geometry, item, point):
    y = y_of(geometry, point)
    if not -1e-9 <= y <= geometry.rules.tpl("height") + 1e-9:
        geometry.cell.fail(item, f"point at y = {y:.3f} lies outside the cell")


def _on_track(geometry, x, net):
    """Pin bars are centred on the nearest Metal2 track of the block."""
    pitch = geometry.rules.tpl("track_x")
    track = round(x / pitch) * pitch
    if abs(track - x) > pitch / 8 + 1e-9:
        geometry.cell.fail(f"pin {net}", f"bar at x = {x:.3f} is {abs(track - x):.3f} um "
                                         f"from the nearest Metal2 track")
    return track


# ---- checks -----------------------------------------------------------------

def _check_poly(geometry):
    """Routed poly must not cross diffusion, where it would make a device."""
    diffusion = geometry.region("Activ")
    for net in sorted({n for _, n in geometry.boxes.get("GatPolyRoute", []) if n}):
        crossing = geometry.region("GatPolyRoute", net) & diffusion
        if not crossing.is_empty():
            box = crossing.bbox()
            geometry.cell.fail(f"poly route {net}", f"crosses diffusion near "
                                                    f"({box.left * DBU:.3f}, {box.bottom * DBU:.3f})")


def _check_shorts(geometry):
    cell = geometry.cell
    for layer in ("Metal1", "GatPoly"):
        owners = sorted({net for _, net in geometry.boxes.get(layer, []) if net})
        regions = {net: geometry.region(layer, net) for net in owners}
        for i, first in enumerate(owners):
            for second in owners[i + 1:]:
                touch = regions[first] & regions[second]
                if not touch.is_empty() or regions[first].interacting(regions[second]).count():
                    box = (regions[first] & regions[second]).bbox()
                    if box.empty():
                        box = regions[first].interacting(regions[second]).bbox()
                    where = f"({box.left * DBU:.3f}, {box.bottom * DBU:.3f})"
                    cell.fail(f"{layer} {first} and {second}", f"shorted near {where}")
