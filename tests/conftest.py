"""Fixtures shared by the tests."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def schematic_netlist(kit, folder):
    """Write a kit's channel netlist from its schematics with xschem, through its makefile."""
    assert shutil.which("xschem"), "xschem is not on PATH"
    home = folder / "home"
    home.mkdir()
    target = folder / "csa_shaper.spice"
    print(f"* netlisting the {kit} schematics into {target}")
    result = subprocess.run(
        ["make", "--no-print-directory", "-f", str(ROOT / "design" / kit / "netlist.mk"),
         f"{kit.upper()}_NETLIST={target}", f"netlist-{kit}"],
        cwd=ROOT, env={**os.environ, "HOME": str(home)}, capture_output=True, text=True,
        timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return target


@pytest.fixture(scope="session")
def netlist(tmp_path_factory):
    """The channel netlist, written by xschem from the schematics."""
    return schematic_netlist("sky130", tmp_path_factory.mktemp("netlist"))


@pytest.fixture(scope="session")
def sg13g2_netlist(tmp_path_factory):
    """The SG13G2 channel netlist, written by xschem from the schematics."""
    return schematic_netlist("sg13g2", tmp_path_factory.mktemp("netlist_sg13g2"))
