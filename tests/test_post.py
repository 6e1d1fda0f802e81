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


# ------------------------------------------------------------ powerup
def synthetic_powerup(ramp=200e-9, vdd=1.8, rise_at=1e-6, rise_to=6e-6,
                      ready_at=7e-6, stop=15.2e-6):
    t = np.linspace(0, stop, 15201)
    supply = np.minimum(t / ramp, 1.0) * vdd
    vhv = np.where(t < rise_at, supply,
                   supply + (7.5 - vdd) * np.minimum(
                       (t - rise_at) / (rise_to - rise_at), 1.0))
    ready = np.where(t < ready_at, 0.0, supply)
    return {"time": t, "v(vhv)": vhv, "v(vdd)": supply, "v(en)": supply,
            "v(ready)": ready}


def powerup_figures(tmp_path, columns):
    write_table(tmp_path / "powerup.txt", columns)
    return post.powerup(str(tmp_path))


def test_powerup_figures(tmp_path):
    figures = powerup_figures(tmp_path, synthetic_powerup())
    assert figures["valid_us"] == pytest.approx(0.18, abs=2e-3)
    # VHV reaches 7.2 V at 1 + 5 x 5.4 / 5.7 us
    entry = 1 + 5 * 5.4 / 5.7
    assert figures["settle_us"] == pytest.approx(entry - 0.18, abs=2e-3)
    assert figures["ready_early_v"] == pytest.approx(0.0)
    assert figures["vhv_end_v"] == pytest.approx(7.5)


def test_powerup_overshoot_counts_last_entry(tmp_path):
    columns = synthetic_powerup()
    t = columns["time"]
    columns["v(vhv)"] = np.where((t > 7e-6) & (t < 8e-6), 7.9,
                                 columns["v(vhv)"])
    assert powerup_figures(tmp_path, columns)["settle_us"] == \
        pytest.approx(8 - 0.18, abs=2e-3)


def test_powerup_never_in_band(tmp_path):
    columns = synthetic_powerup()
    columns["v(vhv)"] = np.minimum(columns["v(vhv)"], 5.0)
    figures = powerup_figures(tmp_path, columns)
    assert figures["settle_us"] == pytest.approx(15.2 - 0.18, abs=2e-3)
    assert figures["vhv_end_v"] == pytest.approx(5.0)


def test_powerup_early_ready(tmp_path):
    figures = powerup_figures(tmp_path, synthetic_powerup(ready_at=2e-6))
    assert figures["ready_early_v"] == pytest.approx(1.8)


def test_powerup_ready_before_release_is_not_judged(tmp_path):
    columns = synthetic_powerup()
    t = columns["time"]
    # high while VDD is under 0.7 V, where the bench's switches hold it
    columns["v(ready)"] = np.where(t < 70e-9, columns["v(vdd)"], 0.0)
    assert powerup_figures(tmp_path, columns)["ready_early_v"] < 0.1


def test_powerup_slow_ramp_in_band_before_valid(tmp_path):
    columns = synthetic_powerup(ramp=100e-6, vdd=1.62, rise_at=80e-6,
                                rise_to=85e-6, ready_at=90e-6, stop=115e-6)
    columns["v(vdd)"] = columns["v(vdd)"] - 2e-4
    figures = powerup_figures(tmp_path, columns)
    assert figures["valid_us"] == pytest.approx(99.9, abs=0.1)
    assert figures["settle_us"] == 0.0
    assert figures["ready_early_v"] == pytest.approx(0.0)


def test_powerup_short_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        powerup_figures(tmp_path, synthetic_powerup(stop=11e-6))


def test_powerup_en_not_tied_fails(tmp_path):
    columns = synthetic_powerup()
    columns["v(en)"] = np.zeros_like(columns["time"])
    with pytest.raises(MeasureError):
        powerup_figures(tmp_path, columns)


@pytest.mark.parametrize("case", ["powerup_garbled.txt",
                                  "powerup_no_ready.txt"])
def test_broken_powerup_table_fails(tmp_path, case):
    shutil.copy(os.path.join(CASES, case), tmp_path / "powerup.txt")
    with pytest.raises(MeasureError):
        post.powerup(str(tmp_path))
    assert post.main(["post", "powerup", str(tmp_path)]) == 1
