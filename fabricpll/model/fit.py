"""Fit of the phase-domain model to the block benches' transistor runs."""

import bisect
import dataclasses
import functools
import json
import math
import os
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

REFERENCE_HZ = 250e6
RATIOS = (14, 16, 18)
BANDS = range(16)
WINDOW = (0.22, 0.48)
COMPLIANCE = (0.18, 0.52)
MIDDLE = 0.35
FIT_FILE = "fit.json"

# plan values of the architecture
PLAN_BAND0_HZ = 2.55e9
PLAN_STEP_HZ = 0.25e9
PLAN_GAIN = 1.6e9
PLAN_ICP = {14: 18.4e-6, 16: 21e-6, 18: 23.6e-6}
PLAN_R, PLAN_C1, PLAN_C2 = 8.5e3, 80e-12, 2.7e-12
PLAN_WINDOW = (0.46, 0.24)
PLAN_PRESET = 0.35
PLAN_SLOW_TAU = 1e-6

# Values the plan does not give, taken from the typical corner's block runs in the
# design notes. measure() replaces those it measures.
TYPICAL_MIN_PULSE = 64e-12
TYPICAL_TSPC_DELAY = 21e-12
WINDOW_HYSTERESIS = 0.021
# The divider held lock at every step of 20 % beyond each band's span at every corner
# (qdiv_lock bench), so 20 % is a lower bound of its range.
DIVIDER_MARGIN = 0.2

# band cell's gate filter
RAMP_OHMS = 100e6
RAMP_FARADS = 0.1e-12


class ModelError(RuntimeError):
    pass


def _positive(name, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise ModelError(f"{name} must be a positive finite number, got {value!r}")


@dataclass(frozen=True)
class BandLaw:
    """Oscillator frequency against vctl through measured points, times scale.

    A monotone cubic passes through the points, and straight lines with the end slopes
    carry it beyond them.
    """

    vctl: tuple
    hz: tuple
    scale: float = 1.0

    def __post_init__(self):
        vctl = np.asarray(self.vctl, dtype=float)
        hz = np.asarray(self.hz, dtype=float)
        if vctl.ndim != 1 or vctl.shape != hz.shape or vctl.size < 2:
            raise ModelError("a band law needs two or more (vctl, frequency) points of equal count")
        if not (np.all(np.isfinite(vctl)) and np.all(np.isfinite(hz))):
            raise ModelError("a band law's points must be finite")
        if np.any(np.diff(vctl) <= 0):
            raise ModelError(f"a band law's vctl points must rise: {vctl}")
        if np.any(np.diff(hz) <= 0) or hz[0] <= 0:
            raise ModelError(f"a band law's frequency must be positive and rise with vctl: {hz}")
        _positive("a band law's scale", self.scale)
        object.__setattr__(self, "vctl", tuple(float(v) for v in vctl))
        object.__setattr__(self, "hz", tuple(float(f) for f in hz))

    @functools.cached_property
    def _curve(self):
        return PchipInterpolator(self.vctl, self.hz, extrapolate=False)

    @functools.cached_property
    def _ends(self):
        slope = self._curve.derivative()
        low, high = self.vctl[0], self.vctl[-1]
        return (low, self.hz[0], float(slope(low))), (high, self.hz[-1], float(slope(high)))

    @functools.cached_property
    def _pieces(self):
        return self._curve.x.tolist(), self._curve.c.T.tolist()

    def _at(self, v):
        """frequency() for one float, without numpy's per-call cost (the per-cycle model's inner loop)."""
        (low, f_low, g_low), (high, f_high, g_high) = self._ends
        if v < low:
            return (f_low + g_low * (v - low)) * self.scale
        if v > high:
            return (f_high + g_high * (v - high)) * self.scale
        points, pieces = self._pieces
        index = min(max(bisect.bisect_right(points, v) - 1, 0), len(pieces) - 1)
        a, b, c, d = pieces[index]
        x = v - points[index]
        return (((a * x + b) * x + c) * x + d) * self.scale

    def evaluator(self):
        """_at as a plain function of one float, with the law's fields bound, for the per-cycle model."""
        (low, f_low, g_low), (high, f_high, g_high) = self._ends
        points, pieces = self._pieces
        scale = self.scale
        last = len(pieces) - 1
        bisect_right = bisect.bisect_right

        def at(v):
            if v < low:
                return (f_low + g_low * (v - low)) * scale
            if v > high:
                return (f_high + g_high * (v - high)) * scale
            index = min(max(bisect_right(points, v) - 1, 0), last)
            a, b, c, d = pieces[index]
            x = v - points[index]
            return (((a * x + b) * x + c) * x + d) * scale

        return at

    def frequency(self, vctl):
        """Oscillator frequency in Hz."""
        if isinstance(vctl, float):
            return self._at(vctl)
        v = np.asarray(vctl, dtype=float)
        (low, f_low, g_low), (high, f_high, g_high) = self._ends
        inside = np.clip(v, low, high)
        result = self._curve(inside)
        result = np.where(v < low, f_low + g_low * (v - low), result)
        result = np.where(v > high, f_high + g_high * (v - high), result)
        result = result * self.scale
        return float(result) if result.ndim == 0 else result

    def gain(self, vctl):
        """Oscillator gain in Hz/V."""
        v = np.asarray(vctl, dtype=float)
        (low, _, g_low), (high, _, g_high) = self._ends
        result = self._curve.derivative()(np.clip(v, low, high))
        result = np.where(v < low, g_low, np.where(v > high, g_high, result)) * self.scale
        return float(result) if result.ndim == 0 else result

    def vctl_for(self, hz):
        """vctl at which the law gives hz, or None beyond the measured points."""
        low, high = self.frequency(self.vctl[0]), self.frequency(self.vctl[-1])
        if not low <= hz <= high:
            return None
        return _solve(self, hz, self.vctl[0], self.vctl[-1])

    def scaled(self, factor):
        return dataclasses.replace(self, scale=self.scale * factor)

    def as_dict(self):
        return {"vctl": list(self.vctl), "hz": list(self.hz), "scale": self.scale}


@dataclass(frozen=True)
class Fit:
    """Model parameters at one corner. Currents in A, times in s, voltages in V."""

    corner: str
    vdd: float
    bands: dict
    lock_vctl: dict
    icp: dict
    icp_mismatch: dict
    leak: float
    min_pulse: float
    r: float
    c1: float
    c2: float
    window: tuple
    divider_range: dict
    tspc_delay: float
    preset_vctl: float
    slow_tau: float
    reference_hz: float = REFERENCE_HZ
    window_hysteresis: float = WINDOW_HYSTERESIS
    # net pump charge of one comparison at zero phase error (the PFD's injection)
    pfd_charge: float = 0.0
    dead_zone: float = 0.0
    # ratio -> ((vctl...), (up A...), (down A...)) where the pump was swept
    icp_points: dict = field(default_factory=dict)
    # band cells while slow is high (fabricpll.model.ramp): slow_tau is a gate's rise
    ramp_fall_tau: float = 0.0
    ramp_shape: tuple = ()
    slow_step: float = 0.0
    # what came from the plan or a calculation rather than a run
    notes: tuple = ()

    def __post_init__(self):
        if not self.bands:
            raise ModelError("a fit needs one band law or more")
        for band, law in self.bands.items():
            if band not in BANDS or not isinstance(law, BandLaw):
                raise ModelError(f"band {band!r} is not 0..15 with a BandLaw")
        for name in ("vdd", "r", "c1", "c2", "slow_tau", "reference_hz", "min_pulse"):
            _positive(name, getattr(self, name))
        for ratio in self.icp:
            _positive(f"icp at ratio {ratio}", self.icp[ratio])
        if not all(math.isfinite(value) for value in (self.leak, self.pfd_charge, self.tspc_delay)):
            raise ModelError("leak, pfd_charge and tspc_delay must be finite")
        high, low = self.window
        if not low < high:
            raise ModelError(f"window {self.window} must be (hi_trip, lo_trip) with lo below hi")
        _check_ramp(self.ramp_fall_tau, self.ramp_shape, self.slow_step)

    # derived

    def ratio_hz(self, ratio):
        return ratio * self.reference_hz

    def pump_current(self, ratio, vctl=None):
        """Mean of up and down at vctl, from the swept points where there are some."""
        if ratio not in self.icp:
            raise ModelError(f"no pump current for ratio {ratio}")
        if vctl is None or ratio not in self.icp_points:
            return self.icp[ratio]
        points, mean, _ = self._pump_tables[ratio]
        return float(np.interp(vctl, points, mean))

    def pump_mismatch(self, ratio, vctl=None):
        """(up - down) / mean at vctl."""
        if vctl is None or ratio not in self.icp_points:
            return self.icp_mismatch.get(ratio, 0.0)
        points, _, mismatch = self._pump_tables[ratio]
        return float(np.interp(vctl, points, mismatch))

    @functools.cached_property
    def _pump_tables(self):
        """ratio -> (vctl, mean, mismatch) as arrays, so the per-cycle model builds them once."""
        tables = {}
        for ratio, rows in self.icp_points.items():
            points, up, down = (np.asarray(item, dtype=float) for item in rows)
            tables[ratio] = (points, 0.5 * (up + down), (up - down) / (0.5 * (up + down)))
        return tables

    def holding_bands(self, ratio, window=WINDOW):
        """band -> vctl for every band that reaches ratio x reference within the window."""
        target = self.ratio_hz(ratio)
        found = {}
        for band, law in sorted(self.bands.items()):
            low, high = law.frequency(window[0]), law.frequency(window[1])
            if low <= target <= high:
                found[band] = _solve(law, target, *window)
        return found

    def search_pick(self, ratio):
        """The band whose lock vctl lies nearest the window's middle, as the band table picks it."""
        found = self.holding_bands(ratio)
        if not found:
            raise ModelError(f"no band holds {self.ratio_hz(ratio) / 1e9:g} GHz within the window")
        band = min(found, key=lambda code: (abs(found[code] - MIDDLE), code))
        return band, found[band]

    def divider_free_hz(self, band):
        """The divider's free-running rate in oscillator Hz: the middle of its lock range."""
        low, high = self.divider_range[band]
        return 0.5 * (low + high)

    # variants

    def with_band_scale(self, band, factor):
        if band not in self.bands:
            raise ModelError(f"band {band} is not in the fit")
        _positive("band scale", factor)
        return dataclasses.replace(self, bands={**self.bands, band: self.bands[band].scaled(factor)})

    def with_divider_range(self, band, low_hz, high_hz):
        if not 0 < low_hz < high_hz:
            raise ModelError(f"divider range {low_hz}..{high_hz} Hz must be positive and rising")
        return dataclasses.replace(self, divider_range={**self.divider_range, band: (low_hz, high_hz)})

    # storage

    def as_dict(self):
        data = dataclasses.asdict(self)
        data["bands"] = {str(band): law.as_dict() for band, law in self.bands.items()}
        for key in ("lock_vctl", "icp", "icp_mismatch", "divider_range", "icp_points"):
            data[key] = {str(name): value for name, value in getattr(self, key).items()}
        return data

    @classmethod
    def from_dict(cls, data):
        try:
            values = dict(data)
            values["bands"] = {int(band): BandLaw(tuple(law["vctl"]), tuple(law["hz"]), law.get("scale", 1.0))
                               for band, law in data["bands"].items()}
            values["lock_vctl"] = {int(ratio): (int(pair[0]), float(pair[1]))
                                   for ratio, pair in data["lock_vctl"].items()}
            values["icp"] = {int(ratio): float(value) for ratio, value in data["icp"].items()}
            values["icp_mismatch"] = {int(ratio): float(value) for ratio, value in data["icp_mismatch"].items()}
            values["divider_range"] = {int(band): (float(pair[0]), float(pair[1]))
                                       for band, pair in data["divider_range"].items()}
            values["icp_points"] = {int(ratio): tuple(tuple(float(x) for x in row) for row in rows)
                                    for ratio, rows in data.get("icp_points", {}).items()}
            values["window"] = tuple(float(v) for v in data["window"])
            values["notes"] = tuple(data.get("notes", ()))
            values["ramp_shape"] = tuple(float(v) for v in data.get("ramp_shape", ()))
            names = {item.name for item in dataclasses.fields(cls)}
            unknown = set(values) - names
            if unknown:
                raise ModelError(f"unknown fit fields {sorted(unknown)}")
            return cls(**values)
        except (KeyError, TypeError, ValueError, IndexError) as error:
            raise ModelError(f"garbled fit data: {type(error).__name__} {error}") from None

    def save(self, folder):
        path = Path(folder) / FIT_FILE
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(self.as_dict(), indent=1) + "\n")
        return path


def _check_ramp(fall_tau, shape, slow_step):
    if not (math.isfinite(fall_tau) and fall_tau >= 0 and math.isfinite(slow_step) and 0 <= slow_step < 1):
        raise ModelError(f"ramp_fall_tau {fall_tau!r} and slow_step {slow_step!r} must be finite and not negative")
    if shape and (len(shape) < 2 or shape[0] != 0 or shape[-1] != 1
                  or any(b < a for a, b in zip(shape[:-1], shape[1:]))):
        raise ModelError("ramp_shape must rise from 0 to 1")


def _solve(law, target, low, high):
    """vctl between low and high at which the rising law gives target, by bisection."""
    a, b = low, high
    for _ in range(60):
        middle = 0.5 * (a + b)
        if law.frequency(middle) < target:
            a = middle
        else:
            b = middle
    return 0.5 * (a + b)


def divider_ranges(bands):
    """The divider's range for each band: DIVIDER_MARGIN beyond the band's compliance frequencies."""
    return {band: (law.frequency(COMPLIANCE[0]) * (1 - DIVIDER_MARGIN),
                   law.frequency(COMPLIANCE[1]) * (1 + DIVIDER_MARGIN)) for band, law in bands.items()}


def lock_points(bands, reference_hz=REFERENCE_HZ):
    """ratio -> (band, vctl) by the band table's rule, for the ratios some band holds."""
    probe = Fit(corner="", vdd=1.0, bands=bands, lock_vctl={}, icp={}, icp_mismatch={}, leak=0.0,
                min_pulse=1.0, r=1.0, c1=1.0, c2=1.0, window=PLAN_WINDOW, divider_range={},
                tspc_delay=0.0, preset_vctl=PLAN_PRESET, slow_tau=1.0, reference_hz=reference_hz)
    picks = {}
    for ratio in RATIOS:
        try:
            picks[ratio] = probe.search_pick(ratio)
        except ModelError:
            continue
    return picks


def nominal():
    """The architecture's plan values."""
    points = (0.18, 0.22, 0.35, 0.48, 0.52)
    bands = {band: BandLaw(points, tuple(PLAN_BAND0_HZ + PLAN_STEP_HZ * band + PLAN_GAIN * (v - WINDOW[0])
                                         for v in points)) for band in BANDS}
    return Fit(corner="nominal", vdd=0.7, bands=bands, lock_vctl=lock_points(bands), icp=dict(PLAN_ICP),
               icp_mismatch={ratio: 0.0 for ratio in RATIOS}, leak=0.0, min_pulse=TYPICAL_MIN_PULSE,
               r=PLAN_R, c1=PLAN_C1, c2=PLAN_C2, window=PLAN_WINDOW, divider_range=divider_ranges(bands),
               tspc_delay=TYPICAL_TSPC_DELAY, preset_vctl=PLAN_PRESET, slow_tau=PLAN_SLOW_TAU,
               notes=("plan values",))


# From bench runs

def band_laws(table):
    """Band laws from fabricpll.bands' table: vctl points and GHz per band."""
    try:
        points = tuple(float(v) for v in table["vctl"])
        return {int(band): BandLaw(points, tuple(f * 1e9 for f in curve))
                for band, curve in table["freq_ghz"].items()}
    except KeyError as error:
        raise ModelError(f"band table lacks {error}") from None


def pump_points(figures, points=(0.18, 0.22, 0.35, 0.48, 0.52)):
    """ratio -> (vctl, up, down) from fabricpll.pump.measure_currents' figures."""
    result = {}
    for ratio in RATIOS:
        try:
            up = tuple(figures[f"cp_up_r{ratio}_{round(v * 1000)}mv_ua"] * 1e-6 for v in points)
            down = tuple(figures[f"cp_dn_r{ratio}_{round(v * 1000)}mv_ua"] * 1e-6 for v in points)
        except KeyError as error:
            raise ModelError(f"pump figures lack {error}") from None
        if not all(value > 0 and math.isfinite(value) for value in up + down):
            raise ModelError(f"pump currents at ratio {ratio} are not all positive")
        result[ratio] = (tuple(points), up, down)
    return result


def build(corner, vdd, band_table, currents, pfd=None, tspc_delay=None, preset=None, window=None,
          filter_rc=None, rscale=1.0, cscale=1.0, ramp=None):
    """A Fit from the block runs' results; whatever is None is taken from the plan with a note.

    band_table is fabricpll.bands.measure_bands' result, currents is
    fabricpll.pump.measure_currents' figures, pfd is fabricpll.pump.measure_pfd's figures
    at zero offset, preset and window are fabricpll.wincmp.for_fit's (or measure_preset's
    for preset), filter_rc is measure_filter's (R, C1, C2) and ramp is
    fabricpll.band_ramp.model_inputs'.
    """
    notes = []
    if filter_rc is None:
        filter_rc = (PLAN_R * rscale, PLAN_C1 * cscale, PLAN_C2 * cscale)
        notes.append("R, C1 and C2 are the plan's at the corner's rscale and cscale, not measured here")
    bands = band_laws(band_table)
    picks = {}
    for ratio, pick in band_table.get("search", {}).items():
        picks[int(ratio)] = (int(pick["band"]), float(pick["vctl"]))
    if not picks:
        picks = lock_points(bands)
    points = pump_points(currents)
    icp = {ratio: float(np.interp(MIDDLE, p, 0.5 * (np.asarray(u) + np.asarray(d))))
           for ratio, (p, u, d) in points.items()}
    mismatch = {ratio: float(np.interp(picks[ratio][1] if ratio in picks else MIDDLE, p,
                                       (np.asarray(u) - np.asarray(d)) / (0.5 * (np.asarray(u) + np.asarray(d)))))
                for ratio, (p, u, d) in points.items()}
    leak = currents["cp_idle_leak_na"] * 1e-9
    if pfd is None:
        min_pulse, pfd_charge = TYPICAL_MIN_PULSE, 0.0
        notes.append(f"min_pulse {TYPICAL_MIN_PULSE * 1e12:.0f} ps from the typical PFD run of the design notes, not measured here")
    else:
        min_pulse = 0.5 * (pfd["pfd_up_min_ps"] + pfd["pfd_dn_min_ps"]) * 1e-12
        pfd_charge = pfd["pfd_charge_p0ps_fc"] * 1e-15
    if tspc_delay is None:
        tspc_delay = TYPICAL_TSPC_DELAY
        notes.append(f"tspc_delay {TYPICAL_TSPC_DELAY * 1e12:.0f} ps from the typical TSPC run of the design notes, not measured here")
    if preset is None:
        preset_vctl = PLAN_PRESET
        notes.append("preset_vctl is the plan's 0.35 V, not measured here")
    else:
        preset_vctl = preset["lpf_preset_v"]
    if window is None:
        trips = PLAN_WINDOW
        hysteresis = WINDOW_HYSTERESIS
        notes.append("window is the plan's 0.46 and 0.24 V with the design's 21 mV hysteresis, not measured here")
    else:
        trips = (window["win_hi_on_v"], window["win_lo_on_v"])
        hysteresis = 0.5 * ((window["win_hi_on_v"] - window["win_hi_off_v"])
                            + (window["win_lo_off_v"] - window["win_lo_on_v"]))
    notes.append(f"divider_range is {DIVIDER_MARGIN:.0%} beyond each band's compliance frequencies, "
                 "the lower bound of the qdiv_lock bench, not measured here")
    band_cells = ramp_fields(ramp, rscale, cscale, notes)
    return Fit(corner=corner, vdd=vdd, bands=bands, lock_vctl=picks, icp=icp, icp_mismatch=mismatch,
               leak=leak, min_pulse=min_pulse, r=filter_rc[0], c1=filter_rc[1], c2=filter_rc[2],
               window=tuple(trips), window_hysteresis=hysteresis, divider_range=divider_ranges(bands),
               tspc_delay=tspc_delay, preset_vctl=preset_vctl, pfd_charge=pfd_charge,
               icp_points=points, notes=tuple(notes), **band_cells)


def ramp_fields(ramp, rscale, cscale, notes):
    """The Fit's band-cell fields from the band ramp runs, or the cell's RC with no shape and no slow step."""
    if ramp is None:
        notes.append("slow_tau is the band cell's 100 Mohm and 0.1 pF at the corner's rscale and cscale, "
                     "by calculation, with the current following the gate and no slow step (band ramp runs not made)")
        return {"slow_tau": RAMP_OHMS * rscale * RAMP_FARADS * cscale}
    return {"slow_tau": ramp["rise_tau"], "ramp_fall_tau": ramp["fall_tau"], "ramp_shape": tuple(ramp["shape"]),
            "slow_step": ramp["slow_step"]}


# Loop filter on transistors: admittance at vctl with preset low, fitted to R, C1 and C2

FILTER_POINTS = "dec 10 1e4 1e9"


def filter_deck():
    from fabricpll import pump, spice

    cells = spice.netlist()
    lines = ["* loop filter admittance", spice.header(), spice.OPTIONS, cells, "vdd vdd 0 {vdd}",
             *pump.bias_lines(cells), "vpreset preset 0 0",
             f"vctl vctl 0 dc {MIDDLE} ac 1",
             "xlpf vdd 0 nb vctl preset lpf",
             ".control", spice.WRDATA_SETUP.strip(), f"ac {FILTER_POINTS}",
             "let hz = real(frequency)", "let yr = -real(i(vctl))", "let yi = -imag(i(vctl))",
             "wrdata filter.txt hz yr yi", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def filter_values(hz, admittance):
    """R, C1 and C2 of a series R-C1 with C2 across, from its admittance at hz."""
    from scipy.optimize import least_squares

    hz = np.asarray(hz, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if hz.ndim != 1 or hz.shape != admittance.shape or hz.size < 4:
        raise ModelError("the filter fit needs four or more frequencies with one admittance each")
    if not (np.all(np.isfinite(hz)) and np.all(np.isfinite(admittance))) or np.any(hz <= 0):
        raise ModelError("the filter's admittance holds non-finite values")
    s = 2j * np.pi * hz

    def model(x):
        r, c1, c2 = np.exp(x)
        return s * c2 + s * c1 / (1 + s * r * c1)

    def residual(x):
        error = (model(x) - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    start = np.log([PLAN_R, PLAN_C1, PLAN_C2])
    found = least_squares(residual, start, xtol=1e-12, ftol=1e-12)
    worst = float(np.max(np.abs(residual(found.x))))
    if worst > 0.02:
        raise ModelError(f"the filter's admittance is not a series R-C1 with C2 across ({worst:.1%} off)")
    r, c1, c2 = (float(value) for value in np.exp(found.x))
    return r, c1, c2


def measure_filter(folder):
    from fabricpll import spice

    folder = Path(folder)
    spice.run(filter_deck(), folder, "filter")
    table = spice.read_table(folder / "filter.txt")
    missing = [name for name in ("hz", "yr", "yi") if name not in table]
    if missing:
        raise ModelError(f"filter run lacks {', '.join(missing)}")
    return filter_values(table["hz"], table["yr"] + 1j * table["yi"])


def _use_corner(corner):
    from fabricpll import spice

    running = os.environ.get("SIGNOFF_CORNER")
    if running and running != corner:
        raise ModelError(f"this run is at corner {running}, not {corner}")
    if not running:
        os.environ["FABRICPLL_CORNER"] = corner
    return spice


def measure(folder, corner):
    """Run the transistor measurements the fit needs at corner and fit them."""
    return measure_parts(folder, corner)[0]


def measure_parts(folder, corner, parts=("bands", "pump", "pfd", "filter", "ramp")):
    """measure(), returning (fit, cpu) with cpu the CPU seconds of each part's ngspice runs."""
    spice = _use_corner(corner)
    from fabricpll import bands as band_runs
    from fabricpll import pump

    folder = Path(folder)
    cpu = {}
    start = pump._cpu()
    table = band_runs.measure_bands(folder / "bands", short=True)
    cpu["bands"] = pump._cpu() - start
    start = pump._cpu()
    currents = pump.measure_currents(folder / "pump")
    cpu["pump"] = pump._cpu() - start
    pfd = None
    if "pfd" in parts:
        start = pump._cpu()
        pfd = pump.measure_pfd(folder / "pfd", currents["cp_icp_r16_ua"], offsets=(0,),
                               cycles=pump.MODEL_CYCLES)
        cpu["pfd"] = pump._cpu() - start
    filter_rc = None
    if "filter" in parts:
        start = pump._cpu()
        filter_rc = measure_filter(folder / "filter")
        cpu["filter"] = pump._cpu() - start
    ramp = None
    if "ramp" in parts:
        ramp = measure_ramp(folder / "ramp", cpu)
    fit = build(corner, spice.corner_value("vdd"), table, currents, pfd=pfd, filter_rc=filter_rc,
                rscale=spice.corner_value("rscale"), cscale=spice.corner_value("cscale"), ramp=ramp)
    return fit, cpu


def measure_ramp(folder, cpu):
    """The band cells' slow step and current ramp for build(), with the runs' CPU in cpu["ramp"]."""
    from fabricpll import band_ramp

    figures, shape = band_ramp.measure(folder)
    cpu["ramp"] = figures["band_ramp_cpu_s"]
    return band_ramp.model_inputs(figures, shape)


def measure_lock_band(folder, band, vctl, freq_hz):
    """A fit for a bench that measured one band's frequency (Hz) at vctl points itself.

    The pump, the PFD and the filter are measured here, as measure() does. Returns (fit, cpu).
    """
    from fabricpll import pump, spice

    folder = Path(folder)
    cpu = {}
    start = pump._cpu()
    currents = pump.measure_currents(folder / "pump")
    cpu["pump"] = pump._cpu() - start
    start = pump._cpu()
    pfd = pump.measure_pfd(folder / "pfd", currents["cp_icp_r16_ua"], offsets=(0,),
                           cycles=pump.MODEL_CYCLES)
    cpu["pfd"] = pump._cpu() - start
    start = pump._cpu()
    filter_rc = measure_filter(folder / "filter")
    cpu["filter"] = pump._cpu() - start
    table = {"vctl": [float(v) for v in vctl], "freq_ghz": {band: [float(f) / 1e9 for f in freq_hz]}}
    fit = build(spice.corner_name(), spice.corner_value("vdd"), table, currents, pfd=pfd, filter_rc=filter_rc,
                rscale=spice.corner_value("rscale"), cscale=spice.corner_value("cscale"))
    return fit, cpu


def fit_from_bench(folder):
    """The Fit that a blocks bench run wrote into its folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ModelError(f"no bench folder {folder}")
    path = folder / FIT_FILE
    if not path.is_file():
        raise ModelError(f"{folder} holds no {FIT_FILE}; run the blocks bench into it first")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"garbled {path}: {error}") from None
    if not isinstance(data, dict):
        raise ModelError(f"garbled {path}: not a table of fields")
    return Fit.from_dict(data)
