"""Decision noise estimate from .noise."""

import math

import numpy as np

from apc import results

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# Flicker noise below 1 kHz is taken as a drift of the offset, which the loop follows
LOWEST_FREQUENCY = 1e3

# Figures printed by the decks, with their scale to SI units
FIGURES = {
    "mirror": {"mirror_white_pa": 1e-12, "mirror_corner_khz": 1e3},
    "latch": {"latch_noise_mv": 1e-3},
}

def mean_current_sigma(white_density, corner_frequency, on_time, lowest_frequency=LOWEST_FREQUENCY):
    """RMS of the mirror current's mean over the ones of a burst, in A (estimate).

    The density comes from a small-signal .noise run at a frozen operating point,
    since ngspice has no periodic noise analysis, so the result is an estimate.

    sigma_I^2 = integral of S_i(f) * sinc^2(pi f T_on) df from lowest_frequency up, with
    the one-sided density S_i(f) = white_density * (1 + corner_frequency / f) in A^2/Hz
    and on_time T_on in s. X is reset before each burst, so a decision measures the
    current over its own ones only. Flicker noise slower than lowest_frequency moves
    the decision point like a drift of the offset and is left to it, so the 1/f part
    stays finite.
    """
    if white_density < 0 or corner_frequency < 0:
        raise ValueError(f"noise density {white_density} A^2/Hz and corner {corner_frequency} Hz must not be negative")
    if on_time <= 0 or lowest_frequency <= 0:
        raise ValueError(f"on-time {on_time} s and lowest frequency {lowest_frequency} Hz must be positive")

    def spectrum(frequency):
        return white_density * (1 + corner_frequency / frequency)

    # Log steps up to the first null, then 64 steps a lobe to 1000 lobes
    first_null = 1 / on_time
    top = 1000 * first_null
    below = np.geomspace(lowest_frequency, max(first_null, lowest_frequency), 4001)
    lobes = np.linspace(max(first_null, lowest_frequency), top, 64000)
    variance = 0.0
    for frequency in (below, lobes):
        # np.sinc(x) is sin(pi x) / (pi x)
        weighted = spectrum(frequency) * np.sinc(frequency * on_time) ** 2
        variance += float(np.sum((weighted[1:] + weighted[:-1]) * np.diff(frequency)) / 2)

    # Tail above the last lobe, with sin^2 at its mean of 1/2
    scale = 1 / (2 * math.pi**2 * on_time**2)
    variance += white_density * scale * (1 / top + corner_frequency / (2 * top**2))
    return math.sqrt(variance)


def thermal_noise(capacitance, temperature_c):
    """RMS of kT/C on a capacitance in F at a temperature in C, in V (estimate)."""
    kelvin = temperature_c + ZERO_CELSIUS
    if capacitance <= 0 or kelvin <= 0:
        raise ValueError(f"capacitance {capacitance} F and temperature {temperature_c} C give no kT/C")
    return math.sqrt(BOLTZMANN * kelvin / capacitance)


def decision_sigma(mirror_sigma, latch_sigma, gain, temperature_c,
                   reference_capacitance=2e-12, node_capacitance=10.5e-12):
    """Input-referred RMS noise of one decision, in A of monitor current (estimate).

    sigma_I_total^2 = sigma_I_mirror^2 + (sigma_V / gain)^2, with
    sigma_V^2 = latch^2 + kT/C_R + kT/C_X. Here mirror_sigma is in A, latch_sigma in V
    and gain in V at the strobe per A of monitor current. R samples X after the reset
    opens, so X - R holds the sample switch's noise on C_R and C_X in series, which is
    kT/C_R + kT/C_X.
    """
    if mirror_sigma < 0 or latch_sigma < 0:
        raise ValueError(f"noise {mirror_sigma} A and {latch_sigma} V must not be negative")
    if gain <= 0:
        raise ValueError(f"gain {gain} V/A must be positive")
    voltage_variance = (latch_sigma**2
                        + thermal_noise(reference_capacitance, temperature_c) ** 2
                        + thermal_noise(node_capacitance, temperature_c) ** 2)
    return math.sqrt(mirror_sigma**2 + voltage_variance / gain**2)


def read_estimates(text, deck):
    """The figures that a noise deck printed in its log, in SI units (estimates).

    deck is "mirror" (white_density in A^2/Hz, corner_frequency in Hz) or "latch"
    (latch_sigma in V). The last value printed under each name counts, and words after
    it, such as "(estimate)", are ignored. A figure that is missing, not a number, not
    finite or out of range raises ValueError.
    """
    if deck not in FIGURES:
        raise ValueError(f"no noise deck named {deck!r}; expected one of {', '.join(FIGURES)}")
    printed = {name: values[-1] for name, values in results.read(text).items()}

    values = {}
    for name, scale in FIGURES[deck].items():
        if name not in printed:
            raise ValueError(f"noise_{deck}: {name} was not printed")
        try:
            value = float(printed[name])
        except ValueError:
            raise ValueError(f"noise_{deck}: {name} = {printed[name]!r} is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"noise_{deck}: {name} = {printed[name]} is not a finite, non-negative figure")
        values[name] = value * scale

    if deck == "mirror":
        if values["mirror_white_pa"] <= 0:
            raise ValueError("noise_mirror: mirror_white_pa is zero")
        return {"white_density": values["mirror_white_pa"] ** 2,
                "corner_frequency": values["mirror_corner_khz"]}
    if values["latch_noise_mv"] <= 0:
        raise ValueError("noise_latch: latch_noise_mv is zero")
    return {"latch_sigma": values["latch_noise_mv"]}
