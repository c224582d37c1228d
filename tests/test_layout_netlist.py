"""The layout's reader of the schematic netlist, and make layout's stop on a mismatch."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LAYOUT = ROOT / "layout" / "sky130"
READER = LAYOUT / "netlist.tcl"
CASES = ROOT / "tests" / "cases" / "layout"
TWO_CELLS = (CASES / "two_cells.spice").read_text()
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def run_tcl(body):
    assert shutil.which("tclsh"), "tclsh is not on PATH"
    script = f"source {{{READER}}}\nif {{[catch {{{body}}} message]}} {{puts \"ERROR $message\"; exit 1}}\n"
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=60)
    print(result.stdout + result.stderr)
    return result


def read(path, top="top"):
    """Devices of a netlist as {name: (model, params, conns)}, or the error text."""
    result = run_tcl(f"""
        lassign [kis::read_netlist {{{path}}} {top}] ports devices
        puts "PORTS $ports"
        foreach d $devices {{
            puts "DEVICE [lindex $d 0] [lindex $d 1] [join [lindex $d 2] ,] [join [lindex $d 3] ,]"
        }}""")
    if result.returncode:
        error = [line for line in result.stdout.splitlines() if line.startswith("ERROR ")]
        assert error, "the reader failed without an error line"
        return error[0]
    devices = {}
    for line in result.stdout.splitlines():
        if line.startswith("DEVICE "):
            _, name, model, params, conns = line.split(" ")
            words = params.split(","), conns.split(",")
            devices[name] = (model, dict(zip(words[0][::2], words[0][1::2])),
                             dict(zip(words[1][::2], words[1][1::2])))
    return devices


def test_two_cells_flatten_with_their_names_sizes_and_nets(tmp_path):
    devices = read(CASES / "two_cells.spice")
    assert devices == {
        "a_m1": ("sky130_fd_pr__nfet_01v8_lvt", {"w": "2", "l": "0.5", "nf": "2"},
                 {"d": "xa_mid", "g": "a", "s": "vss", "b": "vss"}),
        "a_m2": ("sky130_fd_pr__pfet_01v8_lvt", {"w": "4", "l": "1", "nf": "1"},
                 {"d": "n", "g": "xa_mid", "s": "vdd", "b": "vdd"}),
        "a_c1": ("sky130_fd_pr__cap_mim_m3_1", {"w": "5", "l": "6"},
                 {"top": "xa_mid", "bot": "n"}),
        "r1": ("sky130_fd_pr__res_high_po_0p35", {"l": "20"},
               {"m": "n", "p": "b", "b": "vss"}),
    }


GARBLED = {
    "unbalanced_quote": ("nrd='0.29 / W'", "nrd='0.29 / W", ":9: unbalanced quote"),
    "no_value": ("W=4 nf=1", "W= nf=1", "'W=' is not a parameter"),
    "not_a_number": ("W=4 nf=1", "W=four nf=1", "W=four is not a positive number"),
    "negative_length": ("W=5 L=6", "W=5 L=-6", "L=-6 is not a positive number"),
    "multiplier": ("nf=1 mult=1 m=1", "nf=1 mult=2 m=2", "a_m2: M=2"),
    "mim_multiplier": ("MF=1 m=1", "MF=2 m=1", "a_c1: MF=2"),
    "unknown_model": ("sky130_fd_pr__pfet_01v8_lvt", "nokit_pfet",
                      "model nokit_pfet is not a device the layout draws"),
    "node_count": ("XM2 out mid vdd vdd", "XM2 out mid vdd", "a_m2 has 3 nodes"),
    "port_count": ("XA a n vdd vss amp", "XA a n vdd amp", "XA has 3 nodes, amp has 4 ports"),
    "no_ends": ("m=1\n.ends\n.end", "m=1\n.end", "subcircuit amp has no .ends"),
    "outside": ("\n.end\n", "\nXM9 a b vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1\n.end\n",
                "XM9 outside a subcircuit"),
    "plain_resistor": ("XC1 mid out sky130_fd_pr__cap_mim_m3_1 W=5 L=6 MF=1 m=1",
                       "R1 mid out 1k", "line not read by the layout: R1 mid out 1k"),
    "no_fingers": ("W=4 nf=1 mult=1", "W=4 mult=1", "a_m2 has no NF"),
    "twice": ("XM2 out", "XM1 out", "XM1 appears twice in amp"),
    "stray_word": ("W=4 nf=1", "W=4 nf=1 stray", "'stray' is not a parameter"),
    "leading_continuation": ("** two cells", "+ L=1\n** two cells", "continuation without a line"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_a_garbled_netlist_stops_with_its_line(tmp_path, case):
    old, new, message = GARBLED[case]
    assert TWO_CELLS.count(old) == 1, f"{case}: the edit does not apply once"
    path = tmp_path / f"{case}.spice"
    path.write_text(TWO_CELLS.replace(old, new))
    error = read(path)
    assert isinstance(error, str) and message in error, error


def test_a_missing_netlist_or_cell_stops(tmp_path):
    assert "no netlist" in read(tmp_path / "absent.spice")
    assert "has no subcircuit channel" in read(CASES / "two_cells.spice", top="channel")
    empty = tmp_path / "empty.spice"
    empty.write_text("")
    assert "has no subcircuit top" in read(empty)


def script_rows():
    text = (LAYOUT / "csa_shaper.tcl").read_text()
    block = re.search(r"^set rows \{\n(.*?)^\}", text, re.S | re.M).group(1)
    return block.strip()


def test_the_channel_netlist_is_placed_whole(netlist):
    devices = read(netlist, top="csa_shaper")
    assert isinstance(devices, dict), devices
    placed = script_rows().replace("{", " ").replace("}", " ").split()
    assert sorted(placed) == sorted(devices)
    counts = {cell: sum(name.startswith(f"{cell}_") for name in devices) for cell in ("bias", "csa", "sh")}
    assert counts == {"bias": 13, "csa": 31, "sh": 27}


def make_layout(tmp_path, netlist_text):
    """Run the layout script on a copy whose netlist is the given text."""
    assert shutil.which("magic"), "magic is not on PATH"
    (tmp_path / "layout" / "sky130").mkdir(parents=True)
    for name in ("csa_shaper.tcl", "lib.tcl", "netlist.tcl"):
        shutil.copy(LAYOUT / name, tmp_path / "layout" / "sky130" / name)
    (tmp_path / "build" / "sky130" / "layout").mkdir(parents=True)
    (tmp_path / "build" / "sky130" / "csa_shaper.spice").write_text(netlist_text)
    stale = tmp_path / "build" / "sky130" / "layout" / "csa_shaper.gds"
    stale.write_text("stale GDS of an earlier run\n")
    print(f"* magic on the layout script in {tmp_path}")
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile",
         str(PDK_ROOT / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"),
         "layout/sky130/csa_shaper.tcl"],
        cwd=tmp_path, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600,
        env={**os.environ, "HOME": str(tmp_path)})
    print(result.stderr)
    return result, stale.exists()


def statement(text, name):
    """The lines of one instance, with its continuation lines."""
    match = re.search(rf"^{name} .*\n(?:\+.*\n)*", text, re.M)
    assert match, name
    return match.group(0)


def test_make_layout_names_a_device_without_a_place(netlist, tmp_path):
    text = netlist.read_text()
    line = "XT9 in ng vss vss sky130_fd_pr__nfet_01v8_lvt L=10 W=3 nf=3 mult=1 m=1\n"
    text = text.replace(statement(text, "XT6"), statement(text, "XT6") + line)
    result, gds = make_layout(tmp_path, text)
    assert result.returncode == 1 and not gds
    assert "no place in the rows for csa_t9" in result.stderr


def test_make_layout_names_a_placed_device_that_the_netlist_lacks(netlist, tmp_path):
    text = netlist.read_text()
    text = text.replace(statement(text, "XT6"), "")
    result, gds = make_layout(tmp_path, text)
    assert result.returncode == 1 and not gds
    assert "placed but not among the devices: csa_t6" in result.stderr


def test_make_layout_names_a_garbled_line(netlist, tmp_path):
    text = netlist.read_text()
    lineno = text[:text.index(statement(text, "XT6"))].count("\n") + 1
    cut = "XT6 vss ng vss vss sky130_fd_pr__nfet_01v8_lvt L=10 W=10 nf=1 ad='int((nf+1)/2\n"
    text = text.replace(statement(text, "XT6"), cut)
    result, gds = make_layout(tmp_path, text)
    assert result.returncode == 1 and not gds
    assert f"csa_shaper.spice:{lineno}: unbalanced quote" in result.stderr


def test_make_layout_names_a_net_of_the_script_that_the_netlist_lacks(netlist, tmp_path):
    text = netlist.read_text()
    renamed = re.sub(r"\bny\b", "nz", text)
    assert renamed != text
    result, gds = make_layout(tmp_path, renamed)
    assert result.returncode == 1 and not gds
    assert "net xsh_ny of -order is on no device" in result.stderr
