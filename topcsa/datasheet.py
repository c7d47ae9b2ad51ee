"""The datasheet's table of results, from the values and verdicts that signoff leaves in a run's spec folder."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "topcsa.toml"
BEGIN = "<!-- BEGIN RESULTS TABLE: make datasheet-table -->"
END = "<!-- END RESULTS TABLE -->"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
TYPICAL = "tt"


class TableError(ValueError):
    """A configuration, value file or verdict table that can't be read."""


# CONFIGURATION

def load_config(path=CONFIG):
    """Rows, corner names in order, and cells with a layout, from a configuration and the files it includes."""
    rows, corners, layouts, seen = [], [], [], set()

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

    read(path)
    names = [row["name"] for row in rows]
    abouts = [row.get("about", row["name"]) for row in rows]
    for kind, words in (("row", names), ("about", abouts), ("corner", corners)):
        if twice := sorted({word for word in words if words.count(word) > 1}):
            raise TableError(f"{path}: {kind} {', '.join(twice)} given twice")
    if not rows or not corners:
        raise TableError(f"{path}: no rows or no corners")
    return {"rows": rows, "corners": corners, "layouts": layouts}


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
    """The worst value at one corner, with the seed or parameter that gave it when there are several."""
    if not entries:
        return "not run"
    value, where, _ = min(entries, key=lambda entry: margin(row, entry[0]))
    text = f"{value:.4g}"
    if len(entries) == 1:
        return text
    _, sample, parameters = parse_where(where)
    if sample is not None:
        return f"{text} (seed {sample} of {len(entries)})"
    return f"{text} ({', '.join(f'{name} {value}' for name, value in parameters.items())})"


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


def caption(folders, commands, schematic, layouts):
    drawn = ", ".join(name.upper() for name in layouts)
    netlist = ("Every value is from the schematic netlists." if schematic or not layouts else
               f"Extracted {drawn} means that {drawn} was simulated as extracted from its layout, with wiring capacitance, "
               "and every other block from its schematic netlist.")
    notes = ("Each corner gives the worst value there, over the seeds or parameters where a row has several. "
             f"n/a marks a corner at which the row is not held. {netlist}")
    if len(folders) == 1:
        return [f"Generated by `python3 -m topcsa.datasheet {folders[0]}` from `{commands[0]}`. {notes}"]
    return [f"Generated by `python3 -m topcsa.datasheet` from the spec folders of these runs. {notes}", ""] + [f"- `{command}`" for command in commands]


def update(path, text, begin=BEGIN, end=END):
    """Replace what lies between a pair of markers of a document, or change nothing."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    document = path.read_text()
    if document.count(begin) != 1 or document.count(end) != 1 or document.index(begin) > document.index(end):
        raise TableError(f"{path}: no single pair of markers '{begin}' and '{end}'")
    head, rest = document.split(begin)
    _, tail = rest.split(end)
    path.write_text(f"{head}{begin}\n{text}\n{end}{tail}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m topcsa.datasheet", description="Print the datasheet's table of rows from signoff's spec folders.")
    parser.add_argument("folders", nargs="+", help="spec folders holding values.csv and table.md, for example build/signoff/topcsa/spec")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--command", action="append", help="the command that made each folder, in order (default: read from its name)")
    parser.add_argument("--schematic", action="store_true", help="the runs were made with --schematic")
    parser.add_argument("--update", metavar="DOCUMENT", help="write the table between the markers of this document")
    args = parser.parse_args(argv)
    try:
        if args.command and len(args.command) != len(args.folders):
            raise TableError(f"{len(args.command)} commands for {len(args.folders)} folders")
        commands = args.command or [default_command(folder) for folder in args.folders]
        config = load_config(Path(args.config))
        values, verdicts = collect(args.folders, config["rows"])
        text = "\n".join(table(config, values, verdicts, args.schematic) + [""] + caption(args.folders, commands, args.schematic, config["layouts"]))
        if args.update:
            update(args.update, text)
    except TableError as error:
        print(f"error: datasheet: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
