* run at tt, 1.8 V, 27 C
.param vdd=1.8
xdut     vdd 0 clk en dis vref ibias vhv ready    metboost_mixed
.end
