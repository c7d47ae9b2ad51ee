import pytest

from topcsa import copy_ratio
from topcsa.measure import MeasureError


def samples(folder, values):
    for number, value in enumerate(values, 1):
        run = folder / f"tt_sample_{number}"
        run.mkdir()
        (run / "run.log").write_text(f"Circuit: copy ratio\ncopy_ratio = {value}\nmf_na = 1.0\n")
    return folder


def test_known_mean_and_sigma(tmp_path):
    result = copy_ratio.statistics(copy_ratio.read_samples(samples(tmp_path, ["0.98", "1.00", "1.02"])), 3)
    assert result["mean"] == pytest.approx(1.0)
    assert result["sigma"] == pytest.approx(0.02)


@pytest.mark.parametrize("values, worst, number", [(["1.01", "0.97", "1.02"], 0.97, 2), (["0.97", "1.01", "1.04"], 1.04, 3)])
def test_worst_is_farthest_from_one_in_either_direction(tmp_path, values, worst, number):
    result = copy_ratio.statistics(copy_ratio.read_samples(samples(tmp_path, values)), 3)
    assert result["worst"] == pytest.approx(worst)
    assert result["worst_sample"] == number


def test_missing_sample_fails(tmp_path):
    with pytest.raises(MeasureError):
        copy_ratio.statistics(copy_ratio.read_samples(samples(tmp_path, ["1.0", "1.01"])), 3)


def test_garbled_value_fails(tmp_path):
    with pytest.raises(MeasureError):
        copy_ratio.read_samples(samples(tmp_path, ["1.0", "nan"]))


def test_report_written_with_its_command(tmp_path):
    samples(tmp_path, ["0.99", "1.01"])
    out = tmp_path / "copy_ratio.md"
    assert copy_ratio.main([str(tmp_path), "--samples", "2", "--command", "signoff sim x", "--out", str(out)]) == 0
    text = out.read_text()
    assert "signoff sim x" in text and "1.0000" in text
    assert copy_ratio.main([str(tmp_path), "--samples", "3", "--command", "signoff sim x", "--out", str(out)]) == 1
