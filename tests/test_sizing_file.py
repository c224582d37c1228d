"""The input device of each kit: sizing file, schematic netlist and a fresh sizing."""

import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from kisaro import kits, units

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "design" / "sky130" / "sizing.json"
KIT = kits.load("sky130")
SG13G2_SIZING = ROOT / "design" / "sg13g2" / "sizing.json"
SG13G2 = kits.load("sg13g2")
PARAMETER = re.compile(r"(\w+)=(\S+)")


def input_devices(text, model=KIT.model):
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
                and words[2] == "in" and words[5].endswith(model):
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


def test_sg13g2_schematic_input_devices_follow_the_sizing_file(sg13g2_netlist):
    drawn = json.loads(SG13G2_SIZING.read_text())["drawn"]
    devices = input_devices(Path(sg13g2_netlist).read_text(), SG13G2.model)
    print(f"* input devices {[name for name, _ in devices]}, sizing file {drawn}")
    assert len(devices) == drawn["instances"]
    for name, parameters in devices:
        width, length = (units.parse(parameters[key], "", name) * 1e6 for key in ("w", "l"))
        assert width == pytest.approx(drawn["instance_width_um"], abs=1e-6), name
        assert length == pytest.approx(drawn["length_um"], abs=1e-6), name
        assert int(parameters["ng"]) == drawn["fingers_per_instance"], name
        assert width <= SG13G2.instance_width_max * 1e6, name
        assert parameters.get("m", "1") == "1", name


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_sizing_file_is_what_make_sizing_writes_now(tmp_path, kit):
    line = next(line for line in (ROOT / "Makefile").read_text().splitlines()
                if line.startswith(f"{kit.upper()}_SIZING_ARGS :="))
    output = tmp_path / "sizing.json"
    arguments = [*line.split(":=", 1)[1].split(), "--no-check", "--write", str(output)]
    print(f"* kisaro size --kit {kit} {' '.join(arguments)}")
    result = subprocess.run([sys.executable, "-m", "kisaro", "size", "--kit", kit,
                             *arguments], cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    fresh = json.loads(output.read_text())
    sizing = json.loads((ROOT / "design" / kit / "sizing.json").read_text())
    for key in ("inputs", "optimum", "drawn"):
        assert fresh[key] == sizing[key], key


def test_input_devices_of_a_garbled_line():
    text = ".subckt csa vdd vss in out\nXM1A nd in\n.ends\n"
    assert input_devices(text) == []
