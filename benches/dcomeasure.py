# ============================================================================
# dcomeasure.py  DCO and bank measurements from ngspice output
# ============================================================================
"""Frequency, swing, tuning-range and quality-factor figures for the dco and bank benches."""

import math

import numpy as np

from benches import waveform

COVERAGE_LOW_GHZ  = 3.12
COVERAGE_HIGH_GHZ = 3.28
CENTER_GHZ        = 3.2
FINE_UNITS        = 64


class MeasureError(ValueError):
    """Input that cannot give a figure."""


# ---------------------------------------------------------------- waveforms
def rising_crossings(time, value, start=0.0):
    """Times at which value rises through zero after start, linearly interpolated."""
    time, value = waveform.checked(time, value, MeasureError)
    index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    before, after = value[index], value[index + 1]
    crossings = time[index] - before * (time[index + 1] - time[index]) / (after - before)
    return crossings[crossings >= start]


def crossing_frequency(time, value, start=0.0, cycles=3):
    """Frequency in Hz over the whole cycles between rising zero crossings after start."""
    crossings = rising_crossings(time, value, start)
    if crossings.size < cycles + 1:
        raise MeasureError(f"{crossings.size} rising crossings after {start:g} s, {cycles + 1} needed")
    return (crossings.size - 1) / (crossings[-1] - crossings[0])


def cycle_mean(time, value, reference, start=0.0):
    """Mean of value over the whole cycles of reference between its first and last rising crossing after start."""
    time, value = waveform.checked(time, value, MeasureError)
    crossings = rising_crossings(time, reference, start)
    if crossings.size < 2:
        raise MeasureError(f"{crossings.size} rising crossings after {start:g} s, 2 needed")
    first, last = crossings[0], crossings[-1]
    grid = np.concatenate(([first], time[(time > first) & (time < last)], [last]))
    samples = np.interp(grid, time, value)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid)) / (last - first))


def peak_swing(time, value, start=0.0):
    """Half the peak-to-peak value after start."""
    time, value = waveform.checked(time, value, MeasureError)
    window = value[time >= start]
    if window.size < 3:
        raise MeasureError(f"fewer than three points after {start:g} s")
    return 0.5 * (window.max() - window.min())


# ---------------------------------------------------------------- tuning table
def _checked_table(table):
    """table maps band to (f at fine 0, f at fine 64) in GHz, for consecutive bands."""
    if not table or len(table) < 2:
        raise MeasureError("tuning table needs two bands or more")
    bands = sorted(table)
    if bands != list(range(bands[0], bands[0] + len(bands))):
        raise MeasureError(f"bands are not consecutive: {bands}")
    for band in bands:
        pair = table[band]
        if len(pair) != 2 or not all(isinstance(f, (int, float)) and math.isfinite(f) and f > 0 for f in pair):
            raise MeasureError(f"band {band} has no two positive frequencies: {pair!r}")
    return bands


def band_range(pair):
    """Lowest and highest frequency of one band over its fine range."""
    return min(pair), max(pair)


def band_overlaps_mhz(table):
    """Overlap in MHz of each pair of adjacent bands, negative for a gap."""
    bands = _checked_table(table)
    overlaps = []
    for band, following in zip(bands, bands[1:]):
        low_a, high_a = band_range(table[band])
        low_b, high_b = band_range(table[following])
        overlaps.append(1e3 * (min(high_a, high_b) - max(low_a, low_b)))
    return overlaps


def overlap_min_mhz(table):
    return min(band_overlaps_mhz(table))


def coverage(table):
    """Lowest and highest frequency in GHz over every band and fine end."""
    bands = _checked_table(table)
    values = [f for band in bands for f in table[band]]
    return min(values), max(values)


def coverage_margins_pct(fmin_ghz, fmax_ghz):
    """How far fmin lies below 3.12 GHz and fmax above 3.28 GHz, in percent; negative when short."""
    low = 100.0 * (COVERAGE_LOW_GHZ - fmin_ghz) / COVERAGE_LOW_GHZ
    high = 100.0 * (fmax_ghz - COVERAGE_HIGH_GHZ) / COVERAGE_HIGH_GHZ
    return low, high


def fine_range_steps_min(table):
    """Smallest fine range over band step, over every adjacent pair of bands."""
    bands = _checked_table(table)
    ratios = []
    for band, following in zip(bands, bands[1:]):
        step = 0.5 * (abs(table[band][0] - table[following][0]) + abs(table[band][1] - table[following][1]))
        if step <= 0:
            raise MeasureError(f"bands {band} and {following} have the same frequency")
        span = min(abs(table[band][0] - table[band][1]), abs(table[following][0] - table[following][1]))
        ratios.append(span / step)
    return min(ratios)


def center_band(table, center_ghz=CENTER_GHZ):
    """Band whose fine range has its middle nearest to center_ghz."""
    bands = _checked_table(table)
    return min(bands, key=lambda band: abs(0.5 * sum(table[band]) - center_ghz))


def kdco_fine_mhz(table, center_ghz=CENTER_GHZ, units=FINE_UNITS):
    """Frequency change per fine unit in MHz near center_ghz; negative, since units add capacitance."""
    band = center_band(table, center_ghz)
    return 1e3 * (table[band][1] - table[band][0]) / units


def kdco_band_mhz(table, center_ghz=CENTER_GHZ):
    """Frequency change per band step in MHz at fine 0 near center_ghz; negative, since bands add capacitance."""
    bands = _checked_table(table)
    band = center_band(table, center_ghz)
    following = band + 1 if band + 1 in table else band - 1
    return 1e3 * (table[following][0] - table[band][0]) / (following - band)


# ---------------------------------------------------------------- admittance
def quality_factor(admittance):
    """Q = Im(Y)/Re(Y) of a capacitive admittance; a lossless, inductive or garbled value raises MeasureError."""
    try:
        admittance = complex(admittance)
    except (TypeError, ValueError):
        raise MeasureError(f"admittance {admittance!r} is not a number") from None
    if not (math.isfinite(admittance.real) and math.isfinite(admittance.imag)):
        raise MeasureError("admittance is not finite")
    if admittance.real <= 0 or admittance.imag <= 0:
        raise MeasureError(f"admittance {admittance} is not a lossy capacitance")
    return admittance.imag / admittance.real


def capacitance(admittance, frequency):
    """C = Im(Y)/(2 pi f) in farads."""
    if not frequency > 0:
        raise MeasureError(f"frequency {frequency!r} is not positive")
    return complex(admittance).imag / (2 * math.pi * frequency)
