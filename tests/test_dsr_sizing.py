"""Sizing on the built tables"""

from pathlib import Path

import pytest

from dsr import equations as eq
from dsr.size import SizingError, figures, load_seeds, rows, solve
from dsr.tables import load

TABLE = Path(__file__).resolve().parents[1] / "build" / "dsr" / "lut.npz"
SLOW_TABLE = TABLE.with_name("lut_ss85.npz")
SLOW_COLD_TABLE = TABLE.with_name("lut_ss_cold.npz")

NAMES = {
    "hh_ota": ["Mtail", "Minput_p", "Minput_n", "Mpcasc_p", "Mpcasc_n", "Mncasc_p", "Mncasc_n",
               "Mload_p", "Mload_n", "Mdrive_p", "Mdrive_n", "Msource_p", "Msource_n",
               "Mnull_p", "Mnull_n", "Cmiller_p", "Cmiller_n", "Cload_p", "Cload_n"],
    "hh_bootsw": ["Mswitch", "Cboot"],
    "hh_sampnet": ["Mbottom", "Mcm_p", "Mcm_n"] + [f"Cs_{s}{i}" for s in "pn" for i in range(1, 5)],
    "hh_cmfb": ["Csense_p", "Csense_n", "Crefresh_p", "Crefresh_n"],
}


def load_table(path, what):
    assert path.is_file(), f"{path} is missing: build it with 'make lut' before this test"
    print(f"{what} from {path}")
    return load(path)


@pytest.fixture(scope="module")
def tables():
    return load_table(TABLE, "tables")


@pytest.fixture(scope="module")
def slow_tables():
    return load_table(SLOW_TABLE, "slow tables")


@pytest.fixture(scope="module")
def slow_cold():
    return load_table(SLOW_COLD_TABLE, "ss -40 C tables")


@pytest.fixture(scope="module")
def sized(tables, slow_tables, slow_cold):
    seeds = load_seeds()
    result = solve(seeds, tables, slow_tables)
    return seeds, result, figures(seeds, result, slow_cold)


def test_table_is_plausible(tables):
    print("kit devices at known bias points")
    nfet, pfet = tables["nfet"], tables["pfet"]
    strong_n = nfet.value("id", 0.15, 1.8, 0.9, 0.0)
    strong_p = pfet.value("id", 0.15, 1.8, 0.9, 0.0)
    assert 300e-6 < strong_n < 700e-6
    assert 2.0 < strong_n / strong_p < 5.0
    assert 0.5 < nfet.value("vth", 0.5, 0.9, 0.9, 0.0) < 0.8
    # Body bias raises the threshold
    assert nfet.value("vth", 0.5, 0.9, 0.9, 0.6) > nfet.value("vth", 0.5, 0.9, 0.9, 0.0) + 0.05
    # Gate capacitance grows with L; 2/3 Cox W L is 2.8 fF/um at 0.5 um
    assert 2.5e-15 < nfet.value("cgg", 0.5, 1.0, 0.9, 0.0) < 5e-15
    assert nfet.value("cgg", 1.0, 1.0, 0.9, 0.0) > 1.5 * nfet.value("cgg", 0.5, 1.0, 0.9, 0.0)


def test_sizing_meets_its_gates(sized):
    seeds, result, out = sized
    print(f"beta {result['beta']:.3f}, noise {out['vn_total'] * 1e6:.1f} uV, "
          f"slow settling {out['t_slow'] * 1e9:.1f} ns")
    for name, passed, gates, text in out["checks"]:
        if gates:
            assert passed, f"{name}: {text}"
    assert result["beta"] >= 0.8
    assert out["a0_min"] == pytest.approx(eq.a0_min_bits(10, result["beta"]))
    assert result["devices"]["Minput"].vdsat >= seeds["ota"]["vdsat_min"]
    assert result["devices"]["Minput"].gm == pytest.approx(result["gm1"], rel=0.02)

    # Load the output stage with the output capacitor and the MDAC
    assert result["cl"] > seeds["ota"]["cload"] + seeds["sampling"]["load"]


def test_slow_switch_estimate(tables, slow_tables, sized):
    print("bottom-plate switch at ss 85 C against the typical table")
    seeds, result, out = sized
    slow = slow_tables["nfet"]
    assert (slow.corner, slow.temp) == ("ss", 85.0)
    bottom = result["devices"]["Mbottom"]
    top = seeds["sampling"]["vcmx_slow"] + seeds["sampling"]["vcmx_span"]
    vdd_min = seeds["converter"]["vdd_min"]
    # The estimate is the slow table's 1/gds at vds = 0 over the width, with the source at the top
    expected = 1.0 / slow.value("gds", bottom.L, vdd_min - top, 0.0, top) / bottom.width
    assert out["r_bottom_slow"] == pytest.approx(expected, rel=1e-9)
    assert out["r_bottom_slow"] <= seeds["sampling"]["bottom_switch"] * 1.01
    # The slow table reads 20 to 45 % above the typical one at the same bias
    typical = 1.0 / tables["nfet"].value("gds", bottom.L, vdd_min - top, 0.0, top) / bottom.width
    assert 1.2 < out["r_bottom_slow"] / typical < 1.45


def test_rows_have_every_device(sized):
    seeds, result, _ = sized
    table = rows(seeds, result)
    found = {}
    for cell, device, model, width, length, fingers, count, reason in table:
        found.setdefault(cell, []).append(device)
        assert float(width) > 0 and float(length) > 0 and reason
        assert abs(float(width) * 100 - round(float(width) * 100)) < 1e-6
        if "01v8" in model:
            base = device.split("_")[0]
            assert fingers == seeds["devices"][base]["nf"]
            assert model.endswith(seeds["devices"][base]["kind"].replace("fet", "fet_01v8"))
            assert float(length) >= 0.15
    assert found == NAMES


def test_low_threshold_devices(tables):
    print("low-threshold tables against the standard devices")
    for kind in ("nfet", "pfet"):
        standard, low = tables[kind], tables[f"{kind}_lvt"]
        assert low.model.endswith("_lvt")
        assert low.value("vth", 0.5, 0.9, 0.9, 0.0) < standard.value("vth", 0.5, 0.9, 0.9, 0.0) - 0.05
        assert low.value("id", 0.5, 0.7, 0.9, 0.0) > standard.value("id", 0.5, 0.7, 0.9, 0.0)
    # The kit has no pfet_01v8_lvt shorter than 0.35 um
    assert tables["pfet_lvt"].L[0] == pytest.approx(0.35)
    assert tables["nfet_lvt"].L[0] == pytest.approx(0.15)


def test_tail_headroom_at_the_slow_cold_corner(sized, tables):
    seeds, result, out = sized
    print(f"tail headroom {out['tail_room']:.3f} V, input VSG {out['tail_vsg']:.3f} V, "
          f"tail vdsat {out['tail_vdsat']:.3f} V at ss -40 C")
    assert out["tail_cm"] == pytest.approx(seeds["ota"]["hold_cm_slow_cold"] + seeds["ota"]["hold_range"])
    # The slow, cold pair needs more VSG than the typical one, and the room closes the supply
    assert out["tail_vsg"] > result["devices"]["Minput"].vgs + 0.05
    assert out["tail_room"] == pytest.approx(seeds["converter"]["vdd_min"] - out["tail_cm"] - out["tail_vsg"])

    # A typical table in place of the ss -40 C one is refused
    with pytest.raises(SizingError, match="ss -40 C"):
        figures(seeds, result, tables)
