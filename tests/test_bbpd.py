# ============================================================================
# test_bbpd.py  detector balance and decision measurements
# ============================================================================
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import bbpd, mixedmeasure, spicebench
from benches.spicebench import BenchError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "bbpd"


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


# ---------------------------------------------------------------- full decision
def test_full_decision_in_both_directions():
    assert bbpd.full_decision(1.2, 0.0, 1.2) is True
    assert bbpd.full_decision(0.0, 1.2, 1.2) is False
    assert bbpd.full_decision(1.09, 0.11, 1.2) is True
    assert bbpd.full_decision(0.11, 1.09, 1.2) is False


def test_full_decision_refuses_an_output_off_its_rail():
    # Q and QB of the undecided slow and cold run, and levels just outside 10%
    assert bbpd.full_decision(0.609, 0.037, 1.14) is None
    assert bbpd.full_decision(1.07, 0.0, 1.2) is None
    assert bbpd.full_decision(0.0, 1.2 * 0.9 - 0.01, 1.2) is None
    assert bbpd.full_decision(1.2, 0.13, 1.2) is None


def captured(q, qb, od, odb):
    return {"capture": 5.0e-9, "qcapture": q, "qbcapture": qb, "odcapture": od, "odbcapture": odb}


def test_captured_decision_in_both_directions():
    assert bbpd.captured_decision(captured(1.2, 0.0, 0.0, 1.2), 1.2) is True
    assert bbpd.captured_decision(captured(0.0, 1.2, 1.2, 0.0), 1.2) is False


def test_captured_decision_refuses_a_preset_latch_whose_sampler_has_not_fired():
    with pytest.raises(BenchError, match=r"a late decision in the latch, .* \(OD 0.563 V, ODB 0.563 V\)"):
        bbpd.captured_decision(captured(0.0, 1.14, 0.563, 0.563), 1.14)
    with pytest.raises(BenchError, match="an early decision in the latch"):
        bbpd.captured_decision(captured(1.2, 0.0, 1.2, 0.0), 1.2)


def test_captured_decision_refuses_a_half_way_latch():
    with pytest.raises(BenchError, match=r"no full decision by the falling edge of CK, 5.00 ns .*\(Q 0.609 V"):
        bbpd.captured_decision(captured(0.609, 0.037, 0.0, 1.14), 1.14)


def test_captured_decision_refuses_a_missing_measure():
    found = captured(1.2, 0.0, 0.0, 1.2)
    del found["odbcapture"]
    with pytest.raises(BenchError, match="no value for odbcapture"):
        bbpd.captured_decision(found, 1.2)
    with pytest.raises(BenchError, match="no value for qcapture"):
        bbpd.captured_decision(captured(float("nan"), 0.0, 0.0, 1.2), 1.2)


def test_decision_time_known_answer():
    # CK at VDD/2 at 1.05 ns and 6.05 ns, QB below 0.12 V at 1.48 ns, Q above 1.08 V at 1.58 ns
    decision, capture = bbpd.recorded_decision(CASES / "decision_early.txt", 1.2, True)
    assert decision == pytest.approx(0.53e-9, abs=1e-13)
    assert capture == pytest.approx(5.0e-9, abs=1e-13)


def test_decision_time_waits_for_the_outputs_to_stay():
    # Q dips to 0.9 V after its first rise and is back above 1.08 V at 2.12 ns
    decision, _ = bbpd.recorded_decision(CASES / "decision_dip.txt", 1.2, True)
    assert decision == pytest.approx(1.07e-9, abs=1e-13)


def test_decision_time_refuses_the_other_direction():
    with pytest.raises(BenchError, match="decided early, expected late"):
        bbpd.recorded_decision(CASES / "decision_early.txt", 1.2, False)


def test_decision_time_refuses_swapped_outputs():
    columns = bbpd.waveform.read_named(CASES / "decision_early.txt", ["ck", "q", "qb"], BenchError)
    with pytest.raises(BenchError, match="decided late, expected early"):
        bbpd.decision_time(columns["time"], columns["ck"], columns["qb"], columns["q"], 1.2, True)


def test_decision_time_is_taken_from_the_rising_edge():
    # an inverted CK rises at 6.05 ns and never falls after, so there is no capture
    columns = bbpd.waveform.read_named(CASES / "decision_early.txt", ["ck", "q", "qb"], BenchError)
    with pytest.raises(BenchError, match="no capture"):
        bbpd.decision_time(columns["time"], 1.2 - columns["ck"], columns["q"], columns["qb"], 1.2, True)


def test_decision_time_refuses_a_half_way_latch():
    with pytest.raises(BenchError, match=r"no full decision .* \(Q 0.610 V, QB 0.040 V\)"):
        bbpd.recorded_decision(CASES / "decision_undecided.txt", 1.2, True)


def test_decision_time_refuses_a_latch_that_starts_decided():
    columns = bbpd.waveform.read_named(CASES / "decision_early.txt", ["ck", "q", "qb"], BenchError)
    settled_q = np.full_like(columns["q"], 1.2)
    settled_qb = np.zeros_like(columns["qb"])
    with pytest.raises(BenchError, match="already held"):
        bbpd.decision_time(columns["time"], columns["ck"], settled_q, settled_qb, 1.2, True)


@pytest.mark.parametrize("name, message", [
    ("decision_no_qb.txt", "lacks qb"),
    ("decision_garbled.txt", "not a numeric table"),
    ("decision_absent.txt", "no such file"),
])
def test_decision_time_refuses_a_missing_or_garbled_record(name, message):
    with pytest.raises(BenchError, match=message):
        bbpd.recorded_decision(CASES / name, 1.2, True)


def test_decision_time_refuses_a_record_without_a_clock_edge():
    columns = bbpd.waveform.read_named(CASES / "decision_early.txt", ["ck", "q", "qb"], BenchError)
    with pytest.raises(BenchError, match="never rises"):
        bbpd.decision_time(columns["time"], np.zeros_like(columns["ck"]), columns["q"], columns["qb"], 1.2, True)


# ---------------------------------------------------------------- deck
@pytest.fixture
def conditions(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    for name, value in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_DIR": tmp_path,
                        "SIGNOFF_VDD": "1.14", "PDK_ROOT": "/opt/pdk", "PDK": "ihp-sg13g2",
                        "SPICE_USERINIT_DIR": tmp_path}.items():
        monkeypatch.setenv(name, str(value))
    return spicebench.Conditions()


def test_deck_runs_to_the_capture(conditions):
    text = bbpd.deck(conditions, 4.8e-9, False)
    source = re.search(r"Vref\s+ref_src\s+0\s+pwl\(([^)]*)\)", text.replace("\n+", " ")).group(1)
    points = [float(value) for value in source.split()]
    times, levels = points[0::2], points[1::2]
    assert levels == [0.0, 0.0, 1.14, 1.14, 0.0]
    assert times[3] - times[1] == pytest.approx(5e-9)
    stop = float(re.search(r"tran 1p (\S+)", text).group(1))
    assert stop > times[4]
    assert "qcapture find v(q) when v(ck)=0.57 fall=1" in text
    assert "qbcapture find v(qb) when v(ck)=0.57 fall=1" in text
    assert re.search(r"odcapture find v\(xpd.od\) when v\(ck\)=1.02\d* fall=1", text)


# ---------------------------------------------------------------- bench
def test_bench_refuses_an_unknown_kit():
    done = subprocess.run([sys.executable, "benches/bbpd.py"], cwd=ROOT, capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin", "PDK": "nokit", "PDK_ROOT": "/opt/pdk"})
    assert done.returncode != 0
    assert "nokit" in done.stderr
    assert " = " not in done.stdout


# ---------------------------------------------------------------- settled bisection runs
def settled_found(q, qb, od, odb):
    return {"qend": q, "qbend": qb, "odend": od, "odbend": odb}


@pytest.mark.parametrize("q, qb, od, odb, early", [
    (1.2, 0.0, 0.0, 1.2, True),
    (0.0, 1.2, 1.2, 0.0, False),
    (0.0, 1.2, 1.2, 1.2, None),      # preset late latch, sampler not fired
    (0.0, 1.2, 0.0, 1.2, None),      # latch late, sampler early
    (1.2, 0.0, 1.2, 0.0, None),      # latch early, sampler late
    (1.2, 0.0, 0.3, 1.2, None),      # sampler short of its full level
])
def test_settled_decision_needs_latch_and_sampler(q, qb, od, odb, early):
    assert bbpd.settled_decision(settled_found(q, qb, od, odb), 1.2) is early


def test_settled_deck_stops_after_the_sampler_and_prints_the_end():
    conditions = type("Conditions", (), {"vdd": 1.2, "deck": lambda self, title, body: body})()
    text = bbpd.deck(conditions, 3e-9, False, settle=True)
    assert "stop when v(xpd.od) < 0.12" in text and "stop when v(xpd.odb) < 0.12" in text
    assert "print qend qbend odend odbend endtime" in text
    assert "qcapture" not in text
    assert "qcapture" in bbpd.deck(conditions, 3e-9, False)
