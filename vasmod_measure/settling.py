"""First-integrator settling, clock phase widths and the non-overlap window.

Reads the two rawfiles that benches/settling.sp writes into $SIGNOFF_DIR: the clocked
run and the same four clocks with stretched low times, whose phi2 lasts until x1 has
settled. The error of an integration is x1 20 ns after phi2 rises in the clocked run,
less the value x1 settles to in the stretched run, over the step that the stretched run
takes. The two measured integrations step x1 up and down by about 457 mV, and x1's
largest excursion in them is printed beside the steps. The window from phi1's fall to
phi2's rise must hold the bench comparator's decision at 1 mV, the quantizer's own delay
of its comparator clock after the strobe, the DWA logic and the DAC's reference drivers.
"""

import os
import sys
from pathlib import Path

import numpy as np

from .netlist import NetlistError, devices
from .overstress import OXIDE_MARGIN, StressError, boosted_plateau, gate_stress
from .rawfile import RawfileError, read_rawfile
from .waveform import crossings

CLOCKED = "settling_clocked.raw"
STRETCHED = "settling_stretched.raw"
STEPS = (2, 3)  # the deck's third and fourth integrations, x1 up then down
UNIT = 0.1143  # U at the input, V
CHARGES = (2, -4, 4, -4)  # u - v of the deck's integrations, in U
DECISIONS = (1, 2, 3)  # clocks whose comparator input has just changed sign
SETTLE_NS = 20.0
SETTLED_PCT = 0.5
DWA_NS = 1.5  # therm to sel, the flow's set_max_delay
REFERENCE_HIGH, REFERENCE_LOW = 1.3, 0.5  # vrefp, vrefn
QUANTIZER_CLOCK = "xquantizer.decide"
MIN_STEP = 0.05  # V; a smaller step means the deck did not move x1
QUIET_PCT = 0.01  # x1 drift over the last 20 ns of a stretched phi2, share of the step


class MeasurementError(Exception):
    pass



def value_at(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise MeasurementError(f"{when * 1e9:.2f} ns lies outside the run")
    return float(np.interp(when, time, values))


def first_after(times, start, end=np.inf, what="edge"):
    found = times[(times > start) & (times < end)]
    if not len(found):
        raise MeasurementError(f"no {what} between {start * 1e9:.2f} and {end * 1e9:.2f} ns")
    return float(found[0])


class Run:
    """One rawfile with the phase edges found at vdd / 2."""

    def __init__(self, raw, label):
        self.label = label
        self.raw = raw
        self.time = raw.time
        if len(self.time) < 3 or np.any(np.diff(self.time) < 0):
            raise MeasurementError(f"{label}: the time vector is not a transient's")
        self.half = float(np.median(self.vector("vdd"))) / 2
        if not 0.7 < self.half < 1.1:
            raise MeasurementError(f"{label}: vdd of {2 * self.half:.3f} V is no supply of this design")
        self.phi1_rise = self.edges("phi1", True)
        self.phi1_fall = self.edges("phi1", False)
        self.phi2_rise = self.edges("phi2", True)
        self.phi2_fall = self.edges("phi2", False)
        x1p, x1n = self.vector("x1p"), self.vector("x1n")
        self.x1 = x1p - x1n

    def vector(self, name):
        try:
            return self.raw[f"v({name})"].real
        except RawfileError as error:
            # An extracted block is flat, so xint.xdac_p3.reference is xint.xdac_p3_reference there.
            instance, _, inner = name.partition(".")
            if "." not in inner:
                raise MeasurementError(f"{self.label}: {error}") from None
            try:
                return self.raw[f"v({instance}.{inner.replace('.', '_')})"].real
            except RawfileError:
                raise MeasurementError(f"{self.label}: {error}") from None

    def edges(self, name, rising):
        return crossings(self.time, self.vector(name), self.half, rising)

    def phase(self, index):
        """Edges around integration index: phi1 rise and fall, phi2 rise and fall, next phi1 rise.

        Integration n is the n-th rising edge of phi2. Each edge must follow the last;
        a missing edge, swapped or overlapping phases raise MeasurementError."""
        if index >= len(self.phi2_rise):
            raise MeasurementError(f"{self.label}: phi2 rises {len(self.phi2_rise)} times, integration {index} is missing")
        phi2_rise = float(self.phi2_rise[index])
        earlier = self.phi1_fall[self.phi1_fall < phi2_rise]
        if not len(earlier):
            raise MeasurementError(f"{self.label}: phi1 never falls before integration {index}")
        phi1_fall = float(earlier[-1])
        phi1_rise = float(self.phi1_rise[self.phi1_rise < phi1_fall][-1]) if np.any(self.phi1_rise < phi1_fall) else None
        if phi1_rise is None:
            raise MeasurementError(f"{self.label}: phi1 never rises before integration {index}")
        phi2_fall = first_after(self.phi2_fall, phi2_rise, what=f"fall of phi2 after integration {index}")
        next_rise = first_after(self.phi1_rise, phi1_fall, what=f"rise of phi1 after integration {index}")
        order = [("phi1 rises", phi1_rise), ("phi1 falls", phi1_fall), ("phi2 rises", phi2_rise),
                 ("phi2 falls", phi2_fall), ("phi1 rises again", next_rise)]
        for (first, t_first), (then, t_then) in zip(order, order[1:]):
            if t_then <= t_first:
                raise MeasurementError(f"{self.label}, integration {index}: {then} at {t_then * 1e9:.2f} ns, "
                                       f"not after {first} at {t_first * 1e9:.2f} ns (overlapping or swapped phases)")
        return phi1_rise, phi1_fall, phi2_rise, phi2_fall, next_rise


def phase_widths(run, indices):
    """The narrowest phi1, g1, phi2 and g2 over the given integrations, in ns.

    The strobe must lie inside g1; with phi1 and phi2 swapped it lies in what then reads as g2."""
    strobe_rise, strobe_fall = run.edges("strobe", True), run.edges("strobe", False)
    widths = {"phi1_ns": [], "g1_ns": [], "phi2_ns": [], "g2_ns": []}
    for index in indices:
        phi1_rise, phi1_fall, phi2_rise, phi2_fall, next_rise = run.phase(index)
        rise = first_after(strobe_rise, phi1_fall - 1e-12, phi2_rise, f"strobe rise inside g1 of integration {index}")
        fall = first_after(strobe_fall, rise, phi2_rise + 1e-12, f"strobe fall inside g1 of integration {index}")
        if rise < phi1_fall or fall > phi2_rise:
            raise MeasurementError(f"strobe of integration {index} is not inside g1")
        widths["phi1_ns"].append(phi1_fall - phi1_rise)
        widths["g1_ns"].append(phi2_rise - phi1_fall)
        widths["phi2_ns"].append(phi2_fall - phi2_rise)
        widths["g2_ns"].append(next_rise - phi2_fall)
    return {name: min(values) * 1e9 for name, values in widths.items()}


def settling_error(clocked, stretched, indices=STEPS):
    """Worst settling error in percent of the step, and the steps in volts."""
    errors, steps = [], []
    for index in indices:
        _, _, rise, fall, _ = clocked.phase(index)
        when = rise + SETTLE_NS * 1e-9
        if when >= fall:
            raise MeasurementError(f"phi2 of integration {index} lasts {(fall - rise) * 1e9:.2f} ns, "
                                   f"less than the {SETTLE_NS:g} ns settling point")
        reached = value_at(clocked.time, clocked.x1, when)
        _, _, long_rise, long_fall, _ = stretched.phase(index)
        if long_fall - long_rise < 3 * SETTLE_NS * 1e-9:
            raise MeasurementError(f"stretched phi2 of integration {index} lasts only {(long_fall - long_rise) * 1e9:.1f} ns")
        start = value_at(stretched.time, stretched.x1, long_rise)
        final = value_at(stretched.time, stretched.x1, long_fall - 1e-9)
        earlier = value_at(stretched.time, stretched.x1, long_fall - 1e-9 - SETTLE_NS * 1e-9)
        step = final - start
        if abs(step) < MIN_STEP:
            raise MeasurementError(f"integration {index} moves x1 by only {step * 1e3:.1f} mV")
        if abs(final - earlier) > QUIET_PCT / 100 * abs(step):
            raise MeasurementError(f"x1 still moves {(final - earlier) * 1e3:.3f} mV at the end of the stretched "
                                   f"phi2 of integration {index}, so it has not settled")
        errors.append(abs(reached - final) / abs(step) * 100)
        steps.append(step)
    if len(steps) == 2 and np.sign(steps[0]) == np.sign(steps[1]):
        raise MeasurementError(f"both measured steps go the same way ({steps[0] * 1e3:.0f} and {steps[1] * 1e3:.0f} mV)")
    return max(errors), steps


def x1_peak(clocked, indices=STEPS):
    """Largest |x1| from the rise of phi2 to the next rise of phi1 in the measured integrations, in V.

    x1 steps between about -1 and +1 step there, so a peak well past the larger step end
    means that the DAC's and Cs1's charge reached the summing node at different times."""
    peak = 0.0
    for index in indices:
        _, _, rise, _, next_rise = clocked.phase(index)
        inside = (clocked.time >= rise) & (clocked.time <= next_rise)
        if not inside.any():
            raise MeasurementError(f"no timepoint in integration {index}")
        peak = max(peak, float(np.max(np.abs(clocked.x1[inside]))))
    return peak


def offset_and_gain(stretched):
    """First integrator's input-referred offset in V and its charge-transfer gain, from the settled x1
    after the second to fourth integrations of the stretched run.

    Each integration moves x1 by gain (u - v) + offset, and u - v is -4U, +4U, -4U there, so the
    offset is (d1 + 2 d2 + d3) / 4 and the gain (2 d2 - d1 - d3) / 16U. A gain below zero means
    that x1 moves against u - v."""
    settled = []
    for index in range(len(CHARGES)):
        _, _, _, fall, _ = stretched.phase(index)
        settled.append(value_at(stretched.time, stretched.x1, fall - 1e-9))
    d1, d2, d3 = np.diff(settled)
    if not np.sign(d1) == np.sign(d3) == -np.sign(d2):
        raise MeasurementError(f"x1 moved by {d1 * 1e3:.1f}, {d2 * 1e3:.1f} and {d3 * 1e3:.1f} mV, which do not "
                               f"alternate as u - v does")
    return (d1 + 2 * d2 + d3) / 4, (2 * d2 - d1 - d3) / (16 * UNIT)


def comparator_delays(run, indices=DECISIONS, every=True):
    """Per clock: (time from phi1's fall to the comparator's decision, strobe to decision), in s.

    The decision is the first crossing of q or q_b after the strobe rises and before phi2
    rises. With every, a clock without one fails; otherwise it is left out."""
    strobe_rise = run.edges("strobe", True)
    decided = np.sort(np.concatenate([run.edges("q", True), run.edges("q", False)]))
    found = {}
    for index in indices:
        _, phi1_fall, phi2_rise, _, _ = run.phase(index)
        strobe = first_after(strobe_rise, phi1_fall - 1e-12, phi2_rise, f"strobe rise in clock {index}")
        after = decided[(decided > strobe) & (decided < phi2_rise)]
        if not len(after):
            if every:
                raise MeasurementError(f"the comparator's output does not move between the strobe and phi2 in clock {index}")
            continue
        found[index] = (after[0] - phi1_fall, after[0] - strobe)
    return found


def strobe_gating(run, indices=DECISIONS):
    """Per clock: from the clock generator's strobe to the quantizer's own comparator clock, in s.

    The quantizer holds its comparators' clock until its u samplers' gates are down, so its
    decision comes this much later than the bench comparator's, which the strobe clocks."""
    strobe_rise, decide_rise = run.edges("strobe", True), run.edges(QUANTIZER_CLOCK, True)
    found = {}
    for index in indices:
        _, phi1_fall, phi2_rise, _, _ = run.phase(index)
        strobe = first_after(strobe_rise, phi1_fall - 1e-12, phi2_rise, f"strobe rise in clock {index}")
        found[index] = first_after(decide_rise, strobe, phi2_rise, f"quantizer clock rise in clock {index}") - strobe
    return found


def dac_driver_delay(run, indices=DECISIONS):
    """From an edge of the sel port to the slower DAC unit's reference node crossing mid-reference, in s.

    The reference node must have moved before phi2d joins it to the plate."""
    sel_edges = np.sort(np.concatenate([run.edges("sel3", True), run.edges("sel3", False)]))
    delay = 0.0
    for unit in ("xint.xdac_p3", "xint.xdac_n3"):
        reference = run.vector(f"{unit}.reference")
        middle = (REFERENCE_HIGH + REFERENCE_LOW) / 2
        moved = np.sort(np.concatenate([crossings(run.time, reference, middle, True),
                                        crossings(run.time, reference, middle, False)]))
        for index in indices:
            _, phi1_fall, phi2_rise, _, _ = run.phase(index)
            sel = first_after(sel_edges, phi1_fall, phi2_rise, f"sel3 edge in g1 of clock {index}")
            delay = max(delay, first_after(moved, sel, what=f"{unit} reference edge after sel3 in clock {index}") - sel)
    return delay


def measure(clocked, stretched, sample=False):
    """Every figure, from the two runs. sample: a mismatch run, where the comparator's offset
    may exceed 1 mV so that it repeats a decision and gives no edge to time."""
    widths = phase_widths(clocked, DECISIONS)
    phase_widths(stretched, STEPS)
    error_pct, steps = settling_error(clocked, stretched)
    figures = {"error_pct": error_pct, "settled": 1 if error_pct <= SETTLED_PCT else 0} | widths
    delays = comparator_delays(clocked, every=not sample)
    if delays:
        dac = dac_driver_delay(clocked)
        gating = strobe_gating(clocked, tuple(delays))
        margins = []
        for index, (from_phi1, _) in delays.items():
            _, phi1_fall, phi2_rise, _, _ = clocked.phase(index)
            margins.append((phi2_rise - phi1_fall) - from_phi1 - gating[index] - DWA_NS * 1e-9 - dac)
        figures["comparator_ns"] = max(strobe for _, strobe in delays.values()) * 1e9
        figures["strobe_gating_ns"] = max(gating.values()) * 1e9
        figures["dac_driver_ns"] = dac * 1e9
        figures["window_margin_ns"] = min(margins) * 1e9
    figures["step_down_mv"], figures["step_up_mv"] = (step * 1e3 for step in sorted(steps))
    figures["x1_peak_mv"] = x1_peak(clocked) * 1e3
    offset, gain = offset_and_gain(stretched)
    figures["offset_mv"], figures["integrator_gain"] = offset * 1e3, gain
    return figures


def switch_figures(clocked, deck):
    """Gate stress over every thin-oxide device of the deck, and the boosted phases' plateaus.

    gate_overstress_v is the largest gate-to-source or gate-to-drain voltage less vdd."""
    vdd = 2 * clocked.half
    try:
        worst, where = gate_stress(clocked.raw, devices(deck))
        lows, highs = zip(*(boosted_plateau(clocked.time, clocked.vector(boosted), clocked.vector(plain), clocked.half)
                            for boosted, plain in (("phi1d_boost", "phi1d"), ("phi2d_boost", "phi2d"))))
    except (NetlistError, StressError) as error:
        raise MeasurementError(str(error)) from None
    figures = {"gate_overstress_v": worst - vdd, "boost_low_v": min(lows), "boost_high_v": max(highs)}
    return figures, where


def load(folder):
    runs = []
    for name, label in ((CLOCKED, "clocked run"), (STRETCHED, "stretched run")):
        try:
            runs.append(Run(read_rawfile(Path(folder) / name), label))
        except RawfileError as error:
            raise MeasurementError(str(error)) from None
    return runs


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("settling: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    try:
        clocked, stretched = load(folder)
        figures = measure(clocked, stretched, sample=sample)
        stress, where = switch_figures(clocked, Path(folder) / "run.sp")
    except MeasurementError as error:
        print(f"settling: {error}", file=sys.stderr)
        return 1
    if "window_margin_ns" not in figures:
        print("settling: the comparator repeated its decision in every clock of this mismatch sample, "
              "so the window is not measured here")
    stressed = "over" if stress["gate_overstress_v"] > OXIDE_MARGIN else "within"
    print(f"settling: the largest gate voltage, on {where}, is {stressed} vdd + {OXIDE_MARGIN} V")
    for name, value in (figures | stress).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
