import numpy as np

from . import clocking, residue, stress
from .power import average_power
from .waves import MeasureError, read

STAGE = ("vdd", "vinp", "vinn", "voutp", "voutn", "vrefp", "vrefn", "dp", "dn") + clocking.PHASES


def conversions(waves, skip=0, start=0.0):
    found = clocking.cycles(waves, start=start)
    if len(found) <= skip:
        raise MeasureError(f"{len(found)} cycles found, {skip} are skipped")
    return found, [residue.convert(waves, cycle) for cycle in found[skip:]]


def steps(path, skip=2):
    waves = read(path, STAGE + tuple(stress.vectors(stress.DEVICES)))
    found, judged = conversions(waves, skip)
    figures = {"residue_error_pct_fs": residue.worst(judged).error_pct_fs}
    gain_error, offset = residue.fit(judged)
    figures["offset_mv"] = 1e3 * offset
    figures["gain_error_pct"] = 100 * gain_error
    figures["offset_free_error_pct_fs"] = max(
        100 * abs(c.residue - offset - c.ideal) / residue.FULL_SCALE for c in judged
    )
    figures.update(clocking.worst_gaps(found[skip:]))
    figures["conversions"] = len(judged)
    # the skipped conversions follow the deck's start, so stress is judged from the first judged sampling phase on
    figures.update(stress.judge(waves, start=found[skip - 1].p1_rise if skip else 0.0))
    return figures


def ramp(path, skip=2):
    waves = read(path, STAGE)
    found, judged = conversions(waves, skip)
    return {
        "residue_error_pct_fs": residue.worst(judged).error_pct_fs,
        "conversions": len(judged),
        "decisions_up": sum(c.decision == 1 for c in judged),
        "decisions_down": sum(c.decision == -1 for c in judged),
    }


def cmsweep(path, skip=2):
    waves = read(path, STAGE)
    found, judged = conversions(waves, skip)
    input_cm = np.array([(waves.at("vinp", c.sample) + waves.at("vinn", c.sample)) / 2 for c in judged])
    output_cm = np.array([(waves.at("voutp", c.hold) + waves.at("voutn", c.hold)) / 2 for c in judged])
    middle = np.median(input_cm)
    group = np.round((input_cm - middle) / 0.1)
    if set(group) != {-1.0, 0.0, 1.0}:
        raise MeasureError(f"input common modes do not form three levels 0.1 V apart: {sorted(set(input_cm))}")
    means = {level: output_cm[group == level].mean() for level in (-1.0, 0.0, 1.0)}
    shift = max(abs(means[-1.0] - means[0.0]), abs(means[1.0] - means[0.0]))
    return {
        "output_cm_shift_mv": 1e3 * shift,
        "output_cm_v": means[0.0],
        "output_cm_offset_mv": 1e3 * abs(means[0.0] - float(np.mean(waves["vdd"])) / 2),
        # the inputs of the middle level sit at vcm when the stage samples
        "output_cm_from_vcm_mv": 1e3 * abs(means[0.0] - input_cm[group == 0.0].mean()),
        "residue_error_pct_fs": residue.worst(judged).error_pct_fs,
    }


def startup(path, after=1e-6, count=10):
    waves = read(path, STAGE + tuple(stress.vectors(stress.DEVICES)))
    found = clocking.cycles(waves, start=after)
    if len(found) < count:
        raise MeasureError(f"only {len(found)} conversions after {after * 1e9:.0f} ns, {count} needed")
    figures = {"residue_error_pct_fs": residue.convert(waves, found[count - 1]).error_pct_fs}
    figures.update(stress.judge(waves))
    return figures


def power(path, iref=10e-6, skip=2):
    waves = read(path, STAGE + ("idd",))
    found, judged = conversions(waves, skip)
    return {
        "power_mw": 1e3 * average_power(waves, found[skip:], iref),
        "residue_error_pct_fs": residue.worst(judged).error_pct_fs,
    }
