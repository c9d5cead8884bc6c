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

def levels(rules):
    """Heights of the eight horizontal tracks of the cell, in um."""
    height = rules.tpl("height")
    contact = rules["Cnt.a"] / 2
    wire = rules["M1.a"] / 2
    cap = rules["M1.c1"]
    space = rules["M1.b"]
    supply = max(rules.tpl("tie_half") + rules["Act.b"],
                 rules.tpl("tie_psd_half") + rules["pSD.d"]) + rules["Cnt.c"] + contact
    run = supply + contact + cap + space + wire
    signal = run + wire + space + cap + contact
    middle = signal + contact + cap + space + wire
    low = {1: supply, 2: run, 3: signal, 4: middle}
    table = dict(low)
    for track, y in low.items():
        table[9 - track] = height - y
    table[0], table[9] = 0.0, height
    return table


def channel_edges(rules, table):
    """Fixed inner edge of each device row: nmos top and pmos bottom."""
    edge = rules["Cnt.a"] / 2 + rules["Cnt.c"]
    return {"n": table[3] + edge, "p": table[6] - edge}


def y_of(geometry, track):
    low, high = math.floor(track), math.ceil(track)
    if low == high:
        return geometry.levels[low]
    part = track - low
    return geometry.levels[low] + part * (geometry.levels[high] - geometry.levels[low])


def x_of(geometry, column):
    low = max(0, min(len(geometry.x) - 1, math.floor(column)))
    high = max(0, min(len(geometry.x) - 1, math.ceil(column)))
    if column < 0:
        return geometry.x[0] + column * (geometry.x[1] - geometry.x[0])
    if column > len(geometry.x) - 1:
        last = len(geometry.x) - 1
        return geometry.x[last] + (column - last) * (geometry.x[last] - geometry.x[last - 1])
    if low == high:
        return geometry.x[low]
    return geometry.x[low] + (column - low) * (geometry.x[high] - geometry.x[low])


# ---- horizontal placement ---------------------------------------------------

def _contacted(cell, column):
    return any(uses(cell, net) > 1 for net in column.nets.values())


def _is_supply(column):
    return any(column.nets[row] == ROW_SUPPLY[row] for row in ROWS)


def place_columns(cell, rules):
    half_contact = rules["Cnt.a"] / 2
    half_gate = rules["Gat.a"] / 2
    contacted = half_contact + rules["Cnt.f"] + half_gate
    beside_supply = half_contact + rules["Cnt.c"] + rules["Gat.d"] + half_gate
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
                if _is_supply(diff):
                    step = max(contacted, beside_supply)
                elif _contacted(cell, diff):
                    step = contacted
                else:
                    step = open_pitch
            x += step + column.extra_space
        positions.append(x)
    return positions


# ---- cell -------------------------------------------------------------------

def build_cell(cell, rules):
    try:
        return _build(cell, rules)
    except RuleError as error:
        raise RuleError(f"{cell.name}: {error}") from None


def _build(cell, rules):
    geometry = Geometry(cell, rules)
    geometry.levels = levels(rules)
    edges = channel_edges(rules, geometry.levels)
    height = rules.tpl("height")
    site = rules.tpl("site")
    half_contact = rules["Cnt.a"] / 2
    enclosure = half_contact + rules["Cnt.c"]

    # columns and cell width
    positions = place_columns(cell, rules)
    span = positions[-1] - positions[0] + 2 * enclosure
    margin = rules["Act.b"] / 2
    width = math.ceil((span + 2 * margin - 1e-9) / site) * site
    offset = geometry.snap((width - span) / 2 + enclosure)
    if cell.shift is not None:
        offset = cell.shift
        if offset < margin + enclosure - 1e-9:
            cell.fail("shift", f"{offset} um puts the devices past the left edge")
        width = math.ceil((offset - enclosure + span + margin - 1e-9) / site) * site
    geometry.x = [offset + p for p in positions]
    geometry.width = round(width, 6)

    # device widths against the template
    limits = {"n": edges["n"] - (rules.tpl("tie_psd_half") + rules["pSD.j"]),
              "p": (rules.tpl("psd_top") - rules["pSD.i"]) - edges["p"]}
    for (row, index), value in sorted(cell.widths.items()):
        if value > limits[row] + 1e-9:
            cell.fail(f"{row}mos width of column {index}",
                      f"{value} um exceeds the {limits[row]:.3f} um that the template holds")
        if value < rules["Cnt.a"] + 2 * rules["Cnt.c"] - 1e-9:
            cell.fail(f"{row}mos width of column {index}", f"{value} um holds no contact")

    _template(geometry, rules, width, height)
    _devices(geometry, rules, edges)
    _routes(geometry, rules)
    _check_shorts(geometry)
    return geometry


def _channel(edges, row, width):
    if row == "n":
        return edges["n"] - width, edges["n"]
    return edges["p"], edges["p"] + width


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
    for y, net in ((0.0, "VSS"), (height, "VDD")):
        geometry.add("Activ", 0, y - tie, width, y + tie, net)
        geometry.add("Metal1", 0, y - rail, width, y + rail, net)
        pitch = rules.tpl("tie_pitch")
        x = pitch / 2
        while x < width:
            half = rules["Cnt.a"] / 2
            geometry.add("Cont", x - half, y - half, x + half, y + half, net)
            x += pitch


def _devices(geometry, rules, edges):
    cell = geometry.cell
    columns = cell.columns
    half_gate = rules["Gat.a"] / 2
    half_contact = rules["Cnt.a"] / 2
    enclosure = half_contact + rules["Cnt.c"]
    reach_min = rules["Act.c"] + half_gate
    endcap = rules["Gat.c"]
    cap = rules["M1.c1"]
    rail = rules.tpl("rail_width") / 2
    height = rules.tpl("height")
    contact_track = {("n", True): 1, ("n", False): 3, ("p", True): 8, ("p", False): 6}

    ends = set()
    for index, column in enumerate(columns):
        last = index == len(columns) - 1
        if column.kind == "diff" and (index == 0 or column.break_before or last
                                      or columns[index + 1].break_before):
            ends.add(index)

    # gates
    for column in columns:
        if column.kind != "gate":
            continue
        x = geometry.x[column.index]
        left, right = geometry.x[column.index - 1], geometry.x[column.index + 1]
        reach_left = max(x - left + (enclosure if column.index - 1 in ends else 0), reach_min)
        reach_right = max(right - x + (enclosure if column.index + 1 in ends else 0), reach_min)
        spans = {}
        for row in ROWS:
            width = cell.widths[(row, column.index)]
            bottom, top = _channel(edges, row, width)
            spans[row] = (bottom, top)
            geometry.add("Activ", x - reach_left, bottom, x + reach_right, top, None)
            geometry.gates.append((row, column.index, column.nets[row], width, rules["Gat.a"]))
        shared = column.nets["n"] == column.nets["p"]
        if shared:
            geometry.add("GatPoly", x - half_gate, spans["n"][0] - endcap,
                         x + half_gate, spans["p"][1] + endcap, column.nets["n"])
        else:
            for row in ROWS:
                bottom, top = spans[row]
                geometry.add("GatPoly", x - half_gate, bottom - endcap,
                             x + half_gate, top + endcap, column.nets[row])

    # diffusion contacts
    for column in columns:
        if column.kind != "diff" or not _contacted(cell, column):
            continue
        x = geometry.x[column.index]
        for row in ROWS:
            net = column.nets[row]
            supply = net == ROW_SUPPLY[row]
            y = geometry.levels[contact_track[(row, supply)]]
            geometry.add("Cont", x - half_contact, y - half_contact,
                         x + half_contact, y + half_contact, net)
            geometry.add("Activ", x - enclosure, y - enclosure, x + enclosure, y + enclosure, None)
            pad = half_contact + cap
            geometry.add("Metal1", x - pad, y - pad, x + pad, y + pad, net)
            if supply:
                inner = edges[row]
                geometry.add("Activ", x - enclosure, y, x + enclosure, inner, None)
                strap = half_contact + cap
                rail_edge = rail if row == "n" else height - rail
                geometry.add("Metal1", x - strap, rail_edge, x + strap, y, net)


def _routes(geometry, rules):
    cell = geometry.cell
    wire = rules["M1.a"] / 2
    line = rules["Gat.a"] / 2
    half_contact = rules["Cnt.a"] / 2
    poly_pad = half_contact + rules["Cnt.d"]
    metal_pad = half_contact + rules["M1.c1"]

    for layer, routes, default_half in (("Metal1", cell.metal1, wire), ("GatPoly", cell.poly, line)):
        for net, points, width in routes:
            half = width / 2 if width else default_half
            bar = layer == "Metal1" and width and net in cell.pins
            for a, b in zip(points, points[1:]):
                x1, y1 = x_of(geometry, a[0]), y_of(geometry, a[1])
                x2, y2 = x_of(geometry, b[0]), y_of(geometry, b[1])
                if bar and abs(x1 - x2) < 1e-9:
                    x1 = x2 = _on_track(geometry, x1, net)
                geometry.add(layer, min(x1, x2) - half, min(y1, y2) - half,
                             max(x1, x2) + half, max(y1, y2) + half, net)

    bars = {(net, points[0][0]) for net, points, width in cell.metal1
            if width and net in cell.pins and points[0][0] == points[-1][0]}
    for net, point in cell.contacts:
        x, y = x_of(geometry, point[0]), y_of(geometry, point[1])
        if (net, point[0]) in bars:
            x = _on_track(geometry, x, net)
        geometry.add("Cont", x - half_contact, y - half_contact, x + half_contact, y + half_contact, net)
        geometry.add("GatPoly", x - poly_pad, y - poly_pad, x + poly_pad, y + poly_pad, net)
        geometry.add("Metal1", x - metal_pad, y - metal_pad, x + metal_pad, y + metal_pad, net)


def _on_track(geometry, x, net):
    """Pin bars are centred on the nearest Metal2 track of the block."""
    pitch = geometry.rules.tpl("track_x")
    track = round(x / pitch) * pitch
    if abs(track - x) > pitch / 8:
        geometry.cell.fail(f"pin {net}", f"bar at x = {x:.3f} is {abs(track - x):.3f} um "
                                         f"from the nearest Metal2 track")
    return track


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
