comparator delay at the real input ramps
*-----------------------------------------------------------------------
* comparator_delay.sp
* Comparator delay at the real input ramps
*-----------------------------------------------------------------------

* Tap gain of the divider at 7.5 V, used only to place the ramps
.param gain  = 6.2412
.param vlow  = {gain*1.194}
.param vhigh = {gain*1.206}
.param tfall = 15u
.param tstep = 16.5u

* ------------------------------------------------------------ supplies
VVSS    vss    0      0
VDD     vdd    vss    {vdd}
BGDIV   gdiv   vss    v = max(v(vhv) - 3, 0)

* ------------------------------------------------------------ VHV sequence
* Slow ramps find both thresholds, then fb falls at 67 uV/ns through the
* lower one. VHV is then placed 3.5 mV (at fb) under the upper threshold held
* from the first ramp and stepped by 7 mV.
VSLOW   slow   vss    pwl(0 {vlow}  1.5u {vlow}  7.5u {vhigh}  8u {vhigh}
+                         14u {vlow}  14.2u {vlow}  14.3u {vhigh}
+                         {tfall} {vhigh}  {tfall+179.1n} {vlow})
VBLEND  blend  vss    pwl(0 0  15.6u 0  16.1u 1)
VSTEP   step   vss    pwl(0 0  {tstep} 0  {tstep+2n} {gain*7m})
BHV     vhv    vss    v = v(slow)*(1-v(blend))
+                         + v(blend)*(v(hvup) - gain*3.5m + v(step))

* ------------------------------------------------------------ threshold capture
BHVUP   vss    hvup   i = (time < 7.6u && v(want) > {vdd/2}) ? 1m*(v(vhv)-v(hvup)) : 0
CHVUP   hvup   vss    1p
RHVUP   hvup   vss    1t
BFBLO   vss    fblo   i = (time > 8u && time < 14.1u && v(want) < {vdd/2}) ? 1m*(v(fb)-v(fblo)) : 0
CFBLO   fblo   vss    1p
RFBLO   fblo   vss    1t
BDLO    dlo    vss    v = v(fb) - v(fblo)

* ------------------------------------------------------------ reference and bias
VREF    vrefs  vss    1.2
RREF    vrefs  vref   10k
CREF    vref   vss    1p
IBIAS   vss    ibias  1u
RBIAS   ibias  vss    100meg
VRUN    run    vss    pwl(0 0  200n 0  201n {vdd})

* ------------------------------------------------------------ devices under test
XDIV    vhv    gdiv   fb     vss    divider
XCMP    fb     vref   ibias  run    want   vdd    vss    comparator
* flip-flop input
CWANT   want   vss    5f

* ------------------------------------------------------------ analysis
.save v(fb) v(vref) v(want) v(dlo)
.tran 0.5n 17u

* ------------------------------------------------------------ figures
.meas tran fb_upper   find v(fb)   when v(want)={vdd/2} fall=1 from=1.5u
.meas tran ref_upper  find v(vref) when v(want)={vdd/2} fall=1 from=1.5u
.meas tran fb_lower   find v(fb)   when v(want)={vdd/2} rise=1 from=8u
.meas tran ref_lower  find v(vref) when v(want)={vdd/2} rise=1 from=8u
.meas tran t_cross    when v(dlo)=0 fall=1 from={tfall}
.meas tran t_pump     when v(want)={vdd/2} rise=1 from={tfall}
.meas tran t_stop     when v(want)={vdd/2} fall=1 from={tstep}
.meas tran hyst_mv       param='(fb_upper-ref_upper-fb_lower+ref_lower)*1e3'
.meas tran delay_fall_ns param='(t_pump-t_cross)*1e9'
.meas tran delay_rise_ns param='(t_stop-tstep)*1e9'

.end
