import numpy as np
import pytest

from topcsa import measure, plots, tester


def test_run_figures_from_the_command_log(tmp_path):
    (tmp_path / "command.log").write_text("# block shares\nptrim_code = 3\ngtrim_code = 1\nenc_e = 183.9\n")
    assert plots.run_figures(tmp_path) == {"ptrim_code": 3, "gtrim_code": 1, "enc_e": 183.9}
    (tmp_path / "command.log").write_text("enc_e = many\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        plots.run_figures(tmp_path)
    (tmp_path / "command.log").unlink()
    with pytest.raises(measure.MeasureError, match="no such"):
        plots.run_figures(tmp_path)


def write_sweep(folder, skip=None):
    lines = ["ptrim gtrim gain_mv_fc peak_time_us"]
    lines += [f"{p} {g} {9 + 0.25 * g - 0.01 * p:.4f} {0.7 + 0.1 * p:.4f}" for p in tester.CODES for g in tester.CODES if (p, g) != skip]
    (folder / "trim_sweep.txt").write_text("\n".join(lines) + "\n")


def test_trim_sweep_read_by_code(tmp_path):
    write_sweep(tmp_path)
    codes = plots.read_trim_sweep(tmp_path)
    assert codes[(2, 5)] == pytest.approx((10.23, 0.9))
    assert codes[(5, 2)] == pytest.approx((9.45, 1.2))
    write_sweep(tmp_path, skip=(7, 7))
    with pytest.raises(measure.MeasureError, match="not all 64"):
        plots.read_trim_sweep(tmp_path)


def test_pulses_read_by_rising_charge_from_the_charge(tmp_path):
    time = np.arange(0, 10e-6, 10e-9)
    for charge in (100, 10, 50):
        out = 0.3 + 0.01 * charge * (time > 3e-6)
        (tmp_path / f"pulses_{charge}.txt").write_text("time v(out) v(mark)\n" + "\n".join(
            f"{t:.9e} {o:.6f} {1.0 * (t >= 3e-6)}" for t, o in zip(time, out)) + "\n")
    pulses = plots.read_pulses(tmp_path)
    assert [charge for charge, _, _ in pulses] == [10, 50, 100]
    _, start, out = pulses[2]
    assert abs(start[np.argmax(out > 0.5)]) < 20e-9
    (tmp_path / "pulses_ten.txt").write_text("time v(out) v(mark)\n")
    with pytest.raises(measure.MeasureError, match="no charge"):
        plots.read_pulses(tmp_path)


def write_noise(folder, breakdown):
    frequency = np.logspace(1, 8, 5)
    (folder / "spectrum.txt").write_text("frequency total xcsa xpz\n" + "\n".join(f"{f:.6e} 5e-9 4e-9 3e-9" for f in frequency) + "\n")
    (folder / "breakdown.txt").write_text(breakdown)


def test_noise_blocks_of_spectrum_and_breakdown_agree(tmp_path):
    write_noise(tmp_path, "m.xdut.xcsa.xm1 30 3\nm.xdut.xcsa.xm2 40 4\nr.xdut.xpz.xr1 20 1\n")
    frequency, total, blocks, shares = plots.read_noise(tmp_path)
    assert len(frequency) == 5 and np.allclose(total, 5e-9) and np.allclose(blocks["xpz"], 3e-9)
    assert shares == pytest.approx({"xcsa": 50.0, "xpz": 20.0})
    write_noise(tmp_path, "m.xdut.xcsa.xm1 30 3\nm.xdut.xbq.xm2 40 4\n")
    with pytest.raises(measure.MeasureError, match="not the breakdown"):
        plots.read_noise(tmp_path)
    write_noise(tmp_path, "m.xdut.xcsa.xm1 thirty 3\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        plots.read_noise(tmp_path)
