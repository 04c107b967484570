# ============================================================================
# startup.py  bias and DCO start-up from a dead supply
# ============================================================================
"""Bias settling and DCO start-up of the schematic, from a supply ramp with no initial conditions."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import spicebench                                        # noqa: E402
from benches.mixedmeasure import read_columns, settle_time, start_time  # noqa: E402

SUPPLY_RAMP = 20e-9
BIAS_ON     = 25e-9
DCO_ON      = 100e-9
STOP        = 220e-9
STEP        = 6.25e-12
MAX_STEP    = 20e-12
LOGIC_EDGE  = 100e-12
BAND        = 16
FINE        = 32


# ---------------------------------------------------------------- deck
def deck(conditions, record):
    vdd = conditions.vdd
    band = " ".join("vdd" if BAND >> bit & 1 else "0" for bit in range(5))
    fine = [("vdd" if unit < FINE else "0") for unit in range(64)]
    fine_lines = "\n".join("+ " + " ".join(fine[row:row + 16]) for row in range(0, 64, 16))
    body = f"""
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

.control
set num_threads=1
save i(vidco) i(vidiv) i(vbias) v(outp) v(outn)
tran {STEP} {STOP} 0 {MAX_STEP}
wrdata {record} i(vidco) i(vidiv) i(vbias) v(outp) v(outn)
.endc
"""
    return conditions.deck("lesca_bias and lesca_dco start-up", body, parents=("lesca_coil", "lesca_dco"))


# ---------------------------------------------------------------- bench
def body():
    conditions = spicebench.Conditions()
    for parent in ("lesca_coil", "lesca_dco"):
        if not (spicebench.ROOT / "spice" / f"{parent}.spice").is_file():
            raise spicebench.BenchError(f"spice/{parent}.spice does not exist")
    record = conditions.folder / "startup.txt"
    if record.exists():
        record.unlink()
    spicebench.run(conditions, "startup", deck(conditions, record), minutes=20)
    time, (idco, idiv, supply, outp, outn) = read_columns(record, 5)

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


if __name__ == "__main__":
    spicebench.main(body)
