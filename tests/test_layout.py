# ----------------------------------------------------------------------------
# test_layout.py   stick descriptions, cell geometry, GDS and LEF
# ----------------------------------------------------------------------------

import copy
import re
import runpy
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from rosum import rules as rule_table
from rosum.layout import output, stick
from rosum.layout.draw import DBU, _dbu, build_cell, device_limits, levels
from rosum.rules import RuleError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "layout"
DESCRIPTION = ROOT / "cells" / "rosum_xor2tg_1.py"
NAME = "rosum_xor2tg_1"
CELL = runpy.run_path(str(DESCRIPTION))["CELL"]
PINS = {"A", "B", "X", "VDD", "VSS"}


@pytest.fixture(scope="module")
def rules():
    return rule_table.load()


@pytest.fixture(scope="module")
def geometry(rules):
    return build_cell(stick.load_cell(DESCRIPTION), rules)


def parsed(change):
    data = copy.deepcopy(CELL)
    change(data)
    return stick.parse(data, DESCRIPTION)


# ---- malformed descriptions -------------------------------------------------

def route(net, points):
    return lambda data: data["metal1"].append((net, points))


def add_pin(data):
    data["pins"]["C"] = "input"


def short_pmos(data):
    data["pmos"] = data["pmos"].replace(" A An", "")


def set_entry(key, name, value):
    return lambda data: data[key].__setitem__(name, value)


MALFORMED = {
    "unknown net":     (route("Q", [(7, 1.2), (7, 2.5)]), "metal1 route Q", "unknown net"),
    "strip lengths":   (short_pmos, "strips", "differ in length"),
    "column off grid": (route("Ab", [(7.33, 1.2), (7.33, 2.5)]), "metal1 route Ab", "off the grid"),
    "height off grid": (route("Ab", [(7, 1.203), (7, 2.5)]), "metal1 route Ab", "off the grid"),
    "unknown height":  (route("Ab", [(7, "t9"), (7, 2.5)]), "metal1 route Ab", "no known height"),
    "outside":         (route("Ab", [(7, 1.2), (12, 1.2)]), "metal1 route Ab", "outside the cell"),
    "no pins":         (lambda data: data.pop("pins"), "pins", "no pins"),
    "idle pin":        (add_pin, "pin C", "reaches no device"),
    "bad place":       (set_entry("place", "n:4", "middle"), "place n:4", "must be one of"),
    "fill on a gate":  (set_entry("fill", "n:4", "high"), "fill n:4", "not a diffusion column"),
    "bad fill":        (set_entry("fill", "n:5", "tight"), "fill n:5", "words must be"),
}


@pytest.mark.parametrize("change, item, message", MALFORMED.values(), ids=MALFORMED.keys())
def test_malformed(change, item, message):
    with pytest.raises(stick.DescriptionError, match=f"^{NAME}: {re.escape(item)}: .*{message}"):
        parsed(change)


def test_missing_rule(tmp_path):
    text = rule_table.RULES_PATH.read_text()
    path = tmp_path / "rules.toml"
    path.write_text(re.sub(r'(?m)^"Gat\.b".*\n', "", text))
    with pytest.raises(RuleError, match=rf"^{NAME}: .*Gat\.b"):
        build_cell(stick.load_cell(DESCRIPTION), rule_table.load(path))


# Heights are only known once the rule table is read, so these fail when drawn.
DRAWN = {
    "diagonal": (route("Ab", [(7, 1.2), (8, 2.5)]), "metal1 route Ab", "not horizontal"),
    "diagonal by name": (route("Ab", [(7, "t3"), (8, 2.5)]), "metal1 route Ab", "not horizontal"),
    "above the cell": (route("Ab", [(7, 1.2), (7, 3.9)]), "metal1 route Ab", "outside the cell"),
    "poly on diffusion": (lambda data: data["poly"].append(("Ab", [(7, 1.0), (8, 1.0)])),
                          "poly route Ab", "crosses diffusion"),
}


@pytest.mark.parametrize("change, item, message", DRAWN.values(), ids=DRAWN.keys())
def test_drawn_faults(rules, change, item, message):
    with pytest.raises(stick.DescriptionError, match=f"^{NAME}: {re.escape(item)}: .*{message}"):
        build_cell(parsed(change), rules)


# ---- finger widths ----------------------------------------------------------

def test_pmos_finger(geometry):
    """A 1.12 um PMOS finger is drawn with Activ from 2.06 to 3.18 um, as in sg13g2_inv_1."""
    assert geometry.bands[("p", 4)] == pytest.approx((2.06, 3.18))
    x = _dbu(geometry.x[4])
    line = db.Region(db.Box(x - 1, _dbu(1.8), x + 1, _dbu(3.5)))
    activ = (geometry.region("Activ") & line).bbox()
    assert (activ.bottom * DBU, activ.top * DBU) == pytest.approx((2.06, 3.18))
    assert ("p", 4, "Bn", pytest.approx(1.12), 0.13) in geometry.gates


# The template leaves 1.24 um for PMOS (NW.c above the well edge to pSD.i
# below the implant edge) and 0.96 um for NMOS (pSD.j to NW.d).
@pytest.mark.parametrize("key, width, room", [("p:4", 1.245, 1.24), ("n:4", 0.965, 0.96)])
def test_too_wide(rules, key, width, room):
    change = set_entry("widths", key, width)
    device = f"{key[0]}mos of column {key[2:]}"
    with pytest.raises(stick.DescriptionError,
                       match=rf"^{NAME}: {device}: {width:g} um does not fit, "
                             rf"the template leaves {room:.2f} um"):
        build_cell(parsed(change), rules)


@pytest.mark.parametrize("key, width", [("p:4", 1.24), ("n:4", 0.96)])
def test_widest_fits(rules, key, width):
    geometry = build_cell(parsed(set_entry("widths", key, width)), rules)
    assert geometry.bands[(key[0], int(key[2:]))][1] - geometry.bands[(key[0], int(key[2:]))][0] \
        == pytest.approx(width)


# A finger needs Cnt.a + 2 Cnt.c = 0.30 um to hold a contact. The narrowest
# that passes this check still holds one contact in its diffusions.
def test_too_narrow(rules):
    with pytest.raises(stick.DescriptionError,
                       match=rf"^{NAME}: nmos of column 1: 0.295 um holds no contact"):
        build_cell(parsed(set_entry("widths", "n:1", 0.295)), rules)
    geometry = build_cell(parsed(set_entry("widths", "n:1", 0.30)), rules)
    assert contacts_at(geometry, 2, 0.48, 0.78) == 1


def contacts_at(geometry, column, low, high):
    x = geometry.x[column]
    return sum(1 for (x1, y1, x2, y2), _ in geometry.boxes["Cont"]
               if x1 < x < x2 and low <= y1 and y2 <= high)


# Contacts fill each diffusion at the Cnt.a plus Cnt.b pitch: three on a
# 1.12 um PMOS, two on a 0.74 um NMOS and one on the 0.55 um NMOS of the
# B inverter, where two would need 0.64 um.
@pytest.mark.parametrize("column, low, high, count", [(5, 2.06, 3.18, 3), (5, 0.70, 1.44, 2),
                                                      (2, 0.48, 1.03, 1)])
def test_contact_columns(geometry, column, low, high, count):
    assert contacts_at(geometry, column, low, high) == count


def test_fill_low(geometry):
    """A stripe packed low starts one Cnt.c above the bottom of its finger."""
    x = geometry.x[5]
    bottoms = sorted(y1 for (x1, y1, x2, y2), _ in geometry.boxes["Cont"] if x1 < x < x2 and y1 > 2)
    assert bottoms[0] == pytest.approx(2.06 + 0.07)


# A node that joins two devices and nothing else gets no contact. The VDD
# contacts above it still set the gate pitch (2 x 0.255 um).
def test_series_node(rules):
    geometry = build_cell(stick.load_cell(CASES / "rosum_stack_case.py"), rules)
    assert contacts_at(geometry, 2, 0.70, 1.44) == 0
    assert contacts_at(geometry, 2, 2.06, 3.18) == 3
    assert geometry.x[3] - geometry.x[1] == pytest.approx(0.51)


# ---- command line -----------------------------------------------------------

def generate(root):
    return subprocess.run([sys.executable, "-m", "rosum.layout", "--root", str(root)],
                          cwd=ROOT, capture_output=True, text=True)


def test_cli_missing_description(tmp_path):
    shutil.copytree(ROOT / "tech", tmp_path / "tech")
    (tmp_path / "cells").mkdir()
    shutil.copy(CASES / "library_missing.toml", tmp_path / "cells" / "library.toml")
    result = generate(tmp_path)
    assert result.returncode == 1
    assert "rosum_nocell_1" in result.stderr


def test_cli_library(tmp_path):
    for folder in ("tech", "cells"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    result = generate(tmp_path)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "build" / "gds" / f"{NAME}.gds").is_file()
    assert (tmp_path / "build" / "lef" / f"{NAME}.lef").is_file()


# ---- pin access -------------------------------------------------------------

def with_pin(geometry, net, box):
    """The geometry with every Metal1 shape of net replaced by one box."""
    metal = [item for item in geometry.boxes["Metal1"] if item[1] != net]
    variant = copy.copy(geometry)
    variant.boxes = {**geometry.boxes, "Metal1": metal + [(box, net)]}
    return variant


def narrow_a(data):
    index = data["metal1"].index(("A", [(10, 0.505), (10, 1.30)], 0.21))
    data["metal1"][index] = ("A", [(10, 0.505), (10, 1.30)], 0.16)


def test_pin_access(geometry):
    output.check_pin_access(geometry)


def test_narrow_pin(rules):
    narrow = build_cell(parsed(narrow_a), rules)
    with pytest.raises(stick.DescriptionError, match=f"^{NAME}: pin A: "):
        output.check_pin_access(narrow)


# A landing (Via1 with its Metal1 enclosure) is 0.21 x 0.29 um, so a box of
# exactly that size about the crossing (0.48, 1.68) takes it and a box one
# grid step shorter does not.
@pytest.mark.parametrize("top, found", [(1.820, []),
                                        (1.825, [(0.48, 1.68)]),
                                        (2.245, [(0.48, 1.68), (0.48, 2.1)])])
def test_landings(geometry, top, found):
    pinned = with_pin(geometry, "A", (0.375, 1.535, 0.585, top))
    assert output.landings(pinned, "A") == found


def test_one_landing_fails(geometry):
    with pytest.raises(stick.DescriptionError, match=f"^{NAME}: pin A: covers 1 "):
        output.check_pin_access(with_pin(geometry, "A", (0.375, 1.535, 0.585, 1.825)))
    output.check_pin_access(with_pin(geometry, "A", (0.375, 1.535, 0.585, 2.245)))


def move_x_bar(offset):
    def change(data):
        index = data["metal1"].index(("X", [(5, 0.90), (5, 2.88)], 0.23))
        data["metal1"][index] = ("X", [((5, offset), 0.90), ((5, offset), 2.88)], 0.23)
    return change


# Column 5 sits 0.005 um right of the 1.92 um track, and a bar is snapped onto
# a track that lies within an eighth of the 0.48 um pitch.
def test_bar_near_track(rules):
    geometry = build_cell(parsed(move_x_bar(0.05)), rules)
    bars = [box for box, net in geometry.boxes["Metal1"] if net == "X" and abs(box[2] - box[0] - 0.23) < 1e-6]
    assert bars and all(box[0] + box[2] == pytest.approx(2 * 1.92) for box in bars)


def test_bar_off_track(rules):
    with pytest.raises(stick.DescriptionError, match=f"^{NAME}: pin X: bar at x = 1.985 is 0.065 um"):
        build_cell(parsed(move_x_bar(0.06)), rules)


# ---- LEF against GDS --------------------------------------------------------

@pytest.fixture(scope="module")
def views(geometry, tmp_path_factory):
    folder = tmp_path_factory.mktemp("views")
    output.write_gds(geometry, folder / f"{NAME}.gds")
    output.write_lef(geometry, folder / f"{NAME}.lef", "test_layout.py")

    # the reader tags pin shapes with the pin name only when given a property key
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.pin_property_name = 1
    options.lefdef_config = config
    lef = db.Layout()
    lef.read(str(folder / f"{NAME}.lef"), options)
    gds = db.Layout()
    gds.read(str(folder / f"{NAME}.gds"))
    return lef, gds


def shapes(layout, layer):
    return db.Region(layout.top_cell().begin_shapes_rec(layer))


def test_lef_size(views, rules):
    lef, gds = views

    # the reader draws SIZE as the OUTLINE box
    outline = shapes(lef, lef.find_layer("OUTLINE")).bbox().to_dtype(lef.dbu)
    boundary = shapes(gds, gds.find_layer(189, 4)).bbox().to_dtype(gds.dbu)
    assert (outline.width(), outline.height()) == (boundary.width(), boundary.height())

    sites = outline.width() / rules.tpl("site")
    assert sites == pytest.approx(round(sites), abs=1e-9)


def test_lef_pins(views):
    lef, gds = views
    metal = shapes(gds, gds.find_layer(8, 0))
    pins = {}
    for shape in lef.top_cell().shapes(lef.find_layer("Metal1.PIN")).each():
        pins.setdefault(shape.property(1), db.Region()).insert(shape.polygon)
    assert set(pins) == PINS
    for name, region in pins.items():
        assert (region - metal).is_empty(), f"pin {name} reaches past the GDS Metal1"


# ---- antenna figures --------------------------------------------------------

def test_gate_area(geometry):
    assert output.gate_area(geometry, "A") == pytest.approx((0.74 + 1.12) * 0.13)


def test_diffusion_area(geometry):
    activ = geometry.region("Activ").area() * DBU * DBU
    assert 0 < output.diffusion_area(geometry, "X") < activ


# ---- vertical template ------------------------------------------------------

# Hand values: lanes sit M1.e (0.22 um) off the 0.44 um rails with a 0.16 um
# wire, so at 0.22 + 0.22 + 0.08 = 0.52 um from each rail centre.
def test_levels(rules):
    table = levels(rules)
    assert table["bottom"] == pytest.approx(0.52)
    assert table["top"] == pytest.approx(3.78 - 0.52)
    assert table["t4"] == pytest.approx(1.68)
    assert table["poly_low"] == pytest.approx(1.44 + 0.07 + 0.065)
    assert table["poly_high"] == pytest.approx(2.06 - 0.07 - 0.065)


def test_device_limits(rules):
    assert device_limits(rules) == {"n": pytest.approx((0.48, 1.44)), "p": pytest.approx((2.06, 3.30))}


# ---- contact counts on internal nodes ---------------------------------------

LCAFA2 = ROOT / "cells" / "rosum_lcafa2_1.py"
LCAFA2_CELL = runpy.run_path(str(LCAFA2))["CELL"]


def lcafa2_with_fill(key, value):
    data = copy.deepcopy(LCAFA2_CELL)
    data["fill"][key] = value
    return stick.parse(data, LCAFA2)


def test_internal_node_count(rules):
    """The r node of the XNOR takes one contact where two would fit."""
    geometry = build_cell(stick.load_cell(LCAFA2), rules)
    assert contacts_at(geometry, 9, 0.48, 1.03) == 1
    assert contacts_at(geometry, 7, 0.48, 1.03) == 1
    full = build_cell(lcafa2_with_fill("p:18", "2"), rules)
    assert contacts_at(full, 18, 2.06, 3.06) == 2


# A 1.00 um PMOS holds three contacts, so three is the most a count may ask.
def test_count_past_room(rules):
    build_cell(lcafa2_with_fill("p:18", "3"), rules)
    with pytest.raises(stick.DescriptionError,
                       match=r"^rosum_lcafa2_1: p diffusion of column 18: holds 3 contacts, "
                             r"not the 4 asked for"):
        build_cell(lcafa2_with_fill("p:18", "4"), rules)


COUNT_FAULTS = {
    "supply": ("n:7", "1", "fill n:7", "VSS joins a supply and keeps a full contact column"),
    "output pin": ("p:16", "1", "fill p:16", "SUM joins a pin and keeps a full contact column"),
    "zero": ("n:9", "0", "fill n:9", "needs at least one contact"),
    "two counts": ("n:9", "1 2", "fill n:9", "at most one contact count"),
}


@pytest.mark.parametrize("key, value, item, message", COUNT_FAULTS.values(), ids=COUNT_FAULTS.keys())
def test_count_faults(key, value, item, message):
    with pytest.raises(stick.DescriptionError,
                       match=f"^rosum_lcafa2_1: {re.escape(item)}: .*{message}"):
        lcafa2_with_fill(key, value)


# ---- devices of several fingers ---------------------------------------------

FINGERS = CASES / "rosum_fingers_case.py"
FINGERS_CELL = runpy.run_path(str(FINGERS))["CELL"]


def fingers_with(change):
    data = copy.deepcopy(FINGERS_CELL)
    change(data)
    return stick.parse(data, FINGERS)


def test_two_fingers(rules):
    """NMOS 1.48 um and PMOS 2.24 um drawn as two fingers about one shared drain."""
    cell = stick.load_cell(FINGERS)
    assert [column.nets["n"] for column in cell.columns] == \
        ["VSS", "A", "Y", "A", "VSS", "Y", "C", "Z", "C", "Y"]
    assert [column.nets["p"] for column in cell.columns] == \
        ["VDD", "A", "Y", "A", "VDD", "Y", "Cn", "Z", "Cn", "Y"]
    geometry = build_cell(cell, rules)
    assert sorted(geometry.gates) == sorted(
        [("n", 1, "A", pytest.approx(0.74), 0.13), ("n", 3, "A", pytest.approx(0.74), 0.13),
         ("p", 1, "A", pytest.approx(1.12), 0.13), ("p", 3, "A", pytest.approx(1.12), 0.13),
         ("n", 6, "C", pytest.approx(0.74), 0.13), ("n", 8, "C", pytest.approx(0.74), 0.13),
         ("p", 6, "Cn", pytest.approx(1.12), 0.13), ("p", 8, "Cn", pytest.approx(1.12), 0.13)])
    # the shared drains carry full contact columns in both rows
    assert contacts_at(geometry, 2, 0.70, 1.44) == 2
    assert contacts_at(geometry, 2, 2.06, 3.18) == 3
    assert contacts_at(geometry, 7, 0.70, 1.44) == 2
    # each gate net is one piece of poly, and the joins cross no diffusion
    for net in ("A", "C", "Cn"):
        assert geometry.region("GatPoly", net).count() == 1
    assert (geometry.region("GatPolyRoute") & geometry.region("Activ")).is_empty()


def test_three_fingers(rules):
    """An odd count ends on the drain, so the strip may go on."""
    cell = fingers_with(lambda data: data.update(
        nmos="VSS A*3 Y | Y C*2 Z", pmos="VDD A*3 Y | Y Cn*2 Z",
        widths={"n": 0.74, "p": 1.12, "n:1": 1.48, "p:1": 2.24, "n:8": 1.48, "p:8": 2.24}))
    assert [column.nets["n"] for column in cell.columns[:8]] == \
        ["VSS", "A", "Y", "A", "VSS", "A", "Y", "Y"]
    geometry = build_cell(cell, rules)
    assert [g[3] for g in geometry.gates if g[0] == "n" and g[2] == "A"] == [pytest.approx(1.48 / 3)] * 3


# A finger needs Cnt.a + 2 Cnt.c = 0.30 um, so 0.60 um makes two fingers and
# 0.59 um does not.
def test_finger_too_narrow(rules):
    build_cell(fingers_with(lambda data: data["widths"].update({"n:1": 0.60})), rules)
    with pytest.raises(stick.DescriptionError,
                       match=r"^rosum_fingers_case: nmos of column 1, a finger of 2: "
                             r"0.295 um holds no contact \(0.30 um at least\)"):
        build_cell(fingers_with(lambda data: data["widths"].update({"n:1": 0.59})), rules)


def test_finger_too_wide(rules):
    with pytest.raises(stick.DescriptionError,
                       match=r"^rosum_fingers_case: pmos of column 6, a finger of 2: "
                             r"1.245 um does not fit"):
        build_cell(fingers_with(lambda data: data["widths"].update({"p:6": 2.49})), rules)


FINGER_FAULTS = {
    "even count inside a strip": (lambda data: data.update(nmos="VSS A*2 Y C Z", pmos="VDD A*2 Y Cn Z"),
                                  "nmos strip", "2 fingers end on VSS, so the device must end its strip"),
    "one finger": (lambda data: data.update(nmos="VSS A*1 Y | Y C*2 Z"),
                   "nmos strip", "A*1: a device is drawn as 2 or more fingers"),
    "counts differ": (lambda data: data.update(nmos="VSS A*3 Y | Y C*2 Z",
                                               pmos="VDD A Y A VDD A Y | Y Cn*2 Z"),
                      "strips", "gate 0 has 3 nmos and 1 pmos fingers"),
    "width at a later finger": (lambda data: data["widths"].update({"n:3": 1.0}),
                                "widths n:3", "is a later finger of the device at column 1"),
    "place at a later finger": (lambda data: data.setdefault("place", {}).update({"p:8": "rail"}),
                                "place p:8", "is a later finger of the device at column 6"),
    "count not a number": (lambda data: data.update(nmos="VSS A*x Y | Y C*2 Z", pmos="VDD A*x Y | Y Cn*2 Z"),
                           "column 1", "bad net name 'A*x'"),
}


@pytest.mark.parametrize("change, item, message", FINGER_FAULTS.values(), ids=FINGER_FAULTS.keys())
def test_finger_faults(change, item, message):
    with pytest.raises(stick.DescriptionError,
                       match=f"^rosum_fingers_case: {re.escape(item)}: .*{re.escape(message)}"):
        fingers_with(change)
