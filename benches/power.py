# ============================================================================
# power.py  supply power of every block in lock
# ============================================================================
"""Supply power of the whole transistor loop in lock, one 1 ohm supply path a block, plus the logic.

The blocks are those of lesca_pll, connected as its netlist connects them, each on a supply
path of its own. The logic's power comes from its synthesised netlist (tools/logic_power.sh).
"""

import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import loopmeasure, spicebench   # noqa: E402
from benches import loop as loopbench          # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PLL = ROOT / "spice" / "lesca_pll.spice"
CYCLES       = 5
START_CYCLES = 10
SUPPLY_OHMS  = 1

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


def flat_node(name):
    """A node of lesca_pll (xpll.xdco.tail, xpll.idco) as it is named once lesca_pll is placed flat."""
    parts = name.split(".")
    if parts[0] != "xpll" or len(parts) < 2:
        raise spicebench.BenchError(f"node {name} is not inside lesca_pll")
    if len(parts) == 2:
        return f"pll_{parts[1]}"
    return ".".join([f"{parts[1]}_top", *parts[2:]])


def power_body(vdd, band, integral, record, start):
    """The loop as in the loop bench, with lesca_pll placed flat and one supply path a block."""
    ports, body = pll_lines()
    flat = split_supplies(ports, body)
    groups = sorted(set(GROUPS.values()))
    start = {flat_node(node): value for node, value in start.items()}
    loop = loopbench.loop_body(vdd, band, integral, loopbench.START_DELAY, START_CYCLES + CYCLES, record,
                               start=start)
    start = loop.index("Xpll")
    end = loop.index("+ lesca_pll") + len("+ lesca_pll")
    placed = ["* one supply path a block",
              *[f"Rdd_{group} vdd_src vdd_{group} {SUPPLY_OHMS}" for group in groups], *flat]
    loop = loop[:start] + "\n".join(placed) + loop[end:]
    loop = loop.replace("xpll.", "pll_")

    # average power into each block over the last CYCLES reference cycles
    begin = loopbench.START_DELAY + START_CYCLES / loopbench.F_REF
    finish = begin + CYCLES / loopbench.F_REF
    saves = " ".join(["v(vdd_src)"] + [f"v(vdd_{group})" for group in groups])
    loop = loop.replace(".save v(CLK_REF) v(pll_fb)", f".save v(CLK_REF) v(pll_fb) {saves}")
    return loop.replace(".endc", "\n".join(power_measures(groups, begin, finish)) + "\n.endc")


def power_measures(groups, begin, finish):
    """Control lines that average the power into each block's supply node through its 1 ohm path."""
    lines = []
    for group in groups:
        lines += [f"let p_{group} = (v(vdd_src) - v(vdd_{group})) * v(vdd_{group}) / {SUPPLY_OHMS}",
                  f"meas tran {group}_w avg p_{group} from={begin!r} to={finish!r}"]
    return lines


def block_powers(log, groups):
    """Power of each block in mW from the measures of a power run; a block that draws none is an error."""
    found = spicebench.measures(log, [f"{group}_w" for group in groups])
    blocks = {group: 1e3 * found[f"{group}_w"] for group in groups}
    for group, value in blocks.items():
        if not value > 0:
            raise spicebench.BenchError(f"block {group} draws no power ({value:.4g} mW)")
    return blocks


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
def bench():
    conditions = spicebench.Conditions()
    if not loopbench.COSIM.is_file():
        raise spicebench.BenchError(f"{loopbench.COSIM} is missing; build it with 'make cosim'")
    band, integral = loopbench.find_band(conditions)
    start = loopbench.operating_point(conditions, band, integral)
    groups = sorted(set(GROUPS.values()))
    name = "power_loop"
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    log = spicebench.run(conditions, name, conditions.deck("lesca_pll power in lock",
                                                           power_body(conditions.vdd, band, integral, name, start),
                                                           loopbench.DCO_LEAVES), minutes=120)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    blocks = block_powers(log, groups)
    blocks["logic"] = logic_power()
    print(f"power run: band {band}, integral {integral:.3f}, CPU {cpu:.0f} s", file=sys.stderr)
    spicebench.figure("total_mw", sum(blocks.values()))
    for group in groups + ["logic"]:
        spicebench.figure(f"{group}_mw", blocks[group])


if __name__ == "__main__":
    spicebench.main(bench)
