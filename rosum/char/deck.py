# ----------------------------------------------------------------------------
# deck.py   ngspice decks for one cell, corner and arc
# ----------------------------------------------------------------------------

import os
from dataclasses import dataclass
from pathlib import Path

from .corners import SETTLED, SLEW_HIGH, SLEW_LOW

MAX_STEPS = 100000
START = 50e-12
SUPPLY = "vvdd"
OTHER_LOAD = 0.001                  # pF on every output but the tabled one


@dataclass
class Point:
    input_rising: bool
    output_rising: bool
    slew: float                     # ns, 20 % to 80 %
    load: float                     # pF
    step: float                     # s, largest time step after the ramp
    expected: float                 # s, expected output transition


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise OSError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise OSError(f"ihp-sg13g2 is not under PDK_ROOT ({root})")
    return kit


def spiceinit():
    kit = pdk_root()
    return "\n".join([
        "set num_threads=1",
        f"osdi '{kit}/libs.tech/ngspice/osdi/psp103.osdi'",
        "",
    ])


def ramp(point, vdd):
    """Straight ramp with a breakpoint at every tenth, so no step spans more than a tenth of it."""
    length = point.slew * 1e-9 / (SLEW_HIGH - SLEW_LOW)
    start, end = (0.0, vdd) if point.input_rising else (vdd, 0.0)
    pairs = [(0.0, start)]
    for k in range(11):
        pairs.append((START + length * k / 10, start + (end - start) * k / 10))
    return pairs, START + length


def _number(value):
    return f"{value:.6g}"


def vectors(cell, pin):
    return [f"v({pin.lower()})", *(f"v({output.lower()})" for output in cell.outputs),
            f"i({SUPPLY})", f"i(v{pin.lower()})"]


def switched(point, others):
    """(name, rising) of the other outputs that the point's input edge switches."""
    return [(name, point.input_rising if sense == "positive_unate" else not point.input_rising)
            for name, sense in others]


def _settled(name, rising, vdd):
    if rising:
        return f"v({name.lower()}) > {_number(SETTLED * vdd)}"
    return f"v({name.lower()}) < {_number((1 - SETTLED) * vdd)}"


def header(title, cell, ports, netlist, corner):
    """Title, models, the cell and its supplies, common to every deck."""
    return [
        f"* {title}",
        f".lib {pdk_root()}/libs.tech/ngspice/models/cornerMOSlv.lib {corner.models}",
        f".temp {_number(corner.temp)}",
        f".include {netlist}",
        "",
        f"xdut {' '.join(port.lower() for port in ports)} {cell.name}",
        f"{SUPPLY} vdd 0 {_number(corner.vdd)}",
        "vvss vss 0 0",
    ]


def timing_deck(title, cell, ports, netlist, corner, pin, output, side, points, others=()):
    """output None runs edges that switch no output; others: (name, sense) of the other outputs that switch."""
    vdd = corner.vdd
    lines = header(title, cell, ports, netlist, corner)
    for name in cell.inputs:
        if name == pin:
            continue
        lines.append(f"v{name.lower()} {name.lower()} 0 {_number(vdd if side[name] else 0)}")
    lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1n 0)")
    for name in cell.outputs:
        lines.append(f"c{'load' if name == output else name.lower()} {name.lower()} 0 {_number(OTHER_LOAD * 1e-12)}")

    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8"]
    for number, point in enumerate(points):
        pairs, ramp_end = ramp(point, vdd)
        wave = " ".join(f"{_number(time)} {_number(value)}" for time, value in pairs)
        stop_time = ramp_end + 10 * point.expected + 1e-9
        lines += ["", f"alter @v{pin.lower()}[pwl] = [ {wave} ]"]
        if output is not None:
            conditions = [_settled(output, point.output_rising, vdd)]
            conditions += [_settled(name, rising, vdd) for name, rising in switched(point, others)]
            lines += [f"alter cload = {_number(point.load * 1e-12)}",
                      f"stop when time > {_number(ramp_end)} " + " ".join(f"when {text}" for text in conditions)]
        lines += [
            f"stop after {MAX_STEPS}",
            f"tran {_number(point.step)} {_number(stop_time)} 0 {_number(point.step)}",
            f"wrdata point_{number:02d}.txt {' '.join(vectors(cell, pin))}",
            "delete all",
            "destroy all",
        ]
    lines += ["", "quit", ".endc", ".end", ""]
    return "\n".join(lines)
