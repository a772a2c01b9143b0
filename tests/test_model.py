# ---------------------------------------------------------------------------
# test_model.py   tests of the model's bench and report
# ---------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import report  # noqa: E402


# ---------------------------------------------------------------------------
# Low-pass fit
# ---------------------------------------------------------------------------

def simulate_lowpass(x, a1, a2, b0, b1, b2, c):
    y = np.zeros(len(x))
    for k in range(len(x)):
        y[k] = (a1 * (y[k - 1] if k >= 1 else 0) + a2 * (y[k - 2] if k >= 2 else 0) + b0 * x[k]
                + b1 * (x[k - 1] if k >= 1 else 0) + b2 * (x[k - 2] if k >= 2 else 0) + c)
    return y


STEPS = np.repeat([0.0, 0.6, -0.6, 1.2, -1.2, 0.3], 8)


def test_lowpass_fit_recovers_known_coefficients():
    y = simulate_lowpass(STEPS, 1.1, -0.35, 0.13, 0.11, 0.01, 2e-4)
    fitted = bench.fit_lowpass(STEPS, y)
    assert fitted["LPF_A1"] == pytest.approx(1.1, abs=1e-9)
    assert fitted["LPF_A2"] == pytest.approx(-0.35, abs=1e-9)
    assert fitted["LPF_B0"] == pytest.approx(0.13, abs=1e-9)
    assert fitted["LPF_C"] == pytest.approx(2e-4, abs=1e-9)
    assert bench.lowpass_gain(fitted) == pytest.approx(0.25 / 0.25, rel=1e-9)


def test_lowpass_gain_sign_and_size():
    y = simulate_lowpass(STEPS, 0.5, 0.0, -0.25, 0.0, 0.0, 0.0)
    assert bench.lowpass_gain(bench.fit_lowpass(STEPS, y)) == pytest.approx(-0.5, rel=1e-9)


def test_lowpass_fit_refuses_short_noise_and_unstable():
    with pytest.raises(bench.BenchError):
        bench.fit_lowpass(STEPS[:8], STEPS[:8])
    rng = np.random.default_rng(1)
    with pytest.raises(bench.BenchError):
        bench.fit_lowpass(STEPS, rng.normal(size=len(STEPS)))
    growing = simulate_lowpass(STEPS, 1.2, 0.0, 0.1, 0.0, 0.0, 0.0)
    with pytest.raises(bench.BenchError):
        bench.fit_lowpass(STEPS, growing)


# ---------------------------------------------------------------------------
# Network fit
# ---------------------------------------------------------------------------

LEVELS = np.array(bench.NETWORK_LEVELS)
CHOP = np.array([1.0, -1.0] * (len(LEVELS) // 2))


def test_network_fit_known_answer_and_signs():
    output = 19.9 * (LEVELS + 12e-6 - CHOP * 40e-6) + 19.9 * (-0.8) * LEVELS ** 3
    fitted = bench.fit_network(LEVELS, output, CHOP)
    assert fitted["gain_network"] == pytest.approx(19.9, rel=1e-9)
    assert fitted["VOS"] == pytest.approx(12e-6, abs=1e-12)
    assert fitted["VOS_CHOP"] == pytest.approx(-40e-6, abs=1e-12)
    assert fitted["K3"] == pytest.approx(-0.8, rel=1e-6)


def test_network_fit_refuses_one_chop_state_and_inverted_gain():
    with pytest.raises(bench.BenchError):
        bench.fit_network(LEVELS, 20 * LEVELS, np.ones(len(LEVELS)))
    with pytest.raises(bench.BenchError):
        bench.fit_network(LEVELS, -20 * LEVELS, CHOP)
    with pytest.raises(bench.BenchError):
        bench.fit_network(LEVELS[:4], 20 * LEVELS[:4], CHOP[:4])


# ---------------------------------------------------------------------------
# Spectra
# ---------------------------------------------------------------------------

RATE = 400e3
TIME = np.arange(80000) / RATE


def test_tone_power_of_known_sine():
    assert bench.tone_power(2.0 * np.sin(2 * math.pi * 1e3 * TIME), RATE, 1e3) == pytest.approx(2.0, rel=1e-9)
    with pytest.raises(bench.BenchError):
        bench.tone_power(np.sin(2 * math.pi * 1e3 * TIME), RATE, 1003.3)


def test_band_power_counts_only_the_band():
    inside = 0.5 * np.sin(2 * math.pi * 2e3 * TIME)
    outside = 3.0 * np.sin(2 * math.pi * 50e3 * TIME)
    assert bench.band_power(inside + outside + 1.0, RATE, 10.0, 10e3) == pytest.approx(0.125, rel=1e-6)


def test_band_power_of_white_noise_matches_its_density():
    rng = np.random.default_rng(3)
    density = 100e-9
    noise = rng.normal(scale=density * math.sqrt(RATE / 2), size=TIME.size)
    power = bench.band_power(noise, RATE, 10.0, 10e3)
    assert math.sqrt(power / (10e3 - 10.0)) == pytest.approx(density, rel=0.05)


def test_band_power_refuses_short_or_coarse_records():
    with pytest.raises(bench.BenchError):
        bench.band_power(np.ones(8), RATE, 10.0, 10e3)
    with pytest.raises(bench.BenchError):
        bench.band_power(np.sin(TIME[:4000]), RATE, 10.0, 10e3)


# ---------------------------------------------------------------------------
# Model build
# ---------------------------------------------------------------------------

def parameters(**changes):
    values = {key: 0.0 for key in bench.PARAMETERS}
    values.update(GAIN=20.0, VDD_NOM=1.8, LPF_B0=1.0, SEED=1)
    values.update(changes)
    return values


def echo(values):
    return "".join(f"{key} = {float(value):.9e}\n" for key, value in values.items())


def test_parameter_text_is_plain():
    assert bench.parameter_text("VOS", np.float64(-1.5e-05)) == "-1.5e-05"
    assert bench.parameter_text("SEED", 3.0) == "3"


def test_echo_must_match_every_parameter():
    values = parameters(VOS=-1.5e-5)
    bench.check_echo(echo(values), values)
    with pytest.raises(bench.BenchError):
        bench.check_echo(echo(parameters(VOS=0.0)), values)
    partial = echo(values).replace("K3 = ", "K4 = ")
    with pytest.raises(bench.BenchError):
        bench.check_echo(partial, values)


def test_model_record_ends_on_its_stop_and_reads_its_offset(tmp_path):
    # the 10 kHz tone of the rejection sweep: 200 half-periods after the
    # settling, a stop on the sampling grid that a summed time step missed
    first = bench.FIRST_SAMPLE + math.ceil((bench.DR_SETTLE - bench.FIRST_SAMPLE) / bench.HALF) * bench.HALF
    stop = first + bench.RIPPLE_PERIODS / 10e3
    time, output, _ = bench.run_model(tmp_path, parameters(VOS=1e-3), "grid", stop,
                                      [f"+first={first!r}", f"+every={bench.HALF!r}"])
    assert len(time) == 201
    assert abs(time[-1] - stop) < 1e-9
    assert np.allclose(np.diff(time), bench.HALF, rtol=1e-9)
    # 1 mV of offset through a gain of 20 and a low-pass of unity gain
    assert np.allclose(output, 20e-3, atol=1e-9)


def test_linearity_record_reads_a_known_cubic(tmp_path):
    levels = bench.LINEARITY_LEVELS
    for k3 in (-1.0, 0.5):
        referred = levels + 1e-4
        ideal = 20.0 * (referred + k3 * referred ** 3)
        slope, intercept = np.polyfit(levels, ideal, 1)
        expected = np.max(np.abs(ideal - slope * levels - intercept)) / (slope * 2 * levels[-1]) * 1e6
        figures = bench.linearity_record(tmp_path, parameters(K3=k3, VOS=1e-4))
        assert figures["inl_ppm"] == pytest.approx(expected, rel=0.01)
        assert figures["gain_fit"] == pytest.approx(slope, rel=1e-4)
    assert bench.linearity_record(tmp_path, parameters())["inl_ppm"] < 0.1


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def write_corner(folder, corner, figures, sweep):
    path = folder / corner
    path.mkdir(parents=True)
    (path / "command.log").write_text("".join(f"{key} = {value}\n" for key, value in figures.items()))
    (path / "psrr_sweep.csv").write_text("freq_hz,psrr_db\n" + "".join(f"{f},{v}\n" for f, v in sweep))


FIGURES = {name: 1.0 for name, *_ in report.RECORDS}


def test_report_reads_figures_and_judges_each_corner(tmp_path):
    good = dict(FIGURES, dr_db=72.5, psrr_min_db=140.0)
    bad = dict(FIGURES, dr_db=65.25, psrr_min_db=140.0)
    write_corner(tmp_path, "tt", good, [(100, 150.0), (1000, 141.0)])
    write_corner(tmp_path, "ff_hot", bad, [(100, 149.0), (1000, 140.0)])
    for corners in (["tt", "ff_hot"], ["ff_hot", "tt"]):
        text, sweeps = report.report(str(tmp_path), corners, "run")
        line = next(line for line in text.splitlines() if line.startswith("| dynamic range from 10 Hz"))
        assert "72.5" in line and "65.25" in line and line.endswith("| no |")
    assert sweeps["ff_hot"][1] == (1000.0, 140.0)


def test_report_fails_on_missing_or_garbled_input(tmp_path):
    write_corner(tmp_path, "tt", {key: value for key, value in FIGURES.items() if key != "dr_db"}, [(100, 1.0)])
    with pytest.raises(report.ReportError):
        report.report(str(tmp_path), ["tt"], "run")
    with pytest.raises(report.ReportError):
        report.report(str(tmp_path), ["ss_cold"], "run")
    (tmp_path / "tt" / "command.log").write_text("dr_db = nan-ish\n")
    with pytest.raises(report.ReportError):
        report.read_figures(str(tmp_path / "tt" / "command.log"))
    (tmp_path / "tt" / "psrr_sweep.csv").write_text("tone,db\n100,1\n")
    with pytest.raises(report.ReportError):
        report.read_sweep(str(tmp_path / "tt" / "psrr_sweep.csv"))
