# ----------------------------------------------------------------------
# metboost/flow.py
# Stock OpenROAD flow of pump_ctrl and its corner timing
# ----------------------------------------------------------------------
"""Run from the project root.

    python3 -m metboost.flow [folder]

The kit's stock flow (ORFS, sky130hd) takes rtl/pump_ctrl.sv from
synthesis to the final layout in folder ($SIGNOFF_DIR when set, else
build/flow), and KLayout checks the GDS. The routed block must have
exactly the ports of the pump_ctrl subcircuit that the whole-circuit
benches simulate ($SIGNOFF_NETLIST when set, else spice/pump_ctrl.spice).
It is then timed in one openroad session for each corner, with that
corner's Liberty and RC rules only.

The violations are the routing DRC errors after detailed routing, the
nets that fail check_antennas after routing, the final slew,
capacitance and fanout violations, the detailed placement violations
and the KLayout DRC items. Any step, report or figure that is missing
or cannot be read stops the script with a non-zero exit.
"""

import json
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN = os.path.join(ROOT, "flow", "pump_ctrl")
CONFIG = os.path.join(DESIGN, "config.mk")
STA_SCRIPT = os.path.join(DESIGN, "sta.tcl")
SCHEMATIC = os.path.join(ROOT, "spice", "pump_ctrl.spice")
CORNERS = ("slow", "fast")

# OpenSTA reports a slack with no path behind it as about 1e30.
LARGEST_SLACK_NS = 1e6

# ------------------------------------------------------------ counted violations
VIOLATIONS = {
    "3_5_place_dp.json": ["detailedplace__design__violations"],
    "5_2_route.json": ["detailedroute__route__drc_errors",
                       "detailedroute__antenna__violating__nets"],
    "6_report.json": ["finish__timing__drv__max_slew",
                      "finish__timing__drv__max_cap",
                      "finish__timing__drv__max_fanout"],
}


class FlowError(RuntimeError):
    """A flow step, report or figure that cannot be trusted."""


# ------------------------------------------------------------ report parsing

def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from error


def read_metrics(path, keys):
    """Counts under keys in one ORFS metrics file, each a whole number."""
    text = read_text(path)
    try:
        metrics = json.loads(text)
    except ValueError as error:
        raise FlowError(f"{path}: not JSON ({error})") from error
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: not a table of metrics")
    counts = {}
    for key in keys:
        if key not in metrics:
            raise FlowError(f"{path}: no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError(f"{path}: {key} is {value!r}, not a count")
        counts[key] = value
    return counts


def read_drc_count(path):
    """The item count that the stock 'make drc' writes after KLayout."""
    text = read_text(path)
    if not re.fullmatch(r"\s*\d+\s*", text):
        raise FlowError(f"{path}: {text.strip()[:40]!r} is not a count")
    return int(text)


def subcircuit_ports(text, name):
    """Ports of one .subckt in a SPICE netlist, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = re.findall(rf"^\.subckt\s+{name}\s+([^\n]*)$", joined,
                       re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise FlowError(f"{len(found)} subcircuits named {name}")
    ports = [word for word in found[0].split() if "=" not in word]
    if not ports:
        raise FlowError(f"subcircuit {name} has no ports")
    return ports


def def_pins(text):
    """Names of the pins in the PINS section of a DEF."""
    section = re.search(r"^PINS (\d+) ;(.*?)^END PINS", text,
                        re.MULTILINE | re.DOTALL)
    if not section:
        raise FlowError("no PINS section in the DEF")
    pins = re.findall(r"^\s*- (\S+) \+ NET", section[2], re.MULTILINE)
    if len(pins) != int(section[1]):
        raise FlowError(f"{len(pins)} pins read of {section[1]}")
    return pins


def read_slack(text):
    """Worst setup and hold slack in ns from the output of sta.tcl."""
    slack = {}
    for kind in ("setup", "hold"):
        found = re.findall(rf"^{kind}_slack_ns = (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{len(found)} lines of {kind}_slack_ns")
        try:
            value = float(found[0])
        except ValueError as error:
            raise FlowError(f"{kind} slack {found[0]!r}") from error
        if not math.isfinite(value) or abs(value) >= LARGEST_SLACK_NS:
            raise FlowError(f"{kind} slack {found[0]} has no path behind it")
        slack[kind] = value
    return slack


# ------------------------------------------------------------ flow steps

def run(command, log, env):
    with open(log, "w") as handle:
        status = subprocess.call(command, stdout=handle,
                                 stderr=subprocess.STDOUT, env=env, cwd=ROOT)
    if status != 0:
        raise FlowError(f"{' '.join(command[:3])} ... failed, see {log}")


def make_variables(make, names, env):
    """Values that the flow's Makefile gives the named variables."""
    out = subprocess.run(make + ["-s"] + [f"print-{name}" for name in names],
                         capture_output=True, text=True, env=env, cwd=ROOT)
    if out.returncode != 0:
        raise FlowError(f"make print failed: {out.stderr.strip()[-200:]}")
    values = dict(re.findall(r"^(\w+): ?(.*)$", out.stdout, re.MULTILINE))
    for name in names:
        if not values.get(name, "").strip():
            raise FlowError(f"the flow gives no {name}")
    return {name: values[name].strip() for name in names}


def flow(work):
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    env = dict(os.environ)
    env.setdefault("PDK_ROOT", "/opt/pdk")
    # abc hangs under a long TMPDIR.
    env["TMPDIR"] = "/tmp"
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", "NUM_CORES=1"]

    names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "OBJECTS_DIR",
             "KLAYOUT_DRC_FILE"]
    names += [f"{corner.upper()}_{kind}" for corner in CORNERS
              for kind in ("LIB_FILES", "RCX_RULES")]
    where = make_variables(make, names, env)

    # A stale result would be taken as up to date by make.
    for name in ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "OBJECTS_DIR"):
        subprocess.call(["rm", "-rf", where[name]])
    os.makedirs(work, exist_ok=True)

    run(make + ["finish"], os.path.join(work, "flow.log"), env)

    # The stock DRC deck asks for four threads.
    deck = read_text(where["KLAYOUT_DRC_FILE"])
    one_thread = os.path.join(work, "drc_one_thread.lydrc")
    with open(one_thread, "w") as handle:
        handle.write(re.sub(r"^threads\(\d+\)", "threads(1)", deck,
                            flags=re.MULTILINE))
    run(make + [f"KLAYOUT_DRC_FILE={one_thread}", "drc"],
        os.path.join(work, "drc.log"), env)

    # ------------------------------------------------------------ ports
    netlist = os.environ.get("SIGNOFF_NETLIST") or SCHEMATIC
    simulated = subcircuit_ports(read_text(netlist), "pump_ctrl")
    routed = def_pins(read_text(
        os.path.join(where["RESULTS_DIR"], "6_final.def")))
    if sorted(simulated) != sorted(routed):
        raise FlowError(f"routed ports {sorted(routed)} differ from the "
                        f"simulated {sorted(simulated)} in {netlist}")

    # ------------------------------------------------------------ violations
    violations = 0
    for name, keys in VIOLATIONS.items():
        counts = read_metrics(os.path.join(where["LOG_DIR"], name), keys)
        violations += sum(counts.values())
    violations += read_drc_count(
        os.path.join(where["REPORTS_DIR"], "6_drc_count.rpt"))

    # ------------------------------------------------------------ corner timing
    figures = {"violations": violations}
    for corner in CORNERS:
        libraries = where[f"{corner.upper()}_LIB_FILES"].split()
        if len(libraries) != 1:
            raise FlowError(f"{corner}: one Liberty file expected")
        corner_env = dict(env)
        corner_env.update(
            LIBERTY=libraries[0],
            RCX_RULES=where[f"{corner.upper()}_RCX_RULES"],
            ODB=os.path.join(where["RESULTS_DIR"], "6_final.odb"),
            SDC=os.path.join(DESIGN, "constraint.sdc"),
            SPEF=os.path.join(work, f"{corner}.spef"))
        log = os.path.join(work, f"sta_{corner}.log")
        run(["openroad", "-no_init", "-no_splash", "-threads", "1",
             "-exit", STA_SCRIPT], log, corner_env)
        slack = read_slack(read_text(log))
        figures[f"setup_slack_{corner}_ns"] = slack["setup"]
        figures[f"hold_slack_{corner}_ns"] = slack["hold"]
    return figures


def main(argv):
    if len(argv) > 2:
        print(__doc__, file=sys.stderr)
        return 2
    work = argv[1] if len(argv) == 2 else (
        os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow"))
    try:
        figures = flow(os.path.abspath(work))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float)
              else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
