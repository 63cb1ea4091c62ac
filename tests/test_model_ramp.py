import dataclasses
import math

import pytest

from fabricpll.model.fit import ModelError, nominal
from fabricpll.model.ramp import BandCells, cell_current
from fabricpll.model.timedomain import Controls, Loop

US = 1e-6
# a cell whose current goes as its gate cubed, on 21 points
CUBE = tuple((k / 20) ** 3 for k in range(21))


def fit(**changes):
    values = {"slow_tau": 10 * US, "ramp_fall_tau": 4 * US, "ramp_shape": CUBE}
    values.update(changes)
    return dataclasses.replace(nominal(), **values)


def test_cell_current_follows_the_shape_or_the_gate():
    assert cell_current((), 0.37) == 0.37
    assert cell_current(CUBE, 0.5) == pytest.approx(0.125)
    # halfway between the points at 0.5 and 0.55
    assert cell_current(CUBE, 0.525) == pytest.approx((0.125 + 0.55 ** 3) / 2)
    assert cell_current(CUBE, -0.1) == 0.0 and cell_current(CUBE, 1.2) == 1.0


def test_a_step_up_rises_and_a_step_down_falls_with_their_own_constants():
    cells = BandCells(fit())
    cells.snap(5)
    cells.set(6, True, 0.0)
    assert cells.code(7 * US) == pytest.approx(5 + (1 - math.exp(-0.7)) ** 3, abs=1e-3)
    cells.set(6, True, 100 * US)
    cells.set(5, True, 100 * US)
    assert cells.code(102 * US) == pytest.approx(5 + math.exp(-0.5) ** 3, abs=1e-3)


def test_slow_low_follows_at_once():
    cells = BandCells(fit())
    cells.snap(5)
    cells.set(9, False, 0.0)
    assert cells.code(1e-9) == 9.0
    cells.set(9, True, 1 * US)
    cells.set(10, True, 2 * US)
    cells.set(10, False, 3 * US)
    assert cells.code(3 * US) == 10.0


def test_a_step_reversed_midway_leaves_from_where_the_gate_stood():
    cells = BandCells(fit())
    cells.snap(5)
    cells.set(6, True, 0.0)
    cells.set(5, True, 10 * US)
    level = (1 - math.exp(-1)) * math.exp(-4 * US / (4 * US))
    assert cells.code(14 * US) == pytest.approx(5 + level ** 3, abs=1e-3)


def test_slow_rising_costs_every_enabled_cell_its_step():
    cells = BandCells(fit(slow_step=0.002))
    cells.snap(5)
    cells.set(5, True, 0.0)
    assert cells.code(10 * US) == pytest.approx(5 - 5 * 0.002 * (1 - math.exp(-1)), rel=1e-9)
    assert cells.code(1.0) == pytest.approx(5 - 0.01, rel=1e-9)
    cells.set(5, False, 1.0)
    assert cells.code(1.0) == 5.0


def test_loop_frequency_follows_the_cells():
    plan = fit(preset_vctl=0.35)
    loop = Loop(plan)
    for _ in range(100):
        loop.cycle(Controls(band=5, preset=True))
    before = plan.bands[5].frequency(loop.vctl)
    after = plan.bands[6].frequency(loop.vctl)
    for _ in range(1000):
        cycle = loop.cycle(Controls(band=6, preset=True, slow=True))
    share = (1 - math.exp(-4 * US / (10 * US))) ** 3
    assert cycle.frequency == pytest.approx(before + (after - before) * share, rel=1e-4)


@pytest.mark.parametrize("changes", [
    {"ramp_shape": (0.0, 0.5, 0.9)}, {"ramp_shape": (0.0, 0.6, 0.4, 1.0)}, {"ramp_shape": (0.1, 1.0)},
    {"ramp_fall_tau": -1e-6}, {"slow_step": math.nan}, {"slow_step": -0.01},
])
def test_fit_refuses_a_bad_ramp(changes):
    with pytest.raises(ModelError):
        fit(**changes)


@pytest.mark.parametrize("moves", [[(5, False, 0.0)], [(5, False, 0.0), (9, True, 1 * US)],
                                   [(9, False, 0.0), (3, True, 2 * US), (6, True, 5 * US)]])
def test_sampler_agrees_with_code_to_the_bit(moves):
    cells = BandCells(fit(slow_step=0.002))
    for code, slow, time in moves:
        cells.set(code, slow, time)
    sample = cells.sampler()
    for offset in (0.0, 0.3 * US, 4 * US, 40 * US):
        time = moves[-1][2] + offset
        assert sample(time) == cells.code(time)
