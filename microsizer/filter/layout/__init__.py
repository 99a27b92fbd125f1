# -----------------------------------------------------------------------------
# __init__.py  Layout generator of the polyphase filter
# -----------------------------------------------------------------------------

from .build import build, floorplan, write_script
from .cell import LayoutError

__all__ = ["build", "floorplan", "write_script", "LayoutError"]
