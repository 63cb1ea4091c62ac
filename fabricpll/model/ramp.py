"""The oscillator's band cells as the per-cycle model sees them: the code as a sum of cell currents."""

import math

CELLS = 15
# a gate this close to its target counts as settled
SETTLED = 1e-9


def cell_current(shape, level):
    """A cell's share of its full current with its gate at level (0 off, 1 on).

    shape holds the shares at equally spaced levels from 0 to 1; with none the current
    follows the gate.
    """
    if not shape:
        return level
    if level <= 0.0:
        return shape[0]
    if level >= 1.0:
        return shape[-1]
    position = level * (len(shape) - 1)
    index = int(position)
    return shape[index] + (position - index) * (shape[index + 1] - shape[index])


class BandCells:
    """Cell k (1 to 15) is on for codes k and above. While slow is high each gate moves towards
    its target with the rise or fall time constant, otherwise it follows at once.

    Once slow is high, every enabled cell loses slow_step of one band step through its ramp
    resistor's leakage drop. The loss ramps in with the rise time constant, because the bypass
    device, which speeds a falling gate while its drain sits at vss, carries nothing with its
    drain at nbd.
    """

    def __init__(self, fit):
        self.rise = fit.slow_tau
        self.fall = fit.ramp_fall_tau or fit.slow_tau
        self.shape = tuple(fit.ramp_shape)
        self.step = fit.slow_step
        self.since = 0.0
        self.levels = [0.0] * CELLS
        self.targets = [0.0] * CELLS
        self.loss = self.loss_target = 0.0
        self.snap(0)

    def snap(self, code, time=0.0):
        """Every gate at its target for code, with slow low."""
        self.set(code, False, time)

    def set(self, code, slow, time):
        """The band code and slow from time on."""
        levels = [self._level(cell, time) for cell in range(CELLS)]
        loss = self._loss(time)
        self.since = time
        self.targets = [1.0 if cell <= code else 0.0 for cell in range(1, CELLS + 1)]
        if slow:
            self.levels = [target if abs(level - target) < SETTLED else level
                           for level, target in zip(levels, self.targets)]
            self.loss, self.loss_target = loss, self.step * sum(self.targets)
        else:
            self.levels = list(self.targets)
            self.loss = self.loss_target = 0.0
        self.moving = [cell for cell in range(CELLS) if self.levels[cell] != self.targets[cell]]
        self.settled = sum(self.levels[cell] for cell in range(CELLS) if cell not in self.moving)

    def _level(self, cell, time):
        level, target = self.levels[cell], self.targets[cell]
        if level == target:
            return level
        tau = self.rise if target > level else self.fall
        return target + (level - target) * math.exp(-(time - self.since) / tau)

    def _loss(self, time):
        if self.loss == self.loss_target:
            return self.loss
        return self.loss_target + (self.loss - self.loss_target) * math.exp(-(time - self.since) / self.rise)

    def code(self, time):
        """The code that the cells' currents amount to at time, fractional while they ramp."""
        total = self.settled
        for cell in self.moving:
            total += cell_current(self.shape, self._level(cell, time))
        return max(total - self._loss(time), 0.0)

    def sampler(self):
        """code() as a function of time alone, for as long as set() is not called again.

        It does the same arithmetic as code() in the same order, so the two agree to the bit.
        """
        settled, since, rise, shape = self.settled, self.since, self.rise, self.shape
        moving = [(self.levels[cell], self.targets[cell],
                   self.rise if self.targets[cell] > self.levels[cell] else self.fall) for cell in self.moving]
        loss, loss_target = self.loss, self.loss_target
        exp = math.exp
        if not moving and loss == loss_target:
            fixed = max(settled - loss, 0.0)
            return lambda time: fixed

        def code(time):
            total = settled
            for level, target, tau in moving:
                total += cell_current(shape, target + (level - target) * exp(-(time - since) / tau))
            if loss != loss_target:
                return max(total - (loss_target + (loss - loss_target) * exp(-(time - since) / rise)), 0.0)
            return max(total - loss, 0.0)

        return code

    def share(self, cell, time):
        """Cell's (1 to 15) share of its full current at time."""
        return cell_current(self.shape, self._level(cell - 1, time))
