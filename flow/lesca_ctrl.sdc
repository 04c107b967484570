# ============================================================================
# lesca_ctrl.sdc  timing constraints of the loop logic
# ============================================================================
# Read by the OpenROAD flow at each step and by the flow bench with one corner's
# Liberty loaded. Times in ns, loads in pF, as the kit's Liberty gives them.

# ---------------------------------------------------------------- clock
# clk_ref is the 100 MHz reference from lesca_refbuf. The uncertainty covers the
# reference's own jitter and the tree's cycle-to-cycle variation.
set clk_period 10.0
create_clock -name clk_ref -period $clk_period [get_ports clk_ref]
set_clock_uncertainty -setup 0.10 [get_clocks clk_ref]
set_clock_uncertainty -hold 0.05 [get_clocks clk_ref]

# ---------------------------------------------------------------- drive, load and limits
# Every input is driven as by a kit buffer of strength 4. Outputs drive one bank or
# varactor driver inverter and about 150 um of wire to the DCO (20 fF in all).
set data_inputs [delete_from_list [all_inputs] [get_ports clk_ref]]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.020 [all_outputs]
# The kit's Liberty limits every pin to a fanout of 8, the reset net and the tree too.
set_max_fanout 8 [current_design]

# ---------------------------------------------------------------- on-chip variation
# 5% on every cell and net delay, early and late.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---------------------------------------------------------------- inputs
# pd_early settles one detector decision after the rising edge: 40 ps for a large
# error, 1.15 ns for a 0.01 ps error at the slow, 1.14 V, -40 C crossing (bbpd bench),
# the slowest of all. The falling edge captures it.
set_input_delay -max 1.15 -clock clk_ref [get_ports pd_early]
set_input_delay -min 0.04 -clock clk_ref [get_ports pd_early]

# The register bus comes from the PHY's register block on clk_ref.
set reg_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -max 3.0 -clock clk_ref $reg_inputs
set_input_delay -min 0.3 -clock clk_ref $reg_inputs

# div_state comes from lesca_div16's Johnson counter on the 1.6 GHz strobe, and
# rst_n from outside: both are asynchronous to clk_ref and enter two-flop
# synchronisers. They keep a bound on their wires to the first stage and no hold check.
set async_inputs [get_ports {div_state[*] rst_n}]
set_input_delay 0.0 -clock clk_ref $async_inputs
# Asynchronous inputs: the first synchroniser stage resolves any arrival, so only a
# wire bound of 2 ns holds, counted from the port without the tree's latency.
set_max_delay 2.0 -ignore_clock_latency -from $async_inputs
# Asynchronous inputs have no hold relation to clk_ref.
set_false_path -hold -from $async_inputs

# ---------------------------------------------------------------- outputs
# band and fine leave 2 ns to the bank and varactor drivers and their settling. fine
# changes on both edges, so it is held to both; band and the rest change on the
# rising edge.
set_output_delay -max 2.0 -clock clk_ref [all_outputs]
set_output_delay -min 0.0 -clock clk_ref [all_outputs]
set_output_delay -max 2.0 -clock clk_ref -clock_fall -add_delay [get_ports {fine[*]}]
set_output_delay -min 0.0 -clock clk_ref -clock_fall -add_delay [get_ports {fine[*]}]
