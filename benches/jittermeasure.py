# ============================================================================
# jittermeasure.py  integrated jitter of a sampled time error
# ============================================================================
"""Integrated rms jitter of a time-deviation record from its Welch spectrum."""

import math
import sys
from pathlib import Path

import numpy as np
from scipy import signal

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.spicebench import BenchError  # noqa: E402

F_LOW          = 1e4
F_HIGH         = 5e7
BINS_PER_F_LOW = 8
WINDOW         = "blackmanharris"


def segment_length(f_sample, f_low):
    """Samples in one Welch segment, a power of two with a bin spacing of f_low / 8 or finer.

    At 100 MHz and 10 kHz this is 2**17 samples (763 Hz bins), so a 2 ms record holds
    two segments at half overlap.
    """
    return 1 << math.ceil(math.log2(BINS_PER_F_LOW * f_sample / f_low))


def spectrum(output_s, f_sample, f_low=F_LOW):
    """One-sided PSD (s^2/Hz) of the record and its frequencies."""
    record = np.asarray(output_s, dtype=float)
    if record.ndim != 1 or not np.all(np.isfinite(record)):
        raise BenchError("time-deviation record must be one-dimensional and finite")
    if not (math.isfinite(f_sample) and f_sample > 0 and math.isfinite(f_low) and f_low > 0):
        raise BenchError(f"sample rate {f_sample!r} or lower band edge {f_low!r} is not positive")
    length = segment_length(f_sample, f_low)
    if record.size < length:
        raise BenchError(f"record of {record.size} samples is shorter than one {length}-sample segment")

    # A linear trend is removed from each segment, because a slow drift of the record
    # would otherwise leak through the window into the lowest bins of the band.
    frequency, density = signal.welch(record, fs=f_sample, window=WINDOW, nperseg=length,
                                      noverlap=length // 2, detrend="linear", scaling="density",
                                      return_onesided=True)
    return frequency, density


def integrated_jitter(output_s, f_sample, f_low=F_LOW, f_high=F_HIGH):
    """Rms time deviation in seconds over f_low..f_high, from the one-sided spectrum of the record."""
    if not (math.isfinite(f_high) and math.isfinite(f_low) and 0 < f_low < f_high):
        raise BenchError(f"band {f_low!r} to {f_high!r} Hz is not an interval")
    if f_high > f_sample / 2 * (1 + 1e-9):
        raise BenchError(f"upper band edge {f_high:g} Hz lies above the Nyquist frequency of {f_sample:g} Hz")
    frequency, density = spectrum(output_s, f_sample, f_low)
    spacing = frequency[1] - frequency[0]
    inside = (frequency >= f_low) & (frequency <= f_high * (1 + 1e-9))
    return float(math.sqrt(np.sum(density[inside]) * spacing))
