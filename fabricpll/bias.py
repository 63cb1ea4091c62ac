"""Unit current, start-up and settling of the bias cell on transistors."""

import resource
from pathlib import Path

import numpy as np

from fabricpll import measure, spice

# transient plan, in seconds
RELEASE = 5e-9
FAST_END = 200e-9
STOP = 300e-9
RAMP = 10e-9
EDGE = 20e-12
MAX_STEP = 20e-12

# The unit is read as the current of a 2-fin copy with its drain held at this voltage.
COPY_VOLTS = 0.35
SETTLE_BAND = 0.01
FINAL_SPAN = 10e-9

NOMINAL_UA = 10.0


class BiasError(RuntimeError):
    pass


def deck(power_on=False):
    """The bias cell alone with 2-fin copies on nb, nbf and pb held at 0.35 V.

    With power_on the supply ramps from zero with pd low, from a zero initial state;
    otherwise the cell starts from its power-down operating point and pd falls.
    """
    vdd = spice.corner_value("vdd")
    if power_on:
        supply = f"vdd vdd 0 pwl(0 0 {RAMP:.4g} {vdd})"
        pd = "vpd pd 0 0"
        fast = f"vfast fast 0 pwl(0 0 {RAMP:.4g} {vdd} {FAST_END:.4g} {vdd} {FAST_END + EDGE:.6g} 0)"
        start = "uic"
    else:
        supply = "vdd vdd 0 {vdd}"
        pd = f"vpd pd 0 pwl(0 {vdd} {RELEASE:.4g} {vdd} {RELEASE + EDGE:.6g} 0)"
        fast = f"vfast fast 0 pwl(0 {vdd} {FAST_END:.4g} {vdd} {FAST_END + EDGE:.6g} 0)"
        start = ""
    lines = [
        "* bias cell unit and start-up", spice.header(), spice.OPTIONS, spice.netlist(),
        supply, pd, fast,
        "xbias vdd 0 pd fast nb pb nbf bias",

        # unit copies
        "Ncn dn nb 0 0 nmos_lvt l=40n nfin=2", f"vcn dn 0 {COPY_VOLTS}",
        "Ncf df nbf 0 0 nmos_lvt l=40n nfin=2", f"vcf df 0 {COPY_VOLTS}",
        "Ncp dp pb vdd vdd pmos_lvt l=40n nfin=2", f"vcp dp 0 {COPY_VOLTS}",

        ".control", spice.WRDATA_SETUP.strip(),
        f"tran 10p {STOP:.4g} 0 {MAX_STEP:.4g} {start}".rstrip(),
        "wrdata bias.txt v(nb) v(nbf) v(pb) i(vcn) i(vcf) i(vcp) i(vdd)",
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def settling(time, current, release, end, band=SETTLE_BAND, span=FINAL_SPAN):
    """Final value, settling time, overshoot and undershoot (%) of a current between release and end.

    The final value is the mean over the span before end. The settling time is the last
    instant after release at which the current lies outside band (a fraction) of the final
    value. The overshoot is the largest excess over the final value once the current has
    first reached it, and the undershoot the largest shortfall after its peak, which a
    ringing loop shows and a start-up kick that decays does not.
    """
    time, current = measure._check(time, current)
    release = measure._number(release, "release")
    end = measure._number(end, "end")
    if release < 0 or release >= end - span or end > time[-1]:
        raise BiasError(f"release at {release * 1e9:.2f} ns and end at {end * 1e9:.2f} ns do not fit the run")
    final = float(np.mean(current[(time >= end - span) & (time <= end)]))
    if final <= 0:
        raise BiasError(f"no unit current at {end * 1e9:.1f} ns ({final * 1e6:.3g} uA): the cell did not start")
    inside = (time >= release) & (time <= end)
    t, i = time[inside], current[inside]
    outside = np.nonzero(np.abs(i - final) > band * final)[0]
    if outside.size and t[outside[-1]] >= end - span:
        raise BiasError(f"the unit current is still moving at {end * 1e9:.1f} ns")
    settle = (t[outside[-1]] - release) if outside.size else 0.0
    reached = np.nonzero(i >= final)[0]
    overshoot = max(0.0, (float(np.max(i[reached[0]:])) - final) / final * 100)
    peak = int(np.argmax(i))
    undershoot = max(0.0, (final - float(np.min(i[peak:]))) / final * 100)
    return final, settle, overshoot, undershoot


def _column(table, name):
    if name not in table:
        raise BiasError(f"bias run lacks {name}")
    return table[name]


def figures(table, power_on=False):
    """Figures of one run's table; currents are taken as flowing into the copies."""
    time = _column(table, "time")
    unit = -_column(table, "i(vcn)")
    filtered = -_column(table, "i(vcf)")
    sourced = _column(table, "i(vcp)")
    supply = -_column(table, "i(vdd)")
    vdd = spice.corner_value("vdd")
    if power_on:
        final, settle, _, undershoot = settling(time, filtered, RAMP, FAST_END)
        return {"bias_poweron_ua": final * 1e6, "bias_poweron_settle_ns": settle * 1e9,
                "bias_poweron_undershoot_pct": undershoot}
    final, settle, overshoot, undershoot = settling(time, filtered, RELEASE, FAST_END)
    down = time < RELEASE
    tail = time >= time[-1] - FINAL_SPAN
    if not np.any(down):
        raise BiasError("bias run lacks points before release")
    for name, values in (("nb", unit), ("pb", sourced)):
        if float(np.mean(values[tail])) <= 0:
            raise BiasError(f"the {name} copy carries no current at the end of the run")
    return {
        "bias_unit_ua": float(np.mean(unit[tail])) * 1e6,
        "bias_nbf_ua": float(np.mean(filtered[tail])) * 1e6,
        "bias_pb_ua": float(np.mean(sourced[tail])) * 1e6,
        "bias_settle_ns": settle * 1e9,
        "bias_overshoot_pct": overshoot,
        "bias_undershoot_pct": undershoot,
        "bias_pd_na": float(np.max(np.abs(supply[down]))) * 1e9,
        "bias_power_uw": float(np.mean(supply[tail])) * vdd * 1e6,
    }


def measure_bias(folder):
    """Unit current and start-up figures of the bias cell at this run's corner."""
    folder = Path(folder)
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = {}
    for name, power_on in (("release", False), ("poweron", True)):
        spice.run(deck(power_on), folder / name, "bias")
        result.update(figures(spice.read_table(folder / name / "bias.txt"), power_on))
    now = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["bias_cpu_s"] = (now.ru_utime - started.ru_utime) + (now.ru_stime - started.ru_stime)
    return result


if __name__ == "__main__":
    import os

    found = measure_bias(Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "bias" / spice.corner_name()))
    for key, value in found.items():
        print(f"{key} = {value:.4f}")
