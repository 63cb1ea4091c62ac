"""Band cells with slow high on transistors: the leakage step when slow rises, and the current ramp of a code step."""

import argparse
import math
import os
import re
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from fabricpll import bands, spice
from fabricpll.pump import _cpu

VCTL = 0.35
CELLS = 15
# the enabled cells' step grows with the code, so the model's figure is read at the top band,
# with the band below it for the size of one step
TOP_BAND = 15
STEP_BAND = 14
SHAPE_POINTS = 21

# ramp run, in units of the cell's nominal RC (100 Mohm and 0.1 pF at the corner's scales)
RAMP_RC = 10e-6
UP_AT = 0.2
DOWN_AT = 8.2
STOP = 14.2
POINTS_PER_RC = 50
EDGE = 20e-12
SETTLED = 0.01


class RampError(RuntimeError):
    pass


# Operating points with slow low and high

def _bits(band, vdd):
    return [f"alter vb{bit} dc={level * vdd:.4g}" for bit, level in enumerate(bands.band_bits(band))]


def pair_points(extra=()):
    """(band, slow) of each operating point: the top band and any extra bands with slow low and
    high, and the band below the top with slow low."""
    return [(band, slow) for band in (TOP_BAND, *extra) for slow in (0, 1)] + [(STEP_BAND, 0)]


def pair_deck(vdd, extra=()):
    """Operating points of bias, vtoi and vco at vctl 0.35 V, one for each of pair_points(extra)."""
    points = pair_points(extra)
    lines = ["* band cells, slow low and high", spice.header(), ".option method=trap", spice.netlist(),
             "vdd vdd 0 {vdd}", "vddo vddo 0 {vdd}", "vpd pd 0 0", "vfast fast 0 0", "vslow slow 0 0",
             *[f"vb{bit} b{bit} 0 0" for bit in range(4)], f"vctl vctl 0 {VCTL}",
             "xbias vdd 0 pd fast nb pb nbf bias",
             "xvtoi vddo 0 nbf vctl itune vtoi",
             "xvco vddo 0 nbf itune b0 b1 b2 b3 slow op on vco",
             # The deck has no shunt, because 1 Tohm on every node carried a third of the gate's
             # drop at typical. Without it the ring's operating point needs a start at its mid-rail
             # balance (slow_cold failed with none, fast from the band runs' kicked state).
             ".nodeset " + " ".join(f"v(xvco.{node})={vdd / 2:.4g}" for node in bands.ring_nodes()),
             ".control", "option numdgt=12"]
    for band, slow in points:
        lines += _bits(band, vdd) + [f"alter vslow dc={slow * vdd:.4g}", "op",
                                     "let gate = v(xvco.xdac.xcell1.g)", "let ring = -@n.xvco.nhd[ids]",
                                     "let header = v(itune)", f"echo slowpair {band} {slow}",
                                     "print gate ring header"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pair_values(log, extra=()):
    """(band, slow) -> (gate V, ring current A, itune V) from the pair run's log."""
    values, found, key = {}, {}, None
    for line in log.splitlines():
        if line.startswith("slowpair"):
            fields = line.split()
            if len(fields) != 3 or not all(field.isdigit() for field in fields[1:]):
                raise RampError(f"garbled line in the pair run: {line!r}")
            key, found = (int(fields[1]), int(fields[2])), {}
            continue
        match = re.match(r"^(gate|ring|header) = (\S+)\s*$", line)
        if key is None or not match:
            continue
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise RampError(f"garbled line in the pair run: {line!r}") from None
        if not math.isfinite(found[match[1]]):
            raise RampError(f"garbled line in the pair run: {line!r}")
        if len(found) == 3:
            values[key] = (found["gate"], found["ring"], found["header"])
            key = None
    missing = [key for key in pair_points(extra) if key not in values]
    if missing:
        raise RampError(f"the pair run gives no operating point for (band, slow) {missing}")
    return values


def pair_figures(values, extra=()):
    """Gate drop and ring current step when slow rises, and the step's share of one band step per enabled cell."""
    top = TOP_BAND
    step = values[(top, 0)][1] - values[(STEP_BAND, 0)][1]
    if step <= 0:
        raise RampError(f"the ring current does not rise from band {STEP_BAND} to {top}")
    figures = {"ring_band_step_ua": step * 1e6}
    for band in (TOP_BAND, *extra):
        (gate_low, ring_low, _), (gate_high, ring_high, _) = values[(band, 0)], values[(band, 1)]
        if ring_low <= 0:
            raise RampError(f"no ring current at band {band}")
        figures[f"slow_gate_drop_b{band:02d}_mv"] = (gate_low - gate_high) * 1e3
        figures[f"slow_ring_step_b{band:02d}_ua"] = (ring_low - ring_high) * 1e6
        figures[f"slow_ring_step_b{band:02d}_ppm"] = (ring_low - ring_high) / ring_low * 1e6
    figures["slow_step_per_cell"] = (values[(top, 0)][1] - values[(top, 1)][1]) / (top * step)
    figures["itune_b15_v"] = values[(top, 0)][2]
    return figures


# Code step of the band DAC with slow high

def ramp_times(rc):
    return UP_AT * rc, DOWN_AT * rc, STOP * rc


def ramp_deck(vdd, header_v, rc):
    """The band DAC alone with slow high, its output held at the header's voltage, stepped from
    code 0 to 15 and back. The oscillator doesn't run, so the run can take long steps."""
    up, down, stop = ramp_times(rc)
    wave = (f"pwl(0 0 {up:.10g} 0 {up + EDGE:.10g} {vdd:.4g} {down:.10g} {vdd:.4g} "
            f"{down + EDGE:.10g} 0)")
    lines = ["* band DAC ramp with slow high",
             spice.header(),
             # With the default chgtol both methods stop a few tens of picoseconds after the code
             # edge, with a time step too small at the bias cell's src node.
             ".option method=trap chgtol=1e-16",
             spice.netlist(), "vdd vdd 0 {vdd}", "vpd pd 0 0", "vfast fast 0 0", f"vslow slow 0 {vdd:.4g}",
             *[f"vb{bit} b{bit} 0 {wave}" for bit in range(4)],
             f"vitune itune 0 {header_v:.6g}",
             "xbias vdd 0 pd fast nb pb nbf bias",
             "xdac vdd 0 nbf itune b0 b1 b2 b3 slow vco_dac",
             ".control", spice.WRDATA_SETUP.strip(),
             f"tran {rc / POINTS_PER_RC:.4g} {stop:.10g} 0 {rc / POINTS_PER_RC:.4g}",
             "wrdata ramp.txt i(vitune) v(xdac.xcell1.g)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _shape_at(shape, x):
    return np.interp(x, np.linspace(0.0, 1.0, len(shape)), shape)


def _fraction_time(time, fraction, level):
    """First time at which a rising fraction reaches level."""
    index = int(np.argmax(fraction >= level))
    if fraction[index] < level:
        raise RampError(f"the ramp never reaches {level:.0%}")
    if index == 0:
        return float(time[0])
    return float(np.interp(level, fraction[index - 1:index + 1], time[index - 1:index + 1]))


def ramp_figures(time, current, gate, up, down):
    """The cell current's shape against its gate and the gate time constants that reproduce the
    measured current ramps, from a run stepped up at up and down at down (s).

    current is the DAC's sink current. The shape is the current's share at gate shares 0 to 1,
    read on the rising ramp. A cell's current then follows shape(1 - exp(-t / rise)) after a
    step up and shape(exp(-t / fall)) after a step down.
    """
    time, current, gate = (np.asarray(item, dtype=float) for item in (time, current, gate))
    if time.ndim != 1 or not time.shape == current.shape == gate.shape or time.size < 20:
        raise RampError("the ramp run needs time, current and gate columns of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current)) and np.all(np.isfinite(gate))):
        raise RampError("the ramp run holds non-finite values")
    if np.any(np.diff(time) <= 0):
        raise RampError("the ramp run's time does not rise")
    if not time[0] < up < down < time[-1]:
        raise RampError(f"the steps up at {up} s and down at {down} s are not in that order inside the run")
    before, rising, falling = time < up, (time >= up) & (time < down), time >= down
    if min(before.sum(), rising.sum(), falling.sum()) < 5:
        raise RampError("too few points before or after a step")

    off, on = current[before][-1], current[rising][-1]
    low, high = gate[before][-1], gate[rising][-1]
    if on - off <= 0 or high - low <= 0:
        raise RampError("the current or gate does not rise at the step up (steps swapped or sign reversed)")
    share = (current - off) / (on - off)
    level = (gate - low) / (high - low)

    # each ramp must have ended before the next step and the run's end
    for name, mask, final in (("up", rising, 1.0), ("down", falling, 0.0)):
        times = time[mask]
        tail = times >= times[0] + 0.9 * (times[-1] - times[0])
        if np.max(np.abs(share[mask][tail] - final)) > SETTLED:
            raise RampError(f"the ramp after the step {name} has not settled by the next step")

    up_time, down_time = time[rising] - up, time[falling] - down
    order = np.argsort(level[rising], kind="stable")
    grid = np.linspace(0.0, 1.0, SHAPE_POINTS)
    shape = np.interp(grid, np.maximum.accumulate(level[rising][order]),
                      np.maximum.accumulate(share[rising][order]))
    shape = np.clip((shape - shape[0]) / (shape[-1] - shape[0]), 0.0, 1.0)

    def rise_error(x):
        return _shape_at(shape, 1 - np.exp(-up_time / x[0])) - share[rising]

    def fall_error(x):
        return _shape_at(shape, np.exp(-down_time / x[0])) - share[falling]

    scale = down - up
    rise = least_squares(rise_error, [scale / 8], x_scale=[scale / 8], bounds=(scale * 1e-4, scale))
    fall = least_squares(fall_error, [scale / 8], x_scale=[scale / 8], bounds=(scale * 1e-4, scale))
    worst = max(np.max(np.abs(rise.fun)), np.max(np.abs(fall.fun)))

    # the gate's own time constant between 90 and 10 % of each swing
    def gate_tau(times, remaining):
        inside = (remaining > 0.1) & (remaining < 0.9)
        if inside.sum() < 3:
            raise RampError("too few gate points between 10 and 90 % of its swing")
        slope = np.polyfit(times[inside], np.log(remaining[inside]), 1)[0]
        return -1 / slope

    return {
        "rise_tau_s": float(rise.x[0]),
        "fall_tau_s": float(fall.x[0]),
        "fit_error": float(worst),
        "shape": [float(value) for value in shape],
        "on_10_s": _fraction_time(up_time, share[rising], 0.1),
        "on_90_s": _fraction_time(up_time, share[rising], 0.9),
        "off_10_s": _fraction_time(down_time, 1 - share[falling], 0.1),
        "off_90_s": _fraction_time(down_time, 1 - share[falling], 0.9),
        "gate_rise_tau_s": gate_tau(up_time, 1 - level[rising]),
        "gate_fall_tau_s": gate_tau(down_time, level[falling]),
        "step_a": float(on - off),
    }


# Both runs

def measure(folder, extra=()):
    """The pair and ramp runs at the run's corner, with pairs at the extra bands as well; the
    printable figures (CPU seconds included) and the shape."""
    folder = Path(folder)
    vdd = spice.corner_value("vdd")
    started = _cpu()
    log = spice.run(pair_deck(vdd, extra), folder / "pair", "pair")
    figures = pair_figures(pair_values(log, extra), extra)
    rc = RAMP_RC * spice.corner_value("rscale") * spice.corner_value("cscale")
    up, down, _ = ramp_times(rc)
    spice.run(ramp_deck(vdd, figures["itune_b15_v"], rc), folder / "ramp", "ramp")
    table = spice.read_table(folder / "ramp" / "ramp.txt")
    missing = [name for name in ("time", "i(vitune)", "v(xdac.xcell1.g)") if name not in table]
    if missing:
        raise RampError(f"the ramp run lacks {', '.join(missing)}")
    ramp = ramp_figures(table["time"], -table["i(vitune)"], table["v(xdac.xcell1.g)"], up, down)
    figures.update({
        "ramp_rise_tau_us": ramp["rise_tau_s"] * 1e6,
        "ramp_fall_tau_us": ramp["fall_tau_s"] * 1e6,
        "ramp_fit_error_pct": ramp["fit_error"] * 100,
        "ramp_on_10_us": ramp["on_10_s"] * 1e6,
        "ramp_on_90_us": ramp["on_90_s"] * 1e6,
        "ramp_off_10_us": ramp["off_10_s"] * 1e6,
        "ramp_off_90_us": ramp["off_90_s"] * 1e6,
        "ramp_gate_rise_tau_us": ramp["gate_rise_tau_s"] * 1e6,
        "ramp_gate_fall_tau_us": ramp["gate_fall_tau_s"] * 1e6,
        "ramp_cell_ua": ramp["step_a"] / CELLS * 1e6,
        "band_ramp_cpu_s": _cpu() - started,
    })
    return figures, ramp["shape"]


def model_inputs(figures, shape):
    """What the model's fit takes from measure(): time constants in s, the shape and the slow step."""
    return {"rise_tau": figures["ramp_rise_tau_us"] * 1e-6, "fall_tau": figures["ramp_fall_tau_us"] * 1e-6,
            "shape": tuple(shape), "slow_step": figures["slow_step_per_cell"]}


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("FABRICPLL_CORNER", "typical"))
    parser.add_argument("--band", type=int, action="append", default=[],
                        help="a band whose pair is read as well (repeatable)")
    args = parser.parse_args()
    if not os.environ.get("SIGNOFF_CORNER"):
        os.environ["FABRICPLL_CORNER"] = args.corner
    folder = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "band-ramp" / spice.corner_name())
    figures, shape = measure(folder, tuple(args.band))
    print(f"corner = {spice.corner_name()}")
    print_figures(figures)
    print("ramp_shape = " + " ".join(f"{value:.4f}" for value in shape))


if __name__ == "__main__":
    main()
