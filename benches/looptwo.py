# ============================================================================
# looptwo.py  loop bench as a settling run and a transistor run
# ============================================================================
"""The loop bench in two runs: the settling run with the fitted oscillator and dividers, and ten
reference cycles of the whole transistor loop started near lock."""

import math
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import loop, loopmeasure, loopsettle, spicebench        # noqa: E402

TRANSISTOR_CYCLES = 10
DCO_CYCLES_EACH   = 32
FINE_AVERAGE      = 3
TRANSISTOR_OPTIONS = ("klu xtrtol=7", "klu")
SLOPE_CYCLES      = 5
DEAD_ZONE_PS      = 5.0
STEP_SHARE        = 0.5


# ============================================================================
# transistor run
# ============================================================================
def transistor_checks(records, balance_s, frequency_hz):
    """Count and correction sign of the transistor run.

    The count is the DCO cycles between successive feedback edges, from their spacing and the
    DCO frequency at the warm code. The correction has the right sign when the fine code moves
    against the first time error by at least half the gear-1 proportional step (a late feedback
    edge takes units off). Fine codes are averaged over a few cycles at each end, because the
    modulator dithers. A first error inside the detector's dead zone shows no sign and fails.
    The error slope over the last cycles is returned too, since a frequency offset of the warm
    code shows there and not in the sign.
    """
    feedbacks = np.asarray(records["feedbacks"], dtype=float)
    errors = loopmeasure.time_errors(records["references"], feedbacks, balance_s, 1 / loop.F_REF)
    cycles = [cycle for cycle, error in enumerate(errors) if not math.isnan(error)]
    if len(cycles) < TRANSISTOR_CYCLES or feedbacks.size < TRANSISTOR_CYCLES + 1:
        raise spicebench.BenchError(f"the transistor run shows {len(cycles)} cycles, fewer than {TRANSISTOR_CYCLES}")
    if not frequency_hz > 0:
        raise spicebench.BenchError("the DCO frequency of the transistor run is not positive")
    counts = np.rint(np.diff(feedbacks[-(TRANSISTOR_CYCLES + 1):]) * frequency_hz)
    first, last = errors[cycles[0]], errors[cycles[-1]]
    fine = [records["fine"][cycle] for cycle in cycles]
    fine_change = float(np.mean(fine[-FINE_AVERAGE:]) - np.mean(fine[:FINE_AVERAGE]))
    tail = [errors[cycle] for cycle in cycles[-SLOPE_CYCLES:]]
    return {
        "count_ok": int(bool(np.all(counts == DCO_CYCLES_EACH))),
        "count_min": int(counts.min()),
        "count_max": int(counts.max()),
        "sign_ok": int(abs(first) > DEAD_ZONE_PS and fine_change * math.copysign(1, first) <= -STEP_SHARE),
        "first_error_ps": float(first),
        "last_error_ps": float(last),
        "fine_change": fine_change,
        "error_slope_ps": float(np.mean(np.diff(tail))),
    }


def transistor_run(conditions, band, integral):
    """The whole transistor loop from a warm start until ten cycles after its first feedback edge.

    The reference is not aligned by a probe, because each probe costs as much as the warm start
    itself; the first error is whatever the divider's release gives, within one STB0 period.
    A run that stops on too small a time step is run again at the default truncation tolerance,
    which needs about twice the CPU.
    """
    start = loop.operating_point(conditions, band, integral)
    halt = loop.START_DELAY + loop.PROBE_TIME + TRANSISTOR_CYCLES / loop.F_REF
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    for options in TRANSISTOR_OPTIONS:
        body = loop.loop_body(conditions.vdd, band, integral, loop.START_DELAY, loop.CYCLES, "transistor_run",
                              options=options, halt=halt, start=start)
        deck = conditions.deck("lesca_pll closed loop, ten cycles", body, loop.DCO_LEAVES + ["lesca_pll"])
        try:
            spicebench.run(conditions, "transistor_run", deck, minutes=120)
            break
        except spicebench.BenchError as error:
            log = (conditions.folder / "transistor_run.log").read_text(errors="replace")
            if "Timestep too small" not in log or options == TRANSISTOR_OPTIONS[-1]:
                raise
            print(f"transistor run with '{options}' stopped on a small time step; running it again",
                  file=sys.stderr)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return loop.cycle_records(conditions, "transistor_run"), cpu


# ============================================================================
# bench
# ============================================================================
def bench():
    conditions = spicebench.Conditions()
    if not loop.COSIM.is_file():
        raise spicebench.BenchError(f"{loop.COSIM} is missing; build it with 'make cosim'")
    clock = resource.getrusage(resource.RUSAGE_CHILDREN)

    # warm band, fine ends and detector balance, on transistors
    band, integral = loop.find_band(conditions)
    points = {units: loop.dco_frequency(conditions, band, units) for units in loopsettle.FIT_CODES}
    balance = loop.balance_point(conditions)
    fit = loopsettle.Fit.from_runs(conditions.corner, band, points, loopsettle.measure_divider(conditions))
    frequency = points[0] + (points[64] - points[0]) * integral / 64
    print(f"band {band}, integral {integral:.3f}, balance {balance * 1e12:.3f} ps", file=sys.stderr)

    # settling run
    settled = loopsettle.settle(conditions, fit, balance, integral=integral)
    loopsettle.write_cycles(conditions.folder / "settle_cycles.csv", settled)

    # transistor run
    records, transistor_cpu = transistor_run(conditions, band, integral)
    checks = transistor_checks(records, balance, frequency)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = used.ru_utime + used.ru_stime - clock.ru_utime - clock.ru_stime
    spicebench.figure("locked", int(settled["locked"] and checks["count_ok"] and checks["sign_ok"]))
    loopsettle.print_figures(settled)
    spicebench.figure("transistor_count_ok", checks["count_ok"])
    spicebench.figure("transistor_count_min", checks["count_min"])
    spicebench.figure("transistor_count_max", checks["count_max"])
    spicebench.figure("transistor_sign_ok", checks["sign_ok"])
    spicebench.figure("transistor_first_error_ps", checks["first_error_ps"])
    spicebench.figure("transistor_last_error_ps", checks["last_error_ps"])
    spicebench.figure("transistor_fine_change", checks["fine_change"])
    spicebench.figure("transistor_error_slope_ps", checks["error_slope_ps"])
    spicebench.figure("transistor_cpu_s", transistor_cpu)
    spicebench.figure("band", band)
    spicebench.figure("integral", integral)
    spicebench.figure("balance_ps", balance * 1e12)
    spicebench.figure("cpu_s", cpu)


if __name__ == "__main__":
    spicebench.main(bench)
