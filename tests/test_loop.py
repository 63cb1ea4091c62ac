import re

import numpy as np
import pytest

from fabricpll import loop, spice
from fabricpll.loop import LoopError, band_bits
from fabricpll.measure import MeasureError
from test_measure import PS

C1 = 80e-12
C2 = 2.7e-12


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
    levels = sources(loop.deck(ratio, 5, 0.35, 10e-9))

    assert levels["s1"] == s1
    assert levels["s0"] == s0


def test_deck_static_controls(typical):
    text = loop.deck(16, 5, 0.3312, 10e-9)
    levels = sources(text)

    assert [levels[f"b{bit}"] for bit in range(4)] == ["0.7", "0.0", "0.7", "0.0"]
    assert [levels[name] for name in ("pd", "fast", "preset", "byp", "slow")] == ["0.0"] * 4 + ["0.7"]
    assert levels["rel"] == "pwl(0 0 5.0000e-10 0 5.2000e-10 0.7)"
    assert levels["ref"] == "0"
    assert text.startswith("* fabricpll whole loop, ratio 16, band 5\n")
    assert ".ic v(xpll.vctl)=0.331200 v(xpll.xlpf.zero)=0.331200\n" in text
    assert f"\ntran {loop.MAX_STEP:.4e} 1.000000e-08 0 {loop.MAX_STEP:.4e}\n" in text
    assert ".option reltol" not in text
    assert ".option reltol=0.0001\n" in loop.deck(16, 5, 0.3312, 10e-9, reltol=1e-4)


@pytest.mark.parametrize("first", [3e-9, 0.137e-9])
def test_deck_reference_crosses_half_vdd_at_its_first_edge(typical, first):
    pulse = sources(loop.deck(16, 5, 0.35, 10e-9, reference_first=first))["ref"]
    low, high, delay, rise, fall, width, period = (float(word) for word in
                                                   re.fullmatch(r"pulse\((.+)\)", pulse).group(1).split())

    assert (low, high) == (0.0, 0.7)
    assert delay + rise / 2 == pytest.approx(first, abs=1e-3 * PS)
    assert rise / 2 + width + fall / 2 == pytest.approx(2e-9, abs=1e-3 * PS)
    assert period == pytest.approx(4e-9)


@pytest.mark.parametrize("first", [-1e-9, 0.0, 5e-12, 10e-12])
def test_deck_fails_on_a_reference_edge_before_time_zero(typical, first):
    with pytest.raises(LoopError, match="before time zero"):
        loop.deck(16, 5, 0.35, 10e-9, reference_first=first)


@pytest.mark.parametrize("ratio", [15, 17, 8, 0])
def test_deck_fails_on_an_unknown_ratio(typical, ratio):
    with pytest.raises(LoopError, match=f"unknown ratio {ratio}"):
        loop.deck(ratio, 5, 0.35, 10e-9)


def test_deck_fails_on_a_band_outside_the_code_range(typical):
    with pytest.raises(LoopError, match="band 16 outside"):
        loop.deck(16, 16, 0.35, 10e-9)


def test_deck_fails_on_an_unknown_corner(monkeypatch, typical):
    monkeypatch.setenv("FABRICPLL_CORNER", "nokit")
    with pytest.raises((spice.SpiceError, KeyError)):
        loop.deck(16, 5, 0.35, 10e-9)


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

    assert re.search(r"^C1 zero vss \{80p\*cscale\}$", text, re.M)
    assert re.search(r"^C2 vctl vss \{2.7p\*cscale\}$", text, re.M)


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

def test_release_gate_starts_cleared():
    line = loop.release_start("xpll")

    assert line.startswith(".ic ")
    for name in ("sync", "en_i", "en_q", "en_ib", "en_qb", "refsync", "refen"):
        assert f"v(xpll.xrel.{name})=0 " in line + " "
        assert f"v(xpll.xrel.{name}_m)=0 " in line + " "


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
    text = loop.deck(16, 5, 0.35, 10e-9, reference_first=3e-9, driver_delay=17e-12)

    assert re.search(r"^vref refin 0 pulse\(", text, re.M)
    assert re.search(r"^Ndrv1n refmid refin 0 0 nmos_lvt", text, re.M)
    assert re.search(r"^Ndrv2n ref refmid 0 0 nmos_lvt", text, re.M)
    assert re.search(r"^Ndrv2p ref refmid vdrv vdrv pmos_lvt", text, re.M)
    assert re.search(r"^vdrv vdrv 0 \{vdd\}$", text, re.M)
    assert not re.search(r"^v\w* ref 0 ", text, re.M | re.I)
    start, rise = (float(word) for word in sources(text)["ref"].split("(")[1].split()[2:4])
    assert start + rise / 2 == pytest.approx(3e-9 - 17e-12, abs=1e-3 * PS)


# Band search

def fake_bands(monkeypatch, step=0.25, bottom=2.7, gain=1.6):
    """Bands f = bottom + step * band + gain * (vctl - 0.35) GHz, recording each band measured."""
    measured = []

    def measure_bands(folder, bands, vctl, ratios=None):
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


# One probe corrects the preset

def fake_probe(monkeypatch, frequency, feedback=12e-9):
    def probe(folder, ratio, band, vctl, name="probe", driver_delay=0.0):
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
