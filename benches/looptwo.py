# ============================================================================
# looptwo.py  loop bench as a settling run and a transistor run
# ============================================================================
"""The loop bench in two runs: the settling run with the fitted oscillator and dividers, and ten
reference cycles of the whole transistor loop from a warm start with a placed reference."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import loop, loopmeasure, loopsettle, spicebench        # noqa: E402

TRANSISTOR_CYCLES  = 10
FIRST_ERROR        = 20e-12
FIRST_WITHIN       = 5e-12
TRANSISTOR_OPTIONS = ("klu xtrtol=7", "klu")
MEASURED_KEYS      = ("warm_band", "warm_integral", "balance_s", "fine_gain_hz_per_unit")


# ============================================================================
# block figures
# ============================================================================
def measure(conditions):
    """Warm band and integral, detector balance and fine gain from the bench's own transistor runs."""
    band, integral = loop.find_band(conditions)
    low = loop.dco_frequency(conditions, band, 0)
    high = loop.dco_frequency(conditions, band, 64)
    balance = loop.balance_point(conditions)
    return {"warm_band": band, "warm_integral": integral, "balance_s": balance,
            "pull_s": loop.feedback_pull(conditions, balance, FIRST_ERROR),
            "fine_gain_hz_per_unit": (high - low) / 64}


def checked(measured):
    """The block figures, or BenchError for one that is missing, not finite or out of range."""
    if not isinstance(measured, dict):
        raise spicebench.BenchError(f"block figures are a {type(measured).__name__}, not a dict")
    missing = [key for key in MEASURED_KEYS if key not in measured]
    if missing:
        raise spicebench.BenchError(f"block figures lack {', '.join(missing)}")
    values = {}
    for key in MEASURED_KEYS:
        value = measured[key]
        if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) \
                or not math.isfinite(value):
            raise spicebench.BenchError(f"block figure {key} is {value!r}, not a finite number")
        values[key] = value
    if values["warm_band"] != int(values["warm_band"]) or not 0 <= values["warm_band"] <= 31:
        raise spicebench.BenchError(f"warm band {values['warm_band']} is not a band from 0 to 31")
    if not 0 <= values["warm_integral"] <= 64:
        raise spicebench.BenchError(f"warm integral {values['warm_integral']} lies outside 0 to 64")
    if not values["fine_gain_hz_per_unit"] < 0:
        raise spicebench.BenchError(f"fine gain {values['fine_gain_hz_per_unit'] / 1e6:+.4f} MHz a unit: more "
                                    f"units must lower the frequency")
    values["warm_band"] = int(values["warm_band"])
    pull = measured.get("pull_s")
    if not pull_table_ok(pull):
        raise spicebench.BenchError(f"block figure pull_s is {pull!r}, not a table of the detector's pull over "
                                    f"increasing offsets")
    values["pull_s"] = {key: list(pull[key]) for key in ("offsets", "pulls")}
    return values


def pull_table_ok(pull):
    if not isinstance(pull, dict) or set(pull) != {"offsets", "pulls"}:
        return False
    offsets, pulls = pull["offsets"], pull["pulls"]
    if not isinstance(offsets, list) or not isinstance(pulls, list) or len(offsets) != len(pulls) or len(offsets) < 2:
        return False
    if not all(isinstance(value, float) and math.isfinite(value) for value in offsets + pulls):
        return False
    return all(low < high for low, high in zip(offsets, offsets[1:]))


def fine_points(measured):
    """DCO frequency at fine 0 and 64 on the line through 3.2 GHz at the warm integral."""
    gain, integral = measured["fine_gain_hz_per_unit"], measured["warm_integral"]
    return {0: loop.F_DCO - gain * integral, 64: loop.F_DCO + gain * (64 - integral)}


# ============================================================================
# transistor run
# ============================================================================
def transistor_run(conditions, measured):
    """Ten reference cycles of the whole transistor loop, judged from the cycle table it writes.

    A run that stops on too small a time step is run again at the default truncation
    tolerance, which needs about twice the CPU.
    """
    band, integral, balance = measured["warm_band"], measured["warm_integral"], measured["balance_s"]
    for options in TRANSISTOR_OPTIONS:
        try:
            records, cpu = loop.placed_run(conditions, "transistor_run", band, integral, balance,
                                           TRANSISTOR_CYCLES, FIRST_ERROR, options=options,
                                           pull=measured["pull_s"])
            break
        except spicebench.BenchError as error:
            log = conditions.folder / "transistor_run.log"
            if options == TRANSISTOR_OPTIONS[-1] or not log.is_file() or \
                    "Timestep too small" not in log.read_text(errors="replace"):
                raise
            print(f"transistor run with '{options}' stopped on a small time step ({error}); running it again",
                  file=sys.stderr)

    # the record is written and read back, so that the rule sees what the known-answer tests see
    edges = TRANSISTOR_CYCLES + 1
    if records["feedbacks"].size < edges:
        raise spicebench.BenchError(f"the transistor run shows {records['feedbacks'].size} placed feedback edges, "
                                    f"fewer than {edges}")
    path = conditions.folder / "transistor_cycles.csv"
    loopmeasure.write_record(path, records["references"][:edges], records["feedbacks"][:edges],
                             records["dco_cycles"][:TRANSISTOR_CYCLES], records["fine"][:TRANSISTOR_CYCLES])
    try:
        verdict = loopmeasure.judge_transistor(loopmeasure.read_record(path), balance,
                                               measured["fine_gain_hz_per_unit"], TRANSISTOR_CYCLES)
    except loopmeasure.MeasureError as error:
        raise spicebench.BenchError(f"transistor run: {error}") from None
    verdict["placed_ok"] = int(abs(verdict["first_error_ps"] * 1e-12 - FIRST_ERROR) <= FIRST_WITHIN)
    verdict["dco_before_hz"] = records["dco_before_hz"]
    verdict["unplaced_error_s"] = records["unplaced_error_s"]
    verdict["placed_edge"] = records["placed_edge"]
    verdict["edge_records"] = {key: list(records[f"edge_{key}"]) for key in ("errors_ps", "early", "fine", "band")}
    verdict["fine_before"] = records["fine_before"]
    verdict["before_window_s"] = records["before_window_s"]
    verdict["divider_lag_ps"] = list(records["divider_lag_ps"])
    verdict["cpu_s"] = cpu
    return verdict


# ============================================================================
# bench
# ============================================================================
def loop_bench(conditions, measured=None, divider=None):
    """Both runs at the corner of conditions.

    measured holds warm_band, warm_integral, balance_s (t_fb - t_ck) and fine_gain_hz_per_unit,
    and divider the figures of loopsettle.measure_divider; without them the bench measures them
    itself. Returns the figures, and the transistor run's band, integral, first error and signed
    errors in s, where errors_s[0] is the placed first error and errors_s[1:] the ten cycles that
    follow it. The transistor run's register writes, the index of its placed edge among its
    reference edges and its edge records (loop.placed_records) go with them for the model's replay.
    """
    clock = spicebench.children_cpu_s()
    measured = checked(measure(conditions) if measured is None else measured)
    band, integral, balance = measured["warm_band"], measured["warm_integral"], measured["balance_s"]
    print(f"band {band}, integral {integral:.3f}, balance {balance * 1e12:.3f} ps, fine gain "
          f"{measured['fine_gain_hz_per_unit'] / 1e6:.4f} MHz a unit", file=sys.stderr)

    # settling run
    fit = loopsettle.Fit.from_runs(conditions.corner, band, fine_points(measured),
                                   divider or loopsettle.measure_divider(conditions))
    settled = loopsettle.settle(conditions, fit, balance, integral=integral)
    loopsettle.write_cycles(conditions.folder / "settle_cycles.csv", settled)

    # transistor run
    verdict = transistor_run(conditions, measured)
    passed = verdict["passed"] and verdict["placed_ok"]

    figures = {"locked": int(bool(settled["locked"] and passed))}
    for key in ("locked", "gear_shift_cycle", "lock_rise_cycle", "final_error_ps", "worst_error_last60_ps", "cpu_s"):
        value = settled[key]
        figures[f"settle_{key}"] = -1 if value is None else value
    for key in ("passed", "placed_ok", "count_ok", "count_min", "count_max", "period_ok", "period_worst_ps",
                "gain_ok", "gain_ps_per_unit", "gain_expected_ps_per_unit", "mean_change_ps", "fall_ok", "fall_ps",
                "fall_predicted_ps", "first_error_ps", "last_error_ps", "cpu_s"):
        figures[f"transistor_{key}"] = verdict[key]
    figures["transistor_dco_offset_mhz"] = (verdict["dco_before_hz"] - loop.F_DCO) / 1e6
    figures["transistor_unplaced_error_ps"] = verdict["unplaced_error_s"] * 1e12
    figures.update(band=band, integral=integral, balance_ps=balance * 1e12,
                   fine_gain_mhz_per_unit=measured["fine_gain_hz_per_unit"] / 1e6)
    swing = loop.SWINGS.get(loop.swing_key(conditions))
    if swing:
        figures["settled_gate_offset_mv"] = swing["gate_offset"] * 1e3
    figures["cpu_s"] = spicebench.children_cpu_s() - clock
    return {
        "figures": figures,
        "transistor": {"band": band, "integral": integral, "first_error_s": verdict["first_error_ps"] * 1e-12,
                       "errors_s": [error * 1e-12 for error in verdict["errors_ps"]],
                       "dco_before_hz": verdict["dco_before_hz"],
                       "unplaced_error_s": verdict["unplaced_error_s"],
                       "writes": loop.warm_writes(band, integral),
                       "placed_edge": verdict["placed_edge"],
                       "edge_records": verdict["edge_records"],
                       "fine_before": verdict["fine_before"],
                       "before_window_s": verdict["before_window_s"],
                       "divider_lag_ps": verdict["divider_lag_ps"]},
    }


def bench():
    conditions = spicebench.Conditions()
    if not loop.COSIM.is_file():
        raise spicebench.BenchError(f"{loop.COSIM} is missing; build it with 'make cosim'")
    result = loop_bench(conditions)
    for name, value in result["figures"].items():
        spicebench.figure(name, value)


if __name__ == "__main__":
    spicebench.main(bench)
