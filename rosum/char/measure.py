# ----------------------------------------------------------------------------
# measure.py   waveforms read and edges measured
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

from .corners import DELAY_LEVEL, SETTLED, SLEW_HIGH, SLEW_LOW
from .logic import CharError


class MeasureError(CharError):
    pass


# ---- waveforms --------------------------------------------------------------

def read_wave(path, names):
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: missing (ngspice stopped before writing it)") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read: {error}") from None
    if not lines:
        raise MeasureError(f"{path}: empty")
    header = lines[0].split()
    if header != ["time", *names]:
        raise MeasureError(f"{path}: columns {' '.join(header)}, expected time {' '.join(names)}")

    columns = [[] for _ in header]
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header):
            raise MeasureError(f"{path}: line {number} has {len(words)} values, expected {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}: line {number} holds a value that is not finite")
        if columns[0] and values[0] < columns[0][-1]:
            raise MeasureError(f"{path}: line {number}: time runs backwards")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 3:
        raise MeasureError(f"{path}: only {len(columns[0])} time points")
    return dict(zip(header, columns))


# ---- crossings --------------------------------------------------------------

def crossing(times, values, level, rising):
    """Time of the last crossing of level in the given direction."""
    final = values[-1]
    if (rising and not final > level) or (not rising and not final < level):
        direction = "rise above" if rising else "fall below"
        raise MeasureError(f"never stays past {level:.4g} V: does not {direction} it by the end ({final:.4g} V)")
    for k in range(len(values) - 1, 0, -1):
        before, after = values[k - 1], values[k]
        if (rising and before <= level < after) or (not rising and before >= level > after):
            share = (level - before) / (after - before)
            return times[k - 1] + share * (times[k] - times[k - 1])
    raise MeasureError(f"starts past {level:.4g} V, so it never crosses it")


def integral(times, values):
    total = 0.0
    for k in range(1, len(times)):
        total += 0.5 * (values[k] + values[k - 1]) * (times[k] - times[k - 1])
    return total


# ---- one edge ---------------------------------------------------------------

@dataclass
class Edge:
    delay: float                    # s, 50 % to 50 %; None where no output switches
    transition: float               # s, 20 % to 80 %
    energy: float                   # J, internal
    charge: float                   # C, into the switching input
    leakage: float                  # W, before the edge


def _settled(wave, name, vdd, rising):
    values = wave[f"v({name})"]
    settled = SETTLED * vdd if rising else (1 - SETTLED) * vdd
    if (rising and values[-1] < settled) or (not rising and values[-1] > settled):
        raise MeasureError(f"{name} ends at {values[-1]:.4g} V, short of {settled:.4g} V: "
                           f"the run stopped at its step limit or stop time")


def _input(wave, pin, vdd, input_rising):
    rail = vdd if input_rising else 0.0
    values = wave[f"v({pin})"]
    if abs(values[-1] - rail) > 1e-3 * vdd:
        raise MeasureError(f"{pin} ends at {values[-1]:.4g} V, not at its rail")


def _supply(wave, supply, vdd):
    """Supply energy beyond leakage over the run, and the leakage power before the edge."""
    times = wave["time"]
    # supply current into the cell is minus the source's branch current
    current = [-value for value in wave[f"i({supply})"]]
    leakage = vdd * current[0]
    return vdd * integral(times, current) - leakage * (times[-1] - times[0]), leakage


def measure_edge(wave, pin, output, supply, vdd, input_rising, output_rising, load, others=()):
    """One output edge. others: (name, load, rising) of every other output that the same edge switches."""
    times = wave["time"]
    vin = wave[f"v({pin})"]
    vout = wave[f"v({output})"]

    _settled(wave, output, vdd, output_rising)
    for name, _, rising in others:
        _settled(wave, name, vdd, rising)
    _input(wave, pin, vdd, input_rising)

    try:
        start = crossing(times, vin, DELAY_LEVEL * vdd, input_rising)
        middle = crossing(times, vout, DELAY_LEVEL * vdd, output_rising)
        low = crossing(times, vout, SLEW_LOW * vdd, output_rising)
        high = crossing(times, vout, SLEW_HIGH * vdd, output_rising)
    except MeasureError as error:
        raise MeasureError(f"{pin} to {output}: {error}") from None

    # The run stops near 99 % of the swing, so each rising load has taken C VDD dV from the
    # supply, not C VDD^2. What is left is shared by the outputs that the edge switches.
    energy, leakage = _supply(wave, supply, vdd)
    for name, capacitance, rising in [(output, load, output_rising), *others]:
        if rising:
            values = wave[f"v({name})"]
            energy -= capacitance * vdd * (values[-1] - values[0])
    energy /= 1 + len(others)
    charge = -integral(times, wave[f"i(v{pin})"])

    transition = high - low if output_rising else low - high
    return Edge(middle - start, transition, energy, charge, leakage)


def measure_silent(wave, pin, outputs, supply, vdd, input_rising):
    """An input edge that switches no output: its energy and charge, with no delay."""
    _input(wave, pin, vdd, input_rising)
    for name in outputs:
        values = wave[f"v({name})"]
        if abs(values[-1] - values[0]) > 0.1 * vdd:
            raise MeasureError(f"{name} moves from {values[0]:.4g} V to {values[-1]:.4g} V "
                               f"on an edge of {pin} that should switch no output")
    energy, leakage = _supply(wave, supply, vdd)
    charge = -integral(wave["time"], wave[f"i(v{pin})"])
    return Edge(None, None, energy, charge, leakage)
