# ============================================================================
# div16.py  highest counting frequency of lesca_div16
# ============================================================================
"""Highest CK frequency at which lesca_div16 divides by exactly 16, against the fastest STB0 (schematic)."""

import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import dco, dcomeasure, spicebench, waveform  # noqa: E402

RATIO        = 16
PERIODS      = 6
RESET_CYCLES = 4
SPARE_CYCLES = 12
EDGE         = 30e-12
SOURCE_OHMS  = 50
LOW_HZ       = 1.0e9
HIGH_HZ      = 8.0e9
STEPS        = 6
MARGIN       = 1.1

# A 25th of the CK period moves the divider edges by under 0.5 ps against a 50th, while the
# CK period changes by 2.2 ps or more between the last passing and the first failing trial.
CYCLE_STEPS  = 25


# ---------------------------------------------------------------- divide check
def rising_edges(time, value, threshold):
    """Times at which value rises through threshold."""
    return dcomeasure.rising_crossings(time, np.asarray(value, dtype=float) - threshold)


def cycle_counts(clock_edges, output_edges):
    """Clock rising edges in each output period, from one output rising edge to the next."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    return [int(np.count_nonzero((clock_edges >= first) & (clock_edges < second)))
            for first, second in zip(output_edges, output_edges[1:])]


def divides(clock_edges, output_edges, ratio=RATIO, periods=PERIODS):
    """True when the last periods output periods each hold exactly ratio clock edges."""
    counts = cycle_counts(clock_edges, output_edges)
    return len(counts) >= periods and all(count == ratio for count in counts[-periods:])


# ---------------------------------------------------------------- deck
def deck_body(frequency, vdd):
    period = 1 / frequency
    release = (RESET_CYCLES + 0.3) * period
    stop = (RESET_CYCLES + 8 + RATIO * (PERIODS + 1) + SPARE_CYCLES) * period
    high = period / 2 - EDGE
    return f"""
* ---------------------------------------------------------------- supply
vsup  sup   0     {vdd}
rsup  sup   vdd   1

* ---------------------------------------------------------------- strobe and reset
* STB0 as lesca_cml2cmos drives it, rail to rail with 30 ps edges from 50 ohm.
vck   cksrc 0     pulse(0 {vdd} {period / 4!r} {EDGE!r} {EDGE!r} {high!r} {period!r})
rck   cksrc stb0  {SOURCE_OHMS}
vrst  rstsrc 0    pwl(0 0 {release!r} 0 {release + 50e-12!r} {vdd})
rrst  rstsrc rstn 50
vref  ref   0     0

* ---------------------------------------------------------------- divider
xdiv  stb0 rstn fb fbb s0 s1 s2 s3 s4 s5 s6 s7 vdd 0 lesca_div16

* ---------------------------------------------------------------- loads as in lesca_pll
xcstb stb0  0     cap_cmim w=8.16u l=8.16u
cwstb stb0  0     10f
xpd   ref fb fbb pd pdb vdd 0 lesca_bbpd
cwfb  fb    0     5f
cwfbb fbb   0     5f
{chr(10).join(f"cs{bit}   s{bit}    0     2f" for bit in range(8))}

.control
set num_threads=1
tran {period / CYCLE_STEPS!r} {stop!r} 0 {period / CYCLE_STEPS!r}
wrdata div16.txt v(stb0) v(fb)
.endc
"""


# ---------------------------------------------------------------- bench
def counts_at(conditions, frequency):
    deck = conditions.deck(f"lesca_div16 at {frequency / 1e9:.4f} GHz", deck_body(frequency, conditions.vdd))
    spicebench.run(conditions, "div16", deck, 5)
    try:
        time, clock, output = waveform.read_pairs(conditions.folder / "div16.txt", 2, dcomeasure.MeasureError)
        threshold = conditions.vdd / 2
        return divides(rising_edges(time, clock, threshold), rising_edges(time, output, threshold))
    except dcomeasure.MeasureError as error:
        raise spicebench.BenchError(f"divider run at {frequency / 1e9:.4f} GHz: {error}") from None


def highest_frequency(passes, low=LOW_HZ, high=HIGH_HZ, steps=STEPS):
    """Highest passing frequency by bisection between low and high, in steps runs after the two ends."""
    if not passes(low):
        raise spicebench.BenchError(f"the divider does not count at {low / 1e9:g} GHz")
    if passes(high):
        return high
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if passes(middle):
            low = middle
        else:
            high = middle
    return low


def bench():
    conditions = spicebench.Conditions()
    settled = dco.settle(conditions, 0, 0, short=True)
    strobe = settled["frequency"] / 2
    fmax = highest_frequency(lambda frequency: counts_at(conditions, frequency))
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"STB0 from band 0, fine 0, settled: {strobe / 1e9:.4f} GHz; divider runs from a pulse source",
          file=sys.stderr)
    spicebench.figure("fmax_ghz", fmax / 1e9)
    spicebench.figure("stb0_max_ghz", strobe / 1e9)
    spicebench.figure("speed_ratio", fmax / (MARGIN * strobe))
    spicebench.figure("cpu_s", children.ru_utime + children.ru_stime)


if __name__ == "__main__":
    spicebench.main(bench)
