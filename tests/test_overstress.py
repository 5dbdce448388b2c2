from pathlib import Path

import numpy as np
import pytest

from rawfiles import write_rawfile
from vasmod_measure.netlist import Device, NetlistError, devices, flatten
from vasmod_measure.overstress import StressError, boosted_plateau, boosted_scope, gate_stress, nodes_of
from vasmod_measure.rawfile import read_rawfile

CASES = Path(__file__).resolve().parent / "cases" / "stress"
VDD = 1.8


def test_devices_are_flattened_to_ngspice_names():
    found = {device.name: device for device in devices(CASES / "deck.sp")}
    assert set(found) == {"xload.xswitch", "xload.xpair.xp"}
    assert found["xload.xswitch"] == Device("xload.xswitch", "sky130_fd_pr__nfet_01v8", "mid", "vboost", "0", "0")
    assert found["xload.xpair.xp"] == Device("xload.xpair.xp", "sky130_fd_pr__pfet_01v8_lvt",
                                             "xload.inner", "xload.inner", "vdd", "vdd")


def test_missing_include_fails():
    with pytest.raises(NetlistError, match="not_here"):
        devices(CASES / "missing_include.sp")


def test_instance_short_of_ports_fails():
    with pytest.raises(NetlistError, match="ports of pair"):
        devices(CASES / "wrong_ports.sp")


def two_devices(tmp_path, boosted_gate, low_drain):
    """A boosted switch from vcm to a node, and an inverter device from vdd to ground."""
    time = np.linspace(0, 10e-9, 101)
    boost = np.where(time > 5e-9, boosted_gate, 0.0)
    names = ["time", "v(boost)", "v(node)", "v(vcm)", "v(vdd)", "v(out)"]
    columns = [time, boost, np.full_like(time, low_drain), np.full_like(time, 0.9), np.full_like(time, VDD),
               np.where(time > 5e-9, 0.0, VDD)]
    raw = read_rawfile(write_rawfile(tmp_path / "stress.raw", names, columns))
    switch = Device("xswitch", "sky130_fd_pr__nfet_01v8", "node", "boost", "vcm", "0")
    inverter = Device("xinverter", "sky130_fd_pr__nfet_01v8", "out", "vdd", "0", "0")
    return raw, switch, inverter


def test_gate_stress_finds_the_boosted_switch(tmp_path):
    raw, switch, inverter = two_devices(tmp_path, boosted_gate=2.8, low_drain=0.5)
    for order in ([switch, inverter], [inverter, switch]):
        worst, where = gate_stress(raw, order)
        assert worst == pytest.approx(2.3)
        assert where == "xswitch"


def test_gate_stress_finds_the_inverter_when_the_boost_is_low(tmp_path):
    raw, switch, inverter = two_devices(tmp_path, boosted_gate=2.2, low_drain=0.9)
    for order in ([switch, inverter], [inverter, switch]):
        worst, where = gate_stress(raw, order)
        assert worst == pytest.approx(VDD)
        assert where == "xinverter"


def test_gate_stress_needs_every_node(tmp_path):
    raw, switch, _ = two_devices(tmp_path, boosted_gate=2.8, low_drain=0.5)
    lost = Device("xlost", "sky130_fd_pr__nfet_01v8", "nowhere", "boost", "vcm", "0")
    with pytest.raises(StressError, match="nowhere"):
        gate_stress(raw, [switch, lost])
    with pytest.raises(StressError):
        gate_stress(raw, [])


def test_nodes_of_leaves_out_ground():
    _, switch, inverter = None, Device("a", "m", "node", "boost", "0", "0"), Device("b", "m", "out", "vdd", "gnd", "0")
    assert nodes_of([switch, inverter]) == ["boost", "node", "out", "vdd"]


def phases(levels, swap=False):
    """Plain phase high from 5 to 20 ns of each 50 ns clock; the boosted one follows at the given plateau levels."""
    time = np.arange(0, 50e-9 * len(levels), 0.05e-9)
    phase_time = time % 50e-9
    high = (phase_time > 5e-9) & (phase_time < 20e-9)
    plain = np.where(high != swap, VDD, 0.0)
    boosted = np.zeros_like(time)
    for clock, level in enumerate(levels):
        inside = high & (time >= clock * 50e-9) & (time < (clock + 1) * 50e-9)
        boosted[inside] = level
    return time, boosted, plain


def test_boosted_plateau_reads_the_lowest_and_highest_after_start_up():
    time, boosted, plain = phases([1.0, 2.5, 2.35, 2.6])
    assert boosted_plateau(time, boosted, plain, VDD / 2) == pytest.approx((2.35, 2.6))
    time, boosted, plain = phases([1.0, 2.6, 2.35, 2.5])
    assert boosted_plateau(time, boosted, plain, VDD / 2) == pytest.approx((2.35, 2.6))


def test_boosted_plateau_of_swapped_phases_reads_low():
    time, boosted, plain = phases([1.0, 2.5, 2.5, 2.5], swap=True)
    low, _ = boosted_plateau(time, boosted, plain, VDD / 2)
    assert low == pytest.approx(0.0)


def test_boosted_plateau_needs_clocks():
    time, boosted, plain = phases([2.5])
    with pytest.raises(StressError):
        boosted_plateau(time, boosted, plain, VDD / 2)


def test_boosted_scope_takes_named_nets_and_boosting_cells():
    found, cells = flatten((CASES / "deck.sp").read_text(), CASES)
    assert cells == {"xload": "load", "xload.xpair": "pair"}
    assert [device.name for device in boosted_scope(found, cells, {"vboost"})] == ["xload.xswitch"]
    assert [device.name for device in boosted_scope(found, cells, set(), {"pair"})] == ["xload.xpair.xp"]
    assert boosted_scope(found, cells, set(), set()) == []
