import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from topcsa import merge

ROOT = Path(__file__).resolve().parent.parent
CASE = Path(__file__).resolve().parent / "cases" / "merge"


def case(name):
    return (CASE / name).read_text()


def merged(extracted=None, schematic=None):
    text, count = merge.merge(extracted or case("extracted.spice"), schematic or case("schematic.spice"), "amp")
    return text, count


def device(text, name):
    """{parameter: value} and the nets of one device line."""
    line = next(line for line in text.splitlines() if line.split()[0] == name)
    words = line.split()
    values = dict(word.split("=") for word in words[6:])
    return words[1:5], words[5], {key: float(value) for key, value in values.items()}


# KNOWN ANSWERS

def test_fingers_become_the_schematic_instance_with_its_finger_count():
    text, count = merged()
    nets, model, values = device(text, "XMP")
    assert nets == ["out", "in", "vdd", "vdd"] and model == "sky130_fd_pr__pfet_01v8"
    assert values["w"] == pytest.approx(5) and values["l"] == pytest.approx(0.25)
    assert values["mult"] == values["m"] == 3 and "nf" not in values
    nets, _, values = device(text, "XMN")
    assert values["w"] == pytest.approx(8.11) and values["mult"] == values["m"] == 2 and values["l"] == pytest.approx(4)
    assert count == 5


def test_junctions_are_averaged_on_the_net_where_each_lies():
    # X1 is drawn with drain and source the other way round, so its as lies on out
    _, _, values = device(merged()[0], "XMP")
    assert values["ad"] == pytest.approx(0.725)
    assert values["as"] == pytest.approx((1.45 + 0.725 + 1.45) / 3)
    assert values["pd"] == pytest.approx(5.29)
    assert values["ps"] == pytest.approx((10.58 + 5.29 + 10.58) / 3)


def test_one_class_is_shared_among_instances_by_their_nf():
    text, _ = merged()
    assert device(text, "XMB1")[2]["m"] == 2 and device(text, "XMB1")[2]["w"] == pytest.approx(2)
    nets, _, values = device(text, "XMB2")
    assert nets == ["bias", "bias", "vss", "vss"] and "m" not in values and values["w"] == pytest.approx(2)
    assert values["ad"] == pytest.approx(0.58) and values["as"] == pytest.approx(0.58)


def test_shorted_dummies_become_one_device():
    nets, _, values = device(merged()[0], "XDUMMY1")
    assert nets == ["vss"] * 4
    assert values["m"] == 2 and values["w"] == pytest.approx(8.11)
    assert values["ad"] == pytest.approx(600.4) and values["as"] == pytest.approx(1.2)


def test_other_devices_and_wiring_pass_unchanged():
    text, _ = merged()
    for line in ("X6 out in sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85", "X7 bias vss vss sky130_fd_pr__res_high_po_0p35 l=35.57",
                 "Cw0 out vss 1.5e-14", ".subckt amp in out vdd vss"):
        assert line in text.splitlines()
    assert text.rstrip().endswith(".ends amp")
    names = [line.split()[0] for line in text.splitlines() if line.startswith("X")]
    assert names == ["XMP", "XMN", "XMB1", "XMB2", "XDUMMY1", "X6", "X7"]


def test_spice_numbers_take_their_scale():
    assert merge.number("1.04652k", "x") == pytest.approx(1046.52)
    assert merge.number("2meg", "x") == pytest.approx(2e6)
    assert merge.number("3M", "x") == pytest.approx(3e-3)
    assert merge.number("-.5e-2", "x") == pytest.approx(-0.005)


# FAILURES

def test_a_finger_that_no_instance_takes_fails():
    extra = case("extracted.spice").replace("Cw0", "X12 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.25\nCw0")
    with pytest.raises(merge.MergeError, match="X.* belong to no schematic transistor"):
        merged(extracted=extra)


def test_an_instance_short_of_fingers_fails():
    short = case("extracted.spice").replace("X2 out in vdd vdd", "X2 out in vss vdd")
    with pytest.raises(merge.MergeError, match="XMP .* takes 3 fingers, and the layout has 2 left"):
        merged(extracted=short)


def test_a_finger_of_another_width_is_not_taken():
    wider = case("extracted.spice").replace("w=8.11 l=4\nX4", "w=9.11 l=4\nX4")
    with pytest.raises(merge.MergeError, match="XMN .* takes 2 fingers"):
        merged(extracted=wider)


@pytest.mark.parametrize("garble, message", [
    (("w=5 l=0.25\nX1", "w=5x l=0.25\nX1"), "'5x' is not a number"),
    (("ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.25\nX1", "ad=0.725 pd=5.29 as=1.45 w=5 l=0.25\nX1"), "X0 has no ps"),
    ((".subckt amp", ".subckt other"), "no .subckt amp"),
    ((".ends amp", ""), "has no .ends"),
    (("X0 out in vdd vdd", "X0 out in vdd vdd junk"), "X0 names a kit transistor but not as drain gate source bulk model"),
    (("X1 vdd in out vdd sky130_fd_pr__pfet_01v8 ad=0.725", "X1 vdd in out vdd sky130_fd_pr__pfet_01v8 junk ad=0.725"),
     "'junk' is not a name=value parameter"),
])
def test_a_garbled_extracted_netlist_fails(garble, message):
    with pytest.raises(merge.MergeError, match=re.escape(message)):
        merged(extracted=case("extracted.spice").replace(*garble))


def test_a_schematic_without_sizes_fails():
    with pytest.raises(merge.MergeError, match="XMN has no l"):
        merged(schematic=case("schematic.spice").replace("XMN out bias vss vss sky130_fd_pr__nfet_01v8 L=4", "XMN out bias vss vss sky130_fd_pr__nfet_01v8"))
    with pytest.raises(merge.MergeError, match="holds no kit transistor"):
        merged(schematic=".subckt amp in out vdd vss\nR1 in out 1k\n.ends\n")


def test_the_command_fails_on_a_missing_netlist_and_writes_nothing(tmp_path):
    output = tmp_path / "amp.spice"
    status = merge.main([str(tmp_path / "none.spice"), str(CASE / "schematic.spice"), "--cell", "amp", "--output", str(output)])
    assert status == 1 and not output.exists()
    status = merge.main([str(CASE / "extracted.spice"), str(CASE / "schematic.spice"), "--cell", "amp", "--output", str(output)])
    assert status == 0 and "XDUMMY1" in output.read_text()


# THE CSA

def test_the_drawn_csa_merges_into_its_schematic_instances(tmp_path):
    """signoff's extraction of the built layout, gathered into the schematic's 136 transistors and one dummy."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not installed, so the CSA can't be extracted")
    for needed in ("build/layout/csa.gds", "build/xschem/csa.spice", "build/extracted/csa.spice"):
        assert (ROOT / needed).is_file(), f"{needed} is missing: run make layout"
    output = tmp_path / "csa.spice"
    assert merge.main([str(ROOT / "build/extracted/csa.spice"), str(ROOT / "build/xschem/csa.spice"), "--output", str(output)]) == 0
    text = output.read_text()
    schematic = merge.schematic_instances((ROOT / "build/xschem/csa.spice").read_text(), "csa")
    for name, *_, fingers in schematic:
        ending = f" mult={fingers} m={fingers}" if fingers > 1 else r" l=[\d.]+"
        assert re.search(rf"^{re.escape(name)} .*{ending}$", text, re.M), name
    extracted = (ROOT / "build/extracted/csa.spice").read_text()
    assert text.count("\nCw") == extracted.count("\nCw") and text.count("cap_mim_m3_1") == extracted.count("cap_mim_m3_1")


def test_ngspice_keeps_m_on_a_kit_transistor_and_the_corner_shift_of_a_finger(tmp_path):
    """At ss, four fingers drawn one by one and one finger with mult = m = 4 carry the same current.

    One device of w = 4 fingers with nf = 4 carries 1.2% more, because the kit scales the corner's threshold shift
    by the instance's w. A dropped m would give a quarter of the current.
    """
    if not os.environ.get("PDK_ROOT") or shutil.which("ngspice") is None:
        pytest.fail("ngspice and PDK_ROOT are needed to run the kit's transistors")
    settings = Path(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "spinit")
    (tmp_path / ".spiceinit").write_text(settings.read_text() + "\nset num_threads=1\n")
    run = subprocess.run(["ngspice", "-b", str(CASE / "fingers.sp")], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    currents = {name: float(value) for name, value in re.findall(r"(?m)^(\w+_ua) = (\S+)$", run.stdout)}
    assert set(currents) == {"single_ua", "mult_ua", "wide_ua"}, run.stdout
    assert currents["single_ua"] > 1
    assert currents["mult_ua"] == pytest.approx(currents["single_ua"], rel=1e-6)
    assert currents["wide_ua"] / currents["single_ua"] == pytest.approx(1.012, abs=0.003)
