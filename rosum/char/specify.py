# ----------------------------------------------------------------------------
# specify.py   specify delays held to the typical Liberty
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

from . import libread
from .corners import DATASHEET
from .logic import CharError, read_states

MODULE = re.compile(r"^\s*module\s+(\w+)")
PATH = re.compile(r"^\s*(?:if\s*\((?P<condition>.*)\)\s*)?\(\s*(?P<pin>\w+)\s*=>\s*(?P<output>\w+)\s*\)\s*="
                  r"\s*\(\s*(?P<rise>[-+0-9.eE]+)\s*,\s*(?P<fall>[-+0-9.eE]+)\s*\)\s*;\s*$")
LITERAL = re.compile(r"^\s*(\w+)\s*==\s*1'b([01])\s*$")
TOLERANCE = 1e-6


def _condition(text, where):
    def literal(part):
        match = LITERAL.match(part)
        return (match.group(1), int(match.group(2))) if match else None

    states = read_states(text, "||", "&&", literal)
    if states is None:
        raise CharError(f"{where}: cannot read condition {text!r}")
    return frozenset(states)


def specify_paths(text, source):
    """(module, pin, output, states) -> (rise, fall), with states empty for a path without if."""
    paths = {}
    module = None
    inside = False
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{source}: line {number}"
        stripped = line.split("//")[0].strip()
        match = MODULE.match(stripped)
        if match:
            module = match.group(1)
            continue
        if stripped == "specify":
            if module is None:
                raise CharError(f"{where}: specify outside a module")
            inside = True
            continue
        if stripped == "endspecify":
            inside = False
            continue
        if not inside or not stripped:
            continue
        match = PATH.match(stripped)
        if not match:
            raise CharError(f"{where}: cannot read specify line {stripped!r}")
        states = _condition(match.group("condition"), where) if match.group("condition") else frozenset()
        key = (module, match.group("pin"), match.group("output"), states)
        if key in paths:
            raise CharError(f"{where}: a second path {match.group('pin')} => {match.group('output')} "
                            f"under the same condition")
        paths[key] = (float(match.group("rise")), float(match.group("fall")))
    if inside:
        raise CharError(f"{source}: specify block is not closed")
    return paths


def check(verilog_text, library, source="verilog"):
    """Problems found; an empty list means every path equals its timing group at the datasheet point."""
    paths = specify_paths(verilog_text, source)
    problems = []
    expected = set()
    for cell in library.children("cell"):
        name = cell.args[0]
        inputs = {pin.args[0] for pin in cell.children("pin") if pin.attributes.get("direction") == "input"}
        for pin in cell.children("pin"):
            for timing in pin.children("timing"):
                related = timing.attributes.get("related_pin")
                when = timing.attributes.get("when")
                where = f"{name} {related} => {pin.args[0]}" + (f" when {when}" if when else "")
                states = (frozenset(libread.when_states(when, inputs - {related}, where))
                          if when else frozenset())
                key = (name, related, pin.args[0], states)
                expected.add(key)
                tables = {group.kind: group for group in timing.groups}
                if "cell_rise" not in tables or "cell_fall" not in tables:
                    raise CharError(f"{where}: no cell_rise or cell_fall")
                rise = libread.entry(tables["cell_rise"], where, *DATASHEET)
                fall = libread.entry(tables["cell_fall"], where, *DATASHEET)
                if key not in paths:
                    problems.append(f"{where}: no specify path")
                    continue
                verilog = paths[key]
                if abs(verilog[0] - rise) > TOLERANCE or abs(verilog[1] - fall) > TOLERANCE:
                    problems.append(f"{where}: specify gives ({verilog[0]:g}, {verilog[1]:g}), "
                                    f"Liberty ({rise:g}, {fall:g})")
    for key in sorted(set(paths) - expected, key=str):
        module, pin, output, _ = key
        problems.append(f"{module} {pin} => {output}: a specify path with no timing group of its condition")
    return problems


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m rosum.char.specify VERILOG LIBERTY", file=sys.stderr)
        return 2
    verilog, liberty = Path(argv[0]), Path(argv[1])
    try:
        problems = check(verilog.read_text(), libread.read(liberty), str(verilog))
    except (CharError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"FAIL {problem}")
    print(f"specify against {liberty.name}: " + ("FAIL" if problems else "PASS"))
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
