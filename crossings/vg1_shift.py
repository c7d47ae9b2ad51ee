"""Undershoot and pz level of the vg1 shift runs, from the waveforms in the run folder."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from topcsa import measure  # noqa: E402

SHIFTS_MV = (-50, 0, 50)


def figures(folder):
    result = {}
    for shift in SHIFTS_MV:
        time, columns = measure.read_table(folder / f"vg1_shift_{shift}", ["v(out)", "v(mark)", "v(pz)"])
        start = measure.step_time(time, columns["v(mark)"], falling=False)
        shape = measure.pulse(time, columns["v(out)"], start)
        rest = columns["v(pz)"][time < start]
        name = {-50: "minus50", 0: "zero", 50: "plus50"}[shift]
        result[f"undershoot_{name}_pct"] = shape["undershoot_pct"]
        result[f"peak_{name}_mv"] = 1e3 * shape["peak"]
        result[f"pz_{name}_mv"] = 1e3 * float(rest[-1])
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: vg1_shift: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        values = figures(Path(folder))
    except measure.MeasureError as error:
        print(f"error: vg1_shift: {error}", file=sys.stderr)
        return 1
    return measure.print_figures("vg1_shift", values)


if __name__ == "__main__":
    sys.exit(main())
