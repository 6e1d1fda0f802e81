# ----------------------------------------------------------------------
# metboost/plot.py
# Plot of a regulation run: VHV, a clock phase and a pump node
# ----------------------------------------------------------------------
"""python3 -m metboost.plot RUN_FOLDER OUTPUT.png"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from metboost.benchdata import read_table  # noqa: E402
from metboost.measure import MeasureError  # noqa: E402

COLUMNS = ["time", "v(vhv)", "v(vdd)", "v(xdut.ph1)", "v(xdut.xchain.a4)"]


def plot(folder, output):
    cols = read_table(f"{folder}/regulation.txt", COLUMNS)
    t_us = cols["time"] * 1e6
    figure, (whole, zoom) = plt.subplots(2, 1, figsize=(7, 5.5))

    whole.plot(t_us, cols["v(vhv)"], lw=0.8, label="VHV")
    whole.plot(t_us, cols["v(vdd)"], lw=0.8, label="VDD")
    whole.axhspan(7.2, 7.8, color="0.9", label="7.5 V +-4 %")
    whole.set_xlabel("time (us)")
    whole.set_ylabel("V")
    whole.legend(loc="lower right", fontsize=8)
    whole.set_title("metboost regulation bench, tt, 20 uA, VHV held to 2.5 us")

    end = t_us[-1]
    keep = t_us > end - 1.0
    zoom.plot(t_us[keep], cols["v(xdut.xchain.a4)"][keep], lw=0.8,
              label="pump node A4")
    zoom.plot(t_us[keep], cols["v(xdut.ph1)"][keep], lw=0.8, label="ph1")
    zoom.plot(t_us[keep], cols["v(vhv)"][keep], lw=0.8, label="VHV")
    zoom.set_xlabel("time (us)")
    zoom.set_ylabel("V")
    zoom.legend(loc="upper right", fontsize=8)

    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        plot(argv[1], argv[2])
    except MeasureError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
