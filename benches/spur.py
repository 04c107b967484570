# ============================================================================
# spur.py  reference spur from the within-cycle disturbance
# ============================================================================
"""Reference spur of the DCO from the frequency waveform that repeats every reference cycle."""

import math
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import dcomeasure, loop, spicebench, waveform  # noqa: E402
from benches.spicebench import BenchError                   # noqa: E402

MIN_POINTS = 8
MAX_GAP    = 0.1

# ---------------------------------------------------------------- disturbance run
F_REF           = 100e6
STEP            = 6.25e-12
RELEASE         = 1e-9
FIRST_EDGE      = 3e-9
PERIODS         = 3
TOGGLE_EDGE     = 1
# the logic cell that drives a fine unit, as a 50 ps edge behind 100 ohm
FINE_EDGE       = 50e-12
FINE_OHM        = 100
GRID            = 256
TREND_DEGREE    = 2
TREND_HARMONICS = 16
SETTLED_FROM    = 0.6


# ============================================================================
# spur figure
# ============================================================================
def fundamental(time_s, deviation_hz, f_ref):
    """Complex Fourier coefficient at f_ref of one period of a piecewise-linear waveform.

    The waveform is closed across the period's end by a straight line back to its first
    value, so a record sampled from t0 to just short of t0 + 1/f_ref is one whole period.
    """
    if not (isinstance(f_ref, (int, float)) and math.isfinite(f_ref) and f_ref > 0):
        raise BenchError(f"reference frequency {f_ref!r} is not positive")
    try:
        time = np.asarray(time_s, dtype=float)
        value = np.asarray(deviation_hz, dtype=float)
    except (TypeError, ValueError):
        raise BenchError("waveform is not numeric") from None
    if time.ndim != 1 or time.shape != value.shape:
        raise BenchError("time and deviation must be one-dimensional arrays of equal length")
    if time.size < MIN_POINTS:
        raise BenchError(f"waveform holds {time.size} points, {MIN_POINTS} needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise BenchError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise BenchError("waveform time does not increase")

    period = 1.0 / f_ref
    span = time[-1] - time[0]
    if span > period * (1 + 1e-6):
        raise BenchError(f"waveform spans {span * 1e9:.3f} ns, more than one reference period")
    if span < period * (1 - MAX_GAP):
        raise BenchError(f"waveform spans {span * 1e9:.3f} ns of a {period * 1e9:.3f} ns reference period")
    if span < period * (1 - 1e-9):
        time = np.append(time, time[0] + period)
        value = np.append(value, value[0])

    # exact integral of each linear piece against exp(-j w t)
    omega = 2 * math.pi * f_ref
    start, stop = time[:-1] - time[0], time[1:] - time[0]
    width = stop - start
    slope = np.diff(value) / width
    at_start, at_stop = np.exp(-1j * omega * start), np.exp(-1j * omega * stop)
    flat = (at_start - at_stop) / (1j * omega)
    ramp = -width * at_stop / (1j * omega) + (at_start - at_stop) / (1j * omega) ** 2
    return complex(2.0 / period * np.sum(value[:-1] * flat + slope * ramp))


def spur_dbc(time_s, frequency_deviation_hz, f_ref):
    """Spur at f_ref in dBc, 20 log10(|df1| / (2 f_ref)), df1 being the waveform's component at f_ref."""
    component = abs(fundamental(time_s, frequency_deviation_hz, f_ref))
    if component <= 1e-9 * np.max(np.abs(np.asarray(frequency_deviation_hz, dtype=float))):
        raise BenchError("waveform has no component at the reference frequency")
    return 20 * math.log10(component / (2 * f_ref))


# ============================================================================
# disturbance
# ============================================================================
def disturbance_body(vdd, band, units, start, record):
    """lesca_pll at fixed codes with its divider running and the reference clocking the detector.

    One more fine unit is switched on at a reference edge, through its own driver, from a
    logic-like edge behind FINE_OHM.
    """
    period = 1 / F_REF
    stop = FIRST_EDGE + PERIODS * period
    toggle_at = FIRST_EDGE + TOGGLE_EDGE * period
    drive = {f"F{k}": vdd if k < units else 0.0 for k in range(64)}
    drive.update({f"B{k}": vdd if band >> k & 1 else 0.0 for k in range(5)})
    drive.update({"BIAS_EN": vdd, "DCO_EN": vdd})
    toggled = f"F{units}"
    lines = [f"V{name} {name} 0 {value:.4g}" for name, value in drive.items() if name != toggled]
    ports = [name if name not in ("VDD", "VSS") else name.lower() + "a" for name in loop.PLL_PORTS]
    return "\n".join([
        f"Vdd    vdd_src 0 {vdd:.4g}",
        "Rdd    vdd_src vdda 1",
        "Rss    vssa    0    1",
        *lines,
        f"Vtoggle toggle_src 0 pwl(0 0 {toggle_at:.6e} 0 {toggle_at + FINE_EDGE:.6e} {vdd:.4g})",
        f"Rtoggle toggle_src {toggled} {FINE_OHM}",
        f"Vrst   rst_src 0 pwl(0 0 {RELEASE:.6e} 0 {RELEASE + 100e-12:.6e} {vdd:.4g})",
        "Rrst   rst_src DIV_RST_N 50",
        f"Vref   ref_src 0 pulse(0 {vdd:.4g} {FIRST_EDGE - 50e-12:.6e} 100p 100p {period / 2 - 100e-12:.6e} "
        f"{period:.6e})",
        "Rref   ref_src REFIN 50",
        "Xpll",
        loop.wrap(ports),
        "+ lesca_pll",
        *[f".ic v({node})={value:.6g}" for node, value in sorted(start.items())
          if node not in ("xpll.dcop", "xpll.dcon")],
        f".ic v(xpll.dcop)={vdd + 0.04:.4g} v(xpll.dcon)={vdd - 0.04:.4g}",
        ".options method=trap klu",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "save v(xpll.dcop) v(xpll.dcon)",
        f"tran {STEP:.6e} {stop:.6e} 0 {STEP:.6e}",
        f"wrdata {record}.txt v(xpll.dcop)-v(xpll.dcon)",
        ".endc",
    ])


def instantaneous_frequency(time, differential):
    """Frequency at the midpoints between successive zero crossings of either sense."""
    try:
        rising = dcomeasure.rising_crossings(time, differential)
        falling = dcomeasure.rising_crossings(time, -np.asarray(differential, dtype=float))
    except dcomeasure.MeasureError as error:
        raise BenchError(str(error)) from None
    crossings = np.sort(np.concatenate([rising, falling]))
    if crossings.size < 8:
        raise BenchError(f"{crossings.size} zero crossings, too few for a frequency")
    return 0.5 * (crossings[1:] + crossings[:-1]), 0.5 / np.diff(crossings)


def fold(time, frequency, edges, period, grid=GRID):
    """Mean over the given reference periods of the frequency, on a grid of one period from each edge."""
    phase = np.arange(grid) * period / grid
    rows = []
    for edge in edges:
        inside = (time >= edge - period / grid) & (time <= edge + period * (1 + 1 / grid))
        if np.count_nonzero(inside) < grid // 8:
            raise BenchError(f"too few frequency points in the period from {edge * 1e9:.2f} ns")
        rows.append(np.interp(edge + phase, time[inside], frequency[inside]))
    return phase, np.mean(rows, axis=0)


def split_disturbance(time, frequency, edges, toggle, period):
    """The repeating waveform, the toggle's own transient and the spread of the repeating periods.

    A slow trend, fitted over the whole record, is taken out first, because the swing is still
    settling and a ramp folded onto one period would read as a spur. The trend is fitted together
    with harmonics of the reference, so that it takes none of the repeating waveform. The settled step of the
    toggle is the loop's correction and is fitted with the trend.
    """
    scale = (time - time[0]) / (time[-1] - time[0])
    columns = [scale ** power for power in range(TREND_DEGREE + 1)] + [(time >= toggle).astype(float)]
    trend = len(columns)
    angle = 2 * math.pi * (time - edges[0]) / period
    for order in range(1, TREND_HARMONICS + 1):
        columns += [np.cos(order * angle), np.sin(order * angle)]
    matrix = np.column_stack(columns)
    solution, *_ = np.linalg.lstsq(matrix, frequency, rcond=None)
    residual = frequency - matrix[:, :trend] @ solution[:trend]
    repeating_edges = [edge for edge in edges if edge != toggle]
    phase, repeating = fold(time, residual, repeating_edges, period)
    _, toggled = fold(time, residual, [toggle], period)
    transient = toggled - repeating
    settled = phase >= SETTLED_FROM * period
    transient = transient - np.mean(transient[settled])

    # half the difference of the first and last repeating periods shows the run's numerical floor
    _, first = fold(time, residual, repeating_edges[:1], period)
    _, last = fold(time, residual, repeating_edges[-1:], period)
    spread = 0.5 * (first - last)
    return phase, repeating - np.mean(repeating), transient, spread - np.mean(spread)


def worst_waveform(phase, repeating, transient):
    """Of the repeating waveform alone and with a fine unit switched on or off every cycle, the
    one with the largest component at the reference frequency.

    A unit switched off is taken as the mirror of one switched on.
    """
    candidates = (repeating, repeating + transient, repeating - transient)
    sizes = [abs(fundamental(phase, candidate, F_REF)) for candidate in candidates]
    return candidates[int(np.argmax(sizes))]


def disturbance(conditions, band, integral):
    """Within-cycle frequency deviation (s, Hz) of the disturbances that repeat every reference cycle."""
    units = int(round(integral))
    if not (0 <= band <= 31 and 0 <= units <= 63):
        raise BenchError(f"band {band} or integral {integral} leaves no fine unit to toggle")
    period = 1 / F_REF
    start = loop.operating_point(conditions, band, integral)
    name = "spur_pll"
    deck = conditions.deck(f"lesca_pll disturbance at band {band}, {units} fine units",
                           disturbance_body(conditions.vdd, band, units, start, name),
                           loop.DCO_LEAVES + ["lesca_pll"])
    spicebench.run(conditions, name, deck, minutes=20)
    try:
        time, differential = waveform.read_pairs(conditions.folder / f"{name}.txt", 1, dcomeasure.MeasureError)
    except dcomeasure.MeasureError as error:
        raise BenchError(f"run {name}: {error}") from None
    middle, frequency = instantaneous_frequency(time, differential)
    edges = [FIRST_EDGE + index * period for index in range(PERIODS)]
    keep = middle >= edges[0] - period / GRID
    phase, repeating, transient, spread = split_disturbance(middle[keep], frequency[keep], edges,
                                                            edges[TOGGLE_EDGE], period)
    floor = spur_dbc(phase, spread, F_REF)
    print(f"disturbance: repeating {spur_dbc(phase, repeating, F_REF):.2f} dBc, "
          f"fine update {spur_dbc(phase, transient, F_REF):.2f} dBc, floor {floor:.2f} dBc", file=sys.stderr)
    return phase, worst_waveform(phase, repeating, transient)


def bench():
    conditions = spicebench.Conditions()
    band = int(sys.argv[1]) if len(sys.argv) > 1 else 14
    integral = float(sys.argv[2]) if len(sys.argv) > 2 else 43.34
    time, deviation = disturbance(conditions, band, integral)
    spicebench.figure("spur_dbc", spur_dbc(time, deviation, F_REF))
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    spicebench.figure("cpu_s", children.ru_utime + children.ru_stime)


if __name__ == "__main__":
    spicebench.main(bench)
