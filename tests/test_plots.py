"""Readers of the datasheet's plot script."""

import importlib.util
import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("plots", ROOT / "scripts/plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)

TRANSISTOR_CODES = [27, 28, 29, 30, 29, 30, 29, 30]
MODEL_CODES = [27, 28, 29, 30, 31, 30, 31, 30]


def loop_log(transistors=TRANSISTOR_CODES, model=MODEL_CODES, extra=""):
    """A loop bench log as the loop command prints it: model codes, progress, transistor codes."""
    lines = [f"model_code_burst{burst} = {code}" for burst, code in enumerate(model, 1)]
    lines.append("loop: simulating the whole loop at tt")
    lines += [f"code_burst{burst} = {code}" for burst, code in enumerate(transistors, 1)]
    lines.append("code_error_lsb = 0")
    return "\n".join(lines) + "\n" + extra


def records(**changes):
    """A small records file of two rates, two zero densities and three differences."""
    sweep = {"0": [-1.0, -2.0], "0.5": [-3.0, None]}
    data = {"corner": "tt", "bits": 64, "rates": [5e8, 1e9], "zero_densities": [0, 0.5],
            "differences_ua": [-25, 0, 25], "difference_rate": 5e8,
            "rate_sweep": {"compensated": sweep, "uncompensated": {"0": [4.0, 9.0], "0.5": [40.0, None]}},
            "difference_sweep": {design: {"0": [-30.0, 0.5, 31.0], "0.5": [-8.0, 0.1, 8.2]}
                                 for design in ("compensated", "uncompensated")},
            "loop": {"rate": 1e9, "zero_density": 0.5, "bits": 32, "start": 26, "seed": 1, "noise_ua": 0.5,
                     "codes": [27, 28, 29, 30], "codes_without_noise": [27, 28, 29, 30]}}
    return data | changes


def test_loop_log_reads_both_sets_of_codes(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(loop_log())
    codes = plots.read_loop_log(path)
    assert codes["transistors"] == TRANSISTOR_CODES
    assert codes["model"] == MODEL_CODES


def test_loop_log_keeps_burst_order_whatever_the_line_order(tmp_path):
    path = tmp_path / "command.log"
    lines = loop_log().splitlines()
    path.write_text("\n".join(reversed(lines)))
    codes = plots.read_loop_log(path)
    assert codes["transistors"] == TRANSISTOR_CODES
    assert codes["model"] == MODEL_CODES


def test_loop_log_missing_fails(tmp_path):
    with pytest.raises(plots.InputError, match="does not exist"):
        plots.read_loop_log(tmp_path / "command.log")


@pytest.mark.parametrize("good, bad", [("code_burst3 = 29", "code_burst3 = 2x9"),
                                       ("model_code_burst2 = 28", "model_code_burst2 = 28.5"),
                                       ("code_burst4 = 30", "code_burst4 =")])
def test_loop_log_garbled_line_fails(tmp_path, good, bad):
    lines = [bad if line == good else line for line in loop_log().splitlines()]
    assert bad in lines
    path = tmp_path / "command.log"
    path.write_text("\n".join(lines))
    with pytest.raises(plots.InputError, match="cannot read a code"):
        plots.read_loop_log(path)


def test_loop_log_code_printed_twice_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(loop_log(extra="code_burst5 = 31\n"))
    with pytest.raises(plots.InputError, match="twice"):
        plots.read_loop_log(path)


def test_loop_log_without_model_codes_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(loop_log(model=[]))
    with pytest.raises(plots.InputError, match="model"):
        plots.read_loop_log(path)


def test_loop_run_needs_every_corner(tmp_path):
    for corner in ("tt", "ss_cold"):
        folder = tmp_path / "spec/loop" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(loop_log())
    assert set(plots.read_loop_run(tmp_path, ["tt", "ss_cold"])) == {"tt", "ss_cold"}
    with pytest.raises(plots.InputError, match="ff_hot"):
        plots.read_loop_run(tmp_path, ["tt", "ss_cold", "ff_hot"])


def test_records_are_read(tmp_path):
    path = tmp_path / "records.json"
    path.write_text(json.dumps(records()))
    found = plots.read_records(path)
    assert found["rate_sweep"]["compensated"][0.5] == [-3.0, None]
    assert found["difference_sweep"]["uncompensated"][0] == [-30.0, 0.5, 31.0]
    assert found["loop"]["codes"] == [27, 28, 29, 30]


def test_records_missing_fails(tmp_path):
    with pytest.raises(plots.InputError, match="does not exist"):
        plots.read_records(tmp_path / "records.json")


@pytest.mark.parametrize("text", [
    '{"corner": "tt", "rates": [5e8, 1e9',
    json.dumps(records(rates=[5e8])),
    json.dumps(records(difference_sweep={"compensated": {"0": [1.0, 2.0], "0.5": [1.0, 2.0, 3.0]}})),
    json.dumps(records(rate_sweep={"compensated": {"0": [-1.0, "x"], "0.5": [-3.0, None]},
                                   "uncompensated": {"0": [4.0, 9.0], "0.5": [40.0, None]}})),
])
def test_records_garbled_fail(tmp_path, text):
    path = tmp_path / "records.json"
    path.write_text(text)
    with pytest.raises(plots.InputError):
        plots.read_records(path)


def test_records_null_in_a_difference_sweep_fails(tmp_path):
    data = records()
    data["difference_sweep"]["compensated"]["0"][1] = None
    path = tmp_path / "records.json"
    path.write_text(json.dumps(data))
    with pytest.raises(plots.InputError, match="difference_sweep"):
        plots.read_records(path)


def waves(points=120):
    header = " time iref_current dac_current node_x node_r ncas"
    rows = [f" {index * 1e-9:.6e} 5.4e-4 1.13e-3 0.96 0.96 1.1" for index in range(points)]
    return "\n".join([header] + rows) + "\n"


def test_waves_are_read(tmp_path):
    path = tmp_path / "wakeup_waves.txt"
    path.write_text(waves())
    columns = plots.read_waves(path)
    assert len(columns["time"]) == 120
    assert columns["ncas"][0] == pytest.approx(1.1)


def test_waves_missing_fails(tmp_path):
    with pytest.raises(plots.InputError, match="no wakeup_waves.txt"):
        plots.read_wakeup(tmp_path)


@pytest.mark.parametrize("damage", [lambda text: text.replace("0.96 0.96", "0.96 nan", 1),
                                    lambda text: text.replace(" 1.1\n", "\n", 1),
                                    lambda text: text.replace("ncas", "vcb")])
def test_waves_garbled_fail(tmp_path, damage):
    path = tmp_path / "wakeup_waves.txt"
    path.write_text(damage(waves()))
    with pytest.raises(plots.InputError):
        plots.read_waves(path)


def test_script_stops_on_a_missing_input(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts/plots.py"), "--records", str(tmp_path / "none.json"),
                           "--out", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "does not exist" in done.stderr
    assert not list(tmp_path.glob("*.png"))
