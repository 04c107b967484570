#!/usr/bin/env bash
# ============================================================================
# logic_power.sh  lesca_ctrl power at 100 MHz
# ============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

# The routed design that make flow leaves, with its parasitics, unless LOGIC_RTL_DIR
# names sources to synthesise here (the script's own tests)
RTL_DIR="${LOGIC_RTL_DIR:-}"
FLOW_FINAL="${LESCA_FLOW_DIR:-build/flow}/results/ihp-sg13g2/lesca_ctrl/base"
WORK="${LOGIC_POWER_DIR:-build/logic_power}"
LIBERTY="${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
PERIOD_NS=10.0
ACTIVITY=0.1

[ -f "$LIBERTY" ] || { echo "missing liberty file $LIBERTY" >&2; exit 1; }
rm -rf "$WORK"
mkdir -p "$WORK"
export TMPDIR=/tmp

if [ -z "$RTL_DIR" ]; then
    # ------------------------------------------------------------ routed design
    # The flow's extracted wires and the SDC's clock and 20 fF a port
    for part in 6_final.v 6_final.spef; do
        [ -s "$FLOW_FINAL/$part" ] || { echo "the flow left no $FLOW_FINAL/$part (run make flow)" >&2; exit 1; }
    done
    cat > "$WORK/power.tcl" <<STA
read_liberty $LIBERTY
read_verilog $FLOW_FINAL/6_final.v
link_design lesca_ctrl
read_spef $FLOW_FINAL/6_final.spef
read_sdc flow/lesca_ctrl.sdc
set_propagated_clock [all_clocks]
STA
    design="routed, $(grep -c '^ *sg13g2_' "$FLOW_FINAL/6_final.v" || true) cells"
else
    # ------------------------------------------------------------ sources given
    sources=("$RTL_DIR"/*.sv)
    [ -f "${sources[0]}" ] || { echo "no SystemVerilog sources in $RTL_DIR" >&2; exit 1; }
    cat > "$WORK/synth.ys" <<YOSYS
read_slang ${sources[*]} --top lesca_ctrl --keep-hierarchy
synth -top lesca_ctrl -flatten
dfflibmap -liberty $LIBERTY
abc -liberty $LIBERTY
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
splitnets -ports
opt_clean -purge
stat -liberty $LIBERTY
write_verilog -noattr -noexpr $WORK/lesca_ctrl.v
YOSYS
    yosys -q -l "$WORK/synth.log" -s "$WORK/synth.ys" > /dev/null 2>&1 \
        || { tail -20 "$WORK/synth.log" >&2; echo "synthesis failed" >&2; exit 1; }
    [ -s "$WORK/lesca_ctrl.v" ] || { echo "synthesis wrote no netlist" >&2; exit 1; }
    cat > "$WORK/power.tcl" <<STA
read_liberty $LIBERTY
read_verilog $WORK/lesca_ctrl.v
link_design lesca_ctrl
create_clock -name clk_ref -period $PERIOD_NS [get_ports clk_ref]
set_input_delay 0 -clock clk_ref [delete_from_list [all_inputs] [get_ports clk_ref]]
set_output_delay 0 -clock clk_ref [all_outputs]
set_load 0.005 [all_outputs]
STA
    design="$(awk '/ cells$/ { value = $1 } END { print value }' "$WORK/synth.log") cells"
fi

# ---------------------------------------------------------------- power
# Data inputs toggle at 0.1 of the clock, and so does every net that OpenSTA
# cannot propagate to. The clock and its tree toggle at the clock's own rate.
cat >> "$WORK/power.tcl" <<STA
set_power_activity -global -activity $ACTIVITY
set_power_activity -input -activity $ACTIVITY
report_power -digits 6
exit
STA
sta -no_splash -exit "$WORK/power.tcl" > "$WORK/power.log" 2>&1 \
    || { tail -20 "$WORK/power.log" >&2; echo "sta failed" >&2; exit 1; }
if grep -q "Error" "$WORK/power.log"; then
    grep "Error" "$WORK/power.log" >&2
    echo "sta reported errors" >&2
    exit 1
fi

total_w=$(awk '$1 == "Total" && NF >= 5 { print $5; exit }' "$WORK/power.log")
[ -n "$total_w" ] || { echo "no total power in $WORK/power.log" >&2; exit 1; }
echo "lesca_ctrl: $design, activity $ACTIVITY of the clock, typical 1.2 V 25 C" >&2
python3 -c "import sys; value = float(sys.argv[1]) * 1e3; assert value > 0; print(f'logic_mw = {value:.4f}')" "$total_w"
