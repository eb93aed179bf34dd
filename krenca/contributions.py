import argparse
import os
import re
import sys
from dataclasses import dataclass, field

import numpy as np

from krenca.data import MeasurementError, figure, main_wrapper, run_folder
from krenca.extraction import logical_lines
from krenca.noise import noise_figure_db
from krenca.sweep import failure_lines, heading, paragraph, run_conditions, table, write_page

FREQUENCIES = (0.3e9, 1.0e9, 1.5e9)
FREQUENCY_TAGS = ("0p3g", "1g", "1p5g")

# the sum of the families' powers must meet the simulator's total output noise this closely
TOLERANCE = 1e-3

FAMILIES = {
    "m1": "M1, matching device",
    "m2": "M2, auxiliary device",
    "m3": "M3, follower",
    "mp1": "MP1, matching stage's load",
    "mp2": "MP2, auxiliary stage's load",
    "rf": "RF, feedback resistor",
    "rb": "RB, follower's bias resistor",
    "m1_gate": "gate resistors of M1",
    "m2_gate": "gate resistors of M2",
    "m3_gate": "gate resistors of M3",
    "mp_gate": "gate resistors of MP1 and MP2",
    "straps": "strap resistors",
    "bias": "bias network (krenca_bias)",
    "other": "other",
}
GATE_FAMILIES = {"m1": "m1_gate", "m2": "m2_gate", "m3": "m3_gate", "mp1": "mp_gate", "mp2": "mp_gate"}

# families that every core must hold, or its structure was not understood
REQUIRED = ("m1", "m2", "m3", "mp1", "mp2", "rf", "rb")

CORE, BIAS = "krenca_core", "krenca_bias"
CORE_PORTS = ("vin", "rfout", "vx", "vbp", "vbsf", "vdd_follower")
SOURCE_SUFFIXES = ("_thermal", "_1overf", "_shot")
DATA_FILE = "contributions.dat"


@dataclass
class Element:
    name: str
    nets: list
    model: str = ""

    @property
    def kind(self):
        return self.name[0]


@dataclass
class Subcircuit:
    ports: list
    elements: list = field(default_factory=list)


def leading_fields(line):
    """Lower-case fields of a netlist line up to its first parameter, whose values may hold spaces."""
    fields = []
    for word in line.lower().split():
        if "=" in word:
            break
        fields.append(word)
    return fields


def element(line):
    fields = leading_fields(line)
    kind = fields[0][0]
    if kind == "x":
        if len(fields) < 3:
            raise MeasurementError(f"instance line without nets and subcircuit: {line}")
        return Element(fields[0], fields[1:-1], fields[-1])
    if kind == "m":
        if len(fields) < 6:
            raise MeasurementError(f"MOS line without four nets and a model: {line}")
        return Element(fields[0], fields[1:5], fields[5])
    if len(fields) < 3:
        raise MeasurementError(f"element line without two nets: {line}")
    return Element(fields[0], fields[1:3])


def read_netlist(paths):
    """Subcircuits by name and the top level's elements, from the deck (whose first line is
    its title) and the files that it includes."""
    subcircuits, top, current = {}, [], None
    for number, path in enumerate(paths):
        try:
            with open(path) as handle:
                text = handle.read()
        except OSError as error:
            raise MeasurementError(f"no netlist: {error}") from error
        if number == 0:
            text = text.partition("\n")[2]
        control = False
        for line in logical_lines(text):
            if not line or line[0] in "*;$":
                continue
            word = line.split()[0].lower()
            if word in (".control", ".endc"):
                control = word == ".control"
            elif control:
                continue
            elif word == ".subckt":
                fields = leading_fields(line)
                if len(fields) < 2:
                    raise MeasurementError(f"subcircuit without a name: {line}")
                current = subcircuits[fields[1]] = Subcircuit(fields[2:])
            elif word == ".ends":
                current = None
            elif not word.startswith("."):
                (current.elements if current else top).append(element(line))
    return subcircuits, top


def deck_files(folder):
    """The run's deck and the files that it includes from its own folder (the cells)."""
    deck = os.path.join(folder, "run.sp")
    files = [deck]
    try:
        with open(deck) as handle:
            for line in handle:
                fields = line.split()
                if len(fields) == 2 and fields[0].lower() == ".include" and not os.path.isabs(fields[1]):
                    files.append(os.path.join(folder, fields[1]))
    except OSError as error:
        raise MeasurementError(f"no deck: {error}") from error
    return files


def instance_paths(subcircuits, top, cell):
    """Hierarchical paths of every instance of a cell, from the top level."""
    found = []

    def walk(elements, path, depth):
        if depth > 20:
            raise MeasurementError("subcircuits nest more than 20 deep")
        for item in elements:
            if item.kind != "x" or item.model not in subcircuits:
                continue
            here = (*path, item.name)
            if item.model == cell:
                found.append(here)
            else:
                walk(subcircuits[item.model].elements, here, depth + 1)

    walk(top, (), 0)
    return found


def polarity(model):
    if re.search(r"(^|_)nfet", model):
        return "n"
    if re.search(r"(^|_)pfet", model):
        return "p"
    return None


def joined_nets(core):
    """Each net of the core mapped to the port that its plain resistors (straps, gate
    resistors) join it to, or to a name of its group where it reaches no port."""
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for item in core.elements:
        if item.kind == "r":
            first, second = root(item.nets[0]), root(item.nets[1])
            if first != second:
                parent[first] = second

    groups = {}
    for net in {net for item in core.elements for net in item.nets} | set(core.ports):
        groups.setdefault(root(net), []).append(net)
    names = {}
    for members in groups.values():
        ports = sorted(net for net in members if net in core.ports)
        if len(ports) > 1:
            raise MeasurementError(f"plain resistors join the ports {', '.join(ports)} of {CORE}")
        for net in members:
            names[net] = ports[0] if ports else min(members)
    return names


def device_family(kind, drain, gate, source):
    sides = {drain, source}
    if drain == gate == source:
        return "other"
    if kind == "n" and gate == "vin" and "vx" in sides:
        return "m1"
    if kind == "n" and gate == "vin" and "rfout" in sides:
        return "m2"
    if kind == "n" and sides == {"rfout", "vdd_follower"}:
        return "m3"
    if kind == "p" and gate == "vbp" and "vx" in sides:
        return "mp1"
    if kind == "p" and gate == "vbp" and "rfout" in sides:
        return "mp2"
    return "other"


def core_families(core):
    """Family of every element of the core that can make noise, from the nets it touches.

    A MOS is placed by its polarity and the ports that its drain, gate and source reach
    through plain resistors. A plain resistor whose one net only gates MOS devices is a
    gate resistor of their family, whatever its name or value.
    """
    for port in CORE_PORTS:
        if port not in core.ports:
            raise MeasurementError(f"{CORE} has no port {port}")
    names = joined_nets(core)
    families, gated, diffusion = {}, {}, set()
    for item in core.elements:
        kind = polarity(item.model) if item.kind in "xm" else None
        if kind is None:
            continue
        if len(item.nets) != 4:
            raise MeasurementError(f"{item.name}: a MOS needs four nets, has {item.nets}")
        drain, gate, source, _ = item.nets
        families[item.name] = device_family(kind, names[drain], names[gate], names[source])
        gated.setdefault(gate, []).append(item.name)
        diffusion.update((drain, source))

    gate_nets = {names[item.nets[1]] for item in core.elements if families.get(item.name) == "m3"}
    for item in core.elements:
        if item.kind == "r":
            feeds = [net for net in item.nets[:2] if net in gated and net not in diffusion and net not in core.ports]
            kinds = {GATE_FAMILIES.get(families[device]) for device in gated[feeds[0]]} if feeds else set()
            if len(kinds) == 1 and None not in kinds:
                families[item.name] = kinds.pop()
            elif item.name.startswith("rstrap"):
                families[item.name] = "straps"
            else:
                families[item.name] = "other"
        elif item.kind == "x" and "__res_" in item.model:
            ends = {names[net] for net in item.nets[:2]}
            if ends == {"vin", "vx"}:
                families[item.name] = "rf"
            elif "vbsf" in ends and ends & gate_nets:
                families[item.name] = "rb"
            else:
                families[item.name] = "other"

    for family in REQUIRED:
        if family not in families.values():
            raise MeasurementError(f"no {FAMILIES[family]} found in {CORE}, so its structure is not the one expected")
    return families


class Grouping:
    """The family of each noise source of a deck, by the instance path of its device."""

    def __init__(self, files):
        subcircuits, top = read_netlist(files)
        if CORE not in subcircuits:
            raise MeasurementError(f"the netlist has no subcircuit {CORE}")
        self.families = core_families(subcircuits[CORE])
        self.cores = instance_paths(subcircuits, top, CORE)
        self.biases = instance_paths(subcircuits, top, BIAS)
        if len(self.cores) != 1 or len(self.biases) != 1:
            raise MeasurementError(f"the deck places {CORE} {len(self.cores)} times and {BIAS} {len(self.biases)} times, not once each")

    def place(self, path):
        """Family of a device's path, and the name of the netlist element that holds it."""
        for bias in self.biases:
            if path[: len(bias)] == bias and len(path) > len(bias):
                return "bias", ".".join(path[: len(bias) + 1])
        for core in self.cores:
            if path[: len(core)] == core and len(path) > len(core):
                name = path[len(core)]
                return self.families.get(name, "other"), ".".join((*core, name))
        return "other", ".".join(path)


def source_path(column):
    """Instance path of the device behind a noise column, such as ('xdut', 'xcore', 'x0', ...)."""
    parts = column[len("onoise") + 1 :].lower().split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    return tuple(parts)


def source_columns(names):
    """Columns that hold one device's whole noise, leaving out its parts (thermal, 1/f, id ...)."""
    known = set(names)
    columns = []
    for column, name in enumerate(names):
        if name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
            continue
        if not name.startswith(("onoise_", "onoise.")):
            raise MeasurementError(f"unexpected column {name}")
        if "." in name and name.rsplit(".", 1)[0] in known:
            continue
        if name.endswith(SOURCE_SUFFIXES) and name.rsplit("_", 1)[0] in known:
            continue
        columns.append(column)
    return columns


def read_data(path):
    """Column names and rows of the noise run's wrdata file."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"no noise data: {error}") from error
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in names:
            raise MeasurementError(f"{path}: no column {name}")
    if not rows:
        raise MeasurementError(f"{path}: no data")
    for number, row in enumerate(rows, 2):
        if len(row) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(row)} values under {len(names)} names")
    try:
        values = np.array(rows, dtype=float)
    except ValueError:
        raise MeasurementError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise MeasurementError(f"{path}: a noise density is negative or not finite")
    return names, values


@dataclass
class Point:
    frequency: float
    noise_figure_db: float
    shares: dict
    other: dict


def point(names, row, grouping):
    """Each family's share of the output noise power at one frequency, with the noise figure."""
    total = row[names.index("onoise_spectrum")] ** 2
    if total <= 0:
        raise MeasurementError("no output noise")
    shares = dict.fromkeys(FAMILIES, 0.0)
    other = {}
    for column in source_columns(names):
        family, name = grouping.place(source_path(names[column]))
        share = row[column] ** 2 / total
        shares[family] += share
        if family == "other":
            other[name] = other.get(name, 0.0) + share
    error = sum(shares.values()) - 1
    if abs(error) > TOLERANCE:
        raise MeasurementError(f"the families' shares do not add up to the output noise within {100 * TOLERANCE:g} % "
                               f"(their sum is {100 * (1 + error):.3f} %)")
    return Point(row[names.index("frequency")], float(noise_figure_db(row[names.index("inoise_spectrum")])), shares, other)


def measure(folder):
    """The record's three points, from the run folder's deck, cells and noise data."""
    grouping = Grouping(deck_files(folder))
    names, values = read_data(os.path.join(folder, DATA_FILE))
    frequency = values[:, names.index("frequency")]
    points = []
    for target in FREQUENCIES:
        index = int(np.argmin(np.abs(frequency - target)))
        if abs(frequency[index] - target) > 1e-6 * target:
            raise MeasurementError(f"no point at {target / 1e9:g} GHz in the noise sweep")
        points.append(point(names, values[index], grouping))
    return points


def main():
    for tag, result in zip(FREQUENCY_TAGS, measure(run_folder())):
        figure(f"nf_{tag}_db", result.noise_figure_db)
        for family, share in result.shares.items():
            figure(f"share_{family}_{tag}_pct", 100 * share)


def result_lines(points):
    rows = [[label, *(f"{100 * result.shares[family]:.2f}" for result in points)] for family, label in FAMILIES.items()]
    rows.append(["Sum", *(f"{100 * sum(result.shares.values()):.2f}" for result in points)])
    rows.append(["Noise figure (dB)", *(f"{result.noise_figure_db:.2f}" for result in points)])

    middle = points[len(points) // 2]
    largest = sorted(middle.other.items(), key=lambda item: item[1], reverse=True)[:3]
    listed = ", ".join(f"{name} ({100 * share:.2g} %)" for name, share in largest)
    other = (f"Other holds {len(middle.other)} noise sources that fit no family. At "
             f"{middle.frequency / 1e9:.1f} GHz the largest are {listed}." if largest else
             "No noise source was left outside the families.")
    return [
        *heading("Shares", "-"),
        *paragraph("Each column gives the families' shares of the output noise power at one frequency, in "
                   "percent, and the noise figure that they make up. The noise factor is 1 plus the circuit's "
                   "output noise over the source's, so each family adds its share of F - 1. The shares must "
                   f"add up to the simulator's total output noise within {100 * TOLERANCE:g} %, or the record "
                   "fails."),
        *table(["Family", *(f"{result.frequency / 1e9:.1f} GHz (%)" for result in points)], rows),
        *paragraph(other),
    ]


def page(output, folder, failure=None, log=None):
    """Write the record's page, its table when the run worked and its failure when it did not."""
    body, conditions = [], "tt"
    if not failure:
        conditions = run_conditions(folder)
        try:
            body = result_lines(measure(folder))
        except MeasurementError as error:
            failure = f"the measurement failed ({error})"
    if failure:
        body = failure_lines(failure, log)

    write_page(output, f"make noise-contributions (python3 -m krenca.contributions page) from {folder}",
               "Noise contributions of the extracted core",
               "The figures come from the extracted core, as the project's own extraction "
               "(build/extracted_own/krenca_core.spice from make extract), with the bias network's "
               f"schematic, at {conditions}. One .noise run from the 50 ohm source to rfout "
               "(signoff sim records/krenca_extracted_records.toml noise_contributions, deck "
               "records/noise_contributions.sp, 0.3 to 1.5 GHz in 0.1 GHz steps) gives each device's "
               "output noise. The source resistor is noiseless in the run, and its 4kTR at 290 K is added "
               "by definition to give the noise figure, as in the noise bench. The devices are grouped by "
               "the nets they touch: a transistor by its polarity and the ports that its drain, gate and "
               "source reach, and a gate resistor by the transistor that it feeds. Everything inside the "
               "krenca_bias instance counts as bias, and the dummy fingers and the testbench's own "
               "resistors fall under other.", body)


def page_command(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m krenca.contributions page")
    parser.add_argument("output")
    parser.add_argument("folder")
    parser.add_argument("--failure", default="")
    parser.add_argument("--log")
    options = parser.parse_args(arguments)
    page(options.output, options.folder, options.failure, options.log)


if __name__ == "__main__":
    if sys.argv[1:2] == ["page"]:
        page_command(sys.argv[2:])
    else:
        main_wrapper(main)
