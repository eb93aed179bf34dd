import math
import os
import re
import subprocess

import numpy as np

from krenca.data import MeasurementError, figure, main_wrapper, read_table, run_folder
from krenca.noise import noise_figure_db, value_at
from krenca.spectrum import tone_phasors
from krenca.twotone import LOWER_TONE, UPPER_TONE, WINDOW, floor_amplitude, products

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches", "model")
LNA = os.path.join(ROOT, "spice", "krenca_lna.spice")
MODEL_SOURCES = ("model/krenca.sv", "model/krenca_tone.sv")

SOURCE_OHMS = 50.0
REFERENCE_HZ = 1e9
TONE_DBM = -35.0
HALF_POWER_DB = 10 * math.log10(2)
PARAMETERS = ("gain_db", "pole_hz", "noise_nv", "cubic_per_v2")

# "gmin stepping failed" is left out because ngspice goes on to source stepping by itself.
# A vector that a control line names and the run lacks is only a warning in ngspice.
LOG_FAILURE = re.compile(
    r"\berror\b|\bmeas(ure)?\b.*\bfailed|timestep too small|aborted|is not available", re.IGNORECASE)

# vvp can report a runtime error and still exit with status 0
VVP_FAILURE = re.compile(r"^\s*(VVP ERROR|ERROR|FATAL|error)\b.*$", re.MULTILINE)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set")
    return value


# decks and runs

def deck(template, includes, parameters=None):
    """A deck from benches/model/: its title, the includes and parameters, then its body."""
    with open(os.path.join(BENCHES, template)) as handle:
        title, *body = handle.read().splitlines()
    lines = [title, *(f".include {path}" for path in includes)]
    if parameters:
        lines.append(".param " + " ".join(f"{name}={value:.12g}" for name, value in parameters.items()))
    return "\n".join(lines + body) + "\n"


def check_log(path):
    if not os.path.exists(path):
        raise MeasurementError(f"{path}: no such file")
    with open(path, errors="replace") as handle:
        for number, line in enumerate(handle, 1):
            if LOG_FAILURE.search(line):
                raise MeasurementError(f"{path}:{number}: {line.strip()}")


def log_values(path, names):
    """Values that the log prints as 'name = number' (print and meas), each of them required."""
    found = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            match = re.match(r"\s*(\S+)\s*=\s*(\S+)\s*$", line)
            if match:
                found[match[1]] = match[2]
    values = {}
    for name in names:
        if name not in found:
            raise MeasurementError(f"{path}: no value of {name}")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise MeasurementError(f"{path}: {name} is not a number: {found[name]}") from None
        if not math.isfinite(values[name]):
            raise MeasurementError(f"{path}: {name} is not finite")
    return values


def run_tool(command, log, cwd=None):
    """Run a command with its output in a file, and return that output."""
    try:
        with open(log, "w") as handle:
            status = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT).returncode
    except OSError as error:
        raise MeasurementError(f"{command[0]}: {error}") from None
    with open(log, errors="replace") as handle:
        output = handle.read()
    if status != 0:
        raise MeasurementError(f"{command[0]} exited with status {status} (see {log})")
    return output


def simulate(folder, name, text):
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(text)
    log = os.path.join(folder, f"{name}.log")
    command = ["ngspice", "-b", f"{name}.sp", "-o", f"{name}.log"]
    try:
        run_tool(command, os.path.join(folder, f"{name}.console"), folder)
    except MeasurementError:
        # the log names the cause better than the exit status
        check_log(log)
        raise
    check_log(log)
    return log


# small-signal sweep

def plateau_and_pole(frequency, response):
    """Plateau gain in dB and the frequency above it where |H| is 3.01 dB lower.

    The plateau is the sweep's largest |H|. The follower's high-pass through CC and RB
    lies below the sweep's start, and the core has no peaking above the plateau.
    """
    gain = 20 * np.log10(np.abs(response))
    peak = int(np.argmax(gain))
    target = gain[peak] - HALF_POWER_DB
    below = np.nonzero(gain[peak:] <= target)[0]
    if below.size == 0:
        raise MeasurementError("the sweep ends before the gain falls 3.01 dB below its plateau")
    index = peak + int(below[0])
    span = np.log10(frequency[index - 1:index + 1])
    share = (gain[index - 1] - target) / (gain[index - 1] - gain[index])
    return gain[peak], 10 ** (span[0] + share * (span[1] - span[0]))


def pole_gain_db(gain_db, pole_hz, frequency):
    return gain_db - 10 * np.log10(1 + (frequency / pole_hz) ** 2)


# noise

def pad_noise_nv(output_noise, output, pad):
    """Output noise density referred to the pad through |v(rfout)/v(pad)|, in nV/sqrt(Hz)."""
    gain = np.abs(np.asarray(output) / np.asarray(pad))
    if np.any(gain == 0):
        raise MeasurementError("zero gain from the pad")
    return 1e9 * np.asarray(output_noise) / gain


def noise_figure_from_pad_db(noise_nv, ratio, source_ohms=SOURCE_OHMS):
    """Noise figure of a pad-referred density, with ratio = |v(pad)/v(source)| to reach the source."""
    return noise_figure_db(1e-9 * noise_nv / ratio, source_ohms)


# third-order term

def cubic_term(pad, output):
    """Signed c3 = a3/a1 in 1/V^2 of pad voltage from the worse IM3 side, and each side's phase cosine.

    pad holds the phasors at f1 and f2, output those at f1, f2, 2f1-f2 and 2f2-f1. For a
    memoryless a1 x + a3 x^3 the IM3 line lies at the phase 2 phase(F1) - phase(F2) when
    a3/a1 > 0 and opposite to it when a3/a1 < 0.
    """
    product = abs(pad[0]) * abs(pad[1])
    if product == 0:
        raise MeasurementError("no tone at the pad")
    sides = []
    for fundamental, other, intermod in ((output[0], output[1], output[2]), (output[1], output[0], output[3])):
        if fundamental == 0:
            raise MeasurementError("no fundamental at the output")
        size = 4 / 3 * abs(intermod) / abs(fundamental) / product
        cosine = math.cos(np.angle(intermod) - 2 * np.angle(fundamental) + np.angle(other))
        sides.append((size, cosine))
    size, cosine = max(sides)
    return math.copysign(size, cosine), [side[1] for side in sides]


def source_amplitude(level_dbm, source_ohms=SOURCE_OHMS):
    """Source amplitude of a tone of available power level_dbm, sqrt(8 Rs P)."""
    return math.sqrt(8 * source_ohms * 10 ** (level_dbm / 10) / 1000)


def intercept_dbm(cubic, ratio, source_ohms=SOURCE_OHMS):
    """Available power at the input intercept of a1 x + a3 x^3, with c3 = a3/a1 at the pad."""
    if cubic == 0:
        raise MeasurementError("no third-order term")
    pad = math.sqrt(4 / (3 * abs(cubic)))
    source = pad / ratio
    return 10 * math.log10(source**2 / (8 * source_ohms) / 1e-3)


# parameter files

def write_parameters(path, values, comments):
    lines = [f"# {comment}" for comment in comments]
    lines += [f"{name} {value:.9g}" for name, value in values.items()]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_parameters(path):
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split("#", 1)[0].split()
            if not fields:
                continue
            try:
                name, value = fields
                values[name] = float(value)
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a name and a number: {line.strip()}") from None
    return values


# model in icarus

def model_commands(top, image, sources, **strings):
    """Compile and run commands of an Icarus bench of the model, each string parameter a path given with -P."""
    defines = [f'-P{top}.{name}="{os.path.abspath(path)}"' for name, path in strings.items()]
    compile_command = ["iverilog", "-g2012", "-I", os.path.join(ROOT, "model"), "-o", image, *defines, *sources]
    return compile_command, ["vvp", "-n", image]


def run_model(top, image, folder, sources, **strings):
    """Compile and run an Icarus bench of the model in folder, and return what it printed."""
    compile_command, run_command = model_commands(top, os.path.join(folder, image), sources, **strings)
    run_tool(compile_command, os.path.join(folder, "iverilog.log"), ROOT)
    log = os.path.join(folder, "vvp.log")
    output = run_tool(run_command, log, ROOT)
    failure = VVP_FAILURE.search(output)
    if failure:
        raise MeasurementError(f"{log}: {failure[0].strip()}")
    return output


def printed_value(output, name):
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", output, re.MULTILINE)
    if not found:
        raise MeasurementError(f"no line '{name} = number' in the output")
    try:
        value = float(found[-1])
    except ValueError:
        raise MeasurementError(f"{name} is not a number: {found[-1]}") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    return value


def model_gain(parameters, folder, sources=MODEL_SOURCES):
    """The model's gain at 1 GHz, from the tone bench in Icarus reading the parameter file."""
    output = run_model("krenca_tone", "tone.vvp", folder, sources, PARAMS=parameters)
    return printed_value(output, "model_gain_1g_db")


def main(sources=MODEL_SOURCES):
    folder = run_folder()
    corner = environment("SIGNOFF_CORNER")
    conditions = f"{corner} ({os.environ.get('SIGNOFF_VDD', '?')} V, {os.environ.get('SIGNOFF_TEMP', '?')} C)"
    includes = [environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), LNA]

    # whole circuit
    log = simulate(folder, "whole", deck("whole.sp", includes))
    whole = log_values(log, ("vbp_v", "vbsf_v", "rfout_v", "gain_1g_db"))
    bias = {"vbp_op": whole["vbp_v"], "vbsf_op": whole["vbsf_v"]}

    # core block bench, small signal
    log = simulate(folder, "core_ac", deck("core_ac.sp", includes, bias))
    core_rfout = log_values(log, ["rfout_v"])["rfout_v"]
    sweep = read_table(os.path.join(folder, "core_ac.dat"), 5)
    response = (sweep[:, 1] + 1j * sweep[:, 2]) / (sweep[:, 3] + 1j * sweep[:, 4])
    gain_db, pole_hz = plateau_and_pole(sweep[:, 0], response)

    noise = read_table(os.path.join(folder, "core_noise.dat"), 2)
    band = read_table(os.path.join(folder, "core_noise_ac.dat"), 7)
    if noise.shape[0] != band.shape[0] or np.any(np.abs(noise[:, 0] / band[:, 0] - 1) > 1e-9):
        raise MeasurementError("noise and ac sweeps differ in frequency")
    output = band[:, 1] + 1j * band[:, 2]
    pad = band[:, 3] + 1j * band[:, 4]
    source = band[:, 5] + 1j * band[:, 6]
    densities = pad_noise_nv(noise[:, 1], output, pad)
    noise_nv = value_at(band[:, 0], densities, REFERENCE_HZ)
    ratio = abs(value_at(band[:, 0], pad / source, REFERENCE_HZ))
    core_gain = 20 * np.log10(abs(value_at(band[:, 0], output / pad, REFERENCE_HZ)))

    # core block bench, two tones
    tone = {**bias, "tone_v": source_amplitude(TONE_DBM)}
    simulate(folder, "core_twotone", deck("core_twotone.sp", includes, tone))
    record = read_table(os.path.join(folder, "core_twotone.dat"), 3)
    time = record[:, 0]
    pad_tones = tone_phasors(time, record[:, 1], (LOWER_TONE, UPPER_TONE), WINDOW)
    output_tones = tone_phasors(time, record[:, 2], products(LOWER_TONE, UPPER_TONE), WINDOW)
    cubic, cosines = cubic_term(pad_tones, output_tones)
    floor = floor_amplitude(time, record[:, 2])
    margin = 20 * np.log10(np.abs(output_tones[2:]).min() / floor) if floor > 0 else math.inf

    # parameter files
    parameters = os.path.join(folder, "krenca.params")
    write_parameters(parameters, dict(zip(PARAMETERS, (gain_db, pole_hz, noise_nv, cubic))), [
        f"written by python3 -m krenca.model at corner {conditions}",
        "gain from the pad to rfout in dB and its pole in Hz, noise density at 1 GHz referred to the pad",
        "in nV/sqrt(Hz), and c3 = a3/a1 of the pad voltage in 1/V^2 (negative compresses)",
    ])
    write_parameters(os.path.join(folder, "bench.params"), {
        "ratio": ratio,
        "gain_1g_db": whole["gain_1g_db"],
        "vbp_v": whole["vbp_v"],
        "vbsf_v": whole["vbsf_v"],
        "rfout_v": whole["rfout_v"],
        "core_rfout_v": core_rfout,
        "core_gain_1g_db": core_gain,
        "pole_gain_1g_db": pole_gain_db(gain_db, pole_hz, REFERENCE_HZ),
        "noise_band_max_nv": densities.max(),
        "cosine_0p9g": cosines[0],
        "cosine_1p2g": cosines[1],
        "im3_floor_margin_db": margin,
    }, [
        f"written by python3 -m krenca.model at corner {conditions}, not read by the model",
        "ratio = |v(pad)/v(source)| at 1 GHz, gain_1g_db and the voltages from the whole circuit",
    ])

    # model in icarus
    model_1g = model_gain(parameters, folder, sources)

    figure("gain_error_db", abs(model_1g - whole["gain_1g_db"]))
    figure("model_gain_1g_db", model_1g)
    figure("transistor_gain_1g_db", whole["gain_1g_db"])
    figure("model_gain_db", gain_db)
    figure("model_pole_ghz", pole_hz / 1e9)
    figure("model_noise_nv", noise_nv)
    figure("model_nf_db", noise_figure_from_pad_db(noise_nv, ratio))
    figure("model_iip3_dbm", intercept_dbm(cubic, ratio))
    figure("vbp_v", whole["vbp_v"])
    figure("vbsf_v", whole["vbsf_v"])


if __name__ == "__main__":
    main_wrapper(main)
