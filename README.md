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
     |              lesca_dco: coil, core (cmim bank, cross pair), tail with
     |                         filtered gate, 64 varactor units
     |                                      | 3.2 GHz
     |                                    div2 (CML, I and Q)
     |                                      | 1.6 GHz, differential
     +------------- STB0 ---- 2 x cml2cmos -> STB0 STB90 STB180 STB270
 bias (beta multiplier) feeds the DCO tail and div2.
```

The loop model (model/) is C++ around the same lesca_ctrl, Verilated, with the
oscillator, dividers and detector written as their equations and fitted at each corner to
transistor runs. It gives the cold-start lock time, the jitter, the reference spur and the
bandwidth, and replays the transistor loop run for the agreement figure.

## 2. Results

The table below gives every row of the specification at the three corners: typ (tt,
1.2 V, 27 °C), slow (ss, 1.14 V, 125 °C, passives wcs) and fast (ff, 1.26 V, -40 °C,
passives bcs). Every figure comes from the schematic (transistors with estimated wire
loads), since no block is drawn yet. Each was made by `signoff run signoff/lesca.toml`
in the whole CI run (`bash .ci/run`) on a clean clone of the commit that wrote this table.
A dash marks a corner at which the row is not judged. Rows that are not met or not built are
listed in `signoff/pending`, which CI prints.

| Row | Limit | typ | slow | fast | Source |
|---|---|---|---|---|---|
| coverage_low (dco.fmin_ghz) | ≤ 3.12 GHz | 2.908 | 2.797 | 3.022 | schematic |
| coverage_high (dco.fmax_ghz) | ≥ 3.28 GHz | 3.545 | 3.443 | 3.645 | schematic |
| band_overlap (dco.overlap_min_mhz) | ≥ 0.1 MHz | 17.13 | 11.59 | 22.7 | schematic |
| bank_q (bank.q_on) | ≥ 40  | 203.1 | 136.4 | 264.5 | schematic |
| lock_typical (loop.locked) | ≥ 1  | 1 | – | – | schematic |
| lock_corners (loop.locked) | ≥ 1  | 1 | 1 | 1 | schematic |
| model_agreement (loop.step_error_pct) | ≤ 20 % | not built | not built | not built | pending (model, logic, reset or flow bench) |
| power (power.total_mw) | ≤ 40 mW | 16.27 | – | – | schematic |
| lock_time (model.lock_time_us) | ≤ 20 us | not built | not built | not built | pending (model, logic, reset or flow bench) |
| jitter (model.jitter_ps) | ≤ 1.5 ps | not built | not built | not built | pending (model, logic, reset or flow bench) |
| jitter_stretch (model.jitter_ps) | ≤ 1 (stretch) ps | not built | not built | not built | pending (model, logic, reset or flow bench) |
| reference_spur (model.spur_dbc) | ≤ -40 dBc | not built | not built | not built | pending (model, logic, reset or flow bench) |
| bandwidth (model.bandwidth_mhz) | ≥ 1 and ≤ 4 MHz | not built | not built | not built | pending (model, logic, reset or flow bench) |
| quadrature (quad.error_deg) | ≤ 2 deg | 7.117 | 8.75 | 5.522 | schematic |
| logic_bench (logic.failures) | ≤ 0  | not built | not built | not built | pending (model, logic, reset or flow bench) |
| calibration_failure_case (logic.cal_fail_flagged) | ≥ 1  | not built | not built | not built | pending (model, logic, reset or flow bench) |
| reset_test (reset.unknown_outputs) | ≤ 0  | not built | not built | not built | pending (model, logic, reset or flow bench) |
| route_violations (flow.route_violations) | ≤ 0  | not built | not built | not built | pending (model, logic, reset or flow bench) |
| setup_slack_slow (flow.setup_slack_slow_ns) | ≥ 0 ns | not built | not built | not built | pending (model, logic, reset or flow bench) |
| hold_slack_slow (flow.hold_slack_slow_ns) | ≥ 0 ns | not built | not built | not built | pending (model, logic, reset or flow bench) |
| setup_slack_fast (flow.setup_slack_fast_ns) | ≥ 0 ns | not built | not built | not built | pending (model, logic, reset or flow bench) |
| hold_slack_fast (flow.hold_slack_fast_ns) | ≥ 0 ns | not built | not built | not built | pending (model, logic, reset or flow bench) |
| timing_derate (flow.derate_pct) | ≥ 5 % | not built | not built | not built | pending (model, logic, reset or flow bench) |
| startup_bias (startup.bias_settle_ns) | ≤ 500 ns | 10.21 | 14.77 | 6.73 | schematic |
| startup_dco (startup.dco_start_ns) | ≤ 300 ns | 47.77 | 64 | 44.69 | schematic |
| startup_oscillates (startup.dco_oscillates) | ≥ 1  | 1 | 1 | 1 | schematic |

The loop row is judged in two runs, as the specification allows where the whole
transistor loop would take over 30 minutes a corner (it takes about 2.4 CPU seconds a ns
here). The settling run has the oscillator and dividers behavioural, fitted at the corner
to short transistor runs, with the detector, reference buffer and logic as in the chip.
The transistor run is ten reference cycles of the whole transistor loop from the warm
codes, and shows the count of 32 DCO cycles a reference cycle and a correction of the
right sign. loop.locked is 1 only when both runs pass. The 200-cycle whole transistor run
is `make loop-whole`, recorded in the loop datasheet section.

The 200-cycle whole transistor run (`make loop-whole`) was run once at typ, outside CI,
before the warm-start hold was added to the d_cosim wrapper. It did not lock: the warm
integral from short fixed-code DCO runs left the DCO about 1.2 MHz fast, and the error
reached -125 ps by cycle 200. The cause and the fix under way are in
`doc/failures/loop-warm-codes.rst`, and the item is listed in `signoff/pending`.

The wall time of each bench in the same CI run is given below, with every bench sharing
the eight cores of the machine. The loop bench's own CPU is in its datasheet section
(18.3 CPU minutes at typ).

| Bench | Runs | Longest run (s) | Sum of runs (s) |
|---|---|---|---|
| dco | 3 | 335 | 993 |
| bank | 3 | 1 | 3 |
| quad | 90 | 22 | 1117 |
| loop | 3 | 1330 | 3868 |
| power | 1 | 1081 | 1081 |
| startup | 3 | 520 | 1437 |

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
| Verilator and g++ | The logic inside ngspice (d_cosim, built with `ngspice vlnggen`) and inside the loop model |
| Icarus Verilog | The logic's self-checking testbenches and the reset test |
| Yosys and OpenSTA | Synthesis of the logic, its timing record and its power |
| IHP SG13G2 kit in `$PDK_ROOT` | Device models and standard cells |
| Python 3 (`/usr/bin/python3`) with NumPy, SciPy, Matplotlib and pytest | Bench scripts, measurements and tests |

## 4. Commands

The loop bench at the typical corner, as sign-off runs it (block runs, the settling run, the
ten-cycle transistor run and the model's replay), with its lock figures:

    make lock-typ

The tests, as CI runs them:

    make test

The whole of CI, sign-off included, is `bash .ci/run`. One bench at one corner is
`signoff sim signoff/lesca.toml BENCH --corner typ`. The longer runs outside CI are
`make loop-whole` (the whole transistor loop of up to 300 cycles at typical, about two to
three CPU hours), `make crossings` (each block's shortest bench at the four corner
crossings) and `make logic-timing` (the logic's slack at slow and fast from Yosys and
OpenSTA).

## 5. Contents

| Folder | Contents |
|---|---|
| `spice/` | One SPICE subcircuit a block |
| `rtl/` | The logic, lesca_ctrl and its modules |
| `model/` | The C++ loop model around the Verilated logic |
| `benches/` | Bench scripts and their measurements, d_cosim wrapper, behavioural stand-ins |
| `signoff/` | Sign-off configuration, locked limits and the list of open items (`signoff/pending`) |
| `crossings/` | The corner crossings for `make crossings` |
| `tables/`, `tools/` | gm/ID and delay tables with their generator, logic power and timing scripts |
| `tests/` | Tests of the measurements, the logic and the model, cases and planted faults |
| `doc/` | Datasheet sections, design review, design failure notes |

## 6. Documents

The datasheet is split by block under `doc/blocks/`: lesca_dco (core, bank, varactor and
coil), lesca_dco_tail, lesca_div2, lesca_cml2cmos, lesca_div16, lesca_bbpd, lesca_refbuf,
lesca_bias, lesca_pll, lesca_ctrl, the loop model (lesca_model) with its bench
(model_bench) and its noise and spur inputs (noise_and_spur), the loop bench with its
settling run, and the sizing tables. `doc/design_review.rst` lists the review findings with
the test or run that covers each, `doc/loop_swaps.rst` records the closing of the loop block
by block, and `doc/failures/` holds a short note on each design failure met, with its cause
and fix. Plots are in `doc/img/`.
