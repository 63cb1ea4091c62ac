"""Oscillator band table on transistors: bias, vtoi and vco with the divider as load."""

import resource
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from fabricpll import measure, spice

WINDOW = (0.22, 0.48)
MIDDLE = 0.35
RATIOS = {14: 3.5, 16: 4.0, 18: 4.5}
VCTL_POINTS = (0.18, 0.22, 0.35, 0.48, 0.52)

# transient plan for one band, in seconds
# The ring's frequency follows a vctl step with a tail of about half a nanosecond (through
# vtoi into the ring's tails). At typical, bands 0 and 15, a 0.25 ns settle and 1.4 ns window
# read 0.2 to 0.3 % under a 2 ns settle; the plan below reads within 0.04 % of it. A window
# of 0.8 ns holds at least two op periods above 2.5 GHz, so at least two rising edges.
START = 0.8e-9
SETTLE = 0.7e-9
WINDOW_TIME = 0.8e-9
# the 0.04 V steps to and from the pump's compliance ends leave a third of the tail
SMALL_STEP = 0.05
SMALL_SETTLE = 0.3e-9
EDGE = 20e-12
# A 3 ps step saved only 6 % of the band table's CPU in side-by-side development runs of the
# short plan at typical (488 against 517 CPU s) and moved the frequencies by up to 0.19 % (the
# overlap from 58.29 to 57.34 %). At fast one band in 16, and in an earlier run two, stopped with
# a time step too small at the bias cell's src node, so the table stays at 2.5 ps.
MAX_STEP = 2.5e-12
MIN_EDGES = 2
# the band table's runs go this far past the last window, so the last window never ends on
# the run's last point
TAIL = 50e-12
# Each band's transient starts afresh, so the bands may run as up to this many ngspice processes
# at once, each single-threaded in a folder of its own: the same work in about a quarter of the
# wall time, which the sign-off's fault reruns of the blocks bench wait for. They do so only on
# cores that nothing else is running on (spare_cores), so a full machine runs them one by one.
BAND_WORKERS = 4
LOADAVG = Path("/proc/loadavg")

# The blocks bench's shorter plan. Each band's window holds two op periods at the slowest that
# band may run, 2.5 GHz for band 0 as above and 4 % more for each band up (the bands step by
# about 5 % at every corner run), and the first window opens after 0.4 ns. At typical it read
# within 0.05 % of the plan above, the scatter of a window of two periods.
SHORT_START = 0.4e-9
FLOOR_HZ = 2.5e9
FLOOR_STEP = 1.04


def plan(band=None):
    """(first window's start, window length) of a band: the long plan, or the short one for a band."""
    if band is None:
        return START, WINDOW_TIME
    return SHORT_START, 2 / (FLOOR_HZ * FLOOR_STEP ** band)


class BandError(RuntimeError):
    pass


class ShortWindowError(BandError):
    """A window held fewer than two rising edges of op."""


def ring_nodes():
    return [f"{side}{k}" for side in ("ra", "rb") for k in range(1, 5)]


def start_state(vdd):
    """A differential kick: side a alternates, side b is its complement."""
    state = {}
    for k in range(1, 5):
        high = k % 2 == 0
        state[f"ra{k}"] = vdd if high else 0.0
        state[f"rb{k}"] = 0.0 if high else vdd
    return state


def schedule(points, band=None):
    """(step time, window start, window end) for each vctl point; the first point has no step.

    A step of more than SMALL_STEP waits SETTLE before its window, a smaller one SMALL_SETTLE.
    With a band the short plan's start and window are used.
    """
    start, window = plan(band)
    rows = [(0.0, start, start + window)]
    for before, after in zip(points[:-1], points[1:]):
        settle = SETTLE if abs(after - before) > SMALL_STEP else SMALL_SETTLE
        step = rows[-1][2]
        rows.append((step, step + settle, step + settle + window))
    return rows


def vctl_wave(points, band=None):
    """PWL for vctl: the first point through the start, then one step per point; and the end."""
    rows = schedule(points, band)
    pairs = [(0.0, points[0])]
    for (step, _, _), value in zip(rows[1:], points[1:]):
        pairs += [(step, pairs[-1][1]), (step + EDGE, value)]
    return " ".join(f"{a:.4g} {b:.4g}" for a, b in pairs), rows[-1][2]


def windows(points, band=None):
    return [(start, stop) for _, start, stop in schedule(points, band)]


def load_text():
    """The divider as the outputs' load, or two injection-sized gates until it exists."""
    if "qdiv" in spice.netlist():
        return ["xqdiv vdd 0 nb b0 b1 b2 b3 slow op on qi qib qq qqb qdiv"] + [
            line for node in ("qi", "qib", "qq", "qqb") for line in (
                f"Nlp_{node} ql_{node} {node} vdd vdd pmos_lvt l=20n nfin=4",
                f"Nln_{node} ql_{node} {node} 0 0 nmos_lvt l=20n nfin=4",
                f"Cl_{node} ql_{node} 0 2f")]
    return [f"Ninj{index}_{node} 0 {node} 0 0 nmos_lvt l=20n nfin=4"
            for node in ("op", "on") for index in (1, 2)]


def band_bits(band):
    return [(band >> bit) & 1 for bit in range(4)]


def deck(bands, points, vdd, short=False):
    """One transient per band; with short each band takes the short plan."""
    state = start_state(vdd)
    wave, _ = vctl_wave(points)
    lines = ["* oscillator band table", spice.header(), spice.OPTIONS, spice.netlist(),
             "vdd vdd 0 {vdd}", "vddo vddo 0 {vdd}",
             "vpd pd 0 0", "vfast fast 0 0", "vslow slow 0 0",
             *[f"vb{bit} b{bit} 0 dc {level * vdd:.4g}" for bit, level in enumerate(band_bits(bands[0]))],
             f"vctl vctl 0 pwl({wave})",
             "xbias vdd 0 pd fast nb pb nbf bias",
             "xvtoi vddo 0 nbf vctl itune vtoi",
             "xvco vddo 0 nbf itune b0 b1 b2 b3 slow op on vco",
             *load_text(),
             ".ic " + " ".join(f"v(xvco.{node})={value:.4g}" for node, value in state.items()),
             ".control", spice.WRDATA_SETUP.strip()]
    for band in bands:
        wave, stop = vctl_wave(points, band if short else None)
        lines += [f"alter vb{bit} dc={level * vdd:.4g}" for bit, level in enumerate(band_bits(band))]
        lines += [f"alter vctl pwl = [ {wave} ]"] if short else []
        lines += [f"tran 1p {stop + TAIL:.4g} 0 {MAX_STEP:.4g}",
                  f"wrdata band{band}.txt v(op) i(vddo) i(vdd)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def columns(table, names):
    """The named columns of a band run as float arrays; the first is time."""
    missing = [name for name in names if name not in table]
    if missing:
        raise BandError(f"band run lacks {', '.join(missing)}")
    values = [np.asarray(table[name], dtype=float) for name in names]
    for name, column in zip(names, values):
        if column.shape != values[0].shape or not np.all(np.isfinite(column)):
            raise BandError(f"band run's {name} is not a finite column as long as time")
    return values


def band_figures(table, points, vdd, band=None):
    """Frequency (GHz) and power (mW) of op in each vctl window of one band's run; band for the short plan."""
    t, op, supply = columns(table, ("time", "v(op)", "i(vddo)"))
    supply = -supply
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise BandError("band run time axis is not rising")
    if t[-1] < windows(points, band)[-1][1]:
        raise BandError(f"band run stops at {t[-1] * 1e9:.2f} ns, before its last window")
    freqs, powers = [], []
    for start, stop in windows(points, band):
        inside = (t >= start) & (t <= stop)
        edges = measure.crossings(t[inside], op[inside], vdd / 2, "rise")
        if edges.size < MIN_EDGES:
            raise ShortWindowError(f"{edges.size} rising edges of op between {start * 1e9:.2f} and "
                                   f"{stop * 1e9:.2f} ns: no oscillation, or slower than the window allows")
        freqs.append(measure.frequency(edges) / 1e9)
        span = (t >= edges[0]) & (t <= edges[-1])
        powers.append(np.trapezoid(supply[span], t[span]) / (t[span][-1] - t[span][0]) * vdd * 1e3)
    return freqs, powers


def divider_supply(table, points, band=None):
    """Mean current (uA) from vdd, which feeds the bias and the divider, in the middle vctl window."""
    t, supply = columns(table, ("time", "i(vdd)"))
    supply = -supply
    start, stop = windows(points, band)[len(points) // 2]
    if t[-1] < stop:
        raise BandError(f"band run stops at {t[-1] * 1e9:.2f} ns, before its middle window")
    return measure.mean(t, supply, start, stop) * 1e6


def divider_step(supplies):
    """Smallest rise of the divider's supply from one band to the next (uA), or None."""
    pairs = [(band, band + 1) for band in sorted(supplies) if band + 1 in supplies]
    if not pairs:
        return None
    return float(min(supplies[high] - supplies[low] for low, high in pairs))


def check_curve(band, curve, points):
    curve = np.asarray(curve, dtype=float)
    if curve.shape != (len(points),) or not np.all(np.isfinite(curve)):
        raise BandError(f"band {band} has {curve.size} finite points, {len(points)} expected")
    if np.any(np.diff(curve) <= 0):
        raise BandError(f"band {band} is not monotonic in vctl: {np.round(curve, 3)}")
    return curve


def lock_point(curve, points, target):
    """vctl where a band's curve reaches target, or None outside the measured points."""
    curve = check_curve("", curve, points)
    if not curve[0] <= target <= curve[-1]:
        return None
    return float(np.interp(target, curve, points))


def derive(freq, points, ratios=None):
    """Range, overlap, gain and search picks from a table {band: [GHz at each vctl]}.

    ratios maps each ratio to its oscillator target in GHz (default RATIOS); an empty
    mapping picks no band.
    """
    ratios = RATIOS if ratios is None else ratios
    bands = sorted(freq)
    if not bands:
        raise BandError("empty band table")
    freq = {band: check_curve(band, freq[band], points) for band in bands}
    result = {}
    if all(v in points for v in WINDOW):
        low, high = points.index(WINDOW[0]), points.index(WINDOW[1])
        span = {band: freq[band][high] - freq[band][low] for band in bands}
        result["vco_fmin_ghz"] = freq[bands[0]][low]
        result["vco_fmax_ghz"] = freq[bands[-1]][high]
        kvco = {band: span[band] / (WINDOW[1] - WINDOW[0]) for band in bands}
        result["kvco_ghz_per_v"] = kvco
        result["kvco_min_ghz_per_v"] = min(kvco.values())
        result["kvco_max_ghz_per_v"] = max(kvco.values())
        result["span_ghz"] = span
        pairs = [(band, band + 1) for band in bands if band + 1 in freq]
        if pairs:
            overlap = [(freq[a][high] - freq[b][low]) / max(span[a], span[b]) * 100 for a, b in pairs]
            result["band_overlap_pct"] = min(overlap)
            result["step_ghz"] = {b: freq[b][low] - freq[a][low] for a, b in pairs}
    picks = {}
    for ratio, target in ratios.items():
        found = [(abs(vctl - MIDDLE), band, vctl) for band in bands
                 for vctl in [lock_point(freq[band], points, target)] if vctl is not None]
        if not found:
            raise BandError(f"no band reaches {target} GHz")
        _, band, vctl = min(found)
        picks[ratio] = {"band": band, "vctl": vctl}
    result["search"] = picks
    return result


def measure_bands(folder, bands=range(16), vctl=VCTL_POINTS, ratios=None, short=False):
    """Frequency of op per band and vctl (GHz) with the figures derived from it; short for the
    blocks bench's shorter plan."""
    bands = list(bands)
    points = [float(v) for v in vctl]
    if not bands or len(points) < 2 or np.any(np.diff(points) <= 0):
        raise BandError("need one band or more and rising vctl points")
    vdd = spice.corner_value("vdd")
    folder = Path(folder)
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    freq, power, divider = {}, {}, {}
    slow = read_runs(folder, bands, points, vdd, short, freq, power, divider)
    # A band that runs below the floor its short plan assumes (its code out of order, say)
    # runs again on the long plan, whose windows hold two periods down to 2.5 GHz.
    if slow:
        read_runs(folder / "long", slow, points, vdd, False, freq, power, divider)
    cpu = spice_cpu(started)
    result = {"vctl": points, "freq_ghz": freq, "power_mw": power, "divider_ua": divider,
              "divider_step_ua": divider_step(divider), "corner": spice.corner_name(), "cpu_s": cpu,
              "long_plan_bands": slow}
    result.update(derive(freq, points, ratios))
    return result


def spare_cores(loadavg=LOADAVG, cores=None):
    """Cores that nothing runs on now: the cores this process may use less the tasks that the
    kernel counts as runnable in /proc/loadavg (its fourth field, running/total), this one aside.

    Where the count can't be read the answer is 0, so the band runs go one by one.
    """
    import os

    cores = len(os.sched_getaffinity(0)) if cores is None else cores
    try:
        running = int(Path(loadavg).read_text().split()[3].split("/")[0])
    except (OSError, IndexError, ValueError):
        return 0
    return max(0, cores - max(0, running - 1))


def workers(limit=BAND_WORKERS, spare=None):
    """How many band runs go at once: one for each spare core (this process's own among them, as it
    waits while they run), at least one and at most limit."""
    spare = spare_cores() if spare is None else spare
    return max(1, min(limit, spare))


def groups(bands, workers=BAND_WORKERS):
    """The bands split into at most workers runs of consecutive bands, as even as they go."""
    bands = [int(band) for band in bands]
    if not bands or workers < 1:
        raise BandError("need one band or more and one worker or more")
    count = min(workers, len(bands))
    size, extra = divmod(len(bands), count)
    parts, start = [], 0
    for index in range(count):
        stop = start + size + (1 if index < extra else 0)
        parts.append(bands[start:stop])
        start = stop
    return parts


def read_runs(folder, bands, points, vdd, short, freq, power, divider):
    """Run the bands and fill freq, power and divider; the bands whose short windows were too short.

    The bands run in groups (groups()), each in folder/partK, or in folder itself for one group.
    """
    folder = Path(folder)
    parts = groups(bands, workers())
    folders = [folder] if len(parts) == 1 else [folder / f"part{index}" for index in range(len(parts))]
    with ThreadPoolExecutor(max_workers=len(parts)) as pool:
        logs = list(pool.map(lambda job: spice.run(deck(job[0], points, vdd, short), job[1], "bands"),
                             zip(parts, folders)))
    if any("IC on non-existent node" in log for log in logs):
        raise BandError("an .ic names a node the oscillator does not have")
    where = {band: place for part, place in zip(parts, folders) for band in part}
    slow = []
    for band in bands:
        table = spice.read_table(where[band] / f"band{band}.txt")
        plan_band = band if short else None
        try:
            freq[band], power[band] = band_figures(table, points, vdd, plan_band)
        except ShortWindowError:
            if not short:
                raise
            slow.append(band)
            continue
        divider[band] = divider_supply(table, points, plan_band)
    return slow


def spice_cpu(started):
    """CPU seconds of the child processes (the ngspice runs) that ended since started.

    ngspice's own "Total analysis time" leaves out parsing and the operating point, so
    the figure comes from the kernel's accounting of finished children.
    """
    now = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (now.ru_utime - started.ru_utime) + (now.ru_stime - started.ru_stime)


def plot_bands(result, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(4.5, 3.4), dpi=110)
    for band, curve in sorted(result["freq_ghz"].items()):
        axes.plot(result["vctl"], curve, marker=".", linewidth=0.8, label=str(band))
    for edge in WINDOW:
        axes.axvline(edge, color="0.6", linewidth=0.6, linestyle="--")
    for target in RATIOS.values():
        axes.axhline(target, color="0.8", linewidth=0.6)
    axes.set_xlabel("vctl (V)")
    axes.set_ylabel("op frequency (GHz)")
    axes.set_title(f"oscillator bands, {result['corner']} (transistors)", fontsize=9)
    axes.tick_params(labelsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    import argparse
    import os

    parser = argparse.ArgumentParser(description="Oscillator band table and tuning curves on transistors.")
    parser.add_argument("--plot", help="write the tuning-curve PNG here")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "tuning" / spice.corner_name())
    result = measure_bands(folder)
    for key in ("vco_fmin_ghz", "vco_fmax_ghz", "band_overlap_pct"):
        print(f"{key} = {result[key]:.4f}")
    if args.plot:
        Path(args.plot).parent.mkdir(parents=True, exist_ok=True)
        plot_bands(result, args.plot)


if __name__ == "__main__":
    main()
