import re
from pathlib import Path

import numpy as np
from spicelib import RawRead


class MeasureError(Exception):
    pass


def _plain(name):
    match = re.fullmatch(r"[vi]\((.+)\)", name.strip().lower())
    return match.group(1) if match else name.strip().lower()


class Waves:
    def __init__(self, time, signals):
        self.time = np.asarray(time, dtype=float)
        self.signals = {name: np.asarray(wave, dtype=float) for name, wave in signals.items()}
        if self.time.size < 2 or np.any(np.diff(self.time) < 0):
            raise MeasureError("time axis is empty or not increasing")
        for name, wave in self.signals.items():
            if wave.shape != self.time.shape:
                raise MeasureError(f"signal {name} has {wave.size} points against {self.time.size}")
            if not np.all(np.isfinite(wave)):
                raise MeasureError(f"signal {name} holds values that are not finite")

    def __getitem__(self, name):
        try:
            return self.signals[name]
        except KeyError:
            raise MeasureError(f"signal {name} is missing") from None

    def at(self, name, when):
        return np.interp(when, self.time, self[name])

    def crossings(self, name, level, direction):
        wave = self[name] - level
        if direction == "rise":
            index = np.nonzero((wave[:-1] < 0) & (wave[1:] >= 0))[0]
        elif direction == "fall":
            index = np.nonzero((wave[:-1] > 0) & (wave[1:] <= 0))[0]
        else:
            raise ValueError(direction)
        t0, t1 = self.time[index], self.time[index + 1]
        w0, w1 = wave[index], wave[index + 1]
        return t0 + (t1 - t0) * (-w0) / (w1 - w0)

    def mean(self, wave, start, stop):
        inside = (self.time > start) & (self.time < stop)
        time = np.concatenate(([start], self.time[inside], [stop]))
        ends = np.interp([start, stop], self.time, wave)
        wave = np.concatenate(([ends[0]], wave[inside], [ends[1]]))
        return np.trapezoid(wave, time) / (stop - start)


def read(path, names):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no raw file at {path}")
    try:
        raw = RawRead(str(path), dialect="ngspice", verbose=False)
        traces = {_plain(name): name for name in raw.get_trace_names()}
        if "time" not in traces:
            raise MeasureError(f"{path} has no time axis")
        time = np.real(raw.get_trace(traces["time"]).get_wave())
        signals = {}
        for name in names:
            if name not in traces:
                raise MeasureError(f"{path} has no signal {name}")
            signals[name] = np.real(raw.get_trace(traces[name]).get_wave())
    except MeasureError:
        raise
    except Exception as error:
        raise MeasureError(f"{path} cannot be read: {error}") from error
    return Waves(time, signals)
