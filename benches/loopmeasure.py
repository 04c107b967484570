# ============================================================================
# loopmeasure.py  time error, lock and gear figures of a loop run
# ============================================================================
"""Edge times, time error at the detector and lock judgement of a closed-loop run.

The time error of a reference cycle is t_fb - t_ref - balance, in ps, where t_ref is the
rising reference edge at the detector's clock input, t_fb the rising feedback edge at its
data input nearest to it, and balance the offset t_fb - t_ref at which the detector
decides early and late equally often. A feedback edge that leads the balance point gives
a negative error.
"""

import math
from pathlib import Path

import numpy as np

WINDOW = 60
LIMIT_PS = 5.0


class MeasureError(Exception):
    """A run whose records cannot give the figure."""


# ---------------------------------------------------------------- records
def read_vcd(path):
    """Value changes of every signal in a VCD file, as {name: [(time_s, value), ...]}."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    scale = None
    codes, changes = {}, {}
    now = None
    words = path.read_text().split()
    position = 0
    while position < len(words):
        word = words[position]
        if word == "$timescale":
            unit = "".join(words[position + 1:words.index("$end", position)])
            number = "".join(ch for ch in unit if ch.isdigit()) or "1"
            prefix = unit[len(number):]
            factors = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
            if prefix not in factors:
                raise MeasureError(f"{path}: unknown timescale {unit!r}")
            scale = int(number) * factors[prefix]
            position = words.index("$end", position)
        elif word == "$var":
            end = words.index("$end", position)
            fields = words[position + 1:end]
            if len(fields) < 4:
                raise MeasureError(f"{path}: short $var line")
            codes[fields[2]] = fields[3]
            changes.setdefault(fields[3], [])
            position = end
        elif word in ("$date", "$version", "$comment", "$scope", "$upscope"):
            position = words.index("$end", position)
        elif word == "$enddefinitions":
            now = 0.0
        elif word.startswith("$"):
            pass
        elif word.startswith("#"):
            if scale is None:
                raise MeasureError(f"{path}: time before $timescale")
            try:
                now = float(word[1:]) * scale
            except ValueError:
                raise MeasureError(f"{path}: bad time {word!r}") from None
        elif word[0] in "01xXzZ" and word[1:] in codes:
            record(changes, codes, word[1:], word[0], now, path)
        elif word[0] in "bBrR" and position + 1 < len(words) and words[position + 1] in codes:
            record(changes, codes, words[position + 1], word[1:], now, path)
            position += 1
        else:
            raise MeasureError(f"{path}: cannot read {word!r}")
        position += 1
    if not codes:
        raise MeasureError(f"{path} declares no signal")
    return changes


def record(changes, codes, code, text, now, path):
    if now is None:
        raise MeasureError(f"{path}: value change before the definitions end")
    try:
        value = int(text, 2)
    except ValueError:
        value = None
    changes[codes[code]].append((now, value))


def level_at(changes, times):
    """The value of a recorded signal just before each of the given times."""
    if not changes:
        raise MeasureError("signal has no value change")
    moments = np.array([moment for moment, _ in changes])
    values = [value for _, value in changes]
    found = []
    for time in times:
        index = int(np.searchsorted(moments, time, side="left")) - 1
        found.append(values[index] if index >= 0 else None)
    return found


# ---------------------------------------------------------------- edges
def edges(time, voltage, level, rising=True):
    """Interpolated times at which a waveform crosses a level in one direction."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.shape != voltage.shape or time.size < 2:
        raise MeasureError("waveform needs matching time and value vectors")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise MeasureError("waveform holds a value that is not finite")
    above = voltage > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = voltage[index], voltage[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def time_errors(ref_edges, fb_edges, balance_s=0.0, period_s=10e-9):
    """Time error in ps of every reference edge, NaN where no feedback edge lies within half a period."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size == 0:
        raise MeasureError("no reference edge")
    if not math.isfinite(balance_s) or not period_s > 0:
        raise MeasureError("balance point or period is not a finite number")
    errors = np.full(ref_edges.size, np.nan)
    if fb_edges.size == 0:
        return errors
    index = np.clip(np.searchsorted(fb_edges, ref_edges), 1, max(fb_edges.size - 1, 1))
    before = fb_edges[index - 1]
    after = fb_edges[np.minimum(index, fb_edges.size - 1)]
    nearest = np.where(np.abs(before - ref_edges) <= np.abs(after - ref_edges), before, after)
    offset = nearest - ref_edges
    near = np.abs(offset) < period_s / 2
    errors[near] = (offset[near] - balance_s) * 1e12
    return errors


# ---------------------------------------------------------------- judgement
def rise_cycle(levels):
    """Cycle from which a 0/1 level stays high to the end, or None when it ends low."""
    levels = list(levels)
    if not levels or levels[-1] != 1:
        return None
    cycle = len(levels) - 1
    while cycle > 0 and levels[cycle - 1] == 1:
        cycle -= 1
    return cycle


def first_cycle(levels, value):
    """First cycle at which a per-cycle level equals value, or None."""
    for cycle, level in enumerate(levels):
        if level == value:
            return cycle
    return None


def judge(errors_ps, locked_levels, window=WINDOW, limit_ps=LIMIT_PS):
    """Lock figures of a run. Locked means that the lock output is high through every one of the last window
    cycles and that every error there is within the limit; the worst error is the largest magnitude there."""
    errors_ps = np.asarray(errors_ps, dtype=float)
    locked_levels = list(locked_levels)
    if errors_ps.size != len(locked_levels):
        raise MeasureError("errors and lock levels cover different cycles")
    if errors_ps.size < window:
        raise MeasureError(f"run has {errors_ps.size} cycles, fewer than the {window} judged")
    last = errors_ps[-window:]
    if np.any(np.isnan(last)):
        raise MeasureError("a cycle of the judged window has no feedback edge")
    rise = rise_cycle(locked_levels)
    worst = float(np.max(np.abs(last)))
    return {
        "locked": int(rise is not None and rise <= errors_ps.size - window and worst <= limit_ps),
        "lock_rise_cycle": rise,
        "final_error_ps": float(np.mean(last)),
        "worst_error_last60_ps": worst,
    }


# ============================================================================
# ten-cycle transistor run
# ============================================================================
F_REF          = 100e6
F_DCO          = 3.2e9
DCO_CYCLES     = 32
BAND_STEP_HZ   = 19.4e6
GEAR1_KP_UNITS = 1.0
GAIN_TOLERANCE = 0.3
FALL_SHARE     = 0.5
RECORD_COLUMNS = ("cycle", "reference_s", "feedback_s", "dco_cycles", "fine")


def counts_between(crossings, feedbacks):
    """DCO rising crossings from each feedback edge up to the next."""
    crossings = np.sort(np.asarray(crossings, dtype=float))
    feedbacks = np.asarray(feedbacks, dtype=float)
    if feedbacks.size < 2 or np.any(np.diff(feedbacks) <= 0):
        raise MeasureError("feedback edges must be two or more and increasing")
    positions = np.searchsorted(crossings, feedbacks)
    return np.diff(positions).astype(int)


def frequency_before(crossings, moment, cycles):
    """Mean frequency over the last cycles periods of rising crossings before moment."""
    crossings = np.sort(np.asarray(crossings, dtype=float))
    before = crossings[crossings < moment]
    if cycles < 1 or before.size < cycles + 1:
        raise MeasureError(f"{before.size} crossings before {moment!r} s, fewer than {cycles + 1}")
    return cycles / (before[-1] - before[-1 - cycles])


def write_record(path, references, feedbacks, dco_cycles, fine, note=None):
    """Cycle table of a transistor run. Row k holds edge k and the interval to edge k + 1, which the last
    row lacks. The fine code is the mean of the modulator's two half-cycle codes, so it keeps its
    halves. A note goes first, on a line that starts with #."""
    lines = ([f"# {note}"] if note else []) + [",".join(RECORD_COLUMNS)]
    for cycle, (reference, feedback) in enumerate(zip(references, feedbacks)):
        tail = f"{int(dco_cycles[cycle])},{float(fine[cycle]):.2f}" if cycle < len(feedbacks) - 1 else ","
        lines.append(f"{cycle},{float(reference)!r},{float(feedback)!r},{tail}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_record(path):
    """A cycle table written by write_record, as arrays; intervals have one entry fewer than edges."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    rows = [line.split(",") for line in path.read_text().split("\n") if line.strip() and not line.startswith("#")]
    if not rows or tuple(word.strip() for word in rows[0]) != RECORD_COLUMNS:
        raise MeasureError(f"{path} does not start with the columns {','.join(RECORD_COLUMNS)}")
    references, feedbacks, counts, fine = [], [], [], []
    for number, row in enumerate(rows[1:]):
        last = number == len(rows) - 2
        if len(row) != len(RECORD_COLUMNS):
            raise MeasureError(f"{path} row {number + 1} holds {len(row)} fields")
        try:
            if int(row[0]) != number:
                raise MeasureError(f"{path} row {number + 1} is cycle {row[0]}")
            references.append(float(row[1]))
            feedbacks.append(float(row[2]))
            if last:
                if row[3].strip() or row[4].strip():
                    raise MeasureError(f"{path} last row holds an interval")
            else:
                counts.append(int(row[3]))
                fine.append(float(row[4]))
        except ValueError:
            raise MeasureError(f"{path} row {number + 1} is not a number: {','.join(row)}") from None
    if not (np.all(np.isfinite(references)) and np.all(np.isfinite(feedbacks))):
        raise MeasureError(f"{path} holds an edge time that is not finite")
    return {"references": np.array(references), "feedbacks": np.array(feedbacks),
            "dco_cycles": np.array(counts, dtype=int), "fine": np.array(fine, dtype=float)}


def expected_gain_ps(fine_gain_hz, period_s=1 / F_REF, frequency_hz=F_DCO):
    """Change of the time error in ps a cycle for one more fine unit held over the cycle."""
    return -period_s * fine_gain_hz / frequency_hz * 1e12


def judge_transistor(record, balance_s, fine_gain_hz, cycles=10, period_s=1 / F_REF, frequency_hz=F_DCO,
                     kp_units=GEAR1_KP_UNITS, band_step_hz=BAND_STEP_HZ):
    """Pass rule of the transistor run over its first cycles intervals.

    Every interval must hold DCO_CYCLES DCO cycles and last the reference period within one band step.
    A least-squares line of each interval's change of error against the fine code held in it gives
    a drift and a gain. More units slow the DCO and so make the next edge later, which is the gain
    sign that the logic's correction needs, and the gain must lie within GAIN_TOLERANCE of the fine
    gain. The error must fall by FALL_SHARE of what the gear-1 proportional step predicts.
    """
    references = np.asarray(record["references"], dtype=float)
    feedbacks = np.asarray(record["feedbacks"], dtype=float)
    counts = np.asarray(record["dco_cycles"])
    fine = np.asarray(record["fine"], dtype=float)
    if references.size != feedbacks.size or counts.size != fine.size or counts.size != feedbacks.size - 1:
        raise MeasureError("edges and intervals of the record do not match")
    if counts.size < cycles:
        raise MeasureError(f"the record holds {counts.size} intervals, fewer than {cycles}")
    if not (math.isfinite(balance_s) and math.isfinite(fine_gain_hz)):
        raise MeasureError("balance point or fine gain is not a finite number")
    references, feedbacks = references[:cycles + 1], feedbacks[:cycles + 1]
    counts, fine = counts[:cycles], fine[:cycles]
    errors = (feedbacks - references - balance_s) * 1e12
    if np.any(np.abs(errors + balance_s * 1e12) >= period_s / 2 * 1e12):
        raise MeasureError("a feedback edge lies more than half a period from its reference edge")

    # count and period
    periods = (np.diff(feedbacks) - period_s) * 1e12
    period_limit = period_s * band_step_hz / frequency_hz * 1e12
    worst_period = float(periods[np.argmax(np.abs(periods))])

    # gain fit
    changes = np.diff(errors)
    expected = expected_gain_ps(fine_gain_hz, period_s, frequency_hz)
    gain = float(np.polyfit(fine, changes, 1)[0]) if np.ptp(fine) > 0 else 0.0
    gain_ok = expected > 0 and gain > 0 and abs(gain - expected) <= GAIN_TOLERANCE * expected

    # fall of the error
    predicted = min(abs(errors[0]), cycles * kp_units * abs(expected))
    fall = abs(errors[0]) - abs(errors[-1])
    fall_ok = predicted > 0 and fall >= FALL_SHARE * predicted

    count_ok = bool(np.all(counts == DCO_CYCLES))
    period_ok = abs(worst_period) <= period_limit
    return {
        "passed": int(count_ok and period_ok and gain_ok and fall_ok),
        "count_ok": int(count_ok),
        "count_min": int(counts.min()),
        "count_max": int(counts.max()),
        "period_ok": int(period_ok),
        "period_worst_ps": worst_period,
        "gain_ok": int(gain_ok),
        "gain_ps_per_unit": float(gain),
        "gain_expected_ps_per_unit": float(expected),
        "mean_change_ps": float(np.mean(changes)),
        "fall_ok": int(fall_ok),
        "fall_ps": float(fall),
        "fall_predicted_ps": float(predicted),
        "first_error_ps": float(errors[0]),
        "last_error_ps": float(errors[-1]),
        "errors_ps": errors,
    }


def step_sums(model_errors, transistor_errors):
    """Sums over the cycles after the placed edge of |model - transistor| and of |transistor|, in s.

    Both records start at the placed edge, which the model is placed on and which is
    therefore left out.
    """
    model = np.asarray(model_errors, dtype=float)
    transistor = np.asarray(transistor_errors, dtype=float)
    if model.ndim != 1 or model.shape != transistor.shape or model.size < 2:
        raise MeasureError(f"the model gives {model.size} edges and the transistor run {transistor.size}, "
                           f"where both need the placed edge and a cycle after it")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistor))):
        raise MeasureError("a cycle of the model or the transistor run has no error")
    difference = float(np.sum(np.abs(model[1:] - transistor[1:])))
    scale = float(np.sum(np.abs(transistor[1:])))
    if not scale > 0:
        raise MeasureError("the transistor run shows no error to compare with")
    return difference, scale


def step_error_pct(model_errors, transistor_errors):
    """Agreement of the model's replay with the transistor run over the cycles after the placed edge:
    the sum of |model - transistor| over the sum of |transistor|, in percent."""
    difference, scale = step_sums(model_errors, transistor_errors)
    return 100 * difference / scale


# ============================================================================
# replay against the transistor run
# ============================================================================
REPLAY_COLUMNS = ("edge", "transistor_error_ps", "transistor_early", "transistor_fine", "transistor_band",
                  "model_error_ps", "model_early", "model_fine", "model_band")
REPLAY_RUNS    = ("transistor", "model")
CLOSE_PS       = 0.1


def write_replay(path, rows, note=None):
    """Side-by-side table of both runs, one row a reference edge counted from the one before the reset
    release. Each row holds, for the transistor run and then the model, the error of a feedback edge within
    half a period (blank without one), the decision (1 early, 0 late) and the fine code and band set on
    that edge."""
    lines = ([f"# {note}"] if note else []) + [",".join(REPLAY_COLUMNS)]
    for edge, row in enumerate(rows):
        words = [str(edge)]
        for error, early, fine, band in (row[0:4], row[4:8]):
            words += ["" if not math.isfinite(error) else f"{error:.4f}", str(int(early)), str(int(fine)),
                      str(int(band))]
        lines.append(",".join(words))
    Path(path).write_text("\n".join(lines) + "\n")


def read_replay(path, edges=1):
    """A table written by write_replay, as {run: {"error_ps", "early", "fine", "band"}} of arrays; it must
    hold at least edges rows."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    rows = [line.split(",") for line in path.read_text().split("\n") if line.strip() and not line.startswith("#")]
    if not rows or tuple(word.strip() for word in rows[0]) != REPLAY_COLUMNS:
        raise MeasureError(f"{path} does not start with the columns {','.join(REPLAY_COLUMNS)}")
    if len(rows) - 1 < edges:
        raise MeasureError(f"{path} holds {len(rows) - 1} edges, fewer than {edges}")
    table = {run: {"error_ps": [], "early": [], "fine": [], "band": []} for run in REPLAY_RUNS}
    for number, row in enumerate(rows[1:]):
        if len(row) != len(REPLAY_COLUMNS):
            raise MeasureError(f"{path} row {number + 1} holds {len(row)} fields")
        try:
            if int(row[0]) != number:
                raise MeasureError(f"{path} row {number + 1} is edge {row[0]}")
            for run, words in zip(REPLAY_RUNS, (row[1:5], row[5:9])):
                error = float(words[0]) if words[0].strip() else math.nan
                early, fine, band = (int(word) for word in words[1:])
                if words[0].strip() and not math.isfinite(error):
                    raise MeasureError(f"{path} row {number + 1} holds an error that is not finite")
                if early not in (0, 1) or not 0 <= fine <= 64 or not 0 <= band <= 31:
                    raise MeasureError(f"{path} row {number + 1} holds a decision, code or band out of range")
                for key, value in zip(("error_ps", "early", "fine", "band"), (error, early, fine, band)):
                    table[run][key].append(value)
        except ValueError:
            raise MeasureError(f"{path} row {number + 1} is not a number: {','.join(row)}") from None
    return {run: {key: np.array(values, dtype=float) for key, values in columns.items()}
            for run, columns in table.items()}


def first_difference(table, within_ps=CLOSE_PS):
    """First edge on which the two runs differ in decision, fine code or band (None when they never do),
    and whether a transistor decision within within_ps of the balance point comes on or before it. A
    decision there may go either way in the transistor run, so a difference after it is expected."""
    transistor, model = table["transistor"], table["model"]
    if transistor["early"].size != model["early"].size or transistor["early"].size == 0:
        raise MeasureError("the two runs cover different edges")

    # Decisions count only on edges with a feedback edge. Before the DCO runs the detector
    # samples a held feedback level, which the logic does not act on and the model does not model.
    timed = np.isfinite(transistor["error_ps"])
    differs = timed & (transistor["early"] != model["early"])
    for key in ("fine", "band"):
        differs |= transistor[key] != model[key]
    close = np.nonzero(np.abs(np.nan_to_num(transistor["error_ps"], nan=np.inf)) <= within_ps)[0]
    if not np.any(differs):
        return None, False
    first = int(np.argmax(differs))
    return first, bool(close.size and close[0] <= first)
