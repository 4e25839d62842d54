import numpy as np
import pytest

from model import loop
from model.resonator import motional_impedance

F_TRUE = 2151.4e6
I0 = 4.6e-3
SLOPE = 0.1e-6    # ohm/Hz of the stages' reactance


def port_with(re_offset=0.0, per_amp=14e3, per_tail=0.0):
    """Stages whose impedance cancels the motional branch at F_TRUE and I0, plus an offset."""
    frequencies = F_TRUE + np.array([-8e6, 0.5e6, 8e6])
    impedances = (-motional_impedance(F_TRUE) + re_offset + 1j * SLOPE * (frequencies - F_TRUE))
    return loop.PortModel(frequencies, impedances, I0, per_amp, per_tail)


def test_balance_at_the_known_point():
    f, amplitude = loop.oscillation(port_with())
    assert f == pytest.approx(F_TRUE, abs=1e3)
    assert amplitude == pytest.approx(I0, rel=1e-6)


def test_real_offset_moves_amplitude_not_frequency():
    # 0.14 ohm more loss at 14 kohm/A of amplitude slope needs 10 uA less current.
    f, amplitude = loop.oscillation(port_with(re_offset=0.14))
    assert amplitude == pytest.approx(I0 - 10e-6, abs=0.1e-6)
    assert f == pytest.approx(F_TRUE, abs=1e3)


def test_amplitude_to_phase_conversion_pulls_frequency():
    # With Im(dZ/dI) = -11 kohm/A, 10 uA less current adds 0.11 ohm of reactance, which the
    # resonator (0.874 ohm/MHz) and the stages (0.1 ohm/MHz) take up by falling 0.113 MHz.
    f, _ = loop.oscillation(port_with(re_offset=0.14, per_amp=14e3 - 11e3j))
    reactance_slope = 4 * np.pi * 69.59e-9 + SLOPE
    assert (f - F_TRUE) == pytest.approx(-0.11 / reactance_slope, rel=2e-2)
    assert f < F_TRUE


def test_tune_slope_sign_and_size():
    # 0.1 ohm more reactance per 100 uA of tail current, with no amplitude change: K is negative.
    port = port_with(per_amp=14e3, per_tail=1j * 0.1 / 100e-6)
    k = loop.tune_slope(port, 100e-6)
    assert k == pytest.approx(-0.1 / (4 * np.pi * 69.59e-9 + SLOPE) / 100e-6, rel=1e-2)


def test_balance_outside_the_driven_span_raises():
    frequencies = F_TRUE + np.array([10e6, 12e6, 14e6])
    impedances = -motional_impedance(F_TRUE) + 1j * SLOPE * (frequencies - F_TRUE)
    with pytest.raises(loop.LoopError):
        loop.oscillation(loop.PortModel(frequencies, impedances, I0, 14e3, 0))


def spice_drive(expression, time):
    """Evaluates the nested B-source ternary as ngspice would."""
    *branches, last = expression.split(" :\n+ ")
    for branch in branches:
        condition, term = branch.split(" ? ")
        stop = float(condition.replace("(time < ", "").rstrip(")"))
        if time < stop:
            return eval(term.replace("pi", "np.pi"), {"np": np, "sin": np.sin, "time": time})
    return float(last)


def test_drive_expression_matches_drive_current():
    windows = [loop.Window(2150e6, 4e-3, 0, 10e-9), loop.Window(2142e6, 4e-3, 10e-9, 15e-9),
               loop.Window(2158e6, 4.08e-3, 15e-9, 20e-9)]
    expression = loop.drive_expression(windows)
    t = np.array([3.3e-9, 12.1e-9, 17.7e-9, 19.99e-9])
    expected = loop.drive_current(windows, t)
    assert [spice_drive(expression, time) for time in t] == pytest.approx(expected, abs=1e-9)
    assert spice_drive(expression, 25e-9) == 0


def test_drive_phase_is_continuous():
    windows = [loop.Window(2150e6, 4e-3, 0, 10e-9), loop.Window(2142e6, 4e-3, 10e-9, 15e-9)]
    edge = loop.drive_phase(windows, np.array([10e-9 - 1e-18, 10e-9]))
    assert edge[1] - edge[0] == pytest.approx(0, abs=1e-6)


def test_drift_correction_removes_a_linear_drift():
    times = [10e-9, 20e-9, 30e-9, 40e-9]
    impedances = [1 + 0.1j * k for k in range(4)]
    corrected, rate = loop.drift_corrected(impedances, times, 0, 3)
    assert np.allclose(corrected, impedances[3])
    assert rate == pytest.approx(0.1j / 10e-9)


def test_balance_far_from_the_driven_amplitude_is_refused():
    # At 14 kohm/A, 10 ohm of extra loss moves the balance 0.71 mA (16%) below I0 and 40 ohm moves
    # it 2.86 mA (62%) below.
    loop.oscillation(port_with(re_offset=10.0))
    with pytest.raises(loop.LoopError, match="driven"):
        loop.oscillation(port_with(re_offset=40.0))
