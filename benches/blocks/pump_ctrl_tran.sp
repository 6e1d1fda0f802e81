pump_ctrl transistor-level transient
*-----------------------------------------------------------------------
* pump_ctrl_tran.sp
* Park, skip gate, ready and shutdown current
*-----------------------------------------------------------------------

* ------------------------------------------------------------ supply
vsupply vdd 0 {vdd}

* ------------------------------------------------------------ stimulus
* 20 MHz clock with rising edges at 10 ns + k x 50 ns, each input behind
* a driver impedance.
vclk   clk_src  0 pulse(0 {vdd} 10n 0.5n 0.5n 24.5n 50n)
ven    en_src   0 pwl(0 0 999.75n 0 1000.25n {vdd} 2199.75n {vdd} 2200.25n 0)
vdis   dis_src  0 pwl(0 0 1699.75n 0 1700.25n {vdd} 1899.75n {vdd} 1900.25n 0)
vwant  want_src 0 pwl(0 0 1099.75n 0 1100.25n {vdd} 1319.75n {vdd} 1320.25n 0
+                     1419.75n 0 1420.25n {vdd} 1544.75n {vdd} 1545.25n 0)
rclk   clk_src  clk  200
ren    en_src   en   200
rdis   dis_src  dis  200
rwant  want_src want 200

* ------------------------------------------------------------ device under test
xdut clk dis en park pclk ready run vdd 0 want pump_ctrl

* ------------------------------------------------------------ loads
* Gate loads of clock_gen, discharge and the comparator bias switch
cpclk  pclk  0 20f
cpark  park  0 30f
crun   run   0 30f
cready ready 0 10f

.save v(clk) v(en) v(dis) v(want) v(pclk) v(park) v(ready) i(vsupply)
.tran 1n 3000n

* ------------------------------------------------------------ shutdown
* Clock running and en low, before enable and after it drops
.meas tran ishdn_before avg i(vsupply) from=200n to=1000n
.meas tran ishdn_after  avg i(vsupply) from=2400n to=3000n
.meas tran ishdn_na     param='-1e9*min(ishdn_before, ishdn_after)'

* ------------------------------------------------------------ park
.meas tran park_dis_s  trig v(dis) val='vdd/2' rise=1 targ v(park) val='vdd/2' rise=1
.meas tran park_en_s   trig v(en)  val='vdd/2' fall=1 targ v(park) val='vdd/2' rise=2
.meas tran park_end_v  find v(park) at=2900n
.meas tran park_dis_ns param='1e9*park_dis_s'
.meas tran park_en_ns  param='1e9*park_en_s'

* ------------------------------------------------------------ skip gate
* want is high from 1100 ns to 1320 ns, so pclk follows clk with five
* rising edges and stays high after 1335 ns because want fell with clk high.
.meas tran pclk_rise_s  trig v(clk) val='vdd/2' rise=23 targ v(pclk) val='vdd/2' rise=1
.meas tran pclk_fifth_s when v(pclk)='vdd/2' rise=5
.meas tran pclk_sixth_s when v(pclk)='vdd/2' rise=6
.meas tran pclk_high_v  find v(pclk) at=1405n

* want rises with clk high at 1420 ns, so pclk falls at 1435 ns, then stays
* low from 1535 ns because want fell with clk low.
.meas tran pclk_fall_s  trig v(clk) val='vdd/2' fall=29 targ v(pclk) val='vdd/2' fall=5
.meas tran pclk_low_v   find v(pclk) at=1690n
.meas tran pclk_park_v  find v(pclk) at=2900n

.meas tran pclk_rise_ns  param='1e9*pclk_rise_s'
.meas tran pclk_fall_ns  param='1e9*pclk_fall_s'
.meas tran pclk_fifth_ns param='1e9*pclk_fifth_s'
.meas tran pclk_sixth_ns param='1e9*pclk_sixth_s'

* ------------------------------------------------------------ ready
* ready rises when want first falls (1320 ns) and is cleared by run, so dis
* from 1700 ns and en low from 2200 ns both clear it.
.meas tran ready_early_v find v(ready) at=1300n
.meas tran ready_s       trig v(want) val='vdd/2' fall=1 targ v(ready) val='vdd/2' rise=1
.meas tran ready_dis_v   find v(ready) at=1750n
.meas tran ready_clear_v find v(ready) at=2300n
.meas tran ready_ns      param='1e9*ready_s'

.end
