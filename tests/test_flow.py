# ============================================================================
# test_flow.py  flow bench readers and missing results
# ============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT))

from benches import flow                           # noqa: E402
from benches.spicebench import BenchError          # noqa: E402


def case(name):
    return (CASES / name).read_text()


# ---------------------------------------------------------------- slack
@pytest.mark.parametrize("name", ["sta_known.log", "sta_swapped.log"])
def test_setup_and_hold_in_either_order(name):
    setup, hold = flow.corner_slack(case(name))
    assert setup == pytest.approx(-0.5123)
    assert hold == pytest.approx(0.204)


@pytest.mark.parametrize("name", ["sta_garbled.log", "sta_no_hold.log"])
def test_bad_slack_section_fails(name):
    with pytest.raises(ValueError):
        flow.corner_slack(case(name))


def test_missing_slack_section_fails():
    with pytest.raises(ValueError):
        flow.corner_slack("")
    with pytest.raises(ValueError):
        flow.corner_slack(case("sta_known.log").replace("== end slack", ""))


def test_repeated_slack_line_fails():
    log = case("sta_known.log").replace("worst slack min 0.204000", "worst slack max 0.204000")
    with pytest.raises(ValueError):
        flow.corner_slack(log)


# ---------------------------------------------------------------- derate
def test_derate_known_answer():
    # 2.1 over 2.0 late and 1.9 over 2.0 early: 5% each way, so a factor of 2 or a
    # swapped sign gives 10 or -5
    assert flow.derate_pct(case("sta_known.log")) == pytest.approx(5.0, abs=1e-9)
    assert flow.derate_pct(case("sta_swapped.log")) == pytest.approx(5.0, abs=1e-9)


@pytest.mark.parametrize("name", ["sta_unequal_late.log", "sta_unequal_early.log"])
def test_derate_takes_the_smaller_side(name):
    assert flow.derate_pct(case(name)) == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("name", ["sta_truncated.log", "sta_no_hold.log"])
def test_derate_section_incomplete(name):
    log = case(name)
    if name == "sta_no_hold.log":
        log = log.replace("early_plain 2.000000\n", "")
    with pytest.raises(ValueError):
        flow.derate_pct(log)


def test_derate_garbled_line_fails():
    with pytest.raises(ValueError):
        flow.derate_pct(case("sta_known.log").replace("late_plain 2.000000", "late_plain two"))


# ---------------------------------------------------------------- constraints
def test_constraint_findings():
    assert flow.constraint_findings(case("sta_known.log")) == []
    findings = flow.constraint_findings(case("sta_unconstrained.log"))
    assert len(findings) == 2 and "unconstrained" in findings[0]
    with pytest.raises(ValueError):
        flow.constraint_findings(case("sta_truncated.log").replace("== check_setup", ""))


# ---------------------------------------------------------------- route
def test_route_violations_known_answer():
    # three in the report and the log's last count, plus the last antenna net count of 2
    assert flow.route_violations(case("route_three.rpt"), case("route_three.log")) == 5


def test_clean_route():
    log = case("route_three.log").replace("violations = 3.", "violations = 0.").replace("Found 2 net", "Found 0 net")
    assert flow.route_violations("", log) == 0


def test_route_report_and_log_disagree():
    with pytest.raises(ValueError):
        flow.route_violations("", case("route_three.log"))


def test_unfinished_route_fails():
    with pytest.raises(ValueError):
        flow.route_violations("", case("route_unfinished.log"))
    with pytest.raises(ValueError):
        flow.route_violations("", "")


def test_route_without_antenna_count_fails():
    log = "\n".join(line for line in case("route_three.log").splitlines() if "ANT-0002" not in line)
    with pytest.raises(ValueError):
        flow.route_violations(case("route_three.rpt"), log)


# ---------------------------------------------------------------- missing flow results
def test_bench_fails_without_the_flow(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flow, "FLOW_DIR", tmp_path / "flow")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "bench"))
    with pytest.raises(BenchError):
        flow.body()
    assert "slack" not in capsys.readouterr().out
