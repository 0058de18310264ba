.. ======================================================================
.. fccomp_mismatch.rst    balance comparator spread over mismatch
.. ======================================================================

==================================
fccomp spread over mismatch
==================================

1. Design
=========

The three balance comparators of ``fcpre`` (B, BHI and BLO) are copies of
one cell, ``fccomp``, each drawn as its own instance so that every device
draws its own mismatch. The CF bridge scales CF by about 0.34 at the
comparator inputs, so 1 % of VIN/2 is about 5.6 mV at the input at
VIN = 3.3 V. The input pair is 48 um by 2 um, and the loads of the first
two stages have four times the area of their first drawing at the same
W/L, which holds the spread of each trip point within 0.8 % of VIN/2
(one sigma) with margin. The bridge resistors are 1.41 um and 5.73 um
wide, so the bridge itself adds little.

Each comparator selects one of two tap pairs by its own output, which
gives its hysteresis. The MIM capacitors across the bridge legs make the
taps lead CF by about the comparator's own delay plus the time constant
of the CF series resistance (ESR and pins) with CF, so the precharge ends
near the trip point at its charge and discharge rates.

2. Results
==========

The following table gives each trip point as a deviation of CF from
VIN/2, the delays on a 1 V/us ramp of CF, and the block's currents with
PRE low, over 30 fixed-seed mismatch samples at tt (VIN = 3.3 V,
CFN at 0 V). Each delay is taken from the instant CF passes the level at
which the same sample tripped on a slow ramp, so it holds no offset. A
negative delay means that the bridge's lead exceeds the comparator's own
delay. The sigma limit applies to the trip points.

+----------------------+------+---------+--------+---------+---------+-------------+--------+
| Figure               | Unit | Mean    | Sigma  | Lowest  | Highest | Sigma limit | Status |
+======================+======+=========+========+=========+=========+=============+========+
| B, CF rising         | %    | 0.425   | 0.487  | -0.417  | 1.387   | 0.8         | met    |
+----------------------+------+---------+--------+---------+---------+-------------+--------+
| B, CF falling        | %    | -0.665  | 0.482  | -1.499  | 0.275   | 0.8         | met    |
+----------------------+------+---------+--------+---------+---------+-------------+--------+
| BHI, CF rising       | %    | 2.197   | 0.394  | 1.440   | 2.865   | 0.8         | met    |
+----------------------+------+---------+--------+---------+---------+-------------+--------+
| BHI, CF falling      | %    | 1.086   | 0.395  | 0.329   | 1.748   | 0.8         | met    |
+----------------------+------+---------+--------+---------+---------+-------------+--------+
| BLO, CF falling      | %    | -2.253  | 0.549  | -3.329  | -1.136  | 0.8         | met    |
+----------------------+------+---------+--------+---------+---------+-------------+--------+
| BLO, CF rising       | %    | -1.186  | 0.555  | -2.273  | -0.051  | 0.8         | met    |
+----------------------+------+---------+--------+---------+---------+-------------+--------+
| Bridge alone, B taps | %    | 0.397   | 0.086  | 0.194   | 0.626   |             |        |
+----------------------+------+---------+--------+---------+---------+-------------+--------+
| B delay, rising      | ns   | 6.296   | 0.569  | 5.292   | 7.738   |             |        |
+----------------------+------+---------+--------+---------+---------+-------------+--------+
| B delay, falling     | ns   | 6.890   | 0.555  | 5.726   | 8.088   |             |        |
+----------------------+------+---------+--------+---------+---------+-------------+--------+
| BHI delay            | ns   | 6.876   | 0.529  | 5.553   | 7.707   |             |        |
+----------------------+------+---------+--------+---------+---------+-------------+--------+
| BLO delay            | ns   | 6.836   | 0.632  | 5.603   | 8.008   |             |        |
+----------------------+------+---------+--------+---------+---------+-------------+--------+
| Bias input current   | uA   | 19.329  | 1.322  | 16.775  | 21.681  |             |        |
+----------------------+------+---------+--------+---------+---------+-------------+--------+
| VIN current, PRE low | uA   | 149.388 | 10.850 | 126.047 | 172.053 |             |        |
+----------------------+------+---------+--------+---------+---------+-------------+--------+

Run: ``make fccomp_mismatch`` (bench ``fccomp_mismatch``, schematic netlists,
30 samples at tt) on commit fda7faf.
