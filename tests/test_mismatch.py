# ---------------------------------------------------------------------------
# test_mismatch.py   known answers for the mismatch report
# ---------------------------------------------------------------------------

import importlib.util
import math
import os

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, os.path.join(HERE, "..", path))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


mismatch = load("mismatch_report", "mismatch/report.py")


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line},x,schematic\n" for line in lines))
    return path


# ---------------------------------------------------------------------------
# Mismatch
# ---------------------------------------------------------------------------

def test_mismatch_statistics_known_answer():
    mean, sigma, worst = mismatch.statistics([-3.0, 1.0, 5.0])
    assert mean == pytest.approx(1.0)
    assert sigma == pytest.approx(4.0)
    assert worst == 5.0
    assert mismatch.statistics([-7.0, 2.0])[2] == -7.0
    assert mismatch.statistics([2.0, -7.0])[2] == -7.0
    with pytest.raises(mismatch.ReportError):
        mismatch.statistics([1.0])


def test_mismatch_report_lists_failures_and_missing(tmp_path):
    lines = ["offset,ff_hot_sample_1,20", "offset_signed,ff_hot_sample_1,-20", "offset_drift,ff_hot_sample_1,0.2",
             "offset,ff_hot_sample_2,120", "offset_signed,ff_hot_sample_2,120", "offset_drift,ff_hot_sample_2,0.4",
             "offset,ff_hot_sample_3,10", "offset_signed,ff_hot_sample_3,10", "offset_drift,ff_hot_sample_3,0.1"]
    offset = write_values(tmp_path / "offset.csv", lines)
    text = mismatch.report(offset, None, "ff_hot", 4, [], 0, ["run"])
    assert "| 2 | 120 | 120 | 0.4 | no |" in text
    assert "| 4 | no value | no value | no value | no |" in text
    assert "| samples that fail | 2 |" in text
    assert f"| sigma of the signed offset | {math.sqrt(((-20 - 110 / 3) ** 2 + (120 - 110 / 3) ** 2 + (10 - 110 / 3) ** 2) / 2):.4g} uV |" in text
    assert "| worst offset | 120 uV |" in text


def test_mismatch_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(mismatch.ReportError):
        mismatch.read_samples(tmp_path / "none.csv")
    (tmp_path / "bad.csv").write_text("row,where,value\noffset,ff_hot_sample_1,abc\n")
    with pytest.raises(mismatch.ReportError):
        mismatch.read_samples(tmp_path / "bad.csv")
    (tmp_path / "nominal.csv").write_text("row,where,value\noffset,ff_hot,3\n")
    with pytest.raises(mismatch.ReportError):
        mismatch.read_samples(tmp_path / "nominal.csv")
