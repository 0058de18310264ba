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
VIN = 3.3 V. The input pair is 32 um by 2 um and the first stage's loads
have L = 2 um, which holds the spread of each trip point within
0.8 % of VIN/2 (one sigma). The bridge resistors are 1.41 um and 5.73 um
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
| B, CF rising         | %    | 0.390   | 0.643  | -0.690  | 1.526   | 0.8         | met    |
+----------------------+------+---------+--------+---------+---------+-------------+--------+
| B, CF falling        | %    | -0.699  | 0.636  | -1.767  | 0.437   | 0.8         | met    |
+----------------------+------+---------+--------+---------+---------+-------------+--------+
| BHI, CF rising       | %    | 2.204   | 0.591  | 0.947   | 3.543   | 0.8         | met    |
+----------------------+------+---------+--------+---------+---------+-------------+--------+
| BHI, CF falling      | %    | 1.096   | 0.593  | -0.153  | 2.438   | 0.8         | met    |
+----------------------+------+---------+--------+---------+---------+-------------+--------+
| BLO, CF falling      | %    | -2.229  | 0.737  | -3.628  | -0.429  | 0.8         | met    |
+----------------------+------+---------+--------+---------+---------+-------------+--------+
| BLO, CF rising       | %    | -1.167  | 0.743  | -2.571  | 0.639   | 0.8         | met    |
+----------------------+------+---------+--------+---------+---------+-------------+--------+
| Bridge alone, B taps | %    | 0.401   | 0.079  | 0.255   | 0.611   |             |        |
+----------------------+------+---------+--------+---------+---------+-------------+--------+
| B delay, rising      | ns   | 4.980   | 0.831  | 2.874   | 6.434   |             |        |
+----------------------+------+---------+--------+---------+---------+-------------+--------+
| B delay, falling     | ns   | 5.501   | 0.650  | 4.301   | 6.739   |             |        |
+----------------------+------+---------+--------+---------+---------+-------------+--------+
| BHI delay            | ns   | 5.276   | 0.704  | 3.549   | 6.529   |             |        |
+----------------------+------+---------+--------+---------+---------+-------------+--------+
| BLO delay            | ns   | 5.382   | 0.663  | 4.145   | 6.480   |             |        |
+----------------------+------+---------+--------+---------+---------+-------------+--------+
| Bias input current   | uA   | 19.329  | 1.322  | 16.775  | 21.681  |             |        |
+----------------------+------+---------+--------+---------+---------+-------------+--------+
| VIN current, PRE low | uA   | 149.421 | 10.852 | 126.072 | 172.134 |             |        |
+----------------------+------+---------+--------+---------+---------+-------------+--------+

Run: ``make fccomp_mismatch`` (bench ``fccomp_mismatch``, schematic netlists,
30 samples at tt) on commit 9818e2d.
