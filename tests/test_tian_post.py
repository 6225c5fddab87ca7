import math
import os
import subprocess

import pytest

import postscript

ROOT = postscript.ROOT
SCRIPT = ROOT / "benches" / "tian_post.py"
CASES = postscript.CASES
assert_rejected = postscript.assert_rejected

# DECK VALUES
GM = 10e-3
R = 1e3
C1 = 160e-12
C2_TWOPOLE = 1.3e-12
C2_DIVIDER = 1.8e-12
ROUT = 1e3
RIN = 3e3


def run_post(*arguments, **options):
    return postscript.run(SCRIPT, *arguments, **options)


def simulate(deck, folder):
    sim = subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=folder,
                         capture_output=True, text=True, timeout=120)
    assert sim.returncode == 0, sim.stdout + sim.stderr
    for name in ("tian_voltage.txt", "tian_current.txt"):
        assert (folder / name).is_file(), sim.stdout + sim.stderr
    return str(folder / "tian_voltage.txt"), str(folder / "tian_current.txt")


def two_pole_margin(gain, c2):
    # |T| = 1 is a quadratic in f squared for T = gain / ((1 + j f/f1)(1 + j f/f2))
    f1 = 1 / (2 * math.pi * R * C1)
    f2 = 1 / (2 * math.pi * R * c2)
    a = 1 / (f1 * f2) ** 2
    b = 1 / f1 ** 2 + 1 / f2 ** 2
    c = 1 - gain ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossover / f1) + math.atan(crossover / f2))
    return margin, crossover / 1e6


# KNOWN ANSWERS FROM NGSPICE

def test_two_pole_loop(tmp_path):
    simulate("tian_twopole.sp", tmp_path)
    gain = (GM * R) ** 2
    margin, crossover = two_pole_margin(gain, C2_TWOPOLE)

    # Run the way the sign-off tool does, through the shebang and SIGNOFF_DIR.
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result, figures = run_post(env=env, command=[str(SCRIPT)])
    print(result.stdout, f"analytic pm_deg = {margin:.3f}, crossover_mhz = {crossover:.4f}")
    assert result.returncode == 0, result.stderr
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["crossover_mhz"] == pytest.approx(crossover, rel=0.02)
    assert figures["loop_dc_db"] == pytest.approx(20 * math.log10(gain), abs=0.1)


def test_finite_output_impedance(tmp_path):
    gain = (GM * R) ** 2 * RIN / (RIN + ROUT)
    margin, crossover = two_pole_margin(gain, C2_DIVIDER)
    result, figures = run_post(*simulate("tian_divider.sp", tmp_path))
    print(result.stdout, f"analytic pm_deg = {margin:.3f}, crossover_mhz = {crossover:.4f}")
    assert result.returncode == 0, result.stderr
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["crossover_mhz"] == pytest.approx(crossover, rel=0.02)
    assert figures["loop_dc_db"] == pytest.approx(20 * math.log10(gain), abs=0.1)


def test_reversed_probe_is_wrong(tmp_path):
    # With + at the loop input the voltage run changes sign, so v(x) and the
    # current-run i(vtian) enter the formula negated. For an ideal break it then
    # returns -T / (2T + 1), about -6 dB at low frequency instead of 40 dB.
    margin, crossover = two_pole_margin((GM * R) ** 2, C2_TWOPOLE)
    result, figures = run_post(*simulate("tian_reversed.sp", tmp_path))
    print(result.stdout, result.stderr)
    matches = (result.returncode == 0
               and figures.get("pm_deg") == pytest.approx(margin, abs=0.5)
               and figures.get("crossover_mhz") == pytest.approx(crossover, rel=0.02))
    assert not matches


# HAND-WRITTEN CASES
# Both files have |T| falling through 0 dB near 0.56 MHz and near 178 MHz, with
# margins of 35 and 75 degrees. The rise through 0 dB between them has about
# 6 degrees and must not count.

def test_worse_crossing_first():
    result, figures = run_post(str(CASES / "tian_two_cross_first_voltage.txt"),
                               str(CASES / "tian_two_cross_first_current.txt"))
    assert result.returncode == 0, result.stderr
    assert figures["pm_deg"] == pytest.approx(35, abs=0.01)
    assert figures["crossover_mhz"] == pytest.approx(10 ** 5.75 / 1e6, rel=1e-4)
    assert figures["loop_dc_db"] == pytest.approx(40, abs=0.01)


def test_worse_crossing_second():
    result, figures = run_post(str(CASES / "tian_two_cross_second_voltage.txt"),
                               str(CASES / "tian_two_cross_second_current.txt"))
    assert result.returncode == 0, result.stderr
    assert figures["pm_deg"] == pytest.approx(35, abs=0.01)
    assert figures["crossover_mhz"] == pytest.approx(10 ** 8.25 / 1e6, rel=1e-4)
    assert figures["loop_dc_db"] == pytest.approx(40, abs=0.01)


# REJECTED INPUT

def test_missing_files(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    assert_rejected(*run_post(env=env))


def test_missing_current_file(tmp_path):
    assert_rejected(*run_post(str(CASES / "tian_two_cross_first_voltage.txt"),
                              str(tmp_path / "tian_current.txt")))


def test_no_files_given():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    assert_rejected(*run_post(env=env))


@pytest.mark.parametrize("voltage, current, reason", [
    ("tian_garbled_voltage.txt", "tian_two_cross_first_current.txt", "cannot read"),
    ("tian_nan_voltage.txt", "tian_two_cross_first_current.txt", "NaN"),
    ("tian_two_cross_first_voltage.txt", "tian_shifted_current.txt", "different frequencies"),
    ("tian_no_gain_voltage.txt", "tian_two_cross_first_current.txt", "no loop gain"),
    ("tian_no_crossing_voltage.txt", "tian_two_cross_first_current.txt", "does not fall through"),
])
def test_rejected(voltage, current, reason):
    result, figures = run_post(str(CASES / voltage), str(CASES / current))
    assert_rejected(result, figures)
    assert reason in result.stderr


def test_empty_file(tmp_path):
    empty = tmp_path / "tian_voltage.txt"
    empty.write_text("")
    assert_rejected(*run_post(str(empty), str(CASES / "tian_two_cross_first_current.txt")))
