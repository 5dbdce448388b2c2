import re
from pathlib import Path

import numpy as np
import pytest

from rawfiles import write_rawfile
from vasmod_measure import quantizer
from vasmod_measure.netlist import Device
from vasmod_measure.quantizer import MeasurementError, measure
from vasmod_measure.rawfile import RawfileError, read_rawfile

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
GRID = 0.05e-9
EDGE = 0.1e-9
RESOLUTION_CODES = 16  # the search stops at 1 mV, 16 DAC steps
TOP_BIT = quantizer.SEARCH_STEPS + quantizer.LOWEST_BIT - 1  # the first trial, at the ideal threshold


def window_bottom(comparator):
    return 2 ** 14 + round((comparator - 3) * 3657.142857) - 2 ** TOP_BIT


def search(trip, comparator):
    """The controller's trials for one comparator and what an ideal comparator decides."""
    kept, levels = 0, []
    for step in range(quantizer.SEARCH_STEPS):
        trial = kept | (1 << (TOP_BIT - step))
        level = (window_bottom(comparator) + trial - 2 ** 14) * quantizer.DAC_LSB
        levels.append(level)
        if level <= trip:
            kept = trial
    middle = (window_bottom(comparator) + (kept | RESOLUTION_CODES // 2) - 2 ** 14) * quantizer.DAC_LSB
    last_high = levels[-1] > trip
    first = middle - quantizer.OVERDRIVE if last_high else middle + quantizer.OVERDRIVE
    second = middle + quantizer.OVERDRIVE if last_high else middle - quantizer.OVERDRIVE
    return levels + [first, second], middle


def ramp(time, start, rising):
    """A 0 / VDD edge through VDD / 2 at start."""
    share = np.clip((time - start) / EDGE + 0.5, 0, 1)
    return VDD * (share if rising else 1 - share)


def synthetic(trips, delays_up, delays_down, decide_late=None, misread=None):
    """Rawfile vectors of a whole search: strobe, y on the u input, every therm and therm_b.

    Search decisions resolve 1 ns after the strobe edge; the delay steps take the given delays.
    decide_late maps a comparator to a decision index whose latch does not resolve. misread
    maps a decision index to a shift of y in the rawfile that the decision did not see."""
    clocks = quantizer.DECISIONS + 1
    time = np.arange(0, quantizer.CLOCK_START + clocks * quantizer.PERIOD, GRID)
    edges = quantizer.CLOCK_START + 30e-9 + quantizer.PERIOD * np.arange(clocks)
    strobe = np.zeros_like(time)
    for edge in edges:
        strobe = np.maximum(strobe, np.minimum(ramp(time, edge, True), ramp(time, edge + 4.4e-9, False)))

    y_levels = np.zeros(clocks)
    middles = []
    for comparator in range(quantizer.COMPARATORS):
        levels, middle = search(trips[comparator], comparator)
        first = quantizer.IDLE_DECISIONS + comparator * quantizer.STEPS_PER_COMPARATOR
        y_levels[first:first + len(levels)] = levels
        middles.append(middle)
    y = np.zeros_like(time)
    for index, edge in enumerate(edges):
        y[time >= edge - 25e-9] = y_levels[index] + (misread or {}).get(index, 0.0)
    vectors = {"v(strobe)": strobe, "v(up)": quantizer.VCM + y / 2, "v(un)": quantizer.VCM - y / 2}
    for name in ("v(x1p)", "v(x1n)", "v(x2p)", "v(x2n)"):
        vectors[name] = np.full_like(time, quantizer.VCM)

    for comparator in range(quantizer.COMPARATORS):
        q = np.zeros_like(time)
        q_b = np.full_like(time, VDD)
        held = False
        first_delay = quantizer.IDLE_DECISIONS + comparator * quantizer.STEPS_PER_COMPARATOR + quantizer.SEARCH_STEPS
        for index, edge in enumerate(edges):
            if decide_late and decide_late.get(comparator) == index:
                continue
            decision = y_levels[index] > trips[comparator]
            if decision == held:
                continue
            in_delay_steps = first_delay <= index < first_delay + 2
            delay = (delays_up if decision else delays_down)[comparator] if in_delay_steps else 1e-9
            inside = time >= edge
            q[inside] = ramp(time[inside], edge + delay, decision)
            q_b[inside] = ramp(time[inside], edge + delay, not decision)
            held = decision
        vectors[f"v(therm{comparator})"] = q
        vectors[f"v(xdut.therm_b{comparator})"] = q_b
    for name in ("v(vdd_quantizer)",):
        vectors[name] = np.full_like(time, VDD)
    vectors["v(vrefp)"] = np.full_like(time, quantizer.VREFP)
    vectors["v(vrefn)"] = np.full_like(time, quantizer.VREFN)
    for name in ("i(vquantizer)", "i(vrefp_source)", "i(vrefn_source)"):
        vectors[name] = np.full_like(time, -1e-4)
    return time, vectors, middles


def write_case(path, time, vectors, drop=None):
    names = ["time"] + [name for name in vectors if name != drop]
    return write_rawfile(path, names, [time] + [vectors[name] for name in names[1:]])


STEP = quantizer.STEP
# trips away from the ideal thresholds by these shares of a step
SHARES = [0.02, -0.03, 0.10, -0.011, 0.04, -0.06, 0.015]
TRIPS = [(comparator - 3 + share) * STEP for comparator, share in enumerate(SHARES)]
UP = [1.2e-9, 1.5e-9, 2.05e-9, 1.1e-9, 1.3e-9, 1.4e-9, 1.0e-9]
DOWN = [1.1e-9, 1.6e-9, 1.9e-9, 1.2e-9, 3.1e-9, 1.3e-9, 1.15e-9]


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    time, vectors, middles = synthetic(TRIPS, UP, DOWN)
    path = write_case(tmp_path_factory.mktemp("quantizer") / "known.raw", time, vectors)
    return measure(read_rawfile(path), VDD), middles


def test_trip_points_of_a_known_search(known):
    figures, middles = known
    for comparator, trip in enumerate(TRIPS):
        assert figures[f"trip_mv_c{comparator}"] == pytest.approx(middles[comparator] * 1e3, abs=1e-6)
        assert figures[f"trip_mv_c{comparator}"] == pytest.approx(trip * 1e3, abs=0.5)
        assert figures[f"offset_steps_c{comparator}"] == pytest.approx(abs(SHARES[comparator]), abs=0.0025)
        assert figures[f"disagreement_mv_c{comparator}"] == 0
    assert figures["disagreement_mv"] == 0


def test_largest_offset_and_slowest_delay(known):
    figures, _ = known
    # comparator 2 is 0.10 step off (a step of 2U, not U: 0.05 or 0.2 would be wrong)
    assert figures["offset_steps"] == pytest.approx(0.10, abs=0.0025)
    # comparator 4's fall through q_b is the slowest edge, comparator 2's rise the slowest rise
    assert figures["delay_ns"] == pytest.approx(3.1, abs=0.02)
    assert figures["delay_ns_c2"] == pytest.approx(2.05, abs=0.02)
    assert figures["delay_ns_c4"] == pytest.approx(3.1, abs=0.02)
    assert figures["delay_ns_c0"] == pytest.approx(1.2, abs=0.02)


def test_slower_direction_in_both_orders(tmp_path):
    up, down = list(UP), list(DOWN)
    up[4], down[4] = 3.1e-9, 1.3e-9
    time, vectors, _ = synthetic(TRIPS, up, down)
    figures = measure(read_rawfile(write_case(tmp_path / "swapped.raw", time, vectors)), VDD)
    assert figures["delay_ns_c4"] == pytest.approx(3.1, abs=0.02)
    assert figures["delay_ns_c2"] == pytest.approx(2.05, abs=0.02)


def test_trip_point_picks_the_bracket():
    levels = [0.0, -0.002, -0.001, -0.0015, -0.00125, -0.0011]
    decided = [True, False, True, False, True, True]
    assert quantizer.trip_point(levels, decided) == pytest.approx(-0.001375)


def test_trip_point_in_both_orders():
    levels = np.array([0.010, 0.01025, 0.0095])
    decided = np.array([False, True, False])
    forward = quantizer.trip_point(levels, decided)
    backward = quantizer.trip_point(levels[::-1], decided[::-1])
    assert forward == backward == pytest.approx(0.010125)


def test_worst_in_both_orders():
    assert quantizer.worst([0.02, 0.11]) == 0.11
    assert quantizer.worst([0.11, 0.02]) == 0.11


def test_threshold_signs():
    assert quantizer.ideal_threshold(6) == pytest.approx(3 * 0.228571, abs=1e-5)
    assert quantizer.ideal_threshold(0) == pytest.approx(-3 * 0.228571, abs=1e-5)
    assert quantizer.ideal_threshold(3) == 0


def test_comparator_that_never_trips_fails():
    with pytest.raises(MeasurementError):
        quantizer.trip_point([0.1, 0.05, 0.07], [True, True, True])
    with pytest.raises(MeasurementError):
        quantizer.trip_point([0.1, 0.05, 0.07], [False, False, False])


def test_decisions_out_of_order_fail():
    with pytest.raises(MeasurementError):
        quantizer.trip_point([0.010, 0.011, 0.0105], [True, False, False])


def test_controller_searches_the_measured_window():
    source = (Path(__file__).resolve().parent.parent / "benches" / "sar_controller.sv").read_text()
    steps = int(re.search(r"localparam int SEARCH_STEPS = (\d+);", source)[1])
    lowest = int(re.search(r"localparam int LOWEST_BIT = (\d+);", source)[1])
    bottoms = [int(code) for code in re.findall(r"15'd(\d+)", re.search(r"window_bottom \[7\] = '\{(.*)\};", source)[1])]
    assert (steps, lowest) == (quantizer.SEARCH_STEPS, quantizer.LOWEST_BIT)
    assert bottoms == [window_bottom(comparator) for comparator in range(quantizer.COMPARATORS)]


def test_first_trial_is_the_ideal_threshold():
    for comparator in range(quantizer.COMPARATORS):
        levels, _ = search(quantizer.ideal_threshold(comparator), comparator)
        assert levels[0] == pytest.approx(quantizer.ideal_threshold(comparator), abs=quantizer.DAC_LSB)


def test_window_covers_a_failing_offset():
    assert quantizer.WINDOW / 2 / STEP > 0.125


@pytest.mark.parametrize("shift, edge", [(0.15, 1), (-0.15, -1)])
def test_trip_outside_the_window_gives_the_edge(tmp_path, shift, edge):
    trips = list(TRIPS)
    trips[5] += shift  # 150 mV from its trip, past the window's edge
    time, vectors, _ = synthetic(trips, UP, DOWN)
    figures = measure(read_rawfile(write_case(tmp_path / "outside.raw", time, vectors)), VDD)
    threshold = quantizer.ideal_threshold(5)
    assert figures["trip_mv_c5"] == pytest.approx((threshold + edge * quantizer.WINDOW / 2) * 1e3)
    assert figures["offset_steps_c5"] == pytest.approx(quantizer.WINDOW / 2 / STEP)
    assert figures["offset_steps"] > 0.125
    assert figures["delay_ns_c5"] == pytest.approx(quantizer.NO_DECISION * 1e9)
    assert figures["delay_ns"] > 5
    assert figures["offset_steps_c4"] == pytest.approx(abs(SHARES[4]), abs=0.0025)


@pytest.mark.parametrize("above_bottom", [0.3e-3, 255.8e-3])
def test_trip_past_the_last_trial_but_between_the_delay_steps(tmp_path, above_bottom):
    # every trial reads the same, but both delay steps move the latch as sent
    trips = list(TRIPS)
    trips[5] = (window_bottom(5) - 2 ** 14) * quantizer.DAC_LSB + above_bottom
    time, vectors, middles = synthetic(trips, UP, DOWN)
    figures = measure(read_rawfile(write_case(tmp_path / "edge.raw", time, vectors)), VDD)
    threshold = quantizer.ideal_threshold(5)
    assert figures["trip_mv_c5"] == pytest.approx(middles[5] * 1e3, abs=1e-6)
    assert figures["trip_mv_c5"] == pytest.approx(trips[5] * 1e3, abs=0.75)
    assert figures["offset_steps_c5"] == pytest.approx(abs(middles[5] - threshold) / STEP)
    assert figures["delay_ns_c5"] == pytest.approx(max(UP[5], DOWN[5]) * 1e9, abs=0.02)
    assert figures["disagreement_mv_c5"] == 0


def test_trip_point_without_a_threshold_fails():
    with pytest.raises(MeasurementError, match="never trips"):
        quantizer.trip_point([0.1, 0.05, 0.07], [False, False, False])


def test_unresolved_delay_step_gives_no_decision(tmp_path, capsys):
    first_delay = quantizer.IDLE_DECISIONS + 3 * quantizer.STEPS_PER_COMPARATOR + quantizer.SEARCH_STEPS
    time, vectors, _ = synthetic(TRIPS, UP, DOWN, decide_late={3: first_delay})
    figures = measure(read_rawfile(write_case(tmp_path / "late.raw", time, vectors)), VDD)
    assert figures["delay_ns_c3"] == pytest.approx(quantizer.NO_DECISION * 1e9)
    assert figures["delay_ns"] > 5
    assert figures["offset_steps_c3"] == pytest.approx(abs(SHARES[3]), abs=0.0025)
    assert figures["delay_ns_c4"] == pytest.approx(3.1, abs=0.02)
    assert "comparator 3" in capsys.readouterr().err


def test_second_delay_step_unresolved_gives_no_decision(tmp_path, capsys):
    second_delay = quantizer.IDLE_DECISIONS + 5 * quantizer.STEPS_PER_COMPARATOR + quantizer.SEARCH_STEPS + 1
    time, vectors, _ = synthetic(TRIPS, UP, DOWN, decide_late={5: second_delay})
    figures = measure(read_rawfile(write_case(tmp_path / "late.raw", time, vectors)), VDD)
    assert figures["delay_ns_c5"] == pytest.approx(quantizer.NO_DECISION * 1e9)
    assert "comparator 5" in capsys.readouterr().err


def test_small_disagreement_is_a_figure(tmp_path):
    # comparator 2's last trial read 1 although the rawfile puts it 0.3 mV under the result
    last = quantizer.IDLE_DECISIONS + 2 * quantizer.STEPS_PER_COMPARATOR + quantizer.SEARCH_STEPS - 1
    levels, middle = search(TRIPS[2], 2)
    side = 1 if levels[quantizer.SEARCH_STEPS - 1] > TRIPS[2] else -1
    time, vectors, _ = synthetic(TRIPS, UP, DOWN, misread={last: -side * 0.8e-3})
    figures = measure(read_rawfile(write_case(tmp_path / "disagree.raw", time, vectors)), VDD)
    assert figures["disagreement_mv_c2"] == pytest.approx(0.3, abs=1e-6)
    assert figures["disagreement_mv"] == pytest.approx(0.3, abs=1e-6)
    assert figures["trip_mv_c2"] == pytest.approx(middle * 1e3, abs=1e-6)
    assert figures["delay_ns_c2"] == pytest.approx(2.05, abs=0.02)


def test_large_disagreement_fails(tmp_path):
    last = quantizer.IDLE_DECISIONS + 2 * quantizer.STEPS_PER_COMPARATOR + quantizer.SEARCH_STEPS - 1
    levels, _ = search(TRIPS[2], 2)
    side = 1 if levels[quantizer.SEARCH_STEPS - 1] > TRIPS[2] else -1
    time, vectors, _ = synthetic(TRIPS, UP, DOWN, misread={last: -side * 1.2e-3})
    with pytest.raises(MeasurementError, match="disagree by 0.700 mV"):
        measure(read_rawfile(write_case(tmp_path / "disagree.raw", time, vectors)), VDD)


def test_disagreement_of_decisions_out_of_order():
    levels = [0.010, 0.0112, 0.0111]
    decided = [False, True, False]
    assert quantizer.disagreement(levels, decided, 0.0111) == pytest.approx(0.0)
    assert quantizer.disagreement([0.0102, 0.0099], [False, True], 0.0100) == pytest.approx(0.0003)
    assert quantizer.trip_point([0.0102, 0.0099], [False, True]) == pytest.approx(0.01005)
    assert quantizer.trip_point([0.0102, 0.0099], [False, True], result=0.0101) == pytest.approx(0.0101)


def test_trip_point_against_the_result():
    # consistent decisions, but the result as run lies 0.6 mV above the lowest trial read 1
    with pytest.raises(MeasurementError, match="disagree by 0.600 mV"):
        quantizer.trip_point([0.009, 0.010], [False, True], result=0.0106)


def test_wide_bracket_fails():
    with pytest.raises(MeasurementError, match="bracket of 2.500 mV"):
        quantizer.trip_point([0.008, 0.0105], [False, True])


def test_delay_step_off_its_level_fails(tmp_path):
    first_delay = quantizer.IDLE_DECISIONS + 4 * quantizer.STEPS_PER_COMPARATOR + quantizer.SEARCH_STEPS
    time, vectors, _ = synthetic(TRIPS, UP, DOWN, misread={first_delay: 0.5e-3})
    with pytest.raises(MeasurementError, match="comparator 4: a delay step lies"):
        measure(read_rawfile(write_case(tmp_path / "off.raw", time, vectors)), VDD)


def test_missing_vector_fails(tmp_path):
    time, vectors, _ = synthetic(TRIPS, UP, DOWN)
    path = write_case(tmp_path / "no_therm_b.raw", time, vectors, drop="v(xdut.therm_b6)")
    with pytest.raises(RawfileError):
        measure(read_rawfile(path), VDD)


def test_short_run_fails(tmp_path):
    time, vectors, _ = synthetic(TRIPS, UP, DOWN)
    keep = time < time[-1] / 2
    path = write_rawfile(tmp_path / "short.raw", ["time"] + list(vectors),
                         [time[keep]] + [vector[keep] for vector in vectors.values()])
    with pytest.raises(MeasurementError):
        measure(read_rawfile(path), VDD)


def test_missing_rawfile_fails(tmp_path):
    with pytest.raises(RawfileError):
        read_rawfile(tmp_path / "quantizer.raw")


def test_garbled_rawfile_fails():
    with pytest.raises(RawfileError):
        read_rawfile(CASES / "quantizer_garbled.raw")


def test_cut_rawfile_of_a_search_fails(tmp_path):
    time, vectors, _ = synthetic(TRIPS, UP, DOWN)
    path = write_case(tmp_path / "cut.raw", time, vectors)
    path.write_bytes(path.read_bytes()[:-1000])
    with pytest.raises(RawfileError):
        measure(read_rawfile(path), VDD)


def test_garbled_header_of_a_search_fails(tmp_path):
    time, vectors, _ = synthetic(TRIPS, UP, DOWN)
    path = write_case(tmp_path / "garbled.raw", time, vectors)
    path.write_bytes(path.read_bytes().replace(b"No. Variables:", b"No. Varia#les:", 1))
    with pytest.raises(RawfileError):
        measure(read_rawfile(path), VDD)


def test_bootstraps_are_in_the_stress_scope():
    names = [device.name for device in quantizer.stressed_devices()]
    for side in ("p", "n"):
        assert f"xdut.xbootstrap_{side}.xtop" in names
        assert f"xdut.xbootstrap_{side}.xbottom_in" in names
    assert sum(name.endswith((".xsample_up", ".xsample_un")) for name in names) == 14
    assert not any(".xcomparator" in name for name in names)


def test_stress_is_measured_and_a_missing_node_fails(known, tmp_path):
    time, vectors, _ = synthetic(TRIPS, UP, DOWN)
    stressed = [Device("xdut.xsample", "sky130_fd_pr__nfet_01v8", "v_drain", "v_gate", "vrefp", "0")]
    vectors["v(v_gate)"] = np.full_like(time, 2.0)
    vectors["v(v_drain)"] = np.full_like(time, 0.6)
    figures = measure(read_rawfile(write_case(tmp_path / "stress.raw", time, vectors)), VDD, stressed)
    assert figures["bootstrap_overstress_v"] == pytest.approx(2.0 - 0.6 - VDD)
    del vectors["v(v_drain)"]
    with pytest.raises(MeasurementError, match="v_drain"):
        measure(read_rawfile(write_case(tmp_path / "no_drain.raw", time, vectors)), VDD, stressed)


def test_options_follow_the_header(monkeypatch):
    monkeypatch.setattr(quantizer, "OPTIONS", "reltol=1e-3")
    text = quantizer.deck("header.spice", "cells.spice", Path("quantizer.vvp"), VDD)
    lines = text.splitlines()
    assert lines.index(".option reltol=1e-3") == lines.index(".include header.spice") + 1


def test_command_without_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert quantizer.main() != 0
