"""Figures of the flow run."""

import importlib.util
import json
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "flow_figures.py"
spec = importlib.util.spec_from_file_location("flow_figures", SCRIPT)
flow_figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_figures)

SLACK_LOG = """\
OpenROAD 26Q2
[INFO ODB-0227] LEF file: sky130_fd_sc_hd_merged.lef
slack setup slow 0.2025
slack hold slow 0.4791
slack setup fast 1.4168
slack hold fast 0.1370
""".splitlines()


def route_metrics(**values):
    metrics = {
        "detailedroute__route__drc_errors": 0,
        "detailedroute__antenna__violating__nets": 0,
        "detailedroute__route__wirelength": 4210,
    }
    metrics.update(values)
    return json.dumps(metrics)


def test_known_slacks():
    worst = flow_figures.parse_slacks(SLACK_LOG)
    assert worst["setup"] == pytest.approx(0.2025)
    assert worst["hold"] == pytest.approx(0.1370)


@pytest.mark.parametrize("slow, fast", [(-0.3, 0.4), (0.4, -0.3)])
def test_worst_corner_in_both_orders(slow, fast):
    lines = [f"slack setup slow {slow}", f"slack setup fast {fast}",
             "slack hold slow 0.2", "slack hold fast 0.1"]
    assert flow_figures.parse_slacks(lines)["setup"] == pytest.approx(-0.3)


@pytest.mark.parametrize("dropped", range(4))
def test_missing_slack_fails(dropped):
    lines = [line for line in SLACK_LOG if line.startswith("slack")]
    del lines[dropped]
    with pytest.raises(flow_figures.FigureError, match="missing"):
        flow_figures.parse_slacks(lines)


@pytest.mark.parametrize("garbled", ["slack setup slow nan", "slack setup slow 1e+30",
                                     "slack setup slow -", "slack setup typical 0.1"])
def test_garbled_slack_fails(garbled):
    lines = [garbled if line.startswith("slack setup slow") else line for line in SLACK_LOG]
    with pytest.raises(flow_figures.FigureError):
        flow_figures.parse_slacks(lines)


def test_repeated_slack_fails():
    with pytest.raises(flow_figures.FigureError, match="twice"):
        flow_figures.parse_slacks(SLACK_LOG + ["slack hold fast 0.5"])


def test_known_violations():
    text = route_metrics(**{"detailedroute__route__drc_errors": 3,
                            "detailedroute__antenna__violating__nets": 2})
    assert flow_figures.parse_violations(text) == 5


@pytest.mark.parametrize("key", flow_figures.ROUTE_KEYS)
def test_missing_route_metric_fails(key):
    metrics = json.loads(route_metrics())
    del metrics[key]
    with pytest.raises(flow_figures.FigureError, match=key):
        flow_figures.parse_violations(json.dumps(metrics))


@pytest.mark.parametrize("text", ["", "{", route_metrics(**{"detailedroute__route__drc_errors": "ERR"}),
                                  route_metrics(**{"detailedroute__route__drc_errors": -1})])
def test_garbled_route_metrics_fail(text):
    with pytest.raises(flow_figures.FigureError):
        flow_figures.parse_violations(text)


POWER_LOG = """\
Total                  4.50e-04   8.94e-05   7.11e-10   5.39e-04 100.0%
power typical total_w 0.000540 leakage_w 7.1e-10 supply_v 1.80
power leaky total_w 0.000659 leakage_w 1.95e-6 supply_v 1.95
""".splitlines()


def test_known_power():
    power = flow_figures.parse_power(POWER_LOG)
    assert power["active_ua"] == pytest.approx(300)
    assert power["leakage_ua"] == pytest.approx(1.0)


def test_power_corners_in_either_order():
    power = flow_figures.parse_power(list(reversed(POWER_LOG)))
    assert power["active_ua"] == pytest.approx(300)
    assert power["leakage_ua"] == pytest.approx(1.0)


@pytest.mark.parametrize("dropped", [1, 2])
def test_missing_power_fails(dropped):
    lines = list(POWER_LOG)
    del lines[dropped]
    with pytest.raises(flow_figures.FigureError):
        flow_figures.parse_power(lines)


@pytest.mark.parametrize("line", [
    "power typical total_w nan leakage_w 7.1e-10 supply_v 1.80",
    "power typical total_w 0.00054 leakage_w -1 supply_v 1.80",
    "power typical total_w 0.00054 leakage_w 7.1e-10 supply_v 0",
])
def test_garbled_power_fails(line):
    with pytest.raises(flow_figures.FigureError):
        flow_figures.parse_power([line, POWER_LOG[2]])


def test_power_printed_twice_fails():
    with pytest.raises(flow_figures.FigureError):
        flow_figures.parse_power(POWER_LOG + [POWER_LOG[1]])
