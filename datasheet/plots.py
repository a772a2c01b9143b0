#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plots.py   datasheet plots from the simulation output
# ---------------------------------------------------------------------------

import argparse
import csv
import math
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
CORNERS = ["tt", "ss_cold", "ff_hot"]
FIGURE = re.compile(r"^(?P<name>[a-z_0-9]+) = (?P<value>\S+)$")
NOISE_TERMS = [("vn_ktc_nv", "reset kT/C"), ("vn_fold_nv", "op-amp, folded"),
               ("vn_lpf_nv", "low-pass"), ("vn_nv", "total")]

sys.path[:0] = [os.path.join(HERE, "..", "benches"), HERE]

import build as datasheet  # noqa: E402
import measure  # noqa: E402


class PlotError(Exception):
    pass


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def read_limits(root):
    try:
        return {row["name"]: row for row in datasheet.read_config(root, "signoff/bantam.toml")["rows"]}
    except datasheet.DatasheetError as error:
        raise PlotError(str(error))


def folding_start(root):
    """Lowest frequency that the noise bench folds, from its post command."""
    path = os.path.join(root, "signoff", "bantam.toml")
    benches = {bench["name"]: bench for bench in datasheet.read_toml(path).get("bench", [])}
    if "noise" not in benches:
        raise PlotError(f"{path}: no noise bench")
    match = re.search(r"--lowest\s+(\S+)", benches["noise"].get("post", ""))
    return float(match.group(1)) if match else 0.0


def read_post_log(folder, names):
    """Figures that a bench's post script printed, as 'name = value'."""
    path = os.path.join(folder, "post.log")
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    found = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if match:
                try:
                    found[match.group("name")] = float(match.group("value"))
                except ValueError:
                    raise PlotError(f"{path}: {match.group('name')} is not a number")
    absent = [name for name in names if name not in found]
    if absent:
        raise PlotError(f"{path}: no {', '.join(absent)}")
    return {name: found[name] for name in names}


def read_row(path, root, config_path, row):
    """The entries of one row of a values.csv, read against its configuration."""
    try:
        entries = datasheet.read_values(path, datasheet.read_config(root, config_path)).get(row, [])
    except datasheet.DatasheetError as error:
        raise PlotError(str(error))
    if not entries:
        raise PlotError(f"{path}: no {row} row")
    return entries


def read_offsets(path, root, config_path):
    """{corner: [(sample, |Vos|)]} of the offset row of a values.csv."""
    entries = read_row(path, root, config_path, "offset")
    found = {}
    for entry in entries:
        if entry["sample"] is None:
            raise PlotError(f"{path}: offset at {entry['where']} names no sample")
        found.setdefault(entry["corner"], []).append((entry["sample"], entry["value"]))
    return {corner: sorted(samples) for corner, samples in found.items()}


def read_psrr_sweep(path):
    """{corner: (frequencies, rejections)} of the model's sweep. A file
    without a corner column gives one trace under ''."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file (make model writes it)")
    traces = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"freq_hz", "psrr_db"} <= set(reader.fieldnames):
            raise PlotError(f"{path}: needs the columns freq_hz,psrr_db")
        for number, line in enumerate(reader, 2):
            try:
                frequency, rejection = float(line["freq_hz"]), float(line["psrr_db"])
            except (TypeError, ValueError):
                raise PlotError(f"{path}:{number}: not a number")
            if not frequency > 0 or not math.isfinite(frequency) or not math.isfinite(rejection):
                raise PlotError(f"{path}:{number}: not a positive frequency and a finite rejection")
            trace = traces.setdefault(line.get("corner") or "", ([], []))
            trace[0].append(frequency)
            trace[1].append(rejection)
    if not traces or any(len(trace[0]) < 2 for trace in traces.values()):
        raise PlotError(f"{path}: fewer than two points in a trace")
    return traces


def read_wave(path, vectors):
    try:
        return measure.read_columns(path, vectors)
    except measure.MeasureError as error:
        raise PlotError(str(error))


def run_text(label):
    try:
        name, description = datasheet.split_run(label)
    except datasheet.DatasheetError as error:
        raise PlotError(str(error))
    return f"{name} ({description})"


# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------

def step_plot(args, axes_pair):
    left, right = axes_pair
    for corner in CORNERS:
        path = os.path.join(args.build, "signoff", "bantam", "spec", "chain", corner, "chain.dat")
        time, (output, source, _) = read_wave(path, 3)
        left.plot(time * 1e6, output, linewidth=0.8, label=corner)
        window = (time >= 105e-6) & (time <= 135e-6)
        right.plot(time[window] * 1e6, output[window], linewidth=0.8, label=corner)
    left.plot(time * 1e6, 20 * source, color="grey", linestyle="--", linewidth=0.7, label="20 x input")
    right.plot(time[window] * 1e6, 20 * source[window], color="grey", linestyle="--", linewidth=0.7)
    left.set(xlabel="time (us)", ylabel="differential output (V)", title="whole run")
    right.set(xlabel="time (us)", title="full-scale step at 111 us")
    left.legend(fontsize=7, loc="lower left")
    return ("Step response of the whole amplifier at tt, ss_cold and ff_hot (chain testbench), "
            "differential output against 20 times the input.", run_text(args.run), datasheet.NETLISTS["X"])


def offset_plot(args, axes):
    limits = read_limits(args.root)
    groups = [(corner, samples) for corner, samples in
              read_offsets(os.path.join(args.build, "signoff", "bantam", "spec", "values.csv"), args.root,
                           "signoff/bantam.toml").items()]
    if not args.mismatch_run:
        raise PlotError("--mismatch-run names the run of the mismatch values")
    mismatch = read_offsets(args.mismatch, args.root, "mismatch/mismatch.toml")
    groups += [(f"{corner}\n{len(samples)} seeds", samples) for corner, samples in mismatch.items()]
    for position, (label, samples) in enumerate(groups):
        spread = np.linspace(-0.3, 0.3, len(samples))
        axes.plot(position + spread, [value for _, value in samples], "o", markersize=3)
    axes.axhline(limits["offset"]["max"], color="black", linewidth=0.8, label="limit")
    axes.axhline(limits["offset_stretch"]["max"], color="orange", linestyle="--", linewidth=0.8,
                 label="stretch goal")
    axes.set_xticks(range(len(groups)), [label for label, _ in groups], fontsize=8)
    axes.set(ylabel="|Vos| (uV)", ylim=(0, limits["offset"]["max"] * 1.1))
    axes.legend(fontsize=7)
    first = ", ".join(f"{len(samples)} at {corner}" for corner, samples in groups[:-len(mismatch)])
    second = ", ".join(f"{len(samples)} at {corner}" for corner, samples in mismatch.items())
    return (f"Input offset over fixed mismatch seeds (offset testbench), {first} in the first run "
            f"and {second} in the second.",
            f"{run_text(args.run)} and {run_text(args.mismatch_run)}", datasheet.NETLISTS["X"])


def noise_plot(args, axes_pair):
    left, right = axes_pair
    names = [name for name, _ in NOISE_TERMS]
    terms = {}
    for corner in CORNERS:
        folder = os.path.join(args.build, "signoff", "bantam", "spec", "noise", corner)
        figures = read_post_log(folder, names + ["noise_gain"])
        frequency, (output, _) = read_wave(os.path.join(folder, "noise_spec.dat"), 2)
        left.loglog(frequency, np.abs(output) / figures["noise_gain"] * 1e9, linewidth=0.8, label=corner)
        terms[corner] = [figures[name] for name in names]
    left.set(xlabel="frequency (Hz)", ylabel="nV/rtHz", title="closed loop, before folding")
    left.legend(fontsize=7)
    width = 0.8 / len(NOISE_TERMS)
    for index, (_, label) in enumerate(NOISE_TERMS):
        offset = (index - (len(NOISE_TERMS) - 1) / 2) * width
        right.bar(np.arange(len(CORNERS)) + offset, [terms[corner][index] for corner in CORNERS], width, label=label)
    right.axhline(read_limits(args.root)["noise"]["max"], color="red", linewidth=0.8)
    right.set_xticks(range(len(CORNERS)), CORNERS, fontsize=8)
    right.set(ylabel="nV/rtHz", title="terms of the estimate")
    right.legend(fontsize=6)
    return ("Input noise estimate at tt, ss_cold and ff_hot (noise testbench). Left, the .noise density of the "
            "closed loop referred to the input by its 1 to 10 kHz gain, before the sampling folds it from "
            f"{folding_start(args.root) / 1e3:g} kHz up. Right, the white terms of the estimate, which add as "
            "squares, against the limit.",
            run_text(args.run), datasheet.NETLISTS["N"])


def loop_plot(args, axes_pair):
    magnitude_axes, phase_axes = axes_pair
    folder = os.path.join(args.build, "signoff", "bantam", "spec", "stability", args.corner)
    for label, name in (("ph1", "PH1"), ("ph2", "PH2"), ("az", "autozero")):
        frequency, (loop,) = read_wave(os.path.join(folder, f"loop_{label}.dat"), 1)
        try:
            margin = measure.phase_margin(frequency, loop)
        except measure.MeasureError as error:
            raise PlotError(f"loop_{label}.dat: {error}")
        text = f"{name}, margin {margin:.1f} deg"
        magnitude_axes.semilogx(frequency, 20 * np.log10(np.abs(loop)), linewidth=0.8, label=text)
        phase_axes.semilogx(frequency, np.degrees(np.unwrap(np.angle(loop))), linewidth=0.8)
    magnitude_axes.axhline(0, color="grey", linewidth=0.5)
    phase_axes.axhline(-180, color="grey", linewidth=0.5)
    magnitude_axes.set(ylabel="|T| (dB)")
    phase_axes.set(xlabel="frequency (Hz)", ylabel="phase (deg)")
    magnitude_axes.legend(fontsize=7)
    return (f"Loop gain of the switched op-amp at {args.corner} in PH1, PH2 and the autozero configuration "
            "(stability testbench), with the phase margin of each.", run_text(args.run), datasheet.NETLISTS["X"])


def psrr_plot(args, axes):
    traces = read_psrr_sweep(args.psrr)
    if not args.model_run:
        raise PlotError("--model-run names the run of the model's sweep")
    entries = read_row(os.path.join(args.build, "signoff", "bantam", "spec", "values.csv"), args.root,
                       "signoff/bantam.toml", "psrr")
    transistors = {entry["corner"]: entry["value"] for entry in entries}
    # a model figure above the top means that its record held no tone
    top = 200.0
    for corner, (frequency, rejection) in traces.items():
        frequency, rejection = np.asarray(frequency), np.asarray(rejection)
        line, = axes.semilogx(frequency, np.minimum(rejection, top), linewidth=0.8,
                              label=f"model, {corner}" if corner else "model")
        above = rejection > top
        if above.any():
            axes.plot(frequency[above], np.full(above.sum(), top), "^", color=line.get_color(), markersize=5)
        if corner in transistors:
            axes.plot([10e3], [transistors[corner]], "o", color=line.get_color(), markersize=5,
                      label=f"transistors, {corner}")
    axes.axhline(read_limits(args.root)["psrr"]["min"], color="red", linewidth=0.8, label="limit at 10 kHz")
    axes.axvline(10e3, color="grey", linewidth=0.5)
    axes.set(xlabel="frequency of the supply tone (Hz)", ylabel="input-referred rejection (dB)",
             ylim=(60, top + 10))
    axes.legend(fontsize=6, ncol=2)
    return ("Supply rejection of the real-number model against the frequency of the supply tone (lines), "
            "with the transistors' rejection of the 10 kHz tone of the psrr row (dots). A triangle at "
            f"{top:g} dB marks a model record that held no measurable tone.",
            f"{run_text(args.model_run)} and {run_text(args.run)}",
            f"{datasheet.NETLISTS['M']}; dots: {datasheet.NETLISTS['X']}")


PLOTS = {
    "step":   ("step_response.png", step_plot, 2, "columns"),
    "offset": ("offset_mismatch.png", offset_plot, 1, None),
    "noise":  ("noise_estimate.png", noise_plot, 2, "columns"),
    "loop":   ("loop_gain.png", loop_plot, 2, "rows"),
    "psrr":   ("psrr_model.png", psrr_plot, 1, None),
}


def draw(name, args):
    """Reads the inputs while drawing, and writes the PNG only when every
    input was read."""
    # imported here, so that the readers and their tests need numpy alone
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    file_name, plot, panels, arrangement = PLOTS[name]
    shape = (1, panels) if arrangement == "columns" else (panels, 1)
    figure, axes = pyplot.subplots(*shape, figsize=(6, 4), dpi=100, sharex=arrangement == "rows")
    try:
        title, run, netlist = plot(args, axes)
        figure.tight_layout()
        metadata = {"Title": title, "Run": run, "Netlist": netlist, "Software": "datasheet/plots.py"}
        figure.savefig(os.path.join(args.out, file_name), dpi=100, metadata=metadata)
    finally:
        pyplot.close(figure)


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="plots.py")
    parser.add_argument("plots", nargs="*", help=f"plots to make ({', '.join(PLOTS)}), all by default")
    parser.add_argument("--build", default="build", help="build folder of the signoff run")
    parser.add_argument("--run", required=True, help="'NAME: what was run' for the signoff run")
    parser.add_argument("--root", default=".", help="project root holding signoff/")
    parser.add_argument("--mismatch", help="values.csv of the mismatch offset run "
                                           "(default BUILD/signoff/mismatch/offset/spec/values.csv)")
    parser.add_argument("--mismatch-run", help="'NAME: what was run' for the mismatch run")
    parser.add_argument("--psrr", help="model sweep (default BUILD/model/psrr_sweep.csv)")
    parser.add_argument("--model-run", help="'NAME: what was run' for the model sweep")
    parser.add_argument("--corner", default="tt", help="corner of the loop gain plot")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    args.mismatch = args.mismatch or os.path.join(args.build, "signoff", "mismatch", "offset", "spec", "values.csv")
    args.psrr = args.psrr or os.path.join(args.build, "model", "psrr_sweep.csv")
    unknown = [name for name in args.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot named {', '.join(unknown)}")

    failed = 0
    for name in args.plots or PLOTS:
        try:
            draw(name, args)
        except (PlotError, datasheet.DatasheetError, OSError) as error:
            print(f"plots.py {name}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
