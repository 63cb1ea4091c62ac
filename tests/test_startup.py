import math
import re

import numpy as np
import pytest

from fabricpll import spice, startup
from fabricpll.measure import MeasureError
from fabricpll.startup import (
    CONFIRM, RELEASE, STEADY, StartupError, decided, figures, latched_state, mismatch, qdiv_start_ns,
    reference_period, silent, state_values, vco_start_ns)
from test_measure import VDD, square

NS = 1e-9
PS = 1e-12
OP_PERIOD = 250 * PS
RUN = 60 * NS
GRID = 1.3 * PS


def wave(edges, high=0.4):
    """A clock with rising edges at edges, high for a share of each following period, over RUN."""
    edges = np.asarray(edges, dtype=float)
    widths = high * np.diff(edges, append=edges[-1] + OP_PERIOD) if edges.size else []
    if not edges.size:
        t = np.arange(0.0, RUN, GRID)
        return t, np.zeros_like(t)
    return square(edges, widths, step=GRID, stop=RUN)


def steady_edges(first, period=OP_PERIOD, stop=RUN - 0.2 * NS):
    return np.arange(first, stop, period)


# Oscillator start

def test_vco_start_at_30_ns_reads_30():
    # slow and then 5 % long periods before the ring settles at 30 ns
    early = RELEASE + np.array([18.0, 22.0, 24.5]) * NS
    settling = RELEASE + 25 * NS + 1.05 * OP_PERIOD * np.arange(19)
    settling = settling[settling < RELEASE + 30 * NS - 0.5 * OP_PERIOD]
    edges = np.concatenate((early, settling, steady_edges(RELEASE + 30 * NS)))
    t, op = wave(edges)

    assert vco_start_ns(t, op, VDD, OP_PERIOD) == pytest.approx(30.0, abs=0.01)


def test_vco_start_is_judged_against_the_reference_period():
    t, op = wave(steady_edges(RELEASE + 12 * NS))

    assert vco_start_ns(t, op, VDD, 1.01 * OP_PERIOD) == pytest.approx(12.0, abs=0.01)
    assert vco_start_ns(t, op, VDD, 1.03 * OP_PERIOD) is None
    assert vco_start_ns(t, op, VDD, 0.97 * OP_PERIOD) is None


def test_vco_approaching_from_either_side_starts_at_2_pct():
    # the period closes on the reference by 0.5 % a period, from 10.1 % long or short, so
    # period 17 (from edge 17) is the first within 2 %
    for sign in (1, -1):
        periods = OP_PERIOD * (1 + sign * np.maximum(0.101 - 0.005 * np.arange(240), 0.0))
        edges = RELEASE + 5 * NS + np.concatenate(([0.0], np.cumsum(periods)))
        t, op = wave(edges[edges < RUN - 0.2 * NS])

        assert vco_start_ns(t, op, VDD, OP_PERIOD) * NS == pytest.approx(edges[17] - RELEASE, abs=10 * PS)


def test_vco_start_counts_from_pd_falling():
    t, op = wave(steady_edges(RELEASE + 12 * NS))

    assert vco_start_ns(t, op, VDD, OP_PERIOD, release=4 * NS) == pytest.approx(10.0, abs=0.01)


def test_vco_edges_before_pd_falls_are_ignored():
    edges = np.concatenate((np.arange(0.2, 1.9, 0.25) * NS, steady_edges(RELEASE + 20 * NS)))
    t, op = wave(edges)

    assert vco_start_ns(t, op, VDD, OP_PERIOD) == pytest.approx(20.0, abs=0.01)


def test_vco_never_started_is_none():
    t, op = wave([])

    assert vco_start_ns(t, op, VDD, OP_PERIOD) is None


def test_vco_too_few_periods_are_none():
    t, op = wave(RELEASE + 50 * NS + OP_PERIOD * np.arange(STEADY - 1))

    assert vco_start_ns(t, op, VDD, OP_PERIOD) is None


def test_vco_period_never_steady_is_none():
    periods = OP_PERIOD * np.where(np.arange(200) % 2, 1.05, 0.95)
    edges = RELEASE + 10 * NS + np.concatenate(([0.0], np.cumsum(periods)))
    t, op = wave(edges[edges < RUN - 0.2 * NS])

    assert vco_start_ns(t, op, VDD, OP_PERIOD) is None


def test_vco_that_leaves_the_band_again_starts_after_it():
    # steady from 10 ns, one period 5 % long at 30 ns, steady again after it
    edges = steady_edges(RELEASE + 10 * NS)
    late = edges > RELEASE + 30 * NS
    edges[late] += 0.05 * OP_PERIOD
    t, op = wave(edges)

    assert vco_start_ns(t, op, VDD, OP_PERIOD) * NS == pytest.approx(edges[late][0] - RELEASE, abs=10 * PS)


def test_vco_reference_period_must_be_a_period():
    t, op = wave(steady_edges(RELEASE + 12 * NS))

    with pytest.raises(StartupError, match="period"):
        vco_start_ns(t, op, VDD, 0.0)
    with pytest.raises(MeasureError):
        vco_start_ns(t, op, VDD, float("nan"))


# Reference period

def test_reference_period_over_the_last_window():
    # 10 % slow at first, then 250 ps over the last 2.5 ns
    edges = np.concatenate((np.arange(0.1, 1.4, 0.275) * NS, np.arange(1.5 * NS, 4 * NS, OP_PERIOD)))
    t, op = square(edges, 0.4 * OP_PERIOD, step=GRID, stop=4 * NS)

    assert reference_period({"time": t, "v(op)": op}, VDD) == pytest.approx(OP_PERIOD, rel=1e-6)


def test_reference_without_enough_edges_raises():
    t, op = square(np.arange(0.1 * NS, 2.0 * NS, OP_PERIOD), 0.4 * OP_PERIOD, step=GRID, stop=4 * NS)

    with pytest.raises(StartupError, match="does not run"):
        reference_period({"time": t, "v(op)": op}, VDD)
    with pytest.raises(StartupError, match="v\\(op\\)"):
        reference_period({"time": t}, VDD)


# Divider lock

OP_FIRST = RELEASE + 30 * NS - 40 * PS - 100 * OP_PERIOD


def divider(ratio, lock_at=30 * NS, free_period=610 * PS):
    """op steady from OP_FIRST, out free-running until lock_at and then every ratio op periods."""
    op_edges = steady_edges(OP_FIRST)
    locked = op_edges[op_edges >= RELEASE + lock_at - 41 * PS][::ratio] + 40 * PS
    free = np.arange(OP_FIRST + 0.1 * NS, locked[0] - 0.3 * NS, free_period)
    t, op = wave(op_edges, 0.5)
    _, out = wave(np.concatenate((free, locked)), 0.5 / ratio)
    return t, op, out


def test_qdiv_lock_at_30_ns_reads_30():
    t, op, out = divider(2)

    assert qdiv_start_ns(t, op, out, VDD) == pytest.approx(30.0, abs=0.01)


@pytest.mark.parametrize("ratio", [1, 3])
def test_qdiv_wrong_division_never_locks(ratio):
    t, op, out = divider(ratio)

    assert qdiv_start_ns(t, op, out, VDD) is None


def test_qdiv_drifting_phase_never_locks():
    # two op periods and 1 % more: the phase walks 0.2 op periods in ten output periods
    op_edges = steady_edges(RELEASE + 5 * NS)
    t, op = wave(op_edges, 0.5)
    _, out = wave(steady_edges(RELEASE + 5 * NS + 40 * PS, 2.02 * OP_PERIOD))

    assert qdiv_start_ns(t, op, out, VDD) is None


def test_qdiv_without_op_is_none():
    t, op = wave([])
    _, out = wave(steady_edges(RELEASE + 5 * NS, 2 * OP_PERIOD))

    assert qdiv_start_ns(t, op, out, VDD) is None


def test_figures_of_a_run_table():
    t, op, out = divider(2, lock_at=35 * NS)
    table = {"time": t, "v(op)": op, "v(i)": out}

    result = figures(table, VDD, OP_PERIOD)

    assert result["vco_start_ns"] == pytest.approx((OP_FIRST - RELEASE) / NS, abs=0.01)
    assert result["qdiv_start_ns"] == pytest.approx(35.0, abs=0.3)
    assert result["vco_started"] and result["qdiv_locked"]
    assert result["run_ns"] == pytest.approx((t[-1] - RELEASE) / NS)


def test_figures_of_a_ring_that_never_started_read_the_run_length():
    t, op = wave([])
    table = {"time": t, "v(op)": op, "v(i)": op}

    result = figures(table, VDD, OP_PERIOD)

    assert result["vco_start_ns"] == result["qdiv_start_ns"] == pytest.approx((RUN - GRID - RELEASE) / NS, abs=0.01)
    assert not result["vco_started"] and not result["qdiv_locked"]


# Stopping the run

def test_decided_once_the_start_holds_and_the_divider_locks():
    t, op, out = divider(2, lock_at=35 * NS)
    table = {"time": t, "v(op)": op, "v(i)": out}

    assert decided(table, VDD, OP_PERIOD)
    assert not decided(table, VDD, 1.05 * OP_PERIOD)
    assert not decided({**table, "v(i)": op}, VDD, OP_PERIOD)


def test_not_decided_before_the_start_has_held():
    # 5 % long periods until 30 ns, then steady; the divider follows op throughout
    slow = RELEASE + 10 * NS + 1.05 * OP_PERIOD * np.arange(77)
    edges = np.concatenate((slow, slow[-1] + OP_PERIOD * np.arange(1, 60)))
    t, op = wave(edges, 0.5)
    _, out = wave(edges[::2] + 40 * PS, 0.25)
    first = slow.size - 1
    for count, expected in ((STEADY + CONFIRM - 1, False), (STEADY + CONFIRM + 1, True)):
        inside = t <= edges[first + count] + 0.5 * OP_PERIOD
        table = {"time": t[inside], "v(op)": op[inside], "v(i)": out[inside]}

        assert decided(table, VDD, OP_PERIOD) is expected


def test_silent_after_give_up_with_no_op_edge():
    t, op = wave([])
    table = {"time": t, "v(op)": op, "v(i)": op}
    early = t <= RELEASE + 39 * NS

    assert silent(table, VDD)
    assert not silent({name: column[early] for name, column in table.items()}, VDD)
    t, op = wave(steady_edges(RELEASE + 50 * NS))
    assert not silent({"time": t, "v(op)": op, "v(i)": op}, VDD)


# Garbled and missing input

def test_garbled_waveforms_raise():
    t, op, out = divider(2)
    broken = op.copy()
    broken[1000] = np.nan

    with pytest.raises(MeasureError):
        vco_start_ns(t, broken, VDD, OP_PERIOD)
    with pytest.raises(MeasureError):
        qdiv_start_ns(t, op, out[:-5], VDD)
    with pytest.raises(MeasureError):
        vco_start_ns(t[::-1], op, VDD, OP_PERIOD)


def test_missing_vector_raises():
    t, op, _ = divider(2)

    with pytest.raises(StartupError, match="v\\(i\\)"):
        figures({"time": t, "v(op)": op}, VDD, OP_PERIOD)
    with pytest.raises(StartupError, match="v\\(op\\)"):
        decided({"time": t, "v(i)": op}, VDD, OP_PERIOD)


def test_missing_waveform_file_raises(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.read_table(tmp_path / "startup.txt")


# Threshold mismatch

NETLIST = """\
.subckt vco vdd vss a y
Nmp y a vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: switch
Nmn y a vss vss nmos_lvt l=20n nfin=4
Nsrc s a vss vss nmos_lvt l=40n nfin=16 ; 16 fins: source
Rk y s 1Meg
.ends vco
.subckt bias vdd vss a y
Nb y a vss vss nmos_lvt l=40n nfin=2
.ends bias
.subckt qdiv vdd vss a y
Ninj y a vss vss nmos_lvt l=20n nfin=9 ; 9 fins: injection
.ends qdiv
"""
SIGMA = 0.015


def device_lines(text, cell):
    body = text.split(f".subckt {cell} ")[1].split(".ends")[0]
    return [line for line in body.splitlines() if line.startswith("N")]


def test_mismatch_on_every_device_of_the_named_cells():
    text, offsets = mismatch(NETLIST, seed=7, sigma=SIGMA)

    devices = device_lines(text, "vco") + device_lines(text, "qdiv")
    assert len(devices) == 4
    assert all(re.search(r"nfin=\d+ delvtrand=\S+", line) for line in devices)
    assert "delvtrand" not in "\n".join(device_lines(text, "bias"))
    assert "Rk y s 1Meg" in text
    assert "delvtrand=" in device_lines(text, "vco")[0].split(";")[0]
    assert device_lines(text, "vco")[0].endswith("; 1 fin: switch")
    assert list(offsets) == ["vco.Nmp", "vco.Nmn", "vco.Nsrc", "qdiv.Ninj"]


def test_mismatch_sigma_scales_with_fins():
    text, offsets = mismatch(NETLIST, seed=7, sigma=SIGMA)

    fins = np.array([1, 4, 16, 9])
    draws = np.random.default_rng(7).standard_normal(fins.size)
    assert np.array(list(offsets.values())) == pytest.approx(SIGMA / np.sqrt(fins) * draws, rel=1e-12)
    written = [float(value) for value in re.findall(r"delvtrand=(\S+)", text)]
    assert written == pytest.approx(list(offsets.values()), rel=1e-6)


def test_mismatch_spread_over_many_devices():
    lines = [".subckt vco vdd vss a y"]
    lines += [f"N{k} y a vss vss nmos_lvt l=20n nfin={1 if k % 2 else 16}" for k in range(4000)]
    lines += [".ends vco", ".subckt qdiv vdd vss a y", ".ends qdiv"]
    _, offsets = mismatch("\n".join(lines), seed=3, sigma=SIGMA)

    values = np.array(list(offsets.values()))
    assert np.std(values[1::2]) == pytest.approx(SIGMA, rel=0.06)
    assert np.std(values[0::2]) == pytest.approx(SIGMA / 4, rel=0.06)


def test_mismatch_same_seed_same_values():
    first, _ = mismatch(NETLIST, seed=1, sigma=SIGMA)
    again, _ = mismatch(NETLIST, seed=1, sigma=SIGMA)
    other, _ = mismatch(NETLIST, seed=2, sigma=SIGMA)

    assert first == again
    assert first != other


def test_mismatch_rejects_bad_netlists():
    with pytest.raises(StartupError, match="nfin"):
        mismatch(NETLIST.replace("nfin=4", ""), sigma=SIGMA)
    with pytest.raises(StartupError, match="qdiv"):
        mismatch(NETLIST.split(".subckt qdiv")[0], sigma=SIGMA)
    with pytest.raises(StartupError, match="delvtrand"):
        mismatch(NETLIST.replace("nfin=16", "nfin=16 delvtrand=0.01"), sigma=SIGMA)


def test_mismatch_covers_the_cells(typical):
    netlist = spice.netlist()
    text, offsets = mismatch(netlist)

    for cell in ("vco", "qdiv"):
        lines = device_lines(text, cell)
        assert len(lines) == len(device_lines(netlist, cell)) > 0
        assert all("delvtrand=" in line for line in lines)
    for cell in ("bias", "vtoi", "qbuf"):
        assert device_lines(text, cell) == device_lines(netlist, cell)
    nfin = {f"vco.{line.split()[0]}": int(re.search(r"nfin=(\d+)", line).group(1))
            for line in device_lines(netlist, "vco")}
    largest = max(nfin, key=nfin.get)
    assert abs(offsets[largest]) < 6 * 0.015 / math.sqrt(nfin[largest])
    ring = [name for name in offsets if name.startswith("vco.xr")]
    assert len(ring) == len({offsets[name] for name in ring}) == 8 * 8 + 4


NETLIST_WITH_QBUF = ".subckt qbuf vdd vss a y\n.ends qbuf\n"


HIERARCHY = """\
.subckt vco vdd vss a y
Nhd y a vdd vdd pmos_lvt l=40n nfin=4 ; 4 fins: header
xone vdd vss a m half
xtwo vdd vss m y half ; second side
.ends vco
.subckt half vdd vss in out
Nsw out in s vss nmos_lvt l=20n nfin=1
xinv vdd vss out inv
.ends half
.subckt inv vdd vss a
Np b a vdd vdd pmos_lvt l=20n nfin=16
.ends inv
.subckt qdiv vdd vss a y
.ends qdiv
"""


def test_mismatch_gives_every_instance_its_own_offsets():
    text, offsets = mismatch(HIERARCHY, seed=7, sigma=SIGMA)

    assert list(offsets) == ["vco.Nhd", "vco.xone.Nsw", "vco.xone.xinv.Np",
                             "vco.xtwo.Nsw", "vco.xtwo.xinv.Np"]
    fins = np.array([4, 1, 16, 1, 16])
    draws = np.random.default_rng(7).standard_normal(fins.size)
    assert np.array(list(offsets.values())) == pytest.approx(SIGMA / np.sqrt(fins) * draws, rel=1e-12)
    assert "xone vdd vss a m half_vco_xone\n" in text
    assert "xtwo vdd vss m y half_vco_xtwo ; second side\n" in text
    assert "xinv vdd vss out inv_vco_xone_xinv\n" in text
    copy = text.split(".subckt half_vco_xtwo vdd vss in out\n")[1].split(".ends half_vco_xtwo")[0]
    assert f"delvtrand={offsets['vco.xtwo.Nsw']:.6e}" in copy
    assert f"delvtrand={offsets['vco.xone.Nsw']:.6e}" not in copy
    assert "delvtrand" not in HIERARCHY.split(".subckt half")[1]
    assert device_lines(text, "half") == device_lines(HIERARCHY, "half")


def test_mismatch_rejects_an_instance_of_a_missing_subcircuit():
    with pytest.raises(StartupError, match="lacks: xone"):
        mismatch(HIERARCHY.replace("a m half", "a m nokit_cell"), sigma=SIGMA)
    with pytest.raises(StartupError, match="lacks"):
        mismatch(HIERARCHY.replace("xtwo vdd vss m y half", "xtwo"), sigma=SIGMA)


# Start state

def test_latched_state_has_equal_sides_and_alternating_stages():
    state = latched_state(VDD)

    for stage in range(1, 5):
        assert state[f"ra{stage}"] == state[f"rb{stage}"]
    assert [state[f"ra{stage}"] for stage in range(1, 5)] == [0.0, VDD, 0.0, VDD]


STATE = {"xvco.ra1": 0.0, "xvco.xra1.pt": 0.0724, "i": VDD}


def test_power_down_deck_starts_latched_with_the_shunt(typical):
    text = startup.power_down_deck(VDD, "mismatch.sp", NETLIST_WITH_QBUF)

    initial = " ".join(line for line in text.splitlines() if line.startswith(".ic"))
    assert "v(xvco.ra1)=0" in initial and "v(xvco.rb1)=0" in initial and "v(xvco.ra2)=0.7" in initial
    assert "v(i)=0.7 v(ib)=0.7 v(q)=0 v(qb)=0" in initial
    assert "rshunt=1e10" in text
    assert "vpd pd 0 pwl(0 0.7 2e-09 0.7 2.002e-09 0)" in text or "vpd pd 0 pwl(0 0.7 2e-09 0.7 2.02e-09 0)" in text
    assert "wrdata state.txt all" in text
    assert " uic" not in text


def test_start_up_deck_has_no_shunt_and_starts_from_the_state(typical):
    text = startup.deck(VDD, "mismatch.sp", NETLIST_WITH_QBUF, STATE, stop=266 * NS, step=2.5 * PS)

    assert "rshunt" not in text
    assert ".option method=trap\n" in text
    assert ".ic v(xvco.ra1)=0 v(xvco.xra1.pt)=0.0724 v(i)=0.7\n" in text
    assert "vpd pd 0 pwl(0 0.7 2e-09 0.7 2.02e-09 0)" in text
    assert "vfast fast 0 pwl(0 0.7 2.58e-07 0.7 2.5802e-07 0)" in text
    assert ".tran 1p 2.66e-07 0 2.5e-12" in text
    assert ".control" not in text and " uic" not in text
    assert ".include mismatch.sp" in text
    assert text.count(" qbuf\n") == 4
    assert text.count("rel_") >= 4


def test_fast_falls_with_a_short_run(typical):
    text = startup.deck(VDD, "mismatch.sp", NETLIST_WITH_QBUF, STATE, stop=100 * NS)

    assert "vfast fast 0 pwl(0 0.7 1e-07 0.7 1.0002e-07 0)" in text


def test_long_deck_takes_the_fine_charge_tolerance(typical):
    text = startup.long_deck(VDD, "mismatch.sp", NETLIST_WITH_QBUF, STATE)

    assert "rshunt" not in text
    assert "chgtol=1e-16 trtol=1" in text
    assert "tran 1p 2.66e-07 0 2e-11" in text
    assert "wrdata startup.txt v(op) v(i) v(nbf)" in text


def test_reference_deck_kicks_the_ring_and_pins_stage_2(typical):
    text = startup.reference_deck(VDD, "mismatch.sp", NETLIST_WITH_QBUF)

    initial = " ".join(line for line in text.splitlines() if line.startswith(".ic"))
    assert "v(xvco.ra1)=0 " in initial and "v(xvco.rb1)=0.7" in initial
    assert "v(q)=0.7 v(qb)=0" in initial and "v(i)=" not in initial
    assert "vpd pd 0 0\n" in text and "vfast fast 0 {vdd}\n" in text
    assert "rshunt" not in text


def test_state_values_leave_out_driven_and_inner_nodes():
    table = {"time": np.array([0.0, 1e-13]), "vdd": np.array([0.7, 0.7]), "xvco.ra1": np.array([0.0, 0.1]),
             "n.xvco.xra1.nsp#di": np.array([0.6, 0.6]), "vdd#branch": np.array([1e-6, 1e-6]),
             "i": np.array([0.7, 0.69])}

    assert state_values(table) == {"xvco.ra1": 0.0, "i": 0.7}
    with pytest.raises(StartupError):
        state_values({"time": np.array([0.0]), "vdd": np.array([0.7])})


def test_step_follows_the_process(typical, monkeypatch):
    assert startup.max_step() == 2.5e-12
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    assert startup.max_step() == 4e-12
    monkeypatch.setenv("SIGNOFF_PROCESS", "nokit")
    with pytest.raises(StartupError, match="nokit"):
        startup.max_step()


def test_vco_that_stops_again_is_none():
    t, op = wave(steady_edges(RELEASE + 10 * NS, stop=40 * NS))

    assert vco_start_ns(t, op, VDD, OP_PERIOD) is None


def test_qdiv_that_slips_before_the_end_is_none():
    op_edges = steady_edges(OP_FIRST)
    locked = op_edges[op_edges >= RELEASE + 30 * NS - 41 * PS][::2] + 40 * PS
    slipped = np.concatenate((locked[locked < 45 * NS], steady_edges(45.1 * NS, 3 * OP_PERIOD)))
    t, op = wave(op_edges, 0.5)
    _, out = wave(slipped, 0.25)

    assert qdiv_start_ns(t, op, out, VDD) is None


def test_qdiv_that_stops_is_none():
    op_edges = steady_edges(OP_FIRST)
    locked = op_edges[op_edges >= RELEASE + 30 * NS - 41 * PS][::2] + 40 * PS
    t, op = wave(op_edges, 0.5)
    _, out = wave(locked[locked < 45 * NS], 0.25)

    assert qdiv_start_ns(t, op, out, VDD) is None


# Paused runs through ngspice's pipe mode

RC = """* rc under a clock
v1 a 0 pulse(0 0.7 0 10p 10p 0.5n 1n)
r1 a b 1k
c1 b 0 0.1p
.tran 1p 6n 0 5p
.save v(a) v(b)
.end
"""


def test_run_checked_stops_once_done(tmp_path):
    seen = []

    def done(table):
        seen.append(float(table["time"][-1]))
        return table["time"][-1] > 3.5e-9

    table = startup.run_checked(RC, tmp_path, "rc", 6e-9, ("v(a)", "v(b)"), done, first=2e-9, every=1e-9)

    assert seen == pytest.approx([2e-9, 3e-9, 4e-9], abs=20e-12)
    assert table["time"][-1] == pytest.approx(4e-9, abs=20e-12)
    assert set(table) == {"time", "v(a)", "v(b)"}
    assert spice.END_MARKER in (tmp_path / "rc.log").read_text()


def test_run_checked_runs_to_the_end_when_never_done(tmp_path):
    table = startup.run_checked(RC, tmp_path, "rc", 6e-9, ("v(b)",), lambda table: False,
                                first=2e-9, every=1.5e-9)

    assert table["time"][-1] == pytest.approx(6e-9)
    assert np.all(np.diff(table["time"]) > 0)
    assert np.interp(5.4e-9, table["time"], table["v(b)"]) > 0.6


def test_run_checked_fails_on_a_deck_error(tmp_path):
    with pytest.raises(spice.SpiceError):
        startup.run_checked(RC.replace("r1 a b 1k", "x1 a b nokit_cell"), tmp_path, "rc", 6e-9, ("v(b)",),
                            lambda table: False, first=2e-9)
    with pytest.raises(spice.SpiceError):
        startup.run_checked(RC, tmp_path, "rc", 6e-9, ("v(nowhere)",), lambda table: False, first=2e-9)
