# ============================================================================
# test_halfstep.py  half-step line of the modulator
# ============================================================================
import math

import numpy as np
import pytest

from benches import modelmeasure, spur
from benches.spicebench import BenchError

F_REF = 100e6
UNIT  = 0.63e6


def test_one_unit_in_every_second_half_gives_the_square_wave_line():
    assert modelmeasure.half_step_line_dbc([UNIT], F_REF) == pytest.approx(-53.956, abs=0.01)


def test_the_line_agrees_with_the_spur_measure_of_the_square_wave():
    time = np.arange(1000) / 1000 / F_REF
    deviation = np.where(time >= 0.5 / F_REF, UNIT, 0.0)
    assert modelmeasure.half_step_line_dbc([UNIT], F_REF) == pytest.approx(
        spur.spur_dbc(time, deviation, F_REF), abs=0.01)


@pytest.mark.parametrize("units", [[-0.57e6, -0.63e6], [-0.63e6, -0.57e6], [0.63e6, 0.57e6]])
def test_the_larger_unit_of_either_sign_sets_the_line(units):
    assert modelmeasure.half_step_line_dbc(units, F_REF) == pytest.approx(-53.956, abs=0.01)


@pytest.mark.parametrize("levels", [(-60.0, -70.0), (-70.0, -60.0)])
def test_lines_add_in_amplitude_in_either_order(levels):
    assert modelmeasure.spur_sum_dbc(*levels) == pytest.approx(20 * math.log10(1e-3 + 10 ** -3.5), abs=1e-6)
    assert modelmeasure.spur_sum_dbc(*levels) == pytest.approx(-57.61, abs=0.01)


@pytest.mark.parametrize("units", [[], [0.0], [float("nan")], ["0.63e6"], [None]])
def test_a_missing_or_garbled_unit_fails(units):
    with pytest.raises(BenchError):
        modelmeasure.half_step_line_dbc(units, F_REF)


@pytest.mark.parametrize("levels", [(), (float("nan"),), ("-60",), (-60.0, None)])
def test_a_missing_or_garbled_level_fails(levels):
    with pytest.raises(BenchError):
        modelmeasure.spur_sum_dbc(*levels)
