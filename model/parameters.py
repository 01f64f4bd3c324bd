"""Model parameters from the block runs"""

import os
import re

import numpy as np

from .blocks import BlockError, frozen, measure, read_rows, read_values


TRANSFER_RECORD = ["summing", "out", "common"]

# the bench's input network and the spread of levels that the switch probes cover
SOURCE_RESISTANCE = 50.0
SIDE_LEVELS = (0.65, 1.15)

HOLD_KEYS = ["tail_a", "source_a", "miller_f", "internal_load_f", "mdac_load_f", "temperature_c",
             "gain_mid", "beta", "cm_to_dm", "onoise_total"]
SWITCH_KEYS = ["r_bottom", "cs_unit_f"]


class Parameter:
    def __init__(self, value, unit, source, about):
        self.value, self.unit, self.source, self.about = value, unit, source, about

    def as_dict(self):
        value = self.value.tolist() if isinstance(self.value, np.ndarray) else self.value
        return {"value": value, "unit": self.unit, "source": self.source, "about": self.about}


def core_capacitances(netlist):
    """Sampling capacitors and wiring capacitance of each side, from the extracted core.

    Returns the MIM units between each summing node and its bottom plate, their width and
    length, and the summed wiring capacitance on XP, XN, AP and AN.
    """
    if not os.path.isfile(netlist):
        raise BlockError(f"{netlist}: no such file")
    units = {"p": [], "n": []}
    wiring = {"XP": 0.0, "XN": 0.0, "ap": 0.0, "an": 0.0}
    inside = False
    with open(netlist) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if fields[0].lower() == ".subckt":
                inside = len(fields) > 1 and fields[1] == "hh_core"
                continue
            if fields[0].lower() == ".ends":
                inside = False
                continue
            if not inside:
                continue
            if "sky130_fd_pr__cap_mim_m3_1" in fields:
                pins = set(fields[1:3])
                size = dict(re.findall(r"(\w+)=([\d.eE+-]+)", line.lower()))
                for side, pair in (("p", {"XP", "ap"}), ("n", {"XN", "an"})):
                    if pins == pair:
                        units[side].append((float(size["w"]), float(size["l"])))
            elif fields[0].lower().startswith("c") and len(fields) >= 4:
                try:
                    value = float(fields[3])
                except ValueError:
                    raise BlockError(f"{netlist}: unreadable capacitor: {line.strip()}")
                for node in fields[1:3]:
                    if node in wiring:
                        wiring[node] += value
    if not units["p"] or len(units["p"]) != len(units["n"]):
        raise BlockError(f"{netlist}: sampling units {len(units['p'])} on P and {len(units['n'])} on N")
    sizes = set(units["p"] + units["n"])
    if sizes != {(12.0, 12.0)}:
        raise BlockError(f"{netlist}: sampling units are {sorted(sizes)}, the block reads a 12 x 12 um unit")
    return len(units["p"]), len(units["n"]), wiring


def switch_parameters(directory):
    """Input-switch resistance against level on each side, bottom-plate switch and injection steps."""
    values = read_values(os.path.join(directory, "switch.txt"), SWITCH_KEYS)
    ron = read_rows(os.path.join(directory, "ron.txt"), 3, minimum=3)
    injection = read_rows(os.path.join(directory, "injection.txt"), 3, minimum=3)
    if np.any(ron[:, 1:] <= 0) or np.any(ron[:, 1:] > 1e3):
        raise BlockError("switch: on-resistance outside 0 to 1 kohm")
    if values["r_bottom"] <= 0 or values["cs_unit_f"] <= 0:
        raise BlockError("switch: bottom-plate resistance or unit capacitance not positive")
    if np.ptp(ron[:, 0]) < 0.9 * (SIDE_LEVELS[1] - SIDE_LEVELS[0]):
        raise BlockError("switch: on-resistance levels do not cover the input range")
    return values, ron, injection


def hold_parameters(directory):
    """Frozen-hold figures and the OTA's DC transfer (summing node, output and its common mode)."""
    values = read_values(os.path.join(directory, "block.txt"), HOLD_KEYS)
    if not 0 < values["beta"] <= 1:
        raise BlockError(f"hold: feedback factor {values['beta']} out of range")
    try:
        frozen.check_holds(os.path.join(directory, "holds.txt"))
        table = measure.read_table(os.path.join(directory, "transfer.txt"), TRANSFER_RECORD)
    except measure.MeasureError as error:
        raise BlockError(f"hold: {error}")
    transfer = np.column_stack([table[name] for name in TRANSFER_RECORD])
    if transfer.shape[0] < 5:
        raise BlockError(f"hold: {transfer.shape[0]} points in the DC transfer")
    if np.ptp(transfer[:, 1]) < 0.8:
        raise BlockError(f"hold: DC transfer spans {np.ptp(transfer[:, 1]):.3f} V, short of the swing")
    return values, transfer


def transfer_fit(transfer, degree=3):
    """Summing node against held output as a polynomial through zero output, signed so that 1/A is positive.

    The inverse gain 1/A(v) is its derivative, and the OTA gain at zero output is one over its
    slope there.
    """
    summing, output = transfer[:, 0], transfer[:, 1]
    fit = np.polyfit(output, summing, degree)
    fit[-1] = 0.0
    slope = np.polyder(fit)
    if np.polyval(slope, 0.0) < 0:
        fit, slope = -fit, -slope
    ends = np.polyval(slope, [output.min(), output.max()])
    if np.polyval(slope, 0.0) <= 0 or np.any(ends <= 0):
        raise BlockError("hold: DC transfer is not monotonic over the swing")
    return fit, slope


def swing_gains(transfer, slope):
    """OTA gain at zero output, and the lower of the gains at the two ends of the swing."""
    output = transfer[:, 1]
    ends = 1.0 / np.polyval(slope, [output.min(), output.max()])
    return float(1.0 / np.polyval(slope, 0.0)), float(ends.min())
