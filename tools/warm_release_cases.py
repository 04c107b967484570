# ============================================================================
# warm_release_cases.py  logic bench cases over the release's first error
# ============================================================================
"""Writes the warm-release cases of tests/cases/logic.

A warm start releases the divider on a falling edge of clk_ref, so its first feedback edge
lands anywhere within one STB0 period (625 ps) of the reference edge. Each case is a warm
start at the calibrated band and integral of the typ, slow or fast table, with one first
error of that range, in steps of STEP_PS.

    warm_release_cases.py [FOLDER]
"""

import sys
from pathlib import Path

FOLDER    = Path(__file__).resolve().parent.parent / "tests" / "cases" / "logic"
TABLES    = ("typ", "slow", "fast")
PERIOD_PS = 625.0
STEP_PS   = 31.25
CYCLES    = 3000
SEED      = 347

TEXT = """\
# Warm start at the calibrated codes of the {table} table with the first feedback edge {said},
# one of the first errors that the divider release can leave within one STB0 period.
# Written by tools/warm_release_cases.py.
table        {table}
mode         warm
cycles       {cycles}
seed         {seed}
band         best
integral     solve
first_error  {error:.2f}e-12
expect       locked
keep_lock
"""


def name(table, error_ps):
    side = "early" if error_ps < 0 else "late" if error_ps > 0 else "on"
    return f"warm_release_{table}_{side}_{abs(error_ps):06.2f}".replace(".", "p")


def said(error_ps):
    if error_ps == 0:
        return "on the reference edge"
    return f"{abs(error_ps):.2f} ps {'early' if error_ps < 0 else 'late'}"


def cases():
    steps = round(PERIOD_PS / STEP_PS)
    for table in TABLES:
        for index in range(-steps, steps + 1):
            error_ps = index * STEP_PS
            yield name(table, error_ps), TEXT.format(table=table, said=said(error_ps), cycles=CYCLES, seed=SEED,
                                                     error=error_ps)


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else FOLDER
    for stem, text in cases():
        (folder / f"{stem}.case").write_text(text)


if __name__ == "__main__":
    main()
