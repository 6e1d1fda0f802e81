.. --------------------------------------------------------------------
.. datasheet.rst
.. Regulated 7.5 V charge pump for SKY130
.. --------------------------------------------------------------------

==================
metboost datasheet
==================

1 Description
=============

metboost is a regulated 7.5 V charge pump for the SKY130 process. It runs
from a 1.62 V to 1.98 V supply over -40 C to 105 C and delivers 20 uA, and
30 uA at 7.2 V or more, into the gate drive of an on-chip NMOS load switch.
Two interleaved eight-stage Dickson chains with boosted transfer gates are
clocked in antiphase by a four-phase non-overlapping clock generator, so
VHV receives a charge packet every half period of the 20 MHz clock. A
compensated res_xhigh_po divider feeds a hysteretic comparator against the
1.2 V reference, and the comparator gates the clock at its edges in skip
mode. A cascoded level-shifting stage pulls VHV to VDD when the pump is
disabled or discharged. A power-on reset holds the logic parked until
the supply is valid. Every circuit is a hand-written SPICE subcircuit on
the kit's devices, and the control logic is SystemVerilog mapped to
sky130_fd_sc_hd. The pump chain is drawn, in 107,790 um2.

Unless a table says otherwise, each figure below comes from the clean-clone
CI run of commit 8f04569 on two cores (``make test``, 2026-12-22), and is one of three
kinds:

* extracted: the whole circuit with the pump chain extracted from its
  layout (capacitance only) and every other block from its schematic with
  estimated wire loads, the regulation bench with the logic's skip flops
  as event-driven models and their supply current from the logic's
  transistors,
* schematic: a block bench on the block's schematic,
* model: the Python model of the pump (metboost/model.py), whose parameters
  come from single-stage benches at the same corner.

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, low R and C)
and ff_hot (ff, 1.98 V, 105 C, high R and C).

2 Block diagram
===============

The blocks and their connections are shown below.

::

                +-----------+  pclk  +-----------+ ph1..ph4 +------------------+
     clk ------>| pump_ctrl |------->| clock_gen |--------->| pump_chain       |
     en  -por-->|  (logic)  |  park  | 4 phases, |          | 2 x (8 stages +  |--+--> vhv
     dis ------>|           |------->| drivers   |          |    output stage) |  |
     ready <----|           |        +-----------+          +------------------+  |
                +-----------+                                                     |
                  ^   |  park, run       +-----------+  gdiv  +-----------+        |
                  |   +----------------->| discharge |------->| divider   |<-------+
                  |                      | VHV -> VDD|<-------| 25 units  |
                  |                      +-----------+  vhv   +-----------+
                  |       want   +------------+    tap             |
                  +--------------| comparator |<-------------------+
                                 | hysteretic |<-- vref 1.2 V, ibias 1 uA
                                 +------------+

3 Pins
======

The top cell metboost has the pins in the table below.

=====  =========  ==============  ====================================================
Pin    Direction  Level           Function
=====  =========  ==============  ====================================================
vdd    supply     1.62 to 1.98 V  supply of every block
vss    supply     0 V             ground and substrate
clk    input      VDD logic       20 MHz clock
en     input      VDD logic       enable, high to run
dis    input      VDD logic       discharge, high stops the pump and pulls VHV to VDD
vref   input      1.2 V           comparator reference, no DC current
ibias  input      1 uA into pin   comparator bias, sunk by an NMOS diode to vss
vhv    output     7.5 V           regulated output
ready  output     VDD logic       high once VHV has first reached regulation
=====  =========  ==============  ====================================================

4 Operating conditions
======================

The figures of section 5 hold under the conditions below.

=================================  =============================================================
Condition                          Range
=================================  =============================================================
Supply VDD                         1.62 V to 1.98 V
Temperature                        -40 C to 105 C
Clock                              20 MHz, 50 % duty, 3 ns edges
Reference vref                     1.2 V through 10 kOhm or less
Bias ibias                         1 uA, flowing by the reset's release if en is tied high (8.3)
Load current                       0 to 20 uA, 30 uA at 7.2 V
Load capacitance                   50 pF
=================================  =============================================================

5 Electrical characteristics
============================

5.1 Regulation
   The regulation bench draws its load through a resistor from a 50 pF
   output, holds VHV at 7.4 V for 2 us after enable and takes its figures
   over 10 us from 1 us after the hold. Its
   skip flops run as event-driven models, and their supply current, taken
   from the logic's transistors at the same corner, is included. The highest and lowest VHV are the mean
   plus or minus 3 sigma of 5 fixed-seed mismatch samples at 0 and 20 uA.
   All figures in the table below are extracted.

   ==========================================  ================  =======  =======  =======
   Figure                                      Limit             tt       ss_cold  ff_hot
   ==========================================  ================  =======  =======  =======
   VHV highest, 0 and 20 uA                    at most 7.8 V     7.710 V  7.704 V  7.724 V
   VHV lowest, 0 and 20 uA                     at least 7.2 V    7.296 V  7.296 V  7.289 V
   VHV lowest with 30 uA at 7.2 V              at least 7.2 V    7.443 V  7.458 V  7.436 V
   Regulation error at 20 uA                   at most 4 %       0.60 %   0.55 %   0.66 %
   Ripple at 20 uA, peak to peak               at most 150 mV    72 mV    48 mV    93 mV
   Efficiency at 20 uA                         at least 15 %     32.9 %   31.4 %   28.8 %
   Supply current at 20 uA                     at most 800 uA    253 uA   294 uA   263 uA
   ==========================================  ================  =======  =======  =======

   The supply current limit applies at tt. With 3 ns clock edges at
   ss_cold and 20 uA, the regulation error is 0.55 % and the ripple
   48 mV, against 4 % and 150 mV in the project's own rows.

5.2 Start-up and power-down
   Start-up runs from a drained chain into 50 pF and 375 kOhm, and
   power-down from regulation at no load into the 50 pF. Power-up ties en
   to the supply, which ramps in 200 ns or in 100 us, with the discharge
   latch, the ready flop and the skip flops started in their adverse
   states, and gives the worse of the two ramps. Its bias is an ideal
   1 uA source that flows into ibias from the start of the ramp, with no
   capacitance added on the pin. All figures in the table below are
   extracted.

   ==========================================  ================  ========  ========  ========
   Figure                                      Limit             tt        ss_cold   ff_hot
   ==========================================  ================  ========  ========  ========
   Enable to 90 % of the VHV step              at most 10 us     3.76 us   7.51 us   2.83 us
   Enable low to VHV under VDD + 0.5 V         at most 5 us      0.85 us   0.82 us   0.99 us
   VHV distance from VDD, disabled             at most 100 mV    0.15 mV   0.36 mV   0.05 mV
   Supply current, disabled                    at most 5 uA      0.19 uA   0.11 uA   0.38 uA
   VDD at 1.62 V to VHV in 7.2 to 7.8 V, en    at most 10 us     4.30 us   8.58 us   3.44 us
   ready before VHV first reaches 7.2 V, en    at most 0.2 V     0.027 V   0.032 V   0.001 V
   ==========================================  ================  ========  ========  ========

   The last two rows are the project's own, with en tied high. The
   disabled supply current is that of the circuit alone, the bench's bias
   source excluded, and is mostly the power-on reset's 0.15 to 0.27 uA.
   Part of it is offset, because the pump nodes, left above VDD when the
   clock stops, are still draining into VHV at the end of the run. VHV
   then sits 0.05 to 0.4 mV above VDD and returns that charge to the
   supply through the pull device of the discharge stage (XMP3) at a few
   tens of nA. Before the reset was added, this made the figure negative
   at tt and ss_cold. A powerdown run at tt without the reset, with the
   bench's source currents printed (2026-12-22), read -12.8 nA into VDD
   over the last 2 us, with VHV 0.16 mV above VDD, 4.3 nA through the
   clock source and under 0.1 nA through each other source.

5.3 Device ratings
   The stress bench starts a drained chain at no load, toggles en during
   the ramp, regulates at 7.8 V and raises dis while running. All figures
   in the table below are extracted.

   ==========================================  ================  =======  =======  =======
   Figure                                      Limit             tt       ss_cold  ff_hot
   ==========================================  ================  =======  =======  =======
   Highest node voltage                        at most 10.5 V    8.73 V   8.72 V   8.92 V
   Largest gate-source voltage                 at most 5.5 V     4.27 V   4.80 V   4.27 V
   Largest voltage across a MIM unit           at most 5.0 V     4.02 V   4.18 V   4.03 V
   Largest voltage across a 1.8 V device       at most 2.1 V     2.04 V   1.85 V   2.32 V
   Lowest pump node                            at least -0.3 V   0.08 mV  0.07 mV  0.09 mV
   ==========================================  ================  =======  =======  =======

   The last two rows are the project's own. The 1.8 V row is not met at
   ff_hot (section 9).

5.4 Blocks
   The block figures in the table below are schematic, except the pump
   drive, which is the extracted chain with its clock generator into VHV
   held at 7.2 V (``signoff run signoff/pump.toml``).

   ==========================================  =================  ========  ========  ========
   Figure                                      Limit              tt        ss_cold   ff_hot
   ==========================================  =================  ========  ========  ========
   Comparator delay, 67 uV/ns ramp             30, 45 and 20 ns   16.3 ns   15.7 ns   18.5 ns
   Comparator delay, 7 mV step                 30, 45 and 20 ns   11.5 ns   11.0 ns   12.7 ns
   Divider tap lag, 0.42 mV/ns ramp            within 20 ns       0.5 ns    -2.9 ns   1.6 ns
   Pump drive at 7.2 V                         at least 31 uA     74.5 uA   37.3 uA   95.8 uA
   pclk edges missed or extra, 3 ns clock      0                  0         0         0
   Power-on reset release, 1 ms ramp           0.75 to 1.55 V     1.14 V    1.45 V    0.77 V
   Power-on reset clear, falling supply                           1.12 V    1.43 V    0.44 V
   Power-on reset supply current                                  0.20 uA   0.15 uA   0.27 uA
   ==========================================  =================  ========  ========  ========

   The pclk row runs the logic's transistors alone with want held high
   for ten clock periods, with a largest step of 0.5 ns, at which a
   reference with a 0.01 ns step agrees. The power-on reset rows come from
   its own bench, and the release row is the project's own.

5.5 Model
   The model holds the pump equation of both chains, the skip-mode duty,
   the supply current at that duty, the ripple and the efficiency. Its
   pump capacitance, node strays, transfer resistance and thresholds come
   from the schematic stages in single-stage benches at the same corner,
   whose stages carry the extracted strays of each boosted gate and boost
   middle node and are held at the currents that a chain carries in use.
   The strays of each pump node and phase net come from the extracted
   chain. The comparator's delay and hysteresis are measured at the same
   corner. The drive at 7.2 V is compared with the pump_drive deck on the
   drawn chain, and the supply current at 20 uA with a short regulation
   run of the whole circuit, both in the same bench (extracted). The
   figures in the table below are model figures unless marked.

   ==========================================  ================  ========  ========  ========
   Figure                                      Limit             tt        ss_cold   ff_hot
   ==========================================  ================  ========  ========  ========
   Pump capacitance a stage, both chains                         3.63 pF   3.23 pF   4.05 pF
   Stray capacitance a pump node, both chains                    305 fF    291 fF    320 fF
   Open-loop VHV at 31 uA                      over 7.2 V        11.71 V   7.75 V    13.49 V
   Drive at 7.2 V                                                76.4 uA   35.9 uA   101.8 uA
   Drive at 7.2 V, drawn chain (pump_drive)                      74.5 uA   37.3 uA   95.8 uA
   Drive against the drawn chain               within 10 %       2.4 %     -3.6 %    6.2 %
   Comparator delay, falling tap, measured                       16.3 ns   15.7 ns   18.5 ns
   Comparator hysteresis, measured                               2.38 mV   1.73 mV   3.25 mV
   Skip duty at 20 uA                                            0.29      0.64      0.21
   Supply current at 20 uA                                       257 uA    317 uA    250 uA
   Supply current at 20 uA, extracted                            254 uA    294 uA    272 uA
   Agreement with the transistors              within 10 %       0.8 %     7.8 %     7.9 %
   Switching part of the supply current                          67 uA     126 uA    62 uA
   Switching part, extracted                                     65 uA     104 uA    83 uA
   Efficiency at 20 uA                                           32.5 %    29.2 %    30.3 %
   Packet at 7.5 V                                               37 mV     17 mV     49 mV
   Ripple at 20 uA, noise estimate included                      76 mV     51 mV     97 mV
   ==========================================  ================  ========  ========  ========

   The switching part of the supply current is Idd - 9 (Iload + Idiv).
   The model's drive at ss_cold was 25 % over the drawn chain's until the
   stage benches carried the strays of the boosted gates (metboost design
   notes, section 6.9). Its switching part still reads 22 % high at
   ss_cold and 26 % low at ff_hot, and that difference is open (section
   9). The headroom over the supply and temperature grid is in section
   7.4.

5.6 Noise
   ngspice has no periodic noise analysis and its devices are silent in
   transient, so the noise of the regulation loop is an estimate from
   .noise at the regulation level, 7.5 V, and at 7.52 V at ff_hot, where
   the comparator settled balanced at 7.5 V. The divider, the comparator's
   front end and the reference's 10 kOhm and 1 pF are referred to VHV over
   the front end's own noise bandwidth of about 30 MHz (design note 2.12).
   The model
   adds six times the rms figure to its ripple and three times it to each
   side of its window. The table below gives the rms estimate at VHV.

   ==========================================  ========  ========  ========
   Figure                                      tt        ss_cold   ff_hot
   ==========================================  ========  ========  ========
   Total noise at VHV, rms (estimate)          1.22 mV   1.07 mV   1.61 mV
   ==========================================  ========  ========  ========

6 Timing
========

6.1 Control logic
   pump_ctrl parks the clock generator, every phase low, whenever en is low
   or dis is high. Park is combinational, so it acts with the clock
   stopped, and the same condition clears both skip flops and ready
   asynchronously. While running, each edge of clk that finds want high is
   passed to pclk, and pclk holds its level at every other edge, so a skip
   never shortens a phase and a burst resumes at the next clock edge after
   want rises. want reaches the flops with no synchroniser. A want edge
   within about 1 ns of a clk edge may be taken at that edge or at the
   next, which moves one pclk edge by half a period and never makes a
   short pulse. ready is set by the first fall of want after run rises,
   which is the first time VHV reaches the upper threshold, and stays high
   until en falls or dis rises. The comparator holds want low while parked
   and at unpark.

   The logic's own testbench runs a reference model against the RTL and
   against the gate netlist, with directed and seeded random sequences of
   en, dis, want and clk (``python3 -m metboost.logic``). The table below
   gives its result.

   ==========================================  ===============
   Run                                         Result
   ==========================================  ===============
   Testbench, RTL, 654369 checks               0 failures
   Testbench, gate netlist, 654369 checks      0 failures
   Reset test, RTL, 840 samples                0 unknown
   Reset test, gate netlist, 840 samples       0 unknown
   ==========================================  ===============

6.2 Logic after the flow
   The kit's stock OpenROAD flow places and routes the logic on
   sky130_fd_sc_hd in a 40 x 40 um die with a 5 % derate, and the result is
   timed one corner at a time (``make flow``). The slow corner is
   ss_n40C_1v60 and the fast corner ff_n40C_1v95, the worst setup and the
   worst hold of the kit's views within the supply and temperature range.
   The table below gives the figures.

   ==========================================  ================  ==========
   Figure                                      Limit             Value
   ==========================================  ================  ==========
   Routing, antenna and DRC violations         none              0
   Setup slack, slow corner                    at least 0 ns     3.497 ns
   Hold slack, slow corner                     at least 0 ns     0.947 ns
   Setup slack, fast corner                    at least 0 ns     4.572 ns
   Hold slack, fast corner                     at least 0 ns     0.258 ns
   ==========================================  ================  ==========

   Both setup figures are set by the 5 ns bound on the asynchronous inputs
   en, dis and want, not by the clock period.

6.3 Start-up and shutdown
   VHV reaches 90 % of its step 3.76 us after enable at tt and 7.51 us at
   ss_cold, and ready rises at the first trip of the comparator after that
   (section 5.2). After en falls or dis rises, VHV is under VDD + 0.5 V
   within 1 us and rests within 1 mV of VDD.

7 Typical curves
================

7.1 Start-up
   The plot below shows VHV from enable at the three corners, from a
   drained chain into 50 pF and 375 kOhm (``make startup-plot``, extracted,
   2026-12-21).

   .. image:: startup.png

7.2 Regulation
   The plot below shows the typical regulation run at 20 uA, with VHV held
   for the first 2 us after enable, and the ph1 phase and pump node A4 in skip mode over
   the last microsecond (``make regulation``, extracted, tt).

   .. image:: regulation_tt.png

7.3 Supply current and efficiency against load
   The plot below gives the supply current and efficiency at tt against
   the load current, from the model and from regulation runs of the whole
   circuit at 5, 10, 20 and 30 uA (``make load-curve``, model and
   extracted, 2026-12-21).

   .. image:: load_curve.png

7.4 Headroom over supply and temperature
   The plot below gives the model's open-loop headroom at 31 uA and its
   efficiency at 20 uA at each process, at 1.62, 1.8 and 1.98 V and at -40,
   27 and 105 C (``make model-sweep``, model, 2026-12-22). The same figures
   are tabled in the generated file model_sweep.rst next to this one. A
   line through the three supplies puts zero headroom at 1.57 V at ss and
   -40 C, 50 mV under the lowest supply.

   .. image:: model_sweep.png

7.5 Layout
   The pump chain is drawn flat in 270 x 399 um (``make layout``). Chain A
   and chain B are mirror images about the four pairs of phase buses in
   the middle, stage by stage, with stage 1 at the top.

   .. image:: pump_chain.png

8 Application notes
===================

8.1 Load-switch gate drive
   VHV feeds the gate driver of an NMOS load switch, and the driver's
   current is the load of the pump. While the switched rail is still low,
   VHV puts up to 7.8 V between the switch's gate and source, more than
   the 5.5 V that the kit's 5 V gate oxides are rated for, so the driver
   must clamp the gate-source voltage of the switch. The clamp's current,
   the switch's gate leakage and any level shifter all count against the
   20 uA, and the 30 uA figure at 7.2 V leaves 10 uA over it. The gate
   capacitance of the switch is part of the 50 pF, and a larger gate slows
   the start-up of section 5.2.

8.2 Turn-on and turn-off
   Raise en with dis low to turn the switch on. VHV reaches 90 % of its
   step within 10 us at every corner, and ready marks the first time it
   reaches regulation, so the load may be connected on ready. With en tied
   high from power-up, this holds only with the bias of section 8.3.
   Drop en, or raise dis, to turn the switch off. VHV then falls under
   VDD + 0.5 V within 5 us and rests at VDD, not at ground. A switch whose
   source sits within a threshold of VDD is then off. A switch on a rail
   lower than VDD keeps VDD on its gate and stays partly on, so it needs
   its own pull to ground.

8.3 Power-up
   A power-on reset holds the logic parked until VDD passes its release
   level, 0.77 to 1.45 V over the corners, so en may be tied high from
   power-up if the 1 uA bias already flows into ibias, with no capacitance
   added on the pin, when VDD passes that level. The flops and ready are
   cleared and the discharge stage starts as after an enable. With that
   bias, on supply ramps of 200 ns and 100 us, VHV is within 7.2 to 7.8 V
   within 10 us of VDD reaching 1.62 V, and ready stays low until then
   (section 5.2). A bias that is still charging capacitance on its pin
   when the reset releases, as the output of an on-chip mirror that comes
   up with VDD may be, can set ready before VHV has risen at the fast
   corners. With such a source, raise en only after the bias has settled.
   The reset draws 0.15 to 0.27 uA, which is part of the shutdown current.
   After a power-down, let VDD fall below 0.4 V before it rises again,
   because at ff_hot the reset clears the logic only under 0.44 V.

8.4 Output loading
   A DC load beyond 30 uA at 7.2 V takes VHV out of regulation at the slow
   corner, and the comparator then runs the pump at full rate. The model
   gives the drive at 7.2 V at every corner in section 5.5.

9 Open items
============

The items below stand open in signoff/pending, which CI prints on every
run.

* The largest voltage across a 1.8 V device reaches 2.32 V at ff_hot
  against the project's own 2.1 V, because the chain pulls the clock phases
  below ground. Four recorded attempts did not bring it under. Hold
  devices on the phases keep them near ground but cost running current
  and gap, and the clock logic still reads 2.25 V, so the row stays open.
* The middle nodes of the series MIM stacks (the pump and boost pairs of
  stages 5 to 8 and the three-unit boost stacks of the output stages)
  have no DC path, and the kit has no MIM leakage model to show where
  they settle on silicon.
* The model's switching part of the supply current differs from the
  transistors' by 22 % at ss_cold and 26 % at ff_hot.
* The default time step flips the kit's skip flops between clock edges now
  and then. The regulation bench runs them as event-driven models, and
  the start-up, power-down and stress benches, which read no ripple, keep
  the kit's cells.
* The divider tap lag misses its own 20 ns at five of the six crossings of
  the operating ranges.
* A 25 us whole-circuit run at ss_cold took 172 CPU-s against its 3 CPU
  minutes on 2026-12-22, where the same run with the kit's cells took
  243 CPU-s, and 614 CPU-s on a slower day (metboost design notes,
  sections 4.12 and 4.13). The budget holds only while the machine is as
  fast as it was that day.
* On a falling supply the power-on reset clears the logic only at 0.44 V
  at ff_hot, so a dip of VDD to between 0.44 and 0.77 V there can leave
  the flops and the discharge latch as the dip left them (section 8.3).
