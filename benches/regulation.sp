regulation testbench
*-----------------------------------------------------------------------
* regulation.sp
* Whole circuit regulating into 50 pF and a resistive load
*-----------------------------------------------------------------------
.include benches/harness.inc
.include benches/precharge.inc

ven      ensrc   0      pwl(0 0 500n 0 501n {vdd})
vdis     dissrc  0      0
vrefsrc  refsrc  0      1.2
rload    vhvl    0      {rload}

* The figures come from 3 to 13 us after enable.
.save v(vhv) v(vdd) v(en) i(vidd) i(viload) v(xdut.ph1) v(xdut.xchain.a4)
.tran 5n 13.6u uic
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata regulation.txt v(vhv) v(vdd) v(en) i(vidd) i(viload) v(xdut.ph1) v(xdut.xchain.a4)
quit
.endc
.end
