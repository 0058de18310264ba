.. ======================================================================
.. model.rst    averaged model of the modulator and its agreement
.. ======================================================================

=======================
ermtrack averaged model
=======================

1. Design
=========

The averaged model (``model/etm_avg.va``) describes the whole modulator
with its inductor and load in continuous time, without events, so one
envelope record takes well under a second. OpenVAF compiles it for
ngspice. Its terminals are VIN, VDD18, ground, the envelope input and the
loaded output. Its states are held as the voltages of internal nodes: the
amplifier's two poles, the inductor current, the flying-capacitor voltage,
the sensed current through the loop delay and through the mean-current
filter, and the switch node's level within its pair of levels and the pair
itself.

Every parameter comes from short block runs at the corner being judged,
made by the ``model`` bench (``measure/model.py``) through the cells that
signoff gives it. ``pstage`` and ``gdrv`` are simulated as their
extractions, every other block as its schematic.

2. Equations
============

2.1 Linear amplifier
--------------------

The error between the envelope and the die's VOUT passes a dominant pole
of DC gain ``a0`` and unity-gain frequency ``f_unity``, then an output pole
``f_out``. The output stage turns the result into the amplifier's current
through ``gm_out``, limited smoothly to 100 mA. The sourcing device's
current is half the sum of the output current and its root-sum-square with
twice the class-AB quiescent current ``iq_out``. It is drawn from VIN, and
the sinking device's current, the difference, goes to ground. A share
``k_source`` of the sourced current is drawn from VIN in all, which holds
the replica's copy. The static current of every analog block at zero
output current is ``iq_rest``.

2.2 Sense and control law
-------------------------

The sensed current is the amplifier's current plus ``g_sense`` for every
volt of VOUT above VIN/2, because the replica's drain sits near VIN/2 and
not at VOUT. It reaches the law through three equal lags that together
stand for the loop delay ``t_loop`` (comparator, level shifter, driver and
dead time). The switch node's level within its pair follows the sensed
current through the hysteresis window: it crosses the middle of the pair
where the current, less the window's centre ``i_off``, reaches ``+i_th``
while the load current rises and ``-i_th`` while it falls, with a
proportional width of a quarter of ``i_th`` and a 2 ns edge. The
direction comes from the load current's slope against the inductor's own
ripple slope between two levels. A load current slower than that slope
sees the centre of the window, because in the switcher's own ripple the
current crosses both edges in every period.

2.3 Level select
----------------

The pair of levels (0 and VIN/2, or VIN/2 and VIN) follows VOUT against
VIN/2 plus ``v_sel``, moved down by ``k_mean`` for every ampere of the
sensed current after two equal lags of ``t_mean``, with the hysteresis
``v_hys`` applied by the direction of VOUT. The controller takes the pair
at a clock edge, which a 30 ns lag stands for.

2.4 Three-level stage and flying capacitor
------------------------------------------

The switch node's mean level is the occupancy-weighted sum of the three
levels. The VIN/2 level is the flying capacitor's voltage in the discharge
phase and VIN less that voltage in the charge phase. The balance
comparator chooses the phase that brings CF back to VIN/2, through a
smooth step as wide as the controller's 2 % swap threshold. CF is a slow
state, charged or discharged by the inductor current during the VIN/2
dwells. The conducting path of each level has its own resistance, the two
switches from the ``pstage`` on-resistance run plus the pins and, at
VIN/2, CF's ESR. The switcher draws the inductor current from VIN while
the node sits at VIN or in the charge phase.

2.5 Inductor and load
---------------------

The inductor (47 uH scaled by the corner's ``lscale``) has its 1 ohm DC
resistance and the parallel loss that gives Q = 25 at 5 MHz, with the
board model's values. The load is 50 ohm in parallel with 100 pF behind
the VOUT pin's 50 milliohm.

2.6 Switching losses
--------------------

Every level step costs the drivers' and level shifters' energy
``e_gate`` from VIN, ``e_ctl`` from VDD18, and the stage's own loss
``e_node`` plus ``v_dead`` times the inductor current, which covers the
switch-node charge and the dead-time diodes. The steps a second are the
rate at which the level and the pair move, plus twice the ripple's
switching frequency while the law regulates inside the window. That
frequency follows from the window, widened by the loop delay's overshoot,
and the inductor's two slopes between the pair's levels. The amplifier
then also sources the positive half of that ripple current.

3. Parameters
=============

The following table gives the fitted parameters. Each figure comes from
the block runs of the ``model`` bench in the runs named in section 4.

============  =====  =========================================  =========================  =====  =======  ======
Parameter     Unit   Meaning                                    Block run                  tt     ss_cold  ff_hot
============  =====  =========================================  =========================  =====  =======  ======
``gm_out``    mS     output transconductance at zero current    amplifier DC sweep         49.1   44.5     59.1
``a0``               DC gain of the dominant pole               closed loop                520    326      1534
``f_unity``   MHz    unity-gain frequency                       closed loop                55.3   44.2     63.1
``iq_out``    mA     class-AB quiescent current                 amplifier DC sweep         0.727  0.333    1.50
``iq_rest``   mA     static current of the other analog blocks  amplifier DC sweep         2.31   1.54     3.36
``k_source``         VIN share of the sourced current           amplifier DC sweep         0.998  1.00     0.995
``g_sense``   mA/V   sense error per volt of VOUT               comparator run             1.12   0.812    1.59
``i_th``      mA     half width of the window                   comparator run             4.66   4.00     5.54
``i_off``     mA     centre of the window                       comparator run             0.600  0.517    0.682
``t_drive``   ns     shifter, driver and dead time to LX        drive run                  4.98   5.21     4.75
``t_loop``    ns     loop delay, comparator included            comparator and drive runs  6.62   7.53     6.52
``v_sel``     mV     level-select offset from VIN/2             comparator run             2.48   1.20     2.37
``v_hys``     mV     level-select hysteresis                    comparator run             101    87.6     131
``k_mean``    mV/mA  level-select shift by mean current         comparator run             87.7   90.9     80.9
``t_mean``    ns     mean-current filter, each pole             comparator run             334    399      271
``r_low``     ohm    path at level 0                            on-resistance run          1.64   1.46     1.78
``r_mid``     ohm    path at level VIN/2                        on-resistance run          2.37   2.39     2.37
``r_high``    ohm    path at level VIN                          on-resistance run          2.36   2.22     2.41
``e_gate``    pJ     drive energy a level step, VIN             drive run                  87.4   67.8     110
``e_ctl``     pJ     drive energy a level step, VDD18           drive run                  0.032  0.024    0.039
``e_node``    pJ     stage loss a level step                    drive run                  32.3   24.4     40.7
``v_dead``    pJ/mA  stage loss a level step per mA             drive run                  2.72   3.18     2.37
============  =====  =========================================  =========================  =====  =======  ======

The amplifier's block run sweeps the output current from -40 to +40 mA at
a 1.0 V envelope with the bias, sense, comparators and precharge in place
(``benches/model_amp.spice``)
and fits the class-AB supply law to the whole supply current, then fits the
closed loop from VENV to VOUT into 50 ohm and 100 pF up to 10 MHz. The
output pole lies beyond that band and is not resolved by it. The
comparator run (``benches/model_ctrl.spice``) sweeps the output current
through the window slowly and at the envelope's steepest slope, and VENV
across VIN/2 with and without 3 mA sourced. The stage runs are the
``pstage`` on-resistance bench and ``benches/model_drive.spice``, which
steps the level shifters, drivers and extracted stage through the four
switch states with 10 mA and 40 mA drawn from LX. The proportional width,
the 2 ns edge, the 30 ns pair lag and the 2 % balance threshold are
choices of the model, not fits.

4. Agreement with the transistors
=================================

The main figure is efficiency on the 5 MHz, 0.6 to 2.4 V sine envelope.
The bench runs the averaged model and the whole modulator on the same
stimulus: wake-up at 1.5 V from enable at 100 ns, the sine from 1.6 us,
and efficiency over the three envelope periods from 2.0 to 2.6 us,
corrected for the change of the energy stored in CF, the inductor and the
load capacitor. The whole-circuit record stops at 2.6 us. The
specification's limit on the difference is 3 percentage points at each
corner.

The following table gives the results.

=======  =========  ===========  ==========  =========
Corner   Model (%)  Transistors  Difference  Bench CPU
                    (%)          (pp)        (min)
=======  =========  ===========  ==========  =========
tt       67.03      66.59        +0.44       10.5
ss_cold  71.92      72.20        -0.28       9.1
ff_hot   61.28      60.37        +0.91       10.9
=======  =========  ===========  ==========  =========

Each row is one run of ``signoff sim signoff/ermtrack.toml model --corner
CORNER --samples 0`` in the working tree of commit 5d16ba6 (tt and
ff_hot) or c5ddab0 (ss_cold), which differ only in tests, code comments
and the comment lines that the deck preparation keeps, with ``pstage`` and
``gdrv`` as their extractions and every other block as its schematic. The model's figure comes from the
model with that run's own fits, and the transistors' figure from the same
run's whole-circuit record. The CPU time is that of the whole bench, block
runs and both records included, on a shared machine. The row
``model_agreement`` is met at all three corners. The ``model`` bench of the
sign-off in ``.ci/run`` on a clean clone of commit 2a572aa, with the
controller's H-edge flops and the benches' reset edge, gave the same
efficiencies and differences to the digits printed.

The window starts two envelope periods after the sine. The transistors'
inductor current is still rising in it, because during the wake-up at
1.5 V the switcher carried only 7.7 mA of the 30 mA load at tt (mean over
1.4 to 1.6 us). Its mean over each period from 2.0 us was 24.5, 28.4,
29.9 and 30.7 mA at tt, 23.7 to 33.5 mA at ss_cold and 26.6 to 29.3 mA at
ff_hot, against about 30 mA in the model. The transistors' efficiency
over single periods shows no trend with it (66.5, 67.0, 66.2 and 66.3 % at
tt), but the switching pattern does not repeat from one period to the
next.

The record was first run to 2.8 us at each corner with the same design
and fits. Over its four periods from 2.0 us the differences were +0.54,
+0.01 and +0.91 pp at tt, ss_cold and ff_hot, over the first three +0.47,
-0.20 and +0.93 pp, and over the last two, with the inductor near the
load's mean, +0.87, +0.58 and +0.90 pp. Three periods are the shortest
window taken, because of the spread between single periods. A window from
1.8 to 2.6 us changed the differences by at most 0.16 pp, but it starts
one period after the sine, and the start at 2.0 us is kept. Stopping at
2.6 us instead of 2.8 us takes about 14 % of the time points out of the
whole-circuit record.

5. Limits
=========

The model keeps the envelope-rate behaviour of the switch node but not
its edges, dead times or the CF ripple within a dwell, so its tracking
error leaves out the ripple and reads low against the transistors. The
closed loop is fitted only up to 10 MHz. The operating point of the model
is found by ngspice's transient start, because gmin and source stepping
fail on it. At the 1.5 V level before the sine the model's inductor
current still moves slowly, between 27.5 and 28.8 mA from 0.8 to 1.6 us
at tt, and it is 29.8 mA over the window's first period. Balance swaps within a dwell are left out. In the whole-circuit record
at tt, CF moved in one direction through every dwell of the efficiency
window, so no swap occurred there. The comparator's own delay is
1.6 ns at tt, so the loop delay is mostly the shifter, the driver and the
dead time.

Efficiency against back-off and multi-tone tracking are recorded from the
model in the pages "ermtrack efficiency at back-off" and "ermtrack
multi-tone envelopes", made by ``make backoff`` and ``make multitone``.

6. Planted fault
================

The fault ``la_bias_mirror`` enters MB4, the current source of the
amplifier's NMOS class-AB reference stack, at twice its width. The row
``la_quiescent_mismatch`` catches it: with the patch applied to a copy,
``signoff sim signoff/ermtrack.toml la_mismatch --corner tt --samples 8``
gave 3.88 to 4.72 mA against the 3.3 mA limit, where the unpatched design
gives 2.20 to 2.63 mA. The fault also moves the model. The following table
compares the block step of the ``model`` bench at tt on the copy with that
of the tt run in section 4, and the model's efficiency on the envelope
over the window of section 4 with each set of parameters (the whole
circuit was not run on the copy).

=======================  =========  ============
Figure                   Design     With fault
=======================  =========  ============
``iq_out`` (mA)          0.727      3.03
``gm_out`` (mS)          49.1       80.7
Model efficiency (%)     67.03      63.98
=======================  =========  ============
