import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from fabricpll import bands
from fabricpll.bands import BandError, band_figures, derive, lock_point, spice_cpu

POINTS = [0.18, 0.22, 0.35, 0.48, 0.52]
VDD = 0.7


def plan(count=16, gain=1.6):
    """Band k runs 2.5 + 0.25 k GHz at 0.22 V and rises by gain GHz/V."""
    return {k: [2.5 + 0.25 * k + gain * (v - 0.22) for v in POINTS] for k in range(count)}


def run_table(periods_ps, vdd=VDD, step=0.5e-12, supply_ma=2.0, points=None, band=None):
    """A square op whose period changes at each vctl step, and a steady supply current."""
    rows = bands.schedule(points or POINTS[:len(periods_ps)], band)
    t = np.arange(0.0, rows[-1][2] + 50e-12, step)
    phase = np.zeros_like(t)
    for index, (change, start, stop) in enumerate(rows):
        period = periods_ps[index] * 1e-12
        inside = t >= change
        phase[inside] = (t[inside] - t[inside][0]) / period
    op = np.where(np.sin(2 * np.pi * phase) > 0, vdd, 0.0)
    return {"time": t, "v(op)": op, "i(vddo)": np.full_like(t, -supply_ma * 1e-3),
            "i(vdd)": np.full_like(t, -0.3e-3)}


def test_derive_known_plan():
    result = derive(plan(), POINTS)
    assert result["vco_fmin_ghz"] == pytest.approx(2.5)
    assert result["vco_fmax_ghz"] == pytest.approx(2.5 + 3.75 + 1.6 * 0.26)
    assert result["kvco_ghz_per_v"][7] == pytest.approx(1.6)
    # overlap: (span - step) / span = (0.416 - 0.25) / 0.416
    assert result["band_overlap_pct"] == pytest.approx(39.90, abs=0.01)
    assert result["step_ghz"][5] == pytest.approx(0.25)
    # 3.5 GHz: band 3 at 0.22 + 0.25 / 1.6 is nearest the middle
    assert result["search"][14] == {"band": 3, "vctl": pytest.approx(0.22 + 0.25 / 1.6)}
    assert result["search"][18]["band"] == 7


@pytest.mark.parametrize("weak", [1, 13])
def test_derive_worst_overlap_either_end(weak):
    table = plan()
    table[weak + 1] = [f + 0.1 for f in table[weak + 1]]
    result = derive(table, POINTS)
    assert result["band_overlap_pct"] == pytest.approx((0.416 - 0.35) / 0.416 * 100, abs=0.01)


@pytest.mark.parametrize("steep", [0, 15])
def test_derive_kvco_range_either_end(steep):
    table = plan()
    table[steep] = [2.5 + 0.25 * steep + 2.0 * (v - 0.22) for v in POINTS]
    result = derive(table, POINTS)
    assert result["kvco_max_ghz_per_v"] == pytest.approx(2.0)
    assert result["kvco_min_ghz_per_v"] == pytest.approx(1.6)


def test_derive_rejects_garbled():
    table = plan()
    table[4] = [3.5, 3.6, 3.55, 3.9, 4.0]
    with pytest.raises(BandError, match="monotonic"):
        derive(table, POINTS)
    table = plan()
    table[4] = table[4][:-1]
    with pytest.raises(BandError, match="expected"):
        derive(table, POINTS)
    table = plan()
    table[4][2] = float("nan")
    with pytest.raises(BandError):
        derive(table, POINTS)
    with pytest.raises(BandError, match="no band reaches"):
        derive(plan(count=2), POINTS)
    with pytest.raises(BandError):
        derive({}, POINTS)


def test_lock_point():
    curve = [3.0, 3.1, 3.5, 3.9, 4.0]
    assert lock_point(curve, POINTS, 3.7) == pytest.approx(0.415)
    assert lock_point(curve, POINTS, 4.1) is None
    assert lock_point(curve, POINTS, 2.9) is None
    with pytest.raises(BandError):
        lock_point([4.0, 3.9, 3.5, 3.1, 3.0], POINTS, 3.7)
    with pytest.raises(BandError):
        lock_point(curve[:3], POINTS, 3.7)


def test_band_figures_known_periods():
    periods = [400.0, 380.0, 330.0, 290.0, 280.0]
    freqs, powers = band_figures(run_table(periods), POINTS, VDD)
    assert freqs == pytest.approx([1e3 / p for p in periods], rel=2e-3)
    assert powers == pytest.approx([1.4] * len(periods), rel=1e-6)


def test_band_figures_needs_a_whole_period_in_each_window():
    # 900 ps is longer than the 0.8 ns window, so the middle window holds one rising edge
    with pytest.raises(BandError, match="no oscillation"):
        band_figures(run_table([400.0, 380.0, 900.0, 290.0, 280.0]), POINTS, VDD)


def test_band_figures_rejects_garbled():
    table = run_table([400.0] * 5)
    with pytest.raises(BandError, match="no oscillation"):
        band_figures({**table, "v(op)": np.zeros_like(table["time"])}, POINTS, VDD)
    with pytest.raises(BandError, match="lacks"):
        band_figures({key: value for key, value in table.items() if key != "i(vddo)"}, POINTS, VDD)
    short = {key: value[: value.size // 2] for key, value in table.items()}
    with pytest.raises(BandError, match="before its last window"):
        band_figures(short, POINTS, VDD)


@pytest.mark.parametrize("name", ["time", "v(op)", "i(vddo)"])
def test_band_figures_rejects_a_nan(name):
    table = run_table([400.0] * 5)
    table[name] = table[name].copy()
    table[name][table[name].size // 2] = np.nan
    with pytest.raises(BandError, match=f"band run's {re.escape(name)} is not a finite column"):
        band_figures(table, POINTS, VDD)


def test_band_figures_rejects_a_short_column():
    table = run_table([400.0] * 5)
    table["i(vddo)"] = table["i(vddo)"][:-3]
    with pytest.raises(BandError, match="not a finite column as long as time"):
        band_figures(table, POINTS, VDD)


# Divider supply from the band runs

def test_divider_supply_is_the_mean_of_the_middle_window():
    table = run_table([400.0] * 5)
    start, stop = bands.windows(POINTS)[2]
    t = table["time"]
    # 300 uA everywhere, 350 uA inside the middle window only
    table["i(vdd)"] = np.where((t >= start) & (t <= stop), -350e-6, -300e-6)
    assert bands.divider_supply(table, POINTS) == pytest.approx(350.0, rel=2e-3)


def test_divider_supply_fails_on_a_missing_or_nan_column():
    table = run_table([400.0] * 5)
    with pytest.raises(BandError, match=r"lacks i\(vdd\)"):
        bands.divider_supply({key: value for key, value in table.items() if key != "i(vdd)"}, POINTS)
    table["i(vdd)"] = table["i(vdd)"].copy()
    table["i(vdd)"][10] = np.nan
    with pytest.raises(BandError, match="not a finite column"):
        bands.divider_supply(table, POINTS)


def test_divider_supply_fails_on_a_short_run():
    table = {key: value[: value.size // 3] for key, value in run_table([400.0] * 5).items()}
    with pytest.raises(BandError, match="before its middle window"):
        bands.divider_supply(table, POINTS)


@pytest.mark.parametrize("supplies, step", [
    ({0: 300.0, 1: 311.0, 2: 320.0, 3: 332.0}, 9.0),
    ({3: 332.0, 2: 320.0, 1: 311.0, 0: 300.0}, 9.0),
    ({0: 300.0, 1: 420.0, 2: 303.0, 3: 315.0}, -117.0),
    ({0: 300.0, 1: 311.0, 5: 100.0}, 11.0),
])
def test_divider_step_is_the_smallest_rise_between_neighbouring_bands(supplies, step):
    assert bands.divider_step(supplies) == pytest.approx(step)


def test_divider_step_needs_two_neighbouring_bands():
    assert bands.divider_step({4: 300.0}) is None
    assert bands.divider_step({4: 300.0, 9: 200.0}) is None


def test_spice_cpu_counts_children():
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    subprocess.run([sys.executable, "-c", "import time\nend = time.process_time() + 0.3\n"
                    "while time.process_time() < end: pass"], check=True)
    assert 0.25 < spice_cpu(started) < 5.0


def test_start_state_is_differential():
    state = bands.start_state(VDD)
    assert sorted(state) == sorted(bands.ring_nodes())
    for k in range(1, 5):
        assert state[f"ra{k}"] + state[f"rb{k}"] == pytest.approx(VDD)
    for k in range(1, 4):
        assert state[f"ra{k}"] != state[f"ra{k + 1}"]


def test_schedule_waits_longer_after_a_large_step():
    rows = bands.schedule([0.18, 0.22, 0.35, 0.48, 0.52, 0.35])
    expected_ns = [(0.0, 0.8, 1.6), (1.6, 1.9, 2.7), (2.7, 3.4, 4.2), (4.2, 4.9, 5.7),
                   (5.7, 6.0, 6.8), (6.8, 7.5, 8.3)]
    assert np.array(rows) * 1e9 == pytest.approx(np.array(expected_ns), abs=1e-9)
    wave, stop = bands.vctl_wave([0.18, 0.22, 0.35])
    assert wave == "0 0.18 1.6e-09 0.18 1.62e-09 0.22 2.7e-09 0.22 2.72e-09 0.35"
    assert stop == pytest.approx(4.2e-9)


# The blocks bench's short plan

def test_short_plan_holds_two_periods_at_each_bands_floor():
    assert bands.plan() == (bands.START, bands.WINDOW_TIME)
    start, window = bands.plan(0)
    assert start == pytest.approx(0.4e-9)
    assert window == pytest.approx(0.8e-9)
    # band 15 may run as slow as 2.5 GHz x 1.04^15 = 4.50 GHz
    assert bands.plan(15)[1] == pytest.approx(2 / 4.502e9, rel=1e-3)
    rows = bands.schedule([0.18, 0.22, 0.35], band=15)
    window = bands.plan(15)[1]
    expected = [(0.0, 0.4e-9, 0.4e-9 + window)]
    expected.append((expected[-1][2], expected[-1][2] + 0.3e-9, expected[-1][2] + 0.3e-9 + window))
    expected.append((expected[-1][2], expected[-1][2] + 0.7e-9, expected[-1][2] + 0.7e-9 + window))
    assert np.array(rows) == pytest.approx(np.array(expected), abs=1e-15)


def test_short_plan_reads_known_periods():
    # band 12 at 4.0 GHz: its 0.50 ns windows hold two periods of 240 ps and more
    periods = [240.0, 235.0, 215.0, 200.0, 196.0]
    freqs, _ = band_figures(run_table(periods, band=12, step=0.1e-12), POINTS, VDD, band=12)
    assert freqs == pytest.approx([1e3 / p for p in periods], rel=1e-3)
    table = run_table(periods, band=12)
    assert bands.divider_supply(table, POINTS, band=12) == pytest.approx(300.0, rel=1e-6)


def test_short_plan_fails_on_a_band_below_its_floor():
    # 300 ps at band 12 is slower than its floor, and a 0.50 ns window may hold one edge
    with pytest.raises(BandError, match="slower than the window allows"):
        band_figures(run_table([240.0, 235.0, 300.0, 200.0, 196.0], band=12), POINTS, VDD, band=12)


def test_short_deck_gives_each_band_its_own_plan(typical):
    text = bands.deck([0, 15], POINTS, VDD, short=True)
    waves = re.findall(r"^alter vctl pwl = \[ (.*) \]$", text, flags=re.M)
    stops = [float(value) for value in re.findall(r"^tran 1p (\S+) ", text, flags=re.M)]
    assert waves == [bands.vctl_wave(POINTS, band)[0] for band in (0, 15)]
    assert stops == pytest.approx([bands.vctl_wave(POINTS, band)[1] + bands.TAIL for band in (0, 15)], rel=1e-3)
    assert stops[1] < stops[0]
    assert "alter vctl" not in bands.deck([0, 15], POINTS, VDD)


def test_a_band_below_its_floor_runs_again_on_the_long_plan(monkeypatch, tmp_path, typical):
    # code 12 runs at 3.3 GHz, as a band code out of order would
    periods = {11: [240.0, 235.0, 215.0, 200.0, 196.0], 12: [310.0, 305.0, 300.0, 295.0, 290.0]}
    runs = {}

    def run(text, folder, name):
        runs[Path(folder).relative_to(tmp_path).as_posix()] = (
            "alter vctl" not in text, sorted(int(b) for b in re.findall(r"^wrdata band(\d+)\.txt", text, re.M)))
        return ""

    def read_table(path):
        band = int(Path(path).stem[4:])
        long_plan, held = runs[Path(path).parent.relative_to(tmp_path).as_posix()]
        assert band in held, "each band is read from the folder of the run that holds it"
        return run_table(periods[band], band=None if long_plan else band, step=0.1e-12)

    monkeypatch.setattr(bands.spice, "run", run)
    monkeypatch.setattr(bands.spice, "read_table", read_table)
    monkeypatch.setattr(bands, "workers", lambda: 1)
    result = bands.measure_bands(tmp_path, bands=[11, 12], ratios={})
    assert runs == {".": (True, [11, 12])}
    runs.clear()
    monkeypatch.setattr(bands, "workers", lambda: 4)
    result = bands.measure_bands(tmp_path, bands=[11, 12], ratios={})
    assert runs == {"part0": (True, [11]), "part1": (True, [12])}
    runs.clear()
    result = bands.measure_bands(tmp_path, bands=[11, 12], ratios={}, short=True)
    assert runs == {"part0": (False, [11]), "part1": (False, [12]), "long": (True, [12])}
    assert result["long_plan_bands"] == [12]
    assert result["freq_ghz"][12] == pytest.approx([1e3 / p for p in periods[12]], rel=1e-3)
    assert result["freq_ghz"][11] == pytest.approx([1e3 / p for p in periods[11]], rel=1e-3)


@pytest.mark.parametrize("bands_in, workers, parts", [
    (range(16), 4, [[0, 1, 2, 3], [4, 5, 6, 7], [8, 9, 10, 11], [12, 13, 14, 15]]),
    ([3, 4, 5, 6, 7], 4, [[3, 4], [5], [6], [7]]),
    ([5], 4, [[5]]),
    (range(16), 1, [list(range(16))])])
def test_band_runs_split_into_groups_of_consecutive_bands(bands_in, workers, parts):
    assert bands.groups(bands_in, workers) == parts


@pytest.mark.parametrize("bands_in, workers", [([], 4), ([1, 2], 0)])
def test_band_groups_refuse_no_band_or_no_worker(bands_in, workers):
    with pytest.raises(BandError):
        bands.groups(bands_in, workers)


@pytest.mark.parametrize("text, cores, spare", [
    ("8.03 9.58 7.50 9/204 11308\n", 8, 0),      # eight others running: none spare
    ("10.6 10.1 8.66 12/230 1200\n", 8, 0),
    ("6.00 6.00 6.00 6/180 900\n", 8, 3),        # five others: three spare
    ("0.10 0.20 0.30 1/150 77\n", 8, 8)])        # this one alone
def test_spare_cores_count_the_runnable_tasks_but_this_one(tmp_path, text, cores, spare):
    path = tmp_path / "loadavg"
    path.write_text(text)
    assert bands.spare_cores(path, cores) == spare


@pytest.mark.parametrize("text", ["", "garbled\n", "0.1 0.2 0.3 x/150 7\n"])
def test_spare_cores_are_none_when_the_count_cannot_be_read(tmp_path, text):
    path = tmp_path / "loadavg"
    path.write_text(text)
    assert bands.spare_cores(path, 8) == 0
    assert bands.spare_cores(tmp_path / "missing", 8) == 0


@pytest.mark.parametrize("spare, count", [(0, 1), (1, 1), (3, 3), (4, 4), (8, 4)])
def test_band_runs_go_one_by_one_on_a_full_machine(spare, count):
    assert bands.workers(4, spare) == count
