"""Batch ngspice runs and their tables."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

# Same settings as the sign-off runs, one thread for each run
SPICEINIT = [
    "set num_threads=1",
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
    "set ngbehavior=hsa",
]
PRINTED = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"\berror\b", re.I)
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
MIN_ROWS = 3


class SpiceError(Exception):
    """An ngspice run that failed or printed something unexpected."""


class MeasureError(Exception):
    """A figure that cannot be trusted."""


def kit_library(pdk_root=None):
    root = Path(pdk_root or os.environ.get("PDK_ROOT") or "/opt/pdk")
    library = root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise SpiceError(f"no sky130A model library at {library}")
    return library


def run(deck, folder, spiceinit=None, environment=None):
    """Run a deck in batch mode in its own folder and return its output."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit or "\n".join(SPICEINIT) + "\n")
    print(f"* ngspice {Path(deck).name}", flush=True)
    environment = environment or {**os.environ, "OMP_NUM_THREADS": "1"}
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                            text=True, env=environment)
    log = result.stdout + result.stderr
    (folder / f"{Path(deck).stem}.log").write_text(log)
    errors = [line for line in log.splitlines() if ERROR.search(line)]
    if result.returncode != 0 or errors:
        detail = errors[0].strip() if errors else f"exit code {result.returncode}"
        raise SpiceError(f"ngspice failed on {Path(deck).name}: {detail}")
    return log


def printed_lists(log, names, once=False):
    """Every value that a deck printed as 'name = number' for each named figure, in order."""
    found = {name: [] for name in names}
    for line in log.splitlines():
        match = PRINTED.match(line)
        if not match or match.group(1).lower() not in found:
            continue
        name = match.group(1).lower()
        if once and found[name]:
            raise SpiceError(f"{name} is printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise SpiceError(f"{name} = {match.group(2)} is not a number") from None
        if not math.isfinite(value):
            raise SpiceError(f"{name} = {match.group(2)} is not finite")
        found[name].append(value)
    missing = [name for name, values in found.items() if not values]
    if missing:
        raise SpiceError(f"no value printed for {', '.join(missing)}")
    return found


def printed_values(log, names):
    """Read each named value that a deck printed as 'name = number', exactly once."""
    return {name: values[0] for name, values in printed_lists(log, names, once=True).items()}


# Deck lines and templates

def instance_nets(line):
    """Nets and model of an X or M line: the words before the first parameter.

    Parameters may hold quoted expressions with spaces (xschem writes
    ad='int((nf+1)/2) * W/nf * 0.29'), so everything from the first word with
    an equals sign on is dropped.
    """
    words = line.split()
    for index, word in enumerate(words):
        if "=" in word:
            words = words[:index]
            break
    if len(words) < 3:
        raise SpiceError(f"instance line without nets and a model: {line.strip()}")
    return words[1:-1], words[-1].lower()


def read_template(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SpiceError(f"{path}: cannot read ({error.strerror})") from None
    body = [line for line in lines[1:] if line.strip().lower() not in (".end", "")]
    if not lines or not lines[0].startswith("*"):
        raise SpiceError(f"{path}: the first line must be a title line starting with '*'")
    if any(line.strip().lower().startswith(".control") for line in body):
        raise SpiceError(f"{path}: the template must hold no .control block")
    return lines[0], body


# A number as ngspice reads it, with its scale suffix
PARAM_VALUE = re.compile(NUMBER.pattern + "[a-zA-Z]*")


def set_params(body, params):
    """Give the template's own .param lines the values of --param NAME=VALUE.

    A name that the template does not define on exactly one .param line of its own is an
    error, so that a mistyped name cannot leave the template's value in place.
    """
    body = list(body)
    for item in params:
        name, sep, value = (part.strip() for part in item.partition("="))
        if not sep or not re.fullmatch(r"[A-Za-z_]\w*", name) or not PARAM_VALUE.fullmatch(value):
            raise SpiceError(f"--param '{item}' is not NAME=NUMBER")
        line = re.compile(rf"\.param\s+{re.escape(name)}\s*=\s*\S+", re.IGNORECASE)
        found = [k for k, text in enumerate(body) if line.fullmatch(text.strip())]
        if len(found) != 1:
            raise SpiceError(f"the template sets {name} on {len(found)} .param lines of its own, not 1")
        body[found[0]] = f".param {name}={value}"
    return body


# Tables

def parse_number(field, where):
    if NUMBER.fullmatch(field):
        value = float(field)
        if math.isfinite(value):
            return value
        raise MeasureError(f"{where}: '{field}' is out of the float range")

    bare = field.lower().lstrip("+-")
    if bare == "nan":
        raise MeasureError(f"{where}: field is NaN")
    if bare in ("inf", "infinity"):
        raise MeasureError(f"{where}: field is infinite")
    raise MeasureError(f"{where}: '{field}' is not a number")


def read_columns(path, *required):
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise MeasureError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    # Split the header from the rows
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    _, names = lines[0]
    names = [name.lower() for name in names]
    if all(NUMBER.fullmatch(name) for name in names):
        raise MeasureError(f"{path}: first line holds numbers, not column names (set wr_vecnames)")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column name in {' '.join(names)}")

    # Parse the rows
    columns = {name: [] for name in names}
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}:{number}: {len(fields)} fields where the header names {len(names)} columns"
            )
        for name, field in zip(names, fields):
            columns[name].append(parse_number(field, f"{path}:{number}: column {name}"))
    rows = len(lines) - 1
    if rows < MIN_ROWS:
        raise MeasureError(f"{path}: {rows} data rows, at least {MIN_ROWS} needed")

    # Check the required columns
    for name in required:
        if name.lower() not in columns:
            raise MeasureError(f"{path}: no column {name} (columns are {' '.join(names)})")
    return columns
