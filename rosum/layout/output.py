# ----------------------------------------------------------------------------
# output.py   GDS and LEF writers for generated cells
# ----------------------------------------------------------------------------

import klayout.db as db

from .draw import DBU, _dbu, x_of, y_of
from .stick import SUPPLIES


def _rectangles(region):
    boxes = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids():
            box = piece.bbox()
            boxes.append((box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU))
    return sorted(boxes)


def write_gds(geometry, path):
    rules = geometry.rules
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(geometry.cell.name)
    for name in ("Activ", "GatPoly", "Cont", "Metal1", "pSD", "NWell", "prBoundary"):
        layer = layout.layer(*rules.layer(name))
        if name == "Cont":
            for (x1, y1, x2, y2), _ in geometry.boxes.get(name, []):
                top.shapes(layer).insert(db.Box(_dbu(x1), _dbu(y1), _dbu(x2), _dbu(y2)))
        else:
            top.shapes(layer).insert(geometry.region(name))

    pin_layer = layout.layer(*rules.layer("Metal1_pin"))
    text_layer = layout.layer(*rules.layer("Metal1_txt"))
    for net, (x, y) in label_points(geometry).items():
        top.shapes(pin_layer).insert(geometry.region("Metal1", net))
        top.shapes(text_layer).insert(db.Text(net, db.Trans(_dbu(x), _dbu(y))))
    layout.write(str(path))


def label_points(geometry):
    """One label point on each pin and supply, inside its Metal1."""
    cell = geometry.cell
    points = {}
    for net in list(cell.pins) + sorted(SUPPLIES):
        region = geometry.region("Metal1", net)
        if region.is_empty():
            cell.fail(f"pin {net}", "has no Metal1")
        if net in cell.labels:
            x, y = x_of(geometry, cell.labels[net]), y_of(geometry, cell.labels[net])
            probe = db.Region(db.Box(_dbu(x) - 1, _dbu(y) - 1, _dbu(x) + 1, _dbu(y) + 1))
            if (probe - region).count():
                cell.fail(f"label {net}", f"point ({x:.3f}, {y:.3f}) is not on its Metal1")
        elif net in SUPPLIES:
            x = geometry.width / 2
            y = 0.0 if net == "VSS" else geometry.rules.tpl("height")
        else:
            box = max(_rectangles(region), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
            x, y = (box[0] + box[2]) / 2, (box[1] + box[3]) / 2
        points[net] = (round(x, 3), round(y, 3))
    return points


# ---- pin access -------------------------------------------------------------

def landings(geometry, net):
    """Crossings of the block's Metal2 and Metal1 tracks that a pin can take."""
    rules = geometry.rules
    pitch_x, pitch_y = rules.tpl("track_x"), rules.tpl("track_y")
    region = geometry.region("Metal1", net)
    landing = (rules["V1.a"] + 2 * rules["V1.c"], rules["V1.a"] + 2 * rules["V1.c1"])
    found = []
    columns = int(round(geometry.width / pitch_x))
    rows = int(round(rules.tpl("height") / pitch_y))
    for i in range(1, columns):
        for j in range(1, rows):
            x, y = i * pitch_x, j * pitch_y
            # Via1 with its Metal1 enclosure, either way round
            for wide, tall in (landing, landing[::-1]):
                box = db.Region(db.Box(_dbu(x - wide / 2), _dbu(y - tall / 2),
                                       _dbu(x + wide / 2), _dbu(y + tall / 2)))
                if (box - region).is_empty():
                    found.append((round(x, 3), round(y, 3)))
                    break
    return found


def check_pin_access(geometry):
    for net in geometry.cell.pins:
        found = landings(geometry, net)
        if len(found) < 2:
            geometry.cell.fail(f"pin {net}", f"covers {len(found)} track crossings, two are needed")


# ---- antenna figures ----------------------------------------------------------

def gate_area(geometry, net):
    return sum(w * l for row, index, owner, w, l in geometry.gates if owner == net)


def diffusion_area(geometry, net):
    """Activ area, outside gates, of the diffusions that carry a net's contacts."""
    diffusion = geometry.region("Activ") - geometry.region("GatPoly")
    contacts = db.Region()
    for (x1, y1, x2, y2), owner in geometry.boxes.get("Cont", []):
        if owner == net:
            contacts.insert(db.Box(_dbu(x1), _dbu(y1), _dbu(x2), _dbu(y2)))
    pieces = diffusion.interacting(contacts)
    # ties under the rails carry the supplies and are left out
    rail = geometry.rules.tpl("tie_half")
    height = geometry.rules.tpl("height")
    ties = db.Region(db.Box(_dbu(-1), _dbu(-rail), _dbu(geometry.width + 1), _dbu(rail)))
    ties.insert(db.Box(_dbu(-1), _dbu(height - rail), _dbu(geometry.width + 1), _dbu(height + rail)))
    return (pieces - ties).area() * DBU * DBU


# ---- LEF ----------------------------------------------------------------------

def _rect_lines(boxes, indent):
    return [f"{indent}RECT {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f} ;" for x1, y1, x2, y2 in boxes]


def write_lef(geometry, path, generator):
    cell = geometry.cell
    rules = geometry.rules
    height = rules.tpl("height")
    name = cell.name
    lines = [
        f"# {name}.lef, written by {generator} from the cell's stick description.",
        "# Do not edit: rebuild with the generator.",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {geometry.width:.3f} BY {height:.3f} ;",
        "  SYMMETRY X Y ;",
        "  SITE CoreSite ;",
    ]
    for net in list(cell.pins) + ["VDD", "VSS"]:
        lines.append(f"  PIN {net}")
        if net in SUPPLIES:
            lines += ["    DIRECTION INOUT ;",
                      f"    USE {'POWER' if net == 'VDD' else 'GROUND'} ;",
                      "    SHAPE ABUTMENT ;"]
        else:
            direction = cell.pins[net]
            lines += [f"    DIRECTION {direction.upper()} ;", "    USE SIGNAL ;"]
            if direction == "input":
                lines += ["    ANTENNAMODEL OXIDE1 ;",
                          f"      ANTENNAGATEAREA {gate_area(geometry, net):.4f} LAYER Metal1 ;"]
            else:
                lines.append(f"    ANTENNADIFFAREA {diffusion_area(geometry, net):.4f} LAYER Metal1 ;")
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += _rect_lines(_rectangles(geometry.region("Metal1", net)), "        ")
        lines += ["    END", f"  END {net}"]
    inner = db.Region()
    for (x1, y1, x2, y2), owner in geometry.boxes.get("Metal1", []):
        if owner not in cell.pins and owner not in SUPPLIES:
            inner.insert(db.Box(_dbu(x1), _dbu(y1), _dbu(x2), _dbu(y2)))
    if not inner.is_empty():
        lines += ["  OBS", "    LAYER Metal1 ;"]
        lines += _rect_lines(_rectangles(inner), "      ")
        lines.append("  END")
    lines += [f"END {name}", "", "END LIBRARY", ""]
    path.write_text("\n".join(lines))
