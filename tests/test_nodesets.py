import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from topcsa import nodesets

ROOT = Path(__file__).resolve().parent.parent


def levels_text(**extra):
    """A 'print all' listing with one node of each block, as the levels bench writes it."""
    levels = {"in": 0.698, "out": 0.288, "ibias": 0.813, "xdut.vo": 0.515, "xdut.vg1": 0.855, "xdut.vbl": 0.27,
              "xdut.ib_csa": 0.692, "xdut.ib_ota1": 0.752, "xdut.ib_ota2": 0.728, "xdut.ib_buf": 0.81, "xdut.bn1": 0.855,
              "xdut.bn2": 0.862, "xdut.bufo": 0.288, "xdut.pz": 0.855, "xdut.v1": 0.851, "xdut.v2": 0.861,
              "xdut.xbq.sum": 0.855, "xdut.xbq.xloop.x": 0.855, "xdut.xcsa.s": 1.217, "xdut.xcsa.vgf": 0.218,
              "xdut.xcsa.mrn8": 1.03, "xdut.xcsa.tp_enb": 1.71, "xdut.xcsa.x148.x0.rb": 0.025, "xdut.xbias.vbp": 0.653,
              "xdut.xbias.g4": 1.2, "xdut.xbuf.gp": 1.049, "xdut.xpz.xloop.xota.first": 0.786,
              "xdut.xbq.xloop.xota.first": 0.83, "vvdd#branch": -8.6e-4}
    levels.update(extra)
    return "\n".join(f"{name} = {value:e}" for name, value in levels.items()) + "\n"


def test_levels_are_read_by_name(tmp_path):
    path = tmp_path / "levels_on.txt"
    path.write_text(levels_text())
    levels = nodesets.read_levels(path)
    assert levels["xdut.xcsa.s"] == pytest.approx(1.217)
    assert levels["in"] == pytest.approx(0.698)


def test_a_missing_or_garbled_levels_file_fails(tmp_path):
    with pytest.raises(nodesets.LevelsError, match="no such levels file"):
        nodesets.read_levels(tmp_path / "levels_on.txt")
    path = tmp_path / "levels_on.txt"
    path.write_text(levels_text().replace("1.217000e+00", "nan?"))
    with pytest.raises(nodesets.LevelsError, match="not a number"):
        nodesets.read_levels(path)
    path.write_text(levels_text() + "Error: no such vector\n")
    with pytest.raises(nodesets.LevelsError, match="not a 'name = value' line"):
        nodesets.read_levels(path)
    path.write_text("\n")
    with pytest.raises(nodesets.LevelsError, match="no levels"):
        nodesets.read_levels(path)


def test_each_block_takes_its_own_nodes_under_the_names_seen_where_it_is_included(tmp_path):
    path = tmp_path / "levels_on.txt"
    path.write_text(levels_text())
    levels = nodesets.read_levels(path)
    csa = nodesets.block_levels(levels, "csa")
    assert csa == {"in": "in", "vo": "xdut.vo", "xcsa.s": "xdut.xcsa.s", "xcsa.vgf": "xdut.xcsa.vgf"}
    assert nodesets.block_levels(levels, "pzloop") == {"sense": "xdut.pz", "v1": "xdut.v1", "xota.first": "xdut.xpz.xloop.xota.first"}
    assert nodesets.block_levels(levels, "bqloop")["xota.first"] == "xdut.xbq.xloop.xota.first"
    assert "xbias.g4" not in nodesets.block_levels(levels, "bias")


def test_a_block_without_its_nodes_fails(tmp_path):
    path = tmp_path / "levels_on.txt"
    path.write_text(levels_text().replace("xdut.vo =", "xdut.vout ="))
    with pytest.raises(nodesets.LevelsError, match="no xdut.vo"):
        nodesets.block_levels(nodesets.read_levels(path), "csa")


def test_block_file_holds_every_level_in_millivolts(tmp_path):
    path = tmp_path / "levels_on.txt"
    path.write_text(levels_text())
    text = nodesets.block_file(nodesets.read_levels(path), "csa", "make nodesets")
    assert "v(in)=0.698 v(vo)=0.515" in text and "v(xcsa.s)=1.217" in text and "v(xcsa.vgf)=0.218" in text
    assert all(len(line) <= nodesets.LINE_WIDTH for line in text.splitlines() if line.startswith((".nodeset", "+")))


def test_long_lists_wrap_onto_continuation_lines():
    lines = nodesets.nodeset_lines((f"node{index}", "1.000") for index in range(40))
    assert lines[0].startswith(".nodeset v(node0)=1.000") and all(line.startswith("+ ") for line in lines[1:])
    assert sum(line.count("v(") for line in lines) == 40


def test_startup_file_gives_each_state_its_level(tmp_path):
    (tmp_path / "levels_on.txt").write_text(levels_text())
    (tmp_path / "levels_off.txt").write_text(levels_text(**{"in": -0.502, "xdut.vo": 0.0}))
    text = nodesets.startup_file(nodesets.read_levels(tmp_path / "levels_on.txt"), nodesets.read_levels(tmp_path / "levels_off.txt"), "x")
    assert "v(in)={vstart > 0.5 ? 0.698 : -0.502}" in text
    assert "v(xdut.vo)={vstart > 0.5 ? 0.515 : 0.000}" in text


def test_write_changes_nothing_when_a_file_is_missing(tmp_path):
    (tmp_path / "levels_on.txt").write_text(levels_text())
    output = tmp_path / "nodesets"
    with pytest.raises(nodesets.LevelsError, match="levels_off.txt: no such levels file"):
        nodesets.write(tmp_path, output, tmp_path / "startup.spice")
    assert not output.exists()


def test_stepping_counts_each_fallback():
    log = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
           "Note: True gmin stepping completed\nNote: Starting source stepping\n")
    assert nodesets.stepping(log) == 3
    assert nodesets.stepping("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n") == 0
    assert nodesets.stepping("Note: Transient op started\n") == 1


# SHORT DECK

def test_the_channel_converges_at_once_at_tt(tmp_path):
    """The levels deck at tt: both of its operating points must converge without gmin or source stepping."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not installed, so the channel's operating point can't be run")
    run = subprocess.run(["signoff", "sim", "signoff/topcsa.toml", "levels", "--corner", "tt", "--samples", "0"], cwd=ROOT,
                         capture_output=True, text=True, env=os.environ | {"HOME": os.environ.get("HOME") or str(tmp_path)})
    assert run.returncode == 0, run.stdout + run.stderr
    figures = re.search(r"^levels tt: nodeset_nodes=(\d+), op_stepping=(\d+)", run.stdout, re.M)
    assert figures, run.stdout + run.stderr
    assert int(figures[1]) > 50
    log = ROOT / "build" / "signoff" / "topcsa.sim.levels" / "spec" / "levels" / "tt" / "run.log"
    text = log.read_text()
    assert text.count("Doing analysis at TEMP") == 2
    assert nodesets.stepping(text) == 0 and int(figures[2]) == 0, "an operating point needed gmin or source stepping"
