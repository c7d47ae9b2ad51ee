import shutil
from pathlib import Path

import pytest

from topcsa import datasheet

CASE = Path(__file__).resolve().parent / "cases" / "datasheet"


def cells(lines, name):
    """{column: cell} of the table line whose Row is name."""
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    for line in lines[2:]:
        found = [cell.strip() for cell in line.strip("|").split("|")]
        if found[0] == name:
            return dict(zip(header, found))
    raise AssertionError(f"no row {name}")


def case_table(folders=(CASE,)):
    config = datasheet.load_config()
    values, verdicts = datasheet.collect(list(folders), config["rows"])
    return datasheet.table(config, values, verdicts)


def copy_case(tmp_path, name="run"):
    folder = tmp_path / name
    shutil.copytree(CASE, folder)
    return folder


def test_worst_value_at_each_corner():
    lines = case_table()
    enc = cells(lines, "enc")
    assert [enc[corner] for corner in ("tt", "ss_cold", "ss_hot", "ff_hot")] == ["183.9", "171.2", "204.7", "199.5"]
    assert enc["Limit"] == "at most 250 e-"
    assert enc["Status"] == "met"
    assert enc["Netlist"] == "extracted CSA"


def test_seeds_and_parameters_name_the_worst_in_either_order():
    lines = case_table()
    mismatch = cells(lines, "gain_mismatch")
    assert mismatch["tt"] == "10.2 (seed 3 of 3)"
    assert mismatch["ss_cold"] == mismatch["ff_hot"] == "n/a"
    loop = cells(lines, "csa_pm")
    # tt lists 0 pF first and ss_cold lists it last
    assert loop["tt"] == "64.3 (cdet 0.0)"
    assert loop["ss_cold"] == "63.9 (cdet 0.0)"
    assert loop["ss_hot"] == "not run"
    assert loop["Status"] == "met (not run at ss_hot, ff_hot)"


@pytest.mark.parametrize("values", [(10.25, 9.71), (9.71, 10.25)])
def test_two_sided_worst_is_nearest_a_limit(values):
    row = {"name": "gain", "min": 9.7, "max": 10.3}
    entries = [(value, f"tt sample {number}", "schematic") for number, value in enumerate(values, 1)]
    assert datasheet.corner_cell(row, entries).startswith("9.71 ")


@pytest.mark.parametrize("values, worst", [((0.3, 1.4), "1.4"), ((1.4, 0.3), "1.4")])
def test_max_row_worst_is_greatest_in_either_order(values, worst):
    row = {"name": "inl", "max": 1.0}
    entries = [(value, f"tt cdet={number}", "schematic") for number, value in enumerate(values)]
    assert datasheet.corner_cell(row, entries).split()[0] == worst


def test_missed_and_stretch_rows():
    lines = case_table()
    assert cells(lines, "inl")["Status"] == "missed"
    stretch = cells(lines, "enc_stretch (stretch)")
    assert stretch["Status"] == "missed (stretch)"
    assert stretch["ss_hot"] == "n/a"


def test_a_row_without_a_figure_is_not_run(tmp_path):
    lines = case_table()
    model = cells(lines, "model")
    assert model["Status"] == "not run"
    assert {model[corner] for corner in ("tt", "ss_cold", "ss_hot", "ff_hot")} == {"not run"}
    # Even a verdict of met does not make a row without values met.
    folder = copy_case(tmp_path)
    table = folder / "table.md"
    table.write_text(table.read_text().replace("|  |  |  | not measured |", "|  |  |  | met |"))
    model = cells(case_table([folder]), "model")
    assert model["Status"] == "not run"
    assert "met" not in model["Status"].replace("not run", "")


def test_rows_absent_from_the_run_are_not_run():
    power = cells(case_table(), "power")
    assert power["tt"] == "not run" and power["ss_cold"] == "n/a"
    assert power["Status"] == "not run"


@pytest.mark.parametrize("file, old, new, message", [
    ("values.csv", "enc,ss_hot,204.7", "enc,ss_hot,two hundred", "not a number"),
    ("values.csv", "enc,ss_hot,204.7", "enc,ss_hot,nan", "not finite"),
    ("values.csv", "row,where,value,unit,netlist", "row,value,unit", "header"),
    ("values.csv", "gain,tt,10.01,mV/fC,schematic", "gain,tt,10.01,mV/fC", "fields"),
    ("values.csv", "gain,tt,10.01,mV/fC,schematic", "gain,tt,10.01,mV/fC,drawn", "netlist"),
    ("values.csv", "csa_pm,tt cdet=0.0", "csa_pm,tt cdet", "neither"),
    ("values.csv", "enc,tt,183.9", "nosuchrow,tt,183.9", "does not have"),
    ("table.md", "met on the schematic |\n| Gain of", "passed |\n| Gain of", "status"),
    ("table.md", "| ENC at 5 pF, 1 nA, peaking code trimmed |", "| ENC somewhere |", "not in the configuration"),
])
def test_garbled_input_fails(tmp_path, capsys, file, old, new, message):
    folder = copy_case(tmp_path)
    path = folder / file
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new, 1))
    assert datasheet.main([str(folder), "--command", "signoff run x"]) == 1
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("missing", ["values.csv", "table.md"])
def test_missing_file_fails(tmp_path, capsys, missing):
    folder = copy_case(tmp_path)
    (folder / missing).unlink()
    assert datasheet.main([str(folder), "--command", "signoff run x"]) == 1
    assert "no such file" in capsys.readouterr().err


def test_a_place_given_by_two_runs_fails(tmp_path, capsys):
    first, second = copy_case(tmp_path, "first"), copy_case(tmp_path, "second")
    assert datasheet.main([str(first), str(second), "--command", "a", "--command", "b"]) == 1
    assert "also in an earlier folder" in capsys.readouterr().err


def test_runs_of_different_corners_are_merged(tmp_path):
    first, second = copy_case(tmp_path, "first"), copy_case(tmp_path, "second")
    (first / "values.csv").write_text("row,where,value,unit,netlist\nenc,tt,183.9,e-,schematic\n")
    (second / "values.csv").write_text("row,where,value,unit,netlist\nenc,ss_hot,204.7,e-,schematic\n")
    enc = cells(case_table([first, second]), "enc")
    assert (enc["tt"], enc["ss_hot"], enc["ss_cold"]) == ("183.9", "204.7", "not run")
    assert enc["Status"] == "met (not run at ss_cold, ff_hot)"


def test_table_written_between_markers(tmp_path, capsys):
    document = tmp_path / "sheet.md"
    document.write_text(f"# Sheet\n\nBefore.\n\n{datasheet.BEGIN}\nold table\n{datasheet.END}\n\nAfter.\n")
    assert datasheet.main([str(CASE), "--command", "signoff run signoff/topcsa.toml", "--update", str(document)]) == 0
    text = document.read_text()
    assert "old table" not in text
    assert text.startswith("# Sheet\n\nBefore.") and text.endswith("After.\n")
    assert "| enc | ENC at 5 pF" in text and "`signoff run signoff/topcsa.toml`" in text
    capsys.readouterr()
    document.write_text("# Sheet without markers\n")
    assert datasheet.main([str(CASE), "--command", "x", "--update", str(document)]) == 1
    assert "markers" in capsys.readouterr().err


def test_command_read_from_the_folder_name(tmp_path):
    assert datasheet.default_command(tmp_path / "build/signoff/topcsa/spec") == "signoff run signoff/topcsa.toml"
    assert datasheet.default_command(tmp_path / "build/signoff/topcsa.sim.noise/spec") == "signoff sim signoff/topcsa.toml noise"
    with pytest.raises(datasheet.TableError):
        datasheet.default_command(tmp_path / "elsewhere")


def test_runs_of_several_folders_are_listed(tmp_path, capsys):
    first, second = copy_case(tmp_path, "first"), copy_case(tmp_path, "second")
    (second / "values.csv").write_text("row,where,value,unit,netlist\n")
    assert datasheet.main([str(first), str(second), "--command", "signoff sim a", "--command", "signoff sim b"]) == 0
    text = capsys.readouterr().out
    assert "- `signoff sim a`\n- `signoff sim b`" in text
    assert datasheet.main([str(first), str(second), "--command", "signoff sim a"]) == 1
    assert "2 folders" in capsys.readouterr().err


def test_model_row_says_it_is_the_model():
    config = {"corners": ["tt"], "layouts": ["csa"],
              "rows": [{"name": "model", "figure": "model.peak_error_pct", "max": 2.0, "unit": "%"},
                       {"name": "enc", "figure": "noise.enc_e", "max": 250, "unit": "e-"}]}
    values = {"model": [(0.8, "tt", "schematic")], "enc": [(184.0, "tt", "schematic")]}
    lines = datasheet.table(config, values, {"model": ["met on the schematic"], "enc": ["met on the schematic"]})
    assert "| model against extracted CSA | met |" in lines[2]
    assert "| extracted CSA | met |" in lines[3] and "model against" not in lines[3]
