"""Lock range of the quadrature divider against the oscillator's measured bands (transistors)."""

import math
import resource
from pathlib import Path

import numpy as np

from fabricpll import bands, measure, spice

COMPLIANCE_VCTL = (0.18, 0.52)
BAND_POINTS = (COMPLIANCE_VCTL[0], bands.WINDOW[0], bands.WINDOW[1], COMPLIANCE_VCTL[1])
SIDES = {"low": -1, "high": 1}

# Each side is swept out from its span end to REACH beyond it and held there. REACH covers the
# compliance end and more than two band steps beyond it.
REACH = 20.0
SWEEP_RATE = 0.05
RETURN_RATE = 0.08
# Two settling cycles ahead of every window are plenty, because every locked window of the
# bench has read a phase spread under 0.0011 input periods. The dwell's eight judged cycles
# still see an excess of 0.63 % past an edge (0.05 / 8) and hold a whole beat 5 % past it.
START_CYCLES = 6
SETTLE_CYCLES = 6
SETTLE_WINDOW = 4
DWELL_CYCLES = 10
DWELL_WINDOW = 8

# A side that drops is stepped again across its bracket with long steps, and the beat of the
# steps that slip places the edge.
REFINE_STEPS = 5
REFINE_SETTLE = 8
REFINE_WINDOW = 40

# Each ring node ramps at constant current over the whole supply in about two of the ring's
# eight stage delays, so the buffers see a linear edge of a quarter period.
RING_EDGE = 0.25
RING_OHMS = 1000

# Longer steps over a buffer edge stopped runs with a time step too small at the bias cell's
# src node: 6 ps at typical and 4 ps at the fast corner under 1 Tohm, 5 ps there under 10 Gohm.
# With no shunt 3 ps stopped one band or another at the fast corner at either wire load (under
# trap, gear, xmu 0.45 and 1 Tohm alike), and 2.5 ps ran every band through.
MAX_STEP = 2.5e-12
# Each band's run starts at COARSE_STEP, a sixth fewer steps, and a run that stops with a time
# step too small (one band or another at the fast corner, as above) runs again at MAX_STEP. The
# lock is judged on the divider's phase in input periods, which a 3 ps grid reads as well.
COARSE_STEP = 3e-12
# the runs of this process that went again at MAX_STEP, for the bench to print
FINE_RUNS = []
POINTS_PER_CYCLE = 30

# Lock is an exact count and a phase spread under PHASE_TOLERANCE input periods over a window.
# On the way out the locked phase itself moves, by at most one input period from one edge of
# an injection lock range to the other, so only a larger move from the span end's phase counts
# as a slip.
PHASE_TOLERANCE = 0.05
SWEEP_TOLERANCE = 1.0
UNLOCKED = -100.0

OUTPUTS = ("i", "ib", "q", "qb")
COLUMNS = ("time", "v(injp)", "v(i)", "v(q)", "i(vdd)")
FIXED_VECTORS = ("v(injp)", "v(i)", "v(ib)", "v(q)", "v(qb)", "v(buf_i)", "v(buf_q)", "v(nb)", "i(vddq)")

# a supply current above this is a non-physical solution, not the divider
SUPPLY_LIMIT = 0.1


class LockError(RuntimeError):
    pass


# oscillator band ends

def band_ends(folder, band_list=range(16)):
    """Oscillator frequency (GHz) per band at 0.18, 0.22, 0.48 and 0.52 V, on transistors.

    The band runs are the blocks bench's short plan (fabricpll.bands), with the band search
    left out: a corner where the search finds no band must still give its band ends here.
    """
    band_list = list(band_list)
    table = bands.measure_bands(folder, band_list, vctl=BAND_POINTS, ratios={}, short=True)
    return ends_of(table["freq_ghz"], band_list), table["cpu_s"]


def ends_of(freq, band_list):
    """{band: {low_comp, low, high, high_comp}} from each band's frequencies at BAND_POINTS."""
    ends = {}
    for band in band_list:
        if band not in freq:
            raise LockError(f"the band runs give no frequencies for band {band}")
        curve = np.asarray(freq[band], dtype=float)
        if curve.size != len(BAND_POINTS) or not np.all(np.isfinite(curve)):
            raise LockError(f"band {band} has {curve.size} frequencies, {len(BAND_POINTS)} finite ones expected")
        if np.any(np.diff(curve) <= 0):
            raise LockError(f"band {band} is not monotonic in vctl: {np.round(curve, 3)}")
        ends[band] = dict(zip(("low_comp", "low", "high", "high_comp"), curve))
    return ends


def nominal_ends(band_list=range(16)):
    """The band plan's typical figures, for design runs before the oscillator is measured."""
    span_per_volt = 0.42 / (bands.WINDOW[1] - bands.WINDOW[0])
    ends = {}
    for band in band_list:
        low = 2.5 + 0.25 * band
        ends[band] = {"low": low, "high": low + 0.42,
                      "low_comp": low - span_per_volt * (bands.WINDOW[0] - COMPLIANCE_VCTL[0]),
                      "high_comp": low + 0.42 + span_per_volt * (COMPLIANCE_VCTL[1] - bands.WINDOW[1])}
    return ends


# stimulus

def segment(name, side, cycles, ghz, stop_ghz=None, window=0):
    """Input cycles at one frequency, or swept geometrically from ghz to stop_ghz."""
    if cycles < 1 or window > cycles or window % 2:
        raise LockError(f"segment {name}: {cycles} cycles with a window of {window}")
    return {"name": name, "side": side, "cycles": int(cycles), "ghz": float(ghz),
            "stop_ghz": float(ghz if stop_ghz is None else stop_ghz), "window": int(window)}


def glide(name, side, start_ghz, stop_ghz, rate):
    """Cycles stepping about rate a cycle from start_ghz towards stop_ghz, both left out."""
    steps = max(1, round(abs(math.log(stop_ghz / start_ghz)) / rate))
    ratio = stop_ghz / start_ghz
    return segment(name, side, steps, start_ghz * ratio ** (1 / (steps + 1)),
                   start_ghz * ratio ** (steps / (steps + 1)))


def sweep_plan(ends):
    """Both sides of one band: settle at the span end, sweep out to REACH, dwell there.

    The run glides from the low side's dwell up to the high span end rather than jumping.
    """
    segments = []
    for side, sign in SIDES.items():
        end = ends[side]
        far = end * (1 + sign * REACH / 100)
        if segments:
            segments.append(glide("return", side, segments[-1]["ghz"], end, RETURN_RATE))
        segments += [
            segment("end", side, START_CYCLES if side == "low" else SETTLE_CYCLES, end,
                    window=SETTLE_WINDOW),
            glide("sweep", side, end, far, SWEEP_RATE),
            segment("dwell", side, DWELL_CYCLES, far, window=DWELL_WINDOW)]
    return segments


def refine_plan(reference_ghz, drop_ghz, side):
    """Settle at a frequency known to lock, then long steps out across the bracket and past it."""
    step = (drop_ghz - reference_ghz) / (REFINE_STEPS - 1)
    segments = [segment("reference", side, START_CYCLES, reference_ghz, window=SETTLE_WINDOW)]
    segments += [segment(f"step{index}", side, REFINE_SETTLE + REFINE_WINDOW,
                         reference_ghz + index * step, window=REFINE_WINDOW)
                 for index in range(1, REFINE_STEPS + 1)]
    return segments


def stimulus(segments, vdd, start=0.2e-9):
    """PWL points of the ring node behind op; the phase runs on across every segment.

    Each segment gets its cycle start times and frequencies, and its start and stop.
    """
    times, values = [0.0], [0.0]
    t = start
    for part in segments:
        ghz = np.geomspace(part["ghz"], part["stop_ghz"], part["cycles"])
        part["start"] = t
        starts = []
        for frequency in ghz:
            period = 1e-9 / frequency
            starts.append(t)
            times += [t, t + RING_EDGE * period, t + period / 2, t + (0.5 + RING_EDGE) * period]
            values += [0.0, vdd, vdd, 0.0]
            t += period
        part["cycle_starts"] = np.array(starts)
        part["cycle_ghz"] = ghz
        part["stop"] = t
    return np.array(times), np.array(values), t


def pwl(times, values):
    # twelve digits keep edges apart late in a 100 ns run
    return " ".join(f"{time:.12e} {value:.4f}" for time, value in zip(times, values))


def drive_lines(times, values, vdd):
    """op and on from the oscillator's own output buffers, each fed a ring node's ramp."""
    return [f"vra ra_src 0 pwl({pwl(times, values)})",
            f"vrb rb_src 0 pwl({pwl(times, vdd - values)})",
            f"Rra ra_src ra4 {RING_OHMS}", f"Rrb rb_src rb4 {RING_OHMS}",
            "xbufa vddo 0 ra4 injp vco_buffer", "xbufb vddo 0 rb4 injn vco_buffer",
            *[f"Cw_{node} {node} 0 {{cwire*cscale}}" for node in ("ra4", "rb4", "injp", "injn")]]


def load_lines(netlist):
    """Each output drives a qbuf (tap or dummy) and a copy of the release gate's input pair."""
    lines = []
    for node in OUTPUTS:
        if ".subckt qbuf" in netlist:
            lines.append(f"xbuf_{node} vdd 0 {node} buf_{node} qbuf")
        else:
            lines += [f"Nlp_{node} buf_{node} {node} vdd vdd pmos_lvt l=20n nfin=4",
                      f"Nln_{node} buf_{node} {node} 0 0 nmos_lvt l=20n nfin=4",
                      f"Cl_{node} {node} 0 2f"]
        lines += [f"Nrp_{node} rel_{node} {node} vdd vdd pmos_lvt l=20n nfin=1",
                  f"Nrn_{node} rel_{node} {node} 0 0 nmos_lvt l=20n nfin=1",
                  f"Cwr_{node} rel_{node} 0 {{cwire_quad*cscale}}"]
    return lines


def bias_lines(netlist):
    """The bias cell as in normal operation after its settle: pd low, fast low."""
    if ".subckt bias " not in netlist:
        raise LockError("the netlist has no bias cell to give nb")
    return ["vpd pd 0 0", "vfast fast 0 0", "xbias vdd 0 pd fast nb pb nbf bias"]


def save_line(vectors):
    """The save command for the vectors a run writes.

    With every node and branch kept, band 0's lock run at typical took 43.2 CPU s against
    35.8 s for the same points and an identical table (3 ps step, the two run side by side).
    """
    if not vectors:
        raise LockError("a run must save the vectors it writes")
    return "save " + " ".join(vectors)


def deck(band, segments, vdd, name="lock", step=MAX_STEP):
    """One transient of the divider in lock (slow high) behind the oscillator's buffers."""
    netlist = spice.netlist()
    for cell in ("qdiv", "vco_buffer"):
        if f".subckt {cell} " not in netlist:
            raise LockError(f"the netlist has no {cell}")
    times, values, stop = stimulus(segments, vdd)
    fastest = max(part["cycle_ghz"].max() for part in segments) * 1e9
    max_step = min(step, 1 / (fastest * POINTS_PER_CYCLE))
    bits = [(band >> bit) & 1 for bit in range(4)]
    lines = [f"* qdiv lock, band {band}, {name}", spice.header(), spice.OPTIONS, netlist,
             "vdd vdd 0 {vdd}", "vddo vddo 0 {vdd}", *bias_lines(netlist),
             *[f"vb{bit} b{bit} 0 {level * vdd:.4g}" for bit, level in enumerate(bits)],
             f"vslow slow 0 {vdd:.4g}",
             *drive_lines(times, values, vdd),
             "xqdiv vdd 0 nb b0 b1 b2 b3 slow injp injn i ib q qb qdiv",
             *load_lines(netlist),
             # The operating point leaves the ring balanced on its unstable point, so stage 1 is
             # started decided. Stage 2 is left free because on is high at t = 0 and its injection
             # device shorts q to qb.
             f".ic v(i)={vdd:g} v(ib)=0",
             ".control", spice.WRDATA_SETUP.strip(), save_line(COLUMNS[1:]),
             f"tran {max_step / 4:.4g} {stop:.9g} 0 {max_step:.4g}",
             f"wrdata {name}.txt {' '.join(COLUMNS[1:])}",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_run(table, stop=None):
    """Stop on a run that lacks a column, holds a non-finite value, draws a non-physical current
    or ends before its stimulus."""
    missing = [name for name in COLUMNS if name not in table]
    if missing:
        raise LockError(f"the lock run lacks {', '.join(missing)}")
    for name in COLUMNS:
        values = np.asarray(table[name], dtype=float)
        if not np.all(np.isfinite(values)):
            raise LockError(f"the lock run holds non-finite values in {name}")
    if np.any(np.diff(table["time"]) <= 0):
        raise LockError("the lock run's time does not rise")
    worst = np.argmax(np.abs(table["i(vdd)"]))
    if abs(table["i(vdd)"][worst]) > SUPPLY_LIMIT:
        raise LockError(f"supply current {table['i(vdd)'][worst]:.3g} A at "
                        f"{table['time'][worst] * 1e9:.3f} ns, a non-physical solution")
    if stop is not None and table["time"][-1] < stop - 1e-12:
        raise LockError(f"the lock run ends at {table['time'][-1] * 1e9:.3f} ns, "
                        f"before its stimulus ({stop * 1e9:.3f} ns)")


def simulate(band, segments, vdd, folder, name):
    """Run one transient and return its checked table."""
    folder = Path(folder)
    try:
        spice.run(deck(band, segments, vdd, name, COARSE_STEP), folder, name)
    except spice.SpiceError as error:
        if not spice.stopped_short(error):
            raise
        FINE_RUNS.append(name)
        spice.run(deck(band, segments, vdd, name, MAX_STEP), folder, name)
    table = spice.read_table(folder / f"{name}.txt")
    check_run(table, segments[-1]["stop"])
    return table


# phase of the divider against its input

def phase_track(t, injp, out, vdd):
    """Rising edges of i, each with its position in input periods: the index of the input
    rise before it, plus the fraction of that input period."""
    t = np.asarray(t, dtype=float)
    if not np.all(np.isfinite(t)):
        raise LockError("non-finite time in the lock run")
    inputs = measure.crossings(t, injp, vdd / 2, "rise")
    outputs = measure.crossings(t, out, vdd / 2, "rise")
    if inputs.size < 2:
        raise LockError("the lock run holds fewer than two input edges")
    periods = np.diff(inputs, append=2 * inputs[-1] - inputs[-2])
    before = np.searchsorted(inputs, outputs) - 1
    outputs, before = outputs[before >= 0], before[before >= 0]
    position = before + (outputs - inputs[before]) / periods[before]
    return {"inputs": inputs, "outputs": outputs, "position": position}


def window_times(part):
    """Start and stop of a segment's judged window: its last window input cycles."""
    if not part["window"]:
        raise LockError(f"segment {part['name']} has no window")
    return part["cycle_starts"][-part["window"]], part["stop"]


def drift(track, begin, stop):
    """Times and phase (input periods, less two a cycle) of the output edges from begin to stop."""
    inside = (track["outputs"] >= begin) & (track["outputs"] < stop)
    times = track["outputs"][inside]
    return times, track["position"][inside] - 2 * np.arange(times.size)


def window_lock(track, part):
    """Lock over a segment's window: one output edge every two input cycles at a steady phase."""
    begin, stop = window_times(part)
    inputs = track["inputs"][(track["inputs"] >= begin) & (track["inputs"] < stop)]
    if inputs.size < part["window"] - 1:
        raise LockError(f"the input lost edges in {part['side']} {part['name']} "
                        f"at {part['ghz']:.3f} GHz")
    times, phase = drift(track, begin, stop)
    part["count"] = int(times.size)
    part["phase_spread"] = float(np.ptp(phase)) if times.size else float("nan")
    part["locked"] = bool(times.size == part["window"] // 2 and part["phase_spread"] < PHASE_TOLERANCE)
    return part["locked"]


def beat_ghz(track, part):
    """Beat of a step that slips, in input units (twice the output's), or None under two slips.

    The phase moves two input periods a slip. Its crossings of the odd levels either side of
    where the window starts are one beat apart, however unevenly the phase moves within a beat.
    """
    times, phase = drift(track, *window_times(part))
    if times.size < 3:
        return None
    direction = 1.0 if phase[-1] >= phase[0] else -1.0
    levels = phase[0] + direction * (1 + 2 * np.arange(int(abs(phase[-1] - phase[0]) // 2) + 1))
    crossings = []
    for level in levels:
        past = np.nonzero(direction * (phase - level) >= 0)[0]
        if not past.size or past[0] == 0:
            continue
        k = past[0]
        share = (level - phase[k - 1]) / (phase[k] - phase[k - 1])
        crossings.append(times[k - 1] + share * (times[k] - times[k - 1]))
    if len(crossings) < 2:
        return None
    return 2 * (len(crossings) - 1) / (crossings[-1] - crossings[0]) / 1e9


def frequency_at(segments, time):
    """Input frequency (GHz) of the cycle that holds time."""
    for part in segments:
        if part["start"] <= time < part["stop"]:
            index = np.searchsorted(part["cycle_starts"], time, side="right") - 1
            return float(part["cycle_ghz"][index])
    raise LockError(f"{time * 1e9:.3f} ns lies outside the stimulus")


# edges

def adler_edge(points, sign):
    """Edge from two (GHz, beat GHz) points past it, by Adler: beat^2 = (f - centre)^2 - half^2.

    None when the points do not fit one lock range on that side.
    """
    (f1, b1), (f2, b2) = points
    if f1 == f2:
        return None
    centre = ((f1 ** 2 - f2 ** 2) - (b1 ** 2 - b2 ** 2)) / (2 * (f1 - f2))
    half = (f1 - centre) ** 2 - b1 ** 2
    if half <= 0 or sign * (f1 - centre) <= 0 or sign * (f2 - centre) <= 0:
        return None
    return centre + sign * math.sqrt(half)


def judge_sweep(track, segments, side):
    """A side of the sweep run: held out to its dwell, or the frequency where it dropped.

    Returns (held, reference, drop GHz): reference is "end" when the span end itself locked.
    """
    parts = {part["name"]: part for part in segments if part["side"] == side}
    end, dwell = parts["end"], parts["dwell"]
    if not window_lock(track, end):
        return False, "centre", end["ghz"]
    _, settled = drift(track, *window_times(end))
    times, phase = drift(track, window_times(end)[0], dwell["stop"])
    departed = np.nonzero(np.abs(phase - np.mean(settled)) > SWEEP_TOLERANCE)[0]
    dwell_locked = window_lock(track, dwell)
    if not departed.size and dwell_locked:
        return True, "end", dwell["ghz"]
    if departed.size:
        return False, "end", frequency_at(segments, times[departed[0]])
    return False, "end", dwell["ghz"]


def place_edge(track, segments, sign):
    """Edge of a refinement run as (GHz, method), or (None, "unlocked") without lock at the reference.

    The edge lies between the last step that locks and the first that does not. A step just
    inside the edge can still be settling and read unlocked without a beat, so Adler's relation
    on the first two steps that beat places the edge between the last locked step and the
    first beating one. Where it can't, the middle of the bracket stands. A run that locks at
    every step gives its last step as a bound.
    """
    reference, *steps = segments
    if not window_lock(track, reference):
        return None, "unlocked"
    verdicts = [window_lock(track, part) for part in steps]
    if all(verdicts):
        return steps[-1]["ghz"], "bound"
    first = verdicts.index(False)
    last = steps[first - 1]["ghz"] if first else reference["ghz"]
    beats = []
    for part, locked in zip(steps[first:], verdicts[first:]):
        beat = None if locked else beat_ghz(track, part)
        if beat is not None:
            part["beat_ghz"] = beat
            beats.append((part["ghz"], beat))
    if len(beats) >= 2:
        edge = adler_edge(beats[:2], sign)
        if edge is not None and sign * (edge - last) >= 0 and sign * (beats[0][0] - edge) >= 0:
            return edge, "beat"
    return 0.5 * (last + steps[first]["ghz"]), "bracket"


def margins(edge, ends, side):
    """Margin of an edge beyond the span end and beyond the compliance end, in %."""
    sign = SIDES[side]
    if edge is None:
        return UNLOCKED, UNLOCKED
    span = sign * (edge - ends[side]) / ends[side] * 100
    compliance = sign * (edge - ends[f"{side}_comp"]) / ends[f"{side}_comp"] * 100
    return span, compliance


def run_band(band, ends, folder):
    """Both sides of one band: the sweep run, and a refinement run for each side that drops."""
    folder = Path(folder)
    vdd = spice.corner_value("vdd")
    segments = sweep_plan(ends)
    table = simulate(band, segments, vdd, folder, f"band{band}")
    track = phase_track(table["time"], table["v(injp)"], table["v(i)"], vdd)
    start = next(part for part in segments if part["name"] == "end")
    supply = -measure.mean(table["time"], table["i(vdd)"], *window_times(start)) * 1e6
    entry = {"band": band, "supply_ua": supply, "segments": segments, "refined": {}}
    for side, sign in SIDES.items():
        held, reference, drop = judge_sweep(track, segments, side)
        if held:
            edge, method = drop, "held"
        else:
            begin = ends[side] if reference == "end" else 0.5 * (ends["low"] + ends["high"])
            steps = refine_plan(begin, drop, side)
            refined = simulate(band, steps, vdd, folder, f"band{band}_{side}")
            refined_track = phase_track(refined["time"], refined["v(injp)"], refined["v(i)"], vdd)
            edge, method = place_edge(refined_track, steps, sign)
            entry["refined"][side] = steps
        span, compliance = margins(edge, ends, side)
        entry[side] = {"edge_ghz": edge, "method": method, "bound": method in ("held", "bound"),
                       "span_pct": span, "comp_pct": compliance}
    return entry


def worst(results, key):
    """(value, band, side, bound) of the smallest margin, a bound when a bound end sets it."""
    ends = [(entry[side][key], entry["band"], side, entry[side]["bound"])
            for entry in results for side in SIDES]
    value, band, side, _ = min(ends, key=lambda item: item[0])
    bound = any(item[3] and item[0] <= value for item in ends)
    return value, band, side, bound


def lock_ranges(folder, ends):
    """Per-band edges, and the smallest margins beyond the span ends and compliance ends (%)."""
    folder = Path(folder)
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    results = [run_band(band, ends[band], folder) for band in sorted(ends)]
    now = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (now.ru_utime - started.ru_utime) + (now.ru_stime - started.ru_stime)
    margin, band, side, bound = worst(results, "span_pct")
    compliance, comp_band, comp_side, comp_bound = worst(results, "comp_pct")
    return {"margin_pct": margin, "worst_band": band, "worst_side": side, "lower_bound": bound,
            "compliance_margin_pct": compliance, "compliance_band": comp_band,
            "compliance_side": comp_side, "compliance_lower_bound": comp_bound,
            "tail_step_ua": tail_step(results), "bands": results, "cpu_s": cpu}


def tail_step(results):
    """Smallest rise of the supply current at the low span end from one band to the next (uA).

    The divider's tail follows the code, so the current must rise with every band. None when
    the run holds no two neighbouring bands.
    """
    return bands.divider_step({r["band"]: r["supply_ua"] for r in results})


def edge_lines(result, ends):
    """One line for each band end: its edge, or the largest step it held, and both margins."""
    lines = []
    for entry in result["bands"]:
        band = entry["band"]
        for side in SIDES:
            figures = entry[side]
            name = f"band {band:2d} {side:4s}:"
            if figures["edge_ghz"] is None:
                lines.append(f"{name} no lock at the span centre")
            elif figures["bound"]:
                lines.append(f"{name} held to {figures['edge_ghz']:.3f} GHz (the largest step), so its "
                             f"edge lies beyond {figures['span_pct']:.1f} % past the span end "
                             f"({ends[band][side]:.3f} GHz) and {figures['comp_pct']:.1f} % past the "
                             f"compliance end")
            else:
                lines.append(f"{name} edge {figures['edge_ghz']:.3f} GHz ({figures['method']}), "
                             f"{figures['span_pct']:.1f} % past the span end ({ends[band][side]:.3f} GHz) "
                             f"and {figures['comp_pct']:.1f} % past the compliance end")
    return lines


def report(result):
    """Text tables of every judged segment and of each band's supply current, for the run folder."""
    rows = ["band run side segment ghz count phase_spread locked beat_ghz"]
    for entry in result["bands"]:
        runs = [("sweep", entry["segments"])] + [(f"refine_{side}", steps)
                                                 for side, steps in entry["refined"].items()]
        for name, segments in runs:
            for part in segments:
                if not part["window"]:
                    continue
                rows.append(f"{entry['band']} {name} {part['side']} {part['name']} {part['ghz']:.4f} "
                            f"{part.get('count', -1)} {part.get('phase_spread', float('nan')):.4f} "
                            f"{int(part.get('locked', False))} {part.get('beat_ghz', float('nan')):.4f}")
    rows += ["", "band supply_ua"]
    rows += [f"{entry['band']} {entry['supply_ua']:.2f}" for entry in result["bands"]]
    return "\n".join(rows) + "\n"


# start-up from the equal state and output quality at one frequency

def _fixed_deck(title, band, ghz, cycles, vdd, bias, initial=""):
    """One band at one input frequency, qdiv on its own supply so its power can be read."""
    netlist = spice.netlist()
    parts = [segment("fixed", "fixed", cycles, ghz)]
    times, values, stop = stimulus(parts, vdd)
    bits = [(band >> bit) & 1 for bit in range(4)]
    max_step = min(MAX_STEP, 1 / (ghz * 1e9 * POINTS_PER_CYCLE))
    # With all four outputs pinned the first step at slow fails without a shunt. 1 Tohm moves no
    # divider node of the operating point by more than 1 uV (typical, against none).
    lines = [f"* {title}", spice.header(), spice.SHUNT_OPTIONS, netlist,
             "vdd vdd 0 {vdd}", "vddo vddo 0 {vdd}", "vddq vddq 0 {vdd}", *bias,
             *[f"vb{bit} b{bit} 0 {level * vdd:.4g}" for bit, level in enumerate(bits)],
             f"vslow slow 0 {vdd:.4g}", *drive_lines(times, values, vdd),
             "xqdiv vddq 0 nb b0 b1 b2 b3 slow injp injn i ib q qb qdiv",
             *load_lines(netlist),
             initial or f".ic v(i)={vdd} v(ib)=0",
             ".control", spice.WRDATA_SETUP.strip(), save_line(FIXED_VECTORS),
             f"tran {max_step / 4:.4g} {stop:.6g} 0 {max_step:.4g}" + (" uic" if initial else ""),
             f"wrdata fixed.txt {' '.join(FIXED_VECTORS)}",
             ".endc", ".end"]
    return "\n".join(lines) + "\n", parts[0]


def quality(folder, band, ghz, cycles=96):
    """I/Q phase, duty and swing over the last 32 input cycles, and the divider's power."""
    vdd = spice.corner_value("vdd")
    netlist = spice.netlist()
    text, step = _fixed_deck(f"qdiv quality, band {band}, {ghz} GHz", band, ghz, cycles, vdd,
                             bias_lines(netlist))
    spice.run(text, folder, "quality")
    table = spice.read_table(Path(folder) / "fixed.txt")
    t = table["time"]
    begin = step["stop"] - 32e-9 / ghz
    inside = t >= begin
    figures = {"ghz_in": ghz, "band": band}
    for node in ("i", "q", "buf_i", "buf_q"):
        rises = measure.crossings(t[inside], table[f"v({node})"][inside], vdd / 2, "rise")
        falls = measure.crossings(t[inside], table[f"v({node})"][inside], vdd / 2, "fall")
        figures[f"duty_{node}"] = measure.duty_cycle(rises, falls)
        figures[f"rises_{node}"] = rises
    figures["iq_deg"] = float(np.mean(measure.phases_deg(figures.pop("rises_i"), figures.pop("rises_q"))))
    # the buffer inverts, so its q edge still trails its i edge by a quarter period
    figures["iq_buf_deg"] = float(np.mean(measure.phases_deg(figures.pop("rises_buf_i"),
                                                             figures.pop("rises_buf_q"))))
    for node in ("i", "ib", "q", "qb"):
        wave = table[f"v({node})"][inside]
        figures[f"swing_{node}"] = (float(wave.min()), float(wave.max()))
    figures["power_uw"] = measure.power(t, np.full_like(t, vdd), table["i(vddq)"], begin, min(step["stop"], t[-1])) * 1e6
    return figures


def startup(folder, band=5, ghz=4.0, release=10e-9, cycles=1200):
    """Lock time after nb comes up, from the equal state (i = ib high, q = qb low)."""
    vdd = spice.corner_value("vdd")
    netlist = spice.netlist()
    bias = [f"Iref 0 nb pwl(0 0 {release:.4g} 0 {release + 1e-9:.4g} {{10u/rscale}})",
            "Nref nb nb 0 0 nmos_lvt l=40n nfin=2"]
    initial = f".ic v(i)={vdd} v(ib)={vdd} v(q)=0 v(qb)=0"
    text, step = _fixed_deck(f"qdiv start-up, band {band}, {ghz} GHz", band, ghz, cycles, vdd,
                             bias, initial)
    spice.run(text, folder, "startup")
    table = spice.read_table(Path(folder) / "fixed.txt")
    t = table["time"]
    period = 1e-9 / ghz
    inputs = measure.crossings(t, table["v(injp)"], vdd / 2, "rise")
    outputs = measure.crossings(t, table["v(i)"], vdd / 2, "rise")
    outputs = outputs[outputs > inputs[0]]
    if outputs.size < 8:
        return {"locked": False, "lock_ns": float("nan"), "release_ns": release * 1e9}
    before = np.searchsorted(inputs, outputs) - 1
    phase = (outputs - inputs[before]) / period
    final = phase[-1]
    steady = np.abs(((phase - final + 1) % 2) - 1) < PHASE_TOLERANCE
    periods_ok = np.abs(np.diff(outputs) - 2 * period) < PHASE_TOLERANCE * period
    good = steady[1:] & periods_ok
    bad = np.nonzero(~good)[0]
    first = outputs[bad[-1] + 1] if bad.size else outputs[0]
    locked = bool(good[-16:].all())
    return {"locked": locked, "lock_ns": (first - release) * 1e9, "release_ns": release * 1e9,
            "stop_ns": step["stop"] * 1e9}
