import importlib.util
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from measure import logs
from measure.waves import MeasureError
from model import bench, converter, mismatch, stage

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "model"
KNOWN = sorted(CASES.glob("*.toml"))
BUGS = sorted(CASES.glob("*.patch"))


def misses(module, case_file):
    """Conversions of a known case whose decision or residue the stage module gets wrong."""
    case = tomllib.loads(case_file.read_text())
    parameters = {name: tuple(value) if isinstance(value, list) else value for name, value in case["stage"].items()}
    decision, residue = module.residue(module.Stage(**parameters), case["vin"])
    wrong = np.flatnonzero((decision != case["decision"]) | ~np.isclose(residue, case["residue"], rtol=0, atol=1e-7))
    return [case["vin"][index] for index in wrong]


@pytest.mark.parametrize("case_file", KNOWN, ids=[case.stem for case in KNOWN])
def test_known_stage(case_file):
    assert misses(stage, case_file) == []


def patched(bug, tmp_path):
    shutil.copytree(ROOT / "model", tmp_path / "model")
    subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path), "-i", str(bug)], check=True)
    spec = importlib.util.spec_from_file_location("patched_stage", tmp_path / "model" / "stage.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("bug", BUGS, ids=[bug.stem for bug in BUGS])
def test_planted_model_bug_is_caught(bug, tmp_path):
    assert bug.read_text().startswith("This is a deliberate test bug.")
    module = patched(bug, tmp_path)
    assert any(misses(module, case_file) for case_file in KNOWN)


def test_ideal_converter():
    assert converter.sndr(stage.Stage()) == pytest.approx(61.96, abs=0.1)


def test_converter_with_noise():
    # quantization of 0.5 V / 1024 over sqrt(12) and 0.147 mV of input noise, against 0.25 V / sqrt(2)
    assert converter.sndr(stage.Stage(input_noise_mv=0.147)) == pytest.approx(58.77, abs=0.3)


def test_converter_catches_swapped_thresholds():
    assert converter.sndr(stage.Stage(threshold_up_mv=-62.5, threshold_down_mv=62.5)) < 40


def test_tone_must_be_coherent():
    with pytest.raises(ValueError, match="coherent"):
        converter.tone(points=4096, cycles=2048)


def test_gain_error_from_known_parts():
    gains = stage.Stage(input_gain=2.02, reference_gain=1.01)
    assert stage.gain_error(gains) == pytest.approx(0.01, abs=1e-9)
    finite = stage.Stage(output_level_v=(-0.2, 0.2), open_loop_gain_db=(60.0, 60.0), feedback_factor=0.5)
    assert stage.gain_error(finite) == pytest.approx(-0.002, abs=1e-6)
    assert stage.gain_error(stage.with_gain_error(finite, 0.0005)) == pytest.approx(0.0005, abs=1e-9)


def test_agreement_takes_the_largest_difference_in_both_orders():
    model = np.array([0.01, -0.02, 0.0])
    transistors = np.array([0.0, 0.01, 0.0])
    assert bench.figures(model, transistors, stage.Stage())["agreement_pct_fs"] == pytest.approx(0.03)
    assert bench.figures(model[::-1], transistors[::-1], stage.Stage())["agreement_pct_fs"] == pytest.approx(0.03)
    assert bench.figures(model, transistors, stage.Stage())["residue_error_pct_fs"] == pytest.approx(0.02)


LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
feedback_factor = 0.292847
input_noise_mv = 0.12415
"""


def test_printed_figures():
    assert logs.printed(LOG, ["feedback_factor", "input_noise_mv"]) == {
        "feedback_factor": 0.292847, "input_noise_mv": 0.12415}


@pytest.mark.parametrize("log, message", [
    (LOG.replace("input_noise_mv = 0.12415\n", ""), "not printed: input_noise_mv"),
    (LOG.replace("0.12415", "0.12.415"), "not a number"),
    (LOG.replace("0.12415", "nan"), "not finite"),
    (LOG + "feedback_factor = 0.3\n", "printed twice"),
    ("", "not printed"),
])
def test_missing_or_garbled_figures_fail(log, message):
    with pytest.raises(MeasureError, match=message):
        logs.printed(log, ["feedback_factor", "input_noise_mv"])


LEVELS = """level -0.155 gain_p 86.259 gain_n 86.159
level 0 gain_p 86.9829 gain_n 86.9829
level 0.155 gain_p 86.6247 gain_n 86.8247
dc_gain_db = 86.159
"""


def test_gain_levels_sorted_with_each_inverter():
    levels, gain_p, gain_n = logs.gain_levels("\n".join(reversed(LEVELS.splitlines())))
    assert levels.tolist() == [-0.155, 0.0, 0.155]
    assert gain_p.tolist() == [86.259, 86.9829, 86.6247]
    assert gain_n.tolist() == [86.159, 86.9829, 86.8247]


@pytest.mark.parametrize("log", [
    LEVELS.replace("level 0 gain_p 86.9829 gain_n 86.9829\n", ""),
    LEVELS.replace("gain_n 86.9829", "gain_n 8x.9829"),
    LEVELS.replace("level 0.155", "level 0"),
])
def test_missing_or_garbled_gain_levels_fail(log):
    with pytest.raises(MeasureError):
        logs.gain_levels(log)


def test_deck_takes_the_configured_cells(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kits")
    cells = tmp_path / "cells.spice"
    cells.write_text((CASES / "cells.spice").read_text())
    text = bench.deck(CASES / "deck.sp", tmp_path / "header.spice", cells, {"conversions": 3})
    lines = text.splitlines()
    assert lines[:3] == ["model deck case", f".include {tmp_path / 'header.spice'}", f".include {cells}"]
    assert lines[3].endswith("libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    assert f".include {ROOT / 'netlist/mdac_stage.spice'}" in lines
    assert not any("amplifier_core.spice" in line or "bias.spice" in line for line in lines)
    assert "vsap xdut.xsidep_a xdut.xsidep_xlower_sense 0" in lines
    assert "vgnt xtest xinput.xsidep_xstack_gn 0" in lines
    assert "save xstage.xamplify.xsidep_cn xbias.vref.node" in lines
    assert lines.index(".param conversions=3") == lines.index(".control") - 1


def fake_ngspice(tmp_path, monkeypatch, script):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text("#!/bin/sh\n" + script)
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    monkeypatch.setenv("PDK_ROOT", "/kits")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    cells = tmp_path / "cells.spice"
    cells.write_text((CASES / "cells.spice").read_text())
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))


def test_failed_simulation_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'Error: no such model'\nexit 1\n")
    with pytest.raises(MeasureError, match="exited with 1"):
        bench.simulate("noise", "bench/noise.sp")


def test_simulation_error_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'Error: measure settled failed'\necho 'feedback_factor = 0.3'\n")
    with pytest.raises(MeasureError, match="measure settled failed"):
        bench.simulate("noise", "bench/noise.sp")


def test_garbled_simulation_output_fails(tmp_path, monkeypatch):
    levels = "".join(f"echo '{line}'\n" for line in LEVELS.splitlines())
    fake_ngspice(tmp_path, monkeypatch, levels + "echo 'feedback_factor = 0.29.3'\necho 'input_noise_mv = 0.1'\n")
    with pytest.raises(MeasureError, match="not a number"):
        bench.parameters([])


def test_missing_raw_file_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "exit 0\n")
    with pytest.raises(MeasureError, match="no raw file"):
        bench.stage_run()


def test_bench_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main() == 2


MISMATCH = CASES / "mismatch"


def test_mismatch_samples_in_order():
    assert mismatch.samples(MISMATCH / "steps") == [(0.0, 0.0), (3.5, -0.05), (100.0, 0.0)]


def test_mismatch_spread_from_each_sample():
    stage_at_corner = mismatch.corner_stage((MISMATCH / "command.log").read_text())
    assert stage_at_corner.threshold_up_mv == 62.5 and stage_at_corner.input_noise_mv == 0
    values = mismatch.spread(stage_at_corner, mismatch.samples(MISMATCH / "steps"))
    assert values[0] == pytest.approx(61.96, abs=0.1)
    assert values[2] < 30 < values[1] < values[0]
    offset_free = mismatch.spread(stage_at_corner, mismatch.samples(MISMATCH / "steps"), with_offset=False)
    assert offset_free[2] == pytest.approx(values[0]) and values[1] < offset_free[1] < values[0]


def test_mismatch_sample_missing_in_between_fails(tmp_path):
    shutil.copytree(MISMATCH / "steps", tmp_path / "steps")
    (tmp_path / "steps" / "tt_sample_2").rename(tmp_path / "steps" / "tt_sample_5")
    with pytest.raises(MeasureError, match="not numbered"):
        mismatch.samples(tmp_path / "steps")


def test_mismatch_garbled_sample_fails(tmp_path):
    shutil.copytree(MISMATCH / "steps", tmp_path / "steps")
    log = tmp_path / "steps" / "tt_sample_3" / "post.log"
    log.write_text(log.read_text().replace("gain_error_pct = 0", "gain_error_pct = 0..1"))
    with pytest.raises(MeasureError, match="not a number"):
        mismatch.samples(tmp_path / "steps")


def test_mismatch_needs_every_parameter():
    with pytest.raises(MeasureError, match="not printed: input_gain"):
        mismatch.corner_stage((MISMATCH / "command.log").read_text().replace("input_gain = 2\n", ""))
