"""ngspice runs, command-line runs of the measurement module, a quadrature and constants, for the tests."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURE_LINE = re.compile(r"[a-z0-9_]+ = \S+")

# Constants of the hand calculations; ngspice simulates at 27 C by default
BOLTZMANN = 1.380649e-23
ELEMENTARY_CHARGE = 1.602176634e-19
TEMPERATURE = 300.15


def run_measure(*arguments):
    return run_module("kisaro.bench.measure", *arguments)


def run_module(module, *arguments):
    """Run a bench module and read its figures, echoing its progress lines."""
    result = subprocess.run(
        ["python3", "-m", module, *map(str, arguments)],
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


def simulate(deck, folder, check=True, **variables):
    """Run a deck in batch mode with one thread in folder, with -D for each variable."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    defines = [f"-D{name}={value}" for name, value in {"outdir": folder, **variables}.items()]
    print(f"* ngspice {deck.name} {' '.join(defines[1:])}")
    result = subprocess.run(
        ["ngspice", "-b", *defines, str(deck)],
        cwd=folder,
        env={**os.environ, "OMP_NUM_THREADS": "1"},
        capture_output=True,
        text=True,
        timeout=60,
    )
    if check:
        assert result.returncode == 0, result.stdout + result.stderr
    return result


def log_simpson(function, f_low, f_high, intervals):
    """Simpson's rule over the logarithm of frequency, for an integral over f."""
    start, stop = math.log(f_low), math.log(f_high)
    step = (stop - start) / intervals
    total = 0.0
    for i in range(intervals + 1):
        weight = 1 if i in (0, intervals) else 4 if i % 2 else 2
        frequency = math.exp(start + i * step)
        total += weight * function(frequency) * frequency
    return total * step / 3
