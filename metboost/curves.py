# ----------------------------------------------------------------------
# metboost/curves.py
# Typical curves of the datasheet from bench runs
# ----------------------------------------------------------------------
"""Plots of the datasheet, each from the runs that its make target makes.

    python3 -m metboost.curves startup RUNS OUTPUT.png
    python3 -m metboost.curves load REGULATION_RUNS MODEL_RUN OUTPUT.png

RUNS holds the startup bench's folders tt, ss_cold and ff_hot.
REGULATION_RUNS holds the regulation bench's folders tt_rload_R for the
loads of LOADS_OHM, and MODEL_RUN the pump.json of the model's stage
bench at tt.
"""

import datetime
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from metboost import measure, model, post  # noqa: E402
from metboost.benchdata import read_table  # noqa: E402
from metboost.measure import MeasureError  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
LOADS_OHM = (1.5e6, 750e3, 375e3, 250e3)


def startup(runs, output):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for corner in CORNERS:
        cols = read_table(Path(runs) / corner / "startup.txt",
                          ["time", "v(vhv)", "v(vdd)", "v(en)"])
        t = cols["time"]
        t_en = measure.crossing(t, cols["v(en)"], 0.5 * cols["v(vdd)"].max(),
                                rising=True)
        axis.plot((t - t_en) * 1e6, cols["v(vhv)"], lw=0.8, label=corner)
    axis.axhline(7.2, color="0.6", lw=0.6)
    axis.axhline(7.8, color="0.6", lw=0.6)
    axis.set_xlabel("time from enable (us)")
    axis.set_ylabel("VHV (V)")
    axis.set_title("Start-up into 50 pF and 375 kOhm, drained chain",
                   fontsize=9)
    axis.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def transistor_points(runs):
    loads, idd, efficiency = [], [], []
    for rload in LOADS_OHM:
        figures = post.regulation(str(Path(runs) / f"tt_rload_{rload:.1f}"))
        loads.append(figures["iload_ua"] * 1e-6)
        idd.append(figures["idd_ua"] * 1e-6)
        efficiency.append(figures["efficiency_pct"])
    return np.array(loads), np.array(idd), np.array(efficiency)


def load_curve(runs, model_run, output):
    loads, idd, efficiency = transistor_points(runs)
    pump = model.load(Path(model_run) / "pump.json")
    sweep = np.linspace(2e-6, 35e-6, 60)
    model_idd = [pump.supply_current(load) for load in sweep]
    model_efficiency = [pump.efficiency_pct(load) for load in sweep]

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    left.plot(sweep * 1e6, np.array(model_idd) * 1e6, label="model")
    left.plot(loads * 1e6, idd * 1e6, "o", label="transistors")
    left.set_xlabel("load current (uA)")
    left.set_ylabel("supply current (uA)")
    right.plot(sweep * 1e6, model_efficiency, label="model")
    right.plot(loads * 1e6, efficiency, "o", label="transistors")
    right.set_xlabel("load current (uA)")
    right.set_ylabel("efficiency (%)")
    for axis in (left, right):
        axis.legend(fontsize=8)
    figure.suptitle(f"tt, 1.8 V, 27 C, regulating at 7.5 V, "
                    f"{datetime.date.today().isoformat()}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def main(argv):
    try:
        if len(argv) == 4 and argv[1] == "startup":
            startup(argv[2], argv[3])
        elif len(argv) == 5 and argv[1] == "load":
            load_curve(argv[2], argv[3], argv[4])
        else:
            print(__doc__, file=sys.stderr)
            return 2
    except (MeasureError, model.ModelError) as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
