"""First decision after power-down release."""

import math
import sys

from . import decision, results

NAMES = ("wake_amplitude_ua", "wake_iref_ua", "wake_diff_mv")


def numbers(found, name):
    """Every value printed under name, as floats."""
    values = found.get(name, [])
    try:
        parsed = [float(value) for value in values]
    except ValueError:
        raise results.MissingFigure(f"{name} holds a value that is not a number: {values}") from None
    if not all(math.isfinite(value) for value in parsed):
        raise results.MissingFigure(f"{name} holds a value that is not finite: {values}")
    return parsed


def last_pair(found):
    """The last two runs, each as (amplitude, iref, diff), in the order printed."""
    columns = [numbers(found, name) for name in NAMES]
    counts = {len(column) for column in columns}
    if len(counts) != 1:
        raise results.MissingFigure(f"the runs printed unequal counts of {', '.join(NAMES)}")
    count = counts.pop()
    if count < 2:
        raise results.MissingFigure(f"two runs are needed, {count} printed")
    return [tuple(column[index] for column in columns) for index in (count - 2, count - 1)]


def figures(found):
    """first_error_ua: monitor amplitude at which X - R crosses zero, less the iref pin current."""
    (amplitude_a, iref_a, diff_a), (amplitude_b, iref_b, diff_b) = last_pair(found)
    if min(amplitude_a, amplitude_b, iref_a, iref_b) <= 0:
        raise ValueError("monitor amplitude and iref current must be positive")

    # Straight line through the two runs, referred to the pin current of both
    flip = decision.crossing(amplitude_a, diff_a, amplitude_b, diff_b)
    slope = (diff_a - diff_b) / (amplitude_a - amplitude_b)
    reference = (iref_a + iref_b) / 2
    inside = int(min(amplitude_a, amplitude_b) <= flip <= max(amplitude_a, amplitude_b))
    return {"first_error_ua": flip - reference, "first_flip_ua": flip, "first_iref_ua": reference,
            "first_slope_mv_per_ua": slope, "first_point_inside": inside}


def main():
    try:
        values = figures(results.read_log(results.run_folder("wakeup")))
    except (results.MissingFigure, ValueError) as error:
        sys.exit(f"wakeup: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
