import math
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from measure import plot
from measure.waves import MeasureError
from synth import stage, write_raw

CASES = Path(__file__).parent / "cases"
PLOT = CASES / "plot"


def garbled(tmp_path, source, old, new):
    text = source.read_text()
    assert old in text
    target = tmp_path / source.name
    target.write_text(text.replace(old, new))
    return target


def test_open_loop_levels_sorted_and_inverters_apart():
    levels, gain_p, gain_n = plot.open_loop_gain(PLOT / "open_loop" / "run.log")
    assert levels.tolist() == [-0.1, 0.0, 0.1]
    assert gain_p.tolist() == [82, 83, 80]
    assert gain_n.tolist() == [81, 82, 78]


def test_open_loop_garbled_level_fails(tmp_path):
    log = garbled(tmp_path, PLOT / "open_loop" / "run.log", "gain_n 78", "gain_n")
    with pytest.raises(MeasureError, match="not 'level OFFSET gain_p DB gain_n DB'"):
        plot.open_loop_gain(log)


def test_open_loop_one_level_fails(tmp_path):
    log = garbled(tmp_path, PLOT / "open_loop" / "run.log", "level -0.1", "levels -0.1")
    with pytest.raises(MeasureError, match="2 output levels"):
        plot.open_loop_gain(log)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no file"):
        plot.open_loop_gain(tmp_path / "run.log")
    with pytest.raises(MeasureError, match="no file"):
        plot.loop_gain(tmp_path / "loop_differential.txt")


def test_loop_columns_and_crossover():
    frequency, magnitude, phase = plot.loop_gain(PLOT / "loop_gain" / "loop.txt")
    assert frequency.tolist() == [1e6, 1e8]
    assert magnitude.tolist() == [10, 0.1]
    assert phase.tolist() == [-90, -110]
    where, phase_at = plot.crossover(frequency, magnitude, phase)
    assert where == pytest.approx(1e7)
    assert phase_at == pytest.approx(-100)


def test_crossover_only_on_a_fall():
    frequency = np.array([1e6, 1e8])
    with pytest.raises(MeasureError, match="never falls"):
        plot.crossover(frequency, np.array([0.1, 10]), np.array([-90, -110]))


@pytest.mark.parametrize(
    "old, new, message",
    [("-1.1000000000e+02", "-1.1O00000000e+02", "not a number"), ("1.0000000000e+08 -1", "1.0000000000e+07 -1", "same frequencies")],
    ids=["letter_in_number", "frequencies_apart"],
)
def test_loop_garbled_fails(tmp_path, old, new, message):
    loop = garbled(tmp_path, PLOT / "loop_gain" / "loop.txt", old, new)
    with pytest.raises(MeasureError, match=message):
        plot.loop_gain(loop)


def test_noise_divided_by_residue_gain():
    frequency, density, total = plot.noise_density(PLOT / "noise")
    assert frequency.tolist() == [1e3, 1e4]
    assert density.tolist() == pytest.approx([2e-8, 1e-8])
    assert total == 0.1


def test_noise_garbled_gain_fails(tmp_path):
    shutil.copytree(PLOT / "noise", tmp_path / "noise")
    garbled(tmp_path / "noise", PLOT / "noise" / "run.log", "residue_gain = 2", "residue_gain = two")
    with pytest.raises(MeasureError, match="residue_gain is not a number"):
        plot.noise_density(tmp_path / "noise")


def test_offsets_mean_and_sample_sigma():
    values = plot.offsets(PLOT, least=3)
    assert values.tolist() == [2, 4, 9]
    mean, sigma = plot.spread(values)
    assert mean == pytest.approx(5)
    assert sigma == pytest.approx(math.sqrt(13))


def test_fewer_than_40_offsets_fail():
    with pytest.raises(MeasureError, match="3 offset samples at ss_cold.*40 needed"):
        plot.offsets(PLOT)


def test_offset_sample_missing_in_between_fails(tmp_path):
    shutil.copytree(PLOT / "offset", tmp_path / "offset")
    (tmp_path / "offset" / "ss_cold_sample_2").rename(tmp_path / "offset" / "ss_cold_sample_4")
    with pytest.raises(MeasureError, match="not numbered 1 to 3"):
        plot.offsets(tmp_path, least=3)


def test_offset_line_missing_fails(tmp_path):
    shutil.copytree(PLOT / "offset", tmp_path / "offset")
    log = tmp_path / "offset" / "ss_cold_sample_3" / "run.log"
    log.write_text(log.read_text().replace("offset_mv =", "offset_mv"))
    with pytest.raises(MeasureError, match="not printed: offset_mv"):
        plot.offsets(tmp_path, least=3)


def test_fraction_of_a_maximum_and_a_minimum():
    assert plot.fraction(0.05, high=0.1) == pytest.approx(0.5)
    assert plot.fraction(0.2, high=0.1) == pytest.approx(2.0)
    assert plot.fraction(80, low=76) == pytest.approx(0.95)
    assert plot.fraction(70, low=76) == pytest.approx(76 / 70)
    assert plot.fraction(0.0, low=76) == math.inf


def test_crossing_fractions_from_values_and_limits():
    found = plot.crossing_fractions(PLOT / "crossings" / "values.csv", PLOT / "crossings" / "limits.toml")
    assert [(row, where) for row, where, _ in found] == [
        ("residue_error", "slow_cold"),
        ("residue_error", "fast_hot"),
        ("dc_gain", "slow_cold"),
        ("dc_gain", "fast_hot"),
    ]
    assert [value for _, _, value in found] == pytest.approx([0.5, 2.0, 0.95, 76 / 70])


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("dc_gain,fast_hot", "phase_margin,fast_hot", "phase_margin .* has no limit"),
        ("80,dB", "eighty,dB", "not a number: 'eighty'"),
        ("70,dB", "70,deg", "in deg, its limit in dB"),
    ],
    ids=["row_without_limit", "value_not_a_number", "unit_apart"],
)
def test_crossing_row_garbled_fails(tmp_path, old, new, message):
    values = garbled(tmp_path, PLOT / "crossings" / "values.csv", old, new)
    with pytest.raises(MeasureError, match=message):
        plot.crossing_fractions(values, PLOT / "crossings" / "limits.toml")


def test_crossings_empty_table_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(MeasureError, match="no rows"):
        plot.crossing_fractions(values, PLOT / "crossings" / "limits.toml")


def test_limits_of_the_crossings_configuration():
    found = plot.limits()
    assert found["dc_gain"] == (76, None, "dB")
    assert found["residue_error"] == (None, 0.1, "% FS")
    names = {spec["name"] for spec in tomllib.loads(plot.LIMITS.read_text())["spec"]}
    assert set(found) == names


def spec_folder(root):
    """A spec folder in the layout of a signoff run, from the hand-written cases."""
    case = tomllib.loads((CASES / "ideal_stage.toml").read_text())
    time, signals = stage(case)
    for bench in ("ramp", "steps"):
        (root / bench / "tt").mkdir(parents=True)
        write_raw(root / bench / "tt" / f"{bench}.raw", time, signals)
    for corner in plot.CORNERS:
        shutil.copytree(PLOT / "open_loop", root / "open_loop" / corner)
        shutil.copytree(PLOT / "noise", root / "noise" / f"{corner}_temp_85")
    (root / "loop_gain" / "tt").mkdir(parents=True)
    for mode in ("differential", "common"):
        shutil.copy(PLOT / "loop_gain" / "loop.txt", root / "loop_gain" / "tt" / f"loop_{mode}.txt")
    for number in range(1, 41):
        (root / "offset" / f"ss_cold_sample_{number}").mkdir(parents=True)
        (root / "offset" / f"ss_cold_sample_{number}" / "run.log").write_text(f"offset_mv = {number % 7 - 3}\n")
    return root


NAMES = ["comparator_offset", "crossings", "loop_gain", "noise_density", "open_loop_gain", "ramp_tt", "steps_tt"]


def test_command_writes_every_plot(tmp_path):
    spec = spec_folder(tmp_path / "spec")
    limits = str(PLOT / "crossings" / "limits.toml")
    assert plot.main([str(spec), str(PLOT / "crossings"), str(tmp_path / "out"), "--limits", limits]) == 0
    assert sorted(path.stem for path in (tmp_path / "out").glob("*.png")) == NAMES


def test_command_fails_on_a_missing_log_and_writes_nothing(tmp_path, capsys):
    spec = spec_folder(tmp_path / "spec")
    (spec / "noise" / "ss_hot_temp_85" / "run.log").unlink()
    limits = str(PLOT / "crossings" / "limits.toml")
    assert plot.main([str(spec), str(PLOT / "crossings"), str(tmp_path / "out"), "--limits", limits]) == 1
    assert "ss_hot_temp_85" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()
