# ============================================================================
# startup.py  bias and DCO start-up from a dead supply
# ============================================================================
"""Bias settling, DCO start-up and the tail bypass of the schematic, from a supply ramp with no initial conditions."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import spicebench, waveform                              # noqa: E402
from benches.mixedmeasure import settle_time, start_time              # noqa: E402
from benches.spicebench import BenchError                             # noqa: E402

SUPPLY_RAMP = 20e-9
BIAS_ON     = 25e-9
DCO_ON      = 100e-9
STOP        = 220e-9
STEP        = 6.25e-12
MAX_STEP    = 20e-12
LOGIC_EDGE  = 100e-12
BAND        = 16
FINE        = 32

# ---------------------------------------------------------------- bypass run
BYPASS_STOP   = 900e-9
BEFORE_WINDOW = (-10e-9, -2e-9)
AFTER_WINDOW  = (5e-9, 15e-9)
DRIFT_WINDOW  = (300e-9, 310e-9)


# ---------------------------------------------------------------- bypass step
def window_mean(time, value, start, stop):
    """Time average between start and stop.

    ngspice takes its shortest steps on the fast part of each cycle, so a plain mean of the
    points leans toward it (16 mV on the oscillating tail at typical). The points are
    weighted by the time that they span.
    """
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise BenchError(f"fewer than three points between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    span = time[inside][-1] - time[inside][0]
    if not span > 0:
        raise BenchError(f"no time passes between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    steps = np.diff(time[inside])
    return float(np.sum(0.5 * (value[inside][1:] + value[inside][:-1]) * steps) / span)


def bypass_step(time, current, drive, enable, vdd, floor=1e-4):
    """Opening time of the tail bypass after enable, and the tail current change across it.

    The bypass is closed while drive is above vdd/2. Returns the opening time from enable,
    the step from just before to just after the opening and the drift to 300 ns after it,
    both as fractions of the current before the opening.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    drive = np.asarray(drive, dtype=float)
    if time.ndim != 1 or time.size < 10 or current.shape != time.shape or drive.shape != time.shape:
        raise BenchError("bypass record is too short or its columns differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current)) and np.all(np.isfinite(drive))):
        raise BenchError("bypass record holds values that are not finite")
    high = drive > vdd / 2
    rising = np.nonzero(~high[:-1] & high[1:] & (time[1:] > enable))[0]
    if rising.size == 0:
        raise BenchError("the bypass never closes after enable")
    falling = np.nonzero(high[:-1] & ~high[1:] & (time[1:] > time[rising[0] + 1]))[0]
    if falling.size == 0:
        raise BenchError("the bypass never opens")
    index = falling[0]
    share = (drive[index] - vdd / 2) / (drive[index] - drive[index + 1])
    opened = time[index] + share * (time[index + 1] - time[index])
    if opened + DRIFT_WINDOW[1] > time[-1]:
        raise BenchError(f"the record ends {(time[-1] - opened) * 1e9:.1f} ns after the bypass opens")

    before = window_mean(time, current, opened + BEFORE_WINDOW[0], opened + BEFORE_WINDOW[1])
    after = window_mean(time, current, opened + AFTER_WINDOW[0], opened + AFTER_WINDOW[1])
    later = window_mean(time, current, opened + DRIFT_WINDOW[0], opened + DRIFT_WINDOW[1])
    if before < floor:
        raise BenchError(f"tail current {before:.3g} A before the opening: stuck at zero or of the wrong sign")
    return opened - enable, (after - before) / before, (later - before) / before


# ---------------------------------------------------------------- deck
def sources(vdd):
    return f"""
* ---------------------------------------------------------------- supply and enables
Vsupply  supply  0  pwl(0 0 {SUPPLY_RAMP} {vdd})
Rsupply  supply  vdd  1
Vbias_en  bias_en_src  0  pwl(0 0 {BIAS_ON} 0 {BIAS_ON + LOGIC_EDGE} {vdd})
Rbias_en  bias_en_src  bias_en  50
Vdco_en   dco_en_src   0  pwl(0 0 {DCO_ON} 0 {DCO_ON + LOGIC_EDGE} {vdd})
Rdco_en   dco_en_src   dco_en   50

* ---------------------------------------------------------------- bias
Vbias    vdd  bias_vdd  0
Xbias    bias_vdd 0 bias_en idco_pin idiv_pin lesca_bias
Vidco    dco_idco  idco_pin  0
Vidiv    idiv  idiv_pin  0
"""


def deck(conditions, record):
    vdd = conditions.vdd
    band = " ".join("vdd" if BAND >> bit & 1 else "0" for bit in range(5))
    fine = [("vdd" if unit < FINE else "0") for unit in range(64)]
    fine_lines = "\n".join("+ " + " ".join(fine[row:row + 16]) for row in range(0, 64, 16))
    body = sources(vdd) + f"""
* ---------------------------------------------------------------- DCO at band {BAND}, fine {FINE}
Xdco     outp outn {band}
{fine_lines}
+ dco_idco dco_en vdd 0 lesca_dco

* ---------------------------------------------------------------- divider load
Xdiv2    outp outn ip in qp qn idiv vdd 0 lesca_div2
Cip      ip  0  5f
Cin      in  0  5f
Cqp      qp  0  5f
Cqn      qn  0  5f

.options klu
.control
set num_threads=1
save i(vidco) i(vidiv) i(vbias) v(outp) v(outn) v(xdco.tail) v(idiv)
tran {STEP} {STOP} 0 {MAX_STEP}
wrdata {record} i(vidco) i(vidiv) i(vbias) v(outp) v(outn) v(xdco.tail) v(idiv)
.endc
"""
    return conditions.deck("lesca_bias and lesca_dco start-up", body, parents=("lesca_coil", "lesca_dco"))


def bypass_deck(conditions, record, tail_v, idiv_v):
    """Bias and tail alone past the bypass opening, TAIL and IDIV held at their mean voltages
    in the oscillating start-up run."""
    body = sources(conditions.vdd) + f"""
* ---------------------------------------------------------------- tail, held at its load voltage
Xtail    tail dco_idco dco_en vdd 0 lesca_dco_tail
Vtail    tail  0  dc {tail_v:.6f}
Vhold    idiv  0  dc {idiv_v:.6f}

.control
set num_threads=1
save i(vtail) v(xtail.byp)
tran {STEP} {BYPASS_STOP} 0 {MAX_STEP}
let tail_current = -i(vtail)
wrdata {record} tail_current v(xtail.byp)
.endc
"""
    return conditions.deck("lesca_dco_tail bypass opening", body)


# ---------------------------------------------------------------- bench
def body():
    conditions = spicebench.Conditions()
    for parent in ("lesca_coil", "lesca_dco"):
        if not (spicebench.ROOT / "spice" / f"{parent}.spice").is_file():
            raise spicebench.BenchError(f"spice/{parent}.spice does not exist")
    record = conditions.folder / "startup.txt"
    bypass_record = conditions.folder / "startup_bypass.txt"
    for path in (record, bypass_record):
        if path.exists():
            path.unlink()
    spicebench.run(conditions, "startup", deck(conditions, record), minutes=20)
    time, idco, idiv, supply, outp, outn, tail, idiv_v = waveform.read_pairs(record, 7, BenchError, rising=True)

    # bias, judged before the DCO is enabled
    before = time < DCO_ON
    settle = settle_time(time[before], idco[before], BIAS_ON)
    last = np.nonzero(before)[0][-1]
    spicebench.figure("bias_settle_ns", settle * 1e9)
    spicebench.figure("bias_idco_ua", idco[last] * 1e6)
    spicebench.figure("bias_idiv_ua", idiv[last] * 1e6)
    spicebench.figure("bias_power_uw", conditions.vdd * (supply[last] + idco[last] + idiv[last]) * 1e6)

    # DCO, from its enable edge
    after = time >= DCO_ON
    delay, swing = start_time(time[after], outp[after] - outn[after], DCO_ON)
    spicebench.figure("dco_start_ns", delay * 1e9)
    spicebench.figure("dco_swing_v", swing)
    spicebench.figure("dco_oscillates", 1)

    # bypass opening, on the tail held at the DCO's mean tail voltage
    late = time[-1] - 0.1 * (time[-1] - time[0])
    tail_v = window_mean(time, tail, late, time[-1])
    if not 0.1 < tail_v < conditions.vdd - 0.1:
        raise BenchError(f"mean tail voltage {tail_v:.3f} V of the oscillating DCO is out of range")
    spicebench.run(conditions, "startup_bypass",
                   bypass_deck(conditions, bypass_record, tail_v, window_mean(time, idiv_v, late, time[-1])),
                   minutes=5)
    bypass_time, current, drive = waveform.read_pairs(bypass_record, 2, BenchError, rising=True)
    opened, step, drift = bypass_step(bypass_time, current, drive, DCO_ON, conditions.vdd)
    spicebench.figure("tail_v", tail_v)
    spicebench.figure("bypass_open_ns", opened * 1e9)
    spicebench.figure("bypass_step_pct", step * 100)
    spicebench.figure("bypass_drift_pct", drift * 100)
    spicebench.figure("tail_ma", window_mean(bypass_time, current, bypass_time[-1] - 10e-9, bypass_time[-1]) * 1e3)
    spicebench.figure("cpu_s", spicebench.children_cpu_s())


if __name__ == "__main__":
    spicebench.main(body)
