# ----------------------------------------------------------------------
# metboost/mixed.py
# Mixed-mode view of pump_ctrl for whole-circuit runs
# ----------------------------------------------------------------------
"""Write the mixed-mode view of the logic from its transistor netlist.

    python3 -m metboost.mixed spice/pump_ctrl.spice CELL_SPICE LIBERTY \
        > spice/pump_ctrl_mixed.spice

The skip flops and the clock gate that drives them become XSPICE models.
Every other cell, and so every cell with a pin on the comparator output
or driving a port, stays the kit's transistors. Each net that crosses
into the models keeps the input capacitance of the pins it lost, from
the kit's Liberty, and each model output that a kept cell reads comes
back through a bridge with the edge of the flop's output. The bridges
swing to the bench's vdd parameter, not to the supply net, so the view
suits benches whose supply stands still while the logic runs.
"""

import re
import sys

from metboost.measure import MeasureError

SOURCE_CELL = "pump_ctrl"
CELL = "pump_ctrl_mixed"
SKIP_CLOCK = "gated_clk"
SUPPLIES = {"VGND", "VNB", "VPB", "VPWR"}
KIT = "sky130_fd_sc_hd__"

# tt Liberty at 50 ps input slew and 3.5 fF load, rounded; the regulation
# figures do not move with a tenth of a ns here.
GATE_DELAY = "0.15n"
CLOCK_TO_Q = "0.33n"
OUTPUT_EDGE = "0.1n"

# Cell kinds that may be modelled: their inputs, clock, reset and output.
KINDS = {
    "and2": {"inputs": ["A", "B"], "output": "X"},
    "dfrtp": {"data": "D", "clock": "CLK", "reset": "RESET_B", "output": "Q"},
    "dfrtn": {"data": "D", "clock": "CLK_N", "reset": "RESET_B",
              "output": "Q", "falling": True},
}

SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE)


def cell_pins(cell_spice):
    """Pin order of each kit cell, from the kit's SPICE library."""
    pins = {}
    for line in cell_spice.splitlines():
        match = SUBCKT.match(line)
        if match:
            pins[match.group(1)] = match.group(2).split()
    return pins


def kit_subcircuits(cell_spice, names):
    """The kit's subcircuits of the named cells, as SPICE text."""
    found, keep = {}, None
    for line in cell_spice.splitlines():
        match = SUBCKT.match(line)
        if match:
            keep = match.group(1) if match.group(1) in names else None
            if keep:
                found[keep] = []
        if keep:
            found[keep].append(line)
            if line.lower().startswith(".ends"):
                keep = None
    missing = sorted(set(names) - set(found))
    if missing:
        raise MeasureError(f"no subcircuit of {', '.join(missing)} in the kit")
    return "\n".join("\n".join(found[name]) for name in sorted(found))


def pin_capacitance(liberty, cell, pin):
    """Input capacitance of one pin of one cell, in pF."""
    start = liberty.find(f'cell ("{cell}")')
    if start < 0:
        raise MeasureError(f"{cell} is not in the Liberty file")
    end = liberty.find("\n    cell (", start + 1)
    body = liberty[start:end if end > 0 else len(liberty)]
    match = re.search(rf'pin \("{pin}"\) \{{.*?\bcapacitance : ([0-9.eE+-]+)',
                      body, re.DOTALL)
    if not match:
        raise MeasureError(f"no capacitance of {cell} pin {pin}")
    return float(match.group(1))


def read_instances(netlist, pins):
    """The instances of the source cell: name, kit cell and pin to net."""
    inside, ports, instances = False, None, []
    for line in netlist.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == SOURCE_CELL:
            inside, ports = True, words[2:]
            continue
        if inside and words[0].lower().startswith(".ends"):
            break
        if inside and words[0].upper().startswith("X"):
            cell = words[-1]
            if cell not in pins:
                raise MeasureError(f"{cell} is not in the kit's cells")
            nets = words[1:-1]
            if len(nets) != len(pins[cell]):
                raise MeasureError(f"{words[0]} has {len(nets)} nets for "
                                   f"{len(pins[cell])} pins of {cell}")
            instances.append((words[0], cell, dict(zip(pins[cell], nets))))
    if ports is None:
        raise MeasureError(f"no subcircuit {SOURCE_CELL} in the netlist")
    if not instances:
        raise MeasureError(f"{SOURCE_CELL} has no instances")
    return ports, instances


def kind_of(cell):
    """The modelled kind of a kit cell, or None."""
    if not cell.startswith(KIT):
        return None
    base = re.sub(r"_\d+$", "", cell[len(KIT):])
    return base if base in KINDS else None


def partition(instances):
    """The clock gate driving SKIP_CLOCK and the flops it clocks."""
    chosen = []
    for name, cell, nets in instances:
        kind = kind_of(cell)
        if kind is None:
            continue
        spec = KINDS[kind]
        if nets.get(spec.get("clock")) == SKIP_CLOCK \
                or nets.get(spec["output"]) == SKIP_CLOCK:
            chosen.append((name, cell, nets))
    flops = [entry for entry in chosen if "clock" in KINDS[kind_of(entry[1])]]
    if not flops or len(chosen) == len(flops):
        raise MeasureError(f"no clock gate and flops on {SKIP_CLOCK}")
    return chosen


def signal_pins(cell, nets):
    """Input and output nets of a modelled instance, supplies left out."""
    spec = KINDS[kind_of(cell)]
    inputs = [spec[key] for key in ("data", "clock", "reset") if key in spec]
    inputs += spec.get("inputs", [])
    return [(pin, nets[pin]) for pin in inputs], nets[spec["output"]]


def mixed_netlist(netlist, cell_spice, liberty):
    pins = cell_pins(cell_spice)
    ports, instances = read_instances(netlist, pins)
    modelled = partition(instances)
    names = {entry[0] for entry in modelled}
    kept = [entry for entry in instances if entry[0] not in names]

    outputs = {signal_pins(cell, nets)[1] for _, cell, nets in modelled}
    read_by_kept = {net for _, cell, nets in kept
                    for pin, net in nets.items() if pin not in SUPPLIES}
    crossing_in, lost_load = [], {}
    for _, cell, nets in modelled:
        for pin, net in signal_pins(cell, nets)[0]:
            if net in outputs:
                continue
            if net not in crossing_in:
                crossing_in.append(net)
            lost_load[net] = lost_load.get(net, 0.0) + \
                pin_capacitance(liberty, cell, pin)
    crossing_out = sorted(net for net in outputs if net in read_by_kept)
    for net in crossing_out:
        if net in ports:
            raise MeasureError(f"the modelled cells drive the port {net}")

    lines = [f".subckt {CELL} {' '.join(ports)}", "",
             "* kit cells at every pin of an analog block"]
    lines += [f"{name} {' '.join(nets[pin] for pin in pins[cell])} {cell}"
              for name, cell, nets in kept]

    lines += ["", "* pins of the modelled cells"]
    lines += [f"cin{net} {net} vss {lost_load[net] * 1e3:.3f}f"
              for net in crossing_in]

    def digital(net):
        return f"{net}_d"

    lines += ["", "* skip flops and their clock gate",
              f"abridge_in [{' '.join(crossing_in)}] "
              f"[{' '.join(f'{net}_d' for net in crossing_in)}] {CELL}_in",
              f"areset_n run_d reset_d {CELL}_not"]
    for name, cell, nets in modelled:
        spec = KINDS[kind_of(cell)]
        model_name = "a" + name.lstrip("Xx")
        out = f"{nets[spec['output']]}_d"
        if "inputs" in spec:
            ins = " ".join(digital(nets[pin]) for pin in spec["inputs"])
            lines.append(f"{model_name} [{ins}] {out} {CELL}_and")
            continue
        if nets[spec["reset"]] != "run":
            raise MeasureError(f"{name} is reset by {nets[spec['reset']]}, "
                               "not run")
        clock = digital(nets[spec["clock"]])
        if spec.get("falling"):
            lines.append(f"{model_name}_clock {clock} {clock}_n {CELL}_not")
            clock = f"{clock}_n"
        lines.append(f"{model_name} {digital(nets[spec['data']])} {clock} "
                     f"null reset_d {out} {out}_n {CELL}_dff")
    returned = " ".join(f"{net}_d" for net in crossing_out)
    lines.append(f"abridge_out [{returned}] [{' '.join(crossing_out)}] "
                 f"{CELL}_out")

    lines += [
        "",
        f".model {CELL}_in adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}}",
        "+        rise_delay=1p fall_delay=1p)",
        f".model {CELL}_not d_inverter(rise_delay=1p fall_delay=1p)",
        f".model {CELL}_and d_and(rise_delay={GATE_DELAY} "
        f"fall_delay={GATE_DELAY})",
        f".model {CELL}_dff d_dff(clk_delay={CLOCK_TO_Q} "
        f"reset_delay={CLOCK_TO_Q}",
        "+        set_delay=1p rise_delay=1p fall_delay=1p ic=0)",
        f".model {CELL}_out dac_bridge(out_low=0 out_high={{vdd}}",
        f"+        t_rise={OUTPUT_EDGE} t_fall={OUTPUT_EDGE})",
        f".ends {CELL}",
    ]
    return "\n".join(lines) + "\n"


HEADER = """\
* Generated by 'make spice/pump_ctrl_mixed.spice' from spice/pump_ctrl.spice (metboost.mixed); do not edit
*-----------------------------------------------------------------------
* pump_ctrl_mixed.spice
* pump_ctrl with event-driven skip flops
*-----------------------------------------------------------------------
"""


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as netlist, open(argv[2]) as cells, \
                open(argv[3]) as liberty:
            text = mixed_netlist(netlist.read(), cells.read(), liberty.read())
    except (OSError, MeasureError) as error:
        print(f"mixed: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(HEADER + text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
