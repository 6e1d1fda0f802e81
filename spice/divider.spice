*-----------------------------------------------------------------------
* divider.spice
* Compensated res_xhigh_po divider with top disconnect
*-----------------------------------------------------------------------

.subckt divider vhv gdiv tap vss

* ------------------------------------------------------------ top disconnect
XMS     top    gdiv   vhv    vhv    sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------ resistor string
* 25 units of 0.35 x 40.7 um, about 300 kOhm each: 10 from top to mid, 11
* from mid to tap and 4 below the tap. Each section is one instance of the
* summed length. Its mismatch is the same as that of its units in series,
* because the kit scales it with the root of the area, and it costs an
* eighth of the simulation time of 25 behavioural resistors. The drawn
* string keeps the 25 units.
XRHI    top    mid    vss    sky130_fd_pr__res_xhigh_po_0p35 l=407
XRMID   mid    tap    vss    sky130_fd_pr__res_xhigh_po_0p35 l=447.7
XRLO    tap    vss    vss    sky130_fd_pr__res_xhigh_po_0p35 l=162.8

* ------------------------------------------------------------ compensation
* The upper section is split at mid so that each MIM unit carries about 3 V and
* the node between them has a DC path. The units are sized against the string's
* own capacitance to substrate and the comparator input, not as the bare ratio.
XCHI    mid    top    sky130_fd_pr__cap_mim_m3_1 w=10  l=10
XCMID   mid    tap    sky130_fd_pr__cap_mim_m3_1 w=10  l=9.1
XCLO    tap    vss    sky130_fd_pr__cap_mim_m3_1 w=16  l=11.9

* ---- wire-load estimates
* MIM bottom plates to substrate, about 0.04 fF/um2 (estimate)
CWTOP   top    vss    4f
CWTAP   tap    vss    4f

.ends divider
