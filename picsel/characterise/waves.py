import numpy as np


class Waves:
    def __init__(self, time, signals):
        self.time = np.asarray(time, float)
        self.signals = signals

    def __getitem__(self, name):
        try:
            return self.signals[name.lower()]
        except KeyError:
            raise KeyError(f"no wave {name}") from None

    def at(self, name, time):
        return float(np.interp(time, self.time, self[name]))

    def crossings(self, name, level, rising, start=-np.inf, end=np.inf):
        """Times at which the wave passes level in the given sense, by linear interpolation."""
        return [float(time) for time in crossings(self.time, self[name], level, rising) if start <= time <= end]

    def window(self, name, start, end):
        inside = (self.time > start) & (self.time < end)
        times = np.concatenate([[start], self.time[inside], [end]])
        values = np.concatenate([[self.at(name, start)], self[name][inside], [self.at(name, end)]])
        return times, values

    def integral(self, name, start, end):
        times, values = self.window(name, start, end)
        return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2)

    def mean(self, name, start, end):
        return self.integral(name, start, end) / (end - start)

    def extremes(self, name, start, end):
        _, values = self.window(name, start, end)
        return float(values.min()), float(values.max())


def crossings(time, values, level, rising):
    """Times at which values pass level in the given sense, by linear interpolation."""
    before, after = values[:-1] - level, values[1:] - level
    found = np.nonzero((before < 0) & (after >= 0) if rising else (before > 0) & (after <= 0))[0]
    return time[found] + (time[found + 1] - time[found]) * before[found] / (before[found] - after[found])
