# ============================================================================
# flow.py  routing violations and slack of lesca_ctrl after the OpenROAD flow
# ============================================================================
"""Flow bench: reads what flow/run.sh (make flow) leaves and times the routed design.

route_violations adds the detailed router's final DRC count, read from its report and
checked against its log, and the antenna checker's net violations after the route. Each
corner is timed in an OpenSTA session of its own, with only that corner's Liberty loaded,
on the routed netlist and the flow's OpenRCX parasitics, with the project's SDC,
propagated clocks and its 5% derate early and late. setup_slack is the worst of setup,
recovery, output and path-delay checks, hold_slack the worst of hold, removal and output
hold. derate_pct is measured: one register-to-register path is timed with the derate and
again without it, and the smaller of the late and early ratios is printed to 0.001%. A
missing report, an unparsed line, a constraint that check_setup finds incomplete or a
failed session fails the bench.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.spicebench import BenchError, NUMBER, children_cpu_s, figure, main    # noqa: E402

ROOT     = Path(__file__).resolve().parent.parent
FLOW_DIR = Path(os.environ.get("LESCA_FLOW_DIR", ROOT / "build" / "flow"))
PART     = Path("ihp-sg13g2") / "lesca_ctrl" / "base"
SDC      = ROOT / "flow" / "lesca_ctrl.sdc"
CELLS    = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib")
LIBERTY  = {"slow": CELLS / "sg13g2_stdcell_slow_1p08V_125C.lib",
            "fast": CELLS / "sg13g2_stdcell_fast_1p32V_m40C.lib"}
MINUTES  = 5

# ---------------------------------------------------------------- one corner's session
SESSION = """\
read_liberty {liberty}
read_verilog {netlist}
link_design lesca_ctrl
read_spef {spef}
read_sdc {sdc}
set_propagated_clock [all_clocks]
set_cmd_units -time ns -capacitance pF -digits 9
puts "== slack"
report_worst_slack -max -digits 6
report_worst_slack -min -digits 6
puts "== end slack"
puts "== check_setup"
check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "== end check_setup"
report_checks -path_delay max -group_path_count 1 -digits 4
report_checks -path_delay min -group_path_count 1 -digits 4
proc arrival {{kind from to}} {{
    set ends [find_timing_paths -path_delay $kind -from $from -to $to]
    if {{[llength $ends] != 1}} {{ error "no single $kind path from $from to $to" }}
    set points [get_property [lindex $ends 0] points]
    return [get_property [lindex $points end] arrival]
}}
set worst [lindex [find_timing_paths -path_delay max -group_path_count 1 \\
    -from [all_registers -clock_pins] -to [all_registers -data_pins]] 0]
set from [get_property $worst startpoint]
set to [get_property $worst endpoint]
puts "== derate [get_full_name $from] [get_full_name $to]"
puts "late_derated [arrival max $from $to]"
puts "early_derated [arrival min $from $to]"
set_timing_derate -early 1.0
set_timing_derate -late 1.0
puts "late_plain [arrival max $from $to]"
puts "early_plain [arrival min $from $to]"
puts "== end derate"
exit
"""


# ============================================================================
# readers
# ============================================================================
def section(log, name):
    """Lines between '== NAME' and '== end NAME'; a missing section raises ValueError."""
    found = re.search(rf"(?ms)^== {re.escape(name)}\b[^\n]*\n(.*?)^== end {re.escape(name)}$", log)
    if not found:
        raise ValueError(f"no {name} section in the timing log")
    return [line for line in found.group(1).splitlines() if line.strip()]


def section_values(log, name, pattern):
    """{key: value} of a section whose every line is PATTERN (groups: key, number)."""
    values = {}
    for line in section(log, name):
        hit = re.fullmatch(pattern, line.strip())
        if not hit:
            raise ValueError(f"unparsed {name} line: {line!r}")
        key = hit.group(1)
        if key in values:
            raise ValueError(f"two {key} lines in the {name} section")
        values[key] = float(hit.group(2))
    return values


def corner_slack(log):
    """(setup, hold) worst slack in ns from one corner's log."""
    values = section_values(log, "slack", rf"worst slack (max|min) ({NUMBER})")
    if set(values) != {"max", "min"}:
        raise ValueError("the slack section lacks a setup or a hold figure")
    return values["max"], values["min"]


def constraint_findings(log):
    """Lines that check_setup and the electrical checks print; none on a clean design."""
    return section(log, "check_setup")


def derate_pct(log):
    """Smaller of the late and early derates, in %, measured on one path."""
    values = section_values(log, "derate", rf"((?:late|early)_(?:derated|plain)) ({NUMBER})")
    wanted = {"late_derated", "late_plain", "early_derated", "early_plain"}
    if set(values) != wanted:
        raise ValueError(f"the derate section lacks {sorted(wanted - set(values))}")
    if values["late_plain"] <= 0 or values["early_plain"] <= 0:
        raise ValueError("a path arrival without the derate is not positive")
    late = 100.0 * (values["late_derated"] / values["late_plain"] - 1.0)
    early = 100.0 * (1.0 - values["early_derated"] / values["early_plain"])
    # Arrivals come with 9 digits, so the ratio is good to far below the 0.001% kept.
    return round(min(late, early), 3)


def route_violations(drc_report, route_log):
    """Final DRC count of the detailed router plus antenna net violations.

    The report lists one 'violation type:' a violation, and must agree with the last
    count in the router's log. The last antenna net count of that log, from the check
    after the route, is added.
    """
    reported = len(re.findall(r"(?m)^violation type:", drc_report))
    counts = re.findall(r"Number of violations = (\d+)\.", route_log)
    if not counts or "Complete detail routing" not in route_log:
        raise ValueError("the router's log has no completed route with a violation count")
    if int(counts[-1]) != reported:
        raise ValueError(f"the router's log gives {counts[-1]} violations and its report {reported}")
    antenna = re.findall(r"ANT-0002\] Found (\d+) net violations", route_log)
    if not antenna:
        raise ValueError("the antenna check left no net count")
    return reported + int(antenna[-1])


# ============================================================================
# bench
# ============================================================================
def require(path):
    if not path.is_file():
        raise BenchError(f"the flow left no {path} (run make flow)")
    return path


def read(path):
    return require(path).read_text()


def time_corner(folder, kit, corner, final):
    script = folder / f"sta_{corner}.tcl"
    script.write_text(SESSION.format(liberty=kit / LIBERTY[corner], netlist=final / "6_final.v",
                                     spef=final / "6_final.spef", sdc=SDC))
    try:
        done = subprocess.run(["sta", "-no_splash", "-exit", str(script)], capture_output=True,
                              text=True, timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"OpenSTA took over {MINUTES} minutes at {corner}") from None
    log = done.stdout + done.stderr
    (folder / f"sta_{corner}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?m)^Error", log):
        raise BenchError(f"OpenSTA failed at {corner} (see {folder / f'sta_{corner}.log'})")
    return log


def body():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow_bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    root = os.environ.get("PDK_ROOT")
    if not root or not all((Path(root) / path).is_file() for path in LIBERTY.values()):
        raise BenchError("PDK_ROOT does not hold the IHP SG13G2 standard cells")
    kit = Path(root)
    final = FLOW_DIR / "results" / PART
    for part in ("6_final.v", "6_final.spef"):
        require(final / part)
    try:
        violations = route_violations(read(FLOW_DIR / "reports" / PART / "5_route_drc.rpt"),
                                      read(FLOW_DIR / "logs" / PART / "5_2_route.log"))
        results = {}
        for corner in LIBERTY:
            log = time_corner(folder, kit, corner, final)
            findings = constraint_findings(log)
            if findings:
                raise BenchError(f"check_setup or the electrical checks at {corner}: {findings[:5]}")
            results[corner] = (*corner_slack(log), derate_pct(log))
    except ValueError as error:
        raise BenchError(str(error)) from None
    print(f"flow bench: routed lesca_ctrl from {final}, timed in OpenSTA with each corner's Liberty alone",
          file=sys.stderr)
    figure("route_violations", violations)
    for corner, (setup, hold, _) in results.items():
        figure(f"setup_slack_{corner}_ns", setup)
        figure(f"hold_slack_{corner}_ns", hold)
    figure("derate_pct", min(derate for _, _, derate in results.values()))
    figure("cpu_s", children_cpu_s())


if __name__ == "__main__":
    main(body)
