.. ======================================================================
.. design_review.rst    findings on the plan and their fixes
.. ======================================================================

=====================
ermtrack plan review
=====================

1. Findings
===========

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below was worked as a concrete
case at the worst corner. A second reading of the plan gave the cases
RC-1 to RC-3. The table gives each failing case, its severity, the fix
taken, and the run or test that covers it. "Later" names the part that
the cover waits for.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Ripple at ss_cold with a 10 uH inductor and an amplifier of 40 mS
       and 30 MHz reaches 25 mV.
     - high
     - 47 uH inductor. The amplifier is held to L_eq below 180 nH, with
       its phase margin on the real gate-node capacitance.
     - ``ripple`` at 0.8, 1.65 and 2.4 V at every corner;
       ``la_phase_margin`` and ``la_gain_margin``.
   * - DR-2
     - Precharge through two 20 ohm switches takes 1.5 us at ff_hot, and
       the amplifier drives LX through Q2's junctions into CF.
     - high
     - One current-limited PMOS charges CFP while a dedicated NMOS holds
       CFN at ground. LAEN rises only after DONE.
     - ``wakeup`` and ``wakeup_mismatch``; ``wakeup_charged`` with CF
       starting at VIN/2 and at 1.3 x VIN/2.
   * - DR-3
     - A free-running 50 MHz clock costs some 2.6 uA in two synchroniser
       flops, over the 2 uA power-down limit.
     - high
     - The clock is stopped at its root in SLEEP by a latch-based gate
       that EN opens asynchronously.
     - Later: ``power_down`` with the controller as the kit's cells,
       once the flow exists. Listed as pending.
   * - DR-4
     - A p+ diffusion in a well tied to LX forward-biases in every dead
       time and injects some 20 mA into the substrate.
     - high
     - Q3 is an NMOS in deep n-well with its body at CFN. Q2's PMOS well
       is at CFP. No p-type device has its body on LX.
     - ``tests/test_pstage.py``. Later: the drawn stage.
   * - DR-5
     - DONE or the first H changes the state register inside its setup
       window and leaves an illegal code.
     - medium
     - EN, RDY, DONE, H, B, BHI and BLO pass two flops before they act on
       state. Unused codes go to SHUTDOWN.
     - Later: the controller's own bench with inputs at random phases.
   * - DR-6
     - A fixed bias count ends the precharge on a half-biased comparator.
     - medium
     - WAKE waits for RDY from the bias before PRE and for DONE before
       LAEN, with a 1.5 us time-out. RDY is a delay charged by a copy of
       the bias current, so a slow start delays it.
     - ``wakeup``; ``bias_startup`` and ``bias_startup_ramp``.
   * - DR-7
     - A balance swap inside a VIN/2 dwell turns both switch pairs over
       at once and adds 11 mV of ripple.
     - medium
     - The dwell's phase is taken from B when the dwell begins and held.
       A swap happens only beyond +-5 % and passes for two clock cycles
       through the pair's other level.
     - ``ripple`` at 1.65 V. Later: the controller bench's check that
       SA and SB never change together.
   * - DR-8
     - One sign-off with a 10 minute ``track`` run exceeds 30 minutes on
       8 cores.
     - medium
     - Whole-circuit runs are kept short. ``ripple``, ``quiescent`` and
       ``sleep`` start with CF set by ``.ic``. ``bias_start`` simulates
       the bias alone.
     - ``.ci/run`` prints the time of each stage.
   * - DR-9
     - A constant-gm bias raises the quiescent current 1.6 times at
       ff_hot.
     - checked
     - None. The quiescent row holds at typical only, and the bias keeps
       gm steady for ripple, delay and stability.
     - ``quiescent`` at typical; the datasheet gives all three corners.
   * - RC-1
     - Precharge starting together with the bias overcharges a CF that
       kept its charge, because the comparator has no bias yet.
     - high
     - PRE is asserted only after RDY. The discharge path is current
       limited and bounded by the WAKE time-out.
     - ``wakeup_charged`` at cfstart 1.0 and 1.3.
   * - RC-2
     - On the sine alone CF hardly moves, so the balance row passes even
       with a broken swap.
     - medium
     - The ``ripple`` bench, which holds 0.8, 1.65 and 2.4 V for some
       microseconds with long VIN/2 dwells, also measures the largest
       deviation of CF. A row of the project's own holds it to the same
       10 %. Adding the dwells to ``track`` instead would have made that
       run 2.5 times longer.
     - ``fc_balance_dc`` at every corner and level; ``fc_balance``.
   * - RC-3
     - The controller has no signal for the +-5 % swap and cannot hold
       B through a dwell.
     - medium
     - ``fcpre`` gives BHI and BLO. The controller holds the dwell's
       phase in a register and times the pass-through level by count.
     - ``fc_balance_dc``. Later: the controller bench.

2. Review of the first cut
==========================

The first cut was read again from its netlists and benches, and ``track``
was run again at tt on the landed netlists with the inductor current, LX,
CF, the gates and the controller's outputs saved. Its figures were
reproduced exactly. The table gives each finding, its severity, the fix
and the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FR-1
     - The inductor's mean current ramps from 6.1 to 24.5 mA over 1.6 to
       4.8 us while the load draws 30.0 mA, so the track window is taken
       in a transient, and a 10 us run still leaves 3.4 mA of DC in the
       amplifier. Below VIN/2 the lower pair gives only 3 mA/us at 1.5 V.
     - high
     - The level-select threshold moves with the amplifier's mean current
       (section 3): ``hcomp`` low-passes the sensed current and a second
       input pair in each level-select comparator shifts VOUT's threshold
       by about 66 mV per mA. The first two forms of the change were
       rejected by review (section 3).
     - ``track`` and ``track_twotone``: rows ``il_error`` (at most 5 %)
       and ``il_drift`` (at most 2 %) at every corner.
   * - FR-2
     - VOUT overshoots 16 % at 1.5 V and 25 % at 0.6 V when the amplifier
       is enabled.
     - high
     - The switched input dividers left the amplifier's target node at VENV
       while disabled, so at enable VOUT followed twice that node as it
       decayed. The dividers now stay connected, and the target is held
       low until the PMOS bias is up.
     - ``wake``: row ``wakeup_overshoot`` (at most 5 %) at every corner and
       level.
   * - FR-3
     - On the two-tone envelope at tt the whole circuit stops with
       "timestep too small" at 3.451 us. The saved waveforms show pair A
       moving (0,0) to (1,0) and pair B moving (1,0) to (1,1) 3 ns later,
       so two hard commutations overlap. G2P is coupled 0.6 V above VIN.
     - high
     - The controller takes L into the level only at a clock edge after a
       period without an H edge, holds H for one period after a level
       move, and holds the level through balance swaps. The controller's
       input bridge has one threshold, so a clock edge is one edge to the
       cosimulated controller (design note 2.8).
     - ``track_twotone``: rows ``twotone_tracking`` (at most 40 mV) and
       ``twotone_complete`` (the run reaches its end) at every corner.
   * - FR-4
     - The precharge ends at 64 % of VIN/2 at ss_cold.
     - high
     - The precharge current is about 250 mA, so DONE comes within
       0.42 us of PRE at every corner, before the WAKE time-out. The
       early time-out itself came from the double clock edges of note
       2.8.
     - ``precharge``: rows ``precharge_error`` (at most 2 %) and ``precharge_done`` (at most 0.8 us) at every corner; the planted fault
       in ``fcpre``.
   * - FR-5
     - The balance swaps at +-5 % while wake-up needs CF within 5 %, so
       ``wakeup_mismatch`` and ``wakeup_charged`` fail on swaps.
     - medium
     - The swap thresholds are +-2 % (released at +-1 %), B switches at
       +0.25 and -0.75 %, and CF is 56 nF. The largest CF for the
       wake-up row is estimated at about 105 nF and the smallest for
       ``fc_balance_dc`` at about 19 to 37 nF, both at ss_cold (section
       4 of the README).
     - ``wakeup``, ``wakeup_mismatch``, ``wakeup_charged``,
       ``fc_balance_dc``.
   * - FR-6
     - ``quiescent_mismatch`` reads 6.75 mA; the class-AB loop devices of
       L = 0.5 um do not match.
     - high
     - The floating pair and its replicas are L = 1 um, the stack diodes two
       output fingers each, and the bias references L = 2 um. ``make
       la_mismatch`` (30 samples, schematic) gives an idle current of
       2.49 mA mean, sigma 0.195 mA, worst 2.97 mA (first cut: sigma
       0.36 mA, worst 3.65 mA).
     - ``quiescent_mismatch``, ``la_quiescent_mismatch`` and
       ``la_offset_mismatch`` (8 samples); ``make la_mismatch`` (30
       samples, recorded in ``doc/la_mismatch.rst``).
   * - FR-7
     - ``sleep`` holds EN low from power-on, so the states left by a
       burst are never seen.
     - medium
     - ``sleep`` measures from power-on and again in SLEEP after a burst
       of wake, tracking and SHUTDOWN, and prints the worse of the two.
     - ``power_down`` at every corner.
   * - FR-8
     - ``la_loop`` leaves out the VOUT pin and the inductor and holds ISNS
       with an ideal source; ``bias_start`` loads the bias with diodes.
     - medium
     - ``la_loop`` has the VOUT pin, the 47 uH inductor with its DCR and Q to
       an LX held through 2.4 ohm, and ``hcomp`` on ISNS. ``bias_start``
       loads the bias with the input branches of ``la``, ``hcomp`` and
       ``fcpre``.
     - ``la_phase_margin``, ``la_gain_margin``, ``bias_startup``,
       ``bias_startup_ramp``.
   * - FR-9
     - ``measure/results_table.py`` judges each row against its limit
       itself.
     - low
     - It takes each row's status from the sign-off's ``report.json``
       and only formats the figures.
     - ``tests/test_results_table.py``, with a missing and a garbled
       report.
   * - FR-10
     - The whole sign-off took 96 core-minutes, ``track`` 6.2 minutes a
       run, before the extracted stage, the model and the flow.
     - medium
     - Accepted time points were counted in a ``track`` record: about
       2,200 per us while quiet (the 50 MHz clock) and 17,000 per us while
       tracking, so the commutations take the time. The ``track`` records
       now end at 3.45 us and ``ripple`` at 4 us. A ``track`` run with the
       drawn stage still takes far more than 4 minutes of CPU, which is
       listed in ``signoff/pending``.
     - ``.ci/run`` prints the CPU time of every sign-off run and the
       total against 150 core-minutes.
   * - FR-11
     - The amplifier slews 29.5 V/us down at tt and 19.1 V/us at ss_cold
       against the sine's 28.3 V/us.
     - high
     - The tail and fold sinks are equal at 400 uA, and the floating pair
       carries 200 uA. ``la_slew`` (schematic) gives 67.8 and 76.2 V/us
       up and down at tt, 38.6 and 45.6 at ss_cold, 90.5 and 85.8 at
       ff_hot.
     - ``la_slew``: rows ``la_slew_rise`` and ``la_slew_fall`` (at least
       37 V/us) at every corner.
   * - FR-12
     - One window's efficiency swings from 64.9 to 70.2 % with the energy
       stored in CF.
     - medium
     - Every efficiency figure takes off the change of the energy stored
       in CF, the inductor and the load capacitor over its window. The
       bench writes their values as constant columns.
     - ``tests/test_measure.py`` (stored energy known in both directions).

3. Review of the control change
===============================

The change of FR-1 was reviewed twice before it was built, each time by a
reviewer who had no part in it and who worked concrete cases through it
with block decks of ``hcomp``, Icarus runs of the controller and a
time-step model of the switching loop (ideal amplifier, exact VOUT, 4 ohm
in series, 25 ns loop delay, CF held at VIN/2). Its figures come from that
model, not from transistors.

The first form allowed VIN in the lower pair and 0 in the upper pair while
the amplifier's instantaneous current stayed beyond about +-12 mA. The
second form forced the pair from comparators on the amplifier's filtered
mean current (+-1 mA). Both were rejected. The form that was built, a
proportional shift of the level-select threshold by the filtered mean, was
suggested by the second review. It was then worked through the same loop
model (figures below) and not reviewed again.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - CR-1
     - First form. HO can act only while L is low, so it stops once the
       mean is 6.2 mA (tt), 9.2 mA (ss_cold) or 3.3 mA (ff_hot) short of
       the load. The model reads 20.9, 20.2 and 21.5 mA at 1 us against
       28.5 mA needed.
     - high
     - First form dropped.
     - The model; ``il_error`` rows.
   * - CR-2
     - ``il_drift`` alone passes a mean that creeps 0.4 mA/us while it is
       13 to 20 % low.
     - medium
     - ``track`` also prints ``il_error_pct``, the inductor's mean against
       the load's over a window that starts 1 us after the envelope, held
       to 5 % by its own row.
     - ``il_error`` rows.
   * - CR-3
     - First form. A balance swap that starts during an HO excursion
       moves (1,1) to (0,0), both pairs at once.
     - medium
     - First form dropped. The built form changes no swap rule.
     - ``ctrl_bench`` (swap pass-through, SA and SB never together).
   * - CR-4
     - Both forms. H and L (or the forced pair) changing within a few ns
       move both pairs inside one non-overlap time.
     - medium
     - The controller moves the level pair only at a clock edge after a
       clock period in which H did not change, and holds H for one period
       after a level move (FR-3).
     - ``track_twotone``; ``ctrl_bench``.
   * - CR-5
     - First form. HO and LO have no hysteresis, and on a slow ramp pair B
       toggles every 80 ns.
     - low
     - First form dropped.
     - None needed.
   * - CR-6
     - Second form. The loaded two-section filter delays the mean by about
       750 ns, and the forced pair settles into a limit cycle of +-6 to
       9 mA with a 2 us period at every corner.
     - high
     - Second form dropped for the proportional shift, which the model
       shows without a limit cycle (spread of 2.5 mA or less).
     - ``il_error`` and ``il_drift`` rows.
   * - CR-7
     - ``il_drift`` on ``track_twotone`` compares a window that holds the
       step in the mean, so no controller could pass it.
     - high
     - Both windows start after the step: the measured window starts 1 us
       after the envelope and the one before it 0.2 us after.
     - ``il_drift`` rows.
   * - CR-8
     - Second form. At 1.65 V DC and ss_cold the switching near 1 MHz
       leaves the filtered mean swinging enough to assert ML 22 % of the
       time, which adds the outer levels to the DC ripple.
     - medium
     - Second form dropped. With the proportional shift the model leaves
       all nine DC cases of the ripple row unchanged.
     - ``ripple`` at every corner and level.
   * - CR-9
     - Second form. After a wake at 0.6 V the filter holds +12 mA and
       forces the upper pair at TRACK entry, overshooting to 28 mA.
     - medium
     - Second form dropped. The proportional shift moves the threshold by
       the same mean, so the first microsecond after TRACK entry is
       covered by the two-tone run, which wakes at 0.6 V.
     - ``track_twotone``.
   * - CR-10
     - Second form. The filter nodes start wherever the last burst left
       them.
     - low
     - None. With the proportional shift a stale filter only moves the
       level threshold for its 0.5 us time constant, inside WAKE and IDLE.
     - ``wakeup`` rows.
   * - CR-11
     - Built form. A level move at a clock edge inside a balance swap
       takes the pass-through level from (0,0) to (1,1), both pairs at
       once.
     - high
     - The level is held while a swap is under way or starts at that
       edge.
     - Icarus run of the review; ``ctrl_bench`` (swap pass-through and
       SA, SB never changing together).
   * - CR-12
     - Built form. An H glitch that returns before the next edge (two H
       edges between samples) lets the level move 3 ns after pair A.
     - medium
     - Two flops toggled by the rise and the fall of H mark every H
       edge, and the level waits for a clock period without one (design
       failures, note 4.2). Two whole H pulses inside one 20 ns period
       would still pass.
     - ``ctrl_bench``, which glitches H and L at seeded random phases
       and checks that a level move comes at least one period after any
       other pair move.
   * - CR-13
     - TRACK at (1,1) into SHUTDOWN opens both pairs at one edge.
     - medium
     - Leaving (1,1), SHUTDOWN opens pair A one clock period ahead of
       pair B.
     - Icarus run of the review; ``ctrl_bench`` (SA, SB never changing
       together, including SHUTDOWN).
   * - CR-14
     - Built form. The mean pair of each level-select comparator leaves
       its linear range near +4 mA, so L sticks high and the loop model
       overshoots the load's mean by 8 to 18 %.
     - high
     - Every input pair of the two level-select comparators is degenerated
       by 50 kohm. The block deck at tt then moves the threshold from
       2.31 V at -10 mA to 0.91 V at +10 mA, and L never sticks.
     - ``il_error`` rows at every corner.
   * - CR-15
     - Built form. With a proportional shift alone the loop model leaves
       the inductor 11 to 13 % below the load at ss_cold once settled.
     - medium
     - Not fixed. The mean's weight is 1.5 times VOUT's (75 kohm
       against 50 kohm of degeneration), which brings the whole circuit
       to 1.8 % at tt and 0.4 % at ff_hot, while ss_cold overshoots to
       9 % above the load. An integral term is not built; the row stands
       in ``signoff/pending``.
     - ``il_error`` at ss_cold.
   * - CR-16
     - ``il_drift`` on the two-tone compared a window that held the step
       in the mean.
     - medium
     - The drift is taken between the two halves of the measured window,
       which starts 1 us after the envelope.
     - ``il_drift`` rows.

4. Review of the controller change
==================================

The controller's H-edge flops (design failures, note 4.2) and the SHUTDOWN
fix (note 4.1) were reviewed by a reviewer who had no part in them and who
worked concrete cases through the RTL, the Yosys netlist and the routed
block of ``ctrl_flow``. The reviewer ran Icarus gate-level runs of the
routed block with delays from its parasitics at the ss and tt cell
corners, and ngspice runs of ``lshift`` and ``gdrv`` with the ``pstage``
schematic on the pulses that those runs gave, and of the kit's dfrtp_1
for its resolution time. None of these runs is part of the sign-off,
whose controller benches simulate the RTL alone.

No fault was found in the asleep, reset and minimum-pulse cases: ``hcomp``
holds H low while disabled, reset forces SLEEP before H can move, and
``lshift`` filters runts of 0.5 ns or less. The five faults that were
shown are listed in the following table. None is fixed in this build.
Each stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that would cover it
   * - CR-17
     - Built form, routed cells. An H edge that falls from 0.4 ns before
       to 0.6 ns after CLK's rising edge reaches SA and SB through the
       decode, but the level flop, which the gated clock reaches 0.87 ns
       late, misses it and the level still moves at that edge. This was
       run in Icarus on the routed block with the flow's SPEF timing at
       ss_n40C_1v60. With L pending and H falling at the edge inside a
       VIN/2 dwell, SA falls at 1.4 to 2.4 ns and rises again at 2.74 ns.
       SB then pulses high from 2.79 to 3.89 ns. In a transistor run of
       lshift and gdrv at ss_cold, an SB pulse of 1.1 ns turns Q3 off
       (G3 reaches 0 V) and an SA pulse of 1.3 ns turns off the high
       side of its pair, so both pairs commutate within 2.5 ns (FR-3).
       At tt the window is 0.1 ns before to 0.4 ns after the edge, and
       a 0.46 ns SB pulse still turns Q3 off. The edge flops can't help,
       because the level flop samples H directly (H == h_q) with no time
       to resolve before SA and SB. The RTL has no such window.
     - medium
     - Not built. Proposed: register a pending level move at the falling edge of the gated
       clock. From that edge until one period after the move, the decode
       holds H at its value there. The level moves only when the move
       was pending and no H edge has come since the falling edge. An H
       edge near the rising edge then moves no pair before the level
       has settled. The cost is up to half a period of H latency, and
       only before a level move.
     - A gate-level timing run of the routed block (Icarus with the
       flow's SDF at the slow and fast corners) that sweeps H in 0.1 ns
       steps across the edge of a pending level move and checks the
       one-period rule at SA and SB.
   * - CR-18
     - CR-13 fix, routed cells. When TRACK at (1,1) goes into SHUTDOWN,
       SB falls 0.22 ns after SA and comes back 1.96 ns later
       (ss_n40C_1v60 with SPEF). At tt it falls 0.08 ns after SA for
       0.69 ns. The cause is that SB's TRACK term falls with the state
       flop, while its SHUTDOWN term waits until from_top is set and
       count has cleared through its 8-bit compare (count is not
       cleared on the way into TRACK). At ss_cold, lshift and gdrv pass
       the 1.96 ns hole and turn Q2 fully off (G2P reaches 3.03 V and
       G2N -0.10 V). Both pairs therefore open at one edge on every
       burst that ends at VIN. At tt the hole reaches gdrv's input but
       does not move the gates.
     - medium
     - Not built. Proposed: clear count on entry to TRACK so that count == 0 does not switch
       at that edge. Give SB a term that holds across the edge through
       its output gate, for example a flop that is set while TRACK
       shows (1,1) and cleared one period into SHUTDOWN.
     - The gate-level timing run of CR-17, with a check for pulses on
       SA and SB shorter than one period. A transistor run of lshift
       and gdrv on each pulse that the run finds.
   * - CR-19
     - Built form, RTL. If H moves in the period before the edge at
       which TRACK leaves for SHUTDOWN, H moves one pair and SHUTDOWN
       moves the other at the edge. In an Icarus run of
       ``rtl/etm_ctrl.sv`` from (1,1), H falling d = 0.5 to 6 ns before
       that edge opens pair B at -d and pair A at the edge, d ns apart.
       No rule spaces the first SHUTDOWN move from an H move, and
       ``ctrl_bench`` checks the spacing only for level moves inside
       TRACK, so it passes.
     - medium
     - Not built. Proposed: leave TRACK only at an edge that follows a period without an H
       edge (``h_quiet``), waiting at most a few periods. The hold of
       CR-17 then also covers this edge.
     - ``ctrl_bench`` with the spacing check extended to every pair
       move in TRACK and at its exit, and a directed case of H moving
       just before EN's edge.
   * - CR-20
     - Routed cells. Yosys recodes ``state`` one-hot, both in
       ``syn/etm_ctrl.tcl`` and in the flow's synthesis ("mapping auto
       encoding to one-hot"). The result has five state flops with
       SLEEP on a set flop, and the default branch that sends unused
       codes to SHUTDOWN is dropped (DR-5). In a gate-level run of the
       routed netlist, an upset that clears the state flops in WAKE
       leaves every output low. The gated clock keeps running (190
       edges in 3.8 us with EN low, which breaks the power-down budget
       of DR-3), and EN going low and then high never wakes the
       controller before RST_N. In the RTL, the default branch also
       leaves ``from_top`` as it was. After a burst that ended at
       (1,1), it would assert SB in the first SHUTDOWN period (found
       by reading, not run).
     - low
     - Not built. Proposed: keep the binary code. Mark ``state`` with
       ``(* fsm_encoding = "none" *)`` (or run ``synth -nofsm`` in both
       scripts), and clear ``from_top`` in the default branch.
     - The reset test run on the synthesised netlist as well, with a
       directed state upset that must end in SLEEP and wake on EN.
   * - CR-21
     - Built form, cells at ss_cold. ``h_toggles_q`` samples the H-edge
       flops once, and its compare goes straight into the level flop.
       It has 17.5 ns to resolve (routed block, ss_n40C_1v60). A
       transistor run of the kit's dfrtp_1 at ss, -40 C and 1.6 V gives
       a resolution time constant of about 1.1 ns (44 ps at tt). That
       makes about 4e-11 unresolved samples per H edge. At two H edges
       per microsecond this is one every few hours of tracking, and
       then the level flop samples an unresolved quiet check and drives
       SA and SB directly. Either resolved value is a legal decision,
       so only the slow or partial edge at SA and SB does harm.
     - low
     - Not built. Proposed: pass the edge flops through a second stage and take the quiet
       check between stages that have both had a full period to
       resolve. The cost is one period on each level move.
     - A transistor run of dfrtp_1's resolution at ss_cold, with the
       failure rate worked out from it and the routed block's slack on
       the quiet check.

5. Review of the signed-off design
==================================

The signed-off design was read again from its netlists and from the
waveforms of a clean-clone run of ``.ci/run``, with short block runs of
the amplifier, the precharge and the drivers. The faults that concern the
analog blocks and their benches are listed in the following table with
their fixes. The figures in the fix column come from ``signoff sim`` runs
of the bench named, on the schematic (``pstage`` and ``gdrv`` extracted in
whole-circuit runs), at the corners named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - SR-1
     - ``ripple`` reads 28.2 mV at ff_hot, 1.65 V. The constant-gm bias
       doubles the fold current at ff_hot, and the cascodes M8 and M12
       leave saturation (M8 at 0.153 V against a Vdsat of 0.335 V),
       because the cascode gate generators MBNC and MBPC were sized for
       the first fold current. The closed-loop output impedance gains a
       resistive floor of 1.7 ohm, and VOUT follows the amplifier's
       current across the hysteresis window.
     - high
     - NB density halved with every sink and mirror widened to keep its
       current, fold sinks at L = 2 um like their reference, cascodes
       three to four times wider, MBNC and MBPC resized. The smallest
       Vds - Vdsat is 161, 107 and 132 mV at tt, ss_cold and ff_hot (was
       194, 81 and -134 mV), and the floor at ff_hot is 0.27 ohm (was
       2.04 ohm). ``ripple`` reads 9.9 to 17.5 mV over every corner and
       level in the clean-clone run of commit 5dd0d62 (15.5 mV at ff_hot
       and 1.65 V). In the same run the whole circuit's quiescent
       current rose to 3.63 mA at tt and 4.004 mA on one mismatch sample,
       for a reason not yet found (design failures, note 7.6), listed.
     - Own row ``la_saturation`` (``la_sat``, at least 100 mV at 0.6 and
       2.4 V, every corner); ``ripple`` at every corner and level.
   * - SR-2
     - ``ripple`` at 2.4 V measures the inductor's rise towards the
       load's current. At ss_cold the stage holds VIN through the whole
       window, so the row reads 1.98 mV with no switching edge in it.
     - high
     - The inductor starts at the load's current (a bench source across
       the off-chip inductor circulates vset/50 from the operating point
       and hands it to the load at 0.9 us, after the first switching at
       every corner), and the record runs to 9 us. ``measure/ripple.py``
       takes the stage's level from LX, counts a period between two
       upward moves between the same pair of levels (held at least
       60 ns, so the 40 ns pass-through of a balance swap is not a
       period), measures over whole periods from 1.2 us, prints
       ``periods`` and ``fsw_mhz``, and gives no figure below three
       periods. Where the loop holds VIN/2 and regulates through the
       balance swaps alone (ss_cold, 1.65 V), the swaps' visits are the
       periods. The hysteretic loop runs at 0.56 to 0.94 MHz at DC.
     - ``ripple`` and ``fc_balance_dc``; ``tests/test_measure.py``
       (a record with no switching and one with two periods must fail).
   * - SR-3
     - ``la_loop`` judges the loop with the amplifier idle. Sourcing
       50 mA at 1 Mohm and 0.6 V the gain margin is 7.1 dB at tt, because
       the output pole moves up with MPO's transconductance and the
       nulling zero flattens the gain above the crossover. The crossed
       corners give 43.6 and 42.4 deg of phase margin.
     - high
     - ``la_loop`` steps LX for -50, -20, -5, 0, +5, +20 and +50 mA at
       every vset and rload and prints the worst margins. RCP is now
       0.5 kohm, the fold mirror has half its width, the input pair has
       L = 0.75 um and CCN is larger than CCP. Worst margins 48.2, 47.5
       and 47.8 deg and 12.1, 12.1 and 11.9 dB at tt, ss_cold and ff_hot.
       At the crossed corners the phase margin is 39.8 deg
       (ss_cold_rc_low) and 43.4 deg (ff_cold_low), not fixed, because
       every change that raised it cost gain margin when sourcing, rising
       slew at ss_cold or closed-loop delay (design failures, note 7.3).
     - ``la_phase_margin`` and ``la_gain_margin`` over the loaded points;
       ``la_slew_rise`` and ``la_slew_fall``; ``make crossed``
       (``doc/crossed.rst``), listed as ``crossed_la_phase_margin``.
   * - SR-4
     - DONE is PRE and B and not BHI, from two comparators whose
       thresholds lie 1.8 % of VIN/2 apart with about 2 % of offset each.
       On 3 of 9 mismatch seeds BHI trips first, DONE never rises and
       WAKE leaves on its time-out.
     - high
     - DONE is set by two latches that record B low and B high while PRE
       is asserted, so the precharge ends at B's first crossing in the
       direction in which CF is driven. BHI and BLO take no part. Over 8
       samples at tt DONE rose on every run, at most 0.446 us after PRE,
       with CF within 1.19 % of VIN/2.
     - Own rows ``precharge_error_mismatch`` and
       ``precharge_done_mismatch`` (8 samples); ``wakeup_mismatch``.
   * - SR-5
     - The balance comparators' offset is 1.5 to 2.3 % of VIN/2 (one
       sigma), against about 0.8 % that the +-2 % swaps and the +-5 %
       wake-up band allow. Three copies of the comparator sit in
       ``fcpre``.
     - high
     - One comparator cell, ``fccomp``, placed three times. Its input pair
       is 48 um by 2 um, its first two stages' loads have four times the
       area, and the bridge legs are four times wider at the same ratio
       of 0.34, so the larger gate load moves the taps less. Over 30
       samples the sigma is 0.49 % (B), 0.40 % (BHI) and 0.55 % (BLO) of
       VIN/2, and the delay on a 1 V/us ramp 6.3 to 6.9 ns.
     - ``make fccomp_mismatch`` (30 samples at tt,
       ``doc/fccomp_mismatch.rst``), outside CI.
   * - SR-6
     - ``gdrv_dead`` times pair A's high side on an output that drives
       no switch. Q1's gate G1 gives 3.61 ns at ss_cold against the 4 ns
       limit, where the bench reports 2.68 ns.
     - medium
     - Pair A is timed on G1. The worst dead time is 3.43, 3.66 and
       3.22 ns at tt, ss_cold and ff_hot, set by pair B, with the
       extracted driver and the sorted stage netlist.
     - ``dead_time`` in ``signoff/gdrv.toml``.
   * - SR-7
     - ``la_offset_mismatch`` is met on its 8 samples, but 30 samples
       give a sigma of 5.37 mV, so three sigma is 16 mV against the
       tracking budget's 10 mV.
     - medium
     - The row is judged as three sigma about the mean. Over 30 samples
       the sigma is now 5.16 mV (mean plus three sigma 16.7 mV), most of
       it from the fold mirror and the input pair, which are held small
       by the gain margin when sourcing and the closed-loop delay. Not
       met, listed.
     - ``la_offset_mismatch`` (``statistic = "3sigma"``);
       ``make la_mismatch`` (``doc/la_mismatch.rst``).
   * - SR-17
     - The sign-off took 588 core-minutes and 96 minutes on 8 cores in the
       clean-clone run of commit 5dd0d62, against 150 core-minutes, and
       could not have finished on a machine of 2 cores. A ``quiescent``
       run spent 17,480 accepted and 5,577 rejected time points on 3 us,
       because ngspice tightens trtol to 1 when XSPICE devices are in the
       circuit.
     - high
     - Where the time goes is measured for every whole-circuit bench
       (``doc/signoff_time.rst``, section 1). Every whole-circuit deck
       but ``sleep`` sets ``xtrtol = 7``, ngspice's default, after a run
       of each bench at tt and at its least-margin corner with and
       without it, from one commit (section 2). VDD18 gets damped
       decoupling (50 pF and 4.6 ohm), which ends the 5 GHz ringing of its
       pins; ``gdrv`` is simulated from its merged extraction;
       ``wakeup_charged`` keeps only CF at 1.3 x VIN/2, because its start
       at VIN/2 ran ``wake``'s own wake-up. No locked row, corner, level
       or sample was given up and no record was shortened. The clean-clone
       run of commit 9b5d551 took 197 core-minutes (588 before) and
       35 minutes of ``make check`` on 8 cores, and that of commit
       bdc64a1 300 core-minutes and 53 minutes for the same time points
       on a slower machine. Neither budget is met, listed.
     - ``.ci/run`` prints the sign-off's CPU time against 150
       core-minutes and the wall time of ``make check`` against 40
       minutes; ``doc/signoff_time.rst``; ``cpu_budget`` in
       ``signoff/pending`` while the figure is missed.
   * - SR-20
     - ``measure/ripple.py`` fell back on the balance swaps' visits
       whenever the hysteretic loop gave fewer than three periods. At
       ss_cold and 1.65 V the loop moves to VIN about every 5 us, so the
       1.2 to 9 us window held less than two loop periods, and visits
       after the held dwell had ended still counted.
     - medium
     - The measurement prints ``loop_periods`` and ``swap_periods``
       apart. Where the loop moves, the window runs over its whole
       periods, at least one, and the swaps' visits count only inside
       the VIN/2 dwells that lie in that window, bounded by both ends of
       the dwell. Where the loop does not move, the swaps inside the one
       held dwell are the periods. A loop that moves without closing a
       period gives no figure. At ss_cold and 1.65 V the window now takes
       in the loop's moves to VIN and to 0, and ``ripple`` reads
       22.5 mV against 20 mV in the clean-clone run of commit
       9b5d551, where the loop crosses both bands every 1.6 to
       1.8 us. Without ``xtrtol`` the same point held VIN/2 for 4.8 us and
       read 21.5 mV over one loop period that began on the start-up's
       last move. The swaps alone had read 17.5 mV. Not met, listed.
     - ``tests/test_measure.py``: one loop move among swaps fails, visits
       after their dwell are not counted, one loop period among swaps
       passes and spans the window, a held record counts its swaps, and
       a record without VIN or garbled fails; ``ripple`` at every level
       and corner.
   * - SR-21
     - ``quiescent`` averaged 0.5 us of a 1.08 us idle cycle, from CF
       preset to VIN/2.
     - high
     - Whole periods after a precharged wake, CF's energy taken out:
       4.19 mA at tt. Missed, listed.
     - ``tests/test_measure.py``; ``quiescent``
   * - SR-22
     - The controller's cell netlist left READY undriven, as Yosys
       assigns it from LAEN.
     - medium
     - The netlister gives each output port assigned from another port a
       ``buf_1`` of its own.
     - ``tests/test_cells_to_spice.py``
   * - SR-23
     - No document gave the power-up order or the clock while asleep: EN
       high while VIN rises skips the precharge, and a sine CLK with EN
       low draws 3.4 uA at ff_hot.
     - medium
     - The pin tables and datasheet state both.
     - none; documents only

Two further faults concern the sign-off rather than a block. The
benches were started in the order of the configuration, and
``track_twotone``, listed after the block benches, ran alone on three of
eight cores for the last quarter of an hour. The long whole-circuit
benches are now listed first, but in the clean-clone run of commit
5dd0d62 the benches started in the order of their rows, locked rows
first, and ``track_twotone``, whose rows are the project's own, again
ran at the end. Not fixed, listed under ``cpu_budget``. Magic's extraction wrote the parasitic
capacitors of the merged netlists in a new order at every build, and two
builds of one commit differed in 44 lines of ``pstage_merged.spice``, so
whole-circuit figures moved in the second or third digit between runs.
``layout/sort_netlist.py`` now writes every merged netlist in a fixed
order, and ``tests/test_sort_netlist.py`` extracts twice and compares the
files.
