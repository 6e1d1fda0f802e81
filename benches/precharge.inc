*-----------------------------------------------------------------------
* precharge.inc
* VHV held under regulation while the chain fills
*-----------------------------------------------------------------------
* For the hold from enable a bench switch holds VHV at 7.4 V, under the
* lower threshold, so the comparator asks for charge and the chain fills
* at full rate without the start-up ramp of the 50 pF. The chain fills
* slowest at ss_cold with 30 uA drawn, where a 1 us hold left VHV 80 mV
* under the hold level after release, so the hold is 2 us. The tap leads VHV for about 0.2 us after the hold source ramps,
* so the pump pauses once early in the hold. Figures are taken from 1 us
* after release (design note 4.9). The startup and stress benches start
* drained.
.param hold=2u
vpre     presrc  0      pwl(0 0 500n {vdd} 800n 7.4)
vprectl  prectl  0      pwl(0 0 500n 0 501n 1 {500n+hold} 1 {501n+hold} 0)
spre     vhv     presrc prectl  0      swpre
.model swpre sw vt=0.5 vh=0 ron=100 roff=1e12
