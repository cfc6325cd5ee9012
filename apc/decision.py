"""Decision point from two straddling bursts."""

import sys

from . import results


def crossing(offset_high, diff_high, offset_low, diff_low):
    """Offset at which X - R crosses zero, by a straight line through two runs."""
    if offset_high == offset_low:
        raise ValueError("the two runs have the same offset")
    slope = (diff_high - diff_low) / (offset_high - offset_low)
    if slope <= 0:
        raise ValueError(f"X - R does not rise with monitor current (slope {slope:g} mV/uA)")
    return offset_high - diff_high / slope


def figures(found):
    """error_ua, x_swing_mv and inside (1 when the point lies within the final pair)."""
    center = results.last(found, "decision_center_ua")
    step = results.last(found, "decision_step_ua")
    laser = results.last(found, "decision_ilaser_ua")
    reference = results.last(found, "decision_iref_ua")
    high = results.last(found, "decision_diff_high_mv")
    low = results.last(found, "decision_diff_low_mv")
    if laser <= 0 or reference <= 0:
        raise results.MissingFigure(f"laser current {laser:g} uA and reference {reference:g} uA must be positive")

    # Monitor current of each burst is the laser current times (1 + offset / 540 uA)
    offset = crossing(center + step, high, center - step, low)
    flip = laser * (1 + offset / 540)
    swing = max(abs(results.last(found, name)) for name in ("decision_swing_high_mv", "decision_swing_low_mv"))
    inside = int(center - step <= offset <= center + step)
    return {"error_ua": flip - reference, "x_swing_mv": swing, "point_inside": inside,
            "slope_mv_per_ua": (high - low) / (2 * step * laser / 540)}


def main():
    try:
        values = figures(results.read_log(results.run_folder("decision")))
    except (results.MissingFigure, ValueError) as error:
        sys.exit(f"decision: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
