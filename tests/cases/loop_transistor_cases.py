# ============================================================================
# loop_transistor_cases.py  synthetic transistor-run records
# ============================================================================
"""Writes the loop_transistor_*.csv records of tests/test_looptwo.py. The files are generated:
run /usr/bin/python3 tests/cases/loop_transistor_cases.py to write them again."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from benches import loopmeasure                                        # noqa: E402

HERE = Path(__file__).resolve().parent

# ---------------------------------------------------------------- loop
PERIOD      = 10e-9
F_DCO       = 3.2e9
FINE_GAIN   = -0.63e6
INTEGRAL    = 43.3
KP          = 1.0
KI          = KP / 32
FIRST_ERROR = 20e-12
CYCLES      = 10
START       = 150e-9
CK_DELAY    = 180e-12


def simulate(sign=1, gain=FINE_GAIN, offset_hz=0.0, divide=32, ratio=32):
    """Bang-bang loop of gear 1 with a first-order modulator. sign=-1 reverses the logic's correction,
    and divide sets the feedback divider while the logic still expects ratio."""
    integral, accumulator = INTEGRAL, 0.5
    reference = START + CK_DELAY
    references, feedbacks, counts, codes = [reference], [reference + FIRST_ERROR], [], []
    for _ in range(CYCLES):
        early = sign * (1 if feedbacks[-1] > references[-1] else -1)
        integral -= KI * early
        accumulator += integral - KP * early
        code = int(np.floor(accumulator))
        accumulator -= code
        frequency = F_DCO * divide / ratio + offset_hz + gain * (code - INTEGRAL)
        feedbacks.append(feedbacks[-1] + divide / frequency)
        references.append(references[-1] + PERIOD)
        counts.append(divide)
        codes.append(code)
    return references, feedbacks, counts, codes


CASES = {
    "good": simulate(),
    "diverging": simulate(sign=-1),
    "reversed_gain": simulate(gain=-FINE_GAIN),
    "two_bands": simulate(offset_hz=2 * 19.4e6),
    "divide30": simulate(divide=30),
}


if __name__ == "__main__":
    for name, (references, feedbacks, counts, codes) in CASES.items():
        loopmeasure.write_record(HERE / f"loop_transistor_{name}.csv", references, feedbacks, counts, codes)
