# ----------------------------------------------------------------------
# metboost/stress.py
# Device-rating probes of the stress bench
# ----------------------------------------------------------------------
"""Probes for the stress figures, and the figures themselves.

    python3 -m metboost.stress probes spice/*.spice > build/stress_probes.inc
    python3 -m metboost.stress figures [folder]

`probes` flattens the circuit under the bench's instance xdut and writes
the .save lines and the .control block that the stress deck includes.
After the run, ngspice has written one line per item to stress_items.txt:
the highest and lowest voltage of every net, the largest gate-source
voltage of every MOS (source taken as the lower terminal of an NMOS and
the higher of a PMOS at each time step), the largest voltage across
every MIM unit, and the largest voltage between any two terminals of
every 1.8 V device. `figures` reduces them to the figures of the stress bench,
and adds the lowest voltage of any pump node and of any net at all.
Standard cells are not expanded. Their pins are probed like any other net,
and their 1.8 V devices are judged by the voltage between any two pins,
supplies included, because their inner nets are not probed.
"""

import os
import re
import sys

from metboost.measure import MeasureError, print_figures

MOS = re.compile(r"^sky130_fd_pr__([np])fet_\w+$")
THIN = re.compile(r"^sky130_fd_pr__(special_)?[np]fet_01v8(_\w+)?$|^sky130_fd_sc_")
MIM = re.compile(r"^sky130_fd_pr__cap_mim_m3_[12]$")
GROUND = "0"
PUMP_NODE = re.compile(r"^xdut\.xchain\.[ab]\d+$")
ITEMS = "stress_items.txt"
# ngspice keeps a variable's old value when its let fails on a missing
# vector, so each item is first set to this and read back as a failure.
MISSING = 4.5e99
TOP = ("xdut", "metboost",
       ["vdd", GROUND, "clk", "en", "dis", "vref", "ibias", "vhv", "ready"])
# Cells drawn as one flat layout. The benches simulate their extracted
# netlist, which names a net n of an instance x1 inside them x1_n.
FLAT = ("pump_chain",)


# ------------------------------------------------------------ netlist reading

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]|^[$;]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(texts):
    """Subcircuits by name: (ports, instances), instances as (name, nodes, cell)."""
    cells = {}
    current = None
    for text in texts:
        for line in _logical_lines(text):
            words = line.lower().replace(" = ", "=").split()
            if words[0] == ".subckt":
                ports = [w for w in words[2:] if "=" not in w]
                current = (words[1], ports, [])
            elif words[0] == ".ends":
                if current is None:
                    raise MeasureError(".ends without .subckt")
                cells[current[0]] = (current[1], current[2])
                current = None
            elif words[0].startswith("x") and current is not None:
                plain = [w for w in words[1:] if "=" not in w]
                if len(plain) < 2:
                    raise MeasureError(f"instance line with no cell: {line}")
                current[2].append((words[0], plain[:-1], plain[-1]))
    if current is not None:
        raise MeasureError(f"subcircuit {current[0]} has no .ends")
    return cells


# ------------------------------------------------------------ flattening

def flatten(cells, top=TOP, flat=FLAT):
    """Kit devices under the top instance, with flattened net names.

    Returns (mos, mims, opaque, thin): mos as (path, 'n' or 'p', d, g, s),
    mims as (path, c0, c1), opaque as (path, nets) of the kit's resistors
    and standard cells, which are not expanded, and thin as (path, nets)
    of every 1.8 V MOS and standard cell. Inside a cell named in flat,
    nets below its own level take the extracted names (x1_n).
    """
    mos, mims, opaque, thin = [], [], [], []

    def walk(path, prefix, cell, nets, inside_flat):
        if cell not in cells:
            raise MeasureError(f"subcircuit {cell} is not defined")
        formal, body = cells[cell]
        if len(formal) != len(nets):
            raise MeasureError(f"{path}: {cell} has {len(formal)} ports, "
                               f"the instance gives {len(nets)}")
        ports = dict(zip(formal, nets))
        inside_flat = inside_flat or cell in flat

        def net_name(local):
            if local == GROUND:
                return GROUND
            if local in ports:
                return ports[local]
            return prefix + local

        for name, nodes, child in body:
            here = f"{path}.{name}"
            flat_nets = [net_name(node) for node in nodes]
            if THIN.match(child):
                thin.append((here, flat_nets))
            kind = MOS.match(child)
            if kind:
                if len(flat_nets) != 4:
                    raise MeasureError(f"{here}: a MOS needs d g s b")
                mos.append((here, kind.group(1), *flat_nets[:3]))
            elif MIM.match(child):
                if len(flat_nets) != 2:
                    raise MeasureError(f"{here}: a MIM needs two plates")
                mims.append((here, flat_nets[0], flat_nets[1]))
            elif child.startswith("sky130_fd_sc_") or child.startswith(
                    "sky130_fd_pr__"):
                opaque.append((here, flat_nets))
            else:
                below = prefix + name + "_" if inside_flat else here + "."
                walk(here, below, child, flat_nets, inside_flat)

    name, cell, nets = top
    walk(name, name + ".", cell, list(nets), False)
    return mos, mims, opaque, thin


# ------------------------------------------------------------ probe deck

def _v(net):
    return "0" if net == GROUND else f"v({net})"


def gate_source_expression(kind, drain, gate, source):
    """ngspice vector expression of |Vgs| with the instantaneous source."""
    d, g, s = _v(drain), _v(gate), _v(source)
    spread = f"abs({d}-{s})"
    if kind == "n":
        low_terminal = f"({d}+{s}-{spread})/2"
        return f"abs({g}-{low_terminal})"
    high_terminal = f"({d}+{s}+{spread})/2"
    return f"abs({g}-{high_terminal})"


def probe_deck(cells, generator_line):
    mos, mims, opaque, thin = flatten(cells)
    nets = ({n for _, _, d, g, s in mos for n in (d, g, s)}
            | {n for _, a, b in mims for n in (a, b)}
            | {n for _, pins in opaque for n in pins})
    nets = sorted(nets - {GROUND})
    out = [generator_line,
           f"* {len(nets)} nets, {len(mos)} MOS, {len(mims)} MIM units, "
           f"{len(opaque)} resistors and standard cells not expanded"]
    for start in range(0, len(nets), 8):
        out.append(".save " + " ".join(_v(n) for n in nets[start:start + 8]))
    out += [".control", "run",
            f'echo "# stress items" > {ITEMS}']
    for net in nets:
        out.append(f"let hi = {MISSING:g}")
        out.append(f"let lo = {MISSING:g}")
        out.append(f"let hi = vecmax({_v(net)})")
        out.append(f"let lo = vecmin({_v(net)})")
        out.append(f'echo "node {net} $&hi $&lo" >> {ITEMS}')
    for path, kind, d, g, s in mos:
        out.append(f"let m = {MISSING:g}")
        out.append(f"let m = vecmax({gate_source_expression(kind, d, g, s)})")
        out.append(f'echo "vgs {path} $&m" >> {ITEMS}')
    for path, top_plate, bottom_plate in mims:
        out.append(f"let m = {MISSING:g}")
        out.append(f"let m = vecmax(abs({_v(top_plate)}-{_v(bottom_plate)}))")
        out.append(f'echo "cap {path} $&m" >> {ITEMS}')
    pairs = 0
    for path, pins in thin:
        distinct = sorted(set(pins))
        for i, first in enumerate(distinct):
            for second in distinct[i + 1:]:
                out.append(f"let m = {MISSING:g}")
                out.append(f"let m = vecmax(abs({_v(first)}-{_v(second)}))")
                out.append(f'echo "thin {path} $&m" >> {ITEMS}')
                pairs += 1
    count = len(nets) + len(mos) + len(mims) + pairs
    # quit keeps batch mode from running the analysis a second time
    out += [f'echo "# end {count}" >> {ITEMS}', "quit", ".endc"]
    return "\n".join(out) + "\n"


# ------------------------------------------------------------ figures

def read_items(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not lines or lines[0] != ["#", "stress", "items"]:
        raise MeasureError(f"{path} does not start with its header")
    if len(lines) < 2 or lines[-1][:2] != ["#", "end"]:
        raise MeasureError(f"{path} is cut short")
    body = lines[1:-1]
    if len(body) != int(lines[-1][2]):
        raise MeasureError(f"{path} holds {len(body)} items, "
                           f"its end line says {lines[-1][2]}")
    items = {"node": [], "vgs": [], "cap": [], "thin": []}
    for words in body:
        kind = words[0]
        width = 4 if kind == "node" else 3
        if kind not in items or len(words) != width:
            raise MeasureError(f"unreadable item: {' '.join(words)}")
        try:
            values = [float(w) for w in words[2:]]
        except ValueError as error:
            raise MeasureError(f"unreadable item: {' '.join(words)}") \
                from error
        if any(value >= MISSING / 2 for value in values):
            raise MeasureError(f"no simulated vector for item: "
                               f"{' '.join(words[:2])}")
        items[kind].append((words[1], *values))
    for kind, found in items.items():
        if not found:
            raise MeasureError(f"{path} has no {kind} items")
    return items


def figures(items):
    nodes, vgs, caps = items["node"], items["vgs"], items["cap"]
    thin = items["thin"]
    pump = [item for item in nodes if PUMP_NODE.match(item[0])]
    if not pump:
        raise MeasureError("no pump node among the items")
    high = max(nodes, key=lambda item: item[1])
    low = min(nodes, key=lambda item: item[2])
    pump_low = min(pump, key=lambda item: item[2])
    gate = max(vgs, key=lambda item: item[1])
    cap = max(caps, key=lambda item: item[1])
    oxide = max(thin, key=lambda item: item[1])
    values = {"vnode_max_v": high[1], "vgs_max_v": gate[1],
              "vcap_max_v": cap[1], "vnode_min_v": low[2],
              "vpump_min_v": pump_low[2], "vthin_max_v": oxide[1]}
    worst = {"vnode_max_v": high[0], "vgs_max_v": gate[0],
             "vcap_max_v": cap[0], "vnode_min_v": low[0],
             "vpump_min_v": pump_low[0], "vthin_max_v": oxide[0]}
    return values, worst


def main(argv):
    if len(argv) >= 3 and argv[1] == "probes":
        texts = []
        for name in argv[2:]:
            with open(name) as handle:
                texts.append(handle.read())
        line = ("* Generated by 'make probes' "
                "(python3 -m metboost.stress probes) from spice/*.spice; "
                "do not edit")
        try:
            sys.stdout.write(probe_deck(read_subcircuits(texts), line))
        except MeasureError as error:
            print(f"stress: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) in (2, 3) and argv[1] == "figures":
        folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("stress: SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        try:
            values, worst = figures(read_items(os.path.join(folder, ITEMS)))
            print_figures(values)
        except MeasureError as error:
            print(f"stress: {error}", file=sys.stderr)
            return 1
        for name, where in worst.items():
            print(f"worst {name.removesuffix('_v')} at {where}")
        return 0
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
