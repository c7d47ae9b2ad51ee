import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from topcsa import nodesets

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
RUNS = ROOT / "build" / "signoff" / "topcsa.nodesets"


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


def test_levels_are_written_to_the_millivolt_without_a_negative_zero():
    assert nodesets.volts(1.2174) == "1.217" and nodesets.volts(0.2706) == "0.271"
    assert nodesets.volts(-0.502) == "-0.502" and nodesets.volts(-0.0006) == "-0.001"
    assert nodesets.volts(-3e-7) == "0.000" and nodesets.volts(-0.0) == "0.000" and nodesets.volts(4e-4) == "0.000"


def test_block_and_startup_files_carry_no_negative_zero(tmp_path):
    (tmp_path / "levels_on.txt").write_text(levels_text(**{"xdut.xbias.vbp": -2e-7}))
    (tmp_path / "levels_off.txt").write_text(levels_text(**{"xdut.vo": -4e-7}))
    on, off = nodesets.read_levels(tmp_path / "levels_on.txt"), nodesets.read_levels(tmp_path / "levels_off.txt")
    assert "v(xbias.vbp)=0.000" in nodesets.block_file(on, "bias", "x")
    text = nodesets.startup_file(on, off, "x")
    assert "v(xdut.vo)={vstart > 0.5 ? 0.515 : 0.000}" in text and "-0.000" not in text


def test_write_changes_nothing_when_a_file_is_missing(tmp_path):
    (tmp_path / "levels_on.txt").write_text(levels_text())
    output = tmp_path / "nodesets"
    with pytest.raises(nodesets.LevelsError, match="levels_off.txt: no such levels file"):
        nodesets.write(tmp_path, output, tmp_path / "startup.spice")
    assert not output.exists()


def test_write_puts_the_files_where_it_is_told(tmp_path):
    (tmp_path / "levels_on.txt").write_text(levels_text())
    (tmp_path / "levels_off.txt").write_text(levels_text())
    output, startup = tmp_path / "scratch" / "nodesets", tmp_path / "scratch" / "startup_nodesets.spice"
    assert nodesets.main([str(tmp_path), "--write", "--output", str(output), "--startup", str(startup), "--command", "x"]) == 0
    assert sorted(path.name for path in output.iterdir()) == sorted(f"{block}.spice" for block in nodesets.BLOCKS)
    assert "v(xcsa.s)=1.217" in (output / "csa.spice").read_text()
    assert "* Generated by x from" in startup.read_text()


def test_a_fresh_file_matches_to_one_millivolt_in_either_direction():
    committed = "* csa nodesets\n* Generated by make nodesets from the operating point at ss_cold. Do not edit.\n\n.nodeset v(in)=0.698 v(vo)=0.515\n"
    assert nodesets.differences(committed, committed.replace("make nodesets", "a test"), "csa") == []
    assert nodesets.differences(committed, committed.replace("0.515", "0.516"), "csa") == []
    assert nodesets.differences(committed.replace("0.515", "0.516"), committed, "csa") == []
    assert nodesets.differences(committed, committed.replace("0.515", "0.517"), "csa") == ["csa:4: 0.515 against 0.517 from a fresh run"]
    assert nodesets.differences(committed.replace("0.515", "0.517"), committed, "csa") == ["csa:4: 0.517 against 0.515 from a fresh run"]
    assert nodesets.differences(committed, committed.replace("0.698", "-0.698"), "csa") == ["csa:4: 0.698 against -0.698 from a fresh run"]


def test_a_fresh_file_with_other_nodes_lines_or_zeros_differs():
    committed = ".nodeset v(in)=0.698 v(vo)=0.515\n+ v(out)={vstart > 0.5 ? 0.288 : 0.000}\n"
    assert nodesets.differences(committed, committed.replace("v(vo)", "v(vout)"), "csa") == [
        "csa:1: '.nodeset v(in)=0.698 v(vo)=0.515' against '.nodeset v(in)=0.698 v(vout)=0.515' from a fresh run"]
    assert nodesets.differences(committed, committed + "+ v(x)=0.100\n", "csa") == ["csa: 2 lines against 3 from a fresh run"]
    assert nodesets.differences(committed.replace(": 0.000", ": -0.000"), committed, "csa") == ["csa:2: -0.000 is written 0.000 now"]
    assert nodesets.differences(committed, "", "csa") == ["csa: 2 lines against 0 from a fresh run"]


def test_stepping_counts_each_fallback():
    log = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
           "Note: True gmin stepping completed\nNote: Starting source stepping\n")
    assert nodesets.stepping(log) == 3
    assert nodesets.stepping("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n") == 0
    assert nodesets.stepping("Note: Transient op started\n") == 1


def test_unknown_nodes_are_counted():
    log = ("Warning : Nodeset on non-existent node - xcsa.sx, ignored\nWarning : Nodeset on non-existent node - in, ignored\n"
           "Warning: xdpad:ndiode: IKR too small - model effect disabled!\n")
    assert nodesets.unknown_nodes(log) == 2
    assert nodesets.unknown_nodes("Warning: xdpad:ndiode: IKR too small - model effect disabled!\n") == 0


def test_convergence_reads_the_iterations_and_warnings(tmp_path):
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
                                      "Warning : Nodeset on non-existent node - xcsa.sx, ignored\n"
                                      "Note: Starting true gmin stepping\nTotal iterations = 2883\n")
    assert nodesets.convergence(tmp_path) == {"op_iterations": 2883, "op_stepping": 1, "unknown_nodesets": 1}
    (tmp_path / "run.log").write_text("Total iterations = 18\n")
    assert nodesets.convergence(tmp_path) == {"op_iterations": 18, "op_stepping": 0, "unknown_nodesets": 0}


def test_convergence_without_a_log_or_its_iterations_fails(tmp_path):
    with pytest.raises(nodesets.LevelsError, match="no such log"):
        nodesets.convergence(tmp_path)
    (tmp_path / "run.log").write_text("Error: no such vector totiter\n")
    with pytest.raises(nodesets.LevelsError, match="0 lines of 'Total iterations'"):
        nodesets.convergence(tmp_path)
    (tmp_path / "run.log").write_text("Total iterations = 18\nTotal iterations = 12\n")
    with pytest.raises(nodesets.LevelsError, match="2 lines of 'Total iterations'"):
        nodesets.convergence(tmp_path)


# CHANNEL RUNS
# One signoff call runs both benches at the four corners, so that the CSA is extracted once. The converge bench
# carries only the product's nodesets, which the levels bench overrides with the start-up ones. From them the
# channel lands within about 10 uV of the solution that gmin stepping finds without nodesets at ss_cold and
# ss_hot (every node of the converge bench, 11 uV at most). The ff crossing at 1.71 V and 85 C still steps, and
# only make crossings runs it.

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not installed, so the channel's operating point can't be run")
    command = ["signoff", "sim", "signoff/topcsa.toml", "converge", "levels", "--corner", ",".join(CORNERS), "--samples", "0",
               "-j", str(len(CORNERS)), "--out", str(RUNS)]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                         env=os.environ | {"HOME": os.environ.get("HOME") or str(tmp_path_factory.mktemp("home"))})
    assert run.returncode == 0, run.stdout + run.stderr
    return RUNS / "spec"


@pytest.mark.parametrize("corner", CORNERS)
def test_the_product_nodesets_start_the_channel_at_once(runs, corner):
    folder = runs / "converge" / corner
    found = nodesets.convergence(folder)
    unknown = [line for line in nodesets.run_log(folder).splitlines() if nodesets.UNKNOWN.search(line)]
    assert found["unknown_nodesets"] == 0, "nodesets on nodes that the channel doesn't have:\n" + "\n".join(unknown)
    assert found["op_stepping"] == 0, f"the operating point at {corner} needed gmin or source stepping ({found['op_iterations']} iterations)"


@pytest.mark.parametrize("corner", CORNERS)
def test_both_levels_converge_from_the_startup_nodesets(runs, corner):
    folder = runs / "levels" / corner
    assert nodesets.run_log(folder).count("Doing analysis at TEMP") == 2
    found = nodesets.figures(folder)
    assert found["nodeset_nodes"] > 50
    assert found["unknown_nodesets"] == 0, "a start-up nodeset is on a node that the channel doesn't have"
    assert found["op_stepping"] == 0, f"an operating point at {corner} needed gmin or source stepping"


def test_the_committed_nodesets_are_those_of_a_fresh_levels_run(runs, tmp_path):
    output, startup = tmp_path / "nodesets", tmp_path / "startup_nodesets.spice"
    write = subprocess.run([sys.executable, "-m", "topcsa.nodesets", str(runs / "levels" / nodesets.CORNER), "--write",
                            "--output", str(output), "--startup", str(startup), "--command", "a fresh run"],
                           cwd=ROOT, capture_output=True, text=True)
    assert write.returncode == 0, write.stdout + write.stderr
    committed = sorted(path.name for path in nodesets.OUTPUT.glob("*.spice"))
    assert committed == sorted(path.name for path in output.glob("*.spice")), "spice/nodesets/ holds other blocks than a fresh run"
    pairs = [(nodesets.OUTPUT / name, output / name) for name in committed] + [(nodesets.STARTUP, startup)]
    found = []
    for path, fresh in pairs:
        found += nodesets.differences(path.read_text(), fresh.read_text(), str(path.relative_to(ROOT)))
    assert not found, "the committed nodesets are not those of make nodesets now:\n" + "\n".join(found[:20])
