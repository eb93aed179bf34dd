import argparse
import os
import sys
from dataclasses import dataclass

import numpy as np

from krenca.data import MeasurementError, figure, main_wrapper, read_table, run_folder
from krenca.spectrum import tone_amplitudes
from krenca.sweep import (COMPRESSION_DB, COMPRESSION_TITLE, compression_point, failure_lines, heading, level_tag,
                          load_dbm, paragraph, run_conditions, table, write_page)

TONE = 1e9
HARMONICS = (TONE, 2 * TONE, 3 * TONE)
LEVELS_DBM = tuple(float(level) for level in range(-30, 1, 2))
# the deck's schedule: first level and hold of each part
HOLDS = ((-30.0, 150e-9), (-10.0, 300e-9), (-4.0, 450e-9))
DWELLS = tuple([hold for start, hold in HOLDS if start <= level][-1] for level in LEVELS_DBM)
WINDOW = 20e-9
SEPARATION = 100e-9
SETTLE_DB = 0.02
EXPANSION_FLOOR_DB = 0.005
LEVEL_DB = 0.05
SOURCE_OHMS = 50.0
RECORD = "compression.dat"


def available_dbm(amplitude):
    """Available power of a source of peak EMF A into a matched load, A^2 / (8 Rs), in dBm."""
    return 10 * np.log10(np.square(amplitude) / (8 * SOURCE_OHMS) / 1e-3)


def windows(index, dwells=DWELLS):
    """The early and the late window of a level's step, both ending before the next step starts."""
    end = sum(dwells[:index + 1])
    late = (end - WINDOW, end)
    early = (late[0] - SEPARATION, late[1] - SEPARATION)
    return early, late


@dataclass
class Level:
    input_dbm: float
    output_dbm: float
    gain_db: float
    early_gain_db: float
    pad_gain_db: float

    @property
    def settling_db(self):
        return self.gain_db - self.early_gain_db


def fundamentals(time, traces, window):
    return [tone_amplitudes(time, trace, HARMONICS, window)[0] for trace in traces]


def measure(time, source, pad, output, index, level_dbm):
    early, late = windows(index)
    if time[-1] < late[1] - 1e-15:
        raise MeasurementError(f"record ends at {time[-1] * 1e9:.1f} ns, before the {level_dbm:g} dBm step does")
    early_source, early_output = fundamentals(time, (source, output), early)
    late_source, late_pad, late_output = fundamentals(time, (source, pad, output), late)
    if min(early_source, early_output, late_source, late_pad, late_output) <= 0:
        raise MeasurementError(f"the tone at {level_dbm:g} dBm has zero amplitude")

    # the record is interpolated onto a 25 ps grid from ngspice's own steps, which reads a sine up
    # to 0.3 % low, so the source is taken as measured and held to its step's level only loosely
    input_dbm = available_dbm(late_source)
    if abs(input_dbm - level_dbm) > LEVEL_DB:
        raise MeasurementError(f"the source reads {input_dbm:.3f} dBm in the step of {level_dbm:g} dBm")
    gain = load_dbm(late_output) - input_dbm
    early_gain = load_dbm(early_output) - available_dbm(early_source)
    return Level(level_dbm, float(load_dbm(late_output)), float(gain), float(early_gain),
                 float(20 * np.log10(late_output / late_pad)))


def measure_record(folder, levels_dbm=LEVELS_DBM):
    """Every level of the stepped record, in the order of the steps."""
    table_ = read_table(os.path.join(folder, RECORD), 4)
    time, source, pad, output = table_.T
    return [measure(time, source, pad, output, index, level) for index, level in enumerate(levels_dbm)]


def changes(levels):
    """Gain of each level less the gain at the lowest level, so a positive change is expansion."""
    return np.array([level.gain_db - levels[0].gain_db for level in levels])


def largest_expansion(levels):
    """The largest gain change and its level, or None where the gain never rises above the first level's."""
    rise = changes(levels)
    index = int(np.argmax(rise))
    if rise[index] < EXPANSION_FLOOR_DB:
        return None
    return float(rise[index]), levels[index].input_dbm


def input_p1db(levels):
    return compression_point([level.input_dbm for level in levels], -changes(levels))


def unsettled(levels, tolerance=SETTLE_DB):
    return [level for level in levels if abs(level.settling_db) > tolerance]


def check_settled(levels):
    late = unsettled(levels)
    if late:
        moves = ", ".join(f"{level.settling_db:+.3f} dB at {level.input_dbm:g} dBm" for level in late)
        raise MeasurementError(f"unsettled: the gain moved {moves} over the last {SEPARATION * 1e9:.0f} ns, "
                               f"more than {SETTLE_DB:g} dB")


def main():
    levels = measure_record(run_folder())
    for level, change in zip(levels, changes(levels)):
        tag = level_tag(level.input_dbm)
        figure(f"output_at_{tag}_dbm", level.output_dbm)
        figure(f"gain_at_{tag}_db", level.gain_db)
        figure(f"gain_change_at_{tag}_db", change)
        figure(f"pad_gain_at_{tag}_db", level.pad_gain_db)
        figure(f"settling_at_{tag}_db", level.settling_db)
    check_settled(levels)

    expansion = largest_expansion(levels)
    if expansion is None:
        print(f"no gain expansion above {levels[0].input_dbm:g} dBm")
    else:
        figure("expansion_max_db", expansion[0])
        figure("expansion_at_dbm", expansion[1])
    point = input_p1db(levels)
    if point is None:
        print(f"no {COMPRESSION_DB:g} dB compression point up to {levels[-1].input_dbm:g} dBm")
    else:
        figure("p1db_input_dbm", point)


# the page

@dataclass
class Run:
    corner: str
    folder: str
    log: str
    status: str


def run_failure(run, failure):
    """The failure of a run before its measurement: the target's own, or signoff sim's exit status ('-' for none)."""
    status = run.status.strip()
    if failure:
        return failure
    if status in ("", "-"):
        return "signoff sim left no exit status"
    if status != "0":
        return f"signoff sim exited with status {status}"
    return ""


def expansion_text(expansion):
    if expansion is None:
        return "none"
    return f"{expansion[0]:+.2f} dB at {expansion[1]:.0f} dBm"


def point_text(point, levels):
    if point is None:
        return f"none up to {levels[-1].input_dbm:.0f} dBm"
    return f"{point:.1f}"


def level_rows(levels):
    return [[f"{level.input_dbm:.0f}", f"{level.output_dbm:.2f}", f"{level.gain_db:.2f}", f"{round(change, 2) + 0.0:+.2f}",
             f"{level.pad_gain_db:.2f}", f"{round(level.settling_db, 3) + 0.0:+.3f}"]
            for level, change in zip(levels, changes(levels))]


def verdict(levels):
    expansion = largest_expansion(levels)
    point = input_p1db(levels)
    if expansion is None:
        text = f"The gain does not rise above its value at {levels[0].input_dbm:.0f} dBm."
    else:
        text = f"The gain expands by up to {expansion[0]:.2f} dB, at {expansion[1]:.0f} dBm."
    if point is None:
        text += (f" It does not fall by {COMPRESSION_DB:g} dB up to {levels[-1].input_dbm:.0f} dBm, so this record "
                 "has no input 1 dB compression point.")
    else:
        text += f" The input 1 dB compression point is {point:.1f} dBm."
    return text


def run_lines(run, conditions, levels, failure):
    lines = [*heading(f"Levels at {run.corner}", "-"),
             *paragraph(f"Run at {conditions}, in {run.folder} (log {run.log}).")]
    if failure:
        return lines + failure_lines(failure, run.log, "~")
    return lines + [*paragraph(verdict(levels)),
                    *table(["Input (dBm)", "Output (dBm)", "Gain (dB)", "Gain change (dB)", "Pad to rfout (dB)",
                            "Settling (dB)"], level_rows(levels))]


def page(output, runs, failure=""):
    """Write the record's page, a section for each run; True when every run was measured."""
    summary, sections, measured = [], [], True
    for run in runs:
        conditions = run_conditions(run.folder, run.corner)
        levels, failed = None, run_failure(run, failure)
        if not failed:
            try:
                levels = measure_record(run.folder)
                check_settled(levels)
            except MeasurementError as error:
                failed = f"the measurement failed ({error})"
        if failed:
            measured = False
            summary.append([run.corner, "failed", "failed", "failed"])
        else:
            summary.append([run.corner, f"{levels[0].gain_db:.2f}", expansion_text(largest_expansion(levels)),
                            point_text(input_p1db(levels), levels)])
        sections += run_lines(run, conditions, levels, failed)

    first, last = LEVELS_DBM[0], LEVELS_DBM[-1]
    body = [
        *heading("Compression", "-"),
        *paragraph("The gain is the tone's power at 1 GHz into the 2 kohm mixer load less the available power of "
                   "the source, so it is the transducer gain, and the gain change is taken from its value at "
                   f"{first:.0f} dBm. The input 1 dB compression point is the input level at which the gain has "
                   f"fallen {COMPRESSION_DB:g} dB below that value, linear between levels. The voltage gain from "
                   "the pad to rfout, as the gain row gives it, is listed beside it."),
        *table(["Corner", f"Gain at {first:.0f} dBm (dB)", "Largest expansion", "Input P1dB (dBm)"], summary),
        *heading("Settling", "-"),
        *paragraph(f"Each level is fitted over the last {WINDOW * 1e9:.0f} ns of its step, and again over "
                   f"{WINDOW * 1e9:.0f} ns ending {SEPARATION * 1e9:.0f} ns earlier, each time with a quadratic "
                   "drift and the second and third harmonics. The settling column is the late gain less the early "
                   "one. Under a large tone rfout's dc level climbs and the gain follows it for some hundreds of "
                   f"ns, so a level whose gain moved by more than {SETTLE_DB:g} dB between the two fits is "
                   "unsettled, and an unsettled level fails the run."),
        *sections,
    ]
    corners = " and ".join(run.corner for run in runs)
    write_page(output, "make compression-extracted (python3 -m krenca.compression page) from "
               + ", ".join(run.folder for run in runs), COMPRESSION_TITLE,
               "The figures come from the extracted core, as the project's own extraction "
               "(build/extracted_own/krenca_core.spice from make extract), with the bias network's schematic, "
               f"at {corners}. One tone at 1 GHz drives the pad from the 50 ohm source through the 1 nF board "
               "block and the 150 fF pad, and krenca_lna drives the mixer load of 150 fF in parallel with "
               f"2 kohm (records/compression.sp). One transient steps the available power from {first:.0f} to "
               f"{last:.0f} dBm in 2 dB steps, so every level starts from the state that the level below it "
               "left. Each level is held for " + ", ".join(f"{hold * 1e9:.0f} ns from {start:.0f} dBm" for start, hold in HOLDS[:-1])
               + f" and {HOLDS[-1][1] * 1e9:.0f} ns from {HOLDS[-1][0]:.0f} dBm.", body)
    return measured


def page_command(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m krenca.compression page")
    parser.add_argument("output")
    parser.add_argument("--run", nargs=4, action="append", required=True, metavar=("CORNER", "FOLDER", "LOG", "STATUS"),
                        help="a run's corner, run folder, log and the exit status of its signoff sim")
    parser.add_argument("--failure", default="")
    options = parser.parse_args(arguments)
    return 0 if page(options.output, [Run(*run) for run in options.run], options.failure) else 1


if __name__ == "__main__":
    if sys.argv[1:2] == ["page"]:
        sys.exit(page_command(sys.argv[2:]))
    main_wrapper(main)
