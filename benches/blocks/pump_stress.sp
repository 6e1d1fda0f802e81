pump_stress: device ratings with VHV held at 7.8 V
*-----------------------------------------------------------------------
* pump_stress.sp
* Worst node, gate-source and MIM voltages of the chain
*-----------------------------------------------------------------------

.include spice/pump_chain.spice

* ------------------------------------------------------------ supply and inputs
VSUP   vsup   0      {vdd}
RSUP   vsup   vdd    1
VSS    vss    0      0
VCLK   clksrc 0      pulse(0 {vdd} 10n 1n 1n 24n 50n)
RCLK   clksrc pclk   3k
VPARK  parksrc 0     pwl(0 {vdd} 200n {vdd} 201n 0)
RPARK  parksrc park  10k

* ------------------------------------------------------------ device under test
XCLK   pclk park ph1 ph2 ph3 ph4 vdd vss clock_gen
XCHAIN ph1 ph2 ph3 ph4 vhv vdd vss pump_chain

* ------------------------------------------------------------ held output
VHV    vhv    0      7.8

* ------------------------------------------------------------ stress per stage
* Figures are taken once the chain has filled. Before that the held output
* sits far above the drained chain, which cannot happen in the IP.
* Gate-source voltage is taken against the lower channel terminal at each instant.
BGSa1  gs_a1  0 v=max(max(abs(v(xchain.xa1.gate)-min(v(vdd),v(xchain.a1))),abs(v(xchain.a1)-min(v(xchain.xa1.gate),v(vdd)))),abs(v(vdd)-min(v(vdd),v(xchain.a1))))
BCVa1  cv_a1  0 v=max(max(abs(v(xchain.xa1.bmid)-v(ph4)),abs(v(xchain.xa1.gate)-v(xchain.xa1.bmid))),max(abs(v(xchain.xa1.pmid)-v(ph1)),abs(v(xchain.a1)-v(xchain.xa1.pmid))))
BNVa1  nv_a1  0 v=max(v(xchain.xa1.gate),v(xchain.a1))
BGSa2  gs_a2  0 v=max(max(abs(v(xchain.xa2.gate)-min(v(xchain.a1),v(xchain.a2))),abs(v(xchain.a2)-min(v(xchain.xa2.gate),v(xchain.a1)))),abs(v(vdd)-min(v(vdd),v(xchain.a2))))
BCVa2  cv_a2  0 v=max(max(abs(v(xchain.xa2.bmid)-v(ph3)),abs(v(xchain.xa2.gate)-v(xchain.xa2.bmid))),max(abs(v(xchain.xa2.pmid)-v(ph2)),abs(v(xchain.a2)-v(xchain.xa2.pmid))))
BNVa2  nv_a2  0 v=max(v(xchain.xa2.gate),v(xchain.a2))
BGSa3  gs_a3  0 v=max(max(abs(v(xchain.xa3.gate)-min(v(xchain.a2),v(xchain.a3))),abs(v(xchain.a3)-min(v(xchain.xa3.gate),v(xchain.a2)))),abs(v(vdd)-min(v(vdd),v(xchain.a3))))
BCVa3  cv_a3  0 v=max(max(abs(v(xchain.xa3.bmid)-v(ph4)),abs(v(xchain.xa3.gate)-v(xchain.xa3.bmid))),max(abs(v(xchain.xa3.pmid)-v(ph1)),abs(v(xchain.a3)-v(xchain.xa3.pmid))))
BNVa3  nv_a3  0 v=max(v(xchain.xa3.gate),v(xchain.a3))
BGSa4  gs_a4  0 v=max(max(abs(v(xchain.xa4.gate)-min(v(xchain.a3),v(xchain.a4))),abs(v(xchain.a4)-min(v(xchain.xa4.gate),v(xchain.a3)))),abs(v(vdd)-min(v(vdd),v(xchain.a4))))
BCVa4  cv_a4  0 v=max(max(abs(v(xchain.xa4.bmid)-v(ph3)),abs(v(xchain.xa4.gate)-v(xchain.xa4.bmid))),max(abs(v(xchain.xa4.pmid)-v(ph2)),abs(v(xchain.a4)-v(xchain.xa4.pmid))))
BNVa4  nv_a4  0 v=max(v(xchain.xa4.gate),v(xchain.a4))
BGSa5  gs_a5  0 v=max(max(abs(v(xchain.xa5.gate)-min(v(xchain.a4),v(xchain.a5))),abs(v(xchain.a5)-min(v(xchain.xa5.gate),v(xchain.a4)))),abs(v(vdd)-min(v(vdd),v(xchain.a5))))
BCVa5  cv_a5  0 v=max(max(abs(v(xchain.xa5.bmid)-v(ph4)),abs(v(xchain.xa5.gate)-v(xchain.xa5.bmid))),max(abs(v(xchain.xa5.pmid)-v(ph1)),abs(v(xchain.a5)-v(xchain.xa5.pmid))))
BNVa5  nv_a5  0 v=max(v(xchain.xa5.gate),v(xchain.a5))
BGSa6  gs_a6  0 v=max(max(abs(v(xchain.xa6.gate)-min(v(xchain.a5),v(xchain.a6))),abs(v(xchain.a6)-min(v(xchain.xa6.gate),v(xchain.a5)))),abs(v(vdd)-min(v(vdd),v(xchain.a6))))
BCVa6  cv_a6  0 v=max(max(abs(v(xchain.xa6.bmid)-v(ph3)),abs(v(xchain.xa6.gate)-v(xchain.xa6.bmid))),max(abs(v(xchain.xa6.pmid)-v(ph2)),abs(v(xchain.a6)-v(xchain.xa6.pmid))))
BNVa6  nv_a6  0 v=max(v(xchain.xa6.gate),v(xchain.a6))
BGSa7  gs_a7  0 v=max(max(abs(v(xchain.xa7.gate)-min(v(xchain.a6),v(xchain.a7))),abs(v(xchain.a7)-min(v(xchain.xa7.gate),v(xchain.a6)))),abs(v(vdd)-min(v(vdd),v(xchain.a7))))
BCVa7  cv_a7  0 v=max(max(abs(v(xchain.xa7.bmid)-v(ph4)),abs(v(xchain.xa7.gate)-v(xchain.xa7.bmid))),max(abs(v(xchain.xa7.pmid)-v(ph1)),abs(v(xchain.a7)-v(xchain.xa7.pmid))))
BNVa7  nv_a7  0 v=max(v(xchain.xa7.gate),v(xchain.a7))
BGSa8  gs_a8  0 v=max(max(abs(v(xchain.xa8.gate)-min(v(xchain.a7),v(xchain.a8))),abs(v(xchain.a8)-min(v(xchain.xa8.gate),v(xchain.a7)))),abs(v(vdd)-min(v(vdd),v(xchain.a8))))
BCVa8  cv_a8  0 v=max(max(abs(v(xchain.xa8.bmid)-v(ph3)),abs(v(xchain.xa8.gate)-v(xchain.xa8.bmid))),max(abs(v(xchain.xa8.pmid)-v(ph2)),abs(v(xchain.a8)-v(xchain.xa8.pmid))))
BNVa8  nv_a8  0 v=max(v(xchain.xa8.gate),v(xchain.a8))
BGSao  gs_ao  0 v=max(abs(v(xchain.xao.gate)-min(v(xchain.a8),v(vhv))),abs(v(vhv)-min(v(xchain.xao.gate),v(xchain.a8))))
BCVao  cv_ao  0 v=max(abs(v(xchain.xao.bmid)-v(ph4)),abs(v(xchain.xao.gate)-v(xchain.xao.bmid)))
BNVao  nv_ao  0 v=max(v(xchain.xao.gate),v(vhv))
BGSb1  gs_b1  0 v=max(max(abs(v(xchain.xb1.gate)-min(v(vdd),v(xchain.b1))),abs(v(xchain.b1)-min(v(xchain.xb1.gate),v(vdd)))),abs(v(vdd)-min(v(vdd),v(xchain.b1))))
BCVb1  cv_b1  0 v=max(max(abs(v(xchain.xb1.bmid)-v(ph3)),abs(v(xchain.xb1.gate)-v(xchain.xb1.bmid))),max(abs(v(xchain.xb1.pmid)-v(ph2)),abs(v(xchain.b1)-v(xchain.xb1.pmid))))
BNVb1  nv_b1  0 v=max(v(xchain.xb1.gate),v(xchain.b1))
BGSb2  gs_b2  0 v=max(max(abs(v(xchain.xb2.gate)-min(v(xchain.b1),v(xchain.b2))),abs(v(xchain.b2)-min(v(xchain.xb2.gate),v(xchain.b1)))),abs(v(vdd)-min(v(vdd),v(xchain.b2))))
BCVb2  cv_b2  0 v=max(max(abs(v(xchain.xb2.bmid)-v(ph4)),abs(v(xchain.xb2.gate)-v(xchain.xb2.bmid))),max(abs(v(xchain.xb2.pmid)-v(ph1)),abs(v(xchain.b2)-v(xchain.xb2.pmid))))
BNVb2  nv_b2  0 v=max(v(xchain.xb2.gate),v(xchain.b2))
BGSb3  gs_b3  0 v=max(max(abs(v(xchain.xb3.gate)-min(v(xchain.b2),v(xchain.b3))),abs(v(xchain.b3)-min(v(xchain.xb3.gate),v(xchain.b2)))),abs(v(vdd)-min(v(vdd),v(xchain.b3))))
BCVb3  cv_b3  0 v=max(max(abs(v(xchain.xb3.bmid)-v(ph3)),abs(v(xchain.xb3.gate)-v(xchain.xb3.bmid))),max(abs(v(xchain.xb3.pmid)-v(ph2)),abs(v(xchain.b3)-v(xchain.xb3.pmid))))
BNVb3  nv_b3  0 v=max(v(xchain.xb3.gate),v(xchain.b3))
BGSb4  gs_b4  0 v=max(max(abs(v(xchain.xb4.gate)-min(v(xchain.b3),v(xchain.b4))),abs(v(xchain.b4)-min(v(xchain.xb4.gate),v(xchain.b3)))),abs(v(vdd)-min(v(vdd),v(xchain.b4))))
BCVb4  cv_b4  0 v=max(max(abs(v(xchain.xb4.bmid)-v(ph4)),abs(v(xchain.xb4.gate)-v(xchain.xb4.bmid))),max(abs(v(xchain.xb4.pmid)-v(ph1)),abs(v(xchain.b4)-v(xchain.xb4.pmid))))
BNVb4  nv_b4  0 v=max(v(xchain.xb4.gate),v(xchain.b4))
BGSb5  gs_b5  0 v=max(max(abs(v(xchain.xb5.gate)-min(v(xchain.b4),v(xchain.b5))),abs(v(xchain.b5)-min(v(xchain.xb5.gate),v(xchain.b4)))),abs(v(vdd)-min(v(vdd),v(xchain.b5))))
BCVb5  cv_b5  0 v=max(max(abs(v(xchain.xb5.bmid)-v(ph3)),abs(v(xchain.xb5.gate)-v(xchain.xb5.bmid))),max(abs(v(xchain.xb5.pmid)-v(ph2)),abs(v(xchain.b5)-v(xchain.xb5.pmid))))
BNVb5  nv_b5  0 v=max(v(xchain.xb5.gate),v(xchain.b5))
BGSb6  gs_b6  0 v=max(max(abs(v(xchain.xb6.gate)-min(v(xchain.b5),v(xchain.b6))),abs(v(xchain.b6)-min(v(xchain.xb6.gate),v(xchain.b5)))),abs(v(vdd)-min(v(vdd),v(xchain.b6))))
BCVb6  cv_b6  0 v=max(max(abs(v(xchain.xb6.bmid)-v(ph4)),abs(v(xchain.xb6.gate)-v(xchain.xb6.bmid))),max(abs(v(xchain.xb6.pmid)-v(ph1)),abs(v(xchain.b6)-v(xchain.xb6.pmid))))
BNVb6  nv_b6  0 v=max(v(xchain.xb6.gate),v(xchain.b6))
BGSb7  gs_b7  0 v=max(max(abs(v(xchain.xb7.gate)-min(v(xchain.b6),v(xchain.b7))),abs(v(xchain.b7)-min(v(xchain.xb7.gate),v(xchain.b6)))),abs(v(vdd)-min(v(vdd),v(xchain.b7))))
BCVb7  cv_b7  0 v=max(max(abs(v(xchain.xb7.bmid)-v(ph3)),abs(v(xchain.xb7.gate)-v(xchain.xb7.bmid))),max(abs(v(xchain.xb7.pmid)-v(ph2)),abs(v(xchain.b7)-v(xchain.xb7.pmid))))
BNVb7  nv_b7  0 v=max(v(xchain.xb7.gate),v(xchain.b7))
BGSb8  gs_b8  0 v=max(max(abs(v(xchain.xb8.gate)-min(v(xchain.b7),v(xchain.b8))),abs(v(xchain.b8)-min(v(xchain.xb8.gate),v(xchain.b7)))),abs(v(vdd)-min(v(vdd),v(xchain.b8))))
BCVb8  cv_b8  0 v=max(max(abs(v(xchain.xb8.bmid)-v(ph4)),abs(v(xchain.xb8.gate)-v(xchain.xb8.bmid))),max(abs(v(xchain.xb8.pmid)-v(ph1)),abs(v(xchain.b8)-v(xchain.xb8.pmid))))
BNVb8  nv_b8  0 v=max(v(xchain.xb8.gate),v(xchain.b8))
BGSbo  gs_bo  0 v=max(abs(v(xchain.xbo.gate)-min(v(xchain.b8),v(vhv))),abs(v(vhv)-min(v(xchain.xbo.gate),v(xchain.b8))))
BCVbo  cv_bo  0 v=max(abs(v(xchain.xbo.bmid)-v(ph3)),abs(v(xchain.xbo.gate)-v(xchain.xbo.bmid)))
BNVbo  nv_bo  0 v=max(v(xchain.xbo.gate),v(vhv))

* ------------------------------------------------------------ worst of the chain
BGS    gs_max 0 v=max(max(max(max(max(v(gs_a1),v(gs_a2)),max(v(gs_a3),v(gs_a4))),max(max(v(gs_a5),v(gs_a6)),max(v(gs_a7),v(gs_a8)))),max(max(max(v(gs_ao),v(gs_b1)),max(v(gs_b2),v(gs_b3))),max(max(v(gs_b4),v(gs_b5)),max(v(gs_b6),v(gs_b7))))),max(v(gs_b8),v(gs_bo)))
BCV    cv_max 0 v=max(max(max(max(max(v(cv_a1),v(cv_a2)),max(v(cv_a3),v(cv_a4))),max(max(v(cv_a5),v(cv_a6)),max(v(cv_a7),v(cv_a8)))),max(max(max(v(cv_ao),v(cv_b1)),max(v(cv_b2),v(cv_b3))),max(max(v(cv_b4),v(cv_b5)),max(v(cv_b6),v(cv_b7))))),max(v(cv_b8),v(cv_bo)))
BNV    nv_max 0 v=max(max(max(max(max(v(nv_a1),v(nv_a2)),max(v(nv_a3),v(nv_a4))),max(max(v(nv_a5),v(nv_a6)),max(v(nv_a7),v(nv_a8)))),max(max(max(v(nv_ao),v(nv_b1)),max(v(nv_b2),v(nv_b3))),max(max(v(nv_b4),v(nv_b5)),max(v(nv_b6),v(nv_b7))))),max(v(nv_b8),v(nv_bo)))

.option klu
* Start from all nodes at 0 V with the phases parked, as after a long
* shutdown. Each MIM middle node then takes its level by capacitive division,
* and the pairs have no DC path for an operating point anyway.
.tran 2n 4u uic
.save v(gs_max) v(cv_max) v(nv_max) v(xchain.xao.gate) v(xchain.xbo.gate) v(xchain.a8) v(xchain.b8) v(cv_ao) v(cv_bo) v(cv_a8) v(cv_b8) v(gs_ao) v(gs_bo)

.meas tran vnode_max     max v(nv_max) from=2u
.meas tran vgs_max       max v(gs_max) from=2u
.meas tran vcap_max      max v(cv_max) from=2u
.meas tran vgate_out_max max par('max(v(xchain.xao.gate),v(xchain.xbo.gate))') from=2u
.meas tran vnode8_max    max par('max(v(xchain.a8),v(xchain.b8))') from=2u
.meas tran vcap_out_max  max par('max(v(cv_ao),v(cv_bo))') from=2u
.meas tran vcap8_max     max par('max(v(cv_a8),v(cv_b8))') from=2u
.meas tran vgs_out_max   max par('max(v(gs_ao),v(gs_bo))') from=2u
* margin of the output transfer gate to the 10.5 V node limit
.meas tran gate_margin_v param='10.5-vgate_out_max'

.end
