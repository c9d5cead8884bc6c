# ----------------------------------------------------------------------------
# characterise.py   probes, tables and results of one library
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

from .corners import DATASHEET, LOADS, SLEWS
from .logic import CharError
from .netlist import check_ports, subckt_ports
from .run import Task, probe_edge, probe_tasks, run_pool, silent_tasks, table_points


@dataclass
class Arc:
    pin: str
    output: str
    sense: str
    states: list                    # the one side state that the when names
    tables: dict                    # "rise"/"fall" -> {"delay", "transition", "energy"}, 2-D, ns and pJ


@dataclass
class Result:
    cell: object
    corner: object
    arcs: list = field(default_factory=list)
    silent: list = field(default_factory=list)           # {"pin", "state", "rise", "fall"}, pJ by slew
    leakage: dict = field(default_factory=dict)          # input state tuple -> pW
    capacitance: dict = field(default_factory=dict)      # pin -> {"rise", "fall"}, pF
    tasks: int = 0
    transients: int = 0
    cpu: float = 0.0


def _key(cell, state):
    return tuple(state[pin] for pin in cell.inputs)


def _shape(values, grid):
    columns = len(grid[1])
    return [values[row * columns:(row + 1) * columns] for row in range(len(grid[0]))]


def characterise(cells, corners, netlists, folder, jobs, grid=(SLEWS, LOADS)):
    """netlists: cell name -> extracted netlist path."""
    results = {}
    probes = {}
    for cell in cells:
        ports = subckt_ports(netlists[cell.name], cell.name)
        check_ports(netlists[cell.name], cell.name, ports, cell.ports)
        for corner in corners:
            key = (cell.name, corner.name)
            results[key] = Result(cell, corner)
            netlist = netlists[cell.name].resolve()
            probes[key] = (ports, probe_tasks(cell, corner, netlist, ports, folder / corner.name / cell.name)
                           + silent_tasks(cell, corner, netlist, ports, folder / corner.name / cell.name, grid[0]))
    run_pool([task for _, tasks in probes.values() for task in tasks], jobs)

    # ---- one table task for each side state and output edge
    # A group's states can swap places as the slowest across the grid, so each
    # state gets a timing group of its own rather than one state's tables.
    tables = []
    for key, (ports, tasks) in probes.items():
        result = results[key]
        cell, corner = result.cell, result.corner
        _probe_figures(result, tasks)
        _silent_figures(result, [task for task in tasks if task.kind == "silent"], grid[0])
        for group in cell.groups:
            for side in group.states:
                run = next(task for task in tasks if task.kind == "probe" and task.pin == group.pin
                           and task.output == group.output and task.side == side)
                arc = Arc(group.pin, group.output, group.sense, [side], {})
                result.arcs.append(arc)
                for edge in ("rise", "fall"):
                    output_rising = edge == "rise"
                    input_rising = output_rising if group.sense == "positive_unate" else not output_rising
                    small = probe_edge(run, output_rising, False).transition
                    large = probe_edge(run, output_rising, True).transition
                    name = f"table_{run.name.removeprefix('probe_')}_{edge}"
                    task = Task(name, "table", cell, corner, run.netlist, ports, group.pin, group.output,
                                run.side, table_points(input_rising, output_rising, small, large, grid),
                                folder / corner.name / cell.name / name, run.others)
                    tables.append((arc, edge, task))
    run_pool([task for _, _, task in tables], jobs)

    for arc, edge, task in tables:
        arc.tables[edge] = {
            "delay": _shape([edge_.delay * 1e9 for edge_ in task.edges], grid),
            "transition": _shape([edge_.transition * 1e9 for edge_ in task.edges], grid),
            "energy": _shape([edge_.energy * 1e12 for edge_ in task.edges], grid),
        }
    for key, (_, tasks) in probes.items():
        result = results[key]
        mine = tasks + [task for _, _, task in tables if (task.cell.name, task.corner.name) == key]
        result.tasks = len(mine)
        result.transients = sum(len(task.points) for task in mine)
        result.cpu = sum(task.cpu for task in mine)
    return results


def _probe_figures(result, tasks):
    cell = result.cell
    leakage = {}
    charges = {pin: {"rise": [], "fall": []} for pin in cell.inputs}
    for task in tasks:
        for point, edge in zip(task.points, task.edges):
            start = {**task.side, task.pin: 0 if point.input_rising else 1}
            leakage.setdefault(_key(cell, start), []).append(edge.leakage * 1e12)
            if point.load == LOADS[0] and point.slew == DATASHEET[0]:
                sign = 1 if point.input_rising else -1
                charges[task.pin]["rise" if point.input_rising else "fall"].append(
                    sign * edge.charge / result.corner.vdd * 1e12)
    states = [_key(cell, state) for state in cell.states()]
    missing = [state for state in states if state not in leakage]
    if missing:
        raise CharError(f"{cell.name} {result.corner.name}: no run starts in input state {missing[0]}")
    result.leakage = {state: sum(leakage[state]) / len(leakage[state]) for state in states}
    for pin, edges in charges.items():
        if not edges["rise"] or not edges["fall"]:
            raise CharError(f"{cell.name} {result.corner.name}: no probe switches {pin}")
        result.capacitance[pin] = {edge: sum(values) / len(values) for edge, values in edges.items()}


def _silent_figures(result, tasks, slews):
    for task in tasks:
        energies = {"rise": [], "fall": []}
        for point, edge in zip(task.points, task.edges):
            energies["rise" if point.input_rising else "fall"].append(edge.energy * 1e12)
        if any(len(values) != len(slews) for values in energies.values()):
            raise CharError(f"{task.where}: {len(task.edges)} edges for {len(slews)} slews")
        result.silent.append({"pin": task.pin, "state": task.side, **energies})
