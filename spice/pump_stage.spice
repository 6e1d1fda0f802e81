*-----------------------------------------------------------------------
* pump_stage.spice
* Boosted-gate Dickson stage with its pump and boost capacitors
*-----------------------------------------------------------------------

.subckt pump_stage in out pump boost vdd vss

* ------------------------------------------------------------ transfer and gate equaliser
* Both devices sit in one p-well over a deep n-well, and well and deep n-well are tied to in.
XMT    out   gate  in    in    sky130_fd_pr__nfet_g5v0d10v5 w=10  l=0.5 ad=5    as=5    pd=21   ps=21
XMA    gate  out   in    in    sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.5  as=0.5  pd=3    ps=3

* ------------------------------------------------------------ precharge diode
* Wider than a bare level holder needs. A drained chain charging VHV from 0 V
* pulls nodes below ground for a few ns, and w=6 keeps that to -0.2 V at ss_cold.
XMP    out   vdd   vdd   vss   sky130_fd_pr__nfet_g5v0d10v5 w=6   l=0.5 ad=3    as=3    pd=13   ps=13

* ------------------------------------------------------------ pump capacitor pair
* Bottom plates face the clock and the middle node, so their stray loads the
* driver and only half of the middle node's stray reaches the pump node.
XCP1   pmid  pump  sky130_fd_pr__cap_mim_m3_1 w=41.6 l=41.6
XCP2   out   pmid  sky130_fd_pr__cap_mim_m3_1 w=41.6 l=41.6

* ------------------------------------------------------------ boost capacitor pair
* 60 fF in series against about 20 fF of gate and aux capacitance, boost ratio 0.75
XCB1   bmid  boost sky130_fd_pr__cap_mim_m3_1 w=7.55 l=7.55
XCB2   gate  bmid  sky130_fd_pr__cap_mim_m3_1 w=7.55 l=7.55

.ends pump_stage
