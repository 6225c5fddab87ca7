#!/usr/bin/env python3
import argparse
import re
import sys

import numpy as np

BAND_LOW = 450e6
BAND_HIGH = 550e6
GUARD_HZ = 2e6                  # bins this close to the line are not noise
HEADER = re.compile(r"^#\s+sample_s\s+(\S+)\s+tone_hz\s+(\S+)\s+amplitude\s+(\S+)\s+decay_s\s+(\S+)"
                    r"\s+noise_nv\s+(\S+)\s+gain\s+(\S+)\s*$")


def fail(message):
    sys.exit(f"Error: {message}")


def read_record(path):
    try:
        with open(path) as handle:
            first = handle.readline()
            samples = np.loadtxt(handle, ndmin=1)
    except (OSError, ValueError) as error:
        fail(f"{path}: {error}")
    match = HEADER.match(first)
    if not match:
        fail(f"{path}: no record header")
    try:
        sample_s, tone_hz, amplitude, decay_s, noise_nv, gain = (float(value) for value in match.groups())
    except ValueError:
        fail(f"{path}: garbled record header")
    if samples.ndim != 1 or samples.size < 1024 or not np.isfinite(samples).all():
        fail(f"{path}: the record is not one finite column of at least 1024 samples")
    if not all(np.isfinite([sample_s, tone_hz, amplitude, decay_s, noise_nv, gain])) or sample_s <= 0:
        fail(f"{path}: garbled record header")
    return samples, sample_s, tone_hz, amplitude, decay_s, noise_nv, gain


def spectrum(samples, sample_s):
    magnitude = np.abs(np.fft.rfft(samples))
    frequency = np.fft.rfftfreq(samples.size, sample_s)
    return frequency, magnitude


def measure(frequency, magnitude):
    band = (frequency >= BAND_LOW) & (frequency <= BAND_HIGH)
    if band.sum() < 16:
        fail("fewer than 16 bins in the band")
    peak_index = np.flatnonzero(band)[np.argmax(magnitude[band])]
    peak_hz = frequency[peak_index]
    noise = band & (np.abs(frequency - peak_hz) > GUARD_HZ)
    if noise.sum() < 16:
        fail("fewer than 16 noise bins in the band")
    noise_rms = np.sqrt(np.mean(magnitude[noise] ** 2))
    if noise_rms <= 0:
        fail("no noise in the band")
    return peak_hz, 20 * np.log10(magnitude[peak_index] / noise_rms)


# an exponentially damped line at its peak bin over the noise per bin, both at the EMF,
# where the noise density counts the coil's own
def expected_snr_db(count, sample_s, amplitude, decay_s, noise_nv):
    decay = np.exp(-sample_s / decay_s) if decay_s > 0 else 1.0
    line = amplitude / 2 * (count if decay == 1.0 else (1 - decay ** count) / (1 - decay))
    noise = noise_nv * 1e-9 * np.sqrt(0.5 / sample_s) * np.sqrt(count)
    return 20 * np.log10(line / noise)


def plot(frequency, magnitude, peak_hz, snr_db, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    window = np.abs(frequency - peak_hz) <= 5e6
    level = 20 * np.log10(np.maximum(magnitude[window], 1e-30) / magnitude.max())
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    axis.plot((frequency[window] - peak_hz) / 1e3, level, linewidth=0.5)
    axis.set_xlabel(f"offset from {peak_hz / 1e6:.3f} MHz (kHz)")
    axis.set_ylabel("relative to the line (dB)")
    axis.set_title(f"Model record from the EMF, coil noise included, tt, SNR {snr_db:.1f} dB", fontsize=10)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record")
    parser.add_argument("--plot")
    arguments = parser.parse_args()

    samples, sample_s, tone_hz, amplitude, decay_s, noise_nv, gain = read_record(arguments.record)
    frequency, magnitude = spectrum(samples, sample_s)
    peak_hz, snr_db = measure(frequency, magnitude)
    print(f"record_us = {samples.size * sample_s * 1e6:.4f}")
    print(f"tone_mhz = {tone_hz / 1e6:.6f}")
    print(f"amplitude_uv = {amplitude * 1e6:.6g}")
    print(f"decay_us = {decay_s * 1e6:.6g}")
    print(f"peak_mhz = {peak_hz / 1e6:.6f}")
    print(f"snr_emf_db = {snr_db:.3f}")
    print(f"expected_snr_emf_db = {expected_snr_db(samples.size, sample_s, amplitude, decay_s, noise_nv):.3f}")
    if arguments.plot:
        plot(frequency, magnitude, peak_hz, snr_db, arguments.plot)


if __name__ == "__main__":
    main()
