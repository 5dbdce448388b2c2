"""Quantizer trip points and comparator delays, from one transient with the search in the loop.

The quantizer is driven as the analog top drives it. benches/sar_controller.sv sets a bench
DAC, which reaches u through the first integrator's input switches with Cs1 and the DAC
units on the node. The two integrators hold x1 and x2 near zero: their transfer switches
stay open, so each OTA keeps its hold configuration through every clock. For each
comparator in turn the controller makes 8 successive-approximation decisions of 1 mV
resolution in a 256 mV window that starts at the ideal threshold, then applies its result
plus and minus 1 mV. The figures here come from the rawfile alone: y and each decision are
read at the strobe edges. A comparator's trip point is the search's result as run, the
middle of the two delay steps' levels. Decisions that disagree with each other or with that
result by up to 0.5 mV are printed as a figure of their own, and more fails the run. A
comparator that does not trip inside the window gets the window's edge as its trip point
and half a clock as its delay, both past their limits, and so does a delay step whose latch
does not go where its overdrive sends it.
"""

import sys
from pathlib import Path

import numpy as np

from .netlist import NetlistError, flatten
from .ngspice import XSPICE_TRTOL, command_bench
from .overstress import StressError, gate_stress, nodes_of
from .waveform import crossings

PERIOD = 50e-9
CLOCK_START = 5e-9
COMPARATORS = 7
IDLE_DECISIONS = 2
SEARCH_STEPS = 8
LOWEST_BIT = 4  # 16 DAC steps, 1 mV
DELAY_STEPS = 2  # trip + 1 mV and trip - 1 mV, in either order
STEPS_PER_COMPARATOR = SEARCH_STEPS + DELAY_STEPS
DECISIONS = IDLE_DECISIONS + COMPARATORS * STEPS_PER_COMPARATOR
DAC_BITS = 15
DAC_LSB = 62.5e-6
SEARCH_RESOLUTION = 2 ** LOWEST_BIT * DAC_LSB  # 1 mV
WINDOW = 2 ** (SEARCH_STEPS + LOWEST_BIT) * DAC_LSB  # 256 mV, half of it either side of the ideal threshold
DISAGREEMENT_LIMIT = 0.5e-3  # 57 times under the offset limit at y
NO_DECISION = 25e-9  # the delay of a comparator that never trips: half a clock
OVERDRIVE = 1e-3
OVERDRIVE_TOLERANCE = 0.1e-3
VCM = 0.9
VREFP = 1.3
VREFN = 0.5
STEP = 2 * (VREFP - VREFN) / 7  # 2U at y, 229 mV
DECISION_READ = 0.8  # share of a period after the strobe edge where a held decision is read

ROOT = Path(__file__).resolve().parent.parent


class MeasurementError(Exception):
    pass


def ideal_threshold(comparator, step=STEP):
    return (comparator - 3) * step


def schedule(comparator):
    """Decision indices of one comparator: its search trials, then its two delay steps."""
    first = IDLE_DECISIONS + comparator * STEPS_PER_COMPARATOR
    search = list(range(first, first + SEARCH_STEPS))
    return search, [first + SEARCH_STEPS, first + SEARCH_STEPS + 1]



def sample(time, values, at):
    at = np.atleast_1d(at)
    if at.min() < time[0] or at.max() > time[-1]:
        raise MeasurementError(f"a sample at {at.max() * 1e9:.2f} ns lies outside the run, which ends at "
                               f"{time[-1] * 1e9:.2f} ns")
    return np.interp(at, time, values)


def strobe_edges(time, strobe, half, count=DECISIONS):
    edges = crossings(time, strobe, half, rising=True)
    if len(edges) < count:
        raise MeasurementError(f"{len(edges)} strobe edges in the run, {count} needed")
    spacing = np.diff(edges[:count])
    if np.any(np.abs(spacing - PERIOD) > 0.05 * PERIOD):
        raise MeasurementError("the strobe edges are not one clock apart")
    return edges[:count]


def held_decisions(time, output, edges, half):
    """What the SR latch holds after each decision, read late in the clock."""
    return sample(time, output, edges + DECISION_READ * PERIOD) > half


def disagreement(levels, decided, trip):
    """How far the decisions contradict each other or the trip point, 0 when they agree.

    A trial read 0 says the trip lies above it, a trial read 1 says it lies at or below it."""
    levels = np.asarray(levels, dtype=float)
    decided = np.asarray(decided, dtype=bool)
    lower = max(levels[~decided].max(initial=-np.inf), trip)
    upper = min(levels[decided].min(initial=np.inf), trip)
    return max(0.0, lower - upper)


def trip_point(levels, decided, threshold=None, result=None):
    """The search's result as run, or without it the middle of the bracket between the
    highest level read as 0 and the lowest read as 1.

    A comparator that reads the same at every trial trips outside the window that starts at
    threshold, and gets the window's edge on that side. Without threshold it fails. So do
    decisions that disagree by more than DISAGREEMENT_LIMIT, and a bracket that is wider than
    the resolution by more than twice that."""
    levels = np.asarray(levels, dtype=float)
    decided = np.asarray(decided, dtype=bool)
    if decided.all() or not decided.any():
        if threshold is None:
            raise MeasurementError(f"the comparator read {int(decided[0])} at every trial from "
                                   f"{levels.min() * 1e3:.1f} to {levels.max() * 1e3:.1f} mV; it never trips")
        return threshold - WINDOW / 2 if decided.all() else threshold + WINDOW / 2
    lower = levels[~decided].max()
    upper = levels[decided].min()
    trip = (lower + upper) / 2 if result is None else result
    spread = disagreement(levels, decided, trip)
    if spread > DISAGREEMENT_LIMIT:
        raise MeasurementError(f"decisions disagree by {spread * 1e3:.3f} mV, more than "
                               f"{DISAGREEMENT_LIMIT * 1e3:.1f} mV: 0 at {lower * 1e3:.4f} mV, 1 at "
                               f"{upper * 1e3:.4f} mV, trip point {trip * 1e3:.4f} mV")
    if upper - lower > SEARCH_RESOLUTION + 2 * DISAGREEMENT_LIMIT:
        raise MeasurementError(f"the search ended with a bracket of {(upper - lower) * 1e3:.3f} mV")
    return trip


def rise_delay(time, output, edge, half, window=PERIOD / 2):
    """From the strobe edge to the output's first rise through vdd / 2 within the window."""
    rises = crossings(time, output, half, rising=True)
    found = rises[(rises > edge) & (rises < edge + window)]
    if not len(found):
        raise MeasurementError(f"no rise within {window * 1e9:.0f} ns of the strobe edge at {edge * 1e9:.2f} ns")
    return float(found[0] - edge)


def worst(values):
    values = list(values)
    if not values:
        raise MeasurementError("no values to pick from")
    return max(values)


def comparator_figures(time, y_at_edges, edges, q, q_b, comparator, half, step=STEP):
    """Offset in steps, delay in seconds, trip point and disagreement of one comparator.

    Each delay step must move the SR latch: the output that rises is timed from the strobe edge.
    A delay step whose latch stays or goes the wrong way gives the no-decision delay.
    A search that read the same at every trial ends at the window's last code. Where both
    delay steps then move the latch as sent, the trip lies between them, inside the levels
    that the search reached on y, and the search's result stands. Otherwise the comparator
    gets the window's edge and the no-decision delay.
    """
    search, delay_steps = schedule(comparator)
    decided = held_decisions(time, q, edges[search], half)
    threshold = ideal_threshold(comparator, step)
    result = float(np.mean(y_at_edges[delay_steps]))
    if decided.all() or not decided.any():
        delay = step_delays(time, y_at_edges, edges, q, q_b, comparator, half, result, quiet=True)
        if delay is None:
            trip = trip_point(y_at_edges[search], decided, threshold)
            return abs(trip - threshold) / step, NO_DECISION, trip, 0.0
        spread = disagreement(y_at_edges[search], decided, result)
        if spread > DISAGREEMENT_LIMIT:
            raise MeasurementError(f"comparator {comparator}: decisions disagree by {spread * 1e3:.3f} mV with the "
                                   f"delay steps' trip point {result * 1e3:.4f} mV")
        return abs(result - threshold) / step, delay, result, spread
    trip = trip_point(y_at_edges[search], decided, threshold, result)
    spread = disagreement(y_at_edges[search], decided, trip)
    offset = abs(trip - threshold) / step
    delay = step_delays(time, y_at_edges, edges, q, q_b, comparator, half, trip)
    return offset, NO_DECISION if delay is None else delay, trip, spread


def step_delays(time, y_at_edges, edges, q, q_b, comparator, half, trip, quiet=False):
    """The slower of the two delay steps, or None where one does not move the latch as sent."""
    _, delay_steps = schedule(comparator)
    delays = {}
    for index in delay_steps:
        overdrive = y_at_edges[index] - trip
        if abs(abs(overdrive) - OVERDRIVE) > OVERDRIVE_TOLERANCE:
            raise MeasurementError(f"comparator {comparator}: a delay step lies {overdrive * 1e3:+.3f} mV from "
                                   f"the trip point, not 1 mV")
        before, after = held_decisions(time, q, edges[[index - 1, index]], half)
        wanted = overdrive > 0
        if after != wanted or before == wanted:
            if not quiet:
                print(f"quantizer: comparator {comparator}: at {overdrive * 1e3:+.1f} mV from its trip point the "
                      f"latch went from {int(before)} to {int(after)}, not to {int(wanted)} from {int(not wanted)}; "
                      f"its delay is taken as {NO_DECISION * 1e9:.0f} ns", file=sys.stderr)
            return None
        delays[wanted] = rise_delay(time, q if wanted else q_b, edges[index], half)
    if len(delays) != 2:
        if not quiet:
            print(f"quantizer: comparator {comparator}: both delay steps went the same way; its delay is taken as "
                  f"{NO_DECISION * 1e9:.0f} ns", file=sys.stderr)
        return None
    return worst(delays.values())


def measure(raw, vdd, stressed=()):
    """Figures of one run. With stressed devices it adds the largest gate stress among them, less vdd."""
    time = raw.time
    if len(time) < 3 or np.any(np.diff(time) < 0):
        raise MeasurementError("the time vector is not a transient's")
    half = vdd / 2
    edges = strobe_edges(time, raw.real("v(strobe)"), half)
    y = (raw.real("v(up)") - raw.real("v(un)") + raw.real("v(x1p)") - raw.real("v(x1n)")
         + raw.real("v(x2p)") - raw.real("v(x2n)"))
    y_at_edges = sample(time, y, edges)

    figures = {}
    offsets, delays, spreads = [], [], []
    for comparator in range(COMPARATORS):
        q = raw.real(f"v(therm{comparator})")
        q_b = raw.real(f"v(xdut.therm_b{comparator})")
        offset, delay, trip, spread = comparator_figures(time, y_at_edges, edges, q, q_b, comparator, half)
        offsets.append(offset)
        delays.append(delay)
        spreads.append(spread)
        figures[f"offset_steps_c{comparator}"] = offset
        figures[f"delay_ns_c{comparator}"] = delay * 1e9
        figures[f"trip_mv_c{comparator}"] = trip * 1e3
        figures[f"disagreement_mv_c{comparator}"] = spread * 1e3

    start, stop = edges[IDLE_DECISIONS], edges[-1]
    inside = (time >= start) & (time <= stop)
    power = 0.0
    for voltage, current in (("v(vdd_quantizer)", "i(vquantizer)"), ("v(vrefp)", "i(vrefp_source)"),
                             ("v(vrefn)", "i(vrefn_source)")):
        drawn = -raw.real(voltage)[inside] * raw.real(current)[inside]
        power += np.trapezoid(drawn, time[inside]) / (time[inside][-1] - time[inside][0])

    figures = {"offset_steps": worst(offsets), "delay_ns": worst(delays) * 1e9, "power_mw": power * 1e3,
               "disagreement_mv": worst(spreads) * 1e3, **figures}
    if stressed:
        try:
            stress, where = gate_stress(raw, stressed)
        except StressError as error:
            raise MeasurementError(str(error)) from None
        figures["bootstrap_overstress_v"] = stress - vdd
        print(f"quantizer: largest gate stress in the u samplers' bootstraps at {where}", file=sys.stderr)
    return figures


def dac_lines():
    """Series sources that add up the DAC bits into the differential u at node dac_sum."""
    lines = [f"vdac_base dac0 0 {-(2 ** (DAC_BITS - 1)) * DAC_LSB:.6g}"]
    for bit in range(DAC_BITS):
        top = "dac_sum" if bit == DAC_BITS - 1 else f"dac{bit + 1}"
        lines.append(f"edac{bit} {top} dac{bit} code{bit} 0 {(2 ** bit) * DAC_LSB:.6g}")
    return "\n".join(lines)


# Options after the header, for this bench alone. At reltol = 3e-4 a run costs two thirds of
# one at the configuration's 1e-4, every trip stays within one search step of 1 mV and every
# delay within 0.035 ns; Gear's method at 1e-3 made the delays up to 0.17 ns shorter.
OPTIONS = "reltol=3e-4"
SUMMING_LEVEL = 0.3  # vcmi, where the integrators' summing nodes start
DUT = ("xdut up un x1p x1n x2p x2n vcm vrefp vrefn\n"
       "+ phi1d phi1d_b phi2 phi2_b phi2d phi2d_b phi1d_boost phi2d_boost strobe\n"
       "+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 vdd_quantizer 0 quantizer")


def stressed_devices():
    """The bootstraps' devices and the u samplers that their gates drive."""
    circuit = f".include {ROOT / 'cells' / 'quantizer.spice'}\n{DUT}\n"
    try:
        devices, cells = flatten(circuit, ROOT)
    except NetlistError as error:
        raise MeasurementError(str(error)) from None
    bootstraps = tuple(path + "." for path, cell in cells.items() if cell == "quantizer_bootstrap")
    scope = [device for device in devices
             if device.name.startswith(bootstraps) or device.name.rsplit(".", 1)[-1] in ("xsample_up", "xsample_un")]
    if not scope:
        raise MeasurementError("the quantizer has no bootstrapped u sampler")
    return scope


def deck(header, netlist, vvp, vdd, stressed=()):
    stop = CLOCK_START + PERIOD * (DECISIONS + 0.5)
    therms = " ".join(f"therm{index}" for index in reversed(range(COMPARATORS)))
    logic_therms = " ".join(f"logic_therm{index}" for index in reversed(range(COMPARATORS)))
    logic_code = " ".join(f"logic_code{bit}" for bit in reversed(range(DAC_BITS)))
    code = " ".join(f"code{bit}" for bit in reversed(range(DAC_BITS)))
    saved = " ".join([f"v(therm{index}) v(xdut.therm_b{index})" for index in range(COMPARATORS)])
    stress_nodes = " ".join(f"v({node})" for node in nodes_of(stressed))
    options = f".option {OPTIONS}" if OPTIONS else ""
    held = " ".join(f"v({node})=" + (f"{SUMMING_LEVEL}" if "summing" in node else f"{VCM}")
                    for node in ("xint1.summing_p", "xint1.summing_n", "xint2.summing_p", "xint2.summing_n",
                                 "x1p", "x1n", "x2p", "x2n"))
    stress_save = f".save {stress_nodes}" if stress_nodes else ""
    return f"""quantizer trip points and comparator delays, search controller in the loop
.include {header}
{options}
.include {netlist}
.include {ROOT / 'cells' / 'integrator1.spice'}
.include {ROOT / 'cells' / 'integrator2.spice'}
.include {ROOT / 'cells' / 'quantizer.spice'}

* supplies and references; the quantizer has its own supply for its power
vsupply vdd 0 {vdd}
vquantizer vdd_quantizer 0 {vdd}
vrefp_source vrefp_bench 0 {VREFP}
rrefp vrefp_bench vrefp 10
vrefn_source vrefn_bench 0 {VREFN}
rrefn vrefn_bench vrefn 10
vcm_source vcm_bench 0 {VCM}
rcm vcm_bench vcm 10
ibench vdd ibias 20u
xbias ibias vcmi iota1 iota2 vdd 0 bias

* 20 MHz clock, 0.2 ns edges, 50 ohm
vclk_source clk_bench 0 pulse(0 {vdd} {CLOCK_START:.4g} 0.2n 0.2n 24.8n {PERIOD:.4g})
rclk clk_bench clk 50
xclock clk vcm phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b phi1d_boost phi2d_boost strobe
+ vdd 0 clockgen

* search controller
abridge_in [strobe {therms}] [logic_strobe {logic_therms}] to_logic
.model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=0.1n fall_delay=0.1n
acontroller [logic_strobe {logic_therms}] [{logic_code}] controller
.model controller d_cosim simulation="ivlng" sim_args=["{vvp.name}"]
abridge_out [{logic_code}] [{code}] to_analog
.model to_analog dac_bridge out_low=0 out_high=1 t_rise=0.2n t_fall=0.2n

* bench DAC: u = (code - 2^14) x 62.5 uV, split evenly between the two sides, 50 ohm a side
{dac_lines()}
eu_p u_p_bench vcm_bench dac_sum 0 0.5
eu_n u_n_bench vcm_bench dac_sum 0 -0.5
ru_p u_p_bench vinp 50
ru_n u_n_bench vinn 50

* u comes through the first integrator's bootstrapped switches, with Cs1 and the DAC on
* the node. Its phi2 stays low, so the transfer switches never close and OTA1 holds x1.
* sel selects four units; the DAC units sit at vcm whenever the quantizer decides.
xint1 vinp vinn up un x1p x1n x1p x1n vcm vcmi vrefp vrefn
+ vdd vdd vdd vdd 0 0 0 0
+ phi1 phi1_b phi1d phi1d_b 0 vdd phi2d phi2d_b phi1d_boost phi2d_boost iota1 vdd 0 integrator1

* The second integrator samples x1 in phi2 as in the top. Its phi1 stays low, so OTA2 holds x2.
xint2 x1p x1n x2p x2n x2p x2n vcm vcmi
+ 0 vdd phi1d phi1d_b phi2 phi2_b phi2d phi2d_b phi1d_boost phi2d_boost iota2 vdd 0 integrator2

* The summing nodes have no DC path, so the operating point starts them and the OTA
* outputs at their levels in phase.
.ic {held}

{DUT}

{XSPICE_TRTOL}

.save v(strobe) v(up) v(un) v(x1p) v(x1n) v(x2p) v(x2n) {saved}
.save v(vdd_quantizer) v(vrefp) v(vrefn) i(vquantizer) i(vrefp_source) i(vrefn_source)
{stress_save}
.tran 0.1n {stop:.6g} 0 1n
.end
"""


def main():
    logic = [ROOT / "benches" / "sar_controller.sv"]
    try:
        stressed = stressed_devices()
    except MeasurementError as error:
        print(f"quantizer: {error}", file=sys.stderr)
        return 1
    return command_bench("quantizer", logic, lambda *run: deck(*run, stressed=stressed),
                         lambda raw, vdd: measure(raw, vdd, stressed), MeasurementError)


if __name__ == "__main__":
    sys.exit(main())
