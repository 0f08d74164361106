from .cell import cell_tcl, draw_cell
from .shapes import LayoutError

__all__ = ["cell_tcl", "draw_cell", "LayoutError"]
