"""Fit of the model's constants: fit.json, recovery, valid span, product law, refit and tables."""

import json
from pathlib import Path

import numpy as np
import pytest

from kisaro import fit, kits, model, spice
from kisaro.spice import MeasureError, read_columns

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "kisaro"
CONSTANTS = ("vth", "esat", "vsat", "cox", "cov", "cgdo", "n", "kc", "shot", "alpha", "gamma",
             "delta", "c", "kf", "af", "kb", "rho_min", "rho_max")

# A device with round constants, not fitted to any kit
DEVICE = model.Device(length=0.5e-6, vth=0.45, esat=2e6, vsat=5e4, cox=5e-3, cov=1e-9,
                      cgdo=2.5e-10, n=1.35, kc=2.0)
WIDTH = 40e-6


def committed(name="sky130"):
    return json.loads(kits.load(name).fit_file.read_text())


def written(tmp_path, data):
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(data, indent=1))
    return path


# fit.json

@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_committed_fit_loads(name):
    data = fit.load(kits.load(name).fit_file)
    print(f"* {name}: {len(data['lengths'])} lengths, density {data['density_range']} A/m")
    assert data["kit"] == name


def test_missing_file_fails(tmp_path):
    print(f"* loading {tmp_path / 'none.json'}")
    with pytest.raises(fit.FitError, match="cannot read"):
        fit.load(tmp_path / "none.json")


def test_garbled_file_fails():
    print("* loading tests/cases/kisaro/garbled_fit.json")
    with pytest.raises(fit.FitError, match="not JSON"):
        fit.load(CASES / "garbled_fit.json")


def test_length_without_vth_fails():
    print("* loading tests/cases/kisaro/incomplete_fit.json")
    with pytest.raises(fit.FitError, match="lacks vth"):
        fit.load(CASES / "incomplete_fit.json")


@pytest.mark.parametrize("key, value", [("esat", float("nan")), ("kf", "1e-24"),
                                        ("rho_max", float("nan"))])
def test_constant_not_a_number_fails(tmp_path, key, value):
    data = committed()
    data["lengths"][3][key] = value
    print(f"* {key} = {value!r} at the fourth length")
    with pytest.raises(fit.FitError, match="is not a number"):
        fit.load(written(tmp_path, data))


def test_headroom_constant_not_a_number_fails(tmp_path):
    data = committed()
    data["lengths"][3]["headroom"]["vth"] = float("nan")
    print("* headroom vth = nan at the fourth length")
    with pytest.raises(fit.FitError, match="is not a number"):
        fit.load(written(tmp_path, data))


def test_lengths_not_rising_fail(tmp_path):
    data = committed()
    data["lengths"][2], data["lengths"][3] = data["lengths"][3], data["lengths"][2]
    print("* third and fourth lengths swapped")
    with pytest.raises(fit.FitError, match="not rising"):
        fit.load(written(tmp_path, data))


def test_no_density_range_fails(tmp_path):
    data = committed()
    del data["density_range"]
    print("* density_range left out")
    with pytest.raises(fit.FitError, match="no density_range"):
        fit.load(written(tmp_path, data))


def test_headroom_not_an_object_fails(tmp_path):
    data = committed()
    data["lengths"][3]["headroom"] = None
    print("* headroom = null at the fourth length")
    with pytest.raises(fit.FitError):
        fit.load(written(tmp_path, data))


def test_density_range_of_strings_fails(tmp_path):
    data = committed()
    data["density_range"] = [0.01, "30"]
    print("* density_range = [0.01, \"30\"]")
    with pytest.raises(fit.FitError, match="no density_range"):
        fit.load(written(tmp_path, data))


# Recovery of known constants from synthetic points

def synthetic_points(device):
    density = np.geomspace(0.01, 30.0, 200)
    current = density * WIDTH
    rho = model.rho_from_current(device, current, WIDTH)
    return {"vgs": model.vgs(device, rho), "id": current, "gm": model.gm(device, rho, current),
            "cgs": model.cgs(device, rho, current, WIDTH),
            "cgd": np.full_like(current, model.cgd(device, WIDTH)), "density": density}


def test_static_fit_recovers_the_device():
    product = DEVICE.length * DEVICE.esat * DEVICE.cox * DEVICE.vsat
    law, caps = fit.static(synthetic_points(DEVICE), DEVICE.length, WIDTH, DEVICE.temperature,
                           product=product)
    found = {**law, **caps}
    print("* recovered " + ", ".join(f"{key} {found[key]:.6g}"
                                     for key in ("vth", "esat", "vsat", "n", "cox", "cov", "kc")))
    assert found["vth"] == pytest.approx(DEVICE.vth, abs=1e-3)
    for key in ("esat", "n", "cox", "cov", "kc"):
        assert found[key] == pytest.approx(getattr(DEVICE, key), rel=0.01), key


# Valid span

def run_errors(pattern):
    return np.array([0.05 if good else 0.5 for good in pattern])


@pytest.mark.parametrize("pattern, span", [
    ([1, 1, 0, 1, 1, 1, 0], (3, 5)),
    ([0, 1, 1, 1, 0, 1, 1], (1, 3)),
])
def test_valid_span_takes_the_longer_run(pattern, span):
    rho = np.geomspace(0.01, 1.0, len(pattern))
    found = fit.valid_span(rho, run_errors(pattern), np.zeros(len(pattern)))
    print(f"* good points {pattern}: span rho {found[0]:.4g} to {found[1]:.4g}")
    assert found == (pytest.approx(rho[span[0]]), pytest.approx(rho[span[1]]))


@pytest.mark.parametrize("error, last", [(0.10, 3), (0.10001, 2), (-0.10, 3), (-0.10001, 2)])
def test_valid_span_limit_is_ten_percent(error, last):
    rho = np.geomspace(0.01, 1.0, 6)
    gm_error = np.array([0.5, 0.0, 0.0, error, 0.5, 0.5])
    for errors in ((gm_error, np.zeros(6)), (np.zeros(6), gm_error)):
        found = fit.valid_span(rho, *errors)
        assert found == (pytest.approx(rho[1]), pytest.approx(rho[last]))
    print(f"* an error of {100 * error:.3f} % ends the span at point {last}")


def test_valid_span_needs_two_neighbouring_points():
    rho = np.geomspace(0.01, 1.0, 5)
    print("* good points alternate with bad ones")
    with pytest.raises(fit.FitError, match="no two neighbouring points"):
        fit.valid_span(rho, run_errors([1, 0, 1, 0, 1]), np.zeros(5))


# Product law

def power_law(lengths_um, p0=100.0, beta=0.8):
    lengths_um = np.array(lengths_um)
    return list(lengths_um * 1e-6), p0 * lengths_um**beta


def kit_lengths(name="sky130"):
    return kits.load(name).value("fit", "lengths_um")


def test_product_law_of_a_clean_power_law():
    lengths, products = power_law(kit_lengths())
    law = fit.product_law(lengths, products)
    print(f"* p0 {law['p0']:.12g}, beta {law['beta']:.12g}, spread {law['rms_pct']} %")
    assert law["p0"] == pytest.approx(100.0, rel=1e-9)
    assert law["beta"] == pytest.approx(0.8, rel=1e-9)
    assert law["lengths_um"] == kit_lengths()
    assert law["rms_pct"] == 0.0


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_product_law_leaves_out_an_outlier_anywhere(name):
    lengths_um = kit_lengths(name)
    for index, length in enumerate(lengths_um):
        for factor in (3.0, 1 / 3.0):
            lengths, products = power_law(lengths_um)
            products[index] *= factor
            law = fit.product_law(lengths, products)
            assert law["lengths_um"] == [x for x in lengths_um if x != length], (length, factor)
            assert law["beta"] == pytest.approx(0.8, rel=1e-9)
    print(f"* {name}: an outlier by 3 at each of {len(lengths_um)} lengths is left out")


@pytest.mark.parametrize("index", [0, 1, 2, 3, 4])
def test_product_law_leaves_out_an_outlier_of_five_lengths(index):
    lengths_um = [0.5, 1.0, 2.0, 4.0, 8.0]
    lengths, products = power_law(lengths_um)
    products[index] *= 3.0
    law = fit.product_law(lengths, products)
    print(f"* outlier at {lengths_um[index]:g} um: law over {law['lengths_um']}, "
          f"beta {law['beta']:.4g}")
    assert law["lengths_um"] == [x for x in lengths_um if x != lengths_um[index]]


def test_falling_product_law_fails():
    lengths, products = power_law(kit_lengths(), beta=-0.3)
    print("* L Esat Cox vsat falling as L^-0.3")
    with pytest.raises(fit.FitError, match="falls with length"):
        fit.product_law(lengths, products)


def test_product_law_needs_three_lengths():
    lengths, products = power_law([0.5, 1.0])
    print("* two lengths")
    with pytest.raises(fit.FitError, match="at least three lengths"):
        fit.product_law(lengths, products)


# Refit of one length against the committed file (ngspice)

@pytest.mark.parametrize("name", ["sg13g2", "sky130"])
def test_refit_matches_the_committed_fit(name, tmp_path):
    kit = kits.load(name)
    old = fit.load(kit.fit_file)
    data = fit.fit(kit, lengths=[0.5], jobs=2, runs=tmp_path / "runs",
                   law=old["product_law"])
    entry = data["lengths"][0]
    reference = next(item for item in old["lengths"]
                     if item["length"] == pytest.approx(0.5e-6, rel=1e-9))
    worst = max(abs(entry[key] / reference[key] - 1) for key in CONSTANTS)
    print(f"* {name} at 0.5 um: largest change {100 * worst:.3g} % from the committed fit")
    for key in CONSTANTS:
        assert entry[key] == pytest.approx(reference[key], rel=1e-3), key


# ngspice tables and runs

def test_unparsed_line_fails():
    print("* reading tests/cases/kisaro/unparsed_table.txt")
    with pytest.raises(MeasureError, match=r"unparsed_table.txt:4: "):
        read_columns(CASES / "unparsed_table.txt", "vgs", "id")


def test_missing_table_fails(tmp_path):
    print(f"* reading {tmp_path / 'saturated.txt'}")
    with pytest.raises(MeasureError, match="saturated.txt: file not found"):
        read_columns(tmp_path / "saturated.txt", "vgs", "id")


def test_missing_column_fails(tmp_path):
    path = tmp_path / "linear.txt"
    path.write_text(" vgs  id\n 0.0  1e-12\n 0.005  1.3e-12\n 0.01  1.7e-12\n")
    print("* reading a table with no gd0 column")
    with pytest.raises(MeasureError, match="no column gd0"):
        read_columns(path, "vgs", "gd0")


def test_failed_run_fails(tmp_path):
    print("* ngspice on tests/cases/kisaro/unknown_model.spice")
    with pytest.raises(spice.SpiceError, match="ngspice failed on unknown_model.spice"):
        spice.run(CASES / "unknown_model.spice", tmp_path)
    assert "no_such_model" in (tmp_path / "unknown_model.log").read_text()
