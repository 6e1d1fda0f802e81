*-----------------------------------------------------------------------
* noise.sp
* Divider and comparator noise referred to VHV
*-----------------------------------------------------------------------

* The runner sets vhv_level, the regulation level or a few mV at the tap
* either side of it, where the front end has its full gain. At 7.56 V the
* estimate read twice as high, as the front end left its linear range.
* The sweeps start at 1 Hz, and flicker noise below that is left to the
* offset budget.

* ------------------------------------------------------------ supplies
VVSS    vss    0      0
VDD     vdd    vss    {vdd}
VHV     vhv    vss    dc {vhv_level} ac 1
* ammeter of the string alone
VMDIV   vhv    vhvd   0

* ------------------------------------------------------------ reference and bias
VREF    vrefs  vss    1.2
RREF    vrefs  vref   10k
CREF    vref   vss    1p
IBIAS   vss    ibias  1u
RBIAS   ibias  vss    100meg
VRUN    run    vss    {vdd}

* ------------------------------------------------------------ devices under test
XDIV    vhvd   gdiv   fb     vss    divider
XCMP    fb     vref   ibias  run    want   vdd    vss    comparator
* The discharge stage's clamp holds gdiv about 2.2 V under VHV while the
* pump runs (5.16 V at 7.4 V in the model's stage deck, tt). A source at
* that level stands in for it here, because the operating point of its
* latch fell into the stopped state at some corners of the model sweep
* (ff, 1.62 V, -40 C), whatever the nodesets. Its own noise reaches the
* tap only through the top switch's gate and is left out.
VGDIV   gdiv   vss    {vhv_level - 2.2}
* flip-flop input
CWANT   want   vss    5f

* ------------------------------------------------------------ poly body noise
* The body of res_xhigh_po is a behavioural resistor in the kit, and
* ngspice gives it no noise. Only its two head resistors, about 110 Ohm
* each, are heard. The thermal noise of every body is added here as a
* current of 4kT/R across it: the 1 Ohm resistor gives a density of 4kT,
* and the source scales it by 1/sqrt(R), with R taken from the operating
* point. The sources carry no current at the operating point, so the DC
* solution is unchanged.
RNHI    nhi    vss    1
RNMID   nmid   vss    1
RNLO    nlo    vss    1
BNHI    xdiv.top xdiv.mid  i = v(nhi)*sqrt(abs(i(VMDIV))/(abs(v(xdiv.top,xdiv.mid))+1e-12))
BNMID   xdiv.mid fb        i = v(nmid)*sqrt(abs(i(VMDIV))/(abs(v(xdiv.mid,fb))+1e-12))
BNLO    fb       vss       i = v(nlo)*sqrt(abs(i(VMDIV))/(abs(v(fb))+1e-12))

* Preamplifier loads, whose current is read on replicas held at the same
* voltage. The controlled sources keep the replicas off the circuit.
VMRA    vdd    rra    0
XRRA    rra    era    vss    sky130_fd_pr__res_xhigh_po_0p69 l=86
ERA     era    vss    xcmp.pa vss 1
VMRB    vdd    rrb    0
XRRB    rrb    erb    vss    sky130_fd_pr__res_xhigh_po_0p69 l=86
ERB     erb    vss    xcmp.pb vss 1
RNRA    nra    vss    1
RNRB    nrb    vss    1
BNRA    vdd    xcmp.pa   i = v(nra)*sqrt(abs(i(VMRA))/(abs(v(vdd,xcmp.pa))+1e-12))
BNRB    vdd    xcmp.pb   i = v(nrb)*sqrt(abs(i(VMRB))/(abs(v(vdd,xcmp.pb))+1e-12))

* ------------------------------------------------------------ operating point
* The comparator is bistable, so the operating point is steered to the
* running state with the pump idle and want low. With the output stage
* railed the hysteresis switches are static, the positive feedback carries
* no small signal, and the preamplifier and gain stage are linear and open
* loop. Near its threshold the comparator can also settle with its output
* stage balanced (dec at 0.77 V at ff, 1.98 V and 105 C), so the script
* checks the state from the printed levels and moves vhv_level if needed.
.nodeset v(want)=0 v(xcmp.dech)={vdd} v(xcmp.dec)=0

.control
op
let op_fb_v      = v(fb)
let op_gdiv_v    = v(gdiv)
let op_want_v    = v(want)
let op_dec_v     = v(xcmp.dec)
let op_pa_pb_mv  = (v(xcmp.pa)-v(xcmp.pb))*1e3
let op_idiv_ua   = i(VMDIV)*1e6
let op_ra_kohm   = v(vdd,xcmp.pa)/i(VMRA)/1e3
let op_string_mohm = v(xdiv.top)/i(VMDIV)/1e6
echo "op_fb_v = $&op_fb_v"
echo "op_gdiv_v = $&op_gdiv_v"
echo "op_want_v = $&op_want_v"
echo "op_dec_v = $&op_dec_v"
echo "op_pa_pb_mv = $&op_pa_pb_mv"
echo "op_idiv_ua = $&op_idiv_ua"
echo "op_ra_kohm = $&op_ra_kohm"
echo "op_string_mohm = $&op_string_mohm"

* Front end. The gain stage output is the last linear node before the
* decision. Its noise is integrated far past the front end's poles and
* divided by the DC gain from VHV, which is the input-referred noise over
* the front end's own equivalent noise bandwidth. The script reads the
* device totals that follow each `noise run` line.
noise v(xcmp.outa,xcmp.outb) VHV dec 20 1 10g 1
setplot noise1
let front_gain = onoise_spectrum[0]/inoise_spectrum[0]
let gain_sq    = (onoise_spectrum/inoise_spectrum)^2/front_gain^2
let area       = integ(gain_sq)
let band_hz    = area[length(area)-1]
let front_density_nv = inoise_spectrum[0]*1e9
echo "front_gain = $&front_gain"
echo "front_band_hz = $&band_hz"
echo "front_density_nv = $&front_density_nv"
set band = $&band_hz
echo "noise run front"
setplot noise2
print all

* Tap, over the same band as a brick wall, for the divider's own figure
noise v(fb) VHV dec 20 1 $band 1
setplot noise3
let tap_gain = onoise_spectrum[0]/inoise_spectrum[0]
let tap_density_nv = onoise_spectrum[0]*1e9
echo "tap_gain = $&tap_gain"
echo "tap_density_nv = $&tap_density_nv"
echo "noise run tap"
setplot noise4
print all
.endc
