import os
import shutil

import numpy as np
import pytest

import postscript

ROOT = postscript.ROOT
SCRIPT = ROOT / "benches" / "recovery_post.py"
CASES = postscript.CASES
assert_rejected = postscript.assert_rejected

STEP = 50e-12
TONE = 500e6
BURST_START = 200e-9
BURST_END = 700e-9


# SYNTHETIC RECORDS
# The probe's amplitude at the loads is 10 mV before the burst; gain(t) scales it.
def write_record(folder, gain, length=1.5e-6, burst_peak=0.95):
    time = np.arange(0.0, length, STEP)
    load = 0.01 * gain(time) * np.sin(2 * np.pi * TONE * time)
    tank = np.where((time >= BURST_START) & (time <= BURST_END),
                    burst_peak * np.sin(2 * np.pi * TONE * time), 1e-3 * np.sin(2 * np.pi * TONE * time))
    np.savetxt(folder / "recovery_wave.txt", np.column_stack((time, tank, load)), fmt="%.9e")
    (folder / "recovery_timing.txt").write_text(
        f"burst_start = {BURST_START:e}\nburst_end = {BURST_END:e}\nrecord_end = {length - STEP:e}\n")
    return folder


def run_folder(folder):
    return postscript.run(SCRIPT, str(folder))


def step_gain(low, until):
    return lambda time: np.where((time >= BURST_START) & (time < until), low, 1.0)


# KNOWN ANSWERS

def test_step_recovery(tmp_path):
    # half the gain until 300 ns after the burst, then all of it
    result, figures = run_folder(write_record(tmp_path, step_gain(0.5, BURST_END + 300e-9)))
    assert result.returncode == 0, result.stderr
    # a 20 ns window that starts 4.4 ns early still reads within 1 dB
    assert figures["recovery_1db_us"] == pytest.approx(0.2956, abs=0.002)
    assert figures["recovery_02db_us"] == pytest.approx(0.2991, abs=0.002)
    assert figures["tank_burst_peak_v"] == pytest.approx(0.95, abs=0.002)


def test_exponential_recovery(tmp_path):
    # gain 1 - 0.5 exp(-t / 100 ns) after the burst: 1 dB at 100 ns ln(0.5 / 0.109) less
    # about half a window, 0.2 dB at 100 ns ln(0.5 / 0.0228) less the same
    tau = 100e-9

    def gain(time):
        return np.where(time < BURST_START, 1.0,
                        np.where(time < BURST_END, 0.5, 1.0 - 0.5 * np.exp(-(time - BURST_END) / tau)))

    result, figures = run_folder(write_record(tmp_path, gain, length=1.4e-6))
    assert result.returncode == 0, result.stderr
    assert figures["recovery_1db_us"] == pytest.approx(0.1523 - 0.0095, abs=0.003)
    assert figures["recovery_02db_us"] == pytest.approx(0.3088 - 0.0099, abs=0.003)


def test_no_loss(tmp_path):
    result, figures = run_folder(write_record(tmp_path, lambda time: np.ones_like(time)))
    assert result.returncode == 0, result.stderr
    assert figures["recovery_1db_us"] == 0
    assert figures["recovery_02db_us"] == 0


# LAST EXCURSION, IN BOTH ORDERS
# a deep early dip and a shallow late one, then the reverse: the later dip past
# each limit sets that limit's time

def dips(first, second):
    def gain(time):
        value = np.where((time >= BURST_START) & (time < BURST_END), 0.1, 1.0)
        value = np.where((time >= BURST_END + 100e-9) & (time < BURST_END + 150e-9), first, value)
        return np.where((time >= BURST_END + 300e-9) & (time < BURST_END + 350e-9), second, value)
    return gain


def test_deep_then_shallow(tmp_path):
    result, figures = run_folder(write_record(tmp_path, dips(0.5, 0.95)))
    assert result.returncode == 0, result.stderr
    # 0.95 is 0.45 dB down: past 0.2 dB, within 1 dB
    assert figures["recovery_1db_us"] == pytest.approx(0.1456, abs=0.002)
    assert figures["recovery_02db_us"] == pytest.approx(0.3460, abs=0.005)


def test_shallow_then_deep(tmp_path):
    result, figures = run_folder(write_record(tmp_path, dips(0.95, 0.5)))
    assert result.returncode == 0, result.stderr
    assert figures["recovery_1db_us"] == pytest.approx(0.3456, abs=0.002)
    assert figures["recovery_02db_us"] == pytest.approx(0.3491, abs=0.002)


def test_gain_above_steady(tmp_path):
    # a gain 2 dB high after the burst counts as much as one 2 dB low
    result, figures = run_folder(write_record(tmp_path, step_gain(1.259, BURST_END + 300e-9)))
    assert result.returncode == 0, result.stderr
    assert figures["recovery_1db_us"] == pytest.approx(0.29, abs=0.01)


# BROKEN INPUT

def test_not_recovered(tmp_path):
    result, figures = run_folder(write_record(tmp_path, step_gain(0.5, 10.0)))
    assert_rejected(result, figures)
    assert "still more than" in result.stderr


def test_missing_wave(tmp_path):
    write_record(tmp_path, step_gain(0.5, BURST_END + 300e-9))
    os.remove(tmp_path / "recovery_wave.txt")
    result, figures = run_folder(tmp_path)
    assert_rejected(result, figures)
    assert "not found" in result.stderr


def test_missing_timing(tmp_path):
    write_record(tmp_path, step_gain(0.5, BURST_END + 300e-9))
    (tmp_path / "recovery_timing.txt").write_text(f"burst_start = {BURST_START:e}\nrecord_end = 1.4e-6\n")
    result, figures = run_folder(tmp_path)
    assert_rejected(result, figures)
    assert "no burst_end" in result.stderr


@pytest.mark.parametrize("name, message", [
    ("recovery_wave.txt", "garbled table"),
    ("recovery_timing.txt", "garbled line"),
])
def test_garbled(tmp_path, name, message):
    write_record(tmp_path, step_gain(0.5, BURST_END + 300e-9))
    shutil.copy(CASES / "recovery_garbled" / name, tmp_path / name)
    result, figures = run_folder(tmp_path)
    assert_rejected(result, figures)
    assert message in result.stderr


def test_uneven_grid(tmp_path):
    write_record(tmp_path, step_gain(0.5, BURST_END + 300e-9))
    data = np.loadtxt(tmp_path / "recovery_wave.txt")
    data = np.delete(data, 5000, axis=0)
    np.savetxt(tmp_path / "recovery_wave.txt", data)
    result, figures = run_folder(tmp_path)
    assert_rejected(result, figures)
    assert "uniform" in result.stderr


def test_no_folder():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result, figures = postscript.run(SCRIPT, env=env)
    assert_rejected(result, figures)


def test_stopped_early(tmp_path):
    # the deck asked for 2 us and the record stops at 1.5 us
    write_record(tmp_path, step_gain(0.5, BURST_END + 300e-9))
    (tmp_path / "recovery_timing.txt").write_text(
        f"burst_start = {BURST_START:e}\nburst_end = {BURST_END:e}\nrecord_end = 2e-6\n")
    result, figures = run_folder(tmp_path)
    assert_rejected(result, figures)
    assert "before its end" in result.stderr
