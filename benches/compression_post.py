#!/usr/bin/env python3
import os
import sys

import numpy as np

from recovery_post import TONE_HZ, fail, read_values, read_wave

SETTLE_S = 20e-9           # each level is read after this much of its step
COMPRESSION_DB = 1.0


# AMPLITUDE
# of the 500 MHz tone over [start, stop), by quadrature demodulation
def amplitude(time, signal, start, stop):
    inside = (time >= start) & (time < stop)
    if inside.sum() < 20:
        fail(f"fewer than 20 points between {start:g} and {stop:g} s")
    phase = 2 * np.pi * TONE_HZ * time[inside]
    values = signal[inside]
    return 2 * np.hypot(np.mean(values * np.cos(phase)), np.mean(values * np.sin(phase)))


# COMPRESSION
# The tank level where the tank-to-load gain first falls 1 dB under the first
# step's, interpolated in dB against the logarithm of the level.
def compression(tank_levels, gains_db):
    drop = gains_db - gains_db[0]
    for index in range(1, len(drop)):
        if drop[index] <= -COMPRESSION_DB:
            low, high = np.log(tank_levels[index - 1]), np.log(tank_levels[index])
            share = (-COMPRESSION_DB - drop[index - 1]) / (drop[index] - drop[index - 1])
            return float(np.exp(low + share * (high - low)))
    fail(f"the gain never falls {COMPRESSION_DB:g} dB over the steps (least {drop.min():.3f} dB)")


def measure(folder):
    step_time, step_count = read_values(os.path.join(folder, "compression_steps.txt"), ("step_time", "step_count"))
    if step_count != round(step_count) or step_count < 3 or step_time <= SETTLE_S:
        fail(f"{int(step_count) if step_count == round(step_count) else step_count} steps of {step_time:g} s")
    time, tank, load = read_wave(os.path.join(folder, "compression_wave.txt"))
    if time[-1] < step_time * step_count * 0.999:
        fail("the record ends before the last step")

    tank_levels = []
    gains_db = []
    for index in range(int(step_count)):
        start, stop = index * step_time + SETTLE_S, (index + 1) * step_time
        tank_level = amplitude(time, tank, start, stop)
        load_level = amplitude(time, load, start, stop)
        if tank_level <= 0 or load_level <= 0:
            fail(f"no tone in step {index}")
        tank_levels.append(tank_level)
        gains_db.append(20 * np.log10(load_level / tank_level))
    tank_levels = np.array(tank_levels)
    gains_db = np.array(gains_db)
    if (np.diff(tank_levels) <= 0).any():
        fail("the tank level does not rise from step to step")
    return gains_db[0], compression(tank_levels, gains_db)


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR is not set and no folder was given")
    gain, point = measure(folder)
    print(f"small_signal_gain_db = {gain:.4f}")
    print(f"compression_tank_mv = {point * 1e3:.4f}")


if __name__ == "__main__":
    main()
