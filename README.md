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

The table below gives the rows at typ (tt, 1.2 V, 27 °C), slow (ss, 1.14 V, 125 °C,
passives wcs) and fast (ff, 1.26 V, -40 °C, passives bcs). Every figure comes from the whole
CI run of commit a603a4e (`bash .ci/run` on a clean clone with an empty HOME), with the drawn
lesca_dco_core's extraction in every bench that includes it and lesca_ctrl routed by the
stock OpenROAD flow. That run passed (lesca.toml SIGNOFF OPEN with the quadrature and model
agreement rows failing, both on `signoff/pending`, faults 3 of 3 caught, lesca_dco_core.toml
SIGNOFF PASS, 954 tests passed and 1 listed miss) in 63.3 minutes of wall time, and took 275.6
CPU minutes against the budget of 110 (pending ci_cpu_budget).
Transistor figures marked extracted have
lesca_dco_core from its extracted layout and the other blocks on their schematics. Model figures are estimates from simulated
device noise and sensitivities. Rows not met or not built are listed in `signoff/pending`,
which CI prints. The drawn core's own configuration, signoff/lesca_dco_core.toml, is run in
the same CI.

| Row | Limit | typ | slow | fast | Source |
|---|---|---|---|---|---|
| coverage_low | ≤ 3.12 GHz | 2.878 | 2.767 | 2.991 | extracted |
| coverage_high | ≥ 3.28 GHz | 3.452 | 3.349 | 3.552 | extracted |
| band_overlap | ≥ 0.1 MHz | 17.5 | 11.5 | 23.6 | extracted |
| bank_q | ≥ 40 | 192 | 131 | 246 | extracted (capacitance only) |
| lock_typical, lock_corners | ≥ 1 | 1 | 1 | 1 | extracted, with a behavioural settling run |
| model_agreement | ≤ 20 % | 22.0 | 37.5 | 11.3 | model and extracted, over the ten cycles after the placed edge, pending |
| power | ≤ 40 mW | 21.1 | – | – | extracted in lock, logic from its routed layout |
| lock_time | ≤ 20 us | 12.2 | 15.6 | 12.2 | model, worse of noiseless and noisy starts |
| jitter (stretch ≤ 1 ps) | ≤ 1.5 ps | 0.453 | 0.387 | 0.491 | model, estimate, worst of 16 fine positions |
| reference_spur | ≤ -40 dBc | -52.3 | -52.7 | -52.5 | model, with the half-step line at its bound |
| bandwidth | 1 to 4 MHz | 3.18 | 3.05 | 3.22 | model, the farther from 2 MHz of 1 ps (1.51, 1.44, 1.56) and 0.25 ps, peaking up to 4.35 dB |
| quadrature | ≤ 2 deg | 4.15 | 4.61 | 3.81 | schematic, 30 samples a corner, one instance a matched device, pending |
| logic_bench | 0 | 0 | – | – | model with the Verilated logic |
| calibration_failure_case | ≥ 1 | 1 | – | – | model with the Verilated logic |
| reset_test | 0 | 0 | – | – | Icarus, RTL and kit-cell netlist |
| bbpd_decision (project) | ≤ 5000 ps | 590 | 859 | 408 | schematic, 0.01 ps input to the full level |
| route_violations | 0 | 0 | – | – | routed layout of lesca_ctrl |
| setup_slack_slow, setup_slack_fast | ≥ 0 ns | – | +0.721 | +1.850 | routed layout, OpenRCX, 5% derate |
| hold_slack_slow, hold_slack_fast | ≥ 0 ns | – | +0.181 | +0.054 | routed layout, OpenRCX, 5% derate |
| timing_derate | ≥ 5 % | 5.0 | – | – | measured on the routed layout's worst register path |
| varactor_stress | ≤ 1.65 V | 1.333 | 1.235 | 1.453 | extracted |
| divider_speed | ≥ 1 | 2.77 | 2.03 | 3.59 | extracted |
| settled_read | ≤ 0.2 MHz | 0.098 | 0.088 | 0.048 | extracted |
| startup_bias | ≤ 500 ns | 10.7 | 15.1 | 7.4 | schematic |
| startup_dco | ≤ 300 ns | 30.2 | 47.5 | 20.6 | extracted |
| bank_q of lesca_dco_core.toml | ≥ 40 | 192 | 131 | 246 | extracted |

The jitter is the worst of 16 positions of the warm integral across one fine unit. The
modulator takes two steps a reference cycle, one on each edge, so the stretch row is met at
every corner, and the spur row takes the line that those half steps can make at f_ref at its
bound. The four faults are a reversed band search (logic bench), a bank whose top bit has the
switch width of one unit in schematic and layout alike (bank_q), a varactor driver without
its inverter (lock_time), and a layout without one top-bit unit cell (lvs of
signoff/lesca_dco_core.toml). All four were caught in that run.

loop.locked comes from two runs, as the specification allows. The settling run has the
oscillator and dividers behavioural, fitted to transistor runs at the corner, with the
detector and reference buffer on transistors and the logic in d_cosim, for up to 300
cycles. The transistor run is the whole lesca_pll on transistors with the logic in
d_cosim, for ten reference cycles after a placed first error of 20 ps. locked is 1 only
when both pass (loop bench datasheet section). The whole transistor loop of up to 300
cycles runs outside CI (`make loop-whole`). On the extracted core the placed first error is
18.82, 20.19 and 19.49 ps at typ, slow and fast against its window of 15 to 25 ps, and the
settling run's lock rises at cycle 142 at every corner.

The divider_speed figures come from a bisection in six steps, which resolves 109 MHz and
reports the highest frequency that passed, so they read up to 3% below the nine-step figures
of earlier runs. Each block's shortest bench, the model bench and the loop bench have also
been run at the four corner crossings outside CI (crossings datasheet section).

## 3. Tools

The project needs the tools below on the PATH. The Debian packages among them (g++, make
and Python's NumPy, SciPy, Matplotlib and pytest) are installed by `make deps`, which every
build, `make lock-typ`, `make test` and `.ci/run` call first, and which does nothing when
they are present. It runs apt-get as root, or through sudo otherwise.

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. |
| ngspice 45 with XSPICE d_cosim | Every transistor bench and the closed loop |
| Verilator and g++ | The logic inside ngspice (d_cosim, built with `ngspice vlnggen`) and inside the loop model |
| Icarus Verilog | The logic's self-checking testbenches and the reset test |
| Yosys and OpenSTA | Synthesis of the logic, its timing record and its power |
| OpenROAD and OpenROAD-flow-scripts in `$FLOW_HOME` (default /opt/orfs/flow) | The logic's layout flow (`make flow`) |
| IHP SG13G2 kit in `$PDK_ROOT` | Device models and standard cells |
| Python 3 (`/usr/bin/python3`) with NumPy, SciPy, Matplotlib and pytest | Bench scripts, measurements and tests |
| KLayout's Python module (`$PYTHON_EXE`) | The layout script of lesca_dco_core and its picture |
| Magic and Netgen | Extraction and LVS of the drawn core, run through `signoff` |

## 4. Commands

The loop bench at the typical corner, as sign-off runs it (block runs, the settling run, the
ten-cycle transistor run and the model's replay), with its lock figures:

    make lock-typ

It takes about 35 CPU minutes on one core, and it exits non-zero while a row that it prints
is missed (model_agreement, listed in `signoff/pending`).

The tests, as CI runs them:

    make test

The drawn core is written by `make layout` (build/layout/lesca_dco_core.gds) and extracted
by `make extract`, both part of `make all`. Its own sign-off is
`signoff run signoff/lesca_dco_core.toml`. The logic is routed by `make flow`, also part of
`make all`, which runs the stock OpenROAD flow on lesca_ctrl in build/flow (about 25 CPU
minutes on four threads), and the flow bench times the result
(`signoff sim signoff/lesca.toml flow --corner typ`).

The whole of CI, sign-off included, is `bash .ci/run`. One bench at one corner is
`signoff sim signoff/lesca.toml BENCH --corner typ`. The longer runs outside CI are
`make loop-whole` (the whole transistor loop of up to 300 cycles at typical, about two to
three CPU hours), `make test-long` (the settling run's integration test on a known fit,
about 100 CPU seconds, which CI leaves out because the loop bench makes the same kind of
settling run at every corner), `make settle-release` (the settling run at typical from a
312.5 ps first error, as the divider's release can leave it, about 6 CPU minutes),
`make warm-releases` (6060 warm starts of the model over the release's first error, fine-code
positions and DCO offsets, about 6 CPU minutes), `make crossings` (each block's shortest bench
at the four corner crossings), `make logic-timing` (the logic's slack at slow and fast from Yosys and
OpenSTA before placement, a record kept beside the flow's) and `make logic-branches` (each
deliberate test bug of tests/cases/logic_branches applied to a copy of the logic, with the
logic bench and tb_loop cases that fail, about an hour of CPU).

## 5. Contents

| Folder | Contents |
|---|---|
| `spice/` | One SPICE subcircuit a block |
| `layout/` | The KLayout script that draws lesca_dco_core |
| `rtl/` | The logic, lesca_ctrl and its modules |
| `flow/` | The logic's flow script, its ORFS configuration, SDC, tracks and routing layers |
| `model/` | The C++ loop model around the Verilated logic |
| `benches/` | Bench scripts and their measurements, d_cosim wrapper, behavioural stand-ins |
| `signoff/` | Sign-off configuration, locked limits and the list of open items (`signoff/pending`) |
| `crossings/` | The corner crossings for `make crossings` |
| `tables/`, `tools/` | gm/ID and delay tables with their generator, logic power and timing scripts, the finger merge of the extraction |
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
and fix. Plots are in `doc/img/`: the layout of lesca_dco_core (`make layout-png`), the routed lesca_ctrl (`make flow-png`), the tuning curves, the settling run's lock transient, the whole transistor loop at typical, and the model's phase noise by source and cold starts (`make model-plots`).
