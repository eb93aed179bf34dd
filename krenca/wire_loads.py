"""Wire loads of the bias lines between the blocks, from extracted netlists.

The load of a net is the capacitance that the flat extraction of the top cell finds on
it, less what the extractions of the blocks alone find on the same net inside them.
"""

import re
import sys

from krenca.data import MeasurementError

TOP = "build/extracted/krenca_lna.spice"
BLOCKS = ("build/extracted/krenca_core.spice", "build/extracted/krenca_bias.spice")
SCHEMATIC = "spice/krenca_lna.spice"
LOADS = {"vbp": "cw_vbp", "vbsf": "cw_vbsf"}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise MeasurementError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def capacitors(path):
    """(name, node, node, farads) of every capacitor line in a SPICE file."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"no netlist: {error}") from error
    found = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0][0] not in "cC":
            continue
        if len(fields) < 4:
            raise MeasurementError(f"{path}:{number}: capacitor line without a value: {line.strip()}")
        try:
            farads = value(fields[3])
        except MeasurementError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from None
        found.append((fields[0], fields[1], fields[2], farads))
    return found


def net_capacitance(path, net):
    """Total capacitance in F of every capacitor with one terminal on the net."""
    touching = [farads for _, first, second, farads in capacitors(path) if net in (first, second) and first != second]
    if not touching:
        raise MeasurementError(f"{path}: no capacitance on {net}")
    return sum(touching)


def wire_load(top, blocks, net):
    """Capacitance in F that the top cell's wiring adds to a net between its blocks."""
    load = net_capacitance(top, net) - sum(net_capacitance(block, net) for block in blocks)
    if load <= 0:
        raise MeasurementError(f"{net}: the blocks hold {-load * 1e15:.2f} fF more than the top cell, "
                               "so the netlists do not belong together")
    return load


def committed(path, name):
    """Value in F of the named capacitor in a SPICE file."""
    for found, _, _, farads in capacitors(path):
        if found.lower() == name.lower():
            return farads
    raise MeasurementError(f"{path}: no capacitor {name}")


def main():
    top, *blocks = sys.argv[1:] or (TOP, *BLOCKS)
    if not blocks:
        raise MeasurementError("usage: python3 -m krenca.wire_loads TOP BLOCK...")
    for net, name in LOADS.items():
        total = net_capacitance(top, net)
        load = wire_load(top, blocks, net)
        print(f"{net}: top {total * 1e15:.2f} fF, blocks {(total - load) * 1e15:.2f} fF, "
              f"wire {load * 1e15:.2f} fF, {name} in {SCHEMATIC} {committed(SCHEMATIC, name) * 1e15:.2f} fF")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
