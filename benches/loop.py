# ============================================================================
# loop.py  whole transistor loop from a warm start
# ============================================================================
"""Closed loop of lesca_pll on transistors with lesca_ctrl in d_cosim (schematic).

The bench finds the band and integral that give 3.2 GHz from its own settled DCO runs and
the detector's balance point from its own bisection, places the reference so that the
placed first feedback edge lands 30 ps late, and runs until 60 cycles after the lock output
rises, 300 cycles at most. Diagnostics go to stderr.
"""

import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import bbpd, dcomeasure, loopmeasure, spicebench, waveform   # noqa: E402
from benches.mixedmeasure import balance_ps, bisect                  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
COSIM = ROOT / "build" / "cosim" / "lesca_loop_cosim.so"
WRAPPER = ROOT / "benches" / "cosim" / "lesca_loop_cosim.sv"

# ---------------------------------------------------------------- loop
F_REF           = 100e6
F_DCO           = 3.2e9
CYCLES          = 300
HOLD            = 60
RESET_AT        = 5e-9
FINE_BITS       = 9
START_DELAY     = 1e-9

# ---------------------------------------------------------------- start and placement
FAST_PERIOD   = 2e-9
FAST_FROM     = 6e-9
DCO_WAIT      = 160e-9
MOVE_AT       = 8.5e-9
LATE_FROM     = 6.5e-9
DIVIDE        = 32
PERIOD_CYCLES = 64
PERIOD_WINDOW = 21e-9
FIRST_ERROR   = 30e-12
PLACE_WITHIN  = 5e-12
LOGIC_RUN     = 200e-9

# ---------------------------------------------------------------- bridges
ADC_DELAY   = "10p"
LOGIC_DELAY = "150p"
DAC_EDGE    = "50p"

# ---------------------------------------------------------------- DCO runs
DCO_STEP     = 6.25e-12
DCO_STOP     = 4.5e-9
DCO_SETTLE   = 2e-9
BAND_GUESS   = 16
BAND_STEP    = 19.4e6
FINE_LOW     = 4
FINE_HIGH    = 60
BAND_RUNS    = 4

# ---------------------------------------------------------------- settled swing
SWING_STOP    = 18e-9
SWING_FROM    = 12e-9
SWING_LONG    = 40e-9
SWING_LATE    = 30e-9
SETTLED_DIODE = 0.1e-3
SETTLED_SWING = 0.003
SWING_KICK    = 0.04
SWING_RUNS    = 5
TAIL_GATE     = "xpll.xdco.xtail.ng"
TAIL_DIODE    = "xpll.xdco.xtail.nd"
# The gate's mean under oscillation sits 1.5 to 1.9 mV above its .ic at typical and slow and
# 0.4 mV below at fast, and follows the .ic one to one (extracted core).
GATE_JUMP     = 1.6e-3
GATE_GAIN     = 1.0
GATE_WITHIN   = 0.4e-3
# First guess of the kick. The tank's first cycle then swings 7% above its later swing at fast
# and 3% below at slow, and a read from 2 ns saw a fast DCO 0.22 MHz below its later frequency,
# so the same runs scale the kick until the first two cycles swing within KICK_WITHIN of the window.
KICK_SHARE    = 0.106
KICK_WITHIN   = 0.01
KICK_WINDOW   = 2 / F_DCO

# ---------------------------------------------------------------- detector runs
STROBE_PERIOD = 1 / (F_DCO / 2)
STROBE_EDGE   = 30e-12
BBPD_RELEASE  = 0.2e-9
BBPD_RUNS     = 14
BBPD_BRACKET  = 100e-12
BBPD_WINDOW   = 5e-9
PULL_FAR      = 250e-12
PULL_LATE     = (85e-12, 150e-12, 200e-12)
PULL_MERGE    = 0.5e-12

PLL_PORTS = (["REFIN", "STB0", "STB90", "STB180", "STB270", "CLK_REF", "PD_EARLY"]
             + [f"S{k}" for k in range(8)] + [f"B{k}" for k in range(5)] + [f"F{k}" for k in range(64)]
             + ["BIAS_EN", "DCO_EN", "DIV_RST_N", "VDD", "VSS"])
DCO_LEAVES = ["lesca_coil", "lesca_dco"]
LOGIC_INPUTS = tuple(["d_warm"] + [f"d_wint{k}" for k in range(15, -1, -1)] + [f"d_wband{k}" for k in range(4, -1, -1)]
                     + [f"d_s{k}" for k in range(7, -1, -1)] + ["d_pd", "d_rstn", "d_clk"])


def wrap(words, width=12, lead="+ "):
    words = list(words)
    return "\n".join(lead + " ".join(words[i:i + width]) for i in range(0, len(words), width))


def integral_word(integral):
    """The warm integral in fine units as the 16-bit word with 9 fraction bits."""
    word = int(round(integral * (1 << FINE_BITS)))
    if not 0 <= word <= 64 << FINE_BITS:
        raise spicebench.BenchError(f"integral {integral} lies outside 0 to 64")
    return word


# ============================================================================
# logic and loop decks
# ============================================================================
def warm_levels(band, integral):
    """Levels that the deck ties on the wrapper's warm inputs: the warm flag, integral word and band."""
    word = integral_word(integral)
    levels = {"d_warm": 1}
    levels.update({f"d_wint{k}": word >> k & 1 for k in range(16)})
    levels.update({f"d_wband{k}": band >> k & 1 for k in range(5)})
    return levels


def warm_writes(band, integral, source=WRAPPER):
    """Register writes of the warm start as (address, value), in order, read from the wrapper's write table
    and evaluated on the levels that the deck ties on its inputs.

    The wrapper makes them on its first edges after the reset synchroniser releases, one write an edge.
    """
    try:
        text = Path(source).read_text()
    except OSError as error:
        raise spicebench.BenchError(f"wrapper {source}: {error}") from None
    din = sum(1 << (len(LOGIC_INPUTS) - 1 - LOGIC_INPUTS.index(name))
              for name, level in warm_levels(band, integral).items() if level)
    steps = re.findall(r"(\d+)'d(\d+):\s*begin\s+reg_addr\s*=\s*4'h([0-9a-fA-F]+);\s*reg_wdata\s*=\s*([^;]+);\s*end",
                       text)
    stops = set(re.findall(r"write_step\s*!=\s*\d+'d(\d+)", text))
    if not steps or [int(step) for _, step, _, _ in steps] != list(range(len(steps))) or stops != {str(len(steps))}:
        raise spicebench.BenchError(f"wrapper {source}: no write table of steps 0 to n - 1 ending at n")
    return [(int(address, 16), wrapper_value(expression, din, source)) for _, _, address, expression in steps]


def wrapper_value(expression, din, source):
    """Value of a write in the wrapper's table: sized constants and din slices, alone or concatenated."""
    parts = [part.strip() for part in expression.strip().strip("{}").split(",")]
    value = 0
    for part in parts:
        constant = re.fullmatch(r"(\d+)'([hdb])([0-9a-fA-F_]+)", part)
        field = re.fullmatch(r"din\[(\d+)(?::(\d+))?\]", part)
        if constant:
            width = int(constant.group(1))
            number = int(constant.group(3).replace("_", ""), {"h": 16, "d": 10, "b": 2}[constant.group(2)])
        elif field:
            high = int(field.group(1))
            low = int(field.group(2) or high)
            width = high - low + 1
            number = din >> low & ((1 << width) - 1)
        else:
            raise spicebench.BenchError(f"wrapper {source}: cannot evaluate the write value {expression.strip()!r}")
        value = value << width | number
    if not 0 <= value <= 0xFFFF:
        raise spicebench.BenchError(f"wrapper {source}: write value {expression.strip()!r} is wider than 16 bits")
    return value


def logic_lines(vdd, band, integral, library=COSIM):
    """d_cosim instance of the logic and its bridges. Buses are listed MSB first, as vlnggen maps them."""
    inputs = list(LOGIC_INPUTS)
    outputs = (["d_zero1", "d_zero0", "d_pdq", "d_gear1", "d_gear0", "d_cal_fail", "d_lol", "d_locked",
                "d_div_rst_n", "d_dco_en", "d_bias_en"] + [f"d_band{k}" for k in range(4, -1, -1)]
               + [f"d_fine{k}" for k in range(63, -1, -1)])
    levels = warm_levels(band, integral)
    ones = [name for name, level in levels.items() if level]
    zeros = [name for name, level in levels.items() if not level]
    driven = [f"d_fine{k}" for k in range(64)] + [f"d_band{k}" for k in range(5)] + \
        ["d_bias_en", "d_dco_en", "d_div_rst_n"]
    analog = [f"F{k}" for k in range(64)] + [f"B{k}" for k in range(5)] + ["BIAS_EN", "DCO_EN", "DIV_RST_N"]
    lines = [
        f'.model lesca_logic d_cosim simulation="{library}" delay=1p',
        "Alogic [",
        wrap(inputs, lead="+   "),
        "+ ] [",
        wrap(outputs, lead="+   "),
        "+ ] lesca_logic",
        "",
        "* warm band and integral",
        *[f"Ahi_{name} {name} logic_one" for name in ones],
        *[f"Alo_{name} {name} logic_zero" for name in zeros],
        ".model logic_one d_pullup",
        ".model logic_zero d_pulldown",
        "",
        "* analog to logic",
        "Aadc [CLK_REF PD_EARLY rst_n S0 S1 S2 S3 S4 S5 S6 S7]",
        "+ [d_clk d_pd d_rstn d_s0 d_s1 d_s2 d_s3 d_s4 d_s5 d_s6 d_s7] logic_in",
        f".model logic_in adc_bridge in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} "
        f"rise_delay={ADC_DELAY} fall_delay={ADC_DELAY}",
        "",
        "* logic to analog, clock-to-output delay then the driver edge",
        *[f"Adly_{name} {name} {name}_q logic_out" for name in driven],
        f".model logic_out d_buffer rise_delay={LOGIC_DELAY} fall_delay={LOGIC_DELAY}",
        "Adac [",
        wrap([f"{name}_q" for name in driven], lead="+   "),
        "+ ] [",
        wrap(analog, lead="+   "),
        "+ ] logic_dac",
        f".model logic_dac dac_bridge out_low=0 out_high={vdd:.4g} t_rise={DAC_EDGE} t_fall={DAC_EDGE}",
    ]
    return "\n".join(lines)


def loop_body(vdd, band, integral, ref_delay, cycles, record, library=COSIM, options="klu xtrtol=7",
              tmax=None, kick=0.04, start=None):
    """Top level of a closed-loop run: supplies through 1 ohm, reference through 50 ohm, logic in d_cosim.

    The reference runs at 100 MHz from ref_delay, so the start of lesca_ctrl, which turns the
    bias and the DCO off after reset, takes its full length here. placed_body keeps it short.
    """
    period = 1 / F_REF
    stop = START_DELAY + cycles * period + 2e-9
    tmax = tmax or 1 / (50 * F_DCO)
    ports = [name if name not in ("VDD", "VSS") else name.lower() + "a" for name in PLL_PORTS]
    fine = " ".join(f"d_fine{k}" for k in range(64))
    lines = [
        "* ---------------------------------------------------------------- supplies",
        f"Vdd    vdd_src 0 {vdd:.4g}",
        "Rdd    vdd_src vdda 1",
        "Rss    vssa    0    1",
        "",
        "* ---------------------------------------------------------------- reference and reset",
        f"Vref   ref_src 0 PULSE(0 {vdd:.4g} {ref_delay!r} 100p 100p {period / 2 - 100e-12!r} {period!r})",
        "Rref   ref_src REFIN 50",
        f"Vrst   rst_n   0 PWL(0 0 {RESET_AT!r} 0 {RESET_AT + 100e-12!r} {vdd:.4g})",
        "",
        "* ---------------------------------------------------------------- loop",
        "Xpll",
        wrap(ports),
        "+ lesca_pll",
        "",
        "* ---------------------------------------------------------------- logic",
        logic_lines(vdd, band, integral, library),
        "",
        "* ---------------------------------------------------------------- run",
        "* Bias, tail and tank start from the enabled operating point, which lesca_ctrl",
        "* leaves at reset by turning the bias and the DCO off.",
        *[f".ic v({node})={value:.6g}" for node, value in sorted((start or {}).items())
          if node not in ("xpll.dcop", "xpll.dcon")],
        f".ic v(xpll.dcop)={vdd + kick:.4g} v(xpll.dcon)={vdd - kick:.4g}",
        f".options method=trap {options}",
        ".save v(CLK_REF) v(xpll.fb)",
        ".control",
        "set num_threads=1",
        f"tran 1p {stop!r} 0 {tmax!r}",
        f"wrdata {record}.txt v(CLK_REF) v(xpll.fb)",
        f"eprvcd d_locked d_gear1 d_gear0 d_div_rst_n {fine} > {record}.vcd",
        ".endc",
    ]
    return "\n".join(lines)


# ============================================================================
# operating point for the warm start
# ============================================================================
def op_body(vdd, band, integral, record):
    """lesca_pll enabled at fixed codes with the divider in reset, for its operating point."""
    return "\n".join([
        f"Vdd    vdd_src 0 {vdd:.4g}",
        "Rdd    vdd_src vdda 1",
        "Rss    vssa    0    1",
        *fixed_codes(vdd, band, round(integral)),
        *pll_instance(),
        ".options klu",
        ".control",
        "set num_threads=1",
        "op",
        f"print all > {record}.txt",
        ".endc",
    ])


def warm_node(name):
    """Nodes of the bias, the tail and their two currents, which settle slowest after an enable.

    Nodes inside kit devices are left out, since an .ic there can make the first time point singular.
    """
    parts = name.split(".")
    if "#" in name or parts[0] != "xpll" or parts[-1].startswith("x") or parts[-1] == "enb":
        return False
    return (len(parts) == 3 and parts[1] == "xbias") or (len(parts) == 4 and parts[1:3] == ["xdco", "xtail"]) \
        or name in ("xpll.idco", "xpll.idiv", "xpll.xdco.tail")


def operating_point(conditions, band, integral):
    """Voltages of the warm nodes of lesca_pll, enabled at the warm codes, for the .ic of a loop run."""
    name = "loop_op"
    spicebench.run(conditions, name, conditions.deck("lesca_pll operating point",
                                                     op_body(conditions.vdd, band, integral, name),
                                                     DCO_LEAVES + ["lesca_pll"]))
    path = conditions.folder / f"{name}.txt"
    found = {}
    for line in path.read_text().splitlines() if path.is_file() else []:
        words = line.replace("=", " ").split()
        if len(words) == 2 and warm_node(words[0]):
            try:
                found[words[0]] = float(words[1])
            except ValueError:
                continue
    if len(found) < 8:
        raise spicebench.BenchError(f"operating point run gave {len(found)} bias node voltages")
    return found


# ============================================================================
# DCO band and integral
# ============================================================================
def fixed_codes(vdd, band, units):
    """DC drive of the logic nets: band, fine thermometer, enables on, divider in reset, reference low."""
    drive = {f"F{k}": vdd if k < units else 0.0 for k in range(64)}
    drive.update({f"B{k}": vdd if band >> k & 1 else 0.0 for k in range(5)})
    drive.update({"BIAS_EN": vdd, "DCO_EN": vdd, "DIV_RST_N": 0.0, "REFIN": 0.0})
    return [f"V{name} {name} 0 {value:.4g}" for name, value in drive.items()]


def pll_instance():
    ports = [name if name not in ("VDD", "VSS") else name.lower() + "a" for name in PLL_PORTS]
    return ["Xpll", wrap(ports), "+ lesca_pll"]


def dco_body(vdd, band, units, record, stop=None, start=None):
    """lesca_pll at fixed codes, so that the DCO sees the loop's loads and supply.

    start holds the .ic of the settled swing. Without it the tank starts from a small kick.
    """
    start = start or {"xpll.dcop": vdd + SWING_KICK, "xpll.dcon": vdd - SWING_KICK}
    return "\n".join([
        f"Vdd    vdd_src 0 {vdd:.4g}",
        "Rdd    vdd_src vdda 1",
        "Rss    vssa    0    1",
        *fixed_codes(vdd, band, units),
        *pll_instance(),
        ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in sorted(start.items())),
        ".options method=trap klu",
        f".save v(xpll.dcop) v(xpll.dcon) v({TAIL_GATE}) v({TAIL_DIODE})",
        ".control",
        "set num_threads=1",
        f"tran 1p {stop or DCO_STOP!r} 0 {DCO_STEP!r}",
        f"wrdata {record}.txt v(xpll.dcop)-v(xpll.dcon) v(xpll.dcop)+v(xpll.dcon) v({TAIL_GATE}) v({TAIL_DIODE})",
        ".endc",
    ])


def swing_figures(time, differential, total, gate, diode, settle, until=None):
    """Frequency, peak differential swing, common mode, and the mean tail gate and tail diode between
    settle and until (the end of the record without it)."""
    if until is not None:
        inside = time <= until
        time, differential, total, gate, diode = (values[inside] for values in (time, differential, total, gate,
                                                                                  diode))
    return {"frequency": dcomeasure.crossing_frequency(time, differential, settle, cycles=3),
            "amplitude": dcomeasure.peak_swing(time, differential, settle),
            "common_mode": 0.5 * dcomeasure.cycle_mean(time, total, differential, settle),
            "tail_gate": dcomeasure.cycle_mean(time, gate, differential, settle),
            "tail_diode": dcomeasure.cycle_mean(time, diode, differential, settle)}


def start_amplitude(time, differential, window=KICK_WINDOW):
    """Half the peak-to-peak tank difference over the first window of a run."""
    inside = np.asarray(time) <= window
    return dcomeasure.peak_swing(np.asarray(time)[inside], np.asarray(differential)[inside])


def dco_run(conditions, name, band, units, stop, start, settle, halves=False):
    """One fixed-code DCO run: its swing figures after settle, and with halves those of each half of
    that window as well."""
    spicebench.run(conditions, name, conditions.deck(f"lesca_pll DCO at band {band} fine {units}",
                                                     dco_body(conditions.vdd, band, units, name, stop, start),
                                                     DCO_LEAVES + ["lesca_pll"]))
    try:
        columns = waveform.read_pairs(conditions.folder / f"{name}.txt", 4, dcomeasure.MeasureError)
        figures = swing_figures(*columns, settle)
        figures["start_amplitude"] = start_amplitude(*columns[:2])
        if halves:
            middle = 0.5 * (settle + columns[0][-1])
            figures["halves"] = (swing_figures(*columns, settle, middle), swing_figures(*columns, middle))
        return figures
    except dcomeasure.MeasureError as error:
        raise spicebench.BenchError(f"DCO run {name}: {error}") from None


def settled_within(halves, diode_within=SETTLED_DIODE, swing_within=SETTLED_SWING):
    """True when the tail diode and the swing agree between the two halves of a run's window."""
    first, second = halves
    return abs(second["tail_diode"] - first["tail_diode"]) <= diode_within and \
        abs(second["amplitude"] - first["amplitude"]) <= swing_within * first["amplitude"]


# ============================================================================
# settled swing
# ============================================================================
SWINGS = {}


def swing_start(vdd, swing, gate, kick=KICK_SHARE):
    """.ic of a DCO run that starts on the settled swing.

    The .ic holds the tank nodes at DC, so the coil carries a current set by its series
    resistance and the tank starts well above the differential step. kick times the
    settled amplitude lands near it. The tail gate sits behind a 1.3 us filter and would
    not settle within the run, so it gets its own .ic, set below its target by the jump
    that the start of the oscillation couples onto it.
    """
    half = 0.5 * kick * swing["amplitude"]
    return {"xpll.dcop": swing["common_mode"] + half, "xpll.dcon": swing["common_mode"] - half, TAIL_GATE: gate}


def swing_key(conditions):
    return str(conditions.folder), conditions.corner


def settled_swing(conditions):
    """Settled swing of the corner, once a bench: amplitude, common mode and tail diode of a run at
    band 16 fine 32 from a plain kick, the tail gate .ic that lands the gate on that diode voltage, and
    the short read at the same codes.

    The plain kick starts the coil near the settled swing, which is reached within about 12 ns at
    every corner, so the run reads from 12 to 18 ns. It is run again to 40 ns, read from 30 ns, when
    the tail diode or the swing still moves between the two halves of that window.

    In the product the tail's one-shot closes the bypass across the gate filter after the enable,
    so the gate settles on the diode's mean under oscillation. The run starts from its DC point
    with the bypass open, and its gate keeps the DC diode voltage behind the 1.3 us filter, about
    2.5 mV higher at typical, which reads some 0.7 MHz low. Its gate is therefore not the target.

    The short runs from the .ic then bring the gate's mean onto the diode's, and scale the kick by
    the window's swing over that of the first two cycles, until both agree. The tank's swing settles
    from the .ic with a time constant near 1.2 ns at fast, and its frequency follows the swing, so a
    read from 2 ns of a tank that started 7% high sat 0.22 MHz below the frequency that the same
    run held from 10 to 80 ns.
    """
    key = swing_key(conditions)
    if key in SWINGS:
        return SWINGS[key]
    name = f"loop_dco_b{BAND_GUESS}_f32_settle"
    settled = dco_run(conditions, name, BAND_GUESS, 32, SWING_STOP, None, SWING_FROM, halves=True)
    if not settled_within(settled["halves"]):
        first, second = settled["halves"]
        print(f"swing still moving from {SWING_FROM * 1e9:.0f} to {SWING_STOP * 1e9:.0f} ns (tail diode "
              f"{first['tail_diode']:.5f} then {second['tail_diode']:.5f} V); running to "
              f"{SWING_LONG * 1e9:.0f} ns", file=sys.stderr)
        settled = dco_run(conditions, f"{name}_long", BAND_GUESS, 32, SWING_LONG, None, SWING_LATE)
    settled.pop("halves", None)
    target = settled["tail_diode"]
    gate, kick = target - GATE_JUMP, KICK_SHARE
    for index in range(SWING_RUNS):
        start = swing_start(conditions.vdd, settled, gate, kick)
        short = dco_run(conditions, f"loop_dco_b{BAND_GUESS}_f32_swing{index}", BAND_GUESS, 32, DCO_STOP, start,
                        DCO_SETTLE)
        miss = target - short["tail_gate"]
        ratio = short["amplitude"] / short["start_amplitude"]
        print(f"swing {index}: tail gate .ic {gate:.5f} V, mean {short['tail_gate']:.5f} V against the diode's "
              f"{target:.5f} V; kick {kick:.4f}, first cycles {short['start_amplitude']:.4f} V against "
              f"{short['amplitude']:.4f} V; {short['frequency'] / 1e9:.6f} GHz", file=sys.stderr)
        if abs(miss) <= GATE_WITHIN and abs(ratio - 1) <= KICK_WITHIN:
            break
        gate += miss / GATE_GAIN
        kick *= ratio
    else:
        raise spicebench.BenchError(f"{SWING_RUNS} runs did not bring the tail gate within "
                                    f"{GATE_WITHIN * 1e3:.1f} mV of its settled mean and the first cycles' "
                                    f"swing within {KICK_WITHIN:.0%} of the window's")
    swing = dict(settled, start=start, kick=kick, gate_offset=settled["tail_gate"] - target,
                 reads={(BAND_GUESS, 32): short["frequency"]})
    SWINGS[key] = swing
    return swing


def dco_frequency(conditions, band, units, stop=None, settle=DCO_SETTLE):
    """DCO frequency at fixed codes, read on the settled swing of the corner."""
    swing = settled_swing(conditions)
    if stop is None and (band, units) in swing["reads"]:
        return swing["reads"][band, units]
    name = f"loop_dco_b{band}_f{units}" + ("_long" if stop else "")
    frequency = dco_run(conditions, name, band, units, stop, swing["start"], settle)["frequency"]
    if stop is None:
        swing["reads"][band, units] = frequency
    print(f"dco band {band} fine {units}: {frequency / 1e9:.6f} GHz", file=sys.stderr)
    return frequency


def find_band(conditions, signed=False):
    """Band whose fine range holds 3.2 GHz inside 4 to 60 units, and the integral that gives it.

    Each try measures both fine ends of a band. The next band comes from the band step seen
    between the tries, or from BAND_STEP before there are two. The fine bank is not linear,
    and the chord between the ends missed 3.2 GHz by 0.6 MHz at slow, so the integral is
    corrected by one more read at its nearest code.

    A fine bank whose code 64 raises the frequency stops the search, unless signed is set.
    The search then runs on the same reads with the chord of either sign, so that the model
    bench can measure a reversed bank as it behaves.
    """
    centre = dco_frequency(conditions, BAND_GUESS, 32)
    middles = {BAND_GUESS: centre}
    band = min(31, max(0, BAND_GUESS + round((centre - F_DCO) / BAND_STEP)))
    tried = {}
    for _ in range(BAND_RUNS):
        low = dco_frequency(conditions, band, 0)
        high = dco_frequency(conditions, band, 64)
        if not high < low:
            if not signed or high == low:
                raise spicebench.BenchError(f"band {band}: fine code 64 does not lower the frequency")
            print(f"band {band}: fine code 64 raises the frequency by {(high - low) / 1e6:.3f} MHz",
                  file=sys.stderr)
        integral = 64 * (low - F_DCO) / (low - high)
        tried[band] = integral
        if FINE_LOW <= integral <= FINE_HIGH:
            units = round(integral)
            return band, units + 64 * (dco_frequency(conditions, band, units) - F_DCO) / (low - high)
        middles[band] = 0.5 * (low + high)
        others = [other for other in middles if other != band]
        step = BAND_STEP
        if others:
            other = min(others, key=lambda value: abs(value - band))
            step = (middles[other] - middles[band]) / (band - other) or BAND_STEP
        move = round((middles[band] - F_DCO) / step)
        if move == 0:
            move = 1 if (integral > FINE_HIGH) == (high < low) else -1
        following = min(31, max(0, band + move))
        if following in tried:
            break
        band = following
    raise spicebench.BenchError(f"no band holds 3.2 GHz between fine {FINE_LOW} and {FINE_HIGH}: {tried}")


# ============================================================================
# detector balance point and its pull on the feedback edge
# ============================================================================
def bbpd_body(vdd, reference_at, record):
    """One decision of lesca_bbpd, clocked through lesca_refbuf, with D from lesca_div16 counting from reset."""
    # The logic captures pd_early on the falling reference edge, so a decision may take that long.
    stop = reference_at + BBPD_WINDOW
    high = STROBE_PERIOD / 2 - STROBE_EDGE
    return "\n".join([
        f"Vdd     vdd_src 0 {vdd:.4g}",
        "Rdd     vdd_src vdd 1",
        f"Vstb    stb_src 0 PULSE({vdd:.4g} 0 0.1n {STROBE_EDGE!r} {STROBE_EDGE!r} {high!r} {STROBE_PERIOD!r})",
        "Rstb    stb_src stb0 50",
        "XCstb   stb0 0 cap_cmim w=8.16u l=8.16u",
        f"Vrst    rst_src 0 PWL(0 0 {BBPD_RELEASE!r} 0 {BBPD_RELEASE + 50e-12!r} {vdd:.4g})",
        "Rrst    rst_src rstn 50",
        f"Vref    ref_src 0 PWL(0 0 {reference_at!r} 0 {reference_at + 100e-12!r} {vdd:.4g})",
        "Rref    ref_src refin 50",
        "Xdiv16  stb0 rstn fb fbb s0 s1 s2 s3 s4 s5 s6 s7 vdd 0 lesca_div16",
        "Xref    refin ck vdd 0 lesca_refbuf",
        "Xbbpd   ck fb fbb q qb vdd 0 lesca_bbpd",
        "Cwire_ck ck 0 10f",
        f".ic v(q)=0 v(qb)={vdd:.4g}",
        ".options method=trap",
        ".control",
        "set num_threads=1",

        # A sampler that never fires runs to the capture and fails the check that follows.
        bbpd.settle_control(vdd, stop, "xbbpd"),
        f"meas tran offset trig v(ck) val={vdd / 2:.4g} rise=1 targ v(fb) val={vdd / 2:.4g} rise=1",
        bbpd.settled_end("xbbpd"),
        ".endc",
    ])


def detector_run(conditions, name, reference_at):
    """One run of the detector deck; returns (early, t_fb - t_ck in s)."""
    log = spicebench.run(conditions, name, conditions.deck("lesca_bbpd decision",
                                                           bbpd_body(conditions.vdd, reference_at, name)))
    found = spicebench.measures(log, ["offset", "qend", "qbend", "odend", "odbend", "endtime"])
    decision = bbpd.settled_decision(found, conditions.vdd)
    if decision is None:
        raise spicebench.BenchError(
            f"run {name} made no full decision within {BBPD_WINDOW * 1e9:.1f} ns of the reference edge, where "
            f"the logic captures it (at {found['endtime'] * 1e9:.3f} ns Q {found['qend']:.3f} V, "
            f"QB {found['qbend']:.3f} V, OD {found['odend']:.3f} V, ODB {found['odbend']:.3f} V)")
    return decision, found["offset"]


# first feedback edge of the detector deck comes 8 strobe edges after the release
DETECTOR_NOMINAL = 0.1e-9 + STROBE_PERIOD / 2 + 7 * STROBE_PERIOD

NOMINAL_OFFSETS = {}
DETECTOR_POINTS = {}


def nominal_offset(conditions, name):
    """t_fb - t_ck of the detector deck with the reference at DETECTOR_NOMINAL.

    The balance bisection and the pull both start from this run, and its deck is the same for
    both, so a bench makes it once a folder and corner.
    """
    key = None if conditions is None else swing_key(conditions)
    if key in NOMINAL_OFFSETS:
        return NOMINAL_OFFSETS[key]
    _, offset = detector_run(conditions, name, DETECTOR_NOMINAL)
    if key is not None:
        NOMINAL_OFFSETS[key] = offset
    return offset


def balance_point(conditions):
    """Offset t_fb - t_ck in s at which the detector decides early and late equally often."""
    offsets = {}
    count = [1]

    def early(reference_at):
        name = f"loop_bbpd_{count[0]:02d}"
        count[0] += 1
        decision, offsets[reference_at] = detector_run(conditions, name, reference_at)
        return decision

    centre = DETECTOR_NOMINAL + nominal_offset(conditions, "loop_bbpd_00")
    late_at, early_at, _ = bisect(early, centre - BBPD_BRACKET, centre + BBPD_BRACKET, BBPD_RUNS)
    DETECTOR_POINTS[swing_key(conditions)] = [(offset, at + offset) for at, offset in offsets.items()]

    # mixedmeasure takes t_ck - t_d, positive when D leads
    return -balance_ps(-offsets[late_at], -offsets[early_at]) * 1e-12


# ============================================================================
# start schedule
# ============================================================================

def feedback_pull(conditions, balance_s, first_error_s=FIRST_ERROR):
    """The detector's pull on the feedback edge as a table over the offset t_fb - t_ck, in s.

    The detector loads its D input, so the feedback edge reaches VDD/2 later the closer the
    clock is to it, and the strobe of the detector deck is a source, so any move of its
    feedback edge against the reference source is that pull. pulls holds how much later the
    edge comes than with the clock at the balance point, at each of the increasing offsets.
    The table takes every run of the balance bisection at the corner, one run placed at the
    target offset balance_s + first_error_s itself, where the pull is steepest, and runs with
    the clock PULL_FAR after the edge and PULL_FAR and PULL_LATE before it. Runs less than
    PULL_MERGE apart are averaged, since the bisection's last runs differ by a few fs.
    """
    key = None if conditions is None else swing_key(conditions)
    nominal = nominal_offset(conditions, "loop_pull_probe")
    centre = DETECTOR_NOMINAL + nominal
    points = [(nominal, centre)] + DETECTOR_POINTS.get(key, [])

    # aim the target run with the pull that the bisection already shows
    target = balance_s + first_error_s
    offsets, edges = (np.array(values) for values in zip(*sorted(points)))
    aims = [("target", float(np.interp(target, offsets, edges)) - target if offsets.size > 1 else centre - target),
            ("early", centre - balance_s + PULL_FAR), ("late", centre - balance_s - PULL_FAR)]
    aims += [(f"late{round(offset * 1e12)}", centre - balance_s - offset) for offset in PULL_LATE]
    for label, reference_at in aims:
        _, offset = detector_run(conditions, f"loop_pull_{label}", reference_at)
        points.append((offset, reference_at + offset))
    return pull_table(points, balance_s)


def pull_table(points, balance_s):
    """(offset, edge) pairs of detector runs as the pull table of feedback_pull."""
    merged = []
    for offset, edge in sorted(points):
        if merged and offset - merged[-1][0][0] < PULL_MERGE:
            merged[-1].append((offset, edge))
        else:
            merged.append([(offset, edge)])
    offsets = np.array([np.mean([offset for offset, _ in group]) for group in merged])
    edges = np.array([np.mean([edge for _, edge in group]) for group in merged])
    if offsets.size < 2 or not offsets[0] < balance_s < offsets[-1]:
        raise spicebench.BenchError(f"the detector runs span offsets {offsets[0] * 1e12:.3f} to "
                                    f"{offsets[-1] * 1e12:.3f} ps, not the balance point")
    pulls = edges - np.interp(balance_s, offsets, edges)
    return {"offsets": [float(value) for value in offsets], "pulls": [float(value) for value in pulls]}


def pull_at(pull, offset):
    """Pull in s at the offset t_fb - t_ck, held at the ends of the table."""
    return float(np.interp(offset, pull["offsets"], pull["pulls"]))


def pull_lines(pull, name, offset):
    """Control lines that set the vector name to the pull at the vector offset, as pull_at gives it."""
    offsets, pulls = pull["offsets"], pull["pulls"]
    lines = [f"let {name} = {pulls[0]!r}"]
    for index in range(len(offsets) - 1):
        slope = (pulls[index + 1] - pulls[index]) / (offsets[index + 1] - offsets[index])
        lines += [f"if {offset} > {offsets[index]!r}",
                  f"  let {name} = {pulls[index]!r} + ({offset} - {offsets[index]!r}) * {slope!r}",
                  "end"]
    return lines + [f"if {offset} > {offsets[-1]!r}", f"  let {name} = {pulls[-1]!r}", "end"]


def start_edges(conditions):
    """Reference edges, counted from the one before the reset release, on which lesca_ctrl enables the
    DCO and starts gear 1, from a run of the logic alone on a 100 MHz reference."""
    name = "loop_logic_start"
    vdd = conditions.vdd
    period = 1 / F_REF
    loads = [f"F{k}" for k in range(64)] + [f"B{k}" for k in range(5)] + ["BIAS_EN", "DCO_EN", "DIV_RST_N"]
    body = "\n".join([
        f"Vref   CLK_REF 0 PULSE(0 {vdd:.4g} {START_DELAY!r} 100p 100p {period / 2 - 100e-12!r} {period!r})",
        f"Vrst   rst_n   0 PWL(0 0 {RESET_AT!r} 0 {RESET_AT + 100e-12!r} {vdd:.4g})",
        "Vpd    PD_EARLY 0 0",
        *[f"Vs{k}    S{k} 0 0" for k in range(8)],
        logic_lines(vdd, BAND_GUESS, 32.0),
        *[f"Rload_{node} {node} 0 1k" for node in loads],
        ".control",
        "set num_threads=1",
        f"tran 10p {LOGIC_RUN!r} 0 50p",
        f"eprvcd d_clk d_dco_en d_gear1 d_gear0 > {name}.vcd",
        ".endc",
    ])
    spicebench.run(conditions, name, conditions.deck("lesca_ctrl warm start alone", body))
    try:
        changes = loopmeasure.read_vcd(conditions.folder / f"{name}.vcd")
        clocks = [moment for moment, value in changes["d_clk"] if value == 1]
        dco_on = [moment for moment, value in changes["d_dco_en"] if value == 1]
        gear = loopmeasure.level_at(changes["d_gear0"], [LOGIC_RUN])[0]
    except (KeyError, loopmeasure.MeasureError) as error:
        raise spicebench.BenchError(f"logic start run: {error}") from None
    geared = [moment for moment, value in changes["d_gear0"] if value == 1]
    if not dco_on or not geared or gear != 1:
        raise spicebench.BenchError("the logic alone did not enable the DCO and start gear 1")

    # the edge that caused each change
    def edge(moment):
        return max(index for index, clock in enumerate(clocks) if clock <= moment)

    return edge(dco_on[0]), edge(geared[0])


def reference_schedule(dco_edge, acquire_edge, wait=DCO_WAIT):
    """Rising edges of the start source, and the first edge of the 100 MHz source.

    The register writes and the bias wait run on a fast reference, since the transistor loop
    costs the same CPU a ns whatever it does. The DCO wait is stretched to wait, because the
    tank restarts from rest when the logic enables it, and the tail's boost ends 80 ns after
    the enable (90 ns at slow). The boost's end leaves the DCO 0.7 MHz high, which decays
    with a time constant near 20 ns at typical and more slowly at slow. A 140 ns wait left
    the DCO 0.51 MHz above its warm integral's read at slow, against 0.07 MHz with 160 ns.
    """
    if not 0 < dco_edge < acquire_edge:
        raise spicebench.BenchError(f"the DCO is enabled on edge {dco_edge} and gear 1 starts on {acquire_edge}")
    edges = [START_DELAY] + [FAST_FROM + (k - 1) * FAST_PERIOD for k in range(1, dco_edge + 1)]
    enabled = edges[-1]
    steps = acquire_edge - dco_edge
    edges += [enabled + wait * k / steps for k in range(1, steps)]
    return edges, enabled + wait


def reference_lines(vdd, edges, main):
    """Start source in series with the 100 MHz source, both behind 50 ohm."""
    period = 1 / F_REF
    edge, high = 100e-12, FAST_PERIOD / 2 - 100e-12
    points = [(0.0, 0.0)]
    for moment in edges:
        points += [(moment, 0.0), (moment + edge, vdd), (moment + edge + high, vdd), (moment + 2 * edge + high, 0.0)]
    return [
        "Vstart ref_mid 0 PWL(",
        wrap([f"{moment:.8g} {level:.4g}" for moment, level in points], width=4),
        "+ )",
        f"Vref   ref_src ref_mid PULSE(0 {vdd:.4g} {main!r} {edge!r} {edge!r} {period / 2 - edge!r} {period!r})",
        "Rref   ref_src REFIN 50",
    ]


# ============================================================================
# closed loop from a placed reference
# ============================================================================
def placed_body(vdd, band, integral, edges, main, cycles, record, balance_s, first_error_s=FIRST_ERROR,
                library=COSIM, tmax=None, options="klu xtrtol=7", hold=None, pull=None):
    """Closed loop from a warm start, with the reference placed inside the run.

    The run stops on the first feedback edge and moves the 100 MHz source so that the second
    feedback edge lands first_error_s after the balance point. That edge is expected where the
    tank's 32nd rising crossing after the first edge's last one comes, plus the divider's lag
    at the first edge. The source is moved MOVE_AT after its rising edge next to the first
    feedback edge, while it is low before and after the move, so that no edge is lost or
    doubled. By then the codes that the logic set on that edge and on the fall after it
    drive the tank, so the crossings up to the move are counted and only the few after it
    are taken at the period measured from LATE_FROM on. The modulator can step the fine code
    on every half cycle, and a period taken before the first edge misses such a step by about
    2 ps a unit. Where the new waveform would be high at the move, the source is left alone
    and the run prints moved = 0, which check_moved turns into an error.

    pull (from feedback_pull) adds the detector's pull at the target offset less that at the
    first edge's own offset, since the divider's lag follows the pull and the first edge may
    fall anywhere near its reference.

    With hold, the run ends hold cycles after the lock output rises, or after cycles.

    lesca_div16's output stage keeps its operating-point state until the strobe clocks its
    reset, and the operating point can leave the output high, so the run first waits for the
    output to be low and only then for its rising edge.
    """
    period = 1 / F_REF
    stop = main + (cycles + 2.5) * period
    tmax = tmax or 1 / (50 * F_DCO)
    level = f"{vdd / 2:.4g}"
    edge = 100e-12
    fine = " ".join(f"d_fine{k}" for k in range(64))
    bands = " ".join(f"d_band{k}" for k in range(5))
    monitor = [
        "",
        "* lock monitor of the bench, for the early end of the run",
        "Alock_monitor [d_locked] [lock_monitor] lock_monitor",
        f".model lock_monitor dac_bridge out_low=0 out_high={vdd:.4g} t_rise={DAC_EDGE} t_fall={DAC_EDGE}",
    ] if hold else []
    early = [
        "",
        "* end the run hold cycles after the lock output rises",
        "delete all",
        f"stop when v(lock_monitor) > {level}",
        "resume",
        f"let finish = time[length(time) - 1] + {hold * period + 0.5 * period!r}",
        "delete all",
        "stop when time > $&finish",
        "resume",
    ] if hold else ["delete all", "resume"]
    return "\n".join([
        "* ---------------------------------------------------------------- supplies",
        f"Vdd    vdd_src 0 {vdd:.4g}",
        "Rdd    vdd_src vdda 1",
        "Rss    vssa    0    1",
        "",
        "* ---------------------------------------------------------------- reference and reset",
        *reference_lines(vdd, edges, main),
        f"Vrst   rst_n   0 PWL(0 0 {RESET_AT!r} 0 {RESET_AT + 100e-12!r} {vdd:.4g})",
        "",
        "* ---------------------------------------------------------------- loop",
        *pll_instance(),
        "",
        "* ---------------------------------------------------------------- logic",
        logic_lines(vdd, band, integral, library),
        *monitor,
        "",
        "* ---------------------------------------------------------------- run",
        f".options method=trap {options}",
        ".save v(CLK_REF) v(xpll.fb) v(xpll.dcop) v(xpll.dcon)" + (" v(lock_monitor)" if hold else ""),
        ".control",
        "set num_threads=1",
        f"stop when v(xpll.fb) < {level}",
        f"tran 1p {stop!r} 0 {tmax!r}",
        "delete all",
        f"stop when v(xpll.fb) > {level}",
        "resume",
        "",
        "* first feedback edge, its offset from the reference and the tank before it",
        "* meas keeps 7 digits, 0.1 ps at 200 ns, so the placement adds up intervals measured as such.",
        f"meas tran fb_first when v(xpll.fb)={level} rise=1",
        f"meas tran ck_last when v(CLK_REF)={level} rise=last",
        f"meas tran first_after trig v(CLK_REF) val={level} rise=last targ v(xpll.fb) val={level} rise=1",
        f"let source_ck = {main!r} + floor((ck_last - {main!r}) / {period!r} + 0.5) * {period!r}",
        "let first_offset = first_after",
        f"if first_offset > {period / 2!r}",
        f"  let first_offset = first_offset - {period!r}",
        "end",
        "let tank = v(xpll.dcop) - v(xpll.dcon)",
        f"meas tran first_lag trig tank val=0 rise=last targ v(xpll.fb) val={level} rise=1",
        f"let window = fb_first - {PERIOD_WINDOW!r}",
        f"meas tran dco_span trig tank val=0 rise=1 td=$&window targ tank val=0 rise={PERIOD_CYCLES + 1} td=$&window",
        f"let dco_period = dco_span / {PERIOD_CYCLES}",
        "",
        "* detector pull at the target less that at the first edge",
        *(pull_lines(pull, "pull_first", "first_offset") if pull else ["let pull_first = 0.0"]),
        f"let pull = {pull_at(pull, balance_s + first_error_s) if pull else 0.0!r} - pull_first",
        f"let source_edge = {main!r} + floor((fb_first - {main!r}) / {period!r} + 0.5) * {period!r}",
        f"let move = source_edge + {MOVE_AT!r}",
        "let first_at = fb_first - first_lag - dco_period / 2",
        "print fb_first first_offset first_lag dco_period pull_first pull move",
        "",
        "* count the tank cycles up to the move, with the second half's code in force",
        "delete all",
        "stop when time > $&move",
        "resume",
        "let tank_now = v(xpll.dcop) - v(xpll.dcon)",
        "meas tran tank_span trig tank_now val=0 rise=1 td=$&first_at targ tank_now val=0 rise=last",
        f"let late_at = source_edge + {LATE_FROM!r}",
        "meas tran late_span trig tank_now val=0 rise=1 td=$&late_at targ tank_now val=0 rise=last",
        "let late_cycles = floor(late_span / dco_period + 0.5)",
        "let late_period = late_span / late_cycles",
        "let counted = floor(tank_span / dco_period + 0.5)",
        f"let to_placed = tank_span + ({DIVIDE} - counted) * late_period + pull",
        f"let target = source_ck + first_after + to_placed - {balance_s!r} - {first_error_s!r}",
        f"let shifted = target - floor((target - {main!r}) / {period!r} + 0.5) * {period!r}",
        "",
        "* move the reference while the old and the new waveform are low",
        "* The pulse goes to alter as a vector, since $&shifted keeps 6 digits, 1 ps at 200 ns.",
        "let moved_pulse = vector(7) * 0",
        *[f"let moved_pulse[{index}] = {value}" for index, value in
          enumerate([f"{vdd:.4g}", "shifted", repr(edge), repr(edge), repr(period / 2 - edge), repr(period)], 1)],
        f"let new_phase = move - shifted - floor((move - shifted) / {period!r}) * {period!r}",
        "let moved = 0",
        f"if new_phase > {period / 2 + edge!r}",
        "  alter @vref[pulse] = moved_pulse",
        "  let moved = 1",
        "end",
        "print late_cycles late_period counted to_placed target shifted new_phase moved",
        *early,
        "",
        f"wrdata {record}.txt v(CLK_REF) v(xpll.fb) v(xpll.dcop)-v(xpll.dcon)",
        f"eprvcd d_locked d_gear1 d_gear0 d_div_rst_n d_pdq {bands} {fine} > {record}.vcd",
        ".endc",
    ])


def cycle_records(conditions, name):
    """Reference edges, feedback edges and the logic's outputs sampled at each reference edge."""
    folder = conditions.folder
    try:
        time, reference, feedback = waveform.read_pairs(folder / f"{name}.txt", 2, loopmeasure.MeasureError)
        changes = loopmeasure.read_vcd(folder / f"{name}.vcd")
        references = loopmeasure.edges(time, reference, conditions.vdd / 2)
        feedbacks = loopmeasure.edges(time, feedback, conditions.vdd / 2)
        for signal in ["d_locked", "d_gear1", "d_gear0"] + [f"d_fine{k}" for k in range(64)]:
            if signal not in changes:
                raise loopmeasure.MeasureError(f"{name}.vcd has no {signal}")
        locked = loopmeasure.level_at(changes["d_locked"], references)
        gear = [2 * high + low for high, low in zip(loopmeasure.level_at(changes["d_gear1"], references),
                                                    loopmeasure.level_at(changes["d_gear0"], references))]
        units = [loopmeasure.level_at(changes[f"d_fine{k}"], references) for k in range(64)]
    except loopmeasure.MeasureError as error:
        raise spicebench.BenchError(f"loop run {name}: {error}") from None
    return {"references": references, "feedbacks": feedbacks, "locked": locked, "gear": gear,
            "fine": [sum(levels) for levels in zip(*units)]}


def placed_run(conditions, name, band, integral, balance_s, cycles, first_error_s=FIRST_ERROR, minutes=120,
               options="klu xtrtol=7", hold=None, pull=None):
    """One closed-loop run from a placed reference; its records from the second feedback edge on and its CPU s."""
    dco_edge, acquire_edge = start_edges(conditions)
    edges, main = reference_schedule(dco_edge, acquire_edge)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    body = placed_body(conditions.vdd, band, integral, edges, main, cycles, name, balance_s, first_error_s,
                       options=options, hold=hold, pull=pull)
    log = spicebench.run(conditions, name, conditions.deck("lesca_pll closed loop", body, DCO_LEAVES + ["lesca_pll"]),
                         minutes=minutes)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    check_moved(log, name)
    return placed_records(conditions, name, balance_s), cpu


def check_moved(log, name):
    """BenchError unless the placed run's log shows the reference moved."""
    found = spicebench.measures(log, ["moved", "first_offset", "new_phase"])
    if found["moved"] != 1:
        raise spicebench.BenchError(
            f"run {name} left its reference unmoved: the new waveform is high {found['new_phase'] * 1e9:.3f} ns into "
            f"its period at the move, since the first feedback edge came {found['first_offset'] * 1e12:.1f} ps "
            f"after its reference edge")


def held_levels(changes, names, times):
    """Levels of the named signals just before each time, one list a signal."""
    levels = [loopmeasure.level_at(changes[name], times) for name in names]
    if any(level is None for signal in levels for level in signal):
        raise loopmeasure.MeasureError(f"{names[0]} has no value at an edge")
    return levels


def held_word(changes, names, times):
    """The named bits, LSB first, as a number at each time."""
    return [sum(level << k for k, level in enumerate(bits)) for bits in zip(*held_levels(changes, names, times))]


def held_count(changes, names, times):
    """How many of the named bits are high at each time."""
    return [sum(bits) for bits in zip(*held_levels(changes, names, times))]


def first_halves(rises, falls, nexts):
    """Midway from each rise of the reference to its next fall, or to the next rise without one;
    the modulator's first code of the cycle holds there."""
    rises, falls, nexts = (np.asarray(values, dtype=float) for values in (rises, falls, nexts))
    index = np.searchsorted(falls, rises, side="right")
    ends = nexts.copy()
    found = index < falls.size
    ends[found] = falls[index[found]]
    return 0.5 * (rises + np.minimum(ends, nexts))


def placed_records(conditions, name, balance_s):
    """Per-cycle records of a placed run, from the second feedback edge, which is the first placed one.

    Each cycle holds its reference and feedback edges, its time error, the lock output and gear at
    the reference edge, and for the interval to the next feedback edge the DCO cycles counted on
    the tank and the mean fine code of its two halves. dco_before_hz is the DCO frequency over the
    tank cycles that the placement measured, and unplaced_error_s the error of the first
    feedback edge against the reference before it was moved.

    The edge records cover every reference edge of the run from the one before the reset
    release: its error in ps (NaN without a feedback edge within half a period), and the
    decision and band that the logic holds until the next edge, and the fine code of the cycle's
    first half, read midway between the edge and the fall of the reference, which the model
    records (fine holds the mean of both halves of each feedback interval). placed_edge is the
    index there of the placed edge, fine_before the mean fine code over the tank cycles that the
    placement measured, before_window_s their start and end after the divider's release, and
    divider_lag_ps the time from the last rising tank crossing to each feedback edge from the
    first.
    """
    folder = conditions.folder
    try:
        time, reference, feedback, tank = waveform.read_pairs(folder / f"{name}.txt", 3, loopmeasure.MeasureError)
        changes = loopmeasure.read_vcd(folder / f"{name}.vcd")
        references = loopmeasure.edges(time, reference, conditions.vdd / 2)
        falls = loopmeasure.edges(time, reference, conditions.vdd / 2, rising=False)
        every = loopmeasure.edges(time, feedback, conditions.vdd / 2)
        feedbacks = every[1:]
        crossings = loopmeasure.edges(time, tank, 0.0)
        if feedbacks.size < 2:
            raise loopmeasure.MeasureError(f"{feedbacks.size + 1} feedback edges")
        before = loopmeasure.frequency_before(crossings, every[0], PERIOD_CYCLES)
        unplaced = every[0] - references[np.argmin(np.abs(references - every[0]))] - balance_s
        for signal in ["d_locked", "d_gear1", "d_gear0", "d_pdq"] + [f"d_fine{k}" for k in range(64)] + \
                [f"d_band{k}" for k in range(5)]:
            if signal not in changes:
                raise loopmeasure.MeasureError(f"{name}.vcd has no {signal}")
        paired = np.array([references[np.argmin(np.abs(references - moment))] for moment in feedbacks])
        held = np.append(references[1:], references[-1] + 1 / F_REF)
        window = crossings[crossings < every[0]][-1 - PERIOD_CYCLES:]
        releases = [moment for moment, value in changes.get("d_div_rst_n", []) if value == 1 and moment < every[0]]
        if not releases:
            raise loopmeasure.MeasureError("the divider is not released before the first feedback edge")
        edge_records = {
            "before_window_s": (float(window[0] - releases[-1]), float(window[-1] - releases[-1])),
            "fine_before": float(np.mean(held_count(changes, [f"d_fine{k}" for k in range(64)],
                                                    0.5 * (window[1:] + window[:-1])))),
            "divider_lag_ps": (every - crossings[np.maximum(np.searchsorted(crossings, every) - 1, 0)]) * 1e12,
            "edge_errors_ps": loopmeasure.time_errors(references, every, balance_s, 1 / F_REF),
            "edge_early": held_word(changes, ["d_pdq"], held),
            "edge_fine": held_count(changes, [f"d_fine{k}" for k in range(64)], first_halves(references, falls, held)),
            "edge_band": held_word(changes, [f"d_band{k}" for k in range(5)], held),
        }
        if np.any(np.abs(feedbacks - paired) >= 0.5 / F_REF):
            raise loopmeasure.MeasureError("a feedback edge has no reference edge within half a period")
        # the modulator holds one code in each half of the reference cycle
        halves = [feedbacks[:-1] + share / F_REF for share in (0.25, 0.75)]
        units = [[loopmeasure.level_at(changes[f"d_fine{k}"], moments) for k in range(64)] for moments in halves]
        locked = loopmeasure.level_at(changes["d_locked"], paired)
        gear = [2 * high + low for high, low in zip(loopmeasure.level_at(changes["d_gear1"], paired),
                                                    loopmeasure.level_at(changes["d_gear0"], paired))]
    except loopmeasure.MeasureError as error:
        raise spicebench.BenchError(f"loop run {name}: {error}") from None
    if any(None in levels for half in units for levels in half):
        raise spicebench.BenchError(f"loop run {name}: a fine bit has no value in a cycle")
    fine = np.mean([[sum(levels) for levels in zip(*half)] for half in units], axis=0)
    return {
        **edge_records,
        "placed_edge": int(np.argmin(np.abs(references - paired[0]))),
        "references": paired,
        "feedbacks": feedbacks,
        "errors_ps": (feedbacks - paired - balance_s) * 1e12,
        "dco_cycles": loopmeasure.counts_between(crossings, feedbacks),
        "fine": np.asarray(fine, dtype=float),
        "locked": locked,
        "gear": gear,
        "dco_before_hz": before,
        "unplaced_error_s": unplaced,
    }


def write_cycles(path, records):
    lines = ["cycle,error_ps,locked,gear,fine"]
    fine = list(records["fine"]) + [records["fine"][-1]]
    for cycle, error in enumerate(records["errors_ps"]):
        lines.append(f"{cycle},{error:.4f},{records['locked'][cycle]},{records['gear'][cycle]},{int(fine[cycle])}")
    Path(path).write_text("\n".join(lines) + "\n")


def bench():
    conditions = spicebench.Conditions()
    if not COSIM.is_file():
        raise spicebench.BenchError(f"{COSIM} is missing; build it with 'make cosim'")
    clock = resource.getrusage(resource.RUSAGE_CHILDREN)

    # band, integral and balance point
    band, integral = find_band(conditions)
    balance = balance_point(conditions)
    pull = feedback_pull(conditions, balance)
    print(f"band {band}, integral {integral:.3f}, balance {balance * 1e12:.3f} ps, pull at the target "
          f"{pull_at(pull, balance + FIRST_ERROR) * 1e12:.3f} ps", file=sys.stderr)

    # loop
    records, loop_cpu = placed_run(conditions, "loop_run", band, integral, balance, CYCLES, minutes=400,
                                   hold=HOLD, pull=pull)
    count = min(records["errors_ps"].size, CYCLES)
    errors = records["errors_ps"][:count]
    write_cycles(conditions.folder / "loop_cycles.csv", records)
    try:
        verdict = loopmeasure.judge(errors, records["locked"][:count])
    except loopmeasure.MeasureError as error:
        raise spicebench.BenchError(f"loop run: {error}") from None
    shift = loopmeasure.first_cycle(records["gear"], 2)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)

    spicebench.figure("locked", verdict["locked"])
    spicebench.figure("gear_shift_cycle", -1 if shift is None else shift)
    spicebench.figure("lock_rise_cycle", -1 if verdict["lock_rise_cycle"] is None else verdict["lock_rise_cycle"])
    spicebench.figure("cycles", count)
    spicebench.figure("first_error_ps", errors[0])
    spicebench.figure("final_error_ps", verdict["final_error_ps"])
    spicebench.figure("worst_error_last60_ps", verdict["worst_error_last60_ps"])
    spicebench.figure("band", band)
    spicebench.figure("integral", integral)
    spicebench.figure("balance_ps", balance * 1e12)
    spicebench.figure("settled_gate_offset_mv", settled_swing(conditions)["gate_offset"] * 1e3)
    spicebench.figure("loop_cpu_s", loop_cpu)
    spicebench.figure("cpu_s", used.ru_utime + used.ru_stime - clock.ru_utime - clock.ru_stime)


# ============================================================================
# lock transient picture
# ============================================================================
def plot(table, output, title):
    """Time error and fine code against reference cycle, from the cycle table of a loop run."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    rows = np.genfromtxt(table, delimiter=",", names=True)
    if rows.size < 2 or not {"cycle", "error_ps", "fine", "gear", "locked"} <= set(rows.dtype.names):
        raise spicebench.BenchError(f"{table} is not a cycle table of the loop bench")
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=80)
    top.plot(rows["cycle"], rows["error_ps"], ".-", markersize=3, linewidth=0.8)
    top.axhspan(-loopmeasure.LIMIT_PS, loopmeasure.LIMIT_PS, color="0.85")
    top.set_ylabel("time error (ps)")
    top.set_title(title, fontsize=9)
    bottom.step(rows["cycle"], rows["fine"], where="post", linewidth=0.8)
    bottom.set_ylabel("fine units on")
    bottom.set_xlabel("reference cycle")
    for axes in (top, bottom):
        axes.grid(True, linewidth=0.3)
        for cycle in (loopmeasure.first_cycle(list(rows["gear"]), 2),
                      loopmeasure.rise_cycle(list(rows["locked"]))):
            if cycle is not None:
                axes.axvline(rows["cycle"][cycle], color="0.5", linestyle=":", linewidth=0.8)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if sys.argv[1:2] == ["--plot"]:
        spicebench.main(lambda: plot(sys.argv[2], sys.argv[3], sys.argv[4] if len(sys.argv) > 4 else ""))
    else:
        spicebench.main(bench)
