* Synthetic circuit for the stress probe tests: kit names, no kit models
.subckt inner a b c
xn1 a b c vss_in sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xc1 a a1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2 a1 c  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends inner
.subckt metboost vdd vss clk en dis vref ibias vhv ready
xchain vhv clk vref inner
xp1  vhv en vref vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 $ pfet
xlog clk ready vdd vss sky130_fd_sc_hd__inv_1
.ends metboost
