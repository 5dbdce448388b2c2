"""Gate-oxide stress of thin-oxide devices and the level of the boosted phases."""

import numpy as np

from .netlist import GROUND
from .rawfile import RawfileError
from .waveform import crossings

OXIDE_MARGIN = 0.1  # V above vdd that a 1.8 V gate oxide may see
BOOST_SETTLE = 3e-9  # from the plain phase's rise to the boosted plateau
BOOST_GUARD = 0.5e-9  # before the plain phase's fall


class StressError(Exception):
    pass


def node_voltage(raw, node, length):
    if node in GROUND:
        return np.zeros(length)
    try:
        return raw.real(f"v({node})")
    except RawfileError:
        raise StressError(f"the rawfile has no voltage of node {node}") from None


def nodes_of(devices):
    """Every node that the gate stress of these devices needs, ground aside."""
    return sorted({node for device in devices for node in (device.drain, device.gate, device.source)} - GROUND)


def gate_stress(raw, devices):
    """Largest voltage from gate to source or drain over the run, and the device that sees it."""
    if not devices:
        raise StressError("no thin-oxide device to check")
    length = len(raw.time)
    cache = {}

    def voltage(node):
        if node not in cache:
            cache[node] = node_voltage(raw, node, length)
        return cache[node]

    worst, where = -np.inf, None
    for device in devices:
        gate = voltage(device.gate)
        stress = max(np.max(np.abs(gate - voltage(device.source))), np.max(np.abs(gate - voltage(device.drain))))
        if stress > worst:
            worst, where = float(stress), device.name
    return worst, where


def boosted_plateau(time, boosted, plain, half, skip=1):
    """Lowest and highest level of a boosted phase while its plain phase is high.

    Each window runs from BOOST_SETTLE after the plain phase rises to BOOST_GUARD before it
    falls. The first skip windows are start-up and are left out."""
    rises = crossings(time, plain, half, rising=True)
    falls = crossings(time, plain, half, rising=False)
    lows, highs = [], []
    for rise in rises:
        later = falls[falls > rise]
        if not len(later):
            break
        start, stop = rise + BOOST_SETTLE, later[0] - BOOST_GUARD
        if stop <= start:
            raise StressError(f"the plain phase that rises at {rise * 1e9:.2f} ns is too short for a boosted plateau")
        inside = (time >= start) & (time <= stop)
        if not inside.any():
            raise StressError(f"no timepoint on the boosted plateau after {rise * 1e9:.2f} ns")
        lows.append(boosted[inside].min())
        highs.append(boosted[inside].max())
    if len(lows) <= skip:
        raise StressError(f"the plain phase is high {len(lows)} times, more than {skip} needed")
    return float(min(lows[skip:])), float(max(highs[skip:]))


BOOSTING_CELLS = {"clockgen_booster", "bootstrap_switch", "quantizer_bootstrap"}


def boosted_scope(devices, cells, boosted_nets, boosting_cells=BOOSTING_CELLS):
    """Devices of a boosting cell, and devices with a terminal on a boosted net: one of boosted_nets,
    or a net inside a boosting cell."""
    prefixes = tuple(path + "." for path, cell in cells.items() if cell in boosting_cells)

    def boosted(node):
        return node in boosted_nets or node.startswith(prefixes)

    return [device for device in devices
            if device.name.startswith(prefixes) or any(boosted(node) for node in (device.gate, device.drain, device.source))]
