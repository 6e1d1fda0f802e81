# metboost

metboost is a regulated 7.5 V charge pump for the SKY130 process. It runs
from a 1.62 V to 1.98 V supply over -40 C to 105 C and delivers 20 uA into
the gate drive of an on-chip NMOS load switch at every corner. Two
interleaved eight-stage Dickson chains with boosted transfer gates are
clocked by a four-phase non-overlapping clock generator. A compensated
res_xhigh_po divider feeds a hysteretic comparator that gates the clock in
skip mode, and a cascoded level-shifting stage pulls VHV back to VDD at
power-down. Every circuit is a hand-written SPICE subcircuit on the kit's
devices, and the control logic is SystemVerilog mapped to sky130_fd_sc_hd.

## Block diagram

```
             +-----------+  pclk  +-----------+ ph1..ph4 +--------------------+
  clk ------>| pump_ctrl |------->| clock_gen |--------->| pump_chain         |
  en  ------>| (logic)   |  park  | 4 phases, |          | 2 x (8 stages +    |---+--> vhv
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

RESULTS_TABLE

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
| `make test`       | rebuilds the generated netlists, runs the pytest cases and `signoff run` on every configuration in `signoff/`, and prints the pending list |

`.ci/run` calls `make test`. While working on one bench at one corner, use
`signoff sim signoff/metboost.toml BENCH --corner tt --samples 0`.

## Layout of the repository

| Folder      | Contents |
|-------------|----------|
| `spice/`    | one subcircuit a file; `pump_ctrl.spice` is generated from `rtl/` |
| `rtl/`      | the control logic in SystemVerilog |
| `scripts/`  | Yosys and OpenROAD scripts that map the logic to standard cells |
| `benches/`  | whole-circuit testbenches; `benches/blocks/` holds the block benches |
| `metboost/` | waveform measurements, stress probes and plots in Python |
| `tests/`    | pytest cases; `tests/cases/` holds inputs written for them |
| `signoff/`  | the sign-off configuration, the locked limits and the pending list |
| `doc/`      | error budget, design review and design notes |
