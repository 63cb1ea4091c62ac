import re
from pathlib import Path

import numpy as np
import pytest

from fabricpll import qdiv_lock, spice
from fabricpll.measure import MeasureError
from fabricpll.qdiv_lock import UNLOCKED, LockError, side_margin, step_lock
from test_bands import run_table
from test_measure import PS, VDD, square

GHZ = 4.0
PERIOD = 1e-9 / GHZ
CASES = Path(__file__).parent / "cases"


def write_table(path, table):
    """A waveform file as wrdata writes it with wr_singlescale and wr_vecnames."""
    names = list(table)
    np.savetxt(path, np.column_stack([table[name] for name in names]), fmt="%.12e",
               header=" ".join(names), comments="")


def output_wave(t, edges, width):
    _, wave = square(edges, width, step=t[1] - t[0], stop=t[-1] + (t[1] - t[0]) / 2)
    return wave


def one_step(positions, cycles=20):
    """Judge one step's window with output rises at positions, in input periods after the first input rise."""
    step = {"kind": "span", "offset": 0.0, "ghz": GHZ, "side": "low", "cycles": cycles}
    times, values, stop = qdiv_lock.stimulus([step], VDD)
    t = np.arange(0.0, stop + 2 * PERIOD, 0.5 * PS)
    injp = np.interp(t, times, values)
    first = step["start"] + qdiv_lock.EDGE / 2
    out = output_wave(t, first + np.asarray(positions) * PERIOD, 0.4 * PERIOD)
    return step_lock(t, injp, out, step, VDD), step, (t, injp, out)


# Lock decision on one step

def test_divide_by_two_reads_locked():
    locked, step, _ = one_step(0.3 + 2 * np.arange(10))

    assert locked is True
    assert step["locked"] is True
    assert step["count"] == 3
    assert step["phase_spread"] == pytest.approx(0.0, abs=1e-3)


# the window is the last 6 of the step's 20 input periods
@pytest.mark.parametrize("ratio, count", [(1, 6), (3, 2)])
def test_wrong_division_reads_unlocked(ratio, count):
    locked, step, _ = one_step(np.arange(0.3, 20, ratio))

    assert locked is False
    assert step["count"] == count


@pytest.mark.parametrize("drift, locked", [(0.002, True), (0.015, False), (-0.015, False)])
def test_drifting_phase_reads_unlocked(drift, locked):
    # the phase moves 2 * drift input periods per output period, 4 * drift over the window's
    # three output edges
    result, step, _ = one_step(0.3 + 2 * (1 + drift) * np.arange(10))

    assert step["count"] == 3
    assert step["phase_spread"] == pytest.approx(4 * abs(drift), abs=1e-3)
    assert result is locked


# Window opens 14 input periods in. One output period of three or one input periods
# slips a cycle inside it, which either moves an edge out of the window or keeps the count at 3.
SLIPS = {
    "slow, count 3": [0.3, 2.3, 4.3, 6.3, 8.3, 10.3, 12.3, 14.3, 17.3, 19.3],
    "slow, count 2": [1.3, 3.3, 5.3, 7.3, 9.3, 11.3, 13.3, 15.3, 18.3],
    "fast, count 4": [0.3, 2.3, 4.3, 6.3, 8.3, 10.3, 12.3, 14.3, 15.3, 17.3, 19.3],
    "fast, count 3": [1.3, 3.3, 5.3, 7.3, 9.3, 11.3, 13.3, 15.3, 16.3, 18.3],
}


@pytest.mark.parametrize("positions", SLIPS.values(), ids=SLIPS.keys())
def test_a_slipped_cycle_reads_unlocked(positions):
    locked, step, _ = one_step(positions)

    assert locked is False
    assert step["locked"] is False


def test_output_on_the_input_edge_reads_locked():
    # 2.5 ps either side of the input rise, so the phase sits on the wrap point
    locked, step, _ = one_step(1 + 2 * np.arange(10) + 0.01 * (-1) ** np.arange(10))

    assert step["count"] == 3
    assert step["phase_spread"] == pytest.approx(0.02, abs=1e-3)
    assert locked is True


def test_dead_output_reads_unlocked():
    locked, step, _ = one_step([])

    assert locked is False
    assert step["count"] == 0


# Missing and garbled waveforms

def test_sparse_waveform_fails():
    _, step, (t, injp, out) = one_step(0.3 + 2 * np.arange(10))
    with pytest.raises(LockError, match="too few points"):
        step_lock(t[::400], injp[::400], out[::400], step, VDD)


def test_input_that_stops_fails():
    _, step, (t, injp, out) = one_step(0.3 + 2 * np.arange(10))
    injp = np.where(t < step["stop"] - 6 * PERIOD, injp, 0.0)
    with pytest.raises(LockError, match="lost edges"):
        step_lock(t, injp, out, step, VDD)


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
    _, step, waves = one_step(0.3 + 2 * np.arange(10))
    t, injp, out = garbled(*waves)[case]
    with pytest.raises(MeasureError):
        step_lock(t, injp, out, step, VDD)


def test_step_without_its_times_fails():
    _, step, (t, injp, out) = one_step(0.3 + 2 * np.arange(10))
    del step["stop"]
    with pytest.raises(KeyError):
        step_lock(t, injp, out, step, VDD)


def test_nan_time_fails():
    _, step, (t, injp, out) = one_step(0.3 + 2 * np.arange(10))
    t = t.copy()
    t[10] = np.nan
    with pytest.raises(LockError, match="non-finite time"):
        step_lock(t, injp, out, step, VDD)


# Whole-run checks

def lock_run():
    _, _, (t, injp, out) = one_step(0.3 + 2 * np.arange(10))
    return {"time": t, "v(injp)": injp, "v(i)": out, "v(q)": np.zeros_like(t),
            "i(vdd)": np.full(t.size, -250e-6)}


def test_a_clean_run_passes_its_checks():
    qdiv_lock.check_run(lock_run())


@pytest.mark.parametrize("name", ["time", "i(vdd)", "v(i)"])
def test_nan_in_the_run_fails(name):
    table = lock_run()
    table[name][123] = np.nan
    with pytest.raises(LockError, match=rf"non-finite values in {re.escape(name)}"):
        qdiv_lock.check_run(table)


@pytest.mark.parametrize("current", [-1e7, 1e7, -0.2])
def test_a_non_physical_supply_current_fails(current):
    table = lock_run()
    table["i(vdd)"][0] = current
    with pytest.raises(LockError, match=r"supply current .* at 0.000 ns, a non-physical solution"):
        qdiv_lock.check_run(table)


def test_a_run_without_its_supply_fails():
    table = lock_run()
    del table["i(vdd)"]
    with pytest.raises(LockError, match=r"lacks i\(vdd\)"):
        qdiv_lock.check_run(table)


def test_a_run_with_time_going_back_fails():
    table = lock_run()
    table["time"][[50, 51]] = table["time"][[51, 50]]
    with pytest.raises(LockError, match="time does not rise"):
        qdiv_lock.check_run(table)


# Step plan

def test_plan_walks_outward_from_the_centre():
    ends = {"low_comp": 3.9, "low": 4.0, "high": 4.5, "high_comp": 4.6}
    steps = qdiv_lock.plan(ends)
    table = [(step["side"], step["kind"], step["offset"], round(step["ghz"], 6)) for step in steps]

    assert table == [
        ("acquire", "centre", 0.0, 4.25),
        ("low", "span", 0.0, 4.0), ("low", "compliance", 0.0, 3.9), ("low", "span", 5.0, 3.8),
        ("low", "compliance", 3.0, 3.783), ("low", "span", 10.0, 3.6), ("low", "span", 20.0, 3.2),
        ("acquire", "centre", 0.0, 4.25),
        ("high", "span", 0.0, 4.5), ("high", "compliance", 0.0, 4.6), ("high", "span", 5.0, 4.725),
        ("high", "compliance", 3.0, 4.738), ("high", "span", 10.0, 4.95), ("high", "span", 20.0, 5.4),
    ]
    assert [step["cycles"] for step in steps] == [18] + [10] * 6 + [18] + [10] * 6


def test_stimulus_keeps_each_step_frequency():
    steps = qdiv_lock.plan({"low_comp": 3.9, "low": 4.0, "high": 4.5, "high_comp": 4.6})
    times, values, stop = qdiv_lock.stimulus(steps, VDD)
    t = np.arange(0.0, stop, 0.5 * PS)
    rises = qdiv_lock.measure.crossings(t, np.interp(t, times, values), VDD / 2)

    assert rises.size == sum(step["cycles"] for step in steps)
    assert stop == steps[-1]["stop"]
    for before, after in zip(steps[:-1], steps[1:]):
        assert after["start"] == before["stop"]
    for step in steps:
        inside = rises[(rises > step["start"]) & (rises < step["stop"])]
        assert inside.size == step["cycles"]
        assert np.diff(inside) == pytest.approx(np.full(inside.size - 1, 1e-9 / step["ghz"]), abs=1e-3 * PS)


# Margin bookkeeping

def judged(side, kind, verdicts):
    offsets = qdiv_lock.SPAN_OFFSETS if kind == "span" else qdiv_lock.COMPLIANCE_OFFSETS
    return [{"side": side, "kind": kind, "offset": offset, "locked": locked}
            for offset, locked in zip(offsets, verdicts)]


@pytest.mark.parametrize("kind, verdicts, margin", [
    ("span", (True,) * 4, 20.0),
    ("span", (True, True, True, False), 10.0),
    ("span", (True, True, False, True), 5.0),
    ("span", (True, True, False, False), 5.0),
    ("span", (True, False, True, True), 0.0),
    ("span", (False, True, True, True), UNLOCKED),
    ("compliance", (True, False), 0.0),
    ("compliance", (False, True), UNLOCKED),
])
@pytest.mark.parametrize("side", ["low", "high"])
@pytest.mark.parametrize("order", ["outward", "inward"])
def test_side_margin_is_the_largest_offset_locked_all_the_way(kind, verdicts, margin, side, order):
    other = "high" if side == "low" else "low"
    steps = judged(side, kind, verdicts) + judged(other, kind, [False] * 7) + judged(side, "centre", [False])
    if order == "inward":
        steps.reverse()

    assert side_margin(steps, side, kind) == margin


def test_side_margin_without_its_steps_fails():
    with pytest.raises(LockError, match="no compliance step on the high side"):
        side_margin(judged("high", "span", [True] * 3), "high", "compliance")
    with pytest.raises(KeyError):
        side_margin([{"side": "low", "kind": "span", "offset": 0.0}], "low", "span")


MARGINS = {
    "low span": ((20.0, 20.0, 0.0, 0.0), (6.0, 15.0, 0.0, 0.0), 6.0, 0.0, "low"),
    "high span": ((20.0, 15.0, 0.0, 0.0), (15.0, 10.0, 0.0, 0.0), 10.0, 0.0, "high"),
    "span unlocked": ((3.0, 1.0, 0.0, 0.0), (3.0, UNLOCKED, 0.0, 0.0), UNLOCKED, 0.0, "high"),
    "low compliance": ((20.0, 20.0, 3.0, 3.0), (20.0, 15.0, UNLOCKED, 3.0), 15.0, UNLOCKED, "high"),
    "high compliance": ((20.0, 20.0, 3.0, 0.0), (10.0, 20.0, 3.0, 3.0), 10.0, 0.0, "low"),
}


@pytest.mark.parametrize("worst_first", [True, False])
@pytest.mark.parametrize("good, bad, margin, compliance, side", MARGINS.values(), ids=MARGINS.keys())
def test_lock_ranges_take_the_worst_band_in_either_order(monkeypatch, tmp_path, good, bad, margin,
                                                         compliance, side, worst_first):
    figures = {3: bad, 9: good} if worst_first else {3: good, 9: bad}

    def run_band(band, ends, folder):
        names = ("span_low", "span_high", "comp_low", "comp_high")
        return {"band": band, "steps": [], "supply_ua": 300.0, **dict(zip(names, figures[band]))}

    monkeypatch.setattr(qdiv_lock, "run_band", run_band)
    result = qdiv_lock.lock_ranges(tmp_path, {3: {}, 9: {}})

    assert result["margin_pct"] == margin
    assert result["compliance_margin_pct"] == compliance
    assert result["worst_band"] == (3 if worst_first else 9)
    assert result["worst_side"] == side
    assert result["lower_bound"] is False
    assert [entry["band"] for entry in result["bands"]] == [3, 9]


@pytest.mark.parametrize("last, bound", [(20.0, True), (15.0, False)])
def test_a_margin_at_the_last_step_is_a_lower_bound(monkeypatch, tmp_path, last, bound):
    def run_band(band, ends, folder):
        return {"band": band, "steps": [], "span_low": 20.0, "span_high": last,
                "comp_low": 3.0, "comp_high": 3.0, "supply_ua": 300.0}

    monkeypatch.setattr(qdiv_lock, "run_band", run_band)
    result = qdiv_lock.lock_ranges(tmp_path, {0: {}, 15: {}})

    assert result["margin_pct"] == last
    assert result["lower_bound"] is bound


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


def test_lock_ranges_give_the_tail_step(monkeypatch, tmp_path):
    currents = {0: 291.0, 1: 302.0, 2: 290.0}

    def run_band(band, ends, folder):
        return {"band": band, "steps": [], "span_low": 20.0, "span_high": 20.0,
                "comp_low": 3.0, "comp_high": 3.0, "supply_ua": currents[band]}

    monkeypatch.setattr(qdiv_lock, "run_band", run_band)
    assert qdiv_lock.lock_ranges(tmp_path, {2: {}, 0: {}, 1: {}})["tail_step_ua"] == pytest.approx(-12.0)


# One band end to end, with the simulator replaced by a divider that locks from 3.70 to 4.30 GHz

def divider_table(steps, lock_range=(3.70, 4.30), free_ghz=1.98):
    times, values, stop = qdiv_lock.stimulus(steps, VDD)
    edges = []
    for step in steps:
        period = 1e-9 / step["ghz"]
        first = step["start"] + qdiv_lock.EDGE / 2
        if lock_range[0] <= step["ghz"] <= lock_range[1]:
            edges += list(first + 0.3 * period + 2 * period * np.arange(step["cycles"] // 2))
        else:
            edges += list(np.arange(first + 0.3 * period, step["stop"], 1e-9 / free_ghz))
    edges = np.array(edges)
    t = np.arange(0.0, stop + 1e-9, 1 * PS)
    widths = 0.4 * np.diff(edges, append=edges[-1] + 1e-9)
    return {"time": t, "v(injp)": np.interp(t, times, values), "v(i)": output_wave(t, edges, widths),
            "v(q)": np.zeros_like(t), "i(vdd)": np.where(t < steps[0]["stop"], -300e-6, -500e-6)}


def test_band_margins_from_a_known_lock_range(monkeypatch, tmp_path, typical):
    ends = qdiv_lock.nominal_ends([5])[5]
    decks = []

    def run(deck, folder, name="run"):
        decks.append(deck)
        write_table(folder / "lock.txt", divider_table(qdiv_lock.plan(ends), (3.50, 4.30)))
        return ""

    monkeypatch.setattr(spice, "run", run)
    result = qdiv_lock.run_band(5, ends, tmp_path)

    # band 5 spans 3.75 to 4.17 GHz, its compliance ends 3.685 and 4.235 GHz: against a lock
    # range of 3.50 to 4.30 GHz, 5 % below (3.5625) locks and 10 % (3.375) does not, 3 % below
    # the low compliance end (3.574) locks, 5 % above (4.3785) and 3 % above the high
    # compliance end (4.362) do not
    assert decks[0].startswith("* qdiv lock, band 5\n")
    assert "vb0 b0 0 0.7\nvb1 b1 0 0\nvb2 b2 0 0.7\nvb3 b3 0 0\n" in decks[0]
    assert (tmp_path / "band5.txt").is_file()
    assert result["span_low"] == 5.0
    assert result["comp_low"] == 3.0
    assert result["span_high"] == 0.0
    assert result["comp_high"] == 0.0
    assert all(step["count"] == 3 for step in result["steps"] if step["locked"])
    # the supply figure reads the centre step only, which draws 300 uA
    assert result["supply_ua"] == pytest.approx(300.0, rel=1e-3)


@pytest.mark.parametrize("lock_range, low, high", [((3.20, 4.50), 10.0, 5.0),
                                                    ((3.40, 5.20), 5.0, 20.0)])
def test_band_margins_find_the_edge_of_a_wide_lock_range(monkeypatch, tmp_path, typical,
                                                         lock_range, low, high):
    # band 5 spans 3.75 to 4.17 GHz: 3.20 GHz is 14.7 % below, 3.40 GHz 9.3 %; 4.50 GHz is
    # 7.9 % above, 5.20 GHz 24.7 %
    ends = qdiv_lock.nominal_ends([5])[5]

    def run(deck, folder, name="run"):
        write_table(folder / "lock.txt", divider_table(qdiv_lock.plan(ends), lock_range))
        return ""

    monkeypatch.setattr(spice, "run", run)
    result = qdiv_lock.run_band(5, ends, tmp_path)

    assert result["span_low"] == low
    assert result["span_high"] == high


@pytest.mark.parametrize("case, error", [("qdiv_lock_supply_spike.txt", LockError),
                                         ("qdiv_lock_nan_time.txt", spice.SpiceError)])
def test_band_run_with_a_broken_waveform_fails(monkeypatch, tmp_path, typical, case, error):
    def run(deck, folder, name="run"):
        (folder / "lock.txt").write_text((CASES / case).read_text())
        return ""

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(error, match="non-physical|non-finite"):
        qdiv_lock.run_band(5, qdiv_lock.nominal_ends([5])[5], tmp_path)


def test_band_run_without_its_waveform_fails(monkeypatch, tmp_path, typical):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name="run": "")
    with pytest.raises(spice.SpiceError, match="missing waveform"):
        qdiv_lock.run_band(5, qdiv_lock.nominal_ends([5])[5], tmp_path)


# Deck

@pytest.mark.parametrize("band, pins", [
    (0, ["v(xqdiv.row3_s)=0", "v(xqdiv.col3_s)=0"]),
    (5, []),
    (12, ["v(xqdiv.row1_s)=0.7", "v(xqdiv.col3_s)=0"]),
    (3, ["v(xqdiv.col1_s)=0.7", "v(xqdiv.row3_s)=0"]),
    (15, ["v(xqdiv.row1_s)=0.7", "v(xqdiv.col1_s)=0.7"]),
])
def test_only_floating_decode_nodes_get_a_guess(band, pins):
    assert qdiv_lock.decode_guesses(band, VDD) == pins


def test_deck_without_floating_decode_nodes_has_no_nodeset(typical):
    steps = qdiv_lock.plan(qdiv_lock.nominal_ends([5])[5])
    qdiv_lock.stimulus(steps, VDD)

    assert ".nodeset" not in qdiv_lock.deck(5, steps, VDD)


def test_deck_pins_stage_one_and_takes_nb_from_the_bias_cell(typical):
    steps = qdiv_lock.plan(qdiv_lock.nominal_ends([12])[12])
    qdiv_lock.stimulus(steps, VDD)
    lines = qdiv_lock.deck(12, steps, VDD).splitlines()

    assert [line for line in lines if line.startswith((".ic", ".nodeset"))] == [
        ".ic v(i)=0.7 v(ib)=0", ".nodeset v(xqdiv.row1_s)=0.7 v(xqdiv.col3_s)=0"]
    assert "xbias vdd 0 pd fast nb pb nbf bias" in lines
    assert "vpd pd 0 0" in lines and "vfast fast 0 0" in lines
    assert not [line for line in lines if line.lower().startswith("i")]


def test_deck_without_a_bias_cell_fails(monkeypatch, typical):
    cells = spice.netlist().replace(".subckt bias ", ".subckt other ")
    monkeypatch.setattr(spice, "netlist", lambda extra=(): cells)
    steps = qdiv_lock.plan(qdiv_lock.nominal_ends([5])[5])
    with pytest.raises(LockError, match="no bias cell"):
        qdiv_lock.deck(5, steps, VDD)


def test_report_lists_every_step():
    steps = [{"side": "low", "kind": "span", "offset": 1.0, "ghz": 3.7125, "count": 6,
              "phase_spread": 0.012, "locked": True},
             {"side": "low", "kind": "span", "offset": 3.0, "ghz": 3.6375}]
    text = qdiv_lock.report({"bands": [{"band": 5, "steps": steps}]})

    assert text.splitlines() == ["band side kind offset_pct ghz count phase_spread locked",
                                 "5 low span 1 3.7125 6 0.0120 1",
                                 "5 low span 3 3.6375 -1 nan 0"]


# Oscillator band ends

BAND_PERIODS_PS = {2: [400.0, 380.0, 330.0, 290.0], 7: [330.0, 310.0, 270.0, 250.0]}


def write_bands(folder, periods=BAND_PERIODS_PS):
    for band, table in periods.items():
        write_table(folder / f"band{band}.txt", run_table(table, points=list(qdiv_lock.BAND_POINTS)))


def test_band_ends_read_each_vctl_point(tmp_path):
    write_bands(tmp_path)
    ends = qdiv_lock.read_band_ends(tmp_path, [2, 7], VDD)

    assert sorted(ends) == [2, 7]
    for band, periods in BAND_PERIODS_PS.items():
        expected = dict(zip(("low_comp", "low", "high", "high_comp"), [1e3 / p for p in periods]))
        assert ends[band] == pytest.approx(expected, rel=2e-3)


def test_band_ends_from_a_band_run(monkeypatch, tmp_path, typical):
    def run(deck, folder, name="run"):
        write_bands(folder)
        return ""

    monkeypatch.setattr(spice, "run", run)
    ends, cpu = qdiv_lock.band_ends(tmp_path, [2, 7])

    assert ends[7]["high"] == pytest.approx(1e3 / 270.0, rel=2e-3)
    assert cpu >= 0.0


def test_band_ends_fail_on_a_falling_band(tmp_path):
    write_bands(tmp_path, {4: [400.0, 330.0, 380.0, 290.0]})
    with pytest.raises(LockError, match="band 4 is not monotonic"):
        qdiv_lock.read_band_ends(tmp_path, [4], VDD)


def test_band_ends_fail_on_a_missing_band(tmp_path):
    write_bands(tmp_path)
    with pytest.raises(spice.SpiceError, match="missing waveform"):
        qdiv_lock.read_band_ends(tmp_path, [2, 3], VDD)


def test_nominal_ends_follow_the_band_plan():
    ends = qdiv_lock.nominal_ends([0, 5])

    assert ends[5]["low"] == pytest.approx(3.75)
    assert ends[5]["high"] == pytest.approx(4.17)
    # 0.42 GHz over the 0.26 V window, extended 40 mV each way
    assert ends[5]["low_comp"] == pytest.approx(3.75 - 0.42 * 0.04 / 0.26)
    assert ends[5]["high_comp"] == pytest.approx(4.17 + 0.42 * 0.04 / 0.26)
    assert ends[0]["low"] == pytest.approx(2.5)


def test_lock_deck_takes_no_shunt(typical):
    ends = qdiv_lock.nominal_ends([10])[10]
    text = qdiv_lock.deck(10, qdiv_lock.plan(ends), 0.7)
    assert spice.OPTIONS in text
    assert "rshunt" not in text
