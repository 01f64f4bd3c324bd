"""Bootstrapped-switch device stress"""

import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, read_table  # noqa: E402


INSTANCES = ["input_p", "input_n", "flip_p", "flip_n"]

# hh_bootsw devices: name, drain, gate, source, bulk, type
DEVICES = [
    ("Mswitch", "in", "gate", "out", "vss", "nmos"),
    ("Mcharge", "top", "gate", "vdd", "top", "pmos"),
    ("Mdischarge", "bottom", "onb", "vss", "vss", "nmos"),
    ("Minput", "bottom", "gate", "in", "vss", "nmos"),
    ("Mtop", "gate", "lift", "top", "top", "pmos"),
    ("Mpullup", "lift", "gate", "top", "top", "pmos"),
    ("Mstart", "lift", "on", "bottom", "vss", "nmos"),
    ("Mhold", "lift", "gate", "bottom", "vss", "nmos"),
    ("Mprotect", "gate", "vdd", "guard", "vss", "nmos"),
    ("Moff", "guard", "onb", "vss", "vss", "nmos"),
    ("Mpreset", "vdd", "onb", "release", "vss", "nmos"),
    ("Msense", "release", "guard", "vss", "vss", "nmos"),
    ("Mkeep", "bottom", "release", "vss", "vss", "nmos"),
]

# A channel counts as off while the gate is less than 0.3 V above both source and
# drain (NMOS), or less than 0.3 V below both (PMOS). 0.3 V is under the threshold
# of every 1.8 V device at every corner, so a channel that is only starting to form
# already has its gate-bulk voltage counted.
ON_MARGIN = 0.3

# The deck starts from a DC operating point in which no bootstrap capacitor holds
# its charge, so the first two clock cycles are not read.
START_NS = 100.0

PAIRS = ["gate-source", "gate-drain", "drain-source", "gate-bulk"]

# PH1E and PH1EB reach no bootstrapped switch, so they have columns of their own.
EXTRA_PHASES = ["phase_ph1e", "phase_ph1eb"]


def nets():
    found = []
    for device in DEVICES:
        for net in device[1:5]:
            if net not in found:
                found.append(net)
    return found


def columns():
    return [f"{instance}_{net}" for instance in INSTANCES for net in nets()] + EXTRA_PHASES


def phase_swing(table):
    """Largest swing of a phase line from the opposite rail: (value, column, index).

    A phase line that rises above VDD or dips below VSS puts more than the supply across
    its driver and across every gate that it drives, so max(V - VSS, VDD - V) is read.
    """
    vdd = table["input_p_vdd"]
    vss = table["input_p_vss"]
    lines = [f"{instance}_{phase}" for instance in ("input_p", "flip_p") for phase in ("on", "onb")]
    best = None
    for name in lines + EXTRA_PHASES:
        swing = np.maximum(table[name] - vss, vdd - table[name])
        index = int(swing.argmax())
        if best is None or swing[index] > best[0]:
            best = (float(swing[index]), name, index)
    return best


def device_stress(terminals, kind):
    """Largest |Vgs|, |Vgd|, |Vds|, off-state |Vgb| and junction forward bias, with the index of each."""
    drain, gate, source, bulk = terminals
    vgs = gate - source
    vgd = gate - drain
    sign = 1.0 if kind == "nmos" else -1.0
    off = (sign * vgs < ON_MARGIN) & (sign * vgd < ON_MARGIN)
    traces = [np.abs(vgs), np.abs(vgd), np.abs(drain - source), np.where(off, np.abs(gate - bulk), 0.0)]
    peaks = [(float(trace.max()), int(trace.argmax())) for trace in traces]
    forward = np.maximum(sign * (bulk - source), sign * (bulk - drain))
    return peaks, float(forward.max())


def stress(table):
    """Stress of every device of every instance, as rows of (instance, device, peaks, forward)."""
    rows = []
    for instance in INSTANCES:
        for name, drain, gate, source, bulk, kind in DEVICES:
            terminals = [table[f"{instance}_{net}"] for net in (drain, gate, source, bulk)]
            peaks, forward = device_stress(terminals, kind)
            rows.append((instance, name, peaks, forward))
    return rows


def worst(rows):
    """The largest voltage over all rows: (value, instance, device, pair, index)."""
    best = None
    for instance, name, peaks, _ in rows:
        for pair, (value, index) in zip(PAIRS, peaks):
            if best is None or value > best[0]:
                best = (value, instance, name, pair, index)
    if best is None:
        raise MeasureError("no devices to read")
    return best


def trim(table, start):
    keep = table["time"] >= start
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"fewer than two points after {start * 1e9:.1f} ns")
    return {name: values[keep] for name, values in table.items()}


def read_netlist(path):
    """MOSFETs of an xschem subcircuit netlist as (name, drain, gate, source, bulk, type)."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    found = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("XM"):
            continue
        model = fields[5]
        kind = "nmos" if "nfet" in model else "pmos" if "pfet" in model else None
        if kind is None:
            raise MeasureError(f"{path}: {fields[0]} has model {model}")
        found.append((fields[0][1:], *[net.lower() for net in fields[1:5]], kind))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="bootstrapped-switch device stress")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--record", default="stress.txt")
    parser.add_argument("--start", type=float, default=START_NS, help="first time read, ns")
    args = parser.parse_args(argv)

    path = os.path.join(args.dir, args.record)
    print(f"stress: reading {path} from {args.start:g} ns")
    try:
        table = trim(read_table(path, ["time"] + columns()), args.start * 1e-9)
        rows = stress(table)
        value, instance, name, pair, index = worst(rows)
    except MeasureError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1

    # per-device table
    time = table["time"]
    print(f"stress: {time.size} points, {time[0] * 1e9:.2f} to {time[-1] * 1e9:.2f} ns")
    print(f"{'instance':9s} {'device':11s} {'vgs':>6s} {'vgd':>6s} {'vds':>6s} {'vgb_off':>7s} {'fwd':>6s}")
    for row_instance, row_name, peaks, forward in rows:
        values = " ".join(f"{peak:6.3f}" for peak, _ in peaks[:3])
        print(f"{row_instance:9s} {row_name:11s} {values} {peaks[3][0]:7.3f} {forward:6.3f}")

    forward_max = max(row[3] for row in rows)
    print(f"worst: {instance} {name} {pair} {value:.4f} V at {time[index] * 1e9:.3f} ns")
    print(f"vmax_v = {value:.6g}")
    swing, line, swing_index = phase_swing(table)
    print(f"phase line: {line} swings {swing:.4f} V from the opposite rail at {time[swing_index] * 1e9:.3f} ns")
    print(f"phase_swing_v = {swing:.6g}")
    print(f"junction_fwd_v = {forward_max:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
