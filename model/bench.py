import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import benches, residue
from measure.logs import gain_levels, printed
from measure.waves import MeasureError, read

from . import converter
from .stage import Stage, gain_error, ideal_residue
from .stage import residue as model_residue

ROOT = Path(__file__).resolve().parents[1]
COMPARATOR_THRESHOLD_MV = 62.5
# Four conversions at zero input follow the two that settle the steps set, the last gives the offset,
# and four of the steps set follow (D = +1, -1, 0, -1). At ss, 1.08 V, -40 C with fast passives the
# output common mode, and the residue with it, settles over four conversions from the deck's start.
STAGE_RUN = {"conversions": 10, "d2": 0, "d3": 0, "d4": 0, "d5": 0,
             "d6": 0.245, "d7": -0.075, "d8": 0.05, "d9": -0.245}
ZERO_INPUT = 4


def deck(source, header, netlist, parameters=None):
    """A bench deck with the corner's header and the configured cells in place of its own copies.

    An extracted cell is flat, so a net inside one of its instances, written as in the
    schematic (xdut.xsidep.a), takes the extracted name (xdut.xsidep_a).
    """
    cells = netlist.read_text()
    defined = set(re.findall(r"^\.subckt\s+(\S+)", cells, re.MULTILINE | re.IGNORECASE))
    flat = set(re.findall(r"^\*\s+(\S+), extracted by", cells, re.MULTILINE))
    lines = source.read_text().splitlines()
    instances = [line.split()[0] for line in lines if line.lower().startswith("x") and flat & set(line.split())]
    inner = re.compile(r"\b(" + "|".join(map(re.escape, instances)) + r")\.([\w.]+)") if instances else None
    # the bench fixtures load the stage with stdcells that no configured cell holds
    stdcells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    text = [lines[0], f".include {header}", f".include {netlist}", f".include {stdcells}"]
    for line in lines[1:]:
        match = re.match(r"\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            path = ROOT / match.group(1)
            if path.stem in defined:
                continue
            line = f".include {path}"
        if line.strip().lower() == ".control":
            text += [f".param {name}={value}" for name, value in (parameters or {}).items()]
        if inner:
            line = inner.sub(lambda found: found.group(1) + "." + found.group(2).replace(".", "_"), line)
        text.append(line)
    return "\n".join(text) + "\n"


def simulate(name, source, parameters=None):
    folder = Path(os.environ["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    (folder / "run.sp").write_text(deck(ROOT / source, header, netlist, parameters))
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    if done.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited with {done.returncode}, see {folder / 'run.log'}")
    errors = [line.strip() for line in text.splitlines() if line.lstrip().startswith("Error")]
    if errors:
        raise MeasureError(f"{name}: {errors[0]}, see {folder / 'run.log'}")
    return folder, text


def stage_run():
    """Judged conversions of the whole stage: the zero-input ones, then the step set."""
    folder, _ = simulate("stage", "bench/steps.sp", STAGE_RUN)
    judged = benches.conversions(read(folder / "steps.raw", benches.STAGE), skip=2)[1]
    zero, steps = judged[:ZERO_INPUT], judged[ZERO_INPUT:]
    if len(steps) != STAGE_RUN["conversions"] - 2 - ZERO_INPUT or any(c.decision != 0 for c in zero):
        raise MeasureError(f"the stage run gave {len(judged)} judged conversions, D = {[c.decision for c in judged]}")
    return zero, steps


def parameters(zero):
    """The stage's parameters at this corner, each from its own block run, the offset from zero input."""
    levels, gain_p, gain_n = gain_levels(simulate("open_loop", "bench/open_loop.sp")[1])
    noise = printed(simulate("noise", "bench/noise.sp")[1], ["feedback_factor", "input_noise_mv"])
    array = printed(simulate("array", "bench/array.sp")[1], ["input_gain", "reference_gain"])
    settling = printed(simulate("settling", "bench/settling.sp")[1], ["settling_tau_ns", "slew_rate_v_per_us"])
    clocks = printed(simulate("clocks", "bench/clocks.sp")[1], ["high_p2_ns", "lead_p2e_p2_ns"])
    trip = COMPARATOR_THRESHOLD_MV + printed(simulate("comparator", "bench/offset.sp")[1], ["offset_mv"])["offset_mv"]
    return Stage(
        input_gain=array["input_gain"],
        reference_gain=array["reference_gain"],
        feedback_factor=noise["feedback_factor"],
        output_level_v=tuple(levels),
        open_loop_gain_db=tuple((gain_p + gain_n) / 2),
        settling_tau_ns=settling["settling_tau_ns"],
        slew_rate_v_per_us=settling["slew_rate_v_per_us"],
        amplify_time_ns=clocks["high_p2_ns"] - clocks["lead_p2e_p2_ns"],
        offset_mv=1e3 * zero[-1].residue,
        # the lower comparator is the upper one with its inputs swapped
        threshold_up_mv=trip,
        threshold_down_mv=-trip,
        input_noise_mv=noise["input_noise_mv"],
    )


def agreement(stage, judged):
    """Model and transistor residue errors over the same conversions, each against its own D."""
    vin = np.array([c.vin for c in judged])
    decision, predicted = model_residue(stage, vin)
    model_error = residue.error_pct_fs(predicted, ideal_residue(vin, decision, stage.vref_v))
    transistor_error = np.array([residue.error_pct_fs(c.residue, c.ideal) for c in judged])
    return model_error, transistor_error


def figures(model_error, transistor_error, stage):
    return {
        "agreement_pct_fs": float(np.max(np.abs(model_error - transistor_error))),
        "residue_error_pct_fs": float(np.max(np.abs(model_error))),
        "transistor_residue_error_pct_fs": float(np.max(np.abs(transistor_error))),
        "sndr_db": converter.sndr(stage),
    }


def described(stage):
    """Parameters printed under their own names, the gain table as its lowest and centre values."""
    values = {name: value for name, value in vars(stage).items() if np.isscalar(value)}
    gains = dict(zip(stage.output_level_v, stage.open_loop_gain_db))
    values["open_loop_gain_lowest_db"] = min(gains.values())
    values["open_loop_gain_centre_db"] = gains[min(gains, key=abs)]
    values["gain_error_pct"] = 100 * gain_error(stage)
    return values


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT"):
        if not os.environ.get(name):
            print(f"model: {name} is not set; the bench runs under signoff", file=sys.stderr)
            return 2
    try:
        zero, judged = stage_run()
        stage = parameters(zero)
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    model_error, transistor_error = agreement(stage, judged)
    for conversion, model, transistor in zip(judged, model_error, transistor_error):
        print(f"conversion vin {conversion.vin:+.5f} V, D {conversion.decision:+d}: "
              f"transistors {transistor:+.4f} % FS, model {model:+.4f} % FS")
    for name, value in {**described(stage), **figures(model_error, transistor_error, stage)}.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
