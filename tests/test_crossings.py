import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("crossings_run", Path(__file__).resolve().parent.parent / "crossings" / "run.py")
run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run)

OUTPUT = """pulse sf_27: peak_mv=488.75, peak_time_us=0.98756, baseline_mv=297.88
row function_tt, met on the schematic: 488.749 mV (at least 450, at most 550) at sf_27
row function, missed on the schematic: 688.7 mV (at least 350, at most 650) at sf_27
Not a sign-off.
"""


def test_figures_and_rows_are_read():
    values, rows = run.parse(OUTPUT, "pulse", "sf_27")
    assert values == {"peak_mv": 488.75, "peak_time_us": 0.98756, "baseline_mv": 297.88}
    assert len(rows) == 2 and "missed" in rows[1]


def test_another_corner_gives_no_figures():
    with pytest.raises(run.CrossingError, match="no figures"):
        run.parse(OUTPUT, "pulse", "fs_27")


def test_garbled_figure_fails():
    with pytest.raises(run.CrossingError, match="not a figure"):
        run.parse("pulse sf_27: peak_mv=4x8, baseline_mv=1\n", "pulse", "sf_27")
    with pytest.raises(run.CrossingError, match="not a figure"):
        run.parse("pulse sf_27: peak_mv\n", "pulse", "sf_27")


def test_empty_output_fails():
    with pytest.raises(run.CrossingError):
        run.parse("", "pulse", "sf_27")


def test_typical_rows_are_read_from_the_limits(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "enc"\nfigure = "noise.enc_e"\nmax = 250\n\n'
                      '[[spec]]\nname = "power"\nfigure = "power.power_mw"\nmax = 2.0\ncorners = ["tt"]\n')
    assert run.typical_rows(limits) == ["power"]
    assert "function_tt" in run.typical_rows() and "enc" not in run.typical_rows()


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        run.typical_rows(tmp_path / "none.toml")


def test_a_cut_summary_keeps_the_figures_before_the_cut():
    values, _ = run.parse("csa_headroom sf_27: vo_rest=0.84, sat_mpc_peak_mv=66.657 and 14 more\n", "csa_headroom", "sf_27")
    assert values == {"vo_rest": 0.84, "sat_mpc_peak_mv": 66.657}


def test_a_range_is_read_but_left_out_and_a_broken_range_fails():
    values, _ = run.parse("csa_headroom sf_27: vds=0.19482..1.493, vo_rest=0.66\n", "csa_headroom", "sf_27")
    assert values == {"vo_rest": 0.66}
    with pytest.raises(run.CrossingError, match="not a figure"):
        run.parse("csa_headroom sf_27: vds=0.19..x\n", "csa_headroom", "sf_27")


# VG1 SHIFT

SHIFT_SPEC = importlib.util.spec_from_file_location("vg1_shift", Path(__file__).resolve().parent.parent / "crossings" / "vg1_shift.py")
shift = importlib.util.module_from_spec(SHIFT_SPEC)
SHIFT_SPEC.loader.exec_module(shift)


def shift_waveforms(folder, depths):
    import numpy as np
    time = np.arange(0, 40e-6, 10e-9)
    for shift_mv, depth in zip((-50, 0, 50), depths):
        x = np.clip((time - 2e-6) / 0.33e-6, 0, None)
        pulse = 0.9 * (x / 3) ** 3 * np.exp(3 - x)
        dip = np.clip(time - 14e-6, 0, None)
        out = 0.3 + pulse - depth * 0.9 * (dip / 4e-6) * np.exp(1 - dip / 4e-6)
        mark = (time >= 2e-6).astype(float)
        pz = np.full_like(time, 0.9 + shift_mv * 1e-3)
        rows = np.column_stack([time, out, mark, pz])
        (folder / f"vg1_shift_{shift_mv}").write_text("time v(out) v(mark) v(pz)\n" + "\n".join(" ".join(f"{v:.10e}" for v in row) for row in rows) + "\n")


def test_vg1_shift_reads_each_run(tmp_path):
    shift_waveforms(tmp_path, (0.002, 0.0, 0.01))
    values = shift.figures(tmp_path)
    assert values["undershoot_minus50_pct"] == pytest.approx(0.2, rel=0.02)
    assert values["undershoot_zero_pct"] == 0
    assert values["undershoot_plus50_pct"] == pytest.approx(1.0, rel=0.02)
    assert values["pz_minus50_mv"] == pytest.approx(850) and values["pz_plus50_mv"] == pytest.approx(950)
    assert values["peak_zero_mv"] == pytest.approx(900, rel=1e-3)


def test_vg1_shift_missing_run_fails(tmp_path):
    shift_waveforms(tmp_path, (0.0, 0.0, 0.0))
    (tmp_path / "vg1_shift_50").unlink()
    with pytest.raises(shift.measure.MeasureError):
        shift.figures(tmp_path)
