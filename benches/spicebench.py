# ============================================================================
# spicebench.py  ngspice runs for the LESCA benches
# ============================================================================
"""Kit check, deck assembly and ngspice runs shared by every bench script."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    """A bench that cannot give its figures."""


# ---------------------------------------------------------------- kit
def kit_root():
    """The kit folder, or BenchError when PDK_ROOT is missing or the kit is not this one."""
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root or not Path(pdk_root).is_dir():
        raise BenchError("PDK_ROOT is not set to a folder; the benches need the IHP SG13G2 kit")
    kit = os.environ.get("PDK", KIT) or KIT
    if kit != KIT:
        raise BenchError(f"kit {kit!r} is not supported; the benches run on {KIT} only")
    folder = Path(pdk_root) / kit
    if not (folder / "libs.tech" / "ngspice").is_dir():
        raise BenchError(f"{folder} holds no ngspice models")
    return folder


def spiceinit(folder):
    """A start-up file for ngspice runs outside sign-off: kit OSDI models and one thread."""
    osdi = sorted((kit_root() / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10", *(f"osdi {path}" for path in osdi)]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------- conditions
class Conditions:
    """Corner, folder, model header and block netlist of one bench run."""

    def __init__(self):
        kit_root()
        self.folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "bench")).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.corner = os.environ.get("SIGNOFF_CORNER", "typ")
        self.vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
        self.temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
        self.seed = os.environ.get("SIGNOFF_SEED", "")
        self.header = os.environ.get("SIGNOFF_HEADER", "")
        self.netlist = os.environ.get("SIGNOFF_NETLIST", "")
        if not self.header or not self.netlist:
            raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set; run the bench through 'signoff sim'")
        for path in (self.header, self.netlist):
            if not Path(path).is_file():
                raise BenchError(f"{path} does not exist")
        if "SPICE_USERINIT_DIR" not in os.environ:
            spiceinit(self.folder)
            os.environ["SPICE_USERINIT_DIR"] = str(self.folder)

    def deck(self, title, body, parents=()):
        """Title, models, block netlist, the parent blocks from spice/, then the body."""
        lines = [f"* {title}", f'.include "{self.header}"', f'.include "{self.netlist}"']
        lines += [f'.include "{ROOT / "spice" / (name + ".spice")}"' for name in parents]
        return "\n".join(lines + [body.strip(), ".end", ""])


# ---------------------------------------------------------------- runs
def run(conditions, name, text, minutes=30):
    """Run one deck in the bench folder and return its log; any ngspice error raises BenchError."""
    deck = conditions.folder / f"{name}.sp"
    log = conditions.folder / f"{name}.log"
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=conditions.folder, capture_output=True, text=True,
                              timeout=minutes * 60, env=os.environ | {"PDK": KIT})
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice run {name} took over {minutes} minutes") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    problems = [line.strip() for line in output.split("\n")
                if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|Unable to open|"
                             r"Too (few|many) parameters|could not find a valid modelname", line)]
    if done.returncode != 0 or problems:
        raise BenchError(f"ngspice run {name} failed: {(problems or [f'exit code {done.returncode}'])[0]} (see {log})")
    return output


def measures(log, names):
    """The named measures of a log; a measure that failed or is absent raises BenchError."""
    found = {}
    for name in names:
        hits = re.findall(rf"(?mi)^\s*{re.escape(name)}\s*=\s*({NUMBER})", log)
        if not hits or re.search(rf"(?mi)^\s*\.?meas\w*\s+\w+\s+{re.escape(name)}\b.*failed", log):
            raise BenchError(f"measure {name} found nothing")
        found[name] = float(hits[-1])
    return found


def children_cpu_s():
    """User and system CPU seconds of the runs that this process has waited for."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def figure(name, value, digits=6):
    """Print one figure as sign-off reads it. A value that is not finite is an error."""
    if value is None or not math.isfinite(value):
        raise BenchError(f"figure {name} has no finite value")
    print(f"{name} = {value:.{digits}g}", flush=True)


def main(body):
    """Run a bench body, turning BenchError into a plain message and exit code 1."""
    try:
        body()
    except BenchError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
