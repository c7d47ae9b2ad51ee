"""Linearity, undershoot and detector pulses at the codes that the production tester's search finds at 27 C and 1.8 V."""

import argparse
import sys

from . import measure, tester

CHARGES = (0, 20, 40, 60, 80, 100)  # fC from the detector
LINEARITY_STOP = tester.STEP_AT + 5e-6
# The reset pole is several microseconds long at 1 nA, so the tail is followed for 60 us.
UNDERSHOOT_CHARGE = 100.0
UNDERSHOOT_STOP = tester.STEP_AT + 60e-6
PULSE_CHARGES = (10, 50, 100)  # fC from the detector, for the datasheet's plot
PULSE_STOP = tester.STEP_AT + 10e-6


def linearity(channel, vdd, temp):
    """INL over CHARGES at the trimmed codes, with the codes held at vdd and temp."""
    ptrim, gtrim, _, _ = tester.trim_codes(channel)
    for charge in CHARGES:
        channel.set(ptrim, gtrim, vdd, temp, detector=True, charge=charge)
        channel.transient(f"linearity_{charge}", f"tran 5n {LINEARITY_STOP}", ["v(out)", "v(mark)"])
    return {"ptrim_code": ptrim, "gtrim_code": gtrim} | measure.BENCHES["linearity"](channel.folder)


def undershoot(channel, vdd, temp):
    """Undershoot after 100 fC from the detector at the trimmed codes, with the codes held at vdd and temp."""
    ptrim, gtrim, _, _ = tester.trim_codes(channel)
    channel.set(ptrim, gtrim, vdd, temp, detector=True, charge=UNDERSHOOT_CHARGE)
    channel.transient("undershoot.txt", f"tran 10n {UNDERSHOOT_STOP}", ["v(out)", "v(mark)"])
    return {"ptrim_code": ptrim, "gtrim_code": gtrim} | measure.BENCHES["undershoot"](channel.folder)


def pulses(channel, vdd, temp):
    """Output pulses of PULSE_CHARGES from the detector at the trimmed codes, with the codes held at vdd and temp."""
    ptrim, gtrim, _, _ = tester.trim_codes(channel)
    for charge in PULSE_CHARGES:
        channel.set(ptrim, gtrim, vdd, temp, detector=True, charge=charge)
        channel.transient(f"pulses_{charge}.txt", f"tran 5n {PULSE_STOP}", ["v(out)", "v(mark)"])
    return {"ptrim_code": ptrim, "gtrim_code": gtrim} | measure.BENCHES["detector_pulses"](channel.folder)


BENCHES = {"linearity": linearity, "undershoot": undershoot, "detector_pulses": pulses}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m topcsa.trimmed", description="Trim the channel as the tester does, then measure at the held codes.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = tester.run_arguments(parser).parse_args(argv)
    figures = tester.run_on_channel(args, args.bench, BENCHES[args.bench])
    if figures is None:
        return 1
    return measure.print_figures(args.bench, figures)


if __name__ == "__main__":
    sys.exit(main())
