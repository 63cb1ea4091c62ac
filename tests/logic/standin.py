"""Per-reference-cycle loop model with the time-domain model's interface, for the logic's own runs."""

import dataclasses
import math
from dataclasses import dataclass, field

from fabricpll.model.timedomain import Controls, Cycle  # noqa: F401

REFERENCE_HZ = 250e6
PERIOD = 1 / REFERENCE_HZ
WINDOW_LOW = 0.22
COMPLIANCE = (0.18, 0.52)
HYSTERESIS = 0.015


@dataclass(frozen=True)
class BandLaw:
    base_hz: float
    kvco: float
    scale: float = 1.0

    def frequency(self, vctl):
        return self.scale * (self.base_hz + self.kvco * (vctl - WINDOW_LOW))

    def gain(self, vctl):
        return self.scale * self.kvco


def _nominal_bands():
    return {band: BandLaw(2.55e9 + 0.25e9 * band, 1.6e9) for band in range(16)}


def _nominal_divider_range(bands):
    return {band: (0.8 * law.frequency(COMPLIANCE[0]), 1.2 * law.frequency(COMPLIANCE[1]))
            for band, law in bands.items()}


@dataclass(frozen=True)
class Fit:
    corner: str = "typical"
    vdd: float = 0.7
    reference_hz: float = REFERENCE_HZ
    bands: dict = field(default_factory=_nominal_bands)
    lock_vctl: dict = field(default_factory=dict)
    icp: dict = field(default_factory=lambda: {14: 18.4e-6, 16: 21e-6, 18: 23.6e-6})
    icp_mismatch: dict = field(default_factory=lambda: {14: 0.0, 16: 0.0, 18: 0.0})
    leak: float = 0.0
    min_pulse: float = 20e-12
    r: float = 8.5e3
    c1: float = 80e-12
    c2: float = 2.7e-12
    window: tuple = (0.46, 0.24)
    divider_range: dict = field(default_factory=dict)
    tspc_delay: float = 30e-12
    preset_vctl: float = 0.35
    slow_tau: float = 1e-6

    def with_band_scale(self, band, factor):
        bands = dict(self.bands)
        bands[band] = dataclasses.replace(bands[band], scale=bands[band].scale * factor)
        return dataclasses.replace(self, bands=bands)

    def with_divider_range(self, band, low_hz, high_hz):
        ranges = dict(self.divider_range)
        ranges[band] = (low_hz, high_hz)
        return dataclasses.replace(self, divider_range=ranges)


def nominal():
    bands = _nominal_bands()
    lock = {}
    for ratio in (14, 16, 18):
        target = ratio * REFERENCE_HZ
        band = min(bands, key=lambda b: abs(bands[b].frequency(0.35) - target))
        law = bands[band]
        lock[ratio] = (band, WINDOW_LOW + (target / law.scale - law.base_hz) / law.kvco)
    return Fit(bands=bands, lock_vctl=lock, divider_range=_nominal_divider_range(bands))


class Loop:
    """Tristate PFD, pump into R, C1 and C2 solved exactly between edges, band laws, divider range."""

    def __init__(self, fit, seed=1):
        self.fit = fit
        self.seed = seed
        self.offset_ppm = 0.0
        self.v1 = fit.preset_vctl
        self.v2 = fit.preset_vctl
        self.fb_phase = 0.0
        self.pfd = 0
        self.band = None
        self.hi = False
        self.lo = False
        self.last_edge = math.nan
        self.in_reset = False
        self.was_preset = True

    def _frequency(self, vctl):
        low = math.floor(self.band)
        high = min(low + 1, 15)
        fraction = self.band - low
        laws = self.fit.bands
        frequency = (1 - fraction) * laws[low].frequency(vctl) + fraction * laws[high].frequency(vctl)
        return frequency * (1 + self.offset_ppm * 1e-6)

    def _filter(self, current, duration):
        fit = self.fit
        tau = fit.r * fit.c1 * fit.c2 / (fit.c1 + fit.c2)
        charge = fit.c1 * self.v1 + fit.c2 * self.v2 + current * duration
        settled = current * tau / fit.c2
        difference = settled + (self.v2 - self.v1 - settled) * math.exp(-duration / tau)
        self.v1 = (charge - fit.c2 * difference) / (fit.c1 + fit.c2)
        self.v2 = self.v1 + difference
        self.v1 = min(max(self.v1, COMPLIANCE[0]), COMPLIANCE[1])
        self.v2 = min(max(self.v2, COMPLIANCE[0]), COMPLIANCE[1])

    def cycle(self, controls):
        fit = self.fit
        if self.band is None or not controls.slow:
            self.band = float(controls.band)
        else:
            self.band += (controls.band - self.band) * (1 - math.exp(-PERIOD / fit.slow_tau))

        if controls.pd:
            self.last_edge = math.nan
            return Cycle([], self.hi, self.lo, self.v2, 0.0, math.nan)

        if controls.preset:
            self.v1 = self.v2 = fit.preset_vctl
            self.pfd = 0

        # oscillator and dividers
        frequency = self._frequency(self.v2)
        low, high = fit.divider_range[round(self.band)]
        divided = frequency / 2 if low <= frequency <= high else 0.45 * low
        fb_hz = divided / (controls.ratio / 2)

        # fbsync holds the TSPC in reset; its first edge comes on the fifth clk edge after release
        edges = []
        if controls.fbsync:
            self.in_reset = True
        else:
            if self.in_reset:
                self.fb_phase = -(fit.tspc_delay + 5 / divided) * fb_hz
                self.in_reset = False
            n = math.ceil(self.fb_phase)
            while (n - self.fb_phase) / fb_hz < PERIOD:
                edges.append((n - self.fb_phase) / fb_hz)
                n += 1
            self.fb_phase += fb_hz * PERIOD
            self.fb_phase -= math.floor(self.fb_phase)

        previous = self.last_edge - PERIOD if not math.isnan(self.last_edge) else math.nan
        candidates = [t for t in ([previous] + edges[:1]) if not math.isnan(t) and abs(t) < PERIOD / 2]
        phase_error = min(candidates, key=abs) if candidates else math.nan
        self.last_edge = edges[-1] if edges else math.nan

        # PFD and pump
        mismatch = fit.icp_mismatch[controls.ratio]
        up = fit.icp[controls.ratio] * (1 + mismatch / 2)
        down = fit.icp[controls.ratio] * (1 - mismatch / 2)
        # preset falls just after the reference edge, so the PFD misses that edge
        now = 0.0
        events = ([] if self.was_preset else [(0.0, +1)]) + [(t, -1) for t in edges]
        self.was_preset = controls.preset
        for time, step in sorted(events):
            current = (up if self.pfd > 0 else -down if self.pfd < 0 else 0.0) + fit.leak
            if not controls.preset:
                self._filter(current, time - now)
            now = time
            if controls.preset:
                continue
            state = self.pfd + step
            if state == 0 and self.pfd != 0:
                self._filter(up - down, fit.min_pulse)
            self.pfd = max(-1, min(1, state))
        if not controls.preset:
            current = (up if self.pfd > 0 else -down if self.pfd < 0 else 0.0) + fit.leak
            self._filter(current, PERIOD - now)

        # window comparator with hysteresis
        hi_trip, lo_trip = fit.window
        self.hi = self.v2 > hi_trip or (self.hi and self.v2 > hi_trip - HYSTERESIS)
        self.lo = self.v2 < lo_trip or (self.lo and self.v2 < lo_trip + HYSTERESIS)
        return Cycle(edges, self.hi, self.lo, self.v2, frequency, phase_error)
