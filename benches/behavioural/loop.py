#!/usr/bin/env python3
"""Closed loop at ratio 16 on behavioural blocks, with chosen blocks swapped for their cells."""

import argparse
import hashlib
import json
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))
from fabricpll import measure, spice  # noqa: E402

HERE = Path(__file__).resolve().parent
BLOCKS = ("bias", "vtoi", "vco", "qdiv", "release", "qbuf", "tspc", "pfd", "cp", "lpf", "wincmp")

REF_PERIOD = 4e-9
REF_EDGE = 20e-12
REF_IMPEDANCE = 200
OUTPUT_HZ = 2.0e9
VCO_HZ = 4.0e9
BAND = 5
START_ERROR = 100e-12
WINDOW_CYCLES = 16
SETTLE_PS = 20
TSPC_RESET = 2e-9

# Lock value of vctl on the behavioural oscillator (band 5 centre 3.96 GHz, 1.6 GHz/V)
VCTL_LOCK_BEH = 0.35 + (VCO_HZ - (2.71e9 + 0.25e9 * BAND)) / 1.6e9


def subckt(block, cells):
    return block if block in cells else f"{block}_beh"


def library(cells):
    text = (HERE / "common_beh.sp").read_text()
    hashes = {}
    for block in BLOCKS:
        if block in cells:
            path = spice.CELLS / f"{block}.sp"
            if not path.is_file():
                raise spice.SpiceError(f"missing cell {path}")
            body = path.read_text()
            hashes[block] = hashlib.sha1(body.encode()).hexdigest()[:10]
        else:
            body = (HERE / f"{block}_beh.sp").read_text()
        text += "\n" + body + "\n"
    return text, hashes


def deck(cells, stop, tmax, ref_delay, release, vctl, initial=(), band=BAND, klu=False):
    vdd = spice.corner_value("vdd")
    name = {block: subckt(block, cells) for block in BLOCKS}
    text, _ = library(cells)
    band = [(band >> bit) & 1 for bit in range(4)]
    lines = [f"* PLL loop at ratio 16, cells: {' '.join(sorted(cells)) or 'none'}",
             spice.header(), spice.OPTIONS, ".option klu\n" if klu else "", text,
             "Vdd vdd 0 {vdd}", "Vss vss 0 0"]

    # static controls through a source resistance
    levels = {"b0": band[0], "b1": band[1], "b2": band[2], "b3": band[3], "s0": 1, "s1": 0,
              "slow": 0, "rel": 1, "byp": 0, "pd": 0, "fast": 0, "preset": 0}
    for net, level in levels.items():
        lines.append(f"V{net} {net}_src 0 {vdd * level}")
        lines.append(f"R{net} {net}_src {net} 1k")

    # reference and PFD hold, both with real edges and source impedance
    lines.append(f"Vref ref_src 0 pulse(0 {vdd} {ref_delay:.6e} {REF_EDGE} {REF_EDGE} "
                 f"{REF_PERIOD / 2 - REF_EDGE:.6e} {REF_PERIOD})")
    lines.append(f"Rref ref_src ref {REF_IMPEDANCE}")
    lines.append(f"Vhold hold_src 0 pwl(0 {vdd} {release:.6e} {vdd} {release + REF_EDGE:.6e} 0)")
    lines.append("Rhold hold_src hold 1k")

    # fbsync holds the TSPC while the oscillator and divider start
    lines.append(f"Vfbsync fbsync_src 0 pwl(0 {vdd} {TSPC_RESET:.6e} {vdd} {TSPC_RESET + REF_EDGE:.6e} 0)")
    lines.append("Rfbsync fbsync_src fbsync 1k")

    # blocks, wired as the top level does
    lines += [
        f"Xbias vdd vss pd fast nb pb nbf {name['bias']}",
        f"Xvtoi vdd vss nbf vctl itune {name['vtoi']}",
        f"Xvco vdd vss nbf itune b0 b1 b2 b3 slow op on {name['vco']}",
        f"Xqdiv vdd vss nb b0 b1 b2 b3 slow op on i ib q qb {name['qdiv']}",
        f"Xrelease vdd vss rel byp ref i ib q qb gi gib gq gqb {name['release']}",
        f"Xbufi vdd vss gi pi {name['qbuf']}",
        f"Xbufib vdd vss gib pib {name['qbuf']}",
        f"Xbufq vdd vss gq pq {name['qbuf']}",
        f"Xbufqb vdd vss gqb pqb {name['qbuf']}",
        "Cpi pi vss {cload}", "Cpib pib vss {cload}", "Cpq pq vss {cload}", "Cpqb pqb vss {cload}",
        f"Xtap vdd vss i tap {name['qbuf']}",
        f"Xdummyq vdd vss q dummyq {name['qbuf']}",
        f"Xdummyib vdd vss ib dummyib {name['qbuf']}",
        f"Xdummyqb vdd vss qb dummyqb {name['qbuf']}",
        f"Xtspc vdd vss fbsync tap s0 s1 fb {name['tspc']}",
        f"Xpfd vdd vss hold ref fb up upb dn dnb {name['pfd']}",
        f"Xcp vdd vss nb up upb dn dnb s0 s1 vctl {name['cp']}",
        f"Xlpf vdd vss nb vctl preset {name['lpf']}",
        f"Xwincmp vdd vss nb vctl hi lo {name['wincmp']}",
    ]

    ic = [f"v(vctl)={vctl}"]
    if "lpf" not in cells:
        ic.append(f"v(xlpf.zero)={vctl}")
    if "vco" not in cells:
        ic.append("v(xvco.phase)=0")
    # The latch states are pinned because the operating point otherwise fails with the
    # transistor TSPC on the tap. On is high at the start, so b follows a.
    if "qdiv" not in cells:
        ic += [f"v(xqdiv.a)={vdd}", f"v(xqdiv.b)={vdd}"]
    # The release flip-flops start released, since their static latches have no clean
    # operating point otherwise.
    if "release" in cells:
        flops = {flop: vdd for flop in ("sync", "en_i", "en_q", "en_ib", "en_qb")}
        flops.update({flop: 0.0 for flop in ("refsync", "refen")})
        ic += [f"v(xrelease.{flop})={level} v(xrelease.{flop}_m)={level}" for flop, level in flops.items()]
    ic += list(initial)
    lines.append(".ic " + " ".join(ic))

    lines += [".control", spice.WRDATA_SETUP.strip(),
              "save v(ref) v(fb) v(pi) v(op) v(vctl) v(up) v(dn)",
              f"tran 0.5p {stop:.6e} 0 {tmax:.6e}",
              "rusage all",
              "wrdata wave.txt v(ref) v(fb) v(pi) v(op) v(vctl) v(up) v(dn)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def rusage_figures(log):
    figures = {}
    for line in log.splitlines():
        for key, label in (("accepted", "Accepted timepoints"), ("rejected", "Rejected timepoints"),
                           ("iterations", "Transient iterations"),
                           ("analysis_s", "Total analysis time (seconds)")):
            if line.strip().startswith(label + " ="):
                figures[key] = float(line.split("=")[1])
    for key in ("accepted", "analysis_s"):
        if key not in figures:
            raise spice.SpiceError(f"rusage figure '{key}' missing from the log")
    return figures


def simulate(text, folder, name):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic()
    log = spice.run(text, folder, name)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = rusage_figures(log)
    figures["cpu_s"] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    figures["wall_s"] = time.monotonic() - wall
    wave = spice.read_table(Path(folder) / "wave.txt")
    return wave, figures


def figures_from(wave, vdd, release):
    t = wave["time"]
    half = vdd / 2
    ref = measure.crossings(t, wave["v(ref)"], half, "rise")
    fb = measure.crossings(t, wave["v(fb)"], half, "rise")
    out = measure.crossings(t, wave["v(pi)"], half, "rise")
    osc = measure.crossings(t, wave["v(op)"], half, "rise")
    ref = ref[ref >= release]
    fb = fb[fb >= release - REF_PERIOD / 2]
    ref_t, error = measure.edge_errors(ref, fb)

    outside = np.nonzero(np.abs(error) >= SETTLE_PS * 1e-12)[0]
    if outside.size == 0:
        settle = 0.0
    elif outside[-1] == error.size - 1:
        settle = float("nan")
    else:
        settle = ref_t[outside[-1] + 1] - ref_t[0]

    window = ref[-WINDOW_CYCLES - 1:]
    return {
        "first_error_ps": error[0] * 1e12,
        "max_error_last16_ps": measure.lock_error(ref, fb, WINDOW_CYCLES) * 1e12,
        "mean_error_last16_ps": measure.static_phase(ref, fb, WINDOW_CYCLES) * 1e12,
        "output_ppm_last16": measure.freq_error_ppm(out, ref, OUTPUT_HZ, WINDOW_CYCLES),
        "fb_count_error_last16": measure.count_error(fb, window, 1, REF_PERIOD / 2),
        "settle_20ps_ns": settle * 1e9,
        "vco_ghz_mean": measure.frequency(osc) / 1e9,
        "vctl_end": float(wave["v(vctl)"][-1]),
        "vctl_min": float(wave["v(vctl)"].min()),
        "vctl_max": float(wave["v(vctl)"].max()),
        "trace": [(float(a) * 1e9, float(b) * 1e12) for a, b in zip(ref_t, error)],
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--name", required=True)
    parser.add_argument("--cells", default="", help="blocks taken from cells/, comma separated")
    parser.add_argument("--stop", type=float, default=360e-9)
    parser.add_argument("--tmax", type=float, default=1e-12)
    parser.add_argument("--probe", type=float, default=14e-9, help="length of the alignment run")
    parser.add_argument("--vctl", type=float, default=VCTL_LOCK_BEH)
    parser.add_argument("--ic", action="append", default=[], help="extra .ic terms")
    parser.add_argument("--band", type=int, default=BAND)
    parser.add_argument("--klu", action="store_true",
                        help="KLU solver; the operating point of the larger decks converges only with it")
    parser.add_argument("--probe-only", action="store_true",
                        help="stop after the alignment run and report the oscillator frequency")
    parser.add_argument("--work", default=str(spice.ROOT / "build" / "loop"))
    args = parser.parse_args()
    cells = {c for c in args.cells.split(",") if c}
    unknown = cells - set(BLOCKS)
    if unknown:
        parser.error(f"unknown blocks {sorted(unknown)}")
    folder = Path(args.work) / args.name
    vdd = spice.corner_value("vdd")
    _, hashes = library(cells)

    # Alignment: hold the PFD, find a feedback edge, then place the reference ahead of it.
    probe_deck = deck(cells, args.probe, args.tmax, 0.0, args.probe, args.vctl, args.ic, args.band, args.klu)
    wave, probe_figures = simulate(probe_deck, folder, "probe")
    if args.probe_only:
        osc = measure.crossings(wave["time"], wave["v(op)"], vdd / 2, "rise")
        osc = osc[osc > args.probe / 2]
        report = {"name": args.name, "cells": sorted(cells), "cell_sha1": hashes,
                  "band": args.band, "vctl": args.vctl,
                  "vco_ghz": measure.frequency(osc) / 1e9, "probe": probe_figures,
                  "points_per_vco_period": probe_figures["accepted"] / (args.probe * VCO_HZ)}
        (folder / "probe.json").write_text(json.dumps(report, indent=1))
        print(json.dumps(report, indent=1))
        return
    fb = measure.crossings(wave["time"], wave["v(fb)"], vdd / 2, "rise")
    fb = fb[fb > 6e-9]
    if fb.size == 0:
        raise measure.MeasureError("no feedback edge in the alignment run")
    target = fb[0] - START_ERROR
    ref_delay = target - REF_EDGE / 2 - np.floor((target - REF_EDGE / 2) / REF_PERIOD) * REF_PERIOD
    release = target - REF_PERIOD / 4

    loop_deck = deck(cells, args.stop, args.tmax, ref_delay, release, args.vctl, args.ic, args.band, args.klu)
    wave, run_figures = simulate(loop_deck, folder, "loop")
    result = figures_from(wave, vdd, release)
    result.update({
        "name": args.name, "corner": spice.corner_name(), "cells": sorted(cells), "cell_sha1": hashes,
        "stop_ns": args.stop * 1e9, "tmax_ps": args.tmax * 1e12, "release_ns": release * 1e9,
        "probe_fb_ns": float(fb[0]) * 1e9,
        "probe": probe_figures, "loop": run_figures,
        "points_per_vco_period": run_figures["accepted"] / (args.stop * VCO_HZ),
    })
    (folder / "result.json").write_text(json.dumps(result, indent=1))
    summary = {k: v for k, v in result.items() if k != "trace"}
    print(json.dumps(summary, indent=1))


if __name__ == "__main__":
    main()
