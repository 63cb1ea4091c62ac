import dataclasses
import math

import numpy as np
import pytest
from scipy import signal

from fabricpll.model import linear, timedomain
from fabricpll.model.fit import ModelError, nominal
from fabricpll.model.timedomain import Controls, Loop, agreement_pct, step_response

PS = 1e-12
RATIO = 16
BAND = 5
TARGET = RATIO * 250e6


def plan(**changes):
    fit = nominal()
    return dataclasses.replace(fit, tspc_delay=0.0, **changes)


def lock_vctl(fit):
    return fit.bands[BAND].vctl_for(TARGET)


def test_proportional_loop_decays_with_its_time_constant():
    # C1 so large that only R acts: each pulse of width e raises the oscillator by
    # a = Kvco Icp R / f for e, so every edge comes 1 / (1 + a) of the one before
    fit = plan(c1=1.0, c2=1e-16, r=4762.0)
    a = 1.6e9 * 21e-6 * 4762.0 / TARGET
    result = step_response(fit, RATIO, BAND, lock_vctl(fit), 100 * PS, 60)
    expected = 100 * PS / (1 + a) ** np.arange(1, 61)
    assert result["phase_error"] == pytest.approx(expected, rel=2e-3)
    # the loop's time constant is about 25 reference cycles
    assert 4e-9 / math.log(1 + a) == pytest.approx(102e-9, rel=0.01)


def test_phase_step_follows_the_linear_loop():
    fit = plan()
    cycles = 100
    result = step_response(fit, RATIO, BAND, lock_vctl(fit), 100 * PS, cycles)
    error = linear.transfers(fit, RATIO)["oscillator"]
    times = np.arange(cycles) * 4e-9
    _, expected = signal.step(signal.TransferFunction(error.num[0][0], error.den[0][0]), T=times)
    assert np.max(np.abs(result["phase_error"] - 100 * PS * expected)) < 4 * PS
    # the undershoot of the plan's loop is about 8 ps near 160 ns
    assert np.min(result["phase_error"]) == pytest.approx(np.min(100 * PS * expected), abs=1.5 * PS)


def test_anchor_puts_the_band_on_the_target():
    fit = plan()
    result = step_response(fit, RATIO, BAND, 0.36, 100 * PS, 3)
    assert result["law_scale"] == pytest.approx(TARGET / fit.bands[BAND].frequency(0.36))
    loose = step_response(fit, RATIO, BAND, 0.36, 100 * PS, 3, anchor=False)
    assert loose["law_scale"] == 1.0


# A fb edge 3.077 ps early lets down alone take back what 5 % more up gives in 60 ps of
# both currents, 0.05 x 60 / 0.975.
@pytest.mark.parametrize("mismatch, leak, offset_ps", [
    (0.05, 0.0, -3.077), (-0.05, 0.0, 3.077), (0.0, 10e-9, -1.905), (0.0, -10e-9, 1.905),
], ids=["up strong", "down strong", "leak up", "leak down"])
def test_lock_offset_cancels_the_pump_error(mismatch, leak, offset_ps):
    fit = plan(min_pulse=60 * PS, leak=leak, icp_mismatch={14: mismatch, 16: mismatch, 18: mismatch})
    result = step_response(fit, RATIO, BAND, lock_vctl(fit), 0.0, 500)
    assert np.mean(result["phase_error"][-20:]) == pytest.approx(offset_ps * PS, abs=0.05 * PS)


def test_divider_drops_out_to_its_free_rate():
    fit = plan(preset_vctl=0.345).with_divider_range(BAND, 2.0e9, 3.0e9)
    loop = Loop(fit)
    edges = sum(len(loop.cycle(Controls(band=BAND, preset=True)).fb_edges) for _ in range(80))
    # 2.5 GHz free-running over 16 gives 0.625 fb edges a cycle
    assert edges == pytest.approx(50, abs=1)


def test_fbsync_realigns_the_count_to_the_reference():
    fit = dataclasses.replace(plan(preset_vctl=lock_vctl(plan())), tspc_delay=21 * PS)
    loop = Loop(fit, seed=3)
    for _ in range(70):
        loop.cycle(Controls(band=BAND, preset=True))
    loop.cycle(Controls(band=BAND, preset=True, fbsync=True))
    after = loop.cycle(Controls(band=BAND, preset=True))
    assert after.phase_error == pytest.approx(21 * PS, abs=0.1 * PS)
    assert after.fb_edges == pytest.approx((21 * PS,), abs=0.1 * PS)


def test_power_down_gives_no_edges():
    loop = Loop(plan())
    cycle = loop.cycle(Controls(band=BAND, pd=True))
    assert cycle.fb_edges == () and math.isnan(cycle.phase_error)
    assert (cycle.hi, cycle.lo, cycle.frequency) == (False, False, 0.0)


def test_released_band_step_ramps_through_the_slow_constant():
    fit = plan(preset_vctl=0.35, slow_tau=40e-9)
    loop = Loop(fit)
    for _ in range(100):
        loop.cycle(Controls(band=BAND, preset=True))
    before = fit.bands[BAND].frequency(loop.vctl)
    after = fit.bands[BAND + 1].frequency(loop.vctl)
    for _ in range(10):
        cycle = loop.cycle(Controls(band=BAND + 1, preset=True, slow=True))
    assert cycle.frequency == pytest.approx(before + (after - before) * (1 - math.exp(-1)), rel=1e-4)
    stepped = loop.cycle(Controls(band=BAND + 2, preset=True))
    assert stepped.frequency == pytest.approx(fit.bands[BAND + 2].frequency(loop.vctl), rel=1e-6)


def test_window_comparator_has_hysteresis():
    loop = Loop(plan())
    assert [loop.compare(v) for v in (0.45, 0.461, 0.45, 0.438)] == [
        (False, False), (True, False), (True, False), (False, False)]
    assert [loop.compare(v) for v in (0.25, 0.239, 0.255, 0.262)] == [
        (False, False), (False, True), (False, True), (False, False)]


def test_unknown_band_or_ratio_fails():
    loop = Loop(plan())
    with pytest.raises(ModelError, match="ratio 15"):
        loop.cycle(Controls(ratio=15))
    with pytest.raises(ModelError, match="band 16"):
        loop.cycle(Controls(band=16))


def test_agreement_is_the_largest_difference_over_the_step():
    measured = [100 * PS, 50 * PS, 0.0, -5 * PS]
    model = [100 * PS, 40 * PS, 5 * PS, -5 * PS]
    assert agreement_pct(measured, model, 100 * PS) == pytest.approx(10.0)
    assert agreement_pct(model, measured, 100 * PS) == pytest.approx(10.0)
    assert agreement_pct(measured, model[:2], -100 * PS) == pytest.approx(10.0)
    with pytest.raises(ModelError, match="no partner"):
        agreement_pct(measured, [100 * PS, math.nan, 0.0], 100 * PS)
    with pytest.raises(ModelError, match="not a phase step"):
        agreement_pct(measured, model, 0.0)
    with pytest.raises(ModelError, match="two or more"):
        agreement_pct(measured[:1], model, 100 * PS)


def test_compare_step_reads_zero_against_itself_and_the_change_of_a_loop():
    fit = plan()
    own = step_response(fit, RATIO, BAND, lock_vctl(fit), 100 * PS, 40)["phase_error"]
    assert timedomain.compare_step(fit, RATIO, BAND, lock_vctl(fit), own)["error_pct"] < 0.1
    # half the pump current slows the response by a large share of the step
    slow = dataclasses.replace(fit, icp={ratio: current / 2 for ratio, current in fit.icp.items()})
    assert timedomain.compare_step(slow, RATIO, BAND, lock_vctl(fit), own)["error_pct"] > 10
    with pytest.raises(ModelError, match="two or more"):
        timedomain.compare_step(fit, RATIO, BAND, lock_vctl(fit), own[:1])


def test_comparison_lines_print_the_step_and_the_agreement():
    fit = plan()
    own = step_response(fit, RATIO, BAND, lock_vctl(fit), 100 * PS, 40)["phase_error"]
    slow = dataclasses.replace(fit, icp={ratio: current / 2 for ratio, current in fit.icp.items()})
    figures = dict(line.split(" = ") for line in
                   timedomain.comparison_lines(slow, RATIO, BAND, lock_vctl(fit), own))

    assert figures["model_band"] == str(BAND)
    assert float(figures["model_step_ps"]) == pytest.approx(own[0] * 1e12, abs=0.01)
    assert own[0] == pytest.approx(100 * PS, abs=0.1 * PS)
    assert float(figures["model_icp_ua"]) == pytest.approx(slow.pump_current(RATIO, lock_vctl(fit)) * 1e6,
                                                          abs=1e-3)
    assert float(figures["model_error_pct"]) == pytest.approx(
        timedomain.compare_step(slow, RATIO, BAND, lock_vctl(fit), own)["error_pct"], abs=0.01)
    assert float(figures["model_error_pct"]) > 10


# Start off frequency

def test_start_offset_runs_the_law_that_far_off_at_vctl():
    fit = plan()
    anchored = step_response(fit, RATIO, BAND, 0.36, 100 * PS, 3)
    fast = step_response(fit, RATIO, BAND, 0.36, 100 * PS, 3, start_offset_ppm=190)
    assert fast["law_scale"] == pytest.approx(anchored["law_scale"] * (1 + 190e-6), rel=1e-12)
    assert fit.bands[BAND].frequency(0.36) * fast["law_scale"] == pytest.approx(TARGET * (1 + 190e-6), rel=1e-12)


@pytest.mark.parametrize("ppm", [190.0, -190.0, 20.0])
def test_start_offset_moves_fb_by_its_own_share_of_each_reference_period(ppm):
    # before the pump has moved vctl, a ring started fast brings fb earlier by ppm x 4 ns a cycle
    fit = plan()
    level = step_response(fit, RATIO, BAND, lock_vctl(fit), 100 * PS, 48)["phase_error"]
    off = step_response(fit, RATIO, BAND, lock_vctl(fit), 100 * PS, 48, start_offset_ppm=ppm)["phase_error"]
    difference = off - level
    assert difference[0] == pytest.approx(0.0, abs=1e-3 * PS)
    assert difference[1] == pytest.approx(-ppm * 1e-6 * 4e-9, rel=0.02)
    # and a tail of about ppm / wc that a 48-cycle run keeps
    assert difference[-1] / (-ppm * 1e-6) == pytest.approx(0.051e-6, rel=0.1)


def test_compare_step_from_the_measured_start_reads_its_own_response():
    fit = plan()
    own = step_response(fit, RATIO, BAND, lock_vctl(fit), 100 * PS, 48, start_offset_ppm=190)["phase_error"]
    assert timedomain.compare_step(fit, RATIO, BAND, lock_vctl(fit), own, start_offset_ppm=190)["error_pct"] < 0.1
    assert timedomain.compare_step(fit, RATIO, BAND, lock_vctl(fit), own)["error_pct"] > 8
    assert timedomain.compare_step(fit, RATIO, BAND, lock_vctl(fit), own, start_offset_ppm=-190)["error_pct"] > 16


@pytest.mark.parametrize("ppm", [math.nan, math.inf, 2e5])
def test_start_offset_that_is_not_near_lock_fails(ppm):
    with pytest.raises(ModelError, match="not a start near lock"):
        step_response(plan(), RATIO, BAND, 0.36, 100 * PS, 3, start_offset_ppm=ppm)


def test_start_offset_needs_the_anchored_law():
    with pytest.raises(ModelError, match="anchored"):
        step_response(plan(), RATIO, BAND, 0.36, 100 * PS, 3, anchor=False, start_offset_ppm=50)


def test_comparison_lines_print_the_start_offset_and_the_models_mean_error():
    fit = plan()
    response = step_response(fit, RATIO, BAND, lock_vctl(fit), 100 * PS, 48, start_offset_ppm=-40)
    figures = dict(line.split(" = ") for line in timedomain.comparison_lines(
        fit, RATIO, BAND, lock_vctl(fit), response["phase_error"], start_offset_ppm=-40))

    assert float(figures["model_start_offset_ppm"]) == -40
    assert float(figures["model_law_scale_ppm"]) == pytest.approx((response["law_scale"] - 1) * 1e6, abs=1)
    assert float(figures["model_mean_error_ps"]) == pytest.approx(np.mean(response["phase_error"][-16:]) * 1e12,
                                                                  abs=0.01)
    assert float(figures["model_error_pct"]) < 0.1


def counting_rate(loop, start, vctl0, vzero0, current, time):
    """The TSPC's counting rate from _filter and frequency, step by step."""
    vctl, _ = loop._filter(vctl0, vzero0, current, time - start)
    frequency = loop.frequency(vctl, loop.cells.code(time))
    low, high = loop.fit.divider_range.get(loop.target, (0.0, math.inf))
    return frequency if low <= frequency <= high else loop.fit.divider_free_hz(loop.target)


@pytest.mark.parametrize("preset, current", [(False, 0.0), (False, 21e-6), (False, -18e-6), (True, 0.0)])
def test_segment_sampler_agrees_with_the_rate_to_the_bit(preset, current):
    fit = dataclasses.replace(nominal(), slow_tau=10e-6, ramp_fall_tau=4e-6)
    loop = Loop(fit)
    loop.cycle(Controls(band=BAND, ratio=RATIO))
    loop.cells.set(BAND + 2, True, loop.time)
    loop.preset_on = preset
    loop.offset_ppm = 35.0
    start, vctl, vzero = loop.time, 0.41, 0.37
    sample = loop._sampler(start, vctl, vzero, current)
    for span in (0.0, 1.3e-12, 0.7e-9, 3.9e-9, 2e-6):
        assert sample(start + span) == counting_rate(loop, start, vctl, vzero, current, start + span)
