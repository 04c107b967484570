# ============================================================================
# test_power.py  supply split of the power bench
# ============================================================================
import subprocess
import sys
from pathlib import Path

import pytest

from benches import power
from benches.spicebench import BenchError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def split(name):
    ports, body = power.pll_lines(CASES / name)
    return ports, power.split_supplies(ports, body)


# ---------------------------------------------------------------- netlist
def test_ports_are_read_across_continuation_lines():
    ports, _ = power.pll_lines(CASES / "power_pll.spice")
    assert ports == ["REFIN", "OUT", "VDD", "VSS"]


def test_every_block_gets_its_own_supply():
    _, lines = split("power_pll.spice")
    placed = {line.split()[0]: line.split() for line in lines}
    assert placed["Xdco_top"][-3:] == ["vdd_dco", "vssa", "lesca_dco"]
    assert placed["Xbias_top"][1:3] == ["vdd_bias", "vssa"]
    assert placed["Xbuf0_top"][4] == "vdd_buffers"
    assert placed["Xbbpd_top"][6] == "vdd_bbpd"


def test_internal_nets_are_renamed_and_ports_kept():
    _, lines = split("power_pll.spice")
    placed = {line.split()[0]: line.split() for line in lines}
    assert placed["Xdiv2_top"][1:3] == ["pll_dcop", "pll_dcon"]
    assert placed["Xrefbuf_top"][1] == "refin"
    assert placed["XCload_top"] == ["XCload_top", "out", "vssa", "cap_cmim", "w=8u", "l=8u"]
    assert placed["Cwire_fb_top"] == ["Cwire_fb_top", "pll_fb", "vssa", "5f"]


def test_loads_take_no_supply_of_their_own():
    _, lines = split("power_pll.spice")
    assert not any("vdd_" in line for line in lines if line.startswith(("XC", "Cwire")))


def test_missing_block_fails():
    with pytest.raises(BenchError, match="bbpd"):
        split("power_pll_missing.spice")


def test_missing_netlist_fails():
    with pytest.raises((BenchError, OSError)):
        power.pll_lines(CASES / "power_absent.spice")


def test_project_netlist_splits_into_every_block():
    _, lines = power.pll_lines()
    placed = power.split_supplies(*power.pll_lines())
    supplies = {word for line in placed for word in line.split() if word.startswith("vdd_")}
    assert supplies == {f"vdd_{group}" for group in set(power.GROUPS.values())}


# ---------------------------------------------------------------- bench
def test_power_bench_refuses_another_kit():
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "power.py")], capture_output=True, text=True,
                          cwd=ROOT, env={"PATH": "/usr/bin:/bin", "PDK": "nokit", "PDK_ROOT": "/opt/pdk"})
    assert done.returncode != 0
    assert "nokit" in done.stderr
    assert " = " not in done.stdout


# ---------------------------------------------------------------- power measures
def resistive_log(tmp_path, loads):
    """ngspice log of power_measures on resistive blocks fed through the 1 ohm paths."""
    lines = ["* power measures on resistive blocks", "Vdd vdd_src 0 1.2"]
    for group, ohms in loads.items():
        lines += [f"Rdd_{group} vdd_src vdd_{group} {power.SUPPLY_OHMS}", f"Rload_{group} vdd_{group} 0 {ohms}"]
    lines += [".control", "tran 1n 100n", *power.power_measures(sorted(loads), 20e-9, 80e-9), ".endc", ".end"]
    deck = tmp_path / "measures.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    assert done.returncode == 0, done.stderr
    return done.stdout


def test_block_power_has_a_known_answer(tmp_path):
    # 119 ohm behind 1 ohm draws 10 mA at 1.19 V, 59 ohm draws 20 mA at 1.18 V
    blocks = power.block_powers(resistive_log(tmp_path, {"dco": 119, "div2": 59}), ["dco", "div2"])
    assert blocks["dco"] == pytest.approx(11.9, rel=1e-3)
    assert blocks["div2"] == pytest.approx(23.6, rel=1e-3)


def test_block_power_missing_measure_fails(tmp_path):
    log = resistive_log(tmp_path, {"dco": 119})
    with pytest.raises(BenchError, match="div2_w"):
        power.block_powers(log, ["dco", "div2"])


def test_block_power_that_is_not_positive_fails():
    with pytest.raises(BenchError, match="no power"):
        power.block_powers("dco_w = 1.2e-2\ndiv2_w = -3e-3\n", ["dco", "div2"])
