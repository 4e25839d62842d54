from dataclasses import dataclass

import numpy as np
from scipy.optimize import fsolve

from .resonator import RESONATOR, motional_impedance
from .waveform import fundamental


# The stages are linear in amplitude from a 2% step only, so a balance far from the driven
# amplitude is an extrapolation and is refused.
AMPLITUDE_RANGE = 0.25


class LoopError(ValueError):
    pass


@dataclass
class Window:
    """One stretch of the driven run at a fixed drive."""
    frequency: float
    amplitude: float
    start: float
    stop: float


def drive_phase(windows, t):
    """Phase of the drive in radians, continuous across the windows."""
    t = np.asarray(t, dtype=float)
    phase = np.zeros_like(t)
    offset = 0.0
    for window in windows:
        inside = (t >= window.start) & (t < window.stop)
        phase[inside] = offset + 2 * np.pi * window.frequency * (t[inside] - window.start)
        offset += 2 * np.pi * window.frequency * (window.stop - window.start)
    phase[t >= windows[-1].stop] = offset
    return phase


def drive_current(windows, t):
    amplitude = np.zeros_like(np.asarray(t, dtype=float))
    for window in windows:
        amplitude[(t >= window.start) & (t < window.stop)] = window.amplitude
    return amplitude * np.sin(drive_phase(windows, t))


def drive_expression(windows):
    """The same drive as a B-source expression for ngspice."""
    offset = 0.0
    terms = []
    for window in windows:
        phase = f"{offset:.12g} + 2*pi*{window.frequency:.12g}*(time - {window.start:.12g})"
        terms.append((window.stop, f"{window.amplitude:.10g}*sin({phase})"))
        offset += 2 * np.pi * window.frequency * (window.stop - window.start)
    expression = "0"
    for stop, term in reversed(terms):
        expression = f"(time < {stop:.12g}) ? {term} :\n+ {expression}"
    return expression


def port_impedance(t, v_port, windows, window, measure):
    """Impedance that the stages present to the motional branch over the last part of a window."""
    cycles = int(measure * window.frequency)
    start = window.stop - cycles / window.frequency
    current = drive_current(windows, t)
    v1 = fundamental(t, v_port, window.frequency, start, cycles)
    i1 = fundamental(t, current, window.frequency, start, cycles)
    if abs(i1) < 0.5 * window.amplitude:
        raise LoopError(f"drive current missing at {window.frequency / 1e6:.1f} MHz")
    return v1 / i1, start + cycles / window.frequency / 2


def mean_current(t, current, window, measure):
    cycles = int(measure * window.frequency)
    start = window.stop - cycles / window.frequency
    inside = (t >= start) & (t <= window.stop)
    return np.trapezoid(current[inside], t[inside]) / (t[inside][-1] - t[inside][0])


def drift_corrected(impedances, times, first, repeat):
    """Removes a drift that is linear in time, found from a repeated window."""
    rate = (impedances[repeat] - impedances[first]) / (times[repeat] - times[first])
    return [z + rate * (times[repeat] - time) for z, time in zip(impedances, times)], rate


@dataclass
class PortModel:
    """Z(f, I, T) near the operating point: a parabola in f, linear in amplitude and tail current."""
    frequencies: np.ndarray
    impedances: np.ndarray
    amplitude: float
    per_amp: complex
    per_tail: complex

    def impedance(self, f, amplitude, tail=0.0):
        x = (np.asarray(f) - self.frequencies[1]) / 1e6
        fit = np.polyfit((self.frequencies - self.frequencies[1]) / 1e6, self.impedances, 2)
        return (np.polyval(fit, x) + self.per_amp * (amplitude - self.amplitude)
                + self.per_tail * tail)

    def reactance_slope(self, f):
        """d Im(Z)/df in ohm/Hz."""
        step = 1e4
        return np.imag(self.impedance(f + step, self.amplitude)
                       - self.impedance(f - step, self.amplitude)) / (2 * step)


def loop_balance(port, f, amplitude, tail=0.0, res=RESONATOR):
    return port.impedance(f, amplitude, tail) + motional_impedance(f, res)


def oscillation(port, tail=0.0, res=RESONATOR):
    """Frequency and motional current amplitude where the loop impedance is zero."""
    f_mid = port.frequencies[1]

    def residual(x):
        z = loop_balance(port, f_mid + x[0] * 1e6, port.amplitude * (1 + x[1]), tail, res)
        return [z.real, z.imag]

    solution, info, found, message = fsolve(residual, [0.0, 0.0], full_output=True)
    if found != 1 or np.max(np.abs(residual(solution))) > 1e-6:
        raise LoopError(f"no loop balance near {f_mid / 1e6:.1f} MHz: {message}")
    f = f_mid + solution[0] * 1e6
    if not port.frequencies[0] <= f <= port.frequencies[-1]:
        raise LoopError(f"loop balance at {f / 1e6:.2f} MHz lies outside the driven frequencies")
    amplitude = port.amplitude * (1 + solution[1])
    if abs(solution[1]) > AMPLITUDE_RANGE:
        raise LoopError(f"loop balance at {amplitude * 1e3:.3f} mA lies more than "
                        f"{100 * AMPLITUDE_RANGE:.0f}% from the driven {port.amplitude * 1e3:.3f} mA")
    return f, amplitude


def tune_slope(port, tail_step, res=RESONATOR):
    """K in Hz per A of M_CG bias current, with the amplitude free to follow."""
    f_low, _ = oscillation(port, -tail_step / 2, res)
    f_high, _ = oscillation(port, tail_step / 2, res)
    return (f_high - f_low) / tail_step
