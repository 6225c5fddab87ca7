#!/usr/bin/env python3
import os
import sys

import numpy as np

from recovery_post import fail, read_values

BANKS = {"trim1": 7, "trim2": 8}
CODES = (63, 64, 63)       # before the first step, between the steps, after the second
SETTLED = 0.1              # share of the supply within which a gate has reached its rail


def read_timing(path):
    supply, first, second, end = read_values(path, ("supply", "first_step", "second_step", "record_end"))
    if supply <= 0:
        fail(f"{path}: supply of {supply:g} V")
    if not 0 < first < second < end:
        fail(f"{path}: the steps and the record's end are out of order")
    return supply, (first, second, end)


def gate_names():
    return [f"{bank}_{bit}" for bank, bits in BANKS.items() for bit in range(bits)]


# a header line of names, then rows of time and one voltage for each gate
def read_wave(path):
    if not os.path.isfile(path):
        fail(f"{path} not found")
    with open(path) as handle:
        header = handle.readline().split()
    if len(header) < 2 or header[0] != "time" or len(set(header)) != len(header):
        fail(f"{path}: garbled header: {' '.join(header)}")
    missing = [name for name in gate_names() if name not in header]
    if missing:
        fail(f"{path}: no column for {', '.join(missing)}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        fail(f"{path}: garbled table: {error}")
    if data.shape[1] != len(header) or data.shape[0] < 10:
        fail(f"{path}: expected rows of {len(header)} values, got {data.shape[0]} rows of {data.shape[1]}")
    if not np.isfinite(data).all():
        fail(f"{path}: values that are not finite")
    time = data[:, 0]
    if (np.diff(time) <= 0).any():
        fail(f"{path}: time does not rise")
    return time, {name: data[:, header.index(name)] for name in gate_names()}


# EDGES
# times at which the wave crosses the level, by linear interpolation, and whether each rises
def crossings(time, wave, level):
    above = wave >= level
    index = np.flatnonzero(above[1:] != above[:-1])
    start, stop = wave[index], wave[index + 1]
    times = time[index] + (level - start) * (time[index + 1] - time[index]) / (stop - start)
    return times, above[index + 1]


def bit_of(code, bit):
    return (code >> bit) & 1


# The 10-90 time of the edge whose last half-supply crossing is at middle.
def edge_time(time, wave, supply, middle, rising):
    low_times, low_rising = crossings(time, wave, 0.1 * supply)
    high_times, high_rising = crossings(time, wave, 0.9 * supply)
    if rising:
        before = low_times[(low_times <= middle) & low_rising]
        after = high_times[(high_times >= middle) & high_rising]
    else:
        before = high_times[(high_times <= middle) & ~high_rising]
        after = low_times[(low_times >= middle) & ~low_rising]
    if len(before) == 0 or len(after) == 0:
        fail(f"an edge at {middle:g} s does not pass both 10% and 90% of the supply")
    return after[0] - before[-1]


def analyse(time, gates, supply, marks):
    first, second, end = marks
    if time[0] > 0 or time[-1] < end * (1 - 1e-6):
        fail(f"the record runs from {time[0]:g} to {time[-1]:g} s, not to {end:g} s")
    points = (first, second, end)

    # LEVELS
    # every gate sits within SETTLED of its rail just before each step and at the end
    swing = np.inf
    for name, wave in gates.items():
        bank, bit = name.rsplit("_", 1)
        levels = [np.interp(point, time, wave) for point in points]
        targets = [supply * bit_of(code, int(bit)) for code in CODES]
        for level, target, point in zip(levels, targets, points):
            if abs(level - target) > SETTLED * supply:
                fail(f"{name} is at {level:.3f} V at {point:g} s, not at {target:.3f} V")
        high = [level for level, target in zip(levels, targets) if target > 0]
        low = [level for level, target in zip(levels, targets) if target == 0]
        if high and low:
            swing = min(swing, (min(high) - max(low)) / supply)
    if not np.isfinite(swing):
        fail("no gate changes level")

    # SKEW AND EDGES
    # Within each bank and window, every half-supply crossing of any gate counts,
    # so a glitch on a bit that should hold also widens the skew.
    skew = 0.0
    edge = 0.0
    windows = ((first, second, CODES[0], CODES[1]), (second, end, CODES[1], CODES[2]))
    for start, stop, before, after in windows:
        for bank in BANKS:
            times = []
            for name, wave in gates.items():
                if not name.startswith(bank + "_"):
                    continue
                window = (time >= start) & (time <= stop)
                found, rising = crossings(time[window], wave[window], 0.5 * supply)
                times.extend(found)
                bit = int(name.rsplit("_", 1)[1])
                if bit_of(before, bit) != bit_of(after, bit):
                    goes_up = bit_of(after, bit) == 1
                    last = found[rising == goes_up]
                    if len(last) == 0:
                        fail(f"{name} does not cross half the supply after the step at {start:g} s")
                    edge = max(edge, edge_time(time[window], wave[window], supply, last[-1], goes_up))
            if times:
                skew = max(skew, max(times) - min(times))
    return {"skew_ns": skew * 1e9, "gate_edge_ns": edge * 1e9, "gate_swing_pct": swing * 100}


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR is not set and no folder was given")
    supply, marks = read_timing(os.path.join(folder, "drivers_timing.txt"))
    time, gates = read_wave(os.path.join(folder, "drivers_wave.txt"))
    for name, value in analyse(time, gates, supply, marks).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
