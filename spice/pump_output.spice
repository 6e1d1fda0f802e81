*-----------------------------------------------------------------------
* pump_output.spice
* Output transfer stage of a Dickson chain, gate boost only
*-----------------------------------------------------------------------

.subckt pump_output in out boost vss

* ------------------------------------------------------------ transfer and gate equaliser
XMT    out   gate  in    in    sky130_fd_pr__nfet_g5v0d10v5 w=10  l=0.5 ad=5    as=5    pd=21   ps=21
XMA    gate  out   in    in    sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.5  as=0.5  pd=3    ps=3

* ------------------------------------------------------------ boost capacitor pair
* A third of the stage's boost pair, for a boost ratio near 0.5, so the gate
* stays under 10.5 V with VHV at 7.8 V and cap high.
XCB1   bmid  boost sky130_fd_pr__cap_mim_m3_1 w=4.29 l=4.29
XCB2   gate  bmid  sky130_fd_pr__cap_mim_m3_1 w=4.29 l=4.29

* ---- wire-load estimates
* estimate: deep n-well to substrate under the stage's p-well
CDNW   in    vss   60f
* estimate: MIM bottom plates to substrate
CBBB   boost vss   2f
CBBM   bmid  vss   2f

.ends pump_output
