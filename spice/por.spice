*-----------------------------------------------------------------------
* por.spice
* Power-on reset holding the logic's enable low
*-----------------------------------------------------------------------

.subckt por en enq vdd vss

* ------------------------------------------------------------ level detector
* sense sits one PMOS diode below VDD, and XMN2 pulls det low once sense
* is one NMOS threshold up, so det falls at Vsg(XMP1) + Vgs(XMN2): 1.14,
* 1.45 and 0.77 V at tt, ss_cold and ff_hot on a 1 ms ramp. Both devices
* run at tens of nA there, set by XRS, so no static bias is needed.
XMP1  sense sense vdd   vdd  sky130_fd_pr__pfet_01v8      w=2    l=0.5  ad=0.58 as=0.58 pd=4.6  ps=4.6
* About 10 MOhm, so the block draws 0.15 to 0.27 uA over the corners
XRS   sense vss   vss   sky130_fd_pr__res_xhigh_po_0p35 l=1360
* Mirror of the XMP1 current is the only pull-up of det
XMP3  det   sense vdd   vdd  sky130_fd_pr__pfet_01v8      w=2    l=0.5  ad=0.58 as=0.58 pd=4.6  ps=4.6
* Low-Vt and wide, so the threshold sum stays low at ss and -40 C
XMN2  det   sense vss   vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.5  ad=1.16 as=1.16 pd=8.6  ps=8.6
* det follows VDD up while every device is still off
XCD   det   vdd   sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* ------------------------------------------------------------ Schmitt trigger
* det moves at the supply's pace on a slow ramp, so the hysteresis gives
* ok one clean edge.
XMS1  sp    det   vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3  ps=2.3
XMS2  ok    det   sp    vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3  ps=2.3
XMS3  sp    ok    vss   vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4
XMS4  ok    det   sn    vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4
XMS5  sn    det   vss   vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4
XMS6  sn    ok    vdd   vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4

* ------------------------------------------------------------ enable gate
* enq = en and ok, minimum devices into one logic input
XMG1  enb   en    vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4
XMG2  enb   ok    vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4
XMG3  enb   en    gm    vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4
XMG4  gm    ok    vss   vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4
XMG5  enq   enb   vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3  ps=2.3
XMG6  enq   enb   vss   vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4

.ends por
