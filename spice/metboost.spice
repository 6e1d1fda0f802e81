*-----------------------------------------------------------------------
* metboost.spice
* Regulated 7.5 V charge pump, top cell
*-----------------------------------------------------------------------
.subckt metboost vdd vss clk en dis vref ibias vhv ready

* ------------------------------------------------------------ control logic
* The logic has no reset of its own, so the power-on reset holds its en
* input low, parked, until VDD is valid (design note 3.11).
xpor    en enq vdd vss                               por
xctrl   clk dis enq park pclk ready run vdd vss want   pump_ctrl

* ------------------------------------------------------------ clock and pump
xclock  pclk park ph1 ph2 ph3 ph4 vdd vss            clock_gen
xchain  ph1 ph2 ph3 ph4 vhv vdd vss                  pump_chain

* ------------------------------------------------------------ regulation loop
xdiv    vhv gdiv tap vss                             divider
xcomp   tap vref ibias run want vdd vss              comparator

* ------------------------------------------------------------ power-down
xdis    park run vhv gdiv vdd vss                    discharge

* ------------------------------------------------------------ wire-load estimates
* Estimates of routing between blocks, to be dropped once the top is drawn.
cw_ph1  ph1  vss  150f   $ estimate: phase bus across two chains
cw_ph2  ph2  vss  150f   $ estimate
cw_ph3  ph3  vss  100f   $ estimate
cw_ph4  ph4  vss  100f   $ estimate
cw_vhv  vhv  vss  200f   $ estimate: output strap to pad
cw_tap  tap  vss  10f    $ estimate: tap to comparator input
cw_gdiv gdiv vss  20f    $ estimate
cw_want want vss  10f    $ estimate
.ends metboost
