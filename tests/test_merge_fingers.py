# ============================================================================
# test_merge_fingers.py  merged fingers of the extracted core
# ============================================================================
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import merge_fingers  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "merge"


def merged():
    lines = merge_fingers.merge((CASES / "extracted.spice").read_text(), (CASES / "schematic.spice").read_text())
    return {line.split()[0]: line for line in lines if line.split() and line.split()[-1].startswith("pre_layout")}


def parameters(line):
    return {key: merge_fingers.value(text) for key, _, text in
            (word.partition("=") for word in line.split() if "=" in word and not word.startswith("pre"))}


# ---------------------------------------------------------------- known answers
def test_alternating_fingers_sum_areas_by_net():
    line = merged()["X0"]
    assert line.split()[1:5] == ["na", "g", "nb", "VSS"]
    values = parameters(line)
    assert values["w"] == pytest.approx(6e-6)
    assert values["ng"] == 2
    assert values["ad"] == pytest.approx(0.57e-12 + 0.57e-12)
    assert values["as"] == pytest.approx(1.02e-12 + 1.02e-12)
    assert values["pd"] == pytest.approx(2 * 3.38e-6)
    assert values["ps"] == pytest.approx(2 * 6.68e-6)


def test_blocks_of_one_device_merge_and_take_its_name():
    devices = merged()
    assert "XM1" in devices and "XM2" in devices
    assert parameters(devices["XM1"])["w"] == pytest.approx(8e-6)
    assert parameters(devices["XM1"])["ng"] == 2
    assert parameters(devices["XM2"])["ng"] == 1
    assert devices["XM2"].split()[1:4] == ["OUTN", "OUTP", "TAIL"]


def test_two_schematic_matches_keep_the_extracted_name():
    assert "X0" in merged() and "XSW" not in merged()


def test_lone_device_and_other_lines_pass():
    lines = merge_fingers.merge((CASES / "extracted.spice").read_text(), (CASES / "schematic.spice").read_text())
    assert "X6 na nb VSS cap_cmim l=6.05u w=6.05u" in lines
    assert "Cw1 OUTP VSS 5.9e-14" in lines
    assert sum(1 for line in lines if "sg13_lv_nmos" in line) == 4
    assert parameters(merged()["XG"])["w"] == pytest.approx(1e-6)


def test_different_gates_do_not_merge():
    text = (CASES / "extracted.spice").read_text().replace("X1 nb g na", "X1 nb h na")
    lines = merge_fingers.merge(text, (CASES / "schematic.spice").read_text())
    assert sum(1 for line in lines if " na " in line and "nmos" in line) == 2


# ---------------------------------------------------------------- bad input
def test_missing_width_fails():
    text = (CASES / "extracted.spice").read_text().replace(" w=1u l=0.13u", " l=0.13u")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(text, (CASES / "schematic.spice").read_text())


def test_garbled_number_fails():
    text = (CASES / "extracted.spice").read_text().replace("ad=0.2p", "ad=zz")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(text, (CASES / "schematic.spice").read_text())


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "merge_fingers.py"), str(tmp_path / "none.spice"),
                           str(CASES / "schematic.spice"), str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "out.spice").exists()
