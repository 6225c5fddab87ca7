import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# register parameter, its width and the board.inc parameter that drives the same bank
BANKS = {
    "trim1": ("TRIM1_RESET", 7, "trim_code"),
    "trim2": ("TRIM2_RESET", 8, "trim_wide_code"),
}


def reset_codes(bank):
    parameter, width, bench_parameter = BANKS[bank]
    codes = {}
    for name in ("rtl/farna_reg.sv", "rtl/farna_logic.sv"):
        text = (ROOT / name).read_text()
        pattern = rf"parameter\s+logic\s+\[{width - 1}:0\]\s+{parameter}\s*=\s*{width}'d(\d+)"
        found = re.findall(pattern, text)
        assert len(found) == 1, f"{name}: {len(found)} {parameter} parameters"
        codes[name] = int(found[0])
    text = (ROOT / "benches/board.inc").read_text()
    found = re.findall(rf"^\.param\s+{bench_parameter}\s*=\s*(\d+)\s*$", text, re.M)
    assert len(found) == 1, f"benches/board.inc: {len(found)} {bench_parameter} parameters"
    codes["benches/board.inc"] = int(found[0])
    return codes


# The benches drive each bank at the register's reset code, so both must agree.
def test_bench_code_is_the_register_reset():
    codes = reset_codes("trim1")
    assert len(set(codes.values())) == 1, codes
    assert 0 <= codes["benches/board.inc"] <= 127


def test_wide_bench_code_is_the_register_reset():
    codes = reset_codes("trim2")
    assert len(set(codes.values())) == 1, codes
    assert 0 <= codes["benches/board.inc"] <= 255
