import numpy as np
from scipy.constants import k as BOLTZMANN


class NoiseError(ValueError):
    pass


def kelvin(celsius):
    return celsius + 273.15


def loaded_resistance(f0, reactance_slope, q_loaded):
    """Series loop resistance whose reactance slope dX/df gives the loaded Q."""
    return f0 * reactance_slope / (2 * q_loaded)


def loop_power(current_amplitude, r_loaded):
    return current_amplitude ** 2 * r_loaded / 2


def noise_factor(series_noise, r_loaded, temperature):
    """Loop noise voltage density (V^2/Hz) over the thermal noise of the loaded loop resistance."""
    return series_noise / (4 * BOLTZMANN * temperature * r_loaded)


def leeson(fm, f0, q_loaded, factor, power, temperature, f_corner=0.0):
    fm = np.asarray(fm, dtype=float)
    floor = 2 * factor * BOLTZMANN * temperature / power
    return floor * (1 + (f0 / (2 * q_loaded * fm)) ** 2) * (1 + f_corner / fm)


def fm_term(fm, tune_slope, current_noise):
    """K^2 S_I / (2 fm^2), with K in Hz/A and S_I in A^2/Hz."""
    return tune_slope ** 2 * np.asarray(current_noise) / (2 * np.asarray(fm, dtype=float) ** 2)


def flicker_corner(fm, flicker_term, leeson_term):
    """Offset where the flicker part of the FM term, falling as 1/fm^3, equals the 1/fm^2 Leeson part."""
    return fm * flicker_term / leeson_term


def dbc(ratio):
    ratio = np.asarray(ratio, dtype=float)
    if np.any(~np.isfinite(ratio)) or np.any(ratio <= 0):
        raise NoiseError(f"phase noise ratio {ratio} is not a positive number")
    return 10 * np.log10(ratio)


def flicker_share(densities):
    """Share of the 1/f generators in a set of ngspice noise contributions."""
    total = densities["onoise_total"]
    flicker = sum(value for name, value in densities.items() if name.endswith("1overf"))
    if total <= 0:
        raise NoiseError("no output noise")
    return flicker / total


def poly_share(densities):
    """Share of the thermal noise of the kit's poly resistors (body and heads)."""
    total = densities["onoise_total"]
    poly = sum(value for name, value in densities.items()
               if name.endswith(("rbody_thermal", "rhead_thermal")))
    return poly / total


