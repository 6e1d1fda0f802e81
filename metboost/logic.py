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

The gate netlist must be the circuit of the transistor netlist, which is
$SIGNOFF_NETLIST under signoff and spice/pump_ctrl.spice with the kit's
cells otherwise: every instance, cell and net must agree.
"""

import os
import re
import subprocess
import sys

RTL = "rtl/pump_ctrl.sv"
NETLIST = "build/pump_ctrl/pump_ctrl.v"
SCHEMATIC = "spice/pump_ctrl.spice"
TOP = "pump_ctrl"
TESTS = "tests/logic"
SEED = 1
CYCLES = 20000

BENCH_FILES = [f"{TESTS}/pump_ctrl_tb.sv", f"{TESTS}/pump_ctrl_model.sv",
               f"{TESTS}/settled_transitions.sv"]
RESET_FILES = [f"{TESTS}/pump_ctrl_reset_tb.sv"]

# The cells' functional models, with 1 ns from clock or reset to Q.
GATE_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]

FIGURE = re.compile(r"^([a-z_]+) = (-?\d+)$")
INSTANCE = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*?)\);",
                      re.MULTILINE | re.DOTALL)
PIN = re.compile(r"\.(\w+)\(([^()]*)\)")
ALIAS = re.compile(r"^\s*assign\s+(\w+)\s*=\s*(\w+)\s*;", re.MULTILINE)
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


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


# ------------------------------------------------------------ same circuit

def spice_subcircuits(text):
    """Pins and instance cards of each .subckt, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    subcircuits = {}
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            subcircuits[current] = (words[2:], [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            subcircuits[current][1].append(words)
    return subcircuits


def verilog_instances(text):
    instances = {}
    for cell, name, body in INSTANCE.findall(text):
        pins = dict((pin, net.strip()) for pin, net in PIN.findall(body))
        instances[name] = (cell, pins)
    return instances


def net_names(verilog):
    """The name that stands for each net, through the netlist's assigns."""
    leader = {}

    def find(net):
        while leader.get(net, net) != net:
            net = leader[net]
        return net

    for target, source in ALIAS.findall(verilog):
        leader[find(target)] = find(source)
    return find


# A net joined to another by an assign in Verilog carries one name in the
# CDL, so nets are compared through the assigns.
def same_circuit(verilog, spice):
    """Raise LogicError unless the gate netlist is the SPICE subcircuit."""
    net = net_names(verilog)
    subcircuits = spice_subcircuits(spice)
    if TOP not in subcircuits:
        raise LogicError(f"the transistor netlist has no subcircuit {TOP}")
    ports, cards = subcircuits[TOP]
    instances = verilog_instances(verilog)
    if not instances:
        raise LogicError("the gate netlist has no cells")
    found = {}
    for card in cards:
        name, nets, cell = card[0][1:], card[1:-1], card[-1]
        if cell not in subcircuits:
            raise LogicError(f"no subcircuit for {cell} of X{name}")
        pins = subcircuits[cell][0]
        if len(pins) != len(nets):
            raise LogicError(f"X{name} has {len(nets)} nets for "
                             f"{len(pins)} pins of {cell}")
        found[name] = (cell, dict(zip(pins, nets)))
    if set(found) != set(instances):
        raise LogicError("the instances differ: "
                         f"{sorted(set(found) ^ set(instances))}")
    for name, (cell, pins) in instances.items():
        spice_cell, nets = found[name]
        if spice_cell != cell:
            raise LogicError(f"{name} is {cell} in Verilog, "
                             f"{spice_cell} in SPICE")
        if set(pins) - set(nets):
            raise LogicError(f"{name} has pins that {spice_cell} lacks")
        for pin, spice_net in nets.items():
            expected = SUPPLIES.get(pin, pins.get(pin))
            if expected is None and spice_net.startswith("_unconnected"):
                continue
            if expected is None or net(spice_net) != net(expected):
                raise LogicError(f"pin {pin} of {name} is on {spice_net} "
                                 f"in SPICE, {expected} in Verilog")
    module = re.search(rf"^module {TOP}\((.*?)\);", verilog,
                       re.MULTILINE | re.DOTALL)
    if not module or sorted(module.group(1).replace(" ", "").split(",")) \
            != sorted(ports):
        raise LogicError(f"the ports of {TOP} differ")
    return len(instances)


def transistor_netlist(pdk_root):
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        with open(path) as handle:
            return handle.read()
    cells = os.path.join(pdk_root, "sky130A", "libs.ref", "sky130_fd_sc_hd",
                         "spice", "sky130_fd_sc_hd.spice")
    text = []
    for path in (SCHEMATIC, cells):
        with open(path) as handle:
            text.append(handle.read())
    return "\n".join(text)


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
    with open(NETLIST) as handle:
        cells = same_circuit(handle.read(), transistor_netlist(pdk_root))
    print(f"gate_cells = {cells}")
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
