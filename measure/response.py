import math

import numpy as np

from measure.waveform import MeasureError


class StepResponse:
    """Frequency response of a sampled system from its response to a step at sample 1.

    The first sample is the level before the step. The differences are the impulse response, and
    its transform at any frequency is exact for the sampled system, so no staircase or window
    enters the figures.
    """

    def __init__(self, samples, period, step=1.0):
        samples = np.asarray(samples, dtype=float)
        if samples.ndim != 1 or len(samples) < 16:
            raise MeasureError(f"a step response needs at least 16 samples, got {samples.size}")
        if not np.all(np.isfinite(samples)):
            raise MeasureError("a step response holds a value that is not a number")
        self.impulse = np.diff(samples) / step
        self.period = float(period)
        tail = np.abs(self.impulse[-len(self.impulse) // 10:]).max()
        if tail > 1e-6 * np.abs(self.impulse).max():
            raise MeasureError("the step response has not settled by the end of the record")

    def __call__(self, frequency):
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        index = np.arange(len(self.impulse))
        phase = np.exp(-2j * np.pi * np.outer(frequency, index) * self.period)
        return phase @ self.impulse

    @property
    def dc(self):
        return float(np.sum(self.impulse))

    def attenuation_db(self, frequency):
        return -20 * math.log10(abs(self(frequency)[0]) / abs(self.dc))

    def f3db(self, low=1e4, high=1e8):
        """Lowest frequency at which the gain is 3 dB below DC, by bisection on the exact transform."""
        target = abs(self.dc) / math.sqrt(2)
        grid = np.logspace(math.log10(low), math.log10(high), 400)
        below = np.flatnonzero(np.abs(self(grid)) < target)
        if below.size == 0:
            raise MeasureError(f"gain never falls 3 dB below DC up to {high:g} Hz")
        if below[0] == 0:
            raise MeasureError(f"gain is already 3 dB below DC at {low:g} Hz")
        lower, upper = grid[below[0] - 1], grid[below[0]]
        for _ in range(60):
            middle = math.sqrt(lower * upper)
            if abs(self(middle)[0]) < target:
                upper = middle
            else:
                lower = middle
        return math.sqrt(lower * upper)
