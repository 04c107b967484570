# ============================================================================
# test_loop.py  time error, lock judgement and the loop bench
# ============================================================================
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import loopmeasure, waveform
from benches.loopmeasure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PERIOD = 10e-9


def ramp_clock(edges, stop, rise=100e-12, vdd=1.2):
    """Piecewise-linear clock with rising edges centred on the given times, high for half a period."""
    time, value = [0.0], [0.0]
    for edge in edges:
        for moment, level in ((edge - rise / 2, 0.0), (edge + rise / 2, vdd),
                              (edge + PERIOD / 2 - rise / 2, vdd), (edge + PERIOD / 2 + rise / 2, 0.0)):
            time.append(moment)
            value.append(level)
    time.append(stop)
    value.append(0.0)
    return np.array(time), np.array(value)


# ---------------------------------------------------------------- edges
def test_edge_times_are_interpolated_at_the_level():
    time, value = ramp_clock([5e-9, 15e-9], 30e-9)
    rising = loopmeasure.edges(time, value, 0.6)
    falling = loopmeasure.edges(time, value, 0.6, rising=False)
    assert rising == pytest.approx([5e-9, 15e-9], abs=1e-16)
    assert falling == pytest.approx([10e-9, 20e-9], abs=1e-16)


def test_edges_at_a_quarter_of_the_swing():
    time, value = ramp_clock([5e-9], 20e-9, rise=200e-12)
    assert loopmeasure.edges(time, value, 0.3)[0] == pytest.approx(5e-9 - 50e-12, abs=1e-16)


def test_edges_refuse_a_value_that_is_not_finite():
    with pytest.raises(MeasureError, match="not finite"):
        loopmeasure.edges([0.0, 1.0, 2.0], [0.0, math.nan, 1.0], 0.5)


# ---------------------------------------------------------------- time error
def test_leading_feedback_gives_a_negative_error():
    references = np.arange(1, 6) * PERIOD
    errors = loopmeasure.time_errors(references, references - 20e-12, 0.0, PERIOD)
    assert errors == pytest.approx([-20.0] * 5)


def test_lagging_feedback_gives_a_positive_error_of_full_size():
    references = np.arange(1, 6) * PERIOD
    errors = loopmeasure.time_errors(references, references + 30e-12, 0.0, PERIOD)
    assert errors == pytest.approx([30.0] * 5)


def test_balance_point_is_taken_off_the_error():
    references = np.arange(1, 4) * PERIOD
    errors = loopmeasure.time_errors(references, references + 8e-12, 3e-12, PERIOD)
    assert errors == pytest.approx([5.0] * 3)


def test_cycles_without_a_feedback_edge_have_no_error():
    references = np.arange(1, 6) * PERIOD
    errors = loopmeasure.time_errors(references, references[3:] + 1e-12, 0.0, PERIOD)
    assert np.all(np.isnan(errors[:3]))
    assert errors[3:] == pytest.approx([1.0, 1.0])


def test_time_error_needs_reference_edges():
    with pytest.raises(MeasureError, match="no reference edge"):
        loopmeasure.time_errors([], [1e-9], 0.0, PERIOD)


def test_time_error_refuses_a_balance_that_is_not_a_number():
    with pytest.raises(MeasureError, match="not a finite"):
        loopmeasure.time_errors([1e-8], [1e-8], math.nan, PERIOD)


# ---------------------------------------------------------------- judgement
def settled(count=200, error=1.0):
    return np.full(count, error), [0] * 100 + [1] * (count - 100)


def test_settled_run_is_locked():
    errors, locked = settled()
    verdict = loopmeasure.judge(errors, locked)
    assert verdict["locked"] == 1
    assert verdict["lock_rise_cycle"] == 100
    assert verdict["final_error_ps"] == pytest.approx(1.0)


def test_error_beyond_5_ps_in_the_window_is_not_locked():
    errors, locked = settled()
    errors[-10] = 5.5
    assert loopmeasure.judge(errors, locked)["locked"] == 0
    errors[-10] = -4.9
    assert loopmeasure.judge(errors, locked)["locked"] == 1


def test_lock_output_that_falls_is_not_locked():
    errors, locked = settled()
    locked[-1] = 0
    verdict = loopmeasure.judge(errors, locked)
    assert verdict["locked"] == 0 and verdict["lock_rise_cycle"] is None


def test_lock_rising_inside_the_window_is_not_locked():
    errors, _ = settled()
    verdict = loopmeasure.judge(errors, [0] * 170 + [1] * 30)
    assert verdict["locked"] == 0 and verdict["lock_rise_cycle"] == 170
    assert loopmeasure.judge(errors, [0] * 199 + [1])["lock_rise_cycle"] == 199
    assert loopmeasure.judge(errors, [0] * 141 + [1] * 59)["locked"] == 0
    assert loopmeasure.judge(errors, [0] * 140 + [1] * 60)["locked"] == 1


def test_lock_output_that_never_rises_is_not_locked():
    errors, _ = settled()
    verdict = loopmeasure.judge(errors, [0] * 200)
    assert verdict["locked"] == 0 and verdict["lock_rise_cycle"] is None


def test_worst_error_is_the_largest_magnitude_in_either_order():
    errors, locked = settled()
    errors[-20], errors[-5] = -3.0, 2.0
    assert loopmeasure.judge(errors, locked)["worst_error_last60_ps"] == pytest.approx(3.0)
    errors[-20], errors[-5] = 2.0, -3.0
    assert loopmeasure.judge(errors, locked)["worst_error_last60_ps"] == pytest.approx(3.0)


def test_error_before_the_window_is_not_judged():
    errors, locked = settled()
    errors[100] = 40.0
    assert loopmeasure.judge(errors, locked)["worst_error_last60_ps"] == pytest.approx(1.0)


def test_final_error_is_the_mean_of_the_window():
    errors, locked = settled()
    errors[-60:-30], errors[-30:] = 2.0, -1.0
    assert loopmeasure.judge(errors, locked)["final_error_ps"] == pytest.approx(0.5)


def test_short_run_cannot_be_judged():
    with pytest.raises(MeasureError, match="fewer than"):
        loopmeasure.judge(np.zeros(59), [1] * 59)


def test_missing_feedback_in_the_window_cannot_be_judged():
    errors, locked = settled()
    errors[-1] = math.nan
    with pytest.raises(MeasureError, match="no feedback edge"):
        loopmeasure.judge(errors, locked)


def test_gear_shift_and_rise_cycles():
    assert loopmeasure.first_cycle([0, 1, 1, 2, 2], 2) == 3
    assert loopmeasure.first_cycle([1, 1], 2) is None
    assert loopmeasure.rise_cycle([0, 1, 0, 1, 1]) == 3
    assert loopmeasure.rise_cycle([1, 1, 1]) == 0


# ---------------------------------------------------------------- records
def test_vcd_levels_at_reference_edges():
    changes = loopmeasure.read_vcd(CASES / "loop_lock.vcd")
    times = [10e-9, 30e-9, 50e-9]
    assert loopmeasure.level_at(changes["d_locked"], times) == [0, 0, 1]
    gear = [2 * high + low for high, low in zip(loopmeasure.level_at(changes["d_gear1"], times),
                                                loopmeasure.level_at(changes["d_gear0"], times))]
    assert gear == [1, 2, 2]


def test_garbled_vcd_fails():
    with pytest.raises(MeasureError, match="bad time"):
        loopmeasure.read_vcd(CASES / "loop_garbled.vcd")


def test_missing_vcd_fails():
    with pytest.raises(MeasureError, match="does not exist"):
        loopmeasure.read_vcd(CASES / "loop_absent.vcd")


def test_wrdata_columns():
    time, reference, feedback = waveform.read_pairs(CASES / "loop_edges.txt", 2, MeasureError)
    assert loopmeasure.edges(time, reference, 0.6)[0] == pytest.approx(0.5e-10)
    assert loopmeasure.edges(time, feedback, 0.6)[0] == pytest.approx(1.5e-10)


def test_garbled_wrdata_fails():
    with pytest.raises(MeasureError):
        waveform.read_pairs(CASES / "loop_garbled.txt", 2, MeasureError)


def test_wrdata_with_too_few_columns_fails():
    with pytest.raises(MeasureError, match="columns"):
        waveform.read_pairs(CASES / "loop_edges.txt", 3, MeasureError)


# ---------------------------------------------------------------- bench
def test_loop_bench_refuses_another_kit():
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "loop.py")], capture_output=True, text=True,
                          cwd=ROOT, env={"PATH": "/usr/bin:/bin", "PDK": "nokit", "PDK_ROOT": "/opt/pdk"})
    assert done.returncode != 0
    assert "nokit" in done.stderr
    assert " = " not in done.stdout


def test_integral_word_has_nine_fraction_bits():
    import importlib.util
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    assert bench.integral_word(20.5) == 20 * 512 + 256
    assert bench.integral_word(64) == 32768
    with pytest.raises(Exception, match="outside"):
        bench.integral_word(64.5)


# ---------------------------------------------------------------- band search and alignment
def loop_bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("loop_bench_module", ROOT / "benches" / "loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_band_search_interpolates_the_fine_code(monkeypatch):
    bench = loop_bench()
    table = lambda conditions, band, units: 3.52e9 - 19.4e6 * band - 0.65e6 * units  # noqa: E731
    monkeypatch.setattr(bench, "dco_frequency", table)
    band, integral = bench.find_band(None)
    assert (3.52e9 - 19.4e6 * band - 0.65e6 * integral) == pytest.approx(3.2e9, abs=1.0)
    assert 4 <= integral <= 60
    assert band == 15 and integral == pytest.approx((320e6 - 15 * 19.4e6) / 0.65e6)


def test_band_search_corrects_the_chord_of_a_curved_bank(monkeypatch):
    bench = loop_bench()

    def table(conditions, band, units):
        return 3.52e9 - 19.4e6 * band - 0.65e6 * units + 2e3 * units * (64 - units)

    monkeypatch.setattr(bench, "dco_frequency", table)
    band, integral = bench.find_band(None)
    low, high = table(None, band, 0), table(None, band, 64)
    chord = 64 * (low - 3.2e9) / (low - high)
    assert abs(integral - chord) > 1.0
    assert abs(table(None, band, chord) - 3.2e9) > 1e6
    assert table(None, band, integral) == pytest.approx(3.2e9, abs=0.2e6)


def test_band_search_steps_toward_the_target(monkeypatch):
    bench = loop_bench()
    runs = []

    def table(conditions, band, units):
        runs.append((band, units))
        return 3.40e9 - 12e6 * band - 0.4e6 * units

    monkeypatch.setattr(bench, "dco_frequency", table)
    band, integral = bench.find_band(None)
    assert 3.40e9 - 12e6 * band - 0.4e6 * integral == pytest.approx(3.2e9, abs=1.0)
    assert 4 <= integral <= 60
    assert len(runs) <= 7


def test_band_search_fails_out_of_range(monkeypatch):
    bench = loop_bench()
    monkeypatch.setattr(bench, "dco_frequency", lambda conditions, band, units: 3.6e9 - 0.1e6 * units)
    with pytest.raises(Exception, match="no band holds"):
        bench.find_band(None)


def case_reads(name):
    """DCO reads of a case file as a dco_frequency stand-in that refuses any point it does not hold."""
    rows = [line.split(",") for line in (CASES / name).read_text().splitlines()
            if line and not line.startswith("#")][1:]
    points = {(int(band), int(fine)): float(frequency) for band, fine, frequency in rows}
    asked = []

    def reader(conditions, band, units):
        asked.append((band, units))
        return points[band, units]

    return reader, asked


def test_reversed_fine_bank_stops_the_loop_bench_search(monkeypatch):
    bench = loop_bench()
    reader, _ = case_reads("dco_reads_reversed.csv")
    monkeypatch.setattr(bench, "dco_frequency", reader)
    with pytest.raises(Exception, match="fine code 64 does not lower"):
        bench.find_band(None)


def test_reversed_fine_bank_is_searched_with_the_signed_chord(monkeypatch):
    bench = loop_bench()
    reader, asked = case_reads("dco_reads_reversed.csv")
    monkeypatch.setattr(bench, "dco_frequency", reader)
    band, integral = bench.find_band(None, signed=True)
    assert asked == [(16, 32), (14, 0), (14, 64), (14, 24)]
    assert band == 14
    low, high, read = reader(None, 14, 0), reader(None, 14, 64), reader(None, 14, 24)
    assert integral == pytest.approx(24 + 64 * (read - 3.2e9) / (low - high), abs=1e-9)
    assert integral == pytest.approx(23.834, abs=0.01)


def test_reversed_fine_bank_steps_toward_the_target(monkeypatch):
    bench = loop_bench()
    runs = []

    def table(conditions, band, units):
        runs.append((band, units))
        return 3.52e9 - 12e6 * band + 0.4e6 * (units - 64)

    monkeypatch.setattr(bench, "dco_frequency", table)
    band, integral = bench.find_band(None, signed=True)
    assert band == 26 and integral == pytest.approx(44.0)
    assert [band for band, _ in runs] == [16, 22, 22, 26, 26, 26]


def test_signed_search_of_a_normal_bank_is_unchanged(monkeypatch):
    bench = loop_bench()
    table = lambda conditions, band, units: 3.52e9 - 19.4e6 * band - 0.65e6 * units  # noqa: E731
    monkeypatch.setattr(bench, "dco_frequency", table)
    assert bench.find_band(None, signed=True) == bench.find_band(None)


def test_flat_fine_bank_fails_even_when_signed(monkeypatch):
    bench = loop_bench()
    monkeypatch.setattr(bench, "dco_frequency", lambda conditions, band, units: 3.52e9 - 19.4e6 * band)
    with pytest.raises(Exception, match="does not lower"):
        bench.find_band(None, signed=True)


def test_reference_schedule_stretches_the_dco_wait():
    bench = loop_bench()
    edges, main = bench.reference_schedule(9, 11, wait=80e-9)
    assert edges[0] == bench.START_DELAY and edges[1] == bench.FAST_FROM
    assert np.diff(edges[1:10]) == pytest.approx([bench.FAST_PERIOD] * 8)
    assert edges[10] == pytest.approx(edges[9] + 40e-9)
    assert main == pytest.approx(edges[9] + 80e-9)
    assert len(edges) == 11


def test_reference_schedule_refuses_edges_out_of_order():
    bench = loop_bench()
    with pytest.raises(Exception, match="gear 1"):
        bench.reference_schedule(11, 9)


def test_reference_source_rises_on_every_edge():
    bench = loop_bench()
    edges, main = bench.reference_schedule(9, 11, wait=80e-9)
    lines = bench.reference_lines(1.2, edges, main)
    values = [float(word) for word in lines[1].replace("+", " ").split()]
    points = np.array(values).reshape(-1, 2)
    rising = loopmeasure.edges(points[:, 0], points[:, 1], 0.6)
    assert rising == pytest.approx(np.array(edges) + 50e-12, abs=1e-15)
    assert f"PULSE(0 1.2 {main!r}" in lines[3]


def test_swing_start_sits_on_the_settled_common_mode():
    bench = loop_bench()
    swing = {"amplitude": 0.845, "common_mode": 1.186}
    start = bench.swing_start(1.2, swing, 0.536)
    assert start["xpll.dcop"] - start["xpll.dcon"] == pytest.approx(bench.KICK_SHARE * 0.845)
    assert 0.5 * (start["xpll.dcop"] + start["xpll.dcon"]) == pytest.approx(1.186)
    assert start[bench.TAIL_GATE] == 0.536


# ---------------------------------------------------------------- settled swing
def test_start_amplitude_reads_the_first_cycles_alone():
    bench = loop_bench()
    time = np.linspace(0.0, 4.5e-9, 20001)
    swing = np.where(time < 1e-9, 1.03, 0.96) * np.sin(2 * np.pi * 3.2e9 * time)
    assert bench.start_amplitude(time, swing) == pytest.approx(1.03, rel=1e-3)
    assert bench.start_amplitude(time, 0.5 * swing) == pytest.approx(0.515, rel=1e-3)


class FakeTank:
    """Short runs of a tank whose first cycles swing share times the kick over KICK_SHARE and whose
    gate mean sits jump above its .ic; the window swings 0.96 V."""

    def __init__(self, bench, share, jump=1.6e-3, diode=0.5322):
        self.bench, self.share, self.jump, self.diode, self.kicks = bench, share, jump, diode, []

    def __call__(self, conditions, name, band, units, stop, start, settle, halves=False):
        if start is None:
            figures = {"amplitude": 0.97, "common_mode": 1.24, "tail_diode": self.diode, "tail_gate": 0.534,
                       "frequency": 3.2e9, "start_amplitude": 0.1}
            if halves:
                figures["halves"] = (dict(figures), dict(figures))
            return figures
        kick = (start["xpll.dcop"] - start["xpll.dcon"]) / 0.97
        self.kicks.append(kick)
        return {"amplitude": 0.96, "common_mode": 1.24, "tail_diode": self.diode, "frequency": 3.2e9,
                "tail_gate": start[self.bench.TAIL_GATE] + self.jump,
                "start_amplitude": 0.96 * self.share * kick / self.bench.KICK_SHARE}


class Corner:
    vdd, corner = 1.2, "typ"

    def __init__(self, folder):
        self.folder = folder


@pytest.mark.parametrize("share", [1.07, 0.97])
def test_settled_swing_scales_the_kick_onto_the_window_swing(monkeypatch, tmp_path, share):
    bench = loop_bench()
    tank = FakeTank(bench, share)
    monkeypatch.setattr(bench, "dco_run", tank)
    swing = bench.settled_swing(Corner(tmp_path))
    # a first cycle 7% high needs a smaller kick, one 3% low a larger one
    assert swing["kick"] == pytest.approx(bench.KICK_SHARE / share, rel=bench.KICK_WITHIN)
    assert (tank.kicks[1] < tank.kicks[0]) == (share > 1)
    assert len(tank.kicks) == 2


def test_settled_swing_fails_when_the_kick_never_lands(monkeypatch, tmp_path):
    bench = loop_bench()

    class Stubborn(FakeTank):
        def __call__(self, *args, **kwargs):
            figures = super().__call__(*args, **kwargs)
            if "start_amplitude" in figures and args[5] is not None:
                figures["start_amplitude"] = 1.1 * figures["amplitude"]
            return figures

    monkeypatch.setattr(bench, "dco_run", Stubborn(bench, 1.0))
    with pytest.raises(bench.spicebench.BenchError, match="first cycles"):
        bench.settled_swing(Corner(tmp_path))


def tank_record(amplitude, diode, stop=18e-9, frequency=3.2e9, points=60):
    """Tank difference, common sum, tail gate and tail diode, each amplitude and diode a function of time."""
    time = np.linspace(0.0, stop, int(stop * frequency * points) + 1)
    swing = amplitude(time)
    return [time, swing * np.sin(2 * np.pi * frequency * time), np.full(time.size, 2.37),
            np.full(time.size, 0.566), diode(time)]


def test_swing_figures_have_a_known_answer():
    bench = loop_bench()
    record = tank_record(lambda t: np.full(t.size, 0.83), lambda t: np.full(t.size, 0.5668))
    figures = bench.swing_figures(*record, 12e-9)
    assert figures["frequency"] == pytest.approx(3.2e9, rel=1e-5)
    assert figures["amplitude"] == pytest.approx(0.83, rel=1e-3)
    assert figures["common_mode"] == pytest.approx(1.185)
    assert figures["tail_diode"] == pytest.approx(0.5668)


def test_swing_figures_stop_at_the_end_of_the_window():
    bench = loop_bench()
    record = tank_record(lambda t: np.where(t < 15e-9, 0.83, 0.415), lambda t: np.full(t.size, 0.5668))
    assert bench.swing_figures(*record, 12e-9, 15e-9)["amplitude"] == pytest.approx(0.83, rel=1e-3)
    assert bench.swing_figures(*record, 15.1e-9)["amplitude"] == pytest.approx(0.415, rel=1e-3)


def halves(first_diode, second_diode, first_swing=0.83, second_swing=0.83):
    return ({"tail_diode": first_diode, "amplitude": first_swing},
            {"tail_diode": second_diode, "amplitude": second_swing})


def test_settled_swing_agrees_between_halves():
    bench = loop_bench()
    assert bench.settled_within(halves(0.56680, 0.56683))
    assert bench.settled_within(halves(0.61444, 0.61445, 0.7073, 0.7072))


def test_moving_diode_is_not_settled_in_either_order():
    bench = loop_bench()
    assert not bench.settled_within(halves(0.5660, 0.5668))
    assert not bench.settled_within(halves(0.5668, 0.5660))


def test_growing_or_falling_swing_is_not_settled():
    bench = loop_bench()
    assert not bench.settled_within(halves(0.5668, 0.5668, 0.80, 0.83))
    assert not bench.settled_within(halves(0.5668, 0.5668, 0.83, 0.80))
