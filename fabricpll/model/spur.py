"""Reference spur at the outputs from the pump's mismatch and leakage and the PFD's reset pulse."""

import math

import numpy as np

from fabricpll.model.fit import RATIOS, ModelError

# the outputs run at half the oscillator's frequency
OUTPUT_DIVIDE = 2


def static_offset(fit, ratio, vctl):
    """fb minus reference in lock (s): the offset whose pump charge cancels the rest of the cycle's."""
    icp = fit.pump_current(ratio, vctl)
    mismatch = fit.pump_mismatch(ratio, vctl)
    period = 1 / fit.reference_hz
    return -(mismatch * icp * fit.min_pulse + fit.pfd_charge + fit.leak * period) / icp


def pump_fundamental(fit, ratio, vctl):
    """Complex amplitude (A) of the pump's current into vctl at the reference frequency, in lock.

    In one reference period the lone current flows for the static offset, both currents
    for the reset pulse, and the leak all the time. The PFD's own charge comes at the end
    of the reset pulse.
    """
    icp = fit.pump_current(ratio, vctl)
    mismatch = fit.pump_mismatch(ratio, vctl)
    up, down = icp * (1 + mismatch / 2), icp * (1 - mismatch / 2)
    period = 1 / fit.reference_hz
    omega = 2 * math.pi * fit.reference_hz
    offset = static_offset(fit, ratio, vctl)
    # (start, stop, current) from the earlier of the two edges at time zero
    lone = (0.0, abs(offset), up if offset > 0 else -down)
    both = (abs(offset), abs(offset) + fit.min_pulse, up - down)
    total = 0j
    for start, stop, current in (lone, both):
        if stop > start:
            total += current * (np.exp(-1j * omega * stop) - np.exp(-1j * omega * start)) / (-1j * omega)
    total += fit.pfd_charge * np.exp(-1j * omega * (abs(offset) + fit.min_pulse))
    # a steady leak has no component at the reference frequency
    return 2 * total / period


def filter_impedance(fit, hz):
    s = 2j * math.pi * hz
    total = fit.c1 + fit.c2
    return (1 + s * fit.r * fit.c1) / (s * total * (1 + s * fit.r * fit.c1 * fit.c2 / total))


def spur_dbc(fit, ratio, band, vctl):
    """Each sideband of the reference spur at the outputs against the carrier, in dBc."""
    ripple = abs(pump_fundamental(fit, ratio, vctl) * filter_impedance(fit, fit.reference_hz))
    deviation = fit.bands[band].gain(vctl) * ripple / OUTPUT_DIVIDE
    index = deviation / fit.reference_hz
    if index == 0:
        return -math.inf
    return 20 * math.log10(index / 2)


def worst_spur(fit, ratios=RATIOS):
    """Largest spur over every ratio and every band that holds it in the window, and where."""
    rows = []
    for ratio in ratios:
        for band, vctl in sorted(fit.holding_bands(ratio).items()):
            rows.append((spur_dbc(fit, ratio, band, vctl), ratio, band))
    if not rows:
        raise ModelError("no band holds any ratio in the window")
    level, ratio, band = max(rows)
    return {"ref_spur_dbc": level, "ratio": ratio, "band": band}
