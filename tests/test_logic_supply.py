# ----------------------------------------------------------------------
# tests/test_logic_supply.py
# Supply charge of the modelled skip flops
# ----------------------------------------------------------------------
import os

import numpy as np
import pytest

from metboost import logic_supply
from metboost.measure import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")
COLUMNS = ["time", "i(vsup_t)", "i(vsup_m)", "v(pclk_t)", "v(pclk_m)"]


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# ------------------------------------------------------------ edges
def square(t, period, first_high):
    high = (np.floor(t / (period / 2)) % 2 == 0) == first_high
    return np.where(high, 1.8, 0.0)


@pytest.mark.parametrize("first_high", [True, False])
def test_edges_count_both_directions(first_high):
    t = np.linspace(0, 1e-6, 100001)
    x = square(t, 100e-9, first_high)
    assert logic_supply.edges(t, x, 0.9, 0.0, 0.99e-6) == 19


def test_edges_only_inside_the_window():
    t = np.linspace(0, 1e-6, 100001)
    x = square(t, 100e-9, True)
    assert logic_supply.edges(t, x, 0.9, 0.21e-6, 0.49e-6) == 5


# ------------------------------------------------------------ run deck
def test_header_takes_the_corner_lines():
    lines = logic_supply.header(read_case("regulation_run.sp")).splitlines()
    assert lines == [".param vdd=1.8", ".temp 27"]


def test_header_without_cells_fails():
    with pytest.raises(MeasureError):
        logic_supply.header(read_case("regulation_run_no_cells.sp"))


def test_mixed_top_is_told_apart():
    assert logic_supply.is_mixed(read_case("regulation_run_mixed.sp"))
    assert not logic_supply.is_mixed(read_case("regulation_run.sp"))


# ------------------------------------------------------------ charges
def logic_table(folder, lost_idle, lost_running, mixed_edges=None):
    """Supply currents whose difference is constant in each window."""
    start, stop = logic_supply.RUNNING_S
    t = np.linspace(0, 400e-9, 40001)
    running = (t >= start) & (t <= stop)
    lost = np.where(running, lost_running, lost_idle)
    # pclk toggles every 25 ns from 7.5 ns into the running window
    toggles = np.floor((t - start - 7.5e-9) / 25e-9)
    pclk = np.where(running & (toggles % 2 == 0) & (t > start + 7.5e-9),
                    1.8, 0.0)
    columns = {"time": t, "i(vsup_t)": -100e-6 - lost,
               "i(vsup_m)": np.full_like(t, -100e-6), "v(pclk_t)": pclk,
               "v(pclk_m)": pclk if mixed_edges is None else mixed_edges(t)}
    data = np.column_stack([columns[name] for name in COLUMNS])
    with open(folder / "regulation_logic.txt", "w") as handle:
        handle.write(" ".join(COLUMNS) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


@pytest.fixture
def folder(tmp_path, monkeypatch):
    (tmp_path / "run.sp").write_text(read_case("regulation_run_mixed.sp"))
    monkeypatch.setattr(logic_supply, "logic_cells", lambda: "")
    return tmp_path


def test_charges_of_an_idle_period_and_an_edge(folder, monkeypatch):
    monkeypatch.setattr(
        logic_supply.spice, "run_text",
        lambda where, name, text: logic_table(folder, 2e-6, 5e-6))
    per_period, per_edge = logic_supply.charges(folder, 1.8)
    edges = 6
    assert per_period == pytest.approx(2e-6 * 50e-9, rel=1e-3)
    assert per_edge == pytest.approx((5e-6 - 2e-6) * 150e-9 / edges,
                                     rel=1e-3)


def test_views_that_disagree_fail(folder, monkeypatch):
    monkeypatch.setattr(
        logic_supply.spice, "run_text",
        lambda where, name, text: logic_table(
            folder, 2e-6, 5e-6, mixed_edges=lambda t: np.zeros_like(t)))
    with pytest.raises(MeasureError):
        logic_supply.charges(folder, 1.8)


def test_missing_table_fails(folder, monkeypatch):
    monkeypatch.setattr(logic_supply.spice, "run_text",
                        lambda where, name, text: None)
    with pytest.raises(MeasureError):
        logic_supply.charges(folder, 1.8)
