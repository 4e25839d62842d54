import re
from pathlib import Path

import numpy as np
import pytest

from model.resonator import (RESONATOR, Mbvd, impedance_q, mbvd_network, network_impedance,
                             one_port, phase_slope_q, resonator_impedance, series_resonance)

ROOT = Path(__file__).resolve().parents[1]


def test_series_rlc_q_worked_by_hand():
    # R 1 ohm, L 100 nH, resonant at 1 GHz: Q = 2 pi 1e9 * 100e-9 / 1 = 628.3
    r, inductance, f0 = 1.0, 100e-9, 1e9
    capacitance = 1 / ((2 * np.pi * f0) ** 2 * inductance)
    f = np.linspace(0.999e9, 1.001e9, 401)
    w = 2 * np.pi * f
    network = one_port(f, r + 1j * w * inductance + 1 / (1j * w * capacitance))
    assert impedance_q(network, f0) == pytest.approx(628.3, rel=1e-3)


def test_halved_resistance_doubles_q():
    f = np.linspace(0.999e9, 1.001e9, 401)
    w = 2 * np.pi * f
    capacitance = 1 / ((2 * np.pi * 1e9) ** 2 * 100e-9)
    q = [impedance_q(one_port(f, r + 1j * w * 100e-9 + 1 / (1j * w * capacitance)), 1e9)
         for r in (1.0, 0.5)]
    assert q[1] / q[0] == pytest.approx(2.0, rel=1e-3)


def test_mbvd_series_resonance_and_unloaded_q():
    # The specification gives fs 2.151 GHz and an unloaded Q near 515 for this model.
    fs = series_resonance()
    assert fs == pytest.approx(2150.6e6, abs=0.1e6)
    f = np.linspace(fs - 2e6, fs + 2e6, 801)
    assert impedance_q(mbvd_network(f), fs) == pytest.approx(515, rel=0.01)


def test_network_holds_the_impedance():
    f = np.array([2.14e9, 2.15e9, 2.16e9])
    assert np.allclose(network_impedance(mbvd_network(f)), resonator_impedance(f))


def test_phase_slope_outside_the_data_raises():
    f = np.linspace(1e9, 1.1e9, 11)
    with pytest.raises(ValueError):
        phase_slope_q(f, np.zeros_like(f), 2e9)


def test_bench_model_matches_the_typed_values():
    text = (ROOT / "spice/fbar_mbvd.spice").read_text()
    values = {name.lower(): float(value.replace("n", "e-9").replace("f", "e-15").replace("p", "e-12"))
              for name, value in re.findall(r"^(\w+) \w+ \w+ ([0-9.]+[npf]?)\s*$", text, re.M)}
    assert values == pytest.approx({"rs": RESONATOR.rs, "rm": RESONATOR.rm, "lm": RESONATOR.lm,
                                    "cm": RESONATOR.cm, "r0": RESONATOR.r0, "c0": RESONATOR.c0})
