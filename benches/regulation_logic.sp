*-----------------------------------------------------------------------
* regulation_logic.sp
* Supply charge of the modelled skip flops, for the regulation bench
*-----------------------------------------------------------------------
* The regulation post script places this body under the run's corner and
* cells. Both views of the logic run side by side from the same sources,
* each on its own supply, clocked like the harness. want is low for three
* clock periods and high for three, and changes between clock edges.

* ------------------------------------------------------------ supplies
vsup_t   vdd_t   0      {vdd}
vsup_m   vdd_m   0      {vdd}

* ------------------------------------------------------------ stimulus
vclk     clksrc  0      pulse(0 {vdd} 20n {clk_edge} {clk_edge} {25e-9-clk_edge} 50n)
rclk_t   clksrc  clk_t  500
rclk_m   clksrc  clk_m  500
ven      ensrc   0      pwl(0 0 5n 0 6n {vdd})
vdis     dissrc  0      0
ren      ensrc   en     1k
rdis     dissrc  dis    1k
vwant    wantsrc 0      pwl(0 0 233n 0 234n {vdd} 383n {vdd} 384n 0)
rwant_t  wantsrc want_t 200
rwant_m  wantsrc want_m 200

* ------------------------------------------------------------ both views
xt       clk_t dis en park_t pclk_t ready_t run_t vdd_t 0 want_t  pump_ctrl
xm       clk_m dis en park_m pclk_m ready_m run_m vdd_m 0 want_m  pump_ctrl_mixed

* ------------------------------------------------------------ loads
* Gate loads of clock_gen, discharge and the comparator bias switch
cpclk_t  pclk_t  0      20f
cpclk_m  pclk_m  0      20f
cpark_t  park_t  0      30f
cpark_m  park_m  0      30f
crun_t   run_t   0      30f
crun_m   run_m   0      30f

* A largest step of 0.1 ns keeps the transistor flops' own events in
* order at 3 ns clock edges, and its charges are within 2 % of a 20 ps
* step (design note 4.13). The logic's inputs other than want are static
* after 6 ns, so en and dis are shared by both views.
.tran 0.1n 400n 0 0.1n uic
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
set xtrtol=7
run
wrdata regulation_logic.txt i(vsup_t) i(vsup_m) v(pclk_t) v(pclk_m)
quit
.endc
