import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from .benches import STAGE, conversions
from .logs import gain_levels, number, printed, sample_runs, text
from .waves import MeasureError, read

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
LIMITS = Path(__file__).resolve().parent.parent / "sweeps" / "crossings.toml"
OPEN_LOOP_GAIN_DB = 76
SWING_V = 0.125
PHASE_MARGIN_DEG = 55
NOISE_MV = 0.15
OFFSET_SIGMA_MV = 15
OFFSET_SAMPLES = 40
SIZE = (6, 4)
DPI = 80


# reading


def _table(path, columns):
    """Rows of a wrdata file, the frequency in the first column, positive and increasing."""
    rows = []
    for index, line in enumerate(text(path).splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise MeasureError(f"{path} line {index} has {len(fields)} columns, {columns} expected")
        rows.append([number(field, f"{path} line {index}") for field in fields])
    if len(rows) < 2:
        raise MeasureError(f"{path} has {len(rows)} rows, at least 2 are needed")
    table = np.array(rows)
    if table[0, 0] <= 0 or np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: the frequencies are not positive and increasing")
    return table


def logged(run_log, name):
    return printed(text(run_log), [name])[name]


def open_loop_gain(run_log):
    return gain_levels(text(run_log))


def loop_gain(path):
    """Frequency (Hz), magnitude (V/V) and phase (deg) of a wrdata file of loop_mag and loop_phase."""
    table = _table(path, 4)
    if np.any(table[:, 2] != table[:, 0]):
        raise MeasureError(f"{path}: the magnitude and the phase are not at the same frequencies")
    if np.any(table[:, 1] <= 0):
        raise MeasureError(f"{path}: a loop magnitude is not positive")
    return table[:, 0], table[:, 1], table[:, 3]


def crossover(frequency, magnitude, phase):
    """Frequency (Hz) and phase (deg) where the magnitude first falls through 1, log-interpolated."""
    level = 20 * np.log10(magnitude)
    falls = np.nonzero((level[:-1] >= 0) & (level[1:] < 0))[0]
    if falls.size == 0:
        raise MeasureError("the loop gain never falls through 1")
    index = falls[0]
    share = level[index] / (level[index] - level[index + 1])
    span = np.log10(frequency[index : index + 2])
    where = 10 ** (span[0] + share * (span[1] - span[0]))
    return where, phase[index] + share * (phase[index + 1] - phase[index])


def noise_density(folder):
    """Frequency (Hz) and input-referred density (V/sqrt(Hz)) of one noise run, and its total (mV rms)."""
    folder = Path(folder)
    table = _table(folder / "noise_density.txt", 2)
    gain = logged(folder / "run.log", "residue_gain")
    if gain <= 0:
        raise MeasureError(f"{folder / 'run.log'}: residue_gain = {gain} is not positive")
    if np.any(table[:, 1] < 0):
        raise MeasureError(f"{folder / 'noise_density.txt'}: a density is negative")
    return table[:, 0], table[:, 1] / gain, logged(folder / "run.log", "input_noise_mv")


def offsets(spec, corner="ss_cold", least=OFFSET_SAMPLES):
    """Comparator offsets (mV) of the samples CORNER_sample_1 ... of SPEC/offset, at least `least` of them."""
    runs = sample_runs(Path(spec) / "offset", corner)
    if len(runs) < least:
        raise MeasureError(f"{len(runs)} offset samples at {corner} in {Path(spec) / 'offset'}, {least} needed")
    return np.array([logged(run / "run.log", "offset_mv") for run in runs])


def spread(values):
    """Mean and sample sigma (n - 1 in the denominator)."""
    return float(np.mean(values)), float(np.std(values, ddof=1))


def limits(toml_path=LIMITS):
    """Limits of the [[spec]] entries of a crossings configuration: {name: (min, max, unit)}."""
    try:
        config = tomllib.loads(text(toml_path))
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{toml_path}: {error}") from None
    found = {}
    for spec in config.get("spec", []):
        if "name" not in spec:
            raise MeasureError(f"{toml_path}: a [[spec]] entry has no name")
        low, high = spec.get("min"), spec.get("max")
        for bound in (low, high):
            if bound is not None and (not isinstance(bound, (int, float)) or bound <= 0):
                raise MeasureError(f"{toml_path}: the limit {bound!r} of {spec['name']} is not a positive number")
        if low is None and high is None:
            continue
        found[spec["name"]] = (low, high, spec.get("unit"))
    return found


def crossing_rows(values_csv):
    """(row, where, value, unit) of each line of a values.csv."""
    reader = csv.DictReader(text(values_csv).splitlines())
    needed = {"row", "where", "value", "unit"}
    if reader.fieldnames is None or not needed <= set(reader.fieldnames):
        raise MeasureError(f"{values_csv} has not the columns row, where, value, unit")
    rows = []
    for index, line in enumerate(reader, 2):
        if None in line.values() or None in line:
            raise MeasureError(f"{values_csv} line {index} has not as many fields as the header")
        if not line["row"] or not line["where"]:
            raise MeasureError(f"{values_csv} line {index} has no row or crossing name")
        value = number(line["value"], f"{values_csv} line {index}")
        rows.append((line["row"], line["where"], value, line["unit"]))
    if not rows:
        raise MeasureError(f"{values_csv} has no rows")
    return rows


def fraction(value, low=None, high=None):
    """Value as a fraction of its limit: low/value for a minimum, value/high for a maximum, so 1 is the limit."""
    parts = []
    if low is not None:
        parts.append(low / value if value > 0 else math.inf)
    if high is not None:
        parts.append(value / high)
    if not parts:
        raise MeasureError("no limit to take a fraction of")
    return max(parts)


def crossing_fractions(values_csv, toml_path=LIMITS):
    """(row, where, fraction of the limit) of each line of a crossings run's values.csv."""
    known = limits(toml_path)
    found = []
    for row, where, value, unit in crossing_rows(values_csv):
        if row not in known:
            raise MeasureError(f"row {row} of {values_csv} has no limit in {toml_path}")
        low, high, limit_unit = known[row]
        if limit_unit is not None and unit != limit_unit:
            raise MeasureError(f"row {row} of {values_csv} is in {unit}, its limit in {limit_unit}")
        found.append((row, where, fraction(value, low, high)))
    return found


# drawing


def _save(figure, output):
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def _ramp(ramp_raw):
    return conversions(read(ramp_raw, STAGE), skip=2)[1]


def _draw_transfer(judged, output):
    vin = np.array([c.vin for c in judged])
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    line = np.linspace(-0.25, 0.25, 501)
    ideal = 2 * line - 0.25 * ((line > 0.0625).astype(int) - (line < -0.0625).astype(int))
    upper.plot(line * 1e3, ideal * 1e3, color="0.7", label="2 vin - D vref")
    upper.plot(vin * 1e3, [c.residue * 1e3 for c in judged], "o", label="ramp, tt")
    upper.set_ylabel("residue (mV)")
    upper.legend()
    lower.plot(vin * 1e3, [c.error_pct_fs for c in judged], "o")
    lower.axhline(0.1, color="red", linewidth=0.8)
    lower.set_xlabel("differential input (mV)")
    lower.set_ylabel("error (% FS)")
    _save(figure, output)


def _draw_settling(waves, output):
    time = waves.time * 1e9
    window = (time > 240) & (time < 310)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    upper.plot(time[window], waves["voutp"][window], label="voutp")
    upper.plot(time[window], waves["voutn"][window], label="voutn")
    upper.set_ylabel("V")
    upper.legend()
    phases = ("p1a", "p1", "p2a", "p2", "p2e", "strobe")
    for offset, phase in enumerate(phases):
        level = waves[phase][window] / waves["vdd"][window]
        lower.plot(time[window], 0.8 * level + offset, label=phase)
    lower.set_yticks(range(len(phases)), phases)
    lower.set_xlabel("time (ns)")
    _save(figure, output)


def draw_open_loop_gain(curves, output):
    """curves: {corner: (levels V, gain_p dB, gain_n dB)}."""
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, (levels, gain_p, gain_n) in curves.items():
        (line,) = axes.plot(levels * 1e3, gain_p, "o-", markersize=3, label=f"{corner}, voutp")
        axes.plot(levels * 1e3, gain_n, "s--", markersize=3, color=line.get_color(), label=f"{corner}, voutn")
    axes.axhline(OPEN_LOOP_GAIN_DB, color="red", linewidth=0.8)
    axes.text(0.01, OPEN_LOOP_GAIN_DB, f" {OPEN_LOOP_GAIN_DB} dB limit", color="red", va="bottom",
              transform=axes.get_yaxis_transform())
    for edge in (-SWING_V, SWING_V):
        axes.axvline(edge * 1e3, color="0.5", linestyle=":", linewidth=0.8)
    axes.text(SWING_V * 1e3, 1.0, f"±{SWING_V * 1e3:.0f} mV swing ", color="0.4", ha="right", va="top",
              transform=axes.get_xaxis_transform())
    low = min(OPEN_LOOP_GAIN_DB, *(min(p.min(), n.min()) for _, p, n in curves.values()))
    high = max(max(p.max(), n.max()) for _, p, n in curves.values())
    axes.set_ylim(low - 2, high + 2)
    axes.set_xlabel("output level from its operating point (mV)")
    axes.set_ylabel("incremental open-loop gain (dB)")
    axes.set_title("open-loop gain of each inverter, 100 Hz")
    axes.legend(fontsize=7, ncol=2, loc="lower center")
    _save(figure, output)


def draw_loop_gain(modes, output):
    """modes: {name: (frequency Hz, magnitude V/V, phase deg)}."""
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for name, (frequency, magnitude, phase) in modes.items():
        where, phase_at = crossover(frequency, magnitude, phase)
        (line,) = upper.semilogx(frequency, 20 * np.log10(magnitude), label=name)
        color = line.get_color()
        lower.semilogx(frequency, phase, color=color, label=name)
        upper.plot(where, 0, "o", color=color)
        lower.plot(where, phase_at, "o", color=color)
        for axes in (upper, lower):
            axes.axvline(where, color=color, linestyle=":", linewidth=0.8)
        lower.annotate(f"{where / 1e6:.0f} MHz, margin {180 + phase_at:.0f} deg", (where, phase_at),
                       xytext=(-6, 6 if name == "differential" else -12), textcoords="offset points",
                       ha="right", fontsize=8, color=color)
    upper.axhline(0, color="0.5", linewidth=0.8)
    lower.axhline(PHASE_MARGIN_DEG - 180, color="red", linewidth=0.8)
    lower.text(0.01, PHASE_MARGIN_DEG - 180, f" {PHASE_MARGIN_DEG} deg margin limit", color="red", va="bottom",
               fontsize=8, transform=lower.get_yaxis_transform())
    upper.set_ylabel("loop gain (dB)")
    upper.set_title("amplify-phase loop gain, tt")
    upper.legend(fontsize=8)
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    _save(figure, output)


def draw_noise_density(curves, output):
    """curves: {corner: (frequency Hz, input-referred density V/sqrt(Hz), total mV rms)}."""
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, (frequency, density, total) in curves.items():
        axes.loglog(frequency, density * 1e9, label=f"{corner}, {total:.3f} mV rms total")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred density (nV/sqrt(Hz))")
    axes.set_title(f"amplify-phase noise at 85 C (limit {NOISE_MV} mV rms total)", fontsize=10)
    axes.grid(True, which="major", color="0.9")
    axes.legend(fontsize=8)
    _save(figure, output)


def draw_offsets(values, output, corner="ss_cold"):
    mean, sigma = spread(values)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.hist(values, bins=np.arange(np.floor(values.min()) - 1, np.ceil(values.max()) + 2, 1.0),
              color="C0", edgecolor="white")
    for side in (-1, 1):
        axes.axvline(mean + side * sigma, color="C1", linestyle="--", linewidth=0.8,
                     label="mean ± sigma" if side < 0 else None)
        axes.axvline(mean + side * OFFSET_SIGMA_MV, color="red", linewidth=0.8,
                     label=f"mean ± {OFFSET_SIGMA_MV} mV (sigma limit)" if side < 0 else None)
    axes.set_xlabel("comparator offset (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"{corner}, {values.size} samples: mean {mean:.2f} mV, sigma {sigma:.2f} mV", fontsize=10)
    axes.legend(fontsize=8)
    _save(figure, output)


def draw_crossings(found, output):
    """found: (row, where, fraction of the limit) of each crossings row."""
    rows = list(dict.fromkeys(row for row, _, _ in found))
    places = list(dict.fromkeys(where for _, where, _ in found))
    finite = [value for _, _, value in found if math.isfinite(value)]
    right = min(max(1.25, 1.05 * max(finite, default=0)), 3.0)
    left = min(0.0, 1.05 * min(finite, default=0))
    figure, axes = plt.subplots(figsize=(6, 4.5))
    markers = "osD^v<p*h"
    for position, place in enumerate(places):
        shift = 0.6 * (position / max(len(places) - 1, 1) - 0.5)
        points = [(rows.index(row), value) for row, where, value in found if where == place]
        y = np.array([p[0] for p in points], dtype=float) + shift
        x = np.array([p[1] for p in points])
        beyond = x > right
        axes.plot(np.where(beyond, right, x), y, markers[position % len(markers)], markersize=4,
                  color=f"C{position % 10}", label=place)
        axes.plot(np.full(beyond.sum(), right), y[beyond], ">", markersize=7, color="red")
    axes.axvline(1.0, color="red", linewidth=0.8)
    axes.set_xlim(left, right)
    axes.set_yticks(range(len(rows)), rows, fontsize=8)
    axes.set_ylim(len(rows) - 0.5, -0.5)
    axes.set_xlabel("fraction of the limit (1 is the limit, below 1 is met)")
    axes.set_title("crossings: limit/value for a minimum, value/limit for a maximum", fontsize=9)
    axes.grid(True, axis="x", color="0.9")
    axes.legend(fontsize=7, ncol=4, loc="upper center", bbox_to_anchor=(0.4, -0.14), frameon=False)
    _save(figure, output)


def datasheet(spec, crossings, out, toml_path=LIMITS):
    """Read every input first, then write the PNG files; a missing or garbled input raises MeasureError."""
    spec, out = Path(spec), Path(out)
    ramp = _ramp(spec / "ramp" / "tt" / "ramp.raw")
    steps = read(spec / "steps" / "tt" / "steps.raw", STAGE)
    gains = {corner: open_loop_gain(spec / "open_loop" / corner / "run.log") for corner in CORNERS}
    loops = {mode: loop_gain(spec / "loop_gain" / "tt" / f"loop_{mode}.txt") for mode in ("differential", "common")}
    for frequency, magnitude, phase in loops.values():
        crossover(frequency, magnitude, phase)
    noise = {corner: noise_density(spec / "noise" / f"{corner}_temp_85") for corner in CORNERS}
    offset = offsets(spec)
    found = crossing_fractions(Path(crossings) / "values.csv", toml_path)
    out.mkdir(parents=True, exist_ok=True)
    _draw_transfer(ramp, out / "ramp_tt.png")
    _draw_settling(steps, out / "steps_tt.png")
    draw_open_loop_gain(gains, out / "open_loop_gain.png")
    draw_loop_gain(loops, out / "loop_gain.png")
    draw_noise_density(noise, out / "noise_density.png")
    draw_offsets(offset, out / "comparator_offset.png")
    draw_crossings(found, out / "crossings.png")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.plot", description="curves of the datasheet")
    parser.add_argument("spec", help="spec folder of a signoff run")
    parser.add_argument("crossings", help="spec folder of a crossings run")
    parser.add_argument("out", help="folder for the PNG files")
    parser.add_argument("--limits", default=LIMITS, help="configuration that holds the crossings' limits")
    options = parser.parse_args(arguments)
    try:
        datasheet(options.spec, options.crossings, options.out, options.limits)
    except MeasureError as error:
        print(f"measure.plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
