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
    assert datasheet.main([str(CASE), "--command", "signoff run signoff/topcsa.toml", "--commit", "abc1234", "--update", str(document)]) == 0
    text = document.read_text()
    assert "old table" not in text
    assert text.startswith("# Sheet\n\nBefore.") and text.endswith("After.\n")
    assert "| enc | ENC at 5 pF" in text and "from `signoff run signoff/topcsa.toml`, at commit abc1234." in text
    capsys.readouterr()
    document.write_text("# Sheet without markers\n")
    assert datasheet.main([str(CASE), "--command", "x", "--update", str(document)]) == 1
    assert "markers" in capsys.readouterr().err


def test_table_written_into_each_document_or_none(tmp_path, capsys):
    marked = f"# Sheet\n\n{datasheet.BEGIN}\nold table\n{datasheet.END}\n"
    first, second = tmp_path / "sheet.md", tmp_path / "readme.md"
    first.write_text(marked)
    second.write_text(marked.replace("# Sheet", "# Readme"))
    assert datasheet.main([str(CASE), "--command", "x", "--commit", "abc1234", "--update", str(first), "--update", str(second)]) == 0
    assert all("old table" not in path.read_text() and "| enc | ENC at 5 pF" in path.read_text() for path in (first, second))
    first.write_text(marked)
    second.write_text("# Readme without markers\n")
    assert datasheet.main([str(CASE), "--command", "x", "--commit", "abc1234", "--update", str(first), "--update", str(second)]) == 1
    assert "old table" in first.read_text() and "markers" in capsys.readouterr().err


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


# BENCH FIGURES

FIGURES_CASE = Path(__file__).resolve().parent / "cases" / "datasheet_figures"


def figures_lines(folders=(FIGURES_CASE,)):
    config = datasheet.load_config()
    return datasheet.figures_table(config, datasheet.bench_runs(list(folders), config))


def copy_figures(tmp_path, name="run"):
    folder = tmp_path / name
    shutil.copytree(FIGURES_CASE, folder)
    return folder


def figure_cells(lines, about):
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    for line in lines[2:]:
        found = [cell.strip() for cell in line.strip("|").split("|")]
        if found[0] == about:
            return dict(zip(header, found))
    raise AssertionError(f"no figure {about}")


def test_bench_logs_come_from_the_configuration():
    logs = datasheet.load_config()["logs"]
    assert (logs["tester"], logs["noise"], logs["linearity"], logs["pulse"]) == ("command.log", "command.log", "command.log", "post.log")


def test_bench_figures_at_each_corner():
    lines = figures_lines()
    assert lines[0] == "| Figure | Unit | tt | ss_cold | ss_hot | ff_hot | tt, 2 seeds | Bench |"
    gain = figure_cells(lines, "Gain of test charge at the mid codes, before trim")
    assert [gain[corner] for corner in ("tt", "ss_cold", "ss_hot", "ff_hot")] == ["10.41", "not run", "10.26", "not run"]
    assert gain["Unit"] == "mV/fC" and gain["Bench"] == "tester"
    kick = figure_cells(lines, "Output step when tp_en rises with vtp at rest")
    assert (kick["tt"], kick["ss_cold"], kick["tt, 2 seeds"]) == ("0.030", "0.054", "not run")
    assert figure_cells(lines, "ENC at 5 pF integrated from 0.1 Hz")["tt"] == "184.9"
    assert figure_cells(lines, "ENC at 5 pF integrated from 0.1 Hz")["ss_hot"] == "206.6"
    assert figure_cells(lines, "Peak at 100 fC of detector charge, trimmed codes")["ff_hot"] == "1100.3"
    codes = [figure_cells(lines, f"{kind} code found by the tester") for kind in ("Peaking", "Gain")]
    assert [(cells["tt"], cells["ss_hot"]) for cells in codes] == [("3", "1"), ("1", "2")]
    cascode = figure_cells(lines, "Cascode MNC's vo - fold at rest, codes held at the corner")
    assert (cascode["tt"], cascode["ss_hot"], cascode["tt, 2 seeds"], cascode["Unit"]) == ("389.6", "98.8", "355.3 to 380.1", "mV")


def test_seed_column_spans_the_seeds_in_either_order(tmp_path):
    spans = {}
    for swap in (False, True):
        folder = copy_figures(tmp_path, f"swap_{swap}")
        if swap:
            first, second = folder / "tester" / "tt_sample_1", folder / "tester" / "tt_sample_2"
            first.rename(folder / "tester" / "held")
            second.rename(first)
            (folder / "tester" / "held").rename(second)
        lines = figures_lines([folder])
        spans[swap] = [figure_cells(lines, about)["tt, 2 seeds"] for about in
                       ("Gain of test charge at the mid codes, before trim", "Gain code found by the tester", "Peaking code found by the tester")]
    assert spans[False] == spans[True] == ["10.32 to 10.44", "1 to 2", "3"]


@pytest.mark.parametrize("values", [(10.32, 10.44), (10.44, 10.32)])
def test_span_of_two_values_in_either_order(values):
    assert datasheet.span_text(values, 2) == "10.32 to 10.44"
    assert datasheet.span_text([values[0]] * 2, 1) == f"{values[0]:.1f}"


@pytest.mark.parametrize("path, old, new, message", [
    ("tester/tt/command.log", "untrimmed_gain_mv_fc = 10.41", "untrimmed_gain_mv_fc = ten", "not a number"),
    ("tester/tt/command.log", "untrimmed_gain_mv_fc = 10.41", "untrimmed_gain_mv_fc = nan", "not finite"),
    ("tester/tt/command.log", "untrimmed_gain_mv_fc = 10.41", "untrimmed_gain_mv_fc 10.41", "printed no untrimmed_gain_mv_fc"),
    ("tester/tt/command.log", "ptrim_code = 3", "ptrim_code = 3\nptrim_code = 4", "printed twice"),
    ("pulse/ss_cold/post.log", "tp_en_kick_mv = 0.054", "", "printed no tp_en_kick_mv"),
])
def test_garbled_bench_log_fails(tmp_path, capsys, path, old, new, message):
    folder = copy_figures(tmp_path)
    log = folder / path
    assert old in log.read_text()
    log.write_text(log.read_text().replace(old, new, 1))
    document = tmp_path / "sheet.md"
    document.write_text(f"{datasheet.FIGURES_BEGIN}\nold\n{datasheet.FIGURES_END}\n")
    assert datasheet.main([str(folder), "--command", "signoff run x", "--commit", "abc1234", "--figures", str(document)]) == 1
    assert message in capsys.readouterr().err
    assert "old" in document.read_text()


def test_missing_log_and_strange_run_folder_fail(tmp_path):
    folder = copy_figures(tmp_path)
    (folder / "noise" / "ss_hot" / "command.log").unlink()
    with pytest.raises(datasheet.TableError, match="no such file"):
        figures_lines([folder])
    folder = copy_figures(tmp_path, "renamed")
    (folder / "tester" / "tt_sample_2").rename(folder / "tester" / "tt_seed_2")
    with pytest.raises(datasheet.TableError, match="neither a corner"):
        figures_lines([folder])


def test_no_bench_runs_fail():
    with pytest.raises(datasheet.TableError, match="no runs of tester"):
        figures_lines([CASE])


def test_a_bench_run_given_by_two_folders_fails(tmp_path):
    first, second = copy_figures(tmp_path, "first"), copy_figures(tmp_path, "second")
    with pytest.raises(datasheet.TableError, match="also in an earlier folder"):
        figures_lines([first, second])


def test_figures_written_between_their_markers_with_command_and_commit(tmp_path, capsys):
    document = tmp_path / "sheet.md"
    document.write_text(f"# Sheet\n\n{datasheet.FIGURES_BEGIN}\nold figures\n{datasheet.FIGURES_END}\n\nAfter.\n")
    arguments = [str(FIGURES_CASE), "--command", "signoff run signoff/topcsa.toml", "--commit", "abc1234"]
    assert datasheet.main(arguments + ["--figures", str(document)]) == 0
    text = document.read_text()
    assert "old figures" not in text and text.endswith("After.\n")
    assert "| Peak at 100 fC of detector charge, trimmed codes | mV |" in text
    assert "from `signoff run signoff/topcsa.toml`, at commit abc1234." in text
    capsys.readouterr()
    # A document without the markers stops the run before any document is written.
    other = tmp_path / "other.md"
    other.write_text("# Without markers\n")
    document.write_text(f"{datasheet.FIGURES_BEGIN}\nold figures\n{datasheet.FIGURES_END}\n")
    assert datasheet.main(arguments + ["--figures", str(document), "--figures", str(other)]) == 1
    assert "markers" in capsys.readouterr().err
    assert "old figures" in document.read_text()


def test_commit_is_the_checked_out_one_or_a_given_hash(capsys):
    assert len(datasheet.head_commit()) >= 7
    int(datasheet.head_commit(), 16)
    assert datasheet.main([str(CASE), "--command", "signoff run x", "--commit", "HEAD~1"]) == 1
    assert "not a commit hash" in capsys.readouterr().err


def test_both_tables_written_into_one_document(tmp_path, capsys):
    run = copy_figures(tmp_path)
    shutil.copy(CASE / "values.csv", run / "values.csv")
    shutil.copy(CASE / "table.md", run / "table.md")
    document = tmp_path / "sheet.md"
    document.write_text(f"{datasheet.BEGIN}\nold table\n{datasheet.END}\n\n{datasheet.FIGURES_BEGIN}\nold figures\n{datasheet.FIGURES_END}\n")
    assert datasheet.main([str(run), "--command", "signoff run signoff/topcsa.toml", "--commit", "abc1234",
                           "--update", str(document), "--figures", str(document)]) == 0
    text = document.read_text()
    assert "old table" not in text and "old figures" not in text
    assert "| enc | ENC at 5 pF" in text and "| ENC at 5 pF integrated from 0.1 Hz | e- | 184.9 |" in text
    assert text.count("at commit abc1234.") == 2


@pytest.mark.parametrize("name, place", [
    ("ss_hot", ("ss_hot", None, {})),
    ("ss_hot_sample_7", ("ss_hot", 7, {})),
    ("ss_hot_temp_27.0_vdd_1.71_sample_3", ("ss_hot", 3, {"temp": "27.0", "vdd": "1.71"})),
    ("tt_cdet_1e-11", ("tt", None, {"cdet": "1e-11"})),
])
def test_run_folders_name_their_corner_seed_and_conditions(name, place):
    assert datasheet.run_place(name, ["tt", "ss_cold", "ss_hot", "ff_hot"], ["cdet", "temp", "vdd"]) == place


@pytest.mark.parametrize("name", ["ss_hot_temp_27.0_vdd_sample_3", "ss_hot_sample_x", "ss_hot_", "tt_seed_2", "nokit_sample_1"])
def test_garbled_run_folders_fail(name):
    with pytest.raises(datasheet.TableError, match="neither a corner"):
        datasheet.run_place(name, ["tt", "ss_cold", "ss_hot", "ff_hot"], ["cdet", "temp", "vdd"])


@pytest.mark.parametrize("values", [(9.95, 9.78), (9.78, 9.95)])
def test_worst_seed_names_its_conditions_in_either_order(values):
    row = {"name": "gain_mismatch_supply", "min": 9.7, "max": 10.3}
    places = ["ss_hot temp=27.0 vdd=1.8 sample 1", "ss_hot temp=27.0 vdd=1.71 sample 1"]
    entries = list(zip(values, places, ["schematic"] * 2))
    worst = places[values.index(9.78)].split()[2].replace("=", " ")
    assert datasheet.corner_cell(row, entries) == f"9.78 (seed 1 of 2, temp 27.0, {worst})"


@pytest.mark.parametrize("place, cell", [("ff_hot temp=-40.0 vdd=1.89", "10.01 (temp -40.0, vdd 1.89)"), ("ff_hot", "10.01")])
def test_single_run_names_its_conditions(place, cell):
    row = {"name": "gain_fast_cold", "min": 9.7, "max": 10.3}
    assert datasheet.corner_cell(row, [(10.01, place, "schematic")]) == cell


def test_single_run_with_garbled_place_fails():
    row = {"name": "gain_fast_cold", "min": 9.7, "max": 10.3}
    with pytest.raises(datasheet.TableError, match="neither a sample nor a parameter"):
        datasheet.corner_cell(row, [(10.01, "ff_hot temp", "schematic")])


def test_bench_figures_leave_out_runs_at_other_conditions(tmp_path):
    folder = copy_figures(tmp_path)
    shutil.copytree(folder / "tester" / "tt_sample_2", folder / "tester" / "tt_temp_27.0_vdd_1.71_sample_2")
    config = datasheet.load_config()
    assert "vdd" in config["parameters"]
    runs = datasheet.bench_runs([folder], config)
    assert all(len(key) == 3 for key in runs)
    assert figures_lines([folder]) == figures_lines([FIGURES_CASE])
