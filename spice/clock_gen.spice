*-----------------------------------------------------------------------
* clock_gen.spice
* Four-phase non-overlapping pump clock with drivers
*-----------------------------------------------------------------------

.subckt clock_gen pclk park ph1 ph2 ph3 ph4 vdd vss

* ------------------------------------------------------------ clock and park inputs
* The logic PMOS are drawn at L = 0.18 um. At L = 0.15 um the ff model
* leaks about 90 nA/um at 105 C, 200 times more, and the parked gates would
* then draw about 1 uA on their own.
XPI1   clkb     pclk     vdd      vdd      sky130_fd_pr__pfet_01v8      w=1    l=0.18  ad=0.29  as=0.29  pd=2.58  ps=2.58
XNI1   clkb     pclk     vss      vss      sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58  ps=1.58
XPI2   parkb    park     vdd      vdd      sky130_fd_pr__pfet_01v8      w=2    l=0.18  ad=0.58  as=0.58  pd=4.58  ps=4.58
XNI2   parkb    park     vss      vss      sky130_fd_pr__nfet_01v8      w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ------------------------------------------------------------ gated clock halves
* run1 is clk and not park, run2 is not clk and not park. A gate here and
* below takes the source of a PMOS from a driven node instead of stacking
* two devices, so no node is ever left between two off devices (design
* note 1.9). The run PMOS are narrow to soften the run edges. At w = 2 the
* sharper run1 edge put 2.14 V across XNE1b at ff_hot (clock_phases bench),
* most of it trapezoidal ringing of reset1.
XPR1   run1     clkb     parkb    vdd      sky130_fd_pr__pfet_01v8      w=0.7  l=0.18  ad=0.203 as=0.203 pd=1.98  ps=1.98
XNR1a  run1     clkb     vss      vss      sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58  ps=1.58
XNR1b  run1     park     vss      vss      sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58  ps=1.58
XPR2   run2     pclk     parkb    vdd      sky130_fd_pr__pfet_01v8      w=0.7  l=0.18  ad=0.203 as=0.203 pd=1.98  ps=1.98
XNR2a  run2     pclk     vss      vss      sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58  ps=1.58
XNR2b  run2     park     vss      vss      sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58  ps=1.58

* ------------------------------------------------------------ phase sense
* A poly RC on each phase sets the non-overlap gaps. Its res and cap are
* both high at ff_hot, where the logic is fast, so the gaps spread less
* over the corners than with an inverter delay, and the passive sense node
* cannot be kicked past the rails. Each sense node drives only gates whose sources
* sit on a rail, because a device over a switching source couples its
* channel charge into the weak node. ph3 and ph4 need a shorter RC, which
* the stray of their resistors and the gates they drive give without a MIM.
XRS1   ph1      sense1   vss      sky130_fd_pr__res_high_po_0p35 l=140
XRS2   ph2      sense2   vss      sky130_fd_pr__res_high_po_0p35 l=140
XRS3   ph3      sense3   vss      sky130_fd_pr__res_high_po_0p35 l=150
XRS4   ph4      sense4   vss      sky130_fd_pr__res_high_po_0p35 l=150
* MIM bottom plates on vss
XCS1   sense1   vss      sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XCS2   sense2   vss      sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
* The sense inverters are small, because their slow input keeps them in
* crowbar over most of the RC edge.
XPN1   sense1b  sense1   vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.7  l=0.18  ad=0.203 as=0.203 pd=1.98  ps=1.98
XNN1   sense1b  sense1   vss      vss      sky130_fd_pr__nfet_01v8      w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
XPN2   sense2b  sense2   vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.7  l=0.18  ad=0.203 as=0.203 pd=1.98  ps=1.98
XNN2   sense2b  sense2   vss      vss      sky130_fd_pr__nfet_01v8      w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
XPN3   sense3b  sense3   vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.5  l=0.18  ad=0.145 as=0.145 pd=1.58  ps=1.58
XNN3   sense3b  sense3   vss      vss      sky130_fd_pr__nfet_01v8      w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
XPN4   sense4b  sense4   vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.5  l=0.18  ad=0.145 as=0.145 pd=1.58  ps=1.58
XNN4   sense4b  sense4   vss      vss      sky130_fd_pr__nfet_01v8      w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42

* ------------------------------------------------------------ boost phase gates
* s3 = run1 and sense1, s4 = run2 and sense2
XPS3   s3       sense1b  run1     vdd      sky130_fd_pr__pfet_01v8      w=1    l=0.18  ad=0.29  as=0.29  pd=2.58  ps=2.58
XNS3a  s3       sense1b  vss      vss      sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58  ps=1.58
XNS3b  s3       clkb     vss      vss      sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58  ps=1.58
XNS3c  s3       park     vss      vss      sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58  ps=1.58
XPS4   s4       sense2b  run2     vdd      sky130_fd_pr__pfet_01v8      w=1    l=0.18  ad=0.29  as=0.29  pd=2.58  ps=2.58
XNS4a  s4       sense2b  vss      vss      sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58  ps=1.58
XNS4b  s4       pclk     vss      vss      sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58  ps=1.58
XNS4c  s4       park     vss      vss      sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58  ps=1.58

* ------------------------------------------------------------ transfer phase gates
* reset1 = not run1 and not sense3 ends ph1 once ph3 is down, and
* s1 = sense2b and not reset1. The narrow NMOS on sense2 holds s1 low while
* ph2 is still up after run1 has released it, and yields to sense2b.
XPE1   reset1   run1     sense3b  vdd      sky130_fd_pr__pfet_01v8      w=0.5  l=0.18  ad=0.145 as=0.145 pd=1.58  ps=1.58
XNE1a  reset1   sense3   vss      vss      sky130_fd_pr__nfet_01v8      w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
XNE1b  reset1   run1     vss      vss      sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58  ps=1.58
XPE2   reset2   run2     sense4b  vdd      sky130_fd_pr__pfet_01v8      w=0.5  l=0.18  ad=0.145 as=0.145 pd=1.58  ps=1.58
XNE2a  reset2   sense4   vss      vss      sky130_fd_pr__nfet_01v8      w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
XNE2b  reset2   run2     vss      vss      sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58  ps=1.58
XPS1   s1       reset1   sense2b  vdd      sky130_fd_pr__pfet_01v8      w=1    l=0.18  ad=0.29  as=0.29  pd=2.58  ps=2.58
XNS1a  s1       reset1   vss      vss      sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58  ps=1.58
XNS1b  s1       sense2   vss      vss      sky130_fd_pr__nfet_01v8      w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
XPS2   s2       reset2   sense1b  vdd      sky130_fd_pr__pfet_01v8      w=1    l=0.18  ad=0.29  as=0.29  pd=2.58  ps=2.58
XNS2a  s2       reset2   vss      vss      sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58  ps=1.58
XNS2b  s2       sense1   vss      vss      sky130_fd_pr__nfet_01v8      w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42

* ------------------------------------------------------------ ph1 driver
* The PMOS that are off while parked are high-Vt, because the standard-Vt
* device leaks about 90 nA/um at ff and 105 C (29 uA for the two last stages).
* The last stage is sized for edges under 2 ns into 16 pF at ss_cold, and its
* NMOS is kept small because the gate charge it adds is running overhead.
XPD1a  d1a      s1       vdd      vdd      sky130_fd_pr__pfet_01v8      w=1.2  l=0.15  ad=0.348 as=0.348 pd=2.98  ps=2.98
XND1a  d1a      s1       vss      vss      sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58  ps=1.58
XPD1b  d1b      d1a      vdd      vdd      sky130_fd_pr__pfet_01v8_hvt  w=7.5  l=0.15  ad=2.175 as=2.175 pd=15.58 ps=15.58
XND1b  d1b      d1a      vss      vss      sky130_fd_pr__nfet_01v8      w=2.2  l=0.15  ad=0.638 as=0.638 pd=4.98  ps=4.98
XPD1c  d1c      d1b      vdd      vdd      sky130_fd_pr__pfet_01v8      w=7.5  l=0.15  ad=2.175 as=2.175 pd=15.58 ps=15.58 m=4
XND1c  d1c      d1b      vss      vss      sky130_fd_pr__nfet_01v8      w=3    l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58  m=4
XPD1d  ph1      d1c      vdd      vdd      sky130_fd_pr__pfet_01v8_hvt  w=10   l=0.15  ad=2.9   as=2.9   pd=20.58 ps=20.58 m=21
XND1d  ph1      d1c      vss      vss      sky130_fd_pr__nfet_01v8      w=8    l=0.15  ad=2.32  as=2.32  pd=16.58 ps=16.58 m=5

* ------------------------------------------------------------ ph2 driver
XPD2a  d2a      s2       vdd      vdd      sky130_fd_pr__pfet_01v8      w=1.2  l=0.15  ad=0.348 as=0.348 pd=2.98  ps=2.98
XND2a  d2a      s2       vss      vss      sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58  ps=1.58
XPD2b  d2b      d2a      vdd      vdd      sky130_fd_pr__pfet_01v8_hvt  w=7.5  l=0.15  ad=2.175 as=2.175 pd=15.58 ps=15.58
XND2b  d2b      d2a      vss      vss      sky130_fd_pr__nfet_01v8      w=2.2  l=0.15  ad=0.638 as=0.638 pd=4.98  ps=4.98
XPD2c  d2c      d2b      vdd      vdd      sky130_fd_pr__pfet_01v8      w=7.5  l=0.15  ad=2.175 as=2.175 pd=15.58 ps=15.58 m=4
XND2c  d2c      d2b      vss      vss      sky130_fd_pr__nfet_01v8      w=3    l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58  m=4
XPD2d  ph2      d2c      vdd      vdd      sky130_fd_pr__pfet_01v8_hvt  w=10   l=0.15  ad=2.9   as=2.9   pd=20.58 ps=20.58 m=21
XND2d  ph2      d2c      vss      vss      sky130_fd_pr__nfet_01v8      w=8    l=0.15  ad=2.32  as=2.32  pd=16.58 ps=16.58 m=5

* ------------------------------------------------------------ ph3 driver
XPD3a  d3a      s3       vdd      vdd      sky130_fd_pr__pfet_01v8      w=2.5  l=0.15  ad=0.725 as=0.725 pd=5.58  ps=5.58
XND3a  d3a      s3       vss      vss      sky130_fd_pr__nfet_01v8      w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XPD3b  ph3      d3a      vdd      vdd      sky130_fd_pr__pfet_01v8_hvt  w=16   l=0.15  ad=4.64  as=4.64  pd=32.58 ps=32.58
XND3b  ph3      d3a      vss      vss      sky130_fd_pr__nfet_01v8      w=5    l=0.15  ad=1.45  as=1.45  pd=10.58 ps=10.58

* ------------------------------------------------------------ ph4 driver
XPD4a  d4a      s4       vdd      vdd      sky130_fd_pr__pfet_01v8      w=2.5  l=0.15  ad=0.725 as=0.725 pd=5.58  ps=5.58
XND4a  d4a      s4       vss      vss      sky130_fd_pr__nfet_01v8      w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XPD4b  ph4      d4a      vdd      vdd      sky130_fd_pr__pfet_01v8_hvt  w=16   l=0.15  ad=4.64  as=4.64  pd=32.58 ps=32.58
XND4b  ph4      d4a      vss      vss      sky130_fd_pr__nfet_01v8      w=5    l=0.15  ad=1.45  as=1.45  pd=10.58 ps=10.58

.ends clock_gen
