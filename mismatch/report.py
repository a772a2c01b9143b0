#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# report.py   doc/mismatch.md from the values of the mismatch runs
# ---------------------------------------------------------------------------

import argparse
import csv
import datetime
import math
import os
import re
import sys
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
CONFIG = os.path.join(HERE, "mismatch.toml")
SAMPLE = re.compile(r"^(?P<corner>.+?)[ _]sample[ _](?P<number>\d+)$")


class ReportError(Exception):
    pass


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def read_samples(path):
    """{row: {(corner, sample): value}} from a values.csv of a sampled run."""
    if not os.path.isfile(path):
        raise ReportError(f"{path}: no such file")
    found = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ReportError(f"{path}: not a values.csv (row, where, value)")
        for line in reader:
            match = SAMPLE.match(line["where"] or "")
            if not match:
                raise ReportError(f"{path}: '{line['where']}' names no sample")
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise ReportError(f"{path}: row {line['row']} has no number: {line['value']}")
            key = (match.group("corner"), int(match.group("number")))
            found.setdefault(line["row"], {})[key] = value
    return found


def limits(path=CONFIG):
    with open(path, "rb") as handle:
        return {row["name"]: row for row in tomllib.load(handle)["spec"]}


# ---------------------------------------------------------------------------
# Statistics
# ---------------------------------------------------------------------------

def statistics(values):
    """Mean, sample standard deviation and the value of largest magnitude."""
    if len(values) < 2:
        raise ReportError("fewer than two samples for a mean and sigma")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma, max(values, key=abs)


def misses(row, value):
    return value is None or ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])


def text(value, digits=4):
    return "no value" if value is None else f"{value:.{digits}g}"


# ---------------------------------------------------------------------------
# Document
# ---------------------------------------------------------------------------

def offset_section(found, rows, corner, count):
    keys = [(corner, number) for number in range(1, count + 1)]
    names = ["offset", "offset_signed", "offset_drift"]
    lines = [f"The table below gives every sample of the offset bench at {corner}, with the "
             "specification's limit of 100 uV and the project's 1 uV/ms on the drift.", "",
             "| Sample | Offset (uV) | Signed offset (uV) | Drift (uV/ms) | Met |", "|---|---|---|---|---|"]
    failures = 0
    for key in keys:
        numbers = [found.get(name, {}).get(key) for name in names]
        failed = misses(rows["offset"], numbers[0]) or misses(rows["offset_drift"], numbers[2]) \
            or numbers[1] is None
        failures += failed
        lines.append(f"| {key[1]} | " + " | ".join(text(number) for number in numbers)
                     + f" | {'no' if failed else 'yes'} |")
    signed = [found["offset_signed"][key] for key in keys if key in found.get("offset_signed", {})]
    drift = [found["offset_drift"][key] for key in keys if key in found.get("offset_drift", {})]
    mean, sigma, worst = statistics(signed)
    lines += ["", "The statistics of the samples are below.", "",
              "| Figure | Value |", "|---|---|",
              f"| samples with a value | {len(signed)} of {count} |",
              f"| mean of the signed offset | {mean:.4g} uV |",
              f"| sigma of the signed offset | {sigma:.4g} uV |",
              f"| worst offset | {abs(worst):.4g} uV |",
              f"| worst drift | {max(drift):.4g} uV/ms |" if drift else "| worst drift | no value |",
              f"| samples that fail | {failures} |"]
    return lines


def psrr_section(found, row, corners, count):
    lines = ["The table below gives every sample of the psrr bench, with the specification's "
             "limit of 70 dB.", "", "| Corner | Sample | Rejection (dB) | Met |", "|---|---|---|---|"]
    values = found.get("psrr", {})
    for corner in corners:
        for number in range(1, count + 1):
            value = values.get((corner, number))
            lines.append(f"| {corner} | {number} | {text(value)} | {'no' if misses(row, value) else 'yes'} |")
    present = [value for value in values.values() if value is not None]
    if present:
        lines += ["", f"The worst rejection is {min(present):.4g} dB."]
    return lines


def report(offset_csv, psrr_csv, corner, samples, psrr_corners, psrr_samples, runs):
    rows = limits()
    lines = ["# bantam-chop mismatch", "",
             "This file is generated by mismatch/report.py from the values of the runs below. "
             "The core is simulated as extracted from its layout (capacitance only), and every other "
             "block from its schematic, with estimated wire loads. Each sample is a "
             "fixed seed of the kit's mismatch models.", ""]
    lines += [f"- {run}" for run in runs] + ["", "## 1. Offset", ""]
    lines += offset_section(read_samples(offset_csv), rows, corner, samples)
    lines += ["", "## 2. Supply rejection", ""]
    if psrr_csv:
        lines += psrr_section(read_samples(psrr_csv), rows["psrr"], psrr_corners, psrr_samples)
    else:
        lines += ["The psrr bench was not run."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="report.py")
    parser.add_argument("--offset", required=True, help="values.csv of the offset run")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--psrr", help="values.csv of the psrr run")
    parser.add_argument("--psrr-corners", default="")
    parser.add_argument("--psrr-samples", type=int, default=0)
    parser.add_argument("--run", action="append", default=[], help="command that made the values")
    args = parser.parse_args(argv)
    try:
        stamp = datetime.date.fromtimestamp(os.path.getmtime(args.offset)).isoformat() \
            if os.path.isfile(args.offset) else ""
        runs = [f"`{run}`, {stamp}" for run in args.run]
        corners = [word for word in args.psrr_corners.split(",") if word]
        text_out = report(args.offset, args.psrr, args.corner, args.samples, corners, args.psrr_samples, runs)
    except (ReportError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"report.py: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text_out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
