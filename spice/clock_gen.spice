*-----------------------------------------------------------------------
* clock_gen.spice
* Four-phase non-overlapping pump clock with drivers
*-----------------------------------------------------------------------

.subckt clock_gen pclk park ph1 ph2 ph3 ph4 vdd vss

* ------------------------------------------------------------ input buffers
* The logic PMOS are drawn at L = 0.18 um. At L = 0.15 um the ff model
* leaks about 90 nA/um at 105 C, 200 times more, and the parked gates would
* then draw about 1 uA on their own.
XPI1   clkb     pclk     vdd      vdd      sky130_fd_pr__pfet_01v8      w=1    l=0.18  ad=0.29  as=0.29  pd=2.58  ps=2.58
XNI1   clkb     pclk     vss      vss      sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58  ps=1.58
XPI2   clk      clkb     vdd      vdd      sky130_fd_pr__pfet_01v8      w=2    l=0.18  ad=0.58  as=0.58  pd=4.58  ps=4.58
XNI2   clk      clkb     vss      vss      sky130_fd_pr__nfet_01v8      w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XPI3   parkb    park     vdd      vdd      sky130_fd_pr__pfet_01v8      w=1    l=0.18  ad=0.29  as=0.29  pd=2.58  ps=2.58
XNI3   parkb    park     vss      vss      sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58  ps=1.58
XPI4   parked   parkb    vdd      vdd      sky130_fd_pr__pfet_01v8      w=2    l=0.18  ad=0.58  as=0.58  pd=4.58  ps=4.58
XNI4   parked   parkb    vss      vss      sky130_fd_pr__nfet_01v8      w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ------------------------------------------------------------ phase feedback
* The first inverter of each sense pair is long and weak. Its delay sets the
* non-overlap gaps, because every phase waits for its neighbour's own output.
XPF1a  ph1fb    ph1      vdd      vdd      sky130_fd_pr__pfet_01v8      w=1    l=1.5   ad=0.29  as=0.29  pd=2.58  ps=2.58
XNF1a  ph1fb    ph1      vss      vss      sky130_fd_pr__nfet_01v8      w=0.42 l=1.9   ad=0.122 as=0.122 pd=1.42  ps=1.42
XPF1b  ph1f     ph1fb    vdd      vdd      sky130_fd_pr__pfet_01v8      w=1    l=0.18  ad=0.29  as=0.29  pd=2.58  ps=2.58
XNF1b  ph1f     ph1fb    vss      vss      sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58  ps=1.58
XPF2a  ph2fb    ph2      vdd      vdd      sky130_fd_pr__pfet_01v8      w=1    l=1.5   ad=0.29  as=0.29  pd=2.58  ps=2.58
XNF2a  ph2fb    ph2      vss      vss      sky130_fd_pr__nfet_01v8      w=0.42 l=1.9   ad=0.122 as=0.122 pd=1.42  ps=1.42
XPF2b  ph2f     ph2fb    vdd      vdd      sky130_fd_pr__pfet_01v8      w=1    l=0.18  ad=0.29  as=0.29  pd=2.58  ps=2.58
XNF2b  ph2f     ph2fb    vss      vss      sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58  ps=1.58
XPF3a  ph3fb    ph3      vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.5  l=1.25  ad=0.145 as=0.145 pd=1.58  ps=1.58
XNF3a  ph3fb    ph3      vss      vss      sky130_fd_pr__nfet_01v8      w=0.42 l=1.25  ad=0.122 as=0.122 pd=1.42  ps=1.42
XPF3b  ph3f     ph3fb    vdd      vdd      sky130_fd_pr__pfet_01v8      w=1    l=0.18  ad=0.29  as=0.29  pd=2.58  ps=2.58
XNF3b  ph3f     ph3fb    vss      vss      sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58  ps=1.58
XPF4a  ph4fb    ph4      vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.5  l=1.25  ad=0.145 as=0.145 pd=1.58  ps=1.58
XNF4a  ph4fb    ph4      vss      vss      sky130_fd_pr__nfet_01v8      w=0.42 l=1.25  ad=0.122 as=0.122 pd=1.42  ps=1.42
XPF4b  ph4f     ph4fb    vdd      vdd      sky130_fd_pr__pfet_01v8      w=1    l=0.18  ad=0.29  as=0.29  pd=2.58  ps=2.58
XNF4b  ph4f     ph4fb    vss      vss      sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58  ps=1.58

* ------------------------------------------------------------ non-overlap logic
* Park enters every phase gate directly, so all four phases fall together
* whether or not the clock runs.
XPG1a  stack_g1 clk      vdd      vdd      sky130_fd_pr__pfet_01v8      w=2    l=0.18  ad=0.58  as=0.58  pd=4.58  ps=4.58
XPG1b  set1     ph3f     stack_g1 vdd      sky130_fd_pr__pfet_01v8      w=2    l=0.18  ad=0.58  as=0.58  pd=4.58  ps=4.58
XNG1a  set1     clk      vss      vss      sky130_fd_pr__nfet_01v8      w=0.7  l=0.15  ad=0.203 as=0.203 pd=1.98  ps=1.98
XNG1b  set1     ph3f     vss      vss      sky130_fd_pr__nfet_01v8      w=0.7  l=0.15  ad=0.203 as=0.203 pd=1.98  ps=1.98
XPG2a  stack_g2 clkb     vdd      vdd      sky130_fd_pr__pfet_01v8      w=2    l=0.18  ad=0.58  as=0.58  pd=4.58  ps=4.58
XPG2b  set2     ph4f     stack_g2 vdd      sky130_fd_pr__pfet_01v8      w=2    l=0.18  ad=0.58  as=0.58  pd=4.58  ps=4.58
XNG2a  set2     clkb     vss      vss      sky130_fd_pr__nfet_01v8      w=0.7  l=0.15  ad=0.203 as=0.203 pd=1.98  ps=1.98
XNG2b  set2     ph4f     vss      vss      sky130_fd_pr__nfet_01v8      w=0.7  l=0.15  ad=0.203 as=0.203 pd=1.98  ps=1.98
XPS1a  stack_s1 set1     vdd      vdd      sky130_fd_pr__pfet_01v8      w=3    l=0.18  ad=0.87  as=0.87  pd=6.58  ps=6.58
XPS1b  tail_s1  ph2f     stack_s1 vdd      sky130_fd_pr__pfet_01v8      w=3    l=0.18  ad=0.87  as=0.87  pd=6.58  ps=6.58
XPS1c  s1       parked   tail_s1  vdd      sky130_fd_pr__pfet_01v8      w=3    l=0.18  ad=0.87  as=0.87  pd=6.58  ps=6.58
XNS1a  s1       set1     vss      vss      sky130_fd_pr__nfet_01v8      w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XNS1b  s1       ph2f     vss      vss      sky130_fd_pr__nfet_01v8      w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XNS1c  s1       parked   vss      vss      sky130_fd_pr__nfet_01v8      w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XPS2a  stack_s2 set2     vdd      vdd      sky130_fd_pr__pfet_01v8      w=3    l=0.18  ad=0.87  as=0.87  pd=6.58  ps=6.58
XPS2b  tail_s2  ph1f     stack_s2 vdd      sky130_fd_pr__pfet_01v8      w=3    l=0.18  ad=0.87  as=0.87  pd=6.58  ps=6.58
XPS2c  s2       parked   tail_s2  vdd      sky130_fd_pr__pfet_01v8      w=3    l=0.18  ad=0.87  as=0.87  pd=6.58  ps=6.58
XNS2a  s2       set2     vss      vss      sky130_fd_pr__nfet_01v8      w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XNS2b  s2       ph1f     vss      vss      sky130_fd_pr__nfet_01v8      w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XNS2c  s2       parked   vss      vss      sky130_fd_pr__nfet_01v8      w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XPS3a  stack_s3 clkb     vdd      vdd      sky130_fd_pr__pfet_01v8      w=3    l=0.18  ad=0.87  as=0.87  pd=6.58  ps=6.58
XPS3b  tail_s3  ph1fb    stack_s3 vdd      sky130_fd_pr__pfet_01v8      w=3    l=0.18  ad=0.87  as=0.87  pd=6.58  ps=6.58
XPS3c  s3       parked   tail_s3  vdd      sky130_fd_pr__pfet_01v8      w=3    l=0.18  ad=0.87  as=0.87  pd=6.58  ps=6.58
XNS3a  s3       clkb     vss      vss      sky130_fd_pr__nfet_01v8      w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XNS3b  s3       ph1fb    vss      vss      sky130_fd_pr__nfet_01v8      w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XNS3c  s3       parked   vss      vss      sky130_fd_pr__nfet_01v8      w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XPS4a  stack_s4 clk      vdd      vdd      sky130_fd_pr__pfet_01v8      w=3    l=0.18  ad=0.87  as=0.87  pd=6.58  ps=6.58
XPS4b  tail_s4  ph2fb    stack_s4 vdd      sky130_fd_pr__pfet_01v8      w=3    l=0.18  ad=0.87  as=0.87  pd=6.58  ps=6.58
XPS4c  s4       parked   tail_s4  vdd      sky130_fd_pr__pfet_01v8      w=3    l=0.18  ad=0.87  as=0.87  pd=6.58  ps=6.58
XNS4a  s4       clk      vss      vss      sky130_fd_pr__nfet_01v8      w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XNS4b  s4       ph2fb    vss      vss      sky130_fd_pr__nfet_01v8      w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XNS4c  s4       parked   vss      vss      sky130_fd_pr__nfet_01v8      w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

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
