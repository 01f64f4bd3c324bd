"""Frozen-hold figures: OTA gain, loop gain, phase margin and noise"""

import argparse
import glob
import math
import os
import sys

import numpy as np

from measure import MeasureError, edges, read_table

HOLD_LIMIT = 10e-3

# A closed flip switch's gate sits near VDD plus its output, 2.0 V or more at 1.62 V.
# Lower means the held name is not that gate: a misspelt inner node floats at 0 V in both runs.
GATE_FLOOR = 1.5
SETTLE_LIMIT = 1e-3
# Hold-phase common mode is averaged from 3.95 to 23.95 ns after each CLK fall, as func takes it,
# and the reset level over the last 2.5 ns of track before that fall
HOLD_WINDOW = (3.95e-9, 23.95e-9)
RESET_WINDOW = (-3.0e-9, -0.5e-9)
GAIN_FREQUENCY = 10.0
# The ota bench moves the hold common mode 0.1 V each way through the input common mode.
# A shift that misses 0.1 V by more than the tolerance voids the run.
RANGE_PLACES = {"low": -0.1, "high": 0.1}
RANGE_TOLERANCE = 10e-3
COMMON_MODE_LOOPS = ["cm_first", "cm_out"]
COMMON_MODE_RECORD = ["time", "clk", "xp", "xn"]
GAIN_RECORD = ["frequency", "outr", "outi", "inr", "ini"]
BOLTZMANN = 1.380649e-23
NOISE_KEYS = ["onoise_total", "beta", "cs_p", "cs_n", "temperature_c"]
# Device groups of the noise breakdown, by instance path under the circuit; the first match wins
NOISE_GROUPS = [
    ("input_pair", ("xota.xminput",)),
    ("load", ("xota.xmload",)),
    ("cascode", ("xota.xmpcasc", "xota.xmncasc")),
    ("tail", ("xota.xmtail",)),
    ("drive", ("xota.xmdrive",)),
    ("source", ("xota.xmsource",)),
    ("null", ("xota.xmnull", "xota.xmrz")),
    ("first_stage_cm", ("xota.xmcm", "xota.xmsense")),
    ("cmfb", ("xcmfb.",)),
    ("bias", ("xbias.",)),
    ("switch", ("xcore.", "xota.xmequal", "xota.xmpd")),
    ("clock", ("xclock.",)),
]
NOISE_CLOSURE = 0.01
VOLTAGE_RUN = ["frequency", "v1r", "v1i", "i1r", "i1i"]
CURRENT_RUN = ["frequency", "v2r", "v2i", "i2r", "i2i"]


def loop_gain(v1, i1, v2, i2):
    """Loop gain T from a voltage injection (v1, i1) and a current injection (v2, i2).

    The probe's voltage source runs from the driving side (+) to the loaded side (-), and
    its current source feeds the loaded side. v is the loaded side's voltage and i the
    current through the voltage source. The closed loop goes as 1 / (1 + T).
    """
    ratio = 2 * (i1 * v2 - v1 * i2) - v1 - i2
    return ratio / (1 - ratio)


def phase_margin(frequency, gain):
    """Phase margin and unity-gain frequency where |T| falls through one above its peak.

    A loop that is AC-coupled below its band (VCMFB in hold) has a gain that rises from
    low frequency, so the sign of the feedback is judged at the peak of |T|, not at the
    first point.
    """
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    peak = int(np.argmax(magnitude))
    if magnitude[peak] <= 1:
        raise MeasureError(f"loop gain peaks at {magnitude[peak]:.3g}, never above one")
    wrapped = (phase[peak] + 180.0) % 360.0 - 180.0
    if not -90.0 < wrapped < 90.0:
        raise MeasureError(f"loop gain phase {wrapped:.1f} deg at its peak ({frequency[peak]:.3g} Hz): not negative feedback")
    phase = phase - (phase[peak] - wrapped)
    below = np.nonzero(magnitude[peak:] <= 1)[0]
    if not below.size:
        raise MeasureError("loop gain never falls to one")
    k = peak + below[0]
    position = (math.log(magnitude[k - 1])) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    log_f = math.log(frequency[k - 1]) + position * (math.log(frequency[k]) - math.log(frequency[k - 1]))
    crossing_phase = phase[k - 1] + position * (phase[k] - phase[k - 1])
    return 180.0 + crossing_phase, math.exp(log_f)


def read_loop(base):
    """Loop gain from BASE_v.txt (voltage injection) and BASE_i.txt (current injection)."""
    voltage = read_table(base + "_v.txt", VOLTAGE_RUN)
    current = read_table(base + "_i.txt", CURRENT_RUN)
    if voltage["frequency"].shape != current["frequency"].shape or \
            not np.allclose(voltage["frequency"], current["frequency"], rtol=1e-9):
        raise MeasureError(f"{base}: the two injections have different frequencies")
    v1 = voltage["v1r"] + 1j * voltage["v1i"]
    i1 = voltage["i1r"] + 1j * voltage["i1i"]
    v2 = current["v2r"] + 1j * current["v2i"]
    i2 = current["i2r"] + 1j * current["i2i"]
    return voltage["frequency"], loop_gain(v1, i1, v2, i2)


def read_holds(path):
    """Node, transient voltage and frozen operating point from each line of PATH."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    holds = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 3:
                raise MeasureError(f"{path}:{number}: expected node, transient and operating point")
            try:
                transient, operating = float(fields[1]), float(fields[2])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()}")
            if not (math.isfinite(transient) and math.isfinite(operating)):
                raise MeasureError(f"{path}:{number}: not a finite number: {line.strip()}")
            holds[fields[0]] = (transient, operating)
    if not holds:
        raise MeasureError(f"{path}: no nodes")
    return holds


def check_holds(path, limit=HOLD_LIMIT):
    """Worst difference between the frozen operating point and the transient it came from."""
    worst, worst_node = 0.0, None
    for node, (transient, operating) in read_holds(path).items():
        difference = abs(operating - transient)
        print(f"hold {node:32s} transient {transient:9.5f} V  operating point {operating:9.5f} V")
        if difference >= worst:
            worst, worst_node = difference, node
        if node.startswith("gate") and transient < GATE_FLOOR:
            raise MeasureError(f"{node} holds {transient:.3f} V, below a closed switch's gate")
    if worst > limit:
        raise MeasureError(f"operating point of {worst_node} is {worst * 1e3:.1f} mV from the transient")
    return worst, worst_node


def frozen_common_mode(path):
    """Summing-node common mode of the frozen operating point."""
    holds = read_holds(path)
    missing = [node for node in ("xp", "xn") if node not in holds]
    if missing:
        raise MeasureError(f"{path}: no {missing}")
    return 0.5 * (holds["xp"][1] + holds["xn"][1])


def window_mean(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"too few points from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    span, level = time[inside], value[inside]
    area = np.sum(0.5 * (level[1:] + level[:-1]) * np.diff(span))
    return float(area / (span[-1] - span[0]))


def hold_common_modes(path):
    """Summing-node common mode (XP + XN) / 2 at the end of each track and in each hold.

    Returns two lists, the reset levels and the hold levels, for every CLK fall whose hold
    window the record holds.
    """
    table = read_table(path, COMMON_MODE_RECORD)
    time, clock = table["time"], table["clk"]
    common = 0.5 * (table["xp"] + table["xn"])
    falls = edges(time, clock, rising=False)
    rises = edges(time, clock, rising=True)
    resets, holds = [], []
    for fall in falls:
        stop = fall + HOLD_WINDOW[1]
        if stop > time[-1]:
            break
        if np.any((rises > fall) & (rises < stop)):
            raise MeasureError(f"hold from {fall * 1e9:.2f} ns ends inside its averaging window")
        if np.any((rises > fall + RESET_WINDOW[0]) & (rises < fall)) or fall + RESET_WINDOW[0] < time[0]:
            raise MeasureError(f"track before {fall * 1e9:.2f} ns is shorter than its averaging window")
        resets.append(window_mean(time, common, fall + RESET_WINDOW[0], fall + RESET_WINDOW[1]))
        holds.append(window_mean(time, common, fall + HOLD_WINDOW[0], stop))
    if len(holds) < 3:
        raise MeasureError(f"{path}: {len(holds)} holds, need at least 3")
    return resets, holds


def common_mode_figures(directory, suffix=""):
    """Print the summing-node common mode of each track and hold; fail unless the last two holds agree."""
    resets, holds = hold_common_modes(os.path.join(directory, f"cm{suffix}.txt"))
    for number, (reset, hold) in enumerate(zip(resets, holds), start=1):
        print(f"cycle {number}: summing-node common mode {reset:.5f} V at the end of track, {hold:.5f} V in hold")
    drift = abs(holds[-1] - holds[-2])
    spread = max(abs(hold - holds[-1]) for hold in holds[2:])
    reset_spread = max(abs(reset - resets[-1]) for reset in resets[2:])
    frozen = frozen_common_mode(os.path.join(directory, f"holds{suffix}.txt"))
    print(f"xcm_hold{suffix}_v = {holds[-1]:.6g}")
    print(f"xcm_frozen{suffix}_v = {frozen:.6g}")
    print(f"xcm_drift{suffix}_mv = {drift * 1e3:.6g}")
    print(f"xcm_spread{suffix}_mv = {spread * 1e3:.6g}")
    print(f"xcm_reset_spread{suffix}_mv = {reset_spread * 1e3:.6g}")
    if drift > SETTLE_LIMIT:
        raise MeasureError(f"hold common mode moved {drift * 1e3:.2f} mV between the last two holds: not settled")
    return holds


def open_loop_gain(path, frequency=GAIN_FREQUENCY):
    """|differential output / differential summing-node voltage| at FREQUENCY, in dB."""
    table = read_table(path, GAIN_RECORD)
    frequencies = table["frequency"]
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise MeasureError(f"{path}: {frequency} Hz is outside {frequencies[0]:.3g} to {frequencies[-1]:.3g} Hz")
    output = np.abs(table["outr"] + 1j * table["outi"])
    summing = np.abs(table["inr"] + 1j * table["ini"])
    if np.any(summing <= 0):
        raise MeasureError(f"{path}: no summing-node signal")
    gain_db = 20 * np.log10(output / summing)
    return float(np.interp(math.log10(frequency), np.log10(frequencies), gain_db))


def read_values(path, keys):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            try:
                key, value = fields
                values[key] = float(value)
            except ValueError:
                raise MeasureError(f"{path}:{number}: expected a name and a number: {line.strip()}")
    missing = [key for key in keys if key not in values or not math.isfinite(values[key])]
    if missing:
        raise MeasureError(f"{path}: missing {missing}")
    return values


def input_noise(values):
    """Differential input-referred noise: the frozen hold's output noise and the sampled 2kT/(beta Cs)."""
    if not 0 < values["beta"] <= 1:
        raise MeasureError(f"feedback factor {values['beta']} is out of range")
    temperature = values["temperature_c"] + 273.15
    sampled = 2 * BOLTZMANN * temperature / (values["beta"] * 0.5 * (values["cs_p"] + values["cs_n"]))
    held = values["onoise_total"] ** 2
    return math.sqrt(held + sampled), math.sqrt(held), math.sqrt(sampled)


def read_contributions(path):
    """Integrated output noise of the whole run and of each noise source, from ngspice's print."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    total, sources = None, {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields or not fields[0].startswith("onoise_total"):
                continue
            if len(fields) != 3 or fields[1] != "=":
                raise MeasureError(f"{path}:{number}: expected a name, = and a number: {line.strip()}")
            try:
                value = float(fields[2])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()}")
            if not math.isfinite(value) or value < 0:
                raise MeasureError(f"{path}:{number}: not a noise figure: {line.strip()}")
            if fields[0] == "onoise_total":
                total = value
            else:
                sources[fields[0][len("onoise_total") + 1:]] = value
    if total is None or total <= 0:
        raise MeasureError(f"{path}: no onoise_total")
    if not sources:
        raise MeasureError(f"{path}: no noise sources")
    return total, sources


def device_noise(sources):
    """Keep each device's total: drop an entry that extends another by '.' or '_' (id, 1overf, thermal)."""
    devices = {}
    for name, value in sources.items():
        cuts = [k for k, char in enumerate(name) if char in "._"]
        if any(name[:cut] in sources for cut in cuts):
            continue
        path = name.split(".", 1)[1] if name[:2] in ("m.", "r.") else name
        if path.startswith("r.") or path.startswith("xdut."):
            path = path.split(".", 1)[1]
        devices[path] = value
    return devices


def noise_groups(total, sources, closure=NOISE_CLOSURE):
    """Output noise of each device group in V rms; the devices must add up to the total in power."""
    groups = {name: 0.0 for name, _ in NOISE_GROUPS}
    groups["other"] = 0.0
    devices = device_noise(sources)
    for path, value in devices.items():
        group = next((name for name, prefixes in NOISE_GROUPS if path.startswith(prefixes)), "other")
        groups[group] += value ** 2
    power = sum(groups.values())
    if abs(power - total ** 2) > closure * total ** 2:
        raise MeasureError(f"devices add up to {math.sqrt(power) * 1e6:.2f} uV against a total of "
                           f"{total * 1e6:.2f} uV")
    return {name: math.sqrt(value) for name, value in groups.items()}


def loop_figures(directory):
    frequency, gain = read_loop(os.path.join(directory, "loop_dm"))
    margin, unity = phase_margin(frequency, gain)
    print(f"ugf_dm_mhz = {unity / 1e6:.6g}")
    print(f"pm_dm_deg = {margin:.6g}")

    margins = {}
    for name in COMMON_MODE_LOOPS:
        frequency, gain = read_loop(os.path.join(directory, f"loop_{name}"))
        margin, unity = phase_margin(frequency, gain)
        print(f"t_{name}_1khz = {abs(np.interp(3.0, np.log10(frequency), np.abs(gain))):.6g}")
        print(f"ugf_{name}_mhz = {unity / 1e6:.6g}")
        print(f"pm_{name}_deg = {margin:.6g}")
        margins[name] = margin
    worst = min(margins, key=margins.get)
    print(f"worst common-mode loop: {worst}")
    print(f"pm_cm_deg = {margins[worst]:.6g}")
    return margins[worst]


def noise_figures(directory):
    values = read_values(os.path.join(directory, "noise.txt"), NOISE_KEYS)
    total, held, sampled = input_noise(values)
    print(f"beta = {values['beta']:.6g}")
    print(f"cs_pf = {0.5 * (values['cs_p'] + values['cs_n']) * 1e12:.6g}")
    print(f"held_uv = {held * 1e6:.6g}")
    print(f"sampled_uv = {sampled * 1e6:.6g}")
    print(f"vn_uv = {total * 1e6:.6g}")

    # Break the held noise down by device group
    output, sources = read_contributions(os.path.join(directory, "contributions.txt"))
    if abs(output - values["onoise_total"]) > 1e-3 * output:
        raise MeasureError(f"contributions.txt gives {output * 1e6:.3f} uV, noise.txt {values['onoise_total'] * 1e6:.3f} uV")
    for name, value in sorted(noise_groups(output, sources).items(), key=lambda item: -item[1]):
        print(f"held_{name}_uv = {value * 1e6:.6g}")


def gain_figures(directory):
    """OTA gain holding each full-scale polarity; a0_db is the lower."""
    gains = {}
    for polarity in ("pos", "neg"):
        print(f"frozen: {polarity} full-scale hold")
        check_holds(os.path.join(directory, f"holds_{polarity}.txt"))
        common_mode_figures(directory, f"_{polarity}")
        gains[polarity] = open_loop_gain(os.path.join(directory, f"gain_{polarity}.txt"))
        print(f"a0_{polarity}_db = {gains[polarity]:.6g}")
    print(f"a0_db = {min(gains.values()):.6g}")
    return min(gains.values())


def range_figures(directory, places=RANGE_PLACES, tolerance=RANGE_TOLERANCE):
    """Lowest OTA gain over the hold input range: settled, 0.1 V below and 0.1 V above, both polarities.

    Each shifted hold must sit within TOLERANCE of its intended distance from the settled hold of
    the same polarity, or the run is void.
    """
    gains = {}
    for polarity in ("pos", "neg"):
        settled = frozen_common_mode(os.path.join(directory, f"holds_{polarity}.txt"))
        gains[polarity] = open_loop_gain(os.path.join(directory, f"gain_{polarity}.txt"))
        for place, shift in places.items():
            tag = f"{place}_{polarity}"
            print(f"frozen: {polarity} full-scale hold, common mode {shift * 1e3:+.0f} mV")
            check_holds(os.path.join(directory, f"holds_{tag}.txt"))
            common_mode_figures(directory, f"_{tag}")
            reached = frozen_common_mode(os.path.join(directory, f"holds_{tag}.txt")) - settled
            print(f"xcm_shift_{tag}_mv = {reached * 1e3:.6g}")
            if abs(reached - shift) > tolerance:
                raise MeasureError(f"{tag} hold common mode moved {reached * 1e3:+.1f} mV, "
                                   f"not {shift * 1e3:+.0f} mV")
            gains[tag] = open_loop_gain(os.path.join(directory, f"gain_{tag}.txt"))
            print(f"a0_{tag}_db = {gains[tag]:.6g}")
    worst = min(gains, key=gains.get)
    print(f"lowest gain over the hold input range: {worst}")
    print(f"a0_range_db = {gains[worst]:.6g}")
    return gains[worst]


def main(argv=None):
    parser = argparse.ArgumentParser(description="hastyhold frozen-hold figures")
    parser.add_argument("figures", choices=["gain", "loop", "noise"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)

    print(f"frozen: {args.figures} figures from {args.dir}")
    try:
        if args.figures == "gain":
            gain_figures(args.dir)
            range_figures(args.dir)
            return 0
        worst, node = check_holds(os.path.join(args.dir, "holds.txt"))
        print(f"hold_dev_mv = {worst * 1e3:.6g}")
        common_mode_figures(args.dir)
        if args.figures == "loop":
            loop_figures(args.dir)
        else:
            noise_figures(args.dir)
    except MeasureError as error:
        print(f"frozen: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
