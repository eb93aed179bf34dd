"""The project's own extraction of a drawn block.

Magic extracts capacitance only and the kit's MOS models carry no gate resistance, so
this generator takes the netlist of `signoff extract` and adds what the rows must see:
each MOS line's gate resistance, the resistance budgets of the high-current straps from
the layout script, and the part of each deep n-well island's junction that Magic leaves
out.
"""

import re
import sys

from krenca.data import MeasurementError

# every MOS line gets a gate resistor, from the kit's rescap parameters rp1 (poly, ohm/sq)
# and rcp1 (ohm a licon on poly), through a scale that follows the corner
MOS_PREFIXES = ("sky130_fd_pr__nfet_", "sky130_fd_pr__pfet_")

# straps that the layout script budgets: devices by model and gate net, the net that
# the strap feeds, and the terminals that may sit on it (drain or source, or the gate)
NFET, PFET = "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"
SIDES, GATE = (0, 2), (1,)
STRAPS = {
    "common_source": (NFET, "vin", "vss", SIDES),
    "m2_drain": (NFET, "vin", "rfout", SIDES),
    "m1_drain": (NFET, "vin", "vx", SIDES),
    "vin_bus": (NFET, "vin", "vin", GATE),
    "m3_source": (NFET, "xfollower_g3", "rfout", SIDES),
    "m3_drain": (NFET, "xfollower_g3", "vdd_follower", SIDES),
    "pmos_source": (PFET, "vbp", "vdd", SIDES),
    "mp2_drain": (PFET, "vbp", "rfout", SIDES),
    "mp1_drain": (PFET, "vbp", "vx", SIDES),
    "mr0_source": (NFET, "rep", "vss", SIDES),
    "mr1_source": (NFET, "vbsf", "rep", SIDES),
    "mpd_source": (PFET, "vbpd", "vdd", SIDES),
}

# pw2dn junction of the kit at an island's reverse bias (vdd less one gate-source voltage,
# about 1.05 V, for the follower's island on rfout and the replica's on rep):
# cj = sw_pw_dnw_cj F/m2 with mj 0.33982 and pb 0.58758; cjsw = 3.743e-10 F/m scaled
# by sw_pw_dnw_cj / 3.824e-4, with mjsw 0.23357 and php 0.5348
JUNCTION_BIAS = 1.05
AREA_FACTOR = (1 + JUNCTION_BIAS / 0.58758) ** -0.33982
PERIMETER_FACTOR = 3.743e-10 / 3.824e-4 * (1 + JUNCTION_BIAS / 0.5348) ** -0.23357

# Magic's part of that junction: the tech file's overlap of pwell over dnwell,
# 120 aF/um2 of area at every corner and bias, with no perimeter term
MAGIC_OVERLAP = 120e-18
TYPICAL_CJ = 3.824e-4
TYPICAL_RP1 = 48.2
TYPICAL_RCP1 = 145.28

# the layout script's own current check, which the budget file reports and the generator
# adds nothing for
REPORTS = ("current_ratio_worst",)

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise MeasurementError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


class Finger:
    """A drawn finger of one model and gate length: its width and the licons on each head."""

    def __init__(self, model, length, width, contacts):
        self.model, self.length, self.width, self.contacts = model, length, width, contacts


class Island:
    """A p-well island in deep n-well: its body and well nets, area (um2) and perimeter (um)."""

    def __init__(self, body, well, area, perimeter):
        self.body, self.well, self.area, self.perimeter = body, well, area, perimeter


class Budget:
    """The layout script's budget file: fingers, islands and strap resistances."""

    def __init__(self, fingers, islands, straps):
        self.fingers, self.islands, self.straps = fingers, islands, straps

    def finger(self, device):
        for finger in self.fingers:
            if finger.model == device.model and abs(finger.length - device.length) < 1e-6:
                return finger
        raise MeasurementError(f"{device.name}: the budget draws no {device.model} finger of L {device.length:g} um")


def read_budget(path):
    """finger MODEL L W LICONS, island BODY WELL AREA PERIMETER and NAME VALUE lines."""
    fingers, islands, straps = [], [], {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"no budget file: {error}") from error
    for line in lines:
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if fields[0] == "finger":
            if len(fields) != 5:
                raise MeasurementError(f"budget line not finger MODEL L W LICONS: {line!r}")
            fingers.append(Finger(fields[1], *(number(field) for field in fields[2:])))
        elif fields[0] == "island":
            if len(fields) != 5:
                raise MeasurementError(f"budget line not island BODY WELL AREA PERIMETER: {line!r}")
            islands.append(Island(fields[1], fields[2], number(fields[3]), number(fields[4])))
        elif len(fields) == 2:
            straps[fields[0]] = number(fields[1])
        else:
            raise MeasurementError(f"budget line not NAME VALUE: {line!r}")
    if not fingers:
        raise MeasurementError(f"{path}: budget draws no finger")
    return Budget(fingers, islands, straps)


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise MeasurementError("continuation line before any line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


class Device:
    def __init__(self, line):
        fields = line.split()
        self.name = fields[0]
        values = [field for field in fields[1:] if "=" not in field]
        parameters = dict(field.lower().split("=", 1) for field in fields[1:] if "=" in field)
        if len(values) != 5:
            raise MeasurementError(f"{self.name}: expected four nets and a model, got {values}")
        self.nets = values[:4]
        self.model = values[4]
        try:
            self.width = self.micron(parameters["w"])
            self.length = self.micron(parameters["l"])
        except KeyError as error:
            raise MeasurementError(f"{self.name}: no {error.args[0]}") from error
        self.fingers_drawn = number(parameters.get("nf", "1"))
        self.copies = number(parameters.get("m", "1")) * number(parameters.get("mult", "1"))
        self.parameters = [field for field in fields[1:] if "=" in field]

    @staticmethod
    def micron(text):
        value = number(text)
        return value * 1e6 if value < 1e-3 else value

    def fingers(self, finger_width):
        """Fingers that this line stands for, from the drawn finger width."""
        count = self.width / finger_width
        if count < 0.99 or abs(count - round(count)) > 0.01:
            raise MeasurementError(f"{self.name}: width {self.width:g} um is not a whole number of {finger_width:g} um fingers")
        if self.fingers_drawn > 1 and abs(self.width / self.fingers_drawn - finger_width) > 0.01 * finger_width:
            raise MeasurementError(f"{self.name}: nf={self.fingers_drawn:g} does not give {finger_width:g} um fingers")
        return round(count) * self.copies

    def line(self):
        return " ".join([self.name, *self.nets, self.model, *self.parameters])


def finger_gate_resistance(length, finger):
    """One finger's gate at typical: rp1 W/(12 L) for poly contacted at both ends, and the
    licons of both heads in parallel (ohm)."""
    squares = finger.width / (12 * length)
    return TYPICAL_RP1 * squares + TYPICAL_RCP1 / (2 * finger.contacts)


def gate_resistance_expression(device, budget):
    """The line's fingers in parallel at typical, with a scale that follows the corner's
    rp1 and rcp1."""
    finger = budget.finger(device)
    typical = finger_gate_resistance(device.length, finger)
    squares = finger.width / (12 * device.length)
    heads = 2 * finger.contacts
    value = typical / device.fingers(finger.width)
    return f"{value:.6g} scale='(rp1*{squares:.6g}+rcp1/{heads:g})/{typical:.6g}'"


def junction_expression(island):
    """The island's junction at the corner's sw_pw_dnw_cj, less the part Magic extracts.

    The value is the typical figure and its scale carries the corner, because signoff
    reads the value of a resistor or capacitor as a plain number.
    """
    area = island.area * 1e-12 * AREA_FACTOR
    perimeter = island.perimeter * 1e-6 * PERIMETER_FACTOR
    magic = island.area * MAGIC_OVERLAP
    typical = (area + perimeter) * TYPICAL_CJ - magic
    return f"{typical:.6g} scale='({area + perimeter:.6g}*sw_pw_dnw_cj-{magic:.6g})/{typical:.6g}'"


def feedback_heads(lines, ohms, added):
    """Put the metal and cuts of RF's two heads in series with RF, on its vx side."""
    found = []
    for index, line in enumerate(lines):
        fields = line.split()
        if fields[0][0].lower() == "x" and len(fields) > 4 and fields[4].startswith("sky130_fd_pr__res_high_po") \
                and {fields[1], fields[2]} == {"vin", "vx"}:
            found.append(index)
    if len(found) != 1:
        raise MeasurementError(f"rf_contacts: {len(found)} resistors between vin and vx, not one")
    fields = lines[found[0]].split()
    position = fields.index("vx", 1, 3)
    fields[position] = "vx_rf_contacts"
    added.append(f"rstrap_rf_contacts vx_rf_contacts vx {ohms:.6g}")
    return [*lines[: found[0]], " ".join(fields), *lines[found[0] + 1 :]]


def generate(netlist_text, budget, cell="krenca_core"):
    lines = logical_lines(netlist_text)
    header = [index for index, line in enumerate(lines) if line.lower().startswith(f".subckt {cell} ")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(header) != 1 or not ends:
        raise MeasurementError(f"no single .subckt {cell} ... .ends in the netlist")
    ports = lines[header[0]].split()[2:]

    body = lines[header[0] + 1 : ends[-1]]
    devices, others = [], []
    for line in body:
        if not line or line.startswith("*"):
            continue
        kind = line[0].lower()
        if kind == "x" and any(field.startswith(MOS_PREFIXES) for field in line.split()[1:6]):
            devices.append(Device(line))
        elif kind == "r":
            raise MeasurementError(f"resistor in a capacitance-only extraction: {line}")
        else:
            others.append(line)
    if not devices:
        raise MeasurementError(f"no MOS device of {cell} in the netlist")
    for device in devices:
        device.fingers(budget.finger(device).width)

    added = []
    for key, (model, gate, net, positions) in STRAPS.items():
        if key not in budget.straps:
            continue
        node = f"{net}_{key}"
        moved = 0
        for device in devices:
            if device.model != model or device.nets[1] != gate:
                continue
            for position in positions:
                if device.nets[position] == net:
                    device.nets[position] = node
                    moved += 1
                    break
        if moved == 0:
            raise MeasurementError(f"strap {key}: no device of gate {gate} on {net}")
        added.append(f"rstrap_{key} {node} {net} {budget.straps[key]:.6g}")
    if "rf_contacts" in budget.straps:
        others = feedback_heads(others, budget.straps["rf_contacts"], added)
    unknown = set(budget.straps) - set(STRAPS) - set(REPORTS) - {"rf_contacts"}
    if unknown:
        raise MeasurementError(f"budget names no known strap: {sorted(unknown)}")

    for index, device in enumerate(devices):
        value = gate_resistance_expression(device, budget)
        gate = device.nets[1]
        inner = f"{gate}_gate{index}"
        device.nets[1] = inner
        added.append(f"rgate{index} {gate} {inner} {value}")

    nets = set(ports) | {net for device in devices for net in device.nets}
    for index, island in enumerate(budget.islands):
        for net in (island.body, island.well):
            if net not in nets:
                raise MeasurementError(f"island on {island.body}: no net {net} in the netlist")
        name = "cjunction" if len(budget.islands) == 1 else f"cjunction{index}"
        added.append(f"{name} {island.body} {island.well} {junction_expression(island)}")

    out = [lines[header[0]], *others, *(device.line() for device in devices), *added, lines[ends[-1]]]
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 5:
        sys.exit("usage: python3 -m krenca.extraction CELL BUDGET EXTRACTED OUT")
    cell, budget_path, extracted_path, out_path = argv[1:]
    try:
        budget = read_budget(budget_path)
        with open(extracted_path) as handle:
            text = handle.read()
        result = generate(text, budget, cell)
    except (OSError, MeasurementError) as error:
        sys.exit(f"extraction: {error}")
    with open(out_path, "w") as handle:
        handle.write(f"* made by krenca/extraction.py from {extracted_path} and {budget_path}\n")
        handle.write(result)


if __name__ == "__main__":
    main(sys.argv)
