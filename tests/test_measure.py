"""Held-sample measurement tests"""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
PERIOD = 50e-9


def clock_wave(time, first_rise=1e-9, high=25e-9):
    phase = np.mod(time - first_rise, PERIOD)
    return np.where(phase < high, 1.8, 0.0)


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.12e")


# edges
def test_crossings_rising_and_falling_differ():
    time = np.linspace(0, 200e-9, 20001)
    clock = clock_wave(time)
    rises = measure.crossings(time, clock, 0.9, rising=True)
    falls = measure.crossings(time, clock, 0.9, rising=False)
    print("rises", rises[:3], "falls", falls[:3])
    assert rises[0] == pytest.approx(1e-9, abs=20e-12)
    assert falls[0] == pytest.approx(26e-9, abs=20e-12)
    assert np.allclose(np.diff(rises), PERIOD, atol=20e-12)


def test_held_sample_read_after_rise_and_input_at_fall():
    time = np.linspace(0, 300e-9, 30001)
    clock = clock_wave(time)
    output = 1e6 * time          # a ramp tells the instant it was read at
    zero = np.zeros_like(time)
    table = {"time": time, "clk": clock, "outp": output, "outn": zero,
             "inp": 2 * output, "inn": zero}
    instants, held, sampled = measure.held_samples(table, skip=0)
    # the rise at 1 ns ends no hold, so the first held sample is read 0.5 ns after 51 ns
    assert instants[0] == pytest.approx(51.5e-9, abs=20e-12)
    assert held[0] == pytest.approx(1e6 * 51.5e-9, rel=1e-4)
    assert sampled[0] == pytest.approx(2e6 * 26e-9, rel=1e-3)


def test_held_samples_count_shortfall_fails():
    time = np.linspace(0, 300e-9, 3001)
    zero = np.zeros_like(time)
    table = {"time": time, "clk": clock_wave(time), "outp": zero, "outn": zero, "inp": zero, "inn": zero}
    with pytest.raises(measure.MeasureError):
        measure.held_samples(table, skip=2, count=10)


# worst error
@pytest.mark.parametrize("held", [[0.1, -0.2003, 0.3001], [0.3001, -0.2003, 0.1]])
def test_worst_error_either_order(held):
    expected = [0.1, -0.2, 0.3] if held[0] == 0.1 else [0.3, -0.2, 0.1]
    worst, _ = measure.worst_error(held, expected)
    assert worst == pytest.approx(0.3e-3, rel=1e-6)


# spectrum
def tone(count, cycles, amplitude, harmonic_dbc=None, harmonic=3):
    index = np.arange(count)
    signal = amplitude * np.sin(2 * math.pi * cycles * index / count + 0.3)
    if harmonic_dbc is not None:
        spur = amplitude * 10 ** (-harmonic_dbc / 20)
        signal += spur * np.sin(2 * math.pi * ((harmonic * cycles) % count) * index / count + 1.1)
    return signal


def test_tone_amplitude_exact():
    assert measure.tone_amplitude(tone(64, 29, 0.45), 29) == pytest.approx(0.45, rel=1e-9)
    assert measure.tone_amplitude(tone(32, 3, 0.2) + 0.9, 3) == pytest.approx(0.2, rel=1e-9)


def test_sfdr_of_known_spur():
    sfdr, sndr = measure.sfdr_sndr(tone(64, 29, 0.45, harmonic_dbc=66.0), 29)
    assert sfdr == pytest.approx(66.0, abs=0.01)
    assert sndr == pytest.approx(66.0, abs=0.01)


def test_sndr_of_two_spurs():
    samples = tone(64, 29, 0.45, harmonic_dbc=60.0, harmonic=2) + tone(64, 29, 0.45, harmonic_dbc=60.0) - tone(64, 29, 0.45)
    sfdr, sndr = measure.sfdr_sndr(samples, 29)
    assert sfdr == pytest.approx(60.0, abs=0.01)
    assert sndr == pytest.approx(60.0 - 10 * math.log10(2), abs=0.01)


def test_short_record_fails():
    with pytest.raises(measure.MeasureError):
        measure.spectrum([1.0, 2.0, 3.0])


# settling
SETTLE_RISES = [1e-9, 51e-9, 101e-9, 251e-9, 301e-9, 351e-9, 501e-9, 551e-9]
SETTLE_FALLS = [26e-9, 76e-9, 126e-9, 276e-9, 326e-9, 376e-9, 526e-9]


def settle_table(final_errors, samples=(0.3, -0.3), finals=None):
    """Two holds stretched five times (126 to 251 ns and 376 to 501 ns), each creeping to its end."""
    time = np.linspace(0, 600e-9, 60001)
    clock = np.zeros_like(time)
    for rise, fall in zip(SETTLE_RISES, SETTLE_FALLS + [1.0]):
        clock[(time >= rise) & (time < fall)] = 1.8
    finals = samples if finals is None else finals
    output = np.zeros_like(time)
    inp = np.zeros_like(time)
    for (start, end), error, sample, final in zip([(126e-9, 251e-9), (376e-9, 501e-9)], final_errors, samples, finals):
        inp[(time > start - 50e-9) & (time <= start + 1e-9)] = sample
        creep = (time > start) & (time < end + 5e-9)
        output[creep] = final - error * np.exp(-(time[creep] - start) / 40e-9)
    zero = np.zeros_like(time)
    return {"time": time, "clk": clock, "outp": output, "outn": zero, "inp": inp, "inn": zero}


def creep_error(error):
    # read 25.5 ns into the hold against 125.5 ns
    return error * (math.exp(-25.5 / 40) - math.exp(-125.5 / 40))


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_error_known(sign):
    worst, errors = measure.settling_error(settle_table([sign * 1e-3, 0.0]))
    assert worst == pytest.approx(creep_error(1e-3), rel=0.01)
    assert len(errors) == 2


@pytest.mark.parametrize("pair", [(1e-3, 3e-3), (3e-3, 1e-3)])
def test_settling_error_takes_the_worst_hold(pair):
    worst, _ = measure.settling_error(settle_table(list(pair)))
    assert worst == pytest.approx(creep_error(3e-3), rel=0.01)


@pytest.mark.parametrize("finals", [(0.0, -0.3), (0.3, 0.3), (0.3, 0.294)])
def test_settling_refuses_an_output_off_its_sample(finals):
    # stuck at zero, the wrong sign, and 6 mV off, all settled
    with pytest.raises(measure.MeasureError):
        measure.settling_error(settle_table([0.0, 0.0], finals=finals))


def test_settling_needs_a_stretched_hold():
    table = settle_table([1e-3, 0.0])
    table["clk"] = clock_wave(table["time"])
    with pytest.raises(measure.MeasureError):
        measure.settling_error(table)


# hold end and phases
def test_hold_end_change_known():
    time = np.linspace(0, 300e-9, 60001)
    clock = clock_wave(time)
    output = np.full_like(time, 0.2)
    # the third hold ends with a 0.3 mV step 0.2 ns after its rise at 151 ns
    output[time > 151.2e-9] += 0.3e-3
    zero = np.zeros_like(time)
    table = {"time": time, "clk": clock, "outp": output, "outn": zero, "inp": zero, "inn": zero}
    assert measure.hold_end_change(table, skip=0) == pytest.approx(0.3e-3, rel=1e-6)


def phase_table(ph2_delays):
    """PH2 high from 1 ns after each CLK fall to ph2_delay after each CLK rise; PH1 and PH1E follow."""
    time = np.linspace(0, 250e-9, 125001)
    clock = clock_wave(time)
    ph1, ph1e, ph2 = (np.zeros_like(time) for _ in range(3))
    for index, rise in enumerate(np.arange(1e-9, 350e-9, PERIOD)):
        delay = ph2_delays[index % len(ph2_delays)]
        ph2[(time >= rise - 24e-9) & (time < rise + delay)] = 1.8
        ph1[(time >= rise + delay + 0.4e-9) & (time < rise + 25.6e-9)] = 1.8
        ph1e[(time >= rise + delay + 0.5e-9) & (time < rise + 25.3e-9)] = 1.8
    zero = np.zeros_like(time)
    return {"time": time, "clk": clock, "outp": zero, "outn": zero, "inp": zero, "inn": zero,
            "ph1": ph1, "ph1e": ph1e, "ph2": ph2}


@pytest.mark.parametrize("delays", [(0.7e-9, 0.6e-9), (0.6e-9, 0.7e-9)])
def test_phase_timing_known(delays):
    timing = measure.phase_timing(phase_table(delays))
    assert timing["ph2_late"] == pytest.approx(0.6e-9, abs=5e-12)
    assert timing["gap_rise"] == pytest.approx(0.4e-9, abs=5e-12)
    assert timing["gap_fall"] == pytest.approx(0.4e-9, abs=5e-12)
    assert timing["lead"] == pytest.approx(0.3e-9, abs=5e-12)


def test_phase_timing_reads_early_edges_negative():
    # PH2 falls 0.2 ns before the CLK rise, and PH1 then overlaps it by 0.2 ns
    timing = measure.phase_timing(phase_table((-0.2e-9, 0.7e-9)))
    assert timing["ph2_late"] == pytest.approx(-0.2e-9, abs=5e-12)
    table = phase_table((0.7e-9,))
    table["ph1"] = np.roll(table["ph1"], int(0.6e-9 / (table["time"][1] - table["time"][0])) * -1)
    assert measure.phase_timing(table)["gap_rise"] == pytest.approx(-0.2e-9, abs=5e-12)


# files
def test_table_from_case_file():
    table = measure.read_table(os.path.join(CASES, "wrdata_small.txt"), ["time", "clk", "outp", "outn"])
    assert table["outp"][2] == pytest.approx(0.95)


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_row.txt", "no_such_file.txt"])
def test_bad_files_fail(name):
    with pytest.raises(measure.MeasureError):
        measure.read_table(os.path.join(CASES, name), ["time", "clk", "outp", "outn"])


def test_missing_column_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_table(os.path.join(CASES, "wrdata_small.txt"), ["time", "clk", "outp", "inp"])


def test_cli_func_requires_its_sample_count(tmp_path):
    time = np.arange(0, 6 * PERIOD, 0.05e-9)
    table = phase_table((0.7e-9,))
    columns = {name: np.interp(time, table["time"], table[name]) for name in measure.RECORD + measure.PHASES if name != "time"}
    write_table(tmp_path / "func.txt", {"time": time, **columns})
    assert measure.main(["func", "--dir", str(tmp_path), "--skip", "2", "--count", "2"]) == 0
    assert measure.main(["func", "--dir", str(tmp_path), "--skip", "2", "--count", "16"]) == 1


def test_cli_fails_on_missing_record(tmp_path):
    assert measure.main(["sfdr", "--dir", str(tmp_path), "--count", "64", "--cycles", "29"]) == 1


def test_cli_sfdr_on_synthetic_record(tmp_path, capsys):
    step = 0.05e-9
    time = np.arange(0, 70 * PERIOD, step)
    clock = clock_wave(time)
    rises = measure.crossings(time, clock, 0.9)
    held = tone(64, 29, 0.45, harmonic_dbc=70.0)
    output = np.zeros_like(time)
    for index, rise in enumerate(rises[3:67]):  # the first rise ends no hold
        output[(time > rise - 10e-9) & (time < rise + 10e-9)] = held[index]
    zero = np.zeros_like(time)
    write_table(tmp_path / "sfdr.txt", {"time": time, "clk": clock, "outp": output / 2 + 0.9,
                                         "outn": -output / 2 + 0.9, "inp": zero, "inn": zero})
    assert measure.main(["sfdr", "--dir", str(tmp_path), "--skip", "2", "--count", "64", "--cycles", "29"]) == 0
    printed = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in printed.splitlines() if " = " in line)
    assert float(figures["sfdr_dbc"]) == pytest.approx(70.0, abs=0.05)
    assert float(figures["amp_mv"]) == pytest.approx(450.0, rel=1e-3)


# start-up
def startup_table(cold_errors, cold_cm_errors=None, reference_stuck=False, pd_falls=(150e-9,)):
    """Reference and cold copies holding +/-0.25 V; the cold copy's k-th hold after PD falls is off by cold_errors[k]."""
    time = np.arange(0, 1652e-9, 0.05e-9)
    clock = clock_wave(time)
    inp = np.where(np.mod(time - 1.5e-9, 2 * PERIOD) < PERIOD, 0.125, -0.125)
    reference = np.zeros_like(time)
    cold = np.zeros_like(time)
    cold_cm = np.zeros_like(time)
    pd = np.zeros_like(time)
    pd[time < pd_falls[0]] = 1.8
    for fall in pd_falls[1:]:
        pd[(time > fall - 100e-9) & (time < fall)] = 1.8
    holds = measure.hold_phases({"time": time, "clk": clock})
    index = 0
    for start, end in holds:
        window = (time > start + 1e-9) & (time < end + 10e-9)
        sample = 2 * float(np.interp(start, time, inp))
        reference[window] = 0.0 if reference_stuck else sample
        if start > pd_falls[0]:
            error = cold_errors[index] if index < len(cold_errors) else 0.0
            cm_error = cold_cm_errors[index] if cold_cm_errors and index < len(cold_cm_errors) else 0.0
            cold[window] = sample + error
            cold_cm[window] = cm_error
            index += 1
    return {"time": time, "clk": clock, "outp": 0.9 + reference / 2, "outn": 0.9 - reference / 2,
            "inp": 0.9 + inp, "inn": 0.9 - inp, "cold_outp": 0.9 + cold_cm + cold / 2,
            "cold_outn": 0.9 + cold_cm - cold / 2, "cold_pd": pd}


def test_startup_counts_rises_to_the_settled_hold():
    # PD falls at 150 ns; holds start at 176, 226, ... and are read after the rises at 201, 251, ...
    # The fourth hold is the first good one, read after the rise at 351 ns: rises at 151 to 351 are 5.
    cycles = measure.startup_cycles(startup_table([0.2, -0.05, 2e-3]))[0]
    assert cycles == 5


@pytest.mark.parametrize("errors", [[0.0, 2e-3, 0.0, 0.0, 0.0, -2e-3], [0.0, -2e-3, 0.0, 0.0, 0.0, 2e-3]])
def test_startup_counts_from_the_last_bad_hold(errors):
    # a good hold between two bad ones does not end the count, whichever sign each has
    assert measure.startup_cycles(startup_table(errors))[0] == 8


def test_startup_within_one_lsb_is_settled():
    assert measure.startup_cycles(startup_table([0.9 * measure.LSB, -0.9 * measure.LSB]))[0] == 2


def test_startup_common_mode_counts():
    cycles = measure.startup_cycles(startup_table([0.0], cold_cm_errors=[0.0, 0.0, 0.02, -0.015]))[0]
    assert cycles == 6


@pytest.mark.parametrize("case", ["stuck", "never", "twice"])
def test_startup_undecided_or_stuck_fails(case):
    if case == "stuck":
        table = startup_table([0.0], reference_stuck=True)
    elif case == "never":
        table = startup_table([0.1] * 28)
    else:
        table = startup_table([0.0], pd_falls=(150e-9, 300e-9))
    with pytest.raises(measure.MeasureError):
        measure.startup_cycles(table)


def test_cli_startup_fails_on_missing_record(tmp_path):
    assert measure.main(["startup", "--dir", str(tmp_path)]) == 1


# offset
@pytest.mark.parametrize("level", [1.5e-3, -2.5e-3])
def test_cli_offset_keeps_its_sign(tmp_path, capsys, level):
    time = np.arange(0, 10 * PERIOD, 0.05e-9)
    output = np.full_like(time, level)
    # the first held values are 4 mV off and must be skipped
    output[time < 3 * PERIOD] += 4e-3
    common = np.full_like(time, 0.9)
    write_table(tmp_path / "offset.txt", {"time": time, "clk": clock_wave(time), "outp": common + output / 2,
                                           "outn": common - output / 2, "inp": common, "inn": common})
    assert measure.main(["offset", "--dir", str(tmp_path), "--skip", "4", "--count", "5"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["vos_mv"]) == pytest.approx(level * 1e3, rel=1e-6)


def test_cli_offset_refuses_an_input(tmp_path):
    time = np.arange(0, 10 * PERIOD, 0.05e-9)
    common = np.full_like(time, 0.9)
    write_table(tmp_path / "offset.txt", {"time": time, "clk": clock_wave(time), "outp": common, "outn": common,
                                           "inp": common + 0.01, "inn": common})
    assert measure.main(["offset", "--dir", str(tmp_path), "--skip", "4", "--count", "5"]) == 1


# worst spur and the tracking deviation
@pytest.mark.parametrize("levels", [(62.0, 70.0), (70.0, 62.0)])
def test_sfdr_takes_the_largest_spur(levels):
    # the second harmonic and the third, each the larger in turn
    samples = (tone(64, 29, 0.45, harmonic_dbc=levels[0], harmonic=2)
               + tone(64, 29, 0.45, harmonic_dbc=levels[1], harmonic=3) - tone(64, 29, 0.45))
    sfdr, _ = measure.sfdr_sndr(samples, 29)
    assert sfdr == pytest.approx(62.0, abs=0.02)


def held_record(held, skip=2):
    """A whole-circuit record whose differential output holds each value around its read instant."""
    time = np.arange(0, (len(held) + skip + 2) * PERIOD, 0.05e-9)
    clock = clock_wave(time)
    rises = measure.crossings(time, clock, 0.9)
    output = np.zeros_like(time)
    for index, rise in enumerate(rises[skip + 1:skip + 1 + len(held)]):  # the first rise ends no hold
        output[(time > rise - 10e-9) & (time < rise + 10e-9)] = held[index]
    zero = np.zeros_like(time)
    return {"time": time, "clk": clock, "outp": output / 2 + 0.9, "outn": -output / 2 + 0.9, "inp": zero, "inn": zero}


@pytest.mark.parametrize("amplitudes, expected", [((0.45, 0.225), 6.0206), ((0.225, 0.45), 6.0206),
                                                  ((0.45, 0.401), 1.0013)])
def test_cli_track_deviation(tmp_path, capsys, amplitudes, expected):
    # a high tone at half the low one's amplitude reads 6.02 dB, not 3.01, and a gain of 2 reads the same
    write_table(tmp_path / "track_low.txt", held_record(tone(32, 3, amplitudes[0])))
    write_table(tmp_path / "track_high.txt", held_record(tone(32, 15, amplitudes[1])))
    assert measure.main(["track", "--dir", str(tmp_path), "--skip", "2", "--count", "32", "--cycles", "3", "15"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["dev_db"]) == pytest.approx(expected, abs=1e-3)
