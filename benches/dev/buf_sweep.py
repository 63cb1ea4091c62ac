#!/usr/bin/env python3
"""Output-stage sweep for qbuf: edge times into cload and gate capacitance per fin."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from fabricpll import spice  # noqa: E402

FOLDER = spice.ROOT / "build" / "buf" / "sweep"
SIZES = [(6, 8), (8, 10), (10, 12), (12, 14), (10, 14), (12, 16)]


def deck(corner):
    vdd = spice.corners()[corner]["vdd"]
    lines = [f"* qbuf output stage sweep {corner}", spice.corner_header(corner), spice.OPTIONS,
             f"vdd vdd 0 {vdd}", f"vin in 0 pulse(0 {vdd} 50p 20p 20p 200p 444p)"]
    for index, (nfin_n, nfin_p) in enumerate(SIZES):
        # each output stage driven by a fan-out-of-4 predriver through 500 ohm
        pre_n, pre_p = max(1, round(nfin_n / 4)), max(1, round(nfin_p / 4))
        lines += [f"r{index} in a{index} 500",
                  f"Nna{index} b{index} a{index} 0 0 nmos_lvt l=20n nfin={pre_n}",
                  f"Npa{index} b{index} a{index} vdd vdd pmos_lvt l=20n nfin={pre_p}",
                  f"Nnb{index} y{index} b{index} 0 0 nmos_lvt l=20n nfin={nfin_n}",
                  f"Npb{index} y{index} b{index} vdd vdd pmos_lvt l=20n nfin={nfin_p}",
                  f"cl{index} y{index} 0 {{cload+cwire_quad}}"]
    # gate capacitance from the charge a 1-fin gate draws
    lines += [f"vg g 0 pulse(0 {vdd} 10p 20p 20p 200p 444p)", "vmn g gn 0", "vmp g gp 0",
              "Ncn dn gn 0 0 nmos_lvt l=20n nfin=10", "Ncp dp gp vdd vdd pmos_lvt l=20n nfin=10",
              "rdn dn 0 1k", "rdp dp vdd 1k"]
    names = " ".join(f"v(y{i}) v(b{i})" for i in range(len(SIZES)))
    lines += [".control", spice.WRDATA_SETUP.strip(), "tran 0.2p 500p",
              f"wrdata out.txt {names} i(vmn) i(vmp) v(g)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def edge_time(t, v, vdd, low, high, edge):
    from fabricpll.measure import crossings
    a = crossings(t, v, low * vdd, edge)
    b = crossings(t, v, high * vdd, edge)
    return abs(b[0] - a[0])


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "typical"
    vdd = spice.corners()[corner]["vdd"]
    folder = FOLDER / corner
    spice.run(deck(corner), folder, "sweep")
    data = spice.read_table(folder / "out.txt")
    t = data["time"]
    for index, (nfin_n, nfin_p) in enumerate(SIZES):
        y = data[f"v(y{index})"]
        rise = edge_time(t, y, vdd, 0.2, 0.8, "rise")
        fall = edge_time(t, y, vdd, 0.8, 0.2, "fall")
        print(f"n{nfin_n} p{nfin_p}: rise {rise*1e12:.1f} ps fall {fall*1e12:.1f} ps (20-80%)")
    charge_in = np.trapezoid(np.clip(data["i(vmn)"], 0, None), t)
    charge_n = np.trapezoid(data["i(vmn)"][t < 200e-12], t[t < 200e-12])
    charge_p = np.trapezoid(data["i(vmp)"][t < 200e-12], t[t < 200e-12])
    print(f"gate charge per fin on a rise: nmos {charge_n/10/vdd*1e15:.3f} fF, pmos {charge_p/10/vdd*1e15:.3f} fF")


if __name__ == "__main__":
    main()
