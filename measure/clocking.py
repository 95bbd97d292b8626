from dataclasses import dataclass

import numpy as np

from .waves import MeasureError

PHASES = ("p1", "p1a", "p2", "p2a", "p2e", "strobe")


class PhaseOrderError(MeasureError):
    pass


@dataclass
class Cycle:
    sample: float
    p1_fall: float
    p2a_rise: float
    p2_rise: float
    strobe_rise: float
    p2e_fall: float
    p2_fall: float
    p2a_fall: float
    strobe_fall: float
    p1_rise: float
    p1a_rise: float

    @property
    def hold(self):
        return self.p2e_fall

    def gaps(self):
        return {
            "lead_p1a_ns": self.p1_fall - self.sample,
            "gap_p1_p2_ns": self.p2_rise - self.p1_fall,
            "lead_p2a_ns": self.p2_rise - self.p2a_rise,
            "lead_p2e_ns": min(self.p2_fall, self.p2a_fall) - self.p2e_fall,
            "strobe_delay_ns": self.strobe_rise - self.p2a_rise,
        }


def _next(edges, after):
    later = edges[edges > after]
    return later[0] if later.size else None


def cycles(waves, start=0.0):
    """Cycles that begin with a falling edge of p1a after start, each checked for phase order."""
    level = waves["vdd"] / 2
    edges = {}
    for phase in PHASES:
        edges[phase, "rise"] = waves.crossings(phase, level, "rise")
        edges[phase, "fall"] = waves.crossings(phase, level, "fall")
    found = []
    for sample in edges["p1a", "fall"]:
        if sample < start:
            continue
        opened = edges["p1a", "rise"][edges["p1a", "rise"] < sample]
        times = [opened[-1] if opened.size else 0.0]
        for phase, direction, after in (
            ("p1", "fall", 0), ("p2a", "rise", 0), ("p2", "rise", 0), ("strobe", "rise", 0),
            ("p2e", "fall", 3), ("p2", "fall", 3), ("p2a", "fall", 2), ("strobe", "fall", 4),
            ("p1", "rise", 1), ("p1a", "rise", 0),
        ):
            edge = _next(edges[phase, direction], times[after])
            if edge is None:
                break
            times.append(edge)
        else:
            times[0] = sample
            cycle = Cycle(*times)
            _check(cycle)
            found.append(cycle)
    if not found:
        raise MeasureError("no whole conversion cycle in the waveform")
    return found


def _check(cycle):
    order = [
        ("p1a falls before p1", cycle.sample < cycle.p1_fall),
        ("p2a rises after p1 falls", cycle.p1_fall < cycle.p2a_rise),
        ("p2a rises before p2", cycle.p2a_rise < cycle.p2_rise),
        ("strobe rises after p2a", cycle.p2a_rise < cycle.strobe_rise),
        ("p2e falls before p2", cycle.p2e_fall < cycle.p2_fall),
        ("p2e falls before p2a", cycle.p2e_fall < cycle.p2a_fall),
        ("strobe falls after p2", cycle.p2_fall < cycle.strobe_fall),
        ("p1 rises after p2 and p2a fall", max(cycle.p2_fall, cycle.p2a_fall) < cycle.p1_rise),
        ("p1a rises after p2 and p2a fall", max(cycle.p2_fall, cycle.p2a_fall) < cycle.p1a_rise),
    ]
    broken = [text for text, holds in order if not holds]
    if broken:
        raise PhaseOrderError(f"phase order broken at {cycle.sample * 1e9:.3f} ns: " + ", ".join(broken))


def worst_gaps(found):
    """Shortest of every gap, and longest of the two that have an upper bound."""
    gaps = [cycle.gaps() for cycle in found]
    worst = {name: 1e9 * min(gap[name] for gap in gaps) for name in gaps[0]}
    for name in ("gap_p1_p2_ns", "lead_p2a_ns"):
        worst["longest_" + name] = 1e9 * max(gap[name] for gap in gaps)
    return worst
