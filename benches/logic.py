# ============================================================================
# logic.py  logic bench, the loop logic closed around the model
# ============================================================================
"""Runs the loop model over the case files of tests/cases/logic and judges each end state."""

import csv
import math
import os
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT        = Path(__file__).resolve().parent.parent
MODEL       = ROOT / "build" / "model" / "lesca_model"
CASES       = ROOT / "tests" / "cases" / "logic"
BRANCHES    = ROOT / "tests" / "cases" / "logic_branches"
BUILD_FILES = ("rtl", "model", "mk", "Makefile")
TESTBENCH   = ROOT / "tests" / "logic"
LOOP_CASES  = ("cold", "cold_early", "cold_late", "carry", "fast_table", "reach_band0",
               "fail_low", "fail_low_far", "fail_high", "fail_high_far",
               "warm", "warm_off1", "warm_off3",
               "preset5", "preset5_margin4", "drift", "drift_slow", "drift_preset5", "reset_phases",
               "hop_up", "hop_down", "hop_gear1", "hop_clamp",
               "clamps", "slip_lock", "slip_post_hop", "rail_high", "rail_low")
TARGET_HZ   = 3.2e9
BANDS       = 32
FINE_UNITS  = 64
END_ROWS    = 100      # cycles over which a lock must hold its error
END_ERROR_S = 5e-12
RAIL_STEP   = 2        # largest fine-code step and distance at a rail
TONE_ROWS   = 2048     # cycles whose error spectrum is judged
RUN_SECONDS = 120
END_STATES  = ("locked", "lost", "cal_fail")
TABLES      = ("typ", "slow", "fast", "typ_skew", "typ_reversed")
COLUMNS     = ("cycle", "time_s", "error_s", "output_s", "band", "fine", "integral", "gear",
               "locked", "lol", "cal_fail", "state")


class CaseError(Exception):
    """A case that cannot be read or run."""


@dataclass
class Case:
    name: str
    table: str = ""
    mode: str = ""
    cycles: int = 0
    seed: int = 0
    expect: str = ""
    start_phase: float = 0.0
    target: tuple = ()
    band: str = ""
    integral: str = ""
    first_error: float = 0.0
    drift_ppm_per_us: float = 0.0
    search_step_hz: float = 0.0
    slips: list = field(default_factory=list)
    extras: list = field(default_factory=list)
    writes: list = field(default_factory=list)
    lock_by: int = -1
    rise_by: int = -1
    warm_offset_hz: float = 0.0
    keep_lock: bool = False
    no_lock: bool = False
    fine_rail: int = -1
    lol_rises: int = 0
    lol_by: int = -1
    relock_by: int = -1
    tone_db: float = None
    listed_miss: bool = False


# ============================================================================
# case files
# ============================================================================
def number(text, where, kind=float):
    try:
        value = kind(text, 0) if kind is int else kind(text)
    except ValueError:
        raise CaseError(f"{where}: not a number: {text}") from None
    if kind is float and not math.isfinite(value):
        raise CaseError(f"{where}: not finite: {text}")
    return value


def read_case(path):
    """One case file: a key and its values a line, with '#' comments."""
    path = Path(path)
    case = Case(name=path.stem)
    seen = set()
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CaseError(f"{path.name}: {error}") from None
    for index, line in enumerate(lines, 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        key, values = words[0], words[1:]
        where = f"{path.name}:{index}"
        if key not in ("slip_at", "extra_at", "reg") and key in seen:
            raise CaseError(f"{where}: {key} given twice")
        seen.add(key)
        if key == "target":
            if len(values) == 3 and values[0] == "mid":
                band = values[1] if values[1] == "best" else number(values[1], where, int)
                case.target = ("mid", band, number(values[2], where))
            elif len(values) == 3 and values[0] == "code":
                case.target = ("code", number(values[1], where, int), number(values[2], where))
            elif len(values) == 2 and values[0] in ("top", "bottom"):
                case.target = (values[0], number(values[1], where))
            else:
                raise CaseError(f"{where}: target is 'mid BAND FRACTION', 'code BAND CODE', 'top HZ' or 'bottom HZ'")
            continue
        if key in ("keep_lock", "no_lock", "listed_miss"):
            if values:
                raise CaseError(f"{where}: {key} takes no value")
            setattr(case, key, True)
            continue
        if len(values) != 1:
            raise CaseError(f"{where}: {key} takes one value")
        value = values[0]
        if key in ("table", "mode", "expect", "band", "integral"):
            setattr(case, key, value)
        elif key in ("cycles", "seed", "lock_by", "rise_by", "fine_rail", "lol_rises", "lol_by",
                     "relock_by"):
            setattr(case, key, number(value, where, int))
        elif key in ("start_phase", "first_error", "drift_ppm_per_us", "warm_offset_hz", "tone_db",
                     "search_step_hz"):
            setattr(case, key, number(value, where))
        elif key == "slip_at":
            case.slips.append(number(value, where, int))
        elif key == "extra_at":
            case.extras.append(number(value, where, int))
        elif key == "reg":
            address, equals, data = value.partition("=")
            if not equals:
                raise CaseError(f"{where}: reg is ADDR=VALUE")
            case.writes.append((number(address, where, int), number(data, where, int)))
        else:
            raise CaseError(f"{where}: unknown key {key}")

    # ---------------------------------------------------------------- completeness
    for key in ("table", "mode", "cycles", "seed", "expect"):
        if key not in seen:
            raise CaseError(f"{path.name}: missing {key}")
    if case.mode not in ("cold", "warm"):
        raise CaseError(f"{path.name}: mode must be cold or warm")
    if case.expect not in END_STATES:
        raise CaseError(f"{path.name}: expect must be one of {', '.join(END_STATES)}")
    if case.cycles <= END_ROWS:
        raise CaseError(f"{path.name}: too few cycles to judge")
    if (case.mode == "warm") != bool(case.band and case.integral):
        raise CaseError(f"{path.name}: band and integral go with a warm start and only there")
    if "warm_offset_hz" in seen and case.mode != "warm":
        raise CaseError(f"{path.name}: warm_offset_hz goes with a warm start")
    if case.fine_rail not in (-1, 0, FINE_UNITS):
        raise CaseError(f"{path.name}: fine_rail must be 0 or {FINE_UNITS}")
    if case.tone_db is not None and case.cycles < TONE_ROWS:
        raise CaseError(f"{path.name}: tone_db needs at least {TONE_ROWS} cycles")
    return case


def read_table(path):
    """Band frequencies at fine 0 and fine 64 from a model parameter file."""
    table = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CaseError(str(error)) from None
    for line in lines:
        words = line.split("#", 1)[0].split()
        if words and words[0] == "dco_band":
            if len(words) != 4:
                raise CaseError(f"{path}: dco_band takes three values")
            table[number(words[1], path, int)] = (number(words[2], path), number(words[3], path))
    if sorted(table) != list(range(BANDS)):
        raise CaseError(f"{path}: bands missing")
    return table


# ============================================================================
# model arguments
# ============================================================================
def mid_scale(table, band):
    low, high = table[band]
    return 0.5 * (low + high)


def table_offset(case, table):
    """Shift of the whole table that puts 3.2 GHz where the case wants the target."""
    if not case.target:
        return 0.0
    kind = case.target[0]
    if kind == "mid":
        band, fraction = case.target[1], case.target[2]
        if band == "best":
            band = best_band(table, 0.0)
        if not 1 <= band < BANDS:
            raise CaseError(f"{case.name}: target band must be 1..31")
        wanted = mid_scale(table, band) + fraction * (mid_scale(table, band - 1) - mid_scale(table, band))
    elif kind == "code":
        band, code = case.target[1], case.target[2]
        if not 0 <= band < BANDS:
            raise CaseError(f"{case.name}: target band must be 0..31")
        low, high = table[band]
        wanted = low + (high - low) * code / FINE_UNITS
    elif kind == "top":
        wanted = table[0][0] + case.target[1]
    else:
        wanted = table[BANDS - 1][1] - case.target[1]
    return TARGET_HZ - wanted


def code_for(table, band, offset, above=0.0):
    """Fine code at which the band runs `above` Hz over 3.2 GHz."""
    low, high = table[band]
    return FINE_UNITS * (TARGET_HZ + above - offset - low) / (high - low)


def best_band(table, offset):
    """Band whose code for 3.2 GHz lies nearest mid-scale."""
    return min(range(BANDS), key=lambda band: abs(code_for(table, band, offset) - FINE_UNITS / 2))


def warm_codes(case, table, offset):
    best = best_band(table, offset)
    if case.band == "best":
        band = best
    elif case.band.startswith("best"):
        band = best + number(case.band[4:], case.name, int)
    else:
        band = number(case.band, case.name, int)
    if not 0 <= band < BANDS:
        raise CaseError(f"{case.name}: warm band {band} is outside 0..31")
    if case.integral == "best":
        integral = code_for(table, best, offset, case.warm_offset_hz)
    elif case.integral == "solve":
        integral = code_for(table, band, offset, case.warm_offset_hz)
    elif case.warm_offset_hz:
        raise CaseError(f"{case.name}: warm_offset_hz needs integral best or solve")
    else:
        integral = number(case.integral, case.name)
    if not 0 <= integral <= FINE_UNITS:
        raise CaseError(f"{case.name}: warm integral {integral:.2f} is outside 0..64")
    return band, integral


def model_arguments(case, output, model=None):
    parameters = CASES / f"dco_{case.table}.params"
    if case.table not in TABLES:
        raise CaseError(f"{case.name}: table must be one of {', '.join(TABLES)}")
    table = read_table(parameters)
    offset = table_offset(case, table)
    arguments = [str(model or MODEL), str(parameters), "--mode", case.mode, "--cycles", str(case.cycles),
                 "--seed", str(case.seed), "--noise", "none", "--start-phase", repr(case.start_phase),
                 "--target-offset-hz", repr(offset), "--drift-ppm-per-us", repr(case.drift_ppm_per_us)]
    if case.search_step_hz:
        arguments += ["--search-step-hz", repr(case.search_step_hz)]
    if case.mode == "warm":
        band, integral = warm_codes(case, table, offset)
        arguments += ["--band", str(band), "--integral", f"{integral:.4f}", "--first-error", repr(case.first_error)]
    for slip in case.slips:
        arguments += ["--slip-at", str(slip)]
    for extra in case.extras:
        arguments += ["--extra-at", str(extra)]
    if case.writes:
        arguments += ["--reg"] + [f"{address}={data}" for address, data in case.writes]
    return arguments + ["--out", str(output)]


# ============================================================================
# runs and verdicts
# ============================================================================
def read_rows(path):
    """The model's cycle table, with every cell checked."""
    rows = []
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if tuple(reader.fieldnames or ()) != COLUMNS:
                raise CaseError(f"{path}: unexpected header")
            for row in reader:
                values = {}
                for name in COLUMNS:
                    text = row[name]
                    if text is None:
                        raise CaseError(f"{path}: short row {reader.line_num}")
                    if name in ("error_s", "output_s") and text == "":
                        values[name] = None
                    elif name in ("time_s", "error_s", "output_s", "integral"):
                        values[name] = number(text, f"{path}:{reader.line_num}")
                    else:
                        values[name] = number(text, f"{path}:{reader.line_num}", int)
                rows.append(values)
    except OSError as error:
        raise CaseError(str(error)) from None
    if not rows:
        raise CaseError(f"{path}: no rows")
    return rows


def rise_after_edge(rows):
    """Cycles from the first feedback edge to the first locked cycle, or None for either missing."""
    edge = next((row["cycle"] for row in rows if row["error_s"] is not None), None)
    first = next((row["cycle"] for row in rows if row["locked"]), None)
    if edge is None or first is None:
        return None
    return first - edge


def error_tone_db(errors):
    """Largest tone of the error as a share of its power about the mean, in dB. The spectrum is
    one-sided over whole bins, so a tone on a bin of its own reads its power share exactly."""
    if len(errors) < 2 or any(error is None for error in errors):
        raise CaseError("error missing in the tone rows")
    values = np.asarray(errors, dtype=float)
    power = np.abs(np.fft.rfft(values - values.mean()))[1:] ** 2
    if len(values) % 2 == 0:
        power[-1] /= 2
    total = power.sum()
    if not total > 0:
        raise CaseError("error does not vary over the tone rows")
    return 10 * math.log10(power.max() / total)


def verdict(case, rows):
    """Reasons the case failed, empty when it passed."""
    reasons = []
    if len(rows) != case.cycles:
        return [f"{len(rows)} rows for {case.cycles} cycles"]
    last = rows[-1]

    # ---------------------------------------------------------------- end state
    if case.expect == "locked":
        if (last["locked"], last["lol"], last["cal_fail"]) != (1, 0, 0):
            reasons.append(f"ends with locked {last['locked']}, lol {last['lol']}, cal_fail {last['cal_fail']}")
        errors = [row["error_s"] for row in rows[-END_ROWS:]]
        if any(error is None for error in errors):
            reasons.append("no feedback edge at the end")
        elif max(abs(error) for error in errors) > END_ERROR_S:
            worst = max(abs(error) for error in errors)
            reasons.append(f"error reaches {worst * 1e12:.2f} ps over the last {END_ROWS} cycles")
    elif case.expect == "lost":
        if (last["locked"], last["lol"]) != (0, 1):
            reasons.append(f"ends with locked {last['locked']}, lol {last['lol']} (lost expected)")
    elif (last["cal_fail"], last["locked"]) != (1, 0):
        reasons.append(f"ends with cal_fail {last['cal_fail']}, locked {last['locked']} (cal_fail expected)")

    # ---------------------------------------------------------------- integral range
    high = max(row["integral"] for row in rows)
    if high > FINE_UNITS:
        reasons.append(f"integral reads {high:.3f} units, above {FINE_UNITS}")

    # ---------------------------------------------------------------- lock time and hold
    first = next((row["cycle"] for row in rows if row["locked"]), None)
    if case.lock_by >= 0 and (first is None or first > case.lock_by):
        reasons.append(f"first lock at cycle {first}, limit {case.lock_by}")
    if case.rise_by >= 0:
        edge = next((row["cycle"] for row in rows if row["error_s"] is not None), None)
        rise = rise_after_edge(rows)
        if edge is None:
            reasons.append("no feedback edge")
        elif rise is None or rise > case.rise_by:
            said = "never" if rise is None else f"{rise} cycles"
            reasons.append(f"lock rises {said} after the first feedback edge, limit {case.rise_by}")
    if case.keep_lock and first is not None:
        dropped = next((row["cycle"] for row in rows if row["cycle"] > first and (not row["locked"] or row["lol"])),
                       None)
        if dropped is not None:
            reasons.append(f"lock dropped at cycle {dropped}")
    if case.keep_lock and first is None:
        reasons.append("never locked")
    if case.no_lock and first is not None:
        reasons.append(f"locked rises at cycle {first}")

    # ---------------------------------------------------------------- losses seen
    rises = [after["cycle"] for before, after in zip(rows, rows[1:]) if after["lol"] and not before["lol"]]
    if len(rises) < case.lol_rises:
        reasons.append(f"lol rose {len(rises)} times, at least {case.lol_rises} expected")
    if case.lol_by >= 0 and (not rises or rises[0] > case.lol_by):
        reasons.append(f"first lol rise at cycle {rises[0] if rises else None}, limit {case.lol_by}")
    if case.relock_by >= 0:
        relock = next((row["cycle"] for row in rows if rises and row["cycle"] > rises[0] and row["locked"]), None)
        if relock is None or relock - rises[0] > case.relock_by:
            gap = "never" if relock is None else f"{relock - rises[0]} cycles"
            reasons.append(f"locked again {gap} after the first loss, limit {case.relock_by}")

    # ---------------------------------------------------------------- rail hold
    # The integral must reach the rail, and while it is within one unit of it the
    # fine code must stay within two units of the rail and never step more than two.
    # Rows before the first feedback edge are left out, since the integral is read
    # through the register port and is not yet known there.
    if case.fine_rail >= 0:
        known = [row for row in rows if row["error_s"] is not None]
        near = [row["error_s"] is not None and abs(row["integral"] - case.fine_rail) <= 1 for row in rows]
        if not any(row["integral"] == case.fine_rail for row in known):
            reasons.append(f"integral never reaches {case.fine_rail}")
        if any(flag and abs(row["fine"] - case.fine_rail) > RAIL_STEP for flag, row in zip(near, rows)):
            reasons.append(f"fine code more than {RAIL_STEP} units from the rail")
        steps = [abs(rows[k]["fine"] - rows[k - 1]["fine"]) for k in range(1, len(rows)) if near[k] and near[k - 1]]
        if steps and max(steps) > RAIL_STEP:
            reasons.append(f"fine code steps {max(steps)} units at the rail")

    # ---------------------------------------------------------------- error tone
    if case.tone_db is not None:
        try:
            tone = error_tone_db([row["error_s"] for row in rows[-TONE_ROWS:]])
        except CaseError as error:
            reasons.append(str(error))
        else:
            if tone > case.tone_db:
                reasons.append(f"largest error tone {tone:.1f} dB of the error power, limit {case.tone_db} dB")
    return reasons


def case_rows(case, folder, model=None):
    """Runs the model on one case and returns its cycle table; a failed or overlong run is a CaseError."""
    output = Path(folder) / f"{case.name}.csv"
    output.unlink(missing_ok=True)
    try:
        result = subprocess.run(model_arguments(case, output, model), capture_output=True, text=True,
                                timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise CaseError(f"model ran over {RUN_SECONDS} s") from None
    if result.returncode != 0:
        raise CaseError(f"model failed: {result.stderr.strip()}")
    return read_rows(output)


def run_case(path, folder, model=None):
    """Reads, runs and judges one case. Returns the case (None if unreadable) and its reasons."""
    try:
        case = read_case(path)
        return case, verdict(case, case_rows(case, folder, model))
    except CaseError as error:
        return None, [str(error)]


def bench(folder, cases=CASES):
    paths = sorted(Path(cases).glob("*.case"))
    if not paths:
        raise CaseError(f"no case files in {cases}")
    if not MODEL.is_file():
        raise CaseError(f"{MODEL} is missing, run make model")

    # A listed miss is a case kept after it failed. It still runs and prints, and its failure
    # is counted apart from the others so that it does not fail the bench row.
    failures, listed, calibration = 0, 0, []
    for path in paths:
        case, reasons = run_case(path, folder)
        if reasons and case is not None and case.listed_miss:
            listed += 1
            print(f"MISS {path.stem}: listed miss, {'; '.join(reasons)}", flush=True)
        elif reasons:
            failures += 1
            print(f"FAIL {path.stem}: {'; '.join(reasons)}", flush=True)
        elif case.listed_miss:
            print(f"pass {path.stem}: {case.expect} (listed miss that now passes)", flush=True)
        else:
            print(f"pass {path.stem}: {case.expect}", flush=True)
        if case is None or case.expect == "cal_fail":
            calibration.append(case is not None and not reasons and case.expect == "cal_fail")

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{len(paths)} cases, model CPU {children.ru_utime + children.ru_stime:.1f} s", file=sys.stderr)
    flagged = int(bool(calibration) and all(calibration))
    print(f"failures = {failures}")
    print(f"listed_misses = {listed}")
    print(f"cal_fail_flagged = {flagged}")
    return failures, flagged


# ============================================================================
# warm starts over fine-code positions
# ============================================================================
POSITION_TABLES = ("typ", "slow", "fast")
POSITIONS       = 16
POSITION_ERRORS = (20e-12, 30e-12, 40e-12)
POSITION_OFFSETS = (0.0, 0.1e6, -0.1e6)
POSITION_RISE   = 240


def position_cases(table_name, table):
    """Warm starts with the balance point at POSITIONS fractions of the unit below the best band's
    3.2 GHz code, at each first error and DCO offset of the warm codes."""
    band = best_band(table, 0.0)
    top = code_for(table, band, 0.0)
    cases = []
    for index in range(POSITIONS):
        code = top - index / POSITIONS
        for error in POSITION_ERRORS:
            for offset in POSITION_OFFSETS:
                cases.append(Case(name=f"{table_name}_{code:.4f}_{error * 1e12:.0f}ps_{offset / 1e6:+.1f}mhz",
                                  table=table_name, mode="warm", cycles=600, seed=347, expect="locked",
                                  target=("code", band, code), band="best", integral="solve",
                                  first_error=error, warm_offset_hz=offset))
    return cases


def positions(folder, model=MODEL):
    """Lock rise after the first feedback edge over every position case; prints the worst of each
    table and the count above POSITION_RISE. Returns that count over all tables."""
    if not Path(model).is_file():
        raise CaseError(f"{model} is missing, run make model")
    late = 0
    for table_name in POSITION_TABLES:
        table = read_table(CASES / f"dco_{table_name}.params")
        rises = []
        for case in position_cases(table_name, table):
            try:
                rise = rise_after_edge(case_rows(case, folder, model))
            except CaseError as error:
                raise CaseError(f"{case.name}: {error}") from None
            rises.append((math.inf if rise is None else rise, case.name))
        worst = max(rises)
        over = [name for rise, name in rises if rise > POSITION_RISE]
        late += len(over)
        print(f"{table_name}: worst rise {worst[0]} cycles ({worst[1]}), {len(over)} of {len(rises)} over "
              f"{POSITION_RISE}", flush=True)
    return late


# ============================================================================
# warm starts over the release's first error
# ============================================================================
RELEASE_TABLES    = ("typ", "slow", "fast")
RELEASE_POSITIONS = 4
RELEASE_PERIOD    = 625e-12
RELEASE_STEP      = 12.5e-12
RELEASE_OFFSETS   = (0.0, 0.5e6, -0.5e6, 1e6, -1e6)
RELEASE_CYCLES    = 3000


def release_cases(table_name, table):
    """Warm starts with first errors across one STB0 period, with the balance point at
    RELEASE_POSITIONS fractions of the unit below the best band's 3.2 GHz code and the DCO at each
    offset at the warm codes. Each must lock and keep its lock."""
    band = best_band(table, 0.0)
    top = code_for(table, band, 0.0)
    steps = round(RELEASE_PERIOD / RELEASE_STEP)
    cases = []
    for index in range(RELEASE_POSITIONS):
        code = top - index / RELEASE_POSITIONS
        for offset in RELEASE_OFFSETS:
            for step in range(-steps, steps + 1):
                error = step * RELEASE_STEP
                cases.append(Case(name=f"{table_name}_{code:.4f}_{error * 1e12:+.1f}ps_{offset / 1e6:+.1f}mhz",
                                  table=table_name, mode="warm", cycles=RELEASE_CYCLES, seed=347, expect="locked",
                                  target=("code", band, code), band="best", integral="solve", first_error=error,
                                  warm_offset_hz=offset, keep_lock=True))
    return cases


def releases(folder, model=MODEL):
    """Runs every release case and prints each failure, and each table's count of failures and
    worst lock rise after the first feedback edge. Returns the failures over all tables."""
    if not Path(model).is_file():
        raise CaseError(f"{model} is missing, run make model")
    failures = 0
    for table_name in RELEASE_TABLES:
        table = read_table(CASES / f"dco_{table_name}.params")
        failed, rises = 0, []
        for case in release_cases(table_name, table):
            try:
                rows = case_rows(case, folder, model)
            except CaseError as error:
                raise CaseError(f"{case.name}: {error}") from None
            reasons = verdict(case, rows)
            if reasons:
                failed += 1
                print(f"FAIL {case.name}: {'; '.join(reasons)}", flush=True)
            rise = rise_after_edge(rows)
            rises.append((math.inf if rise is None else rise, case.name))
        worst = max(rises)
        failures += failed
        print(f"{table_name}: {failed} of {len(rises)} failed, worst rise {worst[0]} cycles ({worst[1]})", flush=True)
    return failures


# ============================================================================
# branch check, outside sign-off
# ============================================================================
def failing_cases(folder, model, cases=CASES):
    """Names of the cases that fail on the given model binary. Listed misses are not run, because
    they fail on the design as well and so catch no branch."""
    failed = []
    for path in sorted(Path(cases).glob("*.case")):
        try:
            if read_case(path).listed_miss:
                continue
        except CaseError:
            pass
        case, reasons = run_case(path, folder, model)
        if reasons:
            failed.append(path.stem)
    return failed


def loop_failures(copy):
    """tb_loop cases that fail on the RTL of a copy, run in Icarus with the behavioural loop."""
    binary = copy / "tb_loop"
    sources = [str(TESTBENCH / "tb_loop.sv"), str(TESTBENCH / "loop_model.sv")]
    sources += sorted(str(path) for path in (copy / "rtl").glob("*.sv"))
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *sources], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise CaseError(f"{copy.name}: tb_loop does not compile: {compiled.stderr[-2000:]}")
    failed = []
    for name in LOOP_CASES:
        run = subprocess.run(["vvp", "-n", str(binary), f"+case={name}"], cwd=copy, capture_output=True,
                             text=True, timeout=600)
        counts = [line for line in run.stdout.splitlines() if line.startswith("failed checks = ")]
        if run.returncode != 0 or len(counts) != 1 or counts[0] != "failed checks = 0":
            failed.append(name)
    return failed


def branch_check(patch, folder, cases=CASES, loop=True):
    """Applies one deliberate test bug to a copy of the RTL, builds its model and returns the failing
    logic bench cases and tb_loop cases."""
    patch = Path(patch).resolve()
    copy = Path(folder) / patch.stem
    shutil.rmtree(copy, ignore_errors=True)
    copy.mkdir(parents=True)
    for name in BUILD_FILES:
        if (ROOT / name).is_dir():
            shutil.copytree(ROOT / name, copy / name)
        else:
            shutil.copy(ROOT / name, copy / name)

    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=copy,
                             capture_output=True, text=True)
    if applied.returncode != 0:
        raise CaseError(f"{patch.name} does not apply: {applied.stdout.strip()} {applied.stderr.strip()}")
    built = subprocess.run(["make", "-s", "model"], cwd=copy, capture_output=True, text=True)
    if built.returncode != 0:
        raise CaseError(f"{patch.name}: model build failed: {built.stdout[-2000:]}")

    runs = copy / "runs"
    runs.mkdir()
    failed = failing_cases(runs, copy / "build" / "model" / "lesca_model", cases)
    return failed, (loop_failures(copy) if loop else [])


def branches(folder, patches):
    """Every patch must fail at least one case. Returns the count of patches that none fails."""
    if not patches:
        raise CaseError(f"no patches in {BRANCHES}")
    missed = 0
    for patch in patches:
        failed, loop_failed = branch_check(patch, folder)
        if not failed and not loop_failed:
            missed += 1
        print(f"{Path(patch).stem}: logic bench {' '.join(failed) or 'none'}; "
              f"tb_loop {' '.join(loop_failed) or 'none'}", flush=True)
    return missed


def main():
    try:
        if sys.argv[1:2] == ["--branches"]:
            folder = Path(os.environ.get("LOGIC_BRANCH_DIR", ROOT / "build" / "logic_branches"))
            folder.mkdir(parents=True, exist_ok=True)
            patches = sys.argv[2:] or sorted(BRANCHES.glob("*.patch"))
            sys.exit(1 if branches(folder, patches) else 0)
        if sys.argv[1:2] == ["--releases"]:
            folder = Path(os.environ.get("LOGIC_RELEASE_DIR", ROOT / "build" / "logic_releases"))
            folder.mkdir(parents=True, exist_ok=True)
            sys.exit(1 if releases(folder) else 0)
        if sys.argv[1:2] == ["--positions"]:
            folder = Path(os.environ.get("LOGIC_POSITION_DIR", ROOT / "build" / "logic_positions"))
            folder.mkdir(parents=True, exist_ok=True)
            positions(folder)
            return
        folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")) / "logic_runs"
        folder.mkdir(parents=True, exist_ok=True)
        bench(folder)
    except CaseError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
