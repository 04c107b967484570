# ============================================================================
# power.py  supply power of every block in lock
# ============================================================================
"""Supply power of the whole transistor loop in lock, one 1 ohm supply path a block, plus the logic.

The blocks are those of lesca_pll, connected as its netlist connects them, each on a supply
path of its own. The run starts as the loop bench's transistor run does, and the power is
averaged over the feedback periods that follow the placed edge, once the bench has counted
32 DCO cycles in each of them. The logic's power comes from its routed netlist and the
flow's parasitics at the typical library, every net toggling at 0.1 of the clock and the
clock tree at the clock's rate (tools/logic_power.sh).
"""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import loopmeasure, looptwo, spicebench   # noqa: E402
from benches import loop as loopbench                  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PLL = ROOT / "spice" / "lesca_pll.spice"
CYCLES       = 4
SUPPLY_OHMS  = 1

# ngspice averages between its own time points, so the bounds it prints may lie up to one
# maximum step of the transient run (a fiftieth of a DCO cycle) from the feedback edges.
WINDOW_AGREE = 1 / (50 * loopbench.F_DCO)

# The loop bench waits 160 ns so that the DCO frequency has settled for its placement. Power
# needs only the tail settled after its boost ends, 80 ns after the enable at typical, and
# the 60 ns saved are about 200 CPU s.
DCO_WAIT     = 100e-9

# Power needs lock, not a measured first error, so the bench runs no balance bisection and
# places the reference after a zero offset at the detector's pins.
PLACED_FROM  = 0.0

# one band step, as in the transistor run's period rule
PERIOD_LIMIT = loopmeasure.BAND_STEP_HZ / loopbench.F_DCO / loopbench.F_REF

# instance prefix of lesca_pll to power figure
GROUPS = {
    "xbias":   "bias",
    "xdco":    "dco",
    "xdiv2":   "div2",
    "xbuf":    "buffers",
    "xdiv16":  "div16",
    "xbbpd":   "bbpd",
    "xrefbuf": "refbuf",
}


# ---------------------------------------------------------------- netlist
def pll_lines(path=PLL):
    """Ports and body lines of lesca_pll with continuation lines joined."""
    text = Path(path).read_text()
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    header = [line for line in lines if line.lower().startswith(".subckt lesca_pll")]
    if len(header) != 1 or not any(line.lower().startswith(".ends") for line in lines):
        raise spicebench.BenchError(f"{path} holds no single lesca_pll subcircuit")
    ports = header[0].split()[2:]
    start = lines.index(header[0]) + 1
    end = next(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    return ports, lines[start:end]


def group_of(instance):
    name = instance.lower()
    for prefix, group in GROUPS.items():
        if name.startswith(prefix):
            return group
    return None


def split_supplies(ports, body):
    """lesca_pll flattened one level, each block's VDD moved onto a supply node of its own.

    Internal nets get a pll_ prefix. Every instance in GROUPS must be found.
    """
    mapping = {port.lower(): port.lower() if port not in ("VDD", "VSS") else port.lower() + "a" for port in ports}
    lines, seen = [], set()
    for line in body:
        words = line.split()
        kind = words[0][0].lower()
        if kind not in "xc":
            raise spicebench.BenchError(f"lesca_pll holds an element that the power deck cannot place: {line}")
        group = group_of(words[0]) if kind == "x" else None
        nodes_end = next((i for i, word in enumerate(words) if "=" in word), len(words))
        if kind == "x":
            nodes, tail = words[1:nodes_end - 1], words[nodes_end - 1:]
        else:
            nodes, tail = words[1:3], words[3:]
        renamed = []
        for node in nodes:
            net = mapping.get(node.lower(), f"pll_{node.lower()}")
            if group and node.lower() == "vdd":
                net = f"vdd_{group}"
            renamed.append(net)
        if group:
            seen.add(group)
        lines.append(" ".join([f"{words[0]}_top", *renamed, *tail]))
    missing = sorted(set(GROUPS.values()) - seen)
    if missing:
        raise spicebench.BenchError(f"lesca_pll has no instance for {', '.join(missing)}")
    return lines


def power_body(vdd, band, integral, edges, main, record):
    """The loop bench's transistor run with lesca_pll placed flat, one supply path a block, and the
    power of each block averaged over the first CYCLES feedback periods from the placed edge."""
    ports, body = pll_lines()
    flat = split_supplies(ports, body)
    groups = sorted(set(GROUPS.values()))
    deck = loopbench.placed_body(vdd, band, integral, edges, main, CYCLES, record, PLACED_FROM,
                                 looptwo.FIRST_ERROR)
    for anchor in ("Xpll\n", "+ lesca_pll\n", "\n.save ", f"\nwrdata {record}.txt "):
        if deck.count(anchor) != 1:
            raise spicebench.BenchError(f"the transistor run's deck holds {anchor.strip()!r} "
                                        f"{deck.count(anchor)} times")

    # lesca_pll flat behind one supply path a block
    start = deck.index("Xpll\n")
    end = deck.index("+ lesca_pll\n") + len("+ lesca_pll")
    placed = ["* one supply path a block",
              *[f"Rdd_{group} vdd_src vdd_{group} {SUPPLY_OHMS}" for group in groups], *flat]
    deck = deck[:start] + "\n".join(placed) + deck[end:]
    deck = deck.replace("xpll.", "pll_")

    # power over the window, measured once the run has ended
    saves = " ".join(["v(vdd_src)"] + [f"v(vdd_{group})" for group in groups])
    deck = deck.replace("\n.save ", f"\n.save {saves} ")
    measures = window_measures(vdd / 2) + power_measures(groups, "$&window_from", "$&window_to") + \
        period_measures("dco")
    return deck.replace(f"\nwrdata {record}.txt ", "\n" + "\n".join(measures) + f"\nwrdata {record}.txt ")


def window_measures(level):
    """Feedback edges that bound the window: the placed edge, which is the second, and the CYCLES after it."""
    lines = [f"meas tran window_edge{index} when v(pll_fb)={level:.4g} rise={index + 2}" for index in range(CYCLES + 1)]
    return lines + ["let window_from = window_edge0", f"let window_to = window_edge{CYCLES}"]


def power_measures(groups, begin, finish):
    """Control lines that average the power into each block's supply node through its 1 ohm path."""
    lines = []
    for group in groups:
        lines += [f"let p_{group} = (v(vdd_src) - v(vdd_{group})) * v(vdd_{group}) / {SUPPLY_OHMS}",
                  f"meas tran {group}_w avg p_{group} from={begin} to={finish}"]
    return lines


def period_measures(group):
    """Power of one block in each feedback period of the window, to show that it has settled."""
    return [f"meas tran {group}_w{index} avg p_{group} from=$&window_edge{index} to=$&window_edge{index + 1}"
            for index in range(CYCLES)]


def block_powers(log, groups):
    """Power of each block in mW from the measures of a power run; a block that draws none is an error."""
    found = spicebench.measures(log, [f"{group}_w" for group in groups])
    blocks = {group: 1e3 * found[f"{group}_w"] for group in groups}
    for group, value in blocks.items():
        if not value > 0:
            raise spicebench.BenchError(f"block {group} draws no power ({value:.4g} mW)")
    return blocks


def window_bounds(log, groups):
    """Start and end in s of each block's average, as ngspice printed them with the measure."""
    bounds = {}
    for group in groups:
        found = re.findall(rf"(?mi)^\s*{group}_w\s*=\s*{spicebench.NUMBER}\s+from=\s*({spicebench.NUMBER})"
                           rf"\s+to=\s*({spicebench.NUMBER})\s*$", log)
        if len(found) != 1:
            raise spicebench.BenchError(f"the log gives no single window for {group}_w")
        bounds[group] = tuple(float(value) for value in found[0])
    return bounds


# ---------------------------------------------------------------- lock in the window
def window_lock(path, cycles=CYCLES):
    """Feedback periods and DCO counts of the first cycles intervals of a window record (loopmeasure's
    cycle table), or BenchError where the record is missing or garbled or the window is not in lock.

    Every period must lie within PERIOD_LIMIT of the reference period and hold DIVIDE DCO cycles.
    """
    try:
        record = loopmeasure.read_record(path)
    except loopmeasure.MeasureError as error:
        raise spicebench.BenchError(f"power window: {error}") from None
    counts = record["dco_cycles"]
    if counts.size < cycles:
        raise spicebench.BenchError(f"power window: {path} holds {counts.size} feedback periods, fewer than {cycles}")
    periods = np.diff(record["feedbacks"][:cycles + 1])
    counts = counts[:cycles]
    offsets = periods - 1 / loopbench.F_REF
    worst = float(offsets[np.argmax(np.abs(offsets))])
    found = {"periods_ns": periods * 1e9, "counts": counts, "period_worst_ps": worst * 1e12,
             "count_min": int(counts.min()), "count_max": int(counts.max())}
    if abs(worst) > PERIOD_LIMIT or np.any(counts != loopbench.DIVIDE):
        listed = ", ".join(f"{period * 1e9:.4f} ns ({count})" for period, count in zip(periods, counts))
        raise spicebench.BenchError(
            f"the power window is not in lock: feedback periods (DCO cycles) {listed}; each must lie within "
            f"{PERIOD_LIMIT * 1e12:.1f} ps of {1e9 / loopbench.F_REF:g} ns and hold {loopbench.DIVIDE} DCO cycles")
    return found


# ---------------------------------------------------------------- logic
def logic_power():
    """Logic power in mW from tools/logic_power.sh, which prints logic_mw = N."""
    done = subprocess.run(["bash", str(ROOT / "tools" / "logic_power.sh")], cwd=ROOT, capture_output=True,
                          text=True, timeout=1800)
    found = re.findall(rf"(?m)^logic_mw\s*=\s*({spicebench.NUMBER})\s*$", done.stdout)
    if done.returncode != 0 or len(found) != 1:
        raise spicebench.BenchError(f"tools/logic_power.sh gave no logic power: {(done.stderr or done.stdout)[-300:]}")
    return float(found[0])


# ---------------------------------------------------------------- bench
def power_run(conditions, band, integral, name="power_loop"):
    """The power deck from the loop bench's start schedule; the log, the window record's path and the CPU s."""
    dco_edge, acquire_edge = loopbench.start_edges(conditions)
    edges, main = loopbench.reference_schedule(dco_edge, acquire_edge, DCO_WAIT)
    before = spicebench.children_cpu_s()
    body = power_body(conditions.vdd, band, integral, edges, main, name)
    log = spicebench.run(conditions, name, conditions.deck("lesca_pll power in lock", body, loopbench.DCO_LEAVES),
                         minutes=40)
    cpu = spicebench.children_cpu_s() - before
    loopbench.check_moved(log, name)

    # the record is written and read back, so that the lock rule sees what its tests see
    records = loopbench.placed_records(conditions, name, PLACED_FROM)
    if records["feedbacks"].size < CYCLES + 1:
        raise spicebench.BenchError(f"power run shows {records['feedbacks'].size} placed feedback edges, "
                                    f"fewer than {CYCLES + 1}")
    path = conditions.folder / "power_window.csv"
    loopmeasure.write_record(path, records["references"][:CYCLES + 1], records["feedbacks"][:CYCLES + 1],
                             records["dco_cycles"][:CYCLES], records["fine"][:CYCLES])

    # ngspice's window must be the one the record holds
    edges = records["feedbacks"][[0, CYCLES]]
    for group, bounds in window_bounds(log, sorted(set(GROUPS.values()))).items():
        if np.any(np.abs(np.array(bounds) - edges) > WINDOW_AGREE):
            raise spicebench.BenchError(f"{group} is averaged from {bounds[0]!r} to {bounds[1]!r} s, not over feedback "
                                        f"edges 0 to {CYCLES} of the record ({edges[0]!r} to {edges[1]!r} s)")
    return log, path, cpu


def bench():
    conditions = spicebench.Conditions()
    if not loopbench.COSIM.is_file():
        raise spicebench.BenchError(f"{loopbench.COSIM} is missing; build it with 'make cosim'")
    clock = spicebench.children_cpu_s()

    # warm codes as the loop bench takes them
    band, integral = loopbench.find_band(conditions)
    print(f"band {band}, integral {integral:.3f}", file=sys.stderr)

    # loop run and its window
    log, path, loop_cpu = power_run(conditions, band, integral)
    window = window_lock(path)
    for index, (period, count) in enumerate(zip(window["periods_ns"], window["counts"])):
        print(f"window period {index}: {period:.5f} ns, {count} DCO cycles", file=sys.stderr)

    groups = sorted(set(GROUPS.values()))
    blocks = block_powers(log, groups)
    dco = spicebench.measures(log, [f"dco_w{index}" for index in range(CYCLES)])
    print("dco power by period: " + ", ".join(f"{1e3 * dco[f'dco_w{index}']:.4f}" for index in range(CYCLES))
          + " mW", file=sys.stderr)
    blocks["logic"] = logic_power()

    spicebench.figure("total_mw", sum(blocks.values()))
    for group in groups + ["logic"]:
        spicebench.figure(f"{group}_mw", blocks[group])
    spicebench.figure("window_period_worst_ps", window["period_worst_ps"])
    spicebench.figure("window_count_min", window["count_min"])
    spicebench.figure("window_count_max", window["count_max"])
    spicebench.figure("band", band)
    spicebench.figure("integral", integral)
    spicebench.figure("loop_cpu_s", loop_cpu)
    spicebench.figure("cpu_s", spicebench.children_cpu_s() - clock)


if __name__ == "__main__":
    spicebench.main(bench)
