*-----------------------------------------------------------------------
* regulation.sp
* Short regulation run for the model's supply current
*-----------------------------------------------------------------------
* The runner places this body under the corner's models and the cells.
* It is the regulation bench cut to a 2 us window from 2.5 us after enable,
* with VHV held at 7.4 V for the first 2 us.
.include benches/harness.inc
xdut     vdd 0 clk en dis vref ibias vhv ready    metboost
.include benches/precharge.inc

ven      ensrc   0      pwl(0 0 500n 0 501n {vdd})
vdis     dissrc  0      0
vrefsrc  refsrc  0      1.2
rload    vhvl    0      {rload}

.save v(vhv) v(vdd) v(en) i(vidd) i(viload)
.tran 5n 5.1u uic
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata regulation.txt v(vhv) v(vdd) v(en) i(vidd) i(viload)
quit
.endc
