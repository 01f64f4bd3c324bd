"""Bootstrapped-switch stress reader tests"""

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import stress  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
NETLIST = os.path.join(ROOT, "build", "netlist", "hh_bootsw.spice")
SCRIPT = os.path.join(ROOT, "benches", "stress.py")


def run_reader(record):
    result = subprocess.run([sys.executable, SCRIPT, "--dir", CASES, "--record", record, "--start", "0"],
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def idle_table(points=3):
    """Every net at 0 V except VDD at 1.8 V."""
    table = {"time": np.arange(points) * 1e-9}
    for name in stress.columns():
        table[name] = np.full(points, 1.8 if name.endswith("_vdd") else 0.0)
    return table


# device table
def test_device_table_matches_netlist():
    found = stress.read_netlist(NETLIST)
    print("netlist devices:", [device[0] for device in found])
    assert sorted(found) == sorted(stress.DEVICES)


# known record
def test_known_record():
    # flip_n: gate 2.5 V, IN 0.9 V, OUT 0.2 V, so Mswitch has Vgs 2.3 V, Vgd 1.6 V and Vds 0.7 V.
    # The idle instances put VDD 1.8 V on the Mcharge source above a top plate at 0 V.
    result = run_reader("stress_known.txt")
    assert result.returncode == 0
    assert "worst: flip_n Mswitch gate-source 2.3000 V" in result.stdout
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["vmax_v"]) == pytest.approx(2.3, abs=1e-6)
    assert float(figures["junction_fwd_v"]) == pytest.approx(1.8, abs=1e-6)
    row = next(line.split() for line in result.stdout.splitlines() if line.startswith("flip_n    Mswitch"))
    assert [float(value) for value in row[2:5]] == pytest.approx([2.3, 1.6, 0.7], abs=1e-3)


# worst pick
@pytest.mark.parametrize("first, second", [(2.1, 2.2), (2.2, 2.1)])
def test_worst_picked_in_either_order(first, second):
    table = idle_table()
    table["input_n_out"][:] = first
    table["flip_p_out"][1] = second
    value, instance, name, pair, index = stress.worst(stress.stress(table))
    print("worst", value, instance, name, pair, index)
    assert value == pytest.approx(2.2)
    assert name == "Mswitch"
    assert instance == ("flip_p" if second > first else "input_n")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_rows_in_either_order(order):
    rows = [("input_p", "Mtop", [(1.0, 0), (2.05, 3), (0.5, 0), (0.0, 0)], 0.0),
            ("flip_n", "Mcharge", [(0.4, 0), (0.3, 0), (2.15, 7), (0.0, 0)], 0.0)][::order]
    assert stress.worst(rows) == (2.15, "flip_n", "Mcharge", "drain-source", 7)


# gate-bulk while off
def test_gate_bulk_counted_only_while_nmos_is_off():
    # on at the first point (Vgs 2.0 V, Vgb 3.0 V), off at the second (Vgs 0.1 V, Vgb 2.2 V),
    # on from the drain side only at the third (Vgs 0.2 V, Vgd 1.4 V, Vgb 2.4 V)
    drain = np.array([1.0, 2.1, 1.0])
    source = np.array([1.0, 2.1, 2.2])
    gate = np.array([3.0, 2.2, 2.4])
    peaks, _ = stress.device_stress([drain, gate, source, np.zeros(3)], "nmos")
    print("nmos peaks", peaks)
    assert peaks[3] == (pytest.approx(2.2), 1)


def test_gate_bulk_counted_only_while_pmos_is_off():
    # on at the first point (Vsg 2.0 V, Vbg 2.5 V), off at the second (Vsg 0.1 V, Vbg 1.6 V)
    source = np.array([2.0, 1.0])
    gate = np.array([0.0, 0.9])
    peaks, _ = stress.device_stress([source, gate, source, np.full(2, 2.5)], "pmos")
    print("pmos peaks", peaks)
    assert peaks[3] == (pytest.approx(1.6), 1)


def test_channel_off_margin():
    source = np.zeros(2)
    gate = np.array([0.35, 0.25])
    peaks, _ = stress.device_stress([source, gate, source, np.full(2, -1.0)], "nmos")
    assert peaks[3] == (pytest.approx(1.25), 1)


# junctions
def test_forward_bias_takes_the_larger_junction():
    drain = np.array([0.0])
    source = np.array([-0.2])
    _, forward = stress.device_stress([drain, np.zeros(1), source, np.zeros(1)], "nmos")
    assert forward == pytest.approx(0.2)
    _, forward = stress.device_stress([np.array([2.1]), np.zeros(1), np.array([1.8]), np.full(1, 1.8)], "pmos")
    assert forward == pytest.approx(0.3)


# bad records
@pytest.mark.parametrize("record", ["stress_absent.txt", "stress_missing_column.txt", "stress_garbled.txt"])
def test_bad_record_fails(record):
    result = run_reader(record)
    assert result.returncode != 0
    assert "vmax_v" not in result.stdout


def test_start_after_record_fails():
    result = subprocess.run([sys.executable, SCRIPT, "--dir", CASES, "--record", "stress_known.txt",
                             "--start", "500"], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode != 0


# phase-line swing
@pytest.mark.parametrize("first, second", [(2.05, -0.28), (2.10, -0.20)])
def test_phase_swing_worst_in_either_order(first, second):
    # VDD 1.8 V: PH2 at 2.05 V swings 2.05 V from VSS, PH1E at -0.28 V swings 2.08 V from VDD,
    # so PH1E is the worse in the first case and PH2 in the second
    table = idle_table()
    table["flip_p_on"][1] = first
    table["phase_ph1e"][2] = second
    value, line, index = stress.phase_swing(table)
    print("phase swing", value, line, index)
    expected = max(first, 1.8 - second)
    assert value == pytest.approx(expected)
    assert (line, index) == (("flip_p_on", 1) if first > 1.8 - second else ("phase_ph1e", 2))


def test_known_record_prints_phase_swing():
    # every phase line sits at 0 V under VDD 1.8 V
    result = run_reader("stress_known.txt")
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["phase_swing_v"]) == pytest.approx(1.8, abs=1e-6)
