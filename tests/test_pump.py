import numpy as np
import pytest

from fabricpll import pump
from fabricpll.measure import MeasureError
from fabricpll.pump import PumpError, cycle_charge, mismatch_pct, pulse_widths, summarize_currents, worst
from test_measure import PS, VDD, reference_edges, square
from test_measure import pump as pump_wave

UA = 1e-6


# Mismatch and worst

def test_mismatch_reads_its_sign_and_size():
    assert mismatch_pct(21 * UA, 20 * UA) == pytest.approx(4.878, abs=1e-3)
    assert mismatch_pct(20 * UA, 21 * UA) == pytest.approx(-4.878, abs=1e-3)
    assert mismatch_pct([20 * UA, 21 * UA, 19 * UA], [20 * UA, 20 * UA, 20 * UA]) \
        == pytest.approx([0.0, 4.878, -5.128], abs=1e-3)


@pytest.mark.parametrize("up, down", [
    (21 * UA, -20 * UA),
    (-21 * UA, 20 * UA),
    (0.0, 20 * UA),
    ([21 * UA, 21 * UA], [20 * UA, -0.1 * UA]),
], ids=["negative down", "negative up", "zero up", "one negative down"])
def test_mismatch_fails_on_a_wrong_sign_or_zero(up, down):
    with pytest.raises(PumpError, match="wrong sign or is zero"):
        mismatch_pct(up, down)


@pytest.mark.parametrize("up, down", [
    (np.nan, 20 * UA),
    (21 * UA, np.nan),
    ([21 * UA, np.inf], [20 * UA, 20 * UA]),
    ("high", 20 * UA),
    ([21 * UA, 21 * UA], [20 * UA] * 3),
], ids=["nan up", "nan down", "infinite up", "text", "length mismatch"])
def test_mismatch_fails_on_garbled_currents(up, down):
    with pytest.raises((PumpError, ValueError)):
        mismatch_pct(up, down)


@pytest.mark.parametrize("values, expected", [
    ([1.0, -3.0, 2.0], -3.0),
    ([2.0, -3.0, 1.0], -3.0),
    ([-1.0, 3.0, -2.0], 3.0),
    ([-2.0, 3.0, -1.0], 3.0),
    ([0.5], 0.5),
])
def test_worst_keeps_the_sign_of_the_largest_magnitude(values, expected):
    assert worst(values) == expected
    assert worst(values[::-1]) == expected


def test_worst_fails_on_nothing_or_garbage():
    with pytest.raises(PumpError, match="nothing"):
        worst([])
    with pytest.raises((PumpError, ValueError)):
        worst([1.0, np.nan, -2.0])


# Current sweep summary

VOLTS = np.round(np.arange(0.18, 0.52 + 1e-9, 0.01), 2)
ICP_UA = {14: 17.5, 16: 20.0, 18: 22.5}


def sweeps(changes=(), idle_na=None):
    """Flat sweeps at ICP_UA per ratio, then (ratio, volts, up uA, down uA) changes at single points."""
    table = {}
    for ratio, icp in ICP_UA.items():
        up = np.full(VOLTS.size, icp * UA)
        down = np.full(VOLTS.size, icp * UA)
        idle = np.full(VOLTS.size, (idle_na or {}).get(ratio, 1.0) * 1e-9)
        table[ratio] = (VOLTS.copy(), up, down, idle)
    for ratio, volts, up, down in changes:
        index = int(np.argmin(np.abs(VOLTS - volts)))
        table[ratio][1][index] = up * UA
        table[ratio][2][index] = down * UA
    return table


def test_summary_of_a_known_sweep():
    figures = summarize_currents(sweeps([(16, 0.22, 21.0, 20.0), (18, 0.48, 22.0, 23.0)]))

    assert figures["cp_up_r16_220mv_ua"] == pytest.approx(21.0)
    assert figures["cp_dn_r16_220mv_ua"] == pytest.approx(20.0)
    assert figures["cp_up_r18_480mv_ua"] == pytest.approx(22.0)
    assert figures["cp_dn_r18_480mv_ua"] == pytest.approx(23.0)
    assert figures["cp_up_r14_350mv_ua"] == pytest.approx(17.5)
    assert figures["cp_dn_r14_520mv_ua"] == pytest.approx(17.5)
    assert figures["cp_icp_r14_ua"] == pytest.approx(17.5)
    assert figures["cp_icp_r16_ua"] == pytest.approx(20.0)
    assert figures["cp_icp_r18_ua"] == pytest.approx(22.5)
    assert figures["cp_mismatch_pct"] == pytest.approx(4.878, abs=1e-3)
    assert figures["cp_sign_ok"] == 1
    assert figures["cp_idle_leak_na"] == pytest.approx(1.0)
    assert len(figures) == 3 * (2 * 5 + 1) + 3


def test_pump_current_is_the_mean_of_up_and_down():
    figures = summarize_currents(sweeps([(16, 0.35, 21.0, 20.0)]))

    assert figures["cp_icp_r16_ua"] == pytest.approx(20.5)


@pytest.mark.parametrize("first, second, expected", [
    ((21.0, 20.0), (20.0, 21.5), -7.229),
    ((20.0, 21.5), (21.0, 20.0), -7.229),
    ((22.0, 20.0), (20.0, 21.5), 9.524),
    ((20.0, 21.5), (22.0, 20.0), 9.524),
])
def test_mismatch_takes_the_worst_ratio_in_either_order(first, second, expected):
    figures = summarize_currents(sweeps([(14, 0.30, *first), (18, 0.40, *second)]))

    assert figures["cp_mismatch_pct"] == pytest.approx(expected, abs=1e-3)


def test_mismatch_outside_the_window_is_left_out():
    figures = summarize_currents(sweeps([(16, 0.19, 30.0, 20.0), (16, 0.51, 20.0, 30.0),
                                         (16, 0.22, 20.0, 20.5)]))

    assert figures["cp_mismatch_pct"] == pytest.approx(-2.469, abs=1e-3)


@pytest.mark.parametrize("volts, up, down", [(0.18, 0.0, 20.0), (0.52, 20.0, -1.0), (0.52, -0.5, 20.0)])
def test_a_pump_that_fails_at_a_compliance_end_clears_the_sign_flag(volts, up, down):
    figures = summarize_currents(sweeps([(16, volts, up, down)]))

    assert figures["cp_sign_ok"] == 0


@pytest.mark.parametrize("leaks, expected", [
    ({14: 3.0, 18: -5.0}, -5.0),
    ({14: -5.0, 18: 3.0}, -5.0),
    ({14: -3.0, 18: 5.0}, 5.0),
    ({14: 5.0, 18: -3.0}, 5.0),
])
def test_idle_leak_takes_the_worst_ratio_in_either_order(leaks, expected):
    assert summarize_currents(sweeps(idle_na=leaks))["cp_idle_leak_na"] == pytest.approx(expected)


def test_summary_fails_on_a_wrong_sign_in_the_window():
    # a down sweep passed on without its sign flip
    table = sweeps()
    volts, up, down, idle = table[16]
    table[16] = (volts, up, -down, idle)
    with pytest.raises(PumpError, match="wrong sign"):
        summarize_currents(table)


def test_summary_fails_without_a_figure_point():
    table = sweeps()
    volts, up, down, idle = table[14]
    keep = ~np.isclose(volts, 0.35)
    table[14] = (volts[keep], up[keep], down[keep], idle[keep])
    with pytest.raises(PumpError, match="no point at 0.35 V"):
        summarize_currents(table)


def test_summary_fails_on_a_shifted_sweep():
    table = sweeps()
    volts, up, down, idle = table[18]
    table[18] = (volts + 0.005, up, down, idle)
    with pytest.raises(PumpError, match="no point at 0.18 V"):
        summarize_currents(table)


def test_summary_fails_on_no_sweep():
    with pytest.raises(PumpError):
        summarize_currents({})


@pytest.mark.parametrize("column", [1, 2], ids=["up", "down"])
def test_summary_fails_on_a_nan_current(column):
    table = sweeps()
    table[16][column][10] = np.nan
    with pytest.raises((PumpError, ValueError)):
        summarize_currents(table)


# Sweep files

def test_sweep_reads_the_current_into_out(tmp_path):
    path = tmp_path / "up.txt"
    path.write_text(" v-sweep i(vsense)\n 0.18 -2.1e-05\n 0.19 -2.0e-05\n 0.20 1.5e-05\n")
    volts, current = pump._sweep(path)

    assert volts == pytest.approx([0.18, 0.19, 0.20])
    assert current == pytest.approx([21e-6, 20e-6, -15e-6])


def test_sweep_fails_on_a_missing_column_or_a_single_point(tmp_path):
    path = tmp_path / "up.txt"
    path.write_text(" v-sweep i(vup)\n 0.18 -2.1e-05\n 0.19 -2.0e-05\n")
    with pytest.raises(PumpError, match="lacks i\\(vsense\\)"):
        pump._sweep(path)
    path.write_text(" v-sweep i(vsense)\n 0.18 -2.1e-05\n")
    with pytest.raises(PumpError, match="too short"):
        pump._sweep(path)


# Charge per cycle and pulse widths

def test_cycle_charge_of_known_pulses():
    # up pulses after the even edges, down pulses ending on the odd ones
    reference = reference_edges(14)
    widths = np.where(np.arange(14) % 2 == 0, 37 * PS, -52 * PS)
    t, current = pump_wave(reference, widths, current=21 * UA)
    charges = cycle_charge(t, current, reference[1], 12)

    assert charges.shape == (12,)
    assert charges / (21 * UA * PS) == pytest.approx(np.resize([-52.0, 37.0], 12), abs=0.6)


def test_cycle_charge_fails_outside_the_waveform():
    reference = reference_edges(14)
    t, current = pump_wave(reference, np.full(14, 37 * PS))
    with pytest.raises(PumpError, match="does not span"):
        cycle_charge(t, current, 0.5e-9, 3)
    with pytest.raises(PumpError, match="does not span"):
        cycle_charge(t, current, reference[1], 13)


@pytest.mark.parametrize("case", ["nan current", "time not rising", "short current"])
def test_cycle_charge_fails_on_a_garbled_waveform(case):
    reference = reference_edges(14)
    t, current = pump_wave(reference, np.full(14, 37 * PS))
    inside = int(np.searchsorted(t, reference[3]))
    if case == "nan current":
        current = np.where(np.arange(t.size) == inside, np.nan, current)
    elif case == "time not rising":
        t = t.copy()
        t[[inside, inside + 30]] = t[[inside + 30, inside]]
    else:
        current = current[:-1]
    with pytest.raises((PumpError, ValueError)):
        cycle_charge(t, current, reference[1], 10)


def test_pulse_widths_of_known_pulses():
    edges = reference_edges(6)
    t, wave = square(edges, np.resize([37 * PS, 52 * PS], 6))

    assert pulse_widths(t, wave, VDD / 2) / PS == pytest.approx(np.resize([37.0, 52.0], 6), abs=1e-3)


def test_pulse_widths_skip_part_pulses_at_either_end():
    # high from the start, then two pulses, then a rise the run ends on
    corners = [0.0, 0.3e-9, 0.32e-9, 1.0e-9, 1.02e-9, 1.06e-9, 1.08e-9, 2.0e-9, 2.02e-9, 2.1e-9, 2.12e-9,
               3.0e-9, 3.02e-9, 3.5e-9]
    levels = [VDD, VDD, 0.0, 0.0, VDD, VDD, 0.0, 0.0, VDD, VDD, 0.0, 0.0, VDD, VDD]
    t = np.arange(0.0, 3.5e-9, 0.7 * PS)
    widths = pulse_widths(t, np.interp(t, corners, levels), VDD / 2)

    assert widths / PS == pytest.approx([60.0, 100.0], abs=1e-3)


def test_pulse_widths_fail_without_a_whole_pulse():
    t = np.arange(0.0, 2e-9, PS)
    with pytest.raises(PumpError, match="no whole pulse"):
        pulse_widths(t, np.zeros_like(t), VDD / 2)
    with pytest.raises(PumpError, match="no whole pulse"):
        pulse_widths(t, np.where(t > 1e-9, VDD, 0.0), VDD / 2)


def test_pulse_widths_fail_on_a_garbled_waveform():
    t, wave = square(reference_edges(6), 37 * PS)
    with pytest.raises(MeasureError):
        pulse_widths(t, np.where(np.arange(t.size) == 100, np.nan, wave), VDD / 2)
    with pytest.raises(MeasureError):
        pulse_widths(t[:-1], wave, VDD / 2)


# Deck controls

def test_bias_lines_use_the_cell_unless_the_bench_is_asked_for():
    cells = ".SUBCKT bias vdd vss pd fast nb pb nbf\n.ends\n"

    assert "xbias vdd 0 pd fast nb pb nbf bias" in pump.bias_lines(cells)
    assert pump.bias_lines(cells, bench=True)[0] == "ibias vdd nb {10u/rscale}"
    assert pump.bias_lines(".subckt cp a b\n")[0] == "ibias vdd nb {10u/rscale}"


@pytest.mark.parametrize("ratio, s1, s0", [(14, 0.0, 0.0), (16, 0.0, 0.7), (18, 0.7, 0.0)])
def test_current_deck_selects_the_ratio(typical, ratio, s1, s0):
    lines = pump.dc_deck(ratio).splitlines()

    assert f"vs0 s0 0 {s0}" in lines
    assert f"vs1 s1 0 {s1}" in lines


def test_current_deck_fails_on_an_unknown_ratio(typical):
    with pytest.raises(KeyError):
        pump.dc_deck(15)


def test_pfd_run_needs_three_cycles(tmp_path):
    with pytest.raises(PumpError, match="three cycles"):
        pump.measure_pfd(tmp_path, 20.0, offsets=(0,), cycles=2)


def test_pump_bench_refuses_an_unknown_part(tmp_path):
    import os
    import subprocess
    import sys

    from pathlib import Path

    root = Path(__file__).resolve().parent.parent
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    run = subprocess.run([sys.executable, str(root / "benches" / "pump.py"), "pump", "nokit"], cwd=root,
                         env=environment, capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert "unknown parts nokit" in run.stderr
    assert not any(tmp_path.iterdir())
