import shutil

import pytest

import postscript

ROOT = postscript.ROOT
CASES = postscript.CASES
SCRIPT = ROOT / "flow" / "flow.tcl"
LOGS = ("sta_slow.log", "sta_fast.log", "5_2_route.log")


def assemble(folder, slow="flow_sta_slow.log", fast="flow_sta_fast.log", route="flow_route.log"):
    for name, case in zip(LOGS, (slow, fast, route)):
        if case is not None:
            shutil.copy(CASES / case, folder / name)
    return folder


def read_figures(folder):
    return postscript.run(SCRIPT, command=["tclsh", str(SCRIPT), "--report-only", str(folder)])


def assert_figures(folder, setup, hold, violations):
    result, figures = read_figures(folder)
    print(result.stdout, result.stderr)
    assert result.returncode == 0, result.stderr
    assert result.stdout.count("\n") == 3
    assert figures["setup_slack_ns"] == pytest.approx(setup, abs=1e-4)
    assert figures["hold_slack_ns"] == pytest.approx(hold, abs=1e-4)
    assert figures["violations"] == violations


def assert_rejected(folder):
    result, figures = read_figures(folder)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert result.stderr.startswith("Error:")
    assert figures == {}


# KNOWN ANSWERS
# The clean logs are the routed sequencer's own, with setup worst at the slow
# corner and hold worst at the fast one.

def test_clean_run(tmp_path):
    assert_figures(assemble(tmp_path), 2.3086, 0.1660, 0)


def test_worst_corner_reversed_and_negative(tmp_path):
    assemble(tmp_path, slow="flow_sta_slow_hold_miss.log", fast="flow_sta_fast_setup_miss.log")
    assert_figures(tmp_path, -0.4120, -0.0520, 0)


def test_setup_miss_at_fast_corner(tmp_path):
    assemble(tmp_path, fast="flow_sta_fast_setup_miss.log")
    assert_figures(tmp_path, -0.4120, 0.1660, 0)


def test_hold_miss_at_slow_corner(tmp_path):
    assemble(tmp_path, slow="flow_sta_slow_hold_miss.log")
    assert_figures(tmp_path, 2.3086, -0.0520, 0)


def test_last_router_count(tmp_path):
    # The router counts 3, 3 and then 2 violations, and only the last stands.
    assemble(tmp_path, route="flow_route_drc.log")
    assert_figures(tmp_path, 2.3086, 0.1660, 2)


def test_unrouted_and_open_nets(tmp_path):
    # Two unrouted nets and one open at the slow corner, one unrouted net at the fast one
    assemble(tmp_path, slow="flow_sta_slow_open.log", fast="flow_sta_fast_open.log", route="flow_route_drc.log")
    assert_figures(tmp_path, 2.3086, 0.1660, 5)


def test_open_nets_worse_at_fast_corner(tmp_path):
    assemble(tmp_path, fast="flow_sta_fast_open.log")
    assert_figures(tmp_path, 2.3086, 0.1660, 1)


def test_open_nets_worse_at_slow_corner(tmp_path):
    assemble(tmp_path, slow="flow_sta_slow_open.log")
    assert_figures(tmp_path, 2.3086, 0.1660, 3)


# MISSING OR GARBLED

@pytest.mark.parametrize("name", LOGS)
def test_missing_log(tmp_path, name):
    assemble(tmp_path)
    (tmp_path / name).unlink()
    assert_rejected(tmp_path)


def test_missing_folder(tmp_path):
    assert_rejected(tmp_path / "none")


@pytest.mark.parametrize("case", [
    "flow_sta_slow_garbled.log",
    "flow_sta_slow_inf.log",
    "flow_sta_slow_cut.log",
])
def test_bad_timing_log(tmp_path, case):
    assert_rejected(assemble(tmp_path, slow=case))


@pytest.mark.parametrize("case", ["flow_route_garbled.log", "flow_route_cut.log"])
def test_bad_route_log(tmp_path, case):
    assert_rejected(assemble(tmp_path, route=case))


def test_corner_swapped(tmp_path):
    assert_rejected(assemble(tmp_path, slow="flow_sta_fast.log"))


def test_log_twice(tmp_path):
    assemble(tmp_path)
    text = (CASES / "flow_sta_fast.log").read_text()
    (tmp_path / "sta_fast.log").write_text(text + text)
    assert_rejected(tmp_path)
