powerup testbench
*-----------------------------------------------------------------------
* powerup.sp
* Supply ramp with en tied high, into 50 pF and 375 kOhm
*-----------------------------------------------------------------------
.include benches/harness.inc
xdut     vdd 0 clk en dis vref ibias vhv ready    metboost

* ------------------------------------------------------------ en tied to the supply
ven      ensrc   vsup   0
vdis     dissrc  0      0
vrefsrc  refsrc  0      1.2
rload    vhvl    0      375k

* ------------------------------------------------------------ adverse start
* A start from 0 V with uic leaves each latch in whatever state the ramp
* happens to give it, which a mismatch on silicon can reverse. Bench
* switches therefore hold every storage node that decides the outcome in
* its adverse state until VDD reaches 0.7 V, under the lowest threshold
* of the power-on reset (0.77 V at ff_hot) and above the level where the
* latches regenerate. From there only the circuit can change them.
* The discharge latch starts discharging: pg low, gdiv at VHV.
* The ready flop starts set, and the skip flops start opposite, rise_phase
* set and fall_phase clear, with pclk high (design note 3.6).
vprelvl  prelvl  0      0.7
.model swset sw vt=0 vh=0.01 ron=100 roff=1e12
sdpg     xdut.xdis.pg                 0    prelvl vdd swset
sdgdiv   xdut.gdiv                    vhv  prelvl vdd swset
srdys    xdut.xctrl.x_13_.a_1108_47#  vdd  prelvl vdd swset
srdym    xdut.xctrl.x_13_.a_761_289#  vdd  prelvl vdd swset
srises   xdut.xctrl.x_11_.a_1108_47#  vdd  prelvl vdd swset
srisem   xdut.xctrl.x_11_.a_761_289#  vdd  prelvl vdd swset
sfalls   xdut.xctrl.x_12_.a_1108_47#  0    prelvl vdd swset
sfallm   xdut.xctrl.x_12_.a_761_289#  0    prelvl vdd swset

* ------------------------------------------------------------ run
* A row may set supply_ramp. The run lasts 15 us beyond the ramp.
.save v(vhv) v(vdd) v(en) v(ready)
.tran 5n {supply_ramp+15u} uic
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata powerup.txt v(vhv) v(vdd) v(en) v(ready)
quit
.endc
.end
