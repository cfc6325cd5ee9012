"""Decision-point interpolation."""

import pytest

from apc import decision, results


def log(**values):
    """A run log as the decision deck prints it."""
    defaults = {"center_ua": 0, "step_ua": 6, "ilaser_ua": 540, "iref_ua": 540,
                "diff_high_mv": 3, "diff_low_mv": -9, "swing_high_mv": 20, "swing_low_mv": -35}
    defaults.update(values)
    return results.read("\n".join(f"decision_{name} = {value}" for name, value in defaults.items()))


def test_crossing_known_answer():
    assert decision.crossing(6, 3, -6, -9) == pytest.approx(3)
    assert decision.crossing(6, 12, -6, -12) == pytest.approx(0)


def test_crossing_order_of_runs_does_not_matter():
    assert decision.crossing(-6, -9, 6, 3) == pytest.approx(decision.crossing(6, 3, -6, -9))


def test_crossing_refuses_a_falling_slope():
    with pytest.raises(ValueError):
        decision.crossing(6, -9, -6, 3)


def test_error_from_laser_and_reference():
    values = decision.figures(log())
    assert values["error_ua"] == pytest.approx(3)
    assert values["point_inside"] == 1


def test_error_sign_follows_the_reference():
    assert decision.figures(log(iref_ua=550))["error_ua"] == pytest.approx(-7)
    assert decision.figures(log(ilaser_ua=560))["error_ua"] == pytest.approx(560 * (1 + 3 / 540) - 540)


def test_moved_pair_is_read_from_the_last_pass():
    text = "\n".join(["decision_center_ua = 0", "decision_diff_high_mv = 30", "decision_diff_low_mv = 20",
                      "decision_center_ua = -20", "decision_step_ua = 6", "decision_ilaser_ua = 540",
                      "decision_iref_ua = 540", "decision_diff_high_mv = 3", "decision_diff_low_mv = -3",
                      "decision_swing_high_mv = 5", "decision_swing_low_mv = -4"])
    values = decision.figures(results.read(text))
    assert values["error_ua"] == pytest.approx(-20)


def test_swing_is_the_larger_magnitude_either_way():
    assert decision.figures(log(swing_high_mv=20, swing_low_mv=-35))["x_swing_mv"] == pytest.approx(35)
    assert decision.figures(log(swing_high_mv=35, swing_low_mv=-20))["x_swing_mv"] == pytest.approx(35)


def test_point_outside_the_pair_is_flagged():
    assert decision.figures(log(diff_high_mv=-3, diff_low_mv=-15))["point_inside"] == 0


def test_missing_figure_fails():
    found = log()
    del found["decision_iref_ua"]
    with pytest.raises(results.MissingFigure):
        decision.figures(found)


def test_garbled_figure_fails():
    with pytest.raises(results.MissingFigure):
        decision.figures(log(diff_high_mv="nan"))
    with pytest.raises(results.MissingFigure):
        decision.figures(log(diff_low_mv="-9.0e"))
