"""Corners of the locked limits."""

import tomllib
from pathlib import Path

LIMITS = Path(__file__).resolve().parent.parent / "signoff/apc.limits.toml"


def corners():
    """Corner names of the specification."""
    with open(LIMITS, "rb") as stream:
        return [corner["name"] for corner in tomllib.load(stream).get("corner", [])]
