"""Quadrature bench: the four loaded phases behind the transistor oscillator, divider, release gate and buffers."""

import math
import re
from pathlib import Path

import numpy as np

from fabricpll import bands, loop, measure, quadrature, spice, startup
from fabricpll.buffers import PHASES
from fabricpll.measure import MeasureError

SEEDS = tuple(range(1, 21))
RATIO = 18
NOMINAL_RATIOS = (14, 16)
TARGETS = bands.RATIOS

# every device of these draws its own offset; qbuf_P drives output P, qtap_P is the tap or dummy on P
MISMATCHED = ("vco", "qdiv", *quadrature.copy_names())

# The search runs the blocks bench's short band plan on three points of the window. Between
# them it interpolates as the blocks bench does over its five, so the band it picks and the
# vctl it gives are those of the whole table wherever they lie inside the window.
SEARCH_POINTS = (bands.WINDOW[0], bands.MIDDLE, bands.WINDOW[1])
SEARCH_ROUNDS = 4
# first guesses, the typical corner's picks; a band that misses the target moves the next guess
# by the bands' usual step
FIRST_GUESS = {14: 3, 16: 5, 18: 8}
BAND_STEP = 1.05

# vctl reaches the oscillator through the loop filter, held as the pump holds it in lock
PUMP_OHMS = 1e6

# A seed's offsets move the oscillator by up to 5 % at a fixed vctl (seed 3 at typical, 4.283
# against 4.497 GHz), so each seed is probed on the oscillator and divider alone and vctl is
# moved by the probe's error over the band's slope. The main run must then land within
# FREQUENCY_TOLERANCE of the target, or it runs again with vctl from the secant of the two.
PROBE_START = 0.3e-9
PROBE_PERIODS = 2
FREQUENCY_TOLERANCE = 0.002
CORRECTIONS = 2
VCTL_LIMITS = (0.18, 0.52)

# The quarters are steady from the first output cycles after the ring's kick, so the main run
# judges two output cycles from 0.3 ns on. At typical, seed 3, they read within 0.07 degrees of
# four cycles from 0.5 ns, and each cycle scatters by about 0.1 degrees with the time step.
# 3 ps moved the quarters by up to 0.06 degrees for 9 % less CPU, 4 ps by up to 0.3 degrees.
MAIN_START = 0.3e-9
MAIN_CYCLES = 2
TAIL = 40e-12
MAX_STEP = 2.5e-12
# At the fast corner seed 1's main run stopped with a time step too small at 1.18 ns at 2.5 and
# 3 ps and ran through at 2 ps, so a run that stops so goes again at 2 ps.
FALLBACK_STEP = 2e-12

WAVES = ("v(op)",) + tuple(f"v(y{phase})" for phase in PHASES)
PROBE_WAVES = ("v(op)",)
TABLE = "phases.txt"
PROBE_TABLE = "probe.txt"


class QuadratureError(RuntimeError):
    pass


# Netlist

def seeded_netlist(seed, text=None, sigma=None, keep=MISMATCHED):
    """The leaf cells with the copies of the release gate and buffers, offsets drawn for seed (none for 0).

    Every offset is drawn as for the whole set, and those of cells outside keep are then taken
    out again, so a cell keeps the same offsets in a design run that shares out the error.
    """
    text = spice.netlist() if text is None else text
    text = text + quadrature.copies(text)
    if seed == 0:
        return text
    unknown = sorted(set(keep) - set(MISMATCHED))
    if unknown:
        raise QuadratureError(f"no such mismatched cell: {', '.join(unknown)}")
    sigma = spice.corner_value("vt_sigma_1fin") if sigma is None else sigma
    seeded, _ = startup.mismatch(text, cells=MISMATCHED, seed=seed, sigma=sigma)
    dropped = [cell for cell in MISMATCHED if cell not in keep]
    return without_offsets(seeded, dropped) if dropped else seeded


def without_offsets(text, cells):
    """The text with delvtrand taken off every device of the named cells and of their inner copies."""
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            name = words[1]
            inside = any(name == cell or f"_{cell}_x" in name for cell in cells)
        elif words[:1] and words[0].lower() == ".ends":
            inside = False
        elif inside and line[:1] in ("N", "n"):
            line = re.sub(r"\s+delvtrand=\S+", "", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


# Decks

def _supplies(band, vctl, vdd):
    bits = bands.band_bits(band)
    return ["vdd vdd 0 {vdd}", "vpd pd 0 0", "vfast fast 0 0", f"vslow slow 0 {vdd:.4g}",
            "vpreset preset 0 0",
            *[f"vb{bit} b{bit} 0 {level * vdd:.4g}" for bit, level in enumerate(bits)],
            f"vpump pump 0 {vctl:.6f}", f"rpump pump vctl {PUMP_OHMS:g}"]


def _core():
    return ["xbias vdd 0 pd fast nb pb nbf bias",
            "xlpf vdd 0 nb vctl preset lpf",
            "xvtoi vdd 0 nbf vctl itune vtoi",
            "xvco vdd 0 nbf itune b0 b1 b2 b3 slow op on vco",
            "xqdiv vdd 0 nb b0 b1 b2 b3 slow op on i ib q qb qdiv",
            "xtap vdd 0 i clk qtap_i", "xdumq vdd 0 q dumq qtap_q",
            "xdumib vdd 0 ib dumib qtap_ib", "xdumqb vdd 0 qb dumqb qtap_qb"]


def _start(vdd):
    """The ring kicked and the divider's first stage decided."""
    state = {f"xvco.{node}": value for node, value in bands.start_state(vdd).items()}
    return state | {"i": vdd, "ib": 0.0}


def inner_nodes(text, cell):
    """The nodes of a subcircuit's devices that are not its ports."""
    body = quadrature.subcircuit(text, cell).splitlines()
    ports = set(body[0].split()[2:])
    nodes = set()
    for line in body[1:-1]:
        words = line.split(";")[0].split()
        if words and words[0][:1] in ("N", "n"):
            nodes.update(words[1:5])
        elif words and words[0][:1] in ("C", "c", "R", "r"):
            nodes.update(words[1:3])
    return sorted(nodes - ports - {"0"})


def released_state(vdd, text):
    """The gate's flops released, both latches of each set as the running gate holds them, both
    clock buffers settled low and the feedback divider held in reset.

    Every inner node of the feedback divider is held at 0 V for the operating point, its output
    stage as reset leaves it. Left free, its dynamic nodes stopped the operating point at the
    slow and fast corners, and the divider's own operating point fails at fast.
    """
    flops = {flop: vdd for flop in ("sync", "en_i", "en_q", "en_ib", "en_qb")} | {"refsync": 0.0, "refen": 0.0}
    state = {f"xrel.{flop}{half}": value for flop, value in flops.items() for half in ("", "_m")}
    state |= {f"xtspc.{node}": 0.0 for node in inner_nodes(text, "tspc")}
    return state | {"xtspc.fbn": vdd, "fb": 0.0, "xfbbuf.mid": vdd, "fbb": 0.0,
                    "ref": 0.0, "xrefbuf.mid": vdd, "refb": 0.0}


def ic_lines(state):
    """.ic lines for {node: volts}, sixteen nodes a line."""
    nodes = sorted(state.items())
    return [".ic " + " ".join(f"v({node})={value:.6g}" for node, value in nodes[k:k + 16])
            for k in range(0, len(nodes), 16)]


# nodes the deck's own sources drive, which take no .nodeset
DRIVEN = ("vdd", "pd", "fast", "slow", "preset", "b0", "b1", "b2", "b3", "pump", "rel", "byp", "fbsync",
          "s0", "s1", "refsrc")


def operating_point(log, run="run"):
    """{node: volts} of the table ngspice prints as its initial transient solution, branch
    currents left out. A log without the table, or with a line in it that is not a node and a
    finite voltage, fails."""
    lines = log.splitlines()
    try:
        start = lines.index("Initial Transient Solution")
        header = next(index for index in range(start, len(lines)) if lines[index].split() == ["Node", "Voltage"])
    except (ValueError, StopIteration):
        raise QuadratureError(f"the {run}'s log holds no initial transient solution") from None
    found = {}
    for line in lines[header + 2:]:
        words = line.split()
        if not words:
            break
        try:
            if len(words) != 2:
                raise ValueError
            value = float(words[1])
        except ValueError:
            raise QuadratureError(f"the {run}'s operating point has a garbled line: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise QuadratureError(f"the {run}'s operating point gives {words[0]} as {words[1]}")
        if "#" not in words[0]:
            found[words[0].lower()] = value
    if not found:
        raise QuadratureError(f"the {run}'s operating point table is empty")
    return found


def nodeset(guess, start):
    """.nodeset lines for the nodes of an earlier run's operating point that no source drives and
    start ({node: volts} of the .ic) does not hold."""
    held = set(start)
    nodes = [(node, value) for node, value in sorted(guess.items()) if node not in DRIVEN and node not in held]
    return [".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in nodes[k:k + 16])
            for k in range(0, len(nodes), 16)]


def save_line(vectors):
    if not vectors:
        raise QuadratureError("a run must save the vectors it writes")
    return "save " + " ".join(vectors)


def _control(stop, step, table, waves):
    return [".control", spice.WRDATA_SETUP.strip(), save_line(waves),
            f"tran {step / 4:.4g} {stop:.6e} 0 {step:.4g}",
            f"wrdata {table} {' '.join(waves)}", ".endc", ".end"]


def probe_stop(target_ghz):
    """PROBE_PERIODS whole periods of op after its first rise past PROBE_START, with room for a
    seed 5 % slow."""
    return PROBE_START + (PROBE_PERIODS + 1.3) * 1.05 / (target_ghz * 1e9)


def probe_deck(text, band, vctl, vdd, target_ghz, step=MAX_STEP, guess=None):
    """The oscillator and divider with their taps and dummies, for op's frequency at one vctl."""
    start = _start(vdd)
    lines = [f"* quadrature probe, band {band}, vctl {vctl:.4f} V", spice.header(), spice.OPTIONS, text,
             *_supplies(band, vctl, vdd), *_core(),
             *[f"cw_{node} {node} 0 {{cwire*cscale}}" for node in ("clk", "dumq", "dumib", "dumqb")],
             *ic_lines(start), *nodeset(guess or {}, start),
             *_control(probe_stop(target_ghz), step, PROBE_TABLE, PROBE_WAVES)]
    return "\n".join(lines) + "\n"


def main_stop(target_ghz):
    """yi's first rise after MAIN_START, MAIN_CYCLES periods, and qb's last period with its fall."""
    return MAIN_START + (MAIN_CYCLES + 1.9) * 2 / (target_ghz * 1e9) + TAIL


def main_deck(text, band, vctl, vdd, ratio, step=MAX_STEP, guess=None):
    """The whole quadrature path in lock, released, each output on its 20 fF.

    guess, an earlier run's operating point, is given as .nodeset for the nodes the start leaves free.
    """
    s1, s0 = loop.RATIO_SELECT[ratio]
    state = _start(vdd) | released_state(vdd, text)
    lines = [f"* quadrature path, band {band}, ratio {ratio}, vctl {vctl:.4f} V", spice.header(), spice.OPTIONS,
             text, *_supplies(band, vctl, vdd),
             f"vrel rel 0 {vdd:.4g}", "vbyp byp 0 0",

             # the feedback divider leaves reset at once
             f"vfbsync fbsync 0 pwl(0 {vdd:.4g} 50p {vdd:.4g} 70p 0)",
             f"vs0 s0 0 {s0 * vdd:.4g}", f"vs1 s1 0 {s1 * vdd:.4g}",

             # the judged cycles lie between two reference edges, so the pin is held low
             "vref refsrc 0 0", "rref refsrc ref 1000", "cw_ref ref 0 {cwire*cscale}",
             "xrefbuf vdd 0 ref refb qbuf",
             *_core(),
             "xrel vdd 0 rel byp refb i ib q qb gi gib gq gqb release_mc",
             *[f"xbuf{phase} vdd 0 g{phase} y{phase} qbuf_{phase}" for phase in PHASES],
             *[f"cload_{phase} y{phase} 0 {{cload}}" for phase in PHASES],

             # the tap's own load, the feedback divider and its buffer towards the detector
             "xtspc vdd 0 fbsync clk s0 s1 fb tspc", "xfbbuf vdd 0 fb fbb qbuf", "cw_fbb fbb 0 {cwire*cscale}",
             *[f"cw_{node} {node} 0 {{cwire*cscale}}" for node in ("dumq", "dumib", "dumqb")],
             *ic_lines(state), *nodeset(guess or {}, state),
             *_control(main_stop(TARGETS[ratio]), step, TABLE, WAVES)]
    return "\n".join(lines) + "\n"


# Measurements

def _columns(data, names):
    missing = [name for name in ("time", *names) if name not in data]
    if missing:
        raise MeasureError("waveform has no " + ", ".join(missing))
    return measure._check(data["time"], data[names[0]])[0]


def op_frequency_ghz(data, vdd, start, stop=None):
    """op's mean frequency over its whole periods from start to stop, in GHz."""
    t = _columns(data, ("v(op)",))
    rises = measure.crossings(t, data["v(op)"], vdd / 2, "rise")
    rises = rises[(rises >= start) & (rises <= (t[-1] if stop is None else stop))]
    if rises.size < 3:
        raise MeasureError(f"{rises.size} rising edges of op after {start * 1e9:.3f} ns, at least 3 needed")
    return measure.frequency(rises) / 1e9


def phase_figures(data, vdd, start, cycles=MAIN_CYCLES):
    """Quarter errors and duty cycles of the four outputs over cycles whole periods from start.

    Each phase is judged over its own cycles periods from its first rise at least an eighth of a
    period past its nominal place behind yi's first rise after start. The window's first and
    last halves are judged apart too, and their largest difference is returned as its change.
    """
    cycles = measure._cycles(cycles)
    if cycles < 2 or cycles % 2:
        raise MeasureError(f"cycles must be even and at least 2, not {cycles}")
    t = _columns(data, tuple(f"v(y{phase})" for phase in PHASES))
    edges = {phase: {kind: measure.crossings(t, data[f"v(y{phase})"], vdd / 2, kind) for kind in ("rise", "fall")}
             for phase in PHASES}
    lead = edges["i"]["rise"]
    lead = lead[lead >= start]
    if lead.size < 2:
        raise MeasureError(f"{lead.size} rising edges of yi after {start * 1e9:.3f} ns, at least 2 needed")
    period = lead[1] - lead[0]

    # each phase's own rises, cycles periods from its place
    rises = {}
    for index, phase in enumerate(PHASES):
        own = edges[phase]["rise"]
        own = own[own >= lead[0] + (index / 4 - 1 / 8) * period]
        if own.size < cycles + 1:
            raise MeasureError(f"{own.size} rising edges of y{phase} in the window, {cycles + 1} needed")
        rises[phase] = own[:cycles + 1]

    def judged(first, last):
        spans = {}
        for a, b in zip(PHASES, PHASES[1:] + PHASES[:1]):
            spans[f"{a}_{b}"] = float(np.mean(measure.phases_deg(rises[a][first:last + 1],
                                                                 edges[b]["rise"], 90.0)) - 90.0)
        return spans

    duty = {}
    for phase in PHASES:
        falls = edges[phase]["fall"]
        own = rises[phase]
        duty[phase] = measure.duty_cycle(own, falls[(falls > own[0]) & (falls < own[-1])])
    quarter = judged(0, cycles)
    early, late = judged(0, cycles // 2), judged(cycles // 2, cycles)
    spread = rises["i"]
    return {"quarter_deg": quarter, "duty_pct": duty,
            "change_deg": max(abs(early[key] - late[key]) for key in quarter),
            "output_ghz": cycles / (spread[-1] - spread[0]) / 1e9}


def worst_quarter(quarter):
    """(magnitude, signed value, spacing) of the largest quarter error."""
    if not quarter:
        raise MeasureError("no quarter errors")
    values = {key: measure._number(value, f"quarter {key}") for key, value in quarter.items()}
    key = max(values, key=lambda name: abs(values[name]))
    return abs(values[key]), values[key], key


def summarize(runs):
    """Worst I/Q error and duty over runs ({"seed", "quarter_deg", "duty_pct", ...}), with the seeds' spread.

    Runs with seed 0 (the nominal ones) count towards the worst but not towards the samples.
    """
    if not runs:
        raise MeasureError("no runs to sum up")
    for run in runs:
        values = [*run["quarter_deg"].values(), *run["duty_pct"].values(), run["change_deg"]]
        if not values or not all(np.isfinite(values)):
            raise MeasureError(f"a figure of seed {run['seed']} at ratio {run.get('ratio', RATIO)} is not finite")
    seeded = [run for run in runs if run["seed"] != 0]
    worst = max(runs, key=lambda run: worst_quarter(run["quarter_deg"])[0])
    magnitude, signed, spacing = worst_quarter(worst["quarter_deg"])
    low = min(runs, key=lambda run: min(run["duty_pct"].values()))
    high = max(runs, key=lambda run: max(run["duty_pct"].values()))
    quarter = [value for run in seeded for value in run["quarter_deg"].values()]
    duty = [value for run in seeded for value in run["duty_pct"].values()]
    return {"iq_error_deg": magnitude, "iq_error_signed_deg": signed, "iq_error_spacing": spacing,
            "iq_error_seed": worst["seed"], "iq_error_ratio": worst.get("ratio", RATIO),
            "duty_min_pct": min(low["duty_pct"].values()), "duty_min_seed": low["seed"],
            "duty_max_pct": max(high["duty_pct"].values()), "duty_max_seed": high["seed"],
            "samples": len(seeded),
            "quarter_sigma_deg": float(np.std(quarter)) if quarter else float("nan"),
            "duty_sigma_pct": float(np.std(duty)) if duty else float("nan"),
            "change_max_deg": max(run["change_deg"] for run in runs)}


# Band search

def next_band(curve, band, target):
    """The band to measure next for a target, from one band's curve at SEARCH_POINTS: its neighbour
    on the target's side where the band reaches the target, else a jump by the usual step."""
    middle = curve[SEARCH_POINTS.index(bands.MIDDLE)]
    if curve[0] <= target <= curve[-1]:
        return band + 1 if target >= middle else band - 1
    steps = round(math.log(target / middle) / math.log(BAND_STEP)) or (1 if target > middle else -1)
    return band + steps


def pick(curves, target):
    """The search's pick from measured curves: (band, vctl) with vctl nearest the middle, or None
    until the bands either side of the target's middle are both measured."""
    middle_index = SEARCH_POINTS.index(bands.MIDDLE)
    below = [band for band, curve in curves.items() if curve[middle_index] <= target]
    above = [band for band, curve in curves.items() if curve[middle_index] > target]
    if not below or not above:
        return None
    low, high = max(below), min(above)
    if high != low + 1:
        return None
    found = []
    for band in (low, high):
        vctl = bands.lock_point(curves[band], SEARCH_POINTS, target)
        if vctl is not None:
            found.append((abs(vctl - bands.MIDDLE), band, vctl))
    if not found:
        raise QuadratureError(f"neither band {low} nor {high} reaches {target} GHz inside the window")
    _, band, vctl = min(found)
    return band, vctl


def slope(curve, vctl):
    """The band's gain (GHz/V) on the segment of SEARCH_POINTS that holds vctl."""
    index = min(max(int(np.searchsorted(SEARCH_POINTS, vctl)) - 1, 0), len(SEARCH_POINTS) - 2)
    return (curve[index + 1] - curve[index]) / (SEARCH_POINTS[index + 1] - SEARCH_POINTS[index])


def search_deck(todo, vdd):
    """The blocks bench's short band deck for the bands in todo, saving only the vectors it writes."""
    lines = bands.deck(todo, SEARCH_POINTS, vdd, short=True).splitlines()
    written = []
    for line in lines:
        words = line.split()
        if words[:1] == ["wrdata"]:
            written += [vector for vector in words[2:] if vector not in written]
    if ".control" not in lines:
        raise QuadratureError("the band deck has no control section")
    place = lines.index(".control") + 1
    return "\n".join([*lines[:place], save_line(written), *lines[place:]]) + "\n"


def search(folder, vdd, ratios, report=print):
    """{ratio: {band, vctl, gain_ghz_per_v}} from band runs on the unmismatched cells, and the curves."""
    folder = Path(folder)
    curves, picks = {}, {}
    wanted = {ratio: FIRST_GUESS[ratio] for ratio in ratios}
    for round_index in range(SEARCH_ROUNDS):
        todo = sorted({band for band in wanted.values() if band not in curves})
        for band in todo:
            if not 0 <= band <= 15:
                raise QuadratureError(f"the search asks for band {band}, outside 0 to 15")
        if todo:
            place = folder / f"round{round_index}"
            spice.run(search_deck(todo, vdd), place, "bands")
            for band in todo:
                table = spice.read_table(place / f"band{band}.txt")
                curve, _ = bands.band_figures(table, SEARCH_POINTS, vdd, band)
                curves[band] = list(bands.check_curve(band, curve, SEARCH_POINTS))
                report(f"search: band {band} " + " ".join(f"{v:.4f}" for v in curves[band]) + " GHz")
        wanted = {}
        for ratio in ratios:
            if ratio in picks:
                continue
            target = TARGETS[ratio]
            found = pick(curves, target)
            if found:
                band, vctl = found
                picks[ratio] = {"band": band, "vctl": vctl, "gain_ghz_per_v": slope(curves[band], vctl)}
                continue
            nearest = min(curves, key=lambda band: abs(curves[band][1] - target))
            step = next_band(curves[nearest], nearest, target)
            while step in curves:
                step += 1 if step > nearest else -1
            wanted[ratio] = step
        if not wanted:
            return picks, curves
    raise QuadratureError(f"the search did not settle in {SEARCH_ROUNDS} rounds: {sorted(curves)}")


# Runs

def probe(folder, text, band, vctl, vdd, target, guess=None):
    """op's frequency at vctl, the probe's operating point and whether it took the fallback step."""
    def attempt(place, step):
        log = spice.run(probe_deck(text, band, vctl, vdd, target, step=step, guess=guess), place, "probe")
        return (op_frequency_ghz(spice.read_table(Path(place) / PROBE_TABLE), vdd, PROBE_START),
                operating_point(log, "probe"))

    (ghz, point), stopped, _ = spice.with_fallback(attempt, folder, MAX_STEP, FALLBACK_STEP)
    return ghz, point, stopped is not None


def main_run(folder, text, band, vctl, vdd, ratio, guess):
    """The main run's table, its operating point and whether it took the fallback step."""
    def attempt(place, step):
        log = spice.run(main_deck(text, band, vctl, vdd, ratio, step=step, guess=guess), place, "main")
        return spice.read_table(Path(place) / TABLE), operating_point(log, "main run")

    (data, point), stopped, _ = spice.with_fallback(attempt, folder, MAX_STEP, FALLBACK_STEP)
    return data, point, stopped is not None


def set_vctl(vctl, error_ghz, gain):
    if not gain > 0:
        raise QuadratureError(f"the oscillator's gain must be positive to set vctl, not {gain:.4g} GHz/V")
    value = vctl - error_ghz / gain
    if not VCTL_LIMITS[0] <= value <= VCTL_LIMITS[1]:
        raise QuadratureError(f"vctl would leave the pump's compliance: {value:.4f} V")
    return value


def run_one(folder, seed, ratio, pick_entry, vdd, text=None, report=print, keep=MISMATCHED, guesses=None):
    """One seed (or the nominal run, seed 0) at one ratio: probe, vctl set, main run and its figures.

    guesses holds another run's operating points of the probe and main decks ({"probe", "main"})
    as .nodeset, which takes most of the Newton steps off. Without a main one the main run
    starts from the run's own probe. The run's own points are returned in figures.
    """
    folder = Path(folder)
    guesses = guesses or {}
    points = {}
    fallbacks = 0
    text = seeded_netlist(seed, text, keep=keep)
    target = TARGETS[ratio]
    band, gain = pick_entry["band"], pick_entry["gain_ghz_per_v"]

    # The search ran the same cells, so the nominal run starts at its vctl.
    if seed == 0:
        tried, vctl = [], pick_entry["vctl"]
    else:
        ghz, points["probe"], fell = probe(folder, text, band, pick_entry["vctl"], vdd, target,
                                           guesses.get("probe"))
        fallbacks += fell
        tried = [(pick_entry["vctl"], ghz)]
        vctl = set_vctl(tried[0][0], tried[0][1] - target, gain)
    for attempt in range(CORRECTIONS + 1):
        data, points["main"], fell = main_run(folder, text, band, vctl, vdd, ratio,
                                              guesses.get("main") or points.get("probe"))
        fallbacks += fell
        ghz = op_frequency_ghz(data, vdd, MAIN_START)
        tried.append((vctl, ghz))
        if abs(ghz / target - 1) <= FREQUENCY_TOLERANCE:
            break
        if attempt == CORRECTIONS:
            raise QuadratureError(f"seed {seed}: op at {ghz:.4f} GHz after {CORRECTIONS} corrections of vctl")
        if len(tried) == 1:
            vctl = set_vctl(vctl, ghz - target, gain)
            continue
        (v1, f1), (v2, f2) = tried[-2:]
        vctl = set_vctl(v2, f2 - target, (f2 - f1) / (v2 - v1) if v2 != v1 else gain)
    figures = phase_figures(data, vdd, MAIN_START)
    probed = seed != 0
    figures |= {"seed": seed, "ratio": ratio, "band": band, "vctl": vctl, "op_ghz": ghz,
                "corner": spice.corner_name(), "vdd": vdd,
                "probe_ghz": tried[0][1] if probed else None, "main_runs": len(tried) - probed,
                "fallbacks": fallbacks, "operating_points": points}
    start = f" (probe {tried[0][1]:.4f} GHz at {tried[0][0]:.4f} V)" if probed else ""
    report(f"ratio {ratio} seed {seed:2d}: band {band} vctl {vctl:.4f} V, op {ghz:.4f} GHz{start}, quarters "
           + " ".join(f"{v:+.3f}" for v in figures["quarter_deg"].values()) + " deg, duty "
           + " ".join(f"{v:.3f}" for v in figures["duty_pct"].values()) + " %")
    return figures


# Plot

def plot_phases(data, vdd, run, path):
    """The four outputs over the judged window, in output periods from yi's first judged rise."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    t = _columns(data, tuple(f"v(y{phase})" for phase in PHASES))
    lead = measure.crossings(t, data["v(yi)"], vdd / 2, "rise")
    lead = lead[lead >= MAIN_START]
    if lead.size < 3:
        raise MeasureError("too few rises of yi to plot")
    period = lead[1] - lead[0]
    inside = (t >= lead[0] - 0.1 * period) & (t <= lead[0] + 2.4 * period)
    figure, axes = plt.subplots(figsize=(5.2, 3.0), dpi=110)
    for offset, phase in enumerate(PHASES):
        axes.plot((t[inside] - lead[0]) / period, data[f"v(y{phase})"][inside] + 0.9 * vdd * (3 - offset),
                  linewidth=0.9, label=f"y{phase}")
    axes.set_yticks([0.9 * vdd * (3 - k) + vdd / 2 for k in range(4)], [f"y{p}" for p in PHASES])
    axes.set_xlabel("time (output periods)")
    name = f"seed {run['seed']}" if run["seed"] else "nominal"
    worst, signed, spacing = worst_quarter(run["quarter_deg"])
    axes.set_title(f"{run['corner']}, {TARGETS[run['ratio']] / 2:.2f} GHz out, {name}: "
                   f"{spacing.replace('_', ' to ')} {signed:+.2f} deg (transistors)", fontsize=8)
    axes.tick_params(labelsize=8)
    axes.grid(axis="x", linewidth=0.3)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def run_all(folder, picks, vdd, seeds=SEEDS, ratios=(RATIO, *NOMINAL_RATIOS), report=print, keep=MISMATCHED):
    """Every seed at RATIO and a nominal run at each other ratio, each in a folder of its own.

    The runs go as up to bands.BAND_WORKERS ngspice processes at once on spare cores only
    (bands.workers), so a full machine runs them one by one.
    """
    from concurrent.futures import ThreadPoolExecutor

    folder = Path(folder)
    text = spice.netlist()
    jobs = [(folder / f"seed{seed}", seed, RATIO) for seed in seeds]
    jobs += [(folder / f"nominal_r{ratio}", 0, ratio) for ratio in ratios if ratio != RATIO]
    if not jobs:
        raise QuadratureError("no seeds and no nominal runs to make")

    # The first seed runs alone, and every later probe and main run starts from the first
    # seed's own. A main run started from its own probe's point stepped gmin every time, and
    # from the first seed's main run it does not at ratio 18, with the quarters within 0.01 degrees.
    first = run_one(*jobs[0], picks[jobs[0][2]], vdd, text, report, keep)
    guesses = first["operating_points"]
    with ThreadPoolExecutor(max_workers=bands.workers()) as pool:
        rest = list(pool.map(lambda job: run_one(job[0], job[1], job[2], picks[job[2]], vdd, text, report, keep,
                                                 guesses), jobs[1:]))
    runs = [first, *rest]
    for run in runs:
        run.pop("operating_points")
    return runs


def replot(folder, path):
    """plot_phases of the worst seed at RATIO in a finished run's folder (its runs.json and tables)."""
    folder = Path(folder)
    import json

    runs = [run for run in json.loads((folder / "runs.json").read_text()) if run["ratio"] == RATIO and run["seed"]]
    if not runs:
        raise MeasureError(f"{folder / 'runs.json'} holds no seeded run at ratio {RATIO}")
    worst = max(runs, key=lambda run: worst_quarter(run["quarter_deg"])[0])
    table = spice.read_table(folder / f"seed{worst['seed']}" / TABLE)
    plot_phases(table, worst["vdd"], worst, path)
