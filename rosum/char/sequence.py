# ----------------------------------------------------------------------------
# sequence.py   vector-sequence energy against the Liberty sum
# ----------------------------------------------------------------------------

import argparse
import bisect
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .. import library
from . import libread
from .corners import DATASHEET, SETTLED, load_corners
from .deck import MAX_STEPS, START, SUPPLY, Point, header, ramp, spiceinit
from .logic import CharError, cell_logic, load_library, state_text
from .measure import read_wave
from .netlist import check_ports, subckt_ports
from .run import PROBE_STEP, check_log

CORNER = "typ_1p20V_25C"
SPACING = 2e-9                      # s from one input edge to the next
LIMIT = 0.10                        # Liberty sum against ngspice, either way
TOLERANCE = 1e-9
WAVE = "sequence.txt"

UNITS = {
    "time_unit":          "1ns",
    "voltage_unit":       "1v",
    "leakage_power_unit": "1pw",
}
ENERGY = 1e-12                      # J of one Liberty energy unit, 1 V times 1 pF
LEAKAGE = 1e-12                     # W of one leakage unit
TWO_D = ["input_transition_time", "total_output_net_capacitance"]
ONE_D = ["input_transition_time"]


@dataclass
class Event:
    pin: str
    rising: bool
    before: dict                    # input state before the edge
    outputs: list                   # (output, rising) of every output that switches
    start: float = 0.0              # s, start of the input ramp
    terms: list = field(default_factory=list)           # (label, J) booked from the Liberty

    @property
    def side(self):
        return {name: value for name, value in self.before.items() if name != self.pin}

    @property
    def after(self):
        return {**self.before, self.pin: int(self.rising)}

    @property
    def label(self):
        edge = "rise" if self.rising else "fall"
        side = state_text(self.side)
        return f"{self.pin} {edge}" + (f" when {side}" if side else "")

    @property
    def switched(self):
        if not self.outputs:
            return "none"
        return " ".join(f"{name} {'rise' if rising else 'fall'}" for name, rising in self.outputs)

    @property
    def booked(self):
        return sum(energy for _, energy in self.terms)


# ---- sequence ---------------------------------------------------------------

def edge_circuit(count):
    """Codes of a closed walk from zero over every single-bit edge of the count-bit cube, once each way.

    Hierholzer's method, lowest bit first. Every code has count edges in and count edges out,
    so the walk ends at zero after count * 2 ** count edges. The first input is the lowest bit.
    """
    unused = [list(range(count)) for _ in range(2 ** count)]
    stack = [0]
    codes = []
    while stack:
        code = stack[-1]
        if unused[code]:
            stack.append(code ^ (1 << unused[code].pop(0)))
        else:
            codes.append(stack.pop())
    return codes[::-1]


def walk(cell):
    if not cell.inputs:
        raise CharError(f"{cell.name}: no inputs to walk")
    codes = edge_circuit(len(cell.inputs))
    events = []
    for number, (old, new) in enumerate(zip(codes, codes[1:])):
        bit = (old ^ new).bit_length() - 1
        pin = cell.inputs[bit]
        before = {name: (old >> k) & 1 for k, name in enumerate(cell.inputs)}
        rising = bool((new >> bit) & 1)
        event = Event(pin, rising, before, [], START + number * SPACING)
        event.outputs = [(name, rising if sense == "positive_unate" else not rising)
                         for name, sense in cell.switching(pin, event.side)]
        events.append(event)
    return events


def summary(events):
    counts = {}
    for event in events:
        counts[len(event.outputs)] = counts.get(len(event.outputs), 0) + 1
    words = {0: "switch no output", 1: "switch one output"}
    return ", ".join(f"{counts[size]} {words.get(size, f'switch {size} outputs at once')}"
                     for size in sorted(counts))


# ---- Liberty ----------------------------------------------------------------

def check_library(top, corner, source):
    for name, expected in UNITS.items():
        value = top.attributes.get(name)
        if not isinstance(value, str) or value.lower() != expected:
            raise CharError(f"{source}: {name} is {value!r}, expected {expected!r}")
    load_unit = top.attributes.get("capacitive_load_unit")
    if not isinstance(load_unit, list) or [[word.lower() for word in args] for args in load_unit] != [["1", "pf"]]:
        raise CharError(f"{source}: capacitive_load_unit is {load_unit!r}, expected (1,pf)")
    for name, value in (("nom_voltage", corner.vdd), ("nom_temperature", corner.temp)):
        try:
            found = float(top.attributes[name])
        except (KeyError, TypeError, ValueError):
            raise CharError(f"{source}: no {name}") from None
        if abs(found - value) > 1e-6:
            raise CharError(f"{source}: {name} is {found:g}, corner {corner.name} has {value:g}")


def cell_function(root, name, group, source):
    """The cell's logic from cells/library.toml where it is listed, else from the Liberty pins."""
    pins = group.children("pin")
    inputs = [pin.args[0] for pin in pins if pin.attributes.get("direction") == "input"]
    outputs = {pin.args[0]: pin.attributes.get("function") for pin in pins
               if pin.attributes.get("direction") == "output"}
    if not inputs or not outputs:
        raise CharError(f"{source}: {name} has no input or no output pin")
    missing = [output for output, function in outputs.items() if not function]
    if missing:
        raise CharError(f"{source}: {name} pin {missing[0]} has no function")
    try:
        theirs = cell_logic(name, inputs, outputs, [*inputs, *outputs, "VDD", "VSS"])
    except CharError as error:
        raise CharError(f"{source}: {name}: {error}") from None

    path = root / "cells" / "library.toml"
    try:
        entries = library.entries(path)
    except library.LibraryError as error:
        raise CharError(str(error)) from None
    if name not in entries:
        return theirs
    cell = load_library(path, [name])[0]
    if sorted(cell.inputs) != sorted(inputs) or sorted(cell.outputs) != sorted(outputs):
        raise CharError(f"{source}: {name} has pins {' '.join(inputs + list(outputs))}, {path} gives "
                        f"{' '.join(cell.inputs + list(cell.outputs))}")
    for state in cell.states():
        for output, function in cell.outputs.items():
            if function.value(state) != theirs.outputs[output].value(state):
                raise CharError(f"{source}: {name} {output} differs from {path} in state {state_text(state)}")
    return cell


def _covers(group, inputs, side, where):
    when = group.attributes.get("when")
    if when is None:
        return True
    return frozenset(side.items()) in libread.when_states(when, set(inputs), where)


def _variables(top, group, where):
    template = top.child("power_lut_template", group.args[0]) if group.args else None
    if template is None:
        raise CharError(f"{where}: no power_lut_template {' '.join(group.args)!r}")
    variables = []
    for number in (1, 2, 3):
        value = template.attributes.get(f"variable_{number}")
        if value is not None:
            variables.append(value)
    return variables


def _share(index, value, where, name):
    """Lower position in index and the share of the way to the next point."""
    if any(later <= earlier for earlier, later in zip(index, index[1:])):
        raise CharError(f"{where}: {name} index does not rise")
    if value < index[0] - TOLERANCE or value > index[-1] + TOLERANCE:
        raise CharError(f"{where}: {name} {value:g} is outside the index {index[0]:g} to {index[-1]:g}")
    if len(index) == 1:
        return 0, 0.0
    position = min(max(bisect.bisect_right(index, value) - 1, 0), len(index) - 2)
    share = (value - index[position]) / (index[position + 1] - index[position])
    return position, min(max(share, 0.0), 1.0)


def lookup(top, group, where, slew, load=None):
    """Energy of one rise_power or fall_power table, interpolated at slew and load."""
    variables = _variables(top, group, where)
    if load is None:
        if variables != ONE_D:
            raise CharError(f"{where}: template variables {variables}, expected {ONE_D}")
        try:
            index = libread.numbers(group.attributes["index_1"][0][0], where)
            values = libread.numbers(group.attributes["values"][0][0], where)
        except (KeyError, IndexError):
            raise CharError(f"{where}: table without index_1 or values") from None
        if len(values) != len(index) or len(group.attributes["values"][0]) != 1:
            raise CharError(f"{where}: values do not fill the index of {len(index)}")
        row, share = _share(index, slew, where, "slew")
        following = min(row + 1, len(index) - 1)
        return (1 - share) * values[row] + share * values[following]

    if variables != TWO_D:
        raise CharError(f"{where}: template variables {variables}, expected {TWO_D}")
    slews, loads, rows = libread.table(group, where)
    row, down = _share(slews, slew, where, "slew")
    column, across = _share(loads, load, where, "load")
    below, right = min(row + 1, len(slews) - 1), min(column + 1, len(loads) - 1)
    return ((1 - down) * ((1 - across) * rows[row][column] + across * rows[row][right])
            + down * ((1 - across) * rows[below][column] + across * rows[below][right]))


def _power(top, groups, inputs, side, kind, where, slew, load=None):
    """The one group of groups whose when covers side, read at slew and load; None where none does."""
    found = [group for group in groups if _covers(group, inputs, side, where)]
    if not found:
        return None
    if len(found) > 1:
        raise CharError(f"{where}: {len(found)} internal_power groups cover {state_text(side) or 'the edge'}")
    tables = found[0].children(kind)
    if len(tables) != 1:
        raise CharError(f"{where}: internal_power has {len(tables)} {kind} tables, expected 1")
    return lookup(top, tables[0], where, slew, load) * ENERGY


def book(top, group, cell, events, slew, loads, vdd, source):
    """Each event's terms from the Liberty, in J: arcs that switch, rising loads and input-pin groups."""
    for event in events:
        inputs = [name for name in cell.inputs if name != event.pin]
        where = f"{source}: {cell.name} {event.label}"

        # output arcs
        for output, rising in event.outputs:
            pin = group.child("pin", output)
            arcs = [power for power in (pin.children("internal_power") if pin else [])
                    if power.attributes.get("related_pin") == event.pin]
            kind = "rise_power" if rising else "fall_power"
            energy = _power(top, arcs, inputs, event.side, kind, f"{where} to {output}", slew, loads[output])
            if energy is None:
                raise CharError(f"{where}: no internal_power of {event.pin} to {output} covers the edge")
            event.terms.append((f"{event.pin}->{output} {kind}", energy))
            if rising:
                event.terms.append((f"{output} load C*VDD^2", loads[output] * 1e-12 * vdd * vdd))

        # input pin
        pin = group.child("pin", event.pin)
        kind = "rise_power" if event.rising else "fall_power"
        energy = _power(top, pin.children("internal_power") if pin else [], inputs, event.side, kind,
                        f"{where} input", slew)
        if energy is not None:
            event.terms.append((f"{event.pin} input {kind}", energy))
        elif not event.outputs:
            raise CharError(f"{where}: switches no output and no input-pin internal_power covers it")
    return events


def leakage(top, group, cell, events, stop, source):
    """Leakage energy in J over the run, from each state's leakage_power or else cell_leakage_power."""
    by_state = {}
    for power in group.children("leakage_power"):
        where = f"{source}: {cell.name} leakage_power"
        when = power.attributes.get("when")
        try:
            value = float(power.attributes["value"])
        except (KeyError, TypeError, ValueError):
            raise CharError(f"{where}: no value") from None
        states = libread.when_states(when, set(cell.inputs), where) if when else [None]
        for state in states:
            if state in by_state:
                raise CharError(f"{where}: state {when} is given twice")
            by_state[state] = value
    default = group.attributes.get("cell_leakage_power")

    def power(state):
        key = frozenset(state.items())
        if key in by_state:
            return by_state[key]
        if None in by_state:
            return by_state[None]
        if default is None:
            raise CharError(f"{source}: {cell.name} has no leakage for {state_text(state)} "
                            f"and no cell_leakage_power")
        try:
            return float(default)
        except ValueError:
            raise CharError(f"{source}: {cell.name} cell_leakage_power {default!r} is not a number") from None

    # each state holds from the start of the ramp that enters it to the next
    starts = [0.0] + [event.start for event in events] + [stop]
    states = [events[0].before] + [event.after for event in events]
    return sum(power(state) * LEAKAGE * (end - begin)
               for state, begin, end in zip(states, starts, starts[1:]))


# ---- ngspice ----------------------------------------------------------------

def _number(value):
    return f"{value:.9g}"


def sequence_deck(title, cell, ports, netlist, corner, events, slew, loads, stop):
    vdd = corner.vdd
    lines = header(title, cell, ports, netlist, corner)
    for pin in cell.inputs:
        pairs = [(0.0, vdd * events[0].before[pin])]
        for event in events:
            if event.pin == pin:
                ramp_pairs, _ = ramp(Point(event.rising, None, slew, 0.0, PROBE_STEP, 0.0), vdd)
                pairs += [(event.start - START + time, value) for time, value in ramp_pairs[1:]]
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl(")
        for first in range(0, len(pairs), 6):
            row = pairs[first:first + 6]
            lines.append("+ " + " ".join(f"{_number(time)} {_number(value)}" for time, value in row))
        lines.append("+ )")
    for output in cell.outputs:
        lines.append(f"c{output.lower()} {output.lower()} 0 {_number(loads[output] * 1e-12)}")

    lines += [
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        f"stop after {MAX_STEPS * len(events)}",
        f"tran {_number(PROBE_STEP)} {_number(stop)} 0 {_number(PROBE_STEP)}",
        f"wrdata {WAVE} {' '.join(columns(cell))}",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def columns(cell):
    return [*(f"v({name.lower()})" for name in [*cell.inputs, *cell.outputs]), f"i({SUPPLY})"]


def simulate(cell, ports, netlist, corner, events, slew, loads, stop, folder):
    """The waveform of the whole sequence in one ngspice run."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / WAVE).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    deck = sequence_deck(f"{cell.name} {corner.name} vector sequence", cell, ports, netlist.resolve(),
                         corner, events, slew, loads, stop)
    (folder / "deck.sp").write_text(deck)
    log = folder / "ngspice.log"
    with open(log, "w") as stream:
        try:
            process = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=stream,
                                     stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        except FileNotFoundError:
            raise CharError("ngspice is not installed") from None
    text = log.read_text(errors="replace")
    check_log(text, process.returncode, cell.name, log)
    return read_wave(folder / WAVE, columns(cell))


def _value(wave, name, time):
    times = wave["time"]
    return wave[name][max(bisect.bisect_right(times, time) - 1, 0)]


def check_wave(wave, cell, events, stop, vdd):
    """Every output at its logic level before each edge and at the end; the run not cut short."""
    if wave["time"][-1] < stop * (1 - TOLERANCE):
        raise CharError(f"{cell.name}: ngspice stopped at {wave['time'][-1]:.4g} s of {stop:.4g} s "
                        f"(step limit)")
    checks = [(0.0, events[0].before, "at the start")]
    checks += [(later.start, event.after, f"after {event.label}") for event, later in zip(events, events[1:])]
    checks.append((stop, events[-1].after, "at the end"))
    for time, state, where in checks:
        for output, function in cell.outputs.items():
            value = _value(wave, f"v({output.lower()})", time)
            high = function.value(state)
            if (high and value < SETTLED * vdd) or (not high and value > (1 - SETTLED) * vdd):
                raise CharError(f"{cell.name}: {output} is {value:.4g} V {where} ({time * 1e9:.3f} ns), "
                                f"not settled {'high' if high else 'low'}")


def slot_energies(wave, events, vdd):
    """Supply energy from each input edge to the next, the first slot taking the run's start."""
    times = wave["time"]
    current = wave[f"i({SUPPLY})"]
    totals = [0.0]
    for k in range(1, len(times)):
        totals.append(totals[-1] - 0.5 * (current[k] + current[k - 1]) * (times[k] - times[k - 1]))
    bounds = [0] + [bisect.bisect_left(times, event.start) for event in events[1:]] + [len(times) - 1]
    return [vdd * (totals[end] - totals[begin]) for begin, end in zip(bounds, bounds[1:])]


# ---- comparison -------------------------------------------------------------

def compare(simulated, booked, limit=LIMIT):
    """Problems; none when the Liberty sum lies within limit of the ngspice energy."""
    if not simulated > 0:
        return [f"ngspice energy {simulated:.4g} J is not positive"]
    if not booked > 0:
        return [f"Liberty sum {booked:.4g} J is not positive"]
    difference = booked / simulated - 1
    if abs(difference) > limit:
        return [f"Liberty sum is {100 * difference:+.2f} % from ngspice, past {100 * limit:.0f} %"]
    return []


def report(cell, corner, events, slew, loads, slots, leak, stop):
    simulated = sum(slots)
    booked = sum(event.booked for event in events) + leak
    load_energy = sum(energy for event in events for label, energy in event.terms if "load" in label)
    internal = booked - leak - load_energy
    print(f"{cell.name} {corner.name}: {len(events)} input edges {SPACING * 1e9:g} ns apart, "
          f"input slew {slew * 1e3:g} ps, {', '.join(f'{name} {loads[name] * 1e3:g} fF' for name in cell.outputs)}")
    print(f"  {'edge':>4}  {'ns':>6}  {'input edge':24s} {'outputs':18s} {'ngspice fJ':>10} {'Liberty fJ':>10}"
          f"  Liberty terms")
    for number, (event, slot) in enumerate(zip(events, slots), 1):
        terms = ", ".join(f"{label} {energy * 1e15:.4g}" for label, energy in event.terms)
        print(f"  {number:4d}  {event.start * 1e9:6.3f}  {event.label:24s} {event.switched:18s} "
              f"{slot * 1e15:10.4f} {event.booked * 1e15:10.4f}  {terms}")
    print(f"events: {summary(events)}")
    print(f"ngspice  {simulated * 1e15:10.4f} fJ  supply energy over {stop * 1e9:g} ns")
    print(f"Liberty  {booked * 1e15:10.4f} fJ  internal {internal * 1e15:.4f}, loads {load_energy * 1e15:.4f}, "
          f"leakage {leak * 1e15:.4g}")
    print(f"internal {(simulated - load_energy - leak) * 1e15:10.4f} fJ  ngspice less loads and Liberty leakage, "
          f"against {internal * 1e15:.4f} fJ booked")
    print(f"ratio Liberty/ngspice {booked / simulated:.4f}" if simulated else "ratio: ngspice energy is zero")
    return simulated, booked


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rosum.char.sequence",
                                     description="Compare one cell's ngspice energy over a vector sequence "
                                                 "with the sum booked from its Liberty.")
    parser.add_argument("cell")
    parser.add_argument("--lib", type=Path, required=True, help="Liberty file of the corner")
    parser.add_argument("--netlist", type=Path, required=True, help="SPICE netlist holding the cell")
    parser.add_argument("--corner", default=CORNER, help=f"corner name (default {CORNER})")
    parser.add_argument("--root", type=Path, default=Path.cwd(), help="project folder")
    parser.add_argument("--work", type=Path, help="run folder (default build/char/sequence/CELL_CORNER)")
    args = parser.parse_args(argv)

    slew, load = DATASHEET
    source = args.lib.name
    try:
        corner = load_corners(args.root / "signoff" / "rosum.limits.toml", [args.corner])[0]
        top = libread.read(args.lib)
        check_library(top, corner, source)
        group = top.child("cell", args.cell)
        if group is None:
            raise CharError(f"{source}: no cell {args.cell}")
        cell = cell_function(args.root, args.cell, group, source)
        loads = {output: load for output in cell.outputs}
        events = walk(cell)
        stop = len(events) * SPACING
        book(top, group, cell, events, slew, loads, corner.vdd, source)
        leak = leakage(top, group, cell, events, stop, source)

        ports = subckt_ports(args.netlist, cell.name)
        check_ports(args.netlist, cell.name, ports, cell.ports)
        folder = args.work or args.root / "build" / "char" / "sequence" / f"{cell.name}_{corner.name}"
        wave = simulate(cell, ports, args.netlist, corner, events, slew, loads, stop, folder)
        check_wave(wave, cell, events, stop, corner.vdd)
        slots = slot_energies(wave, events, corner.vdd)
    except (CharError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    simulated, booked = report(cell, corner, events, slew, loads, slots, leak, stop)
    problems = compare(simulated, booked)
    for problem in problems:
        print(f"FAIL {problem}")
    print("sequence energy: " + ("FAIL" if problems else "PASS"))
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
