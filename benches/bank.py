# ============================================================================
# bank.py  switched bank Q and off capacitance ratio
# ============================================================================
"""Differential admittance at the ports of lesca_dco_core at 3.12 GHz, tail off (schematic)."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import dcomeasure, spicebench  # noqa: E402

FREQUENCY = 3.12e9
SCHEMATIC = Path(__file__).resolve().parent.parent / "spice" / "lesca_dco_core.spice"
UNITS     = 31

CASES = {
    "core_on":  ("core", 1),
    "core_off": ("core", 0),
    "unit_on":  ("unit", 1),
    "unit_off": ("unit", 0),
}


# ---------------------------------------------------------------- deck
def deck():
    lines = [
        "* Ports are held at VDD by the AC sources themselves. TAIL sits at VDD,",
        "* so the pair has no gate drive and carries no current.",
        "vp   outp  0     dc {vdd} ac 0.5",
        "vn   outn  0     dc {vdd} ac 0.5 180",
        "vdd  vdd   0     {vdd}",
        "vtl  tail  0     {vdd}",
        "vcd  code  0     {vdd}",
        "xcore outp outn tail code code code code code vdd 0 lesca_dco_core",
        "",
        "* one bank unit alone, driven as its bit driver would",
        "vup  up    0     dc {vdd} ac 0.5",
        "vun  un    0     dc {vdd} ac 0.5 180",
        "vg   g     0     {vdd}",
        "vgb  gb    0     0",
        "xunit up un g gb 0 lesca_bank_unit",
        "",
        ".csparam supply = {vdd}",
        ".control",
        "set num_threads=1",
    ]
    for name, (part, on) in CASES.items():
        source = "vp" if part == "core" else "vup"
        code, complement = ("$&supply", "0") if on else ("0", "$&supply")
        lines += [
            f"alter vcd dc = {code}",
            f"alter vg dc = {code}",
            f"alter vgb dc = {complement}",
            f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
            f"let y_{name} = -i({source})",
            f"print real(y_{name}) imag(y_{name})",
        ]
    lines += [".endc"]
    return "\n".join(lines)


def admittances(log):
    """Complex admittance of each case from the printed real and imaginary parts."""
    found = {}
    for name in CASES:
        parts = []
        for function in ("real", "imag"):
            hits = re.findall(rf"(?mi)^\s*{function}\(y_{name}\)\s*=\s*({spicebench.NUMBER})", log)
            if not hits:
                raise spicebench.BenchError(f"no {function} part of the {name} admittance in the log")
            parts.append(float(hits[-1]))
        found[name] = complex(*parts)
    return found


def unit_subcircuit(netlist, schematic):
    """Text of lesca_bank_unit to add to the deck, or "" when the block netlist has it.

    An extracted lesca_dco_core is flat, so the unit alone then comes from the schematic.
    """
    if re.search(r"(?mi)^\s*\.subckt\s+lesca_bank_unit\b", netlist):
        return ""
    found = re.search(r"(?msi)^\s*\.subckt\s+lesca_bank_unit\b.*?^\s*\.ends\b[^\n]*", schematic)
    if not found:
        raise spicebench.BenchError("lesca_bank_unit is in neither the block netlist nor the schematic")
    return found.group(0)


# ---------------------------------------------------------------- bench
def bench():
    conditions = spicebench.Conditions()
    unit = unit_subcircuit(Path(conditions.netlist).read_text(), SCHEMATIC.read_text())
    if unit:
        print("bank unit alone from the schematic, the core from the extracted layout", file=sys.stderr)
    body = unit + "\n" + deck()
    log = spicebench.run(conditions, "bank", conditions.deck("bank admittance at 3.12 GHz", body), 10)
    found = admittances(log)
    try:
        q_on = dcomeasure.quality_factor(found["core_on"])
        c_on, c_off, unit_on, unit_off = (dcomeasure.capacitance(found[name], FREQUENCY)
                                         for name in ("core_on", "core_off", "unit_on", "unit_off"))
    except dcomeasure.MeasureError as error:
        raise spicebench.BenchError(str(error)) from None
    if unit_on <= 0 or unit_off <= 0:
        raise spicebench.BenchError("bank unit capacitance is not positive")
    print(f"bank step from the core {1e15 * (c_on - c_off) / UNITS:.3f} fF, "
          f"from the unit {1e15 * (unit_on - unit_off):.3f} fF", file=sys.stderr)
    spicebench.figure("q_on", q_on)
    spicebench.figure("c_on_ff", 1e15 * c_on)
    spicebench.figure("c_off_ff", 1e15 * c_off)
    spicebench.figure("alpha", unit_off / unit_on)


if __name__ == "__main__":
    spicebench.main(bench)
