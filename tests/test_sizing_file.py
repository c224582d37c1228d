"""The SKY130 input device: sizing file, schematic netlist and a fresh sizing."""

import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from kisaro import kits

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "design" / "sky130" / "sizing.json"
KIT = kits.load("sky130")
PARAMETER = re.compile(r"(\w+)=(\S+)")


def input_devices(text):
    """Instance lines of the csa cell whose gate is the input, with their parameters."""
    lines, cell = [], None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            cell = words[1].lower()
        elif words[0].lower() == ".ends":
            cell = None
        elif cell == "csa" and words[0].upper().startswith("X") and len(words) > 5 \
                and words[2] == "in" and words[5].endswith(KIT.model):
            lines.append((words[0], dict(PARAMETER.findall(line))))
    return lines


def test_schematic_input_device_follows_the_sizing_file(netlist):
    sizing = json.loads(SIZING.read_text())
    drawn = sizing["drawn"]
    devices = input_devices(Path(netlist).read_text())
    print(f"* input devices {[name for name, _ in devices]}, sizing file {drawn}")
    assert len(devices) == drawn["instances"]
    for name, parameters in devices:
        assert float(parameters["W"]) == pytest.approx(drawn["instance_width_um"], abs=1e-6), name
        assert float(parameters["L"]) == pytest.approx(drawn["length_um"], abs=1e-6), name
        assert int(parameters["nf"]) == drawn["fingers_per_instance"], name
        assert float(parameters["W"]) <= KIT.instance_width_max * 1e6, name
        assert parameters.get("mult", "1") == "1" and parameters.get("m", "1") == "1", name


def test_sizing_file_is_what_make_sizing_writes_now(tmp_path):
    line = next(line for line in (ROOT / "Makefile").read_text().splitlines()
                if line.startswith("SKY130_SIZING_ARGS :="))
    output = tmp_path / "sizing.json"
    arguments = [*line.split(":=", 1)[1].split(), "--no-check", "--write", str(output)]
    print(f"* kisaro size --kit sky130 {' '.join(arguments)}")
    result = subprocess.run([sys.executable, "-m", "kisaro", "size", "--kit", "sky130",
                             *arguments], cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    fresh = json.loads(output.read_text())
    sizing = json.loads(SIZING.read_text())
    for key in ("inputs", "optimum", "drawn"):
        assert fresh[key] == sizing[key], key


def test_input_devices_of_a_garbled_line():
    text = ".subckt csa vdd vss in out\nXM1A nd in\n.ends\n"
    assert input_devices(text) == []
