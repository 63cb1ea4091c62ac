import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

from fabricpll import quadrature, quadrature_path, startup
from fabricpll.buffers import PHASES
from fabricpll.measure import MeasureError
from fabricpll.quadrature_path import (
    MAIN_START, RATIO, SEARCH_POINTS, TARGETS, QuadratureError, next_band, op_frequency_ghz, phase_figures,
    pick, seeded_netlist, set_vctl, slope, summarize, worst_quarter)
from test_measure import VDD, square

CASES = Path(__file__).parent / "cases"
PS = 1e-12
GRID = 0.7 * PS
PERIOD = 2 / (TARGETS[RATIO] * 1e9)
FIRST = 0.1e-9
COUNT = 8
CELLS = (CASES / "two_cells.sp").read_text()


def phase_table(shift_deg=None, duty_pct=None, count=COUNT):
    """Four outputs at 2.25 GHz in quarter steps from FIRST, and op at twice their rate."""
    shift_deg = shift_deg or {}
    duty_pct = duty_pct or {}
    stop = FIRST + (count + 1) * PERIOD
    table = {}
    for index, phase in enumerate(PHASES):
        place = index / 4 + shift_deg.get(phase, 0.0) / 360
        rises = FIRST + PERIOD * (place + np.arange(count))
        high = duty_pct.get(phase, 50.0) / 100 * PERIOD
        t, table[f"v(y{phase})"] = square(rises, high, step=GRID, stop=stop)
    _, table["v(op)"] = square(FIRST + PERIOD / 2 * np.arange(2 * count), PERIOD / 4, step=GRID, stop=stop)
    table["time"] = t
    return table


def cut(table, stop):
    keep = table["time"] < stop
    return {name: values[keep] for name, values in table.items()}


# Quarters and duty of known phases

def test_ideal_phases_read_no_error_and_half_duty():
    result = phase_figures(phase_table(), VDD, MAIN_START)

    assert set(result["quarter_deg"]) == {"i_q", "q_ib", "ib_qb", "qb_i"}
    for value in result["quarter_deg"].values():
        assert value == pytest.approx(0.0, abs=0.01)
    for phase in PHASES:
        assert result["duty_pct"][phase] == pytest.approx(50.0, abs=0.01)
    assert result["change_deg"] == pytest.approx(0.0, abs=0.01)
    assert result["output_ghz"] == pytest.approx(2.25, rel=1e-4)


def test_late_q_reads_on_both_its_spacings():
    result = phase_figures(phase_table(shift_deg={"q": 3.1}), VDD, MAIN_START)
    quarter = result["quarter_deg"]

    assert quarter["i_q"] == pytest.approx(3.1, abs=0.02)
    assert quarter["q_ib"] == pytest.approx(-3.1, abs=0.02)
    assert quarter["ib_qb"] == pytest.approx(0.0, abs=0.02)
    assert quarter["qb_i"] == pytest.approx(0.0, abs=0.02)

    # i_q and q_ib tie in size, so either may come out as the worst
    magnitude, signed, spacing = worst_quarter(quarter)
    assert magnitude == pytest.approx(3.1, abs=0.02)
    assert spacing in ("i_q", "q_ib")
    assert signed == pytest.approx(3.1 if spacing == "i_q" else -3.1, abs=0.02)


def test_swapped_i_and_q_never_read_as_a_pass():
    table = phase_table()
    table["v(yi)"], table["v(yq)"] = table["v(yq)"], table["v(yi)"]

    # The swapped pair puts q's edge on the border of i's window, so it reads as
    # 180 degrees either way, or the measurement stops on the empty window.
    try:
        result = phase_figures(table, VDD, MAIN_START)
    except MeasureError:
        return
    magnitude, _, spacing = worst_quarter(result["quarter_deg"])
    assert magnitude > 3.0
    assert magnitude == pytest.approx(180.0, abs=1.0)
    assert spacing == "i_q"


def test_one_low_duty_phase():
    result = phase_figures(phase_table(duty_pct={"ib": 47.0}), VDD, MAIN_START)

    assert result["duty_pct"]["ib"] == pytest.approx(47.0, abs=0.02)
    for phase in ("i", "q", "qb"):
        assert result["duty_pct"][phase] == pytest.approx(50.0, abs=0.02)
    for value in result["quarter_deg"].values():
        assert value == pytest.approx(0.0, abs=0.02)


def test_window_starts_at_the_first_rise_after_start():
    # q drifts late by a degree a period, so it reads 2.5 over periods 2 and 3, not 0.5 over 0 and 1
    table = phase_table()
    drift = FIRST + PERIOD * (0.25 + np.arange(COUNT) * (1 + 1 / 360))
    _, table["v(yq)"] = square(drift, PERIOD / 2, step=GRID, stop=FIRST + (COUNT + 1) * PERIOD)
    result = phase_figures(table, VDD, FIRST + 1.5 * PERIOD)

    assert result["quarter_deg"]["i_q"] == pytest.approx(2.5, abs=0.02)
    assert result["change_deg"] == pytest.approx(1.0, abs=0.02)


# Worst quarter and summary

@pytest.mark.parametrize("order", [1, -1])
def test_worst_quarter_in_either_order(order):
    quarter = dict(list({"i_q": 0.4, "q_ib": -2.0, "ib_qb": 1.5, "qb_i": 0.1}.items())[::order])

    assert worst_quarter(quarter) == (2.0, -2.0, "q_ib")


def figures(seed, quarter, duty, change=0.01, **extra):
    return {"seed": seed, "quarter_deg": dict(zip(("i_q", "q_ib", "ib_qb", "qb_i"), quarter)),
            "duty_pct": dict(zip(PHASES, duty)), "change_deg": change, **extra}


SEEDED = [figures(4, [1.5, -2.5, 0.6, 0.4], [48.2, 50.4, 50.0, 49.9], change=0.05),
          figures(7, [-0.3, 0.9, -3.2, 2.6], [50.0, 51.3, 49.5, 49.2], change=0.02)]
NOMINAL = figures(0, [0.2, -4.0, 0.1, 3.7], [50.1, 49.9, 47.5, 52.0], ratio=14)


@pytest.mark.parametrize("order", [1, -1])
def test_summarize_picks_the_worst_seed_in_either_order(order):
    result = summarize(SEEDED[::order])

    assert result["iq_error_deg"] == pytest.approx(3.2)
    assert result["iq_error_signed_deg"] == pytest.approx(-3.2)
    assert result["iq_error_spacing"] == "ib_qb"
    assert result["iq_error_seed"] == 7
    assert result["iq_error_ratio"] == RATIO
    assert (result["duty_min_pct"], result["duty_min_seed"]) == (pytest.approx(48.2), 4)
    assert (result["duty_max_pct"], result["duty_max_seed"]) == (pytest.approx(51.3), 7)
    assert result["samples"] == 2
    assert result["change_max_deg"] == pytest.approx(0.05)


@pytest.mark.parametrize("position", [0, 1, 2])
def test_nominal_run_counts_for_the_worst_but_not_the_samples(position):
    runs = list(SEEDED)
    runs.insert(position, NOMINAL)
    result = summarize(runs)
    seeded_quarters = [value for run in SEEDED for value in run["quarter_deg"].values()]
    seeded_duties = [value for run in SEEDED for value in run["duty_pct"].values()]

    assert result["iq_error_deg"] == pytest.approx(4.0)
    assert result["iq_error_signed_deg"] == pytest.approx(-4.0)
    assert (result["iq_error_seed"], result["iq_error_spacing"], result["iq_error_ratio"]) == (0, "q_ib", 14)
    assert (result["duty_min_pct"], result["duty_min_seed"]) == (pytest.approx(47.5), 0)
    assert (result["duty_max_pct"], result["duty_max_seed"]) == (pytest.approx(52.0), 0)
    assert result["samples"] == 2
    assert result["quarter_sigma_deg"] == pytest.approx(np.std(seeded_quarters))
    assert result["duty_sigma_pct"] == pytest.approx(np.std(seeded_duties))


def test_nominal_runs_alone_have_no_spread():
    result = summarize([NOMINAL])

    assert result["samples"] == 0
    assert math.isnan(result["quarter_sigma_deg"])
    assert math.isnan(result["duty_sigma_pct"])


def test_summarize_fails_on_a_nan_duty_in_the_nominal_run():
    broken = figures(0, [0.2, -0.4, 0.1, 0.3], [math.nan, 50.0, 50.0, 50.0])

    with pytest.raises(MeasureError):
        summarize([broken, *SEEDED])


def test_summarize_fails_on_a_nan_seeded_figure():
    broken = figures(5, [0.2, math.nan, 0.1, 0.3], [50.0, 50.0, 50.0, 50.0])

    with pytest.raises(MeasureError, match="seed 5 at ratio 18 is not finite"):
        summarize([*SEEDED, broken])


def test_nothing_to_summarize_fails():
    with pytest.raises(MeasureError, match="no runs"):
        summarize([])
    with pytest.raises(MeasureError, match="no quarter errors"):
        worst_quarter({})


# Garbled input

@pytest.mark.parametrize("column", ["time", "v(yq)", "v(yqb)"])
def test_missing_column_fails(column):
    table = phase_table()
    del table[column]

    with pytest.raises(MeasureError, match=rf"waveform has no {re.escape(column)}"):
        phase_figures(table, VDD, MAIN_START)


@pytest.mark.parametrize("column", ["time", "v(yi)", "v(yib)"])
def test_nan_fails(column):
    table = phase_table()
    table[column] = table[column].copy()
    table[column][len(table[column]) // 2] = math.nan

    with pytest.raises(MeasureError, match="non-finite"):
        phase_figures(table, VDD, MAIN_START)


def test_time_that_does_not_rise_fails():
    table = phase_table()
    time = table["time"].copy()
    time[500], time[501] = time[501], time[500]
    table["time"] = time

    with pytest.raises(MeasureError, match="time must rise strictly"):
        phase_figures(table, VDD, MAIN_START)


def test_waveform_cut_short_fails():
    # yi has rises from 1, 2 and 3 periods on, yqb only from 1.75 and 2.75
    table = cut(phase_table(), FIRST + 3.6 * PERIOD)

    with pytest.raises(MeasureError, match=r"2 rising edges of yqb in the window, 3 needed"):
        phase_figures(table, VDD, MAIN_START)
    with pytest.raises(MeasureError, match=r"1 rising edges of yi after"):
        phase_figures(cut(table, FIRST + 1.6 * PERIOD), VDD, MAIN_START)


@pytest.mark.parametrize("cycles", [0, 1, 3, -2])
def test_odd_or_too_few_cycles_fail(cycles):
    with pytest.raises(MeasureError, match="cycles must be"):
        phase_figures(phase_table(), VDD, MAIN_START, cycles=cycles)


def test_float_cycles_fail_clearly():
    with pytest.raises(MeasureError):
        phase_figures(phase_table(), VDD, MAIN_START, cycles=4.0)


# op frequency

def test_op_frequency_of_a_known_clock():
    assert op_frequency_ghz(phase_table(), VDD, MAIN_START) == pytest.approx(4.5, abs=1e-4)

    t, v = square(FIRST + np.arange(12) / 3.5e9, 1 / 7e9, step=GRID, stop=4e-9)
    assert op_frequency_ghz({"time": t, "v(op)": v}, VDD, MAIN_START, stop=2e-9) == pytest.approx(3.5, abs=1e-4)


def test_op_frequency_with_too_few_rises_fails():
    table = phase_table()
    late = FIRST + 6.9 * PERIOD

    with pytest.raises(MeasureError, match="2 rising edges of op"):
        op_frequency_ghz(table, VDD, late)
    with pytest.raises(MeasureError, match=r"waveform has no v\(op\)"):
        op_frequency_ghz({"time": table["time"]}, VDD, MAIN_START)


# Band search without ngspice

def curve(middle, gain=2.0):
    """A made-up band, straight through middle GHz at 0.35 V."""
    return [middle + gain * (vctl - 0.35) for vctl in SEARCH_POINTS]


BANDS = {band: curve(4.0 + 0.2 * (band - 5)) for band in range(3, 9)}


def test_pick_waits_for_both_neighbours():
    target = 4.05

    assert pick({}, target) is None
    assert pick({5: BANDS[5]}, target) is None
    assert pick({6: BANDS[6]}, target) is None
    assert pick({4: BANDS[4], 6: BANDS[6]}, target) is None
    assert pick({5: BANDS[5], 7: BANDS[7]}, target) is None
    assert pick({5: BANDS[5], 6: BANDS[6]}, target) is not None


@pytest.mark.parametrize("target, band, vctl", [(4.05, 5, 0.375), (4.15, 6, 0.325),
                                                (3.82, 4, 0.36), (3.92, 5, 0.31)])
def test_pick_takes_the_band_nearer_the_middle(target, band, vctl):
    found = pick({number: BANDS[number] for number in (3, 4, 5, 6, 7)}, target)

    assert found[0] == band
    assert found[1] == pytest.approx(vctl, abs=1e-9)


def test_pick_fails_when_neither_band_reaches():
    curves = {5: [3.9, 4.0, 4.05], 6: [4.3, 4.4, 4.5]}

    with pytest.raises(QuadratureError, match="neither band 5 nor 6 reaches 4.2 GHz"):
        pick(curves, 4.2)


def test_pick_takes_the_only_band_that_reaches():
    curves = {5: [3.9, 4.0, 4.05], 6: [4.1, 4.4, 4.5]}
    band, vctl = pick(curves, 4.2)

    assert band == 6
    assert vctl == pytest.approx(0.22 + 0.13 / 3, abs=1e-9)


@pytest.mark.parametrize("target, expected", [(4.1, 6), (3.9, 4), (4.0 * 1.05 ** 3, 8), (4.0 / 1.05 ** 2, 3),
                                              (4.3, 6), (3.73, 4)])
def test_next_band_moves_towards_the_target(target, expected):
    assert next_band(BANDS[5], 5, target) == expected


@pytest.mark.parametrize("target, expected", [(4.05, 6), (3.95, 4)])
def test_next_band_steps_at_least_one_band(target, expected):
    assert next_band([3.99, 4.0, 4.01], 5, target) == expected


def test_slope_is_the_gain_of_its_segment():
    uneven = [3.74, 4.0, 4.39]

    assert slope(uneven, 0.30) == pytest.approx(2.0)
    assert slope(uneven, 0.40) == pytest.approx(3.0)
    assert slope(uneven, 0.22) == pytest.approx(2.0)
    assert slope(uneven, 0.48) == pytest.approx(3.0)


def test_set_vctl_moves_against_the_error():
    assert set_vctl(0.35, 0.1, 2.0) == pytest.approx(0.30)
    assert set_vctl(0.35, -0.1, 2.0) == pytest.approx(0.40)
    assert set_vctl(0.52, 0.0, 2.0) == 0.52
    assert set_vctl(0.18, 0.0, 2.0) == 0.18


@pytest.mark.parametrize("error", [0.36, -0.36])
def test_set_vctl_outside_the_pump_limits_fails(error):
    with pytest.raises(QuadratureError, match="compliance"):
        set_vctl(0.35, error, 2.0)


# Netlist

def test_seed_zero_adds_the_copies_without_offsets():
    text = seeded_netlist(0, CELLS)

    assert text.startswith(CELLS)
    for name in quadrature.copy_names():
        assert f".subckt {name} " in text
    assert ".subckt release_mc " in text and ".subckt qtap_qb " in text
    assert "delvtrand" not in text


def test_seeded_netlist_without_the_oscillator_fails(typical):
    with pytest.raises(startup.StartupError, match="vco"):
        seeded_netlist(3, CELLS)
    assert quadrature_path.MISMATCHED[:2] == ("vco", "qdiv")


# Bench arguments

BENCH = Path(__file__).resolve().parent.parent / "benches" / "quadrature.py"


@pytest.mark.parametrize("arguments, environment, message", [
    (["--seeds", "1"], {"FABRICPLL_CORNER": "nokit"}, "unknown corner 'nokit'"),
    (["--seeds", "1"], {"SIGNOFF_DIR": "/tmp/quadrature-refused"}, "design runs only"),
    (["--no-nominal"], {"SIGNOFF_DIR": "/tmp/quadrature-refused"}, "design runs only"),
    (["--replot", "/tmp/quadrature-no-such-folder"], {}, "--replot needs --plot"),
    (["--replot", "/tmp/quadrature-no-such-folder", "--plot", "/tmp/quadrature-refused.png"], {}, "no plot from")])
def test_bench_refuses_bad_arguments_clearly(arguments, environment, message):
    import os
    import subprocess

    run = subprocess.run([sys.executable, str(BENCH), *arguments], capture_output=True, text=True,
                         env={**os.environ, **environment})

    assert run.returncode != 0
    assert message in run.stderr


# Operating points

def op_log(values, branches=("vdd#branch -1.2e-05",), tail="No. of Data Rows : 438\n"):
    rows = [f"{node:<40}{value}" for node, value in values.items()] + list(branches)
    return ("Using SPARSE 1.3 as Direct Linear Solver\n\nInitial Transient Solution\n"
            "--------------------------\n\nNode                                   Voltage\n"
            "----                                   -------\n" + "\n".join(rows) + "\n\n\n" + tail)


def test_operating_point_reads_the_nodes_and_leaves_the_branches():
    point = quadrature_path.operating_point(op_log({"vdd": "0.7", "XQDIV.N1": "0.3514", "xvco.p2": "-1.5e-03"}))

    assert point == {"vdd": 0.7, "xqdiv.n1": 0.3514, "xvco.p2": -0.0015}


@pytest.mark.parametrize("log, message", [
    ("Doing analysis at TEMP = 27\nNo. of Data Rows : 438\n", "main run's log holds no initial transient solution"),
    (op_log({}, branches=()), "table is empty"),
    (op_log({}), "table is empty"),
    (op_log({"vdd": "0.7", "xqdiv.n1": "0.35x"}), r"garbled line: 'xqdiv.n1 +0.35x'"),
    (op_log({"vdd": "0.7", "xqdiv.n1": ""}), "garbled line: 'xqdiv.n1'"),
    (op_log({"vdd": "0.7", "xqdiv.n1": "0.35 0.36"}), "garbled line"),
    (op_log({"vdd": "0.7", "xqdiv.n1": "nan"}), "gives xqdiv.n1 as nan")])
def test_missing_or_garbled_operating_point_fails(log, message):
    with pytest.raises(QuadratureError, match=message):
        quadrature_path.operating_point(log, "main run")


# Starts of the later runs

def path_table(target_ghz, count=COUNT):
    """op at target_ghz and the four outputs at half its rate in quarter steps."""
    period = 2 / (target_ghz * 1e9)
    stop = FIRST + (count + 1) * period
    table = {}
    for index, phase in enumerate(PHASES):
        t, table[f"v(y{phase})"] = square(FIRST + period * (index / 4 + np.arange(count)), period / 2,
                                          step=GRID, stop=stop)
    _, table["v(op)"] = square(FIRST + period / 2 * np.arange(2 * count), period / 4, step=GRID, stop=stop)
    table["time"] = t
    return table


def nodesets(deck):
    return dict(re.findall(r"v\(([^)]+)\)=(\S+)", "\n".join(line for line in deck.splitlines()
                                                           if line.startswith(".nodeset"))))


def test_later_main_runs_start_from_the_first_seed_s_main_run(typical, monkeypatch, tmp_path):
    # each run's log gives xqdiv.n1 a value of its own, so every deck's .nodeset names its source
    decks, tables, marks = {}, {}, {}

    def fake_run(deck, folder, name):
        folder = Path(folder)
        key = f"{folder.name}/{name}"
        decks[key] = deck
        ratio = int(re.search(r"ratio (\d+)", deck.splitlines()[0]).group(1)) if name == "main" else RATIO
        tables[folder / (quadrature_path.TABLE if name == "main" else quadrature_path.PROBE_TABLE)] = \
            path_table(TARGETS[ratio])
        marks[key] = f"0.{len(marks) + 101}"
        return op_log({"vdd": "0.7", "xqdiv.n1": marks[key]})

    monkeypatch.setattr(quadrature_path.spice, "run", fake_run)
    monkeypatch.setattr(quadrature_path.spice, "read_table", lambda path: tables[Path(path)])
    picks = {ratio: {"band": band, "vctl": 0.35, "gain_ghz_per_v": 2.0} for ratio, band in ((18, 8), (14, 3))}
    runs = quadrature_path.run_all(tmp_path, picks, VDD, seeds=(1, 2, 3), ratios=(18, 14), report=lambda line: None)

    assert [(run["seed"], run["ratio"], run["main_runs"]) for run in runs] == [(1, 18, 1), (2, 18, 1), (3, 18, 1),
                                                                             (0, 14, 1)]
    assert not any("operating_points" in run for run in runs)
    assert "v(xqdiv.n1)" not in decks["seed1/probe"]
    assert nodesets(decks["seed1/main"])["xqdiv.n1"] == marks["seed1/probe"]
    for seed in (2, 3):
        assert nodesets(decks[f"seed{seed}/probe"])["xqdiv.n1"] == marks["seed1/probe"]
        assert nodesets(decks[f"seed{seed}/main"])["xqdiv.n1"] == marks["seed1/main"]
    assert nodesets(decks["nominal_r14/main"])["xqdiv.n1"] == marks["seed1/main"]
    assert marks["seed1/main"] != marks["seed1/probe"]

    # driven and .ic-held nodes take no .nodeset
    assert "vdd" not in nodesets(decks["seed2/main"])
    assert "i" not in nodesets(decks["seed2/main"])


def test_a_main_run_without_an_operating_point_stops_the_bench(typical, monkeypatch, tmp_path):
    def fake_run(deck, folder, name):
        return "Doing analysis at TEMP = 27\n" if name == "main" else op_log({"vdd": "0.7", "xqdiv.n1": "0.35"})

    monkeypatch.setattr(quadrature_path.spice, "run", fake_run)
    monkeypatch.setattr(quadrature_path.spice, "read_table", lambda path: path_table(TARGETS[RATIO]))
    picks = {RATIO: {"band": 8, "vctl": 0.35, "gain_ghz_per_v": 2.0}}

    with pytest.raises(QuadratureError, match="main run's log holds no initial transient solution"):
        quadrature_path.run_all(tmp_path, picks, VDD, seeds=(1, 2), ratios=(RATIO,), report=lambda line: None)


# Band search decks

def test_band_deck_saves_exactly_what_it_writes(typical):
    lines = quadrature_path.search_deck([3, 8], VDD).splitlines()
    saves = [line.split()[1:] for line in lines if line.split()[:1] == ["save"]]
    written = {vector for line in lines if line.startswith("wrdata") for vector in line.split()[2:]}

    assert len(saves) == 1
    assert sorted(saves[0]) == sorted(written) == ["i(vdd)", "i(vddo)", "v(op)"]
    assert lines.index(".control") < next(i for i, line in enumerate(lines) if line.startswith("save")) \
        < next(i for i, line in enumerate(lines) if line.startswith("tran"))
    assert sum(line.startswith("wrdata band") for line in lines) == 2


def test_search_runs_the_deck_that_saves_only_what_it_writes(typical, monkeypatch, tmp_path):
    decks = []

    def fake_run(deck, folder, name):
        decks.append(deck)
        raise quadrature_path.spice.SpiceError("stopped here")

    monkeypatch.setattr(quadrature_path.spice, "run", fake_run)
    with pytest.raises(quadrature_path.spice.SpiceError, match="stopped here"):
        quadrature_path.search(tmp_path, VDD, (RATIO,), report=lambda line: None)

    assert decks == [quadrature_path.search_deck([quadrature_path.FIRST_GUESS[RATIO]], VDD)]


def test_a_run_that_saves_nothing_fails():
    with pytest.raises(QuadratureError, match="must save"):
        quadrature_path.save_line([])
