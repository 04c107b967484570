# ============================================================================
# test_power.py  supply split of the power bench
# ============================================================================
import subprocess
import sys
from pathlib import Path

import pytest

from benches import loop as loopbench
from benches import looptwo, power, spicebench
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


# ---------------------------------------------------------------- window in the deck
def window_log(tmp_path):
    """ngspice log of the window and power measures on a 10 ns feedback pulse and a 119 ohm block."""
    lines = ["* window measures on a feedback pulse", "Vdd vdd_src 0 1.2",
             f"Rdd_dco vdd_src vdd_dco {power.SUPPLY_OHMS}", "Rload_dco vdd_dco 0 119",
             "Vfb pll_fb 0 PULSE(0 1.2 5n 100p 100p 4.9n 10n)",
             ".control", "tran 10p 80n",
             *power.window_measures(0.6),
             *power.power_measures(["dco"], "$&window_from", "$&window_to"),
             *power.period_measures("dco"), ".endc", ".end"]
    deck = tmp_path / "window.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    assert done.returncode == 0, done.stderr
    return done.stdout


def test_window_starts_on_the_second_feedback_edge(tmp_path):
    # rising edges cross 0.6 V at 5.05, 15.05, 25.05 ns and on; the first is the unplaced edge
    found = spicebench.measures(window_log(tmp_path), ["window_edge0", f"window_edge{power.CYCLES}"])
    assert found["window_edge0"] == pytest.approx(15.05e-9, abs=1e-12)
    assert found[f"window_edge{power.CYCLES}"] == pytest.approx((15.05 + 10 * power.CYCLES) * 1e-9, abs=1e-12)


def test_window_bounds_are_read_from_the_measures(tmp_path):
    # within one 10 ps step of the test deck
    bounds = power.window_bounds(window_log(tmp_path), ["dco"])["dco"]
    assert bounds == pytest.approx((15.05e-9, (15.05 + 10 * power.CYCLES) * 1e-9), abs=10e-12)


def test_window_bounds_missing_fails(tmp_path):
    with pytest.raises(BenchError, match="div2_w"):
        power.window_bounds(window_log(tmp_path), ["dco", "div2"])
    with pytest.raises(BenchError, match="dco_w"):
        power.window_bounds("dco_w = 1.2e-3 from= 1.5e-08\n", ["dco"])


def test_window_power_has_a_known_answer(tmp_path):
    log = window_log(tmp_path)
    assert power.block_powers(log, ["dco"])["dco"] == pytest.approx(11.9, rel=1e-3)
    periods = spicebench.measures(log, [f"dco_w{index}" for index in range(power.CYCLES)])
    assert all(value == pytest.approx(11.9e-3, rel=1e-3) for value in periods.values())


def test_power_deck_is_the_transistor_run_with_a_supply_a_block():
    edges, main = loopbench.reference_schedule(3, 5)
    deck = power.power_body(1.2, 14, 41.2, edges, main, "power_loop")
    placed = loopbench.placed_body(1.2, 14, 41.2, edges, main, power.CYCLES, "power_loop", 0.0,
                                   looptwo.FIRST_ERROR).replace("xpll.", "pll_")
    instance = placed[placed.index("Xpll\n"):placed.index("+ lesca_pll\n") + len("+ lesca_pll\n")]
    kept = [line for line in placed.replace(instance, "").splitlines() if not line.startswith(".save")]
    assert [line for line in kept if line not in deck.splitlines()] == []
    assert "xpll" not in deck.lower()
    for group in set(power.GROUPS.values()):
        assert f"Rdd_{group} vdd_src vdd_{group} {power.SUPPLY_OHMS}" in deck
        assert f"meas tran {group}_w avg p_{group} from=$&window_from to=$&window_to" in deck
    assert deck.index("meas tran window_edge0") > deck.rindex("resume")

    # placed from a zero offset, with no bisected balance and no pull table
    assert "let pull_first = 0.0" in deck.splitlines()
    assert "let target = source_ck + first_after + to_placed - 0.0 - 2e-11" in deck.splitlines()


# ---------------------------------------------------------------- lock in the window
def test_window_in_lock_gives_its_periods_and_counts():
    found = power.window_lock(CASES / "power_window_lock.csv", 5)
    assert found["periods_ns"] == pytest.approx([10.030, 9.998, 10.001, 9.997, 9.955], abs=1e-9)
    assert list(found["counts"]) == [32] * 5
    assert found["period_worst_ps"] == pytest.approx(-45.0, abs=1e-3)


def test_worst_period_is_found_first_or_last_with_its_sign():
    first = power.window_lock(CASES / "power_window_lock_first.csv", 5)
    last = power.window_lock(CASES / "power_window_lock.csv", 5)
    assert first["period_worst_ps"] == pytest.approx(45.0, abs=1e-3)
    assert last["period_worst_ps"] == pytest.approx(-45.0, abs=1e-3)


def test_period_limit_is_one_band_step():
    assert power.PERIOD_LIMIT == pytest.approx(60.625e-12, rel=1e-6)
    found = power.window_lock(CASES / "power_window_period_limit.csv", 5)
    assert abs(found["period_worst_ps"]) == pytest.approx(60.5, abs=1e-3)
    with pytest.raises(BenchError, match="not in lock"):
        power.window_lock(CASES / "power_window_past_limit.csv", 5)


def test_feedback_off_the_reference_fails():
    with pytest.raises(BenchError, match=r"not in lock.*7\.1200 ns \(32\)"):
        power.window_lock(CASES / "power_window_140mhz.csv", 5)


def test_window_ends_after_its_own_periods():
    # the 33 lies in the fifth period
    assert power.window_lock(CASES / "power_window_count33.csv", 4)["count_max"] == 32


@pytest.mark.parametrize("name", ["power_window_count31.csv", "power_window_count33.csv"])
def test_wrong_dco_count_fails(name):
    with pytest.raises(BenchError, match="not in lock"):
        power.window_lock(CASES / name, 5)


@pytest.mark.parametrize("name, reason", [("power_window_garbled.csv", "not a number"),
                                          ("power_window_short.csv", "4 feedback periods, fewer than 5"),
                                          ("power_window_absent.csv", "does not exist")])
def test_missing_garbled_or_short_record_fails(name, reason):
    with pytest.raises(BenchError, match=f"power window: .*{reason}"):
        power.window_lock(CASES / name, 5)
