clock_phases: four-phase clock into lumped chain loads
*-----------------------------------------------------------------------
* clock_phases.sp
* Phase gaps, edges and park of the pump clock
*-----------------------------------------------------------------------

* ------------------------------------------------------------ supply and inputs
VSUP   vsup   0      {vdd}
RSUP   vsup   vdd    1
VSS    vss    0      0
VCLK   clksrc 0      pulse(0 {vdd} 10n 1n 1n 24n 50n)
RCLK   clksrc pclk   3k
VPARK  parksrc 0     pwl(0 0 400n 0 401n {vdd} 600n {vdd} 601n 0)
RPARK  parksrc park  10k

* ------------------------------------------------------------ device under test
XCLK   pclk park ph1 ph2 ph3 ph4 vdd vss clock_gen

* ------------------------------------------------------------ loads
CL1    ph1    vss    16p
CL2    ph2    vss    16p
CL3    ph3    vss    1p
CL4    ph4    vss    1p

.tran 0.1n 800n
.save v(ph1) v(ph2) v(ph3) v(ph4) i(VSUP)
.save v(xclk.sense1) v(xclk.sense2) v(xclk.sense3) v(xclk.sense4)
.save v(xclk.run1) v(xclk.run2) v(xclk.reset1) v(xclk.reset2)
.save v(xclk.s1) v(xclk.s2) v(xclk.sense1b) v(xclk.sense2b)

* ------------------------------------------------------------ gaps at the rising clock edge
.meas tran gap_42_s trig v(ph4) val={vdd/2} fall=3 targ v(ph2) val={vdd/2} fall=3
.meas tran gap_42_ns param='gap_42_s*1e9'
.meas tran gap_21_s trig v(ph2) val={vdd/2} fall=3 targ v(ph1) val={vdd/2} rise=3
.meas tran gap_21_ns param='gap_21_s*1e9'
.meas tran gap_13_s trig v(ph1) val={vdd/2} rise=3 targ v(ph3) val={vdd/2} rise=3
.meas tran gap_13_ns param='gap_13_s*1e9'

* ------------------------------------------------------------ gaps at the falling clock edge
.meas tran gap_31_s trig v(ph3) val={vdd/2} fall=3 targ v(ph1) val={vdd/2} fall=3
.meas tran gap_31_ns param='gap_31_s*1e9'
.meas tran gap_12_s trig v(ph1) val={vdd/2} fall=3 targ v(ph2) val={vdd/2} rise=3
.meas tran gap_12_ns param='gap_12_s*1e9'
.meas tran gap_24_s trig v(ph2) val={vdd/2} rise=3 targ v(ph4) val={vdd/2} rise=3
.meas tran gap_24_ns param='gap_24_s*1e9'

* ------------------------------------------------------------ edges
.meas tran rise1_s trig v(ph1) val={0.1*vdd} rise=3 targ v(ph1) val={0.9*vdd} rise=3
.meas tran rise1_ns param='rise1_s*1e9'
.meas tran fall1_s trig v(ph1) val={0.9*vdd} fall=3 targ v(ph1) val={0.1*vdd} fall=3
.meas tran fall1_ns param='fall1_s*1e9'
.meas tran rise3_s trig v(ph3) val={0.1*vdd} rise=3 targ v(ph3) val={0.9*vdd} rise=3
.meas tran rise3_ns param='rise3_s*1e9'
.meas tran fall3_s trig v(ph3) val={0.9*vdd} fall=3 targ v(ph3) val={0.1*vdd} fall=3
.meas tran fall3_ns param='fall3_s*1e9'

* ------------------------------------------------------------ supply current and park
.meas tran idd_a avg i(VSUP) from=100n to=300n
.meas tran idd_ua param='-idd_a*1e6'
.meas tran park_max_v max par('max(max(v(ph1),v(ph2)),max(v(ph3),v(ph4)))') from=450n to=600n

* ------------------------------------------------------------ excursions past the rails
* The sense nodes, and the logic nodes that were seen to pass the rails by
* more than 20 mV. Beyond 0.1 V, most of the excursion at this step and
* tolerance is ringing of the trapezoidal rule, not circuit behaviour.
.meas tran sense_max_v max par('max(max(v(xclk.sense1),v(xclk.sense2)),max(v(xclk.sense3),v(xclk.sense4)))')
.meas tran sense_min_v min par('min(min(v(xclk.sense1),v(xclk.sense2)),min(v(xclk.sense3),v(xclk.sense4)))')
.meas tran logic_max_v max par('max(max(max(v(xclk.run1),v(xclk.run2)),max(v(xclk.reset1),v(xclk.reset2))),max(max(v(xclk.s1),v(xclk.s2)),max(v(xclk.sense1b),v(xclk.sense2b))))')
.meas tran logic_min_v min par('min(min(min(v(xclk.run1),v(xclk.run2)),min(v(xclk.reset1),v(xclk.reset2))),min(min(v(xclk.s1),v(xclk.s2)),min(v(xclk.sense1b),v(xclk.sense2b))))')

* ------------------------------------------------------------ summary
.meas tran gap_min_ns param='min(min(min(gap_42_ns,gap_21_ns),min(gap_13_ns,gap_31_ns)),min(gap_12_ns,gap_24_ns))'
.meas tran edge_max_ns param='max(max(rise1_ns,fall1_ns),max(rise3_ns,fall3_ns))'
* Driver and logic current beyond the charge of the lumped loads, at full clock rate
.meas tran driver_ua param='idd_ua - 20e6*vdd*34e-12*1e6'

.end
