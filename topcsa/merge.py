"""The CSA's extracted netlist with each schematic transistor's fingers written as one device.

Magic writes every finger of a multi-finger transistor as its own device, and ngspice's time follows the device
count. The fingers that share a model, a length, a finger width, a gate, a bulk and a pair of source and drain nets
are parallel, so they are gathered into the schematic's own instances: each instance takes as many fingers as its
nf, and is written as one finger of the drawn width with mult and m set to that count. Fingers with source and drain
on one net are dummies and are gathered into one device for each set of nets. Capacitors, resistors and wiring pass
unchanged.
"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
TOLERANCE = 0.01  # relative, as signoff's LVS compares sizes
JUNCTION = ("ad", "as", "pd", "ps")
WORD = re.compile(r"[^\s=]+=(?:'[^']*'|\{[^}]*\}|\S+)|\S+")  # a quoted value may hold spaces


class MergeError(ValueError):
    """An extracted or schematic netlist that can't be read, or fingers that no schematic instance takes."""


def logical_lines(text):
    """Netlist lines with continuations joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MergeError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


def number(text, where):
    """A SPICE number, with its scale suffix (1.5k, 2meg, 0.3u)."""
    found = SPICE_NUMBER.match(text.strip())
    if not found:
        raise MergeError(f"{where}: {text!r} is not a number")
    return float(found[1]) * SCALE.get((found[2] or "").lower(), 1.0)


def parameters(words, where):
    found = {}
    for word in words:
        if "=" not in word:
            raise MergeError(f"{where}: {word!r} is not a name=value parameter")
        name, value = word.split("=", 1)
        found[name.lower()] = value.strip("'")
    return found


def transistor(line, where):
    """(name, [d, g, s, b], model, parameters) of an X line whose model is a kit MOSFET, else None."""
    words = WORD.findall(line)
    if len(words) < 6 or words[0][0] not in "xX" or not MOS_MODEL.match(words[5]):
        if any(MOS_MODEL.match(word) for word in words):
            raise MergeError(f"{where}: {words[0]} names a kit transistor but not as drain gate source bulk model")
        return None
    return words[0], words[1:5], words[5], parameters(words[6:], where)


def subcircuit(lines, cell, where):
    """The lines between .subckt cell and its .ends, and the .subckt line."""
    start = next((index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell]), None)
    if start is None:
        raise MergeError(f"{where}: no .subckt {cell}")
    end = next((index for index in range(start + 1, len(lines)) if lines[index].lower().startswith(".ends")), None)
    if end is None:
        raise MergeError(f"{where}: .subckt {cell} has no .ends")
    return lines[start], lines[start + 1:end]


def close(first, second):
    return abs(first - second) <= TOLERANCE * max(abs(first), abs(second))


# SCHEMATIC

def schematic_instances(text, cell, where="schematic"):
    """[(name, d, g, s, b, model, length, finger width, fingers)] of the schematic's transistors, in its order."""
    _, body = subcircuit(logical_lines(text), cell, where)
    instances = []
    for line in body:
        found = transistor(line, where)
        if found is None:
            continue
        name, (drain, gate, source, bulk), model, values = found
        missing = [key for key in ("l", "w") if key not in values]
        if missing:
            raise MergeError(f"{where}: {name} has no {' or '.join(missing)}")
        fingers = number(values.get("nf", "1"), f"{where}: {name} nf")
        if fingers < 1 or fingers != int(fingers):
            raise MergeError(f"{where}: {name} has nf={values['nf']}")
        width = number(values["w"], f"{where}: {name} w")
        instances.append((name, drain, gate, source, bulk, model, number(values["l"], f"{where}: {name} l"),
                          width / fingers, int(fingers)))
    if not instances:
        raise MergeError(f"{where}: .subckt {cell} holds no kit transistor")
    return instances


# EXTRACTED FINGERS

def finger_classes(lines, where):
    """{class: [finger]} of the extracted transistors, and the other lines in their order."""
    classes = defaultdict(list)
    others = []
    for line in lines:
        found = transistor(line, where)
        if found is None:
            others.append(line)
            continue
        name, (drain, gate, source, bulk), model, values = found
        missing = [key for key in ("l", "w", *JUNCTION) if key not in values]
        if missing:
            raise MergeError(f"{where}: {name} has no {', '.join(missing)}")
        finger = {key: number(values[key], f"{where}: {name} {key}") for key in ("l", "w", *JUNCTION)}
        finger.update(name=name, drain=drain, source=source)
        key = (model, gate, bulk, frozenset((drain, source)))
        classes[key].append(finger)
    return classes, others


def take(fingers, instance):
    """The fingers of one class that match an instance's length and finger width."""
    length, width = instance[6], instance[7]
    return [finger for finger in fingers if close(finger["l"], length) and close(finger["w"], width)]


def device_line(name, drain, gate, source, bulk, model, fingers):
    """n parallel fingers as one finger with mult = m = n, and its junctions the mean of theirs on their own nets.

    The kit scales each corner's threshold shift and the binning by the instance's w, and the mismatch by
    1/sqrt(l w mult), so one finger of the drawn width with mult = n simulates as the n fingers that Magic writes.
    Written as w = n times the finger width with nf = n, the corner shifts moved the ss_cold operating point by 8 mV.
    """
    width = fingers[0]["w"]
    if any(not close(finger["w"], width) or not close(finger["l"], fingers[0]["l"]) for finger in fingers):
        raise MergeError(f"{name}: fingers of unequal size")
    area = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
    for finger in fingers:
        same = finger["drain"] == drain
        area["ad"] += finger["ad"] if same else finger["as"]
        area["as"] += finger["as"] if same else finger["ad"]
        area["pd"] += finger["pd"] if same else finger["ps"]
        area["ps"] += finger["ps"] if same else finger["pd"]
    count = len(fingers)
    values = " ".join(f"{key}={area[key] / count:.9g}" for key in JUNCTION)
    line = f"{name} {drain} {gate} {source} {bulk} {model} {values} w={width:.6g} l={fingers[0]['l']:.6g}"
    return line + (f" mult={count} m={count}" if count > 1 else "")


# MERGE

def merge(extracted_text, schematic_text, cell):
    """The extracted netlist of cell with its fingers gathered into the schematic's instances."""
    lines = logical_lines(extracted_text)
    header, body = subcircuit(lines, cell, "extracted netlist")
    classes, others = finger_classes(body, "extracted netlist")
    devices = []

    for instance in schematic_instances(schematic_text, cell):
        name, drain, gate, source, bulk, model = instance[:6]
        fingers = classes.get((model, gate, bulk, frozenset((drain, source))), [])
        matching = take(fingers, instance)
        if len(matching) < instance[8]:
            raise MergeError(f"{name} ({model} {drain} {gate} {source} {bulk}, l={instance[6]:g}, finger "
                             f"w={instance[7]:g}) takes {instance[8]} fingers, and the layout has {len(matching)} left")
        chosen = matching[:instance[8]]
        for finger in chosen:
            fingers.remove(finger)
        devices.append(device_line(name, drain, gate, source, bulk, model, chosen))

    dummies = []
    for (model, gate, bulk, ends), fingers in classes.items():
        if not fingers:
            continue
        if len(ends) > 1:
            first = fingers[0]
            raise MergeError(f"{len(fingers)} finger(s) like {first['name']} ({model} {first['drain']} {gate} "
                             f"{first['source']} {bulk}) belong to no schematic transistor")
        (net,) = ends
        by_size = defaultdict(list)
        for finger in fingers:
            by_size[(round(finger["l"], 4), round(finger["w"], 4))].append(finger)
        for size in sorted(by_size):
            dummies.append(device_line(f"XDUMMY{len(dummies) + 1}", net, gate, net, bulk, model, by_size[size]))

    text = [f"* {cell}, extracted by Magic, with each schematic transistor's fingers written as one device",
            "* Generated by python3 -m topcsa.merge from signoff's extraction and the schematic. Do not edit.",
            header, "* TRANSISTORS", *devices]
    if dummies:
        text += ["* DUMMIES", *dummies]
    text += ["* DEVICES AND WIRING AS EXTRACTED", *others, ".ends " + cell]
    return "\n".join(text) + "\n", len(devices) + len(dummies)


def read(path, what):
    path = Path(path)
    if not path.is_file():
        raise MergeError(f"{path}: no such {what}")
    return path.read_text()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m topcsa.merge", description=__doc__.splitlines()[0])
    parser.add_argument("extracted", help="signoff's extracted netlist (signoff extract CONFIG CELL)")
    parser.add_argument("schematic", help="the cell's schematic netlist")
    parser.add_argument("--cell", default="csa")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    try:
        text, devices = merge(read(args.extracted, "extracted netlist"), read(args.schematic, "schematic netlist"),
                              args.cell)
    except MergeError as error:
        print(f"topcsa.merge: {error}", file=sys.stderr)
        return 1
    fingers = sum(1 for line in logical_lines(read(args.extracted, "extracted netlist")) if transistor(line, "x"))
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    temporary = output.with_suffix(".tmp")
    temporary.write_text(text)
    temporary.replace(output)
    print(f"{output}: {fingers} extracted transistors written as {devices}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
