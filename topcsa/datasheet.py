"""The datasheet's table of results, from the values and verdicts that signoff leaves in a run's spec folder."""

import argparse
import csv
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "topcsa.toml"
BEGIN = "<!-- BEGIN RESULTS TABLE: make datasheet-table -->"
END = "<!-- END RESULTS TABLE -->"
FIGURES_BEGIN = "<!-- BEGIN BENCH FIGURES: make datasheet-table -->"
FIGURES_END = "<!-- END BENCH FIGURES -->"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
TYPICAL = "tt"


class TableError(ValueError):
    """A configuration, value file or verdict table that can't be read."""


# CONFIGURATION

def load_config(path=CONFIG):
    """Rows, corner names in order, cells with a layout and the log of each bench's figures, from a configuration."""
    rows, corners, layouts, logs, seen = [], [], [], {}, set()

    def read(file):
        file = Path(file)
        if file.resolve() in seen:
            raise TableError(f"{file} is included twice")
        seen.add(file.resolve())
        try:
            data = tomllib.loads(file.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"{file}: {error}") from None
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            read(ROOT / name)
        rows.extend(data.get("spec", []))
        corners.extend(corner["name"] for corner in data.get("corner", []))
        layouts.extend(cell["name"] for cell in data.get("cell", []) if cell.get("layout"))
        for bench in data.get("bench", []):
            if "command" in bench:
                logs[bench["name"]] = "command.log"
            elif "post" in bench:
                logs[bench["name"]] = "post.log"

    read(path)
    names = [row["name"] for row in rows]
    abouts = [row.get("about", row["name"]) for row in rows]
    for kind, words in (("row", names), ("about", abouts), ("corner", corners)):
        if twice := sorted({word for word in words if words.count(word) > 1}):
            raise TableError(f"{path}: {kind} {', '.join(twice)} given twice")
    if not rows or not corners:
        raise TableError(f"{path}: no rows or no corners")
    parameters = sorted({name for row in rows for name in row.get("at", {})})
    return {"rows": rows, "corners": corners, "layouts": layouts, "logs": logs, "parameters": parameters}


def held_at(row, corners):
    """The corners at which a row is held: its own list, the typical corner for a mismatch row, or every corner."""
    if row.get("corners"):
        return list(row["corners"])
    if row.get("samples"):
        return [TYPICAL if TYPICAL in corners else corners[0]]
    return list(corners)


def margin(row, value):
    """Distance inside the nearer limit, negative outside."""
    bounds = [value - row["min"]] if "min" in row else []
    bounds += [row["max"] - value] if "max" in row else []
    return min(bounds, default=0.0)


def limit_text(row):
    unit = row.get("unit", "")
    unit = unit if unit in ("", "%") else f" {unit}"
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    return "no limit"


# RUN FILES

def parse_where(where):
    """(corner, sample number or None, {parameter: text}) of a values.csv place such as 'tt sample 3 cdet=0.0'."""
    words = where.split()
    if not words or "=" in words[0]:
        raise TableError(f"'{where}' names no corner")
    corner, sample, parameters, index = words[0], None, {}, 1
    while index < len(words):
        word = words[index]
        if word == "sample" and index + 1 < len(words) and words[index + 1].isdigit() and sample is None:
            sample, index = int(words[index + 1]), index + 2
        elif "=" in word and word.split("=", 1)[0] and word.split("=", 1)[1]:
            parameters[word.split("=", 1)[0]] = word.split("=", 1)[1]
            index += 1
        else:
            raise TableError(f"'{where}': '{word}' is neither a sample nor a parameter")
    return corner, sample, parameters


def value_lines(folder):
    """(line number, row, where, value, unit, netlist) of every line of folder/values.csv."""
    path = Path(folder) / "values.csv"
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != COLUMNS:
        raise TableError(f"{path}: the header is not {','.join(COLUMNS)}")
    found = []
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(COLUMNS):
            raise TableError(f"{path}, line {number}: {len(line)} fields, not {len(COLUMNS)}")
        row, where, text, unit, netlist = line
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path}, line {number}: '{text}' is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{path}, line {number}: {text} is not finite")
        found.append((number, row, where, value, unit, netlist))
    return found


def read_values(folder):
    """{row: [(value, where, netlist)]} from folder/values.csv."""
    values = {}
    for _, row, where, value, _, netlist in value_lines(folder):
        parse_where(where)
        values.setdefault(row, []).append((value, where, netlist))
    return values


def read_verdicts(folder, rows):
    """{row: signoff's status} from folder/table.md, whose rows are named by their about text."""
    path = Path(folder) / "table.md"
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    by_about = {row.get("about", row["name"]): row["name"] for row in rows}
    verdicts = {}
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or not lines[0].startswith("| Row |"):
        raise TableError(f"{path}: no table of rows")
    header = [cell.strip() for cell in re.split(r"(?<!\\)\|", lines[0])[1:-1]]
    if "Status" not in header:
        raise TableError(f"{path}: the table has no Status column")
    for line in lines[2:]:
        cells = [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) != len(header):
            raise TableError(f"{path}: '{line}' has {len(cells)} cells, not {len(header)}")
        about = cells[0]
        if about not in by_about:
            raise TableError(f"{path}: row '{about}' is not in the configuration")
        verdicts[by_about[about]] = cells[header.index("Status")]
    return verdicts


def collect(folders, rows):
    """Values and verdicts of several spec folders, refusing one place given by two of them."""
    values, verdicts = {}, {}
    for folder in folders:
        for row, entries in read_values(folder).items():
            known = {where for _, where, _ in values.get(row, [])}
            if twice := sorted(known & {where for _, where, _ in entries}):
                raise TableError(f"{folder}: row {row} at {twice[0]} is also in an earlier folder")
            values.setdefault(row, []).extend(entries)
        for row, verdict in read_verdicts(folder, rows).items():
            verdicts.setdefault(row, []).append(verdict)
    if unknown := sorted(set(values) - {row["name"] for row in rows}):
        raise TableError(f"values of rows that the configuration does not have: {', '.join(unknown)}")
    return values, verdicts


# TABLE

def corner_cell(row, entries):
    """The worst value at one corner, with the seed that gave it when there are several, and its parameters."""
    if not entries:
        return "not run"
    value, where, _ = min(entries, key=lambda entry: margin(row, entry[0]))
    text = f"{value:.4g}"
    _, sample, parameters = parse_where(where)
    place = [f"{name} {value}" for name, value in parameters.items()]
    if sample is not None and len(entries) > 1:
        place.insert(0, f"seed {sample} of {len(entries)}")
    return f"{text} ({', '.join(place)})" if place else text


def netlist_text(words, layouts, schematic):
    """What the values were simulated on, from values.csv's netlist words."""
    texts = set()
    for word in words:
        if word == "layout":
            texts.add("extracted")
        elif word == "schematic":
            texts.add("schematic" if schematic or not layouts else f"extracted {', '.join(name.upper() for name in layouts)}")
        elif word == "configured":
            texts.add("configured netlists")
        else:
            raise TableError(f"netlist '{word}' is not one that signoff writes")
    return ", ".join(sorted(texts)) or "none"


def status_text(row, entries_by_corner, verdicts):
    """met or missed as signoff judged it, and not run wherever a held corner has no value."""
    missing = [corner for corner, entries in entries_by_corner.items() if not entries]
    words = []
    for verdict in verdicts:
        word = verdict.removesuffix(" (stretch)").removesuffix(" on the schematic")
        if word not in ("met", "missed", "measured", "not measured"):
            raise TableError(f"row {row['name']}: signoff's status '{verdict}' is not one this table knows")
        words.append(word)
    if len(missing) == len(entries_by_corner):
        text = "not run"
    elif not words:
        text = "no verdict"
    elif "missed" in words:
        text = "missed"
    elif all(word == "met" for word in words):
        text = "met"
    else:
        text = "no verdict"
    if missing and text != "not run":
        text += f" (not run at {', '.join(missing)})"
    return text + " (stretch)" * bool(row.get("stretch"))


def table(config, values, verdicts, schematic=False):
    corners = config["corners"]
    lines = ["| Row | Figure | Limit | " + " | ".join(corners) + " | Netlist | Status |", "|---" * (len(corners) + 5) + "|"]
    for row in config["rows"]:
        entries = values.get(row["name"], [])
        held = held_at(row, corners)
        by_corner = {corner: [entry for entry in entries if parse_where(entry[1])[0] == corner] for corner in held}
        cells = [corner_cell(row, by_corner[corner]) if corner in held else "n/a" for corner in corners]
        netlist = netlist_text({entry[2] for entry in entries}, config["layouts"], schematic)
        if row["figure"].split(".")[0] == "model" and entries:
            netlist = f"model against {netlist}"
        name = row["name"] + " (stretch)" * bool(row.get("stretch"))
        status = status_text(row, by_corner, verdicts.get(row["name"], []))
        lines.append(f"| {name} | {row.get('about', '')} | {limit_text(row)} | " + " | ".join(cells) + f" | {netlist} | {status} |")
    return lines


def default_command(folder):
    """The signoff command that leaves its values in folder, read from the folder's name."""
    parts = Path(folder).resolve().parts
    if len(parts) >= 2 and parts[-1] == "spec":
        name = parts[-2]
        if match := re.fullmatch(r"(\w+)\.sim\.(\S+)", name):
            return f"signoff sim signoff/{match[1]}.toml {match[2].replace('+', ' ')}"
        if re.fullmatch(r"\w+", name):
            return f"signoff run signoff/{name}.toml"
    raise TableError(f"{folder}: give --command, since the folder's name does not tell which run made it")


def sources(folders, commands, commit):
    """The sentence, and the list of runs when there are several, that say where a generated table comes from."""
    if len(folders) == 1:
        return [f"Generated by `python3 -m topcsa.datasheet {folders[0]}` from `{commands[0]}`, at commit {commit}."]
    return [f"Generated by `python3 -m topcsa.datasheet` from the spec folders of these runs, at commit {commit}.", ""] + \
        [f"- `{command}`" for command in commands]


def caption(folders, commands, schematic, layouts, commit):
    drawn = ", ".join(name.upper() for name in layouts)
    netlist = ("Every value is from the schematic netlists." if schematic or not layouts else
               f"Extracted {drawn} means that {drawn} was simulated as extracted from its layout, with wiring capacitance, "
               "and every other block from its schematic netlist.")
    notes = ("Each corner gives the worst value there, over the seeds or parameters where a row has several. "
             f"n/a marks a corner at which the row is not held. {netlist}")
    first, *rest = sources(folders, commands, commit)
    return [f"{first} {notes}"] + rest


def head_commit():
    """The short hash of the project's checked-out commit."""
    try:
        result = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise TableError(f"git rev-parse can't name the commit: {getattr(error, 'stderr', '') or error}".strip()) from None
    return checked_commit(result.stdout.strip())


def checked_commit(commit):
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
        raise TableError(f"'{commit}' is not a commit hash")
    return commit


# BENCH FIGURES
# Figures that the benches print beside the rows' own, as (bench, printed name, what it is, unit, decimals).

FIGURES = [
    ("tester", "ptrim_code", "Peaking code found by the tester", "", 0),
    ("tester", "gtrim_code", "Gain code found by the tester", "", 0),
    ("tester", "untrimmed_gain_mv_fc", "Gain of test charge at the mid codes, before trim", "mV/fC", 2),
    ("tester", "untrimmed_peak_time_us", "Peaking time at the mid codes, before trim", "us", 3),
    ("tester", "trim_gain_mv_fc", "Gain of test charge after trim, at 27 C and 1.8 V", "mV/fC", 2),
    ("tester", "trim_peak_time_us", "Peaking time after trim, at 27 C and 1.8 V", "us", 3),
    ("tester", "return_shift_mv", "Baseline shift while vtp returns to vdd and for 50 us after", "mV", 2),
    ("tester", "mnc_vds_rest_mv", "Cascode MNC's vo - fold at rest, codes held at the corner", "mV", 1),
    ("pulse", "tp_en_kick_mv", "Output step when tp_en rises with vtp at rest", "mV", 3),
    ("noise", "enc_0p1hz_e", "ENC at 5 pF integrated from 0.1 Hz", "e-", 1),
    ("linearity", "peak_100fc_mv", "Peak at 100 fC of detector charge, trimmed codes", "mV", 1),
]


def run_place(name, corners, known=()):
    """(corner, seed or None, {parameter: text}) of a run folder's name, such as tt, tt_sample_3 or
    ss_hot_temp_27.0_vdd_1.71_sample_3 (a row's at entries, as name and value pairs after the corner, each name
    one of known)."""
    for corner in sorted(corners, key=len, reverse=True):
        if name == corner:
            return corner, None, {}
        if not name.startswith(f"{corner}_"):
            continue
        words = name.removeprefix(f"{corner}_").split("_")
        seed = None
        if len(words) >= 2 and words[-2] == "sample":
            if not words[-1].isdigit():
                break
            seed, words = int(words[-1]), words[:-2]
        if len(words) % 2 or any(not word for word in words):
            break
        parameters = dict(zip(words[::2], words[1::2]))
        if any(key not in known for key in parameters):
            break
        if seed is None and not parameters:
            break
        return corner, seed, parameters
    raise TableError(f"run folder '{name}' is neither a corner nor a corner's sample")


def printed_figures(path):
    """{name: value} of the 'name = value' lines of a bench's log."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    figures = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not (match := re.fullmatch(r"(\w+) = (\S+)\s*", line)):
            continue
        name, text = match.groups()
        if name in figures:
            raise TableError(f"{path}, line {number}: {name} is printed twice")
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path}, line {number}: {name} = {text} is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{path}, line {number}: {name} = {text} is not finite")
        figures[name] = value
    return figures


def bench_runs(folders, config):
    """{(bench, corner, seed or None): (printed figures, run folder)} of the benches that FIGURES read."""
    runs = {}
    for folder in folders:
        for bench in dict.fromkeys(entry[0] for entry in FIGURES):
            if not (Path(folder) / bench).is_dir():
                continue
            if bench not in config["logs"]:
                raise TableError(f"bench {bench} prints no figures in the configuration")
            for run in sorted(path for path in (Path(folder) / bench).iterdir() if path.is_dir()):
                corner, seed, parameters = run_place(run.name, config["corners"], config.get("parameters", ()))
                # Runs at another supply or temperature (a row's at entries) belong to the results table alone.
                if parameters:
                    continue
                key = (bench, corner, seed)
                if key in runs:
                    raise TableError(f"{run}: {bench} at {run.name} is also in an earlier folder")
                runs[key] = (printed_figures(run / config["logs"][bench]), run)
    if not runs:
        raise TableError(f"no runs of {', '.join(dict.fromkeys(entry[0] for entry in FIGURES))} in {', '.join(map(str, folders))}")
    return runs


def figure_value(runs, key, name):
    figures, run = runs[key]
    if name not in figures:
        raise TableError(f"{run}: the run printed no {name}")
    return figures[name]


def span_text(values, decimals):
    """The least and greatest of several values, or one value where they print alike."""
    least, greatest = f"{min(values):.{decimals}f}", f"{max(values):.{decimals}f}"
    return least if least == greatest else f"{least} to {greatest}"


def figures_table(config, runs):
    corners = config["corners"]
    counts = {}
    for bench, corner, seed in runs:
        if seed is not None:
            counts[bench, corner] = counts.get((bench, corner), 0) + 1
    seeds = {corner: max((count for (_, place), count in counts.items() if place == corner), default=0) for corner in corners}
    seeded = [corner for corner in corners if seeds[corner]]
    lines = ["| Figure | Unit | " + " | ".join(corners + [f"{corner}, {seeds[corner]} seeds" for corner in seeded]) + " | Bench |",
             "|---" * (len(corners) + len(seeded) + 3) + "|"]
    for bench, name, about, unit, decimals in FIGURES:
        cells = [f"{figure_value(runs, (bench, corner, None), name):.{decimals}f}" if (bench, corner, None) in runs else "not run"
                 for corner in corners]
        for corner in seeded:
            keys = [key for key in runs if key[:2] == (bench, corner) and key[2] is not None]
            cell = span_text([figure_value(runs, key, name) for key in keys], decimals) if keys else "not run"
            cells.append(cell + f" ({len(keys)} seeds)" * (0 < len(keys) != seeds[corner]))
        lines.append(f"| {about} | {unit} | " + " | ".join(cells) + f" | {bench} |")
    return lines


def figures_caption(folders, commands, commit):
    first, *rest = sources(folders, commands, commit)
    notes = ("Each corner gives the figure that its nominal run printed, and a seeds column the least and greatest "
             "over that corner's mismatch seeds, all at the corner's own supply and temperature; the results table gives the runs "
             "that rows make at others. Bench names the bench whose log holds the figure (command.log, or post.log of a deck).")
    return [f"{first} {notes}"] + rest


def marked(path, begin=BEGIN, end=END):
    """A document's text, refused unless it holds one pair of the markers in order."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    document = path.read_text()
    if document.count(begin) != 1 or document.count(end) != 1 or document.index(begin) > document.index(end):
        raise TableError(f"{path}: no single pair of markers '{begin}' and '{end}'")
    return document


def update(path, text, begin=BEGIN, end=END):
    """Replace what lies between a pair of markers of a document, or change nothing."""
    path = Path(path)
    document = marked(path, begin, end)
    head, rest = document.split(begin)
    _, tail = rest.split(end)
    path.write_text(f"{head}{begin}\n{text}\n{end}{tail}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m topcsa.datasheet", description="Print the datasheet's table of rows, and its table of bench figures, from signoff's spec folders.")
    parser.add_argument("folders", nargs="+", help="spec folders holding values.csv and table.md, for example build/signoff/topcsa/spec")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--command", action="append", help="the command that made each folder, in order (default: read from its name)")
    parser.add_argument("--schematic", action="store_true", help="the runs were made with --schematic")
    parser.add_argument("--commit", help="the commit named in the captions (default: git rev-parse --short HEAD)")
    parser.add_argument("--update", metavar="DOCUMENT", action="append", default=[], help="write the table of rows between the markers of this document")
    parser.add_argument("--figures", metavar="DOCUMENT", action="append", default=[], help="write the table of bench figures between its markers of this document")
    args = parser.parse_args(argv)
    try:
        if args.command and len(args.command) != len(args.folders):
            raise TableError(f"{len(args.command)} commands for {len(args.folders)} folders")
        commands = args.command or [default_command(folder) for folder in args.folders]
        commit = checked_commit(args.commit) if args.commit else head_commit()
        config = load_config(Path(args.config))
        values, verdicts = collect(args.folders, config["rows"])
        text = "\n".join(table(config, values, verdicts, args.schematic) + [""] + caption(args.folders, commands, args.schematic, config["layouts"], commit))
        figures = ""
        if args.figures:
            figures = "\n".join(figures_table(config, bench_runs(args.folders, config)) + [""] + figures_caption(args.folders, commands, commit))
        writes = [(document, text, BEGIN, END) for document in args.update]
        writes += [(document, figures, FIGURES_BEGIN, FIGURES_END) for document in args.figures]
        for document, _, begin, end in writes:
            marked(document, begin, end)
        for document, content, begin, end in writes:
            update(document, content, begin, end)
    except TableError as error:
        print(f"error: datasheet: {error}", file=sys.stderr)
        return 1
    print(text)
    if figures:
        print(f"\n{figures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
