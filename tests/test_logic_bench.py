"""Figure parsing of the logic bench."""

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "logic_bench.py"
spec = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)

CLEAN_RUN = """\
reset: outputs before, during and after rst_n
FAIL at 12.5 ns: edge: strobe rst_int smp code 1 0 0 33, model 0 0 0 33
soak: 4000 bursts, failures 3
checks = 179607
failures = 3
unknown_outputs = 2
apc_ctrl_tb.sv:452: $finish called at 718360000 (1ps)
""".splitlines()


def test_known_answer():
    assert logic_bench.parse_figures(CLEAN_RUN) == {
        "checks": 179607,
        "failures": 3,
        "unknown_outputs": 2,
    }


def test_progress_lines_are_not_figures():
    figures = logic_bench.parse_figures(CLEAN_RUN)
    assert figures["failures"] != 0
    assert figures["unknown_outputs"] != figures["failures"]


@pytest.mark.parametrize("missing", ["failures", "unknown_outputs", "checks"])
def test_missing_figure_fails(missing):
    lines = [line for line in CLEAN_RUN if not line.startswith(missing + " =")]
    with pytest.raises(logic_bench.BenchError, match=missing):
        logic_bench.parse_figures(lines)


@pytest.mark.parametrize("garbled", ["failures = ", "failures = x", "failures = -1", "failures = 1e3"])
def test_garbled_figure_fails(garbled):
    lines = [garbled if line.startswith("failures =") else line for line in CLEAN_RUN]
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_figures(lines)


def test_repeated_figure_fails():
    with pytest.raises(logic_bench.BenchError, match="twice"):
        logic_bench.parse_figures(CLEAN_RUN + ["failures = 0"])


def test_empty_run_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_figures([])


def test_run_without_checks_fails():
    lines = [line.replace("checks = 179607", "checks = 0") for line in CLEAN_RUN]
    with pytest.raises(logic_bench.BenchError, match="no checks"):
        logic_bench.parse_figures(lines)
