from pathlib import Path

import numpy as np
import pytest

from model import noise, spice

CASES = Path(__file__).resolve().parent / "cases"
K = 1.380649e-23


def test_resistor_noise_gives_unit_noise_factor():
    # model_resistor_noise.txt is the ngspice integrated output of a 50 ohm resistor at 300 K over
    # 1 kHz: sqrt(4 k 300 * 50 * 1e3) = 28.78 nV.
    densities = spice.read_noise_contributions(CASES / "model_resistor_noise.txt", 1e3)
    assert densities["onoise_total"] == pytest.approx(4 * K * 300 * 50, rel=1e-6)
    assert noise.noise_factor(densities["onoise_total"], 50, 300) == pytest.approx(1.0, rel=1e-4)
    assert noise.flicker_share(densities) == 0


def test_leeson_worked_by_hand():
    # F 1, 300 K, 1 mW, QL 20, f0 2 GHz, 1 MHz: 2kT/P = 8.284e-18, (2e9 / 40e6)^2 = 2500,
    # 8.284e-18 * 2501 = 2.0718e-14, or -136.84 dBc/Hz.
    ratio = noise.leeson(1e6, 2e9, 20, 1.0, 1e-3, 300)
    assert noise.dbc(ratio) == pytest.approx(-136.84, abs=0.01)


def test_leeson_from_resistor_noise():
    densities = spice.read_noise_contributions(CASES / "model_resistor_noise.txt", 1e3)
    factor = noise.noise_factor(densities["onoise_total"], 50, 300)
    ratio = noise.leeson(1e6, 2e9, 20, factor, 1e-3, 300)
    assert noise.dbc(ratio) == pytest.approx(-136.84, abs=0.01)


def test_flicker_corner_term():
    white = noise.leeson(1e6, 2e9, 20, 1.0, 1e-3, 300)
    corner = noise.leeson(1e6, 2e9, 20, 1.0, 1e-3, 300, f_corner=1e6)
    assert corner / white == pytest.approx(2.0)


def test_fm_term_worked_by_hand():
    # 5 kHz/uA and 100 pA/rtHz at 1 MHz: (5e9)^2 * 1e-20 / (2 * 1e12) = 1.25e-13, -129.03 dBc/Hz.
    assert noise.dbc(noise.fm_term(1e6, 5e9, (100e-12) ** 2)) == pytest.approx(-129.03, abs=0.01)


def test_loaded_resistance_and_power():
    # A series loop of 139.2 nH (2 Lm) slope over 0.874 ohm/MHz at QL 20 and 2.15 GHz is 47 ohm.
    r_loaded = noise.loaded_resistance(2.15e9, 0.874e-6, 20)
    assert r_loaded == pytest.approx(46.98, rel=1e-3)
    assert noise.loop_power(2e-3, 50) == pytest.approx(1e-4)


def test_flicker_corner_from_shares():
    assert noise.flicker_corner(1e6, 3e-13, 1e-13) == pytest.approx(3e6)


def test_negative_or_missing_ratio_raises():
    with pytest.raises(noise.NoiseError):
        noise.dbc(-1e-12)
    with pytest.raises(noise.NoiseError):
        noise.dbc(np.nan)


def test_poly_share_counts_body_and_heads():
    densities = {"onoise_total": 4.0, "onoise_total_r.x1.x0.rbody_thermal": 1.0,
                 "onoise_total_r.x1.x0.rhead_thermal": 1.0, "onoise_total.m.x2.id": 2.0}
    assert noise.poly_share(densities) == pytest.approx(0.5)
