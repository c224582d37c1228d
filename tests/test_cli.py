"""Command line of kisaro size and its units parser."""

import json
import shlex
import subprocess
import sys
from pathlib import Path

import pytest

from kisaro import size, units

ROOT = Path(__file__).resolve().parents[1]
BAD_ARGUMENTS = ROOT / "tests" / "cases" / "kisaro" / "bad_arguments.txt"
FLAT_BOUND = ROOT / "tests" / "cases" / "kisaro" / "flat_bound.txt"
GOOD = ["size", "--kit", "sky130", "--power", "42u", "--cdet", "2p", "--tpeak", "200n",
        "--no-check"]


def run_kisaro(arguments):
    print("* python -m kisaro", shlex.join(arguments))
    return subprocess.run([sys.executable, "-m", "kisaro", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def case_lines(path):
    cases = []
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            code, arguments, text = (part.strip() for part in line.split(" | "))
            cases.append(pytest.param(int(code), shlex.split(arguments), text, id=arguments))
    return cases


@pytest.mark.parametrize("code, arguments, text", case_lines(BAD_ARGUMENTS))
def test_bad_arguments(code, arguments, text):
    result = run_kisaro(arguments)
    print(f"* exit {result.returncode}: {result.stderr.strip().splitlines()[-1]}")
    assert result.returncode == code, result.stderr
    assert text in result.stderr
    assert "enc_mfb" not in result.stdout


@pytest.mark.parametrize("code, arguments, text", case_lines(FLAT_BOUND))
def test_bound_decided_at_its_lowest_frequency(code, arguments, text):
    result = run_kisaro(arguments)
    output = result.stdout if code == 0 else result.stderr
    print(f"* exit {result.returncode}: {output.strip().splitlines()[-1]}")
    assert result.returncode == code, result.stderr
    assert text in output
    assert ("enc_mfb = " in result.stdout) == (code == 0)


def test_good_run_prints_the_enc():
    result = run_kisaro(GOOD)
    assert result.returncode == 0, result.stderr
    found = [line for line in result.stdout.splitlines() if line.startswith("enc_mfb = ")]
    print(f"* {found}")
    assert len(found) == 1


def test_write_holds_the_sizing(tmp_path):
    path = tmp_path / "sizing.json"
    result = run_kisaro(GOOD + ["--write", str(path)])
    assert result.returncode == 0, result.stderr
    report = json.loads(path.read_text())
    drawn = report["drawn"]
    print(f"* drawn rho {drawn['rho']}, W {drawn['width_um']} um, L {drawn['length_um']} um, "
          f"{drawn['instances']} x {drawn['fingers_per_instance']} fingers, "
          f"ENC {drawn['enc_mfb_e']} e- mfb, {drawn['enc_crrc_e']} e- CR-RC")
    for key in ("rho", "width_um", "length_um", "fingers_per_instance", "enc_mfb_e",
                "enc_crrc_e"):
        assert drawn[key] > 0, key
    assert report["notice"] == size.NOTICE.format(kit="sky130")


def test_map_writes_a_png(tmp_path):
    path = tmp_path / "enc_map.png"
    result = run_kisaro(GOOD + ["--map", str(path)])
    assert result.returncode == 0, result.stderr
    print(f"* {path.name}: {path.stat().st_size} bytes")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("arguments", [
    ["--kit", "sky130", "--power", "42u", "--cdet", "2p"],
    # Just over one instance width of 100 um
    ["--kit", "sg13g2", "--power", "16u", "--cdet", "1p"],
])
def test_drawn_width_follows_the_optimum(tmp_path, arguments):
    path = tmp_path / "sizing.json"
    result = run_kisaro(["size", *arguments, "--tpeak", "200n", "--no-check",
                         "--write", str(path)])
    assert result.returncode == 0, result.stderr
    report = json.loads(path.read_text())
    optimum, drawn = report["optimum"]["width_um"], report["drawn"]["width_um"]
    print(f"* optimum W {optimum} um, drawn {drawn} um in {report['drawn']['instances']} x "
          f"{report['drawn']['fingers_per_instance']} fingers")
    assert abs(drawn - optimum) <= report["drawn"]["finger_width_um"]


# Units parser

@pytest.mark.parametrize("text, unit, value", [
    ("2p", "F", 2e-12), ("2pF", "F", 2e-12), ("42u", "W", 42e-6), ("42uW", "W", 42e-6),
    ("200n", "s", 200e-9), ("200ns", "s", 200e-9), ("1e-9", "s", 1e-9),
])
def test_units_read(text, unit, value):
    print(f"* {text} in {unit}")
    assert units.parse(text, unit, "--option") == pytest.approx(value, rel=1e-12)
    assert units.positive(text, unit, "--option") == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text, unit, name", [("2pW", "F", "--cdet"), ("abc", "W", "--power"),
                                              ("abc", "s", "--tpeak")])
def test_units_refuse(text, unit, name):
    print(f"* {text} in {unit} for {name}")
    for read in (units.parse, units.positive):
        with pytest.raises(ValueError, match=f"^{name}: cannot read '{text}'"):
            read(text, unit, name)
