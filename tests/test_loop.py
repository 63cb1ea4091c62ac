import re
from pathlib import Path

import numpy as np
import pytest

from fabricpll import loop, measure, pump, spice
from fabricpll.loop import LoopError, band_bits
from fabricpll.measure import MeasureError
from test_measure import PS

C1 = 52e-12
C2 = 2.7e-12
CORE = {"xpll.nb": 0.36, "xpll.nbf": 0.36, "xpll.xvco.xdac.xcell1.g": 0.355}


def sources(text):
    """Voltage sources to ground in a deck, keyed by source name less its v."""
    return dict(re.findall(r"^v(\w+) \w+ 0 (.+)$", text, re.M))


# Band bits

@pytest.mark.parametrize("band, bits", [(0, [0, 0, 0, 0]), (1, [1, 0, 0, 0]), (5, [1, 0, 1, 0]),
                                        (8, [0, 0, 0, 1]), (12, [0, 0, 1, 1]), (15, [1, 1, 1, 1])])
def test_band_bits_run_from_b0_up(band, bits):
    assert band_bits(band) == bits


@pytest.mark.parametrize("band", [-1, 16, 100])
def test_band_outside_the_code_range_fails(band):
    with pytest.raises(LoopError, match="outside 0..15"):
        band_bits(band)


# Whole-loop deck

@pytest.mark.parametrize("ratio, s1, s0", [(14, "0.0", "0.0"), (16, "0.0", "0.7"), (18, "0.7", "0.0")])
def test_deck_selects_the_ratio(typical, ratio, s1, s0):
    levels = sources(loop.deck(ratio, 5, 0.35, 10e-9, CORE))

    assert levels["s1"] == s1
    assert levels["s0"] == s0


def test_deck_static_controls(typical):
    text = loop.deck(16, 5, 0.3312, 10e-9, CORE)
    levels = sources(text)

    assert [levels[f"b{bit}"] for bit in range(4)] == ["0.7", "0.0", "0.7", "0.0"]
    assert [levels[name] for name in ("pd", "fast", "preset", "byp", "slow")] == ["0.0"] * 4 + ["0.7"]
    assert levels["rel"] == "pwl(0 0 5.0000e-10 0 5.2000e-10 0.7)"
    assert levels["ref"] == "0"
    assert text.startswith("* fabricpll whole loop, ratio 16, band 5\n")
    assert f"\ntran {loop.MAX_STEP:.4e} 1.000000e-08 0 {loop.MAX_STEP:.4e} uic\n" in text
    assert ".option reltol" not in text
    assert ".option reltol=0.0001\n" in loop.deck(16, 5, 0.3312, 10e-9, CORE, reltol=1e-4)


@pytest.mark.parametrize("first", [3e-9, 0.137e-9])
def test_deck_reference_crosses_half_vdd_at_its_first_edge(typical, first):
    pulse = sources(loop.deck(16, 5, 0.35, 10e-9, CORE, reference_first=first))["ref"]
    low, high, delay, rise, fall, width, period = (float(word) for word in
                                                   re.fullmatch(r"pulse\((.+)\)", pulse).group(1).split())

    assert (low, high) == (0.0, 0.7)
    assert delay + rise / 2 == pytest.approx(first, abs=1e-3 * PS)
    assert rise / 2 + width + fall / 2 == pytest.approx(2e-9, abs=1e-3 * PS)
    assert period == pytest.approx(4e-9)


@pytest.mark.parametrize("first", [-1e-9, 0.0, 5e-12, 10e-12])
def test_deck_fails_on_a_reference_edge_before_time_zero(typical, first):
    with pytest.raises(LoopError, match="before time zero"):
        loop.deck(16, 5, 0.35, 10e-9, CORE, reference_first=first)


@pytest.mark.parametrize("ratio", [15, 17, 8, 0])
def test_deck_fails_on_an_unknown_ratio(typical, ratio):
    with pytest.raises(LoopError, match=f"unknown ratio {ratio}"):
        loop.deck(ratio, 5, 0.35, 10e-9, CORE)


def test_deck_fails_on_a_band_outside_the_code_range(typical):
    with pytest.raises(LoopError, match="band 16 outside"):
        loop.deck(16, 16, 0.35, 10e-9, CORE)


def test_deck_fails_on_an_unknown_corner(monkeypatch, typical):
    monkeypatch.setenv("FABRICPLL_CORNER", "nokit")
    with pytest.raises((spice.SpiceError, KeyError)):
        loop.deck(16, 5, 0.35, 10e-9, CORE)


# Net charge into the loop filter

def filter_waves(zero_step, vctl_step):
    """Both nodes at 0.30 V, zero ramping by zero_step over 3..5 ns and vctl stepping at 3 ns."""
    time = np.arange(0.0, 10e-9, PS)
    zero = np.interp(time, [0.0, 3e-9, 5e-9, 10e-9], [0.30, 0.30, 0.30 + zero_step, 0.30 + zero_step])
    vctl = np.interp(time, [0.0, 3e-9, 3.1e-9, 10e-9], [0.30, 0.30, 0.30 + vctl_step, 0.30 + vctl_step])
    return time, zero, vctl


@pytest.mark.parametrize("zero_step, vctl_step", [(0.010, -0.020), (-0.020, 0.010), (0.010, 0.0),
                                                  (0.0, -0.020)])
@pytest.mark.parametrize("cscale", [1.0, 1.2])
def test_filter_charge_is_c1_dv1_plus_c2_dv2(zero_step, vctl_step, cscale):
    time, zero, vctl = filter_waves(zero_step, vctl_step)
    charge = loop.filter_charge(time, zero, vctl, 2e-9, 8e-9, cscale)

    assert charge == pytest.approx(cscale * (C1 * zero_step + C2 * vctl_step), rel=1e-9, abs=1e-21)


def test_filter_charge_counts_only_its_window():
    # zero is half way up its ramp at 4 ns, and its 20 ps average sits 10 ps earlier
    time, zero, vctl = filter_waves(0.010, -0.020)

    expected = C1 * 0.00495 - C2 * 0.020
    assert loop.filter_charge(time, zero, vctl, 2e-9, 4e-9) == pytest.approx(expected, rel=1e-9)
    assert loop.filter_charge(time, zero, vctl, 5.5e-9, 8e-9) == pytest.approx(0.0, abs=1e-21)


def test_filter_charge_averages_before_each_instant():
    # a level change just after stop is not in the window, one ending on stop counts half
    time, zero, vctl = filter_waves(0.0, 0.0)
    late = np.where(time > 8e-9 + 0.5 * PS, 0.5, vctl)
    ramp = np.interp(time, [0.0, 8e-9 - 20 * PS, 8e-9, 10e-9], [0.30, 0.30, 0.34, 0.34])

    assert loop.filter_charge(time, zero, late, 2e-9, 8e-9) == pytest.approx(0.0, abs=1e-21)
    assert loop.filter_charge(time, zero, ramp, 2e-9, 8e-9) == pytest.approx(C2 * 0.02, rel=1e-9)


def test_filter_capacitors_match_the_netlist():
    text = (spice.CELLS / "lpf.sp").read_text()

    assert re.search(r"^C1 zero vss \{52p\*cscale\} ;", text, re.M)
    assert re.search(r"^C2 vctl vss \{2.7p\*cscale\} ;", text, re.M)
    assert loop.C1 == pump.FILTER_C1 == C1
    behavioural = (spice.ROOT / "benches" / "behavioural" / "lpf_beh.sp").read_text()
    assert re.search(r"^C1 zero vss \{52p\*cscale\}$", behavioural, re.M)


def test_filter_charge_fails_on_a_window_that_does_not_run_forward():
    time, zero, vctl = filter_waves(0.010, -0.020)
    with pytest.raises(LoopError, match="run forward"):
        loop.filter_charge(time, zero, vctl, 8e-9, 2e-9)
    with pytest.raises(LoopError, match="run forward"):
        loop.filter_charge(time, zero, vctl, 4e-9, 4e-9)


def test_filter_charge_fails_outside_the_waveform():
    time, zero, vctl = filter_waves(0.010, -0.020)
    with pytest.raises(MeasureError, match="not inside"):
        loop.filter_charge(time, zero, vctl, 10 * PS, 8e-9)
    with pytest.raises(MeasureError, match="not inside"):
        loop.filter_charge(time, zero, vctl, 2e-9, 11e-9)


@pytest.mark.parametrize("case", ["nan zero", "nan vctl", "short vctl", "time not rising"])
def test_filter_charge_fails_on_a_garbled_waveform(case):
    time, zero, vctl = filter_waves(0.010, -0.020)
    index = int(np.searchsorted(time, 8e-9)) - 5
    if case == "nan zero":
        zero = np.where(np.arange(time.size) == index, np.nan, zero)
    elif case == "nan vctl":
        vctl = np.where(np.arange(time.size) == index, np.nan, vctl)
    elif case == "short vctl":
        vctl = vctl[:-1]
    else:
        time = time.copy()
        time[[index, index + 1]] = time[[index + 1, index]]
    with pytest.raises(MeasureError):
        loop.filter_charge(time, zero, vctl, 2e-9, 8e-9)


# Probe points

def starting_values(text):
    return dict(re.findall(r"v\(([\w.]+)\)=(\S+)", "\n".join(
        line for line in text.splitlines() if line.startswith(".ic "))))


def test_deck_starts_without_an_operating_point(typical):
    text = loop.deck(16, 5, 0.3312, 10e-9, CORE)
    start = starting_values(text)

    assert re.search(r"^tran .* uic$", text, re.M)
    assert start["xpll.nbf"] == "0.36" and start["xpll.xvco.xdac.xcell1.g"] == "0.355"
    assert start["vdd"] == "0.7" and start["slow"] == "0.7" and start["rel"] == "0"
    assert start["xpll.vctl"] == start["xpll.xlpf.zero"] == "0.3312"
    assert start["ref"] == start["fb"] == start["xpll.refb"] == start["xpll.fbb"] == "0"
    for name in ("sync", "en_i", "en_q", "en_ib", "en_qb", "refsync", "refen"):
        assert start[f"xpll.xrel.{name}"] == start[f"xpll.xrel.{name}_m"] == "0"
    assert start["xpll.xpfd.qu"] == start["xpll.xpfd.qd"] == start["xpll.xpfd.r"] == "0"
    assert start["xpll.xpfd.qub"] == start["xpll.xpfd.qdb"] == start["xpll.xpfd.dl3"] == "0.7"
    assert start["hi"] == start["lo"] == "0"
    assert float(start["xpll.xvco.ra1"]) + float(start["xpll.xvco.rb1"]) == pytest.approx(0.7)


def test_core_deck_solves_the_operating_point_at_the_whole_deck_controls(typical):
    text = loop.core_deck(18, 11, 0.3312)
    levels = sources(text)

    assert [levels[name] for name in ("pd", "fast", "preset", "slow")] == ["0.0", "0.0", "0.0", "0.7"]
    assert [levels[name] for name in ("s1", "s0")] == ["0.7", "0.0"]
    assert [levels[f"b{bit}"] for bit in range(4)] == ["0.7", "0.7", "0.0", "0.7"]
    assert [levels[name] for name in ("up", "upb", "dn", "dnb")] == ["0.0", "0.7", "0.0", "0.7"]
    assert levels["ctl"] == "0.331200"
    for cell in loop.CORE:
        assert re.search(rf"^{cell} vdd 0 ", text, re.M), cell
    assert "\nop\nprint all\n" in text
    assert "tran" not in text
    # the window comparator is solved in a deck of its own
    assert not re.search(r"^x\S* .* wincmp$", text, re.M)
    assert not re.search(r"^\.(ic|nodeset) .*v\((hi|lo)\)", text, re.M)


def test_window_deck_sweeps_the_comparator_from_the_middle_to_vctl(typical):
    up = loop.window_deck(0.4212).splitlines()
    down = loop.window_deck(0.2788).splitlines()

    assert "xwin vdd 0 nb vctl hi lo wincmp" in up
    assert "xbias vdd 0 pd fast nb pb nbf bias" in up
    assert spice.SHUNT_OPTIONS.strip() in up
    assert "dc vctl 0.350000000 0.421204747 0.004746667" in up
    assert "dc vctl 0.350000000 0.278795253 -0.004746667" in down
    assert "wrdata window.txt all" in up
    # a vctl at the middle still sweeps one step up to it
    assert "dc vctl 0.345000000 0.350005000 0.005000000" in loop.window_deck(0.35).splitlines()
    assert not [line for line in up if re.match(r"^x\S* .* (vco|qdiv|cp|lpf|vtoi)$", line)]


def test_core_deck_fails_on_an_unknown_ratio(typical):
    with pytest.raises(LoopError, match="unknown ratio 17"):
        loop.core_deck(17, 5, 0.35)


def core_log(extra=""):
    nets = "\n".join(f"{name} = 3.500000e-01" for name in loop.CORE_NETS)
    return (f"Note: Starting dynamic gmin stepping\n{nets}\nxvco.xdac.xcell1.g = 3.460000e-01\n"
            f"xtspc.x1 = 7.000000e-01\nvdd = 7.000000e-01\nvdd#branch = -1.2e-03\n"
            f"xqdiv.pg = 3.610000e-01\n{extra}")


def test_core_voltages_are_named_as_inside_pll():
    values = loop.core_voltages(core_log())

    assert values["xpll.xvco.xdac.xcell1.g"] == pytest.approx(0.346)
    assert values["xpll.xqdiv.pg"] == pytest.approx(0.361)
    assert values["xpll.nbf"] == pytest.approx(0.35)
    # supplies, branch currents and cells outside the core are not taken
    assert not any(name.startswith(("xpll.vdd", "xpll.xtspc")) for name in values)


@pytest.mark.parametrize("log, message", [
    ("Error: no convergence\n", "lacks nb, pb, nbf"),
    (core_log().replace("nbf = 3.500000e-01\n", ""), "lacks nbf"),
    (core_log().replace("upb = 3.500000e-01\n", ""), "lacks upb"),
    (core_log("xvco.ra1 = nan\n"), "non-finite"),
    (core_log("xvco.ra1 = 0.3x\n"), "not a number")])
def test_core_voltages_fail_on_a_missing_or_garbled_operating_point(log, message):
    with pytest.raises(LoopError, match=message):
        loop.core_voltages(log)


def window_table(last=0.38):
    sweep = np.array([0.35, 0.36, 0.37, last])
    return {"v-sweep": sweep, "vctl": sweep, "hi": np.array([0, 0, 0, 1.2e-8]),
            "lo": np.array([0, 0, 0, 6.5e-9]), "xwin.thi": np.array([0.44, 0.44, 0.44, 0.443]),
            "xwin.hib": np.full(4, 0.7), "xbias.src": np.full(4, 0.418), "nb": np.full(4, 0.36)}


def test_window_state_takes_the_sweep_s_last_point():
    values = loop.window_state(window_table(), 0.38)

    assert values == pytest.approx({"hi": 1.2e-8, "lo": 6.5e-9, "xpll.xwin.thi": 0.443, "xpll.xwin.hib": 0.7})


def test_window_state_fails_on_a_short_or_garbled_sweep():
    with pytest.raises(LoopError, match="ends at 0.370000 V, not at 0.380000"):
        loop.window_state(window_table(last=0.37), 0.38)
    table = window_table()
    del table["lo"]
    with pytest.raises(LoopError, match="lacks lo"):
        loop.window_state(table, 0.38)
    with pytest.raises(LoopError, match="inner nodes"):
        loop.window_state({key: window_table()[key] for key in ("vctl", "hi", "lo")}, 0.38)
    with pytest.raises(LoopError, match="no vctl column"):
        loop.window_state({"hi": np.zeros(2), "lo": np.zeros(2)}, 0.38)


def test_core_state_joins_the_core_and_the_comparator(monkeypatch, tmp_path, typical):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name="run": core_log() if name == "core" else "")
    monkeypatch.setattr(spice, "read_table", lambda path: window_table(last=0.35))
    state = loop.core_state(tmp_path, 16, 6, 0.35)

    assert state["xpll.nbf"] == pytest.approx(0.35)
    assert state["xpll.xwin.thi"] == pytest.approx(0.443)
    assert state["lo"] == pytest.approx(6.5e-9)
    # the whole deck starts hi and lo where the comparator's own operating point has them
    text = loop.deck(16, 6, 0.35, 1e-9, state)
    assert "v(hi)=1.2e-08" in text and "v(xpll.xwin.thi)=0.443" in text


def test_ring_starts_differential(typical):
    values = dict(re.findall(r"v\(xpll\.xvco\.(\w+)\)=(\S+)", loop.ring_start("xpll")))

    assert len(values) == 8
    for k in range(1, 5):
        assert float(values[f"ra{k}"]) + float(values[f"rb{k}"]) == pytest.approx(0.7)


# Reference driver

@pytest.mark.parametrize("delay", [0.0, 17e-12, 40e-12])
def test_reference_pulse_leads_the_pin_by_the_driver_delay(typical, delay):
    pulse = loop.reference_pulse(3e-9, delay)
    start, rise = (float(word) for word in pulse.split("(")[1].split()[2:4])

    assert pulse.startswith("vref refin 0 pulse(0 0.7 ")
    assert start + rise / 2 + delay == pytest.approx(3e-9, abs=1e-3 * PS)


def test_reference_pulse_fails_when_the_delay_puts_its_edge_before_time_zero(typical):
    loop.reference_pulse(40e-12, 20e-12)
    with pytest.raises(LoopError, match="before time zero"):
        loop.reference_pulse(40e-12, 35e-12)


def test_deck_drives_the_pin_through_the_bench_driver(typical):
    text = loop.deck(16, 5, 0.35, 10e-9, CORE, reference_first=3e-9, driver_delay=17e-12)

    assert re.search(r"^vref refin 0 pulse\(", text, re.M)
    assert re.search(r"^Ndrv1n refmid refin 0 0 nmos_lvt", text, re.M)
    assert re.search(r"^Ndrv2n ref refmid 0 0 nmos_lvt", text, re.M)
    assert re.search(r"^Ndrv2p ref refmid vdrv vdrv pmos_lvt", text, re.M)
    assert re.search(r"^vdrv vdrv 0 \{vdd\}$", text, re.M)
    assert not re.search(r"^v\w* ref 0 ", text, re.M | re.I)
    start, rise = (float(word) for word in sources(text)["ref"].split("(")[1].split()[2:4])
    assert start + rise / 2 == pytest.approx(3e-9 - 17e-12, abs=1e-3 * PS)


# Lock point

def fake_oscillator(monkeypatch, gain_hz_per_v, noise_hz, start=0.35):
    """Search at band 5 and start, 1.6 GHz/V; the oscillator runs gain (vctl - 0.34) plus noise."""
    pick = {"band": 5, "vctl": start, "gain_hz_per_v": 1.6e9, "searched": [5],
            "points": (0.22, 0.35, 0.48), "curve": [3.8, 4.0, 4.2]}
    monkeypatch.setattr(loop, "search_band", lambda folder, target: dict(pick))
    runs = []

    def oscillator_frequency(folder, band, vctl, name):
        runs.append(vctl)
        return 4.5e9 + gain_hz_per_v * (vctl - 0.34) + noise_hz[len(runs) - 1]

    monkeypatch.setattr(loop, "oscillator_frequency", oscillator_frequency)
    return runs


def test_lock_point_keeps_the_table_gain_over_a_tiny_secant(tmp_path, monkeypatch):
    # 50 ppm off at the start, so the first step is 0.14 mV, and 150 kHz of noise on the
    # second run would make the secant over it 2.9 GHz/V
    runs = fake_oscillator(monkeypatch, 1.9e9, [0.0, -150e3, 0.0, 0.0, 0.0], start=0.34 + 225e3 / 1.9e9)
    point = loop.lock_point(tmp_path, 18)

    assert abs(runs[1] - runs[0]) < loop.GAIN_SPAN
    assert abs(point["error_ppm"]) <= 20
    assert point["gain_hz_per_v"] == pytest.approx(1.6e9)


def test_lock_point_takes_the_secant_over_a_millivolt_or_more(tmp_path, monkeypatch):
    runs = fake_oscillator(monkeypatch, 1.0e9, [0.0] * 5)
    point = loop.lock_point(tmp_path, 18)

    assert abs(point["error_ppm"]) <= 20
    assert abs(runs[1] - runs[0]) >= loop.GAIN_SPAN
    assert point["gain_hz_per_v"] == pytest.approx(1.0e9, rel=1e-6)


def test_lock_point_without_refine_takes_the_search_as_it_stands(tmp_path, monkeypatch):
    runs = fake_oscillator(monkeypatch, 1.9e9, [0.0] * 5, start=0.3712)
    point = loop.lock_point(tmp_path, 18, refine=False)

    assert runs == []
    assert point["band"] == 5 and point["vctl"] == 0.3712
    assert point["error_ppm"] is None
    assert point["gain_hz_per_v"] == pytest.approx(1.6e9)
    assert point["points"] == (0.22, 0.35, 0.48) and point["curve"] == [3.8, 4.0, 4.2]


def test_lock_point_hands_on_the_search_band_curve(tmp_path, monkeypatch):
    # the loop bench fits its model to this curve: the search's own short-plan run of the band
    fake_oscillator(monkeypatch, 1.0e9, [0.0] * 5)
    point = loop.lock_point(tmp_path, 18)

    assert point["points"] == (0.22, 0.35, 0.48) and point["curve"] == [3.8, 4.0, 4.2]


# Band search

def fake_bands(monkeypatch, step=0.25, bottom=2.7, gain=1.6):
    """Bands f = bottom + step * band + gain * (vctl - 0.35) GHz, recording each band measured."""
    measured = []

    def measure_bands(folder, bands, vctl, ratios=None, short=False):
        assert short, "the search takes the blocks bench's short band plan"
        measured.extend(bands)
        return {"freq_ghz": {band: [bottom + step * band + gain * (v - 0.35) for v in vctl]
                             for band in bands}}

    monkeypatch.setattr(loop.bands, "measure_bands", measure_bands)
    return measured


@pytest.mark.parametrize("target, band, vctl", [
    (4.0e9, 5, 0.35 + 0.05 / 1.6),      # band 5 at 3.95 GHz beats band 6 at 4.20
    (4.2e9, 6, 0.35),
    (4.35e9, 7, 0.35 - 0.1 / 1.6),      # band 6 needs +0.094 V, band 7 -0.0625 V
    (2.8e9, 0, 0.35 + 0.1 / 1.6),
    (6.5e9, 15, 0.35 + 0.05 / 1.6)])
def test_search_band_picks_the_lock_point_nearest_the_middle(tmp_path, monkeypatch, target, band, vctl):
    measured = fake_bands(monkeypatch)
    pick = loop.search_band(tmp_path, target)

    assert pick["band"] == band
    assert pick["vctl"] == pytest.approx(vctl, abs=1e-9)
    assert pick["gain_hz_per_v"] == pytest.approx(1.6e9, rel=1e-9)
    assert pick["curve"] == pytest.approx([2.7 + 0.25 * band + 1.6 * (v - 0.35) for v in pick["points"]])
    assert len(set(measured)) == len(measured) <= 6


def test_search_band_walks_the_code_from_its_top_bit(tmp_path, monkeypatch):
    measured = fake_bands(monkeypatch)
    loop.search_band(tmp_path, 4.0e9)

    # 8 (4.7 GHz) too fast, 4 (3.7) slow, 6 (4.2) fast, 5 (3.95) slow, then 6 is known
    assert measured == [8, 4, 6, 5]


@pytest.mark.parametrize("target", [1.5e9, 9.0e9])
def test_search_band_fails_when_no_band_reaches_the_target(tmp_path, monkeypatch, target):
    fake_bands(monkeypatch)
    with pytest.raises(LoopError, match="reaches"):
        loop.search_band(tmp_path, target)


# Free-running frequency

def ring_edges(frequency, start=0.3e-9, stop=12e-9, jitter=0.0):
    """Rising edges at frequency from start, each moved by +-jitter in turn."""
    edges = np.arange(start, stop, 1 / frequency)
    return edges + jitter * (-1.0) ** np.arange(edges.size)


@pytest.mark.parametrize("ppm", [190.0, -190.0, 3.0, -865.0])
def test_free_frequency_reads_the_offset_and_its_sign(ppm):
    edges = ring_edges(4e9 * (1 + ppm * 1e-6))

    assert loop.offset_ppm(loop.free_frequency(edges), 16 * 250e6) == pytest.approx(ppm, abs=0.01)


def test_free_frequency_of_the_outputs_reads_half_the_oscillator():
    # I runs at half op, so I against ratio x 250 MHz reads 500000 ppm slow
    assert loop.offset_ppm(loop.free_frequency(ring_edges(2e9), least=8), 4e9) == pytest.approx(-5e5, abs=1)
    assert loop.offset_ppm(loop.free_frequency(ring_edges(8e9)), 4e9) == pytest.approx(1e6, abs=1)


def test_free_frequency_averages_the_jitter_of_single_edges():
    # 0.1 ps on alternate edges reads 38 ppm between the window's first and last edge
    edges = ring_edges(4e9, jitter=0.1 * PS)
    window = edges[(edges >= loop.FREE_START) & (edges <= loop.FREE_STOP)]
    ends = loop.offset_ppm((window.size - 1) / (window[-1] - window[0]), 4e9)
    fitted = loop.offset_ppm(loop.free_frequency(edges), 4e9)

    assert abs(ends) > 30
    assert abs(fitted) < abs(ends) / 5


def test_free_frequency_reads_only_its_window():
    # the start's first nanoseconds and the pump after the first fb edge are left out
    early = ring_edges(3.9e9, start=0.1e-9, stop=2e-9)
    window = ring_edges(4.001e9, start=early[-1] + 1 / 4.001e9, stop=7.6e-9)
    late = ring_edges(3.8e9, start=window[-1] + 1 / 3.8e9, stop=12e-9)
    edges = np.concatenate([early, window, late])

    assert loop.offset_ppm(loop.free_frequency(edges), 4e9) == pytest.approx(250, abs=0.5)


@pytest.mark.parametrize("case, message", [
    ("few", "at least 16"), ("none", "0 edges"), ("nan", "finite"), ("backwards", "rise strictly"),
    ("window", "run forward"), ("text", "not numeric"), ("matrix", "1-D")])
def test_free_frequency_fails_on_a_missing_or_garbled_train(case, message):
    edges = ring_edges(4e9)
    window = {}
    if case == "few":
        edges = ring_edges(4e9, start=4e-9, stop=7.5e-9)[:10]
    elif case == "none":
        edges = np.array([])
    elif case == "nan":
        edges = np.where(np.arange(edges.size) == 20, np.nan, edges)
    elif case == "backwards":
        edges = edges.copy()
        edges[[20, 21]] = edges[[21, 20]]
    elif case == "window":
        window = {"start": 7.5e-9, "stop": 2e-9}
    elif case == "text":
        edges = ["2e-9", "edge"]
    else:
        edges = edges[:40].reshape(2, 20)
    with pytest.raises(LoopError, match=message):
        loop.free_frequency(edges, **window)


@pytest.mark.parametrize("target", [0.0, -4e9])
def test_offset_fails_on_a_target_that_is_not_a_frequency(target):
    with pytest.raises(LoopError, match="must be positive"):
        loop.offset_ppm(4e9, target)


# One probe corrects the preset

def fake_probe(monkeypatch, frequency, feedback=12e-9, steps=None):
    def probe(folder, ratio, band, vctl, name="probe", driver_delay=0.0, step=None):
        if steps is not None:
            steps.append(step)
        return {"feedback": feedback, "frequency": frequency, "cpu": 1.0, "points": 10}

    monkeypatch.setattr(loop, "probe", probe)


@pytest.mark.parametrize("frequency, step", [(4.008e9, -0.005), (3.992e9, 0.005), (4.0e9, 0.0)])
def test_preset_moves_vctl_against_the_probe_error(tmp_path, monkeypatch, frequency, step):
    fake_probe(monkeypatch, frequency)
    start = loop.preset(tmp_path, 16, 5, 0.35, 1.6e9)

    assert start["vctl"] == pytest.approx(0.35 + step, abs=1e-9)
    assert start["probe_vctl"] == 0.35
    assert start["error_ppm"] == pytest.approx((frequency - 4e9) / 4e9 * 1e6)
    # the ring starts at time zero, so a slower ring reaches fb's edge later
    assert start["feedback"] == pytest.approx(12e-9 * frequency / 4e9, rel=1e-12)


def test_preset_probes_at_the_runs_time_step(tmp_path, monkeypatch):
    steps = []
    fake_probe(monkeypatch, 4.0e9, steps=steps)
    loop.preset(tmp_path, 16, 5, 0.35, 1.6e9, step=2e-12)
    loop.preset(tmp_path, 16, 5, 0.35, 1.6e9)
    assert steps == [2e-12, None]


def fake_probe_run(monkeypatch, fb_first, ppm=-865.0):
    """A probe run whose op runs ppm off 4 GHz and whose fb rises first at fb_first."""
    decks = []
    monkeypatch.setattr(loop, "start_state", lambda *args, **kwargs: ({}, {}, 2.0))

    def deck(ratio, band, vctl, stop, core, **kwargs):
        decks.append(stop)
        return ""

    def run(folder, name, text):
        time = np.arange(0.0, decks[-1], 0.5 * PS)
        op = 0.35 + 0.35 * np.sin(2 * np.pi * 4e9 * (1 + ppm * 1e-6) * time)
        fb = np.where(time > fb_first, 0.7, 0.0)
        return {"time": time, "v(xpll.op)": op, "v(fb)": fb}, 5.0, time.size

    monkeypatch.setattr(loop, "deck", deck)
    monkeypatch.setattr(loop, "run", run)
    return decks


def test_probe_reads_the_free_running_window_and_stops_after_fb(typical, tmp_path, monkeypatch):
    stops = fake_probe_run(monkeypatch, 8.1e-9)
    result = loop.probe(tmp_path, 16, 5, 0.38)

    assert loop.offset_ppm(result["frequency"], 4e9) == pytest.approx(-865, abs=0.5)
    assert result["feedback"] == pytest.approx(8.1e-9, abs=1 * PS)
    # fb's first edge about ratio / 4 output cycles after the release, the stop two more
    assert stops == [pytest.approx(loop.RELEASE + 6 * 0.5e-9)]
    assert result["cpu"] == 7.0


def test_probe_asks_its_run_to_end_once_fb_is_up(typical, tmp_path, monkeypatch):
    fake_probe_run(monkeypatch, 8.1e-9)
    asked = []
    deck = loop.deck
    monkeypatch.setattr(loop, "deck", lambda *args, **kwargs: asked.append(kwargs) or deck(*args, **kwargs))
    loop.probe(tmp_path, 16, 5, 0.38)

    assert asked[0]["until_feedback"] is True


def test_deck_stops_on_fb_only_when_asked(typical):
    halted = loop.deck(16, 5, 0.35, 10e-9, CORE, until_feedback=True)
    control = halted[halted.index(".control"):]

    assert re.search(r"^stop when v\(fb\) > 0\.63\n(.*\n){0,3}?tran ", control, re.M)
    assert control.index("stop when") < control.index("tran ")
    assert "stop when" not in loop.deck(16, 5, 0.35, 10e-9, CORE)
    assert "stop when" not in loop.deck(16, 5, 0.35, 10e-9, CORE, reference_first=9e-9)


@pytest.mark.parametrize("fb_first, message", [(9.5e-9, "no fb edge"), (7.0e-9, "inside the free-running window")])
def test_probe_fails_without_a_usable_fb_edge(typical, tmp_path, monkeypatch, fb_first, message):
    fake_probe_run(monkeypatch, fb_first)
    with pytest.raises(LoopError, match=message):
        loop.probe(tmp_path, 16, 5, 0.38)


class Stop(Exception):
    pass


@pytest.mark.parametrize("step", [2e-12, None])
def test_transient_starts_and_probes_at_its_own_time_step(tmp_path, monkeypatch, step):
    seen = {}

    def preset(folder, ratio, band, vctl, gain, driver_delay=0.0, limit=0.03, step=None):
        seen["preset"] = step
        return {"vctl": vctl, "feedback": 12e-9, "error_ppm": 0.0, "probe_vctl": vctl, "cpu": 1.0}

    def start_state(folder, ratio, band, vctl, driver_delay=0.0, step=None):
        seen["start"] = step
        raise Stop

    monkeypatch.setattr(loop, "reference_delay", lambda folder: 0.0)
    monkeypatch.setattr(loop, "preset", preset)
    monkeypatch.setattr(loop, "start_state", start_state)
    with pytest.raises(Stop):
        loop.transient(tmp_path, 18, {"band": 8, "vctl": 0.3, "gain_hz_per_v": 1e9}, 20e-12, 11, step=step)
    assert seen == {"preset": step, "start": step}


def fake_loop_run(monkeypatch, feedback, ppm, cycles=11):
    """A loop run whose op runs ppm off 4.5 GHz and whose ref and fb edges follow the preset."""
    monkeypatch.setattr(loop, "reference_delay", lambda folder: 0.0)
    monkeypatch.setattr(loop, "preset", lambda *args, **kwargs: {
        "vctl": 0.3, "feedback": feedback, "error_ppm": -865.0, "probe_vctl": 0.3, "cpu": 1.0})
    monkeypatch.setattr(loop, "start_state", lambda *args, **kwargs: ({}, {}, 2.0))
    monkeypatch.setattr(loop, "deck", lambda *args, **kwargs: "")

    def run(folder, name, text):
        time = np.arange(0.0, feedback + (cycles + 1) * 4e-9, 0.5 * PS)
        op = 0.35 + 0.35 * np.sin(2 * np.pi * 4.5e9 * (1 + ppm * 1e-6) * time)
        ref = 0.35 - 0.35 * np.cos(2 * np.pi * 250e6 * (time - feedback + 20 * PS))
        fb = 0.35 - 0.35 * np.cos(2 * np.pi * 250e6 * (time - feedback))
        yi = 0.35 + 0.35 * np.sin(2 * np.pi * 2.25e9 * time)
        return {"time": time, "v(ref)": ref, "v(fb)": fb, "v(yi)": yi, "v(xpll.op)": op}, 5.0, time.size

    monkeypatch.setattr(loop, "run", run)


@pytest.mark.parametrize("ppm", [4.0, -12.0])
def test_transient_reads_its_own_start_over_the_free_running_window(typical, tmp_path, monkeypatch, ppm):
    fake_loop_run(monkeypatch, 8.1e-9, ppm)
    result = loop.transient(tmp_path, 18, {"band": 8, "vctl": 0.3, "gain_hz_per_v": 1e9}, 20e-12, 11)

    assert result["start_offset_ppm"] == pytest.approx(ppm, abs=0.5)
    assert result["probe_error_ppm"] == -865.0
    assert result["cpu_seconds"] == 8.0


@pytest.mark.parametrize("cycles, tail", [(10, 0.6), (48, 0.5)])
def test_transient_ends_its_tail_after_the_last_cycle(typical, tmp_path, monkeypatch, cycles, tail):
    fake_loop_run(monkeypatch, 8.1e-9, 0.0, cycles=cycles)
    stops = []
    monkeypatch.setattr(loop, "deck", lambda ratio, band, vctl, stop, *args, **kwargs: stops.append(stop) or "")
    loop.transient(tmp_path, 18, {"band": 8, "vctl": 0.3, "gain_hz_per_v": 1e9}, 20e-12, cycles, tail=tail)

    assert stops == [pytest.approx(8.1e-9 - 20e-12 + (cycles + tail) * 4e-9)]


TOO_SMALL = "ngspice log: doAnalyses: TRAN:  Timestep too small; time = 2.05e-08, timestep = 1.25e-22"


def fake_closed_loop(monkeypatch, fails):
    """transient's two stages, where fails maps (stage, step) to the error that stage raises."""
    calls = []
    monkeypatch.setattr(loop, "reference_delay", lambda folder: 14e-12)

    def stage(name):
        def call(folder, ratio, band, vctl, *args, step=None, **kwargs):
            # start_state takes the driver's delay and the step by position
            step = args[1] if name == "start" else step
            calls.append((name, step, Path(folder).name))
            if (name, step) in fails:
                raise fails[(name, step)]
            if name == "preset":
                return {"vctl": 0.3, "feedback": 8.1e-9, "error_ppm": -865.0, "probe_vctl": 0.3, "cpu": 1.0}
            return {}, {}, 2.0
        return call

    monkeypatch.setattr(loop, "preset", stage("preset"))
    monkeypatch.setattr(loop, "start_state", stage("start"))
    monkeypatch.setattr(loop, "deck", lambda *args, step=None, **kwargs: f"step {step}")

    def run(folder, name, text):
        calls.append(("loop", text, Path(folder).name))
        if ("loop", text) in fails:
            raise fails[("loop", text)]
        time = np.arange(0.0, 8.1e-9 + 10 * 4e-9, 0.5 * PS)
        op = 0.35 + 0.35 * np.sin(2 * np.pi * 4.5e9 * time)
        ref = 0.35 - 0.35 * np.cos(2 * np.pi * 250e6 * (time - 8.1e-9 + 20 * PS))
        return {"time": time, "v(ref)": ref, "v(fb)": ref, "v(yi)": op, "v(xpll.op)": op}, 5.0, time.size

    monkeypatch.setattr(loop, "run", run)
    return calls


POINT = {"band": 8, "vctl": 0.3, "gain_hz_per_v": 1e9}


@pytest.mark.parametrize("stage, key", [("probe", ("preset", 4e-12)), ("start", ("start", 4e-12)),
                                        ("loop", ("loop", "step 4e-12"))])
def test_transient_runs_probe_and_loop_again_at_the_fallback_after_a_time_step_too_small(
        typical, tmp_path, monkeypatch, stage, key):
    calls = fake_closed_loop(monkeypatch, {key: spice.SpiceError(TOO_SMALL)})
    result = loop.transient(tmp_path, 18, POINT, 20e-12, 9, step=4e-12, tail=0.6, fallback=3e-12)

    assert result["step"] == 3e-12
    assert "Timestep too small" in result["stopped"]
    # the probe goes again at the finer step too, since the step moves the ring's frequency
    again = calls[calls.index(next(call for call in calls if call[2] == "fallback")):]
    assert [call[:2] for call in again] == [("preset", 3e-12), ("start", 3e-12), ("loop", "step 3e-12")]
    assert all(call[2] == "fallback" for call in again)
    assert result["start_offset_ppm"] == pytest.approx(0.0, abs=0.5)


def test_transient_counts_the_stopped_run_s_cpu(typical, tmp_path, monkeypatch):
    fake_closed_loop(monkeypatch, {("loop", "step 4e-12"): spice.SpiceError(TOO_SMALL)})
    spent = iter([100.0, 160.0])
    monkeypatch.setattr(spice, "children_cpu", lambda: next(spent))
    result = loop.transient(tmp_path, 18, POINT, 20e-12, 9, step=4e-12, tail=0.6, fallback=3e-12)

    assert result["cpu_seconds"] == 8.0 + 60.0


def test_transient_without_a_stop_keeps_its_step(typical, tmp_path, monkeypatch):
    calls = fake_closed_loop(monkeypatch, {})
    result = loop.transient(tmp_path, 18, POINT, 20e-12, 9, step=4e-12, tail=0.6, fallback=3e-12)

    assert result["step"] == 4e-12 and result["stopped"] is None
    assert [call[:2] for call in calls] == [("preset", 4e-12), ("start", 4e-12), ("loop", "step 4e-12")]
    assert result["cpu_seconds"] == 8.0


@pytest.mark.parametrize("error", [spice.SpiceError("ngspice exit code 1: Error: no such vector fb"),
                                   spice.SpiceError("ngspice log ends before the end of its control script"),
                                   LoopError("only 3 reference edges in the run")])
def test_transient_raises_any_other_failure_without_a_second_run(typical, tmp_path, monkeypatch, error):
    calls = fake_closed_loop(monkeypatch, {("loop", "step 4e-12"): error})
    with pytest.raises(type(error), match=str(error)[:20]):
        loop.transient(tmp_path, 18, POINT, 20e-12, 9, step=4e-12, tail=0.6, fallback=3e-12)
    assert not any(call[2] == "fallback" for call in calls)


def test_transient_without_a_fallback_raises_a_time_step_too_small(typical, tmp_path, monkeypatch):
    calls = fake_closed_loop(monkeypatch, {("loop", "step 2.75e-12"): spice.SpiceError(TOO_SMALL)})
    with pytest.raises(spice.SpiceError, match="Timestep too small"):
        loop.transient(tmp_path, 18, POINT, 20e-12, 9, step=2.75e-12, tail=0.6)
    assert len(calls) == 3


def test_a_time_step_too_small_fails_again_at_the_fallback(typical, tmp_path, monkeypatch):
    fake_closed_loop(monkeypatch, {("loop", "step 4e-12"): spice.SpiceError(TOO_SMALL),
                                   ("loop", "step 3e-12"): spice.SpiceError(TOO_SMALL)})
    with pytest.raises(spice.SpiceError, match="Timestep too small"):
        loop.transient(tmp_path, 18, POINT, 20e-12, 9, step=4e-12, tail=0.6, fallback=3e-12)


def test_stopped_short_reads_only_a_time_step_too_small():
    assert spice.stopped_short(spice.SpiceError(TOO_SMALL))
    assert spice.stopped_short(spice.SpiceError("ngspice exit code 1: timestep too small"))
    assert not spice.stopped_short(spice.SpiceError("ngspice log: simulation(s) aborted"))
    assert not spice.stopped_short(LoopError("Timestep too small"))
    assert not spice.stopped_short(RuntimeError(TOO_SMALL))


# Ten cycle windows of the cycles bench

def test_cycle_bounds_centre_each_window_on_its_reference_edge():
    reference = 8.07e-9 + 4e-9 * np.arange(11)
    bounds = loop.cycle_bounds(reference, 10)

    assert bounds.size == 11
    assert bounds[0] == pytest.approx(6.07e-9, abs=1e-3 * PS)
    assert bounds[-1] == pytest.approx(reference[9] + 2e-9, abs=1e-3 * PS)
    assert np.diff(bounds) == pytest.approx(np.full(10, 4e-9), abs=1e-3 * PS)
    # an output train of 2.25 GHz counts nine edges in each window, fb one
    yi = 5e-9 + np.arange(200) / 2.25e9
    fb = reference[:10] + 20 * PS
    assert list(measure.cycle_counts(yi, bounds)) == [9] * 10
    assert list(measure.cycle_counts(fb, bounds)) == [1] * 10


def test_cycle_bounds_need_every_edge_of_the_ten_cycles():
    reference = 8e-9 + 4e-9 * np.arange(9)
    with pytest.raises(LoopError, match="9 reference edges, 10 needed"):
        loop.cycle_bounds(reference, 10)
    with pytest.raises(LoopError, match="0 reference edges"):
        loop.cycle_bounds(np.zeros((2, 5)), 10)


@pytest.mark.parametrize("reference", [
    8e-9 + 4e-9 * np.delete(np.arange(11), 4),      # a missing edge
    8e-9 + 2e-9 * np.arange(11),                    # twice the reference rate
    (8e-9 + 4e-9 * np.arange(11))[::-1],            # edges in the wrong order
    np.where(np.arange(11) == 3, np.nan, 8e-9 + 4e-9 * np.arange(11)),
])
def test_cycle_bounds_fail_on_edges_that_are_not_one_period_apart(reference):
    with pytest.raises(LoopError, match="one reference period apart"):
        loop.cycle_bounds(reference, 10)


def test_transient_fails_when_the_reference_starts_inside_the_free_running_window(typical, tmp_path, monkeypatch):
    fake_loop_run(monkeypatch, 7.0e-9, 0.0)
    with pytest.raises(LoopError, match="inside the free-running window"):
        loop.transient(tmp_path, 18, {"band": 8, "vctl": 0.3, "gain_hz_per_v": 1e9}, 20e-12, 11)


def test_preset_fails_on_a_step_past_its_limit(tmp_path, monkeypatch):
    fake_probe(monkeypatch, 4.1e9)
    with pytest.raises(LoopError, match="ppm off"):
        loop.preset(tmp_path, 16, 5, 0.35, 1.6e9)


# Wire loads of the top level

def subcircuits():
    cells = {}
    for path in spice.CELLS.glob("*.sp"):
        cell = None
        for line in path.read_text().splitlines():
            words = line.split(";")[0].split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                cell = cells[words[1]] = {"ports": words[2:], "loads": [], "instances": [], "nets": set()}
            elif words[0].lower() == ".ends":
                cell = None
            elif not cell or words[0].startswith("*"):
                continue
            elif words[0][0] in "Xx":
                cell["instances"].append((words[-1], words[1:-1]))
                cell["nets"].update(words[1:-1])
            elif words[0][0] in "Nn":
                cell["nets"].update(words[1:5])
            elif words[0][0] in "RrCc":
                cell["nets"].update(words[1:3])
                if "{cwire" in line:
                    cell["loads"].append(words[1])
    return cells


def port_loads(cells, cell, port):
    """Wire loads on a port, counting those the cell's own instances put on it."""
    count = cells[cell]["loads"].count(port)
    for inner, nets in cells[cell]["instances"]:
        count += sum(port_loads(cells, inner, name)
                     for name, net in zip(cells[inner]["ports"], nets) if net == port)
    return count


def test_every_net_of_the_top_level_carries_exactly_one_wire_load():
    cells = subcircuits()
    top = cells["pll"]
    count = {}
    for net in top["ports"] + [net for _, nets in top["instances"] for net in nets]:
        count.setdefault(net, 0)
    for net in top["loads"]:
        count[net] += 1
    for cell, nets in top["instances"]:
        assert len(nets) == len(cells[cell]["ports"]), cell
        for port, net in zip(cells[cell]["ports"], nets):
            count[net] += port_loads(cells, cell, port)
    del count["vdd"], count["vss"]

    assert {net: n for net, n in count.items() if n != 1} == {}
    assert "ref" in count and "refb" in count and "fbb" in count


def test_every_local_net_of_a_cell_carries_exactly_one_wire_load():
    cells = subcircuits()
    wrong = {}
    for name, cell in cells.items():
        for net in cell["nets"] - set(cell["ports"]) - {"0"}:
            count = port_loads(cells, name, net)
            if count != 1:
                wrong[f"{name}.{net}"] = count

    assert wrong == {}
    assert {"vco_half", "vco_dac", "vco_bandcell"} <= set(cells)


# Offsets that the start leaves

def fake_start_run(monkeypatch, vctl_offset, zero_offset=0.0, slow_offset=0.0, stop=0.3e-9,
                   nan=False):
    """A start run in which vctl, C1's node and the slow nodes settle by 0.1 ns to their offsets."""
    decks = []
    core = {node: 0.30 for node in loop.SLOW_NODES}

    def run(folder, name, text):
        decks.append(text)
        time = np.arange(0.0, stop + 0.5 * PS, PS)
        settle = np.clip(time / 0.1e-9, 0.0, 1.0)
        vctl = 0.35 + vctl_offset * settle
        if nan:
            vctl = np.where(time > 0.25e-9, np.nan, vctl)
        wave = {"time": time, "v(xpll.vctl)": vctl, "v(xpll.xlpf.zero)": 0.35 + zero_offset * settle}
        for index, node in enumerate(loop.SLOW_NODES):
            wave[f"v({node})"] = 0.30 + slow_offset * (index + 1) / len(loop.SLOW_NODES) * settle
        return wave, 7.0, time.size

    monkeypatch.setattr(loop, "run", run)
    return decks, core


@pytest.mark.parametrize("vctl_offset, zero_offset", [(0.9e-3, 0.03e-3), (-1.3e-3, 0.05e-3),
                                                      (0.03e-3, 0.9e-3)])
@pytest.mark.parametrize("slow_offset", [2.4e-3, -0.6e-3])
def test_start_trim_reads_vctl_against_c1_and_each_slow_node_against_its_start(
        typical, monkeypatch, vctl_offset, zero_offset, slow_offset):
    decks, core = fake_start_run(monkeypatch, vctl_offset, zero_offset, slow_offset)
    trim, cpu = loop.start_trim("unused", 18, 8, 0.35, core)

    assert trim["xpll.vctl"] == pytest.approx(vctl_offset - zero_offset, abs=1e-9)
    last = loop.SLOW_NODES[-1]
    assert trim[last] == pytest.approx(slow_offset, abs=1e-9)
    assert trim[loop.SLOW_NODES[0]] == pytest.approx(slow_offset / len(loop.SLOW_NODES), abs=1e-9)
    assert set(trim) == {"xpll.vctl", *loop.SLOW_NODES}
    assert cpu == 7.0
    assert f"tran {loop.MAX_STEP:.4e} {loop.TRIM_WINDOW[1]:.6e} 0 " in decks[0]
    assert f"v({last})" in decks[0].split(".save ")[1].splitlines()[0]


def test_deck_takes_the_trim_off_the_starting_values(typical):
    text = loop.deck(18, 8, 0.35, 10e-9, CORE, trim={"xpll.vctl": 0.9e-3, "xpll.nbf": -2e-3})

    start = starting_values(text)

    assert start["xpll.vctl"] == "0.3491"
    assert start["xpll.xlpf.zero"] == "0.35"
    assert start["xpll.nbf"] == "0.362"
    assert start["xpll.xvco.xdac.xcell1.g"] == "0.355"


@pytest.mark.parametrize("vctl_offset, slow_offset, node", [(12e-3, 0.0, "xpll.vctl"),
                                                            (-12e-3, 0.0, "xpll.vctl"),
                                                            (0.9e-3, -15e-3, "xpll.xvtoi.vref")])
def test_start_trim_fails_past_its_limit(typical, monkeypatch, vctl_offset, slow_offset, node):
    _, core = fake_start_run(monkeypatch, vctl_offset, slow_offset=slow_offset)
    with pytest.raises(LoopError, match=rf"moves {re.escape(node)} by .* more than 10 mV"):
        loop.start_trim("unused", 18, 8, 0.35, core)


def test_start_trim_fails_on_a_slow_node_missing_from_the_core(typical, monkeypatch):
    _, core = fake_start_run(monkeypatch, 0.9e-3)
    del core["xpll.xqdiv.pg"]
    with pytest.raises(LoopError, match="xpll.xqdiv.pg is not in"):
        loop.start_trim("unused", 18, 8, 0.35, core)


def test_start_trim_fails_on_a_short_or_garbled_run(typical, monkeypatch):
    _, core = fake_start_run(monkeypatch, 0.9e-3, stop=0.25e-9)
    with pytest.raises(MeasureError):
        loop.start_trim("unused", 18, 8, 0.35, core)
    _, core = fake_start_run(monkeypatch, 0.9e-3, nan=True)
    with pytest.raises(MeasureError):
        loop.start_trim("unused", 18, 8, 0.35, core)


@pytest.mark.parametrize("step, line", [(2e-12, "tran 2.0000e-12 "), (None, "tran 3.0000e-12 ")])
def test_start_trim_runs_at_the_step_it_is_given(typical, monkeypatch, step, line):
    decks, core = fake_start_run(monkeypatch, 0.5e-3)
    loop.start_trim("unused", 18, 8, 0.35, core, step=step)
    assert line in decks[0]
