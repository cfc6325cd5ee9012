"""Decision noise estimate."""

import math

import pytest

from model import noise

EULER = 0.5772156649015329

# Every comparison sets abs=0: pytest.approx otherwise passes any two values
# within 1e-12 of each other, which covers every variance here.

# Figures as the decks print them at tt
MIRROR_LOG = """\
mirror_vr_mv = 959.332
mirror_current_ua = 536.202
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
mirror_white_pa = 26.899 (estimate)
mirror_corner_khz = 940.76 (estimate)
mirror_reference_share = 0.265016 (estimate)
"""

LATCH_LOG = """\
latch_vr_mv = 959.332
t_start             =  6.854200e-10
latch_integration_ps = 64.698
latch_density_nv = 5.782 (estimate)
latch_corner_mhz = 2.6336 (estimate)
latch_noise_mv = 0.50965 (estimate)
"""


def flicker_variance(white, corner, on_time, lowest=noise.LOWEST_FREQUENCY):
    """Closed form of the integral for S = white * (1 + corner / f), lowest * on_time << 1."""
    logarithm = math.log(1 / (math.pi * lowest * on_time)) + 1.5 - EULER - math.log(2)
    return white / (2 * on_time) + white * corner * logarithm


@pytest.mark.parametrize("on_time", [16e-9, 32e-9, 128e-9])
def test_white_noise_gives_density_over_twice_the_time(on_time):
    white = 7.2e-22
    sigma = noise.mean_current_sigma(white, 0, on_time)
    assert sigma**2 == pytest.approx(white / (2 * on_time), rel=1e-3, abs=0)


def test_white_noise_known_value():
    # 25 pA/rtHz over 32 ns: sqrt(6.25e-22 / 64e-9) = 98.8 nA
    assert noise.mean_current_sigma(6.25e-22, 0, 32e-9) == pytest.approx(98.82e-9, rel=1e-3, abs=0)


@pytest.mark.parametrize("on_time", [16e-9, 128e-9])
def test_flicker_noise_matches_closed_form(on_time):
    sigma = noise.mean_current_sigma(7.2e-22, 9.4e5, on_time)
    assert sigma**2 == pytest.approx(flicker_variance(7.2e-22, 9.4e5, on_time), rel=1e-3, abs=0)


def test_flicker_noise_grows_by_a_log_per_decade():
    white, corner, on_time = 7.2e-22, 9.4e5, 32e-9
    high = noise.mean_current_sigma(white, corner, on_time, lowest_frequency=1e3) ** 2
    low = noise.mean_current_sigma(white, corner, on_time, lowest_frequency=1e2) ** 2
    assert low - high == pytest.approx(white * corner * math.log(10), rel=1e-3, abs=0)


def test_longer_on_time_averages_more():
    short = noise.mean_current_sigma(7.2e-22, 9.4e5, 16e-9)
    long = noise.mean_current_sigma(7.2e-22, 9.4e5, 128e-9)
    assert long < short


@pytest.mark.parametrize("arguments", [(-1e-21, 0, 32e-9), (1e-21, -1, 32e-9), (1e-21, 0, 0), (1e-21, 0, -32e-9)])
def test_current_rejects_bad_arguments(arguments):
    with pytest.raises(ValueError):
        noise.mean_current_sigma(*arguments)


def test_kt_over_c_of_one_picofarad():
    assert noise.thermal_noise(1e-12, 27) == pytest.approx(64.37e-6, abs=0.05e-6)


def test_kt_over_c_follows_temperature_and_capacitance():
    assert noise.thermal_noise(1e-12, -40) == pytest.approx(64.37e-6 * math.sqrt(233.15 / 300.15), rel=1e-3, abs=0)
    assert noise.thermal_noise(4e-12, 27) == pytest.approx(64.37e-6 / 2, rel=1e-3, abs=0)


def test_kt_over_c_rejects_bad_arguments():
    with pytest.raises(ValueError):
        noise.thermal_noise(0, 27)
    with pytest.raises(ValueError):
        noise.thermal_noise(1e-12, -300)


# Capacitances so large that kT/C vanishes
HUGE = 1e6


def test_latch_noise_divides_by_gain():
    # 1.28 mV at 1.28 mV/uA is 1 uA
    sigma = noise.decision_sigma(0, 1.28e-3, 1280, 27, HUGE, HUGE)
    assert sigma == pytest.approx(1e-6, rel=1e-6, abs=0)


def test_mirror_noise_adds_in_quadrature():
    sigma = noise.decision_sigma(3e-6, 5.12e-3, 1280, 27, HUGE, HUGE)
    assert sigma == pytest.approx(5e-6, rel=1e-6, abs=0)


def test_kt_over_c_of_both_nodes():
    # kT/C of 2 pF and of 10.5 pF at 27 C, referred through 1.28 mV/uA
    expected = math.sqrt(64.37e-6**2 / 2 + 64.37e-6**2 / 10.5) / 1280
    assert noise.decision_sigma(0, 0, 1280, 27) == pytest.approx(expected, rel=1e-3, abs=0)
    assert noise.decision_sigma(0, 0, 1280, 27) == pytest.approx(38.8e-9, rel=2e-3, abs=0)


def test_decision_at_typical():
    # Latch 0.51 mV with kT/C of 45.5 and 19.9 uV is 0.5124 mV, 0.4003 uA at
    # 1.28 mV/uA, and with the mirror's 131 nA 0.4212 uA
    sigma = noise.decision_sigma(131e-9, 0.51e-3, 1280, 27)
    assert sigma == pytest.approx(0.4212e-6, rel=1e-3, abs=0)


def test_decision_rejects_bad_arguments():
    with pytest.raises(ValueError):
        noise.decision_sigma(1e-7, 5e-4, 0, 27)
    with pytest.raises(ValueError):
        noise.decision_sigma(-1e-7, 5e-4, 1280, 27)


def test_reads_mirror_figures():
    figures = noise.read_estimates(MIRROR_LOG, "mirror")
    assert figures["white_density"] == pytest.approx((26.899e-12) ** 2, rel=1e-9, abs=0)
    assert figures["corner_frequency"] == pytest.approx(940.76e3, rel=1e-9, abs=0)


def test_reads_latch_figure():
    assert noise.read_estimates(LATCH_LOG, "latch") == {"latch_sigma": pytest.approx(0.50965e-3, rel=1e-9, abs=0)}


def test_last_value_counts():
    figures = noise.read_estimates(LATCH_LOG + "latch_noise_mv = 0.4\n", "latch")
    assert figures["latch_sigma"] == pytest.approx(0.4e-3, abs=0)


@pytest.mark.parametrize("name", ["mirror_white_pa", "mirror_corner_khz"])
def test_missing_figure_raises(name):
    text = "\n".join(line for line in MIRROR_LOG.splitlines() if not line.startswith(name))
    with pytest.raises(ValueError, match=name):
        noise.read_estimates(text, "mirror")


@pytest.mark.parametrize("value", ["", "abc", "nan", "inf", "1.2.3", "-0.5", "0"])
def test_garbled_figure_raises(value):
    with pytest.raises(ValueError, match="latch_noise_mv"):
        noise.read_estimates(LATCH_LOG.replace("latch_noise_mv = 0.50965 (estimate)", f"latch_noise_mv = {value}"), "latch")


def test_empty_log_and_unknown_deck_raise():
    with pytest.raises(ValueError):
        noise.read_estimates("", "latch")
    with pytest.raises(ValueError):
        noise.read_estimates(LATCH_LOG, "comparator")


def test_latch_log_is_not_a_mirror_log():
    with pytest.raises(ValueError, match="mirror_white_pa"):
        noise.read_estimates(LATCH_LOG, "mirror")
