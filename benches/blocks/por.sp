power-on reset thresholds, delay and current
*-----------------------------------------------------------------------
* por.sp
* Release and reset levels, fast-ramp delay and static current
*-----------------------------------------------------------------------

* ------------------------------------------------------------ supplies
* A fast ramp of 200 ns as in the whole-circuit benches, and a slow one
* of 1 ms up and down, each into its own copy of the block. The release
* is looked for from 0.18 V up (100 us), because at ff_hot enq sits over
* half of a supply of a few mV.
vfast   vddf 0 pwl(0 0 200n {vdd})
vslow   vdds 0 pwl(0 0 1m {vdd} 1.2m {vdd} 2.2m 0)

* ------------------------------------------------------------ devices under test
* en is tied to the supply, and enq drives one logic input.
xfast   vddf enqf vddf 0 por
xslow   vdds enqs vdds 0 por
cenqf   enqf 0 5f
cenqs   enqs 0 5f
bhalf   half 0 v=v(vdds)/2

.save v(vddf) v(enqf) v(vdds) v(enqs) v(half) i(vslow)
.tran 50n 2.2m 0 200n

* ------------------------------------------------------------ fast ramp
.meas tran fast_s when v(enqf)='vdd/2' rise=1
.meas tran fast_ns param='1e9*fast_s'

* ------------------------------------------------------------ slow ramp
.meas tran release_v find v(vdds) when v(enqs)=v(half) rise=1 td=100u
.meas tran reset_v   find v(vdds) when v(enqs)=v(half) fall=1
.meas tran idd       avg i(vslow) from=1.1m to=1.2m
.meas tran idd_ua    param='-1e6*idd'

.end
