import math
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import pytest

from topcsa import nodesets, spice

ROOT = Path(__file__).resolve().parent.parent
EXAMPLES = ROOT / "examples"
FIGURE = re.compile(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$")
# Either example takes 2 to 7 s. The bound catches a deck that reads the kit through .lib (7 s more) or falls back
# on gmin stepping (10 s more).
MOST_SECONDS = 12
PINS = ["tp_en", "gtrim2", "gtrim1", "gtrim0", "ptrim2", "ptrim1", "ptrim0"]


class ExampleError(RuntimeError):
    """An example that ngspice could not run, or whose output lacks a figure."""


def run_example(deck, folder):
    """ngspice's output for deck, run in batch mode and one thread from folder, and its time in seconds.

    folder gets the kit's ngspice settings as its .spiceinit, as a user's run folder does.
    """
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the examples can't find the kit's models")
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on the path, so the examples can't be run")
    settings = Path(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "spinit")
    if not settings.is_file():
        pytest.fail(f"{settings}: no such file, so the run folder can't get the kit's ngspice settings")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(settings.read_text() + "\nset num_threads=1\n")
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                            env=os.environ | {"OMP_NUM_THREADS": "1"})
    seconds = time.monotonic() - start
    text = result.stdout + result.stderr
    failures = [line.strip() for line in text.splitlines() if spice.FAILURE.search(line) or "Could not find" in line]
    if result.returncode != 0 or failures:
        raise ExampleError(f"{deck.name}: {failures[0] if failures else f'exit {result.returncode}'}")
    return text, seconds


def figures(text, names):
    """{name: value} of the 'name = number' lines that an example printed, for every name asked for."""
    printed = dict(FIGURE.findall(text))
    found = {}
    for name in names:
        if name not in printed:
            raise ExampleError(f"no figure {name} in the output")
        try:
            found[name] = float(printed[name])
        except ValueError:
            raise ExampleError(f"{name} = {printed[name]} is not a number") from None
        if not math.isfinite(found[name]):
            raise ExampleError(f"{name} = {printed[name]} is not finite")
    return found


def assert_clean_operating_point(text):
    assert nodesets.stepping(text) == 0, "the operating point needed gmin or source stepping"
    assert "Nodeset on non-existent node" not in text


# TWO CHANNELS

def test_two_channels_run_from_a_scratch_folder(tmp_path):
    text, seconds = run_example(EXAMPLES / "two_channels.sp", tmp_path / "run")
    print(f"two_channels.sp took {seconds:.1f} s")
    assert_clean_operating_point(text)
    found = figures(text, ["baseline_a_mv", "baseline_b_mv", "input_a_mv", "input_b_mv", "supply_ua"])
    for channel in "ab":
        assert 240 <= found[f"baseline_{channel}_mv"] <= 360
        assert 800 <= found[f"input_{channel}_mv"] <= 1100
    # The channels are alike and draw no mismatch, so they rest at one level.
    assert found["baseline_a_mv"] == pytest.approx(found["baseline_b_mv"], abs=0.01)
    # About 900 uA for each channel and 10 uA for each bias copy
    assert 1600 <= found["supply_ua"] <= 2000
    assert seconds < MOST_SECONDS


def test_two_channels_without_the_leaf_netlists_fail_clearly(tmp_path):
    project = tmp_path / "project"
    shutil.copytree(ROOT / "spice", project / "spice")
    (project / "examples").mkdir()
    shutil.copy(EXAMPLES / "two_channels.sp", project / "examples")
    with pytest.raises(ExampleError, match=r"Could not find include file \.\./build/xschem/bias\.spice"):
        run_example(project / "examples" / "two_channels.sp", tmp_path / "run")


# PINS

def test_pins_run_from_a_scratch_folder(tmp_path):
    text, seconds = run_example(EXAMPLES / "pins.sp", tmp_path / "run")
    print(f"pins.sp took {seconds:.1f} s")
    assert_clean_operating_point(text)
    names = [f"cin_{pin}_{state}_ff" for pin in PINS for state in ("low", "high")]
    found = figures(text, names + ["ibias_9ua_mv", "ibias_10ua_mv", "ibias_11ua_mv"])

    # Bands around the gate area on each pin, at 6 to 8 fF/um2. A ptrim bit drives five PMOS switches of
    # 120 um by 0.35 um, which conduct while it is low, and a gtrim bit one NMOS switch of 60 um by 0.42 um,
    # which conducts while it is high. tp_en drives 1.1 um2 of small gates.
    for bit in range(3):
        assert 1000 <= found[f"cin_ptrim{bit}_low_ff"] <= 1700
        assert 150 <= found[f"cin_gtrim{bit}_high_ff"] <= 260
        assert found[f"cin_ptrim{bit}_high_ff"] < found[f"cin_ptrim{bit}_low_ff"]
        assert found[f"cin_gtrim{bit}_low_ff"] < found[f"cin_gtrim{bit}_high_ff"]
    assert 6 <= found["cin_tp_en_low_ff"] <= 13
    assert 3.5 <= found["cin_tp_en_high_ff"] <= 8

    # ibias sits at one NMOS Vgs, which rises with the current.
    assert 700 <= found["ibias_10ua_mv"] <= 860
    assert found["ibias_9ua_mv"] < found["ibias_10ua_mv"] < found["ibias_11ua_mv"]
    assert seconds < MOST_SECONDS


# OUTPUT

def test_figures_are_read_by_name():
    text = "baseline_a_mv = 3.048259e+02\nbaseline_b_mv = 3.050000e+02\n"
    assert figures(text, ["baseline_b_mv", "baseline_a_mv"]) == {"baseline_a_mv": 304.8259, "baseline_b_mv": 305.0}


def test_a_missing_or_garbled_figure_fails():
    with pytest.raises(ExampleError, match="no figure baseline_b_mv"):
        figures("baseline_a_mv = 3.048259e+02\n", ["baseline_a_mv", "baseline_b_mv"])
    with pytest.raises(ExampleError, match="not a number"):
        figures("baseline_a_mv = 3.04e+02x\n", ["baseline_a_mv"])
    with pytest.raises(ExampleError, match="not finite"):
        figures("baseline_a_mv = nan\n", ["baseline_a_mv"])
