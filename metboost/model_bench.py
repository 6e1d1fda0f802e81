# ----------------------------------------------------------------------
# metboost/model_bench.py
# Stage benches, model figures and transistor agreement
# ----------------------------------------------------------------------
"""Command benches of the pump model, run by signoff at each corner.

    python3 -m metboost.model_bench stage       model figures, and the drawn chain's drive
    python3 -m metboost.model_bench agreement   model figures, and the whole circuit at 20 uA
    python3 -m metboost.model_bench grid        model figures alone, for the sweep

The stage deck runs the schematic stages, whose netlists carry no wiring.
The strays on each stage's boosted gate are read from the extracted
pump_chain in $SIGNOFF_NETLIST and written into the stages that the deck
runs. The strays of each pump node and phase net are read from the same
netlist and added by the model, and the top cell's wire estimates come
from spice/metboost.spice. Every mode measures the comparator's delay
and hysteresis at its corner for the ripple figures.
"""

import re
import sys
from pathlib import Path

import numpy as np

from metboost import measure, model, noise, spice
from metboost.benchdata import read_table
from metboost.measure import MeasureError

STAGE_DECK = Path("benches/model/stage.sp")
REGULATION_DECK = Path("benches/model/regulation.sp")
COMPARATOR_DECK = Path("benches/blocks/comparator_delay.sp")
DRIVE_DECK = Path("benches/blocks/pump_drive.sp")
TOP_CELL = Path("spice/metboost.spice")

# Schematic stages that the stage deck runs, written with the boost-path
# strays of the drawn chain under the same names
STAGE_CELLS = {"pump_stage_single": Path("spice/pump_stage_single.spice"),
               "pump_stage": Path("spice/pump_stage.spice"),
               "pump_output": Path("spice/pump_output.spice")}
DRAWN_STAGES = "stages_drawn.spice"

# Fixture levels of the stage deck. The first run holds each path at the
# levels below, and the second at the levels where the first run's lines
# give the currents a chain carries in use (AIM_LOW_A and AIM_HIGH_A).
BASE_V = 4.0
ONE_STAGE_K = (0.2, 0.5)
TWO_STAGE_K = (0.55, 1.2)
AIM_LOW_A = 0.4 * model.HEADROOM_LOAD_A
AIM_HIGH_A = 0.8 * model.HEADROOM_LOAD_A
LEVEL_FLOOR = 0.05
STATIC_VHV = 7.0
OVER_VHV = 7.9
PUMP_SLOPE = 1.0 / 20e-9
NODE_SLOPE = 0.2 / 20e-9
WINDOW = (0.6e-6, 1.0e-6)
METER_F = 1e-9
MIN_FIXTURE_A = 1e-6

# Phase loads of the generator in the stage deck: eight pump units of
# 1.74 pF on each pump phase, and nine boost stacks on each boost phase,
# each taking about 33 fF of charge a volt in operation.
LOAD_PUMP_F = 8 * 1.74e-12
LOAD_BOOST_F = 9 * 33e-15

# Stages 1 to 4 take single MIM units, 5 to 8 series pairs.
SINGLE_STAGES = 4
PHASES = ("ph1", "ph2", "ph3", "ph4")
BOOST_PHASE = {"ph1": "ph4", "ph2": "ph3"}
FIXED_NETS = ("vss", "vdd", "vhv")
BOOST_NODE = re.compile(r"x[ab][1-8o]_(gate|bmid\d?)")
SCHEMATIC_NET = re.compile(r"[ab][1-8]|x[ab][1-8o]_(gate|bmid\d?|pmid)")
TRANSFER_W = 10.0
LOAD_OHM = 375e3

_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


# ------------------------------------------------------------ netlist capacitors
def spice_number(word):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnum]?)\w*",
                         word.lower())
    if not match:
        raise MeasureError(f"{word} is no SPICE number")
    return float(match.group(1)) * _SUFFIX.get(match.group(2), 1.0)


def subckt_capacitors(path, cell):
    """Two-terminal capacitors of one subcircuit, as (a, b, farads)."""
    inside, caps, seen = False, [], False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            inside, seen = True, True
            continue
        if head == ".ends":
            inside = False
            continue
        if inside and head.startswith("c") and len(words) >= 4:
            caps.append((words[1], words[2], spice_number(words[3])))
    if not seen:
        raise MeasureError(f"{path} defines no {cell}")
    return caps


def subckt_devices(path, cell):
    """Kit devices of one subcircuit, as (terminals, model, width)."""
    inside, devices, seen = False, [], False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            inside, seen = True, True
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or not head.startswith("x"):
            continue
        kit = [i for i, word in enumerate(words) if word.startswith("sky130")]
        if not kit:
            continue
        width = 0.0
        for word in words[kit[0] + 1:]:
            if word.lower().startswith("w="):
                width = spice_number(word[2:])
        devices.append((words[1:kit[0]], words[kit[0]], width))
    if not seen:
        raise MeasureError(f"{path} defines no {cell}")
    return devices


def chain_names(netlist):
    """Schematic names of the drawn chain's nets, found from its devices.

    Where the layout does not match the schematic, as under a planted
    schematic fault, the extracted nets keep names of the layout's own, so
    each chain is followed from VDD through its 10 um transfer devices,
    whose body is their input, and its MIM units.
    """
    transfers, mims = [], {}
    for terminals, kit, width in subckt_devices(netlist, "pump_chain"):
        if "nfet" in kit and len(terminals) == 4 \
                and abs(width - TRANSFER_W) < 1e-3:
            drain, gate, source, body = terminals
            transfers.append((body, source if drain == body else drain,
                              gate))
        elif "cap_mim" in kit and len(terminals) == 2:
            a, b = terminals
            mims.setdefault(a, []).append(b)
            mims.setdefault(b, []).append(a)

    def after(net, skip=()):
        found = [other for other in mims.get(net, []) if other not in skip]
        if len(found) != 1:
            raise MeasureError(f"the drawn chain's net {net} has "
                               f"{len(found)} MIM units where one is drawn")
        return found[0]

    names = {}
    starts = [t for t in transfers if t[0] == "vdd"]
    if len(starts) != 2:
        raise MeasureError(f"the drawn chain has {len(starts)} transfer "
                           f"devices fed from vdd, not 2")
    for start in starts:
        chain = "a" if after(start[1]) == "ph1" else "b"
        current = start
        for stage in range(1, model.STAGES + 1):
            _, out, gate = current
            names[out] = f"{chain}{stage}"
            names[gate] = f"x{chain}{stage}_gate"
            if stage > SINGLE_STAGES:
                names[after(out)] = f"x{chain}{stage}_pmid"
                names[after(gate)] = f"x{chain}{stage}_bmid"
            following = [t for t in transfers if t[0] == out]
            if len(following) != 1:
                raise MeasureError(f"stage {stage} of the drawn chain feeds "
                                   f"{len(following)} transfer devices")
            current = following[0]
        _, out, gate = current
        if out != "vhv":
            raise MeasureError("the drawn chain's output stage does not "
                               "reach vhv")
        middle = after(gate)
        names[gate] = f"x{chain}o_gate"
        names[middle] = f"x{chain}o_bmid2"
        names[after(middle, skip=(gate,))] = f"x{chain}o_bmid1"
    for net, name in names.items():
        if SCHEMATIC_NET.fullmatch(net) and net != name:
            raise MeasureError(f"the drawn chain's net {net} sits where "
                               f"the schematic has {name}")
    return names


def chain_capacitors(netlist):
    """The chain's capacitors under the schematic's net names."""
    names = chain_names(netlist)
    return [(names.get(a, a), names.get(b, b), value)
            for a, b, value in subckt_capacitors(netlist, "pump_chain")]


def own_phase(chain, stage):
    odd = stage % 2 == 1
    if chain == "a":
        return "ph1" if odd else "ph2"
    return "ph2" if odd else "ph1"


def chain_strays(netlist):
    """Extracted capacitance of every pump node, pair middle and phase net.

    For each chain and stage the result holds the capacitance from the node
    to its own pump phase (single units) or to its pair's middle node, from
    that middle node to the phase, from the middle node to anything else,
    and from the node to anything else. The first two add to the MIM units
    they run beside, and the last two are strays. Couplings to a boosted
    gate or a boost middle node are left to boost_strays.
    """
    caps = chain_capacitors(netlist)
    shape = (2, model.STAGES)
    found = {key: np.zeros(shape) for key in
             ("node_phase", "node_middle", "middle_phase", "middle_stray",
              "node_stray")}
    phase = dict.fromkeys(PHASES, 0.0)
    for a, b, value in caps:
        for node, other in ((a, b), (b, a)):
            if node in phase and (other in FIXED_NETS or other in phase):
                phase[node] += value
            match = re.fullmatch(r"(x?)([ab])(\d)(_pmid)?", node)
            if not match or bool(match.group(1)) != bool(match.group(4)):
                continue
            if BOOST_NODE.fullmatch(other):
                continue
            chain = "ab".index(match.group(2))
            stage = int(match.group(3))
            pump = own_phase(match.group(2), stage)
            middle = f"x{match.group(2)}{stage}_pmid"
            index = (chain, stage - 1)
            if match.group(4):
                key = "middle_phase" if other == pump else \
                    "node_middle" if other == node[1:3] else "middle_stray"
                if key != "node_middle":
                    found[key][index] += value
            elif other == pump:
                found["node_phase"][index] += value
            elif other == middle:
                found["node_middle"][index] += value
            else:
                found["node_stray"][index] += value
    found["phase"] = phase
    found["count"] = len(caps)
    return found


def top_wire_estimates(path=TOP_CELL):
    """The top cell's estimated wire loads on the phase nets."""
    phase = dict.fromkeys(PHASES, 0.0)
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0].lower().startswith("cw_") \
                and words[1] in phase:
            phase[words[1]] += spice_number(words[3])
    return phase


def _stage_pins(chain, stage):
    """Extracted net names of one stage against its subcircuit's nodes."""
    if stage > model.STAGES:
        boost = "ph4" if chain == "a" else "ph3"
        own = {f"x{chain}o_gate": "gate", f"x{chain}o_bmid1": "bmid1",
               f"x{chain}o_bmid2": "bmid2"}
        pins = {f"{chain}{model.STAGES}": "in", "vhv": "out", boost: "boost",
                "vss": "vss"}
        return "pump_output", own, pins
    pump = own_phase(chain, stage)
    cell = "pump_stage_single" if stage <= SINGLE_STAGES else "pump_stage"
    own = {f"x{chain}{stage}_gate": "gate"}
    if cell == "pump_stage":
        own[f"x{chain}{stage}_bmid"] = "bmid"
    pins = {f"{chain}{stage - 1}": "in", f"{chain}{stage}": "out",
            f"x{chain}{stage}_pmid": "pmid", pump: "pump",
            BOOST_PHASE[pump]: "boost", "vdd": "vdd", "vss": "vss"}
    return cell, own, pins


def boost_strays(netlist):
    """Mean extracted capacitance on the boost path of each stage cell.

    Every coupling of a boosted gate or a boost middle node is given to the
    stage that owns that node, between the subcircuit's own nodes. A
    coupling to a net that the subcircuit does not carry, such as another
    stage's gate or the other pump phase, goes to vss. Stage 1 takes VDD as
    its input and is left out of the mean of the single stages.
    """
    caps = chain_capacitors(netlist)
    totals = {cell: {} for cell in STAGE_CELLS}
    counts = dict.fromkeys(STAGE_CELLS, 0)
    for chain in "ab":
        for stage in range(2, model.STAGES + 2):
            cell, own, pins = _stage_pins(chain, stage)
            found = set()
            for a, b, value in caps:
                if a not in own and b not in own:
                    continue
                ends = []
                for net in (a, b):
                    ends.append(own.get(net) or pins.get(net, "vss"))
                    if net in own:
                        found.add(net)
                if ends[0] == ends[1]:
                    continue
                key = tuple(sorted(ends))
                totals[cell][key] = totals[cell].get(key, 0.0) + value
            missing = sorted(set(own) - found)
            if missing:
                raise MeasureError(f"pump_chain carries no extracted "
                                   f"capacitance on {', '.join(missing)}")
            counts[cell] += 1
    return {cell: {key: value / counts[cell] for key, value in pairs.items()}
            for cell, pairs in totals.items()}


def subckt_text(path, cell):
    """The lines of one subcircuit, from .subckt to .ends."""
    lines, inside = [], False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        if inside:
            lines.append(line)
            if words[:1] == [".ends"]:
                return lines
    raise MeasureError(f"{path} holds no complete subcircuit {cell}")


def drawn_stages(strays):
    """The schematic stage cells with their boost-path strays added."""
    text = []
    for cell, path in STAGE_CELLS.items():
        lines = subckt_text(path, cell)
        extra = ["* Boost-path strays of the drawn chain, mean of its stages"]
        for number, ((a, b), value) in enumerate(sorted(strays[cell].items())):
            extra.append(f"cdrawn{number} {a} {b} {value:.6g}")
        text.extend(lines[:-1] + extra + lines[-1:] + [""])
    return "\n".join(text)


# ------------------------------------------------------------ stage deck
STAGE_FIGURES = ("i_cs_single", "i_cs_pair", "i_node_single", "i_node_pair",
                 "q_one_a_0", "q_one_a_1", "q_one_b_0", "q_one_b_1",
                 "q_two_a_0", "q_two_a_1", "q_two_b_0", "q_two_b_1",
                 "i_vhv_static", "i_comparator_high", "i_comparator_low",
                 "i_discharge", "want_high", "want_low")


def stage_params(strays, wires):
    params = {"vbase": BASE_V, "vhv_static": STATIC_VHV, "vhv_over": OVER_VHV,
              "cload_pump": LOAD_PUMP_F, "cload_boost": LOAD_BOOST_F,
              "k1_a": ONE_STAGE_K[0], "k1_b": ONE_STAGE_K[1],
              "k2_a": TWO_STAGE_K[0], "k2_b": TWO_STAGE_K[1]}
    for name in PHASES:
        params[f"c{name}_ext"] = strays["phase"][name] + wires[name]
    return params


def read_stage(folder, log_text, vdd, params):
    """Single-stage figures from the stage deck's log and waveforms."""
    raw = spice.values(log_text, STAGE_FIGURES)
    if raw["want_high"] < 0.9 * vdd or raw["want_low"] > 0.1 * vdd:
        raise MeasureError("the comparator fixture does not switch with VHV")
    figures = {}
    figures["cs_single_f"] = abs(raw["i_cs_single"]) / PUMP_SLOPE
    figures["cs_pair_f"] = abs(raw["i_cs_pair"]) / PUMP_SLOPE
    figures["cj_single_f"] = abs(raw["i_node_single"]) / NODE_SLOPE \
        - figures["cs_single_f"]
    figures["cj_pair_f"] = abs(raw["i_node_pair"]) / NODE_SLOPE \
        - figures["cs_pair_f"]

    c_fix = figures["cs_pair_f"] + figures["cj_pair_f"]
    levels = ((params.get("k1_a", ONE_STAGE_K[0]),
               params.get("k1_b", ONE_STAGE_K[1])),
              (params.get("k2_a", TWO_STAGE_K[0]),
               params.get("k2_b", TWO_STAGE_K[1])))
    figures.update(path_fits(raw, vdd, figures["cs_pair_f"], c_fix, levels))

    cols = read_table(Path(folder) / "stage.txt",
                      ["time", "v(ld1)", "v(ld2)", "v(ld3)", "v(ld4)",
                       "v(qdrv)", "v(qbst)", "v(qbso)"])
    t = cols["time"]
    start, stop = WINDOW
    cycles = (stop - start) * model.CLOCK_HZ

    # Transfer duty, the share of time the boost phase is high
    boost_high = (cols["v(ld4)"] > 0.5 * vdd).astype(float)
    figures["transfer_duty"] = measure.time_mean(t, boost_high, start, stop)

    # Charge a cycle from the supply of logic and drivers, less its loads
    def charge(name):
        column = cols[f"v({name})"]
        return (np.interp(stop, t, column) - np.interp(start, t, column)) \
            * METER_F / cycles

    loads = 0.0
    for k, capacitance in enumerate(_phase_loads(params), start=1):
        loads += capacitance * measure.swing(t, cols[f"v(ld{k})"],
                                             start, stop)
    figures["q_driver_c"] = charge("qdrv") - loads
    figures["q_boost_stage_c"] = charge("qbst")
    figures["q_boost_out_c"] = charge("qbso")

    figures["i_vhv_static_a"] = abs(raw["i_vhv_static"]) \
        * model.TARGET_V / STATIC_VHV
    figures["i_comparator_high_a"] = abs(raw["i_comparator_high"])
    figures["i_comparator_low_a"] = abs(raw["i_comparator_low"])
    figures["i_discharge_a"] = abs(raw["i_discharge"])
    for name, value in figures.items():
        measure.finite(value, name)
    for name in ("cs_single_f", "cs_pair_f", "q_driver_c"):
        if figures[name] <= 0:
            raise MeasureError(f"{name} is not positive")
    return figures


def path_fits(raw, vdd, cs, c_node, levels=(ONE_STAGE_K, TWO_STAGE_K)):
    """Stage and output-stage figures from the two fixture paths.

    Each path, one stage or two stages ahead of the output stage, is held
    at two levels, and the lower level draws the larger current. A line
    through the two points gives the path's resistance and open-circuit
    gain. Where a path no longer drives its upper level by 1 uA, or two
    stages read less resistance than one, the lines mean nothing, so the
    resistance is taken as that of charge sharing alone and the gain from
    the lower level. That reads the gain low, and stage_fit_valid is 0.
    """
    window = WINDOW[1] - WINDOW[0]
    sharing = 1 / (model.CLOCK_HZ * c_node)

    def current(name):
        return (raw[f"{name}_1"] - raw[f"{name}_0"]) * METER_F / window

    paths = []
    for k, name, stages in ((levels[0], "q_one", 1),
                            (levels[1], "q_two", 2)):
        v_a, v_b = BASE_V + k[0] * vdd, BASE_V + k[1] * vdd
        paths.append((v_a, v_b, current(f"{name}_a"), current(f"{name}_b"),
                      stages))
    valid = all(i_a > i_b > MIN_FIXTURE_A for _, _, i_a, i_b, _ in paths)
    if valid:
        lines = [((v_b - v_a) / (i_a - i_b), v_a, i_a)
                 for v_a, v_b, i_a, i_b, _ in paths]
        valid = lines[1][0] > lines[0][0]
    if not valid:
        lines = [(stages * sharing, v_a, max(i_a, 0.0))
                 for v_a, _, i_a, _, stages in paths]
    (r_one, v_one, i_one), (r_two, v_two, i_two) = lines
    g_one = v_one + i_one * r_one - BASE_V
    g_two = v_two + i_two * r_two - BASE_V

    # Each stage adds charge sharing through Cs and its strays, 1 / (f C),
    # and whatever its transfer device leaves unsettled, Ron / D.
    fits = {"stage_fit_valid": 1.0 if valid else 0.0,
            "r_one_ohm": r_one, "g_one_v": g_one,
            "r_two_ohm": r_two, "g_two_v": g_two}
    fits["r_stage_ohm"] = r_two - r_one
    fits["ron_stage_ohm"] = fits["r_stage_ohm"] - sharing
    fits["ron_out_ohm"] = r_one - fits["r_stage_ohm"]
    fits["stage_gain_v"] = g_two - g_one
    fits["vt_stage_v"] = vdd * cs / c_node - fits["stage_gain_v"]
    fits["vt_out_v"] = fits["stage_gain_v"] - g_one
    return fits


def aimed_levels(stage, vdd):
    """Held levels at which each path's line carries AIM_LOW_A, and the
    larger of AIM_HIGH_A and a chain's share of the drive at 7.2 V.

    The line of a path is straight only near the current it was fitted at.
    The boost-path strays of the drawn chain leave the transfer with little
    overdrive at ss_cold, and the first run's upper levels then draw 2 to
    3 uA, near the cut-off of the transfer, where the line reads the gain
    and the resistance far too low. A path too weak for the aimed current
    is held LEVEL_FLOOR over its input and halfway from there to where its
    line carries nothing. The currents that the lines give at the chosen
    levels are returned with them.
    """
    r_one, g_one = stage["r_one_ohm"], stage["g_one_v"]
    r_two, g_two = stage["r_two_ohm"], stage["g_two_v"]
    r_stage = r_two - r_one
    open_v = vdd + (model.STAGES - 1) * (g_two - g_one) + g_one
    chain_r = r_one + (model.STAGES - 1) * r_stage
    drive = (open_v - model.SPEC_LOW_V) / chain_r if chain_r > 0 else 0.0
    high = max(AIM_HIGH_A, drive)
    levels, aimed = {}, {"high": [], "low": []}
    for name, r, g in (("k1", r_one, g_one), ("k2", r_two, g_two)):
        empty = g / vdd
        if not (r > 0 and empty > 2 * LEVEL_FLOOR):
            raise MeasureError(f"the stage path {name} has no line to aim "
                               f"at (gain {g:.3g} V, {r:.3g} Ohm)")
        upper = (g - high * r) / vdd
        lower = (g - AIM_LOW_A * r) / vdd
        if upper < LEVEL_FLOOR:
            upper = LEVEL_FLOOR
            lower = max(lower, (LEVEL_FLOOR + empty) / 2)
        levels[f"{name}_a"], levels[f"{name}_b"] = upper, lower
        aimed["high"].append((g - upper * vdd) / r)
        aimed["low"].append((g - lower * vdd) / r)
    return levels, min(aimed["high"]), max(aimed["low"])


def _phase_loads(params):
    return [params["cload_pump"] + params["cph1_ext"],
            params["cload_pump"] + params["cph2_ext"],
            params["cload_boost"] + params["cph3_ext"],
            params["cload_boost"] + params["cph4_ext"]]


# ------------------------------------------------------------ model
def build_pump(stage, strays, wires, vdd, comparator):
    """Both chains from the stage figures and the extracted strays."""
    single = np.arange(model.STAGES) < SINGLE_STAGES
    for name in ("cj_single_f", "cj_pair_f"):
        if stage[name] < 0:
            raise model.ModelError(
                f"{name} reads {stage[name] * 1e15:.1f} fF, so the node "
                f"fixture took less charge than the pump capacitor alone")

    # Single units take the node-to-phase coupling in parallel. A pair is
    # a T of its two units, each twice the pair, with the extracted
    # coupling beside each unit and the middle node's stray in the foot.
    unit = 2 * stage["cs_pair_f"]
    top = unit + strays["node_middle"]
    bottom = unit + strays["middle_phase"]
    foot = strays["middle_stray"]
    total = top + bottom + foot
    pair_cs = top * bottom / total
    pair_stray = top * foot / total
    single_cs = stage["cs_single_f"] + strays["node_phase"]
    cs_chain = np.where(single, single_cs, pair_cs)
    junction = np.where(single, stage["cj_single_f"], stage["cj_pair_f"])
    cb_chain = junction + strays["node_stray"] \
        + np.where(single, 0.0, pair_stray)
    cs = cs_chain.sum(axis=0)
    cb = cb_chain.sum(axis=0)

    pump = model.Pump(vdd=vdd, cs=cs, cb=cb,
                      ron_stage=stage["ron_stage_ohm"] / 2,
                      ron_out=stage["ron_out_ohm"] / 2,
                      vt_stage=stage["vt_stage_v"],
                      vt_out=stage["vt_out_v"],
                      i_static_vdd=stage["i_discharge_a"],
                      i_comparator_on=stage["i_comparator_high_a"],
                      i_comparator_off=stage["i_comparator_low_a"],
                      i_static_vhv=stage["i_vhv_static_a"],
                      delay=comparator["delay_fall_ns"] * 1e-9,
                      hysteresis=comparator["hyst_mv"] * 1e-3)

    # Charge a running cycle costs beyond the pumped charge
    node_charge = float(np.sum(cb * vdd * pump.alpha()))
    middle_swing = vdd * bottom / total
    middle_charge = float(np.sum(np.where(single, 0.0, foot * middle_swing)))
    phase_charge = sum(strays["phase"][p] + wires[p] for p in PHASES) * vdd
    boost_charge = 2 * (model.STAGES * stage["q_boost_stage_c"]
                        + stage["q_boost_out_c"])
    pump.q_cycle = (stage["q_driver_c"] + node_charge + phase_charge
                    + middle_charge + boost_charge)
    parts = {"q_nodes_pc": node_charge, "q_phases_pc": phase_charge,
             "q_middles_pc": middle_charge, "q_boost_pc": boost_charge,
             "q_driver_pc": stage["q_driver_c"]}
    return pump, {k: v * 1e12 for k, v in parts.items()}


def model_figures(pump):
    load = model.LOAD_A
    high, low = pump.window_v(load)
    return {
        "vopen_31ua_v": pump.open_loop_v(model.HEADROOM_LOAD_A),
        "headroom_31ua_v": pump.headroom_v(),
        "drive_72_ua": pump.drive_a(model.SPEC_LOW_V) * 1e6,
        "skip_duty": pump.duty(load),
        "idd_model_ua": pump.supply_current(load) * 1e6,
        "efficiency_model_pct": pump.efficiency_pct(load),
        "packet_mv": pump.packet_v() * 1e3,
        "ripple_model_mv": pump.ripple_v(load, noise=False) * 1e3,
        "noise_vhv_uv": pump.noise_vhv * 1e6,
        "ripple_noise_estimate_mv": pump.ripple_v(load) * 1e3,
        "vhv_max_noise_estimate_v": high,
        "vhv_min_noise_estimate_v": low,
    }


def stage_run(corner, comparator):
    strays = chain_strays(corner.netlist)
    if strays["count"] == 0:
        raise MeasureError("pump_chain carries no extracted capacitors")
    stages = drawn_stages(boost_strays(corner.netlist))
    (corner.folder / DRAWN_STAGES).write_text(stages)
    wires = top_wire_estimates()
    params = stage_params(strays, wires)
    log = spice.run(corner, "stage_first", STAGE_DECK.read_text(), params)
    first = read_stage(corner.folder, log, corner.vdd, params)
    levels, aim_high, aim_low = aimed_levels(first, corner.vdd)
    params.update(levels)
    log = spice.run(corner, "stage", STAGE_DECK.read_text(), params)
    stage = read_stage(corner.folder, log, corner.vdd, params)
    stage["aim_high_a"], stage["aim_low_a"] = aim_high, aim_low
    pump, parts = build_pump(stage, strays, wires, corner.vdd, comparator)
    pump.noise_vhv = noise.figures(corner)["noise_total_vhv_uv"] * 1e-6
    model.save(pump, corner.folder / "pump.json")
    return stage, pump, parts


# ------------------------------------------------------------ block decks
COMPARATOR_FIGURES = ("delay_fall_ns", "delay_rise_ns", "hyst_mv")
DRIVE_FIGURES = ("iout_ua", "idd_ua")


def deck_body(path):
    """A block bench without its title line, its .end and its cell
    includes, which $SIGNOFF_NETLIST replaces."""
    lines = Path(path).read_text().splitlines()
    body = [line for line in lines[1:]
            if line.strip().lower() != ".end"
            and not re.match(r"\s*\.include\s+\"?spice/", line, re.I)]
    return "\n".join(body) + "\n"


def comparator_run(corner):
    """Delay on the falling tap, delay on a step and hysteresis, from the
    comparator_delay bench at this corner."""
    log = spice.run(corner, "comparator", deck_body(COMPARATOR_DECK))
    figures = spice.values(log, COMPARATOR_FIGURES)
    for name, value in figures.items():
        if value <= 0:
            raise MeasureError(f"the comparator bench reads {name} = "
                               f"{value:.4g}, which is no measurement")
    return figures


def chain_drive(corner):
    """Output current of the drawn chain and the clock generator into
    7.2 V, from the pump_drive bench at this corner."""
    log = spice.run(corner, "pump_drive", deck_body(DRIVE_DECK))
    figures = spice.values(log, DRIVE_FIGURES)
    if figures["iout_ua"] <= 0:
        raise MeasureError(f"the drawn chain drives {figures['iout_ua']:.4g}"
                           f" uA into 7.2 V")
    return figures


# ------------------------------------------------------------ transistors
def transistor_idd(corner):
    """Supply current of the whole circuit at 20 uA over whole skip cycles."""
    spice.run(corner, "regulation", REGULATION_DECK.read_text(),
              {"rload": LOAD_OHM}, minutes=25)
    cols = read_table(corner.folder / "regulation.txt",
                      ["time", "v(vhv)", "v(vdd)", "v(en)", "i(vidd)",
                       "i(viload)"])
    t = cols["time"]
    t_en = measure.crossing(t, cols["v(en)"], 0.5 * corner.vdd, rising=True)
    start, stop = t_en + 2.5e-6, t_en + 4.5e-6
    idd, span = measure.cycle_mean(t, cols["i(vidd)"], cols["v(vhv)"],
                                   start, stop)
    iload = measure.time_mean(t, cols["i(viload)"], start, stop)
    return {"idd_transistor_ua": idd * 1e6, "iload_ua": iload * 1e6,
            "idd_span_us": span * 1e6}


def switching_parts(pump, measured):
    """Supply current less the pumped charge, Idd - (n + 1)(Iload + Idiv),
    of the model and of the whole circuit, with the divider's current of
    the stage deck in both."""
    pumped = pump.stages + 1
    divider = pump.i_static_vhv * 1e6
    model_ua = pump.supply_current(model.LOAD_A) * 1e6 \
        - pumped * (model.LOAD_A * 1e6 + divider)
    circuit_ua = measured["idd_transistor_ua"] \
        - pumped * (measured["iload_ua"] + divider)
    return {"idd_switching_model_ua": model_ua,
            "idd_switching_transistor_ua": circuit_ua}


# ------------------------------------------------------------ command line
def main(argv):
    if len(argv) != 2 or argv[1] not in ("stage", "agreement", "grid"):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        corner = spice.Corner()
        comparator = comparator_run(corner)
        stage, pump, parts = stage_run(corner, comparator)
        figures = {
            "cs_stage_pf": float(np.mean(pump.cs)) * 1e12,
            "cb_stage_ff": float(np.mean(pump.cb)) * 1e15,
            "ron_stage_kohm": stage["ron_stage_ohm"] * 1e-3,
            "ron_out_kohm": stage["ron_out_ohm"] * 1e-3,
            "vt_stage_v": stage["vt_stage_v"],
            "vt_out_v": stage["vt_out_v"],
            "transfer_duty": stage["transfer_duty"],
            "stage_fit_valid": stage["stage_fit_valid"],
            "fixture_low_ua": stage["aim_low_a"] * 1e6,
            "fixture_high_ua": stage["aim_high_a"] * 1e6,
            **parts,
            "i_comparator_on_ua": stage["i_comparator_high_a"] * 1e6,
            "i_comparator_off_ua": stage["i_comparator_low_a"] * 1e6,
            "i_discharge_ua": stage["i_discharge_a"] * 1e6,
            "i_static_vhv_ua": stage["i_vhv_static_a"] * 1e6,
            "comparator_delay_fall_ns": comparator["delay_fall_ns"],
            "comparator_delay_rise_ns": comparator["delay_rise_ns"],
            "comparator_hyst_mv": comparator["hyst_mv"],
            **model_figures(pump),
        }
        if argv[1] == "stage":
            drive = chain_drive(corner)
            figures["drive_chain_ua"] = drive["iout_ua"]
            figures["drive_error_pct"] = (
                figures["drive_72_ua"] - drive["iout_ua"]) \
                / drive["iout_ua"] * 100
        if argv[1] == "agreement":
            measured = transistor_idd(corner)
            figures.update(measured)
            figures["idd_error_pct"] = abs(
                figures["idd_model_ua"] - measured["idd_transistor_ua"]) \
                / measured["idd_transistor_ua"] * 100
            figures.update(switching_parts(pump, measured))
        measure.print_figures(figures)
    except (MeasureError, model.ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
