# ============================================================================
# test_bank.py  bank admittance, Q and capacitance
# ============================================================================
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from benches import bank, dcomeasure, spicebench

ROOT = Path(__file__).resolve().parent.parent
OMEGA = 2 * math.pi * 3.12e9


# ---------------------------------------------------------------- quality factor
def test_series_rc_q():
    resistance, capacitance = 2.0, 1e-12
    admittance = 1 / (resistance + 1 / (1j * OMEGA * capacitance))
    assert dcomeasure.quality_factor(admittance) == pytest.approx(1 / (OMEGA * resistance * capacitance))
    assert dcomeasure.quality_factor(admittance) == pytest.approx(25.51, rel=1e-3)


def test_parallel_rc_q_and_capacitance():
    conductance, capacitance = 1e-4, 1.8e-12
    admittance = conductance + 1j * OMEGA * capacitance
    assert dcomeasure.quality_factor(admittance) == pytest.approx(OMEGA * capacitance / conductance)
    assert dcomeasure.capacitance(admittance, 3.12e9) == pytest.approx(capacitance)


@pytest.mark.parametrize("admittance", [
    complex(-1e-4, 1e-2),
    complex(1e-4, -1e-2),
    complex(0, 1e-2),
    complex(float("nan"), 1e-2),
    "garbled",
    None,
])
def test_bad_admittance_fails(admittance):
    with pytest.raises(dcomeasure.MeasureError):
        dcomeasure.quality_factor(admittance)


def test_capacitance_needs_a_frequency():
    with pytest.raises(dcomeasure.MeasureError):
        dcomeasure.capacitance(1j, 0)


# ---------------------------------------------------------------- log parsing
LOG = """
real(y_core_on) = 5.000000e-05
imag(y_core_on) = 3.668900e-02
real(y_core_off) = 3.100000e-05
imag(y_core_off) = 2.448600e-02
real(y_unit_on) = 6.500000e-06
imag(y_unit_on) = 5.475000e-04
real(y_unit_off) = 1.200000e-06
imag(y_unit_off) = 1.541000e-04
"""


def test_admittances_are_read():
    found = bank.admittances(LOG)
    assert found["core_on"] == complex(5e-5, 3.6689e-2)
    assert found["unit_off"] == complex(1.2e-6, 1.541e-4)
    assert dcomeasure.quality_factor(found["core_on"]) == pytest.approx(733.78, rel=1e-4)


def test_missing_admittance_fails():
    clipped = "\n".join(line for line in LOG.split("\n") if "unit_off" not in line)
    with pytest.raises(spicebench.BenchError, match="unit_off"):
        bank.admittances(clipped)


def test_deck_turns_every_switch_on_and_off():
    text = bank.deck()
    assert "xcore outp outn tail code code code code code vdd 0 lesca_dco_core" in text
    assert text.count("alter vcd dc = $&supply") == 2 and text.count("alter vcd dc = 0") == 2
    assert "vtl  tail  0     {vdd}" in text


# ---------------------------------------------------------------- kit check
@pytest.mark.parametrize("change, message", [({"PDK": "nokit"}, "nokit"), ({"PDK_ROOT": None}, "PDK_ROOT")])
def test_bench_refuses_a_missing_kit(change, message, tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    for key, value in change.items():
        if value is None:
            environment.pop(key, None)
        else:
            environment[key] = value
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "bank.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert message in done.stderr
    assert " = " not in done.stdout


# ---------------------------------------------------------------- unit source
SCHEMATIC_UNIT = ".subckt lesca_bank_unit OUTP OUTN G GB VSS\nXSW A G B VSS sg13_lv_nmos w=36u l=0.13u\n.ends lesca_bank_unit\n"


def test_unit_from_the_block_netlist_when_it_has_one():
    assert bank.unit_subcircuit(SCHEMATIC_UNIT + ".subckt lesca_dco_core OUTP\n.ends\n", "") == ""


def test_unit_from_the_schematic_for_a_flat_extraction():
    flat = ".subckt lesca_dco_core OUTP OUTN\nX0 a g b VSS sg13_lv_nmos w=3u l=0.13u\n.ends lesca_dco_core\n"
    text = bank.unit_subcircuit(flat, "* title\n" + SCHEMATIC_UNIT + ".subckt lesca_dco_core OUTP\n.ends\n")
    assert text.startswith(".subckt lesca_bank_unit") and text.rstrip().endswith(".ends lesca_bank_unit")
    assert "lesca_dco_core" not in text


def test_unit_in_neither_fails():
    with pytest.raises(spicebench.BenchError):
        bank.unit_subcircuit(".subckt lesca_dco_core OUTP\n.ends\n", ".subckt other A\n.ends\n")
