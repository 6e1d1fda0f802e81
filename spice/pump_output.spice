*-----------------------------------------------------------------------
* pump_output.spice
* Output transfer stage of a Dickson chain, gate boost only
*-----------------------------------------------------------------------

.subckt pump_output in out boost vss

* ------------------------------------------------------------ transfer and gate equaliser
XMT    out   gate  in    in    sky130_fd_pr__nfet_g5v0d10v5 w=10  l=0.5 ad=5    as=5    pd=21   ps=21
XMA    gate  out   in    in    sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.5  as=0.5  pd=3    ps=3

* ------------------------------------------------------------ boost capacitor stack
* Three equal units in series give the same 18 fF as a pair of 37 fF units,
* a boost ratio near 0.5, so the gate stays under 10.5 V with VHV at 7.8 V.
* The stack carries up to 8 V, so each unit holds about 2.7 V, and one unit
* reaches its 5.0 V rating only if leakage on silicon moves its share from
* a third to more than 60 % of the stack.
XCB1   bmid1 boost sky130_fd_pr__cap_mim_m3_1 w=5.25 l=5.25
XCB2   bmid2 bmid1 sky130_fd_pr__cap_mim_m3_1 w=5.25 l=5.25
XCB3   gate  bmid2 sky130_fd_pr__cap_mim_m3_1 w=5.25 l=5.25

.ends pump_output
