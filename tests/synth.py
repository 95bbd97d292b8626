from pathlib import Path

import numpy as np

from measure import stress

EDGE = 100e-12
PERIOD = 100e-9
THRESHOLD = 0.0625

# phase edges within a cycle, ns: (rise, fall)
TIMING = {
    "p1": (1.0, 48.0),
    "p1a": (1.0, 47.0),
    "p2a": (49.0, 99.5),
    "p2": (50.0, 99.0),
    "p2e": (50.0, 98.0),
    "strobe": (49.5, 99.8),
}


def write_raw(path, time, signals):
    """Binary raw file in the layout ngspice writes."""
    names = ["time"] + list(signals)
    header = [
        "Title: synthetic case",
        "Date: none",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(time)}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else ("current" if name.startswith("i") else "voltage")
        header.append(f"\t{index}\t{name}\t{kind}")
    header.append("Binary:")
    data = np.column_stack([time] + [signals[name] for name in signals]).astype("<f8")
    Path(path).write_bytes(("\n".join(header) + "\n").encode() + data.tobytes())


def pulses(time, edges, vdd):
    wave = np.zeros_like(time)
    for rise, fall in edges:
        wave += np.clip((time - rise) / EDGE, 0, 1) - np.clip((time - fall) / EDGE, 0, 1)
    return vdd * np.clip(wave, 0, 1)


def steps(time, starts, values):
    wave = np.full_like(time, values[0])
    for start, previous, value in zip(starts[1:], values, values[1:]):
        wave += (value - previous) * np.clip((time - start) / EDGE, 0, 1)
    return wave


def stage(case, vdd=1.2):
    """Waveforms of a stage that converts case['vin'] (one differential level a cycle)."""
    vin = np.asarray(case["vin"], dtype=float)
    count = len(vin)
    gain = case.get("gain", 2.0)
    dac_sign = case.get("dac_sign", 1)
    errors = np.asarray(case.get("errors", np.zeros(count)), dtype=float)
    input_cm = np.asarray(case.get("input_cm", np.zeros(count)), dtype=float) + vdd / 2
    output_cm = np.asarray(case.get("output_cm", np.zeros(count)), dtype=float) + vdd / 2
    timing = {**TIMING, **case.get("timing", {})}
    vref = 0.25
    time = np.linspace(0, count * PERIOD, count * 2000 + 1)
    starts = np.arange(count) * PERIOD
    decision = (vin > THRESHOLD).astype(int) - (vin < -THRESHOLD).astype(int)
    residue = gain * vin - dac_sign * decision * vref + errors

    signals = {"vdd": np.full_like(time, vdd)}
    for phase, (rise, fall) in timing.items():
        edges = [(rise, fall)] * count
        for change in case.get("cycle_timing", []):
            if change["phase"] == phase:
                edges[change["cycle"]] = (change["rise"], change["fall"])
        signals[phase] = pulses(time, [(s + r * 1e-9, s + f * 1e-9) for s, (r, f) in zip(starts, edges)], vdd)
    signals["vinp"] = steps(time, starts, input_cm + vin / 2)
    signals["vinn"] = steps(time, starts, input_cm - vin / 2)
    signals["vrefp"] = np.full_like(time, vdd / 2 + vref / 2)
    signals["vrefn"] = np.full_like(time, vdd / 2 - vref / 2)
    settle = starts + 60e-9
    signals["voutp"] = steps(time, settle, output_cm + residue / 2)
    signals["voutn"] = steps(time, settle, output_cm - residue / 2)
    strobe = [(s + timing["strobe"][0] * 1e-9 + 1e-9, s + timing["strobe"][1] * 1e-9) for s in starts]
    signals["dp"] = case.get("dp_level", 1.0) * pulses(time, [e for e, d in zip(strobe, decision) if d == 1], vdd)
    signals["dn"] = pulses(time, [e for e, d in zip(strobe, decision) if d == -1], vdd)
    signals["idd"] = np.full_like(time, case.get("idd", 100e-6))
    # switch nets at mid-supply, so no switch device is stressed
    for name in stress.vectors(stress.DEVICES):
        signals.setdefault(name, np.full_like(time, vdd / 2))
    return time, signals
