# ============================================================================
# loopsettle.py  settling run on a fitted oscillator and dividers
# ============================================================================
"""Settling run of the loop: transistor lesca_refbuf and lesca_bbpd, the logic in d_cosim,
and a behavioural oscillator and dividers fitted at the corner from transistor runs."""

import math
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import loop, loopmeasure, spicebench, waveform         # noqa: E402
from benches.mixedmeasure import balance_ps, bisect                  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "benches" / "behavioural" / "lesca_fitted_dco_divider.spice"

# ---------------------------------------------------------------- loop
F_REF         = 100e6
F_DCO         = 3.2e9
STROBE_PERIOD = 2 / F_DCO
CYCLES        = 300
PHASE_ERROR   = 30e-12
REF_DELAY     = 1e-9
RESET_AT      = 5e-9
TMAX          = 50e-12

# ---------------------------------------------------------------- start alignment
ALIGN_CYCLES = 12
ALIGN_RUNS   = 4
ALIGN_WITHIN = 0.5e-12
START_GUESS  = 0.5
SLOPE_RANGE  = (0.5, 2.0)
PHASE_END    = 0.999

# ---------------------------------------------------------------- DCO codes of the fit
FIT_CODES    = (0, 64)

# ---------------------------------------------------------------- detector balance
BALANCE_RELEASE = 0.5e-9
BALANCE_AFTER   = 5e-9
BALANCE_BRACKET = 100e-12
BALANCE_RUNS    = 14
BALANCE_STEP    = 4e-12

# ---------------------------------------------------------------- fit limits
KFINE_MIN    = -5e6
EDGE_MAX     = 200e-12
DELAY_MAX    = 2e-9

# ---------------------------------------------------------------- divider run
DIV_SWING    = 0.35
DIV_SOURCE   = 150
DIV_STEP     = 3e-12
DIV_RELEASE  = 3e-9
DIV_STOP     = 9e-9
DIV_KICK     = 0.1


# ============================================================================
# fit
# ============================================================================
@dataclass
class Fit:
    """Transistor figures of one corner for the fitted oscillator and dividers.

    fine_points maps fine counts at the warm band to DCO frequencies in Hz. Times are
    between VDD/2 crossings, the DCO at its differential zero crossing: strobe_delay_s from
    a rising DCO crossing to STB0 rising, divider_delay_s from STB0 rising to O7 falling
    (OUT rising), state_s from O7 falling to S7 rising. o7_edge_s and state_edge_s are the
    10 to 90% transition times of O7 falling and S7 rising. transistor holds the OUT and
    OUTB figures of the same run, which the model is checked against.
    """

    corner: str
    band: int
    fine_points: dict
    strobe_delay_s: float
    divider_delay_s: float
    o7_edge_s: float
    state_s: float
    state_edge_s: float
    band_step_hz: float = None
    transistor: dict = field(default_factory=dict)

    @classmethod
    def from_runs(cls, corner, band, fine_points, timing, band_step_hz=None):
        """A fit from the DCO frequencies and the figures of measure_divider."""
        try:
            values = {key: timing[key] for key in TIMING_KEYS}
        except (KeyError, TypeError) as error:
            raise spicebench.BenchError(f"divider timing lacks {error}") from None
        extra = {key: value for key, value in timing.items() if key not in TIMING_KEYS}
        return cls(corner=corner, band=band, fine_points=dict(fine_points), band_step_hz=band_step_hz,
                   transistor=extra, **values)


TIMING_KEYS = ("strobe_delay_s", "divider_delay_s", "o7_edge_s", "state_s", "state_edge_s")


def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise spicebench.BenchError(f"fit value {name} is {value!r}, not a finite number")
    return float(value)


def fine_line(points):
    """Frequency at fine count 0 and the gain in Hz a unit, from a least-squares line.

    More fine units add capacitance, so the gain must be negative.
    """
    if not isinstance(points, dict) or len(points) < 2:
        raise spicebench.BenchError("the fine fit needs the frequency at two fine counts or more")
    counts, frequencies = [], []
    for count, frequency in sorted(points.items()):
        if isinstance(count, bool) or not isinstance(count, int) or not 0 <= count <= 64:
            raise spicebench.BenchError(f"fine count {count!r} is not a whole number from 0 to 64")
        counts.append(count)
        frequencies.append(_finite(f"frequency at fine {count}", frequency))
    if any(not 1e9 < value < 10e9 for value in frequencies):
        raise spicebench.BenchError(f"DCO frequencies {frequencies} are not in GHz range (give Hz)")
    slope, intercept = np.polyfit(np.array(counts, dtype=float), np.array(frequencies), 1)
    if not slope < 0:
        raise spicebench.BenchError(f"fine gain {slope / 1e6:+.4f} MHz a unit: more fine units must lower "
                                    f"the frequency")
    if slope < KFINE_MIN:
        raise spicebench.BenchError(f"fine gain {slope / 1e6:+.4f} MHz a unit is beyond "
                                    f"{KFINE_MIN / 1e6:.0f} MHz a unit")
    return float(intercept), float(slope)


def check_fit(fit):
    """Model parameters of a fit, or BenchError for a value that is missing, of the wrong sign or absurd."""
    if not isinstance(fit, Fit):
        raise spicebench.BenchError(f"fit is a {type(fit).__name__}, not a Fit")
    if isinstance(fit.band, bool) or not isinstance(fit.band, int) or not 0 <= fit.band <= 31:
        raise spicebench.BenchError(f"warm band {fit.band!r} is not a band from 0 to 31")
    f0, kfine = fine_line(fit.fine_points)
    values = {key: _finite(key, getattr(fit, key)) for key in TIMING_KEYS}
    for key in ("strobe_delay_s", "divider_delay_s"):
        if not 0 < values[key] < DELAY_MAX:
            raise spicebench.BenchError(f"{key} {values[key] * 1e12:.1f} ps is not between 0 and "
                                        f"{DELAY_MAX * 1e12:.0f} ps")
    for key in ("o7_edge_s", "state_edge_s"):
        if not 0 < values[key] < EDGE_MAX:
            raise spicebench.BenchError(f"{key} {values[key] * 1e12:.1f} ps is not between 0 and "
                                        f"{EDGE_MAX * 1e12:.0f} ps")
    band_step = None
    if fit.band_step_hz is not None:
        band_step = _finite("band_step_hz", fit.band_step_hz)
        if not band_step < 0:
            raise spicebench.BenchError(f"band step {band_step / 1e6:+.3f} MHz: a higher band must lower "
                                        f"the frequency")

    # lags in strobe periods, and the point where the start mask opens
    lag7 = values["divider_delay_s"] / STROBE_PERIOD
    lagstate = (values["divider_delay_s"] + values["state_s"]) / STROBE_PERIOD
    low_from = max(lag7, lagstate)
    if not 0 <= lagstate < lag7 + 0.5 or low_from >= 1 + lagstate - 0.2:
        raise spicebench.BenchError(f"divider lags (O7 {lag7:.3f}, state {lagstate:.3f} strobe periods) leave "
                                    f"no state with every output low")
    return {
        "fwarm": f0,
        "kfine": kfine,
        "kband": band_step if band_step is not None else 0.0,
        "band0": fit.band,
        "delay": values["strobe_delay_s"] + values["divider_delay_s"],
        "fnom": F_DCO,
        "lag7": lag7,
        "lagstate": lagstate,
        "maskat": 0.5 * (low_from + 1 + lagstate),
        "sharp7": sharpness(values["o7_edge_s"]),
        "sharpstate": sharpness(values["state_edge_s"]),
    }


def sharpness(edge_s):
    """Gain of tanh(gain * sin(pi x / 8)) that gives a 10 to 90% edge of edge_s at the nominal DCO rate."""
    return 2 * math.atanh(0.8) * 16 / (math.pi * F_DCO * edge_s)


def warm_integral(fit, target=F_DCO):
    """Fine integral that gives the target frequency at the warm band on the fitted line."""
    f0, kfine = fine_line(fit.fine_points)
    integral = (target - f0) / kfine
    if not 0 <= integral <= 64:
        raise spicebench.BenchError(f"band {fit.band} needs fine integral {integral:.2f} for "
                                    f"{target / 1e9:.4g} GHz, outside 0 to 64")
    return integral


# ============================================================================
# transistor divider run for the fit
# ============================================================================
def divider_body(vdd, record):
    """lesca_div2, two lesca_cml2cmos, lesca_div16 and its lesca_bbpd load from a DCO-like source."""
    return "\n".join([
        "* ---------------------------------------------------------------- supplies",
        f"Vdd    vdd_src 0 {vdd:.4g}",
        "Rdd    vdd_src vdd 1",
        "Rss    vss     0   1",
        f"Ven    en      0 {vdd:.4g}",
        "* bias, with the tail diode on IDCO",
        "Xbias  vdd vss en idco idiv lesca_bias",
        "XMdco  idco idco vdd vdd sg13_lv_pmos w=16u l=0.5u",
        "",
        "* ---------------------------------------------------------------- DCO-like source",
        "* 3.2 GHz differential sine about VDD behind half the tank's parallel resistance",
        f"Vckp   srcp 0 sin({vdd:.4g} {DIV_SWING:g} {F_DCO:g} 0 0 0)",
        f"Vckn   srcn 0 sin({vdd:.4g} {DIV_SWING:g} {F_DCO:g} 0 0 180)",
        f"Rckp   srcp ckp {DIV_SOURCE}",
        f"Rckn   srcn ckn {DIV_SOURCE}",
        "",
        "* ---------------------------------------------------------------- dividers and buffers",
        "Xdiv2  ckp ckn ip in qp qn idiv vdd vss lesca_div2",
        "Xbi    ip in stb0  stb180 vdd vss lesca_cml2cmos",
        "Xbq    qp qn stb90 stb270 vdd vss lesca_cml2cmos",
        *(f"XCstb{phase} stb{phase} vss cap_cmim w=8.16u l=8.16u" for phase in (0, 90, 180, 270)),
        *(f"XCdum{phase} stb{phase} vss cap_cmim w=5.16u l=5.16u" for phase in (90, 180, 270)),
        "* wire loads as estimated in lesca_pll",
        *(f"Cwire_{node} {node} vss 4f" for node in ("ip", "in", "qp", "qn")),
        *(f"Cwire_stb{phase} stb{phase} vss 10f" for phase in (0, 90, 180, 270)),
        f"Vrst   rst_src 0 PWL(0 0 {DIV_RELEASE!r} 0 {DIV_RELEASE + 50e-12!r} {vdd:.4g})",
        "Rrst   rst_src rstn 50",
        "Xdiv16 stb0 rstn fb fbb s0 s1 s2 s3 s4 s5 s6 s7 vdd vss lesca_div16",
        "",
        "* ---------------------------------------------------------------- detector load",
        f"Vck    ck 0 {vdd:.4g}",
        "Xbbpd  ck fb fbb q qb vdd vss lesca_bbpd",
        "Cwire_fb  fb  vss 5f",
        "Cwire_fbb fbb vss 5f",
        "* The state outputs stay unloaded, as in lesca_pll and the loop bench's detector runs.",
        "* S7 also drives the OUTB inverter, so its load sets the D to DB skew: 2 fF on each",
        "* state output moved the detector balance point from +3.19 ps to -3.88 ps at typical.",
        "",
        f".ic v(ip)={vdd - 2 * DIV_KICK:.4g} v(in)={vdd - 4 * DIV_KICK:.4g}",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "save v(ckp) v(ckn) v(stb0) v(xdiv16.o7) v(s7) v(fb) v(fbb)",
        f"tran 1p {DIV_STOP!r} 0 {DIV_STEP!r}",
        "let clock = v(ckp) - v(ckn)",
        f"wrdata {record}.txt clock v(stb0) v(xdiv16.o7) v(s7) v(fb) v(fbb)",
        ".endc",
    ])


def crossing_after(time, value, level, rising, after):
    """First crossing of a level in one direction after a time."""
    found = loopmeasure.edges(time, value, level, rising)
    found = found[found > after]
    if found.size == 0:
        raise loopmeasure.MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:.3g} "
                                       f"after {after * 1e9:.3f} ns")
    return float(found[0])


def transition(time, value, vdd, rising, near):
    """10 to 90% transition time of the edge that crosses VDD/2 at near."""
    start = near - STROBE_PERIOD / 2
    first = crossing_after(time, value, (0.1 if rising else 0.9) * vdd, rising, start)
    last = crossing_after(time, value, (0.9 if rising else 0.1) * vdd, rising, start)
    if not first < near < last:
        raise loopmeasure.MeasureError("the 10 and 90% crossings do not enclose the VDD/2 crossing")
    return last - first


def divider_timing(time, waves, vdd, release=DIV_RELEASE):
    """Fit figures of a divider record, from the first OUT rising edge after release.

    waves holds clock (differential DCO), stb0, o7, s7, out and outb. The strobe edge is
    the last before O7 falls, and the DCO edge the last rising crossing before that.
    """
    try:
        for name in ("clock", "stb0", "o7", "s7", "out", "outb"):
            if name not in waves:
                raise loopmeasure.MeasureError(f"no {name} waveform")
        level = vdd / 2
        out_at = crossing_after(time, waves["out"], level, True, release)
        o7_at = crossing_after(time, waves["o7"], level, False, out_at - STROBE_PERIOD / 2)
        if not o7_at < out_at:
            raise loopmeasure.MeasureError("O7 falls after OUT rises")
        strobes = loopmeasure.edges(time, waves["stb0"], level, True)
        strobes = strobes[(strobes > release) & (strobes < o7_at)]
        if strobes.size < 8:
            raise loopmeasure.MeasureError(f"{strobes.size} strobe edges between release and OUT, fewer than 8")
        clocks = loopmeasure.edges(time, waves["clock"], 0.0, True)
        clocks = clocks[clocks < strobes[-1]]
        if clocks.size == 0:
            raise loopmeasure.MeasureError("no DCO edge before the strobe edge")
        state_at = crossing_after(time, waves["s7"], level, True, o7_at - STROBE_PERIOD / 2)
        outb_at = crossing_after(time, waves["outb"], level, False, out_at - STROBE_PERIOD / 2)
        for name, moment in (("S7 rising", state_at), ("OUTB falling", outb_at)):
            if abs(moment - out_at) > STROBE_PERIOD / 2:
                raise loopmeasure.MeasureError(f"{name} lies {(moment - out_at) * 1e12:.0f} ps from OUT rising, "
                                               f"more than half a strobe period")
        return {
            "strobe_delay_s": float(strobes[-1] - clocks[-1]),
            "divider_delay_s": float(o7_at - strobes[-1]),
            "o7_edge_s": transition(time, waves["o7"], vdd, False, o7_at),
            "state_s": float(state_at - o7_at),
            "state_edge_s": transition(time, waves["s7"], vdd, True, state_at),
            "out_delay_s": float(out_at - strobes[-1]),
            "out_edge_s": transition(time, waves["out"], vdd, True, out_at),
            "skew_s": float(outb_at - out_at),
        }
    except loopmeasure.MeasureError as error:
        raise spicebench.BenchError(f"divider record: {error}") from None


def measure_divider(conditions, name="settle_divider"):
    """Divider figures of the fit from one transistor run at the corner (schematic)."""
    spicebench.run(conditions, name, conditions.deck("lesca_div2, lesca_cml2cmos and lesca_div16 timing",
                                                     divider_body(conditions.vdd, name)))
    names = ("clock", "stb0", "o7", "s7", "out", "outb")
    try:
        time, *columns = waveform.read_pairs(conditions.folder / f"{name}.txt", len(names), loopmeasure.MeasureError)
    except loopmeasure.MeasureError as error:
        raise spicebench.BenchError(f"divider run {name}: {error}") from None
    return divider_timing(time, dict(zip(names, columns)), conditions.vdd)


# ============================================================================
# settling deck
# ============================================================================
def seconds(text):
    """A SPICE time such as 150p in seconds."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    text = str(text).strip().lower()
    try:
        return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)
    except (ValueError, IndexError):
        raise spicebench.BenchError(f"time {text!r} is not a number") from None


def code_lines(vdd, delay):
    """The 64 fine bits from the logic to the model, delayed by the DCO to feedback delay.

    The taps are on the d_cosim outputs, so the delay adds to the logic's own
    clock-to-output delay and driver edge.
    """
    total = seconds(loop.LOGIC_DELAY) + delay
    return "\n".join([
        *[f"Acode{k} d_fine{k} d_code{k} code_delay" for k in range(64)],
        f".model code_delay d_buffer rise_delay={total:.6g} fall_delay={total:.6g}",
        "Acodedac [",
        loop.wrap([f"d_code{k}" for k in range(64)], width=16, lead="+   "),
        "+ ] [",
        loop.wrap([f"code{k}" for k in range(64)], width=16, lead="+   "),
        "+ ] code_dac",
        f".model code_dac dac_bridge out_low=0 out_high={vdd:.4g} t_rise={loop.DAC_EDGE} t_fall={loop.DAC_EDGE}",
    ])


def model_instance(vdd, parameters, start, codes, bits, reset, states):
    """Instance of the fitted oscillator and dividers, driving the detector nets fb and fbb."""
    values = {key: value for key, value in parameters.items() if key != "delay"}
    values.update(vlogic=vdd, start=start)
    return "\n".join([
        "Xosc",
        loop.wrap(codes, width=16),
        f"+ {' '.join(bits)} {reset} fb fbb {' '.join(states)} vdda vssa lesca_fitted_dco_divider",
        loop.wrap([f"{key}={value:.10g}" for key, value in values.items()], width=4),
    ])


def settle_body(vdd, band, integral, parameters, start, cycles, record, tmax=None):
    period = 1 / F_REF
    stop = REF_DELAY + cycles * period + 2e-9
    tmax = tmax or TMAX
    fine = " ".join(f"d_fine{k}" for k in range(64))
    bands = " ".join(f"d_band{k}" for k in range(5))
    return "\n".join([
        f'.include "{MODEL}"',
        "",
        "* ---------------------------------------------------------------- supplies",
        f"Vdd    vdd_src 0 {vdd:.4g}",
        "Rdd    vdd_src vdda 1",
        "Rss    vssa    0    1",
        "",
        "* ---------------------------------------------------------------- reference and reset",
        f"Vref   ref_src 0 PULSE(0 {vdd:.4g} {REF_DELAY!r} 100p 100p {period / 2 - 100e-12!r} {period!r})",
        "Rref   ref_src REFIN 50",
        f"Vrst   rst_n   0 PWL(0 0 {RESET_AT!r} 0 {RESET_AT + 100e-12!r} {vdd:.4g})",
        "",
        "* ---------------------------------------------------------------- detector on transistors",
        "Xrefbuf REFIN CLK_REF vdda vssa lesca_refbuf",
        "Xbbpd   CLK_REF fb fbb PD_EARLY pdb vdda vssa lesca_bbpd",
        "Cwire_fb      fb      vssa 5f",
        "Cwire_fbb     fbb     vssa 5f",
        "Cwire_clk_ref CLK_REF vssa 10f",
        "",
        "* ---------------------------------------------------------------- fitted oscillator and dividers",
        model_instance(vdd, parameters, start, [f"code{k}" for k in range(64)], [f"B{k}" for k in range(5)],
                       "DIV_RST_N", [f"S{k}" for k in range(8)]),
        "",
        "* ---------------------------------------------------------------- fine code to the model",
        code_lines(vdd, parameters["delay"]),
        "",
        "* ---------------------------------------------------------------- logic",
        loop.logic_lines(vdd=vdd, band=band, integral=integral),
        "",
        "* ---------------------------------------------------------------- run",
        ".options method=trap",
        ".save v(CLK_REF) v(fb) v(fbb)",
        ".control",
        "set num_threads=1",
        f"tran 1p {stop!r} 0 {tmax!r}",
        f"wrdata {record}.txt v(CLK_REF) v(fb)",
        f"wrdata {record}_d.txt v(fb) v(fbb)",
        f"eprvcd d_locked d_gear1 d_gear0 d_div_rst_n {fine} {bands} > {record}.vcd",
        ".endc",
    ])


def settle_run(conditions, name, band, integral, parameters, start, cycles):
    """One settling deck; returns its cycle records and the CPU seconds it took."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    body = settle_body(conditions.vdd, band, integral, parameters, start, cycles, name)
    spicebench.run(conditions, name, conditions.deck("lesca settling run, fitted oscillator and dividers", body),
                   minutes=20)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    records = loop.cycle_records(conditions, name)
    try:
        changes = loopmeasure.read_vcd(conditions.folder / f"{name}.vcd")
        levels = [loopmeasure.level_at(changes[f"d_band{k}"], records["references"]) for k in range(5)]
    except (KeyError, loopmeasure.MeasureError) as error:
        raise spicebench.BenchError(f"settling run {name}: no band record ({error})") from None
    records["band"] = [None if None in bits else sum(bit << k for k, bit in enumerate(bits))
                       for bits in zip(*levels)]
    records["d_edge"] = model_edges(conditions.folder / f"{name}_d.txt", records["feedbacks"], conditions.vdd)
    return records, cpu


def model_edges(path, feedbacks, vdd):
    """OUT rise time and OUTB skew of the model at its last feedback edge, for comparison with the fit."""
    if len(feedbacks) == 0:
        raise spicebench.BenchError("the settling run shows no feedback edge")
    try:
        time, out, outb = waveform.read_pairs(path, 2, loopmeasure.MeasureError)
        edge_at = float(feedbacks[-1])
        return {"out_edge_s": transition(time, out, vdd, True, edge_at),
                "skew_s": crossing_after(time, outb, vdd / 2, False, edge_at - STROBE_PERIOD / 2) - edge_at}
    except loopmeasure.MeasureError as error:
        raise spicebench.BenchError(f"model edges in {path}: {error}") from None


# ============================================================================
# detector balance with the fitted divider
# ============================================================================
def balance_body(vdd, band, units, parameters, reference_at, record):
    """One decision of lesca_bbpd, clocked through lesca_refbuf, with D and DB from the fitted divider."""
    stop = reference_at + BALANCE_AFTER
    codes = ["hi" if k < units else "lo" for k in range(64)]
    bits = ["hi" if band >> k & 1 else "lo" for k in range(5)]
    return "\n".join([
        f'.include "{MODEL}"',
        f"Vdd     vdd_src 0 {vdd:.4g}",
        "Rdd     vdd_src vdda 1",
        "Rss     vssa    0    1",
        f"Vhi     hi      0 {vdd:.4g}",
        "Vlo     lo      0 0",
        f"Vrstn   rstn    0 PWL(0 0 {BALANCE_RELEASE!r} 0 {BALANCE_RELEASE + 50e-12!r} {vdd:.4g})",
        f"Vref    ref_src 0 PWL(0 0 {reference_at!r} 0 {reference_at + 100e-12!r} {vdd:.4g})",
        "Rref    ref_src refin 50",
        "Xrefbuf refin ck vdda vssa lesca_refbuf",
        "Xbbpd   ck fb fbb q qb vdda vssa lesca_bbpd",
        "Cwire_fb  fb  vssa 5f",
        "Cwire_fbb fbb vssa 5f",
        "Cwire_ck  ck  vssa 10f",
        model_instance(vdd, parameters, START_GUESS, codes, bits, "rstn", [f"s{k}" for k in range(8)]),
        f".ic v(q)=0 v(qb)={vdd:.4g}",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        f"tran 1p {stop!r} 0 {BALANCE_STEP!r}",
        f"meas tran offset trig v(ck) val={vdd / 2:.4g} rise=1 targ v(fb) val={vdd / 2:.4g} rise=1",
        f"meas tran qend find v(q) at={stop - 5e-12!r}",
        f"meas tran qbend find v(qb) at={stop - 5e-12!r}",
        ".endc",
    ])


def model_balance(conditions, fit, integral=None, prefix="settle_balance"):
    """Offset t_fb - t_ck in s at which the detector, driven by the fitted divider, decides early
    and late equally often. The bisection is the one of the detector bench."""
    parameters = check_fit(fit)
    units = round(warm_integral(fit) if integral is None else integral)
    offsets = {}
    count = [0]

    def early(reference_at):
        name = f"{prefix}{count[0]:02d}"
        count[0] += 1
        log = spicebench.run(conditions, name, conditions.deck(
            "lesca_bbpd decision with the fitted divider",
            balance_body(conditions.vdd, fit.band, units, parameters, reference_at, name)))
        found = spicebench.measures(log, ["offset", "qend", "qbend"])
        if abs(found["qend"] - found["qbend"]) < 0.6 * conditions.vdd:
            raise spicebench.BenchError(
                f"run {name} made no decision within {BALANCE_AFTER * 1e9:.1f} ns of the reference edge, where the "
                f"logic captures it (Q {found['qend']:.3f} V, QB {found['qbend']:.3f} V)")
        offsets[reference_at] = found["offset"]
        return found["qend"] > found["qbend"]

    # first feedback edge comes 8 strobe periods and the divider lag after the start phase
    nominal = BALANCE_RELEASE + (8 + parameters["lag7"] - START_GUESS) * STROBE_PERIOD
    early(nominal)
    centre = nominal + offsets.pop(nominal)
    late_at, early_at, _ = bisect(early, centre - BALANCE_BRACKET, centre + BALANCE_BRACKET, BALANCE_RUNS)
    return -balance_ps(-offsets[late_at], -offsets[early_at]) * 1e-12


# ============================================================================
# settling run
# ============================================================================
def first_error(records, balance_s):
    """Time error of the first cycle that has a feedback edge, in s."""
    errors = loopmeasure.time_errors(records["references"], records["feedbacks"], balance_s, 1 / F_REF)
    measured = [error for error in errors if not math.isnan(error)]
    if not measured:
        raise spicebench.BenchError("the settling run shows no feedback edge")
    return measured[0] * 1e-12


def outside_period(start, target_s):
    return spicebench.BenchError(f"a first error of {target_s * 1e12:.1f} ps needs start phase {start:.3f}, "
                                 f"outside one strobe period")


def measured_slope(points, target_s):
    """Fall of the first error a unit of start phase, or None.

    The secant is taken from the point nearest the target to the next nearest point that
    gives a slope within SLOPE_RANGE of one strobe period. A secant outside that range
    spans a jump of the first error, and the next point is tried.
    """
    ranked = sorted(reversed(points), key=lambda point: abs(point[1] - target_s))
    start, error = ranked[0]
    low, high = (bound * STROBE_PERIOD for bound in SLOPE_RANGE)
    for other_start, other_error in ranked[1:]:
        if other_start == start:
            continue
        slope = (other_error - error) / (start - other_start)
        if low <= slope <= high:
            return slope
    return None


def next_start(points, target_s):
    """Start phase of the next alignment run from the (start phase, first error) pairs so far.

    A larger start phase brings the eighth counted strobe edge, and so the first feedback
    edge, earlier by about one strobe period a unit. The phase must stay within one strobe
    period.
    """
    start, error = min(reversed(points), key=lambda point: abs(point[1] - target_s))
    slope = measured_slope(points, target_s) or STROBE_PERIOD
    aim = start + (error - target_s) / slope

    # bracket: the error falls as the start phase rises
    late = max((point for point in points if point[1] > target_s), default=None)
    early = min((point for point in points if point[1] < target_s), default=None)
    if late is not None and early is not None and late[0] < early[0] and not late[0] < aim < early[0]:
        aim = late[0] + (early[0] - late[0]) * (late[1] - target_s) / (late[1] - early[1])

    # an aim beyond one strobe period is tried once at the end of the period
    if not 0 <= aim < 1:
        end = 0.0 if aim < 0 else PHASE_END
        if any(point[0] == end for point in points):
            raise outside_period(aim, target_s)
        aim = end
    return aim


def align(measure, target_s, guess=START_GUESS, runs=ALIGN_RUNS, within=ALIGN_WITHIN):
    """Start phase whose first error lies within `within` of target_s, and the (start phase, first
    error) pairs of the runs it took. measure(start, index) gives the first error of run index."""
    points = []
    start = guess
    for index in range(runs):
        error = measure(start, index)
        points.append((start, error))
        if abs(error - target_s) <= within:
            return start, points
        if index + 1 < runs:
            start = next_start(points, target_s)
    raise spicebench.BenchError(f"no start phase gave a first error within {within * 1e12:.1f} ps of "
                                f"{target_s * 1e12:.1f} ps in {runs} runs")


def settle(conditions, fit, balance_s, integral=None, phase_error_s=PHASE_ERROR, cycles=CYCLES, prefix="settle"):
    """Settling run at the corner of conditions with the fitted oscillator and dividers.

    balance_s is the detector balance point as t_fb - t_ck at its pins, the sign that
    loopmeasure.time_errors takes. The first feedback edge is placed phase_error_s after it.
    Returns the per-cycle time errors (ps), the lock verdict over the last 60 cycles, the
    gear shift and lock rise cycles, the start error and the CPU seconds of the run.
    """
    if not loop.COSIM.is_file():
        raise spicebench.BenchError(f"{loop.COSIM} is missing; build it with 'make cosim'")
    balance_s = _finite("balance_s", balance_s)
    parameters = check_fit(fit)
    if integral is None:
        integral = warm_integral(fit)

    # start phase for the first error
    align_cpu = 0.0

    def aligned_error(start, index):
        nonlocal align_cpu
        records, seconds_used = settle_run(conditions, f"{prefix}_align{index}", fit.band, integral, parameters,
                                           start, ALIGN_CYCLES)
        align_cpu += seconds_used
        error = first_error(records, balance_s)
        print(f"settle align {index}: start phase {start:.4f}, first error {error * 1e12:.2f} ps", file=sys.stderr)
        return error

    start, points = align(aligned_error, phase_error_s)

    # full run
    records, cpu = settle_run(conditions, f"{prefix}_run", fit.band, integral, parameters, start, cycles)
    start_error = first_error(records, balance_s)
    if abs(start_error - phase_error_s) > ALIGN_WITHIN:
        raise spicebench.BenchError(f"first error {start_error * 1e12:.2f} ps missed {phase_error_s * 1e12:.1f} ps")
    errors = loopmeasure.time_errors(records["references"], records["feedbacks"], balance_s, 1 / F_REF)

    # the logic shows band 16 until the warm start writes the band
    running = int(np.argmax(~np.isnan(errors)))
    moved = sorted({value for value in records["band"][running:] if value != fit.band})
    if moved and fit.band_step_hz is None:
        raise spicebench.BenchError(f"the logic moved the band to {moved}, and the fit has no band step")
    try:
        verdict = loopmeasure.judge(errors, records["locked"])
    except loopmeasure.MeasureError as error:
        raise spicebench.BenchError(f"settling run: {error}") from None
    return {
        "errors_ps": errors,
        "locked_levels": records["locked"],
        "gear": records["gear"],
        "fine": records["fine"],
        "band": records["band"],
        "locked": verdict["locked"],
        "lock_rise_cycle": verdict["lock_rise_cycle"],
        "gear_shift_cycle": loopmeasure.first_cycle(records["gear"], 2),
        "final_error_ps": verdict["final_error_ps"],
        "worst_error_last60_ps": verdict["worst_error_last60_ps"],
        "start_error_ps": start_error * 1e12,
        "start_phase": start,
        "align_runs": len(points),
        "integral": integral,
        "parameters": parameters,
        "model_out_edge_s": records["d_edge"]["out_edge_s"],
        "model_skew_s": records["d_edge"]["skew_s"],
        "cpu_s": cpu,
        "align_cpu_s": align_cpu,
    }


def write_cycles(path, result):
    lines = ["cycle,error_ps,locked,gear,fine,band"]
    for cycle, error in enumerate(result["errors_ps"]):
        lines.append(f"{cycle},{error:.4f},{result['locked_levels'][cycle]},{result['gear'][cycle]},"
                     f"{result['fine'][cycle]},{result['band'][cycle]}")
    Path(path).write_text("\n".join(lines) + "\n")


def print_figures(result, prefix="settle_"):
    """Sign-off figures of a settling run, each named after the run."""
    spicebench.figure(f"{prefix}locked", result["locked"])
    spicebench.figure(f"{prefix}gear_shift_cycle",
                      -1 if result["gear_shift_cycle"] is None else result["gear_shift_cycle"])
    spicebench.figure(f"{prefix}lock_rise_cycle",
                      -1 if result["lock_rise_cycle"] is None else result["lock_rise_cycle"])
    spicebench.figure(f"{prefix}final_error_ps", result["final_error_ps"])
    spicebench.figure(f"{prefix}worst_error_last60_ps", result["worst_error_last60_ps"])
    spicebench.figure(f"{prefix}cpu_s", result["cpu_s"])


# ============================================================================
# bench
# ============================================================================
def run_options(arguments):
    """First error (s) and cycle count of the run from [--first-error-ps E] [--cycles N]."""
    options = {"--first-error-ps": PHASE_ERROR * 1e12, "--cycles": CYCLES}
    if len(arguments) % 2:
        raise spicebench.BenchError(f"options come in pairs: {' '.join(arguments)}")
    for key, text in zip(arguments[::2], arguments[1::2]):
        if key not in options:
            raise spicebench.BenchError(f"unknown option {key}")
        try:
            options[key] = float(text) if key == "--first-error-ps" else int(text)
        except ValueError:
            raise spicebench.BenchError(f"{key} takes a number, not {text}") from None
    error_s, cycles = options["--first-error-ps"] * 1e-12, options["--cycles"]
    if not math.isfinite(error_s) or abs(error_s) >= STROBE_PERIOD:
        raise spicebench.BenchError(f"a first error must lie within one strobe period, not {error_s * 1e12} ps")
    if cycles <= 60:
        raise spicebench.BenchError(f"{cycles} cycles leave no last 60 to judge")
    return error_s, cycles


def bench():
    """The settling run on its own: the loop bench's band, integral and detector balance, the fit
    from short transistor runs at the corner, then the run."""
    error_s, cycles = run_options(sys.argv[1:])
    conditions = spicebench.Conditions()
    clock = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    # fit at the warm band
    band, _ = loop.find_band(conditions)
    points = {units: loop.dco_frequency(conditions, band, units) for units in FIT_CODES}
    fit = Fit.from_runs(conditions.corner, band, points, measure_divider(conditions))
    balance = loop.balance_point(conditions)
    model = model_balance(conditions, fit)
    print(f"band {band}, balance {balance * 1e12:.3f} ps, with the fitted divider {model * 1e12:.3f} ps",
          file=sys.stderr)

    result = settle(conditions, fit, balance, phase_error_s=error_s, cycles=cycles)
    write_cycles(conditions.folder / "settle_cycles.csv", result)
    print_figures(result)
    spicebench.figure("settle_balance_ps", balance * 1e12)
    spicebench.figure("settle_model_balance_ps", model * 1e12)
    spicebench.figure("settle_bench_cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - clock)


if __name__ == "__main__":
    spicebench.main(bench)
