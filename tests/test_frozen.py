"""Frozen-hold figure tests"""

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import frozen  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def two_pole(frequency, dc_gain, pole1, pole2):
    s = 1j * frequency
    return dc_gain / ((1 + s / pole1) * (1 + s / pole2))


def test_phase_margin_of_two_pole_loop():
    # |T| = 1e7 / f / sqrt(1 + (f / 1e7)^2) above 1 kHz, so x = (f / 1e7)^2 solves x (1 + x) = 1,
    # x = 0.618, fu = 7.8615 MHz; PM = 180 - atan(fu / 1 kHz) - atan(fu / 10 MHz) = 51.83 deg
    frequency = np.logspace(2, 10, 801)
    gain = two_pole(frequency, 1e4, 1e3, 10e6)
    margin, unity = frozen.phase_margin(frequency, gain)
    assert unity == pytest.approx(7.8615e6, rel=0.005)
    assert margin == pytest.approx(51.83, abs=0.2)


def test_phase_margin_of_ac_coupled_loop():
    # the two-pole loop above with a high-pass at 1 kHz: the margin at 7.86 MHz moves by
    # atan(1 kHz / 7.86 MHz), 0.007 deg, and the first point's 45 deg lead is no refusal
    frequency = np.logspace(2, 10, 801)
    s = 1j * frequency
    gain = two_pole(frequency, 1e4, 1e3, 10e6) * (s / 1e3) / (1 + s / 1e3)
    margin, unity = frozen.phase_margin(frequency, gain)
    assert unity == pytest.approx(7.8615e6, rel=0.005)
    assert margin == pytest.approx(51.83, abs=0.2)


def test_positive_feedback_is_refused():
    frequency = np.logspace(2, 10, 801)
    with pytest.raises(MeasureError):
        frozen.phase_margin(frequency, -two_pole(frequency, 1e4, 1e3, 100e6))


def test_loop_that_never_crosses_fails():
    frequency = np.logspace(2, 6, 100)
    with pytest.raises(MeasureError):
        frozen.phase_margin(frequency, two_pole(frequency, 1e4, 1e9, 1e10))


def test_formula_on_unilateral_model():
    # driving side V(a) = G V(b) - Za I, loaded side V(b) = Zb (I + Ii)
    gain, za, zb = -50.0 + 5j, 100.0 + 20j, 1e3 - 300j
    d = za + zb - gain * zb
    v1, i1 = -zb / d, -1 / d
    v2, i2 = zb * za / d, (gain - 1) * zb / d
    expected = -gain * zb / (za + zb)
    assert frozen.loop_gain(v1, i1, v2, i2) == pytest.approx(expected, rel=1e-12)


def test_probe_on_ideal_loop(tmp_path):
    shutil.copy(os.path.join(CASES, "tian_loop.sp"), tmp_path)
    print("running ngspice on tian_loop.sp")
    subprocess.run(["ngspice", "-b", "tian_loop.sp"], cwd=tmp_path, check=True, capture_output=True)
    frequency, gain = frozen.read_loop(str(tmp_path / "loop_dm"))
    omega = 2j * math.pi * frequency
    amplifier = 1000 / (1 + omega * 1e3 * 1.5915e-9)
    load = 1 / (1 / 20e3 + omega * 2e-12)
    expected = amplifier * 0.5 * load / (1e3 + load)
    assert np.allclose(gain, expected, rtol=1e-3)
    margin, unity = frozen.phase_margin(frequency, gain)
    exact_margin, exact_unity = frozen.phase_margin(frequency, expected)
    assert margin == pytest.approx(exact_margin, abs=0.2)
    assert unity == pytest.approx(exact_unity, rel=0.01)


def test_hold_check_passes_close_nodes():
    worst, node = frozen.check_holds(os.path.join(CASES, "holds_good.txt"))
    assert worst == pytest.approx(4e-3, abs=1e-6)
    assert node == "xdut.xbody.vcmfb"


@pytest.mark.parametrize("name", ["holds_far.txt", "holds_garbled.txt", "holds_empty.txt", "no_such_holds.txt"])
def test_hold_check_fails(name):
    with pytest.raises(MeasureError):
        frozen.check_holds(os.path.join(CASES, name))


def test_input_noise_known_values():
    # 2kT/(beta Cs) at 85 C, beta 0.8, Cs 1.2 pF: 2 * 1.380649e-23 * 358.15 / 0.96e-12 = 1.0302e-8 V^2, 101.5 uV;
    # with 100 uV of held noise the total is sqrt(1.0302e-8 + 1e-8) = 142.5 uV
    values = {"onoise_total": 100e-6, "beta": 0.8, "cs_p": 1.19e-12, "cs_n": 1.21e-12, "temperature_c": 85.0}
    total, held, sampled = frozen.input_noise(values)
    assert sampled == pytest.approx(101.50e-6, rel=1e-3)
    assert total == pytest.approx(142.49e-6, rel=1e-3)


def test_input_noise_refuses_bad_beta():
    values = {"onoise_total": 100e-6, "beta": 1.6, "cs_p": 1.2e-12, "cs_n": 1.2e-12, "temperature_c": 85.0}
    with pytest.raises(MeasureError):
        frozen.input_noise(values)


@pytest.mark.parametrize("text", ["onoise_total 1e-4\nbeta 0.8\n", "onoise_total 1e-4 beta\n", "onoise_total nan\nbeta 0.8\ncs_p 1e-12\ncs_n 1e-12\ntemperature_c 85\n"])
def test_noise_values_incomplete_fail(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        frozen.read_values(str(path), frozen.NOISE_KEYS)


def test_frozen_common_mode_is_the_mean_of_both_sides():
    # operating points 0.2907 V and 0.2895 V
    assert frozen.frozen_common_mode(os.path.join(CASES, "holds_frozen.txt")) == pytest.approx(0.2901, abs=1e-6)


def test_frozen_common_mode_needs_both_sides():
    with pytest.raises(MeasureError):
        frozen.frozen_common_mode(os.path.join(CASES, "holds_good.txt"))


def test_hold_common_modes_known_levels():
    # XP and XN sit 5 mV either side of the common mode; each hold opens with a 50 mV step and the
    # last one droops 20 mV after its window, both outside the windows
    resets, holds = frozen.hold_common_modes(os.path.join(CASES, "hold_cm_settled.txt"))
    assert holds == pytest.approx([0.300, 0.290, 0.2905, 0.2903, 0.2902, 0.2901], abs=1e-6)
    assert resets == pytest.approx([0.42, 0.41, 0.4101, 0.41, 0.41, 0.41], abs=1e-6)


def test_settled_record_prints_its_figures(tmp_path, capsys):
    shutil.copy(os.path.join(CASES, "hold_cm_settled.txt"), tmp_path / "cm.txt")
    shutil.copy(os.path.join(CASES, "holds_frozen.txt"), tmp_path / "holds.txt")
    frozen.common_mode_figures(str(tmp_path))
    printed = capsys.readouterr().out
    assert "xcm_hold_v = 0.2901" in printed
    assert "xcm_frozen_v = 0.2901" in printed
    assert "xcm_drift_mv = 0.1" in printed
    assert "xcm_spread_mv = 0.4" in printed
    assert "xcm_reset_spread_mv = 0.1" in printed


def test_unsettled_record_fails(tmp_path):
    # the fifth hold is 2.1 mV above the sixth
    shutil.copy(os.path.join(CASES, "hold_cm_drifting.txt"), tmp_path / "cm.txt")
    shutil.copy(os.path.join(CASES, "holds_frozen.txt"), tmp_path / "holds.txt")
    with pytest.raises(MeasureError, match="not settled"):
        frozen.common_mode_figures(str(tmp_path))


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_row.txt", "no_such_record.txt"])
def test_bad_common_mode_record_fails(name):
    with pytest.raises(MeasureError):
        frozen.hold_common_modes(os.path.join(CASES, name))


def test_short_common_mode_record_fails(tmp_path):
    lines = open(os.path.join(CASES, "hold_cm_settled.txt")).read().splitlines()
    # keep 120 ns: two holds with their windows
    (tmp_path / "cm.txt").write_text("\n".join(lines[:241]) + "\n")
    with pytest.raises(MeasureError, match="need at least 3"):
        frozen.hold_common_modes(str(tmp_path / "cm.txt"))


def copy_loop(directory, case, name):
    for side in ("v", "i"):
        shutil.copy(os.path.join(CASES, f"{case}_{side}.txt"), directory / f"loop_{name}_{side}.txt")


@pytest.mark.parametrize("first, output", [("loop_margin_52", "loop_margin_76"), ("loop_margin_76", "loop_margin_52")])
def test_common_mode_margin_is_the_worst_loop(tmp_path, capsys, first, output):
    # two-pole loops 1e4 / ((1 + jf / 1 kHz)(1 + jf / p2)): p2 = 10 MHz gives 51.83 deg at 7.86 MHz,
    # p2 = 40 MHz gives 76.35 deg at 9.72 MHz
    copy_loop(tmp_path, "loop_margin_76", "dm")
    copy_loop(tmp_path, first, "cm_first")
    copy_loop(tmp_path, output, "cm_out")
    worst = frozen.loop_figures(str(tmp_path))
    assert worst == pytest.approx(51.83, abs=0.2)
    printed = capsys.readouterr().out
    assert "pm_dm_deg = 76.3" in printed
    assert "pm_cm_deg = 51.8" in printed
    assert f"worst common-mode loop: {'cm_first' if first == 'loop_margin_52' else 'cm_out'}" in printed


def test_missing_first_stage_loop_fails(tmp_path):
    copy_loop(tmp_path, "loop_margin_76", "dm")
    copy_loop(tmp_path, "loop_margin_76", "cm_out")
    with pytest.raises(MeasureError):
        frozen.loop_figures(str(tmp_path))


def test_open_loop_gain_known_value():
    # one pole at 20 kHz under 75 dB: 75 - 10 log10(1 + (10 / 20e3)^2) = 74.999999 dB at 10 Hz
    assert frozen.open_loop_gain(os.path.join(CASES, "gain_75db.txt")) == pytest.approx(75.0, abs=0.01)


@pytest.mark.parametrize("positive, negative", [("gain_75db", "gain_72db"), ("gain_72db", "gain_75db")])
def test_gain_is_the_lower_polarity(tmp_path, capsys, positive, negative):
    for polarity, case in (("pos", positive), ("neg", negative)):
        shutil.copy(os.path.join(CASES, f"{case}.txt"), tmp_path / f"gain_{polarity}.txt")
        shutil.copy(os.path.join(CASES, "hold_cm_settled.txt"), tmp_path / f"cm_{polarity}.txt")
        shutil.copy(os.path.join(CASES, "holds_frozen.txt"), tmp_path / f"holds_{polarity}.txt")
    assert frozen.gain_figures(str(tmp_path)) == pytest.approx(72.0, abs=0.01)
    assert "a0_db = 72" in capsys.readouterr().out


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_small.txt", "no_such_gain.txt"])
def test_bad_gain_record_fails(name):
    with pytest.raises(MeasureError):
        frozen.open_loop_gain(os.path.join(CASES, name))


def test_gain_fails_without_the_negative_hold(tmp_path):
    shutil.copy(os.path.join(CASES, "gain_75db.txt"), tmp_path / "gain_pos.txt")
    shutil.copy(os.path.join(CASES, "hold_cm_settled.txt"), tmp_path / "cm_pos.txt")
    shutil.copy(os.path.join(CASES, "holds_frozen.txt"), tmp_path / "holds_pos.txt")
    with pytest.raises(MeasureError):
        frozen.gain_figures(str(tmp_path))


def test_hold_check_refuses_a_gate_that_is_not_one():
    # a misspelt inner node floats at 0 V in the transient and in the operating point alike
    worst, _ = frozen.check_holds(os.path.join(CASES, "holds_gate_closed.txt"))
    assert worst == pytest.approx(4e-3, abs=1e-6)
    with pytest.raises(MeasureError):
        frozen.check_holds(os.path.join(CASES, "holds_gate_floating.txt"))


TAGS = ["pos", "neg", "low_pos", "low_neg", "high_pos", "high_neg"]
HOLDS = {"": "holds_frozen", "low": "holds_frozen_low", "high": "holds_frozen_high"}


def copy_range(directory, low_gain_tag=None, holds=HOLDS):
    # every hold at 75 dB except LOW_GAIN_TAG at 72 dB; settled common mode 0.2901 V, shifted by -/+0.1 V
    for tag in TAGS:
        place = tag.split("_")[0] if "_" in tag else ""
        case = "gain_72db" if tag == low_gain_tag else "gain_75db"
        shutil.copy(os.path.join(CASES, f"{case}.txt"), directory / f"gain_{tag}.txt")
        shutil.copy(os.path.join(CASES, "hold_cm_settled.txt"), directory / f"cm_{tag}.txt")
        shutil.copy(os.path.join(CASES, f"{holds[place]}.txt"), directory / f"holds_{tag}.txt")


@pytest.mark.parametrize("tag", TAGS)
def test_range_gain_is_the_lowest_hold(tmp_path, capsys, tag):
    copy_range(tmp_path, tag)
    assert frozen.range_figures(str(tmp_path)) == pytest.approx(72.0, abs=0.01)
    printed = capsys.readouterr().out
    assert f"lowest gain over the hold input range: {tag}" in printed
    assert "a0_range_db = 72" in printed


def test_range_prints_the_common_mode_shifts(tmp_path, capsys):
    copy_range(tmp_path)
    assert frozen.range_figures(str(tmp_path)) == pytest.approx(75.0, abs=0.01)
    printed = capsys.readouterr().out
    assert "xcm_shift_low_pos_mv = -100" in printed
    assert "xcm_shift_high_neg_mv = 100" in printed


@pytest.mark.parametrize("holds", [
    {"": "holds_frozen", "low": "holds_frozen", "high": "holds_frozen_high"},
    {"": "holds_frozen", "low": "holds_frozen_high", "high": "holds_frozen_low"},
])
def test_range_fails_when_the_common_mode_did_not_move(tmp_path, holds):
    # a shift that never reached the summing nodes, and the two shifts swapped
    copy_range(tmp_path, holds=holds)
    with pytest.raises(MeasureError, match="hold common mode moved"):
        frozen.range_figures(str(tmp_path))


def test_range_fails_without_a_shifted_hold(tmp_path):
    copy_range(tmp_path)
    os.remove(tmp_path / "gain_high_neg.txt")
    with pytest.raises(MeasureError):
        frozen.range_figures(str(tmp_path))


def test_range_fails_on_a_garbled_gain(tmp_path):
    copy_range(tmp_path)
    shutil.copy(os.path.join(CASES, "wrdata_garbled.txt"), tmp_path / "gain_low_neg.txt")
    with pytest.raises(MeasureError):
        frozen.range_figures(str(tmp_path))


CONTRIBUTIONS = """onoise_total = 5.000000e-05
inoise_total = 3.000000e+02
onoise_total.m.xdut.xota.xmdrive_p.msky130_fd_pr__nfet_01v8 = 3.000000e-05
onoise_total.m.xdut.xota.xmdrive_p.msky130_fd_pr__nfet_01v8.id = 2.800000e-05
onoise_total.m.xdut.xota.xmdrive_p.msky130_fd_pr__nfet_01v8.1overf = 1.077033e-05
onoise_total.m.xdut.xota.xminput_n.msky130_fd_pr__pfet_01v8 = 4.000000e-05
onoise_total.m.xdut.xota.xminput_n.msky130_fd_pr__pfet_01v8.id = 4.000000e-05
onoise_total_r.xdut.xbias.xrcmx.x0.rbody = 0.000000e+00
onoise_total_r.xdut.xbias.xrcmx.x0.rbody_thermal = 0.000000e+00
onoise_total_rin_p = 0.000000e+00
"""


def test_noise_groups_known_values(tmp_path):
    # 30 and 40 uV add to the 50 uV total; the sources of each device are not counted again
    path = tmp_path / "contributions.txt"
    path.write_text(CONTRIBUTIONS)
    total, sources = frozen.read_contributions(str(path))
    groups = frozen.noise_groups(total, sources)
    assert total == pytest.approx(50e-6)
    assert groups["drive"] == pytest.approx(30e-6)
    assert groups["input_pair"] == pytest.approx(40e-6)
    assert groups["bias"] == 0 and groups["other"] == 0 and groups["load"] == 0


def test_noise_groups_must_add_up(tmp_path):
    path = tmp_path / "contributions.txt"
    path.write_text(CONTRIBUTIONS.replace("onoise_total = 5.000000e-05", "onoise_total = 1.000000e-04"))
    total, sources = frozen.read_contributions(str(path))
    with pytest.raises(MeasureError):
        frozen.noise_groups(total, sources)


def test_unknown_device_goes_to_other(tmp_path):
    path = tmp_path / "contributions.txt"
    path.write_text(CONTRIBUTIONS.replace("xdut.xota.xmdrive_p", "xdut.xspare.xmdrive_p"))
    total, sources = frozen.read_contributions(str(path))
    groups = frozen.noise_groups(total, sources)
    assert groups["other"] == pytest.approx(30e-6)
    assert groups["drive"] == 0


@pytest.mark.parametrize("text", [
    "",
    "onoise_total.m.xdut.xota.xmdrive_p.msky130_fd_pr__nfet_01v8 = 3e-05\n",
    "onoise_total = 5e-05\n",
    "onoise_total = 5e-05\nonoise_total.m.xdut.xota.xmdrive_p = nan\n",
    "onoise_total = 5e-05\nonoise_total.m.xdut.xota.xmdrive_p 3e-05\n",
])
def test_bad_contributions_fail(tmp_path, text):
    path = tmp_path / "contributions.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        frozen.read_contributions(str(path))


def test_missing_contributions_fail(tmp_path):
    with pytest.raises(MeasureError):
        frozen.read_contributions(str(tmp_path / "contributions.txt"))


NOISE_VALUES = "onoise_total 5e-05\nbeta 0.8\ncs_p 1.2e-12\ncs_n 1.2e-12\ntemperature_c 85\n"


def test_noise_figures_print_the_breakdown(tmp_path, capsys):
    (tmp_path / "noise.txt").write_text(NOISE_VALUES)
    (tmp_path / "contributions.txt").write_text(CONTRIBUTIONS)
    frozen.noise_figures(str(tmp_path))
    printed = capsys.readouterr().out
    assert "held_drive_uv = 30\n" in printed
    assert "held_input_pair_uv = 40\n" in printed


def test_noise_figures_refuse_another_run(tmp_path):
    (tmp_path / "noise.txt").write_text(NOISE_VALUES.replace("5e-05", "6e-05"))
    (tmp_path / "contributions.txt").write_text(CONTRIBUTIONS)
    with pytest.raises(MeasureError):
        frozen.noise_figures(str(tmp_path))
