"""Command-line runs of the measurement module for the tests."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURE_LINE = re.compile(r"[a-z0-9_]+ = \S+")


def run_measure(*arguments):
    result = subprocess.run(
        ["python3", "-m", "kisaro.measure", *map(str, arguments)],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=60,
    )
    figures = {}
    for line in result.stdout.splitlines():
        if line.startswith("*"):
            print(line)
            continue
        assert FIGURE_LINE.fullmatch(line), f"stray stdout line: {line!r}"
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures
