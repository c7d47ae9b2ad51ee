"""Production tester: trims peaking time and gain with the test pulse alone, then measures at the corner's own conditions."""

import argparse
import csv
import os
import re
import sys
from pathlib import Path

from . import measure, spice

ROOT = Path(__file__).resolve().parent.parent
TARGET_PEAKING = 1.00e-6
TARGET_GAIN = 10.0  # mV/fC
TRIM_VDD, TRIM_TEMP = 1.8, 27.0
CODES = range(8)
MID_CODE = 3
CHARGE = 50.0  # fC, a 0.5 V step on the 100 fF test capacitor
CTEST = 100e-15  # F, the fixture's ctest
STEP_AT, STOP = 3e-6, 7e-6
# The test step returns at 1 mV/us, a tenth of I_leak/Ctest, so Mf keeps most of the leakage during the return.
RETURN_RATE = 1e3  # V/s
RETURN_AFTER = 30e-6  # s after the step, once the pulse and its tail are over
RETURN_WATCH = 50e-6  # s after the return
# MNC, the folded cascode's NMOS cascode, keeps the CSA's open-loop gain only while vo - fold stays above its saturation
# voltage; vo moves with the supply and fold does not, so the least room is at the low supply.
CASCODE_DRAIN, CASCODE_SOURCE = "v(xdut.vo)", "v(xdut.xcsa.fold)"
INSTANCE = "xdut vdd vss in out ibias vtp tp_en gtrim2 gtrim1 gtrim0 ptrim2 ptrim1 ptrim0 topcsa"

DECK = """* topcsa production test
.include "{header}"
.include "{netlist}"
.include "{root}/spice/channel.spice"
.include "{root}/benches/fixture.spice"

.param qtp={charge} ttp={step_at} qdet=0 tdet={step_at}
{extra}
{instance}
.end
"""


class TestError(RuntimeError):
    """The channel can't be measured or trimmed."""


class Channel:
    """The channel on the test bench: one ngspice process, so a mismatch sample keeps its draw."""

    def __init__(self, folder, header, netlist, name="tester", extra="", instance=INSTANCE):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        deck = self.folder / f"{name}.sp"
        deck.write_text(DECK.format(header=header, netlist=netlist, root=ROOT, charge=CHARGE, step_at=STEP_AT, extra=extra, instance=instance))
        self.session = spice.Session(self.folder, deck, f"{name}.log", [f"setcs sourcepath = ( $sourcepath {ROOT} )"])
        self.count = 0
        self.measured = {}

    def set(self, ptrim, gtrim, vdd, temp, detector=False, charge=CHARGE):
        """Codes, supply and temperature, and the charge in fC from the test pulse or from the detector."""
        run = self.session.run
        charges = (0, charge) if detector else (charge, 0)
        for name, value in (("ptrim", ptrim), ("gtrim", gtrim), ("vdd", vdd), ("qtp", charges[0]), ("qdet", charges[1])):
            run(f"alterparam {name}={value}")
        run("reset")
        # reset reloads the deck's own temperature, so the corner's is set after it.
        run(f"option temp={temp}")

    def measure(self, ptrim, gtrim, vdd, temp, detector=False):
        """Gain in mV/fC and peaking time in s of a 50 fC charge at these codes and conditions.

        A sample's state is fixed by these alone while no other parameter is left altered, so a state already
        measured is not simulated again.
        """
        key = (ptrim, gtrim, vdd, temp, detector)
        if key not in self.measured:
            self.set(ptrim, gtrim, vdd, temp, detector)
            self.count += 1
            table = self.transient(f"pulse_{self.count}.txt", f"tran 10n {STOP} 0 10n", ["v(out)", "v(vtp)", "v(mark)"])
            time, columns = measure.read_table(table, ["v(out)", "v(vtp)", "v(mark)"])
            start = measure.step_time(time, columns["v(mark)"], falling=False) if detector else measure.step_time(time, columns["v(vtp)"])
            shape = measure.pulse(time, columns["v(out)"], start)
            self.measured[key] = (1e3 * shape["peak"] / CHARGE, shape["peak_time"])
        return self.measured[key]

    def transient(self, name, command, vectors):
        """Run one transient command and write the vectors to a table in the folder."""
        run = self.session.run
        run(command)
        run("set wr_singlescale")
        run("set wr_vecnames")
        run(f"wrdata {name} {' '.join(vectors)}")
        return self.folder / name

    def return_shift(self, ptrim, gtrim, vdd, temp):
        """Baseline shift in V while the test step returns at RETURN_RATE, and the return's measured rate in V/s."""
        run = self.session.run
        run(f"alterparam tpw={RETURN_AFTER}")
        run(f"alterparam vtprate={RETURN_RATE}")
        try:
            self.set(ptrim, gtrim, vdd, temp)
            stop = STEP_AT + RETURN_AFTER + CHARGE * 1e-15 / CTEST / RETURN_RATE + RETURN_WATCH + 5e-6
            # The baseline moves slowly, so one long run with a coarse step does.
            table = self.transient("return.txt", f"tran 100n {stop} 0 1u", ["v(out)", "v(vtp)"])
        finally:
            run("alterparam tpw=1")
        time, columns = measure.read_table(table, ["v(out)", "v(vtp)"])
        shift = measure.return_shift(time, columns["v(out)"], columns["v(vtp)"], RETURN_WATCH)
        return shift["shift"], shift["rate"]

    def cascode_room(self, ptrim, gtrim, vdd, temp):
        """MNC's vo - fold in V at rest, from an operating point at these codes and conditions."""
        self.set(ptrim, gtrim, vdd, temp)
        values = printed(self.session.run(f"op\nprint {CASCODE_DRAIN} {CASCODE_SOURCE}"), (CASCODE_DRAIN, CASCODE_SOURCE))
        return values[CASCODE_DRAIN] - values[CASCODE_SOURCE]

    def close(self):
        self.session.close()


def printed(text, names):
    """{name: value} of ngspice's 'name = number' lines for each of names; a name missing or not a number raises."""
    found = {}
    for name in names:
        match = re.search(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if match is None:
            raise TestError(f"ngspice printed no {name}")
        try:
            found[name] = float(match.group(1))
        except ValueError:
            raise TestError(f"ngspice printed {name} = {match.group(1)}, which is not a number") from None
    return found


def search(measure_code, target, codes=CODES, start=MID_CODE):
    """The code whose figure lies nearest the target, for a figure that rises with the code. Each code is measured once."""
    codes = list(codes)
    seen = {}

    def value(code):
        if code not in seen:
            seen[code] = measure_code(code)
        return seen[code]

    low, high = 0, len(codes) - 1
    # The first bisection point is the mid code, which the untrimmed figure already needs.
    probe = codes.index(start)
    while low < high:
        if value(codes[probe]) < target:
            low = probe + 1
        else:
            high = probe
        probe = (low + high) // 2
    best = codes[low]
    if low > 0 and abs(value(codes[low - 1]) - target) < abs(value(best) - target):
        best = codes[low - 1]
    values = [value(code) for code in sorted(seen)]
    if any(later < earlier for earlier, later in zip(values, values[1:])):
        raise TestError(f"the figure does not rise with the code: {dict(sorted(seen.items()))}")
    return best, seen


def trim_peaking(channel):
    """The peaking code at 27 C and 1.8 V, and the mid-code pulse that the search began with."""
    untrimmed = channel.measure(MID_CODE, MID_CODE, TRIM_VDD, TRIM_TEMP)
    ptrim, peaking_seen = search(lambda code: channel.measure(code, MID_CODE, TRIM_VDD, TRIM_TEMP)[1], TARGET_PEAKING)
    return ptrim, peaking_seen, untrimmed


def trim_codes(channel):
    """Peaking and gain codes at 27 C and 1.8 V, peaking first, with what the searches saw."""
    ptrim, peaking_seen, _ = trim_peaking(channel)
    gtrim, gain_seen = search(lambda code: channel.measure(ptrim, code, TRIM_VDD, TRIM_TEMP)[0], TARGET_GAIN)
    return ptrim, gtrim, peaking_seen, gain_seen


def trim(channel, vdd, temp):
    """Trim at 27 C and 1.8 V, peaking first and then gain, and measure with the codes held at vdd and temp.

    At 27 C and 1.8 V the held and plain pulses are states that the searches have already measured.
    """
    ptrim, gtrim, peaking_seen, gain_seen = trim_codes(channel)
    trimmed_here = channel.measure(ptrim, gtrim, TRIM_VDD, TRIM_TEMP)
    held = channel.measure(ptrim, gtrim, vdd, temp)
    plain = channel.measure(MID_CODE, MID_CODE, vdd, temp)
    cascode = channel.cascode_room(ptrim, gtrim, vdd, temp)
    shift, rate = channel.return_shift(ptrim, gtrim, vdd, temp)
    return {
        "return_shift": shift, "return_rate": rate, "ptrim": ptrim, "gtrim": gtrim, "gain": held[0], "peak_time": held[1],
        "trim_gain": trimmed_here[0], "trim_peak_time": trimmed_here[1],
        "untrimmed_gain": plain[0], "untrimmed_peak_time": plain[1],
        "peaking_seen": peaking_seen, "gain_seen": gain_seen, "cascode_room": cascode,
    }


def write_table(path, corner, seed, result):
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["corner", "seed", "ptrim", "gtrim", "gain_mv_fc", "peak_time_us", "untrimmed_gain_mv_fc", "untrimmed_peak_time_us"])
        table.writerow([corner, seed, result["ptrim"], result["gtrim"], f"{result['gain']:.5g}", f"{1e6 * result['peak_time']:.5g}",
                        f"{result['untrimmed_gain']:.5g}", f"{1e6 * result['untrimmed_peak_time']:.5g}"])


def run_arguments(parser):
    """The options that every command around the channel takes, with signoff's environment as defaults."""
    parser.add_argument("--header", help="models, corner and seed (default: $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="the leaf cells (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"), help="supply after trim (default: $SIGNOFF_VDD)")
    parser.add_argument("--temp", type=float, default=os.environ.get("SIGNOFF_TEMP"), help="temperature after trim (default: $SIGNOFF_TEMP)")
    return parser


def run_on_channel(args, name, work, extra="", instance=INSTANCE):
    """work(channel, vdd, temp) on a channel opened from the options, or None after printing why it failed."""
    try:
        if args.folder is None or args.vdd is None or args.temp is None:
            raise TestError("give --folder, --vdd and --temp, or run under signoff")
        channel = Channel(args.folder, spice.find_file(args.header, "SIGNOFF_HEADER"), spice.find_file(args.netlist, "SIGNOFF_NETLIST"),
                          name, extra, instance)
        try:
            return work(channel, float(args.vdd), float(args.temp))
        finally:
            channel.close()
    except (TestError, spice.SpiceError, measure.MeasureError) as error:
        print(f"error: {name}: {error}", file=sys.stderr)
        return None


def main(argv=None):
    parser = run_arguments(argparse.ArgumentParser(prog="python3 -m topcsa.tester", description="Trim the channel with its test pulse and print the trimmed figures."))
    args = parser.parse_args(argv)
    result = run_on_channel(args, "tester", trim)
    if result is None:
        return 1
    write_table(Path(args.folder) / "codes.csv", os.environ.get("SIGNOFF_CORNER", ""), os.environ.get("SIGNOFF_SEED", ""), result)
    for code, value in sorted(result["peaking_seen"].items()):
        print(f"search_ptrim{code}_peak_time_us = {1e6 * value:.5g}")
    for code, value in sorted(result["gain_seen"].items()):
        print(f"search_gtrim{code}_gain_mv_fc = {value:.5g}")
    print(f"ptrim_code = {result['ptrim']}")
    print(f"gtrim_code = {result['gtrim']}")
    print(f"trim_gain_mv_fc = {result['trim_gain']:.6g}")
    print(f"trim_peak_time_us = {1e6 * result['trim_peak_time']:.6g}")
    print(f"untrimmed_gain_mv_fc = {result['untrimmed_gain']:.6g}")
    print(f"untrimmed_peak_time_us = {1e6 * result['untrimmed_peak_time']:.6g}")
    print(f"gain_mv_fc = {result['gain']:.6g}")
    print(f"peak_time_us = {1e6 * result['peak_time']:.6g}")
    print(f"mnc_vds_rest_mv = {1e3 * result['cascode_room']:.4g}")
    print(f"return_rate_mv_us = {1e-3 * result['return_rate']:.4g}")
    print(f"return_shift_mv = {1e3 * result['return_shift']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
