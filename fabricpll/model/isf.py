"""Ring oscillator noise sources: impulse sensitivity from charge kicks, device noise from .noise."""

import resource
from pathlib import Path

import numpy as np

from fabricpll import bands, measure, spice

KICKED = "ra1"
KICK_CHARGE = 0.5e-15
KICK_WIDTH = 5e-12
KICK_EDGE = 2e-12
KICKS = 24
SPACING = 4.382  # periods between kicks; the fraction walks the kicks through the cycle
SETTLE = 2e-9
RECOVER = 1.5  # periods after a kick before its edges are read
MAX_STEP = 2e-12

# sensitivity steps after the kicks: current into itune, into nbr, then vctl
ITUNE_STEP = 10e-6
NBR_STEP = 2e-6
VCTL_STEP = 0.01
STEP_SETTLE = 0.6e-9
STEP_WINDOW = 1.2e-9

MIN_KICKS = 16
MAX_GAP = 0.1
PHASES = 24
HALF_STAGES = 7
NOISE_FREQUENCIES = (1e3, 1e9, 4)  # start, stop, points a decade
NODES = ("op", "ra1", "rb4", "rb1", "itune", "nbr")


class NoiseError(RuntimeError):
    pass


# ---------------------------------------------------------------- kick transient

def plan(frequency):
    """Kick centres and the step windows of one ring transient, from the expected frequency."""
    period = 1.0 / frequency
    kicks = SETTLE + period * SPACING * np.arange(1, KICKS + 1)
    base = kicks[-1] + SPACING * period
    windows = [(base + index * (STEP_SETTLE + STEP_WINDOW) + STEP_SETTLE,
                base + (index + 1) * (STEP_SETTLE + STEP_WINDOW)) for index in range(4)]
    return {"period": period, "kicks": kicks, "windows": windows,
            "steps": [window[0] - STEP_SETTLE for window in windows[1:]],
            "stop": windows[-1][1]}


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


def ring_deck(band, vctl, vdd, frequency):
    schedule = plan(frequency)
    state = bands.start_state(vdd)
    itune_at, nbr_at, vctl_at = schedule["steps"]
    lines = ["* ring impulse sensitivity and frequency sensitivities", spice.header(),
             spice.OPTIONS, spice.netlist(),
             "vdd vdd 0 {vdd}", "vddo vddo 0 {vdd}",
             "vpd pd 0 0", "vfast fast 0 0", "vslow slow 0 0",
             *[f"vb{bit} b{bit} 0 dc {level * vdd:.4g}" for bit, level in enumerate(bands.band_bits(band))],
             f"vctl vctl 0 pwl(0 {vctl:.6g} {vctl_at:.6e} {vctl:.6g} {vctl_at + 20e-12:.6e} {vctl + VCTL_STEP:.6g})",
             "xbias vdd 0 pd fast nb pb nbf bias",
             "xvtoi vddo 0 nbf vctl itune vtoi",
             "xvco vddo 0 nbf itune b0 b1 b2 b3 slow op on vco",
             *bands.load_text(),
             "* measurement stimuli, not part of the circuit",
             f"ikick 0 xvco.{KICKED} pwl({kick_wave(schedule['kicks'])})",
             f"iitune 0 itune pwl({step_wave(itune_at, ITUNE_STEP)})",
             f"inbr 0 xvco.nbr pwl({step_wave(nbr_at, NBR_STEP)})",
             ".ic " + " ".join(f"v(xvco.{node})={value:.4g}" for node, value in state.items()),
             ".control", spice.WRDATA_SETUP.strip(),
             f"tran 0.5p {schedule['stop'] + 0.1e-9:.6e} 0 {MAX_STEP:.3g}",
             "wrdata ring.txt v(op) v(xvco.ra1) v(xvco.rb4) v(xvco.rb1) v(itune) v(xvco.nbr) i(vddo)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n", schedule


def ring_columns(table):
    names = ["time", "v(op)", "v(xvco.ra1)", "v(xvco.rb4)", "v(xvco.rb1)", "v(itune)",
             "v(xvco.nbr)", "i(vddo)"]
    missing = [name for name in names if name not in table]
    if missing:
        raise NoiseError(f"ring run lacks {', '.join(missing)}")
    t = np.asarray(table["time"], dtype=float)
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise NoiseError("ring run time axis is not rising")
    return {key: np.asarray(table[name], dtype=float) for key, name in
            zip(("time", *NODES, "supply"), names)}


# ---------------------------------------------------------------- sensitivity from kicks

def edge_offsets(edges, intervals, period):
    """Offset of each interval's edges from one common period, by least squares.

    Every interval gets its own offset and all share the slope, since a kick moves the
    phase but not the frequency.
    """
    rows, times, labels = [], [], []
    for index, (start, stop) in enumerate(intervals):
        inside = edges[(edges >= start) & (edges <= stop)]
        if inside.size < 2:
            raise NoiseError(f"fewer than two edges between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
        times.append(inside)
        labels.append(np.full(inside.size, index))
    times = np.concatenate(times)
    labels = np.concatenate(labels)
    counts = np.round((times - times[0]) / period)
    matrix = np.zeros((times.size, len(intervals) + 1))
    matrix[np.arange(times.size), labels] = 1.0
    matrix[:, -1] = counts
    solution, *_ = np.linalg.lstsq(matrix, times, rcond=None)
    return solution[:-1], solution[-1]


def kick_sensitivity(t, output, kicked, vdd, kicks, period, charge=None):
    """Phase of each kick in the kicked node's cycle (rad) and its phase shift per charge (rad/C).

    Phase zero is the kicked node's rising mid-rail crossing, and a positive shift is an
    earlier edge on the output.
    """
    kicks = np.asarray(kicks, dtype=float)
    charge = KICK_CHARGE if charge is None else charge
    edges = measure.crossings(t, output, vdd / 2, "rise")
    starts = np.concatenate(([kicks[0] - (SPACING - RECOVER) * period], kicks + RECOVER * period))
    stops = np.concatenate((kicks - 0.2 * period, [kicks[-1] + SPACING * period]))
    if stops[-1] > t[-1]:
        raise NoiseError(f"ring run stops at {t[-1] * 1e9:.2f} ns, before its last kick is read")
    offsets, fitted = edge_offsets(edges, list(zip(starts, stops)), period)
    shift = -2 * np.pi * np.diff(offsets) / fitted
    rises = measure.crossings(t, kicked, vdd / 2, "rise")
    phases = []
    for centre in kicks:
        before = rises[rises <= centre]
        if before.size == 0:
            raise NoiseError(f"no rising edge of the kicked node before the kick at {centre * 1e9:.3f} ns")
        phases.append(2 * np.pi * ((centre - before[-1]) / fitted % 1.0))
    return np.array(phases), shift / charge, fitted


def fit_isf(phases, sensitivity):
    """The sensitivity over the cycle as a sorted table (phases in [0, 2 pi), rad/C).

    It is read by periodic linear interpolation, since a ring's sensitivity is sharp at
    its edges and a few harmonics would smear it.
    """
    phases = np.asarray(phases, dtype=float) % (2 * np.pi)
    sensitivity = np.asarray(sensitivity, dtype=float)
    if phases.shape != sensitivity.shape or phases.ndim != 1 or not np.all(np.isfinite(sensitivity)):
        raise NoiseError("kick phases and shifts are not finite arrays of one length")
    if phases.size < MIN_KICKS:
        raise NoiseError(f"{phases.size} kicks are too few, at least {MIN_KICKS} are needed")
    order = np.argsort(phases)
    phases, sensitivity = phases[order], sensitivity[order]
    gap = np.max(np.diff(np.concatenate((phases, [phases[0] + 2 * np.pi]))))
    if gap > 2 * np.pi * MAX_GAP:
        raise NoiseError(f"kicks leave a gap of {gap / (2 * np.pi):.2f} of a cycle")
    return np.stack((phases, sensitivity))


def isf_value(table, phases):
    phases = np.asarray(phases, dtype=float) % (2 * np.pi)
    return np.interp(phases, table[0], table[1], period=2 * np.pi)


def isf_rms(table):
    grid = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    return float(np.sqrt(np.mean(isf_value(table, grid) ** 2)))


def isf_dc(table):
    grid = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    return float(np.mean(isf_value(table, grid)))


# ---------------------------------------------------------------- frequency sensitivities

def window_frequency(t, output, vdd, window):
    inside = (t >= window[0]) & (t <= window[1])
    edges = measure.crossings(t[inside], output[inside], vdd / 2, "rise")
    if edges.size < 3:
        raise NoiseError(f"no oscillation between {window[0] * 1e9:.2f} and {window[1] * 1e9:.2f} ns")
    return measure.frequency(edges)


def sensitivities(t, output, vdd, windows):
    """Oscillator frequency and its slopes against current into itune and nbr and against vctl."""
    if t[-1] < windows[-1][1]:
        raise NoiseError(f"ring run stops at {t[-1] * 1e9:.2f} ns, before its last step window")
    base, itune, nbr, vctl = (window_frequency(t, output, vdd, window) for window in windows)
    return {"frequency": base, "itune": (itune - base) / ITUNE_STEP,
            "nbr": (nbr - itune) / NBR_STEP, "vctl": (vctl - nbr) / VCTL_STEP}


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
    names = [line.split()[1] for line in lines[start:start + count]]
    tokens = " ".join(lines[values:]).split()
    if count < 2 or points < 1 or len(tokens) != points * (count + 1):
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
    """Ports of the kicked stage at PHASES points over the cycle before the first kick."""
    t = columns["time"]
    rises = measure.crossings(t, columns["ra1"], vdd / 2, "rise")
    usable = rises[rises + period < kicks[0] - 0.1 * period]
    if usable.size == 0:
        raise NoiseError("no whole quiet cycle before the first kick")
    start = usable[-1]
    times = start + period * np.arange(PHASES) / PHASES
    phases = 2 * np.pi * np.arange(PHASES) / PHASES
    ports = {node: np.interp(times, t, columns[node]) for node in ("rb4", "rb1", "ra1", "itune", "nbr")}
    return phases, ports


def stage_deck(ports, vdd):
    """One stage fixture per phase, inputs and supplies held, output held through 1 ohm.

    The 1 ohm makes the output voltage the short-circuit noise current into the node,
    and only the stage's own devices are read from it.
    """
    lines = ["* ring stage noise at points of the cycle", spice.header(),
             ".options sparse", spice.netlist(), "vdd vdd 0 {vdd}", "vac ac 0 dc 0 ac 1"]
    outputs = []
    for kind in ("kicked", "half"):
        for j in range(PHASES):
            name = f"{kind}{j}"
            lines += [f"vin_{name} in_{name} 0 dc {ports['rb4'][j]:.6g}",
                      f"vopp_{name} opp_{name} 0 dc {ports['rb1'][j]:.6g}",
                      f"vitune_{name} itune_{name} 0 dc {ports['itune'][j]:.6g}",
                      f"vnbr_{name} nbr_{name} 0 dc {ports['nbr'][j]:.6g}",
                      f"vhold_{name} hold_{name} 0 dc {ports['ra1'][j]:.6g}",
                      f"rhold_{name} out_{name} hold_{name} 1",
                      f"x{name} vdd 0 itune_{name} nbr_{name} in_{name} opp_{name} out_{name} vco_{kind}"]
            outputs.append(f"out_{name}")
    lines += [".control", *noise_control(outputs), ".endc", ".end"]
    return "\n".join(lines) + "\n", outputs


def stage_noise(folder):
    """Per-device white density (A^2/Hz) and flicker spectra at each phase, for both stage kinds."""
    folder = Path(folder)
    result = {}
    index = 0
    for kind in ("kicked", "half"):
        per_phase = []
        for j in range(PHASES):
            table = read_raw(folder / f"noise{index}.raw")
            prefix = f"n.x{kind}{j}."
            devices = device_noise(table, prefix=prefix)
            per_phase.append({name[len(prefix):]: entry for name, entry in devices.items()})
            index += 1
        result[kind] = per_phase
        result["frequency"] = table["frequency"]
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
    """Bias, vtoi and oscillator at the lock point for .noise into itune and nbr.

    The ring sits at its metastable operating point here, which only its gates see from
    the header side.
    """
    lines = ["* header current noise", spice.header(),
             ".options sparse rshunt=1e10", spice.netlist(),
             "vdd vdd 0 {vdd}", "vpd pd 0 0", "vfast fast 0 0", "vslow slow 0 0",
             *[f"vb{bit} b{bit} 0 dc {level * vdd:.4g}" for bit, level in enumerate(bands.band_bits(band))],
             f"vctl vctl 0 dc {vctl:.6g}",
             "xbias vdd 0 pd fast nb pb nbf bias",
             "xvtoi vdd 0 nbf vctl itune vtoi",
             "xvco vdd 0 nbf itune b0 b1 b2 b3 slow op on vco",
             "iitune 0 itune dc 0 ac 1", "inbr 0 xvco.nbr dc 0 ac 1",
             ".control", "set filetype=ascii"]
    start, stop, points = NOISE_FREQUENCIES
    lines += [f"noise v(itune) iitune dec {points} {start:g} {stop:g} 1", "setplot noise1",
              "write noise_itune.raw",
              f"noise v(xvco.nbr) inbr dec {points} {start:g} {stop:g} 1", "setplot noise3",
              "write noise_nbr.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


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


# ---------------------------------------------------------------- one corner

def measure_ring(folder, band, vctl, frequency, offsets):
    """Ring, header, bias and vtoi phase noise of the free-running oscillator at one lock point.

    The kicks are placed from the expected frequency. If they bunch in the cycle because the
    ring runs off it, the transient runs once more at the frequency it measured.
    """
    folder = Path(folder)
    vdd = spice.corner_value("vdd")
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    for attempt in range(2):
        deck, schedule = ring_deck(band, vctl, vdd, frequency)
        spice.run(deck, folder, "ring")
        columns = ring_columns(spice.read_table(folder / "ring.txt"))
        slopes = sensitivities(columns["time"], columns["op"], vdd, schedule["windows"])
        phases, shifts, _ = kick_sensitivity(columns["time"], columns["op"], columns["ra1"], vdd,
                                             schedule["kicks"], 1.0 / slopes["frequency"])
        try:
            fit_isf(phases, shifts)
            break
        except NoiseError:
            if attempt:
                raise
            frequency = slopes["frequency"]
    (folder / "kick_frequency.txt").write_text(f"{frequency:.9e}\n")
    transient_cpu = bands.spice_cpu(started)

    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    _, ports = stage_samples(columns, 1.0 / slopes["frequency"], schedule["kicks"], vdd)
    spice.run(stage_deck(ports, vdd)[0], folder / "stage", "stage")
    spice.run(header_deck(band, vctl, vdd), folder / "header", "header")
    noise_cpu = bands.spice_cpu(started)

    result = analyse_ring(folder, band, vctl, frequency, offsets, columns)
    result["cpu"] = {"transient": transient_cpu, "noise": noise_cpu}
    return result


def analyse_ring(folder, band, vctl, frequency, offsets, columns=None):
    """The figures of measure_ring from the outputs its runs left in folder."""
    folder = Path(folder)
    vdd = spice.corner_value("vdd")
    recorded = folder / "kick_frequency.txt"
    if recorded.is_file():
        frequency = float(recorded.read_text())
    schedule = plan(frequency)
    if columns is None:
        columns = ring_columns(spice.read_table(folder / "ring.txt"))
    t = columns["time"]
    slopes = sensitivities(t, columns["op"], vdd, schedule["windows"])
    phases, shifts, period = kick_sensitivity(t, columns["op"], columns["ra1"], vdd,
                                              schedule["kicks"], 1.0 / slopes["frequency"])
    coefficients = fit_isf(phases, shifts)
    supply = -measure.mean(t, columns["supply"], *schedule["windows"][0])
    sample_phases, _ = stage_samples(columns, period, schedule["kicks"], vdd)
    stages = stage_noise(folder / "stage")
    ring = ring_phase_noise(coefficients, sample_phases, stages, offsets)
    devices = device_phase_noise(folder / "header", slopes, offsets)
    return {"band": band, "vctl": vctl, "frequency": slopes["frequency"], "period": period,
            "slopes": slopes, "kick_phases": phases, "kick_shifts": shifts,
            "isf": coefficients, "isf_rms": isf_rms(coefficients), "isf_dc": isf_dc(coefficients),
            "largest_shift_s": float(np.max(np.abs(shifts)) * KICK_CHARGE / (2 * np.pi) * period),
            "supply_a": supply, "vdd": vdd, "ring": ring, "header": header_phase_noise(devices),
            "devices": group_phase_noise(devices)}
