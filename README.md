# LESCA

LESCA is a bang-bang digital PLL on IHP SG13G2 that clocks the strobe and data
timing of a DRAM interface PHY. A 100 MHz reference is multiplied by 32 in an
LC digitally controlled oscillator (DCO) at 3.2 GHz, and a CML divide-by-2
gives four strobe phases at 1.6 GHz. The supply is 1.2 V ±5% from -40 to
125 °C.

The DCO tank is tuned by a 5-bit binary bank of cmim capacitors, switched by
NMOS transistors, and by 64 small MOS varactor units. The bank is built from
identical unit cells, so every bit has the same switch width per capacitance
and the same Q. It is simulated as it is, with the switch off capacitance that
caps the top band and the on resistance that lowers tank Q, in every bench and
in the closed loop.

## 1. Block diagram

The loop is drawn below. The logic runs on the reference clock.

```
 REFIN -> refbuf --+----------------------------------------> clk_ref
                   | CK
   div16 ---- D -> bbpd -- pd_early --> lesca_ctrl (sequencer, band search,
   Johnson  --- state[7:0] ---------->   PI filter with gears, delta-sigma,
   TSPC     <-- div_rst_n ------------   lock detector, registers)
     ^                                      | band[4:0]   | fine[63:0]
     |                                      v             v
     |              lesca_dco: coil, core (cmim bank, cross pair), tail,
     |                         64 varactor units
     |                                      | 3.2 GHz
     |                                    div2 (CML, I and Q)
     |                                      | 1.6 GHz
     +------------- STB0 ---- 4 x cml2cmos -> STB0 STB90 STB180 STB270
 bias (beta multiplier) feeds the DCO tail and div2.
```

## 2. Results

RESULTS_TABLE

## 3. Tools

The project needs the tools below on the PATH. `.ci/run` installs the Debian
packages that it uses.

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. |
| ngspice 45 with XSPICE d_cosim | Every transistor bench and the closed loop |
| Verilator | The logic inside ngspice (d_cosim, built with `ngspice vlnggen`) |
| Icarus Verilog | The logic's self-checking testbenches |
| Yosys and OpenSTA | Synthesis of the logic and its power |
| IHP SG13G2 kit in `$PDK_ROOT` | Device models and standard cells |
| Python 3 (`/usr/bin/python3`) with NumPy, SciPy, Matplotlib and pytest | Bench scripts, measurements and tests |

## 4. Commands

The whole transistor loop at the typical corner, with its lock figures:

    make lock-typ

The tests, as CI runs them:

    make test

The whole of CI, sign-off included, is `bash .ci/run`. One bench at one corner
is `signoff sim signoff/lesca.toml BENCH --corner typ`.

## 5. Contents

| Folder | Contents |
|---|---|
| `spice/` | One SPICE subcircuit a block |
| `rtl/` | The logic, lesca_ctrl and its modules |
| `benches/` | Bench scripts and their measurements, d_cosim wrapper, behavioural stand-ins |
| `signoff/` | Sign-off configuration, locked limits and the list of open items (`signoff/pending`) |
| `tables/`, `tools/` | gm/ID and delay tables with their generator |
| `tests/` | Tests of the measurements and the logic |
| `doc/` | Datasheet sections, design review, design failure notes |
