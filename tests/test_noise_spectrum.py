import numpy as np
import pytest

from topcsa import measure, noise

FREQUENCY = np.logspace(1, 8, 8)


def write_spectra(path, columns):
    names = ["frequency", "frequency", *columns]
    rows = np.column_stack([FREQUENCY, FREQUENCY, *columns.values()])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


def elements():
    """Densities of four elements in three blocks, with parts that must not be counted twice."""
    r1 = np.full_like(FREQUENCY, 3e-9)
    mos = 4e-9 * np.sqrt(1 + 1e4 / FREQUENCY)
    copy = np.full_like(FREQUENCY, 2e-9)
    shot = np.full_like(FREQUENCY, 1e-9)
    total = np.sqrt(r1 ** 2 + mos ** 2 + copy ** 2 + shot ** 2)
    return {"inoise_spectrum": total / 7, "onoise_r.xdut.xpz.xloop.xr1base.rbody": r1, "onoise_r.xdut.xpz.xloop.xr1base.rbody_thermal": r1,
            "onoise.m.xdut.xcsa.xm1.msky130_fd_pr__pfet_01v8": mos, "onoise.m.xdut.xcsa.xm1.msky130_fd_pr__pfet_01v8.id": 4e-9 + 0 * mos,
            "onoise.m.xdut.xcsa.xm1.msky130_fd_pr__pfet_01v8.1overf": mos / 2, "onoise_rmfshot": copy, "onoise_rshot": shot,
            "onoise_spectrum": total}


def test_block_spectra_add_elements_in_quadrature(tmp_path):
    frequency, total, densities = noise.read_spectra(write_spectra(tmp_path / "spectra.txt", elements()))
    assert np.allclose(frequency, FREQUENCY)
    assert set(densities) == {"r.xdut.xpz.xloop.xr1base.rbody", "m.xdut.xcsa.xm1.msky130_fd_pr__pfet_01v8", "rmfshot", "rshot"}
    blocks = noise.block_spectra(total, densities)
    assert set(blocks) == {"xpz", "xcsa", "detector"}
    assert np.allclose(blocks["xpz"], 3e-9)
    assert np.allclose(blocks["xcsa"], np.sqrt(16e-18 * (1 + 1e4 / FREQUENCY) + 4e-18))
    assert np.allclose(blocks["detector"], 1e-9)
    assert blocks["xcsa"][0] > 10 * blocks["xcsa"][-1]


def test_block_spectra_refuse_elements_that_do_not_add_up(tmp_path):
    columns = elements()
    columns["onoise_spectrum"] = 2 * columns["onoise_spectrum"]
    _, total, densities = noise.read_spectra(write_spectra(tmp_path / "spectra.txt", columns))
    with pytest.raises(measure.MeasureError, match="add up"):
        noise.block_spectra(total, densities)
    columns = elements()
    del columns["onoise_rshot"]
    _, total, densities = noise.read_spectra(write_spectra(tmp_path / "spectra.txt", columns))
    with pytest.raises(measure.MeasureError, match="add up"):
        noise.block_spectra(total, densities)


def test_block_spectra_written_as_a_table(tmp_path):
    _, total, densities = noise.read_spectra(write_spectra(tmp_path / "spectra.txt", elements()))
    noise.write_spectra(tmp_path / "spectrum.txt", FREQUENCY, total, noise.block_spectra(total, densities))
    frequency, columns = measure.read_table(tmp_path / "spectrum.txt", ["total", "xcsa", "xpz", "detector"])
    assert np.allclose(frequency, FREQUENCY, rtol=1e-6)
    assert np.allclose(columns["xpz"], 3e-9, rtol=1e-6)
    assert np.allclose(columns["total"], total, rtol=1e-6)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("onoise_spectrum", "something_else"), "no onoise_spectrum"),
    (lambda text: text.replace("e-09", "e-0x", 1), "not numbers"),
    (lambda text: "\n".join(text.splitlines()[:2]), "fewer than two rows"),
    (lambda text: text.replace("3.000000000e-09", "-3.000000000e-09", 1), "negative"),
])
def test_garbled_spectra_fail(tmp_path, change, message):
    path = write_spectra(tmp_path / "spectra.txt", elements())
    path.write_text(change(path.read_text()))
    with pytest.raises(measure.MeasureError, match=message):
        noise.read_spectra(path)


def test_missing_spectra_fail(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such"):
        noise.read_spectra(tmp_path / "none.txt")
    columns = {"onoise_spectrum": np.ones_like(FREQUENCY)}
    with pytest.raises(measure.MeasureError, match="no element"):
        noise.read_spectra(write_spectra(tmp_path / "spectra.txt", columns))
