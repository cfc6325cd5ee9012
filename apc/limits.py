"""Corners and kit of the locked limits."""

import tomllib
from pathlib import Path

LIMITS = Path(__file__).resolve().parent.parent / "signoff/apc.limits.toml"


def read():
    with open(LIMITS, "rb") as stream:
        return tomllib.load(stream)


def corners():
    """Corner names of the specification."""
    return [corner["name"] for corner in read().get("corner", [])]


def kit():
    """The kit that the specification names."""
    return read()["kit"]
