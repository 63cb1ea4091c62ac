import math
from pathlib import Path

import numpy as np
import pytest

from fabricpll import spice
from fabricpll.measure import (
    MeasureError, charge, count_error, crossings, cycle_charges, cycle_counts, duty_cycle,
    duty_cycles, duty_limits, edge_errors, freq_error_ppm, frequency, integral, lock_error, mean,
    periods, phase_error_deg, phases_deg, power, pump_charge, static_phase)

CASES = Path(__file__).parent / "cases"
VDD = 0.7
LEVEL = VDD / 2
PS = 1e-12
REF_PERIOD = 4e-9


def square(edges, high, rise=20 * PS, step=0.7 * PS, stop=None):
    """Trapezoid clock through VDD/2 at each of edges, high for the given time, on a uniform grid.

    The grid step does not divide the edges, so every crossing is interpolated, and a 20 ps
    ramp keeps samples on both sides of a crossing on the same straight segment.
    """
    edges = np.asarray(edges, dtype=float)
    high = np.broadcast_to(np.asarray(high, dtype=float), edges.shape)
    stop = edges[-1] + 2 * REF_PERIOD if stop is None else stop
    corner_times = [0.0]
    corner_values = [0.0]
    for edge, width in zip(edges, high):
        if edge + width + rise >= stop:
            break
        corner_times += [edge - rise / 2, edge + rise / 2, edge + width - rise / 2, edge + width + rise / 2]
        corner_values += [0.0, VDD, VDD, 0.0]
    corner_times.append(stop)
    corner_values.append(0.0)
    t = np.arange(0.0, stop, step)
    return t, np.interp(t, corner_times, corner_values)


def reference_edges(count=20, start=1e-9):
    return start + REF_PERIOD * np.arange(count)


# Crossings on a known clock

def test_crossings_find_rise_and_fall_of_a_known_clock():
    edges = reference_edges(5)
    t, v = square(edges, 0.4 * REF_PERIOD)
    rises = crossings(t, v, LEVEL, "rise")
    falls = crossings(t, v, LEVEL, "fall")

    assert rises == pytest.approx(edges, abs=1e-3 * PS)
    assert falls == pytest.approx(edges + 0.4 * REF_PERIOD, abs=1e-3 * PS)
    assert crossings(t, v, LEVEL, "both") == pytest.approx(np.sort(np.concatenate((rises, falls))))


def test_period_and_frequency_of_a_known_clock():
    t, v = square(reference_edges(9), 2e-9)
    rises = crossings(t, v, LEVEL)

    assert periods(rises) == pytest.approx(np.full(8, REF_PERIOD), abs=1e-3 * PS)
    assert frequency(rises) == pytest.approx(250e6, rel=1e-9)


# Edge error

@pytest.mark.parametrize("lag_ps", [37.0, -37.0])
def test_edge_error_reads_its_sign_and_size(lag_ps):
    reference = reference_edges()
    stop = reference[-1] + 2e-9 + REF_PERIOD
    t, ref_wave = square(reference, 2e-9, stop=stop)
    _, fb_wave = square(reference + lag_ps * PS, 2e-9, stop=stop)
    ref_edges = crossings(t, ref_wave, LEVEL)
    fb_edges = crossings(t, fb_wave, LEVEL)

    _, errors = edge_errors(ref_edges, fb_edges)
    assert errors / PS == pytest.approx(np.full(errors.size, lag_ps), abs=1e-3)
    assert static_phase(ref_edges, fb_edges) / PS == pytest.approx(lag_ps, abs=1e-3)
    assert lock_error(ref_edges, fb_edges) / PS == pytest.approx(abs(lag_ps), abs=1e-3)


def test_edge_error_from_a_waveform_file():
    table = spice.read_table(CASES / "clocks.txt")
    reference = crossings(table["time"], table["v(ref)"], LEVEL)
    feedback = crossings(table["time"], table["v(fb)"], LEVEL)

    assert lock_error(reference, feedback, cycles=3) / PS == pytest.approx(37.0, abs=1e-6)
    assert static_phase(reference, feedback, cycles=3) / PS == pytest.approx(37.0, abs=1e-6)
    with pytest.raises(MeasureError, match="at least 4 needed"):
        lock_error(reference, feedback, cycles=4)
    assert duty_cycle(reference, crossings(table["time"], table["v(ref)"], LEVEL, "fall")) \
        == pytest.approx(40.0, abs=1e-9)


@pytest.mark.parametrize("last_two_ps, worst_ps", [
    ((37.0, -50.0), 50.0),
    ((-50.0, 37.0), 50.0),
    ((50.0, -37.0), 50.0),
    ((-37.0, 50.0), 50.0),
])
def test_lock_error_picks_the_largest_magnitude_in_either_order(last_two_ps, worst_ps):
    reference = reference_edges(20)
    errors = np.full(20, 5.0)
    errors[-2:] = last_two_ps
    feedback = reference + errors * PS

    assert lock_error(reference, feedback, cycles=16) / PS == pytest.approx(worst_ps, abs=1e-6)


def test_lock_error_looks_only_at_the_last_cycles():
    reference = reference_edges(20)
    errors = np.full(20, 2.0)
    errors[3] = 400.0
    feedback = reference + errors * PS

    assert lock_error(reference, feedback, cycles=16) / PS == pytest.approx(2.0, abs=1e-6)
    assert lock_error(reference, feedback, cycles=17) / PS == pytest.approx(400.0, abs=1e-6)


def test_static_phase_is_the_signed_mean():
    reference = reference_edges(20)
    errors = np.where(np.arange(20) % 2 == 0, 10.0, -4.0)
    feedback = reference + errors * PS

    assert static_phase(reference, feedback, cycles=16) / PS == pytest.approx(3.0, abs=1e-6)


def test_edge_error_with_a_missing_feedback_edge_reads_large():
    reference = reference_edges(20)
    feedback = np.delete(reference + 5 * PS, 15)

    assert lock_error(reference, feedback, cycles=16) > REF_PERIOD / 2


def test_edge_error_drops_one_trailing_reference_edge():
    reference = reference_edges(20)
    feedback = reference[:-1] + 30 * PS
    times, errors = edge_errors(reference, feedback)

    assert times[-1] == reference[-2]
    assert errors / PS == pytest.approx(np.full(19, 30.0), abs=1e-6)


def test_edge_error_fails_when_feedback_stops():
    reference = reference_edges(20)
    with pytest.raises(MeasureError, match="feedback stops"):
        edge_errors(reference, reference[:-2] + 30 * PS)


def test_edge_error_fails_on_too_few_cycles():
    reference = reference_edges(10)
    with pytest.raises(MeasureError, match="at least 16 needed"):
        lock_error(reference, reference + 5 * PS, cycles=16)
    with pytest.raises(MeasureError, match="at least 16 needed"):
        static_phase(reference, reference + 5 * PS, cycles=16)


# Frequency error

@pytest.mark.parametrize("ppm", [50.0, -50.0])
@pytest.mark.parametrize("delay", [0.0, 0.13e-9, 0.25e-9])
def test_freq_error_reads_its_sign_and_size(ppm, delay):
    target = 2e9
    reference = reference_edges(20)
    period = 1 / (target * (1 + ppm * 1e-6))
    output = delay + period * np.arange(int(reference[-1] / period) + 4)

    assert freq_error_ppm(output, reference, target, cycles=16) == pytest.approx(ppm, abs=1e-3)


def test_freq_error_from_a_waveform():
    target = 2e9
    reference = reference_edges(20)
    period = 1 / (target * (1 - 50e-6))
    t, v = square(0.1e-9 + period * np.arange(170), period / 2, step=0.3 * PS, stop=reference[-1] + 1e-9)

    assert freq_error_ppm(crossings(t, v, LEVEL), reference, target) == pytest.approx(-50.0, abs=0.01)


def test_freq_error_uses_the_last_cycles():
    target = 2e9
    reference = reference_edges(40)
    slow = 1 / (target * (1 - 500e-6))
    first = 0.2e-9 + slow * np.arange(int(reference[20] / slow))
    output = np.concatenate((first, first[-1] + (np.arange(1, 200) / target)))
    output = output[output < reference[-1] + 1e-9]

    assert freq_error_ppm(output, reference, target, cycles=16) == pytest.approx(0.0, abs=1e-3)
    assert freq_error_ppm(output, reference, target, cycles=25) < -50.0


def test_freq_error_fails_when_the_signal_stops_early():
    reference = reference_edges(20)
    output = 0.1e-9 + 0.5e-9 * np.arange(120)
    with pytest.raises(MeasureError, match="no edge within one period"):
        freq_error_ppm(output, reference, 2e9)


def test_freq_error_fails_on_too_few_reference_edges():
    reference = reference_edges(16)
    output = 0.5e-9 * np.arange(200)
    with pytest.raises(MeasureError, match="at least 17 needed"):
        freq_error_ppm(output, reference, 2e9, cycles=16)


@pytest.mark.parametrize("target", [0.0, -2e9, math.nan, "fast"])
def test_freq_error_fails_on_a_bad_target(target):
    with pytest.raises(MeasureError):
        freq_error_ppm(0.5e-9 * np.arange(200), reference_edges(20), target)


# Cycle counts

def oscillator(reference, ratio, extra=(), missing=()):
    edges = (reference[0] + 0.11e-9 + REF_PERIOD / ratio * np.arange(ratio * (reference.size - 1))).tolist()
    edges = [edge for index, edge in enumerate(edges) if index not in missing]
    return np.sort(np.array(edges + list(extra)))


def test_cycle_counts_of_a_known_ratio():
    reference = reference_edges(11)
    counts = cycle_counts(oscillator(reference, 18), reference)

    assert counts.tolist() == [18] * 10
    assert count_error(oscillator(reference, 18), reference, 18) == 0
    assert count_error(oscillator(reference, 18), reference, 9) == 9


def test_count_error_with_one_extra_edge_reads_one():
    reference = reference_edges(11)
    edges = oscillator(reference, 18, extra=[reference[4] + 0.07e-9])

    assert cycle_counts(edges, reference).tolist() == [18] * 4 + [19] + [18] * 5
    assert count_error(edges, reference, 18) == 1


@pytest.mark.parametrize("extra_window, missing_window", [(2, 6), (6, 2)])
def test_count_error_picks_the_largest_in_either_order(extra_window, missing_window):
    reference = reference_edges(11)
    missing = (18 * missing_window + 3, 18 * missing_window + 9)
    edges = oscillator(reference, 18, extra=[reference[extra_window] + 0.07e-9], missing=missing)

    counts = cycle_counts(edges, reference)
    assert counts[extra_window] == 19 and counts[missing_window] == 16
    assert count_error(edges, reference, 18) == 2


def test_an_edge_on_a_window_boundary_counts_in_the_window_it_opens():
    reference = reference_edges(6)

    assert cycle_counts([reference[3]], reference).tolist() == [0, 0, 0, 1, 0]
    assert cycle_counts([reference[5] - PS], reference).tolist() == [0, 0, 0, 0, 1]


def test_count_of_an_aligned_signal_needs_the_offset():
    reference = reference_edges(11)
    feedback = reference + np.where(np.arange(11) % 2 == 0, 5 * PS, -5 * PS)

    assert count_error(feedback, reference, 1) == 1
    assert count_error(feedback, reference, 1, offset=REF_PERIOD / 2) == 0


@pytest.mark.parametrize("expected", [-1, 1.5, True, None])
def test_count_error_fails_on_a_bad_expected_count(expected):
    reference = reference_edges(11)
    with pytest.raises(MeasureError, match="expected count"):
        count_error(oscillator(reference, 18), reference, expected)


def test_count_fails_without_edges():
    with pytest.raises(MeasureError, match="0 edges"):
        count_error([], reference_edges(11), 18)


# Charge and power

def test_integral_interpolates_at_the_window_ends():
    t = np.array([0.0, 1.0, 2.0])
    y = np.array([0.0, 1.0, 0.0])

    assert integral(t, y, 0.25, 0.75) == pytest.approx(0.25, abs=1e-12)
    assert integral(t, y, 0.5, 1.5) == pytest.approx(0.75, abs=1e-12)
    assert mean(t, y, 0.5, 1.5) == pytest.approx(0.75, abs=1e-12)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_charge_of_a_known_pulse(sign):
    t = np.arange(0.0, 1e-9, 0.3 * PS)
    current = sign * 21e-6 * ((t > 400 * PS) & (t < 437 * PS))

    assert charge(t, current, 100 * PS, 900 * PS) == pytest.approx(sign * 21e-6 * 37 * PS, rel=0.02)


def pump(reference, widths, current=21e-6, step=0.5 * PS):
    """Pump current with a pulse after each reference edge (positive width) or before it."""
    t = np.arange(0.0, reference[-1] + REF_PERIOD / 2, step)
    wave = np.zeros_like(t)
    for edge, width in zip(reference, widths):
        start, stop = sorted((edge, edge + width))
        inside = (t >= start) & (t <= stop)
        wave[inside] = np.sign(width) * current
    return t, wave


def test_pump_charge_over_the_last_cycles():
    reference = reference_edges(14)
    widths = np.full(14, 37 * PS)
    widths[-1] = -37 * PS
    t, current = pump(reference, widths)

    times, charges = cycle_charges(t, current, reference)
    assert times == pytest.approx(reference[1:-1])
    assert charges / (21e-6 * PS) == pytest.approx(np.full(12, 37.0), abs=0.6)
    assert pump_charge(t, current, reference, cycles=10) / (21e-6 * PS) \
        == pytest.approx(370.0, abs=0.6 * 10)


def test_pump_charge_keeps_a_pulse_before_its_edge():
    reference = reference_edges(14)
    t, current = pump(reference, np.full(14, -37 * PS))

    assert pump_charge(t, current, reference, cycles=10) / (21e-6 * PS) \
        == pytest.approx(-370.0, abs=0.6 * 10)


def test_charge_fails_outside_the_waveform():
    t = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(MeasureError, match="not inside"):
        charge(t, np.ones(11), 0.5e-9, 1.5e-9)
    with pytest.raises(MeasureError, match="not inside"):
        charge(t, np.ones(11), 0.6e-9, 0.4e-9)
    with pytest.raises(MeasureError, match="at least 12 needed"):
        pump_charge(t, np.ones(11), reference_edges(11), cycles=10)


def test_power_of_a_known_supply():
    t = np.linspace(0.0, 10e-9, 101)
    supply = np.full(101, -1.4e-3)
    supply[50:] = -2.8e-3

    assert power(t, VDD, supply, 1e-9, 4e-9) == pytest.approx(0.98e-3, rel=1e-9)
    assert power(t, np.full(101, VDD), supply, 6e-9, 9e-9) == pytest.approx(1.96e-3, rel=1e-9)

    # 4.0..4.9 ns at 1.4 mA, a ramp to 2.8 mA by 5.0 ns, then 5.0..6.0 ns at 2.8 mA
    assert power(t, VDD, supply, 4e-9, 6e-9) == pytest.approx(VDD * 2.135e-3, rel=1e-9)


def test_power_fails_on_the_wrong_current_sign():
    t = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(MeasureError, match="current's sign"):
        power(t, VDD, np.full(101, 1.4e-3), 1e-9, 4e-9)


# Duty cycle and phase

def test_duty_cycle_of_a_known_clock():
    period = 1 / 2.25e9
    edges = 0.3e-9 + period * np.arange(12)
    t, v = square(edges, 0.47 * period, step=0.3 * PS, stop=edges[-1] + period)
    rises = crossings(t, v, LEVEL, "rise")
    falls = crossings(t, v, LEVEL, "fall")

    assert duty_cycle(rises, falls) == pytest.approx(47.0, abs=1e-6)
    assert duty_limits(rises, falls) == pytest.approx((47.0, 47.0), abs=1e-6)
    assert duty_cycle(falls, rises) == pytest.approx(53.0, abs=1e-6)


@pytest.mark.parametrize("highs", [(0.49, 0.526), (0.526, 0.49)])
def test_duty_limits_in_either_order(highs):
    period = 1 / 2.25e9
    edges = 0.3e-9 + period * np.arange(9)
    high = np.resize(np.array(highs), 9) * period
    rises = edges
    falls = edges + high

    assert duty_cycles(rises, falls) == pytest.approx(100 * np.resize(np.array(highs), 8), abs=1e-9)
    assert duty_limits(rises, falls) == pytest.approx((49.0, 52.6), abs=1e-9)
    assert duty_cycle(rises, falls) == pytest.approx(100 * np.mean(np.resize(np.array(highs), 8)), abs=1e-9)


def test_duty_cycle_fails_without_a_falling_edge():
    edges = 1e-9 * np.arange(6)
    with pytest.raises(MeasureError, match="no falling edge"):
        duty_cycles(edges, edges[:3] + 0.5e-9)


def quadrature(lags_deg, count=12):
    period = 1 / 2.25e9
    in_phase = 0.2e-9 + period * np.arange(count)
    lags = np.resize(np.asarray(lags_deg, dtype=float), count)
    return in_phase, in_phase + lags / 360 * period


def test_phase_of_a_known_pair():
    in_phase, quad = quadrature([92.0])

    assert phases_deg(in_phase, quad) == pytest.approx(np.full(11, 92.0), abs=1e-9)
    assert phase_error_deg(in_phase, quad) == pytest.approx(2.0, abs=1e-9)
    assert phase_error_deg(quad, in_phase) == pytest.approx(178.0, abs=1e-9)


@pytest.mark.parametrize("lags", [(92.0, 87.0), (87.0, 92.0), (88.0, 93.0), (93.0, 88.0)])
def test_phase_error_picks_the_worst_in_either_order(lags):
    in_phase, quad = quadrature(lags)

    assert phase_error_deg(in_phase, quad) == pytest.approx(3.0, abs=1e-9)


def test_phase_near_zero_keeps_its_sign():
    in_phase, other = quadrature([-1.5, 2.0])

    assert phases_deg(in_phase, other, nominal=0.0) == pytest.approx(np.resize([-1.5, 2.0], 11), abs=1e-9)
    assert phase_error_deg(in_phase, other, nominal=0.0) == pytest.approx(2.0, abs=1e-9)


def test_phase_fails_without_an_edge_in_a_period():
    in_phase, quad = quadrature([90.0])
    with pytest.raises(MeasureError, match="holds no edge"):
        phases_deg(in_phase, np.delete(quad, 6))


def test_phase_fails_with_an_extra_edge_in_a_period():
    in_phase, quad = quadrature([90.0])
    with pytest.raises(MeasureError, match="more than one edge"):
        phase_error_deg(in_phase, np.sort(np.append(quad, quad[4] + 0.1e-9)))


# Missing and garbled inputs

GOOD_EDGES = reference_edges(20)
GARBLED_EDGES = {
    "empty": [],
    "nan": np.where(np.arange(20) == 7, np.nan, GOOD_EDGES),
    "inf": np.where(np.arange(20) == 7, np.inf, GOOD_EDGES),
    "not rising": np.where(np.arange(20) == 7, GOOD_EDGES[5], GOOD_EDGES),
    "repeated": np.where(np.arange(20) == 7, GOOD_EDGES[6], GOOD_EDGES),
    "two-dimensional": GOOD_EDGES.reshape(4, 5),
    "text": ["1e-9", "late"],
    "none": None,
}

EDGE_CALLS = {
    "periods": lambda edges: periods(edges),
    "frequency": lambda edges: frequency(edges),
    "edge_errors reference": lambda edges: edge_errors(edges, GOOD_EDGES + 5 * PS),
    "edge_errors feedback": lambda edges: edge_errors(GOOD_EDGES, edges),
    "lock_error": lambda edges: lock_error(GOOD_EDGES, edges, cycles=4),
    "static_phase": lambda edges: static_phase(edges, GOOD_EDGES, cycles=4),
    "freq_error_ppm edges": lambda edges: freq_error_ppm(edges, GOOD_EDGES, 250e6, cycles=4),
    "freq_error_ppm reference": lambda edges: freq_error_ppm(GOOD_EDGES, edges, 250e6, cycles=4),
    "cycle_counts": lambda edges: cycle_counts(edges, GOOD_EDGES),
    "count_error": lambda edges: count_error(GOOD_EDGES, edges, 1),
    "duty_cycles": lambda edges: duty_cycles(edges, GOOD_EDGES + 1e-9),
    "duty_limits": lambda edges: duty_limits(GOOD_EDGES - 1e-9, edges),
    "phases_deg": lambda edges: phases_deg(edges, GOOD_EDGES + 1e-9),
    "phase_error_deg": lambda edges: phase_error_deg(GOOD_EDGES, edges),
}


@pytest.mark.parametrize("call", EDGE_CALLS.values(), ids=EDGE_CALLS.keys())
def test_good_edges_measure(call):
    call(GOOD_EDGES)


@pytest.mark.parametrize("edges", GARBLED_EDGES.values(), ids=GARBLED_EDGES.keys())
@pytest.mark.parametrize("call", EDGE_CALLS.values(), ids=EDGE_CALLS.keys())
def test_garbled_edges_fail(call, edges):
    with pytest.raises(MeasureError):
        call(edges)


# A counted signal with one edge is a valid count of a stopped signal.
SINGLE_EDGE_CALLS = {name: call for name, call in EDGE_CALLS.items() if name != "cycle_counts"}


@pytest.mark.parametrize("call", SINGLE_EDGE_CALLS.values(), ids=SINGLE_EDGE_CALLS.keys())
def test_a_single_edge_fails(call):
    with pytest.raises(MeasureError):
        call(GOOD_EDGES[:1])


def garbled_waveforms():
    t = np.linspace(0.0, 10e-9, 101)
    v = VDD / 2 * (1 + np.sin(2 * np.pi * 250e6 * t))
    backwards = t.copy()
    backwards[[40, 41]] = backwards[[41, 40]]
    return {
        "nan value": (t, np.where(np.arange(101) == 30, np.nan, v)),
        "nan time": (np.where(np.arange(101) == 30, np.nan, t), v),
        "time not rising": (backwards, v),
        "time repeated": (np.where(np.arange(101) == 41, t[40], t), v),
        "length mismatch": (t, v[:-1]),
        "empty": (np.array([]), np.array([])),
        "one point": (t[:1], v[:1]),
        "text": (t, ["high"] * 101),
        "none": (None, None),
    }


WAVE_CALLS = {
    "crossings": lambda t, v: crossings(t, v, LEVEL),
    "integral": lambda t, v: integral(t, v, 1e-9, 2e-9),
    "charge": lambda t, v: charge(t, v, 1e-9, 2e-9),
    "mean": lambda t, v: mean(t, v, 1e-9, 2e-9),
    "power": lambda t, v: power(t, VDD, v, 1e-9, 2e-9),
    "cycle_charges": lambda t, v: cycle_charges(t, v, [1e-9, 3e-9, 5e-9]),
}


@pytest.mark.parametrize("case", garbled_waveforms().keys())
@pytest.mark.parametrize("call", WAVE_CALLS.values(), ids=WAVE_CALLS.keys())
def test_garbled_waveform_fails(call, case):
    t, v = garbled_waveforms()[case]
    with pytest.raises(MeasureError):
        call(t, v)


def test_crossings_fail_on_an_unknown_edge_or_level():
    t = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(MeasureError, match="unknown edge"):
        crossings(t, t, 0.5e-9, "up")
    with pytest.raises(MeasureError, match="finite"):
        crossings(t, t, math.nan)


def test_waveform_file_with_time_not_rising_fails():
    table = spice.read_table(CASES / "clocks_backwards.txt")
    with pytest.raises(MeasureError, match="time must rise"):
        crossings(table["time"], table["v(ref)"], LEVEL)


@pytest.mark.parametrize("cycles", [0, -3, 2.5, True, None])
def test_bad_cycle_count_fails(cycles):
    with pytest.raises(MeasureError, match="cycles"):
        lock_error(GOOD_EDGES, GOOD_EDGES, cycles=cycles)
