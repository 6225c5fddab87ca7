import math
import os

import pytest

import postscript

ROOT = postscript.ROOT
SCRIPT = ROOT / "benches" / "trim_wide.tcl"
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
    return 1 / (2 * math.pi * math.sqrt(4e-9 * (12e-12 + 0.1e-12 * code)))


# RESONANCE, STEP AND REVERSALS
def test_parabolas_known_answer():
    result, figures = bench("tuning", "4nh", "trim_wide_response.txt")
    assert result.returncode == 0, result.stderr
    assert figures["resonance_max_4nh_mhz"] == pytest.approx(700.4, abs=1e-6)
    assert figures["resonance_min_4nh_mhz"] == pytest.approx(394.4, abs=1e-6)
    # 3.3 MHz into code 20 and from code 121 lie outside 445 to 555 MHz
    assert figures["step_max_4nh_mhz"] == pytest.approx(2.3, abs=1e-6)
    assert figures["reversals_4nh"] == 0


def test_larger_step_second():
    result, figures = bench("tuning", "6nh", "trim_wide_response_late_step.txt")
    assert result.returncode == 0, result.stderr
    assert figures["step_max_6nh_mhz"] == pytest.approx(2.6, abs=1e-6)


def test_parallel_rlc_peak():
    result, figures = bench("tuning", "4nh", "trim_wide_response_rlc.txt")
    assert result.returncode == 0, result.stderr
    # 1 MHz apart and off the peak, the interpolated zero of the slope is within 10 kHz
    assert figures["resonance_max_4nh_mhz"] == pytest.approx(rlc_resonance(0) / 1e6, abs=0.01)
    assert figures["resonance_min_4nh_mhz"] == pytest.approx(rlc_resonance(255) / 1e6, abs=0.01)
    for target in (450, 500, 550):
        nearest = min(range(256), key=lambda code: abs(rlc_resonance(code) - target * 1e6))
        assert figures[f"code_{target}_4nh"] == nearest


def test_resonance_table(tmp_path):
    table = tmp_path / "trim_wide_resonance.txt"
    result, _ = bench("tuning", "4nh", "trim_wide_response.txt", str(table))
    assert result.returncode == 0, result.stderr
    lines = table.read_text().splitlines()
    assert lines[0].split() == ["code", "resonance_hz"]
    assert len(lines) == 257
    code, frequency = lines[151].split()
    assert int(code) == 150
    assert float(frequency) == pytest.approx(521.5e6, abs=1e3)


def test_reversals_and_extremes_inside_the_range():
    result, figures = bench("tuning", "4nh", "trim_wide_response_reversed.txt")
    assert result.returncode == 0, result.stderr
    assert figures["reversals_4nh"] == 3
    assert figures["resonance_max_4nh_mhz"] == pytest.approx(701.0, abs=1e-6)
    assert figures["resonance_min_4nh_mhz"] == pytest.approx(393.0, abs=1e-6)
    assert figures["step_max_4nh_mhz"] == pytest.approx(3.3, abs=1e-6)


def test_flat_step_is_a_reversal():
    result, figures = bench("tuning", "6nh", "trim_wide_response_flat.txt")
    assert result.returncode == 0, result.stderr
    assert figures["reversals_6nh"] == 1


# CODE CHOICE
def test_nearest_code_on_either_side():
    result, figures = bench("tuning", "4nh", "trim_wide_response.txt")
    assert result.returncode == 0, result.stderr
    # 449.6 MHz against 450.8 MHz, the code above
    assert figures["code_450_4nh"] == 209
    assert figures["code_500_4nh"] == 167
    # 550.4 MHz against 549.2 MHz, the code below
    assert figures["code_550_4nh"] == 125


# NOISE FIGURE
def test_noise_figure_known_answer(tmp_path):
    table = tmp_path / "trim_wide_noise_figure.txt"
    result, figures = bench("noise", "6nh", "trim_wide_response.txt", "trim_wide_noise.txt", str(table))
    assert result.returncode == 0, result.stderr
    # over the coil alone, without the wires, each would read 0.876 dB higher
    assert figures == pytest.approx({"nf_450_6nh_db": 1.0, "nf_500_6nh_db": 2.0, "nf_550_6nh_db": 3.0}, abs=1e-6)
    rows = [line.split() for line in table.read_text().splitlines()]
    assert rows[0] == ["target_hz", "code", "resonance_hz", "nf_db"]
    assert len(rows) == 4
    assert float(rows[2][0]) == 500e6
    assert int(rows[2][1]) == 167
    assert float(rows[2][3]) == pytest.approx(2.0, abs=1e-4)


# BAD INPUTS
@pytest.mark.parametrize("table, reason", [
    ("trim_wide_response_garbled.txt", "garbled row"),
    ("trim_wide_response_short_row.txt", "garbled row"),
    ("trim_wide_response_nan.txt", "garbled row"),
    ("trim_wide_response_empty.txt", "code 0 missing"),
    ("trim_wide_response_missing_code.txt", "code 77 missing"),
    ("trim_wide_response_code_256.txt", "no such code"),
    ("trim_wide_response_edge.txt", "edge of the points"),
    ("trim_wide_response_falling.txt", "code 30: frequencies do not rise"),
    ("trim_wide_response_two_points.txt", "code 40 has fewer than 3 points"),
    ("trim_wide_response_out_of_band.txt", "no two adjacent codes"),
    ("trim_wide_response_absent.txt", "no such response table"),
])
def test_bad_response(table, reason):
    rejected(reason, "tuning", "4nh", table)


@pytest.mark.parametrize("log, reason", [
    ("trim_wide_noise_swapped.txt", "against the coil's and wires' own"),
    ("trim_wide_noise_zero_source.txt", "against the coil's and wires' own"),
    ("trim_wide_noise_negative_wire.txt", "negative noise"),
    ("trim_wide_noise_nan.txt", "not a finite number"),
    ("trim_wide_noise_missing.txt", "no line 'noise_wirep_550"),
    ("trim_wide_noise_other_code.txt", "chosen 167"),
    ("trim_wide_noise_error.txt", "simulator error"),
    ("trim_wide_noise_twice.txt", "more than once"),
    ("trim_wide_noise_absent.txt", "no such log"),
])
def test_bad_noise(log, reason):
    rejected(reason, "noise", "4nh", "trim_wide_response.txt", log)


def test_run_outside_signoff():
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    rejected("not set", "run", env=env)


def test_no_arguments():
    rejected("usage", "tuning", "4nh")


# START OF THE OPERATING POINTS
def nodeset_lines(drivers):
    result, _ = bench("nodesets", "trim_wide_start.txt", drivers)
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


def test_nodesets_of_farna_dual_and_outputs():
    # the bench's own nodes and the resistor tap rb stay free
    assert nodeset_lines("1") == [
        ".nodeset v(xdut.xbias.pref)=0.559578",
        ".nodeset v(xdut.nbias1)=0.765945",
        ".nodeset v(xdut.xbank1.gate6)=0.00224103",
        ".nodeset v(xdut.xbank2.a7)=0.00224088",
        ".nodeset v(xdut.xbank2.gate7)=0.00224102",
        ".nodeset v(xdut.xbank2.drive7)=1.79776",
        ".nodeset v(outp2)=0.694693",
    ]


def test_nodesets_free_channel_2_drivers_only():
    lines = nodeset_lines("0")
    assert ".nodeset v(xdut.xbank1.gate6)=0.00224103" in lines
    assert not [line for line in lines if "xbank2.gate" in line or "xbank2.drive" in line]
    assert len(lines) == 5


@pytest.mark.parametrize("table, reason", [
    ("trim_wide_start_garbled.txt", "garbled line"),
    ("trim_wide_start_nan.txt", "garbled line"),
    ("trim_wide_start_empty.txt", "no node voltages"),
    ("trim_wide_start_absent.txt", "no operating point"),
])
def test_bad_operating_point(table, reason):
    rejected(reason, "nodesets", table, "1")


@pytest.mark.parametrize("messages, direct", [
    ("trim_wide_trial_direct.txt", 1),
    ("trim_wide_trial_gmin.txt", 0),
    ("trim_wide_trial_source.txt", 0),
])
def test_trial(messages, direct):
    result, figures = bench("trial", messages)
    assert result.returncode == 0, result.stderr
    assert figures == {"direct": direct}


@pytest.mark.parametrize("messages, reason", [
    ("trim_wide_trial_error.txt", "simulator error"),
    ("trim_wide_trial_absent.txt", "no such log"),
])
def test_bad_trial(messages, reason):
    rejected(reason, "trial", messages)
