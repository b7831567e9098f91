"""Errors from the outside tools that Fosic runs."""


class ToolError(Exception):
    """An outside tool is missing, failed or gave output that cannot be read."""
