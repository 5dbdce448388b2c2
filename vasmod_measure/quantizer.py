"""Quantizer trip points and comparator delays, from one transient with the search in the loop.

benches/sar_controller.sv drives a bench DAC on the differential u input while x1 = x2 = 0.
For each comparator in turn it makes 9 successive-approximation decisions in a 128 mV
window around the ideal threshold, then applies the trip point plus and minus 1 mV. The
figures here come from the rawfile alone: y and each decision are read at the strobe
edges, and a comparator's trip point is the middle of the bracket between the highest
search trial that read 0 and the lowest that read 1.
"""

import sys
from pathlib import Path

import numpy as np

from .ngspice import XSPICE_TRTOL, command_bench
from .waveform import crossings

PERIOD = 50e-9
CLOCK_START = 5e-9
COMPARATORS = 7
IDLE_DECISIONS = 2
SEARCH_STEPS = 9
DELAY_STEPS = 2  # trip + 1 mV and trip - 1 mV, in either order
STEPS_PER_COMPARATOR = SEARCH_STEPS + DELAY_STEPS
DECISIONS = IDLE_DECISIONS + COMPARATORS * STEPS_PER_COMPARATOR
DAC_BITS = 15
DAC_LSB = 62.5e-6
SEARCH_RESOLUTION = 4 * DAC_LSB  # 0.25 mV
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


def trip_point(levels, decided):
    """Middle of the bracket between the highest level read as 0 and the lowest read as 1."""
    levels = np.asarray(levels, dtype=float)
    decided = np.asarray(decided, dtype=bool)
    if decided.all() or not decided.any():
        raise MeasurementError(f"the comparator read {int(decided[0])} at every trial from "
                               f"{levels.min() * 1e3:.1f} to {levels.max() * 1e3:.1f} mV; it never trips")
    lower = levels[~decided].max()
    upper = levels[decided].min()
    if lower >= upper:
        raise MeasurementError(f"decisions are not monotonic: 0 at {lower * 1e3:.4f} mV, "
                               f"1 at {upper * 1e3:.4f} mV")
    if upper - lower > 1.5 * SEARCH_RESOLUTION:
        raise MeasurementError(f"the search ended with a bracket of {(upper - lower) * 1e3:.3f} mV")
    return (lower + upper) / 2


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
    """Offset in steps and delay in seconds of one comparator, with its trip point.

    Each delay step must move the SR latch: the output that rises is timed from the strobe edge.
    """
    search, delay_steps = schedule(comparator)
    decided = held_decisions(time, q, edges[search], half)
    trip = trip_point(y_at_edges[search], decided)
    delays = {}
    for index in delay_steps:
        overdrive = y_at_edges[index] - trip
        if abs(abs(overdrive) - OVERDRIVE) > OVERDRIVE_TOLERANCE:
            raise MeasurementError(f"comparator {comparator}: a delay step lies {overdrive * 1e3:+.3f} mV from "
                                   f"the trip point, not 1 mV")
        before, after = held_decisions(time, q, edges[[index - 1, index]], half)
        wanted = overdrive > 0
        if after != wanted or before == wanted:
            raise MeasurementError(f"comparator {comparator}: at {overdrive * 1e3:+.1f} mV from its trip point "
                                   f"the latch went from {int(before)} to {int(after)}, not to {int(wanted)} "
                                   f"from {int(not wanted)}")
        delays[wanted] = rise_delay(time, q if wanted else q_b, edges[index], half)
    if len(delays) != 2:
        raise MeasurementError(f"comparator {comparator}: both delay steps went the same way")
    offset = abs(trip - ideal_threshold(comparator, step)) / step
    return offset, worst(delays.values()), trip


def measure(raw, vdd):
    time = raw.time
    if len(time) < 3 or np.any(np.diff(time) < 0):
        raise MeasurementError("the time vector is not a transient's")
    half = vdd / 2
    edges = strobe_edges(time, raw.real("v(strobe)"), half)
    y = (raw.real("v(up)") - raw.real("v(un)") + raw.real("v(x1p)") - raw.real("v(x1n)")
         + raw.real("v(x2p)") - raw.real("v(x2n)"))
    y_at_edges = sample(time, y, edges)

    figures = {}
    offsets, delays = [], []
    for comparator in range(COMPARATORS):
        q = raw.real(f"v(therm{comparator})")
        q_b = raw.real(f"v(xdut.therm_b{comparator})")
        offset, delay, trip = comparator_figures(time, y_at_edges, edges, q, q_b, comparator, half)
        offsets.append(offset)
        delays.append(delay)
        figures[f"offset_steps_c{comparator}"] = offset
        figures[f"delay_ns_c{comparator}"] = delay * 1e9
        figures[f"trip_mv_c{comparator}"] = trip * 1e3

    start, stop = edges[IDLE_DECISIONS], edges[-1]
    inside = (time >= start) & (time <= stop)
    power = 0.0
    for voltage, current in (("v(vdd_quantizer)", "i(vquantizer)"), ("v(vrefp)", "i(vrefp_source)"),
                             ("v(vrefn)", "i(vrefn_source)")):
        drawn = -raw.real(voltage)[inside] * raw.real(current)[inside]
        power += np.trapezoid(drawn, time[inside]) / (time[inside][-1] - time[inside][0])

    figures = {"offset_steps": worst(offsets), "delay_ns": worst(delays) * 1e9, "power_mw": power * 1e3,
               **figures}
    return figures


def dac_lines():
    """Series sources that add up the DAC bits into the differential u at node dac_sum."""
    lines = [f"vdac_base dac0 0 {-(2 ** (DAC_BITS - 1)) * DAC_LSB:.6g}"]
    for bit in range(DAC_BITS):
        top = "dac_sum" if bit == DAC_BITS - 1 else f"dac{bit + 1}"
        lines.append(f"edac{bit} {top} dac{bit} code{bit} 0 {(2 ** bit) * DAC_LSB:.6g}")
    return "\n".join(lines)


def deck(header, netlist, vvp, vdd):
    stop = CLOCK_START + PERIOD * (DECISIONS + 1.5)
    therms = " ".join(f"therm{index}" for index in reversed(range(COMPARATORS)))
    logic_therms = " ".join(f"logic_therm{index}" for index in reversed(range(COMPARATORS)))
    logic_code = " ".join(f"logic_code{bit}" for bit in reversed(range(DAC_BITS)))
    code = " ".join(f"code{bit}" for bit in reversed(range(DAC_BITS)))
    saved = " ".join([f"v(therm{index}) v(xdut.therm_b{index})" for index in range(COMPARATORS)])
    return f"""quantizer trip points and comparator delays, search controller in the loop
.include {header}
.include {netlist}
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

* 20 MHz clock, 0.2 ns edges, 50 ohm
vclk_source clk_bench 0 pulse(0 {vdd} {CLOCK_START:.4g} 0.2n 0.2n 24.8n {PERIOD:.4g})
rclk clk_bench clk 50
xclock clk vcm phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b phi1d_boost phi2d_boost strobe
+ vdd 0 clockgen

* x1 = x2 = 0, from the integrator outputs' impedance
vx_source x_bench 0 {VCM}
rx1p x_bench x1p 100
rx1n x_bench x1n 100
rx2p x_bench x2p 100
rx2n x_bench x2n 100

* search controller
abridge_in [strobe {therms}] [logic_strobe {logic_therms}] to_logic
.model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=0.1n fall_delay=0.1n
acontroller [logic_strobe {logic_therms}] [{logic_code}] controller
.model controller d_cosim simulation="ivlng" sim_args=["{vvp.name}"]
abridge_out [{logic_code}] [{code}] to_analog
.model to_analog dac_bridge out_low=0 out_high=1 t_rise=0.2n t_fall=0.2n

* bench DAC: u = (code - 2^14) x 62.5 uV, split evenly between the two sides
{dac_lines()}
eu_p u_p_bench vcm_bench dac_sum 0 0.5
eu_n u_n_bench vcm_bench dac_sum 0 -0.5
ru_p u_p_bench u_p_source 50
ru_n u_n_bench u_n_source 50

* u switches, as the first integrator's: the input in phi1d and vcm in phi2d
xsample_p up phi1d_boost u_p_source 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
xsample_n un phi1d_boost u_n_source 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
xclear_p up phi2d_boost vcm 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xclear_n un phi2d_boost vcm 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
cwire_up up 0 20f
cwire_un un 0 20f

xdut up un x1p x1n x2p x2n vcm vrefp vrefn
+ phi1d phi1d_b phi2 phi2_b phi2d phi2d_b phi1d_boost phi2d_boost strobe
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 vdd_quantizer 0 quantizer

{XSPICE_TRTOL}

.save v(strobe) v(up) v(un) v(x1p) v(x1n) v(x2p) v(x2n) {saved}
.save v(vdd_quantizer) v(vrefp) v(vrefn) i(vquantizer) i(vrefp_source) i(vrefn_source)
.tran 0.1n {stop:.6g} 0 1n
.end
"""


def main():
    logic = [ROOT / "benches" / "sar_controller.sv"]
    return command_bench("quantizer", logic, deck, measure, MeasurementError)


if __name__ == "__main__":
    sys.exit(main())
