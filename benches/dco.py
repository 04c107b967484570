# ============================================================================
# dco.py  DCO tuning range, band overlap and fine gain
# ============================================================================
"""Every band of lesca_dco at fine 0 and fine 64, fed by lesca_bias and loaded by lesca_div2 (schematic)."""

import argparse
import csv
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import dcomeasure, spicebench  # noqa: E402

BANDS      = 32
FINE_ENDS  = (0, 64)
PROCESSES  = 3
STEP       = 6e-12
SETTLE     = 0.8e-9
STOP       = 2.0e-9
KICK       = 0.040
TAIL_PROBE = "@n.xdco.xtail.xmt.nsg13_lv_nmos[ids]"


# ---------------------------------------------------------------- deck
def deck_body(bands):
    fines = " ".join(["fine"] * 64)
    lines = [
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
        "* A small differential offset held through the operating point leaves",
        "* about 27 mA in the coil, so the tank starts near its final swing.",
        f".ic v(outp)={{vdd+{KICK}}} v(outn)={{vdd-{KICK}}}",
        ".options method=trap klu",
        ".csparam supply = {vdd}",
        "",
        ".control",
        "set num_threads=1",
        "* Each run is reset so that its operating point is taken again with the",
        "* .ic kick. Without it the next tran keeps no coil current and starts small.",
        f"save v(outp) v(outn) {TAIL_PROBE}",
    ]
    for band in bands:
        for fine in FINE_ENDS:
            name = f"b{band}_f{fine}"
            lines += ["reset"]
            lines += [f"alter vb{bit} dc = {'$&supply' if band >> bit & 1 else '0'}" for bit in range(5)]
            lines += [
                f"alter vfine dc = {'$&supply' if fine else '0'}",
                f"tran {STEP:g} {STOP:g} 0 {STEP:g}",
                "let vdiff = v(outp) - v(outn)",
                f"let itail = {TAIL_PROBE}",
                f"wrdata {name}.txt vdiff v(outp) itail",
                f"echo done {name}",
            ]
    lines += [".endc"]
    return "\n".join(lines)


def split(count, parts):
    """Consecutive bands in parts of nearly equal size."""
    size, extra = divmod(count, parts)
    groups, start = [], 0
    for part in range(parts):
        stop = start + size + (1 if part < extra else 0)
        groups.append(list(range(start, stop)))
        start = stop
    return [group for group in groups if group]


# ---------------------------------------------------------------- measures
def measure_run(folder, band, fine):
    name = f"b{band}_f{fine}"
    time, differential, _, positive, _, tail = dcomeasure.read_waveform(folder / f"{name}.txt", range(6))
    frequency = dcomeasure.crossing_frequency(time, differential, SETTLE, cycles=2)
    swing = dcomeasure.peak_swing(time, positive, SETTLE)
    return frequency, swing, dcomeasure.cycle_mean(time, tail, differential, SETTLE)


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


def plot(tables, output):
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
    figure.suptitle("lesca_dco tuning curves, schematic")
    figure.tight_layout()
    figure.savefig(output, dpi=120)


# ---------------------------------------------------------------- bench
def bench():
    conditions = spicebench.Conditions()
    groups = split(BANDS, PROCESSES)

    def simulate(part):
        deck = conditions.deck("lesca_dco bands at both fine ends", deck_body(groups[part]),
                               parents=("lesca_coil", "lesca_dco"))
        return spicebench.run(conditions, f"dco_{part}", deck, 20)

    with ThreadPoolExecutor(max_workers=len(groups)) as pool:
        list(pool.map(simulate, range(len(groups))))
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = children.ru_utime + children.ru_stime

    rows, table, swings, tails = [], {}, {}, []
    try:
        for band in range(BANDS):
            ends = []
            for fine in FINE_ENDS:
                frequency, swing, tail = measure_run(conditions.folder, band, fine)
                rows.append([band, fine, f"{frequency / 1e9:.6f}", f"{swing:.4f}", f"{1e3 * tail:.4f}"])
                ends.append(frequency / 1e9)
                swings[band, fine] = swing
                tails.append(tail)
            table[band] = tuple(ends)
        write_table(conditions.folder / f"tuning_{conditions.corner}.csv", rows)
        fmin, fmax = dcomeasure.coverage(table)
        low_margin, high_margin = dcomeasure.coverage_margins_pct(fmin, fmax)
        center = dcomeasure.center_band(table)
        figures = {
            "fmin_ghz": fmin,
            "fmax_ghz": fmax,
            "overlap_min_mhz": dcomeasure.overlap_min_mhz(table),
            "coverage_low_margin_pct": low_margin,
            "coverage_high_margin_pct": high_margin,
            "fine_range_steps_min": dcomeasure.fine_range_steps_min(table),
            "kdco_fine_mhz": dcomeasure.kdco_fine_mhz(table),
            "kdco_band_mhz": dcomeasure.kdco_band_mhz(table),
            "swing_v": 0.5 * (swings[center, 0] + swings[center, 64]),
            "tail_ma": 1e3 * sum(tails) / len(tails),
        }
    except dcomeasure.MeasureError as error:
        raise spicebench.BenchError(str(error)) from None
    print(f"band nearest 3.2 GHz at mid fine {center}, ngspice CPU {cpu:.1f} s", file=sys.stderr)
    for name, value in figures.items():
        spicebench.figure(name, value)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", nargs="+", metavar="LABEL=CSV",
                        help="draw tuning curves from tables a run wrote, then exit")
    parser.add_argument("--output", default="doc/img/tuning_curves.png")
    arguments = parser.parse_args()
    if arguments.plot:
        tables = []
        for item in arguments.plot:
            label, _, path = item.partition("=")
            tables.append((label, read_table(path)))
        plot(tables, arguments.output)
        return
    spicebench.main(bench)


if __name__ == "__main__":
    main()
