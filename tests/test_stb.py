"""Loop gain by double injection against a closed form."""

import cmath
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from kisaro.bench.stb import StbError, break_loop, loop_gain, phase_margin, read_complex, start_up
from kisaro.kits import expand
from kisaro.spice import SpiceError, set_params

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "stb"

# Elements of tests/cases/stb/loop.spice
GM = 1e-3
R_GATE, C_GATE = 200e3, 0.5e-12
R_OUT, C_OUT = 100e3, 2e-12
R_FEEDBACK, R_INPUT = 300e3, 100e3

# Coupling capacitor of tests/cases/stb/loop_coupled.spice
C_COUPLING = 10e-12


def return_ratio(frequency, coupling=None):
    """Return ratio of the transconductance, by nodal analysis of the two nodes.

    With a coupling capacitance, the capacitor is in series with the feedback resistor.
    """
    s = 2j * math.pi * frequency
    feedback = 1 / R_FEEDBACK if coupling is None else 1 / (R_FEEDBACK + 1 / (s * coupling))
    out = 1 / R_OUT + s * C_OUT + feedback
    joint = 1 / R_INPUT + 1 / R_GATE + s * C_GATE + feedback
    # Solve [out -feedback; -feedback joint] [vo vj] = [-gm 0]
    determinant = out * joint - feedback * feedback
    joint_voltage = -GM * feedback / determinant
    return -joint_voltage


def closed_form_margin():
    frequency, previous = 1e3, return_ratio(1e3)
    phase = math.degrees(cmath.phase(previous))
    while True:
        frequency *= 1.0005
        gain = return_ratio(frequency)
        step = math.degrees(cmath.phase(gain)) - phase
        phase += step - 360 * round(step / 360)
        if abs(gain) <= 1:
            return 180 + phase, frequency, 20 * math.log10(abs(return_ratio(1e3)))


def unity_crossing(ratio, low, high):
    """Frequency between low and high where the ratio's magnitude passes 1, by bisection in log f."""
    above = abs(ratio(low)) > 1
    for _ in range(100):
        middle = math.sqrt(low * high)
        if (abs(ratio(middle)) > 1) == above:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def coupled_crossings():
    """Both crossings of the coupled loop, with the margin 180 - |phase| at each."""
    def ratio(frequency):
        return return_ratio(frequency, C_COUPLING)

    peak = max((10 ** (k / 200) for k in range(1801)), key=lambda frequency: abs(ratio(frequency)))
    crossings = [unity_crossing(ratio, 1, peak), unity_crossing(ratio, peak, 1e9)]
    return [(f, 180 - abs(math.degrees(cmath.phase(ratio(f))))) for f in crossings]


def run_stb(tmp_path, fixture, net, top="loop_dut", netlist="loop.spice", *extra, model="nfet",
            header=CASES / "header.spice", start_up_folder=None):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    command = [sys.executable, "-m", "kisaro.bench.stb", "--template", str(CASES / fixture),
               "--net", net, "--model", model, "--top", top,
               "--netlist", str(CASES / netlist), "--header", str(header),
               "--dir", str(tmp_path), *extra]
    print("*", " ".join(command[3:]))
    environment = {name: value for name, value in os.environ.items()
                   if name != "SPICE_USERINIT_DIR"}
    if start_up_folder is not None:
        print(f"* SPICE_USERINIT_DIR={start_up_folder}")
        environment["SPICE_USERINIT_DIR"] = str(start_up_folder)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120,
                            env=environment)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line and not line.startswith("*"):
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result, figures


# Whole runs in ngspice

def test_margin_matches_closed_form(tmp_path):
    margin, crossing, low_db = closed_form_margin()
    print(f"closed form: {margin:.2f} deg at {crossing / 1e6:.3f} MHz, {low_db:.2f} dB")
    result, figures = run_stb(tmp_path, "fixture.spice", "j")
    assert result.returncode == 0, result.stderr
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["ugf_mhz"] == pytest.approx(crossing / 1e6, rel=0.02)
    assert figures["loop_db"] == pytest.approx(low_db, abs=0.05)


def test_coupled_loop_gives_both_crossings_from_1_hz(tmp_path):
    expected = coupled_crossings()
    for f, margin in expected:
        print(f"* closed form: {margin:.2f} deg at {f / 1e3:.3f} kHz")
    result, figures = run_stb(tmp_path, "fixture.spice", "j", "loop_dut",
                              "loop_coupled.spice", "--start", "1")
    assert result.returncode == 0, result.stderr
    assert figures["crossings"] == 2
    for k, (f, margin) in enumerate(expected, 1):
        print(f"* crossing {k}: {figures[f'margin_{k}_deg']:.2f} deg "
              f"at {figures[f'crossing_{k}_khz']:.3f} kHz")
        assert figures[f"crossing_{k}_khz"] == pytest.approx(f / 1e3, rel=0.02)
        assert figures[f"margin_{k}_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["pm_deg"] == pytest.approx(min(margin for _, margin in expected), abs=0.5)
    assert figures["ugf_mhz"] == pytest.approx(expected[-1][0] / 1e6, rel=0.02)


def test_break_at_the_output_gives_the_same_loop(tmp_path):
    _, at_gate = run_stb(tmp_path / "gate", "fixture_bilateral.spice", "j")
    result, at_drain = run_stb(tmp_path / "drain", "fixture_bilateral.spice", "o", "loop_dut",
                               "loop.spice", "--terminal", "d", "--moved", "return")
    assert result.returncode == 0, result.stderr
    assert at_drain["pm_deg"] == pytest.approx(at_gate["pm_deg"], abs=0.3)


def test_break_in_the_feedback_path_gives_the_same_loop(tmp_path):
    margin, _, _ = closed_form_margin()
    result, figures = run_stb(tmp_path, "fixture.spice", "o", "loop_dut", "loop.spice",
                              "--terminal", "any", model="feedback_res")
    assert result.returncode == 0, result.stderr
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)


def test_break_moves_every_piece_of_a_net_with_wire_resistance(tmp_path):
    margin, _, _ = closed_form_margin()
    result, figures = run_stb(tmp_path, "fixture.spice", "j", "loop_dut", "pieces.spice")
    assert result.returncode == 0, result.stderr
    assert "* broke 2 terminals on j" in result.stdout
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)


def test_dotted_path_reaches_into_a_subcircuit(tmp_path):
    margin, _, _ = closed_form_margin()
    result, figures = run_stb(tmp_path, "fixture_outer.spice", "xin.j", "outer")
    assert result.returncode == 0, result.stderr
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)


@pytest.mark.parametrize("net, top, netlist, message", [
    ("nowhere", "loop_dut", "loop.spice", "no nfet device"),
    ("j", "absent", "loop.spice", "no subcircuit absent"),
    ("xa.j", "outer", "twice.spice", "used 2 times"),
])
def test_bad_break_fails(tmp_path, net, top, netlist, message):
    result, figures = run_stb(tmp_path, "fixture.spice", net, top, netlist)
    assert result.returncode == 1
    assert message in result.stderr
    assert not figures


def test_missing_netlist_fails(tmp_path):
    result, _ = run_stb(tmp_path, "fixture.spice", "j", "loop_dut", "absent.spice")
    assert result.returncode == 1
    assert "cannot read" in result.stderr


def test_template_without_title_fails(tmp_path):
    template = tmp_path / "fixture.spice"
    template.write_text("XDUT 0 loop_dut\n.end\n")
    result, _ = run_stb(tmp_path / "run", template, "j")
    assert result.returncode == 1
    assert "title line" in result.stderr


def test_simulator_error_fails(tmp_path):
    broken = tmp_path / "loop.spice"
    broken.write_text((CASES / "loop.spice").read_text().replace("G1 d s g s 1m", "G1 d s g"))
    result, _ = run_stb(tmp_path / "run", "fixture.spice", "j", "loop_dut", broken)
    assert result.returncode == 1
    assert "ngspice failed" in result.stderr


# SG13G2 devices with OSDI models

def sg13g2_inputs(tmp_path, replace=None):
    """Header and start-up folder of the SG13G2 case, with $PDK_ROOT written out."""
    header = tmp_path / "header.spice"
    header.write_text(expand((CASES / "sg13g2" / "header.spice").read_text()))
    folder = tmp_path / "start_up"
    folder.mkdir()
    text = expand((CASES / "sg13g2" / "spiceinit").read_text())
    if replace:
        text = text.replace(*replace)
    (folder / ".spiceinit").write_text(text)
    return header, folder


def run_sg13g2(tmp_path, name, net, *extra, model="sg13_lv_nmos", replace=None):
    (tmp_path / name).mkdir()
    header, folder = sg13g2_inputs(tmp_path / name, replace)
    return run_stb(tmp_path / name / "run", "sg13g2/fixture.spice", net, "sg_loop",
                   "sg13g2/loop.spice", "--start", "1", *extra, model=model, header=header,
                   start_up_folder=folder)


def test_sg13g2_loop_is_the_same_at_three_breaks(tmp_path):
    result, at_gate = run_sg13g2(tmp_path, "gate", "j")
    assert result.returncode == 0, result.stderr
    assert at_gate["crossings"] == 1
    print(f"* gate: {at_gate['pm_deg']:.2f} deg at {at_gate['ugf_mhz']:.3f} MHz")
    for name, net, extra, model in (("drain", "o", ("--terminal", "d", "--moved", "return"),
                                     "sg13_lv_nmos"),
                                    ("resistor", "o", ("--terminal", "any"), "rppd")):
        result, figures = run_sg13g2(tmp_path, name, net, *extra, model=model)
        assert result.returncode == 0, result.stderr
        print(f"* {name}: {figures['pm_deg']:.2f} deg at {figures['ugf_mhz']:.3f} MHz")
        assert figures["pm_deg"] == pytest.approx(at_gate["pm_deg"], abs=0.3)
        assert figures["ugf_mhz"] == pytest.approx(at_gate["ugf_mhz"], rel=0.01)


def test_missing_start_up_file_fails(tmp_path):
    header, _ = sg13g2_inputs(tmp_path)
    empty = tmp_path / "empty"
    empty.mkdir()
    result, figures = run_stb(tmp_path / "run", "sg13g2/fixture.spice", "j", "sg_loop",
                              "sg13g2/loop.spice", model="sg13_lv_nmos", header=header,
                              start_up_folder=empty)
    assert result.returncode == 1
    assert "cannot read" in result.stderr
    assert not figures


def test_start_up_file_with_an_absent_model_fails(tmp_path):
    result, figures = run_sg13g2(tmp_path, "run", "j", replace=("psp103.osdi", "absent.osdi"))
    assert result.returncode == 1
    assert "ngspice failed" in result.stderr and "absent.osdi" in result.stderr
    assert not figures


def test_start_up_file_keeps_one_thread(tmp_path):
    assert start_up({}) is None
    (tmp_path / ".spiceinit").write_text("set num_threads=4\nset ng_nomodcheck\n")
    text = start_up({"SPICE_USERINIT_DIR": str(tmp_path)})
    print(text)
    assert text.startswith("set num_threads=4\nset ng_nomodcheck\n")
    assert text.splitlines()[-1] == "set num_threads=1"


# Netlist editing

def test_break_moves_only_the_named_terminal():
    text = (CASES / "loop.spice").read_text()
    netlist, moved, vectors = break_loop(text, "loop_dut", "j", "nfet", "g", "forward", 1, 0)
    assert moved == 1
    assert "X1 o j_stb 0 0 gm_nfet" in netlist
    assert "XRF o j feedback_res" in netlist
    assert "vstb_probe j j_stb dc 0 ac 1" in netlist
    assert vectors == {"return": "v(xdut.j)", "forward": "v(xdut.j_stb)",
                       "probe": "i(v.xdut.vstb_probe)"}



def test_break_takes_pieces_but_not_other_nets_of_the_same_stem():
    text = (".subckt amp a j vss\n"
            "X1 a j vss vss nfet_model\nX2 a j__3 vss vss nfet_model\n"
            "X3 a j_3 vss vss nfet_model\nX4 a jj vss vss nfet_model\n.ends\n")
    netlist, moved, _ = break_loop(text, "amp", "j", "nfet", "g", "forward", 1, 0)
    assert moved == 2
    for line in ("X1 a j_stb vss vss nfet_model", "X2 a j_stb vss vss nfet_model",
                 "X3 a j_3 vss vss nfet_model", "X4 a jj vss vss nfet_model"):
        assert line in netlist


def test_break_reads_quoted_parameters_with_spaces():
    # xschem writes expressions with spaces inside quotes after the model
    text = (".subckt amp a b vss\n"
            "XO1 a b vss vss sky130_fd_pr__nfet_01v8_lvt l=1 w=10 nf=2 "
            "ad='int((nf+1)/2) * W/nf * 0.29' nrs='0.29 / W' m=1\n"
            ".ends\n")
    netlist, moved, _ = break_loop(text, "amp", "b", "nfet", "g", "forward", 1, 0)
    assert moved == 1
    assert "XO1 a b_stb vss vss sky130_fd_pr__nfet_01v8_lvt" in netlist


def test_instance_without_a_model_fails():
    text = ".subckt amp a b vss\nXO1 a l=1\n.ends\n"
    with pytest.raises(SpiceError, match="without nets and a model"):
        break_loop(text, "amp", "b", "nfet", "g", "forward", 1, 0)


# Figures from the loop gain

def polar(magnitude, degrees):
    return cmath.rect(magnitude, math.radians(degrees))


def test_least_margin_over_crossings_in_both_orders():
    frequency = [1e2, 1e3, 1e4, 1e5, 1e6, 1e7]
    worst_first = [10, 10, polar(2, -140), polar(0.5, -140), polar(2, -90), polar(0.5, -90)]
    worst_last = [10, 10, polar(2, -90), polar(0.5, -90), polar(2, -140), polar(0.5, -140)]
    for gains, at in ((worst_first, math.sqrt(1e4 * 1e5)), (worst_last, math.sqrt(1e6 * 1e7))):
        print(f"* least margin of three crossings at {at:g} Hz")
        margin, crossing, crossings = phase_margin(frequency, gains)
        assert margin == pytest.approx(40)
        assert crossing == pytest.approx(at)
        assert len(crossings) == 3


@pytest.mark.parametrize("low_lead, high_lag, least, at", [
    pytest.param(140, -110, 40, math.sqrt(1e1 * 1e2), id="low crossing worse"),
    pytest.param(110, -140, 40, math.sqrt(1e4 * 1e5), id="high crossing worse"),
])
def test_band_pass_loop_takes_the_worse_of_its_two_crossings(low_lead, high_lag, least, at):
    print(f"* band-pass loop, lead {low_lead} deg low and lag {high_lag} deg high")
    frequency = [1e1, 1e2, 1e3, 1e4, 1e5]
    gains = [polar(0.5, low_lead), polar(2, low_lead), 10, polar(2, high_lag), polar(0.5, high_lag)]
    margin, crossing, crossings = phase_margin(frequency, gains)
    assert margin == pytest.approx(least)
    assert crossing == pytest.approx(at)
    expected = [(math.sqrt(1e1 * 1e2), 180 - low_lead), (math.sqrt(1e4 * 1e5), 180 + high_lag)]
    assert len(crossings) == 2
    for found, (f, crossing_margin) in zip(crossings, expected):
        assert found == (pytest.approx(f), pytest.approx(crossing_margin))


def test_margin_just_below_and_above_a_value():
    frequency = [1e2, 1e3, 1e4, 1e5]
    for phase, expected in ((-130.5, 49.5), (-129.5, 50.5)):
        print(f"* crossing at {phase} deg gives {expected} deg")
        gains = [10, 10, polar(1, phase), polar(0.1, phase)]
        margin, crossing, crossings = phase_margin(frequency, gains)
        assert margin == pytest.approx(expected, abs=1e-6)
        assert crossing == pytest.approx(1e4)
        assert len(crossings) == 1


@pytest.mark.parametrize("gains, message", [
    pytest.param([0.5, 0.2, 0.1], "no crossing of unit loop gain", id="below 1 everywhere"),
    pytest.param([10, 2, 0.5], "below the sweep's start", id="falling at the first point"),
    pytest.param([10, 5, 2], "stays above 1 up to", id="above 1 at the last point"),
    pytest.param([10, 5, 1], "stays above 1 up to", id="exactly 1 at the last point"),
    pytest.param([-10, -5, -0.5], "not that of negative feedback", id="positive feedback"),
])
def test_undecidable_loop_gain_fails(gains, message):
    print(f"* loop gain {gains} fails with '{message}'")
    with pytest.raises(StbError, match=message):
        phase_margin([1e3, 1e4, 1e5], gains)


def test_sweep_shorter_than_a_decade_above_1_fails():
    print("* loop gain above 1 at the start of a sweep of less than a decade")
    with pytest.raises(StbError, match="shorter than a decade"):
        phase_margin([1e3, 2e3, 5e3], [10, 10, 0.5])


@pytest.mark.parametrize("change_db, phase, passes", [
    pytest.param(0.9, 0, True, id="0.9 dB"),
    pytest.param(1.1, 0, False, id="1.1 dB"),
    pytest.param(0, 9, True, id="9 deg"),
    pytest.param(0, 11, False, id="11 deg"),
])
def test_flat_start_just_inside_and_outside_its_limits(change_db, phase, passes):
    print(f"* first decade moving by {change_db} dB and {phase} deg "
          f"{'passes' if passes else 'fails'}")
    frequency = [1e3, 3e3, 1e4, 1e5, 1e6]
    gains = [10, 10, polar(10 * 10 ** (-change_db / 20), -phase), polar(0.5, -100), polar(0.1, -120)]
    if passes:
        _, _, crossings = phase_margin(frequency, gains)
        assert len(crossings) == 1
    else:
        with pytest.raises(StbError, match="may lie below the sweep's start"):
            phase_margin(frequency, gains)


def test_zero_injection_fails():
    with pytest.raises(StbError):
        loop_gain(([1], [0], [0]), ([0], [0], [-1]))


@pytest.mark.parametrize("text, message", [
    ("1 2 3\n", "9 expected"),
    ("1 0 0 1 0 0 1 x 0\n2 0 0 2 0 0 2 0 0\n", "not a number"),
    ("1 0 0 1 0 0 1 nan 0\n2 0 0 2 0 0 2 0 0\n", "not finite"),
    ("2 0 0 2 0 0 2 0 0\n1 0 0 1 0 0 1 0 0\n", "not increasing"),
    ("1 0 0 2 0 0 1 0 0\n2 0 0 2 0 0 2 0 0\n", "disagree"),
    ("", "0 frequency points"),
])
def test_garbled_data_fails(tmp_path, text, message):
    path = tmp_path / "data.dat"
    path.write_text(text)
    with pytest.raises(StbError, match=message):
        read_complex(path, 3)


# Template parameters

def test_param_replaces_the_template_value():
    body = [".param cload=1p", "CLOAD out vss {cload}"]
    assert set_params(body, ["cload=2p"]) == [".param cload=2p", "CLOAD out vss {cload}"]
    assert set_params(body, ["CLOAD = 0.2p"]) == [".param CLOAD=0.2p", "CLOAD out vss {cload}"]
    assert set_params(body, []) == body


@pytest.mark.parametrize("item, message", [
    ("cload", "not NAME=NUMBER"),
    ("cload=", "not NAME=NUMBER"),
    ("=2p", "not NAME=NUMBER"),
    ("cload=2 p", "not NAME=NUMBER"),
    ("cload=p2", "not NAME=NUMBER"),
    ("cout=2p", "sets cout on 0 .param lines"),
])
def test_garbled_or_unknown_param_fails(item, message):
    with pytest.raises(SpiceError, match=message):
        set_params([".param cload=1p", "CLOAD out vss {cload}"], [item])


def test_param_set_twice_in_the_template_fails():
    with pytest.raises(SpiceError, match="on 2 .param lines"):
        set_params([".param cload=1p", ".param cload=2p"], ["cload=0.2p"])
