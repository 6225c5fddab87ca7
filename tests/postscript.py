import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def run(script, *arguments, env=None, command=None):
    """Run a post script as the sign-off tool does and return its result and printed figures."""
    result = subprocess.run(
        command or [sys.executable, str(script), *arguments],
        cwd=ROOT, env=env, capture_output=True, text=True, timeout=120,
    )
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures


def assert_rejected(result, figures):
    assert result.returncode != 0
    assert result.stderr.lstrip().startswith("Error:")
    assert figures == {}
