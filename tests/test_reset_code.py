import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCH = ROOT / "tb" / "farna_tb.sv"
BOARD = ROOT / "benches" / "board.inc"

# reset code, its width and the board.inc parameter that drives the same bank
BANKS = {
    "trim1": ("TRIM1_RESET", 7, "trim_code"),
    "trim2": ("TRIM2_RESET", 8, "trim_wide_code"),
}
ENABLES = {"EN1_RESET": 1, "EN2_RESET": 0}


def definitions(path, name, width):
    """Values of every parameter or localparam called name in one file."""
    text = path.read_text()
    found = re.findall(rf"\b(?:parameter|localparam)\b[^;]*?\b{name}\s*=\s*([^;,)\n]*)", text)
    values = []
    for value in found:
        match = re.fullmatch(rf"\s*{width}'([bd])([0-9]+)\s*", value)
        assert match, f"{path.name}: {name} = {value.strip()!r}, not a {width}-bit number"
        values.append(int(match.group(2), 2 if match.group(1) == "b" else 10))
    return values


def rtl_code(name, width):
    values = {path.name: definitions(path, name, width) for path in RTL}
    values = {file: found for file, found in values.items() if found}
    assert len(values) == 1 and len(next(iter(values.values()))) == 1, \
        f"{name} is defined {values} in the RTL, once expected"
    return next(iter(values.values()))[0]


def bench_code(name, width):
    values = definitions(BENCH, name, width)
    assert len(values) == 1, f"{BENCH.name}: {len(values)} {name} definitions"
    return values[0]


def board_code(parameter):
    found = re.findall(rf"^\.param\s+{parameter}\s*=\s*(\d+)\s*$", BOARD.read_text(), re.M)
    assert len(found) == 1, f"{BOARD.name}: {len(found)} {parameter} parameters"
    return int(found[0])


def codes(bank):
    name, width, parameter = BANKS[bank]
    result = {
        "rtl": rtl_code(name, width),
        "logic bench": bench_code(name, width),
        "board.inc": board_code(parameter),
    }
    assert 0 <= result["board.inc"] < 2 ** width
    return result


# The benches drive each bank at the register's reset code, and the logic
# bench expects that code typed in, so all three must agree.
def test_bench_code_is_the_register_reset():
    found = codes("trim1")
    assert len(set(found.values())) == 1, found


def test_wide_bench_code_is_the_register_reset():
    found = codes("trim2")
    assert len(set(found.values())) == 1, found


@pytest.mark.parametrize("name", ENABLES)
def test_enable_reset(name):
    assert rtl_code(name, 1) == ENABLES[name]
    assert bench_code(name, 1) == ENABLES[name]


# An override at an instance or a value read from the design would let the
# bench follow a slip instead of catching it.
@pytest.mark.parametrize("name", [*ENABLES, *(bank[0] for bank in BANKS.values())])
def test_reset_code_not_overridden(name):
    for path in RTL:
        text = path.read_text()
        assert not re.search(rf"\.{name}\s*\(|\bdefparam\b[^;]*\b{name}\b", text), f"{path.name} overrides {name}"
    assert not re.search(rf"\w\.{name}\b", BENCH.read_text()), f"{BENCH.name} reads {name} from the design"
