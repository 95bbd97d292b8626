import argparse
import sys
from dataclasses import fields, replace

import numpy as np

from measure.logs import printed, sample_runs, text
from measure.waves import MeasureError

from .converter import sndr
from .stage import Stage, with_gain_error

# the gain table is left at its default, because each sample's fitted gain error replaces it
SCALARS = [field.name for field in fields(Stage) if field.name not in ("output_level_v", "open_loop_gain_db")]


def corner_stage(log):
    """The stage that a model bench printed, from its command.log."""
    return Stage(**printed(log, SCALARS))


def samples(folder):
    """Offset (mV) and gain error (%) of each sample of a mismatch steps run, in sample order."""
    found = [printed(text(run / "post.log"), ["offset_mv", "gain_error_pct"]) for run in sample_runs(folder)]
    return [(sample["offset_mv"], sample["gain_error_pct"]) for sample in found]


def spread(stage, rows, with_offset=True):
    return np.array([sndr(with_gain_error(replace(stage, offset_mv=offset if with_offset else 0.0), gain / 100))
                     for offset, gain in rows])


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.mismatch")
    parser.add_argument("model_log", help="command.log of a model bench run at the corner of the samples")
    parser.add_argument("steps", help="folder of the sample runs of a mismatch steps run")
    options = parser.parse_args(arguments)
    try:
        stage = corner_stage(text(options.model_log))
        rows = samples(options.steps)
    except MeasureError as error:
        print(f"model.mismatch: {error}", file=sys.stderr)
        return 1
    values, offset_free = spread(stage, rows), spread(stage, rows, with_offset=False)
    for number, ((offset, gain), value, free) in enumerate(zip(rows, values, offset_free), 1):
        print(f"sample {number}: offset {offset:+.3f} mV, gain error {gain:+.4f} %, "
              f"sndr {value:.2f} dB, {free:.2f} dB without the offset")
    for name, found in (("sndr", values), ("offset_free_sndr", offset_free)):
        print(f"{name}_mean_db = {found.mean():.4g}")
        print(f"{name}_lowest_db = {found.min():.4g}")
        print(f"{name}_highest_db = {found.max():.4g}")
    print(f"samples_below_56_db = {int(np.sum(values < 56))}")
    print(f"samples = {len(values)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
