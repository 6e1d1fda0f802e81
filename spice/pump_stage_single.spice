*-----------------------------------------------------------------------
* pump_stage_single.spice
* Low Dickson stage with single pump and boost units
*-----------------------------------------------------------------------

.subckt pump_stage_single in out pump boost vdd vss

* ------------------------------------------------------------ transfer and gate equaliser
* Both devices sit in one p-well over a deep n-well, and well and deep n-well are tied to in.
XMT    out   gate  in    in    sky130_fd_pr__nfet_g5v0d10v5 w=10  l=0.5 ad=5    as=5    pd=21   ps=21
XMA    gate  out   in    in    sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.5  as=0.5  pd=3    ps=3

* ------------------------------------------------------------ precharge diode
XMP    out   vdd   vdd   vss   sky130_fd_pr__nfet_g5v0d10v5 w=6   l=0.5 ad=3    as=3    pd=13   ps=13

* ------------------------------------------------------------ pump and boost units
* Stages 1 to 4 never put more than 4.2 V across a pump or boost
* capacitor (stress bench, VHV at 7.8 V), so one unit replaces each pair.
* Each has the pair's capacitance, area and perimeter terms included:
* 1.74 pF and 59 fF at typical cap.
XCP    out   pump  sky130_fd_pr__cap_mim_m3_1 w=29.37 l=29.37
XCB    gate  boost sky130_fd_pr__cap_mim_m3_1 w=5.29  l=5.29

.ends pump_stage_single
