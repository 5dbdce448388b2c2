"""Whole modulator on transistors with the DWA logic cosimulated: mean code, start-up, power."""

import sys
from pathlib import Path

import numpy as np

from .netlist import NetlistError, flatten
from .ngspice import XSPICE_TRTOL, command_bench
from .overstress import StressError, boosted_plateau, boosted_scope, gate_stress, nodes_of

PERIOD = 50e-9
RAMP = 100e-9
CLOCKS = 288
SETTLE_CLOCKS = 32
INPUT_FS = 0.25
FULL_SCALE = 0.8
VCM = 0.9
VREFP = 1.3
VREFN = 0.5
CM_TOLERANCE = 0.05
LEVELS = 8

ROOT = Path(__file__).resolve().parent.parent
PORTS = ["vinp", "vinn", "vrefp", "vrefn", "vcm", "ibias", "clk", *(f"therm{index}" for index in range(7)),
         *(f"sel{unit}" for unit in range(8)), "phi1", "vdd", "0"]
UPPER_CELLS = ["integrator1", "integrator2", "quantizer", "vasmod"]
BOOSTED_PHASES = (("xdut.phi1d_boost", "xdut.phi1d"), ("xdut.phi2d_boost", "xdut.phi2d"))
# the summers' u samplers, gated by the quantizer's own bootstraps
BOOTSTRAPPED_GATES = ("xdut.xquantizer.gate_up", "xdut.xquantizer.gate_un")
# Looser than the configuration's reltol = 1e-4, at about half its CPU time a clock. Gear's
# method, because the trapezoidal rule at 1e-3 rang the booster's logic nodes 0.4 V past the
# rails, which the gate stress figure read as overstress. The design notes compare the runs.
TOLERANCE = ".option reltol=1e-3 method=gear"


class MeasurementError(Exception):
    pass


def clock_edges(count):
    """Rising edges of the bench clock, the first one a full period after the ramp."""
    return RAMP + PERIOD * (1 + np.arange(count))


def sample(time, wave, at):
    if np.any(np.diff(time) < 0):
        raise MeasurementError("the run's time axis goes backwards")
    if at[0] < time[0] or at[-1] > time[-1]:
        raise MeasurementError(f"a sample at {at[-1]:.3e} s lies outside the run, which ends at {time[-1]:.3e} s")
    return np.interp(at, time, wave)


def count_high(time, waves, at, vdd):
    """How many of the logic waves are high at each of the given times."""
    return sum((sample(time, wave, at) > vdd / 2).astype(int) for wave in waves)


def codes(time, therms, at, vdd):
    """Output level of each clock in full-scale units, from the thermometer outputs sampled at the given times."""
    ones = count_high(time, therms, at, vdd)
    return (2 * ones - (LEVELS - 1)) / (LEVELS - 1)


def check_selection(time, therms, sels, at, vdd):
    """Every clock must select as many DAC units as therm has ones.

    A change of the logic's output that the cosimulation loses leaves a unit selected or
    dropped, which shows up here instead of as a wrong mean code.
    """
    ones = count_high(time, therms, at, vdd)
    selected = count_high(time, sels, at, vdd)
    wrong = np.flatnonzero(ones != selected)
    if len(wrong):
        clock = wrong[0]
        raise MeasurementError(f"at clock {clock + 1} the DAC selects {selected[clock]} units for {ones[clock]} ones "
                               f"of therm ({len(wrong)} clocks disagree)")


def code_error(levels, input_fs):
    window = levels[SETTLE_CLOCKS:SETTLE_CLOCKS + 256]
    if len(window) < 256:
        raise MeasurementError(f"only {len(window)} clocks after start-up, 256 needed")
    return abs(window.mean() - input_fs), window.mean()


def startup_clocks(common_modes, vcm, tolerance=CM_TOLERANCE):
    """Clocks from the start of the ramp until every common mode stays within tolerance of vcm."""
    outside = np.zeros(len(common_modes[0]), dtype=bool)
    for mode in common_modes:
        outside |= np.abs(np.asarray(mode) - vcm) > tolerance
    if outside[-1]:
        raise MeasurementError("a common mode is still off vcm at the last clock")
    last_outside = np.flatnonzero(outside)
    first_good = last_outside[-1] + 1 if len(last_outside) else 0
    return first_good + 1 + RAMP / PERIOD


def mean_power(time, supplies, start, stop):
    """Mean power delivered by the given (voltage, source current) pairs between start and stop."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasurementError("no points inside the power window")
    total = 0.0
    for voltage, current in supplies:
        power = -np.asarray(voltage)[inside] * np.asarray(current)[inside]
        total += np.trapezoid(power, time[inside]) / (time[inside][-1] - time[inside][0])
    return total


def includes(header, netlist):
    cells = "\n".join(f".include {ROOT / 'cells' / (name + '.spice')}" for name in UPPER_CELLS)
    return f".include {header}\n.include {netlist}\n{cells}"


def stressed_devices(header, netlist):
    """The boosted and bootstrapped switches, and every device of the boosters and bootstraps.

    Only their nodes are saved, because every node of 288 clocks would fill gigabytes."""
    circuit = f"{includes(header, netlist)}\nxdut {' '.join(PORTS)} vasmod\n"
    try:
        devices, cells = flatten(circuit, ROOT)
    except NetlistError as error:
        raise MeasurementError(str(error)) from None
    scope = boosted_scope(devices, cells, {boosted for boosted, _ in BOOSTED_PHASES} | set(BOOTSTRAPPED_GATES))
    if not scope:
        raise MeasurementError("the netlist has no boosted or bootstrapped switch")
    return scope


def deck(header, netlist, vvp, vdd, stressed=()):
    differential = INPUT_FS * FULL_SCALE
    stop = RAMP + PERIOD * (CLOCKS + 1.2)
    ramp = f"{RAMP:.4g}"
    phases = {node for pair in BOOSTED_PHASES for node in pair}
    stress_nodes = "\n".join(f".save v({node})" for node in sorted(phases | set(nodes_of(stressed))))
    return f"""vasmod modulator, +{INPUT_FS} FS DC
{includes(header, netlist)}
{TOLERANCE}

* supplies and references ramp from zero
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vrefp_source vrefp_bench 0 pwl(0 0 {ramp} {VREFP})
rrefp vrefp_bench vrefp 10
vrefn_source vrefn_bench 0 pwl(0 0 {ramp} {VREFN})
rrefn vrefn_bench vrefn 10
vcm_source vcm_bench 0 pwl(0 0 {ramp} {VCM})
rcm vcm_bench vcm 10
ibias_source vdd ibias pwl(0 0 {ramp} 20u)

* input through 50 ohm
vinp_source vinp_bench 0 pwl(0 0 {ramp} {VCM + differential / 2})
rinp vinp_bench vinp 50
vinn_source vinn_bench 0 pwl(0 0 {ramp} {VCM - differential / 2})
rinn vinn_bench vinn 50

* 20 MHz clock, 0.2 ns edges, 50 ohm
vclk_source clk_bench 0 pulse(0 {vdd} {ramp} 0.2n 0.2n 24.8n 50n)
rclk clk_bench clk 50

* rst_n low through the ramp and one clock
vrst_source rst_n 0 pwl(0 0 {RAMP + PERIOD:.4g} 0 {RAMP + PERIOD + 0.2e-9:.4g} {vdd})
vdwa_en dwa_en 0 {vdd}

xdut {' '.join(PORTS)} vasmod

* DWA logic through one-threshold bridges. The 1.5 ns budget from therm to sel is the input
* bridge's 0.5 ns, the wrapper's 0.4 ns, d_cosim's 0.3 ns and the output ramp's 0.3 ns. With
* d_cosim's default 1 ns and no wrapper delay, changes of sel were lost, and with 1 ps
* Icarus was asked to go back in time.
abridge_in [phi1 rst_n dwa_en therm6 therm5 therm4 therm3 therm2 therm1 therm0]
+ [dphi1 drst_n ddwa_en dtherm6 dtherm5 dtherm4 dtherm3 dtherm2 dtherm1 dtherm0] to_logic
.model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=0.5n fall_delay=0.5n
adwa [dphi1 drst_n ddwa_en dtherm6 dtherm5 dtherm4 dtherm3 dtherm2 dtherm1 dtherm0]
+ [dsel7 dsel6 dsel5 dsel4 dsel3 dsel2 dsel1 dsel0] dwa_logic
.model dwa_logic d_cosim simulation="ivlng" delay=0.3n sim_args=["{vvp.name}"]
abridge_out [dsel7 dsel6 dsel5 dsel4 dsel3 dsel2 dsel1 dsel0] [sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n

.save v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6)
.save v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7)
.save v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(vcm) v(vdd) v(vrefp) v(vrefn)
.save i(vsupply) i(vrefp_source) i(vrefn_source) i(vcm_source)
{stress_nodes}
.tran 0.1n {stop:.6g} 0 0.5n
{XSPICE_TRTOL}
.end
"""


def switch_figures(raw, vdd, stressed):
    """Gate stress of the boosted and bootstrapped switches over the whole run, less vdd, and the
    boosted phases' plateaus after start-up."""
    try:
        worst, _ = gate_stress(raw, stressed)
        lows, highs = zip(*(boosted_plateau(raw.time, raw.real(f"v({boosted})"), raw.real(f"v({plain})"), vdd / 2,
                                            skip=SETTLE_CLOCKS) for boosted, plain in BOOSTED_PHASES))
    except StressError as error:
        raise MeasurementError(str(error)) from None
    return {"gate_overstress_v": worst - vdd, "boost_low_v": min(lows), "boost_high_v": max(highs)}


def measure(raw, vdd, stressed=()):
    time = raw.time
    edges = clock_edges(CLOCKS)
    therms = [raw.real(f"v(therm{index})") for index in range(LEVELS - 1)]
    levels = codes(time, therms, edges + 0.5e-9, vdd)
    check_selection(time, therms, [raw.real(f"v(sel{unit})") for unit in range(LEVELS)], edges + 0.5e-9, vdd)
    error, mean = code_error(levels, INPUT_FS)
    common_x1 = sample(time, (raw.real("v(xdut.x1p)") + raw.real("v(xdut.x1n)")) / 2, edges)
    common_x2 = sample(time, (raw.real("v(xdut.x2p)") + raw.real("v(xdut.x2n)")) / 2, edges)
    startup = startup_clocks([common_x1, common_x2], VCM)
    start, stop = edges[SETTLE_CLOCKS - 1], edges[-1]
    power = mean_power(time, [(raw.real("v(vdd)"), raw.real("i(vsupply)")),
                              (raw.real("v(vrefp)"), raw.real("i(vrefp_source)")),
                              (raw.real("v(vrefn)"), raw.real("i(vrefn_source)")),
                              (raw.real("v(vcm)"), raw.real("i(vcm_source)"))], start, stop)
    figures = {"code_error_fs": error, "mean_code_fs": mean, "startup_clocks": startup, "power_mw": power * 1e3}
    if stressed:
        figures |= switch_figures(raw, vdd, stressed)
    return figures


def main():
    logic = [ROOT / "rtl" / "dwa.sv", ROOT / "benches" / "dwa_cosim.sv"]
    stressed = []

    def build(header, netlist, vvp, vdd):
        stressed.extend(stressed_devices(header, netlist))
        return deck(header, netlist, vvp, vdd, stressed)

    def figures(raw, vdd):
        return measure(raw, vdd, stressed)

    return command_bench("modulator", logic, build, figures, MeasurementError)


if __name__ == "__main__":
    sys.exit(main())
