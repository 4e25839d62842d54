import numpy as np
import pytest

from model import bench, loop


class Runs:
    """Stands in for the transistor transient, returning prepared results in order."""

    def __init__(self, *results):
        self.results = list(results)
        self.calls = []

    def __call__(self, kick, settle, end):
        self.calls.append((kick, settle, end))
        return self.results[len(self.calls) - 1]


def result(drift_mhz, late_ma=2.7, early_ma=2.7):
    return bench.Transient(2151e6, (early_ma + late_ma) / 2e3, early_ma * 1e-3, late_ma * 1e-3, drift_mhz * 1e6)


def test_settled_run_is_not_repeated():
    runs = Runs(result(0.03))
    run, retries = bench.settled_transient(runs)
    assert retries == 0
    assert runs.calls == [(bench.TRAN_KICK, bench.TRAN_SETTLE, bench.TRAN_END)]
    assert run.drift == pytest.approx(0.03e6)


def test_unsettled_run_is_repeated_from_its_late_amplitude():
    runs = Runs(result(0.183, late_ma=2.69, early_ma=2.78), result(0.04))
    run, retries = bench.settled_transient(runs)
    assert retries == 1
    assert runs.calls[1] == (pytest.approx(2.69e-3), bench.TRAN_RETRY_SETTLE, bench.TRAN_RETRY_END)
    assert run.drift == pytest.approx(0.04e6)


def test_falling_amplitude_is_not_settled():
    # A loop that dies away keeps its frequency: 0.05 to 0.037 mA at 0.047 MHz of drift.
    runs = Runs(result(0.22, late_ma=0.72, early_ma=1.0), result(0.047, late_ma=0.037, early_ma=0.051))
    with pytest.raises(loop.LoopError, match="not settled"):
        bench.settled_transient(runs)


def test_second_unsettled_run_fails():
    runs = Runs(result(0.183), result(0.12), result(0.01))
    with pytest.raises(loop.LoopError, match="not settled"):
        bench.settled_transient(runs)
    assert len(runs.calls) == 2


def test_retry_keeps_the_measuring_window():
    assert bench.TRAN_RETRY_END - bench.TRAN_RETRY_SETTLE == pytest.approx(bench.TRAN_END - bench.TRAN_SETTLE)
    assert bench.TRAN_RETRY_SETTLE > bench.TRAN_SETTLE


# FIGURES OF A KNOWN RUN
# The tone falls 0.2 MHz between the halves of the window, and its amplitude from 3 to 2.6 mA.
def test_settle_figures_of_a_drifting_tone():
    t = np.arange(0, 40e-9, 2e-12)
    start, stop = 20e-9, 36e-9
    middle = (start + stop) / 2
    f = np.where(t < middle, 2151.1e6, 2150.9e6)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(f[:-1] * np.diff(t))))
    amplitude = np.where(t < middle, 3e-3, 2.6e-3)
    figures = bench.settle_figures(t, 1.8 + 0.4 * np.sin(phase), amplitude * np.cos(phase), start, stop)
    assert figures.drift == pytest.approx(0.2e6, abs=0.02e6)
    assert figures.early_current == pytest.approx(3e-3, rel=0.02)
    assert figures.late_current == pytest.approx(2.6e-3, rel=0.02)
    assert figures.change_pct == pytest.approx(100 * 0.4 / 2.6, rel=0.1)
    assert not figures.settled()
    assert figures.current == pytest.approx(2.8e-3, rel=0.02)
