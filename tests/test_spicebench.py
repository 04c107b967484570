# ============================================================================
# test_spicebench.py  kit check and measure parsing of the benches
# ============================================================================
import pytest

from benches import spicebench


# ---------------------------------------------------------------- kit
def test_unknown_kit_is_refused(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(spicebench.BenchError, match="nokit"):
        spicebench.kit_root()


def test_missing_pdk_root_is_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spicebench.BenchError, match="PDK_ROOT"):
        spicebench.kit_root()


def test_bench_outside_signoff_is_refused(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spicebench.BenchError, match="SIGNOFF_HEADER"):
        spicebench.Conditions()


# ---------------------------------------------------------------- measures
LOG = """
tperiod             =  3.125000e-10 targ=  1.0e-09 trig=  6.875e-10
swing = 4.1e-01
.meas tran tlate when v(a)=0.6 rise=90 failed!
tlate               =  1.000000e-09
"""


def test_measures_read_values():
    found = spicebench.measures(LOG, ["tperiod", "swing"])
    assert found["tperiod"] == pytest.approx(3.125e-10)
    assert found["swing"] == pytest.approx(0.41)


def test_failed_measure_is_an_error():
    with pytest.raises(spicebench.BenchError, match="tlate"):
        spicebench.measures(LOG, ["tlate"])


def test_absent_measure_is_an_error():
    with pytest.raises(spicebench.BenchError, match="gain"):
        spicebench.measures(LOG, ["gain"])


def test_figure_refuses_nan(capsys):
    spicebench.figure("q_on", 81.25)
    assert capsys.readouterr().out == "q_on = 81.25\n"
    with pytest.raises(spicebench.BenchError):
        spicebench.figure("q_on", float("nan"))
