discharge fall from 7.8 V into 50 pF
*-----------------------------------------------------------------------
* discharge_fall.sp
* VHV pulled from 7.8 V to VDD after park rises
*-----------------------------------------------------------------------

* ------------------------------------------------------------ supply
vsupply vdd 0 {vdd}

* ------------------------------------------------------------ stimulus
* Start-up with park high and VHV at VDD, run from 0.2 us, a bench charger
* lifts VHV to 7.8 V and is switched off at 2 us, and park rises at 3 us.
vpark park_src 0 pwl(0 {vdd} 199.75n {vdd} 200.25n 0 2999.75n 0 3000.25n {vdd})
vrun  run_src  0 pwl(0 0 199.75n 0 200.25n {vdd} 2999.75n {vdd} 3000.25n 0)
rpark park_src park 200
rrun  run_src  run  200

vcharge charge 0 pwl(0 {vdd} 500n {vdd} 1500n 7.8)
vgate   gate   0 pwl(0 0 500n 0 1500n 3.8 2000n 3.8 2050n 7.8)
xmsw    vhv gate charge charge sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6

* ------------------------------------------------------------ device under test
xdut park run vhv gdiv vdd 0 discharge

* ------------------------------------------------------------ loads
* Output capacitor, and the divider's top disconnect with its string
cout  vhv  0 50p
xmdiv dtop gdiv vhv vhv sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6
rdiv  dtop 0 7.5meg

.save v(vhv) v(park) v(gdiv) v(xdut.pg) v(xdut.pc1) v(xdut.pc2) v(xdut.pc3)
+     v(xdut.dc1) v(xdut.dc2) i(vsupply)
.tran 2n 10u

* ------------------------------------------------------------ fall
.meas tran fall_s trig v(park) val='vdd/2' rise=1 targ v(vhv) val='vdd+0.5' fall=1
.meas tran fall_us param='1e6*fall_s'
.meas tran vhv_rest avg v(vhv) from=9u to=10u
.meas tran rest_mv param='1000*abs(vhv_rest-vdd)'

* ------------------------------------------------------------ hold current
.meas tran ihold avg i(vsupply) from=8u to=10u
.meas tran ihold_na param='-1e9*ihold'

* ------------------------------------------------------------ gate stress
.meas tran vsg_pg_max   max par('v(vhv)-v(xdut.pg)')
.meas tran vsg_gdiv_max max par('v(vhv)-v(gdiv)')
.meas tran vsg_pc1_max  max par('v(vhv)-v(xdut.pc1)')
.meas tran vsg_pc2_max  max par('v(xdut.pc1)-v(xdut.pc2)')
.meas tran vsg_pc3_max  max par('v(xdut.pc2)-v(xdut.pc3)')
.meas tran vsg_pc4_max  max par('v(xdut.pc3)-v(xdut.pg)')
.meas tran vsg_dc1_max  max par('v(vhv)-v(xdut.dc1)')
.meas tran vsg_dc3_max  max par('v(xdut.dc2)-v(gdiv)')
.meas tran vgs_max_v param='max(max(vsg_pg_max, vsg_gdiv_max), max(max(vsg_pc1_max, vsg_pc2_max), max(max(vsg_pc3_max, vsg_pc4_max), max(vsg_dc1_max, vsg_dc3_max))))'

.end
