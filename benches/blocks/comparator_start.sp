comparator start-up with the tap above the upper threshold
*-----------------------------------------------------------------------
* comparator_start.sp
* Comparator start-up with no pump request pending
*-----------------------------------------------------------------------

* Tap gain of the divider at 7.5 V, used only to place the tap 25 mV above
* the reference
.param gain   = 6.2412
.param vhigh  = {gain*1.225}

* ------------------------------------------------------------ supplies
VVSS    vss    0      0
VDD     vdd    vss    {vdd}
VHV     vhv    vss    {vhigh}
BGDIV   gdiv   vss    v = max(v(vhv) - 3, 0)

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
.save v(fb) v(want)
.tran 0.5n 1.5u

* ------------------------------------------------------------ figures
* want must stay low through the whole start-up
.meas tran want_max    max v(want) from=200n to=1.5u
.meas tran fb_rest     find v(fb) at=190n
.meas tran fb_top      max v(fb) from=220n to=1.5u
.meas tran fb_bottom   min v(fb) from=220n to=1.5u
.meas tran glitch_v    param='want_max'
.meas tran kick_mv     param='max(fb_top-fb_rest, fb_rest-fb_bottom)*1e3'

.end
