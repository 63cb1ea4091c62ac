"""Release gate and phase buffers at 2.25 GHz on transistors: start and stop, glitches, delay and duty."""

import resource
from pathlib import Path

import numpy as np

from fabricpll import bands, measure, spice
from fabricpll.measure import MeasureError

PHASES = ("i", "q", "ib", "qb")
FREQUENCY = 2.25e9
PERIOD = 1 / FREQUENCY
REF_PERIOD = 4e-9
SOURCE_OHMS = 1000
EDGE = 25e-12
TAP_LOAD = 2e-15
TAP_GHZ = 4.2

# rel and byp edges as (time, fraction of the i cycle the edge lands on, level)
REL_EDGES = ((2.0e-9, 0.10, 1), (6.0e-9, 0.37, 0), (9.0e-9, 0.50, 1), (13.0e-9, 0.46, 0),
             (16.0e-9, 0.80, 1))
BYP_EDGES = ((24.0e-9, 0.25, 1), (38.0e-9, 0.60, 0))
STOP = 49e-9
MAX_STEP = 2e-12

# pass marks
SHORTEST_PULSE = 0.45
ORDER_TOLERANCE = 0.05
LOW_BEFORE_RELEASE = 0.1
SETTLE_AFTER_RELEASE = 3e-9

FLOPS = ("sync", "en_i", "en_q", "en_ib", "en_qb", "refsync", "refen")


# Stimulus

def snap(time, fraction, period=PERIOD):
    """The first time after time where i is at fraction of its cycle."""
    return (np.floor(time / period) + 1 + fraction) * period


def control_edges(edges, period=PERIOD):
    return [(snap(time, fraction, period), level) for time, fraction, level in edges]


def pwl(edges, vdd, rise=30e-12):
    points = ["0 0"]
    level = 0
    for time, value in edges:
        points += [f"{time:.6e} {level * vdd:.4g}", f"{time + rise:.6e} {value * vdd:.4g}"]
        level = value
    return "pwl(" + " ".join(points) + ")"


def phase_source(phase, vdd, frequency=FREQUENCY, node=None, edge=EDGE):
    """A divider phase through the source impedance and the divider's wire load, its first rise
    one cycle in. i(vpin_NODE) is the current into the pins behind the wire."""
    period = 1 / frequency
    delay = PHASES.index(phase) * period / 4 + period
    node = node or phase
    return [f"vsrc_{node} src_{node} 0 pulse(0 {vdd:.4g} {delay:.6e} {edge:.3e} {edge:.3e} "
            f"{period / 2 - edge:.6e} {period:.6e})",
            f"rsrc_{node} src_{node} wire_{node} {SOURCE_OHMS}",
            f"cw_{node} wire_{node} 0 {{cwire_quad*cscale}}",
            f"vpin_{node} wire_{node} {node} 0"]


def corner(name, wire2x=False):
    """Header and supply of a corner, with every quadrature wire load doubled for wire2x."""
    table = spice.corners()
    if name not in table:
        raise spice.SpiceError(f"unknown corner '{name}' (known: {', '.join(table)})")
    overrides = {"cwire_quad": 2 * table[name]["params"]["cwire_quad"]} if wire2x else {}
    return spice.corner_header(name, **overrides), float(table[name]["vdd"])


def release_deck(corner_name, wire2x=False, power_up=False, stop=STOP):
    header, vdd = corner(corner_name, wire2x)
    rel = control_edges(REL_EDGES)
    byp = control_edges(BYP_EDGES)
    lines = [f"* release gate and phase buffers, {corner_name}", header, spice.OPTIONS, spice.netlist(),
             f"vsup sup 0 {vdd:.4g}"]

    # divider phases, ref and the two controls through the source impedance
    for phase in PHASES:
        lines += phase_source(phase, vdd)
    lines += [f"vsrc_ref src_ref 0 pulse(0 {vdd:.4g} 1.1n 20p 20p {REF_PERIOD / 2 - 20e-12:.6e} {REF_PERIOD})",
              f"rsrc_ref src_ref ref {SOURCE_OHMS}", "cw_ref ref 0 {cwire*cscale}",
              f"vsrc_rel src_rel 0 {pwl(rel, vdd)}", f"rsrc_rel src_rel rel {SOURCE_OHMS}",
              "cw_rel rel 0 {cwire*cscale}",
              f"vsrc_byp src_byp 0 {pwl(byp, vdd)}", f"rsrc_byp src_byp byp {SOURCE_OHMS}",
              "cw_byp byp 0 {cwire*cscale}"]

    # gate, output buffers, and the tap buffer and dummies on the divider outputs
    lines.append("xrelease sup 0 rel byp ref i ib q qb gi gib gq gqb release")
    for phase in PHASES:
        lines += [f"xbuf_{phase} sup 0 g{phase} y{phase} qbuf", f"cload_{phase} y{phase} 0 {{cload}}",
                  f"xtap_{phase} sup 0 {phase} t{phase} qbuf", f"ctap_{phase} t{phase} 0 {TAP_LOAD:.3e}"]

    # Both latches of every flop are cleared, because the open master overwrites a lone slave
    # at the first clock edge. power_up leaves them to the operating point.
    if not power_up:
        lines.append(".ic " + " ".join(f"v(xrelease.{flop})=0 v(xrelease.{flop}_m)=0" for flop in FLOPS))

    probes = ["v(ref)", "i(vsup)"] + [f"v({p}) v(y{p}) i(vpin_{p})" for p in PHASES]
    lines += [".control", spice.WRDATA_SETUP.strip(), f"tran 0.5p {stop:.6e} 0 {MAX_STEP:.3e}",
              "wrdata release.txt " + " ".join(probes), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def qbuf_deck(corner_name, wire2x=False):
    """qbuf behind a copy of the output NAND at 2.25 and 4.2 GHz, and its input charge on a clean edge."""
    header, vdd = corner(corner_name, wire2x)
    lines = [f"* phase buffer, {corner_name}", header, spice.OPTIONS, spice.netlist(),
             f"vsup sup 0 {vdd:.4g}", f"vdrv drv 0 {vdd:.4g}"]
    # "gt" is an operator to ngspice's vector parser, so the nodes carry whole words
    for name, frequency in (("nom", FREQUENCY), ("tap", TAP_GHZ * 1e9)):
        lines += phase_source("i", vdd, frequency, node=f"a{name}")
        lines += [f"Nn_in_{name} g{name} a{name} x{name} 0 nmos_lvt l=20n nfin=8",
                  f"Nn_ref_{name} x{name} drv 0 0 nmos_lvt l=20n nfin=8",
                  f"Np_in_{name} g{name} a{name} drv drv pmos_lvt l=20n nfin=6",
                  f"Np_ref_{name} g{name} drv drv drv pmos_lvt l=20n nfin=6",
                  f"cw_x{name} x{name} 0 {{cwire_quad*cscale}}", f"cw_g{name} g{name} 0 {{cwire_quad*cscale}}",
                  f"x{name} sup 0 g{name} y{name} qbuf", f"cl{name} y{name} 0 {{cload}}"]

    # input charge on a clean edge
    lines += phase_source("i", vdd, node="c")
    lines += ["xcap sup 0 c ycap qbuf", "ccap ycap 0 {cload}"]
    lines += [".control", spice.WRDATA_SETUP.strip(), f"tran 0.2p {6 * PERIOD:.6e} 0 1p",
              "wrdata qbuf.txt v(gnom) v(ynom) v(gtap) v(ytap) v(c) i(vpin_c)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Measurements

def _window(edges, start, stop):
    return edges[(edges > start) & (edges < stop)]


def rail_to_rail(t, v, vdd, start=None, stop=None):
    """True when every excursion above 10 % reaches 90 % and every one below 90 % reaches 10 %.

    Only excursions that begin and end between start and stop are judged, so a window edge
    in the middle of a clock edge reads no runt.
    """
    t, v = measure._check(t, v)
    inside = (t >= (t[0] if start is None else start)) & (t <= (t[-1] if stop is None else stop))
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two samples in the window")
    t, v = t[inside], v[inside]
    for low, high, leave, back in ((0.1, 0.9, "rise", "fall"), (0.9, 0.1, "fall", "rise")):
        leaving = measure.crossings(t, v, low * vdd, leave)
        returning = measure.crossings(t, v, low * vdd, back)
        reached = measure.crossings(t, v, high * vdd, leave)
        for begin in leaving:
            later = returning[returning > begin]
            if later.size and np.count_nonzero((reached > begin) & (reached < later[0])) != 1:
                return False
    return True


def shortest_pulse(rises, falls):
    """Shortest high or low time between neighbouring half-swing crossings; inf with fewer than two."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    edges = np.sort(np.concatenate((rises, falls)))
    if not np.all(np.isfinite(edges)):
        raise MeasureError("edges hold non-finite times")
    kinds = np.concatenate((np.ones(rises.size), -np.ones(falls.size)))[np.argsort(np.concatenate((rises, falls)))]
    if np.any(kinds[1:] == kinds[:-1]):
        raise MeasureError("rising and falling edges do not alternate")
    return float(np.min(np.diff(edges))) if edges.size > 1 else np.inf


def held_low(t, v, until, vdd):
    """True when v stays under 10 % of vdd before until."""
    t, v = measure._check(t, v)
    before = t < until
    if not np.any(before):
        raise MeasureError(f"no samples before {until:.6g} s")
    return bool(np.max(v[before]) < LOW_BEFORE_RELEASE * vdd)


def first_run_rise(rises, start, stop, period=PERIOD):
    """First rise between start and stop that has a next rise one period later (within 10 %)."""
    rises = np.asarray(rises, dtype=float)
    for rise in _window(rises, start, stop):
        if np.any(np.abs(rises - rise - period) < 0.1 * period):
            return float(rise)
    return np.nan


def last_pulse_fall(rises, falls, start, stop, period=PERIOD):
    """Last fall between start and stop that ends a pulse of half a period (within 10 %)."""
    rises = np.asarray(rises, dtype=float)
    picks = [fall for fall in _window(np.asarray(falls, dtype=float), start, stop)
             if np.any(np.abs(fall - rises - period / 2) < 0.1 * period)]
    return float(picks[-1]) if picks else np.nan


def in_order(edges, period=PERIOD, tolerance=ORDER_TOLERANCE):
    """True when the edges (i, q, ib, qb) follow each other a quarter period apart."""
    edges = np.asarray(edges, dtype=float)
    if edges.size != len(PHASES):
        raise MeasureError(f"{edges.size} edges, one for each of the {len(PHASES)} phases needed")
    steps = np.diff(edges) / period
    return bool(np.all(np.isfinite(edges)) and np.all(np.abs(steps - 0.25) < tolerance))


def mean_delay(inputs, outputs):
    """Mean time from each input edge to the next output edge."""
    inputs = measure._edges(inputs, "input edges", 1)
    outputs = measure._edges(outputs, "output edges", 1)
    later = np.searchsorted(outputs, inputs, side="right")
    if np.any(later >= outputs.size):
        raise MeasureError(f"the input edge at {inputs[later >= outputs.size][0]:.6g} s has no output edge after it")
    return float(np.mean(outputs[later] - inputs))


def duty_pct(t, v, vdd, start, stop):
    """Mean duty cycle in percent over the whole periods between start and stop."""
    rises = _window(measure.crossings(t, v, vdd / 2, "rise"), start, stop)
    falls = _window(measure.crossings(t, v, vdd / 2, "fall"), start, stop)
    return float(measure.duty_cycle(rises, falls))


def quarter_errors_deg(rise_delays, frequency=FREQUENCY):
    """Change of each quarter (i to q, q to ib, ib to qb, qb to i) from the path delays, in degrees."""
    missing = [phase for phase in PHASES if phase not in rise_delays]
    if missing:
        raise MeasureError(f"no delay for {', '.join(missing)}")
    delays = {phase: measure._number(rise_delays[phase], f"delay of {phase}") for phase in PHASES}
    return {f"{a}_{b}": (delays[b] - delays[a]) * frequency * 360
            for a, b in zip(PHASES, PHASES[1:] + PHASES[:1])}


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(list(values), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to pick the worst from")
    return float(values[np.argmax(np.abs(values))])


def edge_time(t, v, vdd, edge, start=None, stop=None):
    """Mean 20-80 % time of the rising or falling edges that begin between start and stop."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge '{edge}'")
    first, second = (0.2, 0.8) if edge == "rise" else (0.8, 0.2)
    starts = measure.crossings(t, v, first * vdd, edge)
    ends = measure.crossings(t, v, second * vdd, edge)
    t = np.asarray(t, dtype=float)
    starts = _window(starts, t[0] if start is None else start, t[-1] if stop is None else stop)
    times = []
    for begin in starts:
        after = ends[ends > begin]
        if after.size:
            times.append(after[0] - begin)
    if not times:
        raise MeasureError(f"no complete {edge} edge in the window")
    return float(np.mean(times))


def input_capacitance(t, current, vdd, start, stop):
    """Charge drawn from start to stop divided by vdd, in farads, whatever the current's sign."""
    vdd = measure._number(vdd, "vdd")
    if vdd <= 0:
        raise MeasureError("vdd must be positive")
    return abs(measure.charge(t, current, start, stop)) / vdd


# Release run

def release_check(data, vdd, stop=STOP):
    """Figures and failures of one release run's waveforms."""
    needed = ["time", "v(ref)", "i(vsup)"]
    for phase in PHASES:
        needed += [f"v({phase})", f"v(y{phase})", f"i(vpin_{phase})"]
    missing = [name for name in needed if name not in data]
    if missing:
        raise MeasureError(f"waveform has no {', '.join(missing)}")
    t = data["time"]
    rel = control_edges(REL_EDGES)
    byp = control_edges(BYP_EDGES)
    figures, failures = {}, []
    edges = {}
    for name in [f"y{p}" for p in PHASES] + list(PHASES) + ["ref"]:
        wave = data[f"v({name})"]
        edges[name] = {kind: measure.crossings(t, wave, vdd / 2, kind) for kind in ("rise", "fall")}

    # glitches, runts and the level before the first release
    shortest = {}
    for phase in PHASES:
        output = f"y{phase}"
        shortest[phase] = shortest_pulse(edges[output]["rise"], edges[output]["fall"])
        if shortest[phase] < SHORTEST_PULSE * PERIOD:
            failures.append(f"{output}: pulse of {shortest[phase] * 1e12:.1f} ps")
        if not rail_to_rail(t, data[f"v({output})"], vdd):
            failures.append(f"{output}: an edge does not swing from 10 to 90 %")
        if not held_low(t, data[f"v({output})"], rel[0][0], vdd):
            failures.append(f"{output}: not held low before the first release")
    figures["shortest_pulse_ps"] = min(shortest.values()) * 1e12

    # start and stop order after each control edge
    events = sorted([(time, "rel", level) for time, level in rel] + [(time, "byp", 1 - level) for time, level in byp])
    latency = {}
    for index, (time, name, running) in enumerate(events):
        limit = events[index + 1][0] if index + 1 < len(events) else stop
        found = [first_run_rise(edges[f"y{p}"]["rise"], time, limit) if running
                 else last_pulse_fall(edges[f"y{p}"]["rise"], edges[f"y{p}"]["fall"], time, limit)
                 for p in PHASES]
        if not in_order(found):
            failures.append(f"order after the {name} edge at {time * 1e9:.3f} ns: "
                            + " ".join(f"{x * 1e9:.3f}" for x in found) + " ns")
        else:
            latency.setdefault((name, running), []).append((found[0] - time) / PERIOD)
    figures["order_events"] = len(events)
    figures["order_failures"] = sum(f.startswith("order") for f in failures)
    for (name, running), values in sorted(latency.items()):
        label = f"{'start' if running else 'stop'}_after_{name}_cycles"
        figures[label + "_min"] = min(values)
        figures[label + "_max"] = max(values)

    # steady window: the last released stretch before byp, whole cycles of i
    start = rel[-1][0] + SETTLE_AFTER_RELEASE
    span = (start, start + (int((byp[0][0] - start) / PERIOD) - 1) * PERIOD)
    delays, added = {}, {}
    for phase in PHASES:
        for kind in ("rise", "fall"):
            delays[phase, kind] = mean_delay(_window(edges[phase][kind], *span), edges[f"y{phase}"][kind])
            figures[f"delay_{phase}_{kind}_ps"] = delays[phase, kind] * 1e12
        duty_out = duty_pct(t, data[f"v(y{phase})"], vdd, *span)
        added[phase] = duty_out - duty_pct(t, data[f"v({phase})"], vdd, *span)
        figures[f"duty_{phase}_pct"] = duty_out
        figures[f"load_{phase}_ff"] = divider_load(t, data[f"i(vpin_{phase})"], edges[phase]["rise"], vdd, span) * 1e15
    rises = [delays[p, "rise"] for p in PHASES]
    figures["delay_spread_ps"] = (max(rises) - min(rises)) * 1e12
    figures["duty_added_worst_pct"] = worst(added.values())
    figures["quarter_added_worst_deg"] = worst(quarter_errors_deg({p: delays[p, "rise"] for p in PHASES}).values())
    current = data["i(vsup)"]
    figures["power_uw"] = measure.power(t, np.full_like(current, vdd), current, *span) * 1e6

    # bypass: every output carries ref, from the handover on
    on, off = byp[0][0], byp[1][0]
    references = _window(edges["ref"]["rise"], on, off)
    lags, handover = [], []
    for phase in PHASES:
        passed = _window(edges[f"y{phase}"]["rise"], on + 2e-9, off)
        if passed.size < 2 or not np.allclose(np.diff(passed), REF_PERIOD, rtol=0.01):
            failures.append(f"y{phase}: does not carry ref under byp ({passed.size} edges)")
            continue
        lags.append(mean_delay(references[references < passed[-1]][-passed.size:], passed))
        handover.append(passed[0] - on)
    if lags:
        figures["bypass_delay_ps"] = max(lags) * 1e12
        figures["bypass_handover_ns"] = max(handover) * 1e9
    figures["failures"] = len(failures)
    return figures, failures


def divider_load(t, current, rises, vdd, span):
    """Charge that one divider output delivers on a rising edge, over half a cycle, as a capacitance."""
    rise = _window(np.asarray(rises, dtype=float), *span)
    if rise.size == 0:
        raise MeasureError("no divider edge in the steady window")
    return input_capacitance(t, current, vdd, rise[0] - PERIOD / 4, rise[0] + PERIOD / 4)


def qbuf_check(data, vdd):
    """Edges, delay and duty of qbuf at 2.25 and 4.2 GHz, and its input capacitance."""
    t = data["time"]
    figures = {}
    for name, label, frequency in (("nom", "qbuf", FREQUENCY), ("tap", "qbuf_tap", TAP_GHZ * 1e9)):
        period = 1 / frequency
        span = (2 * period, t[-1] - period)
        gate, output = data[f"v(g{name})"], data[f"v(y{name})"]
        for kind in ("rise", "fall"):
            inputs = _window(measure.crossings(t, gate, vdd / 2, kind), *span)
            figures[f"{label}_delay_{kind}_ps"] = mean_delay(inputs, measure.crossings(t, output, vdd / 2, kind)) * 1e12
        figures[f"{label}_full_swing"] = int(rail_to_rail(t, output, vdd, *span))
        if name == "nom":
            for kind in ("rise", "fall"):
                figures[f"qbuf_edge_{kind}_ps"] = edge_time(t, output, vdd, kind, *span) * 1e12
            figures["qbuf_duty_added_pct"] = duty_pct(t, output, vdd, *span) - duty_pct(t, gate, vdd, *span)

    # charge on the clean edge after the first full cycle
    rise = _window(measure.crossings(t, data["v(c)"], vdd / 2, "rise"), PERIOD, t[-1])
    fall = _window(measure.crossings(t, data["v(c)"], vdd / 2, "fall"), PERIOD, t[-1])
    if rise.size == 0 or fall.size == 0:
        raise MeasureError("no clean edge on the input probe after the first cycle")
    rise, fall = rise[0], fall[0]
    current = data["i(vpin_c)"]
    figures["qbuf_input_rise_ff"] = input_capacitance(t, current, vdd, rise - PERIOD / 4, rise + PERIOD / 4) * 1e15
    figures["qbuf_input_fall_ff"] = input_capacitance(t, current, vdd, fall - PERIOD / 4, fall + PERIOD / 4) * 1e15
    return figures


def cpu_since(started):
    return bands.spice_cpu(started)


def run_buffers(folder, corner_name, wire2x=False, power_up=False):
    """Release run and qbuf run at one corner; returns the figures and the failures."""
    folder = Path(folder)
    _, vdd = corner(corner_name, wire2x)
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(release_deck(corner_name, wire2x, power_up), folder, "release")
    figures, failures = release_check(spice.read_table(folder / "release.txt"), vdd)
    figures["release_cpu_s"] = cpu_since(started)
    if not power_up:
        started = resource.getrusage(resource.RUSAGE_CHILDREN)
        spice.run(qbuf_deck(corner_name, wire2x), folder, "qbuf")
        figures.update(qbuf_check(spice.read_table(folder / "qbuf.txt"), vdd))
        figures["qbuf_cpu_s"] = cpu_since(started)
        if not (figures["qbuf_full_swing"] and figures["qbuf_tap_full_swing"]):
            failures.append("qbuf: an edge does not swing from 10 to 90 %")
    return figures, failures
