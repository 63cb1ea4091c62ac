import math
import re
from pathlib import Path

import numpy as np
import pytest

from fabricpll import qdiv_lock, spice
from fabricpll.measure import MeasureError
from fabricpll.qdiv_lock import UNLOCKED, LockError
from test_measure import PS, VDD

CASES = Path(__file__).parent / "cases"
GRID = 0.25 * PS
DELAY = 12 * PS


def write_table(path, table):
    """A waveform file as wrdata writes it with wr_singlescale and wr_vecnames."""
    names = list(table)
    np.savetxt(path, np.column_stack([table[name] for name in names]), fmt="%.12e",
               header=" ".join(names), comments="")


def clock(t, rises, falls):
    """0 or VDD on the grid t: high from each rise to the next fall."""
    state = np.searchsorted(rises, t, side="right") - np.searchsorted(falls, t, side="right")
    return np.where(state > 0, VDD, 0.0)


def input_edges(segments):
    starts = np.concatenate([part["cycle_starts"] for part in segments])
    ghz = np.concatenate([part["cycle_ghz"] for part in segments])
    return starts, ghz


def waves(segments, output_rises):
    """injp from the stimulus (each rise DELAY after its cycle starts) and i from output_rises."""
    _, _, stop = qdiv_lock.stimulus(segments, VDD)
    starts, ghz = input_edges(segments)
    t = np.arange(0.0, stop, GRID)
    rises = starts + DELAY
    injp = clock(t, rises, rises + 0.5e-9 / ghz)
    output_rises = np.asarray(output_rises, dtype=float)
    falls = output_rises + 0.5 * np.diff(output_rises, append=output_rises[-1] + 1e-9) \
        if output_rises.size else output_rises
    return t, injp, clock(t, output_rises, falls)


def adler_outputs(segments, centre_ghz, half_ghz, step=0.5 * PS):
    """Output rises of a divider that obeys Adler's equation, in input units.

    The output's phase against half the input's, psi in output cycles, moves as
    dpsi/dt = (f_in - centre) / 2 - (half / 2) sin(2 pi psi), so the divider locks for inputs
    from centre - half to centre + half. It starts at its locked phase, or at 0 outside.
    """
    starts, ghz = input_edges(segments)
    stop = segments[-1]["stop"]
    offset = (ghz[0] - centre_ghz) / half_ghz
    psi = math.asin(offset) / (2 * math.pi) if abs(offset) <= 1 else 0.0
    times = np.arange(starts[0], stop, step)
    cycle = np.searchsorted(starts, times, side="right") - 1
    frequency = ghz[cycle] * 1e9
    input_phase = cycle + (times - starts[cycle]) * frequency
    psis = np.empty_like(times)
    for index, f in enumerate(frequency):
        psis[index] = psi
        rate = 0.5 * (f - centre_ghz * 1e9) - 0.5 * half_ghz * 1e9 * math.sin(2 * math.pi * psi)
        psi += rate * step
    output_phase = input_phase / 2 - psis + 0.05
    crossed = np.nonzero(np.floor(output_phase[1:]) > np.floor(output_phase[:-1]))[0]
    level = np.floor(output_phase[crossed + 1])
    share = (level - output_phase[crossed]) / (output_phase[crossed + 1] - output_phase[crossed])
    return times[crossed] + share * step + DELAY


def track_of(segments, output_rises):
    t, injp, out = waves(segments, output_rises)
    return qdiv_lock.phase_track(t, injp, out, VDD)


def fixed(ghz, cycles=20, window=6):
    parts = [qdiv_lock.segment("step", "high", cycles, ghz, window=window)]
    qdiv_lock.stimulus(parts, VDD)
    return parts


def divided(parts, positions):
    """Output rises at positions, in input periods after the first input rise."""
    period = 1e-9 / parts[0]["ghz"]
    return parts[0]["start"] + DELAY + np.asarray(positions, dtype=float) * period


# Lock over one window

def judge(positions, ghz=4.0):
    parts = fixed(ghz)
    track = track_of(parts, divided(parts, positions))
    return qdiv_lock.window_lock(track, parts[0]), parts[0]


def test_divide_by_two_reads_locked():
    locked, part = judge(0.3 + 2 * np.arange(10))

    assert locked is True
    assert part["count"] == 3
    assert part["phase_spread"] == pytest.approx(0.0, abs=1e-3)


# the window is the last 6 of the step's 20 input periods
@pytest.mark.parametrize("ratio, count", [(1, 6), (3, 2)])
def test_wrong_division_reads_unlocked(ratio, count):
    locked, part = judge(np.arange(0.3, 20, ratio))

    assert locked is False
    assert part["count"] == count


@pytest.mark.parametrize("drift, locked", [(0.002, True), (0.015, False), (-0.015, False)])
def test_drifting_phase_reads_unlocked(drift, locked):
    # 2 * drift input periods per output period, 4 * drift over the window's three output edges
    result, part = judge(0.3 + 2 * (1 + drift) * np.arange(10))

    assert part["count"] == 3
    assert part["phase_spread"] == pytest.approx(4 * abs(drift), abs=1e-3)
    assert result is locked


SLIPS = {
    "slow, count 3": [0.3, 2.3, 4.3, 6.3, 8.3, 10.3, 12.3, 14.3, 17.3, 19.3],
    "slow, count 2": [1.3, 3.3, 5.3, 7.3, 9.3, 11.3, 13.3, 15.3, 18.3],
    "fast, count 4": [0.3, 2.3, 4.3, 6.3, 8.3, 10.3, 12.3, 14.3, 15.3, 17.3, 19.3],
    "fast, count 3": [1.3, 3.3, 5.3, 7.3, 9.3, 11.3, 13.3, 15.3, 16.3, 18.3],
}


@pytest.mark.parametrize("positions", SLIPS.values(), ids=SLIPS.keys())
def test_a_slipped_cycle_reads_unlocked(positions):
    locked, part = judge(positions)

    assert locked is False
    assert part["locked"] is False


def test_output_on_the_input_edge_reads_locked():
    locked, part = judge(1 + 2 * np.arange(10) + 0.01 * (-1) ** np.arange(10))

    assert part["count"] == 3
    assert part["phase_spread"] == pytest.approx(0.02, abs=1e-3)
    assert locked is True


def test_dead_output_reads_unlocked():
    locked, part = judge([])

    assert locked is False
    assert part["count"] == 0


def test_input_that_stops_fails():
    parts = fixed(4.0)
    t, injp, out = waves(parts, divided(parts, 0.3 + 2 * np.arange(10)))
    injp = np.where(t < parts[0]["stop"] - 6e-9 / 4.0, injp, 0.0)
    track = qdiv_lock.phase_track(t, injp, out, VDD)
    with pytest.raises(LockError, match="input lost edges"):
        qdiv_lock.window_lock(track, parts[0])


def test_segment_without_a_window_fails():
    parts = fixed(4.0, window=0)
    track = track_of(parts, divided(parts, 0.3 + 2 * np.arange(10)))
    with pytest.raises(LockError, match="has no window"):
        qdiv_lock.window_lock(track, parts[0])


@pytest.mark.parametrize("cycles, window", [(0, 0), (10, 12), (10, 5)])
def test_a_bad_segment_fails(cycles, window):
    with pytest.raises(LockError):
        qdiv_lock.segment("step", "high", cycles, 4.0, window=window)


def garbled(t, injp, out):
    inside = t.size - 3000
    backwards = t.copy()
    backwards[[inside, inside + 1]] = backwards[[inside + 1, inside]]
    return {
        "nan output": (t, injp, np.where(np.arange(t.size) == inside, np.nan, out)),
        "nan input": (t, np.where(np.arange(t.size) == inside, np.nan, injp), out),
        "time not rising": (backwards, injp, out),
        "text": (t, injp, np.full(t.size, "high")),
    }


@pytest.mark.parametrize("case", ["nan output", "nan input", "time not rising", "text"])
def test_garbled_waveform_fails(case):
    parts = fixed(4.0)
    t, injp, out = garbled(*waves(parts, divided(parts, 0.3 + 2 * np.arange(10))))[case]
    with pytest.raises(MeasureError):
        qdiv_lock.phase_track(t, injp, out, VDD)


def test_nan_time_fails():
    parts = fixed(4.0)
    t, injp, out = waves(parts, divided(parts, 0.3 + 2 * np.arange(10)))
    t[10] = np.nan
    with pytest.raises(LockError, match="non-finite time"):
        qdiv_lock.phase_track(t, injp, out, VDD)


# Beat of a divider that slips

@pytest.mark.parametrize("ghz", [4.95, 5.3, 2.7, 2.35])
def test_beat_of_a_known_adler_divider(ghz):
    # locks from 3.0 to 4.8 GHz: outside, the beat is sqrt((f - 3.9)^2 - 0.9^2) in input units
    parts = fixed(ghz, cycles=160, window=120)
    track = track_of(parts, adler_outputs(parts, 3.9, 0.9))
    expected = math.sqrt((ghz - 3.9) ** 2 - 0.9 ** 2)

    assert qdiv_lock.window_lock(track, parts[0]) is False
    assert qdiv_lock.beat_ghz(track, parts[0]) == pytest.approx(expected, rel=0.02)


def test_beat_needs_two_slips():
    # 4.82 GHz beats every 60 input cycles or so, and the window holds 40
    parts = fixed(4.82, cycles=48, window=40)
    track = track_of(parts, adler_outputs(parts, 3.9, 0.9))

    assert qdiv_lock.beat_ghz(track, parts[0]) is None


def test_a_locked_step_has_no_beat():
    parts = fixed(4.5, cycles=48, window=40)
    track = track_of(parts, adler_outputs(parts, 3.9, 0.9))

    assert qdiv_lock.window_lock(track, parts[0]) is True
    assert qdiv_lock.beat_ghz(track, parts[0]) is None


# Edge from beats by Adler's relation

def adler_points(centre, half, frequencies):
    return [(f, math.sqrt((f - centre) ** 2 - half ** 2)) for f in frequencies]


@pytest.mark.parametrize("sign, frequencies, edge", [
    (1, (4.9, 5.1), 4.8), (1, (5.1, 4.9), 4.8), (-1, (2.9, 2.7), 3.0), (-1, (2.7, 2.9), 3.0)])
def test_adler_edge_from_two_points(sign, frequencies, edge):
    points = adler_points(3.9, 0.9, frequencies)
    assert qdiv_lock.adler_edge(points, sign) == pytest.approx(edge, rel=1e-9)


def test_adler_edge_is_not_the_beat_in_output_units():
    # beats halved, as an output-unit beat would be, put the edge well away from 4.8 GHz
    points = [(f, beat / 2) for f, beat in adler_points(3.9, 0.9, (4.9, 5.1))]
    assert qdiv_lock.adler_edge(points, 1) != pytest.approx(4.8, rel=0.01)


def test_adler_edge_from_points_that_fit_no_range():
    assert qdiv_lock.adler_edge([(4.9, 0.4), (5.1, 0.3)], 1) is None
    assert qdiv_lock.adler_edge([(4.9, 0.4), (4.9, 0.5)], 1) is None
    assert qdiv_lock.adler_edge(adler_points(3.9, 0.9, (4.9, 5.1)), -1) is None


# Sweep run: held, or dropped near a known edge

BAND = {"low_comp": 3.685, "low": 3.75, "high": 4.17, "high_comp": 4.235}
FAR = {"low": 3.75 * (1 - qdiv_lock.REACH / 100), "high": 4.17 * (1 + qdiv_lock.REACH / 100)}


def sweep(centre, half, ends=BAND):
    segments = qdiv_lock.sweep_plan(ends)
    qdiv_lock.stimulus(segments, VDD)
    track = track_of(segments, adler_outputs(segments, centre, half))
    return segments, track


def test_sweep_plan_walks_out_from_each_span_end():
    segments = qdiv_lock.sweep_plan(BAND)
    table = [(part["side"], part["name"], round(part["ghz"], 4), round(part["stop_ghz"], 4))
             for part in segments]

    assert [row[:2] for row in table] == [("low", "end"), ("low", "sweep"), ("low", "dwell"),
                                          ("high", "return"), ("high", "end"), ("high", "sweep"),
                                          ("high", "dwell")]
    assert table[0][2] == 3.75 and table[4][2] == 4.17
    assert table[2][2] == pytest.approx(FAR["low"], abs=1e-4)
    assert table[6][2] == pytest.approx(FAR["high"], abs=1e-4)
    # the sweeps step about SWEEP_RATE a cycle between the end and the dwell, and the run
    # glides back up from the low dwell to the high end
    low, back, high = segments[1], segments[3], segments[5]
    assert FAR["low"] < back["ghz"] < back["stop_ghz"] < 4.17
    assert 3.75 > low["ghz"] > low["stop_ghz"] > FAR["low"]
    assert 4.17 < high["ghz"] < high["stop_ghz"] < FAR["high"]
    assert low["cycles"] == round(math.log(3.75 / FAR["low"]) / qdiv_lock.SWEEP_RATE)
    assert segments[2]["window"] == qdiv_lock.DWELL_WINDOW


def test_stimulus_keeps_each_cycle_frequency_and_phase():
    segments = qdiv_lock.sweep_plan(BAND)
    times, values, stop = qdiv_lock.stimulus(segments, VDD)
    t = np.arange(0.0, stop, 0.5 * PS)
    rises = qdiv_lock.measure.crossings(t, np.interp(t, times, values), VDD / 2)
    starts, ghz = input_edges(segments)

    assert rises.size == sum(part["cycles"] for part in segments) == starts.size
    assert stop == segments[-1]["stop"]
    for before, after in zip(segments[:-1], segments[1:]):
        assert after["start"] == before["stop"]
    # each rise lies a half ramp after its cycle start, and the next comes one period later
    assert rises - starts == pytest.approx(0.5 * qdiv_lock.RING_EDGE * 1e-9 / ghz, abs=0.5 * PS)
    assert np.diff(starts) == pytest.approx(1e-9 / ghz[:-1], rel=1e-9)


def test_a_wide_range_holds_both_sides():
    # locks from 2.0 to 6.0 GHz, beyond both dwells
    segments, track = sweep(4.0, 2.0)

    assert qdiv_lock.judge_sweep(track, segments, "low") == (True, "end", pytest.approx(FAR["low"]))
    assert qdiv_lock.judge_sweep(track, segments, "high") == (True, "end", pytest.approx(FAR["high"]))


@pytest.mark.parametrize("side, centre, half, edge", [
    ("high", 3.585, 1.085, 4.670),   # edge 12 % beyond 4.17 GHz, other edge 2.5 GHz
    ("low", 4.9, 1.6, 3.3),          # edge 12 % below 3.75 GHz, other edge 6.5 GHz
])
def test_a_sweep_drops_just_past_a_known_edge(side, centre, half, edge):
    segments, track = sweep(centre, half)
    held, reference, drop = qdiv_lock.judge_sweep(track, segments, side)
    other = qdiv_lock.judge_sweep(track, segments, "low" if side == "high" else "high")
    sign = qdiv_lock.SIDES[side]

    # the sweep only brackets the edge: it drops past it and at the dwell at the latest
    dwell = next(part["ghz"] for part in segments if part["side"] == side and part["name"] == "dwell")
    assert (held, reference) == (False, "end")
    assert 0 < sign * (drop - edge) <= sign * (dwell - edge)
    assert other[0] is True


@pytest.mark.parametrize("side, centre, half, held", [
    ("high", 3.727, 1.227, False),   # edge 4.955 GHz, 1 % short of the dwell
    ("high", 3.827, 1.327, True),    # edge 5.154 GHz, 3 % past the dwell
    ("low", 4.765, 1.735, False),    # edge 3.030 GHz, 1 % short of the dwell
    ("low", 4.706, 1.794, True),     # edge 2.912 GHz, 3 % past the dwell
])
def test_the_dwell_sees_an_edge_just_inside_it(side, centre, half, held):
    # Past an edge by 1 % the phase moves at least 0.08 input periods over the eight judged
    # cycles, beyond the 0.05 allowed. A window of four cycles would read both drops locked.
    segments, track = sweep(centre, half)
    dwell = next(part for part in segments if part["side"] == side and part["name"] == "dwell")
    verdict = qdiv_lock.judge_sweep(track, segments, side)

    assert dwell["ghz"] == pytest.approx(FAR[side], abs=1e-4)
    assert verdict[0] is held and verdict[1] == "end"
    assert dwell["locked"] is held
    if not held:
        assert dwell["phase_spread"] > qdiv_lock.PHASE_TOLERANCE


def test_a_span_end_outside_the_range_refers_to_the_centre():
    # locks from 3.9 to 6.0 GHz, so the low span end (3.75 GHz) does not
    segments, track = sweep(4.95, 1.05)

    assert qdiv_lock.judge_sweep(track, segments, "low") == (False, "centre", 3.75)


# Refinement: the edge placed between steps

def refine(side, reference, drop, centre, half, outputs=None):
    segments = qdiv_lock.refine_plan(reference, drop, side)
    qdiv_lock.stimulus(segments, VDD)
    rises = adler_outputs(segments, centre, half) if outputs is None else outputs(segments)
    track = track_of(segments, rises)
    return qdiv_lock.place_edge(track, segments, qdiv_lock.SIDES[side]), segments


@pytest.mark.parametrize("side, reference, drop, centre, half, edge", [
    ("high", 4.17, 4.95, 3.585, 1.085, 4.670),
    ("low", 3.75, 3.10, 4.9, 1.6, 3.3),
])
def test_refinement_places_a_known_edge_from_the_beat(side, reference, drop, centre, half, edge):
    (placed, method), segments = refine(side, reference, drop, centre, half)

    assert method == "beat"
    assert placed == pytest.approx(edge, rel=0.005)
    assert [part["ghz"] for part in segments[1:]] == pytest.approx(
        [reference + k * (drop - reference) / 4 for k in range(1, 6)])


def test_refinement_that_locks_throughout_gives_a_bound():
    # the last step, 4.5825 GHz, is still 1.9 % inside the edge at 4.670 GHz
    (placed, method), _ = refine("high", 4.17, 4.5, 3.585, 1.085)

    assert (placed, method) == (pytest.approx(4.5825), "bound")


def test_refinement_without_lock_at_its_reference_gives_no_edge():
    (placed, method), _ = refine("high", 5.0, 5.5, 3.585, 1.085)

    assert (placed, method) == (None, "unlocked")


def toggle(segments, top=4.5):
    """A divider that divides by two up to top GHz and by three above: no beat to fit."""
    starts, ghz = input_edges(segments)
    rises, count = [], 0
    for start, frequency in zip(starts, ghz):
        if count % (2 if frequency <= top else 3) == 0:
            rises.append(start + DELAY + 0.3e-9 / frequency)
        count += 1
    return np.array(rises)


def test_refinement_of_an_abrupt_drop_falls_back_to_the_bracket():
    (placed, method), segments = refine("high", 4.17, 4.97, 0, 0, outputs=toggle)

    # steps at 4.37, 4.57, 4.77, 4.97 and 5.17 GHz: 4.37 locks, 4.57 does not
    assert method == "bracket"
    assert placed == pytest.approx(0.5 * (4.37 + 4.57))


# Margins and the worst band end

def test_margins_beyond_the_span_and_compliance_ends():
    assert qdiv_lock.margins(4.670, BAND, "high") == pytest.approx(
        (100 * (4.670 / 4.17 - 1), 100 * (4.670 / 4.235 - 1)))
    assert qdiv_lock.margins(3.3, BAND, "low") == pytest.approx(
        (100 * (1 - 3.3 / 3.75), 100 * (1 - 3.3 / 3.685)))
    # an edge inside the span is a negative margin
    assert qdiv_lock.margins(4.0, BAND, "high")[0] < 0
    assert qdiv_lock.margins(None, BAND, "low") == (UNLOCKED, UNLOCKED)


def band_entry(band, low, high, low_bound=False, high_bound=False):
    return {"band": band, "supply_ua": 300.0,
            "low": {"span_pct": low, "comp_pct": low - 2, "bound": low_bound},
            "high": {"span_pct": high, "comp_pct": high - 2, "bound": high_bound}}


WORST = {
    "measured low": ([(3, 12.0, 25.0, False, True), (9, 25.0, 25.0, True, True)], 12.0, 3, "low", False),
    "measured high": ([(3, 25.0, 25.0, True, True), (9, 25.0, 8.5, True, False)], 8.5, 9, "high", False),
    "bound below": ([(3, 25.0, 25.0, True, True), (9, 30.0, 27.0, False, False)], 25.0, 3, "low", True),
    "unlocked": ([(3, UNLOCKED, 25.0, False, True), (9, 4.0, 25.0, False, True)], UNLOCKED, 3, "low", False),
}


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("rows, value, band, side, bound", WORST.values(), ids=WORST.keys())
def test_worst_band_end_in_either_order(rows, value, band, side, bound, reverse):
    results = [band_entry(*row) for row in rows]
    if reverse:
        results.reverse()

    assert qdiv_lock.worst(results, "span_pct") == (value, band, side, bound)


def test_a_bound_equal_to_the_smallest_edge_makes_the_figure_a_bound():
    results = [band_entry(3, 25.0, 25.0, True, True), band_entry(9, 25.0, 30.0)]
    assert qdiv_lock.worst(results, "span_pct")[3] is True


def test_lock_ranges_give_both_figures_and_the_tail_step(monkeypatch, tmp_path):
    rows = {0: (25.0, 25.0, True, True), 1: (25.0, 9.0, True, False), 2: (14.0, 25.0, False, True)}
    currents = {0: 291.0, 1: 302.0, 2: 290.0}

    def run_band(band, ends, folder):
        entry = band_entry(band, *rows[band])
        entry["supply_ua"] = currents[band]
        return entry

    monkeypatch.setattr(qdiv_lock, "run_band", run_band)
    result = qdiv_lock.lock_ranges(tmp_path, {2: {}, 0: {}, 1: {}})

    assert (result["margin_pct"], result["worst_band"], result["worst_side"]) == (9.0, 1, "high")
    assert result["lower_bound"] is False
    assert (result["compliance_margin_pct"], result["compliance_band"]) == (7.0, 1)
    assert result["tail_step_ua"] == pytest.approx(-12.0)
    assert [entry["band"] for entry in result["bands"]] == [0, 1, 2]
    assert result["cpu_s"] >= 0.0


# Supply current from band to band

def supplies(currents):
    return [{"band": band, "supply_ua": current} for band, current in currents.items()]


@pytest.mark.parametrize("currents, step", [
    ({0: 291.0, 1: 302.0, 2: 313.0, 3: 324.0}, 11.0),
    ({0: 291.0, 1: 302.0, 2: 307.0, 3: 324.0}, 5.0),
    ({0: 291.0, 1: 367.0, 2: 330.0, 3: 409.0}, -37.0),
    ({3: 409.0, 2: 330.0, 1: 367.0, 0: 291.0}, -37.0),
    ({0: 291.0, 1: 302.0, 5: 200.0, 6: 220.0}, 11.0),
])
def test_tail_step_is_the_smallest_rise_between_neighbouring_bands(currents, step):
    assert qdiv_lock.tail_step(supplies(currents)) == pytest.approx(step)


def test_tail_step_needs_two_neighbouring_bands():
    assert qdiv_lock.tail_step(supplies({4: 300.0})) is None
    assert qdiv_lock.tail_step(supplies({4: 300.0, 9: 200.0})) is None


# One band end to end, the simulator replaced by an Adler divider

def lock_table(segments, centre, half):
    t, injp, out = waves(segments, adler_outputs(segments, centre, half))
    return {"time": t, "v(injp)": injp, "v(i)": out, "v(q)": np.zeros_like(t),
            "i(vdd)": np.full(t.size, -300e-6)}


def fake_simulator(monkeypatch, centre, half, decks):
    """spice.run writes what an Adler divider would give for the deck's plan."""
    plans = []
    original = qdiv_lock.refine_plan

    def refine_plan(reference, drop, side):
        plans.append((reference, drop, side))
        return original(reference, drop, side)

    def run(deck, folder, name="run"):
        decks.append(deck)
        segments = original(*plans.pop(0)) if "_" in name else qdiv_lock.sweep_plan(BAND)
        qdiv_lock.stimulus(segments, VDD)
        write_table(Path(folder) / f"{name}.txt", lock_table(segments, centre, half))
        return ""

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(qdiv_lock, "refine_plan", refine_plan)


def test_band_run_holds_a_wide_range(monkeypatch, tmp_path, typical):
    decks = []
    fake_simulator(monkeypatch, 4.0, 2.0, decks)
    entry = qdiv_lock.run_band(5, BAND, tmp_path)

    assert len(decks) == 1
    assert decks[0].startswith("* qdiv lock, band 5, band5\n")
    assert "vb0 b0 0 0.7\nvb1 b1 0 0\nvb2 b2 0 0.7\nvb3 b3 0 0\n" in decks[0]
    for side, far in FAR.items():
        assert entry[side]["method"] == "held" and entry[side]["bound"] is True
        assert entry[side]["edge_ghz"] == pytest.approx(far)
        assert entry[side]["span_pct"] == pytest.approx(qdiv_lock.REACH)
    assert entry["supply_ua"] == pytest.approx(300.0, rel=1e-3)
    assert (tmp_path / "band5.txt").is_file()


def test_band_run_refines_the_side_that_drops(monkeypatch, tmp_path, typical):
    decks = []
    fake_simulator(monkeypatch, 3.585, 1.085, decks)
    entry = qdiv_lock.run_band(5, BAND, tmp_path)

    assert len(decks) == 2
    assert decks[1].startswith("* qdiv lock, band 5, band5_high\n")
    assert entry["low"]["method"] == "held"
    assert entry["high"]["method"] == "beat" and entry["high"]["bound"] is False
    assert entry["high"]["edge_ghz"] == pytest.approx(4.670, rel=0.005)
    assert entry["high"]["span_pct"] == pytest.approx(100 * (4.670 / 4.17 - 1), abs=0.5)
    assert "high" in entry["refined"] and "low" not in entry["refined"]


def test_edge_lines_name_bounds_and_edges():
    result = {"bands": [{"band": 5,
                         "low": {"edge_ghz": 2.8125, "method": "held", "bound": True,
                                 "span_pct": 25.0, "comp_pct": 23.68},
                         "high": {"edge_ghz": 4.67, "method": "beat", "bound": False,
                                  "span_pct": 11.99, "comp_pct": 10.27}},
                        {"band": 6, "low": {"edge_ghz": None}, "high": {"edge_ghz": None}}]}
    lines = qdiv_lock.edge_lines(result, {5: BAND, 6: BAND})

    assert lines[0] == ("band  5 low : held to 2.812 GHz (the largest step), so its edge lies "
                        "beyond 25.0 % past the span end (3.750 GHz) and 23.7 % past the "
                        "compliance end")
    assert lines[1] == ("band  5 high: edge 4.670 GHz (beat), 12.0 % past the span end "
                        "(4.170 GHz) and 10.3 % past the compliance end")
    assert lines[2] == "band  6 low : no lock at the span centre"


# Whole-run checks

def lock_run():
    segments = fixed(4.0)
    t, injp, out = waves(segments, divided(segments, 0.3 + 2 * np.arange(10)))
    return {"time": t, "v(injp)": injp, "v(i)": out, "v(q)": np.zeros_like(t),
            "i(vdd)": np.full(t.size, -250e-6)}, segments[-1]["stop"]


def test_a_clean_run_passes_its_checks():
    table, stop = lock_run()
    qdiv_lock.check_run(table, stop)


@pytest.mark.parametrize("name", ["time", "i(vdd)", "v(i)"])
def test_nan_in_the_run_fails(name):
    table, _ = lock_run()
    table[name][123] = np.nan
    with pytest.raises(LockError, match=rf"non-finite values in {re.escape(name)}"):
        qdiv_lock.check_run(table)


@pytest.mark.parametrize("current", [-1e7, 1e7, -0.2])
def test_a_non_physical_supply_current_fails(current):
    table, _ = lock_run()
    table["i(vdd)"][0] = current
    with pytest.raises(LockError, match=r"supply current .* at 0.000 ns, a non-physical solution"):
        qdiv_lock.check_run(table)


def test_a_run_without_its_supply_fails():
    table, _ = lock_run()
    del table["i(vdd)"]
    with pytest.raises(LockError, match=r"lacks i\(vdd\)"):
        qdiv_lock.check_run(table)


def test_a_run_with_time_going_back_fails():
    table, _ = lock_run()
    table["time"][[50, 51]] = table["time"][[51, 50]]
    with pytest.raises(LockError, match="time does not rise"):
        qdiv_lock.check_run(table)


def test_a_truncated_run_fails():
    table, stop = lock_run()
    short = {name: column[: column.size // 2] for name, column in table.items()}
    with pytest.raises(LockError, match="ends at .* before its stimulus"):
        qdiv_lock.check_run(short, stop)


@pytest.mark.parametrize("case, error", [("qdiv_lock_supply_spike.txt", LockError),
                                         ("qdiv_lock_nan_time.txt", spice.SpiceError)])
def test_band_run_with_a_broken_waveform_fails(monkeypatch, tmp_path, typical, case, error):
    def run(deck, folder, name="run"):
        (Path(folder) / f"{name}.txt").write_text((CASES / case).read_text())
        return ""

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(error, match="non-physical|non-finite"):
        qdiv_lock.run_band(5, BAND, tmp_path)


def test_band_run_without_its_waveform_fails(monkeypatch, tmp_path, typical):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name="run": "")
    with pytest.raises(spice.SpiceError, match="missing waveform"):
        qdiv_lock.run_band(5, BAND, tmp_path)


def test_band_run_with_a_truncated_waveform_fails(monkeypatch, tmp_path, typical):
    def run(deck, folder, name="run"):
        segments = qdiv_lock.sweep_plan(BAND)
        qdiv_lock.stimulus(segments, VDD)
        table = lock_table(segments, 4.0, 2.0)
        cut = {key: value[: value.size * 2 // 3] for key, value in table.items()}
        write_table(Path(folder) / f"{name}.txt", cut)
        return ""

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(LockError, match="before its stimulus"):
        qdiv_lock.run_band(5, BAND, tmp_path)


# Deck

def deck_lines(band, typical_ends=BAND):
    return qdiv_lock.deck(band, qdiv_lock.sweep_plan(typical_ends), VDD).splitlines()


def test_deck_holds_the_divider_in_lock_behind_the_oscillator_buffers(typical):
    lines = deck_lines(12)

    assert "vslow slow 0 0.7" in lines
    assert "xqdiv vdd 0 nb b0 b1 b2 b3 slow injp injn i ib q qb qdiv" in lines
    assert "xbufa vddo 0 ra4 injp vco_buffer" in lines
    assert "xbufb vddo 0 rb4 injn vco_buffer" in lines
    assert f"Rra ra_src ra4 {qdiv_lock.RING_OHMS}" in lines
    assert [line for line in lines if line.startswith((".ic", ".nodeset"))] == [".ic v(i)=0.7 v(ib)=0"]
    assert "xbias vdd 0 pd fast nb pb nbf bias" in lines
    assert "vpd pd 0 0" in lines and "vfast fast 0 0" in lines
    # every output carries a qbuf and the release gate's input pair
    for node in qdiv_lock.OUTPUTS:
        assert f"xbuf_{node} vdd 0 {node} buf_{node} qbuf" in lines
        assert f"Nrn_{node} rel_{node} {node} 0 0 nmos_lvt l=20n nfin=1" in lines
    # nothing ideal drives op, on or nb
    assert not [line for line in lines if line.lower().startswith(("i", "e", "g", "b"))]
    assert not [line for line in lines if re.match(r"v\w* (injp|injn|nb) ", line)]


def test_deck_caps_its_step(typical):
    tran = next(line for line in deck_lines(5) if line.startswith("tran "))
    assert float(tran.split()[-1]) <= qdiv_lock.MAX_STEP


def test_lock_deck_saves_only_what_it_writes(typical):
    lines = deck_lines(5)
    save = lines.index("save v(injp) v(i) v(q) i(vdd)")
    tran = next(index for index, line in enumerate(lines) if line.startswith("tran "))
    wrdata = next(line for line in lines if line.startswith("wrdata "))

    assert save < tran
    assert wrdata.split()[2:] == lines[save].split()[1:] == list(qdiv_lock.COLUMNS[1:])
    assert sum(line.startswith("save") for line in lines) == 1


def test_fixed_deck_saves_only_what_it_writes(typical):
    text, _ = qdiv_lock._fixed_deck("quality", 5, 4.0, 12, VDD, qdiv_lock.bias_lines(spice.netlist()))
    lines = text.splitlines()
    save = next(line for line in lines if line.startswith("save "))
    wrdata = next(line for line in lines if line.startswith("wrdata "))

    assert lines.index(save) < next(index for index, line in enumerate(lines) if line.startswith("tran "))
    assert save.split()[1:] == wrdata.split()[2:]
    assert {"v(i)", "v(q)", "v(buf_i)", "v(buf_q)", "i(vddq)"} <= set(save.split())


def test_a_run_that_saves_nothing_fails():
    with pytest.raises(LockError, match="must save"):
        qdiv_lock.save_line(())


@pytest.mark.parametrize("cell, message", [(".subckt bias ", "no bias cell"),
                                           (".subckt vco_buffer ", "no vco_buffer"),
                                           (".subckt qdiv ", "no qdiv")])
def test_deck_without_a_cell_it_needs_fails(monkeypatch, typical, cell, message):
    cells = spice.netlist().replace(cell, ".subckt other ")
    monkeypatch.setattr(spice, "netlist", lambda extra=(): cells)
    with pytest.raises(LockError, match=message):
        deck_lines(5)


def test_report_lists_every_judged_segment():
    segments = qdiv_lock.sweep_plan(BAND)
    segments[0].update(count=3, phase_spread=0.0012, locked=True)
    refined = qdiv_lock.refine_plan(4.17, 4.97, "high")
    refined[1].update(count=20, phase_spread=0.01, locked=True)
    refined[2].update(count=22, phase_spread=3.2, locked=False, beat_ghz=0.41)
    text = qdiv_lock.report({"bands": [{"band": 5, "segments": segments, "supply_ua": 345.678,
                                        "refined": {"high": refined}}]})
    rows = text.splitlines()

    assert rows[0] == "band run side segment ghz count phase_spread locked beat_ghz"
    assert rows[1] == "5 sweep low end 3.7500 3 0.0012 1 nan"
    assert len(rows) == 1 + 4 + 6 + 3
    assert rows[-2:] == ["band supply_ua", "5 345.68"]
    assert rows[6] == "5 refine_high high step1 4.3700 20 0.0100 1 nan"
    assert rows[7] == "5 refine_high high step2 4.5700 22 3.2000 0 0.4100"


# Oscillator band ends

BAND_GHZ = {2: [2.50, 2.63, 3.03, 3.45], 7: [3.03, 3.23, 3.70, 4.00]}


def test_band_ends_name_each_vctl_point():
    ends = qdiv_lock.ends_of(BAND_GHZ, [2, 7])

    assert sorted(ends) == [2, 7]
    assert ends[7] == {"low_comp": 3.03, "low": 3.23, "high": 3.70, "high_comp": 4.00}
    assert ends[2]["low"] < ends[2]["high"]


def test_band_ends_from_the_short_band_plan(monkeypatch, tmp_path, typical):
    asked = {}

    def measure_bands(folder, bands, vctl, ratios, short):
        asked.update(bands=list(bands), vctl=list(vctl), ratios=ratios, short=short)
        return {"freq_ghz": {band: BAND_GHZ[band] for band in bands}, "cpu_s": 12.5}

    monkeypatch.setattr(qdiv_lock.bands, "measure_bands", measure_bands)
    ends, cpu = qdiv_lock.band_ends(tmp_path, [2, 7])

    assert asked == {"bands": [2, 7], "vctl": list(qdiv_lock.BAND_POINTS), "ratios": {}, "short": True}
    assert ends[7]["high"] == pytest.approx(3.70)
    assert cpu == 12.5


def test_band_ends_fail_on_a_falling_band():
    with pytest.raises(LockError, match="band 4 is not monotonic"):
        qdiv_lock.ends_of({4: [2.5, 3.0, 2.7, 3.4]}, [4])


def test_band_ends_fail_on_a_missing_or_short_band():
    with pytest.raises(LockError, match="no frequencies for band 3"):
        qdiv_lock.ends_of(BAND_GHZ, [2, 3])
    with pytest.raises(LockError, match="band 2 has 3 frequencies"):
        qdiv_lock.ends_of({2: [2.5, 2.6, 3.0]}, [2])
    with pytest.raises(LockError, match="finite"):
        qdiv_lock.ends_of({2: [2.5, float("nan"), 3.0, 3.4]}, [2])


def test_nominal_ends_follow_the_band_plan():
    ends = qdiv_lock.nominal_ends([0, 5])

    assert ends[5]["low"] == pytest.approx(3.75)
    assert ends[5]["high"] == pytest.approx(4.17)
    # 0.42 GHz over the 0.26 V window, extended 40 mV each way
    assert ends[5]["low_comp"] == pytest.approx(3.75 - 0.42 * 0.04 / 0.26)
    assert ends[5]["high_comp"] == pytest.approx(4.17 + 0.42 * 0.04 / 0.26)
    assert ends[0]["low"] == pytest.approx(2.5)


def test_lock_deck_takes_no_shunt(typical):
    text = "\n".join(deck_lines(10))
    assert spice.OPTIONS in text
    assert "rshunt" not in text


# The coarse step and its fallback

def stepped_simulator(monkeypatch, fail_at=None, message="ngspice log: doAnalyses: TRAN:  Timestep too small",
                      log=None):
    """A fake ngspice that records each run's largest step and stops the runs at fail_at."""
    steps = []
    monkeypatch.setattr(qdiv_lock, "FINE_RUNS", [])

    def run(deck, folder, name="run"):
        step = float(next(line for line in deck.splitlines() if line.startswith("tran ")).split()[-1])
        steps.append(step)
        if fail_at is not None and abs(step - fail_at) < 1e-16:
            if log:
                Path(folder).mkdir(parents=True, exist_ok=True)
                (Path(folder) / f"{name}.log").write_text(log)
            raise spice.SpiceError(message)
        segments = qdiv_lock.sweep_plan(BAND)
        qdiv_lock.stimulus(segments, VDD)
        write_table(Path(folder) / f"{name}.txt", lock_table(segments, 4.0, 2.0))
        return ""

    monkeypatch.setattr(spice, "run", run)
    return steps


def test_lock_run_takes_the_coarse_step_first(monkeypatch, tmp_path, typical):
    steps = stepped_simulator(monkeypatch)
    qdiv_lock.simulate(5, qdiv_lock.sweep_plan(BAND), VDD, tmp_path, "band5")
    assert steps == pytest.approx([3e-12], rel=1e-6, abs=0)
    assert qdiv_lock.FINE_RUNS == []


def test_lock_run_that_stops_runs_again_at_the_fine_step(monkeypatch, tmp_path, typical):
    steps = stepped_simulator(monkeypatch, fail_at=3e-12)
    table = qdiv_lock.simulate(5, qdiv_lock.sweep_plan(BAND), VDD, tmp_path, "band5")
    assert steps == pytest.approx([3e-12, 2.5e-12], rel=1e-6, abs=0)
    assert qdiv_lock.FINE_RUNS == ["band5"] and table["time"].size > 0


def test_lock_run_stopping_at_the_fine_step_fails(monkeypatch, tmp_path, typical):
    stepped_simulator(monkeypatch, fail_at=2.5e-12)
    monkeypatch.setattr(qdiv_lock, "COARSE_STEP", 2.5e-12)
    with pytest.raises(spice.SpiceError, match="Timestep too small"):
        qdiv_lock.simulate(5, qdiv_lock.sweep_plan(BAND), VDD, tmp_path, "band5")


def test_lock_run_with_another_error_is_not_run_again(monkeypatch, tmp_path, typical):
    steps = stepped_simulator(monkeypatch, fail_at=3e-12, message="ngspice log: unknown model nokit_nfet")
    with pytest.raises(spice.SpiceError, match="unknown model"):
        qdiv_lock.simulate(5, qdiv_lock.sweep_plan(BAND), VDD, tmp_path, "band5")
    assert steps == pytest.approx([3e-12], rel=1e-6, abs=0)


def test_lock_run_reads_the_stop_from_its_log(monkeypatch, tmp_path, typical):
    # ngspice exits 1 on a failed transient, and the error carries the log's line that says why
    log = 'doAnalyses: TRAN:  Timestep too small; trouble with node "xbias.src"\n'
    steps = stepped_simulator(monkeypatch, fail_at=3e-12, log=log,
                              message=str(pytest.raises(spice.SpiceError, spice.check_log, log, 1).value))
    qdiv_lock.simulate(5, qdiv_lock.sweep_plan(BAND), VDD, tmp_path, "band5")
    assert steps == pytest.approx([3e-12, 2.5e-12], rel=1e-6, abs=0)


def test_lock_run_failing_for_another_reason_with_its_log_is_not_run_again(monkeypatch, tmp_path, typical):
    log = "Error: unknown subckt nokit_buffer\n"
    steps = stepped_simulator(monkeypatch, fail_at=3e-12, log=log,
                              message=str(pytest.raises(spice.SpiceError, spice.check_log, log, 1).value))
    with pytest.raises(spice.SpiceError, match="exit code 1"):
        qdiv_lock.simulate(5, qdiv_lock.sweep_plan(BAND), VDD, tmp_path, "band5")
    assert steps == pytest.approx([3e-12], rel=1e-6, abs=0)
