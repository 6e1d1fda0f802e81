divider merged model against the 25-unit string
*-----------------------------------------------------------------------
* divider_model.sp
* Merged divider model against the 25-unit string
*-----------------------------------------------------------------------

.param slope = 0.42e-3

* ------------------------------------------------------------ supplies
* Same VHV sequence and top-switch drive as the divider_lag bench
VVSS    vss    0      0
VHV     vhv    vss    pwl(0 7.3  1u 7.3  2u {7.3+slope*1000}
+                         3u 7.72 3.002u 7.76 3.025u 7.76 3.027u 7.80
+                         3.050u 7.80 3.052u 7.84 3.075u 7.84 3.077u 7.88)
BGDIV   gdiv   vss    v = max(v(vhv) - 3, 0)
VDD     vdd    vss    {vdd}

* ------------------------------------------------------------ reference and bias
* One reference and one bias source for each comparator
VREF    vrefs  vss    1.3
RREFU   vrefs  vrefu  10k
CREFU   vrefu  vss    1p
RREFM   vrefs  vrefm  10k
CREFM   vrefm  vss    1p
IBIASU  vss    ibiasu 1u
RBIASU  ibiasu vss    100meg
IBIASM  vss    ibiasm 1u
RBIASM  ibiasm vss    100meg

* ------------------------------------------------------------ devices under test
* Each divider loads its own comparator, held running and on one side
XUNITS  vhv    gdiv   tapu   vss    divider_units
XCMPU   tapu   vrefu  ibiasu vdd    wantu  vdd    vss    comparator
CWANTU  wantu  vss    5f
XMERGED vhv    gdiv   tapm   vss    divider
XCMPM   tapm   vrefm  ibiasm vdd    wantm  vdd    vss    comparator
CWANTM  wantm  vss    5f

* ------------------------------------------------------------ analysis
.save v(vhv) v(tapu) v(tapm)
.tran 0.5n 3.4u

* ------------------------------------------------------------ figures
.meas tran hv_start    find v(vhv)  at=0.95u
.meas tran hv_ramp     find v(vhv)  at=1.99u
.meas tran hv_end      find v(vhv)  at=3.39u
.meas tran tapu_start  find v(tapu) at=0.95u
.meas tran tapu_ramp   find v(tapu) at=1.99u
.meas tran tapu_end    find v(tapu) at=3.39u
.meas tran tapu_low    min  v(tapu) from=3.08u to=3.4u
.meas tran tapm_start  find v(tapm) at=0.95u
.meas tran tapm_ramp   find v(tapm) at=1.99u
.meas tran tapm_end    find v(tapm) at=3.39u
.meas tran tapm_low    min  v(tapm) from=3.08u to=3.4u

.meas tran units_dc_mv      param='(0.16*hv_start-tapu_start)*6.25e3'
.meas tran merged_dc_mv     param='(0.16*hv_start-tapm_start)*6.25e3'
.meas tran units_lag_ns     param='((0.16*hv_ramp-tapu_ramp)-(0.16*hv_start-tapu_start))/(0.16*slope)'
.meas tran merged_lag_ns    param='((0.16*hv_ramp-tapm_ramp)-(0.16*hv_start-tapm_start))/(0.16*slope)'
.meas tran units_packet_mv  param='((0.16*hv_end-tapu_low)-(0.16*hv_start-tapu_start))*6.25e3'
.meas tran merged_packet_mv param='((0.16*hv_end-tapm_low)-(0.16*hv_start-tapm_start))*6.25e3'

* Merged model minus the 25-unit string, referred to VHV
.meas tran dc_diff_mv     param='merged_dc_mv-units_dc_mv'
.meas tran lag_diff_ns    param='merged_lag_ns-units_lag_ns'
.meas tran packet_diff_mv param='merged_packet_mv-units_packet_mv'

.end
