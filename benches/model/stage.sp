*-----------------------------------------------------------------------
* stage.sp
* Single-stage benches that feed the pump model
*-----------------------------------------------------------------------
* The runner places this body under the corner's models and the cells.
* Every fixture below is clocked by a real clock generator under the
* chain's load, so the transfer duty and edges are those of the pump. The
* drawn chain is extracted flat, so the stages come from their schematics,
* which the runner writes into the bench folder with the extracted strays
* of the drawn chain's boosted gates and boost middle nodes added. Those
* strays take about a quarter of the drive at ss_cold.
.include stages_drawn.spice

* ------------------------------------------------------------ clock generators
* Two copies of the generator run at the full 20 MHz from one clock
* through the output resistance of a logic gate, as in the clock_phases
* bench. The skip flops are left out, because with want held high they
* passed only six of eight clock edges at tt, 1.98 V and 27 C in this
* deck, which was not traced further, and the logic's own current is not
* part of the model.
vclk     clksrc   0        pulse(0 {vdd} 100n 1n 1n 24n 50n)
rclk     clksrc   pclk     3k
vpark    park     0        0

* The first generator drives plain capacitors in place of the chain, so
* the charge its loads take is exactly C times the swing and the rest of
* its supply charge is the drivers' own. Each pump phase drives eight pump
* capacitors and each boost phase nine boost stacks. The extracted strays
* of the phase nets and the top cell's wire estimates are added by the
* runner.
vdrv     vdrv     0        {vdd}
xclock   pclk park ld1 ld2 ld3 ld4 vdrv 0                             clock_gen
cld1     ld1      0        {cload_pump + cph1_ext}
cld2     ld2      0        {cload_pump + cph2_ext}
cld3     ld3      0        {cload_boost + cph3_ext}
cld4     ld4      0        {cload_boost + cph4_ext}

* The second drives the stage fixtures below. Kit units with the far
* plate on ground stand in for the pump capacitors and boost stacks of the
* chain that the fixtures do not carry: eight pump capacitors and nine
* boost stacks a phase, less the 2, 4, 4 and 6 of the fixtures, leave 6,
* 4, 5 and 3 on ph1 to ph4. Each is the single unit of pump_stage_single,
* which has the capacitance of the series pair of the other stages.
vfix     vfix     0        {vdd}
xclockf  pclk park ph1 ph2 ph3 ph4 vfix 0                             clock_gen
xfp1     ph1      0        sky130_fd_pr__cap_mim_m3_1 w=29.37 l=29.37 m=6
xfp2     ph2      0        sky130_fd_pr__cap_mim_m3_1 w=29.37 l=29.37 m=4
xfb3     ph3      0        sky130_fd_pr__cap_mim_m3_1 w=5.29  l=5.29  m=5
xfb4     ph4      0        sky130_fd_pr__cap_mim_m3_1 w=5.29  l=5.29  m=3
cfh1     ph1      0        {cph1_ext}
cfh2     ph2      0        {cph2_ext}
cfh3     ph3      0        {cph3_ext}
cfh4     ph4      0        {cph4_ext}

* ------------------------------------------------------------ stage supply
vst      vst      0        {vdd}

* ------------------------------------------------------------ pump capacitance
* The pump pin ramps at 50 mV/ns with the stage's output held, so the
* current into the output source is Cs times the slope.
vcp      cpsrc    0        pwl(0 0 20n 0 40n 1)
vcin_s   cin_s    0        3
vcout_s  cout_s   0        4
xcp_s    cin_s    cout_s   cpsrc    0        vst  0  pump_stage_single
vcin_p   cin_p    0        3
vcout_p  cout_p   0        4
xcp_p    cin_p    cout_p   cpsrc    0        vst  0  pump_stage

* ------------------------------------------------------------ pump node capacitance
* The node ramps at 10 mV/ns between the stage that feeds it and the
* stage that it feeds, every device off and the pump pins on ground, so
* the current gives Cs plus the devices' own capacitance at the node.
vcn      cnsrc    0        pwl(0 4 20n 4 40n 4.2)
vnin_s   nin_s    0        3
vnout_s  nout_s   0        5.5
vnode_s  cnsrc    node_s   0
xna_s    nin_s    node_s   0        0        vst  0  pump_stage_single
xnb_s    node_s   nout_s   0        0        vst  0  pump_stage_single
vnin_p   nin_p    0        3
vnout_p  nout_p   0        5.5
vnode_p  cnsrc    node_p   0
xna_p    nin_p    node_p   0        0        vst  0  pump_stage
xnb_p    node_p   nout_p   0        0        vst  0  pump_stage

* ------------------------------------------------------------ one stage and the output stage
* Each pair of fixtures differs only in the held output level, so the two
* currents give the resistance and the open-circuit gain of the path.
* The boost pins of the first pair pass through ammeters, so the charge
* that each boost stack draws in operation is measured.
vd_in    d_in     0        {vbase}
vbst     ph3      bst1     0
vbso     ph4      bso1     0
xd1s     d_in     d1       ph2      bst1     vst  0  pump_stage
xd1o     d1       d1o      bso1     0        pump_output
vd1o     d1o      0        {vbase + k1_a*vdd}
xd2s     d_in     d2       ph2      ph3      vst  0  pump_stage
xd2o     d2       d2o      ph4      0        pump_output
vd2o     d2o      0        {vbase + k1_b*vdd}

* ------------------------------------------------------------ two stages and the output stage
xe1a     d_in     e1a      ph1      ph4      vst  0  pump_stage
xe1b     e1a      e1b      ph2      ph3      vst  0  pump_stage
xe1o     e1b      e1o      ph4      0        pump_output
ve1o     e1o      0        {vbase + k2_a*vdd}
xe2a     d_in     e2a      ph1      ph4      vst  0  pump_stage
xe2b     e2a      e2b      ph2      ph3      vst  0  pump_stage
xe2o     e2b      e2o      ph4      0        pump_output
ve2o     e2o      0        {vbase + k2_b*vdd}

* ------------------------------------------------------------ divider, comparator and discharge
* VHV is held under the lower threshold and then over the upper one, so
* the comparator's current is taken in both states with the divider
* connected, as while the pump runs.
* The discharge latch is set at power-up and released by park, as at
* enable, with VHV at VDD until then.
vhvx     vhvx     0        pwl(0 0 50n {vdd} 300n {vdd} 500n {vhv_static}
+                           750n {vhv_static} 760n {vhv_over})
vdd_cmp  vcmp     0        {vdd}
vdd_dis  vdis_s   0        {vdd}
vparkx   parkx    0        pwl(0 0 50n {vdd} 250n {vdd} 251n 0)
vrunx    runxs    0        pwl(0 0 250n 0 251n {vdd})
rrunx    runxs    runx     1k
xdivx    vhvx     gdivx    tapx     0        divider
xdisx    parkx    runx     vhvx     gdivx    vdis_s   0   discharge
vrefx    refsrcx  0        1.2
rrefx    refsrcx  vrefx    10k
crefx    vrefx    0        1p
ibiasx   0        ibiasx   1u
rbiasx   ibiasx   0        100meg
xcmpx    tapx     vrefx    ibiasx   runx     wantx    vcmp     0    comparator
cwantx   wantx    0        10f

* ------------------------------------------------------------ charge meters
* Each meter integrates a current on 1 nF, so its voltage is the charge in
* nC as the simulator's own integration gives it, whatever the steps that
* the waveform file holds. The boost meters take the positive part only.
fqdrv    0        qdrv     vdrv     -1
fqd1o    0        qd1o     vd1o     1
fqd2o    0        qd2o     vd2o     1
fqe1o    0        qe1o     ve1o     1
fqe2o    0        qe2o     ve2o     1
bqbst    0        qbst     i = max(i(vbst), 0)
bqbso    0        qbso     i = max(i(vbso), 0)
cqdrv    qdrv     0        1n
cqd1o    qd1o     0        1n
cqd2o    qd2o     0        1n
cqe1o    qe1o     0        1n
cqe2o    qe2o     0        1n
cqbst    qbst     0        1n
cqbso    qbso     0        1n

* ------------------------------------------------------------ analysis
.option klu
.tran 5n 1u uic
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
meas tran i_cs_single    avg   i(vcout_s)  from=25n  to=35n
meas tran i_cs_pair      avg   i(vcout_p)  from=25n  to=35n
meas tran i_node_single  avg   i(vnode_s)  from=25n  to=35n
meas tran i_node_pair    avg   i(vnode_p)  from=25n  to=35n
meas tran q_one_a_0      find  v(qd1o)     at=0.6u
meas tran q_one_a_1      find  v(qd1o)     at=1u
meas tran q_one_b_0      find  v(qd2o)     at=0.6u
meas tran q_one_b_1      find  v(qd2o)     at=1u
meas tran q_two_a_0      find  v(qe1o)     at=0.6u
meas tran q_two_a_1      find  v(qe1o)     at=1u
meas tran q_two_b_0      find  v(qe2o)     at=0.6u
meas tran q_two_b_1      find  v(qe2o)     at=1u
meas tran i_vhv_static   avg   i(vhvx)     from=0.6u to=0.75u
meas tran i_comparator_high avg i(vdd_cmp) from=0.6u to=0.75u
meas tran i_comparator_low  avg i(vdd_cmp) from=0.85u to=1u
meas tran i_discharge    avg   i(vdd_dis)  from=0.6u to=0.75u
meas tran want_high      avg   v(wantx)    from=0.65u to=0.75u
meas tran want_low       avg   v(wantx)    from=0.9u to=1u
wrdata stage.txt v(ld1) v(ld2) v(ld3) v(ld4) v(qdrv) v(qbst) v(qbso)
quit
.endc
