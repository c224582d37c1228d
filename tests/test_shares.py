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


@pytest.mark.parametrize(
    "case", ["osdi_small_flicker_first.txt", "osdi_large_flicker_first.txt"])
def test_osdi_parts(case):
    # XM1A is a PSP device whose own total of 0.25 V repeats the input noise of its idid part;
    # its parts are two flicker parts of 1.2e-4 and 2.4e-4 V and idid of 2.4e-4 V, so
    # 36^2 = 1296 in units of 1e-10 V2. XR1 is an r3_cmc resistor whose own total agrees with
    # its parts, 77^2 = 5929. The total is 85^2 = 7225.
    result, figures = run_shares(CASES / case)
    assert result.returncode == 0, result.stderr
    assert list(figures) == ["xsh_xr1_pct", "xcsa_xm1a_pct", "onoise_total_uv"]
    assert figures["xsh_xr1_pct"] == pytest.approx(100 * 5929 / 7225, abs=1e-3)
    assert figures["xcsa_xm1a_pct"] == pytest.approx(100 * 1296 / 7225, abs=1e-3)
    assert figures["onoise_total_uv"] == pytest.approx(850)


def test_sg13g2_summary():
    # A trimmed copy of noise_summary.txt of an earlier state of the SG13G2 schematic at
    # ss_hot, from signoff sim signoff/csa_shaper_sg13g2_records.toml noise_shares --schematic
    # --corner ss_hot with ngspice 45. Its zero parts other than flicker are left out, and of its input noise
    # lines only the total and those that repeat an OSDI element's own total are kept. XFS has
    # an own total of 0.144 V, and its parts add up to 2.3487e-5 V in quadrature.
    result, figures = run_shares(CASES / "sg13g2_ss_hot_summary.txt")
    assert result.returncode == 0, result.stderr
    assert len(figures) == 73
    assert list(figures)[:4] == ["xcsa_xm4_pct", "xsh_xr1_pct", "xsh_xr2_pct", "xcsa_xm1a_pct"]
    assert figures["xcsa_xm4_pct"] == pytest.approx(13.684, abs=1e-3)
    assert figures["xsh_xfs_pct"] == pytest.approx(100 * (2.3487e-5 / 3.9683e-4) ** 2, abs=1e-3)
    assert figures["onoise_total_uv"] == pytest.approx(396.83, abs=0.01)
    assert sum(value for name, value in figures.items() if name.endswith("_pct")) == pytest.approx(
        100, abs=0.1)


def test_device_names():
    assert schematic_device("m.xdut.xcsa.xm1a.msky130_fd_pr__nfet_01v8_lvt") == "xcsa.xm1a"
    assert schematic_device("n.xdut.xsh.xfs.nsg13_lv_nmos") == "xsh.xfs"
    assert schematic_device("n.xdut.xsh.xr1.nr1") == "xsh.xr1"
    assert schematic_device("r.xdut.xsh.xr2.x0.rbody") == "xsh.xr2"
    assert schematic_device("r.xdut.xsh.xr2.x3.x0.rhead") == "xsh.xr2"
    assert schematic_device("r.xload.x0.rbody") == "xload"
    assert schematic_device("rload") == "rload"
    with pytest.raises(SharesError, match="names no schematic device"):
        schematic_device("m.xdut.x31.msky130_fd_pr__nfet_01v8_lvt")
    with pytest.raises(SharesError, match="is not a hierarchical ngspice name"):
        schematic_device("m.xdut..xm1a.m0")


def test_equal_shares_by_name():
    shares = noise_shares(2.0, {"r.xdut.xrb.x0.rbody": [1.0], "r.xdut.xra.x0.rbody": [1.0],
                                "r.xdut.xrc.x0.rbody": [math.sqrt(2)]}, {})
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


@pytest.mark.parametrize(
    "off, passes",
    [(1.0011, False), (1.0009, True), (0.9989, False), (0.9991, True)],
    ids=["over_past", "over_within", "under_past", "under_within"],
)
@pytest.mark.parametrize("element", ["r.xdut.xsh.xr1.x0.rbody", "n.xdut.xsh.xr1.nr1"])
def test_element_total_against_parts(tmp_path, element, off, passes):
    # The channel total is the one the module takes for the element: its own total for a
    # built-in device, its parts for an OSDI device, which has no input noise lines here.
    parts = 1e-4
    own = parts * math.sqrt(off)
    osdi = element.startswith("n")
    total = parts if osdi else own
    part = "body thermal noise" if osdi else "thermal"
    path = tmp_path / "summary.txt"
    path.write_text(
        f"onoise_total = {total:.10e}\n"
        f"onoise_total_{element} = {own:.10e}\n"
        f"onoise_total_{element}_{part} = {parts:.10e}\n"
    )
    result, figures = run_shares(path)
    if passes:
        assert result.returncode == 0, result.stderr
        assert figures["xsh_xr1_pct"] == pytest.approx(100)
    else:
        assert result.returncode == 1
        assert f"{element}: its own total of {own:.6e} V disagrees with its parts" in result.stderr
        assert figures == {}


# Broken inputs

# An OSDI device of 3e-5 and 4e-5 V in two flicker parts, with its own total and input lines
OSDI_PARTS = (
    "{inputs}onoise_total = 5e-5\nonoise_total_n.xdut.xm1.n1 = {own}\n"
    "onoise_total_n.xdut.xm1.n1_flicker = 3e-5\nonoise_total_n.xdut.xm1.n1_flicker = 4e-5\n"
)
OSDI_INPUT = "inoise_total_n.xdut.xm1.n1_idid = {}\n"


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
        (lambda folder: broken_summary(
            folder, OSDI_PARTS.format(own="6e-5", inputs="")),
         "is not the input noise of one of its sources"),
        (lambda folder: broken_summary(
            folder, OSDI_PARTS.format(own="4e-5", inputs=OSDI_INPUT.format("4e-5"))),
         "n.xdut.xm1.n1: its own total of 4.000000e-05 V disagrees with its parts"),
        (lambda folder: broken_summary(
            folder, "onoise_total = 5e-5\nonoise_total_r.xdut.xr1.x0.rbody = 6e-5\n"
            "onoise_total_r.xdut.xr1.x0.rbody_thermal = 5e-5\n"),
         "r.xdut.xr1.x0.rbody: its own total of 6.000000e-05 V disagrees with its parts"),
        (lambda folder: broken_summary(
            folder, "onoise_total = 5e-5\nonoise_total_n.xdut.xr1.nr1_body thermal noise = 5e-5\n"),
         "'n.xdut.xr1.nr1_body thermal noise' is a noise part without its element's own total"),
        (lambda folder: broken_summary(
            folder, "onoise_total = 5e-5\nonoise_total_n.xdut.xm1.n1_idid = 5e-5\n"),
         "n.xdut.xm1.n1_idid is an OSDI element without parts"),
        (lambda folder: broken_summary(
            folder,
            OSDI_PARTS.format(own="5e-5", inputs="") + "onoise_total_n.xdut.xm1.n1 = 5e-5\n"),
         "n.xdut.xm1.n1 is given twice"),
        (lambda folder: broken_summary(
            folder, "onoise_total = 5e-5\nonoise_total_n.xdut.xr1.nr1 = 5e-5\n"
            "onoise_total_n.xdut.xr1.nr1_body thermal noise 5e-5\n"),
         "broken.txt:3: unparsed summary line 'onoise_total_n.xdut.xr1.nr1_body thermal noise"),
        (lambda folder: broken_summary(
            folder, OSDI_PARTS.format(own="5e-5", inputs=OSDI_INPUT.format("5e-5x"))),
         "broken.txt:1: unparsed summary line 'inoise_total_n.xdut.xm1.n1_idid = 5e-5x'"),
        (lambda folder: broken_summary(
            folder, OSDI_PARTS.format(own="5e-5", inputs=OSDI_INPUT.format("nan"))),
         "broken.txt:1: noise of nan is not a finite rms value"),
    ],
    ids=["missing", "log_without_summary", "garbled", "renumbered", "nan", "two_summaries",
         "zero_total", "no_devices", "osdi_total_unexplained", "osdi_total_below_parts",
         "builtin_total_off", "part_with_spaces_alone", "osdi_part_alone", "element_twice",
         "garbled_with_spaces", "garbled_input_line", "nan_input"],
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
