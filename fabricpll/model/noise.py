"""Random jitter estimate: device noise densities shaped by the loop and integrated at the outputs."""

import math
import os
import resource
from pathlib import Path

import numpy as np

from fabricpll import bands, spice
from fabricpll.model import isf
from fabricpll.model.isf import NoiseError

BOLTZMANN = 1.380649e-23
REFERENCE_HZ = 250e6
RATIO_OSCILLATOR_HZ = {14: 3.5e9, 16: 4.0e9, 18: 4.5e9}
PUMP_CURRENT = {14: 18.4e-6, 16: 21e-6, 18: 23.6e-6}
SELECT = {14: (0, 0), 16: (1, 0), 18: (0, 1)}  # s0, s1
F_LOW = 10e3
F_HIGH = 125e6
OFFSETS = np.logspace(3, 9, 241)
RING_SHARE_PS = 2.0

# stages counted for the edge jitter of the logic blocks, a stated estimate
EDGE_STAGES = {"qdiv": 2, "buffers": 4, "tspc": 5, "pfd": 5}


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


# ---------------------------------------------------------------- loop stand-in

def _stand_in_transfers(icp, kvco, ratio, r=8.5e3, c1=80e-12, c2=2.7e-12):
    """Charge-pump loop transfers (callables of f in Hz) with the linear model's keys.

    Stand-in for the linear model's transfers, to be replaced by them at integration.
    kvco is in Hz/V, icp in A.
    """
    gain = 2 * np.pi * kvco

    def impedance(s):
        return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))

    def open_loop(s):
        return icp / (2 * np.pi) * impedance(s) * gain / s / ratio

    def at(function):
        return lambda f: function(2j * np.pi * np.asarray(f, dtype=float))

    return {
        "open_loop": at(open_loop),
        "reference": at(lambda s: ratio * open_loop(s) / (1 + open_loop(s))),
        "oscillator": at(lambda s: 1 / (1 + open_loop(s))),
        "pump": at(lambda s: impedance(s) * gain / s / (1 + open_loop(s))),
        "resistor": at(lambda s: c1 / (c1 + c2 + s * r * c1 * c2) * gain / s / (1 + open_loop(s))),
        "control": at(lambda s: gain / s / (1 + open_loop(s))),
    }


def loop_transfers(fit, ratio, kvco, corner_scales):
    """The linear model's transfers when a fit is given, else the stand-in at this corner."""
    if fit is not None:
        from fabricpll.model import linear
        return linear.transfers(fit, ratio)
    rscale, cscale = corner_scales
    return _stand_in_transfers(PUMP_CURRENT[ratio] / rscale, kvco, ratio,
                               r=8.5e3 * rscale, c1=80e-12 * cscale, c2=2.7e-12 * cscale)


# ---------------------------------------------------------------- pump and logic edges

def pump_deck(ratio, vctl, vdd):
    """Bias and pump with up and dn both on, the output held at vctl through 1 ohm."""
    s0, s1 = SELECT[ratio]
    start, stop, points = isf.NOISE_FREQUENCIES
    lines = ["* pump output current noise with both sources on", spice.header(),
             ".options sparse rshunt=1e10", spice.netlist(),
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
    values = {}
    for name in names:
        for line in log.splitlines():
            parts = line.replace("=", " ").split()
            if len(parts) == 2 and parts[0].lower() == f"i({name})":
                values[name] = float(parts[1])
    missing = [name for name in names if name not in values]
    if missing:
        raise NoiseError(f"edge run prints no current for {', '.join(missing)}")
    return values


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


# ---------------------------------------------------------------- one corner

def corner_scales():
    return spice.corner_value("rscale"), spice.corner_value("cscale")


def min_pulse(fit):
    """The PFD's reset pulse: the fit's figure, else the pump note's value at this corner."""
    if fit is not None:
        return fit.min_pulse
    return {"typical": 64e-12, "slow": 94e-12, "fast": 47e-12}.get(spice.corner_name(), 94e-12)


def sources_at(ring, pump, edge_sigma, f, temperature, rscale, pulse):
    """Every source as (transfer key, density over f)."""
    oscillator = ring["frequency"]
    output = oscillator / 2
    duty = pulse * REFERENCE_HZ
    flicker = pump["flicker"](f)
    reference_phase = (2 * np.pi * REFERENCE_HZ) ** 2
    output_phase = (2 * np.pi * output) ** 2
    return {
        "ring": ("oscillator", ring["ring"]["white"] + ring["ring"]["flicker"]),
        "header": ("oscillator", ring["header"]["header"]),
        "vtoi": ("oscillator", ring["header"]["vtoi"]),
        "bias": ("oscillator", ring["header"]["bias"]),
        "pump": ("pump", duty * pump["white"] + duty ** 2 * flicker),
        "resistor": ("resistor", np.full_like(f, 4 * BOLTZMANN * (temperature + 273.15) * 8.5e3 * rscale)),
        "qdiv": (None, output_phase * white_timing(edge_sigma * math.sqrt(EDGE_STAGES["qdiv"]), output, f)),
        "buffers": (None, output_phase * white_timing(edge_sigma * math.sqrt(EDGE_STAGES["buffers"]), output, f)),
        "tspc": ("reference", reference_phase * white_timing(edge_sigma * math.sqrt(EDGE_STAGES["tspc"]), REFERENCE_HZ, f)),
        "pfd": ("reference", reference_phase * white_timing(edge_sigma * math.sqrt(EDGE_STAGES["pfd"]), REFERENCE_HZ, f)),
    }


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


def estimate(folder, picks, fit=None, offsets=OFFSETS, rerun=True):
    """Jitter estimate at this corner for each ratio in picks {ratio: (band, vctl)}.

    With rerun False the outputs of an earlier run in folder are read again and no CPU
    time is counted.
    """
    folder = Path(folder)
    vdd = spice.corner_value("vdd")
    temperature = spice.corner_value("temp")
    rscale, cscale = corner_scales()
    pulse = min_pulse(fit)
    results = {}
    cpu = {}
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    if rerun:
        spice.run(edge_deck(vdd), folder / "edge", "edge")
    edge_sigma = edge_jitter(folder / "edge", vdd, spice.corner_value("cload"))
    cpu["edges"] = bands.spice_cpu(started)
    for ratio, (band, vctl) in sorted(picks.items()):
        if rerun:
            ring = isf.measure_ring(folder / f"ring_r{ratio}", band, vctl, RATIO_OSCILLATOR_HZ[ratio], offsets)
        else:
            ring = isf.analyse_ring(folder / f"ring_r{ratio}", band, vctl, RATIO_OSCILLATOR_HZ[ratio], offsets)
            ring["cpu"] = {"transient": 0.0, "noise": 0.0}
        started = resource.getrusage(resource.RUSAGE_CHILDREN)
        if rerun:
            spice.run(pump_deck(ratio, vctl, vdd), folder / f"pump_r{ratio}", "pump")
        pump = pump_noise(folder / f"pump_r{ratio}")
        cpu[f"pump_r{ratio}"] = bands.spice_cpu(started)
        cpu[f"ring_r{ratio}"] = ring["cpu"]["transient"]
        cpu[f"noise_r{ratio}"] = ring["cpu"]["noise"]
        transfers = loop_transfers(fit, ratio, ring["slopes"]["vctl"], (rscale, cscale))
        sources = sources_at(ring, pump, edge_sigma, offsets, temperature, rscale, pulse)
        shaped = noise_by_source(sources, transfers, offsets)
        carrier = ring["frequency"] / 2
        shares = {name: jitter_rms(psd, offsets, carrier=carrier) for name, psd in shaped.items()}
        oscillator = shaped["ring"] + shaped["header"] + shaped["vtoi"]
        shares["vco_vtoi"] = jitter_rms(oscillator, offsets, carrier=carrier)
        total = jitter_rms(sum(shaped.values()), offsets, carrier=carrier)
        devices = noise_by_source({name: ("oscillator", density) for name, density in ring["devices"].items()},
                                  transfers, offsets)
        results[ratio] = {"ring": ring, "shaped": shaped, "shares": shares, "total": total,
                          "devices": {name: jitter_rms(psd, offsets, carrier=carrier) for name, psd in devices.items()},
                          "carrier": carrier, "edge_sigma": edge_sigma, "pump": pump,
                          "free_running": ring["ring"], "duty": pulse * REFERENCE_HZ}
    worst = max(results, key=lambda ratio: results[ratio]["total"])
    return {"ratios": results, "worst": worst, "cpu": cpu, "offsets": np.asarray(offsets),
            "corner": spice.corner_name()}


def ring_current_for(result, ratio):
    """Supply current (A) of vco and vtoi that would bring the ring stages' share to RING_SHARE_PS.

    Scaling every ring device and its current by m leaves the frequency and divides the
    ring's phase noise by m, so its share goes as 1/sqrt(m).
    """
    entry = result["ratios"][ratio]
    share = entry["shares"]["ring"] * 1e12
    factor = max(1.0, (share / RING_SHARE_PS) ** 2)
    return entry["ring"]["supply_a"] * factor, factor


def figures(result):
    """Row figure and shares, as name -> value, for the blocks bench to print."""
    worst = result["ratios"][result["worst"]]
    lines = {"jitter_rms_ps": worst["total"] * 1e12, "jitter_ratio": result["worst"]}
    for name, value in worst["shares"].items():
        lines[f"jitter_{name}_ps"] = value * 1e12
    for name, value in worst["devices"].items():
        lines[f"jitter_{name}_ps"] = value * 1e12
    for ratio, entry in sorted(result["ratios"].items()):
        lines[f"jitter_r{ratio}_ps"] = entry["total"] * 1e12
        lines[f"ring_isf_rms_r{ratio}_rad_per_fc"] = entry["ring"]["isf_rms"] * 1e-15
        lines[f"ring_power_r{ratio}_mw"] = entry["ring"]["supply_a"] * entry["ring"]["vdd"] * 1e3
        current, factor = ring_current_for(result, ratio)
        lines[f"ring_current_r{ratio}_ma"] = entry["ring"]["supply_a"] * 1e3
        lines[f"ring_current_for_share_r{ratio}_ma"] = current * 1e3
        lines[f"ring_power_for_share_r{ratio}_mw"] = current * entry["ring"]["vdd"] * 1e3
    lines["noise_cpu_s"] = sum(result["cpu"].values())
    return lines


def print_figures(folder, picks, fit=None, rerun=True):
    """Run the estimate and print its figures as name = value lines."""
    result = estimate(folder, picks, fit, rerun=rerun)
    for name, value in figures(result).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return result


def plot(result, path, ratio=18):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    entry = result["ratios"][ratio]
    f = result["offsets"]
    figure, axes = plt.subplots(figsize=(6.2, 3.6), dpi=110)
    total = sum(entry["shaped"].values())
    axes.semilogx(f, 10 * np.log10(total / 2), color="black", linewidth=1.4, label="total")
    for name, psd in entry["shaped"].items():
        axes.semilogx(f, 10 * np.log10(np.clip(psd / 2, 1e-30, None)), linewidth=0.9, label=name)
    axes.semilogx(f, 10 * np.log10((entry["free_running"]["white"] + entry["free_running"]["flicker"]) / 8),
                  color="0.5", linestyle="--", linewidth=0.8, label="ring, free-running")
    for edge in (F_LOW, F_HIGH):
        axes.axvline(edge, color="0.7", linewidth=0.6, linestyle=":")
    axes.set_ylim(-190, -60)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) at the outputs (dBc/Hz)")
    axes.set_title(f"phase noise by source, {result['corner']}, ratio {ratio}\n(estimate from simulated sensitivities and device noise)", fontsize=8)
    axes.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5))
    axes.tick_params(labelsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    import argparse

    parser = argparse.ArgumentParser(description="Random jitter estimate on transistors at one corner.")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--pick", action="append", default=[], metavar="RATIO:BAND:VCTL",
                        help="lock point of a ratio, as the blocks bench's band search picks it")
    parser.add_argument("--plot", help="write the phase-noise PNG of ratio 18 here")
    parser.add_argument("--reuse", action="store_true", help="read the outputs of an earlier run again")
    args = parser.parse_args()
    if args.corner:
        os.environ["FABRICPLL_CORNER"] = args.corner
    if not args.pick:
        parser.error("give at least one --pick RATIO:BAND:VCTL")
    picks = {}
    for item in args.pick:
        try:
            ratio, band, vctl = item.split(":")
            picks[int(ratio)] = (int(band), float(vctl))
        except ValueError:
            parser.error(f"bad --pick {item}")
    folder = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "noise" / spice.corner_name())
    result = print_figures(folder, picks, rerun=not args.reuse)
    for part, seconds in sorted(result["cpu"].items()):
        print(f"cpu_{part}_s = {seconds:.1f}")
    if args.plot:
        Path(args.plot).parent.mkdir(parents=True, exist_ok=True)
        plot(result, args.plot)


if __name__ == "__main__":
    main()
