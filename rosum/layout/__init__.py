# ----------------------------------------------------------------------------
# __init__.py   stick descriptions to GDS and LEF
# ----------------------------------------------------------------------------

from .stick import DescriptionError, load_cell
from .draw import build_cell

__all__ = ["DescriptionError", "load_cell", "build_cell"]
