import os
import shutil
import subprocess
import sys

import numpy as np
import pytest
from PIL import Image

from conftest import CASES
from krenca import datasheet, sweep, transient
from krenca.data import MeasurementError

ROOT = os.path.dirname(os.path.dirname(CASES))
CONFIG = "tests/cases/datasheet.toml"
RUNS = os.path.join(CASES, "datasheet_runs")
CORNERS = ("tt", "ss_hot")
PLOTS = ("krenca_gain.png", "krenca_s11.png", "krenca_nf.png", "krenca_stability.png", "krenca_startup.png",
         "krenca_twotone.png")


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def copy_runs(tmp_path):
    folder = tmp_path / "runs"
    shutil.copytree(RUNS, folder)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def table_rows(path):
    rows, cells = [], None
    for line in path.read_text().splitlines():
        if line.startswith("   * - "):
            cells = [line[7:]]
            rows.append(cells)
        elif line.startswith("     -"):
            cells.append(line[7:])
    header, *body = rows
    return {row[0].split()[0]: dict(zip(header, row)) for row in body}


def run_table(runs, tmp_path):
    output = tmp_path / "rows.rst"
    datasheet.main(["table", str(runs), str(output), "--config", CONFIG])
    return output


# table

def test_table_least_typical_worst(tmp_path):
    output = run_table(RUNS, tmp_path)
    assert output.read_text().startswith(f".. made by python3 -m krenca.datasheet table from {RUNS}")
    rows = table_rows(output)
    assert list(rows) == ["nf", "nf_mismatch", "cancellation_mismatch", "nf_1g_typical", "gain", "s11", "s11_stretch",
                          "k", "mu", "startup", "model_gain", "power_down_current"]

    gain = rows["gain"]
    assert (gain["Limit"], gain["Least"], gain["Typical"], gain["Greatest"]) == ("at least 13 dB", "14.1", "15.4", "15.4")
    assert gain["Worst"] == "14.1 (ss_hot)"
    assert rows["nf"]["Worst"] == "3.7 (ss_hot)"
    assert rows["k"]["Limit"] == "at least 1"
    assert rows["nf_mismatch"]["Typical"] == "3.1 (mean of 3 samples)"
    assert rows["nf_mismatch"]["Worst"] == "3.15 (tt sample 2)"
    assert rows["cancellation_mismatch"]["Typical"] == "-17 (mean), 3 sigma 1"
    assert rows["cancellation_mismatch"]["Row"] == "cancellation_mismatch (stretch)"
    assert rows["nf_1g_typical"]["Status"] == "missed on the schematic (stretch)"
    assert rows["power_down_current"]["Row"] == "power_down_current (own)"


@pytest.mark.parametrize("first, second", [("-18.0", "-16.0"), ("-16.0", "-18.0")])
@pytest.mark.parametrize("printed", ["-18", "-16"])
def test_row_without_limit_is_worst_on_its_worse_side(tmp_path, first, second, printed):
    runs = copy_runs(tmp_path)
    edit(runs / "values.csv", '3 samples",-18.0,dB,schematic\ncancellation_mismatch,"tt, 3sigma of 3 samples",-16.0',
         f'3 samples",{first},dB,schematic\ncancellation_mismatch,"tt, 3sigma of 3 samples",{second}')
    edit(runs / "table.md", "| no limit | -18 |", f"| no limit | {printed} |")
    row = table_rows(run_table(runs, tmp_path))["cancellation_mismatch"]
    assert (row["Least"], row["Greatest"]) == ("-18", "-16")
    assert row["Worst"] == "-16 (tt, 3sigma of 3 samples)"


def test_row_without_limit_needs_a_worse_side(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "WORSE", {})
    with pytest.raises(MeasurementError, match="cancellation_mismatch has no limit and no side of worse"):
        run_table(RUNS, tmp_path)


def test_row_without_limit_must_agree_with_table(tmp_path):
    runs = copy_runs(tmp_path)
    edit(runs / "table.md", "| no limit | -18 |", "| no limit | -17 |")
    with pytest.raises(MeasurementError, match="cancellation_mismatch: table.md gives worst -17"):
        run_table(runs, tmp_path)


def test_row_without_value_is_not_measured(tmp_path):
    model = table_rows(run_table(RUNS, tmp_path))["model_gain"]
    assert model["Limit"] == "at most 0.5 dB"
    assert [model[column] for column in ("Least", "Typical", "Greatest", "Worst")] == ["not measured"] * 4
    assert model["Status"] == "not measured"


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("| ss_hot | 14.1 | 15.4 |", "| ss_hot | 14.2 | 15.4 |", "gain: table.md gives least 14.2"),
        ("| 14.1 | dB | ss_hot |", "| 14.1 | dB | tt |", "gain: table.md gives worst 14.1 at tt"),
        ("| at least 13 |", "| at least 12 |", "gain: table.md gives limit"),
        ("| at most 0.5 |  | dB |  |  |", "| at most 0.5 | 0.3 | dB |  |  |", "model_gain: table.md gives 0.3"),
        ("| Rollett K |", "| Rollett K factor |", "no row described as 'Rollett K'"),
    ],
)
def test_disagreement_with_table_fails(tmp_path, old, new, message):
    runs = copy_runs(tmp_path)
    edit(runs / "table.md", old, new)
    with pytest.raises(MeasurementError, match=message):
        run_table(runs, tmp_path)


def test_disagreement_exits_non_zero(tmp_path):
    runs = copy_runs(tmp_path)
    edit(runs / "values.csv", "gain,ss_hot,14.1", "gain,ss_hot,14.3")
    result = subprocess.run([sys.executable, "-m", "krenca.datasheet", "table", str(runs), str(tmp_path / "rows.rst"),
                             "--config", CONFIG], capture_output=True, text=True)
    assert result.returncode != 0
    assert "error: row gain: table.md gives least 14.1, values.csv 14.3" in result.stderr
    assert not (tmp_path / "rows.rst").exists()


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("gain,ss_hot,14.1,dB,schematic\n", "", "values.csv has no gain at ss_hot"),
        ("nf_mismatch,tt sample 3,3.1,dB,schematic\n", "", "no nf_mismatch at tt sample 3"),
        ("gain,ss_hot,", "gain,ff_hot,", "no gain at ss_hot"),
        ("nf,tt,3.1,", "nf,tt,three,", "values.csv:2: not a number"),
        ("k,tt,1.21,,schematic", "k,tt,1.21,schematic", "values.csv:16: 4 fields"),
    ],
)
def test_missing_corner_or_bad_line_fails(tmp_path, old, new, message):
    runs = copy_runs(tmp_path)
    edit(runs / "values.csv", old, new)
    with pytest.raises(MeasurementError, match=message):
        run_table(runs, tmp_path)


@pytest.mark.parametrize("name", ["values.csv", "table.md"])
def test_missing_file_fails(tmp_path, name):
    runs = copy_runs(tmp_path)
    os.remove(runs / name)
    with pytest.raises(MeasurementError, match=f"{name}: no such file"):
        run_table(runs, tmp_path)


# plots

def synthetic_runs(folder):
    frequency = np.linspace(0.3e9, 1.5e9, 25)
    wide = np.logspace(7, 10, 31)
    time = np.arange(0, 3e-6 + 0.5e-9, 1e-9)
    after = np.clip(time - transient.RELEASE, 0, None)
    for index, corner in enumerate(CORNERS):
        for bench in ("ac", "noise", "stability", "startup"):
            (folder / bench / corner).mkdir(parents=True)
        gain = 15.5 - index - 0.3 * frequency / 1e9
        s11 = -22 + 7 * frequency / 1e9
        np.savetxt(folder / "ac" / corner / "ac.dat", np.column_stack([frequency, gain, s11]))
        np.savetxt(folder / "noise" / corner / "noise.dat", np.column_stack([frequency, np.full(25, 9e-10 + index * 1e-10)]))

        # a matched 6 dB attenuator, K = 2.125 and mu = 4
        half, quarter, zero = np.full(31, 0.5), np.full(31, 0.25), np.zeros(31)
        np.savetxt(folder / "stability" / corner / "forward.dat", np.column_stack([wide, half, zero, quarter, zero]))
        np.savetxt(folder / "stability" / corner / "reverse.dat", np.column_stack([wide, quarter, zero, half, zero]))

        output = np.where(time < transient.RELEASE, 0.0, 0.75 * (1 - np.exp(-after / 100e-9)))
        current = np.where(time < transient.RELEASE, 1e-9, 13e-3 * (1 - np.exp(-after / 150e-9)))
        np.savetxt(folder / "startup" / corner / "startup.dat", np.column_stack([time, output, current]))


def synthetic_twotone(folder, intercept_dbm=0.0):
    folder.mkdir()
    (folder / "run.sp").write_text("* run at tt, 1.8 V, 27 C\n")
    time = np.arange(0, 25e-9, 2.5e-12)
    for level in sweep.LEVELS_DBM:
        amplitude = np.sqrt(8 * 50 * 10 ** (level / 10) / 1000) / 2
        cubic = 4 / (3 * (np.sqrt(8 * 50 * 10 ** (intercept_dbm / 10) / 1000) / 2) ** 2)
        tones = amplitude * (np.sin(2 * np.pi * 1e9 * time) + np.sin(2 * np.pi * 1.1e9 * time))
        np.savetxt(folder / sweep.file_name(level), np.column_stack([time, 5 * (tones - cubic * tones**3) + 0.7]))


def model_levels(path):
    inputs = np.arange(-45.0, -19.0, 5.0)
    path.write_text("input_dbm,fundamental_dbm,im3_dbm,single_dbm\n"
                    + "".join(f"{x},{x - 1},{3 * x - 1},{x - 0.9}\n" for x in inputs))


@pytest.fixture(scope="module")
def synthetic(tmp_path_factory):
    folder = tmp_path_factory.mktemp("synthetic")
    synthetic_runs(folder / "runs")
    synthetic_twotone(folder / "twotone")
    model_levels(folder / "levels.csv")
    return folder


def run_plots(synthetic, output, *extra):
    datasheet.main(["plots", str(synthetic / "runs"), str(output), "--twotone", str(synthetic / "twotone"),
                    "--config", CONFIG, *extra])


@pytest.mark.parametrize("with_model", [True, False])
def test_plots_written(synthetic, tmp_path, with_model):
    extra = ["--model-levels", str(synthetic / "levels.csv")] if with_model else []
    run_plots(synthetic, tmp_path / "plots", *extra)
    for name in PLOTS:
        image = Image.open(tmp_path / "plots" / name)
        assert image.size == (datasheet.WIDTH, datasheet.HEIGHT)
        assert image.text["Software"].startswith(f"python3 -m krenca.datasheet plots {synthetic / 'runs'}")
        assert str(synthetic) in image.text["Source"]
    twotone = Image.open(tmp_path / "plots" / "krenca_twotone.png").text
    assert ("levels.csv" in twotone["Source"]) == with_model
    assert twotone["Title"].endswith("extracted record and model" if with_model else "extracted record alone")
    assert ("lines: model" in twotone["Description"]) == with_model
    assert Image.open(tmp_path / "plots" / "krenca_gain.png").text["Description"].startswith("extracted core, bias schematic")


def test_plots_missing_corner_fails(synthetic, tmp_path):
    shutil.copytree(synthetic, tmp_path / "copy")
    shutil.rmtree(tmp_path / "copy" / "runs" / "stability" / "ss_hot")
    with pytest.raises(MeasurementError, match="no run folder for corner ss_hot"):
        run_plots(tmp_path / "copy", tmp_path / "plots")


def test_plots_garbled_record_fails(synthetic, tmp_path):
    shutil.copytree(synthetic, tmp_path / "copy")
    with open(tmp_path / "copy" / "runs" / "noise" / "tt" / "noise.dat", "a") as handle:
        handle.write("1.6e9 nan?\n")
    with pytest.raises(MeasurementError, match="not a number"):
        run_plots(tmp_path / "copy", tmp_path / "plots")


@pytest.mark.parametrize(
    "text, message",
    [
        ("input_dbm,fundamental_dbm,im3_dbm\n-45,-46,-136\n", "header is not"),
        ("input_dbm,fundamental_dbm,im3_dbm,single_dbm\n-45,-46,-136\n", "3 fields"),
        ("input_dbm,fundamental_dbm,im3_dbm,single_dbm\n-45,-46,x,-46\n", "not a number"),
        ("input_dbm,fundamental_dbm,im3_dbm,single_dbm\n", "no data"),
    ],
)
def test_bad_model_levels_fail(synthetic, tmp_path, text, message):
    (tmp_path / "levels.csv").write_text(text)
    with pytest.raises(MeasurementError, match=message):
        run_plots(synthetic, tmp_path / "plots", "--model-levels", str(tmp_path / "levels.csv"))


def test_missing_twotone_level_fails(synthetic, tmp_path):
    shutil.copytree(synthetic, tmp_path / "copy")
    os.remove(tmp_path / "copy" / "twotone" / "twotone_30.dat")
    with pytest.raises(MeasurementError, match="twotone_30.dat: no such file"):
        run_plots(tmp_path / "copy", tmp_path / "plots")
