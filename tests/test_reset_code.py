import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def reset_codes():
    codes = {}
    for name in ("rtl/farna_reg.sv", "rtl/farna_logic.sv"):
        text = (ROOT / name).read_text()
        found = re.findall(r"parameter\s+logic\s+\[6:0\]\s+TRIM1_RESET\s*=\s*7'd(\d+)", text)
        assert len(found) == 1, f"{name}: {len(found)} TRIM1_RESET parameters"
        codes[name] = int(found[0])
    text = (ROOT / "benches/board.inc").read_text()
    found = re.findall(r"^\.param\s+trim_code\s*=\s*(\d+)\s*$", text, re.M)
    assert len(found) == 1, f"benches/board.inc: {len(found)} trim_code parameters"
    codes["benches/board.inc"] = int(found[0])
    return codes


# The benches drive the bank at the register's reset code, so both must agree.
def test_bench_code_is_the_register_reset():
    codes = reset_codes()
    assert len(set(codes.values())) == 1, codes
    assert 0 <= codes["benches/board.inc"] <= 127
