"""Datasheet generator tests"""

import os
import re
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "doc"))
import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
DATASHEET_CASES = os.path.join(CASES, "datasheet")
CORNERS = ["tt", "ss_hot"]
SETTLE_TAU = 2e-9


def entries(*pairs):
    return [(where, value, "schematic") for where, value in pairs]


def settle_record(path, tau=SETTLE_TAU, step=0.5):
    """Clock at 20 MHz with two holds four times as long; each hold settles on one pole of tau."""
    phases = [(25, 1, step), (25, 0, step), (25, 1, step), (100, 0, step), (25, 1, -step), (25, 0, -step),
              (25, 1, -step), (100, 0, -step), (25, 1, -step), (25, 0, -step), (25, 1, -step)]
    rows, start, level, output = [], 0.0, 1.8, 0.0
    for length, clock, sample in phases:
        time = start + np.arange(0, length * 1e-9, 0.05e-9)

        # 100 ps edge from the last level
        ramp = np.clip((time - start) / 0.1e-9, 0, 1)
        clk = level + (1.8 * clock - level) * ramp
        if clock:
            held = np.full(time.size, output)
        else:
            held = sample * (1 - np.exp(-np.clip(time - start - 0.05e-9, 0, None) / tau))
            output = held[-1]
        for values in zip(time, clk, 0.9 + held / 2, 0.9 - held / 2):
            rows.append(values + (0.9 + sample / 2, 0.9 - sample / 2))
        start, level = start + length * 1e-9, 1.8 * clock
    with open(path, "w") as handle:
        handle.write("time clk outp outn inp inn\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def held_record(path, spur=1e-5):
    index = np.arange(64)
    held = 0.45 * np.sin(2 * np.pi * 29 * index / 64) + spur * np.sin(2 * np.pi * 87 * index / 64)
    np.savetxt(path, held)


def noise_record(path, output_noise):
    with open(path, "w") as handle:
        handle.write(f"onoise_total {output_noise}\nbeta 0.78\ncs_p 1e-12\ncs_n 1e-12\ntemperature_c 85\n")


@pytest.fixture
def tree(tmp_path):
    """A sign-off run of two corners built from the test inputs."""
    cases = DATASHEET_CASES
    shutil.copytree(os.path.join(cases, "signoff"), tmp_path / "signoff")
    run = tmp_path / "build" / "signoff"
    spec = run / "hastyhold" / "spec"
    core = run / "hh_core" / "spec"
    spec.mkdir(parents=True)
    core.mkdir(parents=True)
    shutil.copy(os.path.join(cases, "commit.txt"), run / "commit.txt")
    shutil.copy(os.path.join(cases, "hastyhold_values.csv"), spec / "values.csv")
    shutil.copy(os.path.join(cases, "hastyhold_report.json"), run / "hastyhold" / "report.json")
    shutil.copy(os.path.join(cases, "hh_core_values.csv"), core / "values.csv")
    shutil.copy(os.path.join(cases, "hh_core_report.json"), run / "hh_core" / "report.json")
    sizing = tmp_path / "build" / "dsr"
    sizing.mkdir()
    shutil.copy(os.path.join(cases, "summary.txt"), sizing / "summary.txt")
    shutil.copy(os.path.join(cases, "sizing.csv"), sizing / "sizing.csv")

    # run folders of each bench
    for bench in ("settle", "sfdr", "ota", "loop", "func"):
        for corner in CORNERS:
            (spec / bench / corner).mkdir(parents=True)
            (spec / bench / corner / "cells.spice").write_text(datasheet.EXTRACTED_MARK + "\n")
    for corner in CORNERS:
        settle_record(spec / "settle" / corner / "settle.txt")
        folder = spec / "noise" / f"{corner}_temp_85"
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(datasheet.EXTRACTED_MARK + "\n")
        noise_record(folder / "noise.txt", 1.2e-4 if corner == "tt" else 1.5e-4)
        model = spec / "model" / corner
        model.mkdir(parents=True)
        for name in ("model.json", "spectrum4k.txt", "spectrum64.txt", "sndr_amplitude.txt"):
            shutil.copy(os.path.join(cases, name), model / name)
    held_record(spec / "sfdr" / "ss_hot" / "held.txt")
    for corner, names in (("ss_hot", ["dm"]), ("tt", ["cm_first", "cm_out"])):
        for name in names:
            for side in ("v", "i"):
                shutil.copy(os.path.join(CASES, f"loop_margin_76_{side}.txt"),
                            spec / "loop" / corner / f"loop_{name}_{side}.txt")
    return tmp_path


def run(tree):
    print(f"datasheet test: generating in {tree}")
    return datasheet.main([
        "--build", str(tree / "build"),
        "--configuration", str(tree / "signoff" / "hastyhold.toml"),
        "--core-configuration", str(tree / "signoff" / "hh_core.toml"),
        "--pending", str(tree / "signoff" / "pending"),
        "--sizing", str(tree / "build" / "dsr"),
        "--seeds", os.path.join(ROOT, "dsr", "seeds.toml"),
        "--layout", os.path.join(ROOT, "doc", "hh_core_layout.png"),
        "--out", str(tree / "doc" / "datasheet.md"),
    ])


def page_row(text, name):
    lines = [line for line in text.splitlines() if line.startswith(f"| {name} |") or
             line.startswith(f"| {name} (")]
    assert lines, f"no row {name}"
    return [cell.strip() for cell in lines[0].strip("|").split("|")]


# worst corner and margin

def test_worst_of_max_row_in_both_orders():
    row = {"name": "settle", "max": 0.49}
    for pairs in ((("tt", 0.10), ("ss_hot", 0.30)), (("ss_hot", 0.30), ("tt", 0.10))):
        where, value, margin = datasheet.pick_worst(row, entries(*pairs))
        assert (where, value) == ("ss_hot", 0.30)
        assert margin == pytest.approx(0.19)


def test_worst_of_min_row_in_both_orders():
    row = {"name": "sfdr", "min": 60}
    for pairs in ((("tt", 97.0), ("ff_cold", 95.0)), (("ff_cold", 95.0), ("tt", 97.0))):
        where, value, margin = datasheet.pick_worst(row, entries(*pairs))
        assert (where, value) == ("ff_cold", 95.0)
        assert margin == pytest.approx(35.0)


def test_worst_of_window_row_in_both_orders():
    # 0.35 ns is 0.05 ns above the floor, 0.97 ns only 0.03 ns under the ceiling
    row = {"name": "nonoverlap_fall", "min": 0.3, "max": 1.0}
    for pairs in ((("ff_cold", 0.35), ("ss_cold", 0.97)), (("ss_cold", 0.97), ("ff_cold", 0.35))):
        where, value, margin = datasheet.pick_worst(row, entries(*pairs))
        assert (where, value) == ("ss_cold", 0.97)
        assert margin == pytest.approx(0.03)
    assert datasheet.limit_text(row) == "0.3 to 1"


def test_missed_limit_has_negative_margin():
    _, _, margin = datasheet.pick_worst({"name": "pm", "min": 60}, entries(("tt", 57.0), ("ss_hot", 65.0)))
    assert margin == pytest.approx(-3.0)
    _, _, margin = datasheet.pick_worst({"name": "noise", "max": 200}, entries(("tt", 210.0), ("ss_hot", 150.0)))
    assert margin == pytest.approx(-10.0)


def test_corner_names():
    assert datasheet.where_text("ff_cold temp=85 vdd=1.62") == "ff_cold, 85 C, 1.62 V"
    assert datasheet.run_folder("ff_cold temp=85 vdd=1.62") == "ff_cold_temp_85_vdd_1.62"
    assert datasheet.run_folder("tt sample 3") == "tt_sample_3"


# measured figures

def test_settling_time_of_one_pole(tmp_path):
    # 2 ns pole from 500 mV to 0.49 mV: 2 ns x ln(500 / 0.49) = 13.86 ns
    settle_record(tmp_path / "settle.txt")
    _, traces, read = datasheet.settling_record(str(tmp_path / "settle.txt"))
    assert len(traces) == 2
    assert read == pytest.approx(25.5e-9, abs=0.2e-9)
    assert datasheet.settling_time(traces, 0.49e-3) == pytest.approx(13.86e-9, abs=0.2e-9)


def test_held_spectrum_spur(tmp_path):
    # third harmonic of bin 29 folds to bin 23, 20 log10(0.45 / 1e-5) = 93.06 dB down
    held_record(tmp_path / "held.txt")
    count, tone, power = datasheet.held_spectrum(str(tmp_path / "held.txt"))
    assert (count, tone) == (64, 29)
    assert power[23] == pytest.approx(-93.06, abs=0.05)


# whole page

def test_page_from_a_whole_run(tree):
    assert run(tree) == 0
    text = (tree / "doc" / "datasheet.md").read_text()
    assert text.startswith("<!-- Generated by doc/datasheet.py")
    assert "commit 0123abc (clean tree)" in text

    # max row, worst at tt; min row, worst at ss_hot
    settle = page_row(text, "settle")
    assert settle[4:7] == ["0.003 mV", "tt", "+0.487 mV"]
    sfdr = page_row(text, "sfdr")
    assert sfdr[4:7] == ["95 dBc", "ss_hot", "+35 dBc"]
    assert "pending" in page_row(text, "model_agreement")[0]
    assert "stretch" in page_row(text, "sndr_model")[0]
    assert page_row(text, "core_input_ron")[7] == "extracted core"
    assert page_row(text, "ota_gain")[7] == "extracted core, schematic blocks"

    # budget: A0 of 75.6 dB against 2468
    assert re.search(r"\| ota_gain \| A0,min .* \| 67.85 dB \| 75.6 dB at ss_hot \| 2.44 \|", text)
    for name in ("spectrum", "settle", "loop", "noise", "sndr_amplitude"):
        path = tree / "doc" / "datasheet" / f"{name}.png"
        assert path.is_file()
        assert os.path.getsize(path) < 100 * 1024
        assert f"datasheet/{name}.png" in text


def test_missing_values_fail(tree):
    os.remove(tree / "build" / "signoff" / "hastyhold" / "spec" / "values.csv")
    assert run(tree) == 1
    assert not (tree / "doc" / "datasheet.md").exists()


@pytest.mark.parametrize("line", ["sfdr,ss_hot,95.0dBc,dBc,schematic", "sfdr,ss_hot,95.0,dBc",
                                  "sfdr,ss_hot,nan,dBc,schematic", "sfdr,ss_hot,95.0,dB,schematic"])
def test_garbled_row_fails(tree, line):
    path = tree / "build" / "signoff" / "hastyhold" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("sfdr,ss_hot,95.0,dBc,schematic", line))
    with pytest.raises(DatasheetError):
        datasheet.read_values(str(path), datasheet.read_configuration(str(tree / "signoff" / "hastyhold.toml")))
    assert run(tree) == 1
    assert not (tree / "doc" / "datasheet.md").exists()


def test_missing_corner_fails(tree):
    path = tree / "build" / "signoff" / "hastyhold" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("sfdr,ss_hot,95.0,dBc,schematic\n", ""))
    assert run(tree) == 1


@pytest.mark.parametrize("name", ["model.json", "spectrum4k.txt", "spectrum64.txt", "sndr_amplitude.txt"])
def test_missing_model_file_fails(tree, name):
    os.remove(tree / "build" / "signoff" / "hastyhold" / "spec" / "model" / "ss_hot" / name)
    assert run(tree) == 1
    assert not (tree / "doc" / "datasheet.md").exists()


def test_missing_model_rows_fail(tree):
    path = tree / "build" / "signoff" / "hastyhold" / "spec" / "values.csv"
    text = "".join(line for line in path.read_text().splitlines(keepends=True) if not line.startswith("sndr_model"))
    path.write_text(text)
    assert run(tree) == 1


def test_missing_commit_fails(tree):
    os.remove(tree / "build" / "signoff" / "commit.txt")
    assert run(tree) == 1


def test_garbled_commit_fails(tree):
    (tree / "build" / "signoff" / "commit.txt").write_text("commit  modified\n")
    assert run(tree) == 1


def test_report_disagreeing_with_values_fails(tree):
    path = tree / "build" / "signoff" / "hastyhold" / "report.json"
    path.write_text(path.read_text().replace('"spec.sfdr": 95.0', '"spec.sfdr": 97.0'))
    assert run(tree) == 1


def test_failed_run_keeps_the_old_page(tree):
    assert run(tree) == 0
    page = tree / "doc" / "datasheet.md"
    before = page.read_text()
    os.remove(tree / "build" / "signoff" / "hastyhold" / "spec" / "noise" / "ss_hot_temp_85" / "noise.txt")
    assert run(tree) == 1
    assert page.read_text() == before


def test_report_older_than_commit_fails(tree):
    commit = tree / "build" / "signoff" / "commit.txt"
    report = tree / "build" / "signoff" / "hastyhold" / "report.json"
    os.utime(report, (os.path.getmtime(commit) - 60, os.path.getmtime(commit) - 60))
    assert run(tree) == 1
