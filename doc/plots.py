#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ss_hot_low", "ff_hot_high", "ss_cold_low", "ff_cold_high"]
NOISE_RUNS = [("tt", "tt, 27 C"), ("tt_temp_105", "tt, 105 C"), ("ss_hot_temp_105", "ss_hot, 105 C"),
              ("ff_cold_temp_105", "ff_cold, 105 C")]


def fail(message):
    sys.exit(f"Error: {message}")


def columns(path, count):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        fail(f"{path}: {error}")
    if data.shape[1] != count or data.shape[0] < 2 or not np.isfinite(data).all():
        fail(f"{path}: expected {count} finite columns")
    return data


def finish(figure, axis, title, path, limit, ylabel, xlabel="frequency (MHz)"):
    if limit is not None:
        axis.axvspan(450, 550, color="0.9")
        axis.axhline(limit, color="k", linewidth=0.8, linestyle="--")
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def gain(run, path):
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    for corner in CORNERS:
        data = columns(run / "spec" / "ac" / corner / "ac_gain.txt", 2)
        axis.plot(data[:, 0] / 1e6, data[:, 1], linewidth=1, label=corner)
    finish(figure, axis, "Gain, extracted core, ac bench", path, 12, "tank to loads (dB)")


def noise(run, path):
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    for folder, label in NOISE_RUNS:
        gains = columns(run / "spec" / "noise" / folder / "noise_gain.txt", 2)
        output = columns(run / "spec" / "noise" / folder / "noise_output.txt", 2)
        if gains.shape != output.shape or not np.allclose(gains[:, 0], output[:, 0]):
            fail(f"{folder}: the gain and noise sweeps differ in frequency")
        axis.plot(gains[:, 0] / 1e6, output[:, 1] / gains[:, 1] * 1e9, linewidth=1, label=label)
    finish(figure, axis, "Noise at the tank node, coil excluded, extracted core", path, 2.3, "input-referred (nV/rtHz)")


def s22(run, path):
    import skrf

    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    for corner in CORNERS:
        file = run / "spec" / "s22" / corner / "s22.s2p"
        try:
            network = skrf.Network(str(file))
        except Exception as error:
            fail(f"{file}: {error}")
        network.renormalize(50)
        worst = np.maximum(network.s_db[:, 0, 0], network.s_db[:, 1, 1])
        axis.plot(network.f / 1e6, worst, linewidth=1, label=corner)
    finish(figure, axis, "Output match in 50 ohm, extracted core", path, -10, "S22, worse side (dB)")


def table(path, names):
    try:
        with open(path) as handle:
            header = handle.readline().split()
    except OSError as error:
        fail(f"{path}: {error}")
    if header != names:
        fail(f"{path}: header {header}, expected {names}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        fail(f"{path}: {error}")
    if data.shape[1] != len(names) or data.shape[0] < 2 or not np.isfinite(data).all():
        fail(f"{path}: expected {len(names)} finite columns")
    return data


def trim_resonance(run, path):
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    for corner in CORNERS:
        data = table(run / "spec" / "trim" / corner / "trim" / "trim_resonance.txt", ["code", "resonance_hz"])
        axis.plot(data[:, 0], data[:, 1] / 1e6, linewidth=1, label=corner)
    axis.axhspan(445, 555, color="0.9")
    finish(figure, axis, "Resonance against code, extracted core, trim bench", path, None, "tank resonance (MHz)",
           "trim code")


def trim_noise(run, path):
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    for corner in CORNERS:
        data = table(run / "spec" / "trim" / corner / "trim" / "trim_noise_figure.txt",
                     ["target_hz", "code", "resonance_hz", "nf_db"])
        axis.plot(data[:, 0] / 1e6, data[:, 3], marker=".", linewidth=1, label=corner)
    axis.axhline(3.5, color="k", linewidth=0.8, linestyle=":")
    axis.set_xlim(440, 560)
    finish(figure, axis, "Noise figure from the EMF at the trimmed code, extracted core", path, 4.5,
           "noise figure, coil included (dB)")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", required=True, type=Path, help="build/signoff/farna of a signoff run")
    parser.add_argument("--output", required=True, type=Path)
    arguments = parser.parse_args()
    if not (arguments.run / "report.json").is_file():
        fail(f"{arguments.run}: no report.json")
    gain(arguments.run, arguments.output / "gain_corners.png")
    noise(arguments.run, arguments.output / "irn.png")
    s22(arguments.run, arguments.output / "s22.png")
    trim_resonance(arguments.run, arguments.output / "trim_resonance.png")
    trim_noise(arguments.run, arguments.output / "trim_nf.png")


if __name__ == "__main__":
    main()
