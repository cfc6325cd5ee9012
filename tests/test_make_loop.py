"""The loop command names one valid case."""

import importlib.util
import shlex
import subprocess
from pathlib import Path

import pytest

from apc import limits

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("loop_script", ROOT / "scripts/loop.py")
loop_script = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop_script)


def planned(*settings):
    """The loop script's arguments in the command that make would run."""
    done = subprocess.run(["make", "-n", "loop", *settings], cwd=ROOT, capture_output=True, text=True, check=True)
    lines = [line for line in done.stdout.splitlines() if "scripts/loop.py" in line]
    assert len(lines) == 1, done.stdout
    words = shlex.split(lines[0])
    return words[words.index("scripts/loop.py") + 1:]


def arguments(words):
    return dict(zip(words[::2], words[1::2]))


def test_default_target_is_one_valid_case():
    given = arguments(planned())
    print("make loop runs:", given)
    assert given == {"--corner": "tt", "--rate": "1e9", "--zd": "0.5"}
    assert loop_script.case(given["--corner"], given["--rate"], given["--zd"], limits.corners()) == ("tt", 1e9, 0.5)


def test_settings_reach_the_script():
    given = arguments(planned("CORNER=ss_cold", "RATE=5e8", "ZD=0"))
    assert given == {"--corner": "ss_cold", "--rate": "5e8", "--zd": "0"}


def test_command_has_one_at_for_each_parameter():
    words = loop_script.command("tt", 1e9, 0.5, Path("out"))
    values = [words[i + 1] for i, word in enumerate(words) if word == "--at"]
    assert values == ["rate=1e+09", "zd=0.5"]
    assert not any("," in value for value in values)
    assert words[words.index("--corner") + 1] == "tt"


def test_every_corner_of_the_specification_is_known():
    assert {"tt", "ss_cold", "ff_hot", "sf", "fs"} <= set(limits.corners())


@pytest.mark.parametrize("corner, rate, density", [
    ("nokit", "1e9", "0.5"),
    ("tt", "2e9", "0.5"),
    ("tt", "1e9,zd=0.5", "0.5"),
    ("tt", "1e9", "0.3"),
    ("tt", "1e9", "1"),
    ("tt", "fast", "0.5"),
])
def test_bad_case_is_refused(corner, rate, density):
    with pytest.raises(ValueError):
        loop_script.case(corner, rate, density, limits.corners())


def test_bad_corner_exits_at_once():
    done = subprocess.run(["make", "loop", "CORNER=nokit"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "no corner 'nokit'" in done.stderr


def test_codes_are_read_as_the_run_goes(tmp_path):
    folder = tmp_path / "spec/loop64/tt_rate_1e9_zd_0.5"
    folder.mkdir(parents=True)
    log = folder / "run.log"
    log.write_text("loop_bit5_burst1 = 0\nloop_code_burst1 = 27\n")
    seen = set()
    assert loop_script.new_codes(tmp_path, seen) == [(1, "27")]
    log.write_text(log.read_text() + "loop_code_burst2 = 28\n")
    assert loop_script.new_codes(tmp_path, seen) == [(2, "28")]
    assert loop_script.new_codes(tmp_path, seen) == []


@pytest.mark.parametrize("target", ["loop", "long-gap", "records", "plots"])
def test_simulating_targets_build_the_drawn_core(target):
    # With every target remade, the plan must draw and extract the core that the benches simulate
    done = subprocess.run(["make", "-n", "-B", target], cwd=ROOT, capture_output=True, text=True, check=True)
    print(f"make -n -B {target}:", done.stdout.count("\n"), "lines")
    assert "layout/apc_core.tcl" in done.stdout
    assert "layout/extract.py" in done.stdout
