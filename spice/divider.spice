*-----------------------------------------------------------------------
* divider.spice
* Divider simulation model with merged string sections
*-----------------------------------------------------------------------

.subckt divider vhv gdiv tap vss

* ------------------------------------------------------------ top disconnect
XMS     top    gdiv   vhv    vhv    sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------ resistor string
* Stands for the 25 units of divider_units, 10 from top to mid, 11 from mid
* to tap and 4 below the tap, with one instance for each section. Its
* mismatch is that of its units in series, because the kit scales it with
* the root of the area, and it costs about a ninth of the simulation time of
* the 25 units. The kit applies its voltage coefficients to the voltage
* across a whole instance, so the lower section is 0.1 um longer than its
* units to keep the gain of the 25-unit string.
XRHI    top    mid    vss    sky130_fd_pr__res_xhigh_po_0p35 l=407
XRMID   mid    tap    vss    sky130_fd_pr__res_xhigh_po_0p35 l=447.7
XRLO    tap    vss    vss    sky130_fd_pr__res_xhigh_po_0p35 l=162.9

* ------------------------------------------------------------ compensation
* Same units as divider_units except the lower one. A merged section puts
* its capacitance to substrate at its two ends, where the 25 units spread
* it along the string, so the lower unit is 0.2 um longer here to give the
* tap lag of the 25-unit string (divider_model bench).
XCHI    mid    top    sky130_fd_pr__cap_mim_m3_1 w=10  l=10
XCMID   mid    tap    sky130_fd_pr__cap_mim_m3_1 w=10  l=9.1
XCLO    tap    vss    sky130_fd_pr__cap_mim_m3_1 w=16  l=11.6

* ---- wire-load estimates
* MIM bottom plates to substrate, about 0.04 fF/um2 (estimate)
CWTOP   top    vss    4f
CWTAP   tap    vss    4f

.ends divider
