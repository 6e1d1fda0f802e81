*-----------------------------------------------------------------------
* divider_units.spice
* Divider as drawn, 25 separate string units
*-----------------------------------------------------------------------

.subckt divider_units vhv gdiv tap vss

* ------------------------------------------------------------ top disconnect
XMS     top    gdiv   vhv    vhv    sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------ resistor string
* Units of 0.35 x 40.7 um, about 300 kOhm each: 10 from top to mid, 11 from
* mid to tap and 4 below the tap
XR1     top    h1     vss    sky130_fd_pr__res_xhigh_po_0p35 l=40.7
XR2     h1     h2     vss    sky130_fd_pr__res_xhigh_po_0p35 l=40.7
XR3     h2     h3     vss    sky130_fd_pr__res_xhigh_po_0p35 l=40.7
XR4     h3     h4     vss    sky130_fd_pr__res_xhigh_po_0p35 l=40.7
XR5     h4     h5     vss    sky130_fd_pr__res_xhigh_po_0p35 l=40.7
XR6     h5     h6     vss    sky130_fd_pr__res_xhigh_po_0p35 l=40.7
XR7     h6     h7     vss    sky130_fd_pr__res_xhigh_po_0p35 l=40.7
XR8     h7     h8     vss    sky130_fd_pr__res_xhigh_po_0p35 l=40.7
XR9     h8     h9     vss    sky130_fd_pr__res_xhigh_po_0p35 l=40.7
XR10    h9     mid    vss    sky130_fd_pr__res_xhigh_po_0p35 l=40.7
XR11    mid    m1     vss    sky130_fd_pr__res_xhigh_po_0p35 l=40.7
XR12    m1     m2     vss    sky130_fd_pr__res_xhigh_po_0p35 l=40.7
XR13    m2     m3     vss    sky130_fd_pr__res_xhigh_po_0p35 l=40.7
XR14    m3     m4     vss    sky130_fd_pr__res_xhigh_po_0p35 l=40.7
XR15    m4     m5     vss    sky130_fd_pr__res_xhigh_po_0p35 l=40.7
XR16    m5     m6     vss    sky130_fd_pr__res_xhigh_po_0p35 l=40.7
XR17    m6     m7     vss    sky130_fd_pr__res_xhigh_po_0p35 l=40.7
XR18    m7     m8     vss    sky130_fd_pr__res_xhigh_po_0p35 l=40.7
XR19    m8     m9     vss    sky130_fd_pr__res_xhigh_po_0p35 l=40.7
XR20    m9     m10    vss    sky130_fd_pr__res_xhigh_po_0p35 l=40.7
XR21    m10    tap    vss    sky130_fd_pr__res_xhigh_po_0p35 l=40.7
XR22    tap    l1     vss    sky130_fd_pr__res_xhigh_po_0p35 l=40.7
XR23    l1     l2     vss    sky130_fd_pr__res_xhigh_po_0p35 l=40.7
XR24    l2     l3     vss    sky130_fd_pr__res_xhigh_po_0p35 l=40.7
XR25    l3     vss    vss    sky130_fd_pr__res_xhigh_po_0p35 l=40.7

* ------------------------------------------------------------ compensation
* The upper section is split at mid so that each MIM unit carries about 3 V and
* the node between them has a DC path. The units are sized against the string's
* own capacitance to substrate and the comparator input, not as the bare ratio.
XCHI    mid    top    sky130_fd_pr__cap_mim_m3_1 w=10  l=10
XCMID   mid    tap    sky130_fd_pr__cap_mim_m3_1 w=10  l=9.1
XCLO    tap    vss    sky130_fd_pr__cap_mim_m3_1 w=16  l=11.4

* ---- wire-load estimates
* MIM bottom plates to substrate, about 0.04 fF/um2 (estimate)
CWTOP   top    vss    4f
CWTAP   tap    vss    4f

.ends divider_units
