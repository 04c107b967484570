# ============================================================================
# test_quad.py  strobe quadrature, duty and delay measurements
# ============================================================================
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import quad, quadmeasure, waveform
from benches.quadmeasure import MeasureError

ROOT   = Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests" / "cases"
PERIOD = 625e-12
EDGE   = 20e-12
STEP   = 2e-12


def square(shift_deg, cycles=8, duty=0.5, period=PERIOD):
    """A 1.2 V trapezoid whose rising edge crosses 0.6 V at shift_deg + EDGE / 2."""
    time = np.arange(0.0, cycles * period, STEP)
    phase = ((time / period - shift_deg / 360.0) % 1.0) * period
    high = duty * period
    value = np.where(phase < EDGE, phase / EDGE,
                     np.where(phase < high, 1.0,
                              np.where(phase < high + EDGE, 1.0 - (phase - high) / EDGE, 0.0)))
    return time, 1.2 * value


def rising(shifts, **options):
    return [quadmeasure.crossings(*square(shift, **options), 0.6, True, PERIOD) for shift in shifts]


def edges_with_late(phase, rise_late=0.0, fall_late=0.0):
    """Rising and falling edges of an ideal set, with one phase's rising or falling edge late by seconds."""
    rises, falls = [], []
    for index in range(4):
        shift, duty = 90.0 * index, 0.5
        if index == phase:
            shift += rise_late / PERIOD * 360.0
            duty += (fall_late - rise_late) / PERIOD
        time, value = square(shift, duty=duty)
        rises.append(quadmeasure.crossings(time, value, 0.6, True, PERIOD))
        falls.append(quadmeasure.crossings(time, value, 0.6, False, PERIOD))
    return quadmeasure.spacings_deg(rises), quadmeasure.spacings_deg(falls)


# ---------------------------------------------------------------- known answers
def test_ideal_quadrature_has_no_error():
    spacings = quadmeasure.spacings_deg(rising([0, 90, 180, 270]))
    assert spacings == pytest.approx([90, 90, 90, 90], abs=1e-3)
    assert quadmeasure.error_deg(spacings) == pytest.approx(0.0, abs=1e-3)


def test_late_quadrature_phase_is_measured():
    spacings = quadmeasure.spacings_deg(rising([0, 93, 180, 270]))
    assert spacings == pytest.approx([93, 87, 90, 90], abs=1e-3)
    assert quadmeasure.error_deg(spacings) == pytest.approx(3.0, abs=1e-3)


def test_case_file_gives_its_known_phase():
    waves = waveform.read_named(CASES / "quad_stb90_late.txt", quadmeasure.PHASES, MeasureError)
    edges = [quadmeasure.crossings(waves["time"], waves[name], 0.6, True, PERIOD) for name in quadmeasure.PHASES]
    spacings = quadmeasure.spacings_deg(edges)
    assert spacings == pytest.approx([91, 89, 90, 90], abs=1e-3)
    assert quadmeasure.error_deg(spacings) == pytest.approx(1.0, abs=1e-3)


def test_exact_quadrature_on_both_edges():
    rising_spacings, falling_spacings = edges_with_late(1)
    assert rising_spacings == pytest.approx([90.0] * 4, abs=1e-3)
    assert falling_spacings == pytest.approx([90.0] * 4, abs=1e-3)
    assert quadmeasure.worst_error_deg(rising_spacings, falling_spacings) == pytest.approx(0.0, abs=1e-3)


def test_rising_edge_two_ps_late():
    rising_spacings, falling_spacings = edges_with_late(1, rise_late=2e-12)
    late = 2e-12 / PERIOD * 360.0
    assert late == pytest.approx(1.152)
    assert rising_spacings == pytest.approx([90 + late, 90 - late, 90, 90], abs=1e-3)
    assert falling_spacings == pytest.approx([90.0] * 4, abs=1e-3)
    assert quadmeasure.worst_error_deg(rising_spacings, falling_spacings) == pytest.approx(late, abs=1e-3)


def test_falling_edge_two_ps_late():
    rising_spacings, falling_spacings = edges_with_late(2, fall_late=2e-12)
    late = 2e-12 / PERIOD * 360.0
    assert rising_spacings == pytest.approx([90.0] * 4, abs=1e-3)
    assert falling_spacings == pytest.approx([90, 90 + late, 90 - late, 90], abs=1e-3)
    assert quadmeasure.worst_error_deg(rising_spacings, falling_spacings) == pytest.approx(late, abs=1e-3)


def test_falling_edge_early_gives_the_same_size():
    rising_spacings, falling_spacings = edges_with_late(3, fall_late=-2e-12)
    assert falling_spacings == pytest.approx([90, 90, 90 - 1.152, 90 + 1.152], abs=1e-3)
    assert quadmeasure.worst_error_deg(rising_spacings, falling_spacings) == pytest.approx(1.152, abs=1e-3)


@pytest.mark.parametrize("first, second", [([91, 89, 90, 90], [90, 92.5, 87.5, 90]),
                                           ([90, 92.5, 87.5, 90], [91, 89, 90, 90])])
def test_worst_of_rising_and_falling_in_either_order(first, second):
    assert quadmeasure.worst_error_deg(first, second) == pytest.approx(2.5)


def test_falling_spacings_must_be_whole():
    with pytest.raises(MeasureError):
        quadmeasure.worst_error_deg([90, 90, 90, 90], [90, 90, 90])


def smooth(shift_deg, step, cycles=8):
    """A 1.2 V clock with curved edges of about 60 ps, 20 to 80%, crossing 0.6 V at shift_deg."""
    time = np.arange(0.0, cycles * PERIOD, step) + 0.37e-12
    return time, 0.6 + 0.6 * np.tanh(2.3 * np.sin(2 * np.pi * (time / PERIOD - shift_deg / 360.0)))


def smooth_error(step):
    shifts = [0, 90, 180, 271]
    waves = [smooth(shift, step) for shift in shifts]
    rises = [quadmeasure.crossings(time, value, 0.6, True, PERIOD) for time, value in waves]
    falls = [quadmeasure.crossings(time, value, 0.6, False, PERIOD) for time, value in waves]
    return quadmeasure.worst_error_deg(quadmeasure.spacings_deg(rises), quadmeasure.spacings_deg(falls))


def test_curved_edges_at_the_bench_step_are_read_within_a_hundredth_degree():
    assert smooth_error(quad.STEP) == pytest.approx(1.0, abs=0.01)


def test_twice_the_bench_step_misses_that_tolerance():
    assert smooth_error(2 * quad.STEP) != pytest.approx(1.0, abs=0.01)


# ---------------------------------------------------------------- swapped edge, sign, factor of 2
def test_swapped_phases_give_a_large_error():
    spacings = quadmeasure.spacings_deg(rising([0, 270, 180, 90]))
    assert quadmeasure.error_deg(spacings) == pytest.approx(180.0, abs=1e-3)


def test_reversed_sequence_is_an_error_not_a_pass():
    spacings = quadmeasure.spacings_deg(rising([0, -90, -180, -270]))
    assert quadmeasure.error_deg(spacings) > 100


def test_falling_edge_taken_for_rising_is_seen():
    time, value = square(90)
    edges = rising([0, 90, 180, 270])
    edges[1] = quadmeasure.crossings(time, value, 0.6, False, PERIOD)
    assert quadmeasure.error_deg(quadmeasure.spacings_deg(edges)) == pytest.approx(180.0, abs=1e-3)


def test_phase_at_twice_the_rate_fails():
    edges = rising([0, 90, 180, 270])
    edges[2] = quadmeasure.crossings(*square(180, cycles=16, period=PERIOD / 2), 0.6, True, PERIOD)
    with pytest.raises(MeasureError, match="period"):
        quadmeasure.spacings_deg(edges)


def test_phase_at_half_the_rate_fails():
    edges = rising([0, 90, 180, 270])
    edges[3] = quadmeasure.crossings(*square(270, cycles=8, period=2 * PERIOD), 0.6, True, PERIOD)
    with pytest.raises(MeasureError, match="period"):
        quadmeasure.spacings_deg(edges)


def test_half_degree_is_not_lost_in_scaling():
    spacings = quadmeasure.spacings_deg(rising([0, 90, 180.5, 270]))
    assert quadmeasure.error_deg(spacings) == pytest.approx(0.5, abs=1e-3)


# ---------------------------------------------------------------- worst of unequal values
@pytest.mark.parametrize("spacings", [[91, 89, 93, 87], [87, 93, 89, 91]])
def test_error_picks_the_worst_in_either_order(spacings):
    assert quadmeasure.error_deg(spacings) == pytest.approx(3.0)


@pytest.mark.parametrize("duties, worst", [([49.0, 52.0], 52.0), ([52.0, 49.0], 52.0),
                                           ([48.0, 51.0], 48.0), ([51.0, 48.0], 48.0)])
def test_worst_duty_in_either_order(duties, worst):
    assert quadmeasure.worst_duty(duties) == pytest.approx(worst)


# ---------------------------------------------------------------- duty and delay
@pytest.mark.parametrize("duty", [0.3, 0.5, 0.62])
def test_duty_known_answer(duty):
    time, value = square(0, duty=duty)
    assert quadmeasure.duty_pct(time, value, 0.6, PERIOD) == pytest.approx(100 * duty, abs=0.05)


def test_delay_known_answer():
    trigger = rising([0])[0]
    response = rising([36])[0]
    assert quadmeasure.delay(trigger, response) == pytest.approx(PERIOD * 36 / 360, rel=1e-3)


def test_delay_needs_edges():
    with pytest.raises(MeasureError):
        quadmeasure.delay(np.array([1e-9]), np.array([0.5e-9, 2e-9]))


# ---------------------------------------------------------------- bad input
def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        waveform.read_named(tmp_path / "absent.txt", quadmeasure.PHASES, MeasureError)


def test_garbled_file_fails():
    with pytest.raises(MeasureError):
        waveform.read_named(CASES / "quad_garbled.txt", quadmeasure.PHASES, MeasureError)


def test_missing_phase_column_fails(tmp_path):
    path = tmp_path / "three.txt"
    path.write_text(" time v(stb0) v(stb90) v(stb180)\n 0 0 0 0\n 1e-12 1 1 1\n")
    with pytest.raises(MeasureError, match="stb270"):
        waveform.read_named(path, quadmeasure.PHASES, MeasureError)


def test_too_few_cycles_fail():
    edges = rising([0, 90, 180, 270], cycles=3)
    with pytest.raises(MeasureError, match="rising edges"):
        quadmeasure.spacings_deg(edges)


def test_dropped_edge_fails():
    edges = rising([0, 90, 180, 270])
    edges[1] = np.delete(edges[1], 3)
    with pytest.raises(MeasureError, match="periodic"):
        quadmeasure.spacings_deg(edges)


def test_value_that_is_not_finite_fails():
    time, value = square(0)
    value[10] = np.nan
    with pytest.raises(MeasureError, match="finite"):
        quadmeasure.crossings(time, value, 0.6)


def test_three_phases_fail():
    with pytest.raises(MeasureError, match="phases"):
        quadmeasure.spacings_deg(rising([0, 90, 180]))


def test_error_needs_four_spacings():
    with pytest.raises(MeasureError):
        quadmeasure.error_deg([90.0, 90.0, float("nan"), 90.0])


# ---------------------------------------------------------------- kit check
def test_bench_refuses_an_unknown_kit(tmp_path):
    env = os.environ | {"PDK": "nokit", "PDK_ROOT": str(tmp_path), "SIGNOFF_DIR": str(tmp_path)}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "quad.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "nokit" in done.stderr
    assert " = " not in done.stdout
