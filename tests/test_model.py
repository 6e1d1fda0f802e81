# ----------------------------------------------------------------------
# tests/test_model.py
# Known answers of the pump model and its stage-bench reader
# ----------------------------------------------------------------------

import math
import re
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


def test_strays_take_their_share_of_each_packet_off_the_supply():
    pump = model.Pump(vdd=1.8, cs=np.full(8, 3.5e-12), cb=np.full(8, 0.5e-12),
                      q_cycle=10e-12)
    alpha = 3.5 / 4.0
    assert pump.charge_factor() == pytest.approx(1 + 8 * alpha)
    load = 20e-6
    duty = pump.duty(load)
    assert pump.supply_current(load) == pytest.approx(
        (1 + 8 * alpha) * load + duty * 20e6 * 10e-12)
    assert model.ideal_pump(1.8, 3.5e-12).charge_factor() == 9


def test_ripple_adds_band_packet_droop_and_six_sigma_noise():
    pump = model.Pump(vdd=1.8, cs=np.full(8, 3.5e-12), cb=np.zeros(8),
                      delay=30e-9, hysteresis=2.5e-3, noise_vhv=1e-3)
    band = 2.5e-3 * 6.25
    packet = pump.drive_a(7.5) / 40e6 / model.OUTPUT_CAP_F
    droop = 20e-6 / model.OUTPUT_CAP_F * 55e-9
    assert pump.ripple_v(20e-6, noise=False) == pytest.approx(
        band + packet + droop)
    assert pump.ripple_v(20e-6) == pytest.approx(band + packet + droop + 6e-3)


def test_ripple_without_a_measured_comparator_fails():
    for delay, hysteresis in ((0.0, 2e-3), (15e-9, 0.0)):
        pump = model.Pump(vdd=1.8, cs=np.full(8, 3.5e-12), cb=np.zeros(8),
                          delay=delay, hysteresis=hysteresis)
        with pytest.raises(model.ModelError, match="not measured"):
            pump.ripple_v(20e-6)
        with pytest.raises(model.ModelError, match="not measured"):
            pump.window_v(20e-6)


def test_an_unphysical_pump_is_refused():
    with pytest.raises(model.ModelError):
        model.Pump(vdd=1.8, cs=np.full(8, -1e-12), cb=np.zeros(8))
    with pytest.raises(model.ModelError):
        model.Pump(vdd=1.8, cs=np.full(8, 3.5e-12), cb=np.zeros(8),
                   ron_stage=-1e6)
    with pytest.raises(model.ModelError):
        model.Pump(vdd=1.8, cs=np.full(8, 3.5e-12), cb=np.zeros(8),
                   hysteresis=-1e-3)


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



def test_path_fits_take_the_levels_they_are_given():
    vdd, cs, c_node = 1.62, 1.5e-12, 1.6e-12
    r_one, r_two, g_one, g_two = 24e3, 52e3, 1.0, 2.3
    levels = ((0.15, 0.35), (0.45, 0.9))
    currents = [(g - share * vdd) / r * 1e6
                for k, r, g in ((levels[0], r_one, g_one),
                                (levels[1], r_two, g_two)) for share in k]
    fits = model_bench.path_fits(_fixture(*currents), vdd, cs, c_node, levels)
    assert fits["stage_fit_valid"] == 1.0
    assert fits["r_one_ohm"] == pytest.approx(r_one, rel=1e-6)
    assert fits["r_two_ohm"] == pytest.approx(r_two, rel=1e-6)
    assert fits["stage_gain_v"] == pytest.approx(1.3, abs=1e-6)


def test_second_levels_aim_at_the_currents_in_use():
    stage = {"r_one_ohm": 26e3, "g_one_v": 0.9,
             "r_two_ohm": 50e3, "g_two_v": 2.0}
    levels, high, low = model_bench.aimed_levels(stage, 1.62)
    assert high == pytest.approx(model_bench.AIM_HIGH_A)
    assert low == pytest.approx(model_bench.AIM_LOW_A)
    for name, r, g in (("k1", 26e3, 0.9), ("k2", 50e3, 2.0)):
        assert (g - levels[f"{name}_a"] * 1.62) / r == pytest.approx(high)
        assert (g - levels[f"{name}_b"] * 1.62) / r == \
            pytest.approx(model_bench.AIM_LOW_A)
    strong = {"r_one_ohm": 20e3, "g_one_v": 1.6,
              "r_two_ohm": 40e3, "g_two_v": 3.4}
    _, high, _ = model_bench.aimed_levels(strong, 1.98)
    assert high > model_bench.AIM_HIGH_A


def test_a_weak_path_is_held_near_its_input():
    weak = {"r_one_ohm": 60e3, "g_one_v": 0.5,
            "r_two_ohm": 120e3, "g_two_v": 1.0}
    levels, high, low = model_bench.aimed_levels(weak, 1.62)
    floor = model_bench.LEVEL_FLOOR
    assert levels["k1_a"] == floor and levels["k2_a"] == floor
    assert levels["k1_b"] == pytest.approx((floor + 0.5 / 1.62) / 2)
    assert high == pytest.approx((0.5 - floor * 1.62) / 60e3)
    assert 0 < low < high < model_bench.AIM_HIGH_A


def test_a_path_without_gain_fails():
    dead = {"r_one_ohm": 60e3, "g_one_v": 0.1,
            "r_two_ohm": 120e3, "g_two_v": 0.5}
    with pytest.raises(MeasureError, match="no line to aim at"):
        model_bench.aimed_levels(dead, 1.62)


# ------------------------------------------------------------ building the pump
def _stage_figures(**changes):
    figures = {"cs_single_f": 1.55e-12, "cs_pair_f": 1.55e-12,
               "cj_single_f": 75e-15, "cj_pair_f": 74e-15,
               "ron_stage_ohm": -300.0, "ron_out_ohm": -2.6e3,
               "vt_stage_v": 0.24, "vt_out_v": 0.37,
               "i_discharge_a": 0.8e-6, "i_comparator_high_a": 10e-6,
               "i_comparator_low_a": 15e-6, "i_vhv_static_a": 1.2e-6,
               "q_boost_stage_c": 60e-15, "q_boost_out_c": 30e-15,
               "q_driver_c": 2.2e-12}
    figures.update(changes)
    return figures


def _build(stage):
    strays = model_bench.chain_strays(CASES / "model_chain.spice")
    wires = dict.fromkeys(model_bench.PHASES, 0.0)
    comparator = {"delay_fall_ns": 15.7, "delay_rise_ns": 11.0,
                  "hyst_mv": 1.73}
    return model_bench.build_pump(stage, strays, wires, 1.62, comparator)


def test_the_pump_takes_the_measured_comparator():
    pump, _ = _build(_stage_figures())
    assert pump.delay == pytest.approx(15.7e-9)
    assert pump.hysteresis == pytest.approx(1.73e-3)
    assert pump.band_v() == pytest.approx(1.73e-3 * model.DIVIDER_GAIN)


def test_a_negative_junction_capacitance_fails():
    with pytest.raises(model.ModelError, match="cj_pair_f reads -3.0 fF"):
        _build(_stage_figures(cj_pair_f=-3e-15))
    with pytest.raises(model.ModelError, match="cj_single_f"):
        _build(_stage_figures(cj_single_f=-1e-18))


def test_the_bench_exits_non_zero_on_a_negative_junction(monkeypatch, capsys):
    monkeypatch.setattr(model_bench.spice, "Corner", lambda: None)
    monkeypatch.setattr(model_bench, "comparator_run", lambda corner: {
        "delay_fall_ns": 15.7, "delay_rise_ns": 11.0, "hyst_mv": 1.73})
    monkeypatch.setattr(model_bench, "stage_run", lambda corner, comparator:
                        _build(_stage_figures(cj_pair_f=-3e-15)))
    assert model_bench.main(["model_bench", "stage"]) == 1
    captured = capsys.readouterr()
    assert "cj_pair_f reads -3.0 fF" in captured.err
    assert "headroom" not in captured.out


# ------------------------------------------------------------ comparator and drive decks
COMPARATOR_LOG = """
delay_fall_ns       =  1.567400e+01
delay_rise_ns       =  1.099800e+01
hyst_mv             =  1.730200e+00
"""


def _ran(monkeypatch, text):
    monkeypatch.setattr(model_bench.spice, "run",
                        lambda corner, name, body, params=None: text)


def test_the_comparator_figures_come_from_its_bench(monkeypatch):
    _ran(monkeypatch, COMPARATOR_LOG)
    figures = model_bench.comparator_run(None)
    assert figures == {"delay_fall_ns": pytest.approx(15.674),
                       "delay_rise_ns": pytest.approx(10.998),
                       "hyst_mv": pytest.approx(1.7302)}


def test_a_comparator_figure_missing_fails(monkeypatch):
    _ran(monkeypatch, COMPARATOR_LOG.replace("hyst_mv", "hyst"))
    with pytest.raises(MeasureError, match="prints no hyst_mv"):
        model_bench.comparator_run(None)


def test_a_comparator_that_reads_no_hysteresis_fails(monkeypatch):
    _ran(monkeypatch, COMPARATOR_LOG.replace("1.730200e+00", "-2.1e-01"))
    with pytest.raises(MeasureError, match="no measurement"):
        model_bench.comparator_run(None)


def test_a_chain_that_drives_nothing_fails(monkeypatch):
    _ran(monkeypatch, "iout_ua = -0.2\nidd_ua = 310\n")
    with pytest.raises(MeasureError, match="drives"):
        model_bench.chain_drive(None)


def test_block_decks_lose_title_end_and_cell_includes():
    body = model_bench.deck_body(model_bench.DRIVE_DECK)
    lines = body.splitlines()
    assert not lines[0].startswith("pump_drive:")
    assert ".end" not in [line.strip() for line in lines]
    assert not any("spice/pump_chain" in line for line in lines)
    assert any(line.startswith("XCHAIN") for line in lines)
    assert ".meas tran iout_ua" in body


def test_switching_part_takes_the_pumped_charge_out():
    pump, _ = _build(_stage_figures())
    measured = {"idd_transistor_ua": 330.0, "iload_ua": 20.1}
    parts = model_bench.switching_parts(pump, measured)
    divider = pump.i_static_vhv * 1e6
    assert parts["idd_switching_transistor_ua"] == pytest.approx(
        330.0 - 9 * (20.1 + divider))
    assert parts["idd_switching_model_ua"] == pytest.approx(
        pump.supply_current(20e-6) * 1e6 - 9 * (20 + divider))


# ------------------------------------------------------------ boost-path strays
def _chain_devices():
    text = (CASES / "model_chain.spice").read_text()
    return [line for line in text.splitlines() if line.startswith("X")]


def _boosted_chain(path, skip=None):
    lines = [".subckt pump_chain ph1 ph2 ph3 ph4 vhv vdd vss"]
    lines += _chain_devices()
    number = 0
    for chain in "ab":
        nodes = [f"x{chain}{k}_gate" for k in range(1, 9)]
        nodes += [f"x{chain}{k}_bmid" for k in range(5, 9)]
        nodes += [f"x{chain}o_gate", f"x{chain}o_bmid1", f"x{chain}o_bmid2"]
        for node in nodes:
            if node == skip:
                continue
            lines.append(f"Cw{number} {node} vss 2f")
            number += 1
        lines.append(f"Cw{number} {chain}4 x{chain}5_gate 3f")
        number += 1
        lines.append(f"Cw{number} x{chain}5_gate ph2 1f")
        number += 1
    lines.append(".ends pump_chain")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_boost_strays_go_to_the_stage_that_owns_the_gate(tmp_path):
    strays = model_bench.boost_strays(_boosted_chain(tmp_path / "c.spice"))
    assert strays["pump_stage_single"][("gate", "vss")] == pytest.approx(2e-15)
    pair = strays["pump_stage"]
    assert pair[("bmid", "vss")] == pytest.approx(2e-15)
    assert pair[("gate", "in")] == pytest.approx(3e-15 / 4)
    # ph2 is no pin of stage a5, so its coupling there counts to vss
    assert pair[("gate", "vss")] == pytest.approx(2e-15 + 1e-15 / 4)
    assert strays["pump_output"][("bmid2", "vss")] == pytest.approx(2e-15)


def test_a_chain_without_gate_strays_fails(tmp_path):
    path = _boosted_chain(tmp_path / "c.spice", skip="xb6_bmid")
    with pytest.raises(MeasureError, match="xb6_bmid"):
        model_bench.boost_strays(path)
    with pytest.raises(MeasureError, match="no extracted capacitance"):
        model_bench.boost_strays(CASES / "model_chain.spice")


def test_layout_names_are_mapped_by_the_chain_structure(tmp_path):
    named = _boosted_chain(tmp_path / "named.spice")
    text = named.read_text()
    nets = sorted(set(re.findall(r"\b(?:[ab][1-8]|x[ab][1-8o]_\w+)\b", text)),
                  key=len, reverse=True)
    for number, net in enumerate(nets):
        text = re.sub(rf"\b{net}\b", f"net_{number}_dw", text)
    unnamed = tmp_path / "unnamed.spice"
    unnamed.write_text(text)
    assert "xa5_gate" not in text
    assert model_bench.boost_strays(unnamed) == \
        model_bench.boost_strays(named)
    names = model_bench.chain_names(unnamed)
    assert sorted(names.values()) == sorted(nets)


def test_a_chain_that_breaks_off_fails(tmp_path):
    text = _boosted_chain(tmp_path / "c.spice").read_text()
    broken = tmp_path / "broken.spice"
    broken.write_text(text.replace("a4 xa4_gate a3 a3", "a4 xa4_gate a3 vss"))
    with pytest.raises(MeasureError, match="stage 3 of the drawn chain"):
        model_bench.chain_names(broken)
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(re.sub(r"\ba[67]\b",
                              lambda m: "a7" if m[0] == "a6" else "a6", text))
    with pytest.raises(MeasureError, match="sits where"):
        model_bench.chain_names(swapped)


def test_drawn_stages_are_the_schematics_with_their_strays(tmp_path):
    strays = model_bench.boost_strays(_boosted_chain(tmp_path / "c.spice"))
    text = model_bench.drawn_stages(strays)
    assert text.count(".subckt") == 3 and text.count(".ends") == 3
    for cell in model_bench.STAGE_CELLS:
        start = text.index(f".subckt {cell} ")
        end = text.index(".ends", start)
        assert "cdrawn0" in text[start:end]
    assert "XCB1   bmid  boost" in text
