"""Model bench: block runs, the transistor record and the model at one corner"""

import argparse
import json
import math
import os
import sys
import time

import numpy as np

from . import effects, parameters, records, spectrum
from .blocks import BlockError, run_deck
from .parameters import Parameter
from .track_hold import TrackHold

# the sfdr stimulus and its reader
RECORD_SKIP = 2
RECORD_COUNT = 64
RECORD_CYCLES = 29
SIDE_AMPLITUDE = 0.225
COMMON_LEVEL = 0.9
PERIOD = 50e-9
FIRST_FALL = 26.05e-9

# long record of the model
LONG_COUNT = 4096
LONG_CYCLES = 1857
LONG_LEAD = 16
FULL_SCALE = 1.0
AMPLITUDES_DBFS = np.arange(-40.0, 0.5, 2.0)
NOISE_SEED = 1

# where each figure comes from, for model.json
SOURCES = {
    "switch": "benches/model/switch.sp",
    "hold": "benches/model/hold.sp",
    "sequence": "benches/model/sequence.sp",
    "record": "benches/sfdr.sp",
    "extracted core": "hh_core extraction in the corner's cells",
    "switch and extracted core": "benches/model/switch.sp and the hh_core extraction",
    "model": "model/track_hold.py",
}

BLOCKS = {
    "switch": ["ron.txt", "injection.txt", "switch.txt"],
    "hold": ["block.txt", "holds.txt", "transfer.txt", "loop_dm_v.txt", "loop_dm_i.txt"],
    "sequence": ["sequence.txt"],
}


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockError(f"not set: {missing}")
    return [os.environ[name] for name in names]


def transistor_figures(directory):
    """The sfdr record's table, CLK falls and held samples, with its SNDR and SFDR as the sfdr bench reads them."""
    table, falls, held = records.transistor_record(directory, RECORD_SKIP, RECORD_COUNT)
    sndr, sfdr = spectrum.sndr_sfdr(held, RECORD_CYCLES)
    return table, falls, held, sndr, sfdr


def collect(directory, netlist):
    """Model values and their records (value, unit, source deck) from the block results."""
    switch, ron, injection = parameters.switch_parameters(directory)
    hold, transfer = parameters.hold_parameters(directory)
    sequence = records.sequence_parameters(directory)
    units_p, units_n, wiring = parameters.core_capacitances(netlist)

    # sampling capacitors and the capacitance on each node
    unit = switch["cs_unit_f"]
    cs_p, cs_n = units_p * unit, units_n * unit

    # on-resistance and injection fits against level
    ron_p = np.polyfit(ron[:, 0], ron[:, 1], 2)
    ron_n = np.polyfit(ron[:, 0], ron[:, 2], 2)
    injection_p = np.polyfit(injection[:, 0], injection[:, 1], 2)
    injection_n = np.polyfit(injection[:, 0], injection[:, 2], 2)

    # gain over the swing, from the DC transfer
    _, inverse_gain = parameters.transfer_fit(transfer)
    gain_middle, gain_end = parameters.swing_gains(transfer, inverse_gain)

    # hold loop
    frequency, loop = records.read_loop(directory)
    margin, unity = records.phase_margin(frequency, loop)

    # slewing: first stage into the Miller capacitors, second stage into the output load
    first_stage = hold["tail_a"] / hold["miller_f"]
    output_load = hold["mdac_load_f"] + hold["internal_load_f"] + hold["miller_f"]
    second_stage = 2 * hold["source_a"] / output_load
    slew_rate = min(first_stage, second_stage)

    # noise
    sampled_noise = effects.sampled_noise(hold["temperature_c"], hold["beta"], 0.5 * (cs_p + cs_n))

    values = {
        "source_resistance": parameters.SOURCE_RESISTANCE,
        "bottom_resistance": switch["r_bottom"],
        "ron_p": ron_p, "ron_n": ron_n,
        "track_capacitance_p": cs_p + wiring["ap"], "track_capacitance_n": cs_n + wiring["an"],
        "sample_capacitance_p": cs_p, "sample_capacitance_n": cs_n,
        "summing_total_p": cs_p + wiring["XP"], "summing_total_n": cs_n + wiring["XN"],
        "injection_p": injection_p, "injection_n": injection_n,
        "beta": hold["beta"], "inverse_gain": inverse_gain,
        "slew_rate": slew_rate, "omega_unity": 2 * math.pi * unity, "phase_margin": margin,
        "hold_window": sequence["window"],
        "cm_constant": sequence["constant"], "cm_memory": sequence["memory"], "cm_squares": sequence["squares"],
        "cm_products": sequence["products"],
        "cm_to_dm": hold["cm_to_dm"],
        "sampled_noise": sampled_noise, "held_noise": hold["onoise_total"],
        "sampling_delay": sequence["ph1e_delay"],
        "static_cubic": 0.0,
    }

    # third-order static error of the held levels beyond what the other effects give
    # The OTA transfer of the frozen hold carries only part of the cubic that the clocked circuit
    # holds at DC, so the rest is read from the sequence's own held levels.
    static_model = TrackHold(values)
    levels = sequence["sampled"]
    static = static_model.hold(static_model.injected(levels))
    used = slice(records.COMMON_MODE_START - 1, None)
    cubic, cubic_left = effects.cubic_fit(levels[used], sequence["held"][used] - static[used])
    values["static_cubic"] = cubic

    def level(fit, at):
        return float(np.polyval(fit, at))

    low, high = parameters.SIDE_LEVELS
    figures = {
        "a0_db": Parameter(20 * math.log10(gain_middle), "dB", "hold", "OTA gain in the hold loop at zero output"),
        "a0_swing_db": Parameter(20 * math.log10(gain_end), "dB", "hold",
                                 f"OTA gain at {transfer[:, 1].min():+.3f} and {transfer[:, 1].max():+.3f} V out, the lower"),
        "gain_change_pct": Parameter(100 * (1 - gain_end / gain_middle), "%", "hold",
                                     "fall of the OTA gain from zero output to the ends of the swing"),
        "beta": Parameter(hold["beta"], "", "hold", "feedback factor of the hold loop at 1 MHz"),
        "gbw_mhz": Parameter(unity / hold["beta"] / 1e6, "MHz", "hold", "OTA gain-bandwidth, loop unity-gain frequency over beta"),
        "beta_gbw_mhz": Parameter(unity / 1e6, "MHz", "hold", "unity-gain frequency of the hold loop"),
        "pm_deg": Parameter(margin, "deg", "hold", "phase margin of the hold loop"),
        "slew_v_per_us": Parameter(slew_rate / 1e6, "V/us", "hold",
                                   "differential slew rate, the lower of tail/Cc and 2 Isource/Cout"),
        "hold_window_ns": Parameter(sequence["window"] * 1e9, "ns", "sequence", "PH2 rise to the read instant"),
        "sampling_delay_ns": Parameter(sequence["ph1e_delay"] * 1e9, "ns", "sequence", "PH1E fall after the CLK fall"),
        "ron_p_mid_ohm": Parameter(level(ron_p, COMMON_LEVEL), "ohm", "switch", "INP switch at 0.9 V"),
        "ron_p_low_ohm": Parameter(level(ron_p, low), "ohm", "switch", f"INP switch at {low} V"),
        "ron_p_high_ohm": Parameter(level(ron_p, high), "ohm", "switch", f"INP switch at {high} V"),
        "ron_n_mid_ohm": Parameter(level(ron_n, COMMON_LEVEL), "ohm", "switch", "INN switch at 0.9 V"),
        "ron_n_low_ohm": Parameter(level(ron_n, low), "ohm", "switch", f"INN switch at {low} V"),
        "ron_n_high_ohm": Parameter(level(ron_n, high), "ohm", "switch", f"INN switch at {high} V"),
        "r_bottom_ohm": Parameter(switch["r_bottom"], "ohm", "switch", "bottom-plate switch across the summing nodes"),
        "cs_p_pf": Parameter(cs_p * 1e12, "pF", "switch and extracted core", f"{units_p} units on the P side"),
        "cs_n_pf": Parameter(cs_n * 1e12, "pF", "switch and extracted core", f"{units_n} units on the N side"),
        "c_xp_ff": Parameter(wiring["XP"] * 1e15, "fF", "extracted core", "wiring capacitance on XP"),
        "c_xn_ff": Parameter(wiring["XN"] * 1e15, "fF", "extracted core", "wiring capacitance on XN"),
        "c_ap_ff": Parameter(wiring["ap"] * 1e15, "fF", "extracted core", "wiring capacitance on AP"),
        "c_an_ff": Parameter(wiring["an"] * 1e15, "fF", "extracted core", "wiring capacitance on AN"),
        "injection_mv": Parameter(float(1e3 * (level(injection_p, 0) - level(injection_n, 0))), "mV", "switch",
                                  "XP - XN step when PH1E opens, zero input"),
        "cm_memory": Parameter(sequence["memory"], "", "sequence", "held common mode carried from the sample before"),
        "cm_square0_per_v": Parameter(float(sequence["squares"][0]), "1/V", "sequence",
                                      "common mode against v[n]^2"),
        "cm_square1_per_v": Parameter(float(sequence["squares"][1]), "1/V", "sequence",
                                      "common mode against v[n-1]^2"),
        "cm_product0_per_v": Parameter(float(sequence["products"][0]), "1/V", "sequence",
                                       "common mode against v[n] v[n-1]"),
        "cm_product1_per_v": Parameter(float(sequence["products"][1]), "1/V", "sequence",
                                       "common mode against v[n-1] v[n-2]"),
        "cm_fit_uv": Parameter(sequence["residual"] * 1e6, "uV", "sequence", "rms residual of the common-mode fit"),
        "cm_to_dm": Parameter(hold["cm_to_dm"], "", "hold", "differential output per volt of output common mode"),
        "static_cubic_per_v2": Parameter(cubic, "1/V^2", "sequence",
                                         "held error c3 v^3 of the held levels beyond the other static effects"),
        "static_hd3_uv": Parameter(abs(cubic) * (2 * SIDE_AMPLITUDE) ** 3 / 4 * 1e6, "uV", "sequence",
                                   "third harmonic of that cubic at the sfdr amplitude"),
        "static_fit_uv": Parameter(cubic_left * 1e6, "uV", "sequence", "rms of the held levels left after the cubic fit"),
        "noise_sampled_uv": Parameter(sampled_noise * 1e6, "uV", "hold", "2kT/(beta Cs), differential"),
        "noise_held_uv": Parameter(hold["onoise_total"] * 1e6, "uV", "hold", ".noise of the frozen hold, differential"),
    }
    figures["noise_uv"] = Parameter(effects.total_noise(sampled_noise, hold["onoise_total"]) * 1e6, "uV", "hold",
                                    "rms of both, added to every sample with the noise on")
    return values, figures


def sine(amplitude, frequency, sign):
    return lambda time: COMMON_LEVEL + sign * amplitude * np.sin(2 * np.pi * frequency * time)


def long_record(model, amplitude, noise=True):
    """4096 coherent samples of a LONG_CYCLES tone, after LONG_LEAD samples that settle the model's memory."""
    frequency = LONG_CYCLES / (LONG_COUNT * PERIOD)
    index = np.arange(-LONG_LEAD, LONG_COUNT)
    instants = FIRST_FALL + index * PERIOD + model.values["sampling_delay"]
    held = model.held(sine(amplitude, frequency, 1), sine(amplitude, frequency, -1), instants,
                      noise=noise, seed=NOISE_SEED)
    return held[LONG_LEAD:], frequency


def write_columns(path, header, columns, comment):
    with open(path, "w") as handle:
        handle.write(f"# {comment}\n")
        handle.write(" ".join(header) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.8g}" for value in row) + "\n")


def run(directory, netlist, corner, simulate=True):
    start = time.time()
    if simulate:
        for name, outputs in BLOCKS.items():
            run_deck(name, directory, os.environ["SIGNOFF_HEADER"], netlist, outputs)
        blocks_done = time.time()
        run_deck("record", directory, os.environ["SIGNOFF_HEADER"], netlist, ["sfdr.txt"])
        print(f"model: blocks {blocks_done - start:.0f} s, transistor record {time.time() - blocks_done:.0f} s")

    # parameters from the blocks
    values, figures = collect(directory, netlist)
    model = TrackHold(values)
    print("model: parameters")
    for name, figure in figures.items():
        print(f"  {name:20s} {figure.value:12.6g} {figure.unit:5s} {figure.source:10s} {figure.about}")

    # transistor record and the model on the same input
    table, falls, held_transistor, sndr_transistor, sfdr_transistor = transistor_figures(directory)
    print(f"model: transistor record sndr_db {sndr_transistor:.6g}, sfdr_dbc {sfdr_transistor:.6g}")
    time_axis = table["time"]

    def recorded(column):
        return lambda instants: np.interp(instants, time_axis, table[column])

    instants = falls + values["sampling_delay"]
    if instants[-1] > time_axis[-1]:
        instants, falls = instants[:-1], falls[:-1]
    held_model = model.held(recorded("inp"), recorded("inn"), instants)[RECORD_SKIP:RECORD_SKIP + RECORD_COUNT]
    if held_model.size != RECORD_COUNT:
        raise BlockError(f"record: {held_model.size} model samples, need {RECORD_COUNT}")
    sndr_model, sfdr_model = spectrum.sndr_sfdr(held_model, RECORD_CYCLES)

    # long record with noise, and SNDR against amplitude
    held_long, frequency_long = long_record(model, SIDE_AMPLITUDE)
    sndr_long, sfdr_long = spectrum.sndr_sfdr(held_long, LONG_CYCLES)
    sweep = []
    for dbfs in AMPLITUDES_DBFS:
        amplitude = FULL_SCALE / 4 * 10 ** (dbfs / 20)
        held, _ = long_record(model, amplitude)
        sweep.append(spectrum.sndr_sfdr(held, LONG_CYCLES)[0])

    # spectra for the datasheet
    rate = 1 / PERIOD
    bins, long_dbc = spectrum.relative_db(held_long, LONG_CYCLES)
    write_columns(os.path.join(directory, "spectrum4k.txt"), ["frequency_hz", "power_dbc"],
                  [bins[1:] * rate / LONG_COUNT, long_dbc[1:]],
                  f"written by model/bench.py: model, {LONG_COUNT} samples, noise on, {corner}")
    bins, transistor_dbc = spectrum.relative_db(held_transistor, RECORD_CYCLES)
    _, model_dbc = spectrum.relative_db(held_model, RECORD_CYCLES)
    write_columns(os.path.join(directory, "spectrum64.txt"), ["frequency_hz", "transistor_dbc", "model_dbc"],
                  [bins[1:] * rate / RECORD_COUNT, transistor_dbc[1:], model_dbc[1:]],
                  f"written by model/bench.py: extracted-core transistors and model with noise off, {corner}")
    write_columns(os.path.join(directory, "sndr_amplitude.txt"), ["amplitude_dbfs", "sndr_db"],
                  [AMPLITUDES_DBFS, sweep],
                  f"written by model/bench.py: model, {LONG_COUNT} samples, noise on, full scale {FULL_SCALE} Vpp, {corner}")

    error = abs(sndr_model - sndr_transistor)
    results = {
        "sndr_err_db": Parameter(error, "dB", "record", "|SNDR model, noise off - SNDR transistors|, 64 samples"),
        "sndr_transistor_db": Parameter(sndr_transistor, "dB", "record", "transistors, extracted core, 64 samples"),
        "sndr_model_db": Parameter(sndr_model, "dB", "model", "model with noise off, same 64 input samples"),
        "sndr4k_db": Parameter(sndr_long, "dB", "model",
                               f"model with noise on, {LONG_COUNT} samples, {frequency_long / 1e6:.6g} MHz"),
        "sfdr_transistor_dbc": Parameter(sfdr_transistor, "dBc", "record", "transistors, 64 samples"),
        "sfdr_model_dbc": Parameter(sfdr_model, "dBc", "model", "model with noise off, 64 samples"),
        "sfdr4k_dbc": Parameter(sfdr_long, "dBc", "model", f"model with noise on, {LONG_COUNT} samples"),
    }
    def described(entries):
        return {name: dict(entry.as_dict(), deck=SOURCES[entry.source]) for name, entry in entries.items()}

    with open(os.path.join(directory, "model.json"), "w") as handle:
        json.dump({"corner": corner, "written_by": "model/bench.py",
                   "results": described(results), "parameters": described(figures)}, handle, indent=1)

    for name, entry in list(results.items()) + list(figures.items()):
        print(f"{name} = {entry.value:.6g}")
    print(f"model: done in {time.time() - start:.0f} s")
    return error


def main(argv=None):
    parser = argparse.ArgumentParser(description="hastyhold model bench")
    parser.add_argument("--reread", action="store_true",
                        help="read the block and record results already in SIGNOFF_DIR instead of simulating")
    args = parser.parse_args(argv)
    try:
        directory, header, netlist, corner = environment()
        print(f"model: {corner} in {directory}")
        run(directory, netlist, corner, simulate=not args.reread)
    except (BlockError, spectrum.SpectrumError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
