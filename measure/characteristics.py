import argparse
import csv
import sys
import tomllib
from pathlib import Path

from .logs import number, printed, text
from .waves import MeasureError

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
# what each bench simulates; the netlist column of values.csv reads schematic for every row of a models configuration
NETLIST = {
    "steps": "extracted core and array",
    "ramp": "extracted core and array",
    "cmsweep": "extracted core and array",
    "power": "extracted core and array",
    "startup": "extracted core and array",
    "open_loop": "extracted core",
    "loop_gain": "extracted core and array",
    "noise": "extracted core and array",
    "local_loops": "schematic core halves",
    "offset": "schematic",
    "range": "schematic",
    "decide": "schematic",
    "model": "model, against the extracted stage",
}
PARAMETERS = ("input_gain", "reference_gain", "feedback_factor", "open_loop_gain_lowest_db", "open_loop_gain_centre_db",
              "gain_error_pct", "settling_tau_ns", "slew_rate_v_per_us", "amplify_time_ns", "offset_mv",
              "threshold_up_mv", "threshold_down_mv", "input_noise_mv")
MODEL_FIGURES = ("residue_error_pct_fs", "transistor_residue_error_pct_fs", "agreement_pct_fs", "sndr_db")


def rows(config):
    """The [[spec]] rows of a configuration and of the files it includes, in order."""
    config = Path(config)
    found = tomllib.loads(text(config))
    specs = []
    if "include" in found:
        specs += rows(config.parent.parent / found["include"])
    return specs + found.get("spec", [])


def values(values_csv):
    """{row: {corner: [(value, condition), ...]}}, one entry a sample where a row has many."""
    found = {}
    for line in csv.DictReader(text(values_csv).splitlines()):
        where = line["where"].replace(",", " ").split()
        if not where or where[0] not in CORNERS:
            raise MeasureError(f"{values_csv}: row {line['row']} at {line['where']!r} is not at one of {CORNERS}")
        value = number(line["value"], f"{values_csv} row {line['row']}")
        condition = " ".join(word for word in where[1:] if "=" in word)
        if "sample" in where:
            condition = "worst sample"
        elif "sigma" in where:
            condition = "sigma of the samples"
        found.setdefault(line["row"], {}).setdefault(where[0], []).append((value, condition))
    if not found:
        raise MeasureError(f"{values_csv} has no rows")
    return found


def worst(spec, entries):
    """The entry furthest towards the row's limit."""
    return (min if "min" in spec else max)(entries, key=lambda entry: entry[0])


def limit(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    return f"≥ {spec['min']:g}" if "min" in spec else f"≤ {spec['max']:g}"


def table(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + body:
        lines.append("   * - " + cells[0])
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines


def characteristics(config, spec_folder):
    measured = values(Path(spec_folder) / "values.csv")
    body = []
    for spec in rows(config):
        bench = spec["figure"].split(".")[0]
        if bench not in NETLIST:
            raise MeasureError(f"row {spec['name']} runs bench {bench}, whose netlist is not known here")
        if spec["name"] not in measured:
            raise MeasureError(f"row {spec['name']} has no value in {spec_folder}/values.csv")
        found = {corner: worst(spec, entries) for corner, entries in measured[spec["name"]].items()}
        conditions = sorted({condition for _, condition in found.values() if condition})
        name = spec["name"] + (" (stretch)" if spec.get("stretch") else "")
        if conditions:
            name += ", " + ", ".join(conditions)
        cells = [f"{found[corner][0]:.4g}" if corner in found else "not run" for corner in CORNERS]
        overall = worst(spec, found.values())[0]
        body.append([name, spec.get("unit", "")] + cells + [f"{overall:.4g}", limit(spec), NETLIST[bench]])
    return table(["Row", "Unit", *CORNERS, "Worst", "Limit", "Netlist"], body)


def model_parameters(spec_folder):
    logs = {corner: text(Path(spec_folder) / "model" / corner / "command.log") for corner in CORNERS}
    figures = {corner: printed(log, PARAMETERS + MODEL_FIGURES) for corner, log in logs.items()}
    body = [[name] + [f"{figures[corner][name]:.6g}" for corner in CORNERS] for name in PARAMETERS + MODEL_FIGURES]
    return table(["Parameter or figure", *CORNERS], body)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.characteristics")
    parser.add_argument("config", help="the stage's signoff configuration")
    parser.add_argument("spec", help="spec folder of a signoff run of that configuration")
    parser.add_argument("run", help="words naming the run, for the file's first line")
    parser.add_argument("output", help="the rst file to write")
    options = parser.parse_args(arguments)
    try:
        lines = [f".. written by measure/characteristics.py from the {options.run}", "", "Rows", "~~~~", ""]
        lines += characteristics(options.config, options.spec)
        lines += ["", "Model parameters", "~~~~~~~~~~~~~~~~", ""] + model_parameters(options.spec)
    except MeasureError as error:
        print(f"measure.characteristics: {error}", file=sys.stderr)
        return 1
    Path(options.output).write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
