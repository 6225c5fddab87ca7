import re
import subprocess

import pytest

import postscript

ROOT = postscript.ROOT
SCRIPT = ROOT / "layout" / "merge_fingers.tcl"
CASES = postscript.CASES


def merge(tmp_path, case):
    target = tmp_path / "merged.spice"
    result = subprocess.run(["tclsh", str(SCRIPT), str(CASES / case), str(target)],
                            capture_output=True, text=True, timeout=60)
    return result, target


def devices(path):
    found = []
    for line in path.read_text().splitlines():
        if line.startswith("XM"):
            words = line.split()
            values = {key: float(value) for key, value in (word.split("=") for word in words[6:])}
            found.append((words[1:6], values))
    return found


# KNOWN ANSWER
# Two units of four 2 um fingers between out and tail, strips drain, source, drain,
# source, drain: each unit has 1.74 um2 on out (two end strips of 0.58 and one shared
# strip split) and 1.16 um2 on tail (two shared strips split), with fingers listed
# in either direction as Magic writes them.

def by_nodes(merged, drain, source):
    for nodes, values in merged:
        if nodes[0] == drain and nodes[2] == source:
            return values, ("ad", "pd", "as", "ps")
        if nodes[0] == source and nodes[2] == drain:
            return values, ("as", "ps", "ad", "pd")
    raise AssertionError(f"no device between {drain} and {source}")


def test_strips_summed(tmp_path):
    result, target = merge(tmp_path, "merge_fingers_strips.spice")
    assert result.returncode == 0, result.stderr
    merged = devices(target)
    assert len(merged) == 2

    nodes, values = merged[0]
    assert nodes == ["out", "gate", "tail", "vss", "sky130_fd_pr__nfet_01v8"]
    assert values["w"] == pytest.approx(16)
    assert values["nf"] == 8
    assert values["l"] == pytest.approx(0.25)
    assert values["ad"] == pytest.approx(3.48)
    assert values["as"] == pytest.approx(2.32)
    assert values["pd"] == pytest.approx(27.48)
    assert values["ps"] == pytest.approx(18.32)

    # two fingers sharing their vss strip, the first listed from vss
    values, (out_area, out_perimeter, vss_area, vss_perimeter) = by_nodes(merged, "out", "vss")
    assert values["w"] == pytest.approx(4)
    assert values["nf"] == 2
    assert values["l"] == pytest.approx(0.5)
    assert values[out_area] == pytest.approx(1.16)
    assert values[out_perimeter] == pytest.approx(9.16)
    assert values[vss_area] == pytest.approx(0.58)
    assert values[vss_perimeter] == pytest.approx(4.58)


def test_dummy_dropped(tmp_path):
    result, target = merge(tmp_path, "merge_fingers_strips.spice")
    assert result.returncode == 0, result.stderr
    text = target.read_text()
    assert "1 dummy fingers dropped" in text.splitlines()[0]
    assert not any(line.startswith("XM") and line.split()[1:5] == ["vss"] * 4 for line in text.splitlines())


def test_other_elements_kept(tmp_path):
    result, target = merge(tmp_path, "merge_fingers_strips.spice")
    assert result.returncode == 0, result.stderr
    text = target.read_text()
    assert "X11 gate out sky130_fd_pr__cap_mim_m3_1 l=20 w=20" in text
    assert "X12 bias vss vss sky130_fd_pr__res_high_po_0p69 l=42" in text
    assert re.search(r"^C0 out vss 1.5f$", text, re.M)
    assert re.search(r"^C1 gate tail 0.25f$", text, re.M)
    assert text.splitlines()[1] == ".subckt cell out tail gate bias vss"
    assert text.rstrip().endswith(".ends")


def test_scale_suffix(tmp_path):
    result, target = merge(tmp_path, "merge_fingers_strips_suffix.spice")
    assert result.returncode == 0, result.stderr
    values, (out_area, out_perimeter, _, _) = by_nodes(devices(target), "out", "vss")
    assert values[out_area] == pytest.approx(1.16)
    assert values[out_perimeter] == pytest.approx(9.16)


# BROKEN INPUT

@pytest.mark.parametrize("case, message", [
    ("merge_fingers_garbled.spice", "not a number"),
    ("merge_fingers_multiplied.spice", "m= is already set"),
    ("merge_fingers_no_subckt.spice", "holds no .subckt"),
    ("merge_fingers_no_width.spice", "no w="),
    ("merge_fingers_short_line.spice", "four nets"),
    ("merge_fingers_unclosed.spice", "exactly once"),
    ("merge_fingers_missing.spice", "not found"),
    # Magic's hierarchical areas: one finger holds the net's total and another has none
    ("merge_fingers_pair.spice", "without their own junction area"),
    ("merge_fingers_suffix.spice", "without their own junction area"),
])
def test_broken_input_fails(tmp_path, case, message):
    result, target = merge(tmp_path, case)
    assert result.returncode != 0
    assert result.stderr.startswith("Error:")
    assert message in result.stderr
    assert not target.exists()
