# ----------------------------------------------------------------------
# engine.py  periodic steady state of the filter under square drive
# ----------------------------------------------------------------------

import numpy

from kit import LockError

FLOOR_FARADS = 1e-18


class Modes:
    """The filter's natural modes: v' = -C^-1 (G v + Gs u) in the
    eigenbasis of the symmetric pencil, so every half period is an exact
    exponential."""

    def __init__(self, cholesky, g, g_sources):
        inverse = numpy.linalg.inv(cholesky)
        symmetric = inverse @ g @ inverse.T
        rates, basis = numpy.linalg.eigh(0.5 * (symmetric + symmetric.T))
        scale = max(abs(rates).max(), 1.0)
        if rates.min() < -1e-9 * scale:
            raise LockError("the filter has a growing mode")
        self.rates = numpy.where(rates < 1e-12 * scale, 0.0, rates)
        self.to_state = inverse.T @ basis
        self.from_state = basis.T @ cholesky.T
        self.drive = -basis.T @ inverse @ g_sources

    def factors(self, h):
        decay = numpy.exp(-self.rates * h)
        moving = self.rates > 0
        gain = numpy.full_like(self.rates, h)
        gain[moving] = -numpy.expm1(-self.rates[moving] * h) / self.rates[moving]
        return decay, gain

    # v(h) = E v(0) + F u over an interval of length h
    def step(self, h):
        decay, gain = self.factors(h)
        return (self.to_state * decay) @ self.from_state, (self.to_state * gain) @ self.drive

    def at(self, state, inputs, h):
        decay, gain = self.factors(h)
        return self.to_state @ (decay * (self.from_state @ state) + gain * (self.drive @ inputs))


class Periodic:
    """Square drive of period T, P high from 0 to T/2, with ideal steps
    at the edges."""

    def __init__(self, matrices, vdd):
        cap = matrices.cap
        try:
            cholesky = numpy.linalg.cholesky(cap)
        except numpy.linalg.LinAlgError:
            # Nodes joined to the rest only by series capacitors get an
            # attofarad to ground each, which moves f_lock by about 1e-6.
            cap = cap + FLOOR_FARADS * numpy.eye(len(cap))
            try:
                cholesky = numpy.linalg.cholesky(cap)
            except numpy.linalg.LinAlgError:
                raise LockError("the capacitance matrix is not positive definite") from None
        self.mode = Modes(cholesky, *matrices.conductance)
        self.jump = -numpy.linalg.solve(cap, matrices.cap_sources)
        self.high = numpy.array([vdd, 0.0, vdd / 2.0])
        self.low = numpy.array([0.0, vdd, vdd / 2.0])
        self.size = len(matrices.nodes)

    # State just after the P rising edge, in the periodic steady state.
    def start(self, period):
        e, f = self.mode.step(period / 2.0)
        fall = self.jump @ (self.low - self.high)
        total = e @ e
        offset = e @ (f @ self.high + fall) + f @ self.low - fall
        state, *_ = numpy.linalg.lstsq(numpy.eye(self.size) - total, offset, rcond=None)
        return state

    def value(self, output, period, time, state=None):
        if state is None:
            state = self.start(period)
        if not 0.0 <= time <= period:
            raise LockError(f"time {time} lies outside the period {period}")
        if time <= period / 2.0:
            return float(output @ self.mode.at(state, self.high, time))
        e, f = self.mode.step(period / 2.0)
        state = e @ state + f @ self.high + self.jump @ (self.low - self.high)
        return float(output @ self.mode.at(state, self.low, time - period / 2.0))


# ---- roots ----------------------------------------------------------------

def root(function, low, high, tolerance=1e-13, limit=200):
    f_low, f_high = function(low), function(high)
    if f_low == 0:
        return low
    if f_high == 0:
        return high
    if (f_low > 0) == (f_high > 0):
        raise LockError(f"no sign change between {low:.6g} and {high:.6g}")
    side = 0
    for _ in range(limit):
        middle = (low * f_high - high * f_low) / (f_high - f_low)
        f_middle = function(middle)
        if abs(high - low) <= tolerance * abs(middle) or f_middle == 0:
            return middle
        if (f_middle > 0) == (f_high > 0):
            high, f_high = middle, f_middle
            if side == -1:
                f_low /= 2.0
            side = -1
        else:
            low, f_low = middle, f_middle
            if side == 1:
                f_high /= 2.0
            side = 1
    raise LockError(f"no root within {limit} steps between {low:.6g} and {high:.6g}")


# The smallest root of a function on a geometric grid from low to high.
def first_root(function, low, high, points=60):
    grid = numpy.geomspace(low, high, points)
    values = [function(x) for x in grid]
    for a, b, fa, fb in zip(grid, grid[1:], values, values[1:]):
        if (fa > 0) != (fb > 0):
            return root(function, a, b)
    raise LockError(f"no sign change between {low:.6g} and {high:.6g}")
