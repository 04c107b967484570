# ============================================================================
# test_model.py  known answers of the C++ loop model
# ============================================================================
import csv
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "build" / "model" / "lesca_model"
CASES = ROOT / "tests" / "cases"
HEADER = "cycle,time_s,error_s,output_s,band,fine,integral,gear,locked,lol,cal_fail,state"
NOMINAL_PERIOD = 1 / 3.2e9
REFERENCE_PERIOD = 10e-9

# Manual band 16 and manual fine 32, so that the loop is open
OPEN_LOOP = ["--reg", "0=0x79", "1=0x2010"]


# ---------------------------------------------------------------- helpers
def run(tmp_path, parameters, *arguments, check=True):
    assert MODEL.is_file(), "build the model first (make model)"
    output = tmp_path / "run.csv"
    command = [str(MODEL), str(parameters), *arguments, "--out", str(output)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    if not check:
        return result
    assert result.returncode == 0, result.stderr
    with open(output, newline="") as handle:
        assert handle.readline().strip() == HEADER
    with open(output, newline="") as handle:
        return list(csv.DictReader(handle))


def column(rows, name):
    return np.array([float(row[name]) for row in rows if row[name] != ""])


def cold(*extra, cycles=400, seed=1, noise="none"):
    return ["--mode", "cold", "--cycles", str(cycles), "--seed", str(seed), "--noise", noise, *extra]


# ---------------------------------------------------------------- open loop
def test_exact_table_gives_constant_error(tmp_path):
    rows = run(tmp_path, CASES / "model_exact.params", *cold(*OPEN_LOOP))
    assert len(rows) == 400
    errors = column(rows, "error_s")
    assert errors.size > 250
    assert np.ptp(errors) < 1e-15


def test_fast_table_error_falls_by_its_offset(tmp_path):
    rows = run(tmp_path, CASES / "model_fast_1mhz.params", *cold(*OPEN_LOOP))
    steps = np.diff(column(rows, "error_s"))
    steps = steps[np.abs(steps) < 1e-9]
    assert steps.size > 250
    assert np.mean(steps) == pytest.approx(-1e6 / 3.2e9 * REFERENCE_PERIOD, rel=0.01)


def test_target_offset_moves_the_table(tmp_path):
    rows = run(tmp_path, CASES / "model_exact.params", *cold(*OPEN_LOOP, "--target-offset-hz", "-1e6"))
    steps = np.diff(column(rows, "error_s"))
    steps = steps[np.abs(steps) < 1e-9]
    assert np.mean(steps) == pytest.approx(3.125e-12, rel=0.01)


def test_search_step_applies_in_the_band_search_alone(tmp_path):
    rows = run(tmp_path, CASES / "model_exact.params", *cold(*OPEN_LOOP, "--search-step-hz", "1e6", cycles=1200))
    states = [int(row["state"]) for row in rows]
    errors = [float(row["error_s"]) if row["error_s"] else None for row in rows]

    def steps(state):
        return np.array([errors[k] - errors[k - 1] for k in range(4, len(rows))
                         if set(states[k - 4:k + 1]) == {state} and None not in errors[k - 1:k + 1]
                         and abs(errors[k] - errors[k - 1]) < 1e-9])

    searching, presetting = steps(3), steps(4)
    assert searching.size > 100 and presetting.size > 100
    assert np.mean(searching) == pytest.approx(-3.125e-12, rel=0.01)
    assert np.abs(np.mean(presetting)) < 1e-14


@pytest.mark.parametrize("slips, jump", [(1, 625e-12), (2, 1250e-12)])
def test_slip_delays_the_feedback_by_strobe_periods(tmp_path, slips, jump):
    arguments = []
    for _ in range(slips):
        arguments += ["--slip-at", "300"]
    rows = run(tmp_path, CASES / "model_exact.params", *cold(*OPEN_LOOP, *arguments))
    errors = {int(row["cycle"]): float(row["error_s"]) for row in rows if row["error_s"]}
    # The slip swallows the STB0 cycle after the reference edge, so the next feedback edge moves
    assert errors[300] - errors[299] == pytest.approx(0, abs=1e-15)
    assert errors[301] - errors[300] == pytest.approx(jump, abs=1e-15)
    assert errors[350] - errors[301] == pytest.approx(0, abs=1e-15)


@pytest.mark.parametrize("extras, jump", [(1, -625e-12), (2, -1250e-12)])
def test_extra_edge_advances_the_feedback_by_strobe_periods(tmp_path, extras, jump):
    arguments = []
    for _ in range(extras):
        arguments += ["--extra-at", "300"]
    rows = run(tmp_path, CASES / "model_exact.params", *cold(*OPEN_LOOP, *arguments))
    errors = {int(row["cycle"]): float(row["error_s"]) for row in rows if row["error_s"]}
    assert errors[300] - errors[299] == pytest.approx(0, abs=1e-15)
    assert errors[301] - errors[300] == pytest.approx(jump, abs=1e-15)
    assert errors[350] - errors[301] == pytest.approx(0, abs=1e-15)


@pytest.mark.parametrize("lag", [1, 10])
def test_white_fm_phase_variance_growth(tmp_path, lag):
    rows = run(tmp_path, CASES / "model_exact.params", *cold(*OPEN_LOOP, cycles=20000, seed=3, noise="dco_white"))
    output = column(rows, "output_s")
    steps = output[lag:] - output[:-lag]
    expected = 1e4 / 2 * lag * REFERENCE_PERIOD * NOMINAL_PERIOD ** 2
    assert np.var(steps) == pytest.approx(expected, rel=0.1)


def test_flicker_fm_level(tmp_path):
    from scipy.signal import welch
    rows = run(tmp_path, CASES / "model_exact.params", *cold(*OPEN_LOOP, cycles=200000, seed=9, noise="dco_flicker"))
    frequency = -np.diff(column(rows, "output_s")) / NOMINAL_PERIOD / REFERENCE_PERIOD
    offsets, density = welch(frequency, fs=1 / REFERENCE_PERIOD, nperseg=2 ** 14)
    band = (offsets > 3e5) & (offsets < 1e7)
    assert np.mean(density[band] * offsets[band]) == pytest.approx(1e9, rel=0.15)


def test_noise_sources_keep_their_own_sequences(tmp_path):
    alone = run(tmp_path, CASES / "model_exact.params", *cold(*OPEN_LOOP, cycles=2000, noise="dco_white"))
    both = run(tmp_path, CASES / "model_exact.params", *cold(*OPEN_LOOP, cycles=2000, noise="dco_white,reference"))
    assert np.array_equal(column(alone, "output_s"), column(both, "output_s"))
    assert not np.array_equal(column(alone, "error_s"), column(both, "error_s"))


def test_seed_sets_the_noise(tmp_path):
    first = column(run(tmp_path, CASES / "model_exact.params", *cold(*OPEN_LOOP, seed=5, noise="all")), "output_s")
    again = column(run(tmp_path, CASES / "model_exact.params", *cold(*OPEN_LOOP, seed=5, noise="all")), "output_s")
    other = column(run(tmp_path, CASES / "model_exact.params", *cold(*OPEN_LOOP, seed=6, noise="all")), "output_s")
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


# ---------------------------------------------------------------- closed loop
def test_cold_start_locks(tmp_path):
    rows = run(tmp_path, CASES / "model_nominal.params", *cold(cycles=3000))
    locked = column(rows, "locked")
    assert locked[-1] == 1
    assert np.all(np.abs(column(rows[-300:], "error_s")) < 5e-12)
    assert int(rows[-1]["cal_fail"]) == 0


@pytest.mark.parametrize("first_error", [20e-12, -30e-12, -2e-9])
def test_warm_start_places_first_error(tmp_path, first_error):
    rows = run(tmp_path, CASES / "model_nominal.params", "--mode", "warm", "--band", "15", "--integral", "45.77",
               "--first-error", str(first_error), "--cycles", "300", "--seed", "1", "--noise", "none")
    errors = column(rows, "error_s")
    assert errors[0] == pytest.approx(first_error, abs=0.05e-12)
    assert int(rows[-1]["band"]) == 15


@pytest.mark.parametrize("pre_error, first_error", [(112e-12, 20e-12), (-80e-12, 20e-12), (60e-12, -15e-12)])
def test_warm_start_places_an_unplaced_edge_before_the_first(tmp_path, pre_error, first_error):
    rows = run(tmp_path, CASES / "model_nominal.params", "--mode", "warm", "--band", "15", "--integral", "45.77",
               "--first-error", str(first_error), "--pre-error", str(pre_error), "--cycles", "60", "--seed", "1",
               "--noise", "none")
    errors = column(rows, "error_s")
    assert errors[0] == pytest.approx(pre_error, abs=0.05e-12)
    assert errors[1] == pytest.approx(first_error, abs=0.05e-12)


def wrapper_start(waits, *extra):
    """A warm start by the loop bench wrapper's own writes: waits, band 15, integral 45.77, control."""
    return ["--mode", "warm", "--band", "15", "--integral", "45.77", "--first-error", "20e-12", "--pre-error",
            "112e-12", "--cycles", "30", "--seed", "1", "--noise", "none",
            "--reg", f"9={waits}", "2=15", "3=23434", "0=0x004D", "--writes-only", *extra]


def edges_with_error(rows):
    return [int(row["cycle"]) for row in rows if row["error_s"]]


@pytest.mark.parametrize("waits, placed", [("0x0202", 13), ("0x0602", 17)])
def test_wrapper_writes_reach_the_placed_edge_on_the_wrappers_count(tmp_path, waits, placed):
    # writes on edges 3 to 6, warm start on 7, DCO on 9, gear 1 two or six edges later
    rows = run(tmp_path, CASES / "model_nominal.params", *wrapper_start(waits, "--settled-dco"))
    assert edges_with_error(rows)[:2] == [placed - 1, placed]
    errors = column(rows, "error_s")
    assert errors[0] == pytest.approx(112e-12, abs=0.05e-12)
    assert errors[1] == pytest.approx(20e-12, abs=0.05e-12)


def test_dco_start_up_delays_the_first_edge_unless_settled(tmp_path):
    # 50 ns of start-up outlasts a 20 ns wait, so the divider counts from the late start
    rows = run(tmp_path, CASES / "model_nominal.params", *wrapper_start("0x0202"))
    assert edges_with_error(rows)[:2] == [14, 15]


def test_pre_error_belongs_to_a_warm_start(tmp_path):
    result = run(tmp_path, CASES / "model_nominal.params", "--mode", "cold", "--pre-error", "1e-11", "--cycles", "10",
                 "--seed", "1", "--noise", "none", check=False)
    assert result.returncode != 0 and "--pre-error" in result.stderr


@pytest.mark.parametrize("first_error", [20e-12, -30e-12])
def test_warm_start_corrects_a_small_error(tmp_path, first_error):
    rows = run(tmp_path, CASES / "model_nominal.params", "--mode", "warm", "--band", "15", "--integral", "45.77",
               "--first-error", str(first_error), "--cycles", "300", "--seed", "1", "--noise", "none")
    errors = column(rows, "error_s")
    assert abs(errors[-1]) < abs(first_error) / 2
    assert int(rows[-1]["locked"]) == 1


def test_slow_modulation_is_followed(tmp_path):
    frequency, amplitude = 1e5, 20e-12
    rows = run(tmp_path, CASES / "model_nominal.params", "--mode", "modulate", "--band", "15", "--integral", "45.77",
               "--first-error", "0", "--pm-freq", str(frequency), "--pm-amp", str(amplitude),
               "--cycles", "6000", "--seed", "1", "--noise", "none")
    start = float(next(row["time_s"] for row in rows if row["error_s"]))
    settled = [row for row in rows if int(row["cycle"]) >= 1000]
    time = np.array([float(row["time_s"]) for row in settled]) - start
    basis = np.vstack([np.sin(2 * np.pi * frequency * time), np.cos(2 * np.pi * frequency * time),
                       np.ones_like(time)]).T
    sine, cosine, _ = np.linalg.lstsq(basis, column(settled, "output_s"), rcond=None)[0]
    assert sine == pytest.approx(amplitude, rel=0.1)
    assert abs(cosine) < 0.2 * amplitude


# ---------------------------------------------------------------- detector pull
# A pull of a quarter of the offset from the balance point at 2 ps, over 300 ps either side
LINEAR_PULL = "pull -298e-12 -75e-12\npull 302e-12 75e-12\n"


def test_pull_adds_to_the_error_of_an_open_loop(tmp_path):
    plain = column(run(tmp_path, CASES / "model_exact.params", *cold(*OPEN_LOOP)), "error_s")
    pulled_file = tmp_path / "pulled.params"
    pulled_file.write_text((CASES / "model_exact.params").read_text() + LINEAR_PULL)
    pulled = column(run(tmp_path, pulled_file, *cold(*OPEN_LOOP)), "error_s")
    assert abs(plain[-1]) > 10e-12
    assert pulled[-1] == pytest.approx(1.25 * plain[-1], rel=1e-6)


@pytest.mark.parametrize("pre_error, first_error", [(112e-12, 20e-12), (-80e-12, -15e-12)])
def test_placement_takes_the_pull_out(tmp_path, pre_error, first_error):
    pulled_file = tmp_path / "pulled.params"
    pulled_file.write_text((CASES / "model_nominal.params").read_text() + LINEAR_PULL)
    rows = run(tmp_path, pulled_file, "--mode", "warm", "--band", "15", "--integral", "45.77",
               "--first-error", str(first_error), "--pre-error", str(pre_error), "--cycles", "60", "--seed", "1",
               "--noise", "none")
    errors = column(rows, "error_s")
    assert errors[0] == pytest.approx(pre_error, abs=0.05e-12)
    assert errors[1] == pytest.approx(first_error, abs=0.05e-12)


@pytest.mark.parametrize("pull, message", [
    ("pull 1e-10 0\npull -1e-10 0\n", "must increase"),
    ("pull 10e-12 0\npull 50e-12 1e-12\n", "span the balance point"),
    ("pull -1e-10 0\n", "span the balance point"),
    ("pull -1e-10\n", "takes 2 values"),
    ("pull -1e-10 0\npull 1e-10 2e-9\n", "beyond"),
])
def test_a_bad_pull_table_fails(tmp_path, pull, message):
    broken = tmp_path / "broken.params"
    broken.write_text((CASES / "model_exact.params").read_text() + pull)
    result = run(tmp_path, broken, *cold(), check=False)
    assert result.returncode != 0
    assert message in result.stderr


# ---------------------------------------------------------------- bad input
def test_garbled_parameter_file_fails(tmp_path):
    result = run(tmp_path, CASES / "model_garbled.params", *cold(), check=False)
    assert result.returncode != 0
    assert "malformed number" in result.stderr


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("balance_s", "balanse_s"), "unknown key"),
    (lambda text: text.replace("decision_s        1.2e-10\n", ""), "missing key decision_s"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("dco_band          31")),
     "missing dco_band 31"),
    (lambda text: text.replace("fm                dco_white    1e4  0", "fm dco_white 1e4"), "takes 3 values"),
    (lambda text: text.replace("fm                dco_white", "fm                all"), "is reserved"),
    (lambda text: text.replace("tj                reference", "fm                reference"), "takes 3 values"),
    (lambda text: text.replace("dco_band          7  ", "dco_band          32 "), "is not 0..31"),
])
def test_incomplete_parameter_file_fails(tmp_path, edit, message):
    broken = tmp_path / "broken.params"
    broken.write_text(edit((CASES / "model_exact.params").read_text()))
    result = run(tmp_path, broken, *cold(), check=False)
    assert result.returncode != 0
    assert message in result.stderr


def test_missing_parameter_file_fails(tmp_path):
    result = run(tmp_path, tmp_path / "absent.params", *cold(), check=False)
    assert result.returncode != 0


@pytest.mark.parametrize("arguments", [
    ["--mode", "cold", "--cycles", "10", "--seed", "1"],
    ["--mode", "hot", "--cycles", "10", "--seed", "1", "--noise", "none"],
    ["--mode", "cold", "--cycles", "10", "--seed", "1", "--noise", "tail"],
    ["--mode", "warm", "--cycles", "10", "--seed", "1", "--noise", "none", "--band", "15"],
    ["--mode", "warm", "--cycles", "10", "--seed", "1", "--noise", "none", "--band", "15", "--integral", "40",
     "--first-error", "0", "--reg", "0=0x004D"],
    ["--mode", "cold", "--cycles", "10", "--seed", "1", "--noise", "none", "--reg", "16=1"],
    ["--mode", "warm", "--cycles", "10", "--seed", "1", "--noise", "none", "--band", "15", "--integral", "40",
     "--first-error", "0", "--reg", "9=0x0202", "0=0x0049", "--writes-only"],
])
def test_bad_command_line_fails(tmp_path, arguments):
    result = run(tmp_path, CASES / "model_exact.params", *arguments, check=False)
    assert result.returncode != 0


# ---------------------------------------------------------------- settled replay parameters
def test_a_settled_replay_runs_without_a_start_up_delay(tmp_path):
    settled = run(tmp_path, CASES / "model_settled.params", *wrapper_start("0x0202", "--settled-dco"))
    full = run(tmp_path, CASES / "model_nominal.params", *wrapper_start("0x0202", "--settled-dco"))
    assert list(column(settled, "error_s")[:20]) == list(column(full, "error_s")[:20])
    assert edges_with_error(settled)[:2] == [12, 13]


@pytest.mark.parametrize("arguments", [
    wrapper_start("0x0202"),
    ["--mode", "cold", "--cycles", "3000", "--seed", "1", "--noise", "none"],
    ["--mode", "warm", "--band", "15", "--integral", "45.77", "--first-error", "20e-12", "--cycles", "30",
     "--seed", "1", "--noise", "none"],
])
def test_a_dco_start_without_its_delay_fails(tmp_path, arguments):
    result = run(tmp_path, CASES / "model_settled.params", *arguments, check=False)
    assert result.returncode != 0 and "startup_dco_s" in result.stderr
