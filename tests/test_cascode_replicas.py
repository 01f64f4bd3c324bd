"""Cascode bias replicas against the OTA devices"""

from pathlib import Path

import pytest

from test_schematic_sizes import CELLS, instances, number

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "netlist" / "hh_bias.spice"

# replica in hh_bias, device it copies in hh_ota
REPLICAS = [
    ("Mbpcin", "Minput_p"),
    ("Mbpcrep", "Mpcasc_p"),
    ("Mbncrep", "Mncasc_p"),
]


@pytest.fixture(scope="module")
def cells():
    return {cell: instances(CELLS / f"{cell}.sch") for cell in ("hh_bias", "hh_ota")}


@pytest.mark.parametrize("replica, original", REPLICAS)
def test_replica_geometry(replica, original, cells):
    copy, device = cells["hh_bias"][replica], cells["hh_ota"][original]
    print(f"{replica} against {original}: {copy['model']} L {copy['L']}, {device['model']} L {device['L']}")

    # Threshold and length must match for the VSG to track
    assert copy["model"] == device["model"], f"{replica} is {copy['model']}, {original} is {device['model']}"
    assert number(copy, "L") == pytest.approx(number(device, "L")), f"{replica} L differs from {original}"


def test_input_replica_is_one_finger(cells):
    copy, device = cells["hh_bias"]["Mbpcin"], cells["hh_ota"]["Minput_p"]
    finger = number(device, "W") / number(device, "nf", default="1")
    print(f"Mbpcin W {copy['W']} against a Minput finger of {finger:.3f} um")
    assert number(copy, "W") == pytest.approx(finger, rel=1e-3)


def test_no_resistor_in_cascode_bias():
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
    for replica in ("XMbpcrep", "XMbncrep"):
        assert replica in devices, f"{replica} is not in {NETLIST}"
        bias_nodes |= set(devices[replica][1:4])
    resistors = [fields for fields in devices.values() if "res_high_po" in " ".join(fields) or "res_xhigh_po" in " ".join(fields)]
    print(f"{len(resistors)} resistors in hh_bias, cascode bias on {', '.join(sorted(bias_nodes))}")
    for fields in resistors:
        touched = bias_nodes & set(fields[1:3])
        assert not touched, f"{fields[0]} sits on {', '.join(sorted(touched))}, so the cascode bias follows the resistor corner"
