# ---------------------------------------------------------------------------
# test_seq.py   closing lines of the sequencer Icarus runs
# ---------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import seq  # noqa: E402


def bench_output(closing, reported=0):
    lines = [f"FAIL at {100 + k}.000 ns: READY 1, expected 0" for k in range(reported)]
    lines += ["window period at AZ_SEL 0: 64.000 chop periods", closing]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_bench_known_answer():
    output = bench_output("seq_bench: 123 checks, 4 failures", reported=4)
    assert seq.read_result(output, "bench") == {"checks": 123, "failures": 4}


def test_bench_clean_run():
    output = bench_output("seq_bench: 2696585 checks, 0 failures")
    assert seq.read_result(output, "bench") == {"checks": 2696585, "failures": 0}


def test_reset_known_answer():
    output = "UNKNOWN at 0.000 ns after the reset assertion: inz is x\nseq_reset: 5701 samples, 28 unknown outputs\n"
    assert seq.read_result(output, "reset") == {"samples": 5701, "unknown_outputs": 28}


# ---------------------------------------------------------------------------
# Output that must not be read
# ---------------------------------------------------------------------------

UNREAD = {
    "swapped order": (bench_output("seq_bench: 4 failures, 123 checks", 4), "bench"),
    "singular word": (bench_output("seq_bench: 123 checks, 4 failure", 4), "bench"),
    "letter in count": (bench_output("seq_bench: 12x checks, 4 failures", 4), "bench"),
    "negative count": (bench_output("seq_bench: 123 checks, -4 failures", 4), "bench"),
    "trailing words": (bench_output("seq_bench: 123 checks, 4 failures, 2 skipped", 4), "bench"),
    "other run's line": (bench_output("seq_reset: 123 samples, 4 unknown outputs", 4), "bench"),
    "plain line only": (bench_output("123 passed, 4 failed", 4), "bench"),
    "no closing line": ("FAIL at 1.000 ns: P1 and P2 overlap\n", "bench"),
    "nothing printed": ("", "bench"),
    "line after closing": (bench_output("seq_bench: 123 checks, 0 failures") + "FATAL: timed out\n", "bench"),
    "failures with garbled count": (bench_output("seq_bench: 123 checks, four failures", 3), "bench"),
    "failures with count of 0": (bench_output("seq_bench: 123 checks, 0 failures", 3), "bench"),
    "count without failures": (bench_output("seq_bench: 123 checks, 4 failures"), "bench"),
    "more failures than checks": (bench_output("seq_bench: 4 checks, 123 failures", 20), "bench"),
    "no checks": (bench_output("seq_bench: 0 checks, 0 failures"), "bench"),
    "reset swapped order": ("seq_reset: 28 unknown outputs, 5701 samples\n", "reset"),
    "reset count without lines": ("seq_reset: 5701 samples, 28 unknown outputs\n", "reset"),
    "reset without samples": ("seq_reset: 0 samples, 0 unknown outputs\n", "reset"),
}


@pytest.mark.parametrize("output, run", list(UNREAD.values()), ids=list(UNREAD))
def test_unread_output(output, run):
    with pytest.raises(seq.SeqError):
        seq.read_result(output, run)


# ---------------------------------------------------------------------------
# Runs that end early
# ---------------------------------------------------------------------------

def test_timeout_fails(tmp_path, monkeypatch):
    def expire(command, **options):
        raise subprocess.TimeoutExpired(command, options.get("timeout"))
    monkeypatch.setattr(seq.subprocess, "run", expire)
    with pytest.raises(seq.SeqError, match="timed out"):
        seq.simulate("bench", tmp_path, 1.0)


def test_fatal_exit_fails(tmp_path, monkeypatch):
    def fatal(command, **options):
        code = 1 if command[0] == "vvp" else 0
        return subprocess.CompletedProcess(command, code, "FATAL: timed out\n", "")
    monkeypatch.setattr(seq.subprocess, "run", fatal)
    with pytest.raises(seq.SeqError, match="exited with 1"):
        seq.simulate("bench", tmp_path, 1.0)


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert seq.main(["reset", "--out", str(tmp_path / "run")]) == 1


def test_missing_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert seq.main(["reset"]) == 1
