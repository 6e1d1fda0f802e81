* Written for tests/test_model.py: a cut of an extracted pump_chain
.subckt comparator fb vref ibias run want vdd vss
C0 a1 ph1 1p
.ends comparator
.subckt pump_chain ph1 ph2 ph3 ph4 vhv vdd vss
X0 a1 ph1 sky130_fd_pr__cap_mim_m3_1 l=29.37 w=29.37
Cw0 a1 ph1 76f
Cw1 a1 vss 4.0e-14
Cw2 a5 xa5_pmid 1.5e-13
Cw3 xa5_pmid ph1 151f
Cw4 xa5_pmid vss 27f
Cw5 b2 a2 5f
Cw6 ph1 vss 240f
.ends pump_chain
