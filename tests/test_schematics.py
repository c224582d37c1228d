"""The sky130 schematics and their xschem netlist."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "sky130"
CELLS = {"csa_shaper": "in out vdd vss", "bias": "vdd vss vbn vbp",
         "csa": "vdd vss in out vbn vbp vfb", "shaper": "vdd vss in out vbn vfb"}
MODEL_WIDTH_UM = 100.0


def statements(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw.strip())
    return lines


def test_every_cell_has_its_ports(netlist):
    text = netlist.read_text()
    for cell, ports in CELLS.items():
        print(f"checking {cell}")
        assert re.search(rf"^\.subckt {cell} {ports}$", text, re.M), cell


def test_no_xhigh_po_in_the_channel(netlist):
    assert "xhigh_po" not in netlist.read_text()
    for schematic in DESIGN.glob("*.sch"):
        assert "xhigh_po" not in schematic.read_text(), schematic.name


def test_own_subcircuits_have_no_multiplier(netlist):
    for line in statements(netlist):
        words = line.split()
        if words[0].upper() in ("XBIAS", "XCSA", "XSH"):
            assert not any(word.lower().startswith("m=") for word in words), line


def test_no_transistor_is_wider_than_its_model(netlist):
    for line in statements(netlist):
        words = line.split()
        if "fet_01v8" in line and words[0].startswith("X"):
            width = float(re.search(r"\bW=([0-9.]+)", line).group(1))
            assert width <= MODEL_WIDTH_UM, line


def test_schematics_are_wired():
    for schematic in DESIGN.glob("*.sch"):
        wires = [line for line in schematic.read_text().splitlines() if line.startswith("N ")]
        print(f"{schematic.name}: {len(wires)} wires")
        assert len(wires) >= 20, schematic.name


def test_labels_join_only_bias_and_supply_nets():
    shared = {"vdd", "vss", "vbn", "vbp", "vbpc", "vcn", "vcp", "vtp", "vfb", "vref"}
    for schematic in DESIGN.glob("*.sch"):
        names = re.findall(r"^C \{devices/lab_pin\.sym\} .* lab=([^ }]+)", schematic.read_text(), re.M)
        repeated = {name for name in names if names.count(name) > 1}
        print(f"{schematic.name}: labels used more than once: {sorted(repeated)}")
        assert repeated <= shared, schematic.name

