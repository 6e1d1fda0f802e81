# metboost

metboost is a regulated 7.5 V charge pump for the SKY130 process. It runs
from a 1.62 V to 1.98 V supply over -40 C to 105 C and delivers 20 uA into
the gate drive of an on-chip NMOS load switch at every corner. Two
interleaved eight-stage Dickson chains with boosted transfer gates are
clocked by a four-phase non-overlapping clock generator. A compensated
res_xhigh_po divider feeds a hysteretic comparator that gates the clock in
skip mode, and a cascoded level-shifting stage pulls VHV back to VDD at
power-down. A power-on reset holds the logic parked until the supply is
valid, so en may be tied high where the bias already flows (datasheet
section 8.3). Every circuit is a hand-written SPICE subcircuit on the
kit's devices, and the control logic is SystemVerilog mapped to
sky130_fd_sc_hd.

## Block diagram

```
             +-----------+  pclk  +-----------+ ph1..ph4 +--------------------+
  clk ------>| pump_ctrl |------->| clock_gen |--------->| pump_chain         |
  en  -por-->| (logic)   |  park  | 4 phases, |          | 2 x (8 stages +    |---+--> vhv
  dis ------>|           |------->| drivers   |          |      output stage) |   |
  ready <----|           |        +-----------+          +--------------------+   |
             +-----------+                                                        |
               ^  ^   park, run         +-----------+  gdiv  +-----------+         |
               |  +-------------------->| discharge |------->| divider   |<--------+
               |                        | VHV -> VDD|<-------| 25 units  |
               |                        +-----------+  vhv   +-----------+
               |       want   +------------+     tap             |
               +--------------| comparator |<--------------------+
                              | hysteretic |<-- vref 1.2 V, ibias 1 uA
                              +------------+
```

## Results

The table below gives the worst figure of each row at each corner, from
the clean-clone `make test` runs of commits 8f04569 and 4c598aa on two cores on
2026-12-22 (signoff 1.6c). The datasheet, `doc/datasheet.rst`, gives the same figures with the
blocks' own and the model's. The pump chain is
the netlist extracted from its layout. Every other block is simulated from
its schematic with estimated wire loads, as the specification intends. The regulation rows under mismatch take the mean
plus or minus 3 sigma of 5 fixed-seed samples at 0 and 20 uA. The
regulation bench holds VHV at 7.4 V for the first 2 us after enable and
takes its figures over 10 us from 1 us after the hold. It runs the skip flops of the logic as event-driven models, with
the kit's cells at every pin of an analog block, and adds their supply
current from a transistor run of the logic at the same corner (design
note 4.13). The
corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, low R and C) and
ff_hot (ff, 1.98 V, 105 C, high R and C). Every whole-circuit bench uses
ngspice's default truncation tolerance, which a convergence study against
a tight reference chose (design note 4.6).

| Row | Limit | tt | ss_cold | ff_hot |
|-----|-------|----|---------|--------|
| VHV highest, 0 and 20 uA, mean + 3 sigma of 5 samples | at most 7.8 V | 7.710 V | 7.704 V | 7.724 V |
| VHV lowest, 0 and 20 uA, mean - 3 sigma of 5 samples | at least 7.2 V | 7.296 V | 7.296 V | 7.289 V |
| VHV lowest at 30 uA | at least 7.2 V | 7.443 V | 7.458 V | 7.436 V |
| Regulation error at 20 uA | at most 4 % | 0.60 % | 0.55 % | 0.66 % |
| Ripple at 20 uA | at most 150 mV (60 stretch) | 72 mV | 48 mV | 93 mV |
| Efficiency at 20 uA | at least 15 % (25 at tt stretch) | 32.9 % | 31.4 % | 28.8 % |
| Supply current at 20 uA | at most 800 uA at tt | 253 uA |  |  |
| Enable to 90 % of the step | at most 10 us | 3.76 us | 7.51 us | 2.83 us |
| Enable low to VHV < VDD + 0.5 V | at most 5 us | 0.85 us | 0.82 us | 0.99 us |
| VHV distance from VDD, disabled | at most 100 mV | 0.15 mV | 0.36 mV | 0.05 mV |
| Shutdown supply current | at most 5 uA | 0.19 uA | 0.11 uA | 0.38 uA |
| Highest node, any sequence, VHV at 7.8 V | at most 10.5 V | 8.73 V | 8.72 V | 8.92 V |
| Largest gate-source voltage | at most 5.5 V | 4.27 V | 4.80 V | 4.27 V |
| Largest voltage across a MIM unit | at most 5.0 V | 4.02 V | 4.18 V | 4.03 V |
| Comparator delay, 67 uV/ns ramp | 30 / 45 / 20 ns | 16.3 ns | 15.7 ns | 18.5 ns |
| Comparator delay, 7 mV step | 30 / 45 / 20 ns | 11.5 ns | 11.0 ns | 12.7 ns |
| Divider tap lag, 25 units, 0.42 mV/ns ramp | within +-20 ns | 0.5 ns | -2.9 ns | 1.6 ns |
| Merged divider model lag minus the 25 units' | within +-2 ns | -0.05 ns | 0.39 ns | -0.41 ns |
| Merged divider model DC error minus the 25 units', at VHV | within +-1 mV | 0.13 mV | 0.13 mV | 0.23 mV |
| Largest voltage across a 1.8 V device (own row) | at most 2.1 V | 2.04 V | 1.85 V | 2.32 V |
| Lowest pump node, any sequence (own row) | at least -0.3 V | 0.08 mV | 0.07 mV | 0.09 mV |
| Regulation error at 20 uA, 3 ns clock edges (own row) | at most 4 % |  | 0.55 % |  |
| Ripple at 20 uA, 3 ns clock edges (own row) | at most 150 mV |  | 48 mV |  |
| pclk edges missing or extra, logic alone, 3 ns clock edges (own row) | 0 | 0 | 0 | 0 |
| VDD at 1.62 V to VHV in 7.2 to 7.8 V, en tied high, 200 ns and 100 us ramps (own row) | at most 10 us | 4.30 us | 8.58 us | 3.44 us |
| ready before VHV first reaches 7.2 V, en tied high, both ramps (own row) | at most 0.2 V | 0.027 V | 0.032 V | 0.001 V |
| Power-on reset release, 1 ms ramp (own row) | 0.75 to 1.55 V | 1.14 V | 1.45 V | 0.77 V |

The stretch goals stand at an efficiency of 32.9 % at tt against 25 %
(met) and a ripple of 72, 48 and 93 mV against 60 mV (met at ss_cold
only). The regulation runs read the packets per burst of a tight
reference, where the kit's flops under the default step had added bursts
of four packets (design notes 4.8 and 4.13). The six rows that the specification wants
on the extracted pump are met on it at every corner. The project's own
row on the 1.8 V devices is missed at ff_hot, where the chain pulls the
clock phases below ground, and stands open in `signoff/pending` after four
recorded attempts (design notes 1.16 to 1.19). Hold devices on the four
phases keep them within 0.08 V of ground, but cost 37 to 49 uA of running
current and gap with the chain, and the clock logic still reads 2.25 V at
the bench's tolerance, so they were not kept. With en tied high from
power-up, a power-on reset holds the logic parked until VDD is valid
(design note 3.11), and the powerup rows hold on a 200 ns and a 100 us
supply ramp with every deciding latch started in its adverse state. The
reset adds 22 MOS, so the seeded mismatch samples fall on other devices
than before, and VHV's lowest point under mismatch moved from 7.322 to
7.289 V at its worst. At the six crossings of `make crossings`
(`doc/crossings.rst`, run before the regulation bench took event-driven
skip flops and not run since), every row of the specification on the regulation
and stress benches holds, the 1.8 V row misses at the three with a 1.98 V
supply, and the divider lag misses its own limit at five of them (listed
in `signoff/pending`).

The model (`metboost/model.py`) takes its pump capacitance, strays,
transfer resistance and thresholds from single-stage benches at each
corner, whose stages carry the extracted strays of the boosted gates, and
the strays of the drawn chain's pump nodes from its extraction. It takes
the comparator's delay and hysteresis measured at the same corner, and
adds a noise estimate from `.noise`. Its drive at 7.2 V is within 6.3 %
of the drawn chain's, run in the same bench, and its supply current at
20 uA agrees with a short regulation run of the whole circuit within
7.9 % at every corner (0.8 %, 7.8 % and 7.9 % at tt, ss_cold and ff_hot).
Its switching part of the supply current still reads 22 % high at ss_cold
and 26 % low at ff_hot, and stands open as model_switching_charge. The
logic's own testbench and reset test run in Icarus on the RTL and the gate
netlist with no failure and no unknown output, and the kit's stock OpenROAD flow routes it with no violation. The
planted faults of the model (a boost pair on the pump pin) and of the logic
(park ignoring dis) are both caught.

| Row | Limit | Value |
|-----|-------|-------|
| Model against transistors, supply current at 20 uA (model bench) | within 10 % | 0.8 %, 7.8 %, 7.9 % at tt, ss_cold, ff_hot |
| Model open-loop VHV at 31 uA over 7.2 V (own row) | at least 0 V | 4.51 V, 0.55 V, 6.29 V at tt, ss_cold, ff_hot |
| Model drive at 7.2 V against the drawn chain's (own row) | within 10 % | 2.4 %, -3.6 %, 6.2 % at tt, ss_cold, ff_hot |
| Model stage fit valid (own row) | 1 | 1 at every corner |
| Logic testbench failures, RTL and gate netlist | 0 | 0 |
| Unknown outputs after reset | 0 | 0 |
| Routing, antenna and DRC violations after the flow | 0 | 0 |
| Setup and hold slack, slow corner (ss_n40C_1v60, 5 % derate) | at least 0 ns | 3.497 and 0.947 ns |
| Setup and hold slack, fast corner (ff_n40C_1v95, 5 % derate) | at least 0 ns | 4.572 and 0.258 ns |

A clean-clone `.ci/run` of commit 4c598aa on two of the eight cores
(`taskset -c 0,1`, as on a 2-core CI machine), with an empty HOME and
nothing else running, exited 0 in 61.2 minutes and 110.2 CPU minutes,
against the 85 minutes that CI must keep before the output level and the
negative pump land. On all 8 cores the same commit took 25.4 minutes and
130.1 CPU minutes with the same figures. The powerup bench's six runs
are most of the rise from 32.7 minutes (design note 4.17). On a slower
day the same work, at commit 008f714, took 2.0 to 2.3 times the CPU: 138.7
minutes on two cores, over the 120 minutes that CI has, and 47.1 minutes
on eight (design note 4.18). The regulation run at tt and 20 uA
costs 0.83 of that of commit 23e5b33, measured side by side, against the
0.75 asked, and stands open in `signoff/pending` as regulation_cost
after three attempts (design note 4.13). A 25 us whole-circuit run at
ss_cold took 172 CPU-s against its 3 CPU minutes, but the same work has
run 2.5 times slower on other days, so the budget stays open in
`signoff/pending` as cpu_budget.

`signoff run --release` was run on both configurations on 2026-12-22, on
commit 8f04569, in a clean clone on six of the eight cores beside the
two-core CI run. pump ends in SIGNOFF PASS. metboost ends in SIGNOFF FAIL
on its one open row, thin_oxide (2.32 V at ff_hot), with 42 of its 43
spec items and both planted faults passed. A release admits an open row
only with an out_of_reach entry, and this row has none, because its four
recorded attempts show the phase undershoot within reach in 1.8 V
devices (design notes 1.16 to 1.19).

![Regulation at tt](doc/regulation_tt.png)

The plot shows the typical regulation run at 20 uA (`make regulation`, same
circuit): VHV held at 7.4 V for 2 us after enable and then regulating at
7.5 V, and, over the last microsecond, the ph1 clock phase and pump node
A4 in skip mode.

## Pump chain layout

The pump chain is drawn flat by `layout/pump_chain.py` in 107,790 um2
(270 x 399 um). Chain A and chain B are mirror images about the four pairs
of phase buses in the middle, stage by stage, with stage 1 at the top.
Each transfer and auxiliary device pair sits in its own p-well over its
own deep n-well, and the MIM units lie over the devices. Stages 1 to 4
carry at most 4.2 V and take single MIM units, stages 5 to 8 take series
pairs. The chain passes both DRC decks and LVS in `signoff run
signoff/pump.toml`, which also plants two faults in a copy of the project:
every boost capacitor on the wrong phase, in the drawing and the schematic
alike, which the pump_drive row catches (0.13 uA at ss_cold), and a missing
via from the boost straps to their phase bus, which LVS catches. The table
below gives the output current of the extracted chain with its clock
generator and VHV held at 7.2 V (pump_drive bench, same CI run).

| Corner | Output current | Limit |
|--------|----------------|-------|
| tt | 74.5 uA | at least 31 uA |
| ss_cold | 37.3 uA | at least 31 uA |
| ff_hot | 95.8 uA | at least 31 uA |

![Pump chain layout](doc/pump_chain.png)

Only `SIGNOFF PASS` from `signoff run` is signed off. A row that is not yet
met, or is met only on the schematic where the specification asks for the
extracted pump, stands in `signoff/pending` with its reason, and CI prints
that list on every run.

## Tools

The project needs the sign-off command `signoff`, which runs the benches
at the corners of the locked limits in `signoff/metboost.limits.toml` and
judges every figure. Its last line is the verdict, and only
`SIGNOFF PASS` means signed off (`SIGNOFF OPEN` means that everything that
failed is on the pending list). It also needs ngspice, Yosys, OpenROAD and
the sky130A kit under `$PDK_ROOT`, as installed on the project's machines,
and Python 3 with the packages in `requirements.txt`.

## Commands

Two commands do all the set-up on a fresh machine.

| Command           | What it does |
|-------------------|--------------|
| `make regulation` | the main job: the typical regulation run at 20 uA, and `doc/regulation_tt.png` with VHV, ph1 and pump node A4 |
| `make layout`     | `build/gds/pump_chain.gds` and its picture `doc/pump_chain.png`, from `layout/pump_chain.py` |
| `make crossings`  | outside CI, the regulation, stress and block benches at the six crossings of `benches/crossings.toml`, with logs in `build/crossings` and the figures in `doc/crossings.rst` |
| `make flow`       | the kit's stock OpenROAD flow on the logic into `build/flow`, then its violations and its setup and hold slack at the slow and fast corners |
| `make skip-reference` | outside CI, the skip flops of the logic with a 0.01 ns step at tt and ff_hot, the reference for their flop events |
| `make mixed`      | `spice/pump_ctrl_mixed.spice`, the logic with its skip flops as XSPICE models, and the top cell that places it in `build/` |
| `make logic-bench` | the logic's testbench and reset test in Icarus, on the RTL and the gate netlist |
| `make model-sweep` | outside CI, the model's stage benches at each process over 1.62 to 1.98 V and -40 to 105 C, into `doc/model_sweep.rst` and `doc/model_sweep.png` |
| `make startup-plot` | outside CI, start-up at the three corners into `doc/startup.png` |
| `make load-curve` | outside CI, supply current and efficiency against load at tt from the transistors and the model, into `doc/load_curve.png` |
| `make datasheet-plots` | every plot of the datasheet, from the five targets above and `make regulation` and `make layout` |
| `make test`       | rebuilds the generated netlists, runs the pytest cases and `signoff run` on every configuration in `signoff/`, and prints the pending list |

`.ci/run` calls `make test`. While working on one bench at one corner, use
`signoff sim signoff/metboost.toml BENCH --corner tt --samples 0`.

## Layout of the repository

| Folder      | Contents |
|-------------|----------|
| `spice/`    | one subcircuit a file; `pump_ctrl.spice` is generated from `rtl/`, and `pump_ctrl_mixed.spice` from it |
| `rtl/`      | the control logic in SystemVerilog |
| `scripts/`  | Yosys and OpenROAD scripts that map the logic to standard cells |
| `layout/`   | the klayout.db script that draws the pump chain |
| `flow/`     | the ORFS configuration, constraints and timing script of the logic |
| `benches/`  | whole-circuit testbenches; `benches/blocks/` holds the block benches, `benches/model/` the model's decks |
| `metboost/` | waveform measurements, stress probes, the model, the logic and flow scripts and plots in Python |
| `tests/`    | pytest cases; `tests/logic/` holds the logic's testbenches and `tests/cases/` inputs written for the cases |
| `signoff/`  | the sign-off configuration, the locked limits and the pending list |
| `doc/`      | datasheet, error budget, design review, design notes and crossings |
