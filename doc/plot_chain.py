#!/usr/bin/env python3
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

if len(sys.argv) != 3:
    sys.exit("usage: plot_chain.py chain_wave.txt out.png")

try:
    data = np.loadtxt(sys.argv[1])
except (OSError, ValueError) as error:
    sys.exit(f"Error: {sys.argv[1]}: {error}")
if data.ndim != 2 or data.shape[1] != 4 or not np.isfinite(data).all():
    sys.exit(f"Error: {sys.argv[1]} is not the chain bench's tank and load columns")

time_ns = data[:, 0] * 1e9
tank_mv = data[:, 1] * 1e3
load_mv = data[:, 3] * 1e3

figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
axis.plot(time_ns, load_mv, linewidth=0.6, label="50 ohm loads, differential")
axis.plot(time_ns, tank_mv, linewidth=0.6, label="tank, differential")
axis.set_xlim(250, 700)
axis.set_xlabel("time (ns)")
axis.set_ylabel("voltage (mV)")
axis.set_title("Damped 500 MHz tone, extracted core, tt", fontsize=10)
axis.legend(loc="upper right", fontsize=8)
axis.grid(alpha=0.3)
figure.tight_layout()
figure.savefig(sys.argv[2])
