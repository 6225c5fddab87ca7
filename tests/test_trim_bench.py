import math
import os

import pytest

import postscript

ROOT = postscript.ROOT
SCRIPT = ROOT / "benches" / "trim.tcl"
CASES = postscript.CASES
assert_rejected = postscript.assert_rejected


def bench(*arguments, env=None):
    paths = [str(CASES / name) if name.endswith(".txt") else name for name in arguments]
    return postscript.run(SCRIPT, command=["tclsh", str(SCRIPT), *paths], env=env)


def rejected(reason, *arguments, env=None):
    result, figures = bench(*arguments, env=env)
    assert_rejected(result, figures)
    assert reason in result.stderr


def rlc_resonance(code):
    return 1 / (2 * math.pi * math.sqrt(6.53e-9 * (10.5e-12 + 0.0985e-12 * code)))


# RESONANCE, STEP AND REVERSALS
def test_parabolas_known_answer():
    result, figures = bench("tuning", "trim_response.txt")
    assert result.returncode == 0, result.stderr
    assert figures["resonance_max_mhz"] == pytest.approx(600.3, abs=1e-6)
    assert figures["resonance_min_mhz"] == pytest.approx(409.8, abs=1e-6)
    # 2.7 MHz into code 5 and 2.5 MHz from code 30 lie outside 445 to 555 MHz
    assert figures["step_max_mhz"] == pytest.approx(2.1, abs=1e-6)
    assert figures["reversals"] == 0


def test_larger_step_second():
    result, figures = bench("tuning", "trim_response_late_step.txt")
    assert result.returncode == 0, result.stderr
    assert figures["step_max_mhz"] == pytest.approx(2.4, abs=1e-6)


def test_parallel_rlc_peak():
    result, figures = bench("tuning", "trim_response_rlc.txt")
    assert result.returncode == 0, result.stderr
    # 4 MHz apart the interpolated zero of the slope is within 20 kHz
    assert figures["resonance_max_mhz"] == pytest.approx(rlc_resonance(0) / 1e6, abs=0.03)
    assert figures["resonance_min_mhz"] == pytest.approx(rlc_resonance(127) / 1e6, abs=0.03)
    for target in (450, 500, 550):
        nearest = min(range(128), key=lambda code: abs(rlc_resonance(code) - target * 1e6))
        assert figures[f"code_{target}"] == nearest


def test_resonance_table(tmp_path):
    table = tmp_path / "trim_resonance.txt"
    result, _ = bench("tuning", "trim_response.txt", str(table))
    assert result.returncode == 0, result.stderr
    lines = table.read_text().splitlines()
    assert lines[0].split() == ["code", "resonance_hz"]
    assert len(lines) == 129
    code, frequency = lines[41].split()
    assert int(code) == 40
    assert float(frequency) == pytest.approx(540.9e6, abs=1e3)


def test_reversals_and_extremes_inside_the_range():
    result, figures = bench("tuning", "trim_response_reversed.txt")
    assert result.returncode == 0, result.stderr
    assert figures["reversals"] == 3
    assert figures["resonance_max_mhz"] == pytest.approx(601.0, abs=1e-6)
    assert figures["resonance_min_mhz"] == pytest.approx(409.0, abs=1e-6)
    assert figures["step_max_mhz"] == pytest.approx(3.7, abs=1e-6)


def test_flat_step_is_a_reversal():
    result, figures = bench("tuning", "trim_response_flat.txt")
    assert result.returncode == 0, result.stderr
    assert figures["reversals"] == 1


# CODE CHOICE
def test_nearest_code_on_either_side():
    result, figures = bench("tuning", "trim_response.txt")
    assert result.returncode == 0, result.stderr
    # 450.3 MHz against 448.8 MHz, the code below the target's frequency
    assert figures["code_450"] == 100
    # 499.8 MHz against 501.3 MHz, the code above
    assert figures["code_500"] == 67
    assert figures["code_550"] == 34


# NOISE FIGURE
def test_noise_figure_known_answer(tmp_path):
    table = tmp_path / "trim_noise_figure.txt"
    result, figures = bench("noise", "trim_response.txt", "trim_noise.txt", str(table))
    assert result.returncode == 0, result.stderr
    assert figures == pytest.approx({"nf_450_db": 1.0, "nf_500_db": 2.0, "nf_550_db": 3.0}, abs=1e-6)
    rows = [line.split() for line in table.read_text().splitlines()]
    assert rows[0] == ["target_hz", "code", "resonance_hz", "nf_db"]
    assert len(rows) == 12
    assert float(rows[2][0]) == 460e6
    assert int(rows[2][1]) == 94
    assert float(rows[2][3]) == pytest.approx(1.2, abs=1e-4)


# BAD INPUTS
@pytest.mark.parametrize("table, reason", [
    ("trim_response_garbled.txt", "garbled row"),
    ("trim_response_short_row.txt", "garbled row"),
    ("trim_response_nan.txt", "garbled row"),
    ("trim_response_empty.txt", "code 0 missing"),
    ("trim_response_missing_code.txt", "code 77 missing"),
    ("trim_response_edge.txt", "edge of the points"),
    ("trim_response_grid.txt", "other frequencies"),
    ("trim_response_out_of_band.txt", "no two adjacent codes"),
    ("trim_response_absent.txt", "no such response table"),
])
def test_bad_response(table, reason):
    rejected(reason, "tuning", table)


@pytest.mark.parametrize("log, reason", [
    ("trim_noise_swapped.txt", "against the coil's own"),
    ("trim_noise_zero_coil.txt", "against the coil's own"),
    ("trim_noise_nan.txt", "not a finite number"),
    ("trim_noise_missing.txt", "no line 'noise_coil_550"),
    ("trim_noise_other_code.txt", "chosen 67"),
    ("trim_noise_error.txt", "simulator error"),
    ("trim_noise_twice.txt", "more than once"),
    ("trim_noise_absent.txt", "no such log"),
])
def test_bad_noise(log, reason):
    rejected(reason, "noise", "trim_response.txt", log)


def test_run_outside_signoff():
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    rejected("not set", "run", env=env)


def test_no_arguments():
    rejected("usage", "tuning")
