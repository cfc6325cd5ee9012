"""First decision after release."""

import pytest

from apc import results, wakeup


def log(*runs, extra=""):
    """A run log as the wake-up deck prints it, one (amplitude, iref, diff) per run."""
    lines = []
    for index, (amplitude, iref, diff) in enumerate(runs, start=1):
        lines += [f"wake_pass = {index}", f"wake_amplitude_ua = {amplitude}",
                  f"wake_iref_ua = {iref}", f"wake_diff_mv = {diff}"]
    return results.read("\n".join(lines) + extra)


def test_known_answer():
    # 3 mV/uA through (546, +3) and (534, -33): zero at 545 uA, 5 uA above 540
    values = wakeup.figures(log((546, 540, 3), (534, 540, -33)))
    assert values["first_error_ua"] == pytest.approx(5)
    assert values["first_slope_mv_per_ua"] == pytest.approx(3)
    assert values["first_point_inside"] == 1


def test_refers_to_the_pin_current():
    # The same runs against a pin current 10 uA lower read 10 uA higher
    assert wakeup.figures(log((546, 530, 3), (534, 530, -33)))["first_error_ua"] == pytest.approx(15)


def test_order_of_runs_does_not_matter():
    forward = wakeup.figures(log((546, 540, 3), (534, 541, -33)))
    backward = wakeup.figures(log((534, 541, -33), (546, 540, 3)))
    assert forward["first_error_ua"] == pytest.approx(backward["first_error_ua"])
    assert forward["first_error_ua"] == pytest.approx(4.5)


def test_takes_the_last_pair():
    # A first pair far off, then the moved pair around -7 uA
    values = wakeup.figures(log((546, 540, 60), (534, 540, 24), (536, 540, 6), (524, 540, -30)))
    assert values["first_error_ua"] == pytest.approx(-6)


def test_point_outside_the_pair_is_flagged():
    values = wakeup.figures(log((546, 540, 30), (534, 540, 6)))
    assert values["first_point_inside"] == 0
    assert values["first_error_ua"] == pytest.approx(-9)


def test_falling_slope_fails():
    with pytest.raises(ValueError):
        wakeup.figures(log((546, 540, -3), (534, 540, 33)))


def test_one_run_fails():
    with pytest.raises(results.MissingFigure):
        wakeup.figures(log((546, 540, 3)))


def test_missing_name_fails():
    found = log((546, 540, 3), (534, 540, -33))
    del found["wake_iref_ua"]
    with pytest.raises(results.MissingFigure):
        wakeup.figures(found)


def test_garbled_value_fails():
    found = log((546, 540, 3), (534, 540, -33))
    found["wake_diff_mv"][1] = "nan(x)"
    with pytest.raises(results.MissingFigure):
        wakeup.figures(found)


def test_infinite_value_fails():
    found = log((546, 540, 3), (534, 540, -33))
    found["wake_amplitude_ua"][0] = "inf"
    with pytest.raises(results.MissingFigure):
        wakeup.figures(found)
