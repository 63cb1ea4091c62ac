import numpy as np
import pytest

from fabricpll import wincmp
from fabricpll.wincmp import WindowError, falling_ramp, falling_trips, for_fit, rising_trips, summarize, trip

SUPPLY = 0.7


def sweep(hi_on, lo_off, supply=SUPPLY, step=0.5e-3):
    """An upward DC sweep with hi stepping up at hi_on and lo stepping down at lo_off."""
    volts = np.arange(0.15, 0.55 + step / 2, step)
    hi = np.where(volts >= hi_on, supply, 0.0)
    lo = np.where(volts >= lo_off, 0.0, supply)
    return volts, hi, lo


def ramp(hi_off, lo_on, supply=SUPPLY, rate=0.2e6, start=0.55, stop=0.20, step=20e-12):
    """A down-ramp in time with hi falling at hi_off and lo rising at lo_on, both over 2 mV."""
    time = np.arange(0.0, (start - stop) / rate, step)
    vctl = start - rate * time
    hi = supply * np.clip((vctl - hi_off) / 2e-3 + 0.5, 0, 1)
    lo = supply * np.clip((lo_on - vctl) / 2e-3 + 0.5, 0, 1)
    return time, vctl, hi, lo


# Trips from known waveforms

def test_rising_trips_read_where_the_outputs_switch():
    hi_on, lo_off = rising_trips(*sweep(0.4567, 0.2583), SUPPLY)
    assert hi_on == pytest.approx(0.4567, abs=0.3e-3)
    assert lo_off == pytest.approx(0.2583, abs=0.3e-3)


def test_falling_trips_read_the_half_supply_crossing():
    hi_off, lo_on = falling_trips(*ramp(0.4391, 0.2317), SUPPLY)
    assert hi_off == pytest.approx(0.4391, abs=1e-5)
    assert lo_on == pytest.approx(0.2317, abs=1e-5)


def test_trip_reads_a_crossing_between_points():
    axis = np.array([0.0, 1.0, 2.0, 3.0])
    vctl = np.array([0.40, 0.41, 0.42, 0.43])
    wave = np.array([0.0, 0.1, 0.5, 0.7])
    # 0.35 lies five eighths of the way from 0.1 to 0.5
    assert trip(axis, vctl, wave, 0.35, "rise") == pytest.approx(0.41625)


@pytest.mark.parametrize("hi, lo", [("fall", "fall"), ("rise", "rise")], ids=["hi swapped", "lo swapped"])
def test_rising_trips_fail_on_a_swapped_edge(hi, lo):
    volts, up, down = sweep(0.46, 0.26)
    waves = {"hi": up if hi == "rise" else SUPPLY - up, "lo": down if lo == "fall" else SUPPLY - down}
    with pytest.raises(WindowError, match="does not run"):
        rising_trips(volts, waves["hi"], waves["lo"], SUPPLY)


def test_falling_trips_fail_when_the_top_is_not_settled():
    time, vctl, hi, lo = ramp(0.44, 0.23)
    with pytest.raises(WindowError, match="top"):
        falling_trips(time, vctl, np.zeros_like(hi), lo, SUPPLY)


def test_a_chattering_output_fails():
    volts, hi, lo = sweep(0.46, 0.26)
    hi[(volts > 0.47) & (volts < 0.48)] = 0.0
    with pytest.raises(WindowError, match="found 2"):
        rising_trips(volts, hi, lo, SUPPLY)


@pytest.mark.parametrize("change", ["nan", "short", "backwards"])
def test_garbled_runs_fail(change):
    volts, hi, lo = sweep(0.46, 0.26)
    if change == "nan":
        hi = hi.copy()
        hi[100] = np.nan
    elif change == "short":
        volts, hi, lo = volts[:1], hi[:1], lo[:1]
    else:
        volts = volts[::-1]
    with pytest.raises(WindowError):
        rising_trips(volts, hi, lo, SUPPLY)


# Figures from both supply ends

def trips(low=(0.436, 0.418, 0.268, 0.294, 0.342), high=(0.450, 0.431, 0.274, 0.302, 0.354)):
    return {0.665: low, 0.735: high}


def test_summary_of_known_trips():
    figures = summarize(trips())
    assert figures["win_hi_on_665mv_v"] == pytest.approx(0.436)
    assert figures["win_lo_on_735mv_v"] == pytest.approx(0.274)
    assert figures["lpf_preset_735mv_v"] == pytest.approx(0.354)
    assert figures["win_hi_hyst_665mv_mv"] == pytest.approx(18.0)
    assert figures["win_lo_hyst_735mv_mv"] == pytest.approx(28.0)
    assert figures["win_hi_max_v"] == pytest.approx(0.450)
    assert figures["win_lo_min_v"] == pytest.approx(0.268)
    assert figures["win_hyst_min_mv"] == pytest.approx(18.0)
    # hi on moves most, up with vdd
    assert figures["win_supply_shift_mv"] == pytest.approx(14.0)


def test_hysteresis_keeps_its_sign():
    # a comparator whose falling trip lies above its rising one
    figures = summarize(trips(low=(0.436, 0.440, 0.268, 0.294, 0.342)))
    assert figures["win_hi_hyst_665mv_mv"] == pytest.approx(-4.0)
    assert figures["win_hyst_min_mv"] == pytest.approx(-4.0)


@pytest.mark.parametrize("first, second", [((0.470, 0.226), (0.450, 0.236)), ((0.450, 0.236), (0.470, 0.226))])
def test_worst_trips_in_either_order(first, second):
    low = (first[0], first[0] - 0.02, first[1], first[1] + 0.02, 0.35)
    high = (second[0], second[0] - 0.02, second[1], second[1] + 0.02, 0.35)
    figures = summarize(trips(low, high))
    assert figures["win_hi_max_v"] == pytest.approx(0.470)
    assert figures["win_lo_min_v"] == pytest.approx(0.226)


@pytest.mark.parametrize("hi_hyst, lo_hyst, expected", [(0.012, 0.020, 12.0), (0.020, 0.012, 12.0)])
def test_smallest_hysteresis_in_either_comparator(hi_hyst, lo_hyst, expected):
    low = (0.46, 0.46 - hi_hyst, 0.24, 0.24 + lo_hyst, 0.35)
    assert summarize(trips(low=low))["win_hyst_min_mv"] == pytest.approx(expected)


@pytest.mark.parametrize("move, expected", [(+0.009, 9.0), (-0.009, -9.0)])
def test_supply_shift_keeps_the_sign_of_the_largest_move(move, expected):
    low = (0.45, 0.43, 0.24, 0.26, 0.35)
    high = (0.45 + move, 0.43 + 0.004, 0.24 - 0.002, 0.26, 0.36)
    assert summarize(trips(low, high))["win_supply_shift_mv"] == pytest.approx(expected)


@pytest.mark.parametrize("values", [(0.46, 0.44, np.nan, 0.26, 0.35), (0.46, 0.44, 0.24, 0.26), ()])
def test_summary_fails_on_garbled_trips(values):
    with pytest.raises(WindowError):
        summarize({0.665: values})
    with pytest.raises(WindowError):
        summarize({})


# The fit's inputs

def test_fit_takes_the_supply_end_or_the_mean():
    figures = summarize(trips())
    low = for_fit(figures, 0.665)
    assert low == {"win_hi_on_v": pytest.approx(0.436), "win_hi_off_v": pytest.approx(0.418),
                   "win_lo_on_v": pytest.approx(0.268), "win_lo_off_v": pytest.approx(0.294),
                   "lpf_preset_v": pytest.approx(0.342)}
    assert for_fit(figures, 0.735)["win_hi_on_v"] == pytest.approx(0.450)
    assert for_fit(figures, 0.70)["lpf_preset_v"] == pytest.approx(0.348)


def test_fit_fails_beyond_the_supply_ends_or_without_a_figure():
    figures = summarize(trips())
    with pytest.raises(WindowError, match="outside"):
        for_fit(figures, 0.80)
    del figures["win_lo_off_735mv_v"]
    with pytest.raises(WindowError, match="lack"):
        for_fit(figures, 0.70)


def test_fit_builds_from_the_window_run():
    from fabricpll.model import fit as model_fit

    base = model_fit.nominal()
    held = for_fit(summarize(trips()), 0.665)
    table = {"vctl": list(base.bands[0].vctl),
             "freq_ghz": {band: [f / 1e9 for f in law.hz] for band, law in base.bands.items()}}
    currents = {f"cp_{side}_r{ratio}_{round(v * 1000)}mv_ua": 20.0 for side in ("up", "dn")
                for ratio in (14, 16, 18) for v in (0.18, 0.22, 0.35, 0.48, 0.52)}
    currents["cp_idle_leak_na"] = 0.0
    fit = model_fit.build("typical", 0.665, table, currents, preset=held, window=held)
    assert fit.window == (pytest.approx(0.436), pytest.approx(0.268))
    assert fit.window_hysteresis == pytest.approx(0.022)
    assert fit.preset_vctl == pytest.approx(0.342)
    assert not any("window" in note or "preset" in note for note in fit.notes)


# The down-ramp

def test_ramp_searches_below_each_rising_trip():
    points = falling_ramp((0.45, 0.29), top=0.55, search=0.04, rate=0.2e6, fast=20e6)
    volts = [v for _, v in points]
    times = [t for t, _ in points]
    assert volts[0] == volts[1] == 0.55
    assert np.all(np.diff(volts) <= 0) and np.all(np.diff(times) > 0)
    # slow through 0.4495 to 0.4095 and 0.2895 to 0.2495
    slow = [(a, b) for (ta, a), (tb, b) in zip(points, points[1:]) if b < a and (a - b) / (tb - ta) < 1e6]
    assert slow == [(pytest.approx(0.4495), pytest.approx(0.4095)), (pytest.approx(0.2895), pytest.approx(0.2495))]


def test_ramp_merges_overlapping_searches():
    points = falling_ramp((0.45, 0.43), top=0.55, search=0.04, rate=0.2e6, fast=20e6)
    slow = [(a, b) for (ta, a), (tb, b) in zip(points, points[1:]) if b < a and (a - b) / (tb - ta) < 1e6]
    assert slow == [(pytest.approx(0.4495), pytest.approx(0.3895))]


def test_ramp_needs_room_below_its_top():
    with pytest.raises(WindowError, match="no room"):
        falling_ramp((0.56, 0.29), top=0.55)
    with pytest.raises(WindowError, match="no rising trip"):
        falling_ramp(())


def test_search_check_rejects_a_trip_outside_its_band():
    wincmp.check_search("hi", 0.45, 0.43)
    with pytest.raises(WindowError, match="outside"):
        wincmp.check_search("hi", 0.45, 0.45)
    with pytest.raises(WindowError, match="outside"):
        wincmp.check_search("lo", 0.29, 0.24)


def test_decks_apply_the_mismatch_and_the_supply(typical):
    cells, offsets = wincmp.mismatched(seed=1)
    again, _ = wincmp.mismatched(seed=1)
    other, _ = wincmp.mismatched(seed=2)
    assert cells == again and cells != other
    assert {name.split(".")[0] for name in offsets} == {"wincmp", "lpf"}
    deck = wincmp.rising_deck(cells, 0.735)
    assert "vdd vdd 0 0.735" in deck and "delvtrand=" in deck
    assert "{vdd}" not in deck
    assert "dc vpre 0.665 0.665" in wincmp.preset_deck(cells, 0.665)


def test_a_sweep_stopped_on_a_fold_runs_again_on_a_shifted_grid(monkeypatch, tmp_path, typical):
    starts = []

    def run(text, folder, name):
        start = float(text.split("dc vc ")[1].split()[0])
        starts.append(start)
        if len(starts) < fails + 1:
            raise wincmp.spice.SpiceError("ngspice log: doAnalyses: DC:  Timestep too small")
        return ""

    def read_table(path):
        volts, hi, lo = sweep(0.46, 0.26)
        return {"v-sweep": volts + starts[-1] - 0.15, "v(hi)": hi, "v(lo)": lo}

    monkeypatch.setattr(wincmp.spice, "run", run)
    monkeypatch.setattr(wincmp.spice, "read_table", read_table)
    fails = 1
    (hi_on, lo_off), reruns = wincmp.rising_run(tmp_path, "", SUPPLY)
    assert reruns == 1
    assert starts == [pytest.approx(0.10), pytest.approx(0.10 + wincmp.SWEEP_STEP / 3, abs=1e-6)]
    assert hi_on == pytest.approx(0.46 + starts[-1] - 0.15, abs=0.3e-3)
    starts.clear()
    fails = 3
    with pytest.raises(wincmp.spice.SpiceError):
        wincmp.rising_run(tmp_path, "", SUPPLY)
    assert len(starts) == 3


def test_a_ramp_that_stops_runs_again_with_a_smaller_step(monkeypatch, tmp_path, typical):
    steps = []

    def run(text, folder, name):
        steps.append(float(text.split("tran 1p ")[1].split()[2]))
        if len(steps) < 2:
            raise wincmp.spice.SpiceError("ngspice log: doAnalyses: TRAN:  Timestep too small")
        return ""

    monkeypatch.setattr(wincmp.spice, "run", run)
    decks = [wincmp.falling_deck("", SUPPLY, (0.46, 0.26), step) for step in wincmp.MAX_STEPS]
    assert wincmp.run_first(decks, tmp_path, "falling") == 1
    assert steps == [pytest.approx(20e-12), pytest.approx(10e-12)]
