# ----------------------------------------------------------------------------
# library.py   cells/library.toml read once for every tool
# ----------------------------------------------------------------------------

import tomllib


class LibraryError(Exception):
    pass


def entries(path):
    """The [cell.NAME] tables of the library, by name."""
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise LibraryError(f"{path}: cannot be read: {error}") from None
    cells = data.get("cell")
    if not isinstance(cells, dict) or not cells:
        raise LibraryError(f"{path}: no [cell.NAME] entries")
    return cells
