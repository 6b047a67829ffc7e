"""Datasheet generator on small runs with a known answer."""

import importlib.util
import pathlib
import shutil

import numpy as np
import pytest

from falrin.waves import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "scripts" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


def case_results():
    rows, _ = datasheet.read_config(CASES / "datasheet_config.toml")
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    table = datasheet.read_table(CASES / "datasheet_table.md")
    pending = datasheet.read_pending(CASES / "datasheet_pending")
    return datasheet.Results(rows, values, table, pending)


def table_line(lines, name):
    found = [line for line in lines if f"(`{name}`," in line]
    assert len(found) == 1, f"{name} is in {len(found)} lines"
    return [cell.strip() for cell in found[0].strip("|").split("|")]


# results table

def test_missed_row_shows_the_miss():
    cells = table_line(case_results().table(), "pushing")
    print("pushing:", cells)
    assert cells[2:6] == ["65.08", "177.9", "56.01", "87.96"]
    assert cells[-1] == "missed, pending"


def test_met_row_and_its_corners():
    cells = table_line(case_results().table(), "wake_10mv")
    assert cells[1] == "at most 400 ns"
    assert cells[2:7] == ["216.5", "251.0", "220.3", "214.9", "n/a"]
    assert cells[-2:] == ["schematic", "met"]


def test_mismatch_row_takes_signoff_worst():
    cells = table_line(case_results().table(), "duty_mismatch")
    assert cells[2:6] == ["n/a"] * 4
    assert cells[6] == "52.86 (sample 2)"


def test_swept_row_gives_least_and_greatest():
    cells = table_line(case_results().table(), "pulse_wake_launch")
    assert cells[2:6] == ["n/a", "n/a", "45.10 to 46.44", "n/a"]


def test_range_in_both_orders():
    low, high = {"value": 45.1}, {"value": 46.44}
    assert datasheet.corner_cell([low, high]) == datasheet.corner_cell([high, low]) == "45.10 to 46.44"


def test_stretch_and_model_rows():
    results = case_results()
    noise = table_line(results.table(), "phase_noise")
    assert noise[2:6] == ["missing"] * 4
    assert noise[-2:] == ["model", "not measured, stretch"]
    model_row = table_line(results.table(), "wake_model")
    assert model_row[-1] == "not in the run, pending"


def test_readme_table_agrees_with_datasheet():
    results = case_results()
    cells = table_line(results.short_table(), "pushing")
    assert cells[2:4] == ["177.9", "slow_hot"]
    assert cells[2] == table_line(results.table(), "pushing")[3]


# inputs that must fail

def test_missing_values_fail():
    with pytest.raises(datasheet.DatasheetError, match="no such file"):
        datasheet.read_values(CASES / "datasheet_absent.csv")


def test_garbled_values_fail():
    with pytest.raises(datasheet.DatasheetError, match="no number"):
        datasheet.read_values(CASES / "datasheet_values_garbled.csv")


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\nwake_10mv,216.5\n")
    with pytest.raises(datasheet.DatasheetError, match="header"):
        datasheet.read_values(path)


def test_missing_run_exits_non_zero(tmp_path):
    status = datasheet.main(["--input", str(tmp_path / "absent"), "--out", str(tmp_path / "doc")])
    assert status != 0
    assert not (tmp_path / "doc" / "datasheet.md").exists()


def test_unprinted_figure_fails(tmp_path):
    (tmp_path / "command.log").write_text("wake_us = 1.2\nnote: nothing else\n")
    figures = datasheet.printed(datasheet.bench_log(tmp_path))
    assert figures == {"wake_us": 1.2}
    with pytest.raises(datasheet.DatasheetError, match="no command.log"):
        datasheet.bench_log(tmp_path / "absent")


# resonator rule

def test_resonator_rule_by_hand():
    # C0 1.5 pF, Cm 82.26 fF, Lm 68.79 nH, CL 1.2 pF: sqrt(1 + 82.26 / 2700) = 1.015119,
    # 2115.8 MHz / 1.015119 = 2084.29 MHz, and 0.5 * 82.26 fF / (2.7 pF)^2 / 1.030467 = 5.475 ppm/fF
    rule = datasheet.resonator_rule(1.5e-12, 82.26e-15, 68.79e-9, 1.2e-12)
    print("rule:", rule)
    assert rule["fs_hz"] == pytest.approx(2115.75e6, abs=0.02e6)
    assert rule["ratio"] == pytest.approx(1.015119, abs=2e-6)
    assert rule["fs_needed_hz"] == pytest.approx(2084.29e6, abs=0.02e6)
    assert rule["ppm_per_ff"] == pytest.approx(5.475, abs=0.002)


def test_resonator_rule_reads_the_benches():
    parameters = datasheet.resonator_parameters(ROOT / "benches" / "resonator.inc")
    load = datasheet.bench_load(ROOT / "benches" / "macro.inc")
    assert parameters["cm"] == pytest.approx(82.26e-15)
    assert parameters["c0"] == pytest.approx(1.5e-12)
    rule = datasheet.resonator_rule(parameters["c0"], parameters["cm"], parameters["lm"], load)
    assert 2140e6 < rule["clock_hz"] < 2160e6


def test_resonator_without_params_fails(tmp_path):
    path = tmp_path / "resonator.inc"
    path.write_text("* BAW resonator\n.param cm=82.26f lm=68.79n\n")
    with pytest.raises(datasheet.DatasheetError, match="c0"):
        datasheet.resonator_parameters(path)


def test_spice_numbers():
    assert datasheet.spice_number("82.26f") == pytest.approx(82.26e-15)
    assert datasheet.spice_number("1.5p") == pytest.approx(1.5e-12)
    assert datasheet.spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.spice_number("fast")


# measures

def test_raw_sidebands_of_amplitude_modulation():
    carrier, offset, index = 2.15e9, 50e6, 0.02
    time = np.arange(0, 600e-9, 1e-12)
    value = (1 + index * np.cos(2 * np.pi * offset * time)) * np.sin(2 * np.pi * carrier * time)
    found, upper, lower = datasheet.raw_sidebands_dbc(time, value, 400e-9, 600e-9, offset)
    expected = 20 * np.log10(index / 2)
    print(f"raw sidebands: {upper:.3f} and {lower:.3f} dBc against {expected:.3f}")
    assert found == pytest.approx(carrier, rel=1e-6)
    assert upper == pytest.approx(expected, abs=0.05)
    assert lower == pytest.approx(expected, abs=0.05)


def test_raw_sidebands_of_a_short_wave_fail():
    time = np.arange(0, 450e-9, 1e-12)
    value = np.sin(2 * np.pi * 2.15e9 * time)
    with pytest.raises(MeasureError):
        datasheet.raw_sidebands_dbc(time, value, 400e-9, 600e-9, 50e6)


def test_cycle_envelope_of_a_growing_sine():
    period, tau = 1 / 2.15e9, 60e-9
    time = np.arange(0, 200e-9, period / 40)
    value = 0.9 + 0.01 * np.exp(time / tau) * np.sin(2 * np.pi * time / period)
    centres, amplitudes = datasheet.cycle_envelope(time, value, period)
    slope = np.polyfit(centres, np.log(amplitudes), 1)[0]
    assert 1 / slope == pytest.approx(tau, rel=0.01)


def test_cycle_envelope_of_a_short_wave_fails():
    time = np.linspace(0, 1e-9, 50)
    with pytest.raises(MeasureError):
        datasheet.cycle_envelope(time, np.sin(time * 1e10), 1 / 2.15e9)


# README

def test_readme_rewrite(tmp_path):
    path = tmp_path / "README.md"
    shutil.copy(CASES / "datasheet_readme.md", path)
    datasheet.rewrite_readme(path, case_results().short_table())
    text = path.read_text()
    assert "stale" not in text
    assert "| 177.9 | slow_hot |" in text
    assert text.startswith("# Falrin") and text.rstrip().endswith("More text.")


def test_readme_without_markers_fails(tmp_path):
    path = tmp_path / "README.md"
    path.write_text("# Falrin\n\nNo markers here.\n")
    with pytest.raises(datasheet.DatasheetError, match="markers"):
        datasheet.rewrite_readme(path, ["| a |"])
