# ============================================================================
# test_looptwo.py  pass rule of the ten-cycle transistor run
# ============================================================================
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from benches import bbpd, loop, looptwo, loopmeasure, spicebench, waveform
from benches.loopmeasure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
FINE_GAIN = -0.63e6


def judged(name, balance_s=0.0, fine_gain_hz=FINE_GAIN):
    record = loopmeasure.read_record(CASES / f"loop_transistor_{name}.csv")
    return loopmeasure.judge_transistor(record, balance_s, fine_gain_hz)


# ---------------------------------------------------------------- known records
def test_dithered_good_loop_passes():
    verdict = judged("good")
    assert verdict["passed"] == 1
    assert verdict["count_min"] == verdict["count_max"] == 32
    assert verdict["first_error_ps"] == pytest.approx(20.0, abs=1e-6)
    assert verdict["gain_ps_per_unit"] == pytest.approx(1.969, rel=0.02)
    assert verdict["gain_expected_ps_per_unit"] == pytest.approx(1.969, rel=1e-3)
    assert verdict["last_error_ps"] == pytest.approx(0.32, abs=0.01)
    assert abs(verdict["period_worst_ps"]) < 5


def test_diverging_loop_fails_on_its_fall():
    verdict = judged("diverging")
    assert verdict["passed"] == 0 and verdict["fall_ok"] == 0
    assert verdict["last_error_ps"] > 40


def test_reversed_fine_gain_fails_on_its_sign():
    verdict = judged("reversed_gain")
    assert verdict["passed"] == 0 and verdict["gain_ok"] == 0
    assert verdict["gain_ps_per_unit"] == pytest.approx(-1.969, rel=0.02)


def test_feedback_two_bands_off_fails_on_its_period():
    verdict = judged("two_bands")
    assert verdict["passed"] == 0 and verdict["period_ok"] == 0
    assert verdict["count_ok"] == 1
    assert verdict["period_worst_ps"] == pytest.approx(-121, abs=3)


def test_divide_by_30_fails_on_its_count():
    verdict = judged("divide30")
    assert verdict["passed"] == 0 and verdict["count_ok"] == 0
    assert verdict["count_min"] == verdict["count_max"] == 30


def test_garbled_or_missing_record_fails():
    with pytest.raises(MeasureError, match="row 3"):
        loopmeasure.read_record(CASES / "loop_transistor_garbled.csv")
    with pytest.raises(MeasureError, match="does not exist"):
        loopmeasure.read_record(CASES / "loop_transistor_absent.csv")


# ---------------------------------------------------------------- rule details
def test_gain_off_by_half_fails():
    assert judged("good", fine_gain_hz=2 * FINE_GAIN)["gain_ok"] == 0
    assert judged("good", fine_gain_hz=FINE_GAIN / 2)["gain_ok"] == 0
    assert judged("good", fine_gain_hz=-FINE_GAIN)["gain_ok"] == 0


def test_balance_point_moves_every_error():
    plain, moved = judged("good"), judged("good", balance_s=5e-12)
    assert moved["errors_ps"] == pytest.approx(plain["errors_ps"] - 5.0)


def test_constant_code_shows_no_gain():
    record = loopmeasure.read_record(CASES / "loop_transistor_good.csv")
    record["fine"] = np.full(record["fine"].size, 42.0)
    assert loopmeasure.judge_transistor(record, 0.0, FINE_GAIN)["gain_ok"] == 0


def test_short_record_fails():
    record = loopmeasure.read_record(CASES / "loop_transistor_good.csv")
    short = {key: value[:-2] for key, value in record.items()}
    with pytest.raises(MeasureError, match="fewer than 10"):
        loopmeasure.judge_transistor(short, 0.0, FINE_GAIN)


def test_record_round_trip(tmp_path):
    record = loopmeasure.read_record(CASES / "loop_transistor_good.csv")
    path = tmp_path / "record.csv"
    loopmeasure.write_record(path, record["references"], record["feedbacks"], record["dco_cycles"], record["fine"])
    again = loopmeasure.read_record(path)
    for key in record:
        assert again[key] == pytest.approx(record[key], rel=1e-15)


def test_half_codes_reach_the_gain_fit(tmp_path):
    # the modulator's two half-cycle codes differ in most intervals, and the fit must see their mean
    fine = np.array([26.0, 24.5, 25.0, 25.0, 24.5, 25.0, 24.5, 25.0, 24.5, 24.5])
    expected = loopmeasure.expected_gain_ps(FINE_GAIN)
    errors = 20.0 + np.concatenate([[0.0], np.cumsum(expected * (fine - 26.5))])
    references = 1e-8 * np.arange(11)
    path = tmp_path / "record.csv"
    loopmeasure.write_record(path, references, references + errors * 1e-12, np.full(10, 32), fine)
    record = loopmeasure.read_record(path)
    assert record["fine"] == pytest.approx(fine)
    verdict = loopmeasure.judge_transistor(record, 0.0, FINE_GAIN)
    assert verdict["gain_ps_per_unit"] == pytest.approx(expected, rel=1e-6)
    assert verdict["gain_ok"] == 1
    truncated = dict(record, fine=np.floor(fine))
    assert loopmeasure.judge_transistor(truncated, 0.0, FINE_GAIN)["gain_ok"] == 0


def test_frequency_before_an_edge():
    time = np.linspace(0, 40e-9, 400001)
    slow = time < 15e-9
    phase = np.where(slow, 3.1e9 * time, 3.1e9 * 15e-9 + 3.2e9 * (time - 15e-9))
    crossings = loopmeasure.edges(time, np.sin(2 * np.pi * phase), 0.0)
    assert loopmeasure.frequency_before(crossings, 39.9e-9, 64) == pytest.approx(3.2e9, rel=1e-5)
    assert loopmeasure.frequency_before(crossings, 14.9e-9, 32) == pytest.approx(3.1e9, rel=1e-5)
    with pytest.raises(MeasureError):
        loopmeasure.frequency_before(crossings, 5e-9, 64)


def test_counts_between_feedback_edges():
    crossings = np.arange(0, 100) * 0.3125e-9 + 0.1e-9
    feedbacks = np.array([0.0, 10e-9, 19.375e-9])
    assert list(loopmeasure.counts_between(crossings, feedbacks)) == [32, 30]
    with pytest.raises(MeasureError):
        loopmeasure.counts_between(crossings, feedbacks[::-1])


# ---------------------------------------------------------------- agreement with the model
def test_identical_records_agree_exactly():
    errors = np.array([20, 18, 15, 13, 10, 8, 6, 4, 2, 1, 0.5]) * 1e-12
    assert loopmeasure.step_error_pct(errors, errors) == 0.0


def test_placed_edge_alone_adds_nothing():
    transistor = np.array([19, 18, 15, 13, 10, 8, 6, 4, 2, 1, -1]) * 1e-12
    model = transistor.copy()
    model[0] += 5e-12
    assert loopmeasure.step_error_pct(model, transistor) == 0.0


def test_constant_offset_after_the_placed_edge():
    # sum |transistor| over cycles 1..10 is 78 ps, and ten cycles 2 ps off give 20 ps
    transistor = np.array([19, 18, 15, 13, 10, 8, 6, 4, 2, 1, -1]) * 1e-12
    model = transistor + 2e-12
    model[0] = transistor[0]
    difference, scale = loopmeasure.step_sums(model, transistor)
    assert difference == pytest.approx(20e-12)
    assert scale == pytest.approx(78e-12)
    assert loopmeasure.step_error_pct(model, transistor) == pytest.approx(100 * 20 / 78)
    assert loopmeasure.step_error_pct(transistor, model) == pytest.approx(100 * 20 / 96)


def test_model_twice_the_transistor_error_gives_100():
    errors = np.array([20, -18, 15, 13, 10, 8, 6, 4, 2, 1, 0.5]) * 1e-12
    assert loopmeasure.step_error_pct(2 * errors, errors) == pytest.approx(100.0)
    assert loopmeasure.step_error_pct(errors, 2 * errors) == pytest.approx(50.0)


def test_missing_cycle_fails():
    errors = np.array([20, 18, 15, 13, 10, 8, 6, 4, 2, 1, 0.5]) * 1e-12
    with pytest.raises(MeasureError):
        loopmeasure.step_error_pct(errors[:-1], errors)
    with pytest.raises(MeasureError):
        loopmeasure.step_error_pct(np.where(errors > 5e-12, errors, np.nan), errors)
    with pytest.raises(MeasureError):
        loopmeasure.step_error_pct(errors[:1], errors[:1])
    with pytest.raises(MeasureError):
        loopmeasure.step_error_pct(errors, np.concatenate([errors[:1], np.zeros(errors.size - 1)]))


# ---------------------------------------------------------------- block figures from the model bench
PULL = {"offsets": [-250e-12, 0.0, 20e-12, 60e-12, 250e-12], "pulls": [1e-12, 0.0, 3e-12, 8e-12, 2e-12]}
MEASURED = {"warm_band": 15, "warm_integral": 16.27, "balance_s": 3.19e-12, "fine_gain_hz_per_unit": -0.633e6,
            "pull_s": PULL}


def test_fine_points_pass_through_the_warm_integral():
    points = looptwo.fine_points(looptwo.checked(MEASURED))
    assert points[0] == pytest.approx(3.2e9 + 0.633e6 * 16.27)
    assert points[64] - points[0] == pytest.approx(-0.633e6 * 64)


def test_missing_or_garbled_block_figures_fail():
    for change in ({"warm_band": 32}, {"warm_band": 14.5}, {"warm_integral": -1.0}, {"balance_s": float("nan")},
                   {"fine_gain_hz_per_unit": 0.633e6}, {"warm_integral": "16"}):
        with pytest.raises(spicebench.BenchError):
            looptwo.checked(MEASURED | change)
    with pytest.raises(spicebench.BenchError, match="lack"):
        looptwo.checked({key: value for key, value in MEASURED.items() if key != "balance_s"})


@pytest.mark.parametrize("pull", [None, {"early": 4e-12, "late": 1.3e-12}, {"offsets": [0.0, 1e-12]},
                                  {"offsets": [0.0, 1e-12], "pulls": [0.0]},
                                  {"offsets": [0.0, 1e-12], "pulls": [0.0, float("nan")]},
                                  {"offsets": [0.0, 1e-12], "pulls": ["0", 1e-12]},
                                  {"offsets": [1e-12, 0.0], "pulls": [0.0, 1e-12]},
                                  {"offsets": [0.0], "pulls": [0.0]}])
def test_block_figures_need_the_detector_pull(pull):
    with pytest.raises(spicebench.BenchError, match="pull_s"):
        looptwo.checked(MEASURED | {"pull_s": pull})
    assert looptwo.checked(MEASURED)["pull_s"] == PULL


# ---------------------------------------------------------------- replay against the transistor run
def replay_case(name, edges=24):
    return loopmeasure.read_replay(CASES / f"replay_{name}.csv", edges)


def test_equal_runs_have_no_difference():
    assert loopmeasure.first_difference(replay_case("equal")) == (None, False)


def test_one_cycle_shift_of_the_codes_is_found():
    assert loopmeasure.first_difference(replay_case("shift")) == (10, False)


def test_decisions_on_a_held_feedback_do_not_count():
    assert loopmeasure.first_difference(replay_case("held_feedback")) == (None, False)


def test_decision_on_a_timed_edge_counts():
    table = replay_case("held_feedback")
    table["model"]["early"][13] = 1 - table["transistor"]["early"][13]
    assert loopmeasure.first_difference(table) == (13, False)


@pytest.mark.parametrize("name", ["close", "close_early"])
def test_difference_on_a_close_decision_is_explained(name):
    assert loopmeasure.first_difference(replay_case(name)) == (18, True)


def test_decision_outside_the_close_window_is_not_explained():
    # 0.15 ps from the balance point lies outside 0.1 ps
    assert loopmeasure.first_difference(replay_case("wide")) == (18, False)


def test_difference_before_the_close_decision_is_not_explained():
    assert loopmeasure.first_difference(replay_case("after_difference")) == (15, False)


def test_close_window_is_taken_on_the_transistor_error():
    table = replay_case("wide")
    assert loopmeasure.first_difference(table, within_ps=0.2) == (18, True)
    table["transistor"]["error_ps"][18] = -0.15
    assert loopmeasure.first_difference(table) == (18, False)


def test_replay_table_reads_both_runs():
    table = replay_case("close")
    assert table["transistor"]["error_ps"][18] == pytest.approx(0.05)
    assert table["model"]["error_ps"][18] == pytest.approx(-0.40)
    assert (table["transistor"]["early"][18], table["model"]["early"][18]) == (0, 1)
    assert (table["transistor"]["fine"][20], table["model"]["fine"][20]) == (41, 42)
    assert np.isnan(table["transistor"]["error_ps"][11]) and table["model"]["band"][11] == 14


@pytest.mark.parametrize("name, edges, message", [
    ("garbled", 1, "row 3 is not a number"),
    ("short_row", 1, "row 2 holds 8 fields"),
    ("equal", 30, "fewer than 30"),
    ("absent", 1, "does not exist"),
])
def test_garbled_or_short_replay_table_fails(name, edges, message):
    with pytest.raises(MeasureError, match=message):
        replay_case(name, edges)


def test_runs_of_different_length_fail():
    table = replay_case("equal")
    table["model"] = {key: values[:-1] for key, values in table["model"].items()}
    with pytest.raises(MeasureError, match="different edges"):
        loopmeasure.first_difference(table)


# ---------------------------------------------------------------- warm writes of the transistor deck
def test_warm_writes_come_from_the_wrapper_table():
    assert loop.warm_writes(14, 42.2236) == [(0x9, 0x0202), (0x2, 14), (0x3, 21618), (0x0, 0x004D)]
    assert loop.warm_writes(9, 35.78) == [(0x9, 0x0202), (0x2, 9), (0x3, 18319), (0x0, 0x004D)]


@pytest.mark.parametrize("old, new, message", [
    ("reg_wdata = din[31:16];", "reg_wdata = din[31:16] + 1;", "cannot evaluate"),
    ("3'd2: begin", "3'd5: begin", "no write table"),
    ("write_step != 3'd4) write_step", "write_step != 3'd5) write_step", "no write table"),
])
def test_garbled_wrapper_table_fails(tmp_path, old, new, message):
    text = loop.WRAPPER.read_text()
    assert old in text
    broken = tmp_path / "wrapper.sv"
    broken.write_text(text.replace(old, new))
    with pytest.raises(spicebench.BenchError, match=message):
        loop.warm_writes(14, 42.2236, broken)
    with pytest.raises(spicebench.BenchError, match="wrapper"):
        loop.warm_writes(14, 42.2236, tmp_path / "absent.sv")


# ---------------------------------------------------------------- detector decision at the end of a run
def decision_found(q, qb, od, odb):
    return {"qend": q, "qbend": qb, "odend": od, "odbend": odb}


@pytest.mark.parametrize("q, qb, od, odb, early", [
    (1.2, 0.0, 0.0, 1.2, True),
    (0.0, 1.2, 1.2, 0.0, False),
])
def test_detector_decision_needs_latch_and_sampler(q, qb, od, odb, early):
    assert bbpd.settled_decision(decision_found(q, qb, od, odb), 1.2) is early


@pytest.mark.parametrize("q, qb, od, odb", [
    (0.0, 1.2, 1.2, 1.2),        # preset late latch, sampler not fired
    (0.0, 1.2, 0.0, 1.2),        # latch late, sampler early
    (1.2, 0.0, 1.2, 0.0),        # latch early, sampler late
    (0.6, 0.6, 0.0, 1.2),        # latch half-way
    (1.2, 0.0, 0.2, 1.2),        # sampler short of its full level
])
def test_detector_without_a_full_decision_gives_none(q, qb, od, odb):
    assert bbpd.settled_decision(decision_found(q, qb, od, odb), 1.2) is None


# ---------------------------------------------------------------- detector pull on the placed edge
def pulling_detector(runs=None):
    """Stand-in for detector_run: the feedback edge at 5 ns comes up to 12 ps later while the clock leads
    it by 0 to 200 ps, most with a lead of 100 ps, and the detector decides early below 2 ps."""
    def pull(lead):
        return 12e-12 * np.interp(lead, [0.0, 100e-12, 200e-12], [0.0, 1.0, 0.25])

    def run(conditions, name, reference_at):
        if runs is not None:
            runs.append((name, reference_at))
        clock = reference_at + 0.1e-9
        feedback = 5e-9 + pull(5e-9 - clock)
        return feedback - clock < 2e-12, feedback - clock

    return run, pull


def test_feedback_pull_is_a_table_over_the_offset(monkeypatch, tmp_path):
    runs = []
    run, pull = pulling_detector(runs)

    class Conditions:
        folder, corner = tmp_path, "typ"

    monkeypatch.setattr(loop, "detector_run", run)
    monkeypatch.setattr(loop, "NOMINAL_OFFSETS", {})
    monkeypatch.setattr(loop, "DETECTOR_POINTS", {})
    balance = loop.balance_point(Conditions())
    assert balance == pytest.approx(2e-12, abs=0.05e-12)
    table = loop.feedback_pull(Conditions(), balance, 20e-12)
    offsets = np.array(table["offsets"])
    assert np.all(np.diff(offsets) >= loop.PULL_MERGE)

    # the clock leads by 1.12 times the offset up to 100 ps
    at_balance = pull(balance / 1.12)
    for name, reference_at in runs:
        lead = 5e-9 - reference_at - 0.1e-9
        assert loop.pull_at(table, lead + pull(lead)) == pytest.approx(pull(lead) - at_balance, abs=0.05e-12), name
    assert np.min(np.abs(offsets - balance - 20e-12)) < 0.05e-12
    assert offsets[0] < -240e-12 and offsets[-1] > 240e-12
    assert set(name for name, _ in runs[-6:]) == {"loop_pull_target", "loop_pull_early", "loop_pull_late",
                                                  "loop_pull_late85", "loop_pull_late150", "loop_pull_late200"}

    # held beyond the runs
    assert loop.pull_at(table, -1e-9) == pytest.approx(-at_balance, abs=1e-18)
    assert loop.pull_at(table, 1e-9) == pytest.approx(3e-12 - at_balance, abs=1e-18)


def test_pull_table_needs_runs_on_both_sides_of_the_balance_point():
    with pytest.raises(spicebench.BenchError, match="balance point"):
        loop.pull_table([(5e-12, 1e-9), (30e-12, 1.001e-9)], 2e-12)
    # runs closer than PULL_MERGE are averaged
    table = loop.pull_table([(-1e-12, 1e-9), (3.0e-12, 1e-9 + 2e-12), (3.2e-12, 1e-9 + 2.4e-12)], 1.05e-12)
    assert table["offsets"] == pytest.approx([-1e-12, 3.1e-12], abs=1e-18)
    assert table["pulls"] == pytest.approx([-1.1e-12, 1.1e-12], abs=1e-18)


def test_balance_and_pull_share_one_nominal_run(monkeypatch, tmp_path):
    # the feedback edge trails the clock by 5 ps at the nominal reference, and the detector
    # decides early once it trails by less than 2 ps
    runs = []

    def run(conditions, name, reference_at):
        runs.append((name, reference_at))
        offset = 5e-12 - (reference_at - loop.DETECTOR_NOMINAL)
        return offset < 2e-12, offset

    class Conditions:
        folder, corner = tmp_path, "typ"

    monkeypatch.setattr(loop, "detector_run", run)
    monkeypatch.setattr(loop, "NOMINAL_OFFSETS", {})
    monkeypatch.setattr(loop, "DETECTOR_POINTS", {})
    loop.balance_point(Conditions())
    loop.feedback_pull(Conditions(), 3e-12, 20e-12)
    assert [name for name, at in runs if at == loop.DETECTOR_NOMINAL] == ["loop_bbpd_00"]
    assert [name for name, _ in runs][:2] == ["loop_bbpd_00", "loop_bbpd_01"]
    assert "loop_pull_probe" not in [name for name, _ in runs]
    pulls = 3 + len(loop.PULL_LATE)
    assert len(runs) == 1 + loop.BBPD_RUNS + pulls

    # another corner makes its own
    class Slow(Conditions):
        corner = "slow"

    loop.feedback_pull(Slow(), 3e-12, 20e-12)
    assert runs[-1 - pulls][0] == "loop_pull_probe"


def test_pull_lines_give_the_pull_of_the_table(tmp_path):
    offsets = [-300e-12, -250e-12, -10e-12, 0.0, 35e-12, 59e-12, 300e-12]
    lines = ["* pull lines", "V1 a 0 1", "R1 a 0 1", ".control", "op"]
    for index, offset in enumerate(offsets):
        lines += [f"let offset = {offset!r}", *loop.pull_lines(PULL, "pull", "offset"), f"let pull{index} = pull"]
    lines += ["print " + " ".join(f"pull{index}" for index in range(len(offsets))), ".endc", ".end"]
    deck = tmp_path / "pull.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    assert done.returncode == 0, done.stderr
    found = spicebench.measures(done.stdout, [f"pull{index}" for index in range(len(offsets))])
    expected = [1e-12, 1e-12, 0.04e-12, 0.0, 4.875e-12, 7.875e-12, 2e-12]
    assert [loop.pull_at(PULL, offset) for offset in offsets] == pytest.approx(expected, abs=1e-18)
    assert [found[f"pull{index}"] for index in range(len(offsets))] == pytest.approx(expected, abs=1e-17)


# ---------------------------------------------------------------- placement inside the run
FIRST_CODE_AT, SECOND_CODE_AT = 40.6e-9, 45.6e-9


def tank_phase(time, phase, first, second):
    """Tank cycles at time: 3.2 GHz, then first from FIRST_CODE_AT and second from SECOND_CODE_AT on."""
    return phase + 3.2e9 * time + (first - 3.2e9) * max(time - FIRST_CODE_AT, 0.0) + \
        (second - first) * max(time - SECOND_CODE_AT, 0.0)


def placement_run(folder, first_offset, lag=190e-12, first=3.2e9 - 1.2e6, second=3.2e9 - 3.6e6, pull=PULL):
    """ngspice log of placed_body's control on stand-in waveforms: the reference source of the deck with
    its rise crossing VDD/2 50 ps after 30 ns and every 10 ns, a tank whose code steps at FIRST_CODE_AT and
    SECOND_CODE_AT, and a first feedback edge first_offset after the reference edge at 40 ns, lag after
    a rising tank crossing. Returns the log, the first edge and the tank's phase at 0 s."""
    vdd, main = 1.2, 30e-9
    feedback = 40.05e-9 + first_offset
    phase = 1000 - tank_phase(feedback - lag, 0.0, first, second)
    body = loop.placed_body(vdd, 14, 42.3, [1e-8], main, 1, "run", 2e-12, 20e-12, pull=pull)
    control = body[body.index(".control"):body.index(".endc") + len(".endc")].split("\n")
    tank = (f"sin(2 * pi * ({phase!r} + 3.2e9 * time + {first - 3.2e9!r} * (time - {FIRST_CODE_AT!r}) * "
            f"u(time - {FIRST_CODE_AT!r}) + {second - first!r} * (time - {SECOND_CODE_AT!r}) * "
            f"u(time - {SECOND_CODE_AT!r})))")
    lines = ["* placement on stand-in waveforms",
             f"Vref CLK_REF 0 PULSE(0 {vdd} {main!r} 100p 100p 4.9n 10n)",
             "Rref CLK_REF 0 1k",
             "Xpll 0 stand_in",
             ".subckt stand_in ground",
             f"Btank dcop ground V = 0.5 * {tank}",
             "Vdcon dcon ground 0",
             f"Vfb fb ground PWL(0 0 {feedback - 10e-12!r} 0 {feedback + 10e-12!r} {vdd})",
             "Rfb fb ground 1k",
             ".ends",
             *[line for line in control if not line.startswith("eprvcd")],
             ".end"]
    deck = folder / "placement.sp"
    deck.write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text("set numdgt=10\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder, timeout=120,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    assert done.returncode == 0, done.stderr
    return done.stdout, feedback, phase


def test_placement_counts_the_tank_through_both_code_steps(tmp_path):
    log, feedback, phase = placement_run(tmp_path, 35e-12)
    found = spicebench.measures(log, ["moved", "shifted", "counted", "first_offset", "first_lag", "pull"])
    assert found["moved"] == 1
    assert found["first_offset"] == pytest.approx(35e-12, abs=0.01e-12)
    assert found["first_lag"] == pytest.approx(190e-12, abs=0.01e-12)

    # pull 3.25 ps at the target offset of 22 ps less 4.875 ps at 35 ps
    assert found["pull"] == pytest.approx(-1.625e-12, abs=0.001e-12)

    # 32 tank cycles after the first edge's last crossing, at the stepped codes
    crossing = brentq(lambda time: tank_phase(time, phase, 3.2e9 - 1.2e6, 3.2e9 - 3.6e6) - 1032, 45e-9, 55e-9, xtol=1e-18)
    target = crossing + 190e-12 - 1.625e-12 - 2e-12 - 20e-12 - 50e-12
    assert found["shifted"] == pytest.approx(target - 20e-9, abs=0.02e-12)

    # the period before the first edge would place it 6.8 ps early
    assert crossing - (feedback - 190e-12 + 32 / 3.2e9) == pytest.approx(6.8e-12, abs=0.1e-12)

    # the source keeps one rising edge a period through the move
    time, reference, _ = waveform.read_pairs(tmp_path / "run.txt", 3, MeasureError)[:3]
    rises = loopmeasure.edges(time, reference, 0.6)
    assert rises == pytest.approx([30.05e-9, 40.05e-9, found["shifted"] + 20.05e-9,
                                  found["shifted"] + 30.05e-9], abs=0.01e-12)


def test_placement_without_the_pull_adds_none(tmp_path):
    log, _, _ = placement_run(tmp_path, 35e-12, pull=None)
    assert spicebench.measures(log, ["pull"])["pull"] == 0


def test_placement_that_would_lose_an_edge_leaves_the_reference(tmp_path):
    # a first edge 2 ns ahead puts the new rise before the move
    log, _, _ = placement_run(tmp_path, -2e-9)
    found = spicebench.measures(log, ["moved", "first_offset"])
    assert found["moved"] == 0
    assert found["first_offset"] == pytest.approx(-2e-9, abs=0.01e-12)
    with pytest.raises(spicebench.BenchError, match="unmoved"):
        loop.check_moved(log, "run")
    with pytest.raises(spicebench.BenchError, match="moved"):
        loop.check_moved(log.replace("moved", "left"), "run")
    loop.check_moved(log.replace("moved = 0", "moved = 1"), "run")


# ---------------------------------------------------------------- fine codes of a placed run
def half_step_run(folder, first, second, cycles=6, release=20e-9):
    """A placed run's record and VCD: reference and feedback every 10 ns from 25 ns, a 3.2 GHz tank
    from the start, and the fine code first in the first half of each reference cycle and second
    in the second half."""
    period, vdd, start = 10e-9, 1.2, 25e-9
    time = np.arange(0.0, start + cycles * period, 2e-12)
    reference = np.where(((time - start) % period < period / 2) & (time >= start), vdd, 0.0)
    feedback = np.where(((time - start - 3e-12) % period < period / 2) & (time >= start + 3e-12), vdd, 0.0)
    tank = np.sin(2 * np.pi * 3.2e9 * (time - start - 3e-12 + 1 / 12.8e9))
    with open(folder / "run.txt", "w") as out:
        for row in zip(time, reference, time, feedback, time, tank):
            out.write(" ".join(f"{value:.9e}" for value in row) + "\n")

    names = ["d_locked", "d_gear1", "d_gear0", "d_pdq"] + [f"d_fine{k}" for k in range(64)] + \
        [f"d_band{k}" for k in range(5)] + ["d_div_rst_n"]
    lines = ["$timescale 1fs $end"] + [f"$var wire 1 s{index} {name} $end" for index, name in enumerate(names)]
    lines += ["$enddefinitions $end", "#0"] + [f"0s{index}" for index in range(len(names))]
    if release is not None:
        lines += [f"#{round(release * 1e15)}", f"1s{names.index('d_div_rst_n')}"]
    for cycle in range(-2, cycles):
        for code, moment in ((first, start + cycle * period + 0.2e-9), (second, start + (cycle + 0.5) * period + 0.2e-9)):
            lines.append(f"#{round(moment * 1e15)}")
            lines += [f"{int(k < code)}s{names.index(f'd_fine{k}')}" for k in range(64)]
    (folder / "run.vcd").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("first, second", [(40, 41), (43, 42)])
def test_placed_records_take_both_halves_of_the_modulator(tmp_path, first, second):
    half_step_run(tmp_path, first, second)
    conditions = type("Conditions", (), {"folder": tmp_path, "vdd": 1.2})()
    records = loop.placed_records(conditions, "run", 0.0)
    assert np.all(records["fine"] == (first + second) / 2)
    timed = np.isfinite(records["edge_errors_ps"])
    assert set(np.asarray(records["edge_fine"])[timed]) == {first}


def test_placed_records_time_the_frequency_window_from_the_release(tmp_path):
    # the last rising crossing before the feedback edge at 25.003 ns is 78.125 ps ahead of it,
    # and the 64 tank cycles before it start 20 ns earlier, so 15.075 ns before the release
    half_step_run(tmp_path, 40, 41)
    conditions = type("Conditions", (), {"folder": tmp_path, "vdd": 1.2})()
    start, end = loop.placed_records(conditions, "run", 0.0)["before_window_s"]
    assert start == pytest.approx(-15.075125e-9, abs=2e-12)
    assert end == pytest.approx(4.924875e-9, abs=2e-12)


def test_placed_records_need_the_divider_release(tmp_path):
    half_step_run(tmp_path, 40, 41, release=None)
    conditions = type("Conditions", (), {"folder": tmp_path, "vdd": 1.2})()
    with pytest.raises(spicebench.BenchError, match="not released"):
        loop.placed_records(conditions, "run", 0.0)


def test_first_half_is_read_before_the_fall_of_a_short_reference_pulse():
    rises, falls = [0.0, 80e-9, 90e-9], [1e-9, 85e-9]
    nexts = [80e-9, 90e-9, 100e-9]
    assert loop.first_halves(rises, falls, nexts) == pytest.approx([0.5e-9, 82.5e-9, 95e-9])
    # a fall recorded after the next rise is not this cycle's
    assert loop.first_halves([0.0], [20e-9], [10e-9]) == pytest.approx([5e-9])
