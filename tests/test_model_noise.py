import math
from pathlib import Path

import numpy as np
import pytest

from fabricpll.model import isf, noise
from fabricpll.model.isf import NoiseError

F = np.logspace(3, 9, 241)

# one device's densities as the one-nmos deck below gave them (V/sqrt(Hz) at its drain)
WHITE = 3.0225e-12
FLICKER_1K = 9.264e-11
RECORDED_WHITE = 9.135465920115887e-24
RECORDED_FLICKER_1K = 8.582324687981063e-21


def write_raw(path, columns, cut=0, nan=False):
    """An ngspice ASCII noise file with these vectors, optionally cut short or with a NaN."""
    names = list(columns)
    points = len(columns["frequency"])
    lines = ["Title: * one nmos, drain held through 1 ohm", "Plotname: Noise Spectral Density Curves",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        values = [columns[name][point] for name in names]
        if nan and point == 1:
            values[2] = float("nan")
        lines.append(f" {point}\t{values[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in values[1:]]
        lines.append("")
    if cut:
        lines = lines[:-cut]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def one_device(path, **options):
    """A drain held through 1 ohm with one nmos (n.xa.n1) and the 1 ohm resistor (rs)."""
    frequency = np.logspace(3, 7, 9)
    flicker = FLICKER_1K * np.sqrt(1e3 / frequency)
    device = np.sqrt(WHITE ** 2 + flicker ** 2)
    resistor = np.full_like(frequency, 1.287e-10)
    columns = {"frequency": frequency, "inoise_spectrum": device / 0.05,
               "onoise_n.xa.n1": device, "onoise_n.xa.n1_1overf": flicker,
               "onoise_n.xa.n1_id": np.full_like(frequency, WHITE),
               "onoise_rs": resistor, "onoise_rs_1overf": np.zeros_like(frequency),
               "onoise_spectrum": np.sqrt(device ** 2 + resistor ** 2)}
    return write_raw(path, columns, **options)


# Integration

def test_white_phase_noise_gives_its_known_jitter():
    density = 1e-16
    carrier = 2.25e9
    expected = math.sqrt(density * (125e6 - 10e3)) / (2 * math.pi * carrier)

    assert noise.jitter_rms(np.full_like(F, density), F, carrier=carrier) == pytest.approx(expected, rel=1e-9)
    assert noise.jitter_rms(np.full_like(F, 2 * density), F, carrier=carrier) == pytest.approx(
        math.sqrt(2) * expected, rel=1e-9)


def test_power_law_integral_is_exact_between_points():
    coarse = np.logspace(3, 9, 7)

    assert noise.integrate(1e-6 / coarse ** 2, coarse, 1e4, 1e8) == pytest.approx(1e-6 * (1e-4 - 1e-8), rel=1e-9)
    assert noise.integrate(1e-6 / coarse, coarse, 1e4, 1e8) == pytest.approx(1e-6 * math.log(1e4), rel=1e-9)


def test_callable_density_is_evaluated_on_the_grid():
    carrier = 1e9
    from_array = noise.jitter_rms(1e-10 / F ** 2, F, carrier=carrier)

    assert noise.jitter_rms(lambda f: 1e-10 / f ** 2, F, carrier=carrier) == pytest.approx(from_array)


def test_oscillator_noise_through_a_known_high_pass():
    corner = 4e6
    level = 1e-2  # rad^2 Hz, so S(f) = level / f^2
    transfers = {"oscillator": lambda f: 1j * f / (corner + 1j * f)}
    shaped = noise.noise_by_source({"ring": ("oscillator", level / F ** 2)}, transfers, F)
    expected = level / 4 / corner * (math.atan(125e6 / corner) - math.atan(10e3 / corner))
    carrier = 2.25e9

    assert noise.integrate(shaped["ring"], F, 10e3, 125e6) == pytest.approx(expected, rel=2e-3)
    assert noise.jitter_rms(shaped["ring"], F, carrier=carrier) == pytest.approx(
        math.sqrt(expected) / (2 * math.pi * carrier), rel=1e-3)


def test_output_side_source_is_not_divided():
    shaped = noise.noise_by_source({"buffers": (None, np.full_like(F, 3e-18))}, {}, F)

    assert np.allclose(shaped["buffers"], 3e-18)


def test_missing_transfer_and_bad_inputs_fail():
    with pytest.raises(NoiseError, match="needs transfer 'pump'"):
        noise.noise_by_source({"pump": ("pump", np.ones_like(F))}, {}, F)
    with pytest.raises(NoiseError, match="negative"):
        noise.noise_by_source({"ring": (None, -np.ones_like(F))}, {}, F)
    with pytest.raises(NoiseError, match="not finite"):
        noise.jitter_rms(np.full_like(F, np.nan), F, carrier=1e9)
    with pytest.raises(NoiseError, match="not inside"):
        noise.jitter_rms(np.ones(5), np.logspace(5, 9, 5), carrier=1e9)
    with pytest.raises(NoiseError, match="carrier"):
        noise.jitter_rms(np.ones_like(F), F)


def test_transfer_function_of_s_is_evaluated_on_the_imaginary_axis():
    class HighPass:
        poles = None

        def __call__(self, s):
            return s / (s + 2 * np.pi * 1e6)

    shaped = noise.noise_by_source({"ring": ("oscillator", np.ones_like(F))}, {"oscillator": HighPass()}, F, divide=1)

    assert shaped["ring"][np.argmin(abs(F - 1e6))] == pytest.approx(0.5, rel=0.05)


# Impulse sensitivity

def known_isf(phase, scale=1.0):
    return scale * (0.2e14 + 1.0e14 * np.sin(phase) + 0.3e14 * np.cos(phase) - 0.2e14 * np.sin(2 * phase))


def synthetic_ring(isf_of, period=222e-12, planned=222e-12, charge=isf.KICK_CHARGE, step=0.05e-12):
    """Sine waves on every edge node whose common phase jumps by ISF(phase) * charge at each kick.

    ra1 crosses mid-rail rising at phase zero, the other nodes sit at fixed places in the cycle.
    """
    schedule = isf.plan(1 / planned)
    kicks = schedule["kicks"]
    t = np.arange(0.0, schedule["stop"] + 20e-12, step)
    phase = np.zeros_like(t)
    jump = 0.0
    for centre in kicks:
        theta = (2 * np.pi * centre / period + jump) % (2 * np.pi)
        jump += isf_of(theta) * charge
        phase[t >= centre] = jump
    columns = {"time": t}
    for index, node in enumerate(isf.EDGE_NODES):
        place = 0.0 if node == isf.KICKED else 2 * np.pi * index / 9.7
        columns[node] = 0.35 * (1 + np.sin(2 * np.pi * t / period + phase - place))
    return isf.edge_sets(columns, 0.7), schedule


GRID = np.linspace(0, 2 * np.pi, 400, endpoint=False)


@pytest.mark.parametrize("offset", [0.0, -0.006, 0.001], ids=["on plan", "0.6 % slow", "0.1 % fast"])
def test_isf_of_a_known_ring_is_recovered(offset):
    period = 222e-12 / (1 + offset)
    edges, schedule = synthetic_ring(known_isf, period=period)
    phases, shifts, fitted = isf.kick_sensitivity(edges, schedule["intervals"], schedule["kicks"])
    table = isf.fit_isf(phases, shifts)

    assert fitted == pytest.approx(period, rel=1e-6)
    assert isf.isf_value(table, GRID) == pytest.approx(known_isf(GRID), abs=0.05e14)
    assert isf.isf_rms(table) == pytest.approx(np.sqrt(np.mean(known_isf(GRID) ** 2)), rel=0.02)
    assert isf.isf_dc(table) == pytest.approx(0.2e14, rel=0.1)


def test_isf_sign_and_scale_follow_the_kick():
    edges, schedule = synthetic_ring(lambda phase: known_isf(phase, -2.0))
    phases, shifts, _ = isf.kick_sensitivity(edges, schedule["intervals"], schedule["kicks"])
    table = isf.fit_isf(phases, shifts)

    assert isf.isf_value(table, GRID) == pytest.approx(known_isf(GRID, -2.0), abs=0.1e14)
    assert isf.isf_dc(table) == pytest.approx(-0.4e14, rel=0.1)


def test_kick_phase_is_read_from_the_kicked_node():
    # shifting every node but ra1 leaves the phases where they were
    edges, schedule = synthetic_ring(known_isf)
    moved = {kind: (times + 17e-12 if kind[0] != isf.KICKED else times) for kind, times in edges.items()}
    phases, _, _ = isf.kick_sensitivity(edges, schedule["intervals"], schedule["kicks"])
    again, _, _ = isf.kick_sensitivity(moved, schedule["intervals"], schedule["kicks"])

    assert again == pytest.approx(phases, abs=1e-6)


def test_interval_without_edges_fails():
    edges, schedule = synthetic_ring(known_isf)
    intervals = list(schedule["intervals"])
    intervals[3] = (intervals[3][0], intervals[3][0] + 1e-15)

    with pytest.raises(NoiseError, match="no edge between"):
        isf.kick_sensitivity(edges, intervals, schedule["kicks"])


def test_first_interval_with_every_edge_once_fails():
    edges = {("ra1", "rise"): np.array([1e-10, 3e-10]), ("op", "rise"): np.array([1.5e-10, 3.5e-10])}

    with pytest.raises(NoiseError, match="no kind of edge twice"):
        isf.fit_timeline(edges, [(0.9e-10, 2e-10), (2.5e-10, 4e-10)])


def test_kicks_on_nearly_one_phase_are_averaged_into_one_point():
    phases = np.linspace(0, 2 * np.pi, 24, endpoint=False)
    values = known_isf(phases)
    # a second kick 0.0005 of a cycle after the fifth, 5 % off it, and one across the wrap
    phases = np.concatenate((phases, [phases[5] + 2 * np.pi * 0.0005, 2 * np.pi * 0.9997]))
    values = np.concatenate((values, [1.05 * values[5], known_isf(0.0) * 0.95]))
    table = isf.fit_isf(phases, values)

    def at(phase):
        return table[1][np.argmin(np.abs(np.angle(np.exp(1j * (table[0] - phase)))))]

    assert table.shape == (2, 24)
    assert at(phases[5]) == pytest.approx(1.025 * known_isf(phases[5]), rel=1e-9)
    assert at(0.0) == pytest.approx(0.975 * known_isf(0.0), rel=1e-9)
    assert isf.isf_rms(table) == pytest.approx(np.sqrt(np.mean(known_isf(GRID) ** 2)), rel=0.01)


def test_kicks_bunched_in_half_a_cycle_fail():
    phases = np.linspace(0, np.pi, 24)

    with pytest.raises(NoiseError, match="gap"):
        isf.fit_isf(phases, np.sin(phases))


def test_too_few_kicks_fail():
    phases = np.linspace(0, 2 * np.pi, 8, endpoint=False)

    with pytest.raises(NoiseError, match="too few"):
        isf.fit_isf(phases, np.sin(phases))


def test_ring_phase_noise_from_known_isf_and_densities():
    phases = 2 * np.pi * np.arange(isf.PHASES) / isf.PHASES
    table = isf.fit_isf(GRID, known_isf(GRID))
    frequency = np.array([1e3, 1e9])
    on = {"white": 4e-24, "flicker": 1e-20 * 1e3 / frequency}
    off = {"white": 0.0, "flicker": 0 * frequency}
    # one device, on through the first half of the cycle only
    stages = {"frequency": frequency,
              "kicked": [{"n.a": on if phase < np.pi else off} for phase in phases]}
    result = isf.ring_phase_noise(table, phases, stages, np.array([1e6]), counts={"kicked": 1})
    h = known_isf(phases)
    first = phases < np.pi
    white = np.mean(np.where(first, h ** 2 * 4e-24, 0))
    flicker = np.mean(np.where(first, h * np.sqrt(1e-20 * 1e-3), 0)) ** 2

    assert result["white"][0] == pytest.approx(white / (2 * np.pi * 1e6) ** 2, rel=1e-3)
    assert result["flicker"][0] == pytest.approx(flicker / (2 * np.pi * 1e6) ** 2, rel=1e-3)


# ngspice noise output

def test_noise_output_of_one_device_is_read(tmp_path):
    table = isf.read_raw(one_device(tmp_path / "noise0.raw"))
    devices = isf.device_noise(table, prefix="n.xa.")
    entry = devices["n.xa.n1"]

    assert table["frequency"][0] == pytest.approx(1e3)
    assert set(devices) == {"n.xa.n1"}
    assert entry["white"] == pytest.approx(WHITE ** 2, rel=0.01)
    assert entry["flicker"][0] == pytest.approx(FLICKER_1K ** 2, rel=0.01)


def test_missing_noise_output_fails(tmp_path):
    with pytest.raises(NoiseError, match="missing noise output"):
        isf.read_raw(tmp_path / "noise0.raw")


@pytest.mark.parametrize("options, message", [({"cut": 12}, "garbled"), ({"nan": True}, "non-finite")])
def test_garbled_noise_output_fails(tmp_path, options, message):
    with pytest.raises(NoiseError, match=message):
        isf.read_raw(one_device(tmp_path / "noise0.raw", **options))


def test_noise_output_without_the_device_fails(tmp_path):
    with pytest.raises(NoiseError, match="names no device"):
        isf.device_noise(isf.read_raw(one_device(tmp_path / "noise0.raw")), prefix="n.xkicked0.")


def test_ring_run_without_a_column_fails():
    table = {"time": [0, 1], **{name: [0, 1] for name in isf.COLUMNS.values()}}
    del table["v(xvco.nbr)"]

    with pytest.raises(NoiseError, match="lacks v\\(xvco.nbr\\)"):
        isf.ring_columns(table)


# Frequency sensitivities

def stepped_ring(frequencies, stop=None):
    schedule = isf.plan(4.5e9)
    t = np.arange(0.0, stop or schedule["stop"] + 50e-12, 0.1e-12)
    rate = np.full_like(t, frequencies[0])
    for step, value in zip(schedule["steps"], frequencies[1:]):
        rate[t >= step] = value
    phase = np.concatenate(([0.0], np.cumsum(rate[1:] * np.diff(t))))
    columns = {"time": t, **{node: 0.35 * (1 + np.sin(2 * np.pi * phase - index)) for index, node in
                             enumerate(isf.EDGE_NODES)}}
    return isf.edge_sets(columns, 0.7), schedule, t[-1]


def test_frequency_slopes_from_the_step_windows():
    edges, schedule, stop = stepped_ring([4.50e9, 4.46e9, 4.49e9, 4.52e9])
    slopes = isf.sensitivities(edges, schedule["windows"], stop)

    assert slopes["frequency"] == pytest.approx(4.50e9, rel=1e-5)
    assert slopes["itune"] == pytest.approx(-0.04e9 / isf.ITUNE_STEP, rel=1e-3)
    assert slopes["nbr"] == pytest.approx(0.03e9 / isf.NBR_STEP, rel=1e-3)
    assert slopes["vctl"] == pytest.approx(0.03e9 / isf.VCTL_STEP, rel=1e-3)


def test_ring_run_that_stops_early_fails():
    schedule = isf.plan(4.5e9)
    edges, _, stop = stepped_ring([4.5e9] * 4, stop=schedule["windows"][2][1])

    with pytest.raises(NoiseError, match="before its last step window"):
        isf.sensitivities(edges, schedule["windows"], stop)


# Ring core current

CORE_PERIOD = 0.3e-9
CORE_WINDOW = (0.1e-9, 0.5e-9)


def core_run(drawn=0.3e-3, returned=0.3e-3):
    """Core currents drawn on edges, a mean of drawn from vdd and of returned to vss."""
    t = np.arange(0.0, 0.6e-9, 0.1e-12)
    wave = 1 + np.cos(2 * np.pi * t / CORE_PERIOD)
    return {"time": t, "core_vdd": drawn * wave, "core_vss": returned * np.roll(wave, 1500)}


def test_ring_core_current_is_read_over_whole_periods():
    columns = core_run()

    assert isf.core_current(columns, CORE_WINDOW, CORE_PERIOD) == pytest.approx(0.3e-3, rel=1e-3)
    # the whole window holds 1.33 periods and reads a fifth low
    assert noise.measure.mean(columns["time"], columns["core_vdd"], *CORE_WINDOW) < 0.25e-3
    assert isf.core_current(core_run(0.6e-3, 0.6e-3), CORE_WINDOW, CORE_PERIOD) == pytest.approx(0.6e-3, rel=1e-3)


@pytest.mark.parametrize("drawn, returned", [(0.3e-3, 0.15e-3), (0.15e-3, 0.3e-3), (0.3e-3, 0.32e-3)])
def test_ring_core_that_returns_another_current_fails(drawn, returned):
    with pytest.raises(NoiseError, match="returns"):
        isf.core_current(core_run(drawn, returned), CORE_WINDOW, CORE_PERIOD)


def test_ring_core_current_of_the_wrong_sign_or_not_finite_fails():
    with pytest.raises(NoiseError, match="draws"):
        isf.core_current(core_run(-0.3e-3, -0.3e-3), CORE_WINDOW, CORE_PERIOD)
    columns = core_run()
    columns["core_vdd"][2000] = np.nan
    with pytest.raises(NoiseError, match="ring core current: waveform holds non-finite"):
        isf.core_current(columns, CORE_WINDOW, CORE_PERIOD)


@pytest.mark.parametrize("window, period, message", [
    (CORE_WINDOW, 0.5e-9, "no whole period"), (CORE_WINDOW, float("nan"), "without a period"),
    ((0.3e-9, 0.7e-9), CORE_PERIOD, "does not cover")])
def test_ring_core_current_without_a_whole_period_in_the_run_fails(window, period, message):
    with pytest.raises(NoiseError, match=message):
        isf.core_current(core_run(), window, period)


def cell_devices(name):
    """(instance, drain, gate, source) of every FinFET of one subcircuit of the oscillator cell."""
    text = (Path(__file__).resolve().parent.parent / "cells" / "vco.sp").read_text()
    body = text.split(f".subckt {name} ")[1].split(f".ends {name}")[0]
    return [tuple(line.split()[:4]) for line in body.splitlines() if line.lower().startswith("n")]


@pytest.mark.parametrize("stage", ["vco_half", "vco_kicked"])
def test_core_sources_are_every_supply_path_of_a_stage(stage):
    devices = cell_devices(stage)
    found = {"vdd": {device.lower() for device, drain, _, source in devices if "vdd" in (drain, source)},
             "vss": {device.lower() for device, drain, _, source in devices if "vss" in (drain, source)}}

    assert found == {side: set(names) for side, names in isf.CORE_SOURCES.items()}


def test_ring_deck_sums_every_core_source_of_the_eight_nodes(typical):
    deck, _ = isf.ring_deck(7, 0.35, 0.7, 4.2e9)
    lets = {line.split()[1]: line for line in deck.splitlines() if line.startswith("let ")}

    for side, sign in (("vdd", "-("), ("vss", "@")):
        line = lets[isf.COLUMNS[f"core_{side}"]]
        assert line.split("= ", 1)[1].startswith(sign)
        assert line.count("[ids]") == 16
        for node in isf.RING_NODES:
            for device in isf.CORE_SOURCES[side]:
                assert f"@n.xvco.x{node}.{device}[ids]" in line
    assert all(name in deck.split("save all", 1)[1].split("\n", 1)[0]
               for name in isf.core_devices("vdd") + isf.core_devices("vss"))


@pytest.mark.parametrize("offset", [-0.002, 0.0, 0.002])
def test_kick_plan_covers_the_cycle_near_the_planned_rate(offset):
    schedule = isf.plan(4.5e9)
    phases = (schedule["kicks"] * 4.5e9 * (1 + offset)) % 1.0 * 2 * np.pi
    count, gap = isf.coverage(isf.fit_isf(phases, np.ones_like(phases)))

    assert count >= isf.GOOD_KICKS and gap <= isf.GOOD_GAP


def test_kick_plan_far_off_the_rate_covers_too_little():
    schedule = isf.plan(4.5e9)
    phases = (schedule["kicks"] * 4.5e9 * 1.012) % 1.0 * 2 * np.pi

    with pytest.raises(NoiseError, match="too few|gap"):
        isf.fit_isf(phases, np.ones_like(phases))


# Stage noise, one run for every fixture

def stage_table(skip=None):
    frequency = np.logspace(3, 9, 4)
    columns = {"frequency": frequency, "inoise_spectrum": np.ones(4), "onoise_spectrum": np.ones(4)}
    for kind in ("kicked", "half"):
        for j in range(isf.PHASES):
            device = f"n.x{kind}{j}.nsp"
            if device == skip:
                continue
            white = 1e-12 * (j + 1) * (2 if kind == "half" else 1)
            columns[f"onoise_{device}"] = np.full(4, white)
            columns[f"onoise_{device}_1overf"] = np.zeros(4)
    return columns


def test_stage_noise_reads_every_fixture_from_one_run(tmp_path):
    write_raw(tmp_path / "noise_stages.raw", stage_table())
    stages = isf.stage_noise(tmp_path)

    assert stages["half"][5]["nsp"]["white"] == pytest.approx((12e-12) ** 2, rel=1e-6)
    assert stages["kicked"][23]["nsp"]["white"] == pytest.approx((24e-12) ** 2, rel=1e-6)


def test_stage_noise_without_a_fixture_fails(tmp_path):
    write_raw(tmp_path / "noise_stages.raw", stage_table(skip="n.xhalf23.nsp"))

    with pytest.raises(NoiseError, match="names no device under 'n.xhalf23.'"):
        isf.stage_noise(tmp_path)


def test_missing_or_garbled_stage_noise_fails(tmp_path):
    with pytest.raises(NoiseError, match="missing noise output"):
        isf.stage_noise(tmp_path)
    write_raw(tmp_path / "noise_stages.raw", stage_table(), cut=40)
    with pytest.raises(NoiseError, match="garbled"):
        isf.stage_noise(tmp_path)


def test_stage_deck_sums_every_fixture_into_one_output():
    ports = {node: np.full(isf.PHASES, 0.3) for node in ("rb4", "rb1", "ra1", "itune", "nbr")}
    deck = isf.stage_deck(ports, 0.7)

    assert deck.count("noise v(") == 1
    assert deck.count("\nesum_") == 2 * isf.PHASES
    assert "noise v(sum_half23)" in deck


# Header currents

def header_table():
    frequency = np.array([1e3, 1e6])
    return {"frequency": frequency,
            "inoise_spectrum": np.array([1.0, 1.0]), "onoise_spectrum": np.array([2.0, 2.0]),
            "onoise_n.xvco.nhd": np.array([4.0, 4.0]), "onoise_n.xvco.nhd_1overf": np.array([3.0, 0.0]),
            "onoise_n.xvco.ncp": np.array([6.0, 6.0]), "onoise_n.xvco.ncp_1overf": np.array([0.0, 0.0]),
            "onoise_r.xbias.rfilt": np.array([8.0, 8.0]), "onoise_r.xbias.rfilt_1overf": np.array([0.0, 0.0])}


def test_header_currents_are_referred_to_the_injection_node():
    itune = isf.header_currents(header_table(), "itune")
    nbr = isf.header_currents(header_table(), "nbr")

    assert set(itune) == {"n.xvco.nhd", "r.xbias.rfilt"}
    assert itune["n.xvco.nhd"] == pytest.approx([4.0, 4.0])
    assert itune["r.xbias.rfilt"] == pytest.approx([16.0, 16.0])
    assert set(nbr) == {"n.xvco.ncp"}
    assert isf.group("r.xbias.rfilt") == "bias" and isf.group("n.xvco.ncp") == "header"


def test_device_noise_goes_through_its_node_slope_and_into_groups(tmp_path):
    table = header_table()
    table["onoise_n.xvco.xdac.nq1"] = np.array([10.0, 10.0])
    table["onoise_n.xvco.xdac.nq1_1overf"] = np.array([0.0, 0.0])
    for node in ("itune", "nbr"):
        write_raw(tmp_path / f"noise_{node}.raw", table)
    offsets = np.array([1e3, 1e6])
    slopes = {"itune": 3.0, "nbr": 5.0}

    devices = isf.device_phase_noise(tmp_path, slopes, offsets)

    # (output / gain 2)^2 times the slope squared over f squared
    assert devices["n.xvco.nhd"] == pytest.approx(9.0 * 4.0 / offsets ** 2)
    assert devices["n.xvco.ncp"] == pytest.approx(25.0 * 9.0 / offsets ** 2)
    assert devices["r.xbias.rfilt"] == pytest.approx(9.0 * 16.0 / offsets ** 2)
    sources = isf.header_phase_noise({**devices, "n.xvtoi.n1": devices["n.xvco.nhd"]})
    assert sources["header"] == pytest.approx((36.0 + 225.0 + 225.0) / offsets ** 2)
    assert sources["bias"] == pytest.approx(144.0 / offsets ** 2)
    groups = isf.group_phase_noise(devices, {"filter": ("r.xbias.rfilt",),
                                            "mirror": ("n.xvco.ncp", "n.xvco.nhd")})
    assert groups["filter"] == pytest.approx(144.0 / offsets ** 2)
    assert groups["mirror"] == pytest.approx((225.0 + 36.0) / offsets ** 2)


def test_device_group_without_its_device_fails(tmp_path):
    with pytest.raises(NoiseError, match="names no n.xvco.xdac.nq2"):
        isf.group_phase_noise({"r.xbias.rfilt": np.ones(2), "n.xvco.xdac.nq1": np.ones(2)})


def test_header_output_without_its_gain_fails():
    table = header_table()
    del table["inoise_spectrum"]

    with pytest.raises(NoiseError, match="lacks inoise_spectrum"):
        isf.header_currents(table, "itune")


# Logic edges

def test_white_edge_jitter_integrates_back_to_its_sigma_over_the_whole_band():
    f = np.linspace(1.0, 125e6, 1001)
    timing = noise.white_timing(1e-12, 250e6, f)

    assert noise.integrate(timing, f, 1.0, 125e6) == pytest.approx(1e-24, rel=1e-6)


def test_edge_currents_are_read_from_the_log():
    log = "i(vhold_fall) = -7.5e-04\ni(vhold_rise) = 6.9e-04\n"

    assert noise.read_currents(log, ("vhold_fall", "vhold_rise")) == {"vhold_fall": -7.5e-4, "vhold_rise": 6.9e-4}
    with pytest.raises(NoiseError, match="no value for i\\(vhold_rise\\)"):
        noise.read_currents(log.splitlines()[0], ("vhold_fall", "vhold_rise"))


# Real ngspice run

def test_one_device_noise_through_ngspice_matches_its_case(tmp_path, typical):
    deck = "\n".join([
        "* one nmos, drain held through 1 ohm", noise.spice.corner_header("typical"), ".options sparse",
        "vg g 0 0.4", "rs d o 1", "vo o 0 0.35", ".subckt inv d g", "N1 d g 0 0 nmos_lvt l=40n nfin=10",
        ".ends", "xa d g inv", "vac ac 0 dc 0 ac 1", ".control", *isf.noise_control(["d"]), ".endc", ".end"])
    noise.spice.run(deck, tmp_path, "one")
    measured = isf.device_noise(isf.read_raw(tmp_path / "noise0.raw"), prefix="n.xa.")["n.xa.n1"]

    assert measured["white"] == pytest.approx(RECORDED_WHITE, rel=0.01)
    assert measured["flicker"][0] == pytest.approx(RECORDED_FLICKER_1K, rel=0.01)


# A source of known density through the loop

def test_ring_source_of_known_density_gives_its_known_jitter():
    level = 1e-2  # rad^2 Hz at the oscillator, so S(f) = level / f^2
    carrier = 2.25e9
    transfers = {"oscillator": lambda f: np.ones_like(f)}
    shaped = noise.noise_by_source({"ring": ("oscillator", level / F ** 2)}, transfers, F)
    expected = math.sqrt(level / 4 * (1 / 10e3 - 1 / 125e6)) / (2 * math.pi * carrier)

    assert noise.jitter_rms(shaped["ring"], F, carrier=carrier) == pytest.approx(expected, rel=1e-6)
    # twice the density is root two more jitter, and the output side is not divided again
    doubled = noise.noise_by_source({"ring": ("oscillator", 2 * level / F ** 2)}, transfers, F)
    assert noise.jitter_rms(doubled["ring"], F, carrier=carrier) == pytest.approx(math.sqrt(2) * expected, rel=1e-6)
    outside = noise.noise_by_source({"ring": (None, level / 4 / F ** 2)}, transfers, F)
    assert noise.jitter_rms(outside["ring"], F, carrier=carrier) == pytest.approx(expected, rel=1e-6)


def test_resistor_source_is_four_k_t_r_through_its_transfer():
    sources = noise.sources_at(
        {"frequency": 4.5e9, "ring": {"white": np.zeros_like(F), "flicker": np.zeros_like(F)},
         "header": {"header": np.zeros_like(F), "vtoi": np.zeros_like(F), "bias": np.zeros_like(F)}},
        {"white": 0.0, "flicker": lambda f: np.zeros_like(f)}, 30e-15, F, 25.0, 8.5e3, 65e-12)

    assert sources["resistor"][0] == "resistor"
    assert sources["resistor"][1] == pytest.approx(np.full_like(F, 4 * noise.BOLTZMANN * 298.15 * 8.5e3))



# Ring core current for the ring stages' 2 ps

def core_entry(share, core=0.29e-3):
    return {"shares": {"ring": share}, "ring": {"core_a": core, "supply_a": 2.725e-3}}


def test_ring_core_for_two_ps_scales_the_core_alone_as_the_share_squared():
    assert noise.ring_core_for(core_entry(4e-12)) == pytest.approx(4 * 0.29e-3)
    assert noise.ring_core_for(core_entry(8e-12)) == pytest.approx(16 * 0.29e-3)
    assert noise.ring_core_for(core_entry(1e-12)) == pytest.approx(0.25 * 0.29e-3)
    assert noise.ring_core_for(core_entry(4e-12, 0.58e-3)) == pytest.approx(8 * 0.29e-3)


@pytest.mark.parametrize("entry", [
    {"shares": {"ring": 4e-12}, "ring": {"supply_a": 2.725e-3}}, core_entry(4e-12, float("nan")),
    core_entry(4e-12, 0.0), core_entry(4e-12, -0.29e-3), core_entry(4e-12, None),
    core_entry(float("nan")), core_entry(0.0)])
def test_ring_core_for_without_a_valid_current_or_share_fails(entry):
    with pytest.raises(NoiseError):
        noise.ring_core_for(entry)

# Worst ratio

@pytest.mark.parametrize("totals, worst", [({14: 6.8e-12, 16: 6.7e-12, 18: 6.5e-12}, 14),
                                           ({14: 6.5e-12, 16: 6.7e-12, 18: 6.8e-12}, 18),
                                           ({18: 6.5e-12, 16: 6.9e-12, 14: 6.7e-12}, 16),
                                           ({14: 6.7e-12, 18: 6.7e-12}, 18)],
                         ids=["first", "last", "middle", "tie"])
def test_worst_ratio_is_the_largest_in_any_order(totals, worst):
    assert noise.worst_ratio(totals) == worst


@pytest.mark.parametrize("totals", [{}, {14: float("nan"), 16: 1e-12}, {14: -1e-12}, {14: None}])
def test_worst_ratio_without_valid_figures_fails(totals):
    with pytest.raises(NoiseError):
        noise.worst_ratio(totals)


# Band search as the sequencer makes it

def banded(step=0.27e9, bottom=3.0e9):
    """Oscillator frequency at the preset level of each code, and a log of the codes asked for."""
    asked = []

    def frequencies_at(codes):
        asked.append(list(codes))
        return {code: bottom + step * code for code in codes}

    return frequencies_at, asked


def test_search_walks_the_bits_from_the_top_and_keeps_the_highest_slow_code():
    frequencies_at, asked = banded()
    # ratio 16: 4.0 GHz lies 0.26 of a step above code 3 (3.81) below code 4 (4.08)
    picks, _ = noise.search_bands(frequencies_at, (16,), 0.35)

    assert picks[16]["tried"] == [8, 4, 2, 3]
    assert picks[16]["searched"] == 3
    # 128 x 3.81 / 4.0 = 121.9, more than half a step (4 counts) low, so the check moves up
    assert picks[16]["band"] == 4
    assert asked == [[8], [4], [2], [3]]


def test_check_keeps_a_code_within_half_a_step():
    frequencies_at, _ = banded(bottom=3.10e9)
    # code 3 at 3.91 GHz counts 125.1 of 128, within the 4 counts of ratio 16
    picks, _ = noise.search_bands(frequencies_at, (16,), 0.35)

    assert picks[16]["searched"] == 3 and picks[16]["band"] == 3


def test_check_uses_three_counts_at_ratio_18():
    # code 5 at 4.39 GHz counts 124.9 of 128: kept at ratio 18 it is more than 3 counts low
    frequencies_at, _ = banded(bottom=3.04e9)
    picks, _ = noise.search_bands(frequencies_at, (18,), 0.35)

    assert picks[18]["searched"] == 5 and picks[18]["band"] == 6


def test_ratios_share_the_runs_of_their_codes():
    frequencies_at, asked = banded()
    picks, measured = noise.search_bands(frequencies_at, (14, 16, 18), 0.35)

    assert asked[0] == [8]
    assert sum(len(codes) for codes in asked) == len(measured)
    assert [picks[ratio]["band"] for ratio in (14, 16, 18)] == [2, 4, 6]


def test_a_code_counting_below_a_kept_one_reads_as_too_fast():
    # code 12 has lost its divider and counts below the kept code 8
    def frequencies_at(codes):
        return {code: (2.0e9 if code >= 12 else 3.02e9 + 0.15e9 * code) for code in codes}

    picks, _ = noise.search_bands(frequencies_at, (18,), 0.35)

    assert picks[18]["tried"] == [8, 12, 10, 9]
    assert picks[18]["searched"] == 9


def test_search_with_every_trial_too_fast_counts_code_0_in_the_check():
    frequencies_at, asked = banded(step=0.1e9, bottom=3.42e9)
    # every trial runs fast at ratio 14, and code 0 at 3.42 GHz is within half a step
    picks, _ = noise.search_bands(frequencies_at, (14,), 0.35)

    assert picks[14]["tried"] == [8, 4, 2, 1]
    assert picks[14]["band"] == 0
    assert asked[-1] == [0]


def test_search_with_code_0_too_fast_fails_calibration():
    frequencies_at, _ = banded(step=0.1e9, bottom=3.7e9)

    with pytest.raises(NoiseError, match="calibration fails at ratio 14: band 0"):
        noise.search_bands(frequencies_at, (14,), 0.35)


def test_search_with_every_band_too_slow_fails_calibration():
    frequencies_at, _ = banded(step=0.05e9)

    with pytest.raises(NoiseError, match="calibration fails at ratio 18: band 15"):
        noise.search_bands(frequencies_at, (18,), 0.35)


def test_search_with_a_run_that_leaves_out_a_code_fails():
    with pytest.raises(NoiseError, match="no frequency for codes \\[8\\]"):
        noise.search_bands(lambda codes: {}, (16,), 0.35)


def test_lock_vctl_on_the_line_through_the_band_points():
    assert noise.lock_vctl(0.35, 4.4e9, 0.48, 4.62e9, 4.5e9) == pytest.approx(0.35 + 0.13 * 0.1 / 0.22)
    assert noise.lock_vctl(0.35, 4.6e9, 0.22, 4.38e9, 4.5e9) == pytest.approx(0.35 - 0.13 * 0.1 / 0.22)
    # a little beyond the probe, on the same line
    assert noise.lock_vctl(0.35, 4.40e9, 0.40, 4.48e9, 4.5e9) == pytest.approx(0.4125)
    with pytest.raises(NoiseError, match="outside the window"):
        noise.lock_vctl(0.35, 4.4e9, 0.48, 4.45e9, 4.5e9)
    with pytest.raises(NoiseError, match="no rising frequency"):
        noise.lock_vctl(0.35, 4.6e9, 0.48, 4.4e9, 4.5e9)


def test_probe_sits_near_the_lock_point_with_the_plan_gain():
    assert noise.probe_vctl(0.35, 4.42e9, 4.5e9) == pytest.approx(0.35 + 0.08e9 / 1.6e9)
    assert noise.probe_vctl(0.35, 4.62e9, 4.5e9) == pytest.approx(0.35 - 0.12e9 / 1.6e9)
    assert noise.probe_vctl(0.35, 3.9e9, 4.5e9) == noise.PROBE_RANGE[1]


# PFD pulse, printed values and the loop's fit

def pulses(up_width, down_width, count=2, start=noise.PULSE_START):
    t = np.arange(0.0, start + noise.pump.REF_PERIOD + 0.5e-9, 1e-12)
    up = np.zeros_like(t)
    down = np.zeros_like(t)
    for k in range(count):
        edge = start + k * noise.pump.REF_PERIOD
        up[(t >= edge) & (t < edge + up_width)] = 0.7
        down[(t >= edge + 2e-12) & (t < edge + 2e-12 + down_width)] = 0.7
    return {"time": t, "v(up)": up, "v(dn)": down}


def test_pulse_width_is_the_mean_of_up_and_dn_at_the_second_comparison():
    width, widths = noise.pulse_width(pulses(60e-12, 70e-12), 0.7)

    assert width == pytest.approx(65e-12, abs=1.5e-12)
    assert widths[0] == pytest.approx(60e-12, abs=1.5e-12)


def test_pulse_run_without_its_second_pulse_or_a_column_fails():
    with pytest.raises(NoiseError, match="no whole pulse"):
        noise.pulse_width(pulses(60e-12, 70e-12, count=1), 0.7)
    table = pulses(60e-12, 70e-12)
    del table["v(dn)"]
    with pytest.raises(NoiseError, match="lacks v\\(dn\\)"):
        noise.pulse_width(table, 0.7)


def test_printed_values_are_read_and_a_garbled_one_fails():
    log = "Circuit: x\nv(vctl) = 3.485e-01\n"

    assert noise.printed_values(log, ("v(vctl)",)) == {"v(vctl)": pytest.approx(0.3485)}
    with pytest.raises(NoiseError, match="garbled"):
        noise.printed_values("v(vctl) = 3.4x5e-01\n", ("v(vctl)",))
    with pytest.raises(NoiseError, match="no value for v\\(vctl\\)"):
        noise.printed_values("Circuit: x\n", ("v(vctl)",))


def pump_figures(icp=20e-6):
    figures = {"cp_idle_leak_na": 0.02}
    for ratio in (14, 16, 18):
        for point in (0.18, 0.22, 0.35, 0.48, 0.52):
            tag = f"r{ratio}_{round(point * 1000)}mv"
            figures[f"cp_up_{tag}_ua"] = icp * ratio / 16 * 1e6
            figures[f"cp_dn_{tag}_ua"] = icp * ratio / 16 * 1e6
    return figures


def test_loop_fit_takes_the_measured_gain_pump_and_filter(typical):
    fit = noise.loop_fit(18, 8, 0.366, 4.53e9, 1.76e9, pump_figures(), (8.5e3, 60e-12, 2.7e-12))
    band, vctl, gain, icp = noise.linear.operating_point(fit, 18)
    transfers = noise.linear.transfers(fit, 18)

    assert (band, vctl) == (8, 0.366)
    assert gain == pytest.approx(1.76e9, rel=1e-6)
    assert icp == pytest.approx(22.5e-6, rel=1e-6)
    assert (fit.r, fit.c1, fit.c2) == (8.5e3, 60e-12, 2.7e-12)
    # in band the pump's current moves the phase by 2 pi N / Icp per ampere
    assert abs(transfers["pump"](2j * np.pi * 1e3)) == pytest.approx(2 * np.pi * 18 / 22.5e-6, rel=1e-3)


def test_loop_fit_with_a_falling_gain_fails(typical):
    with pytest.raises(NoiseError, match="gain at the lock point"):
        noise.loop_fit(18, 8, 0.366, 4.53e9, -1e8, pump_figures(), (8.5e3, 60e-12, 2.7e-12))
