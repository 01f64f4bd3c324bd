"""Model tests"""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import bench, blocks, effects, parameters, records, spectrum  # noqa: E402
from model.blocks import BlockError  # noqa: E402
from model.track_hold import TrackHold  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def tone(count, cycles, amplitude=1.0, phase=0.0):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count + phase)


# finite gain
def test_gain_error_for_a0_and_beta():
    # A0 = 1000, beta = 0.5: 1 / (1 + 1/500) = 0.998004, an error of 0.1996 %
    print("gain error at A0 = 1000, beta = 0.5")
    assert effects.closed_loop_gain(1000, 0.5) == pytest.approx(0.998004, abs=1e-6)
    assert effects.gain_error(1000, 0.5) == pytest.approx(1.996e-3, rel=1e-3)


def test_finite_gain_holds_the_sampled_value_short():
    # a constant 1/A = 1e-3 with beta 0.5 holds 0.5 V as 0.5 / 1.002 = 0.499002 V, and -0.5 V as its negative
    inverse = [0.0, 0.0, 1e-3]
    held = effects.finite_gain(np.array([0.5, -0.5]), 0.5, inverse)
    assert held == pytest.approx([0.499002, -0.499002], abs=1e-6)


def test_gain_change_over_swing_bends_one_polarity():
    # 1/A = 1e-4 + 1e-3 v: the summing node at 0.5 V is 1e-4 0.5 + 1e-3 0.25 / 2 = 1.75e-4 V, at -0.5 V
    # -0.5e-4 + 1.25e-4 = 0.75e-4 V
    inverse = [0.0, 1e-3, 1e-4]
    assert effects.summing_voltage(0.5, inverse) == pytest.approx(1.75e-4, rel=1e-9)
    assert effects.summing_voltage(-0.5, inverse) == pytest.approx(0.75e-4, rel=1e-9)


def synthetic_transfer(a0, bend):
    """Summing node -(v/A0 + bend v^2) over +/-0.55 V out, as the hold deck's DC sweep gives it."""
    output = np.linspace(-0.55, 0.55, 41)
    summing = -(output / a0 + bend * output ** 2) + 1e-3
    return np.column_stack([summing, output, np.full(output.size, 0.9)])


def test_transfer_fit_gives_the_gain_and_its_bend():
    # 1/A(v) = 1/A0 + 2 bend v: with A0 = 10^4 and bend = 1e-5 the gain at +0.5 V is 1/(1e-4 + 1e-5) = 9091
    fit, slope = parameters.transfer_fit(synthetic_transfer(1e4, 1e-5))
    assert 1 / np.polyval(slope, 0.0) == pytest.approx(1e4, rel=1e-6)
    assert 1 / np.polyval(slope, 0.5) == pytest.approx(9090.9, rel=1e-4)
    assert effects.summing_voltage(0.5, slope) == pytest.approx(0.5e-4 + 0.25e-5, rel=1e-6)


def test_swing_gains_pick_the_lower_end_in_both_orders():
    # the bend lowers the gain at one end: +0.55 V for a positive bend, -0.55 V for a negative one
    expected = 1 / (1e-4 + 2 * 1e-5 * 0.55)
    for bend in (1e-5, -1e-5):
        transfer = synthetic_transfer(1e4, bend)
        middle, end = parameters.swing_gains(transfer, parameters.transfer_fit(transfer)[1])
        assert middle == pytest.approx(1e4, rel=1e-6)
        assert end == pytest.approx(expected, rel=1e-6)


def test_transfer_fit_refuses_a_fold():
    with pytest.raises(BlockError):
        parameters.transfer_fit(synthetic_transfer(1e4, 1e-3))


# slewing and settling
def test_settling_error_for_a_time_constant_and_window():
    # tan(PM) = 4 gives zeta = 1 and omega_n = 2 omega_u; with omega_u = 1e8 (tau 10 ns) the error
    # after 10 ns is exp(-2) (1 + 2) = 0.40601
    omega_n, zeta = effects.two_pole_poles(1e8, math.degrees(math.atan(4)))
    assert zeta == pytest.approx(1.0)
    assert omega_n == pytest.approx(2e8)
    assert effects.step_error(10e-9, omega_n, zeta) == pytest.approx(0.40601, abs=1e-5)


def test_underdamped_settling_error():
    # PM = 45 deg: zeta = 0.5, omega_n = omega_u = 1e8; at 20 ns
    # exp(-1) (cos(1.7321) + 0.57735 sin(1.7321)) = 0.36788 (-0.16055 + 0.56986) = 0.15057
    omega_n, zeta = effects.two_pole_poles(1e8, 45.0)
    expected = math.exp(-1) * (math.cos(math.sqrt(3)) + math.sin(math.sqrt(3)) / math.sqrt(3))
    assert expected == pytest.approx(0.15057, abs=1e-5)
    assert effects.step_error(20e-9, omega_n, zeta) == pytest.approx(expected, rel=1e-6)


def test_slewing_then_linear_settling():
    # 1 V step at 10 V/us with omega_u = 1e8: linear within 0.1 V, slewing 90 ns; 10 ns of zeta = 1
    # settling leaves 0.1 x 0.40601; a negative step settles to the mirror value
    pm = math.degrees(math.atan(4))
    assert effects.slew_time(1.0, 1e7, 1e8) == pytest.approx(90e-9)
    assert effects.settled(0.0, 1.0, 100e-9, 1e7, 1e8, pm) == pytest.approx(1 - 0.040601, abs=1e-6)
    assert effects.settled(0.0, -1.0, 100e-9, 1e7, 1e8, pm) == pytest.approx(-1 + 0.040601, abs=1e-6)


# switch and charge injection
def test_track_time_constant_and_lag():
    # (50 + 20 + 16/2) ohm x 1 pF = 78 ps; a 1 V/ns ramp then reads 78 mV low
    tau = effects.track_time_constant(20.0, 50.0, 16.0, 1e-12)
    assert tau == pytest.approx(78e-12)
    lagged = effects.tracked(lambda t: 1e9 * t, np.array([1e-9]), lambda level: tau)
    assert lagged == pytest.approx([1 - 0.078])


def test_on_resistance_slope_gives_second_harmonic_only_when_sides_differ():
    instants = np.arange(64) * 50e-9
    frequency = 29 / (64 * 50e-9)
    values = {"source_resistance": 50.0, "bottom_resistance": 0.0,
              "track_capacitance_p": 1e-12, "track_capacitance_n": 1e-12}
    inp = lambda t: 0.9 + 0.225 * np.sin(2 * np.pi * frequency * t)
    inn = lambda t: 0.9 - 0.225 * np.sin(2 * np.pi * frequency * t)

    def second(ron_p, ron_n):
        model = TrackHold(dict(values, ron_p=ron_p, ron_n=ron_n))
        side_p, side_n = model.tracked(inp, inn, instants)
        power = spectrum.power_spectrum(side_p - side_n)
        return math.sqrt(2 * power[6])

    # equal slopes cancel; a 100 ohm/V difference gives dR C a^2 w / 2 = 100 1e-12 0.225^2 2 pi 9.0625e6 / 2
    assert second([0, 10.0, 20.0], [0, 10.0, 20.0]) < 1e-9
    expected = 100 * 1e-12 * 0.225 ** 2 * 2 * math.pi * frequency / 2
    assert second([0, 110.0, 20.0], [0, 10.0, 20.0]) == pytest.approx(expected, rel=0.02)


def test_injection_error_sign_and_scale():
    # +1 mV on XP and -1 mV on XN, with Ct/Cs = 1.1 a side, move the held output by -2.2 mV
    assert effects.injection_error(1e-3, -1e-3, 1.1e-12, 1.1e-12, 1e-12, 1e-12) == pytest.approx(-2.2e-3)
    assert effects.injection_error(-1e-3, 1e-3, 1.1e-12, 1.1e-12, 1e-12, 1e-12) == pytest.approx(2.2e-3)


# static third-order error
def test_static_cubic_value_and_sign():
    # 0.004 / V^2 at +/-0.5 V gives +/-0.5 mV; its third harmonic at 0.45 V is c3 a^3 / 4 = 91.1 uV
    assert effects.static_cubic(np.array([0.5, -0.5, 0.0]), 0.004) == pytest.approx([5e-4, -5e-4, 0.0])
    held = effects.static_cubic(0.45 * np.sin(2 * np.pi * 29 * np.arange(64) / 64), 0.004)
    third = math.sqrt(2 * spectrum.power_spectrum(held)[87 - 64])
    assert third == pytest.approx(0.004 * 0.45 ** 3 / 4, rel=1e-3)


def test_cubic_fit_recovers_the_cubic_beside_lower_terms():
    levels = np.linspace(-0.5, 0.5, 24)[np.random.default_rng(3).permutation(24)]
    for cubic in (-2e-5, 6e-5):
        residual = 3e-4 + 1e-3 * levels - 4e-4 * levels ** 2 + cubic * levels ** 3
        residual[1:] += -8e-5 * levels[:-1]
        found, left = effects.cubic_fit(levels, residual)
        assert found == pytest.approx(cubic, rel=1e-6)
        assert left < 1e-12


def test_model_hold_adds_the_static_cubic():
    values = {"beta": 0.8, "inverse_gain": [0.0, 0.0, 0.0], "hold_window": 1e-6, "slew_rate": 1e12,
              "omega_unity": 1e10, "phase_margin": 70.0, "cm_constant": 0.0, "cm_memory": 0.0,
              "cm_squares": [0.0, 0.0], "cm_products": [0.0, 0.0], "cm_to_dm": 0.0}
    levels = np.array([-0.4, 0.1, 0.4])
    plain = TrackHold(dict(values, static_cubic=0.0)).hold(levels)
    bent = TrackHold(dict(values, static_cubic=0.01)).hold(levels)
    assert bent - plain == pytest.approx(0.01 * levels ** 3, abs=1e-12)


@pytest.mark.parametrize("levels, residual", [
    (np.linspace(-0.5, 0.5, 5), np.zeros(5)),
    (np.linspace(-0.5, 0.5, 24), np.zeros(23)),
    (np.full(24, 0.2), np.zeros(24)),
    (np.linspace(-0.5, 0.5, 24), np.full(24, np.nan)),
])
def test_cubic_fit_refuses_short_flat_or_garbled_levels(levels, residual):
    with pytest.raises(ValueError):
        effects.cubic_fit(levels, residual)


# common mode
def test_common_mode_recursion():
    # cm[n] = 0.45 + 0.5 cm[n-1] + 0.01 v[n]^2 - 0.02 v[n-1]^2 + 0.004 v[n] v[n-1] - 0.002 v[n-1] v[n-2],
    # rest 0.9 V; v = 0, 0.5, 0.5, 0: 0.9, then 0.45 + 0.45 + 0.0025 = 0.9025,
    # 0.45 + 0.45125 + 0.0025 - 0.005 + 0.001 = 0.89975, 0.45 + 0.449875 - 0.005 - 0.0005 = 0.894375
    common, rest = effects.common_mode([0.0, 0.5, 0.5, 0.0], 0.45, 0.5, [0.01, -0.02], [0.004, -0.002])
    assert rest == pytest.approx(0.9)
    assert common == pytest.approx([0.9, 0.9025, 0.89975, 0.894375])
    assert effects.common_to_differential(common, rest, 0.01) == pytest.approx([0, 2.5e-5, -2.5e-6, -5.625e-5])


def test_common_mode_fit_recovers_its_terms():
    generator = np.random.default_rng(3)
    held = np.round(generator.uniform(-0.45, 0.45, 24), 2)
    common, _ = effects.common_mode(held, 0.5, 0.45, [0.006, -0.014], [0.003, -0.001])
    constant, memory, squares, products, residual = records.common_mode_fit(held, common)
    assert constant == pytest.approx(0.5, rel=1e-6)
    assert memory == pytest.approx(0.45, rel=1e-6)
    assert squares == pytest.approx([0.006, -0.014], rel=1e-6)
    assert products == pytest.approx([0.003, -0.001], rel=1e-6)
    assert residual < 1e-9


def test_common_mode_fit_refuses_too_few_samples():
    with pytest.raises(BlockError):
        records.common_mode_fit(np.zeros(12), np.full(12, 0.9))


# noise
def test_noise_of_a_known_cs():
    # sqrt(2 k 300.15 K / (1 x 1 pF)) = 91.04 uV
    assert effects.sampled_noise(27.0, 1.0, 1e-12) == pytest.approx(91.04e-6, rel=1e-3)
    assert effects.sampled_noise(27.0, 0.5, 1e-12) == pytest.approx(91.04e-6 * math.sqrt(2), rel=1e-3)
    assert effects.total_noise(3e-6, 4e-6) == pytest.approx(5e-6)


def test_added_noise_is_seeded_and_sized():
    first = effects.add_noise(np.zeros(20000), 1e-4, 1)
    second = effects.add_noise(np.zeros(20000), 1e-4, 1)
    assert np.array_equal(first, second)
    assert np.std(first) == pytest.approx(1e-4, rel=0.03)


# spectrum
def test_sndr_of_a_known_distortion():
    # second harmonic 60 dB down aliases to bin 64 - 58 = 6; a third 66 dB down adds to the noise
    print("SNDR of a 64-sample tone with -60 dBc at HD2")
    samples = tone(64, 29) + 1e-3 * tone(64, 58)
    sndr, sfdr = spectrum.sndr_sfdr(samples, 29)
    assert sndr == pytest.approx(60.0, abs=0.01)
    assert sfdr == pytest.approx(60.0, abs=0.01)
    samples = samples + 10 ** (-66 / 20) * tone(64, 87)
    sndr, sfdr = spectrum.sndr_sfdr(samples, 29)
    assert sndr == pytest.approx(-10 * math.log10(1e-6 + 10 ** -6.6), abs=0.01)
    assert sfdr == pytest.approx(60.0, abs=0.01)


def test_spectrum_refuses_bad_records():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_sfdr(np.zeros(4), 1)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_sfdr(np.r_[tone(64, 29)[:-1], np.nan], 29)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_sfdr(tone(64, 29), 40)


def synthetic_record(path, held):
    """sfdr.txt with CLK as the bench drives it and the held values as steps between CLK falls."""
    time = np.arange(0, (len(held) + 1) * 50e-9 + 2e-9, 0.25e-9)
    phase = np.mod(time - 1.05e-9, 50e-9)
    clock = np.where(phase < 25e-9, 1.8, 0.0)
    clock[time < 1.05e-9] = 0.0
    index = np.clip(np.floor((time - 26.05e-9) / 50e-9).astype(int), 0, len(held) - 1)
    output = np.where(time < 26.05e-9, 0.0, np.asarray(held)[index])
    with open(path, "w") as handle:
        handle.write("time clk outp outn inp inn\n")
        for row in zip(time, clock, 0.9 + output / 2, 0.9 - output / 2, np.full(time.size, 0.9), np.full(time.size, 0.9)):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def test_transistor_sndr_reader_with_a_known_answer(tmp_path):
    # 66 holds; the reader skips two, and the 64 after them carry HD2 80 dB down
    held = np.zeros(66)
    held[2:] = 0.45 * tone(64, 29) + 0.45e-4 * tone(64, 58)
    synthetic_record(os.path.join(tmp_path, "sfdr.txt"), held)
    _, _, _, sndr, _ = bench.transistor_figures(str(tmp_path))
    assert sndr == pytest.approx(80.0, abs=0.01)


def test_transistor_sndr_reader_fails_without_a_record(tmp_path):
    with pytest.raises(BlockError):
        bench.transistor_figures(str(tmp_path))


# block results
def test_block_values_good():
    values = blocks.read_values(os.path.join(CASES, "model_block_good.txt"), parameters.HOLD_KEYS)
    assert values["beta"] == pytest.approx(0.7896)


@pytest.mark.parametrize("case", ["model_block_missing.txt", "model_block_garbled.txt", "no_such_file.txt"])
def test_block_values_missing_or_garbled_fail(case):
    with pytest.raises(BlockError):
        blocks.read_values(os.path.join(CASES, case), parameters.HOLD_KEYS)


def test_block_rows_short_row_fails():
    with pytest.raises(BlockError):
        blocks.read_rows(os.path.join(CASES, "model_transfer_short_row.txt"), 4)


def test_hold_parameters_fail_without_transfer(tmp_path):
    with open(os.path.join(tmp_path, "block.txt"), "w") as handle:
        handle.write(open(os.path.join(CASES, "model_block_good.txt")).read())
    with pytest.raises(BlockError):
        parameters.hold_parameters(str(tmp_path))


def test_log_errors_are_caught():
    assert blocks.LOG_ERRORS.search("Error: RHS \"(i(vprobe_p))\" invalid")
    assert blocks.LOG_ERRORS.search("doAnalyses: TRAN:  Timestep too small")
    assert not blocks.LOG_ERRORS.search("No. of Data Rows : 76523\nNote: Simulation executed")


def test_core_capacitances_from_the_netlist():
    units_p, units_n, wiring = parameters.core_capacitances(os.path.join(CASES, "model_core.spice"))
    assert (units_p, units_n) == (2, 2)
    assert wiring["XP"] == pytest.approx(10e-15)
    assert wiring["XN"] == pytest.approx(15e-15)
    assert wiring["ap"] == pytest.approx(23e-15)
    assert wiring["an"] == pytest.approx(25e-15)


def test_core_capacitances_uneven_or_missing_fail():
    with pytest.raises(BlockError):
        parameters.core_capacitances(os.path.join(CASES, "model_core_uneven.spice"))
    with pytest.raises(BlockError):
        parameters.core_capacitances(os.path.join(CASES, "no_such_core.spice"))


def test_bench_fails_without_its_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main(["--reread"]) == 1
