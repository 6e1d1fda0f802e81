regulation testbench
*-----------------------------------------------------------------------
* regulation.sp
* Whole circuit regulating into 50 pF and a resistive load
*-----------------------------------------------------------------------
.include benches/harness.inc
.include benches/precharge.inc

* The skip flops and their clock gate run as event-driven models, and the
* post script adds their supply current from a transistor run of the logic
* at the same corner (design note 4.13).
.include build/metboost_mixed.spice
xdut     vdd 0 clk en dis vref ibias vhv ready    metboost_mixed

ven      ensrc   0      pwl(0 0 500n 0 501n {vdd})
vdis     dissrc  0      0
vrefsrc  refsrc  0      1.2
rload    vhvl    0      {rload}

* The figures come from 1 us to 11 us after release. A hold of 1 us left
* VHV still settling 2 us after release (design note 4.13), so the hold
* of the precharge stays 2 us.
.save v(vhv) v(vdd) v(en) v(prectl) i(vidd) i(viload) v(xdut.ph1) v(xdut.xchain.a4) v(xdut.pclk)
.tran 5n {hold+11.6e-6} uic
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
* With XSPICE models in the circuit ngspice drops trtol to 1, which the
* convergence study did not choose and which doubles the time points.
set xtrtol=7
run
wrdata regulation.txt v(vhv) v(vdd) v(en) v(prectl) i(vidd) i(viload) v(xdut.ph1) v(xdut.xchain.a4) v(xdut.pclk)
quit
.endc
.end
