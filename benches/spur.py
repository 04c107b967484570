# ============================================================================
# spur.py  reference spur from the within-cycle disturbance
# ============================================================================
"""Reference spur of the DCO from the frequency waveform that repeats every reference cycle."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.spicebench import BenchError  # noqa: E402

MIN_POINTS = 8
MAX_GAP    = 0.1


# ============================================================================
# spur figure
# ============================================================================
def fundamental(time_s, deviation_hz, f_ref):
    """Complex Fourier coefficient at f_ref of one period of a piecewise-linear waveform.

    The waveform is closed across the period's end by a straight line back to its first
    value, so a record sampled from t0 to just short of t0 + 1/f_ref is one whole period.
    """
    if not (isinstance(f_ref, (int, float)) and math.isfinite(f_ref) and f_ref > 0):
        raise BenchError(f"reference frequency {f_ref!r} is not positive")
    try:
        time = np.asarray(time_s, dtype=float)
        value = np.asarray(deviation_hz, dtype=float)
    except (TypeError, ValueError):
        raise BenchError("waveform is not numeric") from None
    if time.ndim != 1 or time.shape != value.shape:
        raise BenchError("time and deviation must be one-dimensional arrays of equal length")
    if time.size < MIN_POINTS:
        raise BenchError(f"waveform holds {time.size} points, {MIN_POINTS} needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise BenchError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise BenchError("waveform time does not increase")

    period = 1.0 / f_ref
    span = time[-1] - time[0]
    if span > period * (1 + 1e-6):
        raise BenchError(f"waveform spans {span * 1e9:.3f} ns, more than one reference period")
    if span < period * (1 - MAX_GAP):
        raise BenchError(f"waveform spans {span * 1e9:.3f} ns of a {period * 1e9:.3f} ns reference period")
    if span < period * (1 - 1e-9):
        time = np.append(time, time[0] + period)
        value = np.append(value, value[0])

    # exact integral of each linear piece against exp(-j w t)
    omega = 2 * math.pi * f_ref
    start, stop = time[:-1] - time[0], time[1:] - time[0]
    width = stop - start
    slope = np.diff(value) / width
    at_start, at_stop = np.exp(-1j * omega * start), np.exp(-1j * omega * stop)
    flat = (at_start - at_stop) / (1j * omega)
    ramp = -width * at_stop / (1j * omega) + (at_start - at_stop) / (1j * omega) ** 2
    return complex(2.0 / period * np.sum(value[:-1] * flat + slope * ramp))


def spur_dbc(time_s, frequency_deviation_hz, f_ref):
    """Spur at f_ref in dBc, 20 log10(|df1| / (2 f_ref)), df1 being the waveform's component at f_ref."""
    component = abs(fundamental(time_s, frequency_deviation_hz, f_ref))
    if component <= 1e-9 * np.max(np.abs(np.asarray(frequency_deviation_hz, dtype=float))):
        raise BenchError("waveform has no component at the reference frequency")
    return 20 * math.log10(component / (2 * f_ref))
