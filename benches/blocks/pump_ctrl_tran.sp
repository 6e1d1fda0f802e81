pump_ctrl transistor-level transient
*-----------------------------------------------------------------------
* pump_ctrl_tran.sp
* Park, skip gate, ready and shutdown current
*-----------------------------------------------------------------------

* ------------------------------------------------------------ simulator
* Hold the step to 0.5 ns with trtol 1. The kit's flops keep their state
* on nodes of about 2 fF, and a longer step across an edge of gated_clk
* can leave a latch in its other state, so that pclk loses or gains edges
* when the clock has slow edges (design note 4.14).
.option trtol=1
.csparam vdd={vdd}

* ------------------------------------------------------------ supply
vsupply vdd 0 {vdd}

* ------------------------------------------------------------ supply charge
* Integrate the supply current on a meter capacitor for the shutdown
* current. The average of i(vsupply) between time points read two to
* nine times a reference with a 0.01 ns step at tt and ss_cold.
fcharge 0      charge vsupply 1
ccharge charge 0      1p
rcharge charge 0      1e15
.ic v(charge)=0

* ------------------------------------------------------------ stimulus
* 20 MHz clock with rising edges at 10 ns + k x 50 ns, each input behind
* a driver impedance. A row may give the clock slower edges.
.param clk_edge=0.5n
vclk   clk_src  0 pulse(0 {vdd} 10n {clk_edge} {clk_edge} {25e-9-clk_edge} 50n)
ven    en_src   0 pwl(0 0 999.75n 0 1000.25n {vdd} 2199.75n {vdd} 2200.25n 0
+                     3009.75n 0 3010.25n {vdd})
vdis   dis_src  0 pwl(0 0 1699.75n 0 1700.25n {vdd} 1899.75n {vdd} 1900.25n 0)
vwant  want_src 0 pwl(0 0 1099.75n 0 1100.25n {vdd} 1319.75n {vdd} 1320.25n 0
+                     1419.75n 0 1420.25n {vdd} 1544.75n {vdd} 1545.25n 0
+                     3039.75n 0 3040.25n {vdd})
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

.save v(clk) v(en) v(dis) v(want) v(pclk) v(park) v(ready) v(charge)
.tran 0.1n 3570n 0 0.5n

* ------------------------------------------------------------ shutdown
* Clock running and en low, before enable and after it drops
.meas tran before_start find v(charge) at=200n
.meas tran before_end   find v(charge) at=1000n
.meas tran after_start  find v(charge) at=2400n
.meas tran after_end    find v(charge) at=3000n
.meas tran ishdn_before param='1p*(before_end-before_start)/800n'
.meas tran ishdn_after  param='1p*(after_end-after_start)/600n'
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

* ------------------------------------------------------------ skip count
* en rises again at 3010 ns and want at 3040 ns, so pclk follows clk for
* the ten periods from 3055 ns. pclk_miss counts the edges of pclk that
* are missing or extra there. pclk is compared with clk on a 0.1 ns grid
* wherever clk has stood at a rail for the last 5 ns. End with quit, or
* batch mode runs the deck a second time for its .meas lines.
.control
run
linearize v(clk) v(pclk)
let last      = length(time) - 1
let settle    = 50
let high      = v(clk) gt 0.9*vdd
let rail      = high or (v(clk) lt 0.1*vdd)
let actual    = v(pclk) gt vdd/2
let steady    = rail[settle,last] and rail[0,last-settle]
let steady    = steady and (high[settle,last] eq high[0,last-settle])
let wrong     = high[settle,last] ne actual[settle,last]
let span      = (time[settle,last] ge 3055n) and (time[settle,last] lt 3555n)
let flagged   = wrong and steady and span
let count     = length(flagged)
let changes   = abs(flagged[1,count-1] - flagged[0,count-2])
let pclk_miss = mean(changes) * length(changes)
echo "pclk_miss = $&pclk_miss"
quit
.endc

.end
