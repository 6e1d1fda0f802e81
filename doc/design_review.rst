.. --------------------------------------------------------------------
.. design_review.rst
.. Findings of the plan reviews and the runs that cover them
.. --------------------------------------------------------------------

=======================
metboost design review
=======================

The plan was reviewed before design work began, in passes that were given
only the requirements and the plan and that worked concrete cases through
it. A second round of cases, found by reading the plan and the
specification only, followed after the first circuits existed. Each
finding below is given with its failing case, its severity, the fix taken
and the bench or run that covers it. Unless a row says otherwise, the
figures come from the clean-clone CI run of 2026-12-21, with the pump
chain extracted from its layout and every other block schematic.

1 First review
==============

The findings of the first review are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - A 2 uA comparator with about 120 fF on its output trips 65 to
       130 ns late on the 67 uV/ns tap ramp, and the skip gate then
       waits up to 25 ns for an edge, so the ripple at ff_hot and 20 uA
       reaches 150 to 210 mV.
     - high
     - Comparator biased at up to 10 uA with its positive feedback at
       low-impedance nodes, hysteresis 2.5 mV, and delay limits of 30,
       45 and 20 ns at tt, ss_cold and ff_hot for the real input ramps.
       Ripple counted in whole packets with the edge wait.
     - comparator_delay bench at the two input ramps (16.2, 15.5 and 18.3 ns on the ramp and 11.5, 10.8 and 12.5 ns on the step at tt, ss_cold and ff_hot against 30, 45 and 20 ns); ripple
       row at every corner.
   * - R2
     - With the comparator bias left on, the flops toggled by the bench
       clock and a 375 kOhm load held at VDD, the shutdown current came
       to 7.5 to 11.8 uA against 5 uA.
     - high
     - The comparator bias is cut and the clock is blocked at its first
       gate while parked, and the shutdown figure is taken with no
       resistive load.
     - shutdown_current row at every corner (0.002, -0.029 and 0.063 uA at tt, ss_cold and ff_hot; the first full run read 33.5 uA at ff_hot from clock driver leakage, design note 1.7).
   * - R3
     - One stage cell used for all sixteen positions gives the output
       stage a boost ratio of 0.77, so its gate reaches 10.4 to 10.75 V
       at ff_hot with VHV at 7.8 V, and the chain lacked its ninth
       transfer device.
     - high
     - A separate output cell with a boost pair of 2 x 40 fF (ratio near
       0.5) and nine transfer devices a chain.
     - node_voltage row from the stress bench, which regulates at 7.8 V
       (highest node 8.75, 8.73 and 8.91 V at tt, ss_cold and ff_hot, the boosted output gate).
   * - R4
     - res_xhigh_po units of 0.35 um give +-127 mV at VHV at 3 sigma.
       Wide units would fix that, but their capacitance to substrate
       makes the tap lag by 1 to 4 us, and VHV would overshoot above
       7.8 V at no load.
     - high
     - 0.35 um units, compensation sized against the string's own
       capacitance and the comparator input, and the window budget
       carrying +-127 mV and the substrate term.
     - divider_lag bench on the 25 units (lag 0.5, -2.9 and 1.5 ns at tt, ss_cold and ff_hot; VHV from 7.364 to 7.645 V at 3 sigma of 5 samples); vhv_max and vhv_min rows under
       mismatch.
   * - R5
     - Judged on the schematic pump, which lacks the drawn node strays,
       six rows that the specification wants extracted would read about
       2 points of efficiency high.
     - high
     - Those rows stay in the pending list until the pump chain is drawn
       and extracted, even where their schematic figure is met.
     - signoff/pending.
   * - R6
     - With dis raised while enabled, the divider opened but the clock
       kept running, so the pump ran at full rate into the pull-down
       (about 136 uA) and VHV rested above VDD.
     - low
     - park = !en or dis in the logic, so dis stops the clock too.
     - stress bench, dis raised from 12 to 14 us while regulating.
   * - R7
     - After a long shutdown the upper pump nodes start near 0 V, and the
       first falling clock edge pushes them to about -0.9 V, forward
       biasing each deep n-well to the substrate.
     - low
     - A diode-connected nfet_g5v0d10v5 from VDD on every pump node, and
       the phases parked until enable.
     - stress bench, lowest node printed (no pump node went below 0 V at any corner).
   * - R8
     - The CPU budget left out the fault reruns, the longer decks and the
       serial extraction and flow steps.
     - medium
     - Faults aimed at short benches, the power-down hold cut to 10 us,
       the regulation and powerdown benches started from a held VHV
       (design note 4.9), and the run time of the whole CI measured and
       recorded.
     - Not met reliably. Clean-clone .ci/runs of commits ee06725, 5965f43
       and dadccca (empty HOME, CI=true, 8 cores, nothing else running)
       took 1633, 1764 and 1629 s wall and 10205, 11215 and 9298 CPU-s
       (user and system time of all their processes), that is 27.2, 29.4
       and 27.2 minutes and 170, 187 and 155 CPU minutes against 30 and
       180, for the same benches and figures (design note 4.11). A 13.6 us regulation run took 183 s at
       tt, 280 s at ss_cold and 172 s at ff_hot on average, and up to
       447 s, as the wall time of each run with eight runs sharing eight
       cores, so a 25 us run still costs more than 3 CPU minutes. With the
       model, logic and flow benches, against 30 minutes and 200 CPU
       minutes, clean-clone runs of commits 872299a, dfdcb6f, 1c5ffc0 and
       66a61d6 took 33.2, 31.2, 33.8 and 37.7 minutes and 220, 215, 239 and
       258 CPU minutes. A 25 us run at 20 uA, measured on commit 0c3b086
       with ngspice's counters, took 614 CPU-s at ss_cold and 379 CPU-s at
       tt, 3.4 and 2.1 times the 3 CPU minutes, and is out of reach
       without trading accuracy (design note 4.12). On two cores, as a
       small CI machine has, a clean-clone run of commit fda89f9 took
       6039 s and 11969 CPU-s, 100.7 minutes and 199.5 CPU minutes,
       within 120 minutes and 200 CPU minutes, and one of commit 8c81ef7
       on eight cores took 1510 s and 10986 CPU-s, 25.2 minutes and 183.1
       CPU minutes, with the same figures.
       Listed in signoff/pending as cpu_budget.

2 Second review
===============

The second round of cases is listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - The middle node of each MIM pair has no DC path. On silicon the
       leakage of the two units sets its level, so an imbalance of about
       20 % in the output boost pair (4.6 V a unit as planned) brings one
       unit to 5.0 V. The stress bench starts from 0 V with lossless
       capacitors and cannot show it.
     - medium
     - Fixed where it was tight, open for the rest. The output boost is now a stack of three units, so each holds about 2.7 V, and the divider's compensation pair is tied to the string, so its middle node has a DC path. The pump pairs keep a floating middle node. The leakage of two matched dielectrics rises steeply with voltage, which pulls the split toward equal halves, but the kit has no MIM leakage model, so this cannot be simulated and stays open.
     - cap_voltage row, 3.99, 4.18 and 4.03 V at tt, ss_cold and ff_hot; signoff/pending
   * - S2
     - The stress bench ran at the nominal 7.5 V, while divider and
       comparator mismatch allow VHV up to 7.8 V, which lifts node 8 and
       the boosted output gate by about 115 mV.
     - medium
     - The stress bench raises the reference to 1.248 V, so that VHV
       regulates at 7.8 V at every corner, and takes all three rating
       figures there.
     - stress bench at every corner (8.75, 8.73 and 8.91 V highest node, 4.33, 4.80 and 4.27 V gate-source and 3.99, 4.18 and 4.03 V across a MIM unit at tt, ss_cold and ff_hot).

3 Floating MIM middle nodes
===========================

Finding T3 of the review of the first whole circuit is that the middle node
of a series MIM pair has no DC path, so on silicon the leakage of its two
units, not capacitive division, sets the split. The stress bench, which
regulates VHV at 7.8 V, gives the largest voltage across each unit. The sum
of the two units' largest voltages bounds the voltage across the pair. Both
chains and the three corners (tt, ss_cold and ff_hot) were run, and the
table below gives the worst of them for each stage position.

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - Stage
     - Pump capacitor
     - Boost capacitor
     - Leakage ratio, pump pair
     - Leakage ratio, boost pair
   * - 1
     - 1.99 V (ff_hot)
     - 2.02 V (ff_hot)
     - single unit
     - single unit
   * - 2
     - 3.05 V (ff_hot)
     - 2.83 V (ff_hot)
     - single unit
     - single unit
   * - 3
     - 3.35 V (ff_hot)
     - 3.19 V (ff_hot)
     - single unit
     - single unit
   * - 4
     - 4.02 V (ss_cold)
     - 3.85 V (ff_hot)
     - single unit
     - single unit
   * - 5
     - 4.84 V (ss_cold)
     - 4.63 V (ss_cold)
     - none
     - none
   * - 6
     - 5.67 V (ss_cold)
     - 5.47 V (ss_cold)
     - 7.5
     - 10.7
   * - 7
     - 6.52 V (ss_cold)
     - 6.32 V (ss_cold)
     - 3.3
     - 3.8
   * - 8
     - 7.42 V (ss_cold)
     - 7.19 V (ss_cold)
     - 2.07
     - 2.28
   * - output
     - no pump capacitor
     - 8.01 V (ff_hot), stack of three
     - no pump capacitor
     - 3.3

Stages 1 to 4 never put more than 4.5 V across a pump or boost capacitor,
so they use the cell pump_stage_single, with one unit of the pair's
capacitance for each (29.37 um and 5.29 um square). That removes their
middle nodes and three quarters of their MIM area.

The pairs of stages 5 to 8 remain. With an ohmic leakage law, the DC
level of a middle node divides the pair voltage in the ratio of the two
units' leakage resistances, and the worst case takes the pair's largest
voltage as if it were DC. One unit then reaches its 5.0 V rating when its
partner leaks r = 5.0 / (V - 5.0) times more than it does, where V is the
pair voltage in the table. The stage 5 pairs stay under 5.0 V whatever
the split. For the output stack, one unit reaches 5.0 V when each of the
other two leaks 3.3 times more than it does. The smallest ratio is 2.07,
on the stage 8 pump pair. The kit has no MIM leakage model, so whether
matched units on silicon stay within a factor of two of each other cannot
be simulated, and the finding stays open for these pairs.

4 Review of the first whole circuit
===================================

The first whole circuit was read block by block, its waveforms were
plotted, and some benches were rerun outside CI. The findings and what
was done about them are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - T1
     - With trtol 15, stack nodes of the clock generator read -1.7 V at
       ff_hot in the stress bench, and the ripple at ff_hot read 123 mV
       against 88 mV in a converged reference, so the figures rested on
       the integration settings.
     - high
     - The clock generator has no node left between two off devices
       (design note 1.9). The benches use ngspice's default truncation
       tolerance, the only setting of those tried that holds the mean of
       VHV within 5 mV and supply current and efficiency within 3 % of
       the reference at tt and ff_hot (design note 4.6). The study was
       repeated on the extracted chain and the precharged bench, where the
       default stays within 1.1 mV and 1.6 %. Its ripple reads 16 % and
       33 % high with the same mean packet. The extra height comes from
       flop events and short pclk phases that the long steps of the
       default make in the kit's lightly loaded flops. A largest step of
       0.5 ns removes the short phases at 2.1 to 2.4 times the time
       points, which CI cannot carry (design note 4.8), so the ripple of
       CI errs high and the item short_phases stays open.
     - Convergence study of design note 4.6, run twice; lowest node of
       the stress bench (vnode_min_v).
   * - T2
     - The sense nodes of the clock generator swung from -0.63 to 2.47 V
       at ff_hot, and no row checked the 1.8 V devices.
     - high
     - The gaps are set by a poly RC, and the sense nodes drive only
       gates whose sources sit on a rail (design note 1.8). The discharge
       stage holds gdc and gda at VDD while stopped and has a MIM on
       kbias, and the comparator holds pa, pb and nor while stopped
       (design notes 2.11 and 3.9). The row thin_oxide holds
       vthin_max_v to 2.1 V. It reads 2.04, 1.92 and 2.32 V at tt,
       ss_cold and ff_hot in the stress bench, where the chain pulls ph1
       to -0.34 V and ph3 and ph4 to -0.2 V through the pump capacitors
       as the other phase falls. Last stages three and two times wider
       still left ph1 at -0.22 V (design note 1.15), so the row is listed
       as out of reach after three attempts.
     - Row thin_oxide (stress bench), listed in signoff/pending.
   * - T3
     - Sixteen MIM pairs a chain kept a middle node with no DC path.
     - medium
     - Single units in stages 1 to 4, which never carry more than 4.02 V.
       The leakage ratio that would put 5.0 V on a unit is given for each
       remaining pair in section 3; the smallest is 2.07.
     - cap_voltage row; section 3; open item mim_pair_dc_level.
   * - T4
     - CI used 241 CPU minutes, about what a 2-core machine gives in its
       120 minutes before extraction, model, flow and faults.
     - high
     - The logic maps to three flops (design note 3.8). The regulation
       and powerdown benches hold VHV at 7.4 V while the chain fills and
       take their figures from 3 us after enable, which halves their time
       points and matches the drained runs within 1 mV and 1.6 % (design
       note 4.9). A clock without breakpoints and looser vntol and abstol
       were tried and rejected (design note 4.10). CI took 27 to 29
       minutes on 8 cores and 155 to 187 CPU minutes, and 31 to 38
       minutes and 215 to 258 CPU minutes with the model, logic and flow.
       On two cores a clean-clone run took 100.7 minutes and 199.5 CPU
       minutes, and the last one on eight cores 25.2 minutes and 183.1
       CPU minutes (design note 4.11).
     - R8 above; open item cpu_budget for the 3-minute run.
   * - T5
     - At ss, -40 C and 1.98 V the pg pull-down of the discharge stage
       lifted the pg clamp to 5.24 V gate-source on XMP2.
     - medium
     - XMN1 is 2 um long (design note 3.7).
     - Stress bench at ss_cold_high, one of the crossings (metboost
       crossings, section 2.2): 5.01 V on XMP2.
   * - T6
     - The divider's compensation was tuned on the merged-section model,
       whose capacitance to substrate sits at the section ends.
     - low
     - The divider_lag bench runs the 25 units as they will be drawn, and
       the compensation was retuned on them. The real string lags the
       merged model by 4 to 6 ns rather than leading it. The whole-circuit
       benches keep the merged model, held to the 25 units by the
       divider_model rows (design note 4.5).
     - divider_lag and divider_model benches at every corner.
   * - T7
     - ready and the skip flops were cleared by en alone, so ready stayed
       high through a discharge.
     - low
     - Every flop is cleared by run (design note 3.8).
     - pump_ctrl_tran block bench (ready cleared by dis and by en); logic
       bench in Icarus, on the RTL and the gate netlist, with dis raised
       while running and en dropped mid-burst (0 failures); planted fault
       park_ignores_dis (103616 failures).

5 Review of the model, logic bench and flow
===========================================

The model, the logic's own benches and its flow were worked through in
the same way once they ran. The findings are listed in the table below.
The logic figures come from ``python3 -m metboost.logic`` and the flow
figures from ``make flow`` on 2026-12-21.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - M1
     - With en high and dis low from power-up, run never falls, so no flop
       is ever cleared. pclk stayed unknown in all 70 samples of such a
       reset test on the RTL and the gate netlist, and ready stayed
       unknown until the first fall of want. On silicon ready can come up
       high before regulation.
     - medium
     - None in the logic, which has no power-on reset, and the plan has
       no analog one. The datasheet requires en low or dis high once VDD
       is valid, as a power manager holds its enables during its own
       reset.
     - Reset test in Icarus, which starts each case with en low or dis
       high (0 unknown outputs of 840 samples); open item power_up_state
       in signoff/pending.
   * - M2
     - run rising while clk is high gives the rising-edge skip flop a
       clock edge inside its recovery time. In the routed block the reset
       releases 0.25 ns (slow corner) and 0.10 ns (fast corner) ahead of
       the recovery limit. The simulated netlist has no clock tree, so
       its margin is smaller and was not measured.
     - low
     - None needed, because want is low at every unpark (the comparator's
       bias is cut while parked and it starts with want low), so the flop
       loads its own state whichever way the edge falls.
     - comparator_start bench (want stays low at start); the logic bench
       holds want low at unpark as its input contract.
   * - M3
     - OpenROAD's write_cdl drops an input port when the mapped netlist
       assigns one port straight to another. With park following en
       alone, Yosys writes run = en, and the en port of the transistor
       subcircuit is left unconnected with no warning.
     - low
     - The logic bench compares the gate netlist it simulates with the
       transistor subcircuit, instance by instance, net by net and pin by
       pin, and fails on any difference.
     - logic bench; planted fault park_ignores_dis, where the case arises.
   * - M4
     - The routed block is not the netlist that the whole-circuit benches
       simulate. It has 22 cells against 11: seven buf_2 port buffers, a
       clock tree of three clkbuf_8 and a dummy load behind an and2_1
       clock gate (and2_4 driving both flops directly in the simulated
       netlist), a mux2_4, mux2i_1 and inv_1 skip gate in place of nor2_1,
       a21oi_1 and mux2_1, park from nand2b_4 and run from inv_2, and 12
       tap and 91 fill cells. Its supply ports are in the database only.
     - low
     - None. The added delays are under 1 ns against the 25 ns half
       period, both corners of the flow hold every slack row, and the
       transistor netlist keeps the mapping whose kit transistors the
       whole-circuit benches have always run.
     - flow bench (0 violations; setup 3.497 and 4.572 ns, hold 0.947 and
       0.258 ns at the slow and fast corners).
   * - M5
     - The kit's res_xhigh_po body makes no noise in ngspice's .noise, so
       the divider and the preamplifier loads read about 70 times under
       4kTR and the noise estimate would read low.
     - medium
     - The noise deck adds 4kT/R across each body, with R from the
       operating point, and the noise script fails unless the tap density
       is within 10 % of 4kTR (design note 2.12).
     - model and model_stage benches at every corner.
   * - M6
     - The discharge latch's operating point fell into its stopped state
       in the noise deck at ff, 1.62 V and -40 C of the model sweep,
       whatever the nodesets, so the divider switch was off.
     - low
     - A source at the running level of gdiv stands in for the discharge
       stage in the noise deck, and the script still checks the state. A
       comparator left balanced at 7.5 V moves the noise run to 20 mV
       either side (design note 6.8).
     - model sweep (``make model-sweep``) at all 27 corners.
   * - M7
     - The single-stage fixtures give a stage resistance under 1/(f Cs)
       and a transfer term Ron/D below zero, because the node's stray is
       shared with the pump capacitor and the gate equaliser returns the
       boost charge to the node.
     - low
     - The model takes the stage resistance as 1/(f (Cs + Cb)) + Ron/D
       with Ron/D as measured (design note 6.2), and its supply current
       agrees with the transistors within 4.5 %.
     - model_agreement row at every corner.
   * - M8
     - A pair capacitor built from the smaller single units, a slip that
       halves the pump capacitance of stages 5 to 8, leaves 0.45 V of the
       model's headroom at ss_cold, so the headroom row does not catch it.
     - low
     - None. Such a pump still meets the 30 uA row in the model, and the
       pump_drive row on the drawn chain and LVS guard the drawing itself.
       The planted model fault is a boost pair on the pump pin, which the
       headroom row catches (design note 6.7).
     - model_headroom row; planted fault boost_pair_on_pump.


6 Review of the built specification
===================================

The landed design was read block by block and its figures were checked
against their sources, and a set of cases kept apart from the project was
run on the top cell. The findings are listed in the table below, with the
design notes and runs that answer each.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - V1
     - thin_oxide reads 2.32 V at ff_hot, the supply plus ph1 and ph4
       pulled 0.32 to 0.34 V below ground, and the cited attempts fixed
       other devices that broke the same row.
     - high
     - Four attempts at the undershoot itself, in 1.8 V devices, none
       kept: gate resistors in the last ph1 and ph2 pull-downs (2.23 V,
       phase lifted by the PMOS channel charge, crowbar current up to
       682 uA), wider ph3 and ph4 pull-downs (2.31 V), and two versions
       of hold devices on the four phases. The last keeps every phase
       within 0.08 V of ground and reads 2.09 V at ff_hot under Gear, but
       at the bench's tolerance the clock logic and standard cells ring to
       2.25 V, a hold gate reads 2.13 V at ss_cold_high, and it costs
       37 to 49 uA with the chain (design notes 1.16 to 1.19). The
       undershoot is within reach, so the row stays open without an
       out-of-reach entry.
     - stress bench at ff_hot and at ff_cold_high, ff_hot_rc_low and
       ss_cold_high after each attempt; clock_phases and pump_drive
   * - V2
     - The model printed judged figures from a fallback fit, clipped a
       negative junction capacitance, and took the comparator's delay
       limits and a fixed hysteresis.
     - high
     - The model_stage_fit row fails a run whose fit fell back, a negative
       junction capacitance stops the bench, and both model benches
       measure the comparator's delay and hysteresis at their own corner
       (design note 6.11). The planted fault boost_pair_on_pump still fails
       model_headroom by its figure.
     - model_stage_fit row; model and model_stage at every corner; model
       pytest cases; the boost_pair_on_pump fault
   * - V3
     - At ss_cold the model drove 46.6 uA at 7.2 V against the drawn
       chain's 37.3 uA, and a high charge per cycle cancelled it.
     - medium
     - The stage fixtures lacked the extracted strays of the boosted
       gates and boost middle nodes (about 8 fF beside 20 fF of gate). The
       fixtures now carry them and are held at the currents in use, and
       the model takes 1 + sum alpha from the supply for each coulomb
       delivered. The drive reads within 6.2 % of the drawn chain's, run
       in the same bench. The switching part of the supply current still
       differs by about 20 % at ss_cold and ff_hot and is listed as
       model_switching_charge (design notes 6.9 and 6.10).
     - model_drive row and the switching current printed by the model
       bench at every corner; model sweep run once outside CI
   * - V4
     - A clean-clone CI run took 36.5 minutes and 256.6 CPU minutes on
       8 cores and 100.7 minutes on 2, and the output level and the
       negative pump add about 40 minutes on 2 cores. A proxy with the
       logic as XSPICE gates halved the cost of a time point but doubled
       the time points.
     - high
     - The proxy ran at trtol 1, which ngspice sets for any circuit with
       an XSPICE device. The regulation bench takes the skip flops and
       their clock gate as XSPICE models with xtrtol 7, keeps the kit's
       cells at every pin of an analog block, and adds the models' supply
       current from a transistor run of the logic at the same corner. Its
       run at tt and 20 uA costs 0.83 of that of commit 23e5b33, with the
       figures within the study's tolerances, against 0.75 asked; a 1 us
       hold reached 0.70 but read VHV still settling (design note 4.13).
       The cost stays open as regulation_cost.
     - Study of design note 4.13 at tt and ff_hot; cost measured side by
       side; clean-clone CI runs on 2 and 8 cores (design note 4.15).
   * - V5
     - With 3 ns clock edges at ss_cold and 20 uA, the kit's skip flops
       under the default step lost pclk edges, and VHV spanned 7.414 to
       7.511 V where a reference spans 7.459 to 7.506 V.
     - high
     - One long step across the slow edge carried the clock gate, the
       flops' clock nodes and their outputs, and left a held latch of
       about 2 fF in its other state. The circuit is right, so the benches
       were mended: event-driven skip flops in the regulation bench, and
       trtol 1 with a largest step of 0.5 ns in the pump_ctrl_tran bench,
       which agrees with a 0.01 ns reference (design note 4.14).
     - clock_edges_window and clock_edges_ripple rows (regulation at
       ss_cold with 3 ns edges); clock_edges_logic row (pump_ctrl_tran at
       every corner with 3 ns edges).
   * - V6
     - With en tied high from power-up no flop was cleared, and the
       discharge latch could come up discharging.
     - medium
     - The powerup bench starts the discharge latch, the ready flop and
       the skip flops in their adverse states. Without a reset, ready was
       high before regulation at every corner on a 100 us ramp. A power-on
       reset in 1.8 V devices now holds the logic's en input low until
       VDD passes one PMOS and one NMOS threshold, with no time constant
       (design note 3.11). Its clear level on a falling supply, 0.44 V at
       ff_hot, is listed as por_falling_supply.
     - powerup_settle and powerup_ready rows at every corner on 200 ns
       and 100 us ramps; por_release row
   * - V7
     - A stress probe on a missing net repeated the previous net's value.
     - low
     - Each item is set to a mark before its let, and the stress script
       fails on an item left at it. The probe test's own bench had such a
       net, which the change showed (design note 4.16). The probes are
       made into build/ by every build.
     - stress pytest cases with a missing net
   * - V8
     - The pending list named only the pump pairs' middle nodes, and the
       lowest pump node and the negative shutdown current were judged by
       nothing.
     - low
     - mim_pair_dc_level names every series stack with the partner
       leakage that would put 5.0 V on one unit. The pump_node_low row
       holds the lowest pump node to -0.3 V. The datasheet explains the
       shutdown figure as the chain's charge returning through XMP3.
     - pending list; pump_node_low row on the stress bench
   * - V9
     - An ibias source still charging pin capacitance at reset release can
       set ready before VHV rises at the fast corners.
     - medium
     - Datasheet states the bias under which en may be tied high.
     - no bench; datasheet sections 8.2 and 8.3
