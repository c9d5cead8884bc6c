# ----------------------------------------------------------------------------
# compare.py   two cells of one function side by side
# ----------------------------------------------------------------------------

import argparse
import itertools
import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from . import area, rst
from .char import libread
from .char.corners import DATASHEET
from .char.logic import CharError, Expression

ROOT = Path(__file__).resolve().parent.parent
REPORT_PATH = ROOT / "doc" / "lcafa1_lcafa4.rst"
GENERATOR = "python3 -m rosum.compare"
TITLE = "Design of Low-Cost Approximate CMOS Full Adders"

CELLS = ("rosum_lcafa1_1", "rosum_lcafa4_1")
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
INPUTS = ("A", "B", "C")
OUTPUTS = ("SUM", "COUT")
ARCS = (("A", "SUM"), ("B", "SUM"), ("C", "SUM"), ("C", "COUT"))

# Section III.A of the paper
PAPER_TRANSISTORS = {"rosum_lcafa1_1": 8, "rosum_lcafa4_1": 12}

# ---- kit mapping ------------------------------------------------------------
# SUM = XNOR(XNOR(A, B), C) = A^B^C and COUT is a wire from C. C drives pin B
# of the second XNOR, the faster and lighter of its two pins.

KIT_CELL = "sg13g2_xnor2_1"
KIT_NAME = "Kit mapping"
KIT_FUNCTIONS = {"SUM": "!(!(A^B)^C)", "COUT": "C"}
KIT_PINS = {"A": ("first", "A"), "B": ("first", "B"), "C": ("second", "B")}
KIT_MODULE = "rosum_kit_mapping"
KIT_NETLIST = f"""// two {KIT_CELL} for SUM = A^B^C, COUT wired to C
module {KIT_MODULE} (A, B, C, SUM, COUT);
  input A, B, C;
  output SUM, COUT;
  wire middle;
  {KIT_CELL} first (.A(A), .B(B), .Y(middle));
  {KIT_CELL} second (.A(middle), .B(C), .Y(SUM));
  assign COUT = C;
endmodule
"""
EDGES = {"rise": "^", "fall": "v"}

# ---- figures ----------------------------------------------------------------

ROWS = (
    ("area",        "Area (um2)"),
    ("sites",       "Width (sites)"),
    ("transistors", "Transistors"),
    ("paper",       "Paper's transistors"),
    *((f"delay {pin} {output}", f"Delay {pin} to {output} (ps)") for pin, output in ARCS),
    ("energy",      "Switching energy (fJ)"),
    ("leakage",     "Leakage (pW)"),
    *((f"capacitance {pin}", f"Input capacitance {pin} (fF)") for pin in INPUTS),
)


class CompareError(Exception):
    pass


@dataclass
class Column:
    name: str
    area: float                     # um2
    sites: int
    transistors: int
    paper: int | None
    delays: dict                    # (pin, output) -> ns
    energy: tuple | None            # lowest and highest, fJ
    leakage: float                  # pW
    capacitance: dict               # pin -> fF

    def value(self, key):
        """A figure of ROWS as the report prints it."""
        if key == "area":
            return f"{self.area:.2f}"
        if key in ("sites", "transistors"):
            return str(getattr(self, key))
        if key == "paper":
            return "none" if self.paper is None else str(self.paper)
        if key.startswith("delay "):
            _, pin, output = key.split()
            return f"{self.delays[pin, output] * 1e3:.1f}"
        if key == "energy":
            return "not summed" if self.energy is None else f"{self.energy[0]:.1f} to {self.energy[1]:.1f}"
        if key == "leakage":
            return f"{self.leakage:.0f}"
        return f"{self.capacitance[key.split()[1]]:.1f}"


# ---- Liberty ----------------------------------------------------------------

UNITS = {"time_unit": "1ns", "leakage_power_unit": "1pW", "voltage_unit": "1V"}


def check_units(library, source):
    """Figures are read in ns, pF, pW and pJ, so other units are refused."""
    for name, wanted in UNITS.items():
        if library.attributes.get(name) != wanted:
            raise CompareError(f"{source}: {name} is {library.attributes.get(name)!r}, not {wanted!r}")
    load = library.attributes.get("capacitive_load_unit")
    if not load or [word.lower() for word in load[0]] != ["1", "pf"]:
        raise CompareError(f"{source}: capacitive_load_unit is {load!r}, not (1,pf)")


def read_liberty(path):
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path}: Liberty file not found")
    try:
        library = libread.read(path)
    except CharError as error:
        raise CompareError(str(error)) from None
    check_units(library, path)
    return library


def cell_group(library, cell, source):
    group = library.child("cell", cell)
    if group is None:
        raise CompareError(f"{source}: no cell {cell}")
    return group


def pin_group(cell, pin, source):
    group = cell.child("pin", pin)
    if group is None:
        raise CompareError(f"{source}: {cell.args[0]} has no pin {pin}")
    return group


def number(group, name, where):
    try:
        return float(group.attributes[name])
    except KeyError:
        raise CompareError(f"{where}: no {name}") from None
    except (TypeError, ValueError):
        raise CompareError(f"{where}: {name} {group.attributes[name]!r} is not a number") from None


def table(group, kind, where):
    tables = [child for child in group.groups if child.kind == kind]
    if len(tables) != 1:
        raise CompareError(f"{where}: {len(tables) or 'no'} {kind} tables")
    try:
        return libread.entry(tables[0], f"{where} {kind}", *DATASHEET)
    except CharError as error:
        raise CompareError(str(error)) from None


def related(group):
    return group.attributes.get("related_pin", "").split()


def worst_delay(cell, pin, output, source):
    """The largest cell_rise or cell_fall from pin to output at the datasheet point, in ns."""
    where = f"{source}: {cell.args[0]} {pin} to {output}"
    timings = [timing for timing in pin_group(cell, output, source).children("timing") if pin in related(timing)]
    if not timings:
        raise CompareError(f"{where}: no timing group")
    return max(table(timing, kind, f"{where} when {timing.attributes.get('when', 'always')}")
               for timing in timings for kind in ("cell_rise", "cell_fall"))


def switching_energy(cell, source):
    """Lowest and highest rise_power plus fall_power over the output timing groups, in fJ."""
    energies = []
    for output in OUTPUTS:
        group = pin_group(cell, output, source)
        powers = group.children("internal_power")
        for timing in group.children("timing"):
            pins = related(timing)
            when = timing.attributes.get("when")
            where = f"{source}: {cell.args[0]} {' '.join(pins)} to {output} when {when or 'always'}"
            same = [power for power in powers if related(power) == pins]
            matched = [power for power in same if power.attributes.get("when") == when]

            # one group of the pin serves every state
            if not matched and len(same) == 1:
                matched = same
            if len(matched) != 1:
                raise CompareError(f"{where}: {len(matched) or 'no'} internal_power groups")
            power = matched[0]
            energies.append(1e3 * (table(power, "rise_power", where) + table(power, "fall_power", where)))
    if not energies:
        raise CompareError(f"{source}: {cell.args[0]} has no output timing group")
    return min(energies), max(energies)


def functions(cell, source):
    """The Liberty function of each output."""
    result = {}
    for output in OUTPUTS:
        text = pin_group(cell, output, source).attributes.get("function")
        if not text:
            raise CompareError(f"{source}: {cell.args[0]} pin {output} has no function")
        try:
            result[output] = Expression(text)
        except CharError as error:
            raise CompareError(f"{source}: {cell.args[0]} pin {output}: {error}") from None
    return result


def liberty_figures(path, cells):
    """Delays, energy, leakage, capacitances, area and functions of each cell at one corner."""
    library = read_liberty(path)
    figures = {}
    for name in cells:
        cell = cell_group(library, name, path)
        figures[name] = {
            "area": number(cell, "area", f"{path}: {name}"),
            "delays": {(pin, output): worst_delay(cell, pin, output, path) for pin, output in ARCS},
            "energy": switching_energy(cell, path),
            "leakage": number(cell, "cell_leakage_power", f"{path}: {name}"),
            "capacitance": {pin: 1e3 * number(pin_group(cell, pin, path), "capacitance",
                                              f"{path}: {name} pin {pin}") for pin in INPUTS},
            "functions": functions(cell, path),
        }
    return figures


# ---- LEF and CDL ------------------------------------------------------------

def lef_sites(path, cell):
    try:
        size = area.lef_size(path, cell)
        if size is None:
            raise CompareError(f"{path}: LEF not found")
        return area.sites_of(path, cell, *size)
    except area.AreaError as error:
        raise CompareError(str(error)) from None


def transistor_count(path, cell):
    """Device lines starting with M in the .SUBCKT of cell."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise CompareError(f"{path}: CDL not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CompareError(f"{path}: CDL cannot be read: {error}") from None

    count = None
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            count = 0
        elif count is not None and words and words[0].lower() == ".ends":
            break
        elif count is not None and line[:1] in ("M", "m"):
            count += 1
    else:
        raise CompareError(f"{path}: no .SUBCKT {cell} closed by .ENDS")
    if not count:
        raise CompareError(f"{path}: .SUBCKT {cell} has no transistor")
    return count


# ---- OpenSTA ----------------------------------------------------------------

PATH_HEAD = re.compile(r"^rosum path (\w+) (rise|fall)$")
ARRIVAL = re.compile(r"^\s*(-?[0-9.]+)\s+data arrival time\s*$")


def sta_script(liberty, netlist):
    lines = [f"read_liberty {{{liberty}}}",
             f"read_verilog {{{netlist}}}",
             f"link_design {KIT_MODULE}",
             'puts "rosum units"',
             "report_units",
             f"set_input_transition {DATASHEET[0]} [get_ports {{{' '.join(INPUTS)}}}]",
             f"set_load {DATASHEET[1]} [get_ports SUM]"]
    for pin in INPUTS:
        for edge in EDGES:
            lines += [f'puts "rosum path {pin} {edge}"',
                      f"report_checks -unconstrained -{edge}_from [get_ports {pin}] -to [get_ports SUM] "
                      "-digits 6"]
    return "\n".join(lines) + "\n"


def parse_sta(text, source):
    """Worst delay from each input to SUM in ns, from the output of sta_script."""
    sections = {}
    current = None
    for line in text.splitlines():
        head = PATH_HEAD.match(line.strip())
        if line.strip() == "rosum units":
            current = sections.setdefault("units", [])
        elif head:
            current = sections.setdefault((head.group(1), head.group(2)), [])
        elif current is not None:
            current.append(line)

    # set_load and the delays are in ns and pF only if OpenSTA says so
    units = dict(line.split(None, 1) for line in sections.get("units", []) if len(line.split()) == 2)
    for name, wanted in (("time", "1ns"), ("capacitance", "1pF")):
        if units.get(name) != wanted:
            raise CompareError(f"{source}: OpenSTA reports {name} in {units.get(name)!r}, not {wanted}")

    delays = {}
    for pin in INPUTS:
        for edge, symbol in EDGES.items():
            lines = sections.get((pin, edge))
            if lines is None:
                raise CompareError(f"{source}: OpenSTA printed no path from {pin} {edge}")
            body = "\n".join(lines)
            arrivals = [float(match.group(1)) for match in map(ARRIVAL.match, lines) if match]
            starts = re.search(rf"^\s*\S+\s+\S+\s+([v^]) {pin} \(in\)\s*$", body, re.MULTILINE)
            if ("Startpoint: " + pin not in body or "Endpoint: SUM" not in body or len(arrivals) != 1
                    or not starts or starts.group(1) != symbol):
                raise CompareError(f"{source}: cannot read OpenSTA's path from {pin} {edge} to SUM")
            delays[pin, edge] = arrivals[0]
    return {pin: max(delays[pin, "rise"], delays[pin, "fall"]) for pin in INPUTS}


def sta_delays(liberty):
    """OpenSTA's worst delay from A, B and C to SUM of the kit mapping, in ns."""
    with tempfile.TemporaryDirectory(prefix="rosum_compare_") as folder:
        netlist = Path(folder) / f"{KIT_MODULE}.v"
        script = Path(folder) / "delays.tcl"
        netlist.write_text(KIT_NETLIST)
        script.write_text(sta_script(liberty, netlist))
        try:
            process = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                                     capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=300)
        except FileNotFoundError:
            raise CompareError(f"{liberty}: OpenSTA (sta) is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise CompareError(f"{liberty}: OpenSTA did not finish in 300 s") from None
    output = process.stdout + process.stderr
    errors = [line for line in output.splitlines() if line.startswith("Error")]
    if process.returncode != 0 or errors:
        last = (errors or output.strip().splitlines() or ["no output"])[-1]
        raise CompareError(f"{liberty}: OpenSTA failed with status {process.returncode}: {last}")
    return parse_sta(process.stdout, liberty)


# ---- kit --------------------------------------------------------------------

def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CompareError("PDK_ROOT is not set, so the kit's sg13g2_stdcell cannot be found")
    return Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"


def kit_column(kit, corner, sites, transistors):
    path = kit / "lib" / f"sg13g2_stdcell_{corner}.lib"
    cell = cell_group(read_liberty(path), KIT_CELL, path)
    capacitance = {}
    for pin, (_, kit_pin) in KIT_PINS.items():
        where = f"{path}: {KIT_CELL} pin {kit_pin}"
        capacitance[pin] = 1e3 * number(pin_group(cell, kit_pin, path), "capacitance", where)
    delays = {(pin, "SUM"): delay for pin, delay in sta_delays(path).items()}
    delays["C", "COUT"] = 0.0
    return Column(KIT_NAME, 2 * number(cell, "area", f"{path}: {KIT_CELL}"), sites, transistors, None,
                  delays, None, 2 * number(cell, "cell_leakage_power", f"{path}: {KIT_CELL}"), capacitance)


# ---- gathering --------------------------------------------------------------

def gather(cells, root=ROOT, kit=None):
    """Per corner, a Column for each cell and one for the kit mapping, and each cell's functions."""
    kit = kit or kit_folder()
    layout = {name: (lef_sites(root / "lef" / f"{name}.lef", name),
                     transistor_count(root / "cells" / f"{name}.cdl", name)) for name in cells}
    kit_sites = 2 * lef_sites(kit / "lef" / "sg13g2_stdcell.lef", KIT_CELL)
    kit_transistors = 2 * transistor_count(kit / "cdl" / "sg13g2_stdcell.cdl", KIT_CELL)

    columns = {}
    functions = None
    for corner in CORNERS:
        figures = liberty_figures(root / "lib" / f"rosum_{corner}.lib", cells)
        columns[corner] = [Column(name, figures[name]["area"], *layout[name], PAPER_TRANSISTORS.get(name),
                                  figures[name]["delays"], figures[name]["energy"], figures[name]["leakage"],
                                  figures[name]["capacitance"]) for name in cells]
        columns[corner].append(kit_column(kit, corner, kit_sites, kit_transistors))
        functions = functions or {name: figures[name]["functions"] for name in cells}
    return columns, functions


def differing_vectors(theirs, ours):
    count = 0
    for values in itertools.product((0, 1), repeat=len(INPUTS)):
        state = dict(zip(INPUTS, values))
        if any(theirs[output].value(state) != ours[output].value(state) for output in OUTPUTS):
            count += 1
    return count


# ---- sentences --------------------------------------------------------------

def _ps(value):
    return f"{value * 1e3:.1f} ps"


def _slower(column, arcs):
    return max(column.delays[arc] for arc in arcs)


def ranked(pair, figure, shown):
    """The pair as (better, worse) by the smaller figure, or None when the shown values are equal."""
    values = [figure(column) for column in pair]
    if shown(values[0]) == shown(values[1]):
        return None
    return (pair[0], pair[1]) if values[0] < values[1] else (pair[1], pair[0])


def corner_sentences(corner, pair, kit):
    """Delay, energy and leakage of the pair at one corner, as sentences."""
    sentences = []
    for arcs, label in (([("C", "SUM")], "from C to SUM"),
                        ([("A", "SUM"), ("B", "SUM")], "from A or B to SUM, taking the slower pin")):
        order = ranked(pair, lambda column: _slower(column, arcs), _ps)
        if order is None:
            sentences.append(f"both cells take {_ps(_slower(pair[0], arcs))} {label}.")
        else:
            fast, slow = (_slower(column, arcs) for column in order)
            sentences.append(f"{order[0].name} is the faster {label}, {_ps(fast)} against {_ps(slow)}, "
                             f"by {_ps(slow - fast)}.")

    energy = ranked(pair, lambda column: column.energy[1], lambda value: f"{value:.1f}")
    if energy is None:
        sentences.append(f"Both cells take {pair[0].energy[1]:.1f} fJ on their costliest edge.")
    else:
        sentences.append(f"{energy[0].name} takes less switching energy, {energy[0].energy[1]:.1f} fJ on its "
                         f"costliest edge against {energy[1].energy[1]:.1f} fJ.")
    leakage = ranked(pair, lambda column: column.leakage, lambda value: f"{value:.0f}")
    if leakage is None:
        sentences.append(f"Both cells leak {pair[0].leakage:.0f} pW.")
    else:
        sentences.append(f"{leakage[0].name} leaks less, {leakage[0].leakage:.0f} pW against "
                         f"{leakage[1].leakage:.0f} pW.")

    # the kit mapping from C to SUM
    mapping = kit.delays["C", "SUM"]
    beaten = [column.name for column in pair
              if column.delays["C", "SUM"] < mapping and _ps(column.delays["C", "SUM"]) != _ps(mapping)]
    if len(beaten) == 1:
        who = f"only {beaten[0]} beats"
    else:
        who = "both cells beat" if beaten else "neither cell beats"
    sentences.append(f"The kit mapping takes {_ps(mapping)} from C to SUM, which {who}.")
    return f"At {corner}, " + " ".join(sentences)


def advice(columns):
    """Which cell to pick for a carry path, for area and for energy."""
    pairs = [columns[corner][:2] for corner in CORNERS]
    sentences = []
    for arcs, use in (([("C", "SUM")], "a carry path, where the delay from C to SUM counts"),
                      ([("A", "SUM"), ("B", "SUM")], "a path on which A or B arrives last")):
        orders = [ranked(pair, lambda column: _slower(column, arcs), _ps) for pair in pairs]
        names = {order[0].name if order else None for order in orders}
        if len(names) == 1 and None not in names:
            margins = [_ps(_slower(order[1], arcs) - _slower(order[0], arcs)) for order in orders]
            sentences.append(f"For {use}, {names.pop()} is the choice, because it is the faster there at "
                             f"both corners, by {' and '.join(margins)}.")
        else:
            sentences.append(f"For {use}, neither cell is the faster at both corners, so the corner that "
                             "matters decides.")
    first, second = pairs[0]
    if first.sites != second.sites:
        narrow = min(pairs[0], key=lambda column: column.sites)
        sentences.append(f"Where area counts, {narrow.name} is the choice.")
    orders = [ranked(pair, lambda column: column.energy[1], lambda value: f"{value:.1f}") for pair in pairs]
    names = {order[0].name if order else None for order in orders}
    if len(names) == 1 and None not in names:
        sentences.append(f"Where energy counts, {names.pop()} is the choice, because it takes less switching "
                         "energy at both corners.")
    return " ".join(sentences)


def choice(columns):
    """Paragraphs that set the two cells against each other."""
    first, second = columns[CORNERS[0]][:2]
    if first.sites == second.sites:
        width = f"Both cells are {first.sites} sites wide."
    else:
        narrow, wide = sorted((first, second), key=lambda column: column.sites)
        gap = wide.sites - narrow.sites
        width = (f"{narrow.name} is {narrow.sites} sites wide and {wide.name} {wide.sites}, so "
                 f"{narrow.name} is the narrower by {gap} site{'s' if gap > 1 else ''}.")
    width += f" The kit mapping takes {columns[CORNERS[0]][2].sites} sites."
    paragraphs = [width]
    paragraphs += [corner_sentences(corner, columns[corner][:2], columns[corner][2]) for corner in CORNERS]
    return paragraphs + [advice(columns)]


# ---- report -----------------------------------------------------------------

def command(cells, target, run):
    text = f"{GENERATOR} {' '.join(cells)} --report {target}"
    return text + (f' --run "{run}"' if run else "")


def report(cells, columns, functions, target=REPORT_PATH.relative_to(ROOT).as_posix(), run=None):
    first, second = cells
    title = f"{first} beside {second}"
    lines = rst.header(target, f"{first} beside {second} and the kit", command(cells, target, run), title)

    # cells
    lines += rst.section(1, "Cells")
    kit_functions = {output: Expression(text) for output, text in KIT_FUNCTIONS.items()}
    text = (f"{first} and {second} have the pins A, B, C, SUM and COUT. They are set beside each other and "
            f"beside the kit mapping of the same pins onto two {KIT_CELL}, which computes "
            "SUM = XNOR(XNOR(A, B), C) = A^B^C and takes COUT from C on a wire.")
    for name in cells:
        count = differing_vectors(functions[name], kit_functions)
        if count:
            text += (f" The Liberty functions of {name} differ from the mapping on {count} of the 8 input "
                     "vectors, so its figures belong to another function.")
        else:
            text += f" The Liberty functions of {name} agree with the mapping on all 8 input vectors."
    papers = [name for name in cells if name in PAPER_TRANSISTORS]
    if papers:
        text += (f" The paper's transistor counts are those that \"{TITLE}\" gives in Section III.A, "
                 "for its own circuits.")
    lines += rst.paragraph(text)

    # definitions
    lines += rst.section(2, "Figures")
    slew, load = DATASHEET
    point = f"the datasheet point (input slew {slew * 1e3:g} ps, load {load * 1e3:g} fF)"
    lines += rst.paragraph("Each figure is defined as below. The kit mapping's figures are those of its two "
                        f"{KIT_CELL} added together, except where the table says otherwise.")
    lines += rst.list_table([30, 70], ["Figure", "Definition"], [
        ["Area", "the cell's area in the Liberty, and twice the kit cell's for the mapping"],
        ["Width", "the SIZE width of the LEF abstract over the 0.48 um site"],
        ["Transistors", "the device lines of the CDL schematic"],
        ["Paper's transistors", f"the count of \"{TITLE}\" (Section III.A), none for other cells"],
        ["Delay", f"the largest cell_rise or cell_fall of any timing group from the pin at {point}, "
                  "and for the mapping the worst rising or falling path that OpenSTA reports at the same "
                  "input slew and load, with 0 from C to COUT for the wire"],
        ["Switching energy", f"rise_power plus fall_power at {point} of the internal_power group that "
                             "belongs to each timing group of SUM and COUT, given as the range over those "
                             "groups and not summed for the mapping, whose edges span two cells"],
        ["Leakage", "cell_leakage_power"],
        ["Input capacitance", f"the pin's capacitance, for the mapping that of pins A and B of the first "
                              f"{KIT_CELL} and of pin B of the second, which C drives"],
    ])

    # one table per corner
    source = f"which the characteriser wrote in {run}" if run else "which the characteriser wrote"
    for number, corner in enumerate(CORNERS, 3):
        lines += rst.section(number, f"Figures at {corner}")
        lines += rst.paragraph(
            f"The figures of the two cells at {corner} were read from the committed rosum Liberty of that "
            f"corner, {source}. Width comes from each cell's LEF abstract and the transistor count from its "
            f"CDL schematic. The kit mapping was timed by OpenSTA on the kit's Liberty of the same corner, "
            "from which its other figures were also read.")
        header = ["Figure", *cells, KIT_NAME]
        rows = [[label, *(column.value(key) for column in columns[corner])] for key, label in ROWS]
        lines += rst.list_table([31, 23, 23, 23], header, rows)

    # sentences from the numbers
    lines += rst.section(len(CORNERS) + 3, "Choosing between them")
    for paragraph in choice(columns):
        lines += rst.paragraph(paragraph)
    return "\n".join(lines).rstrip() + "\n"


# ---- command line -----------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR,
                                     description="Two cells of the same pins side by side with the kit mapping.")
    parser.add_argument("cells", nargs="*", metavar="CELL", help=f"two cells, {' and '.join(CELLS)} by default")
    parser.add_argument("--report", type=Path, default=REPORT_PATH, help="report to write")
    parser.add_argument("--run", help="the run that wrote the Liberty files, as the report names it")
    parser.add_argument("--root", type=Path, default=ROOT, help="project folder")
    args = parser.parse_args(argv)
    cells = tuple(args.cells) or CELLS
    if len(cells) != 2:
        parser.error("give two cells or none")

    try:
        columns, functions = gather(cells, args.root.resolve())
        try:
            target = args.report.resolve().relative_to(args.root.resolve())
        except ValueError:
            target = args.report
        text = report(cells, columns, functions, target.as_posix(), args.run)
        args.report.parent.mkdir(parents=True, exist_ok=True)
        args.report.write_text(text)
    except (CompareError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
