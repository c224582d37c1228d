"""Markdown datasheet of a channel from its characterisation runs."""

import argparse
import datetime
import json
import os
import statistics
import subprocess
import sys
from pathlib import Path

import matplotlib
import yaml

from kisaro.bench.measure import least_squares_line
from kisaro.characterise import (CACE, PLAIN, ROOT, CharacteriseError, corner_of, group_rows,
                                 load_config, point_label)
from kisaro.spice import MeasureError

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SOURCE_NAMES = {"schematic": "Schematic", "pex": "Extracted"}
MARKS = {CACE: "", PLAIN: " (n)"}
DETECTOR_GROUP = "noise_cdet"
TRAIN_GROUP = "rate_period"
SUPPLY_GROUP = "supply"


def read_results(path):
    try:
        saved = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise CharacteriseError(f"no results {path}") from None
    except json.JSONDecodeError as error:
        raise CharacteriseError(f"{path}: not JSON ({error})") from None
    if not isinstance(saved, dict) or not isinstance(saved.get("groups"), dict):
        raise CharacteriseError(f"{path}: no groups")
    return saved


def group_points(saved, name):
    group = saved["groups"].get(name)
    if group is None:
        raise CharacteriseError(f"{saved.get('source')}: no results of {name}")
    return group["points"]


def number(value):
    if value == 0:
        return "0"
    magnitude = abs(value)
    if value == int(value) and magnitude < 1e6:
        return f"{int(value)}"
    if magnitude >= 1000:
        return f"{value:.0f}"
    if magnitude >= 100:
        return f"{value:.1f}"
    if magnitude >= 1:
        return f"{value:.3g}" if magnitude < 10 else f"{value:.2f}".rstrip("0").rstrip(".")
    return f"{value:.3g}"


def limit_text(row):
    if row.minimum is not None and row.maximum is not None:
        return f"{number(row.minimum)} to {number(row.maximum)}"
    if row.minimum is not None:
        return f"at least {number(row.minimum)}"
    return f"at most {number(row.maximum)}"


def meets(row, value):
    return ((row.minimum is None or value >= row.minimum)
            and (row.maximum is None or value <= row.maximum))


def worst(row, values):
    """The value nearest to failing: the least for a lower limit, the greatest for an upper
    one, and for both the one with the smaller margin."""
    if row.maximum is None:
        return min(values)
    if row.minimum is None:
        return max(values)
    low, high = min(values), max(values)
    return low if low - row.minimum < row.maximum - high else high


def row_points(config, row, group, saved):
    """The row's figure at each of its points, as (label, value, path), in corner order."""
    labels = [point_label(corner, row.at.get("vdd", [None])[0], row.samples > 0)
              for corner in (row.corners or list(config.corners))]
    if row.bench == config.top:
        labels = labels[:1]
    if saved.get("corners"):
        labels = [label for label in labels if corner_of(config, label)[0]["name"]
                  in saved["corners"]]
    loads = [str(value) for value in row.at.get("cload", [])]
    found = []
    points = group_points(saved, group.name)
    for label in labels:
        for load in loads or [None]:
            chosen = [point for point in points if point["conditions"].get("corner") == label
                      and (load is None or point["conditions"].get("cload") == load)]
            if not chosen:
                raise CharacteriseError(f"{saved['source']}: row {row.name} has no result at "
                                        f"{label}" + (f" with {load}" if load else ""))
            values = [point["values"][row.figure] for point in chosen]
            paths = {point["path"] for point in chosen}
            path = paths.pop() if len(paths) == 1 else f"{CACE} and {PLAIN}"
            if row.samples:
                if len(values) != row.samples:
                    raise CharacteriseError(f"{saved['source']}: row {row.name} has "
                                            f"{len(values)} samples, not {row.samples}")
                value = statistics.mean(values) if row.statistic == "mean" else worst(row, values)
            else:
                if len(values) != 1:
                    raise CharacteriseError(f"{saved['source']}: row {row.name} has "
                                            f"{len(values)} results at {label}")
                value = values[0]
            name = "layout" if row.bench == config.top else label.replace("_mismatch", "")
            name += f", {load}F" if load else ""
            found.append((name, value, path))
    return found


def link(image, output):
    return Path(os.path.relpath(image, Path(output).parent)).as_posix()


def mark(path):
    return MARKS.get(path, " (c+n)")


def plot_row(row, series, path):
    figure, axes = plt.subplots(figsize=(7, 3.2))
    for source, points in series.items():
        labels = [name for name, _, _ in points]
        axes.plot(range(len(points)), [value for _, value, _ in points], "o-",
                  label=SOURCE_NAMES[source])
    axes.set_xticks(range(len(labels)), labels, rotation=45, ha="right", fontsize=7)
    for limit in (row.minimum, row.maximum):
        if limit is not None:
            axes.axhline(limit, color="red", linestyle="--", linewidth=1)
    axes.set_ylabel(f"{row.figure} ({row.unit})" if row.unit else row.figure)
    axes.set_title(f"{row.name}: {row.about}", fontsize=8)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_histogram(values, names, path):
    figure, axes = plt.subplots(1, len(names), figsize=(7, 3))
    for axis, name in zip(axes, names):
        for source, samples in values.items():
            axis.hist(samples[name], bins=10, alpha=0.6, label=SOURCE_NAMES[source])
        axis.set_xlabel(name)
        axis.set_ylabel("samples")
        axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def least_squares_slope(xs, ys):
    try:
        return least_squares_line(xs, ys)
    except MeasureError as error:
        raise CharacteriseError(f"no slope: {error}") from None


def picofarads(text):
    if not text.endswith("p"):
        raise CharacteriseError(f"detector capacitance {text} is not in pF")
    return float(text[:-1])


def commit_text():
    def git(*arguments):
        result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
        return result.stdout.strip() if result.returncode == 0 else ""
    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    dirty = git("status", "--porcelain", "--untracked-files=no")
    return commit + (" with uncommitted changes" if dirty else "")


def write(config, results, pins, cace_version, output, plots, command):
    """The datasheet in Markdown, with its plots in a folder beside it."""
    output, plots = Path(output), Path(plots)
    plots.mkdir(parents=True, exist_ok=True)
    groups = {row.name: group for group in group_rows(config) for row in group.rows}
    sources = [source for source in ("schematic", "pex") if source in results]
    counts = {}
    lines = [f"# {config.top} on SKY130: datasheet", ""]
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%d %B %Y, %H:%M UTC")
    lines += [f"Written by `{command}` on {date}, at commit {commit_text()}, "
              f"with CACE {cace_version}. Every figure comes from the decks under "
              f"`benches/sky130/`, run by CACE; a figure marked (n) was run in plain ngspice "
              f"because CACE left no result for it.", ""]
    for source in sources:
        saved = results[source]
        lines.append(f"- {SOURCE_NAMES[source]} netlist `{Path(saved['netlist']).name}`: "
                     f"{saved['cace']}.")
    lines.append("")

    # Pins and corners
    lines += ["## Pins", "", "| Pin | Type | Direction | Description |", "|---|---|---|---|"]
    for name, pin in pins.items():
        lines.append(f"| `{name}` | {pin.get('type', '')} | {pin.get('direction', '')} | "
                     f"{pin.get('description', '')} |")
    lines += ["", "## Corners", "", "| Corner | Process | Supply (V) | Temperature (C) | "
              "Resistors | Capacitors |", "|---|---|---|---|---|---|"]
    for corner in config.corners.values():
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | "
                     f"{corner['temp']:g} | {corner.get('res', 'typical')} | "
                     f"{corner.get('cap', 'typical')} |")

    # Summary of the rows
    table = {}
    for row in config.rows:
        table[row.name] = {source: row_points(config, row, groups[row.name], results[source])
                           for source in sources}
    lines += ["", "## Summary", "",
              "Each row must hold at every corner on the extracted netlist; the schematic has "
              "no wiring capacitance, so its figures are shown for comparison.", "",
              "| Row | Limit | Unit | " + " | ".join(f"{SOURCE_NAMES[s]}, worst | Met"
                                                    for s in sources) + " |",
              "|---|---|---|" + "---|---|" * len(sources)]
    for row in config.rows:
        cells = []
        for source in sources:
            points = table[row.name][source]
            value = worst(row, [value for _, value, _ in points])
            where = next(name for name, point_value, _ in points if point_value == value)
            paths = {path for _, _, path in points}
            cells.append(f"{number(value)} at {where}" + ("".join(mark(p) for p in paths
                                                                  if p != CACE)))
            met = all(meets(row, value) for _, value, _ in points)
            cells.append(("yes" if met else "no") + (" (stretch)" if row.stretch else ""))
            for _, _, path in points:
                counts[path] = counts.get(path, 0) + 1
        lines.append(f"| {row.name} | {limit_text(row)} | {row.unit} | "
                     + " | ".join(cells) + " |")
    lines += ["", "Figures by path: " + ", ".join(f"{count} by {path}" for path, count in
                                                   sorted(counts.items())) + ".", ""]

    # One section a row
    lines += ["## Rows", ""]
    for row in config.rows:
        about = row.about or ("bounding box of the layout" if row.bench == config.top else "")
        unit = f" {row.unit}" if row.unit else ""
        lines += [f"### {row.name}", "", f"{about[:1].upper()}{about[1:]}, {limit_text(row)}"
                  f"{unit}."
                  + (f" Mean of {row.samples} mismatch samples." if row.statistic == "mean"
                     else ""), ""]
        lines += ["| Point | " + " | ".join(SOURCE_NAMES[s] for s in sources) + " |",
                  "|---|" + "---|" * len(sources)]
        first = table[row.name][sources[0]]
        for index, (name, _, _) in enumerate(first):
            cells = []
            for source in sources:
                _, value, path = table[row.name][source][index]
                cells.append(number(value) + mark(path))
            lines.append(f"| {name} | " + " | ".join(cells) + " |")
        if first:
            image = plots / f"{row.name}.png"
            plot_row(row, table[row.name], image)
            lines += ["", f"![{row.name}]({link(image, output)})"]
        lines.append("")

    # Mismatch
    monte_carlo = [row for row in config.rows if row.samples]
    for row in monte_carlo:
        group = groups[row.name]
        figures = results[sources[0]]["groups"][group.name]["figures"]
        samples = {}
        for source in sources:
            points = group_points(results[source], group.name)
            samples[source] = {name: [point["values"][name] for point in points]
                               for name in figures}
        names = [name for name in figures if name != row.figure]
        lines += [f"## Mismatch: {row.name}", "",
                  f"{row.samples} samples at {', '.join(group.corners)}, seeds 1 to "
                  f"{row.samples}.", "",
                  "| Figure | " + " | ".join(f"{SOURCE_NAMES[s]} mean | {SOURCE_NAMES[s]} sigma"
                                           f" | {SOURCE_NAMES[s]} range" for s in sources)
                  + " |", "|---|" + "---|---|---|" * len(sources)]
        for name in figures:
            cells = []
            for source in sources:
                values = samples[source][name]
                cells.append(f"{number(statistics.mean(values))} | "
                             f"{number(statistics.pstdev(values))} | "
                             f"{number(min(values))} to {number(max(values))}")
            lines.append(f"| {name} | " + " | ".join(cells) + " |")
        if names:
            image = plots / f"{row.name}_histogram.png"
            plot_histogram(samples, names, image)
            lines += ["", f"![histogram]({link(image, output)})"]
        lines.append("")

    lines += detector_section(config, results, sources, plots, output)
    output.write_text("\n".join(lines) + "\n")
    return counts


def detector_section(config, results, sources, plots, output):
    lines = ["## For the detector", ""]

    # ENC against the detector capacitance
    series = {}
    for source in sources:
        points = group_points(results[source], DETECTOR_GROUP)
        pairs = sorted((picofarads(point["conditions"]["cdet"]), point["values"]["enc_e"],
                        point["path"]) for point in points)
        series[source] = pairs
    lines += ["### ENC against detector capacitance, tt", "",
              "| Detector (pF) | " + " | ".join(f"{SOURCE_NAMES[s]} ENC (e-)" for s in sources)
              + " |", "|---|" + "---|" * len(sources)]
    for index, (cdet, _, _) in enumerate(series[sources[0]]):
        lines.append(f"| {cdet:g} | " + " | ".join(
            number(series[s][index][1]) + mark(series[s][index][2]) for s in sources) + " |")
    lines.append("")
    for source in sources:
        slope, intercept = least_squares_slope([p[0] for p in series[source]],
                                               [p[1] for p in series[source]])
        lines.append(f"- {SOURCE_NAMES[source]}: slope {slope:.1f} e-/pF, "
                     f"{intercept:.0f} e- at 0 pF (least squares over "
                     f"{len(series[source])} points).")
    image = plots / "enc_cdet.png"
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for source in sources:
        axes.plot([p[0] for p in series[source]], [p[1] for p in series[source]], "o-",
                  label=SOURCE_NAMES[source])
    axes.set_xlabel("detector capacitance (pF)")
    axes.set_ylabel("ENC (e- rms)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(image, dpi=90)
    plt.close(figure)
    lines += ["", f"![ENC against detector capacitance]"
                  f"({link(image, output)})", ""]

    # Gain with leakage, and pulse trains
    for source in sources:
        saved = results[source]
        leakage = {p["conditions"]["corner"]: p for p in group_points(saved, "leakage")}
        pulse = {p["conditions"]["corner"]: p for p in group_points(saved, "pulse")}
        fast = {p["conditions"]["corner"]: p for p in group_points(saved, "rate")}
        slow = {p["conditions"]["corner"]: p for p in group_points(saved, TRAIN_GROUP)}
        lines += [f"### Leakage and pulse trains, {SOURCE_NAMES[source].lower()} netlist", "",
                  "Gain in mV/fC with a DC detector current (positive out of the input), and "
                  "the tenth of ten 20 fC pulses against a single 20 fC pulse.", "",
                  "| Corner | Gain, -1 nA | Gain, 0 | Gain, +1 nA | Single (mV) | "
                  "Tenth at 50 kHz (mV) | Ratio | Tenth at 10 kHz (mV) | Ratio |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for corner in config.corners:
            if corner not in leakage or corner not in pulse:
                continue
            single = pulse[corner]["values"]["amp20_mv"]
            cells = [number(leakage[corner]["values"][f"gain_{name}na"]) +
                     mark(leakage[corner]["path"]) for name in ("m1", "0", "p1")]
            cells.append(number(single) + mark(pulse[corner]["path"]))
            for train in (fast, slow):
                if corner in train:
                    last = train[corner]["values"]["last_mv"]
                    cells += [number(last) + mark(train[corner]["path"]),
                              f"{100 * last / single:.2f} %"]
                else:
                    cells += ["not run", ""]
            lines.append(f"| {corner} | " + " | ".join(cells) + " |")
        lines.append("")

    # Supply step
    lines += ["### Supply step", "",
              "Output after the supply steps up by 1 mV and holds: the greatest excursion in "
              "the signal's direction, the detector charge whose pulse is as large, the "
              "greatest excursion against the signal, and the output's shift at the end of "
              "the 40 us record.", "",
              "| Corner | " + " | ".join(f"{SOURCE_NAMES[s]}: with the signal (mV) | charge "
                                       f"(e- per mV) | against (mV) | shift (mV)"
                                       for s in sources) + " |",
              "|---|" + "---|---|---|---|" * len(sources)]
    supply = {source: {p["conditions"]["corner"]: p for p in
                       group_points(results[source], SUPPLY_GROUP)} for source in sources}
    for corner in config.corners:
        if not all(corner in supply[source] for source in sources):
            continue
        cells = []
        for source in sources:
            point = supply[source][corner]
            values = point["values"]
            cells += [number(values["toward_mv"]) + mark(point["path"]),
                      f"{values['supply_e_per_mv']:.0f}", number(values["away_mv"]),
                      f"{values['shift_mv']:+.3f}"]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    lines.append("")
    return lines


def cace_version():
    try:
        from importlib.metadata import version
        return version("cace")
    except Exception:
        return "not installed"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kisaro.datasheet", description=__doc__)
    parser.add_argument("--config", required=True, help="sign-off configuration")
    parser.add_argument("--results", nargs="+", required=True, help="results.json of each run")
    parser.add_argument("--datasheet", required=True, help="CACE datasheet, for the pins")
    parser.add_argument("--out", required=True, help="Markdown file")
    parser.add_argument("--plots", help="folder of the plots, plots/ beside the file by default")
    parser.add_argument("--run", default="make characterise KIT=sky130",
                        help="command that made the results, for the heading")
    arguments = parser.parse_args(argv)
    try:
        config = load_config(ROOT / arguments.config)
        results = {}
        for path in arguments.results:
            saved = read_results(path)
            if saved.get("source") in results:
                raise CharacteriseError(f"two results of the {saved.get('source')} netlist")
            results[saved.get("source")] = saved
        pins = yaml.safe_load(Path(arguments.datasheet).read_text()).get("pins", {})
        output = Path(arguments.out)
        counts = write(config, results, pins, cace_version(), output,
                       Path(arguments.plots) if arguments.plots else output.parent / "plots",
                       arguments.run)
    except CharacteriseError as error:
        print(f"kisaro.datasheet: {error}", file=sys.stderr)
        return 1
    print(f"kisaro.datasheet: wrote {arguments.out}: " +
          ", ".join(f"{count} figures by {path}" for path, count in sorted(counts.items())))
    return 0


if __name__ == "__main__":
    sys.exit(main())
