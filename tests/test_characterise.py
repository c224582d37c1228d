"""Characterisation under CACE and its plain ngspice fallback."""

import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from kisaro import characterise, datasheet
from kisaro.characterise import CharacteriseError, Config, Group, Row

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "characterise"
CONFIG = "signoff/csa_shaper_sky130.toml"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" \
    / "sky130.lib.spice"


def bench_config(tmp_path, benches):
    return Config(path=tmp_path / "config.toml", corners={"tt": {"name": "tt"}},
                  benches=benches, rows=[], top="csa_shaper")


# Model headers

def test_header_follows_the_corner():
    corner = {"name": "ss_hot", "process": "ss", "vdd": 1.08, "temp": 85, "res": "high",
              "cap": "high"}
    text = characterise.header(LIBRARY, corner)
    print(text)
    assert "parameters_fet_ss.spice" in text
    assert "parameters_res_high.spice" in text and "parameters_cap_high.spice" in text
    assert "rescap/res_high__cap_high.spice" in text
    assert ".param MC_MM_SWITCH=0" in text
    assert text.rstrip().endswith(".temp 85\n.param vdd=1.08")


def test_header_of_the_typical_corner_and_mismatch():
    corner = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27}
    text = characterise.header(LIBRARY, corner, mismatch=True)
    assert "parameters_res_nom.spice" in text and "res_typical__cap_typical.spice" in text
    assert ".param MC_MM_SWITCH=1" in text and "MC_MM_SWITCH=0" not in text


@pytest.mark.parametrize("corner, message", [
    ({"name": "x", "process": "nokit", "vdd": 1.2, "temp": 27}, "no section nokit"),
    ({"name": "x", "process": "tt", "vdd": 1.2, "temp": 27, "res": "nokit"}, "are not"),
])
def test_header_refuses_an_unknown_corner(corner, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.header(LIBRARY, corner)


# Testbench text

def test_flat_probes_rename_inner_nets_only():
    text = "let a = v(xdut.xbias.vptat)\nlet b = v(XDUT.co)\n@m.xdut.xsh.xf.mnfet[id]"
    assert characterise.flat_probes(text) == (
        "let a = v(xdut.xbias_vptat)\nlet b = v(XDUT.co)\n@m.xdut.xsh_xf_mnfet[id]")


def test_schematic_keeps_the_code():
    code = '* bench\n.include CACE{root}/x.spice\necho "a" {b} \\n\n'
    text = characterise.schematic_text(code)
    assert "CACE\\{root\\}" in text
    assert characterise.code_of_schematic(text) == code


def test_code_of_a_schematic_without_a_block_fails():
    with pytest.raises(CharacteriseError, match="no code block"):
        characterise.code_of_schematic("v {xschem version=3.4.7 file_version=1.2}\n")


def test_substitute_fills_every_placeholder():
    assert characterise.substitute(".temp CACE{t}\n.param a=CACE{a}", {"t": 27, "a": "1p"}) \
        == ".temp 27\n.param a=1p"
    with pytest.raises(CharacteriseError, match="no value for a"):
        characterise.substitute(".param a=CACE{a}", {})


# Rows and groups

def test_rows_of_one_bench_and_conditions_share_a_group():
    config = characterise.load_config(ROOT / CONFIG)
    groups = {group.name: group for group in characterise.group_rows(config)}
    assert [row.name for row in groups["pulse"].rows] == ["gain", "peaking", "inl"]
    assert [row.name for row in groups["pulse_cload"].rows] == ["gain_load", "peaking_load",
                                                                 "peaking_charge", "inl_load"]
    assert groups["mc_vdd"].corners == ["tt_vdd_1.08_mismatch"]
    assert groups["mc_vdd"].samples == 40
    assert groups["layout"].corners == ["tt"]
    every = [row.name for group in groups.values() for row in group.rows]
    assert sorted(every) == sorted(row.name for row in config.rows)


def test_one_figure_under_two_limits_in_a_group_fails(tmp_path):
    config = bench_config(tmp_path, {"pulse": {"deck": "x.spice"}})
    config.rows = [Row(name="a", bench="pulse", figure="gain", minimum=6),
                   Row(name="b", bench="pulse", figure="gain", minimum=7)]
    with pytest.raises(CharacteriseError, match="different limits"):
        characterise.group_rows(config)


# Figures of one run

def test_figures_of_a_post_line(tmp_path):
    config = bench_config(tmp_path, {"b": {"deck": "x.spice",
                                           "post": "echo 'a = 1.5'; echo 'c = -2'"}})
    assert characterise.figures_of_run(config, "b", tmp_path, ["a", "c"]) == {"a": 1.5,
                                                                             "c": -2.0}


@pytest.mark.parametrize("post, message", [
    ("echo 'a = 1.5'", "no value printed for c"),
    ("echo 'a = 1.5'; echo 'c = x'", "not a number"),
    ("echo 'a = 1.5'; echo 'c = nan'", "not finite"),
    ("echo 'a = 1'; echo 'c = 2'; exit 3", "exit 3"),
])
def test_figures_of_a_bad_post_line_fail(tmp_path, post, message):
    config = bench_config(tmp_path, {"b": {"deck": "x.spice", "post": post}})
    with pytest.raises(CharacteriseError, match=message):
        characterise.figures_of_run(config, "b", tmp_path, ["a", "c"])


def span_config(tmp_path, post, rows):
    config = bench_config(tmp_path, {"b": {"deck": "x.spice", "post": post}})
    config.rows = rows
    return config


WINDOW = Row(name="window", bench="b", figure="t", minimum=150, maximum=250)


@pytest.mark.parametrize("printed, kept", [
    ((149.9, 155.6), 149.9),
    ((155.6, 149.9), 149.9),
    ((160.0, 250.1), 250.1),
    ((250.1, 160.0), 250.1),
    ((151.0, 248.0), 151.0),
    ((248.0, 151.0), 151.0),
    ((150.5, 249.9), 249.9),
    ((200.0, 200.0), 200.0),
])
def test_a_figure_printed_twice_gives_the_value_nearest_its_limits(tmp_path, printed, kept):
    post = "; ".join(f"echo 't = {value}'" for value in printed)
    config = span_config(tmp_path, post, [WINDOW])
    assert characterise.figures_of_run(config, "b", tmp_path, ["t"]) == {"t": kept}


def test_a_figure_printed_twice_under_a_minimum_alone(tmp_path):
    row = Row(name="floor", bench="b", figure="t", minimum=150)
    config = span_config(tmp_path, "echo 't = 151'; echo 't = 300'", [row])
    assert characterise.figures_of_run(config, "b", tmp_path, ["t"]) == {"t": 151.0}


@pytest.mark.parametrize("post, rows, message", [
    ("echo 't = 151'; echo 't = 160'", [], "printed 2 times, and 0 sets"),
    ("echo 't = 151'; echo 't = 160'",
     [WINDOW, Row(name="other", bench="b", figure="t", minimum=140, maximum=250)],
     "2 sets of row limits"),
    ("echo 't = 151'; echo 't = x'", [WINDOW], "not a number"),
    ("echo 't = 151'; echo 't = inf'", [WINDOW], "not finite"),
])
def test_a_figure_printed_twice_without_one_set_of_limits_fails(tmp_path, post, rows, message):
    config = span_config(tmp_path, post, rows)
    with pytest.raises(CharacteriseError, match=message):
        characterise.figures_of_run(config, "b", tmp_path, ["t"])


def test_figures_printed_by_the_deck(tmp_path):
    config = bench_config(tmp_path, {"op": {"deck": "x.spice"}})
    with pytest.raises(CharacteriseError, match="wrote no"):
        characterise.figures_of_run(config, "op", tmp_path, ["power_uw"])
    (tmp_path / characterise.DECK_FIGURES).write_text("power_uw = 6.218051e+01\n")
    assert characterise.figures_of_run(config, "op", tmp_path, ["power_uw"]) == {
        "power_uw": 62.18051}


def test_command_gets_the_header_netlist_and_parameters(tmp_path):
    line = "echo \"a = ${SIGNOFF_CLOAD%p}\"; test -f $SIGNOFF_HEADER && echo 'c = 1'"
    config = bench_config(tmp_path, {"b": {"command": line}})
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    values = characterise.figures_of_run(config, "b", tmp_path, ["a", "c"],
                                         header_path=header, params={"cload": "2p"})
    assert values == {"a": 2.0, "c": 1.0}


def run_figures(tmp_path, post):
    config = tmp_path / "config.toml"
    config.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n'
                      f'[[bench]]\nname = "b"\ndeck = "x.spice"\npost = "{post}"\n'
                      '[[spec]]\nname = "r"\nfigure = "b.a"\nmax = 2\n')
    out = tmp_path / "b_0.data"
    result = subprocess.run([sys.executable, "-m", "kisaro.characterise", "figures",
                             "--config", str(config), "--bench", "b", "--dir", str(tmp_path),
                             "--out", str(out), "--names", "c", "a"], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    print(result.stdout + result.stderr)
    return result, out


def test_figures_command_writes_the_columns_in_order(tmp_path):
    result, out = run_figures(tmp_path, "echo a = 1; echo c = 2")
    assert result.returncode == 0
    assert out.read_text().split() == ["2", "1"]
    assert json.loads((tmp_path / characterise.RESULT).read_text()) == {"c": 2.0, "a": 1.0}


def test_figures_command_writes_no_columns_on_a_missing_figure(tmp_path):
    result, out = run_figures(tmp_path, "echo a = 1")
    assert result.returncode == 1
    assert "no value printed for c" in result.stderr
    assert not out.exists() and not (tmp_path / characterise.RESULT).exists()


@pytest.mark.parametrize("text", [None, "{", '{"a": 1}', '{"a": 1, "c": NaN}',
                                  '{"a": 1, "c": true}', "[1, 2]"])
def test_an_incomplete_result_reads_as_none(tmp_path, text):
    if text is not None:
        (tmp_path / characterise.RESULT).write_text(text)
    assert characterise.read_result(tmp_path, ["a", "c"]) is None


def test_cace_results_are_keyed_by_their_conditions(tmp_path):
    group = Group(name="stb_cload", bench="stb", rows=[], corners=["tt"],
                  conditions={"cload": ["0.2p", "2p"]}, figures=["pm_deg"])
    for index, (load, margin) in enumerate([("0.2p", 70.0), ("2p", 71.0)]):
        folder = tmp_path / f"run_{index}"
        folder.mkdir()
        (folder / "conditions.yaml").write_text(f"corner: tt\ncload: {load}\nseed: 1\n")
        (folder / characterise.RESULT).write_text(json.dumps({"pm_deg": margin}))
    (tmp_path / "run_2").mkdir()
    (tmp_path / "run_2" / "conditions.yaml").write_text("corner: ss_hot\ncload: 1p\n")
    found = characterise.cace_results(tmp_path, group)
    assert found == {characterise.point_key({"corner": "tt", "cload": "0.2p"}, 1): {"pm_deg": 70.0},
                     characterise.point_key({"corner": "tt", "cload": "2p"}, 1): {"pm_deg": 71.0}}


# Datasheet figures

def row(minimum=None, maximum=None, **keys):
    return Row(name="r", bench="b", figure="f", minimum=minimum, maximum=maximum, **keys)


@pytest.mark.parametrize("values", [[3.0, 5.0], [5.0, 3.0]])
def test_worst_is_the_least_or_greatest(values):
    assert datasheet.worst(row(minimum=1), values) == 3.0
    assert datasheet.worst(row(maximum=9), values) == 5.0


@pytest.mark.parametrize("values, expected", [([6.8, 11.5], 11.5), ([11.5, 6.8], 11.5),
                                              ([6.2, 10.0], 6.2), ([10.0, 6.2], 6.2)])
def test_worst_of_a_window_is_the_nearest_to_its_edge(values, expected):
    assert datasheet.worst(row(minimum=6, maximum=12), values) == expected


@pytest.mark.parametrize("value, met", [(5.999, False), (6.0, True), (12.0, True),
                                        (12.001, False)])
def test_meets_at_each_limit(value, met):
    assert datasheet.meets(row(minimum=6, maximum=12), value) is met


def test_slope_of_a_line():
    slope, intercept = datasheet.least_squares_slope([0.5, 2, 10], [135, 240, 800])
    assert math.isclose(slope, 70.0) and math.isclose(intercept, 100.0)
    with pytest.raises(CharacteriseError, match="all charges are equal"):
        datasheet.least_squares_slope([2, 2, 2], [1, 3, 5])


def saved_results(values, path=characterise.CACE, samples=None):
    points = [{"conditions": {"corner": corner}, "seed": 1, "values": {"f": value},
               "path": path} for corner, value in values.items()]
    if samples:
        points = [{"conditions": {"corner": "tt_mismatch"}, "seed": seed,
                   "values": {"f": value}, "path": path}
                  for seed, value in enumerate(samples, 1)]
    return {"source": "pex", "corners": [], "groups": {"g": {"points": points}}}


def test_row_points_in_corner_order_with_their_path():
    config = bench_config(Path("."), {})
    config.corners = {"tt": {"name": "tt"}, "ss_hot": {"name": "ss_hot"}}
    saved = saved_results({"ss_hot": 2.0, "tt": 1.0}, path=characterise.PLAIN)
    points = datasheet.row_points(config, row(maximum=3), Group("g", "b", [], [], {}), saved)
    assert points == [("tt", 1.0, characterise.PLAIN), ("ss_hot", 2.0, characterise.PLAIN)]


def test_row_points_fail_without_a_corner():
    config = bench_config(Path("."), {})
    config.corners = {"tt": {"name": "tt"}, "ss_hot": {"name": "ss_hot"}}
    with pytest.raises(CharacteriseError, match="no result at ss_hot"):
        datasheet.row_points(config, row(maximum=3), Group("g", "b", [], [], {}),
                             saved_results({"tt": 1.0}))


def test_row_points_of_a_mean_over_samples():
    config = bench_config(Path("."), {})
    mean = row(minimum=0.95, samples=4, statistic="mean", corners=["tt"])
    saved = saved_results({}, samples=[1, 1, 0, 1])
    assert datasheet.row_points(config, mean, Group("g", "b", [], [], {}), saved) == [
        ("tt", 0.75, characterise.CACE)]
    every = row(minimum=0.95, samples=4, corners=["tt"])
    assert datasheet.row_points(config, every, Group("g", "b", [], [], {}), saved)[0][1] == 0
    short = row(minimum=0.95, samples=5, corners=["tt"])
    with pytest.raises(CharacteriseError, match="4 samples, not 5"):
        datasheet.row_points(config, short, Group("g", "b", [], [], {}), saved)


@pytest.mark.parametrize("text", ["", "{", '{"source": "pex"}'])
def test_garbled_results_fail(tmp_path, text):
    path = tmp_path / "results.json"
    path.write_text(text)
    with pytest.raises(CharacteriseError):
        datasheet.read_results(path)


# Generated files

def test_cace_files_are_those_the_generator_writes(tmp_path):
    result = subprocess.run([sys.executable, "cace/sky130/generate.py", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    committed = ROOT / "cace" / "sky130"
    assert (tmp_path / "csa_shaper.yaml").read_text() == \
        (committed / "csa_shaper.yaml").read_text()
    written = sorted(path.name for path in (tmp_path / "templates").glob("*.sch"))
    assert written == sorted(path.name for path in (committed / "templates").glob("*.sch"))
    for name in written:
        assert (tmp_path / "templates" / name).read_text() == \
            (committed / "templates" / name).read_text(), name


# Fallback

FALLBACK_GROUPS = ["op", "pulse", "stb_cload", "noise_cdet"]


def test_every_figure_appears_in_plain_ngspice_when_cace_fails(tmp_path, netlist):
    copy = tmp_path / "project"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", "build", "__pycache__"))
    patch = CASES / "cace_fails.patch"
    print(f"* applying {patch.name} to a copy in {copy}")
    applied = subprocess.run(["git", "apply", str(patch)], cwd=copy, capture_output=True,
                             text=True)
    assert applied.returncode == 0, applied.stderr
    environment = {**os.environ, "PYTHONPATH": str(copy),
                   "PATH": f"{Path(sys.executable).parent}:{os.environ['PATH']}"}
    folder = copy / "build" / "cace" / "sky130" / "schematic"
    result = subprocess.run([sys.executable, "-m", "kisaro.characterise", "run", "--kit",
                             "sky130", "--config", CONFIG, "--source", "schematic",
                             "--netlist", str(netlist), "--dir", str(folder), "--corners", "tt",
                             "--jobs", "2", "--only", *FALLBACK_GROUPS], cwd=copy,
                            env=environment, capture_output=True, text=True, timeout=900)
    print(result.stdout[-3000:] + result.stderr[-3000:])
    assert result.returncode == 0
    assert "cace exited with 2" in result.stdout
    saved = json.loads((folder / "results.json").read_text())
    assert sorted(saved["groups"]) == sorted(FALLBACK_GROUPS)
    expected = {"op": 1, "pulse": 1, "stb_cload": 3, "noise_cdet": 7}
    for name, group in saved["groups"].items():
        assert len(group["points"]) == expected[name], name
        for point in group["points"]:
            assert point["path"] == characterise.PLAIN
            assert sorted(point["values"]) == sorted(group["figures"])
            assert all(math.isfinite(value) for value in point["values"].values())
