# ============================================================================
# test_jittermeasure.py  integrated jitter of a time-deviation record
# ============================================================================
import math

import numpy as np
import pytest

from benches import jittermeasure
from benches.spicebench import BenchError

F_SAMPLE  = 100e6
SAMPLES   = 1 << 18
AMPLITUDE = 1e-12


def sine(frequency, amplitude=AMPLITUDE, samples=SAMPLES):
    time = np.arange(samples) / F_SAMPLE
    return amplitude * np.sin(2 * math.pi * frequency * time + 0.3)


# ---------------------------------------------------------------- known answers
def test_sine_in_band_gives_its_rms():
    rms = jittermeasure.integrated_jitter(sine(1e6), F_SAMPLE)
    assert rms == pytest.approx(AMPLITUDE / math.sqrt(2), rel=0.03)


def test_sine_below_band_gives_nearly_nothing():
    rms = jittermeasure.integrated_jitter(sine(5e3), F_SAMPLE)
    assert rms < 0.02 * AMPLITUDE


def test_sine_above_upper_edge_gives_nearly_nothing():
    rms = jittermeasure.integrated_jitter(sine(2e7), F_SAMPLE, f_high=1e7)
    assert rms < 0.02 * AMPLITUDE


def test_two_sines_add_in_power():
    record = sine(1e6) + sine(3e6, 2 * AMPLITUDE)
    rms = jittermeasure.integrated_jitter(record, F_SAMPLE)
    assert rms == pytest.approx(AMPLITUDE * math.sqrt(2.5), rel=0.03)


@pytest.mark.parametrize("f_high", [5e7, 2.5e7])
def test_white_noise_gives_its_in_band_share(f_high):
    sigma = 0.5e-12
    record = np.random.default_rng(7).normal(0.0, sigma, SAMPLES)
    share = (f_high - jittermeasure.F_LOW) / (F_SAMPLE / 2)
    rms = jittermeasure.integrated_jitter(record, F_SAMPLE, f_high=f_high)
    assert rms == pytest.approx(sigma * math.sqrt(share), rel=0.10)


def test_segment_is_fixed_by_the_band():
    assert jittermeasure.segment_length(F_SAMPLE, 1e4) == 1 << 17


# ---------------------------------------------------------------- garbled input
def test_record_shorter_than_one_segment_fails():
    with pytest.raises(BenchError):
        jittermeasure.integrated_jitter(sine(1e6, samples=(1 << 17) - 1), F_SAMPLE)


def test_record_with_nan_fails():
    record = sine(1e6)
    record[1000] = np.nan
    with pytest.raises(BenchError):
        jittermeasure.integrated_jitter(record, F_SAMPLE)


@pytest.mark.parametrize("record", [[], np.zeros((2, SAMPLES))])
def test_empty_or_two_dimensional_record_fails(record):
    with pytest.raises(BenchError):
        jittermeasure.integrated_jitter(record, F_SAMPLE)


@pytest.mark.parametrize("f_low, f_high", [(5e7, 1e4), (1e4, 6e7), (0.0, 5e7), (1e4, math.nan)])
def test_band_that_cannot_be_integrated_fails(f_low, f_high):
    with pytest.raises(BenchError):
        jittermeasure.integrated_jitter(sine(1e6), F_SAMPLE, f_low=f_low, f_high=f_high)
