.. --------------------------------------------------------------------
.. crossings.rst
.. Figures at the crossings of the operating ranges
.. --------------------------------------------------------------------

==================
metboost crossings
==================

The sign-off corners pair slow transistors with cold, low supply and low
R and C, and fast transistors with hot, high supply and high R and C. The
crossings below take the combinations that those corners leave out. Each
was run once with `make crossings` on 2026-12-21, on commit c1f81cf, with
the pump chain extracted from its layout and every other block schematic,
at the nominal mismatch sample. The regulation bench draws 20 uA.

1 Crossings
===========

The six crossings are listed in the table below.

=================  ===========  ======  =======  ========
Crossing           Transistors  Supply  Temp.    R and C
=================  ===========  ======  =======  ========
ss_hot_low         ss           1.62 V  105 C    typical
ff_cold_high       ff           1.98 V  -40 C    typical
ff_hot_low         ff           1.62 V  105 C    typical
ss_cold_rc_high    ss           1.62 V  -40 C    high
ff_hot_rc_low      ff           1.98 V  105 C    low
ss_cold_high       ss           1.98 V  -40 C    typical
=================  ===========  ======  =======  ========

2 Whole circuit
===============

2.1 Regulation
   The regulation bench holds every row at every crossing. The highest
   ripple, 121 mV at ff_hot_rc_low, stays under the 150 mV limit, and the
   lowest efficiency is 28.1 % against 15 %. The figures are given below.

   ================  =========  =========  =========  =========  =========  ==========
   Crossing          VHV high   VHV low    VHV mean   Ripple     Idd        Efficiency
   ================  =========  =========  =========  =========  =========  ==========
   ss_hot_low        7.523 V    7.458 V    7.4946 V   65.3 mV    264.7 uA   35.0 %
   ff_cold_high      7.534 V    7.426 V    7.4948 V   108.8 mV   251.1 uA   30.2 %
   ff_hot_low        7.530 V    7.454 V    7.4930 V   75.7 mV    268.9 uA   34.4 %
   ss_cold_rc_high   7.519 V    7.452 V    7.4903 V   67.4 mV    258.7 uA   35.7 %
   ff_hot_rc_low     7.555 V    7.434 V    7.4955 V   121.1 mV   270.2 uA   28.1 %
   ss_cold_high      7.550 V    7.449 V    7.4964 V   100.3 mV   249.4 uA   30.4 %
   ================  =========  =========  =========  =========  =========  ==========

2.2 Stress
   The stress bench regulates at 7.8 V with no load through a drained
   start, enable dropped and raised mid-ramp, dis while running and enable
   dropped. The highest node, the largest gate-source voltage and the
   largest MIM voltage stay within 10.5, 5.5 and 5.0 V. The largest
   gate-source voltage, 5.01 V on the latch device XMP2 of the discharge
   stage at ss_cold_high, is the case of finding T5 of the design review.
   The largest voltage across a 1.8 V device misses the project's row of
   2.1 V at the three crossings with a 1.98 V supply, on the same driver
   stages as at ff_hot (XPD1D, XPD2C) and on the ready flop at
   ff_cold_high. The figures are given below.

   ================  =========  =========  =========  =========  ==========
   Crossing          Node high  Vgs        MIM        Node low   1.8 V dev.
   ================  =========  =========  =========  =========  ==========
   ss_hot_low        8.65 V     4.22 V     3.93 V     -0.22 V    1.88 V
   ff_cold_high      8.84 V     4.65 V     4.04 V     -0.23 V    2.22 V
   ff_hot_low        8.63 V     4.13 V     3.89 V     -0.23 V    1.85 V
   ss_cold_rc_high   8.70 V     4.80 V     4.05 V     -0.25 V    1.87 V
   ff_hot_rc_low     8.77 V     4.04 V     4.08 V     -0.31 V    2.29 V
   ss_cold_high      8.89 V     5.01 V     4.08 V     -0.25 V    2.25 V
   ================  =========  =========  =========  =========  ==========

3 Blocks
========

3.1 Clock generator
   The non-overlap gaps stay at 1.6 ns or more and the edges under 2 ns. The
   figures come from the clock_phases bench with lumped loads.

   ================  =========  =========  =========
   Crossing          Gap min    Edge max   Driver
   ================  =========  =========  =========
   ss_hot_low        2.65 ns    1.92 ns    48 uA
   ff_cold_high      1.71 ns    1.07 ns    59 uA
   ff_hot_low        2.26 ns    1.66 ns    51 uA
   ss_cold_rc_high   2.95 ns    1.88 ns    44 uA
   ff_hot_rc_low     1.60 ns    1.42 ns    71 uA
   ss_cold_high      2.03 ns    1.26 ns    56 uA
   ================  =========  =========  =========

3.2 Comparator
   Both delays meet the tightest limit of the ripple budget, 20 ns, at
   every crossing. The figures are given below.

   ================  ==========  ==========  ==========
   Crossing          Ramp delay  Step delay  Hysteresis
   ================  ==========  ==========  ==========
   ss_hot_low        18.1 ns     12.8 ns     2.20 mV
   ff_cold_high      15.0 ns     11.0 ns     2.70 mV
   ff_hot_low        17.6 ns     12.3 ns     3.22 mV
   ss_cold_rc_high   17.3 ns     13.0 ns     1.75 mV
   ff_hot_rc_low     17.1 ns     11.5 ns     3.16 mV
   ss_cold_high      15.1 ns     11.0 ns     1.70 mV
   ================  ==========  ==========  ==========

3.3 Divider
   The tap lag of the 25-unit string misses its limit of 20 ns at five of
   the six crossings. It reads -48 ns at ss_cold_rc_high and 21 to 26 ns
   either way where transistor speed and temperature are crossed, and
   19.9 ns at ff_hot_rc_low. The lag
   is the balance of the MIM compensation against the string's own
   capacitance to substrate and the comparator's input, and both move
   against the MIM units across process, temperature and the cap corner.
   With the three MIM units twice and four times as large and the lower
   one retuned, the spread over these crossings and the three corners fell
   only from 70 ns to 48 and 35 ns, so the circuit is unchanged. The
   regulation rows are met at every crossing all the same, and the case is
   listed in signoff/pending. The figures are given below.

   ================  =========  =========  ===========
   Crossing          Lag        DC error   Packet err.
   ================  =========  =========  ===========
   ss_hot_low        -26.3 ns   -9.8 mV    -3.5 mV
   ff_cold_high      22.2 ns    -10.7 mV   9.9 mV
   ff_hot_low        -23.2 ns   -10.0 mV   -2.0 mV
   ss_cold_rc_high   -47.9 ns   -10.7 mV   -11.8 mV
   ff_hot_rc_low     19.9 ns    -9.7 mV    7.4 mV
   ss_cold_high      21.0 ns    -10.5 mV   9.8 mV
   ================  =========  =========  ===========

3.4 Discharge stage
   VHV falls to VDD + 0.5 V within 1.01 us, against 5 us, and the hold
   current stays under 33 nA. The figures are given below.

   ================  =========  =========  =========  =========
   Crossing          Fall       Rest       Vgs max    Hold
   ================  =========  =========  =========  =========
   ss_hot_low        1.01 us    0.002 mV   3.70 V     -1.42 nA
   ff_cold_high      0.48 us    0.001 mV   4.58 V     -0.04 nA
   ff_hot_low        1.00 us    0.051 mV   3.39 V     6.09 nA
   ss_cold_rc_high   0.65 us    0.003 mV   4.71 V     -0.49 nA
   ff_hot_rc_low     0.82 us    0.190 mV   3.59 V     32.37 nA
   ss_cold_high      0.50 us    0.001 mV   4.91 V     -0.07 nA
   ================  =========  =========  =========  =========

3.5 Logic
   The logic draws at most 8.4 nA with the clock running and enable low,
   parks within 0.9 ns of enable falling and passes pclk with edges under
   1.5 ns. The figures are given below.

   ================  =========  =========  =========  =========
   Crossing          Shutdown   Park, en   pclk rise  Ready
   ================  =========  =========  =========  =========
   ss_hot_low        2.5 nA     0.80 ns    1.14 ns    0.6 ns
   ff_cold_high      3.2 nA     0.43 ns    0.51 ns    0.3 ns
   ff_hot_low        6.0 nA     0.56 ns    0.76 ns    0.4 ns
   ss_cold_rc_high   2.3 nA     0.87 ns    1.41 ns    0.7 ns
   ff_hot_rc_low     8.4 nA     0.40 ns    0.58 ns    0.3 ns
   ss_cold_high      3.0 nA     0.59 ns    0.78 ns    0.4 ns
   ================  =========  =========  =========  =========

3.6 Pump drive
   The extracted chain with its clock generator delivers at least 56.9 uA
   into 7.2 V, against 31 uA. The figures are given below.

   ================  =========  =========  =========
   Crossing          Output     Idd        Gap min
   ================  =========  =========  =========
   ss_hot_low        58.8 uA    671 uA     2.41 ns
   ff_cold_high      90.5 uA    972 uA     2.00 ns
   ff_hot_low        59.5 uA    685 uA     2.16 ns
   ss_cold_rc_high   56.9 uA    649 uA     3.20 ns
   ff_hot_rc_low     77.1 uA    885 uA     1.60 ns
   ss_cold_high      90.4 uA    967 uA     2.07 ns
   ================  =========  =========  =========
