# ============================================================================
# test_devtables.py  sanity of the committed device tables
# ============================================================================
from pathlib import Path

import pytest

from tools import devtables

TABLES = devtables.TABLES
CASES = Path(__file__).resolve().parent / "cases"


def gmid(device):
    return devtables.load_table(TABLES / f"{device}_gmid.csv", devtables.GMID_COLUMNS)


def curve(rows, length, name):
    return [row[name] for row in rows if row["l_um"] == length]


def thresholds():
    rows = devtables.load_table(TABLES / "vt.csv", devtables.VT_COLUMNS)
    return {(row["device"], row["l_um"]): row["vt_v"] for row in rows}


def delays():
    rows = devtables.load_table(TABLES / "inverter_delay.csv", devtables.DELAY_COLUMNS)
    return {(row["corner"], row["cell"], row["load_ff"]): row for row in rows}


# ---------------------------------------------------------------- gm/ID tables
@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_every_length_is_swept(device):
    rows = gmid(device)
    assert sorted({row["l_um"] for row in rows}) == devtables.LENGTHS_UM
    assert len(rows) == 4 * 49


@pytest.mark.parametrize("device", ["nmos", "pmos"])
@pytest.mark.parametrize("length", devtables.LENGTHS_UM)
def test_weak_inversion_gm_id(device, length):
    rows = gmid(device)
    vgs = curve(rows, length, "vgs_v")
    ratio = curve(rows, length, "gm_id_per_v")
    weak = [value for gate, value in zip(vgs, ratio) if gate <= 0.15]
    assert all(20 < value < 35 for value in weak)


@pytest.mark.parametrize("device", ["nmos", "pmos"])
@pytest.mark.parametrize("length", devtables.LENGTHS_UM)
def test_gm_id_falls_above_threshold(device, length):
    rows = gmid(device)
    vt = thresholds()[(f"sg13_lv_{device}", length)]
    above = [value for gate, value in zip(curve(rows, length, "vgs_v"), curve(rows, length, "gm_id_per_v"))
             if gate >= vt]
    assert len(above) > 20
    assert all(later < earlier for earlier, later in zip(above, above[1:]))


@pytest.mark.parametrize("length", devtables.LENGTHS_UM)
def test_nmos_carries_more_current_than_pmos(length):
    nmos, pmos = gmid("nmos"), gmid("pmos")
    gates = curve(nmos, length, "vgs_v")
    assert gates == curve(pmos, length, "vgs_v")
    for gate, n_current, p_current in zip(gates, curve(nmos, length, "id_per_w_ua_um"),
                                          curve(pmos, length, "id_per_w_ua_um")):
        if gate >= 0.5:
            assert n_current > p_current


def test_short_nmos_known_values():
    rows = [row for row in gmid("nmos") if row["l_um"] == 0.13]
    full = rows[-1]
    assert full["vgs_v"] == pytest.approx(1.2)
    assert 250 < full["id_per_w_ua_um"] < 500
    assert 1.2 < full["cgg_ff_per_um"] < 2.5
    assert 40 < max(row["ft_ghz"] for row in rows) < 100


def test_threshold_range():
    table = thresholds()
    for (device, length), vt in table.items():
        assert 0.2 < vt < 0.55, (device, length)
    assert 0.35 < table[("sg13_lv_nmos", 0.13)] < 0.6
    assert 0.3 < table[("sg13_lv_pmos", 0.13)] < 0.6


# ---------------------------------------------------------------- inverter delay
def test_delay_grows_with_load():
    table = delays()
    for corner in devtables.CORNERS:
        for cell in devtables.CELLS:
            for name in ("tpdr_ps", "tpdf_ps", "slew_r_ps", "slew_f_ps"):
                values = [table[(corner, cell, load)][name] for load in devtables.LOADS_FF]
                assert all(later > earlier for earlier, later in zip(values, values[1:])), (corner, cell, name)


def test_delay_corner_order_and_size():
    table = delays()
    for cell in devtables.CELLS:
        for load in devtables.LOADS_FF:
            for name in ("tpdr_ps", "tpdf_ps"):
                assert table[("fast", cell, load)][name] < table[("typ", cell, load)][name] \
                    < table[("slow", cell, load)][name]
        assert table[("typ", "sg13g2_inv_2", 50)]["tpdr_ps"] < table[("typ", "sg13g2_inv_1", 50)]["tpdr_ps"]
    typical = table[("typ", "sg13g2_inv_1", 10)]
    assert 25 < typical["tpdr_ps"] < 80
    assert 25 < typical["tpdf_ps"] < 80


# ---------------------------------------------------------------- stamps and loader
def test_every_table_carries_the_stamp():
    for path in TABLES.glob("*.csv"):
        assert path.read_text().startswith(devtables.STAMP), path


def test_missing_table_fails(tmp_path):
    with pytest.raises(devtables.TableError, match="does not exist"):
        devtables.load_table(tmp_path / "nmos_gmid.csv", devtables.GMID_COLUMNS)


@pytest.mark.parametrize("case, message", [
    ("devtables_not_a_number.csv", "not a number"),
    ("devtables_not_finite.csv", "not finite"),
    ("devtables_short_row.csv", "fields"),
    ("devtables_no_stamp.csv", "stamp"),
    ("devtables_swapped_columns.csv", "header"),
])
def test_garbled_table_fails(case, message):
    with pytest.raises(devtables.TableError, match=message):
        devtables.load_table(CASES / case, devtables.GMID_COLUMNS)


def test_wrong_kit_is_refused(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(devtables.spicebench.BenchError, match="nokit"):
        devtables.generate()


# ---------------------------------------------------------------- threshold search
def test_self_consistent_vt_known_answer():
    gates = [0.3, 0.4, 0.5, 0.6]
    assert devtables.self_consistent_vt(gates, [0.45, 0.45, 0.45, 0.45]) == pytest.approx(0.45)


def test_self_consistent_vt_without_crossing_fails():
    with pytest.raises(devtables.TableError):
        devtables.self_consistent_vt([0.3, 0.4], [0.9, 0.9])
