import pytest

import postscript

ROOT = postscript.ROOT
SCRIPT = ROOT / "benches" / "model.tcl"
CASES = postscript.CASES
assert_rejected = postscript.assert_rejected


def bench(*arguments):
    paths = [str(CASES / name) if name.endswith(".log") else name for name in arguments]
    return postscript.run(SCRIPT, command=["tclsh", str(SCRIPT), *paths])


def parameters(core="model_core.log", buffer="model_buffer.log", front="model_front.log"):
    return bench("parameters", core, buffer, front)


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
    assert figures["output_hp_hz"] == pytest.approx(1 / (2 * 3.141592653589793 * 10e-9 * 90), rel=1e-6)
    assert figures["noise_nv"] == pytest.approx(1.25)
    assert figures["tone_gain"] == pytest.approx(3e-3)
    assert figures["short_residual"] == pytest.approx(0.04)


def test_model_below_chain():
    result, figures = bench("compare", "model_sweep_below.log", "model_chain.log")
    assert result.returncode == 0, result.stderr
    assert figures["model_gain500_db"] == pytest.approx(15.1, abs=1e-6)
    assert figures["gain_error_db"] == pytest.approx(0.3, abs=1e-6)
    assert figures["gain_min_db"] == pytest.approx(14.6, abs=1e-6)


def test_model_above_chain():
    result, figures = bench("compare", "model_sweep_above.log", "model_chain.log")
    assert result.returncode == 0, result.stderr
    assert figures["gain_error_db"] == pytest.approx(0.2, abs=1e-6)
    assert figures["gain_min_db"] == pytest.approx(15.1, abs=1e-6)


def test_lowest_gain_inside_band():
    result, figures = bench("compare", "model_sweep_dip.log", "model_chain.log")
    assert result.returncode == 0, result.stderr
    assert figures["gain_min_db"] == pytest.approx(14.55, abs=1e-6)


# BAD INPUTS
@pytest.mark.parametrize("core", [
    "model_core_missing.log", "model_core_nan.log", "model_core_twice.log", "model_core_error.log",
    "model_core_rising.log", "model_core_flat_coupling.log", "model_core_absent.log",
])
def test_bad_core_log(core):
    assert_rejected(*parameters(core=core))


def test_follower_outside_thevenin_range():
    assert_rejected(*parameters(buffer="model_buffer_heavy_load.log"))


def test_missing_front_log():
    assert_rejected(*parameters(front="model_front_absent.log"))


@pytest.mark.parametrize("sweep", [
    "model_sweep_short.log", "model_sweep_count.log", "model_sweep_garbled.log", "model_sweep_absent.log",
])
def test_bad_sweep(sweep):
    assert_rejected(*bench("compare", sweep, "model_chain.log"))


def test_garbled_chain():
    assert_rejected(*bench("compare", "model_sweep_below.log", "model_chain_garbled.log"))


def test_no_arguments():
    assert_rejected(*bench("parameters"))
