import numpy as np

from . import stage as stage_model

BITS = 10


def back_end(residue_v, bits, full_scale_v=0.5):
    """Ideal later stages: a mid-rise quantizer over full scale that clips at both ends."""
    lsb = full_scale_v / 2**bits
    code = np.clip(np.floor(np.asarray(residue_v) / lsb), -(2 ** (bits - 1)), 2 ** (bits - 1) - 1)
    return (code + 0.5) * lsb


def convert(stage, vin, rng=None, bits=BITS):
    """Input estimate of the converter, vin = (D vref + quantized residue) / 2."""
    decision, residue = stage_model.residue(stage, vin, rng)
    return (decision * stage.vref_v + back_end(residue, bits - 1)) / 2


def tone(points=4096, cycles=2039, amplitude_v=0.25):
    """Coherently sampled sine: cycles and points share no factor, so every sample has its own phase."""
    if np.gcd(points, cycles) != 1:
        raise ValueError(f"{cycles} cycles in {points} points is not coherent sampling")
    return amplitude_v * np.sin(2 * np.pi * cycles * np.arange(points) / points)


def sndr_db(samples, cycles):
    """Signal against everything else but dc, from the whole spectrum of a coherent record."""
    power = np.abs(np.fft.fft(samples - np.mean(samples))) ** 2
    signal = power[cycles] + power[-cycles]
    return float(10 * np.log10(signal / (power.sum() - signal)))


def sndr(stage, points=4096, cycles=2039, seed=1):
    """SNDR of a full-scale tone near Nyquist, with the stage's noise drawn from a fixed seed."""
    rng = np.random.default_rng(seed)
    return sndr_db(convert(stage, tone(points, cycles), rng), cycles)
