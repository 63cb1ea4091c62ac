"""Writes cells/vco.sp from the sizes below (the netlist is regular enough to generate)."""

from pathlib import Path

CELL = Path(__file__).resolve().parents[2] / "cells" / "vco.sp"
SOURCE_FINS = 12
HEADER_FINS = 96
BASE_FINS = 30
SWITCH_FINS = 4
LATCH_FINS = 2
RAMP_R = "100meg"
RAMP_C = "0.1p"


def gate_nor(out, a, b, tag):
    return [f"Np{tag}a {tag}m {a} vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: decoder NOR",
            f"Np{tag}b {out} {b} {tag}m vdd pmos_lvt l=20n nfin=1 ; 1 fin: decoder NOR",
            f"Nn{tag}a {out} {a} vss vss nmos_lvt l=20n nfin=1 ; 1 fin: decoder NOR",
            f"Nn{tag}b {out} {b} vss vss nmos_lvt l=20n nfin=1 ; 1 fin: decoder NOR"], [f"{tag}m"]


def gate_nand(out, a, b, tag):
    return [f"Np{tag}a {out} {a} vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: decoder NAND",
            f"Np{tag}b {out} {b} vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: decoder NAND",
            f"Nn{tag}a {out} {a} {tag}m vss nmos_lvt l=20n nfin=1 ; 1 fin: decoder NAND",
            f"Nn{tag}b {tag}m {b} vss vss nmos_lvt l=20n nfin=1 ; 1 fin: decoder NAND"], [f"{tag}m"]


def gate_aoi(out, a, b, c, tag):
    """out = not(a or (b and c))"""
    return [f"Np{tag}a {tag}p {a} vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: decoder AOI21",
            f"Np{tag}b {out} {b} {tag}p vdd pmos_lvt l=20n nfin=1 ; 1 fin: decoder AOI21",
            f"Np{tag}c {out} {c} {tag}p vdd pmos_lvt l=20n nfin=1 ; 1 fin: decoder AOI21",
            f"Nn{tag}a {out} {a} vss vss nmos_lvt l=20n nfin=1 ; 1 fin: decoder AOI21",
            f"Nn{tag}b {out} {b} {tag}n vss nmos_lvt l=20n nfin=1 ; 1 fin: decoder AOI21",
            f"Nn{tag}c {tag}n {c} vss vss nmos_lvt l=20n nfin=1 ; 1 fin: decoder AOI21"], [f"{tag}p", f"{tag}n"]


def inverter(out, a, tag, fins=1, why="logic inverter"):
    return [f"Np{tag} {out} {a} vdd vdd pmos_lvt l=20n nfin={fins} ; {fins} fin{'s' if fins > 1 else ''}: {why}",
            f"Nn{tag} {out} {a} vss vss nmos_lvt l=20n nfin={fins} ; {fins} fin{'s' if fins > 1 else ''}: {why}"], []


def build():
    lines = ["* vco: four-stage pseudo-differential current-starved ring with a 15-cell unary band DAC",
             ".subckt vco vdd vss nbf itune b0 b1 b2 b3 slow op on", ""]
    nets = set()

    lines.append("* header (itune): every cell, the base and vtoi sink from it, and the ring mirrors it 1:8")
    lines.append(f"Nhd itune itune vdd vdd pmos_lvt l=40n nfin={HEADER_FINS} ; {HEADER_FINS} fins: 8x the ring sources, "
                 "so a 10 uA cell moves each stage by 1.25 uA")
    lines.append(f"Nbase itune nbf vss vss nmos_lvt l=40n nfin={BASE_FINS} ; {BASE_FINS} fins: {BASE_FINS * 5} uA base "
                 "current puts band 0 at the bottom of the range")
    lines.append(f"Ncp nbr itune vdd vdd pmos_lvt l=40n nfin={SOURCE_FINS} ; {SOURCE_FINS} fins: one stage's current into the nmos side")
    lines.append(f"Ncn nbr nbr vss vss nmos_lvt l=40n nfin={SOURCE_FINS} ; {SOURCE_FINS} fins: diode for the nmos sources")
    nets |= {"itune", "nbr"}
    lines.append("")

    lines.append("* ring")
    for side, other in (("ra", "rb"), ("rb", "ra")):
        for k in range(1, 5):
            node = f"{side}{k}"
            feed = f"{side}{k - 1}" if k > 1 else f"{other}4"
            lines += [
                f"Nsp{node} pt{node} itune vdd vdd pmos_lvt l=40n nfin={SOURCE_FINS} ; {SOURCE_FINS} fins: starving source "
                "stays saturated at the top band, l=40n for flicker",
                f"Nsn{node} nt{node} nbr vss vss nmos_lvt l=40n nfin={SOURCE_FINS} ; {SOURCE_FINS} fins: starving source, l=40n for flicker",
                f"Nmp{node} {node} {feed} pt{node} vdd pmos_lvt l=20n nfin={SWITCH_FINS} ; {SWITCH_FINS} fins: l=20n switch "
                "keeps its delay small beside the current-limited ramp",
                f"Nmn{node} {node} {feed} nt{node} vss nmos_lvt l=20n nfin={SWITCH_FINS} ; {SWITCH_FINS} fins: l=20n switch",
                f"Nxp{node} {node} {other}{k} pt{node} vdd pmos_lvt l=20n nfin={LATCH_FINS} ; {LATCH_FINS} fins: "
                "cross-coupling at half the main switch",
                f"Nxn{node} {node} {other}{k} nt{node} vss nmos_lvt l=20n nfin={LATCH_FINS} ; {LATCH_FINS} fins: cross-coupling",
            ]
            nets |= {node, f"pt{node}", f"nt{node}"}
    lines.append("")

    lines.append("* output buffers")
    for side, out in (("ra", "op"), ("rb", "on")):
        lines += inverter(f"x{side}", f"{side}4", f"o1{side}", 2, "first buffer, light load on the ring")[0]
        lines += inverter(out, f"x{side}", f"o2{side}", 4, "drives two injection gates at 10-20 ps edges")[0]
        nets |= {f"x{side}", out}
    lines.append("")

    lines.append("* local copy of nbf that charges the ramp capacitors, so cell switching never disturbs nbf")
    lines += ["Nq1 qp nbf vss vss nmos_lvt l=40n nfin=2 ; 2 fins: 10 uA copy of nbf",
              "Nq2 qp qp vdd vdd pmos_lvt l=40n nfin=2 ; 2 fins: pmos diode",
              "Nq3 nbd qp vdd vdd pmos_lvt l=40n nfin=8 ; 8 fins: 40 uA into the nbd diode",
              "Nq4 nbd nbd vss vss nmos_lvt l=40n nfin=8 ; 8 fins: nbd diode at the density of nb, low impedance for the ramp capacitors"]
    nets |= {"qp", "nbd"}
    lines.append("")

    lines.append("* band decoder")
    body, extra = inverter("slowb", "slow", "sl")
    lines += body
    nets |= {"slowb"}
    for hi, lo, pre in (("b3", "b2", "h"), ("b1", "b0", "l")):
        for part in (gate_nor(f"{pre}1b", hi, lo, f"{pre}nor"), inverter(f"{pre}1", f"{pre}1b", f"{pre}i1"),
                     inverter(f"{pre}2b", hi, f"{pre}i2"),
                     gate_nand(f"{pre}3b", hi, lo, f"{pre}nand"), inverter(f"{pre}3", f"{pre}3b", f"{pre}i3")):
            lines += part[0]
            nets |= set(part[1])
        nets |= {f"{pre}1b", f"{pre}1", f"{pre}2b", f"{pre}3b", f"{pre}3"}
    high = {1: "h1", 2: "b3", 3: "h3"}
    for k in range(1, 16):
        h, l = divmod(k, 4)
        if l == 0:
            en, enb = high[h], f"h{h}b"
        else:
            en, enb = f"en{k}", f"enb{k}"
            low = {1: "l1", 2: "b1", 3: "l3"}[l]
            if h == 0:
                part = gate_nor(enb, "h1", low, f"d{k}")
            elif h == 3:
                part = gate_nand(enb, "h3", low, f"d{k}")
            else:
                part = gate_aoi(enb, high[h + 1], high[h], low, f"d{k}")
            lines += part[0]
            lines += inverter(en, enb, f"e{k}")[0]
            nets |= set(part[1]) | {en, enb}
    lines.append("")

    lines.append("* band DAC, 15 unary cells; with slow high each cell's gate ramps through Rramp and Cramp")
    for k in range(1, 16):
        h, l = divmod(k, 4)
        en, enb = (high[h], f"h{h}b") if l == 0 else (f"en{k}", f"enb{k}")
        lines += [f"Ncell{k} itune g{k} vss vss nmos_lvt l=40n nfin=2 ; 2 fins: 10 uA unit, 1.25 uA a stage",
                  f"Npass{k} d{k} {en} nbd vss nmos_lvt l=20n nfin=2 ; 2 fins: passes nbd",
                  f"Noff{k} d{k} {enb} vss vss nmos_lvt l=20n nfin=2 ; 2 fins: holds the cell off",
                  f"Nbyp{k} g{k} slowb d{k} vss nmos_lvt l=20n nfin=2 ; 2 fins: shorts Rramp, about 1 ns with 0.1 pF",
                  f"Rramp{k} g{k} d{k} {{{RAMP_R}*rscale}}",
                  f"Cramp{k} g{k} vss {{{RAMP_C}*cscale}}"]
        nets |= {f"g{k}", f"d{k}"}
    lines.append("")

    lines.append("* wire loads")
    for net in sorted(nets):
        lines.append(f"Cw_{net} {net} vss {{cwire*cscale}}")
    lines.append(".ends vco")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    CELL.write_text(build())
