startup testbench
*-----------------------------------------------------------------------
* startup.sp
* Enable after the supply ramp, into 50 pF and 375 kOhm
*-----------------------------------------------------------------------
.include benches/harness.inc
xdut     vdd 0 clk en dis vref ibias vhv ready    metboost

ven      ensrc   0      pwl(0 0 500n 0 501n {vdd})
vdis     dissrc  0      0
vrefsrc  refsrc  0      1.2
rload    vhvl    0      375k

.save v(vhv) v(vdd) v(en)
.tran 5n 15.6u uic
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata startup.txt v(vhv) v(vdd) v(en)
quit
.endc
.end
