"""Linear phase-domain loop: PFD and pump, R-C1-C2 filter, oscillator and divider."""

import math

import control
import numpy as np
from scipy.optimize import brentq, minimize_scalar

from fabricpll.model.fit import RATIOS, ModelError

GRID_HZ = np.logspace(3, 10, 1401)


def operating_point(fit, ratio, band=None):
    """(band, vctl, Kvco in Hz/V, Icp in A) where the loop holds ratio x reference."""
    if band is None:
        if ratio not in fit.lock_vctl:
            raise ModelError(f"the fit has no lock point for ratio {ratio}")
        band, vctl = fit.lock_vctl[ratio]
    else:
        if band not in fit.bands:
            raise ModelError(f"band {band} is not in the fit")
        vctl = fit.bands[band].vctl_for(fit.ratio_hz(ratio))
        if vctl is None:
            raise ModelError(f"band {band} does not reach {fit.ratio_hz(ratio) / 1e9:g} GHz")
    gain = fit.bands[band].gain(vctl)
    if not gain > 0:
        raise ModelError(f"band {band} has no positive gain at {vctl:.4f} V")
    return band, vctl, gain, fit.pump_current(ratio, vctl)


def _polynomials(fit, ratio, band=None):
    _, _, kvco, icp = operating_point(fit, ratio, band)
    a = 2 * math.pi * kvco
    total = fit.c1 + fit.c2
    zero = fit.r * fit.c1
    pole = fit.r * fit.c1 * fit.c2 / total
    detector = icp / (2 * math.pi)
    # the filter and oscillator, zn / zd, from pump current to oscillator phase
    zn = np.array([a * zero, a])
    zd = np.array([total * pole, total, 0.0, 0.0])
    closed = np.polyadd(ratio * zd, detector * zn)
    return {"a": a, "total": total, "pole": pole, "detector": detector, "zn": zn, "zd": zd,
            "closed": closed}


def transfers(fit, ratio, band=None):
    """Transfer functions of the loop at ratio, in the lock band or in band.

    Phases are in radians at the oscillator. open_loop is the loop gain, reference goes
    from reference phase to oscillator phase (N at DC), oscillator from the oscillator's
    own phase noise to its output phase, pump from a current at vctl in A, resistor from
    R's noise voltage and control from a voltage at vctl.
    """
    p = _polynomials(fit, ratio, band)
    closed, zn, zd, n = p["closed"], p["zn"], p["zd"], ratio
    tf = control.TransferFunction
    return {
        "open_loop": tf(p["detector"] * zn, n * zd),
        "reference": tf(n * p["detector"] * zn, closed),
        "oscillator": tf(n * zd, closed),
        "pump": tf(n * zn, closed),
        "resistor": tf([fit.c1 * p["a"] * n, 0.0], closed),
        "control": tf(np.polymul([n * p["a"] * p["total"], 0.0], [p["pole"], 1.0]), closed),
    }


def _magnitude(system, hz):
    return np.abs(system(2j * np.pi * np.asarray(hz, dtype=float)))


def bandwidth_hz(fit, ratio, band=None):
    """Closed-loop -3 dB bandwidth of the reference transfer against its DC gain."""
    system = transfers(fit, ratio, band)["reference"]
    return closed_bandwidth(system, ratio)


def closed_bandwidth(system, dc_gain):
    level = dc_gain / math.sqrt(2)
    magnitude = _magnitude(system, GRID_HZ)
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0 or below[0] == 0:
        raise ModelError("the reference transfer does not fall through -3 dB inside 1 kHz to 10 GHz")
    index = below[0]
    return brentq(lambda hz: _magnitude(system, hz) - level, GRID_HZ[index - 1], GRID_HZ[index], xtol=1e-3)


def peaking_db(fit, ratio, band=None):
    """Largest gain of the reference transfer above its DC gain, in dB (0 when it never rises)."""
    system = transfers(fit, ratio, band)["reference"]
    return closed_peaking(system, ratio)


def closed_peaking(system, dc_gain):
    magnitude = _magnitude(system, GRID_HZ)
    index = int(np.argmax(magnitude))
    if 0 < index < GRID_HZ.size - 1:
        best = minimize_scalar(lambda x: -_magnitude(system, 10 ** x),
                               bounds=(math.log10(GRID_HZ[index - 1]), math.log10(GRID_HZ[index + 1])),
                               method="bounded", options={"xatol": 1e-6})
        peak = max(float(-best.fun), float(magnitude[index]))
    else:
        peak = float(magnitude[index])
    return max(0.0, 20 * math.log10(peak / dc_gain))


def phase_margin_deg(fit, ratio, band=None):
    """180 degrees plus the loop gain's phase where its magnitude crosses one."""
    return open_margin(transfers(fit, ratio, band)["open_loop"])


def open_margin(system):
    magnitude = _magnitude(system, GRID_HZ)
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise ModelError("the loop gain does not cross one inside 1 kHz to 10 GHz")
    index = below[0]
    crossing = brentq(lambda hz: math.log(_magnitude(system, hz)), GRID_HZ[index - 1], GRID_HZ[index],
                      xtol=1e-3)
    phase = np.angle(system(2j * np.pi * crossing), deg=True)
    return float(180.0 + phase) if phase <= 0 else float(phase - 180.0)


def loop_table(fit, ratios=RATIOS):
    """Bandwidth, peaking and phase margin at every ratio and every band that holds it in the window."""
    rows = []
    for ratio in ratios:
        holding = fit.holding_bands(ratio)
        if not holding:
            raise ModelError(f"no band holds ratio {ratio} ({fit.ratio_hz(ratio) / 1e9:g} GHz) in the window")
        for band, vctl in sorted(holding.items()):
            system = transfers(fit, ratio, band)
            rows.append({"ratio": ratio, "band": band, "vctl": vctl, "kvco": fit.bands[band].gain(vctl),
                         "icp": fit.pump_current(ratio, vctl),
                         "bandwidth_hz": closed_bandwidth(system["reference"], ratio),
                         "peaking_db": closed_peaking(system["reference"], ratio),
                         "phase_margin_deg": open_margin(system["open_loop"])})
    return rows


def extremes(rows):
    """The row figures' worst values and where each comes from."""
    if not rows:
        raise ModelError("no loop rows to take the worst of")
    low = min(rows, key=lambda row: row["bandwidth_hz"])
    high = max(rows, key=lambda row: row["bandwidth_hz"])
    peak = max(rows, key=lambda row: row["peaking_db"])
    margin = min(rows, key=lambda row: row["phase_margin_deg"])
    return {"bw_min_mhz": low["bandwidth_hz"] / 1e6, "bw_min_at": (low["ratio"], low["band"]),
            "bw_max_mhz": high["bandwidth_hz"] / 1e6, "bw_max_at": (high["ratio"], high["band"]),
            "peaking_db": peak["peaking_db"], "peaking_at": (peak["ratio"], peak["band"]),
            "phase_margin_min_deg": margin["phase_margin_deg"],
            "phase_margin_at": (margin["ratio"], margin["band"])}
