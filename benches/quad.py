# ============================================================================
# quad.py  quadrature bench of lesca_div2 and four lesca_cml2cmos
# ============================================================================
"""Strobe quadrature error, duty cycle and power from a DCO-like 3.2 GHz source (schematic)."""

import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import quadmeasure, spicebench  # noqa: E402

CLOCK_HZ   = 3.2e9
SWING_V    = 0.35
SOURCE_OHM = 150
STEP       = 2e-12
SETTLE     = 8e-9
STOP       = 13e-9
KICK_V     = 0.1
PHASES     = quadmeasure.PHASES


# ---------------------------------------------------------------- deck
def deck_body(clock_hz=CLOCK_HZ, swing_v=SWING_V):
    names = " ".join(f"v({phase})" for phase in PHASES)
    lines = [
        "* supplies",
        "vsupa supa  0     {vdd}",
        "rsupa supa  vdda  1",
        "vsupd supd  0     {vdd}",
        "rsupd supd  vddd  1",
        "vsupb supb  0     {vdd}",
        "rsupb supb  vddb  1",
        "rgnd  vss   0     1",
        "ven   en    0     {vdd}",
        "",
        "* bias, with the tail's diode on IDCO",
        "xbias vdda vss en idco idiv lesca_bias",
        "xmdco idco idco vdda vdda sg13_lv_pmos w=16u l=0.5u",
        "",
        "* The source stands for the tank: a 3.2 GHz differential sine about VDD",
        "* behind half the tank's parallel resistance (Q 10, 1.5 nH) on each side.",
        f"vckp  srcp  0     sin({{vdd}} {swing_v:g} {clock_hz:g} 0 0 0)",
        f"vckn  srcn  0     sin({{vdd}} {swing_v:g} {clock_hz:g} 0 0 180)",
        f"rckp  srcp  ckp   {SOURCE_OHM}",
        f"rckn  srcn  ckn   {SOURCE_OHM}",
        "",
        "* divider and strobe buffers",
        "xdiv  ckp ckn ip in qp qn idiv vddd vss lesca_div2",
        "xb0   ip in stb0   vddb vss lesca_cml2cmos",
        "xb90  qp qn stb90  vddb vss lesca_cml2cmos",
        "xb180 in ip stb180 vddb vss lesca_cml2cmos",
        "xb270 qn qp stb270 vddb vss lesca_cml2cmos",
        "",
        "* 100 fF of PHY clock input on each phase. lesca_div16 is not a cell of this",
        "* bench, so its clock input is a 45 fF estimate on STB0, with equal dummies",
        "* on the other phases.",
        *(f"xphy{index} {phase} vss cap_cmim w=8.16u l=8.16u" for index, phase in enumerate(PHASES)),
        *(f"xdum{index} {phase} vss cap_cmim w=5.48u l=5.48u" for index, phase in enumerate(PHASES)),
        "",
        "* The divider has a balanced operating point that a noiseless run keeps,",
        "* so its outputs start from a small differential offset.",
        f".ic v(ip)={{vdd-{KICK_V * 2:g}}} v(in)={{vdd-{KICK_V * 4:g}}}",
        ".options method=trap",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save v(ckp) v(ckn) v(ip) v(in) {names} i(vsupd) i(vsupb)",
        f"tran {STEP:g} {STOP:g} 0 {STEP:g}",
        f"meas tran idiv_avg avg i(vsupd) from={SETTLE:g} to={STOP:g}",
        f"meas tran ibuf_avg avg i(vsupb) from={SETTLE:g} to={STOP:g}",
        "let clock = v(ckp) - v(ckn)",
        "let master = v(ip) - v(in)",
        f"wrdata quad.txt clock master {names}",
        ".endc",
    ]
    return "\n".join(lines)


# ---------------------------------------------------------------- figures
def figures(conditions, log):
    currents = spicebench.measures(log, ["idiv_avg", "ibuf_avg"])
    try:
        waves = quadmeasure.read_waveforms(conditions.folder / "quad.txt", ["clock", "master", *PHASES])
        level = conditions.vdd / 2
        rises = [quadmeasure.crossings(waves["time"], waves[phase], level, True, SETTLE) for phase in PHASES]
        spacings = quadmeasure.spacings_deg(rises)
        duties = [quadmeasure.duty_pct(waves["time"], waves[phase], level, SETTLE) for phase in PHASES]
        clock = quadmeasure.crossings(waves["time"], waves["clock"], 0.0, True, SETTLE)
        master = quadmeasure.crossings(waves["time"], waves["master"], 0.0, True, SETTLE)
        latency = quadmeasure.delay(clock, master) + quadmeasure.delay(master, rises[0])
    except quadmeasure.MeasureError as error:
        raise spicebench.BenchError(str(error)) from None

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"quad {conditions.corner}: spacings "
          + " ".join(f"{value:.3f}" for value in spacings) + " deg, duty "
          + " ".join(f"{value:.2f}" for value in duties) + " %, CKP to STB0 rising "
          + f"{latency * 1e12:.1f} ps, ngspice CPU {cpu.ru_utime + cpu.ru_stime:.1f} s", file=sys.stderr)

    spicebench.figure("error_deg", quadmeasure.error_deg(spacings))
    spicebench.figure("duty_worst_pct", quadmeasure.worst_duty(duties))
    spicebench.figure("power_mw", -conditions.vdd * (currents["idiv_avg"] + currents["ibuf_avg"]) * 1e3)


def setting(name, default):
    """A --at parameter of signoff sim, such as fclk=2.9e9, or the default."""
    text = os.environ.get(f"SIGNOFF_{name.upper()}", "")
    try:
        return float(text) if text else default
    except ValueError:
        raise spicebench.BenchError(f"SIGNOFF_{name.upper()} = {text!r} is not a number") from None


def body():
    conditions = spicebench.Conditions()
    deck = conditions.deck("LESCA quadrature bench", deck_body(setting("fclk", CLOCK_HZ), setting("swing", SWING_V)))
    log = spicebench.run(conditions, "quad", deck, minutes=5)
    figures(conditions, log)


if __name__ == "__main__":
    spicebench.main(body)
