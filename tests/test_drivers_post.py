import os
import shutil

import numpy as np
import pytest

import postscript

ROOT = postscript.ROOT
SCRIPT = ROOT / "benches" / "drivers_post.py"
CASES = postscript.CASES
assert_rejected = postscript.assert_rejected

SUPPLY = 1.8
FIRST = 1e-9
SECOND = 5e-9
END = 9e-9
STEP = 1e-12
GATES = [f"trim1_{bit}" for bit in range(6, -1, -1)] + [f"trim2_{bit}" for bit in range(7, -1, -1)]
BASE_DELAY = 0.8e-9
BASE_EDGE = 0.2e-9


# SYNTHETIC RECORDS
# Every gate is a straight ramp between the rails, centred on its delay after each
# step, whose 10-90% time is its edge; the codes go 63, 64, 63. A ramp of 10-90
# time e runs from rail to rail in e / 0.8.
def ramp(time, centre, edge, rising):
    share = np.clip((time - centre) / (edge / 0.8) + 0.5, 0.0, 1.0)
    return share if rising else 1.0 - share


def gate_wave(time, name, delays, edges, levels):
    bit = int(name.rsplit("_", 1)[1])
    low_bits = bit < 6
    start = 1.0 if low_bits else 0.0
    wave = np.full_like(time, start)
    if bit == 7:
        return wave * SUPPLY
    first_delay, second_delay = delays.get(name, (BASE_DELAY, BASE_DELAY))
    first_edge, second_edge = edges.get(name, (BASE_EDGE, BASE_EDGE))
    down = ramp(time, FIRST + first_delay, first_edge, not low_bits)
    up = ramp(time, SECOND + second_delay, second_edge, low_bits)
    wave = np.where(time < 0.5 * (FIRST + SECOND + first_delay), down, up)
    high, low = levels.get(name, (1.0, 0.0))
    return (low + (high - low) * wave) * SUPPLY


def write_record(folder, delays=None, edges=None, levels=None, glitch=None, end=END):
    time = np.arange(0.0, end + STEP / 2, STEP)
    columns = [time]
    for name in GATES:
        wave = gate_wave(time, name, delays or {}, edges or {}, levels or {})
        if name == glitch:
            # a held bit that crosses half the supply 1.2 to 1.5 ns after the first step
            wave = np.where((time > FIRST + 1.2e-9) & (time < FIRST + 1.5e-9), SUPPLY, wave)
        columns.append(wave)
    np.savetxt(folder / "drivers_wave.txt", np.column_stack(columns), fmt="%.9e",
               header=" ".join(["time"] + GATES), comments="")
    (folder / "drivers_timing.txt").write_text(
        f"supply = {SUPPLY:e}\nfirst_step = {FIRST:e}\nsecond_step = {SECOND:e}\nrecord_end = {END:e}\n")
    return folder


def run_folder(folder):
    return postscript.run(SCRIPT, str(folder))


def figures_of(folder):
    result, figures = run_folder(folder)
    assert result.returncode == 0, result.stderr
    return figures


# KNOWN ANSWERS

def test_equal_gates(tmp_path):
    figures = figures_of(write_record(tmp_path))
    assert figures["skew_ns"] == pytest.approx(0.0, abs=0.002)
    assert figures["gate_edge_ns"] == pytest.approx(0.2, abs=0.002)
    assert figures["gate_swing_pct"] == pytest.approx(100.0, abs=0.01)


def test_late_bit(tmp_path):
    # trim1 bit 6 crosses 0.25 ns after the others on the first step
    delays = {"trim1_6": (BASE_DELAY + 0.25e-9, BASE_DELAY)}
    figures = figures_of(write_record(tmp_path, delays=delays))
    assert figures["skew_ns"] == pytest.approx(0.25, abs=0.002)


def test_early_bit(tmp_path):
    # an early bit counts as a late one does
    delays = {"trim1_0": (BASE_DELAY - 0.15e-9, BASE_DELAY)}
    figures = figures_of(write_record(tmp_path, delays=delays))
    assert figures["skew_ns"] == pytest.approx(0.15, abs=0.002)


def test_slow_edge(tmp_path):
    edges = {"trim2_3": (BASE_EDGE, 0.7e-9)}
    figures = figures_of(write_record(tmp_path, edges=edges))
    assert figures["gate_edge_ns"] == pytest.approx(0.7, abs=0.002)


def test_short_swing(tmp_path):
    # bit 4 of trim2 stops at 1.7 V when on and 0.05 V when off
    levels = {"trim2_4": (1.7 / SUPPLY, 0.05 / SUPPLY)}
    figures = figures_of(write_record(tmp_path, levels=levels))
    assert figures["gate_swing_pct"] == pytest.approx(100 * 1.65 / 1.8, abs=0.01)


def test_glitch_on_held_bit(tmp_path):
    # trim2 bit 7 holds low but crosses half the supply 1.2 and 1.5 ns after the
    # step, while the others cross at 0.8 ns
    figures = figures_of(write_record(tmp_path, glitch="trim2_7"))
    assert figures["skew_ns"] == pytest.approx(0.7, abs=0.002)


# WORST OF UNEQUAL VALUES, IN BOTH ORDERS

@pytest.mark.parametrize("late, answer", [
    ({"trim1_2": (BASE_DELAY + 0.3e-9, BASE_DELAY), "trim2_2": (BASE_DELAY + 0.1e-9, BASE_DELAY)}, 0.3),
    ({"trim1_2": (BASE_DELAY + 0.1e-9, BASE_DELAY), "trim2_2": (BASE_DELAY + 0.3e-9, BASE_DELAY)}, 0.3),
    ({"trim1_5": (BASE_DELAY + 0.2e-9, BASE_DELAY + 0.05e-9)}, 0.2),
    ({"trim1_5": (BASE_DELAY + 0.05e-9, BASE_DELAY + 0.2e-9)}, 0.2),
])
def test_worse_bank_and_step(tmp_path, late, answer):
    figures = figures_of(write_record(tmp_path, delays=late))
    assert figures["skew_ns"] == pytest.approx(answer, abs=0.002)


@pytest.mark.parametrize("edges", [
    {"trim1_6": (0.5e-9, BASE_EDGE), "trim2_0": (BASE_EDGE, 0.3e-9)},
    {"trim1_6": (0.3e-9, BASE_EDGE), "trim2_0": (BASE_EDGE, 0.5e-9)},
])
def test_worse_edge(tmp_path, edges):
    figures = figures_of(write_record(tmp_path, edges=edges))
    assert figures["gate_edge_ns"] == pytest.approx(0.5, abs=0.002)


@pytest.mark.parametrize("levels", [
    {"trim1_1": (0.95, 0.0), "trim2_5": (0.98, 0.0)},
    {"trim1_1": (0.98, 0.0), "trim2_5": (0.95, 0.0)},
])
def test_worse_swing(tmp_path, levels):
    figures = figures_of(write_record(tmp_path, levels=levels))
    assert figures["gate_swing_pct"] == pytest.approx(95.0, abs=0.01)


# BROKEN INPUT

def test_stuck_bit(tmp_path):
    write_record(tmp_path)
    data = np.loadtxt(tmp_path / "drivers_wave.txt", skiprows=1)
    data[:, 1 + GATES.index("trim1_3")] = SUPPLY
    np.savetxt(tmp_path / "drivers_wave.txt", data, header=" ".join(["time"] + GATES), comments="")
    result, figures = run_folder(tmp_path)
    assert_rejected(result, figures)
    assert "trim1_3 is at" in result.stderr


def test_missing_wave(tmp_path):
    write_record(tmp_path)
    os.remove(tmp_path / "drivers_wave.txt")
    result, figures = run_folder(tmp_path)
    assert_rejected(result, figures)
    assert "not found" in result.stderr


def test_missing_column(tmp_path):
    write_record(tmp_path)
    data = np.loadtxt(tmp_path / "drivers_wave.txt", skiprows=1)
    names = ["time"] + GATES
    drop = names.index("trim2_6")
    np.savetxt(tmp_path / "drivers_wave.txt", np.delete(data, drop, axis=1),
               header=" ".join(names[:drop] + names[drop + 1:]), comments="")
    result, figures = run_folder(tmp_path)
    assert_rejected(result, figures)
    assert "no column for trim2_6" in result.stderr


def test_missing_timing_value(tmp_path):
    write_record(tmp_path)
    (tmp_path / "drivers_timing.txt").write_text(f"supply = 1.8\nfirst_step = {FIRST:e}\nrecord_end = {END:e}\n")
    result, figures = run_folder(tmp_path)
    assert_rejected(result, figures)
    assert "no second_step" in result.stderr


@pytest.mark.parametrize("name, message", [
    ("drivers_wave.txt", "garbled table"),
    ("drivers_timing.txt", "garbled line"),
])
def test_garbled(tmp_path, name, message):
    write_record(tmp_path)
    shutil.copy(CASES / "drivers_garbled" / name, tmp_path / name)
    result, figures = run_folder(tmp_path)
    assert_rejected(result, figures)
    assert message in result.stderr


def test_not_finite(tmp_path):
    write_record(tmp_path)
    data = np.loadtxt(tmp_path / "drivers_wave.txt", skiprows=1)
    data[4000, 3] = np.nan
    np.savetxt(tmp_path / "drivers_wave.txt", data, header=" ".join(["time"] + GATES), comments="")
    result, figures = run_folder(tmp_path)
    assert_rejected(result, figures)
    assert "not finite" in result.stderr


def test_stopped_early(tmp_path):
    write_record(tmp_path, end=7e-9)
    result, figures = run_folder(tmp_path)
    assert_rejected(result, figures)
    assert "not to" in result.stderr


def test_no_folder():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result, figures = postscript.run(SCRIPT, env=env)
    assert_rejected(result, figures)
