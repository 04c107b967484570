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

The table below gives every row of the specification at the three corners: typ (tt,
1.2 V, 27 °C), slow (ss, 1.14 V, 125 °C, passives wcs) and fast (ff, 1.26 V, -40 °C,
passives bcs). Every figure comes from the schematic (transistors with estimated wire
loads), since no block is drawn yet. Each was made by `signoff run signoff/lesca.toml`
in RUN_NAME, unless the run column names another. Rows that are not met or not built are
listed in `signoff/pending`, which CI prints.

| Row | Limit | typ | slow | fast | Source |
|---|---|---|---|---|---|
RESULT_ROWS

The loop row is judged in two runs, as the specification allows where the whole
transistor loop would take over 30 minutes a corner (it takes about 2.4 CPU seconds a ns
here). The settling run has the oscillator and dividers behavioural, fitted at the corner
to short transistor runs, with the detector, reference buffer and logic as in the chip.
The transistor run is ten reference cycles of the whole transistor loop from the warm
codes, and shows the count of 32 DCO cycles a reference cycle and a correction of the
right sign. loop.locked is 1 only when both runs pass. The 200-cycle whole transistor run
is `make loop-whole`, recorded in the loop datasheet section.

Jitter, spur, lock time and bandwidth come from the loop model, which is not built yet.
When it is, random jitter and phase noise will be estimates from simulated device noise
and sensitivities, since ngspice has no periodic noise analysis.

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

## 6. Documents

The datasheet is split by block under `doc/blocks/`: lesca_dco (core, bank, tail,
varactor and coil), lesca_div2, lesca_cml2cmos, lesca_div16, lesca_bbpd, lesca_refbuf,
lesca_bias, lesca_pll with its loop runs, loop_settling, lesca_ctrl and the sizing tables.
`doc/design_review.rst` lists the review findings with the test or run that covers each,
`doc/loop_swaps.rst` records the closing of the loop block by block, and `doc/failures/`
holds a short note on each design failure met, with its cause and fix. Plots are in
`doc/img/`.
