# ----------------------------------------------------------------------------
# datasheet.py   the rosum cells beside the kit's, from one characteriser
# ----------------------------------------------------------------------------
# Each rosum cell is set beside the nearest sg13g2_stdcell cells and beside the
# kit mapping of its function (blocks/kit_mapping/abc_mapping.v). The rosum
# figures are read from the committed Liberty files. The kit cells are
# characterised here, by the project's own characteriser on the netlists that
# signoff extract writes, at the datasheet slew over the 7 loads of the table,
# so that both sides of every comparison come from one method. The kit's own
# Liberty delays stand in a column of their own.

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import area, rst
from . import library as cell_library
from .char import libread
from .char.characterise import characterise
from .char.corners import DATASHEET, LOADS, load_corners
from .char.logic import CharError, Expression, cell_logic, load_library
from .char.netlist import subckt_ports

GENERATOR = "python3 -m rosum.datasheet"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
PLOT_CORNER = "typ_1p20V_25C"
NEAREST = ("sg13g2_xor2_1", "sg13g2_xnor2_1", "sg13g2_a21oi_1", "sg13g2_mux2_1")
MAPPINGS = {
    "rosum_xor2tg_1": "XOR2", "rosum_xnor2tg_1": "XNOR2", "rosum_maj3_1": "MAJ3", "rosum_ha_1": "HA",
    "rosum_lcafa1_1": "LCAFA1", "rosum_lcafa2_1": "LCAFA2", "rosum_lcafa3_1": "LCAFA3",
    "rosum_lcafa4_1": "LCAFA4", "rosum_fa_1": "FA", "rosum_fa_2": "FA",
}
TITLE = "Design of Low-Cost Approximate CMOS Full Adders"
PAPER_TRANSISTORS = {"rosum_lcafa1_1": 8, "rosum_lcafa2_1": 9, "rosum_lcafa3_1": 9, "rosum_lcafa4_1": 12}
MAPPING_PATH = Path("blocks") / "kit_mapping" / "abc_mapping.v"
PLOT_SALT = "rosum datasheet"


class DatasheetError(Exception):
    pass


@dataclass
class Figures:
    """One design at one corner: ps, fJ, pW and fF."""
    delay: float
    slew: float
    energy: tuple                   # lowest and highest over the arcs
    leakage: float
    curve: list                     # worst delay at each load of LOADS
    capacitance: dict = field(default_factory=dict)
    kit_delay: float = None         # the kit's own Liberty, for kit cells and mappings
    area: float = None


def load_index(load):
    for index, value in enumerate(LOADS):
        if abs(value - load) <= 1e-9:
            return index
    raise DatasheetError(f"load {load} is not on the table's grid")


POINT = load_index(DATASHEET[1])


# ---- rosum cells from their Liberty -----------------------------------------

def read_liberty(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: Liberty file not found")
    try:
        return libread.read(path)
    except CharError as error:
        raise DatasheetError(str(error)) from None


def _cell(library, name, source):
    cell = library.child("cell", name)
    if cell is None:
        raise DatasheetError(f"{source}: no cell {name}")
    return cell


def _number(group, name, where):
    try:
        return float(group.attributes[name])
    except KeyError:
        raise DatasheetError(f"{where}: no {name}") from None
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: {name} {group.attributes[name]!r} is not a number") from None


def _entry(group, kind, where, load):
    tables = group.children(kind)
    if len(tables) != 1:
        raise DatasheetError(f"{where}: {len(tables) or 'no'} {kind} tables")
    try:
        return libread.entry(tables[0], f"{where} {kind}", DATASHEET[0], load)
    except CharError as error:
        raise DatasheetError(str(error)) from None


def _related(group):
    return group.attributes.get("related_pin", "").split()


def worst(values, where):
    """The largest of a list of (figure, label) pairs, with its label."""
    if not values:
        raise DatasheetError(f"{where}: nothing to take the worst of")
    return max(values, key=lambda pair: pair[0])


def liberty_timings(cell, outputs, source):
    """(output pin group, timing group, where) of every timing arc of the outputs."""
    found = []
    for output in outputs:
        pin = cell.child("pin", output)
        if pin is None:
            raise DatasheetError(f"{source}: {cell.args[0]} has no pin {output}")
        for timing in pin.children("timing"):
            where = (f"{source}: {cell.args[0]} {' '.join(_related(timing))} to {output} "
                     f"when {timing.attributes.get('when', 'always')}")
            found.append((pin, timing, where))
    if not found:
        raise DatasheetError(f"{source}: {cell.args[0]} has no timing group")
    return found


def liberty_figures(library, name, inputs, outputs, source):
    """A rosum cell's figures from its Liberty, in ps, fJ, pW and fF."""
    cell = _cell(library, name, source)
    timings = liberty_timings(cell, outputs, source)
    curve = [1e3 * worst([(_entry(t, kind, where, load), where) for _, t, where in timings
                          for kind in ("cell_rise", "cell_fall")], source)[0] for load in LOADS]
    slew = 1e3 * worst([(_entry(t, kind, where, DATASHEET[1]), where) for _, t, where in timings
                        for kind in ("rise_transition", "fall_transition")], source)[0]
    energies = []
    for pin, timing, where in timings:
        pins, when = _related(timing), timing.attributes.get("when")
        same = [power for power in pin.children("internal_power") if _related(power) == pins]
        matched = [power for power in same if power.attributes.get("when") == when]
        if not matched and len(same) == 1:
            matched = same
        if len(matched) != 1:
            raise DatasheetError(f"{where}: {len(matched) or 'no'} internal_power groups")
        energies.append(1e3 * (_entry(matched[0], "rise_power", where, DATASHEET[1])
                               + _entry(matched[0], "fall_power", where, DATASHEET[1])))
    capacitance = {}
    for pin in inputs:
        group = cell.child("pin", pin)
        if group is None:
            raise DatasheetError(f"{source}: {name} has no pin {pin}")
        capacitance[pin] = 1e3 * _number(group, "capacitance", f"{source}: {name} pin {pin}")
    return Figures(curve[POINT], slew, (min(energies), max(energies)),
                   _number(cell, "cell_leakage_power", f"{source}: {name}"), curve, capacitance,
                   area=_number(cell, "area", f"{source}: {name}"))


# ---- kit cells --------------------------------------------------------------

def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DatasheetError("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"


def liberty_function(text):
    """A Liberty function in the grammar of cells/library.toml."""
    return text.replace("*", " & ").replace("+", " | ")


def kit_logic(library, name, netlist, source):
    """Inputs, output functions and ports of a kit cell."""
    cell = _cell(library, name, source)
    inputs, outputs = [], {}
    for pin in cell.children("pin"):
        direction = pin.attributes.get("direction")
        if direction == "input":
            inputs.append(pin.args[0])
        elif direction == "output":
            text = pin.attributes.get("function")
            if not text:
                raise DatasheetError(f"{source}: {name} pin {pin.args[0]} has no function")
            outputs[pin.args[0]] = liberty_function(text)
    if not inputs or not outputs:
        raise DatasheetError(f"{source}: {name} has no input or no output pin")
    if not Path(netlist).is_file():
        raise DatasheetError(f"{netlist}: extracted netlist not found (make kit writes it)")
    try:
        ports = subckt_ports(netlist, name)
        return cell_logic(name, inputs, outputs, ports)
    except CharError as error:
        raise DatasheetError(str(error)) from None


def kit_liberty_curves(library, name, source):
    """Worst delay of each input pin of a kit cell at each load of LOADS, from the kit's Liberty, ps."""
    cell = _cell(library, name, source)
    curves = {}
    for pin in cell.children("pin"):
        if pin.attributes.get("direction") != "output":
            continue
        for timing in pin.children("timing"):
            where = f"{source}: {name} {' '.join(_related(timing))} to {pin.args[0]}"
            curve = [1e3 * max(_entry(timing, kind, where, load) for kind in ("cell_rise", "cell_fall"))
                     for load in LOADS]
            for related in _related(timing):
                old = curves.get(related, [0.0] * len(LOADS))
                curves[related] = [max(a, b) for a, b in zip(old, curve)]
    if not curves:
        raise DatasheetError(f"{source}: {name} has no timing group")
    return curves


@dataclass
class KitCell:
    name: str
    figures: Figures
    pin_curve: dict                 # input pin -> worst delay at each load, ps
    pin_slew: dict                  # input pin -> worst slew at the datasheet point, ps
    kit_pin_curve: dict             # input pin -> worst delay at each load by the kit's Liberty, ps


def kit_figures(result, kit_curves, kit_area):
    """A kit cell's figures from our characteriser's result."""
    name = result.cell.name
    pin_curve, pin_slew, energies = {}, {}, []
    for arc in result.arcs:
        curve = [1e3 * max(arc.tables[edge]["delay"][0][k] for edge in ("rise", "fall")) for k in range(len(LOADS))]
        old = pin_curve.get(arc.pin, [0.0] * len(LOADS))
        pin_curve[arc.pin] = [max(a, b) for a, b in zip(old, curve)]
        slew = 1e3 * max(arc.tables[edge]["transition"][0][POINT] for edge in ("rise", "fall"))
        pin_slew[arc.pin] = max(pin_slew.get(arc.pin, 0.0), slew)
        energies.append(1e3 * sum(arc.tables[edge]["energy"][0][POINT] for edge in ("rise", "fall")))
    if not pin_curve:
        raise DatasheetError(f"{name}: the characteriser gave no arc")
    curve = [max(values[k] for values in pin_curve.values()) for k in range(len(LOADS))]
    capacitance = {pin: 1e3 * sum(edges.values()) / len(edges) for pin, edges in result.capacitance.items()}
    leakage = sum(result.leakage.values()) / len(result.leakage)
    figures = Figures(curve[POINT], max(pin_slew.values()), (min(energies), max(energies)), leakage, curve,
                      capacitance, max(curve[POINT] for curve in kit_curves.values()), kit_area)
    return KitCell(name, figures, pin_curve, pin_slew, kit_curves)


# ---- kit mappings -----------------------------------------------------------

MODULE = re.compile(r"^module (\w+)\(([^)]*)\);", re.M)
INSTANCE = re.compile(r"^\s*(sg13g2_\w+) (\S+) \((.*?)\);", re.M | re.S)
CONNECTION = re.compile(r"\.(\w+)\(([^()]*)\)")
ASSIGN = re.compile(r"^\s*assign (\w+) = (\w+);", re.M)


@dataclass
class Mapping:
    name: str
    ports: list
    instances: list                 # (cell, {pin: net})
    assigns: dict                   # net -> net


def read_mappings(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: kit mappings not found (bash blocks/kit_mapping/abc.sh writes them)")
    text = path.read_text()
    mappings = {}
    for match in MODULE.finditer(text):
        end = text.find("endmodule", match.end())
        if end < 0:
            raise DatasheetError(f"{path}: module {match.group(1)} has no endmodule")
        body = text[match.end():end]
        instances = [(cell, dict(CONNECTION.findall(pins))) for cell, _, pins in INSTANCE.findall(body)]
        for cell, pins in instances:
            if not pins:
                raise DatasheetError(f"{path}: {match.group(1)}: an instance of {cell} has no connection")
        mappings[match.group(1)] = Mapping(match.group(1), [p.strip() for p in match.group(2).split(",")],
                                           instances, dict(ASSIGN.findall(body)))
    if not mappings:
        raise DatasheetError(f"{path}: no module")
    return mappings


def mapping_values(mapping, logic, inputs):
    """Output values of a mapping for one input state, through the kit cells' functions."""
    values = dict(inputs)
    pending = list(mapping.instances)
    assigns = dict(mapping.assigns)
    while pending or assigns:
        progress = False
        for net, source in list(assigns.items()):
            if source in values:
                values[net] = values[source]
                del assigns[net]
                progress = True
        for item in list(pending):
            cell, pins = item
            kit = logic[cell]
            if all(pins.get(pin) in values for pin in kit.inputs):
                state = {pin: values[pins[pin]] for pin in kit.inputs}
                for output, function in kit.outputs.items():
                    values[pins[output]] = function.value(state)
                pending.remove(item)
                progress = True
        if not progress:
            raise DatasheetError(f"{mapping.name}: a net is driven by nothing or by a loop")
    return values


def check_mapping(mapping, cell, logic):
    """The mapping must compute the cell's function on every input vector."""
    for state in cell.states():
        values = mapping_values(mapping, logic, state)
        for output, function in cell.outputs.items():
            if output not in values:
                raise DatasheetError(f"{mapping.name}: no output {output} for {cell.name}")
            if values[output] != function.value(state):
                label = " ".join(f"{pin}={state[pin]}" for pin in cell.inputs)
                raise DatasheetError(f"{mapping.name}: {output} differs from {cell.name} at {label}")


def at_load(curve, load):
    """A curve over LOADS read at a load in fF, linear between the grid's points.

    Past the last point the last segment goes on, for a cell on an output pin
    at the largest row load that also drives cells inside its mapping.
    """
    loads = [1e3 * value for value in LOADS]
    if load < loads[0] - 1e-9:
        raise DatasheetError(f"load {load:g} fF lies below the grid, which starts at {loads[0]:g} fF")
    for k in range(len(loads) - 1):
        if load <= loads[k + 1] + 1e-9 or k == len(loads) - 2:
            share = (load - loads[k]) / (loads[k + 1] - loads[k])
            return curve[k] + share * (curve[k + 1] - curve[k])
    return curve[-1]


def driven_ports(mapping, logic):
    """Output ports of a mapping: those that a cell or an assign drives."""
    driven = set(mapping.assigns)
    for cell, pins in mapping.instances:
        driven |= {pins[output] for output in logic[cell].outputs if output in pins}
    return [port for port in mapping.ports if port in driven]


def path_delays(mapping, logic, delay):
    """Worst arrival at each output port, the sum of cell delays along the worst path.

    delay(cell, pin, net) gives a cell's worst delay from pin to its output
    net. Returns the arrivals and the cell that drives each net.
    """
    outputs = driven_ports(mapping, logic)
    arrival = {port: 0.0 for port in mapping.ports if port not in outputs}
    drivers = {}
    pending = list(mapping.instances)
    assigns = dict(mapping.assigns)
    while pending or assigns:
        progress = False
        for net, source in list(assigns.items()):
            if source in arrival:
                arrival[net] = arrival[source]
                del assigns[net]
                progress = True
        for item in list(pending):
            cell, pins = item
            kit = logic[cell]
            if all(pins.get(pin) in arrival for pin in kit.inputs):
                for output in kit.outputs:
                    net = pins.get(output)
                    if net is None:
                        continue
                    arrival[net] = max(arrival[pins[pin]] + delay(cell, pin, net) for pin in kit.inputs)
                    drivers[net] = cell
                pending.remove(item)
                progress = True
        if not progress:
            raise DatasheetError(f"{mapping.name}: a net is driven by nothing or by a loop")
    return {port: arrival[port] for port in outputs}, drivers


def fanout(mapping, logic, kits, corner):
    """Capacitance that the kit cells' inputs put on each net, fF."""
    loads = {}
    for cell, pins in mapping.instances:
        for pin in logic[cell].inputs:
            net = pins[pin]
            loads[net] = loads.get(net, 0.0) + kits[(cell, corner)].figures.capacitance[pin]
    return loads


def mapping_figures(mapping, logic, kits, corner):
    """Sums over the mapping's cells, from our characteriser and from the kit's Liberty.

    Each cell's delay is read at the load on its output: the input
    capacitance of the cells it drives, and the row load on an output port.
    """
    cells = [kits[(cell, corner)] for cell, _ in mapping.instances]
    gates = fanout(mapping, logic, kits, corner)
    outputs = set(driven_ports(mapping, logic))

    def delays(row_load, curves):
        def delay(cell, pin, net):
            load = gates.get(net, 0.0) + (row_load if net in outputs else 0.0)
            return at_load(curves(kits[(cell, corner)])[pin], max(load, 1e3 * LOADS[0]))
        return delay

    def ours(kit):
        return kit.pin_curve

    def theirs(kit):
        return kit.kit_pin_curve

    row = 1e3 * DATASHEET[1]
    arrivals, drivers = path_delays(mapping, logic, delays(row, ours))
    curve = [max(path_delays(mapping, logic, delays(1e3 * load, ours))[0].values()) for load in LOADS]
    kit_arrivals, _ = path_delays(mapping, logic, delays(row, theirs))
    slews = [kits[(cell, corner)].figures.slew for net, cell in drivers.items() if net in arrivals]
    return Figures(max(arrivals.values()), max(slews, default=0.0),
                   (sum(c.figures.energy[0] for c in cells), sum(c.figures.energy[1] for c in cells)),
                   sum(c.figures.leakage for c in cells), curve, {}, max(kit_arrivals.values()),
                   sum(c.figures.area for c in cells))


def mapping_label(mapping):
    counts = {}
    for cell, _ in mapping.instances:
        counts[cell] = counts.get(cell, 0) + 1
    words = {1: "", 2: "two ", 3: "three ", 4: "four "}
    return ", ".join(f"{words.get(n, f'{n} ')}{cell}" for cell, n in sorted(counts.items()))


# ---- document ---------------------------------------------------------------

def _ps(value):
    return f"{value:.1f}"


def _energy(pair):
    return f"{pair[0]:.1f} to {pair[1]:.1f}"


def figure_rows(label, figures_by_corner):
    return [[label, corner, _ps(f.delay), _ps(f.slew), _energy(f.energy), f"{f.leakage:.0f}",
             "not given" if f.kit_delay is None else _ps(f.kit_delay)]
            for corner, f in figures_by_corner.items()]


def cell_section(number, cell, description, ours, sites, width, transistors, mapping, mapped, nearest, plot):
    name = cell.name
    lines = rst.section(number, name)
    functions = "; ".join(f"{output} = {function.text}" for output, function in cell.outputs.items())
    lines += rst.paragraph(f"{name} is the {description}, with {functions}.")
    lines += rst.paragraph(f"The input pins and their capacitance, as the committed Liberty files give it, "
                           f"are listed below.")
    lines += rst.list_table([20, 40, 40], ["Pin", *[f"Capacitance at {c} (fF)" for c in CORNERS]],
                            [[pin, *[f"{ours[c].capacitance[pin]:.2f}" for c in CORNERS]] for pin in cell.inputs])
    paper = PAPER_TRANSISTORS.get(name)
    counted = f"{transistors} transistors" + (f" (the paper's cell has {paper})" if paper else "")
    lines += rst.paragraph(f"It is {sites} sites wide ({width:.2f} um), {ours[CORNERS[0]].area:.2f} um2, with "
                           f"{counted}. The kit mapping of its function is {mapping_label(mapping)}, "
                           f"{mapped[CORNERS[0]].area:.2f} um2.")
    lines += rst.paragraph(
        "The figures at the datasheet point (input slew 96.6 ps, 23.4 fF on every output) are listed below: "
        "the worst delay and output slew over every arc, the range of switching energy over the arcs and the "
        "mean leakage. The rosum cell's come from its Liberty, and the kit mapping's and kit cells' from the "
        "same characteriser. A mapping's delay is the sum of its cells' worst delays along its worst path, "
        "each read at the load on its output (the input capacitance of the cells that it drives, and 23.4 fF "
        "on an output pin) and at the datasheet slew, and its energy, leakage and area are sums over its "
        "cells. The last column is the worst delay by the kit's own Liberty, read in the same way.")
    rows = figure_rows(name, ours) + figure_rows(f"Kit mapping: {mapping_label(mapping)}", mapped)
    for kit in nearest:
        rows += figure_rows(kit, nearest[kit])
    lines += rst.list_table([24, 14, 10, 10, 14, 10, 18],
                            ["Design", "Corner", "Worst delay (ps)", "Worst slew (ps)", "Energy (fJ)",
                             "Leakage (pW)", "Kit Liberty delay (ps)"], rows)
    lines += rst.paragraph(f"The worst delay against load at the datasheet slew, at {PLOT_CORNER}, is plotted "
                           f"below for {name} and for its kit mapping, whose cells on an output pin take the "
                           f"load while the others keep the load of the cells they drive.")
    lines += [f".. image:: datasheet/{plot}", f"   :alt: worst delay of {name} and its kit mapping against load",
              ""]
    return lines


def plot(path, name, ours, mapped):
    import matplotlib
    matplotlib.use("Agg")
    matplotlib.rcParams["svg.hashsalt"] = PLOT_SALT
    matplotlib.rcParams["svg.fonttype"] = "none"
    from matplotlib import pyplot

    loads = [1e3 * load for load in LOADS]
    figure, axes = pyplot.subplots(figsize=(6, 4))
    axes.plot(loads, ours, marker="o", label=name)
    axes.plot(loads, mapped, marker="s", label="kit mapping")
    axes.set_xscale("log")
    axes.set_xlabel("load (fF)")
    axes.set_ylabel(f"worst delay (ps), {PLOT_CORNER}")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, format="svg", metadata={"Date": None})
    pyplot.close(figure)


def build(root, out, run, jobs):
    library_cells = load_library(root / "cells" / "library.toml")
    try:
        entries = cell_library.entries(root / "cells" / "library.toml")
    except cell_library.LibraryError as error:
        raise DatasheetError(str(error)) from None
    cells = [cell for cell in library_cells if cell.name in MAPPINGS]
    missing = [cell.name for cell in library_cells if cell.name not in MAPPINGS]
    if missing:
        raise DatasheetError(f"{', '.join(missing)}: no kit mapping named for the datasheet")
    mappings = read_mappings(root / MAPPING_PATH)
    for cell in cells:
        if MAPPINGS[cell.name] not in mappings:
            raise DatasheetError(f"{cell.name}: no module {MAPPINGS[cell.name]} in {MAPPING_PATH}")

    # rosum figures
    ours = {cell.name: {} for cell in cells}
    for corner in CORNERS:
        path = root / "lib" / f"rosum_{corner}.lib"
        library = read_liberty(path)
        for cell in cells:
            ours[cell.name][corner] = liberty_figures(library, cell.name, cell.inputs, list(cell.outputs), path)
    widths = {cell.name: cell_width(root / "lef" / f"{cell.name}.lef", cell.name) for cell in cells}

    # kit cells, characterised here
    names = sorted(set(NEAREST) | {kit for m in mappings.values() for kit, _ in m.instances})
    corners = load_corners(root / "signoff" / "rosum.limits.toml", list(CORNERS))
    kits, logic = {}, {}
    for corner in corners:
        source = kit_folder() / f"sg13g2_stdcell_{corner.name}.lib"
        library = read_liberty(source)
        netlists = {name: root / "build" / "extracted" / f"{name}.spice" for name in names}
        if not logic:
            logic = {name: kit_logic(library, name, netlists[name], source.name) for name in names}
        try:
            results = characterise([logic[name] for name in names], [corner], netlists,
                                   root / "build" / "char" / "datasheet", jobs, ([DATASHEET[0]], LOADS))
        except CharError as error:
            raise DatasheetError(str(error)) from None
        for name in names:
            kits[(name, corner.name)] = kit_figures(results[(name, corner.name)],
                                                    kit_liberty_curves(library, name, source.name),
                                                    _number(_cell(library, name, source.name), "area",
                                                            f"{source.name}: {name}"))

    # document and plots
    lines = rst.header(out / "datasheet.rst", "rosum cells beside sg13g2_stdcell",
                       f"{GENERATOR} --run \"{run}\"", "rosum datasheet")
    lines += rst.paragraph(
        f"Every rosum cell is set beside sg13g2_xor2_1, sg13g2_xnor2_1, sg13g2_a21oi_1 and sg13g2_mux2_1 and "
        f"beside the kit mapping of its function by Yosys and ABC (blocks/kit_mapping/abc_mapping.v). The "
        f"rosum figures were read from the committed Liberty files, which the characteriser wrote in {run}. "
        f"The kit cells were characterised by the same characteriser in the run of {GENERATOR} that wrote "
        f"this file, on the netlists that signoff extract writes, at the datasheet slew over the 7 loads of "
        f"the kit's grid, at {' and '.join(CORNERS)}. Each mapping was checked against its cell's function "
        f"on every input vector.")
    plots = {}
    for number, cell in enumerate(cells, 1):
        mapping = mappings[MAPPINGS[cell.name]]
        check_mapping(mapping, cell, logic)
        mapped = {corner: mapping_figures(mapping, logic, kits, corner) for corner in CORNERS}
        nearest = {kit: {corner: kits[(kit, corner)].figures for corner in CORNERS} for kit in NEAREST}
        sites, width = widths[cell.name]
        transistors = transistor_count(root / "cells" / f"{cell.name}.cdl", cell.name)
        name = f"{cell.name}.svg"
        plots[name] = (cell.name, ours[cell.name][PLOT_CORNER].curve, mapped[PLOT_CORNER].curve)
        lines += cell_section(number, cell, entries[cell.name].get("description", "cell"), ours[cell.name], sites, width, transistors, mapping, mapped,
                              nearest, name)
    (out / "datasheet").mkdir(parents=True, exist_ok=True)
    (out / "datasheet.rst").write_text("\n".join(lines).rstrip() + "\n")
    for name, (cell, curve, mapped) in plots.items():
        plot(out / "datasheet" / name, cell, curve, mapped)
    return [out / "datasheet.rst"] + [out / "datasheet" / name for name in plots]


def cell_width(path, cell):
    """Sites and width in um of a cell, from SIZE in its LEF abstract."""
    try:
        size = area.lef_size(path, cell)
        if size is None:
            raise DatasheetError(f"{path}: LEF not found")
        return area.sites_of(path, cell, *size), size[0]
    except area.AreaError as error:
        raise DatasheetError(str(error)) from None


def transistor_count(path, cell):
    """Device lines starting with M in the .SUBCKT of cell."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError:
        raise DatasheetError(f"{path}: CDL not found") from None
    count = None
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            count = 0
        elif count is not None and words and words[0].lower() == ".ends":
            return count
        elif count is not None and line[:1] in ("M", "m"):
            count += 1
    raise DatasheetError(f"{path}: no .SUBCKT {cell} closed by .ENDS")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Write doc/datasheet.rst and its plots.")
    parser.add_argument("--root", type=Path, default=Path.cwd(), help="project folder")
    parser.add_argument("--out", type=Path, default=Path("build/doc"), help="folder of the datasheet")
    parser.add_argument("--run", required=True, help="the run that wrote the committed Liberty files")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    try:
        written = build(args.root, args.root / args.out, args.run, max(1, args.jobs))
    except (DatasheetError, CharError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path.relative_to(args.root) if path.is_relative_to(args.root) else path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
