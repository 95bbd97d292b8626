import argparse
import os
import sys
from pathlib import Path

from . import benches
from .waves import MeasureError


def main():
    parser = argparse.ArgumentParser(prog="python3 -m measure")
    parser.add_argument("bench", choices=["steps", "ramp", "cmsweep", "startup", "power"])
    parser.add_argument("raw", nargs="?", help="default: $SIGNOFF_DIR/BENCH.raw")
    parser.add_argument("--skip", type=int, help="cycles left out at the start")
    parser.add_argument("--after", type=float, help="startup: end of the supply ramp, s")
    parser.add_argument("--iref", type=float, help="power: bias reference current, A")
    arguments = parser.parse_args()
    raw = arguments.raw or Path(os.environ.get("SIGNOFF_DIR", ".")) / f"{arguments.bench}.raw"
    options = {k: v for k, v in vars(arguments).items() if k not in ("bench", "raw") and v is not None}
    try:
        figures = getattr(benches, arguments.bench)(raw, **options)
    except MeasureError as error:
        print(f"measure {arguments.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


sys.exit(main())
