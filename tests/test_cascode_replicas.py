"""Cascode bias replicas against the OTA devices"""

from pathlib import Path

import pytest

from test_schematic_sizes import CELLS, instances, number

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "netlist" / "hh_bias.spice"

# replica, device it copies, and the cells they sit in
REPLICAS = [
    ("Mbpcin", "Mcmo1rep", "hh_bias"),
    ("Mbpcrep", "Mpcasc_p", "hh_ota"),
    ("Mbncrep", "Mncasc_p", "hh_ota"),
]
# VBP and VBN mirrors from the 20 uA reference
REFERENCE = 20e-6
DENSITY_TOLERANCE = 0.05


@pytest.fixture(scope="module")
def cells():
    return {cell: instances(CELLS / f"{cell}.sch") for cell in ("hh_bias", "hh_ota")}


@pytest.mark.parametrize("replica, original, cell", REPLICAS)
def test_replica_geometry(replica, original, cell, cells):
    copy, device = cells["hh_bias"][replica], cells[cell][original]
    print(f"{replica} against {original}: {copy['model']} L {copy['L']}, {device['model']} L {device['L']}")

    # Threshold and length must match for the VSG to track
    assert copy["model"] == device["model"], f"{replica} is {copy['model']}, {original} is {device['model']}"
    assert number(copy, "L") == pytest.approx(number(device, "L")), f"{replica} L differs from {original}"


def mirrored(cells, name, diode):
    device, reference = cells["hh_bias"][name], cells["hh_bias"][diode]
    assert number(device, "L") == pytest.approx(number(reference, "L")), f"{name} L differs from {diode}"
    return REFERENCE * number(device, "W") / number(reference, "W")


def test_vcmo1_replica_density(cells):
    # Mbpcin takes what Msrc_bpc gives less what Mbpcrep passes to Msink_bpc
    bias = cells["hh_bias"]
    current = mirrored(cells, "Msrc_bpc", "Mbpdiode") - mirrored(cells, "Msink_bpc", "Mrefdiode")
    reference = mirrored(cells, "Msrc_cmo1", "Mbpdiode")
    density = current / number(bias["Mbpcin"], "W")
    target = reference / number(bias["Mcmo1rep"], "W")
    print(f"Mbpcin {current * 1e6:.1f} uA, {density * 1e6:.2f} uA/um; Mcmo1rep {target * 1e6:.2f} uA/um")
    assert density == pytest.approx(target, rel=DENSITY_TOLERANCE)


def test_resistors_in_cascode_bias():
    # Only Rbpc may touch a cascode bias node, in series with the VCMO1 replica. A drop that
    # sets a whole bias level follows the resistor corner by about 11 % each way.
    assert NETLIST.is_file(), f"{NETLIST} is missing: run 'make netlist' first"

    # Join continuation lines, then look at every resistor's terminals
    cards = []
    for line in NETLIST.read_text().splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    devices = {card.split()[0]: card.split() for card in cards if card.startswith("X")}
    bias_nodes = set()
    for replica in ("XMbpcrep", "XMbncrep", "XMbpcin"):
        assert replica in devices, f"{replica} is not in {NETLIST}"
        bias_nodes |= set(devices[replica][1:4])
    bias_nodes -= {"VDD", "VSS"}
    resistors = [fields for fields in devices.values() if "res_high_po" in " ".join(fields) or "res_xhigh_po" in " ".join(fields)]
    print(f"{len(resistors)} resistors in hh_bias, cascode bias on {', '.join(sorted(bias_nodes))}")
    touching = {fields[0]: set(fields[1:3]) for fields in resistors if bias_nodes & set(fields[1:3])}
    assert set(touching) == {"XRbpc"}, f"resistors on the cascode bias: {sorted(touching)}"
    assert touching["XRbpc"] == {"BPCT", "BPCD"}, f"XRbpc sits on {sorted(touching['XRbpc'])}"
    assert devices["XMbpcin"][1:4] == ["BPCD", "BPCD", "VSS"], "Mbpcin is not a diode from BPCD to VSS"
