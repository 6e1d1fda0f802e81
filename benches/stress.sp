stress testbench
*-----------------------------------------------------------------------
* stress.sp
* Device ratings through start-up, mode changes and power-down
*-----------------------------------------------------------------------
* The reference is raised to 1.248 V so that VHV regulates at 7.8 V, the
* top of the window that divider and comparator mismatch allow, and the
* ratings are taken there. No resistive load, which is the hardest case
* for the output stage.
.include benches/harness.inc
xdut     vdd 0 clk en dis vref ibias vhv ready    metboost

* ------------------------------------------------------------ sequence
* en at 0.3 us into a drained chain, dropped mid-ramp at 3 us and raised
* again at 4 us, dis from 12 to 14 us while running, en dropped at 18 us.
ven      ensrc   0      pwl(0 0 300n 0 301n {vdd} 3u {vdd} 3.001u 0
+                           4u 0 4.001u {vdd} 18u {vdd} 18.001u 0)
vdis     dissrc  0      pwl(0 0 12u 0 12.001u {vdd} 14u {vdd} 14.001u 0)
vrefsrc  refsrc  0      1.248
rload    vhvl    0      1e12

.tran 5n 21u uic
.include build/stress_probes.inc
.end
