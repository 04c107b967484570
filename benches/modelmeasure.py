# ============================================================================
# modelmeasure.py  model parameters, records and loop figures
# ============================================================================
"""Tank fit, parameter file, model records, lock time, transfer and bandwidth."""

import csv
import io
import math
import re
from pathlib import Path

import numpy as np

from benches.spicebench import BenchError

F_REF       = 100e6
BANDS       = 32
FINE_UNITS  = 64
LOCK_WINDOW = 5e-12
TRANSFER_DB = -3.0103
COLUMNS     = ("cycle", "time_s", "error_s", "output_s", "band", "fine", "integral", "gear", "locked", "lol",
               "cal_fail", "state")
BLANK       = ("error_s", "output_s")
NAME        = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")


def finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)) \
            or not math.isfinite(value):
        raise BenchError(f"{name} is {value!r}, not a finite number")
    return float(value)


# ============================================================================
# tank fit
# ============================================================================
def tank_fit(points, falling=True):
    """Least-squares fit of 1/f^2 = a + b band + c fine to {(band, fine): Hz}.

    1/f^2 is 4 pi^2 L C, and the tank capacitance is linear in the band code and in the
    fine units on, so the fit is linear. Returns a, b, c and the residual of each point in Hz.
    falling gives the sign of the fine gain that the reads showed, and c must agree with it,
    since a reversed fine bank takes capacitance away as its code rises.
    """
    if not isinstance(points, dict) or len(points) < 4:
        raise BenchError("the tank fit needs four DCO points or more")
    rows, values = [], []
    for key, frequency in sorted(points.items()):
        if not (isinstance(key, tuple) and len(key) == 2 and all(isinstance(k, int) for k in key)):
            raise BenchError(f"DCO point {key!r} is not a (band, fine) pair")
        band, fine = key
        if not (0 <= band < BANDS and 0 <= fine <= FINE_UNITS):
            raise BenchError(f"DCO point {key} lies outside bands 0 to 31 and fine 0 to 64")
        frequency = finite(f"frequency at {key}", frequency)
        if not 1e9 < frequency < 10e9:
            raise BenchError(f"DCO frequency {frequency!r} at {key} is not in GHz range (give Hz)")
        rows.append((1.0, band, fine))
        values.append(1.0 / frequency ** 2)
    matrix = np.array(rows, dtype=float)
    if len({row[1] for row in rows}) < 2 or len({row[2] for row in rows}) < 2:
        raise BenchError("the tank fit needs two bands and two fine codes at least")
    scale = np.mean(values)
    solution, *_ = np.linalg.lstsq(matrix, np.array(values) / scale, rcond=None)
    a, b, c = (float(value) * scale for value in solution)
    if not (a > 0 and b > 0 and (c > 0 if falling else c < 0)):
        raise BenchError(f"tank fit 1/f^2 = {a:.4e} + {b:.4e} band + {c:.4e} fine: a and b must be positive, "
                         f"since a higher band adds capacitance, and c {'positive' if falling else 'negative'}, "
                         f"as the fine reads showed")
    residuals = {key: float(points[key] - tank_frequency((a, b, c), *key)) for key in points}
    return {"a": a, "b": b, "c": c, "residuals": residuals}


def tank_frequency(terms, band, fine):
    a, b, c = terms
    return 1.0 / math.sqrt(a + b * band + c * fine)


def dco_table(fit, measured=None):
    """Frequency at fine 0 and 64 of every band: measured where a band was run at both ends, fitted elsewhere."""
    measured = measured or {}
    terms = (fit["a"], fit["b"], fit["c"])
    table = []
    for band in range(BANDS):
        ends = [measured.get((band, fine)) for fine in (0, FINE_UNITS)]
        if any(value is None for value in ends):
            ends = [tank_frequency(terms, band, fine) for fine in (0, FINE_UNITS)]
        table.append((band, float(ends[0]), float(ends[1])))
    return check_table(table)


def local_gain_table(table, band, pivot, gain):
    """The table with one band's line turned about its frequency at fine code pivot to gain Hz a unit.

    The chord between fine 0 and 64 is not the bank's gain near the code that the loop holds,
    so the band that the loop locks in takes the gain of a step run made there.
    """
    table = check_table(table)
    if not (isinstance(band, int) and 0 <= band < BANDS):
        raise BenchError(f"band {band!r} is not 0..{BANDS - 1}")
    pivot = finite("pivot code", pivot)
    gain = finite("fine gain", gain)
    if not 0 <= pivot <= FINE_UNITS or gain == 0:
        raise BenchError(f"pivot {pivot!r} or gain {gain!r} Hz a unit is out of range")
    _, low, high = table[band]
    centre = low + (high - low) * pivot / FINE_UNITS
    turned = list(table)
    turned[band] = (band, centre - gain * pivot, centre + gain * (FINE_UNITS - pivot))
    return check_table(turned)


def check_table(table):
    """The table as tuples. Every band must move the same way with the fine code as most bands do.

    A reversed fine bank gives a table that rises with the fine code in every band.
    """
    if not isinstance(table, (list, tuple)) or len(table) != BANDS:
        raise BenchError(f"the DCO table must hold {BANDS} bands")
    ends = []
    for position, row in enumerate(table):
        if not (isinstance(row, (list, tuple)) and len(row) == 3 and row[0] == position):
            raise BenchError(f"DCO table row {position} is {row!r}, not (band, f0, f64)")
        low, high = finite(f"band {position} at fine 0", row[1]), finite(f"band {position} at fine 64", row[2])
        if not (1e9 < min(low, high) and max(low, high) < 10e9) or low == high:
            raise BenchError(f"band {position}: {low!r} Hz at fine 0 and {high!r} Hz at fine 64 must be GHz "
                             f"values that move with the fine code")
        ends.append((low, high))
    falling = 2 * sum(high < low for low, high in ends) >= BANDS
    for position, (low, high) in enumerate(ends):
        if (high < low) != falling:
            raise BenchError(f"band {position}: {low!r} Hz at fine 0 and {high!r} Hz at fine 64 must "
                             f"{'fall' if falling else 'rise'} with the fine code, as the other bands do")
    return [tuple(row) for row in table]


# ============================================================================
# parameter file
# ============================================================================
DELAYS = ("fine_delay_s", "band_delay_s", "feedback_delay_s", "reference_delay_s", "decision_s", "startup_dco_s")


SETTLED_OUT = ("startup_dco_s",)


def parameter_text(values, noise=True, settled=False):
    """Text of the model's parameter file from a dict of measured values; a missing or absurd value raises.

    Without noise the file holds no noise sources, and the model can then run only with its noise off.
    With settled it holds no DCO start-up delay, for a replay with a settled DCO, and the model
    refuses a DCO start that needs one.
    """
    if not isinstance(values, dict):
        raise BenchError("the parameters must be a dict")
    delays = tuple(key for key in DELAYS if not (settled and key in SETTLED_OUT))
    for key in ("corner", "table", "balance_s") + (("sources",) if noise else ()) + delays:
        if key not in values:
            raise BenchError(f"parameter {key} is missing")
    corner = values["corner"]
    if not isinstance(corner, str) or not NAME.match(corner):
        raise BenchError(f"corner {corner!r} is not a name")
    table = check_table(values["table"])
    for key in delays:
        value = finite(key, values[key])
        if not 0 < value < 1e-6:
            raise BenchError(f"{key} is {value!r} s, not between 0 and 1 us")
    balance = finite("balance_s", values["balance_s"])
    if abs(balance) > 100e-12:
        raise BenchError(f"balance_s {balance!r} s lies beyond 100 ps")
    lines = [f"{'corner':<18}{corner}", f"{'f_ref_hz':<18}{F_REF:.6g}"]
    lines += [f"{'dco_band':<18}{band:<3} {low:<15.10g} {high:.10g}" for band, low, high in table]
    lines += [f"{key:<18}{finite(key, values[key]):.6g}" for key in DELAYS[:4] if key in delays]
    lines += [f"{'balance_s':<18}{balance:.6g}"]
    lines += [f"{key:<18}{finite(key, values[key]):.6g}" for key in DELAYS[4:] if key in delays]
    if values.get("drift_hz") is not None:
        lines += [f"{'drift':<18}{time:<15.6g} {hz:.6g}" for time, hz in check_drift(values["drift_hz"])]
    if values.get("pull_s") is not None:
        lines += [f"{'pull':<18}{offset:<15.6g} {pull:.6g}" for offset, pull in check_pull(values["pull_s"])]
    if noise:
        lines += [source_line(source) for source in check_sources(values["sources"])]
    return "\n".join(lines) + "\n"


def check_drift(drift):
    """Drift table as (time after the release in s, Hz) pairs, the times increasing."""
    try:
        pairs = list(zip(drift["times"], drift["hz"], strict=True))
    except (TypeError, KeyError, ValueError):
        raise BenchError("the drift table must hold equal lists of times and frequencies") from None
    pairs = [(finite("drift time", time), finite("drift", hz)) for time, hz in pairs]
    if len(pairs) < 2 or any(second[0] <= first[0] for first, second in zip(pairs, pairs[1:])):
        raise BenchError("the drift table needs two times or more, increasing")
    return pairs


def check_pull(pull):
    """Pull table as (offset, pull) pairs in s, the offsets increasing."""
    try:
        pairs = list(zip(pull["offsets"], pull["pulls"], strict=True))
    except (TypeError, KeyError, ValueError):
        raise BenchError("the pull table must hold equal lists of offsets and pulls") from None
    pairs = [(finite("pull offset", offset), finite("pull", value)) for offset, value in pairs]
    if len(pairs) < 2 or any(second[0] <= first[0] for first, second in zip(pairs, pairs[1:])):
        raise BenchError("the pull table needs two offsets or more, increasing")
    return pairs


def check_sources(sources):
    """Noise sources as ("fm", NAME, WHITE, FLICKER) and ("tj", NAME, RMS_S), names unique."""
    if not isinstance(sources, (list, tuple)) or not sources:
        raise BenchError("the noise sources are missing")
    names, checked = set(), []
    for source in sources:
        if not isinstance(source, (list, tuple)) or not source or source[0] not in ("fm", "tj"):
            raise BenchError(f"noise source {source!r} is neither fm nor tj")
        if len(source) != (4 if source[0] == "fm" else 3):
            raise BenchError(f"noise source {source!r} has the wrong number of fields")
        name = source[1]
        if not isinstance(name, str) or not NAME.match(name) or name in ("all", "none"):
            raise BenchError(f"noise source name {name!r} is not a plain name")
        if name in names:
            raise BenchError(f"noise source {name} is given twice")
        names.add(name)
        numbers = [finite(f"noise source {name}", value) for value in source[2:]]
        if any(value < 0 for value in numbers):
            raise BenchError(f"noise source {name} has a negative density or rms")
        if source[0] == "tj" and numbers[0] > 100e-12:
            raise BenchError(f"noise source {name} gives {numbers[0]!r} s rms, not seconds")
        checked.append((source[0], name, *numbers))
    return checked


def source_line(source):
    if source[0] == "fm":
        return f"{'fm':<4}{source[1]:<13} {source[2]:<13.6g} {source[3]:.6g}"
    return f"{'tj':<4}{source[1]:<13} {source[2]:.6g}"


def read_parameters(path):
    """A parameter file read back into the dict that parameter_text takes."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"parameter file {path} does not exist")
    values, table, sources = {}, [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        try:
            if words[0] == "corner" and len(words) == 2:
                values["corner"] = words[1]
            elif words[0] == "dco_band" and len(words) == 4:
                table.append((int(words[1]), float(words[2]), float(words[3])))
            elif words[0] == "fm" and len(words) == 4:
                sources.append(("fm", words[1], float(words[2]), float(words[3])))
            elif words[0] == "tj" and len(words) == 3:
                sources.append(("tj", words[1], float(words[2])))
            elif len(words) == 2 and words[0] in DELAYS + ("balance_s", "f_ref_hz"):
                values[words[0]] = float(words[1])
            else:
                raise ValueError
        except ValueError:
            raise BenchError(f"{path} line {number} is not a parameter: {line!r}") from None
    values["table"] = table
    values["sources"] = sources
    parameter_text(values)
    return values


# ============================================================================
# model records
# ============================================================================
def read_record(path):
    """Columns of a model CSV as float arrays; error_s and output_s are NaN where the row has none.

    error_s is blank while the divider gives no edge, output_s while the DCO is off.
    """
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"model record {path} does not exist")
    data = fast_rows(path)
    if data is None:
        data = checked_rows(path)
    record = {name: data[:, column] for column, name in enumerate(COLUMNS)}
    if np.any(np.diff(record["time_s"]) <= 0):
        raise BenchError(f"{path}: time_s does not increase")
    if not np.all(np.isin(record["locked"], (0, 1))):
        raise BenchError(f"{path}: locked holds a value other than 0 and 1")
    return record


def fast_rows(path):
    """The rows of a well-formed record through NumPy's parser, or None for checked_rows to read and judge.

    A record of 200000 rows takes about 2 s field by field, longer than the model run that
    wrote it, so a clean record is read whole. Only digits, signs, points, exponents, commas
    and line ends pass, and only an empty field between two commas reads as NaN, so a nan,
    an inf, a number too large for a float, a blank last field or a NaN outside the blank
    columns sends the record to checked_rows.
    """
    header, _, body = path.read_text().partition("\n")
    if tuple(word.strip() for word in header.split(",")) != COLUMNS or not body.strip():
        return None
    if re.search(r"[^0-9eE.+\-,\n]|,\n|,$", body):
        return None
    try:
        data = np.loadtxt(io.StringIO(body.replace(",,", ",nan,").replace(",,", ",nan,")), delimiter=",",
                          ndmin=2)
    except ValueError:
        return None
    if data.shape[1] != len(COLUMNS):
        return None
    blank = np.array([name in BLANK for name in COLUMNS])
    if np.any(np.isinf(data)) or np.any(np.isnan(data[:, ~blank])):
        return None
    return data


def checked_rows(path):
    """The rows of a record read field by field, with the line and column of the first bad field."""
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or tuple(word.strip() for word in rows[0]) != COLUMNS:
        raise BenchError(f"model record {path} does not start with the header {','.join(COLUMNS)}")
    if len(rows) < 2:
        raise BenchError(f"model record {path} holds no rows")
    data = np.empty((len(rows) - 1, len(COLUMNS)))
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(COLUMNS):
            raise BenchError(f"{path} line {number} has {len(row)} fields, not {len(COLUMNS)}")
        for column, word in enumerate(row):
            word = word.strip()
            if word == "" and COLUMNS[column] in BLANK:
                data[number - 2, column] = math.nan
                continue
            try:
                data[number - 2, column] = float(word)
            except ValueError:
                raise BenchError(f"{path} line {number}: {COLUMNS[column]} is {word!r}") from None
            if not math.isfinite(data[number - 2, column]):
                raise BenchError(f"{path} line {number}: {COLUMNS[column]} is not finite")
    return data


def lock_time(record, window=LOCK_WINDOW):
    """First time after which locked stays high and |error_s| stays within window to the end.

    A row with no error (no feedback edge) counts as outside. The run length, the last
    time_s, is returned when the record never settles.
    """
    time = np.asarray(record["time_s"], dtype=float)
    error = np.asarray(record["error_s"], dtype=float)
    locked = np.asarray(record["locked"], dtype=float)
    if time.size == 0 or error.size != time.size or locked.size != time.size:
        raise BenchError("a lock record needs equal columns time_s, error_s and locked")
    good = (locked == 1) & np.isfinite(error) & (np.abs(np.nan_to_num(error, nan=1.0)) <= window)
    bad = np.nonzero(~good)[0]
    if bad.size == 0:
        return float(time[0])
    if bad[-1] == time.size - 1:
        return float(time[-1])
    return float(time[bad[-1] + 1])


def worst(values):
    """Key and value of the largest entry of a dict of figures."""
    if not isinstance(values, dict) or not values:
        raise BenchError("no figures to take the worst of")
    for key, value in values.items():
        finite(f"figure for {key!r}", value)
    key = max(values, key=lambda name: values[name])
    return key, float(values[key])


# ============================================================================
# half-step line
# ============================================================================
def half_step_line_dbc(units_hz, f_ref=F_REF):
    """Largest line at f_ref that the modulator's half-cycle steps can make, in dBc, from the
    largest of the given fine-unit figures.

    The two codes of one cycle differ by one unit at most. The worst is one unit more in the
    same half of every cycle, a square wave of frequency whose component at f_ref has the
    amplitude 2 |unit| / pi.
    """
    if not units_hz:
        raise BenchError("no fine-unit figure for the half-step line")
    unit = max(abs(finite("fine unit", value)) for value in units_hz)
    reference = finite("reference frequency", f_ref)
    if unit == 0 or reference <= 0:
        raise BenchError(f"a fine unit of {unit!r} Hz at a reference of {reference!r} Hz gives no line")
    return 20 * math.log10(2 * unit / math.pi / (2 * reference))


def spur_sum_dbc(*levels):
    """Lines at one frequency added in amplitude, as if in phase, in dBc."""
    if not levels:
        raise BenchError("no spur levels to add")
    return 20 * math.log10(sum(10 ** (finite("spur level", level) / 20) for level in levels))


# ============================================================================
# jitter transfer
# ============================================================================
def tone(time, value, frequency):
    """Complex amplitude of a sine of the given frequency in a record, fitted with an offset and a drift."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 8:
        raise BenchError("a tone fit needs equal time and value records of eight points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise BenchError("the tone record holds a value that is not finite")
    span = time[-1] - time[0]
    if not frequency > 0 or span * frequency < 2:
        raise BenchError(f"the record spans {span * frequency:.2f} periods of {frequency:g} Hz, fewer than two")
    centred = (time - time[0]) / span - 0.5
    angle = 2 * math.pi * frequency * time
    matrix = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(time), centred])
    solution, *_ = np.linalg.lstsq(matrix, value, rcond=None)
    return complex(solution[0], -solution[1])


def bandwidth(frequencies, gains, level_db=TRANSFER_DB):
    """First frequency at which the transfer falls below level_db, by interpolation of dB against log f.

    gains are magnitudes of output over input, which is 1 where the loop tracks.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != gains.shape or frequencies.size < 2:
        raise BenchError("the transfer needs equal lists of two frequencies or more")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(gains))) or np.any(gains <= 0) \
            or np.any(frequencies <= 0):
        raise BenchError("the transfer holds a frequency or gain that is not a positive number")
    if np.any(np.diff(frequencies) <= 0):
        raise BenchError("the transfer's frequencies do not increase")
    decibels = 20 * np.log10(gains)
    if decibels[0] < level_db:
        raise BenchError(f"the transfer is {decibels[0]:.2f} dB at {frequencies[0]:g} Hz, already below "
                         f"{level_db:.2f} dB")
    below = np.nonzero(decibels < level_db)[0]
    if below.size == 0:
        raise BenchError(f"the transfer never falls below {level_db:.2f} dB up to {frequencies[-1]:g} Hz")
    upper = below[0]
    lower = upper - 1
    share = (decibels[lower] - level_db) / (decibels[lower] - decibels[upper])
    logs = np.log10(frequencies[[lower, upper]])
    return float(10 ** (logs[0] + share * (logs[1] - logs[0])))


def farther_octave(values, centre):
    """The key of values whose value lies farther from centre in octaves; values is a dict of positive numbers."""
    if not isinstance(values, dict) or not values:
        raise BenchError("no values to choose from")
    for key, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise BenchError(f"value {key} is {value!r}, not a positive number")
    return max(values, key=lambda key: abs(math.log2(values[key] / centre)))


def peaking_db(gains):
    """Largest gain of a transfer in dB."""
    gains = np.asarray(gains, dtype=float)
    if gains.size == 0 or not np.all(np.isfinite(gains)) or np.any(gains <= 0):
        raise BenchError("the transfer holds a gain that is not a positive number")
    return float(20 * np.log10(np.max(gains)))


# ============================================================================
# tank drift
# ============================================================================
def drift_reads(crossings, release_s, cycles=32):
    """Frequency over each run of cycles rising crossings, against the time of its middle after release_s."""
    crossings = np.asarray(crossings, dtype=float)
    if crossings.ndim != 1 or crossings.size < 2 * cycles + 1 or not np.all(np.isfinite(crossings)) \
            or np.any(np.diff(crossings) <= 0):
        raise BenchError(f"the drift run gives {crossings.size} crossings, not two reads of {cycles} cycles")
    starts = np.arange(0, crossings.size - cycles, cycles)
    ends = starts + cycles
    times = 0.5 * (crossings[starts] + crossings[ends]) - release_s
    return {"times": [float(value) for value in times],
            "hz": [float(value) for value in cycles / (crossings[ends] - crossings[starts])]}


def drift_from(reads, window):
    """The straight line fitted to the reads, less its mean over window (start, end after the release),
    which the replay's offset holds, as a table at the first and last read."""
    times = np.asarray(reads["times"], dtype=float)
    hz = np.asarray(reads["hz"], dtype=float)
    start, end = (finite("drift window", value) for value in window)
    if not (times.size >= 3 and times.shape == hz.shape and np.all(np.isfinite(hz)) and np.all(np.diff(times) > 0)):
        raise BenchError("the drift reads need three times or more, increasing, each with its frequency")
    if not (times[0] <= start < end <= times[-1]):
        raise BenchError(f"the window {start * 1e9:.3f} to {end * 1e9:.3f} ns lies outside the drift reads "
                         f"({times[0] * 1e9:.3f} to {times[-1] * 1e9:.3f} ns)")
    slope, level = np.polyfit(times - 0.5 * (start + end), hz, 1)
    ends = [float(times[0]), float(times[-1])]
    return {"times": ends, "hz": [float(slope * (moment - 0.5 * (start + end))) for moment in ends],
            "slope_hz_per_s": float(slope)}


# ============================================================================
# code step on the tank
# ============================================================================
def step_delay(still, moved, edge_at, fit_after, agree=0.2e-12):
    """Effective delay of a code step and the frequency change it makes, from two runs' rising crossings.

    The runs are the same up to the code edge at edge_at. After it the moved run's crossings
    drift from the still run's at a rate set by the frequency change. A line through the drift
    from fit_after past the edge on, taken back to zero drift, gives the time at which the
    change acts, as a first-order response of time constant tau gives tau. The runs' mean
    difference before the edge is taken off, since a slope near 0.003 turns 20 fs of offset
    into 7 ps of delay.
    """
    still = np.asarray(still, dtype=float)
    moved = np.asarray(moved, dtype=float)
    count = min(still.size, moved.size)
    if still.ndim != 1 or moved.ndim != 1 or count < 8:
        raise BenchError("a code step needs eight crossings or more in each run")
    still, moved = still[:count], moved[:count]
    if not (np.all(np.isfinite(still)) and np.all(np.isfinite(moved))):
        raise BenchError("a crossing time is not finite")
    drift = moved - still
    before = still < edge_at
    if not np.any(before):
        raise BenchError("no crossing before the code edge")
    if np.max(np.abs(drift[before])) > agree:
        raise BenchError(f"the runs differ by {np.max(np.abs(drift[before])) * 1e12:.3f} ps before the code edge")
    drift = drift - np.mean(drift[before])
    window = still > edge_at + fit_after
    if np.count_nonzero(window) < 5:
        raise BenchError("fewer than five crossings after the code step settles")
    slope, intercept = np.polyfit(still[window], drift[window], 1)
    if abs(slope) < 1e-6:
        raise BenchError(f"the code step moved the frequency by a fraction {slope:.2e}, too little to time")
    acting_at = -intercept / slope
    if not edge_at - fit_after < acting_at < edge_at + fit_after:
        raise BenchError(f"the step acts {(acting_at - edge_at) * 1e12:.0f} ps from the code edge, outside "
                         f"+-{fit_after * 1e12:.0f} ps")
    times = still[window]
    frequency = (times.size - 1) / (times[-1] - times[0])
    return float(acting_at - edge_at), float(frequency / (1 + slope) - frequency)


def swing_reached(time, value, start, level):
    """Time from start until a half-cycle peak of value about its mean first reaches level."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 8:
        raise BenchError("a start-up record needs equal time and value columns of eight points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))) or np.any(np.diff(time) <= 0):
        raise BenchError("the start-up record is not finite or its time does not increase")
    if not level > 0:
        raise BenchError(f"start-up level {level!r} V is not positive")
    sign = np.signbit(value)
    edges = np.nonzero(sign[1:] != sign[:-1])[0] + 1
    for begin, end in zip(edges[:-1], edges[1:]):
        where = begin + int(np.argmax(np.abs(value[begin:end])))
        if time[where] > start and abs(value[where]) >= level:
            return float(time[where] - start)
    raise BenchError(f"the swing never reaches {level:.3f} V")
