import math

import numpy as np
import pytest

from fabricpll.band_ramp import RampError, pair_figures, pair_values, ramp_figures

US = 1e-6
UP, DOWN, STOP = 2 * US, 82 * US, 142 * US


def run(rise, fall, power=3.0, cells=15, unit=50e-6, points=4000):
    """A DAC run whose cells follow gate ** power, with the gate's RC ramps of rise and fall."""
    time = np.unique(np.concatenate([np.linspace(0, STOP, points), UP + np.geomspace(1e-9, 1e-6, 30),
                                     DOWN + np.geomspace(1e-9, 1e-6, 30)]))
    gate = np.where(time < UP, 0.0, 1 - np.exp(-(time - UP) / rise))
    at_down = 1 - math.exp(-(DOWN - UP) / rise)
    gate = np.where(time < DOWN, gate, at_down * np.exp(-(time - DOWN) / fall))
    current = 1e-9 + cells * unit * gate ** power
    return time, current, 0.36 * gate


@pytest.mark.parametrize("rise, fall", [(10 * US, 4 * US), (4 * US, 10 * US)], ids=["slow rise", "slow fall"])
def test_ramp_time_constants_and_shape(rise, fall):
    figures = ramp_figures(*run(rise, fall), UP, DOWN)
    assert figures["rise_tau_s"] == pytest.approx(rise, rel=0.01)
    assert figures["fall_tau_s"] == pytest.approx(fall, rel=0.01)
    assert figures["gate_rise_tau_s"] == pytest.approx(rise, rel=0.01)
    assert figures["gate_fall_tau_s"] == pytest.approx(fall, rel=0.01)
    assert figures["shape"] == pytest.approx(np.linspace(0, 1, 21) ** 3, abs=0.005)
    assert figures["step_a"] == pytest.approx(15 * 50e-6, rel=0.002)
    assert figures["fit_error"] < 0.01


def test_ramp_times_of_the_current():
    figures = ramp_figures(*run(10 * US, 4 * US), UP, DOWN)
    # on: (1 - exp(-t / rise)) ** 3 reaches a share s at -rise ln(1 - s ** (1/3))
    assert figures["on_10_s"] == pytest.approx(-10 * US * math.log(1 - 0.1 ** (1 / 3)), rel=0.01)
    assert figures["on_90_s"] == pytest.approx(-10 * US * math.log(1 - 0.9 ** (1 / 3)), rel=0.01)
    # off: exp(-3 t / fall) has lost a share s at -fall ln(1 - s) / 3
    assert figures["off_10_s"] == pytest.approx(-4 * US * math.log(0.9) / 3, rel=0.02)
    assert figures["off_90_s"] == pytest.approx(-4 * US * math.log(0.1) / 3, rel=0.01)


def test_ramp_refuses_a_reversed_current_or_swapped_steps():
    time, current, gate = run(10 * US, 4 * US)
    with pytest.raises(RampError, match="does not rise"):
        ramp_figures(time, -current, gate, UP, DOWN)
    with pytest.raises(RampError):
        ramp_figures(time, current, gate, DOWN, UP)


@pytest.mark.parametrize("rise, fall", [(40 * US, 4 * US), (10 * US, 60 * US)], ids=["rise", "fall"])
def test_ramp_refuses_a_ramp_that_has_not_settled(rise, fall):
    with pytest.raises(RampError, match="not settled"):
        ramp_figures(*run(rise, fall), UP, DOWN)


@pytest.mark.parametrize("change", ["nan", "short", "outside"])
def test_ramp_refuses_garbled_runs(change):
    time, current, gate = run(10 * US, 4 * US)
    up, down = UP, DOWN
    if change == "nan":
        current[100] = math.nan
    elif change == "short":
        gate = gate[:-1]
    else:
        down = STOP * 2
    with pytest.raises(RampError):
        ramp_figures(time, current, gate, up, down)


def pair_log(gate_drop=0.2e-3, ring_step=1.5e-6, band_step=50e-6):
    """Pair run lines: the top band 1.5 mA, band 5 1 mA, every enabled cell losing the same share."""
    points = []
    for band, ring in ((15, 1.5e-3), (5, 1.0e-3)):
        points.append((band, 0, 0.364, ring, 0.38))
        points.append((band, 1, 0.364 - gate_drop, ring - ring_step * band / 15, 0.3801))
    points.append((14, 0, 0.364, 1.5e-3 - band_step, 0.39))
    lines = ["Doing analysis at TEMP = 25"]
    for band, slow, gate, ring, header in points:
        lines += [f"slowpair {band} {slow}", f"gate = {gate:.12e}", f"ring = {ring:.12e}", f"header = {header:.12e}"]
    return "\n".join(lines)


def test_pair_figures_give_the_drop_the_step_and_its_share_of_a_band_step():
    figures = pair_figures(pair_values(pair_log(), (5,)), (5,))
    assert figures["slow_gate_drop_b15_mv"] == pytest.approx(0.2)
    assert figures["slow_ring_step_b15_ua"] == pytest.approx(1.5)
    assert figures["slow_ring_step_b15_ppm"] == pytest.approx(1000)
    assert figures["slow_ring_step_b05_ua"] == pytest.approx(0.5)
    assert figures["slow_ring_step_b05_ppm"] == pytest.approx(500)
    assert figures["ring_band_step_ua"] == pytest.approx(50)
    # 1.5 uA over 15 cells is 0.1 uA, a five-hundredth of the 50 uA step
    assert figures["slow_step_per_cell"] == pytest.approx(0.002)
    assert figures["itune_b15_v"] == pytest.approx(0.38)


def test_pair_figures_keep_the_sign_of_a_rise():
    figures = pair_figures(pair_values(pair_log(gate_drop=-0.1e-3, ring_step=-1.5e-6)))
    assert figures["slow_gate_drop_b15_mv"] == pytest.approx(-0.1)
    assert figures["slow_step_per_cell"] == pytest.approx(-0.002)


def test_pair_refuses_a_missing_or_garbled_point():
    log = pair_log()
    with pytest.raises(RampError, match="no operating point"):
        pair_values(log.replace("slowpair 14 0", "slowpair 13 0"))
    with pytest.raises(RampError, match="no operating point"):
        pair_values(log, (5, 6))
    with pytest.raises(RampError, match="no operating point"):
        pair_values(log.rsplit("\n", 1)[0])
    with pytest.raises(RampError, match="garbled"):
        pair_values(log.replace("ring = 1.000000000000e-03", "ring = nan", 1))
    with pytest.raises(RampError, match="garbled"):
        pair_values(log.replace("ring = 1.000000000000e-03", "ring = 1.0.0", 1))
    with pytest.raises(RampError, match="garbled"):
        pair_values(log + "\nslowpair 5 x")


def test_pair_refuses_a_band_step_that_does_not_rise():
    with pytest.raises(RampError, match="does not rise"):
        pair_figures(pair_values(pair_log(band_step=-1e-6)))
