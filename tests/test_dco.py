# ============================================================================
# test_dco.py  DCO frequency and tuning-table measurements
# ============================================================================
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import dco, dcomeasure, waveform

ROOT = Path(__file__).resolve().parent.parent


def sine(frequency, cycles=8, points=50, delay=0.0, amplitude=0.4):
    time = np.arange(int(cycles * points) + 1) / (points * frequency)
    return time, amplitude * np.sin(2 * math.pi * frequency * (time - delay))


# ---------------------------------------------------------------- crossings
def test_frequency_of_a_sine():
    time, value = sine(3.2e9)
    assert dcomeasure.crossing_frequency(time, value, 0.1e-9) == pytest.approx(3.2e9, rel=1e-4)


def test_frequency_tells_apart_a_factor_of_two():
    time, value = sine(1.6e9, cycles=8, points=100)
    assert dcomeasure.crossing_frequency(time, value, 0.1e-9) == pytest.approx(1.6e9, rel=1e-4)


def test_crossings_are_rising_edges():
    period = 1 / 3.2e9
    time, value = sine(3.2e9, delay=0.1 * period)
    rising = dcomeasure.rising_crossings(time, value)
    falling = dcomeasure.rising_crossings(time, -value)
    assert rising[0] == pytest.approx(0.1 * period, abs=1e-3 * period)
    assert falling[0] == pytest.approx(0.6 * period, abs=1e-3 * period)


def test_crossings_before_start_are_skipped():
    time, value = sine(3.2e9, cycles=8)
    assert dcomeasure.rising_crossings(time, value, 1e-9)[0] >= 1e-9


def test_swing_is_half_peak_to_peak():
    time, value = sine(3.2e9, amplitude=0.35)
    assert dcomeasure.peak_swing(time, value + 1.2) == pytest.approx(0.35, rel=3e-3)


def test_cycle_mean_ignores_partial_cycles():
    time, value = sine(3.2e9, cycles=6.3, points=200)
    current = 4e-3 + 1e-3 * np.cos(2 * math.pi * 6.4e9 * time) + 1e-3 * (value > 0)
    assert dcomeasure.cycle_mean(time, current, value) == pytest.approx(4.5e-3, rel=2e-3)
    assert current.mean() != pytest.approx(4.5e-3, rel=2e-3)


def test_too_few_cycles_fail():
    time, value = sine(3.2e9, cycles=2)
    with pytest.raises(dcomeasure.MeasureError, match="crossings"):
        dcomeasure.crossing_frequency(time, value, 0.0, cycles=4)


def test_flat_waveform_fails():
    time = np.linspace(0, 2e-9, 200)
    with pytest.raises(dcomeasure.MeasureError):
        dcomeasure.crossing_frequency(time, np.full_like(time, 0.05))


def test_garbled_waveforms_fail():
    time, value = sine(3.2e9)
    broken = value.copy()
    broken[10] = np.nan
    with pytest.raises(dcomeasure.MeasureError, match="finite"):
        dcomeasure.crossing_frequency(time, broken)
    with pytest.raises(dcomeasure.MeasureError, match="increase"):
        dcomeasure.crossing_frequency(time[::-1], value)
    with pytest.raises(dcomeasure.MeasureError):
        dcomeasure.crossing_frequency(time[:-1], value)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(dcomeasure.MeasureError, match="cannot read"):
        waveform.read_pairs(tmp_path / "absent.txt", 1, dcomeasure.MeasureError)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time value\n1e-12 0.1\nnot numbers\n")
    with pytest.raises(dcomeasure.MeasureError):
        waveform.read_pairs(garbled, 1, dcomeasure.MeasureError)
    narrow = tmp_path / "narrow.txt"
    narrow.write_text("0 0.1\n1e-12 0.2\n2e-12 0.3\n3e-12 0.4\n")
    with pytest.raises(dcomeasure.MeasureError, match="columns"):
        waveform.read_pairs(narrow, 3, dcomeasure.MeasureError)


# ---------------------------------------------------------------- tuning table
SMALL_LAST = {0: (3.50, 3.45), 1: (3.47, 3.43), 2: (3.44, 3.40)}
SMALL_FIRST = {0: (3.50, 3.45), 1: (3.46, 3.42), 2: (3.44, 3.40)}


@pytest.mark.parametrize("table", [SMALL_LAST, SMALL_FIRST])
def test_smallest_overlap_in_either_order(table):
    assert dcomeasure.overlap_min_mhz(table) == pytest.approx(10.0)


def test_gap_is_negative():
    table = {0: (3.50, 3.45), 1: (3.43, 3.40)}
    assert dcomeasure.overlap_min_mhz(table) == pytest.approx(-20.0)


def test_overlap_does_not_depend_on_fine_direction():
    flipped = {band: pair[::-1] for band, pair in SMALL_LAST.items()}
    assert dcomeasure.overlap_min_mhz(flipped) == pytest.approx(10.0)


def test_coverage_and_margins():
    fmin, fmax = dcomeasure.coverage(SMALL_FIRST)
    assert (fmin, fmax) == (3.40, 3.50)
    low, high = dcomeasure.coverage_margins_pct(3.0, 3.4)
    assert low == pytest.approx(100 * 0.12 / 3.12)
    assert high == pytest.approx(100 * 0.12 / 3.28)
    low, high = dcomeasure.coverage_margins_pct(3.2, 3.2)
    assert low < 0 and high < 0


def test_fine_range_over_band_step():
    table = {0: (3.30, 3.26), 1: (3.28, 3.24), 2: (3.25, 3.22)}
    # steps 20 and 25 MHz, spans 40, 40, 30 MHz
    assert dcomeasure.fine_range_steps_min(table) == pytest.approx(30 / 25)


def test_fine_gain_is_negative_near_center():
    table = {0: (3.30, 3.26), 1: (3.2208, 3.1792), 2: (3.14, 3.10)}
    assert dcomeasure.center_band(table) == 1
    assert dcomeasure.kdco_fine_mhz(table) == pytest.approx(-41.6 / 64)
    assert dcomeasure.kdco_band_mhz(table) == pytest.approx(-80.8)


def test_rising_fine_gain_keeps_its_sign():
    table = {0: (3.18, 3.22), 1: (3.25, 3.29)}
    assert dcomeasure.kdco_fine_mhz(table) == pytest.approx(40 / 64)


@pytest.mark.parametrize("table", [
    {},
    {0: (3.5, 3.4)},
    {0: (3.5, 3.4), 2: (3.3, 3.2)},
    {0: (3.5, 3.4), 1: (3.3, float("nan"))},
    {0: (3.5, 3.4), 1: (3.3,)},
    {0: (3.5, 3.4), 1: ("3.3", 3.2)},
])
def test_garbled_tables_fail(table):
    with pytest.raises(dcomeasure.MeasureError):
        dcomeasure.overlap_min_mhz(table)


def test_table_without_a_fine_end_fails(tmp_path):
    path = tmp_path / "tuning_typ.csv"
    path.write_text("band,fine,f_ghz,swing_v,tail_ma\n0,0,3.55,0.51,4.6\n0,64,3.49,0.50,4.6\n1,0,3.52,0.50,4.6\n")
    with pytest.raises(dcomeasure.MeasureError, match="fine end"):
        dco.read_table(path)


# ---------------------------------------------------------------- settled reads
def test_window_frequency_keeps_inside_the_window():
    time, value = sine(3.2e9, cycles=20)
    late = time >= 3e-9
    chirped = np.where(late, 0.4 * np.sin(2 * math.pi * 3.0e9 * (time - 3e-9)), value)
    assert dco.window_frequency(time, chirped, 0.2e-9, 2.9e-9) == pytest.approx(3.2e9, rel=1e-4)
    assert dco.window_frequency(time, chirped, 3.05e-9, 6.2e-9) == pytest.approx(3.0e9, rel=1e-3)


def test_window_with_too_few_cycles_fails():
    time, value = sine(3.2e9, cycles=20)
    with pytest.raises(dcomeasure.MeasureError, match="crossings"):
        dco.window_frequency(time, value, 1e-9, 1.5e-9)


def test_settled_read_error_is_within_the_window():
    time, value = sine(3.2e9, cycles=20)
    assert dco.window_frequency(time, value, 0.0, time[-1]) == pytest.approx(3.2e9, rel=1e-5)


def run_file(path, start_frequency, settled_frequency, swing=0.45):
    """A run whose frequency moves from start_frequency to settled_frequency until READ_DELAY."""
    time = np.arange(0, dco.RUN_STOP, 3e-12)
    frequency = np.where(time < dco.READ_DELAY, start_frequency, settled_frequency)
    phase = np.concatenate(([0.0], np.cumsum(frequency[:-1] * np.diff(time))))
    differential = 2 * swing * np.sin(2 * math.pi * phase)
    current = 4.5e-3 + 1e-3 * np.cos(4 * math.pi * phase)
    np.savetxt(path, np.column_stack([time, differential, time, 1.2 + differential / 2, time, current]))
    return path


def test_run_is_read_after_it_settles(tmp_path):
    frequency, swing, current = dco.read_run(run_file(tmp_path / "b3_f0.txt", 3.20e9, 3.25e9))
    assert frequency == pytest.approx(3.25e9, rel=2e-4)
    assert swing == pytest.approx(0.45, rel=3e-3)
    assert current == pytest.approx(4.5e-3, rel=1e-3)


@pytest.mark.parametrize("phase", [0.0, 0.25, 0.5, 0.75, 0.99])
def test_run_window_holds_four_crossings_at_the_lowest_band(tmp_path, phase):
    # 2.75 GHz lies below fmin of every corner run so far
    time = np.arange(0, dco.RUN_STOP, 3e-12)
    differential = 0.8 * np.sin(2 * math.pi * (2.75e9 * (time - dco.READ_DELAY) - phase))
    columns = [time, differential, time, 1.2 + differential / 2, time, 4.5e-3 + 0 * time]
    np.savetxt(tmp_path / "b31_f64.txt", np.column_stack(columns))
    frequency, swing, current = dco.read_run(tmp_path / "b31_f64.txt")
    assert frequency == pytest.approx(2.75e9, rel=1e-4)


def test_missing_run_fails(tmp_path):
    with pytest.raises(dcomeasure.MeasureError, match="cannot read"):
        dco.read_run(tmp_path / "b7_f64.txt")


def test_settle_run_reads_the_held_nodes(tmp_path):
    time = np.arange(32e-9, 40e-9, 3e-12)
    differential = 0.9 * np.sin(2 * math.pi * 3.5e9 * time)
    held = {"tail": 0.70 + 0.05 * np.cos(2 * math.pi * 7e9 * time), "gate": 0.523 + 0 * time,
            "low": 0.31 + 0 * time, "offgate": 0.30 + 0 * time, "clock": 0.79 + 0 * time}
    columns = [time, differential, time, 1.2 + differential / 2, time, 4.6e-3 + 0 * time]
    for name in dco.HELD:
        columns += [time, held[name]]
    np.savetxt(tmp_path / "settle.txt", np.column_stack(columns))
    found = dco.read_settle(tmp_path / "settle.txt")
    assert found["frequency"] == pytest.approx(3.5e9, rel=1e-4)
    assert found["swing"] == pytest.approx(0.45, rel=3e-3)
    assert found["current"] == pytest.approx(4.6e-3)
    assert found["tail"] == pytest.approx(0.70, abs=2e-3)
    assert (found["gate"], found["low"], found["offgate"], found["clock"]) == pytest.approx((0.523, 0.31, 0.30, 0.79))


def settle_record(path, start, stop, frequency, amplitude):
    """A settle record whose frequency and amplitude are functions of time."""
    time = np.arange(start, stop, 3e-12)
    phase = np.cumsum(frequency(time)) * 3e-12
    differential = amplitude(time) * np.sin(2 * math.pi * phase)
    columns = [time, differential, time, 1.2 + differential / 2, time, 4.6e-3 + 0 * time]
    for _ in dco.HELD:
        columns += [time, 0.5 + 0 * time]
    np.savetxt(path, np.column_stack(columns))
    return dco.read_settle(path)


def test_settle_halves_of_a_settled_run_agree(tmp_path):
    found = settle_record(tmp_path / "settle.txt", 12e-9, 18e-9, lambda t: 3.5e9 + 0 * t, lambda t: 0.9 + 0 * t)
    first, second = found["halves"]
    assert first["frequency"] == pytest.approx(3.5e9, rel=1e-5)
    assert second["frequency"] == pytest.approx(3.5e9, rel=1e-5)
    assert dco.settled_within(found["halves"])


@pytest.mark.parametrize("step", [+0.2e6, -0.2e6])
def test_settle_run_whose_frequency_moves_is_not_settled(tmp_path, step):
    found = settle_record(tmp_path / "settle.txt", 12e-9, 18e-9, lambda t: 3.5e9 + step * (t >= 15e-9),
                          lambda t: 0.9 + 0 * t)
    assert found["halves"][1]["frequency"] - found["halves"][0]["frequency"] == pytest.approx(step, rel=0.1)
    assert not dco.settled_within(found["halves"])


@pytest.mark.parametrize("step", [+0.01, -0.01])
def test_settle_run_whose_swing_moves_is_not_settled(tmp_path, step):
    found = settle_record(tmp_path / "settle.txt", 12e-9, 18e-9, lambda t: 3.5e9 + 0 * t,
                          lambda t: 0.9 + step * (t >= 15e-9))
    assert not dco.settled_within(found["halves"])


def test_kick_matches_the_coil_current_of_the_swing():
    # 0.5 V a side at 3.2 GHz is 1.0 V across 30.2 ohm of coil reactance, 33.2 mA,
    # which 2.98 ohm of winding carries at 49.4 mV a side.
    assert dco.kick(0.5, 3.2e9) == pytest.approx(0.0494, rel=2e-3)
    assert dco.kick(0.5, 3.2e9) == pytest.approx(2 * dco.kick(0.25, 3.2e9))
    assert dco.kick(0.5, 3.2e9) == pytest.approx(2 * dco.kick(0.5, 6.4e9))


def test_runs_alternate_so_each_follows_a_neighbour():
    assert dco.run_order(range(3)) == [(0, 0), (0, 64), (1, 64), (1, 0), (2, 0), (2, 64)]


SETTLED = {"swing": 0.45, "frequency": 3.5e9, "tail": 0.71, "gate": 0.523, "low": 0.31, "offgate": 0.305,
           "clock": 0.79}


def test_run_deck_hands_over_the_settled_state():
    body = dco.runs_body([(5, 0), (5, 64), (6, 64)], SETTLED)
    lines = body.split("\n")
    assert sum(line.startswith("tran ") for line in lines) == 3
    assert sum(line == "reset" for line in lines) == 3
    assert sum(line.startswith(".ic ") for line in lines) == 2
    assert "v(xdco.tail)={tail}" in body and "v(xdco.xtail.ng)={gate}" in body
    assert ".param tail = 0.71" in body and ".param gate = 0.523" in body
    assert f".param kick = {dco.kick(0.45, 3.5e9):.6g}" in body
    assert "v(xdiv.clkp)={clock+kick} v(xdiv.clkn)={clock-kick}" in body and "v(ip)={vdd-0.2}" in body
    run = body[body.index("reset"):body.index("echo done b5_f0")]
    assert "alter vb0 dc = $&supply" in run and "alter vb2 dc = $&supply" in run
    assert "alter vb1 dc = 0" in run and "alter vb4 dc = 0" in run and "alter vfine dc = 0" in run
    assert run.index("reset") < run.index("alter vb0") < run.index("tran ") < run.index("alterparam tail")
    assert "set lowfine" not in run
    assert run.index("alterparam low") < run.index("destroy all")
    second = body[body.index("echo done b5_f0"):body.index("echo done b5_f64")]
    assert "alter vfine dc = $&supply" in second and "set lowfine = $&low_end" in second


def test_settle_deck_is_one_plain_kick():
    body = dco.settle_body(0, 0)
    assert body.count("tran ") == 1 and "tran 6e-12 4e-08 3.2e-08" in body
    assert ".ic v(outp)={vdd+0.04} v(outn)={vdd-0.04} v(ip)={vdd-0.2} v(in)={vdd-0.4}" in body
    assert "{tail}" not in body


def test_settle_and_band_runs_integrate_alike():
    # settled_error_mhz compares the two, so a step or tolerance of one alone would enter it
    settle = [line for line in dco.settle_body(0, 0).split("\n") if line.startswith((".options", "tran "))]
    runs = [line for line in dco.runs_body([(0, 0)], SETTLED).split("\n") if line.startswith((".options", "tran "))]
    assert settle[0] == runs[0] == ".options method=trap klu xmu=0.49 trtol=14"
    assert settle[1].split()[1] == runs[1].split()[1] == runs[1].split()[-1] == "6e-12"


def test_hand_overs_are_counted_and_a_failure_counts_none():
    names = [f"{name}_end" for name in dco.HELD] + ["swingpp", "firstrise", "lastrise"]
    log = "\n".join(f"{name} = 0.{run + 1}" for run in range(3) for name in names)
    assert dco.hand_overs(log) == 3
    assert dco.hand_overs(log.replace("swingpp = 0.2", "", 1)) == 2
    assert dco.hand_overs(log + "\nmeas tran gate_end avg failed!") == 0


# ---------------------------------------------------------------- kit check
@pytest.mark.parametrize("change, message", [({"PDK": "nokit"}, "nokit"), ({"PDK_ROOT": None}, "PDK_ROOT")])
def test_bench_refuses_a_missing_kit(change, message, tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    for key, value in change.items():
        if value is None:
            environment.pop(key, None)
        else:
            environment[key] = value
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "dco.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert message in done.stderr
    assert " = " not in done.stdout
