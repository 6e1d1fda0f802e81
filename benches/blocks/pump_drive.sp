pump_drive: pump chain and clock into a held output
*-----------------------------------------------------------------------
* pump_drive.sp
* Output current of the pump with VHV held at 7.2 V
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

* ------------------------------------------------------------ held output
VHV    vhv    0      7.2

.option klu
* Start from all nodes at 0 V with the phases parked, as after a long
* shutdown. Each MIM middle node then takes its level by capacitive division,
* and the pairs have no DC path for an operating point anyway.
.tran 2n 10u uic
.save i(VHV) i(VSUP) v(ph1) v(ph2) v(ph3)

.meas tran iout_a avg i(VHV) from=8u to=10u
.meas tran iout_ua param='iout_a*1e6'
.meas tran idd_a avg i(VSUP) from=8u to=10u
.meas tran idd_ua param='-idd_a*1e6'

* ------------------------------------------------------------ phases under the real chain
.meas tran rise1_s trig v(ph1) val={0.1*vdd} td=9u rise=1 targ v(ph1) val={0.9*vdd} td=9u rise=1
.meas tran fall1_s trig v(ph1) val={0.9*vdd} td=9u fall=1 targ v(ph1) val={0.1*vdd} td=9u fall=1
.meas tran rise3_s trig v(ph3) val={0.1*vdd} td=9u rise=1 targ v(ph3) val={0.9*vdd} td=9u rise=1
.meas tran gap_21_s trig v(ph2) val={vdd/2} td=9u fall=1 targ v(ph1) val={vdd/2} td=9u rise=1
.meas tran gap_12_s trig v(ph1) val={vdd/2} td=9u fall=1 targ v(ph2) val={vdd/2} td=9u rise=1
.meas tran edge_max_ns param='max(max(rise1_s,fall1_s),rise3_s)*1e9'
.meas tran gap_min_ns param='min(gap_21_s,gap_12_s)*1e9'

.end
