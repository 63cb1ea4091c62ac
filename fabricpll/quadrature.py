"""Quadrature bench, first part: the quarter error and duty that mismatch in the release gate and buffers adds."""

import argparse
import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

from fabricpll import buffers, measure, spice, startup
from fabricpll.buffers import PHASES
from fabricpll.measure import MeasureError

SEEDS = range(1, 21)
CYCLES = 10
MAX_STEP = 2e-12
TABLE = "mismatch.txt"

# sensitivity runs: a 10 mV step on one role in each path at a time, role 4k+j on path j
STEP = 0.01
ROLES = ("Nn_gate_{p}_in", "Nn_gate_{p}_en", "Np_gate_{p}_in", "Np_gate_{p}_en",
         "Nn_out_{p}_in", "Nn_out_{p}_ref", "Np_out_{p}_in", "Np_out_{p}_ref",
         "Nn_pre", "Np_pre", "Nn_out", "Np_out")

DEVICE = re.compile(r"^(N\S*)\s")
NFIN = re.compile(r"\bnfin\s*=\s*(\d+)\b", re.I)


class QuadratureError(RuntimeError):
    pass


# Netlist copies

def subcircuit(text, name):
    """The lines of one subcircuit, .subckt to .ends."""
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines)
              if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1] == name]
    if len(starts) != 1:
        raise QuadratureError(f"the netlist holds {len(starts)} subcircuits named {name}")
    for end in range(starts[0] + 1, len(lines)):
        if lines[end].split()[:1] and lines[end].split()[0].lower() == ".ends":
            return "\n".join(lines[starts[0]:end + 1]) + "\n"
    raise QuadratureError(f"subcircuit {name} has no .ends")


def renamed(text, name, new):
    """A copy of one subcircuit under a new name."""
    lines = subcircuit(text, name).splitlines()
    lines[0] = re.sub(rf"^(\.subckt\s+){re.escape(name)}\b", rf"\g<1>{new}", lines[0], flags=re.I)
    lines[-1] = f".ends {new}"
    return "\n".join(lines) + "\n"


def copies(text):
    """A copy of the release gate and one of qbuf for every output and tap buffer, in draw order."""
    parts = [renamed(text, "release", "release_mc")]
    for phase in PHASES:
        parts += [renamed(text, "qbuf", f"qbuf_{phase}"), renamed(text, "qbuf", f"qtap_{phase}")]
    return "".join(parts)


def copy_names():
    return ["release_mc"] + [f"{kind}_{phase}" for phase in PHASES for kind in ("qbuf", "qtap")]


def stepped(text, devices, step=STEP):
    """The text with a threshold step on the named devices of each subcircuit, as {cell: {device, ...}}."""
    lines, inside, hit = [], None, set()
    for line in text.splitlines():
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            inside = words[1]
        elif words[:1] and words[0].lower() == ".ends":
            inside = None
        elif inside and DEVICE.match(line) and words[0] in devices.get(inside, ()):
            code, mark, comment = line.partition(";")
            line = f"{code.rstrip()} delvtrand={step:.6e}" + (f" {mark}{comment}" if mark else "")
            hit.add((inside, words[0]))
        lines.append(line)
    wanted = {(cell, device) for cell, names in devices.items() for device in names}
    if wanted - hit:
        raise QuadratureError("no such device: " + ", ".join(f"{c}.{d}" for c, d in sorted(wanted - hit)))
    return "\n".join(lines) + "\n"


def fins(text, cell, device):
    found = [NFIN.search(line) for line in subcircuit(text, cell).splitlines() if line.split()[:1] == [device]]
    if len(found) != 1 or not found[0]:
        raise QuadratureError(f"no nfin for {cell}.{device}")
    return int(found[0].group(1))


# Deck

def deck(corner, cells, wire2x=False, max_step=MAX_STEP):
    """Released gate and buffers on the four phases at 2.25 GHz, with the cell copies given."""
    header, vdd = buffers.corner(corner, wire2x)
    lines = [f"* release gate and buffers with mismatch, {corner}", header, spice.OPTIONS, cells,
             f"vsup sup 0 {vdd:.4g}", f"vrel rel 0 {vdd:.4g}", "vbyp byp 0 0", "vref ref 0 0"]
    for phase in PHASES:
        lines += buffers.phase_source(phase, vdd)
    lines.append("xrelease sup 0 rel byp ref i ib q qb gi gib gq gqb release_mc")
    for phase in PHASES:
        lines += [f"xbuf_{phase} sup 0 g{phase} y{phase} qbuf_{phase}", f"cload_{phase} y{phase} 0 {{cload}}",
                  f"xtap_{phase} sup 0 {phase} t{phase} qtap_{phase}",
                  f"ctap_{phase} t{phase} 0 {buffers.TAP_LOAD:.3e}"]

    # Released from the start: both latches of every flop set, or the open one overwrites the other.
    states = {flop: vdd for flop in ("sync", "en_i", "en_q", "en_ib", "en_qb")} | {"refsync": 0, "refen": 0}
    lines.append(".ic " + " ".join(f"v(xrelease.{n})={v:.4g} v(xrelease.{n}_m)={v:.4g}" for n, v in states.items()))
    probes = [f"v({p}) v(y{p}) i(vpin_{p})" for p in PHASES]
    lines += [".control", spice.WRDATA_SETUP.strip(),
              f"tran 0.5p {(CYCLES + 2) * buffers.PERIOD:.6e} 0 {max_step:.3e}",
              f"wrdata {TABLE} " + " ".join(probes), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def seeded_cells(corner, seed, text=None):
    """Cell copies with offsets from the seed (none for seed 0) and the offsets drawn."""
    text = spice.netlist() if text is None else text
    cells = copies(text)
    if seed == 0:
        return cells, {}
    sigma = float(spice.corners()[corner]["params"]["vt_sigma_1fin"])
    return startup.mismatch(cells, cells=copy_names(), seed=seed, sigma=sigma)


# Measurements

def figures(data, vdd, frequency=buffers.FREQUENCY, cycles=CYCLES):
    """Rise delay, duty added and divider load of each path, and the quarter error added."""
    missing = [name for name in ["time"] + [f"v({p})" for p in PHASES] + [f"v(y{p})" for p in PHASES]
               if name not in data]
    if missing:
        raise MeasureError("waveform has no " + ", ".join(missing))
    period = 1 / frequency
    t = data["time"]
    span = (2 * period, (cycles + 1.9) * period)
    result = {"delay_ps": {}, "duty_added_pct": {}, "load_ff": {}}
    for phase in PHASES:
        rises = buffers._window(measure.crossings(t, data[f"v({phase})"], vdd / 2, "rise"), *span)
        outputs = measure.crossings(t, data[f"v(y{phase})"], vdd / 2, "rise")
        result["delay_ps"][phase] = buffers.mean_delay(rises[:-1], outputs) * 1e12
        result["duty_added_pct"][phase] = float(buffers.duty_pct(t, data[f"v(y{phase})"], vdd, *span)
                                           - buffers.duty_pct(t, data[f"v({phase})"], vdd, *span))
        if f"i(vpin_{phase})" in data:
            result["load_ff"][phase] = buffers.input_capacitance(
                t, data[f"i(vpin_{phase})"], vdd, rises[1] - period / 4, rises[1] + period / 4) * 1e15
    result["quarter_added_deg"] = buffers.quarter_errors_deg(
        {phase: delay * 1e-12 for phase, delay in result["delay_ps"].items()}, frequency)
    return result


def summary(runs):
    """Worst and spread over the seeded runs of figures()."""
    if not runs:
        raise MeasureError("no seeded runs to sum up")
    quarter = np.array([value for run in runs for value in run["quarter_added_deg"].values()])
    duty = np.array([value for run in runs for value in run["duty_added_pct"].values()])
    return {"seeds": len(runs),
            "quarter_added_worst_deg": buffers.worst(quarter),
            "quarter_added_sigma_deg": float(np.std(quarter)),
            "duty_added_min_pct": float(np.min(duty)),
            "duty_added_max_pct": float(np.max(duty)),
            "duty_added_sigma_pct": float(np.std(duty))}


def path_sigma(terms, frequency=buffers.FREQUENCY):
    """Delay and duty sigma of one path from per-device terms (ps and % per sigma), root sum of squares.

    The quarter between two paths adds both paths' delay sigma, so it is sqrt(2) times one path.
    """
    delay = math.sqrt(sum(term["delay_ps"] ** 2 for term in terms))
    duty = math.sqrt(sum(term["duty_pct"] ** 2 for term in terms))
    return {"path_delay_sigma_ps": delay,
            "quarter_sigma_deg": math.sqrt(2) * delay * 1e-12 * frequency * 360,
            "duty_sigma_pct": duty}


# Runs

def run_seeds(folder, corner, seeds=SEEDS, wire2x=False, max_step=MAX_STEP, report=print):
    """The nominal run (seed 0) and each seed; returns the nominal figures, the seeded runs and CPU seconds."""
    folder = Path(folder)
    vdd = buffers.corner(corner, wire2x)[1]
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = spice.netlist()
    runs = []
    for seed in [0, *seeds]:
        cells, _ = seeded_cells(corner, seed, text)
        spice.run(deck(corner, cells, wire2x, max_step), folder, "mismatch")
        result = figures(spice.read_table(folder / TABLE), vdd)
        result["seed"] = seed
        report(f"seed {seed}: quarter added " + " ".join(f"{v:+.3f}" for v in result["quarter_added_deg"].values())
               + " deg, duty added " + " ".join(f"{v:+.3f}" for v in result["duty_added_pct"].values()) + " %")
        runs.append(result)
    return runs[0], runs[1:], buffers.cpu_since(started)


def run_sensitivity(folder, corner, report=print):
    """Delay and duty per sigma of each role, from a 10 mV step on it in every path."""
    folder = Path(folder)
    vdd = buffers.corner(corner)[1]
    sigma = float(spice.corners()[corner]["params"]["vt_sigma_1fin"])
    text = spice.netlist()
    cells = copies(text)
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(deck(corner, cells), folder, "sensitivity")
    nominal = figures(spice.read_table(folder / TABLE), vdd)
    terms = []
    for group in range(len(ROLES) // len(PHASES)):
        devices = {}
        roles = {}
        for k, phase in enumerate(PHASES):
            role = ROLES[len(PHASES) * group + k]
            cell = "release_mc" if "{p}" in role else f"qbuf_{phase}"
            roles[phase] = (cell, role.format(p=phase))
            devices.setdefault(cell, set()).add(role.format(p=phase))
        spice.run(deck(corner, stepped(cells, devices)), folder, "sensitivity")
        result = figures(spice.read_table(folder / TABLE), vdd)
        for phase, (cell, device) in roles.items():
            count = fins(cells, cell, device)
            scale = sigma / math.sqrt(count) / STEP
            term = {"role": ROLES[len(PHASES) * group + PHASES.index(phase)], "fins": count,
                    "delay_ps": (result["delay_ps"][phase] - nominal["delay_ps"][phase]) * scale,
                    "duty_pct": (result["duty_added_pct"][phase] - nominal["duty_added_pct"][phase]) * scale}
            report(f"{term['role']}: {term['fins']} fins, delay {term['delay_ps']:+.3f} ps, "
                   f"duty {term['duty_pct']:+.3f} % per sigma")
            terms.append(term)
    return terms, path_sigma(terms), buffers.cpu_since(started)


def main():
    parser = argparse.ArgumentParser(description="Threshold mismatch of the release gate and buffers at 2.25 GHz.")
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="seeds 1 to this")
    parser.add_argument("--wire2x", action="store_true", help="every quadrature wire load doubled")
    parser.add_argument("--sensitivity", action="store_true", help="delay and duty per sigma of each role")
    parser.add_argument("--max-step", type=float, default=MAX_STEP, help="largest time step, seconds")
    args = parser.parse_args()
    name = args.corner + ("_wire2x" if args.wire2x else "") + ("_sensitivity" if args.sensitivity else "") \
        + ("" if args.max_step == MAX_STEP else f"_step{args.max_step:g}")
    folder = spice.ROOT / "build" / "buffer_mismatch" / name
    try:
        if args.sensitivity:
            if args.wire2x:
                raise QuadratureError("the sensitivity run has no wire2x variant")
            terms, result, cpu = run_sensitivity(folder, args.corner,
                                                 report=lambda line: print(line, file=sys.stderr))
            for term in terms:
                role = term["role"].replace("_{p}", "")
                result[f"{role}_delay_ps"] = term["delay_ps"]
                result[f"{role}_duty_pct"] = term["duty_pct"]
        else:
            nominal, runs, cpu = run_seeds(folder, args.corner, range(1, args.seeds + 1), args.wire2x,
                                           args.max_step, report=lambda line: print(line, file=sys.stderr))
            delays = list(nominal["delay_ps"].values())
            result = {"nominal_delay_ps": float(np.mean(delays)),
                      "nominal_delay_spread_ps": max(delays) - min(delays),
                      "nominal_load_ff": float(np.mean(list(nominal["load_ff"].values())))}
            if runs:
                result.update(summary(runs))
    except (spice.SpiceError, MeasureError, QuadratureError, startup.StartupError) as error:
        sys.exit(f"buffer-mismatch {name}: {error}")
    for key, value in result.items():
        print(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}")
    print(f"cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
