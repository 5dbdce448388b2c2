import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import numpy as np
import pytest

from rawfiles import write_rawfile
from vasmod_measure import settling
from vasmod_measure.settling import MeasurementError, load, measure

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
TCLK = 2e-9
STEP = 0.457  # x1 moves between -1 and +1 step
# Known timing of the synthetic phases, in ns from the clock edges.
D, G1, G2 = 3.5, 4.5, 0.5
STROBE_LAG, COMPARATOR = 0.2, 1.2
GATING = 0.6  # the quantizer's own comparator clock after the strobe
SEL_LAG, SEL_A, SEL_B, REFERENCE = 1.0, 0.1, 0.05, 0.05
BOOST1, BOOST2 = 2.5, 2.45  # boosted plateaus, V


def pulses(time, intervals):
    """0 / VDD with 0.1 ns edges whose midpoints are the interval ends."""
    out = np.zeros_like(time)
    for start, end in intervals:
        rise = np.clip((time - start) / 0.1e-9 + 0.5, 0, 1)
        fall = np.clip((end - time) / 0.1e-9 + 0.5, 0, 1)
        out = np.maximum(out, VDD * np.minimum(rise, fall))
    return out


def synthetic(low_ns, taus_ns, clocks=4, tail_ns=13, swap=False, overlap=False, q_moves=True,
              up_first=True, same_way=False, drift=0.0, kick=None):
    """One run of the deck's four clocks: phases, comparator, sel path and x1.

    taus_ns: x1's time constant in each integration."""
    period = 25e-9 + low_ns * 1e-9
    stop = TCLK + clocks * period + tail_ns * 1e-9
    time = np.arange(0, stop, 0.01e-9)
    rises = [TCLK + n * period for n in range(clocks + 1)]
    falls = [r + 25e-9 for r in rises]
    ns = 1e-9
    phi1 = [(r + D * ns, f) for r, f in zip(rises, falls)]
    phi2_start = [f + (-1.0 if overlap else G1) * ns for f in falls]
    phi2 = [(-1, TCLK + (D - G2) * ns)] + [(s, r + (D - G2) * ns) for s, r in zip(phi2_start, rises[1:])]
    phi2d = [(-1, TCLK + D * ns)] + [(s + 0.5 * ns, r + D * ns) for s, r in zip(phi2_start, rises[1:])]
    strobe = [(f + STROBE_LAG * ns, f + (G1 - 0.3) * ns) for f in falls]
    decide = [(f + (STROBE_LAG + GATING) * ns, f + (G1 - 0.3) * ns) for f in falls]
    decisions = [f + (STROBE_LAG + COMPARATOR) * ns for f in falls]
    q_intervals = [(decisions[n], decisions[n + 1]) for n in range(0, clocks, 2)] if q_moves else [(-1, stop + 1)]
    code = [n % 2 for n in range(clocks + 1)]  # sel3: k = 6 in odd integrations
    sel_edges = [f + SEL_LAG * ns for f in falls]
    sel3 = [(sel_edges[n], sel_edges[n + 1]) for n in range(1, clocks, 2)]
    phi1d = [(r + (D + 0.5) * ns, f + 0.5 * ns) for r, f in zip(rises, falls)]
    vectors = {"phi1": pulses(time, phi1), "phi2": pulses(time, phi2), "phi2d": pulses(time, phi2d),
               "phi1d": pulses(time, phi1d), "phi1d_boost": pulses(time, phi1d) * BOOST1 / VDD,
               "phi2d_boost": pulses(time, phi2d) * BOOST2 / VDD,
               "strobe": pulses(time, strobe), "xquantizer.decide": pulses(time, decide),
               "q": pulses(time, q_intervals), "sel3": pulses(time, sel3)}
    # reference nodes: the positive unit follows sel_b, the negative unit sel_a, each a little later
    for unit, lag, selected_high in (("xint.xdac_p3", SEL_B + REFERENCE, True), ("xint.xdac_n3", SEL_A + REFERENCE, False)):
        shifted = pulses(time, [(a + lag * ns, b + lag * ns) for a, b in sel3]) / VDD
        vectors[f"{unit}.reference"] = 0.5 + 0.8 * (shifted if selected_high else 1 - shifted)
    if swap:
        vectors["phi1"], vectors["phi2"] = vectors["phi2"], vectors["phi1"]
    # x1: +1 step after integration 0, then alternating, each an exponential in its phi2
    sign = 1 if up_first else -1
    targets = [sign * STEP / 2 * (1 if n % 2 == 0 else -1) for n in range(clocks)]
    if same_way:
        targets = [sign * STEP / 2 * n for n in range(clocks)]
    targets = [target + (n + 1) * drift for n, target in enumerate(targets)]
    x1 = np.zeros_like(time)
    value = 0.0
    for n, start in enumerate(phi2_start[:clocks]):
        end = rises[n + 1] + (D - G2) * ns
        inside = (time >= start) & (time < end)
        x1[inside] = targets[n] + (value - targets[n]) * np.exp(-(time[inside] - start) / (taus_ns[n] * ns))
        value = targets[n] + (value - targets[n]) * np.exp(-(end - start) / (taus_ns[n] * ns))
        x1[time >= end] = value
    if kick is not None:  # (integration, volts): x1 jumps by that much 1 ns into its phi2
        index, volts = kick
        start = phi2_start[index] + 1 * ns
        x1 += volts * np.clip(1 - np.abs(time - start) / (0.5 * ns), 0, None)
    vectors["x1p"] = 0.9 + x1 / 2
    vectors["x1n"] = 0.9 - x1 / 2
    vectors["vdd"] = np.full_like(time, VDD)
    return time, vectors


def write_runs(folder, clocked, stretched, drop=None):
    for name, (time, vectors) in ((settling.CLOCKED, clocked), (settling.STRETCHED, stretched)):
        names = ["time"] + [f"v({key})" for key in vectors if key != drop]
        columns = [time] + [vectors[key] for key in vectors if key != drop]
        write_rawfile(Path(folder) / name, names, columns)
    return folder


def figures(tmp_path, taus=(1, 1, 4, 4), **options):
    stretched_options = {key: value for key, value in options.items() if key in ("swap", "up_first", "same_way")}
    clocked = synthetic(25, taus, **options)
    stretched = synthetic(75, (1, 1, 1, 1), **stretched_options)
    write_runs(tmp_path, clocked, stretched)
    return measure(*load(tmp_path))


def test_known_exponential_and_phases(tmp_path):
    result = figures(tmp_path, taus=(1, 1, 4, 4))
    assert result["error_pct"] == pytest.approx(100 * np.exp(-20 / 4), rel=0.02)
    assert result["settled"] == 0
    assert result["phi1_ns"] == pytest.approx(25 - D, abs=0.02)
    assert result["g1_ns"] == pytest.approx(G1, abs=0.02)
    assert result["phi2_ns"] == pytest.approx(25 - G1 - G2 + D, abs=0.02)
    assert result["g2_ns"] == pytest.approx(G2, abs=0.02)
    assert result["step_up_mv"] == pytest.approx(1e3 * STEP, rel=0.01)
    assert result["step_down_mv"] == pytest.approx(-1e3 * STEP, rel=0.01)


def test_x1_peak(tmp_path):
    assert figures(tmp_path)["x1_peak_mv"] == pytest.approx(1e3 * STEP / 2, rel=0.01)


@pytest.mark.parametrize("index, counted", [(2, True), (3, True), (1, False)])
def test_x1_peak_sees_a_kick_in_a_measured_integration(tmp_path, index, counted):
    # x1 leaves -STEP / 2 in integration 2 and +STEP / 2 in integration 3, with a 4 ns time
    # constant; the kick lands 1 ns into phi2, away from where x1 is going.
    start = -STEP / 2 if index == 2 else STEP / 2
    kick = -0.5 if index == 2 else 0.5
    at_kick = -start + 2 * start * np.exp(-1 / 4)
    result = figures(tmp_path, kick=(index, kick))
    expected = abs(at_kick + kick) if counted else STEP / 2
    assert result["x1_peak_mv"] == pytest.approx(1e3 * expected, rel=0.02)


def test_window(tmp_path):
    result = figures(tmp_path)
    assert result["comparator_ns"] == pytest.approx(COMPARATOR, abs=0.02)
    assert result["dac_driver_ns"] == pytest.approx(SEL_A + REFERENCE, abs=0.02)
    assert result["strobe_gating_ns"] == pytest.approx(GATING, abs=0.02)
    expected = G1 - STROBE_LAG - COMPARATOR - GATING - settling.DWA_NS - SEL_A - REFERENCE
    assert result["window_margin_ns"] == pytest.approx(expected, abs=0.03)


def test_window_without_the_quantizer_clock_fails(tmp_path):
    write_runs(tmp_path, synthetic(25, (1, 1, 4, 4)), synthetic(75, (1, 1, 1, 1)), drop="xquantizer.decide")
    with pytest.raises(MeasurementError, match="xquantizer.decide"):
        measure(*load(tmp_path))


def test_fast_settling_passes(tmp_path):
    result = figures(tmp_path, taus=(1, 1, 3.5, 3.5))
    assert result["error_pct"] == pytest.approx(100 * np.exp(-20 / 3.5), rel=0.02)
    assert result["settled"] == 1


@pytest.mark.parametrize("taus", [(1, 1, 4, 3), (1, 1, 3, 4)])
@pytest.mark.parametrize("up_first", [True, False])
def test_worse_step_in_either_place(tmp_path, taus, up_first):
    result = figures(tmp_path, taus=taus, up_first=up_first)
    assert result["error_pct"] == pytest.approx(100 * np.exp(-20 / 4), rel=0.02)


def test_swapped_phases_fail(tmp_path):
    with pytest.raises(MeasurementError, match="strobe"):
        figures(tmp_path, swap=True)


def test_overlapping_phases_fail(tmp_path):
    with pytest.raises(MeasurementError, match="overlapping"):
        figures(tmp_path, overlap=True)


def test_missing_edge_fails(tmp_path):
    clocked = synthetic(25, (1, 1, 4, 4), tail_ns=2)  # stops before phi2 of the last integration falls
    write_runs(tmp_path, clocked, synthetic(75, (1, 1, 1, 1)))
    with pytest.raises(MeasurementError, match="fall of phi2"):
        measure(*load(tmp_path))


def test_steps_the_same_way_fail(tmp_path):
    with pytest.raises(MeasurementError, match="same way"):
        figures(tmp_path, same_way=True)


def test_unsettled_reference_fails(tmp_path):
    write_runs(tmp_path, synthetic(25, (1, 1, 4, 4)), synthetic(75, (1, 1, 20, 20)))
    with pytest.raises(MeasurementError, match="not settled"):
        measure(*load(tmp_path))


def test_silent_comparator(tmp_path):
    with pytest.raises(MeasurementError, match="comparator"):
        figures(tmp_path, q_moves=False)
    write_runs(tmp_path, synthetic(25, (1, 1, 4, 4), q_moves=False), synthetic(75, (1, 1, 1, 1)))
    result = measure(*load(tmp_path), sample=True)
    assert result["settled"] == 0 and "window_margin_ns" not in result


def test_missing_rawfile_fails(tmp_path):
    write_runs(tmp_path, synthetic(25, (1, 1, 4, 4)), synthetic(75, (1, 1, 1, 1)))
    (tmp_path / settling.STRETCHED).unlink()
    with pytest.raises(MeasurementError):
        load(tmp_path)


def test_missing_vector_fails(tmp_path):
    write_runs(tmp_path, synthetic(25, (1, 1, 4, 4)), synthetic(75, (1, 1, 1, 1)), drop="x1n")
    with pytest.raises(MeasurementError, match="x1n"):
        load(tmp_path)


def test_garbled_rawfile_fails(tmp_path):
    write_runs(tmp_path, synthetic(25, (1, 1, 4, 4)), synthetic(75, (1, 1, 1, 1)))
    (tmp_path / settling.CLOCKED).write_bytes((CASES / "settling_garbled_header.bin").read_bytes())
    with pytest.raises(MeasurementError):
        load(tmp_path)


def test_main_prints_and_fails(tmp_path, monkeypatch, capsys):
    write_runs(tmp_path, synthetic(25, (1, 1, 4, 4)), synthetic(75, (1, 1, 1, 1)))
    (tmp_path / "run.sp").write_text("switch on the boosted phase\n"
                                     "xswitch x1p phi2d_boost 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.end\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    assert settling.main() == 0
    printed = capsys.readouterr().out
    assert "settled = 0" in printed and "window_margin_ns = " in printed
    assert f"gate_overstress_v = {BOOST2 - VDD:.6g}" in printed
    assert f"boost_low_v = {BOOST2:.6g}" in printed and f"boost_high_v = {BOOST1:.6g}" in printed
    (tmp_path / "run.sp").unlink()
    assert settling.main() == 1
    (tmp_path / "run.sp").write_text("switch on a node the run lacks\n"
                                     "xswitch nowhere phi2d_boost 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.end\n")
    assert settling.main() == 1
    (tmp_path / settling.CLOCKED).unlink()
    assert settling.main() == 1
    monkeypatch.delenv("SIGNOFF_DIR")
    assert settling.main() == 1


@pytest.mark.parametrize("drift", [0.012, -0.005])
def test_offset_is_the_drift_of_each_integration(tmp_path, drift):
    write_runs(tmp_path, synthetic(25, (1, 1, 1, 1), drift=drift), synthetic(75, (1, 1, 1, 1), drift=drift))
    result = measure(*load(tmp_path))
    assert result["offset_mv"] == pytest.approx(drift * 1e3, abs=0.01)
    assert result["integrator_gain"] == pytest.approx(STEP / (4 * settling.UNIT), rel=1e-3)


def test_offset_needs_alternating_steps(tmp_path):
    write_runs(tmp_path, synthetic(25, (1, 1, 1, 1), same_way=True), synthetic(75, (1, 1, 1, 1), same_way=True))
    with pytest.raises(MeasurementError):
        settling.offset_and_gain(load(tmp_path)[1])
