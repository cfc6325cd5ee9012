"""Long-gap deck from the decision deck."""

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("long_gap", ROOT / "scripts/long_gap.py")
long_gap = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(long_gap)
DECK = (ROOT / "benches/decision.sp").read_text()


def pattern_lines(text):
    lines = text.splitlines()
    first = next(i for i, line in enumerate(lines) if line.startswith("Vpattern "))
    last = next(i for i in range(first + 1, len(lines)) if not lines[i].startswith("+"))
    return lines[first:last]


@pytest.mark.parametrize("rate, density, ones", [(1e9, 0.5, 32), (1e9, 0.75, 16), (5e8, 0, 16)])
def test_every_one_of_both_bursts_is_written_out(rate, density, ones):
    text = long_gap.deck_text(DECK, 125e-6, rate, density)
    pattern = "\n".join(pattern_lines(text))
    print(f"rate {rate:g}, zero density {density}: {pattern.count('+edge} {vdd}')} rising edges")
    assert " r=" not in pattern
    assert pattern.count("+edge} {vdd}") == 4 * ones
    for burst in (1, 2, 3, 4):
        assert f"{{start{burst}+{ones - 1}*period}}" in pattern
    assert f"{{start1+{ones}*period}}" not in pattern


def test_each_burst_follows_the_parked_gap():
    text = long_gap.deck_text(DECK, 125e-6, 1e9, 0.5)
    assert ".param park=0.000125" in text
    assert ".param release1={searchend+park}" in text
    assert ".param release2={end1+8n+park}" in text
    assert ".param release4={end3+8n+park}" in text
    assert re.search(r"(?m)^\.param park=0\.000125\n\.param rate=1e\+09 zd=0\.5", text)


def test_time_points_are_fine_in_the_bursts_and_coarse_in_the_gaps():
    text = long_gap.deck_text(DECK, 125e-6, 1e9, 0.5)
    assert re.search(r"(?m)^\.tran 50p \{tstop\} 0 2e-08$", text)
    times = [float(point.split()[0]) for point in long_gap.tick_points([(0, 1e-9), (100e-6, 100.001e-6)])[1:]]
    steps = [b - a for a, b in zip(times, times[1:])]
    assert max(step for step in steps if step < 1e-6) == pytest.approx(50e-12, rel=1e-3)
    assert times[0] == 0 and times[-1] >= 100.001e-6


def test_changed_deck_fails():
    with pytest.raises(ValueError):
        long_gap.deck_text(DECK.replace(".param release2={end1+32n}", ".param release2={end1+30n}"), 125e-6, 1e9, 0.5)
    with pytest.raises(ValueError):
        long_gap.deck_text(DECK.replace("Vpattern ", "Vdata "), 125e-6, 1e9, 0.5)


def test_includes_point_at_the_project():
    text = long_gap.deck_text(DECK, 125e-6, 1e9, 0.5)
    assert f".include {ROOT}/circuits/apc_analog.sp" in text
    assert f".include {ROOT}/benches/lib/laser.sp" in text
