* Written for tests/test_model.py: the devices of an extracted pump_chain
* and a cut of its capacitors
.subckt comparator fb vref ibias run want vdd vss
C0 a1 ph1 1p
.ends comparator
.subckt pump_chain ph1 ph2 ph3 ph4 vhv vdd vss
X0 a1 xa1_gate vdd vdd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
X1 vdd a1 xa1_gate vdd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X2 a1 ph1 sky130_fd_pr__cap_mim_m3_1 l=29.37 w=29.37
X3 xa1_gate ph4 sky130_fd_pr__cap_mim_m3_1 l=5.29 w=5.29
X4 a2 xa2_gate a1 a1 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
X5 a1 a2 xa2_gate a1 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X6 a2 ph2 sky130_fd_pr__cap_mim_m3_1 l=29.37 w=29.37
X7 xa2_gate ph3 sky130_fd_pr__cap_mim_m3_1 l=5.29 w=5.29
X8 a3 xa3_gate a2 a2 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
X9 a2 a3 xa3_gate a2 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X10 a3 ph1 sky130_fd_pr__cap_mim_m3_1 l=29.37 w=29.37
X11 xa3_gate ph4 sky130_fd_pr__cap_mim_m3_1 l=5.29 w=5.29
X12 a4 xa4_gate a3 a3 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
X13 a3 a4 xa4_gate a3 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X14 a4 ph2 sky130_fd_pr__cap_mim_m3_1 l=29.37 w=29.37
X15 xa4_gate ph3 sky130_fd_pr__cap_mim_m3_1 l=5.29 w=5.29
X16 a5 xa5_gate a4 a4 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
X17 a4 a5 xa5_gate a4 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X18 xa5_pmid ph1 sky130_fd_pr__cap_mim_m3_1 l=41.6 w=41.6
X19 a5 xa5_pmid sky130_fd_pr__cap_mim_m3_1 l=41.6 w=41.6
X20 xa5_bmid ph4 sky130_fd_pr__cap_mim_m3_1 l=7.55 w=7.55
X21 xa5_gate xa5_bmid sky130_fd_pr__cap_mim_m3_1 l=7.55 w=7.55
X22 a6 xa6_gate a5 a5 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
X23 a5 a6 xa6_gate a5 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X24 xa6_pmid ph2 sky130_fd_pr__cap_mim_m3_1 l=41.6 w=41.6
X25 a6 xa6_pmid sky130_fd_pr__cap_mim_m3_1 l=41.6 w=41.6
X26 xa6_bmid ph3 sky130_fd_pr__cap_mim_m3_1 l=7.55 w=7.55
X27 xa6_gate xa6_bmid sky130_fd_pr__cap_mim_m3_1 l=7.55 w=7.55
X28 a7 xa7_gate a6 a6 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
X29 a6 a7 xa7_gate a6 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X30 xa7_pmid ph1 sky130_fd_pr__cap_mim_m3_1 l=41.6 w=41.6
X31 a7 xa7_pmid sky130_fd_pr__cap_mim_m3_1 l=41.6 w=41.6
X32 xa7_bmid ph4 sky130_fd_pr__cap_mim_m3_1 l=7.55 w=7.55
X33 xa7_gate xa7_bmid sky130_fd_pr__cap_mim_m3_1 l=7.55 w=7.55
X34 a8 xa8_gate a7 a7 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
X35 a7 a8 xa8_gate a7 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X36 xa8_pmid ph2 sky130_fd_pr__cap_mim_m3_1 l=41.6 w=41.6
X37 a8 xa8_pmid sky130_fd_pr__cap_mim_m3_1 l=41.6 w=41.6
X38 xa8_bmid ph3 sky130_fd_pr__cap_mim_m3_1 l=7.55 w=7.55
X39 xa8_gate xa8_bmid sky130_fd_pr__cap_mim_m3_1 l=7.55 w=7.55
X40 vhv xao_gate a8 a8 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
X41 xao_bmid1 ph4 sky130_fd_pr__cap_mim_m3_1 l=5.25 w=5.25
X42 xao_bmid2 xao_bmid1 sky130_fd_pr__cap_mim_m3_1 l=5.25 w=5.25
X43 xao_gate xao_bmid2 sky130_fd_pr__cap_mim_m3_1 l=5.25 w=5.25
X44 b1 xb1_gate vdd vdd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
X45 vdd b1 xb1_gate vdd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X46 b1 ph2 sky130_fd_pr__cap_mim_m3_1 l=29.37 w=29.37
X47 xb1_gate ph3 sky130_fd_pr__cap_mim_m3_1 l=5.29 w=5.29
X48 b2 xb2_gate b1 b1 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
X49 b1 b2 xb2_gate b1 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X50 b2 ph1 sky130_fd_pr__cap_mim_m3_1 l=29.37 w=29.37
X51 xb2_gate ph4 sky130_fd_pr__cap_mim_m3_1 l=5.29 w=5.29
X52 b3 xb3_gate b2 b2 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
X53 b2 b3 xb3_gate b2 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X54 b3 ph2 sky130_fd_pr__cap_mim_m3_1 l=29.37 w=29.37
X55 xb3_gate ph3 sky130_fd_pr__cap_mim_m3_1 l=5.29 w=5.29
X56 b4 xb4_gate b3 b3 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
X57 b3 b4 xb4_gate b3 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X58 b4 ph1 sky130_fd_pr__cap_mim_m3_1 l=29.37 w=29.37
X59 xb4_gate ph4 sky130_fd_pr__cap_mim_m3_1 l=5.29 w=5.29
X60 b5 xb5_gate b4 b4 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
X61 b4 b5 xb5_gate b4 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X62 xb5_pmid ph2 sky130_fd_pr__cap_mim_m3_1 l=41.6 w=41.6
X63 b5 xb5_pmid sky130_fd_pr__cap_mim_m3_1 l=41.6 w=41.6
X64 xb5_bmid ph3 sky130_fd_pr__cap_mim_m3_1 l=7.55 w=7.55
X65 xb5_gate xb5_bmid sky130_fd_pr__cap_mim_m3_1 l=7.55 w=7.55
X66 b6 xb6_gate b5 b5 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
X67 b5 b6 xb6_gate b5 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X68 xb6_pmid ph1 sky130_fd_pr__cap_mim_m3_1 l=41.6 w=41.6
X69 b6 xb6_pmid sky130_fd_pr__cap_mim_m3_1 l=41.6 w=41.6
X70 xb6_bmid ph4 sky130_fd_pr__cap_mim_m3_1 l=7.55 w=7.55
X71 xb6_gate xb6_bmid sky130_fd_pr__cap_mim_m3_1 l=7.55 w=7.55
X72 b7 xb7_gate b6 b6 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
X73 b6 b7 xb7_gate b6 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X74 xb7_pmid ph2 sky130_fd_pr__cap_mim_m3_1 l=41.6 w=41.6
X75 b7 xb7_pmid sky130_fd_pr__cap_mim_m3_1 l=41.6 w=41.6
X76 xb7_bmid ph3 sky130_fd_pr__cap_mim_m3_1 l=7.55 w=7.55
X77 xb7_gate xb7_bmid sky130_fd_pr__cap_mim_m3_1 l=7.55 w=7.55
X78 b8 xb8_gate b7 b7 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
X79 b7 b8 xb8_gate b7 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X80 xb8_pmid ph1 sky130_fd_pr__cap_mim_m3_1 l=41.6 w=41.6
X81 b8 xb8_pmid sky130_fd_pr__cap_mim_m3_1 l=41.6 w=41.6
X82 xb8_bmid ph4 sky130_fd_pr__cap_mim_m3_1 l=7.55 w=7.55
X83 xb8_gate xb8_bmid sky130_fd_pr__cap_mim_m3_1 l=7.55 w=7.55
X84 vhv xbo_gate b8 b8 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
X85 xbo_bmid1 ph3 sky130_fd_pr__cap_mim_m3_1 l=5.25 w=5.25
X86 xbo_bmid2 xbo_bmid1 sky130_fd_pr__cap_mim_m3_1 l=5.25 w=5.25
X87 xbo_gate xbo_bmid2 sky130_fd_pr__cap_mim_m3_1 l=5.25 w=5.25
Cw0 a1 ph1 76f
Cw1 a1 vss 4.0e-14
Cw2 a5 xa5_pmid 1.5e-13
Cw3 xa5_pmid ph1 151f
Cw4 xa5_pmid vss 27f
Cw5 b2 a2 5f
Cw6 ph1 vss 240f
.ends pump_chain
