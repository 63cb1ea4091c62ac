import dataclasses
import math
import re
from pathlib import Path

import numpy as np
import pytest

from fabricpll import settle, spice
from fabricpll.measure import MeasureError
from fabricpll.model import timedomain
from fabricpll.model.fit import nominal
from fabricpll.settle import SettleError

CASES = Path(__file__).parent / "cases"
PS = 1e-12
VDD = 0.7

# tests/cases/settle_wave.txt: refb rises every 4 ns from 10 ns (24 edges), fbb follows
# 100 ps x 0.7^k late for the first eight, then by LATE_PS; the phase gains 2e5 cycles/s
# on a 4 GHz clock, which is 50 ppm fast.
LATE_PS = [3, -7, 2, 5, -4, 1, 6, -2, 3, -1, 4, -5, 2, 8, -3, 1]


# Fit plan and deck

def test_fit_plan_steps_vctl_between_windows():
    wave, stop, windows = settle.fit_plan((0.2, 0.3, 0.4))

    assert wave == "0 0.2 2e-09 0.2 2.02e-09 0.3 3.5e-09 0.3 3.52e-09 0.4"
    assert np.array(windows) == pytest.approx(np.array([(1e-9, 2e-9), (2.5e-9, 3.5e-9), (4e-9, 5e-9)]))
    assert stop == pytest.approx(5e-9)


def test_fit_deck_reads_vtoi_current_through_a_zero_volt_source(typical):
    text = settle.fit_deck(5, settle.FIT_POINTS)

    assert "xvtoi vdd 0 nbf vctl tap vtoi\n" in text
    assert "vtap tap itune 0\n" in text
    assert "xvco vdd 0 nbf itune b0 b1 b2 b3 slow op on vco\n" in text
    assert "vb0 b0 0 0.7\nvb1 b1 0 0.0\nvb2 b2 0 0.7\nvb3 b3 0 0.0\n" in text
    assert "wrdata wave.txt v(op) v(itune) i(vtap)" in text


# Fit figures from a run

def fit_table(freqs, headers, currents, points=(0.2, 0.3, 0.4, 0.5), step=1 * PS):
    """A fit run's table: op a square wave at each window's frequency, itune and the
    current constant within each window."""
    _, stop, windows = settle.fit_plan(points)
    time = np.arange(0.0, stop + 10 * PS, step)
    op = np.zeros_like(time)
    itune = np.full_like(time, VDD - headers[0])
    current = np.full_like(time, currents[0])
    for (start, end), freq, header, amps in zip(windows, freqs, headers, currents):
        inside = (time >= start - 0.3e-9) & (time <= end)
        cycles = (time[inside] - start) * freq
        op[inside] = np.where(cycles - np.floor(cycles) < 0.5, VDD, 0.0)
        itune[inside] = VDD - header
        current[inside] = amps
    return {"time": time, "v(op)": op, "v(itune)": itune, "i(vtap)": current}


def test_fit_figures_give_each_window_its_own_values():
    freqs = [3.6e9, 3.8e9, 4.0e9, 4.2e9]
    headers = [0.298, 0.300, 0.303, 0.306]
    currents = [230e-6, 190e-6, 150e-6, 90e-6]
    figures = settle.fit_figures(fit_table(freqs, headers, currents), (0.2, 0.3, 0.4, 0.5), VDD)

    assert figures["freq"] == pytest.approx(freqs, rel=1e-3)
    assert figures["header"] == pytest.approx(headers, abs=1e-9)
    assert figures["current"] == pytest.approx(currents, rel=1e-9)
    assert list(figures["vctl"]) == [0.2, 0.3, 0.4, 0.5]


def test_fit_figures_fail_without_a_column():
    table = fit_table([4e9] * 4, [0.3] * 4, [1e-4] * 4)
    del table["i(vtap)"]
    with pytest.raises(SettleError, match="lacks i\\(vtap\\)"):
        settle.fit_figures(table, (0.2, 0.3, 0.4, 0.5), VDD)


def test_fit_figures_fail_on_a_short_run():
    table = fit_table([4e9] * 4, [0.3] * 4, [1e-4] * 4)
    keep = table["time"] < 3e-9
    with pytest.raises(SettleError, match="before its last window"):
        settle.fit_figures({name: wave[keep] for name, wave in table.items()}, (0.2, 0.3, 0.4, 0.5), VDD)


def test_fit_figures_fail_when_op_stops():
    table = fit_table([4e9] * 4, [0.3] * 4, [1e-4] * 4)
    table["v(op)"][table["time"] > 2.5e-9] = 0.0
    with pytest.raises(SettleError, match="does not oscillate at vctl 0.300"):
        settle.fit_figures(table, (0.2, 0.3, 0.4, 0.5), VDD)


# Fitted laws

def law_points(a=(150.0, -18000.0, -1e5), b=(3.93, -0.0037, -3e-7), vctl=(0.18, 0.22, 0.35, 0.48, 0.52)):
    header = np.array([0.2978, 0.2988, 0.3023, 0.3056, 0.3065])
    centre = header.mean()
    current = a[0] + a[1] * (header - centre) + a[2] * (header - centre) ** 2
    icentre = current.mean()
    freq = b[0] + b[1] * (current - icentre) + b[2] * (current - icentre) ** 2
    return {"vctl": np.array(vctl), "header": header, "current": current * 1e-6, "freq": freq * 1e9}


def test_fit_law_recovers_known_quadratics():
    fit = settle.fit_law(law_points())
    law = fit["law"]

    assert (law["a0"], law["a1"], law["a2"]) == pytest.approx((150.0, -18000.0, -1e5), rel=1e-6)
    assert (law["b0"], law["b1"], law["b2"]) == pytest.approx((3.93, -0.0037, -3e-7), rel=1e-6)
    assert (law["ulow"], law["uhigh"]) == pytest.approx((0.2978, 0.3065))
    assert law["ilow"] < law["icentre"] < law["ihigh"]
    assert fit["current_residual_ua"] < 1e-6
    assert fit["freq_residual_mhz"] < 1e-6


def test_fit_law_reports_a_residual():
    points = law_points()
    points["freq"][2] += 2e6
    fit = settle.fit_law(points)

    # a quadratic through five points takes up most of a 2 MHz bump on one of them
    assert 0.4 < fit["freq_residual_mhz"] < 0.55


def test_fit_law_fails_when_frequency_does_not_rise():
    points = law_points(b=(3.93, 0.0037, 0.0))
    with pytest.raises(SettleError, match="does not rise with vctl"):
        settle.fit_law(points)


def test_fit_law_fails_when_the_header_is_not_a_conductance():
    points = law_points()
    points["header"] = points["header"][::-1].copy()
    with pytest.raises(SettleError, match="does not fall monotonically with the header"):
        settle.fit_law(points)


@pytest.mark.parametrize("key", ["header", "current", "freq"])
def test_fit_law_fails_on_nan(key):
    points = law_points()
    points[key][1] = np.nan
    with pytest.raises(SettleError, match="non-finite"):
        settle.fit_law(points)


def test_fit_law_fails_on_too_few_points():
    points = {key: value[:3] for key, value in law_points().items()}
    with pytest.raises(SettleError, match="four or more points"):
        settle.fit_law(points)


def test_window_gain_from_the_window_ends():
    points = law_points()
    points["freq"] = np.array([3.6e9, 3.7e9, 3.9e9, 4.2e9, 4.3e9])

    assert settle.window_gain(points) == pytest.approx(0.5e9 / 0.26)


def test_window_gain_needs_both_window_ends():
    points = law_points(vctl=(0.18, 0.25, 0.35, 0.48, 0.52))
    with pytest.raises(SettleError, match="both ends of the window"):
        settle.window_gain(points)


# Start phase

def test_start_phase_moves_the_nearest_feedback_edge_later():
    # target 5.6 ns, nearest feedback 5.2 ns: 0.4 ns later at 4 GHz is 1.6 cycles less phase
    phase = settle.start_phase([5.5e-9, 9.5e-9], [1.2e-9, 5.2e-9, 9.2e-9], 4e9, 12.0)

    assert phase == pytest.approx(10.4)


def test_start_phase_moves_the_nearest_feedback_edge_earlier():
    phase = settle.start_phase([5.5e-9], [2.1e-9, 6.1e-9], 4e9, 12.0)

    assert phase == pytest.approx(14.0)


def test_start_phase_fails_without_edges():
    with pytest.raises(SettleError, match="no reference or no feedback edge"):
        settle.start_phase([5.5e-9], [], 4e9, 12.0)


@pytest.mark.parametrize("frequency", [0.0, -4e9, float("nan")])
def test_start_phase_fails_on_a_bad_frequency(frequency):
    with pytest.raises(SettleError, match="is not a frequency"):
        settle.start_phase([5.5e-9], [5.2e-9], frequency, 12.0)


# Oscillator frequency from the phase

REFERENCE = 10e-9 + 4e-9 * np.arange(20)


@pytest.mark.parametrize("ppm", [50.0, -30.0, 100.0])
def test_oscillator_error_from_a_known_phase_slope(ppm):
    time = np.linspace(0, 100e-9, 501)
    phase = 4e9 * ppm * 1e-6 * time + 7.0

    assert settle.oscillator_error_ppm(time, phase, REFERENCE, 4e9, 4e9) == pytest.approx(ppm, abs=1e-6)


def test_oscillator_error_with_the_clock_off_target():
    # a lead of zero on a 4.0004 GHz clock is 100 ppm fast of 4 GHz
    time = np.linspace(0, 100e-9, 501)

    assert settle.oscillator_error_ppm(time, np.zeros_like(time), REFERENCE, 4.0004e9, 4e9) == pytest.approx(100.0)


def test_oscillator_error_uses_only_the_last_cycles():
    time = np.linspace(0, 100e-9, 1001)
    # fast by 1000 ppm before 18 ns, then on frequency
    phase = np.where(time < 18e-9, 4e9 * 1e-3 * time, 4e9 * 1e-3 * 18e-9)

    assert settle.oscillator_error_ppm(time, phase, REFERENCE, 4e9, 4e9, cycles=16) == pytest.approx(0.0)
    assert settle.oscillator_error_ppm(time, phase, REFERENCE, 4e9, 4e9, cycles=19) > 100


def test_oscillator_error_fails_on_nan():
    time = np.linspace(0, 100e-9, 501)
    phase = np.zeros_like(time)
    phase[10] = np.nan
    with pytest.raises(SettleError, match="non-finite"):
        settle.oscillator_error_ppm(time, phase, REFERENCE, 4e9, 4e9)


def test_oscillator_error_fails_outside_the_waveform():
    time = np.linspace(0, 50e-9, 501)
    with pytest.raises(SettleError, match="outside the phase waveform"):
        settle.oscillator_error_ppm(time, np.zeros_like(time), REFERENCE, 4e9, 4e9)


def test_oscillator_error_needs_enough_reference_edges():
    time = np.linspace(0, 100e-9, 501)
    with pytest.raises(SettleError, match="17 finite reference edges"):
        settle.oscillator_error_ppm(time, np.zeros_like(time), REFERENCE[:16], 4e9, 4e9)


# Figures of a run, from the case file

def test_figures_of_the_case_wave(typical):
    figures = settle.settle_figures(spice.read_table(CASES / "settle_wave.txt"), after=5e-9)

    assert figures["start_error_ps"] == pytest.approx(100.0, abs=0.01)
    assert figures["lock_error_ps"] == pytest.approx(8.0, abs=0.01)
    assert figures["freq_error_ppm"] == pytest.approx(50.0, abs=1e-3)
    # fb edges nearest the window's ends are 100 x 0.7^7 ps and 1 ps late
    expected = (64e-9 / (64e-9 + (1 - 100 * 0.7 ** 7) * PS) - 1) * 1e6
    assert figures["fb_freq_error_ppm"] == pytest.approx(abs(expected), rel=1e-3)
    # the last error beyond 20 ps is the fifth edge, 24 ps late
    assert figures["settled_ns"] == pytest.approx(16.0, abs=0.01)


def test_figures_fail_on_a_nan_in_the_wave():
    with pytest.raises(spice.SpiceError, match="non-finite"):
        settle.settle_figures(spice.read_table(CASES / "settle_wave_nan.txt"))


def test_figures_fail_on_a_garbled_wave():
    with pytest.raises(spice.SpiceError, match="garbled"):
        settle.settle_figures(spice.read_table(CASES / "settle_wave_short_row.txt"))


def test_figures_fail_on_a_missing_wave(tmp_path):
    with pytest.raises(spice.SpiceError, match="missing waveform"):
        settle.settle_figures(spice.read_table(tmp_path / "wave.txt"))


def test_figures_fail_without_the_phase(typical):
    wave = spice.read_table(CASES / "settle_wave.txt")
    del wave["v(phase)"]
    with pytest.raises(SettleError, match="lacks v\\(phase\\)"):
        settle.settle_figures(wave, after=5e-9)


def clocks(late_ps, phase_ppm=0.0):
    """refb every 4 ns from 10 ns and fbb late by late_ps, as a run's table."""
    reference = 10e-9 + 4e-9 * np.arange(len(late_ps))
    feedback = reference + np.asarray(late_ps) * PS
    time = np.unique(np.concatenate([[0.0], reference[-1] + 3e-9 + np.zeros(1)]
                                    + [edges + offset for edges in (reference, feedback)
                                       for offset in (-10 * PS, 10 * PS, 2e-9 - 10 * PS, 2e-9 + 10 * PS)]))

    def wave(edges):
        level = np.zeros_like(time)
        for edge in edges:
            level += np.interp(time, [edge - 10 * PS, edge + 10 * PS, edge + 2e-9 - 10 * PS, edge + 2e-9 + 10 * PS],
                               [0, VDD, VDD, 0], left=0, right=0)
        return level
    return {"time": time, "v(refb)": wave(reference), "v(fbb)": wave(feedback),
            "v(phase)": 4e9 * phase_ppm * 1e-6 * time}


@pytest.mark.parametrize("late_ps", [[100, 50] + [2] * 5 + [-12] + [2] * 10,
                                     [100, 50] + [2] * 15 + [-12]])
def test_lock_error_is_the_worst_wherever_it_falls(typical, late_ps):
    figures = settle.settle_figures(clocks(late_ps), after=5e-9)

    assert figures["lock_error_ps"] == pytest.approx(12.0, abs=0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_frequency_error_is_a_magnitude_either_way(typical, sign):
    figures = settle.settle_figures(clocks([100] + [sign * 4] * 17, phase_ppm=-40 * sign), after=5e-9)

    assert figures["freq_error_ppm"] == pytest.approx(40.0, abs=1e-3)


def test_settling_run_gives_no_static_phase(typical):
    # its last cycles still carry the tail of the 100 ps step
    figures = settle.settle_figures(clocks([100] + [4] * 17), after=5e-9)

    assert not any("static" in name for name in figures)


def test_figures_fail_when_feedback_stops(typical):
    wave = clocks([100] + [2] * 17)
    wave["v(fbb)"][wave["time"] > 40e-9] = 0.0
    with pytest.raises(MeasureError, match="feedback stops"):
        settle.settle_figures(wave, after=5e-9)


# Settling deck

LAW = {"ucentre": 0.3022, "ulow": 0.2978, "uhigh": 0.3065, "a0": 152.0, "a1": -18400.0, "a2": -1e5,
       "icentre": 150.7, "ilow": 71.6, "ihigh": 231.5, "b0": 3.9248, "b1": -0.00368, "b2": -2.6e-7}


def instances(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("x")}


def test_deck_wires_the_blocks_as_the_top_level(typical):
    parts = instances(settle.settle_deck(LAW, 10.4, 50e-9))

    assert parts["xrefbuf"][1:] == ["vdd", "0", "ref", "refb", "qbuf"]
    assert parts["xfbbuf"][1:] == ["vdd", "0", "fb", "fbb", "qbuf"]
    assert parts["xpfd"][1:] == ["vdd", "0", "preset", "refb", "fbb", "up", "upb", "dn", "dnb", "pfd"]
    assert parts["xcp"][1:] == ["vdd", "0", "nb", "up", "upb", "dn", "dnb", "s0", "s1", "vctl", "cp"]
    assert parts["xlpf"][1:] == ["vdd", "0", "nb", "vctl", "preset", "lpf"]
    assert parts["xvtoi"][1:] == ["vdd", "0", "nbf", "vctl", "itune", "vtoi"]
    assert parts["xwin"][1:] == ["vdd", "0", "nb", "vctl", "hi", "lo", "wincmp"]
    assert parts["xosc"][1:5] == ["vdd", "0", "itune", "phase"]
    assert parts["xdiv"][1:5] == ["vdd", "0", "phase", "fb"]
    assert not {"vco", "qdiv", "tspc"} & {words[-1] for words in parts.values()}


def test_deck_passes_the_fitted_law_and_the_start_phase(typical):
    text = settle.settle_deck(LAW, 10.4, 50e-9)

    assert "a1=-18400 " in text and "b1=-0.00368 " in text and "fnom=4.000000e+09" in text
    assert ".ic v(phase)=10.4 v(hi)=0 v(lo)=0\n" in text
    assert "vpreset preset 0 pwl(0 0.7 4.5000e-09 0.7 4.5200e-09 0)\n" in text
    assert "vs0 s0 0 0.7\nvs1 s1 0 0.0\n" in text
    assert f"tran {settle.MAX_STEP:.4e} 5.000000e-08 0 {settle.MAX_STEP:.4e}" in text


def test_probe_deck_holds_preset(typical):
    assert "vpreset preset 0 0.7\n" in settle.settle_deck(LAW, 12.0, 10e-9, preset=False)


def test_deck_has_one_wire_load_on_each_top_level_net(typical):
    text = settle.settle_deck(LAW, 10.4, 50e-9)
    loads = re.findall(r"^Cw_(\w+) (\w+) 0 \{cwire\*cscale\}$", text, re.M)

    assert sorted(net for _, net in loads) == sorted(
        ["ref", "pd", "fast", "preset", "s0", "s1", "rl1", "rl2"])


def test_behavioural_oscillator_has_no_voltage_source_at_the_header():
    text = settle.BEHAVIOURAL.read_text()
    body = text[text.index(".subckt settle_vco"):text.index(".ends settle_vco")]

    assert not re.search(r"^V", body, re.M | re.I)
    assert re.search(r"^Bheader itune vss I=", body, re.M)
    assert "Cw_itune itune vss {cwire*cscale}" in body


# Lock start

def test_curve_deck_sweeps_vctl_into_the_behavioural_oscillator(typical):
    text = settle.curve_deck(LAW)

    assert "xvtoi vdd 0 nbf vctl itune vtoi\n" in text
    assert re.search(r"^xosc vdd 0 itune phase settle_vco fnom=4.000000e\+09 .*a1=-18400 ", text, re.M)
    assert "vphase phase 0 0\n" in text
    assert "dc vctl 0.18 0.52 0.001\n" in text
    assert not re.search(r"^x\S* .* (vco|qdiv|tspc)$", text, re.M)


def test_lock_vctl_interpolates_the_curve():
    vctl = np.linspace(0.30, 0.45, 151)
    freq = 3.9e9 + 1.8e9 * (vctl - 0.30)

    assert settle.lock_vctl(vctl, freq) == pytest.approx(0.30 + 0.1 / 1.8, abs=1e-9)


def test_lock_vctl_fails_when_the_curve_misses_the_target():
    vctl = np.linspace(0.30, 0.45, 151)
    with pytest.raises(SettleError, match="does not reach 4 GHz"):
        settle.lock_vctl(vctl, 3.5e9 + 1.8e9 * (vctl - 0.30))


def test_lock_vctl_fails_on_a_falling_curve():
    vctl = np.linspace(0.30, 0.45, 151)
    with pytest.raises(SettleError, match="does not rise"):
        settle.lock_vctl(vctl, 4.1e9 - 1.8e9 * (vctl - 0.30))


@pytest.mark.parametrize("frequency", [4.0e9, 3.9e9])
def test_lock_phase_places_the_first_rising_edge(frequency):
    # the probe's phase crosses 16 cycles at 4/f and fbb follows 80 ps later; the lock run's
    # reference comes 2.5 ns earlier than the probe's 5.52 ns, so fbb must rise at 3.12 ns
    feedback = [4 / frequency + 80 * PS, 16 / frequency + 4 / frequency + 80 * PS]
    phase = settle.lock_phase([5.52e-9, 9.52e-9], feedback, frequency, 12.0, 2.5e-9)

    assert phase == pytest.approx(16 - 4e9 * (3.12e-9 - 80 * PS))


def test_lock_phase_fails_when_fb_would_rise_before_its_place():
    with pytest.raises(SettleError, match="would not start high"):
        settle.lock_phase([8e-9], [1.08e-9], 4e9, 12.0, 2.5e-9)


def test_lock_deck_starts_with_preset_low_and_vctl_set(typical):
    text = settle.settle_deck(LAW, 3.84, 50e-9, lock=0.3879)

    assert "vpreset preset 0 0\n" in text
    assert ".ic v(phase)=3.84 v(hi)=0 v(lo)=0 v(vctl)=0.387900 v(xlpf.zero)=0.387900 " \
           "v(xpfd.qu)=0 v(xpfd.qd)=0\n" in text
    first = settle.LOCK_FIRST - 10 * PS
    assert re.search(rf"^vref refin 0 pulse\(0 0.7 {first:.6e} ", text, re.M)


# Step fallback

# as a stopped run raises it (the probe at 30 ps, fast corner)
STOP = ('ngspice exit code 1: doAnalyses: TRAN:  Timestep too small; time = 3.02029e-09, '
        'timestep = 3.75e-23: trouble with node "refmid"')


def fake_runs(monkeypatch, stops, lost=7.0):
    """settling_run replaced: each call records its folder and step and raises what stops
    gives for that step. The stopped runs' CPU reads lost."""
    calls = []

    def run(folder, law, cycles, start, step):
        calls.append((Path(folder), step))
        if step in stops:
            raise stops[step]
        return {"cpu_seconds": 100.0, "points": 1000, "step_seen": step}

    monkeypatch.setattr(settle, "settling_run", run)
    spent = iter([0.0, lost])
    monkeypatch.setattr(spice, "children_cpu", lambda: next(spent))
    return calls


def test_run_through_at_the_first_step(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, {})
    result = settle.transient(tmp_path, LAW)

    assert calls == [(tmp_path, 20e-12)]
    assert result["step"] == 20e-12 and result["stopped"] is None
    assert result["lost_cpu_seconds"] == 0.0 and result["cpu_seconds"] == 100.0


def test_stop_at_the_first_step_reruns_at_the_fallback(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, {20e-12: spice.SpiceError(STOP)})
    result = settle.transient(tmp_path, LAW)

    assert calls == [(tmp_path, 20e-12), (tmp_path / "fallback", 12e-12)]
    assert result["step"] == 12e-12 and result["step_seen"] == 12e-12
    assert result["stopped"] == ("the run at 20 ps stopped short at 3.020 ns, so the probe and the "
                                 "settling run went again at 12 ps")
    assert result["lost_cpu_seconds"] == 7.0 and result["cpu_seconds"] == 107.0


@pytest.mark.parametrize("error", [spice.SpiceError("ngspice exit code 1: singular matrix"),
                                   SettleError("Timestep too small, but not from ngspice")])
def test_other_failure_raises_without_a_second_run(monkeypatch, tmp_path, error):
    calls = fake_runs(monkeypatch, {20e-12: error})
    with pytest.raises(type(error), match=str(error)):
        settle.transient(tmp_path, LAW)
    assert calls == [(tmp_path, 20e-12)]


def test_stop_at_both_steps_raises(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, {20e-12: spice.SpiceError(STOP), 12e-12: spice.SpiceError(STOP)})
    with pytest.raises(spice.SpiceError, match="Timestep too small"):
        settle.transient(tmp_path, LAW)
    assert calls == [(tmp_path, 20e-12), (tmp_path / "fallback", 12e-12)]


def test_stop_without_a_fallback_raises(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, {20e-12: spice.SpiceError(STOP)})
    with pytest.raises(spice.SpiceError, match="Timestep too small"):
        settle.transient(tmp_path, LAW, fallback=None)
    assert calls == [(tmp_path, 20e-12)]


def test_probe_runs_at_the_step_of_its_settling_run(monkeypatch, tmp_path, typical):
    decks = []

    def run(folder, name, text):
        decks.append((Path(folder), name, re.search(r"^tran (\S+) .* 0 (\S+)$", text, re.M).groups()))
        raise spice.SpiceError(STOP)

    monkeypatch.setattr(settle.loop, "run", run)
    with pytest.raises(spice.SpiceError, match="Timestep too small"):
        settle.transient(tmp_path, LAW)
    assert decks == [(tmp_path, "probe", ("2.0000e-11", "2.0000e-11")),
                     (tmp_path / "fallback", "probe", ("1.2000e-11", "1.2000e-11"))]


def test_stop_note_leaves_out_the_words_of_a_failed_run():
    note = settle.stop_note(STOP, 30e-12, 12e-12)

    assert note == "the run at 30 ps stopped short at 3.020 ns, so the probe and the settling run went again at 12 ps"
    assert "timestep" not in note.lower() and "error" not in note.lower()


def test_stop_note_without_a_time():
    note = settle.stop_note("ngspice exit code 1: Timestep too small", 20e-12, 12e-12)

    assert note == "the run at 20 ps stopped short, so the probe and the settling run went again at 12 ps"


# Settled model state

def model_plan(**changes):
    return dataclasses.replace(nominal(), tspc_delay=0.0, min_pulse=60 * PS, **changes)


# A fb edge 1.905 ps late lets up alone put back the 10 nA the leak takes in a cycle.
@pytest.mark.parametrize("leak, offset_ps", [(10e-9, -1.905), (-10e-9, 1.905)])
def test_settled_state_carries_the_static_phase_of_the_leak(leak, offset_ps):
    fit = model_plan(leak=leak)
    vctl = fit.bands[5].vctl_for(4e9)
    state = settle.settled_state(fit, 5, vctl, 100 * PS)

    assert state["static_phase"] == pytest.approx(offset_ps * PS, abs=0.005 * PS)
    assert abs(state["change"]) < settle.MODEL_SETTLED
    # the law is anchored at vctl, so C1 settles there
    assert state["zero"] == pytest.approx(vctl, abs=1e-6)
    assert state["vctl"] == pytest.approx(vctl, abs=20e-6)


def test_settled_state_fails_before_the_tail_is_gone():
    fit = model_plan(leak=-10e-9)
    with pytest.raises(SettleError, match="has not settled in 200 cycles"):
        settle.settled_state(fit, 5, fit.bands[5].vctl_for(4e9), 100 * PS, cycles=200)


def test_settled_state_needs_room_for_two_windows():
    fit = model_plan()
    with pytest.raises(SettleError, match="too short"):
        settle.settled_state(fit, 5, fit.bands[5].vctl_for(4e9), 100 * PS, cycles=63)


def test_step_response_reads_c1_at_each_edge():
    fit = model_plan()
    vctl = fit.bands[5].vctl_for(4e9)
    response = timedomain.step_response(fit, 16, 5, vctl, 100 * PS, 40)

    # a late fb pumps up, so C1 rises, and slower than vctl on C2
    assert response["zero"].shape == (40,)
    assert response["zero"][0] > vctl
    assert response["vctl"][0] - vctl > 5 * (response["zero"][0] - vctl)


@pytest.mark.parametrize("vctl, zero", [(0.381, 0.380), (0.380, 0.381)])
@pytest.mark.parametrize("leak", [0.0, 2e-9, -2e-9])
def test_state_before_runs_the_filter_backwards(vctl, zero, leak):
    fit = model_plan(leak=leak)
    early = settle.state_before(fit, vctl, zero, 3e-9)
    loop = timedomain.Loop(fit)

    assert loop._filter(*early, leak, 3e-9) == pytest.approx((vctl, zero), abs=1e-12)


def test_state_before_with_no_leak_keeps_the_charge_and_grows_the_difference():
    fit = model_plan(leak=0.0)
    tau = fit.r * fit.c1 * fit.c2 / (fit.c1 + fit.c2)
    early_vctl, early_zero = settle.state_before(fit, 0.381, 0.380, tau)

    assert early_vctl - early_zero == pytest.approx(1e-3 * math.e, rel=1e-9)
    assert fit.c1 * early_zero + fit.c2 * early_vctl == pytest.approx(fit.c1 * 0.380 + fit.c2 * 0.381, rel=1e-12)


# Held run

def test_held_deck_sets_c1_apart_from_vctl(typical):
    text = settle.settle_deck(LAW, 3.84, 50e-9, lock=0.3879, zero=0.38781)

    assert " v(vctl)=0.387900 v(xlpf.zero)=0.387810 " in text


def held_state(static_ps=2.2):
    return {"vctl": 0.3804, "zero": 0.38041, "static_phase": static_ps * PS, "change": 0.0,
            "start_vctl": 0.38039, "start_zero": 0.38042}


@pytest.mark.parametrize("static_ps", [2.0, -3.0])
def test_held_run_starts_in_the_state_with_fb_at_the_static_phase(monkeypatch, tmp_path, typical, static_ps):
    decks = []

    def run(folder, name, text):
        decks.append((name, text))
        return {"time": np.zeros(2)}, 40.0, 5000

    monkeypatch.setattr(settle.loop, "run", run)
    frequency = 4e9
    probe = {"reference": [5.52e-9, 9.52e-9], "feedback": [4 / frequency + 80 * PS, 20 / frequency + 80 * PS],
             "frequency": frequency}
    result = settle.held_run(tmp_path, LAW, probe, held_state(static_ps))

    # as in the lock start, fbb must rise static_ps after the first refb edge at 3.02 ns
    expected = 16 - 4e9 * (3.02e-9 + static_ps * PS - 80 * PS)
    assert result["phase0"] == pytest.approx(expected)
    name, text = decks[0]
    assert name == "held"
    assert f".ic v(phase)={expected:.9g} v(hi)=0 v(lo)=0 v(vctl)=0.380390 v(xlpf.zero)=0.380420 " in text
    assert "vpreset preset 0 0\n" in text
    stop = settle.LOCK_FIRST + 30.5 * 4e-9
    assert f"tran {settle.MAX_STEP:.4e} {stop:.6e} 0 " in text


def test_held_run_stop_reruns_at_the_fallback(monkeypatch, tmp_path):
    calls = []

    def run(folder, law, probe, state, cycles, step):
        calls.append((Path(folder), step))
        if step == 20e-12:
            raise spice.SpiceError(STOP)
        return {"cpu_seconds": 40.0}

    monkeypatch.setattr(settle, "held_run", run)
    spent = iter([0.0, 3.0])
    monkeypatch.setattr(spice, "children_cpu", lambda: next(spent))
    result = settle.held_transient(tmp_path, LAW, {}, held_state())

    assert calls == [(tmp_path, 20e-12), (tmp_path / "fallback", 12e-12)]
    assert result["step"] == 12e-12 and result["stopped"]
    assert result["cpu_seconds"] == 43.0


def ramp(first_ps, last_ps, lead=14, cycles=16):
    """Edge errors: lead cycles at first_ps, then a straight line from first_ps to last_ps."""
    return [first_ps] * lead + list(np.linspace(first_ps, last_ps, cycles))


@pytest.mark.parametrize("errors_ps, static_ps, drift_ps", [
    ([2.2] * 30, 2.2, 0.0),
    (ramp(2.0, 2.6), 2.3, 0.6),
    (ramp(2.6, 2.0), 2.3, -0.6),
    (ramp(-1.0, -1.4), -1.2, -0.4),
], ids=["flat", "rising", "falling", "negative"])
def test_held_figures_from_known_edges(typical, errors_ps, static_ps, drift_ps):
    figures = settle.held_figures(clocks(errors_ps), after=5e-9)

    assert figures["static_phase"] == pytest.approx(static_ps * PS, abs=0.01 * PS)
    assert figures["drift"] == pytest.approx(drift_ps * PS, abs=0.01 * PS)
    assert figures["start_error"] == pytest.approx(errors_ps[0] * PS, abs=0.01 * PS)


def test_held_figures_judge_only_the_window(typical):
    # a large start that is gone before the window
    figures = settle.held_figures(clocks([40, 20, 10] + [1.5] * 16), after=5e-9)

    assert figures["static_phase"] == pytest.approx(1.5 * PS, abs=0.01 * PS)
    assert figures["lock_error"] == pytest.approx(1.5 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("where, worst_ps", [(15, 3.5), (28, 3.5), (3, 2.0)],
                         ids=["window start", "window end", "before the window"])
def test_held_lock_error_is_the_worst_in_the_window(typical, where, worst_ps):
    errors = [2.0] * 30
    errors[where] = -3.5
    figures = settle.held_figures(clocks(errors), after=5e-9)

    assert figures["lock_error"] == pytest.approx(worst_ps * PS, abs=0.01 * PS)


def test_held_figures_need_an_edge_before_the_window(typical):
    with pytest.raises(SettleError, match="16 edge errors"):
        settle.held_figures(clocks([2.0] * 16), after=5e-9)


def test_held_figures_fail_without_fbb(typical):
    wave = clocks([2.0] * 30)
    del wave["v(fbb)"]
    with pytest.raises(SettleError, match="lacks v\\(fbb\\)"):
        settle.held_figures(wave, after=5e-9)


def test_held_figures_fail_when_feedback_stops(typical):
    wave = clocks([2.0] * 30)
    wave["v(fbb)"][wave["time"] > 60e-9] = 0.0
    with pytest.raises(MeasureError, match="feedback stops"):
        settle.held_figures(wave, after=5e-9)


def test_held_figures_fail_on_a_garbled_wave():
    with pytest.raises(spice.SpiceError, match="garbled"):
        settle.held_figures(spice.read_table(CASES / "settle_wave_short_row.txt"))


@pytest.mark.parametrize("static_ps", [2.3, -2.3])
def test_static_phase_printed_as_a_magnitude_where_the_run_holds(static_ps):
    lines = settle.static_phase_lines({"start_error": 2.1 * PS, "lock_error": 2.5 * PS,
                                       "drift": 0.05 * PS, "static_phase": static_ps * PS})

    assert "static_phase_ps = 2.300" in lines
    assert f"static_phase_signed_ps = {static_ps:.3f}" in lines
    assert "static_phase_drift_ps = 0.050" in lines


@pytest.mark.parametrize("drift_ps", [0.31, -0.31])
def test_static_phase_unmeasured_where_the_run_drifts(drift_ps):
    lines = settle.static_phase_lines({"start_error": 2.1 * PS, "lock_error": 2.5 * PS,
                                       "drift": drift_ps * PS, "static_phase": 2.3 * PS})

    assert not any(line.startswith("static_phase_ps") or line.startswith("static_phase_signed") for line in lines)
    assert f"static_phase_drift_ps = {drift_ps:.3f}" in lines
    assert lines[-1].startswith("static phase unmeasured: the held run drifts by")
    assert "=" not in lines[-1]
