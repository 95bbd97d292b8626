from dataclasses import dataclass, replace

import numpy as np


@dataclass(frozen=True)
class Stage:
    """Parameters of one 1.5-bit floating-sampling MDAC stage, differential volts at its ports."""

    input_gain: float = 2.0
    reference_gain: float = 1.0
    feedback_factor: float = 0.3
    # incremental open-loop gain of each inverter against its output's distance from the operating point
    output_level_v: tuple = (0.0,)
    open_loop_gain_db: tuple = (np.inf,)
    settling_tau_ns: float = 0.0
    slew_rate_v_per_us: float = np.inf
    amplify_time_ns: float = 45.0
    offset_mv: float = 0.0
    threshold_up_mv: float = 62.5
    threshold_down_mv: float = -62.5
    input_noise_mv: float = 0.0
    vref_v: float = 0.25

    def gain_at(self, output_v):
        """Open-loop gain, as a ratio, at an output distance from the operating point."""
        level = np.asarray(self.output_level_v, dtype=float)
        gain = np.asarray(self.open_loop_gain_db, dtype=float)
        order = np.argsort(level)
        return 10 ** (np.interp(output_v, level[order], gain[order]) / 20)


def decide(stage, vin):
    """D of the two comparators: +1 above the upper threshold, -1 below the lower, 0 between."""
    vin = np.asarray(vin, dtype=float)
    return np.where(vin > stage.threshold_up_mv * 1e-3, 1, np.where(vin < stage.threshold_down_mv * 1e-3, -1, 0))


def transferred(stage, vin, decision):
    """Charge transfer with an ideal amplifier, (CS1 + CS2) / CF vin - CS1 / CF D vref."""
    return stage.input_gain * vin - stage.reference_gain * decision * stage.vref_v


def finite_gain(stage, ideal):
    """Each side's output stands ideal/2 from its operating point and falls short by out / (A beta)."""
    half = np.asarray(ideal, dtype=float) / 2
    error_p = half / (stage.gain_at(half) * stage.feedback_factor)
    error_n = -half / (stage.gain_at(-half) * stage.feedback_factor)
    return ideal - (error_p - error_n)


def settling_error(stage, step):
    """What is left of a step at the end of amplify: slewing at first, then one time constant."""
    step = np.asarray(step, dtype=float)
    size = np.abs(step)
    tau = stage.settling_tau_ns * 1e-9
    if tau <= 0:
        return np.zeros_like(step)
    slew = stage.slew_rate_v_per_us * 1e6
    linear = slew * tau
    slewing = np.clip((size - linear) / slew, 0, None)
    left = np.minimum(size, linear) * np.exp(-(stage.amplify_time_ns * 1e-9 - slewing) / tau)
    return np.sign(step) * np.minimum(left, size)


def residue(stage, vin, rng=None):
    """Decision and residue at the end of amplify; noise is drawn only where a generator is given."""
    vin = np.asarray(vin, dtype=float)
    decision = decide(stage, vin)
    # the sampled noise reaches the capacitors, not the comparators
    sampled = vin if rng is None else vin + rng.normal(0.0, stage.input_noise_mv * 1e-3, vin.shape)
    settled = finite_gain(stage, transferred(stage, sampled, decision)) + stage.offset_mv * 1e-3
    return decision, settled - settling_error(stage, settled)


def ideal_residue(vin, decision, vref_v=0.25):
    return 2 * np.asarray(vin, dtype=float) - np.asarray(decision) * vref_v


def gain_error(stage):
    """Relative error of the residue gain for a small residue, 1 + e_gain = (residue) / (2 vin)."""
    small = 1e-3
    return float(finite_gain(stage, transferred(stage, small, 0)) / (2 * small) - 1)


def with_gain_error(stage, target):
    """The same stage with its array gains scaled so that gain_error gives target."""
    scale = (1 + target) / (1 + gain_error(stage))
    return replace(stage, input_gain=stage.input_gain * scale, reference_gain=stage.reference_gain * scale)

