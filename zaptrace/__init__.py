"""Python tools of zaptrace-cap: gm/ID tables, period extraction, M and lambda."""

__version__ = "0.1.0"
