import math
import os
import subprocess

import pytest

import postscript

ROOT = postscript.ROOT
SCRIPT = ROOT / "benches" / "s22_post.py"
CASES = postscript.CASES
assert_rejected = postscript.assert_rejected


def db(magnitude):
    return 20 * math.log10(magnitude)


def run_post(*arguments, **options):
    return postscript.run(SCRIPT, *arguments, **options)


# KNOWN ANSWER FROM NGSPICE

def test_resistor_loads_from_ngspice(tmp_path):
    deck = CASES / "s22_resistor.sp"
    sim = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path,
                         capture_output=True, text=True, timeout=120)
    assert sim.returncode == 0, sim.stdout + sim.stderr
    assert (tmp_path / "s22.s2p").is_file(), sim.stdout + sim.stderr

    # Run the way the sign-off tool does, through the shebang and SIGNOFF_DIR.
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result, figures = run_post(env=env, command=[str(SCRIPT)])
    assert result.returncode == 0, result.stderr
    assert figures["s22_p_max_db"] == pytest.approx(db(1 / 3), abs=0.05)
    assert figures["s22_n_max_db"] < -60
    assert figures["s22_max_db"] == pytest.approx(db(1 / 3), abs=0.05)


# HAND-WRITTEN CASES

def test_side_p_worse():
    result, figures = run_post(str(CASES / "s22_p_worse.s2p"))
    assert result.returncode == 0, result.stderr
    assert figures["s22_p_max_db"] == pytest.approx(db(0.25), abs=0.01)
    assert figures["s22_n_max_db"] == pytest.approx(db(0.15), abs=0.01)
    assert figures["s22_max_db"] == pytest.approx(db(0.25), abs=0.01)


def test_side_n_worse():
    result, figures = run_post(str(CASES / "s22_n_worse.s2p"))
    assert result.returncode == 0, result.stderr
    assert figures["s22_p_max_db"] == pytest.approx(db(0.18), abs=0.01)
    assert figures["s22_n_max_db"] == pytest.approx(db(0.30), abs=0.01)
    assert figures["s22_max_db"] == pytest.approx(db(0.30), abs=0.01)


def test_out_of_band_points_ignored():
    result, figures = run_post(str(CASES / "s22_out_of_band.s2p"))
    assert result.returncode == 0, result.stderr
    assert figures["s22_p_max_db"] == pytest.approx(db(0.30), abs=0.01)
    assert figures["s22_n_max_db"] == pytest.approx(db(0.15), abs=0.01)
    assert figures["s22_max_db"] == pytest.approx(db(0.30), abs=0.01)


# REJECTED INPUTS

def test_missing_file(tmp_path):
    assert_rejected(*run_post(str(tmp_path / "s22.s2p")))


def test_missing_file_in_signoff_dir(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    assert_rejected(*run_post(env=env))


@pytest.mark.parametrize("name", [
    "s22_garbled.s2p",
    "s22_short.s2p",
    "s22_nan.s2p",
    "s22_no_band_points.s2p",
])
def test_bad_file(name):
    assert_rejected(*run_post(str(CASES / name)))
