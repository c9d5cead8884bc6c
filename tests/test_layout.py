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
from rosum.layout.draw import DBU, build_cell, levels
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
    data["pmos"] = data["pmos"].replace("X B  Ab An VDD", "X An VDD")


MALFORMED = {
    "unknown net":     (route("Q", [(10, 3), (10, 6)]), "metal1 route Q", "unknown net"),
    "strip lengths":   (short_pmos, "strips", "differ in length"),
    "column off grid": (route("Ab", [(2.33, 3), (2.33, 6)]), "metal1 route Ab", "off the grid"),
    "track off grid":  (route("Ab", [(10, 3.1), (10, 6)]), "metal1 route Ab", "off the grid"),
    "diagonal":        (route("Ab", [(10, 3), (11, 6)]), "metal1 route Ab", "not horizontal"),
    "outside":         (route("Ab", [(10, 3), (13, 3)]), "metal1 route Ab", "outside the cell"),
    "no pins":         (lambda data: data.pop("pins"), "pins", "no pins"),
    "idle pin":        (add_pin, "pin C", "reaches no device"),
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
    index = data["metal1"].index(("A", [(0.3, 3.5), (0.3, 5.5)], 0.23))
    data["metal1"][index] = ("A", [(0.3, 3.5), (0.3, 5.5)], 0.16)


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
    assert output.gate_area(geometry, "A") == pytest.approx((0.74 + 0.96) * 0.13)


def test_diffusion_area(geometry):
    activ = geometry.region("Activ").area() * DBU * DBU
    assert 0 < output.diffusion_area(geometry, "X") < activ


# ---- vertical template ------------------------------------------------------

def test_levels(rules):
    table = levels(rules)
    heights = [table[track] for track in range(1, 9)]
    assert heights == sorted(set(heights))
    for track in range(1, 9):
        assert table[track] + table[9 - track] == pytest.approx(3.78)
