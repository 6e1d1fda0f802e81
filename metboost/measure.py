# ----------------------------------------------------------------------
# metboost/measure.py
# Waveform figures computed from bench data
# ----------------------------------------------------------------------
"""Figures of the regulation, startup, powerdown and powerup benches.

Every function takes sampled waveforms on the simulator's own, uneven time
steps. Means are time-weighted (trapezoidal), and window edges are
interpolated, so the result does not depend on where the steps fall.
"""

import math

import numpy as np


class MeasureError(ValueError):
    """A waveform that cannot give the figure asked of it."""


# ------------------------------------------------------------ input checks

def _checked(t, *signals):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise MeasureError("a waveform needs at least two samples")
    if not np.all(np.isfinite(t)) or np.any(np.diff(t) < 0):
        raise MeasureError("time must be finite and non-decreasing")
    out = [t]
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != t.shape:
            raise MeasureError("a signal and its time axis differ in length")
        if not np.all(np.isfinite(signal)):
            raise MeasureError("a signal holds a value that is not finite")
        out.append(signal)
    return out


def _window(t, x, start, stop):
    """Samples of x on [start, stop], with interpolated end points."""
    if not stop > start:
        raise MeasureError(f"empty window {start} to {stop}")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(
            f"window {start:.4g} to {stop:.4g} s lies outside the data "
            f"({t[0]:.4g} to {t[-1]:.4g} s)")
    inside = (t > start) & (t < stop)
    tw = np.concatenate(([start], t[inside], [stop]))
    xw = np.concatenate(([np.interp(start, t, x)], x[inside],
                         [np.interp(stop, t, x)]))
    return tw, xw


# ------------------------------------------------------------ basic figures

def time_mean(t, x, start, stop):
    """Time-weighted mean of x over [start, stop]."""
    t, x = _checked(t, x)
    tw, xw = _window(t, x, start, stop)
    return float(np.trapezoid(xw, tw) / (stop - start))


def extremes(t, x, start, stop):
    """Highest and lowest value of x over [start, stop]."""
    t, x = _checked(t, x)
    _, xw = _window(t, x, start, stop)
    return float(np.max(xw)), float(np.min(xw))


def crossing(t, x, level, rising, after=None):
    """First time after `after` at which x crosses level in one direction.

    A sample exactly on the level counts as crossed. Raises MeasureError
    where there is no such crossing.
    """
    t, x = _checked(t, x)
    if after is not None:
        keep = t >= after
        if np.count_nonzero(keep) < 2:
            raise MeasureError("no data after the start of the search")
        t, x = t[keep], x[keep]
    above = x >= level if rising else x <= level
    if above[0]:
        hits = np.nonzero(~above)[0]
        if hits.size == 0:
            raise MeasureError("the signal is past the level throughout")
        first_below = hits[0]
        rest = np.nonzero(above[first_below:])[0]
        if rest.size == 0:
            raise MeasureError(f"no {'rising' if rising else 'falling'} "
                               f"crossing of {level:.4g}")
        index = first_below + rest[0]
    else:
        hits = np.nonzero(above)[0]
        if hits.size == 0:
            raise MeasureError(f"no {'rising' if rising else 'falling'} "
                               f"crossing of {level:.4g}")
        index = hits[0]
    t0, t1 = t[index - 1], t[index]
    x0, x1 = x[index - 1], x[index]
    if x1 == x0:
        return float(t1)
    return float(t0 + (level - x0) * (t1 - t0) / (x1 - x0))


def falling_crossings(t, x, level, start, stop):
    """Every time in [start, stop] at which x falls through level."""
    t, x = _checked(t, x)
    tw, xw = _window(t, x, start, stop)
    above = xw > level
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    x0, x1 = xw[index], xw[index + 1]
    t0, t1 = tw[index], tw[index + 1]
    return t0 + (x0 - level) * (t1 - t0) / (x0 - x1)


def cycle_mean(t, x, reference, start, stop, least_cycles=3):
    """Mean of x over whole cycles of reference inside [start, stop].

    The cycles run from the first to the last fall of reference through
    its own mean, so a skip-mode supply current is taken with the output
    at the same level at both ends and no charge left on the load.
    """
    t, x, reference = _checked(t, x, reference)
    level = time_mean(t, reference, start, stop)
    falls = falling_crossings(t, reference, level, start, stop)
    if falls.size < least_cycles + 1:
        raise MeasureError(f"{max(falls.size - 1, 0)} whole cycles in the "
                           f"window, at least {least_cycles} needed")
    return time_mean(t, x, falls[0], falls[-1]), falls[-1] - falls[0]


def swing(t, x, start, stop, share=0.1, step=0.05e-9):
    """Distance between the low and high levels of a square wave.

    The levels are the share and 1 - share quantiles of x resampled on an
    even grid, so edge overshoot and the ringing of a step never count.
    """
    t, x = _checked(t, x)
    tw, xw = _window(t, x, start, stop)
    grid = np.arange(start, stop, step)
    even = np.interp(grid, tw, xw)
    high, low = np.quantile(even, [1 - share, share])
    return float(high - low)


# ------------------------------------------------------------ bench figures

def regulation_error_pct(vhv_max, vhv_min, target=7.5):
    """Worst distance of the output band from its target, in % of target."""
    return max(vhv_max - target, target - vhv_min) / target * 100.0


def ripple_mv(t, vhv, start, stop):
    """Peak-to-peak output over the window, in mV."""
    high, low = extremes(t, vhv, start, stop)
    return (high - low) * 1e3


def efficiency_pct(t, vhv, iload, vdd, idd, start, stop):
    """Power into the load over power from the supply, in %.

    iload is the current through the resistive load and idd the current
    into the vdd pin, both positive in normal operation.
    """
    t, vhv, iload, vdd, idd = _checked(t, vhv, iload, vdd, idd)
    p_out = time_mean(t, vhv * iload, start, stop)
    p_in = time_mean(t, vdd * idd, start, stop)
    if not p_in > 0:
        raise MeasureError(f"supply power {p_in:.4g} W is not positive")
    return p_out / p_in * 100.0


def rise_time_us(t, vhv, vdd, t_enable, final_span=5e-6):
    """Enable to VHV crossing VDD + 0.9 (VHV_final - VDD), in us.

    VHV_final and VDD are the means over the last final_span of the data.
    """
    t, vhv, vdd = _checked(t, vhv, vdd)
    stop = t[-1]
    start = stop - final_span
    if start <= t_enable:
        raise MeasureError("the final span reaches back before enable")
    final = time_mean(t, vhv, start, stop)
    supply = time_mean(t, vdd, start, stop)
    if not final > supply:
        raise MeasureError(f"VHV settles at {final:.4g} V, not above VDD")
    level = supply + 0.9 * (final - supply)
    return (crossing(t, vhv, level, rising=True, after=t_enable)
            - t_enable) * 1e6


def fall_time_us(t, vhv, vdd, t_disable, margin=0.5):
    """Disable to VHV below VDD + margin, in us, against the local VDD."""
    t, vhv, vdd = _checked(t, vhv, vdd)
    return (crossing(t, vhv - vdd, margin, rising=False, after=t_disable)
            - t_disable) * 1e6


def settle_time(t, x, start, low, high):
    """From start to the last entry of x into [low, high], in s.

    Zero where x is inside from start on, and the whole span to the end of
    the data where it is outside at the end.
    """
    t, x = _checked(t, x)
    keep = t >= start
    if np.count_nonzero(keep) < 2:
        raise MeasureError("no data after the start of the search")
    tk, xk = t[keep], x[keep]
    inside = (xk >= low) & (xk <= high)
    if not inside[-1]:
        return float(tk[-1] - start)
    outside = np.nonzero(~inside)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    level = low if xk[last] < low else high
    t0, t1 = tk[last], tk[last + 1]
    x0, x1 = xk[last], xk[last + 1]
    return float(t0 + (level - x0) * (t1 - t0) / (x1 - x0) - start)


def rest_mv(t, vhv, vdd, start, stop):
    """Distance of the mean output from the mean supply, in mV."""
    return abs(time_mean(t, vhv, start, stop)
               - time_mean(t, vdd, start, stop)) * 1e3


def finite(value, name):
    """Guard a figure before it is printed."""
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def print_figures(figures):
    """Print each figure as `name = value`, all of them finite or none."""
    for name, value in figures.items():
        finite(value, name)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
