# ----------------------------------------------------------------------------
# second.py   characteriser against the kit Liberty on kit cells
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from . import libread
from .characterise import characterise
from .corners import DATASHEET, load_corners
from .logic import CharError, cell_logic, when_text

KIT_CELLS = {
    "sg13g2_inv_1": (["A"], {"Y": "!A"}, "A Y VDD VSS"),
    "sg13g2_xor2_1": (["A", "B"], {"X": "A ^ B"}, "A B X VDD VSS"),
}
CORNER = "typ_1p20V_25C"

# Each delay is held within DELAY_LIMIT of the kit's. The rise over fall ratio is held
# more tightly, because the rise and fall of sg13g2_inv_1 differ by only 8 % in the kit.
DELAY_LIMIT = 0.15
RATIO_LIMIT = 0.10


@dataclass
class Row:
    cell: str
    pin: str
    output: str
    states: list                    # side states of the arc
    rise: float                     # ns, ours
    fall: float
    kit_rise: float = None
    kit_fall: float = None

    @property
    def label(self):
        when = when_text(self.states)
        return f"{self.cell} {self.pin}->{self.output}" + (f" when {when}" if when else "")


# ---- kit Liberty ------------------------------------------------------------

def kit_delays(library, rows, source):
    for row in rows:
        cell = library.child("cell", row.cell)
        pin = cell.child("pin", row.output) if cell else None
        if pin is None:
            raise CharError(f"{source}: no pin {row.output} of {row.cell}")
        inputs = set(KIT_CELLS[row.cell][0]) - {row.pin}
        wanted = {frozenset(state.items()) for state in row.states if state}
        found = None
        for timing in pin.children("timing"):
            if timing.attributes.get("related_pin") != row.pin:
                continue
            when = timing.attributes.get("when")
            states = libread.when_states(when, inputs, f"{source}: {row.cell}") if when else set()
            if states == wanted:
                found = timing
                break
        if found is None:
            raise CharError(f"{source}: no timing group of {row.label}")
        where = f"{source}: {row.label}"
        tables = {group.kind: group for group in found.groups}
        if "cell_rise" not in tables or "cell_fall" not in tables:
            raise CharError(f"{where}: no cell_rise or cell_fall")
        row.kit_rise = libread.entry(tables["cell_rise"], where, *DATASHEET)
        row.kit_fall = libread.entry(tables["cell_fall"], where, *DATASHEET)
    return rows


# ---- comparison -------------------------------------------------------------

def compare(rows):
    problems = []
    for row in rows:
        if row.kit_rise is None or row.kit_fall is None:
            problems.append(f"{row.label}: no kit delay")
            continue
        for edge, ours, kit in (("rise", row.rise, row.kit_rise), ("fall", row.fall, row.kit_fall)):
            if not (ours > 0 and kit > 0):
                problems.append(f"{row.label}: {edge} delay {ours:.4g} ns against {kit:.4g} ns is not positive")
            elif abs(ours / kit - 1) > DELAY_LIMIT:
                problems.append(f"{row.label}: {edge} delay {ours * 1e3:.1f} ps is {100 * (ours / kit - 1):+.1f} % "
                                f"from the kit's {kit * 1e3:.1f} ps, past {100 * DELAY_LIMIT:.0f} %")
        if row.rise > 0 and row.fall > 0 and row.kit_rise > 0 and row.kit_fall > 0:
            ratio = (row.rise / row.fall) / (row.kit_rise / row.kit_fall)
            if abs(ratio - 1) > RATIO_LIMIT:
                problems.append(f"{row.label}: rise over fall is {row.rise / row.fall:.3f}, the kit's "
                                f"{row.kit_rise / row.kit_fall:.3f}, {100 * (ratio - 1):+.1f} % apart, "
                                f"past {100 * RATIO_LIMIT:.0f} %")
    return problems


# ---- run --------------------------------------------------------------------

def simulate(root, jobs):
    corners = load_corners(root / "signoff" / "rosum.limits.toml", [CORNER])
    cells = [cell_logic(name, inputs, outputs, ports.split())
             for name, (inputs, outputs, ports) in KIT_CELLS.items()]
    netlists = {cell.name: root / "build" / "extracted" / f"{cell.name}.spice" for cell in cells}
    grid = ([DATASHEET[0]], [DATASHEET[1]])
    results = characterise(cells, corners, netlists, root / "build" / "char" / "second", jobs, grid)
    rows = []
    for (name, _), result in sorted(results.items()):
        for arc in result.arcs:
            rows.append(Row(name, arc.pin, arc.output, arc.states,
                            arc.tables["rise"]["delay"][0][0], arc.tables["fall"]["delay"][0][0]))
    transients = sum(result.transients for result in results.values())
    return rows, transients


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rosum.char.second",
                                     description="Compare the characteriser with the kit Liberty.")
    parser.add_argument("--root", type=Path, default=Path.cwd(), help="project folder")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)

    kit = os.environ.get("PDK_ROOT", "")
    source = Path(kit) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / f"sg13g2_stdcell_{CORNER}.lib"
    try:
        rows, transients = simulate(args.root, max(1, args.jobs))
        kit_delays(libread.read(source), rows, source.name)
    except (CharError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"delay at {DATASHEET[0] * 1e3:g} ps and {DATASHEET[1] * 1e3:g} fF, {CORNER}, "
          f"{transients} transients; ours against {source.name}")
    for row in rows:
        print(f"  {row.label:32s} rise {row.rise * 1e3:6.1f} ps ({row.kit_rise * 1e3:6.1f})"
              f"  fall {row.fall * 1e3:6.1f} ps ({row.kit_fall * 1e3:6.1f})")
    problems = compare(rows)

    # each arc, swapped or scaled by 2, must fail the same limits
    for row in rows:
        for fault, planted in (("rise and fall swapped", replace(row, rise=row.fall, fall=row.rise)),
                               ("delays doubled", replace(row, rise=2 * row.rise, fall=2 * row.fall)),
                               ("delays halved", replace(row, rise=row.rise / 2, fall=row.fall / 2))):
            if not compare([planted]):
                problems.append(f"{row.label}: with {fault} it would still pass")
    for problem in problems:
        print(f"FAIL {problem}")
    print("second simulation: " + ("FAIL" if problems else "PASS"))
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
