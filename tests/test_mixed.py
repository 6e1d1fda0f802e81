# ----------------------------------------------------------------------
# tests/test_mixed.py
# Mixed-mode view of pump_ctrl
# ----------------------------------------------------------------------
import os
import re

import pytest

from metboost import mixed
from metboost.measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(__file__))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "sky130A/libs.ref/sky130_fd_sc_hd")
CELL_SPICE = os.path.join(KIT, "spice/sky130_fd_sc_hd.spice")
LIBERTY = os.path.join(KIT, "lib/sky130_fd_sc_hd__tt_025C_1v80.lib")


def read(path):
    with open(path) as handle:
        return handle.read()


@pytest.fixture(scope="module")
def kit():
    return read(CELL_SPICE), read(LIBERTY)


@pytest.fixture(scope="module")
def netlist():
    return read(os.path.join(ROOT, "spice/pump_ctrl.spice"))


def test_skip_flops_and_clock_gate_are_modelled(kit, netlist):
    pins = mixed.cell_pins(kit[0])
    _, instances = mixed.read_instances(netlist, pins)
    chosen = sorted(cell for _, cell, _ in mixed.partition(instances))
    assert chosen == ["sky130_fd_sc_hd__and2_4", "sky130_fd_sc_hd__dfrtn_1",
                      "sky130_fd_sc_hd__dfrtp_1"]


def test_ready_flop_on_want_stays_transistors(kit, netlist):
    text = mixed.mixed_netlist(netlist, *kit)
    kept = re.findall(r"(?m)^X\S+ .* (sky130_fd_sc_hd__\w+)$", text)
    assert "sky130_fd_sc_hd__dfrtn_1" in kept
    assert "sky130_fd_sc_hd__dfrtp_1" not in kept
    assert re.search(r"(?m)^X\S+ want \S+ run .*dfrtn_1$", text)


def test_lost_pins_keep_their_capacitance(kit, netlist):
    text = mixed.mixed_netlist(netlist, *kit)
    run = float(re.search(r"(?m)^cinrun run vss ([0-9.]+)f$", text).group(1))
    expected = sum(mixed.pin_capacitance(kit[1], cell, pin) for cell, pin in [
        ("sky130_fd_sc_hd__and2_4", "B"),
        ("sky130_fd_sc_hd__dfrtp_1", "RESET_B"),
        ("sky130_fd_sc_hd__dfrtn_1", "RESET_B")]) * 1e3
    assert run == pytest.approx(expected, abs=1e-3)


def test_only_the_flop_outputs_come_back(kit, netlist):
    text = mixed.mixed_netlist(netlist, *kit)
    bridge = re.search(r"(?m)^abridge_out \[(.*)\] \[(.*)\]", text)
    assert bridge.group(2).split() == ["fall_phase", "rise_phase"]


def test_flops_on_the_bare_clock_fail(kit, netlist):
    bare = netlist.replace("X_11_ gated_clk", "X_11_ clk").replace(
        "X_12_ gated_clk", "X_12_ clk")
    with pytest.raises(MeasureError):
        mixed.mixed_netlist(bare, *kit)


def test_unknown_cell_fails(kit, netlist):
    with pytest.raises(MeasureError):
        mixed.mixed_netlist(netlist.replace("sky130_fd_sc_hd__xor2_1",
                                            "sky130_fd_sc_hd__xor9_1"), *kit)


def test_missing_kit_subcircuit_fails(kit):
    with pytest.raises(MeasureError):
        mixed.kit_subcircuits(kit[0], {"sky130_fd_sc_hd__nokit_1"})
