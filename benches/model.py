# ============================================================================
# model.py  block runs at the corner, then the loop model
# ============================================================================
"""Model bench: DCO table, delays, balance point and noise from schematic runs, then the model's figures."""

import math
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import (bbpd, dcomeasure, jittermeasure, loop, loopmeasure, loopsettle, looptwo,  # noqa: E402
                     modelmeasure, spicebench, spur, waveform)
from benches.mixedmeasure import worst_decision_ps                                  # noqa: E402
from benches.noise import sources as noise_sources                                  # noqa: E402

ROOT  = Path(__file__).resolve().parent.parent
MODEL = ROOT / "build" / "model" / "lesca_model"

# ---------------------------------------------------------------- loop
F_REF      = 100e6
COIL_H     = 1.5e-9
FINE_UNITS = 64

# ---------------------------------------------------------------- DCO table
CHECK_BANDS = (10, 21)

# ---------------------------------------------------------------- code steps
STEP_AT        = 1.5e-9
STEP_EDGE      = 50e-12
STEP_SOURCE    = 50
STEP_UNITS     = 16
FINE_STOP      = 5.5e-9
FINE_FIT_AFTER = 0.8e-9
# On the extracted core a band bit acts 3.8 ns after its edge at slow, since the switch
# nodes discharge through their 40 kohm bias resistors into the drawn plates' parasitics,
# so the band fit starts 5 ns after the edge.
BAND_STOP      = 9.0e-9
BAND_FIT_AFTER = 5.0e-9

# ---------------------------------------------------------------- detector
DECISION_ERROR = 10e-12

# ---------------------------------------------------------------- start-up
ENABLE_AT          = 1e-9
STARTUP_STOP       = 150e-9
STARTUP_STEP       = 50e-12
STARTUP_SHARE      = 0.5
STARTUP_STOP_SHARE = 0.7

# ---------------------------------------------------------------- model runs
SEED            = 1
COLD_CYCLES     = 4000
START_PHASES    = 8
JITTER_CYCLES   = 205000
JITTER_SKIP     = 5000
FINE_POSITIONS  = 16
MODULATION_HZ   = (1e5, 2e5, 4e5, 6.3e5, 8e5, 1e6, 1.26e6, 1.59e6, 2e6, 2.52e6, 3.17e6, 4e6, 5e6, 8e6, 12e6, 2e7)
# A bang-bang detector's gain falls as its input grows, so the transfer is taken under a
# stimulus above and one near the detector's own error in lock.
MODULATION_AMP  = {"1ps": 1e-12, "0p25ps": 0.25e-12}
BANDWIDTH_HZ    = 2e6
MODULATION_RUN  = 50000
MODULATION_SKIP = 2000
MODEL_MINUTES   = 20

# ---------------------------------------------------------------- tank drift
# The transistor run's tank still settles from its enable after the divider's release, most
# at slow, so one run at the warm codes follows it from the same enables over the replay's
# span. The run holds the bias, the DCO and its load lesca_div2, as the dco bench does, since
# the whole lesca_pll took 900 to 1030 CPU s over this span. Its 12.5 ps step reads a few MHz
# low throughout, which the drift, a difference within the run, does not see, and its reads
# scatter by about 0.15 MHz rms, so the drift is the straight line fitted to them.
BIAS_LEAD    = 2 * loop.FAST_PERIOD
DRIFT_AFTER  = 115e-9
DRIFT_FROM   = 60e-9
DRIFT_STEP   = 12.5e-12
DRIFT_CYCLES = 32

# The stepped fine unit's code edges take 500 ps. With 50 ps edges ngspice stopped at typ and
# fast (timestep too small) just after a falling code edge while the tank was still starting.
# The fitted drift line at slow moved from -2.88 to -4.52 kHz a ns with the change, as its
# reads scatter by 0.15 to 0.2 MHz (failure note on the drift run's code edges).
DRIFT_CODE_EDGE = 500e-12

REPLAY_CYCLES   = 60
REPLAY_WITHIN   = 0.1e-12


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def note(text):
    print(text, file=sys.stderr, flush=True)


# ============================================================================
# DCO table
# ============================================================================
class DcoReads:
    """loop.dco_frequency with every read kept, so that the band search's reads serve the table too."""

    def __init__(self, read):
        self.read = read
        self.points = {}

    def __call__(self, conditions, band, units, *args, **kwargs):
        if args or kwargs:
            return self.read(conditions, band, units, *args, **kwargs)
        if (band, units) not in self.points:
            self.points[(band, units)] = self.read(conditions, band, units)
        return self.points[(band, units)]


def warm_codes(conditions, signed=False):
    """Warm band and integral from loop.find_band, and every DCO point that it read."""
    reads = DcoReads(loop.dco_frequency)
    original = loop.dco_frequency
    loop.dco_frequency = reads
    try:
        band, integral = loop.find_band(conditions, signed=signed)
    finally:
        loop.dco_frequency = original
    return band, integral, reads


def search_table(conditions, warm_band, reads, falling=True):
    """Tank fit to the points that the band search read, with the warm band's measured ends kept.

    The fit needs two bands, so when the search read one band only, both ends of a check band
    are read as well. falling is the sign of the warm band's fine gain.
    """
    if len({band for band, _ in reads.points}) < 2:
        check = next(band for band in CHECK_BANDS if band != warm_band)
        for units in (0, FINE_UNITS):
            reads(conditions, check, units)
    fit = modelmeasure.tank_fit(dict(reads.points), falling)
    scale = 1 / (4 * math.pi ** 2 * COIL_H) * 1e15
    note(f"tank fit 1/f^2 = {fit['a']:.6e} + {fit['b']:.6e} band + {fit['c']:.6e} fine  (s^2)")
    note(f"  with L = {COIL_H * 1e9:.2f} nH: C = {fit['a'] * scale:.2f} fF + {fit['b'] * scale:.3f} fF a band "
         f"+ {fit['c'] * scale:.4f} fF a fine unit")
    for key in sorted(reads.points):
        note(f"  band {key[0]:2d} fine {key[1]:2d}: {reads.points[key] / 1e9:.6f} GHz, residual "
             f"{fit['residuals'][key] / 1e6:+.3f} MHz")
    return {"table": modelmeasure.dco_table(fit, reads.points), "fit": fit, "simulated": sorted(reads.points)}


# ============================================================================
# code steps on the tank
# ============================================================================
def step_body(vdd, band, units, nets, moving, record, stop):
    """lesca_pll at fixed codes, with the nets in nets driven through 50 ohm each and those in moving toggled."""
    lines = [line for line in loop.fixed_codes(vdd, band, units) if line.split()[1] not in nets]
    sources = []
    for name, high in nets.items():
        first = vdd if high else 0.0
        last = vdd - first if name in moving else first
        edge = f"0 {first:.4g} {STEP_AT!r} {first:.4g} {STEP_AT + STEP_EDGE!r} {last:.4g}"
        sources += [f"V{name} {name}_src 0 PWL({edge})", f"R{name} {name}_src {name} {STEP_SOURCE}"]
    return "\n".join([
        f"Vdd    vdd_src 0 {vdd:.4g}",
        "Rdd    vdd_src vdda 1",
        "Rss    vssa    0    1",
        *lines,
        *sources,
        *loop.pll_instance(),
        f".ic v(xpll.dcop)={vdd + 0.04:.4g} v(xpll.dcon)={vdd - 0.04:.4g}",
        ".options method=trap klu",
        ".save v(xpll.dcop) v(xpll.dcon)",
        ".control",
        "set num_threads=1",
        f"tran 1p {stop!r} 0 {loop.DCO_STEP!r}",
        f"wrdata {record}.txt v(xpll.dcop)-v(xpll.dcon)",
        ".endc",
    ])


def crossings(conditions, name):
    try:
        time, differential = waveform.read_pairs(conditions.folder / f"{name}.txt", 1, dcomeasure.MeasureError)
        return dcomeasure.rising_crossings(time, differential)
    except dcomeasure.MeasureError as error:
        raise spicebench.BenchError(f"step run {name}: {error}") from None


def step_response(conditions, band, units, nets, moving, label, still, stop, fit_after):
    """Delay from the 50% point of a code edge to the change of DCO frequency, and the change in Hz."""
    name = f"model_step_{label}"
    body = step_body(conditions.vdd, band, units, nets, moving, name, stop)
    spicebench.run(conditions, name, conditions.deck(f"lesca_pll {label} code step", body,
                                                     loop.DCO_LEAVES + ["lesca_pll"]))
    try:
        delay, change = modelmeasure.step_delay(still, crossings(conditions, name), STEP_AT + STEP_EDGE / 2,
                                                fit_after)
    except spicebench.BenchError as error:
        raise spicebench.BenchError(f"step run {name}: {error}") from None
    note(f"{label} step: delay {delay * 1e12:.1f} ps after the code edge, {change / 1e6:+.3f} MHz")
    return delay, change


def measure_steps(conditions, band, integral):
    """Fine and band delays from a run at fixed codes and two runs with a code edge at STEP_AT.

    The two step runs are compared with the fixed run crossing by crossing, so that the
    swing's settling after the .ic kick, which is the same in all three, drops out. The runs
    are made at the warm band with bit 0 cleared, so that the band step turns a bit on. That
    is the slower direction (2.4 ns at typical, against 0.7 ns for turning off at slow), so
    the band run is longer and fitted later.
    """
    band = band & ~1
    units = min(FINE_UNITS - STEP_UNITS, max(0, round(integral) - STEP_UNITS // 2))
    fine = {f"F{k}" for k in range(units, units + STEP_UNITS)}
    nets = {**{name: False for name in sorted(fine)}, "B0": False}
    name = "model_step_still"
    body = step_body(conditions.vdd, band, units, nets, set(), name, BAND_STOP)
    spicebench.run(conditions, name, conditions.deck("lesca_pll fixed codes", body, loop.DCO_LEAVES + ["lesca_pll"]))
    still = crossings(conditions, name)
    try:
        time, differential = waveform.read_pairs(conditions.folder / f"{name}.txt", 1, dcomeasure.MeasureError)
        swing = dcomeasure.peak_swing(time, differential, BAND_STOP - 1e-9)
    except dcomeasure.MeasureError as error:
        raise spicebench.BenchError(f"fixed-code run: {error}") from None

    # logic clock to output and the bridge's half edge, as the loop decks take them
    logic = loopsettle.seconds(loop.LOGIC_DELAY) + loopsettle.seconds(loop.DAC_EDGE) / 2
    fine_delay, fine_change = step_response(conditions, band, units, nets, fine, "fine", still, FINE_STOP,
                                            FINE_FIT_AFTER)
    band_delay, band_change = step_response(conditions, band, units, nets, {"B0"}, "band", still, BAND_STOP,
                                            BAND_FIT_AFTER)
    return {"fine_delay_s": logic + fine_delay, "band_delay_s": logic + band_delay,
            "fine_step_hz_per_unit": fine_change / STEP_UNITS, "band_bit0_step_hz": band_change, "swing_v": swing}


# ============================================================================
# detector, dividers and start-up
# ============================================================================
def measure_detector(conditions, balance_s):
    """Reference buffer delay and the detector's slower decision 10 ps either side of the balance point.

    The bbpd bench's deck is used for its delay and decision measures. Its reference time
    maps to t_fb - t_ck through the offset of one probe run at the nominal edge. Every run
    stops 300 ps after the sampler fires, since the decision and both delays are over by then
    and the rest of the run to the capture adds nothing to them.
    """
    nominal = bbpd.first_feedback(bbpd.STROBE_PERIOD)
    found = detector_decision(conditions, "model_bbpd_probe", nominal, False, None, ["ref_delay"])
    offset, reference_delay = found["offset"], found["ref_delay"]
    times = []
    for sign, output in ((-1, "q"), (1, "qb")):
        error = balance_s + sign * DECISION_ERROR
        found = detector_decision(conditions, f"model_bbpd_{output}", nominal - offset - error, sign > 0, output,
                                  ["t" + output])
        if found["early"] != (sign < 0):
            raise spicebench.BenchError(f"run model_bbpd_{output} decided the wrong way")
        times.append(found["t" + output])
    return {"reference_delay_s": reference_delay, "decision_s": worst_decision_ps(*times) * 1e-12}


def detector_decision(conditions, name, reference_at, preset_q, output, names):
    """One settled run of the bbpd bench's deck: its decision under early, its offset and the named measures."""
    log = spicebench.run(conditions, name, bbpd.deck(conditions, reference_at, preset_q, output, settle=True))
    found = spicebench.measures(log, ["offset", "qend", "qbend", "odend", "odbend", "endtime", *names])
    found["early"] = bbpd.settled_decision(found, conditions.vdd)
    if found["early"] is None:
        raise spicebench.BenchError(f"run {name} made no full decision by {found['endtime'] * 1e9:.3f} ns")
    return found


def startup_body(vdd, band, units, record, stop_level):
    """lesca_pll at fixed codes from its operating point with DCO_EN low, then DCO_EN raised at ENABLE_AT.

    The run stops once OUTP swings stop_level above VDD, since the rest of the settling costs
    about 17 ms of CPU a time point and the model needs only the start.
    """
    lines = [line for line in loop.fixed_codes(vdd, band, units) if line.split()[1] != "DCO_EN"]
    return "\n".join([
        f"Vdd    vdd_src 0 {vdd:.4g}",
        "Rdd    vdd_src vdda 1",
        "Rss    vssa    0    1",
        *lines,
        f"VDCO_EN DCO_EN_src 0 PWL(0 0 {ENABLE_AT!r} 0 {ENABLE_AT + STEP_EDGE!r} {vdd:.4g})",
        f"RDCO_EN DCO_EN_src DCO_EN {STEP_SOURCE}",
        *loop.pll_instance(),
        ".options method=trap klu",
        ".save v(xpll.dcop) v(xpll.dcon)",
        ".control",
        "set num_threads=1",
        f"stop when v(xpll.dcop) > {vdd + stop_level:.4f}",
        f"tran 1p {STARTUP_STOP!r} 0 {STARTUP_STEP!r}",
        f"wrdata {record}.txt v(xpll.dcop)-v(xpll.dcon)",
        ".endc",
    ])


def measure_startup(conditions, band, integral, swing):
    """Time from DCO_EN until the swing first reaches STARTUP_SHARE of the fixed-code run's swing."""
    name = "model_startup"
    body = startup_body(conditions.vdd, band, round(integral), name, STARTUP_STOP_SHARE * swing / 2)
    spicebench.run(conditions, name, conditions.deck("lesca_pll DCO start-up", body, loop.DCO_LEAVES + ["lesca_pll"]))
    try:
        time, differential = waveform.read_pairs(conditions.folder / f"{name}.txt", 1, dcomeasure.MeasureError)
    except dcomeasure.MeasureError as error:
        raise spicebench.BenchError(f"start-up run: {error}") from None
    delay = modelmeasure.swing_reached(time, differential, ENABLE_AT, STARTUP_SHARE * swing)
    note(f"DCO start-up {delay * 1e9:.2f} ns to {STARTUP_SHARE:.0%} of {swing:.3f} V")
    return delay


def drift_body(vdd, band, integral, record):
    """lesca_bias, lesca_dco and lesca_div2 from their operating point with both enables low, the bias and
    then the DCO enabled as the transistor run's logic enables them.

    The fine code steps between the two whole units about the integral, half a reference period
    each, as the modulator moves it. A fixed code drifted by 1.67 and 3.43 kHz a ns at typ and
    slow against 1.81 and 2.88 kHz a ns with the code stepping (loop bench datasheet, section 7.1).
    """
    dco_on = ENABLE_AT + BIAS_LEAD
    stop = dco_on + loop.DCO_WAIT + DRIFT_AFTER
    stepping = min(math.floor(integral), FINE_UNITS - 1)
    held = ("BIAS_EN", "DCO_EN", f"F{stepping}")
    lines = [line for line in loop.fixed_codes(vdd, band, stepping + 1) if line.split()[1] not in held]
    period = 1 / F_REF
    sources = [f"VF{stepping} F{stepping}_src 0 PULSE(0 {vdd:.4g} 0 {DRIFT_CODE_EDGE!r} {DRIFT_CODE_EDGE!r} "
               f"{period / 2 - DRIFT_CODE_EDGE!r} {period!r})", f"RF{stepping} F{stepping}_src F{stepping} {STEP_SOURCE}"]
    for name, moment in (("BIAS_EN", ENABLE_AT), ("DCO_EN", dco_on)):
        sources += [f"V{name} {name}_src 0 PWL(0 0 {moment!r} 0 {moment + STEP_EDGE!r} {vdd:.4g})",
                    f"R{name} {name}_src {name} {STEP_SOURCE}"]
    fines = " ".join(f"F{k}" for k in range(FINE_UNITS))
    return "\n".join([
        f"Vdd    vdd_src 0 {vdd:.4g}",
        "Rdd    vdd_src vdda 1",
        "Rss    vssa    0    1",
        *lines,
        *sources,
        "Xbias  vdda vssa BIAS_EN idco idiv lesca_bias",
        "Xdco   dcop dcon B0 B1 B2 B3 B4",
        loop.wrap([*fines.split(), "idco", "DCO_EN", "vdda", "vssa", "lesca_dco"]),
        "Xdiv2  dcop dcon ip in qp qn idiv vdda vssa lesca_div2",
        *[f"Cwire_{node} {node} vssa {load}" for node, load in
          (("dcop", "8f"), ("dcon", "8f"), ("ip", "4f"), ("in", "4f"), ("qp", "4f"), ("qn", "4f"))],
        ".options method=trap klu",
        ".save v(dcop) v(dcon)",
        ".control",
        "set num_threads=1",
        f"tran 1p {stop!r} {dco_on + loop.DCO_WAIT - DRIFT_FROM!r} {DRIFT_STEP!r}",
        f"wrdata {record}.txt v(dcop)-v(dcon)",
        ".endc",
    ]), dco_on + STEP_EDGE / 2 + loop.DCO_WAIT


def measure_drift(conditions, band, integral):
    """Frequency of the tank at the warm codes against the time after the transistor run's divider release."""
    name = "model_drift"
    body, release = drift_body(conditions.vdd, band, integral, name)
    spicebench.run(conditions, name, conditions.deck("lesca_dco with its bias and load, drift from the enables",
                                                     body, loop.DCO_LEAVES))
    try:
        time, differential = waveform.read_pairs(conditions.folder / f"{name}.txt", 1, dcomeasure.MeasureError)
        reads = modelmeasure.drift_reads(dcomeasure.rising_crossings(time, differential), release, DRIFT_CYCLES)
    except (dcomeasure.MeasureError, spicebench.BenchError) as error:
        raise spicebench.BenchError(f"drift run: {error}") from None
    for moment, hz in zip(reads["times"], reads["hz"]):
        note(f"tank drift {moment * 1e9:+7.1f} ns after the release: {hz / 1e9:.6f} GHz")
    return reads


# ============================================================================
# block measurements
# ============================================================================
def measure(conditions, mode="model"):
    """Every model parameter of the corner from schematic runs, and the parameter file written from them.

    The parameter file holds no noise sources. measure_noise adds them and the disturbance run
    for the model bench, and the loop bench's replay runs with the noise off. Only model mode
    measures a reversed fine bank, which stops the loop bench's band search.
    """
    clock = cpu_seconds()
    spent = {}

    def lap(label):
        nonlocal clock
        now = cpu_seconds()
        spent[label] = now - clock
        clock = now

    band, integral, reads = warm_codes(conditions, signed=mode == "model")
    gain = (reads.points[(band, FINE_UNITS)] - reads.points[(band, 0)]) / FINE_UNITS
    dco = search_table(conditions, band, reads, gain < 0)
    lap("dco")
    balance = loop.balance_point(conditions)
    detector = measure_detector(conditions, balance)
    # the transistor run of loop mode places its reference with the detector's pull
    pull = loop.feedback_pull(conditions, balance, looptwo.FIRST_ERROR) if mode == "loop" else None
    lap("detector")
    divider = loopsettle.measure_divider(conditions)
    lap("divider")
    # the replay runs with a settled DCO, so it needs no start-up
    replay = mode == "loop"
    steps = measure_steps(conditions, band, integral)
    lap("steps")
    startup = None if replay else measure_startup(conditions, band, integral, steps["swing_v"])
    lap("startup")
    drift = measure_drift(conditions, band, integral) if replay else None
    lap("drift")
    measured = {
        "corner": conditions.corner,
        "warm_band": band,
        "warm_integral": integral,
        "fine_gain_hz_per_unit": gain,
        "table": modelmeasure.local_gain_table(dco["table"], band, integral, steps["fine_step_hz_per_unit"]),
        "tank_fit": dco["fit"],
        "simulated": dco["simulated"],
        "balance_s": balance,
        "pull_s": pull,
        "feedback_delay_s": divider["strobe_delay_s"] + divider["out_delay_s"],
        "reference_delay_s": detector["reference_delay_s"],
        "decision_s": detector["decision_s"],
        "fine_delay_s": steps["fine_delay_s"],
        "band_delay_s": steps["band_delay_s"],
        "fine_step_hz_per_unit": steps["fine_step_hz_per_unit"],
        "startup_dco_s": startup,
        "drift_reads": drift,
        "sources": None,
        "spur_dbc": None,
        "divider": divider,
        "cpu": spent,
    }
    path = conditions.folder / f"model_{conditions.corner}.params"
    path.write_text(modelmeasure.parameter_text(measured, noise=False, settled=replay))
    measured["parameters"] = path
    for label, seconds in spent.items():
        note(f"CPU s {label}: {seconds:.1f}")
    return measured


def measure_noise(conditions, measured):
    """Noise sources and the disturbance run, and the parameter file rewritten with the sources."""
    clock = cpu_seconds()
    sources = modelmeasure.check_sources(noise_sources(conditions, measured["warm_band"], measured["warm_integral"]))
    noise_cpu = cpu_seconds() - clock
    time_s, deviation_hz = spur.disturbance(conditions, measured["warm_band"], measured["warm_integral"])
    disturbance = spur.spur_dbc(time_s, deviation_hz, F_REF)

    # The model records the rising edge's code only, so the row takes the half-step line at
    # its bound, added in phase to the disturbance's line.
    half_step = modelmeasure.half_step_line_dbc((measured["fine_gain_hz_per_unit"],
                                                 measured["fine_step_hz_per_unit"]), F_REF)
    spicebench.figure("spur_disturbance_dbc", disturbance)
    spicebench.figure("spur_half_step_dbc", half_step)
    measured.update(sources=sources, spur_dbc=modelmeasure.spur_sum_dbc(disturbance, half_step))
    measured["parameters"].write_text(modelmeasure.parameter_text(measured, noise=True))
    note(f"CPU s noise: {noise_cpu:.1f}")
    note(f"CPU s spur: {cpu_seconds() - clock - noise_cpu:.1f}")


# ============================================================================
# model runs
# ============================================================================
def run_model(conditions, measured, name, mode, cycles, noise="all", seed=SEED, options=()):
    """One run of the model on the corner's parameter file; returns its record."""
    if not MODEL.is_file():
        raise spicebench.BenchError(f"{MODEL} is missing; build it with 'make model'")
    out = conditions.folder / f"{name}.csv"
    if out.exists():
        out.unlink()
    command = [str(MODEL), str(measured["parameters"]), "--mode", mode, "--cycles", str(cycles),
               "--seed", str(seed), "--noise", noise, *[str(word) for word in options], "--out", str(out)]
    try:
        done = subprocess.run(command, cwd=conditions.folder, capture_output=True, text=True,
                              timeout=MODEL_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise spicebench.BenchError(f"model run {name} took over {MODEL_MINUTES} minutes") from None
    (conditions.folder / f"{name}.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0:
        last = (done.stderr.strip().splitlines() or [f"exit code {done.returncode}"])[-1]
        raise spicebench.BenchError(f"model run {name} failed: {last}")
    return modelmeasure.read_record(out)


def warm_options(measured, first_error=0.0, integral=None):
    integral = measured["warm_integral"] if integral is None else integral
    return ["--band", measured["warm_band"], "--integral", f"{integral:.6f}", "--first-error", f"{first_error:.6g}"]


class FigureError(spicebench.BenchError):
    """A figure that the model runs cannot give, such as the jitter of a loop that never locks."""


def in_lock(record, name, skip):
    """The analysed part of a warm record; a loop whose lock output falls there gives no figure."""
    locked = record["locked"][skip:]
    output = record["output_s"][skip:]
    if locked.size == 0 or np.any(locked != 1):
        raise FigureError(f"{name}: locked is low in {np.count_nonzero(locked != 1)} of the {locked.size} "
                          f"cycles analysed")
    if not np.all(np.isfinite(output)):
        raise FigureError(f"{name}: the output has no edge in {np.count_nonzero(~np.isfinite(output))} of the "
                          f"cycles analysed")
    return record["time_s"][skip:], output


def lock_times(conditions, measured, noise="none"):
    """Cold start from reset at START_PHASES reference phases; lock time of each in s, and the phases
    that never settled.

    A start that never settles within the window gives the run length.
    """
    times, unsettled = {}, []
    for index in range(START_PHASES):
        phase = index / START_PHASES
        record = run_model(conditions, measured, f"model_cold_{noise}_{index}", "cold", COLD_CYCLES, noise=noise,
                           seed=SEED + index, options=["--start-phase", f"{phase:.4f}"])
        times[phase] = modelmeasure.lock_time(record)
        if times[phase] >= record["time_s"][-1]:
            unsettled.append(phase)
        note(f"cold start at phase {phase:.3f}, noise {noise}: lock time {times[phase] * 1e6:.3f} us")
    return times, unsettled


def positions(measured, count=FINE_POSITIONS):
    """Integrals across one fine unit of the warm band and the target offsets in Hz that make each
    the loop's balance on the model's table.

    The positions start at the whole unit below the warm integral, so that they fall on the
    same fractions at every corner.
    """
    band, low, high = measured["table"][measured["warm_band"]]
    base = min(math.floor(measured["warm_integral"]), FINE_UNITS - 1)
    integrals = [base + index / count for index in range(count)]
    return [(integral, loop.F_DCO - (low + (high - low) * integral / FINE_UNITS)) for integral in integrals]


def jitter_of(conditions, measured, name, noise, integral=None, offset_hz=0.0):
    """Integrated jitter of the output over 10 kHz to 50 MHz, from a warm run in lock, in s rms."""
    options = [*warm_options(measured, integral=integral), "--target-offset-hz", f"{offset_hz:.6g}"]
    record = run_model(conditions, measured, name, "warm", JITTER_CYCLES, noise=noise, options=options)
    _, output = in_lock(record, name, JITTER_SKIP)
    return jittermeasure.integrated_jitter(output, F_REF)


def transfer(conditions, measured, label="1ps"):
    """Gain from reference phase to output phase at each MODULATION_HZ under the stimulus label, all noise on."""
    amplitude = MODULATION_AMP[label]
    gains = []
    for index, frequency in enumerate(MODULATION_HZ):
        name = f"model_pm_{label}_{index:02d}"
        record = run_model(conditions, measured, name, "modulate", MODULATION_SKIP + MODULATION_RUN,
                           seed=SEED + 100 + index,
                           options=[*warm_options(measured), "--pm-freq", f"{frequency:.6g}",
                                    "--pm-amp", f"{amplitude:.6g}"])
        time, output = in_lock(record, name, MODULATION_SKIP)
        gains.append(abs(modelmeasure.tone(time, output, frequency)) / amplitude)
        note(f"jitter transfer under {label} at {frequency / 1e6:7.3f} MHz: {20 * math.log10(gains[-1]):+.2f} dB")
    return gains


# ============================================================================
# model figures
# ============================================================================
def lock_figures(noiseless, noisy, found):
    """The row takes the worse of the noiseless and the noisy cold starts, each a dict of phase to lock time."""
    worst = {}
    for times, label in ((noiseless, "noiseless"), (noisy, "noise")):
        phase, time = modelmeasure.worst(times)
        found(f"lock_time_{label}_us", time * 1e6)
        found(f"lock_time_{label}_phase", phase)
        worst[label] = (time, phase)
    time, phase = max(worst.values())
    found("lock_time_us", time * 1e6)
    found("lock_time_phase", phase)


def jitter_figures(conditions, measured, found):
    """Jitter at every position across one fine unit, and by source at the worst of them."""
    jitters = {}
    failed = []
    for index, (integral, offset) in enumerate(positions(measured)):
        try:
            jitter = jitter_of(conditions, measured, f"model_jitter_pos{index:02d}", "all", integral, offset)
        except FigureError as error:
            note(f"jitter at integral {integral:.4f} not taken: {error}")
            failed.append(index)
            continue
        jitters[index] = jitter
        found(f"jitter_pos{index:02d}_ps", jitter * 1e12)
        note(f"jitter position {index:2d}: integral {integral:.4f}, target offset {offset / 1e3:+9.2f} kHz, "
             f"{jitter * 1e12:.4f} ps")
    if failed:
        raise FigureError(f"{len(failed)} of the {FINE_POSITIONS} positions gave no jitter")

    index, jitter = modelmeasure.worst(jitters)
    integral, offset = positions(measured)[index]
    found("jitter_ps", jitter * 1e12)
    found("jitter_worst_position", index / FINE_POSITIONS)
    found("jitter_worst_integral", integral)
    found("jitter_worst_offset_khz", offset / 1e3)
    for _, name, *_ in measured["sources"]:
        found(f"jitter_{name}_ps", jitter_of(conditions, measured, f"model_jitter_{name}", name, integral, offset)
              * 1e12)

    # noiseless run: delta-sigma quantisation and the bang-bang limit cycle alone
    found("deterministic_jitter_ps", jitter_of(conditions, measured, "model_jitter_none", "none", integral, offset)
          * 1e12)


def bandwidth_figure(conditions, measured, found):
    """Bandwidth and peaking under each stimulus; the row takes the one farther from BANDWIDTH_HZ in octaves."""
    bandwidths = {}
    for label in MODULATION_AMP:
        gains = transfer(conditions, measured, label)
        try:
            bandwidths[label] = modelmeasure.bandwidth(MODULATION_HZ, gains)
            peaking = modelmeasure.peaking_db(gains)
        except spicebench.BenchError as error:
            raise FigureError(f"transfer under {label}: {error}") from None
        found(f"bandwidth_{label}_mhz", bandwidths[label] / 1e6)
        found(f"peaking_{label}_db", peaking)
    found("bandwidth_mhz", bandwidths[modelmeasure.farther_octave(bandwidths, BANDWIDTH_HZ)] / 1e6)


def model_figures(conditions, measured):
    """Lock time, jitter, spur and bandwidth from the model at the corner's parameters, each printed when found.

    The noiseless cold starts come first. Where one never settles, the row's figure is the run
    length whatever the noisy starts give, and the loop has no lock in which to take the jitter,
    the bandwidth or the reference spur. Their runs, the noise sources and the disturbance run
    among them, are then left out and their rows fail for want of a figure. A group whose warm
    runs cannot give its figures prints why on stderr and leaves them out, so that their rows
    fail while the others are still judged.
    """
    figures = {}

    def found(name, value):
        spicebench.figure(name, value)
        figures[name] = value

    noiseless, unsettled = lock_times(conditions, measured, "none")
    if unsettled:
        phase, time = modelmeasure.worst(noiseless)
        for name in ("lock_time_noiseless", "lock_time"):
            found(f"{name}_us", time * 1e6)
            found(f"{name}_phase", phase)
        note(f"the noiseless cold start never settles within the window at phase "
             f"{', '.join(f'{value:.3f}' for value in unsettled)}, so the noisy starts, the noise sources, "
             f"the disturbance run, the jitter, the bandwidth and the spur are not run")
        return figures

    measure_noise(conditions, measured)
    noisy, _ = lock_times(conditions, measured, "all")
    lock_figures(noiseless, noisy, found)
    for label, group in (("jitter", jitter_figures), ("bandwidth", bandwidth_figure)):
        try:
            group(conditions, measured, found)
        except FigureError as error:
            note(f"{label} figures not taken: {error}")
    found("spur_dbc", measured["spur_dbc"])
    return figures


def print_measured(measured):
    spicebench.figure("warm_band", measured["warm_band"])
    spicebench.figure("warm_integral", measured["warm_integral"])
    spicebench.figure("fine_gain_mhz", measured["fine_gain_hz_per_unit"] / 1e6)
    spicebench.figure("fine_step_gain_mhz", measured["fine_step_hz_per_unit"] / 1e6)
    spicebench.figure("fit_worst_residual_mhz", max(abs(value) for value in measured["tank_fit"]["residuals"].values())
                      / 1e6)
    spicebench.figure("balance_ps", measured["balance_s"] * 1e12)
    spicebench.figure("feedback_delay_ps", measured["feedback_delay_s"] * 1e12)
    spicebench.figure("reference_delay_ps", measured["reference_delay_s"] * 1e12)
    spicebench.figure("decision_ps", measured["decision_s"] * 1e12)
    spicebench.figure("fine_delay_ps", measured["fine_delay_s"] * 1e12)
    spicebench.figure("band_delay_ps", measured["band_delay_s"] * 1e12)
    if measured["startup_dco_s"] is not None:
        spicebench.figure("startup_dco_ns", measured["startup_dco_s"] * 1e9)


# ============================================================================
# loop bench
# ============================================================================
def replay_offset(measured, transistor):
    """Frequency of the transistor run before its first feedback edge less the model's at the same codes.

    The model's warm band runs at the fine step run's gain through the fit's frequency at the
    warm integral, which is not the tank's frequency after its settling from the transistor
    run's start, so the replay starts from the transistor run's frequency.
    The modulator moves the code during that measure, so the table is taken at the mean code
    held over it, not at the warm integral.
    """
    band, low, high = measured["table"][transistor["band"]]
    return transistor["dco_before_hz"] - (low + (high - low) * transistor["fine_before"] / FINE_UNITS)


def replay_errors(conditions, measured, transistor, offset_hz=0.0):
    """The model's signed errors at the detector from the transistor run's start, noise off, and its record.

    The model makes the transistor run's own register writes from the edge on which the
    wrapper makes them, so that the waits, the warm start and the modulator's dither run on the
    same reference edges, and its DCO runs from its enable, as the transistor run's tank has
    settled before the divider's release. The transistor run's first feedback edge meets the
    reference before it is moved, and the detector's decision there moves the code before the
    placed edge, so the model's first edge takes that unplaced error and its second the placed
    one. The second must come on the same reference edge as the transistor run's placed edge.
    """
    writes = [f"{address}=0x{value:04X}" for address, value in transistor["writes"]]
    options = ["--band", transistor["band"], "--integral", f"{transistor['integral']:.6f}",
               "--first-error", f"{transistor['first_error_s']:.6g}",
               "--pre-error", f"{transistor['unplaced_error_s']:.6g}", "--target-offset-hz", f"{offset_hz:.6g}",
               "--reg", *writes, "--writes-only", "--settled-dco"]
    record = run_model(conditions, measured, "model_replay", "warm", REPLAY_CYCLES, noise="none", options=options)
    running = np.isfinite(record["output_s"])
    if np.any(record["band"][running] != transistor["band"]):
        raise spicebench.BenchError(f"the model's replay runs the DCO outside band {transistor['band']}, the one "
                                    f"band whose ends the loop bench reads")
    edges = np.nonzero(np.isfinite(record["error_s"]))[0]
    count = len(transistor["errors_s"])
    if edges.size < count + 1 or edges[1] + count > record["error_s"].size:
        raise spicebench.BenchError(f"the model's replay gives {edges.size} feedback edges, fewer than "
                                    f"{count + 1}")
    placed = int(edges[1])
    if placed != transistor["placed_edge"]:
        raise spicebench.BenchError(f"the model's placed edge comes on reference edge {placed}, the transistor "
                                    f"run's on {transistor['placed_edge']}")
    errors = record["error_s"][placed:placed + count]
    if not np.all(np.isfinite(errors)):
        raise spicebench.BenchError("the model's replay loses a feedback edge after its placed edge")
    if abs(errors[0] - transistor["first_error_s"]) > REPLAY_WITHIN:
        raise spicebench.BenchError(f"the model's placed edge has {errors[0] * 1e12:+.3f} ps against "
                                    f"{transistor['first_error_s'] * 1e12:+.3f} ps")
    return errors, record


def replay_rows(transistor, record, count):
    """Both runs edge by edge from the one before the reset release to count edges after the placed edge.

    The model's noise is off and its detector samples the feedback level at the balance point, so
    its decision is early exactly where its error is negative, and late where it has no edge.
    """
    edges = transistor["placed_edge"] + count
    theirs = transistor["edge_records"]
    if len(theirs["early"]) < edges or record["error_s"].size < edges:
        raise spicebench.BenchError(f"the runs hold {len(theirs['early'])} and {record['error_s'].size} edges, "
                                    f"fewer than {edges}")
    rows = []
    for edge in range(edges):
        error = record["error_s"][edge] * 1e12
        rows.append((theirs["errors_ps"][edge], theirs["early"][edge], theirs["fine"][edge], theirs["band"][edge],
                     error, int(np.isfinite(error) and error < 0), record["fine"][edge], record["band"][edge]))
    return rows


def compare_runs(conditions, transistor, record, count):
    """Side-by-side table of both runs, written and read back, its print and the first edge where they differ."""
    path = conditions.folder / "replay_cycles.csv"
    placed = transistor["placed_edge"]
    loopmeasure.write_replay(path, replay_rows(transistor, record, count))
    try:
        table = loopmeasure.read_replay(path, placed + count)
        first, close = loopmeasure.first_difference(table)
    except loopmeasure.MeasureError as error:
        raise spicebench.BenchError(f"replay table: {error}") from None

    def side(run, edge):
        error = table[run]["error_ps"][edge]
        text = f"{error:+8.3f} ps" if math.isfinite(error) else " " * 11
        return (f"{text} {'early' if table[run]['early'][edge] else 'late '} fine {int(table[run]['fine'][edge]):2d} "
                f"band {int(table[run]['band'][edge]):2d}")

    # the transistor run's divider lag follows, since the model holds its feedback delay constant
    lags = transistor["divider_lag_ps"]
    note("replay edge  cycle   transistor                            model                                 "
         "divider lag")
    for edge in range(placed + count):
        lag = edge - placed + 1
        lag = f"{lags[lag]:6.2f} ps" if 0 <= lag < len(lags) else ""
        mark = "  <- first difference" if edge == first else ""
        note(f"replay {edge:4d}  {edge - placed:+5d}   {side('transistor', edge)}   {side('model', edge)}   "
             f"{lag:9s}{mark}")
    if first is None:
        note("replay: both runs take the same decisions, codes and bands on every edge")
    else:
        error = table["transistor"]["error_ps"][first]
        note(f"replay: first difference on edge {first}, cycle {first - placed:+d} after the placed edge, "
             f"transistor error {error:+.3f} ps; a decision within {loopmeasure.CLOSE_PS} ps of the balance "
             f"point {'comes' if close else 'does not come'} on or before it")
    return first, close


def loop_figures(conditions, measured):
    """The settling and transistor runs from the block measurements, and the model's agreement with them."""
    result = looptwo.loop_bench(conditions, measured, measured["divider"])
    for name, value in result["figures"].items():
        if name != "cpu_s":
            spicebench.figure(name, value)
    offset = replay_offset(measured, result["transistor"])
    spicebench.figure("replay_offset_mhz", offset / 1e6)
    try:
        measured["drift_hz"] = modelmeasure.drift_from(measured["drift_reads"], result["transistor"]["before_window_s"])
    except spicebench.BenchError as error:
        raise spicebench.BenchError(f"drift run: {error}") from None
    measured["parameters"].write_text(modelmeasure.parameter_text(measured, noise=False, settled=True))
    last = result["transistor"]["before_window_s"][1] + len(result["transistor"]["errors_s"]) / F_REF
    spicebench.figure("replay_drift_khz_per_ns", measured["drift_hz"]["slope_hz_per_s"] * 1e-12)
    spicebench.figure("replay_drift_mhz", float(np.interp(last, measured["drift_hz"]["times"],
                                                          measured["drift_hz"]["hz"])) / 1e6)
    spicebench.figure("replay_fine_before", result["transistor"]["fine_before"])
    model, record = replay_errors(conditions, measured, result["transistor"], offset)
    transistor = np.asarray(result["transistor"]["errors_s"])
    first, close = compare_runs(conditions, result["transistor"], record, transistor.size)
    placed = result["transistor"]["placed_edge"]
    spicebench.figure("replay_placed_edge", placed)
    spicebench.figure("replay_first_difference", -1 if first is None else first)
    spicebench.figure("replay_close_before_difference", int(close))
    try:
        difference, scale = loopmeasure.step_sums(model, transistor)
        agreement = 100 * difference / scale
    except loopmeasure.MeasureError as error:
        raise spicebench.BenchError(f"agreement figure: {error}") from None
    spicebench.figure("step_error_pct", agreement)
    spicebench.figure("step_error_sum_difference_ps", difference * 1e12)
    spicebench.figure("step_error_sum_transistor_ps", scale * 1e12)


def bench(mode="model"):
    if mode not in ("model", "loop"):
        raise spicebench.BenchError(f"unknown mode {mode!r}; this bench runs 'model' or 'loop'")
    conditions = spicebench.Conditions()
    if mode == "loop" and not loop.COSIM.is_file():
        raise spicebench.BenchError(f"{loop.COSIM} is missing; build it with 'make cosim'")
    start = cpu_seconds()
    measured = measure(conditions, mode)
    print_measured(measured)
    if mode == "model":
        model_figures(conditions, measured)
    else:
        loop_figures(conditions, measured)
    spicebench.figure("cpu_s", cpu_seconds() - start)


if __name__ == "__main__":
    spicebench.main(lambda: bench(*sys.argv[1:2]))
