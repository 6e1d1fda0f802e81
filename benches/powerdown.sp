powerdown testbench
*-----------------------------------------------------------------------
* powerdown.sp
* Regulate with no resistive load, drop enable, hold 10 us
*-----------------------------------------------------------------------
* A resistive load left on VHV would draw VDD/R through the hold device
* and hide the shutdown current, so only the 50 pF stays.
.include benches/harness.inc
xdut     vdd 0 clk en dis vref ibias vhv ready    metboost
.include benches/precharge.inc

ven      ensrc   0      pwl(0 0 500n 0 501n {vdd} 4.5u {vdd} 4.501u 0)
vdis     dissrc  0      0
vrefsrc  refsrc  0      1.2
rload    vhvl    0      1e12

.save v(vhv) v(vdd) v(en) i(vidd)
.tran 5n 14.6u uic
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata powerdown.txt v(vhv) v(vdd) v(en) i(vidd)
quit
.endc
.end
