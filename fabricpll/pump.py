"""Charge-pump currents and PFD-plus-pump charge from transistor benches."""

import resource
from pathlib import Path

import numpy as np

from fabricpll import measure, spice

RATIOS = {14: (0, 0), 16: (0, 1), 18: (1, 0)}
POINTS = (0.18, 0.22, 0.35, 0.48, 0.52)
WINDOW = (0.22, 0.48)
COMPLIANCE = (0.18, 0.52)
SWEEP_STEP = 0.01
OFFSETS_PS = (-100, -20, 0, 20, 100)
REF_PERIOD = 4e-9
REF_EDGE = 15e-12
SOURCE_OHMS = 1000.0
CLOCK_OHMS = 500.0
CYCLES = 4
# The model's zero-offset PFD run: one cycle of charge after the two that follow rst, which
# read the same pulse and charge as four at typical.
MODEL_CYCLES = 3
# the filter cell's C1, for the leakage into it
FILTER_C1 = 52e-12


class PumpError(RuntimeError):
    pass


def _cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def bias_lines(cells_text, bench=False):
    """The bias cell when the netlist has one (unless bench is set), else a bench diode carrying 10 uA."""
    if not bench and ".subckt bias " in cells_text.lower():
        return ["vpd pd 0 0", "vfast fast 0 0", "xbias vdd 0 pd fast nb pb nbf bias"]
    # the bench current follows 1/R like the bias cell's unit
    return ["ibias vdd nb {10u/rscale}", "Nbias nb nb 0 0 nmos_lvt l=40n nfin=2"]


def _deck(title, body, control, bench_bias=False, options=None):
    cells = spice.netlist()
    lines = [f"* {title}", spice.header(), options or spice.OPTIONS, cells, "vdd vdd 0 {vdd}"]
    lines += bias_lines(cells, bench_bias) + body + [".control", spice.WRDATA_SETUP.strip()] + control
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def dc_deck(ratio):
    """Static up, down and idle currents into out, swept over the compliance."""
    s1, s0 = RATIOS[ratio]
    vdd = spice.corner_value("vdd")
    body = [
        f"vs0 s0 0 {s0 * vdd}", f"vs1 s1 0 {s1 * vdd}",
        f"vup upx 0 {vdd}", "vupb upbx 0 0", "vdn dnx 0 0", f"vdnb dnbx 0 {vdd}",
        f"rup upx up {SOURCE_OHMS}", f"rupb upbx upb {SOURCE_OHMS}",
        f"rdn dnx dn {SOURCE_OHMS}", f"rdnb dnbx dnb {SOURCE_OHMS}",
        "vout outx 0 0.35", "vsense outx out 0",
        "xcp vdd 0 nb up upb dn dnb s0 s1 out cp",
    ]
    low, high = COMPLIANCE
    sweep = f"dc vout {low} {high} {SWEEP_STEP}"
    control = [
        sweep, "wrdata up.txt i(vsense)",
        "alter vup dc=0", f"alter vupb dc={vdd}", f"alter vdn dc={vdd}", "alter vdnb dc=0",
        sweep, "wrdata dn.txt i(vsense)",
        "alter vdn dc=0", f"alter vdnb dc={vdd}",
        sweep, "wrdata idle.txt i(vsense)",
    ]
    return _deck(f"pump currents, ratio {ratio}", body, control)


def _column(table, name):
    if name not in table:
        raise PumpError(f"waveform lacks {name}")
    return table[name]


def _sweep(path):
    table = spice.read_table(path)
    volts = _column(table, "v-sweep")
    # current into out from the pump is the current leaving through the sense source
    current = -_column(table, "i(vsense)")
    if volts.size < 2:
        raise PumpError(f"sweep in {path} is too short")
    return volts, current


def _at(volts, values, point):
    index = np.nonzero(np.isclose(volts, point, atol=SWEEP_STEP / 10))[0]
    if index.size != 1:
        raise PumpError(f"sweep has no point at {point} V")
    return float(values[index[0]])


def _finite(values, name):
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise PumpError(f"{name} holds non-finite values")
    return values


def mismatch_pct(up, down):
    """Signed up/down mismatch in percent of their mean, at each point."""
    up = _finite(up, "up current")
    down = _finite(down, "down current")
    if np.any(up <= 0) or np.any(down <= 0):
        raise PumpError("a pump current has the wrong sign or is zero")
    return 100 * (up - down) / ((up + down) / 2)


def worst(values):
    """The entry of largest magnitude, sign kept."""
    values = _finite(values, "values")
    if values.size == 0:
        raise PumpError("nothing to take the worst of")
    return float(values[np.argmax(np.abs(values))])


def summarize_currents(sweeps):
    """Figures from {ratio: (volts, up, down, idle)} with currents in amperes, up and down positive."""
    figures = {}
    mismatches = []
    leaks = []
    sign_ok = True
    for ratio, (volts, up, down, idle) in sorted(sweeps.items()):
        for point in POINTS:
            tag = f"r{ratio}_{round(point * 1000)}mv"
            figures[f"cp_up_{tag}_ua"] = _at(volts, up, point) * 1e6
            figures[f"cp_dn_{tag}_ua"] = _at(volts, down, point) * 1e6
        inside = (volts >= WINDOW[0] - 1e-9) & (volts <= WINDOW[1] + 1e-9)
        if not np.any(inside):
            raise PumpError("sweep does not cover the window")
        mismatches.append(worst(mismatch_pct(up[inside], down[inside])))
        for point in COMPLIANCE:
            sign_ok &= _at(volts, up, point) > 0 and _at(volts, down, point) > 0
        leaks.append(worst(idle))
        figures[f"cp_icp_r{ratio}_ua"] = 0.5 * (_at(volts, up, 0.35) + _at(volts, down, 0.35)) * 1e6
    figures["cp_mismatch_pct"] = worst(mismatches)
    figures["cp_sign_ok"] = 1 if sign_ok else 0
    figures["cp_idle_leak_na"] = worst(leaks) * 1e9
    return figures


def measure_currents(folder):
    folder = Path(folder)
    sweeps = {}
    for ratio in RATIOS:
        work = folder / f"dc_r{ratio}"
        spice.run(dc_deck(ratio), work, "dc")
        volts, up = _sweep(work / "up.txt")
        _, down = _sweep(work / "dn.txt")
        _, idle = _sweep(work / "idle.txt")
        sweeps[ratio] = (volts, up, -down, idle)
    return summarize_currents(sweeps)


def _clock(name, node, delay, vdd):
    high = REF_PERIOD / 2 - REF_EDGE
    return [f"v{name} {node}x 0 pulse(0 {vdd} {delay:.6e} {REF_EDGE} {REF_EDGE} {high:.6e} {REF_PERIOD})",
            f"r{name} {node}x {node} {CLOCK_OHMS}"]


def pfd_deck(offset_ps, ratio=16, cycles=CYCLES):
    """PFD into the pump with fb offset from ref; out held at mid-window by a bench source."""
    s1, s0 = RATIOS[ratio]
    vdd = spice.corner_value("vdd")
    start = 2e-9
    body = _clock("ref", "ref", start, vdd) + _clock("fb", "fb", start + offset_ps * 1e-12, vdd)
    body += [
        # the pfd and pump get their own supplies so their power excludes the bias
        "vddp vddp 0 {vdd}", "vddc vddc 0 {vdd}",
        f"vrst rst 0 pwl(0 {vdd} 1n {vdd} 1.02n 0)",
        f"vs0 s0 0 {s0 * vdd}", f"vs1 s1 0 {s1 * vdd}",
        # 100 ohm in the holding source keeps the switch edges from stalling the time step
        "vout outx 0 0.35", "vsense outx outr 0", "rout outr out 100",
        "xpfd vddp 0 rst ref fb up upb dn dnb pfd",
        "xcp vddc 0 nb up upb dn dnb s0 s1 out cp",
    ]
    stop = start + cycles * REF_PERIOD
    control = [f"tran 0.5p {stop:.6e} 0 1p",
               "wrdata pfd.txt v(up) v(dn) v(upb) v(dnb) i(vsense) i(vddp) i(vddc)"]
    return _deck(f"pfd and pump, fb offset {offset_ps} ps", body, control)


def cycle_charge(time, current, start, cycles):
    """Net charge in each whole reference cycle from start."""
    time = _finite(time, "time")
    current = _finite(current, "current")
    if time.shape != current.shape or np.any(np.diff(time) <= 0):
        raise PumpError("time and current must be equal arrays with time rising")
    charges = []
    for k in range(cycles):
        low = start + (k - 0.25) * REF_PERIOD
        high = low + REF_PERIOD
        if low < time[0] or high > time[-1]:
            raise PumpError("waveform does not span the cycle")
        grid = np.linspace(low, high, 20001)
        charges.append(np.trapezoid(np.interp(grid, time, current), grid))
    return np.array(charges)


def pulse_widths(time, wave, level):
    rises = measure.crossings(time, wave, level, "rise")
    falls = measure.crossings(time, wave, level, "fall")
    widths = [falls[falls > rise][0] - rise for rise in rises if np.any(falls > rise)]
    if not widths:
        raise PumpError("no whole pulse")
    return np.array(widths)


def measure_pfd(folder, icp_ua, offsets=OFFSETS_PS, cycles=CYCLES):
    """Charge per cycle and pulse widths for each fb offset, with icp_ua the ratio-16 pump current.

    The charge is the mean of the cycles after the first two, so three cycles give one.
    """
    if cycles < 3:
        raise PumpError("the PFD run needs three cycles or more")
    folder = Path(folder)
    vdd = spice.corner_value("vdd")
    figures = {}
    charges = {}
    for offset in offsets:
        tag = f"{offset:+d}ps".replace("+", "p").replace("-", "m")
        work = folder / f"pfd_{tag}"
        spice.run(pfd_deck(offset, cycles=cycles), work, "pfd")
        table = spice.read_table(work / "pfd.txt")
        time = _column(table, "time")
        current = -_column(table, "i(vsense)")
        # the first cycle follows rst and the matching loop's start, so it is left out
        charges[offset] = float(np.mean(cycle_charge(time, current, 2e-9 + REF_PERIOD, cycles - 1)[1:]))
        figures[f"pfd_charge_{tag}_fc"] = charges[offset] * 1e15
        if offset == 0:
            figures["pfd_up_min_ps"] = float(np.min(pulse_widths(time, _column(table, "v(up)"), vdd / 2))) * 1e12
            figures["pfd_dn_min_ps"] = float(np.min(pulse_widths(time, _column(table, "v(dn)"), vdd / 2))) * 1e12
            late = time >= 2e-9 + REF_PERIOD
            supply = -(_column(table, "i(vddp)") + _column(table, "i(vddc)"))
            figures["pfd_cp_power_uw"] = float(np.trapezoid(supply[late], time[late])
                                               / (time[late][-1] - time[late][0])) * vdd * 1e6
    icp = icp_ua * 1e-6
    zero = charges.get(0, 0.0)
    if 0 in charges:
        figures["pfd_static_offset_ps"] = zero / icp * 1e12
    for offset, charge in charges.items():
        if offset:
            tag = f"{offset:+d}ps".replace("+", "p").replace("-", "m")
            # gain about the zero-offset charge, so injection does not read as gain error
            figures[f"pfd_gain_{tag}"] = (charge - zero) / (icp * offset * 1e-12)
    return figures


PRESET_STARTS = (0.0, 0.52)
PRESET_END = 400e-9
SETTLE_TIME = 256e-9


def preset_deck(start, bench_bias=False):
    """Filter with C1 and vctl starting at start, preset high, then low."""
    vdd = spice.corner_value("vdd")
    body = [
        "vddl vddl 0 {vdd}",
        f"vpre presetx 0 pwl(0 {vdd} {PRESET_END:.4e} {vdd} {PRESET_END + 20e-12:.4e} 0)",
        f"rpre presetx preset {SOURCE_OHMS}",
        "xlpf vddl 0 nb vctl preset lpf",
        f".ic v(xlpf.zero)={start} v(vctl)={start}",
    ]
    # 20 ps at most: with 0.5 ns the bias cell's start from zero stopped the run at fast_hot
    # (time step too small at its resistor node)
    control = [f"tran 0.1n {PRESET_END + 200e-9:.4e} 0 20p uic",
               "wrdata preset.txt v(vctl) v(xlpf.zero) i(vddl)"]
    return _deck(f"filter preset from {start} V", body, control, bench_bias)


def measure_preset(folder, bench_bias=False):
    """Preset level, C1 error at the end of bias settle, and leakage into C1 once released."""
    folder = Path(folder)
    cscale = spice.corner_value("cscale")
    vdd = spice.corner_value("vdd")
    figures = {}
    errors = []
    leaks = []
    for start in PRESET_STARTS:
        work = folder / f"preset_{round(start * 1000)}mv"
        spice.run(preset_deck(start, bench_bias), work, "preset")
        table = spice.read_table(work / "preset.txt")
        time = _column(table, "time")
        zero = _column(table, "v(xlpf.zero)")
        held = float(np.interp(PRESET_END - 1e-9, time, zero))
        errors.append(float(np.interp(SETTLE_TIME, time, zero)) - held)
        late = time > PRESET_END + 100e-9
        if np.count_nonzero(late) < 10:
            raise PumpError("too few points after preset")
        leaks.append(np.polyfit(time[late], zero[late], 1)[0] * FILTER_C1 * cscale)
        figures["lpf_preset_v"] = held
        during = (time > PRESET_END - 50e-9) & (time < PRESET_END - 1e-9)
        figures["lpf_preset_power_uw"] = -float(np.mean(_column(table, "i(vddl)")[during])) * vdd * 1e6
        after = time > PRESET_END + 100e-9
        figures["lpf_power_uw"] = -float(np.mean(_column(table, "i(vddl)")[after])) * vdd * 1e6
    figures["lpf_settle_error_mv"] = worst(errors) * 1e3
    figures["lpf_leak_na"] = worst(leaks) * 1e9
    return figures


def measure_pump(folder, offsets=OFFSETS_PS):
    """Every pump figure for the corner of this run; any failed simulation raises."""
    before = _cpu()
    figures = measure_currents(folder)
    figures.update(measure_pfd(folder, figures["cp_icp_r16_ua"], offsets))
    figures["cpu_s"] = _cpu() - before
    return figures

