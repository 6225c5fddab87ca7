import subprocess

import postscript

ROOT = postscript.ROOT
SCRIPT = ROOT / "tb" / "logic_figure.sh"
CASES = postscript.CASES


def run_figure(name, log, status="0", *options):
    return subprocess.run(["sh", str(SCRIPT), name, str(log), status, *options],
                          cwd=ROOT, capture_output=True, text=True)


def assert_rejected(result):
    assert result.returncode != 0
    assert result.stderr.lstrip().startswith("Error:")
    assert "failures =" not in result.stdout
    assert "reset_unknowns =" not in result.stdout


# PASSING AND FAILING RUNS

def test_clean_run_prints_only_the_count():
    result = run_figure("failures", CASES / "logic_bench_pass.log")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "failures = 0\n"


def test_failed_checks_come_with_their_count():
    result = run_figure("failures", CASES / "logic_bench_fails.log")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 3
    assert lines[0].startswith("FAIL 230.000 ns: step high through reset release: state 1")
    assert lines[1].startswith("FAIL 230.000 ns: step high through reset release: 1 advances")
    assert lines[2] == "failures = 2"


def test_reset_count():
    result = run_figure("reset_unknowns", CASES / "logic_reset_unknowns.log")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "FAIL 0.500 ns: 3 unknown outputs with reset asserted (seq 00x0xx0, out 0, atest_ua 0)",
        "reset_unknowns = 3",
    ]


# HAND RUNS, WHICH REQUIRE A ZERO COUNT

def test_zero_count_passes_a_hand_run():
    result = run_figure("failures", CASES / "logic_bench_pass.log", "0", "--require-zero")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "failures = 0\n"


def test_failures_fail_a_hand_run():
    result = run_figure("failures", CASES / "logic_bench_fails.log", "0", "--require-zero")
    assert result.returncode != 0
    assert result.stdout.splitlines()[-1] == "failures = 2"
    assert result.stderr.startswith("Error: failures = 2, 0 required")


def test_unknowns_fail_a_hand_run():
    result = run_figure("reset_unknowns", CASES / "logic_reset_unknowns.log", "0", "--require-zero")
    assert result.returncode != 0
    assert result.stdout.splitlines()[-1] == "reset_unknowns = 3"
    assert result.stderr.startswith("Error: reset_unknowns = 3, 0 required")


def test_unknown_option():
    assert_rejected(run_figure("failures", CASES / "logic_bench_pass.log", "0", "--zero"))


# BROKEN RUNS

def test_run_stopped_before_the_count():
    result = run_figure("failures", CASES / "logic_bench_missing.log")
    assert_rejected(result)
    assert result.stdout.startswith("FAIL 1450.000 ns: change 0 to 1 without GAP")


def test_count_of_the_other_bench():
    assert_rejected(run_figure("failures", CASES / "logic_reset_unknowns.log"))


def test_garbled_count():
    assert_rejected(run_figure("failures", CASES / "logic_bench_garbled.log"))


def test_negative_count():
    assert_rejected(run_figure("failures", CASES / "logic_bench_negative.log"))


def test_count_printed_twice():
    assert_rejected(run_figure("failures", CASES / "logic_bench_twice.log"))


def test_failed_run_status():
    assert_rejected(run_figure("failures", CASES / "logic_bench_pass.log", status="1"))


def test_garbled_run_status():
    assert_rejected(run_figure("failures", CASES / "logic_bench_pass.log", status="ok"))


def test_missing_log(tmp_path):
    assert_rejected(run_figure("failures", tmp_path / "bench.log"))


# MAKE TARGET

def test_missing_model_fails_the_target(tmp_path):
    sources = [ROOT / "rtl" / name for name in ("farna_seq.sv", "farna_reg.sv", "farna_logic.sv")]
    design = " ".join(str(path) for path in [*sources, tmp_path / "farna_model.sv"])
    result = subprocess.run(
        ["make", "--no-print-directory", "-s", "logic-signoff",
         f"SIGNOFF_DIR={tmp_path}", f"LOGIC_DESIGN={design}"],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "failures =" not in result.stdout
    assert "reset_unknowns =" not in result.stdout


def run_hand_target(folder, bench, reset):
    return subprocess.run(
        ["make", "--no-print-directory", "-s", "logic", f"LOGIC_HAND_RUN={folder}",
         f"LOGIC_BENCH={CASES / bench}", f"LOGIC_RESET={CASES / reset}", "LOGIC_DESIGN="],
        cwd=ROOT, capture_output=True, text=True)


def test_hand_target_passes_clean_benches(tmp_path):
    result = run_hand_target(tmp_path, "logic_tb_clean.sv", "logic_reset_tb_clean.sv")
    assert result.returncode == 0, result.stderr
    assert "failures = 0" in result.stdout
    assert "reset_unknowns = 0" in result.stdout


def test_hand_target_fails_on_a_failed_check(tmp_path):
    result = run_hand_target(tmp_path, "logic_tb_one_failure.sv", "logic_reset_tb_clean.sv")
    assert result.returncode != 0
    assert "Error: failures = 1, 0 required" in result.stderr


def test_hand_target_fails_on_an_unknown_output(tmp_path):
    result = run_hand_target(tmp_path, "logic_tb_clean.sv", "logic_reset_tb_one_unknown.sv")
    assert result.returncode != 0
    assert "Error: reset_unknowns = 1, 0 required" in result.stderr
