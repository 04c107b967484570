.. ==========================================================================
.. design_review.rst  LESCA plan review findings and their coverage
.. ==========================================================================

=====================
LESCA design review
=====================

1. Findings
===========

The plan was reviewed against the specification before design work began.
Each finding below was worked through by calculation, with a failing case. The
table gives the case, its severity, the fix taken into the plan and the test
or run that covers it. A finding whose test is not built yet names the
pending row that holds it open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - Without a divider reset the feedback edge can start 5 ns from the
       reference edge, and cold-start lock takes up to 36 us.
     - serious
     - Johnson divider reset released on a falling clk_ref edge, and a
       gear 0 at 64 times the tracking gains.
     - Logic tests (tests/test_logic.py, tb_loop): cold starts with the first feedback edge 620 ps early and late, divider release on the falling edge, and the reset test at random release phases. The model bench's cold starts at eight phases over the reference period at typ, slow and fast, lock_time taken as the worst (13.2, 13.8 and 14.5 us, model), and the logic bench's cases cold_phase_000 to cold_phase_875.
   * - DR-2
     - Counting the 100 MHz feedback gives 25 MHz a count, coarser than a
       band step, so the band search can end outside the fine range.
     - serious
     - Count DCO cycles through the signed change of the Johnson state
       (1.56 MHz a count at W = 128) and preset the integral by two counts.
     - Logic tests (tb_loop): cold starts across the band 15 to 16 carry and on the fast table, on the behavioural loop of the tests. Logic bench (model with the Verilated logic): search cases at 0.4, 0.5 and 0.6 band step and at the 15 to 16 carry on the slow and fast tables, random window phase.
   * - DR-3
     - With the band 3 steps off, a slip every 67 cycles passes the lock
       detector.
     - serious
     - Slip detection from the per-cycle state change, and lock requires no
       slip and the sampled state near the feedback edge.
     - Logic tests (tb_lock, tb_loop): a steady slip every 67 cycles never locks, and warm starts 1 and 3 bands off end with lol high. Logic bench: warm starts 1 to 4 bands off each way end locked at 3.2 GHz after a band search, and a single slip in lock on each table ends with lol and a relock.
   * - DR-4
     - A target beyond band 0's fine range ends with cal_fail low and a
       request for band -1.
     - serious
     - Band moves clamp at 0 and 31, and cal_fail is raised when an end band
       needs a code outside 0 to 64.
     - Logic tests (tb_loop): targets 10 and 40 MHz beyond band 0 and band 31 raise cal_fail, and a target 5 MHz inside band 0 locks with cal_fail low. Logic bench: the cases 10 and 40 MHz beyond each end give cal_fail (row calibration_failure_case), and the case 5 MHz inside band 0 locks.
   * - DR-5
     - A 150-cycle transistor loop run cannot show lock.
     - serious
     - Warm start in gear 1, 200 cycles, lock judged over the last 60 against
       the detector balance point.
     - Loop bench (benches/looptwo.py): warm start in gear 1, 200 cycles in the settling run, lock judged over the last 60 cycles against the balance point that the bench bisects on transistors, gear shift and lock rise printed.
   * - DR-6
     - A reversed fine gain can lock on the falling feedback edge and pass.
     - serious
     - The model's lock time counts only while its time error stays within
       5 ps, and the lock detector rejects a falling-edge lock.
     - The lock detector's state test rejects a falling-edge lock (tb_lock). The model bench's lock time counts only while the model's error stays within 5 ps. The varactor fault is pending (fault_varactor_inverter).
   * - DR-7
     - A phase record taken once a reference cycle folds the reference spur
       to DC.
     - serious
     - The spur is computed from the within-cycle frequency waveform of the
       repeating disturbances.
     - Known-answer tests of the spur figure (tests/test_spur.py): 10 MHz for 1 ns gives
       -40.1 dBc, 2 MHz for 1 ns gives -54.1 dBc, two unequal pulses give one figure in
       both orders, a garbled waveform fails. The model bench's spur at every corner
       (-67.3, -64.7 and -69.4 dBc, model).
   * - DR-8
     - A bank Q of 60 at typical gives 31 to 35 at slow.
     - serious
     - Bank Q above 75 at typical with alpha 0.25 to 0.3, measured at the
       ports of lesca_dco_core with the tail off.
     - Bank bench at typ, slow and fast, and at slow and -40 C (q_on 203, 136, 265 and 177, schematic).
   * - DR-9
     - With a 1.2 nH coil the MIM corner moves the tank 4.5 to 5 percent and
       the fast corner misses 3.12 GHz.
     - moderate
     - A 19 percent coarse range and a coil of 1.2 to 2 nH.
     - DCO bench at every corner and at both crossings prints both coverage margins (low margin 3.13% at fast, high margin 4.98% at slow, schematic).
   * - DR-10
     - 64 fine units of 0.5 MHz span only 1.75 band steps at slow.
     - moderate
     - A 0.65 MHz unit, at least 1.5 band steps at every corner.
     - DCO bench prints fine_range_steps_min: 2.08 at typ, 1.75 at slow, 2.48 at fast, 1.77 and 2.35 at the crossings (schematic).
   * - DR-11
     - A DCO table that waits 0.3 us a point costs an hour of CPU.
     - moderate
     - Every DCO run starts from .ic and each bench measures only the points
       it needs.
     - Every DCO run starts from .ic. The CPU and wall time of each bench is recorded from the first whole CI run in the datasheet.
   * - DR-12
     - pd_early changes 40 to 260 ps after the reference edge and was
       sampled on that edge, so the loop latency was not fixed.
     - moderate
     - pd_early is captured on the falling edge of clk_ref.
     - pd_early is captured on the falling edge (logic tests). The bbpd bench gives decision times of 201 to 787 ps at typ, slow and fast for 10, 1 and 0.01 ps, well inside the 5 ns to the capture edge.
   * - DR-13
     - Six integer bits wrap the fine code from 63.9 to 1.0.
     - moderate
     - Seven integer bits, saturation at 0 and 64, the modulator output
       clamped.
     - Logic tests (tb_pi_dsm): the integral driven to each rail holds the fine code there with no step above 2 units.
   * - DR-14
     - The layout fault had no check to fail in a configuration of kind
       models.
     - moderate
     - The drawn block gets a configuration of kind analog of its own.
     - Test: the fault layout_unit_missing of signoff/lesca_dco_core.toml leaves out
       the unit cell of column 1, a top-bit unit, and fails lvs.

2. Second review
================

A second reading of the plan gave the three cases below. Each was taken through the
shortest run that shows it, and the table gives what was found and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R-1
     - A chip calibrated at -40 C with the fine preset at code 5 loses lock when it
       warms, because the integral reaches its rail and a restart in the stored band
       cannot reach 3.2 GHz. A standalone run of the schematic DCO at the typical process
       (band 16) gave 3.1982 GHz at -40 C and 3.1822 GHz at 125 C, about -30 ppm/K or
       26 fine units over the range, more than any preset margin.
     - serious
     - The fine preset is accepted only inside 10 to 54. In tracking, the band hops by
       one step with the integral moved by the measured band step when it comes within
       6 units of a rail, and a loss of lock at a rail repeats the band search.
     - Logic tests (tb_loop): 16 MHz of drift in each direction holds lock with one hop,
       a refused hop at band 0 falls back to the band search, and 40 MHz of drift ends
       locked. The logic bench's drift cases (drift_heat and drift_cool) run the model with the table moving at about -30 ppm/K.
   * - R-2
     - No bench started the bias or the DCO from off, so a slow tail filter or a bias
       stuck at zero current would pass every row.
     - serious
     - A startup bench ramps the supply and asserts the enables with no .ic.
     - Startup bench at typ, slow and fast, held by the rows startup_bias (0.5 us),
       startup_dco (0.3 us) and startup_oscillates. With the start-up device removed
       the bias stays below 0.1 uA and the bench fails. The model bench measures the DCO start
       and gives it to the model.
   * - R-3
     - The agreement figure compared one sum from each run, so two responses whose slew
       differs by a factor of 2 could read 0%.
     - moderate
     - The figure will align the model and transistor runs cycle by cycle and divide the
       summed absolute difference of the signed time errors by the transistor run's
       absolute sum over the whole settling.
     - The loop bench replays its transistor run in the model from the same codes and first
       error, noise off, and prints step_error_pct (198 to 232 percent in the first run, pending). Its tests: identical
       records give 0, a model error twice the transistor's gives 100, a missing cycle fails.

3. First-loop review
====================

The first transistor loop was read after it landed, for faults of analog design, of the
logic and loop benches, and of the honesty of figures and tests, and each finding was
checked against the first CI run's figures or a small rerun. The table gives each finding
with the test or run that covers it now. Figures are from the schematic unless a row says
the model.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-15
     - The ten-cycle transistor run started 78 to 227 ps from the reference, drifted 5 to
       10 ps a cycle and still gave loop.locked = 1, because the count came from a
       fixed-code frequency and the sign check looked only at the code.
     - serious
     - Warm codes from settled reads, the reference moved inside the run for a 20 ps first
       error, the count taken on the transistor waveform, a fitted fine gain and the fall of
       the error judged.
     - Known-record tests of the transistor-run rule (tests/test_looptwo.py): a dithered
       good loop passes, and a diverging loop, a reversed fine gain, a feedback period two
       bands off, a divide-by-30 and a garbled record each fail. The loop bench at typ,
       slow and fast (whole CI run of commit ca241f2: locked 1 at typ, slow and fast, first
       errors 15.1, 20.3 and 21.7 ps, lock rise at cycles 109, 173 and 109 in the settling
       run, schematic). The placement at typ and the fall at fast have small margins, both
       listed (loop_placement_margin, loop_warm_integral_margin).
   * - DR-16
     - Band and loaded integral reached the outputs on different edges, so the fine code
       read 32 for one or two edges, and only the d_cosim wrapper's forcing hid it.
     - serious
     - Warm start inside lesca_ctrl, band delayed with the fine code, waits run on the warm
       codes, and a wrapper that only writes registers.
     - tests/logic/tb_warm.sv: the fine code on every edge from the band change to the
       release, and dco_en at least the DCO wait before div_rst_n, through the wrapper and
       through the registers (tests/test_logic.py).
   * - DR-17
     - Single-ended strobe chains gave 5.5 to 8.8 degrees worst of 30 samples against 2.
     - serious
     - A differential strobe path with cross-coupled outputs, the quad bench with
       lesca_div16 on STB0, one supply and falling edges.
     - Quad bench at typ, slow and fast, 30 samples each, with lesca_div16 on STB0, one
       supply and rising and falling edges: worst 3.32, 3.46 and 2.66 degrees against 2
       (schematic, whole CI run of commit 306afb6), from 7.1, 8.8 and 5.5. The row stays pending, with five attempts in
       the lesca_cml2cmos datasheet section. About half of the error is the I and Q skew
       of lesca_div2.
   * - DR-18
     - The varactor gates saw 1.75 V at fast and 1.85 V at band 0 against 1.65 V.
     - serious
     - Varactor channels and off bank gates biased near a quarter of VDD.
     - Stress bench (row varactor_stress, at most 1.65 V) at typ, slow and fast: 1.355,
       1.255 and 1.466 V, set by a varactor at band 0 (schematic).
   * - DR-19
     - DCO reads 0.8 to 3 ns after an .ic kick were about 2 MHz low.
     - moderate
     - Runs start from the settled swing and read after it settles.
     - The dco bench prints the read of band 0 against a 40 ns run (row settled_read, at
       most 0.2 MHz): 0.123, 0.052 and 0.015 MHz at typ, slow and fast, and 0.297 MHz at
       the fast, hot, low-supply crossing, which is listed. The loop and model benches
       land the tail gate on the tail diode's mean, where the tail's one-shot puts it in
       the product (failure note on the DCO reads on the wrong tail gate voltage): band 14
       at fine 41 read 3.20082 GHz against 3.20098 GHz at the end of a 400 ns run started
       by a step on DCO_EN (typ, schematic). The dco bench's own gate is listed
       (dco_gate_target).
   * - DR-20
     - The 16 MHz tail gate filter lets the tail noise into the loop band.
     - moderate
     - A gate filter corner of 160 kHz or less with a larger mirror, decided from the
       model's jitter by source.
     - Noise sources at typ (schematic estimate): the tail's L(1 MHz) fell from -96.2 to
       -103.2 dBc/Hz with a 124 kHz filter and a larger mirror. The model bench prints
       the jitter of each source (whole CI run of commit 306afb6 at typ, slow and fast: jitter 0.596, 0.531 and 0.641 ps, and 0.590, 0.517 and 0.637 ps with the tail alone, model estimate).
   * - DR-21
     - The integral to fine code path and the half-cycle decision path had negative slack
       at slow with a 5% derate.
     - moderate
     - The decision captured in four flops that drive kept selects, and a registered
       quantiser whose cycle of latency the model carries through the Verilated logic.
     - The flow bench on the routed design (make flow, stock OpenROAD flow, OpenRCX
       parasitics, OpenSTA with one corner's Liberty at a time and a measured 5% derate,
       whole CI run of commit d94af01 on a clean clone): no
       routing violation, setup +0.714 ns and hold +0.114 ns at slow, setup +1.850 ns and
       hold +0.054 ns at fast. The reset net is buffered by the flow, and its recovery is
       +2.41 ns at slow. tests/test_flow.py (known slack and derate logs in both orders, a
       router report that disagrees with its log, a missing or cut section, which fail).
   * - DR-22
     - A restart after a band hop wrote a stale averaging sum, 90.6 units.
     - moderate
     - Every restart clears the sums, the modulator and the counters, and the shift is
       clamped.
     - tests/logic/tb_loop.sv slip_post_hop, and the logic bench case slip_post_hop (model
       with the Verilated logic).
   * - DR-23
     - lesca_div16 was never run at the top band's 1.82 GHz.
     - moderate
     - A divider bench at 1.1 times the highest STB0 frequency of the corner.
     - Divider bench (row divider_speed, at least 1): 2.73, 2.03 and 3.53 at typ, slow and
       fast, from 5.31, 3.83 and 7.06 GHz against 1.77, 1.72 and 1.82 GHz of STB0
       (schematic). With the six-step bisection of the whole CI run of commit ca241f2:
       2.71, 1.98 and 3.51, and 2.79 and 2.68 at the two typical crossings.
   * - DR-24
     - The settling run's lock rose at cycle 170 of 200 and was judged over half the window.
     - moderate
     - Lock must be high through the whole of the last 60 cycles.
     - The loop bench prints the settling run's rise cycle at every corner, and the lock
       rule's tests (tests/test_loop.py) include a rise at cycle 170 of 200, which fails
       (whole CI run of commit 306afb6: locked 1 at typ, slow and fast, first errors 19.1, 18.0 and 21.7 ps, lock rise at cycle 173 in the settling run at every corner, schematic).
   * - DR-25
     - The first whole CI took 194 CPU minutes before the new benches.
     - moderate
     - Measure only what a figure needs.
     - The whole CI run prints its CPU time. The quad bench's step went from 2 to 8 ps (about 30 to 9 CPU s a
       run, error within 0.01 deg on six samples), the dco bench from about 504 to 347 CPU s at typ, and the loop
       bench leaves out the noise and disturbance runs that its replay does not use. The whole CI run of commit
       306afb6 took 202.2 CPU minutes and 34 minutes on 8 cores. The settled swing is now read from a 12 to
       18 ns run, the loop mode reads no DCO table ends and shares its divider run, the div16 and stress
       benches settle for 18 ns, the div16 bisection takes six steps and the power window five cycles. The
       whole CI run of commit ca241f2 took 170.9 CPU minutes (user 170.0, sys 0.9) and 26 minutes on 8 cores,
       within the 180 CPU minutes.
   * - DR-26
     - A warm start that runs the full waits and a separate probe would cost about 90 CPU
       minutes a transistor run.
     - serious
     - The waits are register fields that the wrapper writes short, and the reference is
       moved inside the same run.
     - The wrapper writes the waits as two cycles, the reference runs fast during the
       register writes, and the reference is moved inside the transistor run. The loop
       bench prints its CPU at every corner (whole CI run of commit ca241f2: 1338, 1294 and
       1378 CPU s at typ, slow and fast, of which the transistor run takes 945, 911 and
       972 s, schematic).
   * - DR-27
     - A 160 kHz tail filter would delay the DCO start past the 300 ns row.
     - serious
     - A bypass across the filter resistor during the DCO wait.
     - Startup bench at typ, slow and fast with the new tail: DCO start 30.1, 49.1 and
       19.9 ns against 300 ns, with the bypass opening at 175, 227 and 140 ns and a tail
       current step of +0.007, +0.025 and -0.103 percent (schematic).
   * - DR-28
     - A per-cycle pass rule fails good loops, because the fine code is an integer.
     - serious
     - A fit of each cycle's change of error to the applied code, and the error's fall over
       the whole run.
     - tests/test_looptwo.py: the dithered good loop passes the fitted-gain rule and the
       whole-run fall, and a gain off by half fails.
   * - DR-29
     - A 200-cycle settling run is too short for lock through the last 60 cycles.
     - moderate
     - A run of up to 300 cycles.
     - The loop bench prints the settling run's rise cycle at every corner, and the lock
       rule's tests (tests/test_loop.py) include a rise at cycle 170 of 200, which fails
       (whole CI run of commit 306afb6: locked 1 at typ, slow and fast, first errors 19.1, 18.0 and 21.7 ps, lock rise at cycle 173 in the settling run at every corner, schematic).
   * - DR-30
     - A restart that cleared the integral would never relock.
     - serious
     - A restart reloads the integral from the stored preset, which follows the integral
       in tracking, and clears only the sums, the modulator and the counters.
     - tests/logic/tb_loop.sv slip_lock, and the logic bench case slip_lock_restart (model
       with the Verilated logic), each ending locked.

4. Second-loop review
=====================

The loop, the model and the three corners were read once more as a PLL designer would read
them, and the benches were run at corner crossings that CI does not run. The table gives each
finding with its repair and the test or run that covers it now. A finding whose repair is not
made yet says so, and it is listed in signoff/pending. Figures are from the schematic unless
a row says the model.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-31
     - The quadrature figure followed how the netlist was cut. The kit draws its length and
       width mismatch once an instance, and lesca_cml2cmos drew each PMOS as 16 instances and
       each NMOS as 4, which divided the largest term by 4 with no change in silicon.
     - serious
     - Every matched device of lesca_cml2cmos is one instance with its fingers given as m,
       which keeps the junction areas and the nominal figures of the separate instances.
       lesca_div2 already drew each device as one instance. On that netlist the buffers
       hold 86 to 91% of the variance, mostly in their PMOS, and lesca_div2 14 to 29%. Three
       sized attempts on the buffers (first-stage PMOS at L 0.26 um, every PMOS longer, the
       output PMOS longer as well) and one on the divider's clock pairs each lost at slow or
       broke the power budget (lesca_cml2cmos and lesca_div2 datasheets, section 5), so the
       sizes were kept. Retiming the strobes on the DCO's edges is an architecture change
       and is not made, and the row stays pending with its best figure.
     - tests/test_matched.py fails a matched block written as parallel instances of one
       device (split, single and garbled cases, and both product netlists). The quad bench
       with 30 samples a corner gives 4.15, 4.61 and 3.81 deg at typ, slow and fast (whole CI
       run of commit 6e0c9be), and the row stays pending. At slow process, 1.14 V and
       -40 C one of 30 samples gives 45.85 deg, where the mismatch of lesca_bias starves
       the divider (quad bench at commit 1d77717, failure note on the divide-by-2 bias at
       slow and cold), and that case is pending as well.
   * - DR-32
     - A reversed fine gain stopped the model bench in its band search, so a varactor driver
       without its inverter gave a bench error and no failing row.
     - serious
     - Model mode searches the bank with the signed fine gain, fits a signed table, runs the
       cold starts through the Verilated logic and gives the run length as the lock time of
       a start that never settles. Where a noiseless cold start never settles, the loop has
       no lock for the jitter, bandwidth and spur runs, so they and their noise and
       disturbance runs are left out and their rows fail for want of a figure.
     - The [[fault]] varactor_inverter (its patch takes the inverter out of the varactor
       unit's driver) fails spec:lock_time: 39.9987 us at typ in a run by hand of the
       patched copy of commit cc66d5a (232 CPU s), and the whole CI run of commit 6e0c9be,
       whose faults group caught all three faults. tests/test_modelbench.py
       and tests/test_loop.py cover the reversed band search, the signed table and the
       early stop.
   * - DR-33
     - The agreement replay wrote a DCO wait of 6 edges where the transistor run writes 2,
       so the two runs reached the placed edge after different edge counts and the codes
       differed by a one-cycle shift.
     - serious
     - The replay makes the d_cosim wrapper's own register writes, read from its write table,
       from the wrapper's first edge with a settled DCO, and the bench fails where the
       placed edge comes on another reference edge. Both runs are printed edge by edge with
       the first difference, in which decisions count only on edges with a feedback edge.
     - tests/test_looptwo.py (replay table and first difference: equal runs, a one-cycle
       shift, a close decision, decisions on a held feedback, garbled and short records), tests/test_model.py (placed edge
       on edge 13 with a wait of 2 and edge 17 with 6) and tests/test_modelbench.py. The
       loop bench re-judges model_agreement: 12.7, 2.6 and 23.2% at typ, slow and fast
       (whole CI run of commit 6e0c9be), and 17.2, 5.6 and 21.4% after the gear, modulator
       and placement changes (whole CI run of commit 0455823), met at typ and slow. Seven attempts are recorded
       in the loop bench datasheet section. The drift of the feedback edge that remains is
       the detector's pull on it, which the model leaves out, and the slow tank's drift
       after the DCO's enable (pending).
   * - DR-34
     - Tracking starts on gear 1's 16-update mean, whose residue of about 0.13 unit takes
       some 65 cycles to remove and builds a one-sided error.
     - moderate
     - Gear 1 pulls in for its gear1_cycles updates and then averages a window of 32,
       handing over only when the window holds 13 to 19 early decisions, with three more
       windows at most. The failure note on the late lock of the whole transistor loop now
       names the gear-1 mean taken during pull-in as the cause, and records five hand-over
       rules over 45 model warm starts (worst residue 0.356 unit before, 0.110 after).
     - Logic bench cases warm_offset_up and _down at 0.5 and 1 MHz must raise lock within
       240 cycles of the first feedback edge, and a case with the mean and one with the
       balance check removed each fail (branch record, lesca_ctrl datasheet section 7).
       make loop-whole at typical on the merged logic of commit a6b8889 locked: gear shift
       at cycle 98, lock rise at cycle 162, 222 cycles, 6423 CPU s (schematic), against the
       rise at cycle 288 of commit 11c8462.
   * - DR-35
     - lock_time was taken from the noiseless cold starts alone, for a reason that no longer
       held.
     - moderate
     - The row takes the worse of the noiseless and the noisy sets, eight start phases each,
       and the bench prints both.
     - tests/test_modelbench.py picks the worse set in both orders. The model bench at
       three corners: 14.46, 13.83 and 13.83 us at typ, slow and fast, the noisy set the worse
       at typ (whole CI run of commit 6e0c9be, model), and 12.88, 12.88 and 12.88 us on the
       present logic (whole CI run of commit 0455823).
   * - DR-36
     - At slow process and -40 C the detector bisection stops on a run that has not decided
       1.2 ns after the reference edge, and the decision time there is not measured.
     - serious
     - Every detector run of the bbpd, model, loop and power benches may take until the
       falling reference edge, where the logic captures the decision, and a decision counts
       only where the latch and the sampler both hold it within 10% of their rails, since
       the latch starts from a preset decision. A run stops 300 ps after the sampler fires,
       except the bbpd bench's decision-time runs, which are judged at the capture. The
       sampler decides a 0.01 ps input well inside the capture at every corner, so it was
       not resized. The project row bbpd_decision holds that decision time within 5 ns.
     - tests/test_bbpd.py (known answer, an output that dips, the wrong winner, swapped
       outputs, a latch that starts decided, a sampler that never fired, garbled and missing
       records) and tests/test_looptwo.py (the loop bench's decision). The bbpd bench gives
       590, 859 and 408 ps to the full level for 0.01 ps at typ, slow and fast and 1149 ps
       at slow process, 1.14 V and -40 C, against a capture of about 5 ns (schematic, commit
       2ac73b4), and the model and loop benches run through at that crossing (detector and
       crossings datasheets).
   * - DR-37
     - The jitter was taken at one position of the fine code, where the corner happened to
       put the warm integral, while the first-order modulator makes a slow pattern near some
       fractions.
     - serious
     - The figure is the worst of 16 positions across one fine unit, each printed, with the
       jitter by source, the noiseless jitter and the phase-noise plot at the worst position.
       A code held for a whole reference cycle leaves the feedback edge on a grid of one
       unit step, which neither stronger dither nor a second-order modulator moves (attempts
       in the model bench datasheet), so the modulator now takes two first-order steps a
       cycle, the second on the falling edge, which halves the grid. The row's spur takes
       the line that the half steps can make at f_ref at its bound, added in phase.
     - tests/test_modelbench.py takes the worst position in both orders and runs the
       sources there, tests/logic/tb_pi_dsm.sv checks the mean code at both half steps and
       that each bank bit changes at most once an edge, and tests/test_halfstep.py tests the
       half-step line. The model bench at three corners: 0.503, 0.442 and 0.548 ps at typ,
       slow and fast, against 1.021, 0.914 and 1.092 ps with whole-cycle codes, and a spur of
       -52.1, -53.8 and -52.7 dBc with the half-step line at its bound (whole CI run of commit
       0455823, model, an estimate from simulated device noise and sensitivities).
   * - DR-38
     - The power bench averaged a window in which the DCO had not started and the feedback
       ran at 140 MHz, so the 14.7 mW left out about 5 mW.
     - serious
     - The power run is the loop bench's transistor run with one supply path a block: the
       same band search, balance point, register writes and placed reference, with a DCO
       wait of 100 ns. Power is averaged over the four feedback periods after the placed
       edge, and the bench fails unless each holds 32 DCO cycles and lies within one band
       step (60.6 ps) of 10 ns.
     - tests/test_power.py (a window in lock, a worst period in both orders, 7.12 ns
       periods, 31 and 33 cycles, garbled and missing records). The power bench at typical:
       18.61 mW, of which the DCO 5.95 mW (whole CI run of commit 6e0c9be), and 19.24 mW with
       the logic at 4.68 mW on the present logic (whole CI run of commit 0455823).
   * - DR-39
     - ngspice folds the set line of the d_cosim build's .spiceinit to lower case, so in a
       checkout under a folder with capitals vlnggen took the installed shim and the build
       stopped.
     - serious
     - The shim is named by a path relative to the build folder. make deps installs the
       Debian packages that the benches and tests import, skipped when present, and every
       build, make lock-typ, make test and .ci/run call it.
     - tests/test_build.py builds the d_cosim library under a folder with capitals and checks
       that the project's shim was compiled (it fails on the absolute path). make test and
       make lock-typ were run in a clean clone under /tmp/NewUser/Lesca with an empty HOME
       at commit 2827970: 625 passed and 1 xfailed, and the loop bench ran to its figures
       (locked 1, model_agreement 39.6% before the replay repair, 24.5 CPU minutes).
   * - DR-40
     - Tracking started at kp_track with the phase where gear 1's limit cycle left it, up to
       5 ps off, and the phase then moved about 0.1 ps a cycle. At some fine-code positions
       lock rose late: at cycle 270 in the settling run at slow on the extracted core
       (locked 0), and up to 321 cycles after the first feedback edge in model warm starts
       over one fine unit of positions.
     - serious
     - The tracking gear enters at half of KP_GEAR1 and halves its gain every 32 updates
       down to KP_TRACK (lesca_ctrl datasheet, section 3.3).
     - Logic bench cases warm_position_typ_19p32 and warm_position_fast_25p52, which the
       branch patch gear_no_entry fails. make warm-positions, 432 model warm starts a
       commit, worst lock rise 162 cycles after the first feedback edge against 321 without
       the entry (lesca_ctrl datasheet, section 7.1). The settling run at slow on the
       extracted core locks at cycle 141 (failure note on the slow loop on the extracted
       core).
   * - DR-41
     - The loop bench read the DCO from 2 ns after a fixed share of the settled swing started
       the tank, while the swing still settled from that start. At fast the read sat 0.22 MHz
       below the frequency that the same codes held from 10 to 80 ns, the warm integral was
       0.3 unit low, and the ten-cycle transistor run drifted past the balance point and
       missed its fall rule, so lock_corners failed at fast.
     - serious
     - The settled swing's short runs scale the tank's starting step by the read window's
       swing over that of the first two cycles, until the two agree within 1%, while they
       land the tail gate (loop bench datasheet, section 2). The pass rule of the transistor
       run is unchanged.
     - tests/test_loop.py (the first cycles' swing of a known record, the step scaled down
       for a first cycle 7% high and up for one 3% low, and a step that never lands, which
       must fail). The loop bench at each corner at commit 19c71db: falls of 16.23, 16.30
       and 13.60 ps against 9.41, 9.03 and 9.74 ps needed (failure note on the DCO reads
       taken inside the swing's settling). The whole CI run of commit
       7f83c28: loop.locked 1 at every corner, with the same falls.
   * - DR-46
     - A whole CI run of commit 2970623 on a clean clone took 56 minutes of wall time and
       307.6 CPU minutes on 8 cores, where the same commit had taken 209.9 on another
       machine. CI stops at 120 minutes, and a machine may have two cores.
     - serious
     - CI is held to 110 CPU minutes, each bench measuring only what its figures need. The
       power bench reaches lock from the warm codes alone with no balance bisection and no
       pull runs, the model record is parsed whole where it is clean, and the settling
       run's integration test, which repeats the loop bench's own run, moves to make
       test-long. The transistor run's DCO wait and truncation tolerance are kept. The
       budget is not met after three recorded attempts (failure note on CI close to its
       CPU limit, section 5).
     - The whole CI run of commit 72f9d61 on a clean clone with an empty HOME: passed in
       38.5 minutes of wall time and 201.1 CPU minutes against 110, with the CPU of every
       bench and corner in the failure note. tests/test_power.py (the power deck placed from
       a zero offset with no pull) and tests/test_modelbench.py (the whole-file parse equal
       to the field-by-field one on a known record, and every damaged record sent to the
       field-by-field parse). With the logic's flow the whole CI run of commit d94af01 took
       49.3 minutes and 239.1 CPU minutes, 25.7 of them in the flow (pending ci_cpu_budget).
   * - DR-42
     - The agreement figure summed all eleven errors of the replay, the placed edge among them,
       which the model is placed on, so the placed edge added nothing to the difference and
       18.8 to 20.2 ps to the transistor run's sum. Over the ten cycles that the plan defines,
       the replay rows of the whole CI run of commit 2970623 give about 14, 6 and 24% at typ,
       slow and fast against 12.1, 4.6 and 19.4% printed, so the row was missed at fast.
     - serious
     - step_error_pct is taken over the ten cycles after the placed edge, and both sums are
       printed. The replay takes the detector's pull from the detector runs, the warm band
       at the fine step run's gain, and the tank's drift from a block run of its own (the
       bias, the DCO and lesca_div2 from the enables, the fine code stepping as the
       modulator steps it on 500 ps code edges, the line fitted to its reads), none taken
       from the compared cycles. Four attempts on the defined figure are recorded (loop
       bench datasheet, section 7.1), and the held-code drift run, a shared Ki shift and the
       50 ps code edges each failed there (failure notes on the tank drift taken at a held
       code, on the gear 1 overshoot and on the drift run stopped on its code edges). The
       row misses at slow and stands on signoff/pending with its best figure, 24.0%, since
       the figure follows the scatter of the drift run's fitted line.
     - tests/test_looptwo.py (a model equal to the transistor run at the placed edge alone
       gives 0, a model off by a constant after it gives that constant's share in both
       orders, short or garbled records fail), tests/test_model.py (the pull adds a known
       share to an open loop's error and the placement takes it out, bad pull tables fail),
       tests/test_modelbench.py (the drift reads of a known chirp, the fitted line zero over
       the window, the turned warm band), and the loop bench at every corner of the whole CI run
       (loop bench datasheet, section 7.2).
   * - DR-47
     - The model bench took the bandwidth from a 1 ps reference modulation alone, larger than
       the detector's own error in lock. A bang-bang detector's gain falls as its input grows,
       and the same runs at 0.25 ps gave 8.77, 10.53 and 9.11 MHz at typ, slow and fast
       against the row's 4 MHz, so the printed 3.43, 3.23 and 3.72 MHz were not the figure
       that shapes the loop's noise.
     - serious
     - The bench measures the transfer under 1 ps and under 0.25 ps, prints each bandwidth
       and its peaking, and the row takes the one farther from 2 MHz in octaves. KP_TRACK is
       12 LSB, chosen from a trial of 10 to 14 LSB on the model, and a nonzero Kp holds Ki
       at one LSB at least, so the tracking gear keeps its integral path while gears 0 and 1
       keep their Ki (lesca_ctrl datasheet, section 3.7). A Ki shift of 3 in every gear gave
       the same tracking but made the ten-cycle transistor run at fast miss its fall rule.
     - tests/test_modelbench.py (the farther figure in octaves taken in both orders, above
       and below 2 MHz, peaking of a known transfer, bad figures refused). The model bench
       at typ, slow and fast on commit c6ca1ff: 1.511, 1.439 and 1.559 MHz under 1 ps,
       3.183, 3.054 and 3.221 MHz under 0.25 ps, peaking up to 4.35 dB, jitter 0.453, 0.387
       and 0.491 ps, lock time 12.24, 15.57 and 12.24 us, spur -52.3 to -52.7 dBc (model
       bench datasheet, section 10). The logic bench and tb_loop on these gains.
   * - Warm release
     - Warm starts from release errors of 156 to 594 ps lost lock.
     - serious
     - Gear 1 needs two turns to hand over, else returns to gear 0 once.
     - Logic bench warm_release cases, make warm-releases, make settle-release.
   * - Restart bias wait
     - On a running loop a short bias wait restarts the tank slowly or stops it.
     - minor
     - The lesca_ctrl datasheet asks for about 100 cycles on a running loop.
     - None in CI. Documented only.
