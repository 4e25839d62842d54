import importlib.util
from pathlib import Path

import numpy as np
import pytest

from model.waveform import WaveformError

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("wake_settled", ROOT / "benches" / "wake_settled" / "run.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

VDD = 1.62
F_TONE = 2141.7e6
T_PD = 20e-9
T_OK = 0.9e-6


def grid(stop, seed):
    rng = np.random.default_rng(seed)
    steps = 5e-12 * rng.uniform(0.4, 1.6, int(stop / 5e-12) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def step(t, at, low, high):
    return np.where(t < at, low, high)


def wake(peak, t_ok=T_OK, stop=T_OK + 8e-9):
    t = grid(stop, seed=1)
    pd = step(t, T_PD, VDD, 0.0)
    clk_ok = step(t, t_ok, 0.0, VDD)
    tank = VDD + peak * np.sin(2 * np.pi * F_TONE * t + 0.3)
    return t, pd, clk_ok, tank


def awake(peak, early_peak=None, stop=bench.AWAKE_END):
    t = grid(stop, seed=2)
    early_peak = peak if early_peak is None else early_peak
    amplitude = np.where(t < 0.44e-6, early_peak, peak)
    return t, VDD + amplitude * np.sin(2 * np.pi * F_TONE * t + 1.1)


def test_known_amplitudes_and_wake_time():
    result = bench.figures(wake(0.16), awake(0.18), VDD)
    assert result["tank_ok_mv"] == pytest.approx(160, rel=2e-3)
    assert result["tank_ref_mv"] == pytest.approx(180, rel=2e-3)
    assert result["amp_err_db"] == pytest.approx(20 * np.log10(0.18 / 0.16), abs=0.02)
    assert result["ref_drift_db"] == pytest.approx(0, abs=0.02)
    assert result["t_ok_us"] == pytest.approx((T_OK - T_PD) * 1e6, abs=1e-4)


@pytest.mark.parametrize("at_ok, settled", [(0.16, 0.18), (0.18, 0.16)])
def test_error_is_the_same_size_in_both_directions(at_ok, settled):
    result = bench.figures(wake(at_ok), awake(settled), VDD)
    assert result["amp_err_db"] == pytest.approx(20 * np.log10(0.18 / 0.16), abs=0.02)


def test_reference_that_still_moves_shows_its_drift():
    result = bench.figures(wake(0.18), awake(0.18, early_peak=0.15), VDD)
    assert result["ref_drift_db"] == pytest.approx(20 * np.log10(0.18 / 0.15), abs=0.02)


def test_missing_clk_ok_fails():
    t, pd, clk_ok, tank = wake(0.16)
    with pytest.raises(bench.BenchError):
        bench.figures((t, pd, np.zeros_like(clk_ok), tank), awake(0.18), VDD)


def test_clk_ok_before_pd_fails():
    t, pd, clk_ok, tank = wake(0.16, t_ok=10e-9)
    with pytest.raises(bench.BenchError):
        bench.figures((t, pd, clk_ok, tank), awake(0.18), VDD)


def test_wake_cut_short_after_clk_ok_fails():
    with pytest.raises((bench.BenchError, WaveformError)):
        bench.figures(wake(0.16, stop=T_OK + 2e-9), awake(0.18), VDD)


def test_reference_cut_short_fails():
    with pytest.raises((bench.BenchError, WaveformError)):
        bench.figures(wake(0.16), awake(0.18, stop=0.5e-6), VDD)
