# ============================================================================
# quadmeasure.py  strobe phase, duty and delay measurements
# ============================================================================
"""Quadrature error, duty cycle and delay of the four strobe phases from ngspice waveforms."""

import numpy as np

from benches import waveform

PHASES      = ("stb0", "stb90", "stb180", "stb270")
MIN_CYCLES  = 4
PERIOD_TOL  = 0.02


class MeasureError(ValueError):
    """Input that cannot give a figure."""


# ---------------------------------------------------------------- waveforms
def crossings(time, value, level, rising=True, start=0.0):
    """Times at which value crosses level in one direction after start, linearly interpolated."""
    time, value = waveform.checked(time, value, MeasureError)
    shifted = value - level
    if rising:
        index = np.nonzero((shifted[:-1] < 0) & (shifted[1:] >= 0))[0]
    else:
        index = np.nonzero((shifted[:-1] >= 0) & (shifted[1:] < 0))[0]
    before, after = shifted[index], shifted[index + 1]
    times = time[index] - before * (time[index + 1] - time[index]) / (after - before)
    return times[times >= start]


# ---------------------------------------------------------------- period
def period(edges):
    """Mean spacing of rising edges over at least MIN_CYCLES whole cycles."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < MIN_CYCLES + 1:
        raise MeasureError(f"{edges.size} rising edges, {MIN_CYCLES + 1} needed")
    spacing = np.diff(edges)
    if np.any(spacing <= 0):
        raise MeasureError("rising edges are not in time order")
    mean = spacing.mean()
    if np.max(np.abs(spacing - mean)) > 0.1 * mean:
        raise MeasureError("rising edges are not periodic; an edge is missing or extra")
    return mean


# ---------------------------------------------------------------- quadrature
def spacings_deg(edges):
    """Mean spacing in degrees from each phase's edge to the next phase's, 0 to 90 to 180 to 270 to 0.

    edges holds the times of one kind of edge (all rising or all falling) of the four phases in
    PHASES order. Every phase must run at the period of the first, within PERIOD_TOL, so a phase
    at twice or half the rate is an error.
    """
    if len(edges) != len(PHASES):
        raise MeasureError(f"{len(edges)} phases given, {len(PHASES)} needed")
    edges = [np.asarray(times, dtype=float) for times in edges]
    reference = period(edges[0])
    for name, times in zip(PHASES, edges):
        own = period(times)
        if abs(own / reference - 1) > PERIOD_TOL:
            raise MeasureError(f"{name} period {own:.4g} s differs from {PHASES[0]} period {reference:.4g} s")

    result = []
    for index in range(len(PHASES)):
        first = edges[index]
        second = edges[(index + 1) % len(PHASES)]
        gaps = []
        for edge in first:
            later = second[second > edge]
            if later.size:
                gaps.append(later[0] - edge)
        if len(gaps) < MIN_CYCLES:
            raise MeasureError(f"{PHASES[index]} to {PHASES[(index + 1) % len(PHASES)]}: {len(gaps)} spacings")
        result.append(float(np.mean(gaps)) / reference * 360.0)
    return result


def error_deg(spacings):
    """Worst deviation of the four spacings from 90 degrees."""
    spacings = np.asarray(spacings, dtype=float)
    if spacings.shape != (len(PHASES),) or not np.all(np.isfinite(spacings)):
        raise MeasureError("four finite spacings are needed")
    return float(np.max(np.abs(spacings - 90.0)))


def worst_error_deg(rising, falling):
    """Worst deviation from 90 degrees over the rising-edge and the falling-edge spacings."""
    return max(error_deg(rising), error_deg(falling))


# ---------------------------------------------------------------- duty and delay
def duty_pct(time, value, level, start=0.0):
    """High time over period in percent, from whole cycles that start on a rising edge."""
    rises = crossings(time, value, level, True, start)
    falls = crossings(time, value, level, False, start)
    cycle = period(rises)
    highs = []
    for rise, next_rise in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > rise) & (falls < next_rise)]
        if inside.size != 1:
            raise MeasureError("a cycle holds no falling edge or more than one")
        highs.append(inside[0] - rise)
    return float(np.mean(highs)) / cycle * 100.0


def worst_duty(duties):
    """The duty cycle farthest from 50 percent."""
    duties = [float(value) for value in duties]
    if not duties or not all(np.isfinite(duties)):
        raise MeasureError("no finite duty cycles")
    return max(duties, key=lambda value: abs(value - 50.0))


def delay(trigger, response):
    """Mean time from each response edge back to the latest trigger edge before it."""
    trigger = np.asarray(trigger, dtype=float)
    gaps = []
    for edge in np.asarray(response, dtype=float):
        earlier = trigger[trigger < edge]
        if earlier.size:
            gaps.append(edge - earlier[-1])
    if len(gaps) < MIN_CYCLES:
        raise MeasureError(f"{len(gaps)} response edges follow a trigger edge, {MIN_CYCLES} needed")
    return float(np.mean(gaps))
