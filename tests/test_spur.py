# ============================================================================
# test_spur.py  reference spur from a within-cycle waveform
# ============================================================================
import math

import numpy as np
import pytest

from benches import spur
from benches.spicebench import BenchError

F_REF  = 100e6
PERIOD = 1 / F_REF
STEP   = 1e-12


def pulses(*shapes, offset=0.0):
    """Rectangular deviations (height Hz, start s, width s) on a 1 ps grid over one period."""
    time = np.arange(0, PERIOD, STEP)
    deviation = np.zeros_like(time)
    for height, start, width in shapes:
        deviation[(time >= start - STEP / 2) & (time < start + width - STEP / 2)] += height
    return time + offset, deviation


def expected_dbc(*shapes):
    omega = 2 * math.pi * F_REF
    total = sum(height * width * np.sinc(F_REF * width) * np.exp(-1j * omega * (start + width / 2))
                for height, start, width in shapes)
    return 20 * math.log10(abs(2 / PERIOD * total) / (2 * F_REF))


# ---------------------------------------------------------------- known answers
def test_10_mhz_for_1_ns_gives_minus_40_1_dbc():
    assert spur.spur_dbc(*pulses((10e6, 2e-9, 1e-9)), F_REF) == pytest.approx(-40.1, abs=0.1)


def test_2_mhz_for_1_ns_gives_minus_54_1_dbc():
    assert spur.spur_dbc(*pulses((2e6, 2e-9, 1e-9)), F_REF) == pytest.approx(-54.1, abs=0.1)


def test_negative_deviation_gives_the_same_figure():
    assert spur.spur_dbc(*pulses((-10e6, 2e-9, 1e-9)), F_REF) == pytest.approx(-40.1, abs=0.1)


def test_two_unequal_pulses_give_the_same_figure_in_both_orders():
    wide, narrow = (3e6, 2e-9), (10e6, 1e-9)
    forward = ((*narrow[:1], 1e-9, narrow[1]), (*wide[:1], 4e-9, wide[1]))
    backward = ((*wide[:1], 0.5e-9, wide[1]), (*narrow[:1], 4.5e-9, narrow[1]))
    first = spur.spur_dbc(*pulses(*forward), F_REF)
    second = spur.spur_dbc(*pulses(*backward), F_REF)
    assert first == pytest.approx(expected_dbc(*forward), abs=0.05)
    assert first == pytest.approx(second, abs=0.05)
    for single in forward:
        assert abs(first - spur.spur_dbc(*pulses(single), F_REF)) > 1.0


def test_shift_in_time_gives_the_same_figure():
    time, deviation = pulses((10e6, 2e-9, 1e-9))
    reference = spur.spur_dbc(time, deviation, F_REF)
    assert spur.spur_dbc(time + 3.7e-9, deviation, F_REF) == pytest.approx(reference, abs=1e-3)
    assert spur.spur_dbc(time, np.roll(deviation, 4321), F_REF) == pytest.approx(reference, abs=1e-3)


def test_constant_offset_gives_no_spur_component():
    time, deviation = pulses((10e6, 2e-9, 1e-9))
    assert spur.spur_dbc(time, deviation + 5e6, F_REF) == pytest.approx(-40.1, abs=0.1)


def test_sparse_grid_closes_the_period():
    time = np.linspace(0, PERIOD, 64, endpoint=False)
    deviation = 4e6 * np.cos(2 * math.pi * F_REF * time)
    assert spur.spur_dbc(time, deviation, F_REF) == pytest.approx(20 * math.log10(4e6 / (2 * F_REF)), abs=0.1)


# ---------------------------------------------------------------- garbled input
def test_nan_fails():
    time, deviation = pulses((10e6, 2e-9, 1e-9))
    deviation[100] = np.nan
    with pytest.raises(BenchError):
        spur.spur_dbc(time, deviation, F_REF)


def test_time_that_does_not_increase_fails():
    time, deviation = pulses((10e6, 2e-9, 1e-9))
    time[500], time[501] = time[501], time[500]
    with pytest.raises(BenchError):
        spur.spur_dbc(time, deviation, F_REF)


@pytest.mark.parametrize("stop", [3e-9, 8.5e-9])
def test_waveform_shorter_than_a_period_fails(stop):
    time, deviation = pulses((10e6, 2e-9, 1e-9))
    keep = time < stop
    with pytest.raises(BenchError):
        spur.spur_dbc(time[keep], deviation[keep], F_REF)


def test_waveform_longer_than_a_period_fails():
    time = np.arange(0, 2 * PERIOD, STEP)
    with pytest.raises(BenchError):
        spur.spur_dbc(time, np.ones_like(time), F_REF)


@pytest.mark.parametrize("time, deviation", [([], []), ([0.0, 1e-9], [1.0, 2.0]), ("abc", "def")])
def test_empty_or_tiny_waveform_fails(time, deviation):
    with pytest.raises(BenchError):
        spur.spur_dbc(time, deviation, F_REF)


def test_unequal_lengths_fail():
    time, deviation = pulses((10e6, 2e-9, 1e-9))
    with pytest.raises(BenchError):
        spur.spur_dbc(time, deviation[:-1], F_REF)


@pytest.mark.parametrize("f_ref", [0.0, -1e8, math.inf])
def test_bad_reference_frequency_fails(f_ref):
    with pytest.raises(BenchError):
        spur.spur_dbc(*pulses((10e6, 2e-9, 1e-9)), f_ref)


def test_flat_waveform_fails():
    time = np.arange(0, PERIOD, STEP)
    with pytest.raises(BenchError):
        spur.spur_dbc(time, np.full_like(time, 3e6), F_REF)


# ---------------------------------------------------------------- disturbance helpers
def test_instantaneous_frequency_of_a_sine():
    time = np.arange(0, 5e-9, 1e-12)
    middle, frequency = spur.instantaneous_frequency(time, np.sin(2 * math.pi * 3.2e9 * time + 0.4))
    assert frequency == pytest.approx(np.full_like(frequency, 3.2e9), rel=1e-4)
    assert middle.size == frequency.size > 25


def test_instantaneous_frequency_needs_crossings():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(BenchError):
        spur.instantaneous_frequency(time, np.ones_like(time))


def test_repeating_waveform_and_fine_update_are_split():
    period, step = PERIOD, 0.6e6
    edges = [4.5e-9 + index * period for index in range(3)]
    time = np.arange(4.4e-9, edges[-1] + period, 20e-12)
    within = np.mod(time - edges[0], period)
    repeating = 3e6 * ((within > 1e-9) & (within < 2e-9))
    transient = 5e6 * np.exp(-(time - edges[1]) / 0.3e-9) * (time >= edges[1])
    frequency = 3.2e9 + 2e5 * (time - time[0]) / 30e-9 + step * (time >= edges[1]) + repeating + transient
    phase, found_repeating, found_transient, spread = spur.split_disturbance(time, frequency, edges, edges[1], period)
    expected = spur.spur_dbc(phase, 3e6 * ((phase > 1e-9) & (phase < 2e-9)), F_REF)
    assert spur.spur_dbc(phase, found_repeating, F_REF) == pytest.approx(expected, abs=1.0)
    exact = spur.spur_dbc(phase, 5e6 * np.exp(-phase / 0.3e-9), F_REF)
    assert spur.spur_dbc(phase, found_transient, F_REF) == pytest.approx(exact, abs=1.0)
    assert np.max(np.abs(found_transient[phase > 0.6 * period])) < 0.1e6
    assert np.max(np.abs(spread)) < 0.05e6


def test_fold_needs_points_in_each_period():
    time = np.linspace(0, 5e-9, 40)
    with pytest.raises(BenchError):
        spur.fold(time, np.zeros_like(time), [0.0, 10e-9], PERIOD)


def test_disturbance_without_a_unit_to_toggle_fails():
    for band, integral in ((32, 10.0), (14, 63.6)):
        with pytest.raises(BenchError):
            spur.disturbance(None, band, integral)


def test_worst_waveform_is_picked_in_both_orders():
    phase = np.arange(256) * PERIOD / 256
    repeating = 2e6 * np.cos(2 * math.pi * F_REF * phase)
    transient = 1e6 * np.cos(2 * math.pi * F_REF * phase + 0.2)
    # a unit switched on or off every cycle, whichever adds to the repeating part
    for sign in (1.0, -1.0):
        worst = spur.worst_waveform(phase, repeating, sign * transient)
        assert worst == pytest.approx(repeating + transient)
    alone = spur.worst_waveform(phase, repeating, 1e6 * np.cos(6 * math.pi * F_REF * phase))
    assert spur.spur_dbc(phase, alone, F_REF) == pytest.approx(20 * math.log10(2e6 / (2 * F_REF)), abs=0.01)
