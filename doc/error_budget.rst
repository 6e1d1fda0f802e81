.. --------------------------------------------------------------------
.. error_budget.rst
.. Regulation window and loss budgets of the pump
.. --------------------------------------------------------------------

======================
metboost error budget
======================

The output must stay within 7.5 V +-300 mV (4 %) from 0 to 20 uA before any
trim, at every corner and under mismatch. The window is shared among the
divider ratio, the comparator offset, the hysteresis and the ripple, each
referred to VHV through the divider gain of 6.25. The loss budget then
shows that the pump equation leaves headroom at the weakest corner and
that the supply current and efficiency meet their limits. The tables are
printed by ``python3 -m metboost.budget``, which holds the equations and
the values below.

1 Regulation window
===================

The divider is a string of 25 res_xhigh_po units, 0.35 um wide and 40.7 um
long, tapped over the lowest 4. The kit gives a unit mismatch of
4.64 %um over the root of the area, so one unit has a sigma of 1.23 %, and
the tap ratio has a sigma of 0.56 %. Random terms add as the root of the
sum of squares, and the rest add linearly, as in the table below (mV at
VHV).

===================================== ========= =========
Term                                  High side Low side
===================================== ========= =========
Divider ratio, 3 sigma                127       127
Comparator offset, 3 sigma (5 mV)     31        31
Random terms, root sum of squares     131       131
Hysteresis, half of 2.5 mV            8         8
Ripple beyond the band                82        30
Divider substrate coefficient         -10       +10
Total                                 210       178
Limit                                 300       300
===================================== ========= =========

The substrate coefficient was measured on the divider bench, where the tap
reads 1.6 mV high (a gain of 6.241 instead of 6.25). In the clean-clone CI
run of 2026-12-21 the whole circuit held VHV between 7.364 V and 7.645 V at
the mean plus or minus 3 sigma of 5 mismatch samples at every corner
(extracted pump chain), inside the budgeted 7.32 V to 7.71 V. The ripple terms come
from section 3. The divider dominates the window, and a trim is not needed
while the divider term stays under about 200 mV.

2 Headroom and supply current
=============================

The pump equation gives the open-loop output of an n-stage chain as

   Vout = Vdd + n [Vdd Cs/(Cs+Cb) - Io Ron/D - Io/(f Cs)] - Vt

with n = 8, f = 20 MHz and the transfer duty D = 0.35. Cs is the pump
capacitance of one stage position, both chains together (2 x 1.75 pF at
tt, a single unit in stages 1 to 4 and a series pair of 3.5 pF units in
stages 5 to 8), and Cb is the stray at one pump node, estimated at about
8 % of Cs from the stage's wire-load estimates.
The slow corner takes low capacitance and the fast corner high. Ron and Vt
are estimates until the single-stage benches provide them. The table
below gives the headroom at the 31 uA that the slow corner must deliver
(30 uA load and 1 uA divider).

======== ============== ========= ========= ============ ============
Corner   Vdd Cs/(Cs+Cb) Io Ron/D  Io/(f Cs) Vout, 31 uA  I at 7.2 V
======== ============== ========= ========= ============ ============
ss_cold  1.50 V         0.08 V    0.50 V    8.7 V        41 uA
tt       1.67 V         0.06 V    0.44 V    10.9 V       59 uA
ff_hot   1.84 V         0.04 V    0.40 V    12.9 V       81 uA
======== ============== ========= ========= ============ ============

The pump_drive bench, with the chain and clock generator as transistors
and VHV held at 7.2 V, measured 42.5, 72.0 and 93.0 uA at ss_cold, tt and
ff_hot on the schematic chain. On the extracted chain it measures 37.3,
74.5 and 95.8 uA (clean-clone CI run of 2026-12-21). With its drawn strays it delivers 10 % less than the estimate
at ss_cold, and still 18 % more than the 31 uA needed.

In regulation the input current is (n+1) Io for the pumped charge, plus
n f Cb Vdd for the node strays and the boost and driver charge, both
scaled by the skip-mode duty, plus the comparator. With Io = 21 uA (20 uA
load and the divider) and 90 uA of boost and driver current at full rate,
the budget gives the figures below.

======== =========== ============== ============
Corner   Skip duty   Supply current Efficiency
======== =========== ============== ============
ss_cold  0.54        282 uA         33 %
tt       0.37        262 uA         32 %
ff_hot   0.27        250 uA         30 %
======== =========== ============== ============

The limits are 800 uA at tt and an efficiency of 15 % at every corner
(25 % at tt as a stretch goal). The ideal limit of an eight-stage pump is
Vout/((n+1) Vdd), or 46 % at tt.

3 Ripple
========

In regulation each half period one chain delivers a packet of
Cs/2 (Vdd a - dV) into the 50 pF load, where dV = (VHV - Vdd + Vt)/8 is
the step between stages. The skip gate acts only at a clock edge, so up
to 25 ns pass between the comparator's decision and the first or last
packet. The ripple is the hysteresis band, plus the packet that crosses
the upper threshold, plus one following packet less the droop, plus the
undershoot at 0.42 mV/ns of load droop over the comparator delay and the
edge wait. The table below is in mV.

=================================== ======== ===== =======
Term at 20 uA                       ss_cold  tt    ff_hot
=================================== ======== ===== =======
Hysteresis band                     16       16    16
Packet crossing the upper threshold 24       35    46
One following packet, less droop    14       25    36
Undershoot over delay and edge wait 30       23    19
Total, against 150                  84       99    117
=================================== ======== ===== =======
