import subprocess

import postscript

ROOT = postscript.ROOT
SCRIPT = ROOT / "tb" / "logic_figure.sh"
CASES = postscript.CASES


def run_figure(name, log, status="0"):
    return subprocess.run(["sh", str(SCRIPT), name, str(log), status],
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
    design = f"{ROOT / 'rtl' / 'farna_seq.sv'} {tmp_path / 'farna_model.sv'}"
    result = subprocess.run(
        ["make", "--no-print-directory", "-s", "logic-signoff",
         f"SIGNOFF_DIR={tmp_path}", f"LOGIC_DESIGN={design}"],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "failures =" not in result.stdout
    assert "reset_unknowns =" not in result.stdout
