# ----------------------------------------------------------------------------
# __main__.py   generate cell GDS and LEF from descriptions
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from .. import library
from .. import rules as rule_table
from .draw import build_cell
from .output import check_pin_access, write_gds, write_lef
from .stick import DescriptionError, load_cell

ROOT = Path(__file__).resolve().parents[2]


def library_cells(path):
    try:
        return sorted(library.entries(path))
    except library.LibraryError as error:
        raise DescriptionError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rosum.layout",
                                     description="Generate cell GDS and LEF.")
    parser.add_argument("cells", nargs="*", help="cell names (default: every cell of the library)")
    parser.add_argument("--root", type=Path, default=Path.cwd(), help="project folder")
    parser.add_argument("--rules", type=Path, help="rule table")
    args = parser.parse_args(argv)

    root = args.root
    try:
        rules = rule_table.load(args.rules or root / "tech" / "sg13g2_rules.toml")
        names = args.cells or library_cells(root / "cells" / "library.toml")
        for name in names:
            cell = load_cell(root / "cells" / f"{name}.py")
            geometry = build_cell(cell, rules)
            check_pin_access(geometry)
            (root / "build" / "gds").mkdir(parents=True, exist_ok=True)
            (root / "build" / "lef").mkdir(parents=True, exist_ok=True)
            write_gds(geometry, root / "build" / "gds" / f"{name}.gds")
            write_lef(geometry, root / "build" / "lef" / f"{name}.lef", "python -m rosum.layout")
            sites = round(geometry.width / rules.tpl("site"))
            devices = len(geometry.gates)
            print(f"{name}: {sites} sites, {geometry.width:.2f} um wide, {devices} transistors")
    except (DescriptionError, rule_table.RuleError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
