import numpy as np
import pytest

from topcsa import records

VALUES = """row,where,value,unit,netlist
enc,tt,183.9,e-,extracted
enc,ss_hot,204.7,e-,extracted
enc_stretch,tt,183.9,e-,extracted
"""


def values_file(root, bench, text):
    path = root / f"topcsa.sim.{bench}" / "spec" / "values.csv"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return path


def test_row_value_takes_the_row_at_its_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "SIGNOFF", tmp_path)
    monkeypatch.setattr(records, "ROOT", tmp_path)
    values_file(tmp_path, "noise", VALUES)
    assert records.row_value("noise", "enc", "tt") == pytest.approx(183.9)
    assert records.row_value("noise", "enc", "ss_hot") == pytest.approx(204.7)


def test_row_value_refuses_a_missing_or_garbled_figure(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "SIGNOFF", tmp_path)
    monkeypatch.setattr(records, "ROOT", tmp_path)
    with pytest.raises(records.RecordError, match="no such file"):
        records.row_value("noise", "enc", "tt")
    values_file(tmp_path, "noise", VALUES.replace("204.7", "n/a"))
    with pytest.raises(records.RecordError, match="not a number"):
        records.row_value("noise", "enc", "ss_hot")
    with pytest.raises(records.RecordError, match="no enc at ff_hot"):
        records.row_value("noise", "enc", "ff_hot")


def test_conditions_read_the_corner_from_its_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss_hot\n.include models.spice\n.option seed=1\n.temp 85\n.param vdd=1.71\n")
    assert records.conditions(header) == (1.71, 85.0)
    header.write_text("* ss_hot\n.param vdd=1.71\n")
    with pytest.raises(records.RecordError, match="one .temp"):
        records.conditions(header)


def test_residuals_find_a_bump_and_its_sign():
    charges = np.arange(0, 101, 1.0)
    peaks = 0.01 * charges
    peaks[50] += 0.002
    residual = records.residuals_pct(charges, peaks)
    assert np.argmax(np.abs(residual)) == 50
    assert residual[50] == pytest.approx(0.2, rel=0.05)
    peaks[50] -= 0.004
    assert records.residuals_pct(charges, peaks)[50] == pytest.approx(-0.2, rel=0.05)


def test_a_record_without_its_runs_fails_and_says_so(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "SIGNOFF", tmp_path / "signoff")
    monkeypatch.setattr(records, "ROOT", tmp_path)
    output = tmp_path / "enc.md"
    assert records.main(["enc", "--corners", "tt", "--output", str(output), "--folder", str(tmp_path / "work"),
                         "--command", "make enc-cdet"]) == 1
    text = output.read_text()
    assert "Failure:" in text and "no such run folder" in text and "make enc-cdet" in text


def test_printed_codes_are_read_once_each(tmp_path):
    (tmp_path / "command.log").write_text("inl_pct = 0.19\nptrim_code = 3\ngtrim_code = 1\n")
    assert records.printed_codes(tmp_path) == (3, 1)
    (tmp_path / "command.log").write_text("ptrim_code = 3\n")
    with pytest.raises(records.RecordError, match="gtrim_code"):
        records.printed_codes(tmp_path)
    (tmp_path / "command.log").write_text("ptrim_code = 3\nptrim_code = 4\ngtrim_code = 1\n")
    with pytest.raises(records.RecordError, match="ptrim_code"):
        records.printed_codes(tmp_path)
