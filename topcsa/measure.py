"""Pulse measurements on the channel's waveforms, and the figures of its benches."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A waveform or table that can't give the figure asked of it."""


# WAVEFORM FILES

def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    header = [word.lower() for word in lines[0]]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: a row that is not numbers ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise MeasureError(f"{path}: rows of {rows.shape[-1] if rows.ndim == 2 else 'uneven'} columns under a header of {len(header)}")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value that is not finite")
    columns = {}
    for name in names:
        if name.lower() not in header:
            raise MeasureError(f"{path}: no column {name} (only {', '.join(header)})")
        columns[name] = rows[:, header.index(name.lower())]
    time = rows[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, columns


# PULSES

def _window(time, start, stop):
    chosen = (time >= start) & (time <= stop)
    if chosen.sum() < 2:
        raise MeasureError(f"no samples between {start:.4g} s and {stop:.4g} s")
    return chosen


def step_time(time, signal, falling=True):
    """Time of the 50% point of the one step in a signal, interpolated."""
    start, end = signal[0], (signal.min() if falling else signal.max())
    if abs(end - start) < 1e-6:
        raise MeasureError("the step signal has no step")
    half = (start + end) / 2
    beyond = np.nonzero(signal < half if falling else signal > half)[0]
    if not len(beyond) or beyond[0] == 0:
        raise MeasureError("the step signal never crosses its 50% point")
    index = beyond[0]
    ratio = (half - signal[index - 1]) / (signal[index] - signal[index - 1])
    return time[index - 1] + ratio * (time[index] - time[index - 1])


def pulse(time, signal, start, settle=1e-6, stop=None):
    """Baseline, peak above it, peak time after start, and undershoot of a rising pulse that begins at start.

    The baseline is the mean over settle seconds before start. The peak is found on the samples and refined by a
    parabola through the highest one and its neighbours.
    """
    baseline = float(np.mean(signal[_window(time, start - settle, start)]))
    stop = time[-1] if stop is None else stop
    after = np.nonzero(_window(time, start, stop))[0]
    rise, fall = signal[after].max() - baseline, baseline - signal[after].min()
    if rise <= 0 or fall > rise:
        raise MeasureError(f"the output falls ({-fall * 1e3:.4g} mV) instead of rising ({rise * 1e3:.4g} mV)")
    top = after[np.argmax(signal[after])]
    peak_value, peak_at = signal[top], time[top]
    if after[0] < top < after[-1]:
        t3, y3 = time[top - 1:top + 2], signal[top - 1:top + 2]
        curve = np.polyfit(t3 - t3[1], y3, 2)
        if curve[0] < 0:
            offset = -curve[1] / (2 * curve[0])
            if t3[0] - t3[1] <= offset <= t3[2] - t3[1]:
                peak_at = t3[1] + offset
                peak_value = np.polyval(curve, offset)
    if top == after[-1]:
        raise MeasureError("the output is still rising at the end of the window")
    peak = float(peak_value - baseline)
    tail = signal[after][time[after] > peak_at]
    depth = max(0.0, baseline - float(tail.min())) if len(tail) else 0.0
    return {"baseline": baseline, "peak": peak, "peak_time": float(peak_at - start), "undershoot_pct": 100 * depth / peak}


def excursion(time, signal, start, stop, level):
    """Largest distance from level between start and stop."""
    return float(np.max(np.abs(signal[_window(time, start, stop)] - level)))


def inl_pct(charges, peaks):
    """Largest distance of the peaks from their least-squares line, in % of the peak at the largest charge."""
    charges, peaks = np.asarray(charges, float), np.asarray(peaks, float)
    if len(charges) != len(peaks) or len(charges) < 3:
        raise MeasureError("INL needs three or more pairs of charge and peak")
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(peaks))):
        raise MeasureError("INL got a value that is not finite")
    full = peaks[np.argmax(charges)]
    if full <= 0:
        raise MeasureError("the peak at the largest charge is not positive")
    slope, offset = np.polyfit(charges, peaks, 1)
    return float(100 * np.max(np.abs(peaks - (slope * charges + offset))) / full)


# A loop gain whose dominant pole lies below the sweep can't be told from an inverted one, so its bench must
# start the sweep low enough that T is nearly real there.
LOW_PHASE_LIMIT = 45.0  # degrees from the positive real axis


def loop_margins(frequency, loop):
    """Phase margin, gain margin and least return difference |1 + T| of a loop gain T over a sweep.

    The phase margin is the least over the frequencies where |T| falls through 1, and unity_hz the first of them.
    The gain margin is the least over the frequencies where the phase passes an odd multiple of 180 degrees, and
    None where it never does in the sweep. A loop whose T is not positive with |T| above 1 at the lowest frequency
    is refused.
    """
    frequency, loop = np.asarray(frequency, float), np.asarray(loop, complex)
    if len(frequency) < 3 or len(frequency) != len(loop) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("a loop gain needs three or more points at rising frequencies")
    if not np.all(np.isfinite(loop)):
        raise MeasureError("the loop gain has a value that is not finite")
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360 * np.round(phase[0] / 360)
    if magnitude[0] <= 1 or abs(phase[0]) > LOW_PHASE_LIMIT:
        raise MeasureError(f"the loop gain at {frequency[0]:.4g} Hz is {magnitude[0]:.4g} at {phase[0]:.1f} degrees, "
                           f"not positive and above 1 (an inverted probe, positive feedback, or a sweep that starts too high)")

    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if not len(falls):
        raise MeasureError("the loop gain never falls through 1 in the sweep")
    margins, crossings = [], []
    for index in falls:
        share = np.log(magnitude[index]) / (np.log(magnitude[index]) - np.log(magnitude[index + 1]))
        crossings.append(np.exp(np.log(frequency[index]) + share * np.log(frequency[index + 1] / frequency[index])))
        margins.append(180 + phase[index] + share * (phase[index + 1] - phase[index]))

    turns = np.floor((phase + 180) / 360)
    passes = np.nonzero(turns[:-1] != turns[1:])[0]
    gains, gain_frequencies = [np.inf], [None]
    for index in passes:
        boundary = 360 * max(turns[index], turns[index + 1]) - 180
        share = (boundary - phase[index]) / (phase[index + 1] - phase[index])
        gains.append(-20 * (np.log10(magnitude[index]) + share * np.log10(magnitude[index + 1] / magnitude[index])))
        gain_frequencies.append(np.exp(np.log(frequency[index]) + share * np.log(frequency[index + 1] / frequency[index])))
    worst = int(np.argmin(gains))
    return {"pm_deg": float(min(margins)), "unity_hz": float(crossings[0]), "gm_db": None if worst == 0 else float(gains[worst]),
            "gain_crossing_hz": None if worst == 0 else float(gain_frequencies[worst]), "min_return_difference": float(np.min(np.abs(1 + loop)))}


def phase_margin(frequency, loop):
    """Least phase margin in degrees and the first unity-gain frequency, as loop_margins gives them."""
    margins = loop_margins(frequency, loop)
    return margins["pm_deg"], margins["unity_hz"]


def step_overshoot(time, signal, start, fit_start, fit_stop, settle=1e-6):
    """Overshoot in % of a small step that begins at start, and the step's size, in either direction.

    The settled level is a quadratic fitted from fit_start to fit_stop and carried back to the extreme, so that a
    slow droop after the step (the CSA's reset) is not read as overshoot. The size is that level at start.
    """
    baseline = float(np.mean(signal[_window(time, start - settle, start)]))
    fit = _window(time, fit_start, fit_stop)
    if fit.sum() < 5:
        raise MeasureError("too few samples in the settled window of the step")
    curve = np.polyfit(time[fit] - fit_start, signal[fit], 2)
    size = float(np.polyval(curve, start - fit_start) - baseline)
    if abs(size) < 1e-6:
        raise MeasureError("the step is under 1 uV")
    direction = 1.0 if size > 0 else -1.0
    early = np.nonzero((time > start) & (time < fit_start))[0]
    if len(early) < 2:
        raise MeasureError("no samples between the step and its settled window")
    top = early[np.argmax(direction * signal[early])]
    settled = np.polyval(curve, time[top] - fit_start)
    beyond = direction * (signal[top] - settled)
    return {"overshoot_pct": float(max(0.0, 100 * beyond / abs(settled - baseline))), "step": size}


def return_shift(time, out, vtp, after=50e-6, settle=1e-6):
    """Largest distance of out from its baseline while vtp returns to rest after its falling step, and for after s more.

    Also gives the return's mean slope in V/s, from 1% to 99% of the step.
    """
    fall = step_time(time, vtp)
    rest, low = float(vtp[0]), float(vtp.min())
    baseline = float(np.mean(out[_window(time, fall - settle, fall)]))
    height = rest - low
    late = time > fall
    begin = np.nonzero(late & (vtp > low + 0.01 * height) & (time > time[np.argmin(vtp)]))[0]
    if not len(begin):
        raise MeasureError("vtp does not return after its step")
    end = np.nonzero((time > time[begin[0]]) & (vtp >= rest - 0.01 * height))[0]
    if not len(end):
        raise MeasureError("vtp has not returned to rest by the end of the run")
    start, stop = time[begin[0]], time[end[0]]
    if time[-1] < stop + after:
        raise MeasureError(f"the run ends {1e6 * (stop + after - time[-1]):.4g} us before the baseline after the return is seen")
    return {"shift": excursion(time, out, start, stop + after, baseline), "rate": 0.98 * height / (stop - start), "baseline": baseline}


def settle_time(time, signal, tolerance, final):
    """Time after which the signal stays within tolerance of final."""
    outside = np.nonzero(np.abs(signal - final) > tolerance)[0]
    if not len(outside):
        return float(time[0])
    if outside[-1] == len(time) - 1:
        raise MeasureError(f"the signal is still {1e3 * (signal[-1] - final):.4g} mV from {1e3 * final:.4g} mV at the end of the run")
    return float(time[outside[-1] + 1])


# BENCH FIGURES

def _pulse_bench(folder):
    time, columns = read_table(folder / "pulse.txt", ["v(out)", "v(vtp)", "v(tp_en)"])
    out = columns["v(out)"]
    start = step_time(time, columns["v(vtp)"])
    toggle = step_time(time, columns["v(tp_en)"], falling=False)
    quiet = float(np.mean(out[_window(time, toggle - 1e-6, toggle)]))
    kick = excursion(time, out, toggle, start - 0.1e-6, quiet)
    shape = pulse(time, out, start)
    return {"peak_mv": 1e3 * shape["peak"], "peak_time_us": 1e6 * shape["peak_time"], "baseline_mv": 1e3 * shape["baseline"],
            "baseline_offset_mv": 1e3 * abs(shape["baseline"] - 0.3), "tp_en_kick_mv": 1e3 * kick}


def _undershoot_bench(folder):
    time, columns = read_table(folder / "undershoot.txt", ["v(out)", "v(mark)"])
    start = step_time(time, columns["v(mark)"], falling=False)
    shape = pulse(time, columns["v(out)"], start)
    return {"undershoot_pct": shape["undershoot_pct"], "peak_mv": 1e3 * shape["peak"]}


def _linearity_bench(folder):
    charges, peaks = [], []
    for path in sorted(folder.glob("linearity_*")):
        try:
            charge = float(path.name.split("_", 1)[1])
        except ValueError:
            raise MeasureError(f"{path.name}: the name gives no charge in fC") from None
        time, columns = read_table(path, ["v(out)", "v(mark)"])
        start = step_time(time, columns["v(mark)"], falling=False)
        if charge == 0:
            baseline = float(np.mean(columns["v(out)"][_window(time, start - 1e-6, start)]))
            peaks.append(float(np.max(columns["v(out)"][time >= start]) - baseline))
        else:
            peaks.append(pulse(time, columns["v(out)"], start)["peak"])
        charges.append(charge)
    if len(charges) != 6:
        raise MeasureError(f"{folder}: {len(charges)} linearity waveforms, not six")
    figures = {"inl_pct": inl_pct(charges, peaks)}
    figures |= {f"peak_{round(charge)}fc_mv": 1e3 * peak for charge, peak in zip(charges, peaks)}
    return figures


def _detector_pulses_bench(folder):
    figures = {}
    paths = sorted(folder.glob("pulses_*.txt"), key=lambda path: path.name)
    if not paths:
        raise MeasureError(f"{folder}: no pulse waveforms")
    for path in paths:
        try:
            charge = float(path.stem.split("_", 1)[1])
        except ValueError:
            raise MeasureError(f"{path.name}: the name gives no charge in fC") from None
        if charge <= 0:
            raise MeasureError(f"{path.name}: a pulse needs a positive charge")
        time, columns = read_table(path, ["v(out)", "v(mark)"])
        start = step_time(time, columns["v(mark)"], falling=False)
        shape = pulse(time, columns["v(out)"], start)
        name = f"{charge:g}fc"
        figures |= {f"peak_{name}_mv": 1e3 * shape["peak"], f"gain_{name}_mv_fc": 1e3 * shape["peak"] / charge,
                    f"peak_time_{name}_us": 1e6 * shape["peak_time"]}
    return figures


def _power_bench(folder):
    time, columns = read_table(folder / "power.txt", ["i(vvdd)", "v(vdd)", "v(ibias)"])
    chosen = _window(time, time[-1] - 2e-6, time[-1])
    supply = -np.mean(columns["i(vvdd)"][chosen] * columns["v(vdd)"][chosen])
    bench_current = 10e-6 * np.mean(columns["v(ibias)"][chosen])
    return {"power_mw": 1e3 * (supply + bench_current), "supply_ua": -1e6 * np.mean(columns["i(vvdd)"][chosen])}


def _startup_bench(folder):
    time, columns = read_table(folder / "startup_rest.txt", ["v(out)"])
    baseline = float(np.mean(columns["v(out)"][_window(time, time[-1] - 1e-6, time[-1])]))
    time, columns = read_table(folder / "startup.txt", ["v(out)"])
    return {"settle_us": 1e6 * settle_time(time, columns["v(out)"], 5e-3, baseline), "baseline_mv": 1e3 * baseline}


def _bench_margins(path):
    margins = loop_margins(*_complex_table(path))
    if margins["gm_db"] is None:
        raise MeasureError(f"{path.name}: the phase never reaches -180 degrees in the sweep, so the gain margin is unknown")
    return margins


def _csa_loop_bench(folder):
    margins = _bench_margins(folder / "csa_loop.txt")
    return {"pm_deg": margins["pm_deg"], "unity_mhz": margins["unity_hz"] / 1e6, "gm_db": margins["gm_db"],
            "min_return_difference": margins["min_return_difference"]}


SHAPER_LOOPS = ("ota1_loop", "ota2_loop", "buffer_loop", "reference_loop")


def _shaper_loops_bench(folder):
    figures, every = {}, []
    for name in SHAPER_LOOPS:
        margins = _bench_margins(folder / f"{name}.txt")
        figures[f"{name}_pm_deg"] = margins["pm_deg"]
        figures[f"{name}_gm_db"] = margins["gm_db"]
        figures[f"{name}_min_return_difference"] = margins["min_return_difference"]
        every.append(margins)
    figures["pm_min_deg"] = min(margins["pm_deg"] for margins in every)
    figures["gm_min_db"] = min(margins["gm_db"] for margins in every)
    figures["min_return_difference"] = min(margins["min_return_difference"] for margins in every)
    return figures


def _loop_steps_bench(folder):
    figures = {}
    for node, fit_start, fit_stop in (("vo", 0.5e-6, 2e-6), ("v1", 4e-6, 6e-6)):
        time, columns = read_table(folder / f"step_{node}.txt", [f"v({node})", "v(mark)"])
        start = step_time(time, columns["v(mark)"], falling=False)
        step = step_overshoot(time, columns[f"v({node})"], start, start + fit_start, start + fit_stop)
        figures[f"{node}_overshoot_pct"] = step["overshoot_pct"]
        figures[f"{node}_step_mv"] = 1e3 * step["step"]
    return figures


def _complex_table(path):
    time, columns = read_table(path, ["tr", "ti"])
    return time, columns["tr"] + 1j * columns["ti"]


BENCHES = {"csa_loop": _csa_loop_bench, "shaper_loops": _shaper_loops_bench, "loop_steps": _loop_steps_bench, "pulse": _pulse_bench,
           "undershoot": _undershoot_bench, "linearity": _linearity_bench, "detector_pulses": _detector_pulses_bench, "power": _power_bench,
           "startup": _startup_bench}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m topcsa.measure", description="Print a bench's figures from its waveforms.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"), help="the run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("give the run folder, or set SIGNOFF_DIR")
    try:
        figures = BENCHES[args.bench](Path(args.folder))
    except MeasureError as error:
        print(f"error: {args.bench}: {error}", file=sys.stderr)
        return 1
    return print_figures(args.bench, figures)


def print_figures(bench, figures):
    """Print a bench's figures as 'name = value', and return 1 without printing any if one is not finite."""
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"error: {bench}: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
