import shutil

import pytest

import postscript

ROOT = postscript.ROOT
CASES = postscript.CASES
SCRIPT = ROOT / "flow" / "flow.tcl"
LOGS = ("sta_slow.log", "sta_fast.log", "5_2_route.log", "outputs.log", "cells.log")


def assemble(folder, slow="flow_sta_slow.log", fast="flow_sta_fast.log", route="flow_route.log",
             outputs="flow_outputs.log", cells="flow_cells.log"):
    for name, case in zip(LOGS, (slow, fast, route, outputs, cells)):
        shutil.copy(CASES / case, folder / name)
    return folder


def read_figures(folder):
    return postscript.run(SCRIPT, command=["tclsh", str(SCRIPT), "--report-only", str(folder)])


def assert_figures(folder, setup, hold, violations, unflopped=0, unconstrained=0, slew_cap=0,
                   changed=0):
    result, figures = read_figures(folder)
    print(result.stdout, result.stderr)
    assert result.returncode == 0, result.stderr
    assert result.stdout.count("\n") == 7
    assert figures["setup_slack_ns"] == pytest.approx(setup, abs=1e-4)
    assert figures["hold_slack_ns"] == pytest.approx(hold, abs=1e-4)
    assert figures["violations"] == violations
    assert figures["unflopped_outputs"] == unflopped
    assert figures["unconstrained_endpoints"] == unconstrained
    assert figures["slew_cap_violations"] == slew_cap
    assert figures["driver_cells_changed"] == changed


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


# OUTPUT DRIVERS AND CONSTRAINT REPORTS
# The digital top's own logs: the output drivers of its synthesised netlist,
# the same netlist with sdo and tone_on decoded in logic, and timing reports
# with input and output delays left out and tighter slew, load and fanout
# limits.

def test_unflopped_outputs(tmp_path):
    assemble(tmp_path, outputs="flow_outputs_unflopped.log")
    assert_figures(tmp_path, 2.3086, 0.1660, 0, unflopped=2)


def test_buffers_between_flops_and_ports(tmp_path):
    # trim2 through a port buffer, sdo through two inverters, short_on through two buffers
    assemble(tmp_path, outputs="flow_outputs_buffered.log")
    assert_figures(tmp_path, 2.3086, 0.1660, 0)


def test_two_port_buffers(tmp_path):
    # The synthesised digital top after buffer_ports was run on it twice, as openroad lists it
    assemble(tmp_path, outputs="flow_outputs_port_buffers.log")
    assert_figures(tmp_path, 2.3086, 0.1660, 0)


def test_logic_behind_a_port_buffer(tmp_path):
    # trim1[2] comes from an and2 behind its port buffer, and trim2's buffered flops do not count
    assemble(tmp_path, outputs="flow_outputs_buffered_logic.log")
    assert_figures(tmp_path, 2.3086, 0.1660, 0, unflopped=1)


def test_constraint_reports_of_both_corners_add_up(tmp_path):
    # The slow corner lists an input port with no delay, an unconstrained endpoint
    # and 43 slew violators, the fast one 3 output ports with no delay, the same 3
    # as endpoints, and a fanout and 4 load violators.
    assemble(tmp_path, slow="flow_sta_slow_constraints.log", fast="flow_sta_fast_constraints.log")
    assert_figures(tmp_path, 1.7880, 0.1574, 0, unconstrained=8, slew_cap=48)


def test_constraint_report_at_slow_corner_only(tmp_path):
    assemble(tmp_path, slow="flow_sta_slow_constraints.log")
    assert_figures(tmp_path, 1.7880, 0.1660, 0, unconstrained=2, slew_cap=43)


def test_constraint_report_at_fast_corner_only(tmp_path):
    assemble(tmp_path, fast="flow_sta_fast_constraints.log")
    assert_figures(tmp_path, 2.3086, 0.1574, 0, unconstrained=6, slew_cap=5)


def test_report_longer_than_4_kb(tmp_path):
    # The routed digital top at the slow corner with a 0.6 ns transition limit and a
    # fanout limit of 6: 110 slew and 22 fanout violators, 9.7 KB of report
    assemble(tmp_path, slow="flow_sta_slow_long_types.log")
    assert_figures(tmp_path, 1.7163, 0.1660, 0, slew_cap=132)


# PORT CELLS
# The final netlist's cell on each output port against the cells that
# benches/drivers.sp simulates (buf_2 on every trim port)

def test_port_cells_changed(tmp_path):
    # trim1[6] on a buf_8 and trim2[0] on a buf_1
    assemble(tmp_path, cells="flow_cells_changed.log")
    assert_figures(tmp_path, 2.3086, 0.1660, 0, changed=2)


@pytest.mark.parametrize("case", [
    "flow_cells_missing_port.log",
    "flow_cells_twice.log",
    "flow_cells_garbled.log",
    "flow_cells_cut.log",
])
def test_bad_port_cells(tmp_path, case):
    assert_rejected(assemble(tmp_path, cells=case))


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


@pytest.mark.parametrize("slow, fast", [
    ("flow_sta_slow_setup_garbled.log", "flow_sta_fast.log"),
    ("flow_sta_slow_setup_stray.log", "flow_sta_fast.log"),
    ("flow_sta_slow_no_setup.log", "flow_sta_fast.log"),
    ("flow_sta_slow.log", "flow_sta_fast_types_garbled.log"),
    ("flow_sta_slow.log", "flow_sta_fast_types_cut.log"),
])
def test_bad_constraint_report(tmp_path, slow, fast):
    assert_rejected(assemble(tmp_path, slow=slow, fast=fast))


@pytest.mark.parametrize("case", [
    "flow_outputs_garbled.log",
    "flow_outputs_missing_port.log",
    "flow_outputs_cut.log",
    "flow_outputs_twice.log",
    "flow_outputs_buffer_unlisted.log",
    "flow_outputs_buffer_loop.log",
    "flow_outputs_through_twice.log",
])
def test_bad_output_drivers(tmp_path, case):
    assert_rejected(assemble(tmp_path, outputs=case))


def test_corner_swapped(tmp_path):
    assert_rejected(assemble(tmp_path, slow="flow_sta_fast.log"))


def test_log_twice(tmp_path):
    assemble(tmp_path)
    text = (CASES / "flow_sta_fast.log").read_text()
    (tmp_path / "sta_fast.log").write_text(text + text)
    assert_rejected(tmp_path)
