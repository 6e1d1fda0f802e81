# ----------------------------------------------------------------------
# metboost/logic.py
# Logic testbenches of pump_ctrl in Icarus
# ----------------------------------------------------------------------
"""Run from the project root, after `make logic`.

    python3 -m metboost.logic [--check]

The model testbench and the reset test run on the RTL and on the gate
netlist, in $SIGNOFF_DIR or else build/logic. The counts of each run are
printed, then the sums as `failures = N` and `unknown_outputs = N`. A
compile or simulation that fails, or an output that cannot be read, stops
the script with a non-zero exit. --check also exits non-zero on any
failure or unknown output.
"""

import os
import re
import subprocess
import sys

RTL = "rtl/pump_ctrl.sv"
NETLIST = "build/pump_ctrl/pump_ctrl.v"
TESTS = "tests/logic"
SEED = 1
CYCLES = 20000

BENCH_FILES = [f"{TESTS}/pump_ctrl_tb.sv", f"{TESTS}/pump_ctrl_model.sv",
               f"{TESTS}/settled_transitions.sv"]
RESET_FILES = [f"{TESTS}/pump_ctrl_reset_tb.sv"]

# The cells' functional models, with 1 ns from clock or reset to Q.
GATE_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]

FIGURE = re.compile(r"^([a-z_]+) = (-?\d+)$")


class LogicError(Exception):
    pass


# ------------------------------------------------------------ output of a run

def parse_figures(text):
    """Read `name = integer` lines; any other line but a note is an error."""
    figures = {}
    order = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if not line or line.startswith("note: "):
            continue
        match = FIGURE.match(line)
        if not match:
            raise LogicError(f"line {number} cannot be read: {line!r}")
        name = match.group(1)
        if name in figures:
            raise LogicError(f"{name} is printed twice")
        figures[name] = int(match.group(2))
        order.append(name)
    return figures, order


def summary(text, total, required):
    """The count named total, which must be the last figure printed."""
    figures, order = parse_figures(text)
    if total not in figures:
        raise LogicError(f"no {total} line")
    if order[-1] != total:
        raise LogicError(f"{total} is not the last line")
    for name in required:
        if figures.get(name, 0) <= 0:
            raise LogicError(f"{name} is missing or not positive")
    if figures[total] < 0:
        raise LogicError(f"{total} is negative")
    return figures


def bench_failures(text):
    figures = summary(text, "failures", ["slots", "checks"])
    if figures.get("uncovered") != 0:
        raise LogicError("the sequences left cases uncovered")
    return figures["failures"]


def reset_unknowns(text):
    return summary(text, "unknown_outputs", ["samples"])["unknown_outputs"]


# ------------------------------------------------------------ compile and run

def run_logged(command, log):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)
        handle.write(result.stdout)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} exited with {result.returncode}, "
                         f"see {log}")
    return result.stdout


def simulate(work, name, top, sources, defines=(), plusargs=()):
    image = os.path.join(work, f"{name}.vvp")
    run_logged(["iverilog", "-g2012", *defines, "-s", top, "-o", image,
                *sources], os.path.join(work, f"{name}.compile.log"))
    return run_logged(["vvp", "-n", image, *plusargs],
                      os.path.join(work, f"{name}.log"))


def gate_sources(pdk_root):
    cells = os.path.join(pdk_root, "sky130A", "libs.ref", "sky130_fd_sc_hd",
                         "verilog")
    models = [os.path.join(cells, "primitives.v"),
              os.path.join(cells, "sky130_fd_sc_hd.v")]
    for path in models:
        if not os.path.isfile(path):
            raise LogicError(f"{path} is missing")
    if not os.path.isfile(NETLIST):
        raise LogicError(f"{NETLIST} is missing; run make logic")
    if os.path.getmtime(NETLIST) < os.path.getmtime(RTL):
        raise LogicError(f"{NETLIST} is older than {RTL}; run make logic")
    return [NETLIST, *models]


def run_all(work, pdk_root):
    gate = gate_sources(pdk_root)
    plusargs = [f"+seed={SEED}", f"+cycles={CYCLES}"]
    failures = 0
    unknowns = 0
    for netlist, sources, defines in (("rtl", [RTL], []),
                                      ("gate", gate, GATE_DEFINES)):
        text = simulate(work, f"{netlist}_bench", "pump_ctrl_tb",
                        BENCH_FILES + sources, defines, plusargs)
        count = bench_failures(text)
        print(f"{netlist}_bench_failures = {count}")
        failures += count

        text = simulate(work, f"{netlist}_reset", "pump_ctrl_reset_tb",
                        RESET_FILES + sources, defines)
        count = reset_unknowns(text)
        print(f"{netlist}_reset_unknown_outputs = {count}")
        unknowns += count
    return failures, unknowns


def main(argv):
    options = argv[1:]
    if options not in ([], ["--check"]):
        print(__doc__, file=sys.stderr)
        return 2
    work = os.environ.get("SIGNOFF_DIR") or os.path.join("build", "logic")
    os.makedirs(work, exist_ok=True)
    try:
        failures, unknowns = run_all(work, os.environ.get("PDK_ROOT",
                                                          "/opt/pdk"))
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknowns}")
    if options and (failures or unknowns):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
