# ============================================================================
# reset.py  unknown outputs of lesca_ctrl after reset
# ============================================================================
"""Reset test of lesca_ctrl in Icarus, on the RTL, its netlist of kit cells and the routed netlist.

Random inputs run through each reset, and rst_n is released at a random phase of
clk_ref. Every output bit is checked on both edges of clk_ref after the release, and
unknown_outputs counts the output bits that were X or Z at any checked edge, summed over
the three netlists. The routed netlist is the one that make flow leaves, with its clock
tree, repair buffers and hold delays. Any simulation that cannot run makes the bench fail.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.spicebench import BenchError, main    # noqa: E402

ROOT     = Path(__file__).resolve().parent.parent
CELLS    = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell")
LIBERTY  = CELLS / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
MODELS   = CELLS / "verilog"
ROUTED   = Path("results/ihp-sg13g2/lesca_ctrl/base/6_final.v")
SEEDS    = (11, 23, 47)
TRIALS   = 20
CYCLES   = 40
MINUTES  = 4

# ---------------------------------------------------------------- log lines
NETLIST   = re.compile(r"^netlist (\w+) seed (\d+)$")
TRIAL     = re.compile(r"^trial (\d+) release (\d+) ps$")
UNKNOWN   = re.compile(r"^unknown (\w+)\[(\d+)\] edge (\d+)$")
CHECKED   = re.compile(r"^checked (\d+) edges$")
END       = re.compile(r"^end (\w+)$")
OUTPUTS   = {"bias_en": 1, "dco_en": 1, "div_rst_n": 1, "band": 5, "fine": 64, "locked": 1,
             "lol": 1, "cal_fail": 1, "reg_rdata": 16}

TESTBENCH = r"""
`timescale 1ps/1ps
module tb_reset;

    logic        clk_ref = 0;
    logic        rst_n = 1;
    logic        pd_early = 0;
    logic [7:0]  div_state = 0;
    logic [3:0]  reg_addr = 0;
    logic [15:0] reg_wdata = 0;
    logic        reg_we = 0;
    wire         bias_en, dco_en, div_rst_n, locked, lol, cal_fail;
    wire  [4:0]  band;
    wire  [63:0] fine;
    wire  [15:0] reg_rdata;
    int          seed, trials, cycles, edges, release_ps;
    string       label;

    lesca_ctrl dut (.*);

    always #5000 clk_ref = ~clk_ref;

    // Inputs change a quarter cycle from either edge, with writes at random
    always @(clk_ref) begin
        #2500;
        pd_early  = $urandom(seed);
        div_state = $urandom(seed);
        reg_addr  = $urandom(seed);
        reg_wdata = $urandom(seed);
        reg_we    = ($urandom(seed) % 8) == 0;
    end

    task automatic report(input string name, input logic [63:0] value, input int width);
        for (int k = 0; k < width; k++)
            if ($isunknown(value[k])) $display("unknown %s[%0d] edge %0d", name, k, edges);
    endtask

    task automatic check_outputs();
        report("bias_en", bias_en, 1);
        report("dco_en", dco_en, 1);
        report("div_rst_n", div_rst_n, 1);
        report("band", band, 5);
        report("fine", fine, 64);
        report("locked", locked, 1);
        report("lol", lol, 1);
        report("cal_fail", cal_fail, 1);
        report("reg_rdata", reg_rdata, 16);
        edges++;
    endtask

    initial begin
        if (!$value$plusargs("seed=%d", seed) || !$value$plusargs("trials=%d", trials) ||
            !$value$plusargs("cycles=%d", cycles) || !$value$plusargs("label=%s", label)) begin
            $display("missing plusargs");
            $finish;
        end
        $display("netlist %s seed %0d", label, seed);
        edges = 0;

        // Every flop is unknown until the first reset, which starts at a random time
        #(1000 + $urandom(seed) % 20000);
        for (int trial = 0; trial < trials; trial++) begin
            rst_n = 0;
            #(1 + $urandom(seed) % 30000);
            release_ps = 1 + $urandom(seed) % 9998;
            @(posedge clk_ref);
            #(release_ps);
            rst_n = 1;
            $display("trial %0d release %0d ps", trial, release_ps);
            repeat (cycles) begin
                @(posedge clk_ref); #1 check_outputs();
                @(negedge clk_ref); #1 check_outputs();
            end
        end
        $display("checked %0d edges", edges);
        $display("end %s", label);
        $finish;
    end

endmodule
"""


# ============================================================================
# log
# ============================================================================
def unknown_outputs(logs):
    """Output bits that were unknown at any checked edge, summed over the netlists.

    Every log must open with its netlist line, hold only trial and unknown lines, and
    close with a positive edge count and its end line, or ValueError is raised.
    """
    if not logs:
        raise ValueError("no simulation logs")
    total = 0
    for log in logs:
        lines = [line.strip() for line in log.splitlines() if line.strip()]
        lines = [line for line in lines if not line.startswith("VCD") and "$finish" not in line]
        if len(lines) < 3:
            raise ValueError("log too short")
        opened = NETLIST.match(lines[0])
        checked = CHECKED.match(lines[-2])
        closed = END.match(lines[-1])
        if not opened or not checked or not closed or closed.group(1) != opened.group(1):
            raise ValueError(f"log of {lines[0]!r} is not complete")
        if int(checked.group(1)) <= 0:
            raise ValueError("no edge was checked")
        unknown = set()
        trials = 0
        for line in lines[1:-2]:
            if TRIAL.match(line):
                trials += 1
                continue
            found = UNKNOWN.match(line)
            if not found:
                raise ValueError(f"unparsed line {line!r}")
            name, bit = found.group(1), int(found.group(2))
            if name not in OUTPUTS or bit >= OUTPUTS[name]:
                raise ValueError(f"no output bit {name}[{bit}]")
            unknown.add((name, bit))
        if trials == 0:
            raise ValueError("no reset trial in the log")
        total += len(unknown)
    return total


# ============================================================================
# netlists
# ============================================================================
def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / LIBERTY).is_file():
        raise BenchError("PDK_ROOT does not hold the IHP SG13G2 standard cells")
    return Path(root)


def cell_models(folder, kit):
    """The kit's cell models with their timing checks removed.

    Icarus cannot read the edge-sensitive paths of the specify blocks, and the
    delayed copies of the inputs that the timing checks drive are tied to the inputs.
    """
    text = (kit / MODELS / "sg13g2_stdcell.v").read_text()
    text = re.sub(r"\bspecify\b.*?\bendspecify\b", "", text, flags=re.S)

    def alias(found):
        names = [name.strip() for name in found.group(1).split(",")]
        return "wire " + ", ".join(f"{name} = {name[len('delayed_'):]}" for name in names) + ";"

    text = re.sub(r"\bwire\s+(delayed_\w+(?:\s*,\s*delayed_\w+)*)\s*;", alias, text)
    path = folder / "sg13g2_stdcell_untimed.v"
    path.write_text(text)
    return [path, kit / MODELS / "sg13g2_udp.v"]


def synthesise(folder, kit, rtl):
    """lesca_ctrl mapped to the kit's cells, with the ports kept as vectors."""
    liberty = kit / LIBERTY
    netlist = folder / "lesca_ctrl_cells.v"
    script = folder / "reset_synth.ys"
    script.write_text("\n".join([
        f"read_slang {' '.join(str(path) for path in rtl)} --top lesca_ctrl --keep-hierarchy",
        "synth -top lesca_ctrl -flatten",
        f"dfflibmap -liberty {liberty}",
        f"abc -liberty {liberty}",
        "hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        "setundef -zero",
        "opt_clean -purge",
        f"write_verilog -noattr -noexpr {netlist}",
        "",
    ]))
    environment = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM", "dumb"))
    try:
        done = subprocess.run(["yosys", "-q", "-l", str(folder / "reset_synth.log"), "-s", str(script)],
                              capture_output=True, text=True, timeout=MINUTES * 60, env=environment)
    except subprocess.TimeoutExpired:
        raise BenchError(f"synthesis took over {MINUTES} minutes") from None
    if done.returncode != 0 or not netlist.is_file() or "sg13g2_" not in netlist.read_text():
        raise BenchError(f"synthesis failed (see {folder / 'reset_synth.log'})")
    return netlist


def simulate(folder, label, sources, seed):
    """Log of one Icarus run; a failed compile or run raises BenchError."""
    bench = folder / "tb_reset.sv"
    bench.write_text(TESTBENCH)
    binary = folder / f"reset_{label}_{seed}.vvp"
    try:
        compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(bench), *map(str, sources)],
                                  capture_output=True, text=True, timeout=MINUTES * 60)
        if compiled.returncode != 0:
            raise BenchError(f"{label} does not compile: {compiled.stderr.strip()[-400:]}")
        run = subprocess.run(["vvp", "-n", str(binary), f"+seed={seed}", f"+trials={TRIALS}",
                              f"+cycles={CYCLES}", f"+label={label}"],
                             capture_output=True, text=True, timeout=MINUTES * 60, cwd=folder)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{label} simulation took over {MINUTES} minutes") from None
    (folder / f"reset_{label}_{seed}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"{label} simulation failed with exit code {run.returncode}")
    return run.stdout


# ============================================================================
# bench
# ============================================================================
def body():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    kit = kit_root()
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise BenchError("no RTL sources under rtl/")

    routed = Path(os.environ.get("LESCA_FLOW_DIR", ROOT / "build" / "flow")) / ROUTED
    if not routed.is_file():
        raise BenchError(f"the flow left no routed netlist {routed} (run make flow)")
    netlist = synthesise(folder, kit, rtl)
    models = cell_models(folder, kit)
    netlists = {"rtl": rtl, "cells": [netlist, *models], "routed": [routed, *models]}
    logs = [simulate(folder, label, sources, seed) for label, sources in netlists.items() for seed in SEEDS]
    try:
        count = unknown_outputs(logs)
    except ValueError as error:
        raise BenchError(f"reset log: {error}") from None
    print(f"reset test: {len(SEEDS)} seeds x {TRIALS} releases on the RTL, {netlist.name} and {routed}",
          file=sys.stderr)
    print(f"unknown_outputs = {count}")


if __name__ == "__main__":
    main(body)
