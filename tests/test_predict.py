"""Tests of Kisaro's ENC prediction of the channel."""

import copy
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kisaro import bound, fit, kits, predict
from kisaro.model import CHARGE
from kisaro.spice import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "predict"
KIT = kits.load("sky130")
DEVICE = "m.{}.msky130_fd_pr__nfet_01v8_lvt"
SG13G2 = kits.load("sg13g2")
SG13G2_TEMPLATE = ROOT / "benches" / "sg13g2" / "predict.spice"


def flattened(name):
    text = (CASES / name).read_text() + "\n" + (CASES / "fixture.spice").read_text()
    return predict.flatten(text)


# The error figure

@pytest.mark.parametrize("predicted, simulated, above", [
    (74.9, 100.0, True),     # just past 25 % low
    (125.1, 100.0, True),    # just past 25 % high
    (75.1, 100.0, False),
    (124.9, 100.0, False),
])
def test_error_just_past_the_limit(predicted, simulated, above):
    error = predict.error_pct(predicted, simulated)
    print(f"* {predicted} against {simulated}: {error:.3f} %")
    assert (error > 25) == above
    assert error == pytest.approx(abs(predicted - simulated), rel=1e-9)


def test_error_of_an_exact_prediction():
    assert predict.error_pct(262.2, 262.2) == 0


@pytest.mark.parametrize("predicted, simulated", [
    (float("nan"), 100.0), (100.0, float("nan")), (100.0, 0.0), (-100.0, 100.0),
    (float("inf"), 100.0), ("100", 100.0), (None, 100.0),
])
def test_error_refuses_garbled_figures(predicted, simulated):
    with pytest.raises(predict.PredictError):
        predict.error_pct(predicted, simulated)


# The input side of the netlist

def test_input_side_of_a_small_channel():
    devices, others = predict.input_side(KIT, flattened("channel.spice"))
    assert [device.path for device in devices] == ["xdut.xa.xm1a", "xdut.xa.xm1b"]
    assert devices[0].nets == ("xdut.xa.d", "in", "vss", "vss")
    queries = predict.capacitance_queries(KIT, others)
    assert "@c.xdut.xa.xcf.c1[capacitance]" in queries
    assert "@m.xdut.xa.xt1.msky130_fd_pr__pfet_01v8_lvt[cdd]" in queries
    assert "@c.xdut.c9[capacitance]" in queries
    assert "@cdet[capacitance]" in queries
    assert len(queries) == 4


@pytest.mark.parametrize("case, text", [
    ("other_model.spice", "not only the kit's fitted"),
    ("no_input.spice", "no MOS device has its gate on in"),
    ("unended.spice", "has no .ends"),
    ("unknown_element.spice", "of a kind that the prediction does not read"),
    ("port_mismatch.spice", "gives 3 nets to front, which has 4 ports"),
])
def test_netlists_that_give_no_input_side(case, text):
    with pytest.raises(predict.PredictError, match=text):
        predict.input_side(KIT, flattened(case))


def test_instance_without_nets_fails():
    with pytest.raises(predict.spice.SpiceError, match="without nets and a model"):
        predict.flatten(".subckt chan in out\nXM1 W=1 L=0.25\n.ends\nXDUT in out chan\n")


def test_continuation_without_a_line():
    with pytest.raises(predict.PredictError, match="continuation"):
        predict.flatten("+ W=1\n")


# The prediction against closed forms

def transistor():
    values = {"input_id_0": 16e-6, "input_id_1": 16e-6, "input_w_0": 60e-6, "input_w_1": 60e-6,
              "input_l_0": 0.25e-6, "input_l_1": 0.25e-6}
    return predict.input_device(KIT, fit.load(KIT.fit_file), values, 2, 300.15)[0]


def synthetic_runs(scale, others):
    """Spectra whose input devices give scale times the model's output noise power."""
    frequency = np.logspace(3, 9, 301)
    tau = 60e-9
    omega = 2 * np.pi * frequency
    gain = (omega * tau) / (1 + (omega * tau) ** 2) ** 1.5 / (omega * 100e-15)
    front = predict.noise.FrontEnd(cdet=2.1e-12, cf=0.0)
    model_power = sum(predict.noise.terms(transistor(), front, frequency).values()) * gain**2
    device = np.sqrt(scale * model_power / 2)
    onoise = np.sqrt(scale * model_power + others)
    names = [DEVICE.format("xdut.xcsa.xm1a"), DEVICE.format("xdut.xcsa.xm1b")]
    data = {"frequency": list(frequency), "onoise_spectrum": list(onoise),
            "inoise_spectrum": list(onoise / gain)}
    for name in names:
        data[predict.noise_vector(name)] = list(device)
    return data, names


def test_exact_prediction_through_the_shaper():
    data, names = synthetic_runs(1.0, 1e-14)
    figures = predict.predict(transistor(), 2.1e-12, data, names, 8e-3, 170e-9)
    assert figures["enc_shaper_e"] == pytest.approx(figures["enc_simulated_e"], rel=1e-9)
    assert figures["error_shaper_pct"] == pytest.approx(0, abs=1e-6)


def test_prediction_with_twice_the_simulated_input_noise():
    # The simulated input devices give 4 times the model's noise power, so their
    # ENC is exactly twice the model's. The others are white, 1e-14 V^2/Hz over
    # 1 kHz to 1 GHz at 8 mV/fC: sqrt(1e-14 * (1e9 - 1e3)) = 3.1623 mV rms, which is
    # 3.1623 / 8 fC = 0.39528 fC = 2467.2 e-.
    data, names = synthetic_runs(4.0, 1e-14)
    figures = predict.predict(transistor(), 2.1e-12, data, names, 8e-3, 170e-9)
    assert figures["enc_others_e"] == pytest.approx(2467.2, rel=1e-4)
    model = figures["enc_input_shaper_e"]
    assert figures["enc_input_simulated_e"] == pytest.approx(2 * model, rel=1e-9)
    simulated = math.hypot(2 * model, 2467.2)
    predicted = math.hypot(model, 2467.2)
    assert figures["enc_simulated_e"] == pytest.approx(simulated, rel=1e-4)
    assert figures["error_shaper_pct"] == pytest.approx(
        100 * (simulated - predicted) / simulated, rel=1e-3)


def test_crrc_weighting_of_white_noise():
    # White current noise S through an ideal CR-RC after an integrator gives an
    # output variance of S tau / 8 per unit feedback capacitance, the integral of
    # tau^2 / (1 + (w tau)^2)^2 over f.
    frequency = np.logspace(3, 9, 301)
    spectrum = np.full(frequency.shape, 1e-26)
    tau = bound.shaping_time(170e-9)
    closed_form = math.sqrt(1e-26 * tau / 8) / bound.crrc_peak(tau) / CHARGE
    found = predict.crrc_enc(frequency, spectrum, 170e-9)
    print(f"* white noise through CR-RC: {found:.2f} e-, closed form {closed_form:.2f} e-")
    assert found == pytest.approx(closed_form, rel=5e-3)
    assert found == pytest.approx(bound.crrc_enc(spectrum, frequency, 170e-9), rel=5e-3)


def test_more_input_noise_than_the_channel_fails():
    data, names = synthetic_runs(1.0, 0.0)
    data["onoise_spectrum"] = [value / 2 for value in data["onoise_spectrum"]]
    with pytest.raises(predict.PredictError, match="more output noise than the whole"):
        predict.predict(transistor(), 2.1e-12, data, names, 8e-3, 170e-9)


# Missing and garbled runs

def test_missing_runs(tmp_path):
    with pytest.raises(MeasureError, match="file not found"):
        predict.read_runs(tmp_path, [DEVICE.format("xdut.xcsa.xm1a")])


def test_garbled_spectra(tmp_path):
    (tmp_path / "spectra.dat").write_text((CASES / "garbled_spectra.dat").read_text())
    with pytest.raises(MeasureError, match="not a number"):
        predict.read_runs(tmp_path, [])


def test_spectra_without_a_device(tmp_path):
    (tmp_path / "spectra.dat").write_text(
        "frequency onoise_spectrum inoise_spectrum\n1e3 1e-7 1e-12\n1e4 1e-7 1e-12\n"
        "1e5 1e-7 1e-12\n")
    with pytest.raises(MeasureError, match="no column"):
        predict.read_runs(tmp_path, [DEVICE.format("xdut.xcsa.xm1a")])


# Command line

@pytest.mark.parametrize("arguments, text", [
    (["--kit", "nokit", "--netlist", "x.spice"], "unknown kit 'nokit'"),
    (["--kit", "sky130", "--netlist", "missing.spice"], "missing.spice: cannot read"),
    (["--kit", "sky130", "--netlist", str(CASES / "channel.spice")], "no subcircuit csa_shaper"),
])
def test_command_refuses(tmp_path, arguments, text):
    result = subprocess.run([sys.executable, "-m", "kisaro", "predict", *arguments,
                             "--dir", str(tmp_path)], cwd=ROOT, capture_output=True, text=True,
                            timeout=60)
    print(result.stdout + result.stderr)
    assert result.returncode == 1
    assert text in result.stderr


def test_prediction_of_the_schematic(netlist, tmp_path):
    result = subprocess.run([sys.executable, "-m", "kisaro", "predict", "--kit", "sky130",
                             "--netlist", str(netlist), "--dir", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True, timeout=300)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["enc_error_pct"]) < 25
    assert float(figures["input_devices"]) >= 1


def test_feedback_shot_current_of_a_white_source():
    # A device whose noise reaches the input as 2 q 3 nA gives 3 nA at any frequency
    data, names = synthetic_runs(1.0, 1e-14)
    gain = np.array(data["onoise_spectrum"]) / np.array(data["inoise_spectrum"])
    name = "m.xdut.xcsa.xt5.msky130_fd_pr__nfet_01v8_lvt"
    data[predict.noise_vector(name)] = list(np.sqrt(2 * CHARGE * 3e-9) * gain)
    found = predict.feedback_shot(data, [name], 170e-9)
    assert found == pytest.approx(3e-9, rel=1e-6)


def test_feedback_shot_outside_the_sweep():
    data, names = synthetic_runs(1.0, 1e-14)
    with pytest.raises(predict.PredictError, match="outside the sweep"):
        predict.feedback_shot(data, names, 1e-3)


@pytest.mark.parametrize("lengths", [(0.25e-6, 0.3e-6), (0.3e-6, 0.25e-6)])
def test_input_devices_of_two_lengths_fail(lengths):
    values = {"input_id_0": 16e-6, "input_id_1": 16e-6, "input_w_0": 60e-6, "input_w_1": 60e-6,
              "input_l_0": lengths[0], "input_l_1": lengths[1]}
    with pytest.raises(predict.PredictError, match="not one length"):
        predict.input_device(KIT, fit.load(KIT.fit_file), values, 2, 300.15)


@pytest.mark.parametrize("currents", [(16e-6, 0.0), (-1e-9, 16e-6)])
def test_input_device_without_a_drain_current_fails(currents):
    values = {"input_id_0": currents[0], "input_id_1": currents[1], "input_w_0": 60e-6,
              "input_w_1": 60e-6, "input_l_0": 0.25e-6, "input_l_1": 0.25e-6}
    with pytest.raises(predict.PredictError, match="not a drain current"):
        predict.input_device(KIT, fit.load(KIT.fit_file), values, 2, 300.15)


# SG13G2: PSP devices inside the kit's subcircuits

def run_predict(arguments, folder):
    result = subprocess.run([sys.executable, "-m", "kisaro", "predict", *arguments,
                             "--dir", str(folder)], cwd=ROOT, capture_output=True, text=True,
                            timeout=300)
    print(result.stdout + result.stderr)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result, {key: float(value) for key, value in figures.items()}


def sg13g2_elements(name):
    _, body = predict.spice.read_template(SG13G2_TEMPLATE)
    return predict.flatten((CASES / name).read_text() + "\n" + "\n".join(body))


def test_sg13g2_template_is_the_sky130_deck():
    assert SG13G2_TEMPLATE.is_symlink()
    assert os.readlink(SG13G2_TEMPLATE) == "../sky130/predict.spice"
    assert SG13G2_TEMPLATE.read_text() == (ROOT / "benches/sky130/predict.spice").read_text()


def test_ngspice_names_of_each_kit():
    element = predict.Element
    assert predict.ngspice_name(SG13G2, element("xdut.xcsa.xm1a", "x", "sg13_lv_nmos", ())) \
        == "n.xdut.xcsa.xm1a.nsg13_lv_nmos"
    assert predict.ngspice_name(SG13G2, element("xdut.xcsa.xk1", "x", "sg13_hv_nmos", ())) \
        == "n.xdut.xcsa.xk1.nsg13_hv_nmos"
    assert predict.ngspice_name(SG13G2, element("xdut.xcsa.xcf", "x", "cap_cmim", ())) \
        == "c.xdut.xcsa.xcf.c1"
    assert predict.ngspice_name(SG13G2, element("xdut.xcsa.xrf", "x", "rppd", ())) is None
    assert predict.op_names(SG13G2)[0] == "ids"
    assert predict.op_names(KIT) == ("id", ["cdd", "cgg", "css"])
    assert predict.noise_separator(SG13G2) == "_"
    assert predict.noise_separator(KIT) == "."
    assert predict.noise_vector("n.x1.nsg13_lv_nmos", "_") == "onoise_n.x1.nsg13_lv_nmos"


def test_input_side_of_a_small_sg13g2_channel():
    devices, others = predict.input_side(SG13G2, sg13g2_elements("channel_sg13g2.spice"))
    assert [device.path for device in devices] == ["xdut.xm1a", "xdut.xm1b"]
    queries = predict.capacitance_queries(SG13G2, others)
    pmos, hv = "@n.xdut.xt1.nsg13_lv_pmos", "@n.xdut.xk1.nsg13_hv_nmos"
    assert "@c.xdut.xcf.c1[capacitance]" in queries
    assert f"{pmos}[cdd] + {pmos}[cgdol] + {pmos}[cjd]" in queries
    assert f"{hv}[css] + {hv}[cgsol] + {hv}[cjs]" in queries
    assert "@cdet[capacitance]" in queries
    assert len(queries) == 4


@pytest.mark.parametrize("key, value, text", [
    ("noise_separator", "-", "is not '.' or '_'"),
    ("terminal_capacitances", ["cdd", "cgg"], "names 2 terminals"),
])
def test_garbled_sg13g2_names_fail(key, value, text):
    settings = copy.deepcopy(SG13G2.settings)
    settings["predict"][key] = value
    kit = kits.Kit("sg13g2", settings)
    with pytest.raises(predict.PredictError, match=text):
        predict.noise_separator(kit)
        predict.op_names(kit)


def test_kit_without_a_predict_section_fails():
    settings = {key: value for key, value in SG13G2.settings.items() if key != "predict"}
    kit = kits.Kit("sg13g2", settings)
    element = predict.Element("xdut.xcsa.xm1a", "x", "sg13_lv_nmos", ())
    with pytest.raises(kits.KitError, match=r"no \[predict\] mos_models"):
        predict.ngspice_name(kit, element)


def test_feedback_shot_current_with_osdi_names():
    data, _ = synthetic_runs(1.0, 1e-14)
    gain = np.array(data["onoise_spectrum"]) / np.array(data["inoise_spectrum"])
    name = "n.xdut.xcsa.xt5.nsg13_lv_nmos"
    data[predict.noise_vector(name, "_")] = list(np.sqrt(2 * CHARGE * 3e-9) * gain)
    assert predict.feedback_shot(data, [name], 170e-9, "_") == pytest.approx(3e-9, rel=1e-6)
    with pytest.raises(KeyError):
        predict.feedback_shot(data, [name], 170e-9)


def test_spectra_without_the_osdi_column(tmp_path):
    (tmp_path / "spectra.dat").write_text(
        "frequency onoise_spectrum inoise_spectrum onoise.n.x1.nsg13_lv_nmos\n"
        "1e3 1e-7 1e-12 1e-8\n1e4 1e-7 1e-12 1e-8\n1e5 1e-7 1e-12 1e-8\n")
    with pytest.raises(MeasureError, match="no column onoise_n.x1.nsg13_lv_nmos"):
        predict.read_runs(tmp_path, ["n.x1.nsg13_lv_nmos"], separator="_")


def test_prediction_of_a_small_sg13g2_channel(tmp_path):
    result, figures = run_predict(["--kit", "sg13g2", "--netlist",
                                   str(CASES / "channel_sg13g2.spice")], tmp_path)
    assert result.returncode == 0
    deck = (tmp_path / "predict.spice").read_text()
    assert "@n.xdut.xm1a.nsg13_lv_nmos[ids]" in deck
    assert "onoise_n.xdut.xm1b.nsg13_lv_nmos_flicker" in deck
    assert ".lib cornerRES.lib res_typ" in (tmp_path / "header.spice").read_text()
    assert figures["enc_error_pct"] < 25
    assert figures["input_devices"] == 2
    assert figures["feedback_devices"] == 2

    # CDET, the 8 um x 8 um MIM capacitor and a few fF of the two MOS devices on the input
    assert 2097.3 < figures["cport_ff"] < 2110
    assert figures["enc_thermal_simulated_e"] > 0
    assert figures["enc_flicker_simulated_e"] > 0


def test_sg13g2_command_refuses_a_sky130_netlist(tmp_path):
    result, _ = run_predict(["--kit", "sg13g2", "--netlist", str(CASES / "channel.spice"),
                             "--top", "chan"], tmp_path)
    assert result.returncode == 1
    assert "no MOS device has its gate on in" in result.stderr


def test_prediction_of_the_sg13g2_schematic(sg13g2_netlist, tmp_path):
    result, figures = run_predict(["--kit", "sg13g2", "--netlist", str(sg13g2_netlist)],
                                  tmp_path)
    assert result.returncode == 0
    assert figures["enc_error_pct"] < 25
    assert figures["input_devices"] >= 1
