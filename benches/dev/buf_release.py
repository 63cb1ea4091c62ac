#!/usr/bin/env python3
"""Release gate and buffers at 2.25 GHz: start and stop order, glitches, bypass, delay, duty, power."""

import argparse
import json
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from fabricpll import measure, spice  # noqa: E402

PHASES = ("i", "q", "ib", "qb")
QUARTER = {"i": 0, "q": 1, "ib": 2, "qb": 3}
FOLDER = spice.ROOT / "build" / "buf"

FREQUENCY = 2.25e9
REF_PERIOD = 4e-9
SOURCE_OHMS = 1000
EDGE = 25e-12          # 0..100 % edge of the divider outputs
TAP_LOAD = 2e-15       # stands in for the tspc clock input on the tap and dummy buffers

# rel edges as (time, level); the fraction is the phase of i at which the edge lands
REL_EDGES = [(2.0e-9, 0.10, 1), (6.0e-9, 0.37, 0), (9.0e-9, 0.50, 1), (13.0e-9, 0.46, 0),
             (16.0e-9, 0.80, 1)]
BYP_EDGES = [(24.0e-9, 0.25, 1), (38.0e-9, 0.60, 0)]
STOP = 49e-9

# crossings of the corner ranges: (corner, vdd, temperature)
CROSSINGS = {"slow_cold": ("slow", 0.665, -40), "fast_hot": ("fast", 0.665, 125)}


def snap(time, fraction, period):
    """The first time after `time` where i is at `fraction` of its cycle."""
    return (np.floor(time / period) + 1 + fraction) * period


def pwl(edges, vdd, rise=30e-12):
    points = ["0 0"]
    level = 0
    for time, value in edges:
        points.append(f"{time:.6e} {level * vdd}")
        points.append(f"{time + rise:.6e} {value * vdd}")
        level = value
    return "pwl(" + " ".join(points) + ")"


def header(corner, wire2x=False):
    """Corner header, or a crossing built from a corner with its supply and temperature replaced."""
    overrides = {"cwire_quad": 2 * spice.corners()[CROSSINGS.get(corner, (corner,))[0]]["params"]["cwire_quad"]} \
        if wire2x else {}
    if corner not in CROSSINGS:
        return spice.corner_header(corner, **overrides), spice.corners()[corner]["vdd"]
    base, vdd, temp = CROSSINGS[corner]
    text = spice.corner_header(base, **overrides)
    text = re.sub(r"^\.param vdd=.*$", f".param vdd={vdd}", text, flags=re.M)
    text = re.sub(r"^\.temp .*$", f".temp {temp}", text, flags=re.M)
    return text, vdd


def deck(corner, stop, rel_edges, byp_edges, initial=True, wire2x=False):
    text, vdd = header(corner, wire2x)
    period = 1 / FREQUENCY
    lines = [f"* release and qbuf bench {corner}", text, spice.OPTIONS,
             spice.netlist(), f"vdd vdd 0 {vdd}", f"vsup sup 0 {vdd}"]

    # divider phases through a real source impedance
    for phase in PHASES:
        delay = QUARTER[phase] * period / 4 + period
        lines += [f"vsrc_{phase} src_{phase} 0 pulse(0 {vdd} {delay:.6e} {EDGE} {EDGE} "
                  f"{period / 2 - EDGE:.6e} {period:.6e})",
                  f"rsrc_{phase} src_{phase} {phase} {SOURCE_OHMS}"]
    lines += [f"vsrc_ref src_ref 0 pulse(0 {vdd} 1.1n 20p 20p {REF_PERIOD / 2 - 20e-12:.6e} {REF_PERIOD})",
              f"rsrc_ref src_ref ref {SOURCE_OHMS}",
              f"vsrc_rel src_rel 0 {pwl(rel_edges, vdd)}", f"rsrc_rel src_rel rel {SOURCE_OHMS}",
              f"vsrc_byp src_byp 0 {pwl(byp_edges, vdd)}", f"rsrc_byp src_byp byp {SOURCE_OHMS}"]

    # gate, output buffers, tap and dummies
    lines.append("xrelease sup 0 rel byp ref i ib q qb gi gib gq gqb release")
    for phase in PHASES:
        lines += [f"xbuf_{phase} sup 0 g{phase} y{phase} qbuf",
                  f"cload_{phase} y{phase} 0 {{cload}}",
                  f"xtap_{phase} sup 0 {phase} t{phase} qbuf",
                  f"ctap_{phase} t{phase} 0 {TAP_LOAD}"]

    # flops start cleared, as they are after two cycles with rel and byp low
    flops = ("sync", "en_i", "en_q", "en_ib", "en_qb", "refsync", "refen")
    if initial:
        lines.append(".ic " + " ".join(f"v(xrelease.{name})=0 v(xrelease.{name}_m)=0" for name in flops))

    probes = ["v(i)", "v(q)", "v(ib)", "v(qb)", "v(ref)", "v(rel)", "v(byp)", "i(vsup)"]
    probes += [f"v(g{p})" for p in PHASES] + [f"v(y{p})" for p in PHASES]
    lines += [".control", spice.WRDATA_SETUP.strip(), f"tran 0.5p {stop:.6e} 0 2p",
              "wrdata wave.txt " + " ".join(probes), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pulses(t, v, vdd):
    """High and low widths at half swing, and whether every edge swings rail to rail."""
    rises = measure.crossings(t, v, vdd / 2, "rise")
    falls = measure.crossings(t, v, vdd / 2, "fall")
    full = all(measure.crossings(t, v, vdd * level, edge).size == count
               for level in (0.1, 0.9) for edge, count in (("rise", rises.size), ("fall", falls.size)))
    return rises, falls, full


def check(data, vdd, rel_edges, byp_edges, stop):
    period = 1 / FREQUENCY
    t = data["time"]
    report = {"failures": []}
    fail = report["failures"].append

    # glitch and runt check on every output
    widths = {}
    for phase in PHASES:
        rises, falls, full = pulses(t, data[f"v(y{phase})"], vdd)
        if not full:
            fail(f"y{phase}: an edge does not swing 10..90 %")
        highs = [f - r for r in rises for f in falls[falls > r][:1]]
        lows = [r - f for f in falls for r in rises[rises > f][:1]]
        short = min(highs + lows) if highs + lows else 0.0
        widths[phase] = short
        if short < 0.45 * period:
            fail(f"y{phase}: pulse of {short * 1e12:.1f} ps")
    report["shortest_pulse_ps"] = {p: widths[p] * 1e12 for p in PHASES}

    # held low before the first release
    before = t < rel_edges[0][0]
    for phase in PHASES:
        if np.max(data[f"v(y{phase})"][before]) > 0.1 * vdd:
            fail(f"y{phase}: not held low before rel")

    # start and stop order after each rel and byp edge
    events = sorted([(time, "rel", level) for time, _, level in rel_edges]
                    + [(time, "byp", 1 - level) for time, _, level in byp_edges])
    order = []
    for index, (time, name, running) in enumerate(events):
        limit = events[index + 1][0] if index + 1 < len(events) else stop
        found = []
        for phase in PHASES:
            v = data[f"v(y{phase})"]
            rises = measure.crossings(t, v, vdd / 2, "rise")
            falls = measure.crossings(t, v, vdd / 2, "fall")
            if running:
                # first rise that opens a run of phase cycles
                picks = [r for r in rises if time < r < limit and np.any(np.abs(rises - r - period) < 0.1 * period)]
            else:
                # last fall that closes a phase pulse
                picks = [f for f in falls if time < f < limit and np.any(np.abs(f - rises - period / 2) < 0.1 * period)]
                picks = picks[-1:]
            found.append(picks[0] if picks else np.nan)
        steps = np.diff(found) / period
        ok = bool(np.all(np.isfinite(found)) and np.all(np.abs(steps - 0.25) < 0.05))
        order.append({"event": f"{name} {'rise' if (running if name == 'rel' else not running) else 'fall'}",
                      "at_ns": time * 1e9, "result": "start" if running else "stop",
                      "edges_ns": [f * 1e9 for f in found], "latency_cycles": (found[0] - time) * FREQUENCY,
                      "ok": ok})
        if not ok:
            fail(f"order after {name} edge at {time * 1e9:.2f} ns: {np.round(np.array(found) * 1e9, 3)}")
    report["order"] = order

    # steady window: last rel high span before byp
    start = rel_edges[-1][0] + 3e-9
    end = byp_edges[0][0] if byp_edges else stop
    cycles = int((end - start) / period) - 1
    span = (start, start + cycles * period)
    delay, duty, duty_in = {}, {}, {}
    for phase in PHASES:
        for edge in ("rise", "fall"):
            tin = measure.crossings(t, data[f"v({phase})"], vdd / 2, edge)
            tout = measure.crossings(t, data[f"v(y{phase})"], vdd / 2, edge)
            tin = tin[(tin > span[0]) & (tin < span[1])]
            lag = np.array([tout[tout > x][0] - x for x in tin])
            delay[f"{phase}_{edge}"] = float(np.mean(lag))
        for name, store in ((f"v(y{phase})", duty), (f"v({phase})", duty_in)):
            rises = measure.crossings(t, data[name], vdd / 2, "rise")
            falls = measure.crossings(t, data[name], vdd / 2, "fall")
            rises = rises[(rises > span[0]) & (rises < span[1])]
            high = np.array([falls[falls > r][0] - r for r in rises[:-1]])
            store[phase] = float(np.mean(high) / np.mean(measure.periods(rises)))
    report["delay_ps"] = {k: v * 1e12 for k, v in delay.items()}
    rise_delays = [delay[f"{p}_rise"] for p in PHASES]
    report["delay_spread_ps"] = (max(rise_delays) - min(rise_delays)) * 1e12
    report["duty_pct"] = {p: duty[p] * 100 for p in PHASES}
    report["duty_added_pct"] = {p: (duty[p] - duty_in[p]) * 100 for p in PHASES}
    iq = {}
    for k, phase in enumerate(PHASES):
        nxt = PHASES[(k + 1) % 4]
        iq[f"{phase}->{nxt}"] = (delay[f"{nxt}_rise"] - delay[f"{phase}_rise"]) * FREQUENCY * 360
    report["quarter_added_deg"] = iq
    if not all(np.isfinite(list(delay.values()) + list(duty.values()) + list(duty_in.values()))):
        fail("delay or duty could not be measured")
    mask = (t > span[0]) & (t < span[1])
    report["power_uw"] = float(-np.trapezoid(data["i(vsup)"][mask], t[mask]) / (span[1] - span[0]) * vdd * 1e6)

    # bypass: every output follows ref
    if byp_edges:
        on, off = byp_edges[0][0], byp_edges[1][0]
        tref = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")
        tref = tref[(tref > on) & (tref < off)]
        passed = {}
        for phase in PHASES:
            edges = measure.crossings(t, data[f"v(y{phase})"], vdd / 2, "rise")
            edges = edges[(edges > on + 2e-9) & (edges < off)]
            lag = [e - tref[tref < e][-1] for e in edges if np.any(tref < e)]
            passed[phase] = {"edges": int(edges.size), "delay_ps": float(np.mean(lag) * 1e12) if lag else None}
            if edges.size < 2 or not np.allclose(np.diff(edges), REF_PERIOD, rtol=0.01):
                fail(f"y{phase}: does not carry ref under byp ({edges.size} edges)")
        report["bypass"] = passed
    return report


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typical", help="a corner or a crossing")
    parser.add_argument("--short", action="store_true", help="rel edges only, no bypass")
    parser.add_argument("--power-up", action="store_true", help="flops left to the operating point")
    parser.add_argument("--wire2x", action="store_true", help="cwire_quad doubled")
    args = parser.parse_args()
    vdd = header(args.corner)[1]
    period = 1 / FREQUENCY
    rel_edges = [(snap(time, fraction, period), fraction, level) for time, fraction, level in REL_EDGES]
    byp_edges = [] if args.short else [(snap(time, fraction, period), fraction, level)
                                       for time, fraction, level in BYP_EDGES]
    stop = 22e-9 if args.short else STOP
    folder = FOLDER / (args.corner + ("_power_up" if args.power_up else "") + ("_wire2x" if args.wire2x else ""))
    text = deck(args.corner, stop, [(time, level) for time, _, level in rel_edges],
                [(time, level) for time, _, level in byp_edges], initial=not args.power_up,
                wire2x=args.wire2x)
    used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.run(text, folder, "release")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - used
    data = spice.read_table(folder / "wave.txt")
    report = check(data, vdd, rel_edges, byp_edges, stop)
    report["cpu_s"] = cpu
    report["corner"] = args.corner
    (folder / "report.json").write_text(json.dumps(report, indent=1))
    print(json.dumps(report, indent=1))
    return 1 if report["failures"] else 0


if __name__ == "__main__":
    sys.exit(main())
