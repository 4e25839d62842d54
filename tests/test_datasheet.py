import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet  # noqa: E402

CASES = ROOT / "tests" / "cases"


def rows(values, units, row):
    lines, _ = datasheet.table(values, units, "a test run")
    parameter = next(entry[1] for entry in datasheet.ENTRIES if entry[0] == row)
    return [line for line in lines if line.startswith(f"| {parameter} |")]


@pytest.mark.parametrize("order", [("tt", "ss", "ff"), ("ff", "ss", "tt"), ("ss", "tt", "ff")])
def test_min_typ_max_do_not_depend_on_order(order):
    figures = {"tt": 10.6, "ss": 9.7, "ff": 12.5}
    values = {"tune_span": [(where, figures[where]) for where in order]}
    line = rows(values, {"tune_span": "MHz"}, "tune_span")[0]
    assert "| 9.7 | 10.6 | 12.5 | MHz |" in line


def test_samples_have_no_typical():
    values = {"wake_time_mismatch": [("tt sample 1", 0.762), ("tt sample 2", 0.700)]}
    line = rows(values, {"wake_time_mismatch": "us"}, "wake_time_mismatch")[0]
    assert "| 0.7 |  | 0.762 | us |" in line


def test_results_put_conditions_and_samples_in_their_columns():
    rows = [{"name": "hot", "figure": "wake_settled.amp_err_db", "max": 1.0, "unit": "dB"},
            {"name": "spread", "figure": "mismatch.t_ok_us", "max": 2.0, "unit": "us"}]
    values = {"hot": [("ss temp=85.0", 0.149)],
              "spread": [("tt sample 1", 0.762), ("tt sample 2", 0.700)]}
    hot, spread = datasheet.results(rows, values)[2:]
    assert hot == "| hot | at most 1 dB |  | 0.149 at temp=85.0 |  | wake_settled |"
    assert spread == "| spread | at most 2 us | 0.7 to 0.762 (2 samples) |  |  | mismatch |"


def test_missing_row_is_reported():
    _, missing = datasheet.table({}, {}, "a test run")
    assert "frequency" in missing and "phase_noise_1m" in missing


def test_garbled_value_fails(tmp_path):
    garbled = tmp_path / "values.csv"
    garbled.write_text((CASES / "datasheet_values_garbled.csv").read_text())
    with pytest.raises(SystemExit):
        datasheet.read_values(garbled)


def test_datasheet_without_markers_fails(tmp_path):
    sheet = tmp_path / "datasheet.md"
    sheet.write_text("# A datasheet with no table\n")
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n")
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "datasheet.py"), str(values),
                             "--run", "a test run", "--datasheet", str(sheet)],
                            capture_output=True, text=True)
    assert result.returncode != 0
