"""Parameters of the per-burst model."""

import json
import math
from dataclasses import asdict, dataclass, fields

import numpy

from apc import decision, limits, results

KITS = ("sky130",)
EDGE_BURSTS = (1, 2)
# The edges bench's isolated ones last one bit at 1 Gb/s
MEASURED_ONE_NS = 1.0


class ParameterError(ValueError):
    """A parameter that is missing, garbled or outside what the model can use."""


@dataclass(frozen=True)
class Parameters:
    """One corner's parameters: units are uA, ns, pF, fC and mV, so that uA x ns / pF is mV."""

    kit: str
    corner: str
    supply_v: float
    temperature_c: float

    # Integration on X during the ones
    capacitance_pf: float
    mirror_ua: float
    reference_ua: float

    # Charge into X at each edge of D, less a tie toward R while the switches overlap
    rise_charge_fc: float
    fall_charge_fc: float
    rise_tie_pf: float
    fall_tie_pf: float
    rise_time_ns: float
    fall_time_ns: float

    # Holding and deciding
    leakage_ua: float
    pedestal_mv: float
    trip_mv: float

    # DAC and node levels
    laser30_ua: float
    lsb_ua: float
    rest_mv: float
    clamp_low_mv: float
    clamp_high_mv: float

    # Noise, an estimate from .noise
    mirror_noise_white_a2_per_hz: float
    mirror_noise_corner_hz: float
    latch_noise_mv: float

    def __post_init__(self):
        if self.kit not in KITS:
            raise ParameterError(f"kit {self.kit!r} is not one the model knows ({', '.join(KITS)})")
        known = limits.corners()
        if self.corner not in known:
            raise ParameterError(f"corner {self.corner!r} is not one of {', '.join(known)}")
        for field in fields(self)[2:]:
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ParameterError(f"{field.name} = {value!r} is not a finite number")
        for name in ("capacitance_pf", "mirror_ua", "reference_ua", "lsb_ua", "laser30_ua", "supply_v"):
            if getattr(self, name) <= 0:
                raise ParameterError(f"{name} = {getattr(self, name):g} must be positive")
        if not self.clamp_low_mv < self.rest_mv < self.clamp_high_mv:
            raise ParameterError(f"the rest level {self.rest_mv:g} mV is not between the clamps "
                                 f"{self.clamp_low_mv:g} and {self.clamp_high_mv:g} mV")

    def save(self, path):
        path.write_text(json.dumps(asdict(self), indent=1) + "\n")


def load(path):
    """Parameters from a file that save wrote."""
    try:
        data = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ParameterError(f"{path}: {error}") from None
    if not isinstance(data, dict):
        raise ParameterError(f"{path} holds no parameter table")
    names = [field.name for field in fields(Parameters)]
    missing = [name for name in names if name not in data]
    unknown = [name for name in data if name not in names]
    if missing or unknown:
        raise ParameterError(f"{path}: missing {', '.join(missing) or 'nothing'}; unknown {', '.join(unknown) or 'nothing'}")
    return Parameters(**data)


def from_dc(found):
    """Reference, DAC, leakage and levels from the operating points."""
    laser29, laser31 = results.last(found, "dc_laser29_ua"), results.last(found, "dc_laser31_ua")
    return {"reference_ua": results.last(found, "dc_iref_ua"),
            "laser30_ua": results.last(found, "dc_laser30_ua"),
            "lsb_ua": (laser31 - laser29) / 2,
            "leakage_ua": results.last(found, "dc_leak_ua"),
            "rest_mv": results.last(found, "dc_vr_mv"),
            "clamp_low_mv": results.last(found, "dc_clamp_low_mv"),
            "clamp_high_mv": results.last(found, "dc_clamp_high_mv")}


# Strobes of the latch deck's search; the latch alone has no leakage into x
# and no history from bursts, so its search halves its steps
LATCH_SEARCH_STROBES = 9


def from_latch(found):
    """The latch's trip point from its search."""
    supply = results.last(found, "latch_supply_v")
    pairs = [(results.last(found, f"latch_search_mv_{k}"), results.last(found, f"latch_search_dec_{k}"))
             for k in range(LATCH_SEARCH_STROBES)]
    return {"trip_mv": decision.trip_point(pairs, supply)}


def edge_samples(found):
    """For each isolated one of each burst: (burst, the zero's middle before it, D's rise and fall in ns,
    X - R in the zero's middle before it, in its own middle, and in the zero's middle after it)."""
    pulses = results.last(found, "edges_pulses")
    if pulses < 4 or pulses != int(pulses):
        raise ParameterError(f"the edges bench printed {pulses:g} isolated ones a burst, at least 4 are needed")
    samples = []
    for burst in EDGE_BURSTS:
        def value(name, one):
            return results.last(found, f"edges_{name}_{100 * burst + one}")
        for one in range(int(pulses)):
            samples.append((burst, value("before_ns", one), value("rise_ns", one), value("fall_ns", one),
                            value("before_ns", one + 1), value("before_mv", one), value("middle_mv", one),
                            value("before_mv", one + 1)))
    return samples


def from_edges(found, leakage_ua):
    """Capacitance, mirror current and the charge at each edge, from the edges bench.

    The long run of each burst gives the slope of X - R at two monitor
    currents: their difference is the capacitance, and either slope then
    gives the mirror's current. Each half of every isolated one, from the
    zero's middle to the one's middle and on to the next zero's middle, is then
    C dU = (Imon - Im) tau + q - g U + leakage dt, with U at the start of the
    half, and a least-squares fit over both bursts gives tau, q and g for the
    rising and for the falling edge. The first one of each burst starts from
    the pedestal that R's sampling left."""
    monitor = {burst: results.last(found, f"edges_imon_ua_{burst}") for burst in EDGE_BURSTS}
    slope = {burst: results.last(found, f"edges_slope_mv_per_ns_{burst}") for burst in EDGE_BURSTS}
    if slope[1] == slope[2]:
        raise ParameterError("the two bursts of the edges bench have the same slope")
    capacitance = (monitor[1] - monitor[2]) / (slope[1] - slope[2])
    if capacitance <= 0:
        raise ParameterError(f"the edges bench gives a capacitance of {capacitance:g} pF")
    mirror = sum(monitor[burst] + leakage_ua - capacitance * slope[burst] for burst in EDGE_BURSTS) / len(EDGE_BURSTS)

    rise_rows, rise_charge, fall_rows, fall_charge, pedestals = [], [], [], [], {}
    for burst, start, rise, fall, end, before, middle, after in edge_samples(found):
        difference = monitor[burst] - mirror
        centre = (rise + fall) / 2
        pedestals.setdefault(burst, before)
        rise_rows.append([difference, 1.0, -before])
        rise_charge.append(capacitance * (middle - before) - leakage_ua * (centre - start))
        fall_rows.append([difference, 1.0, -middle])
        fall_charge.append(capacitance * (after - middle) - leakage_ua * (end - centre))
    (rise_time, rise_q, rise_tie), rise_rms = fit(rise_rows, rise_charge)
    (fall_time, fall_q, fall_tie), fall_rms = fit(fall_rows, fall_charge)
    return {"capacitance_pf": capacitance, "mirror_ua": mirror,
            "rise_charge_fc": rise_q, "rise_tie_pf": rise_tie, "rise_time_ns": rise_time,
            "fall_charge_fc": fall_q, "fall_tie_pf": fall_tie, "fall_time_ns": fall_time,
            "pedestal_mv": sum(pedestals.values()) / len(pedestals)}, max(rise_rms, fall_rms)


def fit(rows, values):
    """Least-squares coefficients and the rms residual."""
    matrix, target = numpy.array(rows), numpy.array(values)
    coefficients, _, rank, _ = numpy.linalg.lstsq(matrix, target, rcond=None)
    if rank < matrix.shape[1]:
        raise ParameterError("the edges bench's ones do not separate time, charge and tie")
    residual = matrix @ coefficients - target
    return [float(value) for value in coefficients], float(numpy.sqrt(numpy.mean(residual ** 2)))
