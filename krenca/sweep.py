import argparse
import os
import re
import sys
import textwrap
from dataclasses import dataclass

import numpy as np

from krenca.data import MeasurementError, figure, main_wrapper, read_table, run_folder
from krenca.spectrum import tone_amplitudes
from krenca.twotone import LOWER_TONE, UPPER_TONE, WINDOW, floor_amplitude, intercept_dbm, products

LEVELS_DBM = (-45.0, -40.0, -35.0, -30.0, -25.0, -20.0)
LOAD_OHMS = 2000.0
COMPRESSION_DB = 1.0
COMPRESSION_TITLE = "Compression of the extracted core"
LINE_NAMES = ("1000m", "1100m", "900m", "1200m")
LOG_LINES = 20


def load_dbm(amplitude):
    """Power of a sine of peak amplitude A into the mixer load, A^2 / (2 R), in dBm."""
    return 10 * np.log10(np.square(amplitude) / (2 * LOAD_OHMS) / 1e-3)


@dataclass
class Level:
    input_dbm: float
    lines: np.ndarray

    @property
    def output_dbm(self):
        return load_dbm(self.lines)

    @property
    def gain_db(self):
        return self.output_dbm[:2] - self.input_dbm

    @property
    def iip3_dbm(self):
        lower, upper, low_im3, high_im3 = self.lines
        return min(intercept_dbm(self.input_dbm, lower, low_im3), intercept_dbm(self.input_dbm, upper, high_im3))


def level_tag(level_dbm):
    return str(int(round(-level_dbm)))


def file_name(level_dbm):
    return f"twotone_{level_tag(level_dbm)}.dat"


def read_record(folder, level_dbm):
    table = read_table(os.path.join(folder, file_name(level_dbm)), 2)
    return table[:, 0], table[:, 1]


def measure(time, output, level_dbm):
    lines = tone_amplitudes(time, output, products(LOWER_TONE, UPPER_TONE), WINDOW)
    if np.any(lines <= 0):
        raise MeasurementError(f"a tone or product at {level_dbm:g} dBm has zero amplitude")
    return Level(level_dbm, lines)


def sweep(folder, levels_dbm=LEVELS_DBM):
    """Every level's lines, and the margin of the first level's IM3 over the record's floor in dB."""
    records = [read_record(folder, level) for level in levels_dbm]
    results = [measure(*record, level) for record, level in zip(records, levels_dbm)]
    floor = floor_amplitude(*records[0])
    margin = 20 * np.log10(results[0].lines[2:].min() / floor) if floor > 0 else np.inf
    return results, margin


def im3_slopes(before, after):
    """Rise of each IM3 line per dB of input between two levels, 3 where the cubic law holds."""
    rise = after.input_dbm - before.input_dbm
    return 20 * np.log10(after.lines[2:] / before.lines[2:]) / rise


def compression(results):
    """Fall of each level's fundamental gain below the first level's, the more compressed tone of the two."""
    reference = results[0].gain_db
    return np.array([np.max(reference - level.gain_db) for level in results])


def compression_point(inputs_dbm, falls_db, limit_db=COMPRESSION_DB):
    """Input level where the gain fall first reaches limit_db, linear between levels; None if never."""
    for index in range(1, len(inputs_dbm)):
        if falls_db[index] >= limit_db:
            before, after = falls_db[index - 1], falls_db[index]
            step = inputs_dbm[index] - inputs_dbm[index - 1]
            return inputs_dbm[index - 1] + (limit_db - before) / (after - before) * step
    return None


def main():
    results, margin = sweep(run_folder())
    falls = compression(results)

    for level, fall in zip(results, falls):
        tag = level_tag(level.input_dbm)
        for name, power in zip(LINE_NAMES[:2], level.output_dbm[:2]):
            figure(f"tone_{name}_at_{tag}_dbm", power)
        for name, power in zip(LINE_NAMES[2:], level.output_dbm[2:]):
            figure(f"im3_{name}_at_{tag}_dbm", power)
        figure(f"iip3_at_{tag}_dbm", level.iip3_dbm)
        figure(f"gain_fall_at_{tag}_db", fall)

    for before, after in zip(results, results[1:]):
        span = f"{level_tag(before.input_dbm)}_to_{level_tag(after.input_dbm)}"
        for name, slope in zip(LINE_NAMES[2:], im3_slopes(before, after)):
            figure(f"im3_slope_{name}_{span}", slope)
    figure("im3_floor_margin_db", margin)

    inputs = [level.input_dbm for level in results]
    point = compression_point(inputs, falls)
    if point is None:
        print(f"no {COMPRESSION_DB:g} dB compression point up to {inputs[-1]:g} dBm per tone")
    else:
        figure("p1db_input_dbm", point)


def run_conditions(folder, default="tt"):
    """The corner line that signoff writes at the head of the run's deck, such as 'tt, 1.8 V, 27 C'."""
    try:
        with open(os.path.join(folder, "run.sp")) as handle:
            found = re.match(r"\*\s*run at (.+)", handle.readline())
    except OSError:
        found = None
    return found[1].strip() if found else default


def log_tail(path):
    if not path or not os.path.exists(path):
        return []
    with open(path, errors="replace") as handle:
        return [line.rstrip() for line in handle.readlines()[-LOG_LINES:]]


def heading(text, mark):
    return [text, mark * len(text), ""]


def paragraph(text):
    return textwrap.wrap(text, 88) + [""]


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def result_lines(results, margin):
    falls = compression(results)
    inputs = [level.input_dbm for level in results]
    levels = [
        [f"{level.input_dbm:.0f}", *(f"{power:.2f}" for power in level.output_dbm), f"{level.iip3_dbm:.2f}", f"{round(fall, 2) + 0.0:.2f}"]
        for level, fall in zip(results, falls)
    ]
    slopes = [
        [f"{before.input_dbm:.0f} to {after.input_dbm:.0f}", *(f"{slope:.2f}" for slope in im3_slopes(before, after))]
        for before, after in zip(results, results[1:])
    ]

    point = compression_point(inputs, falls)
    if point is None:
        verdict = (f"The gain of the fundamentals does not fall by {COMPRESSION_DB:g} dB up to {inputs[-1]:.0f} dBm "
                   "per tone, the highest level of this record, so its 1 dB compression point lies above the "
                   f"record's range. The record \"{COMPRESSION_TITLE}\" (make compression-extracted) steps a single "
                   "tone to 0 dBm and gives the input 1 dB compression point.")
    else:
        verdict = (f"The 1 dB compression point is {point:.1f} dBm per tone. There the gain of the more compressed "
                   f"fundamental has fallen 1 dB below its gain at {inputs[0]:.0f} dBm, interpolated linearly "
                   "between the two levels around it.")

    return [
        *heading("Levels", "-"),
        *paragraph("Every line is given in dBm into the 2 kohm mixer load. IIP3 is computed from each level "
                   "alone, as the lower of the two sidebands' intercepts. The gain fall is that of the more "
                   f"compressed fundamental below its gain at {inputs[0]:.0f} dBm, so a negative fall is a "
                   "rise in gain."),
        *table(["Level per tone (dBm)", "1.0 GHz (dBm)", "1.1 GHz (dBm)", "IM3 at 0.9 GHz (dBm)",
                "IM3 at 1.2 GHz (dBm)", "IIP3 (dBm)", "Gain fall (dB)"], levels),
        *heading("Compression", "-"),
        *paragraph(verdict),
        *heading("IM3 slope", "-"),
        *paragraph("The slope is the rise of an IM3 line per dB of input between adjacent levels, 3 where the "
                   "cubic law holds. Finding R1 of the design review expects the law to end near -24 dBm per "
                   "tone, where the follower cuts off on the envelope peaks. At "
                   f"{inputs[0]:.0f} dBm the IM3 lines stand {margin:.1f} dB above the record's floor."),
        *table(["Levels (dBm per tone)", "IM3 at 0.9 GHz (dB/dB)", "IM3 at 1.2 GHz (dB/dB)"], slopes),
    ]


def failure_lines(failure, log, mark="-"):
    lines = [*heading("Failure", mark), *paragraph(f"The run failed: {failure}. No figures are given.")]
    tail = log_tail(log)
    if tail:
        lines += [f"The last lines of {log}:", "", "::", "", *(f"   {line}" for line in tail), ""]
    return lines


def write_page(output, maker, title, introduction, body):
    """A record's page: the comment naming what made it, its title, introduction and body."""
    lines = [f".. made by {maker}", "", *heading(title, "="), *paragraph(introduction), *body]
    with open(output, "w") as handle:
        handle.write("\n".join(lines).rstrip() + "\n")


def page(output, folder, failure=None, log=None):
    """Write the reference page of one run, its tables when it ran and its failure when it did not."""
    body, conditions = [], "tt"
    if not failure:
        conditions = run_conditions(folder)
        try:
            body = result_lines(*sweep(folder))
        except MeasurementError as error:
            failure = f"the measurement failed ({error})"
    if failure:
        body = failure_lines(failure, log)

    write_page(output, f"make twotone-extracted (python3 -m krenca.sweep page) from {folder}",
               "Two-tone sweep of the extracted core",
               "The figures come from the extracted core, as the project's own extraction "
               "(build/extracted_own/krenca_core.spice from make extract), with the bias network's "
               f"schematic, at {conditions}. Two tones at 1.0 and 1.1 GHz of equal available power "
               "drive the pad from the 50 ohm source at six levels from -45 to -20 dBm per tone "
               "(records/twotone_sweep.sp). Every line is fitted over 5 to 25 ns of the transient.", body)


def page_command(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m krenca.sweep page")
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
