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

def test_parallel_fingers_merge(tmp_path):
    result, target = merge(tmp_path, "merge_fingers_pair.spice")
    assert result.returncode == 0, result.stderr
    merged = devices(target)
    assert len(merged) == 4

    # three fingers between out and tail, the second drawn mirrored
    nodes, values = merged[0]
    assert nodes == ["out", "gate", "tail", "vss", "sky130_fd_pr__nfet_01v8"]
    assert values["w"] == pytest.approx(6)
    assert values["nf"] == 3
    assert values["l"] == pytest.approx(0.25)
    assert values["ad"] == pytest.approx(2.0)
    assert values["as"] == pytest.approx(0.87)
    assert values["pd"] == pytest.approx(12)
    assert values["ps"] == pytest.approx(6.87)

    # another width or length stays a device of its own
    assert [values["w"] for _, values in merged[1:]] == pytest.approx([4, 1, 2])
    assert [values["nf"] for _, values in merged[1:]] == [2, 1, 1]
    assert [values["l"] for _, values in merged[1:]] == pytest.approx([0.5, 0.5, 1])


def test_other_elements_kept(tmp_path):
    result, target = merge(tmp_path, "merge_fingers_pair.spice")
    assert result.returncode == 0, result.stderr
    text = target.read_text()
    assert "X6 gate out sky130_fd_pr__cap_mim_m3_1 l=20 w=20" in text
    assert "X7 bias vss vss sky130_fd_pr__res_high_po_0p69 l=42" in text
    assert re.search(r"^C0 out vss 1.5f$", text, re.M)
    assert re.search(r"^C1 gate tail 0.25f$", text, re.M)
    assert text.splitlines()[1] == ".subckt cell out tail gate bias vss"
    assert text.rstrip().endswith(".ends")


def test_scale_suffix(tmp_path):
    result, target = merge(tmp_path, "merge_fingers_suffix.spice")
    assert result.returncode == 0, result.stderr
    assert devices(target)[0][1]["pd"] == pytest.approx(2500 + 9 + 0)


# BROKEN INPUT

@pytest.mark.parametrize("case, message", [
    ("merge_fingers_garbled.spice", "not a number"),
    ("merge_fingers_multiplied.spice", "m= is already set"),
    ("merge_fingers_no_subckt.spice", "holds no .subckt"),
    ("merge_fingers_no_width.spice", "no w="),
    ("merge_fingers_short_line.spice", "four nets"),
    ("merge_fingers_unclosed.spice", "exactly once"),
    ("merge_fingers_missing.spice", "not found"),
])
def test_broken_input_fails(tmp_path, case, message):
    result, target = merge(tmp_path, case)
    assert result.returncode != 0
    assert result.stderr.startswith("Error:")
    assert message in result.stderr
    assert not target.exists()
