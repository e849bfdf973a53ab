# ============================================================================
# bench.py                case registry and figures of the logic bench
# ============================================================================

import json
import os

import cocotb

CASES = {}


def case(function, name=None):
    """Register a coroutine as a cocotb test under its case name."""
    name = name or function.__name__
    function.__name__ = name
    function.__qualname__ = name
    CASES.setdefault(function.__module__, []).append(name)
    return cocotb.test()(function)


def record(name, value):
    """Add a figure to the group's figure file, read back by the runner."""
    path = os.environ.get("LOGIC_FIGURES")
    if not path:
        return
    figures = {}
    if os.path.exists(path):
        with open(path) as handle:
            figures = json.load(handle)
    figures[name] = value
    with open(path, "w") as handle:
        json.dump(figures, handle)


def unknown_bits(handle):
    """Number of bits of a signal that are X or Z."""
    text = str(handle.value)
    return sum(1 for bit in text if bit in "xXzZ")
