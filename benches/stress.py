# ============================================================================
# stress.py  gate oxide stress of the tank devices
# ============================================================================
"""Peak |VGS| and |VGD| of every thin-oxide device on the lesca_dco tank at band 0 and 31, settled (schematic)."""

import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import dco, spicebench, waveform  # noqa: E402

ROOT       = Path(__file__).resolve().parent.parent
THIN_OXIDE = ("sg13_lv_nmos", "sg13_lv_pmos")
TANK_PORTS = ("outp", "outn")
SUPPLIES   = ("vdd", "vss", "0")
BANDS      = (0, 31)
GROUPS     = {"xm": "pair", "xsw": "switch", "xv": "varactor"}

# Bench nets of the lesca_dco ports, as dco.circuit() wires them.
TOP_PORTS = {"outp": "outp", "outn": "outn", "idco": "idco", "en": "en", "vdd": "vdd", "vss": "vss",
             **{f"b{bit}": f"b{bit}" for bit in range(5)}, **{f"f{unit}": "fine" for unit in range(64)}}


class StressError(ValueError):
    """A netlist or waveform that cannot give a stress figure."""


# ---------------------------------------------------------------- netlist
def subcircuits(text):
    """Ports and element lines of every .subckt in a SPICE text, names in lower case."""
    lines = []
    for raw in text.lower().split("\n"):
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found, current = {}, None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            current = words[1]
            found[current] = {"ports": words[2:], "elements": []}
        elif words[0] == ".ends":
            current = None
        elif current:
            found[current]["elements"].append(words)
    return found


def flatten(library, cell, nets, prefix):
    """Every leaf element under cell as (path, model, nets), with nets named as ngspice names them."""
    ports = library[cell]["ports"]
    if len(nets) != len(ports):
        raise StressError(f"{prefix or cell}: {len(nets)} nets for the {len(ports)} ports of {cell}")
    names = dict(zip(ports, nets))
    leaves = []
    for words in library[cell]["elements"]:
        if not words[0].startswith("x"):
            continue
        connections = [word for word in words[1:] if "=" not in word]
        model, pins = connections[-1], connections[:-1]
        resolved = [names.get(pin, f"{prefix}{pin}") for pin in pins]
        path = f"{prefix}{words[0]}"
        if model in library:
            leaves += flatten(library, model, resolved, f"{path}.")
        else:
            leaves.append((path, model, resolved))
    return leaves


def tank_devices(leaves):
    """Thin-oxide devices with a drain, gate or source on the tank, as (path, drain, gate, source).

    The tank is OUTP, OUTN and every net joined to them by a MIM capacitor (the bank switch nodes).
    """
    tank = set(TANK_PORTS)
    for _, model, pins in leaves:
        if model == "cap_cmim" and len(pins) == 2 and tank & set(pins):
            tank |= set(pins) - set(SUPPLIES)
    devices = [(path, *pins[:3]) for path, model, pins in leaves
               if model in THIN_OXIDE and tank & set(pins[:3])]
    if not devices:
        raise StressError("no thin-oxide device on the tank")
    return devices


def dco_devices(netlist=None, folder=ROOT / "spice"):
    """Tank devices of lesca_dco, its leaf blocks read from the bench's block netlist when given.

    The block netlist holds what the bench simulates, so an extracted core is searched as drawn.
    """
    leaves = ("lesca_dco_core", "lesca_varactor", "lesca_dco_tail")
    parts = [(Path(folder) / "lesca_dco.spice").read_text()]
    if netlist:
        parts.append(Path(netlist).read_text())
    else:
        parts += [(Path(folder) / f"{name}.spice").read_text() for name in leaves]
    library = subcircuits("\n".join(parts))
    nets = [TOP_PORTS[port] for port in library["lesca_dco"]["ports"]]
    return tank_devices(flatten(library, "lesca_dco", nets, "xdco."))


# ---------------------------------------------------------------- waveforms
def peak_stress(vectors, devices, start=0.0, stop=float("inf")):
    """Largest |VGS| or |VGD| from start to stop, as (volts, device path, 'vgs' or 'vgd')."""
    time = vectors.get("time")
    if time is None:
        raise StressError("no time vector")
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 3:
        raise StressError(f"fewer than three points from {start:g} to {stop:g} s")
    worst = None
    for path, drain, gate, source in devices:
        missing = [net for net in (drain, gate, source) if net not in vectors]
        if missing:
            raise StressError(f"{path}: no waveform for {', '.join(missing)}")
        for kind, other in (("vgs", source), ("vgd", drain)):
            value = float(np.max(np.abs(vectors[gate][keep] - vectors[other][keep])))
            if worst is None or value > worst[0]:
                worst = (value, path, kind)
    return worst


def group(path, pins=()):
    """Device group by schematic name. An extracted bank switch has no such name, but it is the
    one tank device with no terminal on OUTP or OUTN."""
    leaf = path.rsplit(".", 1)[-1]
    for prefix, name in GROUPS.items():
        if leaf.startswith(prefix):
            return name
    if pins and not any(pin.rsplit(".", 1)[-1] in TANK_PORTS for pin in pins):
        return "switch"
    return "other"


# ---------------------------------------------------------------- deck
def stress_body(devices, start):
    """The dco bench's runs at BANDS and both fine ends, writing every terminal of the tank devices."""
    nets = sorted({net for _, *pins in devices for net in pins})
    probes = " ".join(f"v({net})" for net in nets)
    body = dco.runs_body(dco.run_order(BANDS), start)
    body = body.replace("set num_threads=1", "set num_threads=1\nset wr_singlescale\nset wr_vecnames")
    body = re.sub(r"(?m)^(save .*)$", rf"\1 {probes}", body)
    return re.sub(r"(?m)^wrdata (b\d+_f\d+)\.txt .*$", rf"wrdata stress_\1.txt {probes}", body)


# ---------------------------------------------------------------- bench
def bench():
    conditions = spicebench.Conditions()
    try:
        devices = dco_devices(conditions.netlist)
    except (OSError, KeyError, StressError) as error:
        raise spicebench.BenchError(f"tank devices: {error}") from None
    settled = dco.settle(conditions, 0, 0, short=True)
    runs = dco.run_order(BANDS)
    deck = conditions.deck("lesca_dco tank device stress", stress_body(devices, settled),
                           parents=("lesca_coil", "lesca_dco"))
    log = spicebench.run(conditions, "stress", deck, 10)
    if dco.hand_overs(log) != len(runs):
        raise spicebench.BenchError("a hand-over measure of the band runs did not run")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)

    results = []
    try:
        for band, fine in runs:
            vectors = waveform.read_named(conditions.folder / f"stress_b{band}_f{fine}.txt", None, StressError,
                                          rising=True)
            for name in sorted(set(GROUPS.values())):
                members = [device for device in devices if group(device[0], device[1:]) == name]
                value, path, kind = peak_stress(vectors, members, dco.READ_DELAY, dco.RUN_STOP)
                results.append((value, path, kind, name, band, fine))
    except StressError as error:
        raise spicebench.BenchError(str(error)) from None

    for value, path, kind, name, band, fine in sorted(results, reverse=True):
        print(f"band {band:2d} fine {fine:2d} {name:8s} {kind} {value:.4f} V at {path}", file=sys.stderr)
    worst = max(results)
    print(f"{len(devices)} devices; the peak is {worst[2]} of {worst[1]} at band {worst[4]}, fine {worst[5]}",
          file=sys.stderr)
    spicebench.figure("vgs_max_v", worst[0])
    for name in sorted(set(GROUPS.values())):
        spicebench.figure(f"{name}_v", max(result[0] for result in results if result[3] == name))
    spicebench.figure("devices", len(devices))
    spicebench.figure("cpu_s", children.ru_utime + children.ru_stime)


if __name__ == "__main__":
    spicebench.main(bench)
