import numpy as np
import pytest

from rawfiles import write_rawfile
from vasmod_measure import modulator
from vasmod_measure.modulator import MeasurementError
from vasmod_measure.netlist import Device
from vasmod_measure.rawfile import read_rawfile

VDD = 1.8


def thermometer(ones_per_clock, edges, time):
    """Seven thermometer waves that hold each clock's count of ones around its sampling edge."""
    waves = np.zeros((7, len(time)))
    for clock, ones in enumerate(ones_per_clock):
        inside = (time > edges[clock] - 10e-9) & (time < edges[clock] + 10e-9)
        for index in range(ones):
            waves[index, inside] = VDD
    return waves


def test_codes_and_error_of_a_known_sequence():
    edges = modulator.clock_edges(288)
    time = np.arange(0, edges[-1] + 20e-9, 1e-9)
    # 5 ones (+3/7 FS) and 4 ones (+1/7 FS) alternating give +2/7 FS
    ones = [5 if clock % 2 else 4 for clock in range(288)]
    levels = modulator.codes(time, thermometer(ones, edges, time), edges, VDD)
    assert levels[0] == pytest.approx(1 / 7) and levels[1] == pytest.approx(3 / 7)
    error, mean = modulator.code_error(levels, 0.25)
    assert mean == pytest.approx(2 / 7)
    assert error == pytest.approx(2 / 7 - 0.25)


def test_code_sign_follows_the_count():
    edges = modulator.clock_edges(3)
    time = np.arange(0, edges[-1] + 20e-9, 1e-9)
    levels = modulator.codes(time, thermometer([0, 7, 3], edges, time), edges, VDD)
    assert list(levels) == pytest.approx([-1, 1, -1 / 7])


def rotated(ones_per_clock, edges, time):
    """Eight selection waves that put each clock's ones on units after a rotating pointer."""
    waves = np.zeros((8, len(time)))
    pointer = 0
    for clock, ones in enumerate(ones_per_clock):
        inside = (time > edges[clock] - 10e-9) & (time < edges[clock] + 10e-9)
        for index in range(ones):
            waves[(pointer + index) % 8, inside] = VDD
        pointer += ones
    return waves


def test_selection_that_follows_therm_passes():
    edges = modulator.clock_edges(4)
    time = np.arange(0, edges[-1] + 20e-9, 1e-9)
    counts = [0, 7, 3, 5]
    modulator.check_selection(time, thermometer(counts, edges, time), rotated(counts, edges, time), edges, VDD)


@pytest.mark.parametrize("extra, missing", [(True, False), (False, True)])
def test_selection_that_lost_a_change_fails(extra, missing):
    edges = modulator.clock_edges(4)
    time = np.arange(0, edges[-1] + 20e-9, 1e-9)
    counts = [2, 4, 6, 1]
    therms = thermometer(counts, edges, time)
    sels = rotated(counts, edges, time)
    if extra:
        sels[5, time > edges[2] - 5e-9] = VDD
    if missing:
        sels[6, time > edges[2] - 5e-9] = 0.0
    with pytest.raises(MeasurementError, match="clock 3"):
        modulator.check_selection(time, therms, sels, edges, VDD)


def test_too_few_clocks_fail():
    with pytest.raises(MeasurementError):
        modulator.code_error(np.zeros(200), 0.25)


def test_sample_outside_the_run_fails():
    with pytest.raises(MeasurementError):
        modulator.sample(np.array([0.0, 1.0]), np.array([0.0, 1.0]), np.array([0.5, 2.0]))


def test_time_going_backwards_fails():
    with pytest.raises(MeasurementError):
        modulator.sample(np.array([0.0, 2.0, 1.0, 3.0]), np.zeros(4), np.array([0.5, 2.5]))


def test_startup_counts_the_later_of_the_two_integrators():
    vcm = 0.9
    early = np.full(40, vcm)
    early[:5] = 0.2
    late = np.full(40, vcm)
    late[:12] = 0.5
    ramp_clocks = modulator.RAMP / modulator.PERIOD
    assert modulator.startup_clocks([early, late], vcm) == 12 + 1 + ramp_clocks
    assert modulator.startup_clocks([late, early], vcm) == 12 + 1 + ramp_clocks
    assert modulator.startup_clocks([early, early], vcm) == 5 + 1 + ramp_clocks


def test_startup_that_never_settles_fails():
    with pytest.raises(MeasurementError):
        modulator.startup_clocks([np.full(40, 0.9), np.full(40, 0.5)], 0.9)


def test_power_of_a_known_current():
    time = np.linspace(0, 1e-6, 1001)
    supply = np.full_like(time, 1.8)
    # 2 mA drawn half the time gives 1.8 mW
    current = -np.where((time * 1e7).astype(int) % 2 == 0, 2e-3, 0.0)
    power = modulator.mean_power(time, [(supply, current)], 0, 1e-6)
    assert power == pytest.approx(1.8e-3, rel=0.02)
    reference = np.full_like(time, 1.3)
    both = modulator.mean_power(time, [(supply, current), (reference, np.full_like(time, -1e-3))], 0, 1e-6)
    assert both == pytest.approx(1.8e-3 + 1.3e-3, rel=0.02)


def test_measure_reads_a_whole_run(tmp_path):
    edges = modulator.clock_edges(288)
    time = np.arange(0, edges[-1] + 30e-9, 1e-9)
    ones = [4 if clock % 4 else 5 for clock in range(288)]
    waves = thermometer(ones, edges + 0.5e-9, time)
    cm = np.where(time < edges[9], 0.3, 0.9)
    names = ["time"] + [f"v(therm{index})" for index in range(7)] + [
        "v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)", "v(xdut.x2n)", "v(vdd)", "v(vrefp)", "v(vrefn)",
        "i(vsupply)", "i(vrefp_source)", "i(vrefn_source)", "v(vcm)", "i(vcm_source)"] + [
        f"v(sel{unit})" for unit in range(8)]
    columns = [time, *waves, cm + 0.05, cm - 0.05, np.full_like(time, 0.9), np.full_like(time, 0.9),
               np.full_like(time, VDD), np.full_like(time, 1.3), np.full_like(time, 0.5),
               np.full_like(time, -1e-3), np.zeros_like(time), np.zeros_like(time),
               np.full_like(time, 0.9), np.full_like(time, -0.5e-3), *rotated(ones, edges + 0.5e-9, time)]
    raw = read_rawfile(write_rawfile(tmp_path / "run.raw", names, columns))
    figures = modulator.measure(raw, VDD)
    assert figures["mean_code_fs"] == pytest.approx((3 * 1 + 3) / 4 / 7)
    assert figures["startup_clocks"] == 9 + 1 + 2
    # 1 mA from vdd and 0.5 mA from vcm
    assert figures["power_mw"] == pytest.approx(1.8 + 0.45, rel=1e-3)


def boosted_run(tmp_path, plateaus, gate_of_switch):
    """Plain phase high from 5 to 20 ns of each clock, its boosted copy at the given plateau per clock,
    and one switch from the boosted phase's node to 0.5 V."""
    time = np.arange(0, 50e-9 * len(plateaus), 0.05e-9)
    high = (time % 50e-9 > 5e-9) & (time % 50e-9 < 20e-9)
    boosted = np.where(high, np.repeat(plateaus, len(time) // len(plateaus)), 0.0)
    names = ["time", "v(xdut.phi1d)", "v(xdut.phi1d_boost)", "v(xdut.phi2d)", "v(xdut.phi2d_boost)", "v(node)"]
    columns = [time, np.where(high, VDD, 0.0), boosted, np.where(high, VDD, 0.0), boosted * gate_of_switch,
               np.full_like(time, 0.5)]
    switch = Device("xswitch", "sky130_fd_pr__nfet_01v8", "node", "xdut.phi1d_boost", "node", "0")
    return read_rawfile(write_rawfile(tmp_path / "boost.raw", names, columns)), [switch]


def test_switch_figures_of_a_known_boost(tmp_path):
    plateaus = [1.0] * modulator.SETTLE_CLOCKS + [2.5, 2.4, 2.6]
    raw, stressed = boosted_run(tmp_path, plateaus, gate_of_switch=1.0)
    figures = modulator.switch_figures(raw, VDD, stressed)
    assert figures["gate_overstress_v"] == pytest.approx(2.6 - 0.5 - VDD)
    assert figures["boost_low_v"] == pytest.approx(2.4)
    assert figures["boost_high_v"] == pytest.approx(2.6)


def test_switch_figures_take_the_lower_phase(tmp_path):
    plateaus = [1.0] * modulator.SETTLE_CLOCKS + [2.5, 2.5]
    raw, stressed = boosted_run(tmp_path, plateaus, gate_of_switch=0.9)
    assert modulator.switch_figures(raw, VDD, stressed)["boost_low_v"] == pytest.approx(2.25)


def test_switch_figures_need_the_stressed_nodes(tmp_path):
    raw, _ = boosted_run(tmp_path, [1.0] * modulator.SETTLE_CLOCKS + [2.5, 2.5], gate_of_switch=1.0)
    lost = Device("xlost", "sky130_fd_pr__nfet_01v8", "nowhere", "xdut.phi1d_boost", "node", "0")
    with pytest.raises(MeasurementError, match="nowhere"):
        modulator.switch_figures(raw, VDD, [lost])
