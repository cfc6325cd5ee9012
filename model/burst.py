"""X - R over one burst and the decision point."""

from dataclasses import dataclass

from . import noise
from .parameters import MEASURED_ONE_NS

# The counter's sequence: data starts 4 ns after R is sampled, and the strobe
# comes one 250 MHz cycle after the last bit
STROBE_DELAY_NS = 4.0
# The rates over which the edge charges, measured at 1 Gb/s, are taken to hold
RATES = (50e6, 1e9)
# Each zero density's fixed pattern (bits, ones), the one with the most falling edges
PATTERNS = {0.25: (4, 3), 0.5: (2, 1), 0.75: (4, 1)}
# R's MIM capacitor, which samples X's kT/C noise with X's own
REFERENCE_CAPACITANCE_PF = 2.0


@dataclass(frozen=True)
class Burst:
    """One burst: rate in bit/s, zero density, and length in bits."""

    rate: float
    zero_density: float
    bits: int

    def __post_init__(self):
        low, high = RATES
        if not low <= self.rate <= high:
            raise ValueError(f"rate {self.rate:g} b/s is outside the model's range of {low:g} to {high:g} b/s")
        if self.zero_density != 0 and self.zero_density not in PATTERNS:
            raise ValueError(f"zero density {self.zero_density:g} has no pattern; choose 0, 0.25, 0.5 or 0.75")
        if not isinstance(self.bits, int) or self.bits <= 0:
            raise ValueError(f"a burst of {self.bits} bits is not a positive whole number")
        period = self.pattern()[0]
        if self.bits % period:
            raise ValueError(f"a burst of {self.bits} bits is not a whole number of {period}-bit patterns")

    def pattern(self):
        """Bits and ones of one pattern period; all ones form one period."""
        return PATTERNS.get(self.zero_density, (self.bits, self.bits))

    @property
    def bit_ns(self):
        return 1e9 / self.rate

    def ones(self):
        """Length in bits of each run of ones, in order."""
        period, ones = self.pattern()
        return [ones] * (self.bits // period)


def strobe_voltage(parameters, burst, monitor_ua, clamped=True):
    """X - R at the strobe in mV, for a monitor current of monitor_ua during the ones.

    Each run of ones is a rising edge, the integration, and a falling edge:
        C dU = (Imon - Im) tau_rise + q_rise - g_rise U
        C dU = (Imon - Im) (n t_bit - 1 ns)
        C dU = (Imon - Im) tau_fall + q_fall - g_fall U
    where tau_rise and tau_fall hold the measured 1 ns one between them. The
    leakage acts from the first bit to the strobe. X stays between its clamps."""
    p = parameters
    capacitance = p.capacitance_pf
    difference = monitor_ua - p.mirror_ua
    period_ns = burst.pattern()[0] * burst.bit_ns
    low, high = p.clamp_low_mv - p.rest_mv, p.clamp_high_mv - p.rest_mv
    u = p.pedestal_mv
    for ones in burst.ones():
        u += (difference * p.rise_time_ns + p.rise_charge_fc - p.rise_tie_pf * u) / capacitance
        u += difference * (ones * burst.bit_ns - MEASURED_ONE_NS) / capacitance
        u += (difference * p.fall_time_ns + p.fall_charge_fc - p.fall_tie_pf * u) / capacitance
        u += p.leakage_ua * period_ns / capacitance
        if clamped:
            u = min(max(u, low), high)
    return u + p.leakage_ua * STROBE_DELAY_NS / capacitance


@dataclass(frozen=True)
class DecisionPoint:
    """Monitor current at which the decision flips, its error against the reference, and the slope there."""

    monitor_ua: float
    error_ua: float
    slope_mv_per_ua: float


def decision_point(parameters, burst):
    """Where X - R at the strobe reaches the latch's trip point; X - R is linear in the monitor current."""
    base = strobe_voltage(parameters, burst, parameters.mirror_ua, clamped=False)
    slope = strobe_voltage(parameters, burst, parameters.mirror_ua + 1.0, clamped=False) - base
    if slope <= 0:
        raise ValueError(f"X - R does not rise with the monitor current (slope {slope:g} mV/uA)")
    monitor = parameters.mirror_ua + (parameters.trip_mv - base) / slope
    return DecisionPoint(monitor, monitor - parameters.reference_ua, slope)


def input_noise_ua(parameters, burst):
    """Input-referred rms noise of one decision in uA of monitor current, an estimate from .noise."""
    p = parameters
    on_ns = sum(burst.ones()) * burst.bit_ns
    slope = decision_point(p, burst).slope_mv_per_ua
    mirror = noise.mean_current_sigma(p.mirror_noise_white_a2_per_hz, p.mirror_noise_corner_hz, on_ns * 1e-9)
    return 1e6 * noise.decision_sigma(mirror, p.latch_noise_mv * 1e-3, slope * 1e3, p.temperature_c,
                                      REFERENCE_CAPACITANCE_PF * 1e-12, p.capacitance_pf * 1e-12)
