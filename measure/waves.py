import re
from pathlib import Path

import numpy as np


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


def _header(data, path):
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path} is not a binary raw file")
    fields, variables = {}, []
    lines = data[:marker].decode("ascii", errors="replace").splitlines()
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            variables = [entry.split() for entry in lines[number + 1:]]
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path} has no readable variable or point count") from None
    if "complex" in fields.get("Flags", "") or "real" not in fields.get("Flags", ""):
        raise MeasureError(f"{path} does not hold real data")
    if len(variables) != count or any(len(entry) < 3 or entry[0] != str(index) for index, entry in enumerate(variables)):
        raise MeasureError(f"{path} lists {len(variables)} variables against {count}")
    return [entry[1] for entry in variables], points, marker + len(b"Binary:\n")


def read(path, names):
    """Signals of a binary transient raw file as ngspice writes it."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no raw file at {path}")
    data = path.read_bytes()
    variables, points, offset = _header(data, path)
    size = len(variables) * points * 8
    if len(data) - offset != size:
        raise MeasureError(f"{path} holds {len(data) - offset} bytes of data against {size}")
    table = np.frombuffer(data, dtype="<f8", count=len(variables) * points, offset=offset)
    table = table.reshape(points, len(variables))
    columns = {_plain(name): index for index, name in enumerate(variables)}
    if "time" not in columns:
        raise MeasureError(f"{path} has no time axis")
    signals = {}
    for name in names:
        if name not in columns:
            raise MeasureError(f"{path} has no signal {name}")
        signals[name] = table[:, columns[name]].copy()
    return Waves(table[:, columns["time"]].copy(), signals)
