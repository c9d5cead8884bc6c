# ----------------------------------------------------------------------------
# blocks.py   rosum cells of the library and of a block
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

from . import library

INSTANCE = re.compile(r"\b(rosum_\w+)\s+(?:\\\S+|\w+)\s*\(")
COMMENT = re.compile(r"//[^\n]*|/\*.*?\*/", re.DOTALL)


class BlockError(Exception):
    pass


def library_cells(path):
    try:
        return sorted(library.entries(path))
    except library.LibraryError as error:
        raise BlockError(str(error)) from None


def block_cells(path):
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BlockError(f"{path}: cannot be read: {error}") from None
    return sorted(set(INSTANCE.findall(COMMENT.sub("", text))))


def check(library, block):
    wanted = library_cells(library)
    found = block_cells(block)
    problems = [f"{block}: no instance of {cell}, which {library} lists" for cell in wanted if cell not in found]
    problems += [f"{block}: {cell} is not in {library}" for cell in found if cell not in wanted]
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rosum.blocks",
                                     description="List the library's cells, or check that a block uses them all.")
    parser.add_argument("--library", type=Path, default=Path("cells/library.toml"))
    parser.add_argument("--check", type=Path, metavar="VERILOG", help="block that must instantiate every cell")
    args = parser.parse_args(argv)
    try:
        if args.check is None:
            print(" ".join(library_cells(args.library)))
            return 0
        problems = check(args.library, args.check)
    except BlockError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"error: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
