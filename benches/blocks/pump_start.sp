pump_start: drained chain started into the output load
*-----------------------------------------------------------------------
* pump_start.sp
* Lowest pump node when a drained chain starts
*-----------------------------------------------------------------------

.include spice/pump_chain.spice

* ------------------------------------------------------------ supply and inputs
VSUP   vsup   0      {vdd}
RSUP   vsup   vdd    1
VSS    vss    0      0
VCLK   clksrc 0      pulse(0 {vdd} 10n 1n 1n 24n 50n)
RCLK   clksrc pclk   3k
VPARK  parksrc 0     pwl(0 {vdd} 200n {vdd} 201n 0)
RPARK  parksrc park  10k

* ------------------------------------------------------------ device under test
XCLK   pclk park ph1 ph2 ph3 ph4 vdd vss clock_gen
XCHAIN ph1 ph2 ph3 ph4 vhv vdd vss pump_chain

* ------------------------------------------------------------ output load
* Run only long enough to pass the first clock edges, because the open-loop
* output would climb past 10.5 V with a resistive load alone.
CLOAD  vhv    vss    50p
RLOAD  vhv    vss    375k

* ------------------------------------------------------------ lowest pump node
BLOW   low    0 v=min(min(min(min(v(xchain.a1),v(xchain.a2)),min(v(xchain.a3),v(xchain.a4))),min(min(v(xchain.a5),v(xchain.a6)),min(v(xchain.a7),v(xchain.a8)))),min(min(min(v(xchain.b1),v(xchain.b2)),min(v(xchain.b3),v(xchain.b4))),min(min(v(xchain.b5),v(xchain.b6)),min(v(xchain.b7),v(xchain.b8)))))

.option klu
* Start from all nodes at 0 V with the phases parked, as after a long
* shutdown. Each MIM middle node then takes its level by capacitive division,
* and the pairs have no DC path for an operating point anyway.
.tran 1n 1.2u uic
.save v(low) v(vhv)

.meas tran vnode_min  min v(low) from=5n
.meas tran vhv_end_v  find v(vhv) at=1.2u

.end
