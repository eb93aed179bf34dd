import argparse
import csv
import math
import os
import tomllib
from dataclasses import dataclass

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.ticker import FormatStrFormatter, LogLocator, NullFormatter

from krenca import noise, sparam, sweep, transient
from krenca.data import MeasurementError, main_wrapper, read_table

CONFIG = "signoff/krenca.toml"
TWOTONE = "build/signoff/krenca_extracted_records.sim.twotone_sweep/spec/twotone_sweep/tt"
VIEW = "extracted core, bias schematic"
TYPICAL = "tt"

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SUMMARY_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
MODEL_HEADER = ["input_dbm", "fundamental_dbm", "im3_dbm", "single_dbm"]
TABLE_HEADER = ["Row", "Description", "Limit", "Unit", "Least", "Typical", "Greatest", "Worst", "Status"]
NOT_MEASURED = "not measured"

# table.md gives five significant digits
AGREEMENT = 1e-4

# the side on which a value is worse, for rows without a limit (table.md's worst of such
# a row is only one of its ends); a higher residual means less of M1's noise cancels
WORSE = {"cancellation_mismatch": "higher"}

WIDTH, HEIGHT, DPI = 640, 420, 100
COLOURS = ["black", "tab:red", "tab:blue", "tab:green", "tab:orange", "tab:purple", "tab:brown"]
LIMIT_STYLE = {"color": "grey", "linestyle": "--", "linewidth": 1.2}
STRETCH_STYLE = {"color": "grey", "linestyle": ":", "linewidth": 1.2}


@dataclass
class Row:
    name: str
    description: str
    minimum: float | None
    maximum: float | None
    unit: str
    stretch: bool
    own: bool
    samples: int
    statistic: str
    corners: list


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float

    @property
    def label(self):
        return f"{self.name} ({self.vdd:g} V, {self.temp:g} C)"


@dataclass
class Value:
    where: str
    value: float
    unit: str


@dataclass
class Config:
    path: str
    corners: list
    rows: list

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise MeasurementError(f"{self.path}: no row {name}")


# configuration

def load_toml(path):
    if not os.path.exists(path):
        raise MeasurementError(f"{path}: no such file")
    with open(path, "rb") as handle:
        try:
            return tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise MeasurementError(f"{path}: {error}") from None


def read_config(path):
    own = load_toml(path)
    includes = own.get("include", [])
    parts = [load_toml(include) for include in ([includes] if isinstance(includes, str) else includes)]
    corners = [
        Corner(corner["name"], float(corner["vdd"]), float(corner["temp"]))
        for part in [*parts, own]
        for corner in part.get("corner", [])
    ]
    if not corners:
        raise MeasurementError(f"{path}: no corners")
    names = [corner.name for corner in corners]
    specs = [(spec, False) for part in parts for spec in part.get("spec", [])] + [(spec, True) for spec in own.get("spec", [])]
    rows = []
    for spec, is_own in specs:
        samples = int(spec.get("samples", 0))
        default = [TYPICAL] if samples else names
        rows.append(Row(
            name=spec["name"],
            description=spec.get("about", spec["name"]),
            minimum=spec.get("min"),
            maximum=spec.get("max"),
            unit=spec.get("unit", ""),
            stretch=bool(spec.get("stretch", False)),
            own=is_own,
            samples=samples,
            statistic=spec.get("statistic", ""),
            corners=list(spec.get("corners", default)),
        ))
    return Config(path, corners, rows)


def limit_words(row):
    words = []
    if row.minimum is not None:
        words.append(f"at least {row.minimum:g}")
    if row.maximum is not None:
        words.append(f"at most {row.maximum:g}")
    return ", ".join(words) if words else "no limit"


# run files

def read_values(runs):
    path = os.path.join(runs, "values.csv")
    if not os.path.exists(path):
        raise MeasurementError(f"{path}: no such file")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != VALUES_HEADER:
            raise MeasurementError(f"{path}: header is not {','.join(VALUES_HEADER)}")
        for fields in reader:
            if len(fields) != len(VALUES_HEADER):
                raise MeasurementError(f"{path}:{reader.line_num}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
            name, where, text, unit, _ = fields
            try:
                number = float(text)
            except ValueError:
                raise MeasurementError(f"{path}:{reader.line_num}: not a number: {text}") from None
            if not math.isfinite(number):
                raise MeasurementError(f"{path}:{reader.line_num}: non-finite value")
            values.setdefault(name, []).append(Value(where, number, unit))
    return values


def summary_cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def read_summary(runs):
    path = os.path.join(runs, "table.md")
    if not os.path.exists(path):
        raise MeasurementError(f"{path}: no such file")
    with open(path) as handle:
        lines = [(number, line) for number, line in enumerate(handle, 1) if line.strip()]
    if len(lines) < 2 or summary_cells(lines[0][1]) != SUMMARY_HEADER:
        raise MeasurementError(f"{path}: header is not | {' | '.join(SUMMARY_HEADER)} |")
    if not all(set(cell) <= set("-:") and cell for cell in summary_cells(lines[1][1])):
        raise MeasurementError(f"{path}:{lines[1][0]}: no separator line under the header")
    entries = {}
    for number, line in lines[2:]:
        cells = summary_cells(line)
        if not line.strip().startswith("|") or len(cells) != len(SUMMARY_HEADER):
            raise MeasurementError(f"{path}:{number}: expected {len(SUMMARY_HEADER)} cells")
        entry = dict(zip(SUMMARY_HEADER, cells))
        if entry["Row"] in entries:
            raise MeasurementError(f"{path}:{number}: row described twice: {entry['Row']}")
        entries[entry["Row"]] = entry
    return entries


# table

def number(value):
    return f"{value:.4g}"


def agrees(text, value):
    try:
        printed = float(text)
    except ValueError:
        return False
    return abs(printed - value) <= AGREEMENT * abs(value)


def expected_places(row):
    """Every place where values.csv must hold the row, with how many values each."""
    if row.samples and row.statistic:
        count = 2 if row.statistic == "3sigma" else 1
        return {f"{corner}, {row.statistic} of {row.samples} samples": count for corner in row.corners}
    if row.samples:
        return {f"{corner} sample {index}": 1 for corner in row.corners for index in range(1, row.samples + 1)}
    return {corner: 1 for corner in row.corners}


def check_places(row, measured):
    expected = expected_places(row)
    found = {}
    for value in measured:
        found[value.where] = found.get(value.where, 0) + 1
    for where, count in expected.items():
        if where not in found:
            raise MeasurementError(f"values.csv has no {row.name} at {where}")
        if found[where] != count:
            raise MeasurementError(f"values.csv has {found[where]} values of {row.name} at {where}, expected {count}")
    for where in found:
        if where not in expected:
            raise MeasurementError(f"values.csv has {row.name} at {where}, which is not among its corners or samples")


def typical_text(row, measured):
    numbers = [value.value for value in measured]
    if row.statistic == "3sigma":
        return f"{number(np.mean(numbers))} (mean), 3 sigma {number((max(numbers) - min(numbers)) / 2)}"
    if row.statistic:
        return f"{number(numbers[0])} ({row.statistic})"
    if row.samples:
        return f"{number(np.mean(numbers))} (mean of {len(numbers)} samples)"
    at_typical = [value.value for value in measured if value.where == TYPICAL]
    return number(at_typical[0]) if at_typical else "-"


def worse_side(row):
    """'higher' or 'lower', from the limit, or from WORSE for a row that has none."""
    if row.maximum is not None and row.minimum is None:
        return "higher"
    if row.minimum is not None and row.maximum is None:
        return "lower"
    if row.minimum is None and row.maximum is None:
        if row.name not in WORSE:
            raise MeasurementError(f"row {row.name} has no limit and no side of worse in the datasheet generator")
        return WORSE[row.name]
    return None


def worst_value(row, measured, entry):
    """values.csv's extreme on the worse side. Where a limit gives that side, table.md's worst
    must be that value; for a row without a limit it need only be one of the row's values."""
    side = worse_side(row)
    if side == "higher":
        extremes = [value for value in measured if value.value == max(each.value for each in measured)]
    elif side == "lower":
        extremes = [value for value in measured if value.value == min(each.value for each in measured)]
    else:
        extremes = measured
    limited = row.minimum is not None or row.maximum is not None
    allowed = extremes if limited else measured
    matches = [value for value in allowed if value.where == entry["Where"] and agrees(entry["Worst"], value.value)]
    if not matches:
        listed = ", ".join(f"{value.value:g} at {value.where}" for value in allowed)
        raise MeasurementError(
            f"row {row.name}: table.md gives worst {entry['Worst']} at {entry['Where'] or 'nowhere'}, values.csv gives {listed}"
        )
    return matches[0] if limited else extremes[0]


def table_cells(row, measured, entry):
    if entry["Limit"] != limit_words(row):
        raise MeasurementError(f"row {row.name}: table.md gives limit '{entry['Limit']}', the configuration '{limit_words(row)}'")
    if entry["Unit"] != row.unit:
        raise MeasurementError(f"row {row.name}: table.md gives unit '{entry['Unit']}', the configuration '{row.unit}'")
    name = row.name + (" (stretch)" if row.stretch else "") + (" (own)" if row.own else "")
    limit = limit_words(row) + (f" {row.unit}" if row.unit and (row.minimum is not None or row.maximum is not None) else "")
    head = [name, row.description, limit, row.unit]

    if not measured:
        printed = [entry[column] for column in ("Worst", "Where", "Least", "Greatest") if entry[column]]
        if printed:
            raise MeasurementError(f"row {row.name}: table.md gives {', '.join(printed)}, values.csv no value")
        return head + [NOT_MEASURED] * 4 + [entry["Status"]]

    check_places(row, measured)
    for value in measured:
        if value.unit != row.unit:
            raise MeasurementError(f"row {row.name}: values.csv gives unit '{value.unit}' at {value.where}, the configuration '{row.unit}'")
    least = min(value.value for value in measured)
    greatest = max(value.value for value in measured)
    for column, extreme in (("Least", least), ("Greatest", greatest)):
        if not agrees(entry[column], extreme):
            raise MeasurementError(f"row {row.name}: table.md gives {column.lower()} {entry[column] or 'none'}, values.csv {extreme:g}")
    worst = worst_value(row, measured, entry)
    return head + [
        number(least),
        typical_text(row, measured),
        number(greatest),
        f"{number(worst.value)} ({worst.where})",
        entry["Status"],
    ]


def list_table(rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [TABLE_HEADER, *rows]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return lines


def table(runs, output, config_path):
    config = read_config(config_path)
    values = read_values(runs)
    summary = read_summary(runs)

    unknown = sorted(set(values) - {row.name for row in config.rows})
    if unknown:
        raise MeasurementError(f"values.csv has rows that {config_path} lacks: {', '.join(unknown)}")
    rows = []
    for row in config.rows:
        entry = summary.pop(row.description, None)
        if entry is None:
            raise MeasurementError(f"table.md has no row described as '{row.description}' ({row.name})")
        rows.append(table_cells(row, values.get(row.name, []), entry))
    if summary:
        raise MeasurementError(f"table.md has rows that {config_path} lacks: {'; '.join(summary)}")

    lines = [f".. made by python3 -m krenca.datasheet table from {runs} and {config_path}", "", *list_table(rows)]
    with open(output, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# curves

def corner_folder(runs, bench, corner):
    folder = os.path.join(runs, bench, corner)
    if not os.path.isdir(folder):
        raise MeasurementError(f"{folder}: no run folder for corner {corner}")
    return folder


def ac_curves(runs, corner):
    frequency, gain, s11 = read_table(os.path.join(corner_folder(runs, "ac", corner), "ac.dat"), 3).T
    return frequency, gain, s11


def noise_curve(runs, corner):
    frequency, density = read_table(os.path.join(corner_folder(runs, "noise", corner), "noise.dat"), 2).T
    return frequency, noise.noise_figure_db(density)


def stability_curves(runs, corner):
    folder = corner_folder(runs, "stability", corner)
    forward, reverse = (read_table(os.path.join(folder, name), 5) for name in ("forward.dat", "reverse.dat"))
    if not np.array_equal(forward[:, 0], reverse[:, 0]):
        raise MeasurementError(f"{folder}: forward and reverse sweeps differ in frequency")
    waves = [(table[:, 1] + 1j * table[:, 2], table[:, 3] + 1j * table[:, 4]) for table in (forward, reverse)]
    s = sparam.two_port(*waves)
    return forward[:, 0], sparam.rollett_k(*s), sparam.edwards_mu(*s)


def startup_curves(runs, corner):
    time, output, current = read_table(os.path.join(corner_folder(runs, "startup", corner), "startup.dat"), 3).T
    if time[-1] <= transient.RELEASE:
        raise MeasurementError(f"{runs}/startup/{corner}/startup.dat ends before the pd release")
    return time - transient.RELEASE, output, current


def read_model_levels(path):
    if not os.path.exists(path):
        raise MeasurementError(f"{path}: no such file")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != MODEL_HEADER:
            raise MeasurementError(f"{path}: header is not {','.join(MODEL_HEADER)}")
        rows = []
        for fields in reader:
            if len(fields) != len(MODEL_HEADER):
                raise MeasurementError(f"{path}:{reader.line_num}: {len(fields)} fields, expected {len(MODEL_HEADER)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasurementError(f"{path}:{reader.line_num}: not a number: {','.join(fields)}") from None
    if not rows:
        raise MeasurementError(f"{path}: no data")
    levels = np.array(rows)
    if not np.all(np.isfinite(levels)):
        raise MeasurementError(f"{path}: non-finite value")
    return levels[np.argsort(levels[:, 0])]


# drawing

def new_figure(panels=1):
    figure = Figure(figsize=(WIDTH / DPI, HEIGHT / DPI), dpi=DPI, layout="constrained")
    FigureCanvasAgg(figure)
    axes = figure.subplots(panels, 1, sharex=True, squeeze=False)[:, 0]
    for each in axes:
        each.grid(True, color="0.88", linewidth=0.6)
        each.tick_params(labelsize=9)
    return figure, axes


def footnote(figure, *lines):
    bottom = 0.035 * len(lines)
    figure.get_layout_engine().set(rect=(0, bottom, 1, 1 - bottom))
    figure.text(0.01, 0.005, "\n".join(lines), fontsize=7, color="0.35", ha="left", va="bottom")


def save(figure, path, command, source):
    title = figure.axes[0].get_title()
    view = figure.texts[0].get_text().replace("\n", ", ")
    metadata = {"Title": f"krenca, {title[0].lower()}{title[1:]}", "Description": view, "Software": command, "Source": source}
    figure.savefig(path, dpi=DPI, metadata=metadata, pil_kwargs={"optimize": True})
    print(f"{path}: {os.path.getsize(path)} bytes")


def limit_line(axes, row, label=None):
    bound = row.maximum if row.maximum is not None else row.minimum
    style = STRETCH_STYLE if row.stretch else LIMIT_STYLE
    text = label or f"{'stretch ' if row.stretch else ''}limit {bound:g} {row.unit}".strip()
    axes.axhline(bound, label=text, **style)


def frequency_plot(config, runs, corners_curves, rows, ylabel, title, legend="best"):
    figure, (axes,) = new_figure()
    for colour, corner in zip(COLOURS, config.corners):
        frequency, values = corners_curves[corner.name]
        axes.plot(frequency / 1e9, values, color=colour, linewidth=1.5, label=corner.label)
    for row in rows:
        limit_line(axes, row)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=11)
    axes.legend(fontsize=8, loc=legend, ncol=2)
    footnote(figure, f"{VIEW}, {runs}")
    return figure, axes


def plot_gain(config, runs, curves, path, command):
    figure, axes = frequency_plot(
        config, runs, {name: (frequency, gain) for name, (frequency, gain, _) in curves.items()},
        [config.row("gain")], "Gain (dB)", "Gain from the pad to rfout, 2 kohm || 150 fF load", legend="lower left")
    low, high = axes.get_ylim()
    axes.set_ylim(min(low, config.row("gain").minimum - 1.5), high + 0.5)
    save(figure, path, command, runs)


def plot_s11(config, runs, curves, path, command):
    figure, axes = frequency_plot(
        config, runs, {name: (frequency, s11) for name, (frequency, _, s11) in curves.items()},
        [config.row("s11"), config.row("s11_stretch")], "S11 (dB)", "Input reflection at the pad, 50 ohm",
        legend="lower right")
    low, high = axes.get_ylim()
    axes.set_ylim(low, max(high, config.row("s11").maximum + 1))
    save(figure, path, command, runs)


def plot_noise(config, runs, curves, path, command):
    figure, axes = frequency_plot(config, runs, curves, [config.row("nf")], "Noise figure (dB)",
                                  "Noise figure (estimate from .noise)", legend="lower left")
    stretch = config.row("nf_1g_typical")
    axes.plot([1.0], [stretch.maximum], marker="v", color="grey", linestyle="none", markersize=8,
              label=f"stretch {stretch.maximum:g} dB at 1 GHz, {TYPICAL}")
    low, high = axes.get_ylim()
    axes.set_ylim(min(low - 1.7, 0.5), max(high, config.row("nf").maximum + 0.5))
    axes.legend(fontsize=8, loc="lower left", ncol=3)
    save(figure, path, command, runs)


def plot_stability(config, runs, curves, path, command):
    figure, axes = new_figure(2)
    for each, index, row, symbol in ((axes[0], 1, config.row("k"), "K"), (axes[1], 2, config.row("mu"), "mu")):
        least = None
        for colour, corner in zip(COLOURS, config.corners):
            frequency = curves[corner.name][0]
            values = curves[corner.name][index]
            each.plot(frequency / 1e9, values, color=colour, linewidth=1.3, label=corner.label)
            position = int(np.argmin(values))
            if least is None or values[position] < least[0]:
                least = (values[position], frequency[position], corner.name)
        limit_line(each, row, label=f"limit {row.minimum:g}")
        each.set_yscale("log")
        each.set_xscale("log")
        each.yaxis.set_major_locator(LogLocator(subs=(1, 2, 5)))
        each.yaxis.set_major_formatter(FormatStrFormatter("%g"))
        each.yaxis.set_minor_formatter(NullFormatter())
        each.set_ylabel(symbol)
        each.text(0.99, 0.93, f"least {symbol} {least[0]:.4g} ({least[2]}, {least[1] / 1e9:.3g} GHz)",
                  transform=each.transAxes, ha="right", va="top", fontsize=8)
    axes[0].set_title("Stability factors K and mu, 50 ohm ports", fontsize=11)
    axes[1].set_xlabel("Frequency (GHz)")
    axes[0].legend(fontsize=7, loc="lower left", ncol=2)
    footnote(figure, f"{VIEW}, {runs}")
    save(figure, path, command, runs)


def plot_startup(config, runs, curves, path, command):
    figure, axes = new_figure(2)
    for colour, corner in zip(COLOURS, config.corners):
        time, output, current = curves[corner.name]
        axes[0].plot(time * 1e9, output, color=colour, linewidth=1.2, label=corner.label)
        axes[1].plot(time * 1e9, current * 1e3, color=colour, linewidth=1.2)
    row = config.row("startup")
    for each in axes:
        each.axvline(row.maximum, **LIMIT_STYLE)
        each.axvline(0, color="0.6", linewidth=0.8)
    axes[0].text(row.maximum, 0.04, f"settling limit {row.maximum:g} {row.unit} ", transform=axes[0].get_xaxis_transform(),
                 fontsize=8, color="0.3", ha="right")
    axes[0].set_xlim(-200, max(curves[corner.name][0][-1] for corner in config.corners) * 1e9)
    axes[0].set_ylabel("rfout (V)")
    axes[1].set_ylabel("Supply current (mA)")
    axes[1].set_xlabel("Time after the pd release (ns)")
    axes[0].set_title("Start-up from power-down", fontsize=11)
    axes[0].legend(fontsize=7, loc="upper right", ncol=2)
    footnote(figure, f"{VIEW}, {runs}")
    save(figure, path, command, runs)


def twotone_levels(folder):
    if not os.path.isdir(folder):
        raise MeasurementError(f"{folder}: no two-tone record folder")
    if not os.path.exists(os.path.join(folder, "run.sp")):
        raise MeasurementError(f"{folder}/run.sp: no such file, so the run's corner is unknown")
    results, _ = sweep.sweep(folder)
    return sweep.run_conditions(folder), results


def plot_twotone(folder, conditions, results, model, model_path, path, command):
    inputs = np.array([level.input_dbm for level in results])
    lines = np.array([level.output_dbm for level in results])

    figure, (axes,) = new_figure()
    names = ("1.0 GHz", "1.1 GHz", "IM3 at 0.9 GHz", "IM3 at 1.2 GHz")
    styles = (("tab:blue", "o"), ("tab:blue", "s"), ("tab:red", "o"), ("tab:red", "s"))
    for column, name, (colour, marker) in zip(range(4), names, styles):
        axes.plot(inputs, lines[:, column], marker=marker, color=colour, linestyle="none",
                  markersize=8 if marker == "s" else 4, markerfacecolor="none" if marker == "s" else colour,
                  label=f"extracted, {name}")

    # guides through the first level meet at its intercept
    intercept = inputs[0] + (lines[0, 0] - lines[0, 2]) / 2
    span = np.array([inputs[0] - 5, intercept + 3])
    axes.plot(span, lines[0, 0] + (span - inputs[0]), color="0.45", linestyle=":", linewidth=1, label="slope 1")
    axes.plot(span, lines[0, 2] + 3 * (span - inputs[0]), color="0.45", linestyle="-.", linewidth=0.8, label="slope 3")
    output_intercept = lines[0, 0] + intercept - inputs[0]
    axes.plot([intercept], [output_intercept], marker="x", color="black", linestyle="none")
    axes.annotate(f"IIP3 {intercept:.1f} dBm", (intercept, output_intercept), xytext=(-8, 4),
                  textcoords="offset points", ha="right", fontsize=8)

    if model is not None:
        axes.plot(model[:, 0], model[:, 1], color="tab:blue", linewidth=1.3, label="model, fundamental")
        axes.plot(model[:, 0], model[:, 2], color="tab:red", linewidth=1.3, label="model, IM3")
        axes.plot(model[:, 0], model[:, 3], color="tab:cyan", linewidth=1.0, linestyle="--", label="model, one tone")
        title = f"Two-tone, 1.0 and 1.1 GHz, {conditions}: extracted record and model"
        note = [f"points: {VIEW}, {folder}", f"lines: model, {model_path}"]
        source = f"{folder} and {model_path}"
    else:
        title = f"Two-tone, 1.0 and 1.1 GHz, {conditions}: extracted record alone"
        note = [f"points: {VIEW}, {folder}"]
        source = folder

    axes.set_xlim(span[0], span[1])
    axes.set_ylim(min(lines[:, 2:].min(), lines[0, 2]) - 10, output_intercept + 10)
    axes.set_xlabel("Input per tone (dBm available)")
    axes.set_ylabel("Output into 2 kohm (dBm)")
    axes.set_title(title, fontsize=11)
    axes.legend(fontsize=7, loc="lower right", ncol=2)
    footnote(figure, *note)
    save(figure, path, command, source)


def plots(runs, output, twotone, model_path, config_path):
    config = read_config(config_path)
    names = [corner.name for corner in config.corners]
    ac = {name: ac_curves(runs, name) for name in names}
    noise_figures = {name: noise_curve(runs, name) for name in names}
    stability = {name: stability_curves(runs, name) for name in names}
    startup = {name: startup_curves(runs, name) for name in names}
    conditions, levels = twotone_levels(twotone)
    model = read_model_levels(model_path) if model_path else None

    command = f"python3 -m krenca.datasheet plots {runs} {output} --twotone {twotone}"
    if model_path:
        command += f" --model-levels {model_path}"
    if config_path != CONFIG:
        command += f" --config {config_path}"
    os.makedirs(output, exist_ok=True)
    plot_gain(config, runs, ac, os.path.join(output, "krenca_gain.png"), command)
    plot_s11(config, runs, ac, os.path.join(output, "krenca_s11.png"), command)
    plot_noise(config, runs, noise_figures, os.path.join(output, "krenca_nf.png"), command)
    plot_stability(config, runs, stability, os.path.join(output, "krenca_stability.png"), command)
    plot_startup(config, runs, startup, os.path.join(output, "krenca_startup.png"), command)
    plot_twotone(twotone, conditions, levels, model, model_path, os.path.join(output, "krenca_twotone.png"), command)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m krenca.datasheet")
    commands = parser.add_subparsers(dest="command", required=True)
    drawing = commands.add_parser("plots", help="draw the datasheet's PNGs from a signoff run")
    drawing.add_argument("runs")
    drawing.add_argument("output")
    drawing.add_argument("--twotone", default=TWOTONE)
    drawing.add_argument("--model-levels")
    drawing.add_argument("--config", default=CONFIG)
    rows = commands.add_parser("table", help="write the rows of a signoff run as an rst list-table")
    rows.add_argument("runs")
    rows.add_argument("output")
    rows.add_argument("--config", default=CONFIG)
    options = parser.parse_args(arguments)

    if options.command == "plots":
        plots(options.runs, options.output, options.twotone, options.model_levels, options.config)
    else:
        table(options.runs, options.output, options.config)


if __name__ == "__main__":
    main_wrapper(main)
