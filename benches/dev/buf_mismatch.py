#!/usr/bin/env python3
"""Threshold mismatch on the release gate and buffers: duty and quarter-period error they add."""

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
FOLDER = spice.ROOT / "build" / "buf"
FREQUENCY = 2.25e9
SOURCE_OHMS = 1000
EDGE = 25e-12
TAP_LOAD = 2e-15
CYCLES = 10
DEVICE = re.compile(r"^(N\S+ .*?nfin=(\d+))", re.M)


def copy(cell, name, rng, sigma):
    """A renamed copy of a cell with its own threshold offset on every device."""
    text = (spice.CELLS / f"{cell}.sp").read_text()
    text = text.replace(f".subckt {cell} ", f".subckt {name} ").replace(f".ends {cell}", f".ends {name}")
    return DEVICE.sub(lambda m: f"{m.group(1)} delvtrand={rng.normal(0, sigma / np.sqrt(int(m.group(2)))):.6e}",
                      text)


ROLES = ["n_gate_{p}_in", "n_gate_{p}_en", "p_gate_{p}_in", "p_gate_{p}_en",
         "n_out_{p}_in", "n_out_{p}_ref", "p_out_{p}_in", "p_out_{p}_ref", "n_pre", "p_pre", "n_out", "p_out"]
STEP = 0.01


def shifted(cell, name, devices):
    """A renamed copy of a cell with a threshold step on the named devices only."""
    text = (spice.CELLS / f"{cell}.sp").read_text()
    text = text.replace(f".subckt {cell} ", f".subckt {name} ").replace(f".ends {cell}", f".ends {name}")
    return DEVICE.sub(lambda m: m.group(1) + (f" delvtrand={STEP}" if m.group(1).split()[0][1:] in devices else ""),
                      text)


def deck(corner, seed, probe=None, step=2e-12, wire2x=False):
    vdd = spice.corners()[corner]["vdd"]
    sigma = spice.corners()[corner]["params"]["vt_sigma_1fin"]
    rng = np.random.default_rng(seed)
    period = 1 / FREQUENCY
    overrides = {"cwire_quad": 2 * spice.corners()[corner]["params"]["cwire_quad"]} if wire2x else {}
    lines = [f"* release and qbuf mismatch seed {seed} {corner}", spice.corner_header(corner, **overrides),
             spice.OPTIONS]
    if probe is not None:
        # one role stepped in each path: role 4*probe+k on path k
        roles = {phase: ROLES[4 * probe + k] for k, phase in enumerate(PHASES)}
        lines.append(shifted("release", "release_mc", {r.format(p=ph) for ph, r in roles.items()}))
        for phase in PHASES:
            lines.append(shifted("qbuf", f"qbuf_{phase}", {roles[phase]}))
            lines.append(shifted("qbuf", f"qtap_{phase}", set()))
        seed = 1
    elif seed:
        lines.append(copy("release", "release_mc", rng, sigma))
        for phase in PHASES:
            lines.append(copy("qbuf", f"qbuf_{phase}", rng, sigma))
            lines.append(copy("qbuf", f"qtap_{phase}", rng, sigma))
    else:
        lines.append(spice.netlist())
    lines += [f"vsup sup 0 {vdd}", f"vrel rel 0 {vdd}", "vbyp byp 0 0", "vref ref 0 0"]
    for k, phase in enumerate(PHASES):
        delay = k * period / 4 + period
        lines += [f"vsrc_{phase} src_{phase} 0 pulse(0 {vdd} {delay:.6e} {EDGE} {EDGE} "
                  f"{period / 2 - EDGE:.6e} {period:.6e})",
                  f"rsrc_{phase} src_{phase} {phase} {SOURCE_OHMS}"]
    gate = "release_mc" if seed else "release"
    lines.append(f"xrelease sup 0 rel byp ref i ib q qb gi gib gq gqb {gate}")
    for phase in PHASES:
        lines += [f"xbuf_{phase} sup 0 g{phase} y{phase} {f'qbuf_{phase}' if seed else 'qbuf'}",
                  f"cload_{phase} y{phase} 0 {{cload}}",
                  f"xtap_{phase} sup 0 {phase} t{phase} {f'qtap_{phase}' if seed else 'qbuf'}",
                  f"ctap_{phase} t{phase} 0 {TAP_LOAD}"]

    # released from the start
    # both latches of every flop set, or the open one overwrites the other
    states = {n: vdd for n in ("sync", "en_i", "en_q", "en_ib", "en_qb")} | {"refsync": 0, "refen": 0}
    lines.append(".ic " + " ".join(f"v(xrelease.{n})={v} v(xrelease.{n}_m)={v}" for n, v in states.items()))
    probes = [f"v({p})" for p in PHASES] + [f"v(y{p})" for p in PHASES] + [f"i(vsrc_{p})" for p in PHASES]
    lines += [".control", spice.WRDATA_SETUP.strip(), f"tran 0.5p {(CYCLES + 2) * period:.6e} 0 {step:.3e}",
              "wrdata wave.txt " + " ".join(probes + ["i(vsup)"]), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def figures(data, vdd):
    period = 1 / FREQUENCY
    t = data["time"]
    span = (2 * period, (CYCLES + 1.9) * period)
    result = {"delay_ps": {}, "duty_added_pct": {}, "input_ff": {}}
    for phase in PHASES:
        edges = {}
        for name in (phase, f"y{phase}"):
            for edge in ("rise", "fall"):
                x = measure.crossings(t, data[f"v({name})"], vdd / 2, edge)
                edges[name, edge] = x[(x > span[0]) & (x < span[1])]
        lag = [edges[f"y{phase}", "rise"][edges[f"y{phase}", "rise"] > x][0] - x
               for x in edges[phase, "rise"][:-1]]
        result["delay_ps"][phase] = float(np.mean(lag) * 1e12)

        def duty(name):
            rises, falls = edges[name, "rise"], edges[name, "fall"]
            high = [falls[falls > r][0] - r for r in rises[:-1]]
            return np.mean(high) / np.mean(measure.periods(rises))
        result["duty_added_pct"][phase] = float((duty(f"y{phase}") - duty(phase)) * 100)

        # charge into the gate and tap buffer over one rising half-cycle
        rise = edges[phase, "rise"][1]
        window = (t > rise - period / 4) & (t < rise + period / 4)
        charge = -np.trapezoid(data[f"i(vsrc_{phase})"][window], t[window])
        result["input_ff"][phase] = float(charge / vdd * 1e15)
    result["quarter_added_deg"] = {
        f"{a}->{b}": (result["delay_ps"][b] - result["delay_ps"][a]) * 1e-12 * FREQUENCY * 360
        for a, b in zip(PHASES, PHASES[1:] + PHASES[:1])}
    return result


def sensitivity(corner, vdd, folder):
    spice.run(deck(corner, 0), folder, "sensitivity")
    nominal = figures(spice.read_table(folder / "wave.txt"), vdd)
    sigma = spice.corners()[corner]["params"]["vt_sigma_1fin"]
    cells = {"release": (spice.CELLS / "release.sp").read_text(), "qbuf": (spice.CELLS / "qbuf.sp").read_text()}
    total_delay, total_duty = 0.0, 0.0
    for probe in range(len(ROLES) // 4):
        spice.run(deck(corner, 0, probe), folder, "sensitivity")
        result = figures(spice.read_table(folder / "wave.txt"), vdd)
        for k, phase in enumerate(PHASES):
            role = ROLES[4 * probe + k].format(p=phase)
            text = cells["qbuf" if "{p}" not in ROLES[4 * probe + k] else "release"]
            nfin = int(re.search(rf"^N{role} .*?nfin=(\d+)", text, re.M).group(1))
            delay = (result["delay_ps"][phase] - nominal["delay_ps"][phase]) / STEP * sigma / np.sqrt(nfin)
            duty = (result["duty_added_pct"][phase] - nominal["duty_added_pct"][phase]) / STEP * sigma / np.sqrt(nfin)
            total_delay += delay ** 2
            total_duty += duty ** 2
            print(f"{ROLES[4 * probe + k]:12s} {nfin:2d} fins: delay {delay:+.3f} ps, duty {duty:+.3f} % per sigma")
    print(f"path delay sigma {np.sqrt(total_delay):.3f} ps ({np.sqrt(2 * total_delay) * 1e-12 * FREQUENCY * 360:.3f} deg "
          f"between two paths), duty sigma {np.sqrt(total_duty):.3f} %")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--seeds", type=int, default=20)
    parser.add_argument("--sensitivity", action="store_true", help="delay and duty per 10 mV on each role")
    parser.add_argument("--max-step", type=float, default=2e-12)
    parser.add_argument("--wire2x", action="store_true", help="cwire_quad doubled")
    args = parser.parse_args()
    vdd = spice.corners()[args.corner]["vdd"]
    folder = FOLDER / args.corner / ("mismatch_wire2x" if args.wire2x else "mismatch")
    if args.sensitivity:
        return sensitivity(args.corner, vdd, folder)
    runs = []
    used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    for seed in range(args.seeds + 1):
        spice.run(deck(args.corner, seed, step=args.max_step, wire2x=args.wire2x), folder, "mismatch")
        result = figures(spice.read_table(folder / "wave.txt"), vdd)
        result["seed"] = seed
        runs.append(result)
        print(seed, json.dumps(result), flush=True)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - used
    samples = runs[1:]
    if not samples:
        return 0
    quarter = [abs(v) for r in samples for v in r["quarter_added_deg"].values()]
    duty = [v for r in samples for v in r["duty_added_pct"].values()]
    summary = {"corner": args.corner, "wire2x": args.wire2x, "seeds": len(samples),
               "nominal": runs[0],
               "quarter_added_worst_deg": max(quarter),
               "quarter_added_sigma_deg": float(np.std([v for r in samples for v in r["quarter_added_deg"].values()])),
               "duty_added_min_pct": min(duty), "duty_added_max_pct": max(duty),
               "duty_added_sigma_pct": float(np.std(duty)), "cpu_s": cpu}
    (folder / "summary.json").write_text(json.dumps({"summary": summary, "runs": runs}, indent=1))
    print(json.dumps(summary, indent=1))


if __name__ == "__main__":
    main()
