import numpy as np
import pytest

import postscript

SCRIPT = postscript.ROOT / "benches" / "compression_post.py"
CASES = postscript.CASES
assert_rejected = postscript.assert_rejected

STEP = 50e-12
TONE = 500e6
STEP_TIME = 60e-9


# SYNTHETIC RECORDS
# tank levels 5 mV times 1.5 per step; the load follows gain_db(level)
def write_record(folder, gain_db, steps=10, first=5e-3):
    time = np.arange(0.0, STEP_TIME * steps, STEP)
    index = np.minimum(np.floor(time / STEP_TIME), steps - 1)
    level = first * 1.5 ** index
    tank = level * np.sin(2 * np.pi * TONE * time)
    load = 10 ** (gain_db(level) / 20) * level * np.sin(2 * np.pi * TONE * time + 0.3)
    np.savetxt(folder / "compression_wave.txt", np.column_stack((time, tank, load)), fmt="%.9e")
    (folder / "compression_steps.txt").write_text(f"step_time = {STEP_TIME:e}\nstep_count = {steps}\n")
    return folder


def knee(level_at_knee, gain=15.0, slope_db=2.0):
    # flat, then falling slope_db for each doubling past the knee
    return lambda level: gain - slope_db * np.maximum(0.0, np.log2(level / level_at_knee))


# KNOWN ANSWERS

def test_knee_at_step(tmp_path):
    # knee at the fourth step, 16.875 mV: 1 dB down at the square root of 2 above it
    result, figures = postscript.run(SCRIPT, str(write_record(tmp_path, knee(5e-3 * 1.5 ** 3))))
    assert result.returncode == 0, result.stderr
    assert figures["small_signal_gain_db"] == pytest.approx(15.0, abs=1e-3)
    assert figures["compression_tank_mv"] == pytest.approx(16.875 * 2 ** 0.5, rel=1e-3)


def test_expansion_first(tmp_path):
    # 0.5 dB of expansion ahead of the knee does not move the reference off the first step
    def gain_db(level):
        return knee(5e-3 * 1.5 ** 5)(level) + np.where((level > 6e-3) & (level < 30e-3), 0.5, 0.0)

    result, figures = postscript.run(SCRIPT, str(write_record(tmp_path, gain_db)))
    assert result.returncode == 0, result.stderr
    assert figures["compression_tank_mv"] == pytest.approx(5 * 1.5 ** 5 * 2 ** 0.5, rel=1e-3)


def test_first_crossing(tmp_path):
    # a 2 dB dip at the third step, back to flat, then the knee: the dip is the compression
    def gain_db(level):
        return knee(5e-3 * 1.5 ** 7)(level) - np.where(np.isclose(level, 5e-3 * 1.5 ** 2), 2.0, 0.0)

    result, figures = postscript.run(SCRIPT, str(write_record(tmp_path, gain_db)))
    assert result.returncode == 0, result.stderr
    # halfway in dB between the second and third step levels
    assert figures["compression_tank_mv"] == pytest.approx(5 * 1.5 ** 1.5, rel=1e-3)


# BROKEN INPUT

def test_never_compressed(tmp_path):
    result, figures = postscript.run(SCRIPT, str(write_record(tmp_path, knee(1.0))))
    assert_rejected(result, figures)
    assert "never falls" in result.stderr


def test_missing_steps(tmp_path):
    write_record(tmp_path, knee(20e-3))
    (tmp_path / "compression_steps.txt").unlink()
    result, figures = postscript.run(SCRIPT, str(tmp_path))
    assert_rejected(result, figures)
    assert "not found" in result.stderr


def test_short_record(tmp_path):
    write_record(tmp_path, knee(20e-3), steps=6)
    (tmp_path / "compression_steps.txt").write_text(f"step_time = {STEP_TIME:e}\nstep_count = 10\n")
    result, figures = postscript.run(SCRIPT, str(tmp_path))
    assert_rejected(result, figures)
    assert "before the last step" in result.stderr


def test_garbled_steps(tmp_path):
    write_record(tmp_path, knee(20e-3))
    (tmp_path / "compression_steps.txt").write_text(f"step_time = {STEP_TIME:e}\nstep_count = ten\n")
    result, figures = postscript.run(SCRIPT, str(tmp_path))
    assert_rejected(result, figures)
    assert "garbled line" in result.stderr
