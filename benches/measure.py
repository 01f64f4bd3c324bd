"""Held-sample measurements for the hastyhold benches"""

import argparse
import math
import os
import sys

import numpy as np


RECORD = ["time", "clk", "outp", "outn", "inp", "inn"]
PHASES = ["ph1", "ph1e", "ph2"]

# The next stage samples the held output up to 0.5 ns after its CLK rise.
READ_DELAY = 0.5e-9

# A stretched hold must end on its sample within the function limit.
FUNCTION_LIMIT = 5e-3

# start-up tolerances: 1 LSB of a 10-bit, 1.0 V differential full scale, and the common mode
LSB = 1.0 / 1024
COMMON_MODE_LIMIT = 10e-3
STARTUP_RECORD = RECORD + ["cold_outp", "cold_outn", "cold_pd"]

# samples that must follow the settled one before a start-up count is decided
STARTUP_EVIDENCE = 5


class MeasureError(Exception):
    pass


def read_table(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()}")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    columns = {key.lower(): data[:, index] for index, key in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path}: missing columns {missing}, has {header}")
    if np.any(np.diff(columns[names[0].lower()]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: columns[name.lower()] for name in names}


def crossings(time, signal, threshold, rising=True):
    """Times where the signal crosses the threshold in one direction, interpolated."""
    above = signal >= threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    before, after = signal[index], signal[index + 1]
    fraction = (threshold - before) / (after - before)
    return time[index] + fraction * (time[index + 1] - time[index])


def edges(time, signal, rising=True):
    """Crossings of a logic signal at its own mid-swing."""
    return crossings(time, signal, 0.5 * (signal.max() + signal.min()), rising)


def sample_at(time, value, instants):
    instants = np.asarray(instants)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("sample instant outside the record")
    return np.interp(instants, time, value)


def hold_phases(table):
    """Each hold phase as (CLK falling edge, next CLK rising edge)."""
    time, clock = table["time"], table["clk"]
    rises = edges(time, clock, rising=True)
    falls = edges(time, clock, rising=False)
    phases = []
    for fall in falls:
        later = rises[rises > fall]
        if later.size:
            phases.append((fall, later[0]))
    return phases


def used_holds(table, skip, count=None):
    pairs = hold_phases(table)[skip:]
    if count is not None:
        if len(pairs) < count:
            raise MeasureError(f"{len(pairs)} held samples after skipping {skip}, need {count}")
        pairs = pairs[:count]
    if not pairs:
        raise MeasureError("no held samples")
    return np.array([pair[0] for pair in pairs]), np.array([pair[1] for pair in pairs])


def held_samples(table, skip, count=None):
    """Differential output READ_DELAY after each CLK rise, and the input at the CLK fall before it.

    The sample is taken when CLK falls (end of track). The held value is read when the next
    stage has sampled it, READ_DELAY after the CLK rise that ends the hold.
    """
    falls, rises = used_holds(table, skip, count)
    reads = rises + READ_DELAY
    held = sample_at(table["time"], table["outp"] - table["outn"], reads)
    sampled = sample_at(table["time"], table["inp"] - table["inn"], falls)
    return reads, held, sampled


def hold_end_change(table, skip, count=None):
    """Largest change of the held output between the CLK rise and READ_DELAY after it."""
    _, rises = used_holds(table, skip, count)
    output = table["outp"] - table["outn"]
    at_rise = sample_at(table["time"], output, rises)
    at_read = sample_at(table["time"], output, rises + READ_DELAY)
    return float(np.max(np.abs(at_read - at_rise)))


def phase_timing(table):
    """Worst phase edges against CLK, each at its own mid-swing, over the whole record.

    ph2_late: PH2 fall after the CLK rise. gap_rise: PH1 or PH1E rise after the PH2 fall.
    gap_fall: PH2 rise after the PH1 fall. lead: PH1E fall ahead of the PH1 fall.
    """
    time = table["time"]

    def phase_edges(name, rising):
        return edges(time, table[name], rising)

    clock_rises = phase_edges("clk", True)
    if len(clock_rises) < 2:
        raise MeasureError("fewer than two CLK rises")
    window = 0.25 * float(np.median(np.diff(clock_rises)))

    def nearest(later, instants):
        """Signed offset of the nearest edge from each instant, so an early edge reads negative.

        An instant within a quarter period of either end of the record may have its edge cut off,
        so it is skipped; anywhere else a missing edge fails.
        """
        offsets = []
        for instant in instants:
            offset = later[np.argmin(np.abs(later - instant))] - instant if later.size else np.inf
            if abs(offset) <= window:
                offsets.append(offset)
            elif time[0] + window < instant < time[-1] - window:
                raise MeasureError(f"no phase edge within {window * 1e9:.1f} ns of {instant * 1e9:.2f} ns")
        if not offsets:
            raise MeasureError("no phase edge to measure")
        return np.array(offsets)

    ph2_falls, ph2_rises = phase_edges("ph2", False), phase_edges("ph2", True)
    ph1_rises, ph1_falls = phase_edges("ph1", True), phase_edges("ph1", False)
    ph1e_rises, ph1e_falls = phase_edges("ph1e", True), phase_edges("ph1e", False)
    return {
        "ph2_late": float(nearest(ph2_falls, clock_rises).min()),
        "gap_rise": float(min(nearest(ph1_rises, ph2_falls).min(), nearest(ph1e_rises, ph2_falls).min())),
        "gap_fall": float(nearest(ph2_rises, ph1_falls).min()),
        "lead": float(nearest(ph1_falls, ph1e_falls).min()),
    }


def startup_cycles(table):
    """CLK rises from the PD fall of the cold copy to the first held value from which every later one
    stays within LSB of the reference copy's, with its common mode within COMMON_MODE_LIMIT.

    The reference copy must itself hold its input within FUNCTION_LIMIT, so two stuck copies fail.
    """
    time = table["time"]
    pd = table["cold_pd"]
    pd_falls = edges(time, pd, rising=False)
    if pd_falls.size != 1:
        raise MeasureError(f"PD of the cold copy falls {pd_falls.size} times, expected once")
    pd_fall = pd_falls[0]
    holds = [(start, end) for start, end in hold_phases(table) if start > pd_fall]
    if len(holds) <= STARTUP_EVIDENCE:
        raise MeasureError(f"{len(holds)} holds after PD falls")
    starts = np.array([start for start, _ in holds])
    reads = np.array([end for _, end in holds]) + READ_DELAY
    reference = sample_at(time, table["outp"] - table["outn"], reads)
    cold = sample_at(time, table["cold_outp"] - table["cold_outn"], reads)
    reference_cm = sample_at(time, 0.5 * (table["outp"] + table["outn"]), reads)
    cold_cm = sample_at(time, 0.5 * (table["cold_outp"] + table["cold_outn"]), reads)
    sampled = sample_at(time, table["inp"] - table["inn"], starts)

    # check the reference copy against its input
    reference_error, index = worst_error(reference, sampled)
    if reference_error > FUNCTION_LIMIT:
        raise MeasureError(f"the reference copy holds {reference[index] * 1e3:.3f} mV "
                           f"for {sampled[index] * 1e3:.3f} mV")

    # find the first held value after which the cold copy stays within tolerance
    good = (np.abs(cold - reference) <= LSB) & (np.abs(cold_cm - reference_cm) <= COMMON_MODE_LIMIT)
    bad = np.nonzero(~good)[0]
    first = 0 if bad.size == 0 else int(bad[-1]) + 1
    if len(holds) - first < STARTUP_EVIDENCE:
        raise MeasureError(f"the cold copy is not settled with {STARTUP_EVIDENCE} samples to spare "
                           f"({len(holds) - first} settled at the end of the record)")
    rises = edges(time, table["clk"], rising=True)
    cycles = int(np.count_nonzero((rises > pd_fall) & (rises <= holds[first][1])))
    return cycles, reads, reference, cold, reference_cm, cold_cm


def worst_error(held, expected):
    error = np.abs(np.asarray(held) - np.asarray(expected))
    return float(error.max()), int(error.argmax())


def spectrum(samples):
    """Power of each bin of a coherent record, DC removed, no window."""
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if count < 8:
        raise MeasureError(f"record of {count} samples is too short")
    amplitude = np.abs(np.fft.rfft(samples - samples.mean())) / count
    power = amplitude ** 2
    power[1:] *= 2
    if count % 2 == 0:
        power[-1] /= 2
    power[0] = 0.0
    return power


def tone_amplitude(samples, cycles):
    power = spectrum(samples)
    return math.sqrt(2 * power[cycles])


def sfdr_sndr(samples, cycles):
    power = spectrum(samples)
    signal = power[cycles]
    rest = np.delete(power, [0, cycles])
    if signal <= 0:
        raise MeasureError("no signal in the tone's bin")
    spur = rest.max()
    noise = rest.sum()
    sfdr = 10 * math.log10(signal / spur) if spur > 0 else math.inf
    sndr = 10 * math.log10(signal / noise) if noise > 0 else math.inf
    return sfdr, sndr


def settling_error(table, stretch=2.0):
    """Error at the normal read instant against the end of a stretched hold, worst of all stretched holds.

    Each stretched hold must end on the input it sampled, with its sign, within FUNCTION_LIMIT,
    so a stuck output can't read as settled.
    """
    time = table["time"]
    holds = hold_phases(table)
    if len(holds) < 3:
        raise MeasureError("fewer than three hold phases")
    lengths = np.array([end - start for start, end in holds])
    normal = float(np.median(lengths))
    stretched = [(start, end) for start, end in holds if end - start > stretch * normal]
    if not stretched:
        raise MeasureError("no stretched hold phase")
    output = table["outp"] - table["outn"]
    errors = []
    for start, end in stretched:
        at_read, final = sample_at(time, output, [start + normal + READ_DELAY, end + READ_DELAY])
        sample = float(sample_at(time, table["inp"] - table["inn"], [start])[0])
        if abs(final - sample) > FUNCTION_LIMIT or np.sign(final) != np.sign(sample):
            raise MeasureError(f"stretched hold from {start * 1e9:.2f} ns ends at {final * 1e3:.3f} mV "
                               f"for a sample of {sample * 1e3:.3f} mV")
        errors.append((abs(at_read - final), final, sample))
    worst = max(error for error, _, _ in errors)
    return worst, errors


# bench figures
def figure_func(directory, skip, count):
    table = read_table(os.path.join(directory, "func.txt"), RECORD + PHASES)
    instants, held, sampled = held_samples(table, skip, count)
    for instant, out, expected in zip(instants, held, sampled):
        print(f"held at {instant * 1e9:8.2f} ns: {out * 1e3:9.3f} mV for {expected * 1e3:9.3f} mV")
    worst, _ = worst_error(held, sampled)
    print(f"err_mv = {worst * 1e3:.6g}")
    print(f"hold_end_mv = {hold_end_change(table, skip, count) * 1e3:.6g}")
    for name, value in phase_timing(table).items():
        print(f"{name}_ns = {value * 1e9:.6g}")


def figure_settle(directory):
    table = read_table(os.path.join(directory, "settle.txt"), RECORD)
    worst, errors = settling_error(table)
    for error, final, sample in errors:
        print(f"stretched hold, final {final * 1e3:9.3f} mV for {sample * 1e3:9.3f} mV, error {error * 1e3:.4f} mV")
    print(f"err_mv = {worst * 1e3:.6g}")


def figure_track(directory, skip, count, cycles_low, cycles_high):
    low = read_table(os.path.join(directory, "track_low.txt"), RECORD)
    high = read_table(os.path.join(directory, "track_high.txt"), RECORD)
    amplitude_low = tone_amplitude(held_samples(low, skip, count)[1], cycles_low)
    amplitude_high = tone_amplitude(held_samples(high, skip, count)[1], cycles_high)
    print(f"amp_low_mv = {amplitude_low * 1e3:.6g}")
    print(f"amp_high_mv = {amplitude_high * 1e3:.6g}")
    print(f"dev_db = {abs(20 * math.log10(amplitude_high / amplitude_low)):.6g}")


def figure_sfdr(directory, skip, count, cycles):
    table = read_table(os.path.join(directory, "sfdr.txt"), RECORD)
    _, held, _ = held_samples(table, skip, count)
    np.savetxt(os.path.join(directory, "held.txt"), held)
    sfdr, sndr = sfdr_sndr(held, cycles)
    print(f"amp_mv = {tone_amplitude(held, cycles) * 1e3:.6g}")
    print(f"sfdr_dbc = {sfdr:.6g}")
    print(f"sndr_db = {sndr:.6g}")


def figure_offset(directory, skip, count):
    table = read_table(os.path.join(directory, "offset.txt"), RECORD)
    instants, held, sampled = held_samples(table, skip, count)
    if np.max(np.abs(sampled)) > LSB:
        raise MeasureError(f"offset record has an input of {np.max(np.abs(sampled)) * 1e3:.3f} mV")
    for instant, out in zip(instants, held):
        print(f"held at {instant * 1e9:8.2f} ns: {out * 1e3:9.4f} mV")
    print(f"spread_mv = {np.ptp(held) * 1e3:.6g}")
    print(f"vos_mv = {np.mean(held) * 1e3:.6g}")


def figure_startup(directory):
    table = read_table(os.path.join(directory, "startup.txt"), STARTUP_RECORD)
    cycles, reads, reference, cold, reference_cm, cold_cm = startup_cycles(table)
    for instant, ref, out, ref_cm, out_cm in zip(reads, reference, cold, reference_cm, cold_cm):
        print(f"held at {instant * 1e9:8.2f} ns: cold {out * 1e3:9.3f} mV, reference {ref * 1e3:9.3f} mV, "
              f"common modes {out_cm:.4f} V and {ref_cm:.4f} V")
    print(f"cycles = {cycles}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="hastyhold held-sample figures")
    parser.add_argument("bench", choices=["func", "settle", "track", "sfdr", "startup", "offset"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--skip", type=int, default=2)
    parser.add_argument("--count", type=int)
    parser.add_argument("--cycles", type=int, nargs="+")
    args = parser.parse_args(argv)

    print(f"measure: {args.bench} in {args.dir}")
    try:
        if args.bench == "func":
            figure_func(args.dir, args.skip, args.count)
        elif args.bench == "settle":
            figure_settle(args.dir)
        elif args.bench == "offset":
            figure_offset(args.dir, args.skip, args.count)
        elif args.bench == "startup":
            figure_startup(args.dir)
        elif args.bench == "track":
            figure_track(args.dir, args.skip, args.count, *args.cycles)
        else:
            figure_sfdr(args.dir, args.skip, args.count, args.cycles[0])
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
