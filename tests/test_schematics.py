"""Generated sky130 schematics and their xschem netlist."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "sky130"
SOURCE = DESIGN / "csa_shaper_cells.spice"
GENERATOR = DESIGN / "gen_schematics.py"
MAKEFILE = DESIGN / "netlist.mk"

TOKEN = re.compile(r"\S+='[^']*'|\S+")


def run_generator(source, output):
    return subprocess.run([sys.executable, str(GENERATOR), "--source", str(source),
                           "--output", str(output)],
                          capture_output=True, text=True, timeout=60)


def read_subcircuits(path):
    """Map every subcircuit to its ports and to its instances by name."""
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    cells = {}
    name = None
    for line in lines:
        tokens = TOKEN.findall(line)
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            name = tokens[1]
            cells[name] = {"ports": tokens[2:], "instances": {}}
        elif keyword == ".ends":
            name = None
        elif name is not None and keyword.startswith("x"):
            words = [token for token in tokens[1:] if "=" not in token]
            params = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
            cells[name]["instances"][tokens[0]] = (words[:-1], words[-1], params)
    return cells


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    assert shutil.which("xschem"), "xschem is not on PATH"
    folder = tmp_path_factory.mktemp("netlist")
    home = folder / "home"
    home.mkdir()
    target = folder / "csa_shaper.spice"
    print(f"netlisting {DESIGN / 'csa_shaper.sch'} with xschem")
    result = subprocess.run(
        ["make", "--no-print-directory", "-f", str(MAKEFILE), f"SKY130_NETLIST={target}",
         "netlist-sky130"],
        cwd=ROOT, env={**os.environ, "HOME": str(home)},
        capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return target


def test_schematics_match_generator(tmp_path):
    result = run_generator(SOURCE, tmp_path)
    assert result.returncode == 0, result.stderr
    generated = sorted(path.name for path in tmp_path.iterdir())
    assert len(generated) == 2 * len(read_subcircuits(SOURCE))
    for name in generated:
        print(f"comparing {name}")
        committed = DESIGN / name
        assert committed.exists(), f"{name} is not in {DESIGN}"
        assert (tmp_path / name).read_bytes() == committed.read_bytes(), \
            f"{name} differs from a fresh run of gen_schematics.py"


def test_netlist_top_ports(netlist):
    assert re.search(r"^\.subckt csa_shaper in out vdd vss$", netlist.read_text(), re.M)


def test_netlist_matches_source(netlist):
    source = read_subcircuits(SOURCE)
    written = read_subcircuits(netlist)
    assert sorted(written) == sorted(source)
    for cell, expected in source.items():
        print(f"checking {cell}")
        actual = written[cell]
        assert actual["ports"] == expected["ports"], f"{cell} port order"
        assert sorted(actual["instances"]) == sorted(expected["instances"]), f"{cell} instances"
        for name, (nets, model, params) in expected["instances"].items():
            written_nets, written_model, written_params = actual["instances"][name]
            assert written_nets == nets, f"{cell}.{name} nets"
            assert written_model == model, f"{cell}.{name} model"
            for key, value in params.items():
                assert key in written_params, f"{cell}.{name} lacks {key}"
                assert math.isclose(float(written_params[key]), float(value)), \
                    f"{cell}.{name} {key}={written_params[key]}, source has {value}"


GARBLED = {
    "truncated": lambda text: text[:text.rindex(".ends")],
    "unknown model": lambda text: text.replace("sky130_fd_pr__nfet_01v8_lvt", "nfet_bogus", 1),
    "missing net": lambda text: re.sub(r"^(X\S+) \S+ ", r"\1 ", text, count=1, flags=re.M),
    "bad width": lambda text: text.replace(" W=", " W=wide", 1),
    "stray text": lambda text: "garbage line\n" + text,
    "empty": lambda text: "",
}


@pytest.mark.parametrize("damage", sorted(GARBLED))
def test_generator_rejects_garbled_source(tmp_path, damage):
    source = tmp_path / "cells.spice"
    source.write_text(GARBLED[damage](SOURCE.read_text()))
    output = tmp_path / "out"
    result = run_generator(source, output)
    assert result.returncode != 0
    assert "error" in result.stderr
    assert not output.exists() or not any(output.iterdir())


def test_generator_rejects_missing_source(tmp_path):
    result = run_generator(tmp_path / "absent.spice", tmp_path / "out")
    assert result.returncode != 0
    assert "cannot read" in result.stderr
