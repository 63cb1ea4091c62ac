#!/usr/bin/env python3
"""qbuf sizing: duty, edges and delay for a few output-stage variants, and input capacitance."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from fabricpll import measure, spice  # noqa: E402

FOLDER = spice.ROOT / "build" / "buf"
FREQUENCY = 2.25e9


def variant(text, name, sizes):
    """The qbuf cell renamed, with fin counts replaced in device order."""
    text = text.replace(".subckt qbuf", f".subckt {name}").replace(".ends qbuf", f".ends {name}")
    counts = iter(sizes)
    return re.sub(r"nfin=\d+", lambda _: f"nfin={next(counts)}", text)


def deck(corner, variants, frequency):
    vdd = spice.corners()[corner]["vdd"]
    period = 1 / frequency
    cell = (spice.CELLS / "qbuf.sp").read_text()
    lines = [f"* qbuf sizing {corner}", spice.corner_header(corner), spice.OPTIONS, cell,
             f"vdd vdd 0 {vdd}",
             f"vsrc src 0 pulse(0 {vdd} {period / 2} 25p 25p {period / 2 - 25e-12} {period})"]
    for index, sizes in enumerate(variants):
        name = f"qbuf_{index}" if sizes else "qbuf"
        if sizes:
            lines.append(variant(cell, name, sizes))
        # driven like the release gate output stage: 4-fin stack, 3-fin pmos
        lines += [f"rs{index} src a{index} 1k",
                  f"Nna{index} g{index} a{index} x{index} 0 nmos_lvt l=20n nfin=4",
                  f"Nnb{index} x{index} vdd 0 0 nmos_lvt l=20n nfin=4",
                  f"Npa{index} g{index} a{index} vdd vdd pmos_lvt l=20n nfin=3",
                  f"Npb{index} g{index} vdd vdd vdd pmos_lvt l=20n nfin=3",
                  f"cg{index} g{index} 0 0.15f",
                  f"vm{index} vdd s{index} 0",
                  f"x{index} s{index} 0 g{index} y{index} {name}",
                  f"cl{index} y{index} 0 {{cload}}"]
    # input capacitance of the cell under test: charge drawn through a probe on a clean ramp
    lines += [f"vcap capsrc 0 pulse(0 {vdd} {period / 2} 25p 25p {period / 2 - 25e-12} {period})",
              "vmc capsrc capin 0", "xcap vdd 0 capin capy qbuf", "ccap capy 0 {cload}"]
    probes = " ".join(f"v(g{k}) v(y{k}) i(vm{k})" for k in range(len(variants)))
    lines += [".control", spice.WRDATA_SETUP.strip(), f"tran 0.2p {4 * period:.6e} 0 1p",
              f"wrdata qbuf.txt {probes} i(vmc)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def edge(t, v, vdd, a, b, kind):
    x = measure.crossings(t, v, a * vdd, kind)
    y = measure.crossings(t, v, b * vdd, kind)
    return np.mean([y[y > s][0] - s for s in x if np.any(y > s)])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--frequency", type=float, default=FREQUENCY)
    parser.add_argument("variants", nargs="*", help="fin counts as pre_n,pre_p,out_n,out_p")
    args = parser.parse_args()
    variants = [None] + [tuple(int(x) for x in v.split(",")) for v in args.variants]
    vdd = spice.corners()[args.corner]["vdd"]
    period = 1 / args.frequency
    folder = FOLDER / args.corner / "qbuf"
    spice.run(deck(args.corner, variants, args.frequency), folder, "qbuf")
    data = spice.read_table(folder / "qbuf.txt")
    t = data["time"]
    late = t > period
    for index, sizes in enumerate(variants):
        g, y = data[f"v(g{index})"], data[f"v(y{index})"]
        lags = {}
        for kind in ("rise", "fall"):
            tin = measure.crossings(t[late], g[late], vdd / 2, kind)
            tout = measure.crossings(t[late], y[late], vdd / 2, kind)
            lags[kind] = np.mean([tout[tout > s][0] - s for s in tin if np.any(tout > s)])
        rises = measure.crossings(t[late], y[late], vdd / 2, "rise")
        falls = measure.crossings(t[late], y[late], vdd / 2, "fall")
        duty_out = np.mean([falls[falls > r][0] - r for r in rises if np.any(falls > r)]) / period
        rises = measure.crossings(t[late], g[late], vdd / 2, "rise")
        falls = measure.crossings(t[late], g[late], vdd / 2, "fall")
        duty_in = np.mean([falls[falls > r][0] - r for r in rises if np.any(falls > r)]) / period
        mask = t > period
        power = np.trapezoid(data[f"i(vm{index})"][mask], t[mask]) / (t[-1] - period) * vdd
        print(f"{sizes or 'cell'}: delay rise {lags['rise'] * 1e12:.2f} fall {lags['fall'] * 1e12:.2f} ps, "
              f"edge 20-80 rise {edge(t, y, vdd, 0.2, 0.8, 'rise') * 1e12:.1f} "
              f"fall {edge(t, y, vdd, 0.8, 0.2, 'fall') * 1e12:.1f} ps, "
              f"duty added {(duty_out - duty_in) * 100:+.3f} %, power {power * 1e6:.1f} uW")
    current = data["i(vmc)"]
    rising = (t > period / 2 - 5e-12) & (t < period - 5e-12)
    falling = (t > period - 5e-12) & (t < 1.5 * period - 5e-12)
    charge_rise = np.trapezoid(current[rising], t[rising])
    charge_fall = np.trapezoid(current[falling], t[falling])
    print(f"input capacitance: {abs(charge_rise) / vdd * 1e15:.3f} fF rising, "
          f"{abs(charge_fall) / vdd * 1e15:.3f} fF falling")


if __name__ == "__main__":
    main()
