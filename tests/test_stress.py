# ============================================================================
# test_stress.py  tank device list and peak gate stress
# ============================================================================
from pathlib import Path

import numpy as np
import pytest

from benches import stress, waveform

CASES = Path(__file__).resolve().parent / "cases"
ROOT  = Path(__file__).resolve().parent.parent
PORTS = ["outp", "outn", "tail", "g", "vdd", "vss"]


# ---------------------------------------------------------------- netlist
def test_tank_devices_follow_the_hierarchy():
    library = stress.subcircuits((CASES / "stress_tank.spice").read_text())
    devices = stress.tank_devices(stress.flatten(library, "tank", PORTS, "xt."))
    assert devices == [
        ("xt.xm1", "outp", "outn", "tail"),
        ("xt.xm2", "outn", "outp", "tail"),
        ("xt.xu0.xsw", "xt.xu0.a", "g", "xt.xu0.b"),
    ]


def test_wrong_port_count_fails():
    library = stress.subcircuits((CASES / "stress_tank.spice").read_text())
    with pytest.raises(stress.StressError, match="ports"):
        stress.flatten(library, "tank", PORTS[:-1], "xt.")


def test_dco_holds_pair_switches_and_varactors():
    groups = [stress.group(path, pins) for path, *pins in stress.dco_devices()]
    assert groups.count("pair") == 2
    assert groups.count("switch") == 33
    assert groups.count("varactor") == 128


def test_flat_core_switch_found_by_its_nets(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join([(CASES / "stress_flat_core.spice").read_text()] +
                                 [(ROOT / "spice" / f"{name}.spice").read_text()
                                  for name in ("lesca_varactor", "lesca_dco_tail")]))
    devices = stress.dco_devices(netlist)
    groups = {path: stress.group(path, pins) for path, *pins in devices}
    assert groups["xdco.xcore.x0"] == "switch"
    assert groups["xdco.xcore.xm1"] == groups["xdco.xcore.xm2"] == "pair"
    assert "xdco.xcore.x9" not in groups
    switch = next(device for device in devices if device[0] == "xdco.xcore.x0")
    assert switch[1:] == ("xdco.xcore.net_1_79_n1_5", "xdco.xcore.g4", "xdco.xcore.net_2_26_n1_5")


def test_a_device_on_the_tank_is_not_a_switch():
    assert stress.group("xdco.xcore.x7", ("outp", "xdco.xcore.g1", "xdco.xcore.a")) == "other"


# ---------------------------------------------------------------- peaks
def vectors(**nets):
    time = np.linspace(0, 1e-9, 201)
    return {"time": time, **{name: np.interp(time, [0, 0.5e-9, 1e-9], points) for name, points in nets.items()}}


DEVICES = [("xa", "da", "ga", "sa"), ("xb", "db", "gb", "sb")]


@pytest.mark.parametrize("devices", [DEVICES, DEVICES[::-1]])
def test_largest_of_two_devices_in_either_order(devices):
    waves = vectors(da=[1.2, 1.2, 1.2], ga=[1.2, 1.8, 1.2], sa=[0.3, 0.3, 0.3],
                    db=[1.2, 1.2, 1.2], gb=[1.2, 1.6, 1.2], sb=[0.3, 0.3, 0.3])
    value, path, kind = stress.peak_stress(waves, devices)
    assert (path, kind) == ("xa", "vgs")
    assert value == pytest.approx(1.5)


def test_drain_side_can_set_the_peak():
    waves = vectors(da=[1.2, -0.5, 1.2], ga=[1.2, 1.2, 1.2], sa=[0.6, 0.6, 0.6])
    value, path, kind = stress.peak_stress(waves, DEVICES[:1])
    assert (path, kind) == ("xa", "vgd")
    assert value == pytest.approx(1.7)


def test_negative_gate_voltage_counts_by_magnitude():
    waves = vectors(da=[1.7, 1.7, 1.7], ga=[0.0, 0.0, 0.0], sa=[1.2, 1.2, 1.2])
    assert stress.peak_stress(waves, DEVICES[:1])[0] == pytest.approx(1.7)


def test_window_excludes_the_start():
    waves = vectors(da=[1.2, 1.2, 1.2], ga=[2.4, 1.2, 1.2], sa=[0.0, 0.0, 0.0])
    assert stress.peak_stress(waves, DEVICES[:1], 0.5e-9, 1e-9)[0] == pytest.approx(1.2)


def test_missing_terminal_fails():
    waves = vectors(da=[1.2, 1.2, 1.2], ga=[1.2, 1.8, 1.2])
    with pytest.raises(stress.StressError, match="sa"):
        stress.peak_stress(waves, DEVICES[:1])


def test_garbled_and_missing_files_fail(tmp_path):
    with pytest.raises(stress.StressError, match="not finite"):
        waveform.read_named(CASES / "stress_garbled.txt", None, stress.StressError, rising=True)
    with pytest.raises(stress.StressError, match="cannot read"):
        waveform.read_named(tmp_path / "absent.txt", None, stress.StressError, rising=True)


def test_vectors_are_named_from_the_header(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(outp) v(xdco.xf0.ctl)\n0 1.2 0.3\n1e-12 1.3 0.3\n2e-12 1.4 0.3\n")
    found = waveform.read_named(path, None, stress.StressError, rising=True)
    assert sorted(found) == ["outp", "time", "xdco.xf0.ctl"]
    assert found["outp"][2] == pytest.approx(1.4)
