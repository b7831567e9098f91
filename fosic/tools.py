"""Errors from the outside tools that Fosic runs, and where the kit is."""

import os
from pathlib import Path


class ToolError(Exception):
    """An outside tool is missing, failed or gave output that cannot be read."""


def kit_root(kit):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ToolError("PDK_ROOT is not set")
    path = Path(root) / kit
    if not path.is_dir():
        raise ToolError(f"the kit {kit} is not installed under {root}")
    return path
