import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from fabricpll import buffers, spice
from fabricpll.buffers import (
    BYP_EDGES, PERIOD, PHASES, REF_PERIOD, REL_EDGES, STOP, control_edges, duty_pct, edge_time, first_run_rise,
    held_low, in_order, input_capacitance, last_pulse_fall, mean_delay, qbuf_check, quarter_errors_deg,
    rail_to_rail, release_check, shortest_pulse, worst)
from fabricpll.measure import MeasureError
from test_measure import VDD, square

CASES = Path(__file__).parent / "cases"
PS = 1e-12
NS = 1e-9
GRID = 0.7 * PS


def clock(first, high=PERIOD / 2, stop=4 * NS, rise=20 * PS):
    return square(np.arange(first, stop - PERIOD, PERIOD), high, rise=rise, step=GRID, stop=stop)


def ramp_pulse(t, start, rise, width, top=VDD):
    """A trapezoid that ramps 0 to top in rise (0 to 100 %) from start and back after width."""
    return np.interp(t, [0, start, start + rise, start + width, start + width + rise, t[-1] + 1],
                     [0, 0, top, top, 0, 0])


# Glitches and runts

def test_rail_to_rail_clock_passes():
    t, v = clock(0.3 * NS)

    assert rail_to_rail(t, v, VDD)


def test_runt_reaching_40_percent_fails():
    t, v = clock(0.3 * NS)
    v = np.maximum(v, ramp_pulse(t, 3.7 * NS, 20 * PS, 50 * PS, top=0.4 * VDD))

    assert not rail_to_rail(t, v, VDD)


def test_runt_reaching_60_percent_fails():
    t, v = clock(0.3 * NS)
    v = np.maximum(v, ramp_pulse(t, 3.7 * NS, 20 * PS, 50 * PS, top=0.6 * VDD))

    assert not rail_to_rail(t, v, VDD)


def test_dip_to_40_percent_fails():
    t, v = clock(0.3 * NS)
    v = np.minimum(v, VDD - ramp_pulse(t, 0.3 * NS + 0.1 * NS, 20 * PS, 30 * PS, top=0.6 * VDD))

    assert not rail_to_rail(t, v, VDD)


def test_window_edge_inside_a_clock_edge_reads_no_runt():
    t, v = clock(0.3 * NS)

    assert rail_to_rail(t, v, VDD, 0.3 * NS, 0.3 * NS + 3.5 * PERIOD)


@pytest.mark.parametrize("high, low", [(30 * PS, 300 * PS), (300 * PS, 30 * PS)])
def test_shortest_pulse_picks_a_short_high_or_low_time(high, low):
    rises = np.array([0.0, high + low, 2 * (high + low)])
    falls = rises + high

    assert shortest_pulse(rises, falls) == pytest.approx(min(high, low), abs=1e-18)


def test_shortest_pulse_of_a_quiet_output_is_infinite():
    assert shortest_pulse([], []) == np.inf


def test_shortest_pulse_fails_when_edges_do_not_alternate():
    with pytest.raises(MeasureError, match="alternate"):
        shortest_pulse([0.0, 1 * NS], [2 * NS])


def test_shortest_pulse_fails_on_a_nan_edge():
    with pytest.raises(MeasureError, match="non-finite"):
        shortest_pulse([0.0, np.nan], [0.5 * NS])


def test_held_low_until_the_first_edge():
    t, v = clock(2 * NS)

    assert held_low(t, v, 1.9 * NS, VDD)
    assert not held_low(t, v, 2.1 * NS, VDD)


def test_held_low_fails_without_samples():
    t, v = clock(2 * NS)

    with pytest.raises(MeasureError, match="no samples"):
        held_low(t, v, -1.0, VDD)


# Start and stop order

def test_first_rise_of_a_run_skips_a_lone_pulse():
    rises = np.array([1.0, 3.0, 3.0 + PERIOD / NS, 3.0 + 2 * PERIOD / NS]) * NS

    assert first_run_rise(rises, 0.5 * NS, 10 * NS) == pytest.approx(3 * NS)
    assert np.isnan(first_run_rise(rises, 4 * NS, 10 * NS))


def test_last_fall_ends_a_half_period_pulse():
    rises = 1 * NS + PERIOD * np.arange(4)
    falls = rises + PERIOD / 2
    falls[-1] = rises[-1] + 30 * PS

    assert last_pulse_fall(rises, falls, 0.0, 10 * NS) == pytest.approx(falls[-2])
    assert np.isnan(last_pulse_fall(rises, falls, 5 * NS, 10 * NS))


def test_quarter_steps_are_in_order():
    edges = 1 * NS + PERIOD / 4 * np.arange(4)

    assert in_order(edges)


@pytest.mark.parametrize("swap", [(0, 1), (1, 2), (2, 3)])
def test_swapped_phases_are_out_of_order(swap):
    edges = 1 * NS + PERIOD / 4 * np.arange(4)
    edges[list(swap)] = edges[list(swap[::-1])]

    assert not in_order(edges)


def test_a_missing_or_half_period_step_is_out_of_order():
    edges = 1 * NS + PERIOD / 4 * np.arange(4)

    assert not in_order(np.where(np.arange(4) == 2, np.nan, edges))
    assert not in_order(1 * NS + PERIOD / 2 * np.arange(4))


def test_order_needs_four_edges():
    with pytest.raises(MeasureError, match="one for each"):
        in_order([1 * NS, 2 * NS])


# Delay, duty and quarter error

def test_delay_of_a_known_shift():
    inputs = 1 * NS + PERIOD * np.arange(5)

    assert mean_delay(inputs, inputs + 30 * PS) == pytest.approx(30 * PS)
    assert mean_delay(inputs, inputs + 60 * PS) == pytest.approx(60 * PS)


def test_delay_to_the_wrong_edge_reads_half_a_period_longer():
    t, a = clock(0.5 * NS)
    _, y = clock(0.5 * NS + 30 * PS)
    rises = buffers.measure.crossings(t, a, VDD / 2, "rise")[:-1]
    right = mean_delay(rises, buffers.measure.crossings(t, y, VDD / 2, "rise"))
    wrong = mean_delay(rises, buffers.measure.crossings(t, y, VDD / 2, "fall"))

    assert right == pytest.approx(30 * PS, abs=0.01 * PS)
    assert wrong == pytest.approx(30 * PS + PERIOD / 2, abs=0.01 * PS)


def test_delay_fails_when_the_output_stops():
    inputs = 1 * NS + PERIOD * np.arange(5)

    with pytest.raises(MeasureError, match="no output edge"):
        mean_delay(inputs, inputs[:3] + 30 * PS)


@pytest.mark.parametrize("inputs", [[], [2 * NS, 1 * NS], [np.nan]])
def test_delay_fails_on_garbled_edges(inputs):
    with pytest.raises(MeasureError):
        mean_delay(inputs, [3 * NS])


@pytest.mark.parametrize("share", [0.45, 0.55])
def test_duty_of_a_known_clock(share):
    t, v = clock(0.3 * NS, high=share * PERIOD)

    assert duty_pct(t, v, VDD, 0.5 * NS, 3.5 * NS) == pytest.approx(100 * share, abs=0.01)
    assert duty_pct(t, VDD - v, VDD, 0.5 * NS, 3.5 * NS) == pytest.approx(100 * (1 - share), abs=0.01)


def test_duty_fails_on_a_flat_wave():
    t = np.arange(0, 4 * NS, GRID)

    with pytest.raises(MeasureError):
        duty_pct(t, np.zeros_like(t), VDD, 0.5 * NS, 3.5 * NS)


@pytest.mark.parametrize("late", ["q", "ib"])
def test_quarter_error_of_one_late_path_in_either_place(late):
    delays = {phase: 30 * PS for phase in PHASES}
    delays[late] += 1 * PS
    errors = quarter_errors_deg(delays)
    before = PHASES[PHASES.index(late) - 1]
    after = PHASES[(PHASES.index(late) + 1) % 4]
    degrees = 1 * PS * buffers.FREQUENCY * 360

    assert errors[f"{before}_{late}"] == pytest.approx(degrees)
    assert errors[f"{late}_{after}"] == pytest.approx(-degrees)
    assert sum(errors.values()) == pytest.approx(0.0, abs=1e-12)
    assert worst(errors.values()) == pytest.approx(degrees)


def test_quarter_error_fails_without_a_path():
    with pytest.raises(MeasureError, match="no delay for qb"):
        quarter_errors_deg({"i": 0.0, "q": 0.0, "ib": 0.0})
    with pytest.raises(MeasureError, match="finite"):
        quarter_errors_deg({"i": 0.0, "q": np.nan, "ib": 0.0, "qb": 0.0})


@pytest.mark.parametrize("values, expected", [([0.2, -0.5, 0.3], -0.5), ([-0.2, 0.5, -0.3], 0.5)])
def test_worst_keeps_its_sign_in_either_order(values, expected):
    assert worst(values) == expected
    assert worst(values[::-1]) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        worst([])


# Edge time and input capacitance

@pytest.mark.parametrize("rise", [25 * PS, 50 * PS])
def test_edge_time_of_a_linear_ramp(rise):
    t = np.arange(0, 2 * NS, GRID)
    v = ramp_pulse(t, 0.5 * NS, rise, 0.5 * NS)

    assert edge_time(t, v, VDD, "rise") == pytest.approx(0.6 * rise, abs=0.01 * PS)
    assert edge_time(t, v, VDD, "fall") == pytest.approx(0.6 * rise, abs=0.01 * PS)


def test_edge_time_tells_rise_from_fall():
    t = np.arange(0, 2 * NS, GRID)
    v = np.interp(t, [0, 0.5 * NS, 0.52 * NS, 1.0 * NS, 1.06 * NS], [0, 0, VDD, VDD, 0])

    assert edge_time(t, v, VDD, "rise") == pytest.approx(12 * PS, abs=0.01 * PS)
    assert edge_time(t, v, VDD, "fall") == pytest.approx(36 * PS, abs=0.01 * PS)


def test_edge_time_fails_without_an_edge_or_with_an_unknown_one():
    t = np.arange(0, 2 * NS, GRID)

    with pytest.raises(MeasureError, match="no complete"):
        edge_time(t, np.zeros_like(t), VDD, "rise")
    with pytest.raises(MeasureError, match="unknown edge"):
        edge_time(t, np.zeros_like(t), VDD, "both")


@pytest.mark.parametrize("farads, sign", [(0.5e-15, 1), (1.0e-15, -1)])
def test_input_capacitance_of_a_known_load(farads, sign):
    t = np.arange(0, 2 * NS, GRID)
    v = ramp_pulse(t, 0.5 * NS, 25 * PS, 0.5 * NS)
    current = sign * farads * np.gradient(v, t)

    assert input_capacitance(t, current, VDD, 0.4 * NS, 0.7 * NS) == pytest.approx(farads, rel=1e-3)


def test_input_capacitance_fails_outside_the_wave_or_on_a_bad_supply():
    t = np.arange(0, 2 * NS, GRID)

    with pytest.raises(MeasureError, match="not inside"):
        input_capacitance(t, np.zeros_like(t), VDD, 1.9 * NS, 2.5 * NS)
    with pytest.raises(MeasureError, match="positive"):
        input_capacitance(t, np.zeros_like(t), 0.0, 0.4 * NS, 0.7 * NS)


# Whole release run on synthetic waveforms

DELAYS = {"i": 32 * PS, "q": 33 * PS, "ib": 32.5 * PS, "qb": 31 * PS}
EXTRA_HIGH = 2 * PS
BYPASS_DELAY = 45 * PS
SUPPLY = 200e-6
LOAD = 1.0e-15


def input_rises(phase):
    return PERIOD * (1 + PHASES.index(phase) / 4 + np.arange(int(STOP / PERIOD) - 2))


def release_table(delays=DELAYS, order=PHASES, glitch=None):
    """Waveforms of an ideal release run: outputs follow their inputs while enabled, and ref under byp.

    A start enables i on its first rise 1.5 periods after the control edge and each later
    phase of order a quarter period after the one before it; a stop works the same way.
    """
    rel = control_edges(REL_EDGES)
    byp = control_edges(BYP_EDGES)
    events = sorted([(time, level) for time, level in rel] + [(time, 1 - level) for time, level in byp])
    spans, opened = [], None
    for time, running in events:
        first = input_rises("i")[input_rises("i") > time + 1.5 * PERIOD][0]
        if running:
            opened = first
        else:
            spans.append((opened, first - PERIOD))
    spans.append((opened, STOP))
    table = {}
    t = None
    for phase in PHASES:
        rises = input_rises(phase)
        t, table[f"v({phase})"] = square(rises, PERIOD / 2, step=GRID, stop=STOP)
        shift = order.index(phase) * PERIOD / 4
        on = [r for r in rises - PHASES.index(phase) * PERIOD / 4
              if any(start <= r + 1e-15 and r <= end + 1e-15 for start, end in spans)]
        kept = np.array(on) + shift + delays[phase]
        references = 1.1 * NS + 10 * PS + REF_PERIOD * np.arange(20)
        passed = references[(references > byp[0][0] + 4 * NS) & (references + REF_PERIOD / 2 < byp[1][0])]
        edges = np.sort(np.concatenate((kept, passed + BYPASS_DELAY)))
        widths = np.where(np.isin(edges, kept), PERIOD / 2 + EXTRA_HIGH, REF_PERIOD / 2)
        _, table[f"v(y{phase})"] = square(edges, widths, step=GRID, stop=STOP)
        table[f"i(vpin_{phase})"] = -LOAD * np.gradient(table[f"v({phase})"], t)
    references = 1.1 * NS + 10 * PS + REF_PERIOD * np.arange(12)
    _, table["v(ref)"] = square(references, REF_PERIOD / 2, step=GRID, stop=STOP)
    table["i(vsup)"] = np.full_like(t, -SUPPLY)
    table["time"] = t
    if glitch:
        pulse = np.interp(t, [8 * NS, 8.01 * NS, 8.04 * NS, 8.05 * NS], [0, VDD, VDD, 0], left=0, right=0)
        table[f"v(y{glitch})"] = np.maximum(table[f"v(y{glitch})"], pulse)
    return table


@pytest.fixture(scope="module")
def clean_run():
    return release_check(release_table(), VDD)


def test_clean_release_run_passes(clean_run):
    figures, failures = clean_run

    assert failures == []
    assert figures["failures"] == 0
    assert figures["order_failures"] == 0
    assert figures["order_events"] == 7
    assert 1.5 < figures["start_after_rel_cycles_min"] <= figures["start_after_rel_cycles_max"] < 2.6
    assert 0.0 < figures["stop_after_rel_cycles_min"] <= figures["stop_after_rel_cycles_max"] < 1.6
    assert 1.5 < figures["start_after_byp_cycles_min"] < 2.6
    assert figures["bypass_handover_ns"] == pytest.approx(
        (1.11 * NS + 7 * REF_PERIOD + BYPASS_DELAY - control_edges(BYP_EDGES)[0][0]) / NS, abs=1e-3)


def test_release_run_reads_known_delay_duty_and_quarter(clean_run):
    figures, _ = clean_run
    degrees = (DELAYS["ib"] - DELAYS["q"]) * buffers.FREQUENCY * 360

    for phase, delay in DELAYS.items():
        assert figures[f"delay_{phase}_rise_ps"] == pytest.approx(delay / PS, abs=0.01)
        assert figures[f"delay_{phase}_fall_ps"] == pytest.approx((delay + EXTRA_HIGH) / PS, abs=0.01)
        assert figures[f"duty_{phase}_pct"] == pytest.approx(50 + 100 * EXTRA_HIGH / PERIOD, abs=0.01)
        assert figures[f"load_{phase}_ff"] == pytest.approx(LOAD * 1e15, rel=1e-2)
    assert figures["delay_spread_ps"] == pytest.approx(2.0, abs=0.01)
    assert figures["duty_added_worst_pct"] == pytest.approx(100 * EXTRA_HIGH / PERIOD, abs=0.01)
    assert figures["quarter_added_worst_deg"] == pytest.approx(
        worst((DELAYS[b] - DELAYS[a]) * buffers.FREQUENCY * 360
              for a, b in zip(PHASES, PHASES[1:] + PHASES[:1])), abs=1e-3)
    assert abs(figures["quarter_added_worst_deg"]) > abs(degrees)
    assert figures["bypass_delay_ps"] == pytest.approx(BYPASS_DELAY / PS, abs=0.01)
    assert figures["power_uw"] == pytest.approx(SUPPLY * VDD * 1e6)


def test_release_run_catches_a_swapped_start():
    _, failures = release_check(release_table(order=("q", "i", "ib", "qb")), VDD)

    assert any(failure.startswith("order after the rel edge") for failure in failures)


def test_release_run_catches_a_glitch():
    figures, failures = release_check(release_table(glitch="ib"), VDD)

    assert figures["shortest_pulse_ps"] == pytest.approx(40.0, abs=0.1)
    assert any(failure.startswith("yib: pulse of 40.0 ps") for failure in failures)


def test_release_run_without_outputs_fails_clearly():
    data = spice.read_table(CASES / "release_no_outputs.txt")

    with pytest.raises(MeasureError, match=r"waveform has no v\(yi\)"):
        release_check(data, VDD)


# qbuf run on synthetic waveforms

def test_qbuf_run_reads_known_edges_delay_duty_and_input():
    stop = 6 * PERIOD
    first = PERIOD
    t, gate = square(first + PERIOD * np.arange(5), PERIOD / 2, step=GRID, stop=stop)
    _, output = square(first + 20 * PS + PERIOD * np.arange(5), PERIOD / 2 + 1 * PS, rise=25 * PS,
                       step=GRID, stop=stop)
    tap_period = 1 / (buffers.TAP_GHZ * 1e9)
    _, tap_gate = square(first + tap_period * np.arange(9), tap_period / 2, step=GRID, stop=stop)
    _, tap_out = square(first + 15 * PS + tap_period * np.arange(9), tap_period / 2, step=GRID, stop=stop)
    data = {"time": t, "v(gnom)": gate, "v(ynom)": output, "v(gtap)": tap_gate, "v(ytap)": tap_out, "v(c)": gate,
            "i(vpin_c)": 0.5e-15 * np.gradient(gate, t)}
    figures = qbuf_check(data, VDD)

    assert figures["qbuf_delay_rise_ps"] == pytest.approx(20.0, abs=0.01)
    assert figures["qbuf_delay_fall_ps"] == pytest.approx(21.0, abs=0.01)
    assert figures["qbuf_edge_rise_ps"] == pytest.approx(15.0, abs=0.01)
    assert figures["qbuf_edge_fall_ps"] == pytest.approx(15.0, abs=0.01)
    assert figures["qbuf_duty_added_pct"] == pytest.approx(100 * PS / PERIOD, abs=0.001)
    assert figures["qbuf_tap_delay_rise_ps"] == pytest.approx(15.0, abs=0.01)
    assert figures["qbuf_full_swing"] == 1
    assert figures["qbuf_input_rise_ff"] == pytest.approx(0.5, rel=1e-2)
    assert figures["qbuf_input_fall_ff"] == pytest.approx(0.5, rel=1e-2)


# Decks

def test_release_deck_sets_both_latches_and_loads_every_output(typical):
    text = buffers.release_deck("typical")

    assert "v(xrelease.en_qb)=0 v(xrelease.en_qb_m)=0" in text
    for phase in PHASES:
        assert f"xbuf_{phase} sup 0 g{phase} y{phase} qbuf" in text
        assert f"cload_{phase} y{phase} 0 {{cload}}" in text
        assert f"rsrc_{phase} src_{phase} wire_{phase} 1000" in text
    assert ".ic" not in buffers.release_deck("typical", power_up=True)


def test_wire2x_doubles_the_quadrature_wire_load(typical):
    plain = buffers.corner("slow")[0]
    doubled = buffers.corner("slow", wire2x=True)[0]

    assert ".param cwire_quad=1.5e-16" in plain
    assert ".param cwire_quad=3e-16" in doubled


def test_unknown_corner_fails():
    with pytest.raises(spice.SpiceError, match="unknown corner 'nokit'"):
        buffers.corner("nokit")


def test_bench_fails_clearly_on_an_unknown_corner():
    bench = Path(__file__).parent.parent / "benches" / "buffers.py"
    run = subprocess.run([sys.executable, str(bench), "--corner", "nokit"], capture_output=True, text=True)

    assert run.returncode != 0
    assert "unknown corner 'nokit'" in run.stderr
    assert run.stdout == ""
