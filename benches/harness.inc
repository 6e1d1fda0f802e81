*-----------------------------------------------------------------------
* harness.inc
* Sources and loads shared by the whole-circuit benches
*-----------------------------------------------------------------------
* The deck places the top cell as xdut and defines the sources ven and
* vdis and the load between vhv and the ammeter node vhvl.

.include spice/metboost.spice

* ------------------------------------------------------------ simulator
* KLU factors the 2000-equation matrix about twice as fast as the default.
* The truncation tolerance is ngspice's own. Against a reference with trtol 1
* and a largest step of 0.5 ns, trtol 15 read the mean of VHV 4 to 6 mV low
* and the ripple at ff_hot 44 % high (design note 4.6).
.option klu

* ------------------------------------------------------------ supply
* Every bench starts with uic from all nodes at 0 V, because the middle
* nodes of the MIM pairs have no DC path and no operating point converges.
* The supply ramps from 0 V, as at power-up, so that start is consistent.
* A bench may ramp it more slowly.
.param supply_ramp=200n
vsupply  vsup    0      pwl(0 0 {supply_ramp} {vdd})
rsupply  vsup    vsupr  0.5
vidd     vsupr   vdd    0

* ------------------------------------------------------------ clock
* 20 MHz, through the output resistance of its driver. A row may give
* the clock slower edges.
.param clk_edge=1n
vclk     clksrc  0      pulse(0 {vdd} 300n {clk_edge} {clk_edge} {25e-9-clk_edge} 50n)
rclk     clksrc  clk    500

* ------------------------------------------------------------ enable and discharge
ren      ensrc   en     1k
rdis     dissrc  dis    1k

* ------------------------------------------------------------ reference and bias
* The bias source has its own supply, so it is left out of idd.
rref     refsrc  vref   10k
cref     vref    0      1p
ibias    0       ibias  1u
rbias    ibias   0      100meg

* ------------------------------------------------------------ output
cload    vhv     0      50p
viload   vhv     vhvl   0
cready   ready   0      10f
