from pathlib import Path

import pytest

from model import spice

CASES = Path(__file__).resolve().parent / "cases"


def test_missing_output_raises(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_columns(tmp_path / "transient.txt", 2)
    with pytest.raises(spice.SimulationError):
        spice.read_noise_contributions(tmp_path / "port_noise.txt", 1e3)


def test_truncated_output_raises():
    with pytest.raises(spice.SimulationError):
        spice.read_columns(CASES / "model_truncated_wrdata.txt", 2)


def test_output_with_nan_raises():
    with pytest.raises(spice.SimulationError):
        spice.read_columns(CASES / "model_nan_wrdata.txt", 2)


def test_repeated_time_points_read_once_only_when_allowed(tmp_path):
    path = tmp_path / "awake.txt"
    path.write_text("0 1.0\n1e-12 1.1\n2e-12 1.2\n2e-12 1.2\n")
    with pytest.raises(spice.SimulationError):
        spice.read_columns(path, 1)
    t, (x,) = spice.read_columns(path, 1, repeats=True)
    assert list(t) == [0, 1e-12, 2e-12] and list(x) == [1.0, 1.1, 1.2]


def test_falling_time_raises_even_with_repeats(tmp_path):
    path = tmp_path / "awake.txt"
    path.write_text("0 1.0\n2e-12 1.1\n1e-12 1.2\n")
    with pytest.raises(spice.SimulationError):
        spice.read_columns(path, 1, repeats=True)


def test_garbled_noise_line_raises():
    with pytest.raises(spice.SimulationError):
        spice.read_noise_contributions(CASES / "model_garbled_noise.txt", 1e3)


def test_noise_file_without_total_raises(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("inoise_total = 1e-9\n")
    with pytest.raises(spice.SimulationError):
        spice.read_noise_contributions(path, 1e3)


def test_missing_corner_environment_raises(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(spice.SimulationError):
        spice.corner_from_environment()

