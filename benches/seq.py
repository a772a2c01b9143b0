#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# seq.py   Icarus runs of the sequencer testbench and reset test
# ---------------------------------------------------------------------------

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]

SOURCES = [
    "rtl/bantam_seq.sv",
    "model/bantam_model.sv",
    "model/bantam_amp.sv",
    "model/bantam_lpf.sv",
]


class SeqError(Exception):
    pass


class Run:
    def __init__(self, testbench, closing, counted, limited, marker):
        self.testbench = testbench
        self.closing = re.compile(closing)
        self.counted = counted          # figure that must be above zero
        self.limited = limited          # figure that the reported lines add to
        self.marker = marker            # start of each reported line


RUNS = {
    "bench": Run("tests/bantam_seq_tb.sv",
                 r"seq_bench: (?P<checks>[0-9]+) checks, (?P<failures>[0-9]+) failures",
                 "checks", "failures", "FAIL at "),
    "reset": Run("tests/bantam_seq_reset_tb.sv",
                 r"seq_reset: (?P<samples>[0-9]+) samples, (?P<unknown_outputs>[0-9]+) unknown outputs",
                 "samples", "unknown_outputs", "UNKNOWN at "),
}


# ---------------------------------------------------------------------------
# Closing line
# ---------------------------------------------------------------------------

def read_result(text, name):
    """Figures of the closing line of a run, which must be the last line
    printed. The reported lines must agree with the count."""
    run = RUNS[name]
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise SeqError(f"{name}: the run printed nothing")
    match = run.closing.fullmatch(lines[-1])
    if not match:
        raise SeqError(f"{name}: closing line not read: {lines[-1][:80]}")
    figures = {key: int(value) for key, value in match.groupdict().items()}

    reported = sum(line.startswith(run.marker) for line in lines)
    if figures[run.counted] == 0:
        raise SeqError(f"{name}: no {run.counted.replace('_', ' ')}")
    if reported and figures[run.limited] == 0:
        raise SeqError(f"{name}: {reported} lines reported, but a count of 0")
    if figures[run.limited] and not reported:
        raise SeqError(f"{name}: a count of {figures[run.limited]}, but no line reported")
    if name == "bench" and figures["failures"] > figures["checks"]:
        raise SeqError(f"{name}: more failures than checks")
    return figures


# ---------------------------------------------------------------------------
# Compile and run
# ---------------------------------------------------------------------------

def call(command, folder, log, timeout):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise SeqError(f"{command[0]} not found")
    except subprocess.TimeoutExpired:
        raise SeqError(f"{command[0]} timed out after {timeout} s")
    log.write(f"$ {' '.join(command)}\n{result.stdout}{result.stderr}")
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-5:]
        raise SeqError(f"{command[0]} exited with {result.returncode}: " + " | ".join(tail))
    return result.stdout


def simulate(name, folder, timeout):
    run = RUNS[name]
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / f"seq_{name}.vvp"
    sources = [str(ROOT / path) for path in SOURCES + [run.testbench]]
    with open(folder / f"seq_{name}.log", "w") as log:
        call(["iverilog", "-g2012", "-o", str(binary)] + sources, folder, log, timeout)
        output = call(["vvp", "-n", str(binary)], folder, log, timeout)
    if "FATAL" in output:
        raise SeqError(f"{name}: the run ended with $fatal")
    return output


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sequencer testbench or reset test under Icarus.")
    parser.add_argument("run", choices=sorted(RUNS))
    parser.add_argument("--out", help="work folder when SIGNOFF_DIR is unset")
    parser.add_argument("--timeout", type=float, default=300.0, help="seconds for each tool")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR") or args.out
    try:
        if not folder:
            raise SeqError("SIGNOFF_DIR is unset and --out is missing")
        output = simulate(args.run, pathlib.Path(folder).resolve(), args.timeout)
        figures = read_result(output, args.run)
    except SeqError as error:
        print(f"seq.py: error: {error}", file=sys.stderr)
        return 1

    sys.stdout.write(output)
    for key, value in figures.items():
        print(f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
