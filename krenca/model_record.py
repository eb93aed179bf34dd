import argparse
import math
import os
import re
import sys
from dataclasses import dataclass

import numpy as np

from krenca.data import MeasurementError
from krenca.model import PARAMETERS, read_parameters, run_model, source_amplitude, write_parameters
from krenca.sweep import (COMPRESSION_DB, compression, compression_point, failure_lines, heading, im3_slopes, load_dbm,
                          paragraph, sweep, table, write_page)
from krenca.twotone import intercept_dbm

LEVELS_DBM = tuple(np.arange(-45.0, 0.1, 2.5))
MODEL_SOURCES = ("model/krenca.sv", "model/krenca_levels.sv")
CSV_HEADER = "input_dbm,fundamental_dbm,im3_dbm,single_dbm"
LINE = re.compile(r"^(level|single) (\S+) fundamental (\S+)(?: im3 (\S+))?$")


@dataclass
class Level:
    input_dbm: float
    fundamental: float
    im3: float
    single: float

    @property
    def fundamental_dbm(self):
        return float(load_dbm(self.fundamental))

    @property
    def im3_dbm(self):
        return float(load_dbm(self.im3))

    @property
    def single_dbm(self):
        return float(load_dbm(self.single))

    @property
    def iip3_dbm(self):
        return intercept_dbm(self.input_dbm, self.fundamental, self.im3)


# model runs

def linear_parameters(source, target):
    """The model's parameters with its noise set to zero, for a record of its lines alone."""
    values = read_parameters(source)
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise MeasurementError(f"{source}: no {', '.join(missing)}")
    values = {name: values[name] for name in PARAMETERS}
    values["noise_nv"] = 0.0
    write_parameters(target, values, [f"made by python3 -m krenca.model_record from {source}, with noise_nv set to 0"])


def pad_amplitudes(ratio, levels_dbm=LEVELS_DBM):
    """Tone amplitude at the pad for each available power, through the input match |v(pad)/v(source)|."""
    return [ratio * source_amplitude(level) for level in levels_dbm]


def parse_levels(output, amplitudes):
    """The level bench's lines, one two-tone and one single-tone line for each amplitude in order."""
    found = []
    for number, line in enumerate(output.splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise MeasurementError(f"level bench line {number} not understood: {line.strip()}")
        kind, amplitude, fundamental, im3 = match.groups()
        if (kind == "level") != (im3 is not None):
            raise MeasurementError(f"level bench line {number} not understood: {line.strip()}")
        try:
            values = [float(value) for value in (amplitude, fundamental, im3 if kind == "level" else "0")]
        except ValueError:
            raise MeasurementError(f"level bench line {number}: not a number: {line.strip()}") from None
        found.append((kind, values))

    kinds = [kind for kind, _ in found]
    if kinds != ["level", "single"] * len(amplitudes):
        raise MeasurementError(f"level bench gave {len(found)} lines for {len(amplitudes)} amplitudes")
    pairs = []
    for index, amplitude in enumerate(amplitudes):
        (_, two), (_, one) = found[2 * index], found[2 * index + 1]
        for values in (two, one):
            if abs(values[0] - amplitude) > 1e-5 * amplitude:
                raise MeasurementError(f"level bench answered {values[0]:g} V for {amplitude:g} V")
        if not all(math.isfinite(value) and value > 0 for value in (two[1], two[2], one[1])):
            raise MeasurementError(f"a line at {amplitude:g} V is zero or not finite")
        pairs.append((two[1], two[2], one[1]))
    return pairs


def run_levels(parameters, folder, ratio, levels_dbm=LEVELS_DBM):
    amplitudes = pad_amplitudes(ratio, levels_dbm)
    levels_file = os.path.join(folder, "amplitudes.txt")
    with open(levels_file, "w") as handle:
        handle.write("\n".join(f"{amplitude:.9g}" for amplitude in amplitudes) + "\n")
    output = run_model("krenca_levels", "levels.vvp", folder, MODEL_SOURCES, PARAMS=parameters, LEVELS=levels_file)
    pairs = parse_levels(output, [float(f"{amplitude:.9g}") for amplitude in amplitudes])
    return [Level(level, *pair) for level, pair in zip(levels_dbm, pairs)]


def write_csv(path, levels):
    lines = [CSV_HEADER]
    lines += [f"{level.input_dbm:g},{level.fundamental_dbm:.6g},{level.im3_dbm:.6g},{level.single_dbm:.6g}" for level in levels]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# comparison with the extracted record

def single_tone_falls(levels):
    reference = levels[0].single_dbm - levels[0].input_dbm
    return np.array([reference - (level.single_dbm - level.input_dbm) for level in levels])


def comparison_rows(levels, extracted):
    by_level = {round(level.input_dbm, 3): level for level in levels}
    rows = []
    for record in extracted:
        model = by_level.get(round(record.input_dbm, 3))
        if model is None:
            raise MeasurementError(f"the model record has no level at {record.input_dbm:g} dBm")
        lower, _, low_im3, _ = record.lines
        record_dbm = load_dbm(np.array([lower, low_im3]))
        record_iip3 = intercept_dbm(record.input_dbm, lower, low_im3)
        rows.append((record.input_dbm, model.fundamental_dbm - record_dbm[0], model.im3_dbm - record_dbm[1],
                     model.iip3_dbm - record_iip3))
    return rows


# the page

def corner_of(parameters):
    """The corner that the model bench names in the first line of its parameter file."""
    with open(parameters) as handle:
        found = re.match(r"#.* at corner (.+)$", handle.readline().strip())
    if not found:
        raise MeasurementError(f"{parameters}: its first line names no corner")
    return found[1]


def result_lines(levels, parameters, extracted):
    falls = single_tone_falls(levels)
    inputs = [level.input_dbm for level in levels]
    level_rows = [[f"{level.input_dbm:.1f}", f"{level.fundamental_dbm:.2f}", f"{level.im3_dbm:.2f}",
                   f"{level.iip3_dbm:.2f}", f"{level.single_dbm:.2f}", f"{round(fall, 2) + 0.0:.2f}"]
                  for level, fall in zip(levels, falls)]
    rows = comparison_rows(levels, extracted)
    difference_rows = [[f"{level:.0f}", f"{fundamental:+.2f}", f"{im3:+.2f}", f"{iip3:+.2f}"]
                       for level, fundamental, im3, iip3 in rows]

    point = compression_point(inputs, falls)
    cubic = parameters["cubic_per_v2"]
    if point is not None:
        verdict = f"The model's single tone is compressed by {COMPRESSION_DB:g} dB at {point:.1f} dBm."
    elif cubic > 0:
        verdict = (f"The model has no {COMPRESSION_DB:g} dB compression point, because its cubic term is "
                   f"positive (c3 = {cubic:.4g} 1/V^2): its gain rises with the level, by {-falls[-1]:.2f} dB "
                   f"at {inputs[-1]:.0f} dBm. A cubic term grows without bound, while the circuit is held "
                   "by its supply, so the model's figures above the extracted record's levels describe the "
                   "model alone.")
    else:
        verdict = (f"The model's single tone does not fall by {COMPRESSION_DB:g} dB up to {inputs[-1]:.0f} dBm, "
                   "so no 1 dB compression point is given.")
    record_inputs = [record.input_dbm for record in extracted]
    record_falls = compression(extracted)
    record_point = compression_point(record_inputs, record_falls)
    if record_point is None:
        verdict += (f" The extracted record has none up to {record_inputs[-1]:.0f} dBm either, where its gain "
                    f"has changed by {-record_falls[-1]:+.2f} dB.")
    else:
        verdict += f" The extracted record is compressed by {COMPRESSION_DB:g} dB at {record_point:.1f} dBm."

    slopes = [im3_slopes(before, after)[0] for before, after in zip(extracted, extracted[1:])]
    steepest = int(np.argmax(slopes))
    first, last = rows[0], rows[-1]
    summary = (f"Against the extracted record, the model's IM3 line at 0.9 GHz differs by {first[2]:+.2f} dB "
               f"at {first[0]:.0f} dBm and by {last[2]:+.2f} dB at {last[0]:.0f} dBm, and its intercept by "
               f"{first[3]:+.2f} and {last[3]:+.2f} dB. The model holds one cubic term, so its IM3 line rises "
               "3 dB for every dB of input at every level, while the extracted record's line at 0.9 GHz rises "
               f"from {min(slopes):.2f} to {slopes[steepest]:.2f} dB/dB, the steepest from "
               f"{extracted[steepest].input_dbm:.0f} to {extracted[steepest + 1].input_dbm:.0f} dBm.")
    return [
        *heading("Levels", "-"),
        *paragraph("Lines are given in dBm into the 2 kohm mixer load. IIP3 is computed from each level alone "
                   "with the IM3 line at 0.9 GHz. The single tone is at 1.0 GHz, and its gain fall is taken "
                   f"below its gain at {inputs[0]:.0f} dBm, so a negative fall is a rise in gain."),
        *table(["Level per tone (dBm)", "1.0 GHz (dBm)", "IM3 at 0.9 GHz (dBm)", "IIP3 (dBm)",
                "Single tone (dBm)", "Gain fall (dB)"], level_rows),
        *heading("Compression", "-"),
        *paragraph(verdict),
        *heading("Difference from the extracted record", "-"),
        *paragraph("Each figure is the model's less the extracted record's, at the record's levels "
                   "(doc/twotone_extracted.rst, make twotone-extracted). " + summary),
        *table(["Level per tone (dBm)", "1.0 GHz (dB)", "IM3 at 0.9 GHz (dB)", "IIP3 (dB)"], difference_rows),
    ]


def page(output, model_folder, extracted_folder, work, levels_csv, failure=None, log=None):
    """Write the record's page, its tables when it ran and its failure when it did not; True when it ran."""
    body, parameters, conditions = [], {}, "tt"
    if not failure:
        try:
            os.makedirs(work, exist_ok=True)
            conditions = corner_of(os.path.join(model_folder, "krenca.params"))
            parameters = read_parameters(os.path.join(model_folder, "krenca.params"))
            bench = read_parameters(os.path.join(model_folder, "bench.params"))
            if "ratio" not in bench:
                raise MeasurementError(f"{model_folder}/bench.params: no ratio")
            linear = os.path.join(work, "linear.params")
            linear_parameters(os.path.join(model_folder, "krenca.params"), linear)
            levels = run_levels(linear, work, bench["ratio"])
            extracted, _ = sweep(extracted_folder)
            write_csv(levels_csv, levels)
            body = result_lines(levels, parameters, extracted)
        except (MeasurementError, OSError, ValueError) as error:
            failure = f"the measurement failed ({error})"
    if failure:
        body = failure_lines(failure, log)

    described = ", ".join(f"{name} {parameters[name]:.4g}" for name in PARAMETERS if name in parameters)
    write_page(output, f"make model-records (python3 -m krenca.model_record) from {model_folder} and {extracted_folder}",
               "Two-tone sweep of the model",
               "The figures come from the model (model/krenca.sv in Icarus Verilog), with the parameters "
               f"that the model bench took from the extracted core's block benches at {conditions} "
               f"(signoff sim signoff/krenca.toml model --corner tt, in {model_folder})"
               + (f": {described}." if described else ".")
               + " The noise is set to zero for this record, because over a 100 ns window the model's "
               "noise lies above its IM3 line at the lowest levels. Two tones at 1.0 and 1.1 GHz of equal "
               f"available power drive the pad, from {LEVELS_DBM[0]:.0f} to {LEVELS_DBM[-1]:.0f} dBm per tone "
               "in 2.5 dB steps. The available power reaches the pad through the input match that the "
               "model bench measured at 1 GHz. Every line is fitted over 100 ns after 20 ns of settling.", body)
    return not failure


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m krenca.model_record")
    parser.add_argument("output")
    parser.add_argument("model_folder")
    parser.add_argument("extracted_folder")
    parser.add_argument("--work", default="build/model_records/levels")
    parser.add_argument("--levels-csv", default="build/model_records/levels/levels.csv")
    parser.add_argument("--failure", default="")
    parser.add_argument("--log")
    options = parser.parse_args(arguments)
    ran = page(options.output, options.model_folder, options.extracted_folder, options.work,
               options.levels_csv, options.failure, options.log)
    return 0 if ran else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
