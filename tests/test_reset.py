# ============================================================================
# test_reset.py  reset test log counter and planted unknowns
# ============================================================================
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from benches import reset                          # noqa: E402
from benches.spicebench import BenchError          # noqa: E402


def case(name):
    return (CASES / name).read_text()


# ---------------------------------------------------------------- log counter
def test_counts_distinct_unknown_bits():
    assert reset.unknown_outputs([case("reset_two_unknown.log")]) == 2
    assert reset.unknown_outputs([case("reset_one_unknown.log")]) == 1


def test_sums_over_netlists_in_either_order():
    logs = [case("reset_two_unknown.log"), case("reset_one_unknown.log")]
    assert reset.unknown_outputs(logs) == 3
    assert reset.unknown_outputs(logs[::-1]) == 3


@pytest.mark.parametrize("name", ["reset_garbled.log", "reset_truncated.log"])
def test_bad_log_fails(name):
    with pytest.raises(ValueError):
        reset.unknown_outputs([case(name)])


def test_missing_log_fails():
    with pytest.raises(ValueError):
        reset.unknown_outputs([])
    with pytest.raises(ValueError):
        reset.unknown_outputs([""])


def test_bit_outside_a_port_fails():
    log = case("reset_one_unknown.log").replace("band[4]", "band[5]")
    with pytest.raises(ValueError):
        reset.unknown_outputs([log])


# ---------------------------------------------------------------- simulations
def test_planted_unknowns_are_counted(tmp_path):
    log = reset.simulate(tmp_path, "planted", [CASES / "reset_planted_x.sv"], 11)
    assert reset.unknown_outputs([log]) == 2


def test_simulation_that_cannot_compile_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text(case("reset_planted_x.sv").replace("endmodule", ""))
    with pytest.raises(BenchError):
        reset.simulate(tmp_path, "broken", [broken], 11)


def test_bench_prints_no_unknown_outputs():
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "reset.py")], cwd=ROOT,
                         capture_output=True, text=True, timeout=900)
    assert run.returncode == 0, run.stderr
    assert run.stdout.strip().splitlines() == ["unknown_outputs = 0"], run.stdout


def test_bench_fails_without_the_routed_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("LESCA_FLOW_DIR", str(tmp_path / "flow"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "bench"))
    with pytest.raises(BenchError):
        reset.body()
    assert "unknown_outputs" not in capsys.readouterr().out
