# ---------------------------------------------------------------------------
# test_merge_fingers.py   parallel finger merging of extracted netlists
# ---------------------------------------------------------------------------
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

FET = "sky130_fd_pr__nfet_01v8"


def netlist(*devices):
    return "\n".join([".subckt core A B G VSS", *devices, "C0 A VSS 1f", ".ends core", ""])


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XM")]


def test_two_fingers_merge_with_drain_and_source_in_either_order():
    text, before, after = merge_fingers.merge(netlist(
        f"X0 A G B VSS {FET} ad=1 as=3 pd=2 ps=6 w=10 l=1",
        f"X1 B G A VSS {FET} ad=5 as=1 pd=10 ps=2 w=10 l=1"))
    assert (before, after) == (2, 1)
    (device,) = devices(text)
    assert device[1:6] == ["A", "G", "B", "VSS", FET]
    values = dict(item.split("=") for item in device[6:])
    assert values == {"w": "10", "l": "1", "ad": "1", "as": "4", "pd": "2", "ps": "8", "mult": "2", "m": "2"}
    assert "C0 A VSS 1f" in text


def test_fingers_on_other_gates_or_widths_stay_apart():
    text, before, after = merge_fingers.merge(netlist(
        f"X0 A G B VSS {FET} ad=1 as=1 pd=1 ps=1 w=10 l=1",
        f"X1 A B B VSS {FET} ad=1 as=1 pd=1 ps=1 w=10 l=1",
        f"X2 A G B VSS {FET} ad=1 as=1 pd=1 ps=1 w=5 l=1"))
    assert (before, after) == (3, 3)
    assert all("m=" not in " ".join(device) for device in devices(text))


def test_continuation_lines_are_joined():
    text, before, after = merge_fingers.merge(netlist(
        f"X0 A G B VSS {FET}\n+ ad=1 as=1 pd=1 ps=1 w=10 l=1",
        f"X1 A G B VSS {FET} ad=1 as=1 pd=1 ps=1 w=10 l=1"))
    assert (before, after) == (2, 1)


@pytest.mark.parametrize("text", [
    netlist(f"X0 A G B VSS {FET} ad=1 as=1 pd=1 ps=1 w=ten l=1"),
    netlist(f"X0 A G B VSS {FET} ad=1 as=1 pd=1 ps=1 l=1"),
    netlist(f"X0 A G B VSS {FET} ad=1 as=1 pd=1 ps=1 w=10 l=1 m=2"),
    ".subckt core A B\nX0 A G B VSS " + FET + " ad=1 as=1 pd=1 ps=1 w=10 l=1\n",
    netlist(),
    "",
])
def test_garbled_or_empty_netlists_fail(text):
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(text)


def test_missing_file_fails(tmp_path):
    assert merge_fingers.main([str(tmp_path / "none.spice"), "--out", str(tmp_path / "out.spice")]) == 1
