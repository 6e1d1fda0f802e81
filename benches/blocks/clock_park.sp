clock_park: parked supply current of the pump clock
*-----------------------------------------------------------------------
* clock_park.sp
* Parked leakage, phase timing and release of the pump clock
*-----------------------------------------------------------------------

* ------------------------------------------------------------ supply and inputs
VSUP   vsup    0      {vdd}
RSUP   vsup    vdd    1
VSS    vss     0      0
VCLK   clkfree 0      pulse(0 {vdd} 10n 1n 1n 24n 50n)
RCLK   clksrc  pclk   3k
VPARK  parksrc 0      pwl(0 0 400n 0 401n {vdd} 2400n {vdd} 2401n 0)
RPARK  parksrc park   10k

* The clock is blocked upstream while parked, low and with no runt pulse.
* The gate switches only while the free clock is low.
BGATE  clksrc  0      v = v(clkfree) * ((time < 440n) + (time > 2405n))

* ------------------------------------------------------------ device under test
XCLK   pclk park ph1 ph2 ph3 ph4 vdd vss clock_gen

* ------------------------------------------------------------ loads
CL1    ph1     vss    16p
CL2    ph2     vss    16p
CL3    ph3     vss    1p
CL4    ph4     vss    1p

.tran 0.1n 2600n
.save v(ph1) v(ph2) v(ph3) v(ph4) i(VSUP)

* ------------------------------------------------------------ gaps while running
.meas tran gap_42_s trig v(ph4) val={vdd/2} fall=3 targ v(ph2) val={vdd/2} fall=3
.meas tran gap_21_s trig v(ph2) val={vdd/2} fall=3 targ v(ph1) val={vdd/2} rise=3
.meas tran gap_13_s trig v(ph1) val={vdd/2} rise=3 targ v(ph3) val={vdd/2} rise=3
.meas tran gap_31_s trig v(ph3) val={vdd/2} fall=3 targ v(ph1) val={vdd/2} fall=3
.meas tran gap_12_s trig v(ph1) val={vdd/2} fall=3 targ v(ph2) val={vdd/2} rise=3
.meas tran gap_24_s trig v(ph2) val={vdd/2} rise=3 targ v(ph4) val={vdd/2} rise=3
.meas tran gap_min_ns param='min(min(min(gap_42_s,gap_21_s),min(gap_13_s,gap_31_s)),min(gap_12_s,gap_24_s))*1e9'
.meas tran gap_max_ns param='max(max(max(gap_42_s,gap_21_s),max(gap_13_s,gap_31_s)),max(gap_12_s,gap_24_s))*1e9'

* ------------------------------------------------------------ edges while running
.meas tran rise1_s trig v(ph1) val={0.1*vdd} rise=3 targ v(ph1) val={0.9*vdd} rise=3
.meas tran fall1_s trig v(ph1) val={0.9*vdd} fall=3 targ v(ph1) val={0.1*vdd} fall=3
.meas tran rise2_s trig v(ph2) val={0.1*vdd} rise=3 targ v(ph2) val={0.9*vdd} rise=3
.meas tran fall2_s trig v(ph2) val={0.9*vdd} fall=3 targ v(ph2) val={0.1*vdd} fall=3
.meas tran rise3_s trig v(ph3) val={0.1*vdd} rise=3 targ v(ph3) val={0.9*vdd} rise=3
.meas tran fall3_s trig v(ph3) val={0.9*vdd} fall=3 targ v(ph3) val={0.1*vdd} fall=3
.meas tran edge_max_ns param='max(max(max(rise1_s,fall1_s),max(rise2_s,fall2_s)),max(rise3_s,fall3_s))*1e9'

* ------------------------------------------------------------ transfer duty
.meas tran high3_s trig v(ph3) val={vdd/2} rise=3 targ v(ph3) val={vdd/2} fall=3
.meas tran duty3_pct param='high3_s/50e-9*100'

* ------------------------------------------------------------ running current
.meas tran idd_a avg i(VSUP) from=100n to=300n
.meas tran idd_ua param='-idd_a*1e6'
.meas tran driver_ua param='idd_ua - 20e6*vdd*34e-12*1e6'

* ------------------------------------------------------------ parked
.meas tran park_max_v max par('max(max(v(ph1),v(ph2)),max(v(ph3),v(ph4)))') from=450n to=2400n
.meas tran ipark_a avg i(VSUP) from=1400n to=2400n
.meas tran ipark_ua param='-ipark_a*1e6'

* ------------------------------------------------------------ release
* The first cycle after park must already keep its gaps and edges.
.meas tran rel_gap_21_s trig v(ph2) val={vdd/2} td=2400n fall=1 targ v(ph1) val={vdd/2} td=2400n rise=1
.meas tran rel_gap_13_s trig v(ph1) val={vdd/2} td=2400n rise=1 targ v(ph3) val={vdd/2} td=2400n rise=1
.meas tran rel_gap_31_s trig v(ph3) val={vdd/2} td=2400n fall=1 targ v(ph1) val={vdd/2} td=2400n fall=1
.meas tran rel_gap_12_s trig v(ph1) val={vdd/2} td=2400n fall=1 targ v(ph2) val={vdd/2} td=2400n rise=2
.meas tran rel_gap_min_ns param='min(min(rel_gap_21_s,rel_gap_13_s),min(rel_gap_31_s,rel_gap_12_s))*1e9'
.meas tran rel_rise1_s trig v(ph1) val={0.1*vdd} td=2400n rise=1 targ v(ph1) val={0.9*vdd} td=2400n rise=1
.meas tran rel_rise1_ns param='rel_rise1_s*1e9'

.end
