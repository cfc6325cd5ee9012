"""Decision-point interpolation."""

import pytest

from apc import decision, results


# Trip search whose final bracket is -0.07 to +0.05 mV
SEARCH = [(-0.7, 0), (15.3, 1.8), (5.7, 1.8), (-0.06, 0), (3.4, 1.8), (1.3, 1.8), (0.5, 1.8), (-0.3, 0), (0.2, 1.8), (0.05, 1.8), (-0.07, 0)]


def search(pairs=SEARCH, supply=1.8):
    lines = {"supply_v": supply}
    for k, (diff, dec) in enumerate(pairs):
        lines[f"search_mv_{k}"] = diff
        lines[f"search_dec_{k}"] = dec
    return lines


def log(pairs=SEARCH, **values):
    """A run log as the decision deck prints it."""
    defaults = {"center_ua": 0, "step_ua": 6, "ilaser_ua": 540, "iref_ua": 540,
                "diff_high_mv": 3, "diff_low_mv": -9, "swing_high_mv": 20, "swing_low_mv": -35,
                "cascode_margin_mv": 120, "zero_density": 0.5,
                "laser_dev_high_pct": 0.4, "laser_dev_low_pct": -0.7, "iref_ripple_mv": 0.1, "iref_spike_mv": 0.6,
                **{f"hold_mv_{p}": 2 for p in range(8)}, **{f"dip_mv_{p}": 10 for p in range(8)}}
    defaults.update(search(pairs))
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
    assert values["error_ua"] == pytest.approx(3 - 0.01)
    assert values["point_inside"] == 1


def test_error_sign_follows_the_reference():
    assert decision.figures(log(iref_ua=550))["error_ua"] == pytest.approx(-7 - 0.01)
    assert decision.figures(log(ilaser_ua=560))["error_ua"] == pytest.approx(560 * (1 + (3 - 0.01) / 540) - 540)


def test_moved_pair_is_read_from_the_last_pass():
    text = "\n".join(["decision_center_ua = 0", "decision_diff_high_mv = 30", "decision_diff_low_mv = 20",
                      "decision_center_ua = -20", "decision_step_ua = 6", "decision_ilaser_ua = 540",
                      "decision_iref_ua = 540", "decision_diff_high_mv = 3", "decision_diff_low_mv = -3",
                      "decision_swing_high_mv = 5", "decision_swing_low_mv = -4",
                      "decision_cascode_margin_mv = 100", "decision_zero_density = 0",
                      "decision_laser_dev_high_pct = 0", "decision_laser_dev_low_pct = 0",
                      "decision_iref_ripple_mv = 0", "decision_iref_spike_mv = 0"]
                     + [f"decision_{name} = {value}" for name, value in search([(-1, 0), (1, 1.8)] * 6).items()])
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


def test_trip_point_known_answer():
    assert decision.trip_point(SEARCH, 1.8) == pytest.approx(-0.01)
    shifted = [(diff + 2, dec) for diff, dec in SEARCH]
    assert decision.trip_point(shifted, 1.8) == pytest.approx(1.99)


def test_trip_point_reads_decisions_against_half_supply():
    pairs = [(-1, 0.7), (1, 0.9)]
    assert decision.trip_point(pairs, 1.62) == pytest.approx(0)
    with pytest.raises(ValueError):
        decision.trip_point(pairs, 1.98)


def test_trip_point_outside_the_search_fails():
    with pytest.raises(ValueError, match="below"):
        decision.trip_point([(diff, 1.8) for diff, _ in SEARCH], 1.8)
    with pytest.raises(ValueError, match="above"):
        decision.trip_point([(diff, 0) for diff, _ in SEARCH], 1.8)


def test_trip_point_from_the_final_bracket():
    # search of an ss_cold mismatch sample: the third strobe decided high below the final bracket
    pairs = [(0.95, 1.62), (-14.93, 0), (-6.51, 1.62), (-10.25, 0), (-7.92, 0), (-6.62, 0),
             (-5.84, 0), (-5.32, 1.62), (-5.18, 1.62)]
    assert decision.trip_point(pairs, 1.62) == pytest.approx((-5.18 - 5.84) / 2)
    reordered = pairs[:6] + [(-5.18, 1.62), (-5.32, 1.62), (-5.84, 0)]
    assert decision.trip_point(reordered, 1.62) == pytest.approx((-5.32 - 5.84) / 2)


def test_contradicting_decisions_fail():
    with pytest.raises(ValueError):
        decision.trip_point([(-2, 1.8), (2, 0)], 1.8)
    with pytest.raises(ValueError):
        decision.trip_point([(-0.6, 1.8), (0.6, 0)], 1.8)


def test_slight_contradiction_reads_the_midpoint():
    # search of an ss_cold mismatch sample on the extracted core: the last two
    # strobes disagree by 0.37 mV
    pairs = [(0.35, 1.62), (-15.17, 0), (-6.51, 1.62), (-9.98, 0), (-7.40, 0),
             (-5.88, 1.62), (-5.88, 1.62), (-5.63, 1.62), (-5.26, 0.01)]
    assert decision.trip_point(pairs, 1.62) == pytest.approx((-5.63 - 5.26) / 2)


def test_trip_moves_the_point_along_the_slope():
    assert decision.crossing(6, 3, -6, -9, trip=1) == pytest.approx(4)
    assert decision.crossing(6, 3, -6, -9, trip=-1) == pytest.approx(2)
    raised = [(diff + 1, dec) for diff, dec in SEARCH]
    assert decision.figures(log(pairs=raised))["error_ua"] == pytest.approx(3.99)


def test_missing_search_strobe_fails():
    found = log()
    del found["decision_search_dec_4"]
    with pytest.raises(results.MissingFigure):
        decision.figures(found)


def test_hand_over_figures():
    values = decision.figures(log(hold_mv_0=-40, hold_mv_1=4, hold_mv_2=2, hold_mv_3=-2, hold_mv_4=8, dip_mv_3=30))
    assert values["hold_mv"] == pytest.approx(3)
    assert values["dip_mv"] == pytest.approx(30)
    assert values["cascode_margin_mv"] == pytest.approx(120)


def test_laser_deviation_keeps_the_larger_side_and_its_sign():
    assert decision.laser_and_reference(log())["laser_dev_pct"] == pytest.approx(-0.7)
    assert decision.laser_and_reference(log(laser_dev_high_pct=1.2))["laser_dev_pct"] == pytest.approx(1.2)
    values = decision.laser_and_reference(log())
    assert values["iref_ripple_mv"] == pytest.approx(0.1)
    assert values["iref_spike_mv"] == pytest.approx(0.6)


def test_missing_laser_figure_fails():
    with pytest.raises(results.MissingFigure):
        decision.laser_and_reference(log(laser_dev_low_pct="missing"))


def test_largest_dip_either_order():
    assert decision.hand_over(log(dip_mv_0=40, dip_mv_7=5))["dip_mv"] == pytest.approx(40)
    assert decision.hand_over(log(dip_mv_0=5, dip_mv_7=40))["dip_mv"] == pytest.approx(40)


def test_all_ones_has_no_hold_figures():
    values = decision.hand_over(log(zero_density=0))
    assert set(values) == {"cascode_margin_mv"}


def test_missing_hold_fails():
    found = log()
    del found["decision_hold_mv_2"]
    with pytest.raises(results.MissingFigure):
        decision.hand_over(found)
