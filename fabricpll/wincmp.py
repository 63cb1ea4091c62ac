"""Window comparator trips and hysteresis, and the filter's preset level, at both supply ends with a fixed-seed threshold mismatch."""

import resource
from pathlib import Path

import numpy as np

from fabricpll import measure, pump, spice, startup

SUPPLIES = (0.665, 0.735)
SEED = 1
MISMATCHED = ("wincmp", "lpf")

# Rising trips: a DC sweep of vctl. A sweep point that lands on a fold, where the output jumps,
# can stop ngspice (time step too small in its fallback), so the sweep runs again on a grid
# shifted by a third of a step before it gives up.
SWEEP = (0.10, 0.60)
SWEEP_STEP = 0.5e-3
SWEEP_SHIFTS = (0.0, 1 / 3, 2 / 3)

# Falling trips: a transient down-ramp through each hysteresis band. A DC sweep can't take
# them, because the falling side ends on a branch where the steering pmos conducts backwards,
# and ngspice finds no solution past its end. The ramp starts at the sweep's top, above every
# rising trip, and searches SEARCH below each of them.
SEARCH = 0.04
RATE = 0.2e6
FAST_RATE = 20e6
HOLD = 30e-9
MARGIN = 0.5e-3
SOURCE_OHMS = 1000.0
# With 50 ps at most ngspice stopped at the comparators' trips (time step too small), and with
# 20 ps it stopped once at slow_cold (lo on at 0.665 V), where 10 ps ran through. A ramp that
# stops runs again with the next smaller step before it gives up.
MAX_STEPS = (20e-12, 10e-12, 5e-12)

LOADS = ["Nhin hix hi 0 0 nmos_lvt l=20n nfin=1", "Nhip hix hi vdd vdd pmos_lvt l=20n nfin=1",
         "Nlon lox lo 0 0 nmos_lvt l=20n nfin=1", "Nlop lox lo vdd vdd pmos_lvt l=20n nfin=1"]


class WindowError(RuntimeError):
    pass


def _cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def mismatched(seed=SEED, text=None):
    """The netlist with delvtrand on every device of the comparator and the filter, and the offsets."""
    text = spice.netlist() if text is None else text
    return startup.mismatch(text, cells=MISMATCHED, seed=seed)


def tag(supply):
    return f"{round(supply * 1000)}mv"


# Decks

def _deck(title, cells, supply, body, control):
    # The comparators' operating point fails at slow_cold without a shunt. 1 Tohm moves no
    # comparator node of it by more than 1 uV (typical against none, slow_cold against 10 Tohm).
    lines = [f"* {title}", spice.header(), spice.SHUNT_OPTIONS, cells, f"vdd vdd 0 {supply:.4g}"]
    lines += pump.bias_lines(cells) + body + [".control", spice.WRDATA_SETUP.strip()] + control
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def rising_deck(cells, supply, shift=0.0):
    """vctl swept up through both comparators, outputs loaded by logic inputs."""
    start = SWEEP[0] + shift * SWEEP_STEP
    body = [f"vc vctl 0 {start:.6f}", "xwin vdd 0 nb vctl hi lo wincmp", *LOADS]
    control = [f"dc vc {start:.6f} {SWEEP[1]} {SWEEP_STEP}", "wrdata rising.txt v(hi) v(lo)"]
    return _deck(f"window comparator rising trips at {supply:.4g} V", cells, supply, body, control)


def preset_deck(cells, supply):
    """The filter with preset high, its output at the level the buffer holds."""
    body = ["vpre preset 0 0", "xlpf vdd 0 nb vctl preset lpf"]
    control = [f"dc vpre {supply:.4g} {supply:.4g} 0.1", "wrdata preset.txt v(vctl)"]
    return _deck(f"filter preset level at {supply:.4g} V", cells, supply, body, control)


def falling_ramp(rising, top=None, search=None, rate=None, fast=None):
    """PWL points (s, V) from top down, slowly through the search band below each rising trip
    and fast between the bands."""
    top = SWEEP[1] if top is None else top
    search = SEARCH if search is None else search
    rate = RATE if rate is None else rate
    fast = FAST_RATE if fast is None else fast
    rising = sorted((float(value) for value in rising), reverse=True)
    if not rising:
        raise WindowError("no rising trip to search below")
    if rising[0] + MARGIN >= top:
        raise WindowError(f"a rising trip at {rising[0]:.4f} V leaves no room below the ramp's top")
    bands = []
    for trip in rising:
        high, low = trip - MARGIN, trip - MARGIN - search
        if bands and high >= bands[-1][1]:
            bands[-1] = (bands[-1][0], min(low, bands[-1][1]))
        else:
            bands.append((high, low))
    points = [(0.0, top), (HOLD, top)]

    def go(volts, slope):
        time, level = points[-1]
        points.append((time + abs(volts - level) / slope, volts))

    for high, low in bands:
        go(high, fast)
        go(low, rate)
    points.append((points[-1][0] + HOLD, points[-1][1]))
    return points


def falling_deck(cells, supply, rising, max_step=MAX_STEPS[0]):
    points = falling_ramp(rising)
    ramp = " ".join(f"{time:.6e} {volts:.6f}" for time, volts in points)
    body = [f"vc vcx 0 pwl({ramp})", f"rc vcx vctl {SOURCE_OHMS:g}", "xwin vdd 0 nb vctl hi lo wincmp", *LOADS]
    control = [f"tran 1p {points[-1][0]:.6e} 0 {max_step:.3g}", "wrdata falling.txt v(vctl) v(hi) v(lo)"]
    return _deck(f"window comparator falling trips at {supply:.4g} V", cells, supply, body, control)


# Measurements

def _columns(table, names, where):
    missing = [name for name in names if name not in table]
    if missing:
        raise WindowError(f"{where} lacks {', '.join(missing)}")
    return [np.asarray(table[name], dtype=float) for name in names]


def trip(axis, vctl, wave, level, edge):
    """vctl where wave crosses level once on edge, with axis rising (sweep voltage or time)."""
    try:
        found = measure.crossings(axis, wave, level, edge)
    except measure.MeasureError as error:
        raise WindowError(f"garbled run: {error}") from None
    if found.size != 1:
        raise WindowError(f"expected one {edge} crossing of {level:.3g} V, found {found.size}")
    return float(np.interp(found[0], axis, vctl))


def rising_trips(volts, hi, lo, supply):
    """(hi on, lo off) from an upward sweep; the outputs must start and end on their rails."""
    for name, wave, start, end in (("hi", hi, 0, 1), ("lo", lo, 1, 0)):
        wave = np.asarray(wave, dtype=float)
        if wave.size < 2 or abs(wave[0] - start * supply) > 0.1 * supply or abs(wave[-1] - end * supply) > 0.1 * supply:
            raise WindowError(f"{name} does not run from {'vdd' if start else 'vss'} to "
                              f"{'vdd' if end else 'vss'} over the sweep")
    return trip(volts, volts, hi, supply / 2, "rise"), trip(volts, volts, lo, supply / 2, "fall")


def falling_trips(time, vctl, hi, lo, supply):
    """(hi off, lo on) from the down-ramp."""
    time, vctl, hi, lo = (np.asarray(item, dtype=float) for item in (time, vctl, hi, lo))
    if time.size < 2:
        raise WindowError("falling run is empty")
    if hi[0] < 0.9 * supply or lo[0] > 0.1 * supply:
        raise WindowError("the ramp's top does not have hi high and lo low")
    return trip(time, vctl, hi, supply / 2, "fall"), trip(time, vctl, lo, supply / 2, "rise")


def check_search(name, rise, fall):
    """A falling trip must lie in the slow part of the ramp, the band searched below its rising trip."""
    if not rise - MARGIN - SEARCH <= fall <= rise - MARGIN:
        raise WindowError(f"{name} switches back at {fall:.4f} V, outside the {SEARCH * 1e3:.0f} mV "
                          f"searched below its rising trip at {rise:.4f} V")


def summarize(trips):
    """Figures from {supply: (hi on, hi off, lo on, lo off, preset)} in volts."""
    if not trips:
        raise WindowError("no supply end measured")
    figures = {}
    hysteresis, shifts = [], {}
    for supply, values in sorted(trips.items()):
        values = np.asarray(values, dtype=float)
        if values.shape != (5,) or not np.all(np.isfinite(values)):
            raise WindowError(f"trips at {supply} V are not five finite values")
        hi_on, hi_off, lo_on, lo_off, preset = values
        name = tag(supply)
        figures[f"win_hi_on_{name}_v"] = hi_on
        figures[f"win_hi_off_{name}_v"] = hi_off
        figures[f"win_lo_on_{name}_v"] = lo_on
        figures[f"win_lo_off_{name}_v"] = lo_off
        figures[f"win_hi_hyst_{name}_mv"] = (hi_on - hi_off) * 1e3
        figures[f"win_lo_hyst_{name}_mv"] = (lo_off - lo_on) * 1e3
        figures[f"lpf_preset_{name}_v"] = preset
        hysteresis += [hi_on - hi_off, lo_off - lo_on]
        for key, value in zip(("hi_on", "hi_off", "lo_on", "lo_off", "preset"), values):
            shifts.setdefault(key, []).append(value)
    figures["win_hi_max_v"] = max(values[0] for values in trips.values())
    figures["win_lo_min_v"] = min(values[2] for values in trips.values())
    figures["win_hyst_min_mv"] = min(hysteresis) * 1e3
    if len(trips) > 1:
        moves = [values[-1] - values[0] for key, values in shifts.items() if key != "preset"]
        figures["win_supply_shift_mv"] = pump.worst(moves) * 1e3
    return figures


def for_fit(figures, vdd, supplies=SUPPLIES):
    """The window and preset figures at vdd, as fabricpll.model.fit.build takes them.

    A supply end at vdd gives its own; between the ends each figure is interpolated.
    """
    low, high = min(supplies), max(supplies)
    if not low - 1e-9 <= vdd <= high + 1e-9:
        raise WindowError(f"vdd {vdd} V lies outside the supply ends {low} and {high} V")
    share = 0.0 if high == low else (vdd - low) / (high - low)
    result = {}
    for key, prefix in (("win_hi_on_v", "win_hi_on"), ("win_hi_off_v", "win_hi_off"),
                        ("win_lo_on_v", "win_lo_on"), ("win_lo_off_v", "win_lo_off"),
                        ("lpf_preset_v", "lpf_preset")):
        try:
            ends = figures[f"{prefix}_{tag(low)}_v"], figures[f"{prefix}_{tag(high)}_v"]
        except KeyError as error:
            raise WindowError(f"window figures lack {error}") from None
        result[key] = (1 - share) * ends[0] + share * ends[1]
    return result


def run_first(decks, folder, name):
    """Run the decks in turn until one runs through; the number of runs that stopped."""
    for reruns, deck in enumerate(decks):
        try:
            spice.run(deck, folder, name)
            return reruns
        except spice.SpiceError:
            if reruns == len(decks) - 1:
                raise


def rising_run(folder, cells, supply):
    """(hi on, lo off) and the number of sweeps that stopped."""
    folder = Path(folder)
    reruns = run_first([rising_deck(cells, supply, shift) for shift in SWEEP_SHIFTS], folder, "rising")
    volts, hi, lo = _columns(spice.read_table(folder / "rising.txt"), ("v-sweep", "v(hi)", "v(lo)"), "rising sweep")
    return rising_trips(volts, hi, lo, supply), reruns


def measure_supply(folder, cells, supply):
    """(hi on, hi off, lo on, lo off, preset) at one supply end, and the runs that stopped."""
    folder = Path(folder)
    (hi_on, lo_off), reruns = rising_run(folder, cells, supply)

    reruns += run_first([falling_deck(cells, supply, (hi_on, lo_off), step) for step in MAX_STEPS],
                        folder, "falling")
    table = spice.read_table(folder / "falling.txt")
    time, vctl, hi, lo = _columns(table, ("time", "v(vctl)", "v(hi)", "v(lo)"), "falling run")
    hi_off, lo_on = falling_trips(time, vctl, hi, lo, supply)
    check_search("hi", hi_on, hi_off)
    check_search("lo", lo_off, lo_on)

    spice.run(preset_deck(cells, supply), folder, "preset")
    (preset,) = _columns(spice.read_table(folder / "preset.txt"), ("v(vctl)",), "preset run")
    if preset.size != 1:
        raise WindowError("the preset run gives more than one point")
    return (hi_on, hi_off, lo_on, lo_off, float(preset[0])), reruns


def measure_window(folder, seed=SEED, supplies=SUPPLIES):
    """Every window figure at both supply ends, with the seed, device count and CPU seconds."""
    folder = Path(folder)
    begun = _cpu()
    cells, offsets = mismatched(seed)
    trips, reruns = {}, 0
    for supply in supplies:
        trips[supply], stopped = measure_supply(folder / tag(supply), cells, supply)
        reruns += stopped
    figures = summarize(trips)
    figures.update({"win_seed": seed, "win_devices": len(offsets), "win_reruns": reruns,
                    "win_cpu_s": _cpu() - begun})
    return figures


# Sensitivity: each device's share of the trips' and the preset's spread

STEP = 5e-3


def devices(text, cell):
    """(device, fins) of every FinFET in one subcircuit."""
    from fabricpll import quadrature

    names = [line.split()[0] for line in quadrature.subcircuit(text, cell).splitlines()[1:]
             if startup.DEVICE.match(line)]
    return [(name, quadrature.fins(text, cell, name)) for name in names]


def rss(shares):
    return float(np.sqrt(np.sum(np.square(list(shares)))))


def sensitivity(folder, supply, step=STEP):
    """Each device's share (V, one sigma) of the rising trips and of the preset level, after
    the nominal (hi on, lo off, preset) without mismatch.

    The share is the move for a threshold step on that device alone, scaled to
    vt_sigma_1fin / sqrt(nfin). The falling trips move with the rising ones, except through
    the hysteresis fins, and are left out because they need the transient.
    """
    from fabricpll import quadrature

    folder = Path(folder)
    text = spice.netlist()
    sigma = spice.corner_value("vt_sigma_1fin")

    def rising(cells, work):
        return np.array(rising_run(work, cells, supply)[0])

    def preset(cells, work):
        spice.run(preset_deck(cells, supply), work, "preset")
        return float(_columns(spice.read_table(work / "preset.txt"), ("v(vctl)",), "preset run")[0][0])

    shares = {}
    base = rising(text, folder / "nominal")
    for name, fins in devices(text, "wincmp"):
        moved = rising(quadrature.stepped(text, {"wincmp": {name}}, step), folder / f"wincmp_{name}")
        shares[f"wincmp.{name}"] = (moved - base) / step * sigma / np.sqrt(fins)
    level = preset(text, folder / "nominal")
    shares["nominal"] = np.append(base, level)
    for name, fins in devices(text, "lpf"):
        moved = preset(quadrature.stepped(text, {"lpf": {name}}, step), folder / f"lpf_{name}")
        shares[f"lpf.{name}"] = np.array([(moved - level) / step * sigma / np.sqrt(fins)])
    return shares


def main():
    import argparse
    import os

    parser = argparse.ArgumentParser(description="Window comparator trips and preset level at both supply ends.")
    parser.add_argument("--corner", default=os.environ.get("FABRICPLL_CORNER", "typical"))
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--sensitivity", action="store_true",
                        help="each device's share of the rising trips' and the preset's sigma, no mismatch")
    args = parser.parse_args()
    os.environ["FABRICPLL_CORNER"] = args.corner
    if args.sensitivity:
        begun = _cpu()
        for supply in SUPPLIES:
            shares = sensitivity(spice.ROOT / "build" / "wincmp" / args.corner / "sensitivity" / tag(supply), supply)
            name = tag(supply)
            hi_on, lo_off, level = shares.pop("nominal")
            print(f"nominal_hi_on_{name}_v = {hi_on:.4f}")
            print(f"nominal_lo_off_{name}_v = {lo_off:.4f}")
            print(f"nominal_preset_{name}_v = {level:.4f}")
            for device, share in shares.items():
                print(f"{device}_{name}_mv = " + " ".join(f"{value * 1e3:+.2f}" for value in share))
            comparators = [share for device, share in shares.items() if device.startswith("wincmp.")]
            print(f"win_hi_on_sigma_{name}_mv = {rss(share[0] for share in comparators) * 1e3:.2f}")
            print(f"win_lo_off_sigma_{name}_mv = {rss(share[1] for share in comparators) * 1e3:.2f}")
            print(f"lpf_preset_sigma_{name}_mv = "
                  f"{rss(share[0] for device, share in shares.items() if device.startswith('lpf.')) * 1e3:.2f}")
        print(f"cpu_s = {_cpu() - begun:.0f}")
        return
    folder = spice.ROOT / "build" / "wincmp" / args.corner / f"seed{args.seed}"
    for name, value in measure_window(folder, seed=args.seed).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
