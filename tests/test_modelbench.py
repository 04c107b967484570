# ============================================================================
# test_modelbench.py  model bench measurements and parameter file
# ============================================================================
import math
from pathlib import Path

import numpy as np
import pytest

from benches import loop, model, modelmeasure, spicebench
from benches.spicebench import BenchError

CASES = Path(__file__).resolve().parent / "cases"

# ---------------------------------------------------------------- synthetic tank
COIL_H     = 1.5e-9
FIXED_F    = 1.20e-12
BAND_F     = 18.0e-15
UNIT_F     = 0.52e-15
FINE_UNITS = 64


def tank(band, fine):
    return 1 / (2 * math.pi * math.sqrt(COIL_H * (FIXED_F + band * BAND_F + fine * UNIT_F)))


def copy_case(tmp_path, name, change=None):
    lines = (CASES / name).read_text().splitlines()
    if change:
        lines = change(lines)
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def set_field(lines, cycle, column, value):
    index = modelmeasure.COLUMNS.index(column)
    words = lines[cycle + 1].split(",")
    words[index] = value
    lines[cycle + 1] = ",".join(words)
    return lines


# ============================================================================
# lock time
# ============================================================================
def test_lock_time_of_a_known_record():
    record = modelmeasure.read_record(CASES / "model_lock.csv")
    assert np.isnan(record["error_s"][0])
    assert modelmeasure.lock_time(record) == pytest.approx(120e-9)


def test_a_later_unlock_gives_the_later_time(tmp_path):
    path = copy_case(tmp_path, "model_lock.csv", lambda lines: set_field(lines, 17, "locked", "0"))
    assert modelmeasure.lock_time(modelmeasure.read_record(path)) == pytest.approx(180e-9)


@pytest.mark.parametrize("error", ["6e-12", "-6e-12", ""])
def test_an_error_that_leaves_the_window_gives_the_later_time(tmp_path, error):
    path = copy_case(tmp_path, "model_lock.csv", lambda lines: set_field(lines, 19, "error_s", error))
    assert modelmeasure.lock_time(modelmeasure.read_record(path)) == pytest.approx(200e-9)


def test_an_error_on_the_window_edge_counts_as_inside(tmp_path):
    path = copy_case(tmp_path, "model_lock.csv", lambda lines: set_field(lines, 19, "error_s", "-5e-12"))
    assert modelmeasure.lock_time(modelmeasure.read_record(path)) == pytest.approx(120e-9)


def test_a_record_that_never_settles_gives_the_run_length(tmp_path):
    path = copy_case(tmp_path, "model_lock.csv", lambda lines: set_field(lines, 23, "error_s", "9e-12"))
    assert modelmeasure.lock_time(modelmeasure.read_record(path)) == pytest.approx(230e-9)


def test_a_record_locked_from_the_start():
    record = {"time_s": np.array([0.0, 1e-8, 2e-8]), "error_s": np.array([1e-12, 0.0, -1e-12]),
              "locked": np.array([1, 1, 1])}
    assert modelmeasure.lock_time(record) == 0.0


@pytest.mark.parametrize("values, key, value", [
    ({0.0: 9e-6, 0.125: 14e-6, 0.25: 11e-6}, 0.125, 14e-6),
    ({0.0: 14e-6, 0.125: 9e-6, 0.25: 11e-6}, 0.0, 14e-6),
    ({0.0: 9e-6, 0.125: 11e-6, 0.25: 14e-6}, 0.25, 14e-6),
])
def test_worst_phase_is_the_longest(values, key, value):
    assert modelmeasure.worst(values) == (key, value)


@pytest.mark.parametrize("values", [{}, {0.0: math.nan}, {0.0: None}, [1.0]])
def test_worst_of_nothing_fails(values):
    with pytest.raises(BenchError):
        modelmeasure.worst(values)


@pytest.mark.parametrize("name, message", [
    ("model_garbled.csv", "band is 'fifteen'"),
    ("model_missing_column.csv", "header"),
    ("model_absent.csv", "does not exist"),
])
def test_a_garbled_record_fails(name, message):
    with pytest.raises(BenchError, match=message):
        modelmeasure.read_record(CASES / name)


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:1], "no rows"),
    (lambda lines: lines[:5] + [lines[5] + ",7"] + lines[6:], "fields"),
    (lambda lines: set_field(lines, 4, "time_s", "3e-8"), "does not increase"),
    (lambda lines: set_field(lines, 4, "locked", "2"), "other than 0 and 1"),
    (lambda lines: set_field(lines, 4, "gear", ""), "gear is ''"),
    (lambda lines: set_field(lines, 4, "error_s", "nan"), "not finite"),
    (lambda lines: set_field(lines, 4, "output_s", "1e999"), "not finite"),
])
def test_a_damaged_record_fails(tmp_path, change, message):
    path = copy_case(tmp_path, "model_lock.csv", change)
    with pytest.raises(BenchError, match=message):
        modelmeasure.read_record(path)


def test_whole_record_parse_agrees_with_the_field_by_field_one(tmp_path):
    path = copy_case(tmp_path, "model_lock.csv")
    fast = modelmeasure.fast_rows(path)
    assert fast is not None
    assert np.array_equal(fast, modelmeasure.checked_rows(path), equal_nan=True)
    assert np.isnan(fast[:, modelmeasure.COLUMNS.index("error_s")]).any()


@pytest.mark.parametrize("change", [
    lambda lines: set_field(lines, 4, "error_s", "nan"),
    lambda lines: set_field(lines, 4, "output_s", "inf"),
    lambda lines: set_field(lines, 4, "output_s", "1e999"),
    lambda lines: set_field(lines, 4, "gear", ""),
    lambda lines: set_field(lines, 4, "state", ""),
    lambda lines: set_field(lines, 4, "band", "fifteen"),
    lambda lines: lines[:5] + [lines[5] + ",7"] + lines[6:],
    lambda lines: lines[:1],
])
def test_a_damaged_record_goes_to_the_field_by_field_parse(tmp_path, change):
    assert modelmeasure.fast_rows(copy_case(tmp_path, "model_lock.csv", change)) is None


# ============================================================================
# jitter transfer and bandwidth
# ============================================================================
def test_tone_gives_amplitude_and_phase():
    time = np.arange(20000) / 100e6
    value = 0.4e-12 * np.cos(2 * math.pi * 1e6 * time - 0.7) + 3e-12 + time * 1e-6
    amplitude = modelmeasure.tone(time, value, 1e6)
    assert abs(amplitude) == pytest.approx(0.4e-12, rel=1e-6)
    assert np.angle(amplitude) == pytest.approx(-0.7, abs=1e-6)
    assert abs(modelmeasure.tone(time, 2 * value, 1e6)) == pytest.approx(0.8e-12, rel=1e-6)


def test_tone_needs_two_periods():
    time = np.arange(100) / 100e6
    with pytest.raises(BenchError, match="fewer than two"):
        modelmeasure.tone(time, np.sin(2 * math.pi * 1e6 * time), 1e6)


@pytest.mark.parametrize("corner_hz", [1.0e6, 1.7e6, 2.0e6, 3.3e6])
def test_bandwidth_of_a_first_order_transfer(corner_hz):
    frequencies = np.array(model.MODULATION_HZ)
    gains = 1 / np.sqrt(1 + (frequencies / corner_hz) ** 2)
    assert modelmeasure.bandwidth(frequencies, gains) == pytest.approx(corner_hz, rel=0.05)


def test_bandwidth_takes_the_first_fall_after_peaking():
    frequencies = [1e5, 1e6, 2e6, 4e6, 8e6]
    gains = [1.0, 1.3, 0.5, 1.2, 0.2]
    assert 1e6 < modelmeasure.bandwidth(frequencies, gains) < 2e6


@pytest.mark.parametrize("frequencies, gains, message", [
    ([1e5, 1e6, 2e7], [1.0, 0.9, 0.75], "never falls"),
    ([1e5, 1e6, 2e7], [0.6, 0.5, 0.1], "already below"),
    ([1e5, 1e6, 2e7], [1.0, math.nan, 0.1], "not a positive"),
    ([1e5, 1e6, 2e7], [1.0, -0.5, 0.1], "not a positive"),
    ([1e5, 2e7, 1e6], [1.0, 0.1, 0.5], "do not increase"),
    ([1e5], [1.0], "two frequencies"),
    ([1e5, 1e6], [1.0], "equal lists"),
])
def test_a_bad_transfer_fails(frequencies, gains, message):
    with pytest.raises(BenchError, match=message):
        modelmeasure.bandwidth(frequencies, gains)


def test_farther_octave_picks_either_stimulus():
    # 1.5 MHz is 0.42 octave below 2 MHz and 3.5 MHz 0.81 above, so 3.5 MHz is taken in both orders
    assert modelmeasure.farther_octave({"1ps": 1.5e6, "0p25ps": 3.5e6}, 2e6) == "0p25ps"
    assert modelmeasure.farther_octave({"1ps": 3.5e6, "0p25ps": 1.5e6}, 2e6) == "1ps"
    # 0.9 MHz lies 1.15 octaves below and 3.9 MHz 0.96 above, so the lower one is taken
    assert modelmeasure.farther_octave({"1ps": 0.9e6, "0p25ps": 3.9e6}, 2e6) == "1ps"
    assert modelmeasure.farther_octave({"1ps": 3.9e6, "0p25ps": 0.9e6}, 2e6) == "0p25ps"


@pytest.mark.parametrize("values", [{}, {"1ps": 0.0}, {"1ps": math.nan, "0p25ps": 2e6}, {"1ps": "2e6"}, None])
def test_farther_octave_refuses_a_bad_figure(values):
    with pytest.raises(BenchError):
        modelmeasure.farther_octave(values, 2e6)


def test_peaking_is_the_largest_gain_in_db():
    assert modelmeasure.peaking_db([1.0, 1.41254, 0.5]) == pytest.approx(3.0, abs=1e-4)
    assert modelmeasure.peaking_db([0.5, 2.0, 1.0]) == pytest.approx(6.0206, abs=1e-4)
    with pytest.raises(BenchError):
        modelmeasure.peaking_db([1.0, -0.1])
    with pytest.raises(BenchError):
        modelmeasure.peaking_db([])


def flat_table(low=3.3e9, gain=-0.6e6):
    return [(band, low - band * 20e6, low - band * 20e6 + 64 * gain) for band in range(32)]


def test_local_gain_turns_one_band_about_its_pivot():
    table = flat_table()
    turned = modelmeasure.local_gain_table(table, 14, 40.5, -0.5e6)
    centre = table[14][1] - 0.6e6 * 40.5
    assert turned[14][1] == pytest.approx(centre + 0.5e6 * 40.5)
    assert turned[14][2] == pytest.approx(centre - 0.5e6 * 23.5)
    assert turned[14][1] + (turned[14][2] - turned[14][1]) * 40.5 / 64 == pytest.approx(centre)
    assert turned[13] == table[13] and turned[15] == table[15]


@pytest.mark.parametrize("band, pivot, gain", [(32, 10.0, -0.5e6), (3, 70.0, -0.5e6), (3, 10.0, 0.0),
                                               (3, math.nan, -0.5e6), (3, 10.0, 0.6e6)])
def test_local_gain_refuses_a_bad_input(band, pivot, gain):
    with pytest.raises(BenchError):
        modelmeasure.local_gain_table(flat_table(), band, pivot, gain)


def test_pull_table_is_written_and_checked():
    values = {"corner": "typ", "table": flat_table(), "balance_s": 3e-12, "sources": [],
              **{key: 1e-10 for key in modelmeasure.DELAYS},
              "pull_s": {"offsets": [-250e-12, 3e-12, 30e-12], "pulls": [1e-12, 0.0, 5.7e-12]}}
    lines = [line.split() for line in modelmeasure.parameter_text(values, noise=False).splitlines()]
    assert [[float(word) for word in line[1:]] for line in lines if line[0] == "pull"] == \
        [[-250e-12, 1e-12], [3e-12, 0.0], [30e-12, 5.7e-12]]
    for pull in ({"offsets": [3e-12, -250e-12], "pulls": [0.0, 1e-12]}, {"offsets": [3e-12], "pulls": [0.0]},
                 {"offsets": [1e-12, 3e-12], "pulls": [0.0]}, {"offsets": [1e-12, math.inf], "pulls": [0, 0]}):
        with pytest.raises(BenchError):
            modelmeasure.parameter_text({**values, "pull_s": pull}, noise=False)


def chirp_crossings(start_hz, slope_hz_per_s, count, start=0.0):
    """Rising crossings of a tank whose frequency rises linearly with time."""
    times, moment = [], start
    for _ in range(count):
        times.append(moment)
        moment += 1 / (start_hz + slope_hz_per_s * moment)
    return np.array(times)


def test_drift_reads_follow_a_chirp():
    # 3.2 GHz falling 6 kHz a ns, read every 32 cycles from a release at 50 ns
    crossings = chirp_crossings(3.2e9, -6e12, 3200)
    reads = modelmeasure.drift_reads(crossings, 50e-9, 32)
    times, hz = np.array(reads["times"]), np.array(reads["hz"])
    assert len(times) == 99
    assert times[0] == pytest.approx(5e-9 - 50e-9, rel=1e-3)
    assert np.all(np.abs(hz - (3.2e9 - 6e12 * (times + 50e-9))) < 2e3)
    assert np.polyfit(times, hz, 1)[0] == pytest.approx(-6e12, rel=1e-3)


def test_drift_is_the_fitted_line_zero_over_the_offset_window():
    # 3 kHz a ns falling, with reads 0.15 MHz either side of the line in turn
    times = np.arange(-55e-9, 110e-9, 10e-9)
    scatter = np.where(np.arange(times.size) % 2 == 0, 0.15e6, -0.15e6)
    reads = {"times": list(times), "hz": list(3.2e9 - 3e12 * times + scatter)}
    drift = modelmeasure.drift_from(reads, (-15e-9, 5e-9))
    assert drift["times"] == pytest.approx([-55e-9, 105e-9])
    assert drift["slope_hz_per_s"] == pytest.approx(-3e12, rel=0.05)
    assert drift["hz"][0] == pytest.approx(-3e12 * (-55e-9 + 5e-9), rel=0.05)
    assert drift["hz"][1] == pytest.approx(-3e12 * (105e-9 + 5e-9), rel=0.05)
    rising = modelmeasure.drift_from({"times": list(times), "hz": list(3.2e9 + 3e12 * times)}, (-15e-9, 5e-9))
    assert rising["hz"][1] == pytest.approx(3e12 * 110e-9, rel=1e-6)
    assert modelmeasure.drift_from(reads, (90e-9, 100e-9))["hz"][1] == pytest.approx(-3e12 * 10e-9, rel=0.3)


@pytest.mark.parametrize("reads, window", [
    ({"times": [0.0, 5e-9, 1e-8], "hz": [3.2e9] * 3}, (-1e-9, 5e-9)),
    ({"times": [0.0, 5e-9, 1e-8], "hz": [3.2e9] * 3}, (5e-9, 2e-9)),
    ({"times": [1e-8, 5e-9, 0.0], "hz": [3.2e9] * 3}, (2e-9, 5e-9)),
    ({"times": [0.0, 5e-9, 1e-8], "hz": [3.2e9] * 2}, (2e-9, 5e-9)),
    ({"times": [0.0, 1e-8], "hz": [3.2e9] * 2}, (2e-9, 5e-9)),
    ({"times": [0.0, 5e-9, 1e-8], "hz": [3.2e9, math.nan, 3.2e9]}, (2e-9, 5e-9)),
    ({"times": [0.0, 5e-9, 1e-8], "hz": [3.2e9] * 3}, (math.nan, 5e-9)),
])
def test_drift_refuses_a_bad_input(reads, window):
    with pytest.raises(BenchError):
        modelmeasure.drift_from(reads, window)


def test_drift_reads_need_two_reads():
    with pytest.raises(BenchError, match="crossings"):
        modelmeasure.drift_reads(chirp_crossings(3.2e9, 0.0, 60), 0.0, 32)
    with pytest.raises(BenchError, match="crossings"):
        modelmeasure.drift_reads(chirp_crossings(3.2e9, 0.0, 100)[::-1], 0.0, 32)


def test_drift_table_is_written_and_checked():
    values = {"corner": "typ", "table": flat_table(), "balance_s": 3e-12, "sources": [],
              **{key: 1e-10 for key in modelmeasure.DELAYS},
              "drift_hz": {"times": [-40e-9, 0.0, 100e-9], "hz": [3e5, 0.0, -2.5e5]}}
    lines = [line.split() for line in modelmeasure.parameter_text(values, noise=False).splitlines()]
    assert [[float(word) for word in line[1:]] for line in lines if line[0] == "drift"] == \
        [[-40e-9, 3e5], [0.0, 0.0], [100e-9, -2.5e5]]
    for drift in ({"times": [0.0, -1e-9], "hz": [0.0, 0.0]}, {"times": [0.0], "hz": [0.0]}, {"times": [0.0, 1e-9]}):
        with pytest.raises(BenchError):
            modelmeasure.parameter_text({**values, "drift_hz": drift}, noise=False)


# ============================================================================
# DCO table
# ============================================================================
def test_tank_fit_gives_back_the_table():
    points = {(band, fine): tank(band, fine) for band in (0, 16, 31) for fine in (0, 64)}
    fit = modelmeasure.tank_fit(points)
    scale = 4 * math.pi ** 2 * COIL_H
    assert fit["a"] / scale == pytest.approx(FIXED_F, rel=1e-6)
    assert fit["b"] / scale == pytest.approx(BAND_F, rel=1e-6)
    assert fit["c"] / scale == pytest.approx(UNIT_F, rel=1e-6)
    assert max(abs(value) for value in fit["residuals"].values()) < 1.0
    table = modelmeasure.dco_table(fit)
    for band, low, high in table:
        assert low == pytest.approx(tank(band, 0), abs=1.0)
        assert high == pytest.approx(tank(band, 64), abs=1.0)


def test_table_keeps_measured_bands():
    points = {(band, fine): tank(band, fine) for band in (0, 31) for fine in (0, 64)}
    fit = modelmeasure.tank_fit(points)
    table = modelmeasure.dco_table(fit, {(7, 0): tank(7, 0) + 3e6, (7, 64): tank(7, 64) + 3e6, (9, 0): 3.3e9})
    assert table[7][1] == pytest.approx(tank(7, 0) + 3e6)
    assert table[9][1] == pytest.approx(tank(9, 0), abs=1.0)


def test_tank_fit_residuals_show_a_bad_point():
    points = {(band, fine): tank(band, fine) for band in (0, 16, 31) for fine in (0, 64)}
    points[(16, 0)] += 10e6
    residuals = modelmeasure.tank_fit(points)["residuals"]
    assert max(residuals, key=lambda key: abs(residuals[key])) == (16, 0)


@pytest.mark.parametrize("points, message", [
    ({(0, 0): 3.5e9, (0, 64): 3.47e9, (31, 0): 2.9e9}, "four DCO points"),
    ({(0, 0): 3.5e9, (0, 64): 3.47e9, (0, 32): 3.48e9, (0, 16): 3.49e9}, "two bands"),
    ({(0, 0): 3.5, (0, 64): 3.47, (31, 0): 2.9, (31, 64): 2.88}, "give Hz"),
    ({(0, 0): 3.5e9, (0, 64): 3.47e9, (31, 0): 2.9e9, (32, 64): 2.88e9}, "outside"),
    ({(0, 0): 3.5e9, (0, 64): 3.47e9, (31, 0): 2.9e9, (31, 64): math.nan}, "not a finite"),
    ({(0, 0): 2.9e9, (0, 64): 2.88e9, (31, 0): 3.5e9, (31, 64): 3.47e9}, "must be positive"),
    ([3.5e9, 3.47e9, 2.9e9, 2.88e9], "four DCO points"),
])
def test_bad_dco_points_fail(points, message):
    with pytest.raises(BenchError, match=message):
        modelmeasure.tank_fit(points)


def test_dco_reads_run_each_point_once():
    calls = []
    reads = model.DcoReads(lambda conditions, band, units: calls.append((band, units)) or tank(band, units))
    assert reads(None, 3, 0) == reads(None, 3, 0)
    assert calls == [(3, 0)]


# ============================================================================
# code step
# ============================================================================
def step_crossings(delay, tau, change_hz, frequency=3.2e9, edge_at=1.5e-9, stop=5.5e-9):
    """Rising crossings of a DCO whose frequency moves by change_hz with a first-order response."""
    time = np.linspace(0, stop, 200001)
    shift = np.where(time > edge_at + delay, 1 - np.exp(-(time - edge_at - delay) / tau), 0.0)
    phase = np.cumsum(frequency + change_hz * shift) * (time[1] - time[0])
    still = np.arange(1, int(frequency * stop)) / frequency
    moved = np.interp(np.arange(1, int(phase[-1])), phase, time)
    return still, moved


@pytest.mark.parametrize("change_hz", [-10e6, 19e6])
def test_step_delay_of_a_known_response(change_hz):
    still, moved = step_crossings(40e-12, 60e-12, change_hz)
    delay, change = modelmeasure.step_delay(still, moved, 1.5e-9, 0.8e-9)
    assert delay == pytest.approx(100e-12, abs=3e-12)
    assert change == pytest.approx(change_hz, rel=0.02)


def test_step_delay_fails_when_the_runs_differ_before_the_edge():
    still, moved = step_crossings(40e-12, 60e-12, -10e6)
    moved = moved + 1e-12
    with pytest.raises(BenchError, match="before the code edge"):
        modelmeasure.step_delay(still, moved, 1.5e-9, 0.8e-9)


def test_step_delay_fails_without_a_change():
    still, _ = step_crossings(40e-12, 60e-12, -10e6)
    with pytest.raises(BenchError, match="too little"):
        modelmeasure.step_delay(still, still.copy(), 1.5e-9, 0.8e-9)


def test_step_delay_needs_crossings():
    with pytest.raises(BenchError, match="eight crossings"):
        modelmeasure.step_delay([1e-9, 2e-9], [1e-9, 2e-9], 1.5e-9, 0.8e-9)


# ============================================================================
# DCO start-up
# ============================================================================
def growing_sine(onset, rate=0.2e9, final=0.8, stop=80e-9):
    time = np.arange(0, stop, 5e-12)
    envelope = np.where(time > onset, final * (1 - np.exp(-(time - onset) * rate)), 0.0) + 1e-4
    return time, envelope * np.sin(2 * math.pi * 3.2e9 * time)


@pytest.mark.parametrize("onset", [20e-9, 40e-9])
def test_swing_reached_times_the_growth(onset):
    time, value = growing_sine(onset)
    expected = onset + math.log(2) / 0.2e9 - 1e-9
    assert modelmeasure.swing_reached(time, value, 1e-9, 0.4) == pytest.approx(expected, abs=0.2e-9)
    assert modelmeasure.swing_reached(time, -value, 1e-9, 0.4) == pytest.approx(expected, abs=0.2e-9)


def test_swing_reached_fails_without_a_start():
    time, value = growing_sine(20e-9, final=0.3)
    with pytest.raises(BenchError, match="never reaches"):
        modelmeasure.swing_reached(time, value, 1e-9, 0.4)


@pytest.mark.parametrize("time, value, level, message", [
    (np.arange(4) * 1e-9, np.zeros(4), 0.4, "eight points"),
    (np.arange(10) * 1e-9, np.full(10, math.nan), 0.4, "not finite"),
    (np.arange(10) * 1e-9, np.zeros(10), 0.0, "not positive"),
])
def test_a_bad_start_up_record_fails(time, value, level, message):
    with pytest.raises(BenchError, match=message):
        modelmeasure.swing_reached(time, value, 0.0, level)


# ============================================================================
# parameter file
# ============================================================================
def parameters(**changes):
    fit = modelmeasure.tank_fit({(band, fine): tank(band, fine) for band in (0, 31) for fine in (0, 64)})
    values = {
        "corner": "typ", "table": modelmeasure.dco_table(fit), "balance_s": -3.2e-12,
        "fine_delay_s": 260e-12, "band_delay_s": 280e-12, "feedback_delay_s": 420e-12,
        "reference_delay_s": 90e-12, "decision_s": 80e-12, "startup_dco_s": 48e-9,
        "sources": [("fm", "dco_core", 30.0, 4e6), ("tj", "reference", 0.15e-12)],
    }
    values.update(changes)
    return values


@pytest.mark.parametrize("name", ["dco_core", "a_long_source_name_of_thirty_two"])
def test_parameter_file_reads_back(tmp_path, name):
    path = tmp_path / "typ.params"
    values = parameters(sources=[("fm", name, 30.0, 4e6), ("tj", "reference", 0.15e-12)])
    path.write_text(modelmeasure.parameter_text(values))
    text = path.read_text()
    assert text.count("dco_band") == 32
    assert "balance_s         -3.2e-12" in text
    back = modelmeasure.read_parameters(path)
    assert back["corner"] == "typ"
    assert back["f_ref_hz"] == 1e8
    assert back["balance_s"] == pytest.approx(-3.2e-12)
    assert back["sources"] == values["sources"]
    for written, read in zip(values["table"], back["table"]):
        assert read[0] == written[0]
        assert read[1:] == pytest.approx(written[1:], rel=1e-9)


@pytest.mark.parametrize("changes, message", [
    ({"balance_s": None}, "balance_s"),
    ({"fine_delay_s": math.nan}, "fine_delay_s"),
    ({"decision_s": -80e-12}, "between 0 and 1 us"),
    ({"startup_dco_s": 48.0}, "between 0 and 1 us"),
    ({"balance_s": -3.2}, "beyond 100 ps"),
    ({"corner": "typ slow"}, "not a name"),
    ({"sources": []}, "missing"),
    ({"sources": [("fm", "dco", 30.0)]}, "number of fields"),
    ({"sources": [("pm", "dco", 30.0, 1.0)]}, "neither"),
    ({"sources": [("fm", "dco", 30.0, 1.0), ("tj", "dco", 1e-13)]}, "twice"),
    ({"sources": [("tj", "all", 1e-13)]}, "plain name"),
    ({"sources": [("fm", "dco", -30.0, 1.0)]}, "negative"),
    ({"sources": [("tj", "reference", 0.15)]}, "not seconds"),
])
def test_bad_parameters_fail(changes, message):
    with pytest.raises(BenchError, match=message):
        modelmeasure.parameter_text(parameters(**changes))


def test_a_missing_parameter_fails():
    values = parameters()
    del values["feedback_delay_s"]
    with pytest.raises(BenchError, match="feedback_delay_s is missing"):
        modelmeasure.parameter_text(values)


@pytest.mark.parametrize("table, message", [
    (lambda table: table[:31], "32 bands"),
    (lambda table: [table[1], table[0]] + table[2:], "row 0"),
    (lambda table: [(0, table[0][2], table[0][1])] + table[1:], "fall with the fine code"),
    (lambda table: [(0, 3.5, 3.4)] + table[1:], "GHz"),
])
def test_a_bad_table_fails(table, message):
    values = parameters()
    values["table"] = table(list(values["table"]))
    with pytest.raises(BenchError, match=message):
        modelmeasure.parameter_text(values)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("fine_delay_s      2.6e-10", "fine_delay_s      2.6e-1O"), "line"),
    (lambda text: text.replace("dco_band          5   ", "dco_band          5 x "), "line"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("decision_s")), "decision_s"),
    (lambda text: "\n".join(line for line in text.splitlines() if "dco_band          7 " not in line), "32 bands"),
])
def test_a_garbled_parameter_file_fails(tmp_path, change, message):
    path = tmp_path / "typ.params"
    path.write_text(change(modelmeasure.parameter_text(parameters())))
    with pytest.raises(BenchError, match=message):
        modelmeasure.read_parameters(path)


def test_a_missing_parameter_file_fails(tmp_path):
    with pytest.raises(BenchError, match="does not exist"):
        modelmeasure.read_parameters(tmp_path / "absent.params")


# ============================================================================
# bench
# ============================================================================
def test_the_bench_runs_the_model_mode_only():
    with pytest.raises(BenchError, match="unknown mode"):
        model.bench("nokit")


def test_a_missing_model_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "MODEL", tmp_path / "absent")
    with pytest.raises(BenchError, match="make model"):
        model.run_model(None, {"parameters": tmp_path / "p"}, "run", "cold", 10)


# ============================================================================
# model runs against a stand-in model
# ============================================================================
STAND_IN = '''#!/usr/bin/python3
import math, sys
words = sys.argv[2:]
value = {words[k]: words[k + 1] for k in range(0, len(words) - 1, 2)}
if value.get("--seed") == "13":
    sys.exit("model stops")
cycles = int(value["--cycles"])
phase = float(value.get("--start-phase", 0))
frequency = float(value.get("--pm-freq", 0))
amplitude = float(value.get("--pm-amp", 0))
gain = 1 / math.sqrt(1 + (frequency / 1.7e6) ** 2)
lock = 1000 + int(800 * abs(phase - 0.375))
with open(value["--out"], "w") as out:
    out.write("cycle,time_s,error_s,output_s,band,fine,integral,gear,locked,lol,cal_fail,state\\n")
    for cycle in range(cycles):
        time = cycle / 1e8
        locked = int(cycle >= lock or value["--mode"] != "cold")
        output = gain * amplitude * math.sin(2 * math.pi * frequency * time - 0.4)
        out.write(f"{cycle},{time!r},{0 if locked else 2e-11},{output!r},14,43,43.3,2,{locked},0,0,6\\n")
'''


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    path = tmp_path / "lesca_model"
    path.write_text(STAND_IN)
    path.chmod(0o755)
    monkeypatch.setattr(model, "MODEL", path)
    conditions = type("Conditions", (), {"folder": tmp_path})()
    measured = {"parameters": tmp_path / "typ.params", "warm_band": 14, "warm_integral": 43.3}
    return conditions, measured


def test_lock_times_take_every_start_phase(stand_in):
    times, unsettled = model.lock_times(*stand_in)
    assert sorted(times) == [index / 8 for index in range(8)]
    assert modelmeasure.worst(times) == (0.875, pytest.approx(14e-6))
    assert times[0.375] == pytest.approx(10e-6)
    assert unsettled == []


def test_a_start_that_never_settles_is_listed(stand_in, monkeypatch):
    monkeypatch.setattr(model, "COLD_CYCLES", 1250)
    times, unsettled = model.lock_times(*stand_in)
    assert unsettled == [0.0, 0.75, 0.875]
    assert times[0.875] == pytest.approx(12.49e-6)
    assert times[0.625] == pytest.approx(12e-6)


def test_transfer_gives_the_bandwidth_of_the_model(stand_in, monkeypatch):
    monkeypatch.setattr(model, "MODULATION_RUN", 4000)
    gains = model.transfer(*stand_in)
    assert gains[0] == pytest.approx(1.0, rel=0.01)
    assert modelmeasure.bandwidth(model.MODULATION_HZ, gains) == pytest.approx(1.7e6, rel=0.05)


def test_a_failing_model_run_fails(stand_in):
    with pytest.raises(BenchError, match="model stops"):
        model.run_model(*stand_in, "run", "cold", 10, seed=13)


# ---------------------------------------------------------------- replay for the agreement figure
WRITES = [(0x9, 0x0202), (0x2, 14), (0x3, 22170), (0x0, 0x004D)]


def replay_with(monkeypatch, errors, bands=None, placed_edge=None, calls=None):
    errors = np.array(errors, dtype=float)
    running = np.arange(errors.size) > 0
    if bands is None:
        bands = np.where(running, 14, 16)
    record = {"error_s": errors, "output_s": np.where(running, 1e-9, math.nan), "band": np.array(bands)}

    def run_model(*arguments, **keywords):
        if calls is not None:
            calls.append(keywords["options"])
        return record

    monkeypatch.setattr(model, "run_model", run_model)
    finite = np.nonzero(np.isfinite(errors))[0]
    transistor = {"band": 14, "integral": 43.3, "first_error_s": 20e-12, "unplaced_error_s": 112e-12,
                  "errors_s": [20e-12, 18e-12, 15e-12], "writes": WRITES,
                  "placed_edge": int(finite[1]) if placed_edge is None else placed_edge}
    return model.replay_errors(None, {}, transistor)[0]


def test_replay_starts_at_the_placed_edge(monkeypatch):
    errors = replay_with(monkeypatch, [math.nan, math.nan, 112e-12, 20e-12, 17e-12, 14e-12, 12e-12])
    assert errors.tolist() == pytest.approx([20e-12, 17e-12, 14e-12])


def test_replay_makes_the_transistor_runs_writes(monkeypatch):
    calls = []
    replay_with(monkeypatch, [math.nan, math.nan, 112e-12, 20e-12, 17e-12, 14e-12, 12e-12], calls=calls)
    options = [str(word) for word in calls[0]]
    at = options.index("--reg")
    assert options[at + 1:at + 5] == ["9=0x0202", "2=0x000E", "3=0x569A", "0=0x004D"]
    assert "--writes-only" in options and "--settled-dco" in options


def test_replay_with_too_few_edges_fails(monkeypatch):
    with pytest.raises(BenchError, match="fewer than 4"):
        replay_with(monkeypatch, [math.nan, 112e-12, 20e-12, 17e-12])


def test_replay_whose_placed_edge_comes_on_another_reference_edge_fails(monkeypatch):
    errors = [math.nan, math.nan, 112e-12, 20e-12, 17e-12, 14e-12, 12e-12]
    for placed in (2, 4):
        with pytest.raises(BenchError, match=f"reference edge 3, the transistor run's on {placed}"):
            replay_with(monkeypatch, errors, placed_edge=placed)


def test_replay_that_loses_an_edge_after_the_placed_one_fails(monkeypatch):
    with pytest.raises(BenchError, match="loses a feedback edge"):
        replay_with(monkeypatch, [math.nan, 112e-12, 20e-12, math.nan, 14e-12, 12e-12, 10e-12])


def test_replay_that_leaves_the_warm_band_fails(monkeypatch):
    errors = [math.nan, math.nan, 112e-12, 20e-12, 17e-12, 14e-12, 12e-12]
    with pytest.raises(BenchError, match="outside band 14"):
        replay_with(monkeypatch, errors, [16, 14, 14, 14, 13, 13, 13])
    with pytest.raises(BenchError, match="outside band 14"):
        replay_with(monkeypatch, errors, [16, 15, 14, 14, 14, 14, 14])


def test_replay_rows_put_both_runs_side_by_side():
    nan = math.nan
    transistor = {"placed_edge": 2, "edge_records": {"errors_ps": [nan, 112.0, 20.0, -3.0], "early": [0, 0, 0, 1],
                                                    "fine": [32, 42, 43, 41], "band": [16, 14, 14, 14]}}
    record = {"error_s": np.array([nan, 112e-12, 20e-12, 0.5e-12, -1e-12]), "fine": np.array([32, 42, 43, 41, 41]),
              "band": np.array([16, 14, 14, 14, 14])}
    rows = model.replay_rows(transistor, record, 2)
    assert len(rows) == 4
    assert rows[3][:4] == (-3.0, 1, 41, 14)
    assert rows[3][4] == pytest.approx(0.5) and rows[3][5:] == (0, 41, 14)
    assert [row[5] for row in model.replay_rows(transistor, dict(record, error_s=-record["error_s"]), 2)] == \
        [0, 1, 1, 1]
    with pytest.raises(BenchError, match="fewer than 5"):
        model.replay_rows(transistor, record, 3)


def tank_reads(calls):
    """DcoReads on the synthetic tank, noting every simulated point in calls."""
    return model.DcoReads(lambda conditions, band, units: calls.append((band, units)) or tank(band, units))


def test_search_table_keeps_the_warm_band_and_fits_the_rest():
    calls = []
    reads = tank_reads(calls)
    for key in ((16, 32), (14, 0), (14, 64), (14, 41)):
        reads(None, *key)
    dco = model.search_table(None, 14, reads)
    assert len(calls) == 4
    assert dco["table"][14][1:] == (tank(14, 0), tank(14, 64))
    assert dco["table"][3][1] == pytest.approx(tank(3, 0), rel=1e-6)
    assert dco["simulated"] == [(14, 0), (14, 41), (14, 64), (16, 32)]


def test_search_table_reads_a_check_band_when_the_search_read_one():
    calls = []
    reads = tank_reads(calls)
    for key in ((16, 32), (16, 0), (16, 64)):
        reads(None, *key)
    dco = model.search_table(None, 16, reads)
    assert calls[3:] == [(model.CHECK_BANDS[0], 0), (model.CHECK_BANDS[0], 64)]
    assert dco["table"][16][1:] == (tank(16, 0), tank(16, 64))
    assert dco["table"][30][2] == pytest.approx(tank(30, 64), rel=1e-6)


def test_replay_whose_placed_edge_misses_fails(monkeypatch):
    with pytest.raises(BenchError, match="placed edge"):
        replay_with(monkeypatch, [math.nan, 20e-12, 17e-12, 14e-12, 12e-12])


def test_bench_refuses_an_unknown_mode():
    with pytest.raises(BenchError, match="unknown mode"):
        model.bench("whole")


def test_replay_offset_is_the_transistor_frequency_less_the_chord():
    measured = {"table": [(0, 3.30e9, 3.26e9), (1, 3.22e9, 3.18e9)]}
    transistor = {"band": 1, "integral": 12.0, "fine_before": 16.0, "dco_before_hz": 3.2108e9}
    assert model.replay_offset(measured, transistor) == pytest.approx(+0.8e6, abs=1)
    transistor["dco_before_hz"] = 3.2092e9
    assert model.replay_offset(measured, transistor) == pytest.approx(-0.8e6, abs=1)
    transistor["fine_before"] = 17.0
    assert model.replay_offset(measured, transistor) == pytest.approx(-0.175e6, abs=1)


# ============================================================================
# reversed fine bank
# ============================================================================
def reversed_tank(band, fine):
    return tank(band, FINE_UNITS - fine)


def test_tank_fit_of_a_reversed_bank_has_a_negative_fine_term():
    points = {(band, fine): reversed_tank(band, fine) for band in (0, 16, 31) for fine in (0, 64)}
    fit = modelmeasure.tank_fit(points, falling=False)
    assert fit["c"] / (4 * math.pi ** 2 * COIL_H) == pytest.approx(-UNIT_F, rel=1e-6)
    table = modelmeasure.dco_table(fit)
    for band, low, high in table:
        assert low == pytest.approx(reversed_tank(band, 0), abs=1.0)
        assert high == pytest.approx(reversed_tank(band, 64), abs=1.0)
        assert high > low


@pytest.mark.parametrize("shape, falling", [(reversed_tank, True), (tank, False)])
def test_tank_fit_against_the_sign_of_the_reads_fails(shape, falling):
    points = {(band, fine): shape(band, fine) for band in (0, 16, 31) for fine in (0, 64)}
    with pytest.raises(BenchError, match="as the fine reads showed"):
        modelmeasure.tank_fit(points, falling=falling)


@pytest.mark.parametrize("shape", [tank, reversed_tank])
def test_a_table_with_one_band_the_other_way_fails(shape):
    table = [(band, shape(band, 0), shape(band, 64)) for band in range(32)]
    assert modelmeasure.check_table(table) == table
    table[9] = (9, table[9][2], table[9][1])
    direction = "fall" if shape is tank else "rise"
    with pytest.raises(BenchError, match=f"band 9: .* must {direction} with the fine code"):
        modelmeasure.check_table(table)


def test_a_flat_band_fails():
    table = [(band, tank(band, 0), tank(band, 64)) for band in range(32)]
    table[4] = (4, table[4][1], table[4][1])
    with pytest.raises(BenchError, match="move with the fine code"):
        modelmeasure.check_table(table)


def test_a_reversed_parameter_file_reads_back(tmp_path):
    path = tmp_path / "typ.params"
    fit = modelmeasure.tank_fit({(band, fine): reversed_tank(band, fine) for band in (0, 31) for fine in (0, 64)},
                                falling=False)
    path.write_text(modelmeasure.parameter_text(parameters(table=modelmeasure.dco_table(fit))))
    back = modelmeasure.read_parameters(path)
    assert all(high > low for _, low, high in back["table"])


@pytest.mark.parametrize("shape, falling", [(tank, True), (reversed_tank, False)])
def test_search_table_fits_either_sign(shape, falling):
    reads = model.DcoReads(lambda conditions, band, units: shape(band, units))
    for key in ((16, 32), (14, 0), (14, 64), (14, 24)):
        reads(None, *key)
    dco = model.search_table(None, 14, reads, falling)
    assert (dco["fit"]["c"] > 0) == falling
    for band in (0, 20, 31):
        assert dco["table"][band][1:] == pytest.approx((shape(band, 0), shape(band, 64)), abs=1.0)
    with pytest.raises(BenchError, match="as the fine reads showed"):
        model.search_table(None, 14, reads, not falling)


# ============================================================================
# positions across a fine unit
# ============================================================================
@pytest.mark.parametrize("low, high", [(3.226e9, 3.186e9), (3.186e9, 3.226e9)])
def test_positions_span_one_unit_and_balance_the_table(low, high):
    table = [(band, 3.5e9, 3.4e9) for band in range(32)]
    table[14] = (14, low, high)
    measured = {"table": table, "warm_band": 14, "warm_integral": 41.7}
    found = model.positions(measured)
    assert len(found) == 16
    gain = (high - low) / 64
    for index, (integral, offset) in enumerate(found):
        assert integral == 41 + index / 16
        assert low + gain * integral + offset == pytest.approx(3.2e9, abs=1e-3)
    chord = 64 * (low - 3.2e9) / (low - high)
    assert found[9][1] == pytest.approx(-gain * (found[9][0] - chord), rel=1e-9)
    assert (found[15][1] - found[0][1]) == pytest.approx(-gain * 15 / 16, rel=1e-9)


def test_positions_stay_inside_the_fine_range():
    measured = {"table": [(band, 3.5e9, 3.4e9) for band in range(32)], "warm_band": 3, "warm_integral": 64.0}
    assert [integral for integral, _ in model.positions(measured)][-1] == 63 + 15 / 16


# ============================================================================
# figures at their worst
# ============================================================================
def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


@pytest.mark.parametrize("noiseless, noisy, worst, phase", [
    ({0.0: 13.8e-6, 0.5: 12.1e-6}, {0.0: 12.6e-6, 0.25: 13.2e-6}, "13.8", "0"),
    ({0.0: 12.1e-6, 0.5: 13.8e-6}, {0.0: 14.6e-6, 0.25: 13.2e-6}, "14.6", "0"),
    ({0.0: 12.1e-6, 0.5: 13.8e-6}, {0.0: 12.6e-6, 0.25: 13.2e-6}, "13.8", "0.5"),
    ({0.0: 12.1e-6, 0.5: 12.8e-6}, {0.0: 12.6e-6, 0.25: 13.2e-6}, "13.2", "0.25"),
])
def test_lock_time_is_the_worse_of_both_sets(capsys, noiseless, noisy, worst, phase):
    model.lock_figures(noiseless, noisy, spicebench.figure)
    figures = printed(capsys)
    assert figures["lock_time_us"] == worst
    assert figures["lock_time_phase"] == phase
    assert float(figures["lock_time_noiseless_us"]) == pytest.approx(max(noiseless.values()) * 1e6)
    assert float(figures["lock_time_noise_us"]) == pytest.approx(max(noisy.values()) * 1e6)


def jitter_stand_in(monkeypatch, values, failing=()):
    calls = []

    def jitter_of(conditions, measured, name, noise, integral=None, offset_hz=0.0):
        calls.append((name, noise, integral))
        index = int(round((integral - 42) * 16))
        if index in failing and noise == "all":
            raise model.FigureError(f"{name}: locked is low")
        return values[index] * (1.0 if noise == "all" else 0.9)

    monkeypatch.setattr(model, "jitter_of", jitter_of)
    table = [(band, 3.226e9 - 19.4e6 * (band - 14), 3.186e9 - 19.4e6 * (band - 14)) for band in range(32)]
    return {"table": table, "warm_band": 14, "warm_integral": 42.3, "sources": [("fm", "dco_core", 1.0, 1.0)]}, calls


@pytest.mark.parametrize("worst", [3, 12])
def test_jitter_is_the_worst_position_and_its_sources_run_there(monkeypatch, capsys, worst):
    values = [0.6e-12 + 0.01e-12 * index for index in range(16)]
    values[worst] = 1.05e-12
    measured, calls = jitter_stand_in(monkeypatch, values)
    model.jitter_figures(None, measured, spicebench.figure)
    figures = printed(capsys)
    assert float(figures["jitter_ps"]) == pytest.approx(1.05)
    assert figures["jitter_worst_position"] == f"{worst / 16:g}"
    assert float(figures["jitter_worst_integral"]) == 42 + worst / 16
    assert float(figures[f"jitter_pos{worst:02d}_ps"]) == pytest.approx(1.05)
    assert len([name for name in figures if name.startswith("jitter_pos")]) == 16
    assert calls[16:] == [("model_jitter_dco_core", "dco_core", 42 + worst / 16),
                          ("model_jitter_none", "none", 42 + worst / 16)]
    assert float(figures["deterministic_jitter_ps"]) == pytest.approx(0.945)


def test_a_position_without_lock_leaves_the_jitter_out(monkeypatch, capsys):
    measured, calls = jitter_stand_in(monkeypatch, [0.6e-12] * 16, failing=(5,))
    with pytest.raises(model.FigureError, match="1 of the 16 positions"):
        model.jitter_figures(None, measured, spicebench.figure)
    figures = printed(capsys)
    assert "jitter_ps" not in figures and "jitter_pos05_ps" not in figures
    assert len(calls) == 16


def settled_starts(monkeypatch, noiseless, unsettled=()):
    noise_runs = []

    def lock_times(conditions, measured, noise="none"):
        return ({0.0: 12.1e-6, 0.5: 12.6e-6}, []) if noise == "all" else (noiseless, list(unsettled))

    monkeypatch.setattr(model, "lock_times", lock_times)
    monkeypatch.setattr(model, "measure_noise",
                        lambda conditions, measured: noise_runs.append(1) or measured.update(spur_dbc=-67.4))
    return noise_runs


def test_a_group_without_figures_leaves_the_others_printed(monkeypatch, capsys):
    def no_lock(conditions, measured, found):
        raise model.FigureError("locked is low in 200000 of the 200000 cycles analysed")

    noise_runs = settled_starts(monkeypatch, {0.0: 13.8e-6, 0.5: 12.1e-6})
    monkeypatch.setattr(model, "jitter_figures", no_lock)
    monkeypatch.setattr(model, "bandwidth_figure", no_lock)
    figures = model.model_figures(None, {})
    assert figures["lock_time_us"] == pytest.approx(13.8)
    assert figures["lock_time_noise_us"] == pytest.approx(12.6)
    assert figures["spur_dbc"] == -67.4
    assert "jitter_ps" not in figures and "bandwidth_mhz" not in figures
    assert noise_runs == [1]
    assert "jitter figures not taken" in capsys.readouterr().err


@pytest.mark.parametrize("unsettled", [[0.5], [0.0, 0.5]])
def test_a_cold_start_that_never_settles_gives_the_run_length_alone(monkeypatch, capsys, unsettled):
    def never(conditions, measured, found):
        raise AssertionError("a warm group ran on a loop that never settles")

    noise_runs = settled_starts(monkeypatch, {0.0: 13.8e-6, 0.5: 39.99e-6}, unsettled)
    monkeypatch.setattr(model, "jitter_figures", never)
    monkeypatch.setattr(model, "bandwidth_figure", never)
    figures = model.model_figures(None, {})
    assert figures == {"lock_time_noiseless_us": pytest.approx(39.99), "lock_time_noiseless_phase": 0.5,
                       "lock_time_us": pytest.approx(39.99), "lock_time_phase": 0.5}
    assert noise_runs == []
    assert "never settles" in capsys.readouterr().err


@pytest.mark.parametrize("column, value, message", [
    ("locked", 0, "locked is low in 1 of the 8"),
    ("output_s", math.nan, "no edge in 1 of the"),
])
def test_a_warm_record_out_of_lock_gives_no_figure(column, value, message):
    record = {"time_s": np.arange(10) * 1e-8, "locked": np.ones(10), "output_s": np.zeros(10)}
    model.in_lock(record, "run", 2)
    record[column][6] = value
    with pytest.raises(model.FigureError, match=message):
        model.in_lock(record, "run", 2)


# ============================================================================
# reversed fine bank in the model
# ============================================================================
@pytest.fixture
def reversed_model(tmp_path):
    assert model.MODEL.is_file(), "build the model first (make model)"
    conditions = type("Conditions", (), {"folder": tmp_path})()
    return conditions, {"parameters": CASES / "model_reversed.params", "warm_band": 15, "warm_integral": 17.0}


def test_a_reversed_bank_never_locks_from_a_cold_start(reversed_model):
    record = model.run_model(*reversed_model, "cold", "cold", 4000, noise="none")
    assert modelmeasure.lock_time(record) == pytest.approx(record["time_s"][-1])
    assert record["time_s"][-1] == pytest.approx(39.99e-6, rel=1e-3)
    assert not np.any(record["locked"] == 1)


def test_a_reversed_bank_gives_no_warm_jitter(reversed_model):
    with pytest.raises(model.FigureError, match="locked is low"):
        model.jitter_of(*reversed_model, "warm", "none")


# ---------------------------------------------------------------- block measurements on stand-ins
@pytest.fixture
def stand_in_blocks(tmp_path, monkeypatch):
    """model.measure with every transistor run replaced, the DCO reads taken from a table."""
    monkeypatch.setattr(loop, "balance_point", lambda conditions: 3.2e-12)
    monkeypatch.setattr(loop, "feedback_pull",
                        lambda conditions, balance, error: {"offsets": [-250e-12, 250e-12], "pulls": [1e-12, 3e-12]})
    monkeypatch.setattr(model, "measure_detector",
                        lambda conditions, balance: {"reference_delay_s": 105e-12, "decision_s": 290e-12})
    monkeypatch.setattr(model.loopsettle, "measure_divider",
                        lambda conditions: {"strobe_delay_s": 150e-12, "out_delay_s": 212e-12})
    # the step run sees 90% of the chord's gain, with its sign
    def steps(conditions, band, integral):
        chord = (loop.dco_frequency(conditions, band, 64) - loop.dco_frequency(conditions, band, 0)) / 64
        return {"fine_delay_s": 408e-12, "band_delay_s": 2.5e-9, "fine_step_hz_per_unit": 0.9 * chord,
                "band_bit0_step_hz": -18e6, "swing_v": 0.85}

    def startup(conditions, band, integral, swing):
        runs.append("startup")
        return 23.6e-9

    runs = []
    monkeypatch.setattr(model, "measure_steps", steps)
    monkeypatch.setattr(model, "measure_startup", startup)

    def drift(conditions, band, integral):
        runs.append("drift")
        return {"times": [-40e-9, 0.0, 110e-9], "hz": [3.2004e9, 3.2002e9, 3.2001e9]}

    monkeypatch.setattr(model, "measure_drift", drift)
    monkeypatch.setattr(model, "noise_sources",
                        lambda conditions, band, integral: [("fm", "dco_core", 0.8, 444.0), ("tj", "bbpd", 7e-14)])
    monkeypatch.setattr(model.spur, "disturbance", lambda conditions, band, integral: ("time", "deviation"))
    monkeypatch.setattr(model.spur, "spur_dbc", lambda time, deviation, f_ref: -67.4)
    conditions = type("Conditions", (), {"folder": tmp_path, "corner": "typ", "runs": runs})()

    def read_from(shape):
        monkeypatch.setattr(loop, "dco_frequency", lambda conditions, band, units: shape(band, units))

    return conditions, read_from


def test_loop_mode_still_refuses_a_reversed_bank(stand_in_blocks):
    conditions, read_from = stand_in_blocks
    read_from(reversed_tank)
    with pytest.raises(BenchError, match="fine code 64 does not lower"):
        model.measure(conditions, "loop")


@pytest.mark.parametrize("shape", [tank, reversed_tank])
def test_model_mode_writes_a_table_of_the_bank_sign(stand_in_blocks, shape):
    conditions, read_from = stand_in_blocks
    read_from(shape)
    measured = model.measure(conditions, "model")
    model.measure_noise(conditions, measured)
    back = modelmeasure.read_parameters(measured["parameters"])
    assert back["sources"] == [("fm", "dco_core", 0.8, 444.0), ("tj", "bbpd", 7e-14)]
    half_step = modelmeasure.half_step_line_dbc((measured["fine_gain_hz_per_unit"],
                                                 measured["fine_step_hz_per_unit"]))
    assert half_step > -67.4
    assert measured["spur_dbc"] == pytest.approx(modelmeasure.spur_sum_dbc(-67.4, half_step))
    assert measured["spur_dbc"] > half_step
    band = measured["warm_band"]
    low, high = shape(band, 0), shape(band, 64)
    integral = measured["warm_integral"]
    centre = low + (high - low) * integral / 64
    gain = 0.9 * (high - low) / 64
    assert back["table"][band][1:] == pytest.approx((centre - gain * integral, centre + gain * (64 - integral)),
                                                    rel=1e-9)
    assert back["table"][band + 1][1:] == pytest.approx((shape(band + 1, 0), shape(band + 1, 64)), rel=1e-6)
    assert (measured["fine_gain_hz_per_unit"] < 0) == (shape is tank)
    assert centre == pytest.approx(3.2e9, abs=1e6)


def test_loop_mode_gives_the_same_parameters_as_model_mode(stand_in_blocks):
    conditions, read_from = stand_in_blocks
    read_from(tank)
    loop_values = model.measure(conditions, "loop")
    model_values = model.measure(conditions, "model")
    for key in ("warm_band", "warm_integral", "fine_gain_hz_per_unit", "table", "simulated", "balance_s"):
        assert loop_values[key] == model_values[key]


def test_loop_mode_leaves_out_the_start_up(stand_in_blocks):
    conditions, read_from = stand_in_blocks
    read_from(tank)
    measured = model.measure(conditions, "loop")
    text = measured["parameters"].read_text()
    assert "startup_dco_s" not in text
    assert "band_delay_s" in text and "fine_delay_s" in text and "decision_s" in text
    assert conditions.runs == ["drift"]
    model.measure(conditions, "model")
    assert conditions.runs == ["drift", "startup"]
    text = measured["parameters"].read_text()
    assert "band_delay_s" in text and "startup_dco_s" in text


def test_a_settled_parameter_file_needs_every_other_delay():
    values = {"corner": "typ", "table": [(band, 3.3e9 - 19e6 * band, 3.26e9 - 19e6 * band) for band in range(32)],
              "balance_s": 3e-12, "fine_delay_s": 4e-10, "feedback_delay_s": 3.6e-10, "reference_delay_s": 1e-10,
              "decision_s": 2.9e-10}
    values["band_delay_s"] = 2.5e-9
    text = modelmeasure.parameter_text(values, noise=False, settled=True)
    assert "startup_dco_s" not in text and "band_delay_s" in text
    with pytest.raises(spicebench.BenchError, match="startup_dco_s"):
        modelmeasure.parameter_text(values, noise=False)
    del values["fine_delay_s"]
    with pytest.raises(spicebench.BenchError, match="fine_delay_s"):
        modelmeasure.parameter_text(values, noise=False, settled=True)


# ---------------------------------------------------------------- detector runs
def detector_logs(early, late, q_ps=290.0, qb_ps=275.0, fired=True):
    """Logs of the probe, q and qb runs; the detector decides early where the offset is below 2 ps."""
    def log(name, deck):
        offset = float(deck.split("offset_at ")[1].split()[0])
        is_early = {"model_bbpd_q": early, "model_bbpd_qb": late}.get(name, offset < 2e-12)
        high, low = (1.2, 0.0) if is_early else (0.0, 1.2)
        sampler = (low, high) if fired else (1.2, 1.2)
        return "\n".join([f"offset = {offset!r}", f"qend = {high}", f"qbend = {low}", f"odend = {sampler[0]}",
                          f"odbend = {sampler[1]}", "endtime = 5.3e-09", "ref_delay = 1.05e-10",
                          f"tq = {q_ps * 1e-12!r}", f"tqb = {qb_ps * 1e-12!r}"])
    return log


@pytest.fixture
def detector(monkeypatch):
    conditions = type("Conditions", (), {"vdd": 1.2})()
    decks = []

    def deck(conditions, reference_at, preset_q, output=None, settle=False):
        decks.append((reference_at, preset_q, output, settle))
        return f"offset_at {model.bbpd.first_feedback(model.bbpd.STROBE_PERIOD) + 8e-12 - reference_at!r}"

    monkeypatch.setattr(model.bbpd, "deck", deck)
    return conditions, decks


def test_detector_runs_are_settled_and_give_the_slower_decision(detector, monkeypatch):
    conditions, decks = detector
    monkeypatch.setattr(spicebench, "run", lambda conditions, name, deck: detector_logs(True, False)(name, deck))
    found = model.measure_detector(conditions, 3e-12)
    assert found["reference_delay_s"] == pytest.approx(105e-12)
    assert found["decision_s"] == pytest.approx(290e-12)
    assert all(settle for *_, settle in decks)
    assert [output for _, _, output, _ in decks] == [None, "q", "qb"]
    # the q run has its reference 10 ps later than the balance point, the qb run 10 ps earlier
    assert decks[1][0] - decks[2][0] == pytest.approx(20e-12)


def test_detector_decision_order_does_not_set_the_worst(detector, monkeypatch):
    conditions, _ = detector
    monkeypatch.setattr(spicebench, "run",
                        lambda conditions, name, deck: detector_logs(True, False, 270.0, 310.0)(name, deck))
    assert model.measure_detector(conditions, 3e-12)["decision_s"] == pytest.approx(310e-12)


@pytest.mark.parametrize("early, late", [(False, False), (True, True), (False, True)])
def test_detector_run_that_decides_the_wrong_way_fails(detector, monkeypatch, early, late):
    conditions, _ = detector
    monkeypatch.setattr(spicebench, "run", lambda conditions, name, deck: detector_logs(early, late)(name, deck))
    with pytest.raises(BenchError, match="decided the wrong way"):
        model.measure_detector(conditions, 3e-12)


def test_detector_run_without_a_full_decision_fails(detector, monkeypatch):
    conditions, _ = detector
    monkeypatch.setattr(spicebench, "run",
                        lambda conditions, name, deck: detector_logs(True, False, fired=False)(name, deck))
    with pytest.raises(BenchError, match="no full decision"):
        model.measure_detector(conditions, 3e-12)


def test_detector_run_without_its_delay_fails(detector, monkeypatch):
    conditions, _ = detector
    monkeypatch.setattr(spicebench, "run", lambda conditions, name, deck:
                        detector_logs(True, False)(name, deck).replace("tq = ", "garbled "))
    with pytest.raises(BenchError, match="measure tq"):
        model.measure_detector(conditions, 3e-12)
