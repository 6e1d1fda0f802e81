# ----------------------------------------------------------------------
# metboost/logic_supply.py
# Supply current of the logic cells that a run models
# ----------------------------------------------------------------------
"""Supply current that pump_ctrl_mixed leaves out of a regulation run.

Its skip flops and their clock gate are XSPICE models and draw nothing
from vdd. After the run, benches/regulation_logic.sp puts the transistor
and mixed views of the logic side by side under the run's own corner,
with the kit's cells that the transistor view needs. The difference of
their supply charge gives the charge of one idle clock period and of one
pclk edge, and the run's clock periods and pclk edges in its window turn
the two into a current.
"""

import os
import re
from pathlib import Path

import numpy as np

from metboost import measure, mixed, spice
from metboost.benchdata import read_table
from metboost.measure import MeasureError

BODY = Path("benches/regulation_logic.sp")
VIEWS = [Path("spice/pump_ctrl.spice"), Path("spice/pump_ctrl_mixed.spice")]
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
NAME = "regulation_logic"
MIXED_TOP = "metboost_mixed"
CLOCK_HZ = 20e6
IDLE_S = (82.5e-9, 232.5e-9)
RUNNING_S = (232.5e-9, 382.5e-9)

TIME = "time"
SUPPLY_T = "i(vsup_t)"
SUPPLY_M = "i(vsup_m)"
PCLK_T = "v(pclk_t)"
PCLK_M = "v(pclk_m)"


def is_mixed(run_deck):
    """Whether the run placed the mixed-mode top cell."""
    found = re.search(rf"(?im)^x\S*\s.*\s{MIXED_TOP}\s*$", run_deck)
    return found is not None


def header(run_deck):
    """Corner lines of the run: everything between title and cells."""
    lines = run_deck.splitlines()
    for number, line in enumerate(lines):
        if line.strip().lower() == ".include cells.spice":
            if number < 2:
                break
            return "\n".join(lines[1:number])
    raise MeasureError("the run deck includes no cells.spice after its "
                       "corner lines")


def logic_cells():
    """Both views of the logic and the kit cells they place."""
    if "PDK_ROOT" not in os.environ:
        raise MeasureError("PDK_ROOT is not set")
    views = [path.read_text() for path in VIEWS]
    names = {line.split()[-1] for text in views for line in text.splitlines()
             if line[:1] in ("X", "x")
             and line.split()[-1].startswith(mixed.KIT)}
    kit = (Path(os.environ["PDK_ROOT"]) / KIT_CELLS).read_text()
    return "\n".join([mixed.kit_subcircuits(kit, names), *views])


def edges(t, x, level, start, stop):
    """Crossings of level in either direction within [start, stop]."""
    x = np.asarray(x, dtype=float)
    falling = measure.falling_crossings(t, x, level, start, stop)
    rising = measure.falling_crossings(t, -x, -level, start, stop)
    return len(falling) + len(rising)


def charge(t, current, start, stop):
    return measure.time_mean(t, current, start, stop) * (stop - start)


def charges(folder, vdd):
    """Charge of one idle clock period and of one pclk edge, in C."""
    folder = Path(folder)
    run_deck = (folder / "run.sp").read_text()
    text = "\n".join([f"{NAME} deck", ".param clk_edge=1n", header(run_deck),
                      logic_cells(), BODY.read_text().rstrip(),
                      ".end"]) + "\n"
    spice.run_text(folder, NAME, text)
    cols = read_table(folder / f"{NAME}.txt",
                      [TIME, SUPPLY_T, SUPPLY_M, PCLK_T, PCLK_M])
    t = cols[TIME]
    # The supplies' own currents are negative while they deliver.
    lost = cols[SUPPLY_M] - cols[SUPPLY_T]
    level = 0.5 * vdd
    counts = {view: [edges(t, cols[pclk], level, *window)
                     for window in (IDLE_S, RUNNING_S)]
              for view, pclk in (("transistor", PCLK_T), ("mixed", PCLK_M))}
    if counts["transistor"] != counts["mixed"]:
        raise MeasureError(f"the views of the logic disagree: pclk edges "
                           f"{counts['transistor']} against {counts['mixed']}")
    idle_edges, running_edges = counts["transistor"]
    if idle_edges != 0 or running_edges < 4:
        raise MeasureError(f"pclk made {idle_edges} edges idle and "
                           f"{running_edges} running")
    periods = (IDLE_S[1] - IDLE_S[0]) * CLOCK_HZ
    idle = charge(t, lost, *IDLE_S)
    running = charge(t, lost, *RUNNING_S)
    return idle / periods, (running - idle) / running_edges


def current(folder, t, pclk, vdd, start, stop):
    """Mean current the modelled cells draw over a run's window, in A."""
    path = Path(folder) / "run.sp"
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    if not is_mixed(path.read_text()):
        raise MeasureError(f"the run places no {MIXED_TOP}, so its logic "
                           "current is in idd already")
    per_period, per_edge = charges(folder, vdd)
    periods = (stop - start) * CLOCK_HZ
    count = edges(t, pclk, 0.5 * vdd, start, stop)
    return (periods * per_period + count * per_edge) / (stop - start)
