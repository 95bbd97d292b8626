import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from .benches import STAGE, conversions
from .waves import read


def transfer(ramp_raw, output):
    waves = read(ramp_raw, STAGE)
    judged = conversions(waves, skip=2)[1]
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
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def settling(steps_raw, output):
    waves = read(steps_raw, STAGE)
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
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    ramp_raw, steps_raw, folder = sys.argv[1:4]
    transfer(ramp_raw, Path(folder) / "ramp_tt.png")
    settling(steps_raw, Path(folder) / "steps_tt.png")
