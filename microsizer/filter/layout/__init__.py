# -----------------------------------------------------------------------------
# __init__.py  Layout generator of the polyphase filter
# -----------------------------------------------------------------------------

from .build import build, write_script
from .cell import LayoutError

__all__ = ["build", "write_script", "LayoutError"]
