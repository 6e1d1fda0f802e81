# ----------------------------------------------------------------------
# tests/test_measure.py
# Waveform figures on synthetic signals with known answers
# ----------------------------------------------------------------------
import math

import numpy as np
import pytest

from metboost import measure
from metboost.measure import MeasureError


def uneven_time(stop, count=4001, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.8, count - 1)
    return np.concatenate(([0.0], np.cumsum(steps) / steps.sum() * stop))


# ------------------------------------------------------------ means and windows

def test_mean_of_ramp_on_uneven_steps():
    t = uneven_time(10e-6)
    x = 2.0 + 1e5 * t
    assert measure.time_mean(t, x, 2e-6, 6e-6) == pytest.approx(2.4, rel=1e-9)


def test_mean_is_time_weighted_not_sample_weighted():
    t = np.array([0.0, 1.0, 1.001, 1.002, 10.0])
    x = np.array([1.0, 1.0, 5.0, 1.0, 1.0])
    assert measure.time_mean(t, x, 0.0, 10.0) == pytest.approx(1.0004,
                                                              rel=1e-6)


def test_window_outside_data_fails():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        measure.time_mean(t, t, 0.5e-6, 2e-6)


# ------------------------------------------------------------ ripple

def test_ripple_of_triangle_is_its_peak_to_peak_in_mv():
    t = uneven_time(20e-6)
    phase = (t / 1e-6) % 1.0
    vhv = 7.5 + 0.1 * np.abs(2 * phase - 1) - 0.05
    ripple = measure.ripple_mv(t, vhv, 5e-6, 15e-6)
    assert ripple == pytest.approx(100.0, abs=0.5)


def test_ripple_ignores_what_lies_outside_the_window():
    t = np.linspace(0, 10e-6, 10001)
    vhv = np.full_like(t, 7.5)
    vhv[t < 1e-6] = 1.8
    vhv[(t > 5e-6) & (t < 5.1e-6)] = 7.53
    assert measure.ripple_mv(t, vhv, 2e-6, 9e-6) == pytest.approx(30.0,
                                                                  abs=1e-6)


# ------------------------------------------------------------ crossings

def test_crossing_rising_and_falling_are_told_apart():
    t = np.linspace(0, 4, 4001)
    x = np.where(t < 2, t, 4 - t)
    assert measure.crossing(t, x, 1.5, rising=True) == pytest.approx(1.5)
    assert measure.crossing(t, x, 1.5, rising=False) == pytest.approx(2.5)


def test_crossing_waits_for_a_fresh_edge_when_already_past():
    t = np.linspace(0, 3, 3001)
    x = np.where(t < 1, 1.0, np.where(t < 2, 0.0, 1.0))
    assert measure.crossing(t, x, 0.5, rising=True) == pytest.approx(2.0,
                                                                    abs=2e-3)


def test_no_crossing_fails():
    t = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        measure.crossing(t, t * 0.1, 0.5, rising=True)


# ------------------------------------------------------------ rise time

def test_rise_time_of_exponential():
    tau = 2e-6
    t_en = 1e-6
    t = uneven_time(40e-6, count=20001)
    vdd = np.full_like(t, 1.8)
    vhv = np.where(t < t_en, 1.8,
                   1.8 + 5.7 * (1 - np.exp(-(t - t_en) / tau)))
    rise = measure.rise_time_us(t, vhv, vdd, t_en)
    assert rise == pytest.approx(tau * math.log(10) * 1e6, rel=2e-3)


def test_rise_time_counts_from_enable_not_from_zero():
    tau = 1e-6
    t = np.linspace(0, 30e-6, 30001)
    vdd = np.full_like(t, 1.8)
    late = np.where(t < 5e-6, 1.8,
                    1.8 + 5.7 * (1 - np.exp(-(t - 5e-6) / tau)))
    assert measure.rise_time_us(t, late, vdd, 5e-6) == pytest.approx(
        2.3026, rel=2e-3)


def test_rise_time_fails_when_output_never_rises():
    t = np.linspace(0, 20e-6, 2001)
    vdd = np.full_like(t, 1.8)
    with pytest.raises(MeasureError):
        measure.rise_time_us(t, vdd - 0.1, vdd, 1e-6)


# ------------------------------------------------------------ fall and rest

def test_fall_time_to_half_volt_over_supply():
    t = np.linspace(0, 10e-6, 10001)
    vdd = np.full_like(t, 1.8)
    vhv = np.where(t < 1e-6, 7.8, np.maximum(7.8 - 3e6 * (t - 1e-6), 1.8))
    expected = (7.8 - 2.3) / 3e6 * 1e6
    assert measure.fall_time_us(t, vhv, vdd, 1e-6) == pytest.approx(
        expected, rel=1e-3)


def test_rest_is_absolute_distance_in_mv():
    t = np.linspace(0, 1e-6, 101)
    vdd = np.full_like(t, 1.8)
    assert measure.rest_mv(t, vdd + 0.04, vdd, 0, 1e-6) == pytest.approx(40)
    assert measure.rest_mv(t, vdd - 0.07, vdd, 0, 1e-6) == pytest.approx(70)


# ------------------------------------------------------------ efficiency

def test_efficiency_of_constant_powers():
    t = np.linspace(0, 10e-6, 101)
    vhv = np.full_like(t, 7.5)
    iload = np.full_like(t, 20e-6)
    vdd = np.full_like(t, 1.8)
    idd = np.full_like(t, 300e-6)
    result = measure.efficiency_pct(t, vhv, iload, vdd, idd, 1e-6, 9e-6)
    assert result == pytest.approx(150 / 540 * 100)


def test_efficiency_uses_instantaneous_power():
    t = np.linspace(0, 2e-6, 2001)
    vhv = np.full_like(t, 7.5)
    iload = np.full_like(t, 20e-6)
    vdd = np.where(t < 1e-6, 1.6, 2.0)
    idd = np.where(t < 1e-6, 100e-6, 500e-6)
    p_in = (1.6 * 100e-6 + 2.0 * 500e-6) / 2
    result = measure.efficiency_pct(t, vhv, iload, vdd, idd, 0, 2e-6)
    assert result == pytest.approx(150e-6 / p_in * 100, rel=2e-3)


def test_efficiency_with_negative_supply_current_fails():
    t = np.linspace(0, 1e-6, 11)
    one = np.ones_like(t)
    with pytest.raises(MeasureError):
        measure.efficiency_pct(t, 7.5 * one, 20e-6 * one, 1.8 * one,
                               -300e-6 * one, 0, 1e-6)


# ------------------------------------------------------------ regulation error

@pytest.mark.parametrize("vmax, vmin, expected", [
    (7.8, 7.4, 4.0),
    (7.6, 7.1, 400 / 75),
    (7.5, 7.5, 0.0),
])
def test_regulation_error_takes_the_worse_side(vmax, vmin, expected):
    assert measure.regulation_error_pct(vmax, vmin) == pytest.approx(expected)


# ------------------------------------------------------------ bad input

def test_nan_in_signal_fails():
    t = np.linspace(0, 1, 5)
    x = np.array([1.0, 2.0, np.nan, 1.0, 1.0])
    with pytest.raises(MeasureError):
        measure.extremes(t, x, 0, 1)


def test_time_running_backwards_fails():
    t = np.array([0.0, 2.0, 1.0, 3.0])
    with pytest.raises(MeasureError):
        measure.time_mean(t, t, 0, 3)


def test_length_mismatch_fails():
    with pytest.raises(MeasureError):
        measure.extremes(np.arange(5.0), np.arange(4.0), 0, 3)
