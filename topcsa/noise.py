"""ENC of the channel from .noise: peaking trim by the production tester's search, then output noise over detector gain."""

import argparse
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

from . import measure, spice, tester

ELECTRON = 1.602176634e-19
# ngspice splits each element's noise into parts, after a dot (MOS) or an underscore (resistors and diodes).
PART = re.compile(r"(\.(rs|rg|rd|rbsb|rbps|rbpd|rbpb|rbdb|igs|igd|igb|id|1overf|shot|flicker)|_(thermal|1overf|shot|flicker|rs|id))$")
# The readout tracks its baseline over milliseconds, so the ENC row integrates from 10 Hz. Below that the OTA and
# buffer input pairs' 1/f noise reaches the output at DC, and the figure from 0.1 Hz is printed beside it.
NOISE_SWEEP = "dec 20 10 100meg"
LOW_SWEEP = "dec 20 0.1 100meg"
HIGH_SWEEP = "dec 20 1meg 100meg"
ELEMENT_SPECTRA = "spectrum_elements.txt"
ROOT = Path(__file__).resolve().parent.parent
CHANNEL = ROOT / "spice" / "channel.spice"
PORTS = "vdd vss in out ibias vtp tp_en gtrim2 gtrim1 gtrim0 ptrim2 ptrim1 ptrim0"
INSTANCE = f"xdut {PORTS} pz topcsa_pz"

# The detector's shot noise 2qI is the thermal noise of 2kT/(qI). With tc1 = 1/300.15 from the default tnom of
# 27 C the resistor grows with absolute temperature, so 4kT/R stays 2qI at every corner. The ideal capacitor keeps
# its DC out. The kit gives a MOS in weak inversion less than 2qI of white drain noise (about qI for the lvt device,
# 0.38 of 2qI for the regular-Vt one), so the share that is missing is measured on Mf alone at the corner and added
# at in as 2kT/(missing q I), and for the N copies at pz as 2kT/(missing q N I), both in the same way.
SHOT_NOISE = """* SHOT NOISE RESISTORS
* In the gain and peaking transients the resistors are a billion times their value and their blocking capacitors
* 1e-30 F, so that the branches load neither in nor pz there. A 1 F capacitor left in the transients moved the
* detector gain by 0.14%. Both come in for .noise alone.
.param noisy=0 ncopies={copies} missing={missing}
.param shotscale={1/max(noisy, 1e-9)} blocking={max(noisy, 1e-30)}

* DETECTOR SHOT NOISE
rshot in nshot {shotscale*2*1.380649e-23*300.15/(1.602176634e-19*ileak)} tc1={1/300.15}
cshot nshot vss {blocking}

* MISSING SHOT NOISE OF THE RESET
* The kit's models give a subthreshold MOS less than 2qI of white drain noise. Mf carries ileak into in and the
* ncopies PZ copies carry ncopies times ileak into pz, so each gets the missing share of 2qI from its own resistor.
rmfshot in nmfshot {shotscale*2*1.380649e-23*300.15/(1.602176634e-19*ileak*missing)} tc1={1/300.15}
cmfshot nmfshot vss {blocking}
rpzshot pz npzshot {shotscale*2*1.380649e-23*300.15/(1.602176634e-19*ncopies*ileak*missing)} tc1={1/300.15}
cpzshot npzshot vss {blocking}

* NOISE INPUT
* .noise refers its input noise to a source with an AC value. Only this deck has one.
inoise in vss dc 0 ac 1

* CHANNEL WITH PZ BROUGHT OUT
{channel}
"""
BENCH_ELEMENTS = {"rshot": "detector", "rmfshot": "xcsa", "rpzshot": "xcsa"}


class NetlistError(ValueError):
    """A netlist that does not show the reset device and its copies as the noise bench needs them."""


def logical_lines(text):
    """SPICE lines with their + continuations joined, comments dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    return lines


def subcircuit(text, name):
    """The lines of one subcircuit, from its .subckt line to its .ends line."""
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines) if [word.lower() for word in line.split()[:2]] == [".subckt", name.lower()]]
    if len(starts) != 1:
        raise NetlistError(f"{len(starts)} definitions of subcircuit {name}")
    for index in range(starts[0] + 1, len(lines)):
        if lines[index].split()[0].lower() == ".ends":
            return lines[starts[0]:index + 1]
    raise NetlistError(f"subcircuit {name} has no .ends")


def mos_devices(lines):
    """Every MOS instance of a subcircuit: name, drain, gate, source, body, model, sizes and the line itself."""
    devices = []
    for line in lines[1:-1]:
        words = line.split()
        if len(words) < 6 or words[0][0].lower() not in "xm" or "fet" not in words[5].lower():
            continue
        values = {}
        for word in words[6:]:
            if "=" in word:
                key, value = word.split("=", 1)
                values[key.lower()] = value
        try:
            sizes = {key: float(values[key]) for key in ("w", "l")}
            copies = int(float(values.get("m", 1))) * int(float(values.get("mult", 1)))
        except (KeyError, ValueError):
            raise NetlistError(f"{words[0]}: no plain W, L and m") from None
        devices.append({"name": words[0], "drain": words[1], "gate": words[2], "source": words[3], "body": words[4],
                        "model": words[5], "w": sizes["w"], "l": sizes["l"], "nf": values.get("nf", "1"), "m": copies,
                        "line": line})
    return devices


def reset_copies(netlist_text, cell="csa"):
    """Mf's units, their copies and the copy ratio N, from the CSA's netlist.

    Mf is the MOS with a terminal at in whose gate and other terminal (its source, s) other MOS of its own model and
    size share. Those others are the PZ copies, and N is their count over Mf's. An extracted netlist may give a MOS's
    drain and source in either order, so each device is read with its terminal at in (or at s) as its drain.
    """
    devices = mos_devices(subcircuit(netlist_text, cell))

    def size(device):
        return device["gate"], device["model"].lower(), device["w"], device["l"], device["nf"]

    def oriented(device, source):
        """The device with source as its source, or None if neither terminal is there."""
        if device["source"] == source:
            return device
        if device["drain"] == source:
            return device | {"drain": device["source"], "source": device["drain"]}
        return None

    groups = []
    for candidate in devices:
        if candidate["gate"] in ("in", "ing") or "in" not in (candidate["drain"], candidate["source"]):
            continue
        source = candidate["source"] if candidate["drain"] == "in" else candidate["drain"]
        members = [oriented(device, source) for device in devices if size(device) == size(candidate)]
        members = [device for device in members if device is not None]
        units = [device for device in members if device["drain"] == "in"]
        copies = [device for device in members if device["drain"] != "in"]
        if copies and (size(candidate), source) not in [(size(group[0][0]), group[0][0]["source"]) for group in groups]:
            groups.append((units, copies))
    if len(groups) != 1:
        raise NetlistError(f"{len(groups)} sets of devices at in with copies elsewhere; the reset device Mf must be exactly one")
    units, copies = groups[0]
    ratio = sum(device["m"] for device in copies) / sum(device["m"] for device in units)
    return {"units": units, "copies": copies, "ratio": ratio}


def absolute_include(line, folder):
    """An .include line with its file named from folder, or the line unchanged if it is no include."""
    words = line.split(None, 1)
    if words[0].lower() != ".include":
        return line
    if len(words) < 2 or not words[1].strip().strip('"'):
        raise NetlistError(f"'{line}' names no file")
    path = Path(folder, words[1].strip().strip('"')).resolve()
    if not path.is_file():
        raise NetlistError(f"'{line}': no file {path}")
    return f'.include "{path}"'


def channel_with_pz(text, folder=CHANNEL.parent):
    """spice/channel.spice's topcsa as topcsa_pz, unchanged but for pz brought out as its last port.

    The noise deck is written in a run folder, so each file that the subcircuit includes is named by its full path,
    found from folder as ngspice finds it from channel.spice's own folder.
    """
    lines = subcircuit(text, "topcsa")
    words = lines[0].split()
    if " ".join(words[2:]) != PORTS:
        raise NetlistError(f"topcsa has ports '{' '.join(words[2:])}', not '{PORTS}'")
    body = [absolute_include(line, folder) for line in lines[1:-1]]
    return "\n".join([f".subckt topcsa_pz {PORTS} pz", *body, ".ends topcsa_pz"])


def integrated(text):
    """{vector: value} of the lines that ngspice printed as 'name = number'."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*(onoise_total\S*)\s*=\s*(\S+)", text):
        try:
            found[name] = float(value)
        except ValueError:
            raise spice.SpiceError(f"ngspice printed {name} = {value}, which is not a number") from None
    if "onoise_total" not in found:
        raise spice.SpiceError("ngspice printed no onoise_total")
    return found


def elements(totals, scale=1.0):
    """{element: its own integrated output noise / scale}, without the parts that ngspice also lists."""
    return {name.removeprefix("onoise_total").lstrip("._"): value / scale for name, value in totals.items()
            if name != "onoise_total" and not PART.search(name)}


def block_of(vector):
    """The channel block that a noise vector's element sits in, from its hierarchical name."""
    match = re.search(r"xdut\.(x\w+)", vector)
    if match:
        return match[1]
    return BENCH_ELEMENTS.get(vector.split(".")[-1], "bench")


def noise_deck(netlist_text, channel_text, missing):
    """The noise bench's own lines: shot-noise resistors for the N read from the CSA and the missing share of 2qI,
    and the channel with pz out."""
    if not 0 < missing < 1:
        raise NetlistError(f"the reset device's missing share of 2qI is {missing:.4g}, not between 0 and 1")
    copies = reset_copies(netlist_text)["ratio"]
    text = SHOT_NOISE.replace("{copies}", f"{copies:.6g}").replace("{missing}", f"{missing:.6g}")
    return text.replace("{channel}", channel_with_pz(channel_text)), copies


def total(run, sweep, breakdown=False, spectrum=None):
    """Integrated output noise over one sweep, with every element's own when breakdown is set.

    With spectrum, a file name, every element's output noise density is also written there.
    """
    run(f"noise v(out) inoise {sweep}" + " 1" * breakdown)
    totals = integrated(run("print all" if breakdown else "print onoise_total"))
    if spectrum:
        # The densities are in the plot before the integrated one, which the noise command leaves current.
        for command in ("setplot previous", "set wr_singlescale", "set wr_vecnames", f"wrdata {spectrum} all"):
            run(command)
    return totals


# OUTPUT NOISE SPECTRUM BY BLOCK

def read_spectra(path):
    """Frequency, output noise density (V/rtHz) and {element: its own density}, from a wrdata table of a noise plot."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such spectrum file")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3:
        raise measure.MeasureError(f"{path}: fewer than two rows of data")
    header = lines[0].split()
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise measure.MeasureError(f"{path}: a row that is not numbers ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise measure.MeasureError(f"{path}: rows of uneven length or not as wide as the header")
    if not np.all(np.isfinite(rows)) or np.any(rows[:, 1:] < 0):
        raise measure.MeasureError(f"{path}: a density that is negative or not finite")
    frequency = rows[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise measure.MeasureError(f"{path}: the frequencies do not rise")
    if "onoise_spectrum" not in header:
        raise measure.MeasureError(f"{path}: no onoise_spectrum column")
    found = {}
    for index, name in enumerate(header):
        element = name.removeprefix("onoise").lstrip("._")
        if name.startswith("onoise") and name != "onoise_spectrum" and not PART.search(name):
            if element in found:
                raise measure.MeasureError(f"{path}: element {element} appears twice")
            found[element] = rows[:, index]
    if not found:
        raise measure.MeasureError(f"{path}: no element densities; run .noise with a summary count")
    return frequency, rows[:, header.index("onoise_spectrum")], found


def block_spectra(total_density, densities, tolerance=0.01):
    """{block: density} as the quadrature sum of its elements, refused unless every block adds up to the total."""
    blocks = defaultdict(lambda: np.zeros_like(total_density))
    for name, density in densities.items():
        blocks[block_of(name)] = blocks[block_of(name)] + density ** 2
    power = sum(blocks.values())
    error = np.max(np.abs(power / np.maximum(total_density ** 2, 1e-300) - 1))
    if error > tolerance:
        raise measure.MeasureError(f"the elements' noise powers add up to the total only within {100 * error:.3g}%")
    return {block: np.sqrt(square) for block, square in blocks.items()}


def write_spectra(path, frequency, total_density, blocks):
    """A table of frequency, total and each block's output noise density, in V/rtHz."""
    names = sorted(blocks)
    lines = [" ".join(["frequency", "total", *names])]
    lines += [" ".join(f"{value:.6e}" for value in [frequency[index], total_density[index], *(blocks[name][index] for name in names)])
              for index in range(len(frequency))]
    Path(path).write_text("\n".join(lines) + "\n")


def enc(channel, vdd, temp, breakdown=False):
    """ENC in electrons at the trimmed peaking code, with the gain of detector charge measured at the same conditions."""
    ptrim, _, _ = tester.trim_peaking(channel)
    gain_mv_fc, peak_time = channel.measure(ptrim, tester.MID_CODE, vdd, temp, detector=True)
    volts_per_electron = gain_mv_fc * 1e-3 / 1e-15 * ELECTRON
    if volts_per_electron <= 0:
        raise measure.MeasureError("the detector charge gives no positive peak")
    run = channel.session.run
    run("alterparam noisy=1")
    channel.set(ptrim, tester.MID_CODE, vdd, temp)
    totals = total(run, NOISE_SWEEP, breakdown, ELEMENT_SPECTRA if breakdown else None)
    low = total(run, LOW_SWEEP)
    result = {"enc_e": totals["onoise_total"] / volts_per_electron, "enc_0p1hz_e": low["onoise_total"] / volts_per_electron,
              "noise_uv": 1e6 * totals["onoise_total"], "gain_det_mv_fc": gain_mv_fc, "peak_time_det_us": 1e6 * peak_time, "ptrim_code": ptrim}
    if breakdown:
        result["shares"] = elements(totals, volts_per_electron)
        result["high_shares"] = elements(total(run, HIGH_SWEEP, True), volts_per_electron)
        # Every element's density over the whole band runs to megabytes, so only the block sums are kept.
        elements_file = channel.folder / ELEMENT_SPECTRA
        frequency, total_density, densities = read_spectra(elements_file)
        write_spectra(channel.folder / "spectrum.txt", frequency, total_density, block_spectra(total_density, densities))
        elements_file.unlink()
    return result


def block_shares(shares):
    """Quadrature sum of the elements' shares by block."""
    blocks = defaultdict(float)
    for name, electrons in shares.items():
        blocks[block_of(name)] += electrons ** 2
    return {block: square ** 0.5 for block, square in blocks.items()}


# RESET DEVICE ALONE

DEVICE_DECK = """* Mf alone at 1 nA: white drain noise against 2qI, {case}
{header}
.param ileak={current} missing={missing}

* BIASES
* Mf's own device line, with its source near the CSA's s and its body where the CSA puts it.
vvss vss 0 0
vsupply supply 0 1.8
vsource s 0 1.3
vgate g 0 0.9 ac 1
vdrain d 0 1.0
xmf d g s {body} {device}
{resistor}

* DRAIN CURRENT NOISE
* A current-controlled source adds no noise, so out reads the drain current noise in A/rtHz.
hsense out 0 vdrain 1

.control
set wr_singlescale
set wr_vecnames
dc vgate 0.2 1.3 1m
meas dc vbias when i(vdrain)={current} fall=1
alter vgate dc = $&vbias
op
print i(vdrain)
noise v(out) vgate dec 10 1k 100meg
setplot noise1
wrdata device.txt onoise_spectrum
.endc
.end
"""
WHITE_BAND = (1e6, 1e7)


def device_deck(header, netlist_text, current=1e-9, missing=None):
    """A deck with Mf alone, its line taken from the CSA netlist, and the bench's added resistor when missing is given."""
    unit = reset_copies(netlist_text)["units"][0]
    device = " ".join(unit["line"].split()[5:])
    body = {unit["source"]: "s", "vdd": "supply"}.get(unit["body"])
    if body is None:
        raise NetlistError(f"{unit['name']} has its body at {unit['body']}, neither its source nor vdd")
    if missing is None:
        return DEVICE_DECK.format(case="as the kit gives it", header=header, current=current, missing=0.5, device=device,
                                  body=body, resistor="")
    resistor = "\n".join(["", "* ADDED SHOT NOISE", "* The noise bench's resistor for Mf, behind its own DC block.",
                          ".param shotscale=1 blocking=1"] +
                         [line.replace(" in ", " d ", 1) for line in SHOT_NOISE.splitlines() if line.startswith(("rmfshot", "cmfshot"))])
    return DEVICE_DECK.format(case="with the noise bench's resistor", header=header, current=current, missing=f"{missing:.6g}",
                              device=device, body=body, resistor=resistor)


def white_level(path):
    """Mean density over WHITE_BAND of a spectrum table, refused unless flat there within 5%."""
    frequency, columns = measure.read_table(path, ["onoise_spectrum"])
    chosen = (frequency >= WHITE_BAND[0]) & (frequency <= WHITE_BAND[1])
    if chosen.sum() < 3:
        raise measure.MeasureError(f"{path}: the spectrum does not cover {WHITE_BAND[0]:.3g} to {WHITE_BAND[1]:.3g} Hz")
    power = columns["onoise_spectrum"][chosen] ** 2
    if power.max() > 1.05 * power.min():
        raise measure.MeasureError(f"{path}: the drain noise is not white from {WHITE_BAND[0]:.3g} to {WHITE_BAND[1]:.3g} Hz")
    return float(power.mean())


def device_run(folder, name, deck_text, current):
    """Drain current and white drain noise density of one device deck."""
    folder = Path(folder, name)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "reset_device.sp"
    deck.write_text(deck_text)
    # The deck's control block runs as it is sourced, so its printout is in the log.
    with spice.Session(folder, deck, "reset_device.log"):
        pass
    currents = re.findall(r"(?m)^i\(vdrain\)\s*=\s*(\S+)", (folder / "reset_device.log").read_text())
    if len(currents) != 1:
        raise spice.SpiceError(f"the reset device deck in {folder} printed no drain current")
    drain = float(currents[0])
    if abs(drain / current - 1) > 0.01:
        raise measure.MeasureError(f"Mf carries {drain:.4g} A, not {current:.4g} A")
    return drain, white_level(folder / "device.txt")


def reset_device(folder, header, netlist_text, current=1e-9):
    """Mf's white drain noise over 2qI as the kit gives it, and with the noise bench's resistor for the missing share."""
    drain, kit = device_run(folder, "kit", device_deck(header, netlist_text, current), current)
    kit_ratio = kit / (2 * ELECTRON * drain)
    if not 0 < kit_ratio < 1:
        raise measure.MeasureError(f"the kit gives Mf {kit_ratio:.4g} of 2qI, so no shot noise is missing")
    drain_b, with_bench = device_run(folder, "bench", device_deck(header, netlist_text, current, 1 - kit_ratio), current)
    return {"drain_a": drain, "kit_ratio": kit_ratio, "total_ratio": with_bench / (2 * ELECTRON * drain_b)}


def pdk_header(corner="tt"):
    """The kit's combined library at one corner, through $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise spice.SpiceError("PDK_ROOT is not set")
    library = Path(root, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not library.is_file():
        raise spice.SpiceError(f"{library}: no such file")
    return f'.lib "{library}" {corner}'


def print_breakdown(result, count, folder):
    high = block_shares(result["high_shares"])
    print("# block shares, e- rms (quadrature sums), whole band and above 1 MHz")
    for block, electrons in sorted(block_shares(result["shares"]).items(), key=lambda pair: -pair[1]):
        print(f"# {block:12s} {electrons:8.1f} {high.get(block, 0.0):8.1f}")
    print(f"# {count} largest elements, e- rms, whole band and above 1 MHz")
    for name, electrons in sorted(result["shares"].items(), key=lambda pair: -pair[1])[:count]:
        print(f"# {name:60s} {electrons:8.1f} {result['high_shares'].get(name, 0.0):8.1f}")
    Path(folder, "breakdown.txt").write_text("".join(f"{name} {value:.6g} {result['high_shares'].get(name, 0.0):.6g}\n"
                                                     for name, value in sorted(result["shares"].items())))


def main(argv=None):
    parser = tester.run_arguments(argparse.ArgumentParser(prog="python3 -m topcsa.noise", description="Print the channel's ENC from .noise at the trimmed peaking code."))
    parser.add_argument("--breakdown", type=int, default=0, metavar="N", help="also print the N largest elements and every block's share")
    parser.add_argument("--reset-device", action="store_true", help="print Mf's white drain noise against 2qI at tt, alone, and stop")
    args = parser.parse_args(argv)
    try:
        netlist = spice.find_file(args.netlist, "SIGNOFF_NETLIST")
        if args.reset_device:
            if args.folder is None:
                raise tester.TestError("give --folder")
            figures = reset_device(args.folder, pdk_header(), netlist.read_text())
            print(f"mf_kit_over_2qi = {figures['kit_ratio']:.4g}")
            print(f"mf_with_bench_over_2qi = {figures['total_ratio']:.4g}")
            return 0
        if args.folder is None:
            raise tester.TestError("give --folder, or run under signoff")
        header = spice.find_file(args.header, "SIGNOFF_HEADER")
        reset = reset_device(Path(args.folder, "reset_device"), f'.include "{header}"', netlist.read_text())
        extra, copies = noise_deck(netlist.read_text(), CHANNEL.read_text(), 1 - reset["kit_ratio"])
    except (tester.TestError, spice.SpiceError, measure.MeasureError, NetlistError) as error:
        print(f"error: noise: {error}", file=sys.stderr)
        return 1
    result = tester.run_on_channel(args, "noise", lambda channel, vdd, temp: enc(channel, vdd, temp, bool(args.breakdown)), extra, INSTANCE)
    if result is None:
        return 1
    if args.breakdown:
        print_breakdown(result, args.breakdown, args.folder)
    print(f"pz_copies = {copies:.6g}")
    print(f"mf_kit_over_2qi = {reset['kit_ratio']:.4g}")
    print(f"mf_with_bench_over_2qi = {reset['total_ratio']:.4g}")
    print(f"ptrim_code = {result['ptrim_code']}")
    print(f"gain_det_mv_fc = {result['gain_det_mv_fc']:.6g}")
    print(f"peak_time_det_us = {result['peak_time_det_us']:.6g}")
    print(f"noise_uv = {result['noise_uv']:.6g}")
    print(f"enc_e = {result['enc_e']:.6g}")
    print(f"enc_0p1hz_e = {result['enc_0p1hz_e']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
