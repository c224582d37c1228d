"""Noise share tests."""

import math
from pathlib import Path

import pytest

from measure_cli import BOLTZMANN, TEMPERATURE, run_module, simulate

from kisaro.bench.shares import SharesError, noise_shares, schematic_device

CASES = Path(__file__).resolve().parent / "cases" / "shares"


def run_shares(*arguments):
    return run_module("kisaro.bench.shares", *arguments)


def write_summary(path, total, devices):
    lines = [f"onoise_total = {total:.10e}"]
    for device, rms in devices.items():
        lines.append(f"onoise_total_r.xdut.{device}.x0.rbody = {rms:.10e}")
        lines.append(f"onoise_total_r.xdut.{device}.x0.rbody_thermal = {rms:.10e}")
    path.write_text("\n".join(lines) + "\n")
    return path


# Exact cases

def test_hand_written_summary():
    # Powers in units of 1e-10 V2: 9.6^2 = 92.16, 7.2^2 = 51.84, four resistor pieces of 2^2
    # are 16 and 3^2 = 9, which add up to the total 13^2 = 169. The shares are therefore
    # 54.533, 30.675, 9.467, 5.325 and 0 %.
    result, figures = run_shares(CASES / "summary.txt")
    assert result.returncode == 0, result.stderr
    assert list(figures) == [
        "xcsa_xm1a_pct", "xcsa_xm1b_pct", "xsh_xr2_pct", "xcsa_xt5_pct", "xcsa_xcb_pct",
        "onoise_total_uv",
    ]
    assert figures["xcsa_xm1a_pct"] == pytest.approx(100 * 92.16 / 169, abs=1e-3)
    assert figures["xcsa_xm1b_pct"] == pytest.approx(100 * 51.84 / 169, abs=1e-3)
    assert figures["xsh_xr2_pct"] == pytest.approx(100 * 16 / 169, abs=1e-3)
    assert figures["xcsa_xt5_pct"] == pytest.approx(100 * 9 / 169, abs=1e-3)
    assert figures["xcsa_xcb_pct"] == 0
    assert figures["onoise_total_uv"] == pytest.approx(130)


def test_ngspice_dividers(tmp_path):
    # The output noise of resistors in parallel is 4kT R_parallel over the band, and each
    # resistor's share is R_parallel / R: 750 / 1000 for XRA, drawn as two segments of 500 Ohm
    # in wrappers named as the kit's, and 750 / 3000 for XRB.
    simulate(CASES / "dividers.spice", tmp_path)
    expected_uv = 1e6 * math.sqrt(4 * BOLTZMANN * TEMPERATURE * 750 * (1e9 - 1e3))
    print(f"* closed form {expected_uv:.6g} uV")
    result, figures = run_shares(tmp_path / "noise_summary.txt")
    assert result.returncode == 0, result.stderr
    assert list(figures) == ["xra_pct", "xrb_pct", "onoise_total_uv"]
    assert figures["xra_pct"] == pytest.approx(75, abs=1e-3)
    assert figures["xrb_pct"] == pytest.approx(25, abs=1e-3)
    assert figures["onoise_total_uv"] == pytest.approx(expected_uv, rel=1e-4)


@pytest.mark.parametrize("case", ["order_small_first.txt", "order_large_first.txt"])
def test_greater_share_first(case):
    # 4^2 / 5^2 = 64 % for XR2 and 3^2 / 5^2 = 36 % for XR1, in either order of the file
    result, figures = run_shares(CASES / case)
    assert result.returncode == 0, result.stderr
    assert list(figures) == ["xsh_xr2_pct", "xsh_xr1_pct", "onoise_total_uv"]
    assert figures["xsh_xr2_pct"] == pytest.approx(64)
    assert figures["xsh_xr1_pct"] == pytest.approx(36)


def test_device_names():
    assert schematic_device("m.xdut.xcsa.xm1a.msky130_fd_pr__nfet_01v8_lvt") == "xcsa.xm1a"
    assert schematic_device("r.xdut.xsh.xr2.x0.rbody") == "xsh.xr2"
    assert schematic_device("r.xdut.xsh.xr2.x3.x0.rhead") == "xsh.xr2"
    assert schematic_device("r.xload.x0.rbody") == "xload"
    assert schematic_device("rload") == "rload"
    with pytest.raises(SharesError, match="names no schematic device"):
        schematic_device("m.xdut.x31.msky130_fd_pr__nfet_01v8_lvt")
    with pytest.raises(SharesError, match="is not a hierarchical ngspice name"):
        schematic_device("m.xdut..xm1a.m0")


def test_equal_shares_by_name():
    shares = noise_shares(2.0, {"r.xdut.xrb.x0.rbody": 1.0, "r.xdut.xra.x0.rbody": 1.0,
                                "r.xdut.xrc.x0.rbody": math.sqrt(2)})
    assert [device for device, _ in shares] == ["xrc", "xra", "xrb"]
    assert [share for _, share in shares] == pytest.approx([50, 25, 25])


# Limit

@pytest.mark.parametrize(
    "added, passes",
    [(1.0011, False), (1.0009, True), (0.9989, False), (0.9991, True)],
    ids=["over_past", "over_within", "under_past", "under_within"],
)
def test_sum_against_total(tmp_path, added, passes):
    total = 1e-4
    rms = total * math.sqrt(added / 2)
    path = write_summary(tmp_path / "summary.txt", total, {"xsh.xr1": rms, "xsh.xr2": rms})
    result, figures = run_shares(path)
    if passes:
        assert result.returncode == 0, result.stderr
        assert figures["xsh_xr1_pct"] == pytest.approx(50 * added, abs=1e-3)
    else:
        assert result.returncode == 1
        assert f"add up to {100 * added:.3f} % of the total" in result.stderr
        assert figures == {}


# Broken inputs

def broken_summary(folder, text):
    path = folder / "broken.txt"
    path.write_text(text)
    return path


@pytest.mark.parametrize(
    "make, message",
    [
        (lambda folder: folder / "absent.txt", "absent.txt: file not found"),
        (lambda folder: CASES / "no_summary.txt", "no_summary.txt: no noise summary"),
        (lambda folder: CASES / "garbled.txt",
         "garbled.txt:21: unparsed summary line 'onoise_total_r.xdut.xsh.xr2.x1.rbo'"),
        (lambda folder: CASES / "renumbered.txt", "names no schematic device"),
        (lambda folder: broken_summary(
            folder, "onoise_total = 1e-4\nonoise_total_r.xdut.xr1.x0.rbody = nan\n"),
         "broken.txt:2: noise of nan is not a finite rms value"),
        (lambda folder: broken_summary(
            folder, "onoise_total = 1e-4\nonoise_total_r.xdut.xr1.x0.rbody = 1e-4\n" * 2),
         "broken.txt:3: a second total"),
        (lambda folder: broken_summary(folder, "onoise_total = 0\n"),
         "the total output noise is zero"),
        (lambda folder: broken_summary(folder, "onoise_total = 1e-4\n"),
         "the devices add up to 0.000 % of the total"),
    ],
    ids=["missing", "log_without_summary", "garbled", "renumbered", "nan", "two_summaries",
         "zero_total", "no_devices"],
)
def test_broken_summary_fails(tmp_path, make, message):
    result, figures = run_shares(make(tmp_path))
    assert result.returncode == 1
    assert "kisaro.bench.shares: error:" in result.stderr
    assert message in result.stderr
    assert figures == {}


def test_no_file_argument_fails():
    result, figures = run_shares()
    assert result.returncode == 1
    assert "kisaro.bench.shares: error:" in result.stderr
    assert figures == {}
