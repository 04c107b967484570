# ============================================================================
# test_div16.py  divide-ratio check and speed search
# ============================================================================
import numpy as np
import pytest

from benches import div16, spicebench

PERIOD = 1 / 2e9


def edges(ratio, periods=8, missing=None):
    clock = np.arange(ratio * periods + 4) * PERIOD + 0.1 * PERIOD
    output = clock[3::ratio] + 0.3 * PERIOD
    if missing is not None:
        output = np.delete(output, missing)
    return clock, output


def test_divide_by_sixteen_passes():
    assert div16.divides(*edges(16))
    assert div16.cycle_counts(*edges(16))[:3] == [16, 16, 16]


@pytest.mark.parametrize("ratio", [15, 17, 8, 32])
def test_other_ratios_fail(ratio):
    assert not div16.divides(*edges(ratio))


def test_missing_output_edge_fails():
    assert not div16.divides(*edges(16, missing=5))


def test_too_few_periods_fail():
    clock, output = edges(16, periods=3)
    assert not div16.divides(clock, output)


def test_edges_from_a_square_wave():
    time = np.linspace(0, 10e-9, 10001)
    clock = 1.2 * (np.sin(2 * np.pi * 2e9 * time) < 0)
    assert div16.rising_edges(time, clock, 0.6)[:2] == pytest.approx([0.25e-9, 0.75e-9], abs=2e-12)


def test_search_finds_the_limit():
    found = div16.highest_frequency(lambda frequency: frequency <= 2.3e9)
    assert 2.3e9 - (div16.HIGH_HZ - div16.LOW_HZ) / 2 ** div16.STEPS <= found <= 2.3e9


def test_search_is_bounded():
    calls = []
    div16.highest_frequency(lambda frequency: calls.append(frequency) or frequency <= 2.3e9)
    assert len(calls) == div16.STEPS + 2


def test_divider_dead_at_the_low_end_fails():
    with pytest.raises(spicebench.BenchError, match="does not count"):
        div16.highest_frequency(lambda frequency: False)
