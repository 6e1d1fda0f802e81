*-----------------------------------------------------------------------
* pump_chain.spice
* Two interleaved eight-stage Dickson chains in antiphase
*-----------------------------------------------------------------------

.subckt pump_chain ph1 ph2 ph3 ph4 vhv vdd vss

* ------------------------------------------------------------ chain A
* Stages 1 to 4 carry 4.2 V at most, so they take single MIM units.
Xa1   vdd   a1    ph1   ph4   vdd   vss   pump_stage_single
Xa2   a1    a2    ph2   ph3   vdd   vss   pump_stage_single
Xa3   a2    a3    ph1   ph4   vdd   vss   pump_stage_single
Xa4   a3    a4    ph2   ph3   vdd   vss   pump_stage_single
Xa5   a4    a5    ph1   ph4   vdd   vss   pump_stage
Xa6   a5    a6    ph2   ph3   vdd   vss   pump_stage
Xa7   a6    a7    ph1   ph4   vdd   vss   pump_stage
Xa8   a7    a8    ph2   ph3   vdd   vss   pump_stage
Xao   a8    vhv   ph4   vss   pump_output

* ------------------------------------------------------------ chain B
Xb1   vdd   b1    ph2   ph3   vdd   vss   pump_stage_single
Xb2   b1    b2    ph1   ph4   vdd   vss   pump_stage_single
Xb3   b2    b3    ph2   ph3   vdd   vss   pump_stage_single
Xb4   b3    b4    ph1   ph4   vdd   vss   pump_stage_single
Xb5   b4    b5    ph2   ph3   vdd   vss   pump_stage
Xb6   b5    b6    ph1   ph4   vdd   vss   pump_stage
Xb7   b6    b7    ph2   ph3   vdd   vss   pump_stage
Xb8   b7    b8    ph1   ph4   vdd   vss   pump_stage
Xbo   b8    vhv   ph3   vss   pump_output

.ends pump_chain
