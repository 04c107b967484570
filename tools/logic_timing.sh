#!/usr/bin/env bash
# ============================================================================
# logic_timing.sh  lesca_ctrl setup and hold slack from synthesis
# ============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

# ---------------------------------------------------------------- report parser
# One worst path a group and type: clk_ref gives setup and hold, asynchronous gives
# recovery and removal of the internal reset. A report without a setup or a hold
# path fails.
slack_figures() {
    local corner="$1" report="$2"
    [ -s "$report" ] || { echo "no timing report $report" >&2; exit 1; }
    awk -v corner="$corner" '
        /^Path Group:/ { group = $3 }
        /^Path Type:/  { type = $3 }
        /slack \(/     {
            name = (group == "clk_ref") ? ((type == "max") ? "setup" : "hold") \
                                        : ((type == "max") ? "recovery" : "removal")
            lines[++count] = sprintf("%s_slack_%s_ns = %s", name, corner, $1)
            found[name] = 1
        }
        END {
            if (!found["setup"] || !found["hold"]) {
                print "no setup or hold path in the " corner " report" > "/dev/stderr"
                exit 1
            }
            for (k = 1; k <= count; k++) print lines[k]
        }' "$report"
}

if [ "${1:-}" = "--parse" ]; then
    [ $# -eq 3 ] || { echo "usage: $0 --parse CORNER REPORT" >&2; exit 1; }
    slack_figures "$2" "$3"
    exit
fi

RTL_DIR="${LOGIC_RTL_DIR:-rtl}"
WORK="${LOGIC_TIMING_DIR:-build/logic_timing}"
CELLS="${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
SLOW="$CELLS/sg13g2_stdcell_slow_1p08V_125C.lib"
FAST="$CELLS/sg13g2_stdcell_fast_1p32V_m40C.lib"
PERIOD_NS=10.0
DERATE=0.05
# Detector decision for a 0.01 ps input, to the full level (bbpd bench): slow takes the
# slow, 1.14 V, -40 C crossing, the slowest of every corner and crossing
DECISION_SLOW_NS=1.15
DECISION_FAST_NS=0.41

for liberty in "$SLOW" "$FAST"; do
    [ -f "$liberty" ] || { echo "missing liberty file $liberty" >&2; exit 1; }
done
sources=("$RTL_DIR"/*.sv)
[ -f "${sources[0]}" ] || { echo "no SystemVerilog sources in $RTL_DIR" >&2; exit 1; }
rm -rf "$WORK"
mkdir -p "$WORK"

# abc hangs with a long TMPDIR or with TERM unset
export TMPDIR=/tmp
export TERM="${TERM:-dumb}"

# ---------------------------------------------------------------- synthesis
# Mapped once onto the slow library with abc driven by the clock period, so that abc
# sizes and buffers its own logic. Flop outputs and the reset net are not buffered.
# The hierarchy is read so that the decision selects (lesca_select, keep_hierarchy)
# stay whole through flatten and abc.
cat > "$WORK/synth.ys" <<YOSYS
read_slang ${sources[*]} --top lesca_ctrl --keep-hierarchy
synth -top lesca_ctrl -flatten
dfflibmap -liberty $SLOW
abc -D $(awk "BEGIN { print $PERIOD_NS * 1000 }") -liberty $SLOW
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
splitnets -ports
opt_clean -purge
stat -liberty $SLOW
write_verilog -noattr -noexpr $WORK/lesca_ctrl.v
YOSYS
yosys -q -l "$WORK/synth.log" -s "$WORK/synth.ys" > /dev/null 2>&1 \
    || { tail -20 "$WORK/synth.log" >&2; echo "synthesis failed" >&2; exit 1; }
[ -s "$WORK/lesca_ctrl.v" ] || { echo "synthesis wrote no netlist" >&2; exit 1; }

# ---------------------------------------------------------------- timing
# Ideal clock with the derate on both the early and the late side. pd_early settles
# up to the BBPD decision time after the rising edge and is captured on the falling
# edge. The other inputs are taken as launched from clk_ref.
time_corner() {
    local corner="$1" liberty="$2" decision="$3"
    cat > "$WORK/$corner.tcl" <<STA
read_liberty $liberty
read_verilog $WORK/lesca_ctrl.v
link_design lesca_ctrl
create_clock -name clk_ref -period $PERIOD_NS [get_ports clk_ref]
set_input_delay 0 -clock clk_ref [delete_from_list [all_inputs] [get_ports {clk_ref pd_early}]]
set_input_delay $decision -clock clk_ref [get_ports pd_early]
set_timing_derate -early $(awk "BEGIN { print 1 - $DERATE }")
set_timing_derate -late $(awk "BEGIN { print 1 + $DERATE }")
report_checks -path_delay max -group_path_count 1 -fields {fanout} -digits 3
report_checks -path_delay min -group_path_count 1 -digits 3
exit
STA
    sta -no_splash -exit "$WORK/$corner.tcl" > "$WORK/$corner.log" 2>&1 \
        || { tail -20 "$WORK/$corner.log" >&2; echo "sta failed at $corner" >&2; exit 1; }
    if grep -q "Error" "$WORK/$corner.log"; then
        grep "Error" "$WORK/$corner.log" >&2
        echo "sta reported errors at $corner" >&2
        exit 1
    fi

    slack_figures "$corner" "$WORK/$corner.log"
}

cells=$(awk '/ cells$/ { value = $1 } END { print value }' "$WORK/synth.log")
echo "lesca_ctrl: ${cells:-unknown} cells on the slow library, period $PERIOD_NS ns, derate $DERATE" >&2
time_corner slow "$SLOW" "$DECISION_SLOW_NS"
time_corner fast "$FAST" "$DECISION_FAST_NS"
