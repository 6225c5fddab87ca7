#!/usr/bin/env python3
import os
import sys

import numpy as np


def fail(message):
    sys.exit(f"Error: {message}")


def read_wrdata(path):
    # wrdata puts each complex vector in three columns: scale, real, imaginary
    if not os.path.isfile(path):
        fail(f"{path} not found")
    if os.path.getsize(path) == 0:
        fail(f"{path} is empty")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        fail(f"cannot read {path}: {error}")
    if table.shape[0] < 2 or table.shape[1] != 6:
        fail(f"{path} needs at least two rows of six columns, frequency, v(cmmid), frequency, i(vtian)")
    if not np.isfinite(table).all():
        fail(f"{path} contains NaN or infinite values")
    frequency = table[:, 0]
    if not np.array_equal(frequency, table[:, 3]) or (frequency <= 0).any() or (np.diff(frequency) <= 0).any():
        fail(f"{path} has no single rising frequency scale")
    return frequency, table[:, 1] + 1j * table[:, 2], table[:, 4] + 1j * table[:, 5]


def main():
    # INPUT
    if len(sys.argv) == 3:
        voltage_path, current_path = sys.argv[1:]
    elif len(sys.argv) == 1 and os.environ.get("SIGNOFF_DIR"):
        voltage_path = os.path.join(os.environ["SIGNOFF_DIR"], "tian_voltage.txt")
        current_path = os.path.join(os.environ["SIGNOFF_DIR"], "tian_current.txt")
    else:
        fail("give the voltage and current files, or set SIGNOFF_DIR")

    frequency, v1, i1 = read_wrdata(voltage_path)
    frequency_current, v2, i2 = read_wrdata(current_path)
    if frequency.shape != frequency_current.shape or not np.allclose(frequency, frequency_current, rtol=1e-6, atol=0):
        fail(f"{voltage_path} and {current_path} have different frequencies")

    # RETURN RATIO
    # The probe has + at cmmid and i(vtian) flowing from cmmid into cmsense.
    # Reversing it changes the sign of v1 and i2 only, and the result is then wrong.
    with np.errstate(divide="ignore", invalid="ignore"):
        loop = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
    if not np.isfinite(loop).all():
        fail("return ratio is not finite at every frequency")
    magnitude_db = 20 * np.log10(np.maximum(np.abs(loop), 1e-30))
    phase_deg = np.degrees(np.unwrap(np.angle(loop)))

    if magnitude_db[0] <= 0:
        fail(f"|T| is {magnitude_db[0]:.2f} dB at {frequency[0]:g} Hz, so there is no loop gain")

    # CROSSINGS
    falling = np.flatnonzero((magnitude_db[:-1] > 0) & (magnitude_db[1:] <= 0))
    if falling.size == 0:
        fail(f"|T| does not fall through 0 dB below {frequency[-1]:g} Hz")
    fraction = magnitude_db[falling] / (magnitude_db[falling] - magnitude_db[falling + 1])
    log_frequency = np.log10(frequency)
    crossover = 10 ** (log_frequency[falling] + fraction * (log_frequency[falling + 1] - log_frequency[falling]))
    margin = 180 + phase_deg[falling] + fraction * (phase_deg[falling + 1] - phase_deg[falling])
    worst = np.argmin(margin)

    # FIGURES
    print(f"pm_deg = {margin[worst]:.3f}")
    print(f"crossover_mhz = {crossover[worst] / 1e6:.4f}")
    print(f"loop_dc_db = {magnitude_db[0]:.3f}")


if __name__ == "__main__":
    main()
