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


# Loop stand-in

def test_stand_in_transfers_have_the_right_ends():
    transfers = noise._stand_in_transfers(23.6e-6, 1.6e9, 18)

    assert abs(transfers["reference"](np.array([1e3]))[0]) == pytest.approx(18, rel=1e-3)
    assert abs(transfers["oscillator"](np.array([1e3]))[0]) < 1e-3
    assert abs(transfers["oscillator"](np.array([1e9]))[0]) == pytest.approx(1, rel=1e-2)
    # in band the pump's current moves the phase by 2 pi N / Icp per ampere
    assert abs(transfers["pump"](np.array([1e3]))[0]) == pytest.approx(2 * np.pi * 18 / 23.6e-6, rel=1e-3)


# Impulse sensitivity

def known_isf(phase, scale=1.0):
    return scale * (0.2e14 + 1.0e14 * np.sin(phase) + 0.3e14 * np.cos(phase) - 0.2e14 * np.sin(2 * phase))


def synthetic_ring(isf_of, period=222e-12, charge=isf.KICK_CHARGE, step=0.05e-12, vdd=0.7):
    """A sine ring whose phase jumps by ISF(phase) * charge at each kick."""
    kicks = isf.plan(1 / period)["kicks"]
    t = np.arange(0.0, kicks[-1] + (isf.SPACING + 1) * period, step)
    phase = np.zeros_like(t)
    jump = 0.0
    for centre in kicks:
        theta = (2 * np.pi * centre / period + jump) % (2 * np.pi)
        jump += isf_of(theta) * charge
        phase[t >= centre] = jump
    wave = vdd / 2 * (1 + np.sin(2 * np.pi * t / period + phase))
    return t, wave, kicks


GRID = np.linspace(0, 2 * np.pi, 400, endpoint=False)


def test_isf_of_a_known_ring_is_recovered():
    t, wave, kicks = synthetic_ring(known_isf)
    phases, shifts, period = isf.kick_sensitivity(t, wave, wave, 0.7, kicks, 222e-12)
    table = isf.fit_isf(phases, shifts)

    assert period == pytest.approx(222e-12, rel=1e-6)
    assert isf.isf_value(table, GRID) == pytest.approx(known_isf(GRID), abs=0.05e14)
    assert isf.isf_rms(table) == pytest.approx(np.sqrt(np.mean(known_isf(GRID) ** 2)), rel=0.02)
    assert isf.isf_dc(table) == pytest.approx(0.2e14, rel=0.1)


def test_isf_sign_and_scale_follow_the_kick():
    t, wave, kicks = synthetic_ring(lambda phase: known_isf(phase, -2.0))
    phases, shifts, _ = isf.kick_sensitivity(t, wave, wave, 0.7, kicks, 222e-12)
    table = isf.fit_isf(phases, shifts)

    assert isf.isf_value(table, GRID) == pytest.approx(known_isf(GRID, -2.0), abs=0.1e14)
    assert isf.isf_dc(table) == pytest.approx(-0.4e14, rel=0.1)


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
    with pytest.raises(NoiseError, match="lacks v\\(xvco.nbr\\)"):
        isf.ring_columns({"time": [0, 1], "v(op)": [0, 1], "v(xvco.ra1)": [0, 1], "v(xvco.rb4)": [0, 1],
                          "v(xvco.rb1)": [0, 1], "v(itune)": [0, 1], "i(vddo)": [0, 1]})


# Frequency sensitivities

def test_frequency_slopes_from_the_step_windows():
    schedule = isf.plan(4.5e9)
    frequencies = [4.50e9, 4.46e9, 4.49e9, 4.52e9]
    t = np.arange(0.0, schedule["stop"] + 50e-12, 0.1e-12)
    rate = np.full_like(t, frequencies[0])
    for step, value in zip(schedule["steps"], frequencies[1:]):
        rate[t >= step] = value
    phase = np.concatenate(([0.0], np.cumsum(rate[1:] * np.diff(t))))
    wave = 0.35 * (1 + np.sin(2 * np.pi * phase))
    slopes = isf.sensitivities(t, wave, 0.7, schedule["windows"])

    assert slopes["frequency"] == pytest.approx(4.50e9, rel=1e-5)
    assert slopes["itune"] == pytest.approx(-0.04e9 / isf.ITUNE_STEP, rel=1e-3)
    assert slopes["nbr"] == pytest.approx(0.03e9 / isf.NBR_STEP, rel=1e-3)
    assert slopes["vctl"] == pytest.approx(0.03e9 / isf.VCTL_STEP, rel=1e-3)


def test_ring_run_that_stops_early_fails():
    schedule = isf.plan(4.5e9)
    t = np.arange(0.0, schedule["windows"][2][1], 1e-12)
    wave = 0.35 * (1 + np.sin(2 * np.pi * 4.5e9 * t))

    with pytest.raises(NoiseError, match="before its last step window"):
        isf.sensitivities(t, wave, 0.7, schedule["windows"])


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
    with pytest.raises(NoiseError, match="no current for vhold_rise"):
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
