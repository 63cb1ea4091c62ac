"""Per-reference-cycle simulator of the loop, for the logic's bench and the model's agreement rows.

Between events the pump current is constant, so the R-C1-C2 filter is solved exactly,
and the oscillator's phase is integrated through its band law with Simpson's rule on
short steps. Events are the reference edge, feedback edges (found where the divided
phase crosses the ratio), the end of the PFD's reset pulse and the pump's turn-on after
the dead zone.
"""

import math
from dataclasses import dataclass

import numpy as np

from fabricpll.model.fit import ModelError
from fabricpll.model.ramp import BandCells

STEP = 0.25e-9
# The preset buffer's 400 uA tail slews C1, and vctl follows through R.
PRESET_CURRENT = 400e-6
LOWEST_HZ = 1e8


@dataclass
class Controls:
    band: int = 0
    ratio: int = 16
    preset: bool = False
    fbsync: bool = False
    slow: bool = False
    pd: bool = False
    fast: bool = False


@dataclass
class Cycle:
    fb_edges: tuple
    hi: bool
    lo: bool
    vctl: float
    frequency: float
    phase_error: float


class _Laws(dict):
    """band -> its law's evaluator, made on first use, for one fit."""

    def __init__(self, fit):
        super().__init__()
        self.fit = fit

    def __missing__(self, band):
        law = self[band] = self.fit.bands[band].evaluator()
        return law


class Loop:
    """The loop at power-up: pd is taken as high until a cycle says otherwise, vctl and C1 at 0 V."""

    def __init__(self, fit, seed=1):
        self.fit = fit
        self.offset_ppm = 0.0
        self.random = np.random.default_rng(seed)
        self.time = 0.0
        self.vctl = 0.0
        self.vzero = 0.0
        self.cells = BandCells(fit)
        self.target = 0
        self.count = 0.0
        self.running = False
        self.up = self.down = False
        self.up_since = self.down_since = None
        self.reset_end = None
        self.pending = []
        self.last_fb = -math.inf
        self.hi = self.lo = False
        self.ratio = 16
        self.held = self.preset_on = False
        self._laws = _Laws(fit)

    # oscillator and divider

    @property
    def code(self):
        return self.cells.code(self.time)

    @code.setter
    def code(self, value):
        self.cells.snap(value, self.time)

    def frequency(self, vctl, code=None):
        """Oscillator frequency (Hz) at vctl with the band cells at code (fractional while ramping)."""
        code = self.code if code is None else code
        bands = self.fit.bands
        low = int(math.floor(code))
        high = min(low + 1, 15)
        fraction = code - low
        if low not in bands or (fraction > 0 and high not in bands):
            raise ModelError(f"the fit has no law for band {low if low not in bands else high}")
        value = bands[low].frequency(vctl)
        if fraction > 1e-12:
            value += fraction * (bands[high].frequency(vctl) - value)
        value *= 1 + self.offset_ppm * 1e-6
        return max(value, LOWEST_HZ)

    # filter

    def _current(self, time):
        fit = self.fit
        if not self.running or self.held:
            return 0.0
        icp = fit.pump_current(self.ratio, self.vctl)
        mismatch = fit.pump_mismatch(self.ratio, self.vctl)
        current = fit.leak
        if self.up and time - self.up_since >= fit.dead_zone - 1e-18:
            current += icp * (1 + mismatch / 2)
        if self.down and time - self.down_since >= fit.dead_zone - 1e-18:
            current -= icp * (1 - mismatch / 2)
        return current

    def _filter(self, vctl, vzero, current, span):
        """vctl and C1's node after span seconds of a constant current into vctl."""
        fit = self.fit
        if self.preset_on:
            # C1 slews to the preset and vctl follows it through R
            step = PRESET_CURRENT / fit.c1 * span
            target = fit.preset_vctl
            zero = target if abs(target - vzero) <= step else vzero + math.copysign(step, target - vzero)
            vc = zero + (vctl - zero) * math.exp(-span / (fit.r * fit.c2))
            return vc, zero
        total = fit.c1 + fit.c2
        tau = fit.r * fit.c1 * fit.c2 / total
        mean = (fit.c1 * vzero + fit.c2 * vctl) / total + current * span / total
        settled = current * fit.r * fit.c1 / total
        difference = settled + (vctl - vzero - settled) * math.exp(-span / tau)
        return mean + difference * fit.c1 / total, mean - difference * fit.c2 / total

    # one segment of constant pump current

    def _sampler(self, start, vctl0, vzero0, current):
        """The rate (oscillator cycles a second) at which the TSPC counts, as a function of time
        alone over one segment of constant pump current.

        The Simpson steps call it some forty times a reference cycle, so the segment's constants
        are bound once here. Every sum and product is the one that _filter and frequency do, in
        the same order, so the two agree to the bit. Outside the divider's lock range the TSPC
        counts at the divider's free-running rate.
        """
        fit = self.fit
        bands = fit.bands
        if self._laws.fit is not fit:
            self._laws = _Laws(fit)
        laws = self._laws
        code_at = self.cells.sampler()
        exp, floor = math.exp, math.floor
        drift = 1 + self.offset_ppm * 1e-6
        target = self.target
        low_hz, high_hz = fit.divider_range.get(target, (0.0, math.inf))
        if self.preset_on:
            slew = PRESET_CURRENT / fit.c1
            preset, decay = fit.preset_vctl, fit.r * fit.c2

            def vctl_at(span):
                step = slew * span
                zero = preset if abs(preset - vzero0) <= step else vzero0 + math.copysign(step, preset - vzero0)
                return zero + (vctl0 - zero) * exp(-span / decay)
        else:
            c1 = fit.c1
            total = fit.c1 + fit.c2
            tau = fit.r * fit.c1 * fit.c2 / total
            mean = (fit.c1 * vzero0 + fit.c2 * vctl0) / total
            settled = current * fit.r * fit.c1 / total
            offset = vctl0 - vzero0 - settled

            def vctl_at(span):
                return mean + current * span / total + (settled + offset * exp(-span / tau)) * c1 / total

        def rate(time):
            vctl = vctl_at(time - start)
            code = code_at(time)
            if not isinstance(vctl, float):
                frequency = self.frequency(vctl, code)
            else:
                low = int(floor(code))
                high = min(low + 1, 15)
                fraction = code - low
                if low not in bands or (fraction > 0 and high not in bands):
                    raise ModelError(f"the fit has no law for band {low if low not in bands else high}")
                frequency = laws[low](vctl)
                if fraction > 1e-12:
                    frequency += fraction * (laws[high](vctl) - frequency)
                frequency *= drift
                frequency = max(frequency, LOWEST_HZ)
            if low_hz <= frequency <= high_hz:
                return frequency
            return fit.divider_free_hz(target)

        return rate

    def _advance(self, start, stop):
        """Move the loop from start towards stop with the pump's state fixed.

        The segment ends early at a feedback edge, so the PFD sees it. Returns the end
        time and the divider's crossings.
        """
        crossings = []
        current = self._current(start)
        vctl0, vzero0 = self.vctl, self.vzero
        time = start
        # Steps start at the filter's own time constant and double, so a pump edge
        # that moves vctl faster than STEP is still followed.
        fit = self.fit
        step = max(min(STEP, fit.r * fit.c1 * fit.c2 / (fit.c1 + fit.c2)), 0.1e-12)
        carried = None
        # with the oscillator stopped the steps only move time, which ends at stop anyway
        sample = self._sampler(start, vctl0, vzero0, current) if self.running else None
        while sample and time < stop - 1e-18:
            step = min(step, stop - time)
            # a step's first rate is the last one's end
            first = sample(time) if carried is None else carried
            rates = [first, sample(time + 1 * step / 2), sample(time + 2 * step / 2)]
            gained = step / 6 * (rates[0] + 4 * rates[1] + rates[2])
            if self.count + gained < self.ratio:
                self.count += gained
                time += step
                carried = rates[2]
                step = min(2 * step, STEP)
                continue
            # crossing by Newton steps on the quadratic rate through the three samples
            needed = max(self.ratio - self.count, 0.0)
            a, b, c = rates
            slope = (-3 * a + 4 * b - c) / step
            curve = 4 * (a - 2 * b + c) / step ** 2
            tau = min(needed / a, step)
            for _ in range(4):
                integral = a * tau + slope * tau ** 2 / 2 + curve * tau ** 3 / 6
                rate = a + slope * tau + curve * tau ** 2 / 2
                tau = min(max(tau - (integral - needed) / rate, 0.0), step)
            time += tau
            carried = None
            self.count = 0.0
            crossings.append(time)
            stop = min(stop, time + self.fit.tspc_delay)
        time = stop
        self.vctl, self.vzero = self._filter(vctl0, vzero0, current, time - start)
        return time, crossings

    # PFD

    def _set(self, side, time):
        if not self.running or self.held or (self.reset_end is not None and time < self.reset_end):
            return
        if side == "up" and not self.up:
            self.up, self.up_since = True, time
        elif side == "down" and not self.down:
            self.down, self.down_since = True, time
        if self.up and self.down and self.reset_end is None:
            self.reset_end = time + self.fit.min_pulse

    def _clear(self):
        self.up = self.down = False
        self.up_since = self.down_since = None
        self.reset_end = None
        self.vctl += self.fit.pfd_charge / self.fit.c2

    def compare(self, vctl):
        """The window comparator's outputs at vctl, each with its hysteresis."""
        high, low = self.fit.window
        self.hi = vctl > (high - self.fit.window_hysteresis if self.hi else high)
        self.lo = vctl < (low + self.fit.window_hysteresis if self.lo else low)
        return self.hi, self.lo

    # one reference cycle

    def cycle(self, controls):
        fit = self.fit
        if controls.ratio not in fit.icp:
            raise ModelError(f"ratio {controls.ratio} is not in the fit")
        if controls.band not in fit.bands:
            raise ModelError(f"band {controls.band} is not in the fit")
        period = 1 / fit.reference_hz
        start, stop = self.time, self.time + period
        self.ratio = controls.ratio
        self.held = controls.preset or controls.pd
        self.preset_on = controls.preset and not controls.pd
        self.target = controls.band
        self.cells.set(controls.band, controls.slow, start)

        if controls.pd:
            self.running = False
            self.count = 0.0
            self.pending = []
        elif not self.running:
            self.running = True
            self.count = float(self.random.uniform(0, self.ratio))
            self.code = float(self.target)
        if self.held:
            self.up = self.down = False
            self.up_since = self.down_since = self.reset_end = None
        if controls.fbsync and self.running:
            self.count = 0.0
            self.pending = [edge for edge in self.pending if edge < start]

        # the reference edge at the start, then events in time order
        edges = []
        self._set("up", start)
        time = start
        while True:
            events = [stop] + [edge for edge in self.pending if time <= edge < stop]
            if self.reset_end is not None:
                events.append(self.reset_end)
            for since in (self.up_since, self.down_since):
                if since is not None and since + fit.dead_zone > time:
                    events.append(since + fit.dead_zone)
            following = min(events)
            time, crossings = self._advance(time, following)
            self.pending += [crossing + fit.tspc_delay for crossing in crossings]
            for edge in sorted(edge for edge in self.pending if edge <= time and edge < stop):
                self.pending.remove(edge)
                edges.append(edge)
                self._set("down", edge)
            if self.reset_end is not None and self.reset_end <= time:
                self._clear()
            if time >= stop:
                break
        self.time = stop

        phase_error = math.nan
        candidates = [edge for edge in [self.last_fb, *edges] if math.isfinite(edge)]
        if candidates:
            nearest = min(candidates, key=lambda edge: abs(edge - start))
            if abs(nearest - start) < period / 2:
                phase_error = nearest - start
        if edges:
            self.last_fb = edges[-1]

        if controls.pd:
            self.hi = self.lo = False
        else:
            self.compare(self.vctl)
        frequency = self.frequency(self.vctl) if self.running else 0.0
        return Cycle(fb_edges=tuple(edge - start for edge in edges), hi=self.hi, lo=self.lo,
                     vctl=self.vctl, frequency=frequency, phase_error=phase_error)


def step_response(fit, ratio, band, vctl, phase_step_s, cycles, anchor=True, start_offset_ppm=0.0):
    """Phase error at each reference edge from a bench's start: preset codes, vctl on C1 and
    C2, the PFD idle and the first fb edge phase_step_s after the first reference edge.
    vctl and C1's node (zero) are read at the end of each cycle.

    With anchor the band's law is scaled so that at vctl it runs start_offset_ppm off ratio
    x reference, where the bench measured its own start; the scale is returned as law_scale.
    """
    if band not in fit.bands:
        raise ModelError(f"band {band} is not in the fit")
    if cycles < 1:
        raise ModelError("the step response needs one cycle or more")
    if not math.isfinite(start_offset_ppm) or abs(start_offset_ppm) >= 1e5:
        raise ModelError(f"start offset {start_offset_ppm!r} ppm is not a start near lock")
    target = ratio * fit.reference_hz
    scale = 1.0
    if anchor:
        scale = target * (1 + start_offset_ppm * 1e-6) / fit.bands[band].frequency(vctl)
        fit = fit.with_band_scale(band, scale)
    elif start_offset_ppm:
        raise ModelError("a start offset needs the band's law anchored at vctl")
    loop = Loop(fit)
    loop.running = True
    loop.ratio = ratio
    loop.target, loop.code = band, float(band)
    loop.vctl = loop.vzero = vctl
    frequency = loop.frequency(vctl)
    crossing = phase_step_s - fit.tspc_delay
    if crossing >= 0:
        loop.count = ratio - frequency * crossing
    else:
        loop.count = -frequency * crossing
        if phase_step_s >= 0:
            loop.pending = [phase_step_s]
        else:
            loop.down, loop.down_since, loop.last_fb = True, phase_step_s, phase_step_s
    if not 0 <= loop.count <= ratio:
        raise ModelError(f"phase step {phase_step_s * 1e12:.1f} ps is more than one fb period")
    controls = Controls(band=band, ratio=ratio)
    loop.target = band
    rows, zero = [], []
    for _ in range(cycles):
        rows.append(loop.cycle(controls))
        zero.append(loop.vzero)
    period = 1 / fit.reference_hz
    return {"time": np.arange(cycles) * period,
            "phase_error": np.array([row.phase_error for row in rows]),
            "vctl": np.array([row.vctl for row in rows]),
            "zero": np.array(zero),
            "frequency": np.array([row.frequency for row in rows]),
            "law_scale": scale}


def agreement_pct(measured, model, step):
    """Largest difference of two phase-error responses, edge by edge, as a percent of step."""
    measured = np.asarray(measured, dtype=float)
    model = np.asarray(model, dtype=float)
    if measured.ndim != 1 or model.ndim != 1 or min(measured.size, model.size) < 2:
        raise ModelError("both responses need two or more edges")
    if not step or not math.isfinite(step):
        raise ModelError(f"the initial step {step!r} is not a phase step")
    count = min(measured.size, model.size)
    difference = measured[:count] - model[:count]
    if not np.all(np.isfinite(difference)):
        raise ModelError("a response holds an edge with no partner (nan)")
    return float(np.max(np.abs(difference)) / abs(step) * 100)


def compare_step(fit, ratio, band, vctl, errors, start_offset_ppm=0.0):
    """The model from a bench's start against the bench's edge errors (s), edge by edge."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2:
        raise ModelError("the bench's response needs two or more edge errors")
    result = step_response(fit, ratio, band, vctl, float(errors[0]), errors.size,
                           start_offset_ppm=start_offset_ppm)
    return {**result, "error_pct": agreement_pct(errors, result["phase_error"], errors[0])}


def comparison_lines(fit, ratio, band, vctl, errors, start_offset_ppm=0.0, last=16):
    """The printed figures of compare_step for a bench's start, as 'name = value' lines.

    model_mean_error_ps is the model's signed mean error over the last edges, over which
    the benches take static phase.
    """
    compared = compare_step(fit, ratio, band, vctl, errors, start_offset_ppm)
    return [f"model_band = {band}",
            f"model_vctl_v = {vctl:.6f}",
            f"model_step_ps = {errors[0] * 1e12:.2f}",
            f"model_start_offset_ppm = {start_offset_ppm:.2f}",
            f"model_law_scale_ppm = {(compared['law_scale'] - 1) * 1e6:.0f}",
            f"model_icp_ua = {fit.pump_current(ratio, vctl) * 1e6:.3f}",
            f"model_kvco_ghz_per_v = {fit.bands[band].gain(vctl) / 1e9:.4f}",
            f"model_last_error_ps = {compared['phase_error'][-1] * 1e12:.3f}",
            f"model_mean_error_ps = {np.mean(compared['phase_error'][-last:]) * 1e12:.3f}",
            f"model_error_pct = {compared['error_pct']:.2f}"]
