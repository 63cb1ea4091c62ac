"""Lock range of the quadrature divider against the oscillator's measured bands (transistors)."""

import resource
from pathlib import Path

import numpy as np

from fabricpll import bands, measure, spice

# span offsets and compliance offsets beyond each end, in %. Every band at typical, slow and
# fast, at both wire loads, held lock at every step of 0, 1, 3, 6, 10, 15 and 20 % (whole CI
# run, schematic), so the steps between are coarse: the figure resolves the margin to 5 % up
# to 10 % and to 10 % beyond.
SPAN_OFFSETS = (0.0, 5.0, 10.0, 20.0)
COMPLIANCE_OFFSETS = (0.0, 3.0)
COMPLIANCE_VCTL = (0.18, 0.52)
BAND_POINTS = (COMPLIANCE_VCTL[0], bands.WINDOW[0], bands.WINDOW[1], COMPLIANCE_VCTL[1])
UNLOCKED = -1.0

# stimulus shaped like the oscillator's output buffer (4-fin inverter)
EDGE = 15e-12
SOURCE_OHMS = 1500

# step lengths in input cycles; the window count must be even. Bands 0 and 15 at typical gave
# the same lock, margins and supply with 12, 4 and 6 as with 24, 8 and 12, at a third of the CPU.
ACQUIRE = 12
SETTLE = 4
WINDOW = 6
POINTS_PER_CYCLE = 30
PHASE_TOLERANCE = 0.05

OUTPUTS = ("i", "ib", "q", "qb")
COLUMNS = ("time", "v(injp)", "v(i)", "v(q)", "i(vdd)")

# a supply current above this is a non-physical solution, not the divider
SUPPLY_LIMIT = 0.1


class LockError(RuntimeError):
    pass


def band_ends(folder, band_list=range(16)):
    """Oscillator frequency (GHz) per band at 0.18, 0.22, 0.48 and 0.52 V, on transistors.

    The band deck and its figures come from fabricpll.bands, but the band search is left out:
    a corner where the search finds no band must still give its band ends here.
    """
    folder = Path(folder)
    band_list = list(band_list)
    vdd = spice.corner_value("vdd")
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(bands.deck(band_list, list(BAND_POINTS), vdd), folder, "bands")
    ends = read_band_ends(folder, band_list, vdd)
    return ends, bands.spice_cpu(started)


def read_band_ends(folder, band_list, vdd):
    ends = {}
    for band in band_list:
        curve, _ = bands.band_figures(spice.read_table(Path(folder) / f"band{band}.txt"),
                                      BAND_POINTS, vdd)
        if np.any(np.diff(curve) <= 0):
            raise LockError(f"band {band} is not monotonic in vctl: {np.round(curve, 3)}")
        ends[band] = dict(zip(("low_comp", "low", "high", "high_comp"), curve))
    return ends


def nominal_ends(band_list=range(16)):
    """The band plan's typical figures, for design runs before the oscillator is measured."""
    span_per_volt = 0.42 / (bands.WINDOW[1] - bands.WINDOW[0])
    ends = {}
    for band in band_list:
        low = 2.5 + 0.25 * band
        ends[band] = {"low": low, "high": low + 0.42,
                      "low_comp": low - span_per_volt * (bands.WINDOW[0] - COMPLIANCE_VCTL[0]),
                      "high_comp": low + 0.42 + span_per_volt * (COMPLIANCE_VCTL[1] - bands.WINDOW[1])}
    return ends


def side_steps(end, compliance, direction):
    """Test points beyond one end, ordered outward: (kind, offset %, GHz)."""
    steps = [("span", offset, end * (1 + direction * offset / 100)) for offset in SPAN_OFFSETS]
    steps += [("compliance", offset, compliance * (1 + direction * offset / 100))
              for offset in COMPLIANCE_OFFSETS]
    return sorted(steps, key=lambda step: direction * step[2])


def plan(ends):
    """Steps for one band: centre, low side outward, centre again, high side outward."""
    centre = 0.5 * (ends["low"] + ends["high"])
    steps = [("centre", 0.0, centre, "acquire")]
    steps += [(kind, offset, freq, "low") for kind, offset, freq in
              side_steps(ends["low"], ends["low_comp"], -1)]
    steps.append(("centre", 0.0, centre, "acquire"))
    steps += [(kind, offset, freq, "high") for kind, offset, freq in
              side_steps(ends["high"], ends["high_comp"], +1)]
    return [{"kind": kind, "offset": offset, "ghz": freq, "side": side,
             "cycles": (ACQUIRE if side == "acquire" else SETTLE) + WINDOW}
            for kind, offset, freq, side in steps]


def stimulus(steps, vdd, start=0.2e-9):
    """PWL points of op; the phase runs on across every step."""
    times, values = [0.0], [0.0]
    t = start
    for step in steps:
        period = 1e-9 / step["ghz"]
        step["start"] = t
        for _ in range(step["cycles"]):
            times += [t, t + EDGE, t + period / 2, t + period / 2 + EDGE]
            values += [0.0, vdd, vdd, 0.0]
            t += period
        step["stop"] = t
    return np.array(times), np.array(values), t


def pwl(times, values):
    # twelve digits keep edges apart late in a 100 ns run
    return " ".join(f"{time:.12e} {value:.4f}" for time, value in zip(times, values))


def source_lines(steps, vdd):
    """op and on with linear edges of EDGE, each behind SOURCE_OHMS."""
    times, values, stop = stimulus(steps, vdd)
    lines = [f"vop op_src 0 pwl({pwl(times, values)})",
             f"von on_src 0 pwl({pwl(times, vdd - values)})",
             f"Rop op_src injp {SOURCE_OHMS}", f"Ron on_src injn {SOURCE_OHMS}"]
    return lines, stop


def load_lines(netlist):
    """Each output drives a qbuf and a copy of the release gate's input pair."""
    lines = []
    for node in OUTPUTS:
        if ".subckt qbuf" in netlist:
            lines.append(f"xbuf_{node} vdd 0 {node} buf_{node} qbuf")
        else:
            lines += [f"Nlp_{node} buf_{node} {node} vdd vdd pmos_lvt l=20n nfin=4",
                      f"Nln_{node} buf_{node} {node} 0 0 nmos_lvt l=20n nfin=4",
                      f"Cl_{node} {node} 0 2f"]
        lines += [f"Nrp_{node} rel_{node} {node} vdd vdd pmos_lvt l=20n nfin=1",
                  f"Nrn_{node} rel_{node} {node} 0 0 nmos_lvt l=20n nfin=1",
                  f"Cwr_{node} rel_{node} 0 {{cwire_quad*cscale}}"]
    return lines


def bias_lines(netlist):
    """The bias cell as in normal operation after its settle: pd low, fast low."""
    if ".subckt bias " not in netlist:
        raise LockError("the netlist has no bias cell to give nb")
    return ["vpd pd 0 0", "vfast fast 0 0", "xbias vdd 0 pd fast nb pb nbf bias"]


def decode_guesses(band, vdd):
    """.nodeset terms for the decode stack nodes that float at this code, each at its stack's rail.

    A guess rather than a pin, so a cell that decodes the code differently (a wrong bit order)
    still gets its own operating point instead of a node held against a conducting device.
    """
    b0, b1, b2, b3 = [(band >> bit) & 1 for bit in range(4)]
    floating = {"row1_s": b2 and b3, "col1_s": b0 and b1,
                "row3_s": not (b2 or b3), "col3_s": not (b0 or b1)}
    rails = {"row1_s": vdd, "col1_s": vdd, "row3_s": 0, "col3_s": 0}
    return [f"v(xqdiv.{node})={rails[node]:g}" for node in rails if floating[node]]


def deck(band, steps, vdd):
    netlist = spice.netlist()
    if ".subckt qdiv" not in netlist:
        raise LockError("the netlist has no qdiv")
    sources, stop = source_lines(steps, vdd)
    fastest = max(step["ghz"] for step in steps) * 1e9
    max_step = 1 / (fastest * POINTS_PER_CYCLE)
    bits = [(band >> bit) & 1 for bit in range(4)]
    guesses = decode_guesses(band, vdd)
    lines = [f"* qdiv lock, band {band}", spice.header(), spice.OPTIONS, netlist,
             "vdd vdd 0 {vdd}", *bias_lines(netlist),
             *[f"vb{bit} b{bit} 0 {level * vdd:.4g}" for bit, level in enumerate(bits)],
             "vslow slow 0 0",
             *sources,
             "xqdiv vdd 0 nb b0 b1 b2 b3 slow injp injn i ib q qb qdiv",
             *load_lines(netlist),
             # The operating point leaves the ring balanced on its unstable point, so stage 1 is
             # started decided. Stage 2 is left free because on is high at t = 0 and its injection
             # device shorts q to qb.
             f".ic v(i)={vdd:g} v(ib)=0",
             *([".nodeset " + " ".join(guesses)] if guesses else []),
             ".control", spice.WRDATA_SETUP.strip(),
             f"tran {max_step / 4:.4g} {stop:.6g} 0 {max_step:.4g}",
             "wrdata lock.txt v(injp) v(i) v(q) i(vdd)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_run(table):
    """Stop on a run that lacks a column, holds a non-finite value or draws a non-physical current."""
    missing = [name for name in COLUMNS if name not in table]
    if missing:
        raise LockError(f"the lock run lacks {', '.join(missing)}")
    for name in COLUMNS:
        values = np.asarray(table[name], dtype=float)
        if not np.all(np.isfinite(values)):
            raise LockError(f"the lock run holds non-finite values in {name}")
    if np.any(np.diff(table["time"]) <= 0):
        raise LockError("the lock run's time does not rise")
    worst = np.argmax(np.abs(table["i(vdd)"]))
    if abs(table["i(vdd)"][worst]) > SUPPLY_LIMIT:
        raise LockError(f"supply current {table['i(vdd)'][worst]:.3g} A at "
                        f"{table['time'][worst] * 1e9:.3f} ns, a non-physical solution")


def step_lock(t, injp, out, step, vdd):
    """Lock in a step's window: exactly one output period per two input periods, steady phase."""
    t = np.asarray(t, dtype=float)
    if not np.all(np.isfinite(t)):
        raise LockError("non-finite time in the lock run")
    period = 1e-9 / step["ghz"]
    begin = step["stop"] - WINDOW * period
    inside = (t >= begin - period) & (t <= step["stop"])
    if np.count_nonzero(inside) < 2 * WINDOW:
        raise LockError(f"too few points in the window at {step['ghz']:.3f} GHz")
    inputs = measure.crossings(t[inside], injp[inside], vdd / 2, "rise")
    outputs = measure.crossings(t[inside], out[inside], vdd / 2, "rise")
    outputs = outputs[(outputs >= begin) & (outputs < step["stop"])]
    if inputs.size < WINDOW:
        raise LockError(f"the input source lost edges at {step['ghz']:.3f} GHz")
    step["count"] = int(outputs.size)
    if outputs.size != WINDOW // 2:
        step["locked"] = False
        return False
    before = np.searchsorted(inputs, outputs) - 1
    if np.any(before < 0):
        step["locked"] = False
        return False
    # Output edges counted in input periods, so a slipped input cycle shows as a step of 1
    # or 3 and an edge near the input edge doesn't wrap.
    position = before + (outputs - inputs[before]) / period
    drift = position - 2 * np.arange(position.size)
    step["phase_spread"] = float(np.ptp(drift))
    step["locked"] = bool(step["phase_spread"] < PHASE_TOLERANCE)
    return step["locked"]


def side_margin(steps, side, kind):
    """Largest offset that stays locked with every smaller offset on that side, else UNLOCKED."""
    chosen = sorted((step for step in steps if step["side"] == side and step["kind"] == kind),
                    key=lambda step: step["offset"])
    if not chosen:
        raise LockError(f"no {kind} step on the {side} side")
    margin = UNLOCKED
    for step in chosen:
        if not step["locked"]:
            break
        margin = step["offset"]
    return margin


def run_band(band, ends, folder):
    vdd = spice.corner_value("vdd")
    steps = plan(ends)
    spice.run(deck(band, steps, vdd), folder, f"band{band}")
    table = spice.read_table(Path(folder) / "lock.txt")
    (Path(folder) / "lock.txt").rename(Path(folder) / f"band{band}.txt")
    check_run(table)
    for step in steps:
        step_lock(table["time"], table["v(injp)"], table["v(i)"], step, vdd)
    centre = steps[0]
    window = centre["stop"] - WINDOW * 1e-9 / centre["ghz"]
    supply = -measure.mean(table["time"], table["i(vdd)"], window, centre["stop"]) * 1e6
    return {"band": band, "steps": steps, "supply_ua": supply,
            "span_low": side_margin(steps, "low", "span"),
            "span_high": side_margin(steps, "high", "span"),
            "comp_low": side_margin(steps, "low", "compliance"),
            "comp_high": side_margin(steps, "high", "compliance")}


def lock_ranges(folder, ends):
    """Per-band results and the two figures: smallest span and compliance margins (%)."""
    folder = Path(folder)
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    results = [run_band(band, ends[band], folder) for band in sorted(ends)]
    now = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (now.ru_utime - started.ru_utime) + (now.ru_stime - started.ru_stime)
    margins = [(r[f"span_{side}"], r["band"], side) for r in results for side in ("low", "high")]
    margin, band, side = min(margins, key=lambda entry: entry[0])
    compliance = min(min(r["comp_low"], r["comp_high"]) for r in results)
    return {"margin_pct": margin, "compliance_margin_pct": compliance,
            "tail_step_ua": tail_step(results),
            "worst_band": band, "worst_side": side, "lower_bound": margin >= SPAN_OFFSETS[-1],
            "bands": results, "cpu_s": cpu}


def tail_step(results):
    """Smallest rise of the supply current at the span centre from one band to the next (uA).

    The divider's tail follows the code, so the current must rise with every band. None when
    the run holds no two neighbouring bands.
    """
    return bands.divider_step({r["band"]: r["supply_ua"] for r in results})


def report(result):
    """Text table of every step, for the run folder."""
    rows = ["band side kind offset_pct ghz count phase_spread locked"]
    for entry in result["bands"]:
        for step in entry["steps"]:
            rows.append(f"{entry['band']} {step['side']} {step['kind']} {step['offset']:g} "
                        f"{step['ghz']:.4f} {step.get('count', -1)} "
                        f"{step.get('phase_spread', float('nan')):.4f} {int(step.get('locked', False))}")
    return "\n".join(rows) + "\n"


# start-up from the equal state and output quality at one frequency

def _fixed_deck(title, band, ghz, cycles, vdd, bias, initial=""):
    """One band at one input frequency, qdiv on its own supply so its power can be read."""
    netlist = spice.netlist()
    steps = [{"kind": "fixed", "offset": 0.0, "ghz": ghz, "side": "fixed", "cycles": cycles}]
    sources, stop = source_lines(steps, vdd)
    bits = [(band >> bit) & 1 for bit in range(4)]
    max_step = 1 / (ghz * 1e9 * POINTS_PER_CYCLE)
    # With all four outputs pinned the first step at slow fails without a shunt. 1 Tohm moves no
    # divider node of the operating point by more than 1 uV (typical, against none).
    lines = [f"* {title}", spice.header(), spice.SHUNT_OPTIONS, netlist,
             "vdd vdd 0 {vdd}", "vddq vddq 0 {vdd}", *bias,
             *[f"vb{bit} b{bit} 0 {level * vdd:.4g}" for bit, level in enumerate(bits)],
             "vslow slow 0 0", *sources,
             "xqdiv vddq 0 nb b0 b1 b2 b3 slow injp injn i ib q qb qdiv",
             *load_lines(netlist),
             initial or f".ic v(i)={vdd} v(ib)=0 v(q)={vdd} v(qb)=0",
             ".control", spice.WRDATA_SETUP.strip(),
             f"tran {max_step / 4:.4g} {stop:.6g} 0 {max_step:.4g}" + (" uic" if initial else ""),
             "wrdata fixed.txt v(injp) v(i) v(ib) v(q) v(qb) v(buf_i) v(buf_q) v(nb) i(vddq)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n", steps[0]


def quality(folder, band, ghz, cycles=96):
    """I/Q phase, duty and swing over the last 32 input cycles, and the divider's power."""
    vdd = spice.corner_value("vdd")
    netlist = spice.netlist()
    text, step = _fixed_deck(f"qdiv quality, band {band}, {ghz} GHz", band, ghz, cycles, vdd,
                             bias_lines(netlist))
    spice.run(text, folder, "quality")
    table = spice.read_table(Path(folder) / "fixed.txt")
    t = table["time"]
    begin = step["stop"] - 32e-9 / ghz
    inside = t >= begin
    figures = {"ghz_in": ghz, "band": band}
    for node in ("i", "q", "buf_i", "buf_q"):
        rises = measure.crossings(t[inside], table[f"v({node})"][inside], vdd / 2, "rise")
        falls = measure.crossings(t[inside], table[f"v({node})"][inside], vdd / 2, "fall")
        figures[f"duty_{node}"] = measure.duty_cycle(rises, falls)
        figures[f"rises_{node}"] = rises
    figures["iq_deg"] = float(np.mean(measure.phases_deg(figures.pop("rises_i"), figures.pop("rises_q"))))
    # the buffer inverts, so its q edge still trails its i edge by a quarter period
    figures["iq_buf_deg"] = float(np.mean(measure.phases_deg(figures.pop("rises_buf_i"),
                                                             figures.pop("rises_buf_q"))))
    for node in ("i", "ib", "q", "qb"):
        wave = table[f"v({node})"][inside]
        figures[f"swing_{node}"] = (float(wave.min()), float(wave.max()))
    figures["power_uw"] = measure.power(t, np.full_like(t, vdd), table["i(vddq)"], begin, min(step["stop"], t[-1])) * 1e6
    return figures


def startup(folder, band=5, ghz=4.0, release=10e-9, cycles=1200):
    """Lock time after nb comes up, from the equal state (i = ib high, q = qb low)."""
    vdd = spice.corner_value("vdd")
    netlist = spice.netlist()
    bias = [f"Iref 0 nb pwl(0 0 {release:.4g} 0 {release + 1e-9:.4g} {{10u/rscale}})",
            "Nref nb nb 0 0 nmos_lvt l=40n nfin=2"]
    initial = f".ic v(i)={vdd} v(ib)={vdd} v(q)=0 v(qb)=0"
    text, step = _fixed_deck(f"qdiv start-up, band {band}, {ghz} GHz", band, ghz, cycles, vdd,
                             bias, initial)
    spice.run(text, folder, "startup")
    table = spice.read_table(Path(folder) / "fixed.txt")
    t = table["time"]
    period = 1e-9 / ghz
    inputs = measure.crossings(t, table["v(injp)"], vdd / 2, "rise")
    outputs = measure.crossings(t, table["v(i)"], vdd / 2, "rise")
    outputs = outputs[outputs > inputs[0]]
    if outputs.size < 8:
        return {"locked": False, "lock_ns": float("nan"), "release_ns": release * 1e9}
    before = np.searchsorted(inputs, outputs) - 1
    phase = (outputs - inputs[before]) / period
    final = phase[-1]
    steady = np.abs(((phase - final + 1) % 2) - 1) < PHASE_TOLERANCE
    periods_ok = np.abs(np.diff(outputs) - 2 * period) < PHASE_TOLERANCE * period
    good = steady[1:] & periods_ok
    bad = np.nonzero(~good)[0]
    first = outputs[bad[-1] + 1] if bad.size else outputs[0]
    locked = bool(good[-16:].all())
    return {"locked": locked, "lock_ns": (first - release) * 1e9, "release_ns": release * 1e9,
            "stop_ns": step["stop"] * 1e9}
