"""Start-up of the oscillator and the quadrature divider from their latched states (transistors)."""

import math
import re
import resource
from pathlib import Path

import numpy as np

from fabricpll import bands, measure, qdiv_lock, spice

BAND = 7
VCTL = 0.35
SEED = 1
MISMATCHED = ("vco", "qdiv")

# transient plan, in seconds
RELEASE = 2e-9
FAST_END = 256e-9
# The op frequency follows nbf until the bias settles, about 130 ns after pd falls at the slow
# corner, so the run must reach well past that for a steady final mean.
STOP = 200e-9
EDGE = 20e-12
MAX_STEP = bands.MAX_STEP

# start criteria
STEADY = 10
PERIOD_TOLERANCE = 0.02

# With pd high and the divider on nb, the fast corner's operating point fails at pb (NaN)
# with the 1 Tohm shunt. 10 Gohm converges and leaks under 0.1 nA a node.
SHUNT = ".option rshunt=1e10\n"

OUTPUTS = qdiv_lock.OUTPUTS
WAVES = ("v(op)", "v(i)")


class StartupError(RuntimeError):
    pass


# Threshold mismatch

DEVICE = re.compile(r"^N\S*\s")
NFIN = re.compile(r"\bnfin\s*=\s*(\d+)\b", re.I)


def definitions(lines):
    """{lower-case subcircuit name: (first line, .ends line)} of a netlist's lines."""
    found, start = {}, None
    for index, line in enumerate(lines):
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt" and len(words) > 1:
            start, name = index, words[1]
        elif words[:1] and words[0].lower() == ".ends" and start is not None:
            found[name.lower()] = (start, index)
            start = None
    return found


def mismatch(text, cells=MISMATCHED, seed=SEED, sigma=None):
    """Netlist copy with delvtrand on every FinFET of the named subcircuits, and the offsets.

    A subcircuit instanced inside a named one is copied for each instance, so every device
    of the flattened cell draws its own offset. Each offset is drawn in netlist order, depth
    first through the instances, as sigma / sqrt(nfin) times one standard normal draw from
    numpy's default_rng(seed), so the same netlist and seed give the same deck.
    """
    if sigma is None:
        sigma = spice.corner_value("vt_sigma_1fin")
    rng = np.random.default_rng(seed)
    lines = text.splitlines()
    defined = definitions(lines)
    missing = [cell for cell in cells if cell.lower() not in defined]
    if missing:
        raise StartupError(f"the netlist has no {', '.join(missing)}")
    offsets, copies = {}, []

    def device(line, path):
        code, mark, comment = line.partition(";")
        if re.search(r"\bdelvtrand\s*=", code, re.I):
            raise StartupError(f"{path} already sets delvtrand: {line.strip()}")
        found = NFIN.search(code)
        if not found:
            raise StartupError(f"no nfin on a device of {path}: {line.strip()}")
        offset = float(rng.normal(0.0, sigma / math.sqrt(int(found.group(1)))))
        offsets[f"{path}.{line.split()[0]}"] = offset
        return f"{code.rstrip()} delvtrand={offset:.6e}" + (f" {mark}{comment}" if mark else "")

    def instance(line, path):
        code, mark, comment = line.partition(";")
        words = code.split()
        names = [index for index, word in enumerate(words) if "=" not in word]
        inner = words[names[-1]] if len(names) > 1 else ""
        if inner.lower() not in defined:
            raise StartupError(f"{path} instances a subcircuit the netlist lacks: {line.strip()}")
        inner_path = f"{path}.{words[0]}"
        if len(inner_path.split(".")) > 20:
            raise StartupError(f"{inner_path} nests too deep (a subcircuit instances itself)")
        copy = f"{inner}_{inner_path.replace('.', '_')}"
        if copy.lower() in defined:
            raise StartupError(f"the netlist already has a subcircuit {copy}")
        copies.extend(body(inner, inner_path, copy))
        words[names[-1]] = copy
        return " ".join(words) + (f" {mark}{comment}" if mark else "")

    def body(name, path, rename=None):
        first, last = defined[name.lower()]
        out = []
        for line in lines[first:last + 1]:
            if DEVICE.match(line):
                line = device(line, path)
            elif line[:1] in ("x", "X"):
                line = instance(line, path)
            out.append(line)
        if rename:
            out[0] = " ".join([".subckt", rename] + lines[first].split()[2:])
            out[-1] = f".ends {rename}"
        return out

    result, done = [], 0
    for first, last in sorted(defined[cell.lower()] for cell in cells):
        name = lines[first].split()[1]
        result += lines[done:first] + body(name, name)
        done = last + 1
    result += lines[done:] + copies
    return "\n".join(result) + "\n", offsets


# Deck

def latched_state(vdd):
    """Both sides of each ring stage equal, the stages alternately low and high."""
    state = bands.start_state(vdd)
    return {node: state[f"ra{node[2:]}"] for node in bands.ring_nodes()}


def pulse_down(t_fall, vdd):
    return f"pwl(0 {vdd:.4g} {t_fall:.6g} {vdd:.4g} {t_fall + EDGE:.6g} 0)"


def deck(vdd, netlist_file, stop=STOP):
    initial = {f"xvco.{node}": value for node, value in latched_state(vdd).items()}
    initial.update({"i": vdd, "ib": vdd, "q": 0.0, "qb": 0.0})
    lines = ["* start-up of the oscillator and the quadrature divider",
             spice.header(), spice.OPTIONS + SHUNT, f".include {netlist_file}",
             "vdd vdd 0 {vdd}",
             f"vpd pd 0 {pulse_down(RELEASE, vdd)}",
             # fast stays high for the bias settle, as in the start-up sequence
             f"vfast fast 0 {pulse_down(min(FAST_END, stop), vdd)}",
             "vslow slow 0 0",
             *[f"vb{bit} b{bit} 0 {level * vdd:.4g}" for bit, level in enumerate(bands.band_bits(BAND))],
             f"vctl vctl 0 {VCTL}",
             "xbias vdd 0 pd fast nb pb nbf bias",
             "xvtoi vdd 0 nbf vctl itune vtoi",
             "xvco vdd 0 nbf itune b0 b1 b2 b3 slow op on vco",
             "xqdiv vdd 0 nb b0 b1 b2 b3 slow op on i ib q qb qdiv",
             *[f"xbuf_{node} vdd 0 {node} buf_{node} qbuf" for node in OUTPUTS],
             ".ic " + " ".join(f"v({node})={value:.4g}" for node, value in initial.items()),
             ".control", spice.WRDATA_SETUP.strip(),
             f"tran 1p {stop:.6g} 0 {MAX_STEP:.4g}",
             f"wrdata startup.txt {' '.join(WAVES)} v(nbf) v(pd)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Start times

def _after(edges, release):
    return edges[edges > release]


def vco_start_ns(t, op, vdd, release=RELEASE):
    """pd falling to the first of STEADY op periods within 2 % of the final mean, in ns.

    The final mean is that of the last STEADY periods. A ring that has not started by then,
    or has stopped again before the end, reads the run length.
    """
    edges = _after(measure.crossings(t, op, vdd / 2, "rise"), release)
    run = float(t[-1] - t[0]) * 1e9
    if edges.size < STEADY + 1:
        return run
    periods = np.diff(edges)
    final = periods[-STEADY:].mean()
    if t[-1] - edges[-1] > 3 * final:
        return run
    good = np.abs(periods / final - 1) <= PERIOD_TOLERANCE
    windows = np.lib.stride_tricks.sliding_window_view(good, STEADY).all(axis=1)
    if not windows.any():
        return run
    return float((edges[np.argmax(windows)] - release) * 1e9)


def qdiv_start_ns(t, op, out, vdd, release=RELEASE):
    """pd falling to the first of STEADY output periods locked to two op periods, in ns.

    Each output edge is placed in op periods, counted from the first op edge and interpolated
    inside the local op period, as step_lock does. Lock is a drift of less than
    qdiv_lock.PHASE_TOLERANCE over STEADY output periods after two op periods a step are
    taken off, so an output dividing by 1 or 3 never counts. A divider that is not locked
    at the end of the run reads the run length.
    """
    inputs = _after(measure.crossings(t, op, vdd / 2, "rise"), release)
    outputs = _after(measure.crossings(t, out, vdd / 2, "rise"), release)
    run = float(t[-1] - t[0]) * 1e9
    if inputs.size < 2:
        return run
    outputs = outputs[(outputs >= inputs[0]) & (outputs < inputs[-1])]
    if outputs.size < STEADY + 1:
        return run
    before = np.searchsorted(inputs, outputs, side="right") - 1
    position = before + (outputs - inputs[before]) / (inputs[before + 1] - inputs[before])
    drift = np.lib.stride_tricks.sliding_window_view(position, STEADY + 1)
    drift = drift - 2 * np.arange(STEADY + 1)
    locked = np.ptp(drift, axis=1) < qdiv_lock.PHASE_TOLERANCE
    stopped = t[-1] - outputs[-1] > 3 * (outputs[-1] - outputs[-2])
    if stopped or not locked[-1]:
        return run
    return float((outputs[np.argmax(locked)] - release) * 1e9)


def figures(table, vdd, release=RELEASE):
    missing = [name for name in ("time", *WAVES) if name not in table]
    if missing:
        raise StartupError(f"start-up run lacks {', '.join(missing)}")
    t = table["time"]
    return {"vco_start_ns": vco_start_ns(t, table["v(op)"], vdd, release),
            "qdiv_start_ns": qdiv_start_ns(t, table["v(op)"], table["v(i)"], vdd, release)}


# Run

def measure_startup(folder, seed=SEED, stop=STOP):
    """Both start times at this corner, with the seed and the ngspice CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spice.corner_value("vdd")
    netlist, offsets = mismatch(spice.netlist(), seed=seed)
    (folder / "mismatch.sp").write_text(netlist)
    (folder / "offsets.txt").write_text("".join(f"{name} {value * 1e3:.4f} mV\n"
                                                for name, value in offsets.items()))

    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = spice.run(deck(vdd, "mismatch.sp", stop), folder, "startup")
    cpu = bands.spice_cpu(started)
    if "IC on non-existent node" in log:
        raise StartupError("an .ic names a node the deck does not have")

    table = spice.read_table(folder / "startup.txt")
    if table["time"][-1] < stop * (1 - 1e-6):
        raise StartupError(f"start-up run stops at {table['time'][-1] * 1e9:.2f} ns")
    result = figures(table, vdd)
    result.update({"seed": seed, "devices": len(offsets), "cpu_s": cpu})
    return result
