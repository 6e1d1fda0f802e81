*-----------------------------------------------------------------------
* comparator.spice
* NMOS-input hysteretic comparator with bias cut
*-----------------------------------------------------------------------

.subckt comparator fb vref ibias run want vdd vss

* ------------------------------------------------------------ enable
XMEN1  runb   run    vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XMEN2  runb   run    vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------ bias
* The mirror gates stay on the bias diode and each branch is cut at its drain,
* so start-up does not wait for a gate to charge from 1 uA.
XMB0   ibias  ibias  vss    vss    sky130_fd_pr__nfet_01v8     w=2    l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT1   tailm1 ibias  vss    vss    sky130_fd_pr__nfet_01v8     w=8    l=2
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTS1  tail1  run    tailm1 vss    sky130_fd_pr__nfet_01v8     w=1    l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2   tailm2 ibias  vss    vss    sky130_fd_pr__nfet_01v8     w=8    l=2
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTS2  tail2  run    tailm2 vss    sky130_fd_pr__nfet_01v8     w=1    l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH    hystm  ibias  vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=8
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMHS   hyst   run    hystm  vss    sky130_fd_pr__nfet_01v8     w=0.42 l=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------ preamplifier
* Poly loads, because pfet_01v8_lvt matches three times worse than nfet_01v8
* and would set the offset. The gain of about 12 divides the offset of the
* small stages behind it. The pair is drawn as two fingers a side.
XM1    pa     fb     tail1  vss    sky130_fd_pr__nfet_01v8     w=22   l=1
+ ad=3.19 as=6.38 pd=11.58 ps=23.16
XM2    pb     vref   tail1  vss    sky130_fd_pr__nfet_01v8     w=22   l=1
+ ad=3.19 as=6.38 pd=11.58 ps=23.16
XRA    vdd    pa     vss    sky130_fd_pr__res_xhigh_po_0p69 l=86
XRB    vdd    pb     vss    sky130_fd_pr__res_xhigh_po_0p69 l=86

* ------------------------------------------------------------ start-up hold
* When run rises, the input pair forms its channel and draws part of that
* charge from its drains, which lifted pa and pb to 2.17 V at ff_hot. Both
* are held at VDD until runh is up, about 3 ns after the tails turn on at
* ff_hot. runh rises through a long device whose gate stays on vss, so that
* no gate edge couples into it, and the MIM sets the delay. The 0.18 um
* lengths keep the leakage of the stopped comparator near 10 nA at ff_hot.
XMEN3  runx   vss    vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=2
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMEN4  runh   runb   runx   vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=0.18
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMEN5  runh   runb   vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XCH    runh   vss    sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XMHA   pa     runh   vdd    vdd    sky130_fd_pr__pfet_01v8     w=1    l=0.18
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHB   pb     runh   vdd    vdd    sky130_fd_pr__pfet_01v8     w=1    l=0.18
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------ start-up charge
* When run rises, tail1 falls by about 0.4 V and the pair draws about 15 fC
* from fb, which would kick the tap by 25 mV. tailm1 rises by about 0.5 V at
* the same instant, and this capacitor returns most of that charge. It is
* sized for fb near the thresholds.
XCK    fb     tailm1 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7

* ------------------------------------------------------------ hysteresis
* About 50 nA is steered onto the side that holds the present decision. The
* band follows the gm of the pair, from 1.9 mV at ss_cold to 3.4 mV at ff_hot.
XMSA   pa     dech   hyst   vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSB   pb     want   hyst   vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------ gain stage
XM3    outa   pb     tail2  vss    sky130_fd_pr__nfet_01v8     w=2    l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4    outb   pa     tail2  vss    sky130_fd_pr__nfet_01v8     w=2    l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* Diodes with a cross-coupled pair at half their width. The ratio stays well
* under 1 so that the load nodes never latch and keep a low impedance.
XMLA   outa   outa   vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.5
+ ad=0.363 as=0.363 pd=3.08 ps=3.08
XMLB   outb   outb   vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.5
+ ad=0.363 as=0.363 pd=3.08 ps=3.08
XMXA   outa   outb   vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.5
+ ad=0.183 as=0.183 pd=1.84 ps=1.84
XMXB   outb   outa   vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.5
+ ad=0.183 as=0.183 pd=1.84 ps=1.84

* ------------------------------------------------------------ second stage
* The lvt mirrors leak about 0.1 uA each at ff_hot with their gates at vdd, so
* their sources are cut by a standard-Vt header when stopped. The NMOS mirror
* is narrow so that dec stays fast, but not minimum length, because at
* 0.15 um its mismatch alone moved the threshold by up to 5 mV.
XMHD   vdo    runb   vdd    vdd    sky130_fd_pr__pfet_01v8     w=2    l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOA   mir    outa   vdo    vdd    sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.5
+ ad=0.363 as=0.363 pd=3.08 ps=3.08
XMOB   dec    outb   vdo    vdd    sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.5
+ ad=0.363 as=0.363 pd=3.08 ps=3.08
XMN1   mir    mir    vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.5
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN2   dec    mir    vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.5
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
* Park dec low when stopped, or it floats to mid-rail and the inverter draws
* microamperes at ff_hot. A long device that stays on slows the park, because
* a sharp fall of dec coupled into dech and took it to -0.22 V at ff_hot.
XMDP   dec    runb   dpark  vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDR   dpark  vdd    vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------ output
* The inverter trips low because dec starts from vss when a pump request
* arrives on the slow falling ramp.
XMI1   dech   dec    vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=0.5
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI2   dech   dec    vss    vss    sky130_fd_pr__nfet_01v8     w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XMO1   nor    runb   vdd    vdd    sky130_fd_pr__pfet_01v8     w=1.5  l=0.18
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
XMO2   want   dech   nor    vdd    sky130_fd_pr__pfet_01v8     w=1.5  l=0.15
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
XMO3   want   dech   vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMO4   want   runb   vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
* nor is pulled low while stopped. Left between two off devices, it was
* lifted to 2.13 V at ff_hot when runb rose. XMO1 is 0.18 um long, so that
* it leaks little into this path at ff_hot.
XMO5   nor    runb   vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- wire-load estimates
* MIM bottom plate to substrate, about 0.04 fF/um2 (estimate)
CWCK   tailm1 vss    0.6f
* Routing of the fast nodes in a compact layout (estimate)
CWPA   pa     vss    2f
CWPB   pb     vss    2f
CWOA   outa   vss    1f
CWOB   outb   vss    1f
CWDEC  dec    vss    1f

.ends comparator
