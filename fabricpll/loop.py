"""Whole-PLL transient decks on transistors: the loop and cycles benches."""

import math
import re
import resource
from pathlib import Path

import numpy as np

from fabricpll import bands, measure, pump, spice

REFERENCE_HZ = 250e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
REFERENCE_EDGE = 20e-12
# bench routing on the ref pin
REFERENCE_PIN_CAP = 2e-15
# ratio: (s1, s0)
RATIO_SELECT = {14: (0, 0), 16: (0, 1), 18: (1, 0)}
# TSPC reset held while the oscillator and divider start, release gate opened early
RELEASE = 6e-9
RELEASE_GATE = 0.5e-9
# about 74 points per oscillator period at 4.5 GHz (Whole-loop decks, section Failures met,
# gives the 4 and 5 ps failures)
MAX_STEP = 3e-12
# Nodes that hold the start's offset longer than the start run: behind the microsecond
# filters nbf, the divider's tail gate and the band-cell gates, and behind the nanosecond
# ones the bias amplifier's output pb (0.15 pF) and vtoi's reference (2 pF, about 12 ns).
# Left on, the last two ran the ring about 220 ppm slow at first, recovering over some 40 ns.
SLOW_NODES = ("xpll.nbf", "xpll.xqdiv.pg", *(f"xpll.xvco.xdac.xcell{cell}.g" for cell in range(1, 16)),
              "xpll.pb", "xpll.xvtoi.vref")
TRIM_WINDOW = (0.2e-9, 0.3e-9)
TRIM_LIMIT = 10e-3
# Every whole-deck run reads the free-running oscillator over this window, after the start
# has settled and before the first reference edge.
FREE_START = 2e-9
FREE_STOP = 7.5e-9
FREE_EDGES = 16
# The probe ends once fb is this far up its first edge, so its half-vdd crossing is in the
# waveform.
FEEDBACK_STOP = 0.9
WINDOW_LOW, WINDOW_HIGH = bands.WINDOW
# oscillator-alone runs for the lock point
OSC_START = 1.5e-9
OSC_WINDOW = 2.5e-9
# The whole deck starts from the operating point of these cells and top-level nets, solved
# on their own.
CORE = ("xbias", "xvtoi", "xvco", "xqdiv", "xcp", "xlpf")
CORE_NETS = ("nb", "pb", "nbf", "itune", "op", "on", "i", "ib", "q", "qb", "up", "upb", "dn", "dnb")
# the window comparator's sweep from the window's middle to the start's vctl
WINDOW_SWEEP_STEP = 5e-3
# PFD flip-flops cleared, with ref, fb and rst low, in units of vdd
PFD_IDLE = {"ckbu": 1, "xu": 0, "mu": 1, "yu": 1, "qu": 0, "qub": 1, "qut": 0,
            "ckbd": 1, "xd": 0, "md": 1, "yd": 1, "qd": 0, "qdb": 1, "qdt": 0,
            "both": 1, "dl0": 0, "dl1": 1, "dl2": 0, "dl3": 1, "rstb": 1, "r": 0}
RELEASE_LATCHES = ("sync", "en_i", "en_q", "en_ib", "en_qb", "refsync", "refen")
SAVED = ("v(ref)", "v(fb)", "v(yi)", "v(yq)", "v(xpll.op)", "v(xpll.vctl)",
         "v(xpll.xlpf.zero)", "v(vdd)", "i(vdd)", "v(xpll.up)", "v(xpll.dn)")


C1 = pump.FILTER_C1
C2 = 2.7e-12


class LoopError(RuntimeError):
    pass


def filter_charge(time, zero, vctl, start, stop, cscale=1.0, average=20e-12):
    """Net charge into the loop filter from start to stop, from its two capacitor voltages.

    zero is C1's node and vctl C2's. Each level is averaged over the last `average`
    seconds before the instant, so one time point of numerical noise doesn't count.
    """
    if stop <= start:
        raise LoopError("charge window must run forward")
    charge = 0.0
    for wave, capacitance in ((zero, C1), (vctl, C2)):
        level = (measure.mean(time, wave, stop - average, stop)
                 - measure.mean(time, wave, start - average, start))
        charge += capacitance * cscale * level
    return charge


def reference_driver(source):
    """The reference pin's driver: a pulse source into two inverters on their own supply.

    The pin sees the second inverter's output impedance and edges. The driver's supply
    (vdrv) keeps its power out of the PLL's.
    """
    return f"""vdrv vdrv 0 {{vdd}}
{source}
Ndrv1n refmid refin 0 0 nmos_lvt l=20n nfin=2
Ndrv1p refmid refin vdrv vdrv pmos_lvt l=20n nfin=3
Ndrv2n ref refmid 0 0 nmos_lvt l=20n nfin=4
Ndrv2p ref refmid vdrv vdrv pmos_lvt l=20n nfin=5
cref_mid refmid 0 {{cwire}}
cref_pin ref 0 {REFERENCE_PIN_CAP:.3e}
"""


def reference_pulse(first, delay=0.0):
    """Reference pulse source whose rising edges cross half vdd at the pin from first on.

    delay is the driver's delay from the source to the pin (reference_delay).
    """
    vdd = spice.corner_value("vdd")
    start = first - delay - REFERENCE_EDGE / 2
    if start <= 0:
        raise LoopError("first reference edge before time zero")
    width = REFERENCE_PERIOD / 2 - REFERENCE_EDGE
    return (f"vref refin 0 pulse(0 {vdd} {start:.6e} {REFERENCE_EDGE:.3e} "
            f"{REFERENCE_EDGE:.3e} {width:.6e} {REFERENCE_PERIOD:.6e})")


def reference_delay(folder):
    """Rising-edge delay of the reference driver into the pin's load, in seconds.

    The pin's load is the PLL's own: its wire load and the reference input buffer,
    which drives the PFD-sized load of one more qbuf.
    """
    first = 1e-9
    lines = ["* reference driver delay", spice.header(), spice.OPTIONS, spice.netlist(),
             "vdd vdd 0 {vdd}", reference_driver(reference_pulse(first)),
             "cw_ref ref 0 {cwire*cscale}", "xrefbuf vdd 0 ref refb qbuf", "xload vdd 0 refb load qbuf",
             ".control", spice.WRDATA_SETUP.strip(),
             f"tran 0.5p {first + REFERENCE_PERIOD * 0.75:.4e} 0 0.5p",
             "wrdata wave.txt v(refin) v(ref)", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", folder, "driver")
    wave = spice.read_table(Path(folder) / "wave.txt")
    vdd = spice.corner_value("vdd")
    source = measure.crossings(wave["time"], wave["v(refin)"], vdd / 2, "rise")
    pin = measure.crossings(wave["time"], wave["v(ref)"], vdd / 2, "rise")
    if source.size != 1 or pin.size != 1:
        raise LoopError(f"driver run: {source.size} source and {pin.size} pin edges, one each expected")
    delay = float(pin[0] - source[0])
    if not 0 < delay < 100e-12:
        raise LoopError(f"reference driver delay {delay * 1e12:.1f} ps is not a driver's")
    return delay


def band_bits(band):
    if not 0 <= band <= 15:
        raise LoopError(f"band {band} outside 0..15")
    return [(band >> bit) & 1 for bit in range(4)]


def ring_start(prefix):
    """Initial conditions that start the oscillator ring away from its latch."""
    state = bands.start_state(spice.corner_value("vdd"))
    return ".ic " + " ".join(f"v({prefix}.xvco.{node})={value:.4g}" for node, value in state.items())


def core_deck(ratio, band, vctl):
    """Operating point of the analog cells at the whole deck's controls, PFD idle, vctl held.

    The window comparator is left out: its hysteresis gives Newton more than one pull, and
    with it the whole core's operating point failed at fast (vctl 0.323 V) and at typical
    (0.381 V), with or without guesses on its outputs. window_deck solves it on its own.
    """
    if ratio not in RATIO_SELECT:
        raise LoopError(f"unknown ratio {ratio}")
    vdd = spice.corner_value("vdd")
    s1, s0 = RATIO_SELECT[ratio]
    levels = {"pd": 0, "fast": 0, "preset": 0, "slow": 1, "s0": s0, "s1": s1,
              **{f"b{bit}": level for bit, level in enumerate(band_bits(band))},
              "up": 0, "upb": 1, "dn": 0, "dnb": 1}
    lines = [f"* analog core, ratio {ratio}, band {band}, vctl {vctl:.6f}", spice.header(),
             spice.OPTIONS, spice.netlist(), f"vdd vdd 0 {vdd}",
             *[f"v{name} {name} 0 {level * vdd}" for name, level in levels.items()],
             f"vctl vctl 0 {vctl:.6f}",
             "xbias vdd 0 pd fast nb pb nbf bias",
             "xvtoi vdd 0 nbf vctl itune vtoi",
             "xvco vdd 0 nbf itune b0 b1 b2 b3 slow op on vco",
             "xqdiv vdd 0 nb b0 b1 b2 b3 slow op on i ib q qb qdiv",
             "xcp vdd 0 nb up upb dn dnb s0 s1 vctl cp",
             "xlpf vdd 0 nb vctl preset lpf",
             ring_start("x").replace("v(x.xvco.", "v(xvco."),
             ".control", "op", "print all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def window_deck(vctl):
    """The window comparator and its bias, vctl swept from the window's middle to vctl.

    The comparator only sees nb and vctl, both on gates, so it is solved apart from the core.
    Its operating point alone failed at some vctl inside the window (0.40 V at slow, 0.42 V at
    fast), while a DC sweep from the middle, where it converges at every corner, carries the
    solution over and leaves the hysteresis in the state a loop settling inside the window has.
    It takes the window comparator decks' 1 Tohm shunt, which moves no comparator node by more
    than 1 uV (Whole-loop decks, section Operating points and shunts).
    """
    vdd = spice.corner_value("vdd")
    # equal steps of at most WINDOW_SWEEP_STEP that land on vctl itself
    start = bands.MIDDLE if abs(vctl - bands.MIDDLE) >= WINDOW_SWEEP_STEP else bands.MIDDLE - WINDOW_SWEEP_STEP
    step = (vctl - start) / math.ceil(abs(vctl - start) / WINDOW_SWEEP_STEP - 1e-9)
    lines = [f"* window comparator, vctl {vctl:.6f}", spice.header(), spice.SHUNT_OPTIONS,
             spice.netlist(), f"vdd vdd 0 {vdd}", "vpd pd 0 0", "vfast fast 0 0",
             f"vctl vctl 0 {start:.6f}",
             "xbias vdd 0 pd fast nb pb nbf bias",
             "xwin vdd 0 nb vctl hi lo wincmp",
             "cw_hi hi 0 {cwire*cscale}", "cw_lo lo 0 {cwire*cscale}",
             ".control", spice.WRDATA_SETUP.strip(),
             # the stop lies a thousandth of a step past vctl, so rounding keeps the last point
             f"dc vctl {start:.9f} {vctl + step / 1000:.9f} {step:.9f}",
             "wrdata window.txt all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def window_state(table, vctl):
    """The comparator's node voltages at the sweep's last point: inside pll, and hi and lo."""
    if "v(vctl)" in table:
        sweep = table["v(vctl)"]
    elif "vctl" in table:
        sweep = table["vctl"]
    else:
        raise LoopError("window comparator sweep has no vctl column")
    if abs(sweep[-1] - vctl) > 1e-6:
        raise LoopError(f"window comparator sweep ends at {sweep[-1]:.6f} V, not at {vctl:.6f} V")
    found = {name: float(column[-1]) for name, column in table.items()
             if name.startswith("xwin.") or name in ("hi", "lo")}
    missing = [name for name in ("hi", "lo") if name not in found]
    if missing or len(found) <= 2:
        raise LoopError(f"window comparator sweep lacks {', '.join(missing) or 'its inner nodes'}")
    return {name if name in ("hi", "lo") else f"xpll.{name}": value for name, value in found.items()}


def core_voltages(log):
    """Node voltages of the analog core from the log of core_deck's run, named as inside pll."""
    values = {}
    for name, value in re.findall(r"^\s*(\S+) = (\S+)$", log, re.M):
        if "#" in name:
            continue
        if name.split(".")[0] in CORE or name in CORE_NETS:
            try:
                values[f"xpll.{name}"] = float(value)
            except ValueError:
                raise LoopError(f"core operating point: {name} = {value} is not a number") from None
    missing = [name for name in CORE_NETS if f"xpll.{name}" not in values]
    if missing:
        raise LoopError(f"core operating point lacks {', '.join(missing)}")
    if not all(math.isfinite(value) for value in values.values()):
        raise LoopError("core operating point holds a non-finite voltage")
    return values


def core_state(folder, ratio, band, vctl):
    folder = Path(folder)
    core = core_voltages(spice.run(core_deck(ratio, band, vctl), folder, "core"))
    spice.run(window_deck(vctl), folder / "window", "window")
    core.update(window_state(spice.read_table(folder / "window" / "window.txt"), vctl))
    return core


def initial_lines(values, per_line=6):
    items = [f"v({node})={value:.6g}" for node, value in values.items()]
    return "\n".join(".ic " + " ".join(items[index:index + per_line])
                     for index in range(0, len(items), per_line))


def oscillator_deck(band, vctl, stop):
    """Bias, vtoi and vco with the divider as load, vctl held by a bench source."""
    vdd = spice.corner_value("vdd")
    bits = band_bits(band)
    lines = [f"* oscillator at band {band}, vctl {vctl:.6f}", spice.header(), spice.OPTIONS,
             spice.netlist(), f"vdd vdd 0 {vdd}", "vpd pd 0 0", "vfast fast 0 0",
             f"vslow slow 0 0", *[f"vb{bit} b{bit} 0 {level * vdd}" for bit, level in enumerate(bits)],
             f"vctl vctl 0 {vctl:.6f}",
             "xbias vdd 0 pd fast nb pb nbf bias",
             "xvtoi vdd 0 nbf vctl itune vtoi",
             "xvco vdd 0 nbf itune b0 b1 b2 b3 slow op on vco",
             *bands.load_text(),
             ring_start("x").replace("v(x.xvco.", "v(xvco."),
             ".control", spice.WRDATA_SETUP.strip(),
             f"tran 1p {stop:.4e} 0 {bands.MAX_STEP:.4e}",
             "wrdata wave.txt v(op)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def oscillator_frequency(folder, band, vctl, name):
    """Frequency of op over the last OSC_WINDOW of a run at a fixed vctl, in Hz."""
    stop = OSC_START + OSC_WINDOW
    spice.run(oscillator_deck(band, vctl, stop), folder, name)
    wave = spice.read_table(Path(folder) / "wave.txt")
    vdd = spice.corner_value("vdd")
    edges = measure.crossings(wave["time"], wave["v(op)"], vdd / 2, "rise")
    edges = edges[edges >= OSC_START]
    if edges.size < 4:
        raise LoopError(f"band {band} does not oscillate at vctl {vctl:.4f} V")
    return measure.frequency(edges)


def search_band(folder, target_hz):
    """Band by successive approximation on the code at the window's middle, as the logic searches.

    Of the code found and the one above it, the band whose lock vctl lies nearest the
    middle is picked by the band table's own rule (bands.derive), with its gain in Hz/V
    and its curve (GHz at the search's vctl points, "points").
    """
    folder = Path(folder)
    points = (WINDOW_LOW, bands.MIDDLE, WINDOW_HIGH)
    curves = {}

    def curve(band):
        if band not in curves:
            table = bands.measure_bands(folder / f"band{band}", bands=[band], vctl=points, ratios={},
                                        short=True)
            curves[band] = table["freq_ghz"][band]
        return curves[band]

    code = 0
    for bit in (8, 4, 2, 1):
        if curve(code | bit)[1] * 1e9 <= target_hz:
            code |= bit
    candidates = {band: curve(band) for band in (code, code + 1) if band <= 15}
    try:
        table = bands.derive(candidates, points, {"target": target_hz / 1e9})
    except bands.BandError as error:
        raise LoopError(f"{error} near code {code}: "
                        f"{ {band: [round(f, 3) for f in c] for band, c in sorted(curves.items())} }") from None
    pick = table["search"]["target"]
    return {**pick, "gain_hz_per_v": table["kvco_ghz_per_v"][pick["band"]] * 1e9,
            "searched": sorted(curves), "points": points, "curve": list(curves[pick["band"]])}


GAIN_SPAN = 1e-3


def lock_point(folder, ratio, tolerance_ppm=20, tries=5, refine=True):
    """Band the search picks and the vctl that puts the oscillator on ratio x 250 MHz.

    Without refine the vctl is the search's own, read off its band curve, for a run whose
    probe of the whole deck corrects it anyway.
    """
    folder = Path(folder)
    target = ratio * REFERENCE_HZ
    pick = search_band(folder / "search", target)
    band, vctl, gain = pick["band"], pick["vctl"], pick["gain_hz_per_v"]
    found = {"searched": pick["searched"], "points": pick["points"], "curve": pick["curve"]}
    if not refine:
        return {"band": band, "vctl": vctl, "error_ppm": None, "history": [],
                "gain_hz_per_v": gain, **found}
    history = []
    for attempt in range(tries):
        frequency = oscillator_frequency(folder / "refine", band, vctl, f"refine{attempt}")
        history.append((vctl, frequency))
        error = (frequency - target) / target * 1e6
        if abs(error) <= tolerance_ppm:
            return {"band": band, "vctl": vctl, "error_ppm": error, "history": history,
                    "gain_hz_per_v": gain, **found}
        # A secant over a step of a fraction of a millivolt is mostly the run's own
        # frequency noise, so the gain is taken from it only over GAIN_SPAN or more.
        if len(history) >= 2:
            (v0, f0), (v1, f1) = history[-2], history[-1]
            if abs(v1 - v0) >= GAIN_SPAN and f1 != f0:
                gain = (f1 - f0) / (v1 - v0)
        vctl += (target - frequency) / gain
    raise LoopError(f"vctl for {target / 1e9:g} GHz not found within {tolerance_ppm} ppm "
                    f"in {tries} runs: {history}")


def deck(ratio, band, vctl, stop, core, reference_first=None, step=None, reltol=None,
         driver_delay=0.0, trim=None, saved=SAVED, until_feedback=False):
    """Whole PLL, outputs released after RELEASE_GATE; reference held low until reference_first.

    core holds the analog cells' node voltages (core_state). trim holds the offsets that
    the start leaves on vctl and the slow nodes (start_trim), which their starting values
    take off. reference_first is the first rising edge at the ref pin, behind the
    driver's delay. With until_feedback the run ends once fb has risen past FEEDBACK_STOP
    of vdd, or at stop if it never does.
    """
    if ratio not in RATIO_SELECT:
        raise LoopError(f"unknown ratio {ratio}")
    vdd = spice.corner_value("vdd")
    s1, s0 = RATIO_SELECT[ratio]
    bits = band_bits(band)
    step = step or MAX_STEP
    if reference_first is None:
        reference = "vref refin 0 0"
    else:
        reference = reference_pulse(reference_first, driver_delay)
    rel = f"pwl(0 0 {RELEASE_GATE:.4e} 0 {RELEASE_GATE + 20e-12:.4e} {vdd})"
    levels = {"pd": 0, "fast": 0, "preset": 0, "rel": rel, "byp": 0, "slow": 1,
              "s0": s0, "s1": s1, "b0": bits[0], "b1": bits[1], "b2": bits[2], "b3": bits[3]}
    controls = "\n".join(f"v{name} {name} 0 {value if isinstance(value, str) else value * vdd}"
                         for name, value in levels.items())
    options = f".option reltol={reltol}\n" if reltol else ""
    probes = " ".join(saved)
    halt = f"stop when v(fb) > {FEEDBACK_STOP * vdd:.4g}\n" if until_feedback else ""

    # starting state, from the supplies and controls inwards
    start = {"vdd": vdd, "vdrv": vdd, "fbsync": vdd, "refin": 0.0,
             **{name: 0.0 if isinstance(value, str) else value * vdd for name, value in levels.items()}}
    start.update(core)
    start.update({f"xpll.xvco.{node}": value for node, value in bands.start_state(vdd).items()})
    start.update({"xpll.vctl": vctl, "xpll.xlpf.zero": vctl})
    start.update({"refmid": vdd, "ref": 0.0, "xpll.xrefbuf.mid": vdd, "xpll.refb": 0.0,
                  "xpll.xtspc.fbn": vdd, "fb": 0.0, "xpll.xfbbuf.mid": vdd, "xpll.fbb": 0.0})
    start.update({f"xpll.xrel.{name}{suffix}": 0.0 for name in RELEASE_LATCHES for suffix in ("", "_m")})
    start.update({f"xpll.xpfd.{node}": level * vdd for node, level in PFD_IDLE.items()})
    start.update({name: core.get(name, 0.0) for name in ("hi", "lo")})
    for node, offset in (trim or {}).items():
        start[node] -= offset
    return f"""* fabricpll whole loop, ratio {ratio}, band {band}
{spice.header()}
{spice.OPTIONS}{options}
{spice.netlist()}
{(spice.CELLS / "pll.sp").read_text()}
vdd vdd 0 {vdd}

* reference through a real driver
{reference_driver(reference)}
* static controls: loop closed, outputs released
{controls}
vfbsync fbsync 0 pwl(0 {vdd} {RELEASE:.4e} {vdd} {RELEASE + 20e-12:.4e} 0)

xpll vdd 0 ref pd fast preset fbsync rel byp slow s0 s1 b0 b1 b2 b3 yi yq yib yqb fb hi lo pll
cyi yi 0 {{cload}}
cyq yq 0 {{cload}}
cyib yib 0 {{cload}}
cyqb yqb 0 {{cload}}

* Starting state. The run starts with uic, so no whole-deck operating point is solved.
* The analog cells start from their own operating point, the ring from its kick, the
* filter from the preset, and the clock paths, the PFD and the latches from their idle
* levels. Every other node starts at 0 V and settles within a few picoseconds.
{initial_lines(start)}
.save {probes}
.control
{spice.WRDATA_SETUP}{halt}tran {step:.4e} {stop:.6e} 0 {step:.4e} uic
wrdata wave.txt {probes}
rusage all
.endc
.end
"""


process_cpu = spice.process_cpu


def run(folder, name, text):
    """Run a deck, returning its waveforms, CPU seconds and accepted time points."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = spice.run(text, folder, name)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    found = re.search(r"Accepted timepoints\s*=\s*(\d+)", log)
    if not found:
        raise LoopError(f"{name}: no accepted time-point count in the log")
    wave = spice.read_table(Path(folder) / "wave.txt")
    (Path(folder) / "wave.txt").rename(Path(folder) / f"{name}.txt")
    return wave, cpu, int(found.group(1))


def start_trim(folder, ratio, band, vctl, core, driver_delay=0.0, step=None):
    """Offsets that the start leaves on vctl and on the slow nodes, from a short run of the deck.

    The devices' inner drain and source nodes take no .ic and start at 0 V, so the first
    picoseconds draw charge through every node. The fast nodes settle again at once,
    but the slow nodes keep their offset for microseconds, and on C2 vctl is left about
    a millivolt off C1's node, which would then decay with the filter's 22 ns. vctl's
    offset is taken against C1's node and every slow node's against its own start.
    """
    low, high = TRIM_WINDOW
    wave, cpu, _ = run(folder, "start", deck(ratio, band, vctl, high, core, driver_delay=driver_delay, step=step,
                                            saved=SAVED + tuple(f"v({node})" for node in SLOW_NODES)))
    time = wave["time"]
    trim = {"xpll.vctl": (measure.mean(time, wave["v(xpll.vctl)"], low, high)
                          - measure.mean(time, wave["v(xpll.xlpf.zero)"], low, high))}
    for node in SLOW_NODES:
        if node not in core:
            raise LoopError(f"slow node {node} is not in the analog cells' operating point")
        trim[node] = measure.mean(time, wave[f"v({node})"], low, high) - core[node]
    worst = max(trim, key=lambda node: abs(trim[node]))
    if not abs(trim[worst]) < TRIM_LIMIT:
        raise LoopError(f"the start moves {worst} by {trim[worst] * 1e3:.2f} mV, "
                        f"more than {TRIM_LIMIT * 1e3:.0f} mV")
    return trim, cpu


def start_state(folder, ratio, band, vctl, driver_delay=0.0, step=None):
    """The analog cells' operating point and the start's offsets, with their CPU seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    core = core_state(Path(folder) / "core", ratio, band, vctl)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    trim, cpu = start_trim(folder, ratio, band, vctl, core, driver_delay, step)
    cpu += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return core, trim, cpu


def free_frequency(edges, start=FREE_START, stop=FREE_STOP, least=FREE_EDGES):
    """Frequency of a train of rising edges between start and stop, in Hz.

    It is the least-squares slope of count against edge time, which averages out the
    time grid's error on single edges (about 0.1 ps at the 3 ps step, 50 ppm over 2 ns).
    """
    try:
        edges = np.asarray(edges, dtype=float)
    except (TypeError, ValueError):
        raise LoopError("edges are not numeric") from None
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise LoopError("edges must be a 1-D array of finite times")
    if np.any(np.diff(edges) <= 0):
        raise LoopError("edges must rise strictly")
    if not start < stop:
        raise LoopError(f"free-running window {start:.3g}..{stop:.3g} s must run forward")
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < least:
        raise LoopError(f"{inside.size} edges between {start * 1e9:.2f} and {stop * 1e9:.2f} ns, "
                        f"at least {least} needed")
    slope, _ = np.polyfit(inside, np.arange(inside.size), 1)
    return float(slope)


def offset_ppm(frequency, target):
    if not target > 0:
        raise LoopError(f"target frequency {target!r} must be positive")
    return (frequency / target - 1) * 1e6


def probe(folder, ratio, band, vctl, name="probe", driver_delay=0.0, step=None):
    """Run with the reference held low: the oscillator's free-running frequency and the first fb edge.

    The frequency is read over the free-running window, where the loop run reads its own
    start. Until the first fb edge the pump idles, so vctl stays at its preset and the
    divider, release gate and buffers load the ring as they do in lock. fb's first edge
    comes about ratio / 4 output cycles after the TSPC's reset is released, and the run
    stops as soon as fb is up, or two output cycles after the edge is due.
    """
    stop = RELEASE + (ratio / 4 + 2) / (ratio * REFERENCE_HZ / 2)
    core, trim, start_cpu = start_state(folder, ratio, band, vctl, driver_delay, step)
    wave, cpu, points = run(folder, name, deck(ratio, band, vctl, stop, core, step=step,
                                               driver_delay=driver_delay, trim=trim,
                                               until_feedback=True))
    vdd = spice.corner_value("vdd")
    edges = measure.crossings(wave["time"], wave["v(fb)"], vdd / 2, "rise")
    edges = edges[edges > RELEASE]
    if edges.size == 0:
        raise LoopError(f"{name} run: no fb edge after the divider's reset is released")
    if edges[0] <= FREE_STOP:
        raise LoopError(f"{name} run: fb's first edge at {edges[0] * 1e9:.2f} ns comes "
                        "inside the free-running window")
    oscillator = measure.crossings(wave["time"], wave["v(xpll.op)"], vdd / 2, "rise")
    return {"feedback": edges[0], "frequency": free_frequency(oscillator),
            "cpu": cpu + start_cpu, "points": points}


def preset(folder, ratio, band, vctl, gain, driver_delay=0.0, limit=0.03, step=None):
    """One probe of the whole deck, and vctl moved along the band's gain onto ratio x 250 MHz.

    The oscillator-alone lock point is refined to 20 ppm, and the whole deck runs up to
    0.2 % off it. A straight-line step of that size leaves a few ppm, which the loop run
    measures itself (start_offset_ppm). The probe runs at the closed-loop run's time step,
    because the step moves the ring's frequency: at the fast corner, band 8, the same
    vctl read -82 ppm at 3 ps and +385 ppm at 2 ps.
    """
    target = ratio * REFERENCE_HZ
    result = probe(folder, ratio, band, vctl, driver_delay=driver_delay, step=step)
    error = offset_ppm(result["frequency"], target)
    corrected = vctl + (target - result["frequency"]) / gain
    if abs(corrected - vctl) > limit:
        raise LoopError(f"whole-deck oscillator {error:.0f} ppm off at vctl {vctl:.4f} V, "
                        f"a step of more than {limit * 1e3:.0f} mV")
    # The ring starts at time zero, so its edges, and fb's, scale with its period.
    feedback = result["feedback"] * result["frequency"] / target
    return {**result, "vctl": corrected, "probe_vctl": vctl, "error_ppm": error,
            "feedback": feedback}


def transient(folder, ratio, point, offset, cycles, reltol=None, step=None, tail=0.5, fallback=None):
    """Closed-loop run from the preset, the reference offset ahead of fb by offset seconds.

    point is lock_point's result. Its vctl comes from the oscillator with the divider as
    its only load; the whole deck runs up to 0.2 % off that, so one probe corrects it
    first. The run reads its own start over the free-running window (start_offset_ppm)
    and ends tail reference periods after the last of cycles periods.

    Where a run at step stops with a time step too small, the probe and the closed loop
    both run again at the fallback step in folder/fallback, because the step moves the
    ring's frequency and the two must share it. Any other failure is raised as it is.
    """
    delay = reference_delay(Path(folder) / "driver")
    result, stopped, lost = spice.with_fallback(
        lambda where, size: closed_loop(where, ratio, point, offset, cycles, delay, reltol, size, tail),
        folder, step, fallback)
    return {**result, "stopped": stopped, "cpu_seconds": result["cpu_seconds"] + lost}


def closed_loop(folder, ratio, point, offset, cycles, delay, reltol, step, tail):
    band = point["band"]
    gain = point["gain_hz_per_v"]
    start = preset(folder, ratio, band, point["vctl"], gain, delay, step=step)
    vctl = start["vctl"]
    first = start["feedback"] - offset
    if first - REFERENCE_EDGE <= FREE_STOP:
        raise LoopError(f"first reference edge at {first * 1e9:.2f} ns falls inside the free-running window")
    stop = first + (cycles + tail) * REFERENCE_PERIOD
    core, trim, start_cpu = start_state(folder, ratio, band, vctl, delay, step)
    wave, cpu, points = run(folder, "loop", deck(ratio, band, vctl, stop, core, first,
                                                 reltol=reltol, step=step, driver_delay=delay, trim=trim))
    vdd = spice.corner_value("vdd")
    time = wave["time"]
    edges = {name: measure.crossings(time, wave[f"v({node})"], vdd / 2, "rise")
             for name, node in (("ref", "ref"), ("fb", "fb"), ("yi", "yi"),
                                ("op", "xpll.op"))}
    edges["ref"] = edges["ref"][edges["ref"] >= first - REFERENCE_PERIOD / 4]
    if edges["ref"].size < cycles:
        raise LoopError(f"only {edges['ref'].size} reference edges in the run")
    return {"wave": wave, "edges": edges, "first": first, "stop": stop, "vctl": vctl,
            "probe_error_ppm": start["error_ppm"], "probe_vctl": start["probe_vctl"],
            "start_offset_ppm": offset_ppm(free_frequency(edges["op"]), ratio * REFERENCE_HZ),
            "driver_delay": delay, "start_offsets": trim, "step": step or MAX_STEP,
            "cpu_seconds": cpu + start_cpu + start["cpu"], "points": points,
            "points_per_period": points / (stop * ratio * REFERENCE_HZ)}


def cycle_bounds(reference, cycles):
    """Window bounds of cycles reference cycles, each from half a period before its rising
    edge to half a period after it, so the last window closes half a period after the
    last counted edge."""
    reference = np.asarray(reference, dtype=float)
    if reference.ndim != 1 or reference.size < cycles:
        raise LoopError(f"{reference.size if reference.ndim == 1 else 0} reference edges, "
                        f"{cycles} needed")
    reference = reference[:cycles]
    spacing = np.diff(reference)
    if not np.all(np.isfinite(reference)) or np.any(np.abs(spacing - REFERENCE_PERIOD) > REFERENCE_PERIOD / 4):
        raise LoopError("reference edges are not one reference period apart")
    half = REFERENCE_PERIOD / 2
    return np.append(reference - half, reference[-1] + half)
