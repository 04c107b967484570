# ============================================================================
# test_waveform.py  wrdata reader and waveform check
# ============================================================================
import math

import numpy as np
import pytest

from benches import dcomeasure, loopmeasure, quadmeasure, waveform
from benches.spicebench import BenchError

PLAIN = """\
 0.000000e+00  1.000000e-01  0.000000e+00 -2.500000e-03
 1.000000e-12  2.000000e-01  1.000000e-12 -1.250000e-03
 2.000000e-12  3.000000e-01  2.000000e-12  6.250000e-04
"""

NAMED = """\
 time              v(stb0)           fb
  0.00000000e+00   1.20000000e+00   0.00000000e+00
  5.00000000e-12   6.00000000e-01   3.00000000e-01
  1.00000000e-11   0.00000000e+00   9.00000000e-01
"""


class ReadError(Exception):
    pass


def record(folder, text, name="record.txt"):
    path = folder / name
    path.write_text(text)
    return path


# ---------------------------------------------------------------- plain records
def test_plain_record_reads_back_exactly(tmp_path):
    time, first, second = waveform.read_pairs(record(tmp_path, PLAIN), 2, ReadError, rising=True)
    assert time.tolist() == [0.0, 1e-12, 2e-12]
    assert first.tolist() == [0.1, 0.2, 0.3]
    assert second.tolist() == [-2.5e-3, -1.25e-3, 6.25e-4]


def test_missing_record_fails(tmp_path):
    with pytest.raises(ReadError, match="cannot read"):
        waveform.read_pairs(tmp_path / "absent.txt", 2, ReadError)


def test_garbled_record_fails(tmp_path):
    path = record(tmp_path, PLAIN.replace("2.000000e-01", "2.00x000e-01"))
    with pytest.raises(ReadError, match="not a numeric table"):
        waveform.read_pairs(path, 2, ReadError)


def test_ragged_record_fails(tmp_path):
    path = record(tmp_path, PLAIN.replace(" -1.250000e-03", ""))
    with pytest.raises(ReadError, match="not a numeric table"):
        waveform.read_pairs(path, 2, ReadError)


@pytest.mark.parametrize("count", [1, 3])
def test_wrong_column_count_fails(tmp_path, count):
    with pytest.raises(ReadError, match="columns"):
        waveform.read_pairs(record(tmp_path, PLAIN), count, ReadError)


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_value_that_is_not_finite_fails(tmp_path, value):
    path = record(tmp_path, PLAIN.replace("6.250000e-04", value))
    with pytest.raises(ReadError, match="not finite"):
        waveform.read_pairs(path, 2, ReadError)


def test_record_of_two_rows_fails(tmp_path):
    path = record(tmp_path, "".join(PLAIN.splitlines(keepends=True)[:2]))
    with pytest.raises(ReadError, match="rows"):
        waveform.read_pairs(path, 2, ReadError)


def test_empty_record_fails(tmp_path):
    with pytest.raises(ReadError):
        waveform.read_pairs(record(tmp_path, ""), 2, ReadError)


@pytest.mark.parametrize("times", [("0", "2e-12", "1e-12"), ("0", "1e-12", "1e-12")])
def test_time_that_does_not_rise_fails(tmp_path, times):
    lines = [f"{moment} 0.1 {moment} 0.2\n" for moment in times]
    with pytest.raises(ReadError, match="does not rise"):
        waveform.read_pairs(record(tmp_path, "".join(lines)), 2, ReadError, rising=True)


# ---------------------------------------------------------------- named records
def test_named_record_reads_back_exactly(tmp_path):
    waves = waveform.read_named(record(tmp_path, NAMED), ["STB0", "fb"], ReadError)
    assert list(waves) == ["time", "STB0", "fb"]
    assert waves["time"].tolist() == [0.0, 5e-12, 1e-11]
    assert waves["STB0"].tolist() == [1.2, 0.6, 0.0]
    assert waves["fb"].tolist() == [0.0, 0.3, 0.9]


def test_named_record_gives_every_vector_without_names(tmp_path):
    waves = waveform.read_named(record(tmp_path, NAMED), None, ReadError, rising=True)
    assert sorted(waves) == ["fb", "stb0", "time"]
    assert waves["stb0"].tolist() == [1.2, 0.6, 0.0]


@pytest.mark.parametrize("times", [("0", "1e-11", "5e-12"), ("0", "5e-12", "5e-12")])
def test_named_record_whose_time_does_not_rise_fails(tmp_path, times):
    text = "time v(stb0) fb\n" + "".join(f"{moment} 1.2 0.3\n" for moment in times)
    with pytest.raises(ReadError, match="does not rise"):
        waveform.read_named(record(tmp_path, text), None, ReadError, rising=True)
    assert waveform.read_named(record(tmp_path, text), None, ReadError)["time"].size == 3


def test_named_record_faults_fail(tmp_path):
    with pytest.raises(ReadError, match="cannot read"):
        waveform.read_named(tmp_path / "absent.txt", ["fb"], ReadError)
    with pytest.raises(ReadError, match="not a numeric table"):
        waveform.read_named(record(tmp_path, NAMED.replace("3.00000000e-01", "oops")), ["fb"], ReadError)
    with pytest.raises(ReadError, match="not finite"):
        waveform.read_named(record(tmp_path, NAMED.replace("3.00000000e-01", "nan")), ["fb"], ReadError)
    with pytest.raises(ReadError, match="columns under 2 names"):
        waveform.read_named(record(tmp_path, NAMED.replace("v(stb0)", "")), ["fb"], ReadError)
    with pytest.raises(ReadError, match="lacks stb90"):
        waveform.read_named(record(tmp_path, NAMED), ["stb0", "stb90"], ReadError)
    with pytest.raises(ReadError, match="rows"):
        waveform.read_named(record(tmp_path, "".join(NAMED.splitlines(keepends=True)[:3])), ["fb"], ReadError)


# ---------------------------------------------------------------- error classes
@pytest.mark.parametrize("error", [dcomeasure.MeasureError, quadmeasure.MeasureError, loopmeasure.MeasureError,
                                   BenchError])
def test_reader_raises_the_class_it_is_given(tmp_path, error):
    with pytest.raises(error):
        waveform.read_pairs(tmp_path / "absent.txt", 1, error)
    with pytest.raises(error):
        waveform.read_named(record(tmp_path, NAMED), ["stb90"], error)
    with pytest.raises(error):
        waveform.checked([0.0, 1.0], [0.0, 1.0], error)


# ---------------------------------------------------------------- waveform check
def test_check_returns_float_arrays():
    time, value = waveform.checked([0, 1, 2], [3, 4, 5], ReadError)
    assert time.dtype == float and value.dtype == float
    assert time.tolist() == [0.0, 1.0, 2.0] and value.tolist() == [3.0, 4.0, 5.0]


def test_check_refuses_bad_waveforms():
    time = np.linspace(0.0, 1e-9, 11)
    value = np.sin(2 * math.pi * time / 1e-9)
    with pytest.raises(ReadError, match="three points"):
        waveform.checked(time[:2], value[:2], ReadError)
    with pytest.raises(ReadError, match="three points"):
        waveform.checked(time, value[:-1], ReadError)
    broken = value.copy()
    broken[4] = math.inf
    with pytest.raises(ReadError, match="not finite"):
        waveform.checked(time, broken, ReadError)
    with pytest.raises(ReadError, match="does not increase"):
        waveform.checked(time[::-1], value, ReadError)
    with pytest.raises(ReadError, match="does not increase"):
        waveform.checked(np.concatenate([time[:5], time[4:-1]]), value, ReadError)
