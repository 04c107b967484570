# ============================================================================
# test_bbpd.py  detector balance and decision measurements
# ============================================================================
import subprocess
import sys
from pathlib import Path

import pytest

from benches import mixedmeasure
from benches.spicebench import BenchError

ROOT = Path(__file__).resolve().parent.parent


# ---------------------------------------------------------------- bisection
def test_bisection_finds_a_known_threshold():
    calls = []

    def decide(x):
        calls.append(x)
        return x > 12.3456

    late, early, results = mixedmeasure.bisect(decide, -100.0, 100.0, 30)
    assert late <= 12.3456 < early
    assert early - late < 1e-5
    assert len(calls) == 30 and len(results) == 30


def test_bisection_keeps_its_run_count():
    late, early, results = mixedmeasure.bisect(lambda x: x > 0.0, -64.0, 64.0, 8)
    assert len(results) == 8
    assert early - late == pytest.approx(128.0 / 2 ** 6)


def test_bisection_refuses_a_swapped_bracket():
    with pytest.raises(BenchError, match="bracket end"):
        mixedmeasure.bisect(lambda x: x > 0.0, 10.0, -10.0, 10)


def test_bisection_refuses_a_bracket_without_a_change():
    with pytest.raises(BenchError, match="bracket end"):
        mixedmeasure.bisect(lambda x: True, -10.0, 10.0, 10)


# ---------------------------------------------------------------- balance point
def test_balance_is_positive_when_d_leads():
    assert mixedmeasure.balance_ps(3.0e-12, 3.4e-12) == pytest.approx(3.2)
    assert mixedmeasure.balance_ps(-8.0e-12, -7.0e-12) == pytest.approx(-7.5)


def test_balance_refuses_swapped_ends():
    with pytest.raises(BenchError, match="early end"):
        mixedmeasure.balance_ps(3.4e-12, 3.0e-12)


def test_balance_refuses_a_missing_offset():
    with pytest.raises(BenchError):
        mixedmeasure.balance_ps(None, 3.0e-12)
    with pytest.raises(BenchError):
        mixedmeasure.balance_ps(float("nan"), 3.0e-12)


# ---------------------------------------------------------------- decision time
def test_worst_decision_in_both_orders():
    assert mixedmeasure.worst_decision_ps(120e-12, 180e-12) == pytest.approx(180.0)
    assert mixedmeasure.worst_decision_ps(180e-12, 120e-12) == pytest.approx(180.0)


def test_decision_refuses_missing_or_negative_times():
    for pair in ((None, 1e-10), (1e-10, -2e-11), (float("inf"), 1e-10), (0.0, 1e-10)):
        with pytest.raises(BenchError):
            mixedmeasure.worst_decision_ps(*pair)


# ---------------------------------------------------------------- bench
def test_bench_refuses_an_unknown_kit():
    done = subprocess.run([sys.executable, "benches/bbpd.py"], cwd=ROOT, capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin", "PDK": "nokit", "PDK_ROOT": "/opt/pdk"})
    assert done.returncode != 0
    assert "nokit" in done.stderr
    assert " = " not in done.stdout
