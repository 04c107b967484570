# ============================================================================
# test_logic.py  logic testbenches, d_cosim smoke deck, power and timing
# ============================================================================
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
BENCHES = ROOT / "tests" / "logic"
FAILED = re.compile(r"^failed checks = (\d+)\s*$", re.MULTILINE)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# ---------------------------------------------------------------- helpers
def failed_checks(output):
    """The failure count printed by a testbench; a missing count is an error."""
    found = FAILED.findall(output)
    if len(found) != 1:
        raise AssertionError("testbench printed no failure count:\n" + output[-2000:])
    return int(found[0])


def run_bench(tmp_path, bench, *arguments, extra=()):
    assert RTL, "no RTL sources"
    binary = tmp_path / bench
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(binary), str(BENCHES / f"{bench}.sv"), *extra, *RTL],
        capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(binary), *arguments],
                         capture_output=True, text=True, timeout=600, cwd=tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


def measures(log):
    values = {}
    for name, value in re.findall(rf"^(\w+)\s+=\s+({NUMBER})", log, re.MULTILINE):
        values[name] = float(value)
    return values


def test_failure_count_is_required():
    assert failed_checks("x\nfailed checks = 0\n") == 0
    assert failed_checks("failed checks = 3\n") == 3
    with pytest.raises(AssertionError):
        failed_checks("FAIL something\n")


# ---------------------------------------------------------------- unit testbenches
@pytest.mark.parametrize("bench", ["tb_johnson", "tb_pi_dsm", "tb_lock"])
def test_unit_bench(tmp_path, bench):
    output = run_bench(tmp_path, bench)
    assert failed_checks(output) == 0, output


# ---------------------------------------------------------------- closed loop on the behavioural model
LOOP_CASES = ["cold", "cold_early", "cold_late", "carry", "fast_table", "reach_band0",
              "fail_low", "fail_low_far", "fail_high", "fail_high_far",
              "warm", "warm_off1", "warm_off3",
              "preset5", "preset5_margin4", "drift", "drift_slow", "drift_preset5", "reset_phases",
              "hop_up", "hop_down", "hop_gear1", "hop_clamp",
              "clamps", "slip_lock", "slip_post_hop", "rail_high", "rail_low"]


@pytest.mark.parametrize("case", LOOP_CASES)
def test_loop_case(tmp_path, case):
    output = run_bench(tmp_path, "tb_loop", f"+case={case}", extra=[str(BENCHES / "loop_model.sv")])
    assert failed_checks(output) == 0, output


# ---------------------------------------------------------------- warm start
@pytest.mark.parametrize("case", ["wrapper", "registers"])
def test_warm_start(tmp_path, case):
    output = run_bench(tmp_path, "tb_warm", f"+case={case}",
                       extra=[str(ROOT / "benches" / "cosim" / "lesca_loop_cosim.sv")])
    assert failed_checks(output) == 0, output


def test_warm_unknown_case_fails(tmp_path):
    output = run_bench(tmp_path, "tb_warm", "+case=garbled",
                       extra=[str(ROOT / "benches" / "cosim" / "lesca_loop_cosim.sv")])
    assert failed_checks(output) > 0


# Listed miss: gear 1 alone lasts 64 updates with its averaging window, so the warm start
# locks at cycle 192, not by 110
@pytest.mark.xfail(strict=True, reason="warm-start lock rises at cycle 192, after gear 1 and one lock window")
def test_loop_warm_lock_rise(tmp_path):
    output = run_bench(tmp_path, "tb_loop", "+case=warm_lock_110", extra=[str(BENCHES / "loop_model.sv")])
    assert failed_checks(output) == 0, output


def test_loop_unknown_case_fails(tmp_path):
    output = run_bench(tmp_path, "tb_loop", "+case=garbled", extra=[str(BENCHES / "loop_model.sv")])
    assert failed_checks(output) > 0


# ---------------------------------------------------------------- d_cosim smoke deck
def test_cosim_smoke():
    built = subprocess.run(["make", "-s", "cosim"], cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert built.returncode == 0, built.stdout + built.stderr
    run = subprocess.run(["ngspice", "-b", "tests/cases/cosim_smoke.sp"], cwd=ROOT,
                         capture_output=True, text=True, timeout=300)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    values = measures(log)
    wanted = ["fine_reset", "fine_warm", "band_warm", "band_before", "fine_early", "fine_late", "release",
              "dco_on", "gear1_at", "gear1_end", "gear2_at", "band4", "band3", "band2", "band1", "band0", "bias_on",
              "pd_high", "pd_low", "fail_flag"]
    missing = [name for name in wanted if name not in values]
    assert not missing, f"measures missing: {missing}\n{log[-2000:]}"

    # Fine count is 64 * v / 1.2
    count = {name: 64 * values[name] / 1.2 for name in ("fine_reset", "fine_warm", "fine_early", "fine_late")}
    assert count["fine_reset"] == pytest.approx(32, abs=0.1)
    assert count["fine_warm"] == pytest.approx(40, abs=0.1)
    assert count["fine_early"] >= 41.0, count
    assert count["fine_late"] <= 39.5, count

    # Band 16 until the warm codes, which reach the bank on the ninth rising edge after rst_n
    assert values["band_before"] > 0.6 and values["band_warm"] > 0.6

    # Divider release on a falling edge (every 10 ns) plus the 300 ps model delay, two
    # cycles of DCO wait after dco_en and eleven rising edges after rst_n (52 ns)
    offset = (values["release"] - 0.3e-9) % 10e-9
    assert min(offset, 10e-9 - offset) < 0.1e-9, values["release"]
    assert values["release"] == pytest.approx(160.3e-9, abs=0.1e-9)
    assert values["release"] - values["dco_on"] == pytest.approx(25e-9, abs=0.1e-9)
    assert values["gear1_at"] == pytest.approx(values["release"] - 5e-9, abs=0.1e-9)
    # Gear 1 runs 32 updates and four one-sided windows of 33, which never turn, so it returns
    # to gear 0 for 128 updates, and the second gear 1 hands over after its own last window
    assert values["gear1_end"] - values["gear1_at"] == pytest.approx(1650e-9, abs=1e-9)
    assert values["gear2_at"] - values["gear1_end"] == pytest.approx(2920e-9, abs=1e-9)

    band = sum(1 << bit for bit in range(5) if values[f"band{bit}"] > 0.6)
    assert band == 10
    assert values["bias_on"] > 0.6 and values["pd_high"] > 0.6
    assert values["pd_low"] < 0.6 and values["fail_flag"] < 0.6


# ---------------------------------------------------------------- power script
def test_logic_power(tmp_path):
    environment = dict(os.environ, LOGIC_POWER_DIR=str(tmp_path / "power"))
    run = subprocess.run([str(ROOT / "tools" / "logic_power.sh")], cwd=ROOT, env=environment,
                         capture_output=True, text=True, timeout=900)
    assert run.returncode == 0, run.stderr
    lines = [line for line in run.stdout.splitlines() if "=" in line]
    assert len(lines) == 1 and lines[0].startswith("logic_mw = "), run.stdout
    assert 0.1 < float(lines[0].split("=")[1]) < 20.0


def test_logic_power_fails_without_the_routed_design(tmp_path):
    environment = dict(os.environ, LESCA_FLOW_DIR=str(tmp_path / "flow"), LOGIC_POWER_DIR=str(tmp_path / "power"))
    environment.pop("LOGIC_RTL_DIR", None)
    run = subprocess.run([str(ROOT / "tools" / "logic_power.sh")], cwd=ROOT, env=environment,
                         capture_output=True, text=True, timeout=300)
    assert run.returncode != 0
    assert "logic_mw" not in run.stdout


# 1024 sg13g2_inv_1 cells, each from an input into the script's 5 fF output load. Every
# net toggles at 0.1 of the 10 ns clock, 1e7 transitions a second. Each transition costs
# C V^2 / 2 = 3.6 fJ in the load plus the cell's own internal energy, which the kit's
# typical library gives as 1.52 to 1.95 fJ at the smallest input slew for loads of 1 to
# 23.4 fF. The script must report 1024 * 1e7 * (5.12 to 5.55 fJ) = 0.0524 to 0.0568 mW.
INVERTERS = 1024
TRANSITIONS = 0.1 / 10e-9
LOAD_ENERGY = 0.5 * 5e-15 * 1.2 ** 2
INVERTER_ENERGY = (1.52e-15, 1.95e-15)


def test_logic_power_known_answer(tmp_path):
    environment = dict(os.environ, LOGIC_RTL_DIR=str(BENCHES / "power_inverters"),
                       LOGIC_POWER_DIR=str(tmp_path / "power"))
    run = subprocess.run([str(ROOT / "tools" / "logic_power.sh")], cwd=ROOT, env=environment,
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    lines = [line for line in run.stdout.splitlines() if "=" in line]
    assert len(lines) == 1 and lines[0].startswith("logic_mw = "), run.stdout
    reported = float(lines[0].split("=")[1])
    low, high = (INVERTERS * TRANSITIONS * (LOAD_ENERGY + energy) * 1e3 for energy in INVERTER_ENERGY)
    assert low * 0.99 <= reported <= high * 1.01, (reported, low, high)


def test_logic_power_fails_on_bad_rtl(tmp_path):
    broken = tmp_path / "rtl"
    broken.mkdir()
    shutil.copy(ROOT / "rtl" / "lesca_ctrl.sv", broken / "lesca_ctrl.sv")
    (broken / "lesca_ctrl.sv").write_text((broken / "lesca_ctrl.sv").read_text().replace("endmodule", ""))
    environment = dict(os.environ, LOGIC_RTL_DIR=str(broken), LOGIC_POWER_DIR=str(tmp_path / "power"))
    run = subprocess.run([str(ROOT / "tools" / "logic_power.sh")], cwd=ROOT, env=environment,
                         capture_output=True, text=True, timeout=900)
    assert run.returncode != 0
    assert "logic_mw" not in run.stdout


# ---------------------------------------------------------------- timing script
TIMING = ROOT / "tools" / "logic_timing.sh"


def slack_figures(output):
    return {name: float(value) for name, value in re.findall(rf"^(\w+) = ({NUMBER})$", output, re.MULTILINE)}


@pytest.mark.parametrize("report", ["timing_report.log", "timing_report_swapped.log"])
def test_timing_parser_known_report(report):
    run = subprocess.run([str(TIMING), "--parse", "slow", str(BENCHES / report)],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    assert slack_figures(run.stdout) == {"setup_slack_slow_ns": 1.25, "hold_slack_slow_ns": -0.031,
                                         "recovery_slack_slow_ns": -2.5, "removal_slack_slow_ns": 0.1}


@pytest.mark.parametrize("report", ["timing_report_no_setup.log", "no_such_report.log"])
def test_timing_parser_bad_report_fails(report):
    run = subprocess.run([str(TIMING), "--parse", "slow", str(BENCHES / report)],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert "slack" not in run.stdout


def test_logic_timing_prints_both_corners(tmp_path):
    environment = dict(os.environ, LOGIC_TIMING_DIR=str(tmp_path / "timing"))
    run = subprocess.run([str(TIMING)], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=900)
    assert run.returncode == 0, run.stderr
    figures = slack_figures(run.stdout)
    wanted = {f"{check}_slack_{corner}_ns" for check in ("setup", "hold", "recovery", "removal")
              for corner in ("slow", "fast")}
    assert set(figures) == wanted, run.stdout


def test_logic_timing_fails_on_bad_rtl(tmp_path):
    broken = tmp_path / "rtl"
    broken.mkdir()
    shutil.copy(ROOT / "rtl" / "lesca_ctrl.sv", broken / "lesca_ctrl.sv")
    (broken / "lesca_ctrl.sv").write_text((broken / "lesca_ctrl.sv").read_text().replace("endmodule", ""))
    environment = dict(os.environ, LOGIC_RTL_DIR=str(broken), LOGIC_TIMING_DIR=str(tmp_path / "timing"))
    run = subprocess.run([str(TIMING)], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=900)
    assert run.returncode != 0
    assert "slack" not in run.stdout
