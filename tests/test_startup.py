# ============================================================================
# test_startup.py  bias settling and DCO start-up measurements
# ============================================================================
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import mixedmeasure, startup, waveform
from benches.spicebench import BenchError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def exponential(tau, start=10e-9, final=100e-6, stop=200e-9, points=20001):
    time = np.linspace(0.0, stop, points)
    value = np.where(time > start, final * (1.0 - np.exp(-(time - start) / tau)), 0.0)
    return time, value


def growing_sine(tau, start=20e-9, amplitude=0.8, frequency=3.2e9, stop=200e-9, step=6.25e-12):
    time = np.arange(0.0, stop, step)
    envelope = np.where(time > start, amplitude * (1.0 - np.exp(-(time - start) / tau)), 0.0)
    return time, envelope * np.sin(2 * math.pi * frequency * time)


# ---------------------------------------------------------------- settling
def test_settling_of_a_known_exponential():
    time, value = exponential(5e-9)
    settle = mixedmeasure.settle_time(time, value, 10e-9)
    assert settle == pytest.approx(5e-9 * math.log(50), rel=0.01)


def test_settling_scales_with_the_time_constant():
    slow = mixedmeasure.settle_time(*exponential(10e-9), 10e-9)
    fast = mixedmeasure.settle_time(*exponential(5e-9), 10e-9)
    assert slow / fast == pytest.approx(2.0, rel=0.01)


def test_settling_counts_an_overshoot():
    time, value = exponential(5e-9)
    ringing = value + np.where(time > 10e-9, 20e-6 * np.exp(-(time - 10e-9) / 20e-9), 0.0)
    settle = mixedmeasure.settle_time(time, ringing, 10e-9)
    assert settle == pytest.approx(20e-9 * math.log(10), rel=0.02)


def test_bias_stuck_at_zero_fails():
    time = np.linspace(0.0, 200e-9, 2001)
    with pytest.raises(BenchError, match="stuck at zero"):
        mixedmeasure.settle_time(time, np.full_like(time, 3e-9), 10e-9)


def test_current_of_the_wrong_sign_fails():
    time, value = exponential(5e-9)
    with pytest.raises(BenchError, match="wrong sign"):
        mixedmeasure.settle_time(time, -value, 10e-9)


def test_current_still_moving_fails():
    time, value = exponential(100e-9)
    with pytest.raises(BenchError, match="still moving"):
        mixedmeasure.settle_time(time, value, 10e-9)


# ---------------------------------------------------------------- oscillator start
def test_start_of_a_known_envelope():
    time, value = growing_sine(10e-9)
    delay, swing = mixedmeasure.start_time(time, value, 20e-9)
    assert delay == pytest.approx(10e-9 * math.log(10), abs=0.4e-9)
    assert swing == pytest.approx(0.8, rel=0.01)


def test_start_scales_with_the_time_constant():
    slow, _ = mixedmeasure.start_time(*growing_sine(20e-9, stop=300e-9), 20e-9)
    fast, _ = mixedmeasure.start_time(*growing_sine(10e-9, stop=300e-9), 20e-9)
    assert slow / fast == pytest.approx(2.0, rel=0.05)


def test_dead_oscillator_fails():
    time = np.arange(0.0, 200e-9, 6.25e-12)
    quiet = 1e-4 * np.sin(2 * math.pi * 3.2e9 * time)
    with pytest.raises(BenchError, match="no oscillation"):
        mixedmeasure.start_time(time, quiet, 20e-9)
    with pytest.raises(BenchError, match="no oscillation"):
        mixedmeasure.start_time(time, np.zeros_like(time), 20e-9)


# ---------------------------------------------------------------- bypass opening
def bypass_record(step=-0.003, drift=0.002, closes=100.5e-9, opens=243e-9, final=4.6e-3, stop=900e-9,
                  vdd=1.2, points=45001):
    """Tail current that settles while the bypass is closed, steps when it opens, then creeps with 1.3 us."""
    time = np.linspace(0.0, stop, points)
    current = np.where(time > 100e-9, final * (1 - np.exp(-(time - 100e-9) / 5e-9)), 0.0)
    after = time >= opens
    creep = (drift - step) * (1 - np.exp(-(time - opens) / 1.3e-6))
    current = np.where(after, final * (1 + step + creep), current)
    drive = np.where((time >= closes) & (time < opens), vdd, 0.0)
    return time, current, drive


def expected(step, drift, delay):
    """Change from before the opening to delay after it, the creep taken at the window centre."""
    return step + (drift - step) * (1 - math.exp(-delay / 1.3e-6))


@pytest.mark.parametrize("step", [-0.003, 0.006])
def test_bypass_step_of_a_known_record(step):
    time, current, drive = bypass_record(step=step)
    opened, measured, drift = startup.bypass_step(time, current, drive, 100e-9, 1.2)
    assert opened == pytest.approx(143e-9, abs=0.1e-9)
    assert measured == pytest.approx(expected(step, 0.002, 10e-9), abs=2e-6)
    assert drift == pytest.approx(expected(step, 0.002, 305e-9), abs=2e-6)


def test_bypass_opening_time_follows_the_drive():
    time, current, drive = bypass_record(opens=300e-9)
    opened, _, _ = startup.bypass_step(time, current, drive, 100e-9, 1.2)
    assert opened == pytest.approx(200e-9, abs=0.1e-9)


def test_bypass_drive_of_the_wrong_sense_fails():
    time, current, drive = bypass_record()
    with pytest.raises(BenchError, match="never opens"):
        startup.bypass_step(time, current, 1.2 - drive, 100e-9, 1.2)


def test_bypass_that_never_closes_or_never_opens_fails():
    time, current, drive = bypass_record()
    with pytest.raises(BenchError, match="never closes"):
        startup.bypass_step(time, current, np.zeros_like(time), 100e-9, 1.2)
    with pytest.raises(BenchError, match="never opens"):
        startup.bypass_step(time, current, np.where(time > 100.5e-9, 1.2, 0.0), 100e-9, 1.2)


def test_bypass_record_that_ends_too_soon_fails():
    time, current, drive = bypass_record(stop=500e-9, points=25001)
    with pytest.raises(BenchError, match="record ends"):
        startup.bypass_step(time, current, drive, 100e-9, 1.2)


def test_bypass_with_a_dead_or_reversed_tail_fails():
    time, current, drive = bypass_record()
    with pytest.raises(BenchError, match="stuck at zero"):
        startup.bypass_step(time, np.zeros_like(time), drive, 100e-9, 1.2)
    with pytest.raises(BenchError, match="stuck at zero"):
        startup.bypass_step(time, -current, drive, 100e-9, 1.2)


def test_bypass_record_with_a_gap_fails():
    time, current, drive = bypass_record()
    current[20000] = math.nan
    with pytest.raises(BenchError, match="not finite"):
        startup.bypass_step(time, current, drive, 100e-9, 1.2)
    with pytest.raises(BenchError, match="differ in length"):
        startup.bypass_step(time, current[:-1], drive, 100e-9, 1.2)


def test_bypass_record_file_is_read():
    time, current, drive = waveform.read_pairs(CASES / "startup_bypass.txt", 2, BenchError, rising=True)
    opened, step, drift = startup.bypass_step(time, current, drive, 100e-9, 1.2)
    assert opened == pytest.approx(142.5e-9, abs=1e-12)
    assert step == pytest.approx(-0.003, abs=1e-9)
    assert drift == pytest.approx(0.002, abs=1e-9)


# ---------------------------------------------------------------- records
def test_record_is_read():
    time, first, second = waveform.read_pairs(CASES / "startup_good.txt", 2, BenchError, rising=True)
    assert time.tolist() == [0.0, 1e-9, 2e-9]
    assert first.tolist() == [0.0, 5e-5, 1e-4]
    assert second.tolist() == [0.0, 0.1, -0.1]


@pytest.mark.parametrize("name", ["startup_garbled.txt", "startup_short_row.txt", "startup_backwards.txt",
                                  "startup_missing.txt"])
def test_bad_record_fails(name):
    with pytest.raises(BenchError):
        waveform.read_pairs(CASES / name, 2, BenchError, rising=True)


def test_record_with_wrong_column_count_fails():
    with pytest.raises(BenchError, match="columns"):
        waveform.read_pairs(CASES / "startup_good.txt", 3, BenchError, rising=True)


# ---------------------------------------------------------------- bench
def test_bench_refuses_an_unknown_kit():
    done = subprocess.run([sys.executable, "benches/startup.py"], cwd=ROOT, capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin", "PDK": "nokit", "PDK_ROOT": "/opt/pdk"})
    assert done.returncode != 0
    assert "nokit" in done.stderr
    assert " = " not in done.stdout


# ---------------------------------------------------------------- window mean
def crowded_sine(points_fast=400, points_slow=20, offset=0.68, amplitude=0.2, period=1e-9, cycles=10):
    """A sine sampled densely on its falling half and sparsely on its rising half, as a solver does."""
    times = []
    for cycle in range(cycles):
        start = cycle * period
        times += list(start + np.linspace(0.0, 0.5 * period, points_slow, endpoint=False))
        times += list(start + np.linspace(0.5 * period, period, points_fast, endpoint=False))
    time = np.array(times + [cycles * period])
    return time, offset + amplitude * np.sin(2 * np.pi * time / period)


def test_window_mean_is_weighted_by_time():
    time, value = crowded_sine()
    assert startup.window_mean(time, value, 0.0, time[-1]) == pytest.approx(0.68, abs=1e-3)
    # the plain mean of the points leans toward the densely sampled half
    assert abs(float(np.mean(value)) - 0.68) > 0.05


@pytest.mark.parametrize("offset", [0.5, 1.0])
def test_window_mean_follows_the_offset(offset):
    time, value = crowded_sine(offset=offset)
    assert startup.window_mean(time, value, 2e-9, 8e-9) == pytest.approx(offset, abs=2e-3)


def test_window_mean_of_an_empty_or_instant_window_fails():
    time, value = crowded_sine()
    with pytest.raises(startup.BenchError):
        startup.window_mean(time, value, 20e-9, 30e-9)
    with pytest.raises(startup.BenchError):
        startup.window_mean(np.zeros(5), np.ones(5), 0.0, 0.0)
