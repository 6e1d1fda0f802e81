comparator thresholds, start-up and supply current
*-----------------------------------------------------------------------
* comparator_hyst.sp
* Comparator thresholds, start-up and supply current
*-----------------------------------------------------------------------

* Tap gain of the divider at 7.5 V, used only to place the ramps. The ramps
* span 25 mV either side at fb so that divider and comparator mismatch keep
* both thresholds inside them.
.param gain   = 6.2412
.param vlow   = {gain*1.175}
.param vhigh  = {gain*1.225}

* ------------------------------------------------------------ supplies
VVSS    vss    0      0
VDD     vdd    vss    {vdd}
VHV     vhv    vss    pwl(0 {vlow}  2u {vlow}  12u {vhigh}  13u {vhigh}
+                         23u {vlow}  26u {vlow})
BGDIV   gdiv   vss    v = max(v(vhv) - 3, 0)

* ------------------------------------------------------------ reference and bias
VREF    vrefs  vss    1.2
RREF    vrefs  vref   10k
CREF    vref   vss    1p
IBIAS   vss    ibias  1u
RBIAS   ibias  vss    100meg
VRUN    run    vss    pwl(0 0  200n 0  201n {vdd}  23.5u {vdd}  23.501u 0)

* ------------------------------------------------------------ devices under test
XDIV    vhv    gdiv   fb     vss    divider
XCMP    fb     vref   ibias  run    want   vdd    vss    comparator
* flip-flop input
CWANT   want   vss    5f

* ------------------------------------------------------------ analysis
.save v(fb) v(vref) v(want) i(VDD)
.tran 1n 26u

* ------------------------------------------------------------ figures
.meas tran t_start     when v(want)={vdd/2} rise=1
.meas tran fb_rest     find v(fb) at=190n
.meas tran fb_top      max v(fb) from=220n to=1.5u
.meas tran fb_bottom   min v(fb) from=220n to=1.5u
.meas tran fb_peak     max v(fb) from=200n to=220n
.meas tran fb_dip      min v(fb) from=200n to=220n
.meas tran fb_upper    find v(fb)   when v(want)={vdd/2} fall=1 from=2u
.meas tran ref_upper   find v(vref) when v(want)={vdd/2} fall=1 from=2u
.meas tran fb_lower    find v(fb)   when v(want)={vdd/2} rise=1 from=13u
.meas tran ref_lower   find v(vref) when v(want)={vdd/2} rise=1 from=13u
.meas tran idd_run     avg i(VDD) from=1.5u to=2u
.meas tran idd_off     avg i(VDD) from=25u to=26u
.meas tran startup_ns  param='(t_start-200.5e-9)*1e9'
* Kick on the tap once the bias has settled, and the brief spike before that
.meas tran kick_mv     param='max(fb_top-fb_rest, fb_rest-fb_bottom)*1e3'
.meas tran spike_mv    param='max(fb_peak-fb_rest, fb_rest-fb_dip)*1e3'
.meas tran upper_mv    param='(fb_upper-ref_upper)*1e3'
.meas tran lower_mv    param='(fb_lower-ref_lower)*1e3'
.meas tran hyst_mv     param='upper_mv-lower_mv'
.meas tran offset_mv   param='(upper_mv+lower_mv)/2'
.meas tran idd_run_ua  param='-idd_run*1e6'
.meas tran idd_off_na  param='-idd_off*1e9'

.end
