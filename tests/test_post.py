# ----------------------------------------------------------------------
# tests/test_post.py
# Bench post scripts on synthetic tables and broken files
# ----------------------------------------------------------------------
import os
import shutil

import numpy as np
import pytest

from metboost import logic_supply, post
from metboost.benchdata import read_table
from metboost.measure import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")
def write_table(path, columns):
    data = np.column_stack(list(columns.values()))
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


@pytest.fixture(autouse=True)
def idle_logic(monkeypatch):
    """A logic that draws no charge, unless a test says otherwise."""
    monkeypatch.setattr(logic_supply, "charges", lambda folder, vdd: (0, 0))


def place_run(folder, case="regulation_run_mixed.sp"):
    shutil.copy(os.path.join(CASES, case), folder / "run.sp")


def synthetic_regulation(t_en=0.5e-6, ripple=0.08, mean=7.52,
                         idd=250e-6, iload=20e-6, hold=2e-6):
    t = np.linspace(0, t_en + 14e-6, 14001)
    vdd = np.full_like(t, 1.8)
    en = np.where(t < t_en, 0.0, 1.8)
    held = np.where((t > t_en) & (t < t_en + hold), 1.0, 0.0)
    phase = (t / 0.4e-6) % 1.0
    vhv = mean + ripple * (np.abs(2 * phase - 1) - 0.5)
    vhv = np.where(t < t_en + 2e-6, 1.8, vhv)
    return {"time": t, "v(vhv)": vhv, "v(vdd)": vdd, "v(en)": en,
            "v(prectl)": held, "i(vidd)": np.full_like(t, idd),
            "i(viload)": np.full_like(t, iload),
            "v(xdut.pclk)": np.zeros_like(t)}


def test_regulation_figures(tmp_path):
    place_run(tmp_path)
    write_table(tmp_path / "regulation.txt", synthetic_regulation())
    figures = post.regulation(str(tmp_path))
    assert figures["ripple_mv"] == pytest.approx(80.0, abs=0.5)
    assert figures["vhv_max_v"] == pytest.approx(7.56, abs=1e-3)
    assert figures["vhv_min_v"] == pytest.approx(7.48, abs=1e-3)
    assert figures["error_pct"] == pytest.approx(0.06 / 7.5 * 100, abs=0.02)
    assert figures["idd_ua"] == pytest.approx(250.0)
    assert figures["logic_ua"] == 0.0
    assert figures["efficiency_pct"] == pytest.approx(
        7.52 * 20e-6 / (1.8 * 250e-6) * 100, rel=2e-3)


def test_mixed_run_adds_the_logic_current(tmp_path, monkeypatch):
    place_run(tmp_path)
    columns = synthetic_regulation()
    # pclk toggles every 25 ns from 7 to 9 us: 80 edges in the window
    t = columns["time"]
    toggles = np.floor((t - 7e-6) / 25e-9)
    busy = (t > 7e-6) & (t < 9e-6)
    columns["v(xdut.pclk)"] = np.where(busy & (toggles % 2 == 0), 1.8, 0.0)
    write_table(tmp_path / "regulation.txt", columns)
    monkeypatch.setattr(logic_supply, "charges",
                        lambda folder, vdd: (50e-15, 20e-15))
    figures = post.regulation(str(tmp_path))
    # 200 clock periods and 80 pclk edges in 10 us
    logic = (200 * 50e-15 + 80 * 20e-15) / 10e-6
    assert figures["logic_ua"] == pytest.approx(logic * 1e6, rel=0.02)
    assert figures["idd_ua"] == pytest.approx(250.0 + logic * 1e6, rel=1e-3)
    assert figures["efficiency_pct"] == pytest.approx(
        7.52 * 20e-6 / (1.8 * (250e-6 + logic)) * 100, rel=2e-3)


def test_run_of_the_transistor_logic_fails(tmp_path):
    place_run(tmp_path, "regulation_run.sp")
    write_table(tmp_path / "regulation.txt", synthetic_regulation())
    with pytest.raises(MeasureError):
        post.regulation(str(tmp_path))


def test_regulation_without_run_deck_fails(tmp_path):
    write_table(tmp_path / "regulation.txt", synthetic_regulation())
    with pytest.raises(MeasureError):
        post.regulation(str(tmp_path))


def test_regulation_window_follows_enable(tmp_path):
    late = synthetic_regulation(t_en=2e-6)
    late["v(vhv)"] = np.where(late["time"] < 2e-6 + 2.9e-6, 6.0,
                              late["v(vhv)"])
    write_table(tmp_path / "regulation.txt", late)
    place_run(tmp_path)
    assert post.regulation(str(tmp_path))["vhv_min_v"] > 7.4


@pytest.mark.parametrize("low_until, lowest", [(1.9e-6, 7.48), (2.5e-6, 6.0)])
def test_regulation_window_follows_release(tmp_path, low_until, lowest):
    short = synthetic_regulation(hold=1e-6)
    short["v(vhv)"] = np.where(short["time"] < 0.5e-6 + low_until, 6.0,
                               short["v(vhv)"])
    write_table(tmp_path / "regulation.txt", short)
    place_run(tmp_path)
    assert post.regulation(str(tmp_path))["vhv_min_v"] == pytest.approx(
        lowest, abs=1e-3)


def test_powerdown_figures(tmp_path):
    t = np.linspace(0, 23e-6, 23001)
    t_off = 12.5e-6
    en = np.where(t < 0.5e-6, 0.0, np.where(t < t_off, 1.8, 0.0))
    vdd = np.full_like(t, 1.8)
    vhv = np.where(t < t_off, 7.5,
                   np.maximum(7.5 - 4e6 * (t - t_off), 1.83))
    idd = np.where(t < t_off, 200e-6, 1.5e-6)
    write_table(tmp_path / "powerdown.txt", {
        "time": t, "v(vhv)": vhv, "v(vdd)": vdd, "v(en)": en,
        "i(vidd)": idd, "i(viload)": np.zeros_like(t)})
    figures = post.powerdown(str(tmp_path))
    assert figures["fall_us"] == pytest.approx(5.2 / 4, rel=2e-3)
    assert figures["rest_mv"] == pytest.approx(30.0, abs=0.1)
    assert figures["ishdn_ua"] == pytest.approx(1.5)


def test_powerdown_with_short_hold_fails(tmp_path):
    t = np.linspace(0, 15e-6, 1501)
    en = np.where((t > 0.5e-6) & (t < 12.5e-6), 1.8, 0.0)
    one = np.ones_like(t)
    write_table(tmp_path / "powerdown.txt", {
        "time": t, "v(vhv)": 1.8 * one, "v(vdd)": 1.8 * one, "v(en)": en,
        "i(vidd)": 1e-6 * one, "i(viload)": 0 * one})
    with pytest.raises(MeasureError):
        post.powerdown(str(tmp_path))


@pytest.mark.parametrize("case", ["regulation_garbled.txt",
                                  "regulation_short_row.txt"])
def test_broken_regulation_table_fails(tmp_path, case):
    place_run(tmp_path)
    shutil.copy(os.path.join(CASES, case), tmp_path / "regulation.txt")
    with pytest.raises(MeasureError):
        post.regulation(str(tmp_path))


def test_missing_column_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "startup_no_vdd.txt"),
                tmp_path / "startup.txt")
    with pytest.raises(MeasureError):
        post.startup(str(tmp_path))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_table(str(tmp_path / "absent.txt"), ["time"])


def test_main_exits_non_zero_on_bad_data(tmp_path, capsys):
    place_run(tmp_path)
    shutil.copy(os.path.join(CASES, "regulation_garbled.txt"),
                tmp_path / "regulation.txt")
    assert post.main(["post", "regulation", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
