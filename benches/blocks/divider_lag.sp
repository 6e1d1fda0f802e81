divider tap lag under a VHV ramp and charge packets
*-----------------------------------------------------------------------
* divider_lag.sp
* Tap of the 25-unit divider against 4/25 of VHV in regulation
*-----------------------------------------------------------------------

.param slope = 0.42e-3

* ------------------------------------------------------------ supplies
VVSS    vss    0      0
VHV     vhv    vss    pwl(0 7.3  1u 7.3  2u {7.3+slope*1000}
+                         3u 7.72 3.002u 7.76 3.025u 7.76 3.027u 7.80
+                         3.050u 7.80 3.052u 7.84 3.075u 7.84 3.077u 7.88)
* Worst gate drive of the top switch, VHV - 3 V, from the discharge latch
BGDIV   gdiv   vss    v = max(v(vhv) - 3, 0)

* ------------------------------------------------------------ reference and bias
VDD     vdd    vss    {vdd}
VREF    vrefs  vss    1.3
RREF    vrefs  vref   10k
CREF    vref   vss    1p
IBIAS   vss    ibias  1u
RBIAS   ibias  vss    100meg

* ------------------------------------------------------------ devices under test
XDIV    vhv    gdiv   tap    vss    divider_units
* Comparator held running and kept on one side so that no decision kicks the tap
XCMP    tap    vref   ibias  vdd    want   vdd    vss    comparator
CWANT   want   vss    5f

* ------------------------------------------------------------ analysis
.save v(vhv) v(tap)
.tran 0.5n 3.4u

* ------------------------------------------------------------ figures
.meas tran hv_start   find v(vhv) at=0.95u
.meas tran tap_start  find v(tap) at=0.95u
.meas tran hv_ramp    find v(vhv) at=1.99u
.meas tran tap_ramp   find v(tap) at=1.99u
.meas tran hv_end     find v(vhv) at=3.39u
.meas tran tap_end    find v(tap) at=3.39u
.meas tran tap_low    min  v(tap) from=3.08u to=3.4u
.meas tran gain            param='hv_start/tap_start'
.meas tran dc_error_mv     param='(0.16*hv_start-tap_start)*6.25e3'
.meas tran lag_ns          param='((0.16*hv_ramp-tap_ramp)-(0.16*hv_start-tap_start))/(0.16*slope)'
.meas tran settle_error_mv param='((0.16*hv_end-tap_end)-(0.16*hv_start-tap_start))*6.25e3'
.meas tran packet_error_mv param='((0.16*hv_end-tap_low)-(0.16*hv_start-tap_start))*6.25e3'

.end
