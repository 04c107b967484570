# ============================================================================
# bbpd.py  detector balance point and decision time
# ============================================================================
"""Balance point and decision time of lesca_bbpd, clocked through lesca_refbuf and fed by lesca_div16.

Figures come from the schematic. balance_ps is t_ck - t_d at the detector pins when it
decides early and late equally often, positive when D must lead CK.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import spicebench, waveform                         # noqa: E402
from benches.mixedmeasure import balance_ps, bisect, worst_decision_ps  # noqa: E402
from benches.spicebench import BenchError                        # noqa: E402

STROBE_PERIOD  = 625e-12
COUNT_PERIOD   = 1 / 1.8e9
STROBE_EDGE    = 30e-12
STROBE_START   = 0.1e-9
REFERENCE_EDGE = 100e-12
REFERENCE_HIGH = 5e-9
RELEASE        = 0.2e-9
RUN_AFTER      = REFERENCE_HIGH + REFERENCE_EDGE + 0.3e-9
FULL_LEVEL     = 0.1
SETTLE         = 300e-12
BRACKET        = 100e-12
RUNS           = 20
ERRORS_PS      = (("10ps", 10.0), ("1ps", 1.0), ("0p01ps", 0.01))
CAPTURED       = ("capture", "qcapture", "qbcapture", "odcapture", "odbcapture")


def first_feedback(period):
    """Start of the eighth strobe rise after reset, which the feedback edge follows."""
    return STROBE_START + period / 2 + 7 * period


# ---------------------------------------------------------------- deck
def deck(conditions, reference_at, preset_q, output=None, period=STROBE_PERIOD, stop=None, record=None,
         settle=False):
    """One detector decision: div16 counts from reset, the reference edge rises at reference_at
    and falls half a reference period later, where the logic captures Q.

    output names the latch output (q or qb) whose rise is timed from CK, or None. record
    names a wrdata file for CK, Q and QB. With settle the run stops SETTLE after the sampler
    fires and prints the outputs at its end in place of the capture measures.
    """
    vdd = conditions.vdd
    stop = stop or reference_at + RUN_AFTER
    q0, qb0 = (vdd, 0.0) if preset_q else (0.0, vdd)
    low_width = period / 2 - STROBE_EDGE
    counting = first_feedback(period) - 6 * period
    timing = ""
    if output:
        timing = f"meas tran t{output} trig v(ck) val={vdd / 2} rise=1 targ v({output}) val={vdd / 2} rise=1\n"
    if record:
        timing += f"set wr_singlescale\nset wr_vecnames\nwrdata {record} v(ck) v(q) v(qb)\n"
    falling = reference_at + REFERENCE_HIGH
    body = f"""
* ---------------------------------------------------------------- supply
Vsupply  supply  0  {vdd}
Rsupply  supply  vdd  1
Vdivider vdd  div_vdd  0

* ---------------------------------------------------------------- strobe, reset and reference
* STB0 starts high, so that the reset is taken in the operating point
Vstrobe  strobe_src  0  pulse({vdd} 0 {STROBE_START} {STROBE_EDGE} {STROBE_EDGE} {low_width!r} {period!r})
Rstrobe  strobe_src  stb0  50
Cstrobe  stb0  0  100f
Vreset   reset_src  0  pwl(0 0 {RELEASE} 0 {RELEASE + 50e-12} {vdd})
Rreset   reset_src  rstn  50
Vref     ref_src  0  pwl(0 0 {reference_at!r} 0 {reference_at + REFERENCE_EDGE!r} {vdd} {falling!r} {vdd}
+                       {falling + REFERENCE_EDGE!r} 0)
Rref     ref_src  refin  50

* ---------------------------------------------------------------- blocks
Xdiv     stb0 rstn d db s0 s1 s2 s3 s4 s5 s6 s7 div_vdd 0 lesca_div16
Xref     refin ck vdd 0 lesca_refbuf
Xpd      ck d db q qb vdd 0 lesca_bbpd

* ---------------------------------------------------------------- loads
Clogic   ck  0  20f
Cq       q   0  2f
Cqb      qb  0  2f
Cstate0  s0  0  2f
Cstate1  s1  0  2f
Cstate2  s2  0  2f
Cstate3  s3  0  2f
Cstate4  s4  0  2f
Cstate5  s5  0  2f
Cstate6  s6  0  2f
Cstate7  s7  0  2f

.ic v(q)={q0} v(qb)={qb0}
.control
set num_threads=1
{settle_control(vdd, stop, "xpd") if settle else f"tran 1p {stop!r} 0 4p"}
meas tran offset trig v(d) val={vdd / 2} rise=1 targ v(ck) val={vdd / 2} rise=1
{settled_end("xpd") + reference_measure(vdd) if settle else capture_measures(vdd, stop, counting, period)}
{timing}.endc
"""
    return conditions.deck("lesca_bbpd decision", body)


def settled_end(detector):
    """Latch and sampler outputs of the named lesca_bbpd instance at the end of a settled run."""
    return "\n".join([
        "let last = length(time) - 1",
        "let qend = v(q)[last]",
        "let qbend = v(qb)[last]",
        f"let odend = v({detector}.od)[last]",
        f"let odbend = v({detector}.odb)[last]",
        "let endtime = time[last]",
        "print qend qbend odend odbend endtime",
    ])


def reference_measure(vdd):
    """Delay of lesca_refbuf, which a settled run has passed long before it stops."""
    return f"\nmeas tran ref_delay trig v(refin) val={vdd / 2} rise=1 targ v(ck) val={vdd / 2} rise=1"


def capture_measures(vdd, stop, counting, period):
    """Outputs at the end and at the fall of CK, with the divider and buffer measures."""
    return f"""meas tran qend find v(q) at={stop - 5e-12!r}
meas tran qbend find v(qb) at={stop - 5e-12!r}
meas tran capture trig v(ck) val={vdd / 2} rise=1 targ v(ck) val={vdd / 2} fall=1
meas tran qcapture find v(q) when v(ck)={vdd / 2} fall=1
meas tran qbcapture find v(qb) when v(ck)={vdd / 2} fall=1
meas tran odcapture find v(xpd.od) when v(ck)={0.9 * vdd} fall=1
meas tran odbcapture find v(xpd.odb) when v(ck)={0.9 * vdd} fall=1
meas tran div_delay trig v(stb0) val={vdd / 2} rise=8 targ v(d) val={vdd / 2} rise=1
meas tran div_skew trig v(d) val={vdd / 2} rise=1 targ v(db) val={vdd / 2} fall=1
meas tran ref_delay trig v(refin) val={vdd / 2} rise=1 targ v(ck) val={vdd / 2} rise=1
meas tran ref_rise trig v(ck) val={0.2 * vdd} rise=1 targ v(ck) val={0.8 * vdd} rise=1
meas tran div_current avg i(vdivider) from={counting!r} to={counting + 8 * period!r}"""


def settle_control(vdd, stop, detector):
    """Transient that stops SETTLE after the sampler of the named lesca_bbpd instance fires, or
    runs to stop where it never does."""
    return "\n".join([
        f"stop when v({detector}.od) < {FULL_LEVEL * vdd!r}",
        f"stop when v({detector}.odb) < {FULL_LEVEL * vdd!r}",
        f"tran 1p {stop!r} 0 4p",
        "let now = time[length(time) - 1]",
        f"if now < {stop - 1e-12!r}",
        f"  let settle = now + {SETTLE!r}",
        "  delete all",
        "  stop when time > $&settle",
        "  resume",
        "end",
    ])


def count_deck(conditions):
    """div16 at 1.8 GHz for three feedback edges; the first, after reset, is not timed."""
    period = COUNT_PERIOD
    text = deck(conditions, first_feedback(period), False, period=period, stop=first_feedback(period) + 34 * period)
    lines = (f"meas tran out_second when v(d)={conditions.vdd / 2} rise=2\n"
             f"meas tran out_third when v(d)={conditions.vdd / 2} rise=3\n"
             "let div_span = out_third - out_second\nprint div_span\n")
    return text.replace(".endc", lines + ".endc")


def decide(conditions, name, reference_at, preset_q):
    """Run one decision; returns (early, offset_s, log)."""
    log = spicebench.run(conditions, name, deck(conditions, reference_at, preset_q))
    found = spicebench.measures(log, ["offset", *CAPTURED])
    try:
        early = captured_decision(found, conditions.vdd)
    except BenchError as error:
        raise BenchError(f"run {name} {error}") from None
    return early, found["offset"], log


def settled(conditions, name, reference_at):
    """Run one bisection decision that stops once the sampler has fired; returns (early, offset_s)."""
    log = spicebench.run(conditions, name, deck(conditions, reference_at, False, settle=True))
    found = spicebench.measures(log, ["offset", "qend", "qbend", "odend", "odbend", "endtime"])
    early = settled_decision(found, conditions.vdd)
    if early is None:
        raise BenchError(f"run {name} made no full decision by {found['endtime'] * 1e9:.3f} ns, before the "
                         f"falling edge of CK (Q {found['qend']:.3f} V, QB {found['qbend']:.3f} V, "
                         f"OD {found['odend']:.3f} V, ODB {found['odbend']:.3f} V)")
    return early, found["offset"]


def settled_decision(found, vdd):
    """True for early, False for late, None without a full decision in both the latch and the
    sampler at the end of a settled run (OD falls when D wins)."""
    latch = full_decision(found["qend"], found["qbend"], vdd)
    sampler = full_decision(found["odbend"], found["odend"], vdd)
    return latch if latch is not None and latch == sampler else None


def captured_decision(found, vdd):
    """The decision that the logic captures, from the latch outputs at the fall of CK and the
    sampler outputs as CK starts to fall.

    The latch starts from a preset decision and holds it until the sampler acts, so the
    sampler must hold the same decision, or a sampler that has not fired would read as the preset.
    """
    for key in CAPTURED:
        if not isinstance(found.get(key), float) or not np.isfinite(found[key]):
            raise BenchError(f"has no value for {key}")
    early = full_decision(found["qcapture"], found["qbcapture"], vdd)
    if early is None:
        raise BenchError(f"made no full decision by the falling edge of CK, {found['capture'] * 1e9:.2f} ns after "
                         f"its rise (Q {found['qcapture']:.3f} V, QB {found['qbcapture']:.3f} V)")
    # OD falls when D wins
    sampler = full_decision(found["odbcapture"], found["odcapture"], vdd)
    if sampler != early:
        raise BenchError(f"holds {'an early' if early else 'a late'} decision in the latch, but the sampler had not "
                         f"made it by the falling edge of CK (OD {found['odcapture']:.3f} V, "
                         f"ODB {found['odbcapture']:.3f} V)")
    return early


# ---------------------------------------------------------------- full decision
def full_decision(q, qb, vdd):
    """True for an early decision, False for a late one, None while an output is more than
    FULL_LEVEL of VDD from its rail."""
    low, high = FULL_LEVEL * vdd, (1 - FULL_LEVEL) * vdd
    if q >= high and qb <= low:
        return True
    if qb >= high and q <= low:
        return False
    return None


def crossing(time, value, level, rising, after=None):
    """First time, after the given one, at which value crosses level in the given direction."""
    above = value >= level
    change = (~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:])
    if after is not None:
        change &= time[1:] > after
    found = np.nonzero(change)[0]
    if found.size == 0:
        return None
    k = found[0]
    return float(time[k] + (level - value[k]) * (time[k + 1] - time[k]) / (value[k + 1] - value[k]))


def decision_time(time, ck, q, qb, vdd, early):
    """Time from the rise of CK at VDD/2 to the full decision, and the time to the fall of CK
    at VDD/2, where the logic captures Q. Both in s.

    The decision is full from the moment after which the winning output stays above
    (1 - FULL_LEVEL) VDD and the other below FULL_LEVEL VDD, up to the capture. A decision
    that is not full at the capture, or that went the other way, raises.
    """
    time, ck = waveform.checked(time, ck, BenchError)
    _, q = waveform.checked(time, q, BenchError)
    _, qb = waveform.checked(time, qb, BenchError)
    if not vdd > 0:
        raise BenchError(f"supply {vdd!r} is not a positive voltage")
    rise = crossing(time, ck, vdd / 2, True)
    if rise is None:
        raise BenchError("CK never rises through VDD/2")
    fall = crossing(time, ck, vdd / 2, False, after=rise)
    if fall is None:
        raise BenchError("CK does not fall through VDD/2 after its rise, so the record holds no capture")

    window = (time >= rise) & (time <= fall)
    if np.count_nonzero(window) < 2:
        raise BenchError("the record holds fewer than two points between the rise and fall of CK")
    winner, loser = (q, qb) if early else (qb, q)
    high, low = (1 - FULL_LEVEL) * vdd, FULL_LEVEL * vdd
    full = (winner >= high) & (loser <= low)
    last = np.nonzero(window)[0][-1]
    if not full[last]:
        state = full_decision(q[last], qb[last], vdd)
        if state is not None:
            raise BenchError(f"the detector decided {'early' if state else 'late'}, expected "
                             f"{'early' if early else 'late'}")
        raise BenchError(f"no full decision at the falling edge of CK, {(fall - rise) * 1e9:.3f} ns after its "
                         f"rise (Q {q[last]:.3f} V, QB {qb[last]:.3f} V)")
    missing = np.nonzero(window & ~full)[0]
    if missing.size == 0:
        raise BenchError("the outputs already held the decision at the rise of CK; the latch must start "
                         "from the other one")
    k = missing[-1]
    moments = []
    for value, level in ((winner, high), (loser, low)):
        if (value[k] >= level) != (value is winner):
            moments.append(time[k] + (level - value[k]) * (time[k + 1] - time[k]) / (value[k + 1] - value[k]))
    return max(moments) - rise, fall - rise


def recorded_decision(path, vdd, early):
    """decision_time of a wrdata record of CK, Q and QB."""
    columns = waveform.read_named(path, ["ck", "q", "qb"], BenchError, rising=True)
    return decision_time(columns["time"], columns["ck"], columns["q"], columns["qb"], vdd, early)


# ---------------------------------------------------------------- bench
def body():
    conditions = spicebench.Conditions()

    # divider at 1.8 GHz, then at 1.6 GHz with the reference placed on its edge
    log = spicebench.run(conditions, "bbpd_count", count_deck(conditions))
    span = spicebench.measures(log, ["div_span"])["div_span"]
    spicebench.figure("div16_ratio_1g8", span / COUNT_PERIOD)
    nominal = first_feedback(STROBE_PERIOD)
    _, offset, log = decide(conditions, "bbpd_probe", nominal, False)
    found = spicebench.measures(log, ["div_delay", "div_skew", "div_current", "ref_delay", "ref_rise"])
    spicebench.figure("div16_delay_ps", found["div_delay"] * 1e12)
    spicebench.figure("div16_skew_ps", found["div_skew"] * 1e12)
    spicebench.figure("div16_power_uw", found["div_current"] * conditions.vdd * 1e6)
    spicebench.figure("refbuf_delay_ps", found["ref_delay"] * 1e12)
    spicebench.figure("refbuf_rise_ps", found["ref_rise"] * 1e12)
    centre = nominal - offset

    # balance point
    offsets = {}

    def early(reference_at):
        index = len(offsets)
        result, offsets[reference_at] = settled(conditions, f"bbpd_bisect{index:02d}", reference_at)
        print(f"bisect {index:2d}: reference {reference_at * 1e12:.5f} ps, offset "
              f"{offsets[reference_at] * 1e12:.5f} ps, {'early' if result else 'late'}", file=sys.stderr)
        return result

    late_at, early_at, _ = bisect(early, centre - BRACKET, centre + BRACKET, RUNS)
    balance = balance_ps(offsets[late_at], offsets[early_at])
    spicebench.figure("balance_ps", balance)
    balance_at = 0.5 * (late_at + early_at)
    print(f"balance bracket {(early_at - late_at) * 1e15:.3f} fs wide", file=sys.stderr)

    # decision times, to VDD/2 and to the full level
    captures = []
    for label, error_ps in ERRORS_PS:
        times, full_times = [], []
        for sign in (1, -1):
            reference_at = balance_at + sign * error_ps * 1e-12
            name = f"bbpd_decision_{label}_{'early' if sign > 0 else 'late'}"
            output = "q" if sign > 0 else "qb"
            record = f"{name}.txt"
            log = spicebench.run(conditions, name, deck(conditions, reference_at, sign < 0, output, record=record))
            target = "t" + output
            found = spicebench.measures(log, ["qend", "qbend", target])
            if (found["qend"] > found["qbend"]) != (sign > 0):
                raise BenchError(f"run {name} decided the wrong way")
            try:
                full, capture = recorded_decision(conditions.folder / record, conditions.vdd, sign > 0)
            except BenchError as error:
                raise BenchError(f"run {name}: {error}") from None
            times.append(found[target])
            full_times.append(full)
            captures.append(capture)
            print(f"{name}: {found[target] * 1e12:.1f} ps to VDD/2, {full * 1e12:.1f} ps to the full level, "
                  f"capture {capture * 1e12:.1f} ps", file=sys.stderr)
        spicebench.figure(f"decision_{label}_ps", worst_decision_ps(*times))
        spicebench.figure(f"decision_full_{label}_ps", worst_decision_ps(*full_times))
    spicebench.figure("capture_ps", min(captures) * 1e12)
    spicebench.figure("cpu_s", spicebench.children_cpu_s())


if __name__ == "__main__":
    spicebench.main(body)
