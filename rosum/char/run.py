# ----------------------------------------------------------------------------
# run.py   tasks, worker pool, probes and table points
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .corners import DATASHEET, LOADS
from .deck import OTHER_LOAD, SUPPLY, Point, spiceinit, switched, timing_deck, vectors
from .logic import CharError, state_text
from .measure import MeasureError, measure_edge, measure_silent, read_wave

PROBE_STEP = 1e-12
PROBE_SPAN = 2e-9
SILENT_SPAN = 50e-12
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE | re.MULTILINE)


@dataclass
class Task:
    name: str
    kind: str                       # "probe", "table" or "silent"
    cell: object
    corner: object
    netlist: Path
    ports: list
    pin: str
    output: str                     # None where the edges switch no output
    side: dict
    points: list
    folder: Path
    others: list = field(default_factory=list)          # (name, sense) of other outputs that switch
    edges: list = field(default_factory=list)
    cpu: float = 0.0

    @property
    def where(self):
        return f"{self.cell.name} {self.corner.name} {self.name}"


# ---- one task ---------------------------------------------------------------

def run_task(task):
    if task.folder.exists():
        shutil.rmtree(task.folder)
    task.folder.mkdir(parents=True)
    (task.folder / ".spiceinit").write_text(spiceinit())
    deck = timing_deck(task.where, task.cell, task.ports, task.netlist, task.corner,
                       task.pin, task.output, task.side, task.points, task.others)
    (task.folder / "deck.sp").write_text(deck)

    with open(task.folder / "ngspice.log", "w") as log:
        try:
            process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=task.folder,
                                       stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        except FileNotFoundError:
            raise CharError("ngspice is not installed") from None
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    task.cpu = usage.ru_utime + usage.ru_stime

    text = (task.folder / "ngspice.log").read_text(errors="replace")
    check_log(text, process.returncode, task.where, task.folder / "ngspice.log")
    task.edges = read_points(task)
    return task


def check_log(text, returncode, where, log, error=CharError):
    """Raise on a non-zero exit or an error line in the output of a finished ngspice run."""
    if returncode != 0:
        raise error(f"{where}: ngspice exited {returncode} (see {log})")
    found = ERROR_LINE.search(text)
    if found:
        raise error(f"{where}: ngspice: {text[found.start():].splitlines()[0].strip()} (see {log})")


def read_points(task):
    vdd = task.corner.vdd
    pin = task.pin.lower()
    outputs = [name.lower() for name in task.cell.outputs]
    edges = []
    for number, point in enumerate(task.points):
        path = task.folder / f"point_{number:02d}.txt"
        try:
            wave = read_wave(path, vectors(task.cell, task.pin))
            if task.output is None:
                edges.append(measure_silent(wave, pin, outputs, SUPPLY, vdd, point.input_rising))
            else:
                others = [(name.lower(), OTHER_LOAD * 1e-12, rising) for name, rising in switched(point, task.others)]
                edges.append(measure_edge(wave, pin, task.output.lower(), SUPPLY, vdd, point.input_rising,
                                          point.output_rising, point.load * 1e-12, others))
        except MeasureError as error:
            raise MeasureError(f"{task.where}, point {number}: {error}") from None
    return edges


def run_pool(tasks, jobs):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_task, task) for task in tasks]
        failures = []
        for future in futures:
            try:
                future.result()
            except CharError as error:
                failures.append(str(error))
    if failures:
        raise CharError("\n".join(failures))


# ---- probes -----------------------------------------------------------------
# one run of each state and edge at the smallest and the largest load

def probe_points(sense):
    points = []
    for load in (LOADS[0], LOADS[-1]):
        for input_rising in (True, False):
            output_rising = input_rising if sense == "positive_unate" else not input_rising
            points.append(Point(input_rising, output_rising, DATASHEET[0], load, PROBE_STEP, PROBE_SPAN))
    return points


def _others(cell, group, side):
    return [(name, sense) for name, sense in cell.switching(group.pin, side) if name != group.output]


def _name(kind, pin, side, output=None):
    state = (state_text(side) or "all").replace("!", "n").replace("&", "_")
    return f"{kind}_{pin}_{state}" + (f"_{output}" if output else "")


def probe_tasks(cell, corner, netlist, ports, folder):
    tasks = []
    for group in cell.groups:
        many = len(cell.outputs) > 1
        for side in group.states:
            name = _name("probe", group.pin, side, group.output if many else None)
            tasks.append(Task(name, "probe", cell, corner, netlist, ports, group.pin, group.output,
                              side, probe_points(group.sense), folder / name, _others(cell, group, side)))
    return tasks


def silent_tasks(cell, corner, netlist, ports, folder, slews):
    tasks = []
    for pin, side in cell.silent:
        points = [Point(input_rising, None, slew, OTHER_LOAD, PROBE_STEP, SILENT_SPAN)
                  for input_rising in (True, False) for slew in slews]
        name = _name("silent", pin, side)
        tasks.append(Task(name, "silent", cell, corner, netlist, ports, pin, None, side, points, folder / name))
    return tasks


def probe_edge(task, output_rising, largest):
    for point, edge in zip(task.points, task.edges):
        if point.output_rising == output_rising and (point.load == LOADS[-1]) == largest:
            return edge
    raise CharError(f"{task.where}: no probe of that edge")


# ---- tables -----------------------------------------------------------------

def expected_transition(small, large, load):
    share = (load - LOADS[0]) / (LOADS[-1] - LOADS[0])
    return small + share * (large - small)


def table_points(input_rising, output_rising, small, large, grid):
    points = []
    for slew in grid[0]:
        for load in grid[1]:
            expected = expected_transition(small, large, load)
            points.append(Point(input_rising, output_rising, slew, load, expected / 10, expected))
    return points
