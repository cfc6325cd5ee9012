"""Decision point from two straddling bursts."""

import sys

from . import results

SEARCH_STROBES = 11
HOLD_PERIODS = range(1, 5)
# Decisions may disagree near the trip point by the latch's history: at
# ss_cold X - R moves by about 1 mV between the search's strobes and the
# latch's decision there depends on its past by up to 2 mV, so a final
# bracket that contradicts itself by up to 1 mV is read at its midpoint
TRIP_TOLERANCE_MV = 1.0


def crossing(offset_high, diff_high, offset_low, diff_low, trip=0.0):
    """Offset at which X - R reaches the trip voltage, by a straight line through two runs."""
    if offset_high == offset_low:
        raise ValueError("the two runs have the same offset")
    slope = (diff_high - diff_low) / (offset_high - offset_low)
    if slope <= 0:
        raise ValueError(f"X - R does not rise with monitor current (slope {slope:g} mV/uA)")
    return offset_high - (diff_high - trip) / slope


def trip_point(pairs, supply):
    """X - R at which the latch's decision flips, from (X - R in mV, dec in V) pairs in search order.

    The point lies midway between the last strobe that decided high and the last
    that decided low: the search's final bracket. Under mismatch at ss_cold a
    coarse strobe right after an 8 to 16 mV step can decide against the later,
    finer ones, so earlier strobes only narrow the range."""
    if supply <= 0:
        raise ValueError(f"supply {supply:g} V must be positive")
    above = [diff for diff, dec in pairs if dec > supply / 2]
    below = [diff for diff, dec in pairs if dec <= supply / 2]
    if not above or not below:
        decided, side = ("high", "below") if above else ("low", "above")
        raise ValueError(f"every search strobe decided {decided}: the trip point lies {side} the searched range")
    high, low = above[-1], below[-1]
    if high < low - TRIP_TOLERANCE_MV:
        raise ValueError(f"the latch decided high at {high:g} mV and low at {low:g} mV")
    return (high + low) / 2


def search_pairs(found):
    return [(results.last(found, f"decision_search_mv_{k}"), results.last(found, f"decision_search_dec_{k}"))
            for k in range(SEARCH_STROBES)]


def hand_over(found):
    """Figures of A in the first burst: hold_mv, dip_mv and cascode_margin_mv."""
    values = {"cascode_margin_mv": results.last(found, "decision_cascode_margin_mv")}
    if results.last(found, "decision_zero_density") > 0:
        values["hold_mv"] = sum(results.last(found, f"decision_hold_mv_{p}") for p in HOLD_PERIODS) / len(HOLD_PERIODS)
        dips, period = [], 0
        while f"decision_dip_mv_{period}" in found:
            dips.append(results.last(found, f"decision_dip_mv_{period}"))
            period += 1
        if not dips:
            raise results.MissingFigure("no dip of A was printed")
        values["dip_mv"] = max(dips)
    return values


def laser_and_reference(found):
    """laser_dev_pct, the laser current's largest deviation at mid-bit of a one from its settled value, signed; iref at mid-bit and over the whole burst, peak to peak."""
    high = results.last(found, "decision_laser_dev_high_pct")
    low = results.last(found, "decision_laser_dev_low_pct")
    return {"laser_dev_pct": high if abs(high) >= abs(low) else low,
            "iref_ripple_mv": results.last(found, "decision_iref_ripple_mv"),
            "iref_spike_mv": results.last(found, "decision_iref_spike_mv")}


def figures(found):
    """error_ua, x_swing_mv, trip_mv, inside (1 when the point lies within the final pair) and A's hand-over."""
    center = results.last(found, "decision_center_ua")
    step = results.last(found, "decision_step_ua")
    laser = results.last(found, "decision_ilaser_ua")
    reference = results.last(found, "decision_iref_ua")
    high = results.last(found, "decision_diff_high_mv")
    low = results.last(found, "decision_diff_low_mv")
    if laser <= 0 or reference <= 0:
        raise results.MissingFigure(f"laser current {laser:g} uA and reference {reference:g} uA must be positive")
    trip = trip_point(search_pairs(found), results.last(found, "decision_supply_v"))

    # Monitor current of each burst is the laser current times (1 + offset / 540 uA)
    offset = crossing(center + step, high, center - step, low, trip)
    flip = laser * (1 + offset / 540)
    swing = max(abs(results.last(found, name)) for name in ("decision_swing_high_mv", "decision_swing_low_mv"))
    inside = int(center - step <= offset <= center + step)
    return {"error_ua": flip - reference, "x_swing_mv": swing, "trip_mv": trip, "point_inside": inside,
            "slope_mv_per_ua": (high - low) / (2 * step * laser / 540)} | hand_over(found) | laser_and_reference(found)


def main():
    try:
        values = figures(results.read_log(results.run_folder("decision")))
    except (results.MissingFigure, ValueError) as error:
        sys.exit(f"decision: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
