from pathlib import Path

import pytest

from measure import characteristics
from measure.waves import MeasureError

CASE = Path(__file__).parent / "cases" / "datasheet"
CONFIG = CASE / "signoff" / "stage.toml"


def cells(lines):
    """Rows of a list-table as lists of cells."""
    found = []
    for line in lines:
        if line.startswith("   * - "):
            found.append([line[7:]])
        elif line.startswith("     - "):
            found[-1].append(line[7:])
    return {row[0].split(",")[0].split(" (")[0]: row[1:] for row in found}


def test_rows_at_every_corner_with_the_worst_towards_each_limit():
    found = cells(characteristics.characteristics(CONFIG, CASE / "spec"))
    assert found["residue_error"] == ["% FS", "0.02", "0.05", "not run", "0.03", "0.05", "≤ 0.1", "extracted core and array"]
    assert found["dc_gain"] == ["dB", "90", "not run", "80", "78", "78", "≥ 76", "extracted core"]
    assert found["residue_range"] == ["mV", "not run", "150", "not run", "not run", "150", "≤ 250", "schematic"]


def test_conditions_and_stretch_are_named():
    names = [row for row in characteristics.characteristics(CONFIG, CASE / "spec") if row.startswith("   * - ")]
    assert "   * - dc_gain, temp=85 vdd=1.08" in names
    assert "   * - residue_range (stretch), worst sample" in names


def test_worst_in_both_orders():
    maximum, minimum = {"max": 1}, {"min": 1}
    assert characteristics.worst(maximum, [(2, ""), (3, "")])[0] == 3
    assert characteristics.worst(maximum, [(3, ""), (2, "")])[0] == 3
    assert characteristics.worst(minimum, [(2, ""), (3, "")])[0] == 2
    assert characteristics.worst(minimum, [(3, ""), (2, "")])[0] == 2


def test_model_parameters_at_each_corner():
    found = cells(characteristics.model_parameters(CASE / "spec"))
    assert found["offset_mv"] == ["1.5", "2.5", "3.5", "4.5"]
    assert found["agreement_pct_fs"] == ["1.5", "2.5", "3.5", "4.5"]


def garbled(tmp_path, old, new):
    (tmp_path / "spec").mkdir()
    text = (CASE / "spec" / "values.csv").read_text()
    assert old in text
    (tmp_path / "spec" / "values.csv").write_text(text.replace(old, new))
    return tmp_path / "spec"


@pytest.mark.parametrize("old, new, message", [
    ("dc_gain,tt,90", "dc_gain,tt,9O", "not a number"),
    ("residue_range,ss_cold sample 1", "residue_range, sample 1", "not at one of"),
])
def test_garbled_values_fail(tmp_path, old, new, message):
    with pytest.raises(MeasureError, match=message):
        characteristics.characteristics(CONFIG, garbled(tmp_path, old, new))


def test_row_without_value_fails(tmp_path):
    spec = garbled(tmp_path, "residue_error,", "residue_errors,")
    with pytest.raises(MeasureError, match="row residue_error has no value"):
        characteristics.characteristics(CONFIG, spec)


def test_bench_of_unknown_netlist_fails(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "stage.toml").write_text('[[spec]]\nname = "x"\nfigure = "mystery.x"\nmax = 1\n')
    with pytest.raises(MeasureError, match="bench mystery"):
        characteristics.characteristics(tmp_path / "signoff" / "stage.toml", CASE / "spec")


def test_missing_model_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="no file"):
        characteristics.model_parameters(tmp_path)
