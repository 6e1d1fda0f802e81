*-----------------------------------------------------------------------
* discharge.spice
* VHV pull-down to VDD with its level-shifting latch
*-----------------------------------------------------------------------

.subckt discharge park run vhv gdiv vdd vss

* ------------------------------------------------------------ latch
* Long devices, so each pull-down wins its flip with Vsg at the clamp level
XMP1  pg    gdiv  vhv   vhv  sky130_fd_pr__pfet_g5v0d10v5  w=0.42 l=8    ad=0.12 as=0.12 pd=1.4  ps=1.4
XMP2  gdiv  pg    vhv   vhv  sky130_fd_pr__pfet_g5v0d10v5  w=0.42 l=8    ad=0.12 as=0.12 pd=1.4  ps=1.4

* ------------------------------------------------------------ pull device
* 0.5 to 0.8 us from 7.8 V to VDD + 0.5 V into 50 pF across corners
XMP3  vdd   pg    vhv   vhv  sky130_fd_pr__pfet_g5v0d10v5  w=5    l=1    ad=1.45 as=1.45 pd=10.6 ps=10.6

* ------------------------------------------------------------ pg pull-down
* Narrow cascode limits the current that the pg clamp must carry. It is
* 2 um long because its current doubles from 1.62 V to 1.98 V at ss and
* -40 C, and at 1 um that lifted the clamp to 5.24 V on the latch.
XMN1  pg    vdd   pgc   vss  sky130_fd_pr__nfet_g5v0d10v5  w=0.42 l=2    ad=0.12 as=0.12 pd=1.4  ps=1.4
XMN2  pgc   park  vss   vss  sky130_fd_pr__nfet_01v8       w=1    l=0.15 ad=0.29 as=0.29 pd=2.6  ps=2.6

* ------------------------------------------------------------ gdiv pull-down
* The strong path conducts only until arm falls. A keeper of a few tens of
* nA then holds gdiv against the leakage of XMP2, so the gdiv clamp draws
* no more than that from VHV while running.
XMN3  gdiv  vdd   gdc   vss  sky130_fd_pr__nfet_g5v0d10v5  w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.4  ps=1.4
XMN4  gdc   arm   gda   vss  sky130_fd_pr__nfet_01v8       w=1    l=0.15 ad=0.29 as=0.29 pd=2.6  ps=2.6
XMN5  gda   run   vss   vss  sky130_fd_pr__nfet_01v8       w=1    l=0.15 ad=0.29 as=0.29 pd=2.6  ps=2.6
XMN6  gdc   kbias vss   vss  sky130_fd_pr__nfet_01v8       w=0.42 l=8    ad=0.12 as=0.12 pd=1.4  ps=1.4
* Hold gdc and gda at VDD while stopped. gdc floated up to 2.2 V on the
* leakage of XMN3, and when run falls gda is kicked below ground until arm
* is up. High-Vt, so that they leak far less than the keeper sinks.
XMP5  gdc   run   vdd   vdd  sky130_fd_pr__pfet_01v8_hvt   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4
XMP6  gda   run   vdd   vdd  sky130_fd_pr__pfet_01v8_hvt   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4

* ------------------------------------------------------------ keeper bias
* About 1 uA from VDD while running only, mirrored down 76 times. The MIM
* takes the channel charge that XMB1 draws from kbias when park falls,
* which kicked kbias to -0.35 V at ff_hot. It settles in about 100 ns.
XMB1  kbias park  vdd   vdd  sky130_fd_pr__pfet_01v8       w=0.42 l=8    ad=0.12 as=0.12 pd=1.4  ps=1.4
XCB   kbias vss   sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMB2  kbias kbias vss   vss  sky130_fd_pr__nfet_01v8       w=4    l=1    ad=1.16 as=1.16 pd=8.6  ps=8.6

* ------------------------------------------------------------ arm timer
* arm falls about 100 ns after run rises and recovers at once when run falls
XMP4  arm   run   vdd   vdd  sky130_fd_pr__pfet_01v8       w=1    l=0.15 ad=0.29 as=0.29 pd=2.6  ps=2.6
XMN7  arm   run   vss   vss  sky130_fd_pr__nfet_01v8       w=0.42 l=8    ad=0.12 as=0.12 pd=1.4  ps=1.4
XMN8  vss   arm   vss   vss  sky130_fd_pr__nfet_01v8       w=10   l=10   ad=2.9  as=2.9  pd=20.6 ps=20.6

* ------------------------------------------------------------ gate clamps
* Diode-connected stacks, each device in its own n-well, hold the Vsg of
* the latch, the pull device and the divider switch under 5 V while VHV is
* high, and stop conducting as VHV falls, so pg reaches 0 V. The pg stack
* has four devices so that it stays off with VDD across it at ff_hot.
XMC1  pc1   pc1   vhv   vhv  sky130_fd_pr__pfet_g5v0d10v5  w=10   l=0.5  ad=2.9  as=2.9  pd=20.6 ps=20.6
XMC2  pc2   pc2   pc1   pc1  sky130_fd_pr__pfet_g5v0d10v5  w=10   l=0.5  ad=2.9  as=2.9  pd=20.6 ps=20.6
XMC3  pc3   pc3   pc2   pc2  sky130_fd_pr__pfet_g5v0d10v5  w=10   l=0.5  ad=2.9  as=2.9  pd=20.6 ps=20.6
XMC4  pg    pg    pc3   pc3  sky130_fd_pr__pfet_g5v0d10v5  w=10   l=0.5  ad=2.9  as=2.9  pd=20.6 ps=20.6

XMC5  dc1   dc1   vhv   vhv  sky130_fd_pr__pfet_g5v0d10v5  w=10   l=0.5  ad=2.9  as=2.9  pd=20.6 ps=20.6
XMC6  dc2   dc2   dc1   dc1  sky130_fd_pr__pfet_g5v0d10v5  w=10   l=0.5  ad=2.9  as=2.9  pd=20.6 ps=20.6
XMC7  gdiv  gdiv  dc2   dc2  sky130_fd_pr__pfet_g5v0d10v5  w=10   l=0.5  ad=2.9  as=2.9  pd=20.6 ps=20.6

* ---- wire-load estimates
* Estimate: routing of pg and gdiv across the block
CWPG  pg    vss   10f
CWGD  gdiv  vss   10f
* Estimate: n-well of each clamp device to substrate
CWP1  pc1   vss   5f
CWP2  pc2   vss   5f
CWP3  pc3   vss   5f
CWD1  dc1   vss   5f
CWD2  dc2   vss   5f

.ends discharge
