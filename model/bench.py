#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# bench.py   model parameters from block runs, and the model's figures
# ---------------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

CLOCK = 156.25e-9
HALF = 16 * CLOCK
FIRST_SAMPLE = 12.421875e-6           # cycle 8.5 of a half-period in the benches
FULL_SCALE = 0.06                     # V, differential input amplitude
SPICE_TIMEOUT = 1800
MODEL_TIMEOUT = 900

MODEL_SOURCES = ["rtl/bantam_seq.sv", "model/bantam_amp.sv", "model/bantam_lpf.sv",
                 "model/bantam_model.sv", "model/bantam_model_tb.sv"]

PARAMETERS = ["GAIN", "K3", "VOS", "VOS_CHOP", "VN", "PS_AMP", "PS_LPF", "VDD_NOM",
              "LPF_A1", "LPF_A2", "LPF_B0", "LPF_B1", "LPF_B2", "LPF_C", "SEED"]


class BenchError(Exception):
    pass


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

class Corner:
    """The corner that signoff sets, and the run folder."""

    def __init__(self, folder):
        self.folder = Path(folder).resolve()
        self.header = self.required("SIGNOFF_HEADER")
        self.netlist = self.required("SIGNOFF_NETLIST")
        self.temp = float(self.required("SIGNOFF_TEMP"))
        self.vdd = float(self.required("SIGNOFF_VDD"))
        self.folder.mkdir(parents=True, exist_ok=True)

        # the same interpreter settings that signoff gives its deck benches
        (self.folder / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
            "set numdgt=10\nset ngbehavior=hsa\n")

        # d_cosim needs a short path to the sequencer
        cosim = self.folder / "cosim"
        if not cosim.exists():
            vvp = ROOT / "build/rtl/bantam_seq.vvp"
            if not vvp.exists():
                raise BenchError(f"{vvp} is missing: run make rtl")
            cosim.symlink_to(vvp)

    @staticmethod
    def required(name):
        value = os.environ.get(name)
        if not value:
            raise BenchError(f"{name} is not set")
        return value


def top_level():
    """The amplifier's top level with the sequencer taken from the run folder."""
    text = (ROOT / "cells/bantam.spice").read_text()
    text = text.replace("$ROOT/build/rtl/bantam_seq.vvp", "./cosim")
    if "./cosim" not in text:
        raise BenchError("cells/bantam.spice no longer names the sequencer's vvp")
    return text


def deck_body(path):
    """A deck of the project without its title line and its own includes."""
    lines = (ROOT / path).read_text().splitlines()[1:]
    return "\n".join(line for line in lines if not line.lower().startswith(".include")) + "\n"


def run_spice(corner, name, body):
    deck = corner.folder / f"{name}.sp"
    deck.write_text(f"bantam-chop model block run: {name}\n"
                    f".include {corner.header}\n.include {corner.netlist}\n{body}")
    log = corner.folder / f"{name}.log"
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(corner.folder))
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, stdout=out,
                                stderr=subprocess.STDOUT, env=environment, timeout=SPICE_TIMEOUT)
    text = log.read_text()
    if result.returncode != 0 or re.search(r"^\s*error", text, re.I | re.M):
        raise BenchError(f"ngspice failed on {name} (see {log})")

    # A sequencer that did not load leaves d_cosim running with no ports.
    if "mismatched XSPICE/co-simulator" in text:
        raise BenchError(f"the sequencer did not load in {name} (see {log})")
    for line in text.splitlines():
        if line.startswith("time_points"):
            print(f"{name}_time_points = {float(line.split('=')[1]):.0f}")
        elif line.startswith("Total analysis time"):
            print(f"{name}_cpu_s = {float(line.split('=')[1]):.4g}")
    return text


# ---------------------------------------------------------------------------
# Block runs
# ---------------------------------------------------------------------------

LOOP_CONTROL = """
* closed-loop gain and supply paths at the tone frequency
alter vlpap acmag = 0
alter vlcap acmag = 0
alter vldy acmag = 0
alter vvg acmag = 0
ac lin 1 10k 10k
let h_signal = v(ampp) - v(ampn)
wrdata loop_signal.dat h_signal
alter vshp acmag = 0
alter vsup acmag = 1
ac lin 1 10k 10k
let h_supply = v(ampp) - v(ampn)
wrdata loop_supply.dat h_supply v(lpf_q)
"""


def ac_point(path, vectors):
    """The complex values of a one-frequency wrdata file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}")
    if data.shape != (1, 3 * vectors) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: not one row of {vectors} complex values")
    return [complex(data[0, 3 * k + 1], data[0, 3 * k + 2]) for k in range(vectors)]


def loop_parameters(corner):
    """Closed-loop gain in PH1, supply paths and the noise estimate, from the
    noise bench's networks."""
    body = deck_body("benches/noise.sp")
    end = body.rfind(".endc")
    if end < 0:
        raise BenchError("benches/noise.sp has no .endc")
    run_spice(corner, "loop", body[:end] + LOOP_CONTROL + body[end:])

    os.environ.setdefault("SIGNOFF_TEMP", str(corner.temp))
    noise = subprocess.run([sys.executable, str(ROOT / "benches/measure.py"), "noise", "--lowest", "100e3"],
                           cwd=corner.folder, capture_output=True, text=True)
    if noise.returncode != 0:
        raise BenchError(f"noise estimate failed: {noise.stderr.strip()}")
    figures = dict((key.strip(), float(value)) for key, value in
                   (line.split("=") for line in noise.stdout.splitlines() if "=" in line))
    if "vn_nv" not in figures:
        raise BenchError("noise estimate printed no vn_nv")

    signal, = ac_point(corner.folder / "loop_signal.dat", 1)
    supply, lowpass = ac_point(corner.folder / "loop_supply.dat", 2)
    gain = abs(signal)
    if not 1 < gain < 100:
        raise BenchError(f"closed-loop gain {gain:g} is out of range")
    return {
        "GAIN": gain,
        "VN": figures["vn_nv"] * 1e-9,
        "PS_AMP": abs(supply) / gain,
        "PS_LPF": abs(lowpass),
    }


def lowpass_parameters(corner):
    """Difference equation of the low-pass, fitted to its step responses.
    x[k] is the amplifier level in the LA of half-period k, with the sign of
    the input (the switched op-amp inverts), and y[k] the output read at
    cycle 8.5 of the next half-period."""
    run_spice(corner, "lpf_block", deck_body("model/lpf_block.sp"))
    time, (output, level) = measure.read_columns(corner.folder / "lpf_block.dat", 2)
    starts = np.arange(0.0, time[-1] - HALF - 9 * CLOCK, HALF)
    x = -np.interp(starts + 14 * CLOCK, time, level)
    y = np.interp(starts + HALF + 8.5 * CLOCK, time, output)
    return fit_lowpass(x, y)


def fit_lowpass(x, y):
    """Least-squares fit of y[k] = a1 y[k-1] + a2 y[k-2] + b0 x[k] + b1 x[k-1]
    + b2 x[k-2] + c."""
    if len(x) != len(y) or len(x) < 12:
        raise BenchError("too few low-pass samples to fit")
    rows = np.column_stack([y[1:-1], y[:-2], x[2:], x[1:-1], x[:-2], np.ones(len(x) - 2)])
    coefficients, *_ = np.linalg.lstsq(rows, y[2:], rcond=None)
    a1, a2, b0, b1, b2, c = (float(value) for value in coefficients)
    poles = np.roots([1.0, -a1, -a2])
    if np.any(np.abs(poles) >= 1.0):
        raise BenchError(f"fitted low-pass is unstable (poles {poles})")
    residual = y[2:] - rows @ coefficients
    scale = np.max(np.abs(y))
    if scale == 0 or np.max(np.abs(residual)) > 0.01 * scale:
        raise BenchError("the low-pass does not fit a second-order difference equation")
    return {"LPF_A1": a1, "LPF_A2": a2, "LPF_B0": b0, "LPF_B1": b1, "LPF_B2": b2, "LPF_C": c}


def lowpass_gain(parameters):
    return ((parameters["LPF_B0"] + parameters["LPF_B1"] + parameters["LPF_B2"])
            / (1 - parameters["LPF_A1"] - parameters["LPF_A2"]))


NETWORK_DECK = """
.param tone_amp = 0
.param az_sel1  = 0
.param az_sel0  = 0
.param vcm_in   = 0.1
.options klu reltol=1e-3
{top}
{fixture}
Vdiff  diff  0     pwl({levels})
Bshp   shp   0     v = {{vcm_in}} + 0.5*v(diff)
Bshn   shn   0     v = {{vcm_in}} - 0.5*v(diff)

.control
set num_threads=1
save v(xdut.ampp) v(xdut.ampn) v(xdut.p1) v(diff)
tran 20n {stop}
let vamp = v(xdut.ampp) - v(xdut.ampn)
let p1 = v(xdut.p1)
let vin = v(diff)
wrdata network.dat vamp p1 vin
let time_points = length(vamp)
print time_points
rusage time
.endc
.end
"""

# Input levels of the half-periods after the first autozero window, two of
# each so that both chop states see every level. A level starts with its
# half-period, in the guard cycle.
NETWORK_LEVELS = [0.0, 0.0, 0.03, 0.03, -0.03, -0.03, 0.06, 0.06, -0.06, -0.06]
NETWORK_FIRST_HALF = FIRST_SAMPLE - 8.5 * CLOCK + HALF


def network_levels():
    points = [(0.0, 0.0)]
    for index, level in enumerate(NETWORK_LEVELS):
        start = NETWORK_FIRST_HALF + index * HALF
        points += [(start, points[-1][1]), (start + 1e-9, level)]
    return " ".join(f"{time:.9g} {value:g}" for time, value in points)


def network_parameters(corner):
    """Switched op-amp and input network in the half-periods after the first
    autozero window: offset, the part of it that follows the chop state, and
    the third-order term of the gain, input-referred. The output is read at
    cycle 14, in LA."""
    stop = NETWORK_FIRST_HALF + len(NETWORK_LEVELS) * HALF
    body = NETWORK_DECK.format(top=top_level(), fixture=deck_body("benches/fixture.inc"),
                               levels=network_levels(), stop=f"{stop * 1e6:.6g}u")
    run_spice(corner, "network", body)
    time, (amplified, phase, source) = measure.read_columns(corner.folder / "network.dat", 3)
    if time[-1] < stop - CLOCK:
        raise BenchError(f"the network run ends at {time[-1]:g} s")
    instants = NETWORK_FIRST_HALF + np.arange(len(NETWORK_LEVELS)) * HALF + 14 * CLOCK
    return fit_network(np.interp(instants, time, source),
                       -np.interp(instants, time, amplified),
                       np.where(np.interp(instants, time, phase) > corner.vdd / 2, 1.0, -1.0))


def fit_network(level, output, chop):
    """Least-squares fit of output = g1 (level + vos + chop vos_chop) + g3 level^3."""
    level, output, chop = (np.asarray(value, dtype=float) for value in (level, output, chop))
    if not (len(level) == len(output) == len(chop)) or len(level) < 6:
        raise BenchError("too few network samples to fit")
    if np.all(chop > 0) or np.all(chop < 0):
        raise BenchError("the network samples show one chop state only")
    rows = np.column_stack([level, level ** 3, np.ones(len(level)), chop])
    (g1, g3, c0, c1), *_ = np.linalg.lstsq(rows, output, rcond=None)
    if g1 <= 0:
        raise BenchError(f"the network gain reads {g1:g}")
    return {"K3": float(g3 / g1), "VOS": float(c0 / g1), "VOS_CHOP": float(c1 / g1), "gain_network": float(g1)}


def block_parameters(corner, seed):
    parameters = loop_parameters(corner)
    parameters.update(lowpass_parameters(corner))
    parameters.update(network_parameters(corner))
    parameters["VDD_NOM"] = corner.vdd
    parameters["SEED"] = seed
    (corner.folder / "model_parameters.json").write_text(json.dumps(parameters, indent=2) + "\n")

    print(f"gain_fe = {parameters['GAIN']:.6g}")
    print(f"gain_lpf = {lowpass_gain(parameters):.6g}")
    print(f"gain_network = {parameters['gain_network']:.6g}")
    print(f"k3_per_v2 = {parameters['K3']:.4g}")
    print(f"vos_model_uv = {parameters['VOS'] * 1e6:.4g}")
    print(f"vos_chop_uv = {parameters['VOS_CHOP'] * 1e6:.4g}")
    print(f"vn_model_nv = {parameters['VN'] * 1e9:.4g}")
    return parameters


# ---------------------------------------------------------------------------
# Model runs
# ---------------------------------------------------------------------------

def run_model(folder, parameters, name, stop, plusargs=()):
    """Compiles the model with the parameters and runs one record. Returns
    the sampling instants, the differential output and the input."""
    folder = Path(folder)
    missing = [key for key in PARAMETERS if key not in parameters]
    if missing:
        raise BenchError(f"model parameters missing: {', '.join(missing)}")
    binary = folder / f"model_{name}.vvp"
    defines = [f"-Pbantam_model_tb.{key}={parameter_text(key, parameters[key])}" for key in PARAMETERS]
    compile_run = subprocess.run(["iverilog", "-g2012", "-s", "bantam_model_tb", "-o", str(binary), *defines,
                                  *(str(ROOT / source) for source in MODEL_SOURCES)],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0 or "error" in compile_run.stderr.lower():
        raise BenchError(f"iverilog failed: {compile_run.stderr.strip()}")

    record = folder / f"model_{name}.dat"
    run = subprocess.run(["vvp", "-n", str(binary), f"+out={record}", f"+stop={stop!r}", *plusargs],
                         capture_output=True, text=True, timeout=MODEL_TIMEOUT)
    (folder / f"model_{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        raise BenchError(f"model run {name} failed (see model_{name}.log)")
    check_echo(run.stdout, parameters)

    data = np.loadtxt(record, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 3:
        raise BenchError(f"model record {record} is empty or garbled")
    if abs(data[-1, 0] - stop) > 2.5e-6:
        raise BenchError(f"model record {record} ends at {data[-1, 0]:g} s, not {stop:g} s")
    return data[:, 0], data[:, 1], data[:, 2]


def parameter_text(key, value):
    if key == "SEED":
        return str(int(value))
    return f"{float(value):.12g}"


def check_echo(text, parameters):
    """The testbench prints the parameters that it was built with."""
    echoed = {}
    for line in text.splitlines():
        key, _, value = line.partition(" = ")
        if key in PARAMETERS:
            echoed[key] = float(value)
    for key in PARAMETERS:
        if key not in echoed:
            raise BenchError(f"the model did not print {key}")
        expected = float(parameters[key])
        if not math.isclose(echoed[key], expected, rel_tol=1e-6, abs_tol=1e-15):
            raise BenchError(f"the model was built with {key} = {echoed[key]:g}, not {expected:g}")


def write_pwl(path, points):
    Path(path).write_text("".join(f"{time!r} {value!r}\n" for time, value in points))


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

# The step pair of the chain bench's first 110 us, read as its gain row is.
STEPS = [(0.0, 0.03), (70e-6, 0.03), (71e-6, -0.03), (110e-6, -0.03)]
STEP_HIGH = (60e-6, 70e-6)
STEP_LOW = (100e-6, 110e-6)


def transistor_gain(corner):
    body = deck_body("benches/chain.sp").replace("tran 20n 320u", "tran 20n 110u")
    if "tran 20n 110u" not in body:
        raise BenchError("benches/chain.sp no longer runs tran 20n 320u")
    chain = body.split(".control")
    fixture = deck_body("benches/fixture.inc")
    run_spice(corner, "chain", chain[0] + top_level() + fixture + ".control" + chain[1])
    time, (output, source, _) = measure.read_columns(corner.folder / "chain.dat", 3)
    return measure.step_ratio(time, output, source, STEP_HIGH, STEP_LOW, (FIRST_SAMPLE, HALF))


def model_gain(folder, parameters):
    write_pwl(Path(folder) / "steps.txt", STEPS)
    time, output, source = run_model(folder, parameters, "steps", STEPS[-1][0] + HALF,
                                     [f"+pwl={Path(folder) / 'steps.txt'}"])
    return measure.step_ratio(time, output, source, STEP_HIGH, STEP_LOW, (FIRST_SAMPLE, HALF))


def band_power(values, rate, low, high):
    """Power of a uniformly sampled record between low and high (Hz),
    after its mean is removed, by Parseval over the bins in the band."""
    values = np.asarray(values, dtype=float)
    if values.size < 16:
        raise BenchError("record too short for a spectrum")
    spectrum = np.fft.rfft(values - values.mean())
    frequency = np.fft.rfftfreq(values.size, 1.0 / rate)
    band = (frequency >= low) & (frequency <= high)
    if not band.any() or frequency[1] > low:
        raise BenchError(f"the record does not resolve {low:g} Hz")
    return float(2.0 * np.sum(np.abs(spectrum[band]) ** 2) / values.size ** 2)


def tone_power(values, rate, tone):
    """Power of the tone at an exact bin of the record."""
    values = np.asarray(values, dtype=float)
    index = tone * values.size / rate
    if abs(index - round(index)) > 1e-6:
        raise BenchError(f"{tone:g} Hz is not a bin of the record")
    spectrum = np.fft.rfft(values - values.mean())
    return float(2.0 * np.abs(spectrum[int(round(index))]) ** 2 / values.size ** 2)


DR_SETTLE = 100e-6                     # s before the record, low-pass settled
DR_RECORD = 0.2                        # s, two periods of 10 Hz
DR_TONE = 1e3                          # Hz


def dynamic_range(folder, parameters, record=DR_RECORD, low=10.0, high=10e3):
    """Full-scale sine against a zero-input record, over low to high."""
    stop = DR_SETTLE + record
    first = FIRST_SAMPLE + math.ceil((DR_SETTLE - FIRST_SAMPLE) / HALF) * HALF
    common = [f"+first={first!r}", f"+every={HALF!r}"]
    _, signal, _ = run_model(folder, parameters, f"full_scale_{record:g}s", stop,
                             common + [f"+sine_amp={FULL_SCALE!r}", f"+sine_hz={DR_TONE!r}"])
    _, quiet, _ = run_model(folder, parameters, f"zero_{record:g}s", stop, common)
    count = int(round(record / HALF))
    if signal.size < count or quiet.size < count:
        raise BenchError("model records are shorter than asked")
    signal_power = tone_power(signal[:count], 1 / HALF, DR_TONE)
    noise_power = band_power(quiet[:count], 1 / HALF, low, high)
    if noise_power <= 0:
        raise BenchError("the zero-input record holds no noise")
    return 10 * math.log10(signal_power / noise_power), math.sqrt(signal_power / 2), math.sqrt(noise_power)


# ---------------------------------------------------------------------------
# Long records (make model)
# ---------------------------------------------------------------------------

NOISE_RECORD = 1.0                     # s, resolves 1 Hz
LINEARITY_LEVELS = np.linspace(-FULL_SCALE, FULL_SCALE, 13)
LINEARITY_HOLD = 60e-6                 # s a level, the low-pass settles to 10 ppm in 50 us
RIPPLE = 0.01                          # V, 20 mVpp on VDD
RIPPLE_TONES = [100, 200, 500, 1e3, 2e3, 5e3, 10e3, 20e3, 50e3, 100e3]
RIPPLE_PERIODS = 5


def noise_record(folder, parameters):
    """Input-referred noise from the zero-input record of one second that
    the dynamic range took."""
    quiet = np.loadtxt(Path(folder) / f"model_zero_{NOISE_RECORD:g}s.dat", ndmin=2)[:, 1]
    count = int(round(NOISE_RECORD / HALF))
    if quiet.size < count:
        raise BenchError("the noise record is shorter than asked")
    gain = parameters["GAIN"] * lowpass_gain(parameters)
    low = band_power(quiet[:count], 1 / HALF, 1.0, 10e3)
    high = band_power(quiet[:count], 1 / HALF, 1e3, 10e3)
    return {"noise_rms_1hz_uv": math.sqrt(low) / gain * 1e6,
            "vn_record_nv": math.sqrt(high / 9e3) / gain * 1e9}


def linearity_record(folder, parameters):
    """Held output at DC levels across the input range, noise off."""
    quiet = dict(parameters, VN=0.0)
    # the first level also spans the reset, the first autozero window and
    # the low-pass's start from zero. The longest autozero period keeps the
    # other windows, whose held output is one chop state's, out of the
    # reads, as a static measurement would.
    points = [(0.0, float(LINEARITY_LEVELS[0]))]
    for index, level in enumerate(LINEARITY_LEVELS):
        points += [(DR_SETTLE + index * LINEARITY_HOLD, float(level)),
                   (DR_SETTLE + (index + 1) * LINEARITY_HOLD - 1e-9, float(level))]
    write_pwl(Path(folder) / "levels.txt", points)
    time, output, _ = run_model(folder, quiet, "linearity", DR_SETTLE + len(LINEARITY_LEVELS) * LINEARITY_HOLD,
                                [f"+pwl={Path(folder) / 'levels.txt'}", "+az_sel=3"])
    held = []
    for index in range(len(LINEARITY_LEVELS)):
        end = DR_SETTLE + (index + 1) * LINEARITY_HOLD
        keep = (time > end - 10e-6) & (time < end)
        if not keep.any():
            raise BenchError(f"no samples at linearity level {index}")
        held.append(output[keep].mean())
    held = np.array(held)
    slope, intercept = np.polyfit(LINEARITY_LEVELS, held, 1)
    error = held - (slope * LINEARITY_LEVELS + intercept)
    full_scale = slope * 2 * FULL_SCALE
    rows = "".join(f"{level:.6g},{value:.9g}\n" for level, value in zip(LINEARITY_LEVELS, held))
    (Path(folder) / "linearity.csv").write_text("input_v,output_v\n" + rows)
    return {"gain_fit": slope, "inl_ppm": float(np.max(np.abs(error)) / full_scale * 1e6)}


def rejection_record(folder, parameters):
    """Supply rejection at each tone, input-referred, noise off."""
    quiet = dict(parameters, VN=0.0)
    gain = parameters["GAIN"] * lowpass_gain(parameters)
    figures, rows = {}, []
    for tone in RIPPLE_TONES:
        length = RIPPLE_PERIODS / tone
        count = int(round(length / HALF))
        first = FIRST_SAMPLE + math.ceil((DR_SETTLE - FIRST_SAMPLE) / HALF) * HALF
        _, output, _ = run_model(folder, quiet, f"ripple_{tone:g}", first + length,
                                 [f"+first={first!r}", f"+every={HALF!r}", f"+ripple_amp={RIPPLE!r}",
                                  f"+ripple_hz={float(tone)!r}"])
        amplitude = math.sqrt(2 * tone_power(output[:count], 1 / HALF, tone))
        rejection = 20 * math.log10(RIPPLE / max(amplitude / gain, 1e-30))
        figures[f"psrr_{tone:g}hz_db"] = rejection
        rows.append(f"{tone:g},{rejection:.6g}\n")
    (Path(folder) / "psrr_sweep.csv").write_text("freq_hz,psrr_db\n" + "".join(rows))
    figures["psrr_min_db"] = min(figures.values())
    return figures


# ---------------------------------------------------------------------------
# Commands
# ---------------------------------------------------------------------------

def seed_of(args):
    text = os.environ.get("SIGNOFF_SEED") or str(args.seed)
    return int(text)


def run_gain(args):
    corner = Corner(args.folder)
    parameters = block_parameters(corner, seed_of(args))
    transistors = transistor_gain(corner)
    model = model_gain(corner.folder, parameters)
    print(f"gain_transistors = {transistors:.6g}")
    print(f"gain_model = {model:.6g}")
    print(f"err_db = {abs(20 * math.log10(model / transistors)):.4g}")


def run_dr(args):
    corner = Corner(args.folder)
    parameters = block_parameters(corner, seed_of(args))
    dr, signal, noise = dynamic_range(corner.folder, parameters)
    print(f"signal_rms_mv = {signal * 1e3:.4g}")
    print(f"noise_rms_uv = {noise * 1e6:.4g}")
    print(f"dr_db = {dr:.4g}")


def run_records(args):
    corner = Corner(args.folder)
    parameters = block_parameters(corner, seed_of(args))
    figures = {}
    dr, _, _ = dynamic_range(corner.folder, parameters)
    figures["dr_db"] = dr
    dr_long, _, noise = dynamic_range(corner.folder, parameters, record=NOISE_RECORD, low=1.0)
    figures["dr_1hz_db"] = dr_long
    figures.update(noise_record(corner.folder, parameters))
    figures.update(linearity_record(corner.folder, parameters))
    figures.update(rejection_record(corner.folder, parameters))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def build_parser():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder when SIGNOFF_DIR is not set")
    parser.add_argument("--seed", type=int, default=1, help="noise seed when SIGNOFF_SEED is not set")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("gain", help="model gain against a short whole-circuit run")
    commands.add_parser("dr", help="dynamic range from 10 Hz to 10 kHz")
    commands.add_parser("records", help="the long records of make model")
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    args.folder = os.environ.get("SIGNOFF_DIR") or args.out
    if not args.folder:
        print("bench.py: SIGNOFF_DIR is not set and --out is missing", file=sys.stderr)
        return 2
    try:
        {"gain": run_gain, "dr": run_dr, "records": run_records}[args.command](args)
    except (BenchError, measure.MeasureError, OSError, subprocess.TimeoutExpired, ValueError) as error:
        print(f"bench.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
