#!/usr/bin/env python3
import os
import re
import sys

import numpy as np

TONE_HZ = 500e6
WINDOW_S = 20e-9           # ten periods of the probe
STEP_S = 1e-9
REFERENCE_S = (140e-9, 20e-9)   # before the burst: from 140 ns to 20 ns ahead of it
LIMITS_DB = {"1db": 1.0, "02db": 0.2}


def fail(message):
    sys.exit(f"Error: {message}")


# INPUTS
# lines of "name = number" as ngspice prints them; each name asked for exactly once
def read_values(path, names):
    if not os.path.isfile(path):
        fail(f"{path} not found")
    values = {}
    with open(path) as handle:
        for line in handle:
            if not line.strip():
                continue
            match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
            if not match:
                fail(f"{path}: garbled line: {line.strip()}")
            try:
                value = float(match.group(2))
            except ValueError:
                fail(f"{path}: garbled line: {line.strip()}")
            if match.group(1) in values:
                fail(f"{path}: {match.group(1)} given twice")
            values[match.group(1)] = value
    for name in names:
        if name not in values or not np.isfinite(values[name]):
            fail(f"{path}: no {name}")
    return [values[name] for name in names]


def read_timing(path):
    burst_start, burst_end, record_end = read_values(path, ("burst_start", "burst_end", "record_end"))
    if burst_end <= burst_start:
        fail(f"{path}: the burst ends before it starts")
    if record_end <= burst_end:
        fail(f"{path}: the record ends before the burst does")
    return burst_start, burst_end, record_end


# A run that stopped early leaves a short record, which is refused.
def read_run(folder):
    burst_start, burst_end, record_end = read_timing(os.path.join(folder, "recovery_timing.txt"))
    time, tank, load = read_wave(os.path.join(folder, "recovery_wave.txt"))
    if time[-1] < record_end - 2 * (time[1] - time[0]):
        fail(f"the record stops at {time[-1]:g} s, before its end at {record_end:g} s")
    return burst_start, burst_end, time, tank, load


def read_wave(path):
    if not os.path.isfile(path):
        fail(f"{path} not found")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        fail(f"{path}: garbled table: {error}")
    if data.shape[1] != 3 or data.shape[0] < 100:
        fail(f"{path}: expected rows of time, tank and load, got {data.shape[0]} rows of {data.shape[1]}")
    if not np.isfinite(data).all():
        fail(f"{path}: values that are not finite")
    time = data[:, 0]
    steps = np.diff(time)
    if (steps <= 0).any() or np.ptp(steps) > 1e-3 * steps.mean():
        fail(f"{path}: time is not a uniform rising grid")
    return time, data[:, 1], data[:, 2]


# AMPLITUDE
# the probe's amplitude in each window from its start time, by quadrature demodulation
def amplitudes(time, signal):
    step = time[1] - time[0]
    width = int(round(WINDOW_S / step))
    stride = max(1, int(round(STEP_S / step)))
    if width < 10 or width > len(time):
        fail("the record is shorter than one window")
    phase = 2 * np.pi * TONE_HZ * time
    in_phase = np.concatenate(([0.0], np.cumsum(signal * np.cos(phase))))
    quadrature = np.concatenate(([0.0], np.cumsum(signal * np.sin(phase))))
    starts = np.arange(0, len(time) - width + 1, stride)
    i = (in_phase[starts + width] - in_phase[starts]) / width
    q = (quadrature[starts + width] - quadrature[starts]) / width
    return time[starts], 2 * np.hypot(i, q)


# RECOVERY
# Time from the end of the burst to the start of the first window after which
# every window stays within the limit of the steady amplitude.
def recovery_time(starts, amplitude, reference, burst_end, limit_db):
    deviation = np.abs(20 * np.log10(np.maximum(amplitude, 1e-30) / reference))
    after = starts >= burst_end
    if not after.any():
        fail("no window starts after the burst")
    outside = np.flatnonzero(after & (deviation > limit_db))
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(starts) - 1:
        fail(f"the gain is still more than {limit_db:g} dB off at the end of the record")
    return starts[last + 1] - burst_end


def analyse(time, tank, load, burst_start, burst_end):
    starts, amplitude = amplitudes(time, load)
    before = (starts >= burst_start - REFERENCE_S[0]) & (starts + WINDOW_S <= burst_start - REFERENCE_S[1])
    if not before.any():
        fail("no window before the burst to take the steady gain from")
    reference = amplitude[before].mean()
    if not reference > 0:
        fail("no probe tone at the loads before the burst")
    figures = {f"recovery_{name}_us": recovery_time(starts, amplitude, reference, burst_end, limit) * 1e6
               for name, limit in LIMITS_DB.items()}
    during = (time >= burst_start) & (time <= burst_end)
    figures["tank_burst_peak_v"] = float(np.abs(tank[during]).max())
    deviation = 20 * np.log10(np.maximum(amplitude, 1e-30) / reference)
    return figures, starts, deviation


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR is not set and no folder was given")
    burst_start, burst_end, time, tank, load = read_run(folder)
    if time[-1] <= burst_end + WINDOW_S:
        fail("the record ends before one window after the burst")
    figures, starts, deviation = analyse(time, tank, load, burst_start, burst_end)

    # CURVE
    # gain against its steady value, by window start, for the datasheet
    with open(os.path.join(folder, "recovery_curve.txt"), "w") as handle:
        handle.write("window_start_s gain_change_db\n")
        for start, value in zip(starts, deviation):
            handle.write(f"{start:.6e} {value:.4f}\n")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
