# ----------------------------------------------------------------------------
# states.py   every covered side state against its Liberty tables
# ----------------------------------------------------------------------------

import argparse
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import libread
from .corners import DATASHEET, LOADS, SETTLED, SLEW_HIGH, SLEW_LOW, SLEWS, load_corners
from .deck import spiceinit
from .logic import CharError, load_library
from .netlist import check_ports, subckt_ports
from .run import check_log
from .sequence import check_library

GENERATOR = "python3 -m rosum.char.states"
SLEW = SLEWS[-1]                    # ns, the slowest input edge of the grid
RUN_LOADS = (LOADS[0], DATASHEET[1], LOADS[-1])
OTHER_LOAD = LOADS[0]               # pF on every output but the tabled one

# Largest time step at each run load. Against a step of 1 ps on rosum_lcafa1_1
# at the typical corner, 5 ps moved no transition by more than 1.0 %, and 20 ps
# none at 23.4 fF or 300 fF by more than 0.9 %.
STEPS = {LOADS[0]: 5e-12, DATASHEET[1]: 10e-12, LOADS[-1]: 20e-12}
ALLOWANCE_PS = 2.0
ALLOWANCE_SHARE = 0.05
START = 0.2e-9                      # s, start of the input ramp
SETTLE = 40e-9                      # s after the ramp, the latest stop
TOLERANCE = 1e-9


class StatesError(CharError):
    pass


@dataclass(frozen=True)
class Run:
    pin: str
    output: str
    side: tuple                     # (input, 0 or 1) of the other inputs
    output_rising: bool
    input_rising: bool
    load: float                     # pF on the tabled output


# ---- rows ---------------------------------------------------------------------

def covered_groups(cell):
    """Timing groups of the function whose side states number more than one."""
    return [group for group in cell.groups if len(group.states) > 1]


def state_key(side):
    return tuple(sorted(side.items()))


def group_name(group, edge):
    states = "_".join("".join(f"{pin}{value}" for pin, value in sorted(side.items())) for side in group.states)
    return f"{group.output}_{group.pin}_{states}_{edge}".lower()


def runs_of(cell):
    runs = []
    for group in covered_groups(cell):
        for side in group.states:
            for edge in ("rise", "fall"):
                output_rising = edge == "rise"
                input_rising = output_rising if group.sense == "positive_unate" else not output_rising
                for load in RUN_LOADS:
                    run = Run(group.pin, group.output, state_key(side), output_rising, input_rising, load)
                    if run not in runs:
                        runs.append(run)
    return runs


# ---- deck ---------------------------------------------------------------------

def _number(value):
    return f"{value:.6g}"


def _past(net, rising, level):
    return f"v({net}) {'>' if rising else '<'} {_number(level)}"


def deck(cell, ports, runs, header, netlist, vdd):
    length = SLEW * 1e-9 / (SLEW_HIGH - SLEW_LOW)
    end = START + length
    lines = [
        f"* {cell.name}: every covered side state at the slowest input edge",
        f".include {header}",
        f".include {netlist}",
        "",
        f"xdut {' '.join(port.lower() for port in ports)} {cell.name}",
        f"vvdd vdd 0 {_number(vdd)}",
        "vvss vss 0 0",
    ]
    lines += [f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1n 0)" for pin in cell.inputs]
    lines += [f"c{output.lower()} {output.lower()} 0 {_number(OTHER_LOAD * 1e-12)}" for output in cell.outputs]
    lines += ["", ".control"]

    for number, run in enumerate(runs):
        side = dict(run.side)
        lines.append("")
        for pin in cell.inputs:
            if pin == run.pin:
                first, last = (0.0, vdd) if run.input_rising else (vdd, 0.0)
                wave = f"0 {_number(first)} {_number(START)} {_number(first)} {_number(end)} {_number(last)}"
            else:
                level = vdd if side[pin] else 0.0
                wave = f"0 {_number(level)} 1e-09 {_number(level)}"
            lines.append(f"alter @v{pin.lower()}[pwl] = [ {wave} ]")
        for output in cell.outputs:
            load = run.load if output == run.output else OTHER_LOAD
            lines.append(f"alter c{output.lower()} = {_number(load * 1e-12)}")

        out = run.output.lower()
        direction = "rise" if run.output_rising else "fall"
        low, high = SLEW_LOW * vdd, SLEW_HIGH * vdd
        first, second = (low, high) if run.output_rising else (high, low)
        settled = SETTLED * vdd if run.output_rising else (1 - SETTLED) * vdd
        lines += [
            f"stop when time > {_number(end)} when {_past(out, run.output_rising, settled)}",
            f"tran {_number(STEPS[run.load])} {_number(end + SETTLE)} 0 {_number(STEPS[run.load])}",
            f"meas tran delay_{number} trig v({run.pin.lower()}) val={_number(vdd / 2)} "
            f"{'rise' if run.input_rising else 'fall'}=1 targ v({out}) val={_number(vdd / 2)} {direction}=last",
            f"meas tran slew_{number} trig v({out}) val={_number(first)} {direction}=last "
            f"targ v({out}) val={_number(second)} {direction}=last",
            f"let final_{number} = v({out})[length(time) - 1]",
            f"let settled_{number} = final_{number} {'gt' if run.output_rising else 'lt'} {_number(settled)}",
            f'echo "RESULT {number} $&delay_{number} $&slew_{number} $&final_{number} $&settled_{number}"',
            "delete all",
            "destroy all",
        ]
    lines += ["", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def read_results(text, runs, vdd):
    """(delay, transition) in ns of every run, from the RESULT lines that the deck echoes.

    Each line ends with the output's last value and 1 where that value is past
    the settled level, which ngspice decides, because the echo rounds the value.
    """
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "RESULT":
            continue
        try:
            number = int(words[1])
            delay, slew, final, settled = (float(word) for word in words[2:])
        except ValueError:
            raise StatesError(f"cannot read {line.strip()!r}") from None
        if not 0 <= number < len(runs) or number in found:
            raise StatesError(f"unexpected {line.strip()!r}")
        run = runs[number]
        level = SETTLED * vdd if run.output_rising else (1 - SETTLED) * vdd
        if settled != 1:
            raise StatesError(f"{describe(run)}: {run.output} ends at {final:.4g} V, short of {level:.4g} V")
        if delay <= 0 or slew <= 0:
            raise StatesError(f"{describe(run)}: delay {delay:.4g} s and transition {slew:.4g} s")
        found[number] = (delay * 1e9, slew * 1e9)
    missing = [number for number in range(len(runs)) if number not in found]
    if missing:
        raise StatesError(f"{describe(runs[missing[0]])}: no result (see the ngspice log)")
    return {runs[number]: value for number, value in found.items()}


def describe(run):
    side = ", ".join(f"{pin} = {value}" for pin, value in run.side)
    edge = "rising" if run.input_rising else "falling"
    return f"{run.pin} {edge} to {run.output} with {side} at {run.load * 1e3:g} fF"


def simulate(cell, ports, runs, header, netlist, vdd, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "states.sp").write_text(deck(cell, ports, runs, header, netlist, vdd))
    try:
        process = subprocess.run(["ngspice", "-b", "states.sp"], cwd=folder, capture_output=True, text=True,
                                 stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise StatesError("ngspice is not installed") from None
    text = process.stdout + process.stderr
    (folder / "states.log").write_text(text)
    check_log(text, process.returncode, cell.name, folder / "states.log", StatesError)
    return read_results(text, runs, vdd)


# ---- Liberty tables -------------------------------------------------------------

def liberty_tables(top, cell, group, edge, source):
    """(covered states, {load: (delay, transition)}) of every timing group that covers a state of group."""
    found = top.child("cell", cell.name)
    if found is None:
        raise StatesError(f"{source}: no cell {cell.name}")
    pin = found.child("pin", group.output)
    if pin is None:
        raise StatesError(f"{source}: {cell.name} has no pin {group.output}")
    others = [name for name in cell.inputs if name != group.pin]
    every = {frozenset(zip(others, bits)) for bits in _bits(len(others))}
    wanted = {frozenset(side.items()) for side in group.states}
    kinds = ("cell_rise", "rise_transition") if edge == "rise" else ("cell_fall", "fall_transition")

    tables = []
    for timing in pin.children("timing"):
        if timing.attributes.get("related_pin") != group.pin:
            continue
        where = f"{source}: {cell.name} {group.pin} to {group.output}"
        when = timing.attributes.get("when")
        covered = libread.when_states(when, others, where) if when else every
        if not covered & wanted:
            continue
        if timing.attributes.get("timing_sense") != group.sense:
            raise StatesError(f"{where}: timing_sense {timing.attributes.get('timing_sense')} where the "
                              f"function gives {group.sense}")
        entries = {}
        for load in RUN_LOADS:
            values = []
            for kind in kinds:
                table = timing.children(kind)
                if len(table) != 1:
                    raise StatesError(f"{where}: {len(table)} {kind} tables")
                values.append(libread.entry(table[0], f"{where} {kind}", SLEW, load))
            entries[load] = tuple(values)
        tables.append((covered, entries))
    uncovered = wanted - set().union(*(covered for covered, _ in tables))
    if uncovered:
        state = ", ".join(f"{pin} = {value}" for pin, value in sorted(next(iter(uncovered))))
        raise StatesError(f"{source}: no timing group of {cell.name} {group.pin} to {group.output} covers {state}")
    return tables


def _bits(count):
    return [tuple((code >> (count - 1 - k)) & 1 for k in range(count)) for code in range(2 ** count)]


# ---- figures --------------------------------------------------------------------

def allowance(first, second):
    """5 % of the smaller of two figures, or 2 ps where that is more."""
    return max(ALLOWANCE_PS * 1e-3, ALLOWANCE_SHARE * min(first, second))


def judge(tables, simulated, where):
    """Worst (delay, transition) figure, each as its error over the allowance.

    tables: (covered states, {load: (delay, transition)}) of each Liberty group.
    simulated: {(state, load): (delay, transition)}, state a frozenset of (input, value).
    A delay table is held to the slowest covered state at each load, and a transition
    table to the transition of any covered state whose delay is within the allowance of it.
    """
    worst_delay = worst_transition = 0.0
    for covered, entries in tables:
        for load, (delay, transition) in entries.items():
            try:
                runs = {state: simulated[(state, load)] for state in covered}
            except KeyError as error:
                state = ", ".join(f"{pin} = {value}" for pin, value in sorted(error.args[0][0]))
                raise StatesError(f"{where}: a when covers {state}, which was not simulated") from None
            slowest = max(value[0] for value in runs.values())
            worst_delay = max(worst_delay, abs(delay - slowest) / allowance(delay, slowest))
            candidates = [value[1] for value in runs.values()
                          if slowest - value[0] <= allowance(value[0], slowest)]
            worst_transition = max(worst_transition, min(abs(transition - value) / allowance(transition, value)
                                                         for value in candidates))
    return worst_delay, worst_transition


def figures(top, cell, results, source):
    lines = []
    for group in covered_groups(cell):
        for edge in ("rise", "fall"):
            simulated = {(frozenset(run.side), run.load): value for run, value in results.items()
                         if run.pin == group.pin and run.output == group.output
                         and run.output_rising == (edge == "rise")}
            tables = liberty_tables(top, cell, group, edge, source)
            where = f"{source}: {cell.name} {group.pin} to {group.output} {edge}"
            delay, transition = judge(tables, simulated, where)
            name = group_name(group, edge)
            lines += [f"{name}_delay = {delay:.4f}", f"{name}_transition = {transition:.4f}"]
    return lines


# ---- command --------------------------------------------------------------------

def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise StatesError(f"{name} is not set (run as a sign-off command bench)")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR,
                                     description="Simulate every side state that a multi-state when covers at the "
                                                 "slowest input edge, and hold the Liberty tables to it.")
    parser.add_argument("cell")
    parser.add_argument("--lib", default="lib/rosum_{corner}.lib", help="Liberty file, {corner} for the corner")
    parser.add_argument("--root", type=Path, default=Path.cwd(), help="project folder")
    parser.add_argument("--library", type=Path, help="cell library (default cells/library.toml)")
    args = parser.parse_args(argv)

    try:
        corner_name = _environment("SIGNOFF_CORNER")
        header = Path(_environment("SIGNOFF_HEADER"))
        netlist = Path(_environment("SIGNOFF_NETLIST"))
        folder = Path(_environment("SIGNOFF_DIR"))
        corner = load_corners(args.root / "signoff" / "rosum.limits.toml", [corner_name])[0]
        vdd = float(_environment("SIGNOFF_VDD"))
        if abs(vdd - corner.vdd) > TOLERANCE:
            raise StatesError(f"SIGNOFF_VDD is {vdd:g}, corner {corner.name} has {corner.vdd:g}")

        cell = load_library(args.library or args.root / "cells" / "library.toml", [args.cell])[0]
        if not covered_groups(cell):
            raise StatesError(f"{cell.name}: no timing group covers more than one side state")
        path = args.root / args.lib.format(corner=corner.name)
        top = libread.read(path)
        check_library(top, corner, path.name)

        ports = subckt_ports(netlist, cell.name)
        check_ports(netlist, cell.name, ports, cell.ports)
        results = simulate(cell, ports, runs_of(cell), header, netlist, vdd, folder)
        lines = figures(top, cell, results, path.name)
    except (CharError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
