# ----------------------------------------------------------------------
# metboost/post.py
# Figures of the whole-circuit benches, printed for sign-off
# ----------------------------------------------------------------------
"""Run after a bench deck, in the project root, with SIGNOFF_DIR set.

    python3 -m metboost.post regulation|startup|powerdown|powerup [folder]

Each figure is printed as `name = value`. Any fault in the data stops the
script with a non-zero exit, so that the run fails rather than passing
on a figure it never measured.
"""

import os
import sys

import numpy as np

from metboost import logic_supply, measure
from metboost.benchdata import read_table
from metboost.measure import MeasureError

TARGET_V = 7.5
SETTLE_S = 1e-6
WINDOW_S = 10e-6
HOLD_S = 10e-6
VDD_LOW = 1.62
BAND_V = (7.2, 7.8)
PRESET_V = 0.7
MARGIN_S = 2e-6

# ------------------------------------------------------------ column names
TIME = "time"
VHV = "v(vhv)"
VDD = "v(vdd)"
EN = "v(en)"
RELEASE = "v(prectl)"
IDD = "i(vidd)"
ILOAD = "i(viload)"
PCLK = "v(xdut.pclk)"
READY = "v(ready)"


def _enable_edge(columns, rising):
    vdd = columns[VDD]
    level = 0.5 * float(vdd.max())
    return measure.crossing(columns[TIME], columns[EN], level, rising=rising)


def regulation_window(columns):
    """The 10 us of the figures, from 1 us after the hold switch opens."""
    release = measure.crossing(columns[TIME], columns[RELEASE], 0.5,
                               rising=False)
    return release + SETTLE_S, release + SETTLE_S + WINDOW_S


def regulation(folder):
    cols = read_table(os.path.join(folder, "regulation.txt"),
                      [TIME, VHV, VDD, RELEASE, IDD, ILOAD, PCLK])
    t = cols[TIME]
    start, stop = regulation_window(cols)
    vmax, vmin = measure.extremes(t, cols[VHV], start, stop)
    # The skip flops of the mixed-mode logic draw their supply charge
    # in a transistor run of the logic at the same corner.
    logic = logic_supply.current(folder, t, cols[PCLK],
                                 float(cols[VDD].max()), start, stop)
    idd = cols[IDD] + logic
    return {
        "vhv_max_v": vmax,
        "vhv_min_v": vmin,
        "vhv_mean_v": measure.time_mean(t, cols[VHV], start, stop),
        "error_pct": measure.regulation_error_pct(vmax, vmin, TARGET_V),
        "ripple_mv": measure.ripple_mv(t, cols[VHV], start, stop),
        "idd_ua": measure.time_mean(t, idd, start, stop) * 1e6,
        "logic_ua": logic * 1e6,
        "iload_ua": measure.time_mean(t, cols[ILOAD], start, stop) * 1e6,
        "efficiency_pct": measure.efficiency_pct(
            t, cols[VHV], cols[ILOAD], cols[VDD], idd, start, stop),
    }


def startup(folder):
    cols = read_table(os.path.join(folder, "startup.txt"),
                      [TIME, VHV, VDD, EN])
    t_en = _enable_edge(cols, rising=True)
    return {
        "rise_us": measure.rise_time_us(cols[TIME], cols[VHV], cols[VDD],
                                        t_en),
    }


def powerdown(folder):
    cols = read_table(os.path.join(folder, "powerdown.txt"),
                      [TIME, VHV, VDD, EN, IDD])
    t = cols[TIME]
    t_off = _enable_edge(cols, rising=False)
    end = t_off + HOLD_S
    if t[-1] < end:
        raise MeasureError(f"the hold ends {(end - t[-1]) * 1e6:.3g} us "
                           "before its 10 us")
    return {
        "fall_us": measure.fall_time_us(t, cols[VHV], cols[VDD], t_off),
        "rest_mv": measure.rest_mv(t, cols[VHV], cols[VDD],
                                   end - 1e-6, end),
        "ishdn_ua": measure.time_mean(t, cols[IDD], end - 2e-6, end) * 1e6,
    }


def supply_valid(t, vdd):
    """First time VDD reaches 1.62 V, or its final level where lower.

    The slow corner runs at 1.62 V exactly, and its pin sits a fraction
    of a mV under the source, so the level there is 0.1 % under the mean
    of the last microsecond.
    """
    final = measure.time_mean(t, vdd, t[-1] - 1e-6, t[-1])
    level = min(VDD_LOW, 0.999 * final)
    return measure.crossing(t, vdd, level, rising=True)


def powerup(folder):
    cols = read_table(os.path.join(folder, "powerup.txt"),
                      [TIME, VHV, VDD, EN, READY])
    t, vhv, vdd = cols[TIME], cols[VHV], cols[VDD]
    t_valid = supply_valid(t, vdd)
    if t[-1] < t_valid + WINDOW_S + MARGIN_S:
        raise MeasureError(f"the data end {(t[-1] - t_valid) * 1e6:.3g} us "
                           "after VDD is valid, under the 12 us needed")

    en_valid = float(np.interp(t_valid, t, cols[EN]))
    if en_valid < 0.9 * VDD_LOW:
        raise MeasureError(f"en is {en_valid:.3g} V when VDD is valid, "
                           "not tied to the supply")

    # ready is judged from the release of the bench's start switches
    # until VHV first reaches the band.
    t_free = measure.crossing(t, vdd, PRESET_V, rising=True)
    t_band = t[-1]
    if vhv.max() >= BAND_V[0]:
        t_band = measure.crossing(t, vhv, BAND_V[0], rising=True)
    if t_band > t_free:
        ready_early, _ = measure.extremes(t, cols[READY], t_free, t_band)
    else:
        ready_early = float(np.interp(t_free, t, cols[READY]))
    return {
        "valid_us": t_valid * 1e6,
        "settle_us": measure.settle_time(t, vhv, t_valid, *BAND_V) * 1e6,
        "ready_early_v": ready_early,
        "vhv_end_v": float(vhv[-1]),
    }


BENCHES = {"regulation": regulation, "startup": startup,
           "powerdown": powerdown, "powerup": powerup}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(__doc__, file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        measure.print_figures(BENCHES[argv[1]](folder))
    except MeasureError as error:
        print(f"post: {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
