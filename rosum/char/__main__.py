# ----------------------------------------------------------------------------
# __main__.py   characterise the library and write its views
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

from .characterise import characterise
from .corners import load_corners
from .liberty import lef_area, write_liberty, write_verilog
from .logic import CharError, load_library


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rosum.char",
                                     description="Characterise the extracted cells in ngspice.")
    parser.add_argument("cells", nargs="*", help="cell names (default: every cell of the library)")
    parser.add_argument("--corners", nargs="*", help="corner names (default: every corner)")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="ngspice processes at once")
    parser.add_argument("--root", type=Path, default=Path.cwd(), help="project folder")
    args = parser.parse_args(argv)

    root = args.root
    build = root / "build"
    try:
        cells = load_library(root / "cells" / "library.toml", args.cells)
        corners = load_corners(root / "signoff" / "rosum.limits.toml", args.corners)
        netlists = {cell.name: build / "extracted" / f"{cell.name}.spice" for cell in cells}
        areas = {cell.name: lef_area(build / "lef" / f"{cell.name}.lef") for cell in cells}
        results = characterise(cells, corners, netlists, build / "char", max(1, args.jobs))

        (build / "lib").mkdir(parents=True, exist_ok=True)
        for corner in corners:
            mine = [result for (_, name), result in results.items() if name == corner.name]
            write_liberty(build / "lib" / f"rosum_{corner.name}.lib", corner, mine, areas)
        typical = [corner for corner in corners if corner.process == "tt"]
        if typical:
            (build / "verilog").mkdir(parents=True, exist_ok=True)
            write_verilog(build / "verilog" / "rosum.v", cells,
                          {cell.name: results[(cell.name, typical[0].name)] for cell in cells})
    except (CharError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for (cell, corner), result in sorted(results.items()):
        print(f"{cell} {corner}: {len(result.arcs)} timing groups, {result.tasks} tasks, "
              f"{result.transients} transients, {result.cpu:.1f} CPU seconds")
    tasks = sum(result.tasks for result in results.values())
    transients = sum(result.transients for result in results.values())
    cpu = sum(result.cpu for result in results.values())
    print(f"characterised {len(cells)} cells at {len(corners)} corners: {tasks} tasks, "
          f"{transients} transients, {cpu:.1f} CPU seconds of ngspice")
    return 0


if __name__ == "__main__":
    sys.exit(main())
