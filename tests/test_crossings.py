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
