# ============================================================================
# test_looptwo.py  checks of the ten-cycle transistor run
# ============================================================================
import numpy as np
import pytest

from benches import looptwo, spicebench

PERIOD = 10e-9
DCO = 3.2e9


def records(errors_ps, fine, spacing=PERIOD):
    """Reference edges every period, feedback edges at the given errors, one fine code a cycle."""
    references = np.arange(len(errors_ps)) * PERIOD + 1e-9
    feedbacks = references[0] + np.arange(len(errors_ps)) * spacing + np.asarray(errors_ps) * 1e-12
    return {"references": references, "feedbacks": feedbacks, "fine": list(fine)}


LATE = [40, 38, 36, 34, 32, 30, 28, 26, 24, 22, 20]
FALLING = [44, 43, 43, 43, 43, 43, 43, 43, 42, 42, 42]


def test_late_error_taking_units_off_passes():
    checks = looptwo.transistor_checks(records(LATE, FALLING), 0.0, DCO)
    assert checks["count_ok"] == 1 and checks["count_min"] == checks["count_max"] == 32
    assert checks["sign_ok"] == 1
    assert checks["first_error_ps"] == pytest.approx(40, abs=0.01)
    assert checks["error_slope_ps"] == pytest.approx(-2, abs=0.01)


def test_swapped_correction_fails():
    rising = list(reversed(FALLING))
    assert looptwo.transistor_checks(records(LATE, rising), 0.0, DCO)["sign_ok"] == 0


def test_early_error_adding_units_passes_and_swapped_error_fails():
    early = [-error for error in LATE]
    rising = list(reversed(FALLING))
    assert looptwo.transistor_checks(records(early, rising), 0.0, DCO)["sign_ok"] == 1
    assert looptwo.transistor_checks(records(early, FALLING), 0.0, DCO)["sign_ok"] == 0


def test_balance_point_moves_the_error():
    checks = looptwo.transistor_checks(records(LATE, FALLING), 50e-12, DCO)
    assert checks["first_error_ps"] == pytest.approx(-10, abs=0.01)
    assert checks["sign_ok"] == 0


def test_error_in_dead_zone_shows_no_sign():
    small = [2.0] * 11
    assert looptwo.transistor_checks(records(small, FALLING), 0.0, DCO)["sign_ok"] == 0


def test_wrong_count_fails():
    spaced = records(LATE, FALLING, spacing=PERIOD + 1 / DCO)
    checks = looptwo.transistor_checks(spaced, 0.0, DCO)
    assert checks["count_ok"] == 0 and checks["count_max"] == 33
    doubled = looptwo.transistor_checks(records(LATE, FALLING), 0.0, 2 * DCO)
    assert doubled["count_ok"] == 0 and doubled["count_min"] == 64


def test_short_or_garbled_run_fails():
    with pytest.raises(spicebench.BenchError):
        looptwo.transistor_checks(records(LATE[:5], FALLING[:5]), 0.0, DCO)
    with pytest.raises(spicebench.BenchError):
        looptwo.transistor_checks(records(LATE, FALLING), 0.0, float("nan"))
