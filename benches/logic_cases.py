"""Closed-loop cases of the logic: the RTL in Icarus around the per-reference-cycle loop model."""

import heapq
import json
import math
import os
import pickle
import random
import sys
from dataclasses import dataclass
from pathlib import Path

import cocotb
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fabricpll import logic as figures  # noqa: E402

PERIOD_PS = 4000
REFERENCE_HZ = 250e6
RATIO_CODE = {14: 0, 16: 1, 18: 2}
CODE_RATIO = {0: 14, 1: 16, 2: 18}
FB_HIGH_PS = 800
COLD_START_LIMIT_US = 5.0
# cycles held after the release before a cold start is taken as never settled (10 us)
TAIL_CYCLES = 2500
HOLD_OFF = figures.hold_off()
# cycles from the ratio's write to the release before a cold start is taken as never released
RELEASE_CYCLES = 3000


def load_model():
    """The loop model and its fit: the model package's, or the stand-in of the tests."""
    if os.environ.get("LOGIC_MODEL") == "standin":
        sys.path.insert(0, str(ROOT / "tests" / "logic"))
        import standin
        return standin.Loop, standin.Controls, standin.nominal()
    from fabricpll.model import timedomain
    with open(os.environ["LOGIC_FIT"], "rb") as file:
        fit = pickle.load(file)
    return timedomain.Loop, timedomain.Controls, fit


LOOP, CONTROLS, FIT = load_model()


@dataclass
class Record:
    index: int
    time: float
    band: int
    ratio: int
    preset: bool
    fbsync: bool
    slow: bool
    pd: bool
    fast: bool
    rel: bool
    byp: bool
    locked: bool
    loss_of_lock: bool
    calibration_failure: bool
    drift_reversal: bool
    drift_step: bool
    status_band: int
    fb_edges: int
    hi: bool
    lo: bool
    vctl: float
    frequency: float
    phase_error: float


class Bench:
    """Drives ref, fb, hi and lo from the loop model, one reference cycle at a time.

    The outputs that the logic registers on reference edge k are the controls of cycle k+1,
    so the model's cycle k+1 is computed half a nanosecond after edge k and its feedback edges
    are queued before they fall due. That also lets a case move an edge ahead of its reference edge.
    """

    def __init__(self, dut, fit=None):
        self.dut = dut
        self.fit = fit or FIT
        self.loop = LOOP(self.fit, seed=1)
        self.queue = []
        self.order = 0
        now = int(get_sim_time("ps"))
        self.origin = (now // PERIOD_PS + 2) * PERIOD_PS
        self.now = now
        self.k = 0
        self.records = []
        self.next_window = (False, False)
        self.jitter = None
        self.feedback = True
        self.edges_early = 0
        self.edges_late = 0
        self.write_pending = None
        self.strobe_high = False
        self.reset_released = None
        self.violations = []
        self.on_cycle = None
        self.judged = False

        dut.ref_clock.value = 0
        dut.fb.value = 0
        dut.hi.value = 0
        dut.lo.value = 0
        dut.write.value = 0
        dut.write_data.value = 0
        dut.clear.value = 0
        dut.reset_n.value = 0

    # time and events
    async def _advance(self, until):
        while self.queue and self.queue[0][0] <= until:
            time, _, signal, value = heapq.heappop(self.queue)
            if time > self.now:
                await Timer(time - self.now, unit="ps")
                self.now = time
            getattr(self.dut, signal).value = value
        if until > self.now:
            await Timer(until - self.now, unit="ps")
            self.now = until

    def _schedule(self, time, signal, value):
        self.order += 1
        heapq.heappush(self.queue, (time, self.order, signal, value))

    def cycle_time(self, index):
        return (self.origin + index * PERIOD_PS) * 1e-12

    # register port
    def write(self, ratio=16, band_hold=False, band=8, bypass=False):
        self.write_pending = ("write", (int(bypass) << 7) | (int(band_hold) << 6) | (band << 2)
                              | RATIO_CODE[ratio])

    def clear(self):
        self.write_pending = ("clear", 0)

    def _strobe(self):
        if self.strobe_high:
            self.dut.write.value = 0
            self.dut.clear.value = 0
            self.strobe_high = False
        if self.write_pending:
            kind, data = self.write_pending
            if kind == "write":
                self.dut.write_data.value = data
                self.dut.write.value = 1
            else:
                self.dut.clear.value = 1
            self.strobe_high = True
            self.write_pending = None

    # reading the logic
    def _read(self):
        try:
            controls = int(self.dut.controls.value)
            status = int(self.dut.status.value)
        except ValueError:
            self.violations.append(f"cycle {self.k}: unknown output {self.dut.controls.value} "
                                   f"{self.dut.status.value}")
            raise AssertionError(self.violations[-1]) from None
        select = (controls >> 4) & 3
        if select not in CODE_RATIO:
            raise AssertionError(f"cycle {self.k}: s1 s0 = 11 selects no ratio")
        return {
            "band": controls & 15, "ratio": CODE_RATIO[select], "preset": bool(controls >> 6 & 1),
            "fbsync": bool(controls >> 7 & 1), "rel": bool(controls >> 8 & 1),
            "slow": bool(controls >> 9 & 1), "byp": bool(controls >> 10 & 1),
            "pd": bool(controls >> 11 & 1), "fast": bool(controls >> 12 & 1),
            "locked": bool(status & 1), "loss_of_lock": bool(status >> 1 & 1),
            "calibration_failure": bool(status >> 2 & 1), "drift_reversal": bool(status >> 3 & 1),
            "status_band": status >> 4 & 15, "drift_step": bool(status >> 8 & 1),
        }

    async def step(self):
        base = self.origin + self.k * PERIOD_PS
        await self._advance(base)
        self.dut.ref_clock.value = 1
        self.dut.hi.value = int(self.next_window[0])
        self.dut.lo.value = int(self.next_window[1])

        await self._advance(base + 500)
        pins = self._read()
        self._strobe()
        if self.on_cycle:
            self.on_cycle(self)
        controls = CONTROLS(band=pins["band"], ratio=pins["ratio"], preset=pins["preset"],
                            fbsync=pins["fbsync"], slow=pins["slow"], pd=pins["pd"], fast=pins["fast"])
        cycle = self.loop.cycle(controls)
        self.next_window = (bool(cycle.hi), bool(cycle.lo))
        start = base + PERIOD_PS
        for edge in cycle.fb_edges:
            if not 0 <= edge < PERIOD_PS * 1e-12:
                raise AssertionError(f"cycle {self.k + 1}: feedback edge at {edge} s lies outside its cycle")
            time = start + round(edge * 1e12)
            if self.jitter:
                time += self.jitter()
                if (time - self.origin) % PERIOD_PS < PERIOD_PS // 2:
                    self.edges_late += 1
                else:
                    self.edges_early += 1
            if self.feedback:
                self._schedule(time, "fb", 1)
                self._schedule(time + FB_HIGH_PS, "fb", 0)
        record = Record(index=self.k + 1, time=start * 1e-12, fb_edges=len(cycle.fb_edges),
                        hi=bool(cycle.hi), lo=bool(cycle.lo), vctl=float(cycle.vctl),
                        frequency=float(cycle.frequency), phase_error=float(cycle.phase_error), **pins)
        self.records.append(record)
        self._invariants(record)

        await self._advance(base + PERIOD_PS // 2)
        self.dut.ref_clock.value = 0
        self.k += 1
        return record

    def _invariants(self, record):
        if record.rel and (record.calibration_failure or record.preset
                           or not (record.locked or record.drift_step)):
            self.violations.append(f"cycle {record.index}: released with failure {record.calibration_failure}, "
                                   f"preset {record.preset}, locked {record.locked}, "
                                   f"drift step {record.drift_step}")
        if record.locked and record.drift_step:
            self.violations.append(f"cycle {record.index}: locked during a drift step")
        if record.slow == record.preset:
            self.violations.append(f"cycle {record.index}: slow {record.slow} with preset {record.preset}")
        if record.status_band != record.band:
            self.violations.append(f"cycle {record.index}: status band {record.status_band}, pins {record.band}")
        # once judged, locked stands for the lock criterion
        if self.judged and record.locked and not inside(record, record.ratio):
            ppm = (record.frequency / target_hz(record.ratio) - 1) * 1e6
            self.violations.append(f"cycle {record.index}: locked at {record.phase_error * 1e12:.1f} ps "
                                   f"and {ppm:.0f} ppm")

    async def run(self, cycles, until=None):
        for _ in range(cycles):
            record = await self.step()
            if until and until(record):
                return record
        return None

    async def reset(self, cycles=8):
        self.dut.reset_n.value = 0
        await self.run(cycles)
        await self._advance(self.origin + self.k * PERIOD_PS - PERIOD_PS // 4)
        self.dut.reset_n.value = 1
        self.reset_released = self.k

    def check(self):
        if self.violations:
            raise AssertionError("; ".join(self.violations[:5]))


def save_figures(case, **values):
    path = os.environ.get("LOGIC_FIGURES")
    if path:
        with open(path, "a") as file:
            file.write(json.dumps({"case": case, **values}) + "\n")
    cocotb.log.info("%s: %s", case, values)


def target_hz(ratio):
    return ratio * REFERENCE_HZ


def scaled(fit, factor):
    """Every band's law and divider range scaled by the same factor."""
    for band in range(16):
        low, high = fit.divider_range[band]
        fit = fit.with_band_scale(band, factor).with_divider_range(band, low * factor, high * factor)
    return fit


def bracketing_bands(fit, ratio):
    """The bands just below and just above the target at the preset midpoint."""
    laws = [fit.bands[band].frequency(fit.preset_vctl) for band in range(16)]
    below = max((band for band in range(16) if laws[band] <= target_hz(ratio)), default=0)
    return {below, min(below + 1, 15)}


def check_lock_point(bench, ratio):
    """A released loop on a band that brackets the target, inside the comparator window, on frequency."""
    final = bench.records[-1]
    hi_trip, lo_trip = bench.fit.window
    assert final.band in bracketing_bands(bench.fit, ratio), f"band {final.band}"
    assert lo_trip < final.vctl < hi_trip, f"vctl {final.vctl:.3f} V outside the window"
    error_ppm = (final.frequency / target_hz(ratio) - 1) * 1e6
    assert abs(error_ppm) < 100, f"frequency off by {error_ppm:.0f} ppm"


async def cold_start(dut, ratio, fit=None, limit=RELEASE_CYCLES):
    """Reset, pick the ratio during bias settle, and run until the outputs are released."""
    bench = Bench(dut, fit)
    await bench.reset()
    await bench.run(2)
    bench.write(ratio=ratio)
    released = await bench.run(limit, until=lambda record: record.rel)
    assert released, f"outputs not released within {limit} cycles"
    return bench


def settle_check(bench, ratio, after):
    records = bench.records[after:]
    start = figures.settled_from([r.phase_error for r in records], [r.frequency for r in records],
                                 target_hz(ratio))
    return records[start]


async def hold_lock(bench, cycles, flagged=False):
    """Run on and require the outputs to stay released and locked throughout.

    flagged is the expected state of the sticky loss-of-lock flag.
    """
    for _ in range(cycles):
        record = await bench.step()
        assert record.rel and record.locked and record.loss_of_lock == flagged, \
            f"cycle {record.index}: lock lost (rel {record.rel}, locked {record.locked}, " \
            f"loss of lock {record.loss_of_lock})"


# ------------------------------------------------------------------ cold start at every ratio

def inside(record, ratio):
    ppm = (record.frequency / target_hz(ratio) - 1) * 1e6
    return abs(record.phase_error) <= figures.PHASE_LIMIT and abs(ppm) <= figures.PPM_LIMIT


async def cold_start_case(dut, ratio):
    """One cold start. It writes its figure on every way out, so that a start that fails shows
    in the cold-start row alone: the time to settle, or else the length of the run."""
    name = f"cold_start_r{ratio}"
    bench = Bench(dut)
    await bench.reset()
    await bench.run(2)
    bench.write(ratio=ratio)
    start = bench.cycle_time(bench.reset_released)

    def give_up(reason, release=None):
        final = bench.records[-1]
        end_us = (final.time - start) * 1e6
        values = {"release_us": round((release.time - start) * 1e6, 3)} if release else {"released": False}
        save_figures(name, cold_start_us=round(end_us, 3), band=final.band, vctl=round(final.vctl, 4),
                     settled=False, **values)
        raise AssertionError(f"{reason}, {end_us:.2f} us after reset")

    release = await bench.run(RELEASE_CYCLES, until=lambda record: record.rel)
    if not release:
        give_up(f"outputs not released within {RELEASE_CYCLES} cycles")

    # A target near half a step off a band leaves a frequency tail of some microseconds after
    # the release, so the run goes on until the loop is inside the limits, up to a cap.
    try:
        await hold_lock(bench, 600)
        held = 600
        while not inside(bench.records[-1], ratio) and held < TAIL_CYCLES:
            await hold_lock(bench, 100)
            held += 100
    except AssertionError as error:
        # run on to the cap, as a start that never settles does
        after = len(bench.records) - bench.records.index(release) - 1
        await bench.run(TAIL_CYCLES - after)
        give_up(str(error), release)
    if not inside(bench.records[-1], ratio):
        give_up("not inside 20 ps and 100 ppm", release)
    settled = settle_check(bench, ratio, bench.reset_released)
    cold_start_us = (max(release.time, settled.time) - start) * 1e6
    final = bench.records[-1]
    save_figures(name, cold_start_us=round(cold_start_us, 3), band=final.band,
                 release_us=round((release.time - start) * 1e6, 3), vctl=round(final.vctl, 4))
    check_lock_point(bench, ratio)
    assert cold_start_us <= COLD_START_LIMIT_US, f"cold start {cold_start_us:.2f} us"
    bench.check()


@cocotb.test()
async def cold_start_r14(dut):
    await cold_start_case(dut, 14)


@cocotb.test()
async def cold_start_r16(dut):
    await cold_start_case(dut, 16)


@cocotb.test()
async def cold_start_r18(dut):
    await cold_start_case(dut, 18)


# ------------------------------------------------------------------ search resolution

async def boundary_case(dut, fraction):
    """Target a fraction of a band step above band 5's law at the preset midpoint (ratio 16)."""
    lower = FIT.bands[5].frequency(FIT.preset_vctl)
    upper = FIT.bands[6].frequency(FIT.preset_vctl)
    factor = target_hz(16) / (lower + fraction * (upper - lower))
    fit = scaled(FIT, factor)
    bench = await cold_start(dut, 16, fit)
    release = len(bench.records) - 1
    await hold_lock(bench, 1000)
    final = bench.records[-1]
    settled = settle_check(bench, 16, release)
    start = bench.cycle_time(bench.reset_released)
    save_figures(f"band_boundary_{round(fraction * 100)}", band=final.band, vctl=round(final.vctl, 4),
                 settled_after_release_us=round((settled.time - bench.records[release].time) * 1e6, 3),
                 cold_start_us=round((max(settled.time, bench.records[release].time) - start) * 1e6, 3))
    check_lock_point(bench, 16)
    bench.check()


@cocotb.test()
async def band_boundary_45(dut):
    await boundary_case(dut, 0.45)


@cocotb.test()
async def band_boundary_55(dut):
    await boundary_case(dut, 0.55)


@cocotb.test()
async def band_boundary_75(dut):
    """Band 6 counts 65 and is refused, so only the 128-cycle check moves the code off band 5."""
    await boundary_case(dut, 0.75)


# ------------------------------------------------------------------ bands that can't reach

async def unreachable_case(dut, name, ratio, factor):
    bench = Bench(dut, scaled(FIT, factor))
    await bench.reset()
    await bench.run(2)
    bench.write(ratio=ratio)
    failed = await bench.run(8000, until=lambda record: record.calibration_failure)
    assert failed, "no calibration failure"
    await bench.run(300)
    assert not any(record.rel for record in bench.records), "outputs released"
    final = bench.records[-1]
    failure_us = (failed.time - bench.cycle_time(bench.reset_released)) * 1e6
    save_figures(name, band=final.band, failure_us=round(failure_us, 3))
    bench.check()


def top_short(shortfall):
    """Scale that leaves band 15 short of 4.5 GHz by shortfall at the pump's upper compliance end."""
    return target_hz(18) * (1 - shortfall) / FIT.bands[15].frequency(0.52)


def bottom_long(excess):
    """Scale that leaves band 0 above 3.5 GHz by excess at the pump's lower compliance end."""
    return target_hz(14) * (1 + excess) / FIT.bands[0].frequency(0.18)


@cocotb.test()
async def band15_short_0p5(dut):
    await unreachable_case(dut, "band15_short_0p5", 18, top_short(0.005))


@cocotb.test()
async def band15_short_1p2(dut):
    await unreachable_case(dut, "band15_short_1p2", 18, top_short(0.012))


@cocotb.test()
async def band15_short_3(dut):
    await unreachable_case(dut, "band15_short_3", 18, top_short(0.03))


@cocotb.test()
async def band0_long_0p5(dut):
    await unreachable_case(dut, "band0_long_0p5", 14, bottom_long(0.005))


@cocotb.test()
async def band0_long_1p2(dut):
    await unreachable_case(dut, "band0_long_1p2", 14, bottom_long(0.012))


@cocotb.test()
async def band0_long_3(dut):
    await unreachable_case(dut, "band0_long_3", 14, bottom_long(0.03))


# ------------------------------------------------------------------ divider drop-out

def search_path(fit, ratio):
    """Codes that the search tries at the preset midpoint, and the code it keeps."""
    code = 0
    path = []
    for bit in (8, 4, 2, 1):
        path.append(code | bit)
        if fit.bands[code | bit].frequency(fit.preset_vctl) <= target_hz(ratio):
            code |= bit
    return path, code


@cocotb.test()
async def divider_drops_out(dut):
    """A code above the target, tried after a kept one, loses its divider; its count reads low."""
    path, kept = search_path(FIT, 16)
    dropped = next((code for index, code in enumerate(path) if code > kept
                    and any(earlier <= kept for earlier in path[:index])), None)
    assert dropped is not None, f"no code to drop on the search path {path}"
    low = FIT.bands[dropped].frequency(0.18)
    fit = FIT.with_divider_range(dropped, 0.5 * low, 0.9 * low)
    bench = await cold_start(dut, 16, fit)
    await hold_lock(bench, 400)
    final = bench.records[-1]
    visited = sorted({record.band for record in bench.records if record.preset and not record.pd})
    save_figures("divider_drops_out", band=final.band, dropped=dropped, codes_tried=visited)
    assert dropped in visited, f"the search never tried band {dropped}"
    check_lock_point(bench, 16)
    bench.check()


# ------------------------------------------------------------------ pump idle during the search

@cocotb.test()
async def pump_idle_during_search(dut):
    bench = await cold_start(dut, 16)
    search = [record for record in bench.records[bench.reset_released + 2:] if not record.fast
              and not record.rel and record.preset]
    closed = next(index for index, record in enumerate(bench.records) if index > bench.reset_released
                  and not record.preset)
    before = bench.records[bench.reset_released + 2:closed]
    drift = max(abs(record.vctl - bench.fit.preset_vctl) for record in search)
    save_figures("pump_idle_during_search", search_cycles=len(search), vctl_drift_mv=round(drift * 1e3, 3))
    assert all(record.preset for record in before), "preset fell before the loop closed"
    assert [record.fbsync for record in bench.records[closed - 3:closed + 1]] == [False, True, True, False], \
        "fbsync not high for the two cycles before preset falls"
    assert sum(record.fbsync for record in bench.records) == 2, "fbsync pulsed more than once"
    assert drift < 1e-3, f"vctl moved {drift * 1e3:.1f} mV during the search"
    bench.check()


# ------------------------------------------------------------------ drift tracking while released

# The drift moves the oscillator slowly enough for the loop to track it inside the lock criterion.
DRIFT_PPM = 6.0


async def hold_released(bench, cycles):
    """Run on with the outputs released and no loss of lock; locked may rest while a drift step settles."""
    for _ in range(cycles):
        record = await bench.step()
        assert record.rel and not record.loss_of_lock, \
            f"cycle {record.index}: outputs stopped (rel {record.rel}, loss of lock {record.loss_of_lock})"


def drifting(up, rate_ppm, until):
    """A per-cycle hook that slows the oscillator (so vctl rises towards hi) when up, else speeds it,
    until until(record) holds for the last cycle."""
    sign = -1.0 if up else 1.0

    def ramp(bench):
        if bench.records and not until(bench.records[-1]):
            bench.loop.offset_ppm += sign * rate_ppm

    return ramp


async def drift_step(bench, up, rate_ppm=DRIFT_PPM):
    """Drift until the window comparator trips and the logic steps the band by one."""
    start = bench.records[-1].band
    tripped = (lambda record: record.hi) if up else (lambda record: record.lo)
    bench.on_cycle = drifting(up, rate_ppm, lambda record: tripped(record) or record.band != start)
    stepped = await bench.run(3 * HOLD_OFF, until=lambda record: record.band != start or not record.rel)
    bench.on_cycle = None
    assert stepped and stepped.rel, "no band step while released"
    assert stepped.band == start + (1 if up else -1), f"band stepped from {start} to {stepped.band}"
    return stepped


def resting(records):
    """Cycles from the first record on while drift_step stays high."""
    count = 0
    for record in records:
        if not record.drift_step:
            break
        count += 1
    return count


def step_figures(bench, first, ratio=16):
    """Peak errors after a step, the cycles locked rested and the worst errors while locked again."""
    after = bench.records[first:]
    phase, ppm = figures.peak_errors([r.phase_error for r in after], [r.frequency for r in after],
                                     target_hz(ratio))
    again = [r for r in after if r.locked]
    worst_phase, worst_ppm = (figures.peak_errors([r.phase_error for r in again], [r.frequency for r in again],
                                                  target_hz(ratio)) if again else (math.nan, math.nan))
    return {"peak_phase_ps": round(phase * 1e12, 2), "peak_frequency_ppm": round(ppm, 1),
            "locked_rests_cycles": resting(after),
            "locked_phase_ps": round(worst_phase * 1e12, 2), "locked_frequency_ppm": round(worst_ppm, 1)}


def check_rest(bench, first):
    """locked rests from the step for exactly the hold-off, and comes back."""
    rest = resting(bench.records[first:])
    assert bench.records[first].drift_step and not bench.records[first].locked, "locked held through the step"
    assert HOLD_OFF <= rest <= HOLD_OFF + 2, f"locked rested {rest} cycles, hold-off {HOLD_OFF}"
    assert bench.records[first + rest].locked, "locked did not come back after the hold-off"


@cocotb.test()
async def released_drift_step(dut):
    """A step up: the new cell's current ramps in through its gate's RC while locked rests."""
    bench = await cold_start(dut, 16)
    stepped = await drift_step(bench, up=True)
    first = len(bench.records) - 1
    bench.judged = True
    await hold_released(bench, HOLD_OFF + 400)
    save_figures("released_drift_step", band=stepped.band, step_vctl=round(stepped.vctl, 4),
                 offset_ppm=round(bench.loop.offset_ppm), final_vctl=round(bench.records[-1].vctl, 4),
                 **step_figures(bench, first))
    check_rest(bench, first)
    assert bench.records[-1].band == stepped.band
    bench.check()


async def reversal_case(dut, name, up):
    """A step, then a drift back that trips the other comparator within two hold-offs: refused and flagged."""
    bench = await cold_start(dut, 16)
    stepped = await drift_step(bench, up)
    first = len(bench.records) - 1
    bench.judged = True
    tripped = (lambda record: record.lo) if up else (lambda record: record.hi)
    bench.on_cycle = drifting(not up, DRIFT_PPM, tripped)
    flagged = None
    for _ in range(2 * HOLD_OFF):
        record = await bench.step()
        assert record.rel and not record.loss_of_lock, f"cycle {record.index}: lock lost"
        assert record.band == stepped.band, f"cycle {record.index}: band moved to {record.band}"
        if record.drift_reversal:
            flagged = record
            break
    bench.on_cycle = None
    await hold_released(bench, 300)
    back = next((r.index for r in bench.records[first:] if tripped(r)), None)
    save_figures(name, band=bench.records[-1].band, tripped_after_step=None if back is None else back - stepped.index,
                 flagged_after_step=None if flagged is None else flagged.index - stepped.index,
                 **step_figures(bench, first))
    assert back is not None, "the drift back never tripped the comparator"
    assert flagged, "no drift reversal flagged"
    assert bench.records[-1].band == stepped.band, "the band moved after the reversal"
    check_rest(bench, first)
    bench.check()


@cocotb.test()
async def drift_step_reversed(dut):
    await reversal_case(dut, "drift_step_reversed", up=True)


@cocotb.test()
async def drift_step_down_then_up(dut):
    await reversal_case(dut, "drift_step_down_then_up", up=False)


# A band step is about 6.5 % of the frequency, so a drift of 12 ppm a cycle brings vctl back to hi
# within one hold-off of the first step.
BACK_TO_BACK_PPM = 12.0


@cocotb.test()
async def drift_steps_back_to_back(dut):
    """A drift that keeps vctl just above hi: the second step comes as soon as the hold-off allows."""
    bench = await cold_start(dut, 16)
    start = bench.records[-1].band
    above = bench.fit.window[0] + 0.005

    def ramp(bench):
        record = bench.records[-1]
        if record.band < start + 2 and record.vctl < above:
            bench.loop.offset_ppm -= BACK_TO_BACK_PPM

    bench.on_cycle = ramp
    first = await bench.run(3 * HOLD_OFF, until=lambda record: record.band != start or not record.rel)
    assert first and first.rel and first.band == start + 1, "no first step up while released"
    first_index = len(bench.records) - 1
    bench.judged = True
    second = await bench.run(2 * HOLD_OFF, until=lambda record: record.band != first.band or not record.rel)
    bench.on_cycle = None
    assert second and second.rel, "no second step while released"
    share = bench.loop.cells.share(start + 1, bench.loop.time)
    second_index = len(bench.records) - 1
    await hold_released(bench, HOLD_OFF + 400)
    save_figures("drift_steps_back_to_back", band=bench.records[-1].band, spacing=second.index - first.index,
                 first_cell_share=round(share, 4), **step_figures(bench, first_index))
    assert second.band == start + 2, f"second step to band {second.band}"
    assert HOLD_OFF <= second.index - first.index <= HOLD_OFF + 2, \
        f"second step {second.index - first.index} cycles after the first"
    assert resting(bench.records[first_index:]) > second_index - first_index, "locked came back between the steps"
    check_rest(bench, second_index)
    bench.check()


# ------------------------------------------------------------------ loss of lock

@cocotb.test()
async def loss_of_lock_and_reacquisition(dut):
    bench = await cold_start(dut, 16)
    await hold_lock(bench, 300)
    band = bench.records[-1].band
    normal = bench.fit
    bench.loop.fit = normal.with_divider_range(band, 1e9, 1.5e9)
    await bench.run(12)
    bench.loop.fit = normal
    lost = await bench.run(100, until=lambda record: not record.rel)
    assert lost and lost.loss_of_lock and not lost.locked, "loss of lock not flagged"
    relocked = await bench.run(3000, until=lambda record: record.rel)
    assert relocked, "not released again"
    await hold_lock(bench, 300, flagged=True)
    final = bench.records[-1]
    bench.clear()
    await bench.run(3)
    save_figures("loss_of_lock_and_reacquisition", relock_us=round((relocked.time - lost.time) * 1e6, 3),
                 band=final.band)
    assert not bench.records[-1].loss_of_lock, "clear left the flag set"
    assert final.band == band, f"band {final.band}, {band} before"
    check_lock_point(bench, 16)
    bench.check()


# ------------------------------------------------------------------ fb on both sides of the reference edge

@cocotb.test()
async def feedback_jitter(dut):
    bench = await cold_start(dut, 16)
    await hold_lock(bench, 300)
    noise = random.Random(7)
    bench.jitter = lambda: noise.randint(-40, 40)
    await hold_lock(bench, 1000)
    save_figures("feedback_jitter", early=bench.edges_early, late=bench.edges_late)
    assert bench.edges_early > 100 and bench.edges_late > 100, "jitter did not straddle the edge"
    bench.check()


# ------------------------------------------------------------------ reset in the middle of the search

RESET_PINS = {"band": 8, "preset": True, "fbsync": False, "rel": False, "slow": False, "pd": True,
              "fast": True, "byp": False, "locked": False, "loss_of_lock": False,
              "calibration_failure": False, "drift_reversal": False, "drift_step": False}


@cocotb.test()
async def reset_during_search(dut):
    bench = Bench(dut)
    await bench.reset()
    await bench.run(2)
    bench.write(ratio=18)
    await bench.run(200)
    assert bench.records[-1].preset and not bench.records[-1].fast, "not in the search"
    await bench.reset(4)
    during = bench.records[-1]
    wrong = {name: getattr(during, name) for name, value in RESET_PINS.items() if getattr(during, name) != value}
    assert not wrong, f"outputs in reset: {wrong}"
    assert during.ratio == 16, "ratio register not reset"
    await bench.run(2)
    bench.write(ratio=18)
    released = await bench.run(3000, until=lambda record: record.rel)
    assert released, "no release after the reset"
    await hold_lock(bench, 300)
    check_lock_point(bench, 18)
    bench.check()


# ------------------------------------------------------------------ bypass while released

@cocotb.test()
async def bypass_while_released(dut):
    bench = await cold_start(dut, 16)
    await hold_lock(bench, 100)
    bench.write(ratio=16, bypass=True)
    await hold_lock(bench, 3)
    assert bench.records[-1].byp, "byp did not follow the register"
    await hold_lock(bench, 200)
    bench.write(ratio=16, bypass=False)
    await hold_lock(bench, 3)
    assert not bench.records[-1].byp, "byp stayed high"
    await hold_lock(bench, 200)
    bench.check()


# ------------------------------------------------------------------ ratio change

@cocotb.test()
async def ratio_change(dut):
    bench = await cold_start(dut, 16)
    await hold_lock(bench, 200)
    bench.write(ratio=18)
    dropped = await bench.run(5, until=lambda record: not record.rel)
    assert dropped and dropped.preset, "outputs not withdrawn for the new ratio"
    released = await bench.run(3000, until=lambda record: record.rel)
    assert released, "not released at the new ratio"
    await hold_lock(bench, 600)
    final = bench.records[-1]
    save_figures("ratio_change", band=final.band, relock_us=round((released.time - dropped.time) * 1e6, 3))
    assert final.ratio == 18, f"ratio {final.ratio}"
    check_lock_point(bench, 18)
    bench.check()


# ------------------------------------------------------------------ rail held at the top band

@cocotb.test()
async def rail_at_top_band(dut):
    """The target sits on band 15, and a drift pushes vctl past hi, where no band step is left."""
    fit = scaled(FIT, target_hz(18) / FIT.bands[15].frequency(0.40))
    bench = await cold_start(dut, 18, fit)
    await hold_lock(bench, 100)
    assert bench.records[-1].band == 15, f"band {bench.records[-1].band}"
    extra = []

    def ramp(bench):
        if bench.records[-1].hi:
            extra.append(1)
        if len(extra) < 20:
            bench.loop.offset_ppm -= 20.0

    bench.on_cycle = ramp
    high = await bench.run(6000, until=lambda record: record.hi)
    assert high, "hi never tripped"
    lost = await bench.run(HOLD_OFF + 200, until=lambda record: not record.rel)
    bench.on_cycle = None
    assert lost and lost.loss_of_lock, "no loss of lock with hi held at band 15"
    held = lost.index - high.index
    failed = await bench.run(6000, until=lambda record: record.calibration_failure)
    released_again = any(record.rel for record in bench.records if record.index > lost.index)
    save_figures("rail_at_top_band", hi_to_loss_cycles=held, offset_ppm=round(bench.loop.offset_ppm),
                 failure_after_loss_cycles=None if not failed else failed.index - lost.index)
    assert HOLD_OFF <= held <= HOLD_OFF + 8, f"loss of lock {held} cycles after hi"
    assert not released_again, "released again with vctl on the rail"
    assert failed, "no calibration failure"
    bench.check()


# ------------------------------------------------------------------ band held

@cocotb.test()
async def band_held(dut):
    """Band held at the lock band: no search, lock and release, and a loss of lock keeps the band."""
    held = FIT.lock_vctl[16][0]
    bench = Bench(dut)
    await bench.reset()
    await bench.run(2)
    bench.write(ratio=16, band_hold=True, band=held)
    released = await bench.run(3000, until=lambda record: record.rel)
    assert released, "not released with the band held"
    search = [record for record in bench.records[bench.reset_released + 4:] if record.preset and not record.fast]
    await hold_lock(bench, 200)
    normal = bench.fit
    bench.loop.fit = normal.with_divider_range(held, 1e9, 1.5e9)
    await bench.run(12)
    bench.loop.fit = normal
    lost = await bench.run(100, until=lambda record: not record.rel)
    assert lost and lost.loss_of_lock, "loss of lock not flagged"
    relocked = await bench.run(3000, until=lambda record: record.rel)
    assert relocked, "not released again"
    await hold_lock(bench, 200, flagged=True)
    bands = {record.band for record in bench.records[bench.reset_released + 4:]}
    save_figures("band_held", preset_cycles=len(search), bands=sorted(bands))
    assert bands == {held}, f"bands {sorted(bands)} with {held} held"
    assert len(search) <= 20, f"preset held {len(search)} cycles, a search ran"
    check_lock_point(bench, 16)
    bench.check()


# ------------------------------------------------------------------ no feedback clock

@cocotb.test()
async def no_feedback_clock(dut):
    bench = Bench(dut)
    bench.feedback = False
    await bench.reset()
    failed = await bench.run(8000, until=lambda record: record.calibration_failure)
    assert failed, "no calibration failure without feedback"
    await bench.run(300)
    assert not any(record.rel for record in bench.records), "outputs released"
    save_figures("no_feedback_clock", band=failed.band)
    bench.check()
