"""Division check of the TSPC divider on transistors."""

import argparse
import json
import os
import time
from pathlib import Path

import numpy as np

from fabricpll import spice
from fabricpll.measure import crossings

# ratio: (s1, s0)
RATIOS = {7: (0, 0), 8: (0, 1), 9: (1, 0)}
SKIPPED = 2
COUNTED = 8

# rst reaches fb through two synchronizer stages, the first counter stage and
# the output flip-flop, so fb is only judged from this clock edge on
HOLD_EDGES = 6

# Release rst this many clock periods in, off the clock grid, after the
# synchronizer and the five-stage flush have settled.
RELEASE_PERIODS = 12.37
EDGE_PS = 20.0

# The operating point of the dynamic nodes is ill-posed and fails at the fast
# corner, so every run powers up from zero (uic) under a supply ramp instead.
RAMP_PS = 100.0

# a 4.8 ps step (50 a cycle) stalls on the clock input at the fast corner
MAX_STEP_PS = 2.0
SOURCE_OHMS = 1000.0


class TspcError(RuntimeError):
    pass


def _driver(netlist):
    """The tap buffer when the netlist has one, else a bench chain of the same sizes."""
    if ".subckt qbuf " in netlist.lower():
        return "qbuf", ""
    chain = """.subckt clkchain vdd vss a y
Nn1 mid a vss vss nmos_lvt l=20n nfin=3
Np1 mid a vdd vdd pmos_lvt l=20n nfin=4
Nn2 y mid vss vss nmos_lvt l=20n nfin=14
Np2 y mid vdd vdd pmos_lvt l=20n nfin=17
Cmid mid vss {cwire*cscale}
.ends clkchain
"""
    return "clkchain", chain


def deck(ratio, clk_ghz, header=None, netlist=None, counted=COUNTED, release_periods=RELEASE_PERIODS):
    """Bench deck for one ratio: clock through the tap buffer, fb into two pfd-sized inverters."""
    if ratio not in RATIOS:
        raise TspcError(f"unknown ratio {ratio}")
    header = spice.header() if header is None else header
    netlist = spice.netlist() if netlist is None else netlist
    if ".subckt tspc " not in netlist.lower():
        raise TspcError("netlist has no tspc subcircuit")
    driver, chain = _driver(netlist)
    s1, s0 = RATIOS[ratio]
    period = 1e3 / clk_ghz  # ps
    release = release_periods * period
    cycles = release_periods + 16 + (SKIPPED + counted + 2) * ratio
    stop = cycles * period
    step = min(period / 50, MAX_STEP_PS)
    edge = min(EDGE_PS, period / 6)
    high = period / 2 - edge
    return f"""* tspc division check, ratio {ratio}, clock {clk_ghz:g} GHz
{header}
{spice.OPTIONS}
{netlist}
{chain}
.subckt fbload vdd vss a
Nn1 y1 a vss vss nmos_lvt l=20n nfin=2
Np1 y1 a vdd vdd pmos_lvt l=20n nfin=2
Nn2 y2 a vss vss nmos_lvt l=20n nfin=2
Np2 y2 a vdd vdd pmos_lvt l=20n nfin=2
Cw1 y1 vss {{cwire*cscale}}
Cw2 y2 vss {{cwire*cscale}}
.ends fbload

* supplies ramp from zero, the divider on its own
Vdut vdd 0 PWL(0 0 {RAMP_PS:g}p {{vdd}})
Vaux vaux 0 PWL(0 0 {RAMP_PS:g}p {{vdd}})

* clock through a real source impedance and the tap buffer
Vclk src 0 PULSE(0 {{vdd}} {edge:.3f}p {edge:.3f}p {edge:.3f}p {high:.3f}p {period:.3f}p)
Rclk src clkin {SOURCE_OHMS:g}
Cclkin clkin 0 {{cwire*cscale}}
Xdrv vaux 0 clkin clk {driver}

* controls
Vrst rstsrc 0 PWL(0 0 {RAMP_PS:g}p {{vdd}} {release:.3f}p {{vdd}} {release + EDGE_PS:.3f}p 0)
Rrst rstsrc rst {SOURCE_OHMS:g}
Vs0 s0src 0 PWL(0 0 {RAMP_PS:g}p {{{s0}*vdd}})
Rs0 s0src s0 {SOURCE_OHMS:g}
Vs1 s1src 0 PWL(0 0 {RAMP_PS:g}p {{{s1}*vdd}})
Rs1 s1src s1 {SOURCE_OHMS:g}

Xdut vdd 0 rst clk s0 s1 fb tspc
Xload vaux 0 fb fbload
Cfbwire fb 0 {{cwire*cscale}}

.tran 0.2p {stop:.3f}p 0 {step:.4f}p uic

.control
{spice.WRDATA_SETUP}save v(clk) v(fb) v(rst) v(vdd) i(vdut)
run
wrdata tspc_{ratio}.dat v(clk) v(fb) v(rst) v(vdd) i(vdut)
.endc
.end
"""


def count_division(t, clk, fb, rst, vdd, ratio, counted=COUNTED):
    """Clock edges between fb rising edges after the first SKIPPED periods."""
    clk_edges = crossings(t, clk, vdd / 2, "rise")
    fb_edges = crossings(t, fb, vdd / 2, "rise")
    release = crossings(t, rst, vdd / 2, "fall")
    if release.size != 1:
        raise TspcError(f"rst falls {release.size} times, expected once")
    if clk_edges.size < 2:
        raise TspcError("clock does not toggle at the divider")
    period = np.median(np.diff(clk_edges))
    clk_low = np.min(clk[t > t[-1] / 4])
    clk_high = np.max(clk[t > t[-1] / 4])
    if clk_low > 0.1 * vdd or clk_high < 0.9 * vdd:
        raise TspcError(f"clock swings {clk_low:.3f}..{clk_high:.3f} V, not rail to rail")

    # fb must stay low once reset has reached the output flip-flop
    if clk_edges.size <= HOLD_EDGES:
        raise TspcError("too few clock edges to judge the reset")
    early = fb_edges[(fb_edges > clk_edges[HOLD_EDGES - 1]) & (fb_edges < release[0])]
    fb_edges = fb_edges[fb_edges > release[0]]
    first_cycles = None
    if fb_edges.size:
        first_cycles = int(np.sum((clk_edges > release[0]) & (clk_edges <= fb_edges[0])))

    # Windows are closed at their end, so a clock edge on an fb edge counts once, in the
    # period that it ends.
    window = fb_edges[SKIPPED:SKIPPED + counted + 1]
    counts = [int(np.sum((clk_edges > a) & (clk_edges <= b))) for a, b in zip(window[:-1], window[1:])]
    missing = counted - len(counts)

    # clk-to-fb delay of each counted fb edge, from the clock edge that launched it
    delays = []
    for edge in window:
        launched = clk_edges[clk_edges <= edge]
        if not launched.size:
            raise TspcError("fb rises before the first clock edge")
        delays.append(edge - launched[-1])
    wrong = sum(count != ratio for count in counts) + missing

    # every rise from the release on must run rail to rail, the first one too
    after = t > release[0]
    # each excursion above 10 % must cross 90 % exactly once
    starts = crossings(t[after], fb[after], 0.1 * vdd, "rise")
    ends = crossings(t[after], fb[after], 0.1 * vdd, "fall")
    tops = crossings(t[after], fb[after], 0.9 * vdd, "rise")
    runts = 0
    for start in starts:
        later = ends[ends > start]
        stop = later[0] if later.size else t[-1]
        runts += abs(int(np.sum((tops > start) & (tops < stop))) - 1)
    if len(counts):
        measured = float(np.sum(counts) / len(counts))
    else:
        measured = float("inf")
    return {
        "wrong": int(wrong + runts + early.size),
        "ratio": measured,
        "counts": counts,
        "runts": int(runts),
        "edges_in_reset": int(early.size),
        "first_edge_cycles": first_cycles,
        "period_ps": float(period * 1e12),
        "fb_delay_ps": float(np.mean(delays) * 1e12) if delays else None,
        "fb_delay_spread_ps": float(np.ptp(delays) * 1e12) if delays else None,
    }


def check_tspc(folder, clk_ghz=4.2, ratios=(7, 8, 9), corner=None, counted=COUNTED,
               release_periods=RELEASE_PERIODS, header=None):
    """Run each ratio at clk_ghz; returns per ratio the wrong divisions and the measured ratio."""
    folder = Path(folder)
    if header is None:
        header = spice.corner_header(corner) if corner else spice.header()
    netlist = spice.netlist()
    result = {"clk_ghz": clk_ghz, "corner": corner or spice.corner_name(),
              "driver": _driver(netlist)[0], "ratios": {}}
    for ratio in ratios:
        start = os.times()
        spice.run(deck(ratio, clk_ghz, header, netlist, counted, release_periods), folder, f"tspc_{ratio}")
        table = spice.read_table(folder / f"tspc_{ratio}.dat")
        cpu = os.times()
        cpu_s = (cpu.children_user + cpu.children_system) - (start.children_user + start.children_system)
        for key in ("time", "v(clk)", "v(fb)", "v(rst)", "v(vdd)", "i(vdut)"):
            if key not in table:
                raise TspcError(f"tspc_{ratio}.dat has no column {key} ({', '.join(table)})")
        t = table["time"]
        vdd = float(np.median(table["v(vdd)"]))
        entry = count_division(t, table["v(clk)"], table["v(fb)"], table["v(rst)"], vdd, ratio, counted)

        # supply power over the counted fb periods, or from the release on when fb is dead
        release = crossings(t, table["v(rst)"], vdd / 2, "fall")[0]
        fb_edges = crossings(t, table["v(fb)"], vdd / 2, "rise")
        fb_edges = fb_edges[fb_edges > release][SKIPPED:SKIPPED + counted + 1]
        begin, end = (fb_edges[0], fb_edges[-1]) if fb_edges.size >= 2 else (release, t[-1])
        inside = (t >= begin) & (t <= end)
        current = np.trapezoid(-table["i(vdut)"][inside], t[inside]) / (end - begin)
        entry["power_mw"] = float(current * vdd * 1e3)
        entry["points"] = int(t.size)
        entry["cpu_s"] = round(cpu_s, 1)
        result["ratios"][ratio] = entry
    result["wrong"] = sum(entry["wrong"] for entry in result["ratios"].values())
    return result


def max_clock(folder, start_ghz=4.2, step_ghz=0.4, stop_ghz=12.0, corner=None):
    """Step the clock up until any ratio divides wrongly; returns the last good frequency."""
    good = None
    runs = []
    frequency = start_ghz
    while frequency <= stop_ghz + 1e-9:
        try:
            result = check_tspc(Path(folder) / f"{frequency:.2f}", frequency, corner=corner, counted=4)
        except TspcError as exc:
            runs.append({"clk_ghz": frequency, "error": str(exc)})
            break
        runs.append({"clk_ghz": frequency, "wrong": result["wrong"]})
        if result["wrong"]:
            break
        good = frequency
        frequency = round(frequency + step_ghz, 6)
    return {"max_ok_ghz": good, "runs": runs}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder")
    parser.add_argument("--clk-ghz", type=float, default=4.2)
    parser.add_argument("--corner")
    parser.add_argument("--ratios", default="7,8,9")
    parser.add_argument("--sweep", action="store_true", help="find the highest working clock")
    parser.add_argument("--step-ghz", type=float, default=0.4)
    parser.add_argument("--stop-ghz", type=float, default=12.0)
    parser.add_argument("--release-periods", type=float, default=RELEASE_PERIODS)
    parser.add_argument("--counted", type=int, default=COUNTED)
    args = parser.parse_args()
    began = time.process_time()
    if args.sweep:
        result = max_clock(args.folder, args.clk_ghz, args.step_ghz, args.stop_ghz, args.corner)
    else:
        ratios = tuple(int(item) for item in args.ratios.split(","))
        result = check_tspc(args.folder, args.clk_ghz, ratios, args.corner, args.counted,
                            args.release_periods)
    result["python_cpu_s"] = round(time.process_time() - began, 1)
    print(json.dumps(result, indent=1, default=str))
    if not args.sweep and result["wrong"]:
        raise SystemExit(1)


if __name__ == "__main__":
    main()
