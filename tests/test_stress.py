# ----------------------------------------------------------------------
# tests/test_stress.py
# Stress probes and figures on a synthetic circuit
# ----------------------------------------------------------------------
import os
import shutil
import subprocess

import pytest

from metboost import stress
from metboost.measure import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def fake_cells():
    with open(os.path.join(CASES, "stress_fake.spice")) as handle:
        return stress.read_subcircuits([handle.read()])


def test_flatten_names_nets_as_ngspice_does():
    mos, mims, opaque, thin = stress.flatten(fake_cells())
    assert ("xdut.xchain.xn1", "n", "vhv", "clk", "vref") in mos
    assert ("xdut.xp1", "p", "vhv", "en", "vref") in mos
    assert ("xdut.xchain.xc1", "vhv", "xdut.xchain.a1") in mims
    assert opaque == [("xdut.xlog", ["clk", "ready", "vdd", "0"])]
    # the 5 V devices are not thin, the standard cell is
    assert thin == [("xdut.xlog", ["clk", "ready", "vdd", "0"])]


def test_flat_cell_names_inner_nets_as_extracted():
    mos, mims, _, _ = stress.flatten(fake_cells(), flat=("inner",))
    assert ("xdut.xchain.xc1", "vhv", "xdut.xchain.a1") in mims
    mos, mims, _, _ = stress.flatten(fake_cells(), flat=("metboost",))
    assert ("xdut.xchain.xc1", "vhv", "xdut.xchain_a1") in mims
    assert ("xdut.xchain.xn1", "n", "vhv", "clk", "vref") in mos


def test_undefined_cell_fails():
    cells = fake_cells()
    del cells["inner"]
    with pytest.raises(MeasureError):
        stress.flatten(cells)


def test_source_is_lower_terminal_for_nmos_and_higher_for_pmos():
    n = stress.gate_source_expression("n", "d", "g", "s")
    p = stress.gate_source_expression("p", "d", "g", "s")
    assert n == "abs(v(g)-(v(d)+v(s)-abs(v(d)-v(s)))/2)"
    assert p == "abs(v(g)-(v(d)+v(s)+abs(v(d)-v(s)))/2)"


# Resistive stand-ins with the kit's names, so that ngspice can run the
# probes without the kit's models.
STAND_INS = """
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b w=1 l=1
rds d s 1e9
rb b 0 1e9
.ends
.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b w=1 l=1
rds d s 1e9
rb b 0 1e9
.ends
.subckt sky130_fd_pr__cap_mim_m3_1 a b w=1 l=1
r1 a b 1e9
.ends
.subckt sky130_fd_sc_hd__inv_1 a y vp vn
ry y 0 1e9
.ends
"""

BENCH = """stress probe test
vvhv vhv 0 pwl(0 0 1u 5)
vclk clk 0 4
vref vref 0 3
ven  en  0 0
vvdd vdd 0 1.8
.include {probes}
xdut vdd 0 clk en 0 vref 0 vhv ready metboost
rready ready 0 1k
.include {cells}
.tran 10n 1u
{control}
.end
"""


@pytest.mark.skipif(shutil.which("ngspice") is None,
                    reason="ngspice is needed for this case")
def test_probes_in_ngspice_give_known_maxima(tmp_path):
    deck = stress.probe_deck(fake_cells(), "* test")
    save_lines = "\n".join(l for l in deck.splitlines()
                           if l.startswith(".save"))
    control = deck[deck.index(".control"):]
    (tmp_path / "probes.inc").write_text(save_lines + "\n")
    cells = (tmp_path / "cells.spice")
    cells.write_text(open(os.path.join(CASES, "stress_fake.spice")).read()
                     + STAND_INS)
    (tmp_path / "bench.sp").write_text(BENCH.format(
        probes="probes.inc", cells="cells.spice", control=control))
    subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path, check=True,
                   capture_output=True)
    items = stress.read_items(str(tmp_path / stress.ITEMS))
    values, worst = stress.figures(items)
    # nmos: gate 4 V, lower terminal min(vhv, 3) -> 4 at the start
    # pmos: gate 0 V, higher terminal max(vhv, 3) -> 5 at the end
    assert values["vgs_max_v"] == pytest.approx(5.0, abs=1e-3)
    assert worst["vgs_max_v"] == "xdut.xp1"
    vgs = dict((name, value) for name, value in items["vgs"])
    assert vgs["xdut.xchain.xn1"] == pytest.approx(4.0, abs=1e-3)
    assert values["vnode_max_v"] == pytest.approx(5.0, abs=1e-3)
    # each MIM unit of the pair carries half of |vhv - 3|, largest at 0 V
    assert values["vcap_max_v"] == pytest.approx(1.5, abs=1e-2)
    # the inverter's pins: clk at 4 V against its ground pin
    assert values["vthin_max_v"] == pytest.approx(4.0, abs=1e-3)
    assert worst["vthin_max_v"] == "xdut.xlog"


def test_probe_on_a_missing_net_fails(tmp_path):
    deck = stress.probe_deck(fake_cells(), "* test")
    # Leave xdut.xchain.a1 unsaved, so that ngspice has no vector for it and
    # its let lines fail between the items of its neighbours.
    save_lines = "\n".join(
        " ".join(w for w in line.split() if w != "v(xdut.xchain.a1)")
        for line in deck.splitlines() if line.startswith(".save"))
    assert "v(xdut.xchain.a1)" in deck and "xchain.a1)" not in save_lines
    control = deck[deck.index(".control"):]
    (tmp_path / "probes.inc").write_text(save_lines + "\n")
    cells = (tmp_path / "cells.spice")
    cells.write_text(open(os.path.join(CASES, "stress_fake.spice")).read()
                     + STAND_INS)
    (tmp_path / "bench.sp").write_text(BENCH.format(
        probes="probes.inc", cells="cells.spice", control=control))
    subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path, check=True,
                   capture_output=True)
    with pytest.raises(MeasureError, match="xdut.xchain.a1"):
        stress.read_items(str(tmp_path / stress.ITEMS))


def test_item_left_at_the_missing_mark_fails(tmp_path):
    write_items(tmp_path / "items.txt", [
        "# stress items", "node a 9.1 0.5", "node b 4.5E+99 4.5E+99",
        "vgs m1 3.0", "cap c1 4.1", "thin x1 1.9", "# end 5"])
    with pytest.raises(MeasureError, match="node b"):
        stress.read_items(str(tmp_path / "items.txt"))


def write_items(path, lines):
    path.write_text("\n".join(lines) + "\n")


def test_figures_pick_the_worst_whichever_comes_first(tmp_path):
    base = ["# stress items", "node a 9.1 0.5", "node b 7.0 -0.2",
            "node xdut.xchain.a3 5.0 0.9", "node xdut.xchain.b7 8.0 0.7",
            "vgs m1 3.0", "vgs m2 4.5", "cap c1 4.1", "cap c2 3.3",
            "thin x1 1.9", "thin x2 2.05", "# end 10"]
    for order in (base, [base[0]] + base[1:11][::-1] + [base[11]]):
        write_items(tmp_path / "items.txt", order)
        values, worst = stress.figures(stress.read_items(
            str(tmp_path / "items.txt")))
        assert values == {"vnode_max_v": 9.1, "vgs_max_v": 4.5,
                          "vcap_max_v": 4.1, "vnode_min_v": -0.2,
                          "vpump_min_v": 0.7, "vthin_max_v": 2.05}
        assert worst["vnode_min_v"] == "b"
        assert worst["vpump_min_v"] == "xdut.xchain.b7"
        assert worst["vthin_max_v"] == "x2"


def test_figures_without_pump_nodes_fail(tmp_path):
    write_items(tmp_path / "items.txt", [
        "# stress items", "node a 9.1 0.5", "vgs m1 3.0", "cap c1 4.1",
        "thin x1 1.9", "# end 4"])
    with pytest.raises(MeasureError):
        stress.figures(stress.read_items(str(tmp_path / "items.txt")))


@pytest.mark.parametrize("lines", [
    ["# stress items", "node a 9.1 0.5", "vgs m1 3.0", "cap c1 4.1",
     "thin x1 1.9"],
    ["# stress items", "node a 9.1", "vgs m1 3.0", "cap c1 4.1",
     "thin x1 1.9", "# end 4"],
    ["# stress items", "node a 9.1 0.5", "cap c1 4.1", "thin x1 1.9",
     "# end 3"],
    ["# stress items", "node a 9.1 0.5", "vgs m1 3.0", "cap c1 4.1",
     "# end 3"],
    ["# stress items", "node a 9.1 x", "vgs m1 3", "cap c1 4.1",
     "thin x1 1.9", "# end 4"],
    ["# stress items", "node a 9.1 0.5", "vgs m1 3.0", "cap c1 4.1",
     "thin x1 1.9 2.0", "# end 4"],
    ["node a 9.1 0.5", "vgs m1 3.0", "cap c1 4.1", "thin x1 1.9", "# end 4"],
    ["# stress items", "node a 9.1 0.5", "vgs m1 3.0", "cap c1 4.1",
     "thin x1 1.9", "# end 5"],
])
def test_broken_items_fail(tmp_path, lines):
    write_items(tmp_path / "items.txt", lines)
    with pytest.raises(MeasureError):
        stress.read_items(str(tmp_path / "items.txt"))
