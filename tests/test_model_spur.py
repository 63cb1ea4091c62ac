import dataclasses
import math

import pytest

from fabricpll.model import spur
from fabricpll.model.fit import ModelError, nominal

RATIO = 16
BAND = 5


def plan(**changes):
    return dataclasses.replace(nominal(), **changes)


def vctl(fit):
    return fit.bands[BAND].vctl_for(4e9)


def test_leak_is_paid_back_by_a_narrow_pulse():
    # 10 nA over 4 ns comes back as 40 aC in a 1.9 ps pulse, whose fundamental is 2 Q / T
    fit = plan(leak=10e-9, min_pulse=60e-12)
    assert spur.static_offset(fit, RATIO, vctl(fit)) == pytest.approx(-40e-18 / 21e-6)
    assert abs(spur.pump_fundamental(fit, RATIO, vctl(fit))) == pytest.approx(2 * 10e-9, rel=1e-3)


def test_spur_from_a_known_ripple():
    fit = plan(leak=10e-9)
    ripple = 2 * 10e-9 * abs(spur.filter_impedance(fit, 250e6))
    # far above the zero the filter is R parallel to C2 in effect
    assert abs(spur.filter_impedance(fit, 250e6)) == pytest.approx(
        abs(1 / (1 / fit.r + 2j * math.pi * 250e6 * fit.c2)), rel=0.01)
    index = 1.6e9 * ripple / 2 / 250e6
    assert spur.spur_dbc(fit, RATIO, BAND, vctl(fit)) == pytest.approx(20 * math.log10(index / 2), abs=0.01)


def test_spur_grows_with_the_leak_and_the_mismatch():
    quiet = spur.spur_dbc(plan(leak=1e-9), RATIO, BAND, 0.35)
    loud = spur.spur_dbc(plan(leak=10e-9), RATIO, BAND, 0.35)
    assert loud - quiet == pytest.approx(20.0, abs=0.05)
    matched = plan(min_pulse=60e-12)
    assert spur.spur_dbc(matched, RATIO, BAND, 0.35) == -math.inf
    skewed = plan(min_pulse=60e-12, icp_mismatch={14: 0.02, 16: 0.02, 18: 0.02})
    assert spur.spur_dbc(skewed, RATIO, BAND, 0.35) > -200


def test_worst_spur_in_both_orders():
    fit = plan(leak=10e-9)
    found = spur.worst_spur(fit)
    backwards = spur.worst_spur(fit, ratios=(18, 16, 14))
    assert found == backwards
    levels = {ratio: max(spur.spur_dbc(fit, ratio, band, v) for band, v in fit.holding_bands(ratio).items())
              for ratio in (14, 16, 18)}
    assert found["ref_spur_dbc"] == pytest.approx(max(levels.values()))
    with pytest.raises(ModelError):
        spur.worst_spur(fit, ratios=(40,))
