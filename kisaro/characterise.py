"""Characterisation of a channel under CACE, with plain ngspice as the fallback."""

import argparse
import concurrent.futures
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from kisaro.spice import SPICEINIT, SpiceError, kit_library, printed_lists, run as run_spice

ROOT = Path(__file__).resolve().parents[1]
CACE = "CACE"
PLAIN = "plain ngspice"
SOURCES = ("schematic", "pex")
DECK_FIGURES = "deck_figures.txt"
RESULT = "figures.json"
PLACEHOLDER = re.compile(r"CACE\{([A-Za-z_][A-Za-z0-9_]*)\}")
RESCAP = {"high": "high", "low": "low", None: "typical"}
CACE_EXITS = {0: "every parameter ran and met its limits", 1: "a parameter failed to run",
              2: "a limit was missed, or CACE refused its command line",
              3: "a result of unknown state",
              4: "a parameter was cancelled"}
PARAMETERS = {"high": "high", "low": "low", None: "nom"}


class CharacteriseError(Exception):
    """A configuration, run or result that the datasheet cannot use."""


# Configuration

def read_toml(path):
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except FileNotFoundError:
        raise CharacteriseError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"{path}: cannot read ({error})") from None


@dataclass
class Row:
    name: str
    bench: str
    figure: str
    minimum: float = None
    maximum: float = None
    unit: str = ""
    about: str = ""
    stretch: bool = False
    corners: list = None
    at: dict = field(default_factory=dict)
    samples: int = 0
    statistic: str = None


@dataclass
class Config:
    path: Path
    corners: dict
    benches: dict
    rows: list
    top: str
    cells: dict = field(default_factory=dict)


def number_or_none(row, key, path):
    value = row.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CharacteriseError(f"{path}: row {row.get('name')} has a {key} that is not a number")
    return float(value)


def read_row(row, path, top):
    name = row.get("name")
    figure = row.get("figure")
    if not isinstance(name, str) or not isinstance(figure, str) or "." not in figure:
        raise CharacteriseError(f"{path}: a [[spec]] table lacks a name or a BENCH.FIGURE")
    bench, figure_name = figure.split(".", 1)
    if bench == "$top":
        bench = top
    at = {}
    for key, value in row.get("at", {}).items():
        at[key] = value if isinstance(value, list) else [value]
    samples = row.get("samples", 0)
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 0:
        raise CharacteriseError(f"{path}: row {name} has a bad sample count")
    result = Row(name=name, bench=bench, figure=figure_name,
                 minimum=number_or_none(row, "min", path),
                 maximum=number_or_none(row, "max", path),
                 unit=row.get("unit", ""), about=row.get("about", ""),
                 stretch=bool(row.get("stretch", False)), corners=row.get("corners"),
                 at=at, samples=samples, statistic=row.get("statistic"))
    if result.minimum is None and result.maximum is None:
        raise CharacteriseError(f"{path}: row {name} has neither min nor max")
    return result


def load_config(path):
    """Corners, benches and rows of a sign-off configuration and the file it includes."""
    path = Path(path)
    document = read_toml(path)
    included = document.get("include", [])
    documents = [read_toml(ROOT / name) for name in
                 (included if isinstance(included, list) else [included])] + [document]
    top = document.get("vars", {}).get("top", "")
    corners, benches, rows, cells = {}, {}, [], {}
    for part in documents:
        for cell in part.get("cell", []):
            cells[cell.get("name")] = cell
        for corner in part.get("corner", []):
            if corner.get("name") in corners:
                raise CharacteriseError(f"{path}: corner {corner.get('name')} is given twice")
            for key in ("name", "process", "vdd", "temp"):
                if key not in corner:
                    raise CharacteriseError(f"{path}: a corner has no {key}")
            corners[corner["name"]] = corner
        for bench in part.get("bench", []):
            if bench.get("name") in benches:
                raise CharacteriseError(f"{path}: bench {bench.get('name')} is given twice")
            if not ("deck" in bench) ^ ("command" in bench):
                raise CharacteriseError(f"{path}: bench {bench.get('name')} needs a deck or "
                                        f"a command")
            benches[bench["name"]] = bench
        rows.extend(read_row(row, path, top) for row in part.get("spec", []))
    if not corners or not rows:
        raise CharacteriseError(f"{path}: no corners or no rows")
    for row in rows:
        if row.bench not in benches and row.bench != top:
            raise CharacteriseError(f"{path}: row {row.name} names no bench {row.bench}")
        for corner in row.corners or []:
            if corner not in corners:
                raise CharacteriseError(f"{path}: row {row.name} names no corner {corner}")
    return Config(path=path, corners=corners, benches=benches, rows=rows, top=top, cells=cells)


# Condition points

@dataclass
class Group:
    """Rows of one bench measured over the same conditions: one CACE parameter."""
    name: str
    bench: str
    rows: list
    corners: list
    conditions: dict
    samples: int = 0
    figures: list = field(default_factory=list)
    about: str = ""


def point_label(corner, vdd=None, mismatch=False):
    label = corner if vdd is None else f"{corner}_vdd_{vdd:g}"
    return label + ("_mismatch" if mismatch else "")


def group_rows(config, extra_figures=None):
    """One group for each bench and set of conditions, in the order of the rows."""
    extra_figures = extra_figures or {}
    groups = {}
    for row in config.rows:
        corners = row.corners or list(config.corners)
        at = dict(row.at)
        vdd = at.pop("vdd", [None])
        if len(vdd) != 1:
            raise CharacteriseError(f"row {row.name}: one supply at a time")
        labels = [point_label(corner, vdd[0], row.samples > 0) for corner in corners]
        key = (row.bench, tuple(labels), tuple(sorted((k, tuple(v)) for k, v in at.items())),
               row.samples)
        if key not in groups:
            suffix = "".join(f"_{name}" for name in sorted(at)) + ("_vdd" if vdd[0] else "")
            name = ("layout" if row.bench == config.top else row.bench) + suffix
            if any(group.name == name for group in groups.values()):
                raise CharacteriseError(f"two groups of rows would both be named {name}")
            groups[key] = Group(name=name, bench=row.bench, rows=[], corners=labels,
                                conditions={k: list(v) for k, v in at.items()},
                                samples=row.samples)
        group = groups[key]
        for other in group.rows:
            if other.figure == row.figure and (other.minimum, other.maximum) != (row.minimum,
                                                                                row.maximum):
                raise CharacteriseError(f"rows {other.name} and {row.name} hold "
                                        f"{row.bench}.{row.figure} to different limits")
        group.rows.append(row)
    for group in groups.values():
        if group.bench == config.top:
            group.corners = group.corners[:1]
        figures = []
        for name in [row.figure for row in group.rows] + extra_figures.get(group.bench, []):
            if name not in figures:
                figures.append(name)
        group.figures = figures
    return list(groups.values())


def corner_of(config, label):
    """The corner and supply that a point label names."""
    base = label.removesuffix("_mismatch")
    mismatch = base != label
    vdd = None
    if "_vdd_" in base:
        base, text = base.split("_vdd_", 1)
        vdd = float(text)
    if base not in config.corners:
        raise CharacteriseError(f"no corner {base} in {config.path}")
    corner = dict(config.corners[base])
    if vdd is not None:
        corner["vdd"] = vdd
    return corner, mismatch


# Model headers

def kit_section(library, process):
    """Lines of one .lib section of the kit's library, with absolute include paths."""
    lines, inside = [], False
    for line in library.read_text().splitlines():
        words = line.split()
        if words[:2] == [".lib", process]:
            inside = True
        elif inside and words[:1] == [".endl"]:
            return lines
        elif inside:
            if words[:1] == [".include"] and len(words) == 2:
                line = f".include {library.parent / words[1]}"
            lines.append(line)
    raise CharacteriseError(f"{library}: no section {process}")


def header(library, corner, mismatch=False):
    """Models, temperature and supply of one corner, from the kit's own section."""
    res, cap = corner.get("res"), corner.get("cap")
    if res not in RESCAP or cap not in RESCAP:
        raise CharacteriseError(f"corner {corner['name']}: res {res} and cap {cap} are not "
                                f"high, low or absent")
    lines = [f"* {corner['name']}: {corner['process']}, {corner['vdd']:g} V, "
             f"{corner['temp']:g} C, res {res or 'typical'}, cap {cap or 'typical'}"
             + (", with mismatch" if mismatch else "")]
    for line in kit_section(library, corner["process"]):
        line = line.replace("parameters_res_nom", f"parameters_res_{PARAMETERS[res]}")
        line = line.replace("parameters_cap_nom", f"parameters_cap_{PARAMETERS[cap]}")
        line = line.replace("res_typical__cap_typical",
                            f"res_{RESCAP[res]}__cap_{RESCAP[cap]}")
        if mismatch and line.startswith(".param MC_MM_SWITCH"):
            line = ".param MC_MM_SWITCH=1"
        lines.append(line)
    for line in lines:
        if line.startswith(".include ") and not Path(line.split(maxsplit=1)[1]).is_file():
            raise CharacteriseError(f"corner {corner['name']}: no {line.split()[1]}")
    lines += [f".temp {corner['temp']:g}", f".param vdd={corner['vdd']:g}"]
    return "\n".join(lines) + "\n"


def write_headers(config, groups, library, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for label in sorted({label for group in groups for label in group.corners}):
        corner, mismatch = corner_of(config, label)
        path = folder / f"{label}.spice"
        path.write_text(header(library, corner, mismatch))
        written.append(path)
    return written


# Figures of one run

def bench_environment(directory, header_path, netlist, corner, params):
    environment = {**os.environ, "OMP_NUM_THREADS": "1", "SIGNOFF_DIR": str(directory)}
    if header_path:
        environment["SIGNOFF_HEADER"] = str(header_path)
    if netlist:
        environment["SIGNOFF_NETLIST"] = str(netlist)
    if corner:
        environment["SIGNOFF_CORNER"] = corner
    for name, value in params.items():
        environment[f"SIGNOFF_{name.upper()}"] = value
    return environment


def figures_of_run(config, bench_name, directory, names, header_path=None, netlist=None,
                   corner=None, params=None):
    """Run a bench's post line or command on one run folder and read the named figures."""
    directory = Path(directory)
    if bench_name == config.top:
        return layout_figures(config, directory, names)
    bench = config.benches.get(bench_name)
    if bench is None:
        raise CharacteriseError(f"no bench {bench_name} in {config.path}")
    line = bench.get("command") or bench.get("post")
    output = ""
    if line:
        environment = bench_environment(directory, header_path, netlist, corner, params or {})
        result = subprocess.run(["bash", "-c", line], cwd=ROOT, env=environment,
                                capture_output=True, text=True)
        output = result.stdout
        (directory / "post.log").write_text(f"$ {line}\n{result.stdout}{result.stderr}")
        if result.returncode != 0:
            last = (result.stderr.strip().splitlines() or ["no message"])[-1]
            raise CharacteriseError(f"{bench_name}: exit {result.returncode}: {last}")
    if "deck" in bench and not bench.get("post"):
        printed = directory / DECK_FIGURES
        if not printed.is_file():
            raise CharacteriseError(f"{bench_name}: the deck wrote no {DECK_FIGURES}")
        output += printed.read_text()
    return held_values(config, bench_name, output, [name.lower() for name in names])


def margin(value, row):
    """How far a value lies inside a row's limits; negative where it lies outside."""
    inside = []
    if row.minimum is not None:
        inside.append(value - row.minimum)
    if row.maximum is not None:
        inside.append(row.maximum - value)
    return min(inside)


def held_values(config, bench_name, output, names):
    """One value for each named figure. A figure printed more than once, as a least and a
    greatest, gives CACE the value nearest to or furthest past its row's limits."""
    try:
        found = printed_lists(output, names)
    except SpiceError as error:
        raise CharacteriseError(f"{bench_name}: {error}") from None
    values = {}
    for name, printed in found.items():
        if len(printed) == 1:
            values[name] = printed[0]
            continue
        rows = [row for row in config.rows if row.bench == bench_name and row.figure.lower() == name]
        limits = {(row.minimum, row.maximum) for row in rows}
        if len(limits) != 1:
            raise CharacteriseError(f"{bench_name}: {name} is printed {len(printed)} times, and "
                                    f"{len(limits)} sets of row limits hold it, not one")
        values[name] = min(printed, key=lambda value: margin(value, rows[0]))
    return values


MAGIC_BOX = re.compile(r"microns:\s+([0-9.]+)\s*x\s*([0-9.]+)\s+.*?([0-9.]+)\s*$")


def layout_figures(config, directory, names):
    """Width, height and area of the top cell's bounding box, as Magic reads the GDS."""
    cell = config.cells.get(config.top)
    if cell is None or "layout" not in cell:
        raise CharacteriseError(f"no layout of {config.top} in {config.path}")
    gds = ROOT / cell["layout"]
    if not gds.is_file():
        raise CharacteriseError(f"no layout {gds}")
    if shutil.which("magic") is None:
        raise CharacteriseError("magic is not on PATH")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    rcfile = Path(pdk_root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    script = (f"gds read {gds}\nload {config.top}\nselect top cell\nbox\nquit -noprompt\n")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile)],
                            input=script, cwd=directory, capture_output=True, text=True)
    (directory / "magic.log").write_text(result.stdout + result.stderr)
    boxes = [MAGIC_BOX.match(line.strip()) for line in result.stdout.splitlines()]
    boxes = [box for box in boxes if box]
    if result.returncode != 0 or len(boxes) != 1:
        raise CharacteriseError(f"magic gave {len(boxes)} bounding boxes of {config.top}, "
                                f"exit {result.returncode}")
    width, height = float(boxes[0].group(1)), float(boxes[0].group(2))
    values = {"width_um": width, "height_um": height, "area_um2": width * height}
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise CharacteriseError(f"the layout gives no {', '.join(missing)}")
    return values


def write_result(directory, names, values, data_file=None):
    """Keep the figures of a run; the data file holds them in CACE's column order."""
    directory = Path(directory)
    ordered = [values[name.lower()] for name in names]
    (directory / RESULT).write_text(json.dumps(dict(zip(names, ordered))))
    if data_file:
        Path(data_file).write_text(" ".join(f"{value:.10g}" for value in ordered) + "\n")


# Testbench text, shared by CACE and the plain path

def testbench(group, bench, config_path, corners_folder, root_token="CACE{root}"):
    """The testbench of a group: the kit's header, the netlist, the bench deck, the figures.

    Placeholders are CACE's: CACE substitutes them in its own runs, and plain_run fills
    them in by the same names for the fallback, so both paths run the same text."""
    lines = [f"* {group.name}: the {group.bench} bench under CACE"]
    header_path = f"{root_token}/{corners_folder}/CACE{{corner}}.spice"
    command = [f"figures --config {config_path} --bench {group.bench}",
               "--dir CACE{simpath} --out CACE{simpath}/CACE{filename}_CACE{N}.data",
               "--corner CACE{corner}", f"--names {' '.join(group.figures)}"]
    if bench is not None and "deck" in bench:
        lines += [f".include {header_path}",
                  ".option seed=CACE{seed}",
                  ".include CACE{DUT_path}",
                  f".include {root_token}/CACE{{benches}}/{Path(bench['deck']).name}"]
        lines += [f".param {name}=CACE{{{name}}}" for name in group.conditions]
        lines.append(".control")
        if not bench.get("post"):
            lines += [f"echo {name} = $&{name} >> {DECK_FIGURES}" for name in group.figures]
    else:
        # ngspice in batch mode fails a deck that simulates nothing, and the command runs
        # decks of its own, so the testbench solves one idle source
        lines += ["Vidle idle 0 0", ".control", "op"]
        if bench is not None:
            command.append(f"--header {header_path} --netlist CACE{{DUT_path}}")
    command += [f"--param {name}=CACE{{{name}}}" for name in group.conditions]
    lines.append(f"shell python3 -m kisaro.characterise {' '.join(command)}")
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def schematic_text(code):
    """An xschem testbench that holds the code in one code block."""
    escaped = code.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")
    escaped = escaped.replace('"', '\\"')
    return ("v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
            f"C {{devices/code_shown.sym}} 0 0 0 0 {{name=testbench only_toplevel=false\n"
            f'value="{escaped}"}}\n')


def code_of_schematic(text):
    """The code block of a testbench written by schematic_text."""
    match = re.search(r'value="(.*)"\}\s*$', text, re.S)
    if not match:
        raise CharacteriseError("the testbench has no code block")
    code = re.sub(r"\\(.)", r"\1", match.group(1), flags=re.S)
    return code


def substitute(code, values):
    missing = sorted({name for name in PLACEHOLDER.findall(code) if name not in values})
    if missing:
        raise CharacteriseError(f"no value for {', '.join(missing)}")
    return PLACEHOLDER.sub(lambda match: str(values[match.group(1)]), code)


# CACE datasheet

def spec_entry(row):
    # CACE would scale a limit by its unit, but the figures are printed in their unit
    entry = {"display": f"{row.name} ({row.unit})" if row.unit else row.name,
             "description": row.about}
    calculation = {}
    if row.samples and row.statistic == "mean":
        calculation = {"calculation": "average"}
    elif row.samples and row.statistic:
        raise CharacteriseError(f"row {row.name}: statistic {row.statistic} has no CACE form")
    for key, value in (("minimum", row.minimum), ("maximum", row.maximum)):
        if value is not None:
            entry[key] = {"value": value, **calculation}
            if row.stretch:
                entry[key]["fail"] = False
    return entry


def datasheet(config, groups, extras, pins, paths, kit_pdk, top, benches):
    """CACE's datasheet as a dictionary: pins, conditions, and one parameter a group."""
    parameters = {}
    for group in groups + extras:
        spec = {}
        for row in group.rows:
            if row.figure in spec:
                continue
            spec[row.figure] = spec_entry(row)
        for name in group.figures:
            spec.setdefault(name, {"display": name, "typical": {"value": "any"}})
        conditions = {"corner": {"display": "Corner", "enumerate": list(group.corners)}}
        for name, values in group.conditions.items():
            conditions[name] = {"display": name, "enumerate": list(values)}
        if group.samples:
            conditions["seed"] = {"display": "Seed",
                                  "enumerate": list(range(1, group.samples + 1))}
        tool = {"template": f"{group.name}.sch", "format": "ascii", "suffix": ".data",
                "variables": list(group.figures), "spiceinit_path": paths["spiceinit"]}
        if group.samples:
            tool["collate"] = "seed"
        parameters[group.name] = {
            "display": group.name,
            "description": group.about or "; ".join(row.about for row in group.rows),
            "spec": spec,
            "tool": {"ngspice": tool},
            "conditions": conditions,
        }
    return {
        "name": top,
        "description": "Charge-sensitive amplifier and CR-RC shaper for a 2 pF detector",
        "PDK": kit_pdk,
        "cace_format": 5.2,
        "paths": {key: value for key, value in paths.items() if key != "spiceinit"},
        "pins": pins,
        "default_conditions": {
            "corner": {"display": "Corner", "typical": "tt"},
            "seed": {"display": "Seed", "typical": 1},
            "benches": {"display": "Bench folder", "typical": benches},
        },
        "parameters": parameters,
    }


# Runs

def condition_sets(group):
    """Every point of a group: a corner and one value of each condition."""
    sets = [{"corner": corner} for corner in group.corners]
    for name, options in group.conditions.items():
        sets = [dict(previous, **{name: str(option)}) for previous in sets
                for option in options]
    seeds = list(range(1, group.samples + 1)) if group.samples else [1]
    return [(conditions, seed) for conditions in sets for seed in seeds]


def point_key(conditions, seed):
    return json.dumps(conditions, sort_keys=True), seed


def read_result(folder, names):
    """The figures that a run folder holds, or None where any is missing or not finite."""
    path = Path(folder) / RESULT
    if not path.is_file():
        return None
    try:
        values = json.loads(path.read_text())
    except json.JSONDecodeError:
        return None
    if not isinstance(values, dict):
        return None
    result = {}
    for name in names:
        value = values.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            return None
        result[name] = float(value)
    return result


def cace_results(parameter_folder, group):
    """Figures that CACE's runs of a group left, keyed by point and seed."""
    found = {}
    for conditions_file in sorted(Path(parameter_folder).rglob("conditions.yaml")):
        values = read_result(conditions_file.parent, group.figures)
        if values is None:
            continue
        try:
            conditions = yaml.safe_load(conditions_file.read_text())
        except yaml.YAMLError:
            continue
        if not isinstance(conditions, dict):
            continue
        point = {name: str(conditions.get(name)) for name in ["corner"] + list(group.conditions)}
        seed = int(conditions.get("seed", 1)) if group.samples else 1
        found[point_key(point, seed)] = values
    return found


def run_cace(datasheet_path, source, run_path, jobs, names):
    """Run CACE on some parameters; its exit code, or None where it could not start."""
    executable = shutil.which("cace")
    if executable is None:
        return None, "cace is not on PATH"
    run_path = Path(run_path)
    if run_path.exists():
        shutil.rmtree(run_path)
    run_path.mkdir(parents=True)
    command = [executable, str(datasheet_path), "--source", source, "--run-path",
               str(run_path), "--no-progress-bar", "--jobs", str(jobs),
               "--parallel-parameters", str(max(1, len(names))), "--parameter", *names]
    print(f"* {' '.join(command)}", flush=True)
    with open(run_path / "cace.log", "w") as log:
        try:
            result = subprocess.run(command, cwd=Path(datasheet_path).parent, stdout=log,
                                    stderr=subprocess.STDOUT)
        except OSError as error:
            return None, f"cace did not start ({error})"
    meaning = CACE_EXITS.get(result.returncode, "not a code of CACE's")
    return result.returncode, f"cace exited with {result.returncode} ({meaning})"


def parameter_folders(run_path, name):
    return sorted(Path(run_path).glob(f"*/parameters/{name}"))


def plain_run(code, values, folder):
    """Run a testbench in plain ngspice, with CACE's placeholders filled in here."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    values = dict(values, simpath=folder)
    deck = folder / f"{values['filename']}.spice"
    deck.write_text(substitute(code, values))
    run_spice(deck, folder)


@dataclass
class Figure:
    values: dict
    path: str
    folder: str


def characterise(config, groups, datasheet_path, templates, source, netlist, folder,
                 jobs, benches, skip_cace=False):
    """Figures of every group at every point: CACE's where it left them, else plain ngspice.

    Returns the figures keyed by group, point and seed, and a note on CACE's run."""
    folder = Path(folder)
    names = [group.name for group in groups]
    run_path = folder / "cace"
    if skip_cace:
        code, note = None, "CACE was not run"
    else:
        code, note = run_cace(datasheet_path, source, run_path, jobs, names)
    print(f"* {note}", flush=True)
    results, missing = {}, []
    for group in groups:
        found = {}
        if code is not None:
            for parameter_folder in parameter_folders(run_path, group.name):
                found.update(cace_results(parameter_folder, group))
        results[group.name] = {}
        for conditions, seed in condition_sets(group):
            key = point_key(conditions, seed)
            if key in found:
                results[group.name][key] = Figure(found[key], CACE, str(run_path))
            else:
                missing.append((group, conditions, seed))
    if missing:
        print(f"* {len(missing)} points without a CACE result run in plain ngspice",
              flush=True)
    def fallback(item):
        group, conditions, seed = item
        code_text = code_of_schematic((Path(templates) / f"{group.name}.sch").read_text())
        label = "_".join(str(value) for value in conditions.values()) + f"_seed_{seed}"
        run_folder = folder / "plain" / group.name / label
        values = dict(conditions, seed=seed, root=ROOT, DUT_path=Path(netlist).resolve(),
                      filename=group.name, N=0, benches=benches)
        try:
            plain_run(code_text, values, run_folder)
        except SpiceError as error:
            print(f"* {group.name} at {conditions} seed {seed}: {error}", flush=True)
        return group, conditions, seed, read_result(run_folder, group.figures), run_folder

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for group, conditions, seed, values, run_folder in pool.map(fallback, missing):
            if values is None:
                raise CharacteriseError(f"{group.name} at {conditions} seed {seed}: no "
                                        f"figures from plain ngspice either (see "
                                        f"{run_folder})")
            results[group.name][point_key(conditions, seed)] = Figure(values, PLAIN,
                                                                      str(run_folder))
    return results, note


# Datasheet files

def write_cace_files(config, groups, extras, pins, paths, kit_pdk, datasheet_path, templates,
                     corners_folder, generator):
    """Write CACE's datasheet and one testbench a group; both say which script wrote them."""
    templates = Path(templates)
    templates.mkdir(parents=True, exist_ok=True)
    for old in templates.glob("*.sch"):
        old.unlink()
    for group in groups + extras:
        bench = config.benches.get(group.bench)
        code = testbench(group, bench, config.path.as_posix(), corners_folder)
        code = code.replace("\n", f"\n* written by {generator}\n", 1)
        (templates / f"{group.name}.sch").write_text(schematic_text(code))
    decks = {Path(bench["deck"]).parent.as_posix() for bench in config.benches.values()
             if "deck" in bench}
    if len(decks) != 1:
        raise CharacteriseError(f"the decks lie in {len(decks)} folders, not one")
    document = datasheet(config, groups, extras, pins, paths, kit_pdk, config.top,
                         decks.pop())
    text = yaml.safe_dump(document, sort_keys=False, allow_unicode=True, width=100)
    Path(datasheet_path).write_text(
        f"# CACE datasheet of {config.top}, written by {generator} from {config.path.as_posix()}"
        f" and the limits it includes; do not edit\n" + text)


# A whole run

DEEP_PROBE = re.compile(r"\b(xdut)\.((?:\w+\.)+\w+)", re.I)


def flat_probes(text):
    """Name inner nets as a flat extraction does: xdut.xbias.st becomes xdut.xbias_st."""
    return DEEP_PROBE.sub(lambda match: f"{match.group(1)}.{match.group(2).replace('.', '_')}",
                          text)

def groups_of_datasheet(config, document, corners=None, only=None):
    """Groups as CACE's datasheet holds them, rows attached, kept to some corners."""
    by_name = {group.name: group for group in group_rows(config)}
    groups = []
    unknown = sorted(set(only or []) - set(document.get("parameters", {})))
    if unknown:
        raise CharacteriseError(f"the datasheet has no parameter {', '.join(unknown)}")
    for name, parameter in document.get("parameters", {}).items():
        if only and name not in only:
            continue
        tool = parameter.get("tool", {}).get("ngspice", {})
        conditions = {key: value.get("enumerate", []) for key, value in
                      parameter.get("conditions", {}).items()}
        labels = conditions.pop("corner", [])
        seeds = conditions.pop("seed", [])
        if corners:
            labels = [label for label in labels
                      if corner_of(config, label)[0]["name"] in corners]
        if not labels:
            continue
        figures = tool.get("variables") or []
        if not figures:
            raise CharacteriseError(f"parameter {name} has no variables")
        rows = by_name[name].rows if name in by_name else []
        bench = by_name[name].bench if name in by_name else template_bench(document, name)
        groups.append(Group(name=name, bench=bench, rows=rows, corners=labels,
                            conditions={key: [str(v) for v in value]
                                        for key, value in conditions.items()},
                            samples=len(seeds), figures=list(figures),
                            about=parameter.get("description", "")))
    return groups


def template_bench(document, name):
    path = ROOT / document["paths"]["templates"] / f"{name}.sch"
    match = re.search(r"--bench (\S+)", path.read_text()) if path.is_file() else None
    if not match:
        raise CharacteriseError(f"the testbench of {name} names no bench")
    return match.group(1)


def run(kit, config_path, source, netlist, folder, corners=None, jobs=None,
        skip_cace=False, only=None):
    """Characterise one netlist; the figures go to results.json in the folder."""
    if source not in SOURCES:
        raise CharacteriseError(f"source {source} is not one of {', '.join(SOURCES)}")
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise CharacteriseError(f"no netlist {netlist}")
    jobs = jobs or len(os.sched_getaffinity(0))
    config = load_config(ROOT / config_path)
    datasheet_path = ROOT / "cace" / kit / f"{config.top}.yaml"
    document = yaml.safe_load(datasheet_path.read_text())
    groups = groups_of_datasheet(config, document, corners, only)
    build = ROOT / "build" / "cace" / kit
    write_headers(config, groups, kit_library(), build / "corners")
    (build / "spiceinit").write_text("\n".join(SPICEINIT) + "\n")

    # Give CACE the netlist under test where it looks for it, newer than the layout
    if source == "pex":
        for kind in ("pex", "layout"):
            target = ROOT / document["paths"]["netlist"] / kind / f"{config.top}.spice"
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(netlist, target)

    # Run CACE on a copy of its datasheet, kept to the groups and corners of this run
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    benches = document["default_conditions"]["benches"]["typical"]
    if source == "pex":
        flat = folder / "benches"
        flat.mkdir(exist_ok=True)
        for deck in sorted((ROOT / benches).glob("*.spice")):
            (flat / deck.name).write_text(flat_probes(deck.read_text()))
        benches = Path(os.path.relpath(flat, ROOT)).as_posix()
        document["default_conditions"]["benches"]["typical"] = benches
    kept = {group.name: group for group in groups}
    document["paths"]["root"] = str(ROOT)
    document["parameters"] = {name: parameter for name, parameter in
                              document["parameters"].items() if name in kept}
    for name, parameter in document["parameters"].items():
        parameter["conditions"]["corner"]["enumerate"] = kept[name].corners
    run_datasheet = folder / datasheet_path.name
    run_datasheet.write_text(yaml.safe_dump(document, sort_keys=False, allow_unicode=True))
    templates = ROOT / document["paths"]["templates"]
    results, note = characterise(config, groups, run_datasheet, templates, source, netlist,
                                 folder, jobs, benches, skip_cace=skip_cace)
    saved = {"kit": kit, "source": source, "netlist": str(netlist), "cace": note,
             "corners": corners or [], "groups": {}}
    for group in groups:
        saved["groups"][group.name] = {
            "bench": group.bench, "figures": group.figures, "samples": group.samples,
            "conditions": ["corner"] + list(group.conditions),
            "points": [{"conditions": json.loads(key[0]), "seed": key[1],
                        "values": figure.values, "path": figure.path}
                       for key, figure in results[group.name].items()]}
    (folder / "results.json").write_text(json.dumps(saved, indent=1))
    counts = {}
    for group in saved["groups"].values():
        for point in group["points"]:
            counts[point["path"]] = counts.get(point["path"], 0) + 1
    print(f"* {source}: " + ", ".join(f"{count} points by {path}" for path, count in
                                       sorted(counts.items())), flush=True)
    return saved


# Command line

def parse_params(items):
    params = {}
    for item in items:
        name, equals, value = item.partition("=")
        if not equals or not re.fullmatch(r"[A-Za-z_]\w*", name) or not value:
            raise CharacteriseError(f"--param {item} is not NAME=VALUE")
        params[name] = value
    return params


def run_figures(arguments):
    config = load_config(ROOT / arguments.config)
    directory = Path(arguments.dir)
    if not directory.is_dir():
        raise CharacteriseError(f"no run folder {directory}")
    values = figures_of_run(config, arguments.bench, directory, arguments.names,
                            header_path=arguments.header, netlist=arguments.netlist,
                            corner=arguments.corner, params=parse_params(arguments.param))
    write_result(directory, arguments.names, values, arguments.out)
    for name in arguments.names:
        print(f"{name} = {values[name.lower()]:.6g}")


def parser():
    top = argparse.ArgumentParser(prog="python3 -m kisaro.characterise",
                                  description=__doc__)
    commands = top.add_subparsers(dest="command", required=True)
    figures = commands.add_parser("figures", help="figures of one run of a bench, for CACE")
    figures.add_argument("--config", required=True, help="sign-off configuration")
    figures.add_argument("--bench", required=True)
    figures.add_argument("--dir", required=True, help="run folder")
    figures.add_argument("--names", nargs="+", required=True, help="figures, in column order")
    figures.add_argument("--out", help="CACE's data file")
    figures.add_argument("--corner", help="point label")
    figures.add_argument("--header", help="models, temperature and supply, for a command")
    figures.add_argument("--netlist", help="netlist under test, for a command")
    figures.add_argument("--param", action="append", default=[], metavar="NAME=VALUE")
    whole = commands.add_parser("run", help="characterise one netlist under CACE, with the "
                                            "plain ngspice fallback")
    whole.add_argument("--kit", required=True)
    whole.add_argument("--config", required=True, help="sign-off configuration")
    whole.add_argument("--source", required=True, choices=SOURCES)
    whole.add_argument("--netlist", required=True, help="netlist under test")
    whole.add_argument("--dir", required=True, help="run folder")
    whole.add_argument("--corners", nargs="+", help="only these corners")
    whole.add_argument("--only", nargs="+", metavar="PARAMETER",
                       help="only these parameters of the datasheet")
    whole.add_argument("--jobs", type=int, help="runs at once, the number of cores by default")
    whole.add_argument("--no-cace", action="store_true",
                       help="run every point in plain ngspice")
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        if arguments.command == "figures":
            run_figures(arguments)
        elif arguments.command == "run":
            run(arguments.kit, arguments.config, arguments.source, arguments.netlist,
                arguments.dir, corners=arguments.corners, jobs=arguments.jobs,
                skip_cace=arguments.no_cace, only=arguments.only)
    except CharacteriseError as error:
        print(f"kisaro.characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
