.. --------------------------------------------------------------------
.. design_notes.rst
.. Design failures met on the way, with cause and fix
.. --------------------------------------------------------------------

=====================
metboost design notes
=====================

Each note records a failure seen in simulation or in the flow, its cause,
and the fix that was kept. The figures name the bench and the corner that
showed them.

1 Pump chain and clock generator
================================

1.1 Operating point never converged
   The middle node of every series MIM pair has no DC path, so ngspice's
   gmin and source stepping failed, and with KLU the failing operating
   point alone ran 1.25 M iterations (about 430 s). Every bench now starts
   with ``uic`` from a state where all nodes are at 0 V and the supply
   ramps from 0 V, which is also how the part powers up. Each middle node
   then sits at the capacitive division of its pair.

1.2 Pump node at -0.56 V at a drained start
   With the clock running from time zero and a 2/0.5 precharge diode, the
   first falling clock edge pushed a drained node to -0.56 V at ss_cold
   (pump_start bench). The phases are now parked while the nodes
   precharge, and the diode is 6/0.5. The node still dips to -0.18 V for a
   few nanoseconds at ss_cold, because VHV charging from 0 V drains the
   nodes before each falling edge. A wider diode gives little more (2 um
   gave -0.34 V, 6 um gives -0.18 V).

1.3 Output auxiliary device at 7.65 V gate-source
   The first stress bench held VHV at 7.8 V with a source against a
   drained chain. That state cannot occur in the part, because VHV only
   rises as the chain fills. The stress figures are now taken on the whole
   circuit, which starts from a drained chain and regulates.

1.4 Non-overlap gaps of 1.1 ns at ff_hot
   The real chain gives faster edges than the lumped loads first used, and
   the gaps shrank. The sense inverters that set the gaps were lengthened
   (PMOS L 2 um, NMOS L 2.5 um), which gives 1.33 ns at ff_hot and 3.8 ns
   at ss_cold. A delay set by inverters cannot hold 2 ns across the
   corners without costing transfer duty at ss_cold.

1.5 Boosted gate lower than planned
   Before the boost edge, the auxiliary device and its well junction pull
   the transfer gate only to about one threshold below the output node,
   not to the input node. The overdrive is therefore lower than the plan's
   boost ratio gives, and the output gate peaks at 9.12 V at ff_hot with
   VHV at 7.8 V instead of the 10.3 V planned. The pump still delivers
   42.5 uA into 7.2 V at ss_cold against 31 uA (pump_drive bench).

1.6 Output boost units at 4.1 V with no DC level
   The middle node of each MIM pair takes its level from capacitive
   division in simulation, but from the leakage of the two units on
   silicon, which the kit does not model. The output boost pair reached
   4.12 V a unit at ff_hot with VHV at 7.8 V (stress bench), so a
   leakage imbalance of about 20 % with an ohmic law would bring one unit
   to its 5.0 V rating. The output boost is now a stack of three equal
   units with the same 18 fF in series. Its worst unit sits near 2.7 V,
   and the worst unit of the whole chain is now a stage 8 pump unit at
   3.55 V (stress bench, tt and ff_hot). The leakage of two matched
   dielectrics rises steeply with voltage, which pulls a split toward equal
   halves, but that cannot be simulated here and stays an open item.

1.7 Shutdown current of 33.5 uA at ff_hot
   The first full sign-off run found 33.5 uA into VDD with the part
   disabled at ff_hot (powerdown bench), against 5 uA. An ammeter on each
   block put 33.49 uA in the clock generator. It was subthreshold leakage
   of the drivers' PMOS devices that are off while the phases are parked
   low: a standard-threshold pfet_01v8 of 0.15 um length leaks about
   92 nA/um at ff and 105 C, and each last ph1 or ph2 stage carried
   160 um of it. The PMOS devices that are off while parked are now
   pfet_01v8_hvt (0.03 nA/um), widened to keep the edges under 2 ns at
   ss_cold, and the logic PMOS devices are 0.18 um long (0.46 nA/um). The
   feedback inverters that set the gaps were shortened by about 20 % to
   win back the delay. The clock generator now draws 0.056 uA parked at
   ff_hot (clock_park bench), and its running overhead at tt rose from
   54.8 to 55.9 uA.

1.8 Sense nodes kicked past the rails
   In the stress bench the outputs of the long sense inverters (ph1fb and
   ph2fb) swung from about -0.6 V to 2.5 V at ff_hot, 0.5 V beyond the
   rails, because each phase edge coupled about half the gate charge of the
   next long device into a node of about 11 fF. The clock_phases bench
   showed -0.29 V to 2.27 V on ph1fb at ff_hot with the lumped loads, under
   the trapezoidal rule, tight tolerances and Gear alike, so the kick was
   real. The long inverters are gone. Each phase now reaches its sense node
   through a res_high_po resistor, with a small MIM on ph1 and ph2, and the
   sense node drives only gates whose sources sit on a rail. The RC is
   longest at ff_hot, where res and cap are high and the logic is fast, and
   shortest at ss_cold, so the gaps now hold 2.10, 2.53 and 2.19 ns at tt,
   ss_cold and ff_hot against 1.64, 2.45 and 1.39 ns before (clock_phases),
   and the transfer duty of ph3 at ss_cold rose from 32.1 % to 33.0 %
   (clock_park). With the real chain (pump_drive) the gaps are 1.94, 2.31
   and 2.45 ns against 1.51, 2.33 and 1.22 ns, and the output current at
   ss_cold rose from 41.4 to 42.3 uA. The sense nodes stay within -0.05 V
   and VDD at every corner, and within -0.08 V and 1.98 V in the stress
   bench at ff_hot, where ph1fb had reached 2.48 V.

1.9 Floating stack nodes in the clock logic
   The NOR gates of the first clock generator stacked two or three PMOS
   devices. The nodes between them (stack_g1, stack_g2, stack_s1 to
   stack_s4 and tail_s1 to tail_s4) had no DC path whenever both devices
   were off, and the trapezoidal rule with a loose truncation tolerance
   threw them as far as -4.4 V (note 4.4). In the stress bench at ff_hot,
   stack_g1 read -2.74 V. Every gate now takes the source of its pull-up
   PMOS from a driven node (parkb, run1, run2, a sense inverter output)
   instead of from a series device, with an NMOS on the other input to pull
   the output fully low. No node of the clock generator is left between two
   off devices, and the block has 62 MOS devices, four resistors and two
   MIM units instead of 80 MOS devices. The lowest node of the stress bench
   at ff_hot is now kbias of the discharge stage (-0.36 V, as before). At
   tt it is s4 at -0.48 V, where stack_g1 read -0.60 V before. s4 is a
   driven node. It dips at a 0.5 ns pclk runt that meets park rising at
   18.0 us, and it and its neighbours then alternate in sign from one time
   step to the next, so this is ringing of the trapezoidal rule at trtol 15
   and not a floating node.

1.10 Sense nodes of ph3 and ph4 kicked by a switching source
   In the first RC version, the PMOS of each reset gate had its gate on
   sense3 or sense4 and its source on the switching stop1 or stop2 node.
   Its channel charge coupled into the sense node, which has no MIM, and
   sense4 fell to -0.23 V, which put 2.21 V across XPE2 at ff_hot
   (clock_phases). ph3 and ph4 now get their own small sense inverters, and
   the reset gates take their sources from those.

1.11 Logic node ringing at ff_hot
   With run1 and run2 driven by 2 um PMOS devices, reset1 fell so fast that
   the trapezoidal rule rang it to -0.10 V while run1 overshot to 2.04 V,
   which put 2.14 V across XNE1b at ff_hot (clock_phases, default
   tolerance). With reltol 1e-4 and trtol 1 the same node went only to
   -0.025 V, and with Gear to -0.015 V. The run PMOS devices are now 0.7 um
   wide, and the largest voltage across any 1.8 V device of the block is
   1.93, 1.71 and 2.09 V at tt, ss_cold and ff_hot. The bench prints the
   excursions of the sense nodes and of the logic nodes that ring
   (sense_min_v, sense_max_v, logic_min_v, logic_max_v).

1.12 Running current read with 2 uA of scatter
   The first RC version read 75.0 uA of driver_ua against 73.5 uA for the
   old clock generator at ff_hot (clock_phases), because its sense nodes
   held about 70 fF and its sense inverters drew crowbar current over the
   slow RC edge. A sweep of the sense resistor from 135 to 160 um then gave
   driver_ua of 72.1, 72.9, 74.3, 74.2 and 72.3 uA, which is numerical
   scatter of the default tolerance and not a trend. With reltol 1e-4 and
   trtol 1 the sweep was monotonic. The MIM of ph1 and ph2 was cut to 1.6
   um square, ph3 and ph4 lost theirs, and the sense inverters and reset
   gates were narrowed. At reltol 1e-4 and trtol 1 the block now draws
   52.5, 43.8 and 68.9 uA beyond the load charge at tt, ss_cold and ff_hot,
   against 56.1, 46.9 and 70.2 uA before (clock_phases).

1.13 Gaps and duty at the corner crossings
   The sense RC follows the res and cap corner, not the device corner, so
   the crossings of the two move the gaps and the duty. With ff devices and
   res and cap low the gaps are 1.53 ns at -40 C and 1.60 ns at 105 C,
   against 1.20 and 1.39 ns before (clock_phases). With ss devices at -40 C
   and res and cap high the ph3 duty falls to 28.6 % against 32.1 %
   (clock_park), but the pump still delivers 62.1 uA into 7.2 V there
   against 59.5 uA before (pump_drive), because its capacitors are high
   too.

1.14 Floating middle nodes in stages that need no pair
   Every pump and boost capacitor was a series pair of MIM units, so each
   stage had two middle nodes with no DC path, whose split on silicon is
   set by leakage (finding T3 of the review of the first whole circuit).
   In the stress bench with VHV at 7.8 V, no pump or boost capacitor of
   stages 1 to 4 carries more than 4.02 V at any corner (stage 4 pump,
   ss_cold), and 4.18 V once the chain is extracted and the default
   truncation tolerance is used (CI run of 2026-12-21). These stages now use pump_stage_single, with one unit of the
   pair's capacitance for each capacitor, which removes eight middle nodes
   a chain and three quarters of their MIM area. Stages 5 to 8 keep their
   pairs, and the design review gives the leakage ratio at which each of
   them would put 5.0 V on one unit.

1.15 Phases below ground and logic ringing at ff_hot
   In the stress bench at ff_hot the last ph1 and ph2 driver stages read
   2.32 V between two terminals (XPD1D and XND1D), and many outputs of the
   clock logic and of the standard cells swung from about -0.13 V to
   VDD + 0.18 V. The first 4.5 us of the stress sequence (en raised at
   0.3 us, dropped at 3 us and raised again at 4 us) was run at ff_hot with
   the default tolerance, with a reference (trtol 1, largest step 0.02 ns)
   and with Gear. The table below gives the extremes.

   ==========================================  =========  =========  =========
   Node or device group                        Default    Reference  Gear
   ==========================================  =========  =========  =========
   ph1, lowest                                 -0.338 V   -0.320 V   -0.326 V
   ph3, lowest                                 -0.187 V   -0.222 V   -0.216 V
   d4a, highest                                2.161 V    1.997 V    1.992 V
   pclk, highest                               2.126 V    2.017 V    2.000 V
   reset1, highest                             1.988 V    2.097 V    2.033 V
   Last driver stages, largest across          2.317 V    2.300 V    2.306 V
   Clock logic ahead of them, largest across   2.223 V    2.139 V    2.091 V
   Standard cells, largest across pins         2.191 V    2.078 V    2.046 V
   ==========================================  =========  =========  =========

   The overshoot of the logic is ringing of the trapezoidal rule at the
   default tolerance. The phases are pulled below ground in every setting,
   so that is circuit behaviour: when ph2 falls, the chain pulls ph1 down
   through the pump capacitors faster than its driver can hold it, and ph3
   and ph4 are pulled down the same way. The undershoot of ph1 is largest
   when a drained chain starts (-0.34 V) and falls to about -0.12 V near
   regulation, while ph3 and ph4 stay near -0.2 V throughout. With three
   times the pull-down width in the last ph1 and ph2 stages and twice that
   of ph3 and ph4, and the predrivers unchanged, ph1 still reached -0.22 V
   and ph3 -0.14 V (default tolerance), so the drivers alone do not bring
   these devices under 2.1 V. Nothing was changed here, and the stress
   bench reads 2.32 V on XPD4B at ff_hot.
   Last stages in nfet_g5v0d10v5 and pfet_g5v0d10v5 would carry the
   swing, but their threshold leaves little drive from 1.62 V at ss_cold,
   and they were not tried. The row of 2.1 V stays unmet and listed. The whole stress sequence at
   ff_hot under Gear, after the changes of notes 2.11 and 3.9, reads 2.31 V
   on XPD1D, 2.08 V on the standard cells, 2.06 V in the comparator and
   2.01 V in the discharge stage.

1.16 Gate resistor in the last ph1 and ph2 pull-downs
   The dips of note 1.15 grow with the slew of the falling transfer phase.
   The dip of ph3 and ph4 has the same cause one step on. When ph1 or ph2
   falls, the auxiliary devices drag eight transfer gates down, and their
   boost capacitors draw about 0.5 pC from the boost phase that is low
   through its 5 um pull-down (about 100 Ohm at ff_hot). A res_high_po
   resistor between d1c or d2c and the gate of XND1d or XND2d was tried
   first, to slow the falls of ph1 and ph2. Its value follows the res
   corner and rises with temperature. A 0.35 x 10 um unit reads 8.8, 10.9
   and 13.4 kOhm at ss_cold, tt and ff_hot, so the edge is slowed most
   where the devices are fastest. In a 2.5 us copy of the stress sequence
   at ff_hot, units 4, 10 and 20 um long gave ph1 minima of -0.22, -0.17
   and -0.13 V.

   The figures of notes 1.16 to 1.19 come from runs of 2026-12-22 on commit
   75e9a37 with the circuit of each note, which was not committed. With
   20 um (about 27 kOhm at ff_hot) the stress bench read 2.232 V on XPD1C
   at ff_hot, with ph1 and ph2 above -0.13 V and ph3 and ph4 above -0.09 V.
   The crossings read 2.221, 2.288 and 2.213 V at ff_cold_high,
   ff_hot_rc_low and ss_cold_high. The pull-down now turns on only after
   the 210 um PMOS has turned off, and the channel charge of that PMOS
   lifts the floating phase to 2.09 V. The 2.5 us copy under Gear gives the
   same 2.08 V and 2.13 V across XND2D, so this is circuit behaviour. The
   pull-down also turns off late as the phase rises, and the crowbar
   current of the last stage raised the running current of the clock
   generator from 52.9, 43.5 and 72.1 uA to 336, 119 and 682 uA at tt,
   ss_cold and ff_hot (clock_phases). The ph1 fall into 16 pF took 2.13,
   2.19 and 2.25 ns against 1.41, 1.57 and 1.42 ns, past the 2 ns that the
   last stage is sized for. With the chain at ss_cold the pump delivered
   36.1 uA into 7.2 V against 37.3 uA and drew 623 uA against 474 uA
   (pump_drive). The resistors were not kept.

1.17 Wider ph3 and ph4 pull-downs
   XND3b and XND4b were widened from 5 to 10 um, and the predriver PMOS
   devices that turn them on (XPD3a and XPD4a) from 2.5 to 5 um. ph3 and
   ph4 then stayed above -0.11 and -0.10 V at ff_hot, against -0.19 and
   -0.18 V. ph1 and ph2 were unchanged, and the stress bench read 2.309 V
   on XPD1D at ff_hot. The crossings read 2.247, 2.300 and 2.228 V. The
   faster falls of ph3 and ph4 (0.38 against 0.72 ns into 1 pF at tt) trip
   the sense RC earlier, and the shortest gap fell from 2.10, 2.53 and
   2.19 ns to 2.06, 2.44 and 2.12 ns at tt, ss_cold and ff_hot
   (clock_phases). The pump delivered 39.9 uA at ss_cold and drew 497 uA
   (pump_drive). The change leaves the figure where it was and was not
   kept.

1.18 Hold devices on the four phases
   ph1 has been low for half a period when ph2 falls, so the device that
   must hold it there need not take part in its own edge. Each phase got a
   hold NMOS beside its last pull-down, four times as wide (160 um on ph1
   and ph2, 20 um on ph3 and ph4). The hold gate has its own inverter,
   driven from d1b or d2b for ph1 and ph2 and from s3 or s4 for ph3 and
   ph4, with a narrow PMOS (2/0.15 um and 0.5/0.15 um) and a wide NMOS, so
   that the hold device is off before the phase's PMOS turns on.

   ph1 to ph4 then stayed above -0.085, -0.080, -0.048 and -0.043 V at
   ff_hot, and the whole stress sequence at ff_hot under Gear read 2.079 V,
   on a standard cell of pump_ctrl, against 2.31 V on XPD1D before (note
   1.15). The stress bench at the default tolerance read 2.257 V on XNS3B
   at ff_hot, and 2.555, 2.255 and 2.218 V at the crossings. The hold
   devices still turned on during the edges into the lumped loads of the
   clock_phases bench. The ph1 fall into 16 pF took 0.81 against 1.41 ns at
   tt, the ph3 fall into 1 pF 0.37 against 0.72 ns, and the shortest gap
   fell to 1.94, 2.45 and 1.91 ns at tt, ss_cold and ff_hot. The running
   current rose by 38, 34 and 42 uA. With the chain at ss_cold the pump
   delivered 39.7 uA and drew 529 uA (pump_drive). This version was not
   kept.

1.19 Hold devices with slow gates
   The hold gates of note 1.18 were given long PMOS devices (2/0.3 um for
   ph1 and ph2, 1/1 um for ph3 and ph4), so that each hold device turns on
   after its phase has crossed half supply. The gaps then came back, but a
   slow gate floats while its phase falls, and the falling drain of the
   hold device kicked it to -0.18 V (2.163 V across XPH2A, whole sequence
   at ff_hot under Gear). An NMOS driven by the phase itself (XNH1c to
   XNH4c, 6 um on ph1 and ph2, 0.5 um on ph3 and ph4) now holds the gate
   low until the phase is nearly down. The table below gives the stress
   figure of the unchanged circuit and of this version, with the device
   that sets it. The crossings of the unchanged circuit were run on a copy
   of the stress deck outside the repository, which gives the bench's own
   figures for the same circuit.

   ==============  =======================  =======================
   Corner          Unchanged                Hold devices
   ==============  =======================  =======================
   tt              2.042 V, XPD1D           2.076 V, XPR1
   ss_cold         1.920 V, standard cell   1.915 V, standard cell
   ff_hot          2.318 V, XPD1D           2.246 V, XNS3B
   ff_cold_high    2.449 V, XPE1            2.582 V, XPE1
   ff_hot_rc_low   2.305 V, XPD1D           2.231 V, XNS4B
   ss_cold_high    2.237 V, XPD1D           2.507 V, XPH1A
   ==============  =======================  =======================

   ph1 to ph4 stay above -0.078, -0.078, -0.053 and -0.053 V at ff_hot, and
   the last stages are no longer among the worst devices. The whole
   sequence under Gear reads 2.091 V on XPH1A at ff_hot and 2.126 V on
   XPH1A at ss_cold_high, where the hold gate still falls to -0.15 V while
   ph1 falls. In a 2.5 us copy at ss_cold_high under Gear, a 12 um XNH1c
   lifted the gate by only 8 mV, and a 12 um low-threshold one kept it
   above -0.11 V but put 2.13 V across XPS1, against 2.09 V in the
   unchanged circuit. At the default tolerance, the other devices above
   2.1 V are in the clock logic and the standard cells, whose nodes ring
   under the trapezoidal rule (note 1.15) and read 2.2 to 2.23 V in the
   unchanged circuit as well. At ff_cold_high a pclk runt of about 0.3 ns
   from pump_ctrl makes run1, reset1 and pclk alternate in sign from one
   time step to the next, and reset1 reads -0.60 V, against -0.47 V in the
   unchanged circuit.

   The shortest gap is 2.18, 2.59 and 2.21 ns at tt, ss_cold and ff_hot,
   against 2.10, 2.53 and 2.19 ns, and the slowest edge 1.42, 1.89 and
   1.41 ns, against 1.41, 1.88 and 1.42 ns (clock_phases). The running
   current rose by 43, 37 and 49 uA, because the hold gates switch 360 um
   of gate each cycle. With the chain at ss_cold the pump delivers 40.4 uA
   against 37.3 uA and draws 534 uA against 474 uA, but the ph1 rise takes
   0.73 against 0.46 ns and the shortest gap is 2.33 against 2.44 ns
   (pump_drive). In regulation at 20 uA the supply current rises from 255,
   293 and 266 uA to 263, 306 and 277 uA at tt, ss_cold and ff_hot, and the
   efficiency falls from 32.7, 31.5 and 28.6 % to 31.7, 30.2 and 27.4 %
   (regulation bench). The version costs gap, edge and current with the
   chain, and it still reads above 2.1 V at two crossings, so it was not
   kept.

2 Divider and comparator
========================

2.1 Divider drew 0.76 uA instead of 1 uA
   The kit's model gives about 386 kOhm for a 0.35 x 52.4 um unit, not
   300 kOhm, because of its effective width and the current-crowding term
   for narrow units. The unit length is 40.7 um.

2.2 Input pair in triode behind PMOS diode loads
   pfet_01v8 has a threshold near 1 V (Vsg 1.21 V at 6/3 and 2.5 uA, tt),
   so a diode load holds the pair's drains about 0.55 V below VDD. With
   the input at 1.2 V the pair had 0.05 V across it at tt, and the first
   stage gained about 1.25. The NMOS pair needs folded or low-threshold
   loads at the 1.2 V common mode.

2.3 Comparator 2 to 5 times slower than its limits
   The first comparator closed its hysteresis loop only after the first
   inverter, so the decision node (a few fF times several MOhm) had to slew
   in its linear range before regeneration began. It took 91 to 117 ns
   for the 67 uV/ns ramp against 20 to 45 ns.

2.4 Tap kicked at comparator start-up
   The tail came up before the loads, and the collapse kicked the divider
   tap by about 150 mV through the input device's gate capacitance. In
   the second comparator every mirror keeps its gate on the ibias diode
   and is cut at its drain, so the bias is up in 3 to 5 ns, and a 27 fF
   MIM from the tail returns the charge that the pair draws from fb. The
   kick is now 4 to 7 mV once settled (comparator_hyst, all corners).

2.5 Lag read as 67 ns
   The divider lag bench let the tap cross the threshold, and the decision
   kicked the tap. The lag bench now holds vref at 1.3 V, so that no
   decision happens during the ramp.

2.6 Internal-hysteresis load rejected
   The classic load of a diode and a cross-coupled pair wider than it
   leaves the off side at VDD, and on a 67 uV/ns ramp that node must
   travel about 0.3 V on tens of nA, which takes hundreds of ns. The
   second comparator keeps every node low-impedance: a resistor-loaded
   preamplifier (gain about 12), a gain stage whose cross-coupled pair is
   half the width of its diodes so that it never latches, and an output
   mirror. The hysteresis is a current of about 50 nA steered onto the
   preamplifier node that holds the present decision. Delays are now 16,
   16 and 18 ns for the ramp and 12, 12 and 13 ns for the step at tt,
   ss_cold and ff_hot (comparator_delay).

2.7 Offset of 7 mV sigma
   The first-stage loads of the second comparator were pfet_01v8_lvt,
   whose mismatch coefficient (10.9 mV um) is three times that of the
   nfet_01v8 (3.36 mV um). Poly-resistor loads in a preamplifier ahead of
   the low-threshold stage bring the sigma to about 1.4 mV (10 samples at
   tt), so 3 sigma is about 4.3 mV against 5 mV.

2.8 Off current of 5.7 uA and then 240 nA at ff_hot
   The output mirror node floated to mid-rail while stopped and the
   inverter after it drew crowbar current, so the node is now parked low.
   The low-threshold mirrors then leaked about 0.1 uA each at zero
   gate-source voltage, so a standard-threshold header cuts their
   sources. The comparator draws 9.5 nA while stopped at ff_hot.

2.9 Divider lag of 26 to 41 ns after the string was merged
   Simulating each section as one instance (see 4.1) moved the string's
   capacitance to substrate to the section ends, and the second comparator
   loads the tap less than the first. The lag rose from under 4 ns to 26,
   35 and 41 ns at ss_cold, tt and ff_hot. The lower compensation unit was
   cut from 16 x 13 um to 16 x 11.9 um, which gives 4, 8 and 10 ns
   (divider_lag).

2.10 Tap lag of the 25-unit string
   The design review estimated that the drawn string of 25 units would
   lead VHV by 18 to 27 ns. Simulated unit by unit (divider_units) with
   the compensation of note 2.9, the string lags instead, by 13.0, 7.4 and
   16.1 ns at tt, ss_cold and ff_hot, against 7.8, 3.6 and 9.8 ns for the
   merged model (divider_lag). Inside a section each unit takes its charge
   from both ends, in shares set by where it sits, so the spread
   capacitance works against the compensation unit across that section,
   while a merged section only loads its two ends. The 25 units also carry
   the end extensions of every unit, about 9 % more capacitance. The lower
   compensation unit of the drawn string is now 16 x 11.4 um, which
   centres the lag at 0.5, -2.9 and 1.5 ns.

2.11 Comparator nodes past the rails at start and stop
   The stress bench read pb at 2.17 V and nor at 2.13 V at ff_hot, and
   dech at -0.26 V at tt. A deck of the comparator alone, with run cycled
   under both decisions and a reference tolerance (trtol 1, largest step
   0.02 ns), found three causes.

   * pa and pb rise to 2.15 V at ff_hot just after run rises, not when it
     falls. The 22/1 input pair forms its channel as the tail turns on and
     draws part of that charge from its drains. Slowing the tail switches
     does not help, because the same charge still comes from the drains.
     pa and pb are now held at VDD by two PMOS devices until runh rises,
     about 3 ns after run at ff_hot. runh rises through a long PMOS whose
     gate stays on vss and a 24.5 fF MIM. A first version with the long
     device's gate on runb coupled its channel charge into runh, which then
     swung from -0.5 to 2.6 V.
   * nor sat between two off devices while stopped and was lifted when runb
     rose. An NMOS now pulls it low while stopped.
   * dech fell to -0.15 V at ff_hot when run fell, and to -0.22 V once nor
     was pulled low as well, because XMDP dropped dec in about 0.1 ns and
     the inverter coupled that edge into dech. A long device that stays on
     now slows the park of dec. A longer XMDP instead kicked dec to -0.28 V
     as it turned off.

   With 0.15 um devices in the new paths, the stopped comparator drew
   165 nA at ff_hot. XMO1 and the runh switch are 0.18 um long, and it now
   draws 11.6 nA against 9.5 nA before (comparator_hyst). The table below
   gives what the changes cost.

   =============================  ====================  ====================
   Figure                         Before                After
   =============================  ====================  ====================
   Delay, 67 uV/ns ramp           16.2, 15.5, 18.3 ns   16.3, 15.7, 18.5 ns
   Delay, 7 mV step               11.5, 10.8, 12.5 ns   11.5, 11.0, 12.7 ns
   Tap kick at start              9.7, 13.6, 5.1 mV     9.1, 13.1, 3.9 mV
   Devices                        31 MOS, one MIM       38 MOS, two MIM
   =============================  ====================  ====================

   Each figure is given at tt, ss_cold and ff_hot (comparator_delay and
   comparator_start). In the stress bench the largest voltage across a
   comparator device is now 1.92, 1.74 and 2.13 V at tt, ss_cold and
   ff_hot, against 2.09 V at tt and 2.17 V at ff_hot before. The 2.13 V is
   ringing of want and dech at a decision while regulating, and the same
   sequence under Gear reads 2.06 V.

2.12 Poly resistors silent in .noise
   A single res_xhigh_po_0p35 of 1.2 MOhm gave 1.93 nV/sqrt(Hz) in .noise
   at tt, against 141 nV/sqrt(Hz) for 4kTR. The kit writes the body as a
   resistor whose value depends on its own voltage, which ngspice turns
   into a noiseless behavioural source, so only the two head resistors of
   about 110 Ohm each are heard. The noise deck (benches/model/noise.sp)
   adds 4kT/R across each divider section and each preamplifier load,
   with R taken from the operating point, and ``metboost.noise`` fails
   unless the tap density is within 10 % of 4kTR of the two sides of the
   string in parallel. It reads 1.003, 1.002 and 1.010 of it at tt,
   ss_cold and ff_hot. The top switch of the divider, a pfet_g5v0d10v5,
   gives positive and finite thermal noise when fully on.

   The deck holds VHV at 7.5 V, with gdiv at the discharge stage's running
   level and the comparator railed (design note 6.8). The hysteresis switches are then
   static and the positive feedback carries no small signal, so the
   preamplifier and gain stage are linear and open loop. Integrated to
   10 GHz, the divider's own noise at the tap read 543 uV at VHV at tt,
   against 509 uV up to the front end's bandwidth, because the wideband
   noise of the top switch reaches the tap through the compensation
   capacitors. The whole tap read 590 uV, with the input pair's noise
   coupled back through its gate. Every figure is therefore limited to
   the front end's own equivalent noise bandwidth,
   taken from its gain from VHV to the gain-stage output. The comparator's
   share is its noise at that output over 1 Hz to 10 GHz divided by the
   DC gain, and the divider's is its tap noise up to the same bandwidth
   times the divider gain. The reference share comes from the 10 kOhm and
   1 pF that stand for the reference in the benches.

   The table below gives the estimate, rms at VHV, from the noise bench
   at each corner.

   =============================  ========  ========  ========
   Figure                         tt        ss_cold   ff_hot
   =============================  ========  ========  ========
   Divider                        509 uV    472 uV    546 uV
   Comparator                     1079 uV   920 uV    1418 uV
   Reference, 10 kOhm and 1 pF    262 uV    236 uV    297 uV
   Root sum of squares            1221 uV   1060 uV   1549 uV
   Noise bandwidth                28.1 MHz  32.9 MHz  30.1 MHz
   =============================  ========  ========  ========

   The thermal noise of the input pair is most of the comparator's share.
   Its flicker noise from 1 Hz adds about a tenth in power at tt. The
   kit models no flicker noise in the poly resistors.

3 Discharge stage and logic
===========================

3.1 Pull device at 6.3 V source-gate
   The pg pull-down was too strong for a three-device clamp. A narrower
   and longer cascode and a four-device pg stack hold it under 4.9 V.

3.2 465 nA from VDD in the hold at ff_hot
   The three-device pg clamp conducted with VDD across it at ff_hot. Four
   devices give 32 nA.

3.3 Latch started in the wrong state
   From an ``.ic`` start the keeper alone could not overpower the latch.
   A strong pull-down pulse armed by run flips it, and the benches start
   from VHV equal to VDD.

3.4 Yosys reported undriven outputs
   The cells were unknown black boxes without pin directions. The
   synthesis script now reads the Liberty with ``read_liberty -lib``
   first.

3.5 OpenROAD failed to read the technology LEF
   A glob for the nominal technology LEF also matched another LEF of the
   kit. The script names ``sky130_fd_sc_hd__nom.tlef``.

3.6 Pump stalled in mismatch samples
   In the second full sign-off run, mismatch sample 5 of the regulation
   bench at tt and 20 uA never pumped: VHV sagged to 0.95 V while want was
   high, because the posedge flop of the skip gate took its data at a
   falling edge, so the two flops held opposite values and pclk stuck
   high. The clock gate, which abc had mapped to the weakest AND cell for
   all four flop clocks, was sized up to and2_4. In the third run three
   samples at ff_hot stalled the same way with the sharp clock edge. The
   same decks pump with the default xmu, and with trtol 7, so the flops
   lost their state to the damped integration of note 4.4 and not to a
   fault of the logic. xmu is back at its default. The and2_4 clock gate
   is kept, because a clock net with four flop loads wants a sharp edge.

3.7 Latch at 5.24 V source-gate at ss, -40 C and 1.98 V
   The pg pull-down cascode XMN1 (0.42/1) carried about twice its 1.62 V
   current at ss, -40 C and 1.98 V, and the four-device pg clamp passed it
   on. The stress bench at that crossing read 5.24 V on the latch device
   XMP2 and 5.17 V on the pull device XMP3, against 4.99 V at ss_cold
   (design review). XMN1 is now 2 um long, which brings its current at the
   crossing back to what the 1 um device drew at ss_cold: the pg clamp
   holds 4.91 V there against 5.14 V before, and 4.71 V at ss_cold against
   4.90 V (discharge_fall). The stress bench now reads 5.01 V on XMP2 and
   4.93 V on XMP3 at the crossing (ss, -40 C, 1.98 V, res and cap low),
   and 4.80 and 4.71 V at ss_cold. The fall from 7.8 V to VDD + 0.5 V
   slows from 0.65, 0.62 and 0.74 us to 0.69, 0.65 and 0.82 us at tt,
   ss_cold and ff_hot (discharge_fall), against 2.5 us, and the latch
   still flips both ways at every corner (discharge_latch).

3.8 ready stayed high through a discharge
   ready and the skip flops were cleared by en alone, so with dis raised
   while regulating, ready stayed high while VHV was pulled to VDD, and
   with en tied high the flops were never cleared (finding T7 of the review
   of the first whole circuit). Every flop is now cleared by run. ready is
   also simpler: it is one flop clocked by the falling edge of want, which
   the comparator holds low while stopped and raises as soon as it runs,
   so the first fall after run rises is the first time VHV reaches the
   upper threshold. The logic maps to three flops instead of four, and to
   139 transistors instead of 182. In pump_ctrl_tran at tt, ready rises
   0.41 ns after want falls and is cleared by dis and by en. With two flop
   loads left on it, the and2_4 clock gate of note 3.6 is more than the
   net needs, and it is kept as it is.

3.9 Discharge nodes past the rails
   While stopped, gdc floated up to 2.22 V at ff_hot on the leakage of
   XMN3, with gdiv at VHV and every device below it off, which put 2.38 V
   across XMN4 (stress bench). kbias was kicked to -0.35 V at ff_hot and
   -0.27 V at tt each time park fell, because XMB1 draws its channel charge
   partly from kbias, a diode node with no current yet. High-Vt PMOS
   devices gated by run now hold gdc and gda at VDD while stopped. The hold
   on gdc alone still left 2.11 V across XMN4 at ff_hot, because run
   falling kicks gda to -0.13 V before arm is up (reference tolerance). A
   10 x 10 um MIM on kbias takes the kick, which is now -0.03 V at ff_hot,
   and kbias settles in about 100 ns. Keeping XMB1 on with its gate on vss
   behind a short switch also removed the kick, but left the node between
   them floating during the supply ramp, where it fell to -2.0 V in the
   stress bench at ff_hot.

   The fall and the hold current are unchanged (discharge_fall), the latch
   flips both ways and arm falls after 101, 112 and 100 ns as before
   (discharge_latch), and the shutdown current is 0.066 uA at ff_hot
   (powerdown). low_side_max_v of discharge_latch now reads VDD (1.82,
   1.65 and 2.00 V at tt, ss_cold and ff_hot), because gdc is held there.
   In the stress bench the largest voltage across a discharge device is
   now 1.85, 1.74 and 2.01 V at tt, ss_cold and ff_hot.

3.10 Unknown outputs in the RTL reset test
   The first reset test set every input by a declaration initializer, and
   the RTL run read 249 of its 840 output samples as unknown (pclk and
   ready in every case), while the gate netlist read none. The RTL clears
   its flops on the falling edge of run, and with the inputs at their
   levels before any process had started, run never fell in simulation.
   The reset of the kit's cells is level-sensitive, so the gate netlist
   was cleared, as the silicon is. Both testbenches now drive their inputs
   by nonblocking assignments at time 0, so run falls after the RTL's flop
   processes wait on it, and the RTL and gate runs read 0 unknown outputs
   (logic reset test).

   With en high and dis low from time 0 nothing clears the flops. In a
   fourth reset case, pclk stayed unknown in all 70 samples in the RTL and
   in the gate netlist, and ready was unknown in the gate netlist until the
   first fall of want. The part must therefore see en low or dis high
   once after VDD is up. This is not changed here.

3.11 ready set before regulation with en tied high
   With en tied to the supply and dis low, run rises with VDD, so the logic
   sees no enable edge (design review, findings V6 and M1). The powerup
   bench ties en to the supply ramp through 1 kOhm and holds the discharge
   latch discharging, the ready flop set and the skip flops opposite until
   VDD reaches 0.7 V, because a start from 0 V with uic gives each latch
   only the state that one ramp happens to leave. With no power-on reset
   (powerup bench, 2026-12-22, commit c396ebc with the reset taken out of
   the top cell), on a 100 us ramp, ready stayed high from 0.7 V on and
   read 1.42, 1.56 and 1.29 V at tt, ss_cold and ff_hot before VHV first
   reached 7.2 V. On the 200 ns ramp ready read 1.98 V at ff_hot and was
   cleared at ss_cold, and at tt the ready flop lost its set state with the
   bench's 5 ns step but kept it from 120 ns with a 1 ns step, because run
   lags VDD under about 1 V and gives the flops only a partial reset. VHV
   regulated in every one of these runs: the same lag of run raised arm,
   which flipped the discharge latch to running, so the latch fault of
   finding V6 did not show here.

   A power-on reset (por) is now placed in the top cell ahead of the
   logic. It holds the logic's en input low, parked, until VDD exceeds one
   PMOS and one NMOS threshold, and a Schmitt trigger gives it one clean
   edge on a slow ramp. Holding en low clears every flop and raises arm,
   so run then rises as after an enable and the strong gdiv pull-down
   flips the latch. The RTL and the synthesised logic are unchanged. The
   detector has no time constant, so it releases at the same level on any
   slow ramp: 1.14, 1.45 and 0.77 V at tt, ss_cold and ff_hot on a 1 ms
   ramp, and 179, 225 and 126 ns into a 200 ns ramp. It draws 0.20, 0.15
   and 0.27 uA (por bench). On a falling supply it clears at 1.12, 1.43
   and 0.44 V, so it is no brown-out detector at ff_hot.

   The table below gives the powerup bench with the reset in place
   (2026-12-22, commit c396ebc). The settle time runs from VDD reaching
   1.62 V to the last entry of VHV into 7.2 to 7.8 V, and is zero where
   VHV was inside before. ready is read from 0.7 V until VHV first reaches
   7.2 V.

   ==========  ===========  ============  ==================  =======
   Corner      Ramp         Settle time   ready before band   CPU
   ==========  ===========  ============  ==================  =======
   tt          200 ns       4.30 us       0.027 V             128 s
   tt          100 us       0 us          0.000 V             460 s
   ss_cold     200 ns       8.58 us       0.032 V             196 s
   ss_cold     100 us       0.61 us       0.026 V             401 s
   ff_hot      200 ns       3.44 us       0.001 V             106 s
   ff_hot      100 us       0 us          0.000 V             620 s
   ==========  ===========  ============  ==================  =======

   With the reset in place, startup at ss_cold reads 7.51 us, and
   powerdown reads a fall of 0.85, 0.82 and 0.99 us and a shutdown current
   of 0.19, 0.11 and 0.38 uA at tt, ss_cold and ff_hot, against -0.013,
   -0.048 and 0.046 uA before. Regulation at tt and 20 uA reads 0.60 %,
   72 mV, 253.4 uA and 32.9 %, as before within the scatter of the time
   step, and the model agrees with the transistors within 4.99 % at tt
   (model bench) against 4.8 % before. The stress bench at ff_hot reads 2.14 V across the output
   inverter of the reset, with enq at 2.06 V and enb at -0.07 V just after
   en rises at 0.3 us. Under Gear the same run reads enq at 2.00 V and
   2.00 V across the inverter, so this is the ringing of the trapezoidal
   rule of note 1.15, and the worst device of the thin_oxide row is still
   in the clock generator (2.32 V).

3.12 ready dropping after it was set
   The waveforms of the powerup runs of commit 4c598aa (clean-clone CI,
   2026-12-22) show ready falling to 0 V after VHV first entered the band,
   at every corner: two or three times on the 200 ns ramp and 14 to 17
   times on the 100 us ramp, each time at a falling edge of want. The
   ready flop takes a constant 1 and is cleared only by run, and run and
   the reset's output stayed at VDD throughout. The tt run on the 200 ns
   ramp was repeated to 8 us with trtol 1 and a largest step of 0.5 ns,
   and ready then stayed high through all 16 falling edges of want after
   it was set. So this is the held latch of the kit's flop flipping under
   the default time step (notes 4.8 and 4.14), not the circuit. The
   powerup_ready row reads ready only until VHV first reaches 7.2 V, so
   its figure is not touched, but no row judges ready after that in a
   whole-circuit bench, and the short_phases item lists it.

4 Whole-circuit simulation
==========================

4.1 A 25 us regulation run had not finished after 9 CPU minutes
   Three causes were found. The ``.tran`` step of 0.2 ns also set the
   largest time step, so ngspice could never take longer steps during the
   skip-mode pauses. The 25 separate res_xhigh_po units, each a
   voltage-dependent behavioural resistor, took about 40 % of the device
   evaluation time. The standard cells of the logic took about 40 % more.
   The step is now 5 ns, the divider string is simulated as one
   instance for each section between taps (which carries the same
   mismatch, since the kit scales it with the root of the area), and the
   truncation tolerance is relaxed (see 4.3).

4.2 Every bench ran twice
   A ``.control`` block that calls ``run`` in a batch-mode deck makes
   ngspice run the analysis again after the block. Each control block now
   ends with ``quit``.

4.3 Accuracy of the relaxed time step
   On the first 3 us of the ramp at tt, with a converged reference of
   5.004 V at 3 us (trtol 1, 0.5 ns largest step, both trapezoidal and
   Gear), the default trtol of 7 gave 4.936 V and trtol 15 gave 4.903 V,
   about 2 % low, for 1.5 times fewer time points. Gear integration with
   the relaxed tolerance gave 3.67 V and is not used. trtol 15 is used,
   because it errs on the side of a weaker pump.

4.4 A clock generator node at -4.4 V
   With trtol 15 the trapezoidal rule rang on a node between two series
   PMOS devices that were both off, and one long step threw the node to
   -4.4 V at 7.92 us in the stress bench at tt. The node has no DC path
   and only femtofarads to hold it, so nothing damped the ringing. xmu 0.4
   damps the trapezoidal rule, and the node then stayed above 0 V, but the
   damping cost the flops of the logic their state in one of the 36
   regulation runs of one full run and in three of the next (note 3.6), so
   it was dropped. The stress bench
   therefore prints the lowest pump node (vpump_min_v) apart from the
   lowest node of all (vnode_min_v), which this artifact can reach.

4.5 The 25-unit string costs nine times the merged one
   The cost was measured with ``.option acct`` in a deck of the divider
   alone at tt: VHV pulsed between 7.3 and 7.8 V every 400 ns for 200 us,
   with a largest step of 1 ns, so both strings took the same 206008 time
   points. The same comparison was made on the regulation bench at tt and
   20 uA, from a scratch copy of the cells in which divider held the 25
   units. Each pair ran at the same time on the same loaded machine, so
   the ratios count more than the seconds. The table below gives the
   counts that ngspice reported.

   ==================  ============  ==========  =========  =============  ==============
   Deck                String        Iterations  Analysis   Per iteration  Of it, load
   ==================  ============  ==========  =========  =============  ==============
   divider alone       merged        413514      21.3 s     52 us          34 us
   divider alone       25 units      413014      187.6 s    454 us         299 us
   regulation, 20 uA   merged        171801      437.1 s    2.54 ms        2.03 ms
   regulation, 20 uA   25 units      173162      652.0 s    3.77 ms        3.06 ms
   ==================  ============  ==========  =========  =============  ==============

   The 25 units add half to every whole-circuit run, while a regulation
   run already takes more than its CPU budget (open item cpu_budget), and
   they move the mean of VHV by only 0.6 mV (7.4928 V, against 7.4934 V
   with the merged model). The whole-circuit benches therefore keep the
   merged model, tuned on the 25 units. Its lower compensation unit is 16
   x 11.6 um instead of 16 x 11.4 um, and its lower section 0.1 um longer
   than its four units, because the kit applies its voltage coefficients
   to the voltage across a whole instance. The divider_model bench runs
   both strings side by side, and its rows hold the merged model within 2
   ns of the lag and within 1 mV of the DC error of the 25 units. The
   table below gives the figures of both (divider_model).

   ===========  ===============  ===============  ================  ================
   Corner       Lag, 25 units    Lag, merged      DC error, units   DC error, merged
   ===========  ===============  ===============  ================  ================
   tt           0.53 ns          0.47 ns          -10.26 mV         -10.13 mV
   ss_cold      -2.91 ns         -2.51 ns         -10.20 mV         -10.07 mV
   ff_hot       1.45 ns          1.04 ns          -10.32 mV         -10.09 mV
   ===========  ===============  ===============  ================  ================

4.6 Figures that rested on the truncation tolerance
   With trtol 15 a regulation run read the mean of VHV several mV low and
   the ripple at ff_hot 44 % above a converged reference (finding T1 of the
   review of the first whole circuit). The regulation bench at 20 uA was
   run at tt and ff_hot with a reference (trtol 1, largest step 0.5 ns)
   and with candidate settings, all trapezoidal, on the circuit with the
   three-flop logic, the schematic chain with its wire-load estimates and
   the first clock generator. Each run was 25.6 us long, and every figure
   is taken over the window of the regulation bench (15 to 25 us after
   enable). The packet is the rise of VHV over one half clock period of a
   burst, corrected for the load droop of 10 mV, and a burst is a run of
   such half periods. The table below gives the figures. Iterations count
   the Newton iterations of the whole run, which track CPU time better than
   seconds on a shared machine.

   =======  ===========================  =========  ========  ========  ==========  ===============  =========  ==========
   Corner   Setting                      VHV mean   Ripple    Idd       Efficiency  Packet, mean     Packets a  Iterations
                                                                                    and largest      burst
   =======  ===========================  =========  ========  ========  ==========  ===============  =========  ==========
   tt       reference                    7.4970 V   70.7 mV   259.3 uA  32.19 %     31.8 / 33.8 mV   2.33 / 3   609824
   tt       trtol 15, bypass             7.4929 V   88.4 mV   260.2 uA  32.04 %     31.6 / 54.6 mV   2.10 / 4   171650
   tt       trtol 7                      7.4972 V   76.9 mV   263.7 uA  31.64 %     32.1 / 42.5 mV   2.26 / 3   237370
   tt       trtol 7, bypass              7.4946 V   70.9 mV   260.0 uA  32.07 %     31.8 / 33.7 mV   2.20 / 3   237725
   tt       trtol 7, bypass, chgtol      7.4914 V   79.4 mV   262.0 uA  31.80 %     32.3 / 41.7 mV   2.05 / 3   188031
   tt       trtol 3, bypass, chgtol      7.4929 V   70.7 mV   258.3 uA  32.27 %     31.9 / 34.1 mV   2.18 / 3   231368
   ff_hot   reference                    7.5027 V   88.1 mV   263.7 uA  28.84 %     42.6 / 44.1 mV   1.88 / 2   523217
   ff_hot   trtol 15, bypass             7.4964 V   126.5 mV  268.6 uA  28.25 %     43.1 / 59.0 mV   1.86 / 3   135277
   ff_hot   trtol 7                      7.5031 V   119.5 mV  269.3 uA  28.24 %     42.5 / 81.5 mV   1.84 / 3   185063
   ff_hot   trtol 7, bypass              7.4977 V   121.3 mV  272.1 uA  27.90 %     43.5 / 82.5 mV   1.84 / 3   184117
   ff_hot   trtol 7, bypass, chgtol      7.4939 V   91.8 mV   267.6 uA  28.34 %     42.4 / 44.3 mV   1.79 / 2   149378
   ff_hot   trtol 3, bypass, chgtol      7.4817 V   214.2 mV  262.3 uA  28.83 %     42.4 / 48.3 mV   1.94 / 6   200565
   =======  ===========================  =========  ========  ========  ==========  ===============  =========  ==========

   chgtol here is 1e-13, ten times the default. Only ngspice's default
   truncation tolerance (trtol 7, no bypass) holds the mean of VHV within
   5 mV and the supply current and efficiency within 3 % at both corners,
   and it is what the benches use. Its ripple reads 9 % above the reference
   at tt and 36 % above it at ff_hot. The packet heights agree within
   0.5 mV, and the bursts take two or three packets in both, so the
   difference is where the worst burst falls in the window. The largest
   step at ff_hot, 81.5 mV, is two packets 13 ns apart after a short pclk
   phase. It was first read as a late decision of the falling-edge skip
   flop, but note 4.8 traced such phases to the integration step, so the
   default setting reads the ripple high, not truer. A larger chgtol saves a fifth of the iterations but lets a
   burst at ff_hot run on for six packets, and bypass moved the mean at
   ff_hot by 5.0 mV and its supply current by 3.2 %, so neither is used.
   The default costs 1.4 times the iterations of trtol 15.

   The study was repeated on the extracted chain, the second clock
   generator and the precharged regulation bench of note 4.9 (window 3 to
   13 us after enable, with a 1 us hold), at 20 uA. Time points are given
   in place of iterations, because the reference run printed no counters.

   =======  ===========  =========  ========  ========  ==========  ===============  =========  ===========
   Corner   Setting      VHV mean   Ripple    Idd       Efficiency  Packet, mean     Packets a  Time points
                                                                    and largest      burst
   =======  ===========  =========  ========  ========  ==========  ===============  =========  ===========
   tt       reference    7.4926 V   69.6 mV   254.4 uA  32.76 %     30.3 / 33.3 mV   2.27 / 3   57161
   tt       trtol 7      7.4937 V   80.8 mV   255.4 uA  32.63 %     30.3 / 46.8 mV   2.25 / 3   17566
   ff_hot   reference    7.4986 V   96.0 mV   260.6 uA  29.13 %     43.8 / 45.8 mV   1.98 / 2   52386
   ff_hot   trtol 7      7.4978 V   127.3 mV  264.9 uA  28.65 %     43.8 / 73.3 mV   1.94 / 3   14751
   =======  ===========  =========  ========  ========  ==========  ===============  =========  ===========

   The default holds the mean of VHV within 1.1 mV and the supply current
   and efficiency within 1.6 % of the reference. Its ripple reads 16 % and
   33 % high, with the same mean packet at both corners. Its largest step
   is again two packets close together after a short pclk phase, which
   note 4.8 shows to be an error of the long steps between clock edges, so
   the ripple figures of CI are on the high side.

4.7 A regulation run costs three times its CPU budget
   A 25.6 us regulation run at tt with the four-flop logic and trtol 15
   took 573 CPU-s on this machine with one other run beside it (171309
   iterations, 26454 time points), against 3 CPU minutes. The cost was
   taken apart with ngspice's own counters. The device load is 81 % of
   the time, at 2.7 ms an iteration. Blocks simulated alone with a fixed
   0.05 ns step put 1.01 ms an iteration in the logic's 182 transistors,
   0.33 ms in the clock generator, 0.19 ms in the chain and 0.29 ms in
   divider, comparator and discharge. The logic's special_nfet devices are
   not the cause: with them swapped for nfet_01v8 the load time was the
   same. In regulation a half-idle clock period takes 30 time points,
   almost all for the two edges of clk through the logic, and a period
   with a packet takes 64. The CPU time of a run also varies by up to two
   times with the load of the machine, because the cores share their
   caches, so the counts above are the figures to compare.
   The logic went to three flops (note 3.8), which cut its load by 27 %.
   Bypass saved about a tenth and a larger chgtol a fifth, but both failed
   the convergence study of note 4.6, whose default truncation tolerance
   adds 40 % instead. Ending the regulation bench at 20.6 us, with the window
   at 10 to 20 us after enable, was tried and undone: at ss_cold with
   30 uA drawn, VHV reaches regulation only 15 us after enable, so the
   window caught the ramp at 6.95 V (vhv_30ua in the CI run of
   2026-12-21). A regulation run therefore still costs about three times
   its budget, and the open item cpu_budget keeps the figures.

4.8 Short clock phases in skip mode
   In the regulation bench at tt and ff_hot with 20 uA drawn and the
   project's settings (trapezoidal, trtol 7, largest step 5 ns), pclk had
   runts of 0.6 to 2.6 ns and pulses of 6 to 17 ns, which the clock
   generator passed on as short phases. They are made by the solver and not
   by the circuit. Between its clock edges a flop of the kit holds its
   state in its own feedback loop only, and the kit's cell netlist gives
   the loop nodes no wiring capacitance and no junction area, so they carry
   little more than gate capacitance. A step of 0.1 ns or more is long
   against the switching of these nodes. Within one step the solver no
   longer keeps the order of events inside a flop, and Newton's iteration
   can leave a held latch in its other state.

   Two kinds of event were traced. At a clock edge, one step of 0.1 to 0.4
   ns carried the edge of gated_clk, the new output of the flop clocked by
   it and the closing of the other flop's slave latch, so the other flop
   took the new data. fall_phase followed rise_phase on a rising edge, and
   rise_phase took its master's value on a falling edge. Near an edge of
   want, 3 to 12 ns from any clock edge, a step of 0.2 to 5 ns flipped the
   flop whose slave was closed, and trapezoidal ringing followed, with
   values that change sign from step to step. With Gear the mux output and
   fall_phase jumped to VDD while want was at 0.25 V, far below any input
   threshold (pump_ctrl alone, ff_hot), and in the whole circuit fall_phase
   dropped and came back while want was at 2 mV.

   The logic was simulated alone at ff_hot and tt, with its loads, the
   clock through 500 ohm and want from a tanh source through 200 ohm and 10
   fF. want falls at 120.5 ns plus an offset of 0 to 49 ns, which spans one
   clock period, and rises 60 ns later, with a 10-90 % time of 0.3, 1, 3 or
   10 ns. Both flops are high from the falling clock edge at 145.5 ns, so
   the offsets from 25 to 49 ns let want fall in the state of the traced
   events. A case fails when a flop output crosses mid-supply other than
   within 3 ns of its own clock edge. Segmented clock edges means a PWL
   clock with the same 1 ns ramps drawn in four segments, so that each
   corner is a breakpoint and the solver restarts with a short step under
   every edge of gated_clk. The results are given in the following table.

   ======  =========================================  =====  ======  ==========  ===========
   Corner  Setting                                    Cases  Failed  pclk under  Time points
                                                                     20 ns       a case
   ======  =========================================  =====  ======  ==========  ===========
   ff_hot  reference (trtol 1, largest step 0.01 ns)     27       0           0        30083
   ff_hot  project                                      200     200           0          237
   ff_hot  largest step 1 ns                            200     200           0          426
   ff_hot  largest step 0.5 ns                          100       1           0          725
   ff_hot  trtol 1                                      100       2           1          470
   ff_hot  Gear                                         200       4           0          341
   ff_hot  segmented clock edges                        100       3           1          419
   ff_hot  same, largest step 1 ns                      100       5           4          619
   tt      reference                                     14       0           0        30083
   tt      project                                      200       7           3          254
   tt      segmented clock edges                        100       4           2          434
   tt      same, trtol 3                                100       2           1          505
   tt      same, trtol 1                                100       3           2          635
   tt      same, largest step 1 ns                      100       0           0          628
   ======  =========================================  =====  ======  ==========  ===========

   In the reference no flop output moved by more than 82 mV between its own
   clock edges, whatever the time or rate of the want edge, and no case
   gave a short pclk pulse. On a rising edge at ff_hot, rise_phase reached
   mid-supply 0.17 ns after gated_clk and the new data reached the
   falling-edge flop 0.27 ns after it, well after that flop's slave had
   closed. With the project's settings the step that held this edge was
   0.32 ns long, and fall_phase rose with rise_phase in every case. No
   event is the late decision of a metastable flop either. The netlist
   spice/pump_ctrl.spice matches the RTL and the kit's pin order of every
   cell (CLK or CLK_N, D, RESET_B, VGND, VNB, VPB, VPWR, Q for dfrtp_1 and
   dfrtn_1). In the whole-circuit runs that probed it, run stayed between
   1.795 and 1.803 V at tt and between 1.972 and 1.983 V at ff_hot, and VDD
   above 1.968 V at ff_hot, so neither can reset or clock a flop.

   The whole circuit was run with the regulation bench and probes on pclk,
   want, the flops and the phases, at 20 uA, with the extracted chain. The
   events are counted from 3 us after enable to the end of the 13.6 us run,
   and the figures are taken over the bench's window. Flop events count the
   crossings of mid-supply by either flop output away from its own clock
   edge. The results are given in the following table.

   ======  =====================  ======  ======  ==========  ========  ========  ========
   Corner  Setting                Time    Flop    pclk under  VHV mean  Ripple    Idd
                                  points  events  20 ns
   ======  =====================  ======  ======  ==========  ========  ========  ========
   tt      project                 17617       5           3  7.4926 V  72.7 mV   253.1 uA
   tt      Gear                    27357       9           4  7.4939 V  87.6 mV   247.3 uA
   tt      segmented clock edges   25893       5           4  7.4937 V  80.7 mV   254.8 uA
   tt      largest step 0.5 ns     37767       0           0  7.4928 V  71.7 mV   254.9 uA
   tt      segmented, 0.5 ns       45128       0           0  7.4930 V  69.7 mV   254.8 uA
   ff_hot  project                 14364      17           7  7.4977 V  115.2 mV  265.2 uA
   ff_hot  largest step 1 ns       22454       6           0  7.4983 V  115.4 mV  263.5 uA
   ff_hot  Gear                    23785       9           3  7.4993 V  95.2 mV   256.8 uA
   ff_hot  segmented clock edges   22669       8           4  7.4988 V  97.1 mV   265.1 uA
   ff_hot  largest step 0.5 ns     34868       2           0  7.4986 V  96.9 mV   260.9 uA
   ff_hot  segmented, 0.5 ns       42326       3           0  7.4996 V  97.3 mV   263.8 uA
   ======  =====================  ======  ======  ==========  ========  ========  ========

   Short phases need short steps under the edges of want as well as of the
   clock, and no setting tried gives them cheaply. A largest step of 0.5 ns
   removed every short pclk pulse and phase at both corners in the whole
   circuit, at 2.14 times the time points of the project's settings at tt
   and 2.43 times at ff_hot, but at ff_hot two or three flop events a run
   remained, with or without segmented clock edges, and happened not to
   shorten a phase. Segmented clock edges alone removed the events at clock
   edges and none near edges of want, at 1.47 and 1.58 times the time
   points. Both together cost 2.56 and 2.95 times and still left three
   events at ff_hot. Gear and a largest step of 1 ns left events in the
   whole circuit, and trtol 1 or 3 left them in the logic alone. No change
   to the RTL is needed, because no event is real.

   The benches keep the project's settings, because CI cannot carry twice
   the time points (note 4.7). Their means and supply current agree with
   the runs with a largest step of 0.5 ns within 1 mV and 2 %. Their ripple
   can include the extra packets of these events. In both runs at ff_hot
   that read about 115 mV, the highest point of VHV came 16 and 38 ns after
   a flop event, against 97 mV with a largest step of 0.5 ns, which
   suggests that these events add to the ripple read at ff_hot. Where a
   ripple figure must be free of short phases, a largest step of 0.5 ns is
   the cheapest setting found, although at ff_hot it makes the events rarer
   rather than removing them. The bench benches/blocks/pump_ctrl_skip.sp
   repeats six cases of the reference and prints skip_hold_v, the largest
   swing of a skip flop output between its own clock edges. It reads 0.066
   V at tt and 0.087 V at ff_hot, against 0.019 V and 2.05 V with the
   project's settings.

4.9 Regulation bench started from a precharged output
   In a regulation run that starts drained, the start-up ramp takes 4 to
   15 us of full-rate pumping before the 10 us window, and at ss_cold with
   30 uA it is the larger part of the run. The bench now holds VHV at 7.4 V
   through a bench switch for 2 us from enable, while the comparator asks
   for charge and the chain fills, and takes its figures from 3 to 13 us
   after enable. No figure is taken during the hold, and device stress is
   judged on the stress bench, which still starts drained. The powerdown
   bench uses the same hold and drops enable 4 us after it rises.
   The precharged runs were compared with the drained runs of the
   clean-clone CI run of 2026-12-21 (window 15 to 25 us), at 20 uA except
   where noted.

   ==================  ========  =========  ========  ========  ==========  ===========
   Corner              Start     VHV mean   Ripple    Idd       Efficiency  Time points
   ==================  ========  =========  ========  ========  ==========  ===========
   tt                  drained   7.4936 V   91.5 mV   253.3 uA  32.91 %     34920
   tt                  held 1us  7.4937 V   80.8 mV   255.4 uA  32.63 %     17566
   ss_cold             drained   7.4859 V   51.9 mV   292.0 uA  31.62 %     48438
   ss_cold             held 1us  7.4862 V   52.4 mV   292.9 uA  31.53 %     24445
   ff_hot              drained   7.4987 V   97.4 mV   260.8 uA  29.11 %     29073
   ff_hot              held 1us  7.4978 V   127.3 mV  264.9 uA  28.65 %     14751
   ss_cold, 30 uA      drained   7.4848 V   41.8 mV   448.1 uA  32.19 %     58179
   ss_cold, 30 uA      held 2us  7.4847 V   51.1 mV   446.6 uA  32.30 %     36043
   ==================  ========  =========  ========  ========  ==========  ===========

   The means agree within 1 mV and the supply current and efficiency
   within 1.6 %. The ripple differs as two windows of the same steady
   state do, by the packets of the worst burst. With a 1 us hold at
   ss_cold and 30 uA, VHV fell to 7.32 V after release and reached
   regulation only 3 us later, because the pump has little drive to spare
   there and the chain was not yet full, so the hold is 2 us. Its lowest
   point in the window is then 7.456 V against 7.461 V drained. The held
   runs of this table were 14.6 to 16.6 us long, and the bench is 13.6 us.

4.10 A clock without breakpoints read a larger ripple
   Each edge of the pulse source is a breakpoint, after which ngspice
   restarts with a short step, and an idle clock period costs about 30
   time points for that alone. A clock source with 1 ns tanh edges and no
   breakpoints took 59 % fewer time points at tt (precharged bench, 20 uA,
   1 us hold), but read a ripple of 117 mV at tt and 169 mV at ff_hot,
   against 70 and 96 mV in the reference of note 4.6, with bursts of up to
   four packets. With trtol 2 it took as many time points as the pulse
   source at trtol 7 and still read 119 and 152 mV. The pulse source is
   kept. A vntol of 10 uV or an abstol of 100 pA saved under 2 % of the
   iterations in a 6 us run at tt and is not used either.

4.11 CI time with the held start
   A clean-clone .ci/run of commit ee06725 was run with an empty HOME and
   CI set, on 8 cores with nothing else running, and its time was taken as
   the wall time and the user and system time of all its processes. It
   took 1633 s and 10205 CPU-s, that is 27.2 minutes and 170 CPU minutes.
   The run before it, of commit ce000a1 with other simulations beside it
   for its first 25 minutes, took 37.5 minutes and 191 CPU minutes and gave
   the same figures, against 59 minutes and 395 CPU minutes with the
   drained regulation bench. The table below gives the wall time of the
   whole-circuit runs, with eight runs sharing the eight cores.

   ==========  ====  ===========  ==========  =======
   Bench       Runs  Length       Mean        Longest
   ==========  ====  ===========  ==========  =======
   regulation  36    13.6 us      212 s       447 s
   startup     3     15.6 us      305 s       394 s
   stress      3     21 us        292 s       371 s
   powerdown   3     14.6 us      91 s        103 s
   ==========  ====  ===========  ==========  =======

   A regulation run averages 183 s at tt, 280 s at ss_cold and 172 s at
   ff_hot. Two more clean-clone runs with the same benches, of commits
   5965f43 and dadccca, took 1764 s and 11215 CPU-s (29.4 minutes and 187
   CPU minutes) and 1629 s and 9298 CPU-s (27.2 minutes and 155 CPU
   minutes), with the same figures. The CPU time of identical work varies
   by a fifth with how the runs share the cores' caches, so the budget of
   180 CPU minutes is met in two of the three runs, and a 25 us run would
   still take several times 3 CPU minutes.

   With the model, logic and flow benches and their two faults, whose
   budget is 200 CPU minutes, a clean-clone run of commit 872299a took
   1994 s and 13176 CPU-s (33.2 minutes and 220 CPU minutes), and one of
   commit dfdcb6f, with the two configurations run at once, took 1874 s
   and 12924 CPU-s (31.2 minutes and 215 CPU minutes). A run of commit
   1c5ffc0, which differs from it only in documents, took 2027 s and
   14338 CPU-s (33.8 minutes and 239 CPU minutes) with the same figures,
   and one of commit 66a61d6, whose stage deck clocks its fixtures from a
   second generator, took 2259 s and 15496 CPU-s (37.7 minutes and 258 CPU
   minutes).
   The new benches
   account for about 13 CPU minutes (model 440 s, flow 151 s, model_stage
   54 s, logic 11 s and the faults 24 s of wall time at eight runs to
   eight cores). The rest came from the same decks running slower, as the
   table below shows for the mean wall time of a run.

   ==========  =======  =======  =======  =======  =======
   Bench       ee06725  5965f43  dfdcb6f  1c5ffc0  66a61d6
   ==========  =======  =======  =======  =======  =======
   regulation  213 s    228 s    250 s    282 s    307 s
   startup     305 s    395 s    400 s    458 s    479 s
   stress      292 s    337 s    498 s    487 s    526 s
   powerdown   92 s     135 s    121 s    147 s    147 s
   ==========  =======  =======  =======  =======  =======

   A CI machine may have only two cores, so a clean-clone run of commit
   fda89f9, which differs from 66a61d6 only in documents, was made on two
   of the eight cores (``taskset -c 0,1``, so that signoff ran two
   simulations at a time), with an empty HOME, CI set and nothing else
   running. It exited 0 with the same figures, and took 6039 s and 11969
   CPU-s, that is 100.7 minutes against 120 and 199.5 CPU minutes against
   200. A regulation run averaged 239 s there, against 307 s with the
   runs of both configurations sharing eight cores in the run of 66a61d6,
   so the CPU time of the eight-core runs is raised by the sharing of the
   cores' caches. The budget of the two-core machine therefore holds, by
   half a CPU minute, while the eight-core runs before it missed both the
   200 CPU minutes and the 30 minutes that CI aims at.

   A last clean-clone run on all eight cores, of commit 8c81ef7, which
   differs from fda89f9 in comments of the stage deck and in two unused
   checks taken out of the scripts, exited 0 with the same figures in 1510
   s and 10986 CPU-s, that is 25.2 minutes and 183.1 CPU minutes. A
   regulation run averaged 218 s there, against 307 s in the run of
   66a61d6 and 239 s with two at a time in the run of fda89f9, for the
   same work, so the machine ran it faster than in any earlier run of
   the day. The CPU time of CI follows the machine's
   speed more than any change of the benches: the same decks have taken
   from 155 to 258 CPU minutes.

4.12 A 25 us run measured at ss_cold
   The plan's budget of 3 CPU minutes for a 25 us whole-circuit run, to be
   measured on the first ss_cold run (metboost architecture, section 4.7),
   was measured on commit 0c3b086 with scratch copies of the regulation
   deck of ``signoff sim`` at 20 uA, lengthened to 25.5 us (25 us after
   enable, with the held start of note 4.9), with ngspice's own counters
   (``.option acct`` and ``rusage all``). The two long runs ran at the same
   time on the 8 cores with one other run beside them.

   ==========================  ==========  ==========  ========  ========  ===========  =======
   Run                         CPU         Iterations  Accepted  Rejected  Device load  Factor
                                                       steps     steps     time         time
   ==========================  ==========  ==========  ========  ========  ===========  =======
   tt, 13.6 us (CI length)     250 s       120221      17562     5073      187 s        30 s
   tt, 25.5 us                 379 s       215879      31527     8662      284 s        46 s
   ss_cold, 25.5 us            614 s       325920      42952     15721     467 s        72 s
   ==========================  ==========  ==========  ========  ========  ===========  =======

   The 25 us run takes 2.1 times its budget at tt and 3.4 times at
   ss_cold. The 13.6 us deck took 250 s at tt alone on the machine, and
   328 s at ss_cold through ``signoff sim`` with the two long runs beside
   it, against means of 183 s at tt and 280 s at ss_cold with eight runs
   sharing the cores in the CI run of ee06725 (note 4.11). Its 17562
   accepted steps at tt are the 17566 time points that note 4.6 counted,
   so the machine now runs the same work more slowly.

   Three causes were ruled out. With ``itl4`` at 20, 40 and 100 instead
   of 10 the tt run took exactly the same iterations and steps and gave
   the same figures, so no step is rejected for want of Newton
   convergence: every rejection is the truncation error test. With the
   voltage coefficients of the kit's res_xhigh_po body taken out (a
   scratch copy of the kit's resistor file, 4 us at tt) the run took 1 %
   more iterations, so the behavioural divider and comparator resistors
   do not slow Newton down. Leaving out signoff's compatibility mode
   (``ngbehavior=hsa``) changed the iterations by 0.1 %.

   What is left is the device load: 1768 equations, of which the kit's
   body-resistance network (rbodymod 1 in every MOS model) adds three
   internal nodes to each of the 313 MOS devices, and 1.3 to 1.4 ms of
   device load an iteration, about 4.5 us a MOS, out of 1.9 ms in all.
   At ss_cold, 3 CPU minutes buy about 96000 iterations, and the run
   needs 326000. Even with no rejected step and two Newton iterations a
   step, the fewest that ngspice takes, the 42952 accepted steps would
   cost about 160 s.
   The steps are set by the four breakpoints a clock period and by the
   truncation tolerance, which the convergence study of note 4.6 fixed,
   and looser settings read the ripple and the flops wrongly (notes 4.6,
   4.8 and 4.10). The budget is therefore out of reach for this circuit on
   this machine without trading accuracy, after the attempts of notes 4.1
   (step, merged divider), 4.7 (three flops, bypass, charge tolerance), 4.9
   (held start) and 4.10 (clock without breakpoints, vntol and abstol). It
   stays open as cpu_budget.

4.13 The logic's transistors at every time point
   Every time point of a regulation run evaluates all 313 MOS, and the
   kit's cells of pump_ctrl are 139 of them. A proxy with the whole logic
   as XSPICE gates and bridges took more than twice the time points and
   saved nothing (design review, finding V4). The bridges were not the
   cause. ngspice lowers trtol to 1 for the whole circuit once it holds an
   XSPICE device ("Reducing trtol to 1 for xspice 'A' devices") unless
   the control variable xtrtol is set. The same mixed deck at tt and
   20 uA, run side by side with the transistor deck, gave the counts in
   the table below (ngspice's own counters, 2 us hold).

   ======================  ==============  ===========  ==========  ======
   Logic                   trtol           Accepted     Iterations  CPU
                                           time points
   ======================  ==============  ===========  ==========  ======
   kit cells               7               17562        120221      96 s
   skip flops as XSPICE    1, by ngspice   41688        218075      141 s
   skip flops as XSPICE    7               18603        111690      67 s
   ======================  ==============  ===========  ==========  ======

   The regulation bench now places ``metboost_mixed``, a copy of the top
   cell that ``make mixed`` writes with pump_ctrl_mixed in place of
   pump_ctrl. pump_ctrl_mixed is written from the transistor netlist by
   metboost/mixed.py. The clock gate and the two skip flops (and2_4,
   dfrtp_1 and dfrtn_1, 68 MOS) become XSPICE gates and flops with the tt
   Liberty delays (0.15 ns through the gate, 0.33 ns from clock to
   output). Every cell with a pin on an analog block stays in the kit's
   transistors: the skip gate and the ready flop on want, and the drivers
   of pclk, park and run. Each net into the models keeps the Liberty input
   capacitance of the pins it lost (9.6 fF on run), and the flop outputs
   reach the kept cells through bridges with 0.1 ns edges. The deck sets
   xtrtol to 7, ngspice's default, which the study of note 4.6 chose.

   The models draw no supply current. After each regulation run the post
   script runs benches/regulation_logic.sp under the run's own corner:
   both views of the logic side by side, each on its own supply, idle for
   three clock periods and running for three, with a largest step of
   0.1 ns. The difference of their supply charge per idle period and per
   pclk edge, scaled by the 200 clock periods and the pclk edges of the
   run's window, is added to idd. It came to 1.15, 1.11 and 1.92 uA at tt,
   ss_cold and ff_hot at 20 uA. A 20 ps step read the two charges 1.9 %
   and 0.6 % lower (an earlier deck of four periods each, tt). The post
   script fails the run if the two views disagree on a pclk edge.

   The table below compares the new bench (mixed logic) with the bench of
   commit 23e5b33 (kit cells) and with a reference (kit cells, trtol 1,
   largest step 0.5 ns), all held for 2 us, at 20 uA. The window is taken
   from 1 us after the hold switch opens, which the post script finds on
   the switch's control node, and spans 10 us as before. A packet is one
   pclk edge, a burst is a run of pclk edges less than 30 ns apart, and
   the burst columns count the bursts of one, two, three and four packets
   in the window. Short gaps are pclk edges less than 20 ns apart, the
   short phases of note 4.8.

   =======  ==========  ========  ======  ========  ==========  ===========  =====
   Corner   Bench       VHV mean  Ripple  Idd       Efficiency  Bursts of    Short
                                                                1/2/3/4      gaps
   =======  ==========  ========  ======  ========  ==========  ===========  =====
   tt       23e5b33     7.4932 V  84 mV   257.8 uA  32.32 %     3/40/11/1    4
   tt       new         7.4930 V  71 mV   255.2 uA  32.66 %     0/39/13/0    0
   tt       reference   7.4934 V  69 mV   254.4 uA  32.76 %     0/39/13/0    0
   ff_hot   23e5b33     7.4986 V  114 mV  268.5 uA  28.28 %     1/33/1/10    19
   ff_hot   new         7.4987 V  93 mV   265.6 uA  28.59 %     2/45/0/0     0
   ff_hot   reference   7.5001 V  92 mV   260.7 uA  29.13 %     1/45/0/0     0
   =======  ==========  ========  ======  ========  ==========  ===========  =====

   The new figures come from the 2-core CI run of commit 66502fe. Against
   the bench of 23e5b33 the mean of VHV moved by 0.2 and 0.1 mV, the
   supply current by -1.0 % and -1.1 % and the efficiency by 1.0 % and
   1.1 % of itself, all within 5 mV and 3 %. The ripple fell by 16 % at
   tt and 19 % at ff_hot, which the packets per burst explain. The old
   bench's short gaps, 4 at tt and 19 at ff_hot, made bursts of four
   packets, where the new bench bursts as the reference does: the same
   counts at tt, and at most two packets at ff_hot. The new ripple is
   within 2.5 and 0.7 mV of the reference's. With the 2 us hold VHV first
   reached its window mean within 0.7 us of release in every run but two
   ff_hot samples at no load and ss_cold at 30 uA, 1.2 to 1.3 us after
   it, as with the old bench. The skip flops no longer flip between clock edges in the
   regulation bench, because they are event-driven. The mismatch samples
   of the new bench are other draws than those of 23e5b33: sample 3 at tt
   and no load regulates between 7.55 and 7.60 V there against 7.41 and
   7.45 V before, which points to the seeded draws falling on other
   devices once the netlist holds 68 fewer MOS. The rows under mismatch
   therefore take five new samples.

   A hold of 1 us below 30 uA was tried for a further saving. Its means,
   supply currents and efficiencies at tt and ff_hot stayed within the
   tolerances above, and its run at tt cost 0.70 of that of 23e5b33 in
   the way given below. The regulation waveforms of its CI run showed
   VHV still settling into the window. At ff_hot, and in three of the five
   samples at tt and no load, VHV first reached its window mean 0.8 to
   2.2 us after release, stepping up one burst at a time, where the 2 us
   hold took at most 0.7 us but for ss_cold at 30 uA. The lowest point of
   the window then fell in its first 1.3 us, 10 to 27 mV under the lowest
   point of the rest, and a reference held for 1 us read 110 mV of ripple
   at ff_hot against 92 mV held for 2 us. Such figures read the approach
   and not regulation, so the hold stays 2 us for every load. Why the
   approach steps was not traced further.

   The cost was taken with both decks as ``signoff sim`` wrote them at
   tt and 20 uA, each with its post script, run in turn three times on
   one core with the 2-core CI run of the same commit beside it: 65.1
   CPU-s for the new bench against 78.5 CPU-s for that of 23e5b33,
   medians of whole-process times, a ratio of 0.83 (0.79 to 0.84 pair by
   pair), against 0.75 asked. The three attempts are recorded here: the
   mixed logic with a logic deck of 680 ns gave 0.86, the same with the
   1 us hold 0.70, rejected for the settling above, and the mixed logic
   with the 400 ns logic deck 0.83. The post script's logic deck takes
   about 5 s of the 65 s. What is left is the hold, about 4900 of the
   18600 time points at full-rate pumping, and the 245 MOS that stay
   transistors at every point. A shorter hold needs the chain and divider
   started near their settled levels (initial conditions for every pump,
   boost and middle node at each corner and sample), which was not tried,
   so the 0.75 stays open in signoff/pending as regulation_cost.

   A 25.5 us run at ss_cold and 20 uA (25 us after enable, the length of
   note 4.12, with the 2 us hold) took 172 CPU-s and 301462 iterations
   with the mixed logic, and 243 CPU-s and 325920 iterations with the
   kit's cells (commit 23e5b33), side by side with other runs beside
   them. The same run at tt took 107 CPU-s. The 3 CPU minutes are met on
   this machine today, but the transistor run took 614 CPU-s for the same
   325920 iterations on the day of note 4.12.

4.14 Skip flops that missed edges of a slow clock
   With the clock given 3 ns edges at ss_cold and 20 uA, the regulation
   bench with the kit's cells lost pclk edges: ten of its bursts in the
   window were single packets, and VHV spanned 7.414 to 7.511 V (97 mV).
   A reference (trtol 1, largest step 0.5 ns) read 7.459 to 7.506 V and
   47 mV. pump_ctrl was simulated alone, with want held high and the
   clock through 500 ohm, against a reference with a 0.01 ns step. The
   reference took all 78 pclk edges at tt, ss_cold and ff_hot. The
   default step lost 34 at ss_cold, lost 36 and added 19 at ff_hot, and
   at tt kept pclk right with both flops wrong.

   At a 3 ns edge the step restarts at 0.3 ns at the ramp's first corner
   and doubles to 0.8 to 1.5 ns by its middle. One time point then holds
   all that the reference resolves in about 0.6 ns: gated_clk switching,
   the flops' own clock nodes 0.05 to 0.15 ns later, the clocked flop's
   output and the other flop's data. At ss_cold the step from 77.10 to
   78.00 ns took gated_clk from 1.62 to 0.01 V, and at its end the master
   of fall_phase, closing, read 1.28 V instead of holding 0 V, so
   fall_phase missed its edge and rise_phase then lost the next one. At
   tt and ff_hot a held latch changed state one point earlier, as clk
   crossed the gate's threshold with gated_clk still at 0 V. No input of
   the flops glitched. The held nodes carry about 2 fF of gate capacitance
   alone, because the kit's cell netlist gives them no junction area, so
   a long step has both latch states as solutions. chgtol at 1e-16 and
   Gear left wrong edges, and a largest step of 0.5 ns or a clock drawn
   in six PWL segments removed them all.

   The circuit is right and the step was wrong, so the benches were
   mended. The regulation bench takes the skip flops as event-driven
   models (note 4.13). Its run at ss_cold with 3 ns edges (2-core CI run
   of commit 66502fe) reads 7.459 to 7.506 V, 47.6 mV of ripple and a
   mean of 7.4856 V, against 7.459 to 7.506 V, 47.2 mV and 7.4849 V for
   the reference held for the same 2 us, and its supply current is 0.2 %
   under the reference's. The
   pump_ctrl_tran bench runs the kit's cells with trtol 1 and a largest
   step of 0.5 ns, takes the clock edge as a parameter, and counts wrong
   pclk edges over ten periods with want high (pclk_miss). At 3 ns edges
   its figures agree with the 0.01 ns reference within 0.03 ns and its
   shutdown current within 6 % at the three corners, at about 10 CPU-s a
   corner. Its shutdown current is now integrated on a meter capacitor,
   because the average of i(vsupply) over long steps had read two to nine
   times the reference at tt and ss_cold.

4.15 CI time with the cheaper regulation run
   A clean-clone .ci/run of commit 66502fe was run on two of the eight
   cores (``taskset -c 0,1``, so that each configuration ran two
   simulations at a time), with an empty HOME, CI set and nothing else
   running, and its time was taken as the wall time and the user and
   system time of all its processes. It exited 0 in 1960 s and 3842 CPU-s,
   that is 32.7 minutes and 64.0 CPU minutes, against the 85 minutes that
   CI must keep before the output level and the negative pump land.
   metboost ended SIGNOFF OPEN on thin_oxide alone and pump SIGNOFF PASS,
   pytest passed its 159 cases, and both configurations caught their two
   faults. The same commit's clean-clone run on all 8 cores, in the same
   way, exited 0 in 629 s and 4411 CPU-s (10.5 minutes and 73.5 CPU
   minutes) with the same figures, byte for byte. The table below gives the wall time of the
   whole-circuit runs of the two-core run, with two runs sharing each
   core.

   ==========  ====  ===========  ======  =======
   Bench       Runs  Length       Mean    Longest
   ==========  ====  ===========  ======  =======
   regulation  37    13.6 us      60 s    117 s
   startup     3     15.6 us      135 s   186 s
   stress      3     21 us        141 s   171 s
   powerdown   3     14.6 us      38 s    43 s
   ==========  ====  ===========  ======  =======

   The mean leaves out the post script's logic deck of about 5 s a run.
   The machine ran the same work more than twice as fast as on the day of
   note 4.11, so the 100.7 minutes of that note are no measure of the
   change. Earlier commits of this change, with the 1 us hold that note
   4.13 rejects, were measured the same way. e7b557f took 630 s and
   4401 CPU-s on 8 cores, b2d5938 1970 s and 3864 CPU-s on 2, and 01531db
   535 s and 3787 CPU-s on 8. A run of 23e5b33 on 2 cores took 34.6
   minutes and 68.7 CPU minutes, and b2d5938 and 23e5b33 run side by
   side from clean clones started together, each on two cores of its own
   (``taskset -c 0,1`` and ``2,3``), took 34.0 against 39.6 minutes and
   66.9 against 78.5 CPU minutes. Single regulation decks of those runs,
   repeated side by side in ngspice alone, took 0.48 to 0.54 of the CPU
   of 23e5b33 at no load and 0.68 at ss_cold and 20 uA, part of it from
   the 1 us hold. The clock rows, the pump_ctrl_tran bench at three
   corners and the post script's logic decks take back part of the
   saving.

   The figures of the benches that did not change moved a little. The
   harness's clock is now written with its edge as a parameter, and the
   subtraction rounds its breakpoints by a few parts in 1e16, which is
   enough to move where a burst falls in a short window. The model
   bench's short regulation run at ff_hot read 271.9 uA with commit
   23e5b33, 264.8 uA with that commit and the new clock line alone, and
   265.9 uA now, so the model's agreement there went from 4.4 % to 2.3 %.
   The start-up and stress decks differ from those of 23e5b33 only in the
   clock line, and the start-up time at ss_cold moved from 7.51 to 7.58 us
   and the largest gate-source voltage at tt from 4.33 to 4.27 V.

4.16 A stress probe on a missing net
   Each stress item was a let of a vector's extreme and an echo of the
   variable. When a net had no vector, ngspice refused the let and kept
   the variable's old value, so the echo filed the previous item's figure
   under the new name and the run went on. The probe test's own bench had
   such a case: its top instance tied the ready pin to ground, so the
   item of the ready net repeated the value of the net before it and the
   test passed. Each item is now set to 4.5e99 before its let, and the
   stress script fails on any item left at that mark, naming it. The probe
   test gives ready a net of its own, and a new case leaves one net of a
   pair stack unsaved and expects the failure. A stress run at ss_cold
   with the new probes (2026-12-22) read every item, and 1.92 V on the
   thin-oxide row as before. The probes, about 3000 lines, are now made into build/ by
   every build instead of being committed.

4.17 CI time with the power-up bench
   A clean-clone .ci/run of commit 4c598aa was run on two of the eight
   cores (``taskset -c 0,1``), with an empty HOME, CI set and nothing else
   running. It exited 0 in 3671 s and 6609 CPU-s, that is 61.2 minutes and
   110.2 CPU minutes, against 32.7 minutes for commit 66502fe (note 4.15)
   and the 85 minutes that CI must keep before the output level and the
   negative pump land. The same commit on all 8 cores took 1522 s and
   7807 CPU-s (25.4 minutes), with values.csv the same byte for byte. An
   earlier two-core run of commit 8f04569, which differs in documents
   only, took 4005 s while a release run shared the machine for its first
   half. Most of the rise is the powerup bench, whose six runs took 95 to
   655 s each, 1973 s in all, on the two cores. The 100 us ramps cost the
   most, and the one at ff_hot started last because signoff runs the rows
   in their order, so on 8 cores it ran alone for its last 11 minutes.
   The model benches add a pump_drive run and a comparator run at each
   corner, about 3 CPU minutes, and as much again in the planted fault's
   run. Placing the powerup rows ahead of the other own rows, with the
   long ramp first, is the first lever for the next change.

4.18 CI time on a slower day
   Clean-clone .ci/run runs of commit 008f714, with an empty HOME and CI
   set, were run on 2026-12-22, first on all 8 cores and then on two of
   them (``taskset -c 0,1``) with nothing else running. Everything that
   CI runs is as in commit 4c598aa: the commits between change documents
   and the pending list only. Both exited 0 with the verdicts of 4c598aa,
   and their two values.csv files are the same byte for byte. The table below
   sets them beside the runs of note 4.17.

   ==========  =======  ==========  ===========
   Commit      Cores    Wall        CPU
   ==========  =======  ==========  ===========
   4c598aa     2        61.2 min    110.2 min
   4c598aa     8        25.4 min    130.1 min
   008f714     2        138.7 min   248.1 min
   008f714     8        47.1 min    263.5 min
   ==========  =======  ==========  ===========

   The same work took 2.0 to 2.3 times the CPU, like the kit-cell run of
   note 4.12 on its slower day, and on two cores CI ran 18.7 minutes past
   the 120 minutes in which it must end. The powerup run on the 100 us
   ramp at ff_hot started about 106 minutes into the two-core run and had
   used 17.4 CPU minutes 17.5 minutes later. The cause of the slower day
   was not looked into. Nothing was changed for it here: the lever of note
   4.17 stands, and cpu_budget in signoff/pending records the run.

5 Logic flow
============

5.1 Stock power grid did not fit the block
   The platform's grid sets met4 and met5 straps at a 27.2 um pitch, and
   pdngen stopped with PDN-0185 in the 29 um core of pump_ctrl. The
   flow's own ``flow/pump_ctrl/pdn.tcl`` sets the straps at 13.6 um, and
   it names the nets vdd and vss, so the RTL's supply ports become the
   block's power pins on met5.

5.2 Final report never ended
   After writing its metrics, the stock final report saves images through
   the GUI. With no display, one GUI call failed (GUI-0111, a timing pin
   of the tree builder's dummy load clkload1 with no net), and openroad
   then waited for over ten minutes with no CPU use. ``post_final.tcl``
   ends the step once the final database and metrics are written, and the
   images are not made.

5.3 Port buffers were delay cells
   buffer_ports chose clkdlybuf4s15_1 for all six port buffers. At the
   slow corner (ss_n40C_1v60, the flow's nominal extraction) the one on
   park took 0.81 ns, and every output edge was slow. BUFFER_PORTS_ARGS
   names buf_2, and pclk's output buffer now takes 0.39 ns at the slow
   corner of ``make flow``.

5.4 Clock tree on the comparator output
   With want a clock from the start, the tree builder treated its whole
   fanout as a clock net, so three clkbuf_8 and a dummy load drove the
   skip gate's mux selects, and want reached the fall flop's D 1.33 ns
   after the port (slow corner, nominal extraction). want now becomes a
   clock only once the tree is built, so the ready flop and the skip gate
   share the input buffer of want, and the path takes 1.03 ns at the slow
   corner of ``make flow``.

6 Pump model
============

6.1 Drivers' own charge read negative
   The first stage deck took the charge of each phase's loads as the
   positive part of the current in an ammeter between the generator and
   the stage fixtures. That read 68.5 pC a cycle against 58.2 pC from the
   generator's supply (tt). Trapezoidal ringing of the capacitor currents
   and the pull of one phase on another through the fixtures both count
   as positive current that never came from VDD. The generator now drives
   plain capacitors in place of the chain, so its loads take exactly C
   times the swing, and a second generator clocks the fixtures. The
   drivers' own charge then reads 2.6 pC a cycle at tt.

6.2 Stage resistance under 1/(f Cs)
   With one and with two stages ahead of the output stage, the stage
   fixtures gave 27.7 kOhm and 53.3 kOhm at tt, where 1/(f Cs) of one
   chain alone is 29.0 kOhm. The node's own stray is charged to the input
   level and shared with the pump capacitor, so the stage resistance is
   1/(f (Cs + Cb)), as in the textbook Dickson equation, and the model now
   takes it so. What remains, Ron/D, reads -1.4 to -4.2 kOhm for both
   chains over the corners. The gate equaliser returns the boost stack's
   charge to the node every cycle, which a settling resistance cannot
   show, so the figure is kept as measured and no longer forced to zero.

6.3 Pair couplings counted as strays
   The extracted chain puts 153 fF between each pair stage's node and its
   middle node, and 151 fF between the middle node and the phase, beside
   the MIM units. Counted as strays they gave 422 fF of stray a stage
   position at tt. Each pair is now a T of its two units with those
   couplings in parallel and only the middle node's 27 fF to the
   substrate in the foot, which gives 3.63 pF and 292 fF a stage position.

6.4 Comparator fixture did not switch
   Held at 7.4 V after a ramp from VDD, the divider tap overshot to
   1.225 V and took more than a microsecond to settle under the 1.2 V
   reference, so want stayed low over the whole window. The fixture now
   holds VHV at 7.0 V and then 7.9 V, and the comparator's current is
   taken in each state: 9.6 uA asking for charge and 14.5 uA at rest (tt).
   The model weights them by the skip duty. The discharge latch of the
   same fixture first came up in its discharge state, with 62 uA from VHV
   into VDD, because park was low from the start. park is now high for
   the first 250 ns, as before an enable.

6.5 A stage deck of two CPU minutes
   The first stage deck took 115 s at tt. Its 0.1 ns largest step was not
   the cost, and with KLU, the clock's own 5 ns step and a 1 us run it took
   32 s. For a while the fixtures took the generator's phases through unit
   buffers to save the second generator, but those are ideal amplifiers
   between two of the IP's blocks, so the second generator is back, with
   kit units standing in for the part of the chain that the fixtures do
   not carry. The deck then takes 33 s at tt.

6.6 Agreement with the transistors
   The model's supply current at 20 uA is compared with a 5.1 us run of
   the whole circuit at the same corner, averaged over whole skip cycles
   from 2.5 to 4.5 us after enable. Over those whole cycles the supply
   current is within 2 % of that of the 10 us window of the regulation
   bench at tt and at all six crossings, so the shorter run is enough for
   a 10 % row. The agreement at each corner is given in the datasheet,
   section 5.5. The model's drive at 7.2 V is 78 uA at tt, against 74.5 uA
   for the drawn chain in the pump_drive bench.

6.7 First planted circuit faults missed
   A pair of stages 5 to 8 built from the single units of stages 1 to 4
   halved their pump capacitance, but the model's headroom at 31 uA fell
   only from 1.42 V to 0.45 V at ss_cold and stayed positive. A transfer
   device drawn 1 um wide instead of 10 um moved the headroom by 0.04 V,
   because the transfer still settles well within its window. The
   planted fault is the boost pair hung from the pump pin, which takes
   the headroom to -1.01 V at ss_cold.

6.8 Sweep corners that did not run
   The first model sweep stopped at 7 of its 27 corners. At 1.98 V the
   skip flops in the stage deck, with want held high, passed only six of
   eight clock edges (tt, 27 C), so the drivers' supply charge fell under
   that of their loads. The generator now takes its clock straight from
   a source through 3 kOhm, as in the clock_phases bench, and the logic's
   own current is left out of the model. At ff, 1.62 V and -40 C the
   operating point of the discharge latch in the noise deck fell into its
   stopped state, so a source at the running level of gdiv stands in for
   the discharge stage there (design review, finding M6). At ff, 1.98 V and
   105 C the comparator settled with its output stage balanced, dec at
   0.77 V, at 7.5 V, which lies inside its hysteresis band. Moving VHV to
   7.56 V, 10 mV over the upper threshold at the tap, railed it but
   doubled the estimate at every corner (2365 against 1220 uV at tt),
   because the front end left its linear range. The noise script now
   tries 7.5 V first and then 20 mV either side, 3.2 mV at the tap, and
   prints the level it used. Only that corner needed 7.52 V, and all 27
   corners then ran.

6.9 Drive 25 % over the drawn chain at ss_cold
   At ss_cold the model read 46.6 uA at 7.2 V, against 37.3 uA from the
   pump_drive bench on the drawn chain (design review, finding V3). The
   pump_drive deck run by hand at 6.0, 7.2 and 8.5 V puts the drawn chain
   on a line of 113 kOhm from 11.41 V, where the model had 98.0 kOhm from
   11.77 V. The clock was not the cause. Under the chain and under the
   stage fixtures the phases reach 1.62 V with edges of 0.3 to 1.1 ns, and
   ph3 rises 2.1 ns after ph1 in both. The line through the fixture paths
   was not the cause either, because a third path of three stages read the
   same stage resistance as the second, 27.4 kOhm a chain.

   The schematic chain drives 50.1 uA in the same deck. With the extracted
   couplings of the boosted gates and boost middle nodes removed, the
   drawn chain drives 51.0 uA, and with those of the pump nodes removed,
   39.1 uA. The gate of a pair stage carries about 8 fF of wiring to its
   input, its pump pair's middle node and the substrate, beside about
   20 fF of gate, so the boost lifts the gate less and leaves the transfer
   little overdrive at ss_cold. The fixtures ran the schematic stages, and
   the model read the extracted strays of the pump nodes only. The bench
   now writes the three stage cells into its folder with the mean extracted
   capacitance of each boosted gate and boost middle node between the
   cell's own nodes, and the fixtures run those cells. Stage 1 is left out
   of the mean, and a coupling to a net that the cell does not carry goes
   to vss.

   With those strays the upper held levels of the fixtures drew only 1.8 to
   3.3 uA, near the cut-off of the transfer, and the lines through them
   read 32.8 uA. The stage deck now runs twice, and the second run holds
   each path where the first run's line gives 12.4 uA and the larger of
   24.8 uA and a chain's share of the drive at 7.2 V. The model_drive row
   holds the model within 10 % of the drawn chain at every corner. The
   table below gives the drive at 7.2 V and the headroom at 31 uA before
   and after (model_stage, 2026-12-22, commits 75e9a37 and 7d4d00a).

   ==========================  =========  =========  =========
   Figure                      tt         ss_cold    ff_hot
   ==========================  =========  =========  =========
   Drive, model before         77.7 uA    46.6 uA    102.2 uA
   Drive, model after          76.4 uA    35.9 uA    101.8 uA
   Drive, drawn chain          74.5 uA    37.3 uA    95.8 uA
   Headroom, model before      4.49 V     1.53 V     6.23 V
   Headroom, model after       4.51 V     0.55 V     6.29 V
   ==========================  =========  =========  =========

   Over the supply and temperature grid (``make model-sweep`` run by hand
   with two runs at a time, 2026-12-22), the headroom at 31 uA falls most
   at -40 C, and the supply at which a line through the three supplies
   reaches zero headroom moves from 1.47 to 1.57 V at ss and -40 C, and
   from 1.27 to 1.47 V at tt and -40 C.

6.10 Agreement through cancelling errors
   With the drive right, the skip duty at ss_cold rose from 0.49 to 0.64
   and the agreement with the transistors went from 3.3 % to 12.7 %,
   because the model's supply charge was high as well. The model took
   n + 1 = 9 C from the supply for each coulomb delivered. In the pump_drive
   deck the supply current of the drawn chain rises by 8.23 uA for each uA
   delivered at ss_cold, and by 8.35 uA between 7.2 and 8.5 V at ff_hot.
   The stray of a node gives up the share 1 - alpha of each packet it
   passes on and takes it back from the stage below, so the phase driver
   supplies only alpha of it, and the model now takes 1 + sum alpha_k,
   8.34 at ss_cold. The agreement then reads 0.6 %, 7.9 % and 5.9 % at tt,
   ss_cold and ff_hot (model, 2026-12-22, commit 7d4d00a), against 4.8 %,
   3.3 % and 2.3 % before (commit 75e9a37).

   The switching part of the supply current, Idd - 9 (Iload + Idiv), still
   differs. The model reads 67, 126 and 62 uA at tt, ss_cold and ff_hot
   against 66, 103 and 78 uA from the transistors. At zero output the
   line of the drawn chain at ss_cold gives 8.37 pC a running cycle,
   against 9.18 pC in the model less the top cell's wire estimates, which
   the pump_drive deck does not carry. The drivers' own charge is not the
   cause, because it read 2.0 pC with the generator's loads scaled from 1
   to 0.03 times the chain's. The rest was not traced, and neither was
   the slope of 4.6 uA for each uA between 6.5 and 7.2 V at ff_hot.

6.11 Judged figures from a fallback and from limits
   Where a fixture path no longer drove its upper level, the bench fell
   back to charge sharing alone, printed stage_fit_valid = 0 and still
   printed the figures of the headroom and agreement rows. A negative
   junction capacitance was clipped to zero, and the ripple and window
   took the comparator's delay limits of 30, 45 and 20 ns and a hysteresis
   of 2.5 mV (design review, finding V2). The model_stage_fit row now fails
   a run whose fit fell back, and a negative junction capacitance stops the
   bench. Both model benches run the comparator_delay deck at their own
   corner and take its delay on the falling tap and its hysteresis, 16.3,
   15.7 and 18.5 ns and 2.38, 1.73 and 3.25 mV at tt, ss_cold and ff_hot
   (model, 2026-12-22, commit 7d4d00a).

   The planted fault boost_pair_on_pump still fails model_headroom by its
   figure, -0.99 V at tt and -3.33 V at ss_cold, where its fit falls back
   (model_stage on a patched copy, 2026-12-22). Under that fault the layout
   no longer matches the schematic, so the extracted nets keep names of
   the layout's own, and the model had read no pump-node strays at all.
   The bench now finds the chain's nets from its transfer devices, whose
   body is their input, and its MIM units.
