"""Burst codes and loop scores."""

import pytest

from apc import loop, results


def bits_log(codes, supply=1.8):
    lines = []
    for burst, code in enumerate(codes, 1):
        for bit in range(6):
            lines.append(f"loop_bit{bit}_burst{burst} = {supply if code >> bit & 1 else 0.002}")
    return results.read("\n".join(lines))


def test_code_from_levels():
    assert loop.code_from_levels([0, 1.8, 1.8, 0, 1.8, 0], 1.8) == 26
    assert loop.code_from_levels([1.8, 0, 0, 0, 0, 0], 1.8) == 32
    assert loop.code_from_levels([0, 0, 0, 0, 0, 1.8], 1.8) == 1


def test_level_between_rails_fails():
    with pytest.raises(ValueError):
        loop.code_from_levels([0, 0.9, 1.8, 0, 1.8, 0], 1.8)


def test_burst_codes_round_trip():
    codes = [27, 28, 29, 30, 31, 30, 29, 30]
    assert loop.burst_codes(bits_log(codes), 1.8) == codes


def test_missing_bit_fails():
    found = bits_log([27, 28])
    del found["loop_bit3_burst2"]
    with pytest.raises(results.MissingFigure):
        loop.burst_codes(found, 1.8)


def test_no_codes_fails():
    with pytest.raises(results.MissingFigure):
        loop.burst_codes(results.read("nothing = 1"), 1.8)


def test_error_against_balance_reads_bursts_six_to_eight():
    assert loop.error_against_balance([26, 27, 28, 29, 30, 31, 30, 29]) == 1
    assert loop.error_against_balance([26, 27, 28, 29, 30, 28, 30, 30]) == 2
    assert loop.error_against_balance([26, 27, 28, 29, 30, 30, 30, 32]) == 2
    assert loop.error_against_balance([40, 40, 40, 40, 40, 30, 30, 30]) == 0


def test_error_against_balance_needs_eight_bursts():
    with pytest.raises(ValueError):
        loop.error_against_balance([26, 27, 28, 29, 30, 30, 30])


def test_model_score_forgives_a_tie_at_balance():
    assert loop.error_against_model([26, 27, 28, 29, 30, 31, 30, 31], [26, 27, 28, 29, 29, 30, 29, 30]) == 1
    assert loop.error_against_model([26, 27, 28, 29, 30, 29, 30, 29], [26, 27, 28, 29, 30, 31, 30, 31]) == 1
    assert loop.error_against_model([26, 27, 28, 29, 30, 30, 29, 30], [26, 27, 28, 29, 29, 30, 29, 30]) == 0


def test_model_score_counts_the_distance_both_ways():
    assert loop.error_against_model([26, 27, 28, 29, 30, 32, 30, 31], [26, 27, 28, 29, 29, 30, 29, 30]) == 2
    assert loop.error_against_model([26, 27, 28, 29, 30, 28, 30, 30], [26, 27, 28, 29, 31, 30, 31, 30]) == 2
