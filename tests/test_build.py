# ============================================================================
# test_build.py  d_cosim build in a folder with capitals
# ============================================================================
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["Makefile", "mk", "rtl", "benches/cosim"]


def copy_sources(folder):
    for name in SOURCES:
        source, target = ROOT / name, folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        if source.is_dir():
            shutil.copytree(source, target)
        else:
            shutil.copy2(source, target)


def test_cosim_builds_under_capitals(tmp_path):
    folder = tmp_path / "CapsBuild" / "LescaCopy"
    copy_sources(folder)
    done = subprocess.run(["make", "--no-print-directory", "cosim"], cwd=folder, capture_output=True, text=True,
                          timeout=600)
    assert done.returncode == 0, (done.stdout + done.stderr)[-3000:]
    library = folder / "build" / "cosim" / "lesca_loop_cosim.so"
    assert library.is_file() and library.stat().st_size > 0

    # the project's shim, not the installed one, must be compiled into the library
    log = (folder / "build" / "cosim" / "vlnggen.log").read_text()
    assert "../shim/verilator_shim.cpp" in log
    assert "share/ngspice/scripts/src/verilator_shim.cpp" not in log
