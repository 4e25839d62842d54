from dataclasses import dataclass

import numpy as np
import skrf


@dataclass(frozen=True)
class Mbvd:
    rs: float = 0.8
    rm: float = 1.027
    cm: float = 78.7e-15
    lm: float = 69.59e-9
    r0: float = 0.2
    c0: float = 1.48e-12


RESONATOR = Mbvd()


def motional_impedance(f, res=RESONATOR):
    w = 2 * np.pi * np.asarray(f, dtype=float)
    return res.rm + 1j * w * res.lm + 1 / (1j * w * res.cm)


def static_impedance(f, res=RESONATOR):
    w = 2 * np.pi * np.asarray(f, dtype=float)
    return res.r0 + 1 / (1j * w * res.c0)


def resonator_impedance(f, res=RESONATOR):
    motional = motional_impedance(f, res)
    static = static_impedance(f, res)
    return res.rs + motional * static / (motional + static)


def series_resonance(res=RESONATOR):
    return 1 / (2 * np.pi * np.sqrt(res.lm * res.cm))


def one_port(f, z):
    """Impedance as a one-port network referred to 50 ohm."""
    frequency = skrf.Frequency.from_f(np.atleast_1d(f), unit="hz")
    z = np.atleast_1d(z).astype(complex)
    return skrf.Network(frequency=frequency, z=z.reshape(-1, 1, 1), z0=50, name="z")


def mbvd_network(f, res=RESONATOR):
    return one_port(f, resonator_impedance(f, res))


def motional_network(f, res=RESONATOR):
    return one_port(f, motional_impedance(f, res))


def network_impedance(network):
    return network.z[:, 0, 0]


def phase_slope_q(f, phase, f0):
    """Q = (f0/2) dphi/df, phase in radians, slope taken at f0."""
    f = np.asarray(f, dtype=float)
    phase = np.unwrap(np.asarray(phase, dtype=float))
    if f.size < 3 or not f[0] < f0 < f[-1]:
        raise ValueError(f"f0 = {f0:.6g} Hz lies outside the phase data")
    slope = np.interp(f0, f, np.gradient(phase, f))
    return abs(f0 / 2 * slope)


def impedance_q(network, f0):
    """Q of a series-resonant one-port from the phase slope of its impedance."""
    z = network_impedance(network)
    return phase_slope_q(network.f, np.angle(z), f0)
