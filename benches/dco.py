# ============================================================================
# dco.py  DCO tuning range, band overlap and fine gain
# ============================================================================
"""Every band of lesca_dco at fine 0 and fine 64 from the settled swing, fed by lesca_bias and loaded by lesca_div2 (schematic)."""

import argparse
import csv
import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import dcomeasure, spicebench, waveform  # noqa: E402

BANDS       = 32
FINE_ENDS   = (0, 64)
STEP        = 6e-12
SETTLE_STOP = 40e-9
SETTLE_READ = 32e-9
SHORT_STOP  = 18e-9
SHORT_READ  = 12e-9
SETTLED_HZ  = 50e3
SETTLED_PP  = 0.003
RUN_STOP    = 2.0e-9
READ_DELAY  = 0.5e-9
KICK        = 0.040
TAIL_PROBE  = "@n.xdco.xtail.xmt.nsg13_lv_nmos[ids]"

# Slow nodes that each run takes from the last one: the tail node, whose mean rises with
# the swing and couples into the tail gate, the tail gate filter, the varactor low level
# and the off-gate level of the bank.
HELD = {"tail": "v(xdco.tail)", "gate": "v(xdco.xtail.ng)", "low": "v(xdco.vl)", "offgate": "v(xdco.xcore.gl)",
        "clock": "v(xdiv.clkp)"}

# lesca_div2 must start from an offset, or its balanced operating point holds. Both latches
# get one, because a free Q latch takes its operating point from the run before and can
# start against the I latch, which stops the next run with a time step too small.
DIVIDER_START = "v(ip)={vdd-0.2} v(in)={vdd-0.4} v(qp)={vdd-0.2} v(qn)={vdd-0.4}"

# The .ic offset drives the coil current of the settled swing through the two 1.49 ohm
# windings of the 1.5 nH coil: offset = 1.49 * 2 * swing / (2 pi f 1.5 nH).
KICK_PER_SWING_HZ = 1.49 * 2 / (2 * 3.141592653589793 * 1.5e-9)


def kick(swing, frequency):
    """.ic offset a side that starts the coil at the current of a settled single-ended swing."""
    return KICK_PER_SWING_HZ * swing / frequency


# ---------------------------------------------------------------- deck
# Trap runs with xmu 0.49 rather than 0.5. At the fast corner a run that starts from the
# .ic after a run at the other fine code rang at the bias enable node until the time step
# collapsed, and the slight damping stops it. It reads about 1.7 MHz higher at band 0.
# trtol is 14, so fine 0 runs take nearly the 6 ps step that fine 64 runs take. At the
# default 7 the varactors near depletion cut the fine 0 step to about 4.6 ps, and the fine
# range of bands 0 and 1 read 1.4 to 1.7 MHz wider than at 3 ps, against 0.3 to 0.5 MHz at
# 14. At 20 the first fine 64 run at the fast corner stopped with a time step too small.
OPTIONS = ".options method=trap klu xmu=0.49 trtol=14"


def circuit():
    fines = " ".join(["fine"] * 64)
    return [
        "vsup  sup   0     {vdd}",
        "rsup  sup   vdd   1",
        "rgnd  vss   0     1",
        "ven   en    0     {vdd}",
        "vfine fine  0     0",
        *(f"vb{bit}   b{bit}    0     0" for bit in range(5)),
        "",
        "xbias vdd vss en idco idiv lesca_bias",
        f"xdco  outp outn b0 b1 b2 b3 b4 {fines} idco en vdd vss lesca_dco",
        "xdiv  outp outn ip in qp qn idiv vdd vss lesca_div2",
        "",
    ]


def code_sources(band, fine):
    bits = [f"alter vb{bit} dc = {'$&supply' if band >> bit & 1 else '0'}" for bit in range(5)]
    return bits + [f"alter vfine dc = {'$&supply' if fine else '0'}"]


def settle_body(band, fine, name="settle", stop=SETTLE_STOP, read=SETTLE_READ):
    """One run of stop from a plain .ic kick, written from read on."""
    held = " ".join(HELD.values())
    lines = circuit() + [
        f".ic v(outp)={{vdd+{KICK}}} v(outn)={{vdd-{KICK}}} {DIVIDER_START}",
        OPTIONS,
        ".csparam supply = {vdd}",
        "",
        ".control",
        "set num_threads=1",
        f"save v(outp) v(outn) {held} {TAIL_PROBE}",
        *code_sources(band, fine),
        f"tran {STEP:g} {stop:g} {read:g} {STEP:g}",
        "let vdiff = v(outp) - v(outn)",
        f"let itail = {TAIL_PROBE}",
        f"wrdata {name}.txt vdiff v(outp) itail {held}",
        ".endc",
    ]
    return "\n".join(lines)


def run_order(bands):
    """Band and fine code of each run, ordered so that every run follows a run one step away."""
    order = []
    for index, band in enumerate(bands):
        order += [(band, fine) for fine in (FINE_ENDS if index % 2 == 0 else FINE_ENDS[::-1])]
    return order


def runs_body(runs, start):
    """Every run in one process, each started from the settled state of the run before it.

    start holds the settled swing, frequency and HELD node voltages of a run at the first code.
    """
    window = f"from={READ_DELAY:g} to={RUN_STOP:g}"
    held = " ".join(HELD.values())
    lines = circuit() + [
        f".param kick = {kick(start['swing'], start['frequency']):.6g}",
        *(f".param {name} = {start[name]:.6g}" for name in HELD),
        ".ic v(outp)={vdd+kick} v(outn)={vdd-kick} " + " ".join(f"{node}={{{name}}}" for name, node in HELD.items()
                                                                 if name != "clock"),
        "* The divider's clock coupling capacitors keep the kick across them, as the tank's do.",
        f".ic v(xdiv.clkp)={{clock+kick}} v(xdiv.clkn)={{clock-kick}} {DIVIDER_START}",
        OPTIONS,
        ".csparam supply = {vdd}",
        "",
        ".control",
        "set num_threads=1",
        f"set lowfine = {start['low']:.6g}",
        f"save v(outp) v(outn) {held} {TAIL_PROBE}",
    ]
    for band, fine in runs:
        name = f"b{band}_f{fine}"
        lines += [
            "reset",
            *code_sources(band, fine),
            f"tran {STEP:g} {RUN_STOP:g} 0 {STEP:g}",
            "let vdiff = v(outp) - v(outn)",
            f"let itail = {TAIL_PROBE}",
            f"wrdata {name}.txt vdiff v(outp) itail",
            *(f"meas tran {name}_end avg {node} {window}" for name, node in HELD.items()),
            f"meas tran swingpp pp vdiff {window}",
            f"meas tran firstrise when vdiff=0 rise=1 td={READ_DELAY:g}",
            f"meas tran lastrise when vdiff=0 rise=3 td={READ_DELAY:g}",
            f"let kicknext = {KICK_PER_SWING_HZ / 4:.6g} * swingpp * (lastrise - firstrise) / 2",
            "alterparam kick = $&kicknext",
            "alterparam tail = $&tail_end",
            "alterparam gate = $&gate_end",
            "alterparam offgate = $&offgate_end",
            "alterparam clock = $&clock_end",
        ]
        # A unit that is off leaves VL to its divider, so only fine 64 carries VL on.
        if fine:
            lines += ["set lowfine = $&low_end"]
        # Each run's plot kept about 25 MB, and the later runs slowed as the process grew.
        # The hand-over is in the parameters by now, so the plot is dropped.
        lines += ["alterparam low = $lowfine", "destroy all", f"echo done {name}"]
    lines += [".endc"]
    return "\n".join(lines)


# ---------------------------------------------------------------- measures
def window_frequency(time, value, start, stop):
    """Frequency in Hz from the whole cycles between rising crossings of value inside start to stop."""
    crossings = dcomeasure.rising_crossings(time, value, start)
    crossings = crossings[crossings <= stop]
    if crossings.size < 4:
        raise dcomeasure.MeasureError(f"{crossings.size} rising crossings from {start:g} to {stop:g} s, 4 needed")
    return (crossings.size - 1) / (crossings[-1] - crossings[0])


def window(time, values, start, stop):
    keep = (time >= start) & (time <= stop)
    return time[keep], [value[keep] for value in values]


def settle_figures(columns):
    """Frequency, swing, tail current and HELD node means of the columns of a settle run."""
    time, differential, positive, current, *held = columns
    found = {
        "frequency": window_frequency(time, differential, time[0], time[-1]),
        "swing": 0.5 * dcomeasure.peak_swing(time, differential),
        "current": dcomeasure.cycle_mean(time, current, differential),
    }
    for name, value in zip(HELD, held):
        found[name] = dcomeasure.cycle_mean(time, value, differential)
    return found


def read_settle(path):
    """Settle figures of a settle run, and those of each half of it under halves."""
    columns = waveform.read_pairs(path, 3 + len(HELD), dcomeasure.MeasureError)
    time = columns[0]
    middle = 0.5 * (time[0] + time[-1])
    found = settle_figures(columns)
    found["halves"] = tuple(settle_figures([column[part] for column in columns])
                            for part in (time <= middle, time >= middle))
    return found


def settled_within(halves, hz_within=SETTLED_HZ, swing_within=SETTLED_PP):
    """True when the frequency and the swing agree between the two halves of a settle run."""
    first, second = halves
    return abs(second["frequency"] - first["frequency"]) <= hz_within and \
        abs(second["swing"] - first["swing"]) <= swing_within * first["swing"]


def read_run(path):
    """Frequency, single-ended swing and tail current of one run, read after READ_DELAY."""
    time, differential, positive, current = waveform.read_pairs(path, 3, dcomeasure.MeasureError)
    part, (differential, positive, current) = window(time, (differential, positive, current), READ_DELAY, RUN_STOP)
    return (window_frequency(part, differential, READ_DELAY, RUN_STOP), dcomeasure.peak_swing(part, positive),
            dcomeasure.cycle_mean(part, current, differential))


def hand_overs(log):
    """Number of runs whose hand-over measures all ran; none when any measure failed."""
    if re.search(r"(?mi)^.*\bfailed\b", log):
        return 0
    names = [f"{name}_end" for name in HELD] + ["swingpp", "firstrise", "lastrise"]
    return min(len(re.findall(rf"(?m)^\s*{name}\s*=\s*{spicebench.NUMBER}", log)) for name in names)


def write_table(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "fine", "f_ghz", "swing_v", "tail_ma"])
        writer.writerows(rows)


def read_table(path):
    table = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            table.setdefault(int(row["band"]), {})[int(row["fine"])] = float(row["f_ghz"])
    if any(set(ends) != set(FINE_ENDS) for ends in table.values()):
        raise dcomeasure.MeasureError(f"{path} lacks a fine end for some band")
    return {band: (ends[0], ends[64]) for band, ends in table.items()}


def plot(tables, output, source="extracted core"):
    """Tuning curves, one line per band from fine 0 to fine 64, a panel for each named table."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, panels = plt.subplots(1, len(tables), figsize=(3.2 * len(tables) + 1, 4.5), sharey=True, squeeze=False)
    for axes, (label, table) in zip(panels[0], tables):
        for band, (low_code, high_code) in sorted(table.items()):
            axes.plot([0, 64], [low_code, high_code], color="tab:blue" if band % 2 else "tab:orange", linewidth=0.9)
        for limit in (dcomeasure.COVERAGE_LOW_GHZ, dcomeasure.COVERAGE_HIGH_GHZ):
            axes.axhline(limit, color="black", linestyle="--", linewidth=0.7)
        axes.set_title(label)
        axes.set_xlabel("fine code (units on)")
        axes.grid(alpha=0.3)
    panels[0][0].set_ylabel("frequency (GHz), band 0 at the top")
    figure.suptitle(f"lesca_dco tuning curves, {source}")
    figure.tight_layout()
    figure.savefig(output, dpi=120)


# ---------------------------------------------------------------- bench
def settle(conditions, band, fine, name="settle", short=False):
    """A settle run of lesca_dco at one code, with its settled figures.

    A short run reads from 12 to 18 ns, since the plain kick starts the coil near its settled
    swing. It is run again for the full 40 ns when the frequency or the swing still moves
    between the two halves of its window.
    """
    stop, read = (SHORT_STOP, SHORT_READ) if short else (SETTLE_STOP, SETTLE_READ)
    deck = conditions.deck(f"lesca_dco band {band} fine {fine} settling", settle_body(band, fine, name, stop, read),
                           parents=("lesca_coil", "lesca_dco"))
    spicebench.run(conditions, name, deck, 10)
    try:
        found = read_settle(conditions.folder / f"{name}.txt")
    except dcomeasure.MeasureError as error:
        raise spicebench.BenchError(f"settle run {name}: {error}") from None
    if short and not settled_within(found["halves"]):
        first, second = found["halves"]
        print(f"settle run {name} still moving from {read * 1e9:.0f} to {stop * 1e9:.0f} ns "
              f"({first['frequency'] / 1e9:.6f} then {second['frequency'] / 1e9:.6f} GHz); running it to "
              f"{SETTLE_STOP * 1e9:.0f} ns", file=sys.stderr)
        return settle(conditions, band, fine, f"{name}_long")
    return found


def bench():
    conditions = spicebench.Conditions()
    settled = settle(conditions, 0, 0)
    runs = run_order(range(BANDS))
    deck = conditions.deck("lesca_dco bands at both fine ends", runs_body(runs, settled),
                           parents=("lesca_coil", "lesca_dco"))
    log = spicebench.run(conditions, "dco", deck, 30)
    if hand_overs(log) != len(runs):
        raise spicebench.BenchError("a hand-over measure of the band runs did not run")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = children.ru_utime + children.ru_stime

    rows, found = [], {}
    try:
        for band, fine in runs:
            found[band, fine] = read_run(conditions.folder / f"b{band}_f{fine}.txt")
        for band, fine in sorted(found):
            frequency, swing, tail = found[band, fine]
            rows.append([band, fine, f"{frequency / 1e9:.6f}", f"{swing:.4f}", f"{1e3 * tail:.4f}"])
        write_table(conditions.folder / f"tuning_{conditions.corner}.csv", rows)
        table = {band: (found[band, 0][0] / 1e9, found[band, 64][0] / 1e9) for band in range(BANDS)}
        fmin, fmax = dcomeasure.coverage(table)
        low_margin, high_margin = dcomeasure.coverage_margins_pct(fmin, fmax)
        center = dcomeasure.center_band(table)
        offset = 1e3 * table[0][0] - settled["frequency"] / 1e6
        figures = {
            "fmin_ghz": fmin,
            "fmax_ghz": fmax,
            "overlap_min_mhz": dcomeasure.overlap_min_mhz(table),
            "coverage_low_margin_pct": low_margin,
            "coverage_high_margin_pct": high_margin,
            "fine_range_steps_min": dcomeasure.fine_range_steps_min(table),
            "kdco_fine_mhz": dcomeasure.kdco_fine_mhz(table),
            "kdco_band_mhz": dcomeasure.kdco_band_mhz(table),
            "swing_v": 0.5 * (found[center, 0][1] + found[center, 64][1]),
            "tail_ma": 1e3 * sum(value[2] for value in found.values()) / len(found),
            "settled_offset_mhz": offset,
            "settled_error_mhz": abs(offset),
            "cpu_s": cpu,
        }
    except dcomeasure.MeasureError as error:
        raise spicebench.BenchError(str(error)) from None
    print(f"band nearest 3.2 GHz at mid fine {center}, band 0 at fine 0 reads {table[0][0]:.6f} GHz against "
          f"{settled['frequency'] / 1e9:.6f} GHz at 32 to 40 ns", file=sys.stderr)
    for name, value in figures.items():
        spicebench.figure(name, value)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", nargs="+", metavar="LABEL=CSV",
                        help="draw tuning curves from tables a run wrote, then exit")
    parser.add_argument("--output", default="doc/img/tuning_curves.png")
    parser.add_argument("--source", default="extracted core", help="netlist named in the title")
    arguments = parser.parse_args()
    if arguments.plot:
        tables = []
        for item in arguments.plot:
            label, _, path = item.partition("=")
            tables.append((label, read_table(path)))
        plot(tables, arguments.output, arguments.source)
        return
    spicebench.main(bench)


if __name__ == "__main__":
    main()
