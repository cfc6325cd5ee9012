"""Per-burst model: equations, parameter extraction, loop and command line."""

import json
import math
from dataclasses import asdict

import pytest

from apc import results
from model import __main__ as command
from model import burst as bursts
from model import loop, parameters
from model.parameters import ParameterError, Parameters

# An ideal comparator: no charge, tie, leakage, pedestal or offset
IDEAL = dict(kit="sky130", corner="tt", supply_v=1.8, temperature_c=27.0,
             capacitance_pf=10.0, mirror_ua=540.0, reference_ua=540.0,
             rise_charge_fc=0.0, fall_charge_fc=0.0, rise_tie_pf=0.0, fall_tie_pf=0.0,
             rise_time_ns=0.5, fall_time_ns=0.5,
             leakage_ua=0.0, pedestal_mv=0.0, trip_mv=0.0,
             laser30_ua=540.0, lsb_ua=18.0, rest_mv=950.0, clamp_low_mv=550.0, clamp_high_mv=1750.0,
             mirror_noise_white_a2_per_hz=0.0, mirror_noise_corner_hz=0.0, latch_noise_mv=0.0)


def ideal(**changes):
    return Parameters(**(IDEAL | changes))


GIGABIT = bursts.Burst(1e9, 0.5, 64)


# Equations with known answers

def test_ideal_point_is_the_mirror_current():
    point = bursts.decision_point(ideal(mirror_ua=545.0), GIGABIT)
    assert point.monitor_ua == pytest.approx(545.0)
    assert point.error_ua == pytest.approx(5.0)


def test_slope_is_ones_time_over_capacitance():
    # 32 ones of 1 ns on 10 pF: 3.2 mV/uA; 64 ones of 2 ns: 12.8 mV/uA
    assert bursts.decision_point(ideal(), GIGABIT).slope_mv_per_ua == pytest.approx(3.2)
    assert bursts.decision_point(ideal(), bursts.Burst(5e8, 0, 64)).slope_mv_per_ua == pytest.approx(12.8)


def test_positive_edge_charge_lowers_the_point():
    # 10 fC a falling edge over 32 ones of 1 ns is 10 uA of monitor current
    point = bursts.decision_point(ideal(fall_charge_fc=10.0), GIGABIT)
    assert point.error_ua == pytest.approx(-10.0)
    # The same charge on the rising edge counts the same
    assert bursts.decision_point(ideal(rise_charge_fc=10.0), GIGABIT).error_ua == pytest.approx(-10.0)


def test_leakage_counts_over_the_burst_and_the_strobe_delay():
    # 0.1 uA over 64 ns and 4 ns against 32 ns of ones
    point = bursts.decision_point(ideal(leakage_ua=0.1), GIGABIT)
    assert point.error_ua == pytest.approx(-0.1 * 68 / 32)


def test_trip_and_pedestal_act_in_opposite_directions():
    slope = 3.2
    assert bursts.decision_point(ideal(trip_mv=1.6), GIGABIT).error_ua == pytest.approx(1.6 / slope)
    assert bursts.decision_point(ideal(pedestal_mv=1.6), GIGABIT).error_ua == pytest.approx(-1.6 / slope)


def test_tie_shrinks_the_slope_geometrically():
    # A tie of 0.5 pF at each falling edge on 10 pF keeps 95 % of U a one:
    # U rises 0.05 mV/uA before the tie and 0.05 mV/uA after it
    point = bursts.decision_point(ideal(fall_tie_pf=0.5), GIGABIT)
    assert point.slope_mv_per_ua == pytest.approx((0.05 * 0.95 + 0.05) * (1 - 0.95 ** 32) / 0.05)
    assert point.error_ua == pytest.approx(0.0)


def test_longer_ones_add_their_length():
    # 1110 at 500 Mb/s: sixteen runs of 6 ns, each 6 ns of integration
    point = bursts.decision_point(ideal(), bursts.Burst(5e8, 0.25, 64))
    assert point.slope_mv_per_ua == pytest.approx(16 * 6 / 10)


def test_clamps_hold_x():
    parameters = ideal()
    assert bursts.strobe_voltage(parameters, GIGABIT, 1540.0) == pytest.approx(800.0)
    assert bursts.strobe_voltage(parameters, GIGABIT, 0.0) == pytest.approx(-400.0)
    assert bursts.strobe_voltage(parameters, GIGABIT, 0.0, clamped=False) < -400.0


# Bursts outside the model

@pytest.mark.parametrize("rate", [1.25e9, 2e9, 10e6, 0])
def test_rate_outside_the_range_fails(rate):
    with pytest.raises(ValueError, match="outside"):
        bursts.Burst(rate, 0.5, 64)


def test_unknown_zero_density_and_length_fail():
    with pytest.raises(ValueError):
        bursts.Burst(1e9, 0.4, 64)
    with pytest.raises(ValueError):
        bursts.Burst(1e9, 0.75, 62)
    with pytest.raises(ValueError):
        bursts.Burst(1e9, 0, 0)


# Parameters

def test_unknown_kit_fails():
    with pytest.raises(ParameterError, match="nokit"):
        ideal(kit="nokit")


def test_unknown_corner_fails():
    with pytest.raises(ParameterError, match="slow_hot"):
        ideal(corner="slow_hot")


@pytest.mark.parametrize("value", [math.nan, math.inf, "536", None, True])
def test_garbled_value_fails(value):
    with pytest.raises(ParameterError):
        ideal(mirror_ua=value)


def test_rest_level_outside_the_clamps_fails():
    with pytest.raises(ParameterError):
        ideal(rest_mv=500.0)


def test_saved_parameters_load_again(tmp_path):
    path = tmp_path / "parameters.json"
    ideal(mirror_ua=541.5).save(path)
    assert parameters.load(path) == ideal(mirror_ua=541.5)


def test_missing_parameter_in_a_file_fails(tmp_path):
    data = asdict(ideal())
    del data["trip_mv"]
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ParameterError, match="trip_mv"):
        parameters.load(path)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"kit": "sky130", ')
    with pytest.raises(ParameterError):
        parameters.load(path)


# Extraction from the block benches' figures

def edges_log(truth, pulses=8, step=18.0, bit=1.0, width=1.2):
    """The figures the edges bench would print for a comparator that follows the model's equations."""
    lines = [f"edges_pulses = {pulses}"]
    for burst, sign in ((1, 1), (2, -1)):
        monitor = truth.mirror_ua + sign * step
        difference = monitor - truth.mirror_ua
        u, time, start = truth.pedestal_mv, 100.0 * burst, 100.0 * burst
        lines.append(f"edges_imon_ua_{burst} = {monitor + 0.0}")
        # The long run's slope, with the leakage on top
        slope = (difference + truth.leakage_ua) / truth.capacitance_pf
        lines.append(f"edges_slope_mv_per_ns_{burst} = {slope}")
        before_time = start
        for one in range(pulses + 1):
            rise = start + 0.5 + 2 * bit * one
            fall = rise + width
            index = 100 * burst + one
            lines += [f"edges_rise_ns_{index} = {rise}", f"edges_fall_ns_{index} = {fall}",
                      f"edges_before_ns_{index} = {before_time}", f"edges_before_mv_{index} = {u}"]
            if one == pulses:
                break
            middle_time = (rise + fall) / 2
            u += (difference * truth.rise_time_ns + truth.rise_charge_fc - truth.rise_tie_pf * u
                  + truth.leakage_ua * (middle_time - before_time)) / truth.capacitance_pf
            lines.append(f"edges_middle_mv_{index} = {u}")
            next_time = (fall + rise + 2 * bit) / 2
            u += (difference * truth.fall_time_ns + truth.fall_charge_fc - truth.fall_tie_pf * u
                  + truth.leakage_ua * (next_time - middle_time)) / truth.capacitance_pf
            before_time = next_time
    return "\n".join(lines)


def test_edges_recover_their_parameters():
    truth = ideal(capacitance_pf=10.8, mirror_ua=536.2, rise_charge_fc=-38.8, fall_charge_fc=42.7,
                  rise_tie_pf=0.5, fall_tie_pf=0.25, rise_time_ns=0.50, fall_time_ns=0.55,
                  leakage_ua=0.3, pedestal_mv=-1.1)
    found, residual = parameters.from_edges(results.read(edges_log(truth)), truth.leakage_ua)
    for name, value in found.items():
        assert value == pytest.approx(getattr(truth, name), rel=1e-6, abs=1e-6), name
    assert residual < 1e-6


def test_edges_with_a_missing_one_fail():
    text = "\n".join(line for line in edges_log(ideal()).splitlines() if "edges_middle_mv_203" not in line)
    with pytest.raises(results.MissingFigure):
        parameters.from_edges(results.read(text), 0.0)


def test_edges_with_a_garbled_value_fail():
    text = edges_log(ideal()).replace("edges_slope_mv_per_ns_2 = ", "edges_slope_mv_per_ns_2 = x")
    with pytest.raises(results.MissingFigure):
        parameters.from_edges(results.read(text), 0.0)


def test_dc_figures():
    text = "\n".join(["dc_iref_ua = 536.1", "dc_laser30_ua = 536.09", "dc_laser29_ua = 518.2", "dc_laser31_ua = 554.2",
                      "dc_leak_ua = -0.02", "dc_vr_mv = 956.7", "dc_clamp_low_mv = 563.4", "dc_clamp_high_mv = 1773.6"])
    found = parameters.from_dc(results.read(text))
    assert found["lsb_ua"] == pytest.approx(18.0)
    assert found["leakage_ua"] == -0.02
    with pytest.raises(results.MissingFigure):
        parameters.from_dc(results.read(text.replace("dc_laser31_ua = 554.2", "")))


def test_latch_trip_from_its_search():
    pairs = [(0.1, 0.0), (16.0, 1.8), (8.0, 1.8), (4.0, 1.8), (2.0, 1.8), (1.0, 1.8), (0.6, 1.8), (0.4, 0.0), (0.5, 0.0)]
    text = "latch_supply_v = 1.8\n" + "\n".join(f"latch_search_mv_{k} = {mv}\nlatch_search_dec_{k} = {dec}"
                                                 for k, (mv, dec) in enumerate(pairs))
    assert parameters.from_latch(results.read(text))["trip_mv"] == pytest.approx(0.55)


# Loop

def test_loop_climbs_and_dithers_about_balance():
    # Decision point 8 uA under code 30's current: code 30 counts down, 29 up
    parameters_ = ideal(mirror_ua=532.0)
    codes = loop.codes(parameters_, bursts.Burst(1e9, 0.5, 32), 26, 8)
    assert codes == [27, 28, 29, 30, 29, 30, 29, 30]


def test_loop_from_above_comes_down():
    codes = loop.codes(ideal(mirror_ua=548.0), bursts.Burst(1e9, 0.5, 32), 34, 6)
    assert codes == [33, 32, 31, 30, 31, 30]


def test_loop_saturates():
    assert loop.codes(ideal(mirror_ua=5000.0), GIGABIT, 61, 4) == [62, 63, 63, 63]
    assert loop.codes(ideal(trip_mv=-10000.0), GIGABIT, 2, 4) == [1, 0, 0, 0]


def test_loop_start_outside_the_codes_fails():
    with pytest.raises(ValueError):
        loop.codes(ideal(), GIGABIT, 64, 4)


# Command line

def write(tmp_path, parameters_):
    path = tmp_path / "parameters.json"
    parameters_.save(path)
    return str(path)


def test_command_prints_the_point(tmp_path, capsys):
    command.main(["decision", write(tmp_path, ideal(mirror_ua=545.0))])
    out = capsys.readouterr().out
    assert "error_ua = 5" in out


def test_command_refuses_a_rate_outside_the_range(tmp_path):
    with pytest.raises(SystemExit) as stop:
        command.main(["decision", write(tmp_path, ideal()), "--rate", "2e9"])
    assert "outside" in str(stop.value.code)


def test_command_refuses_an_unknown_kit(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(asdict(ideal()) | {"kit": "nokit"}))
    with pytest.raises(SystemExit) as stop:
        command.main(["loop", str(path)])
    assert "nokit" in str(stop.value.code)


def test_command_refuses_a_missing_file(tmp_path):
    with pytest.raises(SystemExit) as stop:
        command.main(["decision", str(tmp_path / "none.json")])
    assert stop.value.code != 0


# Decks for the block benches

def test_deck_puts_the_corner_first_and_the_settings_last():
    from model import spice
    text = spice.deck_text("benches/model/latch.sp", "/corner/header.spice", "/corner/cells.spice", {"rest": 0.85})
    lines = text.splitlines()
    assert lines[0].startswith("* Model bench: latch trip point")
    assert lines[1:3] == [".include /corner/header.spice", ".include /corner/cells.spice"]
    assert lines[-2:] == [".param rest=0.85", ".end"]
    assert sum(line.strip().lower() == ".end" for line in lines) == 1
    # The latch's own file is written out in place of its .include
    assert any(line.startswith(".subckt apc_latch") for line in lines)
    assert not any(line.lower().startswith(".include ../") for line in lines)
