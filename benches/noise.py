# ============================================================================
# noise.py  device noise sources for the loop model
# ============================================================================
"""DCO frequency noise and edge time noise from simulated sensitivities and .noise (schematic estimates)."""

import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import dcomeasure, spicebench  # noqa: E402
from benches.spicebench import BenchError   # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

F_DCO = 3.2e9

# ---------------------------------------------------------------- ISF run
ISF_STEP       = 6.25e-12
START_KICK_V   = 0.04
KICKS          = 24
KICK_START     = 3e-9
KICK_CYCLES    = 2
KICK_CURRENT   = 3e-3
KICK_EDGE      = 2e-12
KICK_FLAT      = 8e-12
FIT_FROM       = 1.2e-9
FIT_DEGREE     = 5
ISF_HARMONICS  = 6
CROSSING_GUARD = 20e-12

# ---------------------------------------------------------------- pushing
PUSH_CURRENT = 200e-6
PUSH_EDGE    = 20e-12
PUSH_WAIT    = 3e-9
PUSH_HOLD    = 4e-9
PUSH_READ    = 2e-9

# ---------------------------------------------------------------- .noise
PHASES       = 24
F_FLICKER    = 1e4
F_WHITE      = 1e8
PAIR_DEVICES = ("xcore.xm1", "xcore.xm2", "xtail.xmt")
PAIR_SIGNS   = (-1.0, 1.0)
TAIL_FIT     = (3e5, 3e6)

# ---------------------------------------------------------------- edges
STROBE_PERIOD  = 2 / F_DCO
STROBE_EDGE    = 30e-12
REFERENCE_EDGE = 100e-12
RELEASE        = 0.2e-9
EDGE_STEP      = 1e-12
EDGE_BAND      = (1e6, 1e11)
# DI and DBI start at VDD and fall as the sampler integrates. They are held at 0.75 VDD,
# early in the integration, where the input pair is still saturated.
DRAIN_HELD     = 0.75
DIVIDER_NODES  = ("v(ip)", "v(in)", "v(xdiv.clkp)", "v(xdiv.clkn)", "v(qp)", "v(qn)")
DIVIDER_HELD   = ("clkp", "clkn", "qp", "qn")


# ============================================================================
# measurements
# ============================================================================
def kick_shifts(crossings, kick_times, degree=FIT_DEGREE, guard=CROSSING_GUARD):
    """Time step that each kick leaves in the crossing times, and the mean period.

    The crossings are fitted to a polynomial in the cycle count, which takes the slow
    drift of the swing, plus one step for each kick. A crossing within guard of a kick
    is left out, since the kick is still under way there.
    """
    crossings = np.asarray(crossings, dtype=float)
    kick_times = np.asarray(kick_times, dtype=float)
    if crossings.ndim != 1 or kick_times.ndim != 1 or kick_times.size == 0:
        raise BenchError("crossings and kick times must be non-empty one-dimensional arrays")
    if not (np.all(np.isfinite(crossings)) and np.all(np.isfinite(kick_times))):
        raise BenchError("crossings or kick times are not finite")
    if np.any(np.diff(crossings) <= 0) or np.any(np.diff(kick_times) <= 0):
        raise BenchError("crossings or kick times do not increase")
    before = np.searchsorted(crossings, kick_times) - 1
    if before[0] < 3 or np.any(np.diff(before) < 2) or kick_times[-1] > crossings[-3]:
        raise BenchError("each kick needs whole cycles of crossings on both sides")

    cycle = np.arange(crossings.size, dtype=float)
    scaled = 2 * cycle / cycle[-1] - 1
    columns = [scaled ** power for power in range(degree + 1)]
    columns += [(cycle > index).astype(float) for index in before]
    matrix = np.column_stack(columns)
    near = np.min(np.abs(crossings[:, None] - kick_times[None, :]), axis=1) < guard
    solution, *_ = np.linalg.lstsq(matrix[~near], crossings[~near], rcond=None)
    period = (crossings[-1] - crossings[0] - np.sum(solution[degree + 1:])) / cycle[-1]
    phases = np.mod((kick_times - crossings[before]) / period, 1.0)
    return solution[degree + 1:], phases, period


def fourier_fit(phases, values, harmonics=ISF_HARMONICS):
    """Coefficients (dc, cos 1, sin 1, ...) of a periodic least-squares fit over the phase 0..1."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.size < 2 * harmonics + 1:
        raise BenchError(f"{phases.size} points cannot fit {harmonics} harmonics")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise BenchError("phase or value is not finite")
    solution, *_ = np.linalg.lstsq(fourier_matrix(phases, harmonics), values, rcond=None)
    return solution


def fourier_matrix(phases, harmonics):
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(2 * math.pi * order * phases), np.sin(2 * math.pi * order * phases)]
    return np.column_stack(columns)


def fourier_value(coefficients, phases):
    harmonics = (len(coefficients) - 1) // 2
    return fourier_matrix(np.asarray(phases, dtype=float), harmonics) @ coefficients


def fit_white_flicker(frequency, psd):
    """WHITE and FLICKER of PSD = WHITE + FLICKER / f, fitted in relative error."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.shape != psd.shape or frequency.ndim != 1 or frequency.size < 2:
        raise BenchError("a white and flicker fit needs two or more frequencies")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(psd))) or np.any(frequency <= 0) \
            or np.any(psd <= 0):
        raise BenchError("noise spectrum holds a value that is not finite and positive")
    matrix = np.column_stack([np.ones_like(frequency), 1 / frequency]) / psd[:, None]
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones_like(psd), rcond=None)
    return max(float(white), 0.0), max(float(flicker), 0.0)


def frequency_noise(sensitivity, white, flicker, signs):
    """One-sided S_f = WHITE + FLICKER / f (Hz^2/Hz) of cyclostationary current sources.

    sensitivity is the phase shift per injected charge (rad/C) at equally spaced phases.
    white[d] and flicker[d] are the one-sided PSD and flicker coefficient (A^2/Hz, A^2) of
    source d at the same phases, and signs[d] its direction of injection. White noise
    enters through the mean of h^2 S, flicker through the square of the mean of h sqrt(K).
    """
    sensitivity = np.asarray(sensitivity, dtype=float)
    white = np.atleast_2d(np.asarray(white, dtype=float))
    flicker = np.atleast_2d(np.asarray(flicker, dtype=float))
    if sensitivity.ndim != 1 or sensitivity.size < 2 or white.shape[1] != sensitivity.size \
            or flicker.shape != white.shape or len(signs) != white.shape[0]:
        raise BenchError("sensitivity and noise arrays do not share their phases")
    if not (np.all(np.isfinite(sensitivity)) and np.all(np.isfinite(white)) and np.all(np.isfinite(flicker))):
        raise BenchError("sensitivity or noise is not finite")
    if np.any(white < 0) or np.any(flicker < 0):
        raise BenchError("noise power is negative")
    scale = 1 / (4 * math.pi ** 2)
    white_fm = scale * float(np.sum(np.mean(sensitivity ** 2 * white, axis=1)))
    dc = [sign * np.mean(sensitivity * np.sqrt(row)) for sign, row in zip(signs, flicker)]
    flicker_fm = scale * float(np.sum(np.square(dc)))
    return white_fm, flicker_fm


def edge_jitter(noise_v, slope_v_per_s):
    """Rms time noise of an edge from its rms noise voltage and its slope at the crossing."""
    if not (math.isfinite(noise_v) and noise_v >= 0 and math.isfinite(slope_v_per_s) and slope_v_per_s > 0):
        raise BenchError(f"noise {noise_v!r} V or slope {slope_v_per_s!r} V/s cannot give a jitter")
    return noise_v / slope_v_per_s


def phase_noise_dbc(white, flicker, offset):
    """L(f) = S_f / (2 f^2) in dBc/Hz."""
    return 10 * math.log10((white + flicker / offset) / (2 * offset ** 2))


# ============================================================================
# decks
# ============================================================================
def subckt_body(path, name):
    """Lines between .subckt NAME and .ends, continuation lines joined, comments dropped."""
    text = Path(path).read_text().splitlines()
    joined = []
    for line in text:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    inside, body = False, []
    for line in joined:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1].lower() == name:
            inside = True
        elif words[0].lower() == ".ends" and inside:
            return body
        elif inside and not line.lstrip().startswith("*"):
            body.append(re.sub(r"\$.*", "", line).rstrip())
    raise BenchError(f"{path} holds no subcircuit {name}")


def codes(vdd, band, integral):
    units = int(round(integral))
    if not (0 <= band <= 31 and 0 <= units <= 64):
        raise BenchError(f"band {band} or integral {integral} is out of range")
    lines = [f"vb{bit} b{bit} 0 {vdd if band >> bit & 1 else 0:.4g}" for bit in range(5)]
    lines += [f"vf{unit} f{unit} 0 {vdd if unit < units else 0:.4g}" for unit in range(64)]
    return lines


def supplies(vdd, enable=True):
    return [f"vsup sup 0 {vdd:.4g}", "rsup sup vdd 1", "rgnd vss 0 1", f"ven en 0 {vdd if enable else 0:.4g}"]


def kick_times(period=1 / F_DCO):
    spacing = (KICK_CYCLES + 1 / KICKS) * period
    return KICK_START + spacing * np.arange(KICKS)


def push_times():
    up = kick_times()[-1] + PUSH_WAIT
    down = up + PUSH_HOLD
    return up, down, down + PUSH_HOLD


def pwl(points):
    return " ".join(f"{time:.6e} {value:.6e}" for time, value in points)


def isf_body(vdd, band, integral, record):
    """lesca_dco laid out at the top level, so that its TAIL node takes the pushing step."""
    points = [(0.0, 0.0)]
    for start in kick_times():
        points += [(start, 0.0), (start + KICK_EDGE, KICK_CURRENT), (start + KICK_EDGE + KICK_FLAT, KICK_CURRENT),
                   (start + 2 * KICK_EDGE + KICK_FLAT, 0.0)]
    up, down, stop = push_times()
    push = [(0.0, 0.0), (up, 0.0), (up + PUSH_EDGE, PUSH_CURRENT), (down, PUSH_CURRENT), (down + PUSH_EDGE, 0.0)]
    return "\n".join([
        *supplies(vdd),
        *codes(vdd, band, integral),
        "xbias vdd vss en idco idiv lesca_bias",
        *subckt_body(ROOT / "spice" / "lesca_dco.spice", "lesca_dco"),
        "xdiv outp outn ip in qp qn idiv vdd vss lesca_div2",
        "",
        "* charge kicks into OUTP out of OUTN, and a step of the tail current",
        f"ikick outn outp pwl({pwl(points)})",
        f"ipush tail vss pwl({pwl(push)})",
        "",
        f".ic v(outp)={vdd + START_KICK_V:.4g} v(outn)={vdd - START_KICK_V:.4g}",
        ".options method=trap klu",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"save v(outp) v(outn) v(tail) {' '.join(DIVIDER_NODES)}",
        f"tran {ISF_STEP:.6e} {stop:.6e} 0 {ISF_STEP:.6e}",
        f"wrdata {record}.txt v(outp) v(outn) v(tail) {' '.join(DIVIDER_NODES)}",
        ".endc",
    ])


def noise_control(runs, output, source, frequencies, vectors, record):
    """Control lines of consecutive .noise runs, each after its own alter lines, one file a run."""
    lines = []
    for index, alters in enumerate(runs):
        lines += alters
        lines += [f"noise {output} {source} {frequencies} 1", f"setplot noise{2 * index + 1}",
                  f"wrdata {record}_{index}.txt {' '.join(vectors)}", "setplot const"]
    return lines


def pair_body(vdd, band, held, record):
    """Core, tail and bias with OUTP and OUTN held at the phases of the swing; the output is
    half the difference of the holding currents, the differential current the pair injects."""
    vectors = [f"onoise_n.{device}.nsg13_lv_nmos" for device in PAIR_DEVICES]
    runs = [[f"alter vhp dc={positive:.6f}", f"alter vhn dc={negative:.6f}"] for positive, negative in held]
    return "\n".join([
        *supplies(vdd),
        *codes(vdd, band, 0)[:5],
        "xbias vdd vss en idco idiv lesca_bias",
        "xtail tail idco en vdd vss lesca_dco_tail",
        "xcore outp outn tail b0 b1 b2 b3 b4 vdd vss lesca_dco_core",
        f"vhp outp 0 dc {vdd:.4g} ac 1",
        f"vhn outn 0 dc {vdd:.4g}",
        "hp half 0 vhp 0.5",
        "hn sense half vhn -0.5",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        *noise_control(runs, "v(sense)", "vhp", f"dec 1 {F_FLICKER:g} {F_WHITE:g}", vectors, record),
        ".endc",
    ])


def tank_body(vdd, band, integral, frequency, record):
    """The tank with the tail and bias off, for the noise current of its losses at f0."""
    return "\n".join([
        *supplies(vdd, enable=False),
        *codes(vdd, band, integral),
        "xbias vdd vss en idco idiv lesca_bias",
        "xdco outp outn b0 b1 b2 b3 b4 " + " ".join(f"f{unit}" for unit in range(64)) + " idco en vdd vss lesca_dco",
        "xdiv outp outn ip in qp qn idiv vdd vss lesca_div2",
        "iin outn outp dc 0 ac 1",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"noise v(outp,outn) iin lin 1 {frequency:.6e} {frequency:.6e}",
        "setplot noise1",
        f"wrdata {record}.txt inoise_spectrum",
        ".endc",
    ])


def tail_body(vdd, tail_v, record):
    """Bias and tail mirror with TAIL held at its mean voltage in the oscillating DCO."""
    low, high = TAIL_FIT
    return "\n".join([
        *supplies(vdd),
        "xbias vdd vss en idco idiv lesca_bias",
        "xtail tail idco en vdd vss lesca_dco_tail",
        f"vht tail 0 dc {tail_v:.6f} ac 1",
        "ht sense 0 vht 1",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"noise v(sense) vht dec 5 {low:g} {high:g}",
        "setplot noise1",
        f"wrdata {record}.txt onoise_spectrum",
        "op",
        "print i(vht)",
        ".endc",
    ])


# ============================================================================
# edge time noise
# ============================================================================
def edges_body(vdd, record):
    """lesca_refbuf clocking lesca_bbpd, with D from lesca_div16 counting a 1.6 GHz strobe."""
    reference_at = 0.1e-9 + STROBE_PERIOD / 2 + 7 * STROBE_PERIOD
    high = STROBE_PERIOD / 2 - STROBE_EDGE
    stop = reference_at + 0.6e-9
    return "\n".join([
        f"vsup sup 0 {vdd:.4g}",
        "rsup sup vdd 1",
        f"vstb stb_src 0 pulse({vdd:.4g} 0 0.1n {STROBE_EDGE:.6e} {STROBE_EDGE:.6e} {high:.6e} {STROBE_PERIOD:.6e})",
        "rstb stb_src stb0 50",
        "xcstb stb0 0 cap_cmim w=8.16u l=8.16u",
        f"vrst rst_src 0 pwl(0 0 {RELEASE:.6e} 0 {RELEASE + 50e-12:.6e} {vdd:.4g})",
        "rrst rst_src rstn 50",
        f"vref ref_src 0 pwl(0 0 {reference_at:.6e} 0 {reference_at + REFERENCE_EDGE:.6e} {vdd:.4g})",
        "rref ref_src refin 50",
        "xdiv16 stb0 rstn fb fbb s0 s1 s2 s3 s4 s5 s6 s7 vdd 0 lesca_div16",
        "xref refin ck vdd 0 lesca_refbuf",
        "xbbpd ck fb fbb q qb vdd 0 lesca_bbpd",
        "cwire_ck ck 0 10f",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"tran {EDGE_STEP:.6e} {stop:.6e} 0 {EDGE_STEP:.6e}",
        f"wrdata {record}.txt v(refin) v(ck) v(xdiv16.o7) v(fb)",
        ".endc",
    ])


def held_block(netlist, name, held, vdd):
    """A leaf block of the netlist laid out at the top level, some of its nodes held by sources.

    Its internal nodes are then reachable, which .noise needs at a switching point inside it.
    """
    lines = subckt_body(netlist, name) + ["vgnd vss 0 0", f"vsup vdd 0 {vdd:.4g}"]
    return lines + [f"v{node} {node} 0 dc {value:.6f}" for node, value in held.items()]


def held_noise_body(vdd, lines, source, band):
    """Sweep source until the held output current balances, then integrate the input-referred noise.

    The output is held by sources whose currents, through unit transresistors, form v(sense).
    The input-referred density is integrated over band, whose top is the edge's own noise bandwidth.
    """
    low, high = band
    return "\n".join([
        *lines,
        ".control",
        "set num_threads=1",
        f"dc {source} 0 {vdd:.4g} 1m",
        "meas dc trip when v(sense)=0 cross=1",
        "let held = trip",
        f"alter {source} dc = $&held",
        f"noise v(sense) {source} dec 10 {low:.6e} {high:.6e}",
        "setplot noise2",
        "print inoise_total",
        ".endc",
    ])


def divider_body(vdd, netlist, held):
    """lesca_div2 with its clock held where the master output crosses, in track, for the output noise."""
    inputs = {node: value for node, value in held.items() if node != "qp"}
    lines = held_block(netlist, "lesca_div2", inputs, vdd)
    lines += [f"vqp qp 0 dc {held['qp']:.6f} ac 1", f"ven en 0 {vdd:.4g}", "xbias vdd vss en idco idiv lesca_bias"]
    low, high = EDGE_BAND
    return "\n".join([
        *lines,
        ".control",
        "set num_threads=1",
        f"noise v(ip,in) vqp dec 10 {low:.6e} {high:.6e}",
        "setplot noise2",
        "print onoise_total",
        ".endc",
    ])


def noise_total(log):
    found = re.findall(rf"(?mi)^\s*inoise_total\s*=\s*({spicebench.NUMBER})", log)
    if not found or not re.search(r"(?mi)^\s*trip\s*=", log):
        raise BenchError("no balance point or no input-referred noise in the log")
    return float(found[-1])


def rising_slope(time, value, level, after=0.0, step=EDGE_STEP):
    """dV/dt at the first rising crossing of level after the given time, from a local straight-line fit."""
    crossings = crossings_of(time, value - level, after)
    if crossings.size == 0:
        raise BenchError(f"no rising crossing of {level:g} V after {after:g} s")
    near = np.abs(time - crossings[0]) <= 3 * step
    if np.count_nonzero(near) < 3:
        raise BenchError("too few points around the crossing for its slope")
    slope, _ = np.polyfit(time[near], value[near], 1)
    return float(slope)


# ============================================================================
# runs
# ============================================================================
def read_columns(path, count):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if data.shape[0] < 1 or data.shape[1] < count:
        raise BenchError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, {count} columns needed")
    return [data[:, column] for column in range(count)]


def crossings_of(time, value, start=0.0):
    try:
        return dcomeasure.rising_crossings(time, value, start)
    except dcomeasure.MeasureError as error:
        raise BenchError(str(error)) from None


def window_frequency(crossings, start, stop):
    inside = crossings[(crossings >= start) & (crossings <= stop)]
    if inside.size < 4:
        raise BenchError(f"{inside.size} crossings between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    slope, _ = np.polyfit(np.arange(inside.size), inside, 1)
    return 1 / slope


def dco_transient(conditions, band, integral):
    """Sensitivity to charge at each kick phase, pushing, and the swing and tail voltage at PHASES phases."""
    name = "noise_isf"
    deck = conditions.deck(f"lesca_dco charge kicks at band {band}, integral {integral:.3f}",
                           isf_body(conditions.vdd, band, integral, name), parents=("lesca_coil",))
    spicebench.run(conditions, name, deck, minutes=20)
    columns = read_columns(conditions.folder / f"{name}.txt", 4 + len(DIVIDER_NODES))
    time, positive, negative, tail = columns[:4]
    differential = positive - negative
    crossings = crossings_of(time, differential)

    # sensitivity from the steps of the crossing times
    up, down, stop = push_times()
    kicks = kick_times() + KICK_EDGE + KICK_FLAT / 2
    fitted = crossings[(crossings >= FIT_FROM) & (crossings < up)]
    steps, phases, period = kick_shifts(fitted, kicks)
    charge = KICK_CURRENT * (KICK_EDGE + KICK_FLAT)
    sensitivity = -2 * math.pi * steps / period / charge

    # pushing from a step of the tail current and back
    before = window_frequency(crossings, up - PUSH_READ, up)
    during = window_frequency(crossings, down - PUSH_READ, down)
    after = window_frequency(crossings, stop - PUSH_READ, stop)
    pushing = (during - 0.5 * (before + after)) / PUSH_CURRENT

    # one unkicked cycle for the .noise phases
    first = crossings[crossings < KICK_START - period][-1]
    grid = first + period * np.arange(PHASES) / PHASES
    held = list(zip(np.interp(grid, time, positive), np.interp(grid, time, negative)))
    cycle = (time >= first) & (time <= first + period)
    swing = 0.5 * (differential[cycle].max() - differential[cycle].min())
    # divider output edge between the last kick and the tail step, where the divider has settled
    master = columns[4] - columns[5]
    start = kick_times()[-1] + PUSH_WAIT / 3
    window = (time >= start) & (time < up)
    if np.ptp(master[window]) < 0.2 * conditions.vdd:
        raise BenchError(f"run {name}: the divider's output swings {np.ptp(master[window]):.3f} V after the kicks")
    edge = crossings_of(time, master, start)
    divider = {"slope": rising_slope(time, master, 0.0, start, ISF_STEP),
               "held": {node: float(np.interp(edge[0], time, column))
                        for node, column in zip(DIVIDER_HELD, columns[6:])}}

    return {"divider": divider, "sensitivity": sensitivity, "phases": phases, "period": period, "pushing": pushing,
            "held": held, "tail_v": float(np.mean(tail[cycle])), "swing": swing,
            "frequency_before": before}


def pair_noise(conditions, band, held):
    """White PSD and flicker coefficient of the differential injection of the pair devices and the
    tail device, at each phase."""
    name = "noise_pair"
    spicebench.run(conditions, name, conditions.deck("lesca_dco_core pair noise at held tank phases",
                                                     pair_body(conditions.vdd, band, held, name)))
    white = np.zeros((len(PAIR_DEVICES), len(held)))
    flicker = np.zeros_like(white)
    for index in range(len(held)):
        columns = read_columns(conditions.folder / f"{name}_{index}.txt", 1 + len(PAIR_DEVICES))
        frequency = columns[0]
        low, high = np.argmin(np.abs(frequency - F_FLICKER)), np.argmin(np.abs(frequency - F_WHITE))
        for device in range(len(PAIR_DEVICES)):
            density = columns[1 + device] ** 2
            white[device, index] = density[high]
            flicker[device, index] = max(density[low] - density[high], 0.0) * frequency[low]
    return white, flicker


def tank_noise(conditions, band, integral, frequency):
    name = "noise_tank"
    deck = conditions.deck("lesca_dco tank loss noise", tank_body(conditions.vdd, band, integral, frequency, name),
                           parents=("lesca_coil", "lesca_dco"))
    spicebench.run(conditions, name, deck)
    _, density = read_columns(conditions.folder / f"{name}.txt", 2)
    return float(density[0] ** 2)


def tail_noise(conditions, tail_v):
    name = "noise_tail"
    log = spicebench.run(conditions, name, conditions.deck("lesca_dco_tail current noise",
                                                           tail_body(conditions.vdd, tail_v, name)))
    frequency, density = read_columns(conditions.folder / f"{name}.txt", 2)
    current = re.findall(rf"(?mi)^\s*i\(vht\)\s*=\s*({spicebench.NUMBER})", log)
    if not current:
        raise BenchError(f"run {name} printed no tail current")
    # The tail's gate filter makes the density fall faster than 1/f above its corner, which
    # WHITE + FLICKER/f cannot follow. The fit therefore spans the loop bandwidth, where the
    # tail noise reaches the output, and reads high above it and low below it, where the
    # loop removes the noise.
    white, flicker = fit_white_flicker(frequency, density ** 2)
    return white, flicker, abs(float(current[-1]))


def edge_slopes(conditions):
    """Slopes of the edges that time the detector, and the 10-90 rise times of its clock and D."""
    name = "noise_edges"
    spicebench.run(conditions, name, conditions.deck("lesca_refbuf, lesca_div16 and lesca_bbpd edges",
                                                     edges_body(conditions.vdd, name)))
    time, reference, clock, internal, feedback = read_columns(conditions.folder / f"{name}.txt", 5)
    vdd = conditions.vdd
    slopes = {"reference": rising_slope(time, reference, vdd / 2), "clock": rising_slope(time, clock, vdd / 2),
              "o7": -rising_slope(time, -internal, -vdd / 2), "feedback": rising_slope(time, feedback, vdd / 2)}
    rises = {}
    for label, value in (("clock", clock), ("feedback", feedback)):
        ten = crossings_of(time, value - 0.1 * vdd)
        ninety = crossings_of(time, value - 0.9 * vdd)
        if ten.size == 0 or ninety.size == 0 or ninety[0] <= ten[0]:
            raise BenchError(f"run {name} shows no whole rising {label} edge")
        rises[label] = ninety[0] - ten[0]
    return slopes, rises


def held_noise(conditions, name, title, lines, source, rise):
    band = (EDGE_BAND[0], 1 / (2 * rise))
    log = spicebench.run(conditions, name, conditions.deck(title, held_noise_body(conditions.vdd, lines, source,
                                                                                   band)))
    return noise_total(log)


def edge_sources(conditions, transient, report=sys.stderr):
    vdd = conditions.vdd
    slopes, rises = edge_slopes(conditions)

    # divide-by-2 master latch in track at its output crossing
    log = spicebench.run(conditions, "noise_div2", conditions.deck(
        "lesca_div2 output noise at its switching point",
        divider_body(vdd, conditions.netlist, transient["divider"]["held"])))
    found = re.findall(rf"(?mi)^\s*onoise_total\s*=\s*({spicebench.NUMBER})", log)
    if not found:
        raise BenchError("run noise_div2 printed no output noise")
    halver = edge_jitter(float(found[-1]), transient["divider"]["slope"])

    # reference buffer, output held at VDD/2 and loaded by a detector clock input
    lines = [f"vsup vdd 0 {vdd:.4g}", "vin in 0 dc 0 ac 1", "xref in out vdd 0 lesca_refbuf",
             f"vmid mid 0 {vdd / 2:.4g}", "xload out mid mid lq lqb vdd 0 lesca_bbpd", "cwire_ck out 0 10f",
             f"vhold out 0 dc {vdd / 2:.4g}", "hsense sense 0 vhold 1"]
    noise_v = held_noise(conditions, "noise_refbuf", "lesca_refbuf input noise at its switching point", lines,
                         "vin", rises["clock"])
    refbuf = edge_jitter(noise_v, slopes["reference"])

    # divider output stage, O7 swept and OUT held at VDD/2
    lines = held_block(conditions.netlist, "lesca_div16", {"ck": 0.0, "rstn": vdd}, vdd)
    lines += [f"vckl ckl 0 {vdd:.4g}", "xload ckl out outb lq lqb vdd vss lesca_bbpd", "vo7 o7 0 dc 0 ac 1",
              f"vhold out 0 dc {vdd / 2:.4g}", "hsense sense 0 vhold 1"]
    noise_v = held_noise(conditions, "noise_div16", "lesca_div16 output stage noise at its switching point",
                         lines, "vo7", rises["feedback"])
    counter = edge_jitter(noise_v, abs(slopes["o7"]))
    divider = math.hypot(halver, counter)

    # detector input pair in evaluation, its drains held early in the integration
    lines = held_block(conditions.netlist, "lesca_bbpd", {"ck": vdd, "db": vdd / 2}, vdd)
    lines += ["vd d 0 dc 0 ac 1", f"vhdi di 0 dc {DRAIN_HELD * vdd:.4g}", f"vhdbi dbi 0 dc {DRAIN_HELD * vdd:.4g}",
              "hhalf half 0 vhdi 0.5", "hsense sense half vhdbi -0.5"]
    noise_v = held_noise(conditions, "noise_bbpd", "lesca_bbpd input noise at its balance point", lines, "vd",
                         rises["clock"])
    detector = edge_jitter(noise_v, slopes["feedback"])

    print(f"divider edges: div2 {halver * 1e15:.1f} fs at {transient['divider']['slope'] * 1e-12:.4g} V/ps, "
          f"div16 output stage {counter * 1e15:.1f} fs", file=report)
    print("edge slopes (V/ps): " + ", ".join(f"{key} {value * 1e-12:.4g}" for key, value in slopes.items())
          + "; rise times (ps): " + ", ".join(f"{key} {value * 1e12:.1f}" for key, value in rises.items()),
          file=report)
    return [("tj", "refbuf", float(refbuf)), ("tj", "dividers", float(divider)), ("tj", "bbpd", float(detector))]


def dco_sources(conditions, band, integral, transient, report=sys.stderr):
    coefficients = fourier_fit(transient["phases"], transient["sensitivity"])
    grid = np.arange(PHASES) / PHASES
    sensitivity = fourier_value(coefficients, grid)

    white, flicker = pair_noise(conditions, band, transient["held"])
    pair = len(PAIR_SIGNS)
    tank = tank_noise(conditions, band, integral, 1 / transient["period"])
    core_white, core_flicker = frequency_noise(sensitivity, np.vstack([white[:pair], np.full(PHASES, tank)]),
                                               np.vstack([flicker[:pair], np.zeros(PHASES)]),
                                               [*PAIR_SIGNS, 1.0])
    tail_white, tail_flicker, tail_current = tail_noise(conditions, transient["tail_v"])
    pushing = transient["pushing"]

    # The tail device's noise steered into the tank by the switching pair is added as white FM.
    # Its part near DC is also in the pushing term, so the sum errs high.
    folded, _ = frequency_noise(sensitivity, white[pair:], np.zeros_like(white[pair:]), [1.0])

    rms = math.sqrt(np.mean(sensitivity ** 2))
    print(f"dco at {transient['frequency_before'] / 1e9:.6f} GHz, swing {transient['swing']:.3f} V, "
          f"ISF rms {rms * 1e-15:.4g} rad/fC, dc {coefficients[0] * 1e-15:.4g} rad/fC, "
          f"tank noise {tank:.4g} A^2/Hz, pushing {pushing * 1e-6:.4g} Hz/uA at {tail_current * 1e3:.3f} mA, "
          f"tail noise {tail_white:.4g} A^2/Hz + {tail_flicker:.4g} A^2 / f, folded tail {folded:.4g} Hz^2/Hz",
          file=report)
    return [("fm", "dco_core", float(core_white), float(core_flicker)),
            ("fm", "dco_tail", float(pushing ** 2 * tail_white + folded), float(pushing ** 2 * tail_flicker))]


# ============================================================================
# interface
# ============================================================================
def sources(conditions, band, integral):
    """Noise sources at the warm band and integral: ("fm", NAME, WHITE, FLICKER) and ("tj", NAME, RMS_S)."""
    transient = dco_transient(conditions, band, integral)
    return dco_sources(conditions, band, integral, transient) + edge_sources(conditions, transient)


def bench():
    conditions = spicebench.Conditions()
    band = int(sys.argv[1]) if len(sys.argv) > 1 else 14
    integral = float(sys.argv[2]) if len(sys.argv) > 2 else 43.34
    for item in sources(conditions, band, integral):
        if item[0] == "fm":
            _, name, white, flicker = item
            spicebench.figure(f"{name}_white", white)
            spicebench.figure(f"{name}_flicker", flicker)
            spicebench.figure(f"{name}_l1mhz_dbc", phase_noise_dbc(white, flicker, 1e6))
        else:
            spicebench.figure(f"{item[1]}_rms_fs", item[2] * 1e15)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    spicebench.figure("cpu_s", children.ru_utime + children.ru_stime)


if __name__ == "__main__":
    spicebench.main(bench)
