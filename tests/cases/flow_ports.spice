* pump_ctrl with its ports on two lines
.subckt inv_cell a y vdd vss
.ends inv_cell

.SUBCKT pump_ctrl clk pclk
+ vdd vss
X_01_ clk vss vss vdd vdd pclk sky130_fd_sc_hd__buf_2
.ENDS pump_ctrl
