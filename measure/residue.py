from dataclasses import dataclass

import numpy as np

from .waves import MeasureError

FULL_SCALE = 0.5


@dataclass
class Conversion:
    sample: float
    hold: float
    vin: float
    vref: float
    decision: int
    residue: float

    @property
    def ideal(self):
        return 2 * self.vin - self.decision * self.vref

    @property
    def error_pct_fs(self):
        return abs(error_pct_fs(self.residue, self.ideal))


def error_pct_fs(residue, ideal):
    """Signed error of a residue against its ideal, both clipped to full scale."""
    limit = FULL_SCALE / 2
    return 100 * (np.clip(residue, -limit, limit) - np.clip(ideal, -limit, limit)) / FULL_SCALE


def logic(waves, name, when):
    level = waves.at(name, when) / waves.at("vdd", when)
    if level > 0.9:
        return 1
    if level < 0.1:
        return 0
    raise MeasureError(f"{name} is undecided at {when * 1e9:.3f} ns ({level:.2f} of vdd)")


def decision(waves, when):
    up, down = logic(waves, "dp", when), logic(waves, "dn", when)
    if up and down:
        raise MeasureError(f"dp and dn are both asserted at {when * 1e9:.3f} ns")
    return up - down


def convert(waves, cycle):
    def differential(positive, negative, when):
        return waves.at(positive, when) - waves.at(negative, when)

    return Conversion(
        sample=cycle.sample,
        hold=cycle.hold,
        vin=differential("vinp", "vinn", cycle.sample),
        vref=differential("vrefp", "vrefn", cycle.hold),
        decision=decision(waves, cycle.hold),
        residue=differential("voutp", "voutn", cycle.hold),
    )


def worst(conversions):
    if not conversions:
        raise MeasureError("no conversion to judge")
    return max(conversions, key=lambda conversion: conversion.error_pct_fs)


def fit(conversions):
    """Gain error and offset of residue = (1 + gain_error) ideal + offset, by least squares."""
    inside = [c for c in conversions if abs(c.ideal) <= FULL_SCALE / 2]
    ideal = np.array([c.ideal for c in inside])
    measured = np.array([c.residue for c in inside])
    if len(inside) < 3 or np.ptp(ideal) < FULL_SCALE / 4:
        raise MeasureError(f"{len(inside)} residues inside full scale are too few or too close to fit a gain")
    slope, offset = np.polyfit(ideal, measured, 1)
    return slope - 1, offset
