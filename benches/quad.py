# ============================================================================
# quad.py  quadrature bench of lesca_div2 and the strobe path
# ============================================================================
"""Strobe quadrature error, duty cycle and power from a DCO-like 3.2 GHz source (schematic)."""

import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import quadmeasure, spicebench, waveform  # noqa: E402

CLOCK_HZ   = 3.2e9
SWING_V    = 0.35
SOURCE_OHM = 150

# Steps of 8 ps moved error_deg by 0.01 deg at most against 2 ps on six typical
# samples, for about a third of the CPU. The strobe edges take about 60 ps.
STEP       = 8e-12
SETTLE     = 7.5e-9
STOP       = 11.5e-9
KICK_V     = 0.1
RELEASE    = 2e-9
PHASES     = quadmeasure.PHASES


# ---------------------------------------------------------------- deck
def deck_body(clock_hz=CLOCK_HZ, swing_v=SWING_V):
    names = " ".join(f"v({phase})" for phase in PHASES)
    lines = [
        "* One supply feeds every block through 1 ohm, as in lesca_pll. The zero-volt",
        "* sources at the supply pins are ammeters for the power split.",
        "vsup  sup   0     {vdd}",
        "rsup  sup   vdd   1",
        "rgnd  vss   0     1",
        "vmdiv vdd   vddd  0",
        "vmbuf vdd   vddb  0",
        "vmcnt vdd   vddc  0",
        "ven   en    0     {vdd}",
        "",
        "* bias, with the tail's diode on IDCO",
        "xbias vdd vss en idco idiv lesca_bias",
        "xmdco idco idco vdd vdd sg13_lv_pmos w=16u l=0.5u",
        "",
        "* The source stands for the tank: a 3.2 GHz differential sine about VDD",
        "* behind half the tank's parallel resistance (Q 10, 1.5 nH) on each side.",
        f"vckp  srcp  0     sin({{vdd}} {swing_v:g} {clock_hz:g} 0 0 0)",
        f"vckn  srcn  0     sin({{vdd}} {swing_v:g} {clock_hz:g} 0 0 180)",
        f"rckp  srcp  ckp   {SOURCE_OHM}",
        f"rckn  srcn  ckn   {SOURCE_OHM}",
        "",
        "* divider and strobe path",
        "xdiv  ckp ckn ip in qp qn idiv vddd vss lesca_div2",
        "xbi   ip in stb0  stb180 vddb vss lesca_cml2cmos",
        "xbq   qp qn stb90 stb270 vddb vss lesca_cml2cmos",
        "",
        "* strobe loads",
        *(f"xphy{index} {phase} vss cap_cmim w=8.16u l=8.16u" for index, phase in enumerate(PHASES)),
        *(f"xdum{index} {phase} vss cap_cmim w=5.16u l=5.16u" for index, phase in enumerate(PHASES) if index),
        *(f"xwire{index} {phase} vss cap_cmim w=2.58u l=2.58u" for index, phase in enumerate(PHASES)),
        "",
        "* divide-by-16 on STB0, released after the divider starts",
        f"vrst  rsrc  0     pwl(0 0 {RELEASE:g} 0 {RELEASE + 50e-12:g} {{vdd}})",
        "rrst  rsrc  rstn  50",
        "xcnt  stb0 rstn fb fbb s0 s1 s2 s3 s4 s5 s6 s7 vddc vss lesca_div16",
        "xwfb  fb    vss   cap_cmim w=1.83u l=1.83u",
        "xwfbb fbb   vss   cap_cmim w=1.83u l=1.83u",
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
        f"save v(ckp) v(ckn) v(ip) v(in) {names} v(fb) i(vmdiv) i(vmbuf) i(vmcnt)",
        f"tran {STEP:g} {STOP:g} 0 {STEP:g}",
        f"meas tran idiv_avg avg i(vmdiv) from={SETTLE:g} to={STOP:g}",
        f"meas tran ibuf_avg avg i(vmbuf) from={SETTLE:g} to={STOP:g}",
        f"meas tran icnt_avg avg i(vmcnt) from={SETTLE:g} to={STOP:g}",
        "let clock = v(ckp) - v(ckn)",
        "let master = v(ip) - v(in)",
        f"wrdata quad.txt clock master {names} v(fb)",
        ".endc",
    ]
    return "\n".join(lines)


# ---------------------------------------------------------------- figures
def figures(conditions, log):
    currents = spicebench.measures(log, ["idiv_avg", "ibuf_avg", "icnt_avg"])
    try:
        waves = waveform.read_named(conditions.folder / "quad.txt", ["clock", "master", *PHASES, "fb"],
                                    quadmeasure.MeasureError)
        level = conditions.vdd / 2
        time = waves["time"]
        rises = [quadmeasure.crossings(time, waves[phase], level, True, SETTLE) for phase in PHASES]
        falls = [quadmeasure.crossings(time, waves[phase], level, False, SETTLE) for phase in PHASES]
        rising = quadmeasure.spacings_deg(rises)
        falling = quadmeasure.spacings_deg(falls)
        duties = [quadmeasure.duty_pct(time, waves[phase], level, SETTLE) for phase in PHASES]
        clock = quadmeasure.crossings(time, waves["clock"], 0.0, True, SETTLE)
        master = quadmeasure.crossings(time, waves["master"], 0.0, True, SETTLE)
        latency = quadmeasure.delay(clock, master) + quadmeasure.delay(master, rises[0])
        counted = quadmeasure.crossings(time, waves["fb"], level, True, RELEASE)
    except quadmeasure.MeasureError as error:
        raise spicebench.BenchError(str(error)) from None
    if counted.size < 1:
        raise spicebench.BenchError("lesca_div16 gave no output edge after its release")

    power = {name: conditions.vdd * currents[name] * 1e3 for name in currents}
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"quad {conditions.corner}: rising spacings "
          + " ".join(f"{value:.3f}" for value in rising) + " deg, falling "
          + " ".join(f"{value:.3f}" for value in falling) + " deg, duty "
          + " ".join(f"{value:.2f}" for value in duties) + " %, CKP to STB0 rising "
          + f"{latency * 1e12:.1f} ps, power div2 {power['idiv_avg']:.3f} strobe path {power['ibuf_avg']:.3f} "
          + f"div16 {power['icnt_avg']:.3f} mW, ngspice CPU {cpu.ru_utime + cpu.ru_stime:.1f} s", file=sys.stderr)

    spicebench.figure("error_deg", quadmeasure.worst_error_deg(rising, falling))
    spicebench.figure("duty_worst_pct", quadmeasure.worst_duty(duties))
    spicebench.figure("power_mw", power["idiv_avg"] + power["ibuf_avg"])
    spicebench.figure("cpu_s", cpu.ru_utime + cpu.ru_stime)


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
