"""Writes the model bench's test logs in this folder: python3 tests/cases/model_cases.py."""
import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
NOTE = "Note: written by tests/cases/model_cases.py"


def log(name, lines):
    head = ["", NOTE, "Circuit: FARNA model bench", "",
            "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", ""]
    (HERE / name).write_text("\n".join(head + lines) + "\n")


def sweep(name, gains, count=None, extra=None):
    lines = [f"point {450e6 + 5e6 * i:.0f} {gain:.6f}" for i, gain in enumerate(gains)]
    if extra:
        lines.insert(3, extra)
    lines.append(f"points {len(gains) if count is None else count}")
    (HERE / name).write_text("\n".join([NOTE] + lines) + "\n")


# CORE
# coupling 0.9 with a 2 MHz high pass, core gain 20 with a 1 GHz pole
coupling_1meg = 0.9 / math.sqrt(1 + (2e6 / 1e6) ** 2)
coupling_50meg = 0.9 / math.sqrt(1 + (2e6 / 50e6) ** 2)
core_50meg = 20 / math.sqrt(1 + (50e6 / 1e9) ** 2)
core_500meg = 20 / math.sqrt(1 + (500e6 / 1e9) ** 2)
core = [f"coupling_1meg = {coupling_1meg:.9e}", f"coupling_50meg = {coupling_50meg:.9e}",
        f"core_50meg = {core_50meg:.9e}", "coupling_500meg = 9.000000000e-01",
        f"core_500meg = {core_500meg:.9e}"]
log("model_core.log", core)
log("model_core_missing.log", core[:-1])
log("model_core_nan.log", core[:-1] + ["core_500meg = nan"])
log("model_core_twice.log", core + [core[-1]])
log("model_core_error.log", core[:2] + ["Error: no such vector core_500meg"] + core[2:])
log("model_core_rising.log", core[:-1] + [f"core_500meg = {core_50meg * 1.01:.9e}"])
log("model_core_flat_coupling.log", [f"coupling_1meg = {coupling_50meg:.9e}"] + core[1:])

# FOLLOWERS
# 4 MHz high pass, unloaded gain 0.9, 40 ohm output resistance
buffer = [f"follower_hp_1meg = {1 / math.sqrt(1 + 4.0 ** 2):.9e}",
          f"follower_hp_50meg = {1 / math.sqrt(1 + (4e6 / 50e6) ** 2):.9e}",
          f"follower_50ohm = {0.9 * 50 / 90:.9e}", f"follower_100ohm = {0.9 * 100 / 140:.9e}"]
log("model_buffer.log", buffer)
log("model_buffer_heavy_load.log", buffer[:2] + ["follower_50ohm = 5.000000000e-01",
                                                 "follower_100ohm = 1.100000000e+00"])

# TANK NODE AND NOISE
log("model_front.log", ["noise_nv = 1.250000000e+00", "short_residual = 4.000000000e-02",
                        "tone_gain = 3.000000000e-03"])

# CHAIN AND SWEEPS
# the model's gain falls from 15.9 dB at 450 MHz to 14.9 dB at 550 MHz, 15.4 dB at 500 MHz
log("model_chain.log", ["chain_gain500_db = 1.540000000e+01"])
log("model_chain_garbled.log", ["chain_gain500_db = 15.4dB"])
base = [15.9 - 0.05 * i for i in range(21)]
sweep("model_sweep_below.log", [gain - 0.3 for gain in base])
sweep("model_sweep_above.log", [gain + 0.2 for gain in base])
sweep("model_sweep_dip.log", [gain - (1.0 if i == 7 else 0.0) for i, gain in enumerate(base)])
sweep("model_sweep_short.log", base[:20])
sweep("model_sweep_count.log", base, count=22)
sweep("model_sweep_garbled.log", base, extra="point 465000000 nan")
