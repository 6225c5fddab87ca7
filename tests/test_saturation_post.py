import os

import pytest

import postscript

ROOT = postscript.ROOT
SCRIPT = ROOT / "benches" / "saturation_post.py"
CASES = postscript.CASES
assert_rejected = postscript.assert_rejected
NETLISTS = ["saturation_cells.spice", "saturation_run.sp"]


def run_post(show, netlists=NETLISTS):
    return postscript.run(SCRIPT, str(CASES / show), *(str(CASES / name) for name in netlists))


# KNOWN ANSWERS
# Margins are |vds| - vdsat of each device found by its nets, whichever way the
# extraction lists drain and source and whatever sign show gives a pfet's vds.

def test_tail_worst():
    result, figures = run_post("saturation_show.txt")
    assert result.returncode == 0, result.stderr
    assert figures["margin_tail_n_v"] == pytest.approx(0.143)
    assert figures["margin_tail_p_v"] == pytest.approx(0.060)
    assert figures["margin_pair_n_v"] == pytest.approx(0.46)
    assert figures["margin_pair_p_v"] == pytest.approx(0.19)
    assert figures["margin_cmfb_tail_v"] == pytest.approx(0.09)
    assert figures["margin_sink_v"] == pytest.approx(0.25)
    assert figures["margin_min_v"] == pytest.approx(0.060)
    assert "least margin at xdut.xcore.xm2" in result.stdout


def test_sink_worst():
    # the pfet pair's two values swap places and the second follower's sink is now the least
    result, figures = run_post("saturation_show_sink_worst.txt")
    assert result.returncode == 0, result.stderr
    assert figures["margin_tail_p_v"] == pytest.approx(0.160)
    assert figures["margin_pair_p_v"] == pytest.approx(0.19)
    assert figures["margin_sink_v"] == pytest.approx(0.03)
    assert figures["margin_min_v"] == pytest.approx(0.03)
    assert "least margin at xdut.xbufn.xsink" in result.stdout


def test_signoff_folder(tmp_path):
    for source, name in (("saturation_show.txt", "saturation_show.txt"),
                         ("saturation_cells.spice", "cells.spice"), ("saturation_run.sp", "run.sp")):
        (tmp_path / name).write_text((CASES / source).read_text())
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result, figures = postscript.run(SCRIPT, env=env)
    assert result.returncode == 0, result.stderr
    assert figures["margin_min_v"] == pytest.approx(0.060)


# BROKEN INPUT

@pytest.mark.parametrize("show, netlists, message", [
    ("saturation_show_missing.txt", NETLISTS, "not found"),
    ("saturation_show_garbled.txt", NETLISTS, "not a number"),
    ("saturation_show_nan.txt", NETLISTS, "is nan"),
    ("saturation_show_short_row.txt", NETLISTS, "values for 3 devices"),
    ("saturation_show_missing_device.txt", NETLISTS, "0 entries for xdut.xcore.xm7"),
    ("saturation_show_cut_names.txt", NETLISTS, "0 entries for xdut.xbufn.xsink"),
    ("saturation_show.txt", ["saturation_cells_no_cmfb_tail.spice", "saturation_run.sp"], "gate ncmfb"),
    ("saturation_show.txt", ["saturation_cells.spice"], "no instance of farna_buffer"),
    ("saturation_show.txt", ["saturation_cells.spice", "saturation_missing.sp"], "not found"),
    ("saturation_run.sp", NETLISTS, "no device table"),
])
def test_broken_input_fails(show, netlists, message):
    result, figures = run_post(show, netlists)
    assert_rejected(result, figures)
    assert message in result.stderr
