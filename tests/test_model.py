# ----------------------------------------------------------------------
# tests/test_model.py
# Known answers of the pump model and its stage-bench reader
# ----------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from metboost import measure, model, model_bench
from metboost.measure import MeasureError

CASES = Path(__file__).parent / "cases"


# ------------------------------------------------------------ pump equation
def test_ideal_pump_is_the_textbook_dickson():
    pump = model.ideal_pump(vdd=1.8, cs=3.5e-12)
    for current in (0.0, 10e-6, 31e-6):
        expected = 9 * 1.8 - 8 * current / (20e6 * 3.5e-12)
        assert pump.open_loop_v(current) == pytest.approx(expected, rel=1e-12)
        assert model.ideal_output_v(1.8, current, 3.5e-12) == \
            pytest.approx(expected, rel=1e-12)


def test_doubling_the_clock_halves_the_load_term():
    slow = model.ideal_pump(vdd=1.8, cs=3.5e-12, frequency=20e6)
    fast = model.ideal_pump(vdd=1.8, cs=3.5e-12, frequency=40e6)
    current = 30e-6
    slow_drop = slow.open_circuit_v() - slow.open_loop_v(current)
    fast_drop = fast.open_circuit_v() - fast.open_loop_v(current)
    assert fast_drop == pytest.approx(slow_drop / 2, rel=1e-12)
    assert slow_drop == pytest.approx(8 * current / (20e6 * 3.5e-12))


def test_strays_lower_gain_and_resistance_together():
    pump = model.Pump(vdd=1.8, cs=np.full(8, 3.5e-12), cb=np.full(8, 0.5e-12))
    alpha = 3.5 / 4.0
    assert pump.open_circuit_v() == pytest.approx(1.8 + 8 * 1.8 * alpha)
    assert pump.resistance() == pytest.approx(8 / (20e6 * 4.0e-12))


def test_thresholds_subtract_once_a_stage_and_once_at_the_output():
    pump = model.Pump(vdd=1.8, cs=np.full(8, 3.5e-12), cb=np.zeros(8),
                      vt_stage=0.05, vt_out=0.3)
    assert pump.open_circuit_v() == pytest.approx(9 * 1.8 - 8 * 0.05 - 0.3)


# ------------------------------------------------------------ skip mode
def test_duty_is_the_share_of_the_drive():
    pump = model.ideal_pump(vdd=1.8, cs=3.5e-12)
    drive = pump.drive_a(7.5)
    assert pump.duty(drive / 4) == pytest.approx(0.25)
    assert pump.duty(drive / 2) == pytest.approx(0.5)


def test_duty_saturates_at_one_past_the_drive():
    pump = model.ideal_pump(vdd=1.8, cs=3.5e-12)
    drive = pump.drive_a(7.5)
    assert pump.duty(drive * 1.5) == 1.0
    assert pump.duty(drive * 10) == 1.0
    weak = model.ideal_pump(vdd=0.5, cs=3.5e-12)
    assert weak.drive_a(7.5) == 0.0
    assert weak.duty(1e-6) == 1.0


def test_supply_current_counts_pumped_charge_and_running_cycles():
    pump = model.Pump(vdd=1.8, cs=np.full(8, 3.5e-12), cb=np.zeros(8),
                      q_cycle=10e-12, i_static_vdd=2e-6,
                      i_comparator_on=8e-6, i_comparator_off=12e-6,
                      i_static_vhv=1e-6)
    load = 20e-6
    duty = pump.duty(load)
    expected = 9 * 21e-6 + duty * 20e6 * 10e-12 + duty * 8e-6 \
        + (1 - duty) * 12e-6 + 2e-6
    assert pump.supply_current(load) == pytest.approx(expected)
    assert pump.efficiency_pct(load) == pytest.approx(
        100 * 7.5 * load / (1.8 * expected))


def test_ripple_adds_band_packet_droop_and_six_sigma_noise():
    pump = model.Pump(vdd=1.8, cs=np.full(8, 3.5e-12), cb=np.zeros(8),
                      delay=30e-9, noise_vhv=1e-3)
    band = 2.5e-3 * 6.25
    packet = pump.drive_a(7.5) / 40e6 / model.OUTPUT_CAP_F
    droop = 20e-6 / model.OUTPUT_CAP_F * 55e-9
    assert pump.ripple_v(20e-6, noise=False) == pytest.approx(
        band + packet + droop)
    assert pump.ripple_v(20e-6) == pytest.approx(band + packet + droop + 6e-3)


def test_an_unphysical_pump_is_refused():
    with pytest.raises(model.ModelError):
        model.Pump(vdd=1.8, cs=np.full(8, -1e-12), cb=np.zeros(8))
    with pytest.raises(model.ModelError):
        model.Pump(vdd=1.8, cs=np.full(8, 3.5e-12), cb=np.zeros(8),
                   ron_stage=-1e6)
    with pytest.raises(model.ModelError):
        model.comparator_delay("nokit")


# ------------------------------------------------------------ measurements
def test_cycle_mean_takes_whole_cycles_only():
    t = np.linspace(0, 10e-6, 20001)
    period = 1e-6
    reference = np.sin(2 * np.pi * t / period)
    current = 2.0 + np.sin(2 * np.pi * t / period)
    mean, span = measure.cycle_mean(t, current, reference, 0.3e-6, 9.9e-6)
    assert span == pytest.approx(9e-6, rel=1e-3)
    assert mean == pytest.approx(2.0, abs=1e-4)
    with pytest.raises(MeasureError):
        measure.cycle_mean(t, current, reference, 0.3e-6, 2.2e-6)


def test_swing_ignores_edge_overshoot():
    t = np.linspace(0, 1e-6, 20001)
    square = np.where((t % 50e-9) < 20e-9, 1.8, 0.0)
    square[(t % 50e-9 > 0) & (t % 50e-9 < 0.5e-9)] = 2.1
    assert measure.swing(t, square, 0.1e-6, 0.9e-6) == pytest.approx(1.8)
    assert measure.swing(t, square / 2, 0.1e-6, 0.9e-6) == pytest.approx(0.9)


# ------------------------------------------------------------ netlist strays
def test_spice_numbers_take_their_suffix():
    assert model_bench.spice_number("3.9443e-15") == pytest.approx(3.9443e-15)
    assert model_bench.spice_number("150f") == pytest.approx(150e-15)
    assert model_bench.spice_number("1.5p") == pytest.approx(1.5e-12)
    with pytest.raises(MeasureError):
        model_bench.spice_number("ten")


def test_strays_are_sorted_by_what_they_couple():
    strays = model_bench.chain_strays(CASES / "model_chain.spice")
    assert strays["count"] == 7
    assert strays["node_phase"][0, 0] == pytest.approx(76e-15)
    assert strays["node_stray"][0, 0] == pytest.approx(40e-15)
    assert strays["node_middle"][0, 4] == pytest.approx(150e-15)
    assert strays["middle_phase"][0, 4] == pytest.approx(151e-15)
    assert strays["middle_stray"][0, 4] == pytest.approx(27e-15)
    assert strays["node_stray"][1, 1] == pytest.approx(5e-15)
    assert strays["phase"]["ph1"] == pytest.approx(240e-15)


def test_a_netlist_without_the_chain_fails():
    with pytest.raises(MeasureError):
        model_bench.chain_strays(CASES / "stress_fake.spice")


# ------------------------------------------------------------ stage bench output
def _stage_log():
    return (CASES / "model_stage.log").read_text()


def _with_value(name, value):
    lines = []
    for line in _stage_log().splitlines():
        if line.split()[:1] == [name]:
            line = f"{name} = {value} from= 6e-07 to= 1e-06"
        lines.append(line)
    return "\n".join(lines)


def test_stage_log_missing_a_figure_fails(tmp_path):
    text = "\n".join(line for line in _stage_log().splitlines()
                     if not line.startswith("q_two_b_1"))
    with pytest.raises(MeasureError, match="prints no q_two_b_1"):
        model_bench.read_stage(tmp_path, text, 1.8, {})


def test_stage_log_with_a_garbled_figure_fails(tmp_path):
    text = _with_value("q_one_a_1", "1.2l3e-05")
    with pytest.raises(MeasureError, match="unparsed"):
        model_bench.read_stage(tmp_path, text, 1.8, {})


def test_stage_log_with_a_nan_fails(tmp_path):
    text = _with_value("i_cs_pair", "nan")
    with pytest.raises(MeasureError, match="not finite"):
        model_bench.read_stage(tmp_path, text, 1.8, {})


def test_stage_waveforms_missing_fail(tmp_path):
    with pytest.raises(MeasureError, match="stage.txt"):
        model_bench.read_stage(tmp_path, _stage_log(), 1.8, {})


def _fixture(one_a, one_b, two_a, two_b):
    """Meter readings that give the four fixture currents in uA."""
    scale = 1e-6 * (model_bench.WINDOW[1] - model_bench.WINDOW[0]) \
        / model_bench.METER_F
    raw = {}
    for name, value in (("q_one_a", one_a), ("q_one_b", one_b),
                        ("q_two_a", two_a), ("q_two_b", two_b)):
        raw[f"{name}_0"] = 0.01
        raw[f"{name}_1"] = 0.01 + value * scale
    return raw


def test_path_fits_recover_a_known_stage():
    vdd, cs, c_node = 1.8, 1.7e-12, 1.8e-12
    sharing = 1 / (20e6 * c_node)
    r_one, r_two = sharing + 1e3, 2 * sharing + 1.5e3
    g_one, g_two = 1.3, 2.8
    currents = []
    for k, r, g in ((model_bench.ONE_STAGE_K, r_one, g_one),
                    (model_bench.TWO_STAGE_K, r_two, g_two)):
        for share in k:
            currents.append((g - share * vdd) / r * 1e6)
    fits = model_bench.path_fits(_fixture(*currents), vdd, cs, c_node)
    assert fits["stage_fit_valid"] == 1.0
    assert fits["ron_stage_ohm"] == pytest.approx(500, abs=1)
    assert fits["ron_out_ohm"] == pytest.approx(500, abs=1)
    assert fits["stage_gain_v"] == pytest.approx(1.5, abs=1e-6)
    assert fits["vt_out_v"] == pytest.approx(0.2, abs=1e-6)
    assert fits["vt_stage_v"] == pytest.approx(vdd * cs / c_node - 1.5)


def test_a_path_that_no_longer_drives_falls_back_low():
    vdd, cs, c_node = 1.62, 1.5e-12, 1.6e-12
    fits = model_bench.path_fits(_fixture(0.4, 0.0003, 3.7, 0.0006),
                                 vdd, cs, c_node)
    assert fits["stage_fit_valid"] == 0.0
    assert fits["ron_stage_ohm"] == pytest.approx(0, abs=1e-6)
    assert fits["ron_out_ohm"] == pytest.approx(0, abs=1e-6)
    sharing = 1 / (20e6 * c_node)
    g_one = 0.2 * vdd + 0.4e-6 * sharing
    g_two = 0.55 * vdd + 3.7e-6 * 2 * sharing
    assert fits["stage_gain_v"] == pytest.approx(g_two - g_one)


def test_a_comparator_that_never_switches_fails(tmp_path):
    text = _with_value("want_low", "1.8")
    with pytest.raises(MeasureError, match="does not switch"):
        model_bench.read_stage(tmp_path, text, 1.8, {})


def test_a_saved_pump_reads_back_the_same(tmp_path):
    pump = model.Pump(vdd=1.8, cs=np.full(8, 3.5e-12), cb=np.full(8, 2e-13),
                      vt_out=0.3, q_cycle=12e-12)
    model.save(pump, tmp_path / "pump.json")
    again = model.load(tmp_path / "pump.json")
    assert again.supply_current(20e-6) == pytest.approx(
        pump.supply_current(20e-6))
    assert again.open_loop_v(31e-6) == pytest.approx(pump.open_loop_v(31e-6))
    (tmp_path / "bad.json").write_text("{\"vdd\": 1.8")
    with pytest.raises(model.ModelError):
        model.load(tmp_path / "bad.json")

