import numpy as np
import pytest

from grove_edge import tables

LENGTHS = ("0.15", "0.3")


def device(name, length):
    return tables.load(f"{name}_l{length}")


def at(table, vgs):
    index = int(np.argmin(np.abs(table["vgs"] - vgs)))
    assert abs(table["vgs"][index] - vgs) < 1e-6
    return index


@pytest.mark.parametrize("name", tables.DEVICES)
@pytest.mark.parametrize("length", LENGTHS)
def test_device_table(name, length):
    table = device(name, length)
    assert table["vgs"][0] == 0 and table["vgs"][-1] == pytest.approx(1.8)
    assert np.all(np.diff(table["id_per_w"]) > 0)
    assert np.all(table["ft"] > 0)

    # gm/ID from weak inversion down to strong inversion
    low = table["vgs"] <= 1.0
    assert np.all((table["gm_id"][low] > 2) & (table["gm_id"][low] < 35))
    strong = table["vgs"] >= 1.0
    assert np.all(np.diff(table["gm_id"][strong]) < 0)


@pytest.mark.parametrize("length", LENGTHS)
def test_lvt_stronger_than_regular(length):
    lvt = device("nfet_01v8_lvt", length)
    regular = device("nfet_01v8", length)
    assert lvt["id_per_w"][at(lvt, 0.6)] > regular["id_per_w"][at(regular, 0.6)]


def test_short_channel_is_faster():
    for name in tables.DEVICES:
        short, long = device(name, "0.15"), device(name, "0.3")
        assert short["ft"][at(short, 1.2)] > long["ft"][at(long, 1.2)]


def test_starved_nand_delay():
    table = tables.load("starved_nand_delay")
    currents = np.unique(table["i_starve_ua"])
    loads = np.unique(table["c_load_ff"])
    assert len(currents) >= 5 and len(loads) >= 3
    assert len(table["i_starve_ua"]) == len(currents) * len(loads)
    for edge in ("tpd_rise_ps", "tpd_fall_ps"):
        assert np.all(table[edge] > 0)
        for load in loads:
            rows = table["c_load_ff"] == load
            order = np.argsort(table["i_starve_ua"][rows])
            assert np.all(np.diff(table[edge][rows][order]) < 0)
        for current in currents:
            rows = table["i_starve_ua"] == current
            order = np.argsort(table["c_load_ff"][rows])
            assert np.all(np.diff(table[edge][rows][order]) > 0)


def test_tables_carry_banner():
    for path in tables.TABLES.glob("*.csv"):
        first = path.read_text().splitlines()[0]
        assert first.startswith("#") and "python3 -m grove_edge.tables" in first


def test_garbled_table_raises():
    with pytest.raises(ValueError):
        tables.load("garbled_table", folder=tables.ROOT / "tests" / "cases")


def test_missing_column_raises(tmp_path):
    (tmp_path / "starved_nand_delay.csv").write_text(
        "# no fall delays\ni_starve_ua,c_load_ff,tpd_rise_ps\n50,20,480\n")
    with pytest.raises(ValueError):
        tables.load("starved_nand_delay", folder=tmp_path)


def test_missing_table_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        tables.load("nfet_01v8_l9", folder=tmp_path)
