"""Ring oscillator noise sources: impulse sensitivity from charge kicks, device noise from .noise."""

import math
import resource
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from fabricpll import bands, measure, spice

KICKED = "ra1"
KICK_CHARGE = 0.5e-15
KICK_WIDTH = 5e-12
KICK_EDGE = 2e-12
KICKS = 32
# Periods from one kick to the next. With this fraction the 32 kicks fall on 24 or more
# distinct phases with no gap above 0.07 of a cycle while the ring runs within 0.2 % of the
# planned rate; further off, the run is made again at the rate it measured.
SPACING = 1.482
SETTLE = 1.0e-9
QUIET = 0.3e-9
RECOVER = 1.0  # periods after a kick before its edges are read
GUARD = 0.2  # periods before a kick whose edges are left out
MAX_STEP = 2e-12

# Sensitivity steps after the kicks: current into itune, into nbr, then vctl. The ring
# follows a current step within 0.2 ns but a vctl step, through vtoi, only after 0.5 ns.
ITUNE_STEP = 10e-6
NBR_STEP = 8e-6
VCTL_STEP = 0.02
STEP_SETTLE = (0.3e-9, 0.3e-9, 0.7e-9)
WINDOW = 0.4e-9

MIN_KICKS = 16
MAX_GAP = 0.1
MERGE = 0.01
# a first run with fewer distinct kick phases or a wider gap is made again
GOOD_KICKS = 24
GOOD_GAP = 0.07
PHASES = 24
HALF_STAGES = 7
NOISE_FREQUENCIES = (1e3, 1e9, 4)  # start, stop, points a decade
RING_NODES = tuple(f"{side}{k}" for side in ("ra", "rb") for k in range(1, 5))
EDGE_NODES = RING_NODES + ("op",)
COLUMNS = {"op": "v(op)", **{node: f"v(xvco.{node})" for node in RING_NODES},
           "itune": "v(itune)", "nbr": "v(xvco.nbr)", "supply": "i(vddo)",
           "nbd": "v(xvco.xdac.nbd)", "gate": "v(xvco.xdac.xcell1.g)",
           "core_vdd": "ring_core_vdd", "core_vss": "ring_core_vss"}

# ring core supply path: every stage's main and latch sources
CORE_SOURCES = {"vdd": ("nsp", "nlp"), "vss": ("nsn", "nln")}
# The core draws its current on edges alone, so what it takes from vdd and returns to vss
# over whole periods must agree. A wider gap means a current path the sum has missed.
CORE_BALANCE = 0.03


class NoiseError(RuntimeError):
    pass


# ---------------------------------------------------------------- kick transient

def plan(frequency):
    """Kick centres, the edge intervals between them and the step windows of one ring run."""
    period = 1.0 / frequency
    kicks = SETTLE + period * SPACING * np.arange(KICKS)
    base = (kicks[-1] + RECOVER * period, kicks[-1] + RECOVER * period + WINDOW)
    windows = [base]
    steps = []
    for settle in STEP_SETTLE:
        steps.append(windows[-1][1])
        windows.append((steps[-1] + settle, steps[-1] + settle + WINDOW))
    intervals = [(QUIET, kicks[0] - GUARD * period)]
    intervals += [(kick + RECOVER * period, following - GUARD * period)
                  for kick, following in zip(kicks[:-1], kicks[1:])]
    intervals.append(base)
    return {"period": period, "kicks": kicks, "intervals": intervals, "windows": windows,
            "steps": steps, "stop": windows[-1][1]}


def kick_wave(kicks, charge=None):
    """PWL of trapezoidal current pulses, each carrying charge, centred on the kicks."""
    charge = KICK_CHARGE if charge is None else charge
    height = charge / (KICK_WIDTH - KICK_EDGE)
    half = KICK_WIDTH / 2
    pairs = [(0.0, 0.0)]
    for centre in kicks:
        start = centre - half
        pairs += [(start, 0.0), (start + KICK_EDGE, height),
                  (start + KICK_WIDTH - KICK_EDGE, height), (start + KICK_WIDTH, 0.0)]
    return " ".join(f"{a:.6e} {b:.6e}" for a, b in pairs)


def step_wave(at, value):
    return f"0 0 {at:.6e} 0 {at + 20e-12:.6e} {value:.6e}"


def oscillator_lines(band, vctl_source, vdd, slow=True, supply="vddo"):
    """Bias, vtoi and the oscillator with the divider as its load, slow high as in lock."""
    return [f"vdd vdd 0 {{vdd}}", f"{supply} {supply} 0 {{vdd}}" if supply != "vdd" else "",
            "vpd pd 0 0", "vfast fast 0 0", f"vslow slow 0 {vdd if slow else 0:.4g}",
            *[f"vb{bit} b{bit} 0 dc {level * vdd:.4g}" for bit, level in enumerate(bands.band_bits(band))],
            vctl_source,
            "xbias vdd 0 pd fast nb pb nbf bias",
            f"xvtoi {supply} 0 nbf vctl itune vtoi",
            f"xvco {supply} 0 nbf itune b0 b1 b2 b3 slow op on vco",
            *bands.load_text()]


def core_devices(side):
    """Drain current vectors of the ring core's sources on one side (vdd or vss)."""
    return [f"@n.xvco.x{node}.{device}[ids]" for node in RING_NODES for device in CORE_SOURCES[side]]


def ring_deck(band, vctl, vdd, frequency):
    schedule = plan(frequency)
    state = bands.start_state(vdd)
    itune_at, nbr_at, vctl_at = schedule["steps"]
    source = (f"vctl vctl 0 pwl(0 {vctl:.6g} {vctl_at:.6e} {vctl:.6g} "
              f"{vctl_at + 20e-12:.6e} {vctl + VCTL_STEP:.6g})")
    lines = ["* ring impulse sensitivity and frequency sensitivities, slow high", spice.header(),
             spice.OPTIONS, spice.netlist(),
             *oscillator_lines(band, source, vdd),
             "* measurement stimuli, not part of the circuit",
             f"ikick 0 xvco.{KICKED} pwl({kick_wave(schedule['kicks'])})",
             f"iitune 0 itune pwl({step_wave(itune_at, ITUNE_STEP)})",
             f"inbr 0 xvco.nbr pwl({step_wave(nbr_at, NBR_STEP)})",
             ".ic " + " ".join(f"v(xvco.{node})={value:.4g}" for node, value in state.items()),
             ".control", spice.WRDATA_SETUP.strip(),
             "save all " + " ".join(core_devices("vdd") + core_devices("vss")),
             f"tran 0.5p {schedule['stop'] + 0.05e-9:.6e} 0 {MAX_STEP:.3g}",
             # pmos drain current is negative out of the supply
             f"let {COLUMNS['core_vdd']} = -(" + " + ".join(core_devices("vdd")) + ")",
             f"let {COLUMNS['core_vss']} = " + " + ".join(core_devices("vss")),
             "wrdata ring.txt " + " ".join(COLUMNS.values()),
             ".endc", ".end"]
    return "\n".join(line for line in lines if line) + "\n", schedule


def ring_columns(table):
    missing = [name for name in ("time", *COLUMNS.values()) if name not in table]
    if missing:
        raise NoiseError(f"ring run lacks {', '.join(missing)}")
    t = np.asarray(table["time"], dtype=float)
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise NoiseError("ring run time axis is not rising")
    columns = {key: np.asarray(table[name], dtype=float) for key, name in COLUMNS.items()}
    columns["time"] = t
    return columns


def edge_sets(columns, vdd):
    """Mid-rail crossings of every ring node and op, keyed by (node, direction)."""
    t = columns["time"]
    return {(node, direction): measure.crossings(t, columns[node], vdd / 2, direction)
            for node in EDGE_NODES if node in columns for direction in ("rise", "fall")}


# ---------------------------------------------------------------- edge timeline

def fit_timeline(edges, intervals):
    """One period, an offset for each interval and one for each kind of edge, by least squares.

    edges maps a kind (node and direction) to its crossing times. Every kind keeps a fixed
    place in the cycle, and a kick moves the offsets of the intervals after it. The edges are
    counted in periods from each kind's first edge, with the period taken first from the
    first interval alone, which must be free of kicks.
    Returns the interval offsets, the period, the kind offsets and the largest residual;
    a kind's edges in interval i lie at offsets[i] + kind offset + n period.
    """
    kinds = list(edges)
    rows = []
    for index, (start, stop) in enumerate(intervals):
        found = 0
        for number, kind in enumerate(kinds):
            times = np.asarray(edges[kind], dtype=float)
            inside = times[(times >= start) & (times <= stop)]
            rows += [(index, number, value) for value in inside]
            found += inside.size
        if found == 0:
            raise NoiseError(f"no edge between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    labels = np.array([row[0] for row in rows])
    kind = np.array([row[1] for row in rows])
    times = np.array([row[2] for row in rows])

    anchor = _anchor_period(times[labels == 0], kind[labels == 0])
    used = sorted(set(kind.tolist()))
    origin = {number: times[kind == number].min() for number in used}
    counts = np.round((times - np.array([origin[number] for number in kind])) / anchor)

    matrix = np.zeros((times.size, len(intervals) + len(used)))
    matrix[np.arange(times.size), labels] = 1.0
    matrix[:, len(intervals)] = counts
    for position, number in enumerate(used[1:]):
        matrix[kind == number, len(intervals) + 1 + position] = 1.0
    solution, *_ = np.linalg.lstsq(matrix, times, rcond=None)
    residual = float(np.max(np.abs(times - matrix @ solution)))
    kind_offsets = {kinds[used[0]]: 0.0}
    for position, number in enumerate(used[1:]):
        kind_offsets[kinds[number]] = float(solution[len(intervals) + 1 + position])
    return solution[:len(intervals)], float(solution[len(intervals)]), kind_offsets, residual


def _anchor_period(times, kind):
    """The period from one quiet interval's edges, each kind's edges counted one a period."""
    kinds = np.unique(kind)
    counts = np.zeros(times.size)
    for number in kinds:
        members = np.nonzero(kind == number)[0]
        counts[members[np.argsort(times[members])]] = np.arange(members.size)
    if not np.any(counts):
        raise NoiseError("the first interval holds no kind of edge twice")
    matrix = np.zeros((times.size, 1 + kinds.size))
    matrix[:, 0] = counts
    for position, number in enumerate(kinds):
        matrix[kind == number, 1 + position] = 1.0
    solution, *_ = np.linalg.lstsq(matrix, times, rcond=None)
    return float(solution[0])


# ---------------------------------------------------------------- sensitivity from kicks

def kick_sensitivity(edges, intervals, kicks, charge=None):
    """Phase of each kick in the kicked node's cycle (rad) and its phase shift per charge (rad/C).

    Phase zero is the kicked node's rising mid-rail crossing, placed on the fitted timeline
    of the interval before the kick, and a positive shift is an earlier edge.
    """
    kicks = np.asarray(kicks, dtype=float)
    charge = KICK_CHARGE if charge is None else charge
    if len(intervals) != kicks.size + 1:
        raise NoiseError(f"{len(intervals)} edge intervals for {kicks.size} kicks")
    offsets, fitted, kind_offsets, _ = fit_timeline(edges, intervals)
    if (KICKED, "rise") not in kind_offsets:
        raise NoiseError(f"no rising edge of the kicked node {KICKED}")
    shift = -2 * np.pi * np.diff(offsets) / fitted
    rise = kind_offsets[(KICKED, "rise")]
    phases = 2 * np.pi * (((kicks - offsets[:-1] - rise) / fitted) % 1.0)
    return phases, shift / charge, fitted


def fit_isf(phases, sensitivity):
    """The sensitivity over the cycle as a sorted table (phases in [0, 2 pi), rad/C).

    It is read through a periodic cubic spline. The sensitivity peaks near the kicked
    node's edges, and straight lines between 24 kicks cut those peaks and read its rms 1 to
    8 % low against 96 kicks at typical, where the spline came within 3 %. Kicks closer
    than MERGE of a cycle are averaged into one point first, because a spline through two
    nearly equal phases with slightly different shifts swings far off between them.
    """
    phases = np.asarray(phases, dtype=float) % (2 * np.pi)
    sensitivity = np.asarray(sensitivity, dtype=float)
    if phases.shape != sensitivity.shape or phases.ndim != 1 or not np.all(np.isfinite(sensitivity)):
        raise NoiseError("kick phases and shifts are not finite arrays of one length")
    order = np.argsort(phases)
    phases, sensitivity = _merged(phases[order], sensitivity[order])
    if phases.size < MIN_KICKS:
        raise NoiseError(f"{phases.size} kick phases are too few, at least {MIN_KICKS} are needed")
    gap = np.max(np.diff(np.concatenate((phases, [phases[0] + 2 * np.pi]))))
    if gap > 2 * np.pi * MAX_GAP:
        raise NoiseError(f"kicks leave a gap of {gap / (2 * np.pi):.2f} of a cycle")
    return np.stack((phases, sensitivity))


def coverage(table):
    """Distinct kick phases of a table and its widest gap, in cycles."""
    gaps = np.diff(np.concatenate((table[0], [table[0][0] + 2 * np.pi])))
    return table.shape[1], float(np.max(gaps) / (2 * np.pi))


def _merged(phases, values):
    """Sorted phases with every run closer than MERGE of a cycle, the wrap included, averaged."""
    limit = 2 * np.pi * MERGE
    groups = [[0]]
    for index in range(1, phases.size):
        if phases[index] - phases[groups[-1][0]] < limit:
            groups[-1].append(index)
        else:
            groups.append([index])
    unwrapped = phases.copy()
    if len(groups) > 1 and phases[groups[0][-1]] + 2 * np.pi - phases[groups[-1][0]] < limit:
        unwrapped[groups[0]] += 2 * np.pi
        groups[-1] += groups.pop(0)
    merged = np.array([np.mean(unwrapped[group]) % (2 * np.pi) for group in groups])
    means = np.array([np.mean(values[group]) for group in groups])
    order = np.argsort(merged)
    return merged[order], means[order]


def isf_value(table, phases):
    phases = np.asarray(phases, dtype=float) % (2 * np.pi)
    knots = np.concatenate((table[0], [table[0][0] + 2 * np.pi]))
    values = np.concatenate((table[1], [table[1][0]]))
    curve = CubicSpline(knots, values, bc_type="periodic")
    return curve(np.where(phases < knots[0], phases + 2 * np.pi, phases))


def isf_rms(table):
    grid = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    return float(np.sqrt(np.mean(isf_value(table, grid) ** 2)))


def isf_dc(table):
    grid = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    return float(np.mean(isf_value(table, grid)))


# ---------------------------------------------------------------- frequency sensitivities

def window_frequency(edges, window):
    try:
        _, fitted, _, _ = fit_timeline(edges, [window])
    except NoiseError as error:
        raise NoiseError(f"no oscillation between {window[0] * 1e9:.2f} and {window[1] * 1e9:.2f} ns "
                         f"({error})") from None
    return 1.0 / fitted


def sensitivities(edges, windows, stop):
    """Oscillator frequency and its slopes against current into itune and nbr and against vctl."""
    if stop < windows[-1][1]:
        raise NoiseError(f"ring run stops at {stop * 1e9:.2f} ns, before its last step window")
    base, itune, nbr, vctl = (window_frequency(edges, window) for window in windows)
    return {"frequency": base, "itune": (itune - base) / ITUNE_STEP,
            "nbr": (nbr - itune) / NBR_STEP, "vctl": (vctl - nbr) / VCTL_STEP}


# ---------------------------------------------------------------- ring core current

def core_current(columns, window, period):
    """Mean current (A) that the ring core draws from vdd over the whole periods inside window.

    The core draws on edges alone, so a part period would read it high or low.
    """
    start, stop = window
    if not (math.isfinite(period) and period > 0):
        raise NoiseError(f"no ring core current without a period ({period!r} s)")
    count = math.floor((stop - start) / period * (1 + 1e-9))
    if count < 1:
        raise NoiseError(f"the window of {(stop - start) * 1e9:.3f} ns holds no whole period "
                         f"of {period * 1e9:.3f} ns")
    end = start + count * period
    t = columns["time"]
    if t[0] > start or t[-1] < end:
        raise NoiseError(f"the ring run does not cover {start * 1e9:.3f} to {end * 1e9:.3f} ns")
    try:
        drawn = measure.mean(t, columns["core_vdd"], start, end)
        returned = measure.mean(t, columns["core_vss"], start, end)
    except measure.MeasureError as error:
        raise NoiseError(f"the ring core current: {error}") from None
    if not (math.isfinite(drawn) and math.isfinite(returned) and drawn > 0 and returned > 0):
        raise NoiseError(f"the ring core draws {drawn!r} A from vdd and returns {returned!r} A to vss")
    if abs(drawn - returned) > CORE_BALANCE * max(drawn, returned):
        raise NoiseError(f"the ring core draws {drawn * 1e3:.4f} mA from vdd but returns "
                         f"{returned * 1e3:.4f} mA to vss")
    return drawn


# ---------------------------------------------------------------- device noise

def read_raw(path):
    """Vectors of an ngspice ASCII raw file, by name (a repeated name keeps its first)."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"missing noise output {path}")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise NoiseError(f"garbled noise output {path}") from None
    try:
        names = [line.split()[1] for line in lines[start:start + count]]
    except IndexError:
        raise NoiseError(f"garbled noise output {path}: a variable line has no name") from None
    tokens = " ".join(lines[values:]).split()
    if count < 2 or points < 1 or len(names) != count or len(tokens) != points * (count + 1):
        raise NoiseError(f"garbled noise output {path}: {len(tokens)} numbers for {points} points")
    try:
        data = np.array(tokens, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise NoiseError(f"garbled noise output {path}") from None
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"non-finite values in {path}")
    table = {}
    for index, name in enumerate(names):
        table.setdefault(name, data[:, index])
    return table


def device_noise(table, prefix=""):
    """White and flicker densities (V^2/Hz at the output) of each device under prefix."""
    if "frequency" not in table:
        raise NoiseError("noise output has no frequency vector")
    devices = {}
    for name, values in table.items():
        if not name.startswith("onoise_") or name.endswith("_1overf"):
            continue
        device = name[len("onoise_"):]
        flicker = table.get(name + "_1overf")
        if flicker is None or not device.startswith(prefix):
            continue
        total = values ** 2
        flicker = flicker ** 2
        devices[device] = {"white": float(np.median(np.clip(total - flicker, 0.0, None))),
                           "flicker": flicker}
    if not devices:
        raise NoiseError(f"noise output names no device under '{prefix}'")
    return devices


def noise_control(outputs):
    """Control lines for one .noise run per output node, each written to its own raw file."""
    start, stop, points = NOISE_FREQUENCIES
    lines = ["set filetype=ascii"]
    for index, node in enumerate(outputs):
        lines += [f"noise v({node}) vac dec {points} {start:g} {stop:g} 1",
                  f"setplot noise{2 * index + 1}", f"write noise{index}.raw"]
    return lines


def stage_samples(columns, period, kicks, vdd):
    """Ports of the kicked stage at PHASES points over a cycle of the quiet stretch before the first kick."""
    t = columns["time"]
    rises = measure.crossings(t, columns[KICKED], vdd / 2, "rise")
    usable = rises[(rises >= QUIET) & (rises + period < kicks[0] - 0.1 * period)]
    if usable.size == 0:
        raise NoiseError("no whole quiet cycle before the first kick")
    start = usable[-1]
    times = start + period * np.arange(PHASES) / PHASES
    phases = 2 * np.pi * np.arange(PHASES) / PHASES
    ports = {node: np.interp(times, t, columns[node]) for node in ("rb4", "rb1", "ra1", "itune", "nbr")}
    return phases, ports


def stage_deck(ports, vdd):
    """One stage fixture per phase, inputs and supplies held, output held through 1 ohm.

    The 1 ohm makes the output voltage the short-circuit noise current into the node.
    Noiseless controlled sources add every fixture's output into one node, so a single
    .noise run gives each device's density at its own output.
    """
    lines = ["* ring stage noise at points of the cycle", spice.header(),
             ".options sparse", spice.netlist(), "vdd vdd 0 {vdd}", "vac ac 0 dc 0 ac 1"]
    previous = "0"
    for kind in ("kicked", "half"):
        for j in range(PHASES):
            name = f"{kind}{j}"
            lines += [f"vin_{name} in_{name} 0 dc {ports['rb4'][j]:.6g}",
                      f"vopp_{name} opp_{name} 0 dc {ports['rb1'][j]:.6g}",
                      f"vitune_{name} itune_{name} 0 dc {ports['itune'][j]:.6g}",
                      f"vnbr_{name} nbr_{name} 0 dc {ports['nbr'][j]:.6g}",
                      f"vhold_{name} hold_{name} 0 dc {ports['ra1'][j]:.6g}",
                      f"rhold_{name} out_{name} hold_{name} 1",
                      f"x{name} vdd 0 itune_{name} nbr_{name} in_{name} opp_{name} out_{name} vco_{kind}",
                      f"esum_{name} sum_{name} {previous} out_{name} hold_{name} 1"]
            previous = f"sum_{name}"
    start, stop, points = NOISE_FREQUENCIES
    lines += [".control", "set filetype=ascii",
              f"noise v({previous}) vac dec {points} {start:g} {stop:g} 1", "setplot noise1",
              "write noise_stages.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def stage_noise(folder):
    """Per-device white density (A^2/Hz) and flicker spectra at each phase, for both stage kinds."""
    table = read_raw(Path(folder) / "noise_stages.raw")
    result = {"frequency": table["frequency"]}
    for kind in ("kicked", "half"):
        per_phase = []
        for j in range(PHASES):
            prefix = f"n.x{kind}{j}."
            devices = device_noise(table, prefix=prefix)
            per_phase.append({name[len(prefix):]: entry for name, entry in devices.items()})
        result[kind] = per_phase
    return result


def flicker_at(frequency, spectrum, offsets):
    """Flicker density at the offsets, power-law interpolation of the .noise spectrum."""
    spectrum = np.clip(spectrum, 1e-300, None)
    return np.exp(_extrapolated(np.log(offsets), np.log(frequency), np.log(spectrum)))


def _extrapolated(x, xp, yp):
    """Linear interpolation that extends the end slopes beyond the grid."""
    y = np.interp(x, xp, yp)
    low, high = x < xp[0], x > xp[-1]
    y[low] = yp[0] + (x[low] - xp[0]) * (yp[1] - yp[0]) / (xp[1] - xp[0])
    y[high] = yp[-1] + (x[high] - xp[-1]) * (yp[-1] - yp[-2]) / (xp[-1] - xp[-2])
    return y


def ring_phase_noise(coefficients, phases, stages, offsets, counts=None):
    """Free-running oscillator phase noise S_phi(f) (rad^2/Hz, single-sided) from every ring node.

    The white part takes the mean of ISF^2 times each device's density over the cycle, and
    the flicker part the square of the mean of ISF times the root of its density.
    """
    counts = counts or {"kicked": 1, "half": HALF_STAGES}
    offsets = np.asarray(offsets, dtype=float)
    h = isf_value(coefficients, phases)
    frequency = stages["frequency"]
    white = np.zeros_like(offsets)
    flicker = np.zeros_like(offsets)
    for kind, count in counts.items():
        per_phase = stages[kind]
        for device in per_phase[0]:
            densities = np.array([per_phase[j][device]["white"] for j in range(len(phases))])
            white += count * np.mean(h ** 2 * densities)
            roots = np.array([np.sqrt(flicker_at(frequency, per_phase[j][device]["flicker"], offsets))
                              for j in range(len(phases))])
            flicker += count * np.mean(h[:, None] * roots, axis=0) ** 2
    scale = 1.0 / (2 * np.pi * offsets) ** 2
    return {"white": white * scale, "flicker": flicker * scale}


# ---------------------------------------------------------------- header noise through df/dI

def header_deck(band, vctl, vdd):
    """Bias, vtoi and oscillator at the lock point, slow high, for .noise into itune and nbr.

    The ring sits at its metastable operating point here, which only its gates see from
    the header side.
    """
    lines = ["* header current noise, slow high", spice.header(), spice.OPTIONS, ".options sparse",
             spice.netlist(),
             *oscillator_lines(band, f"vctl vctl 0 dc {vctl:.6g}", vdd, supply="vdd"),
             "iitune 0 itune dc 0 ac 1", "inbr 0 xvco.nbr dc 0 ac 1",
             ".control", "set filetype=ascii"]
    start, stop, points = NOISE_FREQUENCIES
    lines += [f"noise v(itune) iitune dec {points} {start:g} {stop:g} 1", "setplot noise1",
              "write noise_itune.raw",
              f"noise v(xvco.nbr) inbr dec {points} {start:g} {stop:g} 1", "setplot noise3",
              "write noise_nbr.raw", ".endc", ".end"]
    return "\n".join(line for line in lines if line) + "\n"


NBR_DEVICES = ("n.xvco.ncp", "n.xvco.ncn")


def header_currents(table, node):
    """Input-referred current density (A^2/Hz over frequency) of every noisy device at a node.

    The noise run's input is the injection source at that node, so dividing each device's
    output density by the gain squared refers it to a current into the node.
    """
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in table:
            raise NoiseError(f"header noise output lacks {name}")
    gain = table["onoise_spectrum"] / np.where(table["inoise_spectrum"] > 0, table["inoise_spectrum"], np.nan)
    if not np.all(np.isfinite(gain)):
        raise NoiseError("header noise gain is not finite")
    devices = {}
    for name, values in table.items():
        if not name.startswith("onoise_") or name + "_1overf" not in table:
            continue
        device = name[len("onoise_"):]
        if (device in NBR_DEVICES) != (node == "nbr"):
            continue
        devices[device] = (values / gain) ** 2
    return devices


def group(device):
    for name in ("xbias", "xvtoi", "xvco"):
        if f".{name}." in device:
            return {"xbias": "bias", "xvtoi": "vtoi", "xvco": "header"}[name]
    return "other"


# devices named apart in the figures, each group a part of the bias or header source
DEVICE_GROUPS = {
    "nbf_filter": ("r.xbias.rfilt",),
    "dac_copy": ("n.xvco.xdac.nq1", "n.xvco.xdac.nq2", "n.xvco.xdac.nq3", "n.xvco.xdac.nq4"),
    "nbr_mirror": NBR_DEVICES,
    "cell_switches": tuple(f"n.xvco.xdac.xcell{cell}.{device}" for cell in range(1, 16) for device in ("npass", "nbyp")),
    "ramp_resistors": tuple(f"r.xvco.xdac.xcell{cell}.rramp" for cell in range(1, 16)),
    "cell_sinks": tuple(f"n.xvco.xdac.xcell{cell}.ncell" for cell in range(1, 16)),
    "header_diode": ("n.xvco.nhd",),
    "base_device": ("n.xvco.nbase",),
}


def device_phase_noise(folder, slopes, offsets):
    """Oscillator phase noise (rad^2/Hz) of every bias, vtoi and header device through df/dI."""
    folder = Path(folder)
    result = {}
    offsets = np.asarray(offsets, dtype=float)
    for node in ("itune", "nbr"):
        table = read_raw(folder / f"noise_{node}.raw")
        for device, density in header_currents(table, node).items():
            shaped = np.exp(_extrapolated(np.log(offsets), np.log(table["frequency"]),
                                          np.log(np.clip(density, 1e-300, None))))
            result[device] = slopes[node] ** 2 * shaped / offsets ** 2
    return result


def header_phase_noise(devices):
    """The device phase noise summed into the bias, vtoi and header sources."""
    result = {}
    for device, density in devices.items():
        key = group(device)
        result[key] = result.get(key, 0.0) + density
    for key in ("bias", "vtoi", "header"):
        if key not in result:
            raise NoiseError(f"header noise names no {key} device")
    return result


def group_phase_noise(devices, groups=None):
    """The device phase noise summed over each of DEVICE_GROUPS; a missing device fails."""
    result = {}
    for name, members in (groups or DEVICE_GROUPS).items():
        missing = [device for device in members if device not in devices]
        if missing:
            raise NoiseError(f"header noise names no {', '.join(missing)} (group {name})")
        result[name] = sum(devices[device] for device in members)
    return result


# ---------------------------------------------------------------- one lock point

class KickGapError(NoiseError):
    def __init__(self, message, frequency):
        super().__init__(message)
        self.frequency = frequency


def run_ring(folder, band, vctl, frequency, vdd):
    """The kick transient, once more at the measured rate if the kicks bunched in the cycle."""
    for attempt in range(2):
        deck, _ = ring_deck(band, vctl, vdd, frequency)
        spice.run(deck, folder, "ring")
        try:
            analysis = ring_analysis(folder, frequency, vdd, strict=attempt == 0)
            break
        except KickGapError as error:
            frequency = error.frequency
    (Path(folder) / "kick_frequency.txt").write_text(f"{frequency:.9e}\n")
    analysis["attempts"] = attempt + 1
    return analysis


def ring_analysis(folder, frequency, vdd, strict=False):
    """Kick sensitivity, frequency slopes and supply of the ring run in folder, planned at frequency.

    With strict set, kicks that cover the cycle worse than GOOD_KICKS and GOOD_GAP raise
    KickGapError with the measured frequency, so that the run can be planned again.
    """
    schedule = plan(frequency)
    columns = ring_columns(spice.read_table(Path(folder) / "ring.txt"))
    edges = edge_sets(columns, vdd)
    slopes = sensitivities(edges, schedule["windows"], columns["time"][-1])
    phases, shifts, period = kick_sensitivity(edges, schedule["intervals"], schedule["kicks"])
    try:
        table = fit_isf(phases, shifts)
    except NoiseError as error:
        if strict:
            raise KickGapError(str(error), slopes["frequency"]) from None
        raise
    count, gap = coverage(table)
    if strict and (count < GOOD_KICKS or gap > GOOD_GAP):
        raise KickGapError(f"{count} distinct kick phases, widest gap {gap:.3f} of a cycle", slopes["frequency"])
    supply = -measure.mean(columns["time"], columns["supply"], *schedule["windows"][0])
    core = core_current(columns, schedule["windows"][0], 1.0 / slopes["frequency"])
    # the first band cell's gate sits behind its ramp resistor while slow is high
    drop = measure.mean(columns["time"], columns["nbd"] - columns["gate"], *schedule["windows"][0])
    return {"schedule": schedule, "columns": columns, "slopes": slopes, "kick_phases": phases,
            "kick_shifts": shifts, "isf": table, "period": period, "supply_a": supply, "core_a": core,
            "ramp_drop_v": drop}


def measure_ring(folder, band, vctl, frequency, offsets):
    """Ring, header, bias and vtoi phase noise of the oscillator at one lock point, slow high.

    The kicks are placed from the expected frequency. If they bunch in the cycle because the
    ring runs off it, the transient runs once more at the frequency it measured.
    """
    folder = Path(folder)
    vdd = spice.corner_value("vdd")
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    analysis = run_ring(folder, band, vctl, frequency, vdd)
    transient_cpu = bands.spice_cpu(started)

    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    _, ports = stage_samples(analysis["columns"], analysis["period"], analysis["schedule"]["kicks"], vdd)
    spice.run(stage_deck(ports, vdd), folder / "stage", "stage")
    stage_cpu = bands.spice_cpu(started)
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(header_deck(band, vctl, vdd), folder / "header", "header")
    header_cpu = bands.spice_cpu(started)

    result = analyse_ring(folder, band, vctl, offsets, analysis)
    result["cpu"] = {"transient": transient_cpu, "stage": stage_cpu, "header": header_cpu}
    return result


def analyse_ring(folder, band, vctl, offsets, analysis=None):
    """The figures of measure_ring from the outputs its runs left in folder."""
    folder = Path(folder)
    vdd = spice.corner_value("vdd")
    if analysis is None:
        recorded = folder / "kick_frequency.txt"
        if not recorded.is_file():
            raise NoiseError(f"{folder} holds no kick_frequency.txt")
        analysis = ring_analysis(folder, float(recorded.read_text()), vdd)
    slopes = analysis["slopes"]
    sample_phases, _ = stage_samples(analysis["columns"], analysis["period"], analysis["schedule"]["kicks"], vdd)
    stages = stage_noise(folder / "stage")
    ring = ring_phase_noise(analysis["isf"], sample_phases, stages, offsets)
    devices = device_phase_noise(folder / "header", slopes, offsets)
    shifts = analysis["kick_shifts"]
    return {"band": band, "vctl": vctl, "frequency": slopes["frequency"], "period": analysis["period"],
            "slopes": slopes, "kick_phases": analysis["kick_phases"], "kick_shifts": shifts,
            "isf": analysis["isf"], "isf_rms": isf_rms(analysis["isf"]), "isf_dc": isf_dc(analysis["isf"]),
            "largest_shift_s": float(np.max(np.abs(shifts)) * KICK_CHARGE / (2 * np.pi) * analysis["period"]),
            "supply_a": analysis["supply_a"], "core_a": analysis["core_a"], "ramp_drop_v": analysis["ramp_drop_v"],
            "vdd": vdd, "ring": ring,
            "coverage": coverage(analysis["isf"]), "attempts": analysis.get("attempts", 1),
            "header": header_phase_noise(devices), "devices": group_phase_noise(devices)}
