"""Look-up tables on synthetic data"""

import numpy as np
import pytest

from dsr import lut
from dsr.size import layout, main as size_main, size_switch, summing_top, tail_headroom
from dsr.tables import PARAMS, TableError, load

# Unequal axis lengths, so that a swapped axis changes the shape
AXES = {
    "L": np.array([0.15, 0.5, 1.0]),
    "vsb": np.array([0.0, 0.6]),
    "vds": np.array([0.0, 0.3, 0.9, 1.2]),
    "vgs": np.linspace(0.0, 1.8, 181),
}


def threshold(L, vsb):
    return 0.4 + 0.1 * L + 0.2 * vsb


def synthetic(scale):
    """Square law above threshold: id = scale / L * (vgs - vt)^2 * (1 + vds), per um."""
    L, vsb, vds, vgs = np.meshgrid(*AXES.values(), indexing="ij")
    overdrive = np.clip(vgs - threshold(L, vsb), 0.0, None)
    table = {
        "id": scale / L * overdrive ** 2 * (1 + vds),
        "gm": 2 * scale / L * overdrive * (1 + vds),
        "gds": scale / L * overdrive ** 2 + 1e-9,
        "gmbs": 0.2 * scale / L * overdrive,
        "vth": threshold(L, vsb),
        "vdsat": 0.02 + 0.5 * overdrive,
        "cgg": 1e-15 * (1 + 2 * L) + 0 * vgs,
        "cdd": 0.7e-15 + 0 * vgs,
        "css": 1.3e-15 + 0.1e-15 * vsb + 0 * vgs,
    }
    return table


@pytest.fixture
def table_file(tmp_path):
    path = tmp_path / "lut.npz"
    lut.save(path, {"nfet": synthetic(100e-6), "pfet": synthetic(30e-6)}, "tt", 27.0, AXES)
    return path


def test_lookup_on_grid_and_between(table_file):
    print("synthetic table: values on and between grid points")
    tables = load(table_file)
    nfet = tables["nfet"]
    assert nfet.corner == "tt" and nfet.temp == 27.0
    # On the grid: 100u / 0.5 * (1.2 - 0.45 - 0.12)^2 * 1.9 = 200u * 0.3969 * 1.9 = 150.822 uA/um
    assert nfet.value("id", 0.5, 1.2, 0.9, 0.6) == pytest.approx(150.822e-6, rel=1e-9)
    # Swapped vds and vsb would read 200u * (1.2 - 0.45 - 0.18)^2 * 1.6 = 104.0 uA/um
    assert nfet.value("id", 0.5, 1.2, 0.9, 0.6) != pytest.approx(103.97e-6, rel=1e-2)
    # The pfet arrays are their own
    assert tables["pfet"].value("id", 0.5, 1.2, 0.9, 0.6) == pytest.approx(0.3 * 150.822e-6, rel=1e-9)
    # Halfway in vgs the lookup is linear between the two grid values
    low = nfet.value("gm", 1.0, 1.1, 0.3, 0.0)
    high = nfet.value("gm", 1.0, 1.2, 0.3, 0.0)
    assert nfet.value("gm", 1.0, 1.15, 0.3, 0.0) == pytest.approx((low + high) / 2, rel=1e-9)
    # Linear in L between 0.5 and 1.0: cgg 2 fF and 3 fF give 2.5 fF at 0.75
    assert nfet.value("cgg", 0.75, 0.9, 0.9, 0.0) == pytest.approx(2.5e-15, rel=1e-9)


def test_bias_and_width(table_file):
    print("synthetic table: bias for a vdsat or gm/Id target and the width for a current")
    nfet = load(table_file)["nfet"]
    # vdsat 0.12 = 0.02 + 0.5 (vgs - vt) with vt = 0.45 at L 0.5, vsb 0: vgs = 0.65
    vgs = nfet.vgs_for(0.5, 0.9, 0.0, vdsat=0.12)
    assert vgs == pytest.approx(0.65, abs=1e-9)
    # gm/Id = 2 / (vgs - vt) = 10 gives vgs = 0.45 + 0.2 = 0.65 too
    assert nfet.vgs_for(0.5, 0.9, 0.0, gm_id=10.0) == pytest.approx(0.65, abs=2e-3)
    # id at 0.65 V: 200u * 0.04 * 1.9 = 15.2 uA/um, so 100 uA needs 6.579 um
    width = 100e-6 / nfet.value("id", 0.5, vgs, 0.9, 0.0)
    assert width == pytest.approx(6.579, rel=1e-3)
    with pytest.raises(TableError):
        nfet.vgs_for(0.5, 0.9, 0.0, vdsat=5.0)
    with pytest.raises(TableError):
        nfet.value("id", 3.0, 1.0, 0.9, 0.0)


def test_missing_table_fails(tmp_path, table_file, capsys):
    print("missing typical, slow or slow and cold table")
    with pytest.raises(TableError, match="not found"):
        load(tmp_path / "absent.npz")
    absent = str(tmp_path / "absent.npz")
    present = str(table_file)
    for typical, slow, slow_cold in ((absent, present, present), (present, absent, present),
                                     (present, present, absent)):
        assert size_main(["--lut", typical, "--slow-lut", slow, "--slow-cold-lut", slow_cold,
                          "--out", str(tmp_path / "s.csv")]) == 1
        assert not (tmp_path / "s.csv").exists()
    with pytest.raises(SystemExit):
        size_main(["--lut", present, "--slow-cold-lut", present, "--out", str(tmp_path / "s.csv")])
    # A typical table given as the slow one fails too
    capsys.readouterr()
    assert size_main(["--lut", present, "--slow-lut", present, "--slow-cold-lut", present,
                      "--out", str(tmp_path / "s.csv")]) == 1
    assert "need ss" in capsys.readouterr().err
    assert not (tmp_path / "s.csv").exists()


def test_tail_headroom_with_the_well_on_vdd(table_file):
    print("synthetic table: tail headroom above a pair whose well is on VDD")
    pfet = load(table_file)["pfet"]
    # id = 30u / 0.5 * ov^2 * 1.3 = 78u ov^2 per um at vds 0.3, so 3.12 uA/um is ov = 0.2 V.
    # vt = 0.45 + 0.2 vsb and vsb is the headroom: room = 1.62 - 0.25 - (0.65 + 0.2 room),
    # 1.2 room = 0.72, room = 0.6 V, VSG = 0.77 V. With no body effect room would be 0.72 V.
    room, vsg = tail_headroom(pfet, 0.5, 3.12e-6, 0.3, 1.62, 0.25)
    assert room == pytest.approx(0.6, abs=1e-3)
    assert vsg == pytest.approx(0.77, abs=1e-3)
    # A common mode 0.1 V higher takes 0.1 / 1.2 = 83.3 mV of headroom, not 0.1 V; off the vsb
    # grid the table interpolates the current linearly, which costs about 4 mV here
    higher, _ = tail_headroom(pfet, 0.5, 3.12e-6, 0.3, 1.62, 0.35)
    assert room - higher == pytest.approx(0.08333, abs=5e-3)
    # A density that the table never reaches fails
    with pytest.raises(TableError):
        tail_headroom(pfet, 0.5, 1.0, 0.3, 1.62, 0.3)


def test_switch_width_from_the_slow_table(tmp_path, table_file):
    print("synthetic tables: switch width from the slow table at the top of the summing-node range")
    path = tmp_path / "slow.npz"
    lut.save(path, {"nfet": synthetic(50e-6), "pfet": synthetic(15e-6)}, "ss", 85.0, AXES)
    slow = load(path)["nfet"]
    typical = load(table_file)["nfet"]
    device = {"cell": "hh_sampnet", "L": 0.15, "nf": 13}

    # Source at 0.5 + 0.1 V, gate at 1.62 V: vt = 0.4 + 0.015 + 0.12 = 0.535, overdrive 0.485,
    # gds = 50u / 0.15 * 0.485^2 + 1n = 78.409 uS/um, so 26 ohm needs 12753.6 / 26 = 490.52 um
    top = summing_top({"vcmx_slow": 0.5, "vcmx_span": 0.1})
    assert top == pytest.approx(0.6)
    sized = size_switch(typical, "Mbottom", device, 1.62 - top, top, 26.0, "test", slow)
    assert sized.width == pytest.approx(490.52, rel=1e-3)
    # The typical table alone, at twice the conductance, gives half the width
    alone = size_switch(typical, "Mbottom", device, 1.62 - top, top, 26.0, "test")
    assert alone.width == pytest.approx(245.26, rel=1e-3)
    # Loads come from the typical table: cdd 0.7 fF/um
    assert sized.cdd == pytest.approx(0.7e-15 * 490.52, rel=1e-3)


def test_garbled_table_fails(tmp_path, table_file):
    print("garbled tables")
    noise = tmp_path / "noise.npz"
    noise.write_bytes(b"not a table at all" * 10)
    with pytest.raises(TableError):
        load(noise)

    data = dict(np.load(table_file))
    cases = {
        "missing parameter": {k: v for k, v in data.items() if k != "pfet__gds"},
        "wrong shape": {**data, "nfet__id": data["nfet__id"][:, :, :, :-1]},
        "not a number": {**data, "nfet__cgg": np.full_like(data["nfet__cgg"], np.nan)},
        "axis order": {**data, "vds": data["vds"][::-1]},
        "no current": {**data, "pfet__id": np.zeros_like(data["pfet__id"])},
        "wrong polarity": {**data, "nfet__id": data["nfet__id"][..., ::-1] + 1e-9},
    }
    for name, arrays in cases.items():
        path = tmp_path / f"{name.replace(' ', '_')}.npz"
        np.savez(path, **arrays)
        with pytest.raises(TableError):
            load(path)


def test_sweep_output_checks(tmp_path):
    print("sweep output from the simulator")
    with pytest.raises(TableError, match="no"):
        lut.read_sweep(tmp_path / "nfet_b0_d0.txt", "nfet")
    names = [f"{lut.device_path('nfet', i)}[{p}]" for i in range(len(lut.LENGTHS)) for p in lut.RAW]
    short = tmp_path / "short.txt"
    short.write_text(" v-sweep " + " ".join(names) + "\n" + " 0.0" * (1 + len(names)) + "\n")
    with pytest.raises(TableError, match="rows"):
        lut.read_sweep(short, "nfet")
    renamed = tmp_path / "renamed.txt"
    renamed.write_text(" v-sweep " + " ".join(names[1:] + names[:1]) + "\n")
    with pytest.raises(TableError, match="columns"):
        lut.read_sweep(renamed, "nfet")


def test_parameters_cover_the_sweep():
    assert set(PARAMS) == set(lut.PARAMS)
    assert 0.9 in lut.VDS_GRID and 0.0 in lut.VSB_GRID
    assert {0.15, 0.18, 0.25, 0.35, 0.4, 0.5, 0.75, 1.0, 1.5, 2.0} <= set(lut.LENGTHS)
    assert set(lut.MODELS) == {"nfet", "pfet", "nfet_lvt", "pfet_lvt"}
    assert lut.lengths_of("nfet") == lut.LENGTHS
    assert lut.lengths_of("pfet_lvt")[0] == 0.35
    assert lut.lengths_of("nfet_lvt")[0] == 0.15


def test_lengths_by_device(tmp_path):
    print("synthetic table: a device with its own length axis")
    short = {**AXES, "L": {"nfet": AXES["L"], "pfet": AXES["L"][1:]}}
    pfet = {name: array[1:] for name, array in synthetic(30e-6).items()}
    path = tmp_path / "lengths.npz"
    lut.save(path, {"nfet": synthetic(100e-6), "pfet": pfet}, "tt", 27.0, short)
    tables = load(path)
    assert list(tables["pfet"].L) == [0.5, 1.0]
    # 30u / 0.5 * (1.2 - 0.45 - 0.12)^2 * 1.9 = 45.247 uA/um, as in the shared axis
    assert tables["pfet"].value("id", 0.5, 1.2, 0.9, 0.6) == pytest.approx(45.247e-6, rel=1e-4)
    with pytest.raises(TableError, match="outside"):
        tables["pfet"].value("id", 0.15, 1.2, 0.9, 0.0)

    # A length axis that does not fit the arrays, and a file without pfet, both fail
    data = dict(np.load(path))
    wrong = tmp_path / "wrong.npz"
    np.savez(wrong, **{**data, "pfet__L": AXES["L"]})
    with pytest.raises(TableError, match="shape"):
        load(wrong)
    alone = tmp_path / "alone.npz"
    kept = {k: v for k, v in data.items() if not k.startswith("pfet__")}
    np.savez(alone, **{**kept, "kinds": np.array(["nfet"]), "models": data["models"][:1]})
    with pytest.raises(TableError, match="no table for pfet"):
        load(alone)


def test_layout_in_seeded_fingers():
    # 71.3 um in 12 fingers: 5.94 um each, 71.28 um in all
    assert layout(71.3, 12) == (71.28, 12)
    # Fingers wider than 10 um are kept when seeded
    assert layout(532.0, 40) == (532.0, 40)


def test_layout_grid():
    # 79.357 um: 8 fingers of 9.92 um, 79.36 um in all
    assert layout(79.357) == (79.36, 8)
    assert layout(10.0) == (10.0, 1)
    width, fingers = layout(10.013)
    assert fingers == 2 and width / fingers <= 10.0
    assert layout(0.004) == (0.01, 1)
