"""The schematics of each kit and their xschem netlists."""

import re
from pathlib import Path

import pytest

from kisaro import units

ROOT = Path(__file__).resolve().parents[1]
CELLS = {"csa_shaper": "in out vdd vss", "bias": "vdd vss vbn vbp",
         "csa": "vdd vss in out vbn vbp vfb", "shaper": "vdd vss in out vbn vfb"}
MODEL_WIDTH_UM = 100.0

# Transistor models of each kit, their width parameter and its scale to micrometres
TRANSISTORS = {"sky130": ("fet_01v8", "W", 1.0), "sg13g2": ("sg13_", "w", 1e6)}


@pytest.fixture(params=sorted(TRANSISTORS))
def kit(request):
    return request.param


@pytest.fixture
def kit_netlist(kit, request):
    return request.getfixturevalue("netlist" if kit == "sky130" else f"{kit}_netlist")


def statements(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw.strip())
    return lines


def test_every_cell_has_its_ports(kit, kit_netlist):
    text = kit_netlist.read_text()
    for cell, ports in CELLS.items():
        print(f"checking {kit} {cell}")
        assert re.search(rf"^\.subckt {cell} {ports}$", text, re.M), cell


def test_no_xhigh_po_in_the_channel(netlist):
    assert "xhigh_po" not in netlist.read_text()
    for schematic in (ROOT / "design" / "sky130").glob("*.sch"):
        assert "xhigh_po" not in schematic.read_text(), schematic.name


def test_own_subcircuits_have_no_multiplier(kit_netlist):
    for line in statements(kit_netlist):
        words = line.split()
        if words[0].upper() in ("XBIAS", "XCSA", "XSH"):
            assert not any(word.lower().startswith("m=") for word in words), line


def test_no_transistor_is_wider_than_its_model(kit, kit_netlist):
    model, width, scale = TRANSISTORS[kit]
    count = 0
    for line in statements(kit_netlist):
        words = line.split()
        if model in line and words[0].startswith("X"):
            value = re.search(rf"\b{width}=(\S+)", line).group(1)
            assert units.parse(value, "", words[0]) * scale <= MODEL_WIDTH_UM, line
            count += 1
    print(f"{kit}: {count} transistors within {MODEL_WIDTH_UM} um")
    assert count > 0


def test_schematics_are_wired(kit):
    for schematic in (ROOT / "design" / kit).glob("*.sch"):
        wires = [line for line in schematic.read_text().splitlines() if line.startswith("N ")]
        print(f"{kit} {schematic.name}: {len(wires)} wires")
        assert len(wires) >= 20, schematic.name


def test_labels_join_only_bias_and_supply_nets(kit):
    shared = {"vdd", "vss", "vbn", "vbp", "vbpc", "vcn", "vcp", "vtp", "vfb", "vref"}
    for schematic in (ROOT / "design" / kit).glob("*.sch"):
        names = re.findall(r"^C \{devices/lab_pin\.sym\} .* lab=([^ }]+)", schematic.read_text(), re.M)
        repeated = {name for name in names if names.count(name) > 1}
        print(f"{kit} {schematic.name}: labels used more than once: {sorted(repeated)}")
        assert repeated <= shared, schematic.name


# The kit's rppd symbol prints its value attribute, whose default is an expression
# that this xschem leaves unevaluated, so the sheets give each resistor's value.

RPPD = re.compile(r"C \{sg13g2_pr/rppd\.sym\}[^{]*\{name=(\w+)\n(.*?)\n\}", re.S)


def rppd_ohms(width, length):
    """The nominal resistance of an unbent rppd segment, as the kit's symbol computes it."""
    return 70.0e-6 / width + 260.0 * length / (width + 6.0e-9)


def rppd_values(text):
    found = []
    for name, body in RPPD.findall(text):
        attributes = dict(line.split("=", 1) for line in body.splitlines() if "=" in line)
        found.append((name, attributes))
    return found


def test_rppd_values_follow_their_size():
    count = 0
    for schematic in sorted((ROOT / "design" / "sg13g2").glob("*.sch")):
        for name, attributes in rppd_values(schematic.read_text()):
            assert attributes.get("b") == "0", f"{schematic.name} {name}: a bent resistor"
            expected = rppd_ohms(float(attributes["w"]), float(attributes["l"]))
            value = units.parse(attributes["value"], "", name)
            print(f"{schematic.name} {name}: {value:.5g} ohm, size gives {expected:.5g} ohm")
            assert value == pytest.approx(expected, rel=1e-3), f"{schematic.name} {name}"
            count += 1
    assert count >= 10


@pytest.mark.parametrize("value, passes", [("74.65k", True), ("74.8k", False), ("149.3k", False)])
def test_rppd_value_tolerance(value, passes):
    expected = rppd_ohms(0.5e-6, 145e-6)
    assert (units.parse(value, "", "R1") == pytest.approx(expected, rel=1e-3)) == passes


def test_rppd_value_missing_fails():
    text = "C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R9\nw=0.5e-6\nl=10e-6\nb=0\nm=1\n}\n"
    name, attributes = rppd_values(text)[0]
    with pytest.raises(KeyError):
        units.parse(attributes["value"], "", name)
