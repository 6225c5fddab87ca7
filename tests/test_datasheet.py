import importlib.util
import math

import pytest

import postscript

ROOT = postscript.ROOT
CASES = postscript.CASES

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


# WORST VALUE OF A ROW
@pytest.mark.parametrize("entries", [
    [("tt", 13.0, "dB"), ("ss_hot", 12.5, "dB")],
    [("ss_hot", 12.5, "dB"), ("tt", 13.0, "dB")],
])
def test_worst_of_a_minimum(entries):
    assert datasheet.worst({"name": "gain", "min": 12}, entries) == ("ss_hot", 12.5, "dB")


@pytest.mark.parametrize("entries", [
    [("tt", 1.4, "nV/rtHz"), ("ff_cold", 1.5, "nV/rtHz")],
    [("ff_cold", 1.5, "nV/rtHz"), ("tt", 1.4, "nV/rtHz")],
])
def test_worst_of_a_maximum(entries):
    assert datasheet.worst({"name": "irn", "max": 2.3}, entries)[0] == "ff_cold"


@pytest.mark.parametrize("entries", [
    [("tt", -31.5, "dB"), ("ss_hot", -37.8, "dB")],
    [("ss_hot", -37.8, "dB"), ("tt", -31.5, "dB")],
])
def test_worst_of_a_window(entries):
    assert datasheet.worst({"name": "tone", "min": -38, "max": -30}, entries)[1] == -37.8


def test_worst_of_no_limit_needs_one_value():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst({"name": "gain500"}, [("tt", 15.0, "dB"), ("ss_hot", 13.0, "dB")])
    assert datasheet.worst({"name": "gain500"}, [("tt", 15.0, "dB")]) == ("tt", 15.0, "dB")


def test_worst_needs_values():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst({"name": "gain", "min": 12}, [])


# NOISE CONTRIBUTORS
# the resistor's pieces add in power, every figure is divided by the gain of 5 at 500 MHz
def test_contributors_known_answer():
    frequency, devices = datasheet.read_contributors(CASES / "datasheet_noise" / "noise_contributors.txt")
    assert frequency == 5e8
    assert devices["xdut.xcore.xm8"][0] == pytest.approx(4e-9)
    assert devices["xdut.xcore.x1049"][0] == pytest.approx(2e-9)
    assert devices["xdut.xtank.xtiep"][0] == pytest.approx(3e-9)
    assert devices["xdut.xbufp.xfollow"][0] == pytest.approx(1e-9)
    assert devices["xdut.xbufp.xwell"] == (pytest.approx(1e-12), "diode")
    assert devices["xdut.xcore.x1049"][1] == "resistor"
    assert "rtone1" not in "".join(devices)
    table = datasheet.contributor_table(CASES / "datasheet_noise", "case")
    rows = [line for line in table.splitlines() if line.startswith("| xdut")]
    assert [row.split("|")[1].strip() for row in rows] == [
        "xdut.xcore.xm8", "xdut.xtank.xtiep", "xdut.xcore.x1049", "xdut.xbufp.xfollow", "xdut.xbufp.xwell"]
    total = math.sqrt(16 + 9 + 4 + 1 + 1e-6)
    assert f"{total / 5:.3f} nV/rtHz in all" in table
    assert "| 0.800 | 53.3% |" in rows[0]
    assert "sn gnp outn" in rows[0]
    assert "mid outn vss" not in table
    assert "outp mid vss" in rows[2]


@pytest.mark.parametrize("folder", ["datasheet_noise_no_frequency", "datasheet_noise_no_gain", "datasheet_absent"])
def test_contributors_bad_input(folder):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.contributor_table(CASES / folder, "case")


# VALUES TABLE
def test_values_read():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    assert values["gain_band"] == [("tt", 15.2, "dB"), ("ss_hot low", 13.4, "dB")]


@pytest.mark.parametrize("case", [
    "datasheet_values_short_line.csv", "datasheet_values_garbled.csv", "datasheet_values_nan.csv",
    "datasheet_values_header.csv", "datasheet_values_absent.csv",
])
def test_values_bad_input(case):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(CASES / case)


def test_folder_names():
    assert datasheet.folder_of("ff_cold temp=105") == "ff_cold_temp_105"
    assert datasheet.folder_of("tt sample 3") == "tt_sample_3"


# TUNING BANK
# a run folder laid out as signoff leaves the trim bench's logs, one a corner
def trim_run(tmp_path, logs):
    for corner, case in logs.items():
        folder = tmp_path / "spec" / "trim" / corner
        folder.mkdir(parents=True)
        if case is not None:
            (folder / "command.log").write_text((CASES / case).read_text())
    return tmp_path


# each corner is a row, in the order given, with every figure in its own column
def test_trim_section_known_answer(tmp_path):
    run = trim_run(tmp_path, {"tt": "datasheet_trim_tt.log", "ss_hot": "datasheet_trim_ss_hot.log"})
    text = datasheet.trim_section(run, ["ss_hot", "tt"])
    rows = [line for line in text.splitlines() if line.startswith("| ss_hot") or line.startswith("| tt")]
    assert rows[0].startswith("| ss_hot | 381.3 | 562.4 | 2.52 | 0 | 61, 3.91 | 29, 3.38 | 5, 2.88 | 1.526 | -32.9, -39.4 |")
    assert rows[1].startswith("| tt | 407.5 | 593.3 | 2.10 | 0 | 84, 3.37 | 47, 2.93 | 19, 2.59 | 1.238 | -31.3, -37.7 |")


@pytest.mark.parametrize("case", ["datasheet_trim_no_code.log", "datasheet_trim_twice.log", "datasheet_trim_garbled.log",
                                  "datasheet_trim_nan.log", None])
def test_trim_section_needs_every_figure_once(tmp_path, case):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.trim_section(trim_run(tmp_path, {"tt": case}), ["tt"])


# FAULTS
# the same faults in either finishing order give the same table
@pytest.mark.parametrize("order", [["b_fault", "a_fault"], ["a_fault", "b_fault"]])
def test_faults_sorted(order):
    texts = {"a_fault": "caught by spec:x: 3 (at most 0) at tt", "b_fault": "caught by lvs"}
    report = {"checks": {"faults": {"items": [{"name": name, "text": texts[name]} for name in order]}}}
    lines = datasheet.faults_section([report]).splitlines()
    assert lines[2:] == ["| a_fault | caught by spec:x: 3 (at most 0) at tt |", "| b_fault | caught by lvs |"]


# a printed row at several corners shows its range, whichever order the corners come in
@pytest.mark.parametrize("entries", [
    [("tt", 0.021, "us"), ("ff_cold", 0.016, "us"), ("ss_cold_low", 0.019, "us")],
    [("ss_cold_low", 0.019, "us"), ("ff_cold", 0.016, "us"), ("tt", 0.021, "us")],
])
def test_printed_row_range(entries):
    config = {"spec": [{"name": "recovery_blank_02db", "figure": "recovery.recovery_02db_us", "stretch": True,
                        "about": "to 0.2 dB", "unit": "us"}]}
    report = {"checks": {"spec": {"items": [], "notes": ["stretch row recovery_blank_02db, measured"]}}}
    table = datasheet.results_table(config, "farna", report, {"recovery_blank_02db": entries}, set())
    assert "| 0.01600 to 0.02100 | us | ff_cold to tt |" in table


# CHANNEL 2 BANK
# the trim_wide bench's log of a tt run, two rows a corner, one for each class coil
def test_trim_wide_section_known_answer(tmp_path):
    folder = tmp_path / "spec" / "trim_wide" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text((CASES / "datasheet_trim_wide_tt.log").read_text())
    rows = datasheet.trim_wide_section(tmp_path, ["tt"]).splitlines()[2:]
    assert rows[0] == "| tt | 4 nH, Q 15 | 403.2 | 731.8 | 1.45 | 0 | 183, 2.69 | 127, 2.37 | 86, 2.14 |"
    assert rows[1] == "| tt | 6 nH, Q 30 | 329.5 | 596.5 | 2.15 | 0 | 85, 1.65 | 47, 1.61 | 20, 1.52 |"


@pytest.mark.parametrize("case", ["datasheet_trim_wide_no_nf.log", None])
def test_trim_wide_section_needs_every_figure(tmp_path, case):
    folder = tmp_path / "spec" / "trim_wide" / "tt"
    folder.mkdir(parents=True)
    if case:
        (folder / "command.log").write_text((CASES / case).read_text())
    with pytest.raises(datasheet.DatasheetError):
        datasheet.trim_wide_section(tmp_path, ["tt"])
