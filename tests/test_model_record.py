import math

import numpy as np
import pytest

import postscript

ROOT = postscript.ROOT
SCRIPT = ROOT / "doc" / "model_record.py"
CASES = postscript.CASES
assert_rejected = postscript.assert_rejected

SAMPLE_S = 62.5e-12
COUNT = 65536                   # 244 kHz bins, 500 MHz falls on bin 2048
SIGMA = 1e-3


def write_record(path, tones, sigma=SIGMA, decay_s=1e3, amplitude=1e-3):
    time_s = np.arange(COUNT) * SAMPLE_S
    signal = sum(level * np.sin(2 * np.pi * frequency * time_s) for frequency, level in tones)
    noise = np.random.default_rng(7).normal(0.0, sigma, COUNT)
    noise_nv = sigma / math.sqrt(0.5 / SAMPLE_S) * 1e9
    header = (f"# sample_s {SAMPLE_S:e} tone_hz {tones[0][0]:e} amplitude {amplitude:e} "
              f"decay_s {decay_s:e} noise_nv {noise_nv:e} gain 1.0")
    np.savetxt(path, signal + noise, header=header, comments="", fmt="%.9e")
    return path


def measure(path):
    return postscript.run(SCRIPT, str(path))


# KNOWN ANSWER
# a bin-centred line of amplitude A over N samples peaks at A N / 2, the noise per bin is sigma sqrt(N)
def test_line_over_noise(tmp_path):
    result, figures = measure(write_record(tmp_path / "record.txt", [(500e6, 1e-3)]))
    assert result.returncode == 0, result.stderr
    known = 20 * math.log10(1e-3 * COUNT / 2 / (SIGMA * math.sqrt(COUNT)))
    assert figures["snr_emf_db"] == pytest.approx(known, abs=0.5)
    assert figures["expected_snr_emf_db"] == pytest.approx(known, abs=0.01)
    assert figures["peak_mhz"] == pytest.approx(500.0, abs=1e-6)
    assert figures["record_us"] == pytest.approx(COUNT * SAMPLE_S * 1e6)
    assert figures["tone_mhz"] == pytest.approx(500.0)
    assert figures["amplitude_uv"] == pytest.approx(1000.0)


def test_half_amplitude_loses_six_db(tmp_path):
    full = measure(write_record(tmp_path / "full.txt", [(500e6, 1e-3)]))[1]["snr_emf_db"]
    half = measure(write_record(tmp_path / "half.txt", [(500e6, 0.5e-3)], amplitude=0.5e-3))[1]["snr_emf_db"]
    assert full - half == pytest.approx(6.02, abs=0.2)


# the stronger of two lines is the peak, in either order
@pytest.mark.parametrize("tones, peak", [
    ([(480.46875e6, 2e-3), (520.5078125e6, 1e-3)], 480.46875),
    ([(480.46875e6, 1e-3), (520.5078125e6, 2e-3)], 520.5078125),
])
def test_stronger_line_wins(tmp_path, tones, peak):
    result, figures = measure(write_record(tmp_path / "record.txt", tones))
    assert result.returncode == 0, result.stderr
    assert figures["peak_mhz"] == pytest.approx(peak, abs=1e-6)


# BAD INPUTS
@pytest.mark.parametrize("case", [
    "record_no_header.txt", "record_short.txt", "record_nan.txt", "record_garbled_header.txt", "record_absent.txt",
])
def test_bad_record(case):
    assert_rejected(*measure(CASES / case))
