# ============================================================================
# test_noise.py  noise source measurements
# ============================================================================
import math
from pathlib import Path

import numpy as np
import pytest

from benches import noise
from benches.spicebench import BenchError

PERIOD = 312.5e-12


def kicked_crossings(steps, kicks, cycles=120, drift=0.2e-12):
    """Crossing times of an oscillator with a slow period drift and a time step after each kick."""
    cycle = np.arange(cycles)
    crossings = 1e-9 + cycle * PERIOD + drift * (cycle / cycles) ** 2 * cycles
    for step, kick in zip(steps, kicks):
        crossings[crossings > kick] += step
    return crossings


# ---------------------------------------------------------------- kick steps
def test_kick_steps_and_phases_are_recovered():
    kicks = 1e-9 + PERIOD * np.array([10.25, 20.5, 30.75, 41.1])
    steps = np.array([0.8e-12, -0.3e-12, 0.05e-12, -0.6e-12])
    crossings = kicked_crossings(steps, kicks, drift=0.005e-12)
    found, phases, period = noise.kick_shifts(crossings, kicks)
    assert found == pytest.approx(steps, abs=2e-15)
    # the crossing before each kick carries the steps of the kicks before it
    shifted = np.cumsum(np.concatenate(([0.0], steps[:-1])))
    assert phases == pytest.approx(np.array([0.25, 0.5, 0.75, 0.1]) - shifted / PERIOD, abs=5e-4)
    assert period == pytest.approx(PERIOD, rel=2e-3)


def test_kick_steps_in_both_orders():
    kicks = 1e-9 + PERIOD * np.array([10.3, 20.3])
    forward, _, _ = noise.kick_shifts(kicked_crossings([1e-12, 0.2e-12], kicks), kicks)
    backward, _, _ = noise.kick_shifts(kicked_crossings([0.2e-12, 1e-12], kicks), kicks)
    assert forward == pytest.approx([1e-12, 0.2e-12], abs=2e-15)
    assert backward == pytest.approx([0.2e-12, 1e-12], abs=2e-15)


@pytest.mark.parametrize("kicks", [[1e-9 + PERIOD], [1e-9 + 119 * PERIOD], [1e-9 + 20.2 * PERIOD,
                                                                          1e-9 + 20.6 * PERIOD]])
def test_kick_without_cycles_around_it_fails(kicks):
    with pytest.raises(BenchError):
        noise.kick_shifts(kicked_crossings([0.0] * len(kicks), kicks), kicks)


def test_garbled_crossings_fail():
    kicks = [1e-9 + 20.3 * PERIOD]
    crossings = kicked_crossings([0.0], kicks)
    crossings[50] = np.nan
    with pytest.raises(BenchError):
        noise.kick_shifts(crossings, kicks)
    with pytest.raises(BenchError):
        noise.kick_shifts(crossings[::-1], kicks)
    with pytest.raises(BenchError):
        noise.kick_shifts([], kicks)


# ---------------------------------------------------------------- impulse sensitivity
def test_fourier_fit_gives_back_a_shifted_sine():
    phases = np.linspace(0, 1, 24, endpoint=False) + 0.013
    values = 0.2 + np.sin(2 * math.pi * (phases - 0.1))
    coefficients = noise.fourier_fit(phases, values)
    assert coefficients[0] == pytest.approx(0.2, abs=1e-9)
    assert noise.fourier_value(coefficients, [0.35]) == pytest.approx([0.2 + math.sin(2 * math.pi * 0.25)])


def test_fourier_fit_needs_enough_points():
    with pytest.raises(BenchError):
        noise.fourier_fit(np.arange(12) / 12, np.ones(12))


# ---------------------------------------------------------------- Hajimiri and Lee
def test_stationary_white_noise_takes_the_mean_square_sensitivity():
    phases = np.arange(32) / 32
    sensitivity = 3e13 * np.sin(2 * math.pi * phases)
    white, flicker = noise.frequency_noise(sensitivity, [np.full(32, 1e-22)], [np.zeros(32)], [1.0])
    assert white == pytest.approx(0.5 * 9e26 * 1e-22 / (4 * math.pi ** 2), rel=1e-9)
    assert flicker == 0.0


def test_flicker_takes_the_dc_of_the_effective_sensitivity():
    phases = np.arange(32) / 32
    sensitivity = 3e13 * np.sin(2 * math.pi * phases)
    # noise only in the half cycle where the sensitivity is positive
    window = (np.sin(2 * math.pi * phases) > 0).astype(float)
    white, flicker = noise.frequency_noise(sensitivity, [1e-22 * window], [1e-15 * window], [1.0])
    dc = np.mean(sensitivity * window) * math.sqrt(1e-15)
    assert flicker == pytest.approx(dc ** 2 / (4 * math.pi ** 2), rel=1e-9)
    assert dc == pytest.approx(3e13 * math.sqrt(1e-15) / math.pi, rel=0.01)


def test_independent_sources_add_in_power_whatever_their_sign():
    phases = np.arange(32) / 32
    sensitivity = 1e13 * (0.3 + np.cos(2 * math.pi * phases))
    one = noise.frequency_noise(sensitivity, [np.full(32, 2e-22)], [np.full(32, 1e-15)], [1.0])
    two = noise.frequency_noise(sensitivity, [np.full(32, 2e-22), np.full(32, 2e-22)],
                                [np.full(32, 1e-15), np.full(32, 1e-15)], [1.0, -1.0])
    assert two == pytest.approx((2 * one[0], 2 * one[1]), rel=1e-9)


def test_noise_arrays_that_do_not_match_fail():
    with pytest.raises(BenchError):
        noise.frequency_noise(np.ones(24), [np.ones(23)], [np.ones(23)], [1.0])
    with pytest.raises(BenchError):
        noise.frequency_noise(np.ones(24), [np.full(24, np.nan)], [np.ones(24)], [1.0])
    with pytest.raises(BenchError):
        noise.frequency_noise(np.ones(24), [np.full(24, -1.0)], [np.ones(24)], [1.0])


# ---------------------------------------------------------------- spectra
def test_white_and_flicker_are_fitted():
    frequency = np.logspace(4, 6, 11)
    white, flicker = noise.fit_white_flicker(frequency, 2e-22 + 3e-17 / frequency)
    assert white == pytest.approx(2e-22, rel=1e-6)
    assert flicker == pytest.approx(3e-17, rel=1e-6)


@pytest.mark.parametrize("psd", [[1e-22, np.nan, 1e-22], [1e-22, 0.0, 1e-22], [1e-22]])
def test_garbled_spectrum_fails(psd):
    with pytest.raises(BenchError):
        noise.fit_white_flicker(np.logspace(4, 6, len(psd)), psd)


def test_phase_noise_of_white_fm():
    # 100 Hz^2/Hz of white FM is -50 dBc/Hz at 1 kHz and -90 dBc/Hz at 100 kHz
    assert noise.phase_noise_dbc(100.0, 0.0, 1e3) == pytest.approx(-10 * math.log10(2e4), abs=1e-9)
    assert noise.phase_noise_dbc(100.0, 0.0, 1e5) == pytest.approx(-10 * math.log10(2e8), abs=1e-9)


def test_edge_jitter_is_noise_over_slope():
    assert noise.edge_jitter(1e-3, 1e10) == pytest.approx(1e-13)
    for noise_v, slope in ((1e-3, 0.0), (math.nan, 1e10), (-1e-3, 1e10)):
        with pytest.raises(BenchError):
            noise.edge_jitter(noise_v, slope)


# ---------------------------------------------------------------- decks
def test_dco_body_is_read_from_its_subcircuit(tmp_path):
    path = tmp_path / "block.spice"
    path.write_text(".subckt other A\nR1 A 0 1\n.ends other\n.subckt lesca_dco A B\n* label\n"
                    "XC A B\n+ C lesca_coil\nC1 A 0 1f  $ wire\n.ends lesca_dco\n")
    assert noise.subckt_body(path, "lesca_dco") == ["XC A B  C lesca_coil", "C1 A 0 1f"]
    with pytest.raises(BenchError):
        noise.subckt_body(path, "missing")


# ---------------------------------------------------------------- run outputs
CASES = Path(__file__).resolve().parent / "cases"


def test_noise_total_is_read_from_a_log():
    log = "trip                =  6.145990e-01\ninoise_total = 6.1025228116e-04\n"
    assert noise.noise_total(log) == pytest.approx(6.1025228116e-04)


def test_log_without_a_switching_point_fails():
    with pytest.raises(BenchError):
        noise.noise_total((CASES / "noise_no_trip.log").read_text())


def test_garbled_or_missing_noise_table_fails():
    with pytest.raises(BenchError):
        noise.read_columns(CASES / "noise_garbled.txt", 3)
    with pytest.raises(BenchError):
        noise.read_columns(CASES / "noise_missing.txt", 3)


def test_codes_out_of_range_fail():
    assert len(noise.codes(1.2, 14, 43.34)) == 69
    for band, integral in ((32, 10.0), (-1, 10.0), (14, 64.6)):
        with pytest.raises(BenchError):
            noise.codes(1.2, band, integral)


def test_rising_slope_of_a_known_edge():
    time = np.arange(0, 200e-12, 1e-12)
    edge = 0.6 + 0.6 * np.tanh((time - 100.3e-12) / 25e-12)
    assert noise.rising_slope(time, edge, 0.6) == pytest.approx(0.6 / 25e-12, rel=0.01)
    with pytest.raises(BenchError):
        noise.rising_slope(time, edge[::-1], 0.6)
