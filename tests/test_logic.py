# ----------------------------------------------------------------------
# tests/test_logic.py
# Output parsing and netlist match of the logic testbenches
# ----------------------------------------------------------------------
import pytest

from metboost import logic
from metboost.logic import LogicError

BENCH = """\
note: mismatch at 5505.000 ns: park is 0, model 1
slots = 40916
checks = 654371
excused_edges = 257
uncovered = 0
failures = 3
"""

RESET = """\
samples = 840
unknown_outputs = 0
"""

CELLS = """\
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__and2_1 A B VGND VNB VPB VPWR X
.ends
"""

VERILOG = """\
module pump_ctrl(clk, en, run, park, vdd, vss);
  sky130_fd_sc_hd__inv_1 _1_ (
    .A(en),
    .Y(park)
  );
  sky130_fd_sc_hd__and2_1 _2_ (
    .A(clk),
    .B(en),
    .X(gated_clk)
  );
  assign run = en;
endmodule
"""

SPICE = CELLS + """\
.SUBCKT pump_ctrl clk en run park vdd vss
X_1_ run vss vss vdd vdd park sky130_fd_sc_hd__inv_1
X_2_ clk run vss vss vdd vdd gated_clk sky130_fd_sc_hd__and2_1
.ENDS pump_ctrl
"""


# ------------------------------------------------------------ bench output

def test_bench_output_gives_its_failures():
    assert logic.bench_failures(BENCH) == 3


def test_reset_output_gives_its_unknowns():
    assert logic.reset_unknowns(RESET) == 0


@pytest.mark.parametrize("text", [
    BENCH.replace("failures = 3\n", ""),
    BENCH.replace("failures = 3", "failures = 3.5"),
    BENCH.replace("failures = 3", "failures = nan"),
    BENCH.replace("failures = 3", "failures: 3"),
    BENCH.replace("failures = 3", "failures = 3 x"),
    BENCH + "failures = 0\n",
    BENCH + "slots = 1\n",
    BENCH + "** VVP Stop(0) **\n",
    BENCH.replace("checks = 654371", "checks = 0"),
    BENCH.replace("slots = 40916\n", ""),
    BENCH.replace("uncovered = 0", "uncovered = 2"),
    BENCH.replace("uncovered = 0\n", ""),
    "",
])
def test_garbled_or_short_bench_output_fails(text):
    with pytest.raises(LogicError):
        logic.bench_failures(text)


@pytest.mark.parametrize("text", [
    RESET.replace("unknown_outputs = 0\n", ""),
    RESET.replace("unknown_outputs = 0", "unknown_outputs = x"),
    RESET.replace("unknown_outputs = 0", "unknown_outputs = -1"),
    RESET.replace("samples = 840\n", ""),
    RESET + "samples = 12\n",
    "unknown_outputs = 0\nsamples = 840\n",
])
def test_garbled_or_short_reset_output_fails(text):
    with pytest.raises(LogicError):
        logic.reset_unknowns(text)


# ------------------------------------------------------------ netlist match

def test_same_circuit_through_an_assign():
    assert logic.same_circuit(VERILOG, SPICE) == 2


@pytest.mark.parametrize("old, new", [
    ("X_2_ clk run", "X_2_ run clk"),
    ("X_2_ clk run vss vss vdd vdd", "X_2_ clk run vss vss vss vdd"),
    ("X_1_ run vss vss vdd vdd park sky130_fd_sc_hd__inv_1\n", ""),
    ("sky130_fd_sc_hd__and2_1\n.ENDS", "sky130_fd_sc_hd__inv_1\n.ENDS"),
    ("pump_ctrl clk en run park", "pump_ctrl clk en park"),
])
def test_a_different_circuit_fails(old, new):
    assert old in SPICE
    with pytest.raises(LogicError):
        logic.same_circuit(VERILOG, SPICE.replace(old, new))


def test_a_renamed_instance_fails():
    with pytest.raises(LogicError):
        logic.same_circuit(VERILOG.replace("_2_", "_3_"), SPICE)


# ------------------------------------------------------------ runs

def test_failing_command_is_an_error(tmp_path):
    with pytest.raises(LogicError):
        logic.run_logged(["false"], str(tmp_path / "false.log"))


def test_missing_netlist_fails_the_script(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic, "NETLIST", str(tmp_path / "missing.v"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["logic"]) == 1
    assert "failures" not in capsys.readouterr().out
