# ============================================================================
# test_logicbench.py  case reader and verdicts of the logic bench
# ============================================================================
import math
import subprocess
import sys

import pytest

from benches import logic

GOOD_CASE = """# cold start
table        typ
mode         cold
cycles       2500
seed         7
start_phase  0.25
expect       locked
lock_by      2000
"""


# ---------------------------------------------------------------- helpers
def write(tmp_path, text, name="case.case"):
    path = tmp_path / name
    path.write_text(text)
    return path


def rows(count=400, locked=1, lol=0, cal_fail=0, error=1e-12, fine=40, integral=40.0, lock_at=100):
    table = []
    for cycle in range(count):
        table.append({"cycle": cycle, "time_s": cycle * 1e-8, "error_s": error, "output_s": error,
                      "band": 15, "fine": fine, "integral": integral, "gear": 2,
                      "locked": locked if cycle >= lock_at else 0, "lol": lol, "cal_fail": cal_fail, "state": 6})
    return table


def case(**fields):
    values = {"name": "test", "table": "typ", "mode": "cold", "cycles": 400, "seed": 1, "expect": "locked"}
    values.update(fields)
    return logic.Case(**values)


# ---------------------------------------------------------------- case reader
def test_good_case_is_read(tmp_path):
    found = logic.read_case(write(tmp_path, GOOD_CASE, "cold_quarter.case"))
    assert found.name == "cold_quarter"
    assert (found.table, found.mode, found.cycles, found.seed) == ("typ", "cold", 2500, 7)
    assert found.start_phase == 0.25
    assert (found.expect, found.lock_by) == ("locked", 2000)


def test_repeated_slips_and_writes_are_kept(tmp_path):
    text = GOOD_CASE + "slip_at 600\nslip_at 600\nreg 0=0x41\nreg 9=0x0302\nno_lock\n"
    found = logic.read_case(write(tmp_path, text))
    assert found.no_lock and not found.keep_lock
    assert found.slips == [600, 600]
    extra = logic.read_case(write(tmp_path, GOOD_CASE + "extra_at 700\nextra_at 700\n"))
    assert extra.extras == [700, 700]
    arguments = logic.model_arguments(extra, tmp_path / "run.csv")
    assert [arguments[k + 1] for k, word in enumerate(arguments) if word == "--extra-at"] == ["700", "700"]
    assert found.writes == [(0, 0x41), (9, 0x302)]


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("cycles       2500", "cycles       25OO"),
    lambda text: text.replace("expect       locked", "expect       fine"),
    lambda text: text.replace("seed         7\n", ""),
    lambda text: text + "colour blue\n",
    lambda text: text + "cycles 3000\n",
    lambda text: text.replace("mode         cold", "mode         warm"),
    lambda text: text + "target mid 16\n",
    lambda text: text + "no_lock yes\n",
    lambda text: text + "listed_miss yes\n",
    lambda text: text + "listed_miss\nlisted_miss\n",
    lambda text: "",
])
def test_garbled_case_fails(tmp_path, edit):
    with pytest.raises(logic.CaseError):
        logic.read_case(write(tmp_path, edit(GOOD_CASE)))


def test_missing_case_file_fails(tmp_path):
    with pytest.raises(logic.CaseError):
        logic.read_case(tmp_path / "absent.case")


# ---------------------------------------------------------------- targets
TABLE = {band: (3.5e9 - 20e6 * band, 3.5e9 - 20e6 * band - 40e6) for band in range(32)}


def test_target_between_mid_scales():
    # band 16 mid-scale is 3.16 GHz and band 15 is 3.18 GHz, so 0.4 of the way is 3.168 GHz
    offset = logic.table_offset(case(target=("mid", 16, 0.4)), TABLE)
    assert offset == pytest.approx(3.2e9 - 3.168e9)


def test_targets_beyond_the_ends():
    assert logic.table_offset(case(target=("top", 10e6)), TABLE) == pytest.approx(3.2e9 - 3.51e9)
    assert logic.table_offset(case(target=("bottom", 40e6)), TABLE) == pytest.approx(3.2e9 - (2.84e9 - 40e6))
    assert logic.table_offset(case(target=("code", 15, 66)), TABLE) == pytest.approx(3.2e9 - (3.2e9 - 41.25e6))


def test_warm_offset_moves_the_code():
    # fine gain -0.625 MHz a unit, so 0.5 MHz above 3.2 GHz is 0.8 units below the code for it
    offset = logic.table_offset(case(target=("mid", 16, 0.25)), TABLE)
    above = case(mode="warm", band="best", integral="solve", warm_offset_hz=0.5e6)
    below = case(mode="warm", band="best", integral="best", warm_offset_hz=-0.5e6)
    assert logic.warm_codes(above, TABLE, offset) == (16, pytest.approx(24 - 0.8))
    assert logic.warm_codes(below, TABLE, offset) == (16, pytest.approx(24 + 0.8))
    with pytest.raises(logic.CaseError):
        logic.warm_codes(case(mode="warm", band="best", integral="20", warm_offset_hz=0.5e6), TABLE, offset)


def test_search_step_reaches_the_model(tmp_path):
    found = logic.read_case(write(tmp_path, GOOD_CASE + "search_step_hz 27e6\n"))
    assert found.search_step_hz == 27e6
    arguments = logic.model_arguments(found, tmp_path / "run.csv")
    assert arguments[arguments.index("--search-step-hz") + 1] == repr(27e6)
    assert "--search-step-hz" not in logic.model_arguments(logic.read_case(write(tmp_path, GOOD_CASE)),
                                                           tmp_path / "run.csv")
    with pytest.raises(logic.CaseError):
        logic.read_case(write(tmp_path, GOOD_CASE + "search_step_hz fast\n"))


def test_warm_offset_needs_a_warm_start(tmp_path):
    with pytest.raises(logic.CaseError):
        logic.read_case(write(tmp_path, GOOD_CASE + "warm_offset_hz 0.5e6\n"))
    warm = GOOD_CASE.replace("mode         cold", "mode warm\nband best\nintegral solve\nfirst_error 0")
    found = logic.read_case(write(tmp_path, warm + "warm_offset_hz -0.5e6\nrise_by 240\n"))
    assert (found.warm_offset_hz, found.rise_by) == (-0.5e6, 240)


def test_best_band_and_its_code():
    offset = logic.table_offset(case(target=("mid", 16, 0.25)), TABLE)
    assert logic.best_band(TABLE, offset) == 16
    assert logic.code_for(TABLE, 16, offset) == pytest.approx(32 - 0.25 * 32)


# ---------------------------------------------------------------- verdicts
def test_locked_case_passes():
    assert logic.verdict(case(lock_by=200), rows()) == []


@pytest.mark.parametrize("expect, table", [
    ("locked", rows(locked=0, lol=1)),
    ("locked", rows(error=6e-12)),
    ("lost", rows()),
    ("cal_fail", rows()),
    ("locked", rows(locked=0, cal_fail=1)),
])
def test_other_end_state_fails(expect, table):
    assert logic.verdict(case(expect=expect), table)


def test_lost_and_cal_fail_pass_when_seen():
    assert logic.verdict(case(expect="lost"), rows(locked=0, lol=1)) == []
    assert logic.verdict(case(expect="cal_fail"), rows(locked=0, cal_fail=1)) == []


def test_late_lock_fails():
    assert logic.verdict(case(lock_by=99), rows(lock_at=100))
    assert logic.verdict(case(lock_by=100), rows(lock_at=100)) == []


def test_lock_rise_counts_from_the_first_edge():
    table = rows(lock_at=300)
    for row in table[:40]:
        row["error_s"] = None
    assert logic.verdict(case(rise_by=260), table) == []
    assert logic.verdict(case(rise_by=259), table)
    assert logic.verdict(case(rise_by=300), rows(locked=0, lol=1))


def test_rise_after_edge_known_answer():
    table = rows(lock_at=300)
    for row in table[:40]:
        row["error_s"] = None
    assert logic.rise_after_edge(table) == 260
    assert logic.rise_after_edge(rows(locked=0)) is None
    silent = rows()
    for row in silent:
        row["error_s"] = None
    assert logic.rise_after_edge(silent) is None


def test_position_cases_span_one_unit_below_the_code():
    cases = logic.position_cases("typ", TABLE)
    band = logic.best_band(TABLE, 0.0)
    top = logic.code_for(TABLE, band, 0.0)
    codes = sorted({item.target[2] for item in cases})
    assert len(cases) == logic.POSITIONS * len(logic.POSITION_ERRORS) * len(logic.POSITION_OFFSETS)
    assert codes[-1] == pytest.approx(top)
    assert codes[0] == pytest.approx(top - (logic.POSITIONS - 1) / logic.POSITIONS)
    assert {item.target[1] for item in cases} == {band}


def test_positions_without_a_model_fail(tmp_path):
    with pytest.raises(logic.CaseError):
        logic.positions(tmp_path, tmp_path / "no_model")


# ---------------------------------------------------------------- warm starts over the release's first error
def test_release_cases_span_one_strobe_period_each_way():
    cases = logic.release_cases("typ", TABLE)
    errors = sorted({item.first_error for item in cases})
    band = logic.best_band(TABLE, 0.0)
    assert len(cases) == logic.RELEASE_POSITIONS * len(logic.RELEASE_OFFSETS) * len(errors)
    assert errors[0] == pytest.approx(-625e-12) and errors[-1] == pytest.approx(625e-12)
    assert len(errors) == 101 and 0.0 in errors
    assert max(b - a for a, b in zip(errors, errors[1:])) == pytest.approx(12.5e-12)
    assert {item.target[1] for item in cases} == {band}
    assert max(item.target[2] for item in cases) == pytest.approx(logic.code_for(TABLE, band, 0.0))
    assert all(item.keep_lock and item.expect == "locked" for item in cases)


def test_releases_without_a_model_fail(tmp_path):
    with pytest.raises(logic.CaseError):
        logic.releases(tmp_path, tmp_path / "no_model")


def test_warm_release_cases_are_the_output_of_their_generator(tmp_path):
    generator = logic.ROOT / "tools" / "warm_release_cases.py"
    subprocess.run([sys.executable, str(generator), str(tmp_path)], check=True)
    written = {path.name: path.read_text() for path in tmp_path.glob("*.case")}
    committed = {path.name: path.read_text() for path in logic.CASES.glob("warm_release_*.case")}
    assert len(written) == 123
    assert written == committed


def test_warm_release_case_names_follow_the_sign_of_the_error():
    late = logic.read_case(logic.CASES / "warm_release_typ_late_312p50.case")
    early = logic.read_case(logic.CASES / "warm_release_slow_early_625p00.case")
    on = logic.read_case(logic.CASES / "warm_release_fast_on_000p00.case")
    assert late.first_error == pytest.approx(312.5e-12) and late.table == "typ"
    assert early.first_error == pytest.approx(-625e-12) and early.table == "slow"
    assert on.first_error == 0.0 and on.keep_lock


def test_lock_rise_without_a_feedback_edge_fails():
    table = rows()
    for row in table:
        row["error_s"] = None
    assert any("feedback edge" in reason for reason in logic.verdict(case(rise_by=300), table))


def test_first_lol_rise_is_held_to_its_cycle():
    table = rows()
    for row in table[200:210]:
        row["lol"] = 1
        row["locked"] = 0
    assert logic.verdict(case(lol_rises=1, lol_by=200), table) == []
    assert logic.verdict(case(lol_rises=1, lol_by=199), table)
    assert logic.verdict(case(lol_by=400), rows())


def test_relock_is_held_to_its_cycle_count():
    table = rows()
    for row in table[200:260]:
        row["lol"] = 1
        row["locked"] = 0
    assert logic.verdict(case(relock_by=60), table) == []
    assert logic.verdict(case(relock_by=59), table)
    assert logic.verdict(case(relock_by=60), rows())
    never = rows()
    for row in never[200:]:
        row["lol"], row["locked"] = 1, 0
    assert logic.verdict(case(expect="lost", relock_by=1000), never)


def test_dropped_lock_fails():
    table = rows()
    table[300]["locked"] = 0
    assert logic.verdict(case(keep_lock=True), table)
    assert logic.verdict(case(keep_lock=True), rows()) == []


def test_any_lock_fails_a_no_lock_case():
    lost = rows(locked=0, lol=1)
    assert logic.verdict(case(expect="lost", no_lock=True), lost) == []
    lost[200]["locked"] = 1
    assert logic.verdict(case(expect="lost", no_lock=True), lost)


def test_lol_rises_are_counted():
    table = rows()
    for row in table[200:210]:
        row["lol"] = 1
        row["locked"] = 0
    assert logic.verdict(case(lol_rises=1), table) == []
    assert logic.verdict(case(lol_rises=2), table)


def test_rail_wrap_fails():
    table = rows(fine=64, integral=64.0, locked=0, lol=1)
    assert logic.verdict(case(expect="lost", fine_rail=64), table) == []
    table[300]["fine"] = 2
    assert logic.verdict(case(expect="lost", fine_rail=64), table)


def test_rail_never_reached_fails():
    table = rows(fine=60, integral=60.0, locked=0, lol=1)
    assert logic.verdict(case(expect="lost", fine_rail=64), table)


def test_rail_before_the_first_edge_is_not_counted():
    table = rows(fine=6, integral=6.0, locked=0, lol=1)
    for row in table[:50]:
        row["integral"], row["error_s"] = 0.0, None
    assert logic.verdict(case(expect="lost", fine_rail=0), table)


def test_integral_above_the_top_fails():
    assert logic.verdict(case(), rows(integral=64.0)) == []
    table = rows(integral=64.0)
    table[200]["integral"] = 64.002
    assert any("above 64" in reason for reason in logic.verdict(case(), table))


def test_short_run_fails():
    assert logic.verdict(case(cycles=500), rows(count=400))


# ---------------------------------------------------------------- error tone
def tones(*parts, count=2048, offset=0.0):
    """Sum of cosines, each (amplitude, bin), over whole bins of the tone rows."""
    return [offset + sum(amplitude * math.cos(2 * math.pi * spot * n / count) for amplitude, spot in parts)
            for n in range(count)]


def test_tone_share_known_answer():
    # 2 and 1 ps tones hold 4/5 and 1/5 of the power, so the larger reads -0.969 dB
    assert logic.error_tone_db(tones((2e-12, 171), (1e-12, 400))) == pytest.approx(-0.969, abs=0.005)
    assert logic.error_tone_db(tones((1e-12, 171), (1e-12, 400))) == pytest.approx(-3.010, abs=0.005)
    assert logic.error_tone_db(tones((1e-12, 1024))) == pytest.approx(0.0, abs=1e-9)
    # a cosine on the last bin alternates, so it holds twice the power of one of equal amplitude
    assert logic.error_tone_db(tones((1e-12, 1024), (1e-12, 171))) == pytest.approx(-1.761, abs=0.005)


def test_tone_share_picks_the_larger_in_either_order():
    assert logic.error_tone_db(tones((3e-12, 100), (1e-12, 300))) == pytest.approx(-0.458, abs=0.005)
    assert logic.error_tone_db(tones((1e-12, 100), (3e-12, 300))) == pytest.approx(-0.458, abs=0.005)


def test_tone_share_ignores_the_mean():
    assert logic.error_tone_db(tones((2e-12, 171), (1e-12, 400), offset=4e-12)) == pytest.approx(-0.969, abs=0.005)


@pytest.mark.parametrize("errors", [
    [],
    [1e-12],
    [1e-12] * 2048,
    tones((1e-12, 171))[:-1] + [None],
])
def test_tone_without_a_varying_error_fails(errors):
    with pytest.raises(logic.CaseError):
        logic.error_tone_db(errors)


def test_tone_limit_is_judged():
    table = rows(count=2100)
    for row, error in zip(table[-2048:], tones((2e-12, 171), (1e-12, 400))):
        row["error_s"] = error
    assert logic.verdict(case(cycles=2100, tone_db=-0.9), table) == []
    assert logic.verdict(case(cycles=2100, tone_db=-1.0), table)
    table[-1]["error_s"] = None
    assert logic.verdict(case(cycles=2100, tone_db=0.0), table)
    assert logic.verdict(case(cycles=400, tone_db=0.0), rows())


def test_tone_case_is_read(tmp_path):
    text = GOOD_CASE.replace("cycles       2500", "cycles       3000")
    assert logic.read_case(write(tmp_path, text + "tone_db -5\n")).tone_db == -5.0
    for bad in ("tone_db\n", "tone_db low\n", "tone_db -5 -6\n"):
        with pytest.raises(logic.CaseError):
            logic.read_case(write(tmp_path, text + bad))
    with pytest.raises(logic.CaseError):
        logic.read_case(write(tmp_path, GOOD_CASE.replace("2500", "2000") + "tone_db -5\n"))


# ---------------------------------------------------------------- cycle table
HEADER = ",".join(logic.COLUMNS)


def test_cycle_table_is_read(tmp_path):
    path = write(tmp_path, HEADER + "\n0,0,,,16,32,32.0,0,0,0,0,0\n1,1e-8,2e-12,1e-12,15,40,40.5,2,1,0,0,6\n",
                 "run.csv")
    table = logic.read_rows(path)
    assert table[0]["error_s"] is None
    assert table[1]["error_s"] == 2e-12 and table[1]["locked"] == 1


@pytest.mark.parametrize("text", [
    "",
    "cycle,time_s\n0,0\n",
    HEADER + "\n0,0,,,16,32,32.0,0,0,0,0\n",
    HEADER + "\n0,0,x,,16,32,32.0,0,0,0,0,0\n",
    HEADER + "\n",
])
def test_garbled_cycle_table_fails(tmp_path, text):
    with pytest.raises(logic.CaseError):
        logic.read_rows(write(tmp_path, text, "run.csv"))


# ---------------------------------------------------------------- whole bench on the model
CAL_FAIL_CASE = """# beyond band 0
table        typ
mode         cold
cycles       3000
seed         410
target       top 40e6
expect       {expect}
"""


def test_bench_flags_calibration_failure(tmp_path, capsys):
    cases = tmp_path / "cases"
    cases.mkdir()
    write(cases, CAL_FAIL_CASE.format(expect="cal_fail"), "beyond.case")
    assert logic.bench(tmp_path, cases) == (0, 1)
    assert "pass beyond" in capsys.readouterr().out


def test_bench_counts_a_wrong_expectation(tmp_path, capsys):
    cases = tmp_path / "cases"
    cases.mkdir()
    write(cases, CAL_FAIL_CASE.format(expect="cal_fail"), "beyond.case")
    write(cases, CAL_FAIL_CASE.format(expect="locked"), "beyond_locked.case")
    write(cases, "table typ\n", "garbled.case")
    failures, flagged = logic.bench(tmp_path, cases)
    output = capsys.readouterr().out
    assert failures == 2
    assert flagged == 0
    assert "FAIL beyond_locked" in output and "FAIL garbled" in output


def test_failing_listed_miss_is_counted_apart(tmp_path, capsys):
    cases = tmp_path / "cases"
    cases.mkdir()
    write(cases, CAL_FAIL_CASE.format(expect="locked") + "listed_miss\n", "beyond_locked.case")
    failures, flagged = logic.bench(tmp_path, cases)
    output = capsys.readouterr().out
    assert failures == 0
    assert "listed_misses = 1" in output
    assert "MISS beyond_locked: listed miss, ends with locked 0" in output


def test_passing_listed_miss_is_reported_as_passing(tmp_path, capsys):
    cases = tmp_path / "cases"
    cases.mkdir()
    write(cases, CAL_FAIL_CASE.format(expect="cal_fail") + "listed_miss\n", "beyond.case")
    assert logic.bench(tmp_path, cases) == (0, 1)
    output = capsys.readouterr().out
    assert "pass beyond: cal_fail (listed miss that now passes)" in output
    assert "listed_misses = 0" in output


def test_bench_without_cases_fails(tmp_path):
    with pytest.raises(logic.CaseError):
        logic.bench(tmp_path, tmp_path)


# ---------------------------------------------------------------- branch check
def test_branch_check_finds_the_case_that_needs_the_branch(tmp_path):
    # Without the slip test only slip_double_steady loses lock late, and slip_single_typ is
    # still caught at once by the walk test
    cases = tmp_path / "cases"
    cases.mkdir()
    for name in ("slip_double_steady", "slip_single_typ"):
        (cases / f"{name}.case").write_text((logic.CASES / f"{name}.case").read_text())
    failed, loop_failed = logic.branch_check(logic.BRANCHES / "lock_no_slip.patch", tmp_path / "copies", cases,
                                             loop=False)
    assert (failed, loop_failed) == (["slip_double_steady"], [])


def test_branch_check_skips_listed_misses(tmp_path):
    cases = tmp_path / "cases"
    cases.mkdir()
    write(cases, CAL_FAIL_CASE.format(expect="locked") + "listed_miss\n", "beyond_locked.case")
    write(cases, CAL_FAIL_CASE.format(expect="cal_fail"), "beyond.case")
    assert logic.failing_cases(tmp_path, "/bin/false", cases) == ["beyond"]


def test_branch_patch_that_does_not_apply_fails(tmp_path):
    patch = tmp_path / "garbled.patch"
    patch.write_text("This is a deliberate test bug.\n\n--- a/rtl/lesca_lock.sv\n+++ b/rtl/lesca_lock.sv\n"
                     "@@ -1,1 +1,1 @@\n-no such line\n+still none\n")
    with pytest.raises(logic.CaseError):
        logic.branch_check(patch, tmp_path / "copies")


def test_branches_without_patches_fail(tmp_path):
    with pytest.raises(logic.CaseError):
        logic.branches(tmp_path, [])


def test_every_branch_patch_applies_to_the_rtl():
    patches = sorted(logic.BRANCHES.glob("*.patch"))
    assert patches
    for patch in patches:
        applied = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "--forward", "-i", str(patch)],
                                 cwd=logic.ROOT, capture_output=True, text=True)
        assert applied.returncode == 0, f"{patch.name}: {applied.stdout}"


def test_every_branch_patch_says_it_is_a_test_bug():
    patches = sorted(logic.BRANCHES.glob("*.patch"))
    assert patches
    for patch in patches:
        assert patch.read_text().startswith("This is a deliberate test bug"), patch.name
