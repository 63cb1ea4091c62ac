"""Start-up of the oscillator and the quadrature divider from their latched states (transistors)."""

import math
import os
import re
import resource
import subprocess
import time
from pathlib import Path

import numpy as np

from fabricpll import bands, measure, qdiv_lock, spice

BAND = 7
VCTL = 0.35
SEED = 1
MISMATCHED = ("vco", "qdiv")

# transient plan, in seconds
RELEASE = 2e-9
# bias settle: fast falls this long after pd
SETTLE = 256e-9
# A ring that never starts reads the run's length after pd falls, so the longest run goes
# past the rows' 256 ns.
LONGEST = 264e-9
FIRST_CHECK = 16e-9
CHECK_EVERY = 4e-9
# A ring with no op edge this long after pd falls goes to the long run.
GIVE_UP = 40e-9
EDGE = 20e-12

# Fixed steps, because ngspice's truncation estimate never shortens the step on an edge
# here (the default charge tolerance is a hundred times a wire load's charge). op and on
# switch in 1.5 ps at ff and 3.3 ps at ss. At ff, 3.5 and 4 ps stopped with a time step too
# small early in the start, and once the iteration fails no smaller step recovers. At ss,
# 4 and 5 ps ran through.
STEPS = {"tt": 2.5e-12, "ff": 2.5e-12, "ss": 4e-12}
# The long run takes the settle bench's step control: a charge tolerance far below a wire
# load's charge, so the step shortens on every edge and grows where nothing moves.
LONG_OPTIONS = ".option chgtol=1e-16 trtol=1"
LONG_STEP = 20e-12

# The reference run starts with the bias at its operating point and fast high, as at the end
# of bias settle, and the ring kicked apart; the period is read over its last window.
REFERENCE_STOP = 4e-9
REFERENCE_WINDOW = 2.5e-9
REFERENCE_EDGES = 6

# With pd high every current of the vco and qdiv is cut, so the ring's source nodes, the
# kick stack that is off and the divider's idle unit cells hold only leakage. At slow_cold
# that operating point converges only with a shunt on every node, so it is solved once
# with this one, and the runs start from it with every node held by .ic, which adds no
# leak to the transient. The shunt moves those nodes' start by up to 32 mV at typical, and
# from the shunt-free start there the bench read 30.59 and 17.32 ns against 30.83 and 17.32.
POWER_DOWN_SHUNT = ".option rshunt=1e10"

# start criteria
STEADY = 10
CONFIRM = 5
PERIOD_TOLERANCE = 0.02

OUTPUTS = qdiv_lock.OUTPUTS
WAVES = ("v(op)", "v(i)")
PROBES = WAVES + ("v(nbf)",)
DRIVEN = ("vdd", "pd", "fast", "slow", "vctl", "b0", "b1", "b2", "b3")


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


# Decks

def latched_state(vdd):
    """Both sides of each ring stage equal, the stages alternately low and high."""
    state = bands.start_state(vdd)
    return {node: state[f"ra{node[2:]}"] for node in bands.ring_nodes()}


def pulse_down(t_fall, vdd):
    return f"pwl(0 {vdd:.4g} {t_fall:.6g} {vdd:.4g} {t_fall + EDGE:.6g} 0)"


def _blocks(netlist_text):
    """Bias, vtoi, vco and qdiv as in the top level, each divider output loaded as there."""
    return ["xbias vdd 0 pd fast nb pb nbf bias",
            "xvtoi vdd 0 nbf vctl itune vtoi",
            "xvco vdd 0 nbf itune b0 b1 b2 b3 slow op on vco",
            "xqdiv vdd 0 nb b0 b1 b2 b3 slow op on i ib q qb qdiv",
            *qdiv_lock.load_lines(netlist_text)]


def _controls(vdd):
    return ["vslow slow 0 0",
            *[f"vb{bit} b{bit} 0 {level * vdd:.4g}" for bit, level in enumerate(bands.band_bits(BAND))],
            f"vctl vctl 0 {VCTL}"]


def _initial_lines(values, per_line=6):
    items = [f"v({node})={value:.6g}" for node, value in values.items()]
    return [".ic " + " ".join(items[index:index + per_line]) for index in range(0, len(items), per_line)]


def _start_up_lines(vdd, netlist_file, netlist_text, title, options, stop):
    """pd falls at RELEASE and fast falls SETTLE later, as in the start-up sequence."""
    return [f"* {title}", spice.header(), spice.OPTIONS + options, f".include {netlist_file}",
            "vdd vdd 0 {vdd}",
            f"vpd pd 0 {pulse_down(RELEASE, vdd)}",
            f"vfast fast 0 {pulse_down(min(RELEASE + SETTLE, stop), vdd)}",
            *_controls(vdd), *_blocks(netlist_text)]


def power_down_deck(vdd, netlist_file, netlist_text):
    """The start-up deck's operating point, pd high, ring latched and divider equal, with the shunt."""
    initial = {f"xvco.{node}": value for node, value in latched_state(vdd).items()}
    initial.update({"i": vdd, "ib": vdd, "q": 0.0, "qb": 0.0})
    lines = _start_up_lines(vdd, netlist_file, netlist_text, "start-up state with pd high",
                            POWER_DOWN_SHUNT + "\n", RELEASE)
    lines += [*_initial_lines(initial),
              ".control", spice.WRDATA_SETUP.strip(), "tran 0.1p 0.2p 0 0.1p",
              "wrdata state.txt all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def state_values(table):
    """Node voltages at t = 0 of the power-down run, without the driven and inner device nodes."""
    values = {name: float(column[0]) for name, column in table.items()
              if name != "time" and "#" not in name and "(" not in name and name not in DRIVEN}
    if not values:
        raise StartupError("the power-down run gives no node voltage")
    return values


def deck(vdd, netlist_file, netlist_text, state, stop=RELEASE + LONGEST, step=STEPS["tt"]):
    """The start-up deck from the power-down state, for a run paused at checkpoints."""
    lines = _start_up_lines(vdd, netlist_file, netlist_text,
                            "start-up of the oscillator and the quadrature divider", "", stop)
    lines += [*_initial_lines(state), f".tran 1p {stop:.6g} 0 {step:.4g}",
              ".save " + " ".join(PROBES), ".end"]
    return "\n".join(lines) + "\n"


def long_deck(vdd, netlist_file, netlist_text, state, stop=RELEASE + LONGEST):
    """The same start for a ring that has given no edge, run to the end with the long step control."""
    lines = _start_up_lines(vdd, netlist_file, netlist_text,
                            "start-up of the oscillator and the quadrature divider, whole run",
                            LONG_OPTIONS + "\n", stop)
    lines += [*_initial_lines(state), ".save " + " ".join(PROBES),
              ".control", spice.WRDATA_SETUP.strip(), f"tran 1p {stop:.6g} 0 {LONG_STEP:.4g}",
              f"wrdata startup.txt {' '.join(PROBES)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def reference_deck(vdd, netlist_file, netlist_text, step=STEPS["tt"]):
    """The same blocks at the end of bias settle: pd low, fast high, the ring kicked apart.

    Only stage 2 of the divider is pinned, because op is high at t = 0 and stage 1's
    injection device shorts i to ib.
    """
    initial = {f"xvco.{node}": value for node, value in bands.start_state(vdd).items()}
    initial.update({"q": vdd, "qb": 0.0})
    lines = ["* oscillator and divider at the end of bias settle",
             spice.header(), spice.OPTIONS, f".include {netlist_file}",
             "vdd vdd 0 {vdd}", "vpd pd 0 0", "vfast fast 0 {vdd}",
             *_controls(vdd), *_blocks(netlist_text),
             *_initial_lines(initial),
             ".control", spice.WRDATA_SETUP.strip(),
             f"tran 1p {REFERENCE_STOP:.6g} 0 {step:.4g}",
             "wrdata reference.txt v(op)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Start times

def reference_period(table, vdd, window=REFERENCE_WINDOW):
    """Mean op period over the last window of the reference run, in seconds."""
    if "time" not in table or "v(op)" not in table:
        raise StartupError("the reference run lacks time or v(op)")
    t = table["time"]
    edges = measure.crossings(t, table["v(op)"], vdd / 2, "rise")
    edges = edges[edges >= t[-1] - window]
    if edges.size < REFERENCE_EDGES:
        raise StartupError(f"the ring gives {edges.size} op edges in the reference run's last "
                           f"{window * 1e9:g} ns, so it does not run with the bias settled")
    return float(np.mean(np.diff(edges)))


def _steady_periods(t, op, vdd, period, release):
    """The op edges after release, and how many periods at the end lie within tolerance.

    A ring that has stopped (no edge in the last three periods) has none.
    """
    period = measure._number(period, "period")
    if period <= 0:
        raise StartupError(f"reference period {period} is not a period")
    edges = measure.crossings(t, op, vdd / 2, "rise")
    edges = edges[edges > release]
    if edges.size < 2 or t[-1] - edges[-1] > 3 * period:
        return edges, 0
    good = np.abs(np.diff(edges) / period - 1) <= PERIOD_TOLERANCE
    bad = np.nonzero(~good)[0]
    return edges, int(good.size - (bad[-1] + 1 if bad.size else 0))


def vco_start_ns(t, op, vdd, period, release=RELEASE):
    """pd falling to the first of the op periods that stay within 2 % of period, in ns.

    The ring has started when at least STEADY periods in a row lie within PERIOD_TOLERANCE
    of the reference period and every period after them does too, up to the end of the run.
    None when it has not (never started, never steady, or stopped again).
    """
    edges, count = _steady_periods(t, op, vdd, period, release)
    if count < STEADY:
        return None
    return float((edges[-1 - count] - release) * 1e9)


def qdiv_start_ns(t, op, out, vdd, release=RELEASE):
    """pd falling to the first of STEADY output periods locked to two op periods, in ns.

    Each output edge is placed in op periods, counted from the first op edge and interpolated
    inside the local op period, as step_lock does. Lock is a drift of less than
    qdiv_lock.PHASE_TOLERANCE over STEADY output periods after two op periods a step are
    taken off, so an output dividing by 1 or 3 never counts. None when the divider is not
    locked at the end of the run.
    """
    inputs = measure.crossings(t, op, vdd / 2, "rise")
    inputs = inputs[inputs > release]
    outputs = measure.crossings(t, out, vdd / 2, "rise")
    outputs = outputs[outputs > release]
    if inputs.size < 2:
        return None
    outputs = outputs[(outputs >= inputs[0]) & (outputs < inputs[-1])]
    if outputs.size < STEADY + 1:
        return None
    before = np.searchsorted(inputs, outputs, side="right") - 1
    position = before + (outputs - inputs[before]) / (inputs[before + 1] - inputs[before])
    drift = np.lib.stride_tricks.sliding_window_view(position, STEADY + 1)
    drift = drift - 2 * np.arange(STEADY + 1)
    locked = np.ptp(drift, axis=1) < qdiv_lock.PHASE_TOLERANCE
    stopped = t[-1] - outputs[-1] > 3 * (outputs[-1] - outputs[-2])
    if stopped or not locked[-1]:
        return None
    return float((outputs[np.argmax(locked)] - release) * 1e9)


def _columns(table):
    missing = [name for name in ("time", *WAVES) if name not in table]
    if missing:
        raise StartupError(f"start-up run lacks {', '.join(missing)}")
    return table["time"], table["v(op)"], table["v(i)"]


def decided(table, vdd, period, release=RELEASE):
    """True once the ring has held its start for CONFIRM more periods and the divider is locked."""
    t, op, out = _columns(table)
    _, count = _steady_periods(t, op, vdd, period, release)
    return count >= STEADY + CONFIRM and qdiv_start_ns(t, op, out, vdd, release) is not None


def silent(table, vdd, release=RELEASE, give_up=GIVE_UP):
    """True once the run has gone GIVE_UP past pd falling with no op edge."""
    t, op, _ = _columns(table)
    edges = measure.crossings(t, op, vdd / 2, "rise")
    return t[-1] >= release + give_up and not np.any(edges > release)


def figures(table, vdd, period, release=RELEASE):
    """Both start times; one that never came reads the run's length after pd falls."""
    t, op, out = _columns(table)
    run = float(t[-1] - release) * 1e9
    vco = vco_start_ns(t, op, vdd, period, release)
    qdiv = qdiv_start_ns(t, op, out, vdd, release)
    return {"vco_start_ns": run if vco is None else vco, "vco_started": vco is not None,
            "qdiv_start_ns": run if qdiv is None else qdiv, "qdiv_locked": qdiv is not None,
            "run_ns": run}


# Run

def run_checked(text, folder, name, stop, probes, done, first=FIRST_CHECK, every=CHECK_EVERY):
    """The deck's own transient in ngspice's pipe mode, paused every so often until done(table) or stop.

    At each pause the probes so far are written to NAME.txt and read back, and done()
    decides whether the run goes on. The log holds ngspice's whole transcript and is checked
    as spice.run checks a batch log. Returns the last table.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.spiceinit())
    (folder / f"{name}.sp").write_text(text)
    proc = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=folder, stdin=subprocess.PIPE,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    transcript = []
    pauses = iter(range(1_000_000))

    def send(*commands):
        """Send commands and read up to their own marker; False on a fatal line or an early end."""
        marker = f"fabricpll-pause-{next(pauses)}"
        start = len(transcript)
        try:
            proc.stdin.write("\n".join((*commands, f"echo {marker}")) + "\n")
            proc.stdin.flush()
        except BrokenPipeError:
            return False
        for line in proc.stdout:
            transcript.append(line)
            if line.strip() == marker:
                news = "".join(transcript[start:])
                return not any(pattern.search(news) for pattern in spice.FATAL)
        return False

    table = None
    checkpoint = first
    going = send("set noaskquit", *spice.WRDATA_SETUP.strip().splitlines(),
                 f"stop when time > {checkpoint:.6g}", "run")
    while going:
        if not send(f"wrdata {name}.txt {' '.join(probes)}"):
            break
        table = spice.read_table(folder / f"{name}.txt")
        end = float(table["time"][-1])
        if end >= stop * (1 - 1e-9) or done(table):
            break
        while checkpoint <= end:
            checkpoint += every
        going = send("delete all", f"stop when time > {checkpoint:.6g}", "resume")

    try:
        proc.stdin.write(f"echo {spice.END_MARKER}\nquit\n")
        proc.stdin.close()
    except BrokenPipeError:
        pass
    transcript.append(proc.stdout.read())
    proc.stdout.close()
    proc.wait()
    log = "".join(transcript)
    (folder / f"{name}.log").write_text(log)
    spice.check_log(log, proc.returncode)
    if table is None:
        raise StartupError(f"the {name} run wrote no table")
    return table


def max_step():
    """The fixed step for this run's process corner."""
    process = os.environ.get("SIGNOFF_PROCESS") or spice.corners()[spice.corner_name()]["process"]
    if process not in STEPS:
        raise StartupError(f"no start-up step for process '{process}'")
    return STEPS[process]


def measure_startup(folder, seed=SEED, step=None):
    """Both start times at this corner, with the reference frequency and the CPU seconds.

    The start-up run pauses every CHECK_EVERY and stops once both starts are decided. A ring
    that has given no edge by GIVE_UP is run again from the same start, whole, with the long
    step control, so that a ring that never starts reads the whole run's length.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    step = step or max_step()
    vdd = spice.corner_value("vdd")
    text = spice.netlist()
    netlist, offsets = mismatch(text, seed=seed)
    (folder / "mismatch.sp").write_text(netlist)
    (folder / "offsets.txt").write_text("".join(f"{name} {value * 1e3:.4f} mV\n"
                                                for name, value in offsets.items()))
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    begun = time.process_time()

    def run(deck_text, name):
        log = spice.run(deck_text, folder, name)
        if "IC on non-existent node" in log:
            raise StartupError(f"an .ic of the {name} run names a node the deck does not have")
        return log

    run(power_down_deck(vdd, "mismatch.sp", text), "power_down")
    state = state_values(spice.read_table(folder / "state.txt"))
    run(reference_deck(vdd, "mismatch.sp", text, step), "reference")
    period = reference_period(spice.read_table(folder / "reference.txt"), vdd)

    stop = RELEASE + LONGEST
    table = run_checked(deck(vdd, "mismatch.sp", text, state, stop, step), folder, "startup", stop,
                        PROBES, lambda table: decided(table, vdd, period) or silent(table, vdd))
    if "IC on non-existent node" in (folder / "startup.log").read_text():
        raise StartupError("an .ic of the start-up run names a node the deck does not have")
    whole = silent(table, vdd)
    if whole:
        run(long_deck(vdd, "mismatch.sp", text, state, stop), "startup_whole")
        table = spice.read_table(folder / "startup.txt")
        if table["time"][-1] < stop * (1 - 1e-9):
            raise StartupError(f"the whole start-up run stops at {table['time'][-1] * 1e9:.2f} ns")
    result = figures(table, vdd, period)
    if not (result["vco_started"] and result["qdiv_locked"]) and table["time"][-1] < stop * (1 - 1e-9):
        raise StartupError(f"start-up run stops at {result['run_ns']:.2f} ns after pd falls, "
                           "before both starts were decided")
    result.update({"seed": seed, "devices": len(offsets), "reference_ghz": 1e-9 / period,
                   "step_ps": step * 1e12, "whole_run": whole,
                   "cpu_s": bands.spice_cpu(started) + time.process_time() - begun})
    return result
