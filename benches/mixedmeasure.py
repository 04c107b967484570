# ============================================================================
# mixedmeasure.py  detector and start-up measurements
# ============================================================================
"""Bisection, decision and settling figures of the detector and start-up benches."""

import math

import numpy as np

from benches.spicebench import BenchError


# ---------------------------------------------------------------- balance point
def bisect(decide, late, early, runs):
    """Narrow a bracket of a monotonic decision in a bounded count of runs.

    decide(x) is True when x gives an early decision. The ends are checked first and
    count as runs. Returns (late, early, results) with results the list of (x, decision).
    """
    if runs < 3:
        raise BenchError("bisection needs at least three runs")
    results = []
    for point, wanted in ((late, False), (early, True)):
        decision = bool(decide(point))
        results.append((point, decision))
        if decision != wanted:
            raise BenchError(f"bracket end {point:.6g} decides {'early' if decision else 'late'}, "
                             f"expected {'early' if wanted else 'late'}")
    for _ in range(runs - 2):
        middle = 0.5 * (late + early)
        decision = bool(decide(middle))
        results.append((middle, decision))
        if decision:
            early = middle
        else:
            late = middle
    return late, early, results


def balance_ps(offset_late_s, offset_early_s):
    """Balance point in ps from the measured offsets t_ck - t_d of the two bracket ends.

    The offset is positive when D crosses before CK, so a positive balance point means that
    D must lead CK for the detector to decide early and late equally often.
    """
    for value in (offset_late_s, offset_early_s):
        if value is None or not math.isfinite(value):
            raise BenchError("a bracket end has no measured offset")
    if offset_early_s < offset_late_s:
        raise BenchError("the early end of the bracket has D later than the late end")
    return 0.5 * (offset_late_s + offset_early_s) * 1e12


# ---------------------------------------------------------------- decision time
def worst_decision_ps(early_s, late_s):
    """The slower of the two decisions (Q rising, QB rising) for one input error, in ps."""
    values = [early_s, late_s]
    for value in values:
        if value is None or not math.isfinite(value) or value <= 0:
            raise BenchError(f"decision time {value!r} is not a positive number")
    return max(values) * 1e12


# ---------------------------------------------------------------- settling
def settle_time(time, value, start, fraction=0.02, floor=1e-6):
    """Time from start after which value stays within fraction of its final value.

    The final value is the mean of the last 2% of the record, and the last tenth of the
    record must lie within the band. The value must settle positive: a final value below floor is a circuit stuck at
    zero, or a record of the wrong sign, and raises.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 10 or time.size != value.size:
        raise BenchError("settling record is too short or its columns differ in length")
    if not start < time[-1]:
        raise BenchError(f"settling start {start:.4g} s is not inside the record")
    tail = time >= time[-1] - 0.02 * (time[-1] - time[0])
    final = float(np.mean(value[tail]))
    if final < floor:
        raise BenchError(f"final value {final:.3g} is below {floor:.3g}: stuck at zero or of the wrong sign")
    outside = np.abs(value - final) > fraction * final
    if np.any(outside[time >= time[-1] - 0.1 * (time[-1] - time[0])]):
        raise BenchError("value is still moving at the end of the record")
    after = time > start
    indices = np.nonzero(outside & after)[0]
    if indices.size == 0:
        return 0.0
    last = indices[-1]
    return float(time[last + 1] - start)


def swing_peaks(time, value):
    """Times and magnitudes of the half-cycle peaks of a signal around its mean."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    centred = value - np.mean(value[time >= time[-1] - 0.1 * (time[-1] - time[0])])
    sign = np.signbit(centred)
    edges = np.nonzero(sign[1:] != sign[:-1])[0] + 1
    peak_times, peaks = [], []
    for begin, end in zip(edges[:-1], edges[1:]):
        segment = np.abs(centred[begin:end])
        where = int(np.argmax(segment))
        peak_times.append(time[begin + where])
        peaks.append(segment[where])
    return np.array(peak_times), np.array(peaks)


def start_time(time, value, start, fraction=0.9, minimum=0.05):
    """Time from start until the half-cycle peak of value first reaches fraction of its final swing.

    The final swing is the median peak of the last tenth of the record. A final swing below
    minimum (V) means that the oscillator never started and raises.
    """
    time = np.asarray(time, dtype=float)
    peak_times, peaks = swing_peaks(time, value)
    late = peak_times >= time[-1] - 0.1 * (time[-1] - time[0])
    if np.count_nonzero(late) < 4:
        raise BenchError("no oscillation in the last tenth of the record")
    final = float(np.median(peaks[late]))
    if final < minimum:
        raise BenchError(f"final swing {final:.3g} V is below {minimum} V: no oscillation")
    reached = np.nonzero((peaks >= fraction * final) & (peak_times > start))[0]
    if reached.size == 0:
        raise BenchError("swing never reaches its final value")
    return float(peak_times[reached[0]] - start), final
