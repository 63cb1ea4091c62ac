import dataclasses
import math

import pytest

from fabricpll.model import linear
from fabricpll.model.fit import ModelError, nominal

KVCO = 1.6e9
RATIO = 16


def second_order(icp=21e-6, r=8.5e3, c1=80e-12):
    """The plan's loop with C2 too small to matter: a textbook second-order loop."""
    return dataclasses.replace(nominal(), icp={14: icp, 16: icp, 18: icp}, r=r, c1=c1, c2=c1 * 1e-7)


def textbook(icp=21e-6, r=8.5e3, c1=80e-12):
    natural = math.sqrt(icp * KVCO / (RATIO * c1))
    damping = r / 2 * math.sqrt(icp * KVCO * c1 / RATIO)
    term = 1 + 2 * damping ** 2
    bandwidth = natural * math.sqrt(term + math.sqrt(term ** 2 + 1)) / (2 * math.pi)
    peak = 8 * damping ** 4 / (8 * damping ** 4 - 4 * damping ** 2 - 1 + math.sqrt(1 + 8 * damping ** 2))
    return bandwidth, 10 * math.log10(peak), damping


@pytest.mark.parametrize("r", [8.5e3, 2e3], ids=["plan", "low damping"])
def test_second_order_loop_has_the_textbook_bandwidth_and_peaking(r):
    fit = second_order(r=r)
    bandwidth, peaking, damping = textbook(r=r)
    assert linear.bandwidth_hz(fit, RATIO) == pytest.approx(bandwidth, rel=1e-3)
    assert linear.peaking_db(fit, RATIO) == pytest.approx(peaking, rel=1e-3)
    if r == 2e3:
        assert damping < 0.5 and peaking > 3


def test_bandwidth_follows_the_pump_current():
    low = linear.bandwidth_hz(second_order(icp=10.5e-6), RATIO)
    high = linear.bandwidth_hz(second_order(icp=21e-6), RATIO)
    assert low == pytest.approx(textbook(icp=10.5e-6)[0], rel=1e-3)
    assert 1.3 < high / low < 2


def test_transfers_have_their_dc_and_high_frequency_limits():
    fit = nominal()
    systems = linear.transfers(fit, RATIO)
    low, high = 2j * math.pi * 1e3, 2j * math.pi * 5e9
    assert abs(systems["reference"](low)) == pytest.approx(RATIO, rel=1e-3)
    assert abs(systems["reference"](high)) < 0.01 * RATIO
    assert abs(systems["oscillator"](low)) < 1e-3
    assert abs(systems["oscillator"](high)) == pytest.approx(1, rel=1e-3)
    # far above the bandwidth a current at vctl sees C2, and vctl drives the oscillator alone
    s = high
    assert abs(systems["pump"](s)) == pytest.approx(abs(2 * math.pi * KVCO / (s * s * fit.c2)), rel=0.02)
    assert abs(systems["control"](s)) == pytest.approx(abs(2 * math.pi * KVCO / s), rel=1e-3)
    # R's noise reaches vctl through the divider of R with C2
    assert abs(systems["resistor"](s)) == pytest.approx(
        abs(2 * math.pi * KVCO / s / (1 + s * fit.r * fit.c2)), rel=0.02)


@pytest.mark.parametrize("r", [8.5e3, 2e3], ids=["plan", "low damping"])
def test_phase_margin_of_a_second_order_loop(r):
    damping = textbook(r=r)[2]
    # the gain crosses one at x = w / wn with x^4 = 1 + 4 damping^2 x^2, and tan(PM) = 2 damping x
    crossing = math.sqrt(2 * damping ** 2 + math.sqrt(4 * damping ** 4 + 1))
    margin = math.degrees(math.atan(2 * damping * crossing))
    assert linear.phase_margin_deg(second_order(r=r), RATIO) == pytest.approx(margin, rel=1e-3)


def test_extremes_pick_the_worst_in_both_orders():
    rows = [{"ratio": 14, "band": 3, "bandwidth_hz": 3e6, "peaking_db": 1.5, "phase_margin_deg": 50},
            {"ratio": 18, "band": 9, "bandwidth_hz": 5e6, "peaking_db": 0.5, "phase_margin_deg": 70}]
    for order in (rows, rows[::-1]):
        worst = linear.extremes(order)
        assert (worst["bw_min_mhz"], worst["bw_min_at"]) == (3, (14, 3))
        assert (worst["bw_max_mhz"], worst["bw_max_at"]) == (5, (18, 9))
        assert (worst["peaking_db"], worst["peaking_at"]) == (1.5, (14, 3))
        assert worst["phase_margin_min_deg"] == 50
    with pytest.raises(ModelError):
        linear.extremes([])


def test_loop_table_covers_every_band_that_holds_the_ratio():
    fit = nominal()
    rows = linear.loop_table(fit)
    pairs = {(row["ratio"], row["band"]) for row in rows}
    assert pairs == {(ratio, band) for ratio in (14, 16, 18) for band in fit.holding_bands(ratio)}
    # 3.8 GHz is the middle of band 4 and the bottom of band 5
    assert fit.holding_bands(15.2) == pytest.approx({4: 0.37625, 5: 0.22}, abs=1e-9)


def test_a_band_that_does_not_reach_the_ratio_fails():
    with pytest.raises(ModelError, match="does not reach"):
        linear.transfers(nominal(), RATIO, band=0)
