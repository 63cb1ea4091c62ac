"""Random jitter estimate in lock: device noise densities shaped by the loop and integrated at the outputs."""

import math
from pathlib import Path

import numpy as np

from fabricpll import bands, measure, pump, spice
from fabricpll.model import fit as model_fit
from fabricpll.model import isf, linear
from fabricpll.model.isf import NoiseError

BOLTZMANN = 1.380649e-23
REFERENCE_HZ = 250e6
RATIOS = (14, 16, 18)
SELECT = {14: (0, 0), 16: (1, 0), 18: (0, 1)}  # s0, s1
F_LOW = 10e3
F_HIGH = 125e6
OFFSETS = np.logspace(3, 9, 241)
RING_SHARE_PS = 2.0

# stages counted for the edge jitter of the logic blocks, a stated estimate
EDGE_STAGES = {"qdiv": 2, "buffers": 4, "tspc": 5, "pfd": 5}

# band search and check as the sequencer makes them
SEARCH_CYCLES = 64
CHECK_CYCLES = 128
HALF_STEP = {14: 4, 16: 4, 18: 3}
TOP_BAND = 15
WINDOW = (0.22, 0.48)
PROBE_RANGE = (0.18, 0.52)
# a band run reads the ring from 0.4 ns on
BAND_START = 0.4e-9

# PFD reset pulse: two comparisons at zero phase error, the second one read
PULSE_START = 1.5e-9
PULSE_STEP = 2e-12


def target_hz(ratio):
    return ratio * REFERENCE_HZ


# ---------------------------------------------------------------- shaping and integration

def evaluate(item, f):
    """An array over f, a callable of f in Hz, or a transfer function of s (control package)."""
    f = np.asarray(f, dtype=float)
    if hasattr(item, "poles") and callable(item):
        value = np.asarray(item(2j * np.pi * f))
    elif callable(item):
        value = np.asarray(item(f))
    else:
        value = np.asarray(item)
    if value.shape != f.shape:
        raise NoiseError(f"a density or transfer has shape {value.shape}, the frequencies {f.shape}")
    if not np.all(np.isfinite(value)):
        raise NoiseError("a density or transfer is not finite")
    return value


def noise_by_source(sources, transfers, f, divide=2):
    """Output phase noise (rad^2/Hz, single-sided) of each source.

    sources maps a name to (transfer key, density). A key of None marks a density that is
    already phase noise at the outputs; otherwise the transfer takes the density to the
    oscillator's phase and the divider by `divide` takes that to the outputs.
    """
    f = np.asarray(f, dtype=float)
    shaped = {}
    for name, (key, density) in sources.items():
        value = evaluate(density, f)
        if np.any(value < 0):
            raise NoiseError(f"source {name} has a negative density")
        if key is None:
            shaped[name] = value.astype(float)
            continue
        if key not in transfers:
            raise NoiseError(f"source {name} needs transfer '{key}', which is missing")
        gain = np.abs(evaluate(transfers[key], f)) ** 2
        shaped[name] = gain * value / divide ** 2
    return shaped


def integrate(psd, f, f_low, f_high):
    """Integral of a density over [f_low, f_high], exact for power laws between the points."""
    f = np.asarray(f, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if f.ndim != 1 or f.shape != psd.shape or f.size < 2:
        raise NoiseError("density and frequencies must be one-dimensional and of one length")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(psd))):
        raise NoiseError("density or frequencies are not finite")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise NoiseError("frequencies must be positive and rising")
    if np.any(psd < 0):
        raise NoiseError("negative density")
    if f_low < f[0] or f_high > f[-1] or f_low >= f_high:
        raise NoiseError(f"band {f_low:g}..{f_high:g} Hz is not inside {f[0]:g}..{f[-1]:g} Hz")
    inside = (f > f_low) & (f < f_high)
    grid = np.concatenate(([f_low], f[inside], [f_high]))
    values = np.concatenate(([_power_interp(f, psd, f_low)], psd[inside], [_power_interp(f, psd, f_high)]))
    total = 0.0
    for f1, f2, p1, p2 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        if p1 <= 0 or p2 <= 0:
            total += 0.5 * (p1 + p2) * (f2 - f1)
            continue
        slope = math.log(p2 / p1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += p1 * f1 * math.log(f2 / f1)
        else:
            total += p1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def _power_interp(f, psd, point):
    index = int(np.clip(np.searchsorted(f, point) - 1, 0, f.size - 2))
    f1, f2, p1, p2 = f[index], f[index + 1], psd[index], psd[index + 1]
    if p1 <= 0 or p2 <= 0:
        return p1 + (p2 - p1) * (point - f1) / (f2 - f1)
    return p1 * (p2 / p1) ** (math.log(point / f1) / math.log(f2 / f1))


def jitter_rms(psd, f, f_low=F_LOW, f_high=F_HIGH, carrier=None):
    """RMS jitter (s) of a single-sided phase noise density (rad^2/Hz) around carrier (Hz)."""
    if carrier is None or not carrier > 0:
        raise NoiseError("jitter needs the carrier frequency of the phase noise")
    f = np.asarray(f, dtype=float)
    return math.sqrt(integrate(evaluate(psd, f), f, f_low, f_high)) / (2 * math.pi * carrier)


def worst_ratio(totals):
    """The ratio with the largest jitter; a tie goes to the higher ratio."""
    if not totals:
        raise NoiseError("no ratio has a jitter figure")
    for ratio, value in totals.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise NoiseError(f"ratio {ratio} has no valid jitter figure ({value!r})")
    return max(totals, key=lambda ratio: (totals[ratio], ratio))


# ---------------------------------------------------------------- printed values

def printed_values(log, names, what="run"):
    """Values that a deck's control script printed as 'name = value', by lower-case name."""
    values = {}
    for line in log.splitlines():
        parts = line.replace("=", " ").split()
        if len(parts) == 2 and parts[0].lower() in names:
            try:
                values[parts[0].lower()] = float(parts[1])
            except ValueError:
                raise NoiseError(f"{what} prints a garbled value: {line.strip()}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise NoiseError(f"{what} prints no value for {', '.join(missing)}")
    return values


# ---------------------------------------------------------------- band search in the search state

def search_bands(frequencies_at, ratios, preset):
    """Band for each ratio by the sequencer's search and check, at the filter's preset level.

    frequencies_at(codes) returns the oscillator frequency (Hz) of each code at vctl preset,
    with slow low. A count is taken as its mean, cycles x f / target. A code whose count
    is above the window or below that of the last kept code is read as too fast, and the
    check moves the kept code by one when its 128-cycle count is more than half a step off.
    """
    measured = {}

    def frequency(code):
        if code not in measured:
            raise NoiseError(f"the search needs code {code}, which was not measured")
        return measured[code]

    state = {ratio: {"band": 0, "slow_count": 0.0, "tried": []} for ratio in ratios}
    for bit in (8, 4, 2, 1):
        trials = {ratio: state[ratio]["band"] | bit for ratio in ratios}
        needed = sorted(set(trials.values()) - set(measured))
        if needed:
            measured.update(_checked(frequencies_at(needed), needed))
        for ratio, trial in trials.items():
            count = SEARCH_CYCLES * frequency(trial) / target_hz(ratio)
            state[ratio]["tried"].append(trial)
            if count <= SEARCH_CYCLES and count >= state[ratio]["slow_count"]:
                state[ratio]["band"] = trial
                state[ratio]["slow_count"] = count

    kept = sorted({state[ratio]["band"] for ratio in ratios} - set(measured))
    if kept:
        measured.update(_checked(frequencies_at(kept), kept))
    moves = {}
    for ratio in ratios:
        band = state[ratio]["band"]
        count = CHECK_CYCLES * frequency(band) / target_hz(ratio)
        high = count > CHECK_CYCLES + HALF_STEP[ratio]
        low = count + HALF_STEP[ratio] < CHECK_CYCLES
        if (high and band == 0) or (low and band == TOP_BAND):
            raise NoiseError(f"calibration fails at ratio {ratio}: band {band} counts {count:.1f} "
                             f"of {CHECK_CYCLES} at vctl {preset:.3f} V")
        moves[ratio] = band - 1 if high else band + 1 if low else band
        state[ratio]["check_count"] = count
    needed = sorted(set(moves.values()) - set(measured))
    if needed:
        measured.update(_checked(frequencies_at(needed), needed))
    return {ratio: {"band": moves[ratio], "searched": state[ratio]["band"], "tried": state[ratio]["tried"],
                    "check_count": state[ratio]["check_count"], "preset_hz": frequency(moves[ratio])}
            for ratio in ratios}, measured


def _checked(found, codes):
    missing = [code for code in codes if code not in found]
    if missing:
        raise NoiseError(f"the band runs give no frequency for codes {missing}")
    for code in codes:
        if not (math.isfinite(found[code]) and found[code] > 0):
            raise NoiseError(f"band run of code {code} gives {found[code]!r} Hz")
    return {code: float(found[code]) for code in codes}


def lock_vctl(preset, preset_hz, probe, probe_hz, target):
    """vctl on the straight line through the two band-run points that gives target, inside the window."""
    if probe == preset or (probe_hz - preset_hz) / (probe - preset) <= 0:
        raise NoiseError(f"the band runs give no rising frequency between {preset:.3f} and {probe:.3f} V")
    vctl = preset + (target - preset_hz) * (probe - preset) / (probe_hz - preset_hz)
    if not WINDOW[0] <= vctl <= WINDOW[1]:
        raise NoiseError(f"{target / 1e9:g} GHz needs vctl {vctl:.3f} V, outside the window "
                         f"{WINDOW[0]}..{WINDOW[1]} V")
    return vctl


def band_deck(points, vdd):
    """The oscillator at each (code, vctl) in turn, slow low as in the search.

    The deck takes no shunt: 10 Gohm pulled nbf 0.7 mV low through its filter resistor and
    ran the ring 0.7 % slow at typical.
    """
    stop = BAND_START + isf.WINDOW
    state = bands.start_state(vdd)
    code, vctl = points[0]
    lines = [f"* oscillator frequency at {len(points)} points, search state", spice.header(),
             spice.OPTIONS, spice.netlist(),
             *isf.oscillator_lines(code, f"vctl vctl 0 dc {vctl:.6g}", vdd, slow=False),
             ".ic " + " ".join(f"v(xvco.{node})={value:.4g}" for node, value in state.items()),
             ".control", spice.WRDATA_SETUP.strip()]
    for index, (code, vctl) in enumerate(points):
        lines += [f"alter vb{bit} dc={level * vdd:.4g}" for bit, level in enumerate(bands.band_bits(code))]
        lines += [f"alter vctl dc={vctl:.6g}", f"tran 0.5p {stop + 20e-12:.4e} 0 {isf.MAX_STEP:.3g}",
                  f"wrdata point{index}.txt " + " ".join(isf.COLUMNS[node] for node in isf.EDGE_NODES)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def band_frequencies(folder, points):
    """Oscillator frequency (Hz) at each (code, vctl), slow low as in the search."""
    vdd = spice.corner_value("vdd")
    folder = Path(folder)
    points = list(points)
    log = spice.run(band_deck(points, vdd), folder, "bands")
    if "IC on non-existent node" in log:
        raise NoiseError("an .ic names a node the oscillator does not have")
    found = {}
    for index, point in enumerate(points):
        table = spice.read_table(folder / f"point{index}.txt")
        missing = [isf.COLUMNS[node] for node in isf.EDGE_NODES if isf.COLUMNS[node] not in table]
        if missing or "time" not in table:
            raise NoiseError(f"band run of code {point[0]} lacks {', '.join(missing) or 'time'}")
        columns = {node: np.asarray(table[isf.COLUMNS[node]], dtype=float) for node in isf.EDGE_NODES}
        columns["time"] = np.asarray(table["time"], dtype=float)
        if columns["time"][-1] < BAND_START + isf.WINDOW:
            raise NoiseError(f"band run of code {point[0]} stops at {columns['time'][-1] * 1e9:.2f} ns")
        found[point] = isf.window_frequency(isf.edge_sets(columns, vdd), (BAND_START, BAND_START + isf.WINDOW))
    return found


def probe_vctl(preset, preset_hz, target):
    """A second band-run point near the lock point, placed with the plan's gain."""
    guess = preset + (target - preset_hz) / model_fit.PLAN_GAIN
    return float(np.clip(guess, *PROBE_RANGE))


def lock_points(folder, preset, ratios=RATIOS):
    """Band and vctl of each ratio: the search at the preset level, then one more band-run point.

    The second point is placed near the lock point with the plan's gain, and vctl is read
    on the line through both, so the curve's bend between them hardly matters.
    """
    folder = Path(folder)
    runs = []

    def frequencies_at(codes):
        runs.append(codes)
        found = band_frequencies(folder / f"search{len(runs)}", [(code, preset) for code in codes])
        return {code: value for (code, _), value in found.items()}

    picks, measured = search_bands(frequencies_at, ratios, preset)
    probes = {ratio: (pick["band"], probe_vctl(preset, pick["preset_hz"], target_hz(ratio)))
              for ratio, pick in picks.items()}
    found = band_frequencies(folder / "probe", sorted(set(probes.values())))
    for ratio, pick in picks.items():
        pick["probe"] = probes[ratio][1]
        pick["probe_hz"] = found[probes[ratio]]
        pick["vctl"] = lock_vctl(preset, pick["preset_hz"], pick["probe"], pick["probe_hz"], target_hz(ratio))
    return picks, measured


# ---------------------------------------------------------------- filter preset and PFD pulse

def preset_deck():
    cells = spice.netlist()
    lines = ["* filter preset level", spice.header(), spice.OPTIONS, cells, "vdd vdd 0 {vdd}",
             *pump.bias_lines(cells), "vpreset preset 0 {vdd}", "xlpf vdd 0 nb vctl preset lpf",
             ".control", "op", "print v(vctl)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure_preset(folder):
    """The level at which preset holds vctl during the search (operating point of bias and filter)."""
    log = spice.run(preset_deck(), folder, "preset")
    level = printed_values(log, ("v(vctl)",), "preset run")["v(vctl)"]
    if not WINDOW[0] < level < WINDOW[1]:
        raise NoiseError(f"preset holds vctl at {level:.4f} V, outside the window")
    return level


def pulse_deck():
    """PFD into the pump with ref and fb in step, out held at mid-window."""
    vdd = spice.corner_value("vdd")
    body = pump._clock("ref", "ref", PULSE_START, vdd) + pump._clock("fb", "fb", PULSE_START, vdd)
    body += ["vrst rst 0 pwl(0 {vdd} 1n {vdd} 1.02n 0)", "vs0 s0 0 0", "vs1 s1 0 0",
             "vout outx 0 0.35", "rout outx out 100",
             "xpfd vdd 0 rst ref fb up upb dn dnb pfd",
             "xcp vdd 0 nb up upb dn dnb s0 s1 out cp"]
    stop = PULSE_START + pump.REF_PERIOD + 0.5e-9
    control = [f"tran 0.5p {stop:.6e} 0 {PULSE_STEP:.3g}", "wrdata pulse.txt v(up) v(dn)"]
    return pump._deck("pfd reset pulse at zero phase error", body, control)


def pulse_width(table, vdd):
    """Mean of the up and dn pulse widths (s) at the second comparison."""
    for name in ("time", "v(up)", "v(dn)"):
        if name not in table:
            raise NoiseError(f"pulse run lacks {name}")
    t = np.asarray(table["time"], dtype=float)
    late = t > PULSE_START + pump.REF_PERIOD / 2
    widths = []
    for name in ("v(up)", "v(dn)"):
        try:
            found = pump.pulse_widths(t[late], np.asarray(table[name], dtype=float)[late], vdd / 2)
        except (pump.PumpError, measure.MeasureError) as error:
            raise NoiseError(f"pulse run, {name}: {error}") from None
        if found.size != 1:
            raise NoiseError(f"pulse run, {name}: {found.size} pulses at the second comparison, one expected")
        widths.append(float(found[0]))
    return 0.5 * sum(widths), widths


def measure_pulse(folder):
    folder = Path(folder)
    spice.run(pulse_deck(), folder, "pulse")
    return pulse_width(spice.read_table(folder / "pulse.txt"), spice.corner_value("vdd"))


# ---------------------------------------------------------------- pump and logic edges

def pump_deck(ratio, vctl, vdd):
    """Bias and pump with up and dn both on, the output held at vctl through 1 ohm."""
    s0, s1 = SELECT[ratio]
    start, stop, points = isf.NOISE_FREQUENCIES
    lines = ["* pump output current noise with both sources on", spice.header(),
             spice.OPTIONS, ".options sparse", spice.netlist(),
             "vdd vdd 0 {vdd}", "vpd pd 0 0", "vfast fast 0 0", "vac ac 0 dc 0 ac 1",
             f"vs0 s0 0 dc {s0 * vdd:.4g}", f"vs1 s1 0 dc {s1 * vdd:.4g}",
             "vup up 0 {vdd}", "vupb upb 0 0", "vdn dn 0 {vdd}", "vdnb dnb 0 0",
             f"vhold hold 0 dc {vctl:.6g}", "rhold out hold 1",
             "xbias vdd 0 pd fast nb pb nbf bias",
             "xcp vdd 0 nb up upb dn dnb s0 s1 out cp",
             ".control", "set filetype=ascii",
             f"noise v(out) vac dec {points} {start:g} {stop:g} 1", "setplot noise1",
             "write noise_pump.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def edge_deck(vdd):
    """Two output buffers, one with its input low and one high, each output held at mid-rail."""
    lines = ["* output buffer noise and current at mid-rail", spice.header(),
             ".options sparse", spice.netlist(), "vdd vdd 0 {vdd}", "vac ac 0 dc 0 ac 1"]
    outputs = []
    for name, level in (("fall", "0"), ("rise", "{vdd}")):
        lines += [f"vin_{name} in_{name} 0 {level}",
                  f"vhold_{name} hold_{name} 0 dc {vdd / 2:.6g}",
                  f"rhold_{name} y_{name} hold_{name} 1",
                  f"x{name} vdd 0 in_{name} y_{name} qbuf"]
        outputs.append(f"y_{name}")
    lines += [".control", *isf.noise_control(outputs), "op",
              "print i(vhold_fall) i(vhold_rise)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_currents(log, names):
    values = printed_values(log, tuple(f"i({name})" for name in names), "edge run")
    return {name: values[f"i({name})"] for name in names}


def edge_jitter(folder, vdd, load):
    """Per-edge jitter (s) of one buffer stage: charge noise over the edge against its current.

    The edge takes load*vdd/2/I to mid-rail, and the on device's white density S over that
    time gives sigma_t^2 = S*tau/(2*I^2).
    """
    folder = Path(folder)
    log = (folder / "edge.log").read_text()
    currents = read_currents(log, ("vhold_fall", "vhold_rise"))
    sigmas = []
    for index, name in enumerate(("fall", "rise")):
        table = isf.read_raw(folder / f"noise{index}.raw")
        devices = isf.device_noise(table, prefix=f"n.x{name}.")
        white = sum(entry["white"] for entry in devices.values())
        current = abs(currents[f"vhold_{name}"])
        if current <= 0:
            raise NoiseError(f"no current through the {name} stage")
        tau = load * vdd / 2 / current
        sigmas.append(math.sqrt(white * tau / 2) / current)
    return float(np.sqrt(np.mean(np.square(sigmas))))


def white_timing(sigma, rate, f):
    """Single-sided timing density (s^2/Hz) of white per-edge jitter sampled at rate."""
    return np.full_like(np.asarray(f, dtype=float), 2 * sigma ** 2 / rate)


def pump_noise(folder):
    """White density (A^2/Hz) and flicker spectrum of the pump output with both sources on."""
    table = isf.read_raw(Path(folder) / "noise_pump.raw")
    devices = {}
    for prefix in ("n.xcp.", "n.xbias.", "r.xbias."):
        devices.update(isf.device_noise(table, prefix=prefix))
    white = sum(entry["white"] for entry in devices.values())
    spectrum = sum(entry["flicker"] for entry in devices.values())
    frequency = table["frequency"]
    return {"white": white,
            "flicker": lambda f: isf.flicker_at(frequency, spectrum, np.asarray(f, dtype=float))}


# ---------------------------------------------------------------- loop and sources

def loop_fit(ratio, band, vctl, frequency, kvco, currents, filter_rc):
    """A fit whose band law is the lock band's local line, for the linear model's transfers."""
    if not kvco > 0:
        raise NoiseError(f"ratio {ratio}: the oscillator gain at the lock point is {kvco / 1e9:.3f} GHz/V")
    step = isf.VCTL_STEP
    table = {"vctl": [vctl, vctl + step], "freq_ghz": {band: [frequency / 1e9, (frequency + kvco * step) / 1e9]},
             "search": {ratio: {"band": band, "vctl": vctl}}}
    try:
        return model_fit.build(spice.corner_name(), spice.corner_value("vdd"), table, currents,
                               filter_rc=filter_rc, rscale=spice.corner_value("rscale"),
                               cscale=spice.corner_value("cscale"))
    except model_fit.ModelError as error:
        raise NoiseError(f"ratio {ratio}: {error}") from None


def sources_at(ring, pump_density, edge_sigma, f, temperature, resistance, pulse):
    """Every source as (transfer key, density over f)."""
    output = ring["frequency"] / 2
    duty = pulse * REFERENCE_HZ
    flicker = pump_density["flicker"](f)
    reference_phase = (2 * np.pi * REFERENCE_HZ) ** 2
    output_phase = (2 * np.pi * output) ** 2
    return {
        "ring": ("oscillator", ring["ring"]["white"] + ring["ring"]["flicker"]),
        "header": ("oscillator", ring["header"]["header"]),
        "vtoi": ("oscillator", ring["header"]["vtoi"]),
        "bias": ("oscillator", ring["header"]["bias"]),
        "pump": ("pump", duty * pump_density["white"] + duty ** 2 * flicker),
        "resistor": ("resistor", np.full_like(f, 4 * BOLTZMANN * (temperature + 273.15) * resistance)),
        "qdiv": (None, output_phase * white_timing(edge_sigma * math.sqrt(EDGE_STAGES["qdiv"]), output, f)),
        "buffers": (None, output_phase * white_timing(edge_sigma * math.sqrt(EDGE_STAGES["buffers"]), output, f)),
        "tspc": ("reference", reference_phase * white_timing(edge_sigma * math.sqrt(EDGE_STAGES["tspc"]), REFERENCE_HZ, f)),
        "pfd": ("reference", reference_phase * white_timing(edge_sigma * math.sqrt(EDGE_STAGES["pfd"]), REFERENCE_HZ, f)),
    }


def shares(shaped, groups, offsets, carrier):
    """Jitter (s) of each source, of the oscillator sources together, of the device groups, and in all."""
    result = {name: jitter_rms(psd, offsets, carrier=carrier) for name, psd in shaped.items()}
    result["vco_vtoi"] = jitter_rms(shaped["ring"] + shaped["header"] + shaped["vtoi"], offsets, carrier=carrier)
    grouped = {name: jitter_rms(psd, offsets, carrier=carrier) for name, psd in groups.items()}
    return result, grouped, jitter_rms(sum(shaped.values()), offsets, carrier=carrier)


# ---------------------------------------------------------------- one corner

def estimate(folder, ratios=RATIOS, offsets=OFFSETS):
    """Jitter estimate in lock at this corner for each ratio, with every input measured here."""
    folder = Path(folder)
    vdd = spice.corner_value("vdd")
    temperature = spice.corner_value("temp")
    lap = spice.Laps()
    cpu = lap.seconds

    preset = measure_preset(folder / "preset")
    lap("preset")
    picks, searched = lock_points(folder / "search", preset, ratios)
    lap("search")
    currents = pump.measure_currents(folder / "pump")
    lap("pump_currents")
    pulse, widths = measure_pulse(folder / "pulse")
    lap("pulse")
    filter_rc = model_fit.measure_filter(folder / "filter")
    lap("filter")
    spice.run(edge_deck(vdd), folder / "edge", "edge")
    edge_sigma = edge_jitter(folder / "edge", vdd, spice.corner_value("cload"))
    lap("edges")

    results = {}
    for ratio in ratios:
        pick = picks[ratio]
        ring = isf.measure_ring(folder / f"ring_r{ratio}", pick["band"], pick["vctl"], target_hz(ratio), offsets)
        lap(f"ring_r{ratio}")
        spice.run(pump_deck(ratio, pick["vctl"], vdd), folder / f"pump_r{ratio}", "pump")
        pump_density = pump_noise(folder / f"pump_r{ratio}")
        lap(f"pump_noise_r{ratio}")
        fit = loop_fit(ratio, pick["band"], pick["vctl"], ring["frequency"], ring["slopes"]["vctl"],
                       currents, filter_rc)
        transfers = linear.transfers(fit, ratio)
        sources = sources_at(ring, pump_density, edge_sigma, offsets, temperature, fit.r, pulse)
        shaped = noise_by_source(sources, transfers, offsets)
        groups = noise_by_source({name: ("oscillator", density) for name, density in ring["devices"].items()},
                                 transfers, offsets)
        carrier = ring["frequency"] / 2
        by_source, by_group, total = shares(shaped, groups, offsets, carrier)
        results[ratio] = {"pick": pick, "ring": ring, "shaped": shaped, "groups_shaped": groups, "shares": by_source,
                          "groups": by_group, "total": total, "carrier": carrier,
                          "icp": fit.pump_current(ratio, pick["vctl"]),
                          "bandwidth_hz": linear.closed_bandwidth(transfers["reference"], ratio),
                          "free_running": ring["ring"]}
        lap(f"model_r{ratio}")
    worst = worst_ratio({ratio: entry["total"] for ratio, entry in results.items()})
    return {"ratios": results, "worst": worst, "cpu": cpu, "offsets": np.asarray(offsets),
            "corner": spice.corner_name(), "preset": preset, "searched": searched, "pulse": pulse,
            "pulse_widths": widths, "filter": filter_rc, "edge_sigma": edge_sigma}


def ring_core_for(entry):
    """Ring core current (A) that would bring the ring stages' share to RING_SHARE_PS.

    Scaling every core device and its current by m at the same frequency divides the
    stages' phase noise by m, so their share goes as 1/sqrt(m). The header, the nbr and DAC
    copies and vtoi are left as they are, because they set noise of their own.
    """
    share = entry["shares"]["ring"]
    current = entry["ring"].get("core_a")
    if not (isinstance(current, (int, float)) and math.isfinite(current) and current > 0):
        raise NoiseError(f"the ring run gives no ring core current ({current!r})")
    if not (math.isfinite(share) and share > 0):
        raise NoiseError(f"the ring stages have no share to scale ({share!r} s)")
    return current * (share / (RING_SHARE_PS * 1e-12)) ** 2


def figures(result):
    """Every printed figure, as name -> value."""
    worst = result["worst"]
    lines = {"jitter_rms_ps": result["ratios"][worst]["total"] * 1e12, "jitter_ratio": worst}
    for ratio, entry in sorted(result["ratios"].items()):
        lines[f"jitter_r{ratio}_ps"] = entry["total"] * 1e12
    for ratio, entry in sorted(result["ratios"].items()):
        tag = f"r{ratio}"
        for name, value in {**entry["shares"], **entry["groups"]}.items():
            lines[f"share_{name}_{tag}_ps"] = value * 1e12
    lines["preset_vctl_v"] = result["preset"]
    for ratio, entry in sorted(result["ratios"].items()):
        tag = f"r{ratio}"
        pick, ring = entry["pick"], entry["ring"]
        lines[f"searched_codes_{tag}"] = " ".join(str(code) for code in pick["tried"])
        lines[f"lock_band_{tag}"] = pick["band"]
        lines[f"probe_vctl_{tag}_v"] = pick["probe"]
        lines[f"lock_vctl_{tag}_v"] = pick["vctl"]
        lines[f"ring_freq_{tag}_ghz"] = ring["frequency"] / 1e9
        lines[f"lock_offset_{tag}_ppm"] = (ring["frequency"] / target_hz(ratio) - 1) * 1e6
        lines[f"kvco_{tag}_ghz_per_v"] = ring["slopes"]["vctl"] / 1e9
        lines[f"dfdi_itune_{tag}_ghz_per_ma"] = ring["slopes"]["itune"] / 1e12
        lines[f"dfdi_nbr_{tag}_ghz_per_ma"] = ring["slopes"]["nbr"] / 1e12
        lines[f"icp_{tag}_ua"] = entry["icp"] * 1e6
        lines[f"bandwidth_{tag}_mhz"] = entry["bandwidth_hz"] / 1e6
        lines[f"ring_isf_rms_{tag}_rad_per_fc"] = ring["isf_rms"] * 1e-15
        lines[f"kick_phases_{tag}"] = ring["coverage"][0]
        lines[f"kick_gap_{tag}_cycles"] = ring["coverage"][1]
        lines[f"ring_runs_{tag}"] = ring["attempts"]
        core_for = ring_core_for(entry)
        lines[f"vco_vtoi_supply_{tag}_ma"] = ring["supply_a"] * 1e3
        lines[f"ring_core_{tag}_ma"] = ring["core_a"] * 1e3
        lines[f"ring_core_for_{RING_SHARE_PS:g}ps_{tag}_ma"] = core_for * 1e3
        lines[f"ramp_drop_{tag}_mv"] = ring["ramp_drop_v"] * 1e3
        for part, seconds in ring["cpu"].items():
            lines[f"cpu_ring_{part}_{tag}_s"] = seconds
    resistance, c1, c2 = result["filter"]
    lines["lpf_r_kohm"] = resistance / 1e3
    lines["lpf_c1_pf"] = c1 * 1e12
    lines["lpf_c2_pf"] = c2 * 1e12
    lines["pfd_pulse_ps"] = result["pulse"] * 1e12
    lines["edge_sigma_fs"] = result["edge_sigma"] * 1e15
    for part, seconds in result["cpu"].items():
        lines[f"cpu_{part}_s"] = seconds
    lines["cpu_seconds"] = sum(result["cpu"].values())
    return lines


def print_figures(result):
    for name, value in figures(result).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


def plot(result, path, ratio=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    ratio = ratio or result["worst"]
    entry = result["ratios"][ratio]
    f = result["offsets"]
    figure, axes = plt.subplots(figsize=(6.4, 3.8), dpi=110)
    total = sum(entry["shaped"].values())
    axes.semilogx(f, 10 * np.log10(total / 2), color="black", linewidth=1.4,
                  label=f"total, {entry['total'] * 1e12:.2f} ps")
    for name, psd in entry["shaped"].items():
        share = entry["shares"][name] * 1e12
        axes.semilogx(f, 10 * np.log10(np.clip(psd / 2, 1e-30, None)), linewidth=0.9,
                      label=f"{name}, {share:.2f} ps")
    ramp = entry["groups_shaped"]["ramp_resistors"]
    axes.semilogx(f, 10 * np.log10(np.clip(ramp / 2, 1e-30, None)), color="tab:orange", linestyle="--",
                  linewidth=0.8, label=f"ramp resistors (in header), {entry['groups']['ramp_resistors'] * 1e12:.2f} ps")
    axes.semilogx(f, 10 * np.log10((entry["free_running"]["white"] + entry["free_running"]["flicker"]) / 8),
                  color="0.5", linestyle="--", linewidth=0.8, label="ring, free-running")
    for edge in (F_LOW, F_HIGH):
        axes.axvline(edge, color="0.7", linewidth=0.6, linestyle=":")
    axes.set_ylim(-190, -60)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) at the outputs (dBc/Hz)")
    pick = entry["pick"]
    axes.set_title(f"phase noise by source in lock, {result['corner']}, ratio {ratio}, band {pick['band']} at "
                   f"{pick['vctl']:.3f} V, slow high\nestimate from simulated sensitivities and device noise "
                   f"(noise bench, make phase-noise)", fontsize=7.5)
    axes.legend(fontsize=6.5, loc="center left", bbox_to_anchor=(1.01, 0.5))
    axes.tick_params(labelsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
