import math

import pytest

import postscript

ROOT = postscript.ROOT
SCRIPT = ROOT / "benches" / "model.tcl"
CASES = postscript.CASES
assert_rejected = postscript.assert_rejected


def bench(*arguments):
    paths = [str(CASES / name) if name.endswith(".log") else name for name in arguments]
    return postscript.run(SCRIPT, command=["tclsh", str(SCRIPT), *paths])


def parameters(buffer="model_buffer.log", front="model_front.log"):
    return bench("parameters", buffer, front, "105")


# KNOWN ANSWERS
def test_parameters_known_answer():
    result, figures = parameters()
    assert result.returncode == 0, result.stderr
    assert figures["tank_coupling"] == pytest.approx(0.9, rel=1e-6)
    assert figures["input_hp_hz"] == pytest.approx(2e6, rel=1e-5)
    assert figures["core_gain"] == pytest.approx(20.0, rel=1e-5)
    assert figures["core_pole_hz"] == pytest.approx(1e9, rel=1e-5)
    assert figures["buffer_hp_hz"] == pytest.approx(4e6, rel=1e-5)
    assert figures["buffer_gain"] == pytest.approx(0.9, rel=1e-6)
    assert figures["buffer_rout_ohm"] == pytest.approx(40.0, rel=1e-5)
    # 10 nF into 50 ohm plus the follower's 40 ohm
    assert figures["output_hp_hz"] == pytest.approx(1 / (2 * math.pi * 10e-9 * 90), rel=1e-6)
    assert figures["tank_f"] == pytest.approx(11e-12)
    assert figures["tank_s"] == pytest.approx(0.9e-3)
    assert figures["bit5_f"] == pytest.approx(3.2e-12)
    assert figures["bit6_s"] == pytest.approx(0.64e-3)
    assert figures["short_ohm"] == pytest.approx(5.0)
    assert figures["inject_f"] == pytest.approx(50e-15)
    assert figures["monitor_ua"] == pytest.approx(101.5)
    assert figures["temp_c"] == pytest.approx(105)
    assert figures["code"] == 46


# the noise written with e = 1.3 nV/rtHz and y = -0.4 mS + j omega (-0.3 pF) comes back
def test_noise_fit_known_answer():
    result, figures = parameters()
    assert result.returncode == 0, result.stderr
    assert figures["noise_nv"] == pytest.approx(1.3, rel=1e-9)
    assert figures["return_s"] == pytest.approx(-0.4e-3, rel=1e-4)
    assert figures["return_f"] == pytest.approx(-0.3e-12, rel=1e-4)


def test_fit_writes_the_parameter_macro(tmp_path):
    path = tmp_path / "fit.svh"
    result, _ = bench("fit", "model_buffer.log", "model_front.log", "27", str(path))
    assert result.returncode == 0, result.stderr
    text = path.read_text()
    assert "`define FARNA_MODEL_FIT .TANK_COUPLING(0.9)" in text
    assert ".BIT3_F(8e-13)" in text
    assert ".MONITOR_UA(101.5)" in text
    assert "`define FARNA_MODEL_CODE 46" in text


def test_model_below_chain():
    result, figures = bench("compare", "model_sweep_below.log", "model_chain.log")
    assert result.returncode == 0, result.stderr
    assert figures["model_gain500_db"] == pytest.approx(15.1, abs=1e-6)
    assert figures["gain_error_db"] == pytest.approx(0.3, abs=1e-6)
    assert figures["gain_error_450_db"] == pytest.approx(0.3, abs=1e-6)
    assert figures["gain_error_550_db"] == pytest.approx(0.3, abs=1e-6)
    assert figures["emf_error_450_db"] == pytest.approx(0.3, abs=1e-6)
    assert figures["emf_error_500_db"] == pytest.approx(0.3, abs=1e-6)
    assert figures["emf_error_550_db"] == pytest.approx(0.3, abs=1e-6)
    assert figures["gain_min_db"] == pytest.approx(14.6, abs=1e-6)
    assert figures["noise_error_500_db"] == pytest.approx(0.0, abs=1e-5)
    assert figures["leak_error_db"] == pytest.approx(0.0, abs=1e-6)


def test_model_above_chain():
    result, figures = bench("compare", "model_sweep_above.log", "model_chain.log")
    assert result.returncode == 0, result.stderr
    assert figures["gain_error_db"] == pytest.approx(0.2, abs=1e-6)
    assert figures["emf_error_500_db"] == pytest.approx(0.0, abs=1e-6)
    assert figures["gain_min_db"] == pytest.approx(15.1, abs=1e-6)


def test_lowest_gain_inside_band():
    result, figures = bench("compare", "model_sweep_dip.log", "model_chain.log")
    assert result.returncode == 0, result.stderr
    assert figures["gain_min_db"] == pytest.approx(14.55, abs=1e-6)


# 10% high reads 0.83 dB, 10% low 0.92 dB, the shorted noise 20% high 1.58 dB
def test_noise_errors_either_side():
    result, figures = bench("compare", "model_sweep_noise.log", "model_chain.log")
    assert result.returncode == 0, result.stderr
    assert figures["noise_error_450_db"] == pytest.approx(20 * math.log10(1.1), abs=1e-4)
    assert figures["noise_error_550_db"] == pytest.approx(-20 * math.log10(0.9), abs=1e-4)
    assert figures["shorted_error_db"] == pytest.approx(20 * math.log10(1.2), abs=1e-4)
    assert figures["model_shorted_nv"] == pytest.approx(1.56)


# the worst leak wins whichever frequency has it
@pytest.mark.parametrize("sweep, worst", [("model_sweep_leak_low.log", 0.4), ("model_sweep_leak_high.log", 0.4)])
def test_worst_leak(sweep, worst):
    result, figures = bench("compare", sweep, "model_chain.log")
    assert result.returncode == 0, result.stderr
    assert figures["leak_error_db"] == pytest.approx(worst, abs=1e-6)


# BAD INPUTS
@pytest.mark.parametrize("front", [
    "model_front_missing.log", "model_front_nan.log", "model_front_twice.log", "model_front_error.log",
    "model_front_rising.log", "model_front_no_noise.log", "model_front_no_short.log", "model_front_absent.log",
])
def test_bad_front_log(front):
    assert_rejected(*parameters(front=front))


def test_follower_outside_thevenin_range():
    assert_rejected(*parameters(buffer="model_buffer_heavy_load.log"))


@pytest.mark.parametrize("sweep", [
    "model_sweep_short.log", "model_sweep_count.log", "model_sweep_garbled.log", "model_sweep_absent.log",
    "model_sweep_no_probe.log", "model_sweep_garbled_probe.log",
])
def test_bad_sweep(sweep):
    assert_rejected(*bench("compare", sweep, "model_chain.log"))


def test_garbled_chain():
    assert_rejected(*bench("compare", "model_sweep_below.log", "model_chain_garbled.log"))


def test_no_arguments():
    assert_rejected(*bench("parameters"))


# CHANNEL 2
def test_channel2_parameters_known_answer():
    result, figures = bench("parameters", "model_buffer.log", "model_front2.log", "27", "2")
    assert result.returncode == 0, result.stderr
    assert figures["tank_f"] == pytest.approx(12e-12)
    assert figures["tank_s"] == pytest.approx(0.8e-3)
    assert figures["bit7_f"] == pytest.approx(12.8e-12)
    assert figures["bit7_s"] == pytest.approx(1.28e-3)
    assert figures["code"] == 79
    assert "monitor_ua" not in figures
    assert figures["noise_nv"] == pytest.approx(1.3, rel=1e-9)
    assert figures["return_s"] == pytest.approx(-0.4e-3, rel=1e-4)
    assert figures["return_f"] == pytest.approx(-0.3e-12, rel=1e-4)


def test_channel2_fit_writes_its_own_macros(tmp_path):
    path = tmp_path / "fit2.svh"
    result, _ = bench("fit", "model_buffer.log", "model_front2.log", "27", str(path), "2")
    assert result.returncode == 0, result.stderr
    text = path.read_text()
    assert "`define FARNA_MODEL_FIT2 .TANK_COUPLING(0.9)" in text
    assert ".BIT7_F(1.28e-11)" in text
    assert "MONITOR_UA" not in text
    assert "`define FARNA_MODEL_CODE2 79" in text


# EMF 0.4 dB over at 450 MHz and 0.1 under at 550, then the other way round
@pytest.mark.parametrize("sweep, emf450, emf550, noise450, noise550, off", [
    ("model_sweep2.log", 0.4, 0.1, 20 * math.log10(1.05), -20 * math.log10(0.95), 0.0),
    ("model_sweep2_swapped.log", 0.1, 0.4, -20 * math.log10(0.95), 20 * math.log10(1.05), 1e-3),
])
def test_channel2_compare(sweep, emf450, emf550, noise450, noise550, off):
    result, figures = bench("compare", sweep, "model_chain2.log", "2")
    assert result.returncode == 0, result.stderr
    assert figures["gain_error_450_db"] == pytest.approx(0.2, abs=1e-6)
    assert figures["gain_error_550_db"] == pytest.approx(0.2, abs=1e-6)
    assert figures["gain_error_db"] == pytest.approx(0.2, abs=1e-6)
    assert figures["emf_error_450_db"] == pytest.approx(emf450, abs=1e-6)
    assert figures["emf_error_500_db"] == pytest.approx(0.0, abs=1e-6)
    assert figures["emf_error_550_db"] == pytest.approx(emf550, abs=1e-6)
    assert figures["noise_error_450_db"] == pytest.approx(noise450, abs=1e-4)
    assert figures["noise_error_550_db"] == pytest.approx(noise550, abs=1e-4)
    assert figures["off_v"] == pytest.approx(off, abs=1e-12)
    assert "leak_error_db" not in figures


@pytest.mark.parametrize("front", ["model_front2_no_bit7.log", "model_front2_nan.log", "model_front.log"])
def test_bad_channel2_front_log(front):
    assert_rejected(*bench("parameters", "model_buffer.log", front, "27", "2"))


# channel 2's log has no monitor line
def test_channel2_front_log_as_channel1():
    assert_rejected(*parameters(front="model_front2.log"))


@pytest.mark.parametrize("sweep", [
    "model_sweep2_no_off.log", "model_sweep2_garbled_off.log", "model_sweep2_short_off.log",
    "model_sweep2_twice_off.log", "model_sweep2_dead_off.log",
])
def test_bad_channel2_sweep(sweep):
    assert_rejected(*bench("compare", sweep, "model_chain2.log", "2"))


def test_garbled_channel2_chain():
    assert_rejected(*bench("compare", "model_sweep2.log", "model_chain2_garbled.log", "2"))


# the channel 2 chain has no NOISE mode figures for channel 1's comparison
def test_channel2_chain_as_channel1():
    assert_rejected(*bench("compare", "model_sweep2.log", "model_chain2.log"))


def test_no_such_channel():
    assert_rejected(*bench("compare", "model_sweep2.log", "model_chain2.log", "3"))
    assert_rejected(*bench("parameters", "model_buffer.log", "model_front2.log", "27", "0"))
