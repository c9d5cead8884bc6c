# ----------------------------------------------------------------------------
# simulate.py   Verilog models against the error enumerator
# ----------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

from . import metrics

# library cell of each enumerated adder
CELLS = {f"rosum_{name.lower()}_1": name for name in metrics.ADDERS}
LINE = re.compile(r"^VEC (\d) (\S) (\S)$")


class SimulationError(Exception):
    pass


def testbench(module):
    return "\n".join([
        "`timescale 1ns / 1ps",
        "module bench;",
        "    reg A, B, C;",
        "    wire SUM, COUT;",
        "    integer k;",
        f"    {module} dut (.A(A), .B(B), .C(C), .SUM(SUM), .COUT(COUT));",
        "    initial begin",
        "        for (k = 0; k < 8; k = k + 1) begin",
        "            {C, B, A} = k[2:0];",
        "            #10 $display(\"VEC %0d %b %b\", k, SUM, COUT);",
        "        end",
        "        $finish;",
        "    end",
        "endmodule",
        "",
    ])


def outputs(verilog, module, folder):
    """(Sum, Cout) of the module for C B A = 000 to 111, simulated by Icarus with its specify delays."""
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / f"{module}_bench.v"
    bench.write_text(testbench(module))
    program = folder / f"{module}.vvp"
    try:
        build = subprocess.run(["iverilog", "-gspecify", "-o", str(program), str(verilog), str(bench)],
                               capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError("iverilog is not installed") from None
    if build.returncode != 0:
        raise SimulationError(f"{module}: iverilog failed: {build.stderr.strip() or build.stdout.strip()}")
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    if run.returncode != 0:
        raise SimulationError(f"{module}: vvp failed: {run.stderr.strip()}")

    found = {}
    for line in run.stdout.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        index, sum_bit, carry = match.groups()
        if sum_bit not in "01" or carry not in "01":
            raise SimulationError(f"{module}: vector {index} gives Sum {sum_bit}, Cout {carry}")
        found[int(index)] = (int(sum_bit), int(carry))
    if sorted(found) != list(range(metrics.VECTORS)):
        raise SimulationError(f"{module}: {len(found)} of {metrics.VECTORS} vectors printed")
    return [found[index] for index in range(metrics.VECTORS)]


def mismatches(verilog, module, enumerated, folder):
    """Vectors where the model differs from the enumerator, as text."""
    simulated = outputs(verilog, module, folder)
    problems = []
    for vector, (sum_bit, carry) in zip(enumerated.vectors, simulated):
        if (sum_bit, carry) != vector.approximate:
            problems.append(f"{module}: C B A = {vector.label} gives Sum {sum_bit}, Cout {carry}, "
                            f"the enumerator {vector.approximate[0]}, {vector.approximate[1]}")
    return problems


def adder(cell):
    """The enumerated adder of a library cell of any drive, rosum_fa_2 as rosum_fa_1, or None."""
    stem, _, drive = cell.rpartition("_")
    return CELLS.get(f"{stem}_1") if drive.isdigit() else None


def drawn(library_cells):
    """Library cells, of any drive, that have an enumerator entry."""
    return sorted(cell for cell in library_cells if adder(cell))
