# ----------------------------------------------------------------------
# tests/test_flow.py
# Report parsing of the flow script on known and broken reports
# ----------------------------------------------------------------------
import os

import pytest

from metboost import flow
from metboost.flow import FlowError

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROUTE_KEYS = flow.VIOLATIONS["5_2_route.json"]


def case(name):
    return os.path.join(CASES, name)


def read(name):
    with open(case(name)) as handle:
        return handle.read()


# ------------------------------------------------------------ metrics
def test_route_metrics_give_their_counts():
    counts = flow.read_metrics(case("flow_route.json"), ROUTE_KEYS)
    assert counts == {"detailedroute__route__drc_errors": 3,
                      "detailedroute__antenna__violating__nets": 1}


@pytest.mark.parametrize("name", ["flow_route_garbled.json",
                                  "flow_route_no_antenna.json",
                                  "flow_route_text_count.json",
                                  "absent.json"])
def test_broken_route_metrics_fail(name):
    with pytest.raises(FlowError):
        flow.read_metrics(case(name), ROUTE_KEYS)


def test_metrics_that_are_no_table_fail(tmp_path):
    path = tmp_path / "list.json"
    path.write_text("[0, 0]\n")
    with pytest.raises(FlowError):
        flow.read_metrics(str(path), ROUTE_KEYS)


# ------------------------------------------------------------ KLayout DRC count
def test_drc_count_is_read():
    assert flow.read_drc_count(case("flow_drc_count.rpt")) == 2


@pytest.mark.parametrize("text", ["", "grep: no such file\n", "-1\n", "2 3\n"])
def test_broken_drc_count_fails(tmp_path, text):
    path = tmp_path / "6_drc_count.rpt"
    path.write_text(text)
    with pytest.raises(FlowError):
        flow.read_drc_count(str(path))


def test_missing_drc_count_fails(tmp_path):
    with pytest.raises(FlowError):
        flow.read_drc_count(str(tmp_path / "6_drc_count.rpt"))


# ------------------------------------------------------------ ports
def test_subcircuit_ports_join_continuation_lines():
    ports = flow.subcircuit_ports(read("flow_ports.spice"), "pump_ctrl")
    assert ports == ["clk", "pclk", "vdd", "vss"]


def test_missing_subcircuit_fails():
    with pytest.raises(FlowError):
        flow.subcircuit_ports(read("flow_ports.spice"), "clock_gen")


def test_def_pins_include_the_supplies():
    assert flow.def_pins(read("flow_pins.def")) == ["clk", "pclk", "vdd",
                                                    "vss"]


def test_cut_def_fails():
    with pytest.raises(FlowError):
        flow.def_pins(read("flow_pins_short.def"))


def test_def_with_fewer_pins_than_it_counts_fails():
    text = read("flow_pins.def").replace("PINS 4 ;", "PINS 5 ;")
    with pytest.raises(FlowError):
        flow.def_pins(text)


def test_project_netlist_has_the_ports_of_the_rtl():
    ports = flow.subcircuit_ports(flow.read_text(flow.SCHEMATIC), "pump_ctrl")
    assert sorted(ports) == ["clk", "dis", "en", "park", "pclk", "ready",
                             "run", "vdd", "vss", "want"]


# ------------------------------------------------------------ slack
def test_slack_lines_are_read():
    slack = flow.read_slack(read("flow_sta.log"))
    assert slack == {"setup": pytest.approx(3.4972),
                     "hold": pytest.approx(-0.0125)}


@pytest.mark.parametrize("name", ["flow_sta_unconstrained.log",
                                  "flow_sta_no_hold.log",
                                  "flow_sta_garbled.log"])
def test_broken_slack_fails(name):
    with pytest.raises(FlowError):
        flow.read_slack(read(name))


def test_repeated_slack_line_fails():
    with pytest.raises(FlowError):
        flow.read_slack(read("flow_sta.log") + "hold_slack_ns = 1.0\n")


# ------------------------------------------------------------ exit status
def test_failed_flow_prints_no_figure(monkeypatch, capsys, tmp_path):
    def broken(work):
        raise FlowError("make finish failed")
    monkeypatch.setattr(flow, "flow", broken)
    assert flow.main(["flow", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
