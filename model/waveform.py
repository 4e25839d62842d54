import numpy as np


class WaveformError(ValueError):
    pass


def rising_crossings(t, x, level):
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float) - level
    k = np.nonzero((x[:-1] < 0) & (x[1:] >= 0))[0]
    return t[k] - x[k] * (t[k + 1] - t[k]) / (x[k + 1] - x[k])


def whole_cycles(t, x, start, stop):
    """Rising crossings of the mean level that bound the whole cycles in [start, stop]."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 20:
        raise WaveformError(f"too few samples between {start:.4g} and {stop:.4g} s")
    level = np.mean(x[inside])
    crossings = rising_crossings(t[inside], x[inside], level)
    if crossings.size < 3:
        raise WaveformError(f"fewer than two whole cycles between {start:.4g} and {stop:.4g} s")
    return crossings


def frequency(t, x, start, stop):
    crossings = whole_cycles(t, x, start, stop)
    return (crossings.size - 1) / (crossings[-1] - crossings[0])


def fundamental(t, x, f, start, cycles):
    """Complex amplitude of x at f over whole cycles from start: x ~ Re(a exp(j 2 pi f t))."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    stop = start + cycles / f
    if t[0] > start or t[-1] < stop:
        raise WaveformError(f"the waveform does not cover {start:.4g} to {stop:.4g} s")

    # Window edges are added by interpolation, so that the integral spans exactly whole cycles.
    inside = (t > start) & (t < stop)
    tw = np.concatenate(([start], t[inside], [stop]))
    xw = np.concatenate(([np.interp(start, t, x)], x[inside], [np.interp(stop, t, x)]))
    return 2 / (stop - start) * np.trapezoid(xw * np.exp(-2j * np.pi * f * tw), tw)
