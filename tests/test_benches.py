import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from topcsa import measure, noise

ROOT = Path(__file__).resolve().parent.parent


def crrc(time, start, tau, amplitude, order=1):
    """CR-RC^n pulse, peak amplitude at start + order * tau."""
    x = np.clip((time - start) / tau, 0, None)
    return amplitude * (x / order) ** order * np.exp(order - x)


def write(path, names, columns):
    rows = np.column_stack(columns)
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")
    return path


def mark(time, start):
    return np.where(time >= start, 1.0, 0.0)


# LOOP GAINS

def three_pole(frequency, gain, pole):
    return gain / (1 + 1j * frequency / pole) ** 3


def three_pole_margins(gain, pole):
    """Phase margin, unity frequency and gain margin of gain / (1 + j f / pole)^3, by hand."""
    x = math.sqrt(gain ** (2 / 3) - 1)
    return 180 - 3 * math.degrees(math.atan(x)), x * pole, 20 * math.log10(8 / gain)


def write_loop(path, frequency, loop):
    return write(path, ["frequency", "tr", "ti"], [frequency, loop.real, loop.imag])


def test_margins_of_a_three_pole_loop():
    frequency = np.logspace(-2, 10, 1201)
    margins = measure.loop_margins(frequency, three_pole(frequency, 4.0, 1e6))
    pm, unity, gm = three_pole_margins(4.0, 1e6)
    assert margins["pm_deg"] == pytest.approx(pm, abs=0.1)
    assert margins["unity_hz"] == pytest.approx(unity, rel=0.005)
    assert margins["gm_db"] == pytest.approx(gm, abs=0.02)
    assert margins["gain_crossing_hz"] == pytest.approx(math.sqrt(3) * 1e6, rel=0.005)
    assert margins["min_return_difference"] == pytest.approx(np.min(np.abs(1 + three_pole(frequency, 4.0, 1e6))), rel=1e-9)


def test_an_inverted_loop_is_refused():
    frequency = np.logspace(2, 10, 801)
    loop = three_pole(frequency, 100.0, 1e4)
    measure.loop_margins(frequency, loop)
    with pytest.raises(measure.MeasureError, match="not positive"):
        measure.loop_margins(frequency, -loop)
    with pytest.raises(measure.MeasureError, match="not positive"):
        measure.phase_margin(frequency, -loop)


def test_the_inverted_two_pole_loop_of_the_first_cut_is_refused():
    frequency = np.logspace(2, 10, 1601)
    loop = 1000.0 / ((1 + 1j * frequency / 1e4) * (1 + 1j * frequency / 1e7))
    assert measure.phase_margin(frequency, loop)[0] == pytest.approx(51.9, abs=0.5)
    with pytest.raises(measure.MeasureError, match="not positive"):
        measure.phase_margin(frequency, -loop)


def test_a_loop_below_1_or_swept_from_its_integrator_is_refused():
    frequency = np.logspace(2, 10, 801)
    with pytest.raises(measure.MeasureError, match="not positive"):
        measure.loop_margins(frequency, three_pole(frequency, 0.5, 1e6))
    # An integrator reads -90 degrees at the sweep's start, which an inverted probe reads as +90.
    with pytest.raises(measure.MeasureError, match="not positive"):
        measure.loop_margins(frequency, three_pole(frequency, 1e6, 1.0))


def piecewise_loop(magnitude_db, phase_deg):
    """A loop gain whose dB and degrees are straight in decades between knots on a 0.01-decade grid."""
    decades = np.round(np.arange(2, 10.0001, 0.01), 2)
    magnitude = 10 ** (np.interp(decades, *magnitude_db) / 20)
    return 10 ** decades, magnitude * np.exp(1j * np.radians(np.interp(decades, *phase_deg)))


# The phase passes -180 degrees three times: falling at 5.818 decades, rising at 6.5 and falling at 7.5.
PHASE = ([2, 5, 6, 7, 8, 10], [0, -90, -200, -160, -200, -300])


def test_gain_margin_takes_the_least_crossing_when_it_comes_last():
    frequency, loop = piecewise_loop(([2, 4, 5, 6, 7, 7.5, 8, 10], [40, 0, -10, -15, -20, -8, -20, -40]), PHASE)
    margins = measure.loop_margins(frequency, loop)
    assert margins["gm_db"] == pytest.approx(8.0, abs=0.01)
    assert margins["gain_crossing_hz"] == pytest.approx(10 ** 7.5, rel=0.01)
    assert margins["pm_deg"] == pytest.approx(120, abs=0.1)
    assert margins["min_return_difference"] == pytest.approx(1 - 10 ** (-8 / 20), abs=1e-3)


def test_gain_margin_takes_the_least_crossing_when_it_comes_first():
    frequency, loop = piecewise_loop(([2, 4, 5, 6, 7, 8, 10], [40, 0, -3, -10, -20, -30, -40]), PHASE)
    margins = measure.loop_margins(frequency, loop)
    assert margins["gm_db"] == pytest.approx(3 + 7 * 90 / 110, abs=0.01)
    assert margins["gain_crossing_hz"] == pytest.approx(10 ** (5 + 90 / 110), rel=0.01)


def test_phase_margin_takes_the_least_crossing_in_either_order():
    phase = ([2, 6, 8, 10], [0, -120, -160, -250])
    # Through 1 at 6 decades with 60 degrees left and again at 8 with 20, then the other way round.
    frequency, loop = piecewise_loop(([2, 6, 6.3, 7, 8, 10], [60, 0, -6, 20, 0, -40]), phase)
    assert measure.loop_margins(frequency, loop)["pm_deg"] == pytest.approx(20, abs=0.1)
    frequency, loop = piecewise_loop(([2, 6, 6.3, 7, 8, 10], [60, 0, -6, 20, 0, -40]), ([2, 6, 8, 10], [0, -160, -120, -250]))
    assert measure.loop_margins(frequency, loop)["pm_deg"] == pytest.approx(20, abs=0.1)
    assert measure.loop_margins(frequency, loop)["unity_hz"] == pytest.approx(1e6, rel=0.01)


def test_two_pole_loop_has_no_gain_margin_and_its_bench_fails(tmp_path):
    frequency = np.logspace(-2, 10, 1201)
    loop = 1000.0 / ((1 + 1j * frequency / 1e4) * (1 + 1j * frequency / 1e7))
    assert measure.loop_margins(frequency, loop)["gm_db"] is None
    write_loop(tmp_path / "csa_loop.txt", frequency, loop)
    with pytest.raises(measure.MeasureError, match="gain margin"):
        measure.BENCHES["csa_loop"](tmp_path)


def test_csa_loop_bench_from_file(tmp_path):
    frequency = np.logspace(-2, 10, 1201)
    write_loop(tmp_path / "csa_loop.txt", frequency, three_pole(frequency, 4.0, 1e6))
    figures = measure.BENCHES["csa_loop"](tmp_path)
    pm, unity, gm = three_pole_margins(4.0, 1e6)
    assert figures["pm_deg"] == pytest.approx(pm, abs=0.1)
    assert figures["unity_mhz"] == pytest.approx(unity / 1e6, rel=0.005)
    assert figures["gm_db"] == pytest.approx(gm, abs=0.02)
    assert 0 < figures["min_return_difference"] < 1


def test_csa_loop_bench_refuses_an_inverted_file(tmp_path, capsys):
    frequency = np.logspace(-2, 10, 1201)
    write_loop(tmp_path / "csa_loop.txt", frequency, -three_pole(frequency, 4.0, 1e6))
    assert measure.main(["csa_loop", str(tmp_path)]) == 1
    assert "not positive" in capsys.readouterr().err


@pytest.mark.parametrize("worst", [0, 3])
def test_shaper_loops_bench_keeps_the_least_loop(tmp_path, worst):
    frequency = np.logspace(-2, 10, 1201)
    gains = [2.0, 3.0, 3.0, 3.0] if worst == 3 else [4.0, 3.0, 3.0, 2.0]
    gains[worst] = 5.0
    for name, gain in zip(measure.SHAPER_LOOPS, gains):
        write_loop(tmp_path / f"{name}.txt", frequency, three_pole(frequency, gain, 1e6))
    figures = measure.BENCHES["shaper_loops"](tmp_path)
    pm, _, gm = three_pole_margins(5.0, 1e6)
    assert figures["pm_min_deg"] == pytest.approx(pm, abs=0.1)
    assert figures["gm_min_db"] == pytest.approx(gm, abs=0.02)
    assert figures[f"{measure.SHAPER_LOOPS[worst]}_pm_deg"] == pytest.approx(pm, abs=0.1)
    assert figures["min_return_difference"] == pytest.approx(np.min(np.abs(1 + three_pole(frequency, 5.0, 1e6))), rel=1e-6)


def test_shaper_loops_bench_fails_on_a_missing_or_garbled_loop(tmp_path):
    frequency = np.logspace(-2, 10, 1201)
    for name in measure.SHAPER_LOOPS[:3]:
        write_loop(tmp_path / f"{name}.txt", frequency, three_pole(frequency, 3.0, 1e6))
    with pytest.raises(measure.MeasureError, match="no such"):
        measure.BENCHES["shaper_loops"](tmp_path)
    (tmp_path / f"{measure.SHAPER_LOOPS[3]}.txt").write_text("frequency tr ti\n1 2 3\n2 x 3\n3 2 3\n")
    with pytest.raises(measure.MeasureError, match="not numbers"):
        measure.BENCHES["shaper_loops"](tmp_path)


# CLOSED-LOOP STEPS

def second_order_step(time, start, size, damping, natural):
    t = np.clip(time - start, 0, None)
    damped = natural * math.sqrt(1 - damping ** 2)
    angle = math.acos(damping)
    response = 1 - np.exp(-damping * natural * t) * np.sin(damped * t + angle) / math.sqrt(1 - damping ** 2)
    return size * response * (time >= start)


def overshoot_of(damping):
    return 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))


def write_steps(folder, vo, v1, time, start):
    write(folder / "step_vo.txt", ["time", "v(vo)", "v(mark)"], [time, vo, mark(time, start)])
    write(folder / "step_v1.txt", ["time", "v(v1)", "v(mark)"], [time, v1, mark(time, start)])


def test_loop_steps_bench_from_files(tmp_path):
    time = np.arange(0, 9e-6, 2e-9)
    start = 2e-6
    # vo rises with 16% overshoot and droops through the reset, v1 falls with 4.6%.
    droop = np.exp(-np.clip(time - start, 0, None) / 11e-6)
    vo = 0.5 + second_order_step(time, start, 4e-3, 0.5, 2 * math.pi * 10e6) * droop
    v1 = 0.6 + second_order_step(time, start, -11e-3, 0.7, 2 * math.pi * 2e6)
    write_steps(tmp_path, vo, v1, time, start)
    figures = measure.BENCHES["loop_steps"](tmp_path)
    assert figures["vo_overshoot_pct"] == pytest.approx(overshoot_of(0.5), abs=0.2)
    assert figures["v1_overshoot_pct"] == pytest.approx(overshoot_of(0.7), abs=0.2)
    assert figures["vo_step_mv"] == pytest.approx(4.0, rel=0.02)
    assert figures["v1_step_mv"] == pytest.approx(-11.0, rel=0.01)


def test_a_step_without_overshoot_reads_zero_and_a_missing_step_fails(tmp_path):
    time = np.arange(0, 9e-6, 2e-9)
    start = 2e-6
    first_order = 1 - np.exp(-np.clip(time - start, 0, None) / 0.35e-6)
    write_steps(tmp_path, 0.5 + 4e-3 * first_order * np.exp(-np.clip(time - start, 0, None) / 11e-6), 0.6 - 11e-3 * first_order, time, start)
    figures = measure.BENCHES["loop_steps"](tmp_path)
    assert figures["vo_overshoot_pct"] == pytest.approx(0, abs=0.05)
    assert figures["v1_overshoot_pct"] == pytest.approx(0, abs=0.05)
    write_steps(tmp_path, np.full_like(time, 0.5), 0.6 - 11e-3 * first_order, time, start)
    with pytest.raises(measure.MeasureError, match="under 1 uV"):
        measure.BENCHES["loop_steps"](tmp_path)
    (tmp_path / "step_vo.txt").unlink()
    assert measure.main(["loop_steps", str(tmp_path)]) == 1


# UNDERSHOOT

def test_undershoot_bench_from_file(tmp_path):
    time = np.arange(0, 63e-6, 10e-9)
    start = 3e-6
    dip = np.clip(time - 12e-6, 0, None)
    out = 0.3 + crrc(time, start, 0.33e-6, 1.0, 3) - 0.006 * (dip / 5e-6) * np.exp(1 - dip / 5e-6)
    write(tmp_path / "undershoot.txt", ["time", "v(out)", "v(mark)"], [time, out, mark(time, start)])
    figures = measure.BENCHES["undershoot"](tmp_path)
    assert figures["undershoot_pct"] == pytest.approx(0.6, rel=0.01)
    assert figures["peak_mv"] == pytest.approx(1000, rel=1e-3)
    # A tail that stays above the baseline has no undershoot.
    write(tmp_path / "undershoot.txt", ["time", "v(out)", "v(mark)"], [time, 0.3 + crrc(time, start, 0.33e-6, 1.0, 3) + 0.006 * (dip > 0), mark(time, start)])
    assert measure.BENCHES["undershoot"](tmp_path)["undershoot_pct"] == 0


def test_undershoot_bench_fails_on_a_short_or_falling_record(tmp_path):
    time = np.arange(0, 4e-6, 10e-9)
    start = 3e-6
    write(tmp_path / "undershoot.txt", ["time", "v(out)", "v(mark)"], [time, 0.3 + crrc(time, start, 0.33e-6, 1.0, 3), mark(time, start)])
    with pytest.raises(measure.MeasureError, match="still rising"):
        measure.BENCHES["undershoot"](tmp_path)
    time = np.arange(0, 20e-6, 10e-9)
    write(tmp_path / "undershoot.txt", ["time", "v(out)", "v(mark)"], [time, 0.3 - crrc(time, start, 0.33e-6, 1.0, 3), mark(time, start)])
    with pytest.raises(measure.MeasureError, match="falls"):
        measure.BENCHES["undershoot"](tmp_path)


# LINEARITY

CHARGES = (0, 20, 40, 60, 80, 100)


def write_linearity(folder, peaks, charges=CHARGES):
    time = np.arange(0, 8e-6, 5e-9)
    start = 3e-6
    for charge, peak in zip(charges, peaks):
        write(folder / f"linearity_{charge}", ["time", "v(out)", "v(mark)"], [time, 0.3 + crrc(time, start, 0.33e-6, peak, 3), mark(time, start)])


def test_linearity_bench_from_files(tmp_path):
    charges = np.array(CHARGES, float)
    # 10 mV/fC with 6 mV too much at 60 fC. The least-squares line through the six takes a sixth of it as offset
    # and leaves 6 - 1 - 60 * slope error at 60 fC, which the test works out independently.
    peaks = 0.010 * charges + np.where(charges == 60, 0.006, 0.0)
    peaks[0] = 1e-9
    write_linearity(tmp_path, peaks)
    figures = measure.BENCHES["linearity"](tmp_path)
    design = np.column_stack([charges, np.ones(6)])
    line = np.linalg.lstsq(design, peaks, rcond=None)[0]
    expected = 100 * np.max(np.abs(peaks - design @ line)) / peaks[-1]
    assert expected == pytest.approx(0.5, abs=0.05)
    assert figures["inl_pct"] == pytest.approx(expected, rel=0.01)
    assert figures["peak_100fc_mv"] == pytest.approx(1000, rel=1e-3)
    assert figures["peak_60fc_mv"] == pytest.approx(606, rel=1e-3)


def test_linearity_bench_needs_exactly_six_good_waveforms(tmp_path):
    write_linearity(tmp_path, [0.2, 0.4, 0.6, 0.8, 1.0], CHARGES[1:])
    with pytest.raises(measure.MeasureError, match="not six"):
        measure.BENCHES["linearity"](tmp_path)
    write_linearity(tmp_path, [1e-9])
    (tmp_path / "linearity_120").write_text((tmp_path / "linearity_100").read_text())
    with pytest.raises(measure.MeasureError, match="not six"):
        measure.BENCHES["linearity"](tmp_path)
    (tmp_path / "linearity_120").unlink()
    (tmp_path / "linearity_tenfc").write_text("time v(out) v(mark)\n")
    with pytest.raises(measure.MeasureError, match="no charge"):
        measure.BENCHES["linearity"](tmp_path)
    (tmp_path / "linearity_tenfc").unlink()
    (tmp_path / "linearity_40").write_text("time v(out) v(mark)\n0 0.3 0\n1e-9 garbage 0\n2e-9 0.3 0\n")
    with pytest.raises(measure.MeasureError, match="not numbers"):
        measure.BENCHES["linearity"](tmp_path)


# POWER

# DETECTOR PULSES

def write_pulses(folder, peaks, start=3e-6, order=3, tau=0.33e-6):
    time = np.arange(0, 13e-6, 5e-9)
    for charge, peak in peaks.items():
        write(folder / f"pulses_{charge}.txt", ["time", "v(out)", "v(mark)"], [time, 0.3 + crrc(time, start, tau, peak, order), mark(time, start)])


def test_detector_pulses_bench_from_files(tmp_path):
    write_pulses(tmp_path, {10: 0.0985, 50: 0.49, 100: 0.97})
    figures = measure.BENCHES["detector_pulses"](tmp_path)
    assert figures["peak_10fc_mv"] == pytest.approx(98.5, rel=1e-3)
    assert figures["peak_100fc_mv"] == pytest.approx(970, rel=1e-3)
    assert figures["gain_50fc_mv_fc"] == pytest.approx(9.8, rel=1e-3)
    assert figures["gain_10fc_mv_fc"] == pytest.approx(9.85, rel=1e-3)
    assert figures["peak_time_100fc_us"] == pytest.approx(0.99, abs=0.005)


def test_detector_pulses_bench_fails_without_good_waveforms(tmp_path):
    with pytest.raises(measure.MeasureError, match="no pulse"):
        measure.BENCHES["detector_pulses"](tmp_path)
    write_pulses(tmp_path, {50: -0.5})
    with pytest.raises(measure.MeasureError, match="falls"):
        measure.BENCHES["detector_pulses"](tmp_path)
    (tmp_path / "pulses_50.txt").unlink()
    write_pulses(tmp_path, {"large": 0.5})
    with pytest.raises(measure.MeasureError, match="no charge"):
        measure.BENCHES["detector_pulses"](tmp_path)


def test_power_bench_from_file(tmp_path):
    time = np.arange(0, 10e-6, 10e-9)
    # 2 mA while the channel settles, then 500 uA, with ibias at 0.75 V.
    current = np.where(time < 5e-6, -2e-3, -500e-6)
    write(tmp_path / "power.txt", ["time", "i(vvdd)", "v(vdd)", "v(ibias)"], [time, current, np.full_like(time, 1.8), np.full_like(time, 0.75)])
    figures = measure.BENCHES["power"](tmp_path)
    assert figures["power_mw"] == pytest.approx(0.9 + 0.0075, rel=1e-6)
    assert figures["supply_ua"] == pytest.approx(500, rel=1e-6)


def test_power_bench_fails_without_its_columns(tmp_path):
    time = np.arange(0, 10e-6, 10e-9)
    write(tmp_path / "power.txt", ["time", "i(vvdd)", "v(vdd)"], [time, np.full_like(time, -5e-4), np.full_like(time, 1.8)])
    with pytest.raises(measure.MeasureError, match="no column"):
        measure.BENCHES["power"](tmp_path)


# STARTUP

@pytest.mark.parametrize("side", [1, -1])
def test_startup_bench_settles_within_5_mv(tmp_path, side):
    time = np.linspace(0, 1.3e-3, 13001)
    write(tmp_path / "startup_rest.txt", ["time", "v(out)"], [np.arange(0, 3e-6, 10e-9), np.full(300, 0.3)])
    write(tmp_path / "startup.txt", ["time", "v(out)"], [time, 0.3 + side * 0.2 * np.exp(-time / 50e-6)])
    figures = measure.BENCHES["startup"](tmp_path)
    assert figures["settle_us"] == pytest.approx(50 * math.log(0.2 / 5e-3), rel=0.01)
    assert figures["baseline_mv"] == pytest.approx(300, abs=1e-6)


def test_startup_bench_fails_when_the_output_never_settles(tmp_path):
    time = np.linspace(0, 1.3e-3, 13001)
    write(tmp_path / "startup_rest.txt", ["time", "v(out)"], [np.arange(0, 3e-6, 10e-9), np.full(300, 0.3)])
    write(tmp_path / "startup.txt", ["time", "v(out)"], [time, np.full_like(time, 1.2)])
    with pytest.raises(measure.MeasureError, match="end of the run"):
        measure.BENCHES["startup"](tmp_path)
    (tmp_path / "startup_rest.txt").unlink()
    with pytest.raises(measure.MeasureError, match="no such"):
        measure.BENCHES["startup"](tmp_path)


# TEST-PULSE RETURN

def return_record(shift, stop=590e-6):
    time = np.arange(0, stop, 100e-9)
    step_at, ramp_at, ramp = 3e-6, 33e-6, 500e-6
    vtp = np.interp(time, [0, step_at, step_at + 10e-9, ramp_at, ramp_at + ramp, 1], [1.8, 1.8, 1.3, 1.3, 1.8, 1.8])
    out = 0.3 + crrc(time, step_at, 0.33e-6, 0.5, 3) + shift * ((time > ramp_at + 5e-6) & (time < ramp_at + ramp))
    return time, out, vtp


@pytest.mark.parametrize("shift", [-1.2e-3, 1.2e-3])
def test_return_shift_of_a_slow_return(shift):
    figures = measure.return_shift(*return_record(shift))
    assert figures["shift"] == pytest.approx(1.2e-3, rel=1e-3)
    assert figures["rate"] == pytest.approx(1e3, rel=0.01)
    assert figures["baseline"] == pytest.approx(0.3, abs=1e-9)


def test_return_shift_needs_the_whole_return():
    with pytest.raises(measure.MeasureError, match="not returned"):
        measure.return_shift(*return_record(-1e-3, stop=400e-6))
    with pytest.raises(measure.MeasureError, match="before the baseline"):
        measure.return_shift(*return_record(-1e-3, stop=550e-6))
    time, out, vtp = return_record(0)
    with pytest.raises(measure.MeasureError, match="does not return"):
        measure.return_shift(time, out, np.where(time > 3e-6, 1.3, 1.8))


# NOISE BENCH NETLISTS

def unit(name, drain, gate="vgf", source="s", width=1, length=16, model="sky130_fd_pr__pfet_01v8_lvt"):
    return f"X{name} {drain} {gate} {source} vdd {model} L={length} W={width} nf=1 ad='int((nf+1)/2) * W/nf * 0.29'\n+ mult=1 m=1\n"


def csa_text(units):
    return ".subckt csa in ing pz vo vtp tp_en ib vdd vss\n" + "".join(units) + ".ends\n"


def test_copy_ratio_is_counted_from_the_netlist():
    one = csa_text([unit("MF", "in")] + [unit(f"MPZ[{index}]", "pz") for index in range(40)] + [unit("M1", "fold", "ing", "vdd", 1455, 0.25, "sky130_fd_pr__pfet_01v8")])
    assert noise.reset_copies(one)["ratio"] == 40
    split = csa_text([unit(f"MF[{index}]", "in", width=2) for index in range(4)] + [unit(f"MPZ[{index}]", "pzc", width=2) for index in range(160)])
    result = noise.reset_copies(split)
    assert result["ratio"] == 40
    assert len(result["units"]) == 4


def test_copy_ratio_reads_an_extracted_netlist_with_drain_and_source_either_way():
    # Magic writes a MOS's drain and source in either order, and its own names.
    copies = [unit(f"{index}", "pz") for index in range(20)] + [unit(f"{index + 20}", "s", source="pz") for index in range(20)]
    swapped = csa_text([unit("99", "s", source="in")] + copies)
    result = noise.reset_copies(swapped)
    assert result["ratio"] == 40
    assert result["units"][0]["drain"] == "in" and result["units"][0]["source"] == "s"
    assert {device["source"] for device in result["copies"]} == {"s"}


def test_copy_ratio_refuses_a_netlist_without_copies_or_with_two_candidates():
    with pytest.raises(noise.NetlistError, match="0 sets"):
        noise.reset_copies(csa_text([unit("MF", "in"), unit("MPZ", "pz", width=2)]))
    with pytest.raises(noise.NetlistError, match="2 sets"):
        noise.reset_copies(csa_text([unit("MF", "in"), unit("MPZ", "pz"), unit("MC", "in", "vc", "t"), unit("MD", "x", "vc", "t")]))
    with pytest.raises(noise.NetlistError, match="no plain"):
        noise.reset_copies(csa_text(["XMF in vgf s vdd sky130_fd_pr__pfet_01v8_lvt L=16 W={wide}\n"]))
    with pytest.raises(noise.NetlistError, match="definitions"):
        noise.reset_copies(".subckt ota a b\n.ends\n")


def test_copy_ratio_of_the_drawn_csa_netlist():
    result = noise.reset_copies((ROOT / "build" / "xschem" / "csa.spice").read_text())
    assert result["ratio"] >= 1
    assert result["ratio"] == round(result["ratio"])


def test_noise_channel_is_the_channel_with_pz_brought_out():
    text = (ROOT / "spice" / "channel.spice").read_text()
    derived = noise.channel_with_pz(text).splitlines()
    original = noise.subcircuit(text, "topcsa")
    assert derived[0] == f".subckt topcsa_pz {noise.PORTS} pz"
    assert derived[-1] == ".ends topcsa_pz"
    assert len(derived) == len(original)
    includes = 0
    for line, source in zip(derived[1:-1], original[1:-1]):
        if source.lower().startswith(".include"):
            includes += 1
            assert line == f'.include "{ROOT / "spice" / source.split()[1]}"'
        else:
            assert line == source
    assert includes == 3


def test_noise_channel_names_its_includes_from_the_channel_folder(tmp_path):
    folder = tmp_path.resolve()
    (folder / "nodesets").mkdir()
    (folder / "nodesets" / "csa.spice").write_text(".nodeset v(in)=0.698\n")
    text = f".subckt topcsa {noise.PORTS}\n.include nodesets/csa.spice\n.ends topcsa\n"
    assert noise.channel_with_pz(text, folder).splitlines()[1] == f'.include "{folder / "nodesets" / "csa.spice"}"'
    with pytest.raises(noise.NetlistError, match="no file"):
        noise.channel_with_pz(text.replace("csa.spice", "bias.spice"), folder)
    with pytest.raises(noise.NetlistError, match="names no file"):
        noise.channel_with_pz(text.replace(" nodesets/csa.spice", ""), folder)


def test_noise_deck_adds_the_missing_shot_noise_for_n_copies():
    netlist = csa_text([unit("MF", "in")] + [unit(f"MPZ[{index}]", "pz") for index in range(25)])
    deck, copies = noise.noise_deck(netlist, (ROOT / "spice" / "channel.spice").read_text(), 0.5)
    assert copies == 25
    assert "ncopies=25" in deck and "missing=0.5" in deck
    lines = {line.split()[0]: line for line in deck.splitlines() if line.startswith(("rshot", "rmfshot", "rpzshot"))}
    assert lines["rshot"].split()[1] == "in" and lines["rmfshot"].split()[1] == "in" and lines["rpzshot"].split()[1] == "pz"

    # With half of 2qI missing, Mf's resistor is 4kT/(qI) and the copies' 4kT/(q N I), at 1 nA and 27 C.
    def ohms(line):
        expression = line.split()[3].strip("{}")
        return eval(expression, {"shotscale": 1, "ileak": 1e-9, "missing": 0.5, "ncopies": 25})
    four_kt_over_qi = 4 * 1.380649e-23 * 300.15 / (1.602176634e-19 * 1e-9)
    assert ohms(lines["rshot"]) == pytest.approx(four_kt_over_qi / 2, rel=1e-9)
    assert ohms(lines["rmfshot"]) == pytest.approx(four_kt_over_qi, rel=1e-9)
    assert ohms(lines["rpzshot"]) == pytest.approx(four_kt_over_qi / 25, rel=1e-9)
    assert all("tc1={1/300.15}" in line for line in lines.values())
    assert noise.block_of("rpzshot") == "xcsa" and noise.block_of("rmfshot") == "xcsa" and noise.block_of("rshot") == "detector"


@pytest.mark.parametrize("deck", ["csa_loop.sp", "shaper_loops.sp", "loop_steps.sp"])
def test_benches_that_build_the_channel_from_its_blocks_keep_its_blocks(deck):
    body = noise.subcircuit((ROOT / "spice" / "channel.spice").read_text(), "topcsa")[1:-1]
    bench = noise.logical_lines((ROOT / "benches" / deck).read_text())
    channel = {line.split()[0]: line.split() for line in body if not line.lower().startswith(".include")}
    lines = {line.split()[0]: line.split() for line in bench if not line.lower().startswith(".include")}

    # The channel names its nodesets from its own folder, and a bench, which runs from the root, from there.
    def included(lines, folder):
        return {(folder / line.split()[1]).resolve() for line in lines if line.lower().startswith(".include")}
    assert len(included(body, ROOT / "spice")) == 3
    assert included(body, ROOT / "spice") <= included(bench, ROOT)

    # Loop decks open a loop through a variant of the stage that brings its summing node out.
    variants = {"pzstage": {"pzstage", "pzloop"}, "biquad": {"biquad", "bqloop"}}
    for name, words in channel.items():
        assert name in lines, f"{deck} has no {name}"
        if name.startswith("c"):
            assert lines[name] == words
        else:
            assert lines[name][-1] in variants.get(words[-1], {words[-1]})
            assert lines[name][1] == words[1]


# RESET DEVICE ALONE

def test_reset_device_shot_noise_against_2qi(tmp_path):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the reset device's noise can't be checked")
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on the path, so the reset device's noise can't be checked")
    figures = noise.reset_device(tmp_path, noise.pdk_header(), (ROOT / "build" / "xschem" / "csa.spice").read_text())
    print(f"Mf at {figures['drain_a']:.4g} A: kit {figures['kit_ratio']:.4f} of 2qI, with the bench's resistor {figures['total_ratio']:.4f}")
    # The kit gives the regular-Vt Mf 0.38 of 2qI at tt; the bench adds what is missing.
    assert figures["kit_ratio"] == pytest.approx(0.38, abs=0.05)
    assert figures["total_ratio"] == pytest.approx(1.0, abs=0.02)


def test_missing_share_outside_zero_to_one_is_refused():
    netlist = (ROOT / "build" / "xschem" / "csa.spice").read_text()
    channel = (ROOT / "spice" / "channel.spice").read_text()
    for missing in (0.0, 1.0, -0.2):
        with pytest.raises(noise.NetlistError, match="missing share"):
            noise.noise_deck(netlist, channel, missing)
    text, _ = noise.noise_deck(netlist, channel, 0.62)
    assert "missing=0.62" in text


# SHAPING COMMAND LINE

def test_shaping_takes_a_pole_list_that_starts_with_a_minus():
    printed = subprocess.run([sys.executable, "-m", "topcsa.shaping", "--poles", "-1e6,-1e6,-1e6"], cwd=ROOT, capture_output=True, text=True)
    assert printed.returncode == 0, printed.stderr
    assert "peaking_time = 2e-06 s" in printed.stdout


# TRIMMED BENCHES

def test_trimmed_bench_without_header_fails_clearly(tmp_path, capsys, monkeypatch):
    from topcsa import trimmed
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert trimmed.main(["linearity", "--folder", str(tmp_path), "--vdd", "1.8", "--temp", "27", "--netlist", str(tmp_path / "none.spice")]) == 1
    assert "error" in capsys.readouterr().err
