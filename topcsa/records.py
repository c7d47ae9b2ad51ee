"""Records too long for CI, from the Verilog-A model: ENC against detector capacitance, and linearity in 1 fC steps."""

import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

from . import measure, model, noise, spice, tester

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF = ROOT / "build" / "signoff"
CDETS_PF = tuple(range(1, 21))
LINEARITY_CHARGES = tuple(range(0, 101))  # fC
# A small charge keeps the gain for the ENC in the linear part of the model.
ENC_CHARGE = 10.0  # fC


class RecordError(RuntimeError):
    """A run that the record needs is missing or failed."""


def bench_folder(bench, corner):
    """The run folder that signoff sim left for a bench at one corner."""
    folder = SIGNOFF / f"topcsa.sim.{bench}" / "spec" / bench / corner
    if not folder.is_dir():
        raise RecordError(f"{folder.relative_to(ROOT)}: no such run folder; run signoff sim signoff/topcsa.toml {bench} --corner {corner}")
    return folder


def row_value(bench, row, corner):
    """A row's figure at one corner from the values.csv of a signoff sim run."""
    path = SIGNOFF / f"topcsa.sim.{bench}" / "spec" / "values.csv"
    if not path.is_file():
        raise RecordError(f"{path.relative_to(ROOT)}: no such file")
    with open(path, newline="") as stream:
        for line in csv.DictReader(stream):
            if line.get("row") == row and line.get("where") == corner:
                try:
                    return float(line["value"])
                except (TypeError, ValueError):
                    raise RecordError(f"{path.relative_to(ROOT)}: {row} at {corner} is '{line['value']}', not a number") from None
    raise RecordError(f"{path.relative_to(ROOT)}: no {row} at {corner}")


def conditions(header):
    """Supply and temperature of a corner, from the .param vdd and .temp lines of its header."""
    text = Path(header).read_text()
    supply = re.findall(r"(?mi)^\.param\s+vdd\s*=\s*(\S+)", text)
    temperature = re.findall(r"(?mi)^\.temp\s+(\S+)", text)
    if len(supply) != 1 or len(temperature) != 1:
        raise RecordError(f"{header}: not one .param vdd and one .temp line")
    try:
        return float(supply[0]), float(temperature[0])
    except ValueError:
        raise RecordError(f"{header}: vdd {supply[0]} or temperature {temperature[0]} is not a number") from None


def printed_codes(folder):
    """The peaking and gain codes that a command bench printed in its log."""
    path = Path(folder) / "command.log"
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    text = path.read_text()
    codes = []
    for name in ("ptrim_code", "gtrim_code"):
        found = re.findall(rf"(?m)^{name} = (\d+)$", text)
        if len(found) != 1:
            raise RecordError(f"{path}: not one line '{name} = N'")
        codes.append(int(found[0]))
    return tuple(codes)


def model_channel(corner, folder):
    """The model with the parameters that the model bench fitted at the corner, on the test bench, with the
    corner's codes, supply and temperature."""
    run = bench_folder("model", corner)
    values = model.read_parameters(run / "model.params")
    header = run / "header.spice"
    if not header.is_file():
        raise RecordError(f"{header.relative_to(ROOT)}: no such file")
    vdd, temp = conditions(header)
    return model.ModelChannel(folder, header, values), int(values["ptrim"]), int(values["gtrim"]), vdd, temp


def enc_curve(corner, folder, cdets_pf=CDETS_PF):
    """{cdet in pF: ENC in e-} of the model at the corner, integrated over the noise bench's band."""
    channel, ptrim, gtrim, vdd, temp = model_channel(corner, folder)
    curve = {}
    try:
        for cdet in cdets_pf:
            channel.session.run(f"alterparam cdet={cdet}p")
            peak, _, _ = model.peak_at(channel, ptrim, gtrim, vdd, temp, ENC_CHARGE)
            channel.session.run(f"noise v(out) inoise {noise.NOISE_SWEEP}")
            total = noise.integrated(channel.session.run("print onoise_total"))["onoise_total"]
            curve[cdet] = total / (peak / (ENC_CHARGE * 1e-15) * noise.ELECTRON)
    finally:
        channel.close()
    return curve


def linearity_curve(corner, folder, charges=LINEARITY_CHARGES):
    """{charge in fC: peak in V} of the model at the corner, with the trimmed codes that its bench found."""
    channel, ptrim, gtrim, vdd, temp = model_channel(corner, folder)
    peaks = {}
    try:
        for charge in charges:
            if charge == 0:
                channel.set(ptrim, gtrim, vdd, temp, detector=True, charge=0)
                table = channel.transient("peak_0.txt", f"tran 10n {tester.STOP} 0 10n", ["v(out)", "v(mark)"])
                time, columns = measure.read_table(table, ["v(out)", "v(mark)"])
                start = measure.step_time(time, columns["v(mark)"], falling=False)
                before = columns["v(out)"][(time >= start - 1e-6) & (time < start)]
                peaks[charge] = float(np.max(columns["v(out)"][time >= start]) - np.mean(before))
            else:
                peaks[charge] = model.peak_at(channel, ptrim, gtrim, vdd, temp, charge)[0]
    finally:
        channel.close()
    return peaks, (ptrim, gtrim)


def residuals_pct(charges, peaks):
    """Distance of each peak from the least-squares line, in % of the peak at the largest charge."""
    charges, peaks = np.asarray(charges, float), np.asarray(peaks, float)
    slope, offset = np.polyfit(charges, peaks, 1)
    return 100 * (peaks - (slope * charges + offset)) / peaks[np.argmax(charges)]


# WRITERS

def write_failure(path, title, commands, error):
    Path(path).write_text(f"# {title}\n\nGenerated by the commands below, which failed, so the record holds no figures.\n\n"
                          + "".join(f"    {command}\n" for command in commands) + f"\nFailure: {error}\n")


def write_enc(path, curves, transistors, commands):
    corners = list(curves)
    lines = [
        "# ENC against detector capacitance",
        "",
        "Generated by the commands below; rerun them rather than edit this file.",
        "",
        *[f"    {command}" for command in commands],
        "",
        "The curves are the Verilog-A model's (model/topcsa.va), with the parameters that the model bench fitted from the "
        "block runs at each corner and the codes that the tester's search found there. The noise is integrated over the "
        f"noise bench's band ({noise.NOISE_SWEEP}), and the gain is the model's own peak at {ENC_CHARGE:g} fC. The last "
        "line gives the transistors' ENC at 5 pF from the noise bench (channel with the CSA extracted from its layout), "
        f"whose highest figure of these corners is at {max(transistors, key=transistors.get)}.",
        "",
        "| Cdet (pF) | " + " | ".join(f"{corner}, model (e-)" for corner in corners) + " |",
        "|---|" + "---|" * len(corners),
    ]
    for cdet in next(iter(curves.values())):
        lines.append(f"| {cdet} | " + " | ".join(f"{curves[corner][cdet]:.1f}" for corner in corners) + " |")
    lines.append("| 5, transistors | " + " | ".join(f"{transistors[corner]:.1f}" for corner in corners) + " |")
    Path(path).write_text("\n".join(lines) + "\n")


def write_linearity(path, peaks, codes, transistor_peaks, commands, corner):
    charges = list(peaks)
    residual = residuals_pct(charges, [peaks[charge] for charge in charges])
    worst = int(np.argmax(np.abs(residual)))
    transistor_charges = sorted(transistor_peaks)
    transistor_residual = residuals_pct(transistor_charges, [transistor_peaks[charge] for charge in transistor_charges])
    lines = [
        "# Linearity in 1 fC steps",
        "",
        "Generated by the commands below; rerun them rather than edit this file.",
        "",
        *[f"    {command}" for command in commands],
        "",
        f"The peaks are the Verilog-A model's at {corner}, at the codes that the tester's search found there (peaking "
        f"{codes[0]}, gain {codes[1]}), from 0 to 100 fC of detector charge. The residual is the distance from the "
        "least-squares line over all the model's points, in % of the peak at 100 fC. The transistors' six points come "
        "from the linearity bench at the same codes (channel with the CSA extracted), with their residual from their own line.",
        "",
        f"The model's INL over 101 points is {abs(residual[worst]):.3f}% at {charges[worst]} fC; the transistors' over "
        f"six points is {np.max(np.abs(transistor_residual)):.3f}%.",
        "",
        "| Charge (fC) | Model peak (mV) | Model residual (%) | Transistors' peak (mV) | Transistors' residual (%) |",
        "|---|---|---|---|---|",
    ]
    beside = dict(zip(transistor_charges, transistor_residual))
    for charge, value in zip(charges, residual):
        if charge in transistor_peaks:
            lines.append(f"| {charge} | {1e3 * peaks[charge]:.2f} | {value:+.3f} | {1e3 * transistor_peaks[charge]:.2f} | {beside[charge]:+.3f} |")
        else:
            lines.append(f"| {charge} | {1e3 * peaks[charge]:.2f} | {value:+.3f} | | |")
    Path(path).write_text("\n".join(lines) + "\n")


def plot_enc(path, curves, transistors):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(8, 5), dpi=100)
    for corner, curve in curves.items():
        line, = axes.plot(list(curve), list(curve.values()), marker="o", markersize=3, label=f"{corner}, model")
        axes.plot([5], [transistors[corner]], marker="s", linestyle="none", color=line.get_color(),
                  label=f"{corner}, transistors at 5 pF")
    axes.axhline(250, color="grey", linestyle="--", linewidth=1, label="limit at 5 pF, 250 e-")
    axes.set_xlabel("Detector capacitance (pF)")
    axes.set_ylabel("ENC (e- rms)")
    axes.set_title("ENC against detector capacitance, 1 nA, trimmed codes (generated)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


# COMMANDS

def enc_record(args):
    commands = args.command or []
    try:
        corners = args.corners.split(",")
        curves = {corner: enc_curve(corner, Path(args.folder) / f"enc_{corner}") for corner in corners}
        transistors = {corner: row_value("noise", "enc", corner) for corner in corners}
    except (RecordError, model.ModelError, spice.SpiceError, measure.MeasureError) as error:
        write_failure(args.output, "ENC against detector capacitance", commands, error)
        print(f"error: records: {error}", file=sys.stderr)
        return 1
    write_enc(args.output, curves, transistors, commands)
    if args.plot:
        plot_enc(args.plot, curves, transistors)
    return 0


def linearity_record(args):
    commands = args.command or []
    corner = args.corners
    try:
        peaks, codes = linearity_curve(corner, Path(args.folder) / f"linearity_{corner}")
        transistors = bench_folder("linearity", corner)
        if printed_codes(transistors) != codes:
            raise RecordError(f"the linearity bench trimmed to codes {printed_codes(transistors)}, the model bench to {codes}")
        figures = measure.BENCHES["linearity"](transistors)
        transistor_peaks = {charge: 1e-3 * figures[f"peak_{charge}fc_mv"] for charge in (0, 20, 40, 60, 80, 100)}
    except (RecordError, model.ModelError, spice.SpiceError, measure.MeasureError, KeyError) as error:
        write_failure(args.output, "Linearity in 1 fC steps", commands, error)
        print(f"error: records: {error}", file=sys.stderr)
        return 1
    write_linearity(args.output, peaks, codes, transistor_peaks, commands, corner)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m topcsa.records", description="Write a record from the Verilog-A model.")
    parser.add_argument("record", choices=["enc", "linearity"])
    parser.add_argument("--corners", required=True, help="corners, comma-separated (linearity: one)")
    parser.add_argument("--output", required=True, help="the markdown record to write")
    parser.add_argument("--plot", help="a PNG plot to write beside it (enc)")
    parser.add_argument("--folder", default="build/records", help="work folder")
    parser.add_argument("--command", action="append", help="a command that made the runs, named in the record")
    args = parser.parse_args(argv)
    return enc_record(args) if args.record == "enc" else linearity_record(args)


if __name__ == "__main__":
    sys.exit(main())
