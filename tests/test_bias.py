import numpy as np
import pytest

from fabricpll import bias
from fabricpll.bias import FAST_END, RELEASE, STOP, BiasError, figures, settling
from fabricpll.measure import MeasureError

NS = 1e-9
UA = 1e-6
GRID = 0.01 * NS


def grid(stop=300 * NS):
    return np.arange(0.0, stop + GRID / 2, GRID)


def exponential(t, release, tau, final):
    return np.where(t < release, 0.0, final * (1 - np.exp(-(t - release) / tau)))


def piecewise(t, points):
    times, values = zip(*points)
    return np.interp(t, np.array(times) * NS, values)


# Settling of one current

def test_exponential_settles_in_ln100_time_constants():
    t = grid()
    final, settle, overshoot, undershoot = settling(t, exponential(t, 5 * NS, 10 * NS, 10 * UA), 5 * NS, 200 * NS)
    assert final == pytest.approx(10 * UA, rel=1e-6)
    assert settle == pytest.approx(10 * NS * np.log(100), abs=0.02 * NS)
    assert overshoot == pytest.approx(0.0, abs=1e-6)
    assert undershoot == pytest.approx(0.0, abs=1e-3)


def test_settle_is_counted_from_release():
    t = grid()
    early = settling(t, exponential(t, 5 * NS, 10 * NS, 10 * UA), 5 * NS, 200 * NS)[1]
    late = settling(t, exponential(t, 25 * NS, 10 * NS, 10 * UA), 25 * NS, 200 * NS)[1]
    assert late == pytest.approx(early, abs=0.02 * NS)


def test_ringing_reads_overshoot_undershoot_and_last_excursion():
    t = grid()
    current = piecewise(t, [(0, 0), (5, 0), (15, 13), (25, 9), (35, 10), (300, 10)]) * UA
    final, settle, overshoot, undershoot = settling(t, current, 5 * NS, 200 * NS)
    assert final == pytest.approx(10 * UA)
    assert overshoot == pytest.approx(30.0, abs=0.01)
    assert undershoot == pytest.approx(10.0, abs=0.01)
    # back within 1 % when the last ramp passes 9.9 uA, at 34 ns
    assert settle == pytest.approx(29 * NS, abs=0.02 * NS)


@pytest.mark.parametrize("bumps, expected", [((13, 12), 30.0), ((12, 13), 30.0)])
def test_overshoot_takes_the_larger_bump_in_either_order(bumps, expected):
    t = grid()
    first, second = bumps
    current = piecewise(t, [(0, 0), (5, 0), (10, first), (15, 10), (20, second), (25, 10), (300, 10)]) * UA
    assert settling(t, current, 5 * NS, 200 * NS)[2] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("dips, expected", [((8, 9), 20.0), ((9, 8), 20.0)])
def test_undershoot_takes_the_deeper_dip_in_either_order(dips, expected):
    t = grid()
    first, second = dips
    current = piecewise(t, [(0, 0), (5, 0), (10, 12), (15, first), (20, 10), (25, second), (30, 10),
                            (300, 10)]) * UA
    assert settling(t, current, 5 * NS, 200 * NS)[3] == pytest.approx(expected, abs=0.01)


def test_a_start_up_kick_that_decays_is_overshoot_not_undershoot():
    t = grid()
    current = piecewise(t, [(0, 0), (5, 0), (8, 17), (300, 10)]) * UA
    current = np.where(t > 8 * NS, 10 * UA + 7 * UA * np.exp(-(t - 8 * NS) / (5 * NS)), current)
    _, _, overshoot, undershoot = settling(t, current, 5 * NS, 200 * NS)
    assert overshoot == pytest.approx(70.0, abs=0.1)
    assert undershoot == pytest.approx(0.0, abs=1e-6)


def test_a_cell_that_never_starts_fails():
    t = grid()
    with pytest.raises(BiasError, match="did not start"):
        settling(t, np.zeros_like(t), 5 * NS, 200 * NS)
    with pytest.raises(BiasError, match="did not start"):
        settling(t, -exponential(t, 5 * NS, 10 * NS, 10 * UA), 5 * NS, 200 * NS)


def test_a_current_still_moving_fails():
    t = grid()
    with pytest.raises(BiasError, match="still moving"):
        settling(t, 10 * UA * t / (200 * NS), 5 * NS, 200 * NS)


@pytest.mark.parametrize("release, end", [(-1 * NS, 200 * NS), (195 * NS, 200 * NS), (5 * NS, 400 * NS)],
                         ids=["release before zero", "release inside the final span", "end after the run"])
def test_release_and_end_must_fit_the_run(release, end):
    t = grid()
    with pytest.raises(BiasError, match="do not fit"):
        settling(t, exponential(t, 5 * NS, 10 * NS, 10 * UA), release, end)


def test_garbled_waveforms_fail():
    t = grid()
    current = exponential(t, 5 * NS, 10 * NS, 10 * UA)
    current[5000] = np.nan
    with pytest.raises(MeasureError):
        settling(t, current, 5 * NS, 200 * NS)
    with pytest.raises(MeasureError):
        settling(t[::-1], exponential(t, 5 * NS, 10 * NS, 10 * UA), 5 * NS, 200 * NS)
    with pytest.raises(MeasureError):
        settling(t, current[:-3], 5 * NS, 200 * NS)


# Figures of a run

def run_table(unit=10 * UA, tau=10 * NS):
    t = grid(STOP)
    wave = exponential(t, RELEASE, tau, unit)
    return {"time": t, "v(nb)": wave, "v(nbf)": wave, "v(pb)": wave,
            # the copies sink into their drain sources, the pmos copy sources into its own
            "i(vcn)": -wave, "i(vcf)": -wave, "i(vcp)": 1.5 * wave, "i(vdd)": -4 * wave - 2e-9}


def test_run_figures_read_the_copies_with_their_signs(typical):
    found = figures(run_table())
    assert found["bias_unit_ua"] == pytest.approx(10.0, rel=1e-4)
    assert found["bias_nbf_ua"] == pytest.approx(10.0, rel=1e-4)
    assert found["bias_pb_ua"] == pytest.approx(15.0, rel=1e-4)
    assert found["bias_power_uw"] == pytest.approx(40 * 0.7, rel=1e-3)
    assert found["bias_pd_na"] == pytest.approx(2.0, rel=1e-3)
    assert found["bias_settle_ns"] == pytest.approx(10 * np.log(100), abs=0.02)


def test_run_figures_fail_on_a_reversed_copy(typical):
    table = run_table()
    table["i(vcn)"] = -table["i(vcn)"]
    with pytest.raises(BiasError, match="nb copy"):
        figures(table)


def test_run_figures_fail_on_a_missing_column(typical):
    table = run_table()
    del table["i(vcf)"]
    with pytest.raises(BiasError, match="lacks i\\(vcf\\)"):
        figures(table)


def test_power_on_figures_start_when_the_supply_is_up(typical):
    t = grid(STOP)
    wave = exponential(t, bias.RAMP, 10 * NS, 10 * UA)
    wave[0] = 70 * UA  # the first point of a uic run
    table = {"time": t, "i(vcn)": -wave, "i(vcf)": -wave, "i(vcp)": wave, "i(vdd)": -wave}
    found = figures(table, power_on=True)
    assert found["bias_poweron_ua"] == pytest.approx(10.0, rel=1e-4)
    assert found["bias_poweron_undershoot_pct"] == pytest.approx(0.0, abs=1e-3)
    assert found["bias_poweron_settle_ns"] == pytest.approx(10 * np.log(100), abs=0.02)


# Decks

def test_release_deck_starts_in_power_down(typical):
    text = bias.deck()
    assert "xbias vdd 0 pd fast nb pb nbf bias" in text
    assert "vpd pd 0 pwl(0 0.7 5e-09 0.7" in text
    assert " uic" not in text
    assert f"{FAST_END:.4g}" in text


def test_power_on_deck_ramps_the_supply_from_zero(typical):
    text = bias.deck(power_on=True)
    assert "vdd vdd 0 pwl(0 0 1e-08 0.7)" in text
    assert "vpd pd 0 0" in text
    assert text.rstrip().splitlines()[-4].endswith("uic")
