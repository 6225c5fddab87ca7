#!/usr/bin/env python3
import os
import sys

import numpy as np
import skrf

BAND_LOW = 450e6
BAND_HIGH = 550e6
FLOOR_DB = -200.0


def fail(message):
    sys.exit(f"Error: {message}")


def main():
    # INPUT
    if len(sys.argv) > 1:
        path = sys.argv[1]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], "s22.s2p")
    else:
        fail("SIGNOFF_DIR is not set and no file was given")
    if not os.path.isfile(path):
        fail(f"{path} not found")

    try:
        network = skrf.Network(path)
    except Exception as error:
        fail(f"cannot read {path}: {error}")
    if network.nports != 2 or len(network.f) == 0:
        fail(f"{path} is not a two-port file with data")
    if np.isnan(network.f).any() or np.isnan(network.s).any():
        fail(f"{path} contains NaN values")

    # BAND SELECTION
    frequency = network.f
    if frequency.min() > BAND_LOW or frequency.max() < BAND_HIGH:
        fail(f"{path} covers {frequency.min() / 1e6:g} to {frequency.max() / 1e6:g} MHz, "
             f"not the full {BAND_LOW / 1e6:g} to {BAND_HIGH / 1e6:g} MHz band")
    in_band = (frequency >= BAND_LOW) & (frequency <= BAND_HIGH)
    if not in_band.any():
        fail(f"{path} has no points between {BAND_LOW / 1e6:g} and {BAND_HIGH / 1e6:g} MHz")

    # Refer both ports to 50 ohm in case the file was written with another reference.
    network.renormalize(50)

    # Clamp the magnitude so that a perfect match prints a number instead of -inf.
    magnitude = np.maximum(np.abs(network.s[in_band]), 10 ** (FLOOR_DB / 20))
    s_db = 20 * np.log10(magnitude)
    p_max_db = s_db[:, 0, 0].max()
    n_max_db = s_db[:, 1, 1].max()

    # FIGURES
    print(f"s22_max_db = {max(p_max_db, n_max_db):.3f}")
    print(f"s22_p_max_db = {p_max_db:.3f}")
    print(f"s22_n_max_db = {n_max_db:.3f}")


if __name__ == "__main__":
    main()
