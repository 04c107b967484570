# ============================================================================
# test_loopsettle.py  fit, divider timing and the settling run
# ============================================================================
import math
import os
import re

import numpy as np
import pytest

from benches import loopsettle, spicebench
from benches.spicebench import BenchError

ROOT = loopsettle.ROOT
KFINE = -0.632e6
WARM = {0: 3.2e9 - 20 * KFINE, 64: 3.2e9 + 44 * KFINE}
TIMING = {"strobe_delay_s": 250e-12, "divider_delay_s": 200e-12, "o7_edge_s": 110e-12, "state_s": 60e-12,
          "state_edge_s": 85e-12}


def make_fit(**changes):
    values = dict(corner="typ", band=15, fine_points=dict(WARM), **TIMING)
    values.update(changes)
    return loopsettle.Fit(**values)


# ---------------------------------------------------------------- fine line
def test_fine_line_known_answer():
    f0, kfine = loopsettle.fine_line(WARM)
    assert f0 == pytest.approx(3.21264e9, rel=1e-9)
    assert kfine == pytest.approx(-0.632e6, rel=1e-6)


def test_fine_line_is_a_least_squares_line():
    points = {0: 3.2126e9, 32: 3.1926e9, 64: 3.1716e9}
    _, kfine = loopsettle.fine_line(points)
    assert kfine == pytest.approx((3.1716e9 - 3.2126e9) / 64, rel=1e-6)


def test_fine_count_that_raises_the_frequency_is_refused():
    with pytest.raises(BenchError, match="must lower"):
        loopsettle.fine_line({0: 3.172e9, 64: 3.213e9})


@pytest.mark.parametrize("points, message", [
    ({0: 3.2e9}, "two fine counts"),
    ({}, "two fine counts"),
    ([3.2e9, 3.17e9], "two fine counts"),
    ({0: 3.21e9, 64: math.nan}, "not a finite"),
    ({0: 3.21e9, 64: "3.17e9"}, "not a finite"),
    ({0: 3.21, 64: 3.17}, "give Hz"),
    ({0: 3.21e9, 65: 3.17e9}, "from 0 to 64"),
    ({0: 3.21e9, 40.5: 3.17e9}, "from 0 to 64"),
    ({0: 3.21e9, 64: 2.5e9}, "beyond"),
])
def test_garbled_fine_points_fail(points, message):
    with pytest.raises(BenchError, match=message):
        loopsettle.fine_line(points)


def test_warm_integral_known_answer():
    assert loopsettle.warm_integral(make_fit()) == pytest.approx(20.0, abs=1e-6)
    assert loopsettle.warm_integral(make_fit(), target=3.2e9 + KFINE * 10) == pytest.approx(30.0, abs=1e-6)


def test_warm_integral_outside_the_fine_range_fails():
    with pytest.raises(BenchError, match="outside 0 to 64"):
        loopsettle.warm_integral(make_fit(), target=3.25e9)


# ---------------------------------------------------------------- model parameters
def test_parameters_of_a_fit():
    parameters = loopsettle.check_fit(make_fit())
    period = 2 / 3.2e9
    assert parameters["kfine"] == pytest.approx(KFINE, rel=1e-6)
    assert parameters["delay"] == pytest.approx(450e-12)
    assert parameters["lag7"] == pytest.approx(200e-12 / period)
    assert parameters["lagstate"] == pytest.approx(260e-12 / period)
    assert parameters["lagstate"] < parameters["maskat"] < 1 + parameters["lagstate"]


def test_sharpness_gives_the_edge():
    # 10 to 90% of 0.5 (1 + tanh(a sin(pi x / 8))) with x at 1.6e9 a second
    gain = loopsettle.sharpness(40e-12)
    rate = gain * math.pi / 8 * 1.6e9
    assert 2 * math.atanh(0.8) / rate == pytest.approx(40e-12, rel=1e-9)
    assert loopsettle.sharpness(20e-12) == pytest.approx(2 * gain)


@pytest.mark.parametrize("changes, message", [
    ({"divider_delay_s": -10e-12}, "divider_delay_s"),
    ({"strobe_delay_s": None}, "strobe_delay_s"),
    ({"o7_edge_s": 0.0}, "o7_edge_s"),
    ({"state_edge_s": math.inf}, "state_edge_s"),
    ({"band": 32}, "band"),
    ({"band_step_hz": 19.2e6}, "higher band must lower"),
    ({"state_s": -300e-12}, "no state with every output low"),
])
def test_bad_fit_values_fail(changes, message):
    with pytest.raises(BenchError, match=message):
        loopsettle.check_fit(make_fit(**changes))


def test_fit_from_runs_needs_every_timing_figure():
    timing = dict(TIMING)
    del timing["state_s"]
    with pytest.raises(BenchError, match="state_s"):
        loopsettle.Fit.from_runs("typ", 15, WARM, timing)
    fit = loopsettle.Fit.from_runs("typ", 15, WARM, dict(TIMING, skew_s=50e-12))
    assert fit.transistor == {"skew_s": 50e-12}


# ---------------------------------------------------------------- divider timing
def ramp(time, centres, full, rising, vdd=1.2, width=5e-9):
    """Trapezoid wave whose edges cross VDD/2 at the given centres, low before the first."""
    wave = np.zeros_like(time) if rising else np.full_like(time, vdd)
    for centre in centres:
        step = np.clip((time - centre + full / 2) / full, 0, 1)
        back = np.clip((time - centre - width + full / 2) / full, 0, 1)
        shape = step - back
        wave = wave + (vdd * shape if rising else -vdd * shape)
    return wave


def divider_record(outb_rising=False):
    time = np.arange(0, 12e-9, 0.5e-12)
    period = 1 / 3.2e9
    clock = 0.35 * np.sin(2 * math.pi * 3.2e9 * time)
    strobes = np.arange(0, 12e-9, 2 * period) + 250e-12
    o7_at = 7.75e-9 + 80e-12
    waves = {
        "clock": clock,
        "stb0": sum(ramp(time, [edge], 30e-12 / 0.8, True, width=period) for edge in strobes),
        "o7": ramp(time, [o7_at], 100e-12 / 0.8, False),
        "s7": ramp(time, [o7_at + 60e-12], 80e-12 / 0.8, True),
        "out": ramp(time, [o7_at + 65e-12], 70e-12 / 0.8, True),
        "outb": ramp(time, [o7_at + 115e-12], 60e-12 / 0.8, outb_rising),
    }
    return time, waves


def test_divider_timing_known_answer():
    time, waves = divider_record()
    found = loopsettle.divider_timing(time, waves, 1.2, release=3e-9)
    expected = {"strobe_delay_s": 250e-12, "divider_delay_s": 80e-12, "o7_edge_s": 100e-12, "state_s": 60e-12,
                "state_edge_s": 80e-12, "out_delay_s": 145e-12, "out_edge_s": 70e-12, "skew_s": 50e-12}
    for key, value in expected.items():
        assert found[key] == pytest.approx(value, abs=0.5e-12), key


def test_divider_timing_refuses_an_outb_that_rises_with_out():
    time, waves = divider_record(outb_rising=True)
    with pytest.raises(BenchError, match="crossing"):
        loopsettle.divider_timing(time, waves, 1.2, release=3e-9)


def test_divider_timing_needs_every_waveform():
    time, waves = divider_record()
    del waves["s7"]
    with pytest.raises(BenchError, match="no s7"):
        loopsettle.divider_timing(time, waves, 1.2, release=3e-9)


def test_divider_timing_refuses_a_value_that_is_not_finite():
    time, waves = divider_record()
    waves["stb0"][100] = math.nan
    with pytest.raises(BenchError, match="not finite"):
        loopsettle.divider_timing(time, waves, 1.2, release=3e-9)


def test_divider_timing_needs_eight_strobe_edges():
    time, waves = divider_record()
    with pytest.raises(BenchError, match="fewer than 8"):
        loopsettle.divider_timing(time, waves, 1.2, release=5e-9)


# ---------------------------------------------------------------- start phase and deck
def test_first_step_moves_the_edge_the_right_way():
    period = 2 / 3.2e9
    assert loopsettle.next_start([(0.5, 40e-12)], 30e-12) == pytest.approx(0.5 + 10e-12 / period)
    assert loopsettle.next_start([(0.5, 20e-12)], 30e-12) == pytest.approx(0.5 - 10e-12 / period)


def test_start_phase_stays_within_one_strobe_period():
    assert loopsettle.next_start([(0.5, 400e-12)], 30e-12) == loopsettle.PHASE_END
    with pytest.raises(BenchError, match="outside one strobe period"):
        loopsettle.next_start([(0.5, 400e-12), (loopsettle.PHASE_END, 350e-12)], 30e-12)


# ---------------------------------------------------------------- alignment search
def first_errors(slope_ps, answer, jump_at=None, jump_ps=-17.0):
    """First error in s of a line through 30 ps at answer, falling slope_ps a unit of start phase.
    From jump_at on it is jump_ps lower, as when the release comes one time step early."""
    def measure(start, index):
        measure.starts.append(start)
        error = 30 + slope_ps * (answer - start)
        if jump_at is not None and start >= jump_at:
            error += jump_ps
        return error * 1e-12
    measure.starts = []
    return measure


def aligned(measure):
    start, points = loopsettle.align(measure, 30e-12)
    assert abs(points[-1][1] - 30e-12) <= loopsettle.ALIGN_WITHIN
    assert points[-1][0] == start and len(points) == len(measure.starts) <= loopsettle.ALIGN_RUNS
    return points


def test_align_lands_on_the_assumed_slope_in_two_runs():
    assert len(aligned(first_errors(625, 0.593))) == 2


@pytest.mark.parametrize("factor", [0.5, 0.7, 1.15, 1.3, 2.0])
@pytest.mark.parametrize("answer", [0.05, 0.41, 0.593, 0.95])
def test_align_lands_on_a_slope_unlike_the_assumed(factor, answer):
    aligned(first_errors(625 * factor, answer))


@pytest.mark.parametrize("jump_at, answer", [(0.55, 0.56896), (0.60, 0.59311)])
def test_align_steps_past_a_jump(jump_at, answer):
    points = aligned(first_errors(704, 0.59311, jump_at))
    assert points[-1][0] == pytest.approx(answer, abs=1e-4)


def test_align_keeps_inside_the_bracket():
    points = [(0.40, 100e-12), (0.52, 25e-12), (0.515, 33e-12)]
    assert loopsettle.next_start(points, 30e-12) == pytest.approx(0.515 + 0.005 * 3 / 8)


@pytest.mark.parametrize("measure", [first_errors(704, 0.59311, 0.59), first_errors(0, 0.5, 0.0, 20.0)],
                         ids=["jump across the target", "no slope"])
def test_align_that_cannot_land_fails(measure):
    with pytest.raises(BenchError):
        loopsettle.align(measure, 30e-12)
    assert len(measure.starts) <= loopsettle.ALIGN_RUNS


def test_align_never_leaves_one_strobe_period():
    measure = first_errors(625, 1.3)
    with pytest.raises(BenchError, match="outside one strobe period"):
        loopsettle.align(measure, 30e-12)
    assert all(0 <= start < 1 for start in measure.starts)


def test_run_options_default_to_the_loop_bench_run():
    assert loopsettle.run_options([]) == (pytest.approx(30e-12), 300)


def test_run_options_take_an_error_of_either_sign():
    assert loopsettle.run_options(["--first-error-ps", "312.5", "--cycles", "540"]) == (pytest.approx(312.5e-12), 540)
    assert loopsettle.run_options(["--cycles", "400", "--first-error-ps", "-437.5"]) == (pytest.approx(-437.5e-12), 400)


@pytest.mark.parametrize("arguments", [["--first-error-ps"], ["--first-error-ps", "a lot"], ["--cycles", "4.5"],
                                       ["--first-error-ps", "625"], ["--first-error-ps", "nan"], ["--cycles", "60"],
                                       ["--error", "30"]])
def test_run_options_refuse_what_cannot_be_run(arguments):
    with pytest.raises(BenchError):
        loopsettle.run_options(arguments)


def test_spice_times():
    assert loopsettle.seconds("150p") == pytest.approx(150e-12)
    assert loopsettle.seconds("2n") == pytest.approx(2e-9)
    with pytest.raises(BenchError, match="not a number"):
        loopsettle.seconds("fast")


def subckt_ports(text, name):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(f".subckt {name}"))
    words = lines[start].split()[2:]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    return [word for word in words if "=" not in word]


def instance_nodes(deck, name):
    lines = deck.splitlines()
    start = lines.index("Xosc")
    words = []
    for line in lines[start + 1:]:
        words += line[1:].split()
        if name in words:
            return words[:words.index(name)]
    raise AssertionError("instance does not end")


def test_decks_connect_every_model_port():
    ports = subckt_ports(loopsettle.MODEL.read_text(), "lesca_fitted_dco_divider")
    assert len(ports) == 64 + 5 + 1 + 2 + 8 + 2
    parameters = loopsettle.check_fit(make_fit())
    settle = loopsettle.settle_body(1.2, 15, 20.0, parameters, 0.5, 20, "record")
    balance = loopsettle.balance_body(1.2, 15, 20, parameters, 6e-9, "record")
    for deck in (settle, balance):
        nodes = instance_nodes(deck, "lesca_fitted_dco_divider")
        assert len(nodes) == len(ports)
        assert nodes[ports.index("OUT")] == "fb" and nodes[ports.index("OUTB")] == "fbb"
    nodes = instance_nodes(settle, "lesca_fitted_dco_divider")
    assert nodes[ports.index("F0")] == "code0" and nodes[ports.index("RSTN")] == "DIV_RST_N"
    assert re.search(r"code_delay d_buffer rise_delay=6e-10", settle)


# ---------------------------------------------------------------- settling run
@pytest.fixture
def typical(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("\n".join([
        "* typ",
        f".lib {os.environ.get('PDK_ROOT', '')}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
        f".lib {os.environ.get('PDK_ROOT', '')}/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ",
        f".lib {os.environ.get('PDK_ROOT', '')}/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ",
        ".temp 27",
        ".param vdd=1.2",
        ""]))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join((ROOT / "spice" / f"{cell}.spice").read_text()
                                 for cell in ("lesca_refbuf", "lesca_bbpd")))
    for name, value in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_DIR": tmp_path,
                        "SIGNOFF_CORNER": "typ", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27",
                        "PDK": spicebench.KIT}.items():
        monkeypatch.setenv(name, str(value))
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    return spicebench.Conditions()


# The loop bench makes this settling run at every corner, so CI leaves it to make test-long.
@pytest.mark.long
def test_settling_run_locks_at_typical(typical):
    fit = make_fit()
    balance = loopsettle.model_balance(typical, fit)
    result = loopsettle.settle(typical, fit, balance)

    # first edge late by the phase error, then pulled earlier
    errors = result["errors_ps"]
    first = int(np.argmax(~np.isnan(errors)))
    assert errors[first] == pytest.approx(30.0, abs=0.5)
    assert errors[first + 10] < 20.0

    # gear shift, lock and the judged window
    # gear 1 pulls in for 32 updates and hands over after one balanced window of 32
    assert 70 <= result["gear_shift_cycle"] <= 90
    assert result["lock_rise_cycle"] is not None and result["lock_rise_cycle"] <= errors.size - 60
    assert result["locked"] == 1
    assert abs(result["final_error_ps"]) < 5.0
    assert result["cpu_s"] < 120
