# ----------------------------------------------------------------------------
# area.py   cell areas from LEF against the sign-off limits
# ----------------------------------------------------------------------------

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG_PATH = ROOT / "signoff" / "rosum.toml"
LEF_DIR = ROOT / "lef"
MISSES_PATH = ROOT / "tests" / "cases" / "area_misses.toml"

SITE_WIDTH = 0.48
ROW_HEIGHT = 3.78
TOLERANCE = 1e-9
NO_LAYOUT = "no layout"

FIGURE = re.compile(r"^(\w+)\.area_um2$")
SIZE = re.compile(r"^SIZE (\S+) BY (\S+) ?;$")


class AreaError(Exception):
    pass


@dataclass(frozen=True)
class Result:
    row: str
    cell: str
    area: float | None              # um2, None without layout
    limit: float                    # um2
    sites: int | None
    met: bool
    reason: str | None = None       # of a miss without layout


# ---- sign-off rows ----------------------------------------------------------

def _read_toml(path, what):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise AreaError(f"{path}: {what} not found") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise AreaError(f"{path}: {what} cannot be read: {error}") from None


def _number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float))


def area_rows(path):
    """The [[spec]] rows on a figure CELL.area_um2, as (row, cell, limit)."""
    specs = _read_toml(path, "sign-off configuration").get("spec", [])
    if not isinstance(specs, list):
        raise AreaError(f"{path}: spec must be an array of tables, [[spec]]")

    rows = []
    for number, spec in enumerate(specs, 1):
        figure = spec.get("figure") if isinstance(spec, dict) else None
        if not isinstance(figure, str) or not figure.endswith(".area_um2"):
            continue
        label = f"{path}: spec {number} ({spec.get('name', 'without name')})"
        match = FIGURE.match(figure)
        if not match:
            raise AreaError(f"{label}: figure {figure!r} does not name a cell")
        if not isinstance(spec.get("name"), str):
            raise AreaError(f"{label}: no name")
        if "max" not in spec:
            raise AreaError(f"{label}: no max")
        if not _number(spec["max"]):
            raise AreaError(f"{label}: max {spec['max']!r} is not a number")
        rows.append((spec["name"], match.group(1), float(spec["max"])))

    if not rows:
        raise AreaError(f"{path}: no [[spec]] row on a figure CELL.area_um2")
    return rows


# ---- LEF abstract -----------------------------------------------------------

def lef_size(path, cell):
    """SIZE W BY H of MACRO cell, or None when the file does not exist."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        return None
    except (OSError, UnicodeDecodeError) as error:
        raise AreaError(f"{path}: LEF cannot be read: {error}") from None

    # comments dropped, spaces made single
    lines = [" ".join(line.split("#", 1)[0].split()) for line in text.splitlines()]
    try:
        start = lines.index(f"MACRO {cell}")
    except ValueError:
        raise AreaError(f"{path}: no MACRO {cell}") from None
    try:
        end = lines.index(f"END {cell}", start)
    except ValueError:
        raise AreaError(f"{path}: MACRO {cell} has no END {cell}") from None

    sizes = [line for line in lines[start:end] if line.split(" ", 1)[0] == "SIZE"]
    if not sizes:
        raise AreaError(f"{path}: MACRO {cell} has no SIZE")
    if len(sizes) > 1:
        raise AreaError(f"{path}: MACRO {cell} has {len(sizes)} SIZE lines")
    match = SIZE.match(sizes[0])
    try:
        width, height = float(match.group(1)), float(match.group(2))
    except (AttributeError, ValueError):
        raise AreaError(f"{path}: MACRO {cell} has a garbled SIZE line {sizes[0]!r}") from None
    if not all(math.isfinite(value) and value > 0 for value in (width, height)):
        raise AreaError(f"{path}: MACRO {cell} has a garbled SIZE line {sizes[0]!r}")
    return width, height


def sites_of(path, cell, width, height):
    sites = round(width / SITE_WIDTH)
    if abs(width - sites * SITE_WIDTH) > 1e-6:
        raise AreaError(f"{path}: MACRO {cell} is {width:.3f} um wide, "
                        f"not a whole number of {SITE_WIDTH} um sites")
    if abs(height - ROW_HEIGHT) > 1e-6:
        raise AreaError(f"{path}: MACRO {cell} is {height:.3f} um high, not {ROW_HEIGHT}")
    return sites


# ---- check ------------------------------------------------------------------

def check(config=CONFIG_PATH, lef_dir=LEF_DIR):
    if not Path(lef_dir).is_dir():
        raise AreaError(f"{lef_dir}: LEF folder not found")

    results = []
    for row, cell, limit in area_rows(config):
        path = Path(lef_dir) / f"{cell}.lef"
        size = lef_size(path, cell)
        if size is None:
            results.append(Result(row, cell, None, limit, None, False, NO_LAYOUT))
            continue
        sites = sites_of(path, cell, *size)
        area = round(size[0] * size[1], 4)
        results.append(Result(row, cell, area, limit, sites, area <= limit + TOLERANCE))
    return results


def misses(results):
    return [result for result in results if not result.met]


def table(results):
    lines = [f"{'row':<24} {'cell':<16} {'sites':>5} {'area':>9} {'limit':>9}  result"]
    for result in results:
        sites = "-" if result.sites is None else str(result.sites)
        area = "-" if result.area is None else f"{result.area:.4f}"
        verdict = "met" if result.met else "missed" + (f" ({result.reason})" if result.reason else "")
        lines.append(f"{result.row:<24} {result.cell:<16} {sites:>5} {area:>9} {result.limit:>9.4f}  {verdict}")
    return "\n".join(lines)


# ---- listed misses ----------------------------------------------------------

def described(row, cell, sites, area, limit):
    size = NO_LAYOUT if sites is None else f"{sites} sites, {area:.4f} um2"
    return f"{row} ({cell}): {size} against {limit:.4f} um2"


def load_misses(path=MISSES_PATH):
    """Listed misses by (row, cell, sites, area, limit), each with its reason."""
    data = _read_toml(path, "list of misses")
    unknown = set(data) - {"miss"}
    if unknown:
        raise AreaError(f"{path}: unknown keys {', '.join(sorted(unknown))}")
    entries = data.get("miss", [])
    if not isinstance(entries, list):
        raise AreaError(f"{path}: miss must be an array of tables, [[miss]]")

    listed = {}
    keys = {"row", "cell", "limit", "reason"}
    for number, entry in enumerate(entries, 1):
        label = f"{path}: miss {number}"
        # sites and area both, or neither for a cell without layout
        if set(entry) not in (keys, keys | {"sites", "area"}):
            raise AreaError(f"{label} must have the keys {', '.join(sorted(keys))}, "
                            "and sites and area unless the cell has no layout")
        if not isinstance(entry["reason"], str) or not entry["reason"].strip():
            raise AreaError(f"{label}: the reason is empty")
        if not all(isinstance(entry[name], str) for name in ("row", "cell")):
            raise AreaError(f"{label}: row and cell must be text")
        if not all(_number(entry[name]) for name in ("limit", "area") if name in entry):
            raise AreaError(f"{label}: area and limit must be numbers")
        if "sites" in entry and (isinstance(entry["sites"], bool) or not isinstance(entry["sites"], int)):
            raise AreaError(f"{label}: sites must be a whole number")
        key = (entry["row"], entry["cell"], entry.get("sites"), entry.get("area"), entry["limit"])
        if key in listed:
            raise AreaError(f"{label}: {described(*key)} is listed twice")
        listed[key] = entry["reason"]
    return listed


def compare(results, listed, path=MISSES_PATH):
    found = {(result.row, result.cell, result.sites, result.area, result.limit) for result in misses(results)}
    lines = [f"  found but not listed: {described(*key)}" for key in sorted(found - set(listed), key=str)]
    lines += [f"  listed but not found: {described(*key)}" for key in sorted(set(listed) - found, key=str)]
    if lines:
        raise AreaError("\n".join([f"area misses differ from {path}:", *lines]))


# ---- command line -----------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rosum.area",
                                     description="Cell areas from the LEF abstracts against the [[spec]] limits.")
    parser.add_argument("--config", type=Path, default=CONFIG_PATH, help="sign-off configuration")
    parser.add_argument("--lef", type=Path, default=LEF_DIR, help="folder of the CELL.lef abstracts")
    args = parser.parse_args(argv)

    try:
        print(table(check(args.config, args.lef)))
    except AreaError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
