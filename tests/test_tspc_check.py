import numpy as np
import pytest

from fabricpll import tspc_check
from fabricpll.measure import MeasureError
from fabricpll.tspc_check import COUNTED, SKIPPED, TspcError, count_division
from test_measure import PS, VDD, square

PERIOD = 1e-9 / 4.2
RELEASE = tspc_check.RELEASE_PERIODS * PERIOD
# fb rises 30 ps after a clock edge, the first time on the fourth clock edge after the release
CLOCK_TO_FB = 30 * PS
LATENCY = 3
FIRST_CLOCK = 0.5 * PERIOD


def clock_edges(count):
    return FIRST_CLOCK + PERIOD * np.arange(count)


def divider_run(ratio, pulses=SKIPPED + COUNTED + 2, dropped=(), extra=(), clock_to_fb=CLOCK_TO_FB, late=None):
    """clk, fb and rst of a divider by ratio, with fb pulses dropped or delayed by index or added at given times."""
    late = late or {}
    first = int(np.ceil((RELEASE - FIRST_CLOCK) / PERIOD)) + LATENCY
    clocks = clock_edges(first + ratio * pulses + 2)
    stop = clocks[-1] + 2 * PERIOD
    t, clk = square(clocks, PERIOD / 2, stop=stop)

    kept = [index for index in range(pulses) if index not in dropped]
    fb_edges = [clocks[first + ratio * index] + clock_to_fb + late.get(index, 0.0) for index in kept]
    fb_edges = np.sort(np.concatenate((fb_edges, extra)))
    _, fb = square(fb_edges, 2 * PERIOD, stop=stop)

    rst = np.interp(t, [0.0, 100 * PS, RELEASE - 10 * PS, RELEASE + 10 * PS], [0.0, VDD, VDD, 0.0])
    return t, clk, fb, rst


def bump(t, centre, height, width=60 * PS, ramp=20 * PS):
    return np.interp(t, centre + np.array([-width / 2 - ramp, -width / 2, width / 2, width / 2 + ramp]),
                     [0.0, height, height, 0.0])


def fb_edge(ratio, index):
    """Time of the index-th fb rise after the release in divider_run."""
    first = int(np.ceil((RELEASE - FIRST_CLOCK) / PERIOD)) + LATENCY
    return FIRST_CLOCK + PERIOD * (first + ratio * index) + CLOCK_TO_FB


# Correct division

@pytest.mark.parametrize("ratio", [7, 8, 9])
def test_correct_division_reads_no_wrong(ratio):
    result = count_division(*divider_run(ratio), VDD, ratio)

    assert result["wrong"] == 0
    assert result["ratio"] == float(ratio)
    assert result["counts"] == [ratio] * COUNTED
    assert result["runts"] == 0
    assert result["edges_in_reset"] == 0
    assert result["first_edge_cycles"] == LATENCY + 1
    assert result["period_ps"] == pytest.approx(PERIOD / PS, abs=1e-3)


@pytest.mark.parametrize("divides, checked, wrong", [(8, 9, COUNTED), (8, 7, COUNTED), (9, 8, COUNTED)])
def test_division_by_the_wrong_ratio_reads_wrong(divides, checked, wrong):
    result = count_division(*divider_run(divides), VDD, checked)

    assert result["wrong"] == wrong
    assert result["ratio"] == float(divides)
    assert result["counts"] == [divides] * COUNTED


@pytest.mark.parametrize("ratio", [7, 9])
def test_fb_edge_on_a_clock_edge_counts_that_clock_edge_once(ratio):
    run = divider_run(ratio, clock_to_fb=0.0)
    clk_edges = tspc_check.crossings(run[0], run[1], VDD / 2, "rise")
    fb_edges = tspc_check.crossings(run[0], run[2], VDD / 2, "rise")
    assert np.isin(fb_edges, clk_edges).all()

    result = count_division(*run, VDD, ratio)

    assert result["counts"] == [ratio] * COUNTED
    assert result["wrong"] == 0
    assert result["first_edge_cycles"] == LATENCY + 1


def test_fewer_counted_periods():
    result = count_division(*divider_run(8), VDD, 8, counted=4)

    assert result["counts"] == [8] * 4
    assert result["wrong"] == 0


# Clock-to-fb delay

@pytest.mark.parametrize("delay_ps", [12.0, 30.0, 61.0])
def test_fb_delay_is_taken_from_the_launching_clock_edge(delay_ps):
    result = count_division(*divider_run(8, clock_to_fb=delay_ps * PS), VDD, 8)

    assert result["fb_delay_ps"] == pytest.approx(delay_ps, abs=0.01)
    assert result["fb_delay_spread_ps"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("index", [SKIPPED, SKIPPED + COUNTED])
def test_fb_delay_spread_covers_the_first_and_last_counted_edge(index):
    result = count_division(*divider_run(9, late={index: 4 * PS}), VDD, 9)

    assert result["fb_delay_spread_ps"] == pytest.approx(4.0, abs=0.01)
    assert result["fb_delay_ps"] == pytest.approx(30.0 + 4.0 / (COUNTED + 1), abs=0.01)
    assert result["wrong"] == 0


def test_fb_delay_leaves_out_the_skipped_periods():
    result = count_division(*divider_run(7, late={0: 20 * PS, SKIPPED + COUNTED + 1: 20 * PS}), VDD, 7)

    assert result["fb_delay_spread_ps"] == pytest.approx(0.0, abs=0.01)


# Missing fb edges

def test_missing_fb_edge_in_the_window_is_counted():
    result = count_division(*divider_run(8, dropped=[SKIPPED + 3]), VDD, 8)

    assert result["counts"] == [8, 8, 16, 8, 8, 8, 8, 8]
    assert result["wrong"] == 1
    assert result["ratio"] == pytest.approx(9.0)


def test_fb_that_stops_counts_its_missing_periods():
    result = count_division(*divider_run(8, pulses=6), VDD, 8)

    assert result["counts"] == [8, 8, 8]
    assert result["wrong"] == COUNTED - 3


def test_dead_fb_reads_every_period_wrong():
    t, clk, fb, rst = divider_run(8)
    result = count_division(t, clk, np.zeros_like(fb), rst, VDD, 8)

    assert result["wrong"] == COUNTED
    assert result["ratio"] == float("inf")
    assert result["first_edge_cycles"] is None
    assert result["fb_delay_ps"] is None


def test_extra_fb_edge_in_the_window_is_counted():
    result = count_division(*divider_run(8, extra=[fb_edge(8, SKIPPED + 3) + 3.5 * PERIOD]), VDD, 8)

    assert result["counts"][3:5] == [3, 5]
    assert result["wrong"] == 2


# Runts

def low_runt(t, fb, after):
    """0.3 V, between the 10 % and 50 % levels, half way through the low phase after a pulse."""
    return fb + bump(t, fb_edge(8, after) + 5 * PERIOD, 0.3)


def weak_pulse(t, fb, index):
    """A divided pulse that stops at 0.56 V, under the 90 % level."""
    inside = (t > fb_edge(8, index) - PERIOD / 2) & (t < fb_edge(8, index) + 3 * PERIOD)
    return np.where(inside, 0.8 * fb, fb)


def dip(t, fb, index):
    """A dip to 0.28 V in the high phase of a pulse, so its recovery is an extra fb rise."""
    return fb - bump(t, fb_edge(8, index) + PERIOD, VDD - 0.28)


@pytest.mark.parametrize("case, wrong", [("low runt", 1), ("weak pulse", 1), ("dip", 3)])
def test_runt_is_counted(case, wrong):
    t, clk, fb, rst = divider_run(8)
    fb = {"low runt": low_runt, "weak pulse": weak_pulse, "dip": dip}[case](t, fb, 4)
    result = count_division(t, clk, fb, rst, VDD, 8)

    assert result["runts"] == 1
    assert result["wrong"] == wrong


@pytest.mark.parametrize("second", ["weak pulse", "dip"])
def test_runts_of_two_kinds_count_two(second):
    # both after the last counted fb edge, so only the runt count can see them
    t, clk, fb, rst = divider_run(8)
    fb = low_runt(t, fb, SKIPPED + COUNTED)
    fb = {"weak pulse": weak_pulse, "dip": dip}[second](t, fb, SKIPPED + COUNTED + 1)
    result = count_division(t, clk, fb, rst, VDD, 8)

    assert result["counts"] == [8] * COUNTED
    assert result["runts"] == 2
    assert result["wrong"] == 2


# Reset

def test_fb_edge_during_reset_is_counted():
    t, clk, fb, rst = divider_run(8, extra=[8 * PERIOD + CLOCK_TO_FB])
    result = count_division(t, clk, fb, rst, VDD, 8)

    assert result["edges_in_reset"] == 1
    assert result["wrong"] == 1


def test_fb_edge_before_reset_arrives_is_ignored():
    # the sixth clock edge is the first where reset has reached the output flip-flop
    t, clk, fb, rst = divider_run(8, extra=[FIRST_CLOCK + 4 * PERIOD + CLOCK_TO_FB])
    result = count_division(t, clk, fb, rst, VDD, 8)

    assert result["edges_in_reset"] == 0
    assert result["wrong"] == 0


# Missing and garbled waveforms

def test_rst_that_never_falls_fails():
    t, clk, fb, _ = divider_run(8)
    with pytest.raises(TspcError, match="rst falls 0 times"):
        count_division(t, clk, fb, np.full_like(t, VDD), VDD, 8)


def test_rst_that_falls_twice_fails():
    t, clk, fb, rst = divider_run(8)
    rst = np.maximum(rst, bump(t, RELEASE + 20 * PERIOD, VDD))
    with pytest.raises(TspcError, match="rst falls 2 times"):
        count_division(t, clk, fb, rst, VDD, 8)


def test_stopped_clock_fails():
    t, clk, fb, rst = divider_run(8)
    with pytest.raises(TspcError, match="does not toggle"):
        count_division(t, np.zeros_like(clk), fb, rst, VDD, 8)


def test_clock_short_of_the_rails_fails():
    t, clk, fb, rst = divider_run(8)
    with pytest.raises(TspcError, match="not rail to rail"):
        count_division(t, 0.1 + 0.7 * clk, fb, rst, VDD, 8)
    with pytest.raises(TspcError, match="not rail to rail"):
        count_division(t, 0.85 * clk, fb, rst, VDD, 8)


def test_clock_that_stops_early_fails():
    t, clk, fb, rst = divider_run(8)
    with pytest.raises(TspcError):
        count_division(t, np.where(t < 5 * PERIOD, clk, 0.0), fb, rst, VDD, 8)


def garbled(t, clk, fb, rst):
    backwards = t.copy()
    backwards[[9000, 9001]] = backwards[[9001, 9000]]
    return {
        "nan fb": (t, clk, np.where(np.arange(t.size) == 9000, np.nan, fb), rst),
        "nan clk": (t, np.where(np.arange(t.size) == 9000, np.nan, clk), fb, rst),
        "time not rising": (backwards, clk, fb, rst),
        "short fb": (t, clk, fb[:-1], rst),
        "text rst": (t, clk, fb, np.full(t.size, "low")),
    }


@pytest.mark.parametrize("case", ["nan fb", "nan clk", "time not rising", "short fb", "text rst"])
def test_garbled_waveform_fails(case):
    t, clk, fb, rst = garbled(*divider_run(8))[case]
    with pytest.raises(MeasureError):
        count_division(t, clk, fb, rst, VDD, 8)


# Deck controls

@pytest.mark.parametrize("ratio, s1, s0", [(7, 0, 0), (8, 0, 1), (9, 1, 0)])
def test_deck_selects_the_ratio(ratio, s1, s0):
    text = tspc_check.deck(ratio, 4.2, header="* header\n", netlist=".subckt tspc a b\n.ends tspc\n")

    assert f"Vs1 s1src 0 PWL(0 0 100p {{{s1}*vdd}})" in text
    assert f"Vs0 s0src 0 PWL(0 0 100p {{{s0}*vdd}})" in text


def test_deck_fails_on_an_unknown_ratio_or_netlist():
    with pytest.raises(TspcError, match="unknown ratio 10"):
        tspc_check.deck(10, 4.2, header="", netlist=".subckt tspc a b\n")
    with pytest.raises(TspcError, match="no tspc"):
        tspc_check.deck(8, 4.2, header="", netlist=".subckt qdiv a b\n")
