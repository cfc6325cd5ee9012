"""Burst codes and loop scores."""

import pytest

from apc import loop, results


def bits_log(codes, supply=1.8, printed=True):
    """A run log as the loop deck prints it: bit levels, most significant first, and the code."""
    lines = []
    for burst, code in enumerate(codes, 1):
        levels = " ".join(str(supply if code >> bit & 1 else 0.002) for bit in range(5, -1, -1))
        lines.append(f"loop_bits_burst{burst}: {levels}")
        if printed:
            lines.append(f"loop_code_burst{burst} = {code}")
    return "\n".join(lines)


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


def test_burst_codes_without_the_printed_code():
    assert loop.burst_codes(bits_log([26, 63, 0], supply=1.62, printed=False), 1.62) == [26, 63, 0]


def test_missing_bit_fails():
    text = bits_log([27, 28]).replace("loop_bits_burst2: 0.002 1.8 1.8 1.8 0.002 0.002", "loop_bits_burst2: 0.002 1.8 1.8 1.8 0.002")
    with pytest.raises(ValueError):
        loop.burst_codes(text, 1.8)


def test_garbled_bit_fails():
    with pytest.raises(results.MissingFigure):
        loop.burst_codes(bits_log([27]).replace("0.002", "0.0x2", 1), 1.8)


def test_missing_burst_fails():
    text = "\n".join(line for line in bits_log([27, 28, 29]).splitlines() if "burst2" not in line)
    with pytest.raises(results.MissingFigure):
        loop.burst_codes(text, 1.8)


def test_code_that_disagrees_with_its_bits_fails():
    with pytest.raises(ValueError):
        loop.burst_codes(bits_log([27, 28]).replace("loop_code_burst2 = 28", "loop_code_burst2 = 29"), 1.8)


def test_no_codes_fails():
    with pytest.raises(results.MissingFigure):
        loop.burst_codes("nothing = 1", 1.8)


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
