"""Code after each burst of the loop."""

import numpy

from . import burst as bursts

CODES = (0, 63)
BALANCE_CODE = 30


def monitor_ua(parameters, code):
    """Monitor current during the ones at a code: the laser current, one LSB a code from code 30."""
    return parameters.laser30_ua + (code - BALANCE_CODE) * parameters.lsb_ua


def codes(parameters, burst, start, count, seed=None):
    """The code after each of count bursts from the start code.

    A decision of 1 (monitor above the decision point) counts down, 0 counts
    up, and the code saturates at 0 and 63. With a seed, each decision has
    the input-referred noise estimate added, drawn from that seed."""
    low, high = CODES
    if not low <= start <= high:
        raise ValueError(f"start code {start} is outside {low} to {high}")
    flip = bursts.decision_point(parameters, burst).monitor_ua
    sigma = bursts.input_noise_ua(parameters, burst) if seed is not None else 0.0
    draw = numpy.random.default_rng(seed)
    code, taken = start, []
    for _ in range(count):
        margin = monitor_ua(parameters, code) - flip + (sigma * draw.standard_normal() if sigma else 0.0)
        code = max(low, min(high, code - 1 if margin > 0 else code + 1))
        taken.append(code)
    return taken
