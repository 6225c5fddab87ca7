"""Writes the model bench's test logs in this folder: python3 tests/cases/model_cases.py."""
import cmath
import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
NOTE = "Note: written by tests/cases/model_cases.py"
OMEGA = 2 * math.pi * 500e6


def log(name, lines):
    head = ["", NOTE, "Circuit: FARNA model bench", "",
            "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", ""]
    (HERE / name).write_text("\n".join(head + lines) + "\n")


def figure(name, value):
    return f"{name} = {value:.12e}"


def sweep(name, emf, gains, probes, count=None, extra=None, trailer=None):
    lines = []
    for i, (emf_db, gain_db) in enumerate(zip(emf, gains)):
        frequency = 450e6 + 5e6 * i
        lines.append(f"point {frequency:.0f} {emf_db:.6f} {gain_db:.6f}")
        if round(frequency / 1e6) in probes:
            lines.append("probe {:.0f} {:.6f} {:.6f} {:.6f}".format(frequency, *probes[round(frequency / 1e6)]))
    if extra:
        lines.insert(3, extra)
    lines.append(f"points {len(gains) if count is None else count}")
    if trailer:
        lines.append(trailer)
    (HERE / name).write_text("\n".join([NOTE] + lines) + "\n")


# FOLLOWERS
# 4 MHz high pass, unloaded gain 0.9, 40 ohm output resistance
buffer = [f"follower_hp_1meg = {1 / math.sqrt(1 + 4.0 ** 2):.9e}",
          f"follower_hp_50meg = {1 / math.sqrt(1 + (4e6 / 50e6) ** 2):.9e}",
          f"follower_50ohm = {0.9 * 50 / 90:.9e}", f"follower_100ohm = {0.9 * 100 / 140:.9e}"]
log("model_buffer.log", buffer)
log("model_buffer_heavy_load.log", buffer[:2] + ["follower_50ohm = 5.000000000e-01",
                                                 "follower_100ohm = 1.100000000e+00"])

# CORE IN THE CHANNEL, TANK AND SWITCHES
# coupling 0.9 with a 2 MHz high pass, core gain 20 with a 1 GHz pole; the receiver
# is 15 pF with 1 mS at the reset code 46, 11 pF with 0.9 mS at code 0, and bit k
# adds 0.1 pF 2^k and 0.01 mS 2^k
core = [figure("coupling_1meg", 0.9 / math.sqrt(1 + (2e6 / 1e6) ** 2)),
        figure("coupling_50meg", 0.9 / math.sqrt(1 + (2e6 / 50e6) ** 2)),
        figure("core_1meg", 20.0),
        figure("coupling_500meg", 0.9),
        figure("core_50meg", 20 / math.sqrt(1 + (50e6 / 1e9) ** 2)),
        figure("core_500meg", 20 / math.sqrt(1 + (500e6 / 1e9) ** 2))]
tank = [figure("default_code", 46), figure("monitor_ua", 101.5),
        figure("default_f", 15e-12), figure("default_s", 1e-3),
        figure("tank_f", 11e-12), figure("tank_s", 0.9e-3)]
for bit in range(7):
    tank += [figure(f"bit{bit}_f", 0.1e-12 * 2 ** bit), figure(f"bit{bit}_s", 0.01e-3 * 2 ** bit)]
tank += [figure("short_ohm", 5.0), figure("inject_f", 50e-15)]

# NOISE PARAMETERS
# e = 1.3 nV/rtHz and y = -0.4 mS + j omega (-0.3 pF); a source Z reads e |1 + y Z'|
# with Z' the source in parallel with the receiver
E_NV = 1.3
Y = complex(-0.4e-3, OMEGA * -0.3e-12)
RECEIVER = 1 / complex(1e-3, OMEGA * 15e-12)


def reading(source):
    seen = RECEIVER if source is None else source * RECEIVER / (source + RECEIVER)
    return E_NV * abs(1 + Y * seen)


noise = [figure("noise_zero_nv", E_NV),
         figure("noise_four_nv", reading(complex(1.0, OMEGA * 4e-9))),
         figure("noise_ten_nv", reading(complex(1.0, OMEGA * 10e-9))),
         figure("noise_open_nv", reading(None))]
front = core + tank + noise
log("model_front.log", front)
log("model_front_missing.log", [line for line in front if not line.startswith("bit3_f")])
log("model_front_nan.log", [line if not line.startswith("noise_ten_nv") else "noise_ten_nv = nan" for line in front])
log("model_front_twice.log", front + [front[-1]])
log("model_front_error.log", front[:5] + ["Error: no such vector core_500meg"] + front[5:])
log("model_front_rising.log", [line if not line.startswith("core_500meg") else figure("core_500meg", 21.0)
                               for line in front])
log("model_front_no_noise.log", [line if not line.startswith("noise_zero_nv") else figure("noise_zero_nv", 0.0)
                                 for line in front])
log("model_front_no_short.log", [line if not line.startswith("short_ohm") else figure("short_ohm", -1.0)
                                 for line in front])

# CHAIN
# transistors: tank to load 15.9, 15.4 and 14.9 dB, EMF to load 27, 29 and 27 dB,
# noise 1.35, 1.25 and 1.20 nV/rtHz, leak 3.0, 2.0 and 1.0 dB, 1.30 nV/rtHz shorted
chain = [figure("chain_gain450_db", 15.9), figure("chain_emf450_db", 27.0), figure("chain_noise450_nv", 1.35),
         figure("chain_gain500_db", 15.4), figure("chain_emf500_db", 29.0), figure("chain_noise500_nv", 1.25),
         figure("chain_gain550_db", 14.9), figure("chain_emf550_db", 27.0), figure("chain_noise550_nv", 1.20),
         figure("chain_leak450_db", 3.0), figure("chain_leak500_db", 2.0), figure("chain_leak550_db", 1.0),
         figure("chain_shorted_nv", 1.30)]
log("model_chain.log", chain)
log("model_chain_garbled.log", chain[:-1] + ["chain_shorted_nv = 1.3nV"])

# MODEL SWEEPS
# tank-to-load falls 0.05 dB a point from 15.9 dB, EMF to load peaks at 500 MHz
base = [15.9 - 0.05 * i for i in range(21)]
emf = [29.0 - 0.02 * (i - 10) ** 2 for i in range(21)]
probes = {450: (1.35, 3.0, 1.30), 500: (1.25, 2.0, 1.30), 550: (1.20, 1.0, 1.30)}
sweep("model_sweep_below.log", [e - 0.3 for e in emf], [g - 0.3 for g in base], probes)
sweep("model_sweep_above.log", emf, [g + 0.2 for g in base], probes)
sweep("model_sweep_dip.log", emf, [g - (1.0 if i == 7 else 0.0) for i, g in enumerate(base)], probes)
# noise 10% high at 450 MHz and 10% low at 550, and the shorted noise 20% high
sweep("model_sweep_noise.log", emf, base, {450: (1.485, 3.0, 1.56), 500: (1.25, 2.0, 1.56), 550: (1.08, 1.0, 1.56)})
# a leak 0.4 dB off at 450 MHz and 0.1 dB at 550, then the same the other way round
sweep("model_sweep_leak_low.log", emf, base, {450: (1.35, 3.4, 1.30), 500: (1.25, 2.0, 1.30), 550: (1.20, 1.1, 1.30)})
sweep("model_sweep_leak_high.log", emf, base, {450: (1.35, 3.1, 1.30), 500: (1.25, 2.0, 1.30), 550: (1.20, 1.4, 1.30)})
sweep("model_sweep_short.log", emf[:20], base[:20], probes)
sweep("model_sweep_count.log", emf, base, probes, count=22)
sweep("model_sweep_garbled.log", emf, base, probes, extra="point 465000000 nan 15.0")
sweep("model_sweep_no_probe.log", emf, base, {450: probes[450], 500: probes[500]})
sweep("model_sweep_garbled_probe.log", emf, base, probes, extra="probe 465000000 1.2 inf 1.3")

# CHANNEL 2
# Eight bits and no monitor line: 20 pF with 1 mS at the reset code 79, 12 pF with
# 0.8 mS at code 0, bit k adds 0.1 pF 2^k and 0.01 mS 2^k; the core and noise as channel 1's
tank2 = [figure("default_code", 79), figure("default_f", 20e-12), figure("default_s", 1e-3),
         figure("tank_f", 12e-12), figure("tank_s", 0.8e-3)]
for bit in range(8):
    tank2 += [figure(f"bit{bit}_f", 0.1e-12 * 2 ** bit), figure(f"bit{bit}_s", 0.01e-3 * 2 ** bit)]
tank2 += [figure("short_ohm", 5.0), figure("inject_f", 50e-15)]
RECEIVER = 1 / complex(1e-3, OMEGA * 20e-12)
noise2 = [figure("noise_zero_nv", E_NV),
          figure("noise_four_nv", reading(complex(1.0, OMEGA * 4e-9))),
          figure("noise_ten_nv", reading(complex(1.0, OMEGA * 10e-9))),
          figure("noise_open_nv", reading(None))]
front2 = core + tank2 + noise2
log("model_front2.log", front2)
log("model_front2_no_bit7.log", [line for line in front2 if not line.startswith("bit7_")])
log("model_front2_nan.log", [line if not line.startswith("bit7_f") else "bit7_f = nan" for line in front2])

# transistors: pad to load 15.8, 15.3 and 14.8 dB, EMF to load 33, 35 and 33 dB,
# noise 1.40, 1.20 and 1.15 nV/rtHz; no NOISE mode figures
chain2 = [figure("chain_gain450_db", 15.8), figure("chain_emf450_db", 33.0), figure("chain_noise450_nv", 1.40),
          figure("chain_gain500_db", 15.3), figure("chain_emf500_db", 35.0), figure("chain_noise500_nv", 1.20),
          figure("chain_gain550_db", 14.8), figure("chain_emf550_db", 33.0), figure("chain_noise550_nv", 1.15)]
log("model_chain2.log", chain2)
log("model_chain2_garbled.log", chain2[:-1] + ["chain_noise550_nv = 1.15nV"])

# model: tank to load 0.2 dB under the chain, EMF to load 0.4 dB over at 450 MHz and
# 0.1 dB under at 550, noise 5% high at 450 MHz and 5% low at 550; channel 2 off
# reads 0 V beside 0.29 V on channel 1
base2 = [15.8 - 0.05 * i - 0.2 for i in range(21)]
emf2 = [35.0 - 0.02 * (i - 10) ** 2 + (0.4 if i == 0 else -0.1 if i == 20 else 0.0) for i in range(21)]
probes2 = {450: (1.47, 5.0, 1.3), 500: (1.20, 4.0, 1.3), 550: (1.0925, 3.0, 1.3)}
sweep("model_sweep2.log", emf2, base2, probes2, trailer="off 0.000000e+00 2.900000e-01")
# the same the other way round: EMF 0.1 dB under at 450 MHz and 0.4 over at 550,
# noise 5% low at 450 MHz and 5% high at 550, and 1 mV left on channel 2 while off
emf2_swapped = [35.0 - 0.02 * (i - 10) ** 2 + (-0.1 if i == 0 else 0.4 if i == 20 else 0.0) for i in range(21)]
sweep("model_sweep2_swapped.log", emf2_swapped, base2, {450: (1.33, 5.0, 1.3), 500: (1.20, 4.0, 1.3),
                                                        550: (1.2075, 3.0, 1.3)},
      trailer="off 1.000000e-03 2.900000e-01")
sweep("model_sweep2_no_off.log", emf2, base2, probes2)
sweep("model_sweep2_garbled_off.log", emf2, base2, probes2, trailer="off nan 2.900000e-01")
sweep("model_sweep2_short_off.log", emf2, base2, probes2, trailer="off 0.000000e+00")
sweep("model_sweep2_twice_off.log", emf2, base2, probes2,
      trailer="off 0.000000e+00 2.900000e-01\noff 0.000000e+00 2.900000e-01")
sweep("model_sweep2_dead_off.log", emf2, base2, probes2, trailer="off 0.000000e+00 0.000000e+00")
