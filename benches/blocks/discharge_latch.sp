discharge latch flips at VHV = VDD and at 7.8 V
*-----------------------------------------------------------------------
* discharge_latch.sp
* Latch states, running VHV current and gate stress
*-----------------------------------------------------------------------

* ------------------------------------------------------------ supply
vsupply vdd 0 {vdd}

* ------------------------------------------------------------ stimulus
* Running from 0.2 us, parked from 1 us, running again from 1.5 us with VHV
* at VDD. VHV then rises to 7.8 V, and a 300 ns park at 6 us flips the
* latch both ways with VHV high.
vpark park_src 0 pwl(0 {vdd} 199.75n {vdd} 200.25n 0 999.75n 0 1000.25n {vdd}
+                    1499.75n {vdd} 1500.25n 0 5999.75n 0 6000.25n {vdd} 6299.75n {vdd} 6300.25n 0)
vrun  run_src  0 pwl(0 0 199.75n 0 200.25n {vdd} 999.75n {vdd} 1000.25n 0
+                    1499.75n 0 1500.25n {vdd} 5999.75n {vdd} 6000.25n 0 6299.75n 0 6300.25n {vdd})
rpark park_src park 200
rrun  run_src  run  200

* VHV source with 1 kOhm, so the pull device can act on it while parked
vhigh high 0 pwl(0 {vdd} 3u {vdd} 4u 7.8)
rhigh high vhv 1k
cout  vhv  0 50p

* ------------------------------------------------------------ device under test
xdut park run vhv gdiv vdd 0 discharge

* ------------------------------------------------------------ divider switch
xmdiv dtop gdiv vhv vhv sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6
rdiv  dtop 0 7.5meg

.save v(vhv) v(gdiv) v(xdut.pg) v(xdut.arm) v(run) v(xdut.pc1) v(xdut.pc2) v(xdut.pc3)
+     v(xdut.dc1) v(xdut.dc2) v(xdut.pgc) v(xdut.gdc) i(vhigh) i(vsupply) v(dtop)
.tran 2n 8u

* ------------------------------------------------------------ flips at VHV = VDD
.meas tran run1_pg_v   find par('v(vhv)-v(xdut.pg)') at=0.9u
.meas tran run1_gdiv_v find v(gdiv) at=0.9u
.meas tran park_pg_v   find v(xdut.pg) at=1.4u
.meas tran park_gdiv_v find par('v(vhv)-v(gdiv)') at=1.4u
.meas tran run2_pg_v   find par('v(vhv)-v(xdut.pg)') at=2.9u
.meas tran run2_gdiv_v find v(gdiv) at=2.9u
.meas tran arm_s trig v(run) val='vdd/2' rise=1 targ v(xdut.arm) val='vdd/2' fall=1
.meas tran arm_ns param='1e9*arm_s'

* ------------------------------------------------------------ running at 7.8 V
* Current into VHV beyond the divider string, which the bench supplies
.meas tran ihigh    avg i(vhigh) from=5u to=6u
.meas tran idiv     avg par('v(dtop)/7.5meg') from=5u to=6u
.meas tran ihv_run_na param='-1e9*ihigh - 1e9*idiv'
.meas tran hv_vsg_v find par('v(vhv)-v(gdiv)') at=5.9u
.meas tran idd_run  avg i(vsupply) from=5u to=6u
.meas tran idd_run_ua param='-1e6*idd_run'

* ------------------------------------------------------------ flips at high VHV
.meas tran vhv_parked_v find v(vhv) at=6.29u
.meas tran park3_pg_v   find v(xdut.pg) at=6.29u
.meas tran run3_pg_v    find par('v(vhv)-v(xdut.pg)') at=7.9u
.meas tran run3_vhv_v   find v(vhv) at=7.9u

* ------------------------------------------------------------ gate stress
.meas tran vsg_pg_max   max par('v(vhv)-v(xdut.pg)')
.meas tran vsg_gdiv_max max par('v(vhv)-v(gdiv)')
.meas tran vsg_pc1_max  max par('v(vhv)-v(xdut.pc1)')
.meas tran vsg_pc2_max  max par('v(xdut.pc1)-v(xdut.pc2)')
.meas tran vsg_pc3_max  max par('v(xdut.pc2)-v(xdut.pc3)')
.meas tran vsg_pc4_max  max par('v(xdut.pc3)-v(xdut.pg)')
.meas tran vsg_dc1_max  max par('v(vhv)-v(xdut.dc1)')
.meas tran vsg_dc3_max  max par('v(xdut.dc2)-v(gdiv)')
.meas tran low_side_max_v max par('max(v(xdut.pgc), v(xdut.gdc))')
.meas tran vgs_max_v param='max(max(vsg_pg_max, vsg_gdiv_max), max(max(vsg_pc1_max, vsg_pc2_max), max(max(vsg_pc3_max, vsg_pc4_max), max(vsg_dc1_max, vsg_dc3_max))))'

.end
