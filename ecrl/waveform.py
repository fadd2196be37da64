import math
from bisect import bisect_left
from pathlib import Path


class WaveformError(ValueError):
    pass


class Trace:
    """sampled waveforms of one transient, read from ngspice wrdata with vector names"""

    def __init__(self, columns, source="waveform"):
        if "time" not in columns:
            raise WaveformError(f"{source} has no time column")
        self.source = source
        self.columns = columns
        self.time = columns["time"]
        if len(self.time) < 2:
            raise WaveformError(f"{source} holds fewer than two samples")
        for earlier, later in zip(self.time, self.time[1:]):
            if later < earlier:
                raise WaveformError(f"{source} runs backwards at {later:g} s")

    def __getitem__(self, name):
        try:
            return self.columns[name.lower()]
        except KeyError:
            raise WaveformError(f"{self.source} has no vector {name}") from None

    def span(self, start, end):
        if start > end:
            raise WaveformError(f"window {start:g} to {end:g} s is reversed")
        if start < self.time[0] or end > self.time[-1]:
            raise WaveformError(f"window {start:g} to {end:g} s lies outside {self.source} "
                                f"({self.time[0]:g} to {self.time[-1]:g} s)")

    def at(self, name, moment):
        self.span(moment, moment)
        values = self[name]
        index = bisect_left(self.time, moment)
        if self.time[index] == moment:
            return values[index]
        before, after = self.time[index - 1], self.time[index]
        share = (moment - before) / (after - before)
        return values[index - 1] + share * (values[index] - values[index - 1])

    def crossing(self, name, level, rising, start, end):
        """first time in the window at which the vector passes level in the given sense, or None"""
        self.span(start, end)
        values = self[name]
        first = max(bisect_left(self.time, start), 1)
        previous = self.at(name, start)
        previous_time = start
        for index in range(first, len(self.time)):
            moment = self.time[index]
            if moment <= start:
                continue
            value = values[index] if moment <= end else self.at(name, end)
            moment = min(moment, end)
            if rising and previous < level <= value or not rising and previous > level >= value:
                if value == previous:
                    return moment
                return previous_time + (level - previous) / (value - previous) * (moment - previous_time)
            if moment >= end:
                break
            previous, previous_time = value, moment
        return None

    def extreme(self, name, start, end, highest=True):
        self.span(start, end)
        values = self[name]
        inside = [value for moment, value in zip(self.time, values) if start <= moment <= end]
        inside += [self.at(name, start), self.at(name, end)]
        return max(inside) if highest else min(inside)

    def integral(self, name, start, end, scale=None):
        """trapezoid integral of a vector, or of its product with a second one, over the window"""
        self.span(start, end)
        values = self[name]
        factors = self[scale] if scale else None

        def sample(index):
            return values[index] * (factors[index] if factors else 1.0)

        def point(moment):
            return self.at(name, moment) * (self.at(scale, moment) if scale else 1.0)

        points = [(start, point(start))]
        points += [(self.time[index], sample(index)) for index in range(len(self.time))
                   if start < self.time[index] < end]
        points.append((end, point(end)))
        total = 0.0
        for (t0, y0), (t1, y1) in zip(points, points[1:]):
            total += (t1 - t0) * (y0 + y1) / 2
        return total

    def deviation(self, name, other, start, end):
        """largest difference between two vectors over the window, at the samples of this trace"""
        self.span(start, end)
        first, second = self[name], self[other]
        worst = 0.0
        for moment, a, b in zip(self.time, first, second):
            if start <= moment <= end:
                worst = max(worst, abs(a - b))
        return max(worst, abs(self.at(name, start) - self.at(other, start)),
                   abs(self.at(name, end) - self.at(other, end)))


def read(path):
    """a wrdata file written with wr_vecnames and wr_singlescale"""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error.strerror}") from None
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path} is empty")
    names = [name.lower() for name in lines[0]]
    if len(set(names)) != len(names):
        raise WaveformError(f"{path} repeats a vector name")
    columns = {name: [] for name in names}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise WaveformError(f"{path} line {number} holds {len(row)} values, not {len(names)}")
        for name, field in zip(names, row):
            try:
                value = float(field)
            except ValueError:
                raise WaveformError(f"{path} line {number} reads '{field}'") from None
            if not math.isfinite(value):
                raise WaveformError(f"{path} line {number} reads '{field}'")
            columns[name].append(value)
    return Trace(columns, source=str(path))
