.. ======================================================================
.. signoff_time.rst    where the sign-off's CPU time goes
.. ======================================================================

=====================
ermtrack sign-off time
=====================

1. Where the time goes
======================

The sign-off of ``signoff/ermtrack.toml`` is almost all whole-circuit
transient runs: every analog block as transistors, the stage and its
drivers extracted, and the controller cosimulated in Icarus. The clean-clone
run of commit 5dd0d62 took 577 core-minutes for this configuration and
588 with the drawn cells' own configurations. Each whole-circuit deck now
ends with ``rusage all``, so every run's log gives its time points.

The following table gives each whole-circuit bench as it stood on commit
c4489b5 (the design of commit 8c929f9). The CPU time and the time points
come from one ``signoff sim`` run of each bench at tt, made with six to ten
other runs on the eight cores, so the CPU times read some 20 % above an
unloaded machine's. The window is the part of the record that the
measurement reads.

.. list-table::
   :header-rows: 1
   :widths: 18 22 9 25 10 16

   * - Bench
     - Runs in the sign-off
     - Record, us
     - Window
     - CPU a run, s
     - Time points, accepted / rejected
   * - ``track``
     - 7 (3 corners, 4 samples)
     - 3.45
     - 2.6 to 3.4 us (CF from 2.0 us), 23 %
     - 1,170
     - 32,619 / 15,786
   * - ``track_twotone``
     - 3
     - 3.45
     - 2.6 to 3.4 us, 23 %
     - 1,138
     - 31,496 / 15,425
   * - ``model``
     - 3
     - 2.6, after the block runs
     - 2.0 to 2.6 us, 23 %
     - 993 (645 in the whole circuit)
     - 18,716 / 8,922
   * - ``ripple`` 0.8 V
     - 3
     - 9.0
     - 1.63 to 8.85 us, 80 %
     - 1,372
     - 39,754 / 18,668
   * - ``ripple`` 1.65 V
     - 3
     - 9.0
     - 1.63 to 7.95 us, 70 %
     - 1,905
     - 57,265 / 27,477
   * - ``ripple`` 2.4 V
     - 3
     - 9.0
     - 1.49 to 8.94 us, 83 %
     - 1,856
     - 54,676 / 26,435
   * - ``wake`` 0.8 V
     - 7 (3 corners, 4 samples)
     - 3.2
     - enable to the end, 94 %
     - 602
     - 15,836 / 7,331
   * - ``wake`` 2.4 V
     - 7 (3 corners, 4 samples)
     - 3.2
     - enable to the end, 94 %
     - 444
     - 10,707 / 4,733
   * - ``wake_charged``
     - 12 (2 levels, 2 CF starts, 3 corners)
     - 3.2
     - enable to the end, 94 %
     - 374 to 656
     - 10,628 to 17,392 / 4,727 to 8,145
   * - ``quiescent``
     - 9 (tt, 8 samples)
     - 3.0
     - 2.5 to 3.0 us, 17 %
     - 421
     - 11,899 / 5,577
   * - ``sleep``
     - 3
     - 7.8
     - 0.6 to 1.0 and 6.3 to 7.8 us, 24 %
     - 690
     - 22,767 / 10,673

Weighted by their numbers of runs, these figures add up to 823
core-minutes against the 577 of the clean-clone run, which ran its corners
and samples on a machine with no other work. Of that sum the ripple
records take 31 %, the wake-up records (``wake`` and ``wake_charged``)
28 %, ``track`` 17 %, ``quiescent`` 8 %, ``track_twotone`` 7 %, ``model``
6 % and ``sleep`` 4 %. Only the ``ripple`` and ``wake`` records are read over
most of their length: ``track`` spends two thirds of its record on the
wake-up at 1.5 V and the envelope's settling, which ``il_error`` needs,
and ``sleep`` most of its record on the burst and the shutdown that lead
to its second window. Every log says "Reducing trtol to 1 for xspice 'A'
devices": with the cosimulated controller in the circuit, ngspice tightens
its truncation-error control from its default of 7 to 1. Two thirds of the
accepted points of the ripple record at 0.8 V are steps below 50 ps, in
trains of 500 to 900 steps at each commutation of the stage. Between
commutations the step lies between 0.35 and 1 ns, set by the 50 MHz clock
sine and the 1 ns maximum step. In the tracking record the VDD18 and
ground pins rang at about 5 GHz after each controller output edge, in
trains of 5 to 20 ps steps: with 1 nH of pins, 1 pF of pad and no on-chip
capacitance, that rail had a Q of several hundred.

2. Truncation-error control with the controller in the circuit
==============================================================

``.option xtrtol=7`` in the configuration's ``[spice]`` options restores
ngspice's default trtol for the runs with XSPICE devices. Every
whole-circuit bench was run with it on commit c4489b5 at tt and at the
corner where its rows have the least margin. The "before" figures are
those of the clean-clone run of commit 5dd0d62, whose design is that of
c4489b5. Its figures at tt are equal to the runs at tt made here without
the option, to every printed digit, so the extraction that the build sorts
gives the same netlist. A move is flagged where it exceeds 2 % of the
figure or a tenth of the margin to the limit.

.. list-table::
   :header-rows: 1
   :widths: 20 10 12 12 46

   * - Row
     - Corner
     - Before
     - After
     - Move
   * - tracking, function_tt
     - tt
     - 15.37 mV
     - 15.365 mV
     - -0.03 %
   * - tracking
     - ss_cold
     - 30.674 mV
     - 30.654 mV
     - -0.07 %
   * - tracking_delay
     - tt, ss_cold
     - 5.55, 7.44 ns
     - 5.55, 7.44 ns
     - none
   * - fc_balance
     - tt, ss_cold
     - 1.906, 2.872 %
     - 1.88, 2.865 %
     - -1.4 %, -0.2 %
   * - efficiency
     - tt
     - 66.302 %
     - 66.298 %
     - -0.01 %
   * - il_error
     - tt, ss_cold
     - 2.741, 7.765 %
     - 2.794, 7.736 %
     - +1.9 %, -0.4 %
   * - il_drift
     - tt, ss_cold
     - 0.038, 11.65 %
     - 0.073, 11.706 %
     - flagged at tt (see below), +0.5 % at ss_cold
   * - tracking_mismatch, fc_balance_mismatch
     - tt, 4 samples
     - 17.97 mV, 2.814 %
     - 18.138 mV, 2.721 %
     - +0.9 %, flagged (see below)
   * - twotone_tracking
     - tt, ss_cold
     - 19.188, 33.37 mV
     - 19.124, 33.332 mV
     - -0.3 %, -0.1 %
   * - twotone_il_error
     - tt, ss_cold
     - 1.561, 6.867 %
     - 1.68, 6.966 %
     - flagged at tt (see below), +1.4 % at ss_cold
   * - twotone_il_drift
     - tt, ss_cold
     - 9.414, 15.53 %
     - 9.261, 15.525 %
     - -1.6 %, 0.0 %
   * - model_agreement
     - tt, ff_hot
     - 0.436, 1.13 pp
     - 0.441, 1.101 pp
     - +0.005 pp, -0.03 pp (both within a tenth of the margin)
   * - ripple
     - tt 0.8, 1.65, 2.4 V
     - 9.9, 15.698, 12.51 mV
     - 9.907, 15.575, 12.395 mV
     - +0.1 %, -0.8 %, -0.9 %
   * - ripple
     - ss_cold 1.65 V
     - 21.518 mV
     - 22.537 mV
     - flagged (see below); missed in both
   * - fc_balance_dc
     - tt 0.8, 1.65, 2.4 V
     - 3.242, 4.766, 5.872 %
     - 3.218, 4.765, 5.517 %
     - -0.7 %, 0.0 %, flagged at 2.4 V (see below)
   * - fc_balance_dc
     - ss_cold 1.65 V
     - 5.712 %
     - 5.73 %
     - +0.3 %
   * - wakeup, wakeup_overshoot
     - tt 0.8, 2.4 V
     - 1.1756, 1.175 us; 0.482 %
     - 1.1747, 1.1742 us; 0.481 %
     - -0.1 %
   * - wakeup
     - ss_cold 0.8, 2.4 V
     - 1.522 us (worst)
     - 1.5199, 1.5224 us
     - 0.0 %
   * - wakeup_mismatch
     - tt, 4 samples
     - 1.296 us
     - 1.2953 us
     - -0.05 %
   * - wakeup_charged (CF at 1.3 x VIN/2)
     - tt, ss_cold
     - 1.2147, 1.562 us
     - 1.2147, 1.5624 us
     - 0.0 %
   * - quiescent
     - tt
     - 3.6292 mA
     - 3.6282 mA
     - -0.03 %
   * - quiescent_mismatch
     - tt, 8 samples
     - 4.004 mA
     - 4.0019 mA
     - -0.05 %, missed in both
   * - power_down
     - tt, ff_hot
     - 0.00978, 0.09128 uA
     - 0.0515, 0.1206 uA
     - flagged (see below); the bench keeps trtol = 1

The ripple figures at ss_cold and 1.65 V are those of the ripple
measurement that takes the loop's periods apart from the balance swaps
(section 4), on the run without the option (a run of the ripple bench
alone) and with it.

The flagged moves are explained from the records as follows.

- ``il_drift`` at tt is the change of the inductor's mean between the two
  halves of the window: 0.011 mA before and 0.021 mA after, of 29.1 mA.
  The move is 0.035 points against a margin of 1.96.
- ``twotone_il_error`` at tt moves by 0.12 points against a margin of
  3.3, as the inductor's mean moves by 0.04 mA of 34.3 mA.
- ``fc_balance_dc`` at tt and 2.4 V is the largest excursion of CF over
  the window, which comes in a different period of each record (8.49 us
  before, 2.27 us after). The largest excursion of each whole period
  spreads from 5.02 to 5.87 % before and from 5.23 to 5.52 % after, so
  the move of 0.36 points, against a margin of 4.1, lies within the
  spread of one record.
- ``fc_balance_mismatch`` is the largest CF excursion over 2.0 to 3.4 us
  on the worst of four samples. It moves by 0.09 points against a margin
  of 7.2, while the largest excursion of each 200 ns envelope period of
  that sample spreads from 0.64 to 2.72 %.
- ``ripple`` at ss_cold and 1.65 V: the output's extremes over the record
  after 1.3 us are the same in both runs to 0.1 mV (1.6588 and 1.6362 V
  before, 1.6587 and 1.6361 V after), set by the stage's moves to VIN and
  to 0. Before, the stage holds VIN/2 with its balance swaps from 1.89 to
  6.65 us, and the one whole loop period, from 1.31 to 6.65 us, starts on
  the last trough of the start-up. After, the loop cycles through both
  bands every 1.6 to 1.8 us, so every period holds both extremes. The
  operating point lies on the edge between the two behaviours, and the row
  is missed in both.

The option was taken for every whole-circuit bench but ``sleep``, in
each deck. With it the whole-circuit runs
take 2.1 to 2.4 times less CPU than before (the ``model`` bench 1.8 times,
with its block runs), and the time points of the
ripple record at 0.8 V fall from 39,754 to 18,599 accepted and from 18,668
to 5,010 rejected.

A longer maximum step was tried too, on the ripple record at 0.8 V (3 us
at tt, with the option): 2 ns and 4 ns gave 2,448 and 2,490 accepted
points against 3,546, but 928 and 1,209 rejected against 265, and no less
CPU time. The maximum step stays at 1 ns, and ``itl4 = 30`` changed
nothing. A pulse clock with 1 ns edges in place of the sine gave 33,555
accepted and 13,061 rejected points on the same record, so the sine
stays.

3. Changes to the circuit and the configuration
===============================================

- VDD18 decoupling. ``etm_core`` holds 50 pF of MIM capacitance from
  VDD18 to ground in series with a 4.6 ohm poly resistor, which damps the
  pins' ringing to a Q of about one, as the stage's own damped decoupling
  does for VIN. On the ripple record's first 3 us at 0.8 V (tt, with the
  option) it took the CPU time from 84 to 76 s.
- ``gdrv`` is simulated from its merged C-only extraction
  (``build/layout/gdrv_merged.spice``, 52 devices against the flat
  extraction's 102), which signoff compares with the schematic at every
  run, as ``pstage``'s has been.
- ``wakeup_charged`` runs with CF starting at 1.3 x VIN/2 only. With CF
  starting at VIN/2 the precharge ends at its first decision, and the run
  is the ``wake`` bench's own wake-up (bias, DONE, amplifier and switcher
  start) without the precharge: 0.84 us against 1.18 us at tt and 0.8 V.
  The discharge from 1.3 x VIN/2, which ``wake`` does not exercise, stays
  at both levels and every corner. That takes 6 of the 12 runs out.
- ``sleep`` keeps ngspice's tightened trtol. Its figure is tens of nA over
  0.4 us, a charge at the scale of the truncation-error tolerance, and
  with the option it read 0.0515 uA at tt against 0.00978 uA.

With all three and the option, one run at tt of ``track`` took 338 s of
CPU (1,170 s before), ``ripple`` at 0.8 V 418 s (1,372 s), ``wake`` at
2.4 V 178 s (444 s) and ``quiescent`` 199 s (421 s), on the loaded
machine.

No record was shortened. ``track`` keeps its 1 us of settling before the
window that ``il_error`` judges. ``ripple`` keeps 9 us, because at ff_hot
and 2.4 V three whole periods end near 7.7 us and at ss_cold and 1.65 V
the loop's own period reaches 5 us. ``wake`` keeps 1 us of record after
the 2 us limit, which is one period of the loop at DC.

4. The sign-off after the change
================================

The clean-clone run of ``.ci/run`` on commit 9b5d551 took 197
core-minutes of sign-off on 8 cores (``ermtrack`` 185.5, ``pstage``
9.2, ``gdrv`` 2.4) against 150, and ``make check`` 35
minutes of wall time against 40. The budget is missed, and the miss stands
in ``signoff/pending`` as ``cpu_budget``. That run ended SIGNOFF FAIL only
because ``quiescent_mismatch`` passed under its pending row. The run of
commit bdc64a1, which changed the pending list and documents alone, gave
every figure and every run's time points to the digit, yet took 300
core-minutes (``ermtrack`` 285.1, ``pstage`` 10.7, ``gdrv`` 4.5) and 53
minutes of ``make check``: the same work ran about 1.5 times slower on the
machine that day. Spread over 2 cores, 197 core-minutes would take about
100 minutes and 300 about 150, against CI's 2 hours; no run on a machine
of 2 cores was made. The time points, not the CPU seconds, are the
measure that repeats.

The following table gives ngspice's analysis time of each whole-circuit
bench in the run of commit 9b5d551, summed over its runs, with its longest
run. The rest
of ``ermtrack``'s time goes to the model's block runs (about 4.5 minutes a
corner), the block benches, the controller's flow, the faults and the
extraction of the drawn cells for each run.

.. list-table::
   :header-rows: 1
   :widths: 18 8 16 16 22

   * - Bench
     - Runs
     - Analysis, minutes
     - Longest run, s
     - Time points, accepted / rejected
   * - ``ripple``
     - 9
     - 55.3
     - 453 (ss_cold, 1.65 V)
     - 168,643 / 43,638
   * - ``track``
     - 7
     - 29.4
     - 280
     - 78,493 / 27,116
   * - ``wake``
     - 14
     - 22.3
     - 122
     - 80,935 / 18,101
   * - ``sleep`` (trtol 1)
     - 3
     - 17.2
     - 356
     - 55,401 / 24,534
   * - ``quiescent``
     - 9
     - 14.1
     - 103
     - 37,327 / 15,581
   * - ``wake_charged``
     - 6
     - 11.0
     - 138
     - 33,303 / 7,122
   * - ``track_twotone``
     - 3
     - 8.9
     - 202
     - 31,070 / 10,580
   * - ``model`` (transistor run)
     - 3
     - 7.1
     - 173
     - 19,927 / 6,143

Between commutations the step now sits at the 1 ns maximum, which the
50 MHz clock sine needs, so a record costs about a thousand points a
microsecond before any switching. The ripple records, which must hold
three whole loop periods at every corner, are the largest share, and
their length is set by the slowest loop at ff_hot and ss_cold.

The ``quiescent`` record is 8 us long and starts with a wake and its
precharge, so that four or five whole periods of the idle cycle fall in
its window from 2 us. In the clean-clone run of commit c9c9f05 its nine
runs took 108,371 accepted and 17,605 rejected time points (37,327 and
15,581 with the 3 us record) and 16.6 minutes of analysis time, at most
135 s a run. Every other whole-circuit bench spent the same time points
as in the run of commit 9b5d551, in about half the analysis time (ripple
24.9 minutes, track 15.0, sleep 10.4, wake 10.4, wake_charged 6.4 and
track_twotone 6.4). That run's sign-off took 113 core-minutes
(``ermtrack`` 108.4, ``pstage`` 3.9, ``gdrv`` 1.1) and ``make check``
20 minutes on 8 cores. Its other work would have taken some 104
core-minutes, against 197 and 300 for the same time points in the runs
of commits 9b5d551 and bdc64a1, so the machine's speed varies about
2.9-fold between days.
