.. ======================================================================
.. la_mismatch.rst    amplifier spread over mismatch samples
.. ======================================================================

===========================
la spread over mismatch
===========================

1. Design
=========

The idle current of the output stage is set by two translinear loops, in
which each output device's gate voltage is the sum of two diode voltages
less that of the floating pair. Threshold mismatch in those loops and in
the mirrors that feed their stacks moves the output current
exponentially, so the floating pair and its density replicas have
L = 1 um, the stack diodes carry two output fingers' worth of current, and
the NB and BP reference diodes and the stack current sources have
L = 2 um. Every matched device is drawn as its own instance, because
copies made with ``m`` share one mismatch draw.

The offset is dominated by the fold mirror (M9 and M10), which is kept
small so that its gate pole stays well above the loop's phase crossover
when the amplifier sources current. The input pair, the fold sinks and
the divider resistors follow.

2. Results
==========

The following table gives the amplifier's own supply current and its
offset at a 1.0 V envelope, unloaded except for 100 pF, over 30
fixed-seed mismatch samples at tt. The bench holds the bias, ``isense``
and ``hcomp`` as in the circuit. The idle-current limit is the
amplifier's share of the 4 mA quiescent limit and is held by the worst
sample. The offset limit (either sign) is the 3 sigma offset allowed in
the tracking budget and is held by the mean plus or minus three sigma.

+---------------------+------+-------+-------+-------+--------+-------+--------+
| Figure              | Unit | Mean  | Sigma | Worst | Judged | Limit | Status |
+=====================+======+=======+=======+=======+========+=======+========+
| Idle current        | mA   | 2.464 | 0.194 | 2.950 | 2.950  | 3.3   | met    |
+---------------------+------+-------+-------+-------+--------+-------+--------+
| Offset, VOUT - VENV | mV   | 1.234 | 5.158 | –     | 16.708 | 10    | missed |
+---------------------+------+-------+-------+-------+--------+-------+--------+

Run: ``make la_mismatch`` (bench ``la_mismatch``, schematic netlists,
30 samples at tt) on commit 45a3999.
