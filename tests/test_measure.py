import tomllib
from pathlib import Path

import pytest

from measure import benches
from measure.waves import MeasureError, read
from synth import stage, write_raw

CASES = sorted(Path(__file__).parent.joinpath("cases").glob("*.toml"))


def synthesize(case, path):
    time, signals = stage(case)
    write_raw(path, time, signals)
    return path


@pytest.mark.parametrize("case_file", CASES, ids=[case.stem for case in CASES])
def test_case(case_file, tmp_path):
    case = tomllib.loads(case_file.read_text())
    raw = synthesize(case, tmp_path / "case.raw")
    measure = getattr(benches, case["bench"])
    expect = case["expect"]
    if "fails" in expect:
        with pytest.raises(MeasureError, match=expect["fails"]):
            measure(raw)
        return
    figures = measure(raw)
    for name, (low, high) in expect.items():
        assert low <= figures[name] <= high, f"{name} = {figures[name]}"


@pytest.fixture
def ideal_raw(tmp_path):
    case = tomllib.loads(Path(__file__).parent.joinpath("cases", "ideal_stage.toml").read_text())
    return synthesize(case, tmp_path / "ideal.raw")


def test_missing_raw_fails(tmp_path):
    with pytest.raises(MeasureError, match="no raw file"):
        benches.steps(tmp_path / "absent.raw")


def test_truncated_raw_fails(ideal_raw):
    data = ideal_raw.read_bytes()
    ideal_raw.write_bytes(data[: len(data) // 2])
    with pytest.raises(MeasureError):
        benches.steps(ideal_raw)


def test_garbled_header_fails(ideal_raw):
    data = ideal_raw.read_bytes().replace(b"No. Points:", b"No. P0ints:")
    ideal_raw.write_bytes(data)
    with pytest.raises(MeasureError):
        benches.steps(ideal_raw)


def test_garbled_values_fail(ideal_raw):
    data = bytearray(ideal_raw.read_bytes())
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    data[start + 8000 : start + 8016] = b"\xff" * 16
    ideal_raw.write_bytes(bytes(data))
    with pytest.raises(MeasureError, match="not finite"):
        benches.steps(ideal_raw)


def test_missing_signal_fails(ideal_raw):
    with pytest.raises(MeasureError, match="no signal"):
        read(ideal_raw, ["voutp", "vbias"])


def test_startup_counts_from_ramp_end(tmp_path):
    vin = [0.0, 0.0, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1]
    errors = [0.0] * len(vin)
    errors[11] = 0.002
    raw = synthesize({"vin": vin, "errors": errors}, tmp_path / "startup.raw")
    assert benches.startup(raw, after=150e-9)["residue_error_pct_fs"] == pytest.approx(0.4, abs=0.01)
    assert benches.startup(raw, after=50e-9)["residue_error_pct_fs"] < 0.01
    with pytest.raises(MeasureError, match="conversions after"):
        benches.startup(raw, after=600e-9)
