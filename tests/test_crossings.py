# ---------------------------------------------------------------------------
# test_crossings.py   known answers for the crossings report
# ---------------------------------------------------------------------------

import importlib.util
import os

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, os.path.join(HERE, "..", path))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


crossings = load("crossings_report", "crossings/report.py")


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line},x,schematic\n" for line in lines))
    return path


# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------

def test_crossings_worst_in_both_orders(tmp_path):
    row = {"name": "pm_az", "figure": "stability.pm_az_deg", "min": 50}
    for order in (["pm_az,tt,61", "pm_az,tt,49"], ["pm_az,tt,49", "pm_az,tt,61"]):
        values = crossings.read_values([write_values(tmp_path / "values.csv", order)])
        assert crossings.cell(row, values[("pm_az", "tt")]) == "**49 (miss)**"
    high = {"name": "settle", "figure": "startup.settle_us", "max": 5}
    assert crossings.cell(high, [4.0, 1.0]) == "4"
    assert crossings.cell(high, [6.0]) == "**6 (miss)**"
    assert crossings.cell(high, []) == "no value"


def test_crossings_report_holds_every_corner(tmp_path):
    corners, specs = crossings.read_config()
    lines = [f"pm_az,{corner['name']},{60 + k}" for k, corner in enumerate(corners)]
    values = crossings.read_values([write_values(tmp_path / "values.csv", lines)])
    text = crossings.report(values, corners, specs, "run", "")
    row = next(line for line in text.splitlines() if line.startswith("| stability.pm_az_deg"))
    assert row.strip("| ").split(" | ")[3:] == [f"{60 + k}" for k in range(len(corners))]


def test_crossings_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(crossings.ReportError):
        crossings.read_values([tmp_path / "none.csv"])
    (tmp_path / "bad.csv").write_text("row,where,value\npm_az,tt,abc\n")
    with pytest.raises(crossings.ReportError):
        crossings.read_values([tmp_path / "bad.csv"])
    (tmp_path / "other.csv").write_text("a,b\n1,2\n")
    with pytest.raises(crossings.ReportError):
        crossings.read_values([tmp_path / "other.csv"])
